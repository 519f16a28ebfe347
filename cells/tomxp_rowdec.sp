* tomxp_rowdec: row decoder of tomxp, 16 rows, one WL and one RWL each
* WL[i] = WLEN and (RA == i), RWL[i] = RWLEN and (RA == i); static CMOS, no static current in idle.
* RA settles in the low phase of CLK, before the edge (the control's input latches), so the row
* select is decoded fully ahead of the enable: two 2-to-4 NAND2 predecoders make PHB[k] = not
* (RA3..2 == k) and PLB[k] = not (RA1..0 == k); per row SEL = NOR2(PLB, PHB). After the edge only
* the enable travels: RWL = not NAND2(RWLEN, SEL), one NAND2 and the driver (WL the same with WLEN).
* The enable's nMOS sits next to the NAND2 output: the lower stack node is already discharged.
* Sizing: for ss_cold against the read energy at tt. Every nMOS is L = 0.18: by the reverse
* short-channel effect a 0.40/0.18 nMOS carries 2.3 x the current of 0.40/0.13 at ss_cold
* (3.1 against 1.33 uA) and 1.7 x at tt for 1.4 x the gate. pMOS stay at L = 0.13 (no such gain).
* Idle leakage is mostly the off pMOS of the 32 line drivers.
* Estimated wire of the predecode lines (about 47 um along the 16 rows): 5 fF each, until drawn.

* gates: nMOS L = 0.18, pMOS L = 0.13; sizes given at each instance
.subckt tomxp_rowdec_inv A Y VDD VSS wp=0.30u wn=0.15u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_rowdec_inv

* NAND2, A next to the output; the A and B pMOS sized apart (wpa, wpb)
.subckt tomxp_rowdec_nand2 A B Y VDD VSS wpa=0.30u wpb=0.30u wn=0.30u
xpa Y A VDD VDD sg13_lv_pmos w={wpa} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wpb} l=0.13u
xna Y A n1 VSS sg13_lv_nmos w={wn} l=0.18u
xnb n1 B VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_rowdec_nand2

.subckt tomxp_rowdec_nor2 A B Y VDD VSS wp=0.40u wn=0.15u
xpb n1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpa Y  A n1  VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.18u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_rowdec_nor2

* One row: SEL, the RWL gate and driver, the WL gate and driver.
.subckt tomxp_rowdec_row PLB PHB RWLEN WLEN RWL WL VDD VSS
* SEL = NOR2(PLB, PHB): two NAND2 inputs (about 1.5 fF); it settles in the low phase of CLK, whose
* minimum (20 ns at ss_cold) holds the latch, the predecode and SEL: series pMOS 0.60, nMOS 0.15/0.18
xsel PLB PHB SEL VDD VSS tomxp_rowdec_nor2 wp=0.60u wn=0.15u
* RWL gate: the enable's nMOS pair 0.15/0.18 pulls the driver's gate (about 3 fF) down; 0.50 was
* 1 ns faster but put 37 fF on RWLEN, 13 fJ a read in the control, 0.30 took 12.4 fJ with the GO
* register and 0.20 10.7 fJ (energy map at tt); the read access at ss_cold has some 10 ns to spare
* under its 50 ns, and the replica follows RWL; enable pMOS 0.15 ends the pulse; SEL pMOS 0.15 only
* holds an unselected row's gate high
xrg RWLEN SEL RWLB VDD VSS tomxp_rowdec_nand2 wpa=0.15u wpb=0.15u wn=0.15u
* RWL driver: p 1.30/0.13 lifts RWL (17 read-stack gates of 0.20/0.25 and 23.6 fF of drawn wire, 4.9
* of it to WL: about 31 fF); n 0.30/0.18 returns it and holds it low in idle. It was 1.50 for about
* 36 fF, when the read gates were 0.30 wide: 1.30 keeps the rise for the lighter line
xrd RWLB RWL VDD VSS tomxp_rowdec_inv wp=1.30u wn=0.30u
* WL gate: the write path has two gates more (WLEN); nMOS pair 0.30/0.18; enable pMOS 0.40 turns the
* driver's nMOS on quickly when WLEN falls (the first cut's WL fell 15 ns after WLEN at ss_cold with a
* minimum pMOS here), SEL pMOS 0.15 holds
xwg WLEN SEL WLB VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.15u wn=0.30u
* WL driver: p 1.50/0.13 lifts WL (32 access gates, wire: about 32 fF); n 0.40/0.18 ends the write
xwd WLB WL VDD VSS tomxp_rowdec_inv wp=1.50u wn=0.40u
.ends tomxp_rowdec_row

