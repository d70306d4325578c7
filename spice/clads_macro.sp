* clads_macro

.include build/syn/clads_seq.sp

.subckt clads_macro CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 REN WEN SLEEP Q0 Q1 Q2 Q3 READY VDD VSS

* SEQUENCER
Xseq CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 REN WEN SLEEP
+ RA0 RA1 RA2 RA3 RA_N0 RA_N1 RA_N2 RA_N3 CA0 CA1 WD0 WD1 WD2 WD3 WL_EN WR_EN RD_EN SLP
+ READY VDD VSS clads_seq

* CORE
Xcore RA0 RA1 RA2 RA3 RA_N0 RA_N1 RA_N2 RA_N3 CA0 CA1 WD0 WD1 WD2 WD3 WL_EN WR_EN RD_EN SLP
+ Q0 Q1 Q2 Q3 VOK VDD VSS clads_core

.ends clads_macro
