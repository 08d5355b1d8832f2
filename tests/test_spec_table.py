import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spec_table  # noqa: E402

CASES = ROOT / "tests" / "cases"

ROWS = [
    {"name": "max_gain", "figure": "ac.gain_min_db", "min": 12, "unit": "dB", "about": "lowest gain"},
    {"name": "s11", "figure": "ac.s11_max_db", "max": -7, "unit": "dB", "about": "worst S11"},
    {"name": "supply_power", "figure": "power.power_mw", "max": 24, "unit": "mW", "corners": ["tt"]},
    {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]},
]


def folder(tmp_path, extracted=True):
    for bench in ("ac", "power"):
        for corner in spec_table.CORNERS:
            run = tmp_path / bench / corner
            run.mkdir(parents=True)
            note = "* lna_core, extracted by the project\n" if extracted else "* lna_core\n"
            (run / "cells.spice").write_text(note)
    return tmp_path


def lines_of(text, name):
    return text.split(f"({name})\n")[1].split("   * -")[0].splitlines()


@pytest.mark.parametrize("order", [(11.5, 14.0), (14.0, 11.5)])
def test_a_lower_bound_takes_the_smallest_sample_in_either_order(tmp_path, order):
    values = {("max_gain", "tt sample 1"): order[0], ("max_gain", "tt sample 2"): order[1]}
    text = spec_table.render(values, ROWS[:1], folder(tmp_path), "test")
    assert lines_of(text, "max_gain")[1] == "     - **11.5**"


@pytest.mark.parametrize("order", [(-6.5, -9.0), (-9.0, -6.5)])
def test_an_upper_bound_takes_the_largest_in_either_order(tmp_path, order):
    values = {("s11", "ss_hot sample 1"): order[0], ("s11", "ss_hot sample 2"): order[1]}
    text = spec_table.render(values, ROWS[1:2], folder(tmp_path), "test")
    assert lines_of(text, "s11")[3] == "     - **-6.5**"


def test_each_figure_says_what_was_simulated(tmp_path):
    values = {("max_gain", "tt"): 17.1, ("supply_power", "tt"): 22.9, ("logic_bench", "tt"): 0}
    text = spec_table.render(values, [ROWS[0], ROWS[2], ROWS[3]], folder(tmp_path, extracted=False), "test")
    assert lines_of(text, "max_gain")[-1] == "     - schematic"
    assert lines_of(text, "logic_bench")[-1] == "     - RTL in Icarus"


def test_a_row_not_run_and_a_corner_not_measured_are_written_as_such(tmp_path):
    values = {("max_gain", "tt"): 17.1}
    text = spec_table.render(values, ROWS[:2], folder(tmp_path), "test")
    assert lines_of(text, "max_gain")[1:3] == ["     - 17.1", "     - not measured"]
    assert lines_of(text, "s11")[-1] == "     - not run"


def test_conditions_of_a_pinned_row_are_shown(tmp_path):
    values = {("supply_power", "tt vdd=1.08"): 20.0}
    text = spec_table.render(values, ROWS[2:3], folder(tmp_path), "test")
    assert lines_of(text, "supply_power")[1:3] == ["     - 20 (vdd=1.08)", "     -"]


def test_a_run_folder_without_its_cells_fails(tmp_path):
    with pytest.raises(spec_table.TableError):
        spec_table.render({("max_gain", "tt"): 17.1}, ROWS[:1], tmp_path, "test")


def test_a_row_without_figures_on_the_pending_list_says_so(tmp_path):
    text = spec_table.render({}, ROWS[:1], folder(tmp_path), "test", pending={"max_gain"})
    assert lines_of(text, "max_gain")[1] == "     - open, see pending"


def test_pending_rows_are_read_from_their_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lnvga:spec:gain_range_mismatch   two samples\nlnvga:spec:flow_*  not run\nmodel  not built\n")
    assert spec_table.pending_rows(path) == {"gain_range_mismatch", "flow_*"}


def test_a_pending_key_with_a_wildcard_covers_its_rows(tmp_path):
    text = spec_table.render({}, ROWS[3:4], folder(tmp_path), "test", pending={"logic_*"})
    assert lines_of(text, "logic_bench")[1] == "     - open, see pending"


