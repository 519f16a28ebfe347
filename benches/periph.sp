tomxp periphery bench: row decoder, column decoder and write drivers with lumped line loads
* Plain ngspice deck; signoff supplies the models, the corner's temperature and {vdd}.
* The three blocks have their own supply sources (vrow, vcol, vwd), so energy and idle current are
* taken per block; the loads and the one real row of cells sit on vload (the array's VDDA).
* Line loads as the array presents them (architecture.md, tomxp_wireload.sp). Gate loads are the
* devices themselves (with m = the number of gates; drain, source and bulk at VSS, pMOS at VDD), so
* that they follow the corner and the cell's sizes; drain loads are equivalent capacitances (the
* charge a drain draws from 0 to VDD, divided by VDD: n 0.50/0.13 drain 0.50 fF):
* - WL: 32 access gates (0.40/0.13) and 6.4 fF of wire; RWL: 17 read-stack gates (0.30/0.25: 16
*   cells and the replica) and 6.4 fF of wire; 4.1 fF between the WL and RWL of a row;
* - RBL: 16 read-stack gates, the sense's RBL precharge gate (p 0.40/0.13) and 4.38 fF of wire;
*   2.8 fF to its SBL (held at VDD), 2.8 fF to its BL;
* - RRBL: 16 replica read gates, the replica's precharge gate and 4.38 fF of wire; 2.8 fF to RSBL;
* - BL, BLB: 16 access drains and 4.4 fF of wire: 12.4 fF; BLB of column c couples 2.8 fF to BL of
*   column c + 1 and 2.8 fF to its SBL;
* - WSEL: the write drivers themselves and 5 fF of wire.
* Row 3 is a row of 16 real cells (tomxp_bitcell), written through the drivers, so the lumped parts of
* its lines and of the column lines leave out the one cell that is real.
.option method=gear reltol=1e-4
.include ../cells/tomxp_bitcell.sp
.include ../cells/tomxp_rowdec.sp
.include ../cells/tomxp_coldec.sp
.include ../cells/tomxp_wdrv.sp

* supplies: one per block, and the array side
vrow vdd_row 0 {vdd}
vcol vdd_col 0 {vdd}
vwd  vdd_wd  0 {vdd}
vload vload 0 {vdd}
vsup vsup 0 {vdd}

* inputs, 1 ns edges. RA: 5, 10 at 100 ns, 3 at 400, 0 at 850, 15 at 950. CA: 0, 3 at 200, 1 at 400,
* 2 at 550, 1 at 700, 0 at 850, 2 at 950. DIN: 0000, 1010 at 400, 0101 at 550, 1111 at 700.
* Phases: 100 row read (RWLEN), 200 column read (RBLEN), 300 RREN alone; 400, 550, 700 writes to
* row 3 (WEN at +5 ns, WLEN and RWLEN from +15 to +35 ns, WEN low at +80 ns); 850 read of row 0 at
* position 0; 950 WLEN of row 15 with RBLEN at position 2; idle from 1050 ns to 2 us.
* As in the control, the address and the column enables settle first and the row enable comes last.
* errors = dec_errors (a line off its expected rail at a check time) + write_errors (a real cell of
* row 3 not holding what was written); t_pre_ns is the address edge to the selected row's SEL.
vra3 ra3 0 pwl(0 0 100n 0 101n {vdd} 400n {vdd} 401n 0 950n 0 951n {vdd})
vra2 ra2 0 pwl(0 {vdd} 100n {vdd} 101n 0 950n 0 951n {vdd})
vra1 ra1 0 pwl(0 0 100n 0 101n {vdd} 850n {vdd} 851n 0 950n 0 951n {vdd})
vra0 ra0 0 pwl(0 {vdd} 100n {vdd} 101n 0 400n 0 401n {vdd} 850n {vdd} 851n 0 950n 0 951n {vdd})
vca1 ca1 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 550n 0 551n {vdd} 700n {vdd} 701n 0 950n 0 951n {vdd})
vca0 ca0 0 pwl(0 0 200n 0 201n {vdd} 550n {vdd} 551n 0 700n 0 701n {vdd} 850n {vdd} 851n 0)
vdin3 din3 0 pwl(0 0 400n 0 401n {vdd} 550n {vdd} 551n 0 700n 0 701n {vdd})
vdin2 din2 0 pwl(0 0 550n 0 551n {vdd})
vdin1 din1 0 pwl(0 0 400n 0 401n {vdd} 550n {vdd} 551n 0 700n 0 701n {vdd})
vdin0 din0 0 pwl(0 0 550n 0 551n {vdd})
vrwlen rwlen 0 pwl(0 0 110n 0 111n {vdd} 130n {vdd} 131n 0 415n 0 416n {vdd} 435n {vdd} 436n 0 565n 0 566n {vdd} 585n {vdd} 586n 0 715n 0 716n {vdd} 735n {vdd} 736n 0 860n 0 861n {vdd} 880n {vdd} 881n 0)
vwlen wlen 0 pwl(0 0 415n 0 416n {vdd} 435n {vdd} 436n 0 565n 0 566n {vdd} 585n {vdd} 586n 0 715n 0 716n {vdd} 735n {vdd} 736n 0 960n 0 961n {vdd} 980n {vdd} 981n 0)
vrblen rblen 0 pwl(0 0 210n 0 211n {vdd} 230n {vdd} 231n 0 860n 0 861n {vdd} 880n {vdd} 881n 0 960n 0 961n {vdd} 980n {vdd} 981n 0)
vrren rren 0 pwl(0 0 310n 0 311n {vdd} 330n {vdd} 331n 0)
vwen wen 0 pwl(0 0 405n 0 406n {vdd} 480n {vdd} 481n 0 555n 0 556n {vdd} 630n {vdd} 631n 0 705n 0 706n {vdd} 780n {vdd} 781n 0)

