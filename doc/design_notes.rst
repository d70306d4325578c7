Design notes
============

Each design failure met while building CLADS, with its cause and the fix. Figures are from
runs at the corner named (ngspice, sg13_lv devices): on the schematic array with estimated wire loads, unless a note names the extracted array, on which the macro benches now run.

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

VOK detector stuck under mismatch
   The detector compared VDDP/3 with 0.3 VDD on a PMOS pair of 1 um2, through rhigh units of
   0.5 um by 1.5 um (5.7% sigma each, in an ngspice run of one unit over 40 seeds at tt). Once
   VDDP was up it kept only 3.3% of VDD between its inputs. No bench ran the power block under
   mismatch, so the margin went unseen. The vok bench (the power block alone, 30 fixed seeds at
   each corner, ``signoff sim`` on the detector before this repair) gave a trip sigma of 4.6% to 5.2% of VDD: seeds 2
   and 28 never raised VOK at any corner, the trip point spread from 80.3% to 98.8% of VDD, and
   SLP to VOK took up to 7.17 ns at ss. With VOK low the clamps stay on, and every access
   fights them.

   The detector now compares 2/3 of VDDP with 3/5 of VDD on an NMOS pair of 4 um by 1 um, so
   the pair's offset reaches VDDP multiplied by 1.5 in place of 3. A first cut with 3 um by
   9 um units (4.2 kOhm) held the trip sigma to 0.56% at tt but took 3.1 ns from SLP to VOK at
   ss. As VDDP rose, the comparator's tail followed vp and held vn near 0.77 V through the
   pair's gate capacitance, so the VDD divider stalled. Lower resistance at the same or larger
   area settles it sooner: units of 4 um by 6 um gave 2.62 ns at ss, and the units are now
   8 um by 6 um (1.0 kOhm, about 0.7% sigma). A pair of 4 um by 2 um with a mirror of 4 um by
   1 um was tried as well and dropped, because it was slower (3.53 ns at ss) and tripped higher
   (93.2% at fs).

   The bench's trip run first stepped at 1 ns and stopped with "timestep too small" as VOK rose
   (seed 67 at ss, and seed 24 at tt on the old detector without ``rshunt``). With
   ``rshunt = 1e12`` it ran at 0.2 ns, and it now steps at 2 ns (CI run over its two hours,
   below): all 150 samples ran through, with the same trip points.

Detector current while awake
   A CI run of the first repaired detector, before the switch below, read 3.03 pJ a read at tt,
   against 1.996 pJ before the new detector.
   Disabled and awake, both taps float up to the supply, so the NMOS pair conducted from the
   mirror through the tail into XNR, which holds the comparator's output low: 86.6 uA at tt.
   In sleep VDDP is collapsed and the pair is off, so the sleep bench did not show it. A PMOS
   switch now feeds the mirror and opens with the detector, and the vok bench prints the
   block's supply current once VOK is latched, held to 2 uA by a project row: 0.011 uA (ss) to
   0.62 uA (ff). The read energy at tt was 1.9962 pJ again (``signoff sim`` with the switch, on
   the read bench of that time, which read all-0 words only).

   With the switch (``signoff sim``, 30 seeds) the trip point lies between 88.93% (ff) and 92.48%
   (ss) of VDD at the five corners, with a sigma of 0.54% to 0.61%, and SLP to VOK takes at
   most 2.38 ns (ss). 200 seeds at ss give 89.54% to 93.00% (sigma 0.60%). The trip sits about
   1% above the 90% ratio at ss and tt; a 1 um PMOS in the inverter after the comparator, which
   moves its threshold nearer the comparator's balanced output, took 0.1% to 0.6% off it.

VVSS still low when the refresh began
   At ss the row just read still had VVSS at 4% of VDD when REF raised every word line. The
   refresh word lines now rise through a six-stage delay, and the VVSS return was made faster
   (larger row NAND PMOS, select inverter and VVSS pull-up).

Decode tracking too tight at ff
   Folding WL_EN into the RA1/RA0 predecoder left the delayed enable only 0.03 ns after the
   address decode at ff. An RC stage (rhigh and MOS capacitance) in the tracking path raised
   the margin to 0.14 ns at ff, at the cost of 0.41 ns at ss. The self-timed core later
   replaced that stage with a copy of the RA3/RA2 predecode path and four inverters, two of
   them long-channel, which track the address registers over the corners.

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

Self-timed core
---------------

Write pulse stuck at 0.1 V
   The first self-timed write flipped no cell. An internal net of the column block named
   ``write`` was the same net as its ``WRITE`` port, because SPICE names ignore case, and it
   shorted the timing block's output. The internal nets are now ``wr_n`` and ``wr_int``.

Row enable too slow
   With six delay stages covering the address registers' lag, WL rose 1.12 ns after WL_EN at tt
   and 1.62 ns at ss, while a sweep of the row block alone showed no wrong-row word line for a
   lag of up to 0.8 ns. Four stages gave 0.96 and 1.41 ns. With the sequencer in, the address
   trails WL_EN by about 0.2 ns at ss, and two more stages were removed, which brought the read
   access at ss -40 C to 3.94 ns from the CLK pin.

Clock to WL_EN through two gates
   The first sequencer netlist hung the word-line clock gate from the gated register clock,
   which put 0.67 ns between CLK and WL_EN at ss against the 0.3 ns budget. The gate now takes
   CLK itself with the access enable qualified by the open state. Its clock pin toggles in
   sleep, about 1.4 uA at ff 125 C.

BL fully discharged on every read
   The replica event brings the word line down about 0.5 ns after it fires, and a nominal
   cell has discharged its BL fully by then, because the replica is timed for a cell at
   -3 sigma. A VVSS hold on the same event was tried, to return every VVSS to VDD first. In
   the read bench at tt the BLs were already at 0 V when it acted (BL at 50% 0.5 ns before the
   capture pulse), so it only moved part of the BL recharge from the precharge to the VVSS
   pull-up, and its line of sixteen row-driver inputs cost 0.15 pJ a read. The hold now comes
   from the refresh alone.

