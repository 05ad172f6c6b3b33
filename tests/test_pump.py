"""Known-answer tests of the pump measurements"""

import re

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


@pytest.mark.parametrize("name", ["measure", "measure_static"])
def test_measure_fails_when_a_run_writes_nothing(tmp_path, monkeypatch, name):
    monkeypatch.setattr(pump.spice, "run_many", lambda jobs: None)
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    with pytest.raises(SimulationError):
        getattr(pump, name)(setup, [(16, 0.6)])


# short deck of the static phase alone

def test_fb_wave_from_the_fork_holds_only_the_measured_cycle():
    print("pump: fb from the fork with the measured edge 30 ps late")
    wave = [float(value) for value in pump.fb_wave(1.2, 30e-12, pump.FORK).split()]
    rise = pump.WINDOW_BEFORE + 30e-12
    expected = [0.0, 0.0, rise, 0.0, rise + pump.EDGE, 1.2, rise + pump.PERIOD / 2, 1.2,
                rise + pump.PERIOD / 2 + pump.EDGE, 0.0]
    assert wave == pytest.approx(expected, abs=1e-15)


def test_fb_wave_from_zero_is_the_full_wave():
    assert pump.fb_wave(1.2, -20e-12, 0.0) == pump.fb_wave(1.2, -20e-12)


def test_fb_wave_refuses_a_start_where_fb_is_high():
    with pytest.raises(ValueError):
        pump.fb_wave(1.2, 0.0, pump.edge_time(1) + 1e-9)


def test_clocks_from_the_fork_start_one_window_before_the_edge():
    lines = pump.clocks(1.2, 20e-12, pump.FORK).splitlines()
    assert lines[0].startswith(f"Vref ref_source 0 pulse(0 1.2 {pump.WINDOW_BEFORE * 1e9:g}n ")
    assert lines[4] == "Vhold hold_source 0 0"


def test_clocks_refuse_a_start_inside_the_hold_release():
    with pytest.raises(ValueError):
        pump.clocks(1.2, 0.0, pump.HOLD_RELEASE)


STATE_NAMES = ["time", "vdd", "ref_source", "vctrl", "xcp.rail", "n.xcp.xm1.nsg13_lv_nmos#GP",
               "vmeas#branch", "viref#branch"]


def write_state(path, last=None, names=STATE_NAMES):
    first = [pump.FORK - 0.2e-9, 1.2, 0.0, 0.60, 0.80, 0.40, 2e-8, 25e-6]
    last = last or [pump.FORK, 1.2, 0.0, 0.61, 0.83, 0.45, -3e-8, 26e-6]
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in (first, last)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_state_takes_the_last_row(tmp_path):
    print("pump: state of a written history at the fork")
    state = pump.read_state(write_state(tmp_path / "state.txt"))
    assert state["vctrl"] == pytest.approx(0.61, rel=1e-9)
    assert state["xcp.rail"] == pytest.approx(0.83, rel=1e-9)
    assert state["vmeas#branch"] == pytest.approx(-3e-8, rel=1e-9)
    assert "time" not in state


@pytest.mark.parametrize("garble", ["absent", "no names", "text", "short row", "early end",
                                    "no vctrl", "nan"])
def test_read_state_fails_on_a_missing_or_garbled_file(tmp_path, garble):
    path = tmp_path / "state.txt"
    last = [pump.FORK, 1.2, 0.0, 0.61, 0.83, 0.45, -3e-8, 26e-6]
    if garble == "no names":
        path.write_text("1e-9 2e-9\n3e-9 4e-9\n")
    elif garble == "text":
        write_state(path)
        path.write_text(path.read_text().replace("8.3000000000e-01", "abc"))
    elif garble == "short row":
        write_state(path)
        path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n")
    elif garble == "early end":
        write_state(path, [pump.FORK - 1e-12] + last[1:])
    elif garble == "no vctrl":
        write_state(path, names=[name.replace("vctrl", "vcontrol") for name in STATE_NAMES])
    elif garble == "nan":
        write_state(path, last[:3] + [np.nan] + last[4:])
    with pytest.raises(SimulationError):
        pump.read_state(path)


