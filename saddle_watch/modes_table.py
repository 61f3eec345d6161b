# ----------------------------------------------------------------
# modes_table.py  mode figures from signoff sim logs to CSV
# ----------------------------------------------------------------
import csv
import re
import sys
from pathlib import Path

FIGURES = ("quiet_s", "caught_s", "missed", "chatter", "newton_pa")
SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)( mismatch)?: (.+)$")
POST = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
# signoff's line for a run that ngspice stopped, in place of its figures
STOPPED = re.compile(r"^ngspice: .*(timestep too small; time = \S+)", re.IGNORECASE)


class TableError(Exception):
    pass


def values_of(figures, where):
    """The FIGURES of one record as numbers, from its printed name and value pairs."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)} in {figures!r}")
    try:
        return {name: float(figures[name]) for name in FIGURES}
    except ValueError:
        raise TableError(f"{where}: not a number in {figures!r}") from None


def sample_rows(folder, bench, corner, swept):
    """One row a mismatch draw, from the draws' own run folders under folder.

    signoff sim sums the draws of a sampled bench up in one line, so each draw's
    figures are read from its post-command output and its ngspice log.
    """
    stem = "_".join([corner, *(part.replace("=", "_") for part in swept.split())])
    runs = sorted(Path(folder, bench, "spec", bench).glob(f"{stem}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise TableError(f"{bench} {corner} {swept}: no draw folders {stem}_sample_* under {folder}")
    rows = []
    for run in runs:
        where = f"{bench} {run.name}"
        try:
            text = (run / "post.log").read_text() + (run / "run.log").read_text()
        except OSError as problem:
            raise TableError(f"{where}: {problem}") from None
        figures = {name: value for name, value in POST.findall(text) if name in FIGURES}
        sample = run.name.rsplit("_", 1)[1]
        rows.append((bench, corner, f"{swept} sample={sample}".strip(), values_of(figures, where)))
    return rows


def parse(lines, benches, folder=None):
    """Rows of (bench, corner, parameters, figures) from the summary lines of the benches named.

    The draws of a sampled bench are read from their run folders under folder.
    """
    rows = []
    for line in lines:
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) not in benches:
            continue
        bench, corner, swept, sampled, printed = match.groups()
        stopped = STOPPED.match(printed)
        if stopped:
            rows.append((bench, corner, swept.strip(), stopped.group(1).rstrip(",")))
            continue
        if sampled:
            if folder is None:
                raise TableError(f"{bench} {corner}{swept}: mismatch draws and no run folder to read them from")
            rows += sample_rows(folder, bench, corner, swept.strip())
            continue
        figures = dict(item.split("=", 1) for item in printed.split(", ") if "=" in item)
        rows.append((bench, corner, swept.strip(), values_of(figures, f"{bench} {corner}{swept}")))
    for bench in benches:
        if not any(row[0] == bench for row in rows):
            raise TableError(f"no figures for {bench}")
    return rows


def stopped_rows(rows):
    return [row for row in rows if isinstance(row[3], str)]


def main(argv):
    if len(argv) < 4:
        sys.stderr.write("usage: python3 -m saddle_watch.modes_table OUT.csv LOG BENCH [BENCH ...]\n")
        return 2
    out, log, benches = argv[1], argv[2], argv[3:]
    try:
        with open(log) as file:
            rows = parse(file, benches, Path(log).parent)
    except (TableError, OSError) as problem:
        sys.stderr.write(f"modes_table: {problem}\n")
        return 1
    with open(out, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["bench", "corner", "parameters", *FIGURES, "stopped"])
        for bench, corner, swept, values in rows:
            if isinstance(values, str):
                writer.writerow([bench, corner, swept, *([""] * len(FIGURES)), values])
            else:
                writer.writerow([bench, corner, swept, *(f"{values[name]:g}" for name in FIGURES), ""])
    # A stopped record stays in the table as a listed miss, and fails the target
    stopped = stopped_rows(rows)
    for bench, corner, swept, reason in stopped:
        sys.stderr.write(f"modes_table: {bench} {corner} {swept}: {reason}\n")
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
