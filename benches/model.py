#!/usr/bin/env python3
"""LNVGA model against the transistors: fit from the LNA and VVA block runs, then compare at 1 GHz.

The block runs give the model its parameters (see model/chain.py). The whole
circuit's gain at 1 GHz against vctrl, as benches/ac.sp computes it, and its
noise at 1 GHz and maximum gain, as benches/noise.sp computes it, are run last
and used only for the comparison.
"""

import cmath
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# the package first: op puts benches/, where this file lives, ahead on the path
from model.chain import (Model, fit_lna, fit_vva, frequency_index, gain_error, noise_figure_error,  # noqa: E402
                         whole_circuit_noise)
from model import lna as lna_equations  # noqa: E402
from model import vva as vva_equations  # noqa: E402
from model.runs import BlockRun, ModelError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import noise_shares  # noqa: E402
import op  # noqa: E402

FREQUENCIES = "lin 22 0.4G 2.5G"
VCTRL_STEP = 0.02
VCTRL_MAX = 0.8
LOSS_DB = 20.0
SUPPLY_CELLS = 8

LNA_DEVICES = [entry for entry in op.BLOCKS[0][3] if entry[0] in ("xm1", "xm3", "xm2a", "xm2b", "xmp")]
LNA_DEVICES += [
    # the switches in the R_d2 and R_s1 branches
    ("xswd2", "p", "pk3", "enb", "vdda"),
    ("xsws", "n", "xs", "en", "vss"),
    # the M2 bias replica at ib
    ("xpr2", "p", "ib", "pbias", "vp"),
    ("xr2", "n", "t2", "ib", "vss"),
]
VVA_DEVICES = [entry for entry in op.BLOCKS[1][3]
               if entry[0].split(".")[-1] in ("xm4", "xm5", "xm6", "xm7", "xm8", "xm9")]

# name, cell, model, nets
ELEMENTS = [
    ("rd1", "lna_core", "rppd", ("drain1", "pk1")),
    ("r3", "lna_core", "rppd", ("boost", "r3")),
    ("rd2", "lna_core", "rppd", ("out", "pk2")),
    ("coil_d1", "lna", "coil", ("vdda", "pk1")),
    ("coil_d2", "lna", "coil", ("pk2", "pk3")),
    ("rs1", "lna_core", "rppd", ("x", "xs")),
    ("rb2b", "lna_core", "rppd", ("g2b", "ib")),
    ("coil_in", "lnvga_input", "coil", ("pad", "mid")),
]

# node, net in the LNA deck, and the node voltages read besides the output
NOISE_NODES = [
    ("x", "x", [("x_impedance", "v(x)")]),
    ("drain", "xlna.drain1", [("drain_impedance", "v(xlna.drain1)"), ("drain_reverse", "v(x)")]),
    ("tied", "xlna.xcore.tied", []),
    ("gate", "xlna.g2b", []),
    ("bias", "ib_lna", []),
    ("boost", "boost", []),
]
NOISE_FREQUENCY = 1e9


def settings():
    count = int(round(VCTRL_MAX / VCTRL_STEP))
    return [(f"{k * VCTRL_STEP:.3f}", k * VCTRL_STEP) for k in range(count + 1)]


def device_paths(cells, cell, instance, table):
    devices = op.flatten(cells, cell)
    found = []
    for name, kind, drain, gate, source in table:
        paths = op.find(devices, kind, drain, gate, source)
        if not paths:
            raise ModelError(f"{cell}: no {op.MODELS[kind]} {name} from {drain} to {source} with gate {gate}")
        found.append((name, kind, [f"{instance}.{path}" for path in paths]))
    return found


