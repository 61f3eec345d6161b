# ----------------------------------------------------------------
# test_modes_table.py  mode figures collected from sim logs
# ----------------------------------------------------------------
import csv

import pytest

from saddle_watch import modes_table
from saddle_watch.modes_table import TableError

LOG = """\
brownout tt vsens=0.6: newton_pa=0, quiet_s=0, caught_s=0.5, missed=0, chatter=0
Not a sign-off. Schematic of sw_bias, sw_amp, sw_window, sw_cmp; runs in build/modes/spec
large slow_cold vsens=0.3 big_amp=20m big_freq=0.15: newton_pa=0.5, quiet_s=14.2, caught_s=20.5, missed=3, chatter=0
"""


def test_rows_with_swept_parameters():
    rows = modes_table.parse(LOG.splitlines(), ["brownout", "large"])
    assert rows[0] == ("brownout", "tt", "vsens=0.6", {"quiet_s": 0, "caught_s": 0.5, "missed": 0, "chatter": 0,
                                                       "newton_pa": 0})
    assert rows[1][1:3] == ("slow_cold", "vsens=0.3 big_amp=20m big_freq=0.15")
    assert rows[1][3]["caught_s"] == 20.5 and rows[1][3]["quiet_s"] == 14.2 and rows[1][3]["newton_pa"] == 0.5


def test_bench_without_figures_fails():
    with pytest.raises(TableError):
        modes_table.parse(LOG.splitlines(), ["brownout", "warmup"])


def test_missing_figure_fails():
    with pytest.raises(TableError):
        modes_table.parse(["warmup tt vsens=0.3: quiet_s=80, missed=0, chatter=0"], ["warmup"])


def test_garbled_figure_fails():
    with pytest.raises(TableError):
        modes_table.parse(["warmup tt: quiet_s=eighty, caught_s=1, missed=0, chatter=0, newton_pa=0"], ["warmup"])


def test_csv_written(tmp_path):
    log = tmp_path / "modes.log"
    log.write_text(LOG)
    out = tmp_path / "modes.csv"
    assert modes_table.main(["modes_table", str(out), str(log), "brownout", "large"]) == 0
    rows = list(csv.reader(out.open()))
    assert rows[0] == ["bench", "corner", "parameters", "quiet_s", "caught_s", "missed", "chatter", "newton_pa", "stopped"]
    assert rows[2][:5] == ["large", "slow_cold", "vsens=0.3 big_amp=20m big_freq=0.15", "14.2", "20.5"]


def test_missing_log_fails(tmp_path):
    assert modes_table.main(["modes_table", str(tmp_path / "out.csv"), str(tmp_path / "none.log"), "warmup"]) == 1


STOPPED_LOG = LOG + (
    "enable_off slow_cold t_off=1.0 vsens=0.6: ngspice: doAnalyses: TRAN:  Timestep too small; "
    "time = 69.7162, timestep = 6.25e-15: trouble with node \"x1.xbias.enb\", tran simulation(s) aborted\n")


def test_stopped_run_is_kept_as_a_listed_miss(tmp_path):
    log = tmp_path / "modes.log"
    log.write_text(STOPPED_LOG)
    out = tmp_path / "modes.csv"
    assert modes_table.main(["modes_table", str(out), str(log), "brownout", "large", "enable_off"]) == 1
    rows = list(csv.reader(out.open()))
    assert rows[3] == ["enable_off", "slow_cold", "t_off=1.0 vsens=0.6", "", "", "", "", "",
                       "Timestep too small; time = 69.7162"]
    assert rows[1][-1] == ""


def test_other_failure_is_not_a_stop():
    with pytest.raises(TableError):
        modes_table.parse(["enable_off tt t_off=1.0: the post command exited with 1"], ["enable_off"])


# Mismatch draws, read from their own run folders
SAMPLED = "enable_long fast_hot t_off=300 vsens=0.6 mismatch: newton_pa=0, quiet_s=0, caught_s=-1..6.5(sigma 3.35)"


def draw_folders(root, posts):
    for sample, post in posts.items():
        run = root / "enable_long" / "spec" / "enable_long" / f"fast_hot_t_off_300_vsens_0.6_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(post)
        (run / "run.log").write_text("No. of Data Rows : 9\nnewton_pa = 0\n")


def test_each_draw_becomes_a_row(tmp_path):
    draw_folders(tmp_path, {2: "quiet_s = 0\ncaught_s = -1\nmissed = 2\nchatter = 0\n",
                            10: "quiet_s = 0\ncaught_s = 6.5\nmissed = 1\nchatter = 0\n",
                            1: "quiet_s = 1.5\ncaught_s = 0.5\nmissed = 0\nchatter = 0\n"})
    rows = modes_table.parse([SAMPLED], ["enable_long"], tmp_path)
    assert [row[2] for row in rows] == ["t_off=300 vsens=0.6 sample=1", "t_off=300 vsens=0.6 sample=2",
                                        "t_off=300 vsens=0.6 sample=10"]
    assert [row[3]["caught_s"] for row in rows] == [0.5, -1.0, 6.5]
    assert rows[0][3]["quiet_s"] == 1.5 and rows[1][3]["missed"] == 2


def test_draws_without_folders_fail(tmp_path):
    with pytest.raises(TableError):
        modes_table.parse([SAMPLED], ["enable_long"], tmp_path)
    with pytest.raises(TableError):
        modes_table.parse([SAMPLED], ["enable_long"])


def test_draw_with_a_garbled_figure_fails(tmp_path):
    draw_folders(tmp_path, {1: "quiet_s = none\ncaught_s = 0.5\nmissed = 0\nchatter = 0\n"})
    with pytest.raises(TableError):
        modes_table.parse([SAMPLED], ["enable_long"], tmp_path)
