# ----------------------------------------------------------------
# test_trim_sequence.py  replay of the continuous trim sequence
# ----------------------------------------------------------------
import math
import os
import re
import stat

import pytest

from saddle_watch import tester
from saddle_watch.spice_die import PULSE_START, SpiceError
from saddle_watch.tester import Lobe
from saddle_watch.trim_sequence import (CODE_LEAD_S, Continuous, Divergence, FollowDie, PerPulse, Pulse,
                                        Recorder, ReplayDie, ReplayError, continuous_deck, continuous_lobes,
                                        pulse_slice, pulse_starts, record, stop_time)
from saddle_watch.waveform import Table

VDD = 3.3
IDLE_V = 0.485
GAIN = 130.0

# ----------------------------------------------------------------
# Replay die
# ----------------------------------------------------------------
RECORDED = [Pulse("high", 0.5, 0, "trim"), Pulse("high", 0.3, 0, "trim"), Pulse("low", 0.25, -2, "trim")]
LOBES = [Lobe(True, 65.0, 36.0), Lobe(False, 39.0), Lobe(True, 32.5, 31.0)]


def test_recorded_lobes_come_back_in_order():
    die = ReplayDie(RECORDED, LOBES)
    for pulse, lobe in zip(RECORDED, LOBES):
        assert die.pulse(pulse.side, pulse.amplitude_mv * (1 + 1e-4), pulse.code, pulse.condition) is lobe
    die.finished()
    assert die.largest_change == pytest.approx(1e-4, rel=1e-6)


@pytest.mark.parametrize("asked", [
    ("high", 0.5 * (1 + 2e-3), 0, "trim"),
    ("low", 0.5, 0, "trim"),
    ("high", 0.5, 1, "trim"),
    ("high", 0.5, 0, "corner"),
])
def test_another_pulse_is_refused(asked):
    with pytest.raises(Divergence) as caught:
        ReplayDie(RECORDED, LOBES).pulse(*asked)
    assert caught.value.step == 0


def test_running_out_of_lobes_fails():
    die = ReplayDie(RECORDED[:1], LOBES[:1])
    die.pulse("high", 0.5, 0, "trim")
    with pytest.raises(Divergence) as caught:
        die.pulse("high", 0.3, 0, "trim")
    assert caught.value.step == 1 and caught.value.recorded is None


def test_stopping_early_fails():
    die = ReplayDie(RECORDED, LOBES)
    die.pulse("high", 0.5, 0, "trim")
    with pytest.raises(Divergence):
        die.finished()


def test_unequal_record_is_refused():
    with pytest.raises(ReplayError):
        ReplayDie(RECORDED, LOBES[:2])


class LinearDie:
    """Threshold = zero + code * lsb; the lobe scales with the amplitude."""

    def __init__(self, zero=0.250, lsb=0.0075):
        self.zero, self.lsb = zero, lsb

    def pulse(self, side, amplitude_mv, code, condition):
        level = self.zero + code * self.lsb
        if amplitude_mv >= level:
            return Lobe(True, amplitude_mv * GAIN, level * GAIN)
        return Lobe(False, amplitude_mv * GAIN)


def test_trim_replayed_from_its_record_picks_the_same_codes():
    recorder = Recorder(LinearDie())
    first = tester.trim(recorder)
    die = ReplayDie(recorder.pulses, recorder.lobes)
    again = tester.trim(die)
    die.finished()
    assert {side: trim.code for side, trim in again.sides.items()} == {"high": 3, "low": 3}
    assert {side: trim.code for side, trim in first.sides.items()} == {"high": 3, "low": 3}


def test_follower_keeps_decisions_moved_by_the_tails():
    recorder = Recorder(LinearDie())
    tester.trim(recorder)
    fresh = Recorder(LinearDie())
    follower = FollowDie(recorder.pulses, recorder.lobes, fresh)
    tester.trim(Shifted(follower, 1 + 1e-5))
    follower.finished()
    assert follower.left is None and not fresh.pulses
    assert len(follower.asked) == len(recorder.pulses)


