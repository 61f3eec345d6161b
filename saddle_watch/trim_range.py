# ----------------------------------------------------------------
# trim_range.py  comparator trim range by Monte Carlo
# ----------------------------------------------------------------
import csv
import math
import random
import statistics
import sys
from dataclasses import dataclass
from typing import Optional

# Sheet resistance, one sigma relative to nominal (resistors_stat.lib)
RHIGH_SIGMA = 0.0833
RPPD_SIGMA = 0.033

# Window at CIN for the 0.271 mV threshold
WINDOW_MV = 36.0
STEP_RATIO = 0.86

# Trim law at 27 C
SLOPE_FACTOR = 1.3
THERMAL_VOLTAGE_MV = 25.85
N_UT_MV = SLOPE_FACTOR * THERMAL_VOLTAGE_MV
CODE_MIN = -8
CODE_MAX = 7

# Study
UNIT_DIVISORS = (16, 18, 20, 22, 24, 28, 32)
DRAWS = 1_000_000
SEED = 1

# Mismatch from the trim population
CORNER = "tt"
COLUMNS = ("trim0_hi_mv", "trim0_lo_mv")

ABOVE = "needs a code above +7"
BELOW = "needs a code below -8"
OVER_LSB = "trimmed error over one LSB"


class RangeError(Exception):
    pass


@dataclass
class Pick:
    needed: int
    code: int
    error_mv: float
    lsb_mv: float
    reject: Optional[str] = None


# ----------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------
def code_offset_mv(code, k):
    """Threshold shift at CIN of a code, with trim units of 1/k of the pair."""
    shift = N_UT_MV * math.log((k + abs(code)) / k)
    return shift if code >= 0 else -shift


def step_mv(code, direction, k):
    return abs(code_offset_mv(code + direction, k) - code_offset_mv(code, k))


def pick_code(correction_mv, k):
    """Code nearest in threshold to a correction at CIN, clamped to the code range."""
    exact = math.copysign(k * math.expm1(abs(correction_mv) / N_UT_MV), correction_mv)
    below = math.floor(exact)
    needed = min((below, below + 1), key=lambda code: (abs(code_offset_mv(code, k) - correction_mv), abs(code)))
    code = min(max(needed, CODE_MIN), CODE_MAX)

    error_mv = code_offset_mv(code, k) - correction_mv
    lsb_mv = step_mv(code, -1 if error_mv > 0 else 1, k)

    if needed > CODE_MAX:
        reject = ABOVE
    elif needed < CODE_MIN:
        reject = BELOW
    elif abs(error_mv) > lsb_mv:
        reject = OVER_LSB
    else:
        reject = None
    return Pick(needed, code, error_mv, lsb_mv, reject)


# ----------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------
def untrimmed_error(x_rhigh, x_rppd, mismatch, step_ratio=STEP_RATIO):
    """Relative threshold error of a die before trim."""
    ratio = (1 + x_rhigh) / (1 + x_rppd)
    return step_ratio * (ratio - 1) + mismatch


def reject_rate(k, mismatch_sigma, draws=DRAWS, seed=SEED, rhigh_sigma=RHIGH_SIGMA, rppd_sigma=RPPD_SIGMA,
                step_ratio=STEP_RATIO, window_mv=WINDOW_MV):
    """Fraction of dice rejected at trim. Every k sees the same dice for the same seed."""
    generator = random.Random(seed)
    rejects = 0
    for _ in range(draws):
        x_rhigh = generator.gauss(0.0, rhigh_sigma)
        x_rppd = generator.gauss(0.0, rppd_sigma)
        mismatch = generator.gauss(0.0, mismatch_sigma)
        error = untrimmed_error(x_rhigh, x_rppd, mismatch, step_ratio)
        if pick_code(-error * window_mv, k).reject:
            rejects += 1
    return rejects / draws


# ----------------------------------------------------------------
# Mismatch sigma
# ----------------------------------------------------------------
def mismatch_sigma(path):
    """Larger relative sample deviation of the untrimmed thresholds at tt, with the die count."""
    with open(path, newline="") as file:
        reader = csv.DictReader(line for line in file if not line.startswith("#"))
        missing = [name for name in ("corner", *COLUMNS) if name not in (reader.fieldnames or ())]
        if missing:
            raise RangeError(f"{path}: no column {', '.join(missing)}")
        rows = [row for row in reader if row["corner"] == CORNER]

    if len(rows) < 2:
        raise RangeError(f"{path}: {len(rows)} {CORNER} rows, at least 2 are needed")

    sigmas = []
    for name in COLUMNS:
        try:
            values = [float(row[name]) for row in rows]
        except (TypeError, ValueError):
            raise RangeError(f"{path}: a {CORNER} cell of {name} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RangeError(f"{path}: a {CORNER} cell of {name} is not finite")
        mean = statistics.mean(values)
        if mean <= 0:
            raise RangeError(f"{path}: mean of {name} is not positive")
        sigmas.append(statistics.stdev(values) / mean)
    return max(sigmas), len(rows)


# ----------------------------------------------------------------
# Table
# ----------------------------------------------------------------
def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m saddle_watch.trim_range POPULATION.csv\n")
        return 2
    try:
        sigma, dice = mismatch_sigma(argv[1])
    except (RangeError, OSError) as problem:
        sys.stderr.write(f"trim_range: {problem}\n")
        return 1

    print(f"rhigh sheet sigma    {RHIGH_SIGMA * 100:7.2f} %")
    print(f"rppd sheet sigma     {RPPD_SIGMA * 100:7.2f} %")
    print(f"mismatch sigma       {sigma * 100:7.2f} %   ({dice} {CORNER} dice, {argv[1]})")
    print(f"S/W                  {STEP_RATIO:7.2f}")
    print(f"W                    {WINDOW_MV:7.2f} mV")
    print(f"nUT                  {N_UT_MV:7.3f} mV")
    print(f"codes                {CODE_MIN:+d} to {CODE_MAX:+d}")
    print(f"draws                {DRAWS:7d}   (seed {SEED})")
    print()
    print(f"{'k':>4}  {'LSB0 mV':>8}  {'range + %W':>10}  {'range - %W':>10}  {'reject %':>9}")
    for k in UNIT_DIVISORS:
        lsb = code_offset_mv(1, k)
        up = code_offset_mv(CODE_MAX, k) / WINDOW_MV * 100
        down = -code_offset_mv(CODE_MIN, k) / WINDOW_MV * 100
        rate = reject_rate(k, sigma) * 100
        print(f"{k:>4}  {lsb:8.3f}  {up:10.1f}  {down:10.1f}  {rate:9.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
