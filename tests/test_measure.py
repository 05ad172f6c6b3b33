"""Known-answer tests of the measurements"""

import numpy as np
import pytest

from model import measure


def sine(freq, duration, steps_per_cycle=50, offset=0.0, delay=0.0):
    t = np.arange(0.0, duration, 1.0 / (freq * steps_per_cycle))
    return t, offset + np.sin(2 * np.pi * freq * (t - delay))


# crossings

def test_rising_edges_of_a_sine_fall_on_whole_periods():
    t, v = sine(1e9, 10e-9, delay=0.3e-9)
    edges = measure.crossings(t, v, 0.0, "rise")
    assert np.allclose(edges[:3], [0.3e-9, 1.3e-9, 2.3e-9], atol=1e-14)


def test_falling_edges_sit_half_a_period_later():
    t, v = sine(1e9, 10e-9, delay=0.3e-9)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert fall[0] == pytest.approx(0.8e-9, abs=1e-14)
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_level_moves_the_edge_the_right_way():
    t = np.linspace(0, 1e-9, 1001)
    ramp = t / 1e-9
    assert measure.crossings(t, ramp, 0.25)[0] == pytest.approx(0.25e-9, rel=1e-9)
    assert measure.crossings(t, ramp, 0.75)[0] == pytest.approx(0.75e-9, rel=1e-9)


@pytest.mark.parametrize("edge", ["up", "", None])
def test_unknown_edge_fails(edge):
    t, v = sine(1e9, 5e-9)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, edge)


def test_garbled_waveforms_fail():
    t, v = sine(1e9, 5e-9)
    with pytest.raises(ValueError):
        measure.crossings(t[:-1], v)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        measure.crossings(t, bad)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v)
    with pytest.raises(ValueError):
        measure.crossings([], [])


# frequency

@pytest.mark.parametrize("freq", [5.55e9, 6.25e9, 6.75e9])
def test_frequency_of_a_sine_is_within_a_ppm(freq):
    t, v = sine(freq, 40 / freq, steps_per_cycle=50, offset=0.6)
    assert measure.frequency(t, v, level=0.6) == pytest.approx(freq, rel=1e-6)


def test_frequency_skips_the_start():
    # 1 GHz for 10 ns, then 2 GHz: only the second part after skip counts
    t1, v1 = sine(1e9, 10e-9)
    t2 = np.arange(10.01e-9, 20e-9, 1e-11)
    v2 = np.sin(2 * np.pi * 2e9 * (t2 - 10.01e-9))
    t = np.concatenate([t1, t2])
    v = np.concatenate([v1, v2])
    assert measure.frequency(t, v, skip=10.2e-9) == pytest.approx(2e9, rel=1e-4)


