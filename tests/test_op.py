import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import op  # noqa: E402

CASES = ROOT / "tests" / "cases"


def plan_of(name):
    return {(block, device): paths for block, device, _, paths in op.probes((CASES / name).read_text())}


def test_schematic_devices_are_found_through_the_balun_hierarchy():
    plan = plan_of("op_schematic.spice")
    assert plan[("lna", "xm2b")] == ["xlna.xcore.xm2b"]
    assert plan[("vva", "xba.xm4")] == ["xvva.xcore.xba.xm4"]
    # balun B's outputs are crossed, so its M4 drives outp
    assert plan[("vva", "xbb.xm6")] == ["xvva.xcore.xbb.xm6"]
    assert plan[("buffer", "xtn")] == ["xbuf.xtn"]


def test_extracted_fingers_are_all_found_either_way_round():
    plan = plan_of("op_extracted.spice")
    assert plan[("lna", "xm2b")] == ["xlna.xcore.x2", "xlna.xcore.x3"]
    assert plan[("vva", "xba.xm4")] == ["xvva.xcore.x7", "xvva.xcore.x8"]
    assert plan[("vva", "xbb.xm4")] == ["xvva.xcore.x14", "xvva.xcore.x15"]
    assert plan[("lna", "xmp")] == ["xlna.xcore.x6"]
    # the steering pair's fingers, one of them drawn the other way round
    assert plan[("vva", "xmqa")] == ["xvva.xcore.x22", "xvva.xcore.x23"]


def test_a_device_that_is_not_there_fails():
    with pytest.raises(op.OpError, match="xm2a"):
        op.probes((CASES / "op_missing_device.spice").read_text())


def log_of(lines):
    return "\n".join(f"device {line}" for line in lines) + "\n"


PLAN = [("lna", "xm1", "n", ["a", "b"]), ("vva", "xbb.xm4", "n", ["c"])]
SETTINGS = [(0.0, ("xbb.",)), (1.0, ())]


@pytest.mark.parametrize("first, second", [("0.120", "0.040"), ("0.040", "0.120")])
def test_the_smallest_margin_of_the_fingers_counts_in_either_order(first, second):
    log = log_of([f"0.0 lna xm1 0 0.1 {first} 1e-3", f"0.0 lna xm1 1 0.1 {second} 2e-3",
                  "1.0 lna xm1 0 0.1 0.2 1e-3", "1.0 lna xm1 1 0.1 0.2 2e-3", "1.0 vva xbb.xm4 0 0.05 0.3 5e-3"])
    worst, report = op.margins(log, PLAN, SETTINGS)
    assert worst == pytest.approx({"lna": 40.0, "vva": 300.0})
    # finger currents add up
    assert report[("0.0", "lna", "xm1")][2] == pytest.approx(3e-3)


def test_a_missing_device_line_fails():
    log = log_of(["0.0 lna xm1 0 0.1 0.1 1e-3", "1.0 lna xm1 0 0.1 0.2 1e-3"])
    with pytest.raises(op.OpError):
        op.margins(log, PLAN, SETTINGS)


@pytest.mark.parametrize("figure", ["nan?", "nan"])
def test_a_garbled_figure_fails(figure):
    log = log_of(["0.0 lna xm1 0 0.1 0.1 1e-3", f"0.0 lna xm1 1 0.1 {figure} 1e-3",
                  "1.0 lna xm1 0 0.1 0.2 1e-3", "1.0 lna xm1 1 0.1 0.2 1e-3", "1.0 vva xbb.xm4 0 0.05 0.3 5e-3"])
    with pytest.raises(op.OpError):
        op.margins(log, PLAN, SETTINGS)


STEER_SETTINGS = [(0.0, ()), (0.5, ()), (0.85, ())]


def test_steering_share_from_the_tail_currents():
    log = "tails 0.0 7.6e-3 0.1e-3\ntails 0.5 3.8e-3 3.8e-3\ntails 0.85 3.6e-3 3.9e-3\n"
    shares = op.steering(log, STEER_SETTINGS)
    assert shares[0.0] == pytest.approx(0.1 / 7.7)
    assert shares[0.5] == pytest.approx(0.5)
    # balun B's share, not balun A's
    assert shares[0.85] == pytest.approx(3.9 / 7.5)


@pytest.mark.parametrize("log", ["tails 0.0 7.6e-3 0.1e-3\ntails 0.5 3.8e-3 3.8e-3\n",
                                 "tails 0.0 7.6e-3 0.1e-3\ntails 0.5 nan 3.8e-3\ntails 0.85 3.6e-3 3.9e-3\n",
                                 "tails 0.0 7.6e-3 0.1e-3\ntails 0.5 0 0\ntails 0.85 3.6e-3 3.9e-3\n"])
def test_steering_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(op.OpError):
        op.steering(log, STEER_SETTINGS)
