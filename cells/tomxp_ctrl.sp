* tomxp_ctrl: input registers gated by CE, and the self-timed one-shot of each cycle.
*
* Registers. CE and CE.WE are caught in latches that are open while CLK is low; CLK is ANDed with
* them (clock gating), so a CE = 0 cycle moves nothing past the clock input buffer. The address and WE
* registers take GCLK, the four data registers WCLK (writes only): a read clocks seven registers.
*
* One-shot. GO is a register with D tied high, clocked by GCLK, reset only by END. So a cycle starts on
* a rising edge with CE = 1 and only the replica (RDONE) ends it, whatever the clock does: a short high
* phase does not cut the cycle, and a reset released while CLK is still high cannot restart it, because
* END clears the master latch too (it then reloads only while CLK is low). A false cycle at power-up
* also ends by RDONE.
*   GOD  = GO through four inverters: the row-enable timing, after RA has settled in the predecoders.
*   GX   = GO or GOD: rises with GO, falls with GOD.
*   RREN = GX; RBLEN = GX and not WE; WEN = GX and WE: RBL, RRBL and the write drivers lead the row
*          lines, and fall after them.
*   RWLEN = GOD; EVAL = GO and GOD: EVAL rises with the row lines and falls first, at GO.
*   RDL  = RDONE caught until GX falls (set-reset latch), so a write's WL cannot reopen when RSBL is
*          restored before GOD has fallen.
*   WLEN = GOD and WE and not RDL: the replica ends the write pulse, before WEN releases BL/BLB.
*   SAE  = RDL and GO and not WE: the output latches open once the replica has tripped, and close when
*          GO falls, before EVAL restores any SBL.
*   END  = RDL through four inverters: resets GO, which sets the SAE pulse width (five gates
*          from RDL to SAE falling: a three-gate pulse was a runt at ff_hot that the latch missed).
* Every signal returns to idle (EVAL, SAE, enables low) from any state once END has reset GO.
*
* Sizes: a unit gate is n 0.20/0.13 and p 0.40/0.13, half the device bench's FO4 inverter (0.89 ns at
* tt, 4.4 ns at ss_cold), for energy: the block is charged about twice a cycle. Stacks widen to keep
* their edge near a unit inverter's. Enables that drive a decoder's 16 gates and EVAL (17 precharge
* gates plus its line) get a 2x driver. The clock tree's gated buffers are 2x too (eight registers).

* Inverter, unit: n 0.20/0.13, p 0.40/0.13. Narrow devices carry more current per um here (0.15 um
* nMOS: 5.0 uA against 6.4 uA at 0.40 um, tt), so half the FO4 inverter's width keeps most of its
* drive at half its gate charge; inside this block each node drives one to three gates.
.subckt tomxp_ctrl_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.20u l=0.13u
.ends tomxp_ctrl_inv

* Inverter, 2x: drives the enables and EVAL (10 to 20 fF: 16 decoder or 17 precharge gates and a
* line): the FO4 bench's inverter, n 0.40/0.13, p 0.80/0.13.
.subckt tomxp_ctrl_inv2 A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tomxp_ctrl_inv2

* Inverter, small: feedback of latches, loaded by one transmission gate only.
.subckt tomxp_ctrl_invs A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tomxp_ctrl_invs

* NAND2: series nMOS at 2x the unit width keep the falling edge of a unit inverter.
.subckt tomxp_ctrl_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xna Y A n1 VSS sg13_lv_nmos w=0.40u l=0.13u
xnb n1 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tomxp_ctrl_nand2

* NAND3: series nMOS at 3x the unit width.
.subckt tomxp_ctrl_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xna Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u
xnb n1 B n2 VSS sg13_lv_nmos w=0.60u l=0.13u
xnc n2 C VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends tomxp_ctrl_nand3

* NOR2: series pMOS at 2x the unit width (pMOS is the weaker device at ss_cold: 0.90 against 1.33 uA
* at 0.4 um).
.subckt tomxp_ctrl_nor2 A B Y VDD VSS
xpa n1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xpb Y  B n1  VDD sg13_lv_pmos w=0.80u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.20u l=0.13u
.ends tomxp_ctrl_nor2

