* clads_core

.subckt clads_core RA0 RA1 RA2 RA3 RA_N0 RA_N1 RA_N2 RA_N3 CA0 CA1 WD0 WD1 WD2 WD3 WL_EN WR_EN RD_EN SLP
+ Q0 Q1 Q2 Q3 VOK VDD VSS

* ROWS
Xrows RA0 RA1 RA2 RA3 RA_N0 RA_N1 RA_N2 RA_N3 WL_EN stop ref
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ en_d wgo low0 low1 low2 low3 high0 high1 high2 high3 ref_n hold VDD VDDP VSS clads_rows

* COLUMNS
Xcolumns CA0 CA1 WD0 WD1 WD2 WD3 write ref
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WWLA0 WWLA1 WWLA2 WWLA3 WWLA4 WWLA5 WWLA6 WWLA7 WWLA8 WWLA9 WWLA10 WWLA11 WWLA12 WWLA13 WWLA14 WWLA15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ SN0 SN1 SN2 SN3
+ sel0 sel1 sel2 sel3 wsel0_n wsel1_n wsel2_n wsel3_n pdn0 pdn1 pdn2 pdn3 pch0 pch1 pch2 pch3
+ precharge wr_int VDD VDDP VSS clads_columns

* SENSE
Xsense SN0 SN1 SN2 SN3 precharge RD_EN capture_n Q0 Q1 Q2 Q3 VDD VDDP VSS clads_sense

* TIMING
Xtiming WR_EN RD_EN en_d ref write stop capture_n wgo precharge
+ dec replica_wl replica_vvss replica_bl VDD VDDP VSS clads_timing

* POWER
Xpower SLP VOK VDDP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWLA0 WWLA1 WWLA2 WWLA3 WWLA4 WWLA5 WWLA6 WWLA7 WWLA8 WWLA9 WWLA10 WWLA11 WWLA12 WWLA13 WWLA14 WWLA15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ VDD VSS clads_power

* ARRAY
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ WWLA0 WWLA1 WWLA2 WWLA3 WWLA4 WWLA5 WWLA6 WWLA7 WWLA8 WWLA9 WWLA10 WWLA11 WWLA12 WWLA13 WWLA14 WWLA15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ VDD VSS clads_array

* PERIPHERY WIRE LOADS
Xwires low0 low1 low2 low3 high0 high1 high2 high3 en_d ref_n hold
+ sel0 sel1 sel2 sel3 wsel0_n wsel1_n wsel2_n wsel3_n pdn0 pdn1 pdn2 pdn3 pch0 pch1 pch2 pch3
+ precharge wr_int dec replica_wl replica_vvss replica_bl ref write stop capture_n wgo
+ VSS clads_wires

.ends clads_core
