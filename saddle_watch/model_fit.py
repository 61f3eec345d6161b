# ----------------------------------------------------------------
# model_fit.py  model parameters from block runs at one corner
# ----------------------------------------------------------------
import math
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from saddle_watch.spice_die import FAILURE, SpiceError, newton_pa

CLOSED_LOOP_UNITS = 145
R1_OHM = 100e3
STRING_UNITS = 3
R_UNIT_OHM = 104e3

# Lobe search at the comparators: one 1 Hz sine cycle on CIN about VCTR,
# whose positive half trips OUTH and whose negative half trips OUTL
LOBE_FREQ = 1.0
LOBE_STARTS = (0.05, 0.55)
LOBE_PERIODS = 0.33
LOBE_BRACKET_MV = (-1.5, 2.5)
LOBE_STEPS = 6
LSB_CODE = 4
NOMINAL_LSB_MV = 1.6
TRIM_UNITS = 20

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

AMP_DECK = """\
* model fit: loop gain of the amplifier
.include {header}
.include {netlist}

VDD   vdd    0 {{vdd}}
VEN   en_drv 0 {{vdd}}
REN   en_drv en 1k
VSENS emf    0 {{vsens}}

XBIAS vdd 0 en iamp icmph icmpl iwin                 sw_bias
XAMP  vdd 0 en 0 vin inn fb cset aout iamp           sw_amp
XWIN  vdd 0 en 0 iwin cin vh vctr vl                 sw_window
XCMPH vdd 0 en 0 cin vh icmph 0 0 0 0 outh           sw_cmp
XCMPL vdd 0 en 0 vl cin icmpl 0 0 0 0 outl           sw_cmp
VINJ  inn fb dc 0 ac 1
.include {root}/benches/board.inc

* Starting points as in benches/newton_channel.inc, without which the
* operating point on the extracted leaves failed at slow_cold
.nodeset v(xamp.v1)=0.6 v(xamp.set)=0 v(xamp.setb)={{vdd}}
.nodeset v(xwin.set)=0 v(xwin.setb)={{vdd}}

.control
ac dec 40 0.5 10meg
let loop_gain = -v(fb) / v(inn)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
let beta_db = db(v(fb) / v(aout))
meas ac loop_1hz_db find loop_db at=1
meas ac beta_100hz_db find beta_db at=100
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + phase_at_ugf
echo "loop_1hz_db = $&loop_1hz_db"
echo "beta_100hz_db = $&beta_100hz_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
"""

# The amplifier's bias leg ends in a copy of its input diode, so sw_bias
# sees its real load with the amplifier left out.
COMPARATOR_DECK = """\
* model fit: window and comparators, {what}
.include {header}
.include {netlist}
.param th_code = {code}
.param tl_code = {code}

VDD   vdd    0 {{vdd}}
VEN   en_drv 0 {{vdd}}
REN   en_drv en 1k

XBIAS vdd 0 en iamp icmph icmpl iwin                 sw_bias
XLOAD iamp iamp vdd vdd sg13_hv_pmos w=2u l=20u ng=2
XWIN  vdd 0 en 0 iwin cin vh vctr vl                 sw_window
XCMPH vdd 0 en 0 cin vh icmph th3 th2 th1 th0 outh   sw_cmp
XCMPL vdd 0 en 0 vl cin icmpl tl3 tl2 tl1 tl0 outl   sw_cmp
Cw_IAMP  iamp  0 20f
Cw_ICMPH icmph 0 30f
Cw_ICMPL icmpl 0 30f
Cw_IWIN  iwin  0 20f
Cw_VH    vh    0 15f
Cw_VL    vl    0 15f
Cw_CIN   cin   0 20f
Cw_EN    en    0 50f
.include {root}/benches/pins.inc
.include {root}/benches/newton_pair.inc
{newton_save}
.nodeset v(vctr)=0.45 v(cin)=0.45
.nodeset v(xwin.set)=0 v(xwin.setb)={{vdd}}

BDRIVE drive vctr V = {drive}
RCIN   drive cin 1k
CCIN   cin   0   10p
{extra}
.control
{control}
.endc
.end
"""

OPERATING_POINT = """\
op
let step_h_mv = (v(vh) - v(vctr)) * 1e3
let step_l_mv = (v(vctr) - v(vl)) * 1e3
let vctr_v = v(vctr)
echo "step_h_mv = $&step_h_mv"
echo "step_l_mv = $&step_l_mv"
echo "vctr_v = $&vctr_v"
ac lin 1 1 1
let r_centre_ohm = mag(v(vctr))
echo "r_centre_ohm = $&r_centre_ohm"
"""

