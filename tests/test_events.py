# ----------------------------------------------------------------
# test_events.py  alarm error counting
# ----------------------------------------------------------------
import pytest

from saddle_watch import events
from saddle_watch.events import Pulse, count_errors, read_schedule
from saddle_watch.waveform import WaveformError

VDD = 3.3
STEP = 1e-4


def record(stop, high=(), low=(), level=VDD):
    """Outputs built from (rise, fall) intervals."""
    times = [i * STEP for i in range(int(stop / STEP) + 1)]

    def wave(intervals):
        return [level if any(a <= t < b for a, b in intervals) else 0.0 for t in times]

    return times, {"high": wave(high), "low": wave(low)}


PULSES = [Pulse(0.2, 1, 0.35e-3), Pulse(3.2, 1, -0.35e-3)]


def test_clean_record_has_no_error():
    times, outputs = record(6, high=[(0.4, 0.6)], low=[(0.9, 1.1), (3.4, 3.6)])
    assert count_errors(times, VDD, outputs, PULSES) == 0


def test_missing_first_lobe_alarm():
    times, outputs = record(6, high=[(0.4, 0.6)], low=[(0.9, 1.1)])
    assert count_errors(times, VDD, outputs, PULSES) == 1


def test_alarm_on_the_second_lobe_only_misses_at_1_hz():
    # Positive pulse caught by OUTL on its second lobe: an error at 1 Hz
    times, outputs = record(6, low=[(0.9, 1.1), (3.4, 3.6)])
    assert count_errors(times, VDD, outputs, PULSES) == 1


def test_swapped_outputs_fail_both_pulses():
    times, outputs = record(6, high=[(3.4, 3.6)], low=[(0.4, 0.6)])
    assert count_errors(times, VDD, outputs, PULSES) == 2


def test_chatter_is_counted():
    # Fall at 0.6 s and rise again 0.5 ms later: one pair of edges under 1 ms
    times, outputs = record(6, high=[(0.4, 0.6), (0.6005, 0.61)], low=[(3.4, 3.6)])
    assert count_errors(times, VDD, outputs, PULSES) == 1
    times, outputs = record(6, high=[(0.4, 0.6), (0.6005, 0.6009), (0.6015, 0.61)], low=[(3.4, 3.6)])
    assert count_errors(times, VDD, outputs, PULSES) == 3


def test_false_alarm_before_any_pulse():
    times, outputs = record(6, high=[(0.05, 0.1), (0.4, 0.6)], low=[(3.4, 3.6)])
    assert count_errors(times, VDD, outputs, PULSES) == 1


def test_sub_threshold_pulse_must_stay_silent():
    pulses = [Pulse(0.2, 1, 0.15e-3), Pulse(3.2, 1, -0.35e-3)]
    times, outputs = record(6, high=[(0.4, 0.6)], low=[(3.4, 3.6)])
    assert count_errors(times, VDD, outputs, pulses) == 1


def test_slow_pulse_takes_either_bit():
    pulses = [Pulse(0.2, 0.15, 0.35e-3)]
    times, outputs = record(12, low=[(6.0, 7.0)])
    assert count_errors(times, VDD, outputs, pulses) == 0
    times, outputs = record(12)
    assert count_errors(times, VDD, outputs, pulses) == 1


def test_weak_high_level_is_counted():
    times, outputs = record(6, high=[(0.4, 0.6)], low=[(3.4, 3.6)])
    outputs["high"] = [0.85 * VDD if value else 0.0 for value in outputs["high"]]
    assert count_errors(times, VDD, outputs, PULSES) == 1


def test_schedule_from_deck(cases):
    pulses = read_schedule(cases / "schedule_ok.sp")
    assert [(p.start, p.freq, p.amp) for p in pulses] == [(0.2, 1, 0.35e-3), (3.2, 1, -0.35e-3), (6, 0.15, 150e-6)]
    assert [p.due for p in pulses] == ["first", "first", "none"]


@pytest.mark.parametrize("name", ["schedule_missing_amp.sp", "schedule_garbled.sp"])
def test_bad_schedule_fails(cases, name):
    with pytest.raises(WaveformError):
        read_schedule(cases / name)


def test_main_fails_on_garbled_table(cases, capsys):
    assert events.main(["events", str(cases / "schedule_ok.sp"), str(cases / "table_garbled.dat")]) == 1
    assert events.main(["events", str(cases / "schedule_ok.sp"), str(cases / "absent.dat")]) == 1
    assert "errors" not in capsys.readouterr().out


def write_table(path, times, outputs):
    rows = [" time  v(vdd)  v(outh)  v(outl)"]
    rows += [f" {t:.6e}  {VDD:.6e}  {h:.6e}  {l:.6e}" for t, h, l in zip(times, outputs["high"], outputs["low"])]
    path.write_text("\n".join(rows) + "\n")


def test_record_errors_reads_deck_and_table(cases, tmp_path):
    # schedule_ok.sp: +0.35 mV at 0.2 s, -0.35 mV at 3.2 s, 150 uV at 6 s
    times, outputs = record(12, high=[(0.4, 0.6)], low=[(0.9, 1.1), (3.4, 3.6)])
    write_table(tmp_path / "clean.dat", times, outputs)
    assert events.record_errors(cases / "schedule_ok.sp", tmp_path / "clean.dat") == 0
    # A missed negative pulse and an alarm on the 150 uV one: two errors
    times, outputs = record(12, high=[(0.4, 0.6), (6.5, 6.7)], low=[(0.9, 1.1)])
    write_table(tmp_path / "two.dat", times, outputs)
    assert events.record_errors(cases / "schedule_ok.sp", tmp_path / "two.dat") == 2
    assert events.main(["events", str(cases / "schedule_ok.sp"), str(tmp_path / "two.dat")]) == 0
