tomxp ctrl bench: the control with the row and column decoders and write drivers, lumped line loads
* Plain ngspice deck; signoff supplies the models, the corner's temperature and {vdd}.
* The control has its own supply (vctl), so its energy per read is taken alone; the decoders and
* drivers share vdec; the loads' rails are vld. Every input pin is driven from its ideal source
* through an sg13_lv inverter pair (tb_buf, on vdrv), as the macro benches drive them.
* Cycles at 5 MHz (edges at 200, 400, ... 2400 ns), address A = 4 x row + position:
*   200 CE = 0 | 400 read 0 | 600 write 63, D = 1010 | 800 read 21 | 1000 read 42 | 1200, 1400 CE = 0 |
*   1600 read 63 | 1800 write 21, D = 0101 | 2000 read 42 | 2200 write 0, D = 1111 | 2400 read 0.
* Inputs change half a cycle before each edge, except that from 1600 to 2200 CLK is high for 20 ns
* only and A, WE and D change 5 ns after CLK falls, while the cycle may still be running
* (review of the changed plan). The replica is stood in for by one replica read stack (below).
* Line loads: the read-stack gates (RWL and RBL devices 0.20/0.25, as the bitcell has them), access
* gates (0.40/0.13) and precharge gates (sense, p 0.40/0.13 on RBL and RPRE, p 0.15/0.13 on EVAL) as
* devices, so that they follow the corner; SAE carries the four output latches' set and reset nMOS
* (0.60 and 0.40 at L = 0.18). Wire and coupling per line from the drawn array's extraction (the
* wire-load file, cells/tomxp_wireload.sp): RWL 16.5 fF and its pair neighbour's 2.3 fF to ground,
* 4.85 fF to its WL; WL 15.0 fF and its pair neighbour's 8.5 fF to ground; RBL 10.6 to 11.8 fF, 0.2 fF
* to its SBL (at VDD here) and 1.28 fF to the next column's BL.
* errors counts: for each cycle, RWLEN, SAE and WLEN pulses that rise between its edge and the next
* (1, 1 and 0 for a read; 1, 0 and 1 for a write; none for CE = 0), RBLEN and WEN pulses that rise
* after the cycle's inputs reach the pins up to its edge (1 for a read, resp. a write; none else),
* every RWL, WL,
* RBL, WSEL and RPRE line and the DIN bits at RDONE's rise against the cycle's address and data, and
* EVAL falling before SAE falls or after RWL or RBL fall. The input latches are open through the low
* phase once the cycle has ended, so where the inputs change after CLK falls (the short-phase cycles)
* an enable may pulse on the previous cycle's WE until the new one arrives (ff_hot: RBLEN after a read,
* WEN after a write, a few ns). No WL, RWL, EVAL or SAE moves in the low phase, so such a pulse only
* costs energy; it is not counted, and the lines are judged at RDONE.
* The transient starts from .ic (uic) with the same control nodes that the macro benches set, so
* that the block is shown to reach idle from that start. e_read_ctrl_fj is the control's VDD over the
* read of 42 after 21 (every address bit changes), from the input change before its edge to the next
* one (900 to 1100 ns); e_write_ctrl_fj the write of 63 (500 to 700 ns), e_idle_ctrl_fj a CE = 0
* cycle (1300 to 1500 ns). For the model (benches/model.py): t_rdone_end_ns, RDONE to the read
* column's RBL falling in the read of 42 (the cycle's end); t_rdone_wlf_ns, RDONE to WL falling in the
* write of 63.
.option method=gear reltol=1e-4
.include ../cells/tomxp_ctrl.sp
.include ../cells/tomxp_rowdec.sp
.include ../cells/tomxp_coldec.sp
.include ../cells/tomxp_wdrv.sp

vctl vctl 0 {vdd}
vdec vdec 0 {vdd}
vdrv vdrv 0 {vdd}
vld  vld  0 {vdd}

