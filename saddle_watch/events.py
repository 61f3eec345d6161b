# ----------------------------------------------------------------
# events.py  alarm errors from a pulse record
# ----------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from saddle_watch.waveform import WaveformError, crossings, read_table

# Pulse classes, as input amplitudes in V
VALID_MIN = 0.35e-3
SILENT_MAX = 0.22e-3

CHATTER_S = 1e-3
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


@dataclass
class Pulse:
    start: float
    freq: float
    amp: float

    @property
    def first_lobe_end(self):
        return self.start + 0.5 / self.freq

    @property
    def window_end(self):
        return self.start + 1.5 / self.freq

    @property
    def due(self):
        if abs(self.amp) >= VALID_MIN:
            return "first" if self.freq == 1 else "any"
        if abs(self.amp) <= SILENT_MAX:
            return "none"
        return "free"


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munMUN]?)", text)
    if not match:
        raise WaveformError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def read_schedule(deck):
    """Pulses from the deck's .param lines pN_start, pN_freq and pN_amp."""
    text = Path(deck).read_text()
    fields = {}
    for name, index, key, value in re.findall(r"\b(p(\d+)_(start|freq|amp))\s*=\s*(\S+)", text):
        fields.setdefault(int(index), {})[key] = number(value)
    pulses = []
    for index in sorted(fields):
        entry = fields[index]
        if set(entry) != {"start", "freq", "amp"}:
            raise WaveformError(f"{deck}: pulse {index} lacks {sorted({'start', 'freq', 'amp'} - set(entry))}")
        pulses.append(Pulse(entry["start"], entry["freq"], entry["amp"]))
    if not pulses:
        raise WaveformError(f"{deck}: no pulse schedule")
    return sorted(pulses, key=lambda pulse: pulse.start)


def level_errors(values, vdd, edges):
    """One error for each high or low stretch that misses its rail share."""
    errors = 0
    bounds = [0] + [index for index, _ in edges] + [len(values)]
    for begin, end in zip(bounds, bounds[1:]):
        stretch = values[begin:end]
        if not stretch:
            continue
        if stretch[len(stretch) // 2] > vdd / 2:
            errors += max(stretch) < HIGH_SHARE * vdd
        else:
            errors += min(stretch) > LOW_SHARE * vdd
    return errors


def output_edges(times, values, vdd):
    edges = crossings(times, values, vdd / 2)
    indices = []
    for when, sense in edges:
        index = next(i for i, t in enumerate(times) if t >= when)
        indices.append((index, sense))
    return edges, indices


def count_errors(times, vdd, outputs, pulses):
    """Wrong events in a record: outputs maps 'high' and 'low' to samples."""
    errors = 0
    rises = {}
    for side, values in outputs.items():
        edges, indices = output_edges(times, values, vdd)
        errors += sum(1 for (a, _), (b, _) in zip(edges, edges[1:]) if b - a < CHATTER_S)
        errors += level_errors(values, vdd, indices)
        rises[side] = [when for when, sense in edges if sense > 0]

    starts = [pulse.start for pulse in pulses] + [float("inf")]
    for pulse, next_start in zip(pulses, starts[1:]):
        end = min(pulse.window_end, next_start)
        inside = {side: [t for t in rises[side] if pulse.start <= t < end] for side in rises}
        due = pulse.due
        if due == "first":
            side = "high" if pulse.amp > 0 else "low"
            errors += not any(t <= pulse.first_lobe_end for t in inside[side])
        elif due == "any":
            errors += not (inside["high"] or inside["low"])
        elif due == "none":
            errors += len(inside["high"]) + len(inside["low"])

    # Alarms outside every pulse window
    windows = [(pulse.start, min(pulse.window_end, following)) for pulse, following in zip(pulses, starts[1:])]
    for side in rises:
        errors += sum(1 for t in rises[side] if not any(a <= t < b for a, b in windows))
    return errors


def record_errors(deck, table_path):
    """Alarm errors of one written record against its deck's schedule."""
    pulses = read_schedule(deck)
    table = read_table(table_path)
    outputs = {"high": table["v(outh)"], "low": table["v(outl)"]}
    return count_errors(table.time, table["v(vdd)"][0], outputs, pulses)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m saddle_watch.events DECK TABLE\n")
        return 2
    try:
        errors = record_errors(argv[1], argv[2])
    except (WaveformError, KeyError, OSError) as problem:
        sys.stderr.write(f"events: {problem}\n")
        return 1
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
