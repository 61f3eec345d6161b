# ----------------------------------------------------------------
# waveform.py  ngspice tables, crossings and plateaus
# ----------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path


class WaveformError(Exception):
    pass


@dataclass
class Table:
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def time(self):
        return self.columns["time"]


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, not time")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    # Rows whose times print alike (edges resolved below the printed
    # digits) keep the last; a time that goes back is a broken table.
    kept = []
    for row in rows:
        if kept and row[0] < kept[-1][0]:
            raise WaveformError(f"{path}: time goes back at {row[0]}")
        if kept and row[0] == kept[-1][0]:
            kept[-1] = row
        else:
            kept.append(row)
    if len(kept) < 2:
        raise WaveformError(f"{path}: fewer than two distinct times")
    return Table({name: [row[i] for row in kept] for i, name in enumerate(names)})


def crossings(times, values, level):
    """Interpolated crossings of level as (time, +1 rising or -1 falling)."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((times[i - 1] + share * (times[i] - times[i - 1]), 1 if after >= 0 else -1))
    return found


def value_at(times, values, when):
    """Linear interpolation of values at time when."""
    if not times[0] <= when <= times[-1]:
        raise WaveformError(f"time {when} outside the record")
    for i in range(1, len(times)):
        if times[i] >= when:
            share = (when - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def last_time_outside(times, values, final, band):
    """Last time at which values lie outside final * (1 +- band)."""
    if final == 0:
        raise WaveformError("final value is zero, so no relative band")
    last = times[0]
    for when, value in zip(times, values):
        if abs(value / final - 1) > band:
            last = when
    return last
