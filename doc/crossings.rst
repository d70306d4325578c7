Crossings of the operating ranges
=================================

CI holds the macro at five corners, each with process, supply and temperature moving together.
The specification also asks for each block's shortest bench at the crossings of its ranges,
once and outside CI. We ran them on 24 December 2026, from the schematic, with the kit's sg13_lv
models, estimated wire loads and the synthesised sequencer netlist of the committed RTL. The
macro benches use the schematic array. Every row was met and no run failed or timed out, but
part of the slice figures come from a circuit with uncommitted edits (see Runs).

Crossings
---------

The configuration is ``crossings/clads_crossings.toml``. It sits outside ``signoff/``, so CI never
runs it, and ``make crossings`` runs it whole.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs

The macro contains no HBT, so the HBT corner follows the transistors. The only kit resistors and
capacitors in the macro are in the power block (the rhigh dividers of the VOK detector and the
MIM capacitor on VDDP).

Each block is represented by its shortest bench:

- cell: ``wnm``, the write and hold transfer curves of one cell, 50 fixed-seed mismatch samples
- slice: ``slice``, one column with its row, column, sense and timing blocks, 10 fixed-seed
  mismatch samples as in CI
- power and wake: ``wake``, the whole macro from its pins, one nominal run. No bench of the power
  block alone exists, so the wake bench stands in for it.

The rows are the specification's write margin and wake rows and the project's slice, VOK margin
and VOK level rows, with the same limits as in CI. Here they hold at every crossing.

Runs
----

The runs used two cores each, with other jobs sharing the machine, and wrote to a scratch folder
(``--out``).

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Circuit
     - Start (UTC)
     - Wall time
   * - A
     - ``signoff run crossings/clads_crossings.toml -j 2``
     - commit 291065d
     - 2026-12-24 21:09
     - 26.5 min
   * - B
     - ``signoff sim crossings/clads_crossings.toml wnm slice --corner ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs -j 2``
     - commit 291065d with uncommitted edits
     - 2026-12-24 21:38
     - 37.6 min
   * - C
     - ``signoff sim crossings/clads_crossings.toml slice --corner ff_passives_wcs -j 2``
     - commit 291065d, in a clean clone
     - 2026-12-24 22:22
     - 11 min

In run A the mismatch rows had no corner list. signoff then ran each of them at the first
crossing alone, so run A gave the cell and slice at ss_cold_low and the wake bench at all five
crossings, with the verdict SIGNOFF PASS. The corner lists were then added, and run B took the
cell and slice benches to the other four crossings.

Run B read the circuit from a checkout in which the row, timing and wire blocks carried edits
that had not been committed. In those edits the VVSS hold is no longer released from STOP, and
the VVSS part of the replica row is an eighth of a row (1.75 fF of wire load in place of 14 fF).
The cell and its bench were unchanged, so the cell figures of run B hold for the committed
circuit. Its slice figures do not, and run C repeats the slice on the committed circuit at the
crossing with the smallest replica margin.

The configuration as committed has not been run in one piece. A wake run took 4.6 to 6.1
minutes, a slice sample 1.5 to 2.2 minutes on average at each crossing, and the 50 cell samples
about 40 s, so we expect about an hour on two cores.

Results
-------

