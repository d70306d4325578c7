* clads_rows

.subckt clads_row_driver LOW HIGH REF_N REF WL VVSS VDD VDDP VSS

* ROW DECODE
XPS1 sel_n LOW VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ; deselects fast, so WL and VVSS return promptly
XPS2 sel_n HIGH VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XNS1 sel_n LOW stack1 VSS sg13_lv_nmos w=1.2u l=0.13u  ; gated input at the output end
XNS2 stack1 HIGH VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* WORD LINE DRIVER
XPW1 WL sel_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2  ; 16 MN5 gates + 12 fF
XPW2 WL REF_N VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2  ; refresh pull-up, same load
XNW1 WL REF_N stack3 VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ; refresh word lines fall fast
XNW2 stack3 sel_n VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2

* VVSS DRIVER
* VVSS follows the row select only outside the refresh, so the addressed row, whose select
* settles during the refresh, keeps its VVSS at VDD until the refresh ends. The pull-up and
* the pull-down have gates of their own, so the pull-up is off before the slow pull-down
* gate rises and the pull-down is off before the pull-up returns.
XPV1 sel sel_n pv VDDP sg13_lv_pmos w=1.2u l=0.13u     ; series pair as slow as the former 0.6 um, less kick into QB
XPV3 pv REF VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XNV1 sel sel_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XNV3 sel REF VSS VSS sg13_lv_nmos w=1u l=0.13u
XPP1 sel_p sel_n pp VDDP sg13_lv_pmos w=0.6u l=0.13u
XPP3 pp REF VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNP1 sel_p sel_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; falls after sel
XNP3 sel_p REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPV2 VVSS sel_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  ; on VDD, so VVSS goes high when VDDP collapses
XNV2 VVSS sel VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6  ; the read group's 4 currents at under 50 mV; a first read after a refresh carries 16
.ends

.subckt clads_rows RA0 RA1 RA2 RA3 RA_N0 RA_N1 RA_N2 RA_N3 WL_EN STOP REF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ EN_D WGO LOW0 LOW1 LOW2 LOW3 HIGH0 HIGH1 HIGH2 HIGH3 REF_N HOLD VDD VDDP VSS

* INPUT BUFFERS
* The address comes as RA and RA_N straight from the sequencer's registers.
XPEA en_n WL_EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNEA en_n WL_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPEB en en_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNEB en en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XPSA stop_n STOP VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ; enable gate input
XNSA stop_n STOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* REFRESH DRIVERS
XPRA ref_a REF VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNRA ref_a REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPRB ref_b ref_a VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2
XNRB ref_b ref_a VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPRC REF_N ref_b VDDP VDDP sg13_lv_pmos w=8u l=0.13u ng=4    ; 16 word-line drivers, about 90 fF
XNRC REF_N ref_b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3

* VVSS HOLD
* Every VVSS is held at VDD through the refresh. A read's VVSS returns with its word line,
* not from STOP: by the replica event a nominal BL has fully discharged, and a hold from STOP
* only moved its recharge from the precharge to the VVSS pull-up, at 0.15 pJ a read.
XPHA hold_n REF VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNHA hold_n REF VSS VSS sg13_lv_nmos w=1u l=0.13u
XPHC HOLD hold_n VDDP VDDP sg13_lv_pmos w=6u l=0.13u ng=3    ; 16 VVSS gates, about 60 fF
XNHC HOLD hold_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* PREDECODE RA1 RA0 AND ENABLE
* WGO holds every LOW line down in a write until the write pulse starts, so the word lines
* fall when the refresh ends and the addressed one rises again with WWLA or WWLB. It is high
* all through a read. The fourth stack device is widened so that a read loses little.
XPL0A low0_n RA_N1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL0B low0_n RA_N0 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL0E low0_n en_late VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL0W low0_n WGO VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNL0E low0_n en_late low0_t VSS sg13_lv_nmos w=1.2u l=0.13u
XNL0W low0_t WGO low0_w VSS sg13_lv_nmos w=1.2u l=0.13u
XNL0A low0_w RA_N1 low0_s VSS sg13_lv_nmos w=1.2u l=0.13u
XNL0B low0_s RA_N0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPL0C LOW0 low0_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ; 4 row NAND inputs + 16-row wire
XNL0C LOW0 low0_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPL1A low1_n RA_N1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL1B low1_n RA0 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL1E low1_n en_late VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL1W low1_n WGO VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNL1E low1_n en_late low1_t VSS sg13_lv_nmos w=1.2u l=0.13u
XNL1W low1_t WGO low1_w VSS sg13_lv_nmos w=1.2u l=0.13u
XNL1A low1_w RA_N1 low1_s VSS sg13_lv_nmos w=1.2u l=0.13u
XNL1B low1_s RA0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPL1C LOW1 low1_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNL1C LOW1 low1_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPL2A low2_n RA1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL2B low2_n RA_N0 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL2E low2_n en_late VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL2W low2_n WGO VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNL2E low2_n en_late low2_t VSS sg13_lv_nmos w=1.2u l=0.13u
XNL2W low2_t WGO low2_w VSS sg13_lv_nmos w=1.2u l=0.13u
XNL2A low2_w RA1 low2_s VSS sg13_lv_nmos w=1.2u l=0.13u
XNL2B low2_s RA_N0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPL2C LOW2 low2_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNL2C LOW2 low2_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPL3A low3_n RA1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL3B low3_n RA0 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL3E low3_n en_late VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPL3W low3_n WGO VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNL3E low3_n en_late low3_t VSS sg13_lv_nmos w=1.2u l=0.13u
XNL3W low3_t WGO low3_w VSS sg13_lv_nmos w=1.2u l=0.13u
XNL3A low3_w RA1 low3_s VSS sg13_lv_nmos w=1.2u l=0.13u
XNL3B low3_s RA0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPL3C LOW3 low3_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNL3C LOW3 low3_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* PREDECODE RA3 RA2
XPH0A high0_n RA_N3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPH0B high0_n RA_N2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNH0A high0_n RA_N3 high0_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNH0B high0_s RA_N2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPH0C HIGH0 high0_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ; 4 row NAND inputs + 16-row wire
XNH0C HIGH0 high0_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPH1A high1_n RA_N3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPH1B high1_n RA2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNH1A high1_n RA_N3 high1_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNH1B high1_s RA2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPH1C HIGH1 high1_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNH1C HIGH1 high1_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPH2A high2_n RA3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPH2B high2_n RA_N2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNH2A high2_n RA3 high2_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNH2B high2_s RA_N2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPH2C HIGH2 high2_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNH2C HIGH2 high2_n VSS VSS sg13_lv_nmos w=1u l=0.13u

