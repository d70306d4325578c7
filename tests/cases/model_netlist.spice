* a two-column array with its wiring capacitance
.subckt clads_array WL0 BL0 BL1 VDD VSS
X0 x0 WL0 BL0 VSS sg13_lv_nmos w=0.5u l=0.13u
C0 BL0 BL1 0.5f
C1 BL1 VSS 2.0f
C2 VSS BL1 1e-15
C3 BL0 VSS 3f
C4 WL0 BL1 250a
.ends
.subckt clads_wires REPLICA_BL VSS
CREPLICA_BL REPLICA_BL VSS 48f
.ends
