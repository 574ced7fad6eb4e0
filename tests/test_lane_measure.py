# ---------------------------------------------------------------------------
# test_lane_measure.py    lane measurement known-answer checks
# ---------------------------------------------------------------------------
import importlib
import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import lane_measure  # noqa: E402
from alnstrobe.lane_measure import (EdgeTimes, EyeMargins, LaneMeasureError,  # noqa: E402
                                    bits_from_deserializers, compare_bits,
                                    energy_pj_per_bit, eye_margins, rise_time_10_90,
                                    worst_of)
from alnstrobe.prbs import prbs7, prbs7_period  # noqa: E402
from alnstrobe.waveform import (WaveformError, crossings, integrate,  # noqa: E402
                                read_wrdata, sample)

PS = 1e-12
UI = 500 * PS
VDD = 1.2


def pwl(corners_ps, values, grid_ps):
    """Piecewise-linear waveform on an integer picosecond grid."""
    t = np.arange(grid_ps + 1) * PS
    return t, np.interp(t, np.asarray(corners_ps) * PS, values)


def data_waveform(bits, edge_ps, ramp_ps=100):
    """Trapezoid data with each transition centred on its given time."""
    corners, values = [0], [VDD * bits[0]]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            corners += [edge_ps[n] - ramp_ps / 2, edge_ps[n] + ramp_ps / 2]
            values += [VDD * bits[n - 1], VDD * bits[n]]
    corners.append(500 * len(bits))
    values.append(VDD * bits[-1])
    return pwl(corners, values, 500 * len(bits))


# ---------------------------------------------------------------------------
# wrdata reader
# ---------------------------------------------------------------------------

def test_read_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt", ["v(pad_rx)", "i(vdd_pin)"])
    assert list(data) == ["time", "v(pad_rx)", "v(vref)", "i(vdd_pin)"]
    assert data["time"][-1] == pytest.approx(40 * PS)
    assert data["v(pad_rx)"][2] == pytest.approx(0.6)
    assert data["i(vdd_pin)"][2] == pytest.approx(-4e-3)


