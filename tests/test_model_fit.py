# ----------------------------------------------------------------
# test_model_fit.py  model parameters from block figures
# ----------------------------------------------------------------
import cmath
import math

import pytest

from saddle_watch.model_bench import error_pct
from saddle_watch.model_fit import FitError, amplifier, comparators, figures, model_card

DC_GAIN, GBW, SECOND_POLE, BETA = 7.0e4, 104e3, 19e3, 1 / 145


def loop(f):
    first = GBW / DC_GAIN
    return DC_GAIN * BETA / ((1 + 1j * f / first) * (1 + 1j * f / SECOND_POLE))


def loop_figures():
    low, high = 1.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    return {
        "loop_1hz_db": 20 * math.log10(abs(loop(1.0))),
        "beta_100hz_db": 20 * math.log10(BETA),
        "ugf_hz": ugf,
        "pm_deg": 180 + math.degrees(cmath.phase(loop(ugf))),
    }


def test_two_pole_amplifier_recovered():
    fitted = amplifier(**loop_figures())
    assert fitted["dc_gain"] == pytest.approx(DC_GAIN, rel=0.02)
    assert fitted["gbw"] == pytest.approx(GBW, rel=0.01)
    assert fitted["second_pole"] == pytest.approx(SECOND_POLE, rel=0.01)
    assert fitted["r2"] / fitted["r1"] == pytest.approx(144, rel=1e-6)


def test_amplifier_out_of_range_fails():
    bad = loop_figures()
    bad["pm_deg"] = 95
    with pytest.raises(FitError):
        amplifier(**bad)
    bad = loop_figures()
    bad["beta_100hz_db"] = 3
    with pytest.raises(FitError):
        amplifier(**bad)


def test_comparator_figures():
    fitted = comparators(30.7, 30.5, 9.8, 9.6, 36.2, 35.9, 40.2, 39.5)
    assert fitted["i_string"] == pytest.approx(30.6e-3 / (3 * 104e3), rel=1e-9)
    assert fitted["offset_h"] == pytest.approx((36.2 - 30.6 - 4.9) * 1e-3, rel=1e-9)
    assert fitted["offset_l"] == pytest.approx((35.9 - 30.6 - 4.8) * 1e-3, rel=1e-9)
    # Four units of 1/20 move the trip by 20 ln(24/20) = 3.646 steps at code 0
    assert fitted["lsb_h"] == pytest.approx(4.0e-3 / 3.6464311, rel=1e-6)
    assert fitted["lsb_l"] == pytest.approx(3.6e-3 / 3.6464311, rel=1e-6)
    assert fitted["hyst_h"] == pytest.approx(9.8e-3) and fitted["hyst_l"] == pytest.approx(9.6e-3)


def test_code_that_lowers_the_trip_gives_a_negative_lsb():
    assert comparators(30.7, 30.7, 9.8, 9.8, 40.2, 36.0, 36.2, 40.0)["lsb_h"] < 0


def test_figures_read_and_missing():
    log = "ugf_hz = 719.8\npm_deg = 87.79\n"
    assert figures(log, ("ugf_hz", "pm_deg")) == {"ugf_hz": 719.8, "pm_deg": 87.79}
    with pytest.raises(FitError):
        figures(log, ("ugf_hz", "loop_1hz_db"))
    with pytest.raises(FitError):
        figures("ugf_hz = fast\n", ("ugf_hz",))


CARD = """.model saddle_watch_va_model saddle_watch
+ dc_gain      = 7.0e4
+ gbw          = 104k
"""


def test_model_card_replaces_values():
    text = model_card(CARD, {"gbw": 98765.4})
    assert "+ gbw          = 98765.4" in text and "+ dc_gain      = 7.0e4" in text


def test_model_card_unknown_parameter_fails():
    with pytest.raises(FitError):
        model_card(CARD, {"second_pole": 19e3})


def test_error_is_relative_to_the_transistors():
    assert error_pct(0.27, 0.30) == pytest.approx(10.0)
    assert error_pct(0.30, 0.27) == pytest.approx(11.111, rel=1e-4)


class Step:
    """A die whose first lobe trips from a fixed amplitude."""

    def __init__(self, threshold_mv):
        self.threshold_mv = threshold_mv

    def pulse(self, side, amplitude_mv, code, condition):
        from saddle_watch.tester import Lobe
        return Lobe(amplitude_mv >= self.threshold_mv, 40.0, 36.0)


