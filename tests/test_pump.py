"""Known-answer tests of the pump measurements"""

import re
from pathlib import Path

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

def fake_runs(zero, slope, reversed_files=False, start=None):
    """run_many stand-in that writes a charge of slope times (offset - zero) for each run.

    vctrl starts at the deck's own .ic value, or at start when given.
    """
    def run_many(jobs):
        for deck, folder, _ in jobs:
            held = float(re.search(r"\.ic v\(vctrl\)=(\S+)", deck).group(1))
            vctrl = np.full(12000 * (pump.CYCLES + 1), held if start is None else start)
            files = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata ")]
            if reversed_files:
                files.reverse()
            for offset, name in zip((-pump.STEP, pump.STEP), files):
                width = abs(offset - zero)
                sign = 1 if offset > zero else -1
                data = pulse_train(width, current=sign * slope, steps=12000)
                reference = np.full_like(data["time"], 2 * pump.UNIT_CURRENT)
                np.savetxt(folder / name, np.column_stack(
                    [data["time"], data["current"], data["time"], reference, data["time"],
                     vctrl]))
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


@pytest.mark.parametrize("start", [0.0072, 0.6])
def test_measure_fails_when_a_run_starts_off_its_vctrl(tmp_path, monkeypatch, start):
    print(f"pump: a run at 0.69 V whose vctrl starts at {start} V")
    slope = 0.86 * 23 * pump.UNIT_CURRENT
    monkeypatch.setattr(pump.spice, "run_many", fake_runs(-7e-12, slope, start=start))
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    with pytest.raises(SimulationError, match="starts at vctrl"):
        pump.measure(setup, [(15, 0.69)])


@pytest.mark.parametrize("record", [{"vctrl": np.array([0.6905, 0.7])}, {"vctrl": np.array([0.6895])}])
def test_start_within_a_millivolt_passes(record):
    pump.check_start(record, 0.69)


@pytest.mark.parametrize("record", [{}, {"vctrl": np.array([])}, {"vctrl": np.array([np.nan])},
                                    {"vctrl": np.array([0.692])}, {"vctrl": np.array([0.688])}])
def test_start_fails_without_a_record_or_off_the_point(record):
    with pytest.raises(SimulationError):
        pump.check_start(record, 0.69)


