# ----------------------------------------------------------------
# tester.py  production trim steps for both comparators
# ----------------------------------------------------------------
from dataclasses import dataclass, field
from typing import Optional, Protocol

# Trim condition and code range
TRIM_TEMP_C = 27
TRIM_VDD = 3.3
TRIM_VSENS = 0.6
CODE_MIN = -8
CODE_MAX = 7

# Trim target. Trimmed to 0.273 mV, the threshold rows' draws (sensor 0.6 V,
# extracted amplifier, rppd reference) spread to 0.2594 mV at slow_cold and
# 0.2927 mV at fast_hot, so the target that leaves equal ratio margins to 0.22
# and 0.35 mV is 0.273 * sqrt(0.22 * 0.35 / (0.2594 * 0.2927)).
TARGET_MV = 0.275
NOMINAL_LSB_MV = 0.012
LSB_PROBE_CODE = 4

# A die is binned a reject where its code would leave the range, or where its
# trimmed threshold at 27 C misses the target by more than this many LSB.
REJECT_LSB = 1.0

# Pulse amplitudes. The comparator's delay makes a pulse far above
# threshold read high, so a coarse estimate is refined by a pulse just
# above it, and a search from a prediction starts just above it.
FIRST_AMPLITUDE_MV = 0.5
AMPLITUDE_GROWTH = 1.6
GROWTH_STEPS = 3
REFINE_MARGIN = 1.03
NEAR_MARGIN = 1.15
NEAR_GROWTH = 1.15

TRANSIENT_LIMIT = 24

# Tester timing. C1 charges for up to 190 s after power-up, and a 1 Hz
# pulse leaves a tail of about 0.8 LSB decaying with 7.6 s, so the tester
# waits before the first pulse and idles between pulses. Each simulated
# pulse starts from the DC operating point, which stands for both waits.
WARMUP_S = 200
PULSE_IDLE_S = 30
PULSE_S = 1

SIDES = ("high", "low")


class TrimError(Exception):
    pass


@dataclass
class Lobe:
    """First lobe of one test pulse, as seen at CIN (mV above idle, in the lobe's sense)."""

    tripped: bool
    peak_mv: float
    trip_mv: Optional[float] = None


class Die(Protocol):
    def pulse(self, side: str, amplitude_mv: float, code: int, condition: str) -> Lobe:
        ...


@dataclass
class Counted:
    """A die whose test pulses are counted against the transient limit."""

    die: Die
    limit: int = TRANSIENT_LIMIT
    count: int = 0

    def pulse(self, side, amplitude_mv, code, condition):
        if self.count >= self.limit:
            raise TrimError(f"more than {self.limit} transients")
        self.count += 1
        return self.die.pulse(side, amplitude_mv, code, condition)


@dataclass
class Search:
    threshold_mv: float
    coarse_mv: float
    below_mv: Optional[float] = None
    above_mv: Optional[float] = None


@dataclass
class Trim:
    side: str
    untrimmed: Search
    lsb_mv: float
    code: int
    trimmed_mv: float
    moved: bool = False
    reject: str = ""


@dataclass
class TrimResult:
    sides: dict = field(default_factory=dict)


def estimate(die, side, code, condition, start_mv, growth=AMPLITUDE_GROWTH):
    """Threshold from one tripped pulse: the chain is linear, so it scales with trip over peak."""
    amplitude = start_mv
    for _ in range(GROWTH_STEPS):
        lobe = die.pulse(side, amplitude, code, condition)
        if lobe.tripped:
            if lobe.trip_mv is None or lobe.peak_mv <= 0:
                raise TrimError(f"{side} code {code}: tripped with no trip level or peak")
            return amplitude * lobe.trip_mv / lobe.peak_mv
        amplitude *= growth
    raise TrimError(f"{side} code {code}: no trip up to {amplitude / growth:.4f} mV")


def near(die, side, code, condition, predicted_mv):
    """Estimate from a pulse just above a predicted threshold."""
    return estimate(die, side, code, condition, NEAR_MARGIN * predicted_mv, NEAR_GROWTH)


