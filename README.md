<!--
  README.md
  ------------------------------------------------------------
  saddle-watch  trimmed PIR detection channel on IHP SG13G2
  ------------------------------------------------------------
-->

# saddle-watch

saddle-watch is a trimmed passive-infrared detection channel, a hard macro on IHP SG13G2 for a
battery-powered intrusion-sensor chip. It turns pyroelectric sensor pulses of 0.35 mV and above into two
clean alarm bits (OUTH, OUTL) on about a microamp from a 3.0 to 3.6 V supply, over 0 to 70 C. Each of its two
window comparators has a 4-bit offset trim, whose codes a production procedure picks once per die at 27 C.
That procedure is Python product code under `saddle_watch/`.

## 1. Design

The sensor drives the non-inverting input of a Miller OTA (sw_amp) set to a gain of 145 by on-chip rhigh
feedback resistors (R2 = 144 units, R1 = 1 unit of 100 kOhm) and an external C1 to VSS. At DC the amplifier is
a follower, so in steady state the sensor's idle level (0.3 to 1.0 V) reaches AOUT with unity gain. Its second
stage is class AB: the output PMOS is driven from the first-stage output through a translinear loop of
stacked gate-source voltages, so the output sources and sinks far more than its 100 nA idle current. An
external C2 and R3 move the amplified pulse onto VCTR, the centre tap of an rhigh string (sw_window). Two OTA
comparators with about 10 mV of hysteresis (sw_cmp) compare the coupled signal CIN with VH and VL. A
weak-inversion beta multiplier (sw_bias) feeds every block with a 50 nA unit, PTAT over an rppd resistor.
The window step is the unit times an rhigh segment, so it follows UT x R_rhigh/R_rppd and moves by -2.4%
at slow_cold and +2.3% at fast_hot from 27 C (budget bench, schematic, the datasheet's section 5.2), while the hysteresis and the trim step follow UT. Every device is sg13_hv, every
capacitor cap_cmim, and every resistor rhigh except the bias reference (rppd).

```
 sensor 100k        +-------------------- sw_amp ---------------------+
 VIN -------------->|(+) OTA, class-AB second stage, Miller Cc   AOUT |--+-- C2 330n --+-- CIN
                    |(-) INN ==== FB <-- R2 = 144 units --- AOUT      |  |             |
                    |             FB --- R1 = 1 unit --- CSET --------|--+-- C1 33u    |
                    +-------------------------------------------------+     to VSS     R3 22M
 EN --> sw_bias --50 nA--> amplifier, window, comparators                              |
        sw_window   VH  VCTR  VL   (rhigh string, low-impedance centre) <-------------+
        sw_cmp (H)  CIN > VH -> OUTH    trim TH[3:0]
        sw_cmp (L)  CIN < VL -> OUTL    trim TL[3:0]
```

The alarm is OUTH or OUTL. A 1 Hz pulse is caught by the comparator of its first lobe, a 0.15 Hz pulse by its
second lobe. The blocks are hand-written SPICE under `cells/`, one file each, and `cells/saddle_watch.spice`
joins them. After EN rises each comparator holds its output low until 1/32 of its own bias current has
charged a 2.9 pF ready node (1.3 to 3.2 ms in the mode records, schematic), which hides the amplifier's restart. The bias start-up senses a
dead core from PG and restarts it, also after a brown-out with EN high.

While EN is low a small switch (XMhold) ties AOUT to VIN, where the loop keeps it, and a switch in series
with R2 at AOUT (XMr2n) opens, so C1, R1 and R2 float and C1 keeps its charge through a disable of any
length. The warm-up mode SETTLE, with EN high, ties AOUT to CSET (XMst in sw_amp) and CIN to VCTR (XMST in
sw_window) and holds both outputs low, so the amplifier charges C1 directly as a follower and C2 charges
through the window's low-impedance centre. These switches are NMOS alone, because a PMOS half with its gate
at VDD leaked picoamperes into the node it isolates at fast_hot. sw_bias carries a fifth output leg for the
later supply monitor, tied off so that it draws nothing.

Every block is drawn. `layout/sw_amp.py`, `layout/sw_cmp.py`, `layout/sw_bias.py` and `layout/sw_window.py`
each place the kit's PCells one at a time with the matching of the architecture's layout table and write
`build/gds/<leaf>.gds`. The table gives their bounding boxes (each leaf's own sign-off in the CI run named
in section 3). sw_cmp is used twice, so the macro's leaves hold 52,936 um2.

| Leaf | Size | Area |
|---|---|---|
| sw_amp | 158.7 x 94.8 um | 15,042 um2 |
| sw_cmp | 174.0 x 77.5 um | 13,485 um2 |
| sw_bias | 86.4 x 113.0 um | 9,763 um2 |
| sw_window | 31.3 x 37.1 um | 1,161 um2 |
| Sum, each leaf once | | 39,451 um2 |

Every channel bench simulates the four extractions. The sign-off's extraction has one device for each
finger, which made the channel's transients three to four times slower with the drawn comparator, so the
channel's configurations take sw_bias, sw_window and sw_cmp with their parallel fingers merged (`make
merged`), which the sign-off matches to the schematics, and sw_amp as the sign-off extracts it. The top cell
is still a schematic, with estimated wire loads between the blocks.

The behavioural model (`model/saddle_watch.va`, compiled with OpenVAF) holds the amplifier as a two-pole OTA
with R1 and R2, the window, and two comparators written as smooth functions whose hysteresis is an internal
positive-feedback state. The model bench takes its parameters from block runs at each corner and compares it
with the transistors at the codes that the transistors were trimmed to. The datasheet is
`doc/datasheet.rst`.

![sw_amp layout](doc/sw_amp_layout.png)
![sw_cmp layout](doc/sw_cmp_layout.png)
![sw_bias layout](doc/sw_bias_layout.png)
![sw_window layout](doc/sw_window_layout.png)

## 2. Pins

The macro has the pins below. Levels are relative to VSS.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| EN | in | bias enable, high active. Low forces OUTH and OUTL low, holds AOUT at VIN, opens R2 at AOUT and leaves the string floating, so C1 and C2 keep their charge |
| SETTLE | in | warm-up mode, high active, acts only with EN high. Ties AOUT to CSET and CIN to VCTR and holds OUTH and OUTL low |
| VIN | in | sensor, 100 kOhm source, 0.3 to 1.0 V idle |
| CSET | analog | foot of R1, external C1 (33 uF) to VSS |
| AOUT | analog | amplifier output, external C2 (330 nF) |
| CIN | analog | comparator input, far side of C2, external R3 (22 MOhm) to VCTR |
| VCTR | analog | window centre tap |
| TH[3:0], TL[3:0] | in | trim words, two's complement, 0000 adds no offset, a positive code raises the threshold |
| OUTH, OUTL | out | alarm bits, high active, rail to rail |

## 3. Results

Every row of the specification, with its limit, worst figure, corner and source, is in section 4 of
`doc/datasheet.rst`, and the thresholds before and after trim are in its section 5. The figures below come
from `.ci/run` in a clean clone of commit 4500ff7 with an empty HOME (the datasheet's section 10 gives the
run), where every channel row simulates the four extracted leaves. Every row of the specification and every
project row was met at every corner, with every channel transient run to its end, and all five
configurations (the channel and each leaf) gave SIGNOFF PASS. The run took 898 s (15.0 min) on 8 cores.

| Row | Limit | Worst (range) |
|---|---|---|
| Trimmed threshold, OUTH / OUTL, sensor 0.3 to 1.0 V, 5 draws | 0.22 to 0.35 mV | 0.260 to 0.299 / 0.264 to 0.299 mV |
| Project margin rows on the same figures | 0.2464 to 0.308 mV | met at every corner, sensor level and draw |
| Dice binned as a reject by the trim | 0 | 0 |
| Closed-loop gain at 1 Hz | 42.2 to 44.2 dB | 43.196 to 43.208 dB |
| Upper -3 dB corner | 100 Hz or more | 611 Hz |
| Loop phase margin | 60 deg or more | 87.5 deg |
| Follower's margin with SETTLE high | 45 deg or more | 58.0 deg |
| Quiescent current, 3.3 V, 27 C | 3.5 uA at most | 0.825 uA (0.684 uA at slow_cold, 1.054 uA at fast_hot) |
| Input noise, 0.15 to 12 Hz | 20 uV rms at most | 6.02 uV |
| Model against transistors | 10% at most | 2.7% |
| Current that C1 loses while EN is low | 1 pA at most | 0.027 pA |
| sw_bias alone: start-up after a 100 us ramp | 5 ms at most | 131 us |
| sw_cmp alone: hysteresis (stretch) / the layout's offset (project row) | 5 to 15 mV / within 0.4 mV | 9.3 to 11.0 mV / 3 uV |
| sw_window alone: VH - VCTR and VCTR - VL (project row) | 25 to 37.5 mV | 26.9 to 34.6 mV |

The 30-die population of `make population` (transistors with the extracted amplifier; tt and fast_hot on
commit 40c34b4, slow_cold on commit e345423; the datasheet's section 5) lies inside 0.261 to 0.299 mV after
trim at every corner, with codes from -5 to +5 and no reject. The bias reference is rppd, so each die's
trimmed threshold moves from its 27 C figure by -2.2 to -4.3% at slow_cold and +4.9 to +7.4% at fast_hot
(`doc/population.csv`). In the population with the rhigh reference it replaced (`make population` on
commit 7188746, same procedure) the slow_cold and fast_hot means sat 9 to 10% below and 15% above the tt
mean.

## 4. Operating modes

The host drives SETTLE as follows. At power-up it holds SETTLE high with EN for 10 s, and the first 0.35 mV
pulse after that is caught at every corner and sensor level. A disable of up to 60 s needs nothing, and a
longer one ends with 1 s of SETTLE as EN rises. After the sensor's idle level has moved while EN was low,
SETTLE is held for 10 s as at power-up.

The records below come from `make modes` on the circuit of commit 1d79ca2 (every block on its schematic; the
spare bias leg was tied to VSS afterwards, which moves no current), collected in `doc/modes.csv`. The
power-up rows were rerun at slow_cold and fast_hot on the circuit with the rppd reference (`make
modes-warmup`, commit 5998a4c, `doc/modes_warmup.csv`) and gave the same figures. Times count from the event named. A probe is a 0.35 mV 1 Hz pulse.
The stray time is the last alarm edge that no probe explains, and detection is the start of the first probe
from which every later one is caught. All 49 records ran to their end; the datasheet's section 6 gives
every case.

| Case | Corner | Stray alarms | Detection from |
|---|---|---|---|
| Power-up with C1 and C2 empty, SETTLE high for 10 s, sensor 0.3 and 1.0 V | tt, slow_cold, fast_hot | none | 10.5 s (first probe) |
| EN low for 1 s or 60 s, sensor 0.6 V | tt, slow_cold, fast_hot | none | 0.5 s (first probe) |
| EN low for 300 s, no SETTLE, sensor 0.6 V, five draws | tt | none | 0.5 s (first probe) |
| EN low for 300 s, no SETTLE, sensor 0.6 V, five draws | fast_hot | none | 6.5 s on four draws, one draw missed its last probe too |
| EN low for 900 s, then 1 s of SETTLE, sensor 0.6 V, five draws | fast_hot | none | 1.5 s (first probe) |
| Idle level moved from 1.0 to 0.3 V while EN is low, then 10 s of SETTLE | tt, slow_cold, fast_hot | none | 10.5 s (first probe) |
| Brown-out to 0 V for 1 ms, sensor 0.6 V | tt, slow_cold, fast_hot | none | 0.5 s (first probe) |
| 5 or 20 mV pulse at 1 Hz, sensor 0.3 and 1.0 V | tt, slow_cold | 0.49 s (own lobes) | 11.5 s (first probe) |
| 5 mV pulse at 0.15 Hz, sensor 0.3 / 1.0 V | tt, slow_cold | 2.7 to 2.8 s / 6.3 to 6.4 s | 11.5 to 17.5 s / 17.5 s |
| 20 mV pulse at 0.15 Hz, sensor 0.3 / 1.0 V | tt, slow_cold | 17.3 to 19.6 s / 6.6 s | 35.5 s / 23.5 to 29.5 s |

No record showed chatter (edges closer than 1 ms), and no Newton clamp carried current in any of them. With
SETTLE high from power-up, C1 came within 0.1 mV of VIN after 0.07 to 0.50 s, so the 10 s stated leave a wide
margin. After 300 s of EN low at fast_hot, C2 has drifted with the window's leakage, so the probes of the
first seconds are missed, although no edge follows EN; this is why a disable of more than 60 s ends with the
short SETTLE. The warm-ups without SETTLE (`make modes-unsettled`) were not rerun on this circuit. On the
circuit of commit b562d38, before the series switch, they took up to 300 s after power-up and 800 s after an
idle move. The supply dip of 0.3 V for 20 ms, the EN rising edge after 20 ms low and a SETTLE pulse of 100 ms
are project rows of the sign-off.

## 5. Trim procedure

The tester powers the die at 27 C and 3.3 V with the sensor input at 0.6 V, waits 200 s for C1 to charge, and
then applies one-cycle 1 Hz test pulses with at least 30 s of idle time between them, because each pulse leaves
a tail of about 0.8 LSB that decays with a 7.6 s time constant (worked by hand from the board network, not
simulated). For each comparator it finds the code-0000
threshold from one pulse (the chain is linear, so the threshold is the pulse amplitude times the CIN level at
the output edge over the first-lobe peak), refines it with a pulse 3% above, and confirms it with pulses a
quarter LSB either side. It measures the LSB at code +4 or -4, computes the code for a threshold of 0.275 mV,
checks it with one more pulse and moves one code if the neighbour lands nearer. A die whose code would leave
-8 to +7, or whose trimmed threshold at 27 C misses 0.275 mV by more than one LSB, is binned as a reject with
its reason. The codes then hold at every corner. In simulation every pulse starts from the DC operating
point, which stands for the tester's waits, and the threshold bench's three runs of one die (one per sensor
level) share its trim, as a tester trims a die once.

## 6. Running it

The project needs `ngspice` (45, with the kit's OSDI models), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
and `signoff`, the sign-off command of this workplace. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off; `SIGNOFF OPEN` means that everything failing stands in `signoff/pending`. `make setup` puts the
project's Python tools (pytest, the klayout module, psutil) in a virtual environment under `build/venv`, because a
system Python refuses pip installs outside one, and installs Debian's `python3-venv` where it is missing.
The layout scripts run under `$PYTHON_EXE` (the venv's Python unless set), which must have the klayout
module, and `make setup` adds psutil to it, because the kit's PCell library looks for psutil and warns on
every layout run without it.

The channel at the typical corner (a 0.35 mV pulse of each polarity in, the alarm bits out, then the trim and
the thresholds printed):

```
make setup typical
```

All tests, then the sign-off of every configuration under `signoff/`:

```
make setup test
```

`.ci/run` runs the second command and prints `signoff/pending` and its total wall time. It also builds the
four leaves' GDS (`make gds`) and their merged extractions (`make merged`), runs the project's own LU.b
measurement on every leaf (`make lub`, every part of every N+ area within 20 um of a substrate tie) and
prints each bench's longest run and total for every configuration (`make bench-times`).

The records too long for CI are make targets whose results are committed: `make modes` (operating modes,
`doc/modes.csv`), `make modes-warmup` (the power-up SETTLE records alone, `doc/modes_warmup.csv`), `make operating-points` (the threshold bench's operating points at every sensor level from
0.3 to 1.0 V in 0.05 V steps, every corner and five draws, `doc/operating_points.csv`), `make population` (30 dice trimmed at 27 C, thresholds before and after trim at every
corner, `doc/population.csv` and `doc/population.png`), `make records` (the model's detection against
amplitude from 0.15 to 12 Hz, `doc/records.csv` and `doc/records.png`), `make linear-range` (AOUT's linear range against the amplitude of a
growing 2 Hz sine at every corner and sensor level, `doc/linear_range.txt`) and `make trim-sequence` (the trim's
pulse sequence in one continuous model run, `doc/trim_sequence.txt`). The trim unit's size comes from
`python3 -m saddle_watch.trim_range doc/population.csv`, a Monte Carlo of the reject rate over the rhigh and
rppd sheet draws and the population's mismatch (design notes, section 10.2). The model is compiled by `make model`
with `openvaf`, which the sign-off needs too. The same target compiles the benches' Newton clamp
(`benches/newton_clamp.va`), a simulation aid and no part of the macro: the channel decks put it on every
node of both comparators, where it carries no current from -1 to 4.6 V and keeps Newton's iterates bounded
at a latch flip, because the kit's PSP models have no voltage limiting (`doc/design_notes.rst`, section 4).
Every channel transient prints `newton_pa`, the largest current that any clamp carried at an accepted time
point, and project rows hold it under 1 pA.

## 7. Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the four blocks and the top cell |
| `layout/` | layout scripts of the four leaves, their drawing primitives (`kit.py`), the picture script and the LU.b measurement |
| `benches/` | channel testbenches (plain ngspice decks), with `board.inc`, `channel.inc`, the Newton clamp (`newton_clamp.va`, `newton*.inc`) and the measure of its current (`newton_current.ngs`) |
| `benches/blocks/` | block testbenches used while sizing each block, with the crossing corners |
| `benches/modes/`, `benches/operating_points/`, `benches/population/`, `benches/records/`, `benches/trim_sequence/` | configurations of the records too long for CI |
| `model/` | Verilog-A behavioural model and its SPICE wrapper |
| `saddle_watch/` | trim procedure (`tester.py`), its ngspice driver, the threshold, model and record benches, the die's shared trim (`trim_store.py`), the trim range's Monte Carlo (`trim_range.py`), the model's parameter fit, the alarm event count and the merge of an extraction's parallel fingers (`merge_fingers.py`) |
| `signoff/` | sign-off configurations (the channel and each leaf), the locked limits and `pending` |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes and the committed records |
