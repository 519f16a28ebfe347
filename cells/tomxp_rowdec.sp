* tomxp_rowdec: row decoder of tomxp, 16 rows, one WL and one RWL each
* WL[i] = WLEN and (RA == i), RWL[i] = RWLEN and (RA == i); static CMOS, no static current in idle.
* Two 2-to-4 predecoders (NAND2 and inverter) make PH[k] = (RA3..2 == k) and PL[k] = (RA1..0 == k),
* shared by the WL and RWL gates. Row i: NAND3(EN, PL[i mod 4], PH[i div 4]) and an inverter driver.
* The enable arrives last, so its nMOS sits next to the NAND3 output: the lower stack nodes are
* already discharged when it rises.
* Sizing: for ss_cold (FO4 4.4 ns) against the read energy at tt. Every nMOS is L = 0.18: by the
* reverse short-channel effect a 0.40/0.18 nMOS carries 2.3 x the current of 0.40/0.13 at ss_cold
* (3.1 against 1.33 uA) and 1.7 x at tt for 1.4 x the gate. pMOS stay at L = 0.13 (no such gain).
* The enable pMOS of a NAND3 is the one that ends a pulse; the PH/PL pMOS only hold unselected
* rows high while the enable is up, so they are minimum. Idle leakage is mostly the off pMOS of the
* 32 line drivers.
* Estimated wire of the predecode lines (about 47 um along the 16 rows): 5 fF each, until drawn.
.subckt tomxp_rowdec RA3 RA2 RA1 RA0 WLEN RWLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS

* address complements (p 0.20/0.13, n 0.15/0.18): a light load (two NAND2 inputs), off the enable path
xia3_p RA3B RA3 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xia3_n RA3B RA3 VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xia2_p RA2B RA2 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xia2_n RA2B RA2 VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xia1_p RA1B RA1 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xia1_n RA1B RA1 VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xia0_p RA0B RA0 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xia0_n RA0B RA0 VSS VSS sg13_lv_nmos w=0.15u l=0.18u

* predecoder PH[k] = (RA3..2 == k): NAND2 (n 0.30/0.18 in series, p 0.20/0.13) into an inverter
* (p 0.80/0.13, n 0.30/0.18) that lifts the 8 NAND3 inputs of its line and 5 fF of wire; settles ahead of
* the enable (under the RBL rise of a read), so sized for energy: two lines rise in every read
xnph3_pa PHB3 RA2 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph3_pb PHB3 RA3 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph3_na PHB3 RA2 nph3_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnph3_nb nph3_x RA3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xiph3_p PH3 PHB3 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xiph3_n PH3 PHB3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwph3 PH3 VSS 5f
xnph2_pa PHB2 RA2B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph2_pb PHB2 RA3 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph2_na PHB2 RA2B nph2_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnph2_nb nph2_x RA3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xiph2_p PH2 PHB2 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xiph2_n PH2 PHB2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwph2 PH2 VSS 5f
xnph1_pa PHB1 RA2 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph1_pb PHB1 RA3B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph1_na PHB1 RA2 nph1_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnph1_nb nph1_x RA3B VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xiph1_p PH1 PHB1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xiph1_n PH1 PHB1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwph1 PH1 VSS 5f
xnph0_pa PHB0 RA2B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph0_pb PHB0 RA3B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnph0_na PHB0 RA2B nph0_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnph0_nb nph0_x RA3B VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xiph0_p PH0 PHB0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xiph0_n PH0 PHB0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwph0 PH0 VSS 5f

