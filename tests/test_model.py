# ----------------------------------------------------------------
# test_model.py  behavioural model: compile and comparator trips
# ----------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest
from conftest import require

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "saddle_watch.va"
WRAPPER = ROOT / "model" / "saddle_watch_model.spice"
VDD = 3.3

SUFFIX = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# CIN about VCTR: up to +60 mV, down to -60 mV and back, at 0.3 V/s
DECK = """\
* model comparator trips, code {code}
.include {wrapper}
VDD   vdd   0 {vdd}
VEN   en    0 {vdd}
VSET  settle 0 {settle}
VSENS vin   0 0.6
C1    cset  0 33u
{trim}
X1 vdd 0 en settle vin cset aout cin vctr th3 th2 th1 th0 tl3 tl2 tl1 tl0 outh outl saddle_watch
VRAMP ramp  vctr pwl(0 0 10m 0 210m 60m 610m -60m 810m 0)
RCIN  ramp  cin 1k
CCIN  cin   0 10p
.option method=gear reltol=1e-4 abstol=1e-14

.control
pre_osdi {osdi}
tran 0.1m 0.81 0 0.1m
let offset = v(cin) - v(vctr)
let half = {half}
meas tran t_high_rise when v(outh)=half rise=1
meas tran t_high_fall when v(outh)=half fall=1
meas tran t_low_rise when v(outl)=half rise=1
meas tran t_low_fall when v(outl)=half fall=1
meas tran high_rise find offset at=t_high_rise
meas tran high_fall find offset at=t_high_fall
meas tran low_rise find offset at=t_low_rise
meas tran low_fall find offset at=t_low_fall
echo "high_rise = $&high_rise"
echo "high_fall = $&high_fall"
echo "low_rise = $&low_rise"
echo "low_fall = $&low_fall"
.endc
.end
"""


def compile_model(source, target):
    return subprocess.run([require("openvaf"), str(source), "-o", str(target)], capture_output=True, text=True)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[kmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def wrapper_parameters():
    """Model parameters as the wrapper's .model line sets them."""
    pairs = re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", WRAPPER.read_text(), flags=re.MULTILINE)
    return {name: spice_number(value) for name, value in pairs}


def trim_sources(code):
    word = code % 16
    lines = []
    for side in ("th", "tl"):
        for bit in range(4):
            level = VDD * ((word >> bit) & 1)
            lines.append(f"V{side.upper()}{bit} {side}{bit} 0 {level}")
    return "\n".join(lines)


def ramp_log(osdi, workdir, code, settle=0.0):
    deck = workdir / f"trips_{code}_{settle:g}.sp"
    deck.write_text(DECK.format(code=code, wrapper=WRAPPER, vdd=VDD, half=VDD / 2, trim=trim_sources(code), osdi=osdi,
                                settle=settle))
    return subprocess.run([require("ngspice"), "-b", deck.name], cwd=workdir, capture_output=True, text=True)


def trips(osdi, workdir, code):
    """CIN minus VCTR in V at each output edge of the ramp."""
    run = ramp_log(osdi, workdir, code)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    # ngspice only warns about a parameter that the model does not know
    assert not re.search(r"error|timestep too small|failed|unrecognized", log, re.IGNORECASE), log
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.MULTILINE))
    names = ("high_rise", "high_fall", "low_rise", "low_fall")
    assert set(names) <= set(values), log
    return {name: float(values[name]) for name in names}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "saddle_watch.osdi"
    result = compile_model(SOURCE, target)
    assert result.returncode == 0 and target.exists(), result.stdout + result.stderr
    return target


@pytest.fixture(scope="module")
def parameters():
    return wrapper_parameters()


@pytest.fixture(scope="module")
def plain(osdi, tmp_path_factory):
    return trips(osdi, tmp_path_factory.mktemp("plain"), 0)


def test_wrapper_sets_every_parameter(parameters):
    declared = set(re.findall(r"^\s*parameter\s+real\s+(\w+)", SOURCE.read_text(), flags=re.MULTILINE))
    assert declared
    assert set(parameters) == declared


# Known answers
def test_high_comparator_trips_at_the_window_edge(plain, parameters):
    step = parameters["string_units"] * parameters["i_string"] * parameters["r_unit"]
    edge = step + parameters["offset_h"]
    hyst = parameters["hyst_h"]
    assert plain["high_rise"] == pytest.approx(edge + hyst / 2, abs=0.1 * hyst)
    assert plain["high_fall"] == pytest.approx(edge - hyst / 2, abs=0.1 * hyst)


def test_low_comparator_trips_at_the_window_edge(plain, parameters):
    step = parameters["string_units"] * parameters["i_string"] * parameters["r_unit"]
    edge = -step - parameters["offset_l"]
    hyst = parameters["hyst_l"]
    assert plain["low_rise"] == pytest.approx(edge - hyst / 2, abs=0.1 * hyst)
    assert plain["low_fall"] == pytest.approx(edge + hyst / 2, abs=0.1 * hyst)


# Units beside the INP device for bits 0 to 2, eight beside INN for bit 3.
# A straight line through code 0 would miss code +4 by 0.6 mV and code -8 by 2 mV.
@pytest.mark.parametrize("code, inp_units, inn_units", [(4, 4, 0), (-8, 0, 8), (-1, 7, 8)])
def test_code_moves_both_thresholds_by_the_trim_law(osdi, tmp_path, plain, parameters, code, inp_units, inn_units):
    trimmed = trips(osdi, tmp_path, code)
    units = parameters["trim_units"]
    law = units * math.log((units + inp_units) / (units + inn_units))
    high_shift = trimmed["high_rise"] - plain["high_rise"]
    low_shift = trimmed["low_rise"] - plain["low_rise"]
    assert high_shift == pytest.approx(law * parameters["lsb_h"], abs=0.02 * parameters["hyst_h"])
    assert low_shift == pytest.approx(-law * parameters["lsb_l"], abs=0.02 * parameters["hyst_l"])


def test_settle_holds_both_outputs_low(osdi, tmp_path):
    # The ramp crosses both windows, so without SETTLE each output has two edges
    run = ramp_log(osdi, tmp_path, 0, settle=VDD)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("high_rise", "high_fall", "low_rise", "low_fall"):
        assert not re.search(rf"^{name} = \S", run.stdout, flags=re.MULTILINE), run.stdout


def test_garbled_model_does_not_compile(tmp_path):
    garbled = tmp_path / "saddle_watch.va"
    text = SOURCE.read_text()
    assert "analog begin" in text
    garbled.write_text(text.replace("analog begin", "analog begin\n        V(VIN <+ 1;", 1))
    target = tmp_path / "saddle_watch.osdi"
    result = compile_model(garbled, target)
    assert result.returncode != 0
    assert not target.exists()
