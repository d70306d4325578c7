* clads_cell

.subckt clads_cell WL VVSS WWLA WWLB BL VDD VSS

* LATCH
XMP1 q qb np1 VDD sg13_lv_pmos w=0.5u l=0.13u     ; restores Q after VVSS coupling
XMP2 qb q np2 VDD sg13_lv_pmos w=0.5u l=0.13u     ; restores QB when VVSS kicks it through MN6
XMN1 q qb VSS VSS sg13_lv_nmos w=0.9u l=0.13u     ; over 7x the MN6/MN3 stack, R1 ratio
XMN2 qb q VSS VSS sg13_lv_nmos w=0.9u l=0.13u     ; mirror of MN1

* DSPS STACK
XMP3 np1 WWLA VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; MP1 width, one diffusion strip
XMP4 np2 WWLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; MP2 width, one diffusion strip

* WRITE ACCESS
XMN3 q WWLA x VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum, weak link of the half-select stack
XMN4 qb WWLB x VSS sg13_lv_nmos w=0.15u l=0.13u    ; mirror of MN3

* READ BUFFER
XMN5 x WL BL VSS sg13_lv_nmos w=0.5u l=0.13u       ; read stack with MN6
XMN6 x qb VVSS VSS sg13_lv_nmos w=0.4u l=0.13u     ; narrow, its gate couples VVSS into QB

.ends clads_cell
