..
   datasheet.rst
   ------------------------------------------------------------
   saddle-watch datasheet
   ------------------------------------------------------------

======================================================
saddle-watch: trimmed PIR detection channel, datasheet
======================================================

1. Description
==============

saddle-watch is a passive-infrared detection channel, a hard macro on IHP SG13G2 for a battery-powered
intrusion-sensor chip. It amplifies a pyroelectric sensor's pulses by 145 and compares the result with a
window of about 30 mV either side of its centre, so a pulse of 0.35 mV or more at 0.15 to 12 Hz raises one of
two alarm bits (OUTH for a rising first lobe, OUTL for a falling one). The channel draws 0.83 uA at 3.3 V and
27 C (four extracted leaves, CI run of commit 4500ff7). Each of the two comparators has a 4-bit offset trim whose code is picked once per die at 27 C by the
production procedure in section 7, and then holds at every corner.

The amplifier (sw_amp) is a Miller OTA with a class-AB second stage whose pull-up is driven from the first
stage through stacked gate-source voltages, so it sources and sinks far more than its 100 nA idle current
into the feedback network. R1 and R2 are 145 equal rhigh units and C1 is external, so at DC the amplifier is
a follower and the sensor's idle level (0.3 to 1.0 V) does not reach the window. An external C2 and R3
couple the amplified pulse onto the centre tap VCTR of an rhigh string (sw_window). Two OTA comparators
(sw_cmp) with about 10 mV of hysteresis compare CIN with VH and VL. A weak-inversion beta multiplier
(sw_bias) feeds every block with a 50 nA unit, PTAT over an rppd resistor, so the window step follows UT x
R_rhigh/R_rppd and moves by -2.4% at slow_cold and +2.3% at fast_hot (schematic, section 5.2), and the trimmed threshold moves by -4% at
slow_cold and +7% at fast_hot (section 5).

While EN is low, AOUT is held at VIN and a switch in series with R2 at AOUT opens, so C1, R1 and R2 float and
C1 keeps its charge through a disable of any length. A warm-up mode (SETTLE) lets the amplifier charge C1
directly after power-up, so the first pulse is detected 10.5 s after power-up instead of after minutes
(section 6). sw_bias carries a fifth output leg for a later supply monitor, tied off so that it draws nothing.

2. Pins
=======

The macro has the pins below. Levels are relative to VSS.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - EN
     - in
     - bias enable, high active. Low forces OUTH and OUTL low, holds AOUT at VIN, opens R2 at AOUT and leaves
       the string floating, so C1 and C2 keep their charge.
   * - SETTLE
     - in
     - warm-up mode, high active, acts only with EN high. Ties AOUT to CSET and CIN to VCTR and holds OUTH
       and OUTL low (section 6).
   * - VIN
     - in
     - sensor, driven from a 100 kOhm source, idle level 0.3 to 1.0 V
   * - CSET
     - analog
     - foot of R1, external C1 (33 uF) to VSS
   * - AOUT
     - analog
     - amplifier output, external C2 (330 nF) to CIN
   * - CIN
     - analog
     - comparator input, external R3 (22 MOhm) to VCTR
   * - VCTR
     - analog
     - window centre tap
   * - TH[3:0], TL[3:0]
     - in
     - trim words, two's complement from -8 to +7; a positive code raises the threshold
   * - OUTH, OUTL
     - out
     - alarm bits, high active, rail to rail, loaded by an sg13_hv inverter and 50 fF in every bench

3. Operating conditions
=======================

Every figure in this datasheet holds under the conditions below. The board network is part of every
channel testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range or value
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 70 C
   * - Sensor idle level
     - 0.3 to 1.0 V, through 100 kOhm (10 pF at VIN)
   * - Board network
     - C1 33 uF, C2 330 nF, R3 22 MOhm, 10 pF on AOUT and on CIN
   * - Corners
     - tt (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, passives wcs), fast_hot (ff, 3.6 V, 70 C,
       passives bcs)

4. Electrical characteristics
=============================