.subckt tomxp_rowdec RA3 RA2 RA1 RA0 WLEN RWLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS

* address complements (p 0.40, n 0.20/0.18): two predecode inputs each, settled in the low phase
xia3 RA3 RA3B VDD VSS tomxp_rowdec_inv wp=0.40u wn=0.20u
xia2 RA2 RA2B VDD VSS tomxp_rowdec_inv wp=0.40u wn=0.20u
xia1 RA1 RA1B VDD VSS tomxp_rowdec_inv wp=0.40u wn=0.20u
xia0 RA0 RA0B VDD VSS tomxp_rowdec_inv wp=0.40u wn=0.20u

* predecoders: NAND2 (n 0.50/0.18 pair, p 0.40) into four SEL NOR2 inputs and 5 fF of wire (about
* 9 fF); at most two lines fall and two rise a read. In the low phase: with n 0.30 the address to SEL
* took 13 ns at ss_cold, too much of the 20 ns minimum low phase
xph3 RA3  RA2  PHB3 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
xph2 RA3  RA2B PHB2 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
xph1 RA3B RA2  PHB1 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
xph0 RA3B RA2B PHB0 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
xpl3 RA1  RA0  PLB3 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
xpl2 RA1  RA0B PLB2 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
xpl1 RA1B RA0  PLB1 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
xpl0 RA1B RA0B PLB0 VDD VSS tomxp_rowdec_nand2 wpa=0.40u wpb=0.40u wn=0.50u
cwph3 PHB3 VSS 5f
cwph2 PHB2 VSS 5f
cwph1 PHB1 VSS 5f
cwph0 PHB0 VSS 5f
cwpl3 PLB3 VSS 5f
cwpl2 PLB2 VSS 5f
cwpl1 PLB1 VSS 5f
cwpl0 PLB0 VSS 5f

* rows: row i = 4 x (RA3..2) + (RA1..0)
xr15 PLB3 PHB3 RWLEN WLEN RWL15 WL15 VDD VSS tomxp_rowdec_row
xr14 PLB2 PHB3 RWLEN WLEN RWL14 WL14 VDD VSS tomxp_rowdec_row
xr13 PLB1 PHB3 RWLEN WLEN RWL13 WL13 VDD VSS tomxp_rowdec_row
xr12 PLB0 PHB3 RWLEN WLEN RWL12 WL12 VDD VSS tomxp_rowdec_row
xr11 PLB3 PHB2 RWLEN WLEN RWL11 WL11 VDD VSS tomxp_rowdec_row
xr10 PLB2 PHB2 RWLEN WLEN RWL10 WL10 VDD VSS tomxp_rowdec_row
xr9  PLB1 PHB2 RWLEN WLEN RWL9  WL9  VDD VSS tomxp_rowdec_row
xr8  PLB0 PHB2 RWLEN WLEN RWL8  WL8  VDD VSS tomxp_rowdec_row
xr7  PLB3 PHB1 RWLEN WLEN RWL7  WL7  VDD VSS tomxp_rowdec_row
xr6  PLB2 PHB1 RWLEN WLEN RWL6  WL6  VDD VSS tomxp_rowdec_row
xr5  PLB1 PHB1 RWLEN WLEN RWL5  WL5  VDD VSS tomxp_rowdec_row
xr4  PLB0 PHB1 RWLEN WLEN RWL4  WL4  VDD VSS tomxp_rowdec_row
xr3  PLB3 PHB0 RWLEN WLEN RWL3  WL3  VDD VSS tomxp_rowdec_row
xr2  PLB2 PHB0 RWLEN WLEN RWL2  WL2  VDD VSS tomxp_rowdec_row
xr1  PLB1 PHB0 RWLEN WLEN RWL1  WL1  VDD VSS tomxp_rowdec_row
xr0  PLB0 PHB0 RWLEN WLEN RWL0  WL0  VDD VSS tomxp_rowdec_row
.ends tomxp_rowdec
