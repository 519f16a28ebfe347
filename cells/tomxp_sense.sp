* tomxp_sense: per-column SBL precharge, keeper and skewed-inverter sense; per bit a 4-input merge
* and an output latch on SAE; the replica column's precharge, sense and RDONE.
* Column c = 4b + j: bit b of word position j. SBL discharged means the cell stores 0 (Q = 0).
* Static CMOS: in idle (EVAL, RBL, RRBL, SAE low; every SBL and RSBL at VDD) no device conducts
* but by leakage. Figures are from benches/readmc.sp (nominal unless marked), at 0.57 V where it
* says ss_cold or sf_cold; device currents from benches/devices.sp.

* One column. The two precharge pMOS in parallel are the pull-up of NAND2(RBL, EVAL) with SBL as
* its output: SBL is released only while RBL and EVAL are both high (a pMOS gated by AND(RBL, EVAL)),
* with no gate delay and no internal node; an unselected column (RBL low) stays held at VDD.
.subckt tomxp_sense_col SBL RBL EVAL SO VDD VSS
* precharge on EVAL: restores a discharged SBL (about 21 fF) after EVAL falls, 0.90 uA at ss_cold:
* back above 0.85 VDD within 30 ns at ss_cold; its gate is one of the 17 on the EVAL line
xpe SBL EVAL VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* precharge on RBL: holds an unselected SBL against leakage and neighbour coupling; minimum width
xpr SBL RBL  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* keeper switch, gated by SO: minimum gate, so that SO carries 0.2 fF and not a long-L gate
xk  SBL SO   kn  VDD sg13_lv_pmos w=0.15u l=0.13u
* keeper current limit, always on (gate at VSS): the long channel sets the keeper current with SBL at
* the trip: 40 nA ss_cold, 161 nA sf_cold (stack 279 and 531 nA: 6.9 and 3.3 times), 177 nA fs_hot
* 0.66 V, 88 nA fs_hot 0.57 V, 350 nA ff_hot
xkl kn  VSS  VDD VDD sg13_lv_pmos w=0.15u l=3.0u
* sense pMOS: wide, because near threshold SO rises only once this device conducts (SBL near
* 0.15 V at ss_cold); 1.0 um adds about 1 fF to SBL
xip SO  SBL  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* sense pull-down: two minimum nMOS in series, weak, to raise the trip (0.35 V tt, 0.34 V ss_cold,
* 0.38 V sf_cold, 0.38 V ff_hot 0.66 V, 0.30 V fs_hot 0.57 V) and hold SO low in a read 1
xin1 SO SBL  ns   VSS sg13_lv_nmos w=0.15u l=0.13u
xin2 ns SBL  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tomxp_sense_col

* NOR4 merge: M = 1 (read 1) unless the selected column of the group discharged (its SO high); the
* three others are held precharged, their SO low.
.subckt tomxp_sense_nor4 A B C D M VDD VSS
* series pMOS: they only restore M after the precharge returns, never on the read's path
xpa n1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpb n2 B n1  VDD sg13_lv_pmos w=0.30u l=0.13u
xpc n3 C n2  VDD sg13_lv_pmos w=0.30u l=0.13u
xpd M  D n3  VDD sg13_lv_pmos w=0.30u l=0.13u
* parallel nMOS, minimum: one alone pulls M (about 2 fF) low well before the strobe
xna M A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xnb M B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xnc M C VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xnd M D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tomxp_sense_nor4

* Output latch: transparent while SAE is high, holding while SAE is low; Q = M.
* The capture path is two light stages (NL, L), so that it completes within a few gate delays of SAE.
.subckt tomxp_sense_latch M Q SAE SAEB VDD VSS
* input clocked inverter M -> NL: twice a unit gate, so that NL swings within the SAE pulse
xp1 t1 M    VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xp2 NL SAEB t1  VDD sg13_lv_pmos w=1.00u l=0.13u
xn2 NL SAE  t2  VSS sg13_lv_nmos w=0.50u l=0.13u
xn1 t2 M    VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* NL -> L: the only load on NL besides the feedback's drains
xfp L  NL VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xfn L  NL VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* feedback clocked inverter L -> NL, on while SAE is low: minimum, it only holds NL
xbp1 t3 L   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xbp2 NL SAE t3  VDD sg13_lv_pmos w=0.15u l=0.13u
xbn2 NL SAEB t4 VSS sg13_lv_nmos w=0.15u l=0.13u
xbn1 t4 L   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output buffer L -> LB -> Q: a small stage, then a unit inverter into the 10 fF of Q
xo1p LB L  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xo1n LB L  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xop Q  LB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xon Q  LB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tomxp_sense_latch

.subckt tomxp_sense SBL15 SBL14 SBL13 SBL12 SBL11 SBL10 SBL9 SBL8 SBL7 SBL6 SBL5 SBL4 SBL3 SBL2 SBL1 SBL0 RSBL
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RRBL EVAL SAE Q3 Q2 Q1 Q0 RDONE VDD VSS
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
* SAEB for the four latches: 2x unit, so that it falls within a gate delay of SAE rising
xsp SAEB SAE VDD VDD sg13_lv_pmos w=1.60u l=0.13u
xsn SAEB SAE VSS VSS sg13_lv_nmos w=0.80u l=0.13u
xl0 M0 Q0 SAE SAEB VDD VSS tomxp_sense_latch
xl1 M1 Q1 SAE SAEB VDD VSS tomxp_sense_latch
xl2 M2 Q2 SAE SAEB VDD VSS tomxp_sense_latch
xl3 M3 Q3 SAE SAEB VDD VSS tomxp_sense_latch
* Replica column: a data column's precharge, keeper and sense on RSBL, so that RDONE tracks the data
* columns' keeper fight and sense threshold at every corner, and extra load on RSBL, so that the
* replica discharges r times slower than a nominal cell. A lower replica trip was tried and gives
* almost no delay at ss_cold, where SO already waits for SBL to fall near 0.15 V; the load does.
* r = (EVAL to RDONE) / (EVAL to a nominal column's SO), from benches/readmc.sp: 1.78 ss_cold,
* 1.78 sf_cold, 1.89 tt, 1.95 ff_hot, 1.90 fs_hot; chosen from its Monte Carlo (SO of the read-0
* column rises before SAE, mean - 3 sigma, and both margin rows).
xrc RSBL RRBL EVAL RSO VDD VSS tomxp_sense_col
* extra RSBL load: eight off nMOS drains (gate, source, bulk at VSS), 16 um, the same junctions as
* the cells' stack drains, so the load tracks SBL's over corners and supply
xrl0 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xrl1 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xrl2 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xrl3 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xrl4 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xrl5 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xrl6 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xrl7 RSBL VSS VSS VSS sg13_lv_nmos w=2.0u l=0.13u
* RDONE: RSO through two inverters (small, then unit) to drive the control's input
xrb1p RLB RSO VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xrb1n RLB RSO VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xrb2p RDONE RLB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xrb2n RDONE RLB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tomxp_sense
