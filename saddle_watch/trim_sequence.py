# ----------------------------------------------------------------
# trim_sequence.py  trim pulses as one continuous model transient
# ----------------------------------------------------------------
import os
import re
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from saddle_watch import tester
from saddle_watch.command import print_figures
from saddle_watch.model_fit import FitError, Fitter, model_card
from saddle_watch.spice_die import (FAILURE, LOBE_PERIODS, PULSE_FREQ, PULSE_START, RECORD_TAIL, STEP_LIMITS,
                                    TIMESTEP, SpiceDie, SpiceError, header_with_sensor, lobe_from_table)
from saddle_watch.waveform import Table, WaveformError, read_table, value_at

MODEL_CARD = "model/saddle_watch_model.spice"

# Continuous schedule. Pulse k starts after the warm-up and k + 1 idle
# spans, so the run lasts exactly the tester's time for the sequence.
POWER_DELAY_S = 10e-6
POWER_EDGE_S = 100e-6
PIN_EDGE_S = 10e-6
CODE_LEAD_S = 10
STEP_LIMIT = STEP_LIMITS[0]

# Replay. Every amplitude after the first of a search is derived from
# earlier lobes, so the tails and the solver's scatter (about 0.02 uV on an
# estimate) move it by up to about 1e-4 of itself, and no two continuous
# runs agree to 1e-6. A changed decision (a refine pulse that fails to trip,
# a quarter-LSB step) moves it by 2e-3 or more, so the replay takes an
# amplitude within 5e-4 as the pulse recorded.
AMPLITUDE_TOLERANCE = 5e-4
SAME_AMPLITUDE = 1e-9
ROUNDS = 3

SENSOR_V = tester.TRIM_VSENS
SHORT = {"high": "hi", "low": "lo"}
PINS = {"high": ("th3", "th2", "th1", "th0"), "low": ("tl3", "tl2", "tl1", "tl0")}
SAVED = ("v(vdd)", "v(cset)", "v(aout)", "v(cin)", "v(vctr)", "v(outh)", "v(outl)")

# Figures of the bench, in the order of the record
FIGURES = {
    "code_hi_pulse":        "OUTH code, model, one transient per pulse",
    "code_lo_pulse":        "OUTL code, model, one transient per pulse",
    "code_hi_continuous":   "OUTH code, model, lobes of the continuous run",
    "code_lo_continuous":   "OUTL code, model, lobes of the continuous run",
    "code_hi_transistor":   "OUTH code, transistors, one transient per pulse",
    "code_lo_transistor":   "OUTL code, transistors, one transient per pulse",
    "codes_agree":          "1 if both model codes are the same in both runs",
    "largest_shift_uv":     "largest change of a threshold estimate (uV)",
    "amplitude_change_ppm": "largest change of an amplitude asked in the replay (ppm)",
    "trips_differ":         "pulses that trip in one run only",
    "pulses":               "pulses in the sequence (model)",
    "transistor_pulses":    "pulses in the sequence (transistors)",
    "rounds":               "continuous runs until the sequence held",
    "model_transients":     "per-pulse transients of the model",
    "simulated_s":          "length of the continuous run (s)",
    "tester_s":             "tester time for the sequence (s)",
    "cset_start_mv":        "CSET at power-up (mV)",
    "c2_start_mv":          "AOUT less CIN at power-up (mV)",
    "cset_warm_v":          "CSET at the first pulse (V)",
}

# The trim pins are not static here, so channel.inc and pins.inc are
# left out and their macro, pin and load lines are written in full.
DECK = """\
* saddle_watch trim sequence, {count} pulses from power-up, round {round}
.include {header}
.include {netlist}

*------------------------------------------------------------
* Macro and output loads
*------------------------------------------------------------
X1 vdd 0 en settle vin cset aout cin vctr th3 th2 th1 th0 tl3 tl2 tl1 tl0 outh outl
+ saddle_watch
XLHP outh_b outh vdd vdd sg13_hv_pmos w=0.6u l=0.45u
XLHN outh_b outh 0   0   sg13_hv_nmos w=0.3u l=0.45u
XLLP outl_b outl vdd vdd sg13_hv_pmos w=0.6u l=0.45u
XLLN outl_b outl 0   0   sg13_hv_nmos w=0.3u l=0.45u
CLH  outh 0 50f
CLL  outl 0 50f

.include {root}/benches/board.inc

*------------------------------------------------------------
* Power-up
*------------------------------------------------------------
* Supply and EN start at 0 V, so the operating point leaves C1 and
* C2 empty. No .ic is given.
VDD  vdd    0 pwl(0 0 {power_on} 0 {power_up} {{vdd}})
VEN  en_drv 0 pwl(0 0 {power_on} 0 {power_up} {{vdd}})
REN  en_drv en 1k
VSET settle_drv 0 0
RSET settle_drv settle 1k

*------------------------------------------------------------
* Trim words through 1 kOhm
*------------------------------------------------------------
{pins}

*------------------------------------------------------------
* Sensor
*------------------------------------------------------------
BSENS emf 0 V = vsens
{sensor}

.control
save {saved}
tran 0.25m {stop} 0 {step_limit}
set wr_singlescale
set wr_vecnames
wrdata {data} {saved}
.endc
.end
"""


