"""Oscillator sensitivity and noise sources"""

import itertools
import re

import numpy as np
from scipy.special import sici

# Edges right after a kick are left out of the phase fit while the amplitude settles
SKIP_AFTER_KICK = 1


def kick_response(edges, kicks):
    """Cycle phase of each kick (0 to 1) and the phase jump it caused in rad.

    Edges between kicks are fitted with straight lines. A jump is the
    difference of the two fits at the kick, positive when the edges that
    follow come earlier.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be eight or more rising times")
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    bounds = np.concatenate([[edges[0] - 1.0], kicks, [edges[-1] + 1.0]])
    fits = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges > first) & (edges < last)]
        if first > edges[0]:
            inside = inside[SKIP_AFTER_KICK:]
        if inside.size < 3:
            raise ValueError(f"fewer than three edges between kicks near {first:g} s")
        index = np.arange(inside.size)
        slope, intercept = np.polyfit(index, inside, 1)
        fits.append((slope, intercept, inside[0]))

    phases, jumps = [], []
    for k, kick in enumerate(kicks):
        slope, intercept, first = fits[k]
        before = edges[edges < kick][-1]
        period = slope
        phases.append(((kick - before) / period) % 1.0)

        # Compare both fits at the first edge after the kick
        after_slope, after_intercept, after_first = fits[k + 1]
        cycles = np.round((after_first - first) / period)
        predicted = intercept + slope * cycles
        jumps.append(2 * np.pi * (predicted - after_first) / period)
    return np.array(phases), np.array(jumps)


def oscillator_phase_noise(f, sensitivity, white, flicker):
    """Phase noise in rad^2/Hz of an oscillator from its cyclostationary sources.

    sensitivity is the phase jump per injected charge (rad/C) at points of the
    cycle, white the differential noise current density there (A^2/Hz) and
    flicker its 1/f part at 1 Hz (A^2). White noise enters through the mean
    square sensitivity and flicker through the mean sensitivity.
    """
    f = np.asarray(f, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), sensitivity.shape)
    if white.shape != sensitivity.shape or sensitivity.size == 0:
        raise ValueError("one noise density a sensitivity sample is needed")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    drive_white = np.mean(sensitivity ** 2 * white)
    drive_flicker = np.mean(sensitivity * np.sqrt(flicker)) ** 2
    return (drive_white + drive_flicker / f) / (2 * np.pi * f) ** 2


def sensitivity_at(phases, jumps, charge, points):
    """Phase jump per charge at cycle points, interpolated around the cycle."""
    order = np.argsort(phases)
    phase = np.asarray(phases)[order]
    value = np.asarray(jumps)[order] / charge
    return np.interp(points, phase, value, period=1.0)


def flicker_at_1hz(low, high, f_low, f_high):
    """1/f coefficient from densities at two frequencies, the white part removed."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    return np.maximum(low - high, 0.0) / (1 / f_low - 1 / f_high)


def varactor_controls(netlist, cell="tank_tuning"):
    """Gate and channel nodes of every rfmode MOS varactor in one subcircuit."""
    lines, inside, found = [], False, []
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and re.search(r"\brfmode\s*=\s*1\b", line):
            if len(words) < 6:
                raise ValueError(f"varactor line too short: {line}")
            drain, gate, source = words[1], words[2], words[3]
            if drain != source:
                raise ValueError(f"varactor {words[0]} has drain {drain} and source {source} apart")
            found.append((gate, drain))
    if not found:
        raise ValueError(f"no rfmode varactor in subcircuit {cell}")
    return found


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist, names in lower case."""
    cells, name = {}, None
    for line in _logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {line}")
            name = words[1]
            cells[name] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            cells[name]["lines"].append(words)
    return cells


def _connections(words):
    """Nodes and model of an X line, parameters left off."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise ValueError(f"instance line too short: {' '.join(words)}")
    return plain[:-1], plain[-1]