# Ramp 50 mV either side over 0.4 s each way: 0.12 V/s puts a 60 us
# comparator delay under 0.01 mV.
RAMP = "pwl(time, 0, 0, 0.05, 0, 0.45, 0.05, 0.85, 0, 1.25, -0.05, 1.65, 0)"
HYSTERESIS = """\
save v(vdd) v(cin) v(vctr) v(outh) v(outl)
tran 0.5m 1.7 0 0.5m
let offset_mv = (v(cin) - v(vctr)) * 1e3
let half = v(vdd)[0] / 2
meas tran t_hi_rise when v(outh)=$&half rise=1
meas tran t_hi_fall when v(outh)=$&half fall=1
meas tran t_lo_rise when v(outl)=$&half rise=1
meas tran t_lo_fall when v(outl)=$&half fall=1
meas tran hi_rise_mv find offset_mv at=t_hi_rise
meas tran hi_fall_mv find offset_mv at=t_hi_fall
meas tran lo_rise_mv find offset_mv at=t_lo_rise
meas tran lo_fall_mv find offset_mv at=t_lo_fall
echo "hi_rise_mv = $&hi_rise_mv"
echo "hi_fall_mv = $&hi_fall_mv"
echo "lo_rise_mv = $&lo_rise_mv"
echo "lo_fall_mv = $&lo_fall_mv"
"""

LOBES = """\
save v(vdd) v(outh) v(outl)
tran 0.5m {stop} 0 1m
let half = v(vdd)[0] / 2
let high_h = vecmax(v(outh)) gt half
let high_l = vecmax(v(outl)) gt half
echo "tripped_h = $&high_h"
echo "tripped_l = $&high_l"
"""


class FitError(Exception):
    pass


class BracketError(FitError):
    """A lobe search whose bracket does not hold the trip."""


def figures(log, names):
    """Values printed as 'name = number'; every name must be there."""
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if not match:
            raise FitError(f"no {name} in the ngspice output")
        found[name] = float(match.group(1))
    return found


def amplifier(loop_1hz_db, beta_100hz_db, ugf_hz, pm_deg):
    """Two-pole amplifier and its divider from the loop gain."""
    beta = 10 ** (beta_100hz_db / 20)
    if not 0 < beta < 1 or not 0 < pm_deg < 90:
        raise FitError(f"divider {beta:.4g} or phase margin {pm_deg:.4g} deg out of range")
    gain_1hz = 10 ** (loop_1hz_db / 20) / beta

    # pm = 180 - atan(ugf / p1) - atan(ugf / p2), |A(ugf)| = 1 / beta, A(1 Hz) = gbw / hypot(p1, 1)
    first_pole = 0.0
    for _ in range(20):
        second_pole = ugf_hz / math.tan(math.radians(90 - pm_deg) + math.atan(first_pole / ugf_hz))
        gbw = math.hypot(first_pole, ugf_hz) * math.hypot(1, ugf_hz / second_pole) / beta
        if gbw <= gain_1hz:
            raise FitError(f"gain at 1 Hz {gain_1hz:.4g} is above the gain-bandwidth {gbw:.4g}")
        first_pole = math.sqrt((gbw / gain_1hz) ** 2 - 1)
    return {"dc_gain": gbw / first_pole, "gbw": gbw, "second_pole": second_pole,
            "r1": R1_OHM, "r2": R1_OHM * (1 / beta - 1)}


def trim_law(units):
    """Offset of a positive code, in steps at code 0: the units share the pair's tail by width."""
    return TRIM_UNITS * math.log((TRIM_UNITS + units) / TRIM_UNITS)


def comparators(step_h_mv, step_l_mv, hyst_h_mv, hyst_l_mv, trip_h_mv, trip_l_mv, trip4_h_mv, trip4_l_mv):
    """Window step, hysteresis, offset and LSB, in volts; offsets are taken from lobe trips."""
    step = (step_h_mv + step_l_mv) / 2
    return {
        "i_string": step * 1e-3 / (STRING_UNITS * R_UNIT_OHM),
        "hyst_h": hyst_h_mv * 1e-3,
        "hyst_l": hyst_l_mv * 1e-3,
        "offset_h": (trip_h_mv - step - hyst_h_mv / 2) * 1e-3,
        "offset_l": (trip_l_mv - step - hyst_l_mv / 2) * 1e-3,
        "lsb_h": (trip4_h_mv - trip_h_mv) / trim_law(LSB_CODE) * 1e-3,
        "lsb_l": (trip4_l_mv - trip_l_mv) / trim_law(LSB_CODE) * 1e-3,
    }


def lobe_drive(amplitude_h_mv, amplitude_l_mv):
    terms = []
    for sign, amplitude, start in ((1, amplitude_h_mv, LOBE_STARTS[0]), (-1, amplitude_l_mv, LOBE_STARTS[1])):
        stop = start + 0.5 / LOBE_FREQ
        terms.append(f"{sign * amplitude * 1e-3:.9e} * sin(2 * pi * {LOBE_FREQ} * (time - {start}))"
                     f" * u(time - {start}) * u({stop} - time)")
    return " + ".join(terms)


