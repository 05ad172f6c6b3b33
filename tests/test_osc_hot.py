"""Known-answer tests of the hot oscillator bench's own measurements"""

import re

import numpy as np
import pytest

from benches import osc, osc_hot, spice
from model.measure import overlap_pct

STEP = 3e-12
FREQ = 6.1e9


def wave(amplitudes, stop=osc_hot.SHORT_STOP, freq=FREQ):
    """A sine whose peak amplitude follows amplitudes(t), sampled every STEP up to stop."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    return t, amplitudes(t) * np.sin(2 * np.pi * freq * t + 0.3)


def write_wave(path, t, v):
    np.savetxt(path, np.column_stack([t, v]))


# envelope and settling

def test_settled_sine_is_settled():
    t, v = wave(lambda t: 0.5 * np.ones_like(t))
    previous, last = osc_hot.envelope(t, v)
    assert previous == pytest.approx(0.5, rel=2e-3)
    assert last == pytest.approx(0.5, rel=2e-3)
    assert osc_hot.is_settled(previous, last)


def test_envelope_reads_each_window_apart():
    stop = osc_hot.SHORT_STOP
    t, v = wave(lambda t: np.where(t < stop - osc_hot.WINDOW, 0.3, 0.6))
    previous, last = osc_hot.envelope(t, v)
    assert previous == pytest.approx(0.3, rel=2e-3)
    assert last == pytest.approx(0.6, rel=2e-3)
    assert not osc_hot.is_settled(previous, last)


@pytest.mark.parametrize("change", [0.03, -0.03])
def test_growing_or_decaying_sine_is_not_settled(change):
    # 3 % from one window to the next
    rate = np.log(1 + change) / osc_hot.WINDOW
    t, v = wave(lambda t: 0.5 * np.exp(rate * (t - osc_hot.SHORT_STOP)))
    previous, last = osc_hot.envelope(t, v)
    assert last / previous == pytest.approx(1 + change, abs=3e-3)
    assert not osc_hot.is_settled(previous, last)


def test_slow_drift_inside_the_tolerance_is_settled():
    rate = np.log(1.015) / osc_hot.WINDOW
    t, v = wave(lambda t: 0.5 * np.exp(rate * (t - osc_hot.SHORT_STOP)))
    assert osc_hot.is_settled(*osc_hot.envelope(t, v))


def test_unequal_amplitudes_fail_in_both_orders():
    assert not osc_hot.is_settled(0.50, 0.52)
    assert not osc_hot.is_settled(0.52, 0.50)
    assert osc_hot.is_settled(0.50, 0.505)
    assert osc_hot.is_settled(0.505, 0.50)
    assert not osc_hot.is_settled(0.0, 0.5)


def test_wave_below_the_floor_is_not_settled():
    t, v = wave(lambda t: 0.15 * np.ones_like(t))
    assert not osc_hot.is_settled(*osc_hot.envelope(t, v))
    t, v = wave(lambda t: 0.25 * np.ones_like(t))
    assert osc_hot.is_settled(*osc_hot.envelope(t, v))


def test_envelope_refuses_a_short_or_broken_wave():
    t, v = wave(lambda t: 0.5 * np.ones_like(t), stop=3e-9)
    with pytest.raises(spice.SimulationError):
        osc_hot.envelope(t, v)
    t, v = wave(lambda t: 0.5 * np.ones_like(t))
    v[-10] = np.nan
    with pytest.raises(spice.SimulationError):
        osc_hot.envelope(t, v)


def test_settled_frequency_reads_the_settled_part(tmp_path):
    # Growing at first and 2 % off in frequency before 8 ns, settled after
    stop = osc_hot.SHORT_STOP
    t = np.arange(0.0, stop + STEP / 2, STEP)
    early = 1.02 * FREQ
    phase = np.where(t < 8e-9, 2 * np.pi * early * t,
                     2 * np.pi * early * 8e-9 + 2 * np.pi * FREQ * (t - 8e-9))
    v = np.tanh(3 * np.sin(phase)) * np.minimum(1.0, 0.1 + t / 4e-9)
    write_wave(tmp_path / "wave.txt", t, v)
    t, v = osc_hot.read_wave(tmp_path / "wave.txt", stop)
    assert osc.frequency_after(t, v, stop - 2 * osc_hot.WINDOW) == pytest.approx(FREQ, rel=2e-6)


def test_read_wave_refuses_missing_short_or_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        osc_hot.read_wave(tmp_path / "missing.txt", osc_hot.SHORT_STOP)
    t, v = wave(lambda t: 0.5 * np.ones_like(t), stop=6e-9)
    write_wave(tmp_path / "short.txt", t, v)
    with pytest.raises(spice.SimulationError):
        osc_hot.read_wave(tmp_path / "short.txt", osc_hot.SHORT_STOP)
    (tmp_path / "garbled.txt").write_text("0 0.1\n1e-12 oops\n")
    with pytest.raises(ValueError):
        osc_hot.read_wave(tmp_path / "garbled.txt", osc_hot.SHORT_STOP)


# tank admittance and resonance

FREQS = np.linspace(osc_hot.AC_START, osc_hot.AC_STOP, osc_hot.AC_POINTS)
L_DIFF = 0.8e-9


def parallel_rlc(conductance, f0, freqs=FREQS):
    c = 1 / ((2 * np.pi * f0) ** 2 * L_DIFF)
    w = 2 * np.pi * freqs
    return conductance + 1j * w * c + 1 / (1j * w * L_DIFF)


@pytest.mark.parametrize("conductance", [-1.3e-3, 0.4e-3])
def test_resonance_of_a_parallel_rlc(conductance):
    f0, g = osc_hot.resonance(FREQS, parallel_rlc(conductance, 6.123e9))
    assert f0 == pytest.approx(6.123e9, rel=1e-4)
    assert g == pytest.approx(conductance, rel=1e-2)


def test_resonance_reads_a_conductance_that_moves_with_frequency():
    # A coil with series loss: Re(Y) falls through the band, and the resonance lies where
    # the susceptance crosses zero, found here on a fine grid
    w = 2 * np.pi * FREQS
    r, c = 3.0, 0.85e-12
    y = -5e-3 + 1j * w * c + 1 / (r + 1j * w * L_DIFF)
    fine = np.linspace(FREQS[0], FREQS[-1], 400001)
    fy = -5e-3 + 2j * np.pi * fine * c + 1 / (r + 2j * np.pi * fine * L_DIFF)
    k = np.nonzero((fy.imag[:-1] < 0) & (fy.imag[1:] >= 0))[0][0]
    f0, g = osc_hot.resonance(FREQS, y)
    assert f0 == pytest.approx(fine[k], rel=1e-4)
    # straight lines between the two points around the crossing, not the nearer point
    assert g == pytest.approx(fy.real[k], rel=1e-3)
    assert g < 0


def test_resonance_fails_without_an_upward_crossing():
    w = 2 * np.pi * FREQS
    # A series RLC crosses downward only, and a resonance outside the band not at all
    series = 1 / (3.0 + 1j * w * L_DIFF + 1 / (1j * w * 0.85e-12))
    with pytest.raises(spice.SimulationError):
        osc_hot.resonance(FREQS, series)
    with pytest.raises(spice.SimulationError):
        osc_hot.resonance(FREQS, parallel_rlc(-1e-3, 9e9))
    with pytest.raises(spice.SimulationError):
        osc_hot.resonance(FREQS[::-1], parallel_rlc(-1e-3, 6e9)[::-1])


def test_admittance_from_a_tank_voltage_file(tmp_path):
    # 1 A into outp gives v(outp) - v(outn) = 1 / Y
    y = parallel_rlc(-1.3e-3, 6.5e9)
    vd = 1 / y
    np.savetxt(tmp_path / "admittance.txt", np.column_stack([FREQS, vd.real, vd.imag]))
    freqs, read = osc_hot.admittance(tmp_path / "admittance.txt")
    assert freqs == pytest.approx(FREQS)
    f0, g = osc_hot.resonance(freqs, read)
    assert f0 == pytest.approx(6.5e9, rel=1e-4)
    assert g == pytest.approx(-1.3e-3, rel=1e-2)


def test_admittance_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        osc_hot.admittance(tmp_path / "missing.txt")
    np.savetxt(tmp_path / "two.txt", np.column_stack([FREQS, FREQS]))
    with pytest.raises(spice.SimulationError):
        osc_hot.admittance(tmp_path / "two.txt")
    (tmp_path / "garbled.txt").write_text("4e9 1 2\n4.01e9 x 2\n")
    with pytest.raises(ValueError):
        osc_hot.admittance(tmp_path / "garbled.txt")


# cover and overlap

def end(band, vctrl, settled, f=None):
    return {"band": band, "vctrl": vctrl, "settled": settled, "f": f}


def ladder(count=32, top=7.0e9, step=40e6, span=100e6, falling=False):
    """Results of bands that all reach, each 100 MHz wide and 40 MHz below the one before:
    60 % overlap; falling swaps the ends' order against vctrl."""
    results = {}
    for band in range(count):
        low = top - band * step - span
        high = top - band * step
        first, second = (high, low) if falling else (low, high)
        results[band, osc_hot.ENDS[0]] = end(band, osc_hot.ENDS[0], True, first)
        results[band, osc_hot.ENDS[1]] = end(band, osc_hot.ENDS[1], True, second)
    return results


