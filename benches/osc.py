"""Oscillator tuning bench"""

import csv
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import rail, spice  # noqa: E402
from model.measure import (carry_step, crossings, device_stress,  # noqa: E402
                           frequency, gain_ratio, local_slopes, overlap_pct)

ROOT = spice.ROOT
# The segmented mode adds 0.60 V for the carry step, the lock presets and the mid-band gain
CENTRES = [0.35, 0.45, 0.55, 0.60, 0.65, 0.75, 0.85]
WINDOW = [0.35, 0.45, 0.55, 0.65, 0.75, 0.85]
DV = 0.010
BANDS = range(32)
SINGLE_BANDS = [0, 8, 16, 24, 31]
TANK_BANDS = [0, 16, 31]
MID_BAND = 16
TARGETS = {"6g25": 6.25e9, "6g00": 6.00e9}
BITS = 5

# Spans of each transient, in periods
# The bank pull-ups and the varactor gate bias settle in about 12 ns, far longer
# than a point. Both points of a slope start from the same state, so most of the
# offset cancels: against 60 ns runs at reltol 1e-5 the slopes come within 4 %,
# and the frequencies read up to 0.1 % low.
STEPS_A_PERIOD = 50
SETTLE_PERIODS = 2
MEASURE_PERIODS = 5

# Coil series resistance and differential inductance, for the start kick
# Next-stage inputs on the tank, a side: the divider bench measures 14.5 fF at the fundamental,
# and the buffer's pair, 16 um since the regulated rail, about 30 fF
NEXT_STAGE_LOADS = ["Cdivp outp 0 15f", "Cdivn outn 0 15f", "Cbufp outp 0 30f", "Cbufn outn 0 30f"]
COIL_R = 3.066
COIL_L = 0.8e-9


def band_estimate(band):
    """Rough frequency of a band at typ, to size the time step and spans."""
    return 6.65e9 / (1 + 0.0149 * band) ** 0.5


# Kit devices checked for stress, and how the cells' ports reach the bench's nets
DEVICE_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
CELLS = {"core": ("vco_core", "xvco.xcore"), "tank": ("tank_tuning", "xvco.xtank")}
BENCH_NETS = {"outp": "outp", "outn": "outn", "vctrl": "vctrl", "single_bias": "single",
              "vdd": "vosc", "vss": "0", **{f"band{bit}": f"band{bit}" for bit in range(5)}}


def devices(cells=CELLS, bench_nets=BENCH_NETS):
    """Terminal nets of every kit device of the cells, as bench vector names."""
    found = {}
    for cell, prefix in cells.values():
        text = (ROOT / "circuits" / f"{cell}.spice").read_text()
        header = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if header is None:
            raise spice.SimulationError(f"circuits/{cell}.spice has no subcircuit {cell}")
        ports = header.group(1).split()
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            model = next((word for word in words[1:] if word in DEVICE_MODELS), None)
            if model is None:
                raise spice.SimulationError(f"{cell}: unknown instance {words[0]}")
            nets = words[1:words.index(model)]
            found[f"{prefix}.{words[0].lower()}"] = [
                bench_nets[net] if net in ports else f"{prefix}.{net}".lower() for net in nets]
    if not found:
        raise spice.SimulationError("no devices found in " + ", ".join(cell for cell, _ in cells.values()))
    return found


def stress_nets(device_map):
    return sorted({net for nets in device_map.values() for net in nets} - {"0"})


def points_of(mode, centres=None):
    if centres is None:
        centres = CENTRES if mode == "seg" else WINDOW
    points = []
    for centre in centres:
        points += [round(centre - DV, 4), round(centre + DV, 4)]
    return centres, points


def kick(amplitude, f, common):
    """outp and outn just after a rising zero crossing, coil current at its peak.

    The operating point holds the two coil ends apart by the drop of that
    current, so the transient starts with the coil carrying it and every
    other node at its own bias.
    """
    current = amplitude / (2 * np.pi * f * COIL_L)
    half = current * COIL_R / 2
    return common + half, common - half


