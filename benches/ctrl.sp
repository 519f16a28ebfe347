tomxp ctrl bench: the control with the row and column decoders and write drivers, lumped line loads
* Plain ngspice deck; signoff supplies the models, the corner's temperature and {vdd}.
* Each block has its own supply, so that the model takes its energy alone: the control (vctl), row
* decoder (vrow), column decoder (vcol), write drivers (vwd), the replica stand-in (vrep) and row 15's
* cells (vdda); the loads' rails are vld. Every input pin is driven from its ideal source through an
* sg13_lv inverter pair (tb_buf, on vdrv), as the macro benches drive them, and an ammeter (vp<pin>).
* Cycles at 5 MHz (edges at 200, 400, ... 3000 ns), address A = 4 x row + position:
*   200 CE = 0 | 400 read 0 | 600 write 63, D = 1010 | 800 read 21 | 1000 read 42 | 1200, 1400 CE = 0 |
*   1600 read 63 | 1800 write 21, D = 0101 | 2000 read 42 | 2200 write 0, D = 1111 | 2400 read 0 |
*   2600 write 63, D = 0101 | 2800, 3000 CE = 0 | then CE = 0 and CLK low to 3800 ns (standby).
* Inputs change half a cycle before each edge, except that from 1600 to 2200 CLK is high for 20 ns
* only and A, WE and D change 5 ns after CLK falls, while the cycle may still be running
* (review of the changed plan). The replica is stood in for by one replica read stack (below).
* Line loads: the read-stack gates (RWL and RBL devices 0.20/0.25, as the bitcell has them), access
* gates (0.40/0.13) and precharge gates (sense, p 0.40/0.13 on RBL and RPRE, p 0.15/0.13 on EVAL) as
* devices, so that they follow the corner; SAE carries the four output latches' set and reset nMOS
* (0.60 and 0.40 at L = 0.18). Wire and coupling per line from the drawn array's extraction (the
* wire-load file, cells/tomxp_wireload.sp): RWL 16.5 fF and its pair neighbour's 2.3 fF to ground,
* 4.85 fF to its WL; WL 15.0 fF and its pair neighbour's 8.5 fF to ground; RBL 10.6 to 11.8 fF, 0.2 fF
* to its SBL (at VDD here) and 1.28 fF to the next column's BL. Row 15 is 16 real cells (below), whose
* gates and drains the lumped loads of its lines, of each RBL and of each BL and BLB then leave out.
* errors counts: for each cycle, RWLEN, SAE and WLEN pulses that rise between its edge and the next
* (1, 1 and 0 for a read; 1, 0 and 1 for a write; none for CE = 0), RBLEN and WEN pulses that rise
* after the cycle's inputs reach the pins up to its edge (1 for a read, resp. a write; none else),
* but not while WE's latch still holds the previous cycle's WE (within 10 % of its rail),
* every RWL, WL,
* RBL, WSEL and RPRE line and the DIN bits at RDONE's rise against the cycle's address and data, and
* EVAL falling before SAE falls or after RWL or RBL fall. The input latches are open through the low
* phase once the cycle has ended, so where the inputs change after CLK falls (the short-phase cycles)
* an enable may pulse on the previous cycle's WE until the new one arrives (ff_hot: RBLEN after a read,
* WEN after a write, a few ns). No WL, RWL, EVAL or SAE moves in the low phase, so such a pulse only
* costs energy; it is not counted, and the lines are judged at RDONE.
* The transient starts from .ic (uic) with the same control nodes that the macro benches set, so
* that the block is shown to reach idle from that start. For the model (model/table.py names each
* field): the times of the read of 42 after 21 and the write of 63 (600 ns), the cycle's end
* (t_rdone_end_ns), each block's energy in a read and a write (e_rd_*, e_wr_*), a CE = 0 cycle's
* (e_idle_periph_fj) and the standby currents (i_leak_periph_na, i_leak_row_na); each is described
* where it is measured.
.option method=gear reltol=1e-4
.include ../cells/tomxp_bitcell.sp
.include ../cells/tomxp_ctrl.sp
.include ../cells/tomxp_rowdec.sp
.include ../cells/tomxp_coldec.sp
.include ../cells/tomxp_wdrv.sp

vctl vctl 0 {vdd}
vrow vrow 0 {vdd}
vcol vcol 0 {vdd}
vwd  vwd  0 {vdd}
vrep vrep 0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vld  vld  0 {vdd}

.subckt tb_buf A Y VDD VSS
xp1 m A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xn1 m A VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xp2 Y m VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xn2 Y m VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tb_buf