def test_frequency_with_too_few_periods_fails():
    t, v = sine(1e9, 3e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.frequency(t, flat)


# gain

def test_local_slopes_know_sign_and_scale():
    slopes = measure.local_slopes([6.00e9, 6.10e9], [6.002e9, 6.103e9], 0.01)
    assert slopes == pytest.approx([100e6, 150e6])
    assert measure.local_slopes([6.002e9], [6.00e9], 0.01)[0] == pytest.approx(-100e6)


def test_gain_ratio_takes_largest_over_smallest_in_either_order():
    assert measure.gain_ratio([160e6, 100e6, 120e6]) == pytest.approx(1.6)
    assert measure.gain_ratio([100e6, 160e6, 120e6]) == pytest.approx(1.6)


def test_gain_ratio_sees_a_collapse_at_the_window_end():
    # 160 MHz/V up to 0.75 V, falling linearly to 90 MHz/V at 0.85 V
    def gain(v):
        return np.where(v <= 0.75, 160e6, 160e6 - 700e6 * (v - 0.75))

    def freq(v):
        above = np.clip(v - 0.75, 0, None)
        return 6e9 + 160e6 * v - 350e6 * above ** 2

    points = np.linspace(0.35, 0.85, 6)
    secant = np.diff(freq(points)) / 0.1
    assert secant.max() / secant.min() == pytest.approx(1.28, abs=0.01)
    slopes = measure.local_slopes(freq(points - 0.01), freq(points + 0.01), 0.01)
    assert slopes == pytest.approx(gain(points), rel=0.05)
    assert measure.gain_ratio(slopes) == pytest.approx(1.78, abs=0.05)


@pytest.mark.parametrize("slopes", [[100e6, 0.0], [100e6, -50e6], [100e6, np.nan], [100e6]])
def test_gain_ratio_refuses_bad_slopes(slopes):
    with pytest.raises(ValueError):
        measure.gain_ratio(slopes)


# band overlap and carry

def test_overlap_of_known_bands():
    # spans of 60 MHz, 40 MHz apart: 20 MHz shared of 60
    fmin = np.array([6.00e9, 6.04e9, 6.08e9])
    fmax = fmin + 60e6
    assert measure.overlap_pct(fmin, fmax) == pytest.approx(100 * 20 / 60)


def test_overlap_is_the_same_in_either_band_order():
    fmin = np.array([6.00e9, 6.04e9, 6.07e9])
    fmax = np.array([6.06e9, 6.10e9, 6.16e9])
    forward = measure.overlap_pct(fmin, fmax)
    backward = measure.overlap_pct(fmin[::-1], fmax[::-1])
    assert forward == pytest.approx(backward)
    # pairs: 20 of 60, and 30 of the larger span 90
    assert forward == pytest.approx(100 * 30 / 90)


def test_overlap_picks_the_least_pair_in_either_order():
    # pairs: 20 MHz shared of 60 (33 %), then 45 of 90 (50 %)
    fmin = np.array([6.00e9, 6.04e9, 6.055e9])
    fmax = np.array([6.06e9, 6.10e9, 6.145e9])
    assert measure.overlap_pct(fmin, fmax) == pytest.approx(100 * 20 / 60)
    assert measure.overlap_pct(fmin[::-1], fmax[::-1]) == pytest.approx(100 * 20 / 60)
    # 45 of 90 (50 %), then 25 of the larger span 90 (28 %)
    fmin = np.array([6.00e9, 6.045e9, 6.11e9])
    fmax = np.array([6.09e9, 6.135e9, 6.17e9])
    assert measure.overlap_pct(fmin, fmax) == pytest.approx(100 * 25 / 90)
    assert measure.overlap_pct(fmin[::-1], fmax[::-1]) == pytest.approx(100 * 25 / 90)


def test_a_gap_gives_negative_overlap():
    assert measure.overlap_pct([6.0e9, 6.1e9], [6.05e9, 6.15e9]) < 0


def test_overlap_refuses_garbled_bands():
    with pytest.raises(ValueError):
        measure.overlap_pct([6.0e9, 6.1e9], [5.9e9, 6.2e9])
    with pytest.raises(ValueError):
        measure.overlap_pct([6.0e9], [6.1e9])
    with pytest.raises(ValueError):
        measure.overlap_pct([6.0e9, np.nan], [6.1e9, 6.2e9])


def test_carry_step_finds_the_large_step_in_either_direction():
    f = 6e9 - 40e6 * np.arange(8.0)
    f[4:] -= 20e6
    assert measure.carry_step(f) == pytest.approx(60 / 40)
    assert measure.carry_step(f[::-1]) == pytest.approx(60 / 40)


def test_an_ideal_binary_bank_has_no_carry_step():
    # f = 1 / sqrt(L C) with equal capacitance steps from 5.5 to 6.8 GHz
    capacitance = 1.0 + 0.0173 * np.arange(32)
    f = 6.8e9 / np.sqrt(capacitance)
    assert f[-1] == pytest.approx(5.5e9, rel=0.02)
    assert measure.carry_step(f) == pytest.approx(1.0, abs=0.05)
    # a mean over the bank would have read about 1.3
    steps = -np.diff(f)
    assert steps.max() / steps.mean() > 1.25


def test_carry_step_refuses_a_non_monotonic_bank():
    with pytest.raises(ValueError):
        measure.carry_step([6.0e9, 5.96e9, 5.97e9, 5.90e9])


# phase error

def test_phase_error_sign_follows_the_late_edge():
    ref = np.arange(10) * 4e-9 + 1e-9
    late = measure.phase_errors(ref, ref + 30e-12)
    early = measure.phase_errors(ref, ref - 30e-12)
    assert late == pytest.approx(np.full(10, 30e-12))
    assert early == pytest.approx(np.full(10, -30e-12))


def test_lock_error_reads_only_the_last_cycles():
    ref = np.arange(100) * 4e-9 + 1e-9
    error = np.where(np.arange(100) < 50, 200e-12, 0.0)
    error[70] = -12e-12
    error[90] = 7e-12
    assert measure.lock_error(ref, ref + error, 50) == pytest.approx(12e-12)
    error[70], error[90] = 7e-12, -12e-12
    assert measure.lock_error(ref, ref + error, 50) == pytest.approx(12e-12)


def test_missing_feedback_edges_fail():
    ref = np.arange(60) * 4e-9
    with pytest.raises(ValueError):
        measure.lock_error(ref, ref[:30], 50)
    with pytest.raises(ValueError):
        measure.lock_error(ref[:20], ref, 50)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [])


