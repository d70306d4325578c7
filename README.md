# CLADS

CLADS is a 64-word by 4-bit synchronous SRAM macro for the cache tiles of a processor, on IHP
SG13G2 with sg13_lv devices (1.08 to 1.32 V, -40 to 125 C). Its 16 x 16 array of 10T cells
reads single-ended through a decoupled read buffer and writes with data-dependent stack PMOS
switching (DSPS), so a half-selected cell keeps its data and the four bits of a word can be
interleaved four columns apart. The periphery sits behind a PMOS header and sleeps while the
array keeps its contents.

The cell and its write assist follow Sinha and Islam, "Low-power half-select free single-ended
10 transistor SRAM cell", Microsystem Technologies, 2016 (Sections 3.1, 3.2 and 4).

```
 CLK A0..A5 D0..D3 REN WEN SLEEP                                     READY
   |                                                                   ^
 +-v-------------------------------------------------------------------+-+
 | clads_seq (rtl/clads_seq.sv, synthesised to sg13g2_stdcell)           |
 | input registers, clock gates, sleep handshake                         |
 +--+---------------+------------------+--------------------------+------+
    | RA, RA_N, CA, | WL_EN WR_EN RD_EN                            | SLP
    | WD            |                                              |
 +--v---------------v------------------v--------------------------v------+
 | clads_core                                                            |
 |  clads_rows     predecode, WL and VVSS drivers, refresh and stop      |
 |  clads_timing   replica read path, refresh and write-pulse timers     |
 |  clads_array    16 x 16 10T cells, column p = 4 b + c                 |
 |  clads_columns  group precharge, write pull-down, WWLA/WWLB, mux      |
 |  clads_sense    keeper, skewed inverter, latch clocked by the replica |
 |  clads_power    header VDD -> VDDP, clamps, VOK detector              |
 |  clads_wires    estimated periphery wire loads                        |
 +----------------------------------+------------------------------------+
                                    v
                                  Q0..Q3
```

The macro is static. Every access ends by itself: a replica of the read path ends the read's
word line and clocks the output latches once, and a write runs a refresh of the X nodes in its
column group, then a timed pulse on WWLA or WWLB and the BL pull-down. A slower clock, a longer high phase or a clock
stopped in either phase changes no data and no output.

## Pins

| pin | direction | meaning |
|---|---|---|
| CLK | in | clock, 100 MHz nominal, high phase at least 4.5 ns, any slower clock |
| A0..A5 | in | word address; A1..A0 select the column, A5..A2 the row |
| D0..D3 | in | write data |
| REN | in | read on this rising edge |
| WEN | in | write on this rising edge (a cycle with both high is a write) |
| SLEEP | in | high at a falling edge enters sleep; doubles as reset |
| Q0..Q3 | out | read data, held between reads |
| READY | out | high: the next rising edge may carry reads and writes (set by the falling edge that samples a release) |
| VDD, VSS | supply | VDDP is internal, behind the header |

## Timing

Inputs are captured on the rising edge of CLK. The setup, hold and release window below are the
constraints of the sequencer's flow (flow/clads_seq.sdc), which the routed sequencer meets with
the kit's slow and fast libraries, a propagated clock and a 5% derate (flow bench, Results); the
benches change every input 1 ns before the edge that captures it.

| parameter | value |
|---|---|
| setup of A, D, REN, WEN | 0.5 ns |
| hold of A, D, REN, WEN | 1.0 ns |
| clock-high phase | at least 4.5 ns |
| release window | SLEEP may fall at any time except from 0.3 ns before to 0.2 ns after a falling edge |
| reset | SLEEP high for at least two clock cycles after power-up |

SLEEP is sampled on falling edges. Sleep entry drops READY, engages the clamps and turns the
header off. A release at least 0.3 ns before a falling edge turns the header on at once, and
that falling edge raises READY and opens the next rising edge to reads and writes. VOK, the
detector on VDDP, releases the clamps and leads that edge by at least 1 ns, so the read and
the write refresh of the first edge both find the array's lines free. A release earlier in the
cycle waits for the same falling edge, and a release inside the window is not allowed. Sleep
entry clears the address and data registers, and Q holds.

## Results

Every whole-macro bench (pattern, read, write, column, slowclk, wake, sleep, retention) runs on
the drawn array's C-only extraction (Magic, through the sign-off's `pex` check), with the
periphery on its schematic and estimated wire loads for the periphery's long lines
(clads_wires), through the macro pins with the synthesised sequencer in the run. The slice
bench uses the schematic cells with the extracted line loads. The sign-off's table calls these
rows "met on the schematic" because the periphery has no layout yet. Figures come from ngspice 45
with the kit's sg13_lv models, from the `signoff run` of the clean-clone CI run of baa66e8
(`.ci/run`, empty HOME, exit 0 in 104.8 minutes: pytest 148 passed, clads SIGNOFF OPEN with 41
of 45 spec items passed and every failing item on the pending list, the planted faults 3 of 3,
clads_array SIGNOFF PASS), unless a row names another run.

