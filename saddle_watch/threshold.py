# ----------------------------------------------------------------
# threshold.py  threshold bench: trim at 27 C, test at corner
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

from saddle_watch import tester
from saddle_watch.command import environment, print_figures
from saddle_watch.spice_die import SpiceDie, SpiceError, header_for
from saddle_watch.trim_store import TrimStore, die_key

SHORT = {"high": "hi", "low": "lo"}


NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VSENS")


def ptat(temp_c):
    return (temp_c + 273.15) / (tester.TRIM_TEMP_C + 273.15)


# Files that the pulse and operating-point decks include, and the code that
# writes them and picks the pulses, all of which fix a die's trim
DECK_SOURCES = ("cells/saddle_watch.spice", "benches/channel.inc", "benches/board.inc",
                "benches/newton_channel.inc", "benches/nodesets.inc", "benches/newton_current.inc",
                "benches/newton_current.ngs",
                "saddle_watch/tester.py", "saddle_watch/spice_die.py")


def run(die, corner_is_trim, corner_temp=tester.TRIM_TEMP_C, untrimmed_everywhere=False,
        limit=tester.TRANSIENT_LIMIT, store=None, corner_vsens=None):
    """Trim (or take the die's trim from the store), then the corner figures.
    Returns (name, value) pairs to print."""
    counted = tester.Counted(die, limit)
    if store is None:
        result = tester.trim(counted)
        pulses, shared = counted.count, dict.fromkeys(tester.SIDES, False)
    else:
        result, side_pulses, shared = store.trim(counted)
        pulses = sum(side_pulses.values())
    figures = [("tester_s", tester.tester_seconds(pulses))]
    for side, trim in result.sides.items():
        short = SHORT[side]
        figures += [
            (f"shared_{short}", int(shared[side])),
            (f"trim0_{short}_mv", trim.untrimmed.threshold_mv),
            (f"lsb_{short}_uv", trim.lsb_mv * 1e3),
            (f"code_{short}", trim.code),
            (f"trim_{short}_mv", trim.trimmed_mv),
            (f"reject_{short}", int(bool(trim.reject))),
        ]
        if trim.reject:
            sys.stderr.write(f"threshold: {side} side binned a reject: {trim.reject}\n")

    # Trimmed threshold at the corner. At the trim condition itself the trim's
    # check of its code already gave the estimate, so only its bracket is run.
    at_trim = corner_is_trim and corner_vsens == tester.TRIM_VSENS
    for side, trim in result.sides.items():
        if at_trim:
            found = tester.bracket(counted, side, trim.code, "corner", trim.lsb_mv, trim.trimmed_mv, trim.trimmed_mv)
        else:
            predicted = trim.trimmed_mv * ptat(corner_temp)
            found = tester.search(counted, side, trim.code, "corner", trim.lsb_mv,
                                  tester.NEAR_MARGIN * predicted, refine=False)
        figures.append((f"thr_{SHORT[side]}_mv", found.threshold_mv))

    # Untrimmed threshold, at the typical corner unless asked everywhere. At the
    # trim condition it is the trim's own bracketed code-0000 search.
    if corner_is_trim or untrimmed_everywhere:
        for side, trim in result.sides.items():
            if at_trim:
                untrimmed = trim.untrimmed.threshold_mv
            else:
                predicted = trim.untrimmed.threshold_mv * ptat(corner_temp)
                untrimmed = tester.near(counted, side, 0, "corner", predicted)
            figures.append((f"thr0_{SHORT[side]}_mv", untrimmed))

    # Same die, same draw: the code-0000 estimate again at 27 C
    for side, trim in result.sides.items():
        again = tester.estimate(counted, side, 0, "repeat", tester.FIRST_AMPLITUDE_MV)
        difference = again - trim.untrimmed.coarse_mv
        if abs(difference) > trim.lsb_mv / 4:
            raise tester.TrimError(f"{side}: the repeat at 27 C moved by {difference * 1e3:.2f} uV, "
                                   "so the die did not keep its mismatch draw")
        figures.append((f"redo_{SHORT[side]}_uv", difference * 1e3))

    figures.append(("transients", counted.count))
    figures.append(("operating_points", getattr(die, "operating_points", 0)))
    figures.append(("reruns", getattr(die, "reruns", 0)))
    figures.append(("split_steps", getattr(die, "splits", 0)))
    figures.append(("newton_pa", getattr(die, "newton_pa", 0.0)))
    return figures


def trim_store(env):
    """The store of the die's trims, a hidden folder beside the bench's run folders."""
    header = header_for(Path(env["SIGNOFF_HEADER"]).read_text(), tester.TRIM_TEMP_C, tester.TRIM_VDD,
                        tester.TRIM_VSENS)
    sources = [(Path.cwd() / name).read_text() for name in DECK_SOURCES]
    key = die_key(header, Path(env["SIGNOFF_NETLIST"]).read_text(), sources)
    return TrimStore(Path(env["SIGNOFF_DIR"]).parent / ".trims", key)


def main(untrimmed_everywhere=False, limit=tester.TRANSIENT_LIMIT):
    try:
        env = environment(NAMES)
        temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
        die = SpiceDie(
            header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=os.getcwd(),
            workdir=env["SIGNOFF_DIR"], corner_temp=temp, corner_vdd=vdd,
            corner_vsens=float(env["SIGNOFF_VSENS"]),
        )
        corner_is_trim = temp == tester.TRIM_TEMP_C and vdd == tester.TRIM_VDD
        figures = run(die, corner_is_trim, temp, untrimmed_everywhere, limit, trim_store(env),
                      float(env["SIGNOFF_VSENS"]))
    except (SpiceError, tester.TrimError, ValueError, OSError) as problem:
        sys.stderr.write(f"threshold: {problem}\n")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
