* tomxp_bitcell: 9T near-threshold SRAM cell (first cut)
* A 6T latch (Q, QB) written through two access nMOS from BL/BLB, and a read stack
* SBL-[RBL]-X-[RWL]-Y-[QB]-VSS that discharges SBL only where the row (RWL), the column (RBL)
* and the stored value (QB = 1, that is Q = 0) all select it.
* Sizes: first cut from the device bench (benches/devices.sp); figures are per device at 0.57 V
* or 0.60 V as marked, |VGS| = |VDS| = VDD.
.subckt tomxp_bitcell WL RWL RBL BL BLB SBL VDD VSS
* pull-up: minimum width, long L so that the access device wins a write at sf_cold
* (0.15/1.0: 0.54 uA at sf_cold against 2.3 uA for a 0.40/0.13 nMOS access).
xpu_q  Q  QB VDD VDD sg13_lv_pmos w=0.15u l=1.0u
xpu_qb QB Q  VDD VDD sg13_lv_pmos w=0.15u l=1.0u
* pull-down: 1.6 x the access width, for read-free half-select stability (pull-down/access >= 1.5)
xpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.80u l=0.13u
xpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* access: 0.50/0.13, about 3 uA at sf_cold, over 5 x the pull-up
xax_q  BL  WL Q  VSS sg13_lv_nmos w=0.50u l=0.13u
xax_qb BLB WL QB VSS sg13_lv_nmos w=0.50u l=0.13u
* read stack: three minimum-L devices just above the narrow-width threshold rise (0.40 um:
* 6.4 uA on, 5 pA off at tt); top device gated by the column's RBL, so an unselected column
* shares no charge onto its SBL when RWL rises
xrd_c SBL RBL X  VSS sg13_lv_nmos w=0.40u l=0.13u
xrd_r X   RWL Y  VSS sg13_lv_nmos w=0.40u l=0.13u
xrd_d Y   QB  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tomxp_bitcell
