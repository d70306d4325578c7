* clads_columns

.subckt clads_column_slice WSEL_N PDN SEL PCH WD WD_N BL WWLA WWLB SN VDD VDDP VSS

* WWLA DRIVER (write 0)
XPA1 nora WD VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2    ; series pair, 16 MP3 + MN3 gates + 10 fF
XPA2 WWLA WSEL_N nora VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XNA1 WWLA WSEL_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  ; ends the write in one stage
XNA2 WWLA WD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* WWLB DRIVER (write 1)
XPB1 norb WD_N VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2  ; series pair, 16 MP4 + MN4 gates + 10 fF
XPB2 WWLB WSEL_N norb VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XNB1 WWLB WSEL_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNB2 WWLB WD_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* BIT LINE
XPRE BL PCH VDD VDD sg13_lv_pmos w=1u l=0.13u      ; 16 MN5 drains + 12 fF back to VDD in under 1 ns
XPD BL PDN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  ; holds BL near 0 against the written cell
XMUX BL SEL SN VSS sg13_lv_nmos w=1u l=0.13u       ; small next to BL, four of them load SN
.ends

.subckt clads_columns CA0 CA1 WD0 WD1 WD2 WD3 WR_EN PRE_B
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WWLA0 WWLA1 WWLA2 WWLA3 WWLA4 WWLA5 WWLA6 WWLA7 WWLA8 WWLA9 WWLA10 WWLA11 WWLA12 WWLA13 WWLA14 WWLA15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ SN0 SN1 SN2 SN3 VDD VDDP VSS

* INPUT BUFFERS
XPC0A ca0_n CA0 VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNC0A ca0_n CA0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPC0B ca0_buf ca0_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNC0B ca0_buf ca0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPC1A ca1_n CA1 VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNC1A ca1_n CA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPC1B ca1_buf ca1_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNC1B ca1_buf ca1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XPD0A wd0_n WD0 VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ; 4 NOR inputs + buffer
XND0A wd0_n WD0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPD0B wd0_buf wd0_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2 ; 4 NOR inputs
XND0B wd0_buf wd0_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD1A wd1_n WD1 VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XND1A wd1_n WD1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPD1B wd1_buf wd1_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2
XND1B wd1_buf wd1_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD2A wd2_n WD2 VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XND2A wd2_n WD2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPD2B wd2_buf wd2_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2
XND2B wd2_buf wd2_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD3A wd3_n WD3 VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XND3A wd3_n WD3 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPD3B wd3_buf wd3_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2
XND3B wd3_buf wd3_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u

XPWA wr_n WR_EN VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ; fast rise ends the write promptly
XNWA wr_n WR_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XPPA pre_n PRE_B VDDP VDDP sg13_lv_pmos w=1u l=0.13u ; 4 NAND inputs
XNPA pre_n PRE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* COLUMN SELECT
XPS0A sel0_n ca1_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS0B sel0_n ca0_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS0A sel0_n ca1_n ns0 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS0B ns0 ca0_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS0C sel0 sel0_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u ; 4 mux gates + 1 NAND input
XNS0C sel0 sel0_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XPS1A sel1_n ca1_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS1B sel1_n ca0_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS1A sel1_n ca1_n ns1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS1B ns1 ca0_buf VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS1C sel1 sel1_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNS1C sel1 sel1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XPS2A sel2_n ca1_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS2B sel2_n ca0_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS2A sel2_n ca1_buf ns2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS2B ns2 ca0_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS2C sel2 sel2_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNS2C sel2 sel2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XPS3A sel3_n ca1_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS3B sel3_n ca0_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS3A sel3_n ca1_buf ns3 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS3B ns3 ca0_buf VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS3C sel3 sel3_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNS3C sel3 sel3_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* WRITE ENABLE DELAY
* The internal write enable rises only after this chain, so CA and WD have settled and the
* refresh word lines are low before any WWLA, WWLB or BL pull-down turns on. It falls with
* WR_EN through four stages, because the refresh word lines rise only 0.5 ns after WR_EN falls.
XPL1 wr_delay1 wr_n VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u ; long L sets the delay
XNL1 wr_delay1 wr_n VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPL2 wr_delay_n wr_delay1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNL2 wr_delay_n wr_delay1 VSS VSS sg13_lv_nmos w=0.15u l=0.35u

