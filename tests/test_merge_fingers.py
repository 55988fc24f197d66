"""Tests of tools/merge_fingers.py on netlists written here."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import merge_fingers  # noqa: E402

NET = """.subckt cell a b g s vdd vss
X0 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=2u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X3 b g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X4 a b vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
C0 a vss 1.5e-15
R0 a b 10
.ends cell"""


def mos(lines):
    return {ln.split()[0]: ln.split() for ln in lines if len(ln.split()) > 5 and "sg13_lv" in ln.split()[5]}


def params(words):
    return {k: v for k, v in (w.split("=", 1) for w in words[6:])}


def test_parallel_fingers_merge_with_sums():
    out = mos(merge_fingers.merge(NET.splitlines()))
    assert set(out) == {"X0", "X2", "X3", "X4"}
    p = params(out["X0"])
    assert float(p["w"]) == pytest.approx(20e-6)
    assert p["ng"] == "2"
    # X1 is X0 turned round: its ad is X0's source side
    assert float(p["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(p["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(p["pd"]) == pytest.approx(4e-6 + 12e-6)
    assert float(p["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert p["pre_layout"] == "0"


def test_other_length_or_nets_stay_apart():
    out = mos(merge_fingers.merge(NET.splitlines()))
    assert params(out["X2"])["ng"] == "1" and params(out["X2"])["l"] == "1u"
    assert out["X3"][1:5] == ["b", "g", "s", "vss"]


def test_order_of_fingers_does_not_matter():
    lines = NET.splitlines()
    swapped = [lines[0], lines[2], lines[1]] + lines[3:]
    a = params(mos(merge_fingers.merge(lines))["X0"])
    b = params(mos(merge_fingers.merge(swapped))["X1"])
    assert float(a["w"]) == float(b["w"]) and a["ng"] == b["ng"]
    assert float(a["ad"]) + float(a["as"]) == pytest.approx(float(b["ad"]) + float(b["as"]))


def test_other_lines_pass_through():
    out = merge_fingers.merge(NET.splitlines())
    assert "C0 a vss 1.5e-15" in out and "R0 a b 10" in out
    assert out[0].startswith(".subckt") and out[-1] == ".ends cell"


@pytest.mark.parametrize("bad", [
    "X9 a g s vss sg13_lv_nmos w=10u",
    "X9 a g s vss sg13_lv_nmos w=10u l=2u junk",
    "X9 a g s vss sg13_lv_nmos w=ten l=2u",
])
def test_garbled_device_fails(bad):
    with pytest.raises(ValueError):
        merge_fingers.merge(NET.splitlines()[:2] + [bad])
