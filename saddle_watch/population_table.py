# ----------------------------------------------------------------
# population_table.py  trim population from sim logs to CSV
# ----------------------------------------------------------------
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Specification limits, and the project's margin limits 12% inside them
# (rows threshold_margin_high and threshold_margin_low)
LOW_MV = 0.22
HIGH_MV = 0.35
MARGIN_LOW_MV = 0.2464
MARGIN_HIGH_MV = 0.308
LIMITS = (LOW_MV, HIGH_MV, MARGIN_LOW_MV, MARGIN_HIGH_MV)

CORNERS = ("tt", "slow_cold", "fast_hot")
LARGEST_CODE_CORNER = "fast_hot"
SIDES = ("hi", "lo")
SIDE_NAMES = {"high": "hi", "low": "lo"}
FIGURES = tuple(f"{name}_{side}{unit}" for side in SIDES
                for name, unit in (("trim0", "_mv"), ("lsb", "_uv"), ("code", ""), ("trim", "_mv"),
                                   ("reject", ""), ("thr0", "_mv"), ("thr", "_mv")))
RUN = re.compile(r"^(\w+?)_vsens_[\d.]+_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
REJECT = re.compile(r"^threshold: (high|low) side binned a reject: (.+)$")


class TableError(Exception):
    pass


@dataclass
class Range:
    """Trimmed thresholds of one corner over the measured dice and both sides."""

    corner: str
    lowest_mv: float
    lowest_sample: int
    highest_mv: float
    highest_sample: int
    low_pct: float
    high_pct: float
    margin_low_pct: float
    margin_high_pct: float


# ----------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------
def reject_reasons(lines):
    """The reject lines of a log by side, each as 'high side: REASON'."""
    reasons = {}
    for line in lines:
        match = REJECT.match(line.strip())
        if match:
            reasons.setdefault(match.group(1), []).append(match.group(2).strip())
    return {SIDE_NAMES[side]: f"{side} side: {', '.join(dict.fromkeys(found))}" for side, found in reasons.items()}


def parse_run(corner, sample, log_text):
    """One corner and die from its command log; a run that gave no figures is kept with its reason."""
    lines = log_text.splitlines()
    reasons = reject_reasons(lines)
    row = {"corner": corner, "sample": sample, "miss": "",
           "reject": "; ".join(reasons[side] for side in SIDES if side in reasons)}
    figures = dict(match.groups() for match in map(FIGURE.match, lines) if match)
    if not any(name in figures for name in FIGURES):
        lines = [line.strip() for line in lines if line.strip()]
        row["miss"] = lines[-1] if lines else "no output"
        return row
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{corner} sample {sample}: no {', '.join(missing)}")
    try:
        row.update({name: float(figures[name]) for name in FIGURES})
    except ValueError:
        raise TableError(f"{corner} sample {sample}: a figure is not a number") from None

    # Flags and reason lines must agree
    for side in SIDES:
        name = f"reject_{side}"
        if row[name] not in (0, 1):
            raise TableError(f"{corner} sample {sample}: {name} is {figures[name]}, not 0 or 1")
        row[name] = int(row[name])
        if row[name] != (side in reasons):
            found = "a reason" if side in reasons else "no reason"
            raise TableError(f"{corner} sample {sample}: {name} is {row[name]} and the log gives {found}")
    return row


def parse(folders):
    """Every run folder (CORNER_vsens_V_sample_N) under the folders given."""
    rows = []
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise TableError(f"{folder}: no such folder")
        for run in sorted(folder.iterdir()):
            match = RUN.match(run.name)
            if not match:
                continue
            log = run / "command.log"
            if not log.is_file():
                raise TableError(f"{run}: no command.log")
            rows.append(parse_run(match.group(1), int(match.group(2)), log.read_text()))
    if not rows:
        raise TableError("no population runs in the folders given")
    return sorted(rows, key=lambda row: (row["sample"], row["corner"]))


# ----------------------------------------------------------------
# Dice
# ----------------------------------------------------------------
def inside(value, low=LOW_MV, high=HIGH_MV):
    return low <= value <= high


def dice(rows, low=LOW_MV, high=HIGH_MV):
    """Per die: whether every corner and side lies inside, before and after trim (None for a miss)."""
    result = {}
    for row in rows:
        before, after = result.get(row["sample"], (True, True))
        if row["miss"] or before is None:
            result[row["sample"]] = (None, None)
            continue
        before = before and all(inside(row[f"thr0_{side}_mv"], low, high) for side in SIDES)
        after = after and all(inside(row[f"thr_{side}_mv"], low, high) for side in SIDES)
        result[row["sample"]] = (before, after)
    return result


def measured(rows):
    """Rows of the dice that gave figures at every corner."""
    misses = {row["sample"] for row in rows if row["miss"]}
    return [row for row in rows if row["sample"] not in misses]


def corner_order(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def rejects(rows):
    """Per rejected die, in sample order: its reasons with their corners."""
    reasons = {}
    for row in sorted(rows, key=lambda row: (row["sample"], corner_order(row["corner"]))):
        if row["reject"]:
            reasons.setdefault(row["sample"], []).append(f"{row['corner']} {row['reject']}")
    return {sample: "; ".join(found) for sample, found in reasons.items()}


def margin_pct(value_mv, limit_mv, above):
    """Margin to a limit in percent of it, negative outside."""
    margin = value_mv - limit_mv if above else limit_mv - value_mv
    return 100 * margin / limit_mv


def trimmed_ranges(rows):
    """Per corner: lowest and highest trimmed threshold with their margins. Ties name the lower sample."""
    points = {}
    for row in measured(rows):
        for side in SIDES:
            points.setdefault(row["corner"], []).append((row[f"thr_{side}_mv"], row["sample"]))
    ranges = {}
    for corner in sorted(points, key=corner_order):
        lowest, lowest_sample = min(points[corner])
        highest, highest_sample = min(points[corner], key=lambda point: (-point[0], point[1]))
        ranges[corner] = Range(
            corner, lowest, lowest_sample, highest, highest_sample,
            margin_pct(lowest, LOW_MV, True), margin_pct(highest, HIGH_MV, False),
            margin_pct(lowest, MARGIN_LOW_MV, True), margin_pct(highest, MARGIN_HIGH_MV, False),
        )
    return ranges


def codes_used(rows):
    """Per corner: lowest and highest code over the measured dice and both sides."""
    codes = {}
    for row in measured(rows):
        codes.setdefault(row["corner"], []).extend(int(row[f"code_{side}"]) for side in SIDES)
    return {corner: (min(codes[corner]), max(codes[corner])) for corner in sorted(codes, key=corner_order)}


def largest_code(rows, corner=LARGEST_CODE_CORNER):
    """(sample, side, code, trimmed threshold) of the largest code magnitude at a corner, or None."""
    candidates = [(row["sample"], side, int(row[f"code_{side}"]), row[f"thr_{side}_mv"])
                  for row in measured(rows) if row["corner"] == corner for side in SIDES]
    if not candidates:
        return None
    return min(candidates, key=lambda item: (-abs(item[2]), item[0], SIDES.index(item[1])))


# ----------------------------------------------------------------
# Summary and table
# ----------------------------------------------------------------
def samples(numbers):
    return f"sample {', '.join(map(str, numbers))}"


def summary(rows):
    """Text: dice inside the limits, rejects, margins per corner and the largest code."""
    per_die = dice(rows)
    measured_dice = [state for state in per_die.values() if state[0] is not None]
    misses = sorted(sample for sample, state in per_die.items() if state[0] is None)
    before = sum(1 for state in measured_dice if state[0])
    after = sum(1 for state in measured_dice if state[1])
    text = (f"dice {len(per_die)}, measured {len(measured_dice)}, inside {LOW_MV} to {HIGH_MV} mV at every corner: "
            f"{before} untrimmed, {after} trimmed")
    outside = sorted(sample for sample, state in per_die.items() if state[0] is not None and not state[1])
    if outside:
        text += f"; trimmed outside: {samples(outside)}"
    if misses:
        text += f"; no figures (listed misses): {samples(misses)}"
    lines = [text]

    # Rejects
    rejected = rejects(rows)
    lines.append(f"rejected dice: {len(rejected)}")
    lines += [f"  sample {sample}: {reasons}" for sample, reasons in rejected.items()]

    # Margin limits
    inner = dice(rows, MARGIN_LOW_MV, MARGIN_HIGH_MV)
    beyond = sorted(sample for sample, state in inner.items() if state[1] is False)
    line = f"dice trimmed outside {MARGIN_LOW_MV} to {MARGIN_HIGH_MV} mV at some corner: {len(beyond)}"
    lines.append(line + (f", {samples(beyond)}" if beyond else ""))

    # Trimmed range and codes per corner
    codes = codes_used(rows)
    lines.append("trimmed threshold per corner (mV), margin in % of each limit, codes used:")
    heads = ("corner", "lowest", "sample", "highest", "sample", *(f"to {limit}" for limit in LIMITS), "codes")
    lines.append(f"  {heads[0]:<10}" + "".join(f"{head:>11}" for head in heads[1:]))
    for corner, span in trimmed_ranges(rows).items():
        lowest_code, highest_code = codes[corner]
        cells = (f"{span.lowest_mv:.4f}", span.lowest_sample, f"{span.highest_mv:.4f}", span.highest_sample,
                 *(f"{pct:+.1f}" for pct in (span.low_pct, span.high_pct, span.margin_low_pct, span.margin_high_pct)),
                 f"{lowest_code:+d} to {highest_code:+d}")
        lines.append(f"  {corner:<10}" + "".join(f"{cell:>11}" for cell in cells))

    # Largest code
    largest = largest_code(rows)
    if largest is None:
        lines.append(f"largest code at {LARGEST_CODE_CORNER}: no measured die")
    else:
        sample, side, code, threshold = largest
        lines.append(f"largest code at {LARGEST_CODE_CORNER}: sample {sample}, code_{side} {code:+d}, "
                     f"trimmed threshold {threshold:.4f} mV")
    return "\n".join(lines)


def write(rows, out):
    with open(out, "w", newline="") as file:
        file.write("# generated by make population (saddle_watch/population_table.py)\n")
        writer = csv.writer(file)
        writer.writerow(["sample", "corner", *FIGURES, "reject", "miss"])
        for row in rows:
            values = [f"{row[name]:g}" if name in row else "" for name in FIGURES]
            writer.writerow([row["sample"], row["corner"], *values, row["reject"], row["miss"]])


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: python3 -m saddle_watch.population_table OUT.csv RUN_FOLDER [RUN_FOLDER ...]\n")
        return 2
    out, folders = argv[1], argv[2:]
    try:
        rows = parse(folders)
    except (TableError, OSError) as problem:
        sys.stderr.write(f"population_table: {problem}\n")
        return 1
    write(rows, out)
    print(summary(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