def test_state_ic_holds_the_nodes_that_no_source_sets():
    state = {"time": pump.FORK, "vdd": 1.2, "ref_source": 0.0, "vctrl": 0.61,
             "n.xcp.xm1.nsg13_lv_nmos#GP": 0.45, "vmeas#branch": -3e-8}
    state.update({f"xcp.node{k}": 0.1 * k for k in range(12)})
    ic = pump.state_ic(state)
    lines = ic.splitlines()
    assert lines[0].startswith(".ic v(vctrl)=6.1000000000e-01 v(xcp.node0)=0.0000000000e+00")
    assert [line[:2] for line in lines[1:]] == ["+ ", "+ "]
    assert "v(xcp.node11)=1.1000000000e+00" in ic
    assert ic.count("v(") == 13
    for absent in ("vdd", "ref_source", "#", "time"):
        assert absent not in ic


def test_continued_puts_the_record_on_the_history_clock():
    print("pump: a measured record joined to the history at the fork")
    record = {"time": np.array([0.0, 1e-14, 1e-9]), "current": np.array([1.8e-3, 2e-8, 5e-6]),
              "reference": np.array([0.0, 25.1e-6, 25.2e-6])}
    state = {"vmeas#branch": 3e-8, "viref#branch": 25e-6}
    joined = pump.continued(record, state)
    expected = [pump.FORK, pump.FORK + 1e-14, pump.FORK + 1e-9]
    assert joined["time"] == pytest.approx(expected, abs=1e-20)
    assert list(joined["current"]) == [3e-8, 2e-8, 5e-6]
    assert list(joined["reference"]) == [25e-6, 25.1e-6, 25.2e-6]
    assert record["current"][0] == 1.8e-3


def test_continued_fails_on_a_record_that_does_not_start_at_zero():
    record = {"time": np.array([1e-12, 2e-12]), "current": np.zeros(2), "reference": np.zeros(2)}
    with pytest.raises(SimulationError):
        pump.continued(record, {"vmeas#branch": 0.0, "viref#branch": 25e-6})