The table gives every row of the specification, and the project's own rows after it, with its limit and the
worst figure over the corners, sensor levels and mismatch samples that the row asks for. Figures marked CI
come from ``signoff run signoff/saddle_watch.toml`` in the CI run named in section 10. The source says
whether the figure comes from the schematic, from the channel on its four extracted leaves, or from the
model. Every channel row simulates the four extracted leaves: sw_amp as the sign-off extracts it, and
sw_bias, sw_window and sw_cmp with their parallel fingers merged (``make merged``), which the sign-off
matches to their schematics. The top cell is a schematic with estimated wire loads between the blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 15 13 20 22

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Trimmed threshold, 1 Hz pulse, OUTH, sensor 0.3, 0.6 and 1.0 V, 5 draws
     - 0.22 to 0.35 mV
     - 0.260 mV
     - slow_cold, 1.0 V, draw 1 (range 0.260 to 0.299 mV)
     - extracted leaves, CI
   * - Trimmed threshold, 1 Hz pulse, OUTL, as above
     - 0.22 to 0.35 mV
     - 0.264 mV
     - slow_cold, 1.0 V, draw 1 (range 0.264 to 0.299 mV)
     - extracted leaves, CI
   * - Closed-loop gain at 1 Hz
     - 42.2 to 44.2 dB
     - 43.208 dB
     - slow_cold, 1.0 V (range 43.196 to 43.208 dB)
     - extracted leaves, CI
   * - Upper -3 dB corner
     - 100 Hz or more
     - 611 Hz
     - slow_cold, 1.0 V (range 611 to 934 Hz)
     - extracted leaves, CI
   * - Loop phase margin at a gain of 145
     - 60 deg or more
     - 87.5 deg
     - fast_hot, 0.3 V (range 87.5 to 88.0 deg)
     - extracted leaves, CI
   * - Quiescent supply current, 3.3 V, 27 C
     - 3.5 uA at most
     - 0.825 uA
     - tt
     - extracted leaves, CI
   * - Bias within 5% of final after a 100 us supply ramp, and after a brown-out
     - 5 ms at most
     - 76.5 us
     - slow_cold (range 12.7 to 76.5 us)
     - extracted leaves, CI
   * - Input noise, 0.15 to 12 Hz, estimate from .noise
     - 20 uV rms at most
     - 6.02 uV rms
     - fast_hot (range 5.76 to 6.02 uV)
     - extracted leaves, CI
   * - Model against transistors, trimmed threshold, worse of OUTH and OUTL
     - 10% at most
     - 2.7%
     - fast_hot (tt 0.6%), sensor 0.6 V, nominal draw
     - model and extracted leaves, CI
   * - Alarm errors, 0.35 mV 1 Hz pulses of both polarities, code 0000
     - 0
     - 0
     - every corner, 0.3 and 1.0 V
     - extracted leaves, CI
   * - Alarm errors, 0.35 mV pulses at 0.15 and 12 Hz under 20 uV rms noise, 0.15 mV pulses
     - 0
     - 0
     - tt
     - extracted leaves, CI
   * - No edge within 50 ms of EN rising after 20 ms low
     - 0 edges
     - 0
     - every corner, 0.3 and 1.0 V
     - extracted leaves, CI
   * - No edge after a 0.3 V supply dip of 20 ms
     - 0 edges
     - 0
     - every corner, 0.3 and 1.0 V
     - extracted leaves, CI
   * - Untrimmed threshold over mismatch, OUTH / OUTL (stretch)
     - 0.24 to 0.33 mV
     - 0.267 / 0.251 mV
     - tt, 0.6 V, draws 1 and 2 (ranges 0.267 to 0.279 and 0.251 to 0.283 mV)
     - extracted leaves, CI
   * - Hysteresis at the comparator input, OUTH / OUTL (stretch)
     - 5 to 15 mV
     - 9.3 / 9.3 mV
     - slow_cold (ranges 9.3 to 10.9 mV)
     - extracted leaves, CI
   * - Project row: trimmed threshold 12% inside the limits, OUTH / OUTL, as the threshold rows
     - 0.2464 to 0.308 mV
     - 0.299 / 0.299 mV
     - fast_hot, 0.3 V, draws 3 and 1 (ranges 0.260 to 0.299 and 0.264 to 0.299 mV)
     - extracted leaves, CI
   * - Project row: dice binned as a reject by the trim, OUTH / OUTL, as the threshold rows
     - 0
     - 0 / 0
     - every corner, sensor level and draw (codes -1 to +2 at tt, -4 to -1 at slow_cold, +2 to +5 at fast_hot)
     - extracted leaves, CI
   * - Project row: quiescent supply current at every corner, from a transient
     - 3.5 uA at most
     - 1.054 uA
     - fast_hot (slow_cold 0.684 uA, tt 0.825 uA)
     - extracted leaves, CI
   * - Project row: current that C1 loses while EN is low (second transient with CSET held)
     - 1 pA at most
     - 0.027 pA
     - tt, 1.0 V (range 0.006 to 0.027 pA, near the solver's 10 fA current tolerance)
     - extracted leaves, CI
   * - Project row: loop phase margin with SETTLE high, the amplifier a follower on C1
     - 45 deg or more
     - 58.0 deg
     - fast_hot, 0.6 V (range 58.0 to 77.4 deg)
     - extracted leaves, CI
   * - Project row: no edge from a SETTLE pulse of 100 ms from the settled channel
     - 0 edges
     - 0
     - every corner, 0.3 and 1.0 V
     - extracted leaves, CI
   * - Project row: largest Newton clamp current at an accepted time point, alarm, enable, dip and SETTLE
       transients
     - 1 pA at most
     - 0
     - every corner, 0.3 and 1.0 V
     - extracted leaves, CI (simulation aid, not part of the macro)

The bias block draws 150.7 nA at tt and 3.3 V, within its 0.2 uA share of the budget there. Its unit
current is PTAT over an rppd resistor, 50.2 nA at tt, 41.7 nA at slow_cold and 63.3 nA at fast_hot, so the
block draws 125.0 nA at slow_cold and 193.8 nA at fast_hot (3.3 V), from ``signoff sim
benches/blocks/blocks.toml sw_bias_op`` on the schematic at each corner (commit 40c34b4). With the rhigh
resistor of the earlier circuit the same block drew 102.6 nA at slow_cold and 258 nA at fast_hot.

4.1 Linear range of AOUT
------------------------

XMr2n, the NMOS switch in series with R2 at AOUT, passes AOUT only up to about VDD less its threshold with
body effect, and above that the feedback opens. AOUT cannot swing below VSS either, so the sensor amplitude
that the amplifier follows linearly depends on the idle level. The table comes from ``make linear-range``
on commit 2a95450 (``doc/linear_range.txt``, four extracted leaves): a 2 Hz sine at the sensor whose amplitude doubles every
5 s from 0.4 mV, with each side's last cycle whose AOUT excursion stays within 5% of the small-signal gain
times the amplitude. The linear range of a pulse of both polarities is the smaller of the two. Where the
lower side fails first, the upper side's figure is taken after AOUT has clipped at VSS and is not the
XMr2n limit. Every amplitude is above the 0.35 mV detection limit, so every pulse near the threshold is
amplified linearly at every corner and sensor level.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Corner, sensor idle level
     - Linear range, side that limits it
     - Above idle
     - Below idle
   * - tt, 0.3 V
     - 2.04 mV, below idle (AOUT near VSS)
     - 3.55 mV, AOUT to 0.79 V
     - 2.04 mV, AOUT to 0.007 V
   * - tt, 0.6 V
     - 4.08 mV, below idle (AOUT near VSS)
     - 7.10 mV, AOUT to 1.58 V
     - 4.08 mV, AOUT to 0.007 V
   * - tt, 1.0 V
     - 7.10 mV, below idle (AOUT near VSS)
     - 8.74 mV, AOUT to 2.24 V
     - 7.10 mV, AOUT to 0.001 V
   * - slow_cold, 0.3 V
     - 2.04 mV, below idle (AOUT near VSS)
     - 3.81 mV, AOUT to 0.83 V
     - 2.04 mV, AOUT to 0.006 V
   * - slow_cold, 0.6 V
     - 4.08 mV, below idle (AOUT near VSS)
     - 8.16 mV, AOUT to 1.72 V
     - 4.08 mV, AOUT to 0.006 V
   * - slow_cold, 1.0 V
     - 6.63 mV, above idle (XMr2n)
     - 6.63 mV, AOUT to 1.95 V
     - 7.10 mV, AOUT to 0.001 V
   * - fast_hot, 0.3 V
     - 2.04 mV, below idle (AOUT near VSS)
     - 3.31 mV, AOUT to 0.76 V
     - 2.04 mV, AOUT to 0.008 V
   * - fast_hot, 0.6 V
     - 4.08 mV, below idle (AOUT near VSS)
     - 6.63 mV, AOUT to 1.52 V
     - 4.08 mV, AOUT to 0.008 V
   * - fast_hot, 1.0 V
     - 7.10 mV, below idle (AOUT near VSS)
     - 11.54 mV, AOUT to 2.60 V
     - 7.10 mV, AOUT to 0.002 V

At slow_cold with the sensor at 1.0 V the upper side limits the range at 6.6 mV, where AOUT reaches 1.95 V,
the XMr2n limit of R40. Everywhere else AOUT reaches VSS first, at the idle level over the gain (2.0 mV at
0.3 V, 4.1 mV at 0.6 V, 7.1 mV at 1.0 V).

5. Thresholds before and after trim
===================================

The threshold is the least amplitude of one full cycle of a 1 Hz sine at the sensor, through its 100 kOhm
source, that makes the comparator of the first lobe give a pulse. The tables below give it before trim (code
0000) and after trim (the codes picked at 27 C) for each corner.

5.1 Population
--------------

The first table comes from ``make population``: 30 mismatch draws, each trimmed at 27 C and 3.3 V on its
corner's process and then measured at the corner with the sensor at 0.6 V (transistors, extracted
amplifier, ``doc/population.csv``). The tt and fast_hot draws ran on commit 40c34b4 and the slow_cold draws
on commit e345423, whose only change to the bench is the restart of an operating point from a transient one
(design notes, section 10.4).

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Corner
     - OUTH before trim
     - OUTH after trim
     - OUTL before trim
     - OUTL after trim
   * - tt
     - 0.254 to 0.294 mV
     - 0.269 to 0.280 mV
     - 0.250 to 0.285 mV
     - 0.268 to 0.281 mV
   * - slow_cold
     - 0.270 to 0.316 mV
     - 0.261 to 0.271 mV
     - 0.266 to 0.302 mV
     - 0.261 to 0.270 mV
   * - fast_hot
     - 0.232 to 0.266 mV
     - 0.285 to 0.299 mV
     - 0.228 to 0.261 mV
     - 0.287 to 0.299 mV

