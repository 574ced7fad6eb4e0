# ---------------------------------------------------------------------------
# vref_path.py    rx_vref reduced to its conducting path at one code
# ---------------------------------------------------------------------------
"""The lane holds Vref at the trained code for its whole run, so no select
line of rx_vref moves. Only the switches on vref and on the selected row's
bus touch the nodes between the tap and vref. The other column switches
hang off row buses that vref sees through open row switches, and the
decoders drive static lines.

at_code() writes rx_vref_at_code from rx_vref's own netlist: the ladder
and the decoupling unchanged, the switches on vref and on the selected bus
with their gates on the rails, and the far side of each open row switch on
the tap that its row's bus passes at this code, the voltage it sits at in
the whole block.
"""

import re

COLUMNS = 8
ROWS = 8
TAPS = COLUMNS * ROWS
NAME = "rx_vref_at_code"
SELECT = re.compile(r"^(col|colb|row|rowb)(\d+)$")
BUS = re.compile(r"^bus(\d+)$")
TAP = re.compile(r"^tap(\d+)$")


class VrefPathError(ValueError):
    """A Vref netlist or code that cannot be reduced."""


def select_levels(code):
    """Rail of every select line at `code`: col and row high on the
    chosen column and row, their complements low."""
    column, row = code % COLUMNS, code // COLUMNS
    levels = {}
    for k in range(COLUMNS):
        levels[f"col{k}"] = "vdd" if k == column else "vss"
        levels[f"colb{k}"] = "vss" if k == column else "vdd"
    for k in range(ROWS):
        levels[f"row{k}"] = "vdd" if k == row else "vss"
        levels[f"rowb{k}"] = "vss" if k == row else "vdd"
    return levels


def bus_tap(name, code):
    """Tap that row bus `name` passes at `code`."""
    match = BUS.match(name)
    if not match:
        raise VrefPathError(f"{name} is not a row bus")
    return f"tap{int(match.group(1)) * COLUMNS + code % COLUMNS}"


def subcircuit(text, name="rx_vref"):
    """Header and body lines of subcircuit `name`, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = next((k for k, line in enumerate(joined)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise VrefPathError(f"no subcircuit {name}")
    end = next((k for k in range(start + 1, len(joined))
                if joined[k].lower().startswith(".ends")), None)
    if end is None:
        raise VrefPathError(f"{name} has no .ends")
    return joined[start], joined[start + 1:end]


def at_code(text, code):
    """rx_vref_at_code for `code`, from the text of rx_vref's netlist."""
    if not 0 <= code < TAPS:
        raise VrefPathError(f"code must be 0 to {TAPS - 1}, got {code}")
    header, body = subcircuit(text)
    levels = select_levels(code)
    selected_bus = f"bus{code // COLUMNS}"

    kept, on_vref, on_bus = [], [], []
    for line in body:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if not words[0].lower().startswith("xm"):
            kept.append(line)
            continue
        drain, gate, source = words[1:4]
        # decoders, and the inverters that drive the select lines
        if not SELECT.match(gate) or source in ("vdd", "vss"):
            continue
        if source == "vref":
            on_vref.append(drain)
            if drain != selected_bus:
                drain = bus_tap(drain, code)
        elif source == selected_bus:
            if not TAP.match(drain):
                raise VrefPathError(f"device {words[0]} joins {drain} to the bus")
            on_bus.append(drain)
        elif BUS.match(source):
            continue
        else:
            raise VrefPathError(f"device {words[0]} switches {drain} onto {source}")
        words[1], words[2] = drain, levels[gate]
        kept.append(" ".join(words))
    # an n and a p switch from every bus onto vref, and from every tap of the row onto its bus
    row = code // COLUMNS
    buses = sorted(f"bus{k}" for k in range(ROWS) for _ in range(2))
    taps = sorted(f"tap{row * COLUMNS + k}" for k in range(COLUMNS) for _ in range(2))
    if sorted(on_vref) != buses or sorted(on_bus) != taps:
        raise VrefPathError(f"{len(on_vref)} switches on vref and {len(on_bus)} on "
                            f"{selected_bus} at code {code}, not one n and one p from each "
                            f"bus and each tap of the row")
    ports = header.split()[2:]
    return "\n".join([f".subckt {NAME} {' '.join(ports)}",
                      f"* rx_vref at code {code}, written by alnstrobe.vref_path"]
                     + kept + [f".ends {NAME}"]) + "\n"
