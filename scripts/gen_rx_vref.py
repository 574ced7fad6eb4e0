#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_rx_vref.py    writes the Vref ladder and tap selector netlist
# ---------------------------------------------------------------------------
"""Write spice/rx_vref.spice: a 113-unit rppd ladder, a two-level
selector of eight rows of eight taps, and the cap_cmim decoupling on vref."""

import sys

# Ladder in unit resistors. 25 below tap 0 and 25 above tap 63 put the
# taps at 25/113 = 22.1% and 88/113 = 77.9%, in steps of 1/113 = 0.885%.
TAPS = 64
UNITS_END = 25
UNIT = "w=10u l=0.8u b=0 m=3"

# Selector. code[2:0] picks the column, a tap of every row onto that row's
# bus, and code[5:3] picks the row bus onto vref, so every path holds two
# switches. Every switch is a full transmission gate. Lone NMOS switches
# on the lowest rows and lone PMOS on the highest tripled the time of the
# code sweeps, most points falling back to gmin stepping.
ROW = 8
FINGER_UM = 5.0
EXTENSION_UM = 0.34

# Switch widths (n and p alike). Near 0.62 V at ss, 1.14 V and -40 C both
# devices of a gate are close to threshold: 10 um gates read 4.4 kohm with
# the PMOS well on vdd and 1.7 kohm with it at the source. The column PMOS
# wells sit on the middle tap of their row, at rest never more than four
# steps from either terminal, so only the row switches carry body effect
# and they are the wider. The two switches add about 430 ohm to the
# ladder's 290 there, and the 21 pF on vref settles in about 5 RC.
COLUMN_UM = 70
ROW_UM = 280
WELL_TAP = 4

# Code buffers and decoders (pass NMOS, pass PMOS, pull-down)
INPUT_INV_UM = (1.0, 2.0)
BIT_INV_UM = (4.0, 8.0)
AND_UM = (2.0, 2.0, 1.0)
SELECT_INV_UM = (8.0, 16.0)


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


def mos(name, d, g, s, b, kind, width_um, note=""):
    fingers = max(1, round(width_um / FINGER_UM))
    line = (f"{name:<14} {d:<8} {g:<8} {s:<8} {b:<5} sg13_lv_{kind} "
            f"w={fmt(width_um)} l=0.13u ng={fingers} {junctions(width_um, fingers)}")
    return f"{line} $ {note}" if note else line


def inverter(name, out, inp, sizes, note):
    n_um, p_um = sizes
    return [mos(f"XMN{name}", out, inp, "vss", "vss", "nmos", n_um, note),
            mos(f"XMP{name}", out, inp, "vdd", "vdd", "pmos", p_um, note)]


def pass_and(name, out, data, enable, enable_b, note):
    """out = data while enable is high, else pulled to vss. Every node is
    driven in both states, so the code sweeps solve without floating stacks."""
    n_um, p_um, pull_um = AND_UM
    return [mos(f"XMN{name}", data, enable, out, "vss", "nmos", n_um, note),
            mos(f"XMP{name}", data, enable_b, out, "vdd", "pmos", p_um, note),
            mos(f"XMN{name}Z", out, enable_b, "vss", "vss", "nmos", pull_um, note)]


def literal(index, low_bit, position):
    """Line of code<low_bit + position> that is high when that bit equals
    bit <position> of index."""
    bit = low_bit + position
    return f"bit{bit}" if (index >> position) & 1 else f"bitb{bit}"


def complement(line):
    return line.replace("bitb", "bit") if "bitb" in line else line.replace("bit", "bitb")


