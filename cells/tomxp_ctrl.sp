* tomxp_ctrl: placeholder, ports only
.subckt tomxp_ctrl CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE
+ RA3 RA2 RA1 RA0 CA1 CA0 DIN3 DIN2 DIN1 DIN0 RWLEN WLEN RBLEN RREN WEN EVAL SAE VDD VSS
.ends tomxp_ctrl
