Design notes
============

Each design failure met while building CLADS, with its cause and the fix. Figures are from
schematic runs (ngspice, sg13_lv devices with estimated wire loads) at the corner named.

Cell
----

Held 0 too close to the half-select rule
   With MN1 and MN2 at 0.6 um, a held 0 in a half-selected column rose by 5.7% of VDD at tt
   (cell bench, X refreshed, VVSS at VDD), against the 6% budget of the review's R1 ratio.
   MN1 and MN2 went to 0.9 um, 7 to 8 times the MN3/MN6 stack, and the worst case is now 4.8%
   at ff 125 C.

Row half-select kick through MN6
   In the first whole-core runs the directed column bench (tt) showed a 9.9% excursion, next to
   the 10% limit. The worst nodes were QB of cells in the accessed row, outside the accessed
   column, holding Q = 0: VVSS fell from VDD to ground in about 0.1 ns and the gate of MN6
   coupled QB down, while the 0.3 um MP2/MP4 stack restored it slowly. With the fall slowed
   alone, QB overshot VDD by 6.9% when VVSS returned at the end of the access. Three changes
   together bring the column bench to 4.4% at ff 125 C: MN6 from 0.5 to 0.4 um (less gate
   coupling, about 15% less read current), MP1 to MP4 from 0.3 to 0.5 um (faster restore),
   and the select inverter ahead of the VVSS pull-down with a 0.6 um PMOS in place of 3 um, so
   VVSS falls over about 0.4 ns while its return stays fast. Separately at ff: the slower fall
   alone gave 6.8%, the wider PMOS alone 7.4%. The price is read access: 1.80 ns at tt against
   1.38 ns before, and 2.93 ns at ss -40 C, close to the 3.0 ns stretch row.

Rows and power
--------------

Internal nets shorted to ports
   Buffered copies named ``ra0``, ``ref`` and ``slp`` were the same nets as the ports ``RA0``,
   ``REF`` and ``SLP``, because SPICE names ignore case, so each input buffer drove its own
   input. The column block had the same fault on ``ca0`` and ``wd0``, where it raised WWLB on
   wrong columns and failed two writes. Internal nets were renamed (``addr*``, ``sleep*``,
   ``*_buf``), and every block was searched for names that differ from a port only in case.

VOK late
   The gated VDD divider of the VOK detector settled slowly through 15 kOhm units, so VOK came
   about 3.3 ns late. Shorter units (l = 1.5 um) bring VOK 1.1 to 2.4 ns after SLP falls. The
   divider starts high, so the detector can be late but never early.

VVSS still low when the refresh began
   At ss the row just read still had VVSS at 4% of VDD when REF raised every word line. The
   refresh word lines now rise through a six-stage delay, and the VVSS return was made faster
   (larger row NAND PMOS, select inverter and VVSS pull-up).

Decode tracking too tight at ff
   Folding WL_EN into the RA1/RA0 predecoder left the delayed enable only 0.03 ns after the
   address decode at ff. An RC stage (rhigh and MOS capacitance) in the tracking path raised
   the margin to 0.14 ns at ff, at the cost of 0.41 ns at ss.

Columns and sense
-----------------

Write enable fell too slowly
   With six stages from WR_EN to the word line, the written column's WWLB and BL pull-down were
   still high 0.5 ns into the next refresh at ss 125 C. That pulled X low in half-selected cells
   and gave an 8.8% column half-select excursion. An upsized path of four stages after the input
   buffer brings it to 3.5%.

Benches and simulation
----------------------

Analysis run twice
   A deck with ``.tran`` and ``run`` inside ``.control`` simulates twice in batch mode, and the
   second pass prints every computed measure as failed. The analysis is now a ``tran`` command in
   the control block, followed by ``write`` where a raw file is needed and ``quit``.

Operating point of the whole core
   The core's operating point, with 512 storage nodes set by ``.ic``, failed both gmin stepping
   methods and reached source stepping only after about 2,950 iterations, 12 minutes of a
   16-minute read run at tt. ``.options gminsteps=0`` goes to source stepping at once: about
   310 iterations and 85 s. The transient runs at the default reltol, which needed half the
   iterations of reltol = 1e-4.

Operating point at ss
   At ss (1.08 V, -40 C) source stepping alone failed on every whole-core bench, and the run
   stopped with "timestep too small" before the first time point. Sub-threshold currents are so
   small there that floating nodes (X of cells holding Q = 1, dynamic nodes of the periphery)
   leave the matrix nearly singular. ``rshunt=1e12`` (1 TOhm from every node to ground, far
   below any leakage that matters) lets source stepping converge at ss in about 740
   iterations, 250 s, and at tt and ff in about 330 iterations.

Pattern run over its time limit
   With a 0.1 ns step limit the pattern run needed more than 42 CPU minutes at tt with eight
   other runs on the machine, and signoff stopped it at its 45-minute limit. Its step limit is
   now 0.25 ns. On the read bench the coarser step moved the access time by 1% and cut the
   transient time by a fifth. The timing benches keep 0.1 ns (wake 0.05 ns). With eight runs on
   the machine a pattern run still takes 35 to 48 minutes (CI run), about 11 us per device and
   Newton iteration against the 5.4 us planned, so the bench's time-out is 90 minutes and the
   miss stays on the pending list.

Wake bench passed a read that never happened
   The wake bench preset only the Q pins to the inverse of the stored word. The output latch
   behind each pin solved to the opposite state and drove the pin back at once, so the bits
   stored as 1 already showed 1 long before the read and the measure found no crossing. This
   is the case of the review's R4. The bench now presets each output latch as well as its pin.

Open points
-----------

False 1 on a read of 0
   The output latch is transparent while RD_EN is high, and the sense node starts each read
   precharged, so a pin that reads 0 after 0 shows 1 for about 0.8 ns (tt) to 1.0 ns (ss)
   before the discharge arrives (column and sense block bench). Data is valid after the access
   time, as specified. A self-timed latch enable from a replica bit line would remove the
   pulse at the cost of making every read as slow as a read of 0. Not built.
