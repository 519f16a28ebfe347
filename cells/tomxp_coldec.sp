* tomxp_coldec: column decoder of tomxp
* RBL[4b + j] = RBLEN and (CA == j), b = 0..3, one driver per RBL line; RRBL = RREN, buffered;
* WSEL[j] = WEN and (CA == j). Static CMOS, no static current in idle.
* CA is decoded to D[j] = (CA == j) (NAND2 and inverter) ahead of the enables; then per j one NAND2
* with RBLEN (its nMOS next to the output, as RBLEN arrives last) feeds the four RBL drivers of
* columns j, 4 + j, 8 + j, 12 + j, and one NAND2 with WEN feeds the WSEL driver.
* Sizing: for ss_cold (column decode and RBL rise: 5 ns) against the read energy at tt, where the four
* RBL lines (16 read gates, wire, coupling to SBL and BL: about 22 fF each) take 32 fJ by themselves.
* nMOS at L = 0.18 (reverse short-channel effect: 2.3 x the current of L = 0.13 at ss_cold), pMOS at
* L = 0.13.
* Estimated wire of the lines that span the 16 columns (RSB, about 50 um): 5 fF each, until drawn.
.subckt tomxp_coldec CA1 CA0 RBLEN RREN WEN
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RRBL WSEL3 WSEL2 WSEL1 WSEL0 VDD VSS

* address complements (p 0.30/0.13, n 0.20/0.18): each drives two decode NAND2 inputs
xica1_p CA1B CA1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xica1_n CA1B CA1 VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xica0_p CA0B CA0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xica0_n CA0B CA0 VSS VSS sg13_lv_nmos w=0.20u l=0.18u

* column decode D[j] = (CA == j): NAND2 (n 0.30/0.18, p 0.20/0.13) and inverter (p 0.40/0.13, n 0.20/0.18);
* off the enable path (CA settles under the register delay), D[j] drives two NAND2 inputs
xnd3_pa DB3 CA0 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd3_pb DB3 CA1 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd3_na DB3 CA0 nd3_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnd3_nb nd3_x CA1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xid3_p D3 DB3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xid3_n D3 DB3 VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xnd2_pa DB2 CA0B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd2_pb DB2 CA1 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd2_na DB2 CA0B nd2_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnd2_nb nd2_x CA1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xid2_p D2 DB2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xid2_n D2 DB2 VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xnd1_pa DB1 CA0 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd1_pb DB1 CA1B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd1_na DB1 CA0 nd1_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnd1_nb nd1_x CA1B VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xid1_p D1 DB1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xid1_n D1 DB1 VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xnd0_pa DB0 CA0B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd0_pb DB0 CA1B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnd0_na DB0 CA0B nd0_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnd0_nb nd0_x CA1B VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xid0_p D0 DB0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xid0_n D0 DB0 VSS VSS sg13_lv_nmos w=0.20u l=0.18u

* RSB[j] = NAND2(RBLEN, D[j]): n 0.80/0.18 x2 (RBLEN on top) pulls down the four RBL driver gates and
* 5 fF of wire in about 2 ns at ss_cold; p 0.30/0.13 ends the pulse (not timing-critical)
xnrs3_pa RSB3 RBLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs3_pb RSB3 D3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs3_na RSB3 RBLEN nrs3_x VSS sg13_lv_nmos w=0.80u l=0.18u
xnrs3_nb nrs3_x D3 VSS VSS sg13_lv_nmos w=0.80u l=0.18u
cwrs3 RSB3 VSS 5f
xnrs2_pa RSB2 RBLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs2_pb RSB2 D2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs2_na RSB2 RBLEN nrs2_x VSS sg13_lv_nmos w=0.80u l=0.18u
xnrs2_nb nrs2_x D2 VSS VSS sg13_lv_nmos w=0.80u l=0.18u
cwrs2 RSB2 VSS 5f
xnrs1_pa RSB1 RBLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs1_pb RSB1 D1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs1_na RSB1 RBLEN nrs1_x VSS sg13_lv_nmos w=0.80u l=0.18u
xnrs1_nb nrs1_x D1 VSS VSS sg13_lv_nmos w=0.80u l=0.18u
cwrs1 RSB1 VSS 5f
xnrs0_pa RSB0 RBLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs0_pb RSB0 D0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnrs0_na RSB0 RBLEN nrs0_x VSS sg13_lv_nmos w=0.80u l=0.18u
xnrs0_nb nrs0_x D0 VSS VSS sg13_lv_nmos w=0.80u l=0.18u
cwrs0 RSB0 VSS 5f

