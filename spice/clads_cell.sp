* clads_cell

.subckt clads_cell WL VVSS WWLA WWLB BL VDD VSS

* LATCH
XMP1 q qb np1 VDD sg13_lv_pmos w=0.3u l=0.13u     ; with MP3 lifts Q in a write 1, 0.45 ns at ss
XMP2 qb q np2 VDD sg13_lv_pmos w=0.3u l=0.13u     ; mirror of MP1
XMN1 q qb VSS VSS sg13_lv_nmos w=0.9u l=0.13u     ; 7x the MN6/MN3 stack, held 0 under 5%
XMN2 qb q VSS VSS sg13_lv_nmos w=0.9u l=0.13u     ; mirror of MN1

* DSPS STACK
XMP3 np1 WWLA VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; MP1 width, one diffusion strip
XMP4 np2 WWLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; MP2 width, one diffusion strip

* WRITE ACCESS
XMN3 q WWLA x VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum, weak link of the half-select stack
XMN4 qb WWLB x VSS sg13_lv_nmos w=0.15u l=0.13u    ; mirror of MN3

* READ BUFFER
XMN5 x WL BL VSS sg13_lv_nmos w=0.5u l=0.13u       ; with MN6 over 50 uA read at ss
XMN6 x qb VVSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; with MN5 over 50 uA read at ss

.ends clads_cell