XPH3A high3_n RA3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XPH3B high3_n RA2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNH3A high3_n RA3 high3_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNH3B high3_s RA2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPH3C HIGH3 high3_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XNH3C HIGH3 high3_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* ENABLE TRACKING
* A copy of the RA3 RA2 predecode path (NAND2, inverter, four row NAND loads) delays the
* rise of WL_EN. WL_EN leaves the sequencer through a buffer and passes two inverters here,
* about a register's clock-to-output, so a word line rises with its LOW line, as the replica's
* decode does. Rows 11 and 15 share LOW3, so the tracking and the address path lose delay
* only together. Both paths scale with the corner like the flops.
* The fall takes the short path through the enable gate, so word lines drop promptly, and
* STOP from the timing block ends the word line of a read or a write there too.
XPTA track_n en VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u   ; a half-size copy: same delay, half the charge
XPTB track_n VDDP VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XNTA track_n en track_s VSS sg13_lv_nmos w=0.45u l=0.13u
XNTB track_s VDDP VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XPTC track track_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNTC track track_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCT1 VSS track VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2   ; half of four row NAND inputs, NMOS part
XCT2 VDDP track VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u ng=2 ; half of four row NAND inputs, PMOS part

XPG1 gate_n en VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPG2 gate_n track VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XPG3 gate_n stop_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XNG1 gate_n track gate_s VSS sg13_lv_nmos w=1.5u l=0.13u
XNG2 gate_s stop_n gate_t VSS sg13_lv_nmos w=1.5u l=0.13u
XNG3 gate_t en VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPG4 EN_D gate_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ; predecode and replica decode delays, precharge window
XNG4 EN_D gate_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* The predecoders take EN_D two stages late, so the column precharge window, which opens
* with EN_D, has time to lift a BL from 0 V. The replica decode has the same delay.
XPGA en_late_n EN_D VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNGA en_late_n EN_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPGB en_late en_late_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ; 4 predecode NAND inputs
XNGB en_late en_late_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* ROWS
Xrow0 LOW0 HIGH0 REF_N HOLD WL0 VVSS0 VDD VDDP VSS clads_row_driver
Xrow1 LOW1 HIGH0 REF_N HOLD WL1 VVSS1 VDD VDDP VSS clads_row_driver
Xrow2 LOW2 HIGH0 REF_N HOLD WL2 VVSS2 VDD VDDP VSS clads_row_driver
Xrow3 LOW3 HIGH0 REF_N HOLD WL3 VVSS3 VDD VDDP VSS clads_row_driver
Xrow4 LOW0 HIGH1 REF_N HOLD WL4 VVSS4 VDD VDDP VSS clads_row_driver
Xrow5 LOW1 HIGH1 REF_N HOLD WL5 VVSS5 VDD VDDP VSS clads_row_driver
Xrow6 LOW2 HIGH1 REF_N HOLD WL6 VVSS6 VDD VDDP VSS clads_row_driver
Xrow7 LOW3 HIGH1 REF_N HOLD WL7 VVSS7 VDD VDDP VSS clads_row_driver
Xrow8 LOW0 HIGH2 REF_N HOLD WL8 VVSS8 VDD VDDP VSS clads_row_driver
Xrow9 LOW1 HIGH2 REF_N HOLD WL9 VVSS9 VDD VDDP VSS clads_row_driver
Xrow10 LOW2 HIGH2 REF_N HOLD WL10 VVSS10 VDD VDDP VSS clads_row_driver
Xrow11 LOW3 HIGH2 REF_N HOLD WL11 VVSS11 VDD VDDP VSS clads_row_driver
Xrow12 LOW0 HIGH3 REF_N HOLD WL12 VVSS12 VDD VDDP VSS clads_row_driver
Xrow13 LOW1 HIGH3 REF_N HOLD WL13 VVSS13 VDD VDDP VSS clads_row_driver
Xrow14 LOW2 HIGH3 REF_N HOLD WL14 VVSS14 VDD VDDP VSS clads_row_driver
Xrow15 LOW3 HIGH3 REF_N HOLD WL15 VVSS15 VDD VDDP VSS clads_row_driver
.ends clads_rows