Read energy over its limit
   The read bench at tt (three reads of the all-0 row 15) drew 2.57 pJ a read. With
   a zero-volt source in each block's supply the split was: sequencer 0.52 pJ, row block 0.50
   (VDDP) and 0.22 (VDD, the VVSS pull-ups), timing block 0.42 and 0.16, column block 0.18 and
   0.40 (the BL precharge), sense 0.17, array leakage nil. Two changes followed: the VVSS hold
   of the rows comes from the refresh only (2.42 pJ), and the replica row's VVSS driver, line
   and dummy loads are an eighth of a real row's, since they carry two read stacks against
   sixteen (2.28 pJ). At 0.13 um the scaled driver's PMOS pair let the replica VVSS fall 70 ps
   before a real row's and the capture pulse came 30 ps early; at 0.16 um it fell within 10 ps
   of a real row's but the capture came 60 ps late, so the pair is 0.14 um long. Read access
   at ss -40 C moved from 3.94 to 3.93 ns. The remaining 0.28 pJ is
   spread over the sequencer's clocking, the row decode and the replica copy, and the BL swing
   cannot be cut by the replica because the sense node trips only after the BL is near 0.2 V
   (pending).

Blocks that signoff could not find
   The first timing block instanced subcircuits kept in other block files (the row driver and
   the sense node). The sign-off tool takes a subcircuit only from the cell's own file or
   another listed cell, so the replica row driver and sense node are device copies inside
   ``clads_timing``, and the periphery's wire loads became ports of the blocks that
   ``clads_wires`` loads.

Write time counted from the refresh word line
   The specification's write time runs from the WL rise. Every WL rose for the refresh and the
   addressed WL stayed up into the write pulse, so counted from that rise the write took
   1.74 ns at tt, and the write bench reported a figure only because it started at the later of
   WL and WWLA/WWLB. The timing block now makes WGO, low in a write from WR_EN until the write
   pulse starts, and every LOW predecoder takes it as a fourth input. Every WL therefore falls
   when the refresh ends and the addressed WL rises again with WWLA or WWLB, three stages after
   the same gap node. The replica decode got the same fourth input, tied on, so it still
   tracks the predecoders in a read. The write bench now runs every cycle with the 4.5 ns
   minimum high phase and starts the write time at the addressed WL's second rise in the
   cycle: 0.74 ns at ss and 0.46 ns at tt (``signoff sim`` of fa4cc25, extracted array). At ss
   the addressed WL is down 0.17 ns before the clock falls. Read access at ss -40 C moved from
   3.83 to 3.80 ns with the wider predecoder stacks.

READY one edge late, and a runt on READY
   READY followed the release by one more falling edge, so a host that waits for READY read on
   the second edge, about 19.6 ns after the release at ss. READY is now the register that opens
   the next rising edge, set by the falling edge that samples the release, and that edge takes
   writes as well as reads, because its refresh runs after VOK has led the edge by at least
   1 ns, as the read already needs. Taken straight from that register, READY pulsed for about a
   gate delay when SLEEP fell and rose again inside one high phase: the falling edge set the
   register and SLP together, and SLP then cleared it. The register now loads ~SLEEP, so an
   edge that finds SLEEP high never sets it. The logic bench fails on any READY rise while
   SLEEP is high, with a directed case of that release and re-entry: one failure on the RTL of
   fa4cc25 (``python3 tb/logic/run.py`` on a copy), none in the CI run of f3259bc.

Sequencer and layout
--------------------

Sleep clock over its budget
   With CLK at 100 MHz in sleep the sequencer draws 5.5 uA at ff 125 C, of which about 4 uA is
   the clock into its inverter and gates, against the 1.5 uA of the budget. The macro stays
   inside the 25 uA limit (figure in the README).

Drawn cell taller than the wire estimate
   The drawn cell is 3.0 um by 4.9 um, against the 2.6 um by 1.9 um that the wire estimate
   assumed. In the first drawing the three column lines ran on Metal3 at a 0.45 um pitch, and
   the C-only extraction gave the BL 33 fF against the 12 fF estimate, 28.6 fF of it to the two
   write word lines beside it; the WL took 12 of its 23 fF from VVSS, which falls as it rises.
   The column lines now sit 0.85 um apart and the WL's Metal4 line 1.1 um from VVSS: BL 15.6 fF,
   WL 18.9 fF, VVSS 12.9 fF, WWLA 21.8 fF and WWLB 19.6 fF at most (``signoff extract`` of the
   array). The replica's BL is three of these BLs long again (48 fF in ``clads_wires``).

Read access over 4 ns on the extracted array
   With the macro benches on the extracted array, read access at ss came to 4.03 ns at both
   ends of the temperature range (``signoff sim`` of the read bench at ss; 3.93 and 3.91 ns on
   the schematic array). A probe of the ss
   -40 C run put 0.89 ns between WL_EN and EN_D: the enable tracking copy of the RA3 RA2
   predecode was followed by four inverters, two of them long-channel, and EN_D rose 0.3 ns
   after the HIGH lines had settled. The two long-channel stages are gone: 3.83 ns at -40 C and
   3.74 ns at 125 C, 2.27 ns at tt (extracted array, CI run of b5dcf43). In every corner's read
   run (``signoff sim``, the same circuit) a LOW line still rises 0.13 ns
   (ff) to 0.31 ns (ss) after the HIGH lines have settled, and a row not read lifts its word
   line by at most 1.8% of VDD and its VVSS by no more than 0.1%.

Slice replica margin at ff with the registers' lag
   The slice bench moved RA 0.4 ns after its enables at every corner. After the enable tracking
   was shortened, its ff runs (``signoff sim``, 10 samples) gave a replica margin of 0.035 ns
   at worst and 0.006 ns at
   3 sigma, on the read of row 15 after row 0, where every address bit changes: the HIGH lines
   then settled after the LOW line, so the real word line rose after the replica's. In the
   macro's read bench RA trails WL_EN by 0.07 ns (ff) to 0.19 ns (ss -40 C), so the slice now
   uses 0.2 ns, the slow corner's lag, at every corner: 0.16 ns at 3 sigma at ff (CI run of
   b5dcf43).