def test_history_deck_stops_at_the_fork_and_writes_every_vector(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    lines = pump.history_deck(setup, 0.6, [(16, "c16.txt")]).splitlines()
    commands = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert commands[:2] == ["set wr_vecnames", "set wr_singlescale"]
    stop, start, cap = (float(value) for value in commands[2].split()[2:5])
    assert stop == pytest.approx(pump.FORK, abs=1e-18)
    assert start < stop
    assert cap >= pump.PERIOD
    assert commands[3:] == ["wrdata c16.txt all"]
    assert f".options method=trap reltol={pump.HISTORY_RELTOL:g}" in lines
    assert ".ic v(vctrl)=0.6 v(xlf.zero)=0.6" in lines
    assert "Vcode4 code4_source 0 1.2" in lines
    assert "Vcode0 code0_source 0 0" in lines


def test_history_deck_alters_the_code_bits_between_codes(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    lines = pump.history_deck(setup, 0.35, [(0, "c00.txt"), (19, "c19.txt")]).splitlines()
    commands = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert [line.split()[0] for line in commands] == (
        ["set", "set", "tran", "wrdata"] + ["alter"] * 5 + ["tran", "wrdata"])
    assert commands[4:9] == ["alter @vcode0[dc] = 1.2", "alter @vcode1[dc] = 1.2",
                             "alter @vcode2[dc] = 0", "alter @vcode3[dc] = 0",
                             "alter @vcode4[dc] = 1.2"]
    assert commands[-1] == "wrdata c19.txt all"


@pytest.mark.parametrize("runs", [[], [(0, "c00.txt"), (32, "c32.txt")]])
def test_history_deck_refuses_no_code_or_one_outside_five_bits(tmp_path, runs):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    with pytest.raises(ValueError):
        pump.history_deck(setup, 0.6, runs)


def test_continued_deck_runs_both_offsets_from_the_state(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    state = {"vctrl": 0.61, "xlf.zero": 0.60, "vmeas#branch": 0.0}
    deck = pump.continued_deck(setup, 0.6, 16, state, [(-20e-12, "m.txt"), (20e-12, "p.txt")])
    lines = deck.splitlines()
    assert ".ic v(vctrl)=6.1000000000e-01 v(xlf.zero)=6.0000000000e-01" in lines
    assert next(line for line in lines if line.startswith("Vfb ")).endswith(
        f"pwl({pump.fb_wave(1.2, -20e-12, pump.FORK)})")
    commands = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert [line.split()[0] for line in commands] == ["tran", "wrdata", "alter", "tran", "wrdata"]
    assert commands[2] == f"alter @vfb[pwl] = [ {pump.fb_wave(1.2, 20e-12, pump.FORK)} ]"
    stop, cap = float(commands[0].split()[2]), float(commands[0].split()[4])
    assert stop == pytest.approx(pump.PERIOD, abs=1e-18)
    assert cap == pytest.approx(pump.STATIC_MAX_STEP, rel=1e-9)
    assert ".options method=trap reltol=1e-4" in lines


def fake_static_runs(zero, share=0.86, held_current=1.8e-3):
    """run_many stand-in that writes a state for each history and records from it for each pair.

    A pair's charge is share of its code's units times (offset - zero), and the first row of
    each record carries held_current, as ngspice's held operating point does.
    """
    def run_many(jobs):
        for deck, folder, _ in jobs:
            files = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata ")]
            if files[0].endswith("_state.txt"):
                for name in files:
                    write_state(folder / name, [pump.FORK, 1.2, 0.0, 0.6, 0.8, 0.4, 0.0,
                                                2 * pump.UNIT_CURRENT])
                continue
            code = int(re.search(r"code (\d+),", deck).group(1))
            slope = share * (8 + code) * pump.UNIT_CURRENT
            for offset, name in zip((-pump.STEP, pump.STEP), files):
                sign = 1 if offset > zero else -1
                data = pulse_train(abs(offset - zero), current=sign * slope, steps=12000)
                inside = data["time"] >= pump.FORK
                time = np.concatenate([[0.0], data["time"][inside] - pump.FORK])
                current = np.concatenate([[held_current], data["current"][inside]])
                reference = np.full_like(time, 2 * pump.UNIT_CURRENT)
                reference[0] = 0.0
                np.savetxt(folder / name, np.column_stack([time, current, time, reference]))
    return run_many


@pytest.mark.parametrize("zero", [-7e-12, 12e-12])
def test_measure_static_solves_each_point_from_its_history(tmp_path, monkeypatch, zero):
    print(f"pump: short deck on written records with the zero at {zero * 1e12:.0f} ps")
    monkeypatch.setattr(pump.spice, "run_many", fake_static_runs(zero))
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    points = [(0, 0.35), (16, 0.35), (16, 0.85)]
    results = pump.measure_static(setup, points)
    assert set(results) == set(points)
    for (code, _), (phase, found, unit) in results.items():
        assert phase == pytest.approx(zero, abs=0.2e-12)
        assert found == pytest.approx(0.86 * (8 + code) * pump.UNIT_CURRENT, rel=0.02)
        assert unit == pytest.approx(pump.UNIT_CURRENT, rel=1e-3)
    assert sorted(path.name for path in tmp_path.glob("*_state.txt")) == [
        "pump_c00_v035_state.txt", "pump_c16_v035_state.txt", "pump_c16_v085_state.txt"]


# choice of deck

@pytest.mark.parametrize("arguments, seed, short", [
    ([], "", False), (["--static-only"], "", True), ([], "7", True),
])
def test_main_takes_the_short_deck_for_samples_and_static_only(monkeypatch, capsys, arguments,
                                                              seed, short):
    setup = {"name": "typ", "seed": int(seed or 1)}
    phases = {(code, vctrl): (-3e-12 * (code + 1), 250e-6, pump.UNIT_CURRENT)
              for code in pump.CODES for vctrl in pump.VCTRL}
    called = []
    monkeypatch.setattr(pump.spice, "corner", lambda: setup)
    monkeypatch.setattr(pump, "measure_static",
                        lambda setup, points: called.append("short") or
                        {point: phases[point] for point in points})
    monkeypatch.setattr(pump, "measure", lambda setup, points: called.append("full") or
                        {point: phases[point] for point in points})
    monkeypatch.setattr(pump.sys, "argv", ["pump.py"] + arguments)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    pump.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert called == ["short" if short else "full"]
    assert float(printed["static_phase_ps"]) == pytest.approx(-96.0, rel=1e-6)
    assert any(name.startswith("gain_") for name in printed) != short
