# ----------------------------------------------------------------
# spice_die.py  one ngspice transient per test pulse
# ----------------------------------------------------------------
import math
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
# none has been needed; the count shows it. The first lobe lasts 0.33 s, so
# 2 ms still gives it 165 steps; against 1 ms it moved a fast_hot pulse's
# estimate by 0.03% and took 14% fewer Newton iterations.
STEP_LIMITS = ("2m", "1m", "0.5m")
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)

# The Newton clamps must stay inert: a run whose clamps carried more than
# this at an accepted time point fails (benches/newton_current.ngs).
NEWTON_LIMIT_PA = 1.0
NEWTON = re.compile(r"^newton_pa\s*=\s*(\S+)\s*$", re.MULTILINE)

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
VSET  settle_drv 0 0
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
rusage totiter
set wr_vecnames
wrdata {data} all
.endc
.end
"""

# A new condition is reached from the die's latest operating point in steps
# of at most 0.1 V of supply, with temperature and sensor level moved in
# proportion. Straight from the trim point (3.3 V) to slow_cold (3.0 V),
# Newton threw the comparators' nodes to hundreds of volts, and gmin and
# source stepping, which start from the same nodesets, failed on 24 of 75
# points. Each 0.1 V step converges by Newton in about 20 iterations.
SUPPLY_STEP = 0.1

# A DC operating point that fails falls back to a transient one, which
# leaves the comparators unsettled, so that counts as a failed run too.
FAILURE = re.compile(r"error|timestep too small|source stepping failed|transient op|aborted|fatal", re.IGNORECASE)

DECK = """\
* saddle_watch test pulse {number}: {side}, {amplitude_mv:.6f} mV, code {code}, {condition}
""" + CHANNEL + """\
BSENS emf    0 V = vsens + {amplitude_v:.9e} * sin(2 * pi * {freq} * (time - {start})) * u(time - {start}) * u({stop_sine} - time)
{newton_save}
.control
save v(vdd) v(cin) v({output})
tran 0.25m {stop} 0 {step_limit}
{newton_measure}
set wr_singlescale
set wr_vecnames
wrdata {data} v(vdd) v(cin) v({output})
.endc
.end
"""


class SpiceError(Exception):
    pass


def newton_pa(log, name):
    """The largest Newton clamp current of a run, which must stay under NEWTON_LIMIT_PA."""
    found = NEWTON.search(log)
    if not found:
        raise SpiceError(f"{name}: no newton_pa in the log")
    try:
        value = float(found.group(1))
    except ValueError:
        raise SpiceError(f"{name}: newton_pa reads {found.group(1)!r}") from None
    if not 0 <= value <= NEWTON_LIMIT_PA:
        raise SpiceError(f"{name}: the Newton clamps carried {value:.4g} pA, over {NEWTON_LIMIT_PA:g} pA")
    return value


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


# ngspice's notes on how an operating point was reached, in the order it tries
GMIN_DONE = re.compile(r"(dynamic|true) gmin stepping completed|gmin stepping (completed|succeeded)", re.IGNORECASE)
SOURCE_DONE = re.compile(r"source stepping (completed|succeeded)", re.IGNORECASE)
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)


@dataclass
class OperatingPoint:
    """One solved operating point: how it converged, or why it did not."""

    name: str
    converged: bool
    method: str
    iterations: Optional[int] = None
    failure: str = ""
    nodesets: Optional[Path] = None
    steps: int = 0
    transient: bool = False


def convergence_method(log):
    """newton, gmin or source: the last of ngspice's steps that the log shows completing."""
    if SOURCE_DONE.search(log):
        return "source"
    if GMIN_DONE.search(log):
        return "gmin"
    return "newton"


def supply_steps(start, target):
    """Conditions (temp, vdd, vsens) from start to target, target last, at most SUPPLY_STEP of supply apart."""
    count = max(1, math.ceil(abs(target[1] - start[1]) / SUPPLY_STEP - 1e-6))
    return [tuple(round(a + (b - a) * step / count, 6) for a, b in zip(start, target))
            for step in range(1, count)] + [tuple(target)]


# Where gmin and source stepping both fail, ngspice falls back to a transient
# operating point, which can leave the comparators' latches unsettled, so it
# never stands as the point. Its node voltages start a second DC operating
# point instead, and only a point that the second run solves stands. Slow_cold
# draw 16 of the population failed its first point at the trim condition so.
TRANSIENT_OP = re.compile(r"transient op finished successfully", re.IGNORECASE)

