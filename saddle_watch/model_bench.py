# ----------------------------------------------------------------
# model_bench.py  model against transistors on the trimmed threshold
# ----------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from saddle_watch import tester
from saddle_watch.command import environment, print_figures
from saddle_watch.model_fit import FitError, Fitter, model_card
from saddle_watch.spice_die import SpiceDie, SpiceError, header_with_sensor
from saddle_watch.threshold import SHORT, ptat

MODEL_CARD = "model/saddle_watch_model.spice"
MODEL_OPTIONS = "\n.option reltol=1e-6 vntol=1e-8\n"

# The row has no sensor sweep, so both dice run at the tester's level
SENSOR_V = tester.TRIM_VSENS


NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")


def error_pct(model_mv, transistor_mv):
    return abs(model_mv - transistor_mv) / transistor_mv * 100


def corner_threshold(counted, side, code, lsb_mv, predicted_mv):
    return tester.search(counted, side, code, "corner", lsb_mv, tester.NEAR_MARGIN * predicted_mv,
                         refine=False).threshold_mv


# The model's comparator reads a pulse just over threshold late, so its
# one-pulse estimate can miss by more than a quarter LSB. Its threshold is
# found by bisection on whether the first lobe trips, which is the definition.
# The bracket starts at 15 % either side of the transistors' figure and is
# widened (30 %, 60 %) where the model lies outside, so a model far off still
# gives its figure.
BISECT_SPAN = 0.15
BISECT_WIDENINGS = 2
BISECT_STEPS = 7
BISECT_PULSES = 2 * (BISECT_WIDENINGS + 1) + BISECT_STEPS


def bisect_threshold(counted, side, code, predicted_mv):
    span = BISECT_SPAN
    for widening in range(BISECT_WIDENINGS + 1):
        low, high = predicted_mv * (1 - span), predicted_mv * (1 + span)
        trips_low = counted.pulse(side, low, code, "corner").tripped
        trips_high = counted.pulse(side, high, code, "corner").tripped
        if not trips_low and trips_high:
            break
        if widening == BISECT_WIDENINGS:
            where = f"trips at {low:.4f} mV" if trips_low else f"no trip at {high:.4f} mV"
            raise tester.TrimError(f"model {side} code {code}: {where}, outside the widest bracket")
        span *= 2
    for _ in range(BISECT_STEPS):
        middle = (low + high) / 2
        if counted.pulse(side, middle, code, "corner").tripped:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def trim_and_search(die, side, temp):
    """One comparator's trim at 27 C and its trimmed threshold at the corner, on the transistors."""
    counted = tester.Counted(die)
    trim = tester.trim_side(counted, side)
    predicted = trim.trimmed_mv * ptat(temp)
    return trim, corner_threshold(counted, side, trim.code, trim.lsb_mv, predicted), counted.count


def run(env, root):
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    work = Path(env["SIGNOFF_DIR"])

    # The header gets the sensor level that the row does not sweep
    header = work / "header_model.spice"
    header.write_text(header_with_sensor(Path(env["SIGNOFF_HEADER"]).read_text(), temp, vdd, SENSOR_V))

    # The block runs for the model's parameters and each comparator's trim and
    # corner search on the transistors do not depend on each other, so they run
    # side by side, one ngspice process each, which takes the fit's time and
    # one side's off the bench's wall time.
    fit_dir = work / "fit"
    fit_dir.mkdir(exist_ok=True)
    fitter = Fitter(str(header), env["SIGNOFF_NETLIST"], root, fit_dir)
    dies = {}
    for side in tester.SIDES:
        dies[side] = SpiceDie(header=str(header), netlist=env["SIGNOFF_NETLIST"], root=root,
                              workdir=str(work / f"transistors_{side}"), corner_temp=temp, corner_vdd=vdd,
                              corner_vsens=SENSOR_V)
        Path(dies[side].workdir).mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=1 + len(dies)) as pool:
        fitting = pool.submit(fitter.fit)
        sides = {side: pool.submit(trim_and_search, die, side, temp) for side, die in dies.items()}
        parameters, measured = fitting.result()
        found = {side: future.result() for side, future in sides.items()}

    card = work / "model_card.spice"
    # The loop turns CSET's operating-point error into 145 times as much at AOUT,
    # which at reltol 1e-4 moved CIN by 8 mV after time zero at fast_hot, so the
    # model's own runs solve 100 times tighter.
    card.write_text(model_card((Path(root) / MODEL_CARD).read_text(), parameters) + MODEL_OPTIONS)
    model = SpiceDie(header=str(header), netlist=str(card), root=root, workdir=str(work / "model"),
                     corner_temp=temp, corner_vdd=vdd, corner_vsens=SENSOR_V, top="")
    Path(model.workdir).mkdir(exist_ok=True)

    # Model at the transistors' codes; it is never trimmed on its own
    model_counted = tester.Counted(model, 2 * BISECT_PULSES)
    figures = [(name, value) for name, value in sorted(parameters.items())]
    figures += [(f"fit_{name}", value) for name, value in sorted(measured.items())]
    errors = []
    for side, (trim, transistor_mv, _) in found.items():
        short = SHORT[side]
        model_mv = bisect_threshold(model_counted, side, trim.code, transistor_mv)
        errors.append(error_pct(model_mv, transistor_mv))
        figures += [(f"code_{short}", trim.code), (f"transistor_{short}_mv", transistor_mv),
                    (f"model_{short}_mv", model_mv), (f"err_{short}_pct", errors[-1])]
    figures += [("transients", sum(count for _, _, count in found.values())),
                ("model_transients", model_counted.count),
                ("operating_points", sum(die.operating_points for die in dies.values()) + model.operating_points),
                ("reruns", sum(die.reruns for die in dies.values()) + model.reruns),
                ("newton_pa", max(fitter.newton_pa, *(die.newton_pa for die in dies.values()))),
                ("err_pct", max(errors))]
    return figures


def main():
    try:
        figures = run(environment(NAMES), os.getcwd())
    except (SpiceError, FitError, tester.TrimError, ValueError, OSError) as problem:
        sys.stderr.write(f"model: {problem}\n")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