def tuning_deck(run, band, mode, state, stress=False, parts=False, centres=None):
    """One band and mode: a transient from the same start at each control voltage.

    state is the regulator's settled state (rail.settled), which every run starts from.
    centres replaces the mode's control voltages, each still measured at -DV and +DV.

    With stress, the first and last control voltages also write every device
    net. With parts, the core and coil come from circuits/ rather than the
    netlist that signoff wrote, for a configuration that lists only the tank.
    """
    vdd = run["vdd"]
    centres, points = points_of(mode, centres)
    period = 1 / band_estimate(band)
    step = period / STEPS_A_PERIOD
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    outp, outn = kick(state["rail"] - 0.05, 1 / period, 0.45 * state["rail"])
    lines = ["* Oscillator tuning",
             f".include {run['header']}",
             f".include {run['netlist']}"]
    if parts:
        lines += [f".include {ROOT / 'circuits' / 'vco_core.spice'}",
                  f".include {ROOT / 'circuits' / 'coil.spice'}",
                  f".include {rail.REGULATOR}"]
    lines += [f".include {ROOT / 'circuits' / 'vco.spice'}",
              "",
              f"Vdd vdd 0 {vdd}",
              f"Vctrl vctrl 0 {points[0]}"]
    for bit in range(BITS):
        level = vdd if band >> bit & 1 else 0
        lines += [f"Vband{bit} band{bit}_src 0 {level}", f"Rband{bit} band{bit}_src band{bit} 50"]
    lines += [f"Vsingle single_src 0 {vdd if mode == 'single' else 0}",
              "Rsingle single_src single 50",
              rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              "",
              *NEXT_STAGE_LOADS,
              "",
              "* Start near the steady state, the regulator at its settled state",
              f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}",
              *rail.preset(state),
              "* KLU gives Sparse 1.3's frequencies to 0.4 ppm for a third less CPU, so the oscillator",
              "* decks and the whole-PLL runs take it. .noise keeps Sparse 1.3, since KLU breaks it.",
              ".options method=trap klu"]
    nets = stress_nets(devices()) if stress else ["outp", "outn"]
    lines += [".save " + " ".join(f"v({net})" for net in nets), ".control"]
    # A first step of one thirtieth of the maximum, because a full-size first step from the
    # kicked operating point failed on the follower node (fast, 125 C, 1.14 V, band 31, 0.44 V)
    for index, vctrl in enumerate(points):
        lines += [f"alter Vctrl dc={vctrl:.4f}",
                  f"tran {step / 30:.4g} {stop:.4g} 0 {step:.4g}",
                  "let vd = v(outp) - v(outn)",
                  f"wrdata point{index}.txt vd"]
        if stress and index in (0, len(points) - 1):
            lines.append(f"wrdata stress{index}.txt " + " ".join(f"v({net})" for net in nets))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", centres, points, period


def refined_crossings(time, value):
    """Rising zero crossings, each refined on a cubic through four samples.

    Straight-line interpolation at 50 steps a period leaves about 10 fs of
    scatter on each crossing of the clipped tank waveform, several times
    the period change of a 20 mV step; the cubic removes most of it.
    """
    rough = crossings(time, value, 0.0, "rise")
    index = np.searchsorted(time, rough) - 1
    keep = (index >= 1) & (index + 2 < time.size)
    refined = []
    for k, guess in zip(index[keep], rough[keep]):
        local = time[k - 1:k + 3] - time[k]
        poly = np.polyfit(local, value[k - 1:k + 3], 3)
        slope = np.polyder(poly)
        root = guess - time[k]
        for _ in range(8):
            root -= np.polyval(poly, root) / np.polyval(slope, root)
        if not time[k - 1] <= time[k] + root <= time[k + 2]:
            raise ValueError(f"crossing refinement left its samples near {guess:g} s")
        refined.append(time[k] + root)
    return np.array(refined)


def frequency_after(time, vd, start):
    """Frequency over the whole periods after start, by refined crossings, checked against
    the plain crossings."""
    coarse = frequency(time, vd, skip=start, min_periods=3)
    edges = refined_crossings(time, vd)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise ValueError(f"{edges.size} edges after {start:g} s")
    fine = (edges.size - 1) / (edges[-1] - edges[0])
    if abs(fine / coarse - 1) > 1e-3:
        raise ValueError(f"refined and plain frequency differ by {fine / coarse - 1:.2e}")
    return fine