def decoder(tag, low_bit, out, out_b):
    """One-hot select lines from code[low_bit + 2:low_bit] in two pass-AND
    stages, with an inverter pair to restore and drive."""
    lines = [f"* {tag} pairs of code<{low_bit}> and code<{low_bit + 1}>"]
    for pair in range(4):
        enable = literal(pair, low_bit, 1)
        lines += pass_and(f"{tag}P{pair}", f"{tag.lower()}p{pair}", literal(pair, low_bit, 0),
                          enable, complement(enable), "drives two pass stages")
    for index in range(8):
        lines.append(f"* {tag} {index}")
        enable = literal(index, low_bit, 2)
        lines += pass_and(f"{tag}A{index}", f"{tag.lower()}a{index}", f"{tag.lower()}p{index & 3}",
                          enable, complement(enable), "drives one inverter")
        lines += inverter(f"{tag}B{index}", f"{out_b}{index}", f"{tag.lower()}a{index}",
                          SELECT_INV_UM, "gates of the selected switches")
        lines += inverter(f"{tag}T{index}", f"{out}{index}", f"{out_b}{index}",
                          SELECT_INV_UM, "gates of the selected switches")
    return lines


def switch(name, a, b, sel, selb, nwell, width_um, note):
    return [mos(f"XMN{name}", a, sel, b, "vss", "nmos", width_um, note),
            mos(f"XMP{name}", a, selb, b, nwell, "pmos", width_um, note)]


def write(out):
    p = lambda line="": out.write(line + "\n")
    rule = "* " + "-" * 75
    p(rule)
    p("* rx_vref.spice    Vref ladder, tap selector and decoupling")
    p(rule)
    p("* Written by scripts/gen_rx_vref.py. Edit the script, not this file.")
    p()
    p(".subckt rx_vref code0 code1 code2 code3 code4 code5 vref vdd vss")
    p()

    p(rule)
    p("* Code buffers")
    p(rule)
    p("* bit<i> follows code<i>, bitb<i> is its complement")
    for bit in range(6):
        p(f"* bit {bit}")
        for line in (inverter(f"I{bit}", f"pre{bit}", f"code{bit}", INPUT_INV_UM, "light load on the code line")
                     + inverter(f"B{bit}", f"bit{bit}", f"pre{bit}", BIT_INV_UM, "pass-AND data and enables")
                     + inverter(f"N{bit}", f"bitb{bit}", f"bit{bit}", BIT_INV_UM, "pass-AND data and enables")):
            p(line)
    p()

    p(rule)
    p("* Decoders")
    p(rule)
    p("* col<k> and colb<k> drive a column switch in each row, row<r> and")
    p("* rowb<r> one row switch")
    for line in decoder("DC", 0, "col", "colb") + decoder("DR", 3, "row", "rowb"):
        p(line)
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
    p("* Column switches")
    p(rule)
    p("* Tap 8r + k reaches bus<r> when code[2:0] = k. The PMOS well of row r")
    p("* sits on its middle tap, which removes the body effect near mid-supply.")
    for row in range(ROW):
        well = f"tap{ROW * row + WELL_TAP}"
        p(f"* row {row}")
        for column in range(ROW):
            tap = ROW * row + column
            for line in switch(f"C{tap}", f"tap{tap}", f"bus{row}", f"col{column}", f"colb{column}",
                               well, COLUMN_UM, "sized with the row switch for the path"):
                p(line)
    p()

    p(rule)
    p("* Row switches")
    p(rule)
    p("* bus<r> reaches vref when code[5:3] = r. The wells stay on vdd, because")
    p("* vref and an idle bus can lie half the supply apart.")
    for row in range(ROW):
        for line in switch(f"R{row}", f"bus{row}", "vref", f"row{row}", f"rowb{row}",
                           "vdd", ROW_UM, "body effect, so four times the column"):
            p(line)
    p()

    p(rule)
    p("* Decoupling")
    p(rule)
    p("* 6 x 2304 um2 at about 1.5 fF/um2, bottom plate on vss. The kick-back")
    p("* of 16 slicers read 4.6 mV on 10 pF and 3.0 mV on 17 pF at ff, 1.26 V.")
    for i in range(6):
        p(f"XC{i + 1} vref vss cap_cmim w=48u l=48u")
    p()
    p(".ends rx_vref")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gen_rx_vref.py OUTPUT")
    with open(sys.argv[1], "w") as handle:
        write(handle)
