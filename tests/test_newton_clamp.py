# ----------------------------------------------------------------
# test_newton_clamp.py  the benches' Newton clamp and its wiring
# ----------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest
from conftest import require

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "newton_clamp.va"
CLAMPS = ROOT / "benches" / "newton.inc"
CHANNEL = ROOT / "benches" / "newton_channel.inc"
PAIR = ROOT / "benches" / "newton_pair.inc"
COMPARATOR = ROOT / "cells" / "sw_cmp.spice"
HIGHEST_SUPPLY_V = 3.6

# A source drives the clamped node through 1 MOhm. The transient walks it
# over and under the band; the operating point before it has the source at 10 V.
CORNERS = ((1e-3, -10.0), (2e-3, 10.0), (3e-3, 3.0), (4e-3, 4.5), (5e-3, -0.5), (6e-3, 6.0), (7e-3, -3.0))
DECK = """\
* newton clamp across its band
.include {clamps}
VS  drive 0 pwl(0 10 {corners})
RS  drive node 1meg
NCL node newton_clamp_mod

.control
pre_osdi {osdi}
op
print v(node)
tran 10u 7m 0 10u
set wr_singlescale
wrdata {data} v(drive) v(node)
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    work = tmp_path_factory.mktemp("clamp")
    osdi = work / "newton_clamp.osdi"
    built = subprocess.run([require("openvaf"), str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    assert built.returncode == 0 and osdi.exists(), built.stdout + built.stderr
    corners = " ".join(f"{time:g} {level:g}" for time, level in CORNERS)
    (work / "clamp.sp").write_text(DECK.format(clamps=CLAMPS, osdi=osdi, corners=corners, data=work / "clamp.dat"))
    result = subprocess.run([require("ngspice"), "-b", "clamp.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"error|failed", log, re.IGNORECASE), log
    rows = [[float(value) for value in line.split()] for line in (work / "clamp.dat").read_text().splitlines()
            if line.strip() and not line.split()[0].startswith("time")]
    op = re.search(r"^v\(node\) = (\S+)", log, re.MULTILINE)
    assert op, log
    return float(op.group(1)), rows


def node_at(rows, time):
    row = min(rows, key=lambda row: abs(row[0] - time))
    assert abs(row[0] - time) < 1e-9, f"no point at {time}"
    return row[2]


# Known answers: no current inside the band, the band's edge outside it
@pytest.mark.parametrize("time, drive", [(t, v) for t, v in CORNERS if -1.0 < v < 4.6])
def test_inside_the_band_the_clamp_carries_nothing(run, time, drive):
    assert node_at(run[1], time) == pytest.approx(drive, abs=1e-9)


@pytest.mark.parametrize("time, edge", [(1e-3, -1.0), (2e-3, 4.6), (6e-3, 4.6), (7e-3, -1.0)])
def test_outside_the_band_the_node_stays_at_its_edge(run, time, edge):
    # 1 kS against 1 uS leaves the node within 10 uV of the edge
    assert node_at(run[1], time) == pytest.approx(edge, abs=1e-5)


def test_an_operating_point_has_no_clamp(run):
    assert run[0] == pytest.approx(10.0, abs=1e-9)


def model_card():
    text = CLAMPS.read_text()
    line = re.search(r"^\.model newton_clamp_mod newton_clamp (.*)$", text, re.MULTILINE)
    assert line, "newton.inc has no model card for the clamp"
    params = re.search(r"^\.param (newton_.*)$", text, re.MULTILINE)
    assert params, "newton.inc has no clamp parameters"
    values = dict(re.findall(r"(\w+) = (\S+)", params.group(1)))
    card = {}
    for name, value in re.findall(r"(\w+)=(\S+)", line.group(1)):
        card[name] = float(values[value.strip("{}")] if value.startswith("{") else value)
    return card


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


# The measure of the clamps' current: largest excess over the band, times g
SCRIPT = ROOT / "benches" / "newton_current.ngs"
MEASURE_DECK = """\
* newton clamp current from saved nets
.param newton_vhi = 4.6  newton_vlo = -1.0  newton_g = 1e3
.csparam newton_vhi = {{newton_vhi}}
.csparam newton_vlo = {{newton_vlo}}
.csparam newton_g = {{newton_g}}
VA x1.a 0 pwl(0 0 1m {a} 2m 0)
VB x1.b 0 pwl(0 0 1m {b} 2m 0)
VC c    0 pwl(0 0 1m {c} 2m 0)
.control
set newton_nodes = ( a b )
set newton_cmps = ( x1. )
set newton_nets = ( {nets} )
save v(x1.a) v(x1.b) v(c)
tran 10u 2m
source {script}
.endc
.end
"""


def measure(tmp_path, a, b, c, nets="c"):
    (tmp_path / "measure.sp").write_text(MEASURE_DECK.format(a=a, b=b, c=c, nets=nets, script=SCRIPT))
    result = subprocess.run([require("ngspice"), "-b", "measure.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^newton_pa = (\S+)$", result.stdout, re.MULTILINE)
    return float(found.group(1)) if found else None


@pytest.mark.parametrize("a, b, c, expected", [
    (3.0, -0.5, 4.0, 0.0),          # every net inside the band
    (4.601, 0.0, -1.003, 3e12),     # 1 mV over, 3 mV under: the net under wins
    (4.603, -1.001, 0.0, 3e12),     # the same excesses the other way round
    (0.0, -1.002, 0.0, 2e12),       # one comparator node under the band
])
def test_clamp_current_is_the_largest_excess_times_g(tmp_path, a, b, c, expected):
    assert measure(tmp_path, a, b, c) == pytest.approx(expected, rel=1e-3, abs=1e-3)


def test_a_net_that_was_not_saved_gives_no_figure(tmp_path):
    assert measure(tmp_path, 0.0, 0.0, 0.0, nets="c d") is None