def test_follower_leaves_the_record_on_a_changed_decision():
    recorder = Recorder(LinearDie())
    tester.trim(recorder)
    fresh = Recorder(LinearDie(zero=0.260))
    follower = FollowDie(recorder.pulses, recorder.lobes, fresh)
    tester.trim(Shifted(follower, 1.04))
    follower.finished()
    assert follower.left == 1
    assert follower.asked[1:] == fresh.pulses


class Shifted:
    """Asks for every pulse after the first at a scaled amplitude."""

    def __init__(self, die, scale):
        self.die, self.scale, self.count = die, scale, 0

    def pulse(self, side, amplitude_mv, code, condition):
        self.count += 1
        scale = self.scale if self.count > 1 else 1.0
        return self.die.pulse(side, amplitude_mv * scale, code, condition)


def test_per_pulse_runs_once_for_each_pulse():
    per_pulse = PerPulse(Recorder(LinearDie()))
    first = per_pulse.pulse("high", 0.3, 0, "trim")
    assert per_pulse.pulse("high", 0.3 * (1 + 1e-11), 0, "trim") is first
    per_pulse.pulse("high", 0.3 * (1 + 1e-7), 0, "trim")
    per_pulse.pulse("low", 0.3, 0, "trim")
    assert per_pulse.count == 3 and len(per_pulse.die.pulses) == 3


# ----------------------------------------------------------------
# Continuous record
# ----------------------------------------------------------------
def sequence_table(shots, step=1e-3):
    """CIN at IDLE_V plus a tail offset before each pulse; each output rises where its lobe passes the trip.

    shots holds (side, peak_v, trip_v or None, offset_v), one per pulse of pulse_starts."""
    starts = pulse_starts(len(shots))
    times = [0.0, starts[0] - 10.0]
    for start in starts:
        times += [start - 0.2 + i * step for i in range(int(1.6 / step))]
    times.append(stop_time(len(shots)))
    cin, outh, outl = [], [], []
    for t in times:
        level, high, low = IDLE_V, 0.0, 0.0
        for (side, peak, trip, offset), start in zip(shots, starts):
            sense = 1 if side == "high" else -1
            if start - 20 <= t <= start + 1.5:
                level += offset
            if start <= t <= start + 1:
                lobe = sense * peak * math.sin(2 * math.pi * (t - start))
                level += lobe
                if trip is not None and t <= start + 0.5 and sense * lobe >= trip:
                    high, low = (VDD, low) if side == "high" else (high, VDD)
        cin.append(level)
        outh.append(high)
        outl.append(low)
    count = len(times)
    return Table({"time": times, "v(vdd)": [VDD] * count, "v(cin)": cin, "v(vctr)": [IDLE_V] * count,
                  "v(outh)": outh, "v(outl)": outl})


SHOTS = [("high", 0.060, 0.036, 0.0), ("low", 0.030, 0.024, 0.4e-3)]
PULSES = [Pulse("high", 0.46, 0, "trim"), Pulse("low", 0.23, 3, "trim")]


def test_slice_starts_at_the_pulse():
    table = sequence_table(SHOTS)
    start = pulse_starts(2)[1]
    piece = pulse_slice(table, start)
    assert piece.time[0] == 0.0
    assert piece["v(cin)"][0] == pytest.approx(IDLE_V + 0.4e-3, abs=1e-12)
    assert piece.time[-1] >= PULSE_START + 0.33


def test_lobes_of_two_pulses():
    lobes = continuous_lobes(sequence_table(SHOTS), PULSES)
    assert all(lobe.tripped for lobe in lobes)
    assert lobes[0].peak_mv == pytest.approx(60, rel=1e-3)
    assert lobes[0].trip_mv == pytest.approx(36, rel=0.02)
    # The second lobe is measured from its own idle level, above the first's
    assert lobes[1].peak_mv == pytest.approx(30, rel=1e-3)
    assert lobes[1].trip_mv == pytest.approx(24, rel=0.02)


def test_lobe_below_its_trip_reads_untripped():
    shots = [SHOTS[0], ("low", 0.020, None, 0.4e-3)]
    lobes = continuous_lobes(sequence_table(shots), PULSES)
    assert lobes[0].tripped and not lobes[1].tripped
    assert lobes[1].peak_mv == pytest.approx(20, rel=1e-3)


