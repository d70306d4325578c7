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
XPRE BL PCH VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; 16 MN5 drains + 12 fF from 0 V inside the read's precharge window
XPD BL PDN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  ; holds BL near 0 against the written cell
XMUX BL SEL SN VSS sg13_lv_nmos w=1u l=0.13u       ; small next to BL, four of them load SN
.ends

.subckt clads_column_group WRITE SEL PRECHARGE REF WSEL_N PDN PCH VDDP VSS

XPWA WSEL_N WRITE VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 ; 8 NOR inputs + pull-down and precharge gates
XPWB WSEL_N SEL VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNWA WSEL_N WRITE nw VSS sg13_lv_nmos w=3u l=0.13u ng=2
XNWB nw SEL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPWD PDN WSEL_N VDDP VDDP sg13_lv_pmos w=2u l=0.13u ; 4 pull-down gates
XNWD PDN WSEL_N VSS VSS sg13_lv_nmos w=1u l=0.13u

* BL PRECHARGE
* Only the selected group precharges, in a read's window and in the refresh. The write select
* holds the precharge off while the group's pull-down is on, so the BL precharge never fights
* an open write path.
XPHA PCH WSEL_N VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPHD PCH SEL VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPHB PCH REF ph VDDP sg13_lv_pmos w=4u l=0.13u ng=2       ; series pair ends the window as VVSS falls
XPHC ph PRECHARGE VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2 ; PRECHARGE reaches all four groups, so its gates are small
XNHA PCH PRECHARGE nh VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 ; 4 precharge gates, three in series
XNHC PCH REF nh VSS sg13_lv_nmos w=1u l=0.13u
XNHB nh SEL ns VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNHD ns WSEL_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends

.subckt clads_columns CA0 CA1 WD0 WD1 WD2 WD3 WRITE REF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WWLA0 WWLA1 WWLA2 WWLA3 WWLA4 WWLA5 WWLA6 WWLA7 WWLA8 WWLA9 WWLA10 WWLA11 WWLA12 WWLA13 WWLA14 WWLA15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ SN0 SN1 SN2 SN3
+ SEL0 SEL1 SEL2 SEL3 WSEL0_N WSEL1_N WSEL2_N WSEL3_N PDN0 PDN1 PDN2 PDN3 PCH0 PCH1 PCH2 PCH3
+ PRECHARGE WR_INT VDD VDDP VSS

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

* The write pulse comes self-timed from the timing block, after the refresh, so CA and WD
* have long settled and need no delay here.
XPWA wr_n WRITE VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNWA wr_n WRITE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPWB WR_INT wr_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2 ; 4 group NAND inputs, fast fall ends the write
XNWB WR_INT wr_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* COLUMN SELECT
XPS0A sel0_n ca1_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS0B sel0_n ca0_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS0A sel0_n ca1_n ns0 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS0B ns0 ca0_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS0C SEL0 sel0_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2 ; 4 mux gates + 3 group gate inputs
XNS0C SEL0 sel0_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPS1A sel1_n ca1_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS1B sel1_n ca0_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS1A sel1_n ca1_n ns1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS1B ns1 ca0_buf VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS1C SEL1 sel1_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
XNS1C SEL1 sel1_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPS2A sel2_n ca1_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS2B sel2_n ca0_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS2A sel2_n ca1_buf ns2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS2B ns2 ca0_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS2C SEL2 sel2_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
XNS2C SEL2 sel2_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPS3A sel3_n ca1_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XPS3B sel3_n ca0_buf VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNS3A sel3_n ca1_buf ns3 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS3B ns3 ca0_buf VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS3C SEL3 sel3_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
XNS3C SEL3 sel3_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* GROUP DRIVERS
Xgroup0 WR_INT SEL0 PRECHARGE REF WSEL0_N PDN0 PCH0 VDDP VSS clads_column_group
Xgroup1 WR_INT SEL1 PRECHARGE REF WSEL1_N PDN1 PCH1 VDDP VSS clads_column_group
Xgroup2 WR_INT SEL2 PRECHARGE REF WSEL2_N PDN2 PCH2 VDDP VSS clads_column_group
Xgroup3 WR_INT SEL3 PRECHARGE REF WSEL3_N PDN3 PCH3 VDDP VSS clads_column_group

* COLUMNS (p = 4b + c)
XCOL0 WSEL0_N PDN0 SEL0 PCH0 wd0_buf wd0_n BL0 WWLA0 WWLB0 SN0 VDD VDDP VSS clads_column_slice
XCOL1 WSEL1_N PDN1 SEL1 PCH1 wd0_buf wd0_n BL1 WWLA1 WWLB1 SN0 VDD VDDP VSS clads_column_slice
XCOL2 WSEL2_N PDN2 SEL2 PCH2 wd0_buf wd0_n BL2 WWLA2 WWLB2 SN0 VDD VDDP VSS clads_column_slice
XCOL3 WSEL3_N PDN3 SEL3 PCH3 wd0_buf wd0_n BL3 WWLA3 WWLB3 SN0 VDD VDDP VSS clads_column_slice
XCOL4 WSEL0_N PDN0 SEL0 PCH0 wd1_buf wd1_n BL4 WWLA4 WWLB4 SN1 VDD VDDP VSS clads_column_slice
XCOL5 WSEL1_N PDN1 SEL1 PCH1 wd1_buf wd1_n BL5 WWLA5 WWLB5 SN1 VDD VDDP VSS clads_column_slice
XCOL6 WSEL2_N PDN2 SEL2 PCH2 wd1_buf wd1_n BL6 WWLA6 WWLB6 SN1 VDD VDDP VSS clads_column_slice
XCOL7 WSEL3_N PDN3 SEL3 PCH3 wd1_buf wd1_n BL7 WWLA7 WWLB7 SN1 VDD VDDP VSS clads_column_slice
XCOL8 WSEL0_N PDN0 SEL0 PCH0 wd2_buf wd2_n BL8 WWLA8 WWLB8 SN2 VDD VDDP VSS clads_column_slice
XCOL9 WSEL1_N PDN1 SEL1 PCH1 wd2_buf wd2_n BL9 WWLA9 WWLB9 SN2 VDD VDDP VSS clads_column_slice
XCOL10 WSEL2_N PDN2 SEL2 PCH2 wd2_buf wd2_n BL10 WWLA10 WWLB10 SN2 VDD VDDP VSS clads_column_slice
XCOL11 WSEL3_N PDN3 SEL3 PCH3 wd2_buf wd2_n BL11 WWLA11 WWLB11 SN2 VDD VDDP VSS clads_column_slice
XCOL12 WSEL0_N PDN0 SEL0 PCH0 wd3_buf wd3_n BL12 WWLA12 WWLB12 SN3 VDD VDDP VSS clads_column_slice
XCOL13 WSEL1_N PDN1 SEL1 PCH1 wd3_buf wd3_n BL13 WWLA13 WWLB13 SN3 VDD VDDP VSS clads_column_slice
XCOL14 WSEL2_N PDN2 SEL2 PCH2 wd3_buf wd3_n BL14 WWLA14 WWLB14 SN3 VDD VDDP VSS clads_column_slice
XCOL15 WSEL3_N PDN3 SEL3 PCH3 wd3_buf wd3_n BL15 WWLA15 WWLB15 SN3 VDD VDDP VSS clads_column_slice
.ends
