# CLOCK
# The falling edge sits at the datasheet's shortest high phase, the worst case for every path
# that runs from one edge to the other.
set period 10.0
set high_phase 4.5
create_clock -name clk -period $period -waveform [list 0 $high_phase] [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# MACRO PINS
# Every input comes from a kit buffer, as on the macro benches. A, D, REN and WEN have 0.5 ns
# of setup and 1.0 ns of hold at the CLK pin. SLEEP is sampled on falling edges and may not
# change from 0.3 ns before to 0.2 ns after one.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

set captured [get_ports {A[*] D[*] REN WEN}]
set_input_delay -clock clk -max [expr {$period - 0.5}] $captured
set_input_delay -clock clk -min 1.0 $captured

set_input_delay -clock clk -clock_fall -max [expr {$period - 0.3}] [get_ports SLEEP]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports SLEEP]

# READY is taken to feed a register with the macro's own setup and hold. Its load is the
# benches' sg13g2_buf_4 input and 10 fF of wire.
set_output_delay -clock clk -max 0.5 [get_ports READY]
set_output_delay -clock clk -min -1.0 [get_ports READY]
set_load 0.0137 [get_ports READY]

# CORE PORTS
# The core spends about 2.5 ns of the 4.5 ns high phase at ss on the refresh, the word-line
# turnaround and the write pulse, so every core input must settle within 2.0 ns of the CLK edge
# that moves it. The gated clocks rise after the rising edge and fall after the falling one,
# so each transition is held to its own edge. SLP is set on a falling edge, and its clear
# follows the SLEEP pin through the register's reset, which is not timed.
set budget 2.0
set registered [get_ports {RA[*] RA_N[*] CA[*] WD[*]}]
set gated [get_ports {WL_EN WR_EN RD_EN}]

set_output_delay -clock clk -max [expr {$period - $budget}] $registered
set_output_delay -clock clk -min 0.0 $registered

set_output_delay -clock clk -rise -max [expr {$period - $budget}] $gated
set_output_delay -clock clk -rise -min 0.0 $gated
set_output_delay -clock clk -clock_fall -fall -max [expr {$period - $budget}] -add_delay $gated
set_output_delay -clock clk -clock_fall -fall -min 0.0 -add_delay $gated

set_output_delay -clock clk -clock_fall -max [expr {$period - $budget}] [get_ports SLP]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports SLP]

# Each load is the gate width that the port drives in the core (an inverter input in most
# blocks, 0.8 to 2.3 um, and two predecoder NAND inputs, up to 3.6 um, on RA and RA_N) at
# 1.54 fF/um, the input capacitance of sg13g2_inv_1 over its gate width, plus 10 fF of wire.
# The periphery is not drawn yet, and 10 fF is what the wire estimate gives each timing block
# output that runs to the rows, columns and sense.
set_load 0.0156 [get_ports {RA[*] RA_N[*]}]
set_load 0.0114 [get_ports {WL_EN WR_EN SLP}]
set_load 0.0112 [get_ports {CA[*]}]
set_load 0.0135 [get_ports {WD[*]}]
set_load 0.0135 [get_ports RD_EN]