* pins
vsclk clk_s 0 pwl(0 0 199.5n 0 200.5n {vdd} 299.5n {vdd} 300.5n 0 399.5n 0 400.5n {vdd} 499.5n {vdd} 500.5n 0 599.5n 0 600.5n {vdd} 699.5n {vdd} 700.5n 0 799.5n 0 800.5n {vdd} 899.5n {vdd} 900.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0 1199.5n 0 1200.5n {vdd} 1299.5n {vdd} 1300.5n 0 1399.5n 0 1400.5n {vdd} 1499.5n {vdd} 1500.5n 0 1599.5n 0 1600.5n {vdd} 1619.5n {vdd} 1620.5n 0 1799.5n 0 1800.5n {vdd} 1819.5n {vdd} 1820.5n 0 1999.5n 0 2000.5n {vdd} 2019.5n {vdd} 2020.5n 0 2199.5n 0 2200.5n {vdd} 2219.5n {vdd} 2220.5n 0 2399.5n 0 2400.5n {vdd} 2499.5n {vdd} 2500.5n 0 2599.5n 0 2600.5n {vdd} 2699.5n {vdd} 2700.5n 0 2799.5n 0 2800.5n {vdd} 2899.5n {vdd} 2900.5n 0 2999.5n 0 3000.5n {vdd} 3099.5n {vdd} 3100.5n 0)
xbclk clk_s clk_d vdrv 0 tb_buf
vpclk clk_d clk 0
vsce ce_s 0 pwl(0 0 299.5n 0 300.5n {vdd} 1099.5n {vdd} 1100.5n 0 1499.5n 0 1500.5n {vdd} 2699.5n {vdd} 2700.5n 0)
xbce ce_s ce_d vdrv 0 tb_buf
vpce ce_d ce 0
vswe we_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 1624.5n 0 1625.5n {vdd} 1824.5n {vdd} 1825.5n 0 2024.5n 0 2025.5n {vdd} 2224.5n {vdd} 2225.5n 0 2499.5n 0 2500.5n {vdd} 2699.5n {vdd} 2700.5n 0)
xbwe we_s we_d vdrv 0 tb_buf
vpwe we_d we 0
vsa5 a5_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 1624.5n {vdd} 1625.5n 0 1824.5n 0 1825.5n {vdd} 2024.5n {vdd} 2025.5n 0 2499.5n 0 2500.5n {vdd})
xba5 a5_s a5_d vdrv 0 tb_buf
vpa5 a5_d a5 0
vsa4 a4_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 899.5n {vdd} 900.5n 0 1499.5n 0 1500.5n {vdd} 1824.5n {vdd} 1825.5n 0 2499.5n 0 2500.5n {vdd})
xba4 a4_s a4_d vdrv 0 tb_buf
vpa4 a4_d a4 0
vsa3 a3_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 1624.5n {vdd} 1625.5n 0 1824.5n 0 1825.5n {vdd} 2024.5n {vdd} 2025.5n 0 2499.5n 0 2500.5n {vdd})
xba3 a3_s a3_d vdrv 0 tb_buf
vpa3 a3_d a3 0
vsa2 a2_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 899.5n {vdd} 900.5n 0 1499.5n 0 1500.5n {vdd} 1824.5n {vdd} 1825.5n 0 2499.5n 0 2500.5n {vdd})
xba2 a2_s a2_d vdrv 0 tb_buf
vpa2 a2_d a2 0
vsa1 a1_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 1624.5n {vdd} 1625.5n 0 1824.5n 0 1825.5n {vdd} 2024.5n {vdd} 2025.5n 0 2499.5n 0 2500.5n {vdd})
xba1 a1_s a1_d vdrv 0 tb_buf
vpa1 a1_d a1 0
vsa0 a0_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 899.5n {vdd} 900.5n 0 1499.5n 0 1500.5n {vdd} 1824.5n {vdd} 1825.5n 0 2499.5n 0 2500.5n {vdd})
xba0 a0_s a0_d vdrv 0 tb_buf
vpa0 a0_d a0 0
vsd3 d3_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 1624.5n {vdd} 1625.5n 0 2024.5n 0 2025.5n {vdd} 2499.5n {vdd} 2500.5n 0)
xbd3 d3_s d3_d vdrv 0 tb_buf
vpd3 d3_d d3 0
vsd2 d2_s 0 pwl(0 0 1624.5n 0 1625.5n {vdd})
xbd2 d2_s d2_d vdrv 0 tb_buf
vpd2 d2_d d2 0
vsd1 d1_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 1624.5n {vdd} 1625.5n 0 2024.5n 0 2025.5n {vdd} 2499.5n {vdd} 2500.5n 0)
xbd1 d1_s d1_d vdrv 0 tb_buf
vpd1 d1_d d1 0
vsd0 d0_s 0 pwl(0 0 1624.5n 0 1625.5n {vdd})
xbd0 d0_s d0_d vdrv 0 tb_buf
vpd0 d0_d d0 0

* the blocks
xc clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 rdone
+ ra3 ra2 ra1 ra0 ca1 ca0 din3 din2 din1 din0 rwlen wlen rblen rren wen eval sae vctl 0 tomxp_ctrl
xrow ra3 ra2 ra1 ra0 wlen rwlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vrow 0 tomxp_rowdec
xcol ca1 ca0 rblen rren wen
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 rpre wsel3 wsel2 wsel1 wsel0 vcol 0 tomxp_coldec
xwd din3 din2 din1 din0 wsel3 wsel2 wsel1 wsel0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 vwd 0 tomxp_wdrv

* replica stand-in: a replica cell's read stack (nMOS 0.20/0.25, 0.20/0.25 and 0.30/0.25, as the
* replica cell has them; the column device held on, as the top holds the array's RRBL, then EVAL and
* VDD) discharges 30 fF once EVAL rises; a pMOS gated by
* RPRE restores it once RPRE falls, as the replica column's precharge does; then a sense inverter and
* the sense's RDONE inverter pair. Its delay follows the corner as the replica's does (EVAL to RDONE
* printed as t_eval_rdone_ns; the access budget gives 22 ns at ss_cold).
xrpp rsb rpre vrep vrep sg13_lv_pmos w=0.40u l=0.13u
xrs1 rsb vld rx 0 sg13_lv_nmos w=0.20u l=0.25u
xrs2 rx eval ry 0 sg13_lv_nmos w=0.20u l=0.25u
xrs3 ry vld 0 0 sg13_lv_nmos w=0.30u l=0.25u
crs rsb 0 30f
xr0 rsb rso vrep 0 tomxp_ctrl_inv
xr1 rso rdb vrep 0 tomxp_ctrl_inv
xr2 rdb rdone vrep 0 tomxp_ctrl_inv wp=1.20u wn=0.30u

