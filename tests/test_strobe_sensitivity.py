# ---------------------------------------------------------------------------
# test_strobe_sensitivity.py    sample fit, stops and sensitivity runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import strobe_path  # noqa: E402
from alnstrobe.strobe_path import BufferEdge, Condition, StaticEdge, StrobePathError  # noqa: E402

VDD = 1.2
IREF = 50e-6
SAMPLE = sorted(set(strobe_path.SAMPLE_BASIS) | {strobe_path.REFERENCE})


def cell_delay(cell, count, rising):
    """Cubic in the load count, different for every cell and edge."""
    base = 150e-12 if rising else 160e-12
    return (base + cell * 1e-12 + count * (7e-12 + 0.3e-12 * cell) + 0.4e-12 * count ** 2
            - 0.02e-12 * count ** 3)


def separable(codes, fixed, rising):
    delays = np.array([[cell_delay(cell, strobe_path.load_count(cell, code), rising)
                        for cell in range(1, 17)] for code in codes])
    return delays, fixed + delays.sum(axis=1)


def static_set(codes):
    rise, clk = separable(codes, 900e-12, True)
    fall, clkb = separable(codes, 1400e-12, False)
    return {code: StaticEdge(rise[index], fall[index], clk[index], clkb[index],
                             clkb[index] - 15e-12, 0.0, 0.0)
            for index, code in enumerate(codes)}


# ---------------------------------------------------------------------------
# Sample fit
# ---------------------------------------------------------------------------

def test_sample_basis_leaves_the_check_counts_unmeasured():
    for cell in range(1, 17):
        measured = {strobe_path.load_count(cell, code) for code in strobe_path.SAMPLE_BASIS}
        assert len(measured) == strobe_path.FIT_DEGREE + 1
        assert strobe_path.load_count(cell, strobe_path.REFERENCE) not in measured


def test_fit_table_known_answer():
    counts = np.arange(strobe_path.COUNTS)
    truth = np.array([[cell_delay(cell, count, True) for count in counts]
                      for cell in range(1, 17)])
    table = np.where(np.isin(counts, [0, 2, 6, 8]), truth, np.nan)
    assert strobe_path.fit_table(table) == pytest.approx(truth, abs=1e-18)


def test_fit_table_too_few_counts_or_garbled_raises():
    table = np.full((strobe_path.CELLS, strobe_path.COUNTS), 200e-12)
    table[4, 1:7] = np.nan
    with pytest.raises(StrobePathError, match="cell 5"):
        strobe_path.fit_table(table)
    with pytest.raises(StrobePathError):
        strobe_path.fit_table(np.zeros((15, strobe_path.COUNTS)))


def test_sample_composition_known_answer_at_every_code():
    series, error = strobe_path.compose_static(static_set(SAMPLE), (strobe_path.REFERENCE,),
                                               fit=True)
    _, clk = separable(range(64), 900e-12, True)
    _, clkb = separable(range(64), 1400e-12, False)
    assert series["clk"] == pytest.approx(clk, abs=1e-16)
    assert series["clkb"] == pytest.approx(clkb, abs=1e-16)
    assert error == pytest.approx(0, abs=1e-16)


def test_sample_composition_without_the_fit_raises():
    with pytest.raises(StrobePathError, match="load count"):
        strobe_path.compose_static(static_set(SAMPLE), (strobe_path.REFERENCE,))


def test_sample_composition_error_sees_a_bent_check_in_both_edges():
    for field in ("clk", "clkb"):
        for bend in (4e-12, -4e-12):
            static = static_set(SAMPLE)
            reference = static[strobe_path.REFERENCE]
            static[strobe_path.REFERENCE] = reference._replace(
                **{field: getattr(reference, field) + bend})
            _, error = strobe_path.compose_static(static, (strobe_path.REFERENCE,), fit=True)
            assert error == pytest.approx(4e-12, abs=1e-16)


# ---------------------------------------------------------------------------
# Stops
# ---------------------------------------------------------------------------