class ReplayError(Exception):
    pass


@dataclass(frozen=True)
class Pulse:
    side: str
    amplitude_mv: float
    code: int
    condition: str

    def matches(self, other, tolerance=AMPLITUDE_TOLERANCE):
        return (self.side == other.side and self.code == other.code and self.condition == other.condition
                and abs(self.amplitude_mv - other.amplitude_mv) <= tolerance * abs(other.amplitude_mv))

    def __str__(self):
        return f"{self.side} {self.amplitude_mv:.9g} mV code {self.code} {self.condition}"


class Divergence(ReplayError):
    def __init__(self, step, asked, recorded):
        self.step, self.asked, self.recorded = step, asked, recorded
        if asked is None:
            message = f"the tester stopped after {step} pulses, {recorded} were recorded"
        elif recorded is None:
            message = f"pulse {step + 1} ({asked}) is past the end of the record"
        else:
            message = f"pulse {step + 1}: the tester asks for {asked}, the record holds {recorded}"
        super().__init__(message)


class Recorder:
    """A die that keeps the pulses asked of it and the lobes it gave, in order."""

    def __init__(self, die):
        self.die = die
        self.pulses, self.lobes = [], []

    def pulse(self, side, amplitude_mv, code, condition):
        lobe = self.die.pulse(side, amplitude_mv, code, condition)
        self.pulses.append(Pulse(side, amplitude_mv, code, condition))
        self.lobes.append(lobe)
        return lobe


class ReplayDie:
    """Recorded lobes, given back in order for the pulses recorded."""

    def __init__(self, pulses, lobes):
        if len(pulses) != len(lobes):
            raise ReplayError(f"{len(pulses)} pulses but {len(lobes)} lobes")
        self.pulses, self.lobes = list(pulses), list(lobes)
        self.count = 0
        self.largest_change = 0.0

    def pulse(self, side, amplitude_mv, code, condition):
        asked = Pulse(side, amplitude_mv, code, condition)
        step = self.count
        if step >= len(self.pulses):
            raise Divergence(step, asked, None)
        recorded = self.pulses[step]
        if not asked.matches(recorded):
            raise Divergence(step, asked, recorded)
        self.largest_change = max(self.largest_change, abs(amplitude_mv / recorded.amplitude_mv - 1))
        self.count += 1
        return self.lobes[step]

    def finished(self):
        if self.count < len(self.pulses):
            raise Divergence(self.count, None, len(self.pulses))


class FollowDie:
    """Recorded lobes while the tester keeps to the recorded pulses, then the continuation die's."""

    def __init__(self, pulses, lobes, continuation, tolerance=AMPLITUDE_TOLERANCE):
        if len(pulses) != len(lobes):
            raise ReplayError(f"{len(pulses)} pulses but {len(lobes)} lobes")
        self.pulses, self.lobes = list(pulses), list(lobes)
        self.continuation, self.tolerance = continuation, tolerance
        self.asked = []
        self.left = None

    def pulse(self, side, amplitude_mv, code, condition):
        asked = Pulse(side, amplitude_mv, code, condition)
        step = len(self.asked)
        self.asked.append(asked)
        if self.left is None and step < len(self.pulses) and asked.matches(self.pulses[step], self.tolerance):
            return self.lobes[step]
        if self.left is None:
            self.left = step
        return self.continuation.pulse(side, amplitude_mv, code, condition)

    def finished(self):
        if self.left is None and len(self.asked) < len(self.pulses):
            self.left = len(self.asked)


