* RC step for the raw-file reader
V1 vdd 0 1.2
V2 a 0 PWL(0 0 1p 1)
R1 a b 1k
C1 b 0 1p
.save v(vdd) v(b)
.tran 1p 5n 0 5p
.control
set num_threads=1
run
set filetype=binary
write rc_step.raw
.endc
.end
