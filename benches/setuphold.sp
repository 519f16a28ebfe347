tomxp setuphold bench: deck template of one trial (benches/setuphold.py fills in each @NAME@)
* The control with the row and column decoders and write drivers, built as the ctrl bench builds
* them (benches/ctrl.sp: the same lumped line loads, replica stand-in and tb_buf driver on every
* pin), for one cycle. It starts at idle with CLK low and every pin at its old value: the latch
* nodes below are set from .ic, the rest from the operating point (a .nodeset of the settled state
* speeds it up). Each pin's source is a PWL that benches/setuphold.py sets for each trial with
* alter (one change, 1 ns edge); CLK rises once at tclk and stays high to the end of the trial, so
* the window holds the low phase before the edge and the whole cycle after it. The script runs the
* trials through an ngspice pipe and judges each cycle from the waveforms that it writes.
* The header and netlist are signoff's: $SIGNOFF_HEADER (the corner's .lib lines, .temp and
* .param vdd) and $SIGNOFF_NETLIST (tomxp_ctrl, tomxp_rowdec, tomxp_coldec, tomxp_wdrv and their
* gates); no cell file is included here.
.include @HEADER@
.include @NETLIST@
.option method=gear @OPTIONS@ noinit
@PARAMS@

vctl vctl 0 {vdd}
vdec vdec 0 {vdd}
vdrv vdrv 0 {vdd}
vld  vld  0 {vdd}

* driving gate of every pin, as in the macro benches
.subckt tb_buf A Y VDD VSS
xp1 m A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xn1 m A VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xp2 Y m VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xn2 Y m VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends tb_buf

* pins: CLK rises once at tclk; each other pin holds pin_0 (0 or 1, times VDD) until the script alters it
vsclk clk_s 0 pwl(0 0 {tclk-0.5n} 0 {tclk+0.5n} {vdd})
xbclk clk_s clk vdrv 0 tb_buf
vsce ce_s 0 pwl(0 {ce_0*vdd} 1 {ce_0*vdd})
xbce ce_s ce vdrv 0 tb_buf
vswe we_s 0 pwl(0 {we_0*vdd} 1 {we_0*vdd})
xbwe we_s we vdrv 0 tb_buf
vsa5 a5_s 0 pwl(0 {a5_0*vdd} 1 {a5_0*vdd})
xba5 a5_s a5 vdrv 0 tb_buf
vsa4 a4_s 0 pwl(0 {a4_0*vdd} 1 {a4_0*vdd})
xba4 a4_s a4 vdrv 0 tb_buf
vsa3 a3_s 0 pwl(0 {a3_0*vdd} 1 {a3_0*vdd})
xba3 a3_s a3 vdrv 0 tb_buf
vsa2 a2_s 0 pwl(0 {a2_0*vdd} 1 {a2_0*vdd})
xba2 a2_s a2 vdrv 0 tb_buf
vsa1 a1_s 0 pwl(0 {a1_0*vdd} 1 {a1_0*vdd})
xba1 a1_s a1 vdrv 0 tb_buf
vsa0 a0_s 0 pwl(0 {a0_0*vdd} 1 {a0_0*vdd})
xba0 a0_s a0 vdrv 0 tb_buf
vsd3 d3_s 0 pwl(0 {d3_0*vdd} 1 {d3_0*vdd})
xbd3 d3_s d3 vdrv 0 tb_buf
vsd2 d2_s 0 pwl(0 {d2_0*vdd} 1 {d2_0*vdd})
xbd2 d2_s d2 vdrv 0 tb_buf
vsd1 d1_s 0 pwl(0 {d1_0*vdd} 1 {d1_0*vdd})
xbd1 d1_s d1 vdrv 0 tb_buf
vsd0 d0_s 0 pwl(0 {d0_0*vdd} 1 {d0_0*vdd})
xbd0 d0_s d0 vdrv 0 tb_buf

* the blocks
xc clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 rdone
+ ra3 ra2 ra1 ra0 ca1 ca0 din3 din2 din1 din0 rwlen wlen rblen rren wen eval sae vctl 0 tomxp_ctrl
xrow ra3 ra2 ra1 ra0 wlen rwlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdec 0 tomxp_rowdec
xcol ca1 ca0 rblen rren wen
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 rrbl wsel3 wsel2 wsel1 wsel0 vdec 0 tomxp_coldec
xwd din3 din2 din1 din0 wsel3 wsel2 wsel1 wsel0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 vdec 0 tomxp_wdrv

