# ----------------------------------------------------------------
# test_operating_points_table.py  operating points from run folders
# ----------------------------------------------------------------
import csv

import pytest

from saddle_watch import operating_points_table
from saddle_watch.operating_points_table import TableError


def runs(folder, cases, logs):
    for (corner, vsens, sample), case in logs.items():
        run = folder / f"{corner}_vsens_{vsens}_sample_{sample}"
        run.mkdir(parents=True)
        if case is not None:
            text = (cases / case).read_text() if case.endswith(".log") else case
            (run / "command.log").write_text(text)
    return folder


@pytest.fixture
def sweep(tmp_path, cases):
    return runs(tmp_path / "spec", cases, {
        ("tt", 0.3, 1): "op_run_ok.log",
        ("slow_cold", 0.3, 1): "op_run_ok.log",
        ("slow_cold", 0.45, 1): "op_run_failed.log",
        ("tt", 0.45, 1): "Traceback (most recent call last):\nKeyError: 'SIGNOFF_VSENS'\n",
    })


def test_known_answer(tmp_path, cases):
    folder = runs(tmp_path / "spec", cases, {("slow_cold", 0.4, 2): "op_run_ok.log"})
    rows = {row["point"]: row for row in operating_points_table.parse([folder])}
    assert len(rows) == 19
    trim, corner = rows["trim"], rows["corner"]
    assert (trim["method"], trim["iterations"], trim["steps"]) == ("gmin", 2356, 0)
    assert (corner["method"], corner["iterations"], corner["steps"]) == ("newton", 22, 2)
    assert corner["converged"] == 1 and corner["failure"] == ""
    assert (corner["corner"], corner["vsens"], corner["sample"], corner["condition"]) == ("slow_cold", 0.4, 2, "corner")
    assert corner["aout_v"] == pytest.approx(0.400111, rel=1e-6)
    assert trim["cin_v"] == pytest.approx(0.519273, rel=1e-6)
    assert (rows["corner_lo_m1"]["th_code"], rows["corner_lo_m1"]["tl_code"]) == (0, -1)
    assert (rows["corner_lo_m1"]["method"], rows["corner_lo_m1"]["iterations"]) == ("gmin", 2313)
    assert (rows["repeat"]["condition"], rows["repeat"]["steps"], rows["repeat"]["aout_v"]) == ("repeat", 2, 0.600108)


def test_failed_point_is_listed_with_its_reason(sweep):
    rows = operating_points_table.parse([sweep])
    failed = operating_points_table.failures(rows)
    reasons = {(row["corner"], row["vsens"], row["point"]): (row["method"], row["failure"]) for row in failed}
    assert reasons[("slow_cold", 0.45, "corner")] == ("failed", "ngspice says 'source stepping failed'")
    assert reasons[("slow_cold", 0.45, "repeat")] == ("not_run", "not run, an earlier point failed")
    assert ("slow_cold", 0.45, "trim") not in reasons


def test_run_without_figures_fails_every_point(sweep):
    rows = [row for row in operating_points_table.parse([sweep]) if row["corner"] == "tt" and row["vsens"] == 0.45]
    assert len(rows) == 19 and {(row["converged"], row["method"]) for row in rows} == {(0, "no_figures")}
    assert rows[0]["failure"] == "KeyError: 'SIGNOFF_VSENS'"


def test_missing_run_folder_is_a_failed_row(tmp_path, cases):
    folder = runs(tmp_path / "spec", cases, {("tt", 0.3, 1): "op_run_ok.log", ("tt", 0.35, 2): "op_run_ok.log"})
    rows = operating_points_table.parse([folder])
    holes = {(row["vsens"], row["sample"]) for row in rows if row["method"] == "no_run"}
    assert holes == {(0.3, 2), (0.35, 1)}
    assert len(rows) == 4 * 19


def test_summary_counts_per_corner(sweep):
    lines = list(operating_points_table.summary(operating_points_table.parse([sweep])))
    assert lines[0] == ("tt: 19 converged, 19 failed, 0 not run of 38 (newton 15, gmin 4, source 0, "
                        "from a nearer code's point 0, restarted from a transient point 0)")
    assert lines[1] == ("slow_cold: 20 converged, 1 failed, 17 not run of 38 (newton 15, gmin 5, source 0, "
                        "from a nearer code's point 0, restarted from a transient point 0)")
    assert sum(line.startswith("failed: ") for line in lines) == 37


