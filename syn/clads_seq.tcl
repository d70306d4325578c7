yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/syn

# READ
read_liberty -lib $liberty
read_slang rtl/clads_seq.sv --top clads_seq
hierarchy -check -top clads_seq

# MAP
synth -top clads_seq -flatten
dfflibmap -liberty $liberty
opt -full
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# WRITE
tee -o build/syn/clads_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/syn/clads_seq.v
write_json build/syn/clads_seq.json

# SPICE
# The kit's subcircuits take their pins in another order than Liberty, so the SPICE netlist is
# typed out from the JSON netlist against the kit's own .subckt lines.
exec python3 syn/spice_netlist.py build/syn/clads_seq.json build/syn/clads_seq.sp >@ stdout