@pytest.mark.parametrize("name, message", [
    ("wrdata_truncated.txt", "values for 4 columns"),
    ("wrdata_text.txt", "not a number"),
    ("wrdata_columns.txt", "values for 3 columns"),
    ("wrdata_time.txt", "does not increase"),
    ("wrdata_no_header.txt", "header must start"),
])
def test_garbled_files_raise(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(empty)
    header_only = tmp_path / "header.txt"
    header_only.write_text(" time  v(pad_rx)\n")
    with pytest.raises(WaveformError, match="0 data rows"):
        read_wrdata(header_only)


def test_missing_vector_raises():
    with pytest.raises(WaveformError, match="v\\(clk_rise\\)"):
        read_wrdata(CASES / "wrdata_good.txt", ["v(pad_rx)", "v(clk_rise)"])


# ---------------------------------------------------------------------------
# Waveform arithmetic
# ---------------------------------------------------------------------------

def test_crossings_of_a_triangle():
    t = np.array([0, 100, 300, 400]) * PS
    v = np.array([0.0, 1.0, -1.0, 0.5])
    assert crossings(t, v, 0.5, "rise") / PS == pytest.approx([50, 400])
    assert crossings(t, v, 0.5, "fall") / PS == pytest.approx([150])
    assert crossings(t, v, 0.5, "both") / PS == pytest.approx([50, 150, 400])
    assert crossings(t, v, -0.5, "fall") / PS == pytest.approx([250])
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")


def test_crossing_on_a_sample_counted_once():
    t = np.array([0, 1, 2, 3]) * PS
    v = np.array([0.0, 0.5, 1.0, 0.0])
    assert crossings(t, v, 0.5, "both") / PS == pytest.approx([1, 2.5])


def test_crossings_against_a_reference_waveform():
    t = np.array([0, 100, 200]) * PS
    v = np.array([0.0, 1.0, 1.0])
    reference = np.array([0.4, 0.4, 1.2])
    # rises through 0.4 at 40 ps, then the reference overtakes it at 175 ps
    assert crossings(t, v, reference, "rise") / PS == pytest.approx([40])
    assert crossings(t, v, reference, "fall") / PS == pytest.approx([175])


def test_sample_interpolates_and_never_extrapolates():
    t = np.array([0, 100]) * PS
    v = np.array([0.0, 1.0])
    assert sample(t, v, [25 * PS, 100 * PS]) == pytest.approx([0.25, 1.0])
    with pytest.raises(WaveformError):
        sample(t, v, [101 * PS])
    with pytest.raises(WaveformError):
        sample(t[::-1], v, [50 * PS])


def test_integrate_by_trapezoids():
    t = np.array([0, 100, 300]) * PS
    y = np.array([1.0, 3.0, 0.0])
    # 2 x 100 + 1.5 x 200, where either rectangle rule gives 300 or 700
    assert integrate(t, y) == pytest.approx(500 * PS)
    # window cut inside segments, ends interpolated to 2.0 and 1.5
    assert integrate(t, y, 50 * PS, 200 * PS) == pytest.approx(350 * PS)
    with pytest.raises(WaveformError):
        integrate(t, y, 50 * PS, 350 * PS)
    with pytest.raises(WaveformError):
        integrate(t, y, 100 * PS, 100 * PS)


# ---------------------------------------------------------------------------
# Bit comparison
# ---------------------------------------------------------------------------

def delayed_stream(latency, count):
    sent = prbs7_period()
    return sent, sent[(np.arange(count) - latency) % sent.size]


@pytest.mark.parametrize("latency", [0, 37, 126])
def test_compare_finds_latency(latency):
    sent, received = delayed_stream(latency, 300)
    assert compare_bits(received, sent, min_bits=254) == (latency, 300, 0)


@pytest.mark.parametrize("stride, errors", [(10, 30), (5, 60)])
def test_compare_counts_every_error(stride, errors):
    sent, received = delayed_stream(53, 300)
    received = received.copy()
    received[::stride] ^= 1
    assert compare_bits(received, sent, min_bits=254) == (53, 300, errors)


def test_compare_too_few_bits_raises():
    sent, received = delayed_stream(5, 200)
    with pytest.raises(LaneMeasureError, match="at least 254"):
        compare_bits(received, sent, min_bits=254)


@pytest.mark.parametrize("stream", ["stuck0", "stuck1", "inverted", "random"])
def test_compare_without_clear_peak_raises(stream):
    sent, received = delayed_stream(20, 300)
    streams = {
        "stuck0": np.zeros(300, dtype=np.uint8),
        "stuck1": np.ones(300, dtype=np.uint8),
        "inverted": 1 - received,
        "random": np.random.default_rng(7).integers(0, 2, 300),
    }
    with pytest.raises(LaneMeasureError, match="no clear alignment"):
        compare_bits(streams[stream], sent, min_bits=254)


def test_compare_short_period_pattern_raises():
    clock = np.tile([1, 0], 150)
    with pytest.raises(LaneMeasureError, match="no clear alignment"):
        compare_bits(clock, np.array([1, 0, 1, 0, 1, 0]), min_bits=254)


def test_compare_rejects_non_bits():
    sent, received = delayed_stream(0, 300)
    received = received.astype(float)
    received[3] = 0.5
    with pytest.raises(LaneMeasureError, match="other than 0 and 1"):
        compare_bits(received, sent, min_bits=254)


# ---------------------------------------------------------------------------
# Eye margins
# ---------------------------------------------------------------------------
# PRBS7 bits at 500 ps with 100 ps ramps, each crossing moved from its bit
# boundary by one of -18, -6, +6 and +18 ps in turn, a 36 ps band. The eye
# runs from 18 to 482 ps after each boundary, 464 ps wide wherever the
# clock sits. Each slicer's clock rises every 1 ns at a given time after an
# even or an odd boundary.

BAND_PS = (-18, -6, 6, 18)
BAND_BITS = prbs7_period()[:64]
BAND_EDGES_PS = [500 * n + BAND_PS[n % 4] for n in range(64)]
BAND_START = 1000 * PS
BAND_STOP = 31000 * PS


def band_waveform():
    return data_waveform(BAND_BITS, BAND_EDGES_PS)


def clock_edges(after_boundary_ps, odd=False):
    first = 500 * odd + after_boundary_ps
    return (np.arange(first, 32000, 1000)) * PS


def band_eye(module, after_boundary_ps, odd=False, vref=0.6):
    t, v = band_waveform()
    return module.eye_margins(t, v, vref, clock_edges(after_boundary_ps, odd), UI,
                              start=BAND_START, stop=BAND_STOP)


def check_eye(module):
    assert tuple(band_eye(module, 292)) == pytest.approx((274, 190, 0.928), abs=1e-6)
    assert tuple(band_eye(module, 10)) == pytest.approx((-8, 472, 0.928), abs=1e-6)


@pytest.mark.parametrize("after_boundary_ps, expected", [
    (250, (232, 232)),
    (292, (274, 190)),
    (208, (190, 274)),
])
def test_eye_known_answer(after_boundary_ps, expected):
    eye = band_eye(lane_measure, after_boundary_ps)
    assert (eye.setup_ps, eye.hold_ps) == pytest.approx(expected, abs=1e-6)
    assert eye.eye_width_ui == pytest.approx(0.928, abs=1e-9)


@pytest.mark.parametrize("after_boundary_ps, expected", [
    (10, (-8, 472)),
    (-10, (472, -8)),
    (0, (-18, 482)),
])
def test_eye_sample_inside_the_band_is_negative(after_boundary_ps, expected):
    # the band straddles the sampling instant, so the fold splits it in two
    eye = band_eye(lane_measure, after_boundary_ps + 1000)
    assert (eye.setup_ps, eye.hold_ps) == pytest.approx(expected, abs=1e-6)
    assert eye.eye_width_ui == pytest.approx(0.928, abs=1e-9)


def test_eye_follows_vref():
    # at 0.72 V rising crossings move 10 ps late and falling ones 10 ps early
    bits = BAND_BITS
    t, v = data_waveform(bits, [500 * n for n in range(64)])
    edges = clock_edges(250)
    by_level = eye_margins(t, v, 0.72, edges, UI, start=BAND_START, stop=BAND_STOP)
    by_waveform = eye_margins(t, v, np.full(t.shape, 0.72), edges, UI,
                              start=BAND_START, stop=BAND_STOP)
    for eye in (by_level, by_waveform):
        assert tuple(eye) == pytest.approx((240, 240, 0.96), abs=1e-6)


def test_eye_each_slicer_against_its_own_clock():
    # the fall slicer's clock is 40 ps later, which would widen a shared band
    rise = band_eye(lane_measure, 250)
    fall = band_eye(lane_measure, 290, odd=True)
    assert tuple(rise) == pytest.approx((232, 232, 0.928), abs=1e-6)
    assert tuple(fall) == pytest.approx((272, 192, 0.928), abs=1e-6)
    for first, second in ((rise, fall), (fall, rise)):
        assert tuple(worst_of(first, second)) == pytest.approx((232, 192, 0.928), abs=1e-6)


def test_eye_counts_only_the_window():
    # a late crossing outside the window leaves the eye as it was
    t, v = band_waveform()
    v = v.copy()
    v[(t > 31200 * PS) & (t < 31300 * PS)] = 1.2 - v[(t > 31200 * PS) & (t < 31300 * PS)]
    eye = eye_margins(t, v, 0.6, clock_edges(250), UI, start=BAND_START, stop=BAND_STOP)
    assert tuple(eye) == pytest.approx((232, 232, 0.928), abs=1e-6)


def test_eye_bad_inputs_raise():
    t, v = band_waveform()
    edges = clock_edges(250)
    window = {"start": BAND_START, "stop": BAND_STOP}
    with pytest.raises(LaneMeasureError, match="0 Vref crossings"):
        eye_margins(t, np.zeros(t.shape), 0.6, edges, UI, **window)
    garbled = v.copy()
    garbled[500] = np.nan
    with pytest.raises(LaneMeasureError, match="non-finite"):
        eye_margins(t, garbled, 0.6, edges, UI, **window)
    with pytest.raises(LaneMeasureError, match="shapes differ"):
        eye_margins(t, v[:-1], 0.6, edges, UI, **window)
    with pytest.raises(LaneMeasureError, match="no clock edges"):
        eye_margins(t, v, 0.6, [], UI, **window)
    with pytest.raises(LaneMeasureError, match="increase"):
        eye_margins(t, v, 0.6, edges[::-1], UI, **window)
    with pytest.raises(LaneMeasureError, match="outside"):
        eye_margins(t, v, 0.6, edges, UI, start=BAND_START, stop=40000 * PS)
    with pytest.raises(LaneMeasureError, match="empty window"):
        eye_margins(t, v, 0.6, edges, UI, start=BAND_STOP, stop=BAND_START)
    with pytest.raises(LaneMeasureError, match="unit interval"):
        eye_margins(t, v, 0.6, edges, 0.0, **window)


def check_worst(module):
    a = module.EyeMargins(300.0, 200.0, 1.0)
    b = module.EyeMargins(250.0, 260.0, 1.02)
    for first, second in ((a, b), (b, a)):
        worst = module.worst_of(first, second)
        assert tuple(worst) == (250.0, 200.0, 1.0)


def test_worst_of_in_both_orders():
    check_worst(lane_measure)


def test_worst_of_rejects_nan_and_other_kinds():
    good = EyeMargins(300.0, 200.0, 1.0)
    with pytest.raises(LaneMeasureError):
        worst_of(good, EyeMargins(float("nan"), 200.0, 1.0))
    with pytest.raises(LaneMeasureError):
        worst_of(EyeMargins(300.0, float("nan"), 1.0), good)
    with pytest.raises(LaneMeasureError):
        worst_of(EdgeTimes(100.0, 90.0), EdgeTimes(110.0, 80.0))


# ---------------------------------------------------------------------------
# Edge times
# ---------------------------------------------------------------------------
# 10 to 90% of a linear full-swing ramp is 0.8 of the ramp. Rises of 150 and
# 200 ps give 120 and 160 ps, falls of 100 and 125 ps give 80 and 100 ps.
# A pulse to 0.8 V and an 800 ps rise (640 ps, beyond one UI) do not count.

EDGE_SEGMENTS = {
    "rise150": ([0, 150], [0.0, VDD]),
    "rise200": ([0, 200], [0.0, VDD]),
    "fall100": ([0, 100], [VDD, 0.0]),
    "fall125": ([0, 125], [VDD, 0.0]),
    "partial": ([0, 100, 200, 300], [0.0, 0.8, 0.8, 0.0]),
    "slow": ([0, 800], [0.0, VDD]),
    "slowfall": ([0, 800], [VDD, 0.0]),
}


def edge_waveform(order):
    corners, values, start = [0], [0.0], 200
    for name in order:
        offsets, levels = EDGE_SEGMENTS[name]
        corners += [start + offset for offset in offsets]
        values += levels
        start = corners[-1] + 400
    corners.append(start)
    values.append(values[-1])
    return pwl(corners, values, start)


@pytest.mark.parametrize("order", [
    ["rise150", "fall100", "partial", "rise200", "fall125", "slow", "slowfall"],
    ["slow", "slowfall", "rise200", "fall125", "partial", "rise150", "fall100"],
])
def test_rise_time_known_answer(order):
    t, v = edge_waveform(order)
    edges = rise_time_10_90(t, v, VDD, UI)
    assert edges.rise_ps == pytest.approx(160, abs=1e-3)
    assert edges.fall_ps == pytest.approx(100, abs=1e-3)


def test_rise_time_without_full_swing_raises():
    t, v = edge_waveform(["partial", "slow", "slowfall"])
    with pytest.raises(LaneMeasureError, match="0 full-swing rising"):
        rise_time_10_90(t, v, VDD, UI)
    t, v = edge_waveform(["rise150"])
    with pytest.raises(LaneMeasureError, match="0 falling"):
        rise_time_10_90(t, v, VDD, UI)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------
# From 2 to 8 ns (12 bits) the pin's supply delivers 1 mA and the strobe's
# 4 mA at 1.2 V: 7.2 pJ plus 28.8 pJ / 8, or 0.9 pJ a bit. A 100 mA spike
# before 1 ns lies outside the window.

def energy_inputs():
    t = np.linspace(0, 10e-9, 1001)
    pin = np.where(t < 1e-9, -0.1, -1e-3)
    strobe = np.full(t.shape, -4e-3)
    return t, {"vdd_pin": pin, "vdd_strobe": strobe}, {"vdd_pin": 1.0, "vdd_strobe": 1 / 8}


def check_energy(module):
    t, currents, share = energy_inputs()
    energy = module.energy_pj_per_bit(t, currents, VDD, 12, share, start=2e-9, stop=8e-9)
    assert energy == pytest.approx(0.9, rel=1e-9)


def test_energy_known_answer():
    check_energy(lane_measure)


def test_energy_bad_inputs_raise():
    t, currents, share = energy_inputs()
    flipped = {name: -current for name, current in currents.items()}
    with pytest.raises(LaneMeasureError, match="absorbs"):
        energy_pj_per_bit(t, flipped, VDD, 12, share, start=2e-9, stop=8e-9)
    with pytest.raises(LaneMeasureError, match="differ"):
        energy_pj_per_bit(t, currents, VDD, 12, {"vdd_pin": 1.0}, start=2e-9, stop=8e-9)
    with pytest.raises(LaneMeasureError, match="bit count"):
        energy_pj_per_bit(t, currents, VDD, 0, share, start=2e-9, stop=8e-9)
    with pytest.raises(LaneMeasureError, match="share"):
        energy_pj_per_bit(t, currents, VDD, 12, {"vdd_pin": 1.0, "vdd_strobe": 8.0},
                          start=2e-9, stop=8e-9)
    with pytest.raises(WaveformError):
        energy_pj_per_bit(t, currents, VDD, 12, share, start=2e-9, stop=11e-9)


# ---------------------------------------------------------------------------
# Deserializer outputs
# ---------------------------------------------------------------------------
# Two words of serial bits. With q0 earliest and the rise slicer first,
# rise q_j holds bit 2j of the word and fall q_j bit 2j+1. Outputs change
# between words with 50 ps ramps and are sampled mid-word.

WORDS = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0])
WORD_NS = 4


