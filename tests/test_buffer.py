"""Known-answer tests of the clock swing and duty cycle"""

import numpy as np
import pytest

from model.clock import clock_duty_pct, clock_swing_pct

VDD = 1.2
PERIOD = 160e-12
STEP = 0.5e-12
EDGE = 20e-12


def clock(highs, levels=None, period=PERIOD, vdd=VDD):
    """Trapezoid clock, one cycle for each entry of highs (high time in s).

    levels gives the bottom and top of each cycle. Each cycle rises from the
    bottom of the one before, so the waveform stays continuous.
    """
    count = len(highs)
    levels = levels or [(0.0, vdd)] * count
    times, values = [0.0], [levels[0][0]]
    for index, (high, (bottom, top)) in enumerate(zip(highs, levels)):
        start = index * period

        # Cross the middle of each edge high apart
        times += [start + EDGE, start + high, start + high + EDGE, start + period]
        values += [top, top, bottom, bottom]
    t = np.arange(0.0, count * period, STEP)
    return t, np.interp(t, times, values)


# duty cycle

def test_duty_of_a_known_clock():
    t, v = clock([0.4 * PERIOD] * 8)
    assert clock_duty_pct(t, v, VDD) == pytest.approx(40.0, abs=0.5)


def test_duty_is_the_high_share_not_the_low_share():
    t, v = clock([0.3 * PERIOD] * 8)
    assert clock_duty_pct(t, v, VDD) == pytest.approx(30.0, abs=0.5)
    assert clock_duty_pct(t, VDD - v, VDD) == pytest.approx(70.0, abs=0.5)


def test_duty_reads_only_the_last_five_cycles():
    t, v = clock([0.2 * PERIOD] * 4 + [0.5 * PERIOD] * 7)
    assert clock_duty_pct(t, v, VDD) == pytest.approx(50.0, abs=0.5)


def test_duty_follows_the_half_supply_level():
    # A clock of 0 to 0.6 V never reaches half of 1.2 V twice a cycle
    t, v = clock([0.5 * PERIOD] * 8, [(0.0, 0.6)] * 8)
    with pytest.raises(ValueError):
        clock_duty_pct(t, v, VDD)


# swing

def test_swing_of_a_full_clock():
    t, v = clock([0.5 * PERIOD] * 8)
    assert clock_swing_pct(t, v, VDD) == pytest.approx(100.0, abs=0.1)


def test_swing_of_a_half_clock():
    t, v = clock([0.5 * PERIOD] * 8, [(0.3, 0.9)] * 8)
    assert clock_swing_pct(t, v, VDD) == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("where", ["first", "last"])
def test_swing_takes_the_smallest_cycle(where):
    levels = [(0.0, VDD)] * 10
    short = (0.2, 1.0)

    # Cycles 4 to 8 are the last five whole ones
    levels[4 if where == "first" else 8] = short
    t, v = clock([0.5 * PERIOD] * 10, levels)
    assert clock_swing_pct(t, v, VDD) == pytest.approx(100.0 * 0.8 / VDD, abs=0.5)


def test_swing_ignores_cycles_before_the_window():
    levels = [(0.3, 0.9)] * 3 + [(0.0, VDD)] * 8
    t, v = clock([0.5 * PERIOD] * 11, levels)
    assert clock_swing_pct(t, v, VDD) == pytest.approx(100.0, abs=0.1)


# missing or garbled input

@pytest.mark.parametrize("measure", [clock_swing_pct, clock_duty_pct])
def test_a_clock_stuck_at_a_rail_fails(measure):
    t = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(ValueError):
        measure(t, np.full_like(t, VDD), VDD)
    with pytest.raises(ValueError):
        measure(t, np.zeros_like(t), VDD)


@pytest.mark.parametrize("measure", [clock_swing_pct, clock_duty_pct])
def test_too_few_cycles_fail(measure):
    t, v = clock([0.5 * PERIOD] * 4)
    with pytest.raises(ValueError):
        measure(t, v, VDD)


@pytest.mark.parametrize("measure", [clock_swing_pct, clock_duty_pct])
def test_garbled_input_fails(measure):
    t, v = clock([0.5 * PERIOD] * 8)
    with pytest.raises(ValueError):
        measure(t[:-1], v, VDD)
    with pytest.raises(ValueError):
        measure(t[::-1], v, VDD)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure(t, bad, VDD)
    with pytest.raises(ValueError):
        measure(t, v, 0.0)
    with pytest.raises(ValueError):
        measure([], [], VDD)
