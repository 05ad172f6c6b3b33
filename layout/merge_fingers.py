"""Parallel transistor fingers of an extracted netlist joined into multi-finger devices"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = {"w", "ng", "as", "ad", "ps", "pd"}


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if found is None:
        raise ValueError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def finger(line):
    """(name, drain, gate, source, bulk, model, values) of a transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].upper() not in "XM":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or not MOS.match(nodes[-1]):
        return None
    if len(nodes) != 5:
        raise ValueError(f"transistor with {len(nodes) - 1} nodes: {line}")
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    if number(values.get("m", "1")) != 1:
        raise ValueError(f"multiplier other than 1: {line}")
    if "w" not in values or "l" not in values:
        raise ValueError(f"transistor without w or l: {line}")
    return (words[0], *nodes[:4], nodes[4], values)


def merged(fingers):
    """One device for fingers that share every net, the model and all values but the summed ones."""
    name, drain, gate, source, bulk, model, values = fingers[0]
    area, edge = defaultdict(float), defaultdict(float)
    width = count = 0.0
    for _, d, _, s, _, _, v in fingers:
        width += number(v["w"])
        count += number(v.get("ng", "1"))
        area[d] += number(v.get("ad", "0"))
        area[s] += number(v.get("as", "0"))
        edge[d] += number(v.get("pd", "0"))
        edge[s] += number(v.get("ps", "0"))
    shared = drain == source
    sizes = {"w": f"{width * 1e6:.6g}u", "ng": f"{count:.0f}",
             "ad": f"{(area[drain] / 2 if shared else area[drain]) * 1e12:.6g}p",
             "as": f"{(area[source] / 2 if shared else area[source]) * 1e12:.6g}p",
             "pd": f"{(edge[drain] / 2 if shared else edge[drain]) * 1e6:.6g}u",
             "ps": f"{(edge[source] / 2 if shared else edge[source]) * 1e6:.6g}u"}
    rest = [f"{key}={value}" for key, value in values.items() if key not in SUMMED]
    return " ".join([name, drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in sizes.items()] + rest)


def merge(text):
    """The netlist with each group of parallel fingers written as one device. Returns (text, fingers, devices)."""
    lines, groups, order = logical_lines(text), defaultdict(list), []
    for index, line in enumerate(lines):
        found = finger(line)
        if found is None:
            order.append(index)
            continue
        _, drain, gate, source, bulk, model, values = found
        fixed = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED))
        key = (frozenset((drain, source)), gate, bulk, model.lower(), fixed)
        if key not in groups:
            order.append(key)
        groups[key].append(found)
    out = [lines[item] if isinstance(item, int) else merged(groups[item]) for item in order]
    fingers = sum(len(group) for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text, fingers, devices = merge(source.read_text())
    if fingers == 0:
        sys.exit(f"{source}: no transistor found")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by layout/merge_fingers.py\n" + text)
    print(f"merge_fingers: {fingers} fingers in {devices} devices, written to {target}")


if __name__ == "__main__":
    main()
