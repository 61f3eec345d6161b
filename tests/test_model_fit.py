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