def flat_elements(text, cell, prefix, nets=None):
    """Leaf elements of one instance as (model, nodes), with ngspice's hierarchical node names.

    nets maps the cell's ports to the deck's nets, a port left out keeping its
    own name. R and C lines take the model names r and c.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    elements = []

    def expand(name, place, mapping, depth):
        if depth > 10:
            raise ValueError(f"subcircuit {name} nests too deep")

        def net(node):
            return node if node == "0" else mapping.get(node, f"{place}.{node}")

        for words in cells[name]["lines"]:
            head = words[0][0]
            if head in "rc" and len(words) >= 3:
                elements.append((head, tuple(map(net, words[1:3]))))
            elif head == "x":
                nodes, model = _connections(words)
                if model in cells:
                    ports = cells[model]["ports"]
                    if len(ports) != len(nodes):
                        raise ValueError(f"{words[0]} has {len(nodes)} nodes for {len(ports)} ports")
                    expand(model, f"{place}.{words[0]}", dict(zip(ports, map(net, nodes))),
                           depth + 1)
                else:
                    elements.append((model, tuple(map(net, nodes))))

    ports = cells[cell]["ports"]
    expand(cell, prefix, {port: (nets or {}).get(port, port) for port in ports}, 0)
    return elements


def _mos(elements):
    for model, nodes in elements:
        if ("nmos" in model or "pmos" in model) and len(nodes) == 4:
            yield (*nodes, "n" if "nmos" in model else "p")


RESISTORS = ("r", "rppd", "rsil", "rhigh")
CAPACITORS = ("c", "cap_cmim")


def channel_stages(elements, rails, outputs=()):
    """Stages of an instance, each a group of MOS devices joined through their channels.

    rails maps each supply node to its logic level. A stage's outputs are its
    nodes that drive a gate of another stage, or that are in outputs. A stage
    with two devices of one type on a common source and different drains holds
    a differential pair (kind pair); the others are CMOS logic (kind cmos).
    """
    devices = list(_mos(elements))
    parent = {}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # Join the channel nodes
    for drain, _, source, _, _ in devices:
        ends = [node for node in (drain, source) if node not in rails]
        for node in ends:
            parent.setdefault(node, node)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    groups = {}
    for device in devices:
        ends = [node for node in (device[0], device[2]) if node not in rails]
        if ends:
            groups.setdefault(root(ends[0]), []).append(device)

    # Find which groups each node reaches, by a gate or through a resistor or capacitor
    users = {}
    for key, members in groups.items():
        for device in members:
            users.setdefault(device[1], set()).add(key)
    for model, nodes in elements:
        if model in RESISTORS + CAPACITORS and len(nodes) >= 2 and not set(nodes[:2]) & set(rails):
            for a, b in (nodes[:2], nodes[1::-1]):
                users.setdefault(a, set()).add(("coupled", b))

    stages = []
    for key, members in groups.items():
        nodes = sorted({node for device in members for node in (device[0], device[2])} - set(rails))
        driven = [node for node in nodes
                  if node in outputs or users.get(node, set()) - {key} - {("coupled", other)
                                                                           for other in nodes}]
        inputs = sorted({device[1] for device in members} - set(nodes) - set(rails))
        pair = any(a[4] == b[4] and a[2] == b[2] and a[2] not in rails and a[0] != b[0]
                   for index, a in enumerate(members) for b in members[index + 1:])
        stages.append({"devices": members, "nodes": nodes, "outputs": driven, "inputs": inputs,
                       "kind": "pair" if pair else "cmos"})
    return sorted(stages, key=lambda stage: stage["nodes"])


def pulled(stage, node, values, rails):
    """Whether node reaches a high rail and a low rail through conducting devices."""
    levels = {**values, **rails}
    reached, todo, up, down = set(), [node], False, False
    while todo:
        here = todo.pop()
        if here in reached:
            continue
        reached.add(here)
        for drain, gate, source, _, kind in stage["devices"]:
            if here not in (drain, source) or levels[gate] != (kind == "n"):
                continue
            other = source if here == drain else drain
            if other in rails:
                up, down = up or rails[other], down or not rails[other]
            else:
                todo.append(other)
    return up, down


def logic_arc(stage, output, switching, rails):
    """How a CMOS stage passes an edge from switching to output.

    Returns ("static", levels) with the other inputs' logic levels for the
    first setting in which exactly one network drives the output at both
    levels of switching, ("dynamic", levels) where the edge only reaches a
    floating or fought output, or (None, None) where switching cannot move it.
    """
    if any(device[1] in stage["nodes"] for device in stage["devices"]):
        raise ValueError(f"stage at {output} drives its own gate")
    if switching not in stage["inputs"]:
        raise ValueError(f"{switching} is no input of the stage at {output}")
    others = [node for node in stage["inputs"] if node != switching]
    dynamic = None
    for setting in itertools.product((True, False), repeat=len(others)):
        levels = dict(zip(others, setting))
        states = [pulled(stage, output, {**levels, switching: level}, rails)
                  for level in (False, True)]
        if states[0] == states[1]:
            continue
        if all(up != down for up, down in states):
            return "static", levels
        dynamic = dynamic or levels
    return ("dynamic", dynamic) if dynamic is not None else (None, None)


def cmos_kind(stage, output, rails):
    """inverter, gate (one network drives output for every input) or clocked."""
    if stage["kind"] != "cmos" or stage["outputs"] != [output]:
        raise ValueError(f"stage with outputs {' '.join(stage['outputs'])} is no CMOS stage "
                         f"with the one output {output}")
    if any(device[1] in stage["nodes"] for device in stage["devices"]):
        raise ValueError(f"stage at {output} drives its own gate")
    if len(stage["inputs"]) == 1:
        return "inverter"
    for setting in itertools.product((True, False), repeat=len(stage["inputs"])):
        up, down = pulled(stage, output, dict(zip(stage["inputs"], setting)), rails)
        if up == down:
            return "clocked"
    return "gate"


def pair_kind(stage):
    """cml for a pair stage with a differential output, pair for a single-ended one."""
    if stage["kind"] != "pair" or len(stage["outputs"]) not in (1, 2):
        raise ValueError(f"stage with outputs {' '.join(stage['outputs']) or 'none'} is no pair "
                         f"stage with one or two outputs")
    return "cml" if len(stage["outputs"]) == 2 else "pair"


def tails(stage, rails):
    """Gate of each device that joins a pair stage to a rail, with the inputs its current reaches.

    The walk from the device's inner node stops at the stage's outputs, so a
    clocked latch's track device reaches its data inputs and its hold device
    reaches only the keeper.
    """
    found = {}
    for drain, gate, source, _, _ in stage["devices"]:
        if gate in stage["nodes"] or (drain in rails) == (source in rails):
            continue
        reached, todo, gates = set(), [source if drain in rails else drain], set()
        while todo:
            here = todo.pop()
            if here in reached or here in rails:
                continue
            reached.add(here)
            if here in stage["outputs"]:
                continue
            for other in stage["devices"]:
                if here in (other[0], other[2]) and other[1] != gate:
                    gates.add(other[1])
                    todo += [other[0], other[2]]
        found[gate] = sorted(gates & set(stage["inputs"]))
    return found


def coupled_sources(elements, node, rails):
    """Nodes joined to node through resistors and capacitors, rails left out."""
    links = {}
    for model, nodes in elements:
        if model in RESISTORS + CAPACITORS and len(nodes) >= 2:
            a, b = nodes[:2]
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
    reached, todo = set(), [node]
    while todo:
        here = todo.pop()
        if here in reached or here in rails:
            continue
        reached.add(here)
        todo += links.get(here, ())
    return reached - {node}


def timing_path(elements, stages, outputs, rails, follow, starts=()):
    """Stages that set the edges of outputs, walked back from them.

    follow(stage, output) gives the inputs through which the edge at output
    arrives. An input that no stage drives is traced through resistors and
    capacitors to the stages that couple into it. The walk stops at starts,
    whose own stages are not counted. Returns (output, stage) in walk order.
    """
    driver = {}
    for stage in stages:
        for node in stage["outputs"]:
            driver[node] = stage
    nodes = {node for stage in stages for node in stage["nodes"] + stage["inputs"]}
    missing = (set(outputs) | set(starts)) - nodes
    if missing:
        raise ValueError(f"no node {' '.join(sorted(missing))} in the netlist")
    path, seen, todo = [], set(), list(outputs)
    while todo:
        node = todo.pop(0)
        if node in seen or node in starts or node in rails:
            continue
        seen.add(node)
        if node in driver:
            path.append((node, driver[node]))
            todo += follow(driver[node], node)
        else:
            todo += sorted(other for other in coupled_sources(elements, node, rails)
                           if other in driver)
    return path


def toggles(v, swing):
    """Crossings of a waveform's own mid level, none where it moves less than swing."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("need a finite 1-D waveform of two samples or more")
    low, high = float(np.min(v)), float(np.max(v))
    if high - low < swing:
        return 0
    above = v > (low + high) / 2
    return int(np.count_nonzero(above[1:] != above[:-1]))