* the blocks
xrow ra3 ra2 ra1 ra0 wlen rwlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd_row 0 tomxp_rowdec
xcol ca1 ca0 rblen rren wen
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 rrbl wsel3 wsel2 wsel1 wsel0 vdd_col 0 tomxp_coldec
xwd din3 din2 din1 din0 wsel3 wsel2 wsel1 wsel0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 vdd_wd 0 tomxp_wdrv

* row lines: lumped rows; row 3 is the real row (its lumped part: wire, and the replica's read gate)
clwl15 wl15 0 6.4f
xlwl15 0 wl15 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl15 rwl15 0 6.4f
xlrwl15 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw15 wl15 rwl15 4.1f
clwl14 wl14 0 6.4f
xlwl14 0 wl14 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl14 rwl14 0 6.4f
xlrwl14 0 rwl14 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw14 wl14 rwl14 4.1f
clwl13 wl13 0 6.4f
xlwl13 0 wl13 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl13 rwl13 0 6.4f
xlrwl13 0 rwl13 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw13 wl13 rwl13 4.1f
clwl12 wl12 0 6.4f
xlwl12 0 wl12 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl12 rwl12 0 6.4f
xlrwl12 0 rwl12 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw12 wl12 rwl12 4.1f
clwl11 wl11 0 6.4f
xlwl11 0 wl11 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl11 rwl11 0 6.4f
xlrwl11 0 rwl11 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw11 wl11 rwl11 4.1f
clwl10 wl10 0 6.4f
xlwl10 0 wl10 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl10 rwl10 0 6.4f
xlrwl10 0 rwl10 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw10 wl10 rwl10 4.1f
clwl9 wl9 0 6.4f
xlwl9 0 wl9 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl9 rwl9 0 6.4f
xlrwl9 0 rwl9 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw9 wl9 rwl9 4.1f
clwl8 wl8 0 6.4f
xlwl8 0 wl8 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl8 rwl8 0 6.4f
xlrwl8 0 rwl8 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw8 wl8 rwl8 4.1f
clwl7 wl7 0 6.4f
xlwl7 0 wl7 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl7 rwl7 0 6.4f
xlrwl7 0 rwl7 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw7 wl7 rwl7 4.1f
clwl6 wl6 0 6.4f
xlwl6 0 wl6 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl6 rwl6 0 6.4f
xlrwl6 0 rwl6 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw6 wl6 rwl6 4.1f
clwl5 wl5 0 6.4f
xlwl5 0 wl5 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl5 rwl5 0 6.4f
xlrwl5 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw5 wl5 rwl5 4.1f
clwl4 wl4 0 6.4f
xlwl4 0 wl4 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl4 rwl4 0 6.4f
xlrwl4 0 rwl4 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw4 wl4 rwl4 4.1f
clwl3 wl3 0 6.4f
clrwl3 rwl3 0 6.4f
xlrwl3 0 rwl3 0 0 sg13_lv_nmos w=0.30u l=0.25u
ccw3 wl3 rwl3 4.1f
clwl2 wl2 0 6.4f
xlwl2 0 wl2 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl2 rwl2 0 6.4f
xlrwl2 0 rwl2 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw2 wl2 rwl2 4.1f
clwl1 wl1 0 6.4f
xlwl1 0 wl1 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl1 rwl1 0 6.4f
xlrwl1 0 rwl1 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw1 wl1 rwl1 4.1f
clwl0 wl0 0 6.4f
xlwl0 0 wl0 0 0 sg13_lv_nmos w=0.40u l=0.13u m=32
clrwl0 rwl0 0 6.4f
xlrwl0 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.25u m=17
ccw0 wl0 rwl0 4.1f
* column lines: lumped part without the row-3 cell: RBL 15 read gates, BL and BLB 11.9 fF
clrbl15 rbl15 0 4.38f
xlrbl15 0 rbl15 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp15 vload rbl15 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl15 rbl15 vload 2.81f
ccrb15 rbl15 bl15 2.81f
clbl15 bl15 0 11.9f
clblb15 blb15 0 11.9f
ccbs15 blb15 vload 2.81f
clrbl14 rbl14 0 4.38f
xlrbl14 0 rbl14 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp14 vload rbl14 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl14 rbl14 vload 2.81f
ccrb14 rbl14 bl14 2.81f
clbl14 bl14 0 11.9f
clblb14 blb14 0 11.9f
ccbs14 blb14 vload 2.81f
ccbb14 blb14 bl15 2.81f
clrbl13 rbl13 0 4.38f
xlrbl13 0 rbl13 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp13 vload rbl13 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl13 rbl13 vload 2.81f
ccrb13 rbl13 bl13 2.81f
clbl13 bl13 0 11.9f
clblb13 blb13 0 11.9f
ccbs13 blb13 vload 2.81f
ccbb13 blb13 bl14 2.81f
clrbl12 rbl12 0 4.38f
xlrbl12 0 rbl12 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp12 vload rbl12 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl12 rbl12 vload 2.81f
ccrb12 rbl12 bl12 2.81f
clbl12 bl12 0 11.9f
clblb12 blb12 0 11.9f
ccbs12 blb12 vload 2.81f
ccbb12 blb12 bl13 2.81f
clrbl11 rbl11 0 4.38f
xlrbl11 0 rbl11 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp11 vload rbl11 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl11 rbl11 vload 2.81f
ccrb11 rbl11 bl11 2.81f
clbl11 bl11 0 11.9f
clblb11 blb11 0 11.9f
ccbs11 blb11 vload 2.81f
ccbb11 blb11 bl12 2.81f
clrbl10 rbl10 0 4.38f
xlrbl10 0 rbl10 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp10 vload rbl10 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl10 rbl10 vload 2.81f
ccrb10 rbl10 bl10 2.81f
clbl10 bl10 0 11.9f
clblb10 blb10 0 11.9f
ccbs10 blb10 vload 2.81f
ccbb10 blb10 bl11 2.81f
clrbl9 rbl9 0 4.38f
xlrbl9 0 rbl9 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp9 vload rbl9 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl9 rbl9 vload 2.81f
ccrb9 rbl9 bl9 2.81f
clbl9 bl9 0 11.9f
clblb9 blb9 0 11.9f
ccbs9 blb9 vload 2.81f
ccbb9 blb9 bl10 2.81f
clrbl8 rbl8 0 4.38f
xlrbl8 0 rbl8 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp8 vload rbl8 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl8 rbl8 vload 2.81f
ccrb8 rbl8 bl8 2.81f
clbl8 bl8 0 11.9f
clblb8 blb8 0 11.9f
ccbs8 blb8 vload 2.81f
ccbb8 blb8 bl9 2.81f
clrbl7 rbl7 0 4.38f
xlrbl7 0 rbl7 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp7 vload rbl7 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl7 rbl7 vload 2.81f
ccrb7 rbl7 bl7 2.81f
clbl7 bl7 0 11.9f
clblb7 blb7 0 11.9f
ccbs7 blb7 vload 2.81f
ccbb7 blb7 bl8 2.81f
clrbl6 rbl6 0 4.38f
xlrbl6 0 rbl6 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp6 vload rbl6 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl6 rbl6 vload 2.81f
ccrb6 rbl6 bl6 2.81f
clbl6 bl6 0 11.9f
clblb6 blb6 0 11.9f
ccbs6 blb6 vload 2.81f
ccbb6 blb6 bl7 2.81f
clrbl5 rbl5 0 4.38f
xlrbl5 0 rbl5 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp5 vload rbl5 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl5 rbl5 vload 2.81f
ccrb5 rbl5 bl5 2.81f
clbl5 bl5 0 11.9f
clblb5 blb5 0 11.9f
ccbs5 blb5 vload 2.81f
ccbb5 blb5 bl6 2.81f
clrbl4 rbl4 0 4.38f
xlrbl4 0 rbl4 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp4 vload rbl4 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl4 rbl4 vload 2.81f
ccrb4 rbl4 bl4 2.81f
clbl4 bl4 0 11.9f
clblb4 blb4 0 11.9f
ccbs4 blb4 vload 2.81f
ccbb4 blb4 bl5 2.81f
clrbl3 rbl3 0 4.38f
xlrbl3 0 rbl3 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp3 vload rbl3 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl3 rbl3 vload 2.81f
ccrb3 rbl3 bl3 2.81f
clbl3 bl3 0 11.9f
clblb3 blb3 0 11.9f
ccbs3 blb3 vload 2.81f
ccbb3 blb3 bl4 2.81f
clrbl2 rbl2 0 4.38f
xlrbl2 0 rbl2 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp2 vload rbl2 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl2 rbl2 vload 2.81f
ccrb2 rbl2 bl2 2.81f
clbl2 bl2 0 11.9f
clblb2 blb2 0 11.9f
ccbs2 blb2 vload 2.81f
ccbb2 blb2 bl3 2.81f
clrbl1 rbl1 0 4.38f
xlrbl1 0 rbl1 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp1 vload rbl1 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl1 rbl1 vload 2.81f
ccrb1 rbl1 bl1 2.81f
clbl1 bl1 0 11.9f
clblb1 blb1 0 11.9f
ccbs1 blb1 vload 2.81f
ccbb1 blb1 bl2 2.81f
clrbl0 rbl0 0 4.38f
xlrbl0 0 rbl0 0 0 sg13_lv_nmos w=0.30u l=0.25u m=15
xlrbp0 vload rbl0 vload vload sg13_lv_pmos w=0.40u l=0.13u
ccsbl0 rbl0 vload 2.81f
ccrb0 rbl0 bl0 2.81f
clbl0 bl0 0 11.9f
clblb0 blb0 0 11.9f
ccbs0 blb0 vload 2.81f
ccbb0 blb0 bl1 2.81f
clrrbl rrbl 0 4.38f
xlrrbl 0 rrbl 0 0 sg13_lv_nmos w=0.30u l=0.25u m=16
xlrrbp vload rrbl vload vload sg13_lv_pmos w=0.40u l=0.13u
ccrsbl rrbl vload 2.81f
cwsel3 wsel3 0 5f
cwsel2 wsel2 0 5f
cwsel1 wsel1 0 5f
cwsel0 wsel0 0 5f
* row 3: 16 real cells, SBL held at VDD (the data RBLs are low while RWL3 is high), all storing 1
xc15 wl3 rwl3 rbl15 bl15 blb15 vload vload 0 tomxp_bitcell
xc14 wl3 rwl3 rbl14 bl14 blb14 vload vload 0 tomxp_bitcell
xc13 wl3 rwl3 rbl13 bl13 blb13 vload vload 0 tomxp_bitcell
xc12 wl3 rwl3 rbl12 bl12 blb12 vload vload 0 tomxp_bitcell
xc11 wl3 rwl3 rbl11 bl11 blb11 vload vload 0 tomxp_bitcell
xc10 wl3 rwl3 rbl10 bl10 blb10 vload vload 0 tomxp_bitcell
xc9 wl3 rwl3 rbl9 bl9 blb9 vload vload 0 tomxp_bitcell
xc8 wl3 rwl3 rbl8 bl8 blb8 vload vload 0 tomxp_bitcell
xc7 wl3 rwl3 rbl7 bl7 blb7 vload vload 0 tomxp_bitcell
xc6 wl3 rwl3 rbl6 bl6 blb6 vload vload 0 tomxp_bitcell
xc5 wl3 rwl3 rbl5 bl5 blb5 vload vload 0 tomxp_bitcell
xc4 wl3 rwl3 rbl4 bl4 blb4 vload vload 0 tomxp_bitcell
xc3 wl3 rwl3 rbl3 bl3 blb3 vload vload 0 tomxp_bitcell
xc2 wl3 rwl3 rbl2 bl2 blb2 vload vload 0 tomxp_bitcell
xc1 wl3 rwl3 rbl1 bl1 blb1 vload vload 0 tomxp_bitcell
xc0 wl3 rwl3 rbl0 bl0 blb0 vload vload 0 tomxp_bitcell
.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc0.q)={vdd} v(xc0.qb)=0
* probes: Q of each real cell as a top-level node
eq15 q15 0 xc15.q 0 1
eq14 q14 0 xc14.q 0 1
eq13 q13 0 xc13.q 0 1
eq12 q12 0 xc12.q 0 1
eq11 q11 0 xc11.q 0 1
eq10 q10 0 xc10.q 0 1
eq9 q9 0 xc9.q 0 1
eq8 q8 0 xc8.q 0 1
eq7 q7 0 xc7.q 0 1
eq6 q6 0 xc6.q 0 1
eq5 q5 0 xc5.q 0 1
eq4 q4 0 xc4.q 0 1
eq3 q3 0 xc3.q 0 1
eq2 q2 0 xc2.q 0 1
eq1 q1 0 xc1.q 0 1
eq0 q0 0 xc0.q 0 1
.save v(vsup) v(ra3) v(ra2) v(ra1) v(ra0) v(ca1) v(ca0) v(din3) v(din2) v(din1) v(din0)
+ v(rwlen) v(wlen) v(rblen) v(rren) v(wen)
+ v(wl15) v(wl14) v(wl13) v(wl12) v(wl11) v(wl10) v(wl9) v(wl8) v(wl7) v(wl6) v(wl5) v(wl4) v(wl3) v(wl2) v(wl1) v(wl0)
+ v(rwl15) v(rwl14) v(rwl13) v(rwl12) v(rwl11) v(rwl10) v(rwl9) v(rwl8) v(rwl7) v(rwl6) v(rwl5) v(rwl4) v(rwl3) v(rwl2) v(rwl1) v(rwl0)
+ v(rbl15) v(rbl14) v(rbl13) v(rbl12) v(rbl11) v(rbl10) v(rbl9) v(rbl8) v(rbl7) v(rbl6) v(rbl5) v(rbl4) v(rbl3) v(rbl2) v(rbl1) v(rbl0)
+ v(rrbl) v(wsel3) v(wsel2) v(wsel1) v(wsel0)
+ v(bl15) v(bl14) v(bl13) v(bl12) v(bl11) v(bl10) v(bl9) v(bl8) v(bl7) v(bl6) v(bl5) v(bl4) v(bl3) v(bl2) v(bl1) v(bl0)
+ v(blb15) v(blb14) v(blb13) v(blb12) v(blb11) v(blb10) v(blb9) v(blb8) v(blb7) v(blb6) v(blb5) v(blb4) v(blb3) v(blb2) v(blb1) v(blb0)
+ v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xrow.xr10.sel) v(xrow.xr10.rwlb) v(xcol.xp3.rsb) v(xrow.xr3.wlb)
+ i(vrow) i(vcol) i(vwd) i(vra3) i(vra2) i(vra1) i(vra0) i(vca1) i(vca0) i(vrwlen) i(vrblen) i(vrren)