* loads of EVAL, SAE and RPRE (the replica precharge's gate; its wire is in the column decoder)
xlev vld eval vld vld sg13_lv_pmos w=0.15u l=0.13u m=17
cwev eval 0 5f
xlss 0 sae 0 0 sg13_lv_nmos w=0.60u l=0.18u m=4
xlsr 0 sae 0 0 sg13_lv_nmos w=0.40u l=0.18u m=4
cwsa sae 0 3f
xlrp vld rpre vld vld sg13_lv_pmos w=0.40u l=0.13u
* row and column lines
xlrwl15 0 rwl15 0 0 sg13_lv_nmos w=0.20u l=0.25u
cwrwl15 rwl15 0 18.79f
ccw15 rwl15 wl15 4.85f
cwwl15 wl15 0 15.03f
xlrwl14 0 rwl14 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl14 rwl14 0 18.79f
ccw14 rwl14 wl14 4.85f
xlwl14 0 wl14 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl14 wl14 0 23.52f
xlrwl13 0 rwl13 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl13 rwl13 0 18.79f
ccw13 rwl13 wl13 4.85f
xlwl13 0 wl13 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl13 wl13 0 23.52f
xlrwl12 0 rwl12 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl12 rwl12 0 18.79f
ccw12 rwl12 wl12 4.85f
xlwl12 0 wl12 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl12 wl12 0 23.52f
xlrwl11 0 rwl11 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl11 rwl11 0 18.79f
ccw11 rwl11 wl11 4.85f
xlwl11 0 wl11 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl11 wl11 0 23.52f
xlrwl10 0 rwl10 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl10 rwl10 0 18.79f
ccw10 rwl10 wl10 4.85f
xlwl10 0 wl10 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl10 wl10 0 23.52f
xlrwl9 0 rwl9 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl9 rwl9 0 18.79f
ccw9 rwl9 wl9 4.85f
xlwl9 0 wl9 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl9 wl9 0 23.52f
xlrwl8 0 rwl8 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl8 rwl8 0 18.79f
ccw8 rwl8 wl8 4.85f
xlwl8 0 wl8 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl8 wl8 0 23.52f
xlrwl7 0 rwl7 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl7 rwl7 0 18.79f
ccw7 rwl7 wl7 4.85f
xlwl7 0 wl7 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl7 wl7 0 23.52f
xlrwl6 0 rwl6 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl6 rwl6 0 18.79f
ccw6 rwl6 wl6 4.85f
xlwl6 0 wl6 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl6 wl6 0 23.52f
xlrwl5 0 rwl5 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl5 rwl5 0 18.79f
ccw5 rwl5 wl5 4.85f
xlwl5 0 wl5 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl5 wl5 0 23.52f
xlrwl4 0 rwl4 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl4 rwl4 0 18.79f
ccw4 rwl4 wl4 4.85f
xlwl4 0 wl4 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl4 wl4 0 23.52f
xlrwl3 0 rwl3 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl3 rwl3 0 18.79f
ccw3 rwl3 wl3 4.85f
xlwl3 0 wl3 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl3 wl3 0 23.52f
xlrwl2 0 rwl2 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl2 rwl2 0 18.79f
ccw2 rwl2 wl2 4.85f
xlwl2 0 wl2 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl2 wl2 0 23.52f
xlrwl1 0 rwl1 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl1 rwl1 0 18.79f
ccw1 rwl1 wl1 4.85f
xlwl1 0 wl1 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl1 wl1 0 23.52f
xlrwl0 0 rwl0 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl0 rwl0 0 18.79f
ccw0 rwl0 wl0 4.85f
xlwl0 0 wl0 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl0 wl0 0 15.03f
xlrbl15 0 rbl15 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp15 vld rbl15 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl15 rbl15 0 11.84f
ccrs15 rbl15 vld 0.20f
cbl15 bl15 0 11.5f
cblb15 blb15 0 11.5f
xlrbl14 0 rbl14 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp14 vld rbl14 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl14 rbl14 0 10.60f
ccrs14 rbl14 vld 0.20f
ccrb14 rbl14 bl15 1.28f
cbl14 bl14 0 11.5f
cblb14 blb14 0 11.5f
xlrbl13 0 rbl13 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp13 vld rbl13 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl13 rbl13 0 10.60f
ccrs13 rbl13 vld 0.20f
ccrb13 rbl13 bl14 1.28f
cbl13 bl13 0 11.5f
cblb13 blb13 0 11.5f
xlrbl12 0 rbl12 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp12 vld rbl12 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl12 rbl12 0 10.60f
ccrs12 rbl12 vld 0.20f
ccrb12 rbl12 bl13 1.28f
cbl12 bl12 0 11.5f
cblb12 blb12 0 11.5f
xlrbl11 0 rbl11 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp11 vld rbl11 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl11 rbl11 0 10.60f
ccrs11 rbl11 vld 0.20f
ccrb11 rbl11 bl12 1.28f
cbl11 bl11 0 11.5f
cblb11 blb11 0 11.5f
xlrbl10 0 rbl10 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp10 vld rbl10 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl10 rbl10 0 10.60f
ccrs10 rbl10 vld 0.20f
ccrb10 rbl10 bl11 1.28f
cbl10 bl10 0 11.5f
cblb10 blb10 0 11.5f
xlrbl9 0 rbl9 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp9 vld rbl9 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl9 rbl9 0 10.60f
ccrs9 rbl9 vld 0.20f
ccrb9 rbl9 bl10 1.28f
cbl9 bl9 0 11.5f
cblb9 blb9 0 11.5f
xlrbl8 0 rbl8 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp8 vld rbl8 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl8 rbl8 0 10.60f
ccrs8 rbl8 vld 0.20f
ccrb8 rbl8 bl9 1.28f
cbl8 bl8 0 11.5f
cblb8 blb8 0 11.5f
xlrbl7 0 rbl7 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp7 vld rbl7 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl7 rbl7 0 10.60f
ccrs7 rbl7 vld 0.20f
ccrb7 rbl7 bl8 1.28f
cbl7 bl7 0 11.5f
cblb7 blb7 0 11.5f
xlrbl6 0 rbl6 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp6 vld rbl6 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl6 rbl6 0 10.60f
ccrs6 rbl6 vld 0.20f
ccrb6 rbl6 bl7 1.28f
cbl6 bl6 0 11.5f
cblb6 blb6 0 11.5f
xlrbl5 0 rbl5 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp5 vld rbl5 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl5 rbl5 0 10.60f
ccrs5 rbl5 vld 0.20f
ccrb5 rbl5 bl6 1.28f
cbl5 bl5 0 11.5f
cblb5 blb5 0 11.5f
xlrbl4 0 rbl4 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp4 vld rbl4 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl4 rbl4 0 10.60f
ccrs4 rbl4 vld 0.20f
ccrb4 rbl4 bl5 1.28f
cbl4 bl4 0 11.5f
cblb4 blb4 0 11.5f
xlrbl3 0 rbl3 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp3 vld rbl3 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl3 rbl3 0 10.60f
ccrs3 rbl3 vld 0.20f
ccrb3 rbl3 bl4 1.28f
cbl3 bl3 0 11.5f
cblb3 blb3 0 11.5f
xlrbl2 0 rbl2 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp2 vld rbl2 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl2 rbl2 0 10.60f
ccrs2 rbl2 vld 0.20f
ccrb2 rbl2 bl3 1.28f
cbl2 bl2 0 11.5f
cblb2 blb2 0 11.5f
xlrbl1 0 rbl1 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp1 vld rbl1 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl1 rbl1 0 10.60f
ccrs1 rbl1 vld 0.20f
ccrb1 rbl1 bl2 1.28f
cbl1 bl1 0 11.5f
cblb1 blb1 0 11.5f
xlrbl0 0 rbl0 0 0 sg13_lv_nmos w=0.20u l=0.25u m=15
xlrbp0 vld rbl0 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl0 rbl0 0 10.60f
ccrs0 rbl0 vld 0.20f
ccrb0 rbl0 bl1 1.28f
cbl0 bl0 0 11.5f
cblb0 blb0 0 11.5f

* row 15: 16 real cells (tomxp_bitcell) on their own VDDA (vdda); their SBL at VDD, as the
* sense's RBL precharge holds an unselected column; at position 3 (columns 15, 11, 7, 3) they
* start at 0101, so that the writes of 1010 (600 ns) and 0101 (2600 ns) flip all four bits
xcell0 wl15 rwl15 rbl0 bl0 blb0 vld vdda 0 tomxp_bitcell
xcell1 wl15 rwl15 rbl1 bl1 blb1 vld vdda 0 tomxp_bitcell
xcell2 wl15 rwl15 rbl2 bl2 blb2 vld vdda 0 tomxp_bitcell
xcell3 wl15 rwl15 rbl3 bl3 blb3 vld vdda 0 tomxp_bitcell
xcell4 wl15 rwl15 rbl4 bl4 blb4 vld vdda 0 tomxp_bitcell
xcell5 wl15 rwl15 rbl5 bl5 blb5 vld vdda 0 tomxp_bitcell
xcell6 wl15 rwl15 rbl6 bl6 blb6 vld vdda 0 tomxp_bitcell
xcell7 wl15 rwl15 rbl7 bl7 blb7 vld vdda 0 tomxp_bitcell
xcell8 wl15 rwl15 rbl8 bl8 blb8 vld vdda 0 tomxp_bitcell
xcell9 wl15 rwl15 rbl9 bl9 blb9 vld vdda 0 tomxp_bitcell
xcell10 wl15 rwl15 rbl10 bl10 blb10 vld vdda 0 tomxp_bitcell
xcell11 wl15 rwl15 rbl11 bl11 blb11 vld vdda 0 tomxp_bitcell
xcell12 wl15 rwl15 rbl12 bl12 blb12 vld vdda 0 tomxp_bitcell
xcell13 wl15 rwl15 rbl13 bl13 blb13 vld vdda 0 tomxp_bitcell
xcell14 wl15 rwl15 rbl14 bl14 blb14 vld vdda 0 tomxp_bitcell
xcell15 wl15 rwl15 rbl15 bl15 blb15 vld vdda 0 tomxp_bitcell

.save v(vld) v(clk) v(ce) v(we) v(rdone) v(eval) v(sae) v(rwlen) v(wlen) v(rblen) v(rren) v(wen) v(xc.wer)
+ v(rpre) v(din3) v(din2) v(din1) v(din0) v(xc.open) v(xrow.xr10.sel)
+ v(wl15) v(wl14) v(wl13) v(wl12) v(wl11) v(wl10) v(wl9) v(wl8) v(wl7) v(wl6) v(wl5) v(wl4) v(wl3) v(wl2) v(wl1) v(wl0)
+ v(rwl15) v(rwl14) v(rwl13) v(rwl12) v(rwl11) v(rwl10) v(rwl9) v(rwl8) v(rwl7) v(rwl6) v(rwl5) v(rwl4) v(rwl3) v(rwl2) v(rwl1) v(rwl0)
+ v(rbl15) v(rbl14) v(rbl13) v(rbl12) v(rbl11) v(rbl10) v(rbl9) v(rbl8) v(rbl7) v(rbl6) v(rbl5) v(rbl4) v(rbl3) v(rbl2) v(rbl1) v(rbl0)
+ v(wsel3) v(wsel2) v(wsel1) v(wsel0) v(xc.m) v(xc.go) v(xc.rdlb)
+ v(xrow.xr0.sel) v(xrow.xr1.sel) v(xrow.xr2.sel) v(xrow.xr3.sel) v(xrow.xr4.sel) v(xrow.xr5.sel) v(xrow.xr6.sel) v(xrow.xr7.sel) v(xrow.xr8.sel) v(xrow.xr9.sel) v(xrow.xr11.sel) v(xrow.xr12.sel) v(xrow.xr13.sel) v(xrow.xr14.sel) v(xrow.xr15.sel)
+ i(vctl) i(vrow) i(vcol) i(vwd) i(vrep) i(vdda)
+ i(vpclk) i(vpce) i(vpwe) i(vpa5) i(vpa4) i(vpa3) i(vpa2) i(vpa1) i(vpa0) i(vpd3) i(vpd2) i(vpd1) i(vpd0)
.ic v(rsb)={vdd} v(xc.go)=0 v(xc.xgo.s1)={vdd} v(xc.rdl)=0 v(xc.rdlb)={vdd} v(xc.wer)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}