def test_bounded_stop_known_answer():
    start = strobe_path.STATIC_START + (strobe_path.STATIC_EDGE - 1) * strobe_path.PERIOD
    margin = strobe_path.STOP_MARGIN
    assert strobe_path.bounded_stop(32, 4e-9) == pytest.approx(start + 4e-9 + margin)
    assert strobe_path.bounded_stop(42, 4e-9) == pytest.approx(
        start + 4e-9 * (1 + 10 * strobe_path.SPAN_BOUND) + margin)
    assert strobe_path.bounded_stop(22, 4e-9) == pytest.approx(
        start + 4e-9 * (1 - 10 * strobe_path.SPAN_FLOOR) + margin)


def test_bounded_stop_covers_a_line_of_the_slowest_and_the_shallowest_steps():
    # 3.9 ns at code 0 with 18 ps steps, and 6.0 ns with the 550 ps span of the
    # delay_span row
    for first, step in ((3.9e-9, 18e-12), (6.0e-9, 550e-12 / 63)):
        clkb = first + np.arange(64) * step
        start = strobe_path.STATIC_START + (strobe_path.STATIC_EDGE - 1) * strobe_path.PERIOD
        for code in range(64):
            stop = strobe_path.bounded_stop(code, clkb[strobe_path.REFERENCE])
            assert stop > start + clkb[code]


class FakeRuns:
    """Static runs from static_set, and the prefixes, codes and stops asked."""

    def __init__(self, monkeypatch):
        self.asked = []
        self.truth = static_set(range(64))
        monkeypatch.setattr(strobe_path, "static_runs", self.static_runs)

    def static_runs(self, header, netlist, vdd, iref, workdir, codes, stops, loads, prefix,
                    edge=1, drift_limit=None):
        self.asked.append((prefix, list(codes), list(stops)))
        return {code: self.truth[code] for code in codes}


def test_path_sweep_sample_runs_the_sample_basis_and_fits(monkeypatch):
    runs = FakeRuns(monkeypatch)
    result = strobe_path.path_sweep("h.spice", "n.spice", VDD, IREF, ".", anchor=False,
                                    basis=strobe_path.SAMPLE_BASIS,
                                    check=(strobe_path.REFERENCE,), fit=True)
    assert [prefix for prefix, _, _ in runs.asked] == ["strobe_path_reference",
                                                        "strobe_path_cells"]
    assert runs.asked[0][1] == [strobe_path.REFERENCE]
    assert sorted(runs.asked[1][1]) == sorted(strobe_path.SAMPLE_BASIS)
    _, clk = separable(range(64), 900e-12, True)
    assert result.clk == pytest.approx(clk, abs=1e-16)
    assert result.composition_error == pytest.approx(0, abs=1e-16)
    for code, stop in zip(*runs.asked[1][1:]):
        assert stop == pytest.approx(strobe_path.bounded_stop(
            code, runs.truth[strobe_path.REFERENCE].clkb))


# ---------------------------------------------------------------------------
# Sensitivity runs
# ---------------------------------------------------------------------------

def test_conditions_raise_one_thing_each():
    nominal, supply, reference = strobe_path.conditions(VDD, IREF)
    assert nominal == Condition("nominal", VDD, IREF)
    assert supply.supply == pytest.approx(1.212) and supply.iref == IREF
    assert reference.supply == VDD and reference.iref == pytest.approx(50.5e-6)


def test_static_deck_raises_the_receive_supply_and_the_reference_alone():
    nominal, supply, reference = strobe_path.conditions(VDD, IREF)
    text = strobe_path.static_deck("h.spice", "n.spice", VDD, IREF, [0, 0, 63], [7e-9] * 3,
                                   "light", "sensitivity", [nominal, supply, reference])
    lines = text.splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert "alter vdd dc = 1.212" in lines[tran[1] - 3:tran[1]]
    assert "alter vstrobe dc = 1.212" in lines[tran[1] - 3:tran[1]]
    assert "alter iref dc = 5e-05" in lines[tran[1] - 3:tran[1]]
    assert "alter vdd dc = 1.2" in lines[tran[2] - 3:tran[2]]
    assert "alter iref dc = 5.05e-05" in lines[tran[2] - 3:tran[2]]
    assert "wrdata sensitivity_00_supply.dat" in text
    assert "wrdata sensitivity_63_reference.dat" in text

    # the bench's own sources keep the nominal supply
    assert "vtrue true_source 0 pulse(0 1.2 " in text
    assert "vpad pad_source 0 0.72" in text
    with pytest.raises(StrobePathError):
        strobe_path.static_deck("h.spice", "n.spice", VDD, IREF, [0, 63], [7e-9] * 2,
                                "light", "sensitivity", [nominal])