def parameters(cells, cell, model, nets):
    """Parameters of the one `model` instance of a cell whose first two terminals are `nets`."""
    matches = []
    for words in cells[cell][1]:
        # design/lna.spice is read as written, with its end-of-line comments
        comment = [k for k, w in enumerate(words) if w[0] in ";$"]
        words = words[:comment[0]] if comment else words
        terminals = [w.lower() for w in words[1:] if "=" not in w]
        if terminals[-1] == model and set(terminals[:2]) == set(nets):
            matches.append(" ".join(w for w in words[1:] if "=" in w))
    if len(matches) != 1:
        raise ModelError(f"{cell}: {len(matches)} {model} between {nets[0]} and {nets[1]}, one expected")
    return matches[0]


def echo_devices(setting, devices):
    lines = []
    for name, kind, paths in devices:
        sign = "" if kind == "n" else "abs"
        for index, path in enumerate(paths):
            device = f"@n.{path}.n{op.MODELS[kind]}"
            lines.append(f"let gm = {sign}({device}[gm])\nlet gmb = {sign}({device}[gmb])\n"
                         f"let gds = {device}[gds]\nlet ids = abs({device}[ids])\nlet sid = {device}[sid]\n"
                         f"let vds = {device}[vds]\nlet cigid = {device}[cigid]\n"
                         f"echo model op {setting} {name} {index} $&gm $&gmb $&gds $&ids $&sid $&vds $&cigid")
    return "\n".join(lines)


def echo_response(setting, quantity, expression):
    return (f"let response = {expression}\nlet part = real(response)\n"
            f"echo model ac {setting} {quantity} re $&part\nlet part = imag(response)\n"
            f"echo model ac {setting} {quantity} im $&part")


def common(title, header, netlist):
    decaps = "\n".join(f"xd{k} vdda vss lnvga_decap" for k in range(1, SUPPLY_CELLS + 1))
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/design/lnvga.spice

* supply and ground return as in the bench fixture, with the top level's decoupling
vsup_a vdda_pin 0 {{vdd}}
lbond_a vdda_pin vdda_w 1n
rbond_a vdda_w vdda 0.2
lbond_g vss vss_w 0.3n
rbond_g vss_w 0 0.1
{decaps}

* the enables sit at vdda as the top level's input buffers drive them
xbias vdda vss vdda vdda vdda vdda ib_lna ib_vva ib_buf ib_det vb_keep vb_lna vref bias
"""


def lna_deck(header, netlist, devices, elements):
    tests, measured, impedances = [], [], []
    for name, model, values in elements:
        terminals = "0 rppd" if model == "rppd" else model
        tests.append(f"vtest_{name} test_{name} 0 dc 0.1 ac {1 if model == 'coil' else 0}\n"
                     f"xtest_{name} test_{name} 0 {terminals} {values}")
        measured.append(f"let ohms = 0.1 / abs(i(vtest_{name}))\necho model res {name} $&ohms")
        if model == "coil":
            impedances.append(echo_response("lna", name, f"-1 / i(vtest_{name})"))
    injections = "\n".join(f"inoise_{node} vss {net} dc 0 ac 0" for node, net, _ in NOISE_NODES)
    transfers = []
    for node, _, voltages in NOISE_NODES:
        reads = [echo_response("lna", f"{node}_transimpedance", "v(lna_out)")]
        reads += [echo_response("lna", quantity, expression) for quantity, expression in voltages]
        transfers.append(f"alter inoise_{node} ac = 1\nac {FREQUENCIES}\n" + "\n".join(reads)
                         + f"\nalter inoise_{node} ac = 0")
    return common("LNVGA model: LNA block", header, netlist) + f"""
* source, pad and input network as in the fixture and the top level
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0
cpad rf_in vss 100f
xin rf_in x vss lnvga_input
cw1 x vss 30f

* LNA with its output wire and a test current for its output impedance
xlna vdda vss x lna_out ib_lna vb_lna vdda boost boost lna
cw2 lna_out vss 20f
itest vss lna_out dc 0 ac 0

* the LNA's resistors and coils alone, at the corner
{chr(10).join(tests)}

* test currents into the LNA's noisy nodes, and a supply current drawn as a load would
{injections}
isupply vdda vss dc 0 ac 0

