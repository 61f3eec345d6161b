# ----------------------------------------------------------------
# test_records.py  model records, judged and collected
# ----------------------------------------------------------------
import csv

import pytest

from saddle_watch import events, records, records_table
from saddle_watch.events import Pulse
from saddle_watch.records import RecordError, baseline_pct, judge, least_detected, train
from saddle_watch.records_table import TableError

VDD = 3.3
STEP = 1e-4


def record(stop, high=(), low=(), level=VDD):
    """Outputs built from (rise, fall) intervals."""
    times = [i * STEP for i in range(int(stop / STEP) + 1)]

    def wave(intervals):
        return [level if any(a <= t < b for a, b in intervals) else 0.0 for t in times]

    return times, {"high": wave(high), "low": wave(low)}


# 1 Hz: first lobe to start + 0.5 s, window to start + 1.5 s
PULSES = [Pulse(0.2, 1, 0.35e-3), Pulse(3.2, 1, -0.35e-3)]


def pulses_only(results):
    return [(amp, detected, alarm) for _, _, amp, detected, alarm in results if amp]


def spans_only(results):
    return [alarm for _, _, amp, _, alarm in results if not amp]


# ----------------------------------------------------------------
# Detection
# ----------------------------------------------------------------
def test_first_lobe_comparator_detects():
    times, outputs = record(6, high=[(0.4, 0.6)], low=[(3.4, 3.6)])
    assert pulses_only(judge(times, outputs, VDD, PULSES, 6)) == [(0.35e-3, True, True), (-0.35e-3, True, True)]

    # Rising in the lobe and falling after it still counts
    times, outputs = record(6, high=[(0.6, 0.8)], low=[(3.4, 3.6)])
    assert pulses_only(judge(times, outputs, VDD, PULSES, 6))[0] == (0.35e-3, True, True)


def test_other_comparator_alone_is_an_alarm_not_a_detection():
    # Each pulse caught only on its second lobe, by the other comparator
    times, outputs = record(6, low=[(0.9, 1.1)], high=[(3.9, 4.1)])
    assert pulses_only(judge(times, outputs, VDD, PULSES, 6)) == [(0.35e-3, False, True), (-0.35e-3, False, True)]


def test_swapped_outputs_detect_nothing():
    times, outputs = record(6, high=[(3.4, 3.6)], low=[(0.4, 0.6)])
    assert [detected for _, detected, _ in pulses_only(judge(times, outputs, VDD, PULSES, 6))] == [False, False]


def test_rise_after_the_first_lobe_is_not_detected():
    times, outputs = record(6, high=[(0.75, 0.9)], low=[(3.4, 3.6)])
    assert pulses_only(judge(times, outputs, VDD, PULSES, 6))[0] == (0.35e-3, False, True)


def test_pulse_free_spans():
    # Spans: before the first pulse, between the windows, after the last
    times, outputs = record(6, high=[(0.05, 0.1), (0.4, 0.6), (2.0, 2.1)], low=[(3.4, 3.6)])
    assert spans_only(judge(times, outputs, VDD, PULSES, 6)) == [True, True, False]
    times, outputs = record(6, high=[(0.4, 0.6)], low=[(3.4, 3.6), (5.5, 5.6)])
    assert spans_only(judge(times, outputs, VDD, PULSES, 6)) == [False, False, True]


def test_output_high_at_a_pulse_start_fails():
    times, outputs = record(6, high=[(0.1, 0.6)], low=[(3.4, 3.6)])
    with pytest.raises(RecordError):
        judge(times, outputs, VDD, PULSES, 6)


# ----------------------------------------------------------------
# Pulse trains and decks
# ----------------------------------------------------------------
def test_train_grid_and_spacing():
    pulses, stop = train(1)
    assert len(pulses) == 2 * 19
    assert [amp for _, amp in pulses[:4]] == pytest.approx([150e-6, -150e-6, 175e-6, -175e-6])
    assert pulses[-1][1] == pytest.approx(-600e-6)
    assert pulses[1][0] - pulses[0][0] == pytest.approx(1 + records.IDLE_S[1])
    assert stop == pytest.approx(pulses[-1][0] + 1 + records.IDLE_S[1])
    assert 350 in records.AMPLITUDES_UV