def search(die, side, code, condition, lsb_mv, start_mv, refine=True):
    """Estimate (refined if it came from far above), then confirm a quarter LSB either side."""
    coarse = first = estimate(die, side, code, condition, start_mv)
    if refine:
        lobe = die.pulse(side, REFINE_MARGIN * coarse, code, condition)
        if lobe.tripped and lobe.trip_mv is not None and lobe.peak_mv > 0:
            first = REFINE_MARGIN * coarse * lobe.trip_mv / lobe.peak_mv
    return bracket(die, side, code, condition, lsb_mv, first, coarse)


def bracket(die, side, code, condition, lsb_mv, first, coarse):
    """Confirm an estimate with pulses a quarter LSB either side of it."""
    step = abs(lsb_mv) / 4
    below, above = first - step, first + step
    below_trips = die.pulse(side, below, code, condition).tripped
    above_trips = die.pulse(side, above, code, condition).tripped
    if not below_trips and above_trips:
        return Search(first, coarse, below, above)

    # One more step in the direction the confirmation points
    if below_trips and above_trips:
        probe = below - step
        if die.pulse(side, probe, code, condition).tripped:
            raise TrimError(f"{side} code {code}: trips {2 * step:.4f} mV under the estimate")
        return Search((probe + below) / 2, coarse, probe, below)
    if not below_trips and not above_trips:
        probe = above + step
        if not die.pulse(side, probe, code, condition).tripped:
            raise TrimError(f"{side} code {code}: no trip {2 * step:.4f} mV over the estimate")
        return Search((above + probe) / 2, coarse, above, probe)
    raise TrimError(f"{side} code {code}: trips under the estimate but not over it")


def tester_seconds(pulses):
    """Production test time for a number of trim pulses."""
    return WARMUP_S + pulses * (PULSE_S + PULSE_IDLE_S)


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, code))


def trim_side(die, side):
    untrimmed = search(die, side, 0, "trim", NOMINAL_LSB_MV, FIRST_AMPLITUDE_MV)
    zero = untrimmed.threshold_mv

    # LSB from a second code toward the target
    probe_code = LSB_PROBE_CODE if zero < TARGET_MV else -LSB_PROBE_CODE
    predicted = max(zero + probe_code * NOMINAL_LSB_MV, zero / 2)
    lsb = (near(die, side, probe_code, "trim", predicted) - zero) / probe_code
    if lsb <= 0:
        raise TrimError(f"{side}: LSB of {lsb * 1e3:.2f} uV, so a positive code does not raise the threshold")

    # Code, check and at most one move
    wanted = round((TARGET_MV - zero) / lsb)
    code = clamp(wanted)
    trimmed = near(die, side, code, "trim", zero + code * lsb)
    moved = False
    if abs(trimmed - TARGET_MV) > 0.5 * lsb:
        other = clamp(code + (1 if trimmed < TARGET_MV else -1))
        if other != code:
            other_mv = near(die, side, other, "trim", zero + other * lsb)
            if abs(other_mv - TARGET_MV) < abs(trimmed - TARGET_MV):
                code, trimmed, moved = other, other_mv, True
    return Trim(side, untrimmed, lsb, code, trimmed, moved, reject_reason(wanted, trimmed, lsb))


def reject_reason(wanted, trimmed_mv, lsb_mv):
    """Why a die is binned a reject, or an empty string for a good die."""
    reasons = []
    if wanted != clamp(wanted):
        reasons.append(f"code {wanted} leaves {CODE_MIN} to {CODE_MAX}")
    miss = abs(trimmed_mv - TARGET_MV) / lsb_mv
    if miss > REJECT_LSB:
        reasons.append(f"trimmed {trimmed_mv:.4f} mV misses {TARGET_MV} mV by {miss:.1f} LSB")
    return ", ".join(reasons)


def trim(die):
    """Pick both codes at the trim condition (27 C, 3.3 V, sensor at 0.6 V)."""
    result = TrimResult()
    for side in SIDES:
        result.sides[side] = trim_side(die, side)
    return result
