* tomxp_coldec: placeholder, ports only
.subckt tomxp_coldec CA1 CA0 RBLEN RREN WEN
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RRBL WSEL3 WSEL2 WSEL1 WSEL0 VDD VSS
.ends tomxp_coldec
