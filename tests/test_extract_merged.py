# ==============================================================================
# test_extract_merged.py  Tests of the merged array netlist
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import extract_merged  # noqa: E402

PORTS = ["a", "b", "g", "vss"]

FINGERS = """\
.subckt cell
X0 a g n1# vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.45u
X1 n1# g a vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u
X2 n1# g b vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X3 vss vss vss vss sg13_hv_nmos ad=2p pd=10u as=0 ps=0 w=8u l=6u
X4 vss vss vss vss sg13_hv_nmos ad=2p pd=10u as=6p ps=30u w=8u l=6u
C0 b a 1.5f
C1 a n1# 0.25f $ **FLOATING
C2 sub a 2f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(words):
    return dict(word.split("=") for word in words[6:])


def test_fingers_merge_with_their_areas():
    text, fingers, count = extract_merged.rewrite(FINGERS, "cell", PORTS)
    assert (fingers, count) == (5, 3)
    assert text.splitlines()[3] == ".subckt cell a b g vss"
    merged = devices(text)

    # two fingers with drain and source swapped: 2.12 pF on a, 1.52 pF on n1
    pair = values(merged[0])
    assert merged[0][1:5] == ["a", "g", "n_n1", "vss"]
    assert pair["m"] == "2" and pair["w"] == "4u"
    assert float(pair["ad"]) * 2 == pytest.approx(2.12e-12)
    assert float(pair["as"]) * 2 == pytest.approx(1.52e-12)
    assert float(pair["pd"]) * 2 == pytest.approx(13.06e-6)

    # a single finger keeps its values and takes no m
    assert "m" not in values(merged[1]) and merged[1][1:5] == ["n_n1", "g", "b", "vss"]

    # shorted dummies keep their whole area
    dummy = values(merged[2])
    assert dummy["m"] == "2"
    assert (float(dummy["ad"]) + float(dummy["as"])) * 2 == pytest.approx(10e-12)
    assert all(words[-1] == "pre_layout=0" for words in merged)


def test_capacitors_in_a_fixed_order():
    text, _, _ = extract_merged.rewrite(FINGERS, "cell", PORTS)
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 0 a 2f", "C1 a n_n1 0.25f", "C2 b a 1.5f"]


@pytest.mark.parametrize("netlist, message", [
    (FINGERS.replace("g b vss", "g c vss").replace("C0 b a", "C0 c a"),
     "ports on no device or capacitor: b"),
    (FINGERS.replace(" w=1u", ""), "device X2: no w"),
    (FINGERS.replace("C0 b a 1.5f", "R0 b a 10"), "unexpected netlist line"),
    (FINGERS.replace(".subckt cell\n", ""), "Magic wrote no subcircuit"),
    (".subckt cell\nC0 a b 1f\n.ends\n", "no device extracted"),
    (FINGERS.replace("C1 a n1# 0.25f", "C1 a n1_ 0.25f"), "would be joined by their new names: n1# and n1_"),
    (FINGERS.replace("ad=0.34p", "ad=many"), "not a number"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(extract_merged.ExtractError, match=message):
        extract_merged.rewrite(netlist, "cell", PORTS)
