* tomxp_wdrv: write drivers of tomxp, one pair of tri-state inverters per column
* Column c = 4b + j: while WSEL[j] is high, BL[c] = DIN[b] and BLB[c] = not DIN[b]; while it is low
* both tri-states are off and two pMOS gated by WSEL[j] hold BL[c] and BLB[c] at VDD, so no line
* floats. Tri-state: data device at the rail, enable device at the output (WSEL comes last, so the
* inner node is already set). Static CMOS, no static current in idle.
* Sizing: the pull-down sinks BL near 0 V against the cell's long-L pull-up through its access device
* (about 0.5 uA at sf_cold): BL stays within 14 mV of VSS at ss_cold. The hold is weak on purpose: in a write the 12
* half-selected cells of the row pull their 0-side line down through access and pull-down against it
* for the whole WL pulse, so its current is the write energy (a line pulled down towards the cell's 0
* node only steadies that cell); it must still restore the lines before the next WL.
.subckt tomxp_wdrv DIN3 DIN2 DIN1 DIN0 WSEL3 WSEL2 WSEL1 WSEL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0 VDD VSS

* DINB[b] = not DIN[b] (p 0.40/0.13, n 0.20/0.18): the data gates of the four BL tri-states of bit b;
* DIN settles with the address, ahead of WSEL, so it is off the timing path
xidin3_p DINB3 DIN3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xidin3_n DINB3 DIN3 VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xidin2_p DINB2 DIN2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xidin2_n DINB2 DIN2 VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xidin1_p DINB1 DIN1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xidin1_n DINB1 DIN1 VSS VSS sg13_lv_nmos w=0.20u l=0.18u
xidin0_p DINB0 DIN0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xidin0_n DINB0 DIN0 VSS VSS sg13_lv_nmos w=0.20u l=0.18u

* WSELB[j] = not WSEL[j] (p 1.00/0.13, n 0.40/0.18): the pMOS enables of the eight tri-states of position j
* (the driven-high side is already high when WSEL rises, so this edge is not critical)
xiws3_p WSELB3 WSEL3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xiws3_n WSELB3 WSEL3 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xiws2_p WSELB2 WSEL2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xiws2_n WSELB2 WSEL2 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xiws1_p WSELB1 WSEL1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xiws1_n WSELB1 WSEL1 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xiws0_p WSELB0 WSEL0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xiws0_n WSELB0 WSEL0 VSS VSS sg13_lv_nmos w=0.40u l=0.18u