.subckt tb_buf A Y VDD VSS
xp1 m A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xn1 m A VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xp2 Y m VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xn2 Y m VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tb_buf

* pins
vsclk clk_s 0 pwl(0 0 199.5n 0 200.5n {vdd} 299.5n {vdd} 300.5n 0 399.5n 0 400.5n {vdd} 499.5n {vdd} 500.5n 0 599.5n 0 600.5n {vdd} 699.5n {vdd} 700.5n 0 799.5n 0 800.5n {vdd} 899.5n {vdd} 900.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0 1199.5n 0 1200.5n {vdd} 1299.5n {vdd} 1300.5n 0 1399.5n 0 1400.5n {vdd} 1499.5n {vdd} 1500.5n 0 1599.5n 0 1600.5n {vdd} 1619.5n {vdd} 1620.5n 0 1799.5n 0 1800.5n {vdd} 1819.5n {vdd} 1820.5n 0 1999.5n 0 2000.5n {vdd} 2019.5n {vdd} 2020.5n 0 2199.5n 0 2200.5n {vdd} 2219.5n {vdd} 2220.5n 0 2399.5n 0 2400.5n {vdd} 2499.5n {vdd} 2500.5n 0)
xbclk clk_s clk vdrv 0 tb_buf
vsce ce_s 0 pwl(0 0 299.5n 0 300.5n {vdd} 1099.5n {vdd} 1100.5n 0 1499.5n 0 1500.5n {vdd})
xbce ce_s ce vdrv 0 tb_buf
vswe we_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 1624.5n 0 1625.5n {vdd} 1824.5n {vdd} 1825.5n 0 2024.5n 0 2025.5n {vdd} 2224.5n {vdd} 2225.5n 0)
xbwe we_s we vdrv 0 tb_buf
vsa5 a5_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 1624.5n {vdd} 1625.5n 0 1824.5n 0 1825.5n {vdd} 2024.5n {vdd} 2025.5n 0)
xba5 a5_s a5 vdrv 0 tb_buf
vsa4 a4_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 899.5n {vdd} 900.5n 0 1499.5n 0 1500.5n {vdd} 1824.5n {vdd} 1825.5n 0)
xba4 a4_s a4 vdrv 0 tb_buf
vsa3 a3_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 1624.5n {vdd} 1625.5n 0 1824.5n 0 1825.5n {vdd} 2024.5n {vdd} 2025.5n 0)
xba3 a3_s a3 vdrv 0 tb_buf
vsa2 a2_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 899.5n {vdd} 900.5n 0 1499.5n 0 1500.5n {vdd} 1824.5n {vdd} 1825.5n 0)
xba2 a2_s a2 vdrv 0 tb_buf
vsa1 a1_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 1624.5n {vdd} 1625.5n 0 1824.5n 0 1825.5n {vdd} 2024.5n {vdd} 2025.5n 0)
xba1 a1_s a1 vdrv 0 tb_buf
vsa0 a0_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 899.5n {vdd} 900.5n 0 1499.5n 0 1500.5n {vdd} 1824.5n {vdd} 1825.5n 0)
xba0 a0_s a0 vdrv 0 tb_buf
vsd3 d3_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 1624.5n {vdd} 1625.5n 0 2024.5n 0 2025.5n {vdd})
xbd3 d3_s d3 vdrv 0 tb_buf
vsd2 d2_s 0 pwl(0 0 1624.5n 0 1625.5n {vdd})
xbd2 d2_s d2 vdrv 0 tb_buf
vsd1 d1_s 0 pwl(0 0 499.5n 0 500.5n {vdd} 1624.5n {vdd} 1625.5n 0 2024.5n 0 2025.5n {vdd})
xbd1 d1_s d1 vdrv 0 tb_buf
vsd0 d0_s 0 pwl(0 0 1624.5n 0 1625.5n {vdd})
xbd0 d0_s d0 vdrv 0 tb_buf