* predecoder PL[k] = (RA1..0 == k): NAND2 (n 0.30/0.18 in series, p 0.20/0.13) into an inverter
* (p 0.80/0.13, n 0.30/0.18) that lifts the 8 NAND3 inputs of its line and 5 fF of wire; settles ahead of
* the enable (under the RBL rise of a read), so sized for energy: two lines rise in every read
xnpl3_pa PLB3 RA0 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl3_pb PLB3 RA1 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl3_na PLB3 RA0 npl3_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnpl3_nb npl3_x RA1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xipl3_p PL3 PLB3 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xipl3_n PL3 PLB3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwpl3 PL3 VSS 5f
xnpl2_pa PLB2 RA0B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl2_pb PLB2 RA1 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl2_na PLB2 RA0B npl2_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnpl2_nb npl2_x RA1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xipl2_p PL2 PLB2 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xipl2_n PL2 PLB2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwpl2 PL2 VSS 5f
xnpl1_pa PLB1 RA0 VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl1_pb PLB1 RA1B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl1_na PLB1 RA0 npl1_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnpl1_nb npl1_x RA1B VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xipl1_p PL1 PLB1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xipl1_n PL1 PLB1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwpl1 PL1 VSS 5f
xnpl0_pa PLB0 RA0B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl0_pb PLB0 RA1B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnpl0_na PLB0 RA0B npl0_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnpl0_nb npl0_x RA1B VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xipl0_p PL0 PLB0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xipl0_n PL0 PLB0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
cwpl0 PL0 VSS 5f

