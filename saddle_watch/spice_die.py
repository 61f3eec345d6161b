# ----------------------------------------------------------------
# spice_die.py  one ngspice transient per test pulse
# ----------------------------------------------------------------
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from saddle_watch.tester import TRIM_TEMP_C, TRIM_VDD, TRIM_VSENS, Lobe
from saddle_watch.waveform import WaveformError, crossings, read_table, value_at

# Test pulse: one 1 Hz sine cycle. CIN's first lobe peaks 0.24 periods after
# the start, so the record stops at 0.33 periods, before the output falls,
# and the slowest part of each run is left out.
PULSE_START = 0.05
PULSE_FREQ = 1.0
LOBE_PERIODS = 0.33
PEAK_GUARD_PERIODS = 0.05
RECORD_TAIL = 2e-3

# A pulse that stops with "timestep too small" is run again with a shorter
# step limit, a bounded number of times, and each rerun is counted and
# printed. Since the comparators are clamped for Newton (benches/newton.inc)
# none has been needed; the count shows it.
STEP_LIMITS = ("1m", "0.5m", "0.25m")
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)

# The channel and its supplies, shared by the operating-point and pulse decks
CHANNEL = """\
.include {header}
.include {netlist}
{top}
.include {root}/benches/channel.inc
.include {root}/benches/board.inc
{newton}
.param th_code = {th_code}
.param tl_code = {tl_code}
{nodesets}
VDD   vdd    0 {{vdd}}
VEN   en_drv 0 {{vdd}}
"""

# The DC operating point of the channel takes about 2000 Newton iterations
# from the netlist's few nodesets (Newton alone fails, then gmin stepping),
# which was 45% of a test pulse's run time. Pulses of one die at one
# condition and trim code share one operating point, so it is solved once in
# a run of its own, and every node's value becomes a nodeset for those pulses.
# A nodeset only starts Newton: the pulse still solves its own operating
# point, which then takes about 15 iterations.
OP_DECK = """\
* saddle_watch operating point: code {th_code}/{tl_code}, {condition}
""" + CHANNEL + """\
BSENS emf    0 V = vsens

.control
op
set wr_vecnames
wrdata {data} all
.endc
.end
"""

# A DC operating point that fails falls back to a transient one, which
# leaves the comparators unsettled, so that counts as a failed run too.
FAILURE = re.compile(r"error|timestep too small|source stepping failed|transient op|aborted|fatal", re.IGNORECASE)

DECK = """\
* saddle_watch test pulse {number}: {side}, {amplitude_mv:.6f} mV, code {code}, {condition}
""" + CHANNEL + """\
BSENS emf    0 V = vsens + {amplitude_v:.9e} * sin(2 * pi * {freq} * (time - {start})) * u(time - {start}) * u({stop_sine} - time)

.control
save v(vdd) v(cin) v({output})
tran 0.25m {stop} 0 {step_limit}
set wr_singlescale
set wr_vecnames
wrdata {data} v(vdd) v(cin) v({output})
.endc
.end
"""


class SpiceError(Exception):
    pass


