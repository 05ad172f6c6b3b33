"""Known-answer tests of the tank waveform source"""

import re

import numpy as np
import pytest

from benches.tank_wave import harmonics, last_period, rebuild, sources, supply_power

POINTS = 256
PHASE = np.arange(POINTS) / POINTS


# harmonics

def test_a_sine_gives_its_mean_amplitude_and_phase():
    samples = 0.6 + 0.5 * np.sin(2 * np.pi * PHASE + np.radians(30))
    mean, terms = harmonics(samples)
    assert mean == pytest.approx(0.6, abs=1e-9)
    assert terms[0] == pytest.approx((0.5, 30.0), abs=1e-6)
    assert all(amplitude < 1e-9 for amplitude, _ in terms[1:])


def test_a_second_harmonic_lands_in_its_own_term():
    samples = 0.3 * np.sin(2 * np.pi * PHASE) + 0.1 * np.sin(4 * np.pi * PHASE)
    _, terms = harmonics(samples)
    assert terms[0][0] == pytest.approx(0.3, abs=1e-9)
    assert terms[1][0] == pytest.approx(0.1, abs=1e-9)


def test_a_clipped_wave_is_rebuilt_closely():
    samples = np.clip(0.55 + 0.7 * np.sin(2 * np.pi * PHASE), 0.0, 1.1)
    mean, terms = harmonics(samples)
    assert np.max(np.abs(rebuild(mean, terms, PHASE) - samples)) < 0.03


@pytest.mark.parametrize("samples", [np.zeros(10), np.array([0.1, np.nan] * 20)])
def test_too_few_or_broken_samples_fail(samples):
    with pytest.raises(ValueError):
        harmonics(samples)


# last period

def tank(frequency, swing=0.5, common=0.55, stop=6e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    wave = swing * np.sin(2 * np.pi * frequency * t)
    return t, common + wave, common - wave


def test_the_last_period_has_the_tank_frequency():
    frequency, outp, outn = last_period(*tank(6.1e9))
    assert frequency == pytest.approx(6.1e9, rel=1e-3)
    assert outp.size == outn.size == POINTS


def test_the_period_starts_where_outp_rises_through_outn():
    _, outp, outn = last_period(*tank(6.1e9))
    assert abs(outp[0] - outn[0]) < 0.01
    assert outp[POINTS // 4] - outn[POINTS // 4] == pytest.approx(1.0, abs=0.01)


def test_a_stopped_tank_fails():
    t, outp, outn = tank(6.1e9, swing=0.0)
    with pytest.raises(ValueError):
        last_period(t, outp, outn)


# sources

def test_sources_replay_each_side_at_the_new_frequency():
    _, outp, outn = last_period(*tank(6.1e9))
    shape = {"frequency": 6.1e9, "p": harmonics(outp), "n": harmonics(outn)}
    lines = [line for line in sources(shape, 6.25e9) if not line.startswith("*")]
    assert len(lines) == 2 * len(shape["p"][1])

    # Read offset, amplitude and frequency of the fundamental of each side
    first = {}
    for line in lines:
        name, high, _, values = re.match(r"(\S+) (\S+) (\S+) sin\((.*)\)", line).groups()
        if high in ("srcp", "srcn"):
            first[high] = [float(value) for value in values.split()]
    assert first["srcp"][0] == pytest.approx(0.55, abs=1e-4)
    assert first["srcp"][1] == pytest.approx(0.5, abs=1e-3)
    assert first["srcp"][2] == pytest.approx(6.25e9)
    assert (first["srcn"][5] - first["srcp"][5]) % 360 == pytest.approx(180, abs=0.5)


# supply power

def test_power_is_the_mean_draw_after_the_skip():
    t = np.arange(0.0, 6e-9, 1e-12)
    current = np.where(t < 4e-9, -9e-3, -3e-3) + 1e-3 * np.sin(2 * np.pi * 6e9 * t)
    assert supply_power(t, current, 1.2, skip=4e-9) == pytest.approx(3.6e-3, rel=0.01)


def test_a_run_that_ends_before_the_skip_fails():
    t = np.arange(0.0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        supply_power(t, -np.ones_like(t), 1.2, skip=4e-9)
