# ---------------------------------------------------------------------------
# channel.py    channel S21, loss and step response
# ---------------------------------------------------------------------------
"""Measure the interposer ladder from ngspice AC and transient output.

S21 is taken in a 50 ohm reference as 2 * V(far) / V(source), with the
source behind 50 ohm and the far end loaded by 50 ohm. Every reader raises
ChannelDataError on a missing, empty or garbled file.
"""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DATA_LINES = ROOT / "spice" / "channel" / "data_lines.spice"
STROBE_PAIR = ROOT / "spice" / "channel" / "strobe_pair.spice"

REFERENCE_OHM = 50.0


class ChannelDataError(ValueError):
    """Simulator output that cannot be measured."""


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_table(path, scale, columns):
    """Return {name: array} from a wrdata file with wr_vecnames set.

    scale:    expected name of the first column (time or frequency)
    columns:  list of (name, is_complex) in the order written; a complex
              vector occupies two columns (real, imaginary) of one name
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChannelDataError(f"{path}: cannot read ({error})") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ChannelDataError(f"{path}: no data rows")

    expected = [scale]
    for name, is_complex in columns:
        expected += [name, name] if is_complex else [name]
    header = lines[0].split()
    if header != expected:
        raise ChannelDataError(f"{path}:1: columns {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise ChannelDataError(
                f"{path}:{number}: {len(fields)} values for {len(expected)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelDataError(f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelDataError(f"{path}: {scale} does not rise monotonically")

    table = {scale: data[:, 0]}
    index = 1
    for name, is_complex in columns:
        if is_complex:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def run_ngspice(deck, folder, name, outputs=()):
    """Write deck to folder/name.sp, run ngspice in batch mode there.

    Files named in outputs are removed first, so that a run that writes
    nothing cannot leave an older result to be read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ChannelDataError(f"{deck_path}: ngspice exit {result.returncode}")
    return folder


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def s21_from_ac(table, far="far", source="src"):
    """Return (frequency, S21) from an AC table holding V(far) and V(source)."""
    if np.any(np.abs(table[source]) == 0):
        raise ChannelDataError("source voltage is zero at some frequency")
    return table["frequency"], 2.0 * table[far] / table[source]


def loss_db(frequency, s21, at=1e9):
    """Insertion loss in dB (positive for a lossy line) at a swept frequency."""
    frequency = np.asarray(frequency)
    hits = np.flatnonzero(np.isclose(frequency, at, rtol=1e-9, atol=0))
    if hits.size != 1:
        raise ChannelDataError(f"{at:g} Hz is not exactly one point of the sweep")
    magnitude = abs(s21[hits[0]])
    if not np.isfinite(magnitude) or magnitude <= 0:
        raise ChannelDataError(f"S21 at {at:g} Hz is {s21[hits[0]]}")
    return float(-20.0 * np.log10(magnitude))


def trapezoid_coefficients(count, period, rise):
    """Fourier coefficients c_0..c_count-1 of the source square wave.

    The wave rises from 0 to 1 over `rise` at t = 0 and falls over `rise`
    at t = period / 2, as PULSE(0 1 0 rise rise period/2-rise period).
    """
    k = np.arange(count)
    omega = 2 * np.pi * k / period
    coefficients = np.zeros(count, dtype=complex)
    coefficients[0] = 0.5
    odd = k % 2 == 1
    edge = np.exp(-0.5j * omega[odd] * rise) * np.sinc(k[odd] * rise / period)
    coefficients[odd] = 2.0 * edge / (period * 1j * omega[odd])
    return coefficients