@pytest.mark.parametrize("falling", [False, True])
def test_overlap_of_reaching_bands(falling):
    ends = osc_hot.band_ends(ladder(falling=falling), range(32))
    assert ends[3] == pytest.approx((6.78e9, 6.88e9))
    assert osc_hot.overlap_with_gaps(ends) == pytest.approx(60.0)
    lows, highs = zip(*(ends[band] for band in range(32)))
    assert osc_hot.overlap_with_gaps(ends) == pytest.approx(overlap_pct(lows, highs))


def test_non_reaching_band_in_the_middle_gives_no_overlap():
    results = ladder()
    results[15, osc_hot.ENDS[1]] = end(15, osc_hot.ENDS[1], False)
    ends = osc_hot.band_ends(results, range(32))
    assert ends[15] is None
    assert osc_hot.overlap_with_gaps(ends) == 0.0


def test_gap_between_reaching_bands_stays_negative():
    results = ladder()
    # band 20 moved 110 MHz down leaves a 50 MHz gap to band 19: -50 %
    for vctrl in osc_hot.ENDS:
        results[20, vctrl]["f"] -= 110e6
    results[25, osc_hot.ENDS[0]] = end(25, osc_hot.ENDS[0], False)
    ends = osc_hot.band_ends(results, range(32))
    assert osc_hot.overlap_with_gaps(ends) == pytest.approx(-50.0)