Every draw lies inside 0.22 to 0.35 mV after trim at every corner, and inside the margin rows' 0.2464 to
0.308 mV too. The trimmed spread over the three corners is 0.261 to 0.299 mV, 18.6% above 0.22 mV and 14.6%
below 0.35 mV, against 0.242 to 0.320 mV with the rhigh reference. No die was binned as a reject. The codes
run from -2 to +2 at tt, -5 to 0 at slow_cold and +2 to +5 at fast_hot, where the die with the largest code
(draw 10, OUTL at +5) reads 0.295 mV. The untrimmed mean at tt is 0.273 mV on OUTH and 0.269 mV on OUTL, within
half an LSB of the 0.275 mV target.

.. image:: population.png
   :alt: threshold histograms before and after trim

The LSB that the tester measured at 27 C was 11.5 to 13.0 uV at the sensor where it probed code +4 and 9.2 to
10.8 uV where it probed code -4, because code -4 keeps the eight units of bit 3 beside INN (section 7). The
model fit of the nominal die gives the step at code 0 as 1.76 mV at CIN at tt, 1.64 mV at slow_cold and 1.96
mV at fast_hot (model bench, CI run of section 10), a PTAT LSB. The sign-off rows measure the trimmed
threshold at sensor levels of 0.3, 0.6 and 1.0 V on 5 draws (``threshold`` bench), with the project's margin
rows 12% inside the specification's limits. Their figures are in section 4.

