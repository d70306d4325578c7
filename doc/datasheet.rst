CLADS datasheet
===============

CLADS is a synchronous single-port SRAM macro of 64 words by 4 bits on IHP SG13G2, built from
sg13_lv devices for 1.08 to 1.32 V and -40 to 125 C. Its 16 x 16 array of 10T cells reads
single-ended through a decoupled read stack and writes with data-dependent stack PMOS switching
(DSPS), so a half-selected cell keeps its data and the four bits of a word sit four columns
apart. The periphery sits behind a PMOS header and sleeps while the array keeps its contents.
The cell and its write assist follow Sinha and Islam, "Low-power half-select free single-ended
10 transistor SRAM cell", Microsystem Technologies, 2016 (Sections 3.1, 3.2 and 4).

Every access ends by itself. A replica of the read path ends the read's word line and clocks the
output latches once, and a write runs a refresh of the internal node X of every cell in the
written column group, then a self-timed pulse on WWLA or WWLB with the BL pull-down. A slower clock, a longer high phase or a
clock stopped in either phase therefore changes no data and no output.

.. list-table::
   :widths: 30 70

   * - organisation
     - 64 words x 4 bits, one port, column mux 4 (bit b of column select c in physical column
       4b + c)
   * - array
     - 16 rows x 16 columns of 10T cells, cell 3.0 um x 4.9 um, array 48.0 um x 78.4 um
       (4,320 um2 with its ring)
   * - periphery
     - schematic with estimated wire loads, not drawn, so the macro area is not known yet
   * - supply and temperature
     - VDD 1.08 to 1.32 V, -40 to 125 C, one supply (VDDP is internal)
   * - clock
     - up to 100 MHz, high phase at least 4.5 ns, no lower limit on frequency

Block diagram
-------------

::

    CLK  A0..A5  D0..D3  REN  WEN  SLEEP                       READY
     |      |       |     |    |     |                           ^
   +-v------v-------v-----v----v-----v---------------------------+---+
   | clads_seq: input registers, access clock gates, sleep        |
   | handshake (rtl/clads_seq.sv on sg13g2_stdcell)               |
   +----+-------------+----------------------+--------------------+--+
        | RA RA_N     | WL_EN WR_EN RD_EN     | SLP
        | CA WD       |                       |
   +----v-------------v----------------------v-----------------------+
   | clads_core                                                      |
   |   clads_rows     NAND predecode, WL and VVSS drivers            |
   |   clads_array    16 x 16 10T cells                              |
   |   clads_columns  group precharge, write pull-down, WWLA/B, mux  |
   |   clads_sense    keeper node, skewed inverter, output latch     |
   |   clads_timing   replica read path, refresh and write timers    |
   |   clads_power    header VDD to VDDP, clamps, VOK detector       |
   |   clads_wires    estimated wire loads of the periphery          |
   +--------------------------------+--------------------------------+
                                    v
                                 Q0..Q3

The figure below shows one cell and the lower-left corner of the drawn array (``make plot``).

.. image:: clads_array.png
   :width: 90%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - pin
     - direction
     - sensitivity
     - function
   * - CLK
     - in
     - clock
     - rising edge starts an access, falling edge samples SLEEP
   * - A5..A2
     - in
     - rising CLK
     - row address
   * - A1..A0
     - in
     - rising CLK
     - column select
   * - D0..D3
     - in
     - rising CLK
     - write data
   * - REN
     - in
     - rising CLK
     - read in this cycle
   * - WEN
     - in
     - rising CLK
     - write in this cycle (a cycle with REN and WEN both high is a write)
   * - SLEEP
     - in
     - falling CLK, level
     - enters sleep when high at a falling edge, and its fall turns the header on at once (also
       the reset)
   * - Q0..Q3
     - out
     - replica event
     - read data, held from one read to the next and through sleep
   * - READY
     - out
     - falling CLK
     - high: the next rising edge may carry a read or a write
   * - VDD, VSS
     - supply
     -
     -

Every bench drives the inputs through sg13g2_buf_2 with 100 ps edges and loads each output with
a sg13g2_buf_4 input and 10 fF.

Operation
---------

.. list-table::
   :header-rows: 1

   * - READY
     - REN
     - WEN
     - operation on the rising edge
   * - 0
     - any
     - any
     - none
   * - 1
     - 0
     - 0
     - none, Q holds
   * - 1
     - 1
     - 0
     - read
   * - 1
     - any
     - 1
     - write, Q holds

