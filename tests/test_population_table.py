# ----------------------------------------------------------------
# test_population_table.py  trim population collected from run folders
# ----------------------------------------------------------------
import csv

import pytest

from saddle_watch import population_table
from saddle_watch.population_table import TableError


def figures(thr_hi=0.27, thr_lo=0.28, thr0_hi=0.26, thr0_lo=0.30, code_hi=3, code_lo=-5):
    return (f"tester_s = 572\ntrim0_hi_mv = 0.25\nlsb_hi_uv = 7.8\ncode_hi = {code_hi}\ntrim_hi_mv = 0.273\n"
            f"reject_hi = 0\ntrim0_lo_mv = 0.31\nlsb_lo_uv = 7.3\ncode_lo = {code_lo}\ntrim_lo_mv = 0.272\n"
            f"reject_lo = 0\nthr_hi_mv = {thr_hi}\nthr_lo_mv = {thr_lo}\nthr0_hi_mv = {thr0_hi}\n"
            f"thr0_lo_mv = {thr0_lo}\nredo_hi_uv = 0\nredo_lo_uv = 0\ntransients = 26\nreruns = 0\n")


def runs(folder, cases):
    for (corner, sample), text in cases.items():
        run = folder / f"{corner}_vsens_0.6_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return folder


@pytest.fixture
def population(tmp_path):
    return runs(tmp_path / "spec", {
        ("tt", 1): figures(),
        ("fast_hot", 1): figures(thr_hi=0.36),
        ("tt", 2): figures(thr0_lo=0.21),
        ("slow_cold", 2): figures(),
        ("tt", 3): "threshold: more than 30 transients\n",
    })


def test_rows_read(population):
    rows = population_table.parse([population])
    first = rows[0]
    assert (first["sample"], first["corner"]) == (1, "fast_hot")
    assert first["thr_hi_mv"] == 0.36 and first["code_lo"] == -5 and first["thr0_lo_mv"] == 0.30
    assert first["lsb_lo_uv"] == 7.3 and first["reject_hi"] == 0 and first["reject"] == ""


def test_die_outside_after_trim(population):
    per_die = population_table.dice(population_table.parse([population]))
    assert per_die[1] == (True, False)
    assert per_die[2] == (False, True)
    assert per_die[3] == (None, None)


def test_worst_corner_decides_in_both_orders(tmp_path):
    first = runs(tmp_path / "a", {("tt", 1): figures(), ("fast_hot", 1): figures(thr_lo=0.219)})
    second = runs(tmp_path / "b", {("fast_hot", 1): figures(thr_lo=0.219)})
    third = runs(tmp_path / "c", {("tt", 1): figures()})
    assert population_table.dice(population_table.parse([first]))[1] == (True, False)
    assert population_table.dice(population_table.parse([second, third]))[1] == (True, False)
    assert population_table.dice(population_table.parse([third, second]))[1] == (True, False)


def test_summary_lists_misses_and_outside(population):
    text = population_table.summary(population_table.parse([population]))
    assert "dice 3, measured 2" in text
    assert "1 untrimmed, 1 trimmed" in text
    assert "trimmed outside: sample 1" in text
    assert "listed misses): sample 3" in text
    assert "rejected dice: 0" in text
    assert "0.308 mV at some corner: 1, sample 1" in text


def test_margins_known_answer(tmp_path):
    # 0.244 mV is 10.9% above 0.22 and 1.0% under 0.2464, 0.320 mV is 8.6% under 0.35 and 3.9% over 0.308
    folder = runs(tmp_path / "spec", {("tt", 1): figures(thr_hi=0.244, thr_lo=0.320)})
    span = population_table.trimmed_ranges(population_table.parse([folder]))["tt"]
    assert span.low_pct == pytest.approx(10.909, abs=1e-3)
    assert span.high_pct == pytest.approx(8.571, abs=1e-3)
    assert span.margin_low_pct == pytest.approx(-0.974, abs=1e-3)
    assert span.margin_high_pct == pytest.approx(-3.896, abs=1e-3)


@pytest.mark.parametrize("first, second, lowest, highest", [
    ((0.25, 0.31), (0.24, 0.30), (0.24, 2), (0.31, 1)),
    ((0.24, 0.30), (0.25, 0.31), (0.24, 1), (0.31, 2)),
    ((0.30, 0.24), (0.24, 0.30), (0.24, 1), (0.30, 1)),
])
def test_lowest_and_highest_in_both_orders(tmp_path, first, second, lowest, highest):
    folder = runs(tmp_path / "spec", {("tt", 1): figures(*first), ("tt", 2): figures(*second),
                                      ("fast_hot", 1): figures(0.33, 0.23)})
    rows = population_table.parse([folder])
    for order in (rows, rows[::-1]):
        span = population_table.trimmed_ranges(order)["tt"]
        assert ((span.lowest_mv, span.lowest_sample), (span.highest_mv, span.highest_sample)) == (lowest, highest)


