"""Behavioural elements in a transistor deck"""

import re
from pathlib import Path

# ideal controlled sources, behavioural sources, XSPICE, switches
FORBIDDEN = {
    "a": "XSPICE block", "b": "behavioural source", "e": "controlled source",
    "f": "controlled source", "g": "controlled source", "h": "controlled source",
    "s": "ideal switch", "w": "ideal switch", "i": "ideal current source",
}
EXPRESSION = re.compile(r"\b[vi]\s*\(", re.IGNORECASE)
COIL_CELL = "coil"
# The extraction holds each resistor body node, which carries the body's capacitance, to ground
# through this much so that the node has a DC path.
BODY_HOLD = 1e12


def logical_lines(text, title=False):
    """Join continuation lines and drop the title, comments and control blocks."""
    lines = []
    in_control = False
    rows = text.splitlines()
    for raw in rows[1:] if title else rows:
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    if in_control:
        raise ValueError(".control block is not closed")
    return lines


def body_hold(line):
    """True for the extraction's resistor to ground from a floating resistor body node."""
    words = line.split()
    if len(words) != 4 or not words[0].lower().startswith("rfloat") or "0" not in words[1:3]:
        return False
    try:
        return float(words[3]) >= BODY_HOLD
    except ValueError:
        return False


def behavioural(text, title=True):
    """List every element that is not a transistor-level part of the IP.

    At the top level (the bench) V sources, R and C stand for supplies,
    source impedances and loads. Inside a subcircuit only instances,
    kit devices, plain C wire loads (named Cw...), the extraction's holds of resistor body
    nodes, and the coil's own L, R and C pass.
    """
    found = []
    cell = None
    for line in logical_lines(text, title):
        word = line.split()[0].lower()
        if word == ".subckt":
            if cell is not None:
                raise ValueError(f"nested .subckt: {line}")
            cell = line.split()[1].lower()
            continue
        if word.startswith(".ends"):
            if cell is None:
                raise ValueError(f".ends with no .subckt: {line}")
            cell = None
            continue
        if word.startswith("."):
            if word == ".model":
                found.append(f"own device model: {line}")
            continue
        kind = word[0]
        where = cell or "top level"
        if kind in FORBIDDEN:
            found.append(f"{FORBIDDEN[kind]} in {where}: {line}")
        elif kind == "l" and cell != COIL_CELL:
            found.append(f"inductor outside the coil model in {where}: {line}")
        elif kind == "v" and cell is not None:
            found.append(f"ideal voltage source in {where}: {line}")
        elif kind == "r" and cell not in (None, COIL_CELL) and not body_hold(line):
            found.append(f"ideal resistor in {where}: {line}")
        elif kind == "c" and cell not in (None, COIL_CELL) and not word.startswith("cw"):
            found.append(f"ideal capacitor that is no wire load in {where}: {line}")
        elif kind in "rcl" and EXPRESSION.search(line):
            found.append(f"behavioural value in {where}: {line}")
    if cell is not None:
        raise ValueError(f".subckt {cell} is not closed")
    return found


def transistor_only(netlist, parents, decks):
    """Every behavioural element of the cells, the parent files and the decks."""
    found = behavioural(Path(netlist).read_text(), title=False)
    for parent in parents:
        found += behavioural(Path(parent).read_text(), title=False)
    for text in decks:
        found += behavioural(text)
    return found
