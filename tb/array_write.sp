* CLADS array write bench

* SUPPLIES
* The drivers' VDDP is tied to VDD, so the header's drop is left out.
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* ROW DRIVER (devices of clads_row_driver)
.subckt array_row_driver LOW HIGH REF_N REF WL VVSS VDD VDDP VSS
XPS1 sel_n LOW VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XPS2 sel_n HIGH VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XNS1 sel_n LOW stack1 VSS sg13_lv_nmos w=1.2u l=0.13u
XNS2 stack1 HIGH VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPW1 WL sel_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
XPW2 WL REF_N VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
XNW1 WL REF_N stack3 VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XNW2 stack3 sel_n VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XPV1 sel sel_n pv VDDP sg13_lv_pmos w=1.2u l=0.13u
XPV3 pv REF VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XNV1 sel sel_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNV3 sel REF VSS VSS sg13_lv_nmos w=1u l=0.13u
XPV2 VVSS sel VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNV2 VVSS sel VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
.ends array_row_driver

* COLUMN DRIVER (devices of clads_column_slice)
.subckt array_column_driver WSEL_N PDN SEL PCH WD WD_N BL WWLA WWLB SN VDD VDDP VSS
XPA1 nora WD VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XPA2 WWLA WSEL_N nora VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XNA1 WWLA WSEL_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNA2 WWLA WD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPB1 norb WD_N VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XPB2 WWLB WSEL_N norb VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XNB1 WWLB WSEL_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNB2 WWLB WD_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPRE BL PCH VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD BL PDN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMUX BL SEL SN VSS sg13_lv_nmos w=1u l=0.13u
.ends array_column_driver

* INPUT DRIVERS
* Refresh from 0.5 to 1.3 ns and 3.5 to 4.3 ns, write 0 from 1.8 to 3.0 ns and write 1 from 4.8 to 6.0 ns.
Vref ref_source 0 PWL(0 0 0.5n 0 0.6n {vdd} 1.3n {vdd} 1.4n 0 3.5n 0 3.6n {vdd} 4.3n {vdd} 4.4n 0)
Xdrive_ref ref ref_source vbench 0 sg13g2_buf_2
Vref_n ref_n_source 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 1.3n 0 1.4n {vdd} 3.5n {vdd} 3.6n 0 4.3n 0 4.4n {vdd})
Xdrive_ref_n ref_n ref_n_source vbench 0 sg13g2_buf_2
Vrow row_source 0 PWL(0 0 1.8n 0 1.9n {vdd} 3n {vdd} 3.1n 0 4.8n 0 4.9n {vdd} 6n {vdd} 6.1n 0)
Xdrive_row row_select row_source vbench 0 sg13g2_buf_2
Vwsel wsel_source 0 PWL(0 {vdd} 1.8n {vdd} 1.9n 0 3n 0 3.1n {vdd} 4.8n {vdd} 4.9n 0 6n 0 6.1n {vdd})
Xdrive_wsel wsel_n wsel_source vbench 0 sg13g2_buf_2
Vpdn pdn_source 0 PWL(0 0 1.8n 0 1.9n {vdd} 3n {vdd} 3.1n 0 4.8n 0 4.9n {vdd} 6n {vdd} 6.1n 0)
Xdrive_pdn pdn pdn_source vbench 0 sg13g2_buf_2
Vpch pch_source 0 PWL(0 0 1.7n 0 1.8n {vdd} 3.2n {vdd} 3.3n 0 4.7n 0 4.8n {vdd} 6.2n {vdd} 6.3n 0)
Xdrive_pch pch pch_source vbench 0 sg13g2_buf_2
Vwd wd_source 0 PWL(0 0 3.3n 0 3.4n {vdd})
Xdrive_wd wd wd_source vbench 0 sg13g2_buf_2
Vwd_n wd_n_source 0 PWL(0 {vdd} 3.3n {vdd} 3.4n 0)
Xdrive_wd_n wd_n wd_n_source vbench 0 sg13g2_buf_2
Vidle_low idle_low_source 0 0
Xdrive_idle_low idle_low idle_low_source vbench 0 sg13g2_buf_2
Vidle_high idle_high_source 0 {vdd}
Xdrive_idle_high idle_high idle_high_source vbench 0 sg13g2_buf_2
Xdrive_sense sense idle_high vbench 0 sg13g2_buf_2

