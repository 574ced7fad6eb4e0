# ---------------------------------------------------------------------------
# test_extracted_cells.py    cells that signoff takes from an extraction
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import bench  # noqa: E402


def test_names_only_the_extracted_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model_blocks\n"
                       "* rx_strobe, extracted by the project\n"
                       "* rx_slicer\n"
                       ".subckt rx_strobe inp inn\n"
                       "* tx_driver, extracted by the project\n"
                       ".ends\n")
    assert bench.extracted_cells(netlist) == ["rx_strobe", "tx_driver"]


def test_schematic_netlist_names_none(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model_blocks\n* rx_strobe\n.subckt rx_strobe a b\n.ends\n")
    assert bench.extracted_cells(netlist) == []


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        bench.extracted_cells(tmp_path / "absent.spice")
