* tomxp_sense: per-column SBL precharge, keeper and skewed-inverter sense; per bit a 4-input merge
* and an output latch on SAE; the replica column's precharge, sense and RDONE.
* Column c = 4b + j: bit b of word position j. SBL discharged means the cell stores 0 (Q = 0).
* Static CMOS: in idle (EVAL, RBL, RPRE, SAE low; every SBL and RSBL at VDD) no device conducts
* but by leakage. Figures are from benches/readmc.sp (nominal unless marked), at 0.57 V where it
* says ss_cold or sf_cold; device currents from benches/devices.sp.

* One column. SBL is released only while RBL and EVAL are both high: the RBL precharge pMOS holds an
* unselected column (RBL low) at VDD, and the EVAL precharge (through the keeper switch) holds a
* selected one until EVAL rises; no gate delay and no internal node on the release.
.subckt tomxp_sense_col SBL RBL EVAL SO VDD VSS
* precharge on RBL: restores a discharged SBL (about 19 fF) once RBL falls, when the stack's RBL device
* turns off with it, so the restore draws no current through the cell: 0.90 uA at ss_cold, back above
* 0.85 VDD within 30 ns; it also holds an unselected SBL against leakage and neighbour coupling
xpr SBL RBL  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* keeper switch, gated by SO: minimum gate, so that SO carries 0.2 fF and not a long-L gate
xk  SBL SO   kn  VDD sg13_lv_pmos w=0.15u l=0.13u
* precharge on EVAL, through the keeper switch: holds a selected SBL while RBL is up and EVAL still
* low (the X nodes of the unselected rows share charge from it as RBL rises). In series with the
* switch, it is off in a read 0 once SO has risen, so when EVAL falls first at the end of a read (RWL
* and RBL still up) it does not fight the cell's stack (it did, 0.40 um straight on SBL: about 2.5 uA
* a column at tt for two gate delays); minimum, one of the 17 gates on the EVAL line
xpe kn  EVAL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* keeper current limit, always on (gate at VSS), beside the EVAL precharge: the long channel sets the
* keeper current with SBL at the trip: 40 nA ss_cold, 161 nA sf_cold (a 0.30/0.25 stack carried 962
* and 1483 nA there: 24 and 9.2 times; with the RWL and RBL devices at 0.20, 732 nA at ss_cold, 18
* times), 177 nA fs_hot 0.66 V, 88 nA fs_hot 0.57 V, 350 nA ff_hot
xkl kn  VSS  VDD VDD sg13_lv_pmos w=0.15u l=3.0u
* sense pMOS: wide, because near threshold SO rises only once this device conducts (SBL near
* 0.15 V at ss_cold); 1.0 um adds about 2 fF to SBL
xip SO  SBL  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* sense pull-down: two minimum nMOS in series, weak, to raise the trip (0.35 V tt, 0.34 V ss_cold,
* 0.38 V sf_cold, 0.38 V ff_hot 0.66 V, 0.30 V fs_hot 0.57 V) and hold SO low in a read 1
xin1 SO SBL  ns   VSS sg13_lv_nmos w=0.15u l=0.13u
xin2 ns SBL  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tomxp_sense_col

* NOR4 merge: M = 1 (read 1) unless the selected column of the group discharged (its SO high); the
* three others are held precharged, their SO low.
.subckt tomxp_sense_nor4 A B C D M VDD VSS
* series pMOS: they only restore M after the precharge returns, never on the read's path; 0.20, so
* that each SO carries a light gate
xpa n1 A VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xpb n2 B n1  VDD sg13_lv_pmos w=0.20u l=0.13u
xpc n3 C n2  VDD sg13_lv_pmos w=0.20u l=0.13u
xpd M  D n3  VDD sg13_lv_pmos w=0.20u l=0.13u
* parallel nMOS, minimum width at L = 0.18 (2.3 times the current of L = 0.13 at ss_cold): one alone
* pulls M (about 3 fF) low within a gate delay of its SO
xna M A VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xnb M B VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xnc M C VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xnd M D VSS VSS sg13_lv_nmos w=0.15u l=0.18u
.ends tomxp_sense_nor4