def sensitivity_set(supply_shift, reference_shift):
    """Nominal, supply and reference runs at codes 0 and 63, with the shifts
    (s) as (clk, clkb) pairs by code."""
    static = {}
    for code in (0, 63):
        base = StaticEdge(None, None, 3e-9 + code * 18e-12, 3.5e-9 + code * 18e-12, 0.0, 0.0,
                          0.0)
        static["nominal", code] = base
        for name, shift in (("supply", supply_shift), ("reference", reference_shift)):
            clk, clkb = shift[code]
            static[name, code] = base._replace(clk=base.clk + clk, clkb=base.clkb + clkb)
    return static


BUFFERS = {"light": BufferEdge(250e-12, 750e-12, 754e-12),
           "pins": BufferEdge(264e-12, 765e-12, 771e-12)}


def test_sensitivities_known_answer():
    supply = {0: (-6e-12, -5e-12), 63: (9e-12, 11e-12)}
    reference = {0: (-20e-12, -19e-12), 63: (-24e-12, -23e-12)}
    # the pins slow down by 1 ps more than the light buffer on clk at the raised supply
    raised = {"light": BufferEdge(248e-12, 747e-12, 751e-12),
              "pins": BufferEdge(263e-12, 762e-12, 768e-12)}
    result = strobe_path.sensitivities(sensitivity_set(supply, reference), BUFFERS, raised)
    assert result.supply[0] == pytest.approx((-5.0, -5.0))
    assert result.supply[63] == pytest.approx((10.0, 11.0))
    assert result.reference[0] == pytest.approx((-20.0, -19.0))
    assert result.reference[63] == pytest.approx((-24.0, -23.0))

    # a raise of 2% halves every figure
    halved = strobe_path.sensitivities(sensitivity_set(supply, reference), BUFFERS, raised,
                                       rise=0.02)
    assert halved.reference[63] == pytest.approx((-12.0, -11.5))


def test_sensitivities_missing_run_or_buffer_raises():
    shift = {0: (1e-12, 1e-12), 63: (1e-12, 1e-12)}
    static = sensitivity_set(shift, shift)
    del static["reference", 63]
    with pytest.raises(StrobePathError, match="reference"):
        strobe_path.sensitivities(static, BUFFERS, BUFFERS)
    with pytest.raises(StrobePathError, match="pins"):
        strobe_path.sensitivities(sensitivity_set(shift, shift), BUFFERS,
                                  {"light": BUFFERS["light"]})
    with pytest.raises(StrobePathError, match="nominal"):
        strobe_path.sensitivities({}, BUFFERS, BUFFERS)


def test_sensitivity_runs_stop_past_each_clkb_and_read_every_condition(tmp_path, monkeypatch):
    decks = []
    read = []
    monkeypatch.setattr(strobe_path.bench, "ngspice", lambda path, name: decks.append(path))

    def read_static(workdir, prefix, code, vdd, edge=3, drift_limit=None, condition=None):
        read.append((condition.name, code, vdd))
        shift = {"nominal": 0.0, "supply": 2e-12, "reference": -10e-12}[condition.name]
        return StaticEdge(None, None, 3e-9 + shift, 3.5e-9 + shift, 0.0, 0.0, 0.0)

    monkeypatch.setattr(strobe_path, "read_static", read_static)
    monkeypatch.setattr(strobe_path, "buffer_runs",
                        lambda header, netlist, vdd, workdir, loads, name: BUFFERS)
    result = strobe_path.sensitivity_runs("h.spice", "n.spice", VDD, IREF, tmp_path,
                                          {0: 3.9e-9, 63: 5.0e-9}, BUFFERS)
    assert len(decks) == 1 and len(read) == 6
    assert ("supply", 63, pytest.approx(1.212)) in read
    assert result.supply[0] == pytest.approx((2.0, 2.0))
    assert result.reference[63] == pytest.approx((-10.0, -10.0))
    text = decks[0].read_text()
    stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    start = strobe_path.STATIC_START + (strobe_path.STATIC_EDGE - 1) * strobe_path.PERIOD
    assert min(stops[0::2]) > start + 3.9e-9 * 1.02
    assert min(stops[1::2]) > start + 5.0e-9 * 1.02
