* tomxp_sense: placeholder, ports only
.subckt tomxp_sense SBL15 SBL14 SBL13 SBL12 SBL11 SBL10 SBL9 SBL8 SBL7 SBL6 SBL5 SBL4 SBL3 SBL2 SBL1 SBL0 RSBL
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RRBL EVAL SAE Q3 Q2 Q1 Q0 RDONE VDD VSS
.ends tomxp_sense
