"""Every leaf block file of the configuration holds kit devices and cells only."""
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import netlist  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "blocks")


def cells():
    text = open(os.path.join(ROOT, "signoff", "deskew.toml")).read()
    m = re.search(r"^cells\s*=\s*\[(.*?)\]", text, re.M | re.S)
    assert m, "signoff/deskew.toml lists no cells"
    return re.findall(r'"([^"]+)"', m.group(1))


def own_subckts():
    names = set()
    for f in os.listdir(os.path.join(ROOT, "spice")):
        if f.endswith(".spice"):
            names |= set(netlist.subckts(open(os.path.join(ROOT, "spice", f)).read()))
    return names


@pytest.mark.parametrize("cell", cells())
def test_leaf_block_is_transistors(cell):
    path = os.path.join(ROOT, "spice", f"{cell}.spice")
    assert os.path.exists(path), f"block file missing: {path}"
    text = open(path).read()
    assert cell in netlist.subckts(text), f"{path} does not define .subckt {cell}"
    assert netlist.check_block(text, own_subckts()) > 0


@pytest.mark.parametrize("case", ["ideal_source", "no_fet", "no_junction", "plain_cap"])
def test_bad_blocks_fail(case):
    with pytest.raises(netlist.NetlistError):
        netlist.check_block(open(os.path.join(CASES, f"{case}.spice")).read())


def test_good_block_counts():
    assert netlist.check_block(open(os.path.join(CASES, "good_inv.spice")).read()) == 3


def test_estimated_load_passes():
    assert netlist.check_block(open(os.path.join(CASES, "estimated_load.spice")).read()) == 1


def test_unclosed_subckt_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subckts(".subckt a x y\nXM1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