@pytest.mark.parametrize("method, counts", [
    ("restart_gmin", "from a nearer code's point 0, restarted from a transient point 1"),
    ("neighbour_newton", "from a nearer code's point 1, restarted from a transient point 0"),
])
def test_point_solved_after_a_first_failure_counts_as_converged(tmp_path, cases, method, counts):
    text = (cases / "op_run_ok.log").read_text().replace("trim_method = gmin", f"trim_method = {method}", 1)
    folder = runs(tmp_path / "spec", cases, {("slow_cold", 0.3, 16): text})
    rows = operating_points_table.parse([folder])
    trim = next(row for row in rows if row["point"] == "trim" and row["sample"] == 16)
    assert trim["converged"] == 1 and trim["method"] == method
    lines = list(operating_points_table.summary(rows))
    assert lines[0].endswith(f"(newton 15, gmin 3, source 0, {counts})")
    # such a point that did not converge is a contradiction in the log, so it fails
    bad = text.replace("trim_converged = 1", "trim_converged = 0", 1)
    with pytest.raises(TableError):
        operating_points_table.parse([runs(tmp_path / "other", cases, {("slow_cold", 0.3, 16): bad})])


def test_a_method_the_table_does_not_know_fails(tmp_path, cases):
    text = (cases / "op_run_ok.log").read_text().replace("trim_method = gmin", "trim_method = neighbor_newton", 1)
    with pytest.raises(TableError):
        operating_points_table.parse([runs(tmp_path / "spec", cases, {("slow_cold", 0.5, 2): text})])


def test_missing_log_fails(tmp_path, cases):
    folder = runs(tmp_path / "spec", cases, {("tt", 0.3, 1): "op_run_ok.log", ("tt", 0.3, 2): None})
    with pytest.raises(TableError, match="no command.log"):
        operating_points_table.parse([folder])


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(TableError):
        operating_points_table.parse([tmp_path / "none"])
    (tmp_path / "spec").mkdir()
    with pytest.raises(TableError):
        operating_points_table.parse([tmp_path / "spec"])


def test_garbled_line_fails(tmp_path, cases):
    folder = runs(tmp_path / "spec", cases, {("tt", 0.3, 1): "op_run_garbled.log"})
    with pytest.raises(TableError, match="corner_aout_v"):
        operating_points_table.parse([folder])


def test_missing_figure_fails(tmp_path, cases):
    text = (cases / "op_run_ok.log").read_text().replace("repeat_steps = 2\n", "")
    folder = runs(tmp_path / "spec", cases, {("tt", 0.3, 1): text})
    with pytest.raises(TableError, match="repeat_steps"):
        operating_points_table.parse([folder])


def test_converged_point_without_a_method_fails(tmp_path, cases):
    text = (cases / "op_run_ok.log").read_text().replace("corner_method = newton", "corner_method = failed")
    folder = runs(tmp_path / "spec", cases, {("tt", 0.3, 1): text})
    with pytest.raises(TableError):
        operating_points_table.parse([folder])


def test_csv_lists_failures_and_fails(sweep, tmp_path):
    out = tmp_path / "operating_points.csv"
    assert operating_points_table.main(["operating_points_table", str(out), str(sweep)]) == 1
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make operating-points")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 4 * 19
    failed = [row for row in rows if row["converged"] == "0"]
    assert len(failed) == 37 and all(row["failure"] for row in failed)
    assert ("slow_cold", "0.45", "1", "corner") in {(r["corner"], r["vsens"], r["sample"], r["point"]) for r in failed}


def test_csv_of_a_clean_sweep_passes(tmp_path, cases):
    folder = runs(tmp_path / "spec", cases, {("fast_hot", 1.0, 1): "op_run_ok.log"})
    out = tmp_path / "operating_points.csv"
    assert operating_points_table.main(["operating_points_table", str(out), str(folder)]) == 0
    assert out.read_text().splitlines()[2].startswith("fast_hot,1,1,trim,trim,0,0,1,gmin,2356,0,0.600108")
