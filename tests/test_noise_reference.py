"""The 290 K reference of the noise figure, from a lone resistor in ngspice."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_deck(folder):
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    init = "".join(f"osdi {KIT / 'osdi' / name}\n" for name in models)
    init += f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{KIT / 'models'}' )\n"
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