* RBL drivers: p 1.50/0.13 lifts RBL (16 read-stack gates, a sense gate input, about 10 fF of wire
* and coupling) in about 4 ns at ss_cold; n 0.30/0.18 returns it and holds it low in idle
xdrbl15_p RBL15 RSB3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl15_n RBL15 RSB3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl14_p RBL14 RSB2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl14_n RBL14 RSB2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl13_p RBL13 RSB1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl13_n RBL13 RSB1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl12_p RBL12 RSB0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl12_n RBL12 RSB0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl11_p RBL11 RSB3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl11_n RBL11 RSB3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl10_p RBL10 RSB2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl10_n RBL10 RSB2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl9_p RBL9 RSB1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl9_n RBL9 RSB1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl8_p RBL8 RSB0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl8_n RBL8 RSB0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl7_p RBL7 RSB3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl7_n RBL7 RSB3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl6_p RBL6 RSB2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl6_n RBL6 RSB2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl5_p RBL5 RSB1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl5_n RBL5 RSB1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl4_p RBL4 RSB0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl4_n RBL4 RSB0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl3_p RBL3 RSB3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl3_n RBL3 RSB3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl2_p RBL2 RSB2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl2_n RBL2 RSB2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl1_p RBL1 RSB1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl1_n RBL1 RSB1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrbl0_p RBL0 RSB0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdrbl0_n RBL0 RSB0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u

* WSEL: NAND2(WEN, D[j]) (n 0.50/0.18, p 0.30/0.13) and driver (p 1.50/0.13, n 0.50/0.18) into the write
* drivers of four columns (8 enable nMOS, 8 hold pMOS, the WSELB inverter: about 12 fF) and 5 fF of wire
xnws3_pa WSB3 WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws3_pb WSB3 D3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws3_na WSB3 WEN nws3_x VSS sg13_lv_nmos w=0.50u l=0.18u
xnws3_nb nws3_x D3 VSS VSS sg13_lv_nmos w=0.50u l=0.18u
xdws3_p WSEL3 WSB3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdws3_n WSEL3 WSB3 VSS VSS sg13_lv_nmos w=0.50u l=0.18u
xnws2_pa WSB2 WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws2_pb WSB2 D2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws2_na WSB2 WEN nws2_x VSS sg13_lv_nmos w=0.50u l=0.18u
xnws2_nb nws2_x D2 VSS VSS sg13_lv_nmos w=0.50u l=0.18u
xdws2_p WSEL2 WSB2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdws2_n WSEL2 WSB2 VSS VSS sg13_lv_nmos w=0.50u l=0.18u
xnws1_pa WSB1 WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws1_pb WSB1 D1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws1_na WSB1 WEN nws1_x VSS sg13_lv_nmos w=0.50u l=0.18u
xnws1_nb nws1_x D1 VSS VSS sg13_lv_nmos w=0.50u l=0.18u
xdws1_p WSEL1 WSB1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdws1_n WSEL1 WSB1 VSS VSS sg13_lv_nmos w=0.50u l=0.18u
xnws0_pa WSB0 WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws0_pb WSB0 D0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnws0_na WSB0 WEN nws0_x VSS sg13_lv_nmos w=0.50u l=0.18u
xnws0_nb nws0_x D0 VSS VSS sg13_lv_nmos w=0.50u l=0.18u
xdws0_p WSEL0 WSB0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdws0_n WSEL0 WSB0 VSS VSS sg13_lv_nmos w=0.50u l=0.18u

* RRBL buffer: two inverters (p 0.60/0.13, n 0.30/0.18; p 1.50/0.13, n 0.50/0.18), a small load on RREN
* and the strength of an RBL driver for 16 replica read gates
xirr1_p RRENB RREN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xirr1_n RRENB RREN VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xirr2_p RRBL RRENB VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xirr2_n RRBL RRENB VSS VSS sg13_lv_nmos w=0.50u l=0.18u
.ends tomxp_coldec