5.2 Budget from the trim point to the corners
---------------------------------------------

The planned terms take each at its worst sign. The measured string step and hysteresis come from
``signoff sim benches/population/population.toml budget`` (the nominal die's window and comparators on the
schematic, at the corner against 27 C and 3.3 V on the same process, commit e345423). The trim terms follow
from the population's codes and LSB, and the total from its trimmed thresholds at the corner against the same
draw's at 27 C. Every figure is in percent of the threshold at the trim point.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term
     - slow_cold, planned
     - slow_cold, measured
     - fast_hot, planned
     - fast_hot, measured
   * - String step, UT x R_rhigh/R_rppd, with the supply
     - -2.4%
     - -2.4%
     - +1.9%
     - +2.3%
   * - Half the hysteresis, PTAT, with the supply
     - -1.3%
     - -0.9%
     - +2.0%
     - +1.9%
   * - Supply at 3.0 and 3.6 V
     - -1.0%
     - in the rows above
     - +1.0%
     - in the rows above
   * - Comparators' DC trip at code 0000, the rows above with the offset's drift
     - -4.7%
     - -3.4%
     - +4.9%
     - +4.1%
   * - Trim residual, half an LSB
     - -2.2%
     - -2.0 to +1.8%
     - +2.2%
     - -2.1 to +2.2%
   * - Trim offset, PTAT, at the largest code
     - 0
     - +1.7% (draw 18, code -5)
     - +3.9%
     - +3.1% (draw 10, code +5)
   * - Gain, first-lobe factor and R1 drift
     - -1.0%
     - in the total
     - +1.0%
     - in the total
   * - Total, trimmed threshold at the corner against the target
     - -7.9%
     - -5.1%
     - +12.0%
     - +8.7%

The planned DC trip is the sum of the string step, the hysteresis and the supply terms of the plan. The
measured residual is the spread of the trimmed thresholds at 27 C about the target, and the measured trim
offset is the largest code's offset at 27 C (its trimmed threshold less its code-0000 one) scaled by the
absolute temperature. The measured total is the lowest (slow_cold) or highest (fast_hot) trimmed
threshold of the population against the 0.275 mV target.

5.3 Thresholds on the four extracted leaves
------------------------------------------

The table gives the thresholds of the sign-off's threshold bench in the CI run of section 10, where every
leaf is extracted: five draws at each corner, each trimmed at 27 C and 3.3 V with the sensor at 0.6 V on
its corner's process and then measured at the corner with the sensor at 0.3, 0.6 and 1.0 V. Before trim is
the code-0000 threshold that the trim found at 27 C, after trim the threshold at the corner.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Corner
     - OUTH before trim
     - OUTH after trim
     - OUTL before trim
     - OUTL after trim
   * - tt
     - 0.267 to 0.279 mV
     - 0.269 to 0.282 mV
     - 0.251 to 0.283 mV
     - 0.269 to 0.278 mV
   * - slow_cold
     - 0.297 to 0.310 mV
     - 0.260 to 0.267 mV
     - 0.280 to 0.312 mV
     - 0.264 to 0.269 mV
   * - fast_hot
     - 0.231 to 0.241 mV
     - 0.287 to 0.299 mV
     - 0.217 to 0.247 mV
     - 0.286 to 0.299 mV