Corners: tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 125 C, sf 1.08 V -40 C, fs 1.32 V 125 C.

| row | limit | figure | source, run |
|---|---|---|---|
| function, typical: bits read back, pattern 0 and 1 | 256 of 256 | not shown in CI: pattern 0 stops at 821.6 ns (the 16th read) and pattern 1 at 841.6 ns (the 18th read) with "timestep too small" (pending, design notes); pattern 0 read back 256 of 256 on fa4cc25 (`signoff sim`, KLU, and again with trtol = 3) | extracted, CI of baa66e8 |
| function at every corner, pattern 0 | 256 of 256 | 256 at fs; ss stops at 913.0 ns (25th read), sf at 952.5 ns (29th read) and ff at 1,101.3 ns (44th read) (pending) | extracted, CI of baa66e8 |
| half-selected storage-node excursion, full pattern | at most 10% of VDD | 5.55% at fs; not measured where the run stops | extracted, CI of baa66e8 |
| read access, clock to valid data | at most 4.0 ns (stretch 3.0) | 3.63 ns at ss -40 C, 3.54 ns at ss 125 C (stretch missed); 2.83 sf, 2.16 tt, 1.85 fs, 1.51 ff | extracted, CI of baa66e8 |
| write time, the addressed WL's rise in the write pulse to the flipped node within 10% of its rail, 4.5 ns high phase | at most 1.5 ns | 0.72 ns (ss), 0.56 (sf), 0.46 (tt), 0.42 (fs), 0.35 (ff) | extracted, CI of baa66e8 |
| write margin, mean - 3 sigma, 50 fixed-seed samples | at least 100 mV | 495 mV (ss) | schematic cell, CI of baa66e8 |
| sleep release to first correct read data, released 0.3 ns before the falling edge | at most 10 ns | 9.41 ns (ss), 9.34 at ss 125 C; 8.63 sf, 7.97 tt, 7.70 fs, 7.35 ff | extracted, CI of baa66e8 |
| sleep current, whole macro, CLK running, mean over 50 to 100 ns of a run that starts in sleep | at most 25 uA | 16.1 uA (ff); 9.1 fs, 6.1 tt, 5.3 sf, 5.3 ss | extracted, CI of baa66e8 |
| read energy, a read of word 63 and one of word 0 with rows 0 and 15 all 0, so no Q pin moves, sequencer included | at most 2 pJ | 1.853 pJ at tt (met); 1.45 ss, 1.47 ss 125 C, 1.47 sf, 2.38 fs, 2.63 ff | extracted, CI of baa66e8 |
| read energy, the same two reads after 1111 is written into word 63, so every Q pin moves | at most 2 pJ | 1.885 pJ at tt (met); 1.47 ss, 1.50 ss 125 C, 1.50 sf, 2.43 fs, 2.68 ff | extracted, CI of baa66e8 |
| read energy between writes: what a read of an all-0 row (words 12 and 51) after each of two writes (1111 over 0000 into words 21 and 41) adds to the same writes back to back, the refresh's recharge of the lines that the read discharged included (read.energy_pj is the largest of the three) | at most 2 pJ | 1.965 pJ at tt (met); 1.52 ss, 1.56 ss 125 C, 1.55 sf, 2.55 fs, 2.79 ff | extracted, CI of baa66e8 |
| model read access against the transistor read, each corner | at most 15% | 0.59% tt, 0.06% ss, 0.24% ss 125 C, 0.36% sf, 0.35% fs, 0.46% ff | model bench: model fitted to block runs, transistor read on the extracted array; CI of baa66e8 |
| lowest supply with a per-bit read error below 1e-6, ss 125 C (stretch) | at most 0.9 V | 0.70 V, the lowest supply the model covers (error 5e-70 at 1.08 V); the cold corners cross at 0.746 V (ss) and 0.738 V (sf) | model, CI of baa66e8 |
| sequencer after the stock OpenROAD flow: worst setup or hold slack at the slow and fast libraries with a 5% derate, violations after routing | at least 0, 0, 0 | 0.0694 ns (slow, hold), 0.1332 ns (fast, hold), 0 | routed sequencer (OpenROAD, OpenSTA on its RC extraction), CI of baa66e8 |
| sequencer bench and reset test (Icarus) | 0 failures, 0 unknowns | 0 and 0 (2,400 release cases) | RTL, CI of baa66e8 |