def step_from_s21(frequency, s21, rise, samples=8192):
    """Return (time, response) of S21 to the square wave, one period.

    frequency must be the grid 0, df, 2 df, ... so that the wave period is
    1/df. The response is in S21 units (2 V(far) / V(source)).
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 3 or frequency[0] != 0:
        raise ChannelDataError("sweep must start at 0 Hz and hold harmonics of one period")
    spacing = frequency[1]
    if not np.allclose(frequency, spacing * np.arange(frequency.size), rtol=1e-9, atol=0):
        raise ChannelDataError("sweep is not an even grid from 0 Hz")
    if samples <= 2 * frequency.size:
        raise ChannelDataError("too few time samples for the sweep")
    period = 1.0 / spacing
    spectrum = trapezoid_coefficients(frequency.size, period, rise) * np.asarray(s21)
    response = np.fft.irfft(spectrum, n=samples) * samples
    time = np.arange(samples) * period / samples
    return time, response


def agreement(time, response, reference_time, reference):
    """Largest difference of response against reference, over reference_time."""
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if inside.sum() < 10:
        raise ChannelDataError("waveforms hardly overlap in time")
    resampled = np.interp(reference_time[inside], time, response)
    return float(np.max(np.abs(resampled - reference[inside])))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# Victim driven through 50 ohm, all other ends in 50 ohm. `stages` chains
# copies of data_lines end to end.

def victim_circuit(netlist, source, stages=1):
    lines = [f".include {Path(netlist).resolve()}", source,
             "Rsource src v0 50", "Rnear_a a0 0 50", "Rnear_b b0 0 50"]
    for stage in range(stages):
        here, there = stage, stage + 1
        lines.append(f"Xline{stage} a{here} v{here} b{here} a{there} v{there} b{there} 0 data_lines")
    lines += [f"Rfar_a a{stages} 0 50", f"Rfar_v v{stages} 0 50", f"Rfar_b b{stages} 0 50"]
    return lines, f"v{stages}"


def victim_ac_deck(netlist=DATA_LINES, spacing=200e6, top=100e9, stages=1):
    count = int(round(top / spacing))
    lines, far = victim_circuit(netlist, "Vsource src 0 dc 0 ac 1", stages)
    return "\n".join(
        ["victim S21 of data_lines"] + lines +
        [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
         f"ac lin {count + 1} 0 {count * spacing:.6g}",
         f"let far = v({far})", "let src = v(src)",
         "wrdata ac.txt far src", ".endc", ".end", ""])


def victim_tran_deck(netlist=DATA_LINES, period=5e-9, rise=10e-12, step=0.5e-12, stages=1):
    source = f"Vsource src 0 pulse(0 1 0 {rise:.6g} {rise:.6g} {period / 2 - rise:.6g} {period:.6g})"
    lines, far = victim_circuit(netlist, source, stages)
    return "\n".join(
        ["victim step of data_lines"] + lines +
        [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
         f"tran {step:.6g} {2 * period:.6g} {period:.6g} {step:.6g}",
         f"linearize v({far})",
         f"let response = 2*v({far})",
         "wrdata tran.txt response", ".endc", ".end", ""])


def victim_s21(folder, **options):
    run_ngspice(victim_ac_deck(**options), folder, "ac", ["ac.txt"])
    table = read_table(Path(folder) / "ac.txt", "frequency", [("far", True), ("src", True)])
    return s21_from_ac(table)


def victim_step(folder, period=5e-9, **options):
    """Return (time, response) over the second period of the square wave.

    The first period is discarded because the skin branches leave a tail of
    a few tenths of a percent that lasts nanoseconds, and the inverse FFT
    gives the periodic steady state.
    """
    run_ngspice(victim_tran_deck(period=period, **options), folder, "tran", ["tran.txt"])
    table = read_table(Path(folder) / "tran.txt", "time", [("response", False)])
    return table["time"] - period, table["response"]


def aggressor_ac_deck(netlist=DATA_LINES, spacing=10e6, top=10e9):
    """Neighbour a driven through 50 ohm, every other end in 50 ohm."""
    count = int(round(top / spacing))
    return "\n".join([
        "crosstalk of data_lines from neighbour a",
        f".include {Path(netlist).resolve()}",
        "Vsource src 0 dc 0 ac 1",
        "Rsource src near_a 50",
        "Xline near_a near_v near_b far_a far_v far_b 0 data_lines",
        "Rnear_v near_v 0 50", "Rnear_b near_b 0 50",
        "Rfar_a far_a 0 50", "Rfar_v far_v 0 50", "Rfar_b far_b 0 50",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"ac lin {count + 1} 0 {count * spacing:.6g}",
        "let near = v(near_v)", "let far = v(far_v)", "let src = v(src)",
        "wrdata ac.txt near far src", ".endc", ".end", ""])


def crosstalk(folder, **options):
    """Return (frequency, near-end S, far-end S) from neighbour a to the victim."""
    run_ngspice(aggressor_ac_deck(**options), folder, "crosstalk", ["ac.txt"])
    table = read_table(Path(folder) / "ac.txt", "frequency",
                       [("near", True), ("far", True), ("src", True)])
    _, near = s21_from_ac(table, far="near")
    frequency, far = s21_from_ac(table, far="far")
    return frequency, near, far