def deserializer_outputs():
    edges = [0, WORD_NS * 1000 - 25, WORD_NS * 1000 + 25, 2 * WORD_NS * 1000]

    def output(position):
        levels = WORDS.reshape(2, 8)[:, position] * VDD
        values = [levels[0], levels[0], levels[1], levels[1]]
        return pwl(edges, values, 2 * WORD_NS * 1000)

    t = output(0)[0]
    rise = [output(2 * j)[1] for j in range(4)]
    fall = [output(2 * j + 1)[1] for j in range(4)]
    instants = (np.arange(2) * WORD_NS + WORD_NS / 2) * 1e-9
    return t, rise, fall, instants


def test_deserializer_default_order():
    t, rise, fall, instants = deserializer_outputs()
    bits = bits_from_deserializers(t, rise, fall, instants, VDD)
    assert bits.tolist() == WORDS.tolist()


def test_deserializer_reversed_order():
    # q3 earliest and the fall slicer first read each word backwards
    t, rise, fall, instants = deserializer_outputs()
    bits = bits_from_deserializers(t, rise, fall, instants, VDD,
                                   earliest=(3, 2, 1, 0), rise_first=False)
    assert bits.tolist() == WORDS.reshape(2, 8)[:, ::-1].reshape(-1).tolist()


