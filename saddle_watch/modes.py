# ----------------------------------------------------------------
# modes.py  recovery figures of an operating-mode record
# ----------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from saddle_watch.events import CHATTER_S, VALID_MIN, Pulse, number
from saddle_watch.waveform import WaveformError, crossings, read_table

NEVER = -1.0

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


# A braced .param value may be a sum, difference, product or quotient of
# numbers and other parameters, as the mode decks write them.
TOKEN = re.compile(r"\s*(?:([-+]?[0-9.]+(?:e[-+]?\d+)?[munMUN]?)(?![\w.])|([A-Za-z_]\w*)|([-+*/()]))")


def expression(text, lookup):
    """The value of a braced .param expression, parameters looked up by name."""
    parts, position = [], 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise WaveformError(f"cannot read {text!r} at {text[position:]!r}")
        literal, name, operator = match.groups()
        parts.append(repr(number(literal)) if literal else repr(lookup(name)) if name else operator)
        position = match.end()
    try:
        return float(eval(" ".join(parts), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError) as problem:
        raise WaveformError(f"cannot evaluate {text!r}: {problem}") from None


def deck_params(deck, environ=None):
    """Names of the deck's .param lines and a lookup of their values.

    A swept parameter takes signoff's SIGNOFF_<NAME> over the deck's default.
    """
    environ = os.environ if environ is None else environ
    texts = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            texts.update(ASSIGNMENT.findall(line[len(".param"):]))

    def value(name, depth=0):
        swept = environ.get(f"SIGNOFF_{name.upper()}")
        if swept is not None:
            return number(swept)
        if name not in texts or depth > 4:
            raise WaveformError(f"{deck}: no value for {name}")
        text = texts[name]
        braced = re.fullmatch(r"\{(.*)\}", text)
        return expression(braced.group(1), lambda other: value(other, depth + 1)) if braced else number(text)

    return set(texts), value


def probe_train(value, names):
    """Probe pulses of alternating sign: probe_first, probe_every, probe_count, probe_freq, probe_amp."""
    if "probe_first" not in names:
        raise WaveformError("no probe train (probe_first and the rest)")
    first, every, count = value("probe_first"), value("probe_every"), int(value("probe_count"))
    freq, amp = value("probe_freq"), value("probe_amp")
    return [Pulse(first + k * every, freq, amp * (-1) ** k) for k in range(count)]


def caught(pulse, rises):
    """A probe pulse raises its due alarm: first-lobe comparator at 1 Hz, either one otherwise."""
    end = pulse.window_end
    if pulse.due == "first":
        side = "high" if pulse.amp > 0 else "low"
        return any(pulse.start <= t <= pulse.first_lobe_end for t in rises[side])
    return any(pulse.start <= t < end for side in rises for t in rises[side])


def recovery(times, vdd, outputs, pulses, event_s):
    """Figures of a record, with times counted from the event.

    quiet_s   last alarm edge after the event that no probe pulse explains
    caught_s  start of the first probe from which every later probe is caught
    missed    probes after the event that raised no due alarm
    chatter   pairs of edges on one output closer than 1 ms
    """
    rises, chatter = {}, 0
    for side, values in outputs.items():
        edges = crossings(times, values, vdd / 2)
        chatter += sum(1 for (a, _), (b, _) in zip(edges, edges[1:]) if b - a < CHATTER_S)
        rises[side] = [when for when, sense in edges if sense > 0]

    probes = [pulse for pulse in pulses if abs(pulse.amp) >= VALID_MIN and pulse.start >= event_s]
    if not probes:
        raise WaveformError("no probe pulse of 0.35 mV or more after the event")
    if times[-1] < probes[-1].window_end:
        raise WaveformError(f"record ends at {times[-1]:.4f} s, inside the last probe pulse")

    windows = [(pulse.start, pulse.window_end) for pulse in probes]
    stray = [t for side in rises for t in rises[side]
             if t >= event_s and not any(a <= t < b for a, b in windows)]
    quiet = max(stray) - event_s if stray else 0.0

    hits = [caught(pulse, rises) for pulse in probes]
    caught_from = NEVER
    for index in range(len(probes) - 1, -1, -1):
        if not hits[index]:
            break
        caught_from = probes[index].start - event_s

    return {
        "quiet_s": quiet,
        "caught_s": caught_from,
        "missed": hits.count(False),
        "chatter": chatter,
    }


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m saddle_watch.modes DECK TABLE\n")
        return 2
    deck, table_path = argv[1], argv[2]
    try:
        names, value = deck_params(deck)
        pulses = probe_train(value, names)
        event_s = value("t_event")
        table = read_table(table_path)
        outputs = {"high": table["v(outh)"], "low": table["v(outl)"]}
        # The record may start before the supply is up, so its end gives the level
        figures = recovery(table.time, table["v(vdd)"][-1], outputs, pulses, event_s)
    except (WaveformError, KeyError, OSError) as problem:
        sys.stderr.write(f"modes: {problem}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
