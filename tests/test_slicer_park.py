# ---------------------------------------------------------------------------
# test_slicer_park.py    park wiring of every slicer and load pin
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from alnstrobe import strobe_path  # noqa: E402
import lane  # noqa: E402

SLICER = ROOT / "spice" / "rx_slicer.spice"
PIN_LOAD = ROOT / "spice" / "levels" / "rx_pin_load.spice"
DECKS = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.inc"),
                *ROOT.glob("spice/levels/*.spice")])
SOURCES = [ROOT / "python" / "alnstrobe" / "model_blocks.py",
           ROOT / "python" / "alnstrobe" / "strobe_path.py",
           ROOT / "benches" / "idle_entry.py"]
PARKED = {"park", "0", "vss"}


def instances(lines, cell):
    """Node lists of the instances of `cell` among SPICE or Python lines."""
    found = []
    for line in lines:
        quoted = re.search(r"[\"'](x[^\"']*)", line)
        fields = (quoted.group(1) if quoted else line).split()
        if len(fields) > 2 and fields[0][0] in "xX" and cell in fields:
            found.append(fields[1:fields.index(cell)])
    return found


def test_slicer_ports_in_plan_order():
    ports = lane.subckt_ports(SLICER, "rx_slicer")
    assert ports == ["in", "ref", "clk", "cal", "park"] + [f"trim{bit}" for bit in range(6)] + \
        ["out", "vdd", "vss"]


def test_pmos_pair_source_follows_park():
    for path, device in ((SLICER, "XMP5"), (PIN_LOAD, "XMRP5"), (PIN_LOAD, "XMFP5")):
        line = next(line for line in path.read_text().splitlines() if line.startswith(device + " "))
        assert line.split()[2] == "park", f"{path.name} {device}"


@pytest.mark.parametrize("path", DECKS + SOURCES, ids=lambda path: path.name)
def test_every_instance_carries_park(path):
    slicer_ports = len(lane.subckt_ports(SLICER, "rx_slicer"))
    pin_ports = len(lane.subckt_ports(PIN_LOAD, "rx_pin_load"))
    lines = path.read_text().splitlines()
    for nodes in instances(lines, "rx_slicer"):
        assert len(nodes) == slicer_ports, nodes
        assert nodes[4] in PARKED, nodes
    for nodes in instances(lines, "rx_pin_load"):
        assert len(nodes) == pin_ports, nodes
        assert nodes[5] in PARKED, nodes


def test_every_slicer_deck_is_read():
    counted = sum(len(instances(path.read_text().splitlines(), "rx_slicer"))
                  for path in DECKS + SOURCES)
    # lane 2, rx_clocks 2, rx_nibbles 16, vref_slicers 16, slicer_resolve 1,
    # slicer 1, idle_current 2, model_blocks 3, strobe_path 1
    assert counted == 44


def test_lane_slicers_share_the_strobe_park():
    lines = (ROOT / "spice" / "levels" / "lane.spice").read_text().splitlines()
    strobe = instances(lines, "rx_strobe")[0]
    assert strobe[2] == "park"
    assert [nodes[4] for nodes in instances(lines, "rx_slicer")] == ["park", "park"]
    assert instances(lines, "rx_pin_load")[0][5] == "park"
    assert "park" in lane.subckt_ports(ROOT / "spice" / "levels" / "lane.spice", "lane")


def test_generated_pin_cells_tie_park_low():
    lines = strobe_path.pin_cells("0")
    slicers = instances(lines, "rx_slicer")
    assert len(slicers) == 2 and all(nodes[4] == "0" for nodes in slicers)
    pins = instances(strobe_path.pin_loads(), "rx_pin_load")
    assert len(pins) == 1 and pins[0][5] == "0"


def test_misplaced_park_is_caught():
    wrong = ["xsr in vref clk cal trim0 park trim1 trim2 trim3 trim4 trim5 out vdd 0 rx_slicer"]
    nodes = instances(wrong, "rx_slicer")[0]
    assert nodes[4] not in PARKED
    short = ["xsr in vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 rx_slicer"]
    assert len(instances(short, "rx_slicer")[0]) != len(lane.subckt_ports(SLICER, "rx_slicer"))
