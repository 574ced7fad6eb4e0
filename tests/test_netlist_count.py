# ---------------------------------------------------------------------------
# test_netlist_count.py    transistor count of a SPICE hierarchy
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import vref_path  # noqa: E402
from alnstrobe.netlist_count import (  # noqa: E402
    Count, NetlistCountError, count_transistors, read_deck)

INVERTER = """
.subckt inv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u   $ pull-up
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv
"""

BUFFER = INVERTER + """
* two inverters and a kit resistor
.subckt buf in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss inv
XR mid vss Rparasitic R=10
C1 out vss 5f
.ends buf
"""


# ---------------------------------------------------------------------------
# Known hierarchies
# ---------------------------------------------------------------------------

def test_flat_subcircuit():
    assert count_transistors(INVERTER, "inv") == Count(2, 2)


def test_nested_subcircuits():
    text = BUFFER + """
.subckt chain a b vdd vss
Xb1 a m vdd vss buf
Xb2 m n vdd vss buf
Xi n b vdd vss inv
M1 b a vss vss nmodel w=1u l=1u
.ends chain
"""
    assert count_transistors(text, "chain") == Count(11, 11)


def test_multiplier_counts_once():
    text = BUFFER + """
.subckt top a b vdd vss
Xone a m vdd vss buf
Xseven m b vdd vss buf m=7
.ends top
"""
    assert count_transistors(text, "top") == Count(8, 32)


def test_multipliers_along_a_path():
    text = BUFFER + """
.subckt pair a b vdd vss
Xb a b vdd vss buf M = 3
.ends pair
.subckt top a b vdd vss
Xp a b vdd vss pair m=2
.ends top
"""
    assert count_transistors(text, "top") == Count(4, 24)


def test_multiplier_on_a_transistor_line():
    text = """
.subckt cell a b vss
M1 a b vss vss nmodel w=1u l=1u m=4
XM2 a b vss vss sg13_lv_nmos w=1u l=0.13u m=3
.ends cell
"""
    assert count_transistors(text, "cell") == Count(2, 7)


def test_continuation_lines_and_params():
    text = """
.subckt cell a b vdd vss params: size=1
XMP b a
+ vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
XMN b a vss vss sg13_lv_nmos
.ends
.subckt top a b vdd vss
Xc a b vdd vss cell size=2
.ends
"""
    assert count_transistors(text, "top") == Count(2, 2)


def test_node_named_m_is_not_a_multiplier():
    text = """
.subckt cell a m vdd vss
XMP m a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cell
.subckt top a m vdd vss
Xc a m vdd vss cell
.ends top
"""
    assert count_transistors(text, "top") == Count(1, 1)


def test_case_of_names_is_ignored():
    text = INVERTER + ".subckt TOP a b vdd vss\nXI a b vdd vss INV m=2\n.ENDS TOP\n"
    assert count_transistors(text, "top") == Count(2, 4)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_subcircuit_fails():
    text = ".subckt top a b vdd vss\nX1 a b vdd vss nowhere\n.ends top\n"
    with pytest.raises(NetlistCountError, match="nowhere is not defined"):
        count_transistors(text, "top")


def test_missing_top_fails():
    with pytest.raises(NetlistCountError, match="lane is not defined"):
        count_transistors(INVERTER, "lane")


@pytest.mark.parametrize("text, message", [
    (".subckt top a b\nXMN a b vss vss sg13_lv_nmos\n", "has no .ends"),
    (".subckt top a b\n.subckt inner a\n.ends\n.ends\n", "inside top"),
    ("XMN a b vss vss sg13_lv_nmos\n.ends top\n", ".ends without .subckt"),
    (".subckt top a b\n.ends other\n", "closes top"),
    (".subckt top a b\nXonly\n.ends\n", "without nodes or subcircuit"),
    (".subckt top a b\nX1 a b inv m=seven\n.ends\n" + INVERTER, "is not a number"),
    (".subckt top a b\nX1 a b inv m=2.5\n.ends\n" + INVERTER, "not a whole count"),
    (".subckt top a b\nX1 a b inv m={size\n.ends\n" + INVERTER, "unbalanced"),
    (".subckt top a b\nN1 a b psp w=1u\n.ends\n", "cannot read element"),
    ("+ l=1u\n.subckt top a b\n.ends\n", "continuation"),
    (".subckt top a\nX1 a inv\n.ends\n" + INVERTER, "1 nodes on inv, which has 4"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(NetlistCountError, match=message):
        count_transistors(text, "top")


def test_conflicting_definitions_fail():
    other = INVERTER.replace("w=0.5u", "w=0.6u")
    with pytest.raises(NetlistCountError, match="defined twice"):
        count_transistors(INVERTER + other, "inv")


def test_recursion_fails():
    text = ".subckt top a\nX1 a top\n.ends\n"
    with pytest.raises(NetlistCountError, match="calls itself"):
        count_transistors(text, "top")


# ---------------------------------------------------------------------------
# Includes
# ---------------------------------------------------------------------------

def test_read_deck_follows_includes_once(tmp_path):
    (tmp_path / "levels").mkdir()
    (tmp_path / "levels" / "inv.spice").write_text(INVERTER)
    (tmp_path / "levels" / "top.spice").write_text(
        ".include inv.spice\n.subckt top a b vdd vss\nX1 a b vdd vss inv m=7\n.ends top\n")
    text = read_deck(tmp_path / "levels" / "inv.spice", tmp_path / "levels" / "top.spice")
    assert text.count(".subckt inv") == 1
    assert count_transistors(text, "top") == Count(2, 14)


def test_read_deck_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include gone.spice\n")
    with pytest.raises(NetlistCountError, match="not found"):
        read_deck(tmp_path / "top.spice")


# ---------------------------------------------------------------------------
# The project's own lane
# ---------------------------------------------------------------------------

def test_lane_deck_within_budget():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not kit.is_file():
        pytest.fail(f"kit cell netlist {kit} not found")
    files = sorted((ROOT / "spice").glob("*.spice")) + [
        ROOT / "spice/levels/tx_serializer.spice", ROOT / "spice/levels/tx_pin.spice",
        ROOT / "spice/channel/data_lines.spice", ROOT / "spice/channel/strobe_pair.spice",
        ROOT / "spice/levels/lane.spice", kit]
    reduced = vref_path.at_code((ROOT / "spice/rx_vref.spice").read_text(), 32)
    count = count_transistors(read_deck(*files) + "\n" + reduced, "lane")
    assert count.evaluated <= 3000
    assert count.multiplied > count.evaluated
