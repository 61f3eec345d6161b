# ----------------------------------------------------------------
# test_band.py  the band bench's five records and their sum
# ----------------------------------------------------------------
import stat

import pytest

from saddle_watch import band
from saddle_watch.band import BandError, deck_for_run, noise_uv
from saddle_watch.spice_die import SpiceError

VDD = 3.3
STEP = 0.01


def table(stop, high=(), low=()):
    """A wrdata table whose outputs are high over the given (rise, fall) intervals."""
    rows = [" time v(vdd) v(outh) v(outl)"]
    for index in range(int(stop / STEP) + 1):
        t = index * STEP
        level = [VDD if any(a <= t < b for a, b in intervals) else 0.0 for intervals in (high, low)]
        rows.append(f" {t:.9e} {VDD:.9e} {level[0]:.9e} {level[1]:.9e}")
    return "\n".join(rows) + "\n"


# Alarms that the schedules of the band decks expect, with each record's length
CLEAN = {
    "band_slow_high": table(27, high=[(5.0, 5.5)]),
    "band_slow_low": table(27, low=[(5.0, 5.5)]),
    "band_fast": table(9, high=[(1.05, 1.1)], low=[(3.05, 3.1)]),
    "band_silent_high": table(27),
    "band_silent_low": table(27),
}


def fake_ngspice(directory, tables, noise="noise_rms_uv        =  2.30891e+01", extra="", clamps="newton_pa = 0"):
    """A stand-in for ngspice that copies a prepared table for each record and prints its noise."""
    for name, text in tables.items():
        (directory / f"{name}.table").write_text(text)
    path = directory / "bin" / "ngspice"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"""#!/bin/sh
name="${{2%.sp}}"
cp "{directory}/$name.table" band.dat
echo '{noise}'
echo '{clamps}'
{extra}
""")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path.parent


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    work = tmp_path / "run"
    work.mkdir()
    return {"SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"}


def run_with(tmp_path, monkeypatch, signoff_env, tables, **fake):
    bin_dir = fake_ngspice(tmp_path, tables, **fake)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    return dict(band.run(signoff_env, str(band.Path(__file__).resolve().parent.parent)))


def test_deck_gets_the_header_and_netlist_and_root_includes():
    text = "title\n.include cells/top.spice\n.include /abs/x.inc\n.param a = 1\n"
    assert deck_for_run(text, "/h/header.spice", "/h/cells.spice", "/root") == (
        "title\n.include /h/header.spice\n.include /h/cells.spice\n"
        ".include /root/cells/top.spice\n.include /abs/x.inc\n.param a = 1\n")


def test_clean_records_give_no_error(tmp_path, monkeypatch, signoff_env):
    figures = run_with(tmp_path, monkeypatch, signoff_env, CLEAN)
    assert figures["errors"] == 0
    assert figures["noise_slow_high_uv"] == pytest.approx(23.0891)
    assert {name for name in figures if name.startswith("errors_")} == {
        "errors_slow_high", "errors_slow_low", "errors_fast", "errors_silent_high", "errors_silent_low"}
    # each record runs in a folder of its own
    assert (band.Path(signoff_env["SIGNOFF_DIR"]) / "band_fast" / "band.dat").is_file()


def test_each_record_is_judged_on_its_own_schedule(tmp_path, monkeypatch, signoff_env):
    # An alarm at 5 s answers a valid 0.15 Hz pulse but is a false alarm in a silent record
    tables = dict(CLEAN, band_silent_high=table(27, high=[(5.0, 5.5)]))
    figures = run_with(tmp_path, monkeypatch, signoff_env, tables)
    assert (figures["errors_slow_high"], figures["errors_silent_high"], figures["errors"]) == (0, 1, 1)


def test_errors_add_over_the_records(tmp_path, monkeypatch, signoff_env):
    # the 12 Hz record misses both valid pulses, and a silent one alarms on the wrong side
    tables = dict(CLEAN, band_fast=table(9), band_silent_low=table(27, low=[(3.0, 3.5)]))
    figures = run_with(tmp_path, monkeypatch, signoff_env, tables)
    assert (figures["errors_fast"], figures["errors_silent_low"], figures["errors"]) == (2, 1, 3)


def test_a_missed_slow_pulse_and_a_late_false_alarm_are_errors(tmp_path, monkeypatch, signoff_env):
    # no alarm on the negative valid pulse; an alarm at 20 s, outside its 1 to 11 s window
    tables = dict(CLEAN, band_slow_low=table(27, low=[(20.0, 20.5)]))
    figures = run_with(tmp_path, monkeypatch, signoff_env, tables)
    assert (figures["errors_slow_low"], figures["errors"]) == (2, 2)


def test_a_stopped_record_fails(tmp_path, monkeypatch, signoff_env):
    with pytest.raises(BandError):
        run_with(tmp_path, monkeypatch, signoff_env, CLEAN,
                 extra="echo 'doAnalyses: TRAN:  Timestep too small; time = 20'")


def test_a_record_without_its_table_fails(tmp_path, monkeypatch, signoff_env):
    from saddle_watch.waveform import WaveformError
    tables = {name: text for name, text in CLEAN.items() if name != "band_fast"}
    with pytest.raises((OSError, WaveformError, BandError)):
        run_with(tmp_path, monkeypatch, signoff_env, tables)


def test_a_log_without_the_noise_figure_fails():
    with pytest.raises(BandError):
        noise_uv("Circuit: band\nno measure here\n", "band_fast")


@pytest.mark.parametrize("clamps", ["newton_pa = 2.5", "newton clamps: 40 of 44 nets saved, no newton_pa"])
def test_a_record_whose_clamps_conducted_or_went_unread_fails(tmp_path, monkeypatch, signoff_env, clamps):
    with pytest.raises(SpiceError):
        run_with(tmp_path, monkeypatch, signoff_env, CLEAN, clamps=clamps)


def test_clamp_currents_are_printed(tmp_path, monkeypatch, signoff_env):
    figures = run_with(tmp_path, monkeypatch, signoff_env, CLEAN, clamps="newton_pa = 0.25")
    assert figures["newton_fast_pa"] == 0.25 and figures["newton_silent_low_pa"] == 0.25


def test_every_deck_has_a_schedule_and_a_length():
    from saddle_watch.events import read_schedule
    root = band.Path(__file__).resolve().parent.parent
    for source in band.DECKS:
        text = (root / source).read_text()
        assert read_schedule(root / source), source
        assert band.re.search(r"^\.csparam band_stop = \d+", text, band.re.MULTILINE), source
        assert ".include benches/band.inc" in text, source