def test_swapped_polarity_reads_no_lobe():
    shots = [SHOTS[0], ("high", 0.030, 0.024, 0.4e-3)]
    lobes = continuous_lobes(sequence_table(shots), PULSES)
    assert not lobes[1].tripped and lobes[1].peak_mv < 0.1


def test_record_without_the_last_pulse_fails():
    table = sequence_table(SHOTS)
    end = pulse_starts(2)[1] + 0.2
    short = Table({name: [value for t, value in zip(table.time, values) if t < end]
                   for name, values in table.columns.items()})
    with pytest.raises(ReplayError):
        continuous_lobes(short, PULSES)


def test_record_without_an_output_fails():
    table = sequence_table(SHOTS)
    columns = dict(table.columns)
    del columns["v(outl)"]
    with pytest.raises(ReplayError):
        continuous_lobes(Table(columns), PULSES)


# ----------------------------------------------------------------
# Continuous deck
# ----------------------------------------------------------------
def pwl_points(deck, name):
    match = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE)
    values = match.group(1).replace("\n+", " ").split()
    return list(zip(values[0::2], values[1::2]))


def test_deck_sets_each_word_in_the_idle_span():
    pulses = [Pulse("high", 0.5, 0, "trim"), Pulse("high", 0.3, -3, "trim"), Pulse("low", 0.25, 5, "trim")]
    deck = continuous_deck(pulses, "header.spice", "card.spice", "/root", "sequence1.dat", 1)
    starts = pulse_starts(3)
    # -3 is 1101 and 5 is 0101
    assert [level for _, level in pwl_points(deck, "VTH3")] == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert [level for _, level in pwl_points(deck, "VTL0")] == ["0", "0", "{vdd}"]
    assert pwl_points(deck, "VTL3") == [("0", "0")]
    for name in ("VTH3", "VTH2", "VTH0", "VTL2", "VTL0"):
        for time, _ in pwl_points(deck, name)[1:]:
            ahead = min(start - float(time) for start in starts if start > float(time))
            assert ahead >= 5 and ahead <= CODE_LEAD_S
            assert not any(start - 1 <= float(time) <= start + 1 for start in starts)
    assert f"tran 0.25m {stop_time(3):.6g} 0 2m" in deck
    assert not re.search(r"^\.ic", deck, re.MULTILINE | re.IGNORECASE)
    sensor = re.findall(r"^\+ ([+-]) (\S+) \* sin\(2 \* pi \* 1.0 \* \(time - (\S+)\)\)", deck, re.MULTILINE)
    assert sensor == [("+", "5.000000000e-04", "230"), ("+", "3.000000000e-04", "261"),
                      ("-", "2.500000000e-04", "292")]


def test_pulse_at_the_corner_has_no_place_in_the_sequence():
    with pytest.raises(ReplayError):
        continuous_deck([Pulse("high", 0.5, 0, "corner")], "h", "c", "/root", "d.dat", 1)


def fake_ngspice(directory, script):
    path = directory / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", [
    "exit 0\n",
    "cp {cases}/sequence_garbled.dat sequence1.dat\n",
    "echo 'Error: unknown subckt: saddle_watch'\nexit 0\n",
])
def test_garbled_or_missing_record_fails(tmp_path, cases, monkeypatch, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, script.format(cases=cases))
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    continuous = Continuous("header.spice", "card.spice", str(tmp_path), tmp_path)
    with pytest.raises(SpiceError):
        continuous.run(PULSES)


# ----------------------------------------------------------------
# Record
# ----------------------------------------------------------------
def test_record_from_the_log(tmp_path, cases):
    path = tmp_path / "trim_sequence.txt"
    record(cases / "trim_sequence_ok.log", path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("Generated by make trim-sequence")
    assert re.search(r"^codes_agree\s+1\s", path.read_text(), re.MULTILINE)


def test_record_from_a_failed_run_fails(tmp_path, cases):
    with pytest.raises(ReplayError):
        record(cases / "trim_sequence_failed.log", tmp_path / "trim_sequence.txt")
    assert not (tmp_path / "trim_sequence.txt").exists()
