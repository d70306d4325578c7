* clads_timing

.subckt clads_timing WR_EN RD_EN EN_D REF WRITE STOP CAPTURE_N WGO PRECHARGE
+ DEC REPLICA_WL REPLICA_VVSS REPLICA_BL VDD VDDP VSS

* INPUT BUFFERS
XPWA wr_n WR_EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNWA wr_n WR_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPWB wr wr_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNWB wr wr_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPRA rd_n RD_EN VDDP VDDP sg13_lv_pmos w=1u l=0.13u ; also the replica precharge and the event reset
XNRA rd_n RD_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPRB rd rd_n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ; replica row NAND, as a row's HIGH input
XNRB rd rd_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* REPLICA DECODE
* A half-size copy of a RA1 RA0 predecode gate and its four row NAND loads, from EN_D delayed as
* in the rows, with half the line: the same delay for half the charge. Its write hold-off input
* is tied on, so the refresh still sees the decode settle.
XPDE dec_en_n EN_D VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ; the rows' two-stage delay of EN_D
XNDE dec_en_n EN_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDF dec_en dec_en_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNDF dec_en dec_en_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XCE1 VSS dec_en VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=3     ; three more predecode inputs, NMOS part
XCE2 VDDP dec_en VDDP VDDP sg13_lv_pmos w=1.8u l=0.13u ng=3 ; three more predecode inputs, PMOS part
XPDA dec_n dec_en VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XPDB dec_n VDDP VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XPDC dec_n VDDP VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XPDW dec_n VDDP VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XNDA dec_n dec_en dec_t VSS sg13_lv_nmos w=0.9u l=0.13u ; narrow devices are slow at ss, so the stack is wider than half
XNDW dec_t VDDP dec_w VSS sg13_lv_nmos w=0.9u l=0.13u
XNDB dec_w VDDP dec_s VSS sg13_lv_nmos w=0.9u l=0.13u
XNDC dec_s VDDP VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPDD DEC dec_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNDD DEC dec_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* REPLICA ROW
* A half-size copy of a row driver (clads_row_driver) on half a word line, whose HIGH input is
* RD_EN, so the replica runs in reads only. It never refreshes, and its VVSS returns with STOP.
* The VVSS part is an eighth of a row's (driver, line and loads), as sized for two read stacks,
* which saves 0.14 pJ a read against a full copy.
XRPS1 replica_sel_n DEC VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XRPS2 replica_sel_n rd VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XRNS1 replica_sel_n DEC replica_s1 VSS sg13_lv_nmos w=0.8u l=0.13u
XRNS2 replica_s1 rd VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XRPW1 REPLICA_WL replica_sel_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XRPW2 REPLICA_WL VDDP VDDP VDDP sg13_lv_pmos w=1u l=0.13u  ; the refresh pull-up, held off
XRNW1 REPLICA_WL VDDP replica_s3 VSS sg13_lv_nmos w=1.25u l=0.13u
XRNW2 replica_s3 replica_sel_n VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XRPV1 replica_sel replica_sel_n replica_pv VDDP sg13_lv_pmos w=0.15u l=0.14u ; l trimmed so the event keeps the full copy's timing
XRPV3 replica_pv STOP VDDP VDDP sg13_lv_pmos w=0.15u l=0.14u
XRNV1 replica_sel replica_sel_n VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRNV3 replica_sel STOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRPV2 REPLICA_VVSS replica_sel VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRNV2 REPLICA_VVSS replica_sel VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; two read currents, 1.5 um each
XWL VSS REPLICA_WL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=6  ; half of the other 14 MN5 gates of a row
XVV REPLICA_VVSS VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2 ; an eighth of the other 14 MN6 sources

* REPLICA COLUMN
* One read stack with MN6 held on, on a BL one and a half array columns long with 23 idle MN5
* drains: one and a half times a real BL's load for one cell's current, so the replica BL
* falls about as fast as a nominal cell's on a row whose sixteen BLs all discharge, and the two
* event stages give the margin over a slow cell.
XMN5A REPLICA_BL REPLICA_WL xa VSS sg13_lv_nmos w=0.5u l=0.13u ; as the cell's MN5
XMN6A xa VDD REPLICA_VVSS VSS sg13_lv_nmos w=0.4u l=0.13u      ; as the cell's MN6, gate at the stored 1
XIDLE1 REPLICA_BL VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIDLE2 REPLICA_BL VSS VSS VSS sg13_lv_nmos w=11u l=0.13u ng=22

