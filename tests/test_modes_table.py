# ----------------------------------------------------------------
# test_modes_table.py  mode figures collected from sim logs
# ----------------------------------------------------------------
import csv

import pytest

from saddle_watch import modes_table
from saddle_watch.modes_table import TableError

LOG = """\
brownout tt vsens=0.6: quiet_s=0, caught_s=0.5, missed=0, chatter=0
Not a sign-off. Schematic of sw_bias, sw_amp, sw_window, sw_cmp; runs in build/modes/spec
large slow_cold vsens=0.3 big_amp=20m big_freq=0.15: quiet_s=14.2, caught_s=20.5, missed=3, chatter=0
"""


def test_rows_with_swept_parameters():
    rows = modes_table.parse(LOG.splitlines(), ["brownout", "large"])
    assert rows[0] == ("brownout", "tt", "vsens=0.6", {"quiet_s": 0, "caught_s": 0.5, "missed": 0, "chatter": 0})
    assert rows[1][1:3] == ("slow_cold", "vsens=0.3 big_amp=20m big_freq=0.15")
    assert rows[1][3]["caught_s"] == 20.5 and rows[1][3]["quiet_s"] == 14.2


def test_bench_without_figures_fails():
    with pytest.raises(TableError):
        modes_table.parse(LOG.splitlines(), ["brownout", "warmup"])


def test_missing_figure_fails():
    with pytest.raises(TableError):
        modes_table.parse(["warmup tt vsens=0.3: quiet_s=80, missed=0, chatter=0"], ["warmup"])


def test_garbled_figure_fails():
    with pytest.raises(TableError):
        modes_table.parse(["warmup tt: quiet_s=eighty, caught_s=1, missed=0, chatter=0"], ["warmup"])


def test_csv_written(tmp_path):
    log = tmp_path / "modes.log"
    log.write_text(LOG)
    out = tmp_path / "modes.csv"
    assert modes_table.main(["modes_table", str(out), str(log), "brownout", "large"]) == 0
    rows = list(csv.reader(out.open()))
    assert rows[0] == ["bench", "corner", "parameters", "quiet_s", "caught_s", "missed", "chatter", "stopped"]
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
    assert rows[3] == ["enable_off", "slow_cold", "t_off=1.0 vsens=0.6", "", "", "", "",
                       "Timestep too small; time = 69.7162"]
    assert rows[1][-1] == ""


def test_other_failure_is_not_a_stop():
    with pytest.raises(TableError):
        modes_table.parse(["enable_off tt t_off=1.0: the post command exited with 1"], ["enable_off"])