* Output latch: transparent while SAE is high, holding while SAE is low; Q = M.
* The capture path is SAE -> NL -> Q (read 1: NL falls through the SAE nMOS) or SAE -> SAEB -> NL -> Q
* (read 0: NL rises through the SAEB pMOS); NL drives Q's inverter directly, and the holding inverter L
* and the feedback hang on NL as minimum gates. nMOS on the capture path at L = 0.18 (2.3 times the
* current of L = 0.13 at ss_cold). SAE rise to Q at 50 %: 6.4 ns ss_cold, 1.6 ns tt (Q driver 1.20/0.45). A set/reset latch
* on SAE alone (no SAEB) was tried and was slower (7.0 ns ss_cold): its stacks fight the cross-coupled
* pMOS and leave NL 50 to 100 mV off the rail, which near threshold cuts Q's driver current severalfold.
.subckt tomxp_sense_latch M Q SAE SAEB VDD VSS
* input clocked inverter M -> NL, the clock devices next to NL: NL (about 6 fF: Q's inverter and the
* drains) swings in about 2 ns at ss_cold
xp1 t1 M    VDD VDD sg13_lv_pmos w=0.70u l=0.13u
xp2 NL SAEB t1  VDD sg13_lv_pmos w=0.70u l=0.13u
xn2 NL SAE  t2  VSS sg13_lv_nmos w=0.40u l=0.18u
xn1 t2 M    VSS VSS sg13_lv_nmos w=0.40u l=0.18u
* holding inverter NL -> L: minimum, it drives only the feedback
xfp L  NL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xfn L  NL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* feedback clocked inverter L -> NL, on while SAE is low: minimum, it only holds NL
xbp1 t3 L   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xbp2 NL SAE t3  VDD sg13_lv_pmos w=0.15u l=0.13u
xbn2 NL SAEB t4 VSS sg13_lv_nmos w=0.15u l=0.13u
xbn1 t4 L   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output inverter NL -> Q into the 10 fF of Q: 0.90/0.35, NL (its gates) is charged in every read 0;
* at 1.20/0.45, 4.7 uA each way at ss_cold (|VGS| = |VDS| = VDD), and with 1.00/0.40 and a 0.80 input
* stage the capture took 7.2 ns at ss_cold, 0.8 ns more: the access there has some 10 ns to give
xop Q  NL VDD VDD sg13_lv_pmos w=0.90u l=0.13u
xon Q  NL VSS VSS sg13_lv_nmos w=0.35u l=0.18u
.ends tomxp_sense_latch

