tomxp readmc: one column slice under mismatch, read 1 then read 0, margins at the latch close
* Plain ngspice deck; signoff supplies the models (with mismatch when sampled), temperature, seed
* and {vdd}.
*
* Slice: bit group 0 of the macro with two data columns and the replica column.
*   column 1 (SBL1, RBL1), read in cycle 1 (A[1:0] = 1): the read-1 worst case. Its cell in row 0
*     stores 1 (QB = 0); the 15 others store 0 (QB = 1) with their stack node X at 0 V, as a read of
*     their rows at another column position leaves them, so they draw the X creep.
*   column 0 (SBL0, RBL0), read in cycle 2 (A[1:0] = 0): the read-0 case. Its cell in row 0 stores 0
*     (QB = 1); the 15 others store 1 and draw only leakage.
*   replica column: 16 tomxp_repcell on RSBL/RRBL; row 0's RWL fires its cell.
*   the whole tomxp_sense block; columns 2..15 are unselected (RBL low): their own precharge holds
*   their SBLs. Line loads: the estimated wire-load file, instantiated whole.
* Q0 must read 1 after cycle 1 and 0 after cycle 2 (Q starts at 0 from .ic); Q3..Q1 read 1 (their
* columns stay precharged).
*
* Control: the macro's order, from 1 ns source edges through the same line driver (NOR2, inverter,
* 2x inverter) on every line, so that the lines' relative timing scales with the corner:
*   RBL1 (cycle 1) or RBL0 (cycle 2) and RRBL rise two unit-inverter delays before RWL0 and EVAL,
*   which rise together (tomxp_ctrl: RBL at GO + 4 gates, EVAL at GO + 6).
*   RDONE sets a NOR latch RDL (cleared at the end of the 200 ns window); SAE = RDL and not (RDL
*   through five inverters): SAE rises 4 gates after RDONE (NOR2, NOR2, NAND2, 2x inverter) and falls
*   9 gates after it, a pulse of 5 gate delays. EVAL falls 11 gates after RDONE (two after SAE), and
*   RWL0, RBL and RRBL two gates after EVAL. tomxp_ctrl's SAE pulse is 3 gate delays (RDONE + 4 to
*   RDONE + 7); at ff_hot that is a runt (0.4 ns, peak 0.54 V) that no latch here captures, so this
*   bench takes 5 and the difference is reported to the control's owner.
*   Gates are tomxp_ctrl's unit sizes (n 0.40/0.13, p 0.80/0.13; NAND2 nMOS and NOR2 pMOS at 2x).
*   The strobe must fall inside its window (SAE fall measured before 190 ns and 440 ns), or the run
*   fails.
*
* Figures:
*   trip0_mv, trip1_mv: input of the actual sense inverters of columns 0 and 1 (their own mismatch
*     draw) where the output crosses VDD/2, from a DC sweep of SBL0 and SBL1 forced through 1 ohm
*     before the transient; the forcing resistors are then raised to 1e15 ohm (disconnected).
*   read1_margin_mv = V(SBL1) - trip1 at the fall of SAE in cycle 1.
*   read0_margin_mv = trip0 - V(SBL0) at the fall of SAE in cycle 2.
*   t_strobe_ns: EVAL rise to SAE fall (50 %), the later of the two reads.
*   r_replica: EVAL rise to RDONE rise, over EVAL rise to the rise of column 0's sense output SO0
*     (read 0): how much slower the replica is than this column's cell (nominal: r).
*   t_sense_slack_ns: SO0 rise to SAE rise in read 0: the merge has settled before the latch opens
*     (must stay positive, so that Q changes once, at the strobe).
*   q_errors: latched bits wrong at the end of each cycle (Q3..Q0, two cycles).
*   keeper window (copies of the column's devices, nominal in an unsampled run): i_keep_on_na
*     (|VGS| = |VDS| = VDD), i_keep_hold_na (SBL at VDD - 50 mV), i_keep_trip_na and i_stack_trip_na
*     (SBL at column 0's trip), i_leak_pa (one read stack, RWL device off, SBL at VDD),
*     i_col_strobe_na (column 1's 16 cells at the strobe of read 1: leakage and X creep);
*     keep_window_hold = i_keep_trip / i_col_strobe, keep_window_stack = i_stack_trip / i_keep_trip.
.option method=gear reltol=1e-4

.include ../cells/tomxp_bitcell.sp
.include ../cells/tomxp_array.sp
.include ../cells/tomxp_sense.sp
.include ../cells/tomxp_wireload.sp

vvdd vdd 0 {vdd}
ehalf half 0 vdd 0 0.5

* unit gates of the control (tomxp_ctrl's sizes)
.subckt rmc_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends rmc_inv
.subckt rmc_inv2 A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1.60u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ends rmc_inv2
.subckt rmc_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xna Y A n1 VSS sg13_lv_nmos w=0.80u l=0.13u
xnb n1 B VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ends rmc_nand2
.subckt rmc_nor2 A B Y VDD VSS
xpa n1 A VDD VDD sg13_lv_pmos w=1.60u l=0.13u
xpb Y  B n1  VDD sg13_lv_pmos w=1.60u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends rmc_nor2
* line driver: OUT = (not INB) and (not OFF), through NOR2, inverter, 2x inverter
.subckt rmc_drv INB OFF OUT VDD VSS
x1 INB OFF d1 VDD VSS rmc_nor2
x2 d1 d2 VDD VSS rmc_inv
x3 d2 OUT VDD VSS rmc_inv2
.ends rmc_drv

* sources, active low, 1 ns edges: cycle 1 from 5 ns, cycle 2 from 255 ns, 200 ns windows
vgb1 gb1 0 pwl(0 {vdd} 5n {vdd} 6n 0 205n 0 206n {vdd})
vgb0 gb0 0 pwl(0 {vdd} 255n {vdd} 256n 0 455n 0 456n {vdd})
vgbr gbr 0 pwl(0 {vdd} 5n {vdd} 6n 0 205n 0 206n {vdd} 255n {vdd} 256n 0 455n 0 456n {vdd})
* RWL0 and EVAL follow RRBL by two unit inverters (tomxp_ctrl: RBL at GO + 4 gates, EVAL at GO + 6)
xgd1 gbr gbd vdd 0 rmc_inv
xgd2 gbd gbe vdd 0 rmc_inv

* column and row lines: they fall once D8 (RDL through eight inverters) rises, two gates after EVAL
xdrb1 gb1 d8 rbl1 vdd 0 rmc_drv
xdrb0 gb0 d8 rbl0 vdd 0 rmc_drv
xdrr  gbr d8 rrbl vdd 0 rmc_drv
xdrw  gbe d8 rwl0 vdd 0 rmc_drv
* EVAL: falls once D6 (RDL through six inverters) rises; its line across the 17 columns
xdev  gbe d6 eval vdd 0 rmc_drv
ceval eval 0 6.4f

* strobe: RDL set by RDONE, cleared by the end of the window (gbe high)
xl1 rdone rdl rdlb vdd 0 rmc_nor2
xl2 gbe rdlb rdl vdd 0 rmc_nor2
xd1 rdl d1 vdd 0 rmc_inv
xd2 d1 d2 vdd 0 rmc_inv
xd3 d2 d3 vdd 0 rmc_inv
xd4 d3 d4 vdd 0 rmc_inv
xd5 d4 d5b vdd 0 rmc_inv
xd6 d5b d6 vdd 0 rmc_inv
xd7 d6 d7 vdd 0 rmc_inv
xd8 d7 d8 vdd 0 rmc_inv
xsa1 rdl d5b saeb vdd 0 rmc_nand2
xsa2 saeb sae vdd 0 rmc_inv2
csae sae 0 6.4f

* column 0: read 0 (row 0 stores 0); ammeter vma between the cells and the sense pin
xa0 0 rwl0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa1 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa2 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa3 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa4 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa5 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa6 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa7 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa8 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa9 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa10 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa11 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa12 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa13 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa14 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
xa15 0 0 rbl0 vdd vdd cola vdd 0 tomxp_bitcell
vma sbl0 cola 0
* column 1: read 1 (row 0 stores 1, the 15 others 0 with X at 0 V)
xb0 0 rwl0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb1 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb2 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb3 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb4 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb5 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb6 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb7 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb8 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb9 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb10 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb11 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb12 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb13 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb14 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
xb15 0 0 rbl1 vdd vdd colb vdd 0 tomxp_bitcell
vmb sbl1 colb 0
* replica column
xr0 rwl0 rrbl rsbl vdd 0 tomxp_repcell
xr1 0 rrbl rsbl vdd 0 tomxp_repcell
xr2 0 rrbl rsbl vdd 0 tomxp_repcell
xr3 0 rrbl rsbl vdd 0 tomxp_repcell
xr4 0 rrbl rsbl vdd 0 tomxp_repcell
xr5 0 rrbl rsbl vdd 0 tomxp_repcell
xr6 0 rrbl rsbl vdd 0 tomxp_repcell
xr7 0 rrbl rsbl vdd 0 tomxp_repcell
xr8 0 rrbl rsbl vdd 0 tomxp_repcell
xr9 0 rrbl rsbl vdd 0 tomxp_repcell
xr10 0 rrbl rsbl vdd 0 tomxp_repcell
xr11 0 rrbl rsbl vdd 0 tomxp_repcell
xr12 0 rrbl rsbl vdd 0 tomxp_repcell
xr13 0 rrbl rsbl vdd 0 tomxp_repcell
xr14 0 rrbl rsbl vdd 0 tomxp_repcell
xr15 0 rrbl rsbl vdd 0 tomxp_repcell
* wire load: WL15..0 RWL15..0 RBL15..0 RRBL BL15..0 BLB15..0 SBL15..0 RSBL VSS; BL, BLB held high
xwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rbl1 rbl0 rrbl
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sbl15 sbl14 sbl13 sbl12 sbl11 sbl10 sbl9 sbl8 sbl7 sbl6 sbl5 sbl4 sbl3 sbl2 sbl1 sbl0 rsbl 0 tomxp_wireload
* the sense block: SBL15..0 RSBL RBL15..0 RRBL EVAL SAE Q3..0 RDONE VDD VSS
xs sbl15 sbl14 sbl13 sbl12 sbl11 sbl10 sbl9 sbl8 sbl7 sbl6 sbl5 sbl4 sbl3 sbl2 sbl1 sbl0 rsbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rbl1 rbl0 rrbl eval sae q3 q2 q1 q0 rdone vdd 0 tomxp_sense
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
* (RWL off) cell
vkon kon 0 0
xwkon kon vdd vdd kso1 vdd 0 tomxp_sense_col
vkso1 kso1 0 0
vkh kh 0 {vdd-0.05}
xwkh kh vdd vdd kso2 vdd 0 tomxp_sense_col
vkso2 kso2 0 0
vkt kt 0 {0.7*vdd}
xwkt kt vdd vdd kso3 vdd 0 tomxp_sense_col
vkso3 kso3 0 0
vst st 0 {0.7*vdd}
xwst vdd vdd st vdd 0 tomxp_repcell
vsl sl 0 {vdd}
xwsl 0 vdd sl vdd 0 tomxp_repcell

* cells and output latches start from .ic (Q3..Q0 = 0)
.ic v(xa0.q)=0 v(xa0.qb)={vdd}
.ic v(xb0.q)={vdd} v(xb0.qb)=0
.ic v(xa1.q)={vdd} v(xa1.qb)=0
.ic v(xb1.q)=0 v(xb1.qb)={vdd} v(xb1.x)=0
.ic v(xa2.q)={vdd} v(xa2.qb)=0
.ic v(xb2.q)=0 v(xb2.qb)={vdd} v(xb2.x)=0
.ic v(xa3.q)={vdd} v(xa3.qb)=0
.ic v(xb3.q)=0 v(xb3.qb)={vdd} v(xb3.x)=0
.ic v(xa4.q)={vdd} v(xa4.qb)=0
.ic v(xb4.q)=0 v(xb4.qb)={vdd} v(xb4.x)=0
.ic v(xa5.q)={vdd} v(xa5.qb)=0
.ic v(xb5.q)=0 v(xb5.qb)={vdd} v(xb5.x)=0
.ic v(xa6.q)={vdd} v(xa6.qb)=0
.ic v(xb6.q)=0 v(xb6.qb)={vdd} v(xb6.x)=0
.ic v(xa7.q)={vdd} v(xa7.qb)=0
.ic v(xb7.q)=0 v(xb7.qb)={vdd} v(xb7.x)=0
.ic v(xa8.q)={vdd} v(xa8.qb)=0
.ic v(xb8.q)=0 v(xb8.qb)={vdd} v(xb8.x)=0
.ic v(xa9.q)={vdd} v(xa9.qb)=0
.ic v(xb9.q)=0 v(xb9.qb)={vdd} v(xb9.x)=0
.ic v(xa10.q)={vdd} v(xa10.qb)=0
.ic v(xb10.q)=0 v(xb10.qb)={vdd} v(xb10.x)=0
.ic v(xa11.q)={vdd} v(xa11.qb)=0
.ic v(xb11.q)=0 v(xb11.qb)={vdd} v(xb11.x)=0
.ic v(xa12.q)={vdd} v(xa12.qb)=0
.ic v(xb12.q)=0 v(xb12.qb)={vdd} v(xb12.x)=0
.ic v(xa13.q)={vdd} v(xa13.qb)=0
.ic v(xb13.q)=0 v(xb13.qb)={vdd} v(xb13.x)=0
.ic v(xa14.q)={vdd} v(xa14.qb)=0
.ic v(xb14.q)=0 v(xb14.qb)={vdd} v(xb14.x)=0
.ic v(xa15.q)={vdd} v(xa15.qb)=0
.ic v(xb15.q)=0 v(xb15.qb)={vdd} v(xb15.x)=0
.ic v(xs.xl0.nl)={vdd} v(xs.xl1.nl)={vdd} v(xs.xl2.nl)={vdd} v(xs.xl3.nl)={vdd}

.save v(sbl0) v(sbl1) v(rsbl) v(eval) v(sae) v(rdone) v(q0) v(q1) v(q2) v(q3) v(half) v(vdd)
+ v(xs.so0) v(xs.so1) v(force) v(rbl0) v(rbl1) v(rrbl) v(rwl0)
+ i(vma) i(vmb) i(vkon) i(vkh) i(vkt) i(vst) i(vsl)

.control
set num_threads=1
* trip of the actual sense inverters of columns 0 and 1
dc vf 0 0.7 2m
meas dc trip0 find v(sbl0) when v(xs.so0)=v(half)
meas dc trip1 find v(sbl1) when v(xs.so1)=v(half)
let trip0_mv = trip0*1000
let trip1_mv = trip1*1000
print trip0_mv trip1_mv
set trip0s = $&trip0
set trip1s = $&trip1
* keeper window
alter @vkt[dc] = $trip0s
alter @vst[dc] = $trip0s
op
let i_keep_on_na = i(vkon)*1e9
let i_keep_hold_na = i(vkh)*1e9
let i_keep_trip_na = i(vkt)*1e9
let i_stack_trip_na = -i(vst)*1e9
let i_leak_pa = -i(vsl)*1e12
print i_keep_on_na i_keep_hold_na i_keep_trip_na i_stack_trip_na i_leak_pa
set ikt = $&i_keep_trip_na
set ist = $&i_stack_trip_na
* the reads
alter @rf0[resistance] = 1e15
alter @rf1[resistance] = 1e15
tran 1n 500n
meas tran te1 when v(eval)=v(half) rise=1
meas tran ts1 when v(sae)=v(half) fall=1 from=0 to=190n
meas tran tef1 when v(eval)=v(half) fall=1
meas tran te2 when v(eval)=v(half) rise=2
meas tran tr2 when v(rdone)=v(half) rise=2
meas tran tsr2 when v(sae)=v(half) rise=2
meas tran tso2 when v(xs.so0)=v(half) rise=1
meas tran ts2 when v(sae)=v(half) fall=1 from=250n to=440n
meas tran tef2 when v(eval)=v(half) fall=2
meas tran vs1 find v(sbl1) at=ts1
meas tran vs0 find v(sbl0) at=ts2
meas tran icol find i(vmb) at=ts1
meas tran q0a find v(q0) at=240n
meas tran q1a find v(q1) at=240n
meas tran q2a find v(q2) at=240n
meas tran q3a find v(q3) at=240n
meas tran q0b find v(q0) at=495n
meas tran q1b find v(q1) at=495n
meas tran q2b find v(q2) at=495n
meas tran q3b find v(q3) at=495n
let read1_margin_mv = (vs1 - $trip1s)*1000
let read0_margin_mv = ($trip0s - vs0)*1000
let t_strobe_ns = (ts1 - te1)*1e9
let t_strobe2_ns = (ts2 - te2)*1e9
if t_strobe2_ns > t_strobe_ns
  let t_strobe_ns = t_strobe2_ns
end
let r_replica = (tr2 - te2)/(tso2 - te2)
let t_sense_slack_ns = (tsr2 - tso2)*1e9
let i_col_strobe_na = icol*1e9
let keep_window_hold = $ikt/i_col_strobe_na
let keep_window_stack = $ist/$ikt
let hv = v(half)[0]
let q_errors = 0
if q0a < hv
  let q_errors = q_errors + 1
end
if q0b > hv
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
if q1b < hv
  let q_errors = q_errors + 1
end
if q2b < hv
  let q_errors = q_errors + 1
end
if q3b < hv
  let q_errors = q_errors + 1
end
print read0_margin_mv read1_margin_mv t_strobe_ns r_replica t_sense_slack_ns q_errors i_col_strobe_na
print keep_window_hold keep_window_stack
.endc
.end