The table below sets the main figures on the four extractions beside those of the CI run of commit a9bd8c5,
where only the amplifier was extracted and the other blocks ran on their schematics with estimated wire
loads. The untrimmed figures are at tt over five draws and three sensor levels, and the LSB is the one that
the tester measured at 27 C on each corner's process.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Amplifier extracted (commit a9bd8c5)
     - Four leaves extracted (section 10)
   * - Untrimmed threshold at tt, OUTH / OUTL
     - 0.260 to 0.287 / 0.262 to 0.280 mV
     - 0.267 to 0.279 / 0.251 to 0.283 mV
   * - Hysteresis at the comparator input
     - 9.2 to 10.8 mV
     - 9.3 to 10.9 mV (9.3 to 11.0 mV on sw_cmp alone, ``signoff/sw_cmp.toml``)
   * - LSB at the sensor, codes +4 and -4 at 27 C
     - 11.5 to 13.0 and 9.2 to 10.8 uV (population, 30 draws)
     - 8.9 to 12.5 uV over all corners and draws
   * - Bias start-up after a 100 us ramp, worst
     - 75.8 us (slow_cold)
     - 76.5 us (slow_cold), 131 us on sw_bias alone with its loads
   * - Supply current, tt / slow_cold / fast_hot
     - 0.825 / 0.684 / 1.054 uA
     - 0.825 / 0.684 / 1.054 uA

The extracted comparator keeps its hysteresis within 0.1 mV and its layout adds no offset of its own
(the centre of its two trips lies within 3 uV of INN at code 0000 on the block alone). The untrimmed
spread at tt moved with the new mismatch draws of the extracted netlists, and the trim takes it with codes of
-4 to +5. The supply current is unchanged to the printed digit, since the extraction adds no current path.

6. Operating modes
==================

6.1 Warm-up mode
----------------

At first power-up C1 and C2 are empty, so AOUT sits at a rail until C1 has charged. With SETTLE high (and EN
high) a switch in sw_amp ties AOUT to CSET, so the amplifier charges C1 directly as a follower, a switch in
sw_window ties CIN to VCTR, so C2 charges through the window's centre, and both outputs are held low. When
SETTLE falls, 145 times whatever is left between VIN and CSET reaches AOUT, so SETTLE must last until C1 has
settled. The host drives SETTLE as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Event
     - SETTLE
     - First valid detection
   * - Power-up with C1 and C2 empty
     - high with EN for 10 s
     - 10.5 s after power-up
   * - EN low for up to 60 s, idle level unchanged
     - not needed
     - 0.5 s after EN rises
   * - EN low for longer, idle level unchanged
     - high for 1 s as EN rises
     - 1.5 s after EN rises
   * - Idle level moved while EN was low
     - high for 10 s as EN rises
     - 10.5 s after EN rises

The times come from the records of section 6.2. The power-up records were rerun at slow_cold and fast_hot on
the circuit with the rppd reference (``make modes-warmup`` on commit 5998a4c, every block on its schematic,
``doc/modes_warmup.csv``): with SETTLE high for 10 s from power-up, every probe from 10.5 s on was caught at
both corners and sensor levels of 0.3 and 1.0 V, no edge followed SETTLE's fall, and C1 came within 0.1 mV of
VIN after 0.07 s (fast_hot, 0.3 V) to 0.50 s (slow_cold, 1.0 V), so 10 s leaves a wide margin. The follower's loop with
C1 on AOUT keeps at least 45 deg of phase margin at every corner (row ``settle_margin``), and a 100 ms SETTLE
pulse from the settled channel raises no edge (row ``settle_quiet``). SETTLE acts only with EN high. While EN
is low, R2 is open at AOUT, so C1 loses no more than the current of row ``c1_hold`` (section 4) and keeps its
charge through a disable of any length. C2 is not held, because CIN, R3 and VCTR float together with the
string off, so a disable of more than 60 s ends with the short SETTLE.

6.2 Records
-----------