class PerPulse:
    """Per-pulse runs of one die, each amplitude simulated once."""

    def __init__(self, die):
        self.die = die
        self.done = []
        self.count = 0

    def pulse(self, side, amplitude_mv, code, condition):
        asked = Pulse(side, amplitude_mv, code, condition)
        for pulse, lobe in self.done:
            if asked.matches(pulse, SAME_AMPLITUDE):
                return lobe
        self.count += 1
        lobe = self.die.pulse(side, amplitude_mv, code, condition)
        self.done.append((asked, lobe))
        return lobe


# ----------------------------------------------------------------
# Continuous deck
# ----------------------------------------------------------------
def pulse_starts(count):
    return [tester.WARMUP_S + tester.PULSE_IDLE_S + k * (tester.PULSE_S + tester.PULSE_IDLE_S)
            for k in range(count)]


def stop_time(count):
    return float(tester.tester_seconds(count))


def word_bits(code):
    """Trim word bits 3 to 0, two's complement."""
    if not tester.CODE_MIN <= code <= tester.CODE_MAX:
        raise ReplayError(f"code {code} is outside {tester.CODE_MIN} to {tester.CODE_MAX}")
    word = code + 16 if code < 0 else code
    return [(word >> bit) & 1 for bit in (3, 2, 1, 0)]


def pin_sources(pulses):
    """One PWL source per trim pin. The other side's word stays at zero, as in the per-pulse runs."""
    starts = pulse_starts(len(pulses))
    lines = []
    for side, names in PINS.items():
        for index, name in enumerate(names):
            points, level = ["0 0"], 0
            for pulse, start in zip(pulses, starts):
                wanted = word_bits(pulse.code if pulse.side == side else 0)[index]
                if wanted != level:
                    change = start - CODE_LEAD_S
                    old, new = ("{vdd}" if value else "0" for value in (level, wanted))
                    points += [f"{change:.9g} {old}", f"{change + PIN_EDGE_S:.9g} {new}"]
                    level = wanted
            source = f"V{name.upper()} {name}_drv 0 pwl({' '.join(points)})"
            lines.append(source if len(source) < 100 else wrap(source))
    for names in PINS.values():
        lines += [f"R{name.upper()} {name}_drv {name} 1k" for name in names]
    return "\n".join(lines)


def wrap(line, width=90):
    parts, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            parts.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(parts + [current])


def sensor_terms(pulses):
    """One sine cycle per pulse, positive first lobe for the high side."""
    terms = []
    for pulse, start in zip(pulses, pulse_starts(len(pulses))):
        sign = "+" if pulse.side == "high" else "-"
        stop = start + 1 / PULSE_FREQ
        terms.append(f"+ {sign} {pulse.amplitude_mv * 1e-3:.9e} * sin(2 * pi * {PULSE_FREQ} * (time - {start}))"
                     f" * u(time - {start}) * u({stop} - time)")
    return "\n".join(terms)


def continuous_deck(pulses, header, netlist, root, data, round_number, step_limit=STEP_LIMIT):
    for pulse in pulses:
        if pulse.condition != "trim":
            raise ReplayError(f"a {pulse.condition} pulse has no place in the trim sequence")
    return DECK.format(
        count=len(pulses), round=round_number, header=header, netlist=netlist, root=root,
        power_on=f"{POWER_DELAY_S:.6g}", power_up=f"{POWER_DELAY_S + POWER_EDGE_S:.6g}",
        pins=pin_sources(pulses), sensor=sensor_terms(pulses), saved=" ".join(SAVED),
        stop=f"{stop_time(len(pulses)):.6g}", step_limit=step_limit, data=data)


# ----------------------------------------------------------------
# Lobes from the continuous record
# ----------------------------------------------------------------
def pulse_slice(table, start):
    """The record around one pulse, shifted so that the sine starts at PULSE_START as in a per-pulse run.

    Its first row is interpolated at exactly PULSE_START before the sine, so
    that CIN's level there is the idle level of lobe_from_table."""
    times = table.time
    first, last = start - PULSE_START, start + LOBE_PERIODS / PULSE_FREQ + RECORD_TAIL
    if first < times[0] or last > times[-1]:
        raise WaveformError(f"the record from {times[0]:.4f} to {times[-1]:.4f} s does not hold "
                            f"the pulse at {start:.4f} s")
    low = bisect_right(times, first)
    high = min(bisect_left(times, last) + 1, len(times))
    columns = {"time": [0.0] + [t - first for t in times[low:high]]}
    for name, values in table.columns.items():
        if name != "time":
            columns[name] = [value_at(times[low - 1:low + 1], values[low - 1:low + 1], first)] + list(values[low:high])
    return Table(columns)


