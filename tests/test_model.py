"""Phase-domain model against known answers"""

import json
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from model import loop, noise, plant

F_REF = 250e6


def third_order(ratio=15.0, r=11e3, c1=20e-12, n=24, kvco=140e6):
    """Type-II third-order loop with its unity gain at the zero-pole mean, solved by hand."""
    c2 = c1 / ratio
    tz = r * c1
    tp = r * c1 * c2 / (c1 + c2)
    wc = 1 / np.sqrt(tz * tp)
    magnitude = np.sqrt(1 + (wc * tz) ** 2) / (wc ** 2 * (c1 + c2) * np.sqrt(1 + (wc * tp) ** 2))
    current = n / (kvco * magnitude)
    b = 1 + ratio
    margin = np.degrees(np.arctan((b - 1) / (2 * np.sqrt(b))))
    return dict(current=current, kvco=kvco, n=n, r=r, c1=c1, c2=c2), wc / (2 * np.pi), margin


# Crossover and margin

def test_crossover_and_margin_of_a_known_loop():
    print("third-order loop, b = 16")
    values, fc, margin = third_order()
    assert loop.crossover(**values) == pytest.approx(fc, rel=1e-6)
    assert loop.phase_margin(**values) == pytest.approx(margin, abs=1e-4)
    assert margin == pytest.approx(61.93, abs=0.01)


def test_margin_follows_the_capacitor_ratio():
    print("b = 9 against b = 16")
    values, fc, margin = third_order(ratio=8.0)
    assert margin == pytest.approx(53.13, abs=0.01)
    assert loop.phase_margin(**values) == pytest.approx(margin, abs=1e-4)


def test_gain_doubled_moves_the_crossover():
    print("double pump current")
    values, fc, _ = third_order()
    doubled = {**values, "current": 2 * values["current"]}
    assert loop.crossover(**doubled) > 1.5 * fc


def test_delay_takes_its_phase_from_the_margin():
    print("half-period delay")
    values, fc, margin = third_order()
    delay = 2e-9
    late = loop.phase_margin(**values, delay=delay)
    assert loop.crossover(**values, delay=delay) == pytest.approx(fc, rel=1e-6)
    assert late == pytest.approx(margin - np.degrees(2 * np.pi * fc * delay), abs=1e-4)


def test_gain_sign_does_not_matter():
    print("reversed oscillator gain")
    values, fc, _ = third_order()
    assert loop.crossover(**{**values, "kvco": -values["kvco"]}) == pytest.approx(fc, rel=1e-9)


def test_closed_loop_is_n_in_band_and_3db_above_crossover():
    print("closed loop")
    values, fc, _ = third_order()
    assert abs(loop.closed_loop(1e3, **values)) == pytest.approx(24, rel=1e-3)
    f3 = loop.bandwidth_3db(**values)
    assert 1.2 * fc < f3 < 2.5 * fc
    assert abs(loop.closed_loop(f3, **values)) / 24 == pytest.approx(2 ** -0.5, rel=1e-6)


def test_noise_transfers_in_and_out_of_band():
    print("noise transfers")
    values, fc, _ = third_order()
    transfer = loop.noise_transfers(np.array([1e3, 1e9]), **values, f_ref=F_REF)
    f_out = 24 * F_REF
    assert transfer["timing"][0] == pytest.approx((2 * np.pi * f_out) ** 2, rel=1e-3)
    assert transfer["timing"][1] < 1e-3 * (2 * np.pi * f_out) ** 2
    assert transfer["oscillator"][0] < 1e-6
    assert transfer["oscillator"][1] == pytest.approx(1, rel=1e-2)
    assert transfer["control"][1] == pytest.approx((140e6 / 1e9) ** 2, rel=1e-2)


@pytest.mark.parametrize("bad", [{"r": -1.0}, {"c1": 0.0}, {"n": np.nan}, {"kvco": 0.0}])
def test_broken_loop_values_fail(bad):
    print(f"broken value {bad}")
    values, _, _ = third_order()
    with pytest.raises(ValueError):
        loop.crossover(**{**values, **bad})


# Step response

def test_step_response_follows_the_second_order_answer():
    print("sampled step against the continuous second-order loop")
    r, c1, kvco, n, step = 110.0, 2e-9, 1e9, 24, 100e-12
    current = 1e-3
    gain = current * kvco / n
    wn = np.sqrt(gain / c1)
    zeta = gain * r / (2 * wn)
    errors = loop.step_response(step, 400, current, kvco, n, r, c1, 0.0, F_REF)
    t = np.arange(400) / F_REF
    wd = wn * np.sqrt(1 - zeta ** 2)
    expected = step * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert zeta < 1
    assert np.max(np.abs(errors - expected)) < 0.02 * step
    assert errors[0] == step
    assert np.min(errors) < -0.05 * step


def test_step_response_of_a_negative_step_is_mirrored():
    print("negative step")
    values, _, _ = third_order()
    up = loop.step_response(50e-12, 40, **values, f_ref=F_REF)
    down = loop.step_response(-50e-12, 40, **values, f_ref=F_REF)
    assert np.allclose(up, -down, atol=1e-18)
    assert abs(up[-1]) < 0.5 * up[0]


def test_step_response_needs_cycles():
    values, _, _ = third_order()
    with pytest.raises(ValueError):
        loop.step_response(50e-12, 0, **values, f_ref=F_REF)


# Jitter

