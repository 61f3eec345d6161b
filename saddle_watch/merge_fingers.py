# ----------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extraction as one device
# ----------------------------------------------------------------
"""Merge the parallel MOS fingers of the sign-off's extracted netlist.

Magic writes one device for each finger. Fingers with the same four nets,
model, width and length become one device of ng fingers, with the group's
width and its junction areas and perimeters summed, as the schematic writes
a fingered device. Every other line, the capacitors included, is copied as
it is.

Usage: python3 -m saddle_watch.merge_fingers EXTRACTED MERGED
"""
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def device(line):
    """(drain, gate, source, bulk, model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or "mos" not in fields[5].lower():
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"no name=value in {item!r}: {line.strip()}")
        name, text = item.split("=", 1)
        params[name.lower()] = text
    if not all(name in params for name in ("w", "l", *JUNCTION)):
        raise MergeError(f"w, l or a junction missing: {line.strip()}")
    if "m" in params or "ng" in params:
        raise MergeError(f"already merged: {line.strip()}")
    return (*fields[1:6], params)


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one line."""
    groups, out = {}, []
    for line in lines:
        found = device(line)
        if found is None:
            out.append(("line", line.rstrip("\n")))
            continue
        drain, gate, source, bulk, model, params = found

        # Drain and source are interchangeable, so the pair is put in order
        if source < drain:
            drain, source = source, drain
            params = {SWAPPED.get(name, name): text for name, text in params.items()}
        key = (drain, gate, source, bulk, model,
               tuple(sorted((name, text) for name, text in params.items() if name not in JUNCTION)))
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        groups[key].append({name: value(params[name]) for name in JUNCTION})

    merged, count_groups = [], 0
    for kind, item in out:
        if kind == "line":
            merged.append(item)
            continue
        drain, gate, source, bulk, model, others = item
        fingers = groups[item]
        count = len(fingers)
        count_groups += 1
        name = f"XF{count_groups}"
        junction = " ".join(f"{key}={sum(f[key] for f in fingers):.6g}" for key in JUNCTION)
        rest = " ".join(f"{key}={value(text) * count:.6g}" if key == "w" else f"{key}={text}" for key, text in others)
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {junction} {rest} ng={count}")
    return merged


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m saddle_watch.merge_fingers EXTRACTED MERGED\n")
        return 2
    try:
        with open(argv[1]) as file:
            lines = file.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{argv[1]}: no .subckt")
        merged = merge(lines)
    except (MergeError, OSError) as problem:
        sys.stderr.write(f"merge_fingers: {problem}\n")
        return 1
    with open(argv[2], "w") as file:
        file.write(f"* {argv[2]}, written by saddle_watch/merge_fingers.py from {argv[1]}\n")
        file.write("\n".join(merged) + "\n")
    devices = sum(1 for line in merged if line.startswith("XF"))
    print(f"merge_fingers: {argv[1]} to {devices} merged devices in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
