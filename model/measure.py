"""Waveform and tuning-curve measurements"""

import numpy as np


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if t.size < 3:
        raise ValueError("fewer than three samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def edge_times(edges, name):
    """Edge times as a 1-D array, refusing a garbled or unordered list."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges do not increase")
    return edges


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _series(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    share = (level - v0) / (v1 - v0)
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, skip=0.0, level=0.0, min_periods=4):
    """Mean frequency over the whole periods after time skip."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= skip]
    if edges.size < min_periods + 1:
        raise ValueError(f"{edges.size} rising edges after {skip:g} s, "
                         f"need {min_periods + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def local_slopes(f_minus, f_plus, dv):
    """Gain at each control voltage from points dv either side of it."""
    f_minus = np.asarray(f_minus, dtype=float)
    f_plus = np.asarray(f_plus, dtype=float)
    if f_minus.shape != f_plus.shape:
        raise ValueError("the two point sets differ in shape")
    if not dv > 0:
        raise ValueError("dv must be positive")
    return (f_plus - f_minus) / (2.0 * dv)


def gain_ratio(slopes):
    """Largest over smallest gain of one band."""
    slopes = np.asarray(slopes, dtype=float)
    if slopes.size < 2:
        raise ValueError("need two slopes or more")
    if not np.all(np.isfinite(slopes)):
        raise ValueError("a slope is not finite")
    if np.any(slopes <= 0):
        raise ValueError("a slope is zero or of the wrong sign")
    return slopes.max() / slopes.min()


def overlap_pct(fmin, fmax):
    """Least overlap of neighbouring bands, in % of the larger span.

    Bands are taken in code order, whichever way the frequency runs.
    """
    fmin = np.asarray(fmin, dtype=float)
    fmax = np.asarray(fmax, dtype=float)
    if fmin.shape != fmax.shape or fmin.ndim != 1 or fmin.size < 2:
        raise ValueError("need the ends of two bands or more")
    if not (np.all(np.isfinite(fmin)) and np.all(np.isfinite(fmax))):
        raise ValueError("a band end is not finite")
    if np.any(fmax <= fmin):
        raise ValueError("a band has no positive span")
    span = fmax - fmin
    shared = np.minimum(fmax[1:], fmax[:-1]) - np.maximum(fmin[1:], fmin[:-1])
    larger = np.maximum(span[1:], span[:-1])
    return float(np.min(100.0 * shared / larger))


def carry_step(f_mid):
    """Largest band-to-band step over the mean of its neighbouring steps.

    Neighbours, not the mean over the bank, are the reference because the
    step of an ideal binary bank already grows with the cube of frequency.
    """
    f_mid = np.asarray(f_mid, dtype=float)
    if f_mid.ndim != 1 or f_mid.size < 3:
        raise ValueError("need three bands or more")
    steps = np.diff(f_mid)
    if not np.all(np.isfinite(steps)) or np.any(steps == 0):
        raise ValueError("a band step is zero or not finite")
    if np.any(np.sign(steps) != np.sign(steps[0])):
        raise ValueError("band frequencies are not monotonic")
    steps = np.abs(steps)
    padded = np.concatenate([[np.nan], steps, [np.nan]])
    neighbours = np.nanmean(np.vstack([padded[:-2], padded[2:]]), axis=0)
    return float(np.max(steps / neighbours))


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time, one value a reference edge.

    Each reference edge is paired with the nearest feedback edge; a
    reference edge with no feedback edge within half a period fails.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise ValueError("need two reference edges and a feedback edge")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("edge times do not increase")
    period = np.median(np.diff(ref))
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    pick_before = np.abs(fb[before] - ref) <= np.abs(fb[after] - ref)
    nearest = np.where(pick_before, fb[before], fb[after])
    error = nearest - ref
    if np.any(np.abs(error) > period / 2):
        raise ValueError("a reference edge has no feedback edge within half a period")
    return error


def lock_error(ref_edges, fb_edges, cycles=50):
    """Largest phase error magnitude over the last cycles reference edges."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < cycles:
        raise ValueError(f"{ref.size} reference edges, need {cycles}")
    error = phase_errors(ref[-cycles:], fb_edges)
    return float(np.max(np.abs(error)))


def device_stress(waveforms, devices):
    """Largest voltage between two terminals of any device, over one transient.

    waveforms maps a net to its samples, all on one time base; net "0" is
    ground and needs no entry. devices maps a device name to its terminal
    nets. Returns the voltage, the device and the two nets.
    """
    if not devices:
        raise ValueError("no devices to check")
    lengths = set()
    for net, values in waveforms.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise ValueError(f"net {net} has no samples")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"net {net} holds a non-finite sample")
        lengths.add(values.size)
    if len(lengths) > 1:
        raise ValueError("nets differ in sample count")
    size = lengths.pop() if lengths else 1

    def samples(net):
        if net == "0":
            return np.zeros(size)
        if net not in waveforms:
            raise ValueError(f"net {net} has no waveform")
        return np.asarray(waveforms[net], dtype=float)

    worst = (-1.0, None, None)
    for name, nets in devices.items():
        if len(nets) < 2:
            raise ValueError(f"device {name} has fewer than two terminals")
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                if nets[first] == nets[second]:
                    continue
                value = float(np.max(np.abs(samples(nets[first]) - samples(nets[second]))))
                if value > worst[0]:
                    worst = (value, name, (nets[first], nets[second]))
    if worst[1] is None:
        raise ValueError("every device has its terminals on one net")
    return worst


def agreement(measured, predicted, step):
    """Largest difference of two phase-error responses, as a share of the step.

    step is the start error's distance from the lock point, the same one that
    the prediction was given.
    """
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != predicted.shape:
        raise ValueError("responses are empty or of unequal length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("a response holds a non-finite value")
    if not np.isfinite(step) or step == 0:
        raise ValueError("the step must be finite and not zero")
    return float(np.max(np.abs(measured - predicted)) / abs(step))
