import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(name):
    values = crossings_table.read_values(CASES / name)
    return crossings_table.render(values, crossings_table.limits(ROOT))


def test_misses_are_bold_on_either_bound():
    text = table("crossings_values.csv")
    # max_gain has a lower bound of 12 dB, s11 an upper bound of -7 dB
    assert "**11.5**" in text and "- 14.2\n" in text
    assert "**-6.5**" in text and "- -9\n" in text


def test_each_row_has_one_figure_per_crossing_in_order():
    text = table("crossings_values.csv")
    gain = text.split("   * - max_gain\n")[1].split("   * -")[0].splitlines()
    assert gain[1:] == ["     - 14.2", "     - **11.5**", "     - 13", "     - 15"]


@pytest.mark.parametrize("name", ["crossings_values_short.csv", "crossings_values_garbled.csv",
                                  "crossings_values_absent.csv"])
def test_a_bad_values_file_fails(name):
    with pytest.raises((crossings_table.TableError, OSError)):
        table(name)


def test_a_row_with_its_own_supply_is_listed_apart_with_its_conditions():
    text = table("crossings_values_pinned.csv")
    main, pinned = text.split("Rows that set their own supply")
    assert "headroom_low_supply_hot" not in main
    assert "     - ff_low_hot vdd=1.08 vddd=1.08\n     - >= 50 mV\n     - **40.5**\n" in pinned
    assert "     - ss_bcs vdd=1.08 vddd=1.08\n     - >= 50 mV\n     - 61.2\n" in pinned
