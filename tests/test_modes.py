# ----------------------------------------------------------------
# test_modes.py  recovery figures of mode records
# ----------------------------------------------------------------
import pytest

from saddle_watch import modes
from saddle_watch.events import Pulse
from saddle_watch.waveform import WaveformError

VDD = 3.3
STEP = 1e-3


def record(stop, high=(), low=()):
    times = [i * STEP for i in range(int(round(stop / STEP)) + 1)]

    def wave(intervals):
        return [VDD if any(a <= t < b for a, b in intervals) else 0.0 for t in times]

    return times, {"high": wave(high), "low": wave(low)}


# Probes every 3 s from 4 s after an event at 1 s, alternating in sign
PROBES = [Pulse(5 + 3 * k, 1, (-1) ** k * 0.35e-3) for k in range(4)]
HIGH_HITS = [(5.2, 5.4), (11.2, 11.4)]
LOW_HITS = [(8.2, 8.4), (14.2, 14.4)]


def test_clean_recovery():
    times, outputs = record(17, high=HIGH_HITS, low=LOW_HITS)
    figures = modes.recovery(times, VDD, outputs, PROBES, 1.0)
    assert figures == {"quiet_s": 0.0, "caught_s": pytest.approx(4.0), "missed": 0, "chatter": 0}


def test_stray_alarm_sets_quiet_time():
    # An alarm at 2.5 s, 1.5 s after the event, outside every probe window
    times, outputs = record(17, high=[(2.5, 2.8)] + HIGH_HITS, low=LOW_HITS)
    figures = modes.recovery(times, VDD, outputs, PROBES, 1.0)
    assert figures["quiet_s"] == pytest.approx(1.5, abs=2 * STEP)


def test_latest_stray_alarm_counts_on_either_output():
    early_high = record(17, high=[(2.0, 2.1)] + HIGH_HITS, low=[(3.0, 3.1)] + LOW_HITS)
    early_low = record(17, high=[(3.0, 3.1)] + HIGH_HITS, low=[(2.0, 2.1)] + LOW_HITS)
    for times, outputs in (early_high, early_low):
        assert modes.recovery(times, VDD, outputs, PROBES, 1.0)["quiet_s"] == pytest.approx(2.0, abs=2 * STEP)


def test_alarm_before_the_event_is_ignored():
    times, outputs = record(17, high=[(0.2, 0.5)] + HIGH_HITS, low=LOW_HITS)
    assert modes.recovery(times, VDD, outputs, PROBES, 1.0)["quiet_s"] == 0.0


def test_missed_first_probe_moves_caught_time():
    times, outputs = record(17, high=HIGH_HITS[1:], low=LOW_HITS)
    figures = modes.recovery(times, VDD, outputs, PROBES, 1.0)
    assert figures["caught_s"] == pytest.approx(7.0)
    assert figures["missed"] == 1


def test_probe_on_the_wrong_comparator_is_missed():
    # A positive 1 Hz probe must trip OUTH on its first lobe
    times, outputs = record(17, high=[(11.2, 11.4)], low=[(5.7, 5.9)] + LOW_HITS)
    figures = modes.recovery(times, VDD, outputs, PROBES, 1.0)
    assert figures["missed"] == 1
    assert figures["caught_s"] == pytest.approx(7.0)


def test_last_probe_missed_means_never():
    times, outputs = record(17, high=HIGH_HITS, low=LOW_HITS[:1])
    figures = modes.recovery(times, VDD, outputs, PROBES, 1.0)
    assert figures["caught_s"] == modes.NEVER
    assert figures["missed"] == 1


def test_chatter_is_counted():
    times, outputs = record(17, high=[(5.2, 5.3), (5.3005, 5.4), (11.2, 11.4)], low=LOW_HITS)
    assert modes.recovery(times, VDD, outputs, PROBES, 1.0)["chatter"] == 1


def test_record_ending_inside_a_probe_fails():
    times, outputs = record(14.5, high=HIGH_HITS, low=LOW_HITS[:1])
    with pytest.raises(WaveformError):
        modes.recovery(times, VDD, outputs, PROBES, 1.0)