# A point whose trim codes flip many bits from its start can fail where one
# a bit or two away converges: slow_cold, 0.5 V, draw 2 failed at code 0/-1
# from -1/0 (eight bits) and took 25 Newton steps from 0/7 (one bit). Such a
# point tries the die's solved points at the same condition, nearest codes
# first, before the transient restart.
NEIGHBOUR_TRIES = 2

# A supply step that fails from the point before it is taken in two halves,
# and each half again, at most this many times over. Slow_cold, 0.6 V, draw 1
# failed its first 0.1 V step back from the corner to 27 C, from the corner's
# own point, and converged in 88 to 608 iterations from it over half the step.
STEP_SPLITS = 3


def solve_operating_point(work, name, fields, start):
    """One run of OP_DECK in work, Newton starting from the nodesets in start.
    A failed point is returned with its reason, not raised, and leaves no nodesets;
    it notes whether ngspice fell back to a transient point (SpiceDie restarts from it)."""
    try:
        log = SpiceDie.simulate(work, name, OP_DECK.format(data=f"{name}.dat", nodesets=start, **fields))
    except SpiceError as problem:
        return OperatingPoint(name, False, "failed", failure=str(problem).removeprefix(f"{name}: "))
    iterations = ITERATIONS.search(log)
    iterations = int(iterations.group(1)) if iterations else None
    failure = FAILURE.search(log)
    if failure:
        return OperatingPoint(name, False, "failed", iterations, f"ngspice says {failure.group(0)!r}",
                              transient=bool(TRANSIENT_OP.search(log)))
    try:
        text = (work / f"{name}.dat").read_text()
    except OSError:
        return OperatingPoint(name, False, "failed", iterations, "no operating point table")
    try:
        nodesets = nodesets_from_op(text)
    except SpiceError as problem:
        return OperatingPoint(name, False, "failed", iterations, str(problem))
    path = work / f"{name}.inc"
    path.write_text(nodesets)
    return OperatingPoint(name, True, convergence_method(log), iterations, nodesets=path)


def restart_from_transient(work, name, fields, failed):
    """A second DC operating point from the node voltages of a transient one."""
    try:
        nodesets = nodesets_from_op((work / f"{name}.dat").read_text())
    except (OSError, SpiceError) as problem:
        failed.failure += f"; no transient point to restart from ({problem})"
        return failed
    path = work / f"{name}_transient.inc"
    path.write_text(nodesets)
    point = solve_operating_point(work, f"{name}b", fields, f".include {path}")
    if point.converged:
        point.method = f"restart_{point.method}"
    else:
        point.failure = f"{failed.failure}; restarted from the transient point: {point.failure}"
    return point


