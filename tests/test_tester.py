import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import detector  # noqa: E402
import measure  # noqa: E402
from tester import procedure  # noqa: E402
from tester.procedure import Point, ProcedureError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# the readings in tests/cases/tester_readings*.txt: k = 0.25 / V, vout 60 to 4 mV
K = 0.25
POINTS = [Point(0.0, 5e-3, 21.6), Point(0.4, 8e-3, 16.6), Point(0.5, 8e-3, 11.6),
          Point(0.55, 8e-3, 6.6), Point(0.6, 8e-3, 1.6)]
GAINS_DB = [20 * math.log10(12), 20 * math.log10(4), 20 * math.log10(2), 0.0, -20 * math.log10(2)]


def calibration(k=K, amplitudes=(2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 64e-3, 128e-3)):
    return procedure.calibrate(amplitudes, [k * a**2 for a in amplitudes])


def readings_for(points, gains_db, k, zero=0.7340):
    readings = {}
    for number, (point, gain) in enumerate(zip(points, gains_db), start=1):
        amplitude = point.level_v * 10 ** (gain / 20)
        readings[number] = procedure.Reading(point.vctrl_v, point.level_v, zero, zero + k * amplitude**2)
    return readings


# calibration

def test_calibration_recovers_a_square_law():
    fit = procedure.calibrate([5e-3, 10e-3, 20e-3, 40e-3], [0.26 * a**2 for a in (5e-3, 10e-3, 20e-3, 40e-3)])
    assert fit.k_per_v == pytest.approx(0.26, rel=1e-9)
    assert fit.low_v == pytest.approx(0.26 * 25e-6)
    assert fit.high_v == pytest.approx(0.26 * 1.6e-3)
    assert fit.levels == 4


def test_calibration_leaves_out_a_compressed_top():
    amplitudes = [5e-3, 10e-3, 20e-3, 40e-3, 80e-3]
    shifts = [0.26 * a**2 for a in amplitudes]
    shifts[-1] *= 0.9
    fit = procedure.calibrate(amplitudes, shifts)
    assert fit.levels == 4
    assert fit.high_v == pytest.approx(0.26 * 1.6e-3)


def test_calibration_in_any_order_of_levels():
    amplitudes = [40e-3, 5e-3, 20e-3, 10e-3]
    fit = procedure.calibrate(amplitudes, [0.26 * a**2 for a in amplitudes])
    assert fit.low_v == pytest.approx(0.26 * 25e-6)


@pytest.mark.parametrize("shifts", [
    [1e-6, 4e-6, float("nan"), 64e-6],
    [1e-6, 4e-6, "16e-6 uV", 64e-6],
    [1e-6, -4e-6, 16e-6, 64e-6],
    [1e-6, 4e-6, 32e-6, 256e-6],
])
def test_calibration_refuses_bad_levels(shifts):
    with pytest.raises(ProcedureError) as error:
        procedure.calibrate([2e-3, 4e-3, 8e-3, 16e-3], shifts)
    assert error.value.where == "calibration"


def test_calibration_needs_three_levels():
    with pytest.raises(ProcedureError):
        procedure.calibrate([2e-3, 4e-3], [K * 4e-6, K * 16e-6])


# plan

def test_plan_places_points_on_the_nominal_curve():
    curve = [(0.05 * i, 21.0 - 40.0 * 0.05 * i) for i in range(21)]
    points = procedure.plan(curve)
    assert [p.vctrl_v for p in points] == pytest.approx([0.0, 0.125, 0.25, 0.375, 0.5])
    assert [p.nominal_gain_db for p in points] == pytest.approx([21.0, 16.0, 11.0, 6.0, 1.0])
    assert points[0].level_v == pytest.approx(0.06 / 10 ** (21.0 / 20))
    assert all(p.level_v == pytest.approx(8e-3) for p in points[2:])


def test_plan_needs_the_whole_20_db():
    curve = [(0.05 * i, 21.0 - 0.5 * i) for i in range(21)]
    with pytest.raises(ProcedureError):
        procedure.plan(curve)


def test_plan_refuses_a_curve_that_runs_backwards():
    with pytest.raises(ProcedureError):
        procedure.plan([(0.0, 21.0), (0.2, 10.0), (0.1, 0.0), (0.3, -5.0)])


# readings to gain

def test_known_gains_from_the_readings_file():
    gains = procedure.read(POINTS, calibration(), procedure.load_readings(CASES / "tester_readings.txt"))
    assert gains == pytest.approx(GAINS_DB, abs=1e-6)


def test_known_gains_at_another_constant():
    # a factor of 2 in amplitude against power would move these by 3 or 6 dB
    gains_db = [20.3, 15.1, 10.4, 5.2, 0.7]
    gains = procedure.read(POINTS, calibration(k=0.4), readings_for(POINTS, gains_db, 0.4))
    assert gains == pytest.approx(gains_db, abs=1e-6)


def test_zero_and_tone_swapped_stops():
    readings = {number: procedure.Reading(r.vctrl_v, r.level_v, r.tone_v, r.zero_v)
                for number, r in procedure.load_readings(CASES / "tester_readings.txt").items()}
    with pytest.raises(ProcedureError) as error:
        procedure.read(POINTS, calibration(), readings)
    assert "point 1" in str(error.value) and "below" in error.value.reason


