# ----------------------------------------------------------------
# bench_times.py  wall time of each bench from its run folders
# ----------------------------------------------------------------
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


class TimingError(Exception):
    pass


@dataclass
class BenchTime:
    name: str
    runs: int
    longest_s: float
    total_s: float


def run_seconds(folder):
    """From the first file written in a run folder to the last."""
    stamps = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise TimingError(f"{folder}: fewer than two files, so no duration")
    return max(stamps) - min(stamps)


def bench_times(spec_folder):
    """One BenchTime per bench folder under signoff's spec folder."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise TimingError(f"{spec_folder}: no bench folders")
    found = []
    for bench in benches:
        # A hidden folder is a bench's shared store (the threshold's trims), not a run
        runs = [run_seconds(point) for point in sorted(bench.iterdir())
                if point.is_dir() and not point.name.startswith(".")]
        if not runs:
            raise TimingError(f"{bench}: no run folders")
        found.append(BenchTime(bench.name, len(runs), max(runs), sum(runs)))
    return found


def timeouts(config):
    """Each bench's minutes from a sign-off configuration (signoff's default of 30 where unset)."""
    with open(config, "rb") as file:
        entries = tomllib.load(file).get("bench", [])
    return {entry["name"]: entry.get("minutes", 30) for entry in entries}


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m saddle_watch.bench_times CONFIG SPEC_FOLDER\n")
        return 2
    try:
        minutes = timeouts(argv[1])
        found = bench_times(argv[2])
    except (TimingError, OSError, tomllib.TOMLDecodeError) as problem:
        sys.stderr.write(f"bench_times: {problem}\n")
        return 1

    short = 0
    print(f"{'bench':<14}{'runs':>6}{'longest s':>12}{'total s':>10}{'minutes':>9}")
    for bench in found:
        limit = minutes.get(bench.name)
        flag = ""
        if limit is not None and 2 * bench.longest_s > 60 * limit:
            flag, short = "  time-out under twice the longest run", short + 1
        shown = "-" if limit is None else limit
        print(f"{bench.name:<14}{bench.runs:>6}{bench.longest_s:>12.0f}{bench.total_s:>10.0f}{shown:>9}{flag}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
