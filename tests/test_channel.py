# ---------------------------------------------------------------------------
# test_channel.py    interposer ladder and its measurements
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import channel  # noqa: E402

# Largest step difference allowed, in S21 units against a final value of
# about 0.89. The committed ladder agrees within 0.002.
STEP_BOUND = 0.01
RISE = 10e-12


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def victim_ac(tmp_path_factory):
    return channel.victim_s21(tmp_path_factory.mktemp("ac"))


@pytest.fixture(scope="module")
def victim_tran(tmp_path_factory):
    return channel.victim_step(tmp_path_factory.mktemp("tran"), rise=RISE, step=0.5e-12)


def scaled_copy(folder, factor):
    """Copy data_lines with every series resistance and skin branch scaled."""
    series = re.compile(r"^(R[a-z]\d\d(s\d)?|L[a-z]\d\ds\d)\s")
    lines = [f"* Deliberate test bug: series impedance of every line scaled by {factor}.",
             "* It must fail the step agreement."]
    for line in channel.DATA_LINES.read_text().splitlines():
        if series.match(line):
            fields = line.split()
            fields[-1] = f"{float(fields[-1]) * factor:.6g}"
            line = " ".join(fields)
        lines.append(line)
    path = Path(folder) / f"data_lines_x{factor}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Step response against the inverse FFT of S21
# ---------------------------------------------------------------------------

def test_step_matches_inverse_fft(victim_ac, victim_tran):
    time, response = channel.step_from_s21(*victim_ac, rise=RISE)
    difference = channel.agreement(time, response, *victim_tran)
    assert difference < STEP_BOUND


@pytest.mark.parametrize("change", ["resistance x2", "resistance x0.5", "length x2"])
def test_step_agreement_catches_wrong_ladder(tmp_path, victim_tran, change):
    if change == "length x2":
        frequency, s21 = channel.victim_s21(tmp_path, stages=2)
    else:
        factor = float(change.split("x")[1])
        frequency, s21 = channel.victim_s21(tmp_path, netlist=scaled_copy(tmp_path, factor))
    time, response = channel.step_from_s21(frequency, s21, rise=RISE)
    assert channel.agreement(time, response, *victim_tran) > STEP_BOUND


# ---------------------------------------------------------------------------
# Generator and loss
# ---------------------------------------------------------------------------

def test_generator_reproduces_committed_netlists(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_channel.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True)
    for name in ("data_lines.spice", "strobe_pair.spice"):
        assert (tmp_path / name).read_bytes() == (ROOT / "spice" / "channel" / name).read_bytes(), name


def test_victim_loss_at_1ghz(victim_ac):
    assert channel.loss_db(*victim_ac, at=1e9) == pytest.approx(2.0, abs=0.1)


def test_strobe_pair_loss_at_1ghz(tmp_path):
    deck = "\n".join([
        "strobe_pair loss",
        f".include {channel.STROBE_PAIR}",
        "Vsource src 0 dc 0 ac 1", "Rsource src near_p 50", "Rnear_n near_n 0 50",
        "Xpair near_p near_n far_p far_n 0 strobe_pair",
        "Rfar_p far_p 0 50", "Rfar_n far_n 0 50",
        ".control", "set wr_vecnames", "set wr_singlescale", "ac lin 11 0 1e9",
        "let far = v(far_p)", "let src = v(src)", "wrdata ac.txt far src", ".endc", ".end", ""])
    channel.run_ngspice(deck, tmp_path, "pair")
    table = channel.read_table(tmp_path / "ac.txt", "frequency", [("far", True), ("src", True)])
    assert 1.5 < channel.loss_db(*channel.s21_from_ac(table)) < 2.5


# ---------------------------------------------------------------------------
# Measurements on known signals
# ---------------------------------------------------------------------------

def test_loss_of_known_s21():
    frequency = np.array([0.0, 0.5e9, 1e9, 1.5e9])
    s21 = np.full(4, 10 ** (-2.0 / 20)) * np.exp(-1j * frequency * 1e-10)
    assert channel.loss_db(frequency, s21) == pytest.approx(2.0, abs=1e-9)
    assert channel.loss_db(frequency, 2 / s21) == pytest.approx(-8.0206, abs=1e-3)
    with pytest.raises(channel.ChannelDataError):
        channel.loss_db(frequency, s21, at=1.2e9)


def test_s21_counts_the_source_divider():
    table = {"frequency": np.array([0.0, 1e9]),
             "far": np.array([0.5, 0.25j]), "src": np.array([1.0, 1.0])}
    _, s21 = channel.s21_from_ac(table)
    assert np.allclose(s21, [1.0, 0.5j])


def test_step_of_known_delay_and_gain():
    period, rise, delay, gain = 5e-9, 10e-12, 40e-12, 0.8
    frequency = np.arange(501) * (1 / period)
    s21 = gain * np.exp(-2j * np.pi * frequency * delay)
    time, response = channel.step_from_s21(frequency, s21, rise=rise)
    assert np.interp(delay + rise / 2, time, response) == pytest.approx(gain / 2, abs=0.01)
    assert np.interp(delay - 5e-12, time, response) == pytest.approx(0.0, abs=0.01)
    assert np.interp(period / 4, time, response) == pytest.approx(gain, abs=0.005)
    assert np.interp(period / 2 + delay + rise / 2, time, response) == pytest.approx(gain / 2, abs=0.01)
    assert np.interp(3 * period / 4, time, response) == pytest.approx(0.0, abs=0.005)


def test_step_rejects_uneven_sweep():
    frequency = np.array([0.0, 1e9, 2.5e9, 3e9])
    with pytest.raises(channel.ChannelDataError):
        channel.step_from_s21(frequency, np.ones(4), rise=RISE)
    with pytest.raises(channel.ChannelDataError):
        channel.step_from_s21(frequency[1:], np.ones(3), rise=RISE)


# ---------------------------------------------------------------------------
# Missing or garbled simulator output
# ---------------------------------------------------------------------------

GOOD = ("frequency far far src src\n"
        " 0.0e+00 8.9e-01 0.0e+00 1.0e+00 0.0e+00\n"
        " 1.0e+09 7.0e-01 -3.0e-01 1.0e+00 0.0e+00\n")
COLUMNS = [("far", True), ("src", True)]


@pytest.mark.parametrize("text", [
    "",
    "frequency far far src src\n",
    GOOD.replace("frequency", "time"),
    GOOD.replace("src src", "src"),
    GOOD[:-12] + "\n",
    GOOD.replace("7.0e-01", "7.0e-01x"),
    GOOD.replace("7.0e-01", "nan"),
    GOOD.replace(" 1.0e+09", " 0.0e+00"),
    "Error: unknown subckt: xline\n",
], ids=["empty", "header only", "wrong scale", "missing column", "truncated row",
        "bad number", "nan", "frequency not rising", "ngspice error text"])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(channel.ChannelDataError):
        channel.read_table(path, "frequency", COLUMNS)


def test_good_output_reads(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(GOOD)
    table = channel.read_table(path, "frequency", COLUMNS)
    assert table["far"][1] == pytest.approx(0.7 - 0.3j)


def test_missing_output_raises(tmp_path):
    with pytest.raises(channel.ChannelDataError):
        channel.read_table(tmp_path / "ac.txt", "frequency", COLUMNS)


def test_failed_simulation_raises(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("* Deliberate test bug: the subcircuit is missing.\n")
    with pytest.raises(channel.ChannelDataError):
        channel.victim_s21(tmp_path, netlist=broken)