@pytest.mark.parametrize("first, second, largest", [
    ((5, -2), (1, -7), (2, "lo", -7, 0.28)),
    ((1, -7), (5, -2), (1, "lo", -7, 0.28)),
    ((6, 0), (0, -6), (1, "hi", 6, 0.27)),
])
def test_largest_code_at_fast_hot_in_both_orders(tmp_path, first, second, largest):
    # A larger code at tt must not count
    folder = runs(tmp_path / "spec", {("fast_hot", 1): figures(code_hi=first[0], code_lo=first[1]),
                                      ("fast_hot", 2): figures(code_hi=second[0], code_lo=second[1]),
                                      ("tt", 3): figures(code_hi=-8)})
    rows = population_table.parse([folder])
    for order in (rows, rows[::-1]):
        assert population_table.largest_code(order) == largest
    assert population_table.codes_used(rows)["fast_hot"] == (min(first + second), max(first + second))


def test_reject_counted_with_its_reason(population, cases, tmp_path):
    runs(population, {("tt", 4): (cases / "population_reject.log").read_text()})
    rows = population_table.parse([population])
    reason = "high side: code 9 leaves -8 to 7, trimmed 0.2580 mV misses 0.273 mV by 2.0 LSB"
    assert [row["reject"] for row in rows if row["sample"] == 4] == [reason]
    text = population_table.summary(rows)
    assert f"rejected dice: 1\n  sample 4: tt {reason}\n" in text

    out = tmp_path / "population.csv"
    assert population_table.main(["population_table", str(out), str(population)]) == 0
    written = list(csv.DictReader(out.read_text().splitlines()[1:]))
    flagged = [(row["sample"], row["reject_hi"], row["reject"]) for row in written if row["reject"]]
    assert flagged == [("4", "1", reason)]


@pytest.mark.parametrize("old, new", [
    ("reject_hi = 0\n", ""),
    ("reject_hi = 0", "reject_hi = no"),
    ("reject_hi = 0", "reject_hi = 2"),
    ("reject_hi = 0", "reject_hi = 1"),
])
def test_missing_garbled_or_unexplained_reject_fails(tmp_path, old, new):
    folder = runs(tmp_path / "spec", {("tt", 1): figures().replace(old, new)})
    with pytest.raises(TableError):
        population_table.parse([folder])


def test_run_without_figures_stays_a_miss(population, cases):
    runs(population, {("fast_hot", 2): (cases / "population_failed.log").read_text()})
    rows = population_table.parse([population])
    failed = [row for row in rows if (row["sample"], row["corner"]) == (2, "fast_hot")][0]
    assert failed["miss"] == "threshold: more than 30 transients"
    assert failed["reject"].startswith("high side: code -10 leaves")
    assert population_table.dice(rows)[2] == (None, None)
    assert population_table.dice(rows, 0.2464, 0.308)[2] == (None, None)
    assert population_table.trimmed_ranges(rows).keys() == {"tt", "fast_hot"}
    assert "listed misses): sample 2, 3" in population_table.summary(rows)


def test_missing_figure_fails(tmp_path):
    folder = runs(tmp_path / "spec", {("tt", 1): figures().replace("thr0_lo_mv = 0.3\n", "")})
    with pytest.raises(TableError):
        population_table.parse([folder])


def test_garbled_figure_fails(tmp_path):
    folder = runs(tmp_path / "spec", {("tt", 1): figures().replace("thr_hi_mv = 0.27", "thr_hi_mv = low")})
    with pytest.raises(TableError):
        population_table.parse([folder])


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "tt_vsens_0.6_sample_1").mkdir(parents=True)
    with pytest.raises(TableError):
        population_table.parse([tmp_path / "spec"])


def test_empty_or_missing_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(TableError):
        population_table.parse([tmp_path / "spec"])
    assert population_table.main(["population_table", str(tmp_path / "out.csv"), str(tmp_path / "none")]) == 1


def test_csv_written(population, tmp_path):
    out = tmp_path / "population.csv"
    assert population_table.main(["population_table", str(out), str(population)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make population")
    rows = list(csv.reader(lines[1:]))
    assert rows[0][:3] == ["sample", "corner", "trim0_hi_mv"]
    assert rows[-1][0] == "3" and rows[-1][-1] == "threshold: more than 30 transients"
