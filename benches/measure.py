"""Waveform measurements for the LNVGA benches: tone envelope, wake time, gain and IIP3."""

import math
import re
import shutil
import subprocess

import numpy as np


class MeasureError(Exception):
    pass


# an ngspice error, not a node name such as mirror_out, or a file that d_cosim could not open
NGSPICE_ERROR = re.compile(r"\berror\b|unable to open", re.IGNORECASE)


# the controller in d_cosim between the bench's logic sources and the enables
# ngspice lowercases the model line, path included, so the compiled controller is
# copied into the run folder and named there without a path.
CONTROLLER_FILE = "ctrl.vvp"
CONTROLLER = """aadc [clk rst_n en sclk sdi csb] [d_clk d_rst d_en d_sclk d_sdi d_csb] ctrl_in
.model ctrl_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
actrl [d_clk d_rst d_en d_sclk d_sdi d_csb] [d_sdo d_bias d_rf d_pre d_det d_muxen d_sel2 d_sel1 d_sel0] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]
adac [d_sdo d_bias d_rf d_pre d_det d_muxen d_sel2 d_sel1 d_sel0] [sdo bias_en rf_en precharge det_en mux_en mux_sel2 mux_sel1 mux_sel0] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
"""


def controller(vddd):
    """Bridges and the d_cosim instance of rtl/ctrl.sv, thresholds at half the logic supply.

    The deck must run through run_ngspice with the compiled controller given as vvp.
    """
    return CONTROLLER.format(half=vddd / 2, vvp=CONTROLLER_FILE, vddd=vddd).rstrip("\n")


