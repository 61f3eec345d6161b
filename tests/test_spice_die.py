# ----------------------------------------------------------------
# test_spice_die.py  deck writing and ngspice output checks
# ----------------------------------------------------------------
import math
import os
import stat

import pytest

from saddle_watch.spice_die import (SpiceDie, SpiceError, header_for, lobe_from_table, newton_pa, nodesets_from_op,
                                    trim_bits_apart)
from saddle_watch.waveform import Table, WaveformError

VDD = 3.3


def test_header_takes_trim_condition(cases):
    text = header_for((cases / "header_ok.spice").read_text(), 27, 3.3, 0.6)
    assert ".temp 27" in text and ".param vdd=3.3" in text and ".param vsens=0.6" in text
    assert ".temp 0" not in text and ".option seed=3" in text


def test_header_without_temperature_fails(cases):
    with pytest.raises(SpiceError):
        header_for((cases / "header_no_temp.spice").read_text(), 27, 3.3, 0.6)


def pulse_table(sense, amplitude_v, trip_v=None, idle=0.5):
    """CIN follows one sine cycle; the output rises where CIN passes trip_v."""
    times = [i * 1e-3 for i in range(651)]
    cin, out = [], []
    for t in times:
        lobe = sense * amplitude_v * math.sin(2 * math.pi * (t - 0.05)) if 0.05 <= t <= 1.05 else 0.0
        cin.append(idle + lobe)
        tripped = trip_v is not None and 0.05 <= t <= 0.55 and sense * lobe >= trip_v
        out.append(VDD if tripped else 0.0)
    name = "v(outh)" if sense > 0 else "v(outl)"
    return Table({"time": times, "v(vdd)": [VDD] * len(times), "v(cin)": cin, name: out})


def test_lobe_of_a_positive_pulse():
    lobe = lobe_from_table(pulse_table(1, 0.060, 0.036), "high", 0.05, 1.0)
    assert lobe.tripped
    assert lobe.peak_mv == pytest.approx(60, rel=1e-3)
    assert lobe.trip_mv == pytest.approx(36, rel=0.02)


def test_lobe_of_a_negative_pulse():
    lobe = lobe_from_table(pulse_table(-1, 0.050, 0.036), "low", 0.05, 1.0)
    assert lobe.tripped
    assert lobe.peak_mv == pytest.approx(50, rel=1e-3)
    assert lobe.trip_mv == pytest.approx(36, rel=0.02)


def test_lobe_without_trip():
    lobe = lobe_from_table(pulse_table(1, 0.030), "high", 0.05, 1.0)
    assert not lobe.tripped and lobe.trip_mv is None


def test_lobe_on_the_wrong_side_is_refused():
    with pytest.raises(KeyError):
        lobe_from_table(pulse_table(1, 0.060, 0.036), "low", 0.05, 1.0)


def test_short_record_fails():
    table = pulse_table(1, 0.060, 0.036)
    short = Table({name: values[:300] for name, values in table.columns.items()})
    with pytest.raises(WaveformError):
        lobe_from_table(short, "high", 0.05, 1.0)


def test_lobe_still_rising_at_the_window_end_fails():
    slow = pulse_table(1, 0.060, 0.036)
    times = slow.time
    cin = [0.5 + 0.060 * math.sin(2 * math.pi * 0.5 * (t - 0.05)) if t >= 0.05 else 0.5 for t in times]
    table = Table({"time": times, "v(vdd)": slow["v(vdd)"], "v(cin)": cin, "v(outh)": slow["v(outh)"]})
    with pytest.raises(WaveformError):
        lobe_from_table(table, "high", 0.05, 1.0)


OP_TABLE = " vdd aout vdd cin\n 3.3 0.6 3.3 0.48\n"