.control
set num_threads=1
tran 0.1n 2000n 0 0.5n
meas tran vs find v(vsup) at=1n
let vhalf = vs/2
let vlo10 = vs/10

* delays (ns): enable 50% to line 50%; predecode from the address edge
meas tran t_rwlen when v(rwlen)=vhalf rise=1
meas tran t_rwl10 when v(rwl10)=vhalf rise=1
let t_rwl_ns = (t_rwl10 - t_rwlen)*1e9
meas tran t_rwlenf when v(rwlen)=vhalf fall=1
meas tran t_rwl10f when v(rwl10)=vhalf fall=1
let t_rwl_fall_ns = (t_rwl10f - t_rwlenf)*1e9
meas tran t_wlenf when v(wlen)=vhalf fall=1
meas tran t_wl3f when v(wl3)=vhalf fall=1
let t_wl_fall_ns = (t_wl3f - t_wlenf)*1e9
meas tran t_rwlb10 when v(xrow.xr10.rwlb)=vhalf fall=1
let t_rwl_nand_ns = (t_rwlb10 - t_rwlen)*1e9
meas tran t_ra3 when v(ra3)=vhalf rise=1
meas tran t_sel10 when v(xrow.xr10.sel)=vhalf rise=1
let t_pre_ns = (t_sel10 - t_ra3)*1e9
meas tran t_wlen when v(wlen)=vhalf rise=1
meas tran t_wl3 when v(wl3)=vhalf rise=1
let t_wl_ns = (t_wl3 - t_wlen)*1e9
meas tran t_rblen when v(rblen)=vhalf rise=1
meas tran t_rbl3 when v(rbl3)=vhalf rise=1
meas tran t_rbl7 when v(rbl7)=vhalf rise=1
meas tran t_rbl11 when v(rbl11)=vhalf rise=1
meas tran t_rbl15 when v(rbl15)=vhalf rise=1
let t_rbl_ns = (max(max(t_rbl3, t_rbl7), max(t_rbl11, t_rbl15)) - t_rblen)*1e9
meas tran t_rsb3 when v(xcol.xp3.rsb)=vhalf fall=1
let t_rbl_nand_ns = (t_rsb3 - t_rblen)*1e9
meas tran t_rren when v(rren)=vhalf rise=1
meas tran t_rrbl when v(rrbl)=vhalf rise=1
let t_rrbl_ns = (t_rrbl - t_rren)*1e9
meas tran t_wsel1 when v(wsel1)=vhalf rise=1
meas tran t_bl1 when v(bl1)=vlo10 fall=1
let t_bl_fall_ns = (t_bl1 - t_wsel1)*1e9
meas tran t_wsel1b when v(wsel1)=vhalf rise=2
meas tran t_blb1 when v(blb1)=vlo10 fall=1 td=700n
let t_blb_fall_ns = (t_blb1 - t_wsel1b)*1e9
meas tran t_wen when v(wen)=vhalf rise=1
let t_wen_wsel_ns = (t_wsel1 - t_wen)*1e9
* the cell's pull-up through its access device against the driven-low BL1, with WL3 high
meas tran bl1_max max v(bl1) from=420n to=435n
let v_bl_fight_mv = bl1_max*1e3
* half-selected column 0 (cell storing 1, QB = 0): its BLB is pulled down through the access device
* against the hold pMOS while WL3 is high
meas tran blb0_min min v(blb0) from=420n to=435n
let v_halfsel_blb_mv = blb0_min*1e3
* BL returns high after the write: WSEL1 50% fall to BL1 at 90%
meas tran t_wsel1f when v(wsel1)=vhalf fall=1
let vhi90 = 0.9*vs
meas tran t_bl1r when v(bl1)=vhi90 rise=1 td=440n
let t_bl_restore_ns = (t_bl1r - t_wsel1f)*1e9