def run_ngspice(folder, name, deck, vvp=None):
    """Run deck as folder/name.sp in batch mode and return its stdout.

    With vvp, the compiled controller is copied into folder for a deck made with controller().

    ngspice's notes go to stderr and can land inside a printed line, so stderr is
    kept apart in name.err. A non-zero exit, the word error or a file that d_cosim
    could not open, in either stream, fails.
    """
    folder.mkdir(parents=True, exist_ok=True)
    # d_cosim waits forever on a controller it cannot open, so a missing one fails here
    if f'sim_args=["{CONTROLLER_FILE}"]' in deck:
        if vvp is None or not vvp.is_file():
            raise MeasureError(f"{name}: the deck runs the controller, and no compiled controller was given")
        shutil.copyfile(vvp, folder / CONTROLLER_FILE)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = (folder / f"{name}.err").read_text(errors="replace")
    if result.returncode != 0 or NGSPICE_ERROR.search(text) or NGSPICE_ERROR.search(errors):
        raise MeasureError(f"ngspice failed, see {folder / name}.log and {name}.err")
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    names = lines[0].split()
    if len(names) != columns + 1:
        raise MeasureError(f"{path}: expected {columns + 1} columns, header has {len(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns + 1:
            raise MeasureError(f"{path}:{number}: expected {columns + 1} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def resample(time, value, step):
    """Uniform grid by linear interpolation, so that whole tone periods can be summed."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def period_grid(time, value, frequency, step=None):
    """The record on a uniform grid of a 64th of a tone period, and the samples in one period."""
    period = 1.0 / frequency
    if time[-1] - time[0] < 2 * period:
        raise MeasureError("record shorter than two tone periods")
    step = step or period / 64
    grid, samples = resample(np.asarray(time), np.asarray(value), step)
    return grid, samples, int(round(period / step))


def envelope(time, value, frequency, step=None):
    """Amplitude of the tone at `frequency` over a sliding window of one period.

    The first period of the record has no full window and is returned as nan.
    """
    grid, samples, width = period_grid(time, value, frequency, step)
    phase = 2 * math.pi * frequency * grid
    in_phase = np.concatenate([[0.0], np.cumsum(samples * np.cos(phase))])
    quadrature = np.concatenate([[0.0], np.cumsum(samples * np.sin(phase))])
    amplitude = np.full(grid.shape, np.nan)
    i = (in_phase[width:] - in_phase[:-width]) * 2 / width
    q = (quadrature[width:] - quadrature[:-width]) * 2 / width
    amplitude[width - 1:] = np.hypot(i, q)
    return grid, amplitude


def moving_mean(time, value, frequency, step=None):
    """Mean of the record over a sliding window of one tone period, so the tone is filtered out.

    The first period of the record has no full window and is returned as nan.
    """
    grid, samples, width = period_grid(time, value, frequency, step)
    total = np.concatenate([[0.0], np.cumsum(samples)])
    mean = np.full(grid.shape, np.nan)
    mean[width - 1:] = (total[width:] - total[:-width]) / width
    return grid, mean


def dc_excursion(time, value, frequency, start, stop, final_window):
    """Largest departure of the tone-filtered record from its final level, between start and stop.

    The final level is the filtered record's mean over the last final_window before stop.
    Returns the excursion with its sign, at its largest magnitude.
    """
    if not start < stop:
        raise MeasureError("the excursion window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the excursion window lies outside the record")
    grid, mean = moving_mean(time, value, frequency)
    # the filter needs one period behind each point, so the window starts a period late
    inside = (grid >= start + 1.0 / frequency) & (grid <= stop) & np.isfinite(mean)
    final = inside & (grid >= stop - final_window)
    if not np.any(final) or not np.any(inside):
        raise MeasureError("no filtered points in the excursion window")
    departure = mean[inside] - float(np.mean(mean[final]))
    return float(departure[np.argmax(np.abs(departure))])


def final_amplitude(time, amplitude, window):
    """Mean envelope over the last `window` seconds."""
    keep = (time >= time[-1] - window) & np.isfinite(amplitude)
    if not np.any(keep):
        raise MeasureError("no envelope in the final window")
    return float(np.mean(amplitude[keep]))


def settle_time(time, amplitude, start, final, tolerance_db=1.0):
    """Time from `start` until the envelope stays within tolerance_db of `final`."""
    if final <= 0:
        raise MeasureError("final amplitude is not positive")
    if start < time[0] or start > time[-1]:
        raise MeasureError("edge outside the record")
    low = final * 10 ** (-tolerance_db / 20)
    high = final * 10 ** (tolerance_db / 20)
    after = time >= start
    outside = after & ~((amplitude >= low) & (amplitude <= high))
    if not np.any(after & np.isfinite(amplitude)):
        raise MeasureError("no envelope after the edge")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        raise MeasureError("envelope never settles inside the record")
    return float(time[last + 1] - start)


def tone_wake(time, source, output, frequency, edge, final_window):
    """Wake from `edge` to 1 dB of the output tone's final amplitude, the gain, and that amplitude.

    Final amplitudes are the envelopes' means over the last final_window of the record.
    """
    grid, out_env = envelope(time, output, frequency)
    _, in_env = envelope(time, source, frequency)
    out_final = final_amplitude(grid, out_env, final_window)
    in_final = final_amplitude(grid, in_env, final_window)
    return settle_time(grid, out_env, edge, out_final), gain_db(out_final, in_final), out_final


def edge_time(time, value, threshold, rising=True):
    """First crossing of `threshold` in the given direction, linearly interpolated."""
    above = value > threshold
    wanted = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    index = np.nonzero(wanted)[0]
    if len(index) == 0:
        raise MeasureError("no {} edge through {}".format("rising" if rising else "falling", threshold))
    k = index[0]
    fraction = (threshold - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def sweep_points(text):
    """(vctrl, gain_db) pairs from the "point VCTRL GAIN" lines of a gain sweep log."""
    points = []
    for line in text.splitlines():
        if line.startswith("point "):
            fields = line.split()
            if len(fields) != 3:
                raise MeasureError(f"unparsed sweep line: {line}")
            try:
                points.append((float(fields[1]), float(fields[2])))
            except ValueError as error:
                raise MeasureError(f"unparsed sweep line: {line}") from error
    if len(points) < 2:
        raise MeasureError("gain sweep printed fewer than two points")
    return points


def setting_for_loss(points, loss_db):
    """First vctrl at which the gain is loss_db below its value at the first point, and that value.

    The crossing is interpolated linearly between the two sweep points around it.
    """
    target = points[0][1] - loss_db
    for (v0, g0), (v1, g1) in zip(points, points[1:]):
        if g0 > target >= g1:
            return v0 + (v1 - v0) * (g0 - target) / (g0 - g1), points[0][1]
    raise MeasureError(f"gain never falls {loss_db} dB")


def worst(values):
    """The largest of a set of times, refusing a missing one."""
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise MeasureError("a value is missing")
    return max(values)


def gain_db(output_amplitude, input_amplitude):
    if output_amplitude <= 0 or input_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * math.log10(output_amplitude / input_amplitude)


def iip3_dbm(fundamental_dbm, third_order_dbm, input_dbm):
    """Input IP3 from one two-tone point: input plus half the fundamental-to-IM3 distance."""
    if third_order_dbm >= fundamental_dbm:
        raise MeasureError("IM3 not below the fundamental")
    return input_dbm + (fundamental_dbm - third_order_dbm) / 2


def tone_amplitude(time, value, frequency, start, window):
    """Amplitude of one tone from a single-bin DFT over [start, start + window].

    The window must hold a whole number of periods of every tone that is read, so that the
    others fall in the nulls of the rectangular window.
    """
    if start < time[0] or start + window > time[-1] * (1 + 1e-9):
        raise MeasureError("DFT window outside the record")
    step = window / 4096
    grid = start + step * np.arange(4096)
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return float(2 * abs(np.mean(samples * phasor)))


def two_tone(time, value, tones, start, window):
    """Fundamentals and third-order products of a two-tone record, in dB of amplitude.

    The fundamental is the weaker of the two tones and the product the stronger of 2f1 - f2 and
    2f2 - f1, so a lopsided result is read at its worst.
    """
    low, high = sorted(tones)
    fundamentals = [tone_amplitude(time, value, f, start, window) for f in (low, high)]
    products = [tone_amplitude(time, value, f, start, window) for f in (2 * low - high, 2 * high - low)]
    if min(fundamentals) <= 0:
        raise MeasureError("a fundamental is missing")
    floor = max(products)
    if floor <= 0:
        raise MeasureError("no third-order product")
    return {"fundamental_db": 20 * math.log10(min(fundamentals)), "im3_db": 20 * math.log10(floor)}


def available_dbm(emf_v, resistance=50.0):
    """Available power of a sine source of peak EMF emf_v behind `resistance`."""
    if emf_v <= 0:
        raise MeasureError("EMF must be positive")
    return 10 * math.log10(emf_v**2 / (8 * resistance) / 1e-3)


# readouts on the simulator's own points

def window_mean(time, value, start, end):
    """Mean of value over [start, end] by the trapezoid rule on the simulator's own points."""
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def largest_step(time, start, end):
    """Largest step between neighbouring points that both lie in [start, end]."""
    inside = np.asarray(time)[(time >= start) & (time <= end)]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:.4g} to {end:.4g} s")
    return float(np.max(np.diff(inside)))


def sine_amplitude(time, value, frequency, start, end):
    """Amplitude of the tone at `frequency` over [start, end], least squares on the simulator's points.

    The points are used as they are, so a step that varies along the record costs no
    interpolation error. The window must hold eight points per period on average.
    """
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s outside the record")
    inside = (time >= start) & (time <= end)
    periods = (end - start) * frequency
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasureError("fewer than eight points per tone period in the window")
    phase = 2 * math.pi * frequency * time[inside]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


# stimulus

def pwl(initial, changes, ramp):
    """PWL pairs holding `initial` and stepping to each (time, value) of `changes` over `ramp`."""
    pairs = [(0.0, initial)]
    for time, value in changes:
        pairs += [(time, pairs[-1][1]), (time + ramp, value)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)


def serial_frame(value, vddd, csb_fall, half_sclk, edge):
    """sclk, sdi and csb PWL text for one 8-bit frame, MSB first.

    csb falls at csb_fall; sdi changes half an sclk period before each rising
    sclk edge, sclk runs with half-period half_sclk, and csb rises 18 half
    periods after it fell, one half period after the eighth falling sclk edge.
    """
    csb_rise = csb_fall + 18 * half_sclk
    sclk, sdi = [], []
    for bit in range(8):
        level = vddd if value >> (7 - bit) & 1 else 0.0
        sdi.append((csb_fall + (2 * bit + 1) * half_sclk, level))
        sclk.append((csb_fall + (2 * bit + 2) * half_sclk, vddd))
        sclk.append((csb_fall + (2 * bit + 3) * half_sclk, 0.0))
    sdi.append((csb_rise + half_sclk, 0.0))
    csb = [(csb_fall, 0.0), (csb_rise, vddd)]
    return (pwl(0.0, sclk, edge), pwl(0.0, sdi, edge), pwl(vddd, csb, edge))