Slice with a fixed address lag and no transient operating point
   The slice moved RA by a fixed 0.2 ns after its enables at every corner, had no ``optran``
   (one sf sample printed NaN) and took about 75 s a sample, so CI ran 10 samples at tt and ff
   alone. The slice now clocks its RA, CA and WD through sg13g2_dfrbpq_1 flops behind
   sg13g2_lgcp_1 gates, as the sequencer does, so the lag follows the corner: 0.08 ns (ff),
   0.11 ns (tt) and 0.18 ns (ss) behind WL_EN. It reads 0, writes 1, reads 1 and writes 0 on
   the far cell, with the column's other cells holding 1, starts from a transient operating
   point and runs on KLU: 0.5 to 0.8 minutes a sample in CI. The sign-off runs a mismatch row at
   the typical corner alone unless its corners are listed, so the three slice rows name all
   five. CI of f3259bc, 30 samples at each corner: 0 errors, write time mean + 3 sigma 0.69 ns
   (ss) at worst, replica margin mean - 3 sigma 0.21 ns (ff) at worst.

Sequencer flow: hold on SLEEP
   The stock flow placed and routed the sequencer with the slow and fast libraries and a 5%
   derate, but hold repair on the SLEEP inputs gave up ("Unable to repair all hold checks",
   RSZ-0064). The clock tree put three buffers ahead of the clock inverter, which took the
   latency to the SLEEP registers at the slow corner from 0.24 to 0.57 ns, and the only cells
   the repair tried were the delay gates, whose delay at the slow corner is longer than the
   setup side of the release window allows. With the delay gates on the flow's don't-use list
   it added four buffers and hold is met at both corners.

Sequencer flow: derate lost between stages
   The SDC files that the flow writes at each stage drop ``set_timing_derate``, so the repairs
   after the clock tree ran without the 5% derate. The flow reads the project's SDC again after
   the clock tree and before global routing (flow/post_cts.tcl, flow/reload_sdc.tcl), and the
   final report reads it once more. With the derate set to 1.0 the slacks grow by 0.02 to
   0.05 ns, so the derate is in force.

Sequencer flow: core size
   The platform's power grid stops with PDN-0185 on a core under about 54 um on a side, so the
   65 cells (1,083 um2) sit on a 60.5 um by 64.3 um core, four times their area. The routed
   block also differs from the simulated netlist in its buffers: global placement removes the
   five buf_2 that synthesis left on the outputs, and the flow buffers every port.

