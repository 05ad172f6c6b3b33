"""Known-answer tests of the divider counts"""

import numpy as np
import pytest

from benches.divider import (bits, clock_phases, cycle_counts, ratio_errors, short_phase,
                             start_lines, top_frequency, wave_counts, window_counts)

PERIOD = 1 / 7e9


def edge_train(counts, offset=0.3):
    """Input edges every PERIOD and an output edge after each count in counts."""
    inputs = np.arange(sum(counts) + 4) * PERIOD
    outputs = [offset * PERIOD]
    for count in counts:
        outputs.append(outputs[-1] + count * PERIOD)
    return inputs, np.array(outputs)


# counts

def test_a_known_ratio_counts_right():
    inputs, outputs = edge_train([24, 24, 24])
    counts = cycle_counts(inputs, outputs, 3)
    assert counts == [24, 24, 24]
    assert ratio_errors(counts, 24) == 0


@pytest.mark.parametrize("where", [0, 2])
def test_a_miscount_shows_in_the_first_and_in_the_last_period(where):
    pattern = [25, 25, 25]
    pattern[where] = 24
    inputs, outputs = edge_train(pattern)
    counts = cycle_counts(inputs, outputs, 3)
    assert counts[where] == 24
    assert ratio_errors(counts, 25) == 1


def test_a_neighbouring_ratio_is_wrong_both_ways():
    inputs, outputs = edge_train([24, 24])
    assert ratio_errors(cycle_counts(inputs, outputs, 2), 25) == 2
    inputs, outputs = edge_train([25, 25])
    assert ratio_errors(cycle_counts(inputs, outputs, 2), 24) == 2


def test_missing_output_edges_count_as_errors():
    inputs, outputs = edge_train([20, 20])
    counts = cycle_counts(inputs, outputs, 4)
    assert counts == [20, 20, None, None]
    assert ratio_errors(counts, 20) == 2


def test_a_stalled_divider_is_all_errors():
    inputs = np.arange(100) * PERIOD
    counts = cycle_counts(inputs, np.array([]), 3)
    assert ratio_errors(counts, 16) == 3


@pytest.mark.parametrize("edges", [
    ([0.0, 2.0, 1.0], [0.5, 1.5]),
    ([0.0, 1.0, np.nan], [0.5, 1.5]),
    ([0.0, 1.0, 2.0], [1.5, 0.5]),
    (np.zeros((2, 2)), [0.5, 1.5]),
])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        cycle_counts(edges[0], edges[1], 1)


def test_no_period_to_judge_fails():
    with pytest.raises(ValueError):
        cycle_counts([0.0, 1.0], [0.5], 0)
    with pytest.raises(ValueError):
        ratio_errors([], 24)


@pytest.mark.parametrize("ratio", [15, 32])
def test_a_ratio_outside_the_range_fails(ratio):
    with pytest.raises(ValueError):
        ratio_errors([ratio], ratio)
    with pytest.raises(ValueError):
        bits(ratio)


# programming bits

def test_bits_run_from_p0_to_p3():
    assert bits(16) == [0, 0, 0, 0]
    assert bits(17) == [1, 0, 0, 0]
    assert bits(20) == [0, 0, 1, 0]
    assert bits(24) == [0, 0, 0, 1]
    assert bits(31) == [1, 1, 1, 1]


# oscillator top

def test_top_is_the_higher_rail_in_both_orders():
    assert top_frequency([6.9e9, 7.1e9]) == 7.1e9
    assert top_frequency([7.1e9, 6.9e9]) == 7.1e9


@pytest.mark.parametrize("values", [[7e9], [7e9, np.nan], [7e9, 0.0], [7e9, -1e9]])
def test_a_missing_or_broken_rail_fails(values):
    with pytest.raises(ValueError):
        top_frequency(values)


# waveforms

def test_wave_counts_skip_the_start_up_cycle():
    frequency = 7e9
    t = np.arange(0.0, 20e-9, 1 / (25 * frequency))
    tank = np.sin(2 * np.pi * frequency * t)
    ratio = 18
    out = np.where(np.floor(2 * t * frequency / ratio + 0.2) % 2 == 0, 0.0, 1.2)
    wave = {"time": t, "inp": tank / 2, "inn": -tank / 2, "out": out}
    counts = wave_counts(wave, 1.2, 0.5e-9, 2)
    assert counts == [ratio, ratio]


