..
   design_notes.rst
   ------------------------------------------------------------
   Design failures met on the way, with cause and fix
   ------------------------------------------------------------

=========================
saddle-watch design notes
=========================

Every figure in these notes is from ngspice runs made while the design was sized. Sections 1 to 3 come from
the block benches under ``benches/blocks`` (``make blocks``) with an ideal 50 nA bias, section 4 from the
channel benches of ``signoff/saddle_watch.toml`` run with ``signoff sim`` (on the schematic, and on the
extracted amplifier from section 5 on), section 7 from the operating-mode records, section 8 from the
behavioural model, section 9 from the runs that made the circuit final (series switch in R2, warm-up mode,
spare bias leg), section 10 from the runs that made the threshold flat over temperature, and section 11 from
the layouts of the other three leaves and the channel on their extractions.

1. Amplifier (sw_amp)
=====================

The notes below come from the amplifier's block benches at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Input noise of 15.4 uV rms (limit of the block 10 uV).
     - A separate 25 nA sink at the first-stage output and its reference diode were the largest noise sources.
     - The mirror load became 3:2, so it returns the class-AB feed current and the sink went away (9.3 uV).
   * - Input noise of 9.3 uV rms, too close to the block's 10 uV.
     - Small input pair, short mirror load and short bias mirror.
     - Pair raised to 160 um2 a device, load L to 40 um, bias fingers to 1u/20u (6.0 uV).
   * - Operating point failed at some sensor levels (tt 0.4 to 0.7 V, slow_cold 0.5 V).
     - Singular matrix along the rhigh string of R2.
     - Benches set ``.nodeset`` on AOUT and CSET at the sensor level (``benches/board.inc``).
   * - Sink only 1 to 2 uA with the sensor at 0.3 V.
     - The tail sat too low for the first-stage output to rise, because the pair's well was tied to its source.
     - Pair well tied to VDD, which lifts the tail by about 0.6 V. Sink is now at least 20 uA.
   * - Quiescent current sigma of 29 nA under mismatch.
     - Class-AB units of 2u/4u.
     - Stack and floating-pair units raised to 4u/8u (sigma 10 nA).
   * - AOUT leakage of 83 pA with EN low at fast_hot.
     - Output devices had grown to 16u/8u with the class-AB units.
     - Output devices kept at the W/L of the units (41 pA).

2. Bias reference (sw_bias)
===========================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Core current 46.7 nA at tt.
     - Resistor of 4 x 91 um.
     - Cut to 4 x 85 um (50.06 nA).
   * - A core that collapses with EN high and the supply up had not restarted after 2 s at slow_cold.
     - The start-up sense node rearms only through leakage in that case.
     - The leakage pull-down was widened from 2u/1u to 10u/0.5u, which restarts it in 1.4 s. Power-up and EN
       rising always start in under 0.1 ms. This was later replaced, see the next row.
   * - The leakage restart of 1.4 s left the channel blind after a brown-out.
     - Nothing sensed a dead core once the start-up had latched off.
     - A stack of four gate drops from PG (MSG, MSD1 to MSD3) conducts only while PG sits near VDD, and its
       mirror MNY3 pulls the sense node Y down against MPY, a copy of the core current. A dead core then fires
       the injector at any time, and MS2 charges VCN with it so that the cascode conducts at release.
   * - A 1 pF capacitor from PG to VDD stopped the channel with "timestep too small" at ENB when the supply
       returned from a brown-out.
     - ENB held almost no charge (section 4), and the supply's return kicked it through the new capacitor.
     - PG has no capacitor of its own. NR (3.2 pF) and VCN (2.2 pF) are decoupled to VSS.
   * - The pending list carried the block's 265 nA at fast_hot as a miss of its 0.2 uA share.
     - The architecture gives each block's budget at tt, where the block draws 150.6 nA at 3.3 V. The unit
       current is PTAT and the rhigh resistor falls with heat, so the block draws 102.6 nA at slow_cold and
       258 nA at fast_hot, 3.3 V (266 nA at 3.6 V); ``signoff sim benches/blocks/blocks.toml sw_bias_op``
       at each corner, schematic, commit 8951549.
     - No circuit change. The row left the pending list, and the datasheet gives the corner figures.

3. Comparator (sw_cmp)
======================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - LSB of 0.89 mV at tt.
     - The pair had 36 fingers, so one trim unit was 1/36 of a side.
     - Pair cut to 32 fingers (LSB 1.00 mV).
   * - Hysteresis of 8.9 mV at tt, hidden at first as 10.3 mV.
     - A 2 V/s bench ramp added the comparator's delay to the reading.
     - Latch ratio raised from 17/15 to 23/20, and the bench ramp slowed to 0.2 V/s.
   * - "Timestep too small" at the latch flip with code 0000.
     - Open trim units left their drains floating.
     - A clamp from each trim node to the tail (later replaced, see section 4).
   * - OUTH gave a 0.6 ms pulse when EN rose after 2 s low (tt, sensor 0.6 V).
     - The amplifier kicks AOUT up by about 0.4 V as it restarts, and CIN follows through C2 for 0.3 to 1.2
       ms. The bias itself settles within 0.05 ms, so a ready signal from the bias level alone would not
       hide it.
     - XMR, 1/32 of the bias current, charges READY (a 2.9 pF cap_cmim), and OUT is held low until READY
       passes an inverter threshold, 1.3 ms (fast_hot) to 3.2 ms (slow_cold) after EN rises. The hold
       scales with the bias current, as the amplifier's restart does. A first cap of 1.9 pF left only 1.85
       times the glitch at slow_cold.
   * - A first charge source of eight 0.5u/20u devices in series stopped the channel with "timestep too
       small" at ENB just after EN rose.
     - The stack's inner nodes were pulled to -0.23 V by the falling gate and then jumped to VDD in under
       1 ns.
     - One 0.5u/160u device.