def continuous_lobes(table, pulses):
    lobes = []
    for pulse, start in zip(pulses, pulse_starts(len(pulses))):
        try:
            lobes.append(lobe_from_table(pulse_slice(table, start), pulse.side, PULSE_START, PULSE_FREQ))
        except (WaveformError, KeyError) as problem:
            raise ReplayError(f"pulse at {start:.0f} s ({pulse}): {problem}") from None
    return lobes


def estimate_mv(pulse, lobe):
    """The tester's threshold estimate from one tripped pulse."""
    return pulse.amplitude_mv * lobe.trip_mv / lobe.peak_mv


def shifts(pulses, pulse_lobes, run_lobes):
    """Largest change of a tripped pulse's estimate (uV) and the number of trips that differ."""
    largest, differ = 0.0, 0
    for pulse, alone, continuous in zip(pulses, pulse_lobes, run_lobes):
        if alone.tripped != continuous.tripped:
            differ += 1
        elif alone.tripped:
            largest = max(largest, abs(estimate_mv(pulse, continuous) - estimate_mv(pulse, alone)) * 1e3)
    return largest, differ


# ----------------------------------------------------------------
# Bench
# ----------------------------------------------------------------
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    sensor = os.environ.get("SIGNOFF_VSENS")
    if sensor is not None and abs(float(sensor) - SENSOR_V) > 1e-9:
        raise SpiceError(f"sensor at {sensor} V, the trim runs at {SENSOR_V} V")
    return env


def codes(result):
    return {side: trim.code for side, trim in result.sides.items()}


class Continuous:
    """Continuous runs of the model through one header and model card."""

    def __init__(self, header, card, root, workdir):
        self.header, self.card, self.root = header, card, root
        self.work = Path(workdir)
        self.rounds = 0

    def run(self, pulses):
        self.rounds += 1
        name = f"sequence{self.rounds}"
        data = f"{name}.dat"
        for attempt, step_limit in enumerate(STEP_LIMITS):
            deck = continuous_deck(pulses, self.header, self.card, self.root, data, self.rounds, step_limit)
            log = SpiceDie.simulate(self.work, f"{name}_{attempt}" if attempt else name, deck)
            if not TIMESTEP.search(log):
                break
        failure = FAILURE.search(log)
        if failure:
            raise SpiceError(f"{name}: ngspice says {failure.group(0)!r}")
        try:
            table = read_table(self.work / data)
        except WaveformError as problem:
            raise SpiceError(f"{name}: {problem}") from None
        if abs(table.time[-1] - stop_time(len(pulses))) > 1e-3:
            raise SpiceError(f"{name}: the record ends at {table.time[-1]:.3f} s")
        return table, continuous_lobes(table, pulses)