Read
   The sequencer captures A and REN on the rising edge. The addressed WL rises after a delay
   that tracks the row decode, its VVSS falls, and a cell holding 0 discharges its BL through the
   read stack. The sense node behind the 4:1 mux trips a skewed inverter. The replica path, a
   copy of the whole read path made slower than a cell at -3 sigma, ends the word line and clocks
   the output latch once, so Q changes at most once per read and only to the read data. Only the
   four BLs of the selected column group are precharged, with the sense nodes, in a window that
   opens with the row enable and closes as the read row's VVSS falls; the other twelve BLs stay
   where the last access left them. The latch node is the Q pin itself, held between reads by a
   clocked feedback inverter.

Write
   A write starts in its own high phase. Every WL rises for the refresh while the four BLs of
   the written column group are precharged and every VVSS stays at VDD, and falls when the
   refresh ends. The addressed WL then
   rises again together with WWLA (write 0) or WWLB (write 1) and the BL pull-down of the
   selected column of each bit, for a self-timed pulse. The half-selected cells of the written
   columns lose their pull-up only for that pulse, whatever the clock period. The write time is
   counted from that second WL rise.

Sleep and wake
   SLEEP is sampled on falling edges. A falling edge that finds SLEEP high drops READY, engages
   the clamps (every WL, WWLA and WWLB low, every VVSS at VDD) and turns the header off. Sleep
   entry clears the address and data registers, and Q holds. The array stays on VDD and keeps
   its data. Every bench enters sleep from a cycle without an access.

   When SLEEP falls the header turns on at once, and VOK, the detector on VDDP, rises and
   releases the clamps. The falling edge that samples the release raises READY, and the next
   rising edge takes reads and writes. VOK leads that edge by at least 1 ns, so the read and the
   write refresh of the first edge both find the array's lines free.

   VOK rises once VDDP passes about 90% of VDD. The detector compares 2/3 of VDDP with 3/5 of
   VDD, and under the kit's mismatch models its trip point lies between 88.9% and 92.5% of VDD
   over 30 fixed seeds at each corner (vok bench, schematic power block). Once set, VOK holds
   until the next sleep, and the detector is switched off.

Release window
   SLEEP may fall at any time except from 0.3 ns before to 0.2 ns after a falling edge of CLK. A
   release at least 0.3 ns before a falling edge raises READY at that edge. A release earlier in
   the cycle waits for the same edge. Wake is given from the latest legal release, 0.3 ns before
   the falling edge that precedes the read edge. A release at the earliest legal time, 0.2 ns
   after the previous falling edge, waits 9.5 ns longer at 100 MHz.

First edge after wake
   The first rising edge after READY rises may carry a read or a write. The retention bench
   writes on that edge at every corner (see Reliability).

Clock and reset
   The clock high phase must be at least 4.5 ns. The benches run low phases of 5.0 and 5.5 ns,
   and a shorter low phase is not characterised. Any slower clock is allowed, and the slow-clock
   bench holds the clock high for 1 us at ff. SLEEP doubles as reset, because the macro has no reset pin. It must be high for at
   least two clock cycles after power-up, which leaves every sequencer output known.

The two plots below are drawn by ``make waveforms`` (clads/waveforms.py) from the read and
retention benches, which it runs through ``signoff sim`` at ss (1.08 V, -40 C, extracted array)
into build/waveforms/. They were made on the circuit of 715b280, and both runs printed the same
figures as the CI run of 715b280 (read access 3.66 ns, retention excursion 4.67%). The read plot
shows the read path of bit 3: the word line and VVSS of row 15, its BL, the sense node behind the
mux, the replica BL and the capture pulse (CAPTURE_N) that clocks the output latches. The BL of
bit 3 sits at 0 V until the read of word 47 selects its column group, whose window precharges
it before the word line rises. The wake bench writes no raw
file, so the wake is drawn from the retention bench. It releases SLEEP 0.3 ns before a falling
edge in the same way, writes on the first edge and reads on the second.

.. image:: read_waveform.png
   :width: 90%

.. image:: wake_waveform.png
   :width: 90%

Operating conditions and corners
--------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - VDD
     - temperature
     - resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - -40 C (and 125 C where a column says so)
     - wcs
   * - ff
     - ff
     - 1.32 V
     - 125 C
     - bcs
   * - sf
     - sf
     - 1.08 V
     - -40 C
     - typical
   * - fs
     - fs
     - 1.32 V
     - 125 C
     - typical

