import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def deck_nets(text):
    """Nets of the ac deck's start_nets list, in order."""
    nets = []
    for line in text.splitlines():
        match = re.match(r"set start_nets = \((.*)\)\s*$", line)
        if match:
            words = match.group(1).split()
            if nets and words[:1] != ["$start_nets"]:
                raise ValueError(f"start_nets set twice without extending it: {line}")
            nets += [word for word in words if word != "$start_nets"]
    if not nets:
        raise ValueError("no start_nets list")
    return nets


def nodeset_nets(text):
    """Nets of the nodesets, checking that net k takes parameter ns<k>."""
    joined = re.sub(r"\n\+", " ", text)
    nets = []
    for line in joined.splitlines():
        if line.startswith(".nodeset"):
            for net, index in re.findall(r"v\(([^)]+)\)=\{ns(\d+)\}", line):
                if int(index) != len(nets) + 1:
                    raise ValueError(f"{net} takes ns{index}, expected ns{len(nets) + 1}")
                nets.append(net)
    params = re.findall(r"\bns(\d+)=0\b", joined)
    if [int(p) for p in params] != list(range(1, len(nets) + 1)):
        raise ValueError("the .param line does not define ns1 to ns<n> in order")
    return nets


def test_nodesets_follow_the_deck_list():
    deck = (ROOT / "benches/ac.sp").read_text()
    starts = (ROOT / "benches/common/starts.inc").read_text()
    assert nodeset_nets(starts) == deck_nets(deck)


def test_known_lists():
    starts = ".param ns1=0 ns2=0\n.nodeset v(a)={ns1}\n+ v(x.b)={ns2}\n"
    deck = "set start_nets = ( a )\nset start_nets = ( $start_nets x.b )\n"
    assert nodeset_nets(starts) == ["a", "x.b"] == deck_nets(deck)


def test_parameter_out_of_order_fails():
    with pytest.raises(ValueError, match="ns2"):
        nodeset_nets(".param ns1=0 ns2=0\n.nodeset v(a)={ns2} v(b)={ns1}\n")


def test_list_restarted_fails():
    with pytest.raises(ValueError, match="twice"):
        deck_nets("set start_nets = ( a )\nset start_nets = ( b )\n")


def test_nodesets_name_the_nets_of_the_extracted_core():
    # make extract writes the core that the ac bench runs; make starts rewrites the list from it
    sys.path.insert(0, str(ROOT / "benches"))
    import start_nets
    for cell in start_nets.EXTRACTED_CELLS:
        assert (ROOT / "build/extracted" / f"{cell}.spice").is_file(), "run make extract first"
    assert start_nets.start_nets() == deck_nets((ROOT / "benches/ac.sp").read_text())
