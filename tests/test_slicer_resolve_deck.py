# ---------------------------------------------------------------------------
# test_slicer_resolve_deck.py    slicer resolve deck on a stand-in slicer
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from deck_figures import run_figures, stand_in_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer_resolve.sp"

CODE = "(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5))/1.2"
OFFSET = f"-0.12 + 0.0035*{CODE}"

# The stand-in slicer compares in - ref with an offset that follows the trim
# bits, samples at the clk edge in a master-slave pair and delays its rising
# and falling outputs by lines of their own. The flip-flop is a pair of the
# same kind on clkb behind a setup line. Its supply current follows Vref,
# and its kick-back is a 1 fF capacitor from a copy of clk, 50 ps late and
# scaled by the decision, which is off in the trim search (swing = 0). Gear
# integration keeps the 1 ps sample-and-hold nodes from ringing.
STAND_IN = """
.param vdd=1.2
.func open_low(x)  {{0.5 - 0.5*tanh((x - 0.3)/0.01)}}
.func open_high(x) {{0.5 + 0.5*tanh((x - 0.6)/0.005)}}
.option method=gear

* clock buffers
Bclk      clk         0 v = 1.2 - v(clock_drive)
{clkb}

* decision, sampled on clk
Bdecide   decide      0 v = 0.6 + 0.6*tanh((v(in) - v(ref) - ({offset}))/1e-4)
{slicer_pair}

* output, rising and falling edges delayed apart
Bcopy     slave_copy  0 v = v(slave)
Trise     slave_copy  0 late_rise 0 z0=50 td={rise}p
Rrise     late_rise   0 50
Tfall     slave_copy  0 late_fall 0 z0=50 td={fall}p
Rfall     late_fall   0 50
{out}

* input, supply and kick-back
Cin       in          0 {input_cap}
Bsupply   vdd_slicer  0 i = {supply}
Tkick     clk         0 clk_late 0 z0=50 td=50p
Rkick     clk_late    0 50
Bkicker   kicker_step 0 v = v(clk_late)*({kick})*{{swing}}/0.02
Rkicker   kicker_step kicker 50
Ckicker   kicker      0 1p
Ckick     kicker      ref 1f

* flip-flop on clkb
{setup}
{flop_pair}
"""


def sample_pair(data, clock, master, slave):
    """Master tracking data while clock is low, slave taking it while high."""
    lines = []
    for node, source, opening in ((master, data, "open_low"), (slave, master, "open_high")):
        lines += [f"B{node:<8} 0 {node:<11} i = (v({source}) - v({node}))*{opening}(v({clock}))",
                  f"C{node:<8} {node:<11} 0 1p",
                  f"R{node:<8} {node:<11} 0 1T"]
    return "\n".join(lines)


def stand_in(rise=200, fall=150, offset=OFFSET, setup=0, kick="0",
             supply="100u + 100u*v(ref)", input_cap="30f", clkb_late=0, out=None):
    join = "min" if rise >= fall else "max"
    if clkb_late:
        clkb = "\n".join(["Bclkb     clkb_early  0 v = 1.2 - v(clockb_drive)",
                          f"Tclkb     clkb_early  0 clkb 0 z0=50 td={clkb_late}p",
                          "Rclkb     clkb        0 50"])
    else:
        clkb = "Bclkb     clkb        0 v = 1.2 - v(clockb_drive)"
    if setup:
        setup_line = "\n".join([f"Tsetup    out         0 d_late 0 z0=50 td={setup}p",
                                "Rsetup    d_late      0 50"])
    else:
        setup_line = "Rsetup    out         d_late 1"
    out = out or f"Bout      out         0 v = {join}(v(late_rise), v(late_fall))"
    return STAND_IN.format(clkb=clkb, offset=offset, rise=rise, fall=fall, out=out,
                           input_cap=input_cap, supply=supply, kick=kick, setup=setup_line,
                           slicer_pair=sample_pair("decide", "clk", "master", "slave"),
                           flop_pair=sample_pair("d_late", "clkb", "ffm", "capture"))


def figures(tmp_path, **options):
    text = stand_in_deck(DECK, stand_in(**options))
    return run_figures(tmp_path, text, "slicer.sp")