* Transmission gate, on while EN is high (ENB low): n 0.20, p 0.20, minimum L; passes both rails near
* threshold, where a lone nMOS pass device would stop a threshold short of VDD. It drives one gate, so
* it stays small: its gates are the clock's load.
.subckt tomxp_ctrl_tg A Y EN ENB VDD VSS
xn A EN  Y VSS sg13_lv_nmos w=0.20u l=0.13u
xp A ENB Y VDD sg13_lv_pmos w=0.20u l=0.13u
.ends tomxp_ctrl_tg

* Rising-edge register (no reset): master open while CK is low, slave while CK is high.
* Q = D sampled at the rising edge of CK.
.subckt tomxp_ctrl_dff D Q CK CKB VDD VSS
xt1 D  m1 CKB CK VDD VSS tomxp_ctrl_tg
xi1 m1 m2 VDD VSS tomxp_ctrl_inv
xf1 m2 m3 VDD VSS tomxp_ctrl_invs
xt2 m3 m1 CK CKB VDD VSS tomxp_ctrl_tg
xt3 m2 s1 CK CKB VDD VSS tomxp_ctrl_tg
xi2 s1 Q  VDD VSS tomxp_ctrl_inv
xf2 Q  s3 VDD VSS tomxp_ctrl_invs
xt4 s3 s1 CKB CK VDD VSS tomxp_ctrl_tg
.ends tomxp_ctrl_dff

* Rising-edge register with an asynchronous reset R (RB = not R) that clears master and slave:
* the master's NAND2 forces m2 high (as if D = 0 were stored), the slave's NOR2 forces Q low. After R
* is released while CK is high, Q stays low until CK has been low and risen again.
.subckt tomxp_ctrl_dffr D Q CK CKB R RB VDD VSS
xt1 D  m1 CKB CK VDD VSS tomxp_ctrl_tg
xg1 m1 RB m2 VDD VSS tomxp_ctrl_nand2
xf1 m2 m3 VDD VSS tomxp_ctrl_invs
xt2 m3 m1 CK CKB VDD VSS tomxp_ctrl_tg
xt3 m2 s1 CK CKB VDD VSS tomxp_ctrl_tg
xg2 s1 R  Q  VDD VSS tomxp_ctrl_nor2
xf2 Q  s3 VDD VSS tomxp_ctrl_invs
xt4 s3 s1 CKB CK VDD VSS tomxp_ctrl_tg
.ends tomxp_ctrl_dffr

* Latch open while CK is low (CKB high): the clock gate's enable latch. QB = not D while open.
.subckt tomxp_ctrl_latchl D QB CK CKB VDD VSS
xt1 D  l1 CKB CK VDD VSS tomxp_ctrl_tg
xi1 l1 QB VDD VSS tomxp_ctrl_inv
xf1 QB l3 VDD VSS tomxp_ctrl_invs
xt2 l3 l1 CK CKB VDD VSS tomxp_ctrl_tg
.ends tomxp_ctrl_latchl

.subckt tomxp_ctrl CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE
+ RA3 RA2 RA1 RA0 CA1 CA0 DIN3 DIN2 DIN1 DIN0 RWLEN WLEN RBLEN RREN WEN EVAL SAE VDD VSS

* clock input buffer: the only nodes that move in a CE = 0 cycle
xck0 CLK  CLKB VDD VSS tomxp_ctrl_inv
xck1 CLKB CLKI VDD VSS tomxp_ctrl_inv

* clock gates: enables latched while CLK is low; GCLK = CLK and CE, WCLK = CLK and CE and WE
xcew CE WE CEWB VDD VSS tomxp_ctrl_nand2
xcewi CEWB CEW VDD VSS tomxp_ctrl_inv
xlce CE  CELB CLKI CLKB VDD VSS tomxp_ctrl_latchl
xlwe CEW CWLB CLKI CLKB VDD VSS tomxp_ctrl_latchl
xgc  CLKB CELB GCLK VDD VSS tomxp_ctrl_nor2
xwc  CLKB CWLB WCLK VDD VSS tomxp_ctrl_nor2
xgb1 GCLK GCKB VDD VSS tomxp_ctrl_inv2
xgb2 GCKB GCK  VDD VSS tomxp_ctrl_inv2
xwb1 WCLK WCKB VDD VSS tomxp_ctrl_inv
xwb2 WCKB WCK  VDD VSS tomxp_ctrl_inv

