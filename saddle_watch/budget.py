# ----------------------------------------------------------------
# budget.py  threshold budget terms from trim point to corner
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

from saddle_watch import tester
from saddle_watch.command import environment, print_figures
from saddle_watch.model_fit import HYSTERESIS, OPERATING_POINT, RAMP, FitError, Fitter
from saddle_watch.spice_die import SpiceError, header_with_sensor

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
STEP = ("step_h_mv", "step_l_mv")
RAMP_TRIPS = ("hi_rise_mv", "hi_fall_mv", "lo_rise_mv", "lo_fall_mv")


def window(step, ramp):
    """Mean string step, full hysteresis and DC trip level of both comparators, in mV at CIN."""
    hysteresis = (ramp["hi_rise_mv"] - ramp["hi_fall_mv"] + ramp["lo_fall_mv"] - ramp["lo_rise_mv"]) / 2
    if hysteresis <= 0:
        raise FitError(f"hysteresis of {hysteresis:.3f} mV, so a trip edge was swapped")
    return {
        "step_mv": (step["step_h_mv"] + step["step_l_mv"]) / 2,
        "hysteresis_mv": hysteresis,
        "trip_mv": (ramp["hi_rise_mv"] - ramp["lo_rise_mv"]) / 2,
    }


def terms(trim, corner):
    """Moves of the string step and of half the hysteresis, and the whole trip's, in % of the trim point's trip."""
    scale = 100 / trim["trip_mv"]
    return {
        "string_step_pct": (corner["step_mv"] - trim["step_mv"]) * scale,
        "half_hysteresis_pct": (corner["hysteresis_mv"] - trim["hysteresis_mv"]) / 2 * scale,
        "dc_trip_pct": (corner["trip_mv"] - trim["trip_mv"]) * scale,
    }


def measure(env, root, name, temp, vdd):
    """Window and comparator runs at one condition, with the code at 0000."""
    work = Path(env["SIGNOFF_DIR"]) / name
    work.mkdir(exist_ok=True)
    header = work / "header.spice"
    header.write_text(header_with_sensor(Path(env["SIGNOFF_HEADER"]).read_text(), temp, vdd, tester.TRIM_VSENS))
    fitter = Fitter(str(header), env["SIGNOFF_NETLIST"], root, work)
    step = fitter.run(fitter.comparator_deck("operating point", 0, "0", OPERATING_POINT), STEP)
    ramp = fitter.run(fitter.comparator_deck("ramp", 0, RAMP, HYSTERESIS), RAMP_TRIPS)
    return window(step, ramp), fitter.newton_pa


def main():
    try:
        env = environment(NAMES)
        root = os.getcwd()
        trim, trim_pa = measure(env, root, "trim", tester.TRIM_TEMP_C, tester.TRIM_VDD)
        corner, corner_pa = measure(env, root, "corner", float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]))
    except (FitError, SpiceError, ValueError, OSError) as problem:
        sys.stderr.write(f"budget: {problem}\n")
        return 1
    figures = [(f"trim_{name}", value) for name, value in trim.items()]
    figures += [(f"corner_{name}", value) for name, value in corner.items()]
    figures += list(terms(trim, corner).items())
    figures.append(("newton_pa", max(trim_pa, corner_pa)))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
