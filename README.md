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
            RA0..RA3  WL_EN  REF                      SLP
                |       |     |                        |
          +-----v-------v-----v-----+       +----------v-----------+
          | clads_rows              |       | clads_power          |
          | predecode, WL drivers,  |       | header VDD -> VDDP,  |
          | VVSS drivers (on VDD)   |       | clamps, VOK detector |---> VOK
          +-----+-------------+-----+       +----------+-----------+
                | WL0..15     | VVSS0..15              | clamps on every WL,
                v             v                        | WWLA, WWLB, VVSS
          +-------------------------------+<-----------+
          | clads_array  16 x 16 10T      |
          | column p = 4 b + c            |  clads_wires: estimated line loads
          +---------------+---------------+
                          | BL0..15, WWLA0..15, WWLB0..15
          +---------------v---------------+
 CA, WD,  | clads_columns                 |
 WR_EN,-->| precharge, write pull-down,   |
 PRE_B    | WWLA/WWLB drivers, 4:1 mux    |
          +---------------+---------------+
                          | SN0..3
          +---------------v---------------+
 RD_EN -->| clads_sense                   |---> Q0..Q3
 PRE_B    | keeper, skewed inverter, latch|
          +-------------------------------+
```

The sequencer (rtl/clads_seq.sv, to be synthesised to sg13g2_stdcell) is not built yet, so
every bench drives the core's ports directly with the cycle of the architecture: inputs
captured at the rising edge, access enables in the clock-high phase, precharge and the X
refresh (REF, before a write) in the clock-low phase.

## Core ports

| port | direction | meaning |
|---|---|---|
| RA0..RA3 | in | row address (macro A2..A5), held from just after one rising edge to just after the next |
| CA0, CA1 | in | column select (macro A0, A1); bit b of column select c is physical column 4b + c |
| WD0..WD3 | in | write data |
| PRE_B | in | low: precharge every BL and sense node (clock low) |
| WL_EN | in | high: the addressed WL rises after a delay that tracks the row decode, and its VVSS falls |
| WR_EN | in | high: the selected column of each bit gets WWLA or WWLB and its BL pull-down, after a delay that lets CA and WD settle |
| RD_EN | in | high: the output latches follow the sense stage |
| REF | in | high: every WL rises while every VVSS stays at VDD (X refresh before a write); never overlaps WR_EN |
| SLP | in | high: clamps on, header off, VDDP discharged |
| Q0..Q3 | out | read data, held between reads |
| VOK | out | VDDP has reached about 91% of VDD since the last release of SLP; releases the clamps |
| VDD, VSS | supply | VDDP is internal, behind the header |

## Results

Every figure below comes from the schematic (ngspice 45, the kit's sg13_lv models, estimated
wire loads in clads_wires), from the run named beside it. Nothing is drawn or extracted yet,
so rows that the specification sets on the extracted array are met on the schematic only.

The runs are `signoff sim signoff/clads.toml BENCH --corner CORNER` of the committed benches
(patterns other than tt with `--at pattern=0`), each on one core while seven other runs shared
the machine, and the `signoff run` of CI on a clean clone, which gave the same figures and
the pattern runs at ss and of pattern 1 at tt. Corners: tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 125 C, sf 1.08 V -40 C, fs
1.32 V 125 C.

| row | limit | figure | where | bench |
|---|---|---|---|---|
| function, typical: bits read back, pattern 0 and 1 | 256 of 256 | 256 and 256 | tt | pattern |
| function at every corner, pattern 0 | 256 of 256 | 256 at every corner | all | pattern |
| read access, clock to valid data | at most 4.0 ns (stretch 3.0) | 2.93 ns at -40 C, 2.79 ns at 125 C | ss | read |
| write time, WL rise to flipped node within 10% of its rail | at most 1.5 ns | 0.47 ns worst (ss); 0.30 tt, 0.23 ff | all | write |
| half-selected storage-node excursion, full pattern | at most 10% of VDD | 5.9% worst (ss); 5.6 tt, 4.4 ff, 5.7 sf, 4.8 fs | all | pattern |
| write margin, mean - 3 sigma, 50 fixed-seed samples | at least 100 mV | 495 mV (sigma 4.8 mV) | ss | wnm |
| sleep release to first correct read data | at most 10 ns | 7.7 ns worst (ss); 6.6 tt, 6.1 ff | all | wake |
| sleep current, array and gated periphery | at most 25 uA | 8.9 uA | ff | sleep |
| read energy | at most 2 pJ | 1.13 pJ | tt | read |
| model agreement on access time | at most 15% | not built | | model |
| model Vmin for a per-bit error of 1e-6 (stretch) | at most 0.9 V | not built | ss 125 C | model |
| sequencer bench, reset test, slack and routing | 0 failures, 0 unknowns, no negative slack, 0 violations | not built | | logic, flow |

The project's own rows, also held at every corner by the sign-off configuration:

| row | bound | figure | bench |
|---|---|---|---|
| cells flipped by the pattern (each starts on the inverse) | 256 | 256 at every corner | pattern |
| wrong bits after write w, read w, write w+4, read w+1 | 0 | 0 at every corner | write |
| gap between refresh and write word lines | at least 0.1 ns | 0.23 ns worst (ff) | write |
| column half-select, writes of 1 and 0 back to back in one column | at most 10% | 5.8% worst (ss) | column |
| wrong bits in the column case | 0 | 0 at every corner | column |
| VOK ahead of the first read edge | at least 1 ns | 2.2 ns worst (ss) | wake |
| VDDP at clamp release | at least 85% of VDD | 99.6% worst (fs) | wake |
| VDDP in sleep | at most 0.1 V | 0.9 mV worst (ff) | sleep |
| storage nodes lost over write, sleep, wake | 0 | 0 at every corner | retention |
| wrong bits in the first two reads after wake | 0 | 0 at every corner | retention |

The whole CI run (`.ci/run` on a clean clone: pytest, then `signoff run` on
signoff/clads.toml) took 2,898 s on 8 cores and ended SIGNOFF OPEN, every failing item being
on the pending list. Its six pattern runs took 35 minutes (ff, fs) to 48 minutes (ss, and
pattern 1 at tt), over the 20 minutes planned, so the pattern bench has a 90-minute time-out.

Time of one run on one core, seven other runs sharing the machine (s):

| bench | tt | ss | ff |
|---|---|---|---|
| pattern | 2280 (pattern 0) | about 2850 (CI) | 2105 |
| read (one temperature) | about 200 | 649 for two | |
| write | 219 | 498 | 220 |
| column | 201 | 337 | 276 |
| wake | 113 | 121 | 96 |
| sleep | 105 | 92 | 86 |
| retention | 226 | 435 | 220 |
| wnm, 50 samples | | 76 | |


Rows not met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45 with
the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, and Python 3 with numpy and pytest. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

```
make pattern    # the whole macro writes and reads the checkerboard at tt (about 30 minutes)
make test       # pytest, then signoff run on each configuration in signoff/
```

`make decks` types out the generated netlists and benches again: `spice/gen_array.py` writes
`spice/clads_array.sp` and `spice/clads_wires.sp`, and `tb/gen_decks.py` writes the whole-core
decks `tb/*.sp` with their schedules `tb/*.schedule.json`. Every other netlist is hand-written.

| folder | content |
|---|---|
| spice/ | one block a file, each a SPICE subcircuit |
| tb/ | ngspice benches |
| clads/ | Python measurements: storage-node and pin checks, cell margins |
| tests/ | pytest cases, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
