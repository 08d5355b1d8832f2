import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_shares  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_shares_of_known_contributions():
    result = noise_shares.shares(noise_shares.read_contributions(CASES / "noise_contributions.txt"))
    assert result == pytest.approx({"lna": 0.36, "vva": 0.64})


def test_parts_of_a_device_are_not_counted_twice():
    values = noise_shares.read_contributions(CASES / "noise_contributions.txt")
    totals = noise_shares.device_totals(values)
    assert "onoise_n.xdut.xlna.xm2b.nsg13_lv_nmos" in totals
    assert not any(name.endswith("_rjund") or "thermal" in name for name in totals)


def test_block_of_a_device_path():
    assert noise_shares.block_of("onoise_n.xdut.xvva.xbalun_a.xm4.nsg13_lv_nmos") == "vva"
    assert noise_shares.block_of("onoise_n.xdut.xbuf.xfp.nsg13_lv_nmos") == "buffer"
    assert noise_shares.block_of("onoise_n.xdut.xcdc.c1") == "top"
    assert noise_shares.block_of("onoise_rsrc") == "bench"


@pytest.mark.parametrize("name", ["noise_contributions_garbled.txt", "noise_contributions_no_total.txt",
                                  "noise_contributions_missing.txt"])
def test_a_bad_contributions_file_fails(name):
    with pytest.raises(noise_shares.ShareError):
        noise_shares.read_contributions(CASES / name)


def test_a_device_whose_name_starts_with_another_is_its_own():
    values = noise_shares.read_contributions(CASES / "noise_contributions_r1_r10.txt")
    assert noise_shares.device_totals(values) == ["onoise_r.xdut.xlna.xcore.r1", "onoise_r.xdut.xlna.xcore.r10"]
    # 3 nV and 4 nV of 5 nV in power make the whole of it
    assert noise_shares.shares(values) == pytest.approx({"lna": 1.0})