* ROW DRIVERS
Xrow0 idle_low idle_low ref_n ref wl0 vvss0 vdd vdd 0 array_row_driver
Xrow1 idle_low idle_low ref_n ref wl1 vvss1 vdd vdd 0 array_row_driver
Xrow2 idle_low idle_low ref_n ref wl2 vvss2 vdd vdd 0 array_row_driver
Xrow3 idle_low idle_low ref_n ref wl3 vvss3 vdd vdd 0 array_row_driver
Xrow4 idle_low idle_low ref_n ref wl4 vvss4 vdd vdd 0 array_row_driver
Xrow5 idle_low idle_low ref_n ref wl5 vvss5 vdd vdd 0 array_row_driver
Xrow6 idle_low idle_low ref_n ref wl6 vvss6 vdd vdd 0 array_row_driver
Xrow7 idle_low idle_low ref_n ref wl7 vvss7 vdd vdd 0 array_row_driver
Xrow8 idle_low idle_low ref_n ref wl8 vvss8 vdd vdd 0 array_row_driver
Xrow9 idle_low idle_low ref_n ref wl9 vvss9 vdd vdd 0 array_row_driver
Xrow10 idle_low idle_low ref_n ref wl10 vvss10 vdd vdd 0 array_row_driver
Xrow11 idle_low idle_low ref_n ref wl11 vvss11 vdd vdd 0 array_row_driver
Xrow12 idle_low idle_low ref_n ref wl12 vvss12 vdd vdd 0 array_row_driver
Xrow13 idle_low idle_low ref_n ref wl13 vvss13 vdd vdd 0 array_row_driver
Xrow14 idle_low idle_low ref_n ref wl14 vvss14 vdd vdd 0 array_row_driver
Xrow15 row_select row_select ref_n ref wl15 vvss15 vdd vdd 0 array_row_driver

* COLUMN DRIVERS
Xcolumn0 idle_high idle_low idle_low pch wd wd_n bl0 wwla0 wwlb0 sense vdd vdd 0 array_column_driver
Xcolumn1 idle_high idle_low idle_low pch wd wd_n bl1 wwla1 wwlb1 sense vdd vdd 0 array_column_driver
Xcolumn2 idle_high idle_low idle_low pch wd wd_n bl2 wwla2 wwlb2 sense vdd vdd 0 array_column_driver
Xcolumn3 idle_high idle_low idle_low pch wd wd_n bl3 wwla3 wwlb3 sense vdd vdd 0 array_column_driver
Xcolumn4 idle_high idle_low idle_low pch wd wd_n bl4 wwla4 wwlb4 sense vdd vdd 0 array_column_driver
Xcolumn5 idle_high idle_low idle_low pch wd wd_n bl5 wwla5 wwlb5 sense vdd vdd 0 array_column_driver
Xcolumn6 idle_high idle_low idle_low pch wd wd_n bl6 wwla6 wwlb6 sense vdd vdd 0 array_column_driver
Xcolumn7 idle_high idle_low idle_low pch wd wd_n bl7 wwla7 wwlb7 sense vdd vdd 0 array_column_driver
Xcolumn8 idle_high idle_low idle_low pch wd wd_n bl8 wwla8 wwlb8 sense vdd vdd 0 array_column_driver
Xcolumn9 idle_high idle_low idle_low pch wd wd_n bl9 wwla9 wwlb9 sense vdd vdd 0 array_column_driver
Xcolumn10 idle_high idle_low idle_low pch wd wd_n bl10 wwla10 wwlb10 sense vdd vdd 0 array_column_driver
Xcolumn11 idle_high idle_low idle_low pch wd wd_n bl11 wwla11 wwlb11 sense vdd vdd 0 array_column_driver
Xcolumn12 idle_high idle_low idle_low pch wd wd_n bl12 wwla12 wwlb12 sense vdd vdd 0 array_column_driver
Xcolumn13 idle_high idle_low idle_low pch wd wd_n bl13 wwla13 wwlb13 sense vdd vdd 0 array_column_driver
Xcolumn14 idle_high idle_low idle_low pch wd wd_n bl14 wwla14 wwlb14 sense vdd vdd 0 array_column_driver
Xcolumn15 wsel_n pdn idle_low pch wd wd_n bl15 wwla15 wwlb15 sense vdd vdd 0 array_column_driver