def test_a_row_with_both_bounds_shows_both_and_misses_on_either_side(tmp_path):
    row = {"name": "noise_cancellation", "figure": "model.cancellation_error", "min": -0.35, "max": 0.25}
    spec = folder(tmp_path)
    for value, expected in ((0.36, "**0.36**"), (-0.4, "**-0.4**"), (-0.22, "-0.22")):
        text = spec_table.render({("noise_cancellation", "tt"): value}, [row], spec, "test")
        lines = lines_of(text, "noise_cancellation")
        assert lines[0] == "     - >= -0.35 and <= 0.25"
        assert lines[1] == f"     - {expected}"


CANCELLATION = {"name": "noise_cancellation", "figure": "model.cancellation_error", "min": -0.35, "max": 0.25}


@pytest.mark.parametrize("pair, expected", [((0.36, -0.22), "**0.36**"),
                                            ((0.3, -0.5), "**-0.5**"),
                                            ((0.1, -0.3), "-0.3"),
                                            ((0.2, -0.2), "0.2")])
def test_a_row_with_both_bounds_takes_the_value_with_the_least_margin_in_either_order(tmp_path, pair, expected):
    spec = folder(tmp_path)
    for first, second in (pair, pair[::-1]):
        values = {("noise_cancellation", "tt sample 1"): first, ("noise_cancellation", "tt sample 2"): second}
        text = spec_table.render(values, [CANCELLATION], spec, "test")
        assert lines_of(text, "noise_cancellation")[1] == f"     - {expected}"


@pytest.mark.parametrize("row, powers, expected", [(ROWS[2], (21.0, 23.5), "23.5 (vdd=1.32)"),
                                                    (dict(ROWS[2], max=None, min=20), (21.0, 23.5), "21 (vdd=1.08)")])
def test_the_worst_value_keeps_its_own_conditions_in_either_order(tmp_path, row, powers, expected):
    spec = folder(tmp_path)
    places = ["tt vdd=1.08", "tt vdd=1.32"]
    for order in (places, places[::-1]):
        values = {("supply_power", where): powers[places.index(where)] for where in order}
        text = spec_table.render(values, [row], spec, "test")
        assert lines_of(text, "supply_power")[1] == f"     - {expected}"


MISMATCH = {"name": "gain_range_mismatch", "figure": "ac.range_db", "min": 30, "samples": 3, "unit": "dB",
            "corners": spec_table.CORNERS}


def sample_table(spec, row=MISMATCH):
    values = spec_table.read_values(spec / "values.csv")
    return lines_of(spec_table.render(values, [row], spec, "test", pending={"gain_range_mismatch"}),
                    "gain_range_mismatch")


def case_copy(tmp_path, name="spec_samples"):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def test_a_mismatch_row_with_voided_samples_shows_the_worst_that_ran():
    # tt: 41.2 and 37.3 ran, the third printed 12 after ngspice aborted; ss_cold: only 28.5 ran
    assert sample_table(CASES / "spec_samples") == [
        "     - >= 30 dB",
        "     - 37.3 (2 of 3 samples ran)",
        "     - **28.5 (1 of 3 samples ran)**",
        "     - open, see pending (0 of 3 samples ran)",
        "     - 49.8",
        "     - extracted",
    ]


def test_the_worst_sample_is_taken_in_either_order(tmp_path):
    spec = case_copy(tmp_path)
    first, second = spec / "ac/tt_sample_1/run.log", spec / "ac/tt_sample_2/run.log"
    texts = first.read_text(), second.read_text()
    first.write_text(texts[1])
    second.write_text(texts[0])
    assert sample_table(spec)[1] == "     - 37.3 (2 of 3 samples ran)"


def test_a_corner_whose_samples_never_started_is_open(tmp_path):
    spec = case_copy(tmp_path)
    for run in (spec / "ac").glob("ss_hot_sample_*"):
        shutil.rmtree(run)
    assert sample_table(spec)[3] == "     - open, see pending"


@pytest.mark.parametrize("removed", ["ac/tt_sample_3", "ac/tt_sample_2/run.log"])
def test_a_missing_sample_run_or_log_fails(tmp_path, removed):
    spec = case_copy(tmp_path)
    path = spec / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(spec_table.TableError):
        sample_table(spec)


@pytest.mark.parametrize("name, message", [("spec_samples_garbled", "unreadable range_db"),
                                           ("spec_samples_all_ran", "every sample")])
def test_a_garbled_figure_or_samples_that_disagree_with_the_values_fail(name, message):
    row = dict(MISMATCH, samples=2, corners=["tt"])
    with pytest.raises(spec_table.TableError, match=message):
        sample_table(CASES / name, row)