def trim_bits_apart(codes, other):
    """How many of the eight trim bits (two 4-bit two's-complement codes) differ."""
    return sum(bin((a ^ b) & 0xF).count("1") for a, b in zip(codes, other))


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
    splits: int = 0
    newton_pa: float = 0.0

    def __post_init__(self):
        self.nodesets = {}
        self.solved = {}
        self.latest = None

    def top_line(self):
        """The project's top cell, unless the netlist brings its own (the model)."""
        if self.top is None:
            return f".include {self.root}/cells/saddle_watch.spice"
        return f".include {self.top}" if self.top else ""

    def newton_line(self):
        """Newton clamps on the comparators, which only the transistor macro has."""
        return f".include {self.root}/benches/newton_channel.inc" if self.top is None else ""

    def first_nodesets(self):
        """Starting levels for a die's first operating point, which only the transistor macro has."""
        return f".include {self.root}/benches/nodesets.inc" if self.top is None else ""

    def newton_lines(self):
        """The saves and the measure of the clamps' current, for a transistor macro's pulse."""
        if self.top is not None:
            return "", ""
        return (f".include {self.root}/benches/newton_current.inc",
                f"source {self.root}/benches/newton_current.ngs")

    def condition(self, name):
        if name in ("trim", "repeat"):
            return TRIM_TEMP_C, TRIM_VDD, TRIM_VSENS
        if name == "corner":
            return self.corner_temp, self.corner_vdd, self.corner_vsens
        raise SpiceError(f"unknown condition {name!r}")

    def pulse(self, side, amplitude_mv, code, condition):
        self.count += 1
        work = Path(self.workdir)
        name = f"pulse{self.count:02d}"
        sign = 1 if side == "high" else -1
        th_code, tl_code = (code, 0) if side == "high" else (0, code)
        common = self.channel_fields(condition, th_code, tl_code)
        newton_save, newton_measure = self.newton_lines()
        fields = dict(
            common, number=self.count, side=side, amplitude_mv=amplitude_mv, code=code,
            newton_save=newton_save, newton_measure=newton_measure,
            nodesets=self.operating_point(condition, th_code, tl_code),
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
        if newton_measure:
            self.newton_pa = max(self.newton_pa, newton_pa(log, name))
        try:
            return lobe_from_table(read_table(work / f"{name}.dat"), side, PULSE_START, PULSE_FREQ)
        except (WaveformError, KeyError) as problem:
            raise SpiceError(f"{name}: {problem}") from None

    def channel_fields(self, condition, th_code, tl_code, values=None):
        """The CHANNEL fields of one condition and code, with its header written."""
        temp, vdd, vsens = values or self.condition(condition)
        header = Path(self.workdir) / f"header_{condition}.spice"
        header.write_text(header_for(Path(self.header).read_text(), temp, vdd, vsens))
        return dict(header=header, netlist=self.netlist, root=self.root, top=self.top_line(),
                    newton=self.newton_line(), th_code=th_code, tl_code=tl_code, condition=condition)

    def solve(self, condition, th_code, tl_code):
        """The operating point of a condition and code, solved once, failed or not."""
        key = (condition, th_code, tl_code)
        if key in self.solved:
            return self.solved[key]

        # Newton starts from the die's latest operating point, because from
        # the netlist's few nodesets gmin and source stepping both failed on
        # one draw at slow_cold. The idle channel has one stable state.
        # A die's first operating point is the trim condition's, so a run whose
        # trim another run made still reaches its corner in supply steps.
        start = next(reversed(self.nodesets.values()), "") or self.first_nodesets()
        target = self.condition(condition)
        trim = self.condition("trim")
        if self.latest:
            steps = supply_steps(self.latest, target)
        else:
            steps = [target] if target == trim else [trim] + supply_steps(trim, target)
        for number, values in enumerate(steps, 1):
            label = condition if number == len(steps) else f"{condition}_step{number}"
            point, start = self.reach(label, th_code, tl_code, start, self.latest, values, STEP_SPLITS)
            if not point.converged:
                point.failure = f"{label}: {point.failure}" if label != condition else point.failure
                break
            self.latest = values

        point.steps = len(steps) - 1
        self.solved[key] = point
        if point.converged:
            self.nodesets[key] = start
        return point

    def reach(self, label, th_code, tl_code, start, previous, values, splits):
        """The point at values from start, or, where that fails, through the condition
        halfway from the previous one, at most splits times over. Returns the point
        and the start for the next."""
        self.operating_points += 1
        name = f"op{self.operating_points:02d}"
        fields = self.channel_fields(label, th_code, tl_code, values)
        point = self.solve_from_neighbours(name, fields, start, values, (th_code, tl_code))
        if point.converged:
            return point, f".include {point.nodesets}"
        if previous is None or splits == 0 or tuple(previous) == tuple(values):
            return point, start
        self.splits += 1
        middle = tuple(round((a + b) / 2, 6) for a, b in zip(previous, values))
        half, half_start = self.reach(f"{label}_half", th_code, tl_code, start, previous, middle, splits - 1)
        if not half.converged:
            half.failure = f"{point.failure}; halfway: {half.failure}"
            return half, start
        again, again_start = self.reach(label, th_code, tl_code, half_start, middle, values, splits - 1)
        if not again.converged:
            again.failure = f"{point.failure}; from halfway: {again.failure}"
        return again, again_start

    def neighbours(self, values, codes, tried):
        """Starts of the die's solved points at the same condition, fewest trim bits
        apart first and the latest first among equals, leaving out the one tried."""
        found = [(trim_bits_apart(codes, (th, tl)), start)
                 for (condition, th, tl), start in reversed(self.nodesets.items())
                 if self.condition(condition) == tuple(values) and start != tried]
        found.sort(key=lambda item: item[0])
        return list(dict.fromkeys(start for _, start in found))[:NEIGHBOUR_TRIES]

    def solve_from_neighbours(self, name, fields, start, values, codes):
        """One operating point from start; where it fails, from the nearest codes'
        points at the same condition, and last from ngspice's transient point."""
        work = Path(self.workdir)
        first = solve_operating_point(work, name, fields, start)
        if first.converged:
            return first
        for number, other in enumerate(self.neighbours(values, codes, start), 1):
            point = solve_operating_point(work, f"{name}n{number}", fields, other)
            if point.converged:
                point.method = f"neighbour_{point.method}"
                return point
            first.failure += f"; from a nearer code's point: {point.failure}"
        if first.transient:
            return restart_from_transient(work, name, fields, first)
        return first

    def operating_point(self, condition, th_code, tl_code):
        """An .include of nodesets for this condition and code."""
        point = self.solve(condition, th_code, tl_code)
        if not point.converged:
            raise SpiceError(f"{point.name}: {point.failure}")
        return self.nodesets[(condition, th_code, tl_code)]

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