.control
set num_threads=1
op
let level = v(lna_out)
echo model dc lna_out $&level
{echo_devices("lna", devices)}
{chr(10).join(measured)}

ac {FREQUENCIES}
let hz = real(frequency)
echo model freq $&hz
{echo_response("lna", "source", "v(rf_in) / v(src)")}
{echo_response("lna", "input", "v(x) / v(rf_in)")}
{echo_response("lna", "drain", "v(xlna.drain1) / v(x)")}
{echo_response("lna", "open", "v(lna_out) / v(x)")}
{chr(10).join(impedances)}

alter vsrc ac = 0
alter itest ac = 1
ac {FREQUENCIES}
{echo_response("lna", "output_impedance", "v(lna_out)")}
{echo_response("lna", "reverse", "v(rf_in)")}
alter itest ac = 0

{(chr(10) + chr(10)).join(transfers)}

alter isupply ac = 1
ac {FREQUENCIES}
{echo_response("lna", "supply_output", "v(lna_out)")}
{echo_response("lna", "supply_input", "v(rf_in)")}
.endc
.end
"""


def source_impedance(impedance, frequency):
    """Netlist lines for `impedance` from node drive to lna_out, exact at `frequency` and noiseless.

    A parallel R with an L or a C, so that the input keeps its DC level.
    """
    if not impedance.real > 0:
        raise ModelError(f"the LNA's output impedance {impedance:.4g} has no resistive part")
    admittance = 1 / impedance
    omega = 2 * math.pi * frequency
    lines = [f"rdrive drive lna_out {1 / admittance.real:.6g} noisy=0"]
    if admittance.imag < 0:
        lines.append(f"ldrive drive lna_out {-1 / (omega * admittance.imag):.6g}")
    elif admittance.imag > 0:
        lines.append(f"cdrive drive lna_out {admittance.imag / omega:.6g}")
    return "\n".join(lines)


def vva_deck(header, netlist, devices, lna_level, points, output_impedance):
    # The plot numbers that ngspice gives a noise run depend on the runs before it,
    # so each reads its spectrum from the current plot.
    hz = f"{NOISE_FREQUENCY:g}"
    steps = []
    for label, vctrl in points:
        steps.append(f"""alter vvc dc = {vctrl:.4f}
op
{echo_devices(label, devices)}
ac {FREQUENCIES}
{echo_response(label, "gain", "(v(vout_p) - v(vout_n)) / v(lna_out)")}
{echo_response(label, "admittance", "-i(vin) / v(lna_out)")}
{echo_response(label, "drive", "(v(xvva.in_ac) - v(vb_keep)) / v(lna_out)")}
{echo_response(label, "supply", "i(vsupply) / v(lna_out)")}
alter vin ac = 0
alter ivb ac = 1
ac {FREQUENCIES}
{echo_response(label, "vb_gain", "(v(vout_p) - v(vout_n)) / v(vb_keep)")}
alter ivb ac = 0
alter vin ac = 1
noise v(vout_p, vout_n) vin lin 1 {hz} {hz} 1
let density = onoise_spectrum^2
echo model noise {label} output $&density
let density = inoise_spectrum^2
echo model noise {label} input $&density
destroy all
noise v(vb_keep) vin lin 1 {hz} {hz} 1
let density = onoise_spectrum^2
echo model noise {label} vb $&density
destroy all""")
    return common("LNVGA model: VVA block into the buffer", header, netlist) + f"""
* driven with the LNA's DC level through the LNA's output impedance at 1 GHz
vin drive 0 dc {lna_level:.4f} ac 1
{source_impedance(output_impedance, NOISE_FREQUENCY)}
vvc vctrl 0 dc 0
vsupply vdda vdda_vva dc 0
xvva vdda_vva vss lna_out vctrl ib_vva vb_keep vout_p vout_n vdda vss vva
ivb vss vb_keep dc 0 ac 0
xbuf vdda vss vout_p vout_n out_p out_n ib_buf vdda buffer

