Crossings of the operating ranges
=================================

CI holds the macro at five corners, each with process, supply and temperature moving together.
The specification also asks for each block's shortest bench at the crossings of its ranges,
once and outside CI. We ran them on 24 December 2026, from the schematic, with the kit's sg13_lv
models, estimated wire loads and the synthesised sequencer netlist of the committed RTL. The
macro benches use the schematic array. Every row was met and no run failed or timed out.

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

The figures below come from one run of the whole configuration,
``signoff run crossings/clads_crossings.toml -j 2``, on the circuit of commit 37302ae (transient
operating point, VVSS hold from the refresh only, replica VVSS at an eighth of a row). It
started at 22:36 UTC, took 51 minutes on two cores with other runs sharing the machine, and
ended with SIGNOFF PASS. Earlier runs on the circuit before those changes also passed every row
(smallest replica margin 0.136 ns at ff_passives_wcs); they are not repeated here.

Results
-------

All figures are from the schematic. The cell and slice figures are over fixed-seed mismatch
samples (50 and 10): the write margin and the replica margin are the mean minus 3 sigma, the
write time the mean plus 3 sigma, and the slice errors the largest count over the samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Write margin (at least 100 mV)
     - Slice errors (0)
     - Slice write time (at most 1.5 ns)
     - Replica margin (at least 0)
     - Wake release (at most 10 ns)
     - VOK lead (at least 1 ns)
     - VDDP at VOK (at least 85%)
   * - ss_cold_low
     - 495 mV
     - 0
     - 0.574 ns
     - 0.442 ns
     - 9.57 ns
     - 2.89 ns
     - 99.7%
   * - ss_cold_high
     - 588 mV
     - 0
     - 0.338 ns
     - 0.215 ns
     - 7.94 ns
     - 3.77 ns
     - 99.8%
   * - ff_hot_low
     - 445 mV
     - 0
     - 0.382 ns
     - 0.283 ns
     - 8.16 ns
     - 4.18 ns
     - 99.5%
   * - ss_passives_bcs
     - 495 mV
     - 0
     - 0.574 ns
     - 0.442 ns
     - 9.57 ns
     - 3.05 ns
     - 99.6%
   * - ff_passives_wcs
     - 521 mV
     - 0
     - 0.281 ns
     - 0.141 ns
     - 7.46 ns
     - 4.26 ns
     - 99.7%

Observations
------------

- The wake release at ss and 1.08 V is 9.57 ns against 10 ns. The bench's first rising clock
  edge comes 5.7 ns after SLEEP falls at the pin, and the read at ss -40 C adds 3.9 ns. The
  passives do not move it, so this row binds at low supply with slow transistors alone.
- bcs passives bring VOK 0.17 ns earlier at ss (2.89 ns with wcs, 3.05 ns with bcs).
- Neither the cell nor the slice contains a kit resistor or capacitor, so ss_passives_bcs gives
  the same figures as ss_cold_low, and ff_passives_wcs stands for the fast corner at 1.32 V.
  The cell's smallest margin is at ff, 125 C and 1.08 V.
- The smallest replica margin is at ff_passives_wcs, 0.141 ns. At ss it falls as the supply
  rises, from 0.442 ns at 1.08 V to 0.215 ns at 1.32 V.
- signoff runs a mismatch row without a corner list at the first corner only, so each such
  row of the configuration names its crossings.

Not run
-------

- The sleep and retention benches, which are whole-macro runs of 100 ns or more; the sleep
  current and the retention figures are therefore not known at the crossings.
- The pattern, read, write, column and slowclk benches, which are not the shortest bench of
  any block.
- The extracted array, 30 slice samples (10 were run, as in CI), and ss at 125 C.
