# ----------------------------------------------------------------
# operating_points_table.py  operating points from run folders to CSV
# ----------------------------------------------------------------
import csv
import itertools
import re
import sys
from pathlib import Path

from saddle_watch.operating_points import NODES, STEPS

# A restart is a DC point solved from the node voltages of ngspice's transient
# fallback, a neighbour one solved from the die's point at the nearest trim codes
DIRECT = ("newton", "gmin", "source")
RESTARTS = tuple(f"restart_{method}" for method in DIRECT)
NEIGHBOURS = tuple(f"neighbour_{method}" for method in DIRECT)
CONVERGED = DIRECT + RESTARTS + NEIGHBOURS
METHODS = CONVERGED + ("failed", "not_run")
COLUMNS = ("corner", "vsens", "sample", "point", "condition", "th_code", "tl_code", "converged", "method",
           "iterations", "steps", *(f"{node}_v" for node in NODES), "failure")
CORNERS = ("tt", "slow_cold", "fast_hot")

RUN = re.compile(r"^(\w+?)_vsens_([\d.]+)_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
REASON = re.compile(r"^operating_points: (\w+) \((op\d+b?)\): (.+)$")
NOT_RUN = "not run, an earlier point failed"


class TableError(Exception):
    pass


def number(figures, name, where, kind=float):
    try:
        return kind(figures[name])
    except KeyError:
        raise TableError(f"{where}: no {name}") from None
    except ValueError:
        raise TableError(f"{where}: {name} = {figures[name]!r} is not a number") from None


def failed_row(key, step, method, failure):
    corner, vsens, sample = key
    name, condition, th_code, tl_code = step
    return {"corner": corner, "vsens": vsens, "sample": sample, "point": name, "condition": condition,
            "th_code": th_code, "tl_code": tl_code, "converged": 0, "method": method, "failure": failure}


def parse_run(key, log_text):
    """Every point of one run from its command log, failed ones with their reason."""
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    figures = dict(match.groups() for match in map(FIGURE.match, lines) if match)
    reasons = {match.group(1): match.group(3) for match in map(REASON.match, lines) if match}
    where = "{} vsens={} sample {}".format(*key)

    # A run that printed nothing has every point listed as failed
    if not any(f"{step[0]}_converged" in figures for step in STEPS):
        reason = lines[-1] if lines else "no output"
        return [failed_row(key, step, "no_figures", reason) for step in STEPS]

    rows = []
    for step in STEPS:
        name = step[0]
        where_step = f"{where} {name}"
        converged = number(figures, f"{name}_converged", where_step, int)
        method = figures.get(f"{name}_method")
        if converged not in (0, 1) or method not in METHODS or (converged == 1) != (method in CONVERGED):
            raise TableError(f"{where_step}: converged = {converged} with method {method!r}")
        if method == "not_run":
            rows.append(failed_row(key, step, method, NOT_RUN))
            continue
        row = failed_row(key, step, method, "" if converged else reasons.get(name, "no reason printed"))
        row["converged"] = converged
        row["iterations"] = number(figures, f"{name}_iterations", where_step, int)
        row["steps"] = number(figures, f"{name}_steps", where_step, int)
        if converged:
            row.update({f"{node}_v": number(figures, f"{name}_{node}_v", where_step) for node in NODES})
        rows.append(row)
    return rows


def parse(folders):
    """Every run folder (CORNER_vsens_V_sample_N) under the folders given, with a failed
    row for each point of the sweep's grid that has no run folder."""
    runs = {}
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
            key = (match.group(1), float(match.group(2)), int(match.group(3)))
            runs[key] = parse_run(key, log.read_text())
    if not runs:
        raise TableError("no operating point runs in the folders given")

    # Holes in the grid of corners, levels and samples
    corners, levels, samples = (sorted({key[index] for key in runs}) for index in range(3))
    for key in itertools.product(corners, levels, samples):
        if key not in runs:
            runs[key] = [failed_row(key, step, "no_run", "no run folder") for step in STEPS]

    order = {corner: index for index, corner in enumerate(CORNERS)}
    keys = sorted(runs, key=lambda key: (order.get(key[0], len(order)), key[0], key[1], key[2]))
    return [row for key in keys for row in runs[key]]


def failures(rows):
    return [row for row in rows if not row["converged"]]


def summary(rows):
    """Yield text: converged and failed points per corner, then every failure."""
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner]
        methods = {method: sum(1 for row in mine if row["method"] == method) for method in METHODS}
        converged = sum(methods[method] for method in CONVERGED)
        failed = len(failures(mine)) - methods["not_run"]
        restarts = sum(methods[method] for method in RESTARTS)
        neighbours = sum(methods[method] for method in NEIGHBOURS)
        yield (f"{corner}: {converged} converged, {failed} failed, {methods['not_run']} not run of {len(mine)} "
               f"(newton {methods['newton']}, gmin {methods['gmin']}, source {methods['source']}, "
               f"from a nearer code's point {neighbours}, restarted from a transient point {restarts})")
    for row in failures(rows):
        yield (f"failed: {row['corner']} vsens={row['vsens']:g} sample {row['sample']} {row['point']}: "
               f"{row['failure']}")


def write(rows, out):
    with open(out, "w", newline="") as file:
        file.write("# generated by make operating-points (saddle_watch/operating_points_table.py)\n")
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for row in rows:
            values = []
            for column in COLUMNS:
                value = row.get(column, "")
                values.append(f"{value:.6g}" if isinstance(value, float) else value)
            writer.writerow(values)


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: python3 -m saddle_watch.operating_points_table OUT.csv RUN_FOLDER [RUN_FOLDER ...]\n")
        return 2
    out, folders = argv[1], argv[2:]
    try:
        rows = parse(folders)
    except (TableError, OSError) as problem:
        sys.stderr.write(f"operating_points_table: {problem}\n")
        return 1
    write(rows, out)
    for line in summary(rows):
        print(line)

    # Every failure is in the table, and fails the target
    return 1 if failures(rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