def header_for(text, temp, vdd, vsens):
    """The corner header with temperature, supply and sensor level replaced."""
    replaced = text
    for pattern, line in (
        (r"^\.temp\s+\S+\s*$", f".temp {temp}"),
        (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}"),
        (r"^\.param\s+vsens\s*=\s*\S+\s*$", f".param vsens={vsens}"),
    ):
        replaced, count = re.subn(pattern, line, replaced, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise SpiceError(f"header has {count} lines matching {pattern!r}, one expected")
    return replaced


def header_with_sensor(text, temp, vdd, vsens):
    """As header_for, adding the sensor level first where a row does not sweep it."""
    if not re.search(r"^\.param\s+vsens\s*=", text, re.MULTILINE | re.IGNORECASE):
        text += f"\n.param vsens={vsens}\n"
    return header_for(text, temp, vdd, vsens)


def nodesets_from_op(text):
    """.nodeset lines for every circuit node of a one-point wrdata table of all vectors.
    Branch currents and the nodes inside a device model (their names hold '#') are left out."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise SpiceError(f"operating point table has {len(lines)} lines, a header and one row expected")
    names, values = lines
    # wrdata gives each vector a column pair: the scale, then the vector
    if len(names) != len(values) or len(names) % 2 or len(set(names[0::2])) != 1:
        raise SpiceError(f"operating point table has {len(names)} names and {len(values)} values, "
                         "not scale and vector pairs")
    # An operating point's scale is its first vector, so it joins the others
    names, values = names[:1] + names[1::2], values[:1] + values[1::2]
    out = []
    for name, value in zip(names, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node.startswith("i(") or node.endswith("branch") or node == "frequency":
            continue
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"operating point of {node} reads {value!r}") from None
        out.append(f".nodeset v({node})={number:.10g}")
    if not out:
        raise SpiceError("operating point table holds no node")
    return "\n".join(out) + "\n"


def lobe_from_table(table, side, start, freq):
    """Peak of the first lobe at CIN and the CIN level at the output's rising edge."""
    sense = 1 if side == "high" else -1
    output = "v(outh)" if side == "high" else "v(outl)"
    times, cin = table.time, table["v(cin)"]
    vdd = table["v(vdd)"][0]
    lobe_end = start + LOBE_PERIODS / freq
    if times[-1] < lobe_end:
        raise WaveformError(f"record ends at {times[-1]:.4f} s, before the first lobe's window ends at {lobe_end:.4f} s")
    idle = cin[0]
    lobe = [(sense * (value - idle) * 1e3, t) for t, value in zip(times, cin) if start <= t <= lobe_end]
    peak, peak_time = max(lobe)
    if peak_time > lobe_end - PEAK_GUARD_PERIODS / freq:
        raise WaveformError(f"CIN still rises at {peak_time:.4f} s, near the end of the first lobe's window")
    out = table[output]
    if out[0] > vdd / 2:
        raise WaveformError(f"{output} is high before the pulse")
    rises = [t for t, edge in crossings(times, out, vdd / 2) if edge > 0 and start <= t <= lobe_end]
    if not rises:
        return Lobe(False, peak)
    trip = sense * (value_at(times, cin, rises[0]) - idle) * 1e3
    return Lobe(True, peak, trip)


@dataclass
class SpiceDie:
    """A die simulated through the sign-off header and netlist of one run."""

    header: str
    netlist: str
    root: str
    workdir: str
    corner_temp: float
    corner_vdd: float
    corner_vsens: float
    top: Optional[str] = None
    count: int = 0
    reruns: int = 0
    operating_points: int = 0

    def __post_init__(self):
        self.nodesets = {}

    def top_line(self):
        """The project's top cell, unless the netlist brings its own (the model)."""
        if self.top is None:
            return f".include {self.root}/cells/saddle_watch.spice"
        return f".include {self.top}" if self.top else ""

    def newton_line(self):
        """Newton clamps on the comparators, which only the transistor macro has."""
        return f".include {self.root}/benches/newton_channel.inc" if self.top is None else ""

    def condition(self, name):
        if name in ("trim", "repeat"):
            return TRIM_TEMP_C, TRIM_VDD, TRIM_VSENS
        if name == "corner":
            return self.corner_temp, self.corner_vdd, self.corner_vsens
        raise SpiceError(f"unknown condition {name!r}")

    def pulse(self, side, amplitude_mv, code, condition):
        self.count += 1
        temp, vdd, vsens = self.condition(condition)
        work = Path(self.workdir)
        header = work / f"header_{condition}.spice"
        header.write_text(header_for(Path(self.header).read_text(), temp, vdd, vsens))
        name = f"pulse{self.count:02d}"
        sign = 1 if side == "high" else -1
        th_code, tl_code = (code, 0) if side == "high" else (0, code)
        common = dict(header=header, netlist=self.netlist, root=self.root, top=self.top_line(),
                      newton=self.newton_line(),
                      th_code=th_code, tl_code=tl_code, condition=condition)
        fields = dict(
            common, number=self.count, side=side, amplitude_mv=amplitude_mv, code=code,
            nodesets=self.operating_point(work, common),
            amplitude_v=sign * amplitude_mv * 1e-3, freq=PULSE_FREQ, start=PULSE_START,
            stop_sine=PULSE_START + 1 / PULSE_FREQ,
            stop=PULSE_START + LOBE_PERIODS / PULSE_FREQ + RECORD_TAIL,
            output="outh" if side == "high" else "outl", data=f"{name}.dat",
        )
        for attempt, step_limit in enumerate(STEP_LIMITS):
            if attempt:
                self.reruns += 1
            log = self.simulate(work, f"{name}_{attempt}" if attempt else name, DECK.format(step_limit=step_limit, **fields))
            if not TIMESTEP.search(log):
                break
        failure = FAILURE.search(log)
        if failure:
            raise SpiceError(f"{name}: ngspice says {failure.group(0)!r}")
        try:
            return lobe_from_table(read_table(work / f"{name}.dat"), side, PULSE_START, PULSE_FREQ)
        except (WaveformError, KeyError) as problem:
            raise SpiceError(f"{name}: {problem}") from None

    def operating_point(self, work, common):
        """An .include of nodesets for this condition and code, solved once."""
        key = (common["condition"], common["th_code"], common["tl_code"])
        if key not in self.nodesets:
            # Newton starts from the die's latest operating point, because from
            # the netlist's few nodesets gmin and source stepping both failed on
            # one draw at slow_cold. The idle channel has one stable state.
            start = next(reversed(self.nodesets.values()), "")
            self.operating_points += 1
            name = f"op{self.operating_points:02d}"
            log = self.simulate(work, name, OP_DECK.format(data=f"{name}.dat", nodesets=start, **common))
            failure = FAILURE.search(log)
            if failure:
                raise SpiceError(f"{name}: ngspice says {failure.group(0)!r}")
            path = work / f"{name}.inc"
            path.write_text(nodesets_from_op(self._read(work / f"{name}.dat", name)))
            self.nodesets[key] = f".include {path}"
        return self.nodesets[key]

    @staticmethod
    def _read(path, name):
        try:
            return path.read_text()
        except OSError:
            raise SpiceError(f"{name}: no operating point table") from None

    @staticmethod
    def simulate(work, name, deck):
        """One ngspice run; its log, or SpiceError when ngspice itself fails."""
        data = re.search(r"wrdata (\S+)", deck).group(1)
        (work / data).unlink(missing_ok=True)
        (work / f"{name}.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (work / f"{name}.log").write_text(log)
        if run.returncode != 0 and not TIMESTEP.search(log):
            raise SpiceError(f"{name}: ngspice exit {run.returncode}")
        return log
