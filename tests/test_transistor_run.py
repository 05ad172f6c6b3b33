"""Counts and first correction of the transistor loop"""

import numpy as np
import pytest

from model.transistor_run import (correction_right, count_errors, cycle_counts,
                                  pump_charge, window_mean)

T_VCO = 160e-12


def divider_edges(counts, start=0.05e-9):
    """fb edges after the given numbers of oscillator periods, and the oscillator edges."""
    fb = start + T_VCO * np.concatenate([[0], np.cumsum(counts)])
    tank = np.arange(-2, sum(counts) + 3) * T_VCO + start - T_VCO / 3
    return tank, fb


# Count periods

def test_counts_every_period():
    tank, fb = divider_edges([25, 25, 24, 26, 25])
    assert cycle_counts(tank, fb).tolist() == [25, 25, 24, 26, 25]


def test_miscount_in_first_or_last_period_shows():
    for counts in ([24, 25, 25, 25], [25, 25, 25, 26]):
        tank, fb = divider_edges(counts)
        assert count_errors(cycle_counts(tank, fb), 25) == 1


def test_ratio_24_run_is_not_judged_at_25():
    tank, fb = divider_edges([24] * 6)
    assert count_errors(cycle_counts(tank, fb), 24) == 0
    assert count_errors(cycle_counts(tank, fb), 25) == 6


def test_edge_on_an_fb_edge_counts_once():
    fb = np.array([0.0, 3.0, 6.0])
    tank = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    assert cycle_counts(tank, fb).tolist() == [3, 3]


def test_counts_refuse_bad_input():
    with pytest.raises(ValueError):
        cycle_counts([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        cycle_counts([3e-9, 2e-9, 4e-9], [2.5e-9, 3.5e-9])
    with pytest.raises(ValueError):
        cycle_counts([1e-9, np.nan, 3e-9], [0.5e-9, 2.5e-9])
    with pytest.raises(ValueError):
        cycle_counts([2e-9, 3e-9], [0.5e-9, 2.5e-9])
    with pytest.raises(ValueError):
        count_errors([], 25)


# Charge of the first correction

def filter_run(charge, c_vctrl=1.25e-12, c_zero=20e-12, ripple=0.04, f_vco=6.25e9):
    """vctrl and the integrating node after a pump pulse at 1 ns, with ripple at 2 f_vco."""
    time = np.arange(0, 5e-9, 1e-12)
    after = time > 1e-9
    # charge first lands on vctrl, then a fifth of it has moved to C1 by the end
    moved = np.where(after, 0.2 * (time - 1e-9) / 4e-9, 0.0)
    on_vctrl = np.where(after, charge * (1 - moved), 0.0)
    vctrl = 0.6 + on_vctrl / c_vctrl + ripple * np.sin(2 * np.pi * 2 * f_vco * time)
    zero = 0.6 + charge * moved / c_zero
    return time, vctrl, zero


def test_charge_known_answer_both_signs():
    for charge in (30e-15, -12e-15):
        time, vctrl, zero = filter_run(charge)
        found = pump_charge(time, vctrl, zero, 1.25e-12, 20e-12, 0.9e-9, 3.5e-9, 0.8e-9)
        assert found == pytest.approx(charge, rel=0.05)


def test_ripple_averages_out():
    time, vctrl, zero = filter_run(0.0, ripple=0.04)
    # two samples of vctrl can differ by twice the ripple, the averages cannot
    found = pump_charge(time, vctrl, zero, 1.25e-12, 20e-12, 0.9e-9, 3.5e-9, 0.8e-9)
    assert abs(found) < 0.5e-15


def test_charge_counts_the_integrating_capacitor():
    time, vctrl, zero = filter_run(30e-15)
    without = pump_charge(time, vctrl, zero, 1.25e-12, 1e-30, 0.9e-9, 3.5e-9, 0.8e-9)
    assert without < 0.9 * 30e-15


def test_charge_refuses_bad_windows():
    time, vctrl, zero = filter_run(30e-15)
    with pytest.raises(ValueError):
        pump_charge(time, vctrl, zero, 1.25e-12, 20e-12, 3.5e-9, 0.9e-9, 0.8e-9)
    with pytest.raises(ValueError):
        pump_charge(time, vctrl, zero, 1.25e-12, 20e-12, 0.9e-9, 4.9e-9, 0.8e-9)
    with pytest.raises(ValueError):
        pump_charge(time, vctrl, zero, -1e-12, 20e-12, 0.9e-9, 3.5e-9, 0.8e-9)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 1001)
    assert window_mean(time, 2 * time, 0.5, 0.2) == pytest.approx(1.0)
    assert window_mean(time, 2 * time, 0.25, 0.1) == pytest.approx(0.5)


# Sign of the correction

def test_lagging_divider_needs_charge_along_the_gain():
    assert correction_right(+50e-12, +20e-15, +140e6)
    assert not correction_right(+50e-12, -20e-15, +140e6)
    assert correction_right(+50e-12, -20e-15, -140e6)


def test_leading_divider_needs_charge_against_the_gain():
    assert correction_right(-50e-12, -20e-15, +140e6)
    assert not correction_right(-50e-12, +20e-15, +140e6)
    assert correction_right(-50e-12, +20e-15, -140e6)


def test_zero_decides_nothing():
    with pytest.raises(ValueError):
        correction_right(0.0, 20e-15, 140e6)
    with pytest.raises(ValueError):
        correction_right(50e-12, 0.0, 140e6)
