"""Counts and first correction of the whole transistor loop"""

import numpy as np

from model.measure import edge_times


def cycle_counts(tank_edges, fb_edges):
    """Oscillator rising edges in each divider period, from one fb edge to the next.

    An oscillator edge that falls exactly on an fb edge counts in the period
    that it ends.
    """
    tank = edge_times(tank_edges, "tank")
    fb = edge_times(fb_edges, "fb")
    if fb.size < 2:
        raise ValueError(f"{fb.size} divider edges, at least two needed")
    if tank.size == 0 or tank[0] > fb[0] or tank[-1] < fb[-1]:
        raise ValueError("oscillator edges do not span the divider periods")
    return np.array([np.count_nonzero((tank > start) & (tank <= end))
                     for start, end in zip(fb[:-1], fb[1:])])


def count_errors(counts, ratio):
    """Divider periods whose count is not the ratio."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no divider period was counted")
    return int(np.count_nonzero(counts != ratio))


def window_mean(time, value, centre, span):
    """Mean of value over centre +- span / 2, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start, stop = centre - span / 2, centre + span / 2
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]])
    return float(np.trapezoid(v, t) / span)


def pump_charge(time, vctrl, zero, c_vctrl, c_zero, start, stop, span):
    """Charge that the pump put into the loop filter between start and stop.

    It is the change of the charge on the vctrl node capacitance and on the
    integrating capacitor. vctrl is averaged over span about each end, so the
    ripple at twice the oscillator frequency cancels when span holds whole
    ripple periods.
    """
    if c_vctrl <= 0 or c_zero <= 0:
        raise ValueError("capacitances must be positive")
    if stop <= start:
        raise ValueError("the charge window must end after it starts")
    dv_ctrl = window_mean(time, vctrl, stop, span) - window_mean(time, vctrl, start, span)
    dv_zero = window_mean(time, zero, stop, span) - window_mean(time, zero, start, span)
    return c_vctrl * dv_ctrl + c_zero * dv_zero


def correction_right(phase_error, charge, gain):
    """True when the pump's charge moves the oscillator against the phase error.

    phase_error is fb minus ref, so a positive one is a lagging divider that
    needs a higher frequency. gain is the oscillator gain in Hz/V, of either sign.
    """
    if phase_error == 0 or charge == 0 or gain == 0:
        raise ValueError("a zero error, charge or gain decides no sign")
    return bool(np.sign(charge) * np.sign(gain) == np.sign(phase_error))