Unless a row names another run, every figure below comes from the clean-clone CI run of baa66e8
(``.ci/run``, which runs ``signoff run signoff/clads.toml``), with ngspice 45 and the kit's
sg13_lv models. "Extracted" means the drawn array's C-only extraction (Magic) with the
periphery on its schematic, estimated wire loads for its long lines (clads_wires) and the
synthesised sequencer as kit cells, driven through the macro pins. The bench figure that each
row reports is named as bench.figure.

Timing characteristics
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 9 7 7 7 7 7 7 19

   * - parameter
     - limit
     - tt
     - ss
     - ss 125 C
     - ff
     - sf
     - fs
     - source
   * - read access, CLK at 50% to the last Q at 50% (read.access_ns), ns
     - 4.0 at ss
     - 2.16
     - 3.63
     - 3.54
     - 1.51
     - 2.83
     - 1.85
     - extracted, CI of baa66e8
   * - write time, addressed WL rise in the pulse to the flipped node within 10% of its rail
       (write.time_ns), ns
     - 1.5
     - 0.46
     - 0.72
     - not run
     - 0.35
     - 0.56
     - 0.42
     - extracted
   * - addressed WL low ahead of the CLK fall, 4.5 ns high phase (write.phase_left_ns), ns
     -
     - 1.57
     - 0.005
     - not run
     - 2.15
     - 0.94
     - 1.74
     - extracted
   * - gap between refresh and write word lines (write.ref_gap_ns), ns
     - 0.1
     - 0.24
     - 0.30
     - not run
     - 0.22
     - 0.25
     - 0.27
     - extracted
   * - wake, SLEEP at 50% to the last Q at 50%, latest legal release (wake.release_ns), ns
     - 10
     - 7.97
     - 9.41
     - 9.34
     - 7.35
     - 8.63
     - 7.70
     - extracted
   * - VOK ahead of the first rising edge after release (wake.vok_margin_ns), ns
     - 1.0
     - 4.10
     - 3.15
     - 3.16
     - 4.57
     - 3.84
     - 4.20
     - extracted
   * - VDDP when VOK releases the clamps (wake.vddp_release_pct), % of VDD
     - 85
     - 98.46
     - 98.66
     - 97.77
     - 97.91
     - 98.74
     - 97.93
     - extracted
   * - VOK trip point, VDDP forced from 80% to 100% of VDD, lowest to highest of 30 fixed-seed
       mismatch samples (vok.trip_pct), % of VDD
     - 85 to 95
     - 89.80 to 92.03
     - 90.14 to 92.48
     - not run
     - 88.93 to 91.03
     - 89.94 to 92.28
     - 89.30 to 91.45
     - schematic power block
   * - SLP falling to VOK rising, VDDP collapsed at the start, worst of the same samples
       (vok.release_ns), ns
     - 4.0
     - 1.58
     - 2.38
     - not run
     - 1.16
     - 1.77
     - 1.54
     - schematic power block
   * - power block supply current awake, VOK latched, worst of the same samples
       (vok.awake_ua), uA
     - 2
     - 0.018
     - 0.011
     - not run
     - 0.62
     - 0.011
     - 0.21
     - schematic power block

The read access at ss misses the specification's 3.0 ns stretch row. Wake from the earliest
legal release is the same run plus 9.5 ns, about 18.9 ns at ss.

Input timing is set by the sequencer's registers and clock gates. The setup, hold and release
window below are the constraints of the sequencer's flow (flow/clads_seq.sdc): the sequencer is
placed, routed and timed by OpenSTA with the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries, a propagated clock, a 5% derate and the core's port loads, and every path
meets them with positive slack. The benches change every input 1 ns before the edge that
captures it.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - setup of A, D, REN, WEN to the rising CLK edge
     - 0.5 ns
     - routed sequencer, slow and fast libraries, 5% derate (flow)
   * - hold of A, D, REN, WEN after the rising CLK edge
     - 1.0 ns
     - routed sequencer, slow and fast libraries, 5% derate (flow)
   * - CLK high phase
     - at least 4.5 ns
     - write bench at every corner, flow
   * - SLEEP release window around a falling CLK edge
     - 0.3 ns before to 0.2 ns after
     - flow, logic bench (Icarus) outside the window, wake bench at 0.3 ns before