* the blocks
xc clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 rdone
+ ra3 ra2 ra1 ra0 ca1 ca0 din3 din2 din1 din0 rwlen wlen rblen rren wen eval sae vctl 0 tomxp_ctrl
xrow ra3 ra2 ra1 ra0 wlen rwlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdec 0 tomxp_rowdec
xcol ca1 ca0 rblen rren wen
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 rpre wsel3 wsel2 wsel1 wsel0 vdec 0 tomxp_coldec
xwd din3 din2 din1 din0 wsel3 wsel2 wsel1 wsel0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 vdec 0 tomxp_wdrv

* replica stand-in: a replica cell's read stack (nMOS 0.20/0.25, 0.20/0.25 and 0.30/0.25, as the
* replica cell has them; the column device held on, as the top holds the array's RRBL, then EVAL and
* VDD) discharges 30 fF once EVAL rises; a pMOS gated by
* RPRE restores it once RPRE falls, as the replica column's precharge does; then a sense inverter and
* the sense's RDONE inverter pair. Its delay follows the corner as the replica's does (EVAL to RDONE
* printed as t_eval_rdone_ns; the access budget gives 22 ns at ss_cold).
xrpp rsb rpre vld vld sg13_lv_pmos w=0.40u l=0.13u
xrs1 rsb vld rx 0 sg13_lv_nmos w=0.20u l=0.25u
xrs2 rx eval ry 0 sg13_lv_nmos w=0.20u l=0.25u
xrs3 ry vld 0 0 sg13_lv_nmos w=0.30u l=0.25u
crs rsb 0 30f
xr0 rsb rso vld 0 tomxp_ctrl_inv
xr1 rso rdb vld 0 tomxp_ctrl_inv
xr2 rdb rdone vld 0 tomxp_ctrl_inv wp=1.20u wn=0.30u

