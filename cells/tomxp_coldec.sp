* tomxp_coldec: column decoder of tomxp
* RBL[4b + j] = RBLEN and (CA == j), b = 0..3, one driver per RBL line; RPRE = RREN, buffered (the
* replica column's precharge gate in the sense block: the array's RRBL is held high at the top);
* WSEL[j] = WEN and (CA == j). Static CMOS, no static current in idle.
* CA, RBLEN, WEN and RREN all settle in the low phase of CLK, before the edge (the control's input
* latches and its ARM latch), so these lines rise before the edge and none is on the path after it;
* their delay is part of the minimum CLK low time. Per position j one NAND3(enable, CA1', CA0') feeds
* the four RBL drivers of columns j, 4 + j, 8 + j, 12 + j (reads) or the WSEL driver (writes): one
* gate and a driver from CA or the enable to the line.
* Sizing: for the low phase at ss_cold against the read energy at tt, where the four RBL lines take
* most of the block's energy: 16 read gates of 0.20/0.25 (0.27 fC each from 0 to 0.6 V), a precharge
* gate and 12.1 fF of drawn wire (the extraction, RBL on Metal5), about 20 fF each (22 fF with the
* read gates at 0.30/0.25). nMOS at L = 0.18 (reverse short-channel effect: 2.3 x the current of
* L = 0.13 at ss_cold), pMOS at L = 0.13.
* Estimated wire of the lines that span the 16 columns (RSB, WSB: about 50 um): 5 fF each, until drawn.

* gates: nMOS L = 0.18, pMOS L = 0.13; sizes given at each instance
.subckt tomxp_coldec_inv A Y VDD VSS wp=0.30u wn=0.15u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_coldec_inv

* NAND3, A (the enable) next to the output
.subckt tomxp_coldec_nand3 A B C Y VDD VSS wp=0.30u wn=0.60u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A n1 VSS sg13_lv_nmos w={wn} l=0.18u
xnb n1 B n2 VSS sg13_lv_nmos w={wn} l=0.18u
xnc n2 C VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_coldec_nand3

* One column position j: its four RBL lines and its WSEL (X1, X0: CA1 or its complement, CA0 or its
* complement, as j requires).
.subckt tomxp_coldec_pos X1 X0 RBLEN WEN RBLA RBLB RBLC RBLD WSEL VDD VSS
* RSB = NAND3(RBLEN, X1, X0): 0.70/0.18 three-stack pulls RSB (four RBL driver gates, about 7 fF,
* and 5 fF of wire) down in about 4 ns at ss_cold; p 0.30 ends the pulse
xrs RBLEN X1 X0 RSB VDD VSS tomxp_coldec_nand3 wp=0.30u wn=0.70u
cwrs RSB VSS 5f
* RBL drivers: p 1.20/0.13 lifts RBL (about 20 fF) in about 4 ns at ss_cold: the enable to RBL is
* on the minimum CLK low phase; n 0.30/0.18 returns it and holds it low in idle
xda RSB RBLA VDD VSS tomxp_coldec_inv wp=1.20u wn=0.30u
xdb RSB RBLB VDD VSS tomxp_coldec_inv wp=1.20u wn=0.30u
xdc RSB RBLC VDD VSS tomxp_coldec_inv wp=1.20u wn=0.30u
xdd RSB RBLD VDD VSS tomxp_coldec_inv wp=1.20u wn=0.30u
* WSEL: NAND3(WEN, X1, X0) (n 0.30/0.18, p 0.20) and driver (p 1.50, n 0.50/0.18) into the write
* drivers of four columns (8 enable nMOS, 8 hold pMOS, the WSELB inverter: about 12 fF) and 5 fF of wire.
* The NAND3 is light (it was n 0.50, p 0.30) because every read charges its CA inputs; WSEL rises in
* the low phase with WEN, and falls 57 ns after WL at ss_cold (ctrl bench: 44 ns at the old sizes)
xws WEN X1 X0 WSB VDD VSS tomxp_coldec_nand3 wp=0.20u wn=0.30u
cwws WSB VSS 5f
xdw WSB WSEL VDD VSS tomxp_coldec_inv wp=1.50u wn=0.50u
.ends tomxp_coldec_pos

.subckt tomxp_coldec CA1 CA0 RBLEN RREN WEN
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RPRE WSEL3 WSEL2 WSEL1 WSEL0 VDD VSS

* address complements (p 0.60, n 0.30/0.18): four NAND3 inputs each (about 4 fF with the light WSEL
* NAND3s), in the low phase
xica1 CA1 CA1B VDD VSS tomxp_coldec_inv wp=0.60u wn=0.30u
xica0 CA0 CA0B VDD VSS tomxp_coldec_inv wp=0.60u wn=0.30u

* positions j = 3..0: columns 12 + j, 8 + j, 4 + j, j
xp3 CA1  CA0  RBLEN WEN RBL15 RBL11 RBL7 RBL3 WSEL3 VDD VSS tomxp_coldec_pos
xp2 CA1  CA0B RBLEN WEN RBL14 RBL10 RBL6 RBL2 WSEL2 VDD VSS tomxp_coldec_pos
xp1 CA1B CA0  RBLEN WEN RBL13 RBL9  RBL5 RBL1 WSEL1 VDD VSS tomxp_coldec_pos
xp0 CA1B CA0B RBLEN WEN RBL12 RBL8  RBL4 RBL0 WSEL0 VDD VSS tomxp_coldec_pos

* RPRE buffer: two inverters (p 0.30, n 0.15/0.18; p 0.60, n 0.30/0.18) into the replica column's
* precharge gate (0.40/0.13) and its estimated wire (5 fF). It was the RRBL buffer (p 1.50, n 0.50)
* into the replica cells' 16 column devices and 13.5 fF of drawn wire: 12.3 fJ a read (energy map at
* tt), for a line that only has to be high while the replica discharges (review finding D2). The
* array's RRBL is now held high at the top, and RPRE keeps RSBL's precharge off from the low phase
* until ARM falls, after RWL, so that precharge and replica stack never conduct together.
xrr1 RREN RRENB VDD VSS tomxp_coldec_inv wp=0.30u wn=0.15u
xrr2 RRENB RPRE VDD VSS tomxp_coldec_inv wp=0.60u wn=0.30u
cwrp RPRE VSS 5f
.ends tomxp_coldec