* top-level wires, the mux's common-mode tap and the next stage
cw3 vout_p vss 20f
cw4 vout_n vss 20f
cw5 out_p vss 30f
cw6 out_n vss 30f
xrcp vout_p vcm vss rppd w=0.5u l=20u
xrcn vout_n vcm vss rppd w=0.5u l=20u
cload_p out_p vss 300f
cload_n out_n vss 300f
.options sparse

.control
set num_threads=1
ac {FREQUENCIES}
let hz = real(frequency)
echo model freq $&hz
destroy all
{chr(10).join(steps)}
.endc
.end
"""


def whole_circuit(title, header, netlist):
    """A deck's head: the whole circuit in the bench fixture at maximum gain, with an AC source."""
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/design/lnvga.spice
.include {ROOT}/benches/common/fixture.inc
.include {ROOT}/benches/common/static_on.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0
"""


def reference_deck(header, netlist, points):
    steps = "\n".join(f"""alter vvc dc = {vctrl:.4f}
ac lin 1 1G 1G
let gain = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
echo point {label} $&gain
destroy all""" for label, vctrl in points)
    return whole_circuit("LNVGA model reference: whole-circuit gain at 1 GHz against vctrl", header, netlist) + f"""
.control
set num_threads=1
{steps}
.endc
.end
"""


def noise_deck(header, netlist, devices):
    return whole_circuit("LNVGA model reference: whole-circuit noise at 1 GHz and maximum gain", header, netlist) + f""".options sparse