.control
set num_threads=1
tran 0.1n 3800n 0 0.5n uic
let vs = v(vld)[0]
let vh = vs/2
let vhi = 0.9*vs
let vlo = 0.1*vs
* cycle table: edge, CE, WE, row, position, data (the 13th edge closes the last window)
compose ce values 0 1 1 1 1 0 0 1 1 1 1 1 1 0 0
compose we values 0 0 1 0 0 0 0 0 1 0 1 0 1 0 0
compose row values 0 0 15 5 10 10 10 15 5 10 0 0 15 15 15
compose pos values 0 0 3 1 2 2 2 3 1 2 0 0 3 3 3
compose dat values 0 0 10 10 10 10 10 10 5 5 15 15 5 5 5
compose edge values 200e-9 400e-9 600e-9 800e-9 1000e-9 1200e-9 1400e-9 1600e-9 1800e-9 2000e-9 2200e-9 2400e-9 2600e-9 2800e-9 3000e-9 3200e-9
* the time at which each cycle's A, WE and D reach the pins (half a cycle before the edge; in the
* short-phase cycles 25 ns after the previous edge, 5 ns after CLK falls). The first window starts at
* 100 ns: the bench starts from .ic, and while the block settles from that start RBLEN may pulse once
* with EVAL, RWL and WL low (ctrl at sf, 0.57 V, 70 C, crossings: one such pulse), which moves no SBL
* and no cell; the pulses of the one-shot itself (RWLEN, SAE, WLEN) are counted from the first edge.
compose tin values 100e-9 299.5e-9 499.5e-9 699.5e-9 899.5e-9 1099.5e-9 1299.5e-9 1499.5e-9 1625.5e-9 1825.5e-9 2025.5e-9 2225.5e-9 2499.5e-9 2699.5e-9 2899.5e-9
let ncyc = 15
let errors = 0

* pulse counts: rising crossings of VDD/2 in each cycle's window
let nn = length(time) - 1
let nm = nn - 1
let t2 = time[1,$&nn]
let wr2 = v(xc.wer)[1,$&nn]
let dg = v(rwlen) gt vh
let rs = dg[1,$&nn] gt dg[0,$&nm]
let k = 0
while k lt ncyc
  let rd = (ce[k] eq 1) and (we[k] eq 0)
  let wr = (ce[k] eq 1) and (we[k] eq 1)
    let ta = edge[k]
    let tb = edge[k+1]
  let xc = ce[k]
  let wn = (t2 gt ta) * (t2 le tb)
  let cnt = floor(mean(rs*wn)*length(wn) + 0.5)
  if cnt ne xc
    let errors = errors + 1
    let ek = edge[k]*1e9
    echo "error: rwlen rose $&cnt times in the cycle of the edge at $&ek ns, expected $&xc"
  end
  let k = k + 1
