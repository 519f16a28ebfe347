tomxp readmc: one column slice under mismatch, read 1111 then 0000, margins at the latch close
* Plain ngspice deck; signoff supplies the models (with mismatch when sampled), temperature, seed
* and {vdd}.
*
* Slice: the whole tomxp_sense block with five data columns and the replica column, each with 16
* cells (row 0 a whole cell, rows 1 to 15 their read stacks: rmc_rows and rmc_rows1, below), and the
* line loads of the drawn array's extraction (the wire-load file, instantiated whole).
*   column 1 (SBL1, RBL1), read in cycle 1 (A[1:0] = 1): the read-1 worst case. Its cell in row 0
*     stores 1 (QB = 0); the 15 others store 0 (QB = 1) with their stack node X at 0 V, where RBL1
*     up and QB = 1 hold it, so they leak through their off RWL device at the full SBL voltage.
*     Columns 5, 9 and 13 have no cells here and stay precharged: cycle 1 reads 1111.
*   columns 0, 4, 8 and 12 (bit 0..3 at position 0), read in cycle 2 (A[1:0] = 0): the read-0 case,
*     four RBLs up as the column decoder raises them. The cell in row 0 stores 0 (QB = 1); the 15
*     others store 1 and draw only leakage. Cycle 2 reads 0000, the worst-case data for energy.
*   replica column: row 0 a tomxp_repcell, rows 1 to 15 replica stacks, on RSBL, their column devices
*     held on (RRBL at VDD, as the top holds it); RPRE gates the replica's precharge; row 0's RWL
*     fires its cell.
*   columns 2, 3, 6, 7, 10, 11, 14 and 15 are unselected (RBL low): their own precharge holds them.
* Q3..Q0 must read 1111 after cycle 1 and 0000 after cycle 2 (Q starts at 0000 from .ic).
*
* Control: the changed plan's order (the plan changes, sections 3 and 4), from 1 ns source edges
* through the same line driver (NOR2, inverter, driver inverter: the column decoder's RBL driver,
* p 1.50/0.13, n 0.50/0.18) on every line, so that the lines' relative timing scales with the corner.
* Logic gates are tomxp_ctrl's unit gates with L = 0.18 nMOS, as the new control has them.
*   RBL1 (cycle 1) or RBL0, 4, 8, 12 (cycle 2) and RPRE rise first; RWL0 and EVAL rise together four
*     unit inverters later, once RBL and RPRE have settled (t_rbl_lead_ns, below, must stay positive).
*   SAE = NAND3(RDONE, OK, WIN) and the driver inverter: SAE rises two gates after RDONE. RDONE sets a
*     NOR latch RDL (cleared at the end of the window); OK = RDL through three inverters,
*     so SAE falls seven gates after RDONE (a pulse of five gate delays). EVAL falls two gates after
*     SAE (nine after RDONE), and RWL0, RBL and RPRE two gates after EVAL.
*   The strobe must fall inside its window (SAE fall measured before 100 ns and 345 ns), or the run
*   fails. Cycle 2's times are measured from 150 ns.
* The sense block has its own supply ammeter (vms): e_sense_fj is its energy over cycle 2.
*
* Figures:
*   trip0_mv, trip1_mv: input of the actual sense inverters of columns 0 and 1 (their own mismatch
*     draw) where the output crosses VDD/2, from a DC sweep of SBL0 and SBL1 forced through 1 ohm
*     before the transient; the forcing resistors are then raised to 1e15 ohm (disconnected).
*   read1_margin_mv = V(SBL1) - trip1 at the fall of SAE in cycle 1.
*   read0_margin_mv = trip0 - V(SBL0) at the fall of SAE in cycle 2.
*   t_strobe_ns: EVAL rise to SAE fall (50 %), the later of the two reads.
*   t_eval_so_ns: EVAL rise to the rise of column 0's sense output SO0 (read 0).
*   t_eval_rdone_ns: EVAL rise to RDONE rise (read 0).
*   r_replica = t_eval_rdone_ns / t_eval_so_ns: how much slower the replica is than this column's
*     cell (nominal: r).
*   t_sense_slack_ns: the last of the four merges M3..M0 (the latches' inputs, of columns 0, 4, 8 and
*     12) to fall, to SAE rise, in read 0: the latch inputs have settled before the latches open (must
*     stay positive, so that Q changes once, at the strobe).
*   t_sae_q_ns: SAE rise to the last Q at 50 %, the worse of the two reads (Q into 10 fF);
*     t_gate_ns: a unit inverter's delay in the strobe chain (RDL to OK over three stages);
*     sae_q_gates = t_sae_q_ns / t_gate_ns.
*   t_rbl_lead_ns: EVAL at 50 % less the last of the read's RBLs and RPRE at 90 % of VDD, the worse
*     cycle.
*   t_rdone_restore_ns: RPRE fall to RDONE fall after cycle 1: the replica column's restore, which
*     must end before the next cycle starts.
*   e_sense_fj: the sense block's supply energy over the 200 ns of cycle 2 (read 0000 after 1111);
*     e_sense1_fj over the 100 ns of cycle 1 (1111 after 0000).
*   q_errors: latched bits wrong at the end of each cycle (Q3..Q0, two cycles).
*   keeper window (copies of the column's devices, nominal in an unsampled run, solved in the trip
*     sweep): i_keep_on_na
*     (|VGS| = |VDS| = VDD), i_keep_hold_na (SBL at VDD - 50 mV), i_keep_trip_na and i_stack_trip_na
*     (SBL at column 0's trip), i_leak_pa (one read stack, RWL device off, SBL at VDD),
*     i_col_strobe_na (column 1's 16 cells at the strobe of read 1: their leakage);
*     keep_window_hold = i_keep_trip / i_col_strobe, keep_window_stack = i_stack_trip / i_keep_trip.
* rshunt 1e12 (as the macro benches have it): a 1 Tohm path from every node to ground, 0.6 pA at
* VDD against the nA of the column's leakage. Without it one draw (sf_cold, part 1, seed 5, with the
* 0.20 um read devices) stopped on 'timestep too small' at 21.2 ns; with it that draw runs, and
* seed 4's figures move by under 0.01 mV and 0.01 ns (design notes).
.option method=gear reltol=1e-4 rshunt=1e12
* part: 0 (default) runs both reads; 1 runs read 1 only (cycle 1, to 160 ns), for the read-1 row at
* the fast corners, where the read-0 figures are not judged (half the run)
.param part=0
.csparam part={part}

.include ../cells/tomxp_bitcell.sp
.include ../cells/tomxp_array.sp
.include ../cells/tomxp_sense.sp
.include ../cells/tomxp_wireload.sp

vvdd vdd 0 {vdd}
ehalf half 0 vdd 0 0.5
* the sense block's supply, through its ammeter
vms vdd vdds 0

* tomxp_ctrl's unit gates, nMOS at L = 0.18 (inverter n 0.20, p 0.40; NAND2 n 0.40 x2, p 0.40;
* NAND3 n 0.60 x3, p 0.40; NOR2 n 0.20, p 0.80 x2)
.subckt rmc_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.20u l=0.18u
.ends rmc_inv
.subckt rmc_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xna Y A n1 VSS sg13_lv_nmos w=0.40u l=0.18u
xnb n1 B VSS VSS sg13_lv_nmos w=0.40u l=0.18u
.ends rmc_nand2
.subckt rmc_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xna Y A n1 VSS sg13_lv_nmos w=0.60u l=0.18u
xnb n1 B n2 VSS sg13_lv_nmos w=0.60u l=0.18u
xnc n2 C VSS VSS sg13_lv_nmos w=0.60u l=0.18u
.ends rmc_nand3
.subckt rmc_nor2 A B Y VDD VSS
xpa n1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xpb Y  B n1  VDD sg13_lv_pmos w=0.80u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xnb Y B VSS VSS sg13_lv_nmos w=0.20u l=0.18u
.ends rmc_nor2
* driver inverter: the column decoder's RBL driver (p 1.50/0.13, n 0.50/0.18) for every line and SAE
.subckt rmc_inv4 A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.50u l=0.18u
.ends rmc_inv4
* line driver: OUT = (not INB) and (not OFF), through NOR2, an inverter (n 0.30, p 0.60) and the
* driver inverter
.subckt rmc_drv INB OFF OUT VDD VSS
xpa n1 INB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xpb d1 OFF n1  VDD sg13_lv_pmos w=0.80u l=0.13u
xna d1 INB VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xnb d1 OFF VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xp2 d2 d1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xn2 d2 d1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
x3 d2 OUT VDD VSS rmc_inv4
.ends rmc_drv