The flow holds each core input (RA, CA, WD, the gated enables and SLP) to 2.0 ns after the CLK
edge that moves it, the part of the 4.5 ns high phase that the refresh, the word-line
turnaround and the write pulse leave at ss.

.. list-table::
   :header-rows: 1

   * - sequencer flow figure
     - limit
     - value
     - source
   * - worst setup or hold slack, slow library (flow.slack_slow_ns)
     - 0
     - 0.0694 ns (setup 0.1426, hold 0.0694)
     - routed, CI of baa66e8
   * - worst setup or hold slack, fast library (flow.slack_fast_ns)
     - 0
     - 0.1332 ns (setup 0.2405, hold 0.1332)
     - routed, CI of baa66e8
   * - violations after detailed routing (flow.route_violations)
     - 0
     - 0
     - routed, CI of baa66e8

The routed sequencer holds 71 cells (1,125 um2) on a 60.5 um by 64.3 um core. It is a view for
timing: the flow buffers every port and drops the four output buffers of the synthesised
netlist, which the macro benches simulate as it is.

Power characteristics
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 9 7 7 7 7 7 7 19

   * - parameter
     - limit
     - tt
     - ss
     - ss 125 C
     - ff
     - sf
     - fs
     - source
   * - read energy, macro supply over a read of word 63 and one of word 0, each from its input
       change, rows 0 and 15 all 0, no Q pin moving, sequencer included
       (read.energy_static_pj), pJ
     - 2 at tt
     - 1.853
     - 1.45
     - 1.47
     - 2.63
     - 1.47
     - 2.38
     - extracted, CI of baa66e8
   * - read energy, the same two reads after 1111 is written into word 63, every Q pin moving
       (read.energy_moving_pj), pJ
     - 2 at tt
     - 1.885
     - 1.47
     - 1.50
     - 2.68
     - 1.50
     - 2.43
     - extracted, CI of baa66e8
   * - read energy between writes, what a read of an all-0 row after each of two writes adds to
       the same writes back to back (read.energy_mixed_pj), pJ
     - 2 at tt
     - 1.965
     - 1.52
     - 1.56
     - 2.79
     - 1.55
     - 2.55
     - extracted, CI of baa66e8
   * - write energy, macro supply over two writes of the far word that flip all four bits
       (1111 over 0000, then 0000), sequencer included (write.energy_pj), pJ
     -
     - 3.88
     - 2.94
     - not run
     - 5.38
     - 3.01
     - 5.02
     - extracted
   * - sleep current, whole macro with CLK running at 100 MHz, mean over 50 to 100 ns of a
       run that starts in sleep (sleep.current_ua), uA
     - 25 at ff
     - 6.14
     - 5.31
     - not run
     - 16.14
     - 5.27
     - 9.08
     - extracted
   * - VDDP in sleep, same interval (sleep.vddp_v), mV
     - 100
     - 0.78
     - 0.91
     - not run
     - 1.13
     - 0.88
     - 0.94
     - extracted

The specification holds read energy at tt only. The read bench reads words 0 and 63 in turn, so
the address toggles, first with rows 0 and 15 all 0, where no Q pin moves, then with 1111
written into word 63, so every Q pin moves on every read. It then writes 1111 over 0000 into
words 21 and 41 (rows 5 and 10, which hold 1 elsewhere), once back to back and once with a read
of an all-0 row (words 12 and 51) after each write, and counts what the reads add to the writes.
A read discharges the precharged BLs of every column group through its row's cells that hold 0,
and the next write's refresh charges them again, so that count includes the recharge that a read
leaves to the write. read.energy_pj is the largest of the three figures, and each meets the 2 pJ
limit at tt.