end
let dg = v(sae) gt vh
let rs = dg[1,$&nn] gt dg[0,$&nm]
let k = 0
while k lt ncyc
  let rd = (ce[k] eq 1) and (we[k] eq 0)
  let wr = (ce[k] eq 1) and (we[k] eq 1)
    let ta = edge[k]
    let tb = edge[k+1]
  let xc = rd
  let wn = (t2 gt ta) * (t2 le tb)
  let cnt = floor(mean(rs*wn)*length(wn) + 0.5)
  if cnt ne xc
    let errors = errors + 1
    let ek = edge[k]*1e9
    echo "error: sae rose $&cnt times in the cycle of the edge at $&ek ns, expected $&xc"
  end
  let k = k + 1
end
let dg = v(wlen) gt vh
let rs = dg[1,$&nn] gt dg[0,$&nm]
let k = 0
while k lt ncyc
  let rd = (ce[k] eq 1) and (we[k] eq 0)
  let wr = (ce[k] eq 1) and (we[k] eq 1)
    let ta = edge[k]
    let tb = edge[k+1]
  let xc = wr
  let wn = (t2 gt ta) * (t2 le tb)
  let cnt = floor(mean(rs*wn)*length(wn) + 0.5)
  if cnt ne xc
    let errors = errors + 1
    let ek = edge[k]*1e9
    echo "error: wlen rose $&cnt times in the cycle of the edge at $&ek ns, expected $&xc"
  end
  let k = k + 1
end
let dg = v(rblen) gt vh
let rs = dg[1,$&nn] gt dg[0,$&nm]
let k = 0
while k lt ncyc
  let rd = (ce[k] eq 1) and (we[k] eq 0)
  let wr = (ce[k] eq 1) and (we[k] eq 1)
    let ta = tin[k]
    let tb = edge[k] + 3e-9
  let xc = rd
  let wp = we[k]
  if k gt 0
    let wp = we[k-1]
  end
  let stale = (we[k] ne wp) * (abs(wr2 - wp*2*vh) lt 0.2*vh)
  let wn = (t2 gt ta) * (t2 le tb) * (1 - stale)
  let cnt = floor(mean(rs*wn)*length(wn) + 0.5)
  if cnt ne xc
    let errors = errors + 1
    let ek = edge[k]*1e9
    echo "error: rblen rose $&cnt times in the cycle of the edge at $&ek ns, expected $&xc"
  end
  let k = k + 1
end
let dg = v(wen) gt vh
let rs = dg[1,$&nn] gt dg[0,$&nm]
let k = 0
while k lt ncyc
  let rd = (ce[k] eq 1) and (we[k] eq 0)
  let wr = (ce[k] eq 1) and (we[k] eq 1)
    let ta = tin[k]
    let tb = edge[k] + 3e-9
  let xc = wr
  let wp = we[k]
  if k gt 0
    let wp = we[k-1]
  end
  let stale = (we[k] ne wp) * (abs(wr2 - wp*2*vh) lt 0.2*vh)
  let wn = (t2 gt ta) * (t2 le tb) * (1 - stale)
  let cnt = floor(mean(rs*wn)*length(wn) + 0.5)
  if cnt ne xc
    let errors = errors + 1
    let ek = edge[k]*1e9
    echo "error: wen rose $&cnt times in the cycle of the edge at $&ek ns, expected $&xc"
  end
  let k = k + 1
end

* lines and data at RDONE's rise; order of the falling edges
let t_sae_eval_min_ns = 1e3
let t_eval_rwl_min_ns = 1e3
let t_eval_rbl_min_ns = 1e3
let t_wl_wsel_min_ns = 1e3
let t_clk_eval_max_ns = 0
let t_clk_rwl_max_ns = 0
let t_rdone_sae_max_ns = 0
let k = 0
while k lt ncyc
  if ce[k] eq 1
    let ta = edge[k] - 10e-9
    let tb = edge[k+1] - 10e-9
    let xr = row[k]
    let xp = pos[k]
    let wr = we[k]
    meas tran tck when v(clk)=$&vh rise=1 from=$&ta to=$&tb
    meas tran trd when v(rdone)=$&vh rise=1 from=$&ta to=$&tb
    meas tran tev when v(eval)=$&vh rise=1 from=$&ta to=$&tb
    meas tran tef when v(eval)=$&vh fall=1 from=$&ta to=$&tb
    meas tran trw when v(rwl$&xr)=$&vh rise=1 from=$&ta to=$&tb
    meas tran trwf when v(rwl$&xr)=$&vh fall=1 from=$&ta to=$&tb
    let x = (tev - tck)*1e9
    let t_clk_eval_max_ns = max(t_clk_eval_max_ns, x)
    let x = (trw - tck)*1e9
    let t_clk_rwl_max_ns = max(t_clk_rwl_max_ns, x)
    let x = (trwf - tef)*1e9
    let t_eval_rwl_min_ns = min(t_eval_rwl_min_ns, x)
    let ii = 0
    while ii lt 16
      let jj = ii - 4*floor(ii/4)
      let bb = floor(ii/4)
      meas tran vx find v(rwl$&ii) at=$&trd
      let hi = (ii eq xr)
      if (hi and (vx lt vhi)) or ((not hi) and (vx gt vlo))
        let errors = errors + 1
        echo "error: rwl$&ii is $&vx V at RDONE, cycle $&k"
      end
      meas tran vx find v(wl$&ii) at=$&trd
      let hi = (ii eq xr) and wr
      if (hi and (vx lt vhi)) or ((not hi) and (vx gt vlo))
        let errors = errors + 1
        echo "error: wl$&ii is $&vx V at RDONE, cycle $&k"
      end
      meas tran vx find v(rbl$&ii) at=$&trd
      let hi = (jj eq xp) and (not wr)
      if (hi and (vx lt vhi)) or ((not hi) and (vx gt vlo))
        let errors = errors + 1
        echo "error: rbl$&ii is $&vx V at RDONE, cycle $&k"
      end
      let ii = ii + 1
    end
    let jj = 0
    while jj lt 4
      meas tran vx find v(wsel$&jj) at=$&trd
      let hi = (jj eq xp) and wr
      if (hi and (vx lt vhi)) or ((not hi) and (vx gt vlo))
        let errors = errors + 1
        echo "error: wsel$&jj is $&vx V at RDONE, cycle $&k"
      end
      let bit = floor(dat[k]/2^jj) - 2*floor(dat[k]/2^(jj+1))
      meas tran vx find v(din$&jj) at=$&trd
      if wr and (((bit eq 1) and (vx lt vhi)) or ((bit eq 0) and (vx gt vlo)))
        let errors = errors + 1
        echo "error: din$&jj is $&vx V at RDONE, cycle $&k"
      end
      let jj = jj + 1
    end
    meas tran vx find v(rpre) at=$&trd
    if vx lt vhi
      let errors = errors + 1
      echo "error: rpre is $&vx V at RDONE, cycle $&k"
    end
    if wr
      meas tran twlf when v(wl$&xr)=$&vh fall=1 from=$&ta to=$&tb
      meas tran twsf when v(wsel$&xp)=$&vh fall=1 from=$&ta to=$&tb
      let x = (twsf - twlf)*1e9
      let t_wl_wsel_min_ns = min(t_wl_wsel_min_ns, x)
    else
      let xc = 12 + xp
      meas tran tsa when v(sae)=$&vh rise=1 from=$&ta to=$&tb
      meas tran tsf when v(sae)=$&vh fall=1 from=$&ta to=$&tb
      meas tran trbf when v(rbl$&xc)=$&vh fall=1 from=$&ta to=$&tb
      let x = (tsa - trd)*1e9
      let t_rdone_sae_max_ns = max(t_rdone_sae_max_ns, x)
      let x = (tef - tsf)*1e9
      let t_sae_eval_min_ns = min(t_sae_eval_min_ns, x)
      let x = (trbf - tef)*1e9
      let t_eval_rbl_min_ns = min(t_eval_rbl_min_ns, x)
    end
  end
  let k = k + 1