* loads of EVAL, SAE and RPRE (the replica precharge's gate; its wire is in the column decoder)
xlev vld eval vld vld sg13_lv_pmos w=0.15u l=0.13u m=17
cwev eval 0 5f
xlss 0 sae 0 0 sg13_lv_nmos w=0.60u l=0.18u m=4
xlsr 0 sae 0 0 sg13_lv_nmos w=0.40u l=0.18u m=4
cwsa sae 0 3f
xlrp vld rpre vld vld sg13_lv_pmos w=0.40u l=0.13u
* row and column lines
xlrwl15 0 rwl15 0 0 sg13_lv_nmos w=0.20u l=0.25u m=17
cwrwl15 rwl15 0 18.79f
ccw15 rwl15 wl15 4.85f
xlwl15 0 wl15 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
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
xlrbl15 0 rbl15 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp15 vld rbl15 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl15 rbl15 0 11.84f
ccrs15 rbl15 vld 0.20f
cbl15 bl15 0 12f
cblb15 blb15 0 12f
xlrbl14 0 rbl14 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp14 vld rbl14 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl14 rbl14 0 10.60f
ccrs14 rbl14 vld 0.20f
ccrb14 rbl14 bl15 1.28f
cbl14 bl14 0 12f
cblb14 blb14 0 12f
xlrbl13 0 rbl13 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp13 vld rbl13 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl13 rbl13 0 10.60f
ccrs13 rbl13 vld 0.20f
ccrb13 rbl13 bl14 1.28f
cbl13 bl13 0 12f
cblb13 blb13 0 12f
xlrbl12 0 rbl12 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp12 vld rbl12 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl12 rbl12 0 10.60f
ccrs12 rbl12 vld 0.20f
ccrb12 rbl12 bl13 1.28f
cbl12 bl12 0 12f
cblb12 blb12 0 12f
xlrbl11 0 rbl11 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp11 vld rbl11 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl11 rbl11 0 10.60f
ccrs11 rbl11 vld 0.20f
ccrb11 rbl11 bl12 1.28f
cbl11 bl11 0 12f
cblb11 blb11 0 12f
xlrbl10 0 rbl10 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp10 vld rbl10 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl10 rbl10 0 10.60f
ccrs10 rbl10 vld 0.20f
ccrb10 rbl10 bl11 1.28f
cbl10 bl10 0 12f
cblb10 blb10 0 12f
xlrbl9 0 rbl9 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp9 vld rbl9 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl9 rbl9 0 10.60f
ccrs9 rbl9 vld 0.20f
ccrb9 rbl9 bl10 1.28f
cbl9 bl9 0 12f
cblb9 blb9 0 12f
xlrbl8 0 rbl8 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp8 vld rbl8 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl8 rbl8 0 10.60f
ccrs8 rbl8 vld 0.20f
ccrb8 rbl8 bl9 1.28f
cbl8 bl8 0 12f
cblb8 blb8 0 12f
xlrbl7 0 rbl7 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp7 vld rbl7 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl7 rbl7 0 10.60f
ccrs7 rbl7 vld 0.20f
ccrb7 rbl7 bl8 1.28f
cbl7 bl7 0 12f
cblb7 blb7 0 12f
xlrbl6 0 rbl6 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp6 vld rbl6 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl6 rbl6 0 10.60f
ccrs6 rbl6 vld 0.20f
ccrb6 rbl6 bl7 1.28f
cbl6 bl6 0 12f
cblb6 blb6 0 12f
xlrbl5 0 rbl5 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp5 vld rbl5 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl5 rbl5 0 10.60f
ccrs5 rbl5 vld 0.20f
ccrb5 rbl5 bl6 1.28f
cbl5 bl5 0 12f
cblb5 blb5 0 12f
xlrbl4 0 rbl4 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp4 vld rbl4 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl4 rbl4 0 10.60f
ccrs4 rbl4 vld 0.20f
ccrb4 rbl4 bl5 1.28f
cbl4 bl4 0 12f
cblb4 blb4 0 12f
xlrbl3 0 rbl3 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp3 vld rbl3 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl3 rbl3 0 10.60f
ccrs3 rbl3 vld 0.20f
ccrb3 rbl3 bl4 1.28f
cbl3 bl3 0 12f
cblb3 blb3 0 12f
xlrbl2 0 rbl2 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp2 vld rbl2 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl2 rbl2 0 10.60f
ccrs2 rbl2 vld 0.20f
ccrb2 rbl2 bl3 1.28f
cbl2 bl2 0 12f
cblb2 blb2 0 12f
xlrbl1 0 rbl1 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp1 vld rbl1 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl1 rbl1 0 10.60f
ccrs1 rbl1 vld 0.20f
ccrb1 rbl1 bl2 1.28f
cbl1 bl1 0 12f
cblb1 blb1 0 12f
xlrbl0 0 rbl0 0 0 sg13_lv_nmos w=0.20u l=0.25u m=16
xlrbp0 vld rbl0 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl0 rbl0 0 10.60f
ccrs0 rbl0 vld 0.20f
ccrb0 rbl0 bl1 1.28f
cbl0 bl0 0 12f
cblb0 blb0 0 12f

.save v(vld) v(clk) v(ce) v(we) v(rdone) v(eval) v(sae) v(rwlen) v(wlen) v(rblen) v(rren) v(wen)
+ v(rpre) v(din3) v(din2) v(din1) v(din0) v(xc.open) v(xrow.xr10.sel)
+ v(wl15) v(wl14) v(wl13) v(wl12) v(wl11) v(wl10) v(wl9) v(wl8) v(wl7) v(wl6) v(wl5) v(wl4) v(wl3) v(wl2) v(wl1) v(wl0)
+ v(rwl15) v(rwl14) v(rwl13) v(rwl12) v(rwl11) v(rwl10) v(rwl9) v(rwl8) v(rwl7) v(rwl6) v(rwl5) v(rwl4) v(rwl3) v(rwl2) v(rwl1) v(rwl0)
+ v(rbl15) v(rbl14) v(rbl13) v(rbl12) v(rbl11) v(rbl10) v(rbl9) v(rbl8) v(rbl7) v(rbl6) v(rbl5) v(rbl4) v(rbl3) v(rbl2) v(rbl1) v(rbl0)
+ v(wsel3) v(wsel2) v(wsel1) v(wsel0) i(vctl) i(vdec)
.ic v(rsb)={vdd} v(xc.go)=0 v(xc.xgo.s1)={vdd} v(xc.rdl)=0 v(xc.rdlb)={vdd} v(xc.wer)=0

.control
set num_threads=1
tran 0.1n 2600n 0 0.5n uic
let vs = v(vld)[0]
let vh = vs/2
let vhi = 0.9*vs
let vlo = 0.1*vs
* cycle table: edge, CE, WE, row, position, data (the 13th edge closes the last window)
compose ce values 0 1 1 1 1 0 0 1 1 1 1 1
compose we values 0 0 1 0 0 0 0 0 1 0 1 0
compose row values 0 0 15 5 10 10 10 15 5 10 0 0
compose pos values 0 0 3 1 2 2 2 3 1 2 0 0
compose dat values 0 0 10 10 10 10 10 10 5 5 15 15
compose edge values 200e-9 400e-9 600e-9 800e-9 1000e-9 1200e-9 1400e-9 1600e-9 1800e-9 2000e-9 2200e-9 2400e-9 2600e-9
* the time at which each cycle's A, WE and D reach the pins (half a cycle before the edge; in the
* short-phase cycles 25 ns after the previous edge, 5 ns after CLK falls). The first window starts at
* 100 ns: the bench starts from .ic, and while the block settles from that start RBLEN may pulse once
* with EVAL, RWL and WL low (ctrl at sf, 0.57 V, 70 C, crossings: one such pulse), which moves no SBL
* and no cell; the pulses of the one-shot itself (RWLEN, SAE, WLEN) are counted from the first edge.
compose tin values 100e-9 299.5e-9 499.5e-9 699.5e-9 899.5e-9 1099.5e-9 1299.5e-9 1499.5e-9 1625.5e-9 1825.5e-9 2025.5e-9 2225.5e-9
let ncyc = 12
let errors = 0

