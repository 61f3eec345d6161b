# ----------------------------------------------------------------
# test_bench_times.py  bench wall times from run folders
# ----------------------------------------------------------------
import os

import pytest

from saddle_watch import bench_times
from saddle_watch.bench_times import TimingError


def run_folder(root, bench, point, start, seconds):
    folder = root / bench / point
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", start + seconds)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (stamp, stamp))
    return folder


def config(tmp_path, text):
    path = tmp_path / "bench.toml"
    path.write_text(text)
    return path


def test_known_durations(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "alarm", "tt", 1000, 30)
    run_folder(spec, "alarm", "slow_cold", 2000, 90)
    run_folder(spec, "loop", "tt", 3000, 4)
    found = {bench.name: bench for bench in bench_times.bench_times(spec)}
    assert (found["alarm"].runs, found["alarm"].longest_s, found["alarm"].total_s) == (2, 90, 120)
    assert found["loop"].longest_s == 4


def test_hidden_store_folder_is_not_a_run(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "threshold", "tt", 1000, 30)
    run_folder(spec, "threshold", ".trims", 0, 5000)
    found = bench_times.bench_times(spec)[0]
    assert (found.runs, found.longest_s) == (1, 30)


def test_longest_run_in_either_order(tmp_path):
    first = tmp_path / "first"
    run_folder(first, "band", "a", 0, 300)
    run_folder(first, "band", "b", 0, 20)
    second = tmp_path / "second"
    run_folder(second, "band", "a", 0, 20)
    run_folder(second, "band", "b", 0, 300)
    assert bench_times.bench_times(first)[0].longest_s == 300
    assert bench_times.bench_times(second)[0].longest_s == 300


def test_short_timeout_fails(tmp_path, capsys):
    spec = tmp_path / "spec"
    run_folder(spec, "band", "tt", 0, 400)
    assert bench_times.main(["bench_times", str(config(tmp_path, '[[bench]]\nname = "band"\nminutes = 6\n')), str(spec)]) == 1
    assert "time-out under twice" in capsys.readouterr().out
    assert bench_times.main(["bench_times", str(config(tmp_path, '[[bench]]\nname = "band"\nminutes = 14\n')), str(spec)]) == 0


def test_missing_spec_folder_fails(tmp_path):
    assert bench_times.main(["bench_times", str(config(tmp_path, "")), str(tmp_path / "none")]) == 1


def test_run_folder_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck")
    with pytest.raises(TimingError):
        bench_times.bench_times(tmp_path / "spec")


def test_garbled_config_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "loop", "tt", 0, 4)
    assert bench_times.main(["bench_times", str(config(tmp_path, "[[bench]\nname=")), str(spec)]) == 1