def run(env, root):
    work = Path(env["SIGNOFF_DIR"])
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])

    # Header at the trim condition, with the sensor level
    header = work / "header_trim.spice"
    header.write_text(header_with_sensor(Path(env["SIGNOFF_HEADER"]).read_text(),
                                         tester.TRIM_TEMP_C, tester.TRIM_VDD, SENSOR_V))

    # Model parameters from the blocks
    fit_dir = work / "fit"
    fit_dir.mkdir(exist_ok=True)
    parameters, _ = Fitter(str(header), env["SIGNOFF_NETLIST"], root, fit_dir).fit()
    card = work / "model_card.spice"
    card.write_text(model_card((Path(root) / MODEL_CARD).read_text(), parameters))

    def die(name, netlist, top):
        directory = work / name
        directory.mkdir(exist_ok=True)
        return SpiceDie(header=str(header), netlist=netlist, root=root, workdir=str(directory),
                        corner_temp=temp, corner_vdd=vdd, corner_vsens=SENSOR_V, top=top)

    # Per-pulse trims, model recorded, transistors alongside
    per_pulse = PerPulse(die("model", str(card), ""))
    recorder = Recorder(per_pulse)
    pulse_codes = codes(tester.trim(tester.Counted(recorder)))
    transistors = tester.Counted(die("transistors", env["SIGNOFF_NETLIST"], None))
    transistor_codes = codes(tester.trim(transistors))

    # Continuous runs until the tester asks for the sequence that was run
    continuous = Continuous(str(header), str(card), root, work / "continuous")
    continuous.work.mkdir(exist_ok=True)
    pulses = list(recorder.pulses)
    while True:
        table, run_lobes = continuous.run(pulses)
        try:
            replayed = ReplayDie(pulses, run_lobes)
            continuous_codes = codes(tester.trim(tester.Counted(replayed)))
            replayed.finished()
            break
        except Divergence as divergence:
            if continuous.rounds >= ROUNDS:
                raise ReplayError(f"round {continuous.rounds}: {divergence}") from None
            follower = FollowDie(pulses, run_lobes, per_pulse)
            tester.trim(tester.Counted(follower))
            follower.finished()
            if follower.left is None:
                raise ReplayError(f"round {continuous.rounds}: {divergence}, but not on a second pass")
            sys.stderr.write(f"trim_sequence: round {continuous.rounds}: {divergence}; "
                             f"per-pulse runs from pulse {follower.left + 1}\n")
            pulses = follower.asked

    # Per-pulse lobes at exactly the amplitudes run
    pulse_lobes = [per_pulse.pulse(pulse.side, pulse.amplitude_mv, pulse.code, pulse.condition)
                   for pulse in pulses]
    largest, differ = shifts(pulses, pulse_lobes, run_lobes)
    warm = pulse_starts(len(pulses))[0] - PULSE_START
    found = {"pulse": pulse_codes, "continuous": continuous_codes, "transistor": transistor_codes}
    values = {f"code_{SHORT[side]}_{source}": picked[side] for source, picked in found.items() for side in tester.SIDES}
    values.update(
        codes_agree=int(pulse_codes == continuous_codes),
        largest_shift_uv=largest,
        amplitude_change_ppm=replayed.largest_change * 1e6,
        trips_differ=differ,
        pulses=len(pulses),
        transistor_pulses=transistors.count,
        rounds=continuous.rounds,
        model_transients=per_pulse.count,
        simulated_s=table.time[-1],
        tester_s=tester.tester_seconds(len(pulses)),
        cset_start_mv=table["v(cset)"][0] * 1e3,
        c2_start_mv=(table["v(aout)"][0] - table["v(cin)"][0]) * 1e3,
        cset_warm_v=value_at(table.time, table["v(cset)"], warm),
    )
    return [(name, values[name]) for name in FIGURES]


# ----------------------------------------------------------------
# Record
# ----------------------------------------------------------------
RECORD_HEAD = """\
Generated by make trim-sequence (python3 -m saddle_watch.trim_sequence record) from {log}. Do not edit.

Trim sequence as one transient of the behavioural model from power-up, tt, 27 C, 3.3 V,
sensor at 0.6 V, warm-up {warmup} s, idle {idle} s before each pulse. The replay takes an
amplitude within {tolerance:g} ppm of the one run as the same pulse. The transistor codes come
from one transient per pulse.

"""


def log_figures(text):
    """The bench's figures from its summary line in a signoff sim log, as printed."""
    lines = [line for line in text.splitlines() if line.startswith("trim_sequence ") and ": " in line]
    if len(lines) != 1:
        raise ReplayError(f"{len(lines)} summary lines of trim_sequence in the log, one expected")
    printed = lines[0].split(": ", 1)[1]
    found = dict(item.split("=", 1) for item in printed.split(", ") if "=" in item)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReplayError(f"no {', '.join(missing)} in {printed!r}")
    for name in FIGURES:
        try:
            float(found[name])
        except ValueError:
            raise ReplayError(f"{name} is not a number in {printed!r}") from None
    return {name: found[name] for name in FIGURES}


def record(log, path):
    figures = log_figures(Path(log).read_text())
    width = max(len(name) for name in FIGURES)
    values = max(len(value) for value in figures.values())
    rows = [f"{name:<{width}}  {figures[name]:>{values}}  {about}" for name, about in FIGURES.items()]
    head = RECORD_HEAD.format(log=log, warmup=tester.WARMUP_S, idle=tester.PULSE_IDLE_S,
                              tolerance=AMPLITUDE_TOLERANCE * 1e6)
    Path(path).write_text(head + "\n".join(rows) + "\n")


def main(argv):
    if argv[1:2] == ["record"]:
        if len(argv) != 4:
            sys.stderr.write("usage: python3 -m saddle_watch.trim_sequence record LOG RECORD\n")
            return 2
        try:
            record(argv[2], argv[3])
        except (ReplayError, OSError) as problem:
            sys.stderr.write(f"trim_sequence: {problem}\n")
            return 1
        return 0
    try:
        figures = run(environment(), os.getcwd())
    except (SpiceError, FitError, ReplayError, tester.TrimError, ValueError, OSError) as problem:
        sys.stderr.write(f"trim_sequence: {problem}\n")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
