..
   design_review.rst
   ------------------------------------------------------------
   Design review findings and what covers them
   ------------------------------------------------------------

=========================
saddle-watch review table
=========================

1. Scope
========

The findings below were worked from the specification and the plan before any circuit was drawn, each
with a failing case. R1 to R10 come from the first reading of the plan and R11 to R14 from a second one. R15
records the port change that followed from R13 and from the loop bench. R16 to R21 come from a reading of
the first channel (cells, benches and the CI log) and from transients run on its schematic. R22 to R28 come
from a reading of the signed-off channel and from cases run on it that its benches did not hold. R29 and R32
to R34 come from a reading of the flat-threshold plan (rppd reference) against the kit's resistor files. R35
to R40 come from a reading of the plan for the three drawn leaves and of the channel's circuit. R30 and R31
belong to the macro's assembly and are not held here. A test or
run named in the last column exists in the project. A pending key names the row of ``signoff/pending`` that stays open until it
does.

2. Findings
===========

The table below gives each finding with its severity, the fix, and the test, run or pending row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - R1
     - With C1 = 22 uF and C2 = 220 nF the first lobe of a 0.15 Hz pulse reaches 0.58 of midband, so a
       0.35 mV pulse misses its first-lobe comparator.
     - Serious
     - C1 is 33 uF and C2 is 330 nF. The alarm is OUTH or OUTL, and a 0.15 Hz pulse is caught on its second
       lobe (0.92 to 0.96 of the 1 Hz threshold).
     - ``band`` bench, row ``band_typical`` at tt. ``make records`` on the model at every corner
       (``doc/records.csv``).
   * - R2
     - First power-up with C1 empty rails AOUT for about 90 s (190 s at slow_cold), and C2 carries the swing
       to CIN, so both bits give false alarms. A disable that pulls AOUT or the string to a rail repeats it.
     - Serious
     - EN low holds AOUT at VIN (XMhold, see R13) and leaves the string floating, so C1 and C2 keep their
       charge. The warm-up is stated for the host to mask.
     - ``make modes`` (``warmup`` from empty C1 and C2, ``enable_off`` with EN low for 1 s and 60 s),
       ``doc/modes.csv``.
   * - R3
     - From 6 mV at 1 Hz (3.75 mV with the sensor at 0.3 V) the tail lobe trips the first-lobe comparator
       again, which the old wording called an error.
     - Serious
     - One edge per threshold crossing is clean. A tail-lobe trip is a true decision. Edges closer than
       1 ms are chatter.
     - ``saddle_watch.events`` counts chatter at 1 ms and accepts a second alarm inside a pulse window
       (``tests/test_events.py``). ``make modes`` (``large``, 5 and 20 mV at 0.15 and 1 Hz).
   * - R4
     - Three CPU-minutes a threshold run puts CI at 32 to 37 minutes on 8 cores.
     - Serious
     - One transient estimates the threshold from the first-lobe peak and the switching level, and two
       pulses a quarter LSB either side confirm it. A run is capped at 24 transients.
     - ``threshold.transients`` printed by every run (20 to 23 test pulses and 5 to 10 operating-point runs in
       the CI run of commit 21b315d, extracted amplifier), and the threshold command fails a run that needs
       more than 24 pulses; the CI log's wall time.
   * - R5
     - A Miller capacitor at a tenth of its value leaves 63 to 80 degrees of margin, so that planted fault
       would not fail ``phase_margin``.
     - Serious
     - The planted fault sizes Cc for femtofarads instead of picofarads.
     - ``[[fault]]`` ``tests/faults/miller_cc_femtofarad.patch`` on ``spec:phase_margin``.
   * - R6
     - Threshold-voltage offsets do not scale with temperature while the trim step does, which leaves about
       2.9% at fast_hot against 2% in the budget.
     - Minor
     - The budget line is 3%, giving 0.233 to 0.332 mV.
     - Rows ``threshold_high`` and ``threshold_low``, 5 samples at every corner.
   * - R7
     - A figure printed at 27 C and at a corner differs by the PTAT scaling anyway, so it cannot show that
       the die kept its draw.
     - Minor
     - The corner run repeats the code-0000 estimate at 27 C and 3.3 V and prints its difference from the trim
       run.
     - ``threshold.redo_hi_uv`` and ``threshold.redo_lo_uv`` in every threshold run.
   * - R8
     - A model trimmed on its own absorbs a model slip of up to 8 LSB.
     - Minor
     - The model is evaluated at the codes the transistors were trimmed to.
     - ``model`` bench (row ``model_agreement``) and the ``[[fault]]``
       ``tests/faults/model_whole_hysteresis.patch``.
   * - R9
     - "The idle level never saturates AOUT" is false at power-up.
     - Minor
     - The datasheet says "in steady state" and gives the warm-up.
     - ``make modes`` (``warmup``) and ``doc/datasheet.rst`` section 6.
   * - R10
     - A supply dip from a radio on the same battery moves CIN through the window's supply rejection.
     - Minor
     - A dip from 3.3 to 3.0 V with 10 us edges for 20 ms must raise no alarm. The string source and the
       bias mirrors use long channels.
     - Project row ``dip_quiet`` (``benches/dip.sp``) at every corner.
   * - R11
     - The idle level moves from 1.0 to 0.3 V while EN is low. After EN rises, AOUT sits at a rail until C1
       discharges through R1 and R2 (about 575 s), so valid pulses are missed for minutes.
     - Serious
     - "Valid within milliseconds" holds only for an unchanged idle level. Otherwise the host masks the
       alarm for the warm-up time after EN rises, taken from a bench that moves the idle level while EN is low.
     - ``make modes`` (``idle_move``, idle level moved from 1.0 to 0.3 V while EN is low).
   * - R12
     - On a tester C1 needs about 90 s to charge, and each 1 Hz pulse leaves a tail of about 0.8 LSB with
       time constants of 3.3 s and 7.6 s. Back-to-back pulses read the threshold 6% low.
     - Serious
     - The tester steps wait 200 s after power-up and leave 30 s between test pulses
       (``saddle_watch.tester``). Simulated pulses start from the DC operating point, which stands for that
       idle time.
     - ``make trim-sequence`` (the procedure's pulse sequence in one continuous model transient, codes
       compared, ``doc/trim_sequence.txt``).
   * - R13
     - sw_amp and sw_window had no EN port. With the bias gone the amplifier's output gates float, and a
       diode foot on the string keeps conducting, so C1 and C2 lose charge while EN is low.
     - Serious
     - EN was added to both. EN low ties the output PMOS gate to VDD and the output NMOS gate to VSS, pulls
       the string source's gate to VDD and opens the string's foot. AOUT, left to float, drifted and drew C1
       with it through R1 and R2, which gave a false alarm after EN had been low for 60 s, so EN low now
       also ties AOUT to VIN through XMhold (design notes, section 7).
     - Block benches ``benches/blocks/sw_amp_tran.sp`` (AOUT leakage with EN low, at most 41 pA at
       fast_hot before the block options took ``rshunt=1e12``; 131 pA at tt since, most of it the string's
       1 TOhm shunts, with or without XMhold) and ``benches/blocks/sw_window_op.sp`` (VCTR leakage with EN low, 14 pA at fast_hot, which
       moves C2 by 2.5 mV in 60 s), both schematic with an ideal 50 nA bias. ``make modes``
       (``enable_off``, EN low for 60 s).
   * - R14
     - The plan left LU.b and the wide-line spacing to the sign-off deck alone, so a deck that omits part of
       a rule would let a latch-up fault ship.
     - Serious
     - A short klayout.db script of the project measures both rules on the built GDS of the core, tested on
       one violating and one clean shape each.
     - ``make lub`` in CI (see R21). The wide-line spacing is left to the kit's deck, pending
       ``wide_line_script``.
   * - R15
     - The loop bench must break the loop at the amplifier's inverting input, which is the tap of R1 and R2
       inside sw_amp.
     - Minor
     - sw_amp brings out the tap (FB) and the inverting input (INN) as two ports, joined in the top cell.
     - ``loop`` bench.
   * - R16
     - EN low from 1 to 3 s at tt: OUTH gave a 0.6 ms pulse when EN rose, so every enable by the host
       raised a false alarm.
     - Serious
     - Each comparator holds its output low after EN rises until its own bias current has been
       established, sensed from the bias itself.
     - Project row ``enable_quiet`` (``benches/enable.sp``, no edge on OUTH or OUTL within 50 ms of EN
       rising) at every corner. ``make modes`` (``enable_off``, EN low for 1 s and 60 s).
   * - R17
     - Channel transients outside the threshold driver stopped with "timestep too small", and the
       threshold driver needed a rerun with a shorter step in 1 of 45 runs.
     - Serious
     - Every net has a wire-load estimate, ENB a 74 fF cap_cmim, and NR and VCN cap_cmim decoupling. The
       stops that remained came from Newton, not from a bias line: at a step across a comparator's latch
       flip it threw the comparator's TAIL and STAGE2 to hundreds of volts and then NaN, since the kit's PSP
       models have no voltage limiting, and every shorter retry started from that iterate (design notes,
       section 4). Every channel deck clamps each node of both comparators for Newton
       (``benches/newton_clamp.va``, no current from -1 to 4.6 V, none in an operating point). The mode
       records run without the 1 TOhm shunts that only the extracted amplifier needs.
     - ``threshold.reruns`` printed by every threshold run and the model bench: 0 in all 48 runs of the CI
       run of commit 21b315d, in which every channel transient finished (signoff fails a run that stops).
       ``make modes`` on commit b562d38: all 31 records finished. ``tests/test_newton_clamp.py``
       (the clamp's band, its edges, no clamp in an operating point, its wiring to every comparator node).
   * - R18
     - A bias core that dies with EN high and the supply up restarted only through leakage (1.4 s at
       slow_cold).
     - Serious
     - The start-up senses a dead core directly and restarts it.
     - ``startup`` bench, brown-out case printed as a second ``t_settle_us`` and judged by
       ``startup_time`` at every corner. ``make modes`` (``brownout``).
   * - R19
     - CI took 24.5 min on 8 cores before the drawn core was added, and the band bench's time-out cut off a
       run on a loaded machine.
     - Minor
     - ``make bench-times`` prints the longest run and the total of each channel bench after the sign-off,
       whatever its verdict, and fails where a bench's time-out is under twice its longest run; ``.ci/run``
       prints its total. Test pulses share one operating point for each condition and trim code, the model
       bench fits and trims side by side, the runs of one die share its trim, and the band bench runs its
       pulses as five records side by side at ``trtol`` 20, because the sign-off starts it late (design
       notes, sections 4, 9 and 10.4). The clean-clone runs of commit a9bd8c5 and f331a58 took 1778 s and
       1619 s on 8 cores (sign-off rows 1503 s and 1387 s, planted faults 253 s and 209 s); a run of commit
       f87e915 had taken 2042 s on the machine that ran it.
     - CI log (``saddle_watch.bench_times``, ``tests/test_bench_times.py``).
   * - R20
     - Trimmed thresholds spanned 0.244 to 0.320 mV, so the margin was 10.9% at the bottom and 8.6% at the
       top.
     - Minor
     - The trim target is 0.273 mV, where the corner extremes leave equal ratio margins.
     - Rows ``threshold_high`` and ``threshold_low``: 0.244 to 0.319 mV in the CI run of commit 21b315d,
       11.0% above 0.22 mV and 8.9% under 0.35 mV. ``make population`` (30 draws, 0.242 to 0.320 mV after
       trim).
   * - R21
     - The PDK's LU.b keeps an N+ area that touches the 20 um zone around a tie anywhere, so a long N+
       strip with one end near a tie passes it.
     - Serious
     - ``layout/lu_b.py`` measures every part of every N+ area against the nearest substrate tie on the
       built GDS. The wide-line spacing rules are left to the PDK's deck as signoff runs it.
     - ``make lub`` in CI on the core, ``tests/test_lu_b.py`` (one violating and one clean shape). Pending
       row ``lub_deck`` (reason starting with 'tool:') and ``wide_line_script``.
   * - R22
     - EN low for 300 s at tt and fast_hot, five draws: OUTH rose when EN returned on four draws, and at
       fast_hot the next 0.35 mV pulse lost its first lobe. XMhold held AOUT at VIN while C1 sat at VIN plus
       the offset, so C1 relaxed through R1 and R2 and EN rising put 145 times the relaxed part on AOUT. The
       global 1 TOhm node shunts drew about 0.1 nA from the chain as well.
     - Serious
     - An NMOS switch in series with R2 at AOUT (XMr2n, gate EN) opens while EN is low, so C1, R1 and R2
       float. XMhold stays. The global ``rshunt`` is gone (section 3 of the design notes gives the solver
       option that took its place). A disable longer than the C2 side allows ends with a short SETTLE.
     - Project row ``c1_hold`` (``enable`` bench: the current that C1 loses while EN is low, from a second
       transient with CSET held, under 1 pA) at every corner. ``make modes``: ``enable_long`` (EN low 300 s, tt
       and fast_hot, five draws) and ``enable_settle`` (EN low 900 s at fast_hot, five draws, then a short
       SETTLE).
   * - R23
     - A warm-up mode that only bypasses R2 charges C1 through R1, 40 s to come within 0.1 mV of a 1.0 V
       idle level at slow_cold.
     - Serious
     - SETTLE with EN ties AOUT to CSET inside sw_amp (XMst) and CIN to VCTR inside sw_window (XMST), and
       holds both comparators' outputs low, so the amplifier drives C1 directly as a follower.
     - Project rows ``settle_margin`` (``loop`` bench with SETTLE high, at least 45 deg) and
       ``settle_quiet`` (``settle`` bench, no edge from a 100 ms SETTLE pulse) at every corner. ``make
       modes``: ``warmup_settle`` at every corner, sensor 0.3 and 1.0 V, and ``idle_move_settle``.
   * - R24
     - While the wide-line spacing script stands on the pending list, no release can be cut.
     - Serious
     - None. The sign-off runs the kit's wide-line rules as worded, and the project writes no second copy of
       a check that the sign-off makes.
     - Pending row ``wide_line_script``.
   * - R25
     - The supply monitor will share the bias, but sw_bias had four legs only.
     - Minor
     - A fifth leg (XMOE, XMOCE) is built beside the four with every terminal on VSS, so it draws nothing
       and leaves no floating node until the monitor rewires it.
     - ``cells/sw_bias.spice``; ``startup_time`` and ``supply_current`` rows with the leg in place.
   * - R26
     - The threshold bench's corner operating point failed gmin and source stepping at slow_cold on one of
       five draws at a sensor level inside the range.
     - Serious
     - Newton jumped from the trim point straight to slow_cold and diverged, since the kit's PSP models have
       no voltage limiting. A new condition is now reached in supply steps of at most 0.1 V (design notes,
       section 9). A run's first point, which starts from the netlist's few nodesets, failed on one
       population draw of the rppd circuit. Where ngspice falls back to a transient point, its node voltages
       now start a second DC point, and only that one stands. A point whose trim codes flip many bits from
       its start failed at slow_cold on one draw (eight bits); a failed point now tries the die's points at
       the same condition with the nearest codes first (design notes, section 10.4).
     - ``make operating-points`` (every sensor level from 0.3 to 1.0 V in 0.05 V steps, every corner, five
       draws), ``doc/operating_points.csv``: 4275 of 4275 points on commit 323f7f2 (schematic, extracted
       amplifier), 6 from a nearer code's point, none from a transient one; ``make population`` (30 draws
       at every corner);
       ``tests/test_spice_die.py`` (the restart and the nearer codes, converging and failing).
   * - R27
     - No run showed that the Newton clamps carry no current at an accepted time point.
     - Minor
     - Every channel transient prints ``newton_pa``, the largest current that any clamp carried, from every
       accepted time point (``benches/newton_current.ngs``). The threshold, band and model commands fail a
       run above 1 pA.
     - Project rows ``newton_alarm``, ``newton_enable``, ``newton_dip`` and ``newton_settle`` at every
       corner; ``tests/test_newton_clamp.py`` and ``tests/test_spice_die.py`` (known answers in both orders,
       a net that was not saved).
   * - R28
     - ``make setup`` failed with a system Python that refuses pip installs outside a virtual environment.
     - Minor
     - The project's Python tools live in a virtual environment under ``build/venv``, made by ``make setup``
       (which installs Debian's python3-venv where it is missing).
     - ``.ci/run`` from a shell whose ``python3`` is the system's own.
   * - R29
     - The trim procedure clamped a code to -8 or +7 and reported the die as trimmed even where its
       threshold then missed the target by several LSB.
     - Minor
     - A die whose computed code leaves -8 to +7, or whose trimmed threshold at 27 C misses the target by
       more than one LSB, is binned as a reject with its reason (``saddle_watch/tester.py``).
     - ``tests/test_tester.py`` (a die 12 LSB off at either end, one just inside, a bowed step that misses
       by 1.7 LSB); project rows ``trim_reject_high`` and ``trim_reject_low``; the reject count of ``make
       population``.
   * - R32
     - The trim range was sized on the resistor corners, which move rhigh and rppd together, while the
       kit's statistical library draws the two sheets independently (8.33% and 3.3% one sigma). With a unit
       of 1/32 of the pair the range held +19% and -21% of the window.
     - Serious
     - A Monte Carlo over the two sheet draws and the population's mismatch, with the trim's logarithmic
       law, sized the unit at 1/20 of the pair (design notes, section 10). The string unit was lengthened
       so the untrimmed mean sits on the target, and the model fit's code-4 search moved with the step.
     - ``python3 -m saddle_watch.trim_range doc/population.csv`` and ``tests/test_trim_range.py``; the
       codes and LSB of every threshold run; ``make population`` with its reject count.
   * - R33
     - A die trimmed at a large positive code carries a PTAT trim offset that corrects a string step which
       is now nearly flat, so its threshold rises at 70 C.
     - Minor
     - The trim target sits where the corner extremes of the trimmed threshold leave equal margins to 0.22
       and 0.35 mV (``TARGET_MV`` in ``saddle_watch/tester.py``).
     - Project rows ``threshold_margin_high`` and ``threshold_margin_low`` (0.2464 to 0.308 mV) at every
       corner, sensor level and draw of the threshold rows; the summary of ``make population`` names the
       fast_hot die with the largest code.
   * - R34
     - A reference resistor sized as n UT ln 8 over 50 nA would be 1.43 MOhm and drop the untrimmed
       threshold at tt to about 0.21 mV, since the K = 8 devices have their bulk at VSS.
     - Minor
     - The rppd resistor is sized from UT ln 8 with no factor n and set by the operating point to 50 nA at
       tt (20 strips of 0.5 um by 108 um, 1.10 MOhm).
     - ``benches/blocks/sw_bias_op.sp`` at tt; the untrimmed stretch rows at tt.
   * - R35
     - Magic writes one device for each finger, so a drawn sw_cmp has about 234 devices in place of 59, used
       twice, and every channel transient pays for it. CI already took 1619 to 2042 s on 8 cores.
     - Serious
     - One threshold run and one model run at fast_hot were timed with the drawn comparator: three to four
       times slower on the sign-off's extraction, 9 to 11% slower with its parallel fingers merged. The
       channel's configurations and those of the make targets simulate sw_bias, sw_window and sw_cmp
       through ``extracted``, the sign-off's own extraction with its fingers merged (``make merged``,
       because Magic's merge misplaced junction areas), sw_amp keeps the sign-off's extraction that the
       planted faults need, and the threshold bench reuses the trim's pulses at the trim condition.
     - Design notes, section 11.3; ``tests/test_merge_fingers.py``; ``tests/test_tester.py`` (the trim
       condition's four pulses fewer); each bench's longest run and the total wall time printed by
       ``.ci/run``.
   * - R36
     - sw_bias's spare leg (XMOE, XMOCE) has every terminal on VSS, so LVS drops it as a shorted device and
       never shows that it is drawn in MR's row.
     - Minor
     - ``layout/sw_bias.py`` places the leg at the end of MR's row and its cascode at the end of the
       cascode row. The design notes say that LVS cannot see it.
     - The sw_bias layout plot (``doc/sw_bias_layout.png``); design notes, section 11.1.
   * - R37
     - The configurations of the make targets (modes, operating points, population, records, trim
       sequence) and the loop deck of ``signoff/sw_amp.toml`` took the leaves from ``cells/*.spice``, which
       lose their wire loads, so those records would run on bare schematics.
     - Minor
     - Every such configuration lists the four leaves with their layout keys and merged extractions, and
       ``signoff/sw_amp.toml`` lists the drawn sw_bias for its loop deck.
     - ``make operating-points`` on the four extractions, committed in ``doc/operating_points.csv``.
   * - R38
     - sw_cmp is drawn once and placed twice, mirrored, while INP is CIN for OUTH and VL for OUTL, so a
       straight VH or VL track would cross a comparator beside its output.
     - Minor
     - ``layout/sw_cmp.py`` puts INP and INN on the east edge, which faces the window, and OUT and the trim
       bits on the west edge, about 170 um away. ``layout/sw_window.py`` puts VH on its west edge and VL on
       its east edge.
     - The leaves' pin placement in the layout scripts; the macro's assembly script (not yet built,
       pending row ``saddle_watch_macro``).
   * - R39
     - The ``c1_hold`` row said it came from an operating point with EN low, while ``benches/enable.sp``
       measures C1's loss in a second transient with CSET held.
     - Minor
     - The row's text names the transient.
     - ``signoff/saddle_watch.toml``, row ``c1_hold``.
   * - R40
     - XMr2n passes AOUT only up to about VDD less its threshold with body effect, so above that the
       feedback opens, and no figure stated AOUT's linear range.
     - Minor
     - A record of AOUT against the amplitude of a growing 2 Hz sine at every corner and sensor level
       (``benches/records/linear_range.sp``). The datasheet states the range and the input that reaches it.
     - ``make linear-range``, committed in ``doc/linear_range.txt``; datasheet, section 4.
