# ----------------------------------------------------------------
# test_trim_range.py  trim law, code pick and reject rate
# ----------------------------------------------------------------
import math
import subprocess
import sys

import pytest

from conftest import ROOT
from saddle_watch.trim_range import (ABOVE, BELOW, CODE_MAX, CODE_MIN, RangeError, code_offset_mv,
                                     mismatch_sigma, pick_code, reject_rate)

K = 20
HEADER = "sample,corner,trim0_hi_mv,code_hi,thr0_hi_mv,thr_hi_mv,trim0_lo_mv,code_lo,thr0_lo_mv,thr_lo_mv,miss\n"


# ----------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------
def test_offset_at_the_ends_of_the_range():
    assert code_offset_mv(7, K) == pytest.approx(33.605 * math.log(27 / 20), rel=1e-12)
    assert code_offset_mv(-8, K) == pytest.approx(-33.605 * math.log(28 / 20), rel=1e-12)
    assert code_offset_mv(0, K) == 0


# ----------------------------------------------------------------
# Code pick
# ----------------------------------------------------------------
@pytest.mark.parametrize("code", range(CODE_MIN, CODE_MAX + 1))
def test_exact_need_picks_its_code(code):
    pick = pick_code(code_offset_mv(code, K), K)
    assert (pick.code, pick.reject) == (code, None)
    assert pick.error_mv == pytest.approx(0, abs=1e-12)


def test_beyond_the_top_code_is_a_reject():
    pick = pick_code(code_offset_mv(CODE_MAX + 1, K), K)
    assert (pick.needed, pick.code, pick.reject) == (CODE_MAX + 1, CODE_MAX, ABOVE)


def test_beyond_the_bottom_code_is_a_reject():
    pick = pick_code(code_offset_mv(CODE_MIN - 1, K), K)
    assert (pick.needed, pick.code, pick.reject) == (CODE_MIN - 1, CODE_MIN, BELOW)


@pytest.mark.parametrize("end", [CODE_MAX, CODE_MIN])
def test_just_inside_either_end_is_kept(end):
    outward = 1 if end > 0 else -1
    middle = (code_offset_mv(end, K) + code_offset_mv(end + outward, K)) / 2
    inside = pick_code(middle - outward * 1e-6, K)
    outside = pick_code(middle + outward * 1e-6, K)
    assert (inside.code, inside.reject) == (end, None)
    assert outside.reject == (ABOVE if outward > 0 else BELOW)


@pytest.mark.parametrize("first, second", [(4.0, -6.5), (-6.5, 4.0), (-1.2, 9.3), (9.3, -1.2)])
def test_picks_follow_the_sign_of_the_correction(first, second):
    for correction in (first, second):
        pick = pick_code(correction, K)
        assert pick.reject is None
        assert math.copysign(1, pick.code) == math.copysign(1, correction)
        assert abs(pick.error_mv) <= pick.lsb_mv / 2 + 1e-12
        for neighbour in (pick.code - 1, pick.code + 1):
            assert abs(pick.error_mv) <= abs(code_offset_mv(neighbour, K) - correction) + 1e-12


def test_lsb_is_the_step_toward_the_target():
    pick = pick_code(code_offset_mv(3, K) + 0.1, K)
    assert pick.code == 3
    assert pick.lsb_mv == pytest.approx(code_offset_mv(4, K) - code_offset_mv(3, K))
    pick = pick_code(code_offset_mv(3, K) - 0.1, K)
    assert pick.lsb_mv == pytest.approx(code_offset_mv(3, K) - code_offset_mv(2, K))


# ----------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------
def test_no_spread_gives_no_rejects():
    assert reject_rate(K, 0.0, draws=2000, seed=1, rhigh_sigma=0.0, rppd_sigma=0.0) == 0


def test_same_draws_reject_more_with_a_smaller_unit():
    coarse = reject_rate(16, 0.04, draws=20000, seed=1)
    fine = reject_rate(32, 0.04, draws=20000, seed=1)
    assert fine > coarse > 0


def test_same_seed_gives_the_same_rate():
    assert reject_rate(K, 0.04, draws=5000, seed=7) == reject_rate(K, 0.04, draws=5000, seed=7)


# ----------------------------------------------------------------
# Population file
# ----------------------------------------------------------------
def test_committed_population_gives_its_sigma():
    sigma, dice = mismatch_sigma(ROOT / "doc" / "population.csv")
    assert dice == 30
    assert 0.01 < sigma < 0.1


def test_sigma_is_the_larger_relative_deviation(tmp_path):
    path = tmp_path / "population.csv"
    path.write_text("# generated\n" + HEADER
                    + "1,tt,0.26,0,0,0,0.25,0,0,0,\n2,tt,0.28,0,0,0,0.29,0,0,0,\n"
                    + "1,fast_hot,9,0,0,0,9,0,0,0,\n")
    sigma, dice = mismatch_sigma(path)
    assert dice == 2
    assert sigma == pytest.approx(0.04 / math.sqrt(2) / 0.27)


@pytest.mark.parametrize("text", [
    "sample,corner,trim0_hi_mv\n1,tt,0.27\n2,tt,0.28\n",
    HEADER + "1,tt,0.27,0,0,0,0.27,0,0,0,\n2,tt,abc,0,0,0,0.28,0,0,0,\n",
    HEADER + "1,tt,0.27,0,0,0,,0,0,0,\n2,tt,0.28,0,0,0,0.28,0,0,0,\n",
    HEADER + "1,slow_cold,0.27,0,0,0,0.27,0,0,0,\n2,fast_hot,0.28,0,0,0,0.28,0,0,0,\n",
    "",
], ids=["missing column", "non-numeric cell", "empty cell", "no tt rows", "empty file"])
def test_garbled_population_fails(tmp_path, text):
    path = tmp_path / "population.csv"
    path.write_text(text)
    with pytest.raises(RangeError):
        mismatch_sigma(path)


def test_missing_population_fails(tmp_path):
    with pytest.raises(OSError):
        mismatch_sigma(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [None, HEADER + "1,tt,0.27,0,0,0,x,0,0,0,\n"], ids=["missing file", "garbled"])
def test_command_exits_non_zero_without_a_table(tmp_path, text):
    path = tmp_path / "population.csv"
    if text is not None:
        path.write_text(text)
    run = subprocess.run([sys.executable, "-m", "saddle_watch.trim_range", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "trim_range:" in run.stderr