.subckt tomxp_sense SBL15 SBL14 SBL13 SBL12 SBL11 SBL10 SBL9 SBL8 SBL7 SBL6 SBL5 SBL4 SBL3 SBL2 SBL1 SBL0 RSBL
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RPRE EVAL SAE Q3 Q2 Q1 Q0 RDONE VDD VSS
xc0  SBL0  RBL0  EVAL SO0  VDD VSS tomxp_sense_col
xc1  SBL1  RBL1  EVAL SO1  VDD VSS tomxp_sense_col
xc2  SBL2  RBL2  EVAL SO2  VDD VSS tomxp_sense_col
xc3  SBL3  RBL3  EVAL SO3  VDD VSS tomxp_sense_col
xc4  SBL4  RBL4  EVAL SO4  VDD VSS tomxp_sense_col
xc5  SBL5  RBL5  EVAL SO5  VDD VSS tomxp_sense_col
xc6  SBL6  RBL6  EVAL SO6  VDD VSS tomxp_sense_col
xc7  SBL7  RBL7  EVAL SO7  VDD VSS tomxp_sense_col
xc8  SBL8  RBL8  EVAL SO8  VDD VSS tomxp_sense_col
xc9  SBL9  RBL9  EVAL SO9  VDD VSS tomxp_sense_col
xc10 SBL10 RBL10 EVAL SO10 VDD VSS tomxp_sense_col
xc11 SBL11 RBL11 EVAL SO11 VDD VSS tomxp_sense_col
xc12 SBL12 RBL12 EVAL SO12 VDD VSS tomxp_sense_col
xc13 SBL13 RBL13 EVAL SO13 VDD VSS tomxp_sense_col
xc14 SBL14 RBL14 EVAL SO14 VDD VSS tomxp_sense_col
xc15 SBL15 RBL15 EVAL SO15 VDD VSS tomxp_sense_col
* merge of each bit's four columns 4b + 0..3
xm0 SO0  SO1  SO2  SO3  M0 VDD VSS tomxp_sense_nor4
xm1 SO4  SO5  SO6  SO7  M1 VDD VSS tomxp_sense_nor4
xm2 SO8  SO9  SO10 SO11 M2 VDD VSS tomxp_sense_nor4
xm3 SO12 SO13 SO14 SO15 M3 VDD VSS tomxp_sense_nor4
* SAEB for the four latches (four 1.00 and four 0.15 gates, about 7 fF): it falls through the nMOS
* (0.80 at L = 0.18) within a gate delay of SAE rising, which opens the latches' pMOS side
xsp SAEB SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsn SAEB SAE VSS VSS sg13_lv_nmos w=0.60u l=0.18u
xl0 M0 Q0 SAE SAEB VDD VSS tomxp_sense_latch
xl1 M1 Q1 SAE SAEB VDD VSS tomxp_sense_latch
xl2 M2 Q2 SAE SAEB VDD VSS tomxp_sense_latch
xl3 M3 Q3 SAE SAEB VDD VSS tomxp_sense_latch
* Replica column: a data column's precharge, keeper and sense on RSBL, so that RDONE tracks the data
* columns' keeper fight and sense threshold at every corner, and extra load on RSBL, so that the
* replica discharges r times slower than a nominal cell. A lower replica trip was tried and gives
* almost no delay at ss_cold, where SO already waits for SBL to fall near 0.15 V; the load does.
* r = (EVAL to RDONE) / (EVAL to a nominal column's SO), from benches/readmc.sp, nominal: 1.50
* ss_cold, 1.62 sf_cold, 1.54 tt, 1.56 ff_hot, 1.49 fs_hot (1.58 and 1.49 at 0.57 V). Chosen from its
* Monte Carlo at ss_cold (50 samples): the four latch inputs settle 7.5 ns before SAE rises on average,
* 2.4 ns sigma, 2.2 ns the least, mean - 3 sigma 0.4 ns; both margin rows hold far above 30 mV. The
* replica's own mismatch (EVAL to RDONE: 2.0 ns sigma of 22.6) sets the sigma, so a lighter load takes
* mean - 3 sigma below zero. EVAL to RDONE, nominal: 22.2 ns ss_cold, 6.3 ns tt. Chosen again on the
* redrawn array (read stack SBL-[RWL]-X-[RBL]-Y-[QB], RBL on Metal4) with RRBL held high: readmc at
* ss_cold, 50 samples, the same 12 um: the latch inputs settle 9.0 ns before SAE on average, 2.0 ns
* sigma, 4.9 ns the least, mean - 3 sigma 3.1 ns; read-0 margin mean - 3 sigma 305 mV; r 1.60 mean,
* 0.19 sigma; EVAL to RDONE 21.6 ns mean; no latch error. Chosen again with the read stack's RWL and
* RBL devices at 0.20 um and RBL on Metal5 (readmc at ss_cold, 50 samples, the unread rows' stacks
* at the cell's sizes; the same 12 um): the latch inputs settle 10.0 ns before SAE on average, 3.1 ns
* sigma, 3.0 ns the least, mean - 3 sigma 0.6 ns (the narrower devices widen the spread); read-0
* margin mean - 3 sigma 305 mV; r 1.67 mean, 0.28 sigma; EVAL to RDONE 25.4 ns mean; no latch error.
* 10 um gave mean - 3 sigma -0.3 ns (8.7 ns mean, 3.0 sigma, 1.7 the least).
* The replica cells' column devices are held on (the array's RRBL at VDDA, at the top), so RRBL no
* longer swings (12.3 fJ a read); RSBL's precharge is gated by RPRE (RREN buffered), a local signal
* that turns it off from the low phase until ARM falls, after RWL has fallen: the selected row's
* replica stack and this precharge never conduct together (review finding D2)
xrc RSBL RPRE EVAL RSO VDD VSS tomxp_sense_col
* extra RSBL load: eight off nMOS drains (gate, source, bulk at VSS), 12 um, the same junctions as
* the cells' stack drains, so the load tracks SBL's over corners and supply (16 um gave r = 1.63
* and 24.2 ns EVAL to RDONE at ss_cold). With the read stack's RWL and RBL devices at 0.20 um, 10 um
* was tried (0.72 fJ less a read at tt): readmc at ss_cold, 50 samples, the settling before SAE at
* mean - 3 sigma fell below zero (the narrower devices widen its spread), so 12 um stays
xrl0 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xrl1 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xrl2 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xrl3 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xrl4 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xrl5 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xrl6 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xrl7 RSBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* RDONE: RSO through two inverters into the control's input, nMOS at L = 0.18: RLB falls through the
* nMOS (0.40, 3.1 uA at ss_cold), RDONE rises through the pMOS (1.20)
xrb1p RLB RSO VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrb1n RLB RSO VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xrb2p RDONE RLB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xrb2n RDONE RLB VSS VSS sg13_lv_nmos w=0.30u l=0.18u
.ends tomxp_sense
