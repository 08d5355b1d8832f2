#!/usr/bin/env python3
"""Production gain screen on the whole LNVGA in transient, against its .ac gain at the same points.

The register is written with the tone off and en low, en rises, and at each control point det is
read with the tone off and then with the tone on at its planned level. Steps are left to the
truncation-error control (tmax 0.5 ns), so that the serial frame, the wake and the vctrl
settling, where nothing but clk moves fast, cost little. With the tone on the LNA keeps the steps
near 25 ps, and against a 10 ps record the shifts moved by 2 % at most at the plan's levels.

Each point is read in a transient of its own, in its own ngspice run, as d_cosim does not restart
for a second transient in one run. One record of the whole screen took over six minutes, nearly
all of it in the tone bursts. A record starts one point early, at that point's vctrl and with its
tone burst, so that the reading follows the same vctrl step and tone burst as in the whole screen.

Only det is read, as the screen selects it once. det follows vdda, and the tone raises the supply
current slightly, so the zero taken with the tone off reads high by the resulting drop (5 uV at
tt with 8 mV at rf_in). That is most of the error at the lowest point, where the shift is 20 uV.
The nominal curve that the plan needs is the corner's own .ac sweep, which stands in for the
datasheet curve a tester would use.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from tester import procedure  # noqa: E402

TONE_HZ = procedure.FREQUENCY_HZ
EDGE_S = 0.2e-9
RAMP_S = 1e-9
TMAX_S = 0.5e-9

# serial frame: every edge sits half a clk period from a clk edge
CLK_FIRST_S = 5e-9
CLK_PERIOD_S = 31.25e-9
HALF_SCLK_S = 2 * CLK_PERIOD_S
CSB_FALL_S = CLK_FIRST_S + 1.5 * CLK_PERIOD_S
CSB_RISE_S = CSB_FALL_S + 18 * HALF_SCLK_S
EN_RISE_S = CSB_RISE_S + 2 * HALF_SCLK_S

# det enabled, mux enabled, det selected, keep_bias and rf_delay at reset
REGISTER = 0b0101_1000

# Balun B's tail reference takes about 300 ns to settle after a vctrl step, and det follows
# the supply drop that it causes, so the zero waits 350 ns. When the tone comes on, det dips
# and overshoots by about 100 uV while the coupling networks take up the rectified DC, and at
# ss_cold that dies away with a 20 ns time constant, so the tone reading waits 160 ns.
VCTRL_SETTLE_S = 350e-9
TONE_SETTLE_S = 160e-9
WINDOW_S = 20e-9
POINT_S = VCTRL_SETTLE_S + TONE_SETTLE_S + 2 * WINDOW_S
FIRST_POINT_S = EN_RISE_S + 350e-9

# The bias and the detector filters settle to 0.1 uV only after about 450 ns at ss_cold.
CALIBRATION_START_S = 400e-9
CALIBRATION_SETTLE_S = 100e-9
CALIBRATION_STEP_S = CALIBRATION_SETTLE_S + WINDOW_S
CALIBRATION_TMAX_S = 20e-12
CALIBRATION_AMPLITUDES_V = (5e-3, 10e-3, 20e-3, 40e-3, 80e-3, 160e-3)

SWEEP_STEP_V = 0.025
SWEEP_POINTS = 37

ROOT = Path.cwd()
VVP = ROOT / "build/rtl/ctrl.vvp"

SWEEP = """detector bench: nominal gain curve at 1 GHz
{common}.include {root}/benches/common/static_on.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0
.control
set num_threads=1
let vc = 0
let n = 0
while n < {count}
  alter vvc $&vc
  ac lin 1 1G 1G
  let g = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
  let r = mag(v(rf_in))
  echo point $&vc $&g
  echo pin_ratio $&r
  destroy
  let vc = vc + {step}
  let n = n + 1
end
.endc
.end
"""

REFERENCE = """detector bench: transistor gain at 1 GHz at the screen's points
{common}.include {root}/benches/common/static_on.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0
.control
set num_threads=1
{points}.endc
.end
"""

REFERENCE_POINT = """alter vvc {vctrl:.6f}
ac lin 1 1G 1G
let g = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
echo point {vctrl:.6f} $&g
destroy
"""

RECORD = """detector bench: gain screen through the test pin
{common}
* tone at 1 GHz behind the fixture's 50 ohm, level in volts of EMF
vlevel level 0 pwl({level})
btone src 0 v = v(level) * sin({omega} * time)
vvc vctrl 0 pwl({vctrl})

