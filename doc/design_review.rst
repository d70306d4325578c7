Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and saw only
the requirements and the plan. Each found fault had to be shown with a concrete failing case.
The first round (R1 to R8) worked through ordinary operation, mode changes and the budgets by
hand calculation. The second round (S1 to S4) worked through the wake sequence, the order of
the write controls and the retention of data over sleep. The third round (C1 to C7, D1 to D5)
read the first whole core as a designer would, with short runs, and then the plan revised after
it. The fourth round (E1 to E8) read the self-timed macro at its pins on the extracted array.
The tables keep the result and the test or run that now covers each fault. Figures are
from runs at the corner named, and each row names its run. The macro figures come from the
clean-clone CI runs, in which every whole-macro bench ran on the extracted array.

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
     - X refresh: at the start of every write (first planned in the clock-low phase before it,
       moved into the write's own high phase by C4), REF raises every WL with the written
       group's BLs precharged and every VVSS held at VDD, so each X sits at VDD minus a threshold. VVSS
       drivers have their own enable (row select and WL_EN). REF never overlaps WR_EN.
     - ``pattern`` at every corner (half_select), the directed ``column`` bench at every corner
       (writes of 1 and 0 back to back in one column, victims holding 1, X from its operating
       point), ``write.ref_gap_ns``. Met at every corner by the column bench, CI of 715b280:
       5.36% (tt), 4.71% (ss), 5.86% (ff), 5.08% (sf) and 5.67% (fs) with no wrong bit. In the
       same run the pattern bench gives 5.28% at fs and stops before its end at the other corners
       (E5 of the fourth round). The REF gap is 0.21 ns (ff) to 0.29 ns (ss). In the first
       whole-core runs, before the VVSS fix of the design notes, the column bench showed 9.9% at
       tt.
   * - R2
     - critical
     - Read data inverted: a discharged BL turned into a 1 at the pin, and a swapped WWLA/WWLB
       would have made the preset equal the pattern, so no write would flip a cell.
     - Q is the data node and the sense path has an even number of inversions from BL to the
       pin.
     - ``pattern`` compares pins with the written data and prints ``flips``; ``read`` reads
       0000 and 1111 in turn. On the schematic array pattern 0 read 256 of 256 bits and
       flipped 256 cells at tt, sf, ff and fs, and pattern 1 did at tt (CI run of 91ce050); on
       the extracted array in the CI of 715b280 only the fs run finishes (256 and 256), the others
       stop with "timestep too small" (pending). The read bench reads word 47 (1111) after the far
       word 63 (0000) and word 63 after word 47, with 0 wrong bits at every corner and both ss
       temperatures (CI of 715b280).
   * - R3
     - critical
     - A clock running at 100 MHz in sleep draws about 35 uA in the sequencer's registers at ff,
       above the 25 uA limit.
     - A kit clock gate (sg13g2_lgcp_1) ahead of the sequencer's registers, off in sleep.
     - ``sleep`` drives the macro pins with CLK running at 100 MHz through sleep and takes the
       whole macro supply, sequencer included. 15.4 uA at ff 1.32 V 125 C, 4.9 uA at tt (extracted array, CI of 715b280). On the circuit of 42aa13d the sequencer alone drew 5.5 uA at ff with the clock running, about 4 uA of it the clock into its gates.
   * - R4
     - serious
     - A VVSS pull-up on VDDP back-feeds the header, the sense precharge meets the BL precharge
       through the mux, and leakage alone never collapses VDDP, so a wake bench never sees a
       collapsed rail and a latch may show the right bit before any read.
     - No path from VDD into VDDP in sleep: VVSS pull-ups, output latches and clamps on VDD, mux
       gates on VDDP. A small NMOS discharges VDDP in sleep. The wake bench starts from VDDP at
       0 with both the pins and the output latches preset to the inverse of the stored word.
     - ``wake`` at every corner (release_ns, VDDP at clamp release), ``sleep.vddp_v``.
       Met at every corner, CI of 715b280. Release to data from the SLEEP pin takes 7.35 ns (ff)
       to 9.38 ns (ss), VDDP is at 99.5 to 99.7% of VDD when the clamps release, and
       sleep.vddp_v is at most 1.13 mV (ff).
   * - R5
     - serious
     - With transparent input latches, new write data reached the WWLA/WWLB drivers before
       WR_EN fell, so the cell just written saw the opposite assist.
     - Inputs held by rising-edge registers for the whole cycle, access enables as gated clocks
       that fall at the falling edge, WL after a delay that tracks the row decode.
     - ``write`` runs write w, read w, write w+4, read w+1 with the inputs changing 1 ns before
       each edge, at every corner (sequence_errors). sequence_errors is 0 at every corner (CI of
       715b280).
   * - R6
     - serious
     - An asynchronous VOK sampled by the sequencer's registers can split them.
     - SLEEP is sampled on falling edges and READY registered there. VOK only releases the
       clamps and must lead the next rising edge by at least 1 ns.
     - ``wake.vok_margin_ns`` at every corner, and the logic bench's sweep of the SLEEP release
       across one period in 50 ps steps with VOK delays of 1 to 4 ns (2,400 cases in Icarus, no
       access while VOK was low, reads and writes taken from the first open edge with READY high,
       smallest VOK lead 1.025 ns). vok_margin_ns is 2.96 ns at worst (ss) and 3.90 ns at tt (CI
       of 715b280).
   * - R7
     - serious
     - A model of cell current and BL capacitance alone misses the access time by about 40%, and
       the skewed inverter needs a droop of about 0.55 V.
     - The model adds block runs of periphery delay and sense trip. The replica ends the word
       line and clocks the latch, so the access follows the replica path and the real column
       only has to be through the trip in time: t = t_periphery + C (VDD - Vtrip) / (Icell -
       Ileak - Ikeeper) + t_margin + t_sense + t_latch, with the margin what the replica leaves
       the real BL.
     - ``model`` bench at every corner and at ss 125 C in CI (``model.access_error_pct``), and
       tests/test_model.py with a known answer for each equation. Met at every corner, CI of 715b280:
       the model is 1.91% (tt), 1.28% (ss), 1.85% (ss 125 C), 1.59% (sf), 1.64% (fs) and 2.28%
       (ff) from the transistor read, which gives 3.59 ns at ss -40 C and 3.54 ns at 125 C. The
       periphery is 1.81 of 3.55 ns at ss in the model, and the sense node trips at 0.46 V (ss)
       to 0.85 V (ff), so the droop is 0.62 V at ss.
   * - R8
     - serious
     - Pattern runs, long sleep benches and faults on pattern rows overrun the CI time.
     - Pattern bench limited to 45 minutes, wake and sleep within 200 ns, faults on short
       benches, an explicit maximum step.
     - Run times in the README. Missed. In the CI of 715b280, with eight runs sharing the
       machine, a pattern run took 37 to 46 minutes to its stop at ff, sf and tt, 67 minutes to
       the ss stop and 61 minutes at fs, which finished, against the 30 minutes planned for the
       longest run, so its time-out is 120 minutes. The whole CI run took 80 minutes against the specification's
       30-minute aim. Listed as pending.
   * - S1
     - serious
     - A SLEEP release launched from a rising edge is sampled at the next falling edge, so the
       first read comes a cycle later and release to data is about 12 ns; only a release in a
       narrow window before a falling edge meets 10 ns, and the wake bench used that window.
     - SLEEP is released from a falling edge and the next rising edge may carry a read once VOK
       is high. The wake bench then released SLEEP 0.2 ns after a falling edge, the least time
       VDDP gets before that read.
     - ``wake`` at every corner, now through the sequencer (see D1, which moved the release
       ahead of the falling edge), and the logic bench's release sweep.
   * - S2
     - serious
     - WR_EN reaches the column drivers before new write data and column select, so WWLA or
       WWLB pulses with stale data and undoes the X refresh of half-selected cells.
     - WR_EN is delayed inside the column block until CA and WD have settled and the refresh
       word lines are low, and falls promptly.
     - ``column`` (back-to-back writes of opposite data in one column, inputs changing 1 ns
       before the edge) and ``write.ref_gap_ns`` at every corner. Met at every corner in the CI of 715b280, worst 5.86% at ff, and the REF gap is at least 0.21 ns (ff).
   * - S3
     - serious
     - No run enters sleep with data and checks the whole array afterwards. An early VOK could
       release the clamps while the drivers settle and overwrite cells elsewhere, and every row
       would still pass.
     - A retention run at every corner, and VDDP recorded when the clamps release.
     - ``retention``: write, sleep until VDDP has collapsed, wake, write on the first edge, read
       three words, and compare all 256 storage nodes with their expected state (bits_lost), at
       every corner;
       ``wake.vddp_release_pct`` and ``retention.vddp_release_pct``. Met at every corner, CI of
       715b280: no storage node lost and no wrong read. VDDP has fallen to 3.0 mV or less (ss)
       before the release and is at 99.4% of VDD or more when the clamps release.
   * - S4
     - serious
     - A write on the first edge after wake gets less than its 2.5 ns of refresh, because the
       clamps hold every WL low until VOK.
     - The first edge after wake is read-only, blocked in the sequencer and stated in the
       datasheet.
     - Superseded by E7 of the fourth round: the refresh runs after the first edge, which VOK
       leads by at least 1 ns, so that edge now takes writes too. ``retention`` writes on the
       first edge after wake (retention.half_select_pct).


Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and status
   * - C1
     - critical
     - A 100 ns clock-high phase at ff 1.32 V 125 C let the half-selected 1s of the written
       column droop 13.5% of VDD, because they lose their pull-up for the whole high phase.
     - Self-timed write pulse in ``clads_timing``: WWLA or WWLB and the BL pull-down end after a
       pulse of about twice the write time, whatever the clock.
     - ``slowclk`` at ff: writes of 1 and 0 in one column with a 1 us clock-high phase,
       half_select_pct and errors. 5.60% and no wrong bit at ff (CI of 715b280).
   * - C2
     - serious
     - With DSPS the write VTC is flat, so the static write margin reads the other inverter's
       trip and cannot see the write path.
     - The locked row keeps its definition. ``clads/margins.py`` states the single-point case as
       a definition with a known-answer test, and write-ability under mismatch is judged by the
       slice's write time.
     - pytest ``test_flat_write_curve_gives_read_diagonal_crossing`` (0.56 V known answer);
       ``slice.write_time_ns`` mean + 3 sigma. The known-answer test passes; the slice gives a write time, from the WL's rise in the write pulse, of 0.34 ns (ff) to 0.69 ns (ss) at mean + 3 sigma over 30 samples (CI of 715b280).
   * - C3
     - serious
     - The read bench discharged 6 of 16 BLs. With every BL discharging the core alone takes about
       1.74 pJ at tt and the sequencer adds 0.3 to 0.5 pJ.
     - The replica ends the read's word line, address and data registers are clocked only on an
       access, and energy is measured from the macro supply, on reads that leave the Q pins
       still and on reads that move every Q pin.
     - ``read.energy_pj`` at tt, the larger of two traffics between words 0 and 63 (rows 0 and 15
       all 0, then word 63 holding 1111), sequencer included. Met on the first alone: 1.996 pJ
       at tt (CI of 715b280, E4 of the fourth round); both traffics are G2 of the fifth round. Before that it was missed: 2.57 pJ at tt in the CI run of 42aa13d, because a nominal cell still discharges its BL fully before the replica event. With the VVSS hold from the refresh only and the replica's VVSS part cut to an eighth of a row, 2.28 pJ on the schematic array (``signoff sim`` of 37302ae) and 2.35 pJ on the extracted one (CI of f3259bc), with three attempts recorded.
   * - C4
     - serious
     - The refresh before a write needed WEN 2.5 ns before its edge.
     - The refresh runs in the write's own high phase from the registered WEN.
     - Every macro bench changes its inputs 1 ns before the capturing edge; ``column`` at every
       corner. The column case gives 4.71% (ss) to 5.86% (ff) with no wrong bit at every corner (CI of 715b280).
   * - C5
     - serious
     - Timing was taken from the core's ports, so the clock buffer and gate were missing from
       access and wake.
     - The synthesised sequencer drives the core in every macro bench; figures from the CLK and
       SLEEP pins.
     - ``read`` and ``wake`` at every corner. The access gate of WL_EN was moved onto CLK after
       the first netlist put 0.67 ns between CLK and WL_EN at ss. On the extracted array in the CI of 715b280, read access from the CLK pin is 3.66 ns at ss -40 C and 3.58 ns at ss 125 C (binding row met, stretch row missed), 2.13 ns at tt, 1.52 ns at ff, after the enable tracking was shortened (design notes); wake 7.35 ns (ff) to 9.38 ns (ss).
   * - C6
     - serious
     - A read of 0 after 0 showed a 1 at the pins from 0.5 to 2.9 ns after the clock at ss.
     - The replica event clocks the output latch once, gated by RD_EN.
     - ``read`` over all four data histories, ``read.glitches``. 0 glitches and 0 wrong bits at every corner and at both ss temperatures (CI of 715b280).
   * - C7
     - serious
     - The periphery's long lines had no wire load.
     - Estimated loads for predecode, column-group, refresh, hold, replica and timing lines in
       ``clads_wires``; the array's own lines come from its extraction, and the replica's lines
       copy the extracted figures.
     - Every macro bench, on the extracted array.
   * - D1
     - critical
     - SLEEP is sampled on falling edges, so a release 4.5 ns before a rising edge missed its
       sample and took about 18 ns.
     - The release must come a register setup before the falling edge that precedes the read
       edge.
     - ``wake`` with a 5.5 ns low phase, at every corner and at ss 125 C; the logic bench's
       sweep. The release is now 0.3 ns before the falling edge, the latest legal time (E3 of
       the fourth round, with its figures); the logic sweep passes (CI of 715b280).
   * - D2
     - critical
     - A replica inverter on the replica BL fired at 0.52 to 0.62 of the real path's time.
     - The replica copies the whole path: replica row driver and VVSS, BL with a real BL's load,
       NMOS mux, sense node with precharge and keeper, skewed inverter, and two stages for the
       latch setup.
     - ``slice`` under mismatch at every corner (errors, replica_margin_ns) and ``read`` at sf,
       far cell, 0 after 1. In the CI run of b5dcf43 the slice, with 10 samples at tt and ff, the extracted line loads and the registers' lag measured in the macro, gave 0 errors and a replica margin of 0.24 ns (tt) and 0.16 ns (ff) at mean - 3 sigma. The read at sf, 0 after 1, gives 0 wrong bits and 2.82 ns (CI of 715b280). The slice now runs 30 samples at every corner in CI (E2 of the fourth round, with its figures).
   * - D3
     - serious
     - The energy budget lay below the measured figure.
     - Budget from the measured per-BL energy.
     - As C3.
   * - D4
     - serious
     - CI time: the ss pattern run took 48 minutes and the sequencer adds devices.
     - One input change time per cycle and a 1 ns step limit on the pattern.
     - Run times in the README. Missed: on the extracted array with KLU the one pattern run that finishes (fs) took 61 minutes and the whole CI run 80 minutes (CI of 715b280), against 30 and 45 (pending ci_time).
   * - D5
     - serious
     - The serialised write overran the 4.5 ns high phase at ss.
     - The decode settles during the refresh, the pulse is about twice the write time,
       precharge starts after the pulse. The addressed word line first stayed up from the
       refresh into the pulse; since E1 it falls with the others and rises again with the
       pulse.
     - ``write`` and ``column`` at ss through the pins. Those write times started at WWLA/WWLB; timed from the WL's rise in the pulse and with the 4.5 ns high phase, see E1 of the fourth round. Column case 4.7% at ss (CI of 715b280).


Fourth round
------------

The self-timed macro at its pins, with its array drawn and extracted, was read by one reviewer
as a designer would, with short runs of the write, wake, slice and read benches and reruns of
the pattern deck, and the revised plan was read by a second reviewer. The rows below are the
findings that changed the write timing, the wake, READY, the slice, the read energy, the read
access and the run time.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and status
   * - E1
     - critical
     - Every WL rose for the refresh and the addressed WL stayed up into the write pulse, so the
       write time counted from the WL rise was 1.74 ns at tt, over the 1.5 ns limit. The write
       bench started at the later of WL and WWLA/WWLB.
     - WGO from the timing block holds the LOW predecoders off in a write until the pulse
       starts, so every WL falls when the refresh ends and the addressed WL rises again with
       WWLA or WWLB. Every write time starts at the addressed WL's rise in the pulse.
     - ``write`` at every corner with the 4.5 ns high phase (time_ns from the second WL rise of
       the cycle), ``array_write_time`` and ``slice.write_time_ns``. Met at every corner, CI of 715b280: 0.72 ns (ss), 0.56 ns (sf), 0.46 ns
       (tt), 0.42 ns (fs), 0.34 ns (ff), no sequence error, REF gap at least 0.21 ns (ff). At ss
       the addressed WL is down 0.014 ns before the clock falls. The array's own write bench
       already started at the WL rise of its pulse: 0.22 to 0.49 ns.
   * - E2
     - serious
     - The slice had no ``optran``, so a sample at sf printed NaN, ran 10 samples at tt and ff
       only and used a fixed 0.2 ns address lag.
     - ``optran`` in the slice; the row, column and data registers are kit flops behind a kit
       clock gate, as in the sequencer, so the lag follows the corner (0.08 ns at ff, 0.11 ns at
       tt, 0.18 ns at ss); one write and one read of each value on the far cell, about 35 s a
       sample; 30 samples at each of the five corners.
     - ``slice`` rows at tt, ss, ff, sf and fs, 30 samples each, in CI. Met at every corner, CI of 715b280: 0 errors in all 150 samples,
       write time mean + 3 sigma 0.69 ns (ss) at worst, replica margin mean - 3 sigma 0.24 ns
       (ff) at worst.
   * - E3
     - serious
     - The wake bench released SLEEP 0.2 ns before the falling edge, inside the forbidden window,
       and no bench wrote with the 4.5 ns high phase.
     - The release comes at the latest legal time, 0.3 ns before the falling edge, with the
       4.5 ns high phase; the write bench runs every cycle at 4.5 ns.
     - ``wake`` at every corner and at ss 125 C, ``write`` at every corner. Met at every corner, CI of 715b280: 9.38 ns (ss), 9.33 ns (ss 125 C),
       8.62 ns (sf), 7.97 ns (tt), 7.69 ns (fs), 7.35 ns (ff), with VOK 2.96 ns or more ahead of
       the read edge. A release up to 9.5 ns earlier waits for the same falling edge, so wake
       from the earliest legal release is about 18.9 ns at ss (the same run plus 9.5 ns). The
       write bench at ss: 0.72 ns write time and no sequence error with the 4.5 ns high phase.
   * - E4
     - serious
     - The read bench read word 63 three times, so the address lines and predecoders never
       toggled, and the 2.36 pJ measured at tt stood about 0.7 pJ above a count of switched
       capacitance, with a third of it unexplained.
     - Reads alternating between words 0 and 63 with both rows all 0; a split with a zero-volt
       source in each block's supply taps and a count of switched capacitance per block; cuts
       where the split shows them: half-size replica decode, replica row and tracking copy, a
       still refresh check in reads, one replica stack, smaller control buffers, a gated
       sleep-register clock and, the largest, precharge of the selected column group only.
       The VVSS pull-up got its own gate, which saved nothing (design notes).
     - ``read.energy_pj`` at tt on the alternating traffic; ``make energy-split`` and the split
       and count tables in the design notes. On the circuit as landed the traffic gave
       2.567 pJ, and the count with the Miller charge meets the split within 0.02 pJ in every
       block, so crowbar is small; the twelve unread BLs took 0.39 pJ. After the cuts
       1.996 pJ at tt in the CI run of 715b280 (read bench, extracted array) and in
       ``make energy-split`` on the same commit: met, by 4 fJ. The other corners take 1.56 pJ
       (ss), 1.59 (sf), 2.57 (fs) and 2.85 (ff). That traffic leaves every Q pin still (G2).
   * - E5
     - critical
     - With KLU the pattern runs on the extracted array stop with "timestep too small" in the
       first read after the 64 writes (ss at its ninth read), so the function rows were not
       shown.
     - None found. A short reproduction showed the cause: after a long step a Newton iterate
       turns into NaN (the kit's PSP103 has no ``$limit``) and ngspice keeps the NaN through
       every retry. Any other step sequence runs through that time, Sparse 1.3 stops at the same
       one, and three settings were recorded on the whole deck (design notes). The four rows
       stay pending under a 'tool:' reason; ``make pattern-sparse`` runs Sparse 1.3 at tt and
       ss outside CI.
     - ``pattern`` at every corner in CI. Open (tool): in the CI run of
       715b280 fs reads back 256 of 256 (5.28%), ss stops at 1,293.0 ns in the 63rd read, ff in
       the third read, sf in the 18th, tt pattern 1 in the first and pattern 0 in the tenth.
       fa4cc25 read back 256 of 256 at tt with KLU and with trtol = 3.
   * - E6
     - serious
     - Read access 3.83 ns at ss -40 C and 3.74 ns at 125 C against 4.0 ns, about 1.5 ns of it
       from the CLK pin to the word line.
     - The row address registers give RA and RA_N, so the core's address inverters and the same
       two stages of the enable tracking go; the capture pulse leaves the timing block as
       CAPTURE_N and one NOR with RD_EN opens the latch; the Q pin is the latch node. The
       address registers stay behind their clock gate.
     - ``read`` at ss at both temperatures from the CLK pin, and the slice's replica margin.
       The three changes took the access at ss -40 C from 3.81 to 3.45 ns; the energy cuts of
       E4 gave 0.21 ns back, mostly the two stages that let the column precharge window lift a
       BL, so 3.66 ns at ss -40 C and 3.58 ns at 125 C in the CI run of 715b280 (extracted
       array), held by the project's 3.7 ns budget row. The 3.5 ns aim is missed by 0.16 ns,
       traded for 0.34 pJ a read; the 3.0 ns stretch row stays missed. The slice's replica
       margin at mean - 3 sigma is 0.24 ns (ff) to 0.38 ns (ss) over 30 samples at each corner
       (0.21 to 0.35 ns before), and wake at ss is 9.38 ns.
   * - E7
     - serious
     - READY followed the release by one more falling edge, so a host that waits for it read on
       the second edge, about 19.6 ns after the release at ss.
     - READY is the register that opens the next edge, set by the falling edge that samples the
       release, and the first edge takes writes as well as reads. The register loads ~SLEEP, so
       a release withdrawn within one high phase shows no runt on READY. The planted logic fault
       moved to the read enable.
     - Logic bench: READY high exactly when the next edge is open over 2,400 release cases, no
       READY rise while SLEEP is high, 0 failures; the fault gives 33,177. ``retention`` writes
       on the first edge after wake. No cell lost and no wrong read at
       any corner, 4.7 to 5.6% excursion with the write on the first edge (CI of 715b280).
   * - E8
     - serious
     - Once every pattern run finishes and 150 slice samples run, CI needs more than 75 minutes
       of eight slots before the model and flow.
     - The short slice of E2; the extraction stays as Magic writes it.
     - Per-run times of the CI run in the README. The CI run of 715b280 took 80 minutes on eight cores (the fs pattern run
       61 minutes, 150 slice samples 108 minutes of CPU), with the model and flow benches
       (six model runs 66 minutes of CPU, the flow 1.2
       minutes). Met against 90 minutes; the specification's 30-minute aim is missed (pending).

Later findings
--------------

A bench of the power block under the kit's mismatch models found the fault below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and status
   * - G1
     - critical
     - VOK never rose for 2 of 30 seeds: trip sigma 5% of VDD, margin 3.3%.
     - 2/3 VDDP against 3/5 VDD, NMOS pair, larger rhigh units.
     - ``vok`` rows, 30 seeds, five corners: met (CI of 4f88757).
   * - G2
     - serious
     - Reads moving every Q pin took 2.035 pJ, reads between writes 2.128 pJ (tt).
     - VVSS pull-down for four currents, group-only precharge also in refresh, clock gates on
       CLK.
     - ``read_energy_moving`` 1.885 pJ, ``read_energy_mixed`` 1.965 pJ (CI of baa66e8).