Storage nodes not found in the extracted array
   The first macro run on the extracted array ignored every ``.ic`` on a cell ("IC on
   non-existent node") and ngspice found no circuit to run: the extraction is flat, so the
   cell's net ``xr0c0.q`` is ``xr0c0_q``, and the sign-off renames probes only for an instance
   at a deck's top level. The deck generator now writes the flat names.

Benches and simulation
----------------------

Time points of the macro benches
   A 40 ns stretch of the read bench (tt) took 678 time points at a 0.1 ns step limit, about
   one every 25 ps even in quiet parts of a cycle, 503 at 0.25 ns and 440 at 1 ns. With a 1 ns
   limit, chgtol = 1e-13 took 178 points but 2.4 times the iterations and 2.5 times the time;
   abstol = 1e-10 with vntol = 1e-4 changed nothing. The pattern bench now runs at a 1 ns step
   limit with the default tolerances.

Wake figures lost to a net name
   In the first CI run of the macro, every wake and retention run printed release_ns but
   failed vok_margin_ns and vddp_release_pct. The measures named ``xmacro.xcore.vok``, but VOK
   is a port of the core, so the net carries the macro's name, ``xmacro.vok``. With the name
   mended, the wake bench at tt gives a VOK lead of 4.0 ns and VDDP at 99.7% of VDD at release.

Array write bench slow when cold
   The array's write bench took 20 minutes at ss and 15 at sf for 6.5 ns of simulated time,
   with 240 cells left free. A 1 TOhm shunt on every node, as in the macro benches, brought ss
   to about 4 minutes with the same write time (0.532 ns).

Operating point of the macro
   The macro benches found their operating point by source stepping (``gminsteps=0``), which
   took several minutes a run and never converged at sf: the write bench failed there and the
   read, sleep and retention runs passed their 30-minute time-outs in source stepping. Two
   remedies were tried on a 50 ns bench at sf. Starting without an operating point (``uic``)
   ran, but the kit's OSDI devices begin from zero charge, so the first time step moved every
   preset storage node by a third of VDD and more; the retention bench read that as a 38%
   half-select excursion at time 0. A transient operating point (``optran 0 0 0 50p 5n 0``:
   5 ns with the supplies on and the preset cells held) converged at sf in seconds, left every
   cell on its rail (largest excursion 3.1%, at a read) and gave the same read figures at tt.
   Every macro bench now uses it.

Macro benches slower on the extracted array
   The extracted array adds about 14,000 capacitors to the same 2,560 cell devices. With ten
   runs sharing the machine a read run took about 12 minutes (``signoff sim`` at every corner;
   5 to 10 on the schematic array with eight). KLU in place of Sparse 1.3 had failed the operating point in source stepping;
   from the transient operating point it converges, and the read deck at tt (as ``signoff sim``
   wrote it, run by ngspice twice side by side) took 4.6 minutes against 9.2, with access and energy the same to the last printed digit (also
   at ss and sf, and the wake figures at ss). Every macro deck now uses KLU.

CI run over its two hours
   A CI run of the repaired VOK detector did not end within the 120 minutes that CI is given. The
   machine it ran on is slower than the one behind the figures of 715b280: a slice sample took 62
   s of CPU alone against about 35 s, and 150 ns of the pattern deck at tt took 615 s, so the
   pattern runs that read all 256 bits (ff and fs) took 89 and 88 minutes. Eight slice samples run
   side by side took 64 to 73 s each, so the machine's eight cores are whole ones and the run is
   bound by the work, not by their sharing. Three cuts that leave every figure where it was:

   - The vok bench's trip run steps at 2 ns in place of 0.2 ns: 4.7 s of CPU a sample against
     12.7 s, with the trip points of all 150 samples within 0.001% of VDD of the 0.2 ns run.
   - The array's write bench on KLU: 92 s of CPU at tt against 322 s on Sparse 1.3, with the
     same iterations and the same write time to six digits.
   - The model bench's periphery decks on KLU: 122 s against 146 s at tt and 1.0 V, every time
     the same to six digits.

   Tried on a copy of the pattern deck cut to 150 ns at tt, and dropped: abstol = 1e-10 with or
   without vntol = 1e-5 (2% fewer iterations) and itl4 = 40 (no change), so the time steps are
   set by truncation error, not by Newton failures; a 100 ps print step (no change, on the
   slice); behavioural sources in place of the PWL inputs, to drop their breakpoints (the slice
   stalled in its operating point). Trapezoidal integration took 14% less CPU on the pattern
   deck and 16% less on the slice, but with a third fewer points the clock's interpolated
   crossing moved by 23 ps and the slice's replica margin by 12 ps, so the waveforms come out
   coarser than the rows are read at; the benches stay on Gear.

   The read errors and glitches at ss now come from the read access rows' runs at -40 C and 125 C,
   which the plain ss point repeated. With these cuts a CI run of the detector repair still took
   130 minutes: its runs hold the eight cores for about 970 minutes, 463 of them in the six
   pattern runs (96 minutes for ff alone) and 185 in the 150 slice samples, and the planted faults
   take 7.3 minutes after the rest. A CI run of the read-energy repair took 122.5 minutes: about
   890 core-minutes of spec runs in 111 minutes, then 11.1 minutes of planted faults, whose
   replica fault runs the read bench at ss on two cores while six stay idle. Its read bench then
   ran 180 ns, now 140 ns (read energy with every Q pin moving, below). In the model bench's
   periphery decks, which spend most of their time in sleep, the 0.1 ns step limit sets most time
   points: the run at tt and 0.8 V took 747 of its 1,288 accepted points in the first 60 ns, in
   sleep before the release (ngspice with rusage, the deck cut at 60 and at 99 ns). The periphery
   runs now release SLEEP in the second cycle, as the macro benches' power-up reset does, and end
   at 90 ns in place of 115: at tt every periphery time moved by at most 3.5 ps and VDDP's 90%
   point by 16 ps, and the four runs took 126 to 145 s against 146 to 167 s (ngspice, four decks
   side by side, against the model bench's own runs of the 115 ns decks beside one other run). The
   wake bench ends with its read cycle, 15.8 ns after the release, with the same wake at tt (7.956
   ns, signoff sim). The CI run of 4f88757, with both cuts and the 140 ns read bench, took 133.8
   minutes on a slower machine (the same six pattern decks took 502 core-minutes against 425): its
   spec runs held the eight cores for 123.5 minutes, about 990 core-minutes (pattern 502, slice
   163, model 103, read 56, write 41, retention 38, column 33, wake 18, vok 14, sleep 10), and the
   planted faults then took 9.9 minutes.

   Where a pattern run's time goes, from a copy of the pattern deck that ``signoff sim`` wrote
   for b4df235 at tt, cut to 100 ns (the reset and seven writes) and run by ngspice with rusage
   on a machine where a slice sample takes 33 s of CPU: 205 s of transient, 168 s of it in
   loading the devices and 28 s in factoring; 7,505 Newton iterations over 1,604 time points
   (330 of them rejected), 4.7 a point; 14,787 equations. The deck holds 4,211 MOS devices,
   2,560 of them in the array and 552 in the sequencer, all PSP103 through OSDI, so a run is
   bound by device evaluation, about 5 us a device and iteration. Eight copies side by side took
   4.2 to 4.5 minutes each against 3.8 alone. Tried on that copy, and dropped: maxord = 3 or 4
   (the same 7,505 iterations: ngspice raises the order only from 1 to 2); trtol = 10 (1,129
   accepted points but 7,614 iterations); reltol = 2e-3 (6,065 iterations, with a looser
   tolerance than every other bench's); the inputs changing on the clock's falling edge, so that
   their breakpoints fall on the clock's own (6,988 iterations, 7% fewer, but every stop of the
   pattern runs would move with the step history, and the inputs' 1 ns lead on the edge would no
   longer be run). Trapezoidal integration took 5,619 iterations, 25% fewer (the 14% above is CPU time on
   the 150 ns cut), but on the whole
   deck it stopped ss pattern 0 at 673.1 ns, in the first read, against 1,183.1 ns on Gear; at
   tt it read the column bench's half-select excursion as 4.91% against 5.55%, the write bench's
   gap between refresh and write word lines as 0.204 ns against 0.245 ns and its phase left
   after the write as 1.396 ns against 1.485 ns, and two slice samples' replica margins as 0.422
   and 0.398 ns against 0.454 and 0.408 ns (``signoff sim`` of copies of b4df235 with
   ``method=trap``, not kept). The benches stay on Gear. The CI run of b4df235, with the circuits
   and benches of 4f88757, took 79.1 minutes on that machine, with the same verdicts, figures and
   pattern stops: its spec runs held the eight cores for 73.0 minutes, about 580 core-minutes
   (pattern 297, slice 94, model 53), and the planted faults took 5.9 minutes. The same work thus
   takes 1.7 times as long on the slower machine, over the 120 minutes that CI is given. What is
   left to cut is the mismatch and pattern coverage itself, or the machine. Not resolved (pending
   ci_time).

Pattern runs stopping at the first read with KLU
   In the CI run of b5dcf43 (extracted array, KLU, 1 ns step limit) five of the six pattern runs
   stopped with "timestep too small" during the first read after the 64 writes (671 to 672 ns
   at tt, ff and sf, 1.2 to 2.2 ns after the edge) and ss at its ninth read (753 ns); fs ran on.
   In the last steps the step had grown to about 0.1 ns and the storage nodes sat on their
   rails. Every other macro bench, with limits of 0.05 to 2 ns, finished at every corner; the
   read bench, whose reads come without writes before them, runs at 0.1 ns. At a 0.25 ns limit
   (the same decks, run outside CI) tt pattern 0 stopped at 691.7 ns, in its third read, and ss
   at 732.8 ns, so the limit stays at 1 ns. The runs are deterministic: the CI run of 89a6b24,
   stopped once this was known, had written the same decks. Not resolved; the pattern rows are on the pending list. Sparse 1.3,
   under which five of the six runs finished on the schematic array, would take about twice as
   long on the extracted array (the read bench: 9.2 minutes against 4.6), beyond the pattern
   bench's time-out.

Pattern runs stopping: a Newton iterate that turns into NaN
   A reproduction in 83 s came out of the ss pattern run of 6e27450 (``signoff sim``,
   extracted array, KLU, 1 ns step limit), which stopped at 17.334 ns, in the power-up reset,
   2.6 ns after the SLEEP release. Cut to 18 ns with ``set ngdebug``, the same deck stops at the
   same time: the step before it grew to 0.84 ns, from a quiet stretch into the VOK rise and the
   release of the clamps, and from the first Newton iteration of that step every node is NaN
   (ngspice names the first node of the matrix). ngspice 45 does not restore the last solution
   when it rejects a step, so each shorter retry starts from NaN until the step underflows. The
   kit's PSP103 source has no ``$limit`` on any branch, so nothing bounds a Newton iterate after
   a long step. Every change of the step sequence ran through that time: a 0.5 ns step limit,
   trtol = 3 or 1, reltol = 5e-4, chgtol = 1e-16, abstol = 1e-14 with vntol = 1e-7, and
   backward Euler (maxord = 1), at 44 to 99 s against 72 s. Sparse 1.3 in place of KLU stopped
   at the same 17.334 ns (``make pattern-sparse`` on 7f37381, the same circuit), so the solver
   is not the cause. A stop therefore depends on the whole step history and not on a state of
   the circuit, and no setting can be validated short of the full runs at every corner. Recorded
   attempts on the whole pattern deck (``signoff sim``, extracted array):

   - fa4cc25, KLU at its defaults: tt pattern 0 read back 256 of 256 with 256 flips and a 4.65%
     excursion in about 55 minutes with nine runs sharing the machine; ss pattern 1 stopped at
     672.84 ns, in the first read.
   - fa4cc25 with reltol = 5e-4: tt pattern 0 stopped at 811.7 ns, in the 15th read.
   - fa4cc25 with trtol = 3: tt pattern 0 read back 256 of 256 with 256 flips and a 5.21%
     excursion, in about 72 minutes against 55.
   - 6e27450 (READY from ~SLEEP, one inverter more in the sequencer), KLU at its defaults: ss
     stopped at 17.334 ns, ff at 691.3 ns and sf at 692.2 ns (third read), tt pattern 1 at
     711.7 ns (fifth read); tt pattern 0 and fs were stopped unfinished to free the machine
     for CI. The CI run of f3259bc, with the same decks, stopped at the same four times, and
     also at 1,191.75 ns in tt pattern 0 (53rd read); fs read back 256 of 256 with 256 flips
     and a 5.32% excursion in 61 minutes.

   With trtol = 3 the tt excursion came out at 5.21% against 4.65% at the default trtol of 7,
   so the default step control reads the half-select excursion about half a point low there.
   Both are far inside the 10% limit.

   The rows that stop stay in the pending list with a reason that starts with 'tool:', and
   ``make pattern-sparse`` records the Sparse runs at tt and ss outside CI. On 7f37381 (the
   circuit of f3259bc) Sparse 1.3 read tt pattern 0 back, 256 of 256 with a 4.65% excursion, in
   140 minutes with up to ten runs on the machine, and stopped tt pattern 1 at 741.7 ns and ss
   at 17.334 ns. Since the runs are
   deterministic, a rerun of the same decks on the same netlist stops at the same time.

Pattern run stopping with "timestep too small"
   In the CI run the pattern bench stopped at 882 ns (tt, pattern 0) and 693 ns (ss), each
   time during a read, about when the sense stage trips, with ngspice naming the first node of
   the netlist. The run stopped at exactly the same time with ``itl4=100`` and when started
   without an operating point, so it is neither the Newton iteration limit nor the initial
   state. A short bench that starts from the written array and repeats the same reads passes,
   and so did the ss run itself when only its stop time (and with it the step sequence) was
   changed; in its last steps the sense outputs, the replica event and the internal gate nodes
   of the PSP devices on them moved fastest. With the present circuit the ss run stops at
   993 ns, again 3.0 ns after a read edge. The stop follows the step history rather than a
   state of the circuit that a short run reaches; not resolved, and the rows stay on the
   pending list.

Model
-----

Periphery delay timed from the word line
   The first fit took the periphery delay to the replica's word line or to its VVSS at 50%, and
   the bit-line term C (VDD - Vtrip) / I then missed a 0.1 to 0.4 ns onset, while the VVSS
   driver is still pulling the read stacks' sources down. The periphery delay now ends at the
   replica VVSS at 20% of VDD, and from there the equation gives the replica's BL time to within
   0.01 ns of the block run (0.285 against 0.290 ns at tt, 0.589 against 0.591 ns at ss -40 C;
   model bench, ``signoff sim``).

Read error linearised in time
   The first per-bit error took the spread of the bit-line time as the spread of the cell
   current through a first-order expansion. Because the time goes as 1/I, the low-current tail
   is longer than a Gaussian in time, and the expansion put the error far too low.
   The error is now the Gaussian tail of the cell current below the current that reaches the
   trip before the capture pulse.

Cells settling in the wrong state in the DC sweeps
   In the cell and column sweeps some cells' latches settled in the state opposite to the one
   intended, so the read current came out for the wrong data. Each cell's Q and QB are now held
   through 1 kOhm to ground and VDD, which carries no current in the intended state.

Vmin below the covered supply
   At ss 125 C the per-bit read error is 7e-12 at 0.70 V, the lowest supply that the periphery
   runs reach (0.80 V, less 0.1 V of extrapolation), so the model bench prints 0.70 V as an
   upper bound and says so. The cold corners cross 1e-6 inside that range, at 0.737 V (ss
   -40 C) and 0.727 V (sf -40 C).

The circuit fault that moves the model
   A replica keeper typed 0.2u for 2u moved the read access at ss by 0.014 ns (3.812 against
   3.798 ns), too little to fail a row. The replica BL's wire load doubles when its length is
   counted as six array columns for three (tests/faults/replica_bl_length.patch, through
   spice/gen_array.py): the read access at ss becomes 4.27 ns at -40 C and 4.18 ns at 125 C
   (``signoff sim`` on a copy of 1350ace with the patch), so the read access row fails. The
   model reads that capacitor from the netlist: with the load typed 148f for 48f in a trial,
   the model's access at tt went from 2.24 to 2.73 ns and the transistor read from 2.28 to
   2.74 ns.

Model's transistor read repeats the column group
   The model bench's short transistor read (words 63, 47, 63, all in column group 3) never
   selects a new column group, so it does not see the precharge window lift a BL from 0 V: it
   reads in 3.59 ns at ss -40 C where the read bench, whose read of word 47 follows one of
   word 0, takes 3.66 ns (CI run of 715b280). The model's agreement row compares it with its own
   read, 1.3% at ss; its access figures are for a read in the last group read.

Model's transistor read stopped at ss
   After the read access and energy changes the model bench's short transistor read at ss
   -40 C stopped at 53.0 ns, in its last read, with "timestep too small", the ngspice stop of
   the pattern runs. With a 50 ps step limit in that deck (0.1 ns before) it ran through at
   every corner, with the model within 1.3% (ss) to 2.3% (ff) of it (``signoff sim`` of the
   model bench at the five corners, on the commit that made the change).

Read access and read energy
---------------------------

Read access margin at the slow corner
   The read access at ss was 3.83 ns at -40 C (4% margin to the 4.0 ns limit), about 1.5 ns of
   it from the CLK pin to the word line, and wake rides on the same path. The changes below were
   made one at a time and each timed with the read bench at ss -40 C on the extracted array
   (``signoff sim``, the bench's reads alternating between words 0 and 63, so the first figure
   is 3.81 ns rather than the 3.80 ns of the CI run of 1350ace):

   .. list-table::
      :header-rows: 1

      * - change
        - read access at ss -40 C, ns
        - gain, ns
      * - as landed
        - 3.810
        -
      * - row address registers with both outputs (``sg13g2_dfrbp_1``), the core's address
          inverters removed, and the same two inverters out of the enable tracking
        - 3.679
        - 0.131
      * - the capture pulse sent as CAPTURE_N and the latch clock made by one NOR with RD_EN
        - 3.628
        - 0.051
      * - the latch's clock devices at the latch node and a stronger EN_N
        - 3.561
        - 0.067
      * - the Q pin as the latch node, held by a clocked feedback inverter
        - 3.452
        - 0.109
      * - smaller latch devices (energy) and the VVSS pull-up on its own gate
        - 3.488
        - -0.036
      * - half-size replica decode, replica row and tracking copy (energy), with the narrow
          stacks widened
        - 3.397
        - 0.091
      * - precharge of the selected column group only, with the predecoders two stages later
          (energy)
        - 3.639
        - -0.242
      * - one replica stack, smaller PRE_B and RD_EN buffers, fall-clock gating and smaller
          group precharge gates (energy)
        - 3.661
        - -0.022

   The address registers stay behind the access clock gate. The tracking and the address path
   lost the same two inverters, because rows 11 and 15 share LOW3 and a shorter tracking alone
   lets the previous row's word line start. On the read of row 15 after row 11 at ss, LOW3 still
   rises 0.31 ns after HIGH2 has fallen, as before. Every stage taken out between the replica
   event and the latch clock also comes out of the replica margin, so the margin was rechecked
   with the slice (10 samples) after each step: after the half-size replica it was 0.14 ns (ff),
   0.22 ns (sf) and 0.33 ns (ss) at mean - 3 sigma, against 0.21, 0.24 and 0.35 ns before, and
   the group precharge, whose window overlaps the start of the read current, brought it back to
   0.22 ns at ff. In the CI run of 715b280 (30 samples at each corner) it is 0.24 ns (ff),
   0.26 ns (sf), 0.28 ns (tt), 0.30 ns (fs) and 0.38 ns (ss). The changes for read energy gave back 0.21 ns in all, so the read access at ss
   is 3.66 ns at -40 C and 3.58 ns at 125 C (CI run of 715b280) against the 3.5 ns aimed at; without the group precharge it would be 3.40 ns at
   0.34 pJ more a read. The project's read_access_budget row holds it at 3.7 ns, keeping 0.3 ns of
   the specification's 4.0 ns for the drawn periphery's lines.

Planted replica fault no longer failing the access row
   With 0.4 ns more margin the replica BL at twice its load read in 3.88 ns at ss -40 C, inside
   the 4.0 ns row, so the planted fault would no longer be caught there. It now fails the
   project's read_access_budget row (3.7 ns), and with one replica stack the slip doubles 24 fF
   to 48 fF.

Read energy on alternating words
   The read bench was changed to read words 0 and 63 in turn, both rows all 0, so every read
   discharged all sixteen BLs and every address bit toggles, and to take the energy over four
   such reads.
   On the circuit as landed this gave 2.567 pJ a read at tt against 2.35 pJ on one repeated
   word. ``make energy-split`` runs the same traffic with a zero-volt source in each block's VDD
   and VDDP taps (tb/read_split.sp, typed out by tb/gen_decks.py from the macro and core
   netlists); the header and its decoupling stay in the power block, whose share is its VDD tap
   less the VDDP that the other blocks drew through it, so the parts add up to the total by
   construction. A finer run tapped each sub-part and each sequencer cell apart, and every node
   that moves in a read was counted from the netlists (gates at 1.33 fF/um NMOS and 1.24 fF/um
   PMOS, junctions at 0.55 to 0.90 fF/um, from single-device ngspice runs at tt, plus the wire
   estimates and the extracted array lines), with and without the Miller charge of a switching
   gate. In the table the first column is the split deck on the circuit of f03aeae, the second
   the count of the same circuit, the last ``make energy-split`` on 715b280.

   .. list-table:: Read energy at tt, pJ a read, extracted array
      :header-rows: 1

      * - block
        - as landed, measured
        - switched capacitance counted (with Miller)
        - after the cuts, measured
      * - sequencer
        - 0.603
        - 0.448 (0.593)
        - 0.556
      * - rows
        - 0.555
        - 0.437 (0.553)
        - 0.489
      * - columns
        - 0.758
        - 0.809 (0.846), with the sense
        - 0.250
      * - sense
        - 0.191
        - 0.093 (0.117)
        - 0.207
      * - timing
        - 0.459
        - 0.371 (0.439)
        - 0.496
      * - power and array
        - 0.001
        - 0
        - -0.002
      * - total
        - 2.567
        - 2.16 (2.55)
        - 1.996

   With the Miller charge the count meets the measurement within 0.02 pJ in every block, so
   crowbar current and slow edges are small. The largest excesses are the refill of the read
   stacks' inner nodes through MN6 when VVSS returns (0.044 pJ, not crowbar), the replica VVSS
   refilling the replica BL through its stack after STOP (0.032 pJ), and short-circuit current
   in the WL drivers (0.018 pJ). The sixteen BLs at full swing are 0.62 pJ, and twelve of them
   belong to column groups that are not read. The sequencer's 0.60 pJ is the internal charge of
   its kit cells: 0.27 pJ in the six address flops, 0.21 pJ in the five clock gates and three
   buffers.

   Cuts, each measured with the split deck at tt:

   - The replica decode, replica row and enable tracking copy at half size, devices and line
     loads together, with the narrow NMOS stacks widened so the replica keeps its timing at ss:
     0.096 pJ. The refresh check's row NAND takes WR_EN's buffer in place of a tied input, so it
     stays still in reads: 0.029 pJ.
   - A break-before-make VVSS pull-up (its own gate, off before the slow pull-down gate rises):
     no saving, 0.007 pJ in the rows against 0.009 pJ more in the timing block, since the VVSS
     excess is the read stacks' refill. It was kept for 40 ps of access at tt. Between the
     two gates VVSS floats for about 0.1 ns, so the rising WL lifts it about 0.1 V above VDD
     through their 5.3 fF of coupling, and the falling WL takes it about 0.15 V below ground
     (the read plot in the datasheet, ss -40 C). Neither reaches a storage node, since the read
     stack only touches the BL; the column bench's half-select excursion at ff stayed at 5.7%.
   - Precharge of the selected column group only. A read precharges its group's four BLs and
     the sense nodes in a window from EN_D until a copy of the replica row select falls, and
     the LOW predecoders and the replica decode take EN_D two stages later so that the window
     can lift a BL from 0 V; the unselected groups' BLs stay discharged. The refresh still
     precharges every group. A first form without the two stages saved 0.47 pJ but left the BL
     at 0.69 V when VVSS fell at ff, so a stored 1 read as 0 in every slice sample: the skewed
     inverter trips near VDD less the PMOS threshold. With the two stages the BL is at 1.08 V (ss) to 1.30 V (ff)
     when VVSS falls, and the cut saves 0.34 pJ for 0.18 ns of read access at ss (0.24 ns on
     top of the half-size replica).
   - One replica stack on half the replica BL load (one and a half array columns): 0.052 pJ.
     The replica margin at ff stayed at 0.23 ns (slice, 10 samples).
   - PRE_B and RD_EN from sg13g2_buf_1 in place of sg13g2_buf_2: 0.011 pJ.
   - The sleep registers' falling-edge clock gate opens only for an edge that can change them
     (in sleep until SLP is set, awake until the macro is open), so an open macro clocks
     neither: 0.068 pJ, with the logic bench's release sweep unchanged.
   - The group precharge gates at two thirds of their first size, which lightens the
     PRECHARGE line: 0.034 pJ, with the BL still at VDD when VVSS falls at ff.

   After these cuts the macro took 1.996 pJ a read at tt on this traffic (``make energy-split``
   on 715b280, and the read bench at tt in the CI run of the same commit), 4 fJ inside the
   limit, with no Q pin moving (next note).
   The Q pin as the latch node, taken for read access, costs about 0.05 pJ in the latch clock.
   One margin shrank without a row to hold it: with the 4.5 ns minimum high phase the addressed
   WL of a write is now down only 0.014 ns before the clock falls at ss (0.17 ns before these
   changes; write bench, CI run of 715b280), since the predecoders take EN_D two stages later.

Read energy with every Q pin moving
   The reads of the all-0 rows 0 and 15 never move a Q pin, so the 2 pJ row was met only on
   traffic without output switching, by 4 fJ. The read bench now writes 1111 into word 63 after
   its first alternation and then alternates between words 0 and 63 again, so each read of the
   second alternation moves all four Q pins into their loads, and read.energy_pj is the larger
   of the two windows. Over four reads in each window (a 180 ns bench), at tt the second
   traffic took 2.035 pJ a read against 1.996 pJ on the first (read bench, ``signoff sim`` at
   tt). The split put the difference in the sense block,
   0.267 pJ against 0.207 pJ for the Q pins and their latches, less 0.015 pJ in the columns,
   since a group that reads 1111 keeps its BLs high.

   Three changes were tried, each timed with the read bench at tt and at ss -40 C (``signoff
   sim``, extracted array):

   .. list-table::
      :header-rows: 1

      * - change
        - read energy at tt, Q still, pJ
        - read energy at tt, Q moving, pJ
        - read access at ss -40 C, ns
      * - before
        - 1.996
        - 2.035
        - 3.663
      * - the rows' VVSS pull-down at half (12 um) and its gate driver at 1 um
        - 1.955
        - 1.992
        - 3.648
      * - the group precharge gates on PRECHARGE at half (2 um PMOS, 1.2 um NMOS) and the
          PRECHARGE driver at 3 um
        - 1.963
        - 2.000
        - 3.637
      * - both
        - 1.920
        - 1.955
        - 3.656

   The VVSS pull-down was sized for sixteen read currents at about 50 mV, but since only the
   selected group is precharged a read after a read carries four, and its VVSS still stays
   under 50 mV at tt and ff. Only the first read after a refresh, which precharges every group,
   carries sixteen, and there the real row is now slower against the replica, whose VVSS part
   keeps 1.5 um a current. The write bench (a read right after each write) and the slice (a
   read after a write, under mismatch) cover that case. The group precharge gates sit on
   PRECHARGE in all four groups although only the selected group's PCH moves, so smaller gates
   cut the charge of a line that toggles on every read. Both changes are kept: 1.955 pJ at tt
   on the reads that move every Q pin, 45 fJ inside the limit, which leaves room for the
   sequencer's cell parasitics. Read access moved by -7 ps at ss -40 C, -32 ps at ss 125 C,
   +19 ps at tt, +22 ps at sf and -12 ps at ff, with no wrong bit and no glitch at any corner.
   The write bench at ss and ff, the column bench at ff, the retention and wake benches at ss
   and the slice at ff, sf and ss (10 samples each) were run on the change before it went in
   (``signoff sim``).

   A CI run with the 180 ns bench took 122.5 minutes, 11.1 of them for the planted faults after
   the rest, where the replica fault runs the read bench at ss at both temperatures. Each window
   now holds one read of word 63 and one of word 0, each counted from its own input change, and
   the bench runs 140 ns. The first period after a change of traffic draws a few fJ more than the
   second, so the one-period count is the stricter one: 1.922 pJ with the Q pins still and 1.958
   pJ with every Q pin moving at tt (CI of 4f88757). A read of 1111 leaves its group's BLs high,
   so the second window's reads of word 63 find them charged. Alternating words 3 and 63 instead,
   one group, makes every read of 1111 recharge them from 0 and still moves every Q pin, but the
   column address then holds: 1.740 pJ at tt (the present read bench with that change, ``signoff
   sim`` at tt, not kept). The traffic that toggles every address bit stays the larger.

Read energy with reads between writes
   A read precharges only its own column group, but its word line discharges every precharged BL
   of its row through the row's cells that hold 0, and a write's refresh precharged all sixteen
   BLs. Each read between writes therefore left up to twelve lines for the next refresh to
   recharge, which the read bench's reads alone never showed. The read bench now also runs two
   writes of 1111 over 0000 into words 21 and 41 (column select 1, rows 5 and 10 holding 1
   elsewhere) back to back, and the same two writes with a read of an all-0 row after each
   (words 12 and 51, column selects 0 and 3). Each window holds whole cycles and follows a cycle
   of its own kind. read.energy_mixed_pj is the difference per read, and read.energy_pj the
   largest of the three traffics. On the circuit of 4f88757 the reads between writes cost
   2.128 pJ each at tt, over the 2 pJ limit.

   Three changes were tried, each with the read bench at tt and at ss (``signoff sim``,
   extracted array):

   .. list-table::
      :header-rows: 1

      * - change
        - read energy at tt, Q still, pJ
        - Q moving, pJ
        - reads between writes, pJ
        - read access at ss -40 C and 125 C, ns
      * - before
        - 1.923
        - 1.956
        - 2.128
        - 3.656, 3.548 (CI of 4f88757)
      * - the refresh precharges only the written group
        - 1.921
        - 1.959
        - 2.011
        - not run
      * - and the read and write clock gates on CLK, without PRE_B
        - 1.853
        - 1.885
        - 1.965
        - 3.626, 3.540
      * - and the rows' VVSS pull-down at 8 um
        - 1.843
        - 1.876
        - 1.960
        - 3.638, 3.556

   Only the written group's X nodes can be joined to a floating storage node by the write's
   WWLA or WWLB, so the other groups' BLs may float during the refresh. Every WL still rises, and
   the cells that hold 0 charge those BLs from VVSS through MN6 and MN5 towards VDD less a
   threshold, which the next read of an all-0 row discharges again. That share stays, and it is
   why the mixed traffic costs 0.11 pJ more than the reads alone. The read and write clock gates
   now take CLK itself, as the access gate did, with READY's register in their enables, and the
   timing block times the replica's precharge and event reset from RD_EN. So the rise gate and
   the PRE_B buffer, which toggled on every edge, are gone, with 0.07 pJ on every traffic. RD_EN
   and WR_EN come one gate earlier. The smaller VVSS pull-down saved 10 fJ on the reads alone
   and 5 fJ between writes for 12 to 16 ps of access at ss, and was not kept.

   Kept: 1.853, 1.885 and 1.965 pJ at tt, the same in the CI run of baa66e8, 35 fJ inside the
   limit on the mixed traffic and 115 fJ with every Q pin moving. The CI run took 104.8 minutes
   against 79.1 for b4df235, since the read bench runs 250 ns instead of 140 ns (80 against 37
   core-minutes) and the pattern runs read further before they stop. Two margins moved without a row to hold them. The sleep
   current at ff is 16.1 uA (14.2 uA), since two more clock gates see CLK in sleep. With the 4.5
   ns minimum high phase the addressed WL of a write is down only 0.005 ns before the clock falls
   at ss (0.023 ns before, write bench). The refresh now starts 0.2 ns earlier, but the replica
   decode reaches the refresh check 0.07 ns later, and the refresh, which waits for that check,
   ends 0.045 ns later (the write deck at ss with its internal nodes saved, run with ngspice on
   both circuits). The write bench at ss and ff, the column bench at every
   corner, the read bench at every corner, the wake and retention benches at ss, the slow-clock
   and sleep benches at ff and the slice at ff and ss were run on the change before it went in
   (``signoff sim``), as were the planted replica fault's read runs at ss (4.08 ns, caught) and
   the logic fault (25,719 failures).

   The column bench now reads through column select 1 between its write of 1 and its last write
   of 0 in column 0, so that write's refresh precharges column 0's BLs, left at 0 V by the write
   of 1, only once SEL0 has risen again: 4.71% (ss) to 5.86% (ff), no wrong bit. A first form
   with a read after every write stopped at ff with "timestep too small" 1.2 ns after a read
   edge, the ngspice stop of the pattern runs.

Model bench without a kit cell
   With the read and write clock gates on CLK, synthesis maps the read enable to sg13g2_nor2_1
   in place of sg13g2_nor2b_1. The model bench lists the kit cells that its decks include, so
   its periphery decks stopped with "unknown subckt" at tt (``signoff sim``). The list now names
   sg13g2_nor2_1, and the bench met its rows at tt before the change went in.

Planted logic fault no longer applying
   The same change moved and rewrote lines next to the read enable, so the planted logic fault's
   patch no longer applied to the sequencer RTL. The patch was typed out again against the new
   lines, with the same slip, and the logic bench on the patched copy gave 25,719 failures.

Open points
-----------

Read figures against the step limit
   The read bench steps at most 0.1 ns. Copies of the read decks of the CI run of 4f88757, with
   only the step limit changed and run with ngspice outside the sign-off, give these figures. At
   ss -40 C the access is 3.558 ns at a 0.5 ns and at a 0.2 ns limit, 3.656 ns at 0.1 ns (the
   bench), 3.595 ns at 0.05 ns and 3.545 ns at 0.025 ns. At tt it is 2.134, 2.163, 2.174 and 2.148
   ns at 0.2, 0.1, 0.05 and 0.025 ns, and the read energy with every Q pin moving is 1.951, 1.958,
   1.965 and 1.949 pJ. The figures do not settle smoothly as the step shrinks: they move by up to
   0.11 ns in the access at ss and 16 fJ in the energy at tt. The bench's 0.1 ns access at ss is
   the largest of the five, and every energy lies inside 2 pJ. A 0.2 ns limit would save little:
   the tt deck took 578 s at 0.2 ns against 620 s at 0.1 ns, with six runs side by side. Not
   resolved: the rows are read at 0.1 ns, and the spread is the figures' numerical uncertainty.

False 1 on a read of 0
   In the first core the output latch was transparent while RD_EN was high, so a read of 0
   after 0 showed 1 at the pin for about 0.8 ns (tt) to 1.0 ns (ss). The replica event now
   clocks the latch once, and the read bench counts pin transitions that do not go to the
   read data (read.glitches).