def fake_ngspice(directory, script, op=True):
    """A stand-in for ngspice; unless op is False, operating-point decks get a good table."""
    path = directory / "ngspice"
    preamble = f"""case "$2" in op*) printf '{OP_TABLE}' > "${{2%.sp}}.dat"; exit 0;; esac\n""" if op else ""
    path.write_text("#!/bin/sh\n" + preamble + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def test_nodesets_from_an_operating_point(cases):
    lines = nodesets_from_op((cases / "op_ok.dat").read_text()).splitlines()
    # the scale (vdd) joins the nodes; branch currents and model-internal nodes are left out
    assert lines == [".nodeset v(vdd)=3.3", ".nodeset v(aout)=0.6022148", ".nodeset v(cin)=0.4826266"]


@pytest.mark.parametrize("name", ["op_short_row.dat", "op_garbled.dat", "table_ok.dat"])
def test_garbled_operating_point_fails(cases, name):
    with pytest.raises(SpiceError):
        nodesets_from_op((cases / name).read_text())


def test_operating_point_is_solved_once_a_condition_and_code(tmp_path, cases, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    # every pulse stops, so only the runs and their decks are looked at
    fake_ngspice(bin_dir, "echo 'Error: stop here'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 0, 3.0, 1.0)
    for side, code, condition in (("high", 0, "trim"), ("high", 0, "trim"), ("high", 3, "trim"),
                                  ("low", 3, "trim"), ("high", 0, "corner")):
        with pytest.raises(SpiceError):
            die.pulse(side, 0.5, code, condition)
    # the corner is reached in three supply steps of 0.1 V
    assert die.operating_points == 6
    deck = (work / "pulse02.sp").read_text()
    assert f".include {work / 'op01.inc'}" in deck
    assert ".nodeset v(cin)=0.48" in (work / "op01.inc").read_text()
    assert f".include {work / 'op03.inc'}" in (work / "pulse04.sp").read_text()
    # a die's first point starts from the decks' own levels, each later one from the one before
    first = [line for line in (work / "op01.sp").read_text().split("newton_channel.inc")[1].splitlines()
             if line.startswith(".include")]
    assert first == [f".include {tmp_path}/benches/nodesets.inc"]
    assert f".include {work / 'op03.inc'}" in (work / "op04.sp").read_text()
    assert f".include {work / 'op05.inc'}" in (work / "op06.sp").read_text()
    assert f".include {work / 'op06.inc'}" in (work / "pulse05.sp").read_text()
    step = (work / "header_corner_step1.spice").read_text()
    assert ".temp 18" in step and ".param vdd=3.2\n" in step and ".param vsens=0.733333" in step
    # the transistor macro's decks clamp its comparators for Newton
    assert f".include {tmp_path}/benches/newton_channel.inc" in deck
    assert f".include {tmp_path}/benches/newton_channel.inc" in (work / "op01.sp").read_text()


def test_a_die_with_a_model_of_its_own_has_no_newton_clamps(tmp_path, cases):
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(tmp_path), 0, 3.0, 1.0, top="")
    assert die.newton_line() == ""


def test_failed_operating_point_fails(tmp_path, cases, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, "echo 'Warning: gmin stepping failed'\necho 'Error: no convergence'\nexit 0\n", op=False)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 0, 3.0, 1.0)
    with pytest.raises(SpiceError, match="op01"):
        die.pulse("high", 0.5, 0, "trim")


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "echo 'Error: unknown subckt: sw_amp'\nexit 0\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n",
    "echo 'Warning: source stepping failed'\necho 'Note: Transient op started'\nexit 0\n",
    "exit 0\n",
    "printf ' time v(vdd)\\n garbage here\\n' > pulse01.dat\nexit 0\n",
])
def test_failed_or_garbled_ngspice_fails(tmp_path, cases, monkeypatch, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, script)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 0, 3.0, 1.0)
    with pytest.raises(SpiceError):
        die.pulse("high", 0.5, 0, "trim")


def write_tripped_pulse(path):
    """A wrdata table of a tripped positive pulse, as ngspice writes it."""
    table = pulse_table(1, 0.060, 0.036)
    rows = [" time v(vdd) v(cin) v(outh)"] + [
        f" {t:.6e} {v:.6e} {c:.6e} {o:.6e}"
        for t, v, c, o in zip(table.time, table["v(vdd)"], table["v(cin)"], table["v(outh)"])
    ]
    path.write_text("\n".join(rows) + "\n")


