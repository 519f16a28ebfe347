* tomxp_ctrl: input latches gated by CE and the one-shot idle, and the self-timed one-shot.
*
* Input latches (changed plan, section 2). A5..A0 and WE pass while OPEN is high, D3..D0 while OPEN
* and the WE pin are high (their clock gates stay still in reads):
*   OPEN = CLK low and CE (the pin) and IDLE,
*   IDLE = GO low and RDLB high (RDONE low, RDL low).
* They hold from the rising CLK edge (the CLK pin closes them through OPEN, two gates) until the
* cycle has ended and CLK is low again, whatever CLK does in between. So the row and column
* predecoders settle in the low phase, before the edge, and so do the column lines:
*   ARM  = set by OPEN (two gates later) or by GO, reset once a started cycle is over (GO low, RDL
*          caught) or CE latches 0; so ARM is high whenever GO is;
*   RREN = ARM; RBLEN = ARM and not WE; WEN = ARM and WE.
* RPRE (the replica's precharge off), the four read RBLs (reads) and the write drivers (writes) are up
* before the edge when the low phase allows; when it is too short to set ARM (20 ns at ss_cold after a
* CE = 0 cycle) GO sets it and they rise with GO, and EVAL waits for them (RDY).
* CE = 0: the CE pin holds OPEN off, CEL = 0 holds ARM and SB off; only the clock input inverter and
* the gates that the CLK pin itself drives see the clock. The data latches also need the WE pin high
* (writes only).
*
* One-shot. GO is a register with D tied high: M (its master) is set while CLK is low and cleared by
* END2; GO is set while CLK and CEL and M are high (SB low), and cleared only by END2. A short high or
* low CLK phase never cuts a started cycle; END2 holds M and GO clear until RDONE has fallen again, and
* a reset released while CLK is high cannot restart the cycle (M reloads only while CLK is low).
* After the edge only two paths travel:
*   CLK -> SB -> RWLEN (a copy of the GO gate, sized as the row-enable driver) -> row NAND2 -> RWL,
*   CLK -> SB -> GO -> EVALB -> EVAL (EVAL also waits for RDY, the column lines' settling after the
*   latches open, which only a short CLK low phase makes late).
* End of a cycle, in gate delays from RDONE (the replica):
*   +2 SAE rises   SAE  = RDONE and GO and not WE and not SEND (two gates: NAND2 and driver)
*   +2 RDL         RDONE caught (set-reset latch), held until ARM (and so GO) is low
*   +3 WLEN falls  WLEN = GO and WE and not RDL: the replica ends the write pulse
*   +4 SEND        SAE caught (set-reset latch, cleared with RDL)
*   +7 SAE falls   SEND through RGO: a five-gate SAE pulse that starts before its own end
*   +9 EVAL falls  EVAL = GO and (not END1 delayed, or SAE), END1 = RDL through two inverters: EVAL
*                  falls two gates after SAE
*  +13 RWLEN, GO   END2 = RDL and not EVAL clears M, then GO and RWLEN: RWL falls after EVAL
*  +15 ARM falls   RBL, RPRE and the write drivers' enable fall last: RSBL is restored after RWL fell
* Every signal returns to idle from any state: a false GO at power-up sets ARM, which raises RPRE
* (RREN = ARM), and RWLEN, so it also ends by RDONE.
*
* Sizes: nMOS at L = 0.18 (reverse short-channel effect: 2.3 x the current of L = 0.13 at ss_cold for
* 1.4 x the gate), pMOS at L = 0.13. Off the timed paths gates are near minimum (n 0.15/0.18, p 0.30):
* the block is charged once or twice a cycle and its energy is a budget line. On the timed paths
* (CLK -> RWLEN, CLK -> EVAL, RDONE -> SAE) each stage is sized for its load, named beside it.

* Inverter: nMOS L = 0.18, pMOS L = 0.13; default near minimum (off the timed paths)
.subckt tomxp_ctrl_inv A Y VDD VSS wp=0.30u wn=0.15u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_inv

* NAND2, A next to the output (the later input); the B pMOS may be sized apart (wpb)
.subckt tomxp_ctrl_nand2 A B Y VDD VSS wp=0.30u wn=0.30u wpb=0.30u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wpb} l=0.13u
xna Y A n1 VSS sg13_lv_nmos w={wn} l=0.18u
xnb n1 B VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_nand2

