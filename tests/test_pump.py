"""Known-answer tests of the pump measurements"""

import numpy as np
import pytest

from benches import pump
from benches.spice import SimulationError, read_wrdata

CURRENT = 300e-6


def pulse_train(width, current=CURRENT, start=0.2e-9, steps=4000):
    """Pump current with one rectangular pulse after every reference edge."""
    stop = pump.edge_time(pump.MEASURED) + pump.PERIOD
    time = np.linspace(0.0, stop, steps * (pump.CYCLES + 1))
    current_wave = np.zeros_like(time)
    for index in range(pump.CYCLES + 1):
        edge = pump.edge_time(index) + start
        current_wave[(time >= edge) & (time < edge + width)] = current
    return {"time": time, "current": current_wave}


# charge

def test_charge_of_a_pulse_is_current_times_width():
    print("pump: charge of 100 ps and 200 ps pulses")
    assert pump.charge(pulse_train(100e-12)) == pytest.approx(30e-15, rel=0.01)
    assert pump.charge(pulse_train(200e-12)) == pytest.approx(60e-15, rel=0.01)


def test_charge_keeps_the_sign_of_the_current():
    assert pump.charge(pulse_train(100e-12, current=-CURRENT)) == pytest.approx(-30e-15, rel=0.01)


def test_charge_ignores_the_cycles_before_the_measured_one():
    data = pulse_train(100e-12)
    early = data["time"] < pump.edge_time(pump.MEASURED) - pump.WINDOW_BEFORE
    data["current"][early] *= 5
    assert pump.charge(data) == pytest.approx(30e-15, rel=0.01)


def test_only_the_measured_fb_edge_moves():
    late = pump.fb_wave(1.2, 30e-12).split()
    aligned = pump.fb_wave(1.2, 0.0).split()
    moved = [float(a) - float(b) for a, b in zip(late[::2], aligned[::2]) if a != b]
    assert len(moved) == 4
    assert all(abs(step - 30e-12) < 1e-16 for step in moved)


def test_charge_counts_a_pulse_just_before_the_edge():
    early = pulse_train(100e-12, start=-0.5e-9)
    assert pump.charge(early) == pytest.approx(30e-15, rel=0.01)