class Fitter:
    """Block runs at one corner through the sign-off header and netlist."""

    def __init__(self, header, netlist, root, workdir):
        self.header, self.netlist, self.root = header, netlist, root
        self.work = Path(workdir)
        self.count = 0
        self.newton_pa = 0.0
        self.lock = threading.Lock()

    def run(self, deck, names):
        with self.lock:
            self.count += 1
            name = f"fit{self.count:02d}"
        (self.work / f"{name}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.work, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.work / f"{name}.log").write_text(log)
        failure = FAILURE.search(log)
        if done.returncode != 0 or failure:
            reason = failure.group(0) if failure else f"exit {done.returncode}"
            raise FitError(f"{name}: ngspice says {reason!r}")
        if "newton_current.ngs" in deck:
            try:
                carried = newton_pa(log, name)
            except SpiceError as problem:
                raise FitError(str(problem)) from None
            with self.lock:
                self.newton_pa = max(self.newton_pa, carried)
        return figures(log, names)

    def comparator_deck(self, what, code, drive, control, extra=""):
        """A comparator deck; a transient also measures its Newton clamps' current."""
        transient = "tran " in control
        newton_save = f".include {self.root}/benches/newton_current_pair.inc" if transient else ""
        newton_measure = f"source {self.root}/benches/newton_current.ngs\n" if transient else ""
        return COMPARATOR_DECK.format(what=what, header=self.header, netlist=self.netlist, root=self.root,
                                      code=code, drive=drive, control=control + newton_measure,
                                      extra=extra, newton_save=newton_save)

    def lobe_trips(self, code, start_h_mv, start_l_mv):
        """Least lobe amplitudes (mV from VCTR) that trip OUTH and OUTL, by bisection."""
        low = [start + LOBE_BRACKET_MV[0] for start in (start_h_mv, start_l_mv)]
        high = [start + LOBE_BRACKET_MV[1] for start in (start_h_mv, start_l_mv)]
        seen = [set(), set()]
        stop = LOBE_STARTS[1] + LOBE_PERIODS / LOBE_FREQ
        for _ in range(LOBE_STEPS):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            found = self.run(self.comparator_deck(f"lobes at code {code}", code, lobe_drive(*middle),
                                                  LOBES.format(stop=stop)),
                             ("tripped_h", "tripped_l"))
            for side, tripped in enumerate((found["tripped_h"], found["tripped_l"])):
                seen[side].add(bool(tripped))
                if tripped:
                    high[side] = middle[side]
                else:
                    low[side] = middle[side]
        for side, name in enumerate(("OUTH", "OUTL")):
            if seen[side] != {True, False}:
                raise BracketError(f"{name} at code {code}: the lobe bracket does not hold the trip")
        return high

    def fit(self):
        # The amplifier, the window's operating point and the ramp do not
        # depend on each other, and the two lobe searches start from the ramp,
        # so each group runs side by side, one ngspice process a run.
        with ThreadPoolExecutor(max_workers=3) as pool:
            amp = pool.submit(self.run, AMP_DECK.format(header=self.header, netlist=self.netlist, root=self.root),
                              ("loop_1hz_db", "beta_100hz_db", "ugf_hz", "pm_deg"))
            window = pool.submit(self.run, self.comparator_deck("operating point", 0, "0", OPERATING_POINT,
                                                                "IPROBE 0 vctr dc 0 ac 1"),
                                 ("step_h_mv", "step_l_mv", "vctr_v", "r_centre_ohm"))
            ramp = pool.submit(self.run, self.comparator_deck("ramp", 0, RAMP, HYSTERESIS),
                               ("hi_rise_mv", "hi_fall_mv", "lo_rise_mv", "lo_fall_mv"))
            amp, window, ramp = amp.result(), window.result(), ramp.result()
        rise_h, rise_l = ramp["hi_rise_mv"], -ramp["lo_rise_mv"]
        shift = LSB_CODE * NOMINAL_LSB_MV
        with ThreadPoolExecutor(max_workers=2) as pool:
            zero = pool.submit(self.lobe_trips, 0, rise_h, rise_l)
            four = pool.submit(self.lobe_trips, LSB_CODE, rise_h + shift, rise_l + shift)
            trip_h, trip_l = zero.result()
            try:
                trip4_h, trip4_l = four.result()
            except BracketError:
                # The code-4 trip left the bracket about the ramp's: search
                # again about the code-0 trips, as one search after the other
                trip4_h, trip4_l = self.lobe_trips(LSB_CODE, trip_h + shift, trip_l + shift)

        parameters = amplifier(**amp)
        parameters.update(comparators(
            window["step_h_mv"], window["step_l_mv"],
            ramp["hi_rise_mv"] - ramp["hi_fall_mv"], ramp["lo_fall_mv"] - ramp["lo_rise_mv"],
            trip_h, trip_l, trip4_h, trip4_l))
        parameters["v_centre"] = window["vctr_v"]
        parameters["r_centre"] = window["r_centre_ohm"]
        measured = {**amp, **window, **ramp, "trip_h_mv": trip_h, "trip_l_mv": trip_l,
                    "trip4_h_mv": trip4_h, "trip4_l_mv": trip4_l}
        return parameters, measured


def model_card(template, parameters):
    """The model wrapper with fitted values in place of its defaults."""
    text = template
    for name, value in parameters.items():
        text, count = re.subn(rf"^(\+\s*{name}\s*=\s*)\S+", rf"\g<1>{value:.6g}", text, flags=re.MULTILINE)
        if count != 1:
            raise FitError(f"the model card has {count} lines for {name}, one expected")
    return text
