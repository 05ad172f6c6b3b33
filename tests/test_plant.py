"""Known-answer tests of the controller's plant and lock time"""

import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import plant  # noqa: E402

CASES = ROOT / "tests" / "cases"


def flat_params(f_low=6.0e9, f_high=5.0e9, slope=0.0, rail_settle=1e-6):
    """Two listed bands, frequency linear in vctrl by slope (Hz/V) about 0.6 V."""
    vctrl = [0.0, 0.6, 1.2]
    rows = [[f + slope * (v - 0.6) for v in vctrl] for f in (f_low, f_high)]
    return {"corner": "typ", "f_ref_hz": 250e6, "vdd": 1.2, "vctrl_v": vctrl, "bands": [0, 31],
            "f_hz": rows, "pump_gain_share": 0.95, "r_ohm": 11e3, "c1_f": 20e-12,
            "c2_f": 1.25e-12, "force_tau_s": 2e-7, "rail_settle_s": rail_settle}


def outputs(**changes):
    out = {"bias_en": 1, "reg_en": 1, "reg_bypass": 0, "pfd_hold": 1, "force_low": 0,
           "force_mid": 1, "force_high": 0, "band": 0, "pump_code": 16, "ratio_p": 0,
           "count_select": 0, "count_gate": 0, "count_clear": 0}
    out.update(changes)
    return out


def run(model, out, cycles):
    inputs = None
    for _ in range(cycles):
        inputs = model.step(out)
    return inputs


# interpolation

def test_piecewise_linear_between_points():
    points, values = [0.0, 0.5, 1.0], [10.0, 20.0, 40.0]
    assert plant.interpolate(0.25, points, values) == pytest.approx(15.0)
    assert plant.interpolate(0.75, points, values) == pytest.approx(30.0)


def test_held_at_the_ends():
    points, values = [0.0, 0.5, 1.0], [10.0, 20.0, 40.0]
    assert plant.interpolate(-1.0, points, values) == 10.0
    assert plant.interpolate(2.0, points, values) == 40.0


def test_band_interpolates_inverse_square():
    tuning = plant.Tuning(flat_params())
    assert tuning.frequency(0, 0.6) == pytest.approx(6.0e9)
    assert tuning.frequency(31, 0.6) == pytest.approx(5.0e9)
    middle = 1 / math.sqrt((1 / 6.0e9 ** 2 + 1 / 5.0e9 ** 2) / 2)
    assert tuning.frequency(15.5, 0.6) == pytest.approx(middle, rel=1e-12)
    assert tuning.frequency(15.5, 0.6) != pytest.approx(5.5e9, rel=1e-3)


def test_vctrl_slope_and_gain_sign():
    rising = plant.Tuning(flat_params(slope=150e6))
    falling = plant.Tuning(flat_params(slope=-150e6))
    assert rising.frequency(0, 0.8) - rising.frequency(0, 0.6) == pytest.approx(30e6, rel=1e-9)
    assert rising.rising and not falling.rising


def test_corner_cases_cover_the_targets():
    for name in ["typ", "slow", "fast", "falling"]:
        tuning = plant.Tuning(plant.load(CASES / f"plant_{name}.json"))
        for target in (6.0e9, 6.25e9):
            assert tuning.frequency(31, 0.6) < target < tuning.frequency(0, 0.6)
    no_band = plant.Tuning(plant.load(CASES / "plant_no_band.json"))
    assert no_band.frequency(0, 1.2) < 6.0e9


def test_rail_cases():
    for name in ["typ", "slow", "fast", "falling", "no_band"]:
        params = plant.load(CASES / f"plant_{name}.json")
        assert plant.Plant(params).rail_settle == plant.RAIL_SETTLE
    no_rail = plant.load(CASES / "plant_no_rail.json")
    assert no_rail["rail_settle_s"] is None
    typical = plant.load(CASES / "plant_typ.json")
    assert {key: value for key, value in no_rail.items() if key != "rail_settle_s"} == typical


# plant file

def test_missing_field_fails():
    params = flat_params()
    del params["c2_f"]
    with pytest.raises(ValueError, match="c2_f"):
        plant.check(params)


@pytest.mark.parametrize("field, value", [
    ("f_hz", [[6e9, 6e9, 6e9]]),
    ("f_hz", [[6e9, 6e9], [5e9, 5e9]]),
    ("f_hz", [[6e9, -1, 6e9], [5e9, 5e9, 5e9]]),
    ("vctrl_v", [0.0, 1.2, 0.6]),
    ("bands", [0, 40]),
    ("bands", [0.5, 31]),
    ("r_ohm", "11k"),
    ("force_tau_s", 0),
    ("rail_settle_s", 0),
    ("rail_settle_s", -8e-6),
    ("rail_settle_s", "8us"),
    ("rail_settle_s", True),
    ("rail_settle_s", float("inf")),
])
def test_garbled_table_fails(field, value):
    params = copy.deepcopy(flat_params())
    params[field] = value
    with pytest.raises(ValueError):
        plant.check(params)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"corner": "typ", ')
    with pytest.raises(ValueError):
        plant.load(path)
    with pytest.raises(ValueError):
        plant.load(tmp_path / "absent.json")


# counter

def test_tap_count_over_a_window():
    model = plant.Plant(flat_params())
    run(model, outputs(), 200)
    run(model, outputs(count_clear=1), 1)
    run(model, outputs(count_gate=1), 128)
    inputs = run(model, outputs(), plant.COUNT_LAG + 2)
    assert inputs["count"] in (1535, 1536)
    assert model.gate_widths == [128]