* ARRAY
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vvss0 vvss1 vvss2 vvss3 vvss4 vvss5 vvss6 vvss7 vvss8 vvss9 vvss10 vvss11 vvss12 vvss13 vvss14 vvss15
+ wwla0 wwla1 wwla2 wwla3 wwla4 wwla5 wwla6 wwla7 wwla8 wwla9 wwla10 wwla11 wwla12 wwla13 wwla14 wwla15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd 0 clads_array

* INITIAL STATE
* The written row and column start on the inverse checkerboard, so the far cell holds 1. Left
* free, the column's cells sat at their metastable point after the cold operating point.
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd} v(xarray.xr15c1.q)={vdd} v(xarray.xr15c1.qb)=0 v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd} v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0
.ic v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd} v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)=0 v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd} v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)=0
.ic v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd} v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)=0 v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd} v(xarray.xr15c11.q)={vdd} v(xarray.xr15c11.qb)=0
.ic v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd} v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)=0 v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd} v(xarray.xr15c15.q)={vdd} v(xarray.xr15c15.qb)=0
.ic v(xarray.xr0c15.q)=0 v(xarray.xr0c15.qb)={vdd} v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0 v(xarray.xr2c15.q)=0 v(xarray.xr2c15.qb)={vdd} v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c15.q)=0 v(xarray.xr4c15.qb)={vdd} v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0 v(xarray.xr6c15.q)=0 v(xarray.xr6c15.qb)={vdd} v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c15.q)=0 v(xarray.xr8c15.qb)={vdd} v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0 v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd} v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c15.q)=0 v(xarray.xr12c15.qb)={vdd} v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0 v(xarray.xr14c15.q)=0 v(xarray.xr14c15.qb)={vdd}

* MEASUREMENTS
* Each polarity runs from WL at 50% to the later of the falling node at 10% and the rising node at 90%.
.meas tran wl_zero when v(wl15)='vdd/2' rise=1 td=1.6n
.meas tran q_zero when v(xarray.xr15c15.q)='0.1*vdd' fall=1 td=1.6n
.meas tran qb_zero when v(xarray.xr15c15.qb)='0.9*vdd' rise=1 td=1.6n
.meas tran write0_ns param='1e9*(max(q_zero,qb_zero)-wl_zero)'
.meas tran wl_one when v(wl15)='vdd/2' rise=1 td=4.6n
.meas tran qb_one when v(xarray.xr15c15.qb)='0.1*vdd' fall=1 td=4.6n
.meas tran q_one when v(xarray.xr15c15.q)='0.9*vdd' rise=1 td=4.6n
.meas tran write1_ns param='1e9*(max(q_one,qb_one)-wl_one)'
.meas tran time_ns param='max(write0_ns,write1_ns)'

* KLU in place of Sparse 1.3: the run at tt took 92 s of CPU against 322 s, with the same
* iterations and write time.
.options method=gear reltol=1e-4 rshunt=1e12 klu
.save v(wl15) v(vvss15) v(wwla15) v(wwlb15) v(bl15) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)

.control
set num_threads=1
tran 10p 6.5n
quit
.endc
.end
