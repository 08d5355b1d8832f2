import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ["failures", "unknown_outputs"]


def case(name):
    return (CASES / name).read_text()


def run_logic(work, path):
    env = dict(os.environ, SIGNOFF_DIR=str(work), PATH=str(path))
    return subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600, check=False)


def test_each_figure_is_read_past_the_misses():
    assert logic.figures(case("logic_bench.log"), ["failures"]) == {"failures": 3}
    assert logic.figures(case("logic_reset.log"), ["unknown_outputs"]) == {"unknown_outputs": 2}


@pytest.mark.parametrize("first, second", [("logic_bench.log", "logic_reset.log"),
                                           ("logic_reset.log", "logic_bench.log")])
def test_both_figures_are_read_in_either_order(first, second):
    assert logic.figures(case(first) + case(second), NAMES) == {"failures": 3, "unknown_outputs": 2}


def test_a_run_cut_short_has_no_figure_and_fails():
    with pytest.raises(logic.LogicError, match="no failures line"):
        logic.figures(case("logic_timeout.log"), ["failures"])


def test_a_missing_second_figure_fails():
    with pytest.raises(logic.LogicError, match="no unknown_outputs line"):
        logic.figures(case("logic_bench.log"), NAMES)


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = 1.5", "failures =",
                                  "failures: 3", "failures=3", "failures = nan"])
def test_a_garbled_figure_fails(line):
    text = case("logic_timeout.log") + line + "\n"
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.figures(text, ["failures"])


def test_a_repeated_figure_fails():
    with pytest.raises(logic.LogicError, match="2 failures lines"):
        logic.figures(case("logic_bench.log") + "failures = 0\n", ["failures"])


def test_missing_tools_fail_without_figures(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_logic(tmp_path / "run", path=empty)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""