def test_flat_spectrum_integrates_to_its_area():
    print("flat phase noise over the band")
    f = np.logspace(3, 9, 61)
    density = np.full_like(f, 1e-10)
    expected = np.sqrt(1e-10 * (100e6 - 10e3)) / (2 * np.pi * 6e9)
    assert loop.rms_jitter(f, density, 6e9) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(2.652e-12, rel=1e-3)


def test_a_slope_integrates_to_its_closed_form():
    print("1/f^2 phase noise")
    f = np.logspace(3, 9, 61)
    density = 1e2 / f ** 2
    expected = np.sqrt(1e2 * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * 6e9)
    assert loop.rms_jitter(f, density, 6e9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("f, density", [
    (np.logspace(5, 9, 5), np.ones(5)),
    (np.logspace(3, 9, 5), np.array([1, 1, np.nan, 1, 1.0])),
    (np.logspace(3, 9, 5), np.array([1, 1, -1, 1, 1.0])),
    (np.logspace(3, 9, 5), np.ones(4)),
])
def test_garbled_spectra_fail(f, density):
    with pytest.raises(ValueError):
        loop.rms_jitter(f, density, 6e9)


def test_pump_noise_is_referred_by_its_duty_and_current():
    print("pump noise")
    timing = loop.pump_timing_noise(1e-22, 0.05, 300e-6, F_REF)
    assert timing == pytest.approx(0.05 * 1e-22 / (300e-6 * F_REF) ** 2)
    with pytest.raises(ValueError):
        loop.pump_timing_noise(1e-22, 0.0, 300e-6, F_REF)


# Spur

def test_spur_of_a_hand_example():
    print("1 mV at 140 MHz/V")
    assert loop.spur_dbc(1e-3, 140e6, F_REF) == pytest.approx(-71.06, abs=0.01)
    assert loop.spur_dbc(2e-3, -140e6, F_REF) == pytest.approx(-65.04, abs=0.01)


def test_spur_of_no_ripple_fails():
    with pytest.raises(ValueError):
        loop.spur_dbc(0.0, 140e6, F_REF)


def test_fundamental_of_a_sine_with_offset_and_harmonic():
    print("fundamental of a known waveform")
    t = np.linspace(0, 3 / F_REF, 3001)
    wave = 0.6 + 2e-3 * np.sin(2 * np.pi * F_REF * t + 0.3) + 5e-3 * np.sin(4 * np.pi * F_REF * t)
    assert loop.fundamental(t, wave, F_REF) == pytest.approx(2e-3, rel=1e-3)


def test_fundamental_of_a_short_record_fails():
    t = np.linspace(0, 0.5 / F_REF, 100)
    with pytest.raises(ValueError):
        loop.fundamental(t, np.sin(t), F_REF)


# Trim

def test_trim_code_solves_its_product():
    print("trim code")
    assert loop.trim_code(72, 24, 74) == 17
    assert loop.trim_code(72, 25, 74) == 18
    assert loop.trim_code(300, 24, 74) == 0
    assert loop.trim_code(20, 25, 74) == 31
    with pytest.raises(ValueError):
        loop.trim_code(0, 24, 74)


def test_window_count():
    assert loop.window_count(6e9, 512) == 6144
    assert loop.window_count(6.07e9, 512) - loop.window_count(6e9, 512) == 71


# Oscillator ISF and phase noise

def kicked_edges(period, kicks, shifts, count=400):
    """Zero crossings of an oscillator whose phase jumps by shifts at kicks."""
    edges = np.arange(count) * period
    for time, shift in zip(kicks, shifts):
        edges[edges > time] -= shift / (2 * np.pi) * period
    return edges


def test_isf_recovers_known_phase_jumps():
    print("phase jumps at known kicks")
    period = 1 / 6e9
    phases = np.array([0.1, 0.35, 0.6, 0.85])
    kicks = (np.array([20, 60, 100, 140]) + phases) * period
    shifts = np.array([0.002, -0.001, -0.003, 0.0005])
    edges = kicked_edges(period, kicks, shifts)
    found_phase, found_shift = noise.kick_response(edges, kicks)
    moved = phases + np.concatenate([[0], np.cumsum(shifts)[:-1]]) / (2 * np.pi)
    assert np.allclose(found_phase, moved, atol=1e-6)
    assert np.allclose(found_shift, shifts, atol=1e-7)


def test_isf_of_unsorted_kicks_fails():
    period = 1 / 6e9
    edges = kicked_edges(period, [], [])
    with pytest.raises(ValueError):
        noise.kick_response(edges, np.array([60, 20]) * period)


def test_oscillator_phase_noise_of_white_current():
    print("white current through a flat sensitivity")
    f = np.array([1e5, 1e6])
    density = noise.oscillator_phase_noise(f, np.array([2e12]), np.array([1e-24]), 0.0)
    assert density == pytest.approx(4e24 * 1e-24 / (2 * np.pi * f) ** 2, rel=1e-9)


# Lock points and plant

def test_lock_band_picks_the_nearest_in_either_order():
    print("nearest band")
    assert plant.lock_band([5.9e9, 6.02e9, 6.1e9], [3, 4, 5], 6.0e9) == 4
    assert plant.lock_band([6.1e9, 6.02e9, 5.9e9], [5, 4, 3], 6.0e9) == 4
    assert plant.lock_band([6.1e9, 5.99e9, 6.2e9], [1, 2, 3], 6.0e9) == 2


def test_lock_voltage_for_either_gain_sign():
    volts = [0.35, 0.6, 0.85]
    assert plant.lock_voltage(volts, [5.9e9, 6.0e9, 6.1e9], 5.95e9) == pytest.approx(0.475)
    assert plant.lock_voltage(volts, [6.1e9, 6.0e9, 5.9e9], 5.95e9) == pytest.approx(0.725)
    with pytest.raises(ValueError):
        plant.lock_voltage(volts, [5.9e9, 6.0e9, 6.1e9], 6.2e9)
    with pytest.raises(ValueError):
        plant.lock_voltage(volts, [5.9e9, 6.1e9, 6.0e9], 6.05e9)


def test_band_estimate_from_a_tank_law():
    bands = [0, 8, 16, 24, 31]
    f = [6.8e9 / np.sqrt(1 + 0.0121 * b) for b in bands]
    target = 6.8e9 / np.sqrt(1 + 0.0121 * 13)
    assert plant.nearest_band_estimate(bands, f, target) == 13


def test_plant_file_round_trip_and_missing_key(tmp_path):
    print("plant file")
    data = {"corner": "typ", "f_ref_hz": F_REF, "vdd": 1.2, "vctrl_v": [0.35, 0.85],
            "bands": [0, 31], "f_hz": [[6.7e9, 6.8e9], [5.5e9, 5.6e9]], "pump_gain_share": 0.95,
            "r_ohm": 11e3, "c1_f": 20e-12, "c2_f": 1.25e-12, "force_tau_s": 2e-7}
    path = tmp_path / "plant.json"
    plant.write_plant(path, data)
    assert json.loads(path.read_text())["bands"] == [0, 31]
    del data["c1_f"]
    with pytest.raises(ValueError):
        plant.write_plant(path, data)


def test_plant_file_with_a_short_curve_fails(tmp_path):
    data = {"corner": "typ", "f_ref_hz": F_REF, "vdd": 1.2, "vctrl_v": [0.35, 0.85],
            "bands": [0, 31], "f_hz": [[6.7e9, 6.8e9], [5.5e9]], "pump_gain_share": 0.95,
            "r_ohm": 11e3, "c1_f": 20e-12, "c2_f": 1.25e-12, "force_tau_s": 2e-7}
    with pytest.raises(ValueError):
        plant.write_plant(tmp_path / "plant.json", data)


def test_neighbour_toward_the_target_for_either_band_order():
    print("neighbour band")
    volts = np.array([0.35, 0.6, 0.85])
    falling = {10: {"volts": volts, "f": np.array([6.00e9, 6.035e9, 6.07e9])},
               16: {"volts": volts, "f": np.array([5.78e9, 5.815e9, 5.85e9])}}
    assert plant.neighbour_toward(falling, 10, 6.06e9) == 9
    assert plant.neighbour_toward(falling, 10, 6.01e9) == 11
    assert plant.neighbour_toward(falling, 10, 6.036e9) is None
    rising = {10: falling[10], 4: falling[16]}
    assert plant.neighbour_toward(rising, 10, 6.06e9) == 11
    assert plant.neighbour_toward(rising, 10, 6.01e9) == 9


def test_varactor_controls_in_their_own_cell():
    print("varactors of tank_tuning")
    netlist = "\n".join([
        ".subckt other a b",
        "XMV9 a g9 a 0 sg13_lv_nmos w=1u l=1u rfmode=1",
        ".ends other",
        ".subckt tank_tuning outp outn vctrl vss",
        "XMV1p vctrl gp1 vctrl vss sg13_lv_nmos w=22u l=0.3u",
        "+ ng=4 rfmode=1",
        "* XMV0 vctrl g0 vctrl vss sg13_lv_nmos rfmode=1",
        "XMV4n vf gn4 vf vss sg13_lv_nmos w=22u l=0.3u rfmode=1",
        "XMS1 outp b1 vss vss sg13_lv_nmos w=6u l=0.13u",
        ".ends tank_tuning"])
    assert noise.varactor_controls(netlist) == [("gp1", "vctrl"), ("gn4", "vf")]


def test_varactor_controls_missing_or_split_fail():
    with pytest.raises(ValueError):
        noise.varactor_controls(".subckt tank_tuning a b\nXM1 a g b 0 nmos\n.ends\n")
    with pytest.raises(ValueError):
        noise.varactor_controls(".subckt tank_tuning a b\nXM1 a g b 0 nmos rfmode=1\n.ends\n")


# Edge noise stages

CHAIN = Path(__file__).parent / "cases" / "edge_chain.spice"


def chain_elements(text=None):
    return noise.flat_elements(text or CHAIN.read_text(), "chain", "xc", {"vss": "0"})


RAILS = {"vdd": True, "0": False}


def test_stages_of_a_nested_chain():
    print("channel stages of the edge chain")
    stages = noise.channel_stages(chain_elements(), RAILS, ["out"])
    found = {tuple(stage["outputs"]): (stage["kind"], stage["inputs"]) for stage in stages}
    assert found == {("out",): ("cmos", ["xc.clk", "xc.second"]), ("xc.clk",): ("cmos", ["in"]),
                     ("xc.mid",): ("cmos", ["in"]), ("xc.second",): ("cmos", ["xc.gate"]),
                     (): ("cmos", ["inb"])}


def test_walk_reaches_through_the_coupling_cap():
    print("every input followed from out")
    elements = chain_elements()
    stages = noise.channel_stages(elements, RAILS, ["out"])
    path = noise.timing_path(elements, stages, ["out"], RAILS, lambda stage, node: stage["inputs"])
    assert [node for node, _ in path] == ["out", "xc.clk", "xc.second", "xc.mid"]


def test_walk_follows_only_the_named_inputs():
    print("static arcs followed from out")
    elements = chain_elements()
    stages = noise.channel_stages(elements, RAILS, ["out"])

    def static(stage, node):
        return [name for name in stage["inputs"]
                if noise.logic_arc(stage, node, name, RAILS)[0] == "static"]

    path = noise.timing_path(elements, stages, ["out"], RAILS, static)
    assert [node for node, _ in path] == ["out", "xc.second", "xc.mid"]


def test_the_walk_stops_at_the_launching_node():
    print("stages toward out up to second")
    elements = chain_elements()
    stages = noise.channel_stages(elements, RAILS, ["out"])
    path = noise.timing_path(elements, stages, ["out"], RAILS, lambda stage, node: stage["inputs"],
                             ["xc.second"])
    assert [node for node, _ in path] == ["out", "xc.clk"]
    with pytest.raises(ValueError):
        noise.timing_path(elements, stages, ["out"], RAILS, lambda stage, node: stage["inputs"],
                          ["xc.nowhere"])


def test_broken_chains_fail():
    text = CHAIN.read_text()
    with pytest.raises(ValueError):
        noise.flat_elements(text, "missing", "xc")
    with pytest.raises(ValueError):
        chain_elements(text.replace("xfirst in mid vdd vss inverter", "xfirst in mid vdd inverter"))
    elements = chain_elements()
    stages = noise.channel_stages(elements, RAILS, ["out"])
    with pytest.raises(ValueError):
        noise.timing_path(elements, stages, ["outx"], RAILS, lambda stage, node: stage["inputs"])


# Stage kinds

KINDS = Path(__file__).parent / "cases" / "edge_stages.spice"


def kind_stages(text=None):
    elements = noise.flat_elements(text or KINDS.read_text(), "kinds", "xk", {"vss": "0"})
    return {tuple(stage["outputs"]): stage
            for stage in noise.channel_stages(elements, RAILS, ["out"])}


def test_nand_inverter_and_clocked_stages():
    print("NAND, inverter and TSPC stages")
    stages = kind_stages()
    nand, inverter = stages[("xk.n1",)], stages[("xk.n1b",)]
    first, second = stages[("xk.xtspc.y",)], stages[("out",)]
    assert [noise.cmos_kind(stage, stage["outputs"][0], RAILS)
            for stage in (nand, inverter, first, second)] == ["gate", "inverter", "clocked",
                                                              "clocked"]
    assert noise.logic_arc(nand, "xk.n1", "a", RAILS) == ("static", {"b": True})
    assert noise.logic_arc(nand, "xk.n1", "b", RAILS) == ("static", {"a": True})


def test_tspc_stages_time_their_clock_and_data_arcs():
    print("TSPC precharge and output stages")
    stages = kind_stages()
    first, second = stages[("xk.xtspc.y",)], stages[("out",)]
    assert noise.logic_arc(first, "xk.xtspc.y", "clk", RAILS) == ("static", {"xk.s1": True})
    assert noise.logic_arc(first, "xk.xtspc.y", "xk.s1", RAILS) == ("dynamic", {"clk": True})
    assert noise.logic_arc(second, "out", "xk.xtspc.y", RAILS) == ("static", {"clk": True})
    assert noise.logic_arc(second, "out", "clk", RAILS) == ("dynamic", {"xk.xtspc.y": True})


def test_cml_latch_and_mirror_pair():
    print("CML latch and pair with mirror load")
    stages = kind_stages()
    latch, sense = stages[("xk.ln", "xk.lp")], stages[("xk.s1",)]
    assert latch["kind"] == sense["kind"] == "pair"
    assert noise.pair_kind(latch) == "cml" and noise.pair_kind(sense) == "pair"
    assert latch["inputs"] == ["ckn", "ckp", "xk.n1", "xk.n1b"]
    assert noise.tails(latch, RAILS) == {"ckp": ["xk.n1", "xk.n1b"], "ckn": []}
    assert sense["inputs"] == ["xk.ln", "xk.lp"] and noise.tails(sense, RAILS) == {}


def test_unknown_structures_fail():
    print("pass gate between two driven nodes, a stage on its own gate, a pair as CMOS")
    text = KINDS.read_text().replace(
        "XCcouple out far", "XMbridge n1b vdd n1 vss sg13_lv_nmos w=1u l=0.13u\nXCcouple out far")
    bridged = kind_stages(text)[("xk.n1", "xk.n1b")]
    with pytest.raises(ValueError):
        noise.cmos_kind(bridged, "xk.n1", RAILS)
    looped = kind_stages(KINDS.read_text().replace("XMinvn n1b n1 vss", "XMinvn n1b n1b vss"))
    stage = looped[("xk.n1b",)]
    with pytest.raises(ValueError):
        noise.cmos_kind(stage, "xk.n1b", RAILS)
    with pytest.raises(ValueError):
        noise.logic_arc(stage, "xk.n1b", "xk.n1", RAILS)
    stages = kind_stages()
    with pytest.raises(ValueError):
        noise.cmos_kind(stages[("xk.ln", "xk.lp")], "xk.lp", RAILS)
    with pytest.raises(ValueError):
        noise.pair_kind(stages[("xk.n1",)])
    with pytest.raises(ValueError):
        noise.logic_arc(stages[("xk.n1",)], "xk.n1", "clk", RAILS)


# Switching inputs

def test_toggles_of_a_square_and_a_still_node():
    print("square wave of 5 periods, and 20 mV of ripple")
    time = np.linspace(0, 5e-9, 5000, endpoint=False)
    square = np.where((time * 1e9) % 1 < 0.5, 0.0, 1.2)
    assert noise.toggles(square, 0.1) == 9
    assert noise.toggles(0.6 + 0.01 * np.sin(2 * np.pi * 1e9 * time), 0.1) == 0
    with pytest.raises(ValueError):
        noise.toggles(np.array([0.0, np.nan, 1.0]), 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_complementary_pairs_in_either_order(order):
    print("two differential pairs, names in either order")
    time = np.linspace(0, 10e-9, 2001)
    fast, slow = np.sin(2 * np.pi * 1e9 * time), np.sign(np.sin(2 * np.pi * 0.3e9 * time + 0.1))
    waves = {"dp": fast, "dn": -fast, "sp": 0.9 * slow + 0.2, "sn": -0.9 * slow + 0.2}
    waves = dict(sorted(waves.items())[::order])
    assert sorted(noise.complementary_pairs(waves)) == [("dn", "dp"), ("sn", "sp")]


def test_inputs_that_do_not_pair_fail():
    time = np.linspace(0, 10e-9, 2001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(ValueError):
        noise.complementary_pairs({"a": wave, "b": -wave, "c": wave})
    with pytest.raises(ValueError):
        noise.complementary_pairs({"a": wave, "b": wave})
    with pytest.raises(ValueError):
        noise.complementary_pairs({"a": wave, "b": np.zeros_like(wave)})


# Edge slopes and trip points

def triangle(rise, fall, cycles=4, samples=400):
    """Triangle from 0 to 1 V with the given rise and fall times."""
    period = rise + fall
    time = np.linspace(0, cycles * period, cycles * samples + 1)
    phase = time % period
    v = np.where(phase < rise, phase / rise, 1 - (phase - rise) / fall)
    return time, v


def test_slopes_of_a_triangle():
    print("triangle 100 ps up, 300 ps down")
    time, v = triangle(100e-12, 300e-12)
    slopes = noise.crossing_slopes(time, v, 0.5)
    assert np.sum(slopes > 0) == 4 and np.sum(slopes < 0) == 4
    assert slopes[slopes > 0] == pytest.approx(1e10, rel=1e-6)
    assert slopes[slopes < 0] == pytest.approx(-1e10 / 3, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_slower_edge_in_either_direction(rise, fall):
    print(f"rise {rise * 1e12:.0f} ps, fall {fall * 1e12:.0f} ps")
    time, v = triangle(rise, fall)
    assert noise.slower_edge(noise.crossing_slopes(time, v, 0.5)) == pytest.approx(1e10 / 3, rel=1e-6)


def test_a_node_that_only_rises_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        noise.slower_edge(noise.crossing_slopes(time, time * 1e9, 0.5))
    with pytest.raises(ValueError):
        noise.crossing_slopes(time[::-1], time, 0.5)


def test_trip_point_of_a_linear_inverter():
    print("inverter with gain -4 about 0.55 V")
    vin = np.linspace(0, 1.2, 241)
    vout = np.clip(0.6 - 4 * (vin - 0.55), 0, 1.2)
    assert noise.trip_point(vin, vout, 0.6) == pytest.approx(0.55, abs=1e-9)


def test_trip_point_needs_exactly_one_crossing():
    vin = np.linspace(0, 1.2, 121)
    with pytest.raises(ValueError):
        noise.trip_point(vin, np.full_like(vin, 1.2), 0.6)
    with pytest.raises(ValueError):
        noise.trip_point(vin, 0.6 + 0.5 * np.sin(10 * vin), 0.6)
    with pytest.raises(ValueError):
        noise.trip_point(vin[::-1], 1.2 - vin, 0.6)


# Edge timing noise

def lorentzian(s0=1e-14, pole=1e9, points=4001):
    f = np.logspace(3, 11, points)
    return f, s0 / (1 + (f / pole) ** 2)


def test_edge_jitter_of_a_single_pole():
    print("1e-14 V^2/Hz to a 1 GHz pole over 10 V/ns")
    f, density = lorentzian()
    sigma, _ = noise.edge_timing(f, density, 1e10, 125e6, [1e4])
    area = 1e-14 * 1e9 * (np.arctan(100) - np.arctan(1e-6))
    assert sigma == pytest.approx(np.sqrt(area) / 1e10, rel=1e-4)
    assert noise.edge_timing(f, density, -2e10, 125e6, [1e4])[0] == pytest.approx(sigma / 2,
                                                                                    rel=1e-9)


def test_pair_output_with_its_pole_at_5_ghz():
    print("2e-16 V^2/Hz to a 5 GHz pole over 15 V/ns, band to 100 GHz")
    f, density = lorentzian(s0=2e-16, pole=5e9)
    f, density = f[f <= 1e11], density[f <= 1e11]
    with pytest.raises(ValueError):
        noise.edge_timing(f, density, 15e9, 125e6, [1e4])
    sigma, _ = noise.edge_timing(f, density, 15e9, 125e6, [1e4], rolloff=0.3)
    area = 2e-16 * 5e9 * (np.arctan(20) - np.arctan(2e-7))
    assert sigma == pytest.approx(np.sqrt(area) / 15e9, rel=1e-3)
    assert sigma == pytest.approx(66e-15, rel=0.05)


def test_edge_train_holds_the_whole_jitter_below_nyquist():
    print("folded noise, 125 MHz Nyquist")
    f, density = lorentzian()
    nyquist = 125e6
    at = np.logspace(3, np.log10(nyquist), 2001)
    sigma, train = noise.edge_timing(f, density, 1e10, nyquist, at)
    assert np.trapezoid(train, at) == pytest.approx(sigma ** 2, rel=2e-3)
    folded = 1e-14 * 1e9 * (np.arctan(100) - np.arctan(0.125)) / nyquist / 1e20
    assert train[0] == pytest.approx(1e-14 / 1e20 + folded, rel=1e-3)


def test_flicker_stays_at_low_offsets():
    print("flicker corner at 1 MHz")
    f, white = lorentzian()
    sigma, train = noise.edge_timing(f, white * (1 + 1e6 / f), 1e10, 125e6, [1e3, 1e4, 1e7])
    _, flat = noise.edge_timing(f, white, 1e10, 125e6, [1e3, 1e4, 1e7])
    assert (train[0] - flat[0]) / (train[1] - flat[1]) == pytest.approx(10, rel=1e-3)
    assert train[2] == pytest.approx(flat[2] + 1e-14 * 0.1 / 1e20, rel=1e-3)


@pytest.mark.parametrize("change", ["unsorted", "negative", "nan", "flat", "slope", "nyquist"])
def test_garbled_edge_noise_fails(change):
    f, density = lorentzian(points=101)
    slope, nyquist = 1e10, 125e6
    if change == "unsorted":
        f = f[::-1]
    elif change == "negative":
        density[5] = -1e-20
    elif change == "nan":
        density[5] = np.nan
    elif change == "flat":
        density = np.full_like(f, 1e-14)
    elif change == "slope":
        slope = 0.0
    else:
        nyquist = 2e11
    with pytest.raises(ValueError):
        noise.edge_timing(f, density, slope, nyquist, [1e4])


# Edges timed as they switch

def ramp_edges(rise_at, fall_at, edge=20e-12, stop=4e-9, step=1e-12, high=1.2):
    """A node that rises at rise_at and falls at fall_at, each with a linear edge of edge."""
    time = np.arange(0, stop, step)
    up = np.clip((time - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((time - fall_at) / edge + 0.5, 0, 1)
    return time, high * (up - down)


def test_crossings_give_time_and_slope_with_their_signs():
    print("rise centred at 1 ns, fall at 2.5 ns, 20 ps edges of 1.2 V")
    time, v = ramp_edges(1e-9, 2.5e-9)
    times, slopes = noise.crossings(time, v, 0.6)
    assert times == pytest.approx([1e-9, 2.5e-9], abs=1e-15)
    assert slopes == pytest.approx([6e10, -6e10], rel=1e-6)
    with pytest.raises(ValueError):
        noise.crossings(time[::-1], v, 0.6)


def chain(first, second):
    """Stage c has inputs a and b; a and b cross at first and second, c 30 ps after the later."""
    time, a = ramp_edges(first, 3.5e-9)
    _, b = ramp_edges(second, 3.6e-9)
    _, c = ramp_edges(max(first, second) + 30e-12, 3.7e-9)
    _, c = time, 1.2 - c
    _, d = ramp_edges(max(first, second) + 60e-12, 3.8e-9)
    return time, {"a": a, "b": b, "c": c, "d": d}


@pytest.mark.parametrize("first, second, launcher", [(1.0e-9, 1.2e-9, "b"),
                                                    (1.2e-9, 1.0e-9, "a")])
def test_the_arc_follows_the_input_that_switched_last(first, second, launcher):
    print(f"a at {first * 1e9:.1f} ns, b at {second * 1e9:.1f} ns: {launcher} launches c")
    time, waves = chain(first, second)
    inputs = {"c": ["a", "b"], "d": ["c"], "b": ["x"], "a": ["x"]}
    waves["x"] = np.zeros_like(time)
    arc = noise.edge_arc(time, waves, inputs, "d", True, 0.6, stops=("a", "b"))
    assert [row["node"] for row in arc] == ["d", "c"]
    assert [row["rising"] for row in arc] == [True, False]
    assert arc[0]["switching"] == "c" and arc[0]["switching_rising"] is False
    assert arc[1]["switching"] == launcher and arc[1]["switching_rising"] is True
    assert arc[0]["time"] - arc[1]["time"] == pytest.approx(30e-12, abs=1e-15)
    assert arc[1]["slope"] == pytest.approx(-6e10, rel=1e-6)


def test_the_arc_of_the_other_edge_takes_its_own_crossings():
    print("falling d: c rises at 3.7 ns after b's fall at 3.6 ns")
    time, waves = chain(1.0e-9, 1.2e-9)
    arc = noise.edge_arc(time, waves, {"c": ["a", "b"], "d": ["c"]}, "d", False, 0.6)
    assert [(row["node"], row["rising"]) for row in arc] == [("d", False), ("c", True)]
    assert arc[1]["switching"] == "b" and arc[1]["switching_rising"] is False
    assert arc[1]["time"] == pytest.approx(3.7e-9, abs=1e-15)


def test_an_arc_without_a_launching_input_fails():
    time, waves = chain(1.0e-9, 1.2e-9)
    inputs = {"c": ["a", "b"], "d": ["c"]}
    with pytest.raises(ValueError):
        noise.edge_arc(time, waves, inputs, "d", True, 0.6, reach=20e-12)
    waves["still"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        noise.edge_arc(time, waves, {"still": ["a"]}, "still", True, 0.6)
    with pytest.raises(ValueError):
        noise.edge_arc(time, waves, inputs, "a", True, 0.6)


def test_a_loop_of_stages_fails():
    print("d rises at 1.0 and 2.0 ns and falls at 1.9 ns, c rises at 1.97 ns, each the other's input")
    time, first = ramp_edges(1.0e-9, 1.9e-9)
    _, second = ramp_edges(2.0e-9, 3.8e-9)
    _, c = ramp_edges(1.97e-9, 3.9e-9)
    waves = {"d": first + second, "c": c}
    with pytest.raises(ValueError, match="comes back to d"):
        noise.edge_arc(time, waves, {"d": ["c"], "c": ["d"]}, "d", True, 0.6)


def test_white_current_noise_over_a_known_edge():
    print("white 1e-23 A^2/Hz, 100 uA over a 50 ps window")
    f = np.logspace(3, 11, 2001)
    density = np.full_like(f, 1e-23)
    sigma, _ = noise.switching_edge_timing(f, density, 100e-6, 50e-12, 125e6, [1e4])
    assert sigma == pytest.approx(np.sqrt(1e-23 * 50e-12 / (2 * 100e-6 ** 2)), rel=5e-3)
    assert sigma == pytest.approx(50.0e-15, rel=5e-3)
    # twice the current halves it, twice the window gives the square root of two
    assert noise.switching_edge_timing(f, density, 200e-6, 50e-12, 125e6, [1e4])[0] == \
        pytest.approx(sigma / 2, rel=1e-3)
    assert noise.switching_edge_timing(f, density, 100e-6, 100e-12, 125e6, [1e4])[0] == \
        pytest.approx(sigma * np.sqrt(2), rel=1e-2)


def test_switching_edge_train_holds_its_jitter_below_nyquist():
    print("white 1e-23 A^2/Hz with a 1 MHz flicker corner, 100 uA, 50 ps")
    f = np.logspace(3, 11, 2001)
    white = np.full_like(f, 1e-23)
    nyquist = 125e6
    at = np.logspace(3, np.log10(nyquist), 2001)
    sigma, train = noise.switching_edge_timing(f, white, 100e-6, 50e-12, nyquist, at)
    assert np.trapezoid(train, at) == pytest.approx(sigma ** 2, rel=5e-3)
    _, flicker = noise.switching_edge_timing(f, white * (1 + 1e6 / f), 100e-6, 50e-12, nyquist,
                                             [1e3, 1e4])
    _, flat = noise.switching_edge_timing(f, white, 100e-6, 50e-12, nyquist, [1e3, 1e4])
    assert (flicker[0] - flat[0]) / (flicker[1] - flat[1]) == pytest.approx(10, rel=1e-3)
    assert flicker[1] - flat[1] == pytest.approx(1e-23 * 100 * (50e-12 / 100e-6) ** 2, rel=1e-3)


@pytest.mark.parametrize("change", ["unsorted", "negative", "nan", "current", "window", "band"])
def test_garbled_switching_noise_fails(change):
    f = np.logspace(3, 11, 101)
    density = np.full_like(f, 1e-23)
    current, window = 100e-6, 50e-12
    if change == "unsorted":
        f = f[::-1]
    elif change == "negative":
        density[5] = -1e-25
    elif change == "nan":
        density[5] = np.nan
    elif change == "current":
        current = -100e-6
    elif change == "window":
        window = 0.0
    else:
        f = np.logspace(3, np.log10(3e9), 101)
    with pytest.raises(ValueError):
        noise.switching_edge_timing(f, density, current, window, 125e6, [1e4])


@pytest.mark.parametrize("window", [8e-12, 20e-12])
def test_a_short_edge_takes_its_tail_beyond_the_band(window):
    print(f"white 1e-23 A^2/Hz, 100 uA, {window * 1e12:.0f} ps window, band to 100 GHz")
    f = np.logspace(3, 11, 2001)
    density = np.full_like(f, 1e-23)
    sigma, _ = noise.switching_edge_timing(f, density, 100e-6, window, 125e6, [1e4])
    assert sigma == pytest.approx(np.sqrt(1e-23 * window / (2 * 100e-6 ** 2)), rel=5e-3)


# Stage plans of the model bench

def square(period, cycles=8, samples=4000, low=0.0, high=1.2, shift=0.0):
    time = np.linspace(0, cycles * 1e-9, samples, endpoint=False)
    return np.where(((time / period + shift) % 1) < 0.5, low, high)


@pytest.mark.parametrize("fast", ["a", "b"])
def test_nand_times_the_input_that_toggles_most(fast):
    print(f"NAND with {fast} toggling twice as often")
    stage = kind_stages()[("xk.n1",)]
    slow = "b" if fast == "a" else "a"
    waves = {fast: square(0.5e-9), slow: square(1e-9)}
    plan = bench.cmos_plan(stage, "xk.n1", waves, 1.2)
    assert plan["switching"] == [fast] and plan["levels"] == {slow: 1.2}
    assert plan["kind"] == "gate" and plan["skipped"] == [] and not plan["left_out"]


def test_tspc_output_stage_leaves_its_clock_edge_out():
    print("TSPC output stage, clock toggling twice as often as y")
    stage = kind_stages()[("out",)]
    waves = {"clk": square(0.5e-9), "xk.xtspc.y": square(1e-9)}
    plan = bench.cmos_plan(stage, "out", waves, 1.2)
    assert plan["switching"] == ["xk.xtspc.y"] and plan["levels"] == {"clk": 1.2}
    assert plan["kind"] == "clocked" and plan["skipped"] == ["clk"]
    with pytest.raises(ValueError):
        bench.cmos_plan(stage, "out", {"clk": np.zeros(100), "xk.xtspc.y": np.zeros(100)}, 1.2)


def kind_elements(text=None):
    elements = noise.flat_elements(text or KINDS.read_text(), "kinds", "xk", {"vss": "0"})
    return elements, noise.channel_stages(elements, RAILS, ["out"])


# Medians 0.3, 0.5 and 0.7 V, means 0.3, 0.78 and 0.42 V
FANOUT_WAVES = {"xk.n1b": np.full(100, 0.3), "xk.ln": np.array([0.5] * 60 + [1.2] * 40),
                "xk.lp": np.array([0.7] * 60 + [0.0] * 40)}


def test_a_swept_nand_holds_the_inverter_and_latch_it_drives():
    print("NAND at n1 swept, its inverter and latch held at the rails nearer their medians")
    elements, stages = kind_elements()
    plan = {"node": "xk.n1", "switching": ["a"], "levels": {"b": 1.2}}
    levels = bench.fanout_levels(elements, stages, plan, FANOUT_WAVES, 1.2)
    assert levels == {"xk.n1b": 0.0, "xk.ln": 0.0, "xk.lp": 1.2}
    plan["levels"]["xk.lp"] = 1.0
    assert bench.fanout_levels(elements, stages, plan, FANOUT_WAVES, 1.2) == {"xk.n1b": 0.0,
                                                                              "xk.ln": 0.0}
    plan = {"node": "out", "switching": ["xk.xtspc.y"], "levels": {"clk": 1.2}}
    assert bench.fanout_levels(elements, stages, plan, FANOUT_WAVES, 1.2) == {}


def test_a_node_joined_by_a_resistor_stays_free_in_the_sweep():
    print("resistor from n1 to n1b")
    text = KINDS.read_text().replace("XCcouple out far",
                                     "XRjoin n1 n1b vss rppd w=1u l=6u b=0\nXCcouple out far")
    elements, stages = kind_elements(text)
    plan = {"node": "xk.n1", "switching": ["a"], "levels": {"b": 1.2}}
    assert bench.fanout_levels(elements, stages, plan, FANOUT_WAVES, 1.2) == {"xk.ln": 0.0,
                                                                              "xk.lp": 1.2}


def test_the_sweep_deck_holds_the_fanout():
    print("sweep deck of the NAND with its fan-out held")
    plan = {"node": "xk.n1", "probe": "v(xk.n1)", "switching": ["a"], "levels": {"b": 1.2},
            "fanout": {"xk.ln": 1.2, "xk.n1b": 0.0}}
    deck = bench.stage_sweep_deck({"vdd": 1.2, "header": Path("h"), "netlist": Path("n")},
                                  "pfd", plan).splitlines()
    assert [line for line in deck if line.startswith("Vfanout")] == [
        "Vfanout0 xk.ln 0 dc 1.20000", "Vfanout1 xk.n1b 0 dc 0.00000"]
    del plan["fanout"]
    with pytest.raises(KeyError):
        bench.stage_sweep_deck({"vdd": 1.2, "header": Path("h"), "netlist": Path("n")}, "pfd", plan)


@pytest.mark.parametrize("change", ["missing", "nan", "undriven"])
def test_garbled_fanout_fails(change):
    elements, stages = kind_elements()
    plan = {"node": "xk.n1", "switching": ["a"], "levels": {"b": 1.2}}
    waves = dict(FANOUT_WAVES)
    if change == "missing":
        del waves["xk.ln"]
    elif change == "nan":
        waves["xk.n1b"] = np.full(100, np.nan)
    else:
        plan["node"] = "xk.nowhere"
    with pytest.raises(ValueError):
        bench.fanout_levels(elements, stages, plan, waves, 1.2)


@pytest.mark.parametrize("track", ["ckp", "ckn"])
def test_latch_holds_the_track_tail_high_and_the_data_at_balance(track):
    print(f"CML latch with its track device on {track}")
    text = KINDS.read_text()
    if track == "ckn":
        text = text.replace("XMtrack track ckp", "XMtrack track ckn").replace(
            "XMhold hold ckn", "XMhold hold ckp")
    stage = kind_stages(text)[("xk.ln", "xk.lp")]
    clock = square(0.2e-9, low=0.5, high=1.0)
    data = square(1e-9, low=0.8, high=1.2, shift=0.1)
    waves = {"ckp": clock, "ckn": 1.5 - clock, "xk.n1": data, "xk.n1b": 2.0 - data}
    plan = bench.pair_plan(stage, waves)
    hold = "ckn" if track == "ckp" else "ckp"
    assert plan["levels"] == {track: 1.0, hold: 0.5}
    assert plan["switching"] == ["xk.n1", "xk.n1b"] and plan["trip"] == pytest.approx(1.0)
    assert plan["kind"] == "cml" and plan["probe"] == "v(xk.ln,xk.lp)"
    with pytest.raises(ValueError):
        bench.pair_plan(stage, {**waves, "xk.n1b": data})


# resistor-loaded stages

ELEMENTS = [("sg13_lv_nmos", ("x.s1", "x.g1", "0", "0")), ("sg13_lv_pmos", ("x.s1", "x.g1", "vdd", "vdd")),
            ("rppd", ("x.s1", "x.g1", "0")), ("c", ("x.s0", "0")), ("rppd", ("vdd", "x.p", "0")),
            ("cap_cmim", ("x.s3", "x.g1")), ("c", ("x.s4", "0")), ("c", ("x.s4", "x.s5"))]


@pytest.mark.parametrize("plan, loaded", [
    ({"node": "x.s1"}, True),
    ({"node": "x.s0"}, False),
    ({"node": "x.g1"}, True),
    ({"node": "x.s3"}, True),
    ({"node": "x.s4"}, False),
    ({"node": "x.p,x.n", "outputs": ["x.p", "x.n"]}, True),
    ({"node": "x.q,x.r", "outputs": ["x.q", "x.r"]}, False),
])
def test_a_resistor_on_an_output_marks_the_stage(plan, loaded):
    assert bench.resistor_loaded(ELEMENTS, plan) is loaded
