* tomxp: 256-bit (64 x 4) near-threshold 9T SRAM macro, top level.
* Pins: CLK CE WE A5..A0 D3..D0 Q3..Q0 VDD (periphery) VDDA (array and replica column) VSS.
* CE = 1, WE = 0 reads; CE = 1, WE = 1 writes; CE = 0 does nothing. A, D, CE and WE are sampled on the
* rising CLK edge; Q changes once per read, at the strobe, and holds through writes and idle cycles.
*
* This file wires the blocks and includes the periphery's files. It does not include the array:
* tomxp_array comes only from the netlist that signoff supplies, the extraction of the drawn array
* (layout/tomxp_array.py), with its wiring capacitance; so the top can never run on a second copy of
* it, and every macro bench checks that (benches/array_check.py).
.include tomxp_ctrl.sp
.include tomxp_rowdec.sp
.include tomxp_coldec.sp
.include tomxp_wdrv.sp
.include tomxp_sense.sp

.subckt tomxp CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 VDD VDDA VSS
* VDD reaches each periphery block through a 0 V source, a wire whose current a bench can read
* (i(v.xdut.vs_ctrl) and so on): the energy bench splits the periphery's energy by block this way.
vs_ctrl   VDD VDD_CTRL   0
vs_rowdec VDD VDD_ROWDEC 0
vs_coldec VDD VDD_COLDEC 0
vs_wdrv   VDD VDD_WDRV   0
vs_sense  VDD VDD_SENSE  0
xctrl CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE
+ RA3 RA2 RA1 RA0 CA1 CA0 DIN3 DIN2 DIN1 DIN0 RWLEN WLEN RBLEN RREN WEN EVAL SAE VDD_CTRL VSS tomxp_ctrl
xrowdec RA3 RA2 RA1 RA0 WLEN RWLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD_ROWDEC VSS tomxp_rowdec
xcoldec CA1 CA0 RBLEN RREN WEN
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RPRE WSEL3 WSEL2 WSEL1 WSEL0 VDD_COLDEC VSS tomxp_coldec
xwdrv DIN3 DIN2 DIN1 DIN0 WSEL3 WSEL2 WSEL1 WSEL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0 VDD_WDRV VSS tomxp_wdrv
* The array's RRBL (the replica cells' column devices) is held at VDDA: the replica discharges RSBL
* whenever its row's RWL is high, and RPRE (the replica column's precharge, from the column decoder)
* keeps RSBL's precharge off from the low phase until RWL has fallen (review finding D2: RRBL's
* swing cost 12.3 fJ a read)
xarray WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 VDDA
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ SBL15 SBL14 SBL13 SBL12 SBL11 SBL10 SBL9 SBL8 SBL7 SBL6 SBL5 SBL4 SBL3 SBL2 SBL1 SBL0 RSBL VDDA VSS tomxp_array
xsense SBL15 SBL14 SBL13 SBL12 SBL11 SBL10 SBL9 SBL8 SBL7 SBL6 SBL5 SBL4 SBL3 SBL2 SBL1 SBL0 RSBL
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RPRE EVAL SAE Q3 Q2 Q1 Q0 RDONE VDD_SENSE VSS tomxp_sense
.ends tomxp