* energy (fJ) over a read-like sequence: address change, enable pulse of 20 ns, return;
* block supply plus the charge the block's input sources deliver, all at vdd
let ir = -i(vrow)
meas tran q_row integ ir from=95n to=195n
let qin_row = (abs(i(vra3)) - i(vra3))/2 + (abs(i(vra2)) - i(vra2))/2 + (abs(i(vra1)) - i(vra1))/2 + (abs(i(vra0)) - i(vra0))/2
let qen_row = (abs(i(vrwlen)) - i(vrwlen))/2
meas tran q_row_in integ qin_row from=95n to=195n
meas tran q_row_en integ qen_row from=95n to=195n
let e_read_rowdec_vdd_fj = q_row*vs*1e15
let e_read_rowdec_pins_fj = (q_row_in + q_row_en)*vs*1e15
let e_read_rowdec_fj = e_read_rowdec_vdd_fj + e_read_rowdec_pins_fj
let ic = -i(vcol)
meas tran q_col integ ic from=195n to=295n
let qin_col = (abs(i(vca1)) - i(vca1))/2 + (abs(i(vca0)) - i(vca0))/2
let qen_col = (abs(i(vrblen)) - i(vrblen))/2
meas tran q_col_in integ qin_col from=195n to=295n
meas tran q_col_en integ qen_col from=195n to=295n
let e_read_coldec_vdd_fj = q_col*vs*1e15
let e_read_coldec_pins_fj = (q_col_in + q_col_en)*vs*1e15
let e_read_coldec_fj = e_read_coldec_vdd_fj + e_read_coldec_pins_fj
let qen_rr = (abs(i(vrren)) - i(vrren))/2
meas tran q_rr integ ic from=295n to=395n
meas tran q_rr_en integ qen_rr from=295n to=395n
let e_rrbl_fj = (q_rr + q_rr_en)*vs*1e15