def test_timestep_failure_is_rerun_with_a_shorter_step(tmp_path, cases, monkeypatch):
    # First call stops on a timestep; the rerun writes a tripped positive pulse
    write_tripped_pulse(tmp_path / "good.dat")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, f"""if [ "$2" = pulse01.sp ]; then
  echo 'doAnalyses: TRAN:  Timestep too small'; exit 1
fi
grep -q 'tran 0.25m 0.382 0 1m' "$2" || exit 3
cp {tmp_path / 'good.dat'} pulse01.dat
echo 'newton_pa = 0'
""")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 0, 3.0, 1.0)
    lobe = die.pulse("high", 0.5, 0, "trim")
    assert lobe.tripped and lobe.peak_mv == pytest.approx(60, rel=1e-3)
    assert die.reruns == 1


def test_header_gets_a_sensor_level_only_where_missing(cases):
    from saddle_watch.spice_die import header_with_sensor
    text = (cases / "header_ok.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".param vsens"))
    added = header_with_sensor(without, 70, 3.6, 0.6)
    assert added.count(".param vsens=0.6") == 1 and ".temp 70" in added
    kept = header_with_sensor(text, 27, 3.3, 1.0)
    assert kept.count(".param vsens") == 1 and ".param vsens=1.0" in kept
    with pytest.raises(SpiceError):
        header_with_sensor((cases / "header_no_temp.spice").read_text(), 27, 3.3, 0.6)


# Newton clamp current of a pulse
@pytest.mark.parametrize("log, value", [("newton_pa = 0\n", 0.0), ("x\nnewton_pa = 0.25\ny\n", 0.25)])
def test_clamp_current_under_the_limit_is_read(log, value):
    assert newton_pa(log, "pulse01") == value


@pytest.mark.parametrize("log", ["newton_pa = 2\n", "newton_pa = 1.5e3\n", "newton_pa = -1\n",
                                 "newton_pa = nan\n", "newton_pa = 0.2x\n",
                                 "newton clamps: 40 of 44 nets saved, no newton_pa\n", ""])
def test_clamp_current_over_the_limit_missing_or_garbled_fails(log):
    with pytest.raises(SpiceError):
        newton_pa(log, "pulse01")


def test_a_pulse_whose_clamps_conducted_fails(tmp_path, cases, monkeypatch):
    write_tripped_pulse(tmp_path / "good.dat")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, f"cp {tmp_path / 'good.dat'} pulse0$(echo $2 | cut -c7).dat\n"
                          "case $2 in pulse01*) echo 'newton_pa = 0.4';; *) echo 'newton_pa = 3';; esac\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 0, 3.0, 1.0)
    assert die.pulse("high", 0.5, 0, "trim").tripped
    assert die.newton_pa == 0.4
    assert f"source {tmp_path}/benches/newton_current.ngs" in (work / "pulse01.sp").read_text()
    with pytest.raises(SpiceError, match="3 pA"):
        die.pulse("high", 0.5, 0, "trim")


@pytest.mark.parametrize("log, method", [
    ("Total iterations = 15\n", "newton"),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "gmin"),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Note: True gmin stepping completed\n", "gmin"),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n", "source"),
])
def test_convergence_method_from_the_log(log, method):
    from saddle_watch.spice_die import convergence_method
    assert convergence_method(log) == method


def test_failed_operating_point_is_kept_and_the_next_starts_from_the_last_good_one(tmp_path, cases, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    # the first supply step toward the corner fails, the others converge after gmin stepping
    fake_ngspice(bin_dir, f"""if [ "$2" = op02.sp ]; then
  echo 'Warning: source stepping failed'; echo 'Note: Transient op started'; exit 0
fi
echo 'Total iterations = 2400'; echo 'Note: Dynamic gmin stepping completed'
printf '{OP_TABLE}' > "${{2%.sp}}.dat"
""", op=False)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 0, 3.0, 1.0)
    first, second, third = die.solve("trim", 0, 0), die.solve("corner", 0, 0), die.solve("corner", 3, 0)
    assert (first.converged, first.method, first.iterations, first.steps) == (True, "gmin", 2400, 0)
    # the failed step is taken in two halves: 3.25 V from op01, then 3.2 V from there
    assert (second.converged, second.name, second.steps, die.splits) == (True, "op06", 2, 1)
    half = (work / "header_corner_step1_half.spice").read_text()
    assert ".param vdd=3.25\n" in half and ".temp 22.5" in half
    assert f".include {work / 'op01.inc'}" in (work / "op03.sp").read_text()
    assert f".include {work / 'op03.inc'}" in (work / "op04.sp").read_text()
    assert third.converged and (third.name, third.steps) == ("op07", 0)
    assert die.solve("corner", 0, 0) is second and die.operating_points == 7


