* tomxp_wdrv: write drivers of tomxp, one pair of tri-state inverters per column
* Column c = 4b + j: while WSEL[j] is high, BL[c] = DIN[b] and BLB[c] = not DIN[b]; while it is low
* both tri-states are off and two pMOS gated by WSEL[j] hold BL[c] and BLB[c] at VDD, so no line
* floats. Tri-state: data device at the rail, enable device at the output (WSEL comes last, so the
* inner node is already set). Static CMOS, no static current in idle.
* DIN and WSEL settle in the low phase of CLK, before the edge (the control's input latches and its
* ARM latch): BL and BLB of a write are driven before WL rises.
* Sizing: the pull-down sinks BL near 0 V against the cell's long-L pull-up through its access device
* (about 0.5 uA at sf_cold): BL stays within 14 mV of VSS at ss_cold. The hold is weak on purpose: in a
* write the 12 half-selected cells of the row pull their 0-side line down through access and
* pull-down against it for the whole WL pulse, so its current is the write energy (a line pulled down
* towards the cell's 0 node only steadies that cell); it must still restore the lines before the
* next WL.

* inverter: nMOS L = 0.18, pMOS L = 0.13; sizes given at each instance
.subckt tomxp_wdrv_inv A Y VDD VSS wp=0.40u wn=0.20u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.18u
.ends tomxp_wdrv_inv

* One line: tri-state inverter of DB (the line takes not DB) enabled by EN (ENB = not EN), and the
* hold pMOS gated by EN.
* Pull-down n 0.70/0.18 x2 in series, L = 0.18 for its current at ss_cold (BL to 10 % of VDD about
* 6 ns after WSEL there); pull-up p 0.40/0.13 x2 in series (it only keeps a line high that is
* already high); hold p 0.15/0.30: L = 0.30 gives more current than L = 0.13 at ss_cold (0.38 against
* 0.31 uA) and half of it at tt (1.25 against 2.68 uA), so the half-select current is low where
* energy is judged and the restore (about 30 ns at ss_cold) stays short.
.subckt tomxp_wdrv_line DB EN ENB LINE VDD VSS
xpd u    DB  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xpe LINE ENB u   VDD sg13_lv_pmos w=0.40u l=0.13u
xne LINE EN  v   VSS sg13_lv_nmos w=0.70u l=0.18u
xnd v    DB  VSS VSS sg13_lv_nmos w=0.70u l=0.18u
xph LINE EN  VDD VDD sg13_lv_pmos w=0.15u l=0.30u
.ends tomxp_wdrv_line

* One column: BL = DIN, BLB = not DIN while selected
.subckt tomxp_wdrv_col DIN DINB WSEL WSELB BL BLB VDD VSS
xbl  DINB WSEL WSELB BL  VDD VSS tomxp_wdrv_line
xblb DIN  WSEL WSELB BLB VDD VSS tomxp_wdrv_line
.ends tomxp_wdrv_col

.subckt tomxp_wdrv DIN3 DIN2 DIN1 DIN0 WSEL3 WSEL2 WSEL1 WSEL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0 VDD VSS

* DINB[b] = not DIN[b] (p 0.40, n 0.20/0.18): the data gates of the four BL tri-states of bit b;
* DIN settles with the address, ahead of WSEL, so it is off the timing path
xid3 DIN3 DINB3 VDD VSS tomxp_wdrv_inv
xid2 DIN2 DINB2 VDD VSS tomxp_wdrv_inv
xid1 DIN1 DINB1 VDD VSS tomxp_wdrv_inv
xid0 DIN0 DINB0 VDD VSS tomxp_wdrv_inv

* WSELB[j] = not WSEL[j] (p 1.00, n 0.40/0.18): the pMOS enables of the eight tri-states of position j
* (the driven-high side is already high when WSEL rises, so this edge is not critical)
xiw3 WSEL3 WSELB3 VDD VSS tomxp_wdrv_inv wp=1.00u wn=0.40u
xiw2 WSEL2 WSELB2 VDD VSS tomxp_wdrv_inv wp=1.00u wn=0.40u
xiw1 WSEL1 WSELB1 VDD VSS tomxp_wdrv_inv wp=1.00u wn=0.40u
xiw0 WSEL0 WSELB0 VDD VSS tomxp_wdrv_inv wp=1.00u wn=0.40u

* columns c = 4b + j: data bit b, position j
xc15 DIN3 DINB3 WSEL3 WSELB3 BL15 BLB15 VDD VSS tomxp_wdrv_col
xc14 DIN3 DINB3 WSEL2 WSELB2 BL14 BLB14 VDD VSS tomxp_wdrv_col
xc13 DIN3 DINB3 WSEL1 WSELB1 BL13 BLB13 VDD VSS tomxp_wdrv_col
xc12 DIN3 DINB3 WSEL0 WSELB0 BL12 BLB12 VDD VSS tomxp_wdrv_col
xc11 DIN2 DINB2 WSEL3 WSELB3 BL11 BLB11 VDD VSS tomxp_wdrv_col
xc10 DIN2 DINB2 WSEL2 WSELB2 BL10 BLB10 VDD VSS tomxp_wdrv_col
xc9  DIN2 DINB2 WSEL1 WSELB1 BL9  BLB9  VDD VSS tomxp_wdrv_col
xc8  DIN2 DINB2 WSEL0 WSELB0 BL8  BLB8  VDD VSS tomxp_wdrv_col
xc7  DIN1 DINB1 WSEL3 WSELB3 BL7  BLB7  VDD VSS tomxp_wdrv_col
xc6  DIN1 DINB1 WSEL2 WSELB2 BL6  BLB6  VDD VSS tomxp_wdrv_col
xc5  DIN1 DINB1 WSEL1 WSELB1 BL5  BLB5  VDD VSS tomxp_wdrv_col
xc4  DIN1 DINB1 WSEL0 WSELB0 BL4  BLB4  VDD VSS tomxp_wdrv_col
xc3  DIN0 DINB0 WSEL3 WSELB3 BL3  BLB3  VDD VSS tomxp_wdrv_col
xc2  DIN0 DINB0 WSEL2 WSELB2 BL2  BLB2  VDD VSS tomxp_wdrv_col
xc1  DIN0 DINB0 WSEL1 WSELB1 BL1  BLB1  VDD VSS tomxp_wdrv_col
xc0  DIN0 DINB0 WSEL0 WSELB0 BL0  BLB0  VDD VSS tomxp_wdrv_col
.ends tomxp_wdrv