def test_deserializer_bad_inputs_raise():
    t, rise, fall, instants = deserializer_outputs()
    changing = [j for j in range(4) if WORDS[2 * j] != WORDS[8 + 2 * j]][0]
    with pytest.raises(LaneMeasureError, match="between logic levels"):
        bits_from_deserializers(t, rise, fall, [WORD_NS * 1e-9], VDD)
    with pytest.raises(LaneMeasureError, match=f"rise q{changing}"):
        bits_from_deserializers(t, rise, fall, [WORD_NS * 1e-9], VDD)
    with pytest.raises(LaneMeasureError, match="outside"):
        bits_from_deserializers(t, rise, fall, [9e-9], VDD)
    with pytest.raises(LaneMeasureError, match="four outputs"):
        bits_from_deserializers(t, rise[:3], fall, instants, VDD)
    with pytest.raises(LaneMeasureError, match="earliest"):
        bits_from_deserializers(t, rise, fall, instants, VDD, earliest=(0, 1, 1, 3))


# ---------------------------------------------------------------------------
# Planted bugs
# ---------------------------------------------------------------------------
# Each patch in cases/ is applied to a copy of the package, and the
# known-answer check above must then fail.

def apply_patch(source, patch):
    """Apply a unified diff by matching each hunk's old text exactly once."""
    lines = patch.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("@@"))
    hunks, current = [], None
    for line in lines[start:]:
        if line.startswith("@@"):
            current = ([], [])
            hunks.append(current)
        elif line.startswith((" ", "-", "+")) or line == "":
            text = line[1:]
            if not line.startswith("+"):
                current[0].append(text)
            if not line.startswith("-"):
                current[1].append(text)
    for old, new in hunks:
        old_text, new_text = "\n".join(old) + "\n", "\n".join(new) + "\n"
        assert source.count(old_text) == 1, "patch does not match the source"
        source = source.replace(old_text, new_text)
    return source


def mutant(tmp_path, patch_name):
    name = "mutant_" + patch_name.split(".")[0]
    package = tmp_path / name
    shutil.copytree(ROOT / "python" / "alnstrobe", package)
    target = package / "lane_measure.py"
    original = target.read_text()
    patched = apply_patch(original, (CASES / patch_name).read_text())
    assert patched != original
    target.write_text(patched)

    spec = importlib.util.spec_from_file_location(
        name, package / "__init__.py", submodule_search_locations=[str(package)])
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return importlib.import_module(name + ".lane_measure")


@pytest.mark.parametrize("patch_name, check", [
    ("bug_eye_swap.patch", check_eye),
    ("bug_eye_sign.patch", check_eye),
    ("bug_eye_half.patch", check_eye),
    ("bug_eye_window.patch", check_eye),
    ("bug_worst_max.patch", check_worst),
    ("bug_energy_sign.patch", check_energy),
])
def test_planted_bug_is_caught(tmp_path, patch_name, check):
    module = mutant(tmp_path, patch_name)
    try:
        with pytest.raises((AssertionError, ValueError)):
            check(module)
    finally:
        for key in [key for key in sys.modules if key.startswith("mutant_")]:
            del sys.modules[key]