def test_every_deck_gives_the_detector_floating_nodes_a_start(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    text = pump.gain_deck(setup, 0.6, 16, 0.0, "x.txt")
    line = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    for node in ("and_left", "and_right", "ref_stack", "fb_stack"):
        assert f"v(xpfd.{node})=" in line


@pytest.mark.parametrize("name", ["measure", "measure_held"])
def test_measure_fails_when_a_run_writes_nothing(tmp_path, monkeypatch, name):
    monkeypatch.setattr(pump.spice, "run_many", lambda jobs: None)
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    with pytest.raises(SimulationError):
        getattr(pump, name)(setup, [(16, 0.6)])


# static phase with the offset held

def test_every_held_fb_edge_moves():
    print("pump: held fb with every edge 30 ps late")
    late = [float(value) for value in pump.fb_wave(1.2, 30e-12, held=True).split()]
    aligned = [float(value) for value in pump.fb_wave(1.2, 0.0, held=True).split()]
    assert len(aligned) == 2 + 8 * pump.HELD_EDGES
    assert late[1::2] == aligned[1::2]
    moved = [a - b for a, b in zip(late[2::2], aligned[2::2])]
    assert moved == pytest.approx([30e-12] * 4 * pump.HELD_EDGES, abs=1e-16)


def test_an_aligned_fb_wave_keeps_its_cycles():
    assert len(pump.fb_wave(1.2, 30e-12).split()) == 2 + 8 * (pump.CYCLES + 1)
    assert pump.fb_wave(1.2, 0.0, held=True) != pump.fb_wave(1.2, 0.0)


@pytest.mark.parametrize("offset", [30e-12, -20e-12])
def test_held_fb_wave_from_the_fork_holds_only_the_last_edge(offset):
    print(f"pump: held fb from the fork, {offset * 1e12:.0f} ps late")
    wave = [float(value) for value in pump.fb_wave(1.2, offset, pump.HELD_FORK, True).split()]
    rise = pump.WINDOW_BEFORE + offset
    expected = [0.0, 0.0, rise, 0.0, rise + pump.EDGE, 1.2, rise + pump.PERIOD / 2, 1.2,
                rise + pump.PERIOD / 2 + pump.EDGE, 0.0]
    assert wave == pytest.approx(expected, abs=1e-15)


def test_fb_wave_from_zero_is_the_full_wave():
    assert pump.fb_wave(1.2, -20e-12, 0.0) == pump.fb_wave(1.2, -20e-12)
    assert pump.fb_wave(1.2, -20e-12, 0.0, True) == pump.fb_wave(1.2, -20e-12, held=True)


def test_fb_wave_refuses_a_start_where_fb_is_high():
    with pytest.raises(ValueError):
        pump.fb_wave(1.2, 0.0, pump.edge_time(1) + 1e-9)
    with pytest.raises(ValueError):
        pump.fb_wave(1.2, 0.0, pump.edge_time(pump.HELD_MEASURED - 1) + 1e-9, True)


def test_clocks_from_the_fork_start_one_window_before_the_last_edge():
    assert pump.HELD_FORK == pytest.approx(
        pump.edge_time(pump.HELD_EDGES - 1) - pump.WINDOW_BEFORE, abs=1e-18)
    lines = pump.clocks(1.2, 20e-12, pump.HELD_FORK, True).splitlines()
    assert lines[0].startswith(f"Vref ref_source 0 pulse(0 1.2 {pump.WINDOW_BEFORE * 1e9:g}n ")
    assert lines[2] == f"Vfb fb_source 0 pwl({pump.fb_wave(1.2, 20e-12, pump.HELD_FORK, True)})"
    assert lines[4] == "Vhold hold_source 0 0"


def test_clocks_refuse_a_start_inside_the_hold_release():
    with pytest.raises(ValueError):
        pump.clocks(1.2, 0.0, pump.HOLD_RELEASE)


STATE_NAMES = ["time", "vdd", "ref_source", "vctrl", "xcp.rail", "n.xcp.xm1.nsg13_lv_nmos#GP",
               "vmeas#branch", "viref#branch"]


def write_state(path, last=None, names=STATE_NAMES):
    first = [pump.HELD_FORK - 0.2e-9, 1.2, 0.0, 0.60, 0.80, 0.40, 2e-8, 25e-6]
    last = last or [pump.HELD_FORK, 1.2, 0.0, 0.61, 0.83, 0.45, -3e-8, 26e-6]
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
    last = [pump.HELD_FORK, 1.2, 0.0, 0.61, 0.83, 0.45, -3e-8, 26e-6]
    if garble == "no names":
        path.write_text("1e-9 2e-9\n3e-9 4e-9\n")
    elif garble == "text":
        write_state(path)
        path.write_text(path.read_text().replace("8.3000000000e-01", "abc"))
    elif garble == "short row":
        write_state(path)
        path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n")
    elif garble == "early end":
        write_state(path, [pump.HELD_FORK - 1e-12] + last[1:])
    elif garble == "no vctrl":
        write_state(path, names=[name.replace("vctrl", "vcontrol") for name in STATE_NAMES])
    elif garble == "nan":
        write_state(path, last[:3] + [np.nan] + last[4:])
    with pytest.raises(SimulationError):
        pump.read_state(path)


def test_state_ic_holds_the_nodes_that_no_source_sets():
    state = {"time": pump.HELD_FORK, "vdd": 1.2, "ref_source": 0.0, "vctrl": 0.61,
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
    expected = [pump.HELD_FORK, pump.HELD_FORK + 1e-14, pump.HELD_FORK + 1e-9]
    assert joined["time"] == pytest.approx(expected, abs=1e-20)
    assert list(joined["current"]) == [3e-8, 2e-8, 5e-6]
    assert list(joined["reference"]) == [25e-6, 25.1e-6, 25.2e-6]
    assert record["current"][0] == 1.8e-3


def test_continued_fails_on_a_record_that_does_not_start_at_zero():
    record = {"time": np.array([1e-12, 2e-12]), "current": np.zeros(2), "reference": np.zeros(2)}
    with pytest.raises(SimulationError):
        pump.continued(record, {"vmeas#branch": 0.0, "viref#branch": 25e-6})


def control_lines(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_history_deck_holds_each_offset_up_to_the_fork(tmp_path):
    print("pump: history deck of both offsets at code 16")
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = pump.history_deck(setup, 0.6, 16, [(-20e-12, "m.txt"), (20e-12, "p.txt")])
    lines = deck.splitlines()
    commands = control_lines(deck)
    assert commands[:2] == ["set wr_vecnames", "set wr_singlescale"]
    assert [line.split()[0] for line in commands[2:]] == ["tran", "wrdata", "alter", "tran",
                                                          "wrdata"]

    # Both stop at the fork
    stop, start, cap = (float(value) for value in commands[2].split()[2:5])
    assert stop == pytest.approx(pump.HELD_FORK, abs=1e-18)
    assert start < stop
    assert cap >= pump.PERIOD
    assert commands[5] == commands[2]
    assert (commands[3], commands[6]) == ("wrdata m.txt all", "wrdata p.txt all")

    # Only fb changes between them
    source = next(line for line in lines if line.startswith("Vfb "))
    assert source.endswith(f"pwl({pump.fb_wave(1.2, -20e-12, 0.0, True)})")
    assert commands[4] == f"alter @vfb[pwl] = [ {pump.fb_wave(1.2, 20e-12, 0.0, True)} ]"
    assert "fb -20.00 and 20.00 ps late on every edge" in lines[0]

    # Code bits, start and options
    assert "Vcode4 code4_source 0 1.2" in lines
    assert "Vcode0 code0_source 0 0" in lines
    assert ".ic v(vctrl)=0.6 v(xlf.zero)=0.6" in lines
    assert f".options method=trap reltol={pump.HISTORY_RELTOL:g}" in lines
    assert lines[lines.index("Rhold hold_source hold 50") - 1].startswith(
        "Vhold hold_source 0 pwl(")


@pytest.mark.parametrize("code, runs", [(16, []), (32, [(-20e-12, "m.txt")])])
def test_history_deck_refuses_no_offset_or_a_code_outside_five_bits(tmp_path, code, runs):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    with pytest.raises(ValueError):
        pump.history_deck(setup, 0.6, code, runs)


def test_continued_deck_runs_the_last_window_from_the_state(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    state = {"vctrl": 0.61, "xlf.zero": 0.60, "vmeas#branch": 0.0}
    deck = pump.continued_deck(setup, 0.6, 16, state, -20e-12, "m.txt")
    lines = deck.splitlines()
    assert "fb -20.00 ps late on every edge" in lines[0]
    assert ".ic v(vctrl)=6.1000000000e-01 v(xlf.zero)=6.0000000000e-01" in lines
    assert next(line for line in lines if line.startswith("Vfb ")).endswith(
        f"pwl({pump.fb_wave(1.2, -20e-12, pump.HELD_FORK, True)})")
    assert next(line for line in lines if line.startswith("Vref ")).startswith(
        f"Vref ref_source 0 pulse(0 1.2 {pump.WINDOW_BEFORE * 1e9:g}n ")

    # One run over a period from the fork
    commands = control_lines(deck)
    assert [line.split()[0] for line in commands] == ["tran", "wrdata"]
    assert commands[1] == "wrdata m.txt i(Vmeas) i(Viref)"
    stop, cap = float(commands[0].split()[2]), float(commands[0].split()[4])
    assert stop == pytest.approx(pump.PERIOD, abs=1e-18)
    assert cap == pytest.approx(pump.STATIC_MAX_STEP, rel=1e-9)
    assert ".options method=trap reltol=1e-4" in lines


# Zeros of both signs
HELD_ZEROS = {(0, 0.35): -7e-12, (16, 0.35): 12e-12, (16, 0.85): 3e-12}


def fb_waves(deck):
    """The fb source's pwl points, then those of each alter of it."""
    found = re.findall(r"^Vfb fb_source 0 pwl\((.*)\)$|^alter @vfb\[pwl\] = \[ (.*) \]$", deck,
                       re.M)
    return [[float(value) for value in (source or altered).split()] for source, altered in found]


def window_record(width, current, steps=16001, ramp=2e-12):
    """One window's pump current, a pulse with ramps and its width at half height."""
    time = np.linspace(0.0, pump.PERIOD, steps)
    start = pump.WINDOW_BEFORE + 0.2e-9
    corners = [0.0, start, start + ramp, start + width, start + width + ramp, pump.PERIOD]
    return time, np.interp(time, corners, [0.0, 0.0, current, current, 0.0, 0.0])


# vctrl marks a history's offset at 2 mV for 20 ps, inside the drift that measure_held allows
MARK = 1e8


def fake_held_runs(share=0.86, held_current=1.8e-3, order="forward", swapped=False,
                   windows=True, decks=None, drift=0.0):
    """run_many stand-in for the histories and the windows of measure_held.

    A history writes each offset's state with vctrl marking the offset, read from fb's first
    rise. A window checks that its state is its own offset's, then writes a charge of share of
    its code's units times (offset - zero), with held_current in its first row as ngspice's held
    operating point has it. swapped writes each window into the other offset's file. drift
    moves every history's vctrl at the fork.
    """
    def run_many(jobs):
        for deck, folder, name in (jobs if order == "forward" else jobs[::-1]):
            if decks is not None:
                decks.append(name)
            files = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata ")]
            vctrl, code = re.search(r"vctrl = ([\d.]+) V, code (\d+),", deck).groups()
            vctrl, code = float(vctrl), int(code)

            # History runs
            if files[0].endswith("_state.txt"):
                for wave, state_file in zip(fb_waves(deck), files):
                    marked = vctrl + drift + MARK * (wave[2] - pump.edge_time(0))
                    write_state(folder / state_file, [pump.HELD_FORK, 1.2, 0.0, marked, 0.8, 0.4,
                                                      0.0, 2 * pump.UNIT_CURRENT])
                continue
            if not windows:
                continue

            # Window runs
            offset = fb_waves(deck)[0][2] - pump.WINDOW_BEFORE
            marked = float(re.search(r"v\(vctrl\)=(\S+)", deck).group(1))
            assert (marked - vctrl) / MARK == pytest.approx(offset, abs=1e-15)
            zero = HELD_ZEROS[code, vctrl]
            sign = 1 if offset > zero else -1
            time, current = window_record(abs(offset - zero),
                                          sign * share * (8 + code) * pump.UNIT_CURRENT)
            current[0] = held_current
            reference = np.full_like(time, 2 * pump.UNIT_CURRENT)
            reference[0] = 0.0
            data_file = files[0]
            if swapped:
                other = {"_m.txt": "_p.txt", "_p.txt": "_m.txt"}
                data_file = data_file[:-6] + other[data_file[-6:]]
            np.savetxt(folder / data_file, np.column_stack([time, current, time, reference]))
    return run_many


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_measure_held_solves_each_point_from_its_own_pair(tmp_path, monkeypatch, order):
    print(f"pump: held offsets on written records, decks run {order}")
    decks = []
    monkeypatch.setattr(pump.spice, "run_many", fake_held_runs(order=order, decks=decks))
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    points = list(HELD_ZEROS)
    results = pump.measure_held(setup, points)

    # Each point's own zero
    assert set(results) == set(points)
    for (code, vctrl), (phase, found, unit) in results.items():
        assert phase == pytest.approx(HELD_ZEROS[code, vctrl], abs=0.2e-12)
        assert found == pytest.approx(0.86 * (8 + code) * pump.UNIT_CURRENT, rel=0.02)
        assert unit == pytest.approx(pump.UNIT_CURRENT, rel=1e-3)

    # One history a point
    assert sorted(path.name for path in tmp_path.glob("*_state.txt")) == [
        f"held_{point}_{side}_state.txt" for point in ("c00_v035", "c16_v035", "c16_v085")
        for side in "mp"]
    assert sorted(name for name in decks if name.endswith("_history")) == [
        "held_c00_v035_history", "held_c16_v035_history", "held_c16_v085_history"]
    assert len(decks) == 3 * len(points)


@pytest.mark.parametrize("fault", [{"swapped": True}, {"windows": False}])
def test_measure_held_fails_on_a_swapped_pair_or_unwritten_windows(tmp_path, monkeypatch, fault):
    monkeypatch.setattr(pump.spice, "run_many", fake_held_runs(**fault))
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    with pytest.raises(SimulationError):
        pump.measure_held(setup, [(16, 0.35)])
    assert len(list(tmp_path.glob("*_state.txt"))) == 2


@pytest.mark.parametrize("drift", [-0.34, 0.2])
def test_measure_held_fails_on_a_history_that_ends_off_its_vctrl(tmp_path, monkeypatch, drift):
    print(f"pump: a history at 0.35 V that ends {drift * 1e3:+.0f} mV away")
    monkeypatch.setattr(pump.spice, "run_many", fake_held_runs(drift=drift))
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
             "dir": tmp_path}
    with pytest.raises(SimulationError, match="history ends at vctrl"):
        pump.measure_held(setup, [(16, 0.35)])


# margin to saturation

@pytest.mark.parametrize("code, devices", [
    (0, ["xmp8", "xrp", "xmn8", "xrn"]),
    (16, ["xmp8", "xmp4", "xrp", "xmn8", "xmn4", "xrn"]),
    (31, ["xmp8", "xmp0", "xmp1", "xmp2", "xmp3", "xmp4", "xrp",
          "xmn8", "xmn0", "xmn1", "xmn2", "xmn3", "xmn4", "xrn"]),
])
def test_units_are_the_conducting_sources_and_sinks(code, devices):
    print(f"pump: conducting units at code {code}")
    assert pump.units(code) == devices


def test_units_refuse_a_code_outside_five_bits():
    with pytest.raises(ValueError):
        pump.units(32)


# PMOS values printed negative
MARGIN_LINES = [
    "c00_v035 xmp8 vds = -2.13e-01", "c00_v035 xmp8 vdss = -1.79e-01",
    "c00_v035 xrp vds = -2.50e-01", "c00_v035 xrp vdss = -1.80e-01",
    "c00_v035 xmn8 vds = 2.0652e-01", "c00_v035 xmn8 vdss = 1.65818e-01",
    "c00_v035 xrn vds = 1.74e-01", "c00_v035 xrn vdss = 1.60e-01",
    "c31_v085 xmp4 vds = -1.70e-01", "c31_v085 xmp4 vdss = -1.80e-01",
    "c31_v085 xmp0 vds = -2.20e-01", "c31_v085 xmp0 vdss = -1.80e-01",
    "c31_v085 xmn0 vds = 3.00e-01", "c31_v085 xmn0 vdss = 1.50e-01",
]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_read_margins_takes_the_smallest_of_each_side(tmp_path, order):
    print(f"pump: margins of a written file, lines {order}")
    lines = MARGIN_LINES if order == "forward" else MARGIN_LINES[::-1]
    path = tmp_path / "margins.txt"
    path.write_text("\n".join(lines) + "\n")
    margins = pump.read_margins(path)
    assert set(margins) == {("c00_v035", "source"), ("c00_v035", "sink"),
                            ("c31_v085", "source"), ("c31_v085", "sink")}
    assert margins["c00_v035", "source"] == pytest.approx(0.034, abs=1e-9)
    assert margins["c00_v035", "sink"] == pytest.approx(0.014, abs=1e-9)
    assert margins["c31_v085", "source"] == pytest.approx(-0.010, abs=1e-9)
    assert margins["c31_v085", "sink"] == pytest.approx(0.150, abs=1e-9)


@pytest.mark.parametrize("garble", ["absent", "no equals", "text", "no value", "no vdss", "nan"])
def test_read_margins_fails_on_a_missing_or_garbled_file(tmp_path, garble):
    lines = list(MARGIN_LINES)
    if garble == "nan":
        lines[0] = "c00_v035 xmp8 vds = nan"
    elif garble == "no equals":
        lines[2] = "c00_v035 xrp vds -2.50e-01"
    elif garble == "text":
        lines[2] = "c00_v035 xrp vds = abc"
    elif garble == "no value":
        lines[2] = "c00_v035 xrp vds = "
    elif garble == "no vdss":
        lines.remove("c00_v035 xrn vdss = 1.60e-01")
    path = tmp_path / "margins.txt"
    if garble != "absent":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        pump.read_margins(path)


def test_margin_run_fails_when_a_conducting_unit_is_missing(tmp_path):
    path = tmp_path / "margins.txt"
    lines = [f"c00_v035 {unit} {quantity} = 0.2" for unit in pump.units(0)
             for quantity in ("vds", "vdss")]
    path.write_text("\n".join(lines) + "\n")
    pump.check_units(path, [(0, 0.35)])
    path.write_text("\n".join(line for line in lines if " xrn " not in line) + "\n")
    with pytest.raises(SimulationError):
        pump.check_units(path, [(0, 0.35)])
    with pytest.raises(SimulationError):
        pump.check_units(path, [(31, 0.35)])


def test_margin_deck_holds_the_detector_and_drives_each_point(tmp_path):
    setup = {"vdd": 1.2, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = pump.margin_deck(setup, [(0, 0.35), (31, 0.85)], "margins.txt")
    lines = deck.splitlines()
    assert "Vhold hold_source 0 1.2" in lines
    assert "Vdrive vctrl 0 0.35" in lines

    # Alters, operating point, echoes
    commands = control_lines(deck)
    assert [line.split()[0] for line in commands] == (
        ["alter"] * 6 + ["op", "let", "echo"] + ["echo"] * 8 + ["alter"] * 6 +
        ["op", "let", "echo"] + ["echo"] * 28)
    assert commands[:6] == [f"alter @vcode{k}[dc] = 0" for k in range(5)] + [
        "alter @vdrive[dc] = 0.35"]
    assert commands[7:9] == ["let dump_offset = v(xcp.dump) - v(vctrl)",
                             "echo c00_v035 = $&dump_offset >> dump.txt"]
    assert commands[17:23] == [f"alter @vcode{k}[dc] = 1.2" for k in range(5)] + [
        "alter @vdrive[dc] = 0.85"]
    assert commands[25] == "echo c31_v085 = $&dump_offset >> dump.txt"
    kinds = (("xmp8", "p"), ("xrp", "p"), ("xmn8", "n"), ("xrn", "n"))
    assert commands[9:17] == [
        f"echo c00_v035 {unit} {quantity} = $&@n.xcp.{unit}.nsg13_lv_{kind}mos[{quantity}] "
        f">> margins.txt" for unit, kind in kinds for quantity in ("vds", "vdss")]
    assert commands[-1] == (
        "echo c31_v085 xrn vdss = $&@n.xcp.xrn.nsg13_lv_nmos[vdss] >> margins.txt")


# Margin (V) of each unit, 0.2 V where not listed
UNIT_MARGINS = {
    ("c00_v035", "xmp8"): 0.034, ("c00_v035", "xrp"): 0.045,
    ("c00_v035", "xmn8"): 0.0406, ("c00_v035", "xrn"): 0.052,
    ("c00_v085", "xmp8"): -0.0106, ("c00_v085", "xrp"): 0.012,
    ("c00_v085", "xmn8"): 0.0745, ("c00_v085", "xrn"): 0.080,
    ("c31_v035", "xmp4"): 0.033, ("c31_v035", "xmn0"): 0.041,
    ("c31_v085", "xmp0"): -0.008, ("c31_v085", "xrn"): 0.070, ("c31_v085", "xmn4"): 0.090,
}
ECHO = re.compile(r"echo (\w+) (\w+) (vds|vdss) = \$&@n\.xcp\.(\w+)\.n(sg13_lv_[np]mos)"
                  r"\[(vds|vdss)\] >> (\S+)")
DUMP_ECHO = re.compile(r"echo (\w+) = \$&dump_offset >> (\S+)")

# Dump node offset from vctrl (V) at each point
DUMP_OFFSETS = {"c00_v035": 0.0071, "c00_v085": -0.0152, "c31_v035": 0.0043, "c31_v085": -0.0098}


def fake_margin_run(skip=""):
    """run stand-in that answers each echo of the margin deck for the device it names.

    vdss is 0.17 V and vds is vdss plus the unit's margin, both negative for a PMOS. An echo
    of a device of the wrong kind or of point skip writes nothing.
    """
    def run(deck, folder, name="run"):
        written = []
        for match in ECHO.finditer(deck):
            point, unit, quantity, device, kind, parameter, data_file = match.groups()
            pmos = unit == "xrp" or unit.startswith("xmp")
            if point == skip or device != unit or parameter != quantity or \
                    kind != ("sg13_lv_pmos" if pmos else "sg13_lv_nmos"):
                continue
            value = 0.17 + (UNIT_MARGINS.get((point, unit), 0.2) if quantity == "vds" else 0.0)
            written.append(f"{point} {unit} {quantity} = {-value if pmos else value:.6g}")
        if written:
            with open(folder / data_file, "a") as out:
                out.write("\n".join(written) + "\n")
        for point, dump_file in DUMP_ECHO.findall(deck):
            if point != skip:
                with open(folder / dump_file, "a") as out:
                    out.write(f"{point} = {DUMP_OFFSETS[point]:.6g}\n")
    return run


def test_report_margins_prints_each_side_the_smallest_and_the_dump_offset(
        tmp_path, monkeypatch, capsys):
    print("pump: margins of each side and the dump offset at codes 0 and 31, both window ends")
    monkeypatch.setattr(pump.spice, "run", fake_margin_run())
    pump.report_margins({"vdd": 1.2, "header": tmp_path / "h.spice",
                         "netlist": tmp_path / "n.spice", "dir": tmp_path})
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines()
                if line.startswith(("margin_", "dump_offset_")))}
    assert printed == pytest.approx({
        "margin_source_c00_v035_mv": 34.0, "margin_sink_c00_v035_mv": 40.6,
        "margin_source_c00_v085_mv": -10.6, "margin_sink_c00_v085_mv": 74.5,
        "margin_source_c31_v035_mv": 33.0, "margin_sink_c31_v035_mv": 41.0,
        "margin_source_c31_v085_mv": -8.0, "margin_sink_c31_v085_mv": 70.0,
        "margin_min_mv": -10.6,
        "dump_offset_c00_v035_mv": 7.1, "dump_offset_c00_v085_mv": -15.2,
        "dump_offset_c31_v035_mv": 4.3, "dump_offset_c31_v085_mv": -9.8}, abs=1e-3)


def test_report_margins_fails_on_a_dump_offset_not_written(tmp_path, monkeypatch):
    run = fake_margin_run()

    def run_without_last_offset(deck, folder, name="run"):
        run(deck, folder, name)
        lines = (folder / "dump.txt").read_text().splitlines()
        (folder / "dump.txt").write_text("\n".join(lines[:-1]) + "\n")
    monkeypatch.setattr(pump.spice, "run", run_without_last_offset)
    with pytest.raises(SimulationError):
        pump.report_margins({"vdd": 1.2, "header": tmp_path / "h.spice",
                             "netlist": tmp_path / "n.spice", "dir": tmp_path})


@pytest.mark.parametrize("text", [None, "c00_v035 = \n", "c00_v035 = abc\n",
                                  "c00_v035 0.01\n", "c00_v035 = nan\n"])
def test_read_dump_offsets_fails_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "dump.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        pump.read_dump_offsets(path)


@pytest.mark.parametrize("skip", ["c31_v085", "every"])
def test_report_margins_fails_on_a_point_not_written(tmp_path, monkeypatch, skip):
    (tmp_path / "margins.txt").write_text("\n".join(MARGIN_LINES) + "\n")
    if skip == "every":
        monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name="run": None)
    else:
        monkeypatch.setattr(pump.spice, "run", fake_margin_run(skip))
    with pytest.raises(SimulationError):
        pump.report_margins({"vdd": 1.2, "header": tmp_path / "h.spice",
                             "netlist": tmp_path / "n.spice", "dir": tmp_path})


# mismatch of one device group

CELLS = """\
* Cells of the pump bench, a few devices each
.subckt pfd_input in out vdd vss
XI1N mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfd_input
.subckt pfd ref fb hold up upb dn dnb vdd vss
XIref ref ref_in vdd vss pfd_input
XFr1 ref_pull ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOr1N up_a ref_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends pfd
.subckt charge_pump up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high
+ v035 v060 v085 iref vctrl vdd vss
XMP8 pu8 vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=8
XMN8 pd8 iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=8
XGNR vgnr vss vss rppd w=3u l=7.3u b=0
XCZ rzc vss cap_cmim w=51u l=51u
XAD1 dan1 vctrl datn vss sg13_lv_nmos w=16u l=0.5u ng=8
XCI0 codeb0 code0 vdd vss code_inverter
Cwvctrl vctrl vss 5f
.ends charge_pump
.subckt loop_filter vctrl vss
XR1 vctrl zero vss rppd w=1u l=42.5u b=0
Xbias en iref vdd vss bias
.ends loop_filter
"""
DEVICES = {"XI1N", "XFr1", "XOr1N", "XMP8", "XMN8", "XGNR", "XCZ", "XAD1", "XR1"}


def group_setup(folder, cells=CELLS):
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return {"name": "typ", "vdd": 1.2, "header": folder / "h.spice", "netlist": netlist,
            "dir": folder}


@pytest.mark.parametrize("group, kept", [
    ("detector_flops", {"XI1N", "XFr1"}), ("detector_outputs", {"XOr1N"}),
    ("drivers_rails", {"XGNR"}), ("sources", {"XMP8"}), ("sinks_switches", {"XMN8"}),
    ("replica", {"XCZ"}), ("rest", {"XAD1", "XR1"}),
])
def test_mismatch_group_holds_every_device_outside_the_group(tmp_path, monkeypatch, group, kept):
    print(f"pump: mismatch on group {group} alone")
    setup = group_setup(tmp_path)
    monkeypatch.setenv("PUMP_MISMATCH_GROUP", group)
    grouped = pump.mismatch_group(setup)
    assert grouped == {**setup, "netlist": tmp_path / "cells_group.spice"}
    assert setup["netlist"].read_text() == CELLS

    # Only the others held
    written = grouped["netlist"].read_text().splitlines()
    source = CELLS.splitlines()
    assert len(written) == len(source)
    for before, after in zip(source, written):
        name = before.split()[0]
        held = name in DEVICES and name not in kept
        assert after == (before + " mm_ok=0" if held else before)


def test_mismatch_groups_share_out_the_bench_cells(tmp_path, monkeypatch):
    root = Path(__file__).resolve().parent.parent / "circuits"
    cells = "".join((root / f"{cell}.spice").read_text()
                    for cell in ("pfd", "charge_pump", "loop_filter", "bias"))
    setup = group_setup(tmp_path, cells)
    devices = sum(1 for line in cells.splitlines()
                  if line.lstrip()[:1] in ("X", "x") and pump.KIT_DEVICE.search(line))

    # One group a device
    kept = 0
    for group in [*pump.MISMATCH_GROUPS, "rest"]:
        monkeypatch.setenv("PUMP_MISMATCH_GROUP", group)
        written = pump.mismatch_group(setup)["netlist"].read_text()
        kept += devices - written.count(" mm_ok=0")
    assert kept == devices


@pytest.mark.parametrize("group, cells", [
    ("pump", CELLS), ("detector_flops", CELLS.split(".ends pfd\n")[1]),
])
def test_mismatch_group_fails_on_an_unknown_or_empty_group(tmp_path, monkeypatch, group, cells):
    monkeypatch.setenv("PUMP_MISMATCH_GROUP", group)
    with pytest.raises(ValueError):
        pump.mismatch_group(group_setup(tmp_path, cells))
    assert not (tmp_path / "cells_group.spice").exists()


@pytest.mark.parametrize("group", [None, ""])
def test_mismatch_group_without_a_group_keeps_the_setup(tmp_path, monkeypatch, group):
    if group is None:
        monkeypatch.delenv("PUMP_MISMATCH_GROUP", raising=False)
    else:
        monkeypatch.setenv("PUMP_MISMATCH_GROUP", group)
    setup = group_setup(tmp_path)
    assert pump.mismatch_group(setup) is setup
    assert not (tmp_path / "cells_group.spice").exists()


# choice of deck

@pytest.mark.parametrize("arguments, seed, group, alone", [
    ([], "", "", False), (["--static-only"], "", "", True), ([], "7", "", True),
    ([], "", "sources", True), ([], "3", "replica", True),
])
def test_main_takes_the_static_phase_alone_for_samples_groups_and_static_only(
        tmp_path, monkeypatch, capsys, arguments, seed, group, alone):
    setup = {**group_setup(tmp_path), "seed": int(seed or 1)}
    phases = {(code, vctrl): (-3e-12 * (code + 1), 250e-6, pump.UNIT_CURRENT)
              for code in pump.CODES for vctrl in pump.VCTRL}
    called, netlists = [], []

    def measure_held(setup, points):
        called.append("held")
        netlists.append(Path(setup["netlist"]).name)
        return {point: phases[point] for point in points}

    monkeypatch.setattr(pump.spice, "corner", lambda: setup)
    monkeypatch.setattr(pump, "measure_held", measure_held)
    monkeypatch.setattr(pump, "measure", lambda setup, points: called.append("gains") or
                        {point: phases[point] for point in points})
    monkeypatch.setattr(pump, "report_margins", lambda setup: called.append("margins"))
    monkeypatch.setattr(pump.sys, "argv", ["pump.py"] + arguments)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setenv("PUMP_MISMATCH_GROUP", group)
    pump.main()

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(called) == (["held"] if alone else ["gains", "held", "margins"])
    assert netlists == ["cells_group.spice" if group else "cells.spice"]
    assert float(printed["static_phase_ps"]) == pytest.approx(-96.0, rel=1e-6)
    assert any(name.startswith("gain_") for name in printed) != alone


def test_main_fails_on_an_unknown_group_before_it_measures(tmp_path, monkeypatch):
    called = []
    monkeypatch.setattr(pump.spice, "corner", lambda: {**group_setup(tmp_path), "seed": 1})
    monkeypatch.setattr(pump, "measure_held", lambda setup, points: called.append("held"))
    monkeypatch.setattr(pump.sys, "argv", ["pump.py"])
    monkeypatch.setenv("PUMP_MISMATCH_GROUP", "pumps")
    with pytest.raises(ValueError):
        pump.main()
    assert called == []


def test_main_fails_when_the_margin_run_fails(tmp_path, monkeypatch):
    phases = {(code, vctrl): (-3e-12, 250e-6, pump.UNIT_CURRENT)
              for code in pump.CODES for vctrl in pump.VCTRL}

    def report_margins(setup):
        raise SimulationError("margins.txt was not written")

    monkeypatch.setattr(pump.spice, "corner", lambda: {**group_setup(tmp_path), "seed": 1})
    monkeypatch.setattr(pump, "measure_held",
                        lambda setup, points: {point: phases[point] for point in points})
    monkeypatch.setattr(pump, "measure",
                        lambda setup, points: {point: phases[point] for point in points})
    monkeypatch.setattr(pump, "report_margins", report_margins)
    monkeypatch.setattr(pump.sys, "argv", ["pump.py"])
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("PUMP_MISMATCH_GROUP", "")
    with pytest.raises(SimulationError):
        pump.main()