def deck_share_f():
    """Capacitance of the deck's Cshare line, in farads."""
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("Cshare"))
    value = line.split()[3]
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def ripple_mv(amplitude, step=0.1e-12):
    """Peak-to-peak of ref for kicks of amplitude[cycle] * 1.2 V through 1 fF.

    The kicker follows clk 50 ps late through 50 ohm and 1 pF, and ref is
    the deck's 1 kohm and its share of the Vref decoupling, so the answer
    is a pair of RC filters.
    """
    share = deck_share_f() + 1e-15
    time = np.arange(0, 9.6e-9, step)
    phase = time - 0.55e-9
    cycle = np.floor(phase / 1e-9).astype(int)
    within = phase - cycle * 1e-9
    ramp = np.clip(np.minimum(within / 40e-12, (0.54e-9 - within) / 40e-12), 0, 1)
    drive = np.where(phase < 0, 0, ramp * 1.2 * np.asarray(amplitude)[np.clip(cycle, 0, None) % 2])
    kicker = np.zeros_like(time)
    decay = np.exp(-step / 50e-12)
    for n in range(1, time.size):
        kicker[n] = drive[n] + (kicker[n - 1] - drive[n]) * decay
    push = np.diff(kicker, prepend=0.0) * 1e-15 / share
    relax = np.exp(-step / (1e3 * share))
    level = np.zeros_like(time)
    for n in range(1, time.size):
        level[n] = level[n - 1] * relax + push[n]
    window = (time >= 1e-9) & (time <= 9.2e-9)
    return 1e3 * (level[window].max() - level[window].min())


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_known_figures(tmp_path):
    found, _ = figures(tmp_path)
    assert found["resolve_ps"] == pytest.approx(200, abs=3)
    assert found["decision_errors"] == 0
    assert found["capture_errors"] == 0
    assert found["clkb_delay_ps"] == pytest.approx(500, abs=1)
    assert found["trim_low_mv"] == pytest.approx(-120, abs=0.13)
    assert found["trim_high_mv"] == pytest.approx(100.5, abs=0.13)
    assert found["trim_step_mv"] == pytest.approx(3.5, abs=0.04)
    # 190 uA at Vref 0.9 V over 8 ns at 1.2 V, per decision
    assert found["energy_fj"] == pytest.approx(228, rel=0.002)
    assert found["kickback_fc"] == pytest.approx(0, abs=1e-3)
    assert found["ref_ripple_mv"] == pytest.approx(0, abs=1e-3)
    assert found["input_cap_ff"] == pytest.approx(30, abs=0.01)


def test_known_figures_in_the_other_order(tmp_path):
    # falling decisions slower, offset falling with the code, supply current
    # and kick-back largest at the first level and decision, clkb 30 ps late
    found, _ = figures(tmp_path, rise=120, fall=260, offset=f"0.12 - 0.0035*{CODE}",
                       supply="100u + 100u*(1.2 - v(ref))", kick="2 - v(slave)/1.2",
                       input_cap="45f", clkb_late=30)
    assert found["resolve_ps"] == pytest.approx(260, abs=3)
    assert found["clkb_delay_ps"] == pytest.approx(530, abs=1)
    assert found["trim_low_mv"] == pytest.approx(120, abs=0.13)
    assert found["trim_high_mv"] == pytest.approx(-100.5, abs=0.13)
    assert found["trim_step_mv"] == pytest.approx(-3.5, abs=0.04)
    assert found["energy_fj"] == pytest.approx(228, rel=0.002)
    assert found["kickback_fc"] == pytest.approx(2.4, rel=0.01)
    assert found["ref_ripple_mv"] == pytest.approx(ripple_mv([1, 2]), rel=0.01)
    assert found["input_cap_ff"] == pytest.approx(45, abs=0.01)


def test_kick_back_largest_on_rising_decisions(tmp_path):
    found, _ = figures(tmp_path, kick="1 + v(slave)/1.2")
    assert found["kickback_fc"] == pytest.approx(2.4, rel=0.01)
    assert found["ref_ripple_mv"] == pytest.approx(ripple_mv([2, 1]), rel=0.01)


def test_decision_after_470_ps_is_an_error(tmp_path):
    found, _ = figures(tmp_path, rise=480)
    assert found["decision_errors"] == 12
    assert found["capture_errors"] == 0
    assert found["resolve_ps"] == pytest.approx(150, abs=3)


def test_flip_flop_setup_missed(tmp_path):
    # rising decisions at 420 ps reach the flip-flop 100 ps later, after clkb
    found, _ = figures(tmp_path, rise=420, setup=100)
    assert found["decision_errors"] == 0
    assert found["capture_errors"] == 12
    assert found["resolve_ps"] == pytest.approx(420, abs=3)


# ---------------------------------------------------------------------------
# Missing inputs
# ---------------------------------------------------------------------------

MISSING = {
    "stuck output": ("v = min(v(late_rise), v(late_fall))", "v = 0", 12, 12,
                     ("resolve_ps", "trim_low_mv", "trim_high_mv", "trim_step_mv"),
                     "no output edge timed"),
    "no clk": ("1.2 - v(clock_drive)", "0", 24, 24,
               ("resolve_ps", "clkb_delay_ps", "kickback_fc", "trim_low_mv"),
               "24 clk and 0 clkb edges not found"),
    "no clkb": ("1.2 - v(clockb_drive)", "0", 0, 24, ("clkb_delay_ps",),
                "0 clk and 24 clkb edges not found"),
}


@pytest.mark.parametrize("case", MISSING)
def test_missing_signal_gives_errors_and_no_figure(tmp_path, case):
    old, new, decisions, captures, absent, message = MISSING[case]
    text = stand_in_deck(DECK, stand_in().replace(old, new))
    found, output = run_figures(tmp_path, text, "slicer.sp")
    assert found["decision_errors"] == decisions
    assert found["capture_errors"] == captures
    for figure in absent:
        assert figure not in found
    assert message in output
