"""Count reading, force error and monitor measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cal, spice  # noqa: E402

VDD = 1.2
CASES = Path(__file__).parent / "cases" / "cal"


def levels_of(value, vdd=VDD):
    return [vdd if value >> bit & 1 else 0.0 for bit in range(cal.BITS)]


def square(frequency, stop, vdd=VDD, steps=40):
    time = np.arange(0, stop, 1 / (frequency * steps))
    return time, np.where(np.sin(2 * np.pi * frequency * time) > 0, vdd, 0.0)


# count lines

def test_read_count_known_values():
    for value in (0, 1, 0x0FF0, 0x1000, 0x1555, 8191):
        assert cal.read_count(levels_of(value), VDD) == value


def test_read_count_sees_the_first_and_the_last_bit():
    levels = levels_of(0x0FF0)
    levels[0] = VDD
    assert cal.read_count(levels, VDD) == 0x0FF1
    levels = levels_of(0x0FF0)
    levels[12] = VDD
    assert cal.read_count(levels, VDD) == 0x1FF0


def test_read_count_refuses_a_level_between_the_rails():
    levels = levels_of(5)
    levels[3] = 0.6
    with pytest.raises(ValueError, match="bit 3"):
        cal.read_count(levels, VDD)


def test_read_count_refuses_missing_or_garbled_lines():
    with pytest.raises(ValueError):
        cal.read_count(levels_of(5)[:12], VDD)
    levels = levels_of(5)
    levels[7] = np.nan
    with pytest.raises(ValueError):
        cal.read_count(levels, VDD)


# count steps and errors

def test_count_step_wraps_at_13_bits():
    assert cal.count_step(0x0FF0, 0x100C) == 28
    assert cal.count_step(8190, 3) == 5
    assert cal.count_step(3, 8190) == -5


def test_count_step_refuses_an_out_of_range_count():
    with pytest.raises(ValueError):
        cal.count_step(0, 8192)
    with pytest.raises(ValueError):
        cal.count_step(-1, 0)


def test_count_error_is_zero_for_an_exact_count():
    reads = [(0x0FF0, 0x100C), (0x100C, 0x1010), (0x1010, 0x1010), (0, 0)]
    assert cal.count_error(reads, [28, 4, 0, 0]) == 0


def test_count_error_of_a_miscount_in_the_first_and_the_last_bit():
    # one lost count in bit 0
    assert cal.count_error([(0x0FF0, 0x100B)], [28]) == 1
    # bit 12 failing to toggle reads 4096 counts short
    assert cal.count_error([(0x0FF0, 0x000C)], [28]) == 4096
    # a held count losing bit 12
    assert cal.count_error([(0x1010, 0x0010)], [0]) == 4096


def test_count_error_adds_every_window_in_either_order():
    reads = [(0, 30), (30, 33)]
    assert cal.count_error(reads, [28, 4]) == 3
    assert cal.count_error(list(reversed([(30, 33), (0, 30)])), [28, 4]) == 3
    assert cal.count_error([(30, 33), (0, 30)], [4, 28]) == 3


def test_count_error_refuses_unpaired_windows():
    with pytest.raises(ValueError):
        cal.count_error([(0, 28)], [28, 4])
    with pytest.raises(ValueError):
        cal.count_error([], [])


# gated edges

def test_gated_edges_counts_rising_edges_inside_enable():
    time, clock = square(1e9, 40e-9)
    enable = np.where((time > 10.2e-9) & (time < 20.2e-9), VDD, 0.0)
    assert cal.gated_edges(time, clock, enable, VDD, 0, 40e-9) == 10


def test_gated_edges_counts_rising_not_falling_edges():
    time, clock = square(1e9, 40e-9)
    enable = np.where((time > 10.2e-9) & (time < 12.8e-9), VDD, 0.0)
    # rising edges at 11 and 12 ns, falling at 10.5, 11.5 and 12.5 ns
    assert cal.gated_edges(time, clock, enable, VDD, 0, 40e-9) == 2


def test_gated_edges_refuses_enable_moving_on_an_edge():
    time, clock = square(1e9, 40e-9)
    enable = np.interp(time, [0, 9.9e-9, 10.1e-9, 40e-9], [0, 0, VDD, VDD])
    with pytest.raises(ValueError):
        cal.gated_edges(time, clock, enable, VDD, 0, 40e-9)


def test_edge_difference_finds_a_lost_edge_either_way():
    time, clock = square(1e9, 40e-9)
    copy = clock.copy()
    copy[(time > 20.7e-9) & (time < 21.7e-9)] = 0.0
    assert cal.edge_difference(time, clock, copy, VDD, 0, 40e-9) == 1
    assert cal.edge_difference(time, copy, clock, VDD, 0, 40e-9) == 1
    assert cal.edge_difference(time, clock, clock, VDD, 0, 40e-9) == 0


# forced vctrl

def test_force_error_known_answer():
    assert cal.force_error([0.352, 0.597, 0.846], [0.35, 0.60, 0.85]) == pytest.approx(0.004)


def test_force_error_picks_the_worst_in_either_order():
    assert cal.force_error([0.36, 0.601], [0.35, 0.60]) == pytest.approx(0.010)
    assert cal.force_error([0.601, 0.36], [0.60, 0.35]) == pytest.approx(0.010)
    assert cal.force_error([0.34, 0.601], [0.35, 0.60]) == pytest.approx(0.010)


def test_force_error_refuses_missing_or_garbled_values():
    with pytest.raises(ValueError):
        cal.force_error([0.35, 0.60], [0.35])
    with pytest.raises(ValueError):
        cal.force_error([], [])
    with pytest.raises(ValueError):
        cal.force_error([0.35, np.nan], [0.35, 0.60])


# monitor

def monitor_ramp(trip, rising=True):
    time, clock = square(125e6, 2e-6, steps=20)
    if rising:
        vctrl = 0.80 + 0.1 * time / 2e-6
    else:
        vctrl = 0.40 - 0.1 * time / 2e-6
    edges = np.arange(0, 2e-6, 8e-9)
    sampled = np.zeros_like(time)
    for edge in edges:
        level = np.interp(edge, time, vctrl)
        tripped = level > trip if rising else level < trip
        sampled[time >= edge + 0.3e-9] = VDD if tripped else 0.0
    return time, vctrl, sampled, clock


def test_trip_point_finds_a_rising_trip():
    time, vctrl, flag, clock = monitor_ramp(0.853)
    now, before = cal.trip_point(time, vctrl, flag, clock, VDD, 0, 2e-6)
    assert before < 0.853 < now
    assert now - before == pytest.approx(0.1 * 8e-9 / 2e-6, rel=0.05)


def test_trip_point_finds_a_falling_trip():
    time, vctrl, flag, clock = monitor_ramp(0.347, rising=False)
    now, before = cal.trip_point(time, vctrl, flag, clock, VDD, 0, 2e-6)
    assert now < 0.347 < before


def test_trip_point_refuses_a_flag_that_never_sets_or_is_set_at_the_start():
    time, vctrl, flag, clock = monitor_ramp(0.95)
    with pytest.raises(ValueError, match="never"):
        cal.trip_point(time, vctrl, flag, clock, VDD, 0, 2e-6)
    time, vctrl, flag, clock = monitor_ramp(0.70)
    with pytest.raises(ValueError, match="starts"):
        cal.trip_point(time, vctrl, flag, clock, VDD, 0, 2e-6)


def test_kick_voltage_of_a_known_charge():
    time, clock = square(125e6, 80e-9, steps=4000)
    current = np.zeros_like(time)
    # 1.25 fC drawn in 100 ps after one edge and returned 1 ns later is 1 mV on 1.25 pF
    current[(time >= 33e-9) & (time < 33.1e-9)] = 12.5e-6
    current[(time >= 34e-9) & (time < 34.1e-9)] = -12.5e-6
    kick = cal.kick_voltage(time, current, clock, VDD, 0, 80e-9)
    assert kick == pytest.approx(1e-3, rel=0.05)


def test_kick_voltage_takes_the_larger_of_two_kicks_in_either_order():
    time, clock = square(125e6, 80e-9, steps=4000)
    for first, second in ((12.5e-6, 25e-6), (25e-6, 12.5e-6)):
        current = np.zeros_like(time)
        for start, amplitude in ((17e-9, first), (49e-9, second)):
            current[(time >= start) & (time < start + 0.1e-9)] = amplitude
            current[(time >= start + 1e-9) & (time < start + 1.1e-9)] = -amplitude
        assert cal.kick_voltage(time, current, clock, VDD, 0, 80e-9) == pytest.approx(2e-3, rel=0.05)


def test_input_capacitance_of_a_known_load_on_either_ramp():
    time = np.linspace(0, 1e-6, 1001)
    for sign in (1, -1):
        vctrl = 0.6 + sign * 0.08 * time / 1e-6
        current = 20e-15 * sign * 0.08 / 1e-6 * np.ones_like(time)
        assert cal.input_capacitance(time, current, vctrl, 0, 1e-6) == pytest.approx(20e-15)


def test_input_capacitance_refuses_a_still_vctrl():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        cal.input_capacitance(time, np.zeros_like(time), np.full_like(time, 0.6), 0, 1e-6)


# preset lines

def test_start_lines_preset_every_bit():
    lines = cal.start_lines("xcnt", 0x1001, VDD)
    assert ".ic v(xcnt.q0)=1.2" in lines
    assert ".ic v(xcnt.q12)=1.2" in lines
    assert ".ic v(xcnt.q5)=0" in lines
    with pytest.raises(ValueError):
        cal.start_lines("xcnt", 8192, VDD)


# waveform files

def test_a_truncated_waveform_file_fails():
    with pytest.raises((ValueError, spice.SimulationError)):
        spice.read_wrdata(CASES / "counter_truncated.txt", cal.COUNTER_COLUMNS)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "counter.txt", cal.COUNTER_COLUMNS)
