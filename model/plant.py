"""Oscillator curves, lock points and the controller's plant file"""

import json

import numpy as np

PLANT_KEYS = ("corner", "f_ref_hz", "vdd", "vctrl_v", "bands", "f_hz", "pump_gain_share",
              "r_ohm", "c1_f", "c2_f", "force_tau_s")


def lock_band(f_mid, bands, target):
    """Band whose middle-voltage frequency lies nearest the target, as the search keeps it."""
    f_mid = np.asarray(f_mid, dtype=float)
    if f_mid.ndim != 1 or f_mid.size != len(bands) or f_mid.size == 0:
        raise ValueError("one middle frequency a band is needed")
    if not np.all(np.isfinite(f_mid)):
        raise ValueError("a band frequency is not finite")
    return int(bands[int(np.argmin(np.abs(f_mid - target)))])


def lock_voltage(volts, freqs, target):
    """Control voltage that reaches the target on one band, for either gain sign."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.shape != freqs.shape or volts.size < 2:
        raise ValueError("a curve needs two points or more")
    steps = np.diff(freqs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("band curve is not monotonic in vctrl")
    if not min(freqs[0], freqs[-1]) <= target <= max(freqs[0], freqs[-1]):
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside the band, "
                         f"{freqs.min() / 1e9:.4f} to {freqs.max() / 1e9:.4f} GHz")
    if steps[0] < 0:
        return float(np.interp(target, freqs[::-1], volts[::-1]))
    return float(np.interp(target, freqs, volts))


def nearest_band_estimate(bands, f_mid, target):
    """Band whose frequency is expected nearest the target, from a few measured bands.

    The tank follows f = a / sqrt(1 + b band), which is fitted through the
    measured bands and solved for the target.
    """
    bands = np.asarray(bands, dtype=float)
    f_mid = np.asarray(f_mid, dtype=float)
    if bands.size < 2 or f_mid.shape != bands.shape:
        raise ValueError("need two measured bands or more")
    slope, intercept = np.polyfit(bands, f_mid ** -2.0, 1)
    if slope == 0:
        raise ValueError("band frequencies do not move with the band")
    band = (target ** -2.0 - intercept) / slope
    return int(np.clip(np.round(band), 0, 31))


def neighbour_toward(curves, band, target, middle=0.60, share=0.3):
    """Neighbouring band on the target's side when the target lies over share of a step away.

    curves maps bands to {"volts", "f"}; the step is taken from the band's
    own curve span, which covers about 1.8 steps.
    """
    curve = curves[band]
    f_mid = float(np.interp(middle, curve["volts"], curve["f"]))
    step = abs(curve["f"][-1] - curve["f"][0]) / 1.8
    if abs(target - f_mid) <= share * step:
        return None
    others = [b for b in curves if b != band]
    rising = True
    if others:
        other = min(others, key=lambda b: abs(b - band))
        f_other = float(np.interp(middle, curves[other]["volts"], curves[other]["f"]))
        rising = (f_other - f_mid) * (other - band) > 0
    toward = 1 if (target > f_mid) == rising else -1
    neighbour = band + toward
    return neighbour if 0 <= neighbour <= 31 else None


def write_plant(path, plant):
    """Write the plant file after checking its keys and shapes."""
    check_plant(plant)
    with open(path, "w") as handle:
        json.dump(plant, handle, indent=1)


def check_plant(plant):
    missing = [key for key in PLANT_KEYS if key not in plant]
    if missing:
        raise ValueError("plant lacks " + ", ".join(missing))
    volts = plant["vctrl_v"]
    if len(plant["f_hz"]) != len(plant["bands"]):
        raise ValueError("plant has not one curve a band")
    for band, curve in zip(plant["bands"], plant["f_hz"]):
        if len(curve) != len(volts):
            raise ValueError(f"band {band} has {len(curve)} points for {len(volts)} voltages")
        if not all(np.isfinite(curve)):
            raise ValueError(f"band {band} holds a non-finite frequency")
    if list(plant["bands"]) != sorted(set(plant["bands"])):
        raise ValueError("plant bands are not unique and rising")