* NAND3, A next to the output
.subckt tomxp_ctrl_nand3 A B C Y VDD VSS wp=0.30u wn=0.40u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A n1 VSS sg13_lv_nmos w={wn} l=0.18u
xnb n1 B n2 VSS sg13_lv_nmos w={wn} l=0.18u
xnc n2 C VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_nand3

* NOR2, A next to the output (series pMOS: the pMOS is the weaker device near threshold)
.subckt tomxp_ctrl_nor2 A B Y VDD VSS wp=0.60u wn=0.15u
xpb n1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpa Y  A n1  VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.18u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_nor2

* NOR3, A next to the output; the C pMOS (at VDD) may be sized apart (wpc)
.subckt tomxp_ctrl_nor3 A B C Y VDD VSS wp=0.80u wn=0.15u wpc={wp}
xpc n2 C VDD VDD sg13_lv_pmos w={wpc} l=0.13u
xpb n1 B n2  VDD sg13_lv_pmos w={wp} l=0.13u
xpa Y  A n1  VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.18u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.18u
xnc Y C VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_nor3

* OAI21: Y = not (A and (B or C)); A's nMOS next to the output
.subckt tomxp_ctrl_oai21 A B C Y VDD VSS wp=0.30u wn=0.30u
xpa Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb n2 B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y  C n2  VDD sg13_lv_pmos w={wp} l=0.13u
xna Y  A n1  VSS sg13_lv_nmos w={wn} l=0.18u
xnb n1 B VSS VSS sg13_lv_nmos w={wn} l=0.18u
xnc n1 C VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_oai21

* OAI211: Y = not (A and B and (C or D)); A's nMOS next to the output; the A and B pMOS sized
* apart (wpab)
.subckt tomxp_ctrl_oai211 A B C D Y VDD VSS wp=0.30u wn=0.30u wpab=0.30u
xpa Y  A VDD VDD sg13_lv_pmos w={wpab} l=0.13u
xpb Y  B VDD VDD sg13_lv_pmos w={wpab} l=0.13u
xpc n3 C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpd Y  D n3  VDD sg13_lv_pmos w={wp} l=0.13u
xna Y  A n1  VSS sg13_lv_nmos w={wn} l=0.18u
xnb n1 B n2  VSS sg13_lv_nmos w={wn} l=0.18u
xnc n2 C VSS VSS sg13_lv_nmos w={wn} l=0.18u
xnd n2 D VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_oai211

* AOI21: Y = not (A or (B and C))
.subckt tomxp_ctrl_aoi21 A B C Y VDD VSS wp=0.60u wn=0.15u
xpa n2 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y  B n2  VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y  C n2  VDD sg13_lv_pmos w={wp} l=0.13u
xna Y  A VSS VSS sg13_lv_nmos w={wn} l=0.18u
xnb Y  B n1  VSS sg13_lv_nmos w={wn} l=0.18u
xnc n1 C VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_ctrl_aoi21

* Latch, transparent while EN is high (ENB low): Q = D. Transmission gates at minimum width pass
* both rails near threshold (a lone nMOS would stop a threshold short of VDD); their gates are OPEN's
* load, eleven latches of them. l1 drives the small QB inverter only; Q is a separate output
* inverter for the decoder inputs (default p 0.40, n 0.20/0.18 for about 4 fF; wider for CA).
.subckt tomxp_ctrl_latch D Q QB EN ENB VDD VSS wpo=0.40u wno=0.20u
xtn D  EN  l1 VSS sg13_lv_nmos w=0.15u l=0.13u
xtp D  ENB l1 VDD sg13_lv_pmos w=0.15u l=0.13u
xi1 l1 QB VDD VSS tomxp_ctrl_inv
xf1 QB l3 VDD VSS tomxp_ctrl_inv wp=0.15u wn=0.15u
xfn l3 ENB l1 VSS sg13_lv_nmos w=0.15u l=0.13u
xfp l3 EN  l1 VDD sg13_lv_pmos w=0.15u l=0.13u
xo  QB Q  VDD VSS tomxp_ctrl_inv wp={wpo} wn={wno}
.ends tomxp_ctrl_latch

