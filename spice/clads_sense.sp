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
* The latch is on VDD and its clock is made on VDD, so it holds while the sense stage on
* VDDP collapses in sleep.
XPD1 data1 EN_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPD2 store out data1 VDD sg13_lv_pmos w=0.6u l=0.13u
XND2 store out data2 VSS sg13_lv_nmos w=0.4u l=0.13u
XND1 data2 EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u

XPI store_n store VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; output inverter + feedback
XNI store_n store VSS VSS sg13_lv_nmos w=0.4u l=0.13u

XPF1 hold1 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPF2 store store_n hold1 VDD sg13_lv_pmos w=0.15u l=0.13u
XNF2 store store_n hold2 VSS sg13_lv_nmos w=0.15u l=0.13u
XNF1 hold2 EN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT DRIVER
XPO Q store_n VDD VDD sg13_lv_pmos w=2u l=0.13u ; buf_4 input + 10 fF
XNO Q store_n VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt clads_sense SN0 SN1 SN2 SN3 PRE_B RD_EN CAPTURE Q0 Q1 Q2 Q3 VDD VDDP VSS

* INPUT BUFFERS
XPPA pre_n PRE_B VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNPA pre_n PRE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPPB pre pre_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u ; 4 precharge gates
XNPB pre pre_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* LATCH CLOCK
* The latches open only for the capture pulse of the replica, and only in a read. The gate
* sits on VDD with the latches, and RD_EN is low in sleep, so the latches stay shut while
* CAPTURE on VDDP collapses.
XPRA rd_n RD_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNRA rd_n RD_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRB rd rd_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNRB rd rd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XPC1 en_n rd VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC2 en_n CAPTURE VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC1 en_n CAPTURE en_s VSS sg13_lv_nmos w=1.2u l=0.13u ; 4 latch gates + inverter, fast fall
XNC2 en_s rd VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPC3 en en_n VDD VDD sg13_lv_pmos w=1u l=0.13u ; 8 latch clock gates
XNC3 en en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* BITS
XBIT0 SN0 pre en en_n Q0 VDD VDDP VSS clads_sense_bit
XBIT1 SN1 pre en en_n Q1 VDD VDDP VSS clads_sense_bit
XBIT2 SN2 pre en en_n Q2 VDD VDDP VSS clads_sense_bit
XBIT3 SN3 pre en en_n Q3 VDD VDDP VSS clads_sense_bit
.ends