* write drivers' energy over the first write (WSEL, 20 ns of WL, return), half-selected columns included
let iw = -i(vwd)
meas tran q_wd integ iw from=400n to=545n
let e_write_wdrv_fj = q_wd*vs*1e15

* idle current (nA) from the transient, 0.6 us after the last activity
meas tran i_row avg ir from=1500n to=2000n
meas tran i_col avg ic from=1500n to=2000n
meas tran i_wd avg iw from=1500n to=2000n
let i_idle_rowdec_na = i_row*1e9
let i_idle_coldec_na = i_col*1e9
let i_idle_wdrv_na = i_wd*1e9
let i_idle_na = (i_row + i_col + i_wd)*1e9

* function: at each check time every line must be within 10% of its expected rail.
* Per check: WL row, RWL row, RBL position, RRBL, WSEL position (99: none), and whether BL and BLB
* are checked (not while WL is high: half-selected cells pull their low side's line down against the
* hold pMOS). Checked BL, BLB follow DIN on the columns of the WSEL position and are high elsewhere.
compose ct values 128n 190n 228n 290n 328n 390n 433n 477n 545n 583n 627n 695n 733n 777n 845n 878n 945n 978n 1045n 1990n
compose cwl values 99 99 99 99 99 99 3 99 99 3 99 99 3 99 99 99 99 15 99 99
compose crwl values 10 99 99 99 99 99 3 99 99 3 99 99 3 99 99 0 99 99 99 99
compose crbl values 99 99 3 99 99 99 99 99 99 99 99 99 99 99 99 0 99 2 99 99
compose crrbl values 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose cws values 99 99 99 99 99 99 1 1 99 2 2 99 1 1 99 99 99 99 99 99
compose cbl values 1 1 1 1 1 1 0 1 1 0 1 1 0 1 1 1 1 1 1 1
let dec_errors = 0
let k = 0
while k lt length(ct)
  let tc = ct[k]
  let xwl = cwl[k]
  let xrwl = crwl[k]
  let xrbl = crbl[k]
  let xrrbl = crrbl[k]
  let xws = cws[k]
  let xbl = cbl[k]
  let ii = 0
  while ii lt 16
    let jj = ii - 4*floor(ii/4)
    let bb = floor(ii/4)
    meas tran vx find v(wl$&ii) at=$&tc
    let hi = (ii eq xwl)
    let bad = (hi and (vx lt 0.9*vs)) or ((not hi) and (vx gt vlo10))
    if bad
      let dec_errors = dec_errors + 1
      echo "error: wl$&ii at $&tc is $&vx"
    end
    meas tran vx find v(rwl$&ii) at=$&tc
    let hi = (ii eq xrwl)
    let bad = (hi and (vx lt 0.9*vs)) or ((not hi) and (vx gt vlo10))
    if bad
      let dec_errors = dec_errors + 1
      echo "error: rwl$&ii at $&tc is $&vx"
    end
    meas tran vx find v(rbl$&ii) at=$&tc
    let hi = (jj eq xrbl)
    let bad = (hi and (vx lt 0.9*vs)) or ((not hi) and (vx gt vlo10))
    if bad
      let dec_errors = dec_errors + 1
      echo "error: rbl$&ii at $&tc is $&vx"
    end
    if xbl
      meas tran vd find v(din$&bb) at=$&tc
      let sel = (jj eq xws)
      let dhi = (vd gt vhalf)
      meas tran vx find v(bl$&ii) at=$&tc
      let hi = (not sel) or dhi
      let bad = (hi and (vx lt 0.9*vs)) or ((not hi) and (vx gt vlo10))
      if bad
        let dec_errors = dec_errors + 1
        echo "error: bl$&ii at $&tc is $&vx"
      end
      meas tran vx find v(blb$&ii) at=$&tc
      let hi = (not sel) or (not dhi)
      let bad = (hi and (vx lt 0.9*vs)) or ((not hi) and (vx gt vlo10))
      if bad
        let dec_errors = dec_errors + 1
        echo "error: blb$&ii at $&tc is $&vx"
      end
    end
    let ii = ii + 1
  end
  let jj = 0
  while jj lt 4
    meas tran vx find v(wsel$&jj) at=$&tc
    let hi = (jj eq xws)
    let bad = (hi and (vx lt 0.9*vs)) or ((not hi) and (vx gt vlo10))
    if bad
      let dec_errors = dec_errors + 1
      echo "error: wsel$&jj at $&tc is $&vx"
    end
    let jj = jj + 1
  end
  meas tran vx find v(rrbl) at=$&tc
  let hi = (xrrbl eq 1)
  let bad = (hi and (vx lt 0.9*vs)) or ((not hi) and (vx gt vlo10))
  if bad
    let dec_errors = dec_errors + 1
    echo "error: rrbl at $&tc is $&vx"
  end
  let k = k + 1