* per line: tri-state pull-down n 0.70/0.18 x2 in series, L = 0.18 for its current at ss_cold
* (BL to 10 % of VDD about 6 ns after WSEL there); pull-up p 0.40/0.13 x2 in series (it only keeps a
* line high that is already high); hold p 0.15/0.30: L = 0.30 gives more current than L = 0.13 at
* ss_cold (0.38 against 0.31 uA) and half of it at tt (1.25 against 2.68 uA), so the half-select
* current is low where energy is judged and the restore (about 30 ns at ss_cold) stays short
* Order per line: data pMOS, enable pMOS, enable nMOS, data nMOS, hold pMOS.
xbl15_pd bl15_u DINB3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl15_pe BL15 WSELB3 bl15_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl15_ne BL15 WSEL3 bl15_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl15_nd bl15_v DINB3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl15_ph BL15 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb15_pd blb15_u DIN3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb15_pe BLB15 WSELB3 blb15_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb15_ne BLB15 WSEL3 blb15_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb15_nd blb15_v DIN3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb15_ph BLB15 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl14_pd bl14_u DINB3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl14_pe BL14 WSELB2 bl14_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl14_ne BL14 WSEL2 bl14_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl14_nd bl14_v DINB3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl14_ph BL14 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb14_pd blb14_u DIN3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb14_pe BLB14 WSELB2 blb14_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb14_ne BLB14 WSEL2 blb14_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb14_nd blb14_v DIN3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb14_ph BLB14 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl13_pd bl13_u DINB3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl13_pe BL13 WSELB1 bl13_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl13_ne BL13 WSEL1 bl13_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl13_nd bl13_v DINB3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl13_ph BL13 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb13_pd blb13_u DIN3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb13_pe BLB13 WSELB1 blb13_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb13_ne BLB13 WSEL1 blb13_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb13_nd blb13_v DIN3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb13_ph BLB13 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl12_pd bl12_u DINB3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl12_pe BL12 WSELB0 bl12_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl12_ne BL12 WSEL0 bl12_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl12_nd bl12_v DINB3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl12_ph BL12 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb12_pd blb12_u DIN3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb12_pe BLB12 WSELB0 blb12_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb12_ne BLB12 WSEL0 blb12_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb12_nd blb12_v DIN3 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb12_ph BLB12 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl11_pd bl11_u DINB2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl11_pe BL11 WSELB3 bl11_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl11_ne BL11 WSEL3 bl11_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl11_nd bl11_v DINB2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl11_ph BL11 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb11_pd blb11_u DIN2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb11_pe BLB11 WSELB3 blb11_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb11_ne BLB11 WSEL3 blb11_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb11_nd blb11_v DIN2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb11_ph BLB11 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl10_pd bl10_u DINB2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl10_pe BL10 WSELB2 bl10_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl10_ne BL10 WSEL2 bl10_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl10_nd bl10_v DINB2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl10_ph BL10 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb10_pd blb10_u DIN2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb10_pe BLB10 WSELB2 blb10_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb10_ne BLB10 WSEL2 blb10_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb10_nd blb10_v DIN2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb10_ph BLB10 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl9_pd bl9_u DINB2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl9_pe BL9 WSELB1 bl9_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl9_ne BL9 WSEL1 bl9_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl9_nd bl9_v DINB2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl9_ph BL9 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb9_pd blb9_u DIN2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb9_pe BLB9 WSELB1 blb9_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb9_ne BLB9 WSEL1 blb9_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb9_nd blb9_v DIN2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb9_ph BLB9 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl8_pd bl8_u DINB2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl8_pe BL8 WSELB0 bl8_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl8_ne BL8 WSEL0 bl8_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl8_nd bl8_v DINB2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl8_ph BL8 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb8_pd blb8_u DIN2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb8_pe BLB8 WSELB0 blb8_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb8_ne BLB8 WSEL0 blb8_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb8_nd blb8_v DIN2 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb8_ph BLB8 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl7_pd bl7_u DINB1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl7_pe BL7 WSELB3 bl7_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl7_ne BL7 WSEL3 bl7_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl7_nd bl7_v DINB1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl7_ph BL7 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb7_pd blb7_u DIN1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb7_pe BLB7 WSELB3 blb7_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb7_ne BLB7 WSEL3 blb7_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb7_nd blb7_v DIN1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb7_ph BLB7 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl6_pd bl6_u DINB1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl6_pe BL6 WSELB2 bl6_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl6_ne BL6 WSEL2 bl6_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl6_nd bl6_v DINB1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl6_ph BL6 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb6_pd blb6_u DIN1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb6_pe BLB6 WSELB2 blb6_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb6_ne BLB6 WSEL2 blb6_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb6_nd blb6_v DIN1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb6_ph BLB6 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl5_pd bl5_u DINB1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl5_pe BL5 WSELB1 bl5_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl5_ne BL5 WSEL1 bl5_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl5_nd bl5_v DINB1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl5_ph BL5 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb5_pd blb5_u DIN1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb5_pe BLB5 WSELB1 blb5_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb5_ne BLB5 WSEL1 blb5_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb5_nd blb5_v DIN1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb5_ph BLB5 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl4_pd bl4_u DINB1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl4_pe BL4 WSELB0 bl4_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl4_ne BL4 WSEL0 bl4_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl4_nd bl4_v DINB1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl4_ph BL4 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb4_pd blb4_u DIN1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb4_pe BLB4 WSELB0 blb4_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb4_ne BLB4 WSEL0 blb4_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb4_nd blb4_v DIN1 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb4_ph BLB4 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl3_pd bl3_u DINB0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl3_pe BL3 WSELB3 bl3_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl3_ne BL3 WSEL3 bl3_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl3_nd bl3_v DINB0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl3_ph BL3 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb3_pd blb3_u DIN0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb3_pe BLB3 WSELB3 blb3_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb3_ne BLB3 WSEL3 blb3_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb3_nd blb3_v DIN0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb3_ph BLB3 WSEL3 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl2_pd bl2_u DINB0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl2_pe BL2 WSELB2 bl2_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl2_ne BL2 WSEL2 bl2_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl2_nd bl2_v DINB0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl2_ph BL2 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb2_pd blb2_u DIN0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb2_pe BLB2 WSELB2 blb2_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb2_ne BLB2 WSEL2 blb2_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb2_nd blb2_v DIN0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb2_ph BLB2 WSEL2 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl1_pd bl1_u DINB0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl1_pe BL1 WSELB1 bl1_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl1_ne BL1 WSEL1 bl1_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl1_nd bl1_v DINB0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl1_ph BL1 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb1_pd blb1_u DIN0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb1_pe BLB1 WSELB1 blb1_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb1_ne BLB1 WSEL1 blb1_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb1_nd blb1_v DIN0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb1_ph BLB1 WSEL1 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xbl0_pd bl0_u DINB0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xbl0_pe BL0 WSELB0 bl0_u VDD sg13_lv_pmos w=0.40u l=0.13u
xbl0_ne BL0 WSEL0 bl0_v VSS sg13_lv_nmos w=0.70u l=0.18u
xbl0_nd bl0_v DINB0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xbl0_ph BL0 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
xblb0_pd blb0_u DIN0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xblb0_pe BLB0 WSELB0 blb0_u VDD sg13_lv_pmos w=0.40u l=0.13u
xblb0_ne BLB0 WSEL0 blb0_v VSS sg13_lv_nmos w=0.70u l=0.18u
xblb0_nd blb0_v DIN0 VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xblb0_ph BLB0 WSEL0 VDD VDD sg13_lv_pmos w=0.15u l=0.30u
.ends tomxp_wdrv