def test_garbled_reading_stops_at_its_line():
    with pytest.raises(ProcedureError) as error:
        procedure.load_readings(CASES / "tester_readings_garbled.txt")
    assert "point 3" in error.value.where


def test_short_row_stops():
    with pytest.raises(ProcedureError) as error:
        procedure.load_readings(CASES / "tester_readings_short_row.txt")
    assert error.value.where.endswith(":5")


def test_missing_point_stops():
    readings = procedure.load_readings(CASES / "tester_readings_missing.txt")
    with pytest.raises(ProcedureError) as error:
        procedure.read(POINTS, calibration(), readings)
    assert error.value.where.startswith("point 4") and error.value.reason == "no reading"


def test_missing_file_stops():
    with pytest.raises(ProcedureError):
        procedure.load_readings(CASES / "tester_readings_absent.txt")


def test_shift_below_the_range_stops():
    readings = procedure.load_readings(CASES / "tester_readings_out_of_range.txt")
    with pytest.raises(ProcedureError) as error:
        procedure.read(POINTS, calibration(), readings)
    assert error.value.where.startswith("point 5") and "below" in error.value.reason


def test_shift_above_the_range_stops():
    readings = readings_for(POINTS, [30.0, 16.0, 11.0, 6.0, 1.0], K)
    with pytest.raises(ProcedureError) as error:
        procedure.read(POINTS, calibration(), readings)
    assert error.value.where.startswith("point 1") and "above" in error.value.reason


def test_nan_reading_stops():
    readings = readings_for(POINTS, GAINS_DB, K)
    readings[2] = procedure.Reading(0.4, 8e-3, float("nan"), 0.7341)
    with pytest.raises(ProcedureError) as error:
        procedure.read(POINTS, calibration(), readings)
    assert error.value.where.startswith("point 2")


def test_reading_at_another_vctrl_or_level_stops():
    readings = readings_for(POINTS, GAINS_DB, K)
    readings[3] = procedure.Reading(0.45, 8e-3, 0.7333, 0.733364)
    with pytest.raises(ProcedureError):
        procedure.read(POINTS, calibration(), readings)
    readings = readings_for(POINTS, GAINS_DB, K)
    readings[3] = procedure.Reading(0.5, 4e-3, 0.7333, 0.733364)
    with pytest.raises(ProcedureError):
        procedure.read(POINTS, calibration(), readings)


def test_reading_outside_the_plan_stops():
    readings = readings_for(POINTS, GAINS_DB, K)
    readings[6] = readings[5]
    with pytest.raises(ProcedureError):
        procedure.read(POINTS, calibration(), readings)


# worst point

@pytest.mark.parametrize("derived, reference, index, error", [
    ([10.0, 5.2, 1.0], [10.1, 5.0, 1.7], 2, 0.7),
    ([1.0, 5.2, 10.0], [1.7, 5.0, 10.1], 0, 0.7),
    ([10.0, 4.1, 1.0], [10.1, 5.0, 1.2], 1, 0.9),
    ([10.0, 5.9, 1.0], [10.1, 5.0, 1.2], 1, 0.9),
])
def test_largest_error_in_either_order(derived, reference, index, error):
    worst = procedure.largest_error(derived, reference)
    assert worst[0] == index
    assert worst[1] == pytest.approx(error)


@pytest.mark.parametrize("derived, reference", [([], []), ([1.0, 2.0], [1.0]), ([1.0, float("nan")], [1.0, 2.0])])
def test_largest_error_refuses_bad_lists(derived, reference):
    with pytest.raises(ProcedureError):
        procedure.largest_error(derived, reference)


# bench readouts

def test_register_selects_det_with_det_and_mux_enabled():
    assert detector.REGISTER & 0b111 == 0
    assert detector.REGISTER >> 3 & 1 and detector.REGISTER >> 4 & 1
    assert detector.REGISTER >> 5 & 1 == 0 and detector.REGISTER >> 6 == 0b01


def test_register_check_refuses_a_mux_left_off():
    data = np.zeros((10, 9))
    data[:, 0] = np.arange(10) * 1e-9
    data[:, 3:6] = 1.2
    detector.check_register(data, 1.2, 0.0)
    data[7, 5] = 0.0
    with pytest.raises(measure.MeasureError):
        detector.check_register(data, 1.2, 0.0)


def test_each_record_holds_its_point_after_the_one_before():
    assert detector.record_points(POINTS, 1) == POINTS[:1]
    assert detector.record_points(POINTS, 4) == POINTS[2:4]


def test_record_stimulus_steps_vctrl_and_plays_both_bursts():
    vctrl, level, stop = detector.record_stimulus(POINTS[2:4], 0.5)
    vctrl = np.array(vctrl.split(), dtype=float).reshape(-1, 2)
    level = np.array(level.split(), dtype=float).reshape(-1, 2)
    assert vctrl[0, 1] == pytest.approx(0.5) and vctrl[-1, 1] == pytest.approx(0.55)
    assert vctrl[1, 0] == pytest.approx(detector.point_start(1))
    on = level[level[:, 1] > 0]
    assert on[0, 0] == pytest.approx(detector.zero_window(0)[1] + detector.RAMP_S)
    assert on[-1, 0] == pytest.approx(detector.tone_window(1)[1])
    assert on[:, 1] == pytest.approx(16e-3)
    assert stop == pytest.approx(detector.tone_window(1)[1])
