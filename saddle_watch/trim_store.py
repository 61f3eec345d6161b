# ----------------------------------------------------------------
# trim_store.py  one trim a die, shared by the bench's runs of it
# ----------------------------------------------------------------
# A die is trimmed once, at 27 C, 3.3 V and a sensor level of 0.6 V, and is
# then used at every sensor level. The threshold bench runs each die (one
# corner's process and one mismatch draw) at three sensor levels, so its
# runs share each side's trim through a file in the bench's folder. The
# first run to reach a side trims it; a run that finds a side being trimmed
# trims the other side first and then waits for it. A lock is held only
# while one side is trimmed, so two runs never wait on each other. Each run
# still repeats the code-0000 search at 27 C itself, which shows that a
# shared trim is its own die's.
import dataclasses
import fcntl
import hashlib
import json
import os
from pathlib import Path

from saddle_watch import tester


def die_key(header_text, netlist_text, sources=()):
    """What fixes a die's trim: the header at the trim condition with its comment
    lines left out, the netlist, and the text of every file the decks include."""
    digest = hashlib.sha256()
    lines = [line for line in header_text.splitlines() if not line.lstrip().startswith("*")]
    for part in ["\n".join(lines), netlist_text, *sources]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def trim_to_json(trim, pulses):
    return {"trim": dataclasses.asdict(trim), "pulses": pulses}


def trim_from_json(data):
    """A stored side, or TrimError for a file that is not one."""
    try:
        fields = dict(data["trim"])
        fields["untrimmed"] = tester.Search(**fields["untrimmed"])
        trim = tester.Trim(**fields)
        pulses = int(data["pulses"])
        numbers = (trim.lsb_mv, trim.trimmed_mv, trim.untrimmed.threshold_mv, trim.untrimmed.coarse_mv)
        if not all(isinstance(value, float) for value in numbers) or not isinstance(trim.code, int):
            raise TypeError("a figure is not a number")
    except (KeyError, TypeError, ValueError) as problem:
        raise tester.TrimError(f"stored trim is garbled: {problem}") from None
    if trim.side not in tester.SIDES or pulses < 1:
        raise tester.TrimError(f"stored trim is garbled: side {trim.side!r}, {pulses} pulses")
    return trim, pulses


class TrimStore:
    """Each side's trim of one die, kept in folder under the die's key."""

    def __init__(self, folder, key):
        self.folder = Path(folder)
        self.key = key
        self.folder.mkdir(parents=True, exist_ok=True)

    def path(self, side):
        return self.folder / f"{self.key}_{side}.json"

    def lock_path(self, side):
        return self.folder / f"{self.key}_{side}.lock"

    def side(self, counted, side):
        """The side's trim, with its lock held: read where stored, else trimmed here."""
        path = self.path(side)
        if path.exists():
            try:
                data = json.loads(path.read_text())
            except ValueError as problem:
                raise tester.TrimError(f"{path.name}: {problem}") from None
            trim, pulses = trim_from_json(data)
            if trim.side != side:
                raise tester.TrimError(f"{path.name} holds the {trim.side} side")
            return trim, pulses, True
        before = counted.count
        trim = tester.trim_side(counted, side)
        pulses = counted.count - before
        spare = path.with_suffix(f".{os.getpid()}")
        spare.write_text(json.dumps(trim_to_json(trim, pulses)))
        spare.replace(path)
        return trim, pulses, False

    def trim(self, counted):
        """Both sides: (TrimResult, pulses a side took, whether each side came from another run)."""
        found = {}
        waiting = []
        for side in tester.SIDES:
            with open(self.lock_path(side), "w") as lock:
                try:
                    fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    waiting.append(side)
                    continue
                found[side] = self.side(counted, side)
        for side in waiting:
            with open(self.lock_path(side), "w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                found[side] = self.side(counted, side)
        result = tester.TrimResult()
        for side in tester.SIDES:
            result.sides[side] = found[side][0]
        pulses = {side: found[side][1] for side in tester.SIDES}
        shared = {side: found[side][2] for side in tester.SIDES}
        return result, pulses, shared
