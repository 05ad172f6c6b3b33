"""Known-answer tests of the regulator bench's and the rail presets' own measurements"""

import numpy as np
import pytest

from benches import rail, reg, spice


# supply points

def test_supply_points_step_inside_the_range():
    assert reg.supply_points({"vdd": 1.14}) == pytest.approx((1.14, 1.17))
    assert reg.supply_points({"vdd": 1.26}) == pytest.approx((1.23, 1.26))
    assert reg.supply_points({"vdd": 1.2}) == pytest.approx((1.17, 1.23))


def test_slope_has_its_sign_and_fails_on_one_point():
    assert reg.slope((1.0, 1.1), (5.0, 4.0)) == pytest.approx(-10.0)
    assert reg.slope((1.1, 1.0), (4.0, 5.0)) == pytest.approx(-10.0)
    with pytest.raises(spice.SimulationError):
        reg.slope((1.0, 1.0), (1.0, 2.0))


# loop gain and margin

def one_pole_two_pole(freqs, dc, first, second):
    s = 1j * freqs
    return dc / ((1 + s / first) * (1 + s / second))


def test_middlebrook_falls_back_to_the_voltage_ratio_with_a_stiff_current_side():
    tv = np.array([100.0, 3.0 - 2.0j])
    assert reg.loop_gain(tv, 1e9 * np.ones(2)) == pytest.approx(tv, rel=1e-6)
    assert reg.loop_gain(1e9 * np.ones(2), tv) == pytest.approx(tv, rel=1e-6)


def test_middlebrook_recovers_a_loop_from_split_ratios():
    # A loop gain T seen with an impedance ratio k at the break gives Tv = T(1 + k) + k and
    # Ti = T(1 + 1/k) + 1/k, and the combination must return T for any k.
    gain = np.array([50.0, 2.0 - 3.0j, 0.3j])
    for k in (0.1, 1.0, 7.0):
        tv = gain * (1 + k) + k
        ti = gain * (1 + 1 / k) + 1 / k
        assert reg.loop_gain(tv, ti) == pytest.approx(gain, rel=1e-9)


def test_phase_margin_of_two_poles():
    freqs = np.logspace(3, 9, 601)
    gain = one_pole_two_pole(freqs, 1000.0, 2 * np.pi * 1e4, 2 * np.pi * 1e7)
    pm, crossing = reg.phase_margin(freqs, gain)
    # Unity near 10 MHz / sqrt(2) ... solve on a fine grid for the expected values
    fine = np.logspace(3, 9, 200001)
    fine_gain = one_pole_two_pole(fine, 1000.0, 2 * np.pi * 1e4, 2 * np.pi * 1e7)
    k = np.nonzero(np.abs(fine_gain) < 1)[0][0]
    assert crossing == pytest.approx(fine[k], rel=2e-3)
    assert pm == pytest.approx(180 + np.degrees(np.angle(fine_gain[k])), abs=0.2)
    assert 45 < pm < 60


def test_phase_margin_fails_without_a_crossing():
    freqs = np.logspace(3, 6, 31)
    with pytest.raises(spice.SimulationError):
        reg.phase_margin(freqs, 10 * np.ones(31))
    with pytest.raises(spice.SimulationError):
        reg.phase_margin(freqs, 0.5 * np.ones(31))


# settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    value = 0.93 * (1 - np.exp(-time / 1e-6))
    # within 5 mV after ln(0.93 / 0.005) time constants
    assert reg.settle_time(time, value) == pytest.approx(1e-6 * np.log(0.93 / 0.005), rel=2e-3)


def test_settle_time_takes_the_last_excursion():
    time = np.linspace(0, 20e-6, 2001)
    value = np.full(time.size, 0.93)
    value[time < 3e-6] = 0.0
    value[(time > 5e-6) & (time < 6e-6)] = 0.92
    assert reg.settle_time(time, value) == pytest.approx(6e-6, abs=2e-8)


def test_settle_time_fails_on_a_rail_that_is_still_moving():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(spice.SimulationError):
        reg.settle_time(time, 0.05 * time / 20e-6)


# netlist handling

REGULATOR = """* Oscillator regulator

.subckt regulator vdd en bypass vosc vss
XMpass vosc gate vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XRfeed vosc rep vss rppd w=1u l=10u b=0
XCdec vosc vss cap_cmim w=75u l=75u m=2
.ends regulator
"""


def test_opened_moves_the_pass_drain_to_a_port():
    text = reg.opened(REGULATOR)
    assert ".subckt regulator_open vdd en bypass vosc vss drain" in text
    assert "XMpass drain gate vdd vdd" in text
    assert "XRfeed vosc rep" in text and ".ends regulator_open" in text


def test_opened_fails_without_a_pass_device_on_vosc():
    with pytest.raises(spice.SimulationError):
        reg.opened(REGULATOR.replace("XMpass vosc", "XMpass other"))


def test_inner_nets_leave_out_the_ports():
    assert rail.inner_nets(REGULATOR) == ["gate", "rep"]


def test_inner_nets_fail_on_other_ports():
    with pytest.raises(spice.SimulationError):
        rail.inner_nets(REGULATOR.replace("vosc vss\n", "vosc vss extra\n", 1))


def test_preset_lowers_the_rail_and_what_follows_it():
    state = {"rail": 1.0, "nets": {"ref": 0.8, "gate": 0.7, "fb": 0.85, "rep": 0.8}}
    lines = rail.preset(state, low=0.02)
    assert ".ic v(vosc)=0.980000" in lines
    assert ".ic v(xreg.ref)=0.784000" in lines
    assert ".ic v(xreg.fb)=0.833000" in lines
    assert ".ic v(xreg.gate)=0.700000" in lines


def test_read_levels_fails_on_a_missing_value():
    log = "a = 1.5\nnoise\nb = -2e-3\n"
    assert rail.read_levels(log, ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(spice.SimulationError):
        rail.read_levels(log, ["a", "c"])