XPRE REPLICA_BL pch VDD VDD sg13_lv_pmos w=1u l=0.13u ; on VDD as the real precharge
XPD REPLICA_BL VSS VSS VSS sg13_lv_nmos w=1u l=0.13u  ; idle write pull-down, as on a real BL
XPPC pch rd_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u          ; as a group precharge gate
XNPC pch rd_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* REPLICA SENSE
* The mux gate is VDDP: on while awake, off when VDDP collapses in sleep.
XMUX REPLICA_BL VDDP replica_sn VSS sg13_lv_nmos w=1u l=0.13u
XMUXI replica_sn VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 ; the three other mux junctions on a sense node
XPRS replica_sn rd VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u      ; a copy of a sense node (clads_sense_node)
XKEEP replica_sn replica_out VDDP VDDP sg13_lv_pmos w=0.15u l=2u
XPSK replica_out replica_sn VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XNSK replica_out replica_sn VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* EVENT
* Two stages stand for the output latch's setup. The event is held until the precharge, so
* the word line stays down for the rest of the high phase however long it is.
XPEA fire_n replica_out VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XNEA fire_n replica_out VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPEB fire fire_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNEB fire fire_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XPF1 fired_s rd_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPF2 fired fired_n fired_s VDDP sg13_lv_pmos w=1u l=0.13u
XNF1 fired rd_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNF2 fired fired_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPF3 fired_ns fire VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPF4 fired_n fired fired_ns VDDP sg13_lv_pmos w=1u l=0.13u
XNF3 fired_n fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNF4 fired_n fired VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* CAPTURE PULSE
* About 0.3 ns at tt, long enough for the latch to flip at ss and short enough to close
* well before the precharge can reach the sense outputs.
XPK1 hold1 fired VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNK1 hold1 fired VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPK2 hold2 hold1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNK2 hold2 hold1 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPK3 hold3 hold2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNK3 hold3 hold2 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPK4 CAPTURE_N fired VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPK5 CAPTURE_N hold3 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNK4 CAPTURE_N fired capture_s VSS sg13_lv_nmos w=2u l=0.13u ; latch clock gate across the four bits
XNK5 capture_s hold3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* PRECHARGE WINDOW
* A read precharges its column group and the sense nodes from EN_D until a copy of the replica
* row select falls, one stage ahead of the word line, so the precharge turns off about as the
* row's VVSS falls. EN_D tracks the column address, so the group read last is not recharged.
* The copy is a full-size row NAND on DEC, and with the replica row's and the refresh check's
* half-size NANDs it makes DEC's four half-size row loads.
XPCA select_copy_n DEC VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XPCB select_copy_n rd VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XNCA select_copy_n DEC select_copy_s VSS sg13_lv_nmos w=1.2u l=0.13u
XNCB select_copy_s rd VSS VSS sg13_lv_nmos w=1.2u l=0.13u

XPOB precharge_n EN_D VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPOC precharge_n rd VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPOD precharge_n select_copy_n VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ; closes the window
XNOB precharge_n EN_D open_s VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNOC open_s rd open_t VSS sg13_lv_nmos w=2u l=0.13u ng=2
XNOD open_t select_copy_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPOE PRECHARGE precharge_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2 ; 4 group gates, sense and 40 um
XNOE PRECHARGE precharge_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* REFRESH
* The refresh starts with WR_EN and ends once its own delay has passed and the replica
* decode shows that the row select has settled, so the write pulse finds the decode ready.
* A latch keeps it ended until WR_EN falls.
XPS1 dsel_n DEC VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ; a half-size row NAND, its HIGH input the write
XPS2 dsel_n wr VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u  ; so it stays still in reads
XNS1 dsel_n DEC dsel_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNS2 dsel_s wr VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCS1 VSS dsel_n VSS VSS sg13_lv_nmos w=2.5u l=0.13u      ; half the WL driver's gates
XCS2 VDDP dsel_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u