def test_slow_train_spacing():
    pulses, _ = train(0.15)
    assert pulses[1][0] - pulses[0][0] == pytest.approx(1 / 0.15 + records.IDLE_S[0.15])


def test_deck_schedule_reads_back(tmp_path):
    pulses, stop = train(12, (150, 350))
    paths = {"header": "h.spice", "card": "c.spice", "root": "/root"}
    deck = tmp_path / "train.sp"
    deck.write_text(records.deck(12, pulses, stop, 1e-4, paths, "train.dat", "test", seed=3))
    text = deck.read_text()
    schedule = events.read_schedule(deck)
    assert [p.start for p in schedule] == pytest.approx([start for start, _ in pulses], rel=1e-5)
    assert [p.amp for p in schedule] == pytest.approx([amp for _, amp in pulses])
    assert {p.freq for p in schedule} == {12}
    assert text.count("+ + cycle(") == 4
    assert "setseed 3\ntran" in text and "wrdata train.dat" in text
    assert "setseed" not in records.deck(12, pulses, stop, 1e-4, paths, "train.dat", "test")


def test_baseline_takes_the_sample_before_the_start():
    times = [0.0, 0.5, 0.9, 1.1, 2.0]
    base = [0.0, 0.0, 0.7e-3, 20e-3, 0.0]
    assert baseline_pct(times, base, [Pulse(1.0, 1, 0.35e-3)], 35.0) == pytest.approx(2.0)
    assert baseline_pct(times, base, [Pulse(0.6, 1, 0.35e-3), Pulse(1.0, 1, 0.35e-3)], 35.0) == pytest.approx(2.0)


# ----------------------------------------------------------------
# Least detected amplitude and misses
# ----------------------------------------------------------------
def row(amplitude, detected, polarity="positive", alarm=None, frequency=1.0):
    return {"amplitude_mv": amplitude, "polarity": polarity, "detected": detected,
            "alarm": detected if alarm is None else alarm, "frequency": frequency}


def test_least_detected_in_both_orders():
    rows = [row(0.3, 0), row(0.3, 1, "negative"), row(0.325, 1), row(0.325, 1, "negative"),
            row(0.35, 1), row(0.35, 1, "negative"), row(0, 0, "none", alarm=1)]
    assert least_detected(rows) == 0.325
    assert least_detected(list(reversed(rows))) == 0.325


def test_least_detected_skips_a_hole():
    # Detected at 0.3 mV but missed at 0.325: the least is above the hole
    rows = [row(0.3, 1), row(0.325, 0), row(0.35, 1), row(0.375, 1)]
    assert least_detected(rows) == 0.35
    assert least_detected([row(0.3, 1), row(0.35, 0)]) is None


def test_missed_at_035_and_summary():
    rows = [row(0.35, 0, alarm=1, frequency=0.15), row(0.35, 0, "negative", alarm=0, frequency=0.15),
            row(0.35, 1, frequency=1), row(0.325, 0, frequency=1), row(0, 0, "none", alarm=1)]
    assert len(records.missed(rows)) == 2
    assert len(records.missed(rows, key="alarm")) == 1
    found = dict(records.summary(rows, (0.15, 1)))
    assert found["missed_035"] == 2 and found["unalarmed_035"] == 1
    assert found["least_1hz_mv"] == 0.35 and "least_0p15hz_mv" not in found
    assert found["p035_0p15hz"] == 0 and found["p035_1hz"] == 1
    assert found["false_alarms"] == 1 and found["spans"] == 1


# ----------------------------------------------------------------
# Collector
# ----------------------------------------------------------------
def test_one_run_read(cases):
    rows = records_table.read(cases / "records_ok.csv")
    assert len(rows) == 9
    assert rows[1] == {"corner": "tt", "vsens": 0.3, "frequency": 1.0, "amplitude_mv": 0.325,
                       "polarity": "positive", "detected": 0, "alarm": 1, "noise_uv": 0}