end
if t_sae_eval_min_ns le 0
  let errors = errors + 1
  echo "error: EVAL fell before SAE"
end
if t_eval_rwl_min_ns le 0
  let errors = errors + 1
  echo "error: RWL fell before EVAL"
end
if t_eval_rbl_min_ns le 0
  let errors = errors + 1
  echo "error: RBL fell before EVAL"
end
if t_wl_wsel_min_ns le 0
  let errors = errors + 1
  echo "error: the write drivers released BL before WL fell"
end

* the read of 42 after 21 (edge 1000 ns: every address bit changes): timing from the CLK pin
meas tran tck when v(clk)=$&vh rise=1 from=990n to=1010n
meas tran tev when v(eval)=$&vh rise=1 from=1000n to=1100n
meas tran trwe when v(rwlen)=$&vh rise=1 from=1000n to=1100n
meas tran trw when v(rwl10)=$&vh rise=1 from=1000n to=1100n
meas tran trd when v(rdone)=$&vh rise=1 from=1000n to=1200n
meas tran tsa when v(sae)=$&vh rise=1 from=1000n to=1200n
meas tran tsf when v(sae)=$&vh fall=1 from=1000n to=1200n
let t_clk_eval_ns = (tev - tck)*1e9
let t_clk_rwlen_ns = (trwe - tck)*1e9
let t_clk_rwl_ns = (trw - tck)*1e9
let t_rdone_sae_ns = (tsa - trd)*1e9
let t_eval_rdone_ns = (trd - tev)*1e9
let sae_pulse_ns = (tsf - tsa)*1e9
* low phase before that edge: CLK falls at 900 ns, the inputs change with it; the latches open when
* CLK has fallen and the cycle of 800 ns has ended (OPEN), then the row select and the lines settle
meas tran tcf when v(clk)=$&vh fall=1 from=890n to=910n
meas tran top when v(xc.open)=$&vh rise=1 from=890n to=1000n
meas tran tsel when v(xrow.xr10.sel)=$&vh rise=1 from=890n to=1000n
meas tran trb when v(rbl14)=$&vh rise=1 from=890n to=1000n
meas tran trr when v(rpre)=$&vh rise=1 from=890n to=1000n
let t_fall_open_ns = (top - tcf)*1e9
let t_open_sel_ns = (tsel - top)*1e9
let t_open_rbl_ns = (trb - top)*1e9
let t_open_rpre_ns = (trr - top)*1e9
* the write of 63 (edge 600 ns): WL pulse, ended by the replica
meas tran twr when v(wl15)=$&vh rise=1 from=600n to=700n
meas tran twf when v(wl15)=$&vh fall=1 from=600n to=800n
let wl_pulse_ns = (twf - twr)*1e9
* the write's end for the model: RDONE to WL falling
meas tran trdw when v(rdone)=$&vh rise=1 from=600n to=800n
let t_rdone_wlf_ns = (twf - trdw)*1e9
* with a 20 ns CLK high phase (write of 21 at 1800 ns, read of 42 at 2000 ns)
meas tran twr when v(wl5)=$&vh rise=1 from=1800n to=1900n
meas tran twf when v(wl5)=$&vh fall=1 from=1800n to=2000n
let short_wl_pulse_ns = (twf - twr)*1e9
meas tran tck when v(clk)=$&vh rise=1 from=1990n to=2010n
meas tran tsa when v(sae)=$&vh rise=1 from=2000n to=2200n
let t_short_sae_ns = (tsa - tck)*1e9
meas tran trb when v(rbl14)=$&vh rise=1 from=1800n to=2000n
let t_short_rbl_setup_ns = (tck - trb)*1e9

* the cycle's end (review finding E1), in the two cycles with a 20 ns CLK high phase, where CLK is
* low before the cycle ends: the read of 63 (1600 ns; the inputs of the write of 21 arrive at
* 1625.5 ns) and the write of 21 (1800 ns; the read of 42's, every address bit changing, at 1825.5
* ns). The control is idle when RDONE has fallen, RDLB has risen, GO has fallen, M is set again and the
* latches are open (OPEN); the row selects (SEL, after the predecode), RBL0-15, RPRE, WSEL0-3 and
* DIN0-3 have then settled when each is within 10 % of VDD of the rail that it holds before the next
* edge (its last crossing of 0.1 or 0.9 VDD after OPEN; a line that never leaves its band has settled
* at OPEN). t_rdone_end_ns: RDONE's rise to the later of the two, the worse cycle. A node off its band
* 1 ns before the next edge counts an error.
set settle_nodes = ( xrow.xr0.sel xrow.xr1.sel xrow.xr2.sel xrow.xr3.sel xrow.xr4.sel xrow.xr5.sel xrow.xr6.sel xrow.xr7.sel xrow.xr8.sel xrow.xr9.sel xrow.xr10.sel xrow.xr11.sel xrow.xr12.sel xrow.xr13.sel xrow.xr14.sel xrow.xr15.sel rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rpre wsel0 wsel1 wsel2 wsel3 din0 din1 din2 din3 )
let t_rdone_end_ns = 0
let t_rdone_idle_ns = 0
let t_open_settle_ns = 0
let n_settle_nodes = 0
* cycle of 1600 ns
meas tran tcr when v(clk)=$&vh rise=1 from=1590n to=1610n
meas tran trd when v(rdone)=$&vh rise=1 from=1600n to=1799n
meas tran trdf when v(rdone)=$&vh fall=1 from=$&trd to=1799n
meas tran trlb when v(xc.rdlb)=$&vh rise=1 from=$&trd to=1799n
meas tran tgof when v(xc.go)=$&vh fall=1 from=1600n to=1799n
meas tran tmr when v(xc.m)=$&vh rise=1 from=$&trd to=1799n
meas tran top when v(xc.open)=$&vh rise=1 from=$&trd to=1799n
let tid = max(max(max(trdf, trlb), max(tgof, tmr)), top)
let win = (time ge top) * (time le 1799e-9)
let tset = top
foreach nd $settle_nodes
  let n_settle_nodes = n_settle_nodes + 1
  meas tran vf find v($nd) at=1799n
  let rail = vs*(vf gt vh)
  if abs(vf - rail) gt vlo
    let errors = errors + 1
    echo "error: $nd is $&vf V 1 ns before the edge after 1600 ns"
  end
  let tl = vecmax((abs(v($nd) - rail) gt vlo)*win*time)
  let tset = max(tset, tl)
