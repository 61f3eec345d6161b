# ----------------------------------------------------------------
# test_newton_clamp.py  the benches' Newton clamp and its wiring
# ----------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "newton_clamp.va"
CLAMPS = ROOT / "benches" / "newton.inc"
CHANNEL = ROOT / "benches" / "newton_channel.inc"
PAIR = ROOT / "benches" / "newton_pair.inc"
COMPARATOR = ROOT / "cells" / "sw_cmp.spice"
HIGHEST_SUPPLY_V = 3.6

# A source drives the clamped node through 1 MOhm, swept over and under the band
DECK = """\
* newton clamp across its band
.include {clamps}
VS  drive 0 0
RS  drive node 1meg
NCL node newton_clamp_mod

.control
pre_osdi {osdi}
dc VS -10 10 0.5
set wr_singlescale
wrdata {data} v(node)
.endc
.end
"""


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed; the clamp tests need it")
    return path


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    work = tmp_path_factory.mktemp("clamp")
    osdi = work / "newton_clamp.osdi"
    built = subprocess.run([require("openvaf"), str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    assert built.returncode == 0 and osdi.exists(), built.stdout + built.stderr
    (work / "clamp.sp").write_text(DECK.format(clamps=CLAMPS, osdi=osdi, data=work / "clamp.dat"))
    run = subprocess.run([require("ngspice"), "-b", "clamp.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"error|failed", log, re.IGNORECASE), log
    rows = [line.split() for line in (work / "clamp.dat").read_text().splitlines() if line.strip()]
    return {round(float(drive), 3): float(node) for drive, node in rows}


def model_card():
    line = re.search(r"^\.model newton_clamp_mod newton_clamp (.*)$", CLAMPS.read_text(), re.MULTILINE)
    assert line, "newton.inc has no model card for the clamp"
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line.group(1))}


# Known answers: no current inside the band, the band's edge outside it
@pytest.mark.parametrize("drive", [-0.5, 0.0, 3.0, 4.5])
def test_inside_the_band_the_clamp_carries_nothing(sweep, drive):
    assert sweep[drive] == pytest.approx(drive, abs=1e-9)


@pytest.mark.parametrize("drive, edge", [(10.0, 4.6), (6.0, 4.6), (-10.0, -1.0), (-3.0, -1.0)])
def test_outside_the_band_the_node_stays_at_its_edge(sweep, drive, edge):
    # 1 kS against 1 uS leaves the node within 10 uV of the edge
    assert sweep[drive] == pytest.approx(edge, abs=1e-5)


def test_the_band_holds_every_supply_with_a_junction_drop_to_spare():
    card = model_card()
    assert card["vhi"] >= HIGHEST_SUPPLY_V + 0.7
    assert card["vlo"] <= -0.7
    assert card["g"] >= 1.0


# Wiring: every clamp port is a net of the comparator, and both comparators get all of them
def clamp_ports():
    head = re.search(r"^\.subckt newton_cmp ((?:.*\n\+.*)+|.*)$", CLAMPS.read_text(), re.MULTILINE)
    assert head, "newton.inc has no newton_cmp"
    return head.group(1).replace("\n+", " ").split()


def test_every_internal_clamp_port_is_a_net_of_the_comparator():
    nets = set()
    for line in COMPARATOR.read_text().lower().splitlines():
        if line.startswith("x"):
            nets.update(line.split(";")[0].split()[1:5])
    internal = clamp_ports()[:-2]
    assert internal and set(internal) <= nets, sorted(set(internal) - nets)


@pytest.mark.parametrize("path, prefix", [(CHANNEL, "x1."), (PAIR, "")])
def test_both_comparators_get_every_clamp(path, prefix):
    text = path.read_text().replace("\n+", " ")
    ports = clamp_ports()
    for side in ("h", "l"):
        line = re.search(rf"^XN{side.upper()} (.*) newton_cmp$", text, re.MULTILINE)
        assert line, f"{path.name} has no XN{side.upper()}"
        nodes = line.group(1).split()
        assert len(nodes) == len(ports)
        assert nodes[:-2] == [f"{prefix}xcmp{side}.{port}" for port in ports[:-2]]
        assert nodes[-2:] == [f"{prefix}icmp{side}", f"out{side}"]
