Crossings of the operating ranges
=================================

CI holds the macro at five corners, each with process, supply and temperature moving together.
The specification also asks for each block's shortest bench at the crossings of its ranges,
once and outside CI. The runs use the kit's sg13_lv models, the synthesised sequencer netlist
of the committed RTL and the drawn array's C-only extraction in the wake bench; the cell, the
slice and the power block are schematic, the slice and the power block with the extracted line
loads. Every row run was met and no run failed or timed out. The last whole run predates the
present VOK detector, whose rows were run alone (see Runs).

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
   * - fs_cold_low
     - fs
     - 1.08 V
     - -40 C
     - typical
   * - tt_high
     - tt
     - 1.32 V
     - 27 C
     - typical

The macro contains no HBT, so the HBT corner follows the transistors. The only kit resistors and
capacitors in the macro are in the power block (the rhigh dividers of the VOK detector and the
MIM capacitor on VDDP).

Each block is represented by its shortest bench:

- cell: ``wnm``, the write and hold transfer curves of one cell, 50 fixed-seed mismatch samples
- slice: ``slice``, one column with its row, column, sense and timing blocks, 10 fixed-seed
  mismatch samples as in CI
- power: ``vok``, the power block alone with the array's line loads, 30 fixed-seed mismatch
  samples as in CI
- wake: ``wake``, the whole macro from its pins, one nominal run

The rows are the specification's write margin and wake rows and the project's slice, VOK
margin, VOK level and vok rows, with the same limits as in CI. Here they hold at every crossing.

Runs
----

The figures below come from one run of the whole configuration, ``make crossings``
(``signoff run crossings/clads_crossings.toml -j 2``), on commit 472a37f: the write pulse with
its own word-line rise, READY from the sampling edge, and the slice with kit flops behind kit
clock gates. Its spec check took 1,786 s on two cores with a CI run sharing the machine and
ended with SIGNOFF PASS. Earlier runs on older circuits (37302ae and before) also passed every
row; they are not repeated here.

The vok rows at all seven crossings, and the wake bench at fs_cold_low and tt_high, come from
``signoff sim crossings/clads_crossings.toml vok --corner NAME`` (and ``wake``) on the present VOK
detector, before the read-energy changes to the row, column and timing blocks (a version not
kept). The configuration has not been run whole since the detector changed,
so the other figures at the first five crossings predate it, and the cell and slice were not run
at fs_cold_low and tt_high.

Results
-------

All figures are from the schematic cell and slice and the extracted array in the wake bench.
The cell and slice figures are over fixed-seed mismatch samples (50 and 10): the write margin
and the replica margin are the mean minus 3 sigma, the write time the mean plus 3 sigma from
the addressed WL's rise in the write pulse, and the slice errors the largest count over the
samples.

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
     - 0.691 ns
     - 0.376 ns
     - 9.58 ns
     - 2.97 ns
     - 99.7%
   * - ss_cold_high
     - 588 mV
     - 0
     - 0.408 ns
     - 0.249 ns
     - 7.96 ns
     - 3.85 ns
     - 99.8%
   * - ff_hot_low
     - 445 mV
     - 0
     - 0.450 ns
     - 0.263 ns
     - 8.14 ns
     - 4.25 ns
     - 99.5%
   * - ss_passives_bcs
     - 495 mV
     - 0
     - 0.691 ns
     - 0.376 ns
     - 9.58 ns
     - 3.13 ns
     - 99.6%
   * - ff_passives_wcs
     - 521 mV
     - 0
     - 0.336 ns
     - 0.212 ns
     - 7.46 ns
     - 4.36 ns
     - 99.7%
   * - fs_cold_low
     - not run
     - not run
     - not run
     - not run
     - 8.63 ns
     - 3.41 ns
     - 98.5%
   * - tt_high
     - not run
     - not run
     - not run
     - not run
     - 7.57 ns
     - 4.36 ns
     - 98.6%

The power block under mismatch (vok bench, 30 fixed seeds at each crossing, schematic block with
the extracted array's line loads on the clamped lines) never missed VOK and always tripped:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trip point, lowest to highest (85% to 95% of VDD)
     - Trip sigma, % of VDD
     - SLP to VOK, worst (at most 4.0 ns)
     - Block current awake, worst (at most 2 uA)
   * - ss_cold_low
     - 90.14% to 92.48%
     - 0.61
     - 2.38 ns
     - 0.011 uA
   * - ss_cold_high
     - 89.90% to 91.91%
     - 0.54
     - 1.54 ns
     - 0.010 uA
   * - ff_hot_low
     - 89.30% to 91.82%
     - 0.63
     - 1.59 ns
     - 0.51 uA
   * - ss_passives_bcs
     - 90.17% to 92.51%
     - 0.60
     - 2.27 ns
     - 0.011 uA
   * - ff_passives_wcs
     - 88.88% to 91.02%
     - 0.55
     - 1.24 ns
     - 0.62 uA
   * - fs_cold_low
     - 90.50% to 92.97%
     - 0.65
     - 2.16 ns
     - 0.013 uA
   * - tt_high
     - 89.65% to 91.72%
     - 0.54
     - 1.35 ns
     - 0.021 uA

Observations
------------

- The wake release at ss and 1.08 V is 9.58 ns against 10 ns, with SLEEP released at the latest
  legal time, 0.3 ns before the falling edge. The read at ss -40 C makes most of it. The
  passives do not move it, so this row binds at low supply with slow transistors alone.
- bcs passives bring VOK 0.16 ns earlier at ss (2.97 ns with wcs, 3.13 ns with bcs).
- Neither the cell nor the slice contains a kit resistor or capacitor, so ss_passives_bcs gives
  the same cell and slice figures as ss_cold_low, and ff_passives_wcs stands for the fast corner
  at 1.32 V. The cell's smallest margin is at ff, 125 C and 1.08 V.
- The smallest replica margin is at ff_passives_wcs, 0.212 ns. At ss it falls as the supply
  rises, from 0.376 ns at 1.08 V to 0.249 ns at 1.32 V.
- signoff runs a mismatch row without a corner list at the typical corner only, so each such
  row of the configuration names its crossings.

Not run
-------

- The sleep and retention benches, which are whole-macro runs of 100 ns or more; the sleep
  current and the retention figures are therefore not known at the crossings.
- The pattern, read, write, column and slowclk benches, which are not the shortest bench of
  any block.
- 30 slice samples (10 were run; CI runs 30 at its five corners), and ss at 125 C.