4. Channel
==========

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Channel transients stopped with "timestep too small" at comparator edges, at a rate that moved with
       any change of options, step limit or devices.
     - Clamped trim units sat at zero VDS beside the latch. With the trim devices removed most runs
       passed, and with the bias also replaced by ideal sinks all seven trial runs passed, so the solver's
       trouble came from those devices together with the second-order integration at the edge.
     - Trim units are steered into the latch or dumped to VSS, so they always conduct with a real VDS
       (bit inverters added). The channel decks run backward Euler (gear, order 1) with a 1 ms step limit
       (0.5 ms on the hysteresis ramp). The trim driver reruns a pulse that still stops, with a shorter
       step limit, and prints the count of reruns.
   * - The DC operating point failed on some mismatch draws and trim codes, which ngspice hides by falling
       back to a transient operating point.
     - Newton's 100 iterations were too few from the default start, and the window string had no initial
       guess.
     - ``itl1=1000`` and a nodeset on VCTR and CIN. The trim driver fails a run whose log shows the fallback.
   * - The first threshold estimates read up to 3.7 uV high at slow_cold, so the confirming pulse a quarter
       LSB below still tripped.
     - The estimate reads CIN at the output edge, which comes a comparator delay after the trip, and from
       a pulse at twice the threshold CIN moves fast there.
     - A second pulse 3% above the first estimate refines it. Later estimates start 15% above a predicted
       threshold.
   * - The untrimmed threshold sat at 0.298 mV, above the trim target of 0.275 mV.
     - String units of 112 kOhm gave a 33.7 mV step.
     - Units cut to 31.4 um (about 102 kOhm, 30.7 mV), which brought the untrimmed figure to 0.25 to
       0.28 mV at tt.
   * - Threshold pulses still stopped with "timestep too small" in about 1 of 1000 runs, and a 452 s warm-up
       record stopped at 230 s. The first case seen was the threshold bench at tt, sensor 0.6 V, sample 1,
       pulse 4, with trouble at ``x1.xbias.enb`` at 0.4055 s, the second the warm-up at tt, sensor 0.3 V,
       with trouble at ``x1.xbias.db``.
     - Both nodes held almost no charge. ENB is the output of a static inverter whose input EN had only gate
       capacitance behind its 1 kOhm driver, and DB is the drain of a cascoded leg. With abstol at 10 fA the
       Newton iteration at such a node did not settle when a comparator edge elsewhere kicked it. The same
       pulse finished with 10 fF on ENB, with 50 fF on EN, or with abstol at 1 pA.
     - Every net that had no wire load now has an estimate: ENB, the leg drains, the start-up nodes, the
       comparators' logic and trim nodes, the window's foot and input, and 50 fF on EN in the top cell. ENB
       also carries a 74 fF cap_cmim. One crossing run still stopped at ENB after that (section 6). abstol at
       1 pA let that run finish, but in a sign-off run it made 27 of 31 threshold runs rerun 1 to 8 pulses,
       so abstol stays at 10 fA. Reruns stay open in ``signoff/pending``.
   * - On the extracted amplifier the hysteresis bench at slow_cold stopped at 3.81 s with "timestep too
       small" at ENB. Trials of other option sets stopped the enable bench's EN edges, 26 of 34 threshold
       runs (at ENB, PG or EN), and 1 pulse in about 550 of the population runs (at ENB, tt, sample 7).
     - At the last accepted point no node moved faster than 110 V/s, and the step fell to 1 fs with any
       iteration limit. ngspice stops on "timestep too small" both when Newton fails and when the
       truncation-error test keeps rejecting the step, and in the second case the node it names is left
       over from an ordinary iteration. ENB is among the first nodes made, so it is the node most often
       left there. Loosening the truncation test (trtol 20) or tightening Newton's voltage tolerance
       (vntol 0.1 uV) let every stopped case finish, while options that change neither (xmu, itl4, pivtol)
       stopped at the same time point. The test rejects the step when a capacitor's charge moves by more
       than its tolerance between steps, and a solution accepted within 1 uV of Newton's answer leaves that
       much jitter on every node. Its size against the tolerance does not depend on the step, so once a
       step is rejected for it, every shorter one is too. Other runs stopped or finished with the pivot
       threshold, the solver and the line order, because each moves that jitter.
     - Not fixed. Each set that finished the stopped cases stopped others in a sign-off run: ``vntol=1e-7``
       with ``pivrel=1e-2`` stopped the band record at tt at 30.4 s, and Newton held ten times tighter than
       the truncation test (``reltol=1e-5``, ``trtol=70``, ``vntol=1e-7``), which finished the band record,
       the hysteresis and the population pulse in trials, stopped the alarm record at slow_cold, 1.0 V, and
       made 15 of 45 threshold runs rerun one or two pulses. The channel keeps backward Euler at
       ``reltol=1e-4``, the set of the last sign-off run whose binding rows all finished, in which only the
       hysteresis ramp at slow_cold stopped. Test pulses stop at 0.38 s, after the first lobe's peak at
       0.29 s and before the output falls, which left every threshold unchanged to the printed digit and
       cuts each pulse from 0.65 to 0.38 s of simulated time. The trim driver keeps its rerun with a
       shorter step as a counted fallback, and both stay open in ``signoff/pending``.
   * - Test pulses spent about 45% of their run time on the DC operating point: about 2100 Newton
       iterations, against 2600 for the whole transient.
     - Newton from the netlist's few nodesets failed after its 1000 iterations (``itl1``), and gmin
       stepping then took about 1100 more, in every pulse.
     - The trim driver solves the operating point once for each condition and trim code of a die and gives
       every node to that die's later pulses as a nodeset (``SpiceDie.operating_point``); a pulse's own
       operating point then takes about 15 iterations, and one tt pulse ran in 8.2 s against 13.8 s side by
       side. Thresholds moved by under 0.01 uV (tt, sensor 0.3 V, samples 1 and 2; extracted amplifier,
       ``signoff sim`` on commit 8951549). ``noopiter`` (gmin
       stepping first) halved the iterations too, but a model-fit pulse at slow_cold then stopped with
       "timestep too small", so it was not kept.
   * - In the first CI run with shared operating points, the operating point of one draw (slow_cold,
       sensor 0.6 V, sample 4, OUTH code +1 at the corner) failed gmin and source stepping and fell back to
       a transient one.
     - Newton started from the netlist's few nodesets, as every pulse had before. Adding XMhold had given
       every draw new mismatch values, since the kit draws them in device order.
     - Each new operating point of a die starts from that die's latest one. The five draws at slow_cold,
       sensor 0.6 V, then all finished with no rerun.
   * - The band record at tt stopped with "timestep too small" at 32.5 s after its step limit went from 2 to
       5 ms.
     - As in the rows above, the stop followed the step sequence: at 2 and 3 ms the same record finished
       with the same figures (no error, 23.089 uV rms of noise; extracted amplifier, ``signoff sim`` on
       commit 1500e6a).
     - Step limit 3 ms (409 s against 474 s at 2 ms).
   * - Further trials on the stop of the hysteresis ramp at slow_cold (3.81 s) and of one model-fit pulse
       at slow_cold (0.281 s).
     - The fit pulse stopped as the comparator's latch began to regenerate after steps of the full 1 ms,
       and pulses 0.1 uV apart either stopped or finished. ``chgtol=1e-13``, ``trtol=20``, ``vntol=1e-7``
       and ``noopiter`` each let the hysteresis ramp finish, and ``chgtol=1e-12`` stopped it at the other
       comparator's release (1.81 s) instead. The stops follow the step sequence rather than a circuit
       event (extracted amplifier, ``signoff sim`` on commit 8951549).
     - Not fixed; the options stay as they were, and ``transients_finish`` stays open.
   * - Stops with "timestep too small" went on (threshold pulses rerun, mode records, one model-fit
       pulse), always naming ENB, EN, PG or NR, and raising the iteration limit ``itl4`` to 1000 only moved
       them: a threshold pulse still stopped, and 14 of 20 mode records without the shunts stopped.
     - The failing step had failed Newton at every length from 1 ms down to 10 fs, each time with all
       101 iterations (ngspice's ``rusage``: 1414 iterations on the last time point; ``itl4`` under 100
       acts as 100). With ``set ngdebug`` ngspice reported the iterate as NaN. A Verilog-A probe (a
       diagnostic, not kept) on every node that printed each iterate outside -1.5 to 5 V showed where it began: in the step across a
       comparator's latch flip Newton threw the comparator's TAIL to -22 V and STAGE2 to -107 V, then the
       bench's load inverter, and within a few iterations nodes all over the channel reached 1e8 V and
       NaN. The latch's Jacobian is close to singular at its flip when the step is long, the kit's PSP
       models (loaded through OSDI) have no voltage limiting, and ngspice starts the retry of a shorter
       step from the last iterate of the failed one, so every retry started from NaN. ngspice names the
       first node of its list whose iterate fails the test, and ENB, EN and PG are the netlist's first
       nodes, so the reading of the truncation test in the row on the hysteresis stop at 3.81 s was wrong. No bias line left its band
       before the comparator did, so the bias lines were not decoupled further. (Probe runs on the
       threshold pulse at tt, sensor 0.3 V, sample 1, pulse 2, extracted amplifier, and on the warm-up
       record at tt, sensor 0.3 V, schematic.)
     - Every channel deck clamps every node of both comparators and the benches' load inverters for
       Newton with ``benches/newton_clamp.va`` (``benches/newton.inc``): no current from -1 to 4.6 V, 1 kS
       outside. A node that Newton throws out is back at the band's edge on the next iteration, and a retry
       starts from a bounded iterate. The clamp is inactive until Newton leaves the band, so a run takes
       the same steps up to the old stop: the warm-up record that had stopped at 90.19 s ran on with a
       1 kS clamp and stopped with a 1 mS one. The mode records drop the channel's 1 TOhm shunts, which
       only the extracted amplifier needs. In the CI run of commit 21b315d every channel transient finished
       and all 45 threshold runs and the 3 model runs printed ``reruns = 0``, and ``make modes`` on commit
       b562d38 finished all 31 records.
   * - In the first sign-off run with the clamps (CI of commit e80094e) one threshold run's operating point
       (fast_hot, 0.6 V, sample 2, its eighth) failed gmin and source stepping, and the alarm and dip runs
       at fast_hot, 1.0 V fell back to a transient operating point; that alarm run then counted 3 errors.
     - The clamps acted in the operating point too, where gmin stepping walks nodes out of the band, and the
       kink from no conductance to 1 kS stopped its Newton.
     - The clamp acts only at time steps after zero (``$abstime``), not in an operating point. The same
       threshold runs (fast_hot, 0.6 V, 5 samples) and the alarm and dip runs at fast_hot then finished
       with their operating points and no error.
   * - The CI run of commit d4d9b71 took 1882 s on the machine that ran it, over the 30 minutes
       (1670 s here for the same tree, commit fcb7dfe).
     - signoff starts the benches in the order of the specification's rows, so the band record, one 113 s
       transient of 433 s, started at 958 s and ran alone for its last 310 s. In the planted faults the
       model fault ran two of its three corners at a time, about 145 s each, bound by its block fits.
     - The band record is two records run side by side by ``saddle_watch/band.py``: the valid pulses
       (0.35 mV at 0.15 and 12 Hz, 0.15 mV at 12 Hz; ``benches/band_valid.sp``, 61 s) and the silent
       ones (0.15 mV at 0.15 Hz; ``benches/band_silent.sp``, 53 s), each from the operating point and judged
       on its own schedule, with ``trtol`` 20. At trtol 20 every alarm edge of the single record moved by
       under 0.1 ms, and it ran in 403 s against 538 s at trtol 7, the two run side by side at tt; the two
       records then ran in 181 s at tt on an otherwise idle machine. A step limit of 5 or 10 ms and a 1 ms
       RC on the noise stairs each gained under 20% (the noise stairs, not the limit, set the steps), and a
       2 ms limit on the test pulses moved thresholds by 0.05 uV and gained no measurable time, so none
       was kept. The clean-clone CI run of commit b562d38 took 1300 s on 8 cores: sign-off rows 1030 s,
       in which the band bench started at 841 s and took 188 s, and planted faults 252 s; that of commit
       21b315d took 1176 s (sign-off rows 928 s, band 165 s, planted faults 230 s).
   * - The loop could not be broken at the amplifier's inverting input from a bench.
     - The inverting input and the tap of R1 and R2 were one node inside sw_amp.
     - sw_amp brings out INN and FB as two ports, joined in the top cell.