def test_no_probe_after_the_event_fails():
    times, outputs = record(17, high=HIGH_HITS, low=LOW_HITS)
    with pytest.raises(WaveformError):
        modes.recovery(times, VDD, outputs, PROBES, 20.0)


def write_table(path, times, outputs):
    lines = ["time v(vdd) v(outh) v(outl)"]
    lines += [f"{t:.6e} {VDD} {h} {l}" for t, h, l in zip(times, outputs["high"], outputs["low"])]
    path.write_text("\n".join(lines) + "\n")
    return path


# Deck parameters
def test_probe_train_from_the_deck(cases):
    names, value = modes.deck_params(cases / "modes_ok.sp", environ={})
    probes = modes.probe_train(value, names)
    assert [probe.start for probe in probes] == [5, 8, 11, 14]
    assert [probe.amp for probe in probes] == pytest.approx([0.35e-3, -0.35e-3, 0.35e-3, -0.35e-3])
    assert value("t_event") == 1


def test_swept_parameter_overrides_the_deck(cases):
    names, value = modes.deck_params(cases / "modes_ok.sp", environ={"SIGNOFF_PROBE_EVERY": "2", "SIGNOFF_SMALL": "1m"})
    probes = modes.probe_train(value, names)
    assert [probe.start for probe in probes] == [5, 7, 9, 11]
    assert probes[1].amp == pytest.approx(-1e-3)


def test_missing_parameter_fails(cases):
    names, value = modes.deck_params(cases / "modes_ok.sp", environ={})
    with pytest.raises(WaveformError):
        value("t_off")


def test_deck_without_probes_fails(cases):
    names, value = modes.deck_params(cases / "schedule_ok.sp", environ={})
    with pytest.raises(WaveformError):
        modes.probe_train(value, names)


# Whole command
def test_main_prints_figures(cases, tmp_path, capsys):
    times, outputs = record(17, high=[(2.5, 2.8)] + HIGH_HITS, low=LOW_HITS)
    table = write_table(tmp_path / "modes.dat", times, outputs)
    assert modes.main(["modes", str(cases / "modes_ok.sp"), str(table)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["quiet_s"]) == pytest.approx(1.5, abs=2 * STEP)
    assert float(printed["caught_s"]) == pytest.approx(4.0)
    assert printed["missed"] == "0"


def test_deck_without_event_fails(cases, tmp_path):
    times, outputs = record(17, high=HIGH_HITS, low=LOW_HITS)
    table = write_table(tmp_path / "modes.dat", times, outputs)
    assert modes.main(["modes", str(cases / "modes_no_event.sp"), str(table)]) == 1


def test_missing_table_fails(cases, tmp_path):
    assert modes.main(["modes", str(cases / "modes_ok.sp"), str(tmp_path / "none.dat")]) == 1


def test_garbled_table_fails(cases):
    assert modes.main(["modes", str(cases / "modes_ok.sp"), str(cases / "table_garbled.dat")]) == 1


# Braced .param expressions of the mode decks
def test_expression_of_numbers_and_parameters():
    values = {"t_settle": 10.0, "t_off": 300.0}
    assert modes.expression("t_settle + 0.5", values.__getitem__) == 10.5
    assert modes.expression("t_off - 2 * 10m", values.__getitem__) == pytest.approx(299.98)
    assert modes.expression("(t_off + t_settle) / 2", values.__getitem__) == 155.0


@pytest.mark.parametrize("text", ["t_settle +", "t_settle + x1y", "2 ** 3", "t_settle; 1", "open('x')"])
def test_garbled_expression_fails(text):
    def lookup(name):
        if name != "t_settle":
            raise WaveformError(f"no value for {name}")
        return 10.0

    with pytest.raises(WaveformError):
        modes.expression(text, lookup)


def test_parameter_built_from_another_follows_its_sweep(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param t_settle = 10  t_event = 0\n.param probe_first = {t_settle + 0.5}\n")
    names, value = modes.deck_params(deck, environ={"SIGNOFF_T_SETTLE": "20"})
    assert value("probe_first") == 20.5