Reliability
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 9 7 7 7 7 7 19

   * - figure
     - limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - source
   * - half-selected storage-node excursion over the full pattern (pattern.half_select_pct), %
       of VDD
     - 10
     - 4.65 (1)
     - not measured
     - not measured
     - not measured
     - 5.55
     - extracted
   * - column half-select, writes of 1 and 0 in one column, a read through another column
       select before the last write (column.half_select_pct), %
     - 10
     - 5.46
     - 4.71
     - 5.86
     - 4.85
     - 5.72
     - extracted
   * - writes of 1 and 0 back to back in one column with a 1 us clock-high phase
       (slowclk.half_select_pct), %
     - 10
     - not run
     - not run
     - 5.66
     - not run
     - not run
     - extracted
   * - excursion over sleep, wake and a write on the first edge (retention.half_select_pct), %
     - 10
     - 5.14
     - 4.39
     - 5.47
     - 4.73
     - 5.51
     - extracted
   * - VDDP in sleep before the release, retention bench (retention.vddp_asleep_v), mV
     -
     - 1.72
     - 1.71
     - 3.05
     - 2.02
     - 2.54
     - 2.05
   * - slice write time, mean + 3 sigma of 30 samples (slice.write_time_ns), ns
     - 1.5
     - 0.44
     - 0.70
     - 0.34
     - 0.56
     - 0.41
     - schematic cells, extracted line loads
   * - slice replica margin over the real sense output, mean - 3 sigma of 30 samples
       (slice.replica_margin_ns), ns
     - 0
     - 0.39
     - 0.59
     - 0.30
     - 0.44
     - 0.37
     - schematic cells, extracted line loads
   * - write noise margin with the assist applied, mean - 3 sigma of 50 samples
       (wnm.margin_mv), mV
     - 100 at ss
     - not run
     - 495
     - not run
     - not run
     - not run
     - schematic cell

(1) tt pattern 0 on Sparse 1.3 (``make pattern-sparse`` on 7f37381, the circuit of f3259bc),
and in ``signoff sim`` of fa4cc25 with KLU (4.65%) and with trtol = 3 (5.21%). The default step
control reads this excursion about half a point low against trtol = 3.

No run showed a wrong bit. The following count 0 at every corner they ran:

- the read bench, wrong bits and Q transitions that do not go to the read data (also at
  ss 125 C)
- the write sequence (write w, read w, write w+4, read w+1) in the write bench
- the column and slow-clock cases, at the pins and in the array
- the retention bench, all 256 storage nodes after sleep and wake, and the reads after it
- the slice, in all 150 samples

The fs pattern read back 256 of 256 bits and flipped all 256 cells.

The mismatch runs use fixed seeds. The slice is one column of 16 cells with its precharge,
write pull-down, WWLA/WWLB drivers, mux, sense bit, output latch and replica path, its
registers driven through kit flops behind kit clock gates as in the sequencer, and writes and
reads both values on the far cell. The write margin is the static margin of one cell. With DSPS
the write curve is flat and the margin reads near the other inverter's trip, so write-ability
under mismatch is judged by the slice's write time.

The array's own sign-off (``signoff run signoff/clads_array.toml`` in the same CI run) gives
zero DRC errors, an LVS match and a far-cell write time of 0.22 ns (ff) to 0.49 ns (ss) on its
extraction alone. The extracted array lines are at most: BL 15.6 fF, WL 18.9 fF, VVSS 12.9 fF,
WWLA 21.8 fF and WWLB 19.6 fF.

At the crossings of the ranges (``make crossings`` on 472a37f, schematic cell and slice with 10
samples, extracted array in the wake bench) every row held. The smallest write margin there is
445 mV (ff, 1.08 V, 125 C), the largest slice write time 0.691 ns and the smallest replica margin
0.212 ns (ff, 1.32 V, 125 C, wcs passives), and the wake release at most 9.58 ns.

Model
-----

The read access follows the replica path: the replica ends the word line and clocks the output
latches, and the real column only has to pull its sense node through the trip before the
capture pulse. The model (clads/model.py) writes the access at supply V as::

   t = t_periphery + C (V - Vtrip) / (Icell - Ileak - Ikeeper) + t_margin + t_sense + t_latch

where the second term is the worst real column, C its BL and sense-node capacitance, and
t_margin what the replica leaves it before the capture pulse. The periphery, sense and latch
delays are fitted against supply from block runs, the cell, leakage, keeper and trip terms are
tables over supply, and time since wake enters through VDDP, fitted as an exponential after the
release. A read of 0 fails when the cell current is too low to reach the trip before the
capture pulse, so the per-bit read error is the Gaussian tail of the cell current below that
requirement, with the sigma from 64 fixed-seed mismatch samples of cell current and sense trip.