# device stress

def test_stress_of_a_known_swing_against_ground_and_a_rail():
    t = np.linspace(0, 1e-9, 501)
    gate = 0.6 + 0.7 * np.sin(2 * np.pi * 5e9 * t)
    waves = {"gate": gate, "vdd": np.full(t.size, 1.0)}
    value, device, pair = measure.device_stress(waves, {"m1": ["vdd", "gate", "0", "0"]})
    assert value == pytest.approx(1.3, abs=1e-3)
    assert device == "m1"
    assert set(pair) == {"gate", "0"}
    # against the rail it reaches 1.0 - (0.6 - 0.7) = 1.1 at the trough
    value, _, pair = measure.device_stress(waves, {"m2": ["vdd", "gate"]})
    assert value == pytest.approx(1.1, abs=1e-3)


def test_stress_picks_the_worst_device_in_either_order():
    t = np.linspace(0, 1e-9, 201)
    swing = np.sin(2 * np.pi * 5e9 * t)
    waves = {"a": 0.6 + 0.5 * swing, "b": 0.6 - 0.5 * swing, "c": 0.75 + 0.2 * swing}
    small = ("small", ["c", "0"])
    large = ("large", ["a", "b"])
    for order in ([small, large], [large, small]):
        value, device, _ = measure.device_stress(waves, dict(order))
        assert device == "large"
        assert value == pytest.approx(1.0, abs=1e-3)


def test_stress_takes_the_sign_that_is_larger():
    waves = {"a": np.array([0.2, 0.1, -0.4]), "b": np.array([0.0, 0.9, 0.0])}
    value, _, _ = measure.device_stress(waves, {"d": ["a", "b"]})
    assert value == pytest.approx(0.8)
    waves = {"a": np.array([1.5, 0.1, 0.0]), "b": np.array([0.0, 0.9, 0.0])}
    assert measure.device_stress(waves, {"d": ["a", "b"]})[0] == pytest.approx(1.5)


def test_stress_refuses_missing_or_garbled_nets():
    good = {"a": np.array([0.0, 1.0]), "b": np.array([1.0, 0.0])}
    with pytest.raises(ValueError):
        measure.device_stress(good, {"d": ["a", "missing"]})
    with pytest.raises(ValueError):
        measure.device_stress({"a": np.array([0.0, np.nan]), "b": good["b"]}, {"d": ["a", "b"]})
    with pytest.raises(ValueError):
        measure.device_stress({"a": np.array([0.0, 1.0, 2.0]), "b": good["b"]}, {"d": ["a", "b"]})
    with pytest.raises(ValueError):
        measure.device_stress(good, {})
    with pytest.raises(ValueError):
        measure.device_stress(good, {"d": ["a", "a"]})


def test_agreement_is_the_largest_difference_over_the_step():
    predicted = np.array([50e-12, 40e-12, 30e-12])
    measured = np.array([50e-12, 44e-12, 31e-12])
    assert measure.agreement(measured, predicted, 50e-12) == pytest.approx(0.08)
    assert measure.agreement(measured, predicted, -50e-12) == pytest.approx(0.08)


def test_agreement_finds_the_worst_cycle_in_either_order():
    predicted = np.zeros(4)
    early = np.array([10e-12, 2e-12, 0.0, 0.0])
    late = early[::-1]
    assert measure.agreement(early, predicted, 20e-12) == pytest.approx(0.5)
    assert measure.agreement(late, predicted, 20e-12) == pytest.approx(0.5)


def test_agreement_refuses_garbled_responses():
    with pytest.raises(ValueError):
        measure.agreement([1e-12, 2e-12], [1e-12], 50e-12)
    with pytest.raises(ValueError):
        measure.agreement([], [], 50e-12)
    with pytest.raises(ValueError):
        measure.agreement([np.nan, 1e-12], [0.0, 0.0], 50e-12)
    with pytest.raises(ValueError):
        measure.agreement([1e-12], [0.0], 0.0)
