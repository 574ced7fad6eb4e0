# ---------------------------------------------------------------------------
# test_lane_bench.py    lane script: word order and figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from alnstrobe import prbs  # noqa: E402
from alnstrobe.lane_measure import LaneMeasureError  # noqa: E402

VDD = 1.2
UI = 500e-12
STEP = 5e-12
EDGE = 50e-12
CLK_START = 10e-9
LATENCY = 41
RISE_SAMPLE = 230e-12       # clk rise after the start of its bit
FALL_SAMPLE = 270e-12       # clkb rise after the start of its bit


def ramp(t, times, levels, edge=EDGE):
    """Piecewise waveform that moves linearly to levels[k] from times[k]."""
    v = np.full_like(t, levels[0], dtype=float)
    for start, before, after in zip(times[1:], levels[:-1], levels[1:]):
        share = np.clip((t - start) / edge, 0, 1)
        v += (after - before) * share
    return v


def square(t, first_rise, high, period=1e-9, edge=40e-12):
    rises = np.arange(first_rise, t[-1], period)
    times = [0.0]
    levels = [0.0]
    for rise in rises:
        times += [rise - edge / 2, rise + high - edge / 2]
        levels += [VDD, 0.0]
    return ramp(t, times, levels, edge)


def write_lane_data(path, stop=100e-9, flip=None):
    t = np.arange(0, stop, STEP)
    sent = prbs.prbs7_period()

    # bit n starts at the data time base; clk rise samples even bits
    bit_start = CLK_START - RISE_SAMPLE
    count = int((stop - bit_start) / UI) + 1
    decisions = np.array([sent[(n - LATENCY) % 127] for n in range(count)])
    pad = ramp(t, [0.0] + [bit_start + n * UI for n in range(count)],
               [0.0] + list(VDD * decisions))

    clk = square(t, CLK_START, 0.5e-9)
    clkb = square(t, CLK_START + UI - RISE_SAMPLE + FALL_SAMPLE, 0.5e-9)
    clk4 = square(t, CLK_START + 0.4e-9, 2e-9, period=4e-9)

    # nibble loaded at clk4 rise k holds the four strobe periods before it
    q_rise = np.zeros((4, t.size))
    q_fall = np.zeros((4, t.size))
    loads = np.arange(CLK_START + 0.4e-9, stop, 4e-9)
    for k, load in enumerate(loads):
        span = (t >= load + 0.2e-9) & (t < load + 4.2e-9)
        for j in range(4):
            period = 4 * (k - 1) + j
            if period < 0:
                continue
            rise_bit = decisions[2 * period]
            fall_bit = decisions[2 * period + 1]
            if flip == (k, j):
                rise_bit = 1 - rise_bit
            q_rise[j, span] = VDD * rise_bit
            q_fall[j, span] = VDD * fall_bit

    columns = {"time": t, "v(pad_tx)": pad, "v(pad_rx)": pad, "v(vref)": np.full_like(t, 0.6),
               "v(clk)": clk, "v(clkb)": clkb, "v(clk4)": clk4}
    for j in range(4):
        columns[f"v(qr{j})"] = q_rise[j]
    for j in range(4):
        columns[f"v(qf{j})"] = q_fall[j]
    columns["i(vpin)"] = np.full_like(t, -1e-3)
    columns["i(vshared)"] = np.full_like(t, -8e-3)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.7e")


# ---------------------------------------------------------------------------
# Word order
# ---------------------------------------------------------------------------

def test_words_follow_the_serial_slots():
    serial = list(range(16))
    words = lane.words_for(serial)
    assert [words[0][k] for k in range(8)] == [serial[lane.SERIAL_SLOT[k]] for k in range(8)]
    assert words[1][0] == serial[8 + lane.SERIAL_SLOT[0]]


def test_pwl_steps_at_their_times():
    text = lane.pwl_levels([(1e-9, 0.0), (2e-9, 1.2), (3e-9, 1.2), (4e-9, 0.0)], 40e-12)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 2e-9, 2.04e-9, 4e-9, 4.04e-9])
    assert levels == pytest.approx([0, 0, 1.2, 1.2, 0])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    path = tmp_path_factory.mktemp("lane") / "lane.dat"
    write_lane_data(path)
    return lane.measure(path, prbs.prbs7_period(), VDD, 2)


def test_bits_compared_without_error(clean_run):
    assert clean_run["bits"] >= 127
    assert clean_run["errors"] == 0


def test_margins_are_the_worse_slicer_each(clean_run):
    # crossings at Vref lie half an edge after each bit boundary
    assert clean_run["setup_margin_ps"] == pytest.approx(RISE_SAMPLE * 1e12 - 25, abs=1)
    assert clean_run["hold_margin_ps"] == pytest.approx(525 - FALL_SAMPLE * 1e12, abs=1)
    # each slicer sees the whole eye, edges one UI apart
    assert clean_run["eye_width_ui"] == pytest.approx(1.0, abs=0.005)


def test_energy_books_an_eighth_of_the_shared_supply(clean_run):
    # (1 mA + 8 mA / 8) at 1.2 V over 500 ps a bit
    assert clean_run["energy_pj_per_bit"] == pytest.approx(1.2, rel=0.01)


def test_far_pad_edges(clean_run):
    assert clean_run["far_rise_ps"] == pytest.approx(40, abs=1)
    assert clean_run["far_fall_ps"] == pytest.approx(40, abs=1)


def test_one_wrong_bit_is_counted(tmp_path):
    path = tmp_path / "lane.dat"
    write_lane_data(path, flip=(10, 2))
    figures = lane.measure(path, prbs.prbs7_period(), VDD, 2)
    assert figures["errors"] == 1


def test_short_run_raises(tmp_path):
    path = tmp_path / "lane.dat"
    write_lane_data(path, stop=60e-9)
    with pytest.raises(LaneMeasureError):
        lane.measure(path, prbs.prbs7_period(), VDD, 2)