The records below come from ``make modes`` with every block on its schematic, on the circuit of commit
1d79ca2 (``doc/modes.csv``), before the rppd reference; the power-up rows were rerun on the rppd circuit at
slow_cold and fast_hot with the same figures (section 6.1). The spare bias leg was tied to VSS afterwards, which moves no current. A probe is a 0.35 mV 1 Hz pulse. The stray time is the last alarm edge
that no probe explains, and detection is the start of the first probe from which every later one is caught,
both counted from the event named. All 49 records ran to their end, and no Newton clamp carried current
in any of them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case (event)
     - Corner
     - Stray alarms
     - Detection from
   * - Power-up with C1 and C2 empty, SETTLE high for 10 s, sensor 0.3 and 1.0 V (power-up)
     - tt, slow_cold, fast_hot
     - none
     - 10.5 s (first probe)
   * - EN low for 1 s and for 60 s, sensor 0.6 V (EN rising)
     - tt, slow_cold, fast_hot
     - none
     - 0.5 s (first probe)
   * - EN low for 300 s, no SETTLE, sensor 0.6 V, five draws (EN rising)
     - tt
     - none
     - 0.5 s (first probe)
   * - EN low for 300 s, no SETTLE, sensor 0.6 V, five draws (EN rising)
     - fast_hot
     - none
     - 6.5 s on four draws (first probe missed); the fifth draw also missed the last probe of the 12 s record
   * - EN low for 900 s, then SETTLE high for 1 s, sensor 0.6 V, five draws (EN rising)
     - fast_hot
     - none
     - 1.5 s (first probe)
   * - Idle level moved from 1.0 to 0.3 V while EN is low, SETTLE high for 10 s (EN rising)
     - tt, slow_cold, fast_hot
     - none
     - 10.5 s (first probe)
   * - Brown-out to 0 V for 1 ms, sensor 0.6 V (supply return)
     - tt, slow_cold, fast_hot
     - none
     - 0.5 s (first probe)
   * - 5 or 20 mV pulse at 1 Hz, sensor 0.3 and 1.0 V (pulse start)
     - tt, slow_cold
     - 0.49 s (own lobes)
     - 11.5 s (first probe)
   * - 5 mV pulse at 0.15 Hz, sensor 0.3 / 1.0 V (pulse start)
     - tt / slow_cold
     - 2.7 and 6.3 s / 2.8 and 6.4 s
     - 17.5 and 17.5 s / 11.5 and 17.5 s
   * - 20 mV pulse at 0.15 Hz, sensor 0.3 / 1.0 V (pulse start)
     - tt / slow_cold
     - 17.3 and 6.6 s / 19.6 and 6.6 s
     - 35.5 and 29.5 s / 35.5 and 23.5 s

The draws of a sampled record keep their own seeds (1 to 5). At tt every draw gave the same figures, so
``signoff sim`` reports the rows that carry the draws as not measured, since a count alone cannot show that
mismatch acted; at fast_hot the draws differ. The warm-ups without SETTLE (``make modes-unsettled``) were not
rerun on this circuit. On the circuit of commit b562d38, before the series switch in R2, they took up to 300 s
after power-up (slow_cold, 1.0 V) and 800 s after an idle move (slow_cold). The EN rising edge after 20 ms
low, the brown-out, the supply dip of 0.3 V for 20 ms and a SETTLE pulse of 100 ms are sign-off rows at every
corner (section 4).

7. Trim procedure
=================

The tester powers the die at 27 C and 3.3 V with the sensor at 0.6 V and waits 200 s for C1 to charge. It
then applies one-cycle 1 Hz test pulses with 30 s of idle before each, because each pulse leaves a tail of
about 0.8 LSB that decays with 7.6 s. For each comparator it estimates the code-0000 threshold from one
pulse (the chain is linear, so the threshold is the pulse amplitude times the CIN level at the output edge
over the first-lobe peak), refines it with a pulse 3% above, and confirms it with pulses a quarter LSB either
side. It measures the LSB at code +4 or -4, computes the code for a threshold of 0.275 mV, checks it with
one more pulse and moves one code if the neighbour lands nearer. The procedure is ``saddle_watch/tester.py``.

The target of 0.275 mV leaves equal ratio margins to 0.22 and 0.35 mV at the corner extremes of the trimmed
threshold (design notes, section 10.3). A code moves the threshold by nUT ln((20 + p)/(20 + n)), where p
trim units of 1/20 of the input device sit beside INP (bits 0 to 2) and n beside INN (bit 3), so the LSB is
about 12 uV at the sensor (1.6 mV at CIN) and the range covers +28% and -31% of the window. A die is binned
as a reject, with its reason, where its computed code leaves -8 to +7 or where its trimmed threshold at 27 C
misses the target by more than one LSB. A Monte Carlo over the independent rhigh and rppd sheet draws and the
mismatch puts the reject rate at 0.03% (design notes, section 10.2).

