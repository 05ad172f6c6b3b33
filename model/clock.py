"""Sampler clock swing and duty cycle"""

import numpy as np

from model.measure import crossings

CYCLES = 5


def _last_cycles(time, v, vdd, cycles):
    """Rising crossings at half the supply that bound the last whole cycles."""
    if not vdd > 0:
        raise ValueError(f"supply must be positive, not {vdd!r}")
    if cycles < 1:
        raise ValueError("need one cycle or more")
    rises = crossings(time, v, vdd / 2, "rise")
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising crossings of {vdd / 2:.3f} V, "
                         f"need {cycles + 1} for {cycles} cycles")
    return rises[-(cycles + 1):]


def clock_swing_pct(time, v, vdd, cycles=CYCLES):
    """Smallest peak-to-peak swing of the last cycles, in % of the supply."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = _last_cycles(time, v, vdd, cycles)
    swings = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"fewer than four samples in the cycle at {start:.4g} s")
        swings.append(v[inside].max() - v[inside].min())
    return 100.0 * min(swings) / vdd


def clock_duty_pct(time, v, vdd, cycles=CYCLES):
    """High time over period at half the supply, across the last cycles, in %."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = _last_cycles(time, v, vdd, cycles)
    falls = crossings(time, v, vdd / 2, "fall")

    # Take exactly one fall in every cycle
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling crossings in the cycle at {start:.4g} s")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])
