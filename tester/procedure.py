"""Production gain screen of the LNVGA: a 1 GHz CW tone, the square-law detector and a DC meter.

The detector is calibrated together with the buffer in front of it, in a block run at the
corner under test. A differential 1 GHz tone of known amplitude drives the buffer inputs
(vout_p, vout_n) from the VVA's load impedance, and the DC meter reads det on the test pin
through the mux, with the tone off and then at each amplitude. The shift from the tone-off
level is fitted as shift = k * amplitude**2, and the amplitudes whose own shift / amplitude**2
lies within SQUARE_LAW_TOLERANCE of k make up the calibrated square-law range. Because the
calibration starts at vout, a shift read on the product gives the amplitude at vout, and with
the tone level at rf_in (where the tester levels its source) that is the gain
v(vout_p, vout_n) / v(rf_in).

On the product the tester reads det twice at each control point: with the tone off (the zero)
and with the tone on. The zero is taken at the same vctrl because the supply drop through the
bond wire moves det by about a millivolt over the control range, which is far more than the
20 uV shift at the lowest point.
"""

import math
from dataclasses import dataclass

FREQUENCY_HZ = 1e9
LOSSES_DB = (0.0, 5.0, 10.0, 15.0, 20.0)

# Aim for 60 mV at vout (about 1 mV of shift), but never drive rf_in above 8 mV: the LNA
# compresses by 0.2 dB at 10 mV, so the low-gain points get less than the target.
TARGET_AMPLITUDE_V = 0.06
MAX_LEVEL_V = 8e-3

SQUARE_LAW_TOLERANCE = 0.03
MIN_CALIBRATION_LEVELS = 3
VCTRL_TOLERANCE_V = 1e-3
LEVEL_TOLERANCE = 0.1


class ProcedureError(Exception):
    """The screen stops: `where` names the point or step, `reason` says why."""

    def __init__(self, where, reason):
        super().__init__(f"{where}: {reason}")
        self.where = where
        self.reason = reason


@dataclass(frozen=True)
class Point:
    vctrl_v: float
    level_v: float
    nominal_gain_db: float


@dataclass(frozen=True)
class Calibration:
    k_per_v: float
    low_v: float
    high_v: float
    levels: int


@dataclass(frozen=True)
class Reading:
    vctrl_v: float
    level_v: float
    zero_v: float
    tone_v: float


