import cmath
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import lna, records, vva  # noqa: E402
from model.chain import (Model, fit_lna, fit_vva, gain_error, noise_figure_error, whole_circuit_noise,  # noqa: E402
                         worst_difference)
from model.runs import BlockRun, ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SETTINGS = [("0.000", 0.0), ("0.500", 0.5)]
FOUR_K_T0 = 4 * lna.BOLTZMANN * lna.T0


def bench():
    """benches/model.py, loaded under another name than the model package."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_of(name):
    return BlockRun((CASES / name).read_text(), name)


def run_without(name, word):
    """A case log with every line that names `word` left out."""
    lines = (CASES / name).read_text().splitlines()
    return BlockRun("\n".join(line for line in lines if f" {word} " not in line), name)


# equations against hand-computed values

def test_boosted_gm():
    assert lna.boosted_gm(5e-3, 7e-3, 500) == pytest.approx(22.5e-3, rel=1e-9)


def test_cancellation_error_in_the_project_naming():
    # M2A from the drain: g_m2A G_m1 R_d1 = 10m * 20m * 300 = 0.06 against g_m2B = 64m
    assert lna.cancellation_error(20e-3, 300, 10e-3, 64e-3) == pytest.approx(0.0625, rel=1e-9)
    # swapped devices or a doubled R_d1 land far away
    assert lna.cancellation_error(20e-3, 300, 64e-3, 10e-3) < -10
    assert lna.cancellation_error(20e-3, 600, 10e-3, 64e-3) == pytest.approx(-0.875, rel=1e-9)


def test_noise_factor_of_equation_2():
    # 1 + 0.25 (M2B) + 0.0390625 (M2A) + 0.15625 (R_d1) + 0.0728778 (R_d2)
    f = lna.noise_factor(10e-3, 64e-3, 320, 67, 0.8, 0.8, temp_k=290)
    assert f == pytest.approx(1.5181903, abs=1e-6)
    assert lna.noise_factor(64e-3, 10e-3, 320, 67, 0.8, 0.8, temp_k=290) > 3
    # the resistor terms scale with temperature, the device terms carry their own
    hot = lna.noise_factor(10e-3, 64e-3, 320, 67, 0.8, 0.8, temp_k=2 * 290)
    assert hot == pytest.approx(f + 0.15625 + 0.0728778, abs=1e-6)


def test_excess_noise_from_drain_noise():
    sid = 4 * lna.BOLTZMANN * lna.T0 * 0.8 * 64e-3
    assert lna.excess_noise(sid, 64e-3) == pytest.approx(0.8, rel=1e-9)


def test_residual_noise_term_of_a_known_error():
    # (0.2 / 1.8)^2 * 1.0 * 20 mS * 50 ohm = 0.0123457
    assert lna.residual_noise_term(0.2, 1.0, 20e-3) == pytest.approx(0.0123457, rel=1e-5)
    # the sign of the error counts: (0.2 / 2.2)^2 = 0.0082645
    assert lna.residual_noise_term(-0.2, 1.0, 20e-3) == pytest.approx(0.0082645, rel=1e-5)
    assert lna.residual_noise_term(0, 1.0, 20e-3) == 0
    # uncancelled (error 1) it is the common-gate stage's gamma / alpha g_m1 R_S
    assert lna.residual_noise_term(1, 0.8, 20e-3) == pytest.approx(0.8, rel=1e-9)


def test_cancellation_residual_inverts_the_noise_term():
    term = lna.residual_noise_term(0.2, 1.3, 22e-3)
    assert lna.cancellation_residual(term, 1.3, 22e-3) == pytest.approx(0.2 / 1.8, rel=1e-9)
    with pytest.raises(ValueError):
        lna.cancellation_residual(term, 0, 22e-3)
    with pytest.raises(ValueError):
        lna.cancellation_residual(-term, 1.3, 22e-3)


def ideal_residual(degrees):
    """rho with an ideal match and e = -0.108 at low frequency, Z_d1 lagging by `degrees`."""
    gm1_boosted, gm2b = 20e-3, 64e-3
    gm2a = gm2b / 6.5
    rd1 = 1.108 * gm2b / (gm2a * gm1_boosted)
    zd1 = rd1 * cmath.exp(-1j * math.radians(degrees))
    error = lna.cancellation_error(gm1_boosted, zd1, gm2a, gm2b)
    return error, lna.residual_at_frequency(error, 25, zd1, 0, 0.5, gm2a, gm2b)


def test_residual_at_frequency_with_the_drain_in_phase_is_the_low_frequency_one():
    error, rho = ideal_residual(0)
    assert error == pytest.approx(-0.108, rel=1e-9)
    assert rho == pytest.approx(lna.residual(-0.108), rel=1e-9)
    assert abs(rho) == pytest.approx(0.051233, rel=1e-4)


def test_residual_at_frequency_with_the_drain_29_degrees_late():
    # e = 1 - 1.108 exp(-29j deg) = 0.0309 + 0.5372j, |e / (2 - e)| = 0.2636
    error, rho = ideal_residual(29)
    assert error == pytest.approx(0.030921 + 0.537169j, abs=1e-5)
    assert abs(rho) == pytest.approx(0.26362, rel=1e-4)
    assert rho == pytest.approx(error / (2 - error), rel=1e-9)
    # a drain that leads by as much gives the conjugate
    assert ideal_residual(-29)[1] == pytest.approx((rho.real - 1j * rho.imag), rel=1e-9)


def test_residual_at_frequency_counts_the_match_and_the_reverse_path():
    error = 0.53125
    # (25 * 1.46875 - 150 * 10 / 64) / (50 * 0.5 * 1.46875) = 0.361702
    assert lna.residual_at_frequency(error, 25, 150, 0, 0.5, 10e-3, 64e-3) == pytest.approx(0.361702, rel=1e-5)
    # 10 ohm of X per ampere into the drain takes 10 / 36.71875 off
    assert lna.residual_at_frequency(error, 25, 150, 10, 0.5, 10e-3, 64e-3) == pytest.approx(0.089362, rel=1e-4)
    # twice the drain impedance crosses zero
    assert lna.residual_at_frequency(error, 25, 300, 0, 0.5, 10e-3, 64e-3) == pytest.approx(-0.276596, rel=1e-5)


def test_m1_noise_term_takes_the_magnitude():
    assert lna.m1_noise_term(0.3 + 0.4j, 1.0, 20e-3) == pytest.approx(0.25, rel=1e-9)
    assert lna.m1_noise_term(-0.5, 1.0, 20e-3) == pytest.approx(0.25, rel=1e-9)


def test_branch_noise_of_a_resistor_and_a_coil():
    assert lna.branch_noise(100, lna.T0) == pytest.approx(FOUR_K_T0 / 100, rel=1e-12)
    # 300 + 400j ohm: Re(1 / Z) = 300 / 250000
    assert lna.branch_noise(300 + 400j, lna.T0) == pytest.approx(FOUR_K_T0 * 1.2e-3, rel=1e-12)
    assert lna.branch_noise(300 - 400j, 2 * lna.T0) == pytest.approx(2 * FOUR_K_T0 * 1.2e-3, rel=1e-12)


def test_node_noise_term_of_a_known_node():
    # a 100 ohm resistor's current, 50 V/A to the output against 2 V/V from the source:
    # 0.01 * 2500 / (4 * 50)
    assert lna.node_noise_term(FOUR_K_T0 / 100, 50, 2) == pytest.approx(0.125, rel=1e-12)
    assert lna.node_noise_term(FOUR_K_T0 / 100, 30 - 40j, -1.2 + 1.6j) == pytest.approx(0.125, rel=1e-12)
    assert lna.node_noise_term(lna.drain_noise(0.8, 64e-3), 60, -2.82) == pytest.approx(0.463558, rel=1e-5)


def test_series_loss_of_the_input_coil():
    assert lna.series_loss_term(2.4, lna.T0) == pytest.approx(0.048, rel=1e-12)
    assert lna.series_loss_term(2.4, 300) == pytest.approx(0.049655, rel=1e-4)


def test_loaded_gain_with_the_load_and_its_supply_current():
    # v(out) = -2.82 / (1 + 0.1 - 0.02) = -2.611111
    # v(rf_in) = 0.5 - (-0.5 / 700 - 0.2 * 0.01) * v(out) = 0.492913
    gain = lna.loaded_gain(0.5, -2.82, 70, 1 / 700, -0.5, 2, 0.2, 0.01)
    assert gain == pytest.approx(-5.297309, rel=1e-6)
    # without the shared supply and ground it is the plain divider, 1.1 to 1
    assert lna.loaded_gain(0.5, -2.82, 70, 1 / 700, 0, 0, 0, 0) == pytest.approx(-5.127273, rel=1e-6)
    # the supply current's sign matters: -2.82 / 1.12 over 0.5 + 0.003237
    assert lna.loaded_gain(0.5, -2.82, 70, 1 / 700, -0.5, 2, 0.2, -0.01) == pytest.approx(-5.003320, rel=1e-6)


def test_vva_input_noise_against_the_source():
    # 0.3 of the source's noise at the LNA output, two volts per volt
    assert vva.input_noise_term(0.3 * 4 * lna.SOURCE_NOISE, 2) == pytest.approx(0.3, rel=1e-12)
    assert vva.input_noise_term(0.3 * 4 * lna.SOURCE_NOISE, -1.2 + 1.6j) == pytest.approx(0.3, rel=1e-12)
    assert vva.vb_share(1e-18, 0.3 + 0.4j, 1e-17) == pytest.approx(0.025, rel=1e-12)


@pytest.mark.parametrize("model_factor, whole_factor, signed", [
    (2.0, 2.5, -0.969100),
    (2.5, 2.0, 0.969100),
])
def test_noise_figure_error_in_either_order(model_factor, whole_factor, signed):
    error, difference = noise_figure_error(model_factor, whole_factor)
    assert difference == pytest.approx(signed, rel=1e-5)
    assert error == pytest.approx(0.969100, rel=1e-5)


@pytest.mark.parametrize("factors", [(0.9, 2.0), (2.0, float("nan")), (2.0, float("inf")), (-2.0, 2.0)])
def test_noise_figure_error_refuses_a_bad_factor(factors):
    with pytest.raises(ModelError):
        noise_figure_error(*factors)


def test_balun_of_ideal_devices_is_the_series_gm_of_each_pair():
    m4, m5 = vva.Device(20e-3), vva.Device(30e-3)
    b = vva.balun(m4, m5, m4, m5, vva.Device(0), vva.Device(0))
    assert b.negative == pytest.approx(12e-3)
    assert b.positive == pytest.approx(-12e-3)
    assert b.gm == pytest.approx(24e-3)
    assert b.negative_admittance == 0


def test_balun_drain_conductance_degenerated_by_the_tail():
    m4 = vva.Device(20e-3, gds=1e-3)
    b = vva.balun(m4, vva.Device(30e-3), m4, vva.Device(30e-3), vva.Device(0), vva.Device(0))
    assert b.negative == pytest.approx(20e-3 * 30 / 51)
    assert b.negative_admittance == pytest.approx(1e-3 * 30 / 51)


def test_balun_b_subtracts_through_crossed_outputs():
    a = vva.Balun(12e-3, -12e-3, 0, 0)
    b = vva.Balun(4e-3, -4e-3, 0, 0)
    assert vva.vva_gain(a, b, 1 / 100) == pytest.approx(100 * 16e-3)
    assert vva.vva_gain(a, a, 1 / 100) == pytest.approx(0)


def test_load_admittance_inverts_the_gain():
    a = vva.Balun(12e-3, -11e-3, 0.6e-3, 0.5e-3)
    b = vva.Balun(3e-3, -2.5e-3, 0.2e-3, 0.1e-3)
    y = 1 / 85 + 2j * math.pi * 1e9 * 0.4e-12
    assert vva.load_admittance(vva.vva_gain(a, b, y), a, b) == pytest.approx(y, rel=1e-9)


# fit from block runs

def model_of(lna_log="model_lna.log", vva_log="model_vva.log"):
    lna_fit = fit_lna(run_of(lna_log), 290)
    return Model("tt", lna_fit, fit_vva(run_of(vva_log), SETTINGS, lna_fit.frequencies))


def test_lna_fit_of_a_known_run():
    fit = model_of().lna
    # R_3 in parallel with 0.1 mS each of M3 and its source: 454.5 ohm
    assert fit.r3 == pytest.approx(1 / 0.0022)
    assert fit.gm1_boosted == pytest.approx(5e-3 * (1 + 7e-3 / 0.0022))
    # fingers add up: g_m2B = 64 mS; R_d1 = 290 + 30 ohm
    assert fit.gm2b == pytest.approx(64e-3)
    assert run_of("model_lna.log").device("lna", "xm2b")["cigid"] == pytest.approx(0.45)
    assert fit.rd1 == pytest.approx(320)
    # R_d2 = 50 + 15 + 12 mV / 6 mA
    assert fit.rd2 == pytest.approx(67)
    assert fit.cancellation_error == pytest.approx(1 - 10e-3 * fit.gm1_boosted * 320 / 64e-3)
    assert fit.cancellation_error == pytest.approx(-0.045454, abs=1e-5)
    assert fit.noise_factor == pytest.approx(1.5181903, abs=1e-5)
    # 1 GHz: Z_t = 5.64 / (64m + 10m * 3) = 60 ohm
    assert fit.zt[1] == pytest.approx(60)
    assert fit.zd1[1] == pytest.approx(3 / fit.gm1_boosted)


def test_lna_fit_residual_of_a_known_run():
    fit = model_of().lna
    # M1: sid = 4 k T0 * 1.0 * 5 mS; error -0.045454: (0.045454 / 2.045454)^2 * 5 mS * 50 ohm
    assert fit.excess1 == pytest.approx(1.0, rel=1e-5)
    assert fit.residual_noise_term == pytest.approx(1.2345e-4, rel=1e-3)
    assert fit.cancellation_residual == pytest.approx(0.045454 / 2.045454, rel=1e-4)


def test_lna_noise_terms_of_a_known_run():
    fit = model_of().lna
    # R_s1 480 ohm and its switch 8 mV / 0.4 mA
    assert fit.rs1 == pytest.approx(500)
    # the open output per volt of source: 0.5 * 1 * -(64m + 10m * 3) * 60
    assert fit.output_gain(1) == pytest.approx(-2.82)
    # at 1 GHz each term is i^2 |Z_n|^2 / (|A|^2 4 k T0 R_S), |A|^2 R_S = 397.62
    terms = fit.noise_terms(1)
    assert terms["m2b"] == pytest.approx(0.8 * 64e-3 * 3600 / 397.62, rel=1e-6)
    assert terms["m2a"] == pytest.approx(0.8 * 10e-3 * 3600 / 397.62, rel=1e-6)
    # the R_d1 branch is 290 ohm and the coil's 30 + 100j: Re(1 / Z_b1) = 320 / 112400
    assert terms["rd1"] == pytest.approx(320 / 112400 * 200**2 / 397.62, rel=1e-6)
    assert terms["rs1"] == pytest.approx(150**2 / 500 / 397.62, rel=1e-6)
    # the R_d2 branch 50 + (15 + 47j) + 2 ohm into |Z_o|^2 = 5800
    assert terms["rd2"] == pytest.approx(67 / 6698 * 5800 / 397.62, rel=1e-6)
    assert terms["input_coil"] == pytest.approx(0.048)
    # M3 7 mS, its source 1.5 * 3 mS and R_3 500 ohm, 40 ohm to the output
    assert terms["boost"] == pytest.approx(13.5e-3 * 1600 / 397.62, rel=1e-5)
    # 2 mS of replica noise at ib (100 ohm) and R_b2B between ib and M2B's gate (120 ohm)
    assert terms["m2b_bias"] == pytest.approx((2e-3 * 100**2 + 120**2 / 550) / 397.62, rel=1e-5)
    # e = 1 - 10m * 3 / 64m; M1's term is rho^2 (g/a)_1 g_m1 R_S
    assert fit.cancellation_error_at(1) == pytest.approx(0.53125)
    assert fit.residual_at(1) == pytest.approx(0.361702, rel=1e-5)
    assert terms["m1"] == pytest.approx(0.361702**2 * 5e-3 * 50, rel=1e-5)


def test_chain_noise_factor_of_a_known_run():
    model = model_of()
    # S_in 2e-18 and 4e-18 V^2/Hz against 2.82^2 * 4 k T0 * 50
    assert model.noise_terms(0)["vva"] == pytest.approx(2e-18 / (2.82**2 * lna.SOURCE_NOISE), rel=1e-9)
    assert model.noise_terms(1)["vva"] == pytest.approx(2 * model.noise_terms(0)["vva"], rel=1e-9)
    # a quarter of the VVA's output noise comes through vb
    assert model.vb_term(0) == pytest.approx(0.25 * model.noise_terms(0)["vva"], rel=1e-9)
    assert model.noise_factor(0) == pytest.approx(1 + sum(model.noise_terms(0).values()), rel=1e-12)
    assert model.noise_factor(0) == pytest.approx(2.646717, rel=1e-5)


@pytest.mark.parametrize("word", ["supply_output", "reverse", "x_impedance", "drain_reverse",
                                  "gate_transimpedance", "coil_d1", "xsws", "rb2b", "coil_in"])
def test_lna_fit_without_an_input_fails(word):
    with pytest.raises(ModelError, match=word):
        fit_lna(run_without("model_lna.log", word), 290)


@pytest.mark.parametrize("word", ["input", "vb", "vb_gain", "supply"])
def test_vva_fit_without_an_input_fails(word):
    with pytest.raises(ModelError, match=word):
        fit_vva(run_without("model_vva.log", word), SETTINGS, np.array([4e8, 1e9]))


def test_vva_fit_refuses_a_noise_that_is_not_positive():
    text = (CASES / "model_vva.log").read_text().replace("model noise 0.500 input 4e-18", "model noise 0.500 input 0")
    with pytest.raises(ModelError, match="input noise"):
        fit_vva(BlockRun(text), SETTINGS, np.array([4e8, 1e9]))


WHOLE = {"onoise_spectrum": 6e-9, "inoise_spectrum": 9e-10,
         "onoise_n.xdut.xlna.xcore.x1.nsg13_lv_nmos_idid": 3e-9,
         "onoise_n.xdut.xlna.xcore.x2.nsg13_lv_nmos_idid": 1e-9}


def test_whole_circuit_noise_of_a_known_run():
    four_k_t0_rs = 4 * lna.BOLTZMANN * lna.T0 * 50
    f, term, residual = whole_circuit_noise(WHOLE, ["onoise_n.xdut.xlna.xcore.x1.nsg13_lv_nmos_idid"], 1.0, 20e-3, 0)
    # F - 1 = (0.9 nV)^2 / 4 k T0 50 = 1.0114; M1's share (3 / 6)^2 = 0.25
    assert f - 1 == pytest.approx(81e-20 / four_k_t0_rs, rel=1e-9)
    assert f - 1 == pytest.approx(1.0114, rel=1e-3)
    assert term == pytest.approx(0.25 * (f - 1), rel=1e-9)
    assert residual == pytest.approx(math.sqrt(term / (1.0 * 20e-3 * 50)), rel=1e-9)
    # two instances add as powers: (9 + 1) / 36
    _, both, _ = whole_circuit_noise(WHOLE, ["onoise_n.xdut.xlna.xcore.x1.nsg13_lv_nmos_idid",
                                             "onoise_n.xdut.xlna.xcore.x2.nsg13_lv_nmos_idid"], 1.0, 20e-3, 0)
    assert both == pytest.approx(10 / 36 * (f - 1), rel=1e-9)


def test_whole_circuit_noise_restores_the_correlated_drain_noise():
    name = ["onoise_n.xdut.xlna.xcore.x1.nsg13_lv_nmos_idid"]
    _, plain, _ = whole_circuit_noise(WHOLE, name, 1.0, 20e-3, 0)
    # c = 0.5 leaves three quarters of the drain noise in its own vector
    _, term, _ = whole_circuit_noise(WHOLE, name, 1.0, 20e-3, 0.5)
    assert term == pytest.approx(plain * 4 / 3, rel=1e-9)
    assert whole_circuit_noise(WHOLE, name, 1.0, 20e-3, -0.5)[1] == pytest.approx(term, rel=1e-9)
    for correlation in (1.0, float("nan")):
        with pytest.raises(ModelError, match="correlation"):
            whole_circuit_noise(WHOLE, name, 1.0, 20e-3, correlation)


def test_whole_circuit_noise_without_its_vectors_fails():
    name = "onoise_n.xdut.xlna.xcore.x1.nsg13_lv_nmos_idid"
    with pytest.raises(ModelError, match="x9"):
        whole_circuit_noise(WHOLE, ["onoise_n.xdut.xlna.xcore.x9.nsg13_lv_nmos_idid"], 1.0, 20e-3, 0)
    with pytest.raises(ModelError, match="inoise_spectrum"):
        whole_circuit_noise({k: v for k, v in WHOLE.items() if k != "inoise_spectrum"}, [name], 1.0, 20e-3, 0)
    with pytest.raises(ModelError, match="no drain-noise"):
        whole_circuit_noise(WHOLE, [], 1.0, 20e-3, 0)
    with pytest.raises(ModelError, match="not positive"):
        whole_circuit_noise(dict(WHOLE, onoise_spectrum=0.0), [name], 1.0, 20e-3, 0)
    with pytest.raises(ModelError):
        whole_circuit_noise(WHOLE, [name], 0.0, 20e-3, 0)


def test_chain_gain_of_a_known_run():
    model = model_of()
    # balun A 24 mS, balun B 0.24 mS then 12 mS, drive 0.7, load 85 ohm
    assert model.vva.y_load[1] == pytest.approx(1 / 85, rel=1e-5)
    assert model.vva.gain(1, 1) == pytest.approx(0.7 * 85 * 12e-3, rel=1e-5)
    assert model.gain(1, 1) == pytest.approx(-5.64 * 0.714, rel=1e-5)
    assert model.gain_db(1e9)[1] == pytest.approx(20 * math.log10(5.64 * 0.714), abs=1e-4)


def test_parameters_survive_the_json_file(tmp_path):
    model = model_of()
    model.save(tmp_path / "model.json")
    again = Model.load(tmp_path / "model.json")
    assert again.gain_db(1e9) == pytest.approx(model.gain_db(1e9))
    assert again.lna.noise_factor == pytest.approx(model.lna.noise_factor)
    assert again.noise_factor(0) == pytest.approx(model.noise_factor(0))
    assert again.vb_term(0) == pytest.approx(model.vb_term(0))


def test_a_parameter_file_without_a_parameter_fails(tmp_path):
    data = model_of().to_dict()
    del data["lna"]["supply_input"]
    with pytest.raises(ModelError, match="supply_input"):
        Model.from_dict(data)
    data = model_of().to_dict()
    data["vva"]["supply"] = [1, 2]
    with pytest.raises(ModelError, match="complex"):
        Model.from_dict(data)


def test_garbled_operating_point_line_fails():
    with pytest.raises(ModelError, match="operating-point"):
        run_of("model_lna_garbled.log")


def test_non_finite_operating_point_fails():
    with pytest.raises(ModelError, match="non-finite"):
        run_of("model_vva_garbled.log")


def test_missing_vector_fails():
    with pytest.raises(ModelError, match="output_impedance"):
        fit_lna(run_of("model_lna_missing.log"), 290)


def test_missing_setting_fails():
    with pytest.raises(ModelError, match="0.600"):
        fit_vva(run_of("model_vva.log"), SETTINGS + [("0.600", 0.6)], np.array([4e8, 1e9]))


def test_half_a_complex_response_fails():
    with pytest.raises(ModelError, match="imaginary"):
        BlockRun("model freq 1E+09\nmodel ac lna open re -5\n")


def test_unknown_model_line_fails():
    with pytest.raises(ModelError, match="unparsed"):
        BlockRun("model gain 5\n")


# the VVA block's drive

def element_values(lines):
    return {line.split()[0]: float(line.split()[3]) for line in lines.splitlines()}


def test_drive_impedance_is_exact_at_its_frequency():
    source_impedance = bench().source_impedance
    # 73 + 35j ohm: 6554 / 73 ohm in parallel with 6554 / (35 omega) henry
    values = element_values(source_impedance(73 + 35j, 1e9))
    assert values == pytest.approx({"rdrive": 89.7808, "ldrive": 2.98030e-8}, rel=1e-5)
    omega = 2 * math.pi * 1e9
    impedance = 1 / (1 / values["rdrive"] + 1 / (1j * omega * values["ldrive"]))
    assert impedance == pytest.approx(73 + 35j, rel=1e-5)
    # a capacitive output gets a capacitor, 35 / 6554 S at 1 GHz
    assert element_values(source_impedance(73 - 35j, 1e9)) == pytest.approx(
        {"rdrive": 89.7808, "cdrive": 8.49930e-13}, rel=1e-5)
    assert "noisy=0" in source_impedance(73 + 35j, 1e9)


def test_drive_impedance_without_a_resistive_part_fails():
    with pytest.raises(ModelError):
        bench().source_impedance(-5 + 35j, 1e9)


# worst difference

@pytest.mark.parametrize("model_db, transistor_db, index", [
    ([20.0, 15.0, 10.0], [20.1, 15.0, 10.8], 2),
    ([10.0, 15.0, 20.0], [10.8, 15.0, 20.1], 0),
    ([20.0, 15.0, 10.8], [20.1, 15.0, 10.0], 2),
])
def test_worst_difference_in_either_order(model_db, transistor_db, index):
    error, where = worst_difference(model_db, transistor_db)
    assert error == pytest.approx(0.8)
    assert where == index


def test_gain_error_stops_at_the_limit_and_interpolates_it():
    vctrl = [0.0, 0.1, 0.2, 0.3]
    model_db = [20.0, 19.0, 10.0, 0.0]
    transistor_db = [20.0, 19.5, 11.0, 5.0]
    # at 0.15 V: 14.5 against 15.25; past it the larger differences do not count
    error, where = gain_error(vctrl, model_db, transistor_db, 0.15)
    assert error == pytest.approx(0.75)
    assert where == pytest.approx(0.15)
    error, where = gain_error(vctrl, model_db, transistor_db, 0.2)
    assert error == pytest.approx(1.0)


def test_gain_error_refuses_a_limit_outside_the_sweep():
    with pytest.raises(ModelError):
        gain_error([0.0, 0.1], [20.0, 19.0], [20.0, 19.0], 0.3)


def test_unequal_sweeps_fail():
    with pytest.raises(ModelError):
        worst_difference([1.0, 2.0], [1.0])


# records

def test_records_list_every_corner_without_a_run(tmp_path):
    output = tmp_path / "records.rst"
    assert records.write(tmp_path, output, "make model-records") == 1
    text = output.read_text()
    assert "make model-records" in text
    for corner in records.CORNERS:
        assert f"- {corner}: " in text


def test_records_refuse_a_garbled_parameter_file(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text('{"corner": "tt", "lna": {"gm1": "x"}}')
    output = tmp_path / "records.rst"
    assert records.write(tmp_path, output, "") == 1
    assert "- tt: unreadable model parameters" in output.read_text()


def test_records_table():
    text = records.table(["corner", "NF (dB)"], [["tt", "2.38"], ["ss_cold", "12.40"]])
    assert text.splitlines() == ["=======  =======", "corner   NF (dB)", "=======  =======",
                                 "tt          2.38", "ss_cold    12.40", "=======  ======="]


def test_steering_share_is_balun_b_part():
    assert vva.steering_share(7.5e-3, 2.5e-3) == pytest.approx(0.25)
    # swapped, balun A's part would read 0.75
    assert vva.steering_share(2.5e-3, 7.5e-3) == pytest.approx(0.75)


@pytest.mark.parametrize("tails", [(0.0, 0.0), (-1e-3, 2e-3), (float("nan"), 1e-3)])
def test_steering_share_refuses_no_or_negative_current(tails):
    with pytest.raises(ValueError):
        vva.steering_share(*tails)


def test_share_null_interpolates_the_crossing():
    vctrl = [0.0, 0.5, 0.6, 0.7]
    assert vva.share_null(vctrl, [0.0, 0.4, 0.6, 0.52]) == pytest.approx(0.55)


def test_share_null_refuses_a_share_below_half():
    with pytest.raises(ValueError):
        vva.share_null([0.0, 0.5, 1.0], [0.0, 0.3, 0.45])
