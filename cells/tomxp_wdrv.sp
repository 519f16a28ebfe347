* tomxp_wdrv: placeholder, ports only
.subckt tomxp_wdrv DIN3 DIN2 DIN1 DIN0 WSEL3 WSEL2 WSEL1 WSEL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0 VDD VSS
.ends tomxp_wdrv
