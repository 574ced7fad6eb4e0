#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_rx_vref.py    writes the Vref ladder and tap tree netlist
# ---------------------------------------------------------------------------
"""Write spice/rx_vref.spice: a 113-unit rppd ladder, a six-level
transmission-gate tree and the cap_cmim decoupling on vref."""

import sys

# Ladder in unit resistors. 25 below tap 0 and 25 above tap 63 put the
# taps at 25/113 = 22.1% and 88/113 = 77.9%, in steps of 1/113 = 0.885%.
TAPS = 64
UNITS_END = 25
UNIT = "w=10u l=0.8u b=0 m=3"

# Tree widths per level (n and p alike), widest next to vref because the
# fewest gates sit there. The worst path is about 550 ohm at slow with the
# tap near 0.65 V, where both devices of each gate are weak.
LEVEL_WIDTH_UM = [50, 75, 100, 140, 200, 280]
FINGER_UM = 5.0
EXTENSION_UM = 0.34

# Code buffers: a small input inverter, then one large inverter for each
# polarity of the select lines.
INPUT_INV_UM = (1.0, 2.0)
DRIVE_INV_UM = (8.0, 16.0)
DRIVE_FINGERS = 4


def fmt(value_um, unit="u"):
    return f"{value_um:.4g}{unit}"


def junctions(width_um, fingers):
    """Drain and source areas and perimeters, shared strips for ng > 1."""
    wf = width_um / fingers
    if fingers == 1:
        strips_d = strips_s = 1
    elif fingers % 2 == 0:
        strips_d, strips_s = fingers // 2, fingers // 2 + 1
    else:
        strips_d = strips_s = (fingers + 1) // 2
    area = lambda n: n * wf * EXTENSION_UM
    perim = lambda n: n * 2 * (wf + EXTENSION_UM)
    return (f"ad={area(strips_d):.4g}p as={area(strips_s):.4g}p "
            f"pd={fmt(perim(strips_d))} ps={fmt(perim(strips_s))}")


def mos(name, d, g, s, b, kind, width_um, fingers):
    return (f"{name:<14} {d:<8} {g:<8} {s:<8} {b:<4} sg13_lv_{kind} "
            f"w={fmt(width_um)} l=0.13u ng={fingers} {junctions(width_um, fingers)}")


def tree_node(level, index):
    if level == 0:
        return f"tap{index}"
    if level == 6:
        return "vref"
    return f"n{level}_{index}"


def write(out):
    p = lambda line="": out.write(line + "\n")
    rule = "* " + "-" * 75
    p(rule)
    p("* rx_vref.spice    Vref ladder, tap tree and decoupling")
    p(rule)
    p("* Written by scripts/gen_rx_vref.py. Edit the script, not this file.")
    p()
    p(".subckt rx_vref code0 code1 code2 code3 code4 code5 vref vdd vss")
    p()

    p(rule)
    p("* Code buffers")
    p(rule)
    p("* sel<i> follows code<i>, selb<i> is its complement")
    for bit in range(6):
        n_in, p_in = INPUT_INV_UM
        n_dr, p_dr = DRIVE_INV_UM
        p(f"* bit {bit}")
        p(mos(f"XMNI{bit}", f"pre{bit}", f"code{bit}", "vss", "vss", "nmos", n_in, 1))
        p(mos(f"XMPI{bit}", f"pre{bit}", f"code{bit}", "vdd", "vdd", "pmos", p_in, 1))
        p(mos(f"XMNS{bit}", f"sel{bit}", f"pre{bit}", "vss", "vss", "nmos", n_dr, DRIVE_FINGERS))
        p(mos(f"XMPS{bit}", f"sel{bit}", f"pre{bit}", "vdd", "vdd", "pmos", p_dr, DRIVE_FINGERS))
        p(mos(f"XMNB{bit}", f"selb{bit}", f"sel{bit}", "vss", "vss", "nmos", n_dr, DRIVE_FINGERS))
        p(mos(f"XMPB{bit}", f"selb{bit}", f"sel{bit}", "vdd", "vdd", "pmos", p_dr, DRIVE_FINGERS))
    p()

    p(rule)
    p("* Ladder")
    p(rule)
    p("* Every segment is the same unit (about 9.3 ohm, 1.05 kohm in all), so")
    p("* contact resistance and the rppd corner shift scale every tap alike.")
    p("* bottom, vss to tap0")
    chain = ["vss"] + [f"bot{i}" for i in range(1, UNITS_END)] + ["tap0"]
    for i in range(UNITS_END):
        p(f"XRB{i + 1:<3} {chain[i]:<6} {chain[i + 1]:<6} vss rppd {UNIT}")
    p("* taps")
    for i in range(TAPS - 1):
        p(f"XR{i + 1:<4} {'tap%d' % i:<6} {'tap%d' % (i + 1):<6} vss rppd {UNIT}")
    p("* top, tap63 to vdd")
    chain = ["tap63"] + [f"top{i}" for i in range(1, UNITS_END)] + ["vdd"]
    for i in range(UNITS_END):
        p(f"XRT{i + 1:<3} {chain[i]:<6} {chain[i + 1]:<6} vss rppd {UNIT}")
    p()

    p(rule)
    p("* Tap tree")
    p(rule)
    p("* Level L passes the odd input when code<L-1> is high.")
    for level in range(1, 7):
        width = LEVEL_WIDTH_UM[level - 1]
        fingers = max(1, round(width / FINGER_UM))
        bit = level - 1
        p(f"* level {level}, {width} um gates on code{bit}")
        for mux in range(TAPS >> level):
            even = tree_node(level - 1, 2 * mux)
            odd = tree_node(level - 1, 2 * mux + 1)
            node = tree_node(level, mux)
            tag = f"{level}_{mux}"
            p(mos(f"XMN{tag}E", even, f"selb{bit}", node, "vss", "nmos", width, fingers))
            p(mos(f"XMP{tag}E", even, f"sel{bit}", node, "vdd", "pmos", width, fingers))
            p(mos(f"XMN{tag}O", odd, f"sel{bit}", node, "vss", "nmos", width, fingers))
            p(mos(f"XMP{tag}O", odd, f"selb{bit}", node, "vdd", "pmos", width, fingers))
    p()

    p(rule)
    p("* Decoupling")
    p(rule)
    p("* 4 x 1681 um2 at about 1.5 fF/um2, bottom plate on vss")
    for i in range(4):
        p(f"XC{i + 1} vref vss cap_cmim w=41u l=41u")
    p()
    p(".ends rx_vref")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gen_rx_vref.py OUTPUT")
    with open(sys.argv[1], "w") as handle:
        write(handle)
