# ----------------------------------------------------------------
# test_merge_fingers.py  parallel fingers merged with their junctions
# ----------------------------------------------------------------
from pathlib import Path

import pytest

from saddle_watch import merge_fingers
from saddle_watch.merge_fingers import MergeError

CASES = Path(__file__).parent / "cases"


def merged_devices(name, tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers", str(CASES / name), str(out)]) == 0
    lines = out.read_text().splitlines()
    devices = {}
    for line in lines:
        if line.startswith("XF"):
            fields = line.split()
            params = dict(item.split("=") for item in fields[6:])
            devices[tuple(fields[1:5])] = params
    return lines, devices


def test_two_fingers_become_one_device_with_their_areas(tmp_path):
    lines, devices = merged_devices("fingers_ok.spice", tmp_path)
    # X1 runs source to drain the other way, so its areas swap before they add up
    pair = devices[("left", "INP", "tail", "VDD")]
    assert pair["ng"] == "2"
    assert float(pair["ad"]) == pytest.approx(0.2e-12 + 0.4e-12)
    assert float(pair["as"]) == pytest.approx(0.3e-12 + 0.1e-12)
    assert float(pair["ps"]) == pytest.approx(2.0e-6 + 1.0e-6)
    assert float(pair["w"]) == pytest.approx(2e-6)
    assert pair["l"] == "4u"
    assert "m" not in pair


def test_lone_device_keeps_its_junctions_and_other_lines_stay(tmp_path):
    lines, devices = merged_devices("fingers_ok.spice", tmp_path)
    dummy = devices[("tail", "tail", "tail", "VDD")]
    assert (dummy["ng"], float(dummy["as"]), float(dummy["w"])) == ("1", pytest.approx(324e-12), pytest.approx(1e-6))
    assert "X3 left VSS VSS rhigh l=32u w=0.5u b=0" in lines
    assert "C0 left VSS 1.5f" in lines
    assert len(devices) == 2


def test_units_are_read(tmp_path):
    assert merge_fingers.value("1.5f") == pytest.approx(1.5e-15)
    assert merge_fingers.value("945u") == pytest.approx(945e-6)
    assert merge_fingers.value("2meg") == pytest.approx(2e6)
    with pytest.raises(MergeError):
        merge_fingers.value("0.3q")


def test_line_without_a_junction_fails(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers", str(CASES / "fingers_garbled.spice"), str(out)]) == 1
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(out)]) == 1