* RWL rows: NAND3(RWLEN, PL, PH): n 0.30/0.18 x3 in series, the enable on top (RWL rise is on the read path: budget 8 ns at ss_cold);
* enable pMOS 0.20/0.13 ends the pulse (its rise turns the driver's nMOS on), PL/PH pMOS 0.15/0.13 hold;
* driver p 1.20/0.13 pulls RWL up through 17 read-stack gates (0.40/0.13) and about 10 fF of wire and coupling;
* driver n 0.30/0.18 pulls it down at the end of the pulse and holds it low in idle
xnrwl15_pa RWLB15 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl15_pb RWLB15 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl15_pc RWLB15 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl15_na RWLB15 RWLEN nrwl15_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl15_nb nrwl15_x PL3 nrwl15_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl15_nc nrwl15_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl15_p RWL15 RWLB15 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl15_n RWL15 RWLB15 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl14_pa RWLB14 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl14_pb RWLB14 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl14_pc RWLB14 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl14_na RWLB14 RWLEN nrwl14_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl14_nb nrwl14_x PL2 nrwl14_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl14_nc nrwl14_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl14_p RWL14 RWLB14 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl14_n RWL14 RWLB14 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl13_pa RWLB13 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl13_pb RWLB13 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl13_pc RWLB13 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl13_na RWLB13 RWLEN nrwl13_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl13_nb nrwl13_x PL1 nrwl13_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl13_nc nrwl13_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl13_p RWL13 RWLB13 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl13_n RWL13 RWLB13 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl12_pa RWLB12 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl12_pb RWLB12 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl12_pc RWLB12 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl12_na RWLB12 RWLEN nrwl12_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl12_nb nrwl12_x PL0 nrwl12_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl12_nc nrwl12_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl12_p RWL12 RWLB12 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl12_n RWL12 RWLB12 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl11_pa RWLB11 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl11_pb RWLB11 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl11_pc RWLB11 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl11_na RWLB11 RWLEN nrwl11_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl11_nb nrwl11_x PL3 nrwl11_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl11_nc nrwl11_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl11_p RWL11 RWLB11 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl11_n RWL11 RWLB11 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl10_pa RWLB10 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl10_pb RWLB10 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl10_pc RWLB10 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl10_na RWLB10 RWLEN nrwl10_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl10_nb nrwl10_x PL2 nrwl10_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl10_nc nrwl10_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl10_p RWL10 RWLB10 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl10_n RWL10 RWLB10 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl9_pa RWLB9 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl9_pb RWLB9 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl9_pc RWLB9 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl9_na RWLB9 RWLEN nrwl9_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl9_nb nrwl9_x PL1 nrwl9_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl9_nc nrwl9_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl9_p RWL9 RWLB9 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl9_n RWL9 RWLB9 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl8_pa RWLB8 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl8_pb RWLB8 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl8_pc RWLB8 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl8_na RWLB8 RWLEN nrwl8_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl8_nb nrwl8_x PL0 nrwl8_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl8_nc nrwl8_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl8_p RWL8 RWLB8 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl8_n RWL8 RWLB8 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl7_pa RWLB7 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl7_pb RWLB7 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl7_pc RWLB7 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl7_na RWLB7 RWLEN nrwl7_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl7_nb nrwl7_x PL3 nrwl7_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl7_nc nrwl7_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl7_p RWL7 RWLB7 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl7_n RWL7 RWLB7 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl6_pa RWLB6 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl6_pb RWLB6 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl6_pc RWLB6 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl6_na RWLB6 RWLEN nrwl6_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl6_nb nrwl6_x PL2 nrwl6_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl6_nc nrwl6_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl6_p RWL6 RWLB6 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl6_n RWL6 RWLB6 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl5_pa RWLB5 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl5_pb RWLB5 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl5_pc RWLB5 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl5_na RWLB5 RWLEN nrwl5_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl5_nb nrwl5_x PL1 nrwl5_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl5_nc nrwl5_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl5_p RWL5 RWLB5 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl5_n RWL5 RWLB5 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl4_pa RWLB4 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl4_pb RWLB4 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl4_pc RWLB4 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl4_na RWLB4 RWLEN nrwl4_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl4_nb nrwl4_x PL0 nrwl4_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl4_nc nrwl4_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl4_p RWL4 RWLB4 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl4_n RWL4 RWLB4 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl3_pa RWLB3 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl3_pb RWLB3 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl3_pc RWLB3 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl3_na RWLB3 RWLEN nrwl3_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl3_nb nrwl3_x PL3 nrwl3_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl3_nc nrwl3_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl3_p RWL3 RWLB3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl3_n RWL3 RWLB3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl2_pa RWLB2 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl2_pb RWLB2 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl2_pc RWLB2 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl2_na RWLB2 RWLEN nrwl2_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl2_nb nrwl2_x PL2 nrwl2_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl2_nc nrwl2_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl2_p RWL2 RWLB2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl2_n RWL2 RWLB2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl1_pa RWLB1 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl1_pb RWLB1 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl1_pc RWLB1 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl1_na RWLB1 RWLEN nrwl1_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl1_nb nrwl1_x PL1 nrwl1_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl1_nc nrwl1_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl1_p RWL1 RWLB1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl1_n RWL1 RWLB1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl0_pa RWLB0 RWLEN VDD VDD sg13_lv_pmos w=0.20u l=0.13u
xnrwl0_pb RWLB0 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl0_pc RWLB0 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnrwl0_na RWLB0 RWLEN nrwl0_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl0_nb nrwl0_x PL0 nrwl0_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnrwl0_nc nrwl0_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdrwl0_p RWL0 RWLB0 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xdrwl0_n RWL0 RWLB0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u

* WL rows: NAND3(WLEN, PL, PH): n 0.30/0.18 x3 in series, the enable on top (WL is not on the read path; its NAND3s still load PH/PL in every read);
* enable pMOS 0.50/0.13 ends the pulse (its rise turns the driver's nMOS on), PL/PH pMOS 0.15/0.13 hold;
* driver p 1.50/0.13 pulls WL up through 32 access gates (0.50/0.13) and about 10 fF of wire and coupling;
* driver n 0.40/0.18 pulls it down at the end of the pulse and holds it low in idle
xnwl15_pa WLB15 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl15_pb WLB15 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl15_pc WLB15 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl15_na WLB15 WLEN nwl15_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl15_nb nwl15_x PL3 nwl15_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl15_nc nwl15_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl15_p WL15 WLB15 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl15_n WL15 WLB15 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl14_pa WLB14 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl14_pb WLB14 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl14_pc WLB14 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl14_na WLB14 WLEN nwl14_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl14_nb nwl14_x PL2 nwl14_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl14_nc nwl14_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl14_p WL14 WLB14 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl14_n WL14 WLB14 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl13_pa WLB13 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl13_pb WLB13 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl13_pc WLB13 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl13_na WLB13 WLEN nwl13_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl13_nb nwl13_x PL1 nwl13_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl13_nc nwl13_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl13_p WL13 WLB13 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl13_n WL13 WLB13 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl12_pa WLB12 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl12_pb WLB12 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl12_pc WLB12 PH3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl12_na WLB12 WLEN nwl12_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl12_nb nwl12_x PL0 nwl12_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl12_nc nwl12_y PH3 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl12_p WL12 WLB12 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl12_n WL12 WLB12 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl11_pa WLB11 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl11_pb WLB11 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl11_pc WLB11 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl11_na WLB11 WLEN nwl11_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl11_nb nwl11_x PL3 nwl11_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl11_nc nwl11_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl11_p WL11 WLB11 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl11_n WL11 WLB11 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl10_pa WLB10 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl10_pb WLB10 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl10_pc WLB10 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl10_na WLB10 WLEN nwl10_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl10_nb nwl10_x PL2 nwl10_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl10_nc nwl10_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl10_p WL10 WLB10 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl10_n WL10 WLB10 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl9_pa WLB9 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl9_pb WLB9 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl9_pc WLB9 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl9_na WLB9 WLEN nwl9_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl9_nb nwl9_x PL1 nwl9_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl9_nc nwl9_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl9_p WL9 WLB9 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl9_n WL9 WLB9 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl8_pa WLB8 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl8_pb WLB8 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl8_pc WLB8 PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl8_na WLB8 WLEN nwl8_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl8_nb nwl8_x PL0 nwl8_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl8_nc nwl8_y PH2 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl8_p WL8 WLB8 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl8_n WL8 WLB8 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl7_pa WLB7 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl7_pb WLB7 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl7_pc WLB7 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl7_na WLB7 WLEN nwl7_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl7_nb nwl7_x PL3 nwl7_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl7_nc nwl7_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl7_p WL7 WLB7 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl7_n WL7 WLB7 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl6_pa WLB6 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl6_pb WLB6 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl6_pc WLB6 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl6_na WLB6 WLEN nwl6_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl6_nb nwl6_x PL2 nwl6_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl6_nc nwl6_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl6_p WL6 WLB6 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl6_n WL6 WLB6 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl5_pa WLB5 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl5_pb WLB5 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl5_pc WLB5 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl5_na WLB5 WLEN nwl5_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl5_nb nwl5_x PL1 nwl5_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl5_nc nwl5_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl5_p WL5 WLB5 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl5_n WL5 WLB5 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl4_pa WLB4 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl4_pb WLB4 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl4_pc WLB4 PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl4_na WLB4 WLEN nwl4_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl4_nb nwl4_x PL0 nwl4_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl4_nc nwl4_y PH1 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl4_p WL4 WLB4 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl4_n WL4 WLB4 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl3_pa WLB3 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl3_pb WLB3 PL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl3_pc WLB3 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl3_na WLB3 WLEN nwl3_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl3_nb nwl3_x PL3 nwl3_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl3_nc nwl3_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl3_p WL3 WLB3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl3_n WL3 WLB3 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl2_pa WLB2 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl2_pb WLB2 PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl2_pc WLB2 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl2_na WLB2 WLEN nwl2_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl2_nb nwl2_x PL2 nwl2_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl2_nc nwl2_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl2_p WL2 WLB2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl2_n WL2 WLB2 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl1_pa WLB1 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl1_pb WLB1 PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl1_pc WLB1 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl1_na WLB1 WLEN nwl1_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl1_nb nwl1_x PL1 nwl1_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl1_nc nwl1_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl1_p WL1 WLB1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl1_n WL1 WLB1 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
xnwl0_pa WLB0 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xnwl0_pb WLB0 PL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl0_pc WLB0 PH0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnwl0_na WLB0 WLEN nwl0_x VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl0_nb nwl0_x PL0 nwl0_y VSS sg13_lv_nmos w=0.30u l=0.18u
xnwl0_nc nwl0_y PH0 VSS VSS sg13_lv_nmos w=0.30u l=0.18u
xdwl0_p WL0 WLB0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
xdwl0_n WL0 WLB0 VSS VSS sg13_lv_nmos w=0.40u l=0.18u
.ends tomxp_rowdec
