* two cells in the kit's pin order
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