* input registers: A5..A2 -> RA3..RA0 (row), A1..A0 -> CA1..CA0 (column position), WE, D3..D0
xra3 A5 RA3 GCK GCKB VDD VSS tomxp_ctrl_dff
xra2 A4 RA2 GCK GCKB VDD VSS tomxp_ctrl_dff
xra1 A3 RA1 GCK GCKB VDD VSS tomxp_ctrl_dff
xra0 A2 RA0 GCK GCKB VDD VSS tomxp_ctrl_dff
xca1 A1 CA1 GCK GCKB VDD VSS tomxp_ctrl_dff
xca0 A0 CA0 GCK GCKB VDD VSS tomxp_ctrl_dff
xwer WE WER GCK GCKB VDD VSS tomxp_ctrl_dff
xdi3 D3 DIN3 WCK WCKB VDD VSS tomxp_ctrl_dff
xdi2 D2 DIN2 WCK WCKB VDD VSS tomxp_ctrl_dff
xdi1 D1 DIN1 WCK WCKB VDD VSS tomxp_ctrl_dff
xdi0 D0 DIN0 WCK WCKB VDD VSS tomxp_ctrl_dff
xweri WER WERB VDD VSS tomxp_ctrl_inv

* one-shot: GO set on the gated rising edge, reset only by END
xgo VDD GO GCK GCKB END ENDB VDD VSS tomxp_ctrl_dffr
xgd1 GO   GOB  VDD VSS tomxp_ctrl_inv
xgd2 GOB  g2   VDD VSS tomxp_ctrl_inv
xgd3 g2   GODB VDD VSS tomxp_ctrl_inv
xgd4 GODB GOD  VDD VSS tomxp_ctrl_inv

* GX = GO or GOD (GXB = not GX); RREN, RBLEN, WEN
xgx  GO GOD GXB VDD VSS tomxp_ctrl_nor2
xrr  GXB RREN VDD VSS tomxp_ctrl_inv2
xrb  GXB WER  RBLEN VDD VSS tomxp_ctrl_nor2
xwen GXB WERB WEN   VDD VSS tomxp_ctrl_nor2

* row enable and EVAL
xrwl GODB RWLEN VDD VSS tomxp_ctrl_inv2
* EVAL = GO and GOD, as NAND2 and a 2x driver: it rises with GOD (as RWL does, two gates after
* RWLEN) and falls two gates after GO, while RWL falls only after GOD has.
xev0 GO GOD EVALB VDD VSS tomxp_ctrl_nand2
xev1 EVALB EVAL VDD VSS tomxp_ctrl_inv2

* RDONE caught until GX falls: NOR set-reset latch, set by RDONE, reset by GXB
xrl1 RDONE RDL RDLB VDD VSS tomxp_ctrl_nor2
xrl2 GXB RDLB RDL   VDD VSS tomxp_ctrl_nor2

* write pulse: WLEN = GOD and WE and not RDL
xwl0 GOD WER RDLB WLENB VDD VSS tomxp_ctrl_nand3
xwl1 WLENB WLEN VDD VSS tomxp_ctrl_inv2

* output strobe: SAE = RDL and GO and not WE
xsa0 RDL GO WERB SAEB VDD VSS tomxp_ctrl_nand3
xsa1 SAEB SAE VDD VSS tomxp_ctrl_inv2

* end of cycle: END = RDL delayed by four inverters; ENDB for the register's master
xen1 RDL  e1   VDD VSS tomxp_ctrl_inv
xen2 e1   e2   VDD VSS tomxp_ctrl_inv
xen3 e2   ENDB VDD VSS tomxp_ctrl_inv
xen4 ENDB END  VDD VSS tomxp_ctrl_inv
.ends tomxp_ctrl