The model bench fits the model at each corner from its own block runs and runs the transistor
read of the macro at the same corner. Figures of the clean-clone CI run of baa66e8:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss 125 C
     - ff
     - sf
     - fs
     - source
   * - model read access (model.access_ns), ns
     - 2.15
     - 2.16
     - 3.61
     - 3.52
     - 1.54
     - 2.84
     - 1.89
   * - of which periphery, CLK to the replica VVSS at 20% (t_periphery_ns), ns
     - 1.11
     - 1.12
     - 1.82
     - 1.82
     - 0.81
     - 1.38
     - 1.01
   * - of which worst real column through the trip (t_bitline_ns), ns
     - 0.21
     - 0.21
     - 0.44
     - 0.37
     - 0.13
     - 0.38
     - 0.16
   * - cell read current (icell_ua), uA
     - 68.6
     - 37.4
     - 36.8
     - 93.9
     - 41.9
     - 87.9
     - block run
   * - sense trip (trip_v), V
     - 0.64
     - 0.46
     - 0.57
     - 0.85
     - 0.48
     - 0.79
     - block run
   * - BL and sense-node capacitance (c_bl_ff), fF
     - 25.8
     - 26.1
     - 26.2
     - 25.7
     - 26.0
     - 26.4
     - extracted array and block run
   * - transistor read access (model.transistor_access_ns), ns
     - 2.16
     - 2.17
     - 3.60
     - 3.53
     - 1.55
     - 2.83
     - 1.90
   * - model against the transistors (model.access_error_pct), %, limit 15
     - 0.57
     - 0.59
     - 0.06
     - 0.24
     - 0.46
     - 0.36
     - 0.35
   * - per-bit read error at the corner's supply, log10
     - -101.5
     - -101.5
     - -42.4
     - -69.3
     - -192.8
     - -43.6
     - -182.3

The model agrees with the transistor read within 15% at every corner, as the specification
requires. At ss 125 C the per-bit read error stays below 1e-6 down to 0.70 V, the lowest supply
that the block runs cover, so the lowest supply with an error below 1e-6 is at
most 0.70 V against the 0.9 V stretch row. The cold corners cross 1e-6 inside the covered range,
at 0.746 V (ss -40 C) and 0.738 V (sf -40 C) (model bench, CI of baa66e8).

The records below come from ``make records`` (tb/model/records.py), which runs the model bench
through ``signoff sim`` at the five corners and at ss 27 C, ss 125 C, tt -40 C and tt 125 C,
and writes doc/model_access.csv, doc/model_ber.csv and doc/model_wake.csv with the two plots
(tb/model/plot.py). On 715b280 it took 49.7 minutes, two runs at a time beside the CI run, and
wrote the tables and plots again. The transistor points are the model bench's own reads at the
five corners and at ss 125 C. The wake table gives the access of a read that starts a given
time after the release, at tt and ss. At ss VDDP is 0.55 V 1 ns after the release, below the
range of the block runs, so the table gives no access there; a read starting 1.5 ns after the
release takes 4.78 ns, one starting after 2 ns 3.71 ns, and from 3 ns on the access is within
0.01 ns of its settled 3.55 ns. At tt a read starting 1 ns after the release takes 2.66 ns
against 2.13 ns settled. The model leaves out the VOK clamps and READY, which hold
the first read back until VDDP has settled, so the macro's own wake is the wake bench's figure.

.. image:: model_access.png
   :width: 90%

.. image:: model_ber.png
   :width: 90%

Not met or not shown
--------------------

- Function over the full pattern at every corner: not shown. ngspice 45 stops the pattern runs
  on the extracted array with "timestep too small" after a Newton iterate turns into NaN on a
  long step. ss stops at 913.0 ns (25th read), sf at 952.5 ns (29th read), ff at 1,101.3 ns
  (44th read), tt pattern 0 at 821.6 ns (16th read) and tt pattern 1 at 841.6 ns (18th read).
  fs runs through, with 256 of 256 bits. tt pattern 0 read back 256 of 256 bits in ``signoff sim`` of
  fa4cc25 (KLU, and again with trtol = 3) and on Sparse 1.3 on 7f37381, which also stopped tt
  pattern 1 at 741.7 ns and ss at 17.3 ns. The stop follows the step history and not a state of
  the circuit (design notes, "Pattern runs stopping: a Newton iterate that turns into NaN").
- Half-select excursion over the full pattern at ss, sf, tt and ff: not measured, for the same
  reason. The column, write, slow-clock and retention benches cover half-selected cells at
  every corner.
- Read access stretch row at ss: 3.63 ns against 3.0 ns.
- Sleep current and retention at ss 125 C and at the crossings: not run.
- Model Vmin at ss 125 C: bounded, not found. The per-bit read error is below 1e-6 at 0.70 V,
  the lowest supply that the model's block runs cover.
- Macro layout: only the array is drawn, so every macro figure has the periphery on its
  schematic with estimated wire loads.
