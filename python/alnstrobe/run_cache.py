# ---------------------------------------------------------------------------
# run_cache.py    ngspice results shared by content between benches
# ---------------------------------------------------------------------------
"""The lane and model benches characterise the same blocks at the same
corner. A deck's results depend only on its text, the files it reads and
the simulator, so within one sign-off run a deck's files are kept under a
hash of exactly those, and a second bench that writes the same deck takes
the files instead of running it. The folder lies in the sign-off run's own
folder, which signoff empties at the start of every run, so nothing is
carried from one run to the next.

Comment lines and the folders that files are read from do not enter the
hash, because signoff gives each bench its own copy of the same netlist.
A deck that names a file which does not exist is run and not kept, and so
is every deck outside a sign-off run.
"""

import fcntl
import hashlib
import os
import shutil
import subprocess
from pathlib import Path

# commands whose first argument is a file that the simulator reads
READS = {".include", ".inc", ".lib", "pre_osdi", "osdi", "source"}
FOLDER_VARIABLE = "ALNSTROBE_NGSPICE_CACHE"


class MissingInput(Exception):
    """A file that the deck reads is not there."""


def _digest_file(path, memo):
    path = Path(path).resolve()
    if path in memo:
        return memo[path]
    if not path.is_file():
        raise MissingInput(str(path))
    data = path.read_bytes()
    try:
        text = data.decode()
    except UnicodeDecodeError:
        memo[path] = hashlib.sha256(data).hexdigest()
        return memo[path]

    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() in READS and len(words) >= 2:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            # .lib with one argument opens a section of the file it is in
            if words[0].lower() == ".lib" and len(words) == 2 and not target.exists():
                lines.append(stripped)
                continue
            words[1] = "@" + _digest_file(target, memo)
            stripped = " ".join(words)
        lines.append(stripped)
    memo[path] = hashlib.sha256("\n".join(lines).encode()).hexdigest()
    return memo[path]


def simulator_identity():
    """The simulator's path, size and time stamp."""
    found = shutil.which("ngspice")
    if not found:
        raise MissingInput("ngspice is not on PATH")
    status = Path(found).resolve().stat()
    return f"{Path(found).resolve()} {status.st_size} {status.st_mtime_ns}"


def deck_key(deck):
    """Hash of the deck, every file it reads, the start-up files and the
    simulator. Raises MissingInput where one of them is not there."""
    memo = {}
    parts = [simulator_identity(), _digest_file(deck, memo)]
    for init in (Path(deck).resolve().parent / ".spiceinit", Path.home() / ".spiceinit"):
        if init.is_file():
            parts.append(_digest_file(init, memo))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def run_folder():
    """The cache folder of the sign-off run that started this bench, from
    SIGNOFF_DIR (RUN/spec/BENCH/CORNER), or None outside one."""
    if os.environ.get(FOLDER_VARIABLE):
        return Path(os.environ[FOLDER_VARIABLE])
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        return None
    parents = Path(work).resolve().parents
    if len(parents) < 3 or parents[1].name != "spec":
        return None
    return parents[2] / "ngspice_cache"


def _listing(folder):
    return {entry.name: (entry.stat().st_mtime_ns, entry.stat().st_size)
            for entry in folder.iterdir() if entry.is_file()}


def run(deck, log_name, root=None):
    """Run `ngspice -b -o log_name deck` in the deck's folder, or take its
    files from an earlier run of the same content. Returns the return
    code and whether the run was taken from the cache."""
    deck = Path(deck).resolve()
    folder = deck.parent
    command = ["ngspice", "-b", "-o", log_name, deck.name]
    root = Path(root) if root else run_folder()
    try:
        if root is None:
            raise MissingInput("no sign-off run")
        key = deck_key(deck)
    except MissingInput:
        return subprocess.run(command, cwd=folder).returncode, False

    root.mkdir(parents=True, exist_ok=True)
    entry = root / key
    with open(root / f"{key}.lock", "w") as lock:
        # a second bench on the same deck waits here for the first one's files
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_dir():
            for kept in entry.iterdir():
                shutil.copyfile(kept, folder / kept.name)
            return 0, True

        before = _listing(folder)
        returncode = subprocess.run(command, cwd=folder).returncode
        if returncode != 0:
            return returncode, False
        after = _listing(folder)
        written = [name for name, stamp in after.items()
                   if name != deck.name and before.get(name) != stamp]
        staging = root / f"{key}.{os.getpid()}"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for name in written:
            shutil.copyfile(folder / name, staging / name)
        os.rename(staging, entry)
        return 0, False
