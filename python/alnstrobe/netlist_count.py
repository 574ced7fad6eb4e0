# ---------------------------------------------------------------------------
# netlist_count.py    transistor count of a SPICE hierarchy
# ---------------------------------------------------------------------------
"""Transistors of a deck's hierarchy, as ngspice evaluates them.

An instance with m = N is one evaluation whose currents and charges are
scaled by N, so it counts once in `evaluated` and N times in `multiplied`.
Kit devices are leaves. Any other subcircuit that is called must be defined
in the text, and a line that cannot be read raises NetlistCountError.
"""

import re
from pathlib import Path
from typing import NamedTuple

KIT_TRANSISTORS = frozenset({
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "pnpmpa",
})
KIT_PASSIVES = frozenset({
    "rppd", "rsil", "rhigh", "rparasitic", "cap_cmim", "cap_rfcmim", "cparasitic",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "dantenna", "dpantenna", "bondpad", "ptap1", "ntap1",
})

# element letters that hold no transistor, and those that are one
PASSIVE_LETTERS = frozenset("rclkvieftghbdsawotu")
TRANSISTOR_LETTERS = frozenset("mq")

INCLUDE = re.compile(r"^\.inc(lude)?\s+(\S+)", re.IGNORECASE)


class NetlistCountError(ValueError):
    """A hierarchy that cannot be counted."""


class Count(NamedTuple):
    evaluated: int      # each instance once, whatever its m
    multiplied: int     # with every m along the path


class Subcircuit(NamedTuple):
    ports: tuple
    body: tuple         # (element line, line number) pairs


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_deck(*paths):
    """Text of the files with their .include lines expanded in place.

    A relative include is taken from the including file's folder, as ngspice
    does. A file met a second time is skipped, so a level that a bench and
    another level both include is read once.
    """
    seen = set()
    parts = []

    def expand(path):
        path = Path(path).resolve()
        if path in seen:
            return
        if not path.is_file():
            raise NetlistCountError(f"included file {path} not found")
        seen.add(path)
        for line in path.read_text().splitlines():
            found = INCLUDE.match(line.strip())
            if found:
                target = Path(found.group(2).strip("'\""))
                expand(target if target.is_absolute() else path.parent / target)
            else:
                parts.append(line)

    for path in paths:
        expand(path)
    return "\n".join(parts) + "\n"


def logical_lines(text):
    """(line, number) pairs with comments removed and '+' lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$|\s;|^\$|^;", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistCountError(f"line {number}: continuation with nothing before it")
            previous, start = lines[-1]
            lines[-1] = (previous + " " + line[1:].strip(), start)
        else:
            lines.append((line, number))
    return lines


def parse(text):
    """Subcircuit definitions of a text, by lower-case name."""
    subcircuits = {}
    current = None
    for line, number in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistCountError(
                    f"line {number}: .subckt inside {current[0]}, which has no .ends")
            if len(words) < 2:
                raise NetlistCountError(f"line {number}: .subckt without a name")
            ports = tuple(word.lower() for word in words[2:]
                          if "=" not in word and word.lower() != "params:")
            current = (words[1].lower(), ports, [], number)
        elif keyword == ".ends":
            if current is None:
                raise NetlistCountError(f"line {number}: .ends without .subckt")
            if len(words) > 1 and words[1].lower() != current[0]:
                raise NetlistCountError(
                    f"line {number}: .ends {words[1]} closes {current[0]}")
            name, ports, body, start = current
            definition = Subcircuit(ports, tuple(body))
            if name in subcircuits and subcircuits[name] != definition:
                raise NetlistCountError(f"line {start}: {name} defined twice, differently")
            subcircuits[name] = definition
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            body = current[2]
            body.append((line, number))
    if current is not None:
        raise NetlistCountError(f"line {current[3]}: {current[0]} has no .ends")
    return subcircuits


# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

def multiplier(words, number):
    """Value of m among an element's parameters, 1 when it has none."""
    found = 1
    for word in words:
        key, equals, value = word.partition("=")
        if key.lower() != "m" or not equals:
            continue
        try:
            found = float(value)
        except ValueError:
            raise NetlistCountError(f"line {number}: m={value} is not a number") from None
        if found < 1 or found != int(found):
            raise NetlistCountError(f"line {number}: m={value} is not a whole count")
    return int(found)


def instance(line, number):
    """Called subcircuit, node count and multiplier of an X line."""
    text = re.sub(r"\s*=\s*", "=", line)
    if text.count("(") != text.count(")") or text.count("{") != text.count("}"):
        raise NetlistCountError(f"line {number}: unbalanced brackets: {line}")
    words = text.split()
    positional = [word for word in words[1:] if "=" not in word]
    if positional and positional[-1].lower() == "params:":
        positional.pop()
    if len(positional) < 2:
        raise NetlistCountError(f"line {number}: instance without nodes or subcircuit: {line}")
    return positional[-1].lower(), len(positional) - 1, multiplier(words[1:], number)


def count_transistors(text, top):
    """Count of the transistors under subcircuit `top` of `text`."""
    subcircuits = parse(text)
    memo = {}

    def walk(name, path):
        if name in memo:
            return memo[name]
        if name in path:
            raise NetlistCountError(f"{name} calls itself through {' > '.join(path)}")
        if name not in subcircuits:
            raise NetlistCountError(f"subcircuit {name} is not defined"
                                    + (f" (called in {path[-1]})" if path else ""))
        evaluated = multiplied = 0
        for line, number in subcircuits[name].body:
            letter = line[0].lower()
            if letter == "x":
                called, nodes, factor = instance(line, number)
                if called in KIT_TRANSISTORS:
                    inner = Count(1, 1)
                elif called in KIT_PASSIVES:
                    inner = Count(0, 0)
                else:
                    inner = walk(called, path + (name,))
                    ports = len(subcircuits[called].ports)
                    if nodes != ports:
                        raise NetlistCountError(
                            f"line {number}: {nodes} nodes on {called}, which has {ports}")
                evaluated += inner.evaluated
                multiplied += inner.multiplied * factor
            elif letter in TRANSISTOR_LETTERS:
                evaluated += 1
                multiplied += multiplier(re.sub(r"\s*=\s*", "=", line).split()[1:], number)
            elif letter not in PASSIVE_LETTERS:
                raise NetlistCountError(f"line {number}: cannot read element: {line}")
        memo[name] = Count(evaluated, multiplied)
        return memo[name]

    return walk(top.lower(), ())