* GO register's slave: SB = not (CK and CEL and M) sets it; GO = not (SB and s1), s1 = not (RSTB and
* GO) (a NAND set-reset latch, reset by RSTB low). RWLEN is a second copy of the GO gate with the same
* inputs, sized as the row-enable driver, so the row enable is two gates from the CLK pin.
* The latch's two nodes are GO and s1, the nodes that the macro benches start from .ic (GO = 0,
* s1 = VDD): every other node of the block is then set by its inputs at the first time point.
* SB: three 0.70/0.18 nMOS, CK next to the output (it comes last), pull SB (about 5 fF: both GO gates)
* down in one stage; its pMOS raise SB when CLK falls or M is cleared; GO's end waits for it, and
* while it rises the RWLEN copy's pMOS still conducts against its nMOS, so it rises quickly.
.subckt tomxp_ctrl_go CK CEL M RSTB GO RWLEN VDD VSS
* pMOS sized apart: CK 0.30 (SB rises when CLK falls, the short-high-phase case, where s1 holds GO
* and RDONE ends it some 13 gates later: off the timed paths; 0.60 loaded the CLK pin); M 0.30 (SB
* rises as END2 clears M, the cycle's end, off the timed paths: RDONE to the RBL's fall 95 against 85
* ns at ss_cold with 0.60 and the lighter end gates, ctrl bench); CEL 0.15 (CEL moves only while CLK
* is low, when the CK pMOS holds SB high)
xsbpa sb CK  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xsbpb sb CEL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xsbpc sb M   VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xsbna sb CK  sb1 VSS sg13_lv_nmos w=0.70u l=0.18u
xsbnb sb1 CEL sb2 VSS sg13_lv_nmos w=0.70u l=0.18u
xsbnc sb2 M  VSS VSS sg13_lv_nmos w=0.70u l=0.18u
* GO: loaded by EVALB, WLENB, ARST, ARMB, GOB and s1 (about 4 fF); the s1 pMOS only holds GO high
* once SB has risen, so it is minimum
xgo sb s1 GO VDD VSS tomxp_ctrl_nand2 wp=0.50u wn=0.30u wpb=0.15u
xgx RSTB GO s1 VDD VSS tomxp_ctrl_nand2 wp=0.30u wn=0.30u
* RWLEN: 16 row NAND2 enable inputs (0.20/0.18 and 0.15) and the line; the SB pMOS lifts it in one
* stage (CLK to RWL 8.8 ns at ss_cold with 2.0 and the 0.30 row inputs, against 18); 1.20 since RWL
* need not rise before EVAL, which comes 2.5 ns later there; the s1 pMOS only holds it (0.30: a 3.0
* one here cost 2.5 fJ a cycle on s1); the series nMOS (0.40/0.18) end the pulse, off the timed path
xrw sb s1 RWLEN VDD VSS tomxp_ctrl_nand2 wp=1.20u wn=0.40u wpb=0.30u
.ends tomxp_ctrl_go

.subckt tomxp_ctrl CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE
+ RA3 RA2 RA1 RA0 CA1 CA0 DIN3 DIN2 DIN1 DIN0 RWLEN WLEN RBLEN RREN WEN EVAL SAE VDD VSS

