Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and saw only
the requirements and the plan. Each found fault had to be shown with a concrete failing case.
The first round (R1 to R8) worked through ordinary operation, mode changes and the budgets by
hand calculation. The second round (S1 to S4) worked through the wake sequence, the order of
the write controls and the retention of data over sleep. The table keeps the result and the
test or run that now covers each fault. Figures are from schematic runs at the corner named;
nothing is extracted yet.

Status says whether the covering run exists and what it showed. A fault whose part is not
built yet is listed in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and status
   * - R1
     - critical
     - A write of 1 in a column leaves X low in every half-selected cell of that column holding
       Q = 1, and X also leaks low when hot. The next write of 0 in the column cuts the pull-up
       of Q and joins the floating Q to X, a drop of 12 to 18% of VDD.
     - X refresh: in the clock-low phase before a write, REF raises every WL with the BLs
       precharged and every VVSS held at VDD, so each X sits at VDD minus a threshold. VVSS
       drivers have their own enable (row select and WL_EN). REF never overlaps WR_EN.
     - ``pattern`` at every corner (half_select), the directed ``column`` bench at every corner
       (writes of 1 and 0 back to back in one column, victims holding 1, X from its operating
       point), ``write.ref_gap_ns``. Met at every corner. The column bench gives 5.5% (tt), 5.8% (ss), 4.4% (ff), 5.6%
       (sf) and 4.7% (fs) with no wrong bit. The pattern bench gives 5.6% (tt), 4.4% (ff), 5.7%
       (sf) and 4.8% (fs). The REF gap is 0.23 ns (ff) to 0.38 ns (ss). Before the VVSS fix of
       the design notes the column bench showed 9.9% at tt. The pattern at ss gives 5.9% (CI
       run).
   * - R2
     - critical
     - Read data inverted: a discharged BL turned into a 1 at the pin, and a swapped WWLA/WWLB
       would have made the preset equal the pattern, so no write would flip a cell.
     - Q is the data node and the sense path has an even number of inversions from BL to the
       pin.
     - ``pattern`` compares pins with the written data and prints ``flips``; ``read`` uses
       different data on each bit. Pattern 0 reads 256 of 256 bits and flips 256 cells at
       every corner, and pattern 1 does at tt (CI run). The read bench reads 1010 after 0101 on
       the far word.
   * - R3
     - critical
     - A clock running at 100 MHz in sleep draws about 35 uA in the sequencer's registers at ff,
       above the 25 uA limit.
     - A kit clock gate (sg13g2_lgcp_1) ahead of the sequencer's registers, off in sleep.
     - Not built yet: the sequencer. ``sleep`` measures the core alone with its controls held
       in their sleep state. The core draws 8.9 uA at ff 125 C and 0.11 uA at tt. The sequencer's share is not
       simulated.
   * - R4
     - serious
     - A VVSS pull-up on VDDP back-feeds the header, the sense precharge meets the BL precharge
       through the mux, and leakage alone never collapses VDDP, so a wake bench never sees a
       collapsed rail and a latch may show the right bit before any read.
     - No path from VDD into VDDP in sleep: VVSS pull-ups, output latches and clamps on VDD, mux
       gates on VDDP. A small NMOS discharges VDDP in sleep. The wake bench starts from VDDP at
       0 with both the pins and the output latches preset to the inverse of the stored word.
     - ``wake`` at every corner (release_ns, VDDP at clamp release), ``sleep.vddp_v``.
       Met at every corner. Release to data takes 6.1 ns (ff) to 7.7 ns (ss), VDDP is at
       99.6 to 99.7% of VDD when the clamps release, and sleep.vddp_v is at most 0.9 mV (ff).
   * - R5
     - serious
     - With transparent input latches, new write data reached the WWLA/WWLB drivers before
       WR_EN fell, so the cell just written saw the opposite assist.
     - Inputs held by rising-edge registers for the whole cycle, access enables as gated clocks
       that fall at the falling edge, WL after a delay that tracks the row decode.
     - ``write`` runs write w, read w, write w+4, read w+1 with the inputs changing 0.2 ns after
       each edge, at every corner (sequence_errors). sequence_errors is 0 at every corner.
   * - R6
     - serious
     - An asynchronous VOK sampled by the sequencer's registers can split them.
     - SLEEP is sampled on falling edges and READY registered there. VOK only releases the
       clamps and must lead the next rising edge by at least 1 ns.
     - ``wake.vok_margin_ns`` at every corner. The sequencer's sweep of SLEEP across a period is
       not built yet. vok_margin_ns is 2.2 ns (ss) to 3.7 ns (ff).
   * - R7
     - serious
     - A model of cell current and BL capacitance alone misses the access time by about 40%, and
       the skewed inverter needs a droop of about 0.55 V.
     - The model adds block runs of periphery delay and sense trip.
     - Not built yet: the model and its known-answer test. The transistor access time is 2.93 ns at ss -40 C and 2.79 ns at ss 125 C.
   * - R8
     - serious
     - Pattern runs, long sleep benches and faults on pattern rows overrun the CI time.
     - Pattern bench limited to 45 minutes, wake and sleep within 200 ns, faults on short
       benches, an explicit maximum step.
     - CPU times in the README. Missed. A pattern run takes 35 to 40 minutes while eight runs share the machine, not the
       20 minutes planned (48 minutes at ss in CI), so its time-out is 90 minutes. The whole CI
       run took 48 minutes against its 35-minute aim. Listed as pending.
   * - S1
     - serious
     - A SLEEP release launched from a rising edge is sampled at the next falling edge, so the
       first read comes a cycle later and release to data is about 12 ns; only a release in a
       narrow window before a falling edge meets 10 ns, and the wake bench used that window.
     - SLEEP is released from a falling edge and the next rising edge may carry a read once VOK
       is high. The wake bench now releases SLEEP 0.2 ns after a falling edge, the least time
       VDDP gets before that read.
     - ``wake`` at every corner. The launch edge in the sequencer is not built yet. Met at every corner: 6.1 to 7.7 ns, VOK at least 2.2 ns ahead of the read edge.
   * - S2
     - serious
     - WR_EN reaches the column drivers before new write data and column select, so WWLA or
       WWLB pulses with stale data and undoes the X refresh of half-selected cells.
     - WR_EN is delayed inside the column block until CA and WD have settled and the refresh
       word lines are low, and falls promptly.
     - ``column`` (back-to-back writes of opposite data in one column, inputs changing 0.2 ns
       after the edge) and ``write.ref_gap_ns`` at every corner. Met at every corner, worst 5.8% at ss. The REF gap is at least 0.23 ns (ff).
   * - S3
     - serious
     - No run enters sleep with data and checks the whole array afterwards. An early VOK could
       release the clamps while the drivers settle and overwrite cells elsewhere, and every row
       would still pass.
     - A retention run at every corner, and VDDP recorded when the clamps release.
     - ``retention``: write, sleep until VDDP has collapsed, wake, read two words, and compare all
       256 storage nodes with their expected state (bits_lost), at every corner;
       ``wake.vddp_release_pct`` and ``retention.vddp_release_pct``. Met at every corner: no storage node lost and no wrong read. VDDP has fallen to 1.4 mV
       or less (ff) before the release and is at 99.6% of VDD or more when the clamps
       release.
   * - S4
     - serious
     - A write on the first edge after wake gets less than its 2.5 ns of refresh, because the
       clamps hold every WL low until VOK.
     - The first edge after wake is read-only, blocked in the sequencer and stated in the
       datasheet.
     - Not built yet: the sequencer and the datasheet. Listed as pending.