def _finite(value, where, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ProcedureError(where, f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ProcedureError(where, f"{name} is {number}")
    return number


def _label(number, point):
    return f"point {number} (vctrl {point.vctrl_v:.4f} V)"


# plan

def plan(curve, losses_db=LOSSES_DB, target_v=TARGET_AMPLITUDE_V, max_level_v=MAX_LEVEL_V):
    """Control points at the given losses below the first point of a nominal (vctrl, gain_db) curve.

    Each vctrl is the first crossing of its loss, interpolated linearly. The tone level at rf_in
    puts target_v at vout on the nominal gain, and is capped at max_level_v.
    """
    if len(curve) < 2:
        raise ProcedureError("plan", "the nominal curve has fewer than two points")
    curve = [(_finite(v, "plan", "vctrl"), _finite(g, "plan", "gain")) for v, g in curve]
    if any(b[0] <= a[0] for a, b in zip(curve, curve[1:])):
        raise ProcedureError("plan", "vctrl of the nominal curve does not rise")

    top = curve[0][1]
    points = []
    for loss in losses_db:
        target = top - loss
        if loss <= 0:
            vctrl, gain = curve[0]
        else:
            for (v0, g0), (v1, g1) in zip(curve, curve[1:]):
                if g0 > target >= g1:
                    vctrl = v0 + (v1 - v0) * (g0 - target) / (g0 - g1)
                    gain = target
                    break
            else:
                raise ProcedureError("plan", f"the nominal gain never falls {loss:g} dB")
        level = min(max_level_v, target_v / 10 ** (gain / 20))
        points.append(Point(vctrl, level, gain))
    return points


# calibration

def calibrate(amplitudes, shifts, tolerance=SQUARE_LAW_TOLERANCE):
    """Square law of buffer plus detector from its block run: shift = k * amplitude**2.

    amplitudes are the differential tone amplitudes at vout and shifts the det readings less the
    tone-off reading, both in volts. The range is the longest run of neighbouring amplitudes whose
    own k agree with their geometric mean within tolerance, the stronger run on a tie.
    """
    if len(amplitudes) != len(shifts):
        raise ProcedureError("calibration", "amplitudes and shifts differ in number")
    pairs = sorted((_finite(a, "calibration", "amplitude"), _finite(s, "calibration", "shift"))
                   for a, s in zip(amplitudes, shifts))
    if len(pairs) < MIN_CALIBRATION_LEVELS:
        raise ProcedureError("calibration", f"fewer than {MIN_CALIBRATION_LEVELS} levels")
    for amplitude, shift in pairs:
        if amplitude <= 0 or shift <= 0:
            raise ProcedureError("calibration",
                                 f"shift {shift * 1e6:.2f} uV at {amplitude * 1e3:.3f} mV is not positive")

    ratios = [shift / amplitude**2 for amplitude, shift in pairs]
    best = None
    for first in range(len(pairs)):
        for last in range(first + MIN_CALIBRATION_LEVELS, len(pairs) + 1):
            run = ratios[first:last]
            k = math.exp(sum(math.log(r) for r in run) / len(run))
            if all(abs(r / k - 1) <= tolerance for r in run):
                if best is None or last - first >= best[1] - best[0]:
                    best = (first, last, k)
    if best is None:
        raise ProcedureError("calibration",
                             f"no {MIN_CALIBRATION_LEVELS} neighbouring levels follow a square law "
                             f"within {tolerance:.0%}")
    first, last, k = best
    kept = [shift for _, shift in pairs[first:last]]
    return Calibration(k, min(kept), max(kept), last - first)


# readings

def load_readings(path):
    """Readings logged by the tester, one line per point: number vctrl_v level_v zero_v tone_v.

    Blank lines and lines starting with # are skipped. Returns {number: Reading}.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ProcedureError(str(path), f"cannot read: {error}") from error

    readings = {}
    for line_number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{line_number}"
        fields = text.split()
        if len(fields) != 5:
            raise ProcedureError(where, f"expected 5 fields, found {len(fields)}")
        try:
            number = int(fields[0])
        except ValueError:
            raise ProcedureError(where, f"point number {fields[0]!r} is not an integer") from None
        if number in readings:
            raise ProcedureError(where, f"point {number} is read twice")
        values = [_finite(field, f"{where} (point {number})", name)
                  for field, name in zip(fields[1:], ("vctrl", "level", "zero", "tone"))]
        readings[number] = Reading(*values)
    return readings


def read(points, calibration, readings):
    """Gains in dB at the planned points from {number: Reading}, numbered from 1.

    Stops at the first point whose reading is missing, garbled, taken at another vctrl or
    level, or whose shift lies outside the calibrated square-law range.
    """
    extra = sorted(set(readings) - set(range(1, len(points) + 1)))
    if extra:
        raise ProcedureError("readings", f"point {extra[0]} is not in the plan")

    gains = []
    for number, point in enumerate(points, start=1):
        where = _label(number, point)
        reading = readings.get(number)
        if reading is None:
            raise ProcedureError(where, "no reading")
        vctrl = _finite(reading.vctrl_v, where, "vctrl")
        level = _finite(reading.level_v, where, "level")
        zero = _finite(reading.zero_v, where, "zero reading")
        tone = _finite(reading.tone_v, where, "tone reading")

        if abs(vctrl - point.vctrl_v) > VCTRL_TOLERANCE_V:
            raise ProcedureError(where, f"read at vctrl {vctrl:.4f} V")
        if level <= 0 or abs(level / point.level_v - 1) > LEVEL_TOLERANCE:
            raise ProcedureError(where, f"tone level {level * 1e3:.3f} mV, planned "
                                        f"{point.level_v * 1e3:.3f} mV")

        shift = tone - zero
        span = (f"calibrated square-law range {calibration.low_v * 1e6:.2f} to "
                f"{calibration.high_v * 1e6:.2f} uV")
        if shift < calibration.low_v:
            raise ProcedureError(where, f"shift {shift * 1e6:.2f} uV is below the {span}")
        if shift > calibration.high_v:
            raise ProcedureError(where, f"shift {shift * 1e6:.2f} uV is above the {span}")

        amplitude = math.sqrt(shift / calibration.k_per_v)
        gains.append(20 * math.log10(amplitude / level))
    return gains


def largest_error(derived, reference):
    """(index, |derived - reference|) of the point where the two gains differ most."""
    if not derived or len(derived) != len(reference):
        raise ProcedureError("comparison", "gain lists are empty or differ in length")
    errors = [abs(_finite(d, "comparison", "gain") - _finite(r, "comparison", "gain"))
              for d, r in zip(derived, reference)]
    index = max(range(len(errors)), key=lambda i: errors[i])
    return index, errors[index]
