# ---------------------------------------------------------------------------
# test_bench.py    command-bench environment and ngspice runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import bench  # noqa: E402

GOOD = """divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
"""


def set_corner(monkeypatch, tmp_path, seed=""):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.14"),
                        ("SIGNOFF_IREF", "4.5e-05"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, value)


def test_environment_reads_the_corner(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path)
    run = bench.environment("test")
    assert run.vdd == pytest.approx(1.14)
    assert run.iref == pytest.approx(45e-6)
    assert run.workdir == tmp_path
    assert not run.sample


def test_environment_marks_a_mismatch_sample(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path, seed="7")
    assert bench.environment("test").sample


def test_environment_missing_variable_stops(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit):
        bench.environment("test")


def test_ngspice_good_deck_runs(monkeypatch, tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text(GOOD)
    bench.ngspice(deck, "test")
    assert "6.000000e-01" in (tmp_path / "good.log").read_text()


def test_ngspice_error_stops(monkeypatch, tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(GOOD.replace("r2 out 0 1k", "x2 out 0 nosuchcell"))
    with pytest.raises(SystemExit):
        bench.ngspice(deck, "test")