end
let tend = max(tid, tset)
let x = (tend - trd)*1e9
echo "t_rdone_end_1600_ns = $&x"
let xi = (tid - trd)*1e9
echo "t_rdone_idle_1600_ns = $&xi"
let xs = (tset - top)*1e9
echo "t_open_settle_1600_ns = $&xs"
let t_rdone_end_ns = max(t_rdone_end_ns, x)
let x = (tid - trd)*1e9
let t_rdone_idle_ns = max(t_rdone_idle_ns, x)
let x = (tset - top)*1e9
let t_open_settle_ns = max(t_open_settle_ns, x)
let x = (tend - tcr)*1e9
echo "t_clk_end_1600_ns = $&x"
* cycle of 1800 ns
meas tran tcr when v(clk)=$&vh rise=1 from=1790n to=1810n
meas tran trd when v(rdone)=$&vh rise=1 from=1800n to=1999n
meas tran trdf when v(rdone)=$&vh fall=1 from=$&trd to=1999n
meas tran trlb when v(xc.rdlb)=$&vh rise=1 from=$&trd to=1999n
meas tran tgof when v(xc.go)=$&vh fall=1 from=1800n to=1999n
meas tran tmr when v(xc.m)=$&vh rise=1 from=$&trd to=1999n
meas tran top when v(xc.open)=$&vh rise=1 from=$&trd to=1999n
let tid = max(max(max(trdf, trlb), max(tgof, tmr)), top)
let win = (time ge top) * (time le 1999e-9)
let tset = top
foreach nd $settle_nodes
  let n_settle_nodes = n_settle_nodes + 1
  meas tran vf find v($nd) at=1999n
  let rail = vs*(vf gt vh)
  if abs(vf - rail) gt vlo
    let errors = errors + 1
    echo "error: $nd is $&vf V 1 ns before the edge after 1800 ns"
  end
  let tl = vecmax((abs(v($nd) - rail) gt vlo)*win*time)
  let tset = max(tset, tl)
end
let tend = max(tid, tset)
let x = (tend - trd)*1e9
echo "t_rdone_end_1800_ns = $&x"
let xi = (tid - trd)*1e9
echo "t_rdone_idle_1800_ns = $&xi"
let xs = (tset - top)*1e9
echo "t_open_settle_1800_ns = $&xs"
let t_rdone_end_ns = max(t_rdone_end_ns, x)
let x = (tid - trd)*1e9
let t_rdone_idle_ns = max(t_rdone_idle_ns, x)
let x = (tset - top)*1e9
let t_open_settle_ns = max(t_open_settle_ns, x)
let x = (tend - tcr)*1e9
echo "t_clk_end_1800_ns = $&x"