def test_divider_count_at_ratio_24():
    model = plant.Plant(flat_params())
    run(model, outputs(ratio_p=8), 200)
    run(model, outputs(ratio_p=8, count_select=1, count_clear=1), 1)
    run(model, outputs(ratio_p=8, count_select=1, count_gate=1), 2048)
    inputs = run(model, outputs(ratio_p=8, count_select=1), plant.COUNT_LAG + 2)
    assert inputs["count"] in (4095, 4096)


def test_tap_counted_off_ratio_16_is_flagged():
    model = plant.Plant(flat_params())
    run(model, outputs(ratio_p=8, count_gate=1), 4)
    assert any("divider not at 16" in text for text in model.violations)


# rail

def tap_count(model, out):
    """Count the tap over one search window under out."""
    run(model, dict(out, count_clear=1), 1)
    run(model, dict(out, count_gate=1), 128)
    return run(model, out, plant.COUNT_LAG + 2)["count"]


def test_rail_settles_after_reg_en():
    model = plant.Plant(flat_params(rail_settle=8e-6))
    run(model, outputs(reg_en=0), 250)
    assert tap_count(model, outputs(reg_en=0)) == 0
    run(model, outputs(), 850)
    assert tap_count(model, outputs()) == 0
    run(model, outputs(), 150)
    assert tap_count(model, outputs()) in (1535, 1536)


def test_rail_settle_defaults_to_5_us():
    params = flat_params()
    del params["rail_settle_s"]
    model = plant.Plant(params)
    assert model.rail_settle == pytest.approx(5e-6)
    run(model, outputs(), 615)
    assert not model.rail_up(model.time)
    run(model, outputs(), 20)
    assert model.rail_up(model.time)


def test_rail_that_never_comes_up():
    model = plant.Plant(flat_params(rail_settle=None))
    run(model, outputs(), 5000)
    assert tap_count(model, outputs()) == 0
    assert model.fvco == 0.0


def test_reg_en_low_stops_the_oscillator():
    model = plant.Plant(flat_params())
    run(model, outputs(), 200)
    assert model.fvco > 0
    run(model, outputs(reg_en=0), 1)
    assert model.fvco == 0.0
    run(model, outputs(), 120)
    assert model.fvco == 0.0
    run(model, outputs(), 10)
    assert model.fvco > 0


def test_reg_en_before_bias_is_flagged():
    model = plant.Plant(flat_params())
    run(model, outputs(bias_en=0), 1)
    assert any("reg_en set without bias_en" in text for text in model.violations)


def test_bypass_change_in_lock_is_flagged():
    model = plant.Plant(flat_params())
    run(model, outputs(pfd_hold=0, force_mid=0), 10)
    run(model, outputs(pfd_hold=0, force_mid=0, reg_bypass=1), 1)
    assert any("loop closed" in text for text in model.violations)


def test_count_soon_after_a_bypass_change_is_flagged():
    model = plant.Plant(flat_params(rail_settle=2e-6))
    run(model, outputs(), 300)
    run(model, outputs(reg_bypass=1), 200)
    assert not model.violations
    tap_count(model, outputs(reg_bypass=1))
    assert any("reg_bypass change" in text for text in model.violations)
    model = plant.Plant(flat_params(rail_settle=2e-6))
    run(model, outputs(), 300)
    run(model, outputs(reg_bypass=1), 260)
    tap_count(model, outputs(reg_bypass=1))
    assert not model.violations


# closed loop

@pytest.mark.parametrize("slope", [150e6, -150e6])
def test_released_loop_settles_for_either_gain_sign(slope):
    params = flat_params(f_low=6.02e9, f_high=6.02e9, slope=slope)
    model = plant.Plant(params)
    run(model, outputs(ratio_p=8), 300)
    run(model, outputs(ratio_p=8, pfd_hold=0, force_mid=0), 500)
    assert model.fvco == pytest.approx(6.0e9, rel=1e-6)
    assert abs(model.vctrl - 0.6) == pytest.approx(20e6 / 150e6, rel=0.01)


# lock time

def test_settle_time_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [1.1, 1.01, 1.002, 1.00005, 0.99995, 1.0]
    assert plant.settle_time(times, values, 1.0, 100e-6) == 3.0
    assert plant.settle_time(times, values, 1.0, 0.005) == 2.0


def test_settle_time_restarts_after_an_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    early = [1.0, 1.001, 1.0, 1.0, 1.0]
    late = [1.0, 1.0, 1.0, 1.001, 1.0]
    assert plant.settle_time(times, early, 1.0, 100e-6) == 2.0
    assert plant.settle_time(times, late, 1.0, 100e-6) == 4.0


def test_settle_time_tolerance_is_relative():
    times = [0.0, 1.0]
    assert plant.settle_time(times, [6.0e9, 6.0e9 * (1 + 150e-6)], 6.0e9, 100e-6) is None
    assert plant.settle_time(times, [6.0e9 * (1 + 150e-6), 6.0e9 * (1 + 50e-6)], 6.0e9, 100e-6) == 1.0


@pytest.mark.parametrize("times, values", [([], []), ([0.0, 1.0], [1.0]), ([0.0], [float("nan")])])
def test_settle_time_rejects_bad_input(times, values):
    with pytest.raises(ValueError):
        plant.settle_time(times, values, 1.0, 100e-6)


def test_case_files_are_plain_json():
    for path in sorted(CASES.glob("plant_*.json")):
        assert plant.check(json.loads(path.read_text()))
