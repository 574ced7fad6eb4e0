# ---------------------------------------------------------------------------
# test_clock_decks.py    serializer and rx_clocks decks on stand-in clocks
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from deck_figures import run_figures

ROOT = Path(__file__).resolve().parent.parent
SERIALIZER = ROOT / "benches" / "serializer.sp"
RX_CLOCKS = ROOT / "benches" / "rx_clocks.sp"
VDD = 1.2

TREES = ["xdata.xtree.c1tl", "xstrobe.xtrue.xtree.c1tl", "xstrobe.xcomp.xtree.c1tl"] + \
        [f"xt{tree}.c1tl" for tree in range(1, 8)]


def stand_in_deck(deck, sources):
    """The deck's own sources and measurement, its cells replaced by sources."""
    lines = []
    for line in deck.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include" or word.startswith("x"):
            continue
        if word == ".control":
            lines += [f".param vdd={VDD}"] + sources
        lines.append(line)
    return "\n".join(lines) + "\n"


def pwl(name, node, rises, falls, start_high=False):
    """A 20 ps ramp through mid-supply at each time given, in ns."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    level = VDD if start_high else 0.0
    points = [f"0 {level}"]
    for time, high in edges:
        points.append(f"{time - 0.01:.4f}n {level}")
        level = VDD if high else 0.0
        points.append(f"{time + 0.01:.4f}n {level}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


# ---------------------------------------------------------------------------
# rx_clocks
# ---------------------------------------------------------------------------

CLK = [1.3 + k for k in range(6)]


def rx_sources(clkb_shift=(), clk4=((1.7, 5.7), (3.7,)), clk4_high=False, gate=0.6, clk=CLK):
    """clk rising at CLK, clkb parked high and rising half a period after each
    clk rise, except the shifts (rise, ps)."""
    shift = dict(clkb_shift)
    clkb = [time + 0.5 + shift.get(k, 0.0) * 1e-3 for k, time in enumerate(clk[:5])]
    return [
        pwl("Vsclk", "clk", clk, [time + 0.5 for time in clk]),
        pwl("Vsclkb", "clkb", clkb, clk[:5], start_high=True),
        pwl("Vsclk4", "clk4", clk4[0], clk4[1], start_high=clk4_high),
        pwl("Vsgate", "gate", [gate], []),
    ]


def rx_figures(tmp_path, sources):
    return run_figures(tmp_path, stand_in_deck(RX_CLOCKS, sources), "rx_clocks.sp")


def test_rx_clocks_known_answer(tmp_path):
    found, _ = rx_figures(tmp_path, rx_sources([(2, 7.0)]))
    assert found["skew_ps"] == pytest.approx(7.0, abs=0.05)
    assert found["divider_edges"] == 1
    assert found["clk_before_gate"] == 0


def test_rx_clocks_worst_skew_in_both_orders(tmp_path):
    for shifts in ([(0, 4.0), (4, -9.0)], [(0, -9.0), (4, 4.0)]):
        found, _ = rx_figures(tmp_path, rx_sources(shifts))
        assert found["skew_ps"] == pytest.approx(9.0, abs=0.05)


def test_rx_clocks_divider_in_another_phase(tmp_path):
    found, _ = rx_figures(tmp_path, rx_sources(clk4=((3.7,), (1.7, 5.7)), clk4_high=True))
    assert found["divider_edges"] == 3


def test_rx_clocks_clk_ahead_of_the_gate(tmp_path):
    found, _ = rx_figures(tmp_path, rx_sources(gate=1.5))
    assert found["clk_before_gate"] == 1


@pytest.mark.parametrize("case", ["clk4_stuck", "clk_short"])
def test_rx_clocks_missing_edges_give_no_figures(tmp_path, case):
    if case == "clk4_stuck":
        sources = rx_sources(clk4=((), ()))
    else:
        sources = rx_sources(clk=CLK[:5])
    found, output = rx_figures(tmp_path, sources)
    assert not {"skew_ps", "divider_edges", "clk_before_gate"} & set(found)
    assert "clock edges not found" in output


# ---------------------------------------------------------------------------
# serializer
# ---------------------------------------------------------------------------

def tree_sources(late=None, pair_ps=0.0, drop=None):
    """c1 at every tree rising at 5.2 ns and falling at 5.7 ns, with one tree's
    edge late by (tree, edge, ps) and the data tree's complement pair_ps late."""
    sources = [f"Vsupply vdd 0 {VDD}"]
    for tree, node in enumerate(TREES):
        if node == drop:
            continue
        rise, fall = 5.2, 5.7
        if late and late[0] == tree:
            rise += late[2] * 1e-3 if late[1] == "rise" else 0.0
            fall += late[2] * 1e-3 if late[1] == "fall" else 0.0
        sources.append(pwl(f"Vtree{tree}", node, [rise, rise + 1.0], [fall]))
    shift = pair_ps * 1e-3
    sources.append(pwl("Vpair", "xdata.xtree.c1cl", [5.7 + shift], [5.2 + shift, 6.2 + shift],
                       start_high=True))
    return sources


def tree_figures(tmp_path, sources):
    return run_figures(tmp_path, stand_in_deck(SERIALIZER, sources), "serializer.sp")


def test_serializer_known_answer(tmp_path):
    found, _ = tree_figures(tmp_path, tree_sources(late=(4, "fall", 6.0), pair_ps=3.0))
    assert found["tree_skew_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["c1_pair_skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["c1_duty_pct"] == pytest.approx(50.0, abs=0.01)


def test_serializer_late_and_early_trees(tmp_path):
    for late in ((0, "rise", -8.0), (9, "rise", 8.0)):
        found, _ = tree_figures(tmp_path, tree_sources(late=late))
        assert found["tree_skew_ps"] == pytest.approx(8.0, abs=0.05)


def test_serializer_duty_follows_the_data_tree(tmp_path):
    found, _ = tree_figures(tmp_path, tree_sources(late=(0, "fall", 20.0)))
    assert found["c1_duty_pct"] == pytest.approx(52.0, abs=0.01)
    assert found["tree_skew_ps"] == pytest.approx(20.0, abs=0.05)


def test_serializer_missing_tree_gives_no_figures(tmp_path):
    sources = tree_sources(drop="xt5.c1tl") + ["Vflat xt5.c1tl 0 0"]
    found, output = tree_figures(tmp_path, sources)
    assert not {"tree_skew_ps", "c1_pair_skew_ps", "c1_duty_pct"} & set(found)
    assert "clock edges not found" in output
