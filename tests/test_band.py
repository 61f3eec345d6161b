# ----------------------------------------------------------------
# test_band.py  the band bench's two records and their sum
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


# Alarms that the schedules of benches/band_valid.sp and band_silent.sp expect
VALID_CLEAN = dict(high=[(5.0, 5.5), (53.05, 53.1)], low=[(31.0, 31.5), (55.05, 55.1)])


def fake_ngspice(directory, tables, noise="noise_rms_uv        =  2.30891e+01", extra="", clamps="newton_pa = 0"):
    """A stand-in for ngspice that copies a prepared table for each record and prints its noise."""
    for name, text in tables.items():
        (directory / f"{name}.table").write_text(text)
    path = directory / "bin" / "ngspice"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"""#!/bin/sh
name="${{2%.sp}}"
cp "{directory}/$name.table" "$name.dat"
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
    figures = run_with(tmp_path, monkeypatch, signoff_env,
                       {"band_valid": table(61, **VALID_CLEAN), "band_silent": table(53)})
    assert figures["errors"] == 0
    assert figures["noise_valid_uv"] == pytest.approx(23.0891)


def test_each_record_is_judged_on_its_own_schedule(tmp_path, monkeypatch, signoff_env):
    # An alarm at 2 s answers the valid record's first pulse but is a false alarm in the silent one
    figures = run_with(tmp_path, monkeypatch, signoff_env,
                       {"band_valid": table(61, **VALID_CLEAN), "band_silent": table(53, high=[(2.0, 2.5)])})
    assert (figures["errors_valid"], figures["errors_silent"], figures["errors"]) == (0, 1, 1)


def test_errors_add_over_both_records(tmp_path, monkeypatch, signoff_env):
    missing_fast = dict(high=[(5.0, 5.5)], low=[(31.0, 31.5)])
    figures = run_with(tmp_path, monkeypatch, signoff_env,
                       {"band_valid": table(61, **missing_fast), "band_silent": table(53, low=[(30.0, 30.5)])})
    assert (figures["errors_valid"], figures["errors_silent"], figures["errors"]) == (2, 1, 3)


def test_a_stopped_record_fails(tmp_path, monkeypatch, signoff_env):
    with pytest.raises(BandError):
        run_with(tmp_path, monkeypatch, signoff_env,
                 {"band_valid": table(61, **VALID_CLEAN), "band_silent": table(53)},
                 extra="echo 'doAnalyses: TRAN:  Timestep too small; time = 20'")


def test_a_log_without_the_noise_figure_fails():
    with pytest.raises(BandError):
        noise_uv("Circuit: band\nno measure here\n", "band_valid")


@pytest.mark.parametrize("clamps", ["newton_pa = 2.5", "newton clamps: 40 of 44 nets saved, no newton_pa"])
def test_a_record_whose_clamps_conducted_or_went_unread_fails(tmp_path, monkeypatch, signoff_env, clamps):
    with pytest.raises(SpiceError):
        run_with(tmp_path, monkeypatch, signoff_env,
                 {"band_valid": table(61, **VALID_CLEAN), "band_silent": table(53)}, clamps=clamps)


def test_clamp_currents_are_printed(tmp_path, monkeypatch, signoff_env):
    figures = run_with(tmp_path, monkeypatch, signoff_env,
                       {"band_valid": table(61, **VALID_CLEAN), "band_silent": table(53)}, clamps="newton_pa = 0.25")
    assert figures["newton_valid_pa"] == 0.25 and figures["newton_silent_pa"] == 0.25