* clock input inverter: CLKL = not CLK, for the CE latch and M; the only node that a CE = 0 cycle
* moves (besides the CLK pin's own gates)
xck CLK CLKL VDD VSS tomxp_ctrl_inv

* CE latch, open while CLK is low: CELB, CEL
xlce CE CEL CELB CLKL CLK VDD VSS tomxp_ctrl_latch

* GO's master: M = set while CLK is low (CLKL high), cleared by END2 (END2 wins)
* (series pMOS 0.30: M rises in the low phase and falls with END2, off the timed paths; it loads
* only SB's NAND3 and MB)
xmb CLKL M MB VDD VSS tomxp_ctrl_nor2 wp=0.30u
xm  END2 MB M VDD VSS tomxp_ctrl_nor2 wp=0.30u

* GO register (set on the rising CLK edge with CEL and M), RWLEN its driver copy
xgo CLK CEL M END2B GO RWLEN VDD VSS tomxp_ctrl_go
xgob GO GOB VDD VSS tomxp_ctrl_inv

* OPEN = CLK low and CE and IDLE (GO low, RDL low, RDONE low): the input latches' enable, a NOR3 of
* the CLK pin, XB = not IDLE and CEPB = not CE (the pin). The CE pin, not CEL (CE as latched for the
* clock gate), opens them: CEL follows CE only a latch delay after CLK falls, and a CE that falls with
* CLK (the self-test launches it there) must not open them for that delay (ARM and RBLEN rose once in
* the CE = 0 cycle that followed a read, ctrl bench at tt, while only CEL was in OPEN); and after a
* CE = 0 cycle, waiting for CEL left the latches open for 4 ns of a 20 ns low phase at ss_cold (OPEN
* 17 ns after CLK fell), too short for ARM (a read with no RBL: read at ss_cold with a 180 ns high
* phase, 2 bit errors). Series pMOS 0.80, CLK next to the output. The CLK pin's nMOS closes the
* latches within two gates of the edge (the hold time).
xxb RDLB GOB XB VDD VSS tomxp_ctrl_nand2 wp=0.30u wn=0.30u
xcep CE CEPB VDD VSS tomxp_ctrl_inv
xopn CLK XB CEPB OPEN VDD VSS tomxp_ctrl_nor3 wp=0.80u wn=0.20u
* OPENB: seven latches' transmission gates (about 2 fF)
xopb OPEN OPENB VDD VSS tomxp_ctrl_inv wp=0.40u wn=0.20u
* DOPEN = OPEN and WE (the pin): the data latches open for writes only, so a read does not charge
* their four latches' clock gates; D is captured at the edge as the other inputs are, and its setup
* includes WE's (one NOR2 more)
xwep WE WEP VDD VSS tomxp_ctrl_inv
* (series pMOS 0.30: DOPEN rises in a write's low phase with time to spare, and every read charges
* the OPENB pMOS gate; DOPEN falls at the edge through the nMOS)
xdop OPENB WEP DOPEN VDD VSS tomxp_ctrl_nor2 wp=0.30u
xdob DOPEN DOPENB VDD VSS tomxp_ctrl_inv

* input latches: A5..A2 -> RA3..RA0 (row), A1..A0 -> CA1..CA0 (column position), WE -> WER; D3..D0
* (writes only)
xla5 A5 RA3  a5b  OPEN OPENB VDD VSS tomxp_ctrl_latch
xla4 A4 RA2  a4b  OPEN OPENB VDD VSS tomxp_ctrl_latch
xla3 A3 RA1  a3b  OPEN OPENB VDD VSS tomxp_ctrl_latch
xla2 A2 RA0  a2b  OPEN OPENB VDD VSS tomxp_ctrl_latch
* CA drives eight column NAND3 inputs and a complement inverter (about 8 fF): output p 0.60, n 0.30
xla1 A1 CA1  a1b  OPEN OPENB VDD VSS tomxp_ctrl_latch wpo=0.60u wno=0.30u
xla0 A0 CA0  a0b  OPEN OPENB VDD VSS tomxp_ctrl_latch wpo=0.60u wno=0.30u
xlwe WE WER  WERB OPEN OPENB VDD VSS tomxp_ctrl_latch
xld3 D3 DIN3 d3b  DOPEN DOPENB VDD VSS tomxp_ctrl_latch
xld2 D2 DIN2 d2b  DOPEN DOPENB VDD VSS tomxp_ctrl_latch
xld1 D1 DIN1 d1b  DOPEN DOPENB VDD VSS tomxp_ctrl_latch
xld0 D0 DIN0 d0b  DOPEN DOPENB VDD VSS tomxp_ctrl_latch

* ARM: set by OPEN or GO (ARMB = NOR3(ARM, OPD, GO)), reset by ARST = not (GO or (RDLB and CEL)):
* once GO is low, RDL caught (or RDONE still high) or CE latched 0 clears it. ARST is low while GO is
* high, so ARM covers GO, and the enables and RDL's reset take ARMB alone: they were (ARM or GO)
* gates on ARMB and GOB, four more gate loads on GOB and series nMOS on both (with GO in ARMB's NOR3
* the control took 2.2 fJ less a read at tt, energy map). Where OPEN rises before CEL (CE rises in the
* high phase after a CE = 0 cycle), both hold ARM and ARMB low until CEL rises; ARM then sets, or, if
* the edge comes first, GO sets it.
* (pMOS 0.30: ARST rises as GO falls, the cycle's end, off the timed paths)
xars GO RDLB CEL ARST VDD VSS tomxp_ctrl_aoi21 wp=0.30u
* ARM is set by OPD, OPEN two gates later, so that WE's latch (a transmission gate and two inverters)
* has passed the new WE before ARM raises an enable: set straight by OPEN, ARM raised WEN with the
* previous write's WE in a read's low phase (ctrl bench at ss_cold, 3 errors). ARMB's series pMOS
* 0.60 (ARM, OPD) and 0.45 (GO, at VDD: GO's load is on the CLK to EVAL path; with 0.30 and the
* lighter RDL latch below the idle wait after a short high phase, OPEN, came 8.8 ns later at
* ss_cold). ARM's pMOS pair 0.60: it was 1.0 so that ARM rose within one gate delay of ARMB while
* OPD held; a short OPD pulse at the edge is now followed by GO, which sets ARM whatever OPD did
xopd OPENB OPD VDD VSS tomxp_ctrl_inv
xamb ARM OPD GO ARMB VDD VSS tomxp_ctrl_nor3 wp=0.60u wn=0.15u wpc=0.45u
xarm ARST ARMB ARM VDD VSS tomxp_ctrl_nor2 wp=0.60u wn=0.15u

* column enables, one gate from ARMB each (the low phase's path: OPEN, OPENB, OPD, ARMB, enable,
* column NAND3, RBL driver); GO sets ARM, so a cycle whose low phase was too short to set it still
* raises its lines, two gates from GO as before (EVAL waits for RDY, RREN delayed):
*   RREN = ARM = not ARMB into the column decoder's RPRE buffer (one inverter input) and RDY: the
*   replica's precharge, off from the low phase until RWL has fallen;
*   RBLEN = ARM and not WE = NOR2(ARMB, WER), WEN = ARM and WE = NOR2(ARMB, WERB): four column NAND3
*   inputs each (about 9 fF), lifted by series pMOS 1.20 (RBLEN, on every read's path) and 0.60 (WEN:
*   writes only, while every read charges its ARMB gate; WEN's four light WSEL NAND3 inputs are about
*   3 fF).
xrr  ARMB RREN VDD VSS tomxp_ctrl_inv wp=0.40u wn=0.15u
xrb  ARMB WER RBLEN VDD VSS tomxp_ctrl_nor2 wp=1.20u wn=0.15u
xwen ARMB WERB WEN VDD VSS tomxp_ctrl_nor2 wp=0.60u wn=0.15u

* RDONE caught: set-reset latch, set by RDONE, reset while ARMB is high (ARM, and so GO, low):
* RDL = NOR2(ARMB, RDLB) falls two gates after ARMB rises. Series pMOS 0.50 (RDLB: five gate loads;
* its rise ends the idle wait, OPEN after a short high phase: see ARMB) and 0.40 (RDL: two loads);
* nMOS 0.20 (RDONE caught) and 0.15 (reset)
xrl1 RDONE RDL RDLB VDD VSS tomxp_ctrl_nor2 wp=0.50u wn=0.20u
xrl2 ARMB RDLB RDL VDD VSS tomxp_ctrl_nor2 wp=0.40u
* END1 = RDL through two inverters; e3 = not END1, one gate later
xe1 RDL e1 VDD VSS tomxp_ctrl_inv
xe2 e1 END1 VDD VSS tomxp_ctrl_inv
xe3 END1 e3 VDD VSS tomxp_ctrl_inv
* END2 = RDL (RDLB low) and EVAL low: clears M and GO after EVAL has fallen; while RDONE stays high it
* holds them clear
* (series pMOS 0.30: END2 rises at the cycle's end, off the timed paths)
xen2 EVAL RDLB END2 VDD VSS tomxp_ctrl_nor2 wp=0.30u
xen2b END2 END2B VDD VSS tomxp_ctrl_inv

* output strobe: SAE = RDONE and RGO, RGO = GO and not WE and not SEND (settled long before RDONE).
* RDONE is on the nMOS next to SAEB (0.60/0.18 pair); its pMOS 0.30: SAEB rises at the pulse's end
* through RGO's pMOS (RDONE stays high until RWL has fallen), so RDONE's pMOS only holds SAEB in idle
* (it was 0.80, about 1 fF more on RDONE and SAEB); the driver (p 1.50, n 0.30/0.18) lifts SAE: the
* four output latches' set and reset nMOS (4 x 1.0/0.18) and the line, about 14 fF, 2.6 ns from
* RDONE at ss_cold with p 2.0 (aim 5 ns), so p 1.5
* RGO's series pMOS 0.40 (it rises with GO, as EVAL does, some 6 ns before RDONE at tt): lighter
* loads on GOB, WER and SEND
xrgo GOB WER SEND RGO VDD VSS tomxp_ctrl_nor3 wp=0.40u wn=0.15u
xsab RDONE RGO SAEB VDD VSS tomxp_ctrl_nand2 wp=0.30u wn=0.60u
xsae SAEB SAE VDD VSS tomxp_ctrl_inv wp=1.50u wn=0.30u
* SEND: the strobe caught, set by SAE itself and cleared with RDL (ARMB high), so that SAE ends
* only after it has risen. Series pMOS 0.30: off the timed paths, a slower SEND only widens SAE
xsd1 SAE SEND SENDB VDD VSS tomxp_ctrl_nor2 wp=0.30u
xsd2 ARMB SENDB SEND VDD VSS tomxp_ctrl_nor2 wp=0.30u

* RDY = RREN delayed, about as long as RREN's and RBLEN's way to the RBL lines (column NAND3 and
* driver): an inverter, then an inverter whose pull-up runs through an always-on 0.15/3.0 pMOS (the
* keeper's limiter: about 40 nA at ss_cold). With a normal low phase RDY is up long before the edge;
* when CLK is low for only 20 ns the RBLs are still rising at the edge, and EVAL waits for RDY, so that
* no SBL is released while its RBL couples onto it (read at ss_cold with a 180 ns high phase:
* sbl_overshoot_mv 119.7 without RDY). From RREN, so a false GO at power-up also raises it.
xrd1 RREN RDYB VDD VSS tomxp_ctrl_inv
xrdl rdyl VSS VDD VDD sg13_lv_pmos w=0.15u l=3.0u
xrdp RDY RDYB rdyl VDD sg13_lv_pmos w=0.15u l=0.13u
xrdn RDY RDYB VSS VSS sg13_lv_nmos w=0.15u l=0.18u

* EVAL = GO and RDY and (e3 or SAE): rises two gates after GO (GO's nMOS 0.45/0.18 next to EVALB; at
* 0.60 its four nMOS loaded GO, RDY, e3 and SAE with a third more gate: 0.28 fJ a read at tt for
* 0.68 ns more CLK to EVAL at ss_cold, 10.46 ns, where RWL comes at 9.71),
* falls two gates after SAE (reads) or after e3 (writes). Driver p 1.20, n 0.30/0.18: 17 precharge
* gates and the line, about 10 fF; CLK to EVAL 7.7 ns at ss_cold with p 1.5 (aim 18 with RWL), so
* p 1.2. The OAI's e3 and SAE pMOS are 0.80: at 0.30 EVAL fell 15 ns after SAE at ss_cold, which
* lengthened every cycle; its GO and RDY pMOS are 0.15: GO and RDY fall only after EVAL, so they
* only hold EVALB high in idle (0.30 loaded GO, on the CLK to EVAL path, and EVALB)
xevb GO RDY e3 SAE EVALB VDD VSS tomxp_ctrl_oai211 wp=0.80u wn=0.45u wpab=0.15u
xev  EVALB EVAL VDD VSS tomxp_ctrl_inv wp=1.20u wn=0.30u

* write pulse: WLEN = GO and WE and not RDL; driver p 1.20, n 0.30/0.18 into the 16 WL NAND2 inputs
xwlb RDLB GO WER WLENB VDD VSS tomxp_ctrl_nand3 wp=0.30u wn=0.40u
xwl  WLENB WLEN VDD VSS tomxp_ctrl_inv wp=1.20u wn=0.30u
.ends tomxp_ctrl
