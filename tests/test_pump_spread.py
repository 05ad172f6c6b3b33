import pytest

from benches import pump_spread


def write_log(folder, seed, zeros, extra=""):
    run = folder / f"typ_sample_{seed}"
    run.mkdir(parents=True)
    lines = [f"code {code:2d}, vctrl {vctrl:.2f} V: zero at {zero:7.2f} ps with the offset held, "
             f"slope  250.0 uA" for (code, vctrl), zero in zeros.items()]
    (run / "command.log").write_text("pump: typ\n" + "\n".join(lines) + "\n" + extra)


def test_spread_of_known_samples(tmp_path):
    print("pump_spread: two points over three samples")
    for seed, (first, second) in enumerate([(-10.0, 5.0), (-20.0, 5.0), (-30.0, 35.0)], 1):
        write_log(tmp_path, seed, {(0, 0.35): first, (31, 0.85): second})
    spreads = pump_spread.spread(pump_spread.read_samples(tmp_path))
    assert spreads[0, 0.35] == pytest.approx((-20.0, 10.0))
    assert spreads[31, 0.85] == pytest.approx((15.0, 17.3205), rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_picks_the_largest_sigma_in_both_orders(order):
    spreads = dict(list({(0, 0.35): (-20.0, 10.0), (31, 0.85): (15.0, 17.3)}.items())[::order])
    assert pump_spread.widest(spreads) == ((31, 0.85), 17.3)


def test_samples_are_read_in_seed_order(tmp_path):
    for seed in (10, 2, 1):
        write_log(tmp_path, seed, {(16, 0.6): float(seed)})
    samples = pump_spread.read_samples(tmp_path)
    assert [zeros[16, 0.6] for zeros in samples] == [1.0, 2.0, 10.0]


@pytest.mark.parametrize("fault", ["no logs", "no zero", "twice", "point missing", "one sample"])
def test_missing_or_garbled_samples_fail(tmp_path, fault):
    if fault == "no zero":
        write_log(tmp_path, 1, {})
    elif fault == "twice":
        write_log(tmp_path, 1, {(0, 0.35): 1.0},
                  extra="code  0, vctrl 0.35 V: zero at    2.00 ps with the offset held\n")
    elif fault == "point missing":
        write_log(tmp_path, 1, {(0, 0.35): 1.0, (0, 0.85): 2.0})
        write_log(tmp_path, 2, {(0, 0.35): 1.0})
    elif fault == "one sample":
        write_log(tmp_path, 1, {(0, 0.35): 1.0})
    with pytest.raises(ValueError):
        pump_spread.spread(pump_spread.read_samples(tmp_path))