XPT1 timer1 wr VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u ; about 90 ps a stage at tt
XNT1 timer1 wr VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPT2 timer2 timer1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNT2 timer2 timer1 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPT3 timer3 timer2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNT3 timer3 timer2 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPT4 timer4 timer3 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNT4 timer4 timer3 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPT5 timer5 timer4 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNT5 timer5 timer4 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPT6 timer6 timer5 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNT6 timer6 timer5 VSS VSS sg13_lv_nmos w=0.15u l=0.35u

* refresh over: set by timer6 and a low dsel_n, reset while wr is low
XPO1 over_n timer6 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPO2 over_n dsel_i VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNO1 over_n timer6 over_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNO2 over_s dsel_i VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPO3 dsel_i dsel_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNO3 dsel_i dsel_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XPL1 over over_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u   ; NAND latch: over = not over_n or held
XPL2 over over_hold VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNL1 over over_n over_ls VSS sg13_lv_nmos w=0.6u l=0.13u
XNL2 over_ls over_hold VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPL3 over_hold over VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL4 over_hold wr VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNL3 over_hold over over_hs VSS sg13_lv_nmos w=0.6u l=0.13u
XNL4 over_hs wr VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XPR1 ref_s wr_n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u     ; ref = wr and not over
XPR2 ref_i over ref_s VDDP sg13_lv_pmos w=1.2u l=0.13u
XNR1 ref_i wr_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNR2 ref_i over VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPR3 ref_o ref_i VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNR3 ref_o ref_i VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPR4 REF ref_o VDDP VDDP sg13_lv_pmos w=2u l=0.13u        ; row and column refresh inputs and 40 um
XNR4 REF ref_o VSS VSS sg13_lv_nmos w=1u l=0.13u

* WRITE PULSE
* The pulse starts a gap after the refresh ends, so the refresh word lines are down before
* any WWLA, WWLB or BL pull-down turns on, and lasts about twice the worst write time.
XPG1 gap1 over VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNG1 gap1 over VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPG2 gap2 gap1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNG2 gap2 gap1 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPG3 gap3 gap2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNG3 gap3 gap2 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPG4 start gap3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNG4 start gap3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XPU1 pulse1 start VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNU1 pulse1 start VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPU2 pulse2 pulse1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNU2 pulse2 pulse1 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPU3 pulse3 pulse2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNU3 pulse3 pulse2 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPU4 pulse4 pulse3 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNU4 pulse4 pulse3 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPU5 pulse5 pulse4 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNU5 pulse5 pulse4 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPU6 pulse6 pulse5 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNU6 pulse6 pulse5 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPU7 pulse7 pulse6 VDDP VDDP sg13_lv_pmos w=0.3u l=0.35u
XNU7 pulse7 pulse6 VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XPU8 done pulse7 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNU8 done pulse7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WGO releases the LOW predecoders at the pulse start, as many stages from gap3 as WRITE, so
* the addressed word line rises with WWLA or WWLB; it stays high outside writes.
XPO4 wgo_i wr VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u       ; wgo_i = not wr or start
XPO5 wgo_i gap3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNO4 wgo_i wr wgo_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNO5 wgo_s gap3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPO6 wgo_n wgo_i VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNO6 wgo_n wgo_i VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPO7 WGO wgo_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u        ; 4 predecode NAND inputs and 30 um
XNO7 WGO wgo_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPW1 write_n start VDDP VDDP sg13_lv_pmos w=1u l=0.13u     ; write = start and not done
XPW2 write_n pulse7 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNW1 write_n start write_s VSS sg13_lv_nmos w=1u l=0.13u
XNW2 write_s pulse7 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPW3 WRITE write_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u     ; column write input and 40 um
XNW3 WRITE write_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* STOP
* The event ends a read's word line, the end of the pulse a write's.
XPX1 stop_s fired VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XPX2 stop_n done stop_s VDDP sg13_lv_pmos w=1.2u l=0.13u
XNX1 stop_n fired VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNX2 stop_n done VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPX3 STOP stop_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u       ; enable gate in the rows and 30 um
XNX3 STOP stop_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends clads_timing