def point_frequency(path, period):
    data = spice.read_wrdata(path, ["vd"])
    try:
        return frequency_after(data["time"], data["vd"], SETTLE_PERIODS * period)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def capacitance_deck(run, state):
    """Small-signal capacitance on vctrl, middle band, 0.60 V."""
    vdd = run["vdd"]
    lines = ["* Control line capacitance",
             f".include {run['header']}",
             f".include {run['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}",
             f"Vdd vdd 0 {vdd}",
             "Vctrl vctrl 0 dc 0.6 ac 1"]
    for bit in range(BITS):
        lines.append(f"Vband{bit} band{bit} 0 {vdd if MID_BAND >> bit & 1 else 0}")
    lines += ["Vsingle single 0 0",
              rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              *NEXT_STAGE_LOADS,
              *rail.nodeset(state),
              ".control", "ac lin 1 1e6 1e6",
              "let cv = -imag(i(Vctrl)) / (2 * pi * 1e6)",
              "print cv", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset(curve, target, volts=CENTRES):
    """Control voltage that gives the target on one band's curve, by interpolation.

    The curve may rise or fall with vctrl, but must do so over the whole band.
    """
    curve = np.asarray(curve, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if curve.shape != volts.shape or curve.size < 2 or not np.all(np.isfinite(curve)):
        raise spice.SimulationError("band curve and control voltages do not match")
    steps = np.diff(curve)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise spice.SimulationError("band curve is not monotonic in vctrl")
    if steps[0] < 0:
        curve, volts = curve[::-1], volts[::-1]
    if not curve[0] <= target <= curve[-1]:
        raise spice.SimulationError(
            f"{target / 1e9:.3f} GHz lies outside {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, curve, volts))


def stress_of(folder, points, device_map):
    """Largest device voltage over the stress files of one deck."""
    nets = stress_nets(device_map)
    worst = (0.0, "", ("", ""))
    for index in (0, len(points) - 1):
        data = spice.read_wrdata(folder / f"stress{index}.txt", nets)
        waveforms = {net: data[net] for net in nets}
        found = device_stress(waveforms, device_map)
        if found[0] > worst[0]:
            worst = found
    return worst


def bands_in_use():
    """Bands of this run: all 32, or a list in OSC_BANDS for a short run outside sign-off."""
    text = os.environ.get("OSC_BANDS", "").strip()
    if not text:
        return list(BANDS)
    try:
        chosen = sorted({int(word) for word in text.replace(",", " ").split()})
    except ValueError:
        raise spice.SimulationError(f"OSC_BANDS must list band codes, not {text!r}")
    if not chosen or chosen[0] < 0 or chosen[-1] > 31:
        raise spice.SimulationError(f"OSC_BANDS lists a code outside 0 to 31: {text!r}")
    return chosen


def main(tank=False):
    run = spice.corner()
    folder = run["dir"] / ("tank" if tank else "osc")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    bands = TANK_BANDS if tank else bands_in_use()
    complete = bands == list(BANDS)
    device_map = None if tank else devices()

    # Settle the regulator with the running oscillator as its load
    state = rail.settled(run, folder / "rail", parts=tank)

    # Run every band and mode, and the vctrl capacitance
    plan = [("seg", band) for band in bands]
    if not tank:
        plan += [("single", band) for band in SINGLE_BANDS]
    jobs, decks = {}, []
    for mode, band in plan:
        text, centres, points, period = tuning_deck(run, band, mode, state, stress=not tank,
                                                    parts=tank)
        place = folder / f"{mode}{band:02d}"
        jobs[mode, band] = dict(centres=centres, points=points, period=period, folder=place)
        decks.append((text, place, "tune"))
    if not tank:
        decks.append((capacitance_deck(run, state), folder / "cap", "cap"))
    spice.progress(f"{folder.name}: {len(decks)} decks at {run['name']}, {run['temp']:g} C, "
                   f"{sum(len(job['points']) for job in jobs.values())} oscillator points")
    spice.run_many(decks)

    # Read the tuning curves and local slopes
    spice.progress(f"{folder.name}: reading the points")
    f_centre, slopes = {}, {}
    for (mode, band), job in jobs.items():
        f = np.array([point_frequency(job["folder"] / f"point{index}.txt", job["period"])
                      for index in range(len(job["points"]))])
        f_minus, f_plus = f[0::2], f[1::2]
        f_centre[mode, band] = (f_minus + f_plus) / 2
        slopes[mode, band] = local_slopes(f_minus, f_plus, DV)
    worst = {band: gain_ratio(slopes["seg", band]) for band in bands}
    spice.progress(f"{folder.name}: worst gain ratio {max(worst.values()):.3f} in band "
                   f"{max(worst, key=worst.get)}")

    if tank:
        spice.figure("kvco_ratio", max(worst.values()))
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.progress(f"tank: {used.ru_utime - start.ru_utime:.0f} s CPU in ngspice")
        return

    # Find the largest device voltage
    stress = max((stress_of(job["folder"], job["points"], device_map) + (mode, band)
                  for (mode, band), job in jobs.items()), key=lambda found: found[0])
    spice.progress(f"osc: largest device voltage {stress[0]:.3f} V on {stress[1]} "
                   f"between {stress[2][0]} and {stress[2][1]} ({stress[3]}, band {stress[4]})")

    # Write the curves
    with open(run["dir"] / "curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "mode", "vctrl", "f_ghz", "slope_mhz_v"])
        for (mode, band), job in jobs.items():
            for index, vctrl in enumerate(job["centres"]):
                writer.writerow([band, "segmented" if mode == "seg" else "single",
                                 f"{vctrl:.2f}", f"{f_centre[mode, band][index] / 1e9:.6f}",
                                 f"{slopes[mode, band][index] / 1e6:.3f}"])

    # Print the figures, all from the segmented mode but the single-bias ratio
    window = [CENTRES.index(v) for v in WINDOW]
    middle = CENTRES.index(0.60)
    ends = np.array([[f_centre["seg", band][window[0]], f_centre["seg", band][window[-1]]]
                     for band in bands])
    every = np.array([f_centre["seg", band] for band in bands])
    spice.figure("f_min_ghz", every.min() / 1e9)
    spice.figure("f_max_ghz", every.max() / 1e9)
    spice.figure("kvco_ratio", max(worst.values()))
    spice.figure("kvco_ratio_single", max(gain_ratio(slopes["single", band]) for band in SINGLE_BANDS))
    spice.figure("stress_v", stress[0], "{:.4f}")
    capacitance = [float(line.split("=")[1]) for line in
                   (folder / "cap" / "cap.log").read_text().splitlines()
                   if line.strip().startswith("cv =")]
    if len(capacitance) != 1:
        raise spice.SimulationError("no vctrl capacitance in the .ac log")
    spice.figure("cvctrl_ff", capacitance[0] * 1e15)
    if MID_BAND in bands:
        spice.figure("kvco_mid_mhz_v", slopes["seg", MID_BAND][middle] / 1e6)
    if not complete:
        spice.progress(f"osc: bands {bands} only, so overlap, carry step and the lock "
                       f"presets are not printed")
    else:
        spice.figure("overlap_min_pct", overlap_pct(ends[:, 0], ends[:, 1]))
        spice.figure("carry_step_lsb", carry_step(every[:, middle]))
        for label, target in TARGETS.items():
            band = int(np.argmin(np.abs(every[:, middle] - target)))
            vctrl = preset(f_centre["seg", band], target)
            spice.figure(f"band_{label}", band, "{:d}")
            spice.figure(f"vctrl_{label}", vctrl, "{:.4f}")
            spice.figure(f"kvco_{label}_mhz_v",
                         float(np.interp(vctrl, CENTRES, slopes["seg", band])) / 1e6)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.progress(f"osc: {used.ru_utime - start.ru_utime:.0f} s CPU in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"osc failed: {error}")
        sys.exit(1)