A die takes 12 or 13 pulses, so the tester time is 572 or 603 s (population runs of section 5, transistors). In simulation each pulse
starts from the DC operating point. The threshold bench runs each die at three sensor levels, and as on a
tester the die is trimmed once: its runs share each comparator's trim, and each run repeats the code-0000
search at 27 C to show that the shared trim is its own die's. ``make trim-sequence`` ran the whole sequence of one die as one
continuous model transient from power-up, with the 200 s warm-up and 30 s idle spans (572 s simulated). It
picked the same codes (OUTH +1, OUTL +1) as the model's per-pulse runs, and no estimate moved by more than
0.019 uV (``doc/trim_sequence.txt``, model, committed with commit a0e4b10). The transistors of the same die
picked OUTH 0 and OUTL +1 (extracted amplifier, same run).

8. Detection across the band (model)
====================================

``make records`` fits the model at each corner from block runs and records, for one-cycle pulses of both
polarities from 0.15 to 0.6 mV at 0.15, 0.3, 1, 3 and 12 Hz and sensor levels of 0.3 and 1.0 V, whether the
comparator of the first lobe caught the pulse and whether either output raised an alarm
(``doc/records.csv``, model, committed with commit 7188746, code 0000, channel options before Newton's
tolerance was tightened). The table gives
the least amplitude caught by the first-lobe comparator. Both sensor levels gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 22 15 15 15 15 18

   * - Corner
     - 0.15 Hz
     - 0.3 Hz
     - 1 Hz
     - 3 Hz
     - 12 Hz
   * - tt
     - 0.375 mV
     - 0.325 mV
     - 0.275 mV
     - 0.275 mV
     - 0.275 mV
   * - slow_cold
     - 0.350 mV
     - 0.300 mV
     - 0.250 mV
     - 0.250 mV
     - 0.250 mV
   * - fast_hot
     - 0.425 mV
     - 0.375 mV
     - 0.325 mV
     - 0.300 mV
     - 0.300 mV

Every 0.35 mV pulse raises an alarm at every corner and frequency, but at 0.15 Hz (tt, fast_hot) and 0.3 Hz
(fast_hot) it does so on its second lobe, through the other comparator, because the high-pass corners of C1
(near 0.05 Hz) and of C2 with R3 (near 0.02 Hz) shrink a slow first lobe. No record raised a false alarm in 195 pulse-free spans. With 20
uV rms of input noise at tt, a 0.35 mV pulse was caught on its first lobe in every one of 20 tries at 0.15, 1
and 12 Hz, and there were no false alarms in 1170 spans.

.. image:: records.png
   :alt: probability of a first-lobe alarm against pulse amplitude

9. Layout
=========

Each leaf is drawn by a klayout.db script of its own under ``layout/``, which places the kit's PCells one at
a time and routes on straight Metal1 to Metal4 tracks. ``make gds`` writes the four GDS files under
``build/gds``. The table gives each leaf's bounding box, as the sign-off of its own configuration measured it
(``<leaf>.area_um2``, CI run of section 10). The macro uses sw_cmp twice, so its leaves hold 52,936 um2.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 35

   * - Leaf
     - Size
     - Area
     - Matching
   * - sw_amp
     - 158.7 x 94.8 um
     - 15,042 um2
     - input pair as a common-centroid quad with dummies, 149 rhigh units with R1's unit at the centre
   * - sw_cmp
     - 174.0 x 77.5 um
     - 13,485 um2
     - input pair and trim units as one array of 1 um fingers, ABBA, every trim weight centred, dummies at
       every row end; the four latch devices as one common-centroid array of 0.5 um fingers
   * - sw_bias
     - 86.4 x 113.0 um
     - 9,763 um2
     - XM1 at the centre of the 3 x 3 array of 20u/4u units; MR in the middle of the five output legs,
       the spare leg at the row's end; 20 rppd strips side by side with a dummy at each end
   * - sw_window
     - 31.3 x 37.1 um
     - 1,161 um2
     - six rhigh units in string order with VCTR at the centre and a dummy at each end; the diode between
       the two string sources
   * - Sum, each leaf once
     -
     - 39,451 um2
     -

sw_amp places its input pair as a common-centroid quad, the mirror and class-AB devices beside it, Cc as
one cap_cmim, and the EN, series and SETTLE switches beside the mirror. sw_cmp places its input array in five
rows of eleven two-finger units, so that turning the array about its centre maps every unit onto one of the
same device, and its latch in 29 rows of three 20 um fingers round a centre dummy. INP and INN leave on its
east edge, which faces the window in the macro, and OUT and the trim bits on its west edge, about 170 um
away. The ready capacitor is one 44 um cap_cmim. sw_window puts VH on its west edge and VL on its east edge,
and runs CIN across the cell on one track. sw_bias brings its four output legs to its north edge and places
the spare leg (XMOE, XMOCE), which LVS drops because every terminal is on VSS, at the end of MR's row.

Every leaf passes the kit's DRC deck as the sign-off runs it with zero errors, matches its schematic in LVS,
and has no part of any N+ area beyond 20 um of a substrate tie in the project's own LU.b measurement
(``make lub``).