end
* the row of real cells after the first write (545 ns) and at the end (1045 ns): Q per column 0..15
compose q545 values 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1
compose q1045 values 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 1
let write_errors = 0
let ii = 0
while ii lt 16
  let qx = q545[ii]
  meas tran vx find v(q$&ii) at=545n
  let bad = (qx and (vx lt 0.9*vs)) or ((not qx) and (vx gt vlo10))
  if bad
    let write_errors = write_errors + 1
    echo "error: cell of column $&ii at 545n is $&vx"
  end
  let qx = q1045[ii]
  meas tran vx find v(q$&ii) at=1045n
  let bad = (qx and (vx lt 0.9*vs)) or ((not qx) and (vx gt vlo10))
  if bad
    let write_errors = write_errors + 1
    echo "error: cell of column $&ii at 1045n is $&vx"
  end
  let ii = ii + 1
end

echo "t_rwl_ns = $&t_rwl_ns"
echo "t_rwl_fall_ns = $&t_rwl_fall_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "t_rwl_nand_ns = $&t_rwl_nand_ns"
echo "t_rbl_nand_ns = $&t_rbl_nand_ns"
echo "t_pre_ns = $&t_pre_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "t_rbl_ns = $&t_rbl_ns"
echo "t_rrbl_ns = $&t_rrbl_ns"
echo "t_wen_wsel_ns = $&t_wen_wsel_ns"
echo "t_bl_fall_ns = $&t_bl_fall_ns"
echo "t_blb_fall_ns = $&t_blb_fall_ns"
echo "t_bl_restore_ns = $&t_bl_restore_ns"
echo "v_bl_fight_mv = $&v_bl_fight_mv"
echo "e_read_rowdec_fj = $&e_read_rowdec_fj"
echo "e_read_rowdec_vdd_fj = $&e_read_rowdec_vdd_fj"
echo "e_read_rowdec_pins_fj = $&e_read_rowdec_pins_fj"
echo "e_read_coldec_fj = $&e_read_coldec_fj"
echo "e_read_coldec_vdd_fj = $&e_read_coldec_vdd_fj"
echo "e_read_coldec_pins_fj = $&e_read_coldec_pins_fj"
echo "e_rrbl_fj = $&e_rrbl_fj"
echo "i_idle_na = $&i_idle_na"
echo "i_idle_rowdec_na = $&i_idle_rowdec_na"
echo "i_idle_coldec_na = $&i_idle_coldec_na"
echo "i_idle_wdrv_na = $&i_idle_wdrv_na"
echo "v_halfsel_blb_mv = $&v_halfsel_blb_mv"
echo "e_write_wdrv_fj = $&e_write_wdrv_fj"
echo "dec_errors = $&dec_errors"
echo "write_errors = $&write_errors"
let errors = dec_errors + write_errors
echo "errors = $&errors"
.endc
.end