* pulse counts: rising crossings of VDD/2 in each cycle's window
let nn = length(time) - 1
let nm = nn - 1
let t2 = time[1,$&nn]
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
  let wn = (t2 gt ta) * (t2 le tb)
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
  let wn = (t2 gt ta) * (t2 le tb)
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
* the cycle's end for the model: RDONE to the read column's RBL falling (the last line back to idle)
meas tran trbe when v(rbl14)=$&vh fall=1 from=1000n to=1200n
let t_rdone_end_ns = (trbe - trd)*1e9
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

* energy (fJ) of the control alone, from the input change before an edge to the next one
let ic = -i(vctl)
let id = -i(vdec)
meas tran q_rd integ ic from=900n to=1100n
meas tran q_wr integ ic from=500n to=700n
meas tran q_id integ ic from=1300n to=1500n
meas tran q_dec integ id from=900n to=1100n
let e_read_ctrl_fj = q_rd*vs*1e15
let e_write_ctrl_fj = q_wr*vs*1e15
let e_idle_ctrl_fj = q_id*vs*1e15
let e_read_dec_fj = q_dec*vs*1e15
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
echo "e_read_ctrl_fj = $&e_read_ctrl_fj"
echo "e_write_ctrl_fj = $&e_write_ctrl_fj"
echo "e_idle_ctrl_fj = $&e_idle_ctrl_fj"
echo "e_read_dec_fj = $&e_read_dec_fj"
echo "i_idle_ctrl_na = $&i_idle_ctrl_na"
echo "errors = $&errors"
.endc
.end
