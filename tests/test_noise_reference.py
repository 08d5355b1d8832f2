"""The 290 K reference of the noise figure, from a lone resistor in ngspice."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        pytest.fail(f"no ihp-sg13g2 ngspice folder under PDK_ROOT ({folder})")
    return folder


def run_deck(folder):
    kit = kit_folder()
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    init = "".join(f"osdi {kit / 'osdi' / name}\n" for name in models)
    init += f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{kit / 'models'}' )\n"
    (folder / ".spiceinit").write_text(init)
    result = subprocess.run(["ngspice", "-b", str(CASES / "noise_reference.sp")], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("noise_reference"))


def test_matched_load_at_290_k_gives_3_db(figures):
    assert figures["nf_ideal_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_kit_resistor_makes_thermal_noise(figures):
    # F = 1 + Rs/RL at 290 K, referred to the source EMF
    expected = 10 * math.log10(1 + 50 / figures["r_rppd"])
    assert figures["nf_rppd_db"] == pytest.approx(expected, abs=0.01)


def test_silent_source_adds_nothing(figures):
    # a noisy source adds its own 4kT x 50 once more: F = 3
    assert figures["nf_noisy_source_db"] == pytest.approx(10 * math.log10(3), abs=0.01)


@pytest.mark.parametrize("root", [None, ""])
def test_an_unset_kit_root_fails(monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_folder()


def test_a_kit_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="no ihp-sg13g2 ngspice folder"):
        kit_folder()
