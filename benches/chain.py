#!/usr/bin/env python3
"""Whole LNVGA with the controller in d_cosim: wake from en, gain with a 402 MHz tone, and sleep.

After the wake record en falls and clk stops 1 ns later, as between packets when
the host stops the clock (design review R12); the record then shows both enables
low and the output silent without a clk edge.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
vsrc src 0 sin(0 {emf} {tone})
vvc vctrl 0 dc {vctrl:.4f}

* controller inputs, 200 ps edges
vclkraw clk_raw 0 pulse(0 {{vddd}} 5n 0.2n 0.2n 15.425n 31.25n)
vclkrun clk_run 0 pwl(0 1 {clk_stop} 1 {clk_stop_end} 0)
bclk clk 0 v = v(clk_raw) * v(clk_run)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {{vddd}})
ven en 0 pwl(0 0 {edge} 0 {edge_end} {{vddd}} {sleep} {{vddd}} {sleep_end} 0)
vsclk sclk 0 0
vsdi sdi 0 0
vcsb csb 0 {{vddd}}

{controller}

.control
set num_threads=1
save v(rf_in) v(xdut.vout_p) v(xdut.vout_n) v(en) v(bias_en) v(rf_en)
tran 20p {stop} 0 20p
let vout = v(xdut.vout_p) - v(xdut.vout_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(rf_in) vout v(en) v(bias_en) v(rf_en)
.endc
.end
"""


def wake(folder, vctrl):
    deck = WAKE.format(common=COMMON, vctrl=vctrl, emf=TONE_EMF_V, tone=TONE_HZ, edge=EDGE_S,
                       edge_end=EDGE_S + 0.2e-9, sleep=SLEEP_S, sleep_end=SLEEP_S + 0.2e-9,
                       clk_stop=CLK_STOP_S, clk_stop_end=CLK_STOP_S + 0.2e-9,
                       controller=measure.controller(VVP, VDDD), stop=END_S, vddd=VDDD)
    measure.run_ngspice(folder, "run", deck)
    data = measure.read_wrdata(folder / "wave.txt", 5)
    awake = data[data[:, 0] <= SLEEP_S]
    time = awake[:, 0]
    en_edge, bias_edge, rf_edge = (measure.edge_time(time, awake[:, column], VDDD / 2) for column in (3, 4, 5))
    grid, out_env = measure.envelope(time, awake[:, 2], TONE_HZ)
    _, in_env = measure.envelope(time, awake[:, 1], TONE_HZ)
    out_final = measure.final_amplitude(grid, out_env, FINAL_WINDOW_S)
    in_final = measure.final_amplitude(grid, in_env, FINAL_WINDOW_S)
    asleep = data[data[:, 0] >= SLEEP_S - 1e-9]
    sleep_edge, bias_off, rf_off = (measure.edge_time(asleep[:, 0], asleep[:, column], VDDD / 2, rising=False)
                                    for column in (3, 4, 5))
    sleep_grid, sleep_env = measure.envelope(asleep[:, 0], asleep[:, 2], TONE_HZ)
    out_asleep = measure.final_amplitude(sleep_grid, sleep_env, SLEEP_WINDOW_S)
    return {
        "enables_off_ns": measure.worst([bias_off - sleep_edge, rf_off - sleep_edge]) * 1e9,
        "asleep_db": 20 * math.log10(max(out_asleep, 1e-12) / out_final),
        "wake_ns": measure.settle_time(grid, out_env, en_edge, out_final) * 1e9,
        "gain_db": measure.gain_db(out_final, in_final),
        "bias_en_ns": (bias_edge - en_edge) * 1e9,
        "rf_en_ns": (rf_edge - en_edge) * 1e9,
    }


def main():
    if not VVP.is_file():
        print(f"chain: {VVP} is missing; run make rtl", file=sys.stderr)
        return 1
    try:
        points = measure.sweep_points(measure.run_ngspice(WORK / "search", "run", SEARCH))
        v30, search_gain = measure.setting_for_loss(points, SETTING_DB)
        with ThreadPoolExecutor(max_workers=2) as pool:
            top = pool.submit(wake, WORK / "max_gain", 0.0)
            reduced = pool.submit(wake, WORK / "setting_30db", v30)
            top, reduced = top.result(), reduced.result()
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
