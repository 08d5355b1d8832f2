import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TONE = 402e6


def tone_burst(amplitude_before, amplitude_after, switch_s, stop_s=400e-9, step=20e-12):
    time = np.arange(0.0, stop_s, step)
    amplitude = np.where(time < switch_s, amplitude_before, amplitude_after)
    return time, amplitude * np.sin(2 * math.pi * TONE * time + 0.3)


# envelope and gain

def test_envelope_reads_the_tone_amplitude():
    time, value = tone_burst(0.25, 0.25, 0.0)
    grid, amplitude = measure.envelope(time, value, TONE)
    assert measure.final_amplitude(grid, amplitude, 50e-9) == pytest.approx(0.25, rel=2e-3)


def test_envelope_ignores_a_dc_offset():
    time, value = tone_burst(0.1, 0.1, 0.0)
    grid, amplitude = measure.envelope(time, value + 0.7, TONE)
    assert measure.final_amplitude(grid, amplitude, 50e-9) == pytest.approx(0.1, rel=2e-3)


def test_gain_of_a_known_ratio():
    assert measure.gain_db(2.0, 0.5) == pytest.approx(12.0412, abs=1e-3)
    assert measure.gain_db(0.5, 2.0) == pytest.approx(-12.0412, abs=1e-3)


def test_gain_refuses_a_zero_amplitude():
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0.0, 1.0)


# wake

def test_settle_time_of_a_step_in_amplitude():
    time, value = tone_burst(0.01, 0.2, 150e-9)
    grid, amplitude = measure.envelope(time, value, TONE)
    final = measure.final_amplitude(grid, amplitude, 50e-9)
    settle = measure.settle_time(grid, amplitude, 50e-9, final)
    # the sliding window reaches within 1 dB once 89 % of it lies after the step
    assert settle == pytest.approx(100e-9 + 0.89 / TONE, abs=0.2e-9)


def test_settle_time_sees_a_late_excursion():
    time, value = tone_burst(0.01, 0.2, 150e-9)
    dip = (time > 300e-9) & (time < 310e-9)
    value = np.where(dip, 0.5 * value, value)
    grid, amplitude = measure.envelope(time, value, TONE)
    settle = measure.settle_time(grid, amplitude, 50e-9, 0.2)
    assert settle > 250e-9


def test_tone_wake_of_a_known_burst():
    time, source = tone_burst(2e-3, 2e-3, 0.0, stop_s=600e-9)
    _, output = tone_burst(0.0, 40e-3, 250e-9, stop_s=600e-9)
    wake, gain, final = measure.tone_wake(time, source, output, TONE, 100e-9, 100e-9)
    # the output reaches its 40 mV at 250 ns, one envelope window later than that at most
    assert 150e-9 <= wake <= 150e-9 + 1 / TONE
    assert gain == pytest.approx(20 * math.log10(20), abs=0.01)
    assert final == pytest.approx(40e-3, rel=1e-3)
    # source and output swapped: a loss, and the source settled from the start
    wake, gain, _ = measure.tone_wake(time, output, source, TONE, 100e-9, 100e-9)
    assert gain == pytest.approx(-20 * math.log10(20), abs=0.01)
    assert wake < 1 / TONE