def complementary_pairs(waveforms):
    """Pairs of waveforms that move against each other, the most opposed first.

    Every waveform must find a partner whose correlation with it is below -0.5.
    """
    names = sorted(waveforms)
    if len(names) % 2:
        raise ValueError(f"odd number of differential inputs: {' '.join(names)}")
    data = np.array([np.asarray(waveforms[name], dtype=float) for name in names])
    if np.any(np.std(data, axis=1) == 0):
        raise ValueError("a differential input does not move")
    correlation = np.corrcoef(data)
    pairs, left = [], set(range(len(names)))
    while left:
        order = sorted(left)
        a, b = min(((a, b) for a in order for b in order if a < b),
                   key=lambda ab: correlation[ab])
        if correlation[a, b] > -0.5:
            raise ValueError(f"{names[a]} and {names[b]} do not move against each other")
        pairs.append((names[a], names[b]))
        left -= {a, b}
    return pairs


def crossings(time, v, level):
    """Time and signed slope in V/s of each crossing of level, found by linear interpolation."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or v.shape != time.shape or time.size < 2:
        raise ValueError("need a 1-D waveform of two samples or more")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(v)):
        raise ValueError("time must rise and the waveform must be finite")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    slope = (v[index + 1] - v[index]) / (time[index + 1] - time[index])
    return time[index] + (level - v[index]) / slope, slope


def crossing_slopes(time, v, level):
    """Slope in V/s of each crossing of level, rising positive."""
    return crossings(time, v, level)[1]


def slower_edge(slopes):
    """Mean slope magnitude of the slower edge direction, in V/s."""
    slopes = np.asarray(slopes, dtype=float)
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    if rising.size == 0 or falling.size == 0:
        raise ValueError("the node does not both rise and fall")
    return float(min(np.mean(rising), np.mean(falling)))


def trip_point(vin, vout, level):
    """Input at which a swept stage output passes level, exactly one crossing allowed."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vout.shape != vin.shape or vin.size < 3 or np.any(np.diff(vin) <= 0):
        raise ValueError("need a rising sweep of three points or more")
    above = vout > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size != 1:
        raise ValueError(f"the output passes {level:g} V {index.size} times in the sweep")
    k = index[0]
    return float(vin[k] + (level - vout[k]) * (vin[k + 1] - vin[k]) / (vout[k + 1] - vout[k]))


