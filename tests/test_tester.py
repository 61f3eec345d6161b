# ----------------------------------------------------------------
# test_tester.py  trim procedure on synthetic dies
# ----------------------------------------------------------------
import pytest

from saddle_watch import tester, threshold
from saddle_watch.tester import Counted, Lobe, TrimError

GAIN = 130.0


class SyntheticDie:
    """Threshold = zero + code * lsb + a step error at some codes, scaled at the corner."""

    def __init__(self, zero, lsb, step_error=None, corner_scale=1.0, late=0.0):
        self.zero, self.lsb, self.corner_scale = zero, lsb, corner_scale
        self.step_error = step_error or {}
        self.late = late
        self.redraw = 0.0
        self.calls = []

    def threshold(self, side, code, condition):
        value = self.zero[side] + code * self.lsb[side] + self.step_error.get(code, 0.0)
        if condition == "repeat":
            value += self.redraw
        return value * (self.corner_scale if condition == "corner" else 1.0)

    def pulse(self, side, amplitude_mv, code, condition):
        self.calls.append((side, amplitude_mv, code, condition))
        level = self.threshold(side, code, condition)
        peak = amplitude_mv * GAIN
        if amplitude_mv >= level:
            # A late comparator reads the trip level high by a share of the overdrive
            return Lobe(True, peak, (level + self.late * (amplitude_mv - level)) * GAIN)
        return Lobe(False, peak)


def die(high=0.250, low=0.250, lsb_high=0.0075, lsb_low=0.0075, **options):
    return SyntheticDie({"high": high, "low": low}, {"high": lsb_high, "low": lsb_low}, **options)


def test_known_code_is_picked():
    # (0.275 - 0.250) / 0.0075 = 3.33, so code 3
    result = tester.trim(die())
    assert result.sides["high"].code == 3
    assert result.sides["high"].lsb_mv == pytest.approx(0.0075, rel=1e-6)
    assert result.sides["high"].trimmed_mv == pytest.approx(0.2725, rel=1e-6)


def test_lsb_of_twice_the_size_halves_the_code():
    assert tester.trim(die(lsb_high=0.015)).sides["high"].code == 2


def test_high_threshold_gets_negative_code():
    # (0.275 - 0.303) / 0.0075 = -3.73, so code -4
    assert tester.trim(die(high=0.303)).sides["high"].code == -4


def test_sides_kept_apart_in_both_orders():
    first = tester.trim(die(high=0.250, low=0.303))
    assert (first.sides["high"].code, first.sides["low"].code) == (3, -4)
    second = tester.trim(die(high=0.303, low=0.250))
    assert (second.sides["high"].code, second.sides["low"].code) == (-4, 3)


def test_swapped_code_direction_fails():
    with pytest.raises(TrimError):
        tester.trim(die(lsb_high=-0.0075))


def test_code_clamped_to_range():
    assert tester.trim(die(high=0.150)).sides["high"].code == tester.CODE_MAX
    assert tester.trim(die(high=0.400)).sides["high"].code == tester.CODE_MIN


@pytest.mark.parametrize("offset_lsb, code, clipped", [(-12, 7, True), (12, -8, True), (-7, 7, False), (8, -8, False)])
def test_die_that_clips_at_either_end_is_a_reject(offset_lsb, code, clipped):
    # Threshold offset_lsb LSB off the target at code 0; the range is -8 to +7
    trim = tester.trim(die(high=tester.TARGET_MV + offset_lsb * 0.0075)).sides["high"]
    assert trim.code == code
    if clipped:
        assert f"code {-offset_lsb} leaves" in trim.reject and "misses" in trim.reject
    else:
        assert trim.reject == "" and trim.trimmed_mv == pytest.approx(tester.TARGET_MV)


def test_trimmed_miss_of_more_than_one_lsb_is_a_reject():
    # Code 5 lands 1.67 LSB low and code 6 2.33 LSB high, so code 5 stays and misses
    start = tester.TARGET_MV - 5 * 0.0075
    trim = tester.trim(die(high=start, step_error={5: -0.0125, 6: 0.010})).sides["high"]
    assert trim.code == 5 and not trim.moved
    assert "misses" in trim.reject and "1.7 LSB" in trim.reject and "leaves" not in trim.reject
    # A miss of 0.9 LSB is kept
    assert tester.trim(die(high=start, step_error={5: -0.00675, 6: 0.010})).sides["high"].reject == ""