def test_tone_wake_refuses_a_silent_output():
    time, source = tone_burst(2e-3, 2e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tone_wake(time, source, np.zeros_like(time), TONE, 100e-9, 100e-9)


def test_settle_time_refuses_a_record_that_never_settles():
    time, value = tone_burst(0.01, 0.2, 399e-9)
    grid, amplitude = measure.envelope(time, value, TONE)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(grid, amplitude, 50e-9, 0.2)


def test_settle_time_refuses_an_edge_outside_the_record():
    time, value = tone_burst(0.2, 0.2, 0.0)
    grid, amplitude = measure.envelope(time, value, TONE)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(grid, amplitude, 1e-6, 0.2)


# edges

def ramp(rising):
    time = np.linspace(0.0, 10e-9, 101)
    value = np.clip((time - 4e-9) / 2e-9, 0.0, 1.0) * 1.2
    return time, (value if rising else 1.2 - value)


def test_rising_edge_at_half_swing():
    time, value = ramp(True)
    assert measure.edge_time(time, value, 0.6) == pytest.approx(5e-9, abs=1e-12)


def test_falling_edge_is_not_taken_for_a_rising_one():
    time, value = ramp(False)
    assert measure.edge_time(time, value, 0.6, rising=False) == pytest.approx(5e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_time(time, value, 0.6, rising=True)


# worst of a set

def test_worst_takes_the_larger_in_either_order():
    assert measure.worst([120.0, 340.0]) == 340.0
    assert measure.worst([340.0, 120.0]) == 340.0


def test_worst_refuses_a_missing_value():
    with pytest.raises(measure.MeasureError):
        measure.worst([120.0, None])
    with pytest.raises(measure.MeasureError):
        measure.worst([120.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# IIP3

def test_iip3_of_a_known_two_tone_point():
    # 10 dB of gain, IM3 60 dB below the fundamentals at -40 dBm in: IIP3 = -10 dBm
    assert measure.iip3_dbm(-30.0, -90.0, -40.0) == pytest.approx(-10.0)


def test_iip3_refuses_im3_above_the_fundamental():
    with pytest.raises(measure.MeasureError):
        measure.iip3_dbm(-90.0, -30.0, -40.0)


# wrdata files

def test_wrdata_reads_a_good_file():
    data = measure.read_wrdata(CASES / "wrdata_good.txt", 2)
    assert data.shape == (4, 3)
    assert data[2, 2] == pytest.approx(0.75)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_backwards.txt",
                                  "wrdata_empty.txt", "wrdata_missing.txt"])
def test_wrdata_refuses_a_bad_file(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, 2)


# two tones

def two_tone_record(low_product, high_product, first=0.1, second=0.1):
    time = np.arange(0.0, 220e-9, 2e-12)
    f1, f2 = 1.00e9, 1.01e9
    value = (first * np.sin(2 * math.pi * f1 * time) + second * np.sin(2 * math.pi * f2 * time + 1.0)
             + low_product * np.sin(2 * math.pi * (2 * f1 - f2) * time + 0.4)
             + high_product * np.sin(2 * math.pi * (2 * f2 - f1) * time + 2.0) + 0.6)
    return time, value


def test_tone_amplitude_of_each_tone():
    time, value = two_tone_record(1e-3, 2e-3, first=0.1, second=0.05)
    assert measure.tone_amplitude(time, value, 1.00e9, 120e-9, 100e-9) == pytest.approx(0.1, rel=1e-3)
    assert measure.tone_amplitude(time, value, 1.01e9, 120e-9, 100e-9) == pytest.approx(0.05, rel=1e-3)
    assert measure.tone_amplitude(time, value, 0.99e9, 120e-9, 100e-9) == pytest.approx(1e-3, rel=1e-2)


def test_two_tone_reads_the_worse_product_in_either_order():
    for low, high in ((1e-3, 3e-3), (3e-3, 1e-3)):
        time, value = two_tone_record(low, high)
        result = measure.two_tone(time, value, (1.00e9, 1.01e9), 120e-9, 100e-9)
        assert result["im3_db"] - result["fundamental_db"] == pytest.approx(20 * math.log10(0.03), abs=0.05)


def test_two_tone_reads_the_weaker_fundamental_in_either_order():
    for first, second in ((0.1, 0.05), (0.05, 0.1)):
        time, value = two_tone_record(1e-3, 1e-3, first, second)
        result = measure.two_tone(time, value, (1.00e9, 1.01e9), 120e-9, 100e-9)
        assert result["fundamental_db"] == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_iip3_from_a_record_with_products_40_db_down():
    time, value = two_tone_record(1e-3, 1e-3)
    result = measure.two_tone(time, value, (1.00e9, 1.01e9), 120e-9, 100e-9)
    assert measure.iip3_dbm(result["fundamental_db"], result["im3_db"], -30.0) == pytest.approx(-10.0, abs=0.05)


def test_available_power_of_a_20_mv_source():
    assert measure.available_dbm(20e-3) == pytest.approx(-30.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.available_dbm(0.0)


def test_two_tone_refuses_a_window_past_the_record():
    time, value = two_tone_record(1e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.two_tone(time, value, (1.00e9, 1.01e9), 150e-9, 100e-9)


# control setting for a given loss

def test_setting_for_a_loss_between_two_points():
    points = [(0.0, 15.0), (0.1, 10.0), (0.2, -10.0), (0.3, -20.0)]
    vctrl, top = measure.setting_for_loss(points, 30.0)
    assert top == 15.0
    assert vctrl == pytest.approx(0.25)


def test_setting_takes_the_first_crossing_of_a_gain_that_rises_again():
    points = [(0.0, 15.0), (0.5, -20.0), (0.6, -40.0), (0.7, -10.0), (0.8, -30.0)]
    vctrl, _ = measure.setting_for_loss(points, 30.0)
    assert vctrl == pytest.approx(0.0 + 0.5 * 30.0 / 35.0)


def test_setting_refuses_a_gain_that_never_falls_far_enough():
    with pytest.raises(measure.MeasureError):
        measure.setting_for_loss([(0.0, 15.0), (0.5, 0.0)], 30.0)


def test_sweep_points_read_from_a_log():
    text = (CASES / "chain_search.log").read_text()
    assert measure.sweep_points(text) == [(0.0, 15.7), (0.02, 15.6), (0.04, 15.2)]


def test_sweep_points_refuse_a_garbled_or_short_log():
    with pytest.raises(measure.MeasureError):
        measure.sweep_points("point 0 15.7\npoint 0.02 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.sweep_points("point 0 15.7\n")


# run_ngspice: a divider with a known answer, a deck ngspice rejects, and a node
# whose name holds the word only inside it

DIVIDER = """divider
v1 a 0 dc 1
r1 a {node} 1k
r2 {node} 0 3k
.control
op
print v({node})
.endc
.end
"""


@pytest.mark.parametrize("node", ["mid", "mirror_out"])
def test_run_ngspice_returns_the_printed_answer(tmp_path, node):
    text = measure.run_ngspice(tmp_path, "divider", DIVIDER.format(node=node))
    value = float(text.split(f"v({node}) = ")[1].split()[0])
    assert value == pytest.approx(0.75, rel=1e-6)


def test_run_ngspice_fails_on_a_deck_it_cannot_read(tmp_path):
    broken = DIVIDER.format(node="mid").replace("r2 mid 0 3k", "r2 mid 0 3k 4k 5k junk")
    with pytest.raises(measure.MeasureError):
        measure.run_ngspice(tmp_path, "broken", broken)


def test_run_ngspice_fails_on_a_missing_include(tmp_path):
    deck = DIVIDER.format(node="mid").replace("v1 a 0 dc 1", ".include nothing_here.spice\nv1 a 0 dc 1")
    with pytest.raises(measure.MeasureError):
        measure.run_ngspice(tmp_path, "missing", deck)


# the controller in d_cosim, run from a folder whose path holds capitals, since
# ngspice lowercases the model line

VVP = Path(__file__).resolve().parent.parent / "build/rtl/ctrl.vvp"

WAKING = """controller wakes
vdd vddd 0 dc 1.2
vclk clk 0 pulse(0 1.2 5n 0.2n 0.2n 15.425n 31.25n)
vrst rst_n 0 dc 1.2
ven en 0 pwl(0 0 10n 0 10.2n 1.2)
vsclk sclk 0 dc 0
vsdi sdi 0 dc 0
vcsb csb 0 dc 1.2
{controller}
.control
tran 1n 400n
print v(bias_en)[length(v(bias_en)) - 1]
.endc
.end
"""


def test_controller_raises_bias_en_from_a_folder_with_capitals(tmp_path):
    assert VVP.is_file(), "make rtl builds the controller"
    folder = tmp_path / "Run_A"
    text = measure.run_ngspice(folder, "waking", WAKING.format(controller=measure.controller(1.2)), vvp=VVP)
    value = float(text.split("= ")[-1].split()[0])
    assert value == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("vvp", [None, Path("build/rtl/nothing.vvp")])
def test_controller_deck_without_its_file_fails(tmp_path, vvp):
    with pytest.raises(measure.MeasureError):
        measure.run_ngspice(tmp_path / "Run_B", "waking", WAKING.format(controller=measure.controller(1.2)), vvp=vvp)


# bias_en and precharge in d_cosim: bias_en rises with en, and precharge is high
# from the clk edge that sees the synchronised en until rf_en rises, which also
# shows that the output bridge takes the controller's outputs in port order

PRECHARGE = """controller precharges
vdd vddd 0 dc 1.2
vclk clk 0 pulse(0 1.2 5n 0.2n 0.2n 15.425n 31.25n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n 1.2)
ven en 0 pwl(0 0 30n 0 30.2n 1.2)
vsclk sclk 0 dc 0
vsdi sdi 0 dc 0
vcsb csb 0 dc 1.2
{controller}
.control
tran 0.1n 400n
meas tran bias_rise when v(bias_en)=0.6 rise=1
meas tran precharge_rise when v(precharge)=0.6 rise=1
meas tran precharge_fall when v(precharge)=0.6 fall=1
meas tran rf_rise when v(rf_en)=0.6 rise=1
meas tran det_max max v(det_en)
echo "figures $&bias_rise $&precharge_rise $&precharge_fall $&rf_rise $&det_max"
.endc
.end
"""


def test_controller_raises_bias_en_with_en_and_precharges_until_rf_en(tmp_path):
    assert VVP.is_file(), "make rtl builds the controller"
    text = measure.run_ngspice(tmp_path, "precharge", PRECHARGE.format(controller=measure.controller(1.2)), vvp=VVP)
    lines = [line.split()[1:] for line in text.splitlines() if line.startswith("figures ")]
    assert len(lines) == 1
    bias_rise, precharge_rise, precharge_fall, rf_rise, det_max = (float(value) for value in lines[0])
    # en crosses half the supply at 30.1 ns and the third clk edge after it at 98.85 ns,
    # and every output follows its cause by the same co-simulation lag (1.15 ns here).
    # rf_en comes four cycles after precharge at reset, and the edges are placed on
    # the simulator's steps of at most 0.1 ns.
    lag = bias_rise - 30.1e-9
    assert 0 < lag < 2e-9
    assert precharge_rise == pytest.approx(98.85e-9 + lag, abs=0.1e-9)
    assert rf_rise == pytest.approx(precharge_rise + 4 * 31.25e-9, abs=0.1e-9)
    assert precharge_fall == pytest.approx(rf_rise, abs=0.1e-9)
    assert det_max == pytest.approx(0.0, abs=0.01)


def port_bits(kind):
    """The controller's ports of one direction in port order, vectors MSB first as the bridge nets name them."""
    text = (Path(__file__).resolve().parents[1] / "rtl/ctrl.sv").read_text()
    ports = text[text.index("module ctrl ("):text.index(");")]
    bits = []
    for high, low, name in re.findall(rf"\b{kind}\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", ports):
        if high:
            bits += [f"{name}{index}" for index in range(int(high), int(low) - 1, -1)]
        else:
            bits.append(name)
    return bits


def bridge_vectors(text):
    vectors = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(aadc|actrl|adac) \[([^]]*)\] \[([^]]*)\] \w+", line.strip())
        if match:
            vectors[match.group(1)] = (match.group(2).split(), match.group(3).split())
    return vectors


@pytest.mark.parametrize("text", [measure.CONTROLLER, (Path(__file__).resolve().parents[1] / "benches/powerdown.sp").read_text()],
                         ids=["measure", "powerdown"])
def test_bridges_take_the_ports_in_order(text):
    vectors = bridge_vectors(text)
    assert vectors["aadc"][0] == ["clk", "rst_n", "en", "sclk", "sdi", "csb"] == port_bits("input")
    assert vectors["aadc"][1] == vectors["actrl"][0]
    assert vectors["actrl"][1] == vectors["adac"][0]
    assert vectors["adac"][1] == port_bits("output")
    assert vectors["adac"][1][3] == "precharge" and vectors["adac"][0][3] == "d_pre"


# readouts on the simulator's points and the serial frame

def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(5e-12, 40e-12, int(stop / 20e-12))
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_sine_amplitude_on_uneven_steps():
    time = uneven_time(60e-9)
    value = 0.6 + 0.0123 * np.sin(2 * math.pi * 1e9 * time + 0.4)
    assert measure.sine_amplitude(time, value, 1e9, 20e-9, 40e-9) == pytest.approx(0.0123, rel=1e-6)


def test_window_mean_of_a_ramp():
    time = uneven_time(60e-9)
    value = 0.7 + 1e3 * time
    assert measure.window_mean(time, value, 20e-9, 40e-9) == pytest.approx(0.7 + 30e-6, abs=1e-12)


def test_readouts_refuse_a_window_outside_the_record():
    time = uneven_time(60e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, np.zeros_like(time), 50e-9, 70e-9)
    with pytest.raises(measure.MeasureError):
        measure.sine_amplitude(time, np.zeros_like(time), 1e9, 50e-9, 70e-9)


def test_largest_step_counts_only_steps_inside_the_window():
    time = np.array([0.0, 1.0, 3.0, 3.5, 7.0, 7.2]) * 1e-9
    assert measure.largest_step(time, 0.5e-9, 5e-9) == pytest.approx(2e-9)
    assert measure.largest_step(time, 0.0, 7.2e-9) == pytest.approx(3.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(time, 4e-9, 6e-9)


def test_sine_amplitude_refuses_a_coarse_record():
    time = np.arange(0.0, 60e-9, 200e-12)
    with pytest.raises(measure.MeasureError):
        measure.sine_amplitude(time, np.sin(2 * math.pi * 1e9 * time), 1e9, 20e-9, 40e-9)


def sampled_frame(value):
    """The register bits as the controller samples them, sdi at each rising sclk edge."""
    sclk, sdi, csb = (np.array(text.split(), dtype=float).reshape(-1, 2) for text in measure.serial_frame(value, 1.2, 51.875e-9, 62.5e-9, 0.2e-9))
    rising = [t for (t0, v0), (t, v) in zip(sclk, sclk[1:]) if v0 < 0.6 <= v]
    bits = [np.interp(t, sdi[:, 0], sdi[:, 1]) > 0.6 for t in rising]
    csb_low = np.interp(rising, csb[:, 0], csb[:, 1]) < 0.6
    assert len(rising) == 8 and all(csb_low)
    return sum(int(bit) << (7 - i) for i, bit in enumerate(bits))


@pytest.mark.parametrize("value", [0b0101_1000, 0b0000_0001, 0b1000_0000])
def test_serial_frame_sends_msb_first(value):
    assert sampled_frame(value) == value


def step_under_tone(step_at, step_v, tone_v=0.01, frequency=402e6, end=400e-9, decay=None):
    """A 402 MHz tone on a DC level that steps by step_v at step_at and decays back with decay."""
    time = np.linspace(0.0, end, 40001)
    level = np.where(time >= step_at, step_v, 0.0)
    if decay:
        level = level * np.exp(-np.clip(time - step_at, 0.0, None) / decay)
    return time, level + tone_v * np.sin(2 * np.pi * frequency * time)


def test_dc_excursion_of_a_decaying_step():
    time, value = step_under_tone(100e-9, -0.05, decay=20e-9)
    excursion = measure.dc_excursion(time, value, 402e6, 90e-9, 400e-9, 50e-9)
    assert excursion == pytest.approx(-0.05, abs=0.004)


def test_dc_excursion_keeps_the_sign_of_a_rising_step():
    time, value = step_under_tone(100e-9, 0.03, decay=20e-9)
    assert measure.dc_excursion(time, value, 402e6, 90e-9, 400e-9, 50e-9) == pytest.approx(0.03, abs=0.003)


def test_dc_excursion_ignores_the_tone_and_a_settled_offset():
    time, value = step_under_tone(0.0, 0.2, tone_v=0.05)
    assert abs(measure.dc_excursion(time, value, 402e6, 50e-9, 400e-9, 50e-9)) < 1e-3


def test_dc_excursion_starts_at_its_window():
    time, value = step_under_tone(100e-9, -0.05, decay=5e-9)
    assert abs(measure.dc_excursion(time, value, 402e6, 200e-9, 400e-9, 50e-9)) < 1e-3


def test_dc_excursion_refuses_a_window_outside_the_record():
    time, value = step_under_tone(100e-9, -0.05)
    with pytest.raises(measure.MeasureError):
        measure.dc_excursion(time, value, 402e6, 90e-9, 500e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.dc_excursion(time, value, 402e6, 300e-9, 200e-9, 50e-9)