5. Drawn amplifier (sw_amp)
===========================

The notes below come from ``signoff run signoff/sw_amp.toml`` on the GDS of ``layout/sw_amp.py`` and from
channel benches run with ``signoff sim`` on its extraction at tt.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - M2.d, M3.d and M4.d (37, 37 and 2 errors).
     - Via-stack pads of 0.31 um were under the minimum metal area of 0.144 um2.
     - Pads between the ends of a stack are 0.4 um.
   * - pSD.b (5 errors) in the lower PMOS row.
     - The row's pSD cover started above the PCells' own pSD and left notches.
     - The cover starts lower.
   * - TGO.e (1 error) in the upper NMOS row.
     - The ThickGateOx cover stopped short of the PCells' own.
     - The cover extends past it.
   * - The Miller capacitor's wiring was tied to fixed track heights, so a resized Cc would float.
     - Found by reading the script before any run.
     - The strap and the AOUT drop follow the capacitor's size.
   * - A planted fault's ``make gds`` failed in one CI run and passed alone.
     - The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name
       and deletes it after the import, so two layout builds at once (the faults run side by side) deleted
       each other's files. Six builds at once failed four times out of six.
     - ``make gds`` gives the script a temporary folder of its own, ``build/tmp``. Six builds at once then
       all passed.
   * - On the extracted amplifier the channel's operating point failed (gmin and source stepping) in the
       alarm bench at tt, sensor 0.3 V, and threshold pulses took 65 s each instead of 11 s.
     - Magic leaves each of the 149 rhigh bodies as a net that only capacitors reach (2.4 fF to VSS and
       0.95 fF to each neighbour), which signoff ties to ground through 1e15 Ohm, so the matrix is close
       to singular.
     - Every node gets 1 TOhm to ground (``rshunt=1e12`` in the channel options). The operating point
       converges, the alarm run takes 44 s against 32 s on the schematic, and the CIN peak moves by 0.26%
       against a trial netlist with the body capacitance split onto each resistor's terminals.

6. Crossings of the ranges
==========================