def edge_timing(f, density, slope, nyquist, at, rolloff=0.1):
    """Jitter of one edge in s rms and the timing noise of the edge train in s^2/Hz at at.

    density is the noise voltage (V^2/Hz) of a node held at its crossing and
    slope its slew there. Below the Nyquist frequency of the edge rate the
    density is read directly, so flicker stays at low offsets, and the part
    above folds into the band as white noise. Offsets above the Nyquist
    frequency take its value. The device models keep a small floor far above
    fT, so the band must end near 100 GHz and its top decade may hold at most
    rolloff of the total.
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    if f.ndim != 1 or density.shape != f.shape or f.size < 3:
        raise ValueError("frequency and density must be 1-D arrays of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("noise density holds a non-finite value")
    if np.any(np.diff(f) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities must not be negative")
    if not np.isfinite(slope) or slope == 0:
        raise ValueError("slope must be finite and not zero")
    if not f[0] <= np.min(at) or not nyquist < f[-1]:
        raise ValueError(f"noise from {f[0]:g} to {f[-1]:g} Hz does not cover the offsets "
                         f"and the Nyquist frequency {nyquist:g} Hz")
    total = np.trapezoid(density, f)
    top = f >= f[-1] / 10
    if total <= 0 or np.trapezoid(density[top], f[top]) > rolloff * total:
        raise ValueError("noise density has not fallen by the top of the band")

    return float(np.sqrt(total) / abs(slope)), edge_train(f, density, 0.0, nyquist, at) / slope ** 2


def edge_arc(time, waves, inputs, output, rising, level, stops=(), reach=1e-9):
    """The stages that launch one edge of output, walked back as they switch.

    inputs maps each node that a stage drives to that stage's inputs. The edge
    is output's last crossing of level in the direction given. At each stage
    the input whose own crossing of level comes last before the stage's
    crossing, and no more than reach before it, launched the edge; the walk
    goes on from that crossing and ends at an input that no stage drives or
    that is in stops. Returns one row a stage, from output back: node, rising,
    time and slope of its crossing, and the switching input with its direction.
    """
    rows, node, before, want = [], output, np.inf, bool(rising)
    while True:
        if node not in inputs:
            raise ValueError(f"no stage drives {node}")
        if any(row["node"] == node for row in rows):
            raise ValueError(f"the edge's walk comes back to {node}")
        times, slopes = crossings(time, waves[node], level)
        mine = np.nonzero(((slopes > 0) == want) & (times < before))[0]
        if mine.size == 0:
            raise ValueError(f"{node} has no {'rising' if want else 'falling'} crossing of "
                             f"{level:g} V before {before:g} s")
        at, slope = float(times[mine[-1]]), float(slopes[mine[-1]])
        latest = None
        for other in inputs[node]:
            t, s = crossings(time, waves[other], level)
            early = np.nonzero((t < at) & (t >= at - reach))[0]
            if early.size and (latest is None or t[early[-1]] > latest[1]):
                latest = (other, float(t[early[-1]]), bool(s[early[-1]] > 0))
        if latest is None:
            raise ValueError(f"no input of the stage at {node} crosses {level:g} V within "
                             f"{reach:g} s before its edge at {at:g} s")
        rows.append({"node": node, "rising": want, "time": at, "slope": slope,
                     "switching": latest[0], "switching_rising": latest[2]})
        if latest[0] in stops or latest[0] not in inputs:
            return rows
        node, before, want = latest[0], latest[1] + 1e-18, latest[2]


def edge_train(f, density, tail, nyquist, at):
    """A density at the offsets at, the part above the Nyquist frequency and tail folded in as white.

    Below the Nyquist frequency the density is read directly, so flicker stays
    at low offsets; tail is the area beyond the band's top.
    """
    grid = np.concatenate([[nyquist], f[f > nyquist]])
    floor = np.maximum(density, 1e-300)
    upper = np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))
    folded = (np.trapezoid(upper, grid) + tail) / nyquist
    return np.exp(np.interp(np.log(np.minimum(at, nyquist)), np.log(f), np.log(floor))) + folded


def switching_edge_timing(f, current_density, current, window, nyquist, at, tail_share=0.3):
    """Jitter of one edge in s rms and the timing noise of the edge train in s^2/Hz at at.

    The node is charged by one network as it switches: current is the stage's
    current at the crossing and current_density (A^2/Hz, one-sided) the noise
    of its devices there, with its inputs and output held at their levels of
    that instant. The node integrates the noise over window, the swing to the
    crossing over the slope, so the edge moves by the noise charge over the
    current: the density times (window / current)^2 through a sinc^2 of width
    1 / window. Above the band's top the density is taken as white at its top
    value, whose part through the sinc^2 is integrated in closed form, and
    that part may hold at most tail_share of the total. Below the Nyquist frequency of the edge rate the timing noise is
    read directly, so flicker stays at low offsets, and the part above folds
    into the band as white noise.
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(current_density, dtype=float)
    at = np.asarray(at, dtype=float)
    if f.ndim != 1 or density.shape != f.shape or f.size < 3:
        raise ValueError("frequency and density must be 1-D arrays of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("noise density holds a non-finite value")
    if np.any(np.diff(f) <= 0) or np.any(density < 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rise, densities must not be negative")
    if not (np.isfinite(current) and current > 0 and np.isfinite(window) and window > 0):
        raise ValueError("current and window must be finite and positive")
    if not f[0] <= np.min(at) or not nyquist < f[-1]:
        raise ValueError(f"noise from {f[0]:g} to {f[-1]:g} Hz does not cover the offsets and "
                         f"the Nyquist frequency {nyquist:g} Hz")
    timing = density * (window / current) ** 2 * np.sinc(f * window) ** 2

    # Beyond the top, the integral of sinc^2 from x0 = pi f window is
    # sin^2(x0) / x0 + pi / 2 - Si(2 x0), over pi window
    x0 = np.pi * f[-1] * window
    beyond = (np.sin(x0) ** 2 / x0 + np.pi / 2 - sici(2 * x0)[0]) / (np.pi * window)
    tail = density[-1] * (window / current) ** 2 * beyond
    total = np.trapezoid(timing, f) + tail
    if total <= 0:
        raise ValueError("the stage has no noise")
    if tail > tail_share * total:
        raise ValueError(f"{tail / total:.0%} of the edge's noise lies beyond the band's top at "
                         f"{f[-1]:g} Hz, more than {tail_share:.0%}")

    return float(np.sqrt(total)), edge_train(f, timing, tail, nyquist, at)
