#!/usr/bin/env python3
"""Whole LNVGA with the controller in d_cosim: wake from en, gain with a 402 MHz tone, and sleep.

After the wake record en falls and clk stops 1 ns later, as between packets when
the host stops the clock (design review R12); the record then shows both enables
low and the output silent without a clk edge.

A third record wakes from standby: keep_bias is written through the serial port
while the circuit is awake, en falls and clk stops for an idle slot with the bias
held, and then clk restarts as en rises. It gives the wake from standby and the
analog supply current in standby.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TONE_HZ = 402e6
TONE_EMF_V = 2e-3
EDGE_S = 100e-9
STOP_S = 900e-9
FINAL_WINDOW_S = 100e-9
SLEEP_S = STOP_S
CLK_STOP_S = SLEEP_S + 1e-9
END_S = SLEEP_S + 100e-9
SLEEP_WINDOW_S = 30e-9
SETTING_DB = 30.0
TONE_STEP_S = 20e-12

# standby record: the frame, the idle slot with clk stopped, then the wake
CLK_FIRST_S = 5e-9
CLK_PERIOD_S = 31.25e-9
HALF_SCLK_S = 2 * CLK_PERIOD_S
CSB_FALL_S = CLK_FIRST_S + 1.5 * CLK_PERIOD_S
LOGIC_EDGE_S = 0.2e-9
# keep_bias set, rf_delay at its reset value, the other bits as at reset
STANDBY_REGISTER = 0b0110_0000
STANDBY_SLEEP_S = 1300e-9
STANDBY_WAKE_S = 1500e-9
STANDBY_TONE_S = 1350e-9
STANDBY_END_S = 2100e-9
STANDBY_WINDOW_S = (1450e-9, 1500e-9)

ROOT = Path.cwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VVP = ROOT / "build/rtl/ctrl.vvp"
VDDD = float(os.environ["SIGNOFF_VDDD"])

COMMON = f""".include {HEADER}
.include {NETLIST}
.include {ROOT}/design/lnvga.spice
.include {ROOT}/benches/common/fixture.inc
"""

SEARCH = f"""chain gain search at 402 MHz
{COMMON}.include {ROOT}/benches/common/static_on.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0
.control
set num_threads=1
let vc = 0
let n = 0
while n < 61
  alter vvc $&vc
  ac lin 1 402meg 402meg
  let g = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
  echo point $&vc $&g
  destroy
  let vc = vc + 0.02
  let n = n + 1
end
.endc
.end
"""

WAKE = """chain wake at vctrl {vctrl:.4f} V
{common}
vsrc src 0 sin(0 {emf} {tone} {tone_start})
vvc vctrl 0 dc {vctrl:.4f}

* controller inputs, 200 ps edges
vclkraw clk_raw 0 pulse(0 {{vddd}} 5n 0.2n 0.2n 15.425n 31.25n)
vclkrun clk_run 0 pwl({clk_run})
bclk clk 0 v = v(clk_raw) * v(clk_run)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {{vddd}})
ven en 0 pwl({en})
vsclk sclk 0 pwl({sclk})
vsdi sdi 0 pwl({sdi})
vcsb csb 0 pwl({csb})

{controller}

* KLU takes 10 to 15 % off the run against Sparse 1.3, the default here, with the same figures.
.options klu

