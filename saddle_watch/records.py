# ----------------------------------------------------------------
# records.py  model records of alarm against pulse amplitude
# ----------------------------------------------------------------
import bisect
import csv
import os
import re
import sys
from pathlib import Path

from saddle_watch import events
from saddle_watch.command import environment, print_figures
from saddle_watch.model_fit import FitError, Fitter, figures, model_card
from saddle_watch.spice_die import FAILURE, TIMESTEP, SpiceDie, SpiceError, header_with_sensor
from saddle_watch.waveform import WaveformError, crossings, read_table, value_at

MODEL_CARD = "model/saddle_watch_model.spice"

# ----------------------------------------------------------------
# Pulse trains
# ----------------------------------------------------------------
FREQUENCIES = (0.15, 0.3, 1, 3, 12)
AMPLITUDES_UV = tuple(range(150, 601, 25))
VALID_MV = 0.35

# The operating point holds AOUT and CSET only to ngspice's voltage
# tolerance (30 uV at a 0.3 V sensor), and the loop restores that error
# times 145 at the first step, then C1 and C2 let it decay. At fast_hot
# with the sensor at 0.3 V this put CIN 1.7 mV off VCTR at 1 s, so the
# first pulse waits 30 s.
FIRST_START_S = 30.0

# Idle from the end of one pulse to the start of the next. A one-cycle
# pulse leaves a tail through C1 (3.3 s) and C2 (7.3 s) that crosses zero
# before it decays, so the idle was set from the tail of a 0.6 mV pulse on
# the linear chain with R1 and R2 20% either side: it leaves the next
# baseline at CIN within 1% of the trip level (2% at most is accepted).
IDLE_S = {0.15: 16, 0.3: 14, 1: 6, 3: 3, 12: 1}
BASELINE_LIMIT_PCT = 2.0

# Step limit a fraction of the pulse period; a stop is run again with less
STEPS_PER_PERIOD = 200
STEP_DIVISORS = (1, 2, 4)

# ----------------------------------------------------------------
# Noise case
# ----------------------------------------------------------------
# The staircase of the band bench (benches/band.inc): 23 uV at 24 Hz is 20 uV rms from
# 0.15 to 12 Hz. Each repeat of the train is its own run with its own
# seed, so no two repeats of one amplitude see the same noise.
NOISE_RMS_UV = 20
NOISE_SOURCE = "trrandom(2 41.67m 0 23u 0)"
NOISE_FREQUENCIES = (0.15, 1, 12)
NOISE_SEEDS = tuple(range(1, 11))

COLUMNS = ("corner", "vsens", "frequency", "amplitude_mv", "polarity", "detected", "alarm", "noise_uv")
POLARITIES = {1: "positive", -1: "negative", 0: "none"}
OUTPUTS = {"high": "v(outh)", "low": "v(outl)"}

DECK = """\
* saddle_watch model record: {frequency:g} Hz one-cycle pulses, {what}
.include {header}
.include {card}
.include {root}/benches/channel.inc
.include {root}/benches/board.inc

{schedule}

.func cycle(t0, f, a) {{a * sin(2 * pi * f * (time - t0)) * u(time - t0) * u(t0 + 1 / f - time)}}

VDD    vdd       0 {{vdd}}
VEN    en_drv    0 {{vdd}}
VSET   settle_drv 0 0
BSENS  emf_clean 0 V = vsens
{terms}
VNOISE emf emf_clean {noise}

.control
save v(vdd) v(cin) v(vctr) v(outh) v(outl) v(emf) v(emf_clean)
{seed}tran {tstep:.6g} {stop:.6g} 0 {step_limit:.6g}
let points = length(time)
let noise = v(emf) - v(emf_clean)
let width = time[1, points - 1] - time[0, points - 2]
let power = noise[0, points - 2] * noise[0, points - 2] * width
let noise_rms_uv = sqrt(mean(power) * (points - 1) / time[points - 1]) * 1e6
let vdd_v = v(vdd)[0]
echo "noise_rms_uv = $&noise_rms_uv"
echo "vdd_v = $&vdd_v"
let base = v(cin) - v(vctr)
set wr_singlescale
set wr_vecnames
wrdata {data} v(outh) v(outl) base
.endc
.end
"""


class RecordError(Exception):
    pass


def label(frequency):
    return f"{frequency:g}".replace(".", "p") + "hz"


def train(frequency, amplitudes_uv=AMPLITUDES_UV):
    """Pulses (start, signed amplitude in V), rising amplitude, positive then negative."""
    pulses, start = [], FIRST_START_S
    for amplitude in amplitudes_uv:
        for sign in (1, -1):
            pulses.append((start, sign * amplitude * 1e-6))
            start += 1 / frequency + IDLE_S[frequency]
    return pulses, start