def test_a_step_that_fails_in_halves_too_is_kept_with_its_reasons(tmp_path, cases, monkeypatch):
    # every point after the first fails
    die, work = faked_die(tmp_path, cases, monkeypatch, f"""if [ "$2" != op01.sp ]; then
  echo 'Warning: source stepping failed'; exit 0
fi
echo 'Total iterations = 2400'; echo 'Note: Dynamic gmin stepping completed'
printf '{OP_TABLE}' > "${{2%.sp}}.dat"
""", (0, 3.0, 1.0))
    die.solve("trim", 0, 0)
    point = die.solve("corner", 0, 0)
    assert not point.converged and point.failure.startswith("corner_step1: ")
    assert "halfway" in point.failure and die.splits == 3
    with pytest.raises(SpiceError):
        die.operating_point("corner", 0, 0)


def test_a_first_operating_point_at_the_corner_is_reached_from_the_trim_condition(tmp_path, cases, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, "echo 'Error: stop here'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 0, 3.0, 1.0)
    point = die.solve("corner", 0, 0)
    # the trim condition, then three supply steps of 0.1 V
    assert point.converged and (point.name, point.steps, die.operating_points) == ("op04", 3, 4)
    first = (work / "header_corner_step1.spice").read_text()
    assert ".temp 27" in first and ".param vdd=3.3\n" in first and first.endswith(".param vsens=0.6")
    assert f".include {work / 'op01.inc'}" in (work / "op02.sp").read_text()
    # a die at the trim condition itself takes one operating point
    other = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                     str(work), 27, 3.3, 0.6)
    assert other.solve("corner", 0, 0).steps == 0


@pytest.mark.parametrize("second, converged", [("good", True), ("fails", False)])
def test_a_transient_operating_point_restarts_a_dc_one(tmp_path, cases, monkeypatch, second, converged):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    # op01 falls back to a transient point; op01b starts from it
    good = "echo 'Total iterations = 14'"
    fails = "echo 'Warning: source stepping failed'; echo 'Note: Transient op finished successfully'"
    fake_ngspice(bin_dir, f"""printf '{OP_TABLE}' > "${{2%.sp}}.dat"
if [ "$2" = op01.sp ]; then
  echo 'Warning: source stepping failed'; echo 'Note: Transient op finished successfully'; exit 0
fi
{good if second == "good" else fails}
""", op=False)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    die = SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                   str(work), 27, 3.3, 0.6)
    point = die.solve("trim", 0, 0)
    assert point.converged is converged and point.name == "op01b"
    assert f".include {work / 'op01_transient.inc'}" in (work / "op01b.sp").read_text()
    assert ".nodeset v(cin)=0.48" in (work / "op01_transient.inc").read_text()
    if converged:
        assert point.method == "restart_newton" and point.iterations == 14
    else:
        assert "source stepping failed" in point.failure and "restarted" in point.failure
        assert not (work / "op01b_transient.inc").exists()
        with pytest.raises(SpiceError):
            die.operating_point("trim", 0, 0)


@pytest.mark.parametrize("codes, other, bits", [
    ((0, -1), (-1, 0), 8), ((-1, 0), (0, -1), 8), ((0, -1), (0, 7), 1), ((0, 7), (0, -1), 1),
    ((0, -1), (0, 0), 4), ((0, -8), (0, 7), 4), ((5, 0), (4, 0), 1), ((3, 0), (0, 3), 4),
])
def test_trim_bits_apart(codes, other, bits):
    assert trim_bits_apart(codes, other) == bits