.control
set num_threads=1
save v(rf_in) v(xdut.vout_p) v(xdut.vout_n) v(en) v(bias_en) v(rf_en) i(vsup_a)
{transient}
let vout = v(xdut.vout_p) - v(xdut.vout_n)
let isup = -i(vsup_a)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(rf_in) vout v(en) v(bias_en) v(rf_en) isup
.endc
.end
"""


def transient(stop, free_until):
    """The tran command: steps of at most 20 ps from free_until on, and set by the
    truncation-error control before it."""
    # With no tmax given, ngspice caps the step at tstep, or at a fiftieth of the record
    # while nostepsizelimit is set, and it reads the variable again when the run resumes.
    return (f"set nostepsizelimit\nstop when time = {free_until}\ntran {TONE_STEP_S} {stop}\n"
            "unset nostepsizelimit\nresume")


def record(folder, vctrl, en, clk_run, frame, tone_start, stop, free_until):
    """Run one record and return its columns: time, rf_in, vout, en, bias_en, rf_en, supply current."""
    sclk, sdi, csb = frame
    deck = WAKE.format(common=COMMON, vctrl=vctrl, emf=TONE_EMF_V, tone=TONE_HZ, tone_start=tone_start,
                       en=measure.pwl(0.0, en, LOGIC_EDGE_S), clk_run=measure.pwl(1.0, clk_run, LOGIC_EDGE_S),
                       sclk=sclk, sdi=sdi, csb=csb, controller=measure.controller(VDDD),
                       transient=transient(stop, free_until))
    measure.run_ngspice(folder, "run", deck, vvp=VVP)
    data = measure.read_wrdata(folder / "wave.txt", 6)
    if measure.largest_step(data[:, 0], free_until, stop) > 1.01 * TONE_STEP_S:
        raise measure.MeasureError(f"{folder.name}: steps above 20 ps after {free_until * 1e9:g} ns")
    return data


def no_frame():
    return measure.pwl(0.0, [], LOGIC_EDGE_S), measure.pwl(0.0, [], LOGIC_EDGE_S), measure.pwl(VDDD, [], LOGIC_EDGE_S)


def settling(data, en_edge, start, stop):
    """Wake in ns from en_edge, gain and final output amplitude over the record part [start, stop]."""
    part = data[(data[:, 0] >= start) & (data[:, 0] <= stop)]
    wake_s, gain, out_final = measure.tone_wake(part[:, 0], part[:, 1], part[:, 2], TONE_HZ, en_edge, FINAL_WINDOW_S)
    return wake_s * 1e9, gain, out_final


def wake(folder, vctrl):
    # Until just before en rises the circuit sleeps and no figure reads the record.
    data = record(folder, vctrl, [(EDGE_S, VDDD), (SLEEP_S, 0.0)], [(CLK_STOP_S, 0.0)], no_frame(), 0.0, END_S,
                  EDGE_S - 10e-9)
    awake = data[data[:, 0] <= SLEEP_S]
    time = awake[:, 0]
    en_edge, bias_edge, rf_edge = (measure.edge_time(time, awake[:, column], VDDD / 2) for column in (3, 4, 5))
    wake_ns, gain, out_final = settling(data, en_edge, 0.0, SLEEP_S)
    step = measure.dc_excursion(time, awake[:, 2], TONE_HZ, rf_edge, SLEEP_S, FINAL_WINDOW_S)
    asleep = data[data[:, 0] >= SLEEP_S - 1e-9]
    sleep_edge, bias_off, rf_off = (measure.edge_time(asleep[:, 0], asleep[:, column], VDDD / 2, rising=False)
                                    for column in (3, 4, 5))
    sleep_grid, sleep_env = measure.envelope(asleep[:, 0], asleep[:, 2], TONE_HZ)
    out_asleep = measure.final_amplitude(sleep_grid, sleep_env, SLEEP_WINDOW_S)
    return {
        "enables_off_ns": measure.worst([bias_off - sleep_edge, rf_off - sleep_edge]) * 1e9,
        "asleep_db": 20 * math.log10(max(out_asleep, 1e-12) / out_final),
        "wake_ns": wake_ns,
        "gain_db": gain,
        "bias_en_ns": (bias_edge - en_edge) * 1e9,
        "rf_en_ns": (rf_edge - en_edge) * 1e9,
        "step_mv": step * 1e3,
    }


def standby(folder, vctrl):
    """keep_bias written while awake, an idle slot with en low and clk stopped, then the wake."""
    frame = measure.serial_frame(STANDBY_REGISTER, VDDD, CSB_FALL_S, HALF_SCLK_S, LOGIC_EDGE_S)
    # Until the tone starts, only clk, the frame and the slow bias move. At 20 ps
    # throughout, this record took twice as long as a wake record.
    data = record(folder, vctrl, [(EDGE_S, VDDD), (STANDBY_SLEEP_S, 0.0), (STANDBY_WAKE_S, VDDD)],
                  [(STANDBY_SLEEP_S + 1e-9, 0.0), (STANDBY_WAKE_S, 1.0)], frame, STANDBY_TONE_S, STANDBY_END_S,
                  STANDBY_TONE_S)
    idle = data[(data[:, 0] >= STANDBY_SLEEP_S + 10e-9) & (data[:, 0] <= STANDBY_WAKE_S)]
    if not len(idle):
        raise measure.MeasureError("no points in the idle slot")
    woken = data[data[:, 0] >= STANDBY_WAKE_S - 1e-9]
    en_edge, rf_edge = (measure.edge_time(woken[:, 0], woken[:, column], VDDD / 2) for column in (3, 5))
    wake_ns, gain, _ = settling(data, en_edge, STANDBY_WAKE_S - 1e-9, STANDBY_END_S)
    step = measure.dc_excursion(woken[:, 0], woken[:, 2], TONE_HZ, rf_edge, STANDBY_END_S, FINAL_WINDOW_S)
    return {
        "bias_en_min_v": float(np.min(idle[:, 4])),
        "rf_en_max_v": float(np.max(idle[:, 5])),
        "current_ua": measure.window_mean(data[:, 0], data[:, 6], *STANDBY_WINDOW_S) * 1e6,
        "wake_ns": wake_ns,
        "rf_en_ns": (rf_edge - en_edge) * 1e9,
        "gain_db": gain,
        "step_mv": step * 1e3,
    }


def main():
    if not VVP.is_file():
        print(f"chain: {VVP} is missing; run make rtl", file=sys.stderr)
        return 1
    try:
        points = measure.sweep_points(measure.run_ngspice(WORK / "search", "run", SEARCH))
        v30, search_gain = measure.setting_for_loss(points, SETTING_DB)
        with ThreadPoolExecutor(max_workers=4) as pool:
            top = pool.submit(wake, WORK / "max_gain", 0.0)
            reduced = pool.submit(wake, WORK / "setting_30db", v30)
            held = pool.submit(standby, WORK / "standby", 0.0)
            held_reduced = pool.submit(standby, WORK / "standby_30db", v30)
            top, reduced = top.result(), reduced.result()
            held, held_reduced = held.result(), held_reduced.result()
    except measure.MeasureError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    print(f"ac_gain_402mhz_db = {search_gain:.3f}")
    print(f"vctrl_30db_v = {v30:.4f}")
    print(f"bias_en_ns = {top['bias_en_ns']:.2f}")
    print(f"rf_en_ns = {top['rf_en_ns']:.2f}")
    print(f"wake_max_gain_ns = {top['wake_ns']:.2f}")
    print(f"wake_30db_ns = {reduced['wake_ns']:.2f}")
    print(f"gain_30db_db = {reduced['gain_db']:.3f}")
    print(f"wake_ns = {measure.worst([top['wake_ns'], reduced['wake_ns']]):.2f}")
    print(f"gain_db = {top['gain_db']:.3f}")
    print(f"sleep_enables_off_ns = {measure.worst([top['enables_off_ns'], reduced['enables_off_ns']]):.2f}")
    print(f"sleep_output_db = {max(top['asleep_db'], reduced['asleep_db']):.1f}")
    print(f"standby_bias_en_min_v = {held['bias_en_min_v']:.3f}")
    print(f"standby_rf_en_max_v = {held['rf_en_max_v']:.3f}")
    print(f"standby_current_ua = {held['current_ua']:.1f}")
    print(f"standby_wake_ns = {held['wake_ns']:.2f}")
    print(f"standby_rf_en_ns = {held['rf_en_ns']:.2f}")
    print(f"standby_gain_db = {held['gain_db']:.3f}")
    print(f"standby_30db_current_ua = {held_reduced['current_ua']:.1f}")
    print(f"standby_30db_wake_ns = {held_reduced['wake_ns']:.2f}")
    print(f"standby_30db_gain_db = {held_reduced['gain_db']:.3f}")
    print(f"wake_step_max_gain_mv = {top['step_mv']:.2f}")
    print(f"wake_step_30db_mv = {reduced['step_mv']:.2f}")
    print(f"standby_step_max_gain_mv = {held['step_mv']:.2f}")
    print(f"standby_step_30db_mv = {held_reduced['step_mv']:.2f}")
    steps = [abs(record['step_mv']) for record in (top, reduced, held, held_reduced)]
    print(f"wake_step_mv = {measure.worst(steps):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
