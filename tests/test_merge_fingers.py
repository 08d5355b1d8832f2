import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged(name):
    return merge_fingers.merge((CASES / name).read_text().splitlines())


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_parallel_fingers_become_one_instance_with_their_count():
    lines = merged("extracted_fingers.spice")
    transistors = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(transistors) == 2
    first = params(transistors[0])
    assert first["m"] == "3" and first["w"] == "2u" and first["l"] == "0.13u"


def test_a_finger_the_other_way_round_gives_its_drain_to_the_source():
    first = params([line for line in merged("extracted_fingers.spice") if line.startswith("X0 ")][0])
    # drain areas 0.4, 0.4 (X1's source) and 0.4 pF, source areas 0.8 each
    assert float(first["ad"][:-1]) == pytest.approx(0.4)
    assert float(first["as"][:-1]) == pytest.approx(0.8)
    assert float(first["ps"][:-1]) == pytest.approx(4.0)


def test_other_lines_and_other_devices_are_kept():
    lines = merged("extracted_fingers.spice")
    assert any(line.startswith("X3 d s g vss") for line in lines)
    assert "X4 d s vss rppd l=4u w=0.5u b=0" in lines
    assert "Cw0 d g 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


def test_a_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError):
        merged("extracted_garbled.spice")


def test_a_file_without_a_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main(["merge_fingers.py", str(empty)]) == 1


@pytest.mark.parametrize("name, message", [("extracted_with_m.spice", "m= already"),
                                           ("extracted_unknown_parameter.spice", "sa, which the merge"),
                                           ("extracted_pre_layout.spice", "pre_layout other than 0"),
                                           ("extracted_continued.spice", "continued transistor line")])
def test_a_parameter_the_merge_would_lose_fails(name, message, capsys):
    assert merge_fingers.main(["merge_fingers.py", str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