def test_charge_fails_on_a_short_record():
    data = pulse_train(100e-12)
    short = {key: value[: len(value) // 2] for key, value in data.items()}
    with pytest.raises(SimulationError):
        pump.charge(short)


def test_charge_fails_on_a_nan():
    data = pulse_train(100e-12)
    data["current"][len(data["current"]) // 2] = np.nan
    with pytest.raises(SimulationError):
        pump.charge(data)


# unit current

def reference_record(level, ripple=0.0):
    time = np.linspace(0.0, pump.edge_time(pump.MEASURED) + pump.PERIOD, 5000)
    return {"time": time, "reference": level + ripple * np.sin(2 * np.pi * time / pump.PERIOD)}


@pytest.mark.parametrize("reference, unit", [(25e-6, 12.5e-6), (29e-6, 14.5e-6), (21.6e-6, 10.8e-6)])
def test_unit_is_half_the_reference(reference, unit):
    print(f"pump: unit current of a {reference * 1e6:.1f} uA reference")
    assert pump.unit_current(reference_record(reference, ripple=1e-6)) == pytest.approx(unit, rel=1e-3)


@pytest.mark.parametrize("reference", [-25e-6, 2.5e-6, 250e-6])
def test_unit_fails_on_a_reference_far_from_25_ua(reference):
    with pytest.raises(SimulationError):
        pump.unit_current(reference_record(reference))


def test_unit_fails_on_a_nan():
    data = reference_record(25e-6)
    data["reference"][-10] = np.nan
    with pytest.raises(SimulationError):
        pump.unit_current(data)


# zero solve

def test_zero_of_a_known_line():
    print("pump: zero of a line with 240 uA slope crossing at -7 ps")
    slope, zero = 240e-6, -7e-12
    offsets = (-20e-12, 20e-12)
    charges = [slope * (offset - zero) for offset in offsets]
    phase, found = pump.zero_offset(offsets, charges, CURRENT)
    assert phase == pytest.approx(zero, abs=1e-15)
    assert found == pytest.approx(slope, rel=1e-9)


def test_zero_does_not_depend_on_the_order_of_the_points():
    slope, zero = 180e-6, 12e-12
    offsets = (20e-12, -20e-12)
    charges = [slope * (offset - zero) for offset in offsets]
    phase, found = pump.zero_offset(offsets, charges, CURRENT)
    assert phase == pytest.approx(zero, abs=1e-15)
    assert found == pytest.approx(slope, rel=1e-9)


def test_zero_fails_on_a_reversed_slope():
    offsets = (-20e-12, 20e-12)
    charges = [-CURRENT * offset for offset in offsets]
    with pytest.raises(SimulationError):
        pump.zero_offset(offsets, charges, CURRENT)


def test_zero_fails_on_a_slope_far_from_the_current():
    offsets = (-20e-12, 20e-12)
    with pytest.raises(SimulationError):
        pump.zero_offset(offsets, [0.1 * CURRENT * offset for offset in offsets], CURRENT)
    with pytest.raises(SimulationError):
        pump.zero_offset(offsets, [3 * CURRENT * offset for offset in offsets], CURRENT)


def test_zero_fails_on_equal_offsets():
    with pytest.raises(SimulationError):
        pump.zero_offset((10e-12, 10e-12), (1e-15, 2e-15), CURRENT)


# worst pick

@pytest.mark.parametrize("values, worst", [
    ([3.0, -12.0, 5.0], -12.0),
    ([-12.0, 5.0, 3.0], -12.0),
    ([-4.0, 9.0], 9.0),
    ([9.0, -4.0], 9.0),
])
def test_farthest_keeps_the_value_and_its_sign(values, worst):
    print(f"pump: farthest of {values}")
    assert pump.farthest(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 2.0]])
def test_farthest_fails_without_finite_values(values):
    with pytest.raises(SimulationError):
        pump.farthest(values)


@pytest.mark.parametrize("gains, deviation", [
    ([0.80, 0.90, 0.85], 100 * (0.80 / 0.95 - 1)),
    ([0.90, 0.80, 0.85], 100 * (0.80 / 0.95 - 1)),
    ([1.00, 0.94, 0.95], 100 * (1.00 / 0.95 - 1)),
    ([0.94, 1.00, 0.95], 100 * (1.00 / 0.95 - 1)),
])
def test_gain_deviation_picks_the_worst_in_both_orders(gains, deviation):
    assert pump.gain_deviation(gains, share=0.95) == pytest.approx(deviation, rel=1e-9)


# deck and inputs

def test_deck_sets_the_code_bits_and_offset(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = pump.gain_deck(setup, 0.45, 19, 20e-12, "out.txt")
    assert "Vcode0 code0_source 0 1.2" in deck
    assert "Vcode1 code1_source 0 1.2" in deck
    assert "Vcode2 code2_source 0 0" in deck
    assert "Vcode4 code4_source 0 1.2" in deck
    assert ".ic v(vctrl)=0.45" in deck
    assert "fb 20.00 ps late" in deck


@pytest.mark.parametrize("code", [-1, 32])
def test_deck_refuses_a_code_outside_five_bits(tmp_path, code):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    with pytest.raises(ValueError):
        pump.gain_deck(setup, 0.6, code, 0.0, "out.txt")


def test_missing_or_garbled_current_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", ["current"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 2e-4 3e-4\n2e-9 2e-4 3e-4\n")
    with pytest.raises(SimulationError):
        read_wrdata(garbled, ["current"])
    text = tmp_path / "text.txt"
    text.write_text("time current\nabc def\n")
    with pytest.raises(ValueError):
        read_wrdata(text, ["current"])


def test_deck_of_two_offsets_alters_only_the_fb_source(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = pump.offsets_deck(setup, 0.6, 16, [(-20e-12, "m.txt"), (20e-12, "p.txt")])
    lines = deck.splitlines()
    source = next(line for line in lines if line.startswith("Vfb "))
    altered = next(line for line in lines if line.startswith("alter "))
    assert pump.fb_wave(1.2, -20e-12) in source
    assert altered == f"alter @vfb[pwl] = [ {pump.fb_wave(1.2, 20e-12)} ]"
    commands = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert [line.split()[0] for line in commands] == ["tran", "wrdata", "alter", "tran", "wrdata"]
    assert [line.split()[1] for line in commands if line.startswith("wrdata ")] == ["m.txt", "p.txt"]


def test_deck_refuses_no_offsets(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    with pytest.raises(ValueError):
        pump.offsets_deck(setup, 0.6, 16, [])


def test_every_history_cycle_pumps():
    assert pump.HOLD_RELEASE + pump.EDGE < pump.edge_time(0)
    assert pump.MEASURED == pump.CYCLES


# measurement through the decks

def fake_runs(zero, slope, reversed_files=False):
    """run_many stand-in that writes a charge of slope times (offset - zero) for each run."""
    def run_many(jobs):
        for deck, folder, _ in jobs:
            files = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata ")]
            if reversed_files:
                files.reverse()
            for offset, name in zip((-pump.STEP, pump.STEP), files):
                width = abs(offset - zero)
                sign = 1 if offset > zero else -1
                data = pulse_train(width, current=sign * slope, steps=12000)
                reference = np.full_like(data["time"], 2 * pump.UNIT_CURRENT)
                np.savetxt(folder / name, np.column_stack(
                    [data["time"], data["current"], data["time"], reference]))
    return run_many


@pytest.mark.parametrize("zero", [-7e-12, 12e-12])
def test_measure_solves_each_point_from_its_own_pair(tmp_path, monkeypatch, zero):
    print(f"pump: measure on written records with the zero at {zero * 1e12:.0f} ps")
    slope = 0.86 * 24 * pump.UNIT_CURRENT
    monkeypatch.setattr(pump.spice, "run_many", fake_runs(zero, slope))
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    results = pump.measure(setup, [(16, 0.35), (16, 0.85)])
    for phase, found, unit in results.values():
        assert phase == pytest.approx(zero, abs=0.2e-12)
        assert found == pytest.approx(slope, rel=0.02)
        assert unit == pytest.approx(pump.UNIT_CURRENT, rel=1e-6)


def test_measure_fails_when_the_pair_is_read_the_wrong_way_round(tmp_path, monkeypatch):
    slope = 0.86 * 24 * pump.UNIT_CURRENT
    monkeypatch.setattr(pump.spice, "run_many", fake_runs(-7e-12, slope, reversed_files=True))
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    with pytest.raises(SimulationError):
        pump.measure(setup, [(16, 0.6)])


def test_measure_fails_when_a_run_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(pump.spice, "run_many", lambda jobs: None)
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    with pytest.raises(SimulationError):
        pump.measure(setup, [(16, 0.6)])