def test_window_counts_leave_a_stall_empty():
    inputs, outputs = edge_train([24] * 6)
    # No output edge between the third and the fifth: the divider stalled there
    stalled = np.delete(outputs, [3, 4])
    window = (outputs[2] - PERIOD, outputs[5] + PERIOD)
    counts = window_counts(inputs, stalled, window[0], window[1], 2)
    assert counts == [72, None]
    assert ratio_errors(counts, 24) == 2


def test_window_counts_stay_inside_the_window():
    inputs, outputs = edge_train([24, 24, 20, 20, 20])
    counts = window_counts(inputs, outputs, outputs[2] - PERIOD, outputs[5] + PERIOD, 3)
    assert counts == [20, 20, 20]
    with pytest.raises(ValueError):
        window_counts(inputs, outputs, 1e-9, 1e-9, 1)


def test_start_lines_name_the_instance():
    lines = start_lines("xpll.xdiv", 1.14)
    assert all(line.split()[1].startswith("v(xpll.xdiv.") for line in lines)
    assert "v(xpll.xdiv.cmlp)=1.14" in lines[1] and "v(xpll.xdiv.cmln)=0.74" in lines[1]
    assert "xcml.outp" not in " ".join(lines)
    ics = [line for line in lines if line.startswith(".ic")]
    assert len(ics) == 3
    assert all("q)=0 " in line and "y)=1.14" in line for line in ics)


# clock phases

def square(high, low, cycles=6, edge=10e-12, step=1e-12):
    """Clock of 0 to 1.2 V with linear edges, high and low times at 0.6 V."""
    steps = round((high + low) / step)
    index = np.arange(cycles * steps)
    t = index * step
    into = (index % steps) * step
    rise = np.clip((into + edge / 2) / edge, 0.0, 1.0)
    fall = np.clip((into - high + edge / 2) / edge, 0.0, 1.0)
    return t, 1.2 * (rise - fall)


@pytest.mark.parametrize("high, low", [(60e-12, 90e-12), (90e-12, 60e-12)])
def test_the_short_phase_is_the_shorter_of_high_and_low(high, low):
    t, clock = square(high, low)
    assert short_phase(t, clock, 0.6, 0.1e-9, t[-1]) == pytest.approx(60e-12, abs=0.5e-12)
    highs, lows = clock_phases(t, clock, 0.6, 0.1e-9, t[-1])
    assert np.allclose(highs, high, atol=0.5e-12) and np.allclose(lows, low, atol=0.5e-12)


def test_one_short_pulse_sets_the_phase():
    t, clock = square(72e-12, 72e-12)
    # Pull one low phase in to 40 ps, as a converter that shrinks a pulse would
    pulse = (t > 0.5e-9) & (t < 0.54e-9)
    clock[pulse] = 1.2
    phase = short_phase(t, clock, 0.6, 0.0, t[-1])
    assert 30e-12 < phase < 50e-12


def test_phases_outside_the_window_are_left_out():
    t, clock = square(60e-12, 90e-12, cycles=8)
    # A glitch before the window must not set the phase
    clock[(t > 0.155e-9) & (t < 0.165e-9)] = 0.0
    assert short_phase(t, clock, 0.6, 0.4e-9, t[-1]) == pytest.approx(60e-12, abs=0.5e-12)


@pytest.mark.parametrize("kind", ["flat", "step", "empty window"])
def test_a_missing_clock_fails(kind):
    t = np.arange(0.0, 1e-9, 1e-12)
    clock = np.where(t > 0.5e-9, 1.2, 0.0) if kind == "step" else np.zeros_like(t)
    end = t[-1]
    if kind == "empty window":
        t, clock = square(60e-12, 90e-12)
        end = 0.0
    with pytest.raises(ValueError):
        short_phase(t, clock, 0.6, 0.0, end)
