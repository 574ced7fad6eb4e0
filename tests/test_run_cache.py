# ---------------------------------------------------------------------------
# test_run_cache.py    ngspice results shared by content
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import run_cache  # noqa: E402

NETLIST = """* The cells of bench {bench}
.subckt divider in out vss
r1 in out {top}
r2 out vss 1k
.ends
"""

DECK = """divider
.include {netlist}
v1 in 0 1.2
x1 in out 0 divider
.control
op
print v(out)
.endc
.end
"""


class FakeSimulator:
    """Writes a log that holds the deck's first resistor, and counts runs."""

    def __init__(self, returncode=0):
        self.runs = 0
        self.returncode = returncode

    def __call__(self, command, cwd):
        self.runs += 1
        folder = Path(cwd)
        log, deck = command[3], command[4]
        netlist = next(line.split()[1] for line in (folder / deck).read_text().splitlines()
                       if line.startswith(".include"))
        if not Path(netlist).is_file():
            (folder / log).write_text(f"error: {netlist} not found\n")
            return subprocess.CompletedProcess(command, 1)
        top = next(line.split()[3] for line in Path(netlist).read_text().splitlines()
                   if line.startswith("r1"))
        (folder / log).write_text(f"top {top}\n")
        (folder / "out.dat").write_text(f"data {top}\n")
        return subprocess.CompletedProcess(command, self.returncode)


@pytest.fixture
def simulator(monkeypatch):
    fake = FakeSimulator()
    monkeypatch.setattr(run_cache.subprocess, "run", fake)
    monkeypatch.setattr(run_cache, "simulator_identity", lambda: "ngspice 45")
    return fake


def bench_folder(tmp_path, bench, top="1k"):
    folder = tmp_path / bench
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST.format(bench=bench, top=top))
    deck = folder / "divider.sp"
    deck.write_text(DECK.format(netlist=netlist))
    return deck


def test_second_bench_takes_the_first_ones_files(tmp_path, simulator):
    cache = tmp_path / "cache"
    first = bench_folder(tmp_path, "model")
    second = bench_folder(tmp_path, "lane")
    assert run_cache.run(first, "divider.log", cache) == (0, False)
    assert run_cache.run(second, "divider.log", cache) == (0, True)
    assert simulator.runs == 1
    assert (second.parent / "divider.log").read_text() == "top 1k\n"
    assert (second.parent / "out.dat").read_text() == "data 1k\n"


def test_changed_netlist_runs_again(tmp_path, simulator):
    cache = tmp_path / "cache"
    run_cache.run(bench_folder(tmp_path, "model", top="1k"), "divider.log", cache)
    changed = bench_folder(tmp_path, "fault", top="2k")
    assert run_cache.run(changed, "divider.log", cache) == (0, False)
    assert simulator.runs == 2
    assert (changed.parent / "out.dat").read_text() == "data 2k\n"


def test_key_ignores_comments_and_folders_but_not_values(tmp_path, simulator):
    model = run_cache.deck_key(bench_folder(tmp_path, "model"))
    lane = run_cache.deck_key(bench_folder(tmp_path, "lane"))
    other = run_cache.deck_key(bench_folder(tmp_path, "other", top="1.1k"))
    assert model == lane
    assert other != model


def test_key_follows_the_simulator(tmp_path, monkeypatch):
    deck = bench_folder(tmp_path, "model")
    monkeypatch.setattr(run_cache, "simulator_identity", lambda: "ngspice 45")
    first = run_cache.deck_key(deck)
    monkeypatch.setattr(run_cache, "simulator_identity", lambda: "ngspice 46")
    assert run_cache.deck_key(deck) != first


def test_missing_include_runs_and_keeps_nothing(tmp_path, simulator):
    cache = tmp_path / "cache"
    deck = bench_folder(tmp_path, "model")
    (deck.parent / "cells.spice").unlink()
    with pytest.raises(run_cache.MissingInput):
        run_cache.deck_key(deck)
    assert run_cache.run(deck, "divider.log", cache) == (1, False)
    assert run_cache.run(deck, "divider.log", cache) == (1, False)
    assert simulator.runs == 2
    assert not cache.exists() or not any(cache.iterdir())


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    failing = FakeSimulator(returncode=1)
    monkeypatch.setattr(run_cache.subprocess, "run", failing)
    monkeypatch.setattr(run_cache, "simulator_identity", lambda: "ngspice 45")
    cache = tmp_path / "cache"
    assert run_cache.run(bench_folder(tmp_path, "model"), "divider.log", cache) == (1, False)
    assert run_cache.run(bench_folder(tmp_path, "lane"), "divider.log", cache) == (1, False)
    assert failing.runs == 2


def test_library_section_line_is_kept_as_text(tmp_path, simulator):
    library = tmp_path / "models.lib"
    library.write_text(".lib mos_tt\n.param k=1\n.endl mos_tt\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.lib {library} mos_tt\n.end\n")
    first = run_cache.deck_key(deck)
    library.write_text(".lib mos_tt\n.param k=2\n.endl mos_tt\n")
    assert run_cache.deck_key(deck) != first


def test_cache_folder_is_the_signoff_runs_own(tmp_path, monkeypatch):
    monkeypatch.delenv(run_cache.FOLDER_VARIABLE, raising=False)
    work = tmp_path / "alnstrobe" / "spec" / "lane" / "typical"
    work.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    assert run_cache.run_folder() == (tmp_path / "alnstrobe" / "ngspice_cache").resolve()


def test_no_cache_outside_a_signoff_run(tmp_path, monkeypatch, simulator):
    monkeypatch.delenv(run_cache.FOLDER_VARIABLE, raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_cache.run_folder() is None
    odd = tmp_path / "somewhere" / "else"
    odd.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(odd))
    assert run_cache.run_folder() is None
    deck = bench_folder(tmp_path, "model")
    assert run_cache.run(deck, "divider.log") == (0, False)
    assert run_cache.run(deck, "divider.log") == (0, False)
    assert simulator.runs == 2