def test_overlap_needs_consecutive_bands():
    ends = osc_hot.band_ends(ladder(), range(32))
    with pytest.raises(spice.SimulationError):
        osc_hot.overlap_with_gaps({0: ends[0], 2: ends[2]})
    with pytest.raises(spice.SimulationError):
        osc_hot.overlap_with_gaps({0: ends[0]})


def test_cover_ignores_bands_that_do_not_reach():
    results = ladder()
    # band 31 settles at 0.35 V only, far below the rest, band 0 at 0.85 V only, far above
    results[31, osc_hot.ENDS[0]]["f"] = 5.0e9
    results[31, osc_hot.ENDS[1]] = end(31, osc_hot.ENDS[1], False)
    results[0, osc_hot.ENDS[1]]["f"] = 8.0e9
    results[0, osc_hot.ENDS[0]] = end(0, osc_hot.ENDS[0], False)
    f_min, f_max = osc_hot.cover(osc_hot.band_ends(results, range(32)))
    assert f_min == pytest.approx(7.0e9 - 30 * 40e6 - 100e6)
    assert f_max == pytest.approx(7.0e9 - 40e6)


def test_cover_is_empty_where_no_band_reaches():
    results = {(band, vctrl): end(band, vctrl, False) for band in range(32) for vctrl in osc_hot.ENDS}
    assert osc_hot.cover(osc_hot.band_ends(results, range(32))) == (None, None)


# decks

RUN = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.14}
STATE = {"rail": 0.65, "nets": {"fb": 0.52, "ref": 0.52}}


def test_kick_holds_its_charge_into_outp():
    text = osc_hot.tran_deck(RUN, STATE, 31, 0.35, osc_hot.SHORT_STOP)
    found = re.search(r"^Ikick 0 outp pulse\(0 (\S+) 0 1p 1p (\S+) 1\)$", text, re.MULTILINE)
    assert found is not None
    charge = float(found.group(1)) * (float(found.group(2)) + 1e-12)
    assert charge * 1e12 == pytest.approx(0.2, rel=1e-3)
    assert " uic" not in text and ".ic v(xreg.fb)=0.520000" in text


def test_decks_hold_the_control_line_and_their_loads():
    for text in (osc_hot.ac_deck(RUN, STATE, 21, 0.85),
                 osc_hot.tran_deck(RUN, STATE, 21, 0.85, osc_hot.LONG_STOP)):
        assert "Vctrl vctrl_src 0 0.8500" in text
        assert "Rctrl vctrl_src vctrl 1k" in text
        assert "Xreg vdd vdd 0 vosc 0 regulator" in text
        # band 21 = 10101
        assert "Vband0 band0_src 0 1.14" in text and "Vband1 band1_src 0 0" in text
        assert "Vband4 band4_src 0 1.14" in text
    rest = osc_hot.ac_deck(RUN, STATE, 21, 0.85)
    assert "Iac outn outp dc 0 ac 1" in rest
    assert "xdiv outp outn p3 p2 p1 p0 ibias_div fb tap vdd 0 divider" in rest
    loads = osc_hot.tran_deck(RUN, STATE, 21, 0.85, osc_hot.SHORT_STOP)
    assert "xdiv" not in loads and "Cdivp outp 0 15f" in loads