@pytest.mark.parametrize("name", ["records_garbled.csv", "records_bad_header.csv", "absent.csv"])
def test_bad_run_fails(cases, name):
    with pytest.raises(TableError):
        records_table.read(cases / name)


def test_header_only_fails(tmp_path):
    path = tmp_path / "records.csv"
    path.write_text(",".join(records.COLUMNS) + "\n")
    with pytest.raises(TableError):
        records_table.read(path)


def write_run(folder, corner, vsens, noise, frequencies, detected_035=1, repeats=1):
    folder.mkdir(parents=True)
    rows = []
    for frequency in frequencies:
        for _ in range(repeats):
            rows.append([corner, vsens, frequency, "0.000", "none", 0, 0, noise])
            for amplitude in ("0.300", "0.350"):
                for polarity in ("positive", "negative"):
                    detected = detected_035 if amplitude == "0.350" else 0
                    rows.append([corner, vsens, frequency, amplitude, polarity, detected, 1, noise])
    with open(folder / "records.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(records.COLUMNS)
        writer.writerows(rows)


def whole_set(root, skip=(), missing_frequency=None):
    for corner in records_table.CORNERS:
        for vsens in records_table.SENSOR_LEVELS:
            if (corner, vsens) in skip:
                continue
            frequencies = [f for f in records.FREQUENCIES if f != missing_frequency]
            write_run(root / f"{corner}_vsens_{vsens}", corner, vsens, 0, frequencies,
                      detected_035=0 if corner == "fast_hot" and vsens == 1.0 else 1)
    write_run(root / "noise", "tt", 0.6, records.NOISE_RMS_UV, records.NOISE_FREQUENCIES, repeats=3)


def test_whole_set_collected(tmp_path):
    whole_set(tmp_path)
    rows = records_table.collect(sorted(tmp_path.rglob("records.csv")))
    out = tmp_path / "records_all.csv"
    records_table.write(rows, out, "build/records")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make records") and "records_table.py" in lines[0]
    table = list(csv.DictReader(lines[1:]))
    noisy = [entry for entry in table if entry["noise_uv"] == "20" and entry["polarity"] == "positive"]
    assert {entry["pulses"] for entry in noisy} == {"3"}
    assert table[0]["corner"] == "tt" and table[-1]["corner"] == "fast_hot"

    text = "\n".join(records_table.summary(rows))
    assert "0.35 mV points not detected on the first lobe: 10:" in text
    assert "fast_hot vsens 1 12 Hz negative (alarm from the other lobe)" in text
    assert "tt vsens 0.3: least detected 0.15 Hz 0.350 mV" in text
    assert "fast_hot vsens 1: least detected 0.15 Hz none" in text
    assert "noise 1 Hz, 3 repeats a polarity, P(detected) by mV: 0.300 0.00, 0.350 1.00" in text


def test_missing_corner_is_listed(tmp_path):
    whole_set(tmp_path, skip={("slow_cold", 1.0), ("fast_hot", 0.3)})
    with pytest.raises(TableError, match="slow_cold vsens 1.*fast_hot vsens 0.3|fast_hot vsens 0.3.*slow_cold vsens 1"):
        records_table.collect(sorted(tmp_path.rglob("records.csv")))


def test_missing_frequency_fails(tmp_path):
    whole_set(tmp_path, missing_frequency=3)
    with pytest.raises(TableError, match="at 3 Hz"):
        records_table.collect(sorted(tmp_path.rglob("records.csv")))


def test_run_twice_fails(tmp_path):
    whole_set(tmp_path)
    write_run(tmp_path / "again", "tt", 0.3, 0, records.FREQUENCIES)
    with pytest.raises(TableError, match="in both"):
        records_table.collect(sorted(tmp_path.rglob("records.csv")))


def test_main_fails_without_records(tmp_path, capsys):
    out = tmp_path / "records.csv"
    assert records_table.main(["records_table", str(out), str(tmp_path / "records.png"), str(tmp_path)]) == 1
    assert not out.exists()
    assert "no records.csv" in capsys.readouterr().err
