* clads_sense

.subckt clads_sense_node SN PRE OUT VDDP VSS

* SENSE NODE
XPRE SN PRE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u  ; SN and mux junctions only, BL has its own
XKEEP SN OUT VDDP VDDP sg13_lv_pmos w=0.15u l=2u   ; about 2 uA at most, far below a 15 uA cell

* SKEWED INVERTER
XPS OUT SN VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u  ; strong pull-up, trips near VDD - |Vtp|
XNS OUT SN VSS VSS sg13_lv_nmos w=0.15u l=0.5u    ; weak pull-down
.ends

.subckt clads_sense_bit SN PRE EN EN_N Q VDD VDDP VSS

Xnode SN PRE out VDDP VSS clads_sense_node

* OUTPUT LATCH
* The latch node is the Q pin itself: the clocked data stack drives it while the capture pulse
* lasts and the clocked feedback inverter holds it after, so the pin is never left to a keeper.
* The latch is on VDD and its clock is made on VDD, so it holds while the sense stage on VDDP
* collapses in sleep. The clock devices sit at Q: the data settles before the capture pulse,
* so each stack's inner node is already at its rail when the latch opens.
XPD1 data1 out VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; buf_4 input + 10 fF
XPD2 Q EN_N data1 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XND2 Q EN data2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
XND1 data2 out VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2

XPI q_n Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI q_n Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u

XPF1 hold1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; holds the pin
XPF2 Q q_n hold1 VDD sg13_lv_pmos w=0.6u l=0.13u
XNF2 Q q_n hold2 VSS sg13_lv_nmos w=0.4u l=0.13u
XNF1 hold2 EN_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends

.subckt clads_sense SN0 SN1 SN2 SN3 PRECHARGE RD_EN CAPTURE_N Q0 Q1 Q2 Q3 VDD VDDP VSS

* PRECHARGE
* The sense nodes are precharged in the column group's window, since the mux raises a BL
* that starts at 0 V only to VDD - Vtn.
XPPB pre PRECHARGE VDDP VDDP sg13_lv_pmos w=1u l=0.13u ; 4 precharge gates
XNPB pre PRECHARGE VSS VSS sg13_lv_nmos w=1u l=0.13u

* LATCH CLOCK
* The latches open only for the capture pulse of the replica, and only in a read. The gate
* sits on VDD with the latches, and RD_EN is low in sleep, so the latches stay shut while
* CAPTURE_N on VDDP collapses. The NOR opens the NMOS side, which passes a read of 0, one
* gate after the pulse.
XPRA rd_n RD_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNRA rd_n RD_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XPC1 en_s rd_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XPC2 en CAPTURE_N en_s VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 8 latch gates + inverter
XNC1 en CAPTURE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC2 en rd_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC3 en_n en VDD VDD sg13_lv_pmos w=1u l=0.13u ; 8 latch gates
XNC3 en_n en VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* BITS
XBIT0 SN0 pre en en_n Q0 VDD VDDP VSS clads_sense_bit
XBIT1 SN1 pre en en_n Q1 VDD VDDP VSS clads_sense_bit
XBIT2 SN2 pre en en_n Q2 VDD VDDP VSS clads_sense_bit
XBIT3 SN3 pre en en_n Q3 VDD VDDP VSS clads_sense_bit
.ends