def test_rejected_side_is_flagged_in_the_threshold_figures():
    figures = dict(threshold.run(die(high=tester.TARGET_MV - 12 * 0.0075, low=0.250), corner_is_trim=False))
    assert (figures["reject_hi"], figures["reject_lo"]) == (1, 0)
    figures = dict(threshold.run(die(high=0.250, low=tester.TARGET_MV + 12 * 0.0075), corner_is_trim=False))
    assert (figures["reject_hi"], figures["reject_lo"]) == (0, 1)


def test_check_moves_one_code_on_a_bowed_trim():
    # Code 3 lands 8.5 uV low, so code 4 (7 uV high) is nearer the target
    result = tester.trim(die(step_error={3: -0.008}))
    trim = result.sides["high"]
    assert trim.moved
    assert trim.code == 4
    assert trim.trimmed_mv == pytest.approx(0.280)


def test_search_confirms_within_a_quarter_lsb():
    found = tester.search(die(), "high", 0, "trim", 0.0075, 0.5)
    assert found.below_mv < 0.250 <= found.above_mv
    assert found.above_mv - found.below_mv == pytest.approx(0.0075 / 2)


def test_die_that_never_trips_fails():
    with pytest.raises(TrimError):
        tester.search(die(high=5.0), "high", 0, "trim", 0.0075, 0.5)


def test_transient_limit_is_enforced():
    counted = Counted(die(), limit=3)
    with pytest.raises(TrimError):
        tester.trim(counted)


def test_threshold_run_figures():
    figures = dict(threshold.run(die(high=0.250, low=0.303, corner_scale=1.1), corner_is_trim=False))
    assert figures["code_hi"] == 3 and figures["code_lo"] == -4
    assert figures["thr_hi_mv"] == pytest.approx(0.2725 * 1.1, abs=0.0075 / 4)
    assert figures["thr_lo_mv"] == pytest.approx(0.2730 * 1.1, abs=0.0075 / 4)
    assert figures["redo_hi_uv"] == 0 and figures["redo_lo_uv"] == 0
    assert figures["transients"] <= tester.TRANSIENT_LIMIT
    assert "thr0_hi_mv" not in figures
    # Per side at the tester: a search of four pulses, one LSB probe and one check
    assert figures["tester_s"] == tester.tester_seconds(12)


def test_threshold_run_at_the_trim_corner_gives_untrimmed():
    figures = dict(threshold.run(die(high=0.250, low=0.300), corner_is_trim=True))
    assert figures["thr0_hi_mv"] == pytest.approx(0.250)
    assert figures["thr0_lo_mv"] == pytest.approx(0.300)
    assert figures["transients"] <= tester.TRANSIENT_LIMIT


def test_threshold_run_at_the_trim_condition_reuses_the_trim():
    # Sensor at the trim level: the corner search is only the bracket about the
    # trim's own check, and the untrimmed figure is the trim's code-0000 search
    elsewhere = dict(threshold.run(die(high=0.250, low=0.300), corner_is_trim=True, corner_vsens=1.0))
    synthetic = die(high=0.250, low=0.300)
    figures = dict(threshold.run(synthetic, corner_is_trim=True, corner_vsens=tester.TRIM_VSENS))
    assert figures["transients"] == elsewhere["transients"] - 4
    assert figures["thr0_hi_mv"] == pytest.approx(0.250, abs=0.0075 / 4)
    assert figures["thr0_lo_mv"] == pytest.approx(0.300, abs=0.0075 / 4)
    assert figures["thr_hi_mv"] == pytest.approx(0.2725, abs=0.0075 / 4)
    assert figures["thr_lo_mv"] == pytest.approx(0.2775, abs=0.0075 / 4)
    corner = [call for call in synthetic.calls if call[3] == "corner"]
    assert [call[2] for call in corner] == [3, 3, -3, -3]


def test_late_comparator_is_refined():
    # From 0.5 mV a 5% late trip reads 12.5 uV high, over two quarter LSBs
    found = tester.search(die(late=0.05), "high", 0, "trim", 0.0075, 0.5)
    assert found.below_mv < 0.250 <= found.above_mv
    with pytest.raises(TrimError):
        tester.search(die(late=0.05), "high", 0, "trim", 0.0075, 0.5, refine=False)


def test_repeat_on_another_draw_fails():
    # A die whose code-0000 threshold moved by half an LSB between runs
    moved = die()
    moved.redraw = 0.0075 / 2
    with pytest.raises(TrimError):
        threshold.run(moved, corner_is_trim=False)