def test_bisection_finds_the_step():
    from saddle_watch.model_bench import bisect_threshold
    from saddle_watch.tester import Counted
    found = bisect_threshold(Counted(Step(0.2731), 20), "high", 0, 0.27)
    assert found == pytest.approx(0.2731, abs=0.0003)


def test_bisection_widens_its_bracket_both_ways():
    from saddle_watch.model_bench import bisect_threshold
    from saddle_watch.tester import Counted
    assert bisect_threshold(Counted(Step(0.40), 40), "low", 0, 0.27) == pytest.approx(0.40, abs=0.003)
    assert bisect_threshold(Counted(Step(0.20), 40), "low", 0, 0.27) == pytest.approx(0.20, abs=0.003)


def test_bisection_outside_its_widest_bracket_fails():
    from saddle_watch.model_bench import bisect_threshold
    from saddle_watch.tester import Counted, TrimError
    with pytest.raises(TrimError):
        bisect_threshold(Counted(Step(0.50), 40), "low", 0, 0.27)
    with pytest.raises(TrimError):
        bisect_threshold(Counted(Step(0.10), 40), "low", 0, 0.27)


# A stand-in for ngspice that answers the fit's decks: fixed block figures,
# and lobe decks that trip where the drive passes a trip level of each code.
FAKE_FIT_NGSPICE = r'''
import re, sys
deck = open(sys.argv[2]).read()
trips = {0: (32.2, 32.1), 4: (39.4, 39.2)}
if "loop gain" in deck:
    print("loop_1hz_db = 55.8\nbeta_100hz_db = -43.2\nugf_hz = 885\npm_deg = 87.5")
elif "operating point" in deck:
    print("step_h_mv = 26.9\nstep_l_mv = 26.8\nvctr_v = 0.39\nr_centre_ohm = 330000")
elif "ramp" in deck:
    print("hi_rise_mv = HI_RISE\nhi_fall_mv = 21.5\nlo_rise_mv = -32.3\nlo_fall_mv = -21.5")
else:
    code = int(re.search(r"lobes at code (\d+)", deck).group(1))
    high, low = (abs(float(x)) * 1e3 for x in re.findall(r"([-+]?\d\.\d+e[-+]\d+) \* sin", deck))
    print(f"tripped_h = {int(high >= trips[code][0])}\ntripped_l = {int(low >= trips[code][1])}")
if "newton_current.ngs" in deck:
    print("newton_pa = 0")
'''


def fake_fitter(tmp_path, monkeypatch, hi_rise):
    import os
    import stat
    import sys
    from saddle_watch.model_fit import Fitter
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = FAKE_FIT_NGSPICE.replace("HI_RISE", str(hi_rise))
    (bin_dir / "ngspice").write_text(f"#!{sys.executable}\n{script}")
    (bin_dir / "ngspice").chmod(0o755 | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return Fitter("header.spice", "netlist.spice", str(tmp_path), str(work)), work


@pytest.mark.parametrize("hi_rise, runs", [(32.3, 15), (30.0, 21)])
def test_fit_searches_both_codes_side_by_side(tmp_path, monkeypatch, hi_rise, runs):
    fitter, work = fake_fitter(tmp_path, monkeypatch, hi_rise)
    _, measured = fitter.fit()
    # a 4 mV bracket in six steps ends within 62.5 uV above the trip
    for name, trip in (("trip_h_mv", 32.2), ("trip_l_mv", 32.1), ("trip4_h_mv", 39.4), ("trip4_l_mv", 39.2)):
        assert trip <= measured[name] <= trip + 0.0626, name
    assert measured["pm_deg"] == 87.5 and measured["step_l_mv"] == 26.8 and measured["hi_fall_mv"] == 21.5
    # 3 block runs and 6 a search; where the ramp reads 2.3 mV low, the
    # code-4 trip lies above the ramp's bracket (30.0 + 6.4 + 2.5 mV) and is
    # searched again about the code-0 trip
    assert fitter.count == runs and len(list(work.glob("fit*.sp"))) == runs


def test_fit_whose_code_0_bracket_misses_the_trip_fails(tmp_path, monkeypatch):
    fitter, _ = fake_fitter(tmp_path, monkeypatch, 20.0)
    with pytest.raises(FitError, match="OUTH at code 0"):
        fitter.fit()