.. image:: sw_amp_layout.png
   :alt: sw_amp layout

.. image:: sw_cmp_layout.png
   :alt: sw_cmp layout

.. image:: sw_bias_layout.png
   :alt: sw_bias layout

.. image:: sw_window_layout.png
   :alt: sw_window layout

10. Verification
================

The figures of section 4 come from ``.ci/run`` in a clean clone of commit 4500ff7 with an empty HOME on
2026-12-26. It made the virtual environment under ``build/venv``, ran 346 pytest tests, built the four
leaves' GDS, ran the project's LU.b measurement on each, merged the fingers of the extractions of sw_bias,
sw_window and sw_cmp, compiled the model and the benches' Newton clamp, and ran ``signoff run`` on
``signoff/saddle_watch.toml`` and, beside it, on the configuration of each leaf. Its checks are given below.
A run of the linear-range record (``make linear-range``, later replaced by the one of section 4.1) ran
beside it at the lowest priority.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Tests
     - 346 pytest tests passed
   * - Project's LU.b measurement on the four built leaves
     - 0 N+ parts beyond 20 um of a tie on each
   * - ``signoff/saddle_watch.toml``, rows
     - 25 of 25 items passed in 726 s: every row of the specification and every project row met at every
       corner, the stretch rows too, on the four extracted leaves. Every threshold and model run printed
       ``reruns = 0`` and ``newton_pa = 0``; one threshold run at slow_cold reached a supply step through
       half of it (``split_steps = 1``)
   * - ``signoff/saddle_watch.toml``, planted faults
     - 3 of 3 in 142 s (the Miller capacitor in femtofarads fails ``phase_margin``, R1's tap one unit off
       fails ``closed_loop_gain``, the whole hysteresis in the model fails ``model_agreement``)
   * - ``signoff/sw_amp.toml``, ``sw_bias.toml``, ``sw_cmp.toml``, ``sw_window.toml``
     - SIGNOFF PASS on each: zero DRC errors and an LVS match on every leaf, and each leaf's rows met at
       every corner on its extraction (phase margin, start-up time, hysteresis and the layout's offset,
       both window steps)
   * - Wall time
     - 898 s (15.0 min) on 8 cores; the longest run of each bench is printed by ``make bench-times`` (the
       threshold's 174 s, the model's 135 s, the band's 105 s). The CI run of commit a9bd8c5, with only
       the amplifier extracted, took 1778 s

What was not run in CI, and why:

* The operating modes (section 6), the operating points over the sensor range (``make operating-points``),
  the trim population (section 5), the model's records (section 8) and the continuous trim sequence
  (section 7) are too long for CI. They are make targets whose results are committed, each named with its
  run. The operating points, the population and the power-up records of section 6 ran on the circuit with
  the rppd reference. ``make operating-points`` (commit 323f7f2, schematic with the extracted amplifier)
  converged all 4275 points: 3680 by Newton, 589 by gmin stepping and 6 from the die's point at the
  nearest trim codes (design notes, section 10.4); none fell back to a transient point. It was not rerun
  on the four extracted leaves: a run on commit 1ee81e8 lost slow_cold draw 4 at every sensor level
  (design notes, section 11.4), and the rerun after the fix did not finish here, so
  ``doc/operating_points.csv`` still holds the run of commit 323f7f2. The other mode
  records ran on the circuit of commit 1d79ca2, and the model's records and the trim sequence ran before
  XMhold, the benches' Newton clamps and the rppd reference; they were not rerun. The modes ran every block
  on its schematic, and the population, the records and the trim sequence ran with the channel options of
  their own configurations, which differ from the sign-off's in the solver settings only.
* The wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) are run by the kit's deck that signoff runs,
  as the kit words them. The specification asks for a second measurement in a script of the project's own,
  which was not written; it stays on the pending list.
* The kit's LU.b rule keeps an N+ area that touches the 20 um zone around a tie anywhere, so the project's
  own klayout.db measurement (``layout/lu_b.py``, every part of every N+ area against the nearest substrate
  tie) stands in for it on the built core.
* The input noise is an estimate from .noise, because ngspice's devices are silent in transient. The model
  has no noise sources; its noise case adds noise at the sensor.
* Every channel deck puts a Newton clamp (``benches/newton_clamp.va``) on each node of both comparators. It
  is a simulation aid, not part of the macro: it carries no current from -1 to 4.6 V and none in an
  operating point, and it keeps Newton's iterates bounded at a latch flip, where the kit's PSP models, which
  have no voltage limiting, had thrown them to NaN and stopped transients with "timestep too small"
  (design notes, section 4). Every channel transient prints ``newton_pa``, the largest current that any
  clamp carried at an accepted time point, and it was 0 in every run above. The threshold bench keeps its
  rerun with a shorter step as a counted fallback; it printed 0 in every run above.
