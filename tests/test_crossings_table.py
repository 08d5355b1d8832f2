import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/crossings_config.toml"


def table(name, benches=("ac",)):
    rows = crossings_table.spec_rows(ROOT, CONFIG)
    values = crossings_table.read_values(CASES / name)
    return crossings_table.render(values, rows, crossings_table.crossing_rows(rows, benches))


def lines_of(text, name):
    return text.split(f"   * - {name}\n")[1].split("   * -")[0].splitlines()


def test_rows_come_from_the_whole_include_chain_for_the_benches_run():
    rows = crossings_table.spec_rows(ROOT, CONFIG)
    assert [row["name"] for row in rows] == ["max_gain", "s11", "gain_range_mismatch", "supply_power",
                                             "headroom_low_supply_hot"]
    # the mismatch row needs samples, which the crossing run leaves out
    expected = crossings_table.crossing_rows(rows, ["ac", "op"])
    assert [row["name"] for row in expected] == ["max_gain", "s11", "headroom_low_supply_hot"]


def test_a_configuration_that_includes_itself_fails():
    with pytest.raises(crossings_table.TableError, match="includes itself"):
        crossings_table.spec_rows(ROOT, "tests/cases/crossings_config_loop.toml")


def test_misses_are_bold_on_either_bound():
    text, missing = table("crossings_values.csv")
    assert missing == []
    # max_gain has a lower bound of 12 dB, s11 an upper bound of -7 dB
    assert "**11.5**" in text and "- 14.2\n" in text
    assert "**-6.5**" in text and "- -9\n" in text


def test_each_row_has_one_figure_per_crossing_in_order():
    text, _ = table("crossings_values.csv")
    assert lines_of(text, "max_gain")[1:] == ["     - 14.2", "     - **11.5**", "     - 13", "     - 15"]


def test_a_row_missing_at_some_crossings_is_listed_and_reported():
    text, missing = table("crossings_values_short.csv")
    assert missing == [("max_gain", "ff_wcs")] + [("s11", corner) for corner in crossings_table.CORNERS]
    assert lines_of(text, "max_gain")[1:] == ["     - 14.2", "     - **11.5**", "     - 13", "     - no value"]
    assert lines_of(text, "s11") == ["     - <= -7 dB"] + ["     - no value"] * 4


@pytest.mark.parametrize("name", ["crossings_values_garbled.csv", "crossings_values_absent.csv"])
def test_a_bad_values_file_fails(name):
    with pytest.raises((crossings_table.TableError, OSError)):
        table(name)


def test_a_row_with_its_own_supply_is_listed_apart_with_its_conditions():
    text, missing = table("crossings_values_whole.csv", ("ac", "op"))
    assert missing == []
    main, pinned = text.split("Rows that set their own supply")
    assert "headroom_low_supply_hot" not in main
    assert "     - ff_low_hot vdd=1.08 vddd=1.08\n     - >= 50 mV\n     - 88.2\n" in pinned
    assert "     - ss_bcs vdd=1.08 vddd=1.08\n     - >= 50 mV\n     - 56.1\n" in pinned


def test_a_pinned_row_missing_at_a_crossing_is_listed_and_reported():
    text, missing = table("crossings_values_pinned.csv", ("ac", "op"))
    assert missing == [("headroom_low_supply_hot", "ff_high_cold"), ("headroom_low_supply_hot", "ff_wcs")]
    assert "     - ff_low_hot vdd=1.08 vddd=1.08\n     - >= 50 mV\n     - **40.5**\n" in text
    assert "   * - headroom_low_supply_hot\n     - ff_wcs\n     - >= 50 mV\n     - no value\n" in text


def test_the_script_writes_the_table_and_fails_when_a_row_is_missing(capsys):
    arguments = [str(CASES / "crossings_values_pinned.csv"), CONFIG, "ac", "op"]
    assert crossings_table.main(arguments) == 1
    captured = capsys.readouterr()
    assert "- no value" in captured.out
    assert "headroom_low_supply_hot at ff_high_cold" in captured.err


def make_crossings(tmp_path, values, status):
    # The target runs in a copy of the project, so that it cannot touch the real build or doc folder.
    project = tmp_path / "project"
    for folder in ("benches", "rtl", "build/rtl", "tests/cases"):
        shutil.copytree(ROOT / folder, project / folder)
    shutil.copy2(ROOT / "Makefile", project)
    env = dict(os.environ, FAKE_STATUS=str(status))
    if values:
        env["FAKE_VALUES"] = str(CASES / values)
    return subprocess.run(["make", "-s", "--no-print-directory", "crossings", "SIGNOFF=bash tests/cases/fake_signoff.sh",
                           f"CROSSINGS_CONFIG={CONFIG}", "CROSSING_BENCHES=ac op", f"CROSSINGS_OUT={tmp_path / 'run'}",
                           f"CROSSINGS_DOC={tmp_path / 'crossings.rst'}"],
                          cwd=project, env=env, capture_output=True, text=True, timeout=120, check=False)


def test_the_target_passes_when_the_run_does_and_every_row_has_its_values(tmp_path):
    result = make_crossings(tmp_path, "crossings_values_whole.csv", 0)
    assert result.returncode == 0, result.stderr
    assert "- no value" not in (tmp_path / "crossings.rst").read_text()


@pytest.mark.parametrize("values, status", [("crossings_values_whole.csv", 1),
                                            ("crossings_values_pinned.csv", 0),
                                            ("crossings_values_short.csv", 0)])
def test_the_target_fails_but_writes_the_table_when_the_run_or_a_row_fails(tmp_path, values, status):
    result = make_crossings(tmp_path, values, status)
    assert result.returncode != 0
    assert (tmp_path / "crossings.rst").read_text().startswith("Corner crossings\n")


def test_the_target_fails_without_a_table_when_the_run_left_no_values(tmp_path):
    result = make_crossings(tmp_path, None, 2)
    assert result.returncode != 0
    assert not (tmp_path / "crossings.rst").exists()
    assert not (tmp_path / "crossings.rst.new").exists()