* energy (fJ) by block (each on its own supply; pins: VDD times the charge that the driving gates
* deliver into the pins). A cycle's window runs from the input change before its edge to the next
* one; an operation is its window plus the CE = 0 window after it, less a quiet CE = 0 window (a CE = 0
* cycle after a CE = 0 cycle), so that a cycle that ends past its window is counted whole:
*   read of 42 after 21 (every address bit changes): 900-1100 + 1100-1300 - 1300-1500 ns;
*   write of 0101 over 1010 at 63 after a read of 0 (every address bit changes, four cells flip):
*   2500-2700 + 2700-2900 - 2900-3100 ns;
*   e_idle_periph_fj: the quiet window 1300-1500 ns, control, decoders, drivers and pins.
* rep: the replica stand-in (its precharge, sense inverter and RDONE pair), which stands for the sense
* block in a write. row: the 16 real cells of row 15 (VDDA), which the write of 63 writes.
let p_ctrl = -i(vctl)*vs
let p_rowdec = -i(vrow)*vs
let p_coldec = -i(vcol)*vs
let p_wdrv = -i(vwd)*vs
let p_rep = -i(vrep)*vs
let p_row = -i(vdda)*vs
let p_pins = vs*((i(vpclk) gt 0)*i(vpclk) + (i(vpce) gt 0)*i(vpce) + (i(vpwe) gt 0)*i(vpwe) + (i(vpa5) gt 0)*i(vpa5) + (i(vpa4) gt 0)*i(vpa4) + (i(vpa3) gt 0)*i(vpa3) + (i(vpa2) gt 0)*i(vpa2) + (i(vpa1) gt 0)*i(vpa1) + (i(vpa0) gt 0)*i(vpa0) + (i(vpd3) gt 0)*i(vpd3) + (i(vpd2) gt 0)*i(vpd2) + (i(vpd1) gt 0)*i(vpd1) + (i(vpd0) gt 0)*i(vpd0))
meas tran qa integ p_ctrl from=900n to=1100n
meas tran qb integ p_ctrl from=1100n to=1300n
meas tran qq integ p_ctrl from=1300n to=1500n
let e_rd_ctrl_fj = (qa + qb - qq)*1e15
let e_idle_ctrl_fj = qq*1e15
meas tran qa integ p_ctrl from=2500n to=2700n
meas tran qb integ p_ctrl from=2700n to=2900n
meas tran qq integ p_ctrl from=2900n to=3100n
let e_wr_ctrl_fj = (qa + qb - qq)*1e15
meas tran qa integ p_rowdec from=900n to=1100n
meas tran qb integ p_rowdec from=1100n to=1300n
meas tran qq integ p_rowdec from=1300n to=1500n
let e_rd_rowdec_fj = (qa + qb - qq)*1e15
let e_idle_rowdec_fj = qq*1e15
meas tran qa integ p_rowdec from=2500n to=2700n
meas tran qb integ p_rowdec from=2700n to=2900n
meas tran qq integ p_rowdec from=2900n to=3100n
let e_wr_rowdec_fj = (qa + qb - qq)*1e15
meas tran qa integ p_coldec from=900n to=1100n
meas tran qb integ p_coldec from=1100n to=1300n
meas tran qq integ p_coldec from=1300n to=1500n
let e_rd_coldec_fj = (qa + qb - qq)*1e15
let e_idle_coldec_fj = qq*1e15
meas tran qa integ p_coldec from=2500n to=2700n
meas tran qb integ p_coldec from=2700n to=2900n
meas tran qq integ p_coldec from=2900n to=3100n
let e_wr_coldec_fj = (qa + qb - qq)*1e15
meas tran qa integ p_wdrv from=900n to=1100n
meas tran qb integ p_wdrv from=1100n to=1300n
meas tran qq integ p_wdrv from=1300n to=1500n
let e_rd_wdrv_fj = (qa + qb - qq)*1e15
let e_idle_wdrv_fj = qq*1e15
meas tran qa integ p_wdrv from=2500n to=2700n
meas tran qb integ p_wdrv from=2700n to=2900n
meas tran qq integ p_wdrv from=2900n to=3100n
let e_wr_wdrv_fj = (qa + qb - qq)*1e15
meas tran qa integ p_pins from=900n to=1100n
meas tran qb integ p_pins from=1100n to=1300n
meas tran qq integ p_pins from=1300n to=1500n
let e_rd_pins_fj = (qa + qb - qq)*1e15
let e_idle_pins_fj = qq*1e15
meas tran qa integ p_pins from=2500n to=2700n
meas tran qb integ p_pins from=2700n to=2900n
meas tran qq integ p_pins from=2900n to=3100n
let e_wr_pins_fj = (qa + qb - qq)*1e15
meas tran qa integ p_rep from=900n to=1100n
meas tran qb integ p_rep from=1100n to=1300n
meas tran qq integ p_rep from=1300n to=1500n
let e_rd_rep_fj = (qa + qb - qq)*1e15
let e_idle_rep_fj = qq*1e15
meas tran qa integ p_rep from=2500n to=2700n
meas tran qb integ p_rep from=2700n to=2900n
meas tran qq integ p_rep from=2900n to=3100n
let e_wr_rep_fj = (qa + qb - qq)*1e15
meas tran qa integ p_row from=900n to=1100n
meas tran qb integ p_row from=1100n to=1300n
meas tran qq integ p_row from=1300n to=1500n
let e_rd_row_fj = (qa + qb - qq)*1e15
let e_idle_row_fj = qq*1e15
meas tran qa integ p_row from=2500n to=2700n
meas tran qb integ p_row from=2700n to=2900n
meas tran qq integ p_row from=2900n to=3100n
let e_wr_row_fj = (qa + qb - qq)*1e15
let e_idle_periph_fj = e_idle_ctrl_fj + e_idle_rowdec_fj + e_idle_coldec_fj + e_idle_wdrv_fj + e_idle_pins_fj
* standby: CE = 0 and CLK low from 3100 ns; the mean over 3400-3800 ns of the control, decoders and
* drivers (i_leak_periph_na) and of row 15's cells (i_leak_row_na)
let i_per = -(i(vctl) + i(vrow) + i(vcol) + i(vwd))
meas tran ilp avg i_per from=3400n to=3800n
meas tran ilr avg i(vdda) from=3400n to=3800n
let i_leak_periph_na = ilp*1e9
let i_leak_row_na = -ilr*1e9
let ic = -i(vctl)
meas tran i_idle avg ic from=1310n to=1390n
let i_idle_ctrl_na = i_idle*1e9

echo "t_clk_eval_ns = $&t_clk_eval_ns"
echo "t_clk_rwlen_ns = $&t_clk_rwlen_ns"
echo "t_clk_rwl_ns = $&t_clk_rwl_ns"
echo "t_rdone_sae_ns = $&t_rdone_sae_ns"
echo "t_eval_rdone_ns = $&t_eval_rdone_ns"
echo "sae_pulse_ns = $&sae_pulse_ns"
echo "t_rdone_end_ns = $&t_rdone_end_ns"
echo "t_rdone_wlf_ns = $&t_rdone_wlf_ns"
echo "t_clk_eval_max_ns = $&t_clk_eval_max_ns"
echo "t_clk_rwl_max_ns = $&t_clk_rwl_max_ns"
echo "t_rdone_sae_max_ns = $&t_rdone_sae_max_ns"
echo "t_sae_eval_min_ns = $&t_sae_eval_min_ns"
echo "t_eval_rwl_min_ns = $&t_eval_rwl_min_ns"
echo "t_eval_rbl_min_ns = $&t_eval_rbl_min_ns"
echo "t_wl_wsel_min_ns = $&t_wl_wsel_min_ns"
echo "t_fall_open_ns = $&t_fall_open_ns"
echo "t_open_sel_ns = $&t_open_sel_ns"
echo "t_open_rbl_ns = $&t_open_rbl_ns"
echo "t_open_rpre_ns = $&t_open_rpre_ns"
echo "t_short_rbl_setup_ns = $&t_short_rbl_setup_ns"
echo "wl_pulse_ns = $&wl_pulse_ns"
echo "short_wl_pulse_ns = $&short_wl_pulse_ns"
echo "t_short_sae_ns = $&t_short_sae_ns"
echo "e_rd_ctrl_fj = $&e_rd_ctrl_fj"
echo "e_rd_rowdec_fj = $&e_rd_rowdec_fj"
echo "e_rd_coldec_fj = $&e_rd_coldec_fj"
echo "e_rd_wdrv_fj = $&e_rd_wdrv_fj"
echo "e_rd_pins_fj = $&e_rd_pins_fj"
echo "e_rd_rep_fj = $&e_rd_rep_fj"
echo "e_rd_row_fj = $&e_rd_row_fj"
echo "e_wr_ctrl_fj = $&e_wr_ctrl_fj"
echo "e_wr_rowdec_fj = $&e_wr_rowdec_fj"
echo "e_wr_coldec_fj = $&e_wr_coldec_fj"
echo "e_wr_wdrv_fj = $&e_wr_wdrv_fj"
echo "e_wr_pins_fj = $&e_wr_pins_fj"
echo "e_wr_rep_fj = $&e_wr_rep_fj"
echo "e_wr_row_fj = $&e_wr_row_fj"
echo "e_idle_periph_fj = $&e_idle_periph_fj"
echo "i_leak_periph_na = $&i_leak_periph_na"
echo "i_leak_row_na = $&i_leak_row_na"
echo "i_idle_ctrl_na = $&i_idle_ctrl_na"
echo "t_rdone_idle_ns = $&t_rdone_idle_ns"
echo "t_open_settle_ns = $&t_open_settle_ns"
echo "n_settle_nodes = $&n_settle_nodes"
echo "errors = $&errors"
.endc
.end
