# ---------------------------------------------------------------------------
# bench.py    environment and ngspice runs of the command benches
# ---------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_IREF")


class Run(NamedTuple):
    header: str
    netlist: str
    workdir: Path
    vdd: float
    iref: float
    sample: bool


def environment(bench):
    """The corner and files that signoff hands a command bench."""
    for name in NAMES:
        if not os.environ.get(name):
            sys.exit(f"{bench}: {name} is not set; run the bench through signoff")
    return Run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
               Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
               float(os.environ["SIGNOFF_IREF"]), bool(os.environ.get("SIGNOFF_SEED")))


def extracted_cells(netlist):
    """Names of the cells that signoff's netlist file takes from an extraction."""
    names = []
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"\*\s+(\S+), extracted\b", line)
        if match:
            names.append(match.group(1))
    return names


def progress(bench, step):
    """One line on stderr as a step starts, which signoff keeps in command.log."""
    print(f"{bench}: {step} ({cpu_minutes():.1f} CPU min so far)", file=sys.stderr, flush=True)


def ngspice(deck, bench):
    """Run a deck in its folder, and stop the bench if ngspice reports an error."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    progress(bench, f"ngspice {deck.name}")
    log.unlink(missing_ok=True)
    returncode = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name],
                                cwd=deck.parent).returncode
    text = log.read_text(errors="replace") if log.is_file() else ""
    if returncode != 0 or not text or "error" in text.lower():
        sys.exit(f"{bench}: ngspice failed, see {log}")


def cpu_minutes():
    """CPU time of this bench so far, its own and its finished children's."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return seconds / 60