* controller inputs, 200 ps edges
vclk clk 0 pulse(0 {vddd} {clk_first} {edge} {edge} {clk_high} {clk_period})
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vddd})
ven en 0 pwl({en})
vsclk sclk 0 pwl({sclk})
vsdi sdi 0 pwl({sdi})
vcsb csb 0 pwl({csb})

{controller}

* KLU takes 10 to 15 % off the run against Sparse 1.3, the default here, and the shifts agree
* within 10 nV.
.options klu

.control
set num_threads=1
save v(rf_in) v(test) v(rf_en) v(det_en) v(mux_en) v(mux_sel0) v(mux_sel1) v(mux_sel2)
tran {tmax} {stop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata record.txt v(rf_in) v(test) v(rf_en) v(det_en) v(mux_en) v(mux_sel0) v(mux_sel1) v(mux_sel2)
.endc
.end
"""

# The buffer and detector as they sit in lnvga.spice, fed from the bias block, with the VVA
# replaced by a differential tone behind its 85 ohm loads.
CALIBRATION = """detector bench: buffer and detector calibration at 1 GHz
.include {header}
.include {netlist}
.include {root}/design/lnvga.spice

* supplies through bond wires, the top level's decoupling
vsup_a vdda_pin 0 {{vdd}}
lbond_a vdda_pin vdda_w 1n
rbond_a vdda_w vdda 0.2
vsup_d vddd_pin 0 {{vddd}}
lbond_d vddd_pin vddd_w 1n
rbond_d vddd_w vddd 0.2
lbond_g vss vss_w 0.3n
rbond_g vss_w 0 0.1
xd1 vdda vss lnvga_decap
xd2 vdda vss lnvga_decap
xd3 vdda vss lnvga_decap
xd4 vdda vss lnvga_decap
xd5 vdda vss lnvga_decap
xd6 vdda vss lnvga_decap
xd7 vdda vss lnvga_decap
xd8 vdda vss lnvga_decap
xdd1 vddd vss lnvga_decap

* logic inputs: bias on at 5 ns, the rest on from the start, det selected
vbias_en bias_en 0 pwl(0 0 5n 0 5.2n {{vddd}})
vrf_en rf_en 0 {{vddd}}
vdet_en det_en 0 {{vddd}}
vmux_en mux_en 0 {{vddd}}
vsel mux_sel 0 0
xib vdda vss bias_en bias_on lnvga_inbuf
xir vdda vss rf_en rf_on lnvga_inbuf
xid vdda vss det_en det_on lnvga_inbuf
xim vdda vss mux_en mux_on lnvga_inbuf
xis0 vdda vss mux_sel sel0 lnvga_inbuf
xis1 vdda vss mux_sel sel1 lnvga_inbuf
xis2 vdda vss mux_sel sel2 lnvga_inbuf

* bias, with diode loads on the LNA, VVA and keeper outputs
xbias vdda vss bias_on rf_on rf_on det_on ib_lna ib_vva ib_buf ib_det keep vb_lna vref bias
xml ib_lna ib_lna vss vss sg13_lv_nmos w=4u l=1u
xmv ib_vva ib_vva vss vss sg13_lv_nmos w=4u l=1u
xmk keep keep vss vss sg13_lv_nmos w=1u l=1u

* VVA outputs: differential tone behind the 85 ohm loads, level in volts of amplitude
vamp amp 0 pwl({amplitude})
bdrive_p drive_p 0 v = {{vdd}} - 0.3 + 0.5 * v(amp) * sin({omega} * time)
bdrive_n drive_n 0 v = {{vdd}} - 0.3 - 0.5 * v(amp) * sin({omega} * time)
rload_p drive_p vout_p 85
rload_n drive_n vout_n 85

* test path as in the top level
xbuf vdda vss vout_p vout_n out_p out_n ib_buf rf_on buffer
xdet vdda vss out_p out_n det det_ref ib_det det_on detector
xrcp vout_p vcm vss rppd w=0.5u l=20u
xrcn vout_n vcm vss rppd w=0.5u l=20u
xmux vdda vss det det_ref vref vss vss vcm vss vss sel0 sel1 sel2 mux_on test mux
cw3 vout_p vss 20f
cw4 vout_n vss 20f
cw5 out_p vss 30f
cw6 out_n vss 30f

* next stage and DC meter
cload_p out_p vss 300f
cload_n out_n vss 300f
rmeter test 0 10meg

.control
set num_threads=1
save v(vout_p) v(vout_n) v(test)
tran {tmax} {stop} 0 {tmax}
let vin = v(vout_p) - v(vout_n)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt vin v(test)
.endc
.end
"""


# stimulus

def point_start(index):
    return FIRST_POINT_S + index * POINT_S


def zero_window(index):
    start = point_start(index) + VCTRL_SETTLE_S
    return start, start + WINDOW_S


def tone_window(index):
    end = point_start(index) + POINT_S
    return end - WINDOW_S, end


def record_stimulus(points, pin_ratio):
    """vctrl and tone EMF: at each point the vctrl step, the zero, then the tone until its window ends."""
    vctrl = [(point_start(i), p.vctrl_v) for i, p in enumerate(points)][1:]
    level = []
    for i, point in enumerate(points):
        level.append((zero_window(i)[1], point.level_v / pin_ratio))
        level.append((tone_window(i)[1], 0.0))
    stop = tone_window(len(points) - 1)[1]
    return measure.pwl(points[0].vctrl_v, vctrl, RAMP_S), measure.pwl(0.0, level, RAMP_S), stop


def record_points(points, number):
    """The points of record `number`, counted from 1: the point, after the one before it."""
    return points[max(number - 2, 0):number]


def calibration_window(index):
    start = CALIBRATION_START_S + index * CALIBRATION_STEP_S
    return start + CALIBRATION_SETTLE_S, start + CALIBRATION_STEP_S


# runs

class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.work = Path(os.environ["SIGNOFF_DIR"])
        self.vddd = float(os.environ["SIGNOFF_VDDD"])
        self.common = (f".include {self.header}\n.include {self.netlist}\n"
                       f".include {ROOT}/design/lnvga.spice\n.include {ROOT}/benches/common/fixture.inc\n")

    def nominal_curve(self):
        text = measure.run_ngspice(self.work / "sweep", "run", SWEEP.format(
            common=self.common, root=ROOT, count=SWEEP_POINTS, step=SWEEP_STEP_V))
        ratios = []
        for line in text.splitlines():
            if line.startswith("pin_ratio "):
                try:
                    ratios.append(float(line.split()[1]))
                except (IndexError, ValueError) as error:
                    raise measure.MeasureError(f"unparsed line: {line}") from error
        curve = measure.sweep_points(text)
        if len(curve) != SWEEP_POINTS or len(ratios) != SWEEP_POINTS:
            raise measure.MeasureError("the gain sweep printed too few points")
        return curve, ratios[0]

    def reference(self, points):
        body = "".join(REFERENCE_POINT.format(vctrl=p.vctrl_v) for p in points)
        text = measure.run_ngspice(self.work / "reference", "run", REFERENCE.format(
            common=self.common, root=ROOT, points=body))
        gains = measure.sweep_points(text)
        if len(gains) != len(points):
            raise measure.MeasureError(f"reference printed {len(gains)} gains for {len(points)} points")
        return [gain for _, gain in gains]

    def calibration(self):
        folder = self.work / "calibration"
        changes = [(CALIBRATION_START_S + (i + 1) * CALIBRATION_STEP_S, a)
                   for i, a in enumerate(CALIBRATION_AMPLITUDES_V)]
        stop = calibration_window(len(CALIBRATION_AMPLITUDES_V))[1]
        measure.run_ngspice(folder, "run", CALIBRATION.format(
            header=self.header, netlist=self.netlist, root=ROOT, amplitude=measure.pwl(0.0, changes, RAMP_S),
            omega=2 * math.pi * TONE_HZ, tmax=CALIBRATION_TMAX_S, stop=stop))
        data = measure.read_wrdata(folder / "calibration.txt", 2)
        time, drive, test = data[:, 0], data[:, 1], data[:, 2]
        zero = measure.window_mean(time, test, *calibration_window(0))
        amplitudes, shifts = [], []
        for i in range(1, len(CALIBRATION_AMPLITUDES_V) + 1):
            window = calibration_window(i)
            amplitudes.append(measure.sine_amplitude(time, drive, TONE_HZ, *window))
            shifts.append(measure.window_mean(time, test, *window) - zero)
        return amplitudes, shifts

    def record(self, number, points, pin_ratio):
        """Read the last of `points` after the others: the tone amplitude at rf_in, det's zero and
        tone readings, and the largest drift into their windows."""
        folder = self.work / f"record_{number}"
        vctrl, level, stop = record_stimulus(points, pin_ratio)
        sclk, sdi, csb = measure.serial_frame(REGISTER, self.vddd, CSB_FALL_S, HALF_SCLK_S, EDGE_S)
        measure.run_ngspice(folder, "run", RECORD.format(
            common=self.common, level=level, omega=2 * math.pi * TONE_HZ, vctrl=vctrl,
            vddd=self.vddd, clk_first=CLK_FIRST_S, edge=EDGE_S,
            clk_high=CLK_PERIOD_S / 2 - EDGE_S, clk_period=CLK_PERIOD_S,
            en=measure.pwl(0.0, [(EN_RISE_S, self.vddd)], EDGE_S), sclk=sclk, sdi=sdi, csb=csb,
            controller=measure.controller(self.vddd), tmax=TMAX_S, stop=stop), vvp=VVP)
        data = measure.read_wrdata(folder / "record.txt", 8)
        check_register(data, self.vddd, zero_window(0)[0])

        time, test = data[:, 0], data[:, 2]
        last = len(points) - 1
        values, drift = [], 0.0
        for start, end in (zero_window(last), tone_window(last)):
            values.append(measure.window_mean(time, test, start, end))
            drift = max(drift, abs(values[-1] - measure.window_mean(time, test, start - WINDOW_S, start)))
        pin = measure.sine_amplitude(time, data[:, 1], TONE_HZ, *tone_window(last))
        return pin, values[0], values[1], drift

    def write_readings(self, points, records):
        lines = ["# tester readings of the gain screen, written by benches/detector.py",
                 "# point vctrl_v level_v zero_v tone_v"]
        for number, (point, (pin, zero, tone, _)) in enumerate(zip(points, records), start=1):
            lines.append(f"{number} {point.vctrl_v:.6f} {pin:.6e} {zero:.9f} {tone:.9f}")
        path = self.work / "readings.txt"
        path.write_text("\n".join(lines) + "\n")
        return path


def check_register(data, vddd, first_reading):
    """det, mux and rf enabled and det selected from the first reading to the end of the record."""
    after = data[data[:, 0] >= first_reading]
    names = ("rf_en", "det_en", "mux_en")
    for column, name in enumerate(names, start=3):
        if np.any(after[:, column] < vddd / 2):
            raise measure.MeasureError(f"{name} is not high through the readings")
    for column in (6, 7, 8):
        if np.any(after[:, column] > vddd / 2):
            raise measure.MeasureError("the mux does not select det through the readings")


def main():
    if not VVP.is_file():
        print(f"detector: {VVP} is missing; run make rtl", file=sys.stderr)
        return 1
    bench = Bench()
    try:
        curve, pin_ratio = bench.nominal_curve()
        points = procedure.plan(curve)
        with ThreadPoolExecutor(max_workers=3) as pool:
            calibration = pool.submit(bench.calibration)
            records = [pool.submit(bench.record, number, record_points(points, number), pin_ratio)
                       for number in range(1, len(points) + 1)]
            reference = pool.submit(bench.reference, points)
            amplitudes, shifts = calibration.result()
            records = [record.result() for record in records]
            reference = reference.result()
        drift = max(record[3] for record in records)
        fit = procedure.calibrate(amplitudes, shifts)
        derived = procedure.read(points, fit, procedure.load_readings(bench.write_readings(points, records)))
        worst, error = procedure.largest_error(derived, reference)
    except (measure.MeasureError, procedure.ProcedureError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1

    print(f"pin_ratio = {pin_ratio:.5f}")
    print(f"detector_k_per_v = {fit.k_per_v:.5f}")
    print(f"calibration_levels = {fit.levels}")
    print(f"range_low_uv = {fit.low_v * 1e6:.3f}")
    print(f"range_high_mv = {fit.high_v * 1e3:.4f}")
    for number, (point, gain, transistor) in enumerate(zip(points, derived, reference), start=1):
        print(f"vctrl_{number}_v = {point.vctrl_v:.4f}")
        print(f"level_{number}_mv = {point.level_v * 1e3:.4f}")
        print(f"detector_gain_{number}_db = {gain:.3f}")
        print(f"transistor_gain_{number}_db = {transistor:.3f}")
    print(f"reading_drift_uv = {drift * 1e6:.3f}")
    print(f"worst_point = {worst + 1}")
    print(f"gain_error_db = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
