# ---------------------------------------------------------------------------
# test_rx_vref_selector.py    switch-level check of the Vref tap selector
# ---------------------------------------------------------------------------

import importlib.util
import io
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gen_rx_vref.py"
NETLIST = ROOT / "spice" / "rx_vref.spice"
RAILS = {"vdd": 1, "vss": 0}


class SelectorError(Exception):
    pass


def generated_text():
    spec = importlib.util.spec_from_file_location("gen_rx_vref", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = io.StringIO()
    module.write(out)
    return out.getvalue()


def transistors(text):
    """(drain, gate, source, kind) of every MOS line in the deck."""
    devices = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise SelectorError(f"unread transistor line: {line}")
        devices.append((words[1], words[2], words[3], words[5][-4:]))
    if not devices:
        raise SelectorError("no transistors in the deck")
    return devices


def groups(nets, closed):
    parent = {net: net for net in nets}

    def find(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for a, b in closed:
        parent[find(a)] = find(b)
    members = {}
    for net in nets:
        members.setdefault(find(net), set()).add(net)
    return {net: members[find(net)] for net in nets}


def selected_taps(devices, code):
    """Taps joined to vref at a code, with every switch an ideal switch.
    Logic nets must settle to a rail, and no group may hold both rails."""
    nets = set(RAILS) | {net for d, g, s, _ in devices for net in (d, g, s)}
    level = dict(RAILS)
    level.update({f"code{bit}": (code >> bit) & 1 for bit in range(6)})
    gates = {g for _, g, _, _ in devices}
    for _ in range(len(devices)):
        closed = [(d, s) for d, g, s, kind in devices
                  if level.get(g) == (1 if kind == "nmos" else 0)]
        joined = groups(nets, closed)
        new = dict(level)
        for net in nets:
            rails = {RAILS[r] for r in joined[net] if r in RAILS}
            if len(rails) == 2:
                raise SelectorError(f"code {code}: {net} joins vdd and vss")
            if rails:
                new[net] = rails.pop()
        if new == level:
            break
        level = new
    floating = sorted(g for g in gates if g not in level)
    if floating:
        raise SelectorError(f"code {code}: gates without a level: {', '.join(floating[:4])}")
    return sorted(int(net[3:]) for net in joined["vref"] if net.startswith("tap"))


def check(text):
    devices = transistors(text)
    for code in range(64):
        taps = selected_taps(devices, code)
        if taps != [code]:
            raise SelectorError(f"code {code} reaches taps {taps}")


# ---------------------------------------------------------------------------
# Built selector
# ---------------------------------------------------------------------------

def test_generator_matches_the_netlist():
    assert generated_text() == NETLIST.read_text()


def test_every_code_reaches_its_own_tap():
    check(NETLIST.read_text())


def test_two_switches_on_every_path():
    devices = transistors(NETLIST.read_text())
    on_path = [d for d in devices if "vref" in (d[0], d[2])]
    assert {d[2] for d in on_path} == {"vref"}
    assert all(d[0].startswith("bus") for d in on_path)


# ---------------------------------------------------------------------------
# Faults the check must catch
# ---------------------------------------------------------------------------

def swap_first(text, start, old, new):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    lines[index] = lines[index].replace(old, new, 1)
    return "\n".join(lines)


def test_swapped_literal_is_caught():
    # pair 1 of the column decoder enabled on bit1 low instead of high
    text = swap_first(NETLIST.read_text(), "XMNDCP1 ", "bitb1", "bit1")
    with pytest.raises(SelectorError, match="reaches taps|joins vdd"):
        check(text)


def test_missing_pull_down_is_caught():
    text = "\n".join(line for line in NETLIST.read_text().splitlines()
                     if not line.startswith("XMNDRA5Z"))
    with pytest.raises(SelectorError, match="without a level"):
        check(text)


def test_column_switch_on_the_wrong_bus_is_caught():
    text = swap_first(NETLIST.read_text(), "XMNC9 ", "bus1", "bus2")
    with pytest.raises(SelectorError, match="code 9 reaches taps|code 17 reaches taps"):
        check(text)


def test_garbled_line_fails():
    text = NETLIST.read_text().replace("sg13_lv_nmos", "sg13_lv_nmso", 1)
    with pytest.raises(SelectorError, match="unread"):
        check(text)


def test_empty_deck_fails():
    with pytest.raises(SelectorError, match="no transistors"):
        check("* nothing\n")