* replica stand-in (as in the ctrl bench): a replica read stack discharges 30 fF once EVAL rises,
* a pMOS on RRBL restores it, then a sense inverter and the RDONE inverter pair
xrpp rsb rrbl vld vld sg13_lv_pmos w=0.40u l=0.13u
xrs1 rsb rrbl rx 0 sg13_lv_nmos w=0.30u l=0.25u
xrs2 rx eval ry 0 sg13_lv_nmos w=0.30u l=0.25u
xrs3 ry vld 0 0 sg13_lv_nmos w=0.30u l=0.25u
crs rsb 0 30f
xr0 rsb rso vld 0 tomxp_ctrl_inv
xr1 rso rdb vld 0 tomxp_ctrl_inv
xr2 rdb rdone vld 0 tomxp_ctrl_inv wp=1.20u wn=0.30u

* loads of EVAL, SAE and RRBL (as in the ctrl bench)
xlev vld eval vld vld sg13_lv_pmos w=0.15u l=0.13u m=17
cwev eval 0 5f
xlss 0 sae 0 0 sg13_lv_nmos w=0.60u l=0.18u m=4
xlsr 0 sae 0 0 sg13_lv_nmos w=0.40u l=0.18u m=4
cwsa sae 0 3f
xlrr 0 rrbl 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrp vld rrbl vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrr rrbl 0 4.38f
ccrr rrbl vld 2.81f
* row and column lines (as in the ctrl bench: read-stack, access and precharge gates as devices,
* wire and coupling from tomxp_wireload)
xlrwl15 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl15 rwl15 0 6.4f
ccw15 rwl15 wl15 4.1f
xlwl15 0 wl15 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl15 wl15 0 6.4f
xlrwl14 0 rwl14 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl14 rwl14 0 6.4f
ccw14 rwl14 wl14 4.1f
xlwl14 0 wl14 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl14 wl14 0 6.4f
xlrwl13 0 rwl13 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl13 rwl13 0 6.4f
ccw13 rwl13 wl13 4.1f
xlwl13 0 wl13 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl13 wl13 0 6.4f
xlrwl12 0 rwl12 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl12 rwl12 0 6.4f
ccw12 rwl12 wl12 4.1f
xlwl12 0 wl12 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl12 wl12 0 6.4f
xlrwl11 0 rwl11 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl11 rwl11 0 6.4f
ccw11 rwl11 wl11 4.1f
xlwl11 0 wl11 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl11 wl11 0 6.4f
xlrwl10 0 rwl10 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl10 rwl10 0 6.4f
ccw10 rwl10 wl10 4.1f
xlwl10 0 wl10 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl10 wl10 0 6.4f
xlrwl9 0 rwl9 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl9 rwl9 0 6.4f
ccw9 rwl9 wl9 4.1f
xlwl9 0 wl9 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl9 wl9 0 6.4f
xlrwl8 0 rwl8 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl8 rwl8 0 6.4f
ccw8 rwl8 wl8 4.1f
xlwl8 0 wl8 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl8 wl8 0 6.4f
xlrwl7 0 rwl7 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl7 rwl7 0 6.4f
ccw7 rwl7 wl7 4.1f
xlwl7 0 wl7 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl7 wl7 0 6.4f
xlrwl6 0 rwl6 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl6 rwl6 0 6.4f
ccw6 rwl6 wl6 4.1f
xlwl6 0 wl6 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl6 wl6 0 6.4f
xlrwl5 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl5 rwl5 0 6.4f
ccw5 rwl5 wl5 4.1f
xlwl5 0 wl5 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl5 wl5 0 6.4f
xlrwl4 0 rwl4 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl4 rwl4 0 6.4f
ccw4 rwl4 wl4 4.1f
xlwl4 0 wl4 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl4 wl4 0 6.4f
xlrwl3 0 rwl3 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl3 rwl3 0 6.4f
ccw3 rwl3 wl3 4.1f
xlwl3 0 wl3 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl3 wl3 0 6.4f
xlrwl2 0 rwl2 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl2 rwl2 0 6.4f
ccw2 rwl2 wl2 4.1f
xlwl2 0 wl2 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl2 wl2 0 6.4f
xlrwl1 0 rwl1 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl1 rwl1 0 6.4f
ccw1 rwl1 wl1 4.1f
xlwl1 0 wl1 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl1 wl1 0 6.4f
xlrwl0 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
cwrwl0 rwl0 0 6.4f
ccw0 rwl0 wl0 4.1f
xlwl0 0 wl0 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
cwwl0 wl0 0 6.4f
xlrbl15 0 rbl15 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp15 vld rbl15 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl15 rbl15 0 4.38f
ccrs15 rbl15 vld 2.81f
ccrb15 rbl15 bl15 2.81f
cbl15 bl15 0 12f
cblb15 blb15 0 12f
xlrbl14 0 rbl14 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp14 vld rbl14 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl14 rbl14 0 4.38f
ccrs14 rbl14 vld 2.81f
ccrb14 rbl14 bl14 2.81f
cbl14 bl14 0 12f
cblb14 blb14 0 12f
xlrbl13 0 rbl13 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp13 vld rbl13 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl13 rbl13 0 4.38f
ccrs13 rbl13 vld 2.81f
ccrb13 rbl13 bl13 2.81f
cbl13 bl13 0 12f
cblb13 blb13 0 12f
xlrbl12 0 rbl12 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp12 vld rbl12 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl12 rbl12 0 4.38f
ccrs12 rbl12 vld 2.81f
ccrb12 rbl12 bl12 2.81f
cbl12 bl12 0 12f
cblb12 blb12 0 12f
xlrbl11 0 rbl11 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp11 vld rbl11 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl11 rbl11 0 4.38f
ccrs11 rbl11 vld 2.81f
ccrb11 rbl11 bl11 2.81f
cbl11 bl11 0 12f
cblb11 blb11 0 12f
xlrbl10 0 rbl10 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp10 vld rbl10 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl10 rbl10 0 4.38f
ccrs10 rbl10 vld 2.81f
ccrb10 rbl10 bl10 2.81f
cbl10 bl10 0 12f
cblb10 blb10 0 12f
xlrbl9 0 rbl9 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp9 vld rbl9 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl9 rbl9 0 4.38f
ccrs9 rbl9 vld 2.81f
ccrb9 rbl9 bl9 2.81f
cbl9 bl9 0 12f
cblb9 blb9 0 12f
xlrbl8 0 rbl8 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp8 vld rbl8 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl8 rbl8 0 4.38f
ccrs8 rbl8 vld 2.81f
ccrb8 rbl8 bl8 2.81f
cbl8 bl8 0 12f
cblb8 blb8 0 12f
xlrbl7 0 rbl7 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp7 vld rbl7 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl7 rbl7 0 4.38f
ccrs7 rbl7 vld 2.81f
ccrb7 rbl7 bl7 2.81f
cbl7 bl7 0 12f
cblb7 blb7 0 12f
xlrbl6 0 rbl6 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp6 vld rbl6 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl6 rbl6 0 4.38f
ccrs6 rbl6 vld 2.81f
ccrb6 rbl6 bl6 2.81f
cbl6 bl6 0 12f
cblb6 blb6 0 12f
xlrbl5 0 rbl5 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp5 vld rbl5 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl5 rbl5 0 4.38f
ccrs5 rbl5 vld 2.81f
ccrb5 rbl5 bl5 2.81f
cbl5 bl5 0 12f
cblb5 blb5 0 12f
xlrbl4 0 rbl4 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp4 vld rbl4 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl4 rbl4 0 4.38f
ccrs4 rbl4 vld 2.81f
ccrb4 rbl4 bl4 2.81f
cbl4 bl4 0 12f
cblb4 blb4 0 12f
xlrbl3 0 rbl3 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp3 vld rbl3 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl3 rbl3 0 4.38f
ccrs3 rbl3 vld 2.81f
ccrb3 rbl3 bl3 2.81f
cbl3 bl3 0 12f
cblb3 blb3 0 12f
xlrbl2 0 rbl2 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp2 vld rbl2 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl2 rbl2 0 4.38f
ccrs2 rbl2 vld 2.81f
ccrb2 rbl2 bl2 2.81f
cbl2 bl2 0 12f
cblb2 blb2 0 12f
xlrbl1 0 rbl1 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp1 vld rbl1 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl1 rbl1 0 4.38f
ccrs1 rbl1 vld 2.81f
ccrb1 rbl1 bl1 2.81f
cbl1 bl1 0 12f
cblb1 blb1 0 12f
xlrbl0 0 rbl0 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrbp0 vld rbl0 vld vld sg13_lv_pmos w=0.40u l=0.13u
cwrbl0 rbl0 0 4.38f
ccrs0 rbl0 vld 2.81f
ccrb0 rbl0 bl0 2.81f
cbl0 bl0 0 12f
cblb0 blb0 0 12f

* idle start, as the ctrl bench sets it (GO = 0, RDL = 0, the replica precharged), and every input
* latch holding its pin's old value: a latch that is closed at the start (CE = 0, or D in a read)
* would otherwise be left to the operating point, which may find it metastable
.ic v(rsb)={vdd} v(xc.go)=0 v(xc.xgo.s1)={vdd} v(xc.rdl)=0 v(xc.rdlb)={vdd}
.ic v(xc.wer)={we_0*vdd} v(xc.xlwe.l1)={we_0*vdd} v(xc.cel)={ce_0*vdd} v(xc.xlce.l1)={ce_0*vdd}
.ic v(xc.xla5.l1)={a5_0*vdd} v(xc.xla4.l1)={a4_0*vdd} v(xc.xla3.l1)={a3_0*vdd}
.ic v(xc.xla2.l1)={a2_0*vdd} v(xc.xla1.l1)={a1_0*vdd} v(xc.xla0.l1)={a0_0*vdd}
.ic v(xc.xld3.l1)={d3_0*vdd} v(xc.xld2.l1)={d2_0*vdd} v(xc.xld1.l1)={d1_0*vdd} v(xc.xld0.l1)={d0_0*vdd}
@NODESET@
.end