Every WL rises for the X refresh at the start of a write and falls when the refresh ends; the
addressed WL rises again with WWLA or WWLB, and the write time is counted from that rise. With
the 4.5 ns minimum high phase the addressed WL is down 0.005 ns before the clock falls at ss,
0.94 ns at sf and 1.57 ns at tt (write bench, write.phase_left_ns). Wake is given from the latest
legal release, 0.3 ns before the falling edge that precedes the read edge. A release as early
as 0.2 ns after the previous falling edge waits for the same edge, 9.5 ns later, so wake from
the earliest legal release is about 18.9 ns at ss (the same run plus 9.5 ns).

The project's own rows:

| row | bound | figure | source, run |
|---|---|---|---|
| wrong bits after write w, read w, write w+4, read w+1 | 0 | 0 at every corner | extracted, CI of baa66e8 |
| write energy, two writes of the far word that flip all four bits, sequencer included | | 3.88 pJ a write at tt; 2.94 ss, 3.01 sf, 5.02 fs, 5.38 ff | extracted, CI of baa66e8 |
| gap between refresh and write word lines | at least 0.1 ns | 0.22 ns worst (ff) | extracted, CI of baa66e8 |
| column half-select, writes of 1 and 0 in one column with a read through another column select before the last write | at most 10% | 5.86% worst (ff), no wrong bit at any corner | extracted, CI of baa66e8 |
| writes of 1 and 0 back to back in one column with a 1 us clock-high phase | at most 10%, 0 errors | 5.66%, 0 (ff) | extracted, CI of baa66e8 |
| wrong bits and glitches in the read bench | 0 | 0 and 0 at every corner and both ss temperatures | extracted, CI of baa66e8 |
| VOK ahead of the first read edge, VDDP at clamp release | at least 1 ns, 85% | 3.15 ns (ss; 3.16 ns at ss 125 C) and 97.91% worst (ff; 97.77% at ss 125 C) | extracted, CI of baa66e8 |
| VOK detector under mismatch, 30 fixed seeds at each corner: samples whose VOK never rises, trip point with VDDP forced from 80% to 100% of VDD, SLP to VOK, block current awake | 0, 85% to 95% of VDD, 4.0 ns, 2 uA | 0; 88.93% (ff) to 92.48% (ss), sigma 0.54% to 0.61%; 2.38 ns (ss); 0.62 uA (ff) | schematic power block with the array's line loads, CI of baa66e8 |
| storage cells lost, wrong reads after wake, excursion with a write on the first edge | 0, 0, 10% | 0, 0, 5.51% worst (fs) | extracted, CI of baa66e8 |
| slice, 30 fixed-seed samples at each corner: errors, write time mean + 3 sigma, replica margin mean - 3 sigma | 0, 1.5 ns, 0 | 0 errors; write time 0.70 ns (ss), 0.56 (sf), 0.44 (tt), 0.41 (fs), 0.34 (ff); replica margin 0.30 ns (ff), 0.37 (fs), 0.39 (tt), 0.44 (sf), 0.59 (ss) | schematic cells, extracted line loads; CI of baa66e8 |
| read access budget, CLK to valid data with 0.3 ns kept for the drawn periphery's lines, ss at both temperatures | at most 3.7 ns | 3.63 ns at -40 C, 3.54 ns at 125 C | extracted, CI of baa66e8 |

The drawn array (signoff/clads_array.toml): zero DRC errors, LVS match, and a far-cell write
time of 0.22 ns (ff) to 0.49 ns (ss) against 1.5 ns on its extraction alone, timed from the WL's
rise in its write pulse (CI of baa66e8, SIGNOFF PASS). The cell is 3.0 um by 4.9 um, the array
48.0 um by 78.4 um (4,320 um2 with its ring), and layout/rules.py finds every N+ area within
2.9 um of a substrate tie. The extracted lines are at most: BL 15.6 fF, WL 18.9 fF, VVSS
12.9 fF, WWLA 21.8 fF, WWLB 19.6 fF.

The pattern on Sparse 1.3 (`make pattern-sparse`, outside CI, on 7f37381, the circuit of
f3259bc, with up to ten runs sharing the machine): tt pattern 0 read back 256 of 256 with 256
flips and a 4.65% excursion in 140 minutes; tt pattern 1 stopped at 741.7 ns (the 8th read)
after 99 minutes, and ss pattern 0 at 17.3 ns, where KLU stops too. The target exits 1 on those
stops.

The model's records (`make records`, outside CI) give access against supply from 0.8 to
1.32 V at the five corners and at ss 27 C, ss 125 C, tt -40 C and tt 125 C, the per-bit read
error against supply at ss 125 C and the access against time since wake (doc/model_*.csv and
the plots in the datasheet). On 715b280 the target took 49.7 minutes, two runs at a time
beside the CI run, and wrote the tables and plots again. The access at 0.8 V reaches 13.03 ns
at ss -40 C, and at ss 125 C the read error stays below 1e-6 down to 0.70 V, the lowest supply the
block runs cover.

