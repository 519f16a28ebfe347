* tomxp_bitcell: 9T near-threshold SRAM cell
* A 6T latch (Q, QB) written through two access nMOS from BL/BLB, and a read stack
* SBL-[RWL]-X-[RBL]-Y-[QB]-VSS that discharges SBL only where the row (RWL), the column (RBL)
* and the stored value (QB = 1, that is Q = 0) all select it.
* Sizes from the device bench (benches/devices.sp, |VGS| = |VDS| = VDD, at 0.57 V unless
* marked; the 0.60/0.13 figure is interpolated in width between 0.40 and 1.00) and from
* benches/snm.sp and benches/wm.sp (50 mismatch samples): hold SNM, write margin and write
* half-select SNM.
.subckt tomxp_bitcell WL RWL RBL BL BLB SBL VDD VSS
* pull-up: minimum width, long L, the weakest pMOS of the bench, so a small access wins a
* write: 0.54 uA at sf_cold (the access carries 4.3 x that), 0.18 uA at ss_cold (7.4 x);
* 30 pA off at ff_hot, 0.66 V
xpu_q  Q  QB VDD VDD sg13_lv_pmos w=0.15u l=1.0u
xpu_qb QB Q  VDD VDD sg13_lv_pmos w=0.15u l=1.0u
* pull-down: 1.5 x the access width for half-select stability: about 13 uA at fs_hot and 0.57 V
* against 8.15 uA for the access (1.6:1); wider only adds WL-pulse current and leakage
xpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* access: 0.40/0.13, 2.31 uA at sf_cold, 1.33 uA at ss_cold, 8.15 uA at fs_hot and 0.57 V.
* Below the plan's 6:1 over the pull-up at sf_cold (4.3:1), yet the write margin holds there
* and at ss_cold under mismatch. Each of the 12 half-selected cells of a written row draws its
* current for the whole WL pulse, so it is no wider than the margins need (0.50 draws 25 %
* more, and no row needs it)
xax_q  BL  WL Q  VSS sg13_lv_nmos w=0.40u l=0.13u
xax_qb BLB WL QB VSS sg13_lv_nmos w=0.40u l=0.13u
* read stack: L = 0.25. Near threshold a longer channel carries more current (reverse short-channel
* effect): a three-stack of 0.30/0.25 carries 1.02 uA at ss_cold against 0.30 uA for 0.40/0.13 and
* 0.59 uA for 0.30/0.18 (|VGS| = |VDS| = VDD). The RWL and RBL devices are 0.20 wide: their gates are
* the RWL and RBL lines' load (0.27 fC a gate from 0 to 0.6 V against 0.40 at 0.30: 16 on each of the
* four RBLs of a read, 17 on RWL); the stack then carries 0.77 uA at ss_cold (0.86 with the RBL device
* alone at 0.20, 0.68 with all three). The QB device stays 0.30: it is not on a line, and the strip's
* step to it costs 0.05 um of cell width. Its off current with the RWL device off was 0.99 nA at
* ff_hot at 0.30 (0.21 nA for 0.40/0.13): 15 leaking cells stay under 1/20 of the keeper. Top
* device gated by the row's RWL, so that only the selected row's device sits on SBL: when RBL falls
* at the end of a read, the column's 15 other RBL devices no longer dump their charge onto the
* discharged SBL (with RBL on top, SBL undershot to -0.198 V at tt; review D1). Its cost: in the
* selected row, an unselected column's X (left near 0 V by an earlier read of that column) takes
* charge from its precharged SBL when RWL rises (the energy bench's sbl_droop_mv)
xrd_r SBL RWL X  VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_c X   RBL Y  VSS sg13_lv_nmos w=0.20u l=0.25u
xrd_d Y   QB  VSS VSS sg13_lv_nmos w=0.30u l=0.25u
.ends tomxp_bitcell