Each block's shortest bench was run once at the crossings with ``signoff sim benches/blocks/blocks.toml``
on the schematic: slow_cold (ss, 0 C, 3.0 V, passives wcs), fast_hot_low (ff, 70 C, 3.0 V, passives bcs),
slow_rc_fast (ss, 0 C, 3.0 V, passives bcs) and fast_rc_slow (ff, 70 C, 3.6 V, passives wcs). The block
benches feed an ideal 50 nA bias, so the channel's alarm bench was run there too, with every block on its
schematic. The table gives the figures in the order of the four crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Bench
     - Figures at the four crossings
     - Result
   * - ``sw_amp_ac``
     - gain at 1 Hz 43.21, 43.17, 43.19, 43.21 dB, upper corner 742, 740, 904, 617 Hz
     - works
   * - ``sw_amp_loop``
     - phase margin 87.9, 88.0, 87.7, 88.0 deg
     - works
   * - ``sw_window_op``
     - step 40.7, 20.8, 24.5, 34.7 mV with the ideal bias, VCTR impedance 0.33 to 0.42 MOhm
     - the step follows the resistor corner with an ideal current; the PTAT bias cancels it (alarm row)
   * - ``sw_bias_startup``
     - start-up 75.6, 52.6, 74.0, 47.5 us, unit current 34.1, 84.9, 57.5, 50.5 nA
     - works
   * - ``sw_bias_en``
     - disabled supply current 0.4, 31.6, 0.4, 65.7 pA, start after EN 32, 15, 22, 7 us
     - works
   * - ``sw_cmp_delay``
     - delay 65.6, 57.5, 65.6, 57.1 us at 10 mV overdrive, 0.127 uA
     - works
   * - ``alarm`` (channel), sensor 0.3 and 1.0 V
     - 0 errors in seven of eight runs, with abstol at 10 fA. slow_rc_fast at 1.0 V stopped with "timestep
       too small" at ENB, and finished with abstol at 100 fA or 1 pA. Rerun with the Newton clamps
       (section 4; commit b562d38, schematic): all eight finished with 0 errors, CIN peaks 53.14 to 54.11 mV.
     - works

7. Operating modes
==================

The records of ``make modes`` run every block on its schematic. The rows below come from reruns of the
``enable_off`` case with EN low for 60 s, saving the amplifier's and the window's nodes (before XMhold on
commit 766fb99, with it on the circuit of commit 3f2e897).

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - After EN had been low for 60 s, OUTH rose when the output hold released and stayed high for about
       1 s, and 0.35 mV probes were caught again only from 3.5 s.
     - With the amplifier and the window off, VCTR drifted down 10 mV and CIN and AOUT followed through R3
       and C2, so AOUT sat about 2.5 mV under CSET for the whole minute. C1 discharged toward AOUT through
       R1 and R2 (14.5 MOhm), and CSET fell 0.6 mV. When EN rose, the loop put FB back at VIN, so 0.6 mV
       across R1 became 87 mV at AOUT, which reached CIN through C2 and decayed with R1 C1 (3.3 s).
     - XMhold in sw_amp (1u/0.5u NMOS, gate ENB) ties AOUT to VIN while EN is low, where the loop holds it,
       so R1 and R2 carry only the amplifier's offset. It is drawn beside the other EN switches, with VIN
       on Metal4 to the upper channel (DRC clean, LVS 179 devices).
   * - With XMhold, OUTH still rose at the hold's release after 60 s and fell 50 ms later at tt (283 ms at
       slow_cold); probes were caught from 0.5 s.
     - CSET still fell 0.22 mV. The records carried the channel's ``rshunt=1e12``, 1 TOhm from every node to
       ground, which is there for the extracted rhigh bodies. On the schematic the 145 nodes of R1 and R2
       drew about 0.1 nA through it, a leakage that a poly resistor does not have, and half of it came out
       of C1.
     - Run without ``rshunt`` (``signoff sim benches/modes/modes.toml enable_off`` on a copy of the
       configuration, EN low 60 s), CSET moved by 4 uV at tt, 3 uV at slow_cold and 6 uV at fast_hot, no
       edge followed EN, and the first probe at 0.5 s was caught at every corner. A whole ``make modes``
       without it stopped 6 of its 31 records with "timestep too small", and with it 5 (commit 9e28f12:
       warm-up at tt, 0.3 V, idle_move at tt, 3 of the 16 large-pulse records). Once the comparators were
       clamped for Newton (section 4), ``benches/modes/modes.toml`` dropped the shunts, and in ``make
       modes`` on commit b562d38 every one of the 31 records finished; after 60 s of EN low no edge
       followed EN at any corner and the first probe was caught (``doc/modes.csv``).

8. Behavioural model
====================

The model is ``model/saddle_watch.va``. Its parameters come from the block runs of
``saddle_watch/model_fit.py`` at each corner.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - OUTL fired when the supply returned after a brown-out with EN driven from its own source.
     - EN still read high, so the model drove AOUT to VSS while VDD was low.
     - The channel is enabled only with EN high and VDD above ``v_supply_on``.
   * - The compiler refused a function named ``above``.
     - It is a reserved word of Verilog-AMS.
     - Renamed ``is_high``.
   * - A parameter misspelt on the ``.model`` line was dropped with only a warning.
     - ngspice ignores an unknown OSDI parameter.
     - The model test fails on the warning and checks the card's names against the module's.
   * - The LSB search at code +4 failed with no trip inside its bracket.
     - The bracket was centred on the code-0 trip, and four codes move the trip by about 4 mV.
     - The search at code +4 starts 4 mV above the code-0 trip.
   * - The fitted second pole read 6% high against a known two-pole loop.
     - The phase margin was taken as 90 degrees less the second pole's lag, ignoring the 0.12 degrees
       that the first pole still takes at the crossover.
     - Both poles and the gain-bandwidth are solved together from the phase margin, the crossover and the
       gain at 1 Hz.
   * - In the sign-off run the model bench stopped at fast_hot: the tester's search on the model found a
       quarter LSB under its estimate tripping, and a bracket from 0.85 times the transistors' threshold
       tripped too.
     - CIN drifted 8 mV between time zero and the pulse, because the operating point holds CSET only to
       Newton's tolerance and the loop multiplies that error by 145 at AOUT. The estimate read the drift as
       part of the lobe. The model's comparator also reads a pulse just over threshold late.
     - The model's own runs solve with ``reltol=1e-6`` and ``vntol=1e-8``, and its threshold is found by
       bisection on whether the first lobe trips. fast_hot then agreed within 2.7%.

9. Circuit made final
=====================