XPG1 ng1 wr_delay_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2
XPG2 wr_int wr_n ng1 VDDP sg13_lv_pmos w=3u l=0.13u ng=2
XNG1 wr_int wr_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; 4 group NAND inputs, fast fall
XNG2 wr_int wr_delay_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* GROUP DRIVERS
* The precharge gate of a column group is held off while its write pull-down is still on,
* so BL precharge never fights an open write path at the end of a write.
XPW0A wsel0_n wr_int VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 ; 8 NOR inputs + pull-down and precharge gates
XPW0B wsel0_n sel0 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNW0A wsel0_n wr_int nw0 VSS sg13_lv_nmos w=3u l=0.13u ng=2
XNW0B nw0 sel0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPW0D pdn0 wsel0_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ; 4 pull-down gates
XNW0D pdn0 wsel0_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPH0A pch0 pre_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u ; 4 precharge gates
XPH0B pch0 wsel0_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNH0A pch0 pre_n nh0 VSS sg13_lv_nmos w=1u l=0.13u
XNH0B nh0 wsel0_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPW1A wsel1_n wr_int VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XPW1B wsel1_n sel1 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNW1A wsel1_n wr_int nw1 VSS sg13_lv_nmos w=3u l=0.13u ng=2
XNW1B nw1 sel1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPW1D pdn1 wsel1_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNW1D pdn1 wsel1_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPH1A pch1 pre_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPH1B pch1 wsel1_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNH1A pch1 pre_n nh1 VSS sg13_lv_nmos w=1u l=0.13u
XNH1B nh1 wsel1_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPW2A wsel2_n wr_int VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XPW2B wsel2_n sel2 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNW2A wsel2_n wr_int nw2 VSS sg13_lv_nmos w=3u l=0.13u ng=2
XNW2B nw2 sel2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPW2D pdn2 wsel2_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNW2D pdn2 wsel2_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPH2A pch2 pre_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPH2B pch2 wsel2_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNH2A pch2 pre_n nh2 VSS sg13_lv_nmos w=1u l=0.13u
XNH2B nh2 wsel2_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPW3A wsel3_n wr_int VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XPW3B wsel3_n sel3 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNW3A wsel3_n wr_int nw3 VSS sg13_lv_nmos w=3u l=0.13u ng=2
XNW3B nw3 sel3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPW3D pdn3 wsel3_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNW3D pdn3 wsel3_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPH3A pch3 pre_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPH3B pch3 wsel3_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNH3A pch3 pre_n nh3 VSS sg13_lv_nmos w=1u l=0.13u
XNH3B nh3 wsel3_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* COLUMNS (p = 4b + c)
XCOL0 wsel0_n pdn0 sel0 pch0 wd0_buf wd0_n BL0 WWLA0 WWLB0 SN0 VDD VDDP VSS clads_column_slice
XCOL1 wsel1_n pdn1 sel1 pch1 wd0_buf wd0_n BL1 WWLA1 WWLB1 SN0 VDD VDDP VSS clads_column_slice
XCOL2 wsel2_n pdn2 sel2 pch2 wd0_buf wd0_n BL2 WWLA2 WWLB2 SN0 VDD VDDP VSS clads_column_slice
XCOL3 wsel3_n pdn3 sel3 pch3 wd0_buf wd0_n BL3 WWLA3 WWLB3 SN0 VDD VDDP VSS clads_column_slice
XCOL4 wsel0_n pdn0 sel0 pch0 wd1_buf wd1_n BL4 WWLA4 WWLB4 SN1 VDD VDDP VSS clads_column_slice
XCOL5 wsel1_n pdn1 sel1 pch1 wd1_buf wd1_n BL5 WWLA5 WWLB5 SN1 VDD VDDP VSS clads_column_slice
XCOL6 wsel2_n pdn2 sel2 pch2 wd1_buf wd1_n BL6 WWLA6 WWLB6 SN1 VDD VDDP VSS clads_column_slice
XCOL7 wsel3_n pdn3 sel3 pch3 wd1_buf wd1_n BL7 WWLA7 WWLB7 SN1 VDD VDDP VSS clads_column_slice
XCOL8 wsel0_n pdn0 sel0 pch0 wd2_buf wd2_n BL8 WWLA8 WWLB8 SN2 VDD VDDP VSS clads_column_slice
XCOL9 wsel1_n pdn1 sel1 pch1 wd2_buf wd2_n BL9 WWLA9 WWLB9 SN2 VDD VDDP VSS clads_column_slice
XCOL10 wsel2_n pdn2 sel2 pch2 wd2_buf wd2_n BL10 WWLA10 WWLB10 SN2 VDD VDDP VSS clads_column_slice
XCOL11 wsel3_n pdn3 sel3 pch3 wd2_buf wd2_n BL11 WWLA11 WWLB11 SN2 VDD VDDP VSS clads_column_slice
XCOL12 wsel0_n pdn0 sel0 pch0 wd3_buf wd3_n BL12 WWLA12 WWLB12 SN3 VDD VDDP VSS clads_column_slice
XCOL13 wsel1_n pdn1 sel1 pch1 wd3_buf wd3_n BL13 WWLA13 WWLB13 SN3 VDD VDDP VSS clads_column_slice
XCOL14 wsel2_n pdn2 sel2 pch2 wd3_buf wd3_n BL14 WWLA14 WWLB14 SN3 VDD VDDP VSS clads_column_slice
XCOL15 wsel3_n pdn3 sel3 pch3 wd3_buf wd3_n BL15 WWLA15 WWLB15 SN3 VDD VDDP VSS clads_column_slice
.ends