def deck(frequency, pulses, stop, step_limit, paths, data, what, noise="dc 0", seed=None):
    schedule = "\n".join(f".param p{index}_start = {start:.6g}  p{index}_freq = {frequency:g}  "
                         f"p{index}_amp = {amplitude * 1e3:.4f}m"
                         for index, (start, amplitude) in enumerate(pulses, start=1))
    terms = "\n".join(f"+ + cycle(p{index}_start, p{index}_freq, p{index}_amp)" for index in range(1, len(pulses) + 1))
    return DECK.format(frequency=frequency, what=what, schedule=schedule, terms=terms, noise=noise,
                       seed=f"setseed {seed}\n" if seed is not None else "", tstep=step_limit / 2, stop=stop,
                       step_limit=step_limit, data=data, **paths)


def rises(times, values, vdd):
    return [when for when, sense in crossings(times, values, vdd / 2) if sense > 0]


def judge(times, outputs, vdd, pulses, stop):
    """Detection and alarm of each pulse and alarm of each pulse-free span, in time order.

    A pulse is detected when the comparator of its first lobe rises within
    that lobe, and raises an alarm when either output rises from its start to
    the end of its window (events.Pulse). A span between windows raises an
    alarm when either output rises in it. Returns (start, freq, amp, detected,
    alarm) tuples, with amp 0 for a span.
    """
    edges = {side: rises(times, values, vdd) for side, values in outputs.items()}
    every_edge = sorted(when for found in edges.values() for when in found)
    starts = [pulse.start for pulse in pulses] + [stop]
    results = []
    span_start = times[0]
    for pulse, following in zip(pulses, starts[1:]):
        for side, values in outputs.items():
            if value_at(times, values, pulse.start) > vdd / 2:
                raise RecordError(f"{OUTPUTS[side]} is high at the start of the pulse at {pulse.start:g} s")
        first = "high" if pulse.amp > 0 else "low"
        end = min(pulse.window_end, following)
        detected = any(pulse.start <= when <= pulse.first_lobe_end for when in edges[first])
        alarm = any(pulse.start <= when < end for when in every_edge)
        results.append((pulse.start, pulse.freq, pulse.amp, detected, alarm))
        alarmed = any(span_start <= when < pulse.start for when in every_edge)
        results.append((span_start, pulse.freq, 0.0, False, alarmed))
        span_start = end
    results.append((span_start, pulses[-1].freq, 0.0, False, any(span_start <= when <= stop for when in every_edge)))
    return sorted(results)


def baseline_pct(times, base, pulses, trip_mv):
    """Worst CIN offset from VCTR at a pulse start, in % of the trip level.

    The source sets no breakpoint at a start, so the last sample at or
    before it is taken; an interpolation would reach into the lobe.
    """
    worst = 0.0
    for pulse in pulses:
        index = bisect.bisect_right(times, pulse.start) - 1
        if index < 0:
            raise RecordError(f"the record starts after the pulse at {pulse.start:g} s")
        worst = max(worst, abs(base[index]) * 1e3)
    return worst / trip_mv * 100


def least_detected(rows):
    """Least amplitude from which every pulse of either polarity is detected, or None."""
    outcomes = {}
    for row in rows:
        if row["polarity"] != "none":
            outcomes.setdefault(row["amplitude_mv"], []).append(row["detected"])
    least = None
    for amplitude in sorted(outcomes, reverse=True):
        if not all(outcomes[amplitude]):
            break
        least = amplitude
    return least


def missed(rows, amplitude_mv=VALID_MV, key="detected"):
    return [row for row in rows if row["polarity"] != "none"
            and abs(row["amplitude_mv"] - amplitude_mv) < 1e-9 and not row[key]]


def probability(rows, amplitude_mv):
    """Detection probability at one amplitude, both polarities pooled, or None."""
    chosen = [row["detected"] for row in rows
              if row["polarity"] != "none" and abs(row["amplitude_mv"] - amplitude_mv) < 1e-9]
    return sum(chosen) / len(chosen) if chosen else None


NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD",
         "SIGNOFF_CORNER", "SIGNOFF_VSENS")