The rows below come from ``signoff sim`` runs of the channel benches (schematic unless the row says
extracted), from a DC operating point of sw_amp alone with EN low and CSET held by a source at VIN plus
0.5 mV, and from ``make modes`` records.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The first series switch in R2 and the first SETTLE switch were full transmission gates. With EN low
       the enable bench read 5.4 pA leaving C1 at fast_hot (sensor 0.3 V), against 1 pA allowed, and the
       block's operating point showed 8.1 pA into the held CSET.
     - The PMOS halves hold their gates at VDD while off, 3 V above their sources and drains, and the kit's
       model gives them drain leakage into the isolated node: 5.4 pA from the 1 um series PMOS into R2 and
       2.7 pA from the 0.5 um SETTLE PMOS into CSET.
     - Both switches are NMOS alone (XMr2n, XMst, and XMST in sw_window). CSET, VIN and the idle AOUT stay at
       or below 1.0 V, which an NMOS with its gate at VDD passes. Without the PMOS halves the block's
       operating point gave 1.4 fA into CSET.
   * - Without the global ``rshunt`` the extracted channel ran ten times slower: the settle bench at
       slow_cold took 5 min against 34 s with the shunts.
     - The extraction leaves a loose end of each of the 149 rhigh units as a net that only capacitors
       reach, which the sign-off ties to ground through 1 POhm. Their rows in the matrix then fall under
       ngspice's default pivot tolerance. The same bench with those 149 resistors at 1 TOhm took 36 s.
     - ``pivtol=1e-19`` in the channel's options: 36 s, and no node gets a shunt, so no current leaves C1
       through one.
   * - The enable bench's operating point with EN low, for the current that C1 loses, failed gmin and source
       stepping at slow_cold and fell back to a transient operating point, which read 0.74 A.
     - With EN low the string, VCTR and CIN float in DC, since C2 is open there.
     - First the operating point held CIN too, as C2 would, which converged in the runs made then. In the
       CI run of commit 0a39950 it failed again at slow_cold. A second transient now starts from the
       enabled operating point with CSET held through 1 Ohm, EN falls as in the first, and the holding
       source's mean current over the last 10 ms of EN low is the figure (0.006 to 0.027 pA at every
       corner, about the solver's 10 fA current tolerance).
   * - With SETTLE held for 10 s from power-up at slow_cold and the sensor at 1.0 V, CSET was still 55 mV
       short of VIN when SETTLE fell (first SETTLE switch, 0.5u/20u).
     - The switch passes C1's charging current with AOUT at the rail and CSET near 1 V, where its
       gate-source voltage is about 2 V less its threshold, so it gave about a microamp.
     - XMst is 1u/2u. CSET then sat at VIN less the amplifier's offset (34 uV) when SETTLE fell, at tt and
       slow_cold, and the follower's loop keeps 68 deg of margin at slow_cold (``loop`` bench, SETTLE high).
   * - The threshold bench's corner operating point failed gmin and source stepping at slow_cold. ``make
       operating-points`` (every sensor level from 0.3 to 1.0 V in 0.05 V steps, five draws, the threshold
       bench's chain of points with trim codes at both ends of the range) showed it on 24 of 75 slow_cold
       runs, at every sensor level, and never at tt or fast_hot (schematic, circuit before the final
       switches).
     - Each new point starts Newton from the die's latest one. From the trim point (27 C, 3.3 V) straight
       to slow_cold (0 C, 3.0 V), Newton threw the comparators' nodes to hundreds of volts, as the kit's PSP
       models have no voltage limiting and the Newton clamps act only in transients. gmin and source
       stepping start from the same nodesets and failed too. The circuit has one DC solution there: the
       same point converged when approached in steps.
     - A new condition is reached in steps of at most 0.1 V of supply, with temperature and sensor level
       moved in proportion (``saddle_watch/spice_die.py``, ``supply_steps``). Each step converges by Newton
       in about 20 iterations. The rerun of the sweep is in ``doc/operating_points.csv``.
   * - In the CI run of commit 1d79ca2 the channel's operating point failed gmin and source stepping at
       slow_cold with the sensor at 1.0 V in the ``closed_loop`` and ``settle`` benches, and ngspice's
       transient fallback left the amplifier unsettled (gain -43.2 dB, two edges after SETTLE).
     - The spare leg's inner node, between its two off devices, was held only by their leakage, about
       30 TOhm at slow_cold, 500 times weaker than any other node.
     - Every terminal of the spare leg is on VSS. The same two benches then converged by gmin stepping
       (43.20 dB, no edge).
   * - ``.ci/run`` took 2353 s on commit 0a39950 (and 2284 s on commit 565f47f), over the 30 min aimed at.
       The 45 threshold runs took 11188 s of the sign-off's 15000 s of run time.
     - A test pulse of the final circuit takes 37% longer than before (two schematics side by side), and
       each threshold run trimmed its die again. The trim runs at 27 C, 3.3 V and 0.6 V whatever the
       sensor level of the run, so the three runs of one die (one corner's process and one draw) made the
       same trim three times: about 16 of a run's 22 pulses.
     - A die is trimmed once, as on a tester. The runs of a die share each side's trim through a file in
       the bench's folder (``saddle_watch/trim_store.py``), keyed by the header at the trim condition, the
       netlist and every file the decks include. A run that finds one side being trimmed trims the other
       side and then takes the first, and each run still repeats the code-0000 search at 27 C itself,
       which shows that the shared trim is its die's. A run whose first operating point is at the corner
       reaches it from the trim condition in supply steps. ``signoff sim`` of the threshold bench at tt
       (15 runs, -j 8) took 308 s against about 500 s; codes were unchanged and the thresholds moved by at
       most 0.01 uV.

10. Flat threshold
==================

With an rhigh reference resistor the window at CIN followed UT, so the trimmed threshold rose by about
3300 ppm/K. The bias resistor is now rppd, and the string step follows UT x R_rhigh/R_rppd. The figures
below come from ``signoff sim`` runs of the threshold and block benches on the circuit with the rppd
reference (schematic, extracted amplifier in the channel runs).

10.1 Reference resistor
-----------------------

An operating point of sw_bias gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (``sw_bias_op``, ``sw_bias_startup``, ``sw_bias_brownout``)
     - tt
     - slow_cold
     - fast_hot
   * - Unit current (3.3 V)
     - 50.2 nA
     - 41.7 nA
     - 63.3 nA
   * - VRES (3.3 V)
     - 55.1 mV
     - 50.1 mV
     - 63.1 mV
   * - Bias block supply current (3.3 V)
     - 150.7 nA
     - 125.0 nA
     - 193.8 nA
   * - Start-up to 5% of final
     - 62 us
     - 76 us
     - 47 us
   * - Restart after a brown-out
     - 12.7 us
     - 13.9 us
     - 12.3 us

VRES sits 2.5% above UT ln 8 (53.8 mV at 27 C), so 20 strips of 0.5 um by 108 um (1.10 MOhm) give 50 nA
at tt, where UT ln 8 over 50 nA (1.075 MOhm) gave 51.3 nA. With the rhigh reference the unit current was
48.8 nA at tt, so the string step rose by 2.8% and the string unit needed only 1.9% more length (32 um
against 31.4 um) to put the untrimmed mean on the target. The live core's margin over the start-up stack
(XMPY's unit current over XMNY3's current) is 7.7 at fast_hot and 3.6 V, from an operating point of
sw_bias alone (8.2 nA in XMNY3 against 63.3 nA).

10.2 Trim range
---------------

The unit of trim was sized by ``python3 -m saddle_watch.trim_range doc/population.csv`` (one million
draws, seed 1) on the population of commit 565f47f. It draws the rhigh and rppd sheets independently
(8.33% and 3.3% one sigma, the kit's statistical library) and the untrimmed mismatch (3.78% one sigma of the
threshold, the larger of the two comparators over 30 dice at tt), and takes the string step as 0.86 of a
36 mV window. A code c moves the threshold by nUT ln((k + c)/k), or by -nUT ln((k - c)/k) where c is
negative, and a die is rejected where its nearest code lies outside -8 to +7. In the circuit, p units of
1/k of the pair sit beside the INP device and n beside the INN device, and the law is nUT ln((k + p)/(k +
n)). It has the same end points, which set the rejects, and smaller steps between the negative codes.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 20 25

   * - Unit (1/k)
     - LSB at CIN
     - Range up
     - Range down
     - Rejects
   * - 1/16
     - 2.04 mV
     - 33.9% of W
     - 37.8% of W
     - 0.0015%
   * - 1/18
     - 1.82 mV
     - 30.7% of W
     - 34.3% of W
     - 0.0076%
   * - 1/20
     - 1.64 mV
     - 28.0% of W
     - 31.4% of W
     - 0.030%
   * - 1/24
     - 1.37 mV
     - 23.9% of W
     - 26.9% of W
     - 0.20%
   * - 1/32
     - 1.03 mV
     - 18.5% of W
     - 20.8% of W
     - 1.6%

The same calculation on the population of the rppd circuit (``doc/population.csv`` now, 3.75% one sigma at tt
with the 40-finger pair) gives 0.030% at 1/20. The landed unit was 1/32, which the sheet draws alone would
reject on 1.6% of dice. The unit is now two
fingers of 1 um beside an input device of 40 fingers (1/20, 160 um2 a device), and the rejects fall to
0.03%.
The threshold runs at tt measured an LSB of 11.6 to 12.7 uV at the sensor (1.6 to 1.7 mV at CIN) against
7.5 to 7.9 uV with the 1/32 unit.


10.3 Trim target and corners
----------------------------

With the trim target at 0.273 mV and the string unit at 31.4 um, ``signoff sim`` of the threshold bench at
slow_cold and fast_hot (sensor 0.6 V, the 5 draws of the threshold rows, extracted amplifier) gave the
trimmed thresholds below. Each corner's figure is divided by the same die's trimmed threshold at 27 C on the
corner's process, so the ratio holds temperature and supply alone.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Trimmed threshold
     - Ratio to 27 C
     - Codes
   * - slow_cold
     - 0.2594 to 0.2678 mV
     - 0.963 to 0.973
     - -4 to -1
   * - fast_hot
     - 0.2828 to 0.2927 mV
     - 1.053 to 1.067
     - +2 to +4

With the rhigh reference the same ratios were 0.887 and 1.164. The target that leaves equal ratio margins to
0.22 and 0.35 mV is 0.273 x sqrt(0.22 x 0.35 / (0.2594 x 0.2927)) = 0.275 mV, a little above the planned
0.271 mV, because the corners moved less than the budget's worst signs. The string unit was then made 32 um,
and the rerun of the same draws (commit 40c34b4) gave an untrimmed mean at tt of 0.272 mV over the 5 draws,
trimmed thresholds of 0.271 to 0.280 mV at tt, 0.261 to 0.271 mV at slow_cold and 0.287 to 0.297 mV at
fast_hot, which lie 18.7% above 0.22 mV and 18.0% below 0.35 mV as ratios, and model agreement of 0.8% at
tt and 2.5% at fast_hot.

10.4 Failures
-------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Sized as UT ln 8 over 50 nA (20 strips of 0.5 um by 105.6 um, 1.075 MOhm), the rppd reference gave
       51.3 nA at tt.
     - VRES sits at 55.1 mV in the operating point, 2.5% above UT ln 8.
     - The strips are 108 um long (1.10 MOhm), which gives 50.2 nA.
   * - With a unit of 1/32 of the pair, the trim range covered +19% and -21% of the window, and the
       Monte Carlo over the independent sheet draws rejected 1.6% of dice.
     - The string step follows R_rhigh/R_rppd, which the kit draws with 8.33% and 3.3% one sigma
       independently. The corners, which move both sheets together, hide it.
     - A unit of 1/20 (0.03% rejects), with the pair at 40 fingers so that a unit is two whole fingers.
   * - ``make population`` on commit 40c34b4 lost slow_cold draw 16: its first operating point, at the trim
       condition, failed gmin and source stepping (11625 iterations) and fell back to a transient one.
     - The first point of a run starts from the netlist's few nodesets, and on this draw of the ss process
       Newton, gmin and source stepping all wandered off from them. The transient fallback found the
       point, but it is never taken as one, because it can leave the latches unsettled.
     - The transient point's node voltages now start a second DC operating point, and only that one
       stands (``restart_from_transient`` in ``saddle_watch/spice_die.py``). On draw 16 it converged by
       gmin stepping in 1477 iterations. The rerun of the 30 slow_cold draws (commit e345423) measured every
       draw, and draw 16 was the only one restarted.
   * - ``.ci/run`` of commit e345423 took 1809 s, at the 30 min aimed at with no margin. The planted model
       fault's run of the model bench (342 s) was the longest of the planted faults, and the band and model
       runs ended the sign-off rows.
     - The model bench trimmed its two comparators one after the other, beside the model fit. The
       threshold runs, 7130 s of the rows' 10650 s, ran their test pulses with a 1 ms step limit.
     - The model bench trims and searches each comparator in a process of its own, beside the fit, and
       test pulses run with a 2 ms step limit (0.03% on a fast_hot estimate). ``.ci/run`` of commit 5998a4c
       took 1661 s: rows 1395 s, planted faults 237 s, the longest model run 246 s.
   * - ``make operating-points`` on commit 5998a4c lost one point of 4275: slow_cold, sensor 0.5 V, draw 2,
       the corner with OUTL at code -1. Gmin and source stepping failed, and the DC point restarted from
       ngspice's transient fallback failed the same way, and the draw's last point was not run. Five other
       points (one at slow_cold, four at fast_hot) converged only after the restart.
     - The point started from the one before it, the corner with OUTH at code -1, so all eight trim bits
       flipped at once. Run again from the draw's other corner points, the same deck converged by Newton in
       25 iterations from code 0/+7 (one bit away) and by gmin stepping in 2326 iterations from code 0/0
       (four bits), and failed again from code -1/0.
     - A point that fails from its start tries the die's solved points at the same condition, fewest trim
       bits apart first (at most two), before the restart from the transient point (``solve_from_neighbours``
       in ``saddle_watch/spice_die.py``). ``make operating-points`` on commit 323f7f2 (schematic, extracted
       amplifier) converged all 4275 points: 6 from a nearer code's point (the failed one and the five
       restarted ones before), none from a transient point.
   * - A CI run of commit f87e915 took 2042 s on the machine that ran it, over the 30 min (1661 s here for
       commit 5998a4c).
     - In the run of commit 5998a4c every core was busy from the first threshold run to about 1300 s; the
       band record (322 s) then started at 1072 s and ended the rows alone, and the planted model fault
       was bound by the model fit's 15 block runs one after another (210 s at fast_hot). The runs are bound
       by the memory the cores share: one test pulse took 6.7 s alone, 7.8 s with four at once and 11.5 s
       with eight (``ngspice -b`` of one fast_hot pulse deck), so eight at once finish only 4.7 times as
       many as one.
     - The band bench runs five records side by side (each 0.15 Hz pulse, valid and silent, 26 s each, and
       the 12 Hz pulses, 9 s), the model fit runs its three block runs and then its two lobe searches side
       by side (the code-4 one bracketed about the ramp's trip plus four nominal LSB, and searched again
       about the code-0 trip where that misses), and ``signoff/sw_amp.toml`` runs beside the channel's
       configuration. None adds simulation. ``.ci/run`` of commit a9bd8c5 took 1778 s (rows 1503 s, planted
       faults 253 s, 214 min of CPU against 188 min): the band now ended at 1453 s, 50 s before the rows,
       but the threshold runs, whose work did not change and which ran before any changed bench, took 7%
       longer, and the runs beside the band's five and the model's five processes up to 58% longer. A
       clean clone of commit f331a58, with the same simulation, took 1619 s (rows 1387 s, planted faults
       209 s, 196 min of CPU), so runs of one tree on this machine differ by about 10%. The run stays near
       the 30 min with little margin; only less simulation would shorten it.

11. Drawn leaves
================

sw_cmp, sw_window and sw_bias are drawn by ``layout/sw_cmp.py``, ``layout/sw_window.py`` and
``layout/sw_bias.py``. The notes below come from ``signoff run`` of each leaf's configuration
(``signoff/sw_cmp.toml``, ``sw_window.toml``, ``sw_bias.toml``), from the project's own LU.b measurement
(``make lub``), and from ``signoff sim`` runs of the channel benches on the extractions at the corners named.

11.1 Layout failures
--------------------

Each failure below was met while the three leaves were drawn, in the kit's DRC deck as the sign-off runs it
or in LVS.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Every leaf: LVS refused the schematic.
     - The estimated wire loads (``Cw_`` lines) are ideal capacitors, which the sign-off's LVS refuses.
     - The drawn leaves lose them. The extraction carries each net's capacitance in their place.
   * - sw_cmp: TGO.b between the substrate taps and the thick-oxide cover.
     - The nmosHV PCell draws its own ThickGateOx 0.52 um past the gate ends, so a tap outside the oxide
       needed 0.8 um more for each rail.
     - One ThickGateOx covers the whole cell, taps included. Magic extracts them as HV substrate contacts.
   * - sw_cmp: pSD.j1 and M2.b between facing rows of the input array.
     - Inside the oxide a tap's pSD must stay 0.4 um from an HV gate, and same-net Metal2 pads of facing
       pair rows sat 0.17 um apart.
     - Rows and rails are 1.4 um apart everywhere. The even pitch is also what puts the latch's four
       centroids exactly on its centre finger.
   * - sw_cmp: M1.b at the latch's centre dummy and at its top tap.
     - The dummy's gate strap to VSS came 0.11 um from the next gate bar, and the top tap 0.17 um from the
       last bar's Metal1.
     - Metal1 on long gate bars stops 0.2 um short of their ends, and the top tap moved up 0.1 um.
   * - sw_cmp: NW.e1, NW.b1, NBL.d and LU.a round the PMOS.
     - Inside the oxide NWell must enclose an ntap by 0.62 um (the PCell draws 0.24 um), and each device had
       a well of its own apart from the tie's.
     - The ntaps end 0.7 um inside one NWell drawn over each PMOS region.
   * - sw_cmp: M3.d on isolated pin pads.
     - Pin ties added after the tracks were drawn left pads under the minimum area.
     - Pin lines are drawn before the tracks.
   * - sw_cmp: the wiring of left and right (and of INP and INN) differed by 7 to 10 fF.
     - A trim bus or gap line ran beside one side only.
     - Two empty bus slots and a new order of the gap lines. The extraction gives 361.9 and 364.1 fF on left
       and right and 140.4 and 137.8 fF on INP and INN, and the trips at code 0 centre within 3 uV
       (``layout_offset``, every corner).
   * - sw_window: TGO.b between the switch row and the well tie.
     - The row's ThickGateOx was 0.18 um from the tie's Activ, against 0.27 um.
     - The switches moved 0.2 um away from the tie.
   * - sw_window: M2.d on a drain pin and V1.a at XMPS1's gate.
     - A pin placed on its own Metal3 strap had only a 0.31 um Metal2 pad, and two Via1 squares 0.17 um
       apart merged into one that is not square.
     - The straps sit off the pin levels, so every pin has a short Metal2 line, and the gate's drop carries
       on the pin's Metal2 with no Via1 of its own.
   * - sw_bias: CntB.a, CntB.b and M1.c1 at two ntaps.
     - Two ntap1 PCells overlapped at a corner, so their contacts merged into contact bars.
     - A 0.3 um gap between the taps, joined on Metal1.
   * - sw_bias: TGO.e between the oxide over the long start-up devices and that over the short row.
     - Two ThickGateOx rectangles under the 0.86 um spacing.
     - The two are one rectangle.

sw_bias's spare leg (XMOE, XMOCE) has every terminal on VSS, so LVS drops it as a shorted device and
never shows that it is drawn. ``layout/sw_bias.py`` places it at the end of MR's row and its cascode at the
end of the cascode row, where the layout plot shows both (R36).

11.2 Loads that the extraction found
------------------------------------

The deleted wire loads were estimates. The extraction of sw_bias (``signoff extract signoff/sw_bias.toml
sw_bias``) gives NG 127 fF, NR 99 fF, VCN 69 fF, PG 60 fF and ENB 36 fF, each several times its estimate,
and the leg drains DA to DD 1.8 to 3.2 fF, under the 5 fF that had been added after bare leg drains stopped
channel transients with "timestep too small". No channel run on the extractions stopped (section 11.3 and
the CI run of the datasheet's section 10). sw_window's wiring is 103 fF in all and sw_cmp's 1115 fF.

11.3 CI time with the drawn leaves (R35)
----------------------------------------

Before the leaves joined the channel, one threshold run (sensor 0.6 V, five draws) and one model run were
timed at fast_hot with ``signoff sim``, each pair side by side on an otherwise quiet machine: with every
block but the amplifier on its schematic, with the drawn comparator as the sign-off extracts it, and with
the same extraction with its parallel fingers merged.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run at fast_hot (CPU s / wall s)
     - sw_cmp schematic
     - sw_cmp extracted
     - sw_cmp extracted, merged
   * - threshold, five draws
     - 527 / 115
     - 1619 / 356
     - 575 / 130
   * - model
     - 187 / 66
     - 721 / 251
     - 208 / 72

The sign-off's extraction has one device for each finger that Magic finds, 304 for sw_cmp against 59 in
its schematic, and the two comparators made every channel transient three to four times slower. The CI run
of commit a9bd8c5 took 1778 s (rows 1503 s, planted faults 253 s), so with that netlist CI would pass an
hour. With merged fingers the runs are 9 to 11% slower, which still projects to about 32 min (1778 s times
1.09, with the bias and window extractions as well). The channel's configurations therefore simulate
sw_bias, sw_window and sw_cmp through ``extracted``, and the threshold bench no longer repeats the trim's
work at the trim condition. sw_amp keeps the sign-off's own extraction, which the channel already ran on:
the planted faults change its layout, and a layout that does not match its schematic is not extracted
(``signoff extract`` refuses it), so a merged netlist of it could not be made in a fault's copy.

Magic's own ``ext2spice merge`` was tried first and gave a wrong netlist. It names each unlabelled net by
its position (``a_6028_1186#``), so the Newton clamps and the probes on the comparators' nets found nothing,
and it gives a shared diffusion's whole junction area to one merged device, which the kit's model then
multiplies by its m. On sw_cmp that put 5485 um2 of junction on one latch node and 2616 um2 on the tail
(3264 um2 on the tail from the flattened layout), against 13 and 348 um2 in the finger-by-finger netlist,
and the model fit's operating point failed source stepping. ``make merged`` therefore takes the sign-off's own extraction
(``signoff extract``) and merges its parallel fingers with ``saddle_watch/merge_fingers.py``. Fingers with
the same four nets, width and length become one device of ng fingers with the group's width and its summed
junction areas and perimeters, as the schematic writes a fingered device, so every net keeps its junction
totals, its capacitors and its schematic name, and a merged device draws the mismatch of the schematic's
device. The first merge wrote each group as one finger with m, which the kit's model multiplies just as
well, but the channel's operating point then failed more often than with ng (section 11.4). The sign-off matches each merged netlist to its schematic and checks that it holds at least
half of Magic's capacitance (it holds all of it). The leaves' own configurations keep the sign-off's
finger-by-finger extraction. The merged sw_bias has 41 devices, sw_window 13 and sw_cmp 50, against 70, 21
and 304 in the sign-off's netlists (``make merged``).

At the trim condition itself (27 C, 3.3 V, sensor 0.6 V) the threshold bench used to search the trimmed
threshold from a new estimate pulse and the untrimmed one from a pulse near it, which repeats the trim's
check of its code and its bracketed code-0000 search on the same die. There it now brackets the trim's own
estimate and takes the trim's code-0000 figure, four pulses fewer for each draw at tt (``threshold.run``,
``tests/test_tester.py``). The other corners and sensor levels need their own estimate, because the corner
moves the trimmed threshold by up to 7%, against a quarter LSB of 1.1%.

The clean-clone ``.ci/run`` of commit 4500ff7, with the three leaves merged and sw_amp as the sign-off
extracts it, took 898 s: rows 726 s and planted faults 142 s, with the linear-range record running beside it
at the lowest priority. The threshold bench's 45 runs took 3594 s in all and 174 s at the longest, the model's
135 s and the band's 105 s (``make bench-times``). That is half the 1778 s of commit a9bd8c5 and well under
the 32 min projected above; the runs above were not repeated to find how much of the difference comes from
the bench and how much from the machine.

11.4 Channel runs on the extractions
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - With the merged comparator the closed-loop gain read -37.9 dB at slow_cold, sensor 0.6 V
       (``signoff sim`` of ``closed_loop``), and the first linear-range record there held AOUT at VDD.
     - The channel's DC operating point failed dynamic gmin, true gmin and source stepping, and ngspice's
       transient fallback settled with the amplifier at the rail. The same deck with the comparator
       finger by finger converged by dynamic gmin stepping, and no ``.option`` (gmin, gminsteps, srcsteps,
       another seed) changed the outcome. A nodeset of the amplifier's first-stage output
       (``x1.xamp.v1``) at 0.6 V made that deck converge.
     - See the next row.
   * - ``.ci/run`` of commit 91028c6 (v1 nodeset only, fingers merged with m) failed four rows: the alarm
       at tt, 1.0 V (3 events, a Newton clamp carrying 0.77 uA), the loop and SETTLE margins at slow_cold,
       0.6 V (no unity-gain crossing), the model fit at slow_cold (source stepping failed), and the supply
       dip at tt, 1.0 V, which ran for 15 min until its ngspice was stopped.
     - Each was an operating point that ngspice reached only by its transient fallback, which leaves the
       channel in an unsettled state (AOUT at a rail, a warm-up gate half on). Fingers merged as ng,
       as the schematic writes them, made the loop and the alarm converge and the closed-loop gain fail
       again at slow_cold, 0.6 V, with the input noise and the supply current there.
     - Nodesets of the two warm-up gates (``set`` at 0 V, ``setb`` at VDD in sw_amp and sw_window), the
       state that EN high and SETTLE low give, beside the first stage's 0.6 V, in
       ``benches/newton_channel.inc`` and in the model fit's decks, with fingers merged as ng. Every bench
       but the threshold and the band then converged without the transient fallback at every corner and
       sensor level (``signoff sim`` of eleven benches, no run log with "Transient op").
   * - ``.ci/run`` of commit 2d1c8b4 failed the threshold rows at slow_cold, 1.0 V, draw 3: the die's first
       operating point (the trim condition, from the netlist's nodesets) failed gmin and source stepping,
       and so did its restart from the transient point. ``make operating-points`` on commit 1ee81e8 had
       lost slow_cold draw 4 at every sensor level the same way.
     - The bias reference has a dead state, and from the few nodesets of the decks Newton and the
       stepping wandered off. The same point converged in 209 to 2528 iterations with any one block's
       node voltages from another corner's solved point as nodesets.
     - ``benches/newton_channel.inc`` starts the bias core, its rppd string, the leg drains and the
       start-up stack near their live levels. The point then converged in 272 iterations.
   * - ``.ci/run`` of commit 67018eb failed the threshold rows at slow_cold, 0.6 V, draw 1: the first
       supply step back from the corner to 27 C (``repeat_step1``) failed gmin and source stepping, from the
       corner's own solved point, and so did its transient restart.
     - The starting levels sat in ``benches/newton_channel.inc``, which the threshold bench's decks
       include before the nodesets of the die's previous point, so every point of a die started from a mix
       of the two.
     - The starting levels moved to ``benches/nodesets.inc``, which the channel decks include and the
       threshold bench takes for a die's first point only (``SpiceDie.first_nodesets``). Ten threshold runs
       at slow_cold (0.6 and 1.0 V, five draws, both failing cases among them) then converged every point.
   * - The linear-range record at slow_cold, 0.6 V, held AOUT at VDD with every starting level in place.
     - The sensor was a behavioural source (``vsens`` plus an exponentially growing sine), and with it the
       operating point failed gmin and source stepping, while the same deck with a plain source converged
       by dynamic gmin stepping.
     - The sensor is a sine source with a negative damping factor, which grows as the behavioural one did
       and converged there (``benches/records/linear_range.sp``).

