* tomxp_rowdec: placeholder, ports only
.subckt tomxp_rowdec RA3 RA2 RA1 RA0 WLEN RWLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS
.ends tomxp_rowdec