All figures are from the schematic. A mismatch figure is the mean minus 3 sigma for a lower
limit and the mean plus 3 sigma for an upper one. The slice errors are the largest count over
the samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Limits
     - Result
     - Run
   * - wnm
     - ss_cold_low
     - write margin 495 mV
     - at least 100 mV
     - pass
     - A
   * - wnm
     - ss_cold_high
     - write margin 588 mV
     - at least 100 mV
     - pass
     - B
   * - wnm
     - ff_hot_low
     - write margin 445 mV
     - at least 100 mV
     - pass
     - B
   * - wnm
     - ss_passives_bcs
     - write margin 495 mV
     - at least 100 mV
     - pass
     - B
   * - wnm
     - ff_passives_wcs
     - write margin 521 mV
     - at least 100 mV
     - pass
     - B
   * - slice
     - ss_cold_low
     - 0 errors, write time 0.567 ns, replica margin 0.454 ns
     - 0, at most 1.5 ns, at least 0 ns
     - pass
     - A
   * - slice
     - ss_cold_high
     - 0 errors, write time 0.338 ns, replica margin 0.215 ns
     - 0, at most 1.5 ns, at least 0 ns
     - pass
     - B (edited circuit)
   * - slice
     - ff_hot_low
     - 0 errors, write time 0.382 ns, replica margin 0.283 ns
     - 0, at most 1.5 ns, at least 0 ns
     - pass
     - B (edited circuit)
   * - slice
     - ss_passives_bcs
     - 0 errors, write time 0.574 ns, replica margin 0.442 ns
     - 0, at most 1.5 ns, at least 0 ns
     - pass
     - B (edited circuit)
   * - slice
     - ff_passives_wcs
     - 0 errors, write time 0.281 ns, replica margin 0.141 ns
     - 0, at most 1.5 ns, at least 0 ns
     - pass
     - B (edited circuit)
   * - slice
     - ff_passives_wcs
     - 0 errors, write time 0.286 ns, replica margin 0.136 ns
     - 0, at most 1.5 ns, at least 0 ns
     - pass
     - C
   * - wake
     - ss_cold_low
     - release 9.59 ns, VOK margin 2.87 ns, VDDP at VOK 99.7%
     - at most 10 ns, at least 1 ns, at least 85%
     - pass
     - A
   * - wake
     - ss_cold_high
     - release 7.98 ns, VOK margin 3.76 ns, VDDP at VOK 99.8%
     - at most 10 ns, at least 1 ns, at least 85%
     - pass
     - A
   * - wake
     - ff_hot_low
     - release 8.14 ns, VOK margin 4.20 ns, VDDP at VOK 99.5%
     - at most 10 ns, at least 1 ns, at least 85%
     - pass
     - A
   * - wake
     - ss_passives_bcs
     - release 9.59 ns, VOK margin 3.04 ns, VDDP at VOK 99.6%
     - at most 10 ns, at least 1 ns, at least 85%
     - pass
     - A
   * - wake
     - ff_passives_wcs
     - release 7.45 ns, VOK margin 4.16 ns, VDDP at VOK 99.7%
     - at most 10 ns, at least 1 ns, at least 85%
     - pass
     - A

Observations
------------

- The wake release at ss and 1.08 V is 9.59 ns against 10 ns, the same as the ss corner in CI.
  The bench's first rising clock edge comes 5.7 ns after SLEEP falls at the pin, and the read
  at ss -40 C adds 3.9 ns. The passives do not move it (9.5863 ns with wcs, 9.5864 ns with bcs),
  so this row binds at low supply with slow transistors alone.
- bcs passives bring VOK 0.17 ns earlier at ss (VOK margin 2.87 ns with wcs, 3.04 ns with bcs).
- The cell contains none of the kit's resistors or capacitors, and the cell bench gives the
  same samples at ss_cold_low and ss_passives_bcs. Its smallest margin is at ff, 125 C and
  1.08 V.
- The slice contains no kit resistor or capacitor either, because the power block is not part
  of it. On one circuit ss_passives_bcs therefore repeats ss_cold_low, and ff_passives_wcs
  repeats the CI fast corner. The gap between run A at ss_cold_low and run B at ss_passives_bcs
  (replica margin 0.454 and 0.442 ns, write time 0.567 and 0.574 ns) comes from the edits alone.
- The smallest replica margin is at ff_passives_wcs, 0.136 ns on the committed circuit (run C)
  and 0.141 ns with the edits (run B). With the edits it falls as the supply rises, at ss from
  0.442 ns (1.08 V) to 0.215 ns (1.32 V).

Not run
-------

- The sleep and retention benches. Both are whole-macro runs of 100 ns or more, and in CI the
  sf runs of both passed their 30-minute time-out. The sleep current and VDDP in sleep are
  therefore not known at the crossings.
- The pattern, read, write, column and slowclk benches, which are not the shortest bench of any
  block.
- The extracted array. The macro benches still use the schematic array with estimated wire loads.
- Slow transistors at 125 C. CI runs the wake rows there, and it is not one of the crossings.
- sf and fs transistors, which were not crossed with the passives.
- 30 slice samples. The slice runs 10 samples here as in CI.
- The slice of the committed circuit at ss_cold_high, ff_hot_low and ss_passives_bcs. Run C was
  stopped during ff_hot_low for lack of time, so these crossings have slice
  figures only from run B, on the edited circuit. On the committed circuit ss_passives_bcs
  would repeat ss_cold_low of run A.