The crossings of the supply, temperature and process ranges (`make crossings`, outside CI) are
recorded in doc/crossings.rst. The last whole run, on 472a37f, ended with SIGNOFF PASS (wake on
the extracted array, cell and slice on the schematic). The vok rows at all seven crossings and
the wake bench at the two crossings added since were run alone on the present detector, before
the read-energy changes to the row, column and timing blocks (`signoff sim`, a version not kept),
and each was met.

Run times (CI of baa66e8, eight runs sharing the machine, with a ninth ngspice run, a
diagnostic copy of the split deck, beside them for the first 20 minutes): the pattern runs took 49.5 and 49.8
minutes to the stops of tt pattern 0 and 1, 57.1 to the ss stop, 58.9 to the sf stop and 59.7
to the ff stop, and 68.2 (fs) to read back all 256 bits. The spec runs held the eight cores for
92.0 minutes (about 735 core-minutes: pattern 343, slice 118, read 80, model 72, retention 32,
write 27, column 27, wake 13, vok 10, sleep 9), the planted faults took 12.5 minutes after them
(the replica fault's read runs at ss, on two cores), and the whole CI run 104.8 minutes, inside
the 120 that CI is given and over the specification's 30-minute aim. The CI run of b4df235, the
circuits and benches before baa66e8, took 79.1 minutes on this kind of machine (about 580
core-minutes). The read bench now runs 250 ns instead of 140 ns, and the vok bench, whose
circuit did not change, took 9.6 core-minutes against 8 in that run.

`signoff run --release` on baa66e8, the commit that CI ran, was made for the array alone, on the
clean clone of that CI run with nothing else on the machine:

| configuration | last line | time |
|---|---|---|
| signoff/clads_array.toml | `SIGNOFF PASS clads_array: 6 passed; not applicable: lef, rebuilt, goals` | 1.8 minutes |
| signoff/clads.toml | not run on baa66e8: its spec runs took 92 minutes in CI, more than was left | |

The last release run of the macro, on b4df235 (the circuits and benches of 4f88757), ended with
`SIGNOFF FAIL clads (not signed off): 2 passed; failed: spec; not applicable: logic, liberty,
arcs, reference, rebuilt, goals` in 87.7 minutes, failing only on the four pattern rows that the
pending list holds open (40 of 44 spec items passed, the planted faults 3 of 3).

Rows not met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45 with
the IHP SG13G2 kit under `$PDK_ROOT`, Yosys (with its built-in read_slang), Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout, GNU make and `time`, and
Python 3 with numpy, pyyaml, pytest and the klayout module; the plots (`make records`, `make
waveforms`) also need matplotlib. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

```
make build      # the sequencer netlist (build/syn/) and the array GDS (build/gds/), with the rule checks
make logic      # the sequencer's Icarus benches
make pattern    # the whole macro writes and reads the checkerboard at tt
make pattern-sparse   # the pattern on Sparse 1.3 at tt and ss, outside CI
make flow       # the sequencer through OpenROAD-flow-scripts, slow and fast corners
make records    # the model over supply, temperature and time since wake, tables and plots in doc/
make waveforms  # the datasheet's read and wake plots
make energy-split   # the read energy of each block at tt, outside CI
make test       # build, pytest, then signoff run on each configuration in signoff/
```

`make seq` synthesises rtl/clads_seq.sv with Yosys to sg13g2_stdcell and types it out as the
SPICE subcircuit build/syn/clads_seq.sp (syn/spice_netlist.py puts each instance's pins in the
kit's order), which spice/clads_macro.sp includes. `make gds` draws the array with
layout/clads_array.py and measures LU.b and the wide-metal spacing rules on it with
layout/rules.py; `make plot` draws doc/clads_array.png. `make decks` types out the generated
netlists and benches again: `spice/gen_array.py` writes `spice/clads_array.sp` and
`spice/clads_wires.sp`, `tb/gen_decks.py` the whole-macro decks `tb/*.sp` with their schedules
`tb/*.schedule.json` and the split deck `tb/read_split.sp`, and `tb/gen_slice.py` the slice bench. Every other netlist is
hand-written.

| folder | content |
|---|---|
| spice/ | one block a file, each a SPICE subcircuit |
| rtl/ | the sequencer |
| syn/ | its synthesis script |
| flow/ | the sequencer's OpenROAD flow: script, configuration, SDC and hooks |
| layout/ | the array layout script and the rule measurements |
| tb/ | ngspice benches, tb/logic/ for the sequencer's Icarus benches, tb/model/ for the model bench and its records |
| clads/ | Python measurements (storage-node and pin checks, cell margins), the access and bit-error model, the waveform plots |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, sparse/, split/ | configurations run outside CI: the crossings of the ranges, the pattern on Sparse 1.3, the read energy split by block |
| doc/ | datasheet, design review, design notes, crossings, the model's tables and the plots |
