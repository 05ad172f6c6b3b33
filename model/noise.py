"""Oscillator sensitivity and noise sources"""

import re

import numpy as np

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
