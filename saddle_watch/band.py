# ----------------------------------------------------------------
# band.py  band bench: its five records side by side
# ----------------------------------------------------------------
# The band record was one 113 s transient that the sign-off started late,
# since it starts benches in the order of the specification's rows, and
# that then ran alone for five minutes. Its pulses have no bearing on each
# other once each tail has decayed, so they are five records that start
# from the same operating point and run at the same time, one ngspice
# process each in a folder of its own: each valid and each silent 0.15 Hz
# pulse (26 s each) and the 12 Hz pulses (9 s).
import os
import re
import subprocess
import sys
from pathlib import Path

from saddle_watch.command import environment, print_figures
from saddle_watch.events import record_errors
from saddle_watch.spice_die import FAILURE, SpiceError, newton_pa
from saddle_watch.waveform import WaveformError

DECKS = ("benches/band_slow_high.sp", "benches/band_slow_low.sp", "benches/band_fast.sp",
         "benches/band_silent_high.sp", "benches/band_silent_low.sp")

# The table that benches/band.inc writes in each record's folder
TABLE = "band.dat"

NOISE = re.compile(r"^noise_rms_uv\s*=\s*(\S+)", re.MULTILINE)
INCLUDE = re.compile(r"^(\.include\s+)(?!/)(\S+)", re.MULTILINE | re.IGNORECASE)


class BandError(Exception):
    pass


def deck_for_run(text, header, netlist, root):
    """A bench deck with the sign-off's header and netlist after its title, its own includes from the root."""
    title, _, body = text.partition("\n")
    body = INCLUDE.sub(lambda match: f"{match.group(1)}{root}/{match.group(2)}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def noise_uv(log, name):
    found = NOISE.search(log)
    if not found:
        raise BandError(f"{name}: no noise_rms_uv in the log")
    return float(found.group(1))


def run(env, root):
    work = Path(env["SIGNOFF_DIR"])
    started = []
    for source in DECKS:
        name = Path(source).stem
        folder = work / name
        folder.mkdir(exist_ok=True)
        (folder / TABLE).unlink(missing_ok=True)
        text = (Path(root) / source).read_text()
        (folder / f"{name}.sp").write_text(deck_for_run(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root))
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        started.append((source, name, folder, process))

    figures, errors = [], 0
    for source, name, folder, process in started:
        log = process.communicate()[0]
        (folder / f"{name}.log").write_text(log)
        failure = FAILURE.search(log)
        if process.returncode != 0 or failure:
            raise BandError(f"{name}: ngspice says {failure.group(0) if failure else f'exit {process.returncode}'!r}")
        clamps = newton_pa(log, name)
        found = record_errors(Path(root) / source, folder / TABLE)
        errors += found
        short = name.removeprefix("band_")
        figures += [(f"errors_{short}", found), (f"noise_{short}_uv", noise_uv(log, name)),
                    (f"newton_{short}_pa", clamps)]
    return figures + [("errors", errors)]


def main():
    try:
        figures = run(environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")), os.getcwd())
    except (BandError, SpiceError, WaveformError, KeyError, OSError) as problem:
        sys.stderr.write(f"band: {problem}\n")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
