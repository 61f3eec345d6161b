# ----------------------------------------------------------------
# test_budget.py  threshold budget terms
# ----------------------------------------------------------------
import pytest

from saddle_watch.budget import terms, window
from saddle_watch.model_fit import FitError


def ramp(rise, fall, low_rise, low_fall):
    return {"hi_rise_mv": rise, "hi_fall_mv": fall, "lo_rise_mv": low_rise, "lo_fall_mv": low_fall}


def test_window_of_known_trips():
    found = window({"step_h_mv": 31.0, "step_l_mv": 30.0}, ramp(36.0, 26.0, -35.0, -25.0))
    assert found == {"step_mv": 30.5, "hysteresis_mv": 10.0, "trip_mv": 35.5}


def test_swapped_trip_edges_fail():
    with pytest.raises(FitError):
        window({"step_h_mv": 31.0, "step_l_mv": 30.0}, ramp(26.0, 36.0, -25.0, -35.0))


def test_terms_in_both_directions():
    trim = {"step_mv": 30.0, "hysteresis_mv": 10.0, "trip_mv": 36.0}
    hot = {"step_mv": 30.9, "hysteresis_mv": 11.44, "trip_mv": 37.62}
    found = terms(trim, hot)
    assert found["string_step_pct"] == pytest.approx(2.5)
    assert found["half_hysteresis_pct"] == pytest.approx(2.0)
    assert found["dc_trip_pct"] == pytest.approx(4.5)
    back = terms(hot, trim)
    assert back["string_step_pct"] == pytest.approx(-0.9 / 37.62 * 100)
    assert back["half_hysteresis_pct"] < 0 and back["dc_trip_pct"] < 0
