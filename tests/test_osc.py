"""Known-answer tests of the oscillator and start-up benches' own measurements"""

import numpy as np
import pytest

from benches import osc, spice, start


def clipped_tank(freq, periods, steps=osc.STEPS_A_PERIOD, delay=0.0):
    t = np.arange(0.0, periods / freq, 1.0 / (freq * steps))
    return t, np.tanh(3 * np.sin(2 * np.pi * freq * (t - delay)))


def write_wrdata(path, t, v):
    np.savetxt(path, np.column_stack([t, v]))


# crossing refinement

def test_refined_crossings_land_on_whole_periods():
    freq, delay = 6.1e9, 17e-12
    t, v = clipped_tank(freq, 7, delay=delay)
    edges = osc.refined_crossings(t, v)
    expected = delay + np.arange(edges.size) / freq
    assert edges.size == 7
    assert np.max(np.abs(edges - expected)) < 4e-15


def test_refinement_beats_straight_lines_on_a_clipped_wave():
    freq = 6.1e9
    # a delay of 0.8 ps puts the samples where straight lines err most
    t, v = clipped_tank(freq, 7, delay=5.8e-12)
    expected = 5.8e-12 + np.arange(7) / freq
    plain = osc.crossings(t, v, 0.0, "rise")
    refined = osc.refined_crossings(t, v)
    plain_error = np.max(np.abs(plain - expected[:plain.size]))
    refined_error = np.max(np.abs(refined - expected[:refined.size]))
    assert refined_error < plain_error / 3


def test_refined_crossings_are_rising_edges():
    freq = 6.1e9
    t, v = clipped_tank(freq, 7, delay=5e-12)
    rising = osc.refined_crossings(t, v)
    assert rising[0] == pytest.approx(5e-12, abs=4e-15)
    falling = osc.refined_crossings(t, -v)
    assert falling[0] - rising[0] == pytest.approx(0.5 / freq, rel=1e-4)


def test_point_frequency_reads_a_known_tank(tmp_path):
    freq = 6.234e9
    t, v = clipped_tank(freq, osc.SETTLE_PERIODS + osc.MEASURE_PERIODS, delay=3e-12)
    write_wrdata(tmp_path / "point0.txt", t, v)
    assert osc.point_frequency(tmp_path / "point0.txt", 1 / freq) == pytest.approx(freq, rel=2e-6)


def test_point_frequency_refuses_short_or_missing_runs(tmp_path):
    freq = 6.1e9
    t, v = clipped_tank(freq, osc.SETTLE_PERIODS + 2)
    write_wrdata(tmp_path / "short.txt", t, v)
    with pytest.raises(ValueError):
        osc.point_frequency(tmp_path / "short.txt", 1 / freq)
    with pytest.raises(spice.SimulationError):
        osc.point_frequency(tmp_path / "missing.txt", 1 / freq)
    (tmp_path / "garbled.txt").write_text("0 1 2\n1e-12 0.5\n")
    with pytest.raises(ValueError):
        osc.point_frequency(tmp_path / "garbled.txt", 1 / freq)


# lock preset

def test_preset_on_a_rising_curve():
    curve = 6.0e9 + 140e6 * (np.array(osc.CENTRES) - 0.35)
    assert osc.preset(curve, 6.0e9 + 140e6 * 0.3) == pytest.approx(0.65, abs=1e-9)
    assert osc.preset(curve, 6.0e9 + 140e6 * 0.05) == pytest.approx(0.40, abs=1e-9)


def test_preset_on_a_falling_curve():
    curve = 6.1e9 - 140e6 * (np.array(osc.CENTRES) - 0.35)
    assert osc.preset(curve, 6.1e9 - 140e6 * 0.3) == pytest.approx(0.65, abs=1e-9)
    assert osc.preset(curve, 6.1e9 - 140e6 * 0.05) == pytest.approx(0.40, abs=1e-9)


def test_preset_refuses_targets_outside_the_band():
    curve = 6.0e9 + 140e6 * (np.array(osc.CENTRES) - 0.35)
    with pytest.raises(spice.SimulationError):
        osc.preset(curve, 5.9e9)
    with pytest.raises(spice.SimulationError):
        osc.preset(curve[::-1], 6.2e9)


def test_preset_refuses_a_folded_or_garbled_curve():
    curve = 6.0e9 + 140e6 * (np.array(osc.CENTRES) - 0.35)
    folded = curve.copy()
    folded[4] = folded[2]
    with pytest.raises(spice.SimulationError):
        osc.preset(folded, 6.03e9)
    with pytest.raises(spice.SimulationError):
        osc.preset(curve[:-1], 6.03e9)
    broken = curve.copy()
    broken[1] = np.nan
    with pytest.raises(spice.SimulationError):
        osc.preset(broken, 6.03e9)


# short runs and device list

def test_bands_in_use(monkeypatch):
    monkeypatch.delenv("OSC_BANDS", raising=False)
    assert osc.bands_in_use() == list(range(32))
    monkeypatch.setenv("OSC_BANDS", "31,0 16")
    assert osc.bands_in_use() == [0, 16, 31]
    for text in ("32", "-1", "a,b"):
        monkeypatch.setenv("OSC_BANDS", text)
        with pytest.raises(spice.SimulationError):
            osc.bands_in_use()


def test_device_list_reaches_the_bench_nets():
    found = osc.devices()
    assert found["xvco.xcore.xmn1"] == ["outp", "outn", "0", "0"]
    assert found["xvco.xtank.xmv1p"][1] == "xvco.xtank.gp1"
    assert found["xvco.xtank.xmv6p"][0] == "xvco.xtank.vf"
    assert "xvco.xtank.xms4" in found


# start-up amplitude

def test_start_amplitude_reads_the_last_span(tmp_path):
    t = np.arange(0.0, start.STOP, 3e-12)
    envelope = np.where(t < start.STOP - start.LAST, 0.2, 0.9)
    write_wrdata(tmp_path / "start.txt", t, envelope * np.sin(2 * np.pi * 6.1e9 * t))
    assert start.amplitude(tmp_path / "start.txt") == pytest.approx(0.9, rel=2e-3)


def test_start_amplitude_is_half_the_peak_to_peak(tmp_path):
    t = np.arange(0.0, start.STOP, 3e-12)
    write_wrdata(tmp_path / "start.txt", t, 0.3 + 0.45 * np.sin(2 * np.pi * 5.5e9 * t))
    assert start.amplitude(tmp_path / "start.txt") == pytest.approx(0.45, rel=2e-3)


def test_start_amplitude_refuses_a_short_or_missing_run(tmp_path):
    t = np.arange(0.0, start.STOP / 2, 3e-12)
    write_wrdata(tmp_path / "start.txt", t, np.sin(2 * np.pi * 6e9 * t))
    with pytest.raises(spice.SimulationError):
        start.amplitude(tmp_path / "start.txt")
    with pytest.raises(spice.SimulationError):
        start.amplitude(tmp_path / "missing.txt")


def test_weakest_band_sets_the_start_figure():
    assert start.weakest({"slowest": 0.5, "fastest": 0.9}) == ("slowest", 0.5)
    assert start.weakest({"slowest": 0.9, "fastest": 0.5}) == ("fastest", 0.5)
    with pytest.raises(spice.SimulationError):
        start.weakest({})