class Recorder:
    """Model transients at one corner and sensor level, with the card fitted there."""

    def __init__(self, env, root):
        self.env, self.root = env, root
        self.work = Path(env["SIGNOFF_DIR"])
        self.temp, self.vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
        self.vsens = float(env["SIGNOFF_VSENS"])
        self.transients = self.reruns = 0

    def fit(self):
        header = self.work / "header_records.spice"
        header.write_text(header_with_sensor(Path(self.env["SIGNOFF_HEADER"]).read_text(),
                                             self.temp, self.vdd, self.vsens))

        fit_dir = self.work / "fit"
        fit_dir.mkdir(exist_ok=True)
        parameters, measured = Fitter(str(header), self.env["SIGNOFF_NETLIST"], self.root, fit_dir).fit()
        card = self.work / "model_card.spice"
        card.write_text(model_card((Path(self.root) / MODEL_CARD).read_text(), parameters))
        self.paths = {"header": header, "card": card, "root": self.root}
        self.trip_mv = min(measured["trip_h_mv"], measured["trip_l_mv"])
        return measured

    def transient(self, name, frequency, pulses, stop, what, noise="dc 0", seed=None):
        """One train; returns (table, vdd, noise rms) and the schedule as the deck holds it."""
        step = 1 / frequency / STEPS_PER_PERIOD
        for attempt, divisor in enumerate(STEP_DIVISORS):
            if attempt:
                self.reruns += 1
            text = deck(frequency, pulses, stop, step / divisor, self.paths, f"{name}.dat", what, noise, seed)
            run_name = f"{name}_{attempt}" if attempt else name
            log = SpiceDie.simulate(self.work, run_name, text)
            if not TIMESTEP.search(log):
                break
        self.transients += 1
        failure = FAILURE.search(log)
        if failure:
            raise SpiceError(f"{run_name}: ngspice says {failure.group(0)!r}")
        printed = figures(log, ("noise_rms_uv", "vdd_v"))
        schedule = events.read_schedule(self.work / f"{run_name}.sp")
        return read_table(self.work / f"{name}.dat"), printed["vdd_v"], printed["noise_rms_uv"], schedule

    def rows(self, table, vdd, schedule, stop, noise_uv):
        outputs = {side: table[column] for side, column in OUTPUTS.items()}
        found = []
        for _, freq, amp, detected, alarm in judge(table.time, outputs, vdd, schedule, stop):
            sign = (amp > 0) - (amp < 0)
            found.append({"corner": self.env["SIGNOFF_CORNER"], "vsens": self.vsens, "frequency": freq,
                          "amplitude_mv": round(abs(amp) * 1e3, 6), "polarity": POLARITIES[sign],
                          "detected": int(detected), "alarm": int(alarm), "noise_uv": noise_uv})
        return found

    def clean(self):
        """Every frequency without noise; also returns the worst baseline in % of the trip level."""
        rows, worst = [], 0.0
        for frequency in FREQUENCIES:
            pulses, stop = train(frequency)
            table, vdd, _, schedule = self.transient(f"f{label(frequency)}", frequency, pulses, stop, "no noise")
            worst = max(worst, baseline_pct(table.time, table["base"], schedule, self.trip_mv))
            rows += self.rows(table, vdd, schedule, stop, 0)
        if worst > BASELINE_LIMIT_PCT:
            raise RecordError(f"a pulse starts {worst:.2f}% of the trip level off VCTR, so the channel had not settled")
        return rows, worst

    def noisy(self):
        """Repeats of the trains at NOISE_FREQUENCIES with input noise; also the mean noise rms."""
        rows, measured = [], []
        for frequency in NOISE_FREQUENCIES:
            pulses, stop = train(frequency)
            for seed in NOISE_SEEDS:
                table, vdd, noise_rms, schedule = self.transient(
                    f"noise_f{label(frequency)}_s{seed:02d}", frequency, pulses, stop,
                    f"{NOISE_RMS_UV} uV rms input noise, seed {seed}", NOISE_SOURCE, seed)
                measured.append(noise_rms)
                rows += self.rows(table, vdd, schedule, stop, NOISE_RMS_UV)
        return rows, sum(measured) / len(measured)


def write(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], f"{row['vsens']:g}", f"{row['frequency']:g}", f"{row['amplitude_mv']:.3f}",
                             row["polarity"], row["detected"], row["alarm"], row["noise_uv"]])


def summary(rows, frequencies):
    """Figures to print: least detected amplitude per frequency, 0.35 mV misses, false alarms."""
    found = []
    for frequency in frequencies:
        chosen = [row for row in rows if row["frequency"] == frequency]
        least = least_detected(chosen)
        if least is not None:
            found.append((f"least_{label(frequency)}_mv", least))
        chance = probability(chosen, VALID_MV)
        if chance is not None:
            found.append((f"p035_{label(frequency)}", chance))
    found.append(("missed_035", len(missed(rows))))
    found.append(("unalarmed_035", len(missed(rows, key="alarm"))))
    spans = [row for row in rows if row["polarity"] == "none"]
    found.append(("false_alarms", sum(row["alarm"] for row in spans)))
    found.append(("spans", len(spans)))
    return found


def main(argv):
    noise = argv[1:] == ["noise"]
    if argv[1:] and not noise:
        sys.stderr.write("usage: python3 -m saddle_watch.records [noise]\n")
        return 2
    try:
        recorder = Recorder(environment(NAMES), os.getcwd())
        measured = recorder.fit()
        if noise:
            rows, noise_rms = recorder.noisy()
            found = summary(rows, NOISE_FREQUENCIES) + [("noise_rms_uv", noise_rms)]
        else:
            rows, worst = recorder.clean()
            found = summary(rows, FREQUENCIES) + [("baseline_pct", worst)]
        write(rows, recorder.work / "records.csv")
    except (SpiceError, FitError, RecordError, WaveformError, KeyError, ValueError, OSError) as problem:
        sys.stderr.write(f"records: {problem}\n")
        return 1
    found += [("trip_h_mv", measured["trip_h_mv"]), ("trip_l_mv", measured["trip_l_mv"]),
              ("transients", recorder.transients), ("reruns", recorder.reruns)]
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