def faked_die(tmp_path, cases, monkeypatch, script, corner):
    """A die at the corner (temp, vdd, vsens), run by a fake ngspice of the script given."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, script, op=False)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return SpiceDie(str(cases / "header_ok.spice"), str(cases / "header_ok.spice"), str(tmp_path),
                    str(work), *corner), work


def die_at_trim(tmp_path, cases, monkeypatch, script):
    """A die whose corner is the trim condition, run by a fake ngspice of the script given."""
    return faked_die(tmp_path, cases, monkeypatch, script, (27, 3.3, 0.6))


FAILS_TRANSIENT = "echo 'Warning: source stepping failed'; echo 'Note: Transient op finished successfully'"
FAILS_GMIN = "echo 'Warning: source stepping failed'"
CONVERGES = "echo 'Total iterations = 25'"


@pytest.mark.parametrize("first, second, method, name", [
    (CONVERGES, CONVERGES, "neighbour_newton", "op04n1"),
    (FAILS_GMIN, CONVERGES, "neighbour_newton", "op04n2"),
    (FAILS_GMIN, FAILS_GMIN, "restart_newton", "op04b"),
])
def test_a_failed_point_tries_the_nearest_codes_then_the_transient_one(tmp_path, cases, monkeypatch,
                                                                        first, second, method, name):
    # op04 (code 0/-1) fails from op03 (code -1/0, eight bits apart)
    die, work = die_at_trim(tmp_path, cases, monkeypatch, f"""printf '{OP_TABLE}' > "${{2%.sp}}.dat"
case "$2" in
  op04.sp) {FAILS_TRANSIENT}; exit 0;;
  op04n1.sp) {first}; exit 0;;
  op04n2.sp) {second}; exit 0;;
esac
{CONVERGES}
""")
    for codes in ((0, 0), (0, 7), (-1, 0)):
        assert die.solve("corner", *codes).converged
    point = die.solve("corner", 0, -1)
    assert point.converged and (point.method, point.name) == (method, name)
    assert f".include {work / 'op03.inc'}" in (work / "op04.sp").read_text()
    # code 0/7 is one bit away, 0/0 four; the start already tried is not repeated
    assert f".include {work / 'op02.inc'}" in (work / "op04n1.sp").read_text()
    if name != "op04n1":
        assert f".include {work / 'op01.inc'}" in (work / "op04n2.sp").read_text()
    assert (work / "op04b.sp").exists() is (name == "op04b")
    assert not (work / "op04n3.sp").exists()
    assert die.operating_point("corner", 0, -1) == f".include {work / (name + '.inc')}"


def test_a_failed_point_without_a_transient_one_keeps_every_reason(tmp_path, cases, monkeypatch):
    die, work = die_at_trim(tmp_path, cases, monkeypatch, f"""case "$2" in
  op03*) {FAILS_GMIN}; exit 0;;
esac
printf '{OP_TABLE}' > "${{2%.sp}}.dat"
{CONVERGES}
""")
    die.solve("corner", 0, 0), die.solve("trim", 2, 0)
    point = die.solve("corner", 3, 0)
    # one neighbour only: the other solved point was the start
    assert not point.converged and point.name == "op03" and not (work / "op03b.sp").exists()
    assert point.failure.count("source stepping failed") == 2 and "nearer code" in point.failure
    with pytest.raises(SpiceError, match="op03"):
        die.operating_point("corner", 3, 0)


@pytest.mark.parametrize("start, target, steps", [
    ((27, 3.3, 0.6), (0, 3.0, 0.4), [(18, 3.2, 0.533333), (9, 3.1, 0.466667), (0, 3.0, 0.4)]),
    ((27, 3.3, 0.6), (70, 3.6, 1.0), [(41.333333, 3.4, 0.733333), (55.666667, 3.5, 0.866667), (70, 3.6, 1.0)]),
    ((27, 3.3, 0.6), (27, 3.3, 0.3), [(27, 3.3, 0.3)]),
    ((27, 3.3, 0.6), (27, 3.25, 0.6), [(27, 3.25, 0.6)]),
])
def test_supply_steps(start, target, steps):
    from saddle_watch.spice_die import supply_steps
    assert supply_steps(start, target) == [pytest.approx(step) for step in steps]