* Rows 1 to 15 of a column: the cells' read stacks alone (SBL-[RWL]-X-[RBL]-Y-[QB]-VSS, the
* bitcell's devices: RWL and RBL 0.20/0.25, QB 0.30/0.25, their order and names), with QB held at
* the stored value's rail (VSS for a stored 1, VDD for a stored 0; the replica's QB gate is VDDA) and
* RWL at VSS. These cells never flip in a read, and only their stacks touch SBL, RBL and RWL: their
* latches and access devices load nothing that a read sees; row 0's cells, the ones read, are whole
* bitcells.
* rmc_rows: where the unread rows leak into the line that a read judges (column 1's SBL in read 1,
* the replica's RSBL), each row keeps its own RWL device and mismatch draw; their X nodes, equal by
* symmetry, are one node, and the 15 RBL and QB devices one device each, m = 15 (the kit scales an
* m-fold device's mismatch as 15 devices' sum).
.subckt rmc_rows RBL QB SBL VSS
xrd_r1  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r2  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r3  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r4  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r5  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r6  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r7  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r8  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r9  SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r10 SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r11 SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r12 SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r13 SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r14 SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_r15 SBL VSS X VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_c X   RBL Y  VSS sg13_lv_nmos w=0.20u l=0.25u m=15
xrd_d Y   QB  VSS VSS sg13_lv_nmos w=0.30u l=0.25u m=15
.ends rmc_rows
* rmc_rows1: the read-0 columns' unread rows, which store 1 (QB = 0): two off devices in series,
* pA against the read cell's 0.7 uA, so one stack, m = 15, stands for them: the same load on SBL and
* RBL.
.subckt rmc_rows1 RBL SBL VSS
xrd_r SBL VSS X  VSS sg13_lv_nmos w=0.20u l=0.25u m=15
xrd_c X   RBL Y  VSS sg13_lv_nmos w=0.20u l=0.25u m=15
xrd_d Y   VSS VSS VSS sg13_lv_nmos w=0.30u l=0.25u m=15
.ends rmc_rows1

* sources, active low, 1 ns edges: cycle 1 from 5 ns (a 100 ns window, then 50 ns for the replica's
* RDONE to return low and the strobe logic to clear), cycle 2 from 155 ns (the 200 ns cycle of 5 MHz,
* over which e_sense_fj is taken)
vgb1 gb1 0 pwl(0 {vdd} 5n {vdd} 6n 0 105n 0 106n {vdd})
vgb0 gb0 0 pwl(0 {vdd} 155n {vdd} 156n 0 355n 0 356n {vdd})
vgbr gbr 0 pwl(0 {vdd} 5n {vdd} 6n 0 105n 0 106n {vdd} 155n {vdd} 156n 0 355n 0 356n {vdd})
* RWL0 and EVAL follow RBL and RPRE by four unit inverters, so that RBL has settled
xgd1 gbr gbd1 vdd 0 rmc_inv
xgd2 gbd1 gbd2 vdd 0 rmc_inv
xgd3 gbd2 gbd3 vdd 0 rmc_inv
xgd4 gbd3 gbe vdd 0 rmc_inv

* column and row lines: they fall once D6 rises (two gates after EVAL falls)
xdrb1  gb1 d6 rbl1  vdd 0 rmc_drv
xdrb0  gb0 d6 rbl0  vdd 0 rmc_drv
xdrb4  gb0 d6 rbl4  vdd 0 rmc_drv
xdrb8  gb0 d6 rbl8  vdd 0 rmc_drv
xdrb12 gb0 d6 rbl12 vdd 0 rmc_drv
xdrr   gbr d6 rpre  vdd 0 rmc_drv
xdrw   gbe d6 rwl0  vdd 0 rmc_drv
* EVAL: falls once D4 rises (two gates after SAE falls); its line across the 17 columns
xdev   gbe d4 eval  vdd 0 rmc_drv
ceval eval 0 6.4f

* strobe: RDL set by RDONE, cleared by the end of the window (gbe high); SAE only inside the window
* (WIN = not gbe), so that an RDONE still high after the window cannot strobe again
xl1 rdone rdl rdlb vdd 0 rmc_nor2
xl2 gbe rdlb rdl vdd 0 rmc_nor2
xd1 rdl d1 vdd 0 rmc_inv
xd2 d1 d2 vdd 0 rmc_inv
xd3 d2 ok vdd 0 rmc_inv
xd4 ok d4 vdd 0 rmc_inv
xd5 d4 d5 vdd 0 rmc_inv
xd6 d5 d6 vdd 0 rmc_inv
xwin gbe win vdd 0 rmc_inv
xsa1 rdone ok win saeb vdd 0 rmc_nand3
xsa2 saeb sae vdd 0 rmc_inv4
csae sae 0 6.4f

* read-0 columns 0, 4, 8 and 12 (bit 0..3 at position 0): row 0 stores 0 (QB = 1), the 15 others 1
xa0 0 rwl0 rbl0 vdd vdd sbl0 vdd 0 tomxp_bitcell
xau rbl0 sbl0 0 rmc_rows1
xc0 0 rwl0 rbl4 vdd vdd sbl4 vdd 0 tomxp_bitcell
xcu rbl4 sbl4 0 rmc_rows1
xd0 0 rwl0 rbl8 vdd vdd sbl8 vdd 0 tomxp_bitcell
xdu rbl8 sbl8 0 rmc_rows1
xe0 0 rwl0 rbl12 vdd vdd sbl12 vdd 0 tomxp_bitcell
xeu rbl12 sbl12 0 rmc_rows1
* column 1: read 1 (row 0 stores 1, the 15 others 0 with X at 0 V); ammeter vmb between the cells and the line
xb0 0 rwl0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xbu rbl1 vdd colb 0 rmc_rows
vmb sbl1 colb 0
* replica column
xr0 rwl0 vdd rsbl vdd 0 tomxp_repcell
xru vdd vdd rsbl 0 rmc_rows
* wire load: WL15..0 RWL15..0 RBL15..0 RRBL BL15..0 BLB15..0 SBL15..0 RSBL VSS; BL, BLB and RRBL
* held high
xwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0
+ 0 0 0 rbl12 0 0 0 rbl8 0 0 0 rbl4 0 0 rbl1 rbl0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sbl15 sbl14 sbl13 sbl12 sbl11 sbl10 sbl9 sbl8 sbl7 sbl6 sbl5 sbl4 sbl3 sbl2 sbl1 sbl0 rsbl 0 tomxp_wireload
* the sense block: SBL15..0 RSBL RBL15..0 RPRE EVAL SAE Q3..0 RDONE VDD VSS
xs sbl15 sbl14 sbl13 sbl12 sbl11 sbl10 sbl9 sbl8 sbl7 sbl6 sbl5 sbl4 sbl3 sbl2 sbl1 sbl0 rsbl
+ 0 0 0 rbl12 0 0 0 rbl8 0 0 0 rbl4 0 0 rbl1 rbl0 rpre eval sae q3 q2 q1 q0 rdone vdds 0 tomxp_sense
cq3 q3 0 10f
cq2 q2 0 10f
cq1 q1 0 10f
cq0 q0 0 10f

* DC forcing of SBL0 and SBL1 for the trip sweep (disconnected before the transient)
vf force 0 0
rf0 force sbl0 1
rf1 force sbl1 1

* keeper-window copies: the column's devices in tomxp_sense_col with SO forced low and the
* precharge off (RBL = EVAL = VDD); a repcell's stack for the selected (RWL on) and unselected
* (RWL off) cell. They are solved in the trip sweep, not in an operating point of their own: the
* copies at the trip (kt, st) follow the forcing node through ekt and est (ammeters vkt and vst in
* series), and their currents are read at the trip from the sweep (below); the others are fixed.
vkon kon 0 0
xwkon kon vdd vdd kso1 vdd 0 tomxp_sense_col
vkso1 kso1 0 0
vkh kh 0 {vdd-0.05}
xwkh kh vdd vdd kso2 vdd 0 tomxp_sense_col
vkso2 kso2 0 0
ekt ekt 0 force 0 1
vkt kt ekt 0
xwkt kt vdd vdd kso3 vdd 0 tomxp_sense_col
vkso3 kso3 0 0
est est 0 force 0 1
vst st est 0
xwst vdd vdd st vdd 0 tomxp_repcell
vsl sl 0 {vdd}
xwsl 0 vdd sl vdd 0 tomxp_repcell

* cells and output latches start from .ic (Q3..Q0 = 0)
.ic v(xa0.q)=0 v(xa0.qb)={vdd}
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xd0.q)=0 v(xd0.qb)={vdd}
.ic v(xe0.q)=0 v(xe0.qb)={vdd}
.ic v(xb0.q)={vdd} v(xb0.qb)=0
.ic v(xbu.x)=0
.ic v(xs.xl0.nl)={vdd} v(xs.xl1.nl)={vdd} v(xs.xl2.nl)={vdd} v(xs.xl3.nl)={vdd}
* first guesses for the operating points (the trip sweep's first point and the transient's start):
* the bistable parts at the states that .ic sets (the five whole cells, the output latches, RDL).
* Without them, at the cold corners under mismatch, Newton and both gmin steppings failed at every
* operating point and source stepping found it, two thirds of a run; with them dynamic gmin stepping
* finds both (4 of the 100 cold runs still fell back to source stepping once). They only guide the
* solver. Nominal figures: unchanged at ss_cold; at sf_cold, ff_hot and fs_hot the margins within
* 3e-6, times within 5e-5, the sense energies within 2.5e-4 and i_col_strobe_na (a net leakage near
* zero) within 4 %. Under mismatch the sweep may leave the cells and latches in other states than source
* stepping did, and the nodes that only off devices touch (the stacks' X and Y) start the transient
* wherever the solver stopped (their currents are far below abstol): against the same draws, the
* trips moved by -0.19 to +0.47 mV (ss_cold; sf_cold within 0.02 mV), inside the sweep's 0.5 mV
* resolution, and one sample's read-0 times by up to 1.2 % (ss_cold seed 33, EVAL to SO0 -0.16 ns)
.nodeset v(xa0.q)=0 v(xa0.qb)={vdd} v(xc0.q)=0 v(xc0.qb)={vdd} v(xd0.q)=0 v(xd0.qb)={vdd}
.nodeset v(xe0.q)=0 v(xe0.qb)={vdd} v(xb0.q)={vdd} v(xb0.qb)=0
.nodeset v(xs.xl0.nl)={vdd} v(xs.xl1.nl)={vdd} v(xs.xl2.nl)={vdd} v(xs.xl3.nl)={vdd}
.nodeset v(xs.xl0.l)=0 v(xs.xl1.l)=0 v(xs.xl2.l)=0 v(xs.xl3.l)=0
.nodeset v(rdl)=0 v(rdlb)={vdd}

.save v(sbl0) v(sbl1) v(sbl4) v(sbl8) v(sbl12) v(rsbl) v(eval) v(sae) v(rdone) v(q0) v(q1) v(q2) v(q3)
+ v(half) v(vdd) v(xs.so0) v(xs.so1) v(force)
+ v(rbl0) v(rbl1) v(rbl4) v(rbl8) v(rbl12) v(rpre) v(rwl0) v(rdl) v(ok)
+ v(xs.m0) v(xs.m1) v(xs.m2) v(xs.m3)
+ i(vmb) i(vms) i(vkon) i(vkh) i(vkt) i(vst) i(vsl)

.control
set num_threads=1
* trip of the actual sense inverters of columns 0 and 1
* 10 mV steps over 0.15 to 0.55 V (the trips lie at 0.30 to 0.38 V over the corners, +-40 mV under
* mismatch), the trip interpolated between them: 0.5 mV from the 5 mV sweep over 0.10 to 0.60 V
* (ss_cold, seed 1), at half its cost (each point solves the whole slice)
dc vf 0.15 0.55 10m
meas dc trip0 find v(sbl0) when v(xs.so0)=v(half)
meas dc trip1 find v(sbl1) when v(xs.so1)=v(half)
let trip0_mv = trip0*1000
let trip1_mv = trip1*1000
print trip0_mv trip1_mv
set trip0s = $&trip0
set trip1s = $&trip1
* keeper window, from the same sweep: the fixed copies at its first point; the copies at the trip
* interpolated at V(force) = trip0 through the three sweep points nearest it (quadratic: within
* 5e-5 of the operating point at trip0 that this deck solved before, inside that point's own
* reltol of 1e-4; that operating point was a third of a cold run under mismatch)
let vfs = v(force)
let ikts = i(vkt)
let ists = i(vst)
let nk = length(vfs)
let k = 1
while k < nk - 2
  if vfs[k+1] > trip0
    break
  end
  let k = k + 1
end
let x0 = vfs[k-1]
let x1 = vfs[k]
let x2 = vfs[k+1]
let l0 = (trip0 - x1)*(trip0 - x2)/((x0 - x1)*(x0 - x2))
let l1 = (trip0 - x0)*(trip0 - x2)/((x1 - x0)*(x1 - x2))
let l2 = (trip0 - x0)*(trip0 - x1)/((x2 - x0)*(x2 - x1))
let i_keep_on_na = i(vkon)[0]*1e9
let i_keep_hold_na = i(vkh)[0]*1e9
let i_keep_trip_na = (l0*ikts[k-1] + l1*ikts[k] + l2*ikts[k+1])*1e9
let i_stack_trip_na = -(l0*ists[k-1] + l1*ists[k] + l2*ists[k+1])*1e9
let i_leak_pa = -i(vsl)[0]*1e12
print i_keep_on_na i_keep_hold_na i_keep_trip_na i_stack_trip_na i_leak_pa
set ikt = $&i_keep_trip_na
set ist = $&i_stack_trip_na
* the reads
alter @rf0[resistance] = 1e15
alter @rf1[resistance] = 1e15
if part = 1
  tran 2n 160n
else
  tran 2n 365n
end
* cycle 1: read 1111
meas tran te1 when v(eval)=v(half) rise=1
meas tran tsr1 when v(sae)=v(half) rise=1
meas tran ts1 when v(sae)=v(half) fall=1 from=0 to=100n
meas tran tq1a when v(q0)=v(half) rise=1
meas tran tq1b when v(q1)=v(half) rise=1
meas tran tq1c when v(q2)=v(half) rise=1
meas tran tq1d when v(q3)=v(half) rise=1
meas tran tb1 when v(rbl1)=0.9*v(vdd) rise=1
meas tran tbr1 when v(rpre)=0.9*v(vdd) rise=1
meas tran vs1 find v(sbl1) at=ts1
meas tran icol find i(vmb) at=ts1
meas tran q0a find v(q0) at=150n
meas tran q1a find v(q1) at=150n
meas tran q2a find v(q2) at=150n
meas tran q3a find v(q3) at=150n
meas tran trrf1 when v(rpre)=v(half) fall=1
meas tran trdf1 when v(rdone)=v(half) fall=1
meas tran qsen1 integ i(vms) from=5n to=105n
if part = 1
* read 1 only
  let read1_margin_mv = (vs1 - $trip1s)*1000
  let t_strobe_ns = (ts1 - te1)*1e9
  let tq1 = tq1a
  if tq1b > tq1
    let tq1 = tq1b
  end
  if tq1c > tq1
    let tq1 = tq1c
  end
  if tq1d > tq1
    let tq1 = tq1d
  end
  let t_sae_q_ns = (tq1 - tsr1)*1e9
  let tbl1 = tb1
  if tbr1 > tbl1
    let tbl1 = tbr1
  end
  let t_rbl_lead_ns = (te1 - tbl1)*1e9
  let t_rdone_restore_ns = (trdf1 - trrf1)*1e9
  let vddv = v(vdd)[0]
  let e_sense1_fj = qsen1*vddv*1e15
  let i_col_strobe_na = icol*1e9
  let keep_window_hold = $ikt/i_col_strobe_na
  let keep_window_stack = $ist/$ikt
  let hv = v(half)[0]
  let q_errors = 0
  if q0a < hv
    let q_errors = q_errors + 1
  end
  if q1a < hv
    let q_errors = q_errors + 1
  end
  if q2a < hv
    let q_errors = q_errors + 1
  end
  if q3a < hv
    let q_errors = q_errors + 1
  end
  print read1_margin_mv t_strobe_ns t_sae_q_ns t_rbl_lead_ns e_sense1_fj
  print t_rdone_restore_ns q_errors i_col_strobe_na keep_window_hold keep_window_stack
else
  * cycle 2: read 0000
  meas tran te2 when v(eval)=v(half) rise=1 from=150n
  meas tran tr2 when v(rdone)=v(half) rise=1 from=150n
  meas tran tsr2 when v(sae)=v(half) rise=1 from=150n
  meas tran tso0 when v(xs.so0)=v(half) rise=1
  meas tran tm0 when v(xs.m0)=v(half) fall=1
  meas tran tm1 when v(xs.m1)=v(half) fall=1
  meas tran tm2 when v(xs.m2)=v(half) fall=1
  meas tran tm3 when v(xs.m3)=v(half) fall=1
  meas tran ts2 when v(sae)=v(half) fall=1 from=150n to=345n
  meas tran tq2a when v(q0)=v(half) fall=1 from=150n
  meas tran tq2b when v(q1)=v(half) fall=1 from=150n
  meas tran tq2c when v(q2)=v(half) fall=1 from=150n
  meas tran tq2d when v(q3)=v(half) fall=1 from=150n
  meas tran tb0 when v(rbl0)=0.9*v(vdd) rise=1
  meas tran tb4 when v(rbl4)=0.9*v(vdd) rise=1
  meas tran tb8 when v(rbl8)=0.9*v(vdd) rise=1
  meas tran tb12 when v(rbl12)=0.9*v(vdd) rise=1
  meas tran tbr2 when v(rpre)=0.9*v(vdd) rise=1 from=150n
  meas tran trdl2 when v(rdl)=v(half) rise=1 from=150n
  meas tran tok2 when v(ok)=v(half) fall=1 from=150n
  meas tran vs0 find v(sbl0) at=ts2
  meas tran q0b find v(q0) at=360n
  meas tran q1b find v(q1) at=360n
  meas tran q2b find v(q2) at=360n
  meas tran q3b find v(q3) at=360n
  meas tran qsen2 integ i(vms) from=155n to=355n
  let read1_margin_mv = (vs1 - $trip1s)*1000
  let read0_margin_mv = ($trip0s - vs0)*1000
  let t_strobe_ns = (ts1 - te1)*1e9
  let t_strobe2_ns = (ts2 - te2)*1e9
  if t_strobe2_ns > t_strobe_ns
    let t_strobe_ns = t_strobe2_ns
  end
  let t_eval_so_ns = (tso0 - te2)*1e9
  let t_eval_rdone_ns = (tr2 - te2)*1e9
  let r_replica = t_eval_rdone_ns/t_eval_so_ns
  let tm_last = tm0
  if tm1 > tm_last
    let tm_last = tm1
  end
  if tm2 > tm_last
    let tm_last = tm2
  end
  if tm3 > tm_last
    let tm_last = tm3
  end
  let t_sense_slack_ns = (tsr2 - tm_last)*1e9
  * SAE to Q: the last bit of each read
  let tq1 = tq1a
  if tq1b > tq1
    let tq1 = tq1b
  end
  if tq1c > tq1
    let tq1 = tq1c
  end
  if tq1d > tq1
    let tq1 = tq1d
  end
  let tq2 = tq2a
  if tq2b > tq2
    let tq2 = tq2b
  end
  if tq2c > tq2
    let tq2 = tq2c
  end
  if tq2d > tq2
    let tq2 = tq2d
  end
  let t_sae_q_ns = (tq1 - tsr1)*1e9
  let t_sae_q2_ns = (tq2 - tsr2)*1e9
  if t_sae_q2_ns > t_sae_q_ns
    let t_sae_q_ns = t_sae_q2_ns
  end
  let t_gate_ns = (tok2 - trdl2)*1e9/3
  let sae_q_gates = t_sae_q_ns/t_gate_ns
  * RBL and RPRE settled before EVAL
  let tbl1 = tb1
  if tbr1 > tbl1
    let tbl1 = tbr1
  end
  let tbl2 = tbr2
  if tb0 > tbl2
    let tbl2 = tb0
  end
  if tb4 > tbl2
    let tbl2 = tb4
  end
  if tb8 > tbl2
    let tbl2 = tb8
  end
  if tb12 > tbl2
    let tbl2 = tb12
  end
  let t_rbl_lead_ns = (te1 - tbl1)*1e9
  let t_rbl_lead2_ns = (te2 - tbl2)*1e9
  if t_rbl_lead2_ns < t_rbl_lead_ns
    let t_rbl_lead_ns = t_rbl_lead2_ns
  end
  let t_rdone_restore_ns = (trdf1 - trrf1)*1e9
  let vddv = v(vdd)[0]
  let e_sense_fj = qsen2*vddv*1e15
  let e_sense1_fj = qsen1*vddv*1e15
  let i_col_strobe_na = icol*1e9
  let keep_window_hold = $ikt/i_col_strobe_na
  let keep_window_stack = $ist/$ikt
  let hv = v(half)[0]
  let q_errors = 0
  if q0a < hv
    let q_errors = q_errors + 1
  end
  if q1a < hv
    let q_errors = q_errors + 1
  end
  if q2a < hv
    let q_errors = q_errors + 1
  end
  if q3a < hv
    let q_errors = q_errors + 1
  end
  if q0b > hv
    let q_errors = q_errors + 1
  end
  if q1b > hv
    let q_errors = q_errors + 1
  end
  if q2b > hv
    let q_errors = q_errors + 1
  end
  if q3b > hv
    let q_errors = q_errors + 1
  end
  print read0_margin_mv read1_margin_mv t_strobe_ns t_eval_so_ns t_eval_rdone_ns r_replica
  print t_sense_slack_ns t_sae_q_ns t_gate_ns sae_q_gates t_rbl_lead_ns e_sense_fj e_sense1_fj
  print t_rdone_restore_ns q_errors i_col_strobe_na keep_window_hold keep_window_stack
end
.endc
.end