.control
set num_threads=1
op
{echo_devices("whole", devices)}
noise v(xdut.vout_p, xdut.vout_n) vsrc lin 1 1G 1G 1
setplot noise1
print all > whole_noise.txt
.endc
.end
"""


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    points = settings()
    try:
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        cells = op.subcircuits(Path(netlist).read_text())
        cells.update(op.subcircuits((ROOT / "design/lna.spice").read_text()))
        cells.update(op.subcircuits((ROOT / "design/lnvga.spice").read_text()))
        for cell in ("lna_core", "vva_core", "lna", "lnvga_input"):
            if cell not in cells:
                raise ModelError(f"no subcircuit {cell}")
        lna_devices = device_paths(cells, "lna_core", "xlna.xcore", LNA_DEVICES)
        vva_devices = device_paths(cells, "vva_core", "xvva.xcore", VVA_DEVICES)
        elements = [(name, model, parameters(cells, cell, model, nets)) for name, cell, model, nets in ELEMENTS]

        # block runs and the fit
        deck = lna_deck(header, netlist, lna_devices, elements)
        lna_run = BlockRun(measure.run_ngspice(work, "lna", deck), "LNA block")
        lna = fit_lna(lna_run, temp_k)
        index = frequency_index(lna.frequencies, NOISE_FREQUENCY)
        deck = vva_deck(header, netlist, vva_devices, lna_run.level("lna_out"), points, lna.zo[index])
        vva_run = BlockRun(measure.run_ngspice(work, "vva", deck), "VVA block")
        model = Model(corner, lna, fit_vva(vva_run, points, lna.frequencies))
        model.save(work / "model.json")

        # transistor reference
        deck = reference_deck(header, netlist, points)
        reference = measure.sweep_points(measure.run_ngspice(work, "reference", deck))
        if [label for label, _ in points] != [f"{v:.3f}" for v, _ in reference]:
            raise ModelError("the reference sweep does not match the model's settings")
        vctrl = [v for v, _ in reference]
        transistor_db = [g for _, g in reference]
        v_limit, _ = measure.setting_for_loss(reference, LOSS_DB)
        model_db = model.gain_db(1e9)
        error_db, where = gain_error(vctrl, model_db, transistor_db, v_limit)

        m1 = device_paths(cells, "lna_core", "xdut.xlna.xcore", LNA_DEVICES[:1])
        whole_run = BlockRun(measure.run_ngspice(work, "whole_noise", noise_deck(header, netlist, m1)),
                             "whole-circuit noise run")
        whole_m1 = whole_run.device("whole", "xm1")
        vectors = [f"onoise_n.{path}.n{op.MODELS[kind]}_idid" for _, kind, paths in m1 for path in paths]
        f_whole, term_whole, residual_whole = whole_circuit_noise(
            noise_shares.read_contributions(work / "whole_noise.txt"), vectors,
            lna_equations.excess_noise(whole_m1["sid"], whole_m1["gm"]), whole_m1["gm"], whole_m1["cigid"])

        vva_model = [20 * math.log10(abs(model.vva.gain(k, index))) for k in range(len(points))]
        vva_block = [20 * math.log10(abs(g[index])) for g in model.vva.block_gain]
        vva_error_db, _ = gain_error(vctrl, vva_model, vva_block, v_limit)
        lna_gain_db = 20 * math.log10(abs(lna.gain(index, model.vva.y_in[0][index], model.vva.supply[0][index])))
        terms = model.noise_terms(0)
        nf_error, nf_difference = noise_figure_error(model.noise_factor(0), f_whole)
        (work / "comparison.json").write_text(json.dumps({
            "vctrl": vctrl, "model_db": list(model_db), "transistor_db": transistor_db,
            "gain_error_db": error_db, "gain_error_vctrl_v": where, "vctrl_20db_v": v_limit,
            "nf_chain_db": 10 * math.log10(model.noise_factor(0)), "nf_transistor_db": 10 * math.log10(f_whole),
            "nf_error_db": nf_error}, indent=1))
    except (OSError, ValueError, ModelError, measure.MeasureError, op.OpError, noise_shares.ShareError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("vctrl (V), model and transistor gain at 1 GHz (dB)")
    for v, m, t in zip(vctrl, model_db, transistor_db):
        if v <= v_limit + VCTRL_STEP:
            print(f"  {v:.3f} {m:8.3f} {t:8.3f} {m - t:+7.3f}")
    print(f"gain_error_db = {error_db:.4f}")
    print(f"gain_error_vctrl_v = {where:.4f}")
    print(f"vctrl_20db_v = {v_limit:.4f}")
    print(f"vva_error_db = {vva_error_db:.4f}")
    print(f"steer_f0 = {model.vva.share[0]:.4f}")
    try:
        print(f"v_null_share_v = {vva_equations.share_null(model.vva.vctrl, model.vva.share):.4f}")
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {10 * math.log10(lna.noise_factor):.4f}")
    print(f"nf_chain_db = {10 * math.log10(model.noise_factor(0)):.4f}")
    print(f"nf_transistor_db = {10 * math.log10(f_whole):.4f}")
    print(f"nf_error_db = {nf_error:.4f}")
    print(f"nf_difference_db = {nf_difference:.4f}")
    # each source's part of F - 1 at 1 GHz and maximum gain; vb's is a part of the VVA's
    for name, value in terms.items():
        print(f"nf_term_{name} = {value:.5f}")
    print(f"nf_term_vb = {model.vb_term(0):.5f}")
    print(f"cancellation_error = {lna.cancellation_error:.4f}")
    print(f"drain_phase_deg = {math.degrees(cmath.phase(lna.zd1[index])):.2f}")
    print(f"m1_noise_term = {terms['m1']:.5f}")
    print(f"m1_noise_term_transistor = {term_whole:.5f}")
    print(f"cancellation_residual = {abs(lna.residual_at(index)):.4f}")
    print(f"cancellation_residual_low_frequency = {lna.cancellation_residual:.4f}")
    print(f"cancellation_residual_transistor = {residual_whole:.4f}")
    print(f"gm1_boosted_ms = {lna.gm1_boosted * 1e3:.3f}")
    print(f"gm2a_ms = {lna.gm2a * 1e3:.3f}")
    print(f"gm2b_ms = {lna.gm2b * 1e3:.3f}")
    print(f"lna_gain_db = {lna_gain_db:.3f}")
    print(f"model_gain_db = {model_db[0]:.3f}")
    print(f"transistor_gain_db = {transistor_db[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
