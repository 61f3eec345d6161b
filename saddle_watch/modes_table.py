# ----------------------------------------------------------------
# modes_table.py  mode figures from signoff sim logs to CSV
# ----------------------------------------------------------------
import csv
import re
import sys

FIGURES = ("quiet_s", "caught_s", "missed", "chatter")
SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.+)$")
# signoff's line for a run that ngspice stopped, in place of its figures
STOPPED = re.compile(r"^ngspice: .*(timestep too small; time = \S+)", re.IGNORECASE)


class TableError(Exception):
    pass


def parse(lines, benches):
    """Rows of (bench, corner, parameters, figures) from the summary lines of the benches named."""
    rows = []
    for line in lines:
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) not in benches:
            continue
        bench, corner, swept, printed = match.groups()
        stopped = STOPPED.match(printed)
        if stopped:
            rows.append((bench, corner, swept.strip(), stopped.group(1).rstrip(",")))
            continue
        figures = dict(item.split("=", 1) for item in printed.split(", ") if "=" in item)
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise TableError(f"{bench} {corner}{swept}: no {', '.join(missing)} in {printed!r}")
        try:
            values = {name: float(figures[name]) for name in FIGURES}
        except ValueError:
            raise TableError(f"{bench} {corner}{swept}: not a number in {printed!r}") from None
        rows.append((bench, corner, swept.strip(), values))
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
            rows = parse(file, benches)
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
