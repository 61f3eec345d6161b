# ----------------------------------------------------------------
# operating_points.py  threshold bench's operating points, one die
# ----------------------------------------------------------------
import os
import sys

from saddle_watch.command import environment, print_figures
from saddle_watch.spice_die import SpiceDie, SpiceError
from saddle_watch.threshold import NAMES

# Points in the threshold bench's order, each starting from the one before:
# code 0000 at the trim condition and at the corner, then three dice's trim
# steps (probe code, trimmed code), the corner at the trimmed codes, and the
# repeat at 27 C. The codes sit at both ends of the range, and -1 moves all
# four trim bits of both comparators at the corner.
STEPS = (
    ("trim",         "trim",    0,  0),
    ("corner",       "corner",  0,  0),
    ("trim_hi_p4",   "trim",    4,  0),
    ("trim_hi_p7",   "trim",    7,  0),
    ("trim_lo_m4",   "trim",    0, -4),
    ("trim_lo_m8",   "trim",    0, -8),
    ("corner_hi_p7", "corner",  7,  0),
    ("corner_lo_m8", "corner",  0, -8),
    ("trim_hi_m4",   "trim",   -4,  0),
    ("trim_hi_m8",   "trim",   -8,  0),
    ("trim_lo_p4",   "trim",    0,  4),
    ("trim_lo_p7",   "trim",    0,  7),
    ("corner_hi_m8", "corner", -8,  0),
    ("corner_lo_p7", "corner",  0,  7),
    ("trim_hi_m1",   "trim",   -1,  0),
    ("trim_lo_m1",   "trim",    0, -1),
    ("corner_hi_m1", "corner", -1,  0),
    ("corner_lo_m1", "corner",  0, -1),
    ("repeat",       "repeat",  0,  0),
)

# Node voltages printed for each point. The trim condition is the same at
# every sensor level of a corner, so its AOUT shows that a die keeps its draw.
NODES = ("aout", "cset", "cin", "vctr", "outh", "outl")


def voltages(point):
    """Node voltages of a converged point, from its nodeset file."""
    values = {}
    for line in point.nodesets.read_text().splitlines():
        name, _, value = line.removeprefix(".nodeset v(").partition(")=")
        values[name] = float(value)
    return values


def run(die):
    """Every point of STEPS; after a failure, as in the threshold bench, the rest are not run."""
    figures, failed = [], 0
    for name, condition, th_code, tl_code in STEPS:
        if failed:
            figures += [(f"{name}_converged", 0), (f"{name}_method", "not_run")]
            failed += 1
            continue
        point = die.solve(condition, th_code, tl_code)
        iterations = point.iterations if point.iterations is not None else -1
        figures += [(f"{name}_converged", int(point.converged)), (f"{name}_method", point.method),
                    (f"{name}_iterations", iterations), (f"{name}_steps", point.steps)]
        if not point.converged:
            sys.stderr.write(f"operating_points: {name} ({point.name}): {point.failure}\n")
            failed += 1
            continue
        values = voltages(point)
        figures += [(f"{name}_{node}_v", values[node]) for node in NODES]
    figures += [("operating_points", die.operating_points), ("failed", failed)]
    return figures, failed


def main():
    try:
        env = environment(NAMES)
        die = SpiceDie(
            header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=os.getcwd(),
            workdir=env["SIGNOFF_DIR"], corner_temp=float(env["SIGNOFF_TEMP"]),
            corner_vdd=float(env["SIGNOFF_VDD"]), corner_vsens=float(env["SIGNOFF_VSENS"]),
        )
        figures, failed = run(die)
    except (SpiceError, ValueError, OSError) as problem:
        sys.stderr.write(f"operating_points: {problem}\n")
        return 1

    # A failed point still prints every figure, then fails the run
    print_figures(figures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
