"""Closed loop in two runs"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import netcheck, osc, spice  # noqa: E402
from model import measure  # noqa: E402

N = 25
F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 50e-12
LAST_CYCLES = 50

# settling run, behavioural oscillator and divider
PHASE_STEP = 200e-12
SETTLE = 1.0e-6
FB_EDGE_SHARPNESS = 25

# transistor run, started in lock
LOCK_OFFSET = 50e-12
TRANSISTOR_CYCLES = 10
HELD_AT_LEAST = 6e-9

# design point of the trim: crossover 2.8 MHz with R = 11 kohm
CROSSOVER = 2.8e6
FILTER_R = 11e3
PUMP_LSB = 12.5e-6

PARENTS = ["vco", "divider", "pll"]


def band_curve(corner, band, folder):
    """Frequencies of one band at the osc bench's control voltages."""
    text, centres, points, period = osc.tuning_deck(corner, band, "seg")
    spice.run(text, folder, "tune")
    f = np.array([osc.point_frequency(Path(folder) / f"point{index}.txt", period)
                  for index in range(len(points))])
    f_minus, f_plus = f[0::2], f[1::2]
    return np.array(centres), (f_minus + f_plus) / 2, measure.local_slopes(f_minus, f_plus, osc.DV)


def lock_point(corner, target, folder):
    """Band whose 0.60 V point lies nearest the target, and the vctrl that reaches it.

    The search starts from the typical band and steps by the band's measured
    spacing, so it needs two or three band runs at a corner.
    """
    middle = osc.CENTRES.index(0.60)
    band = int(np.argmin([abs(osc.band_estimate(b) - target) for b in osc.BANDS]))
    seen = {}
    for _ in range(6):
        seen[band] = band_curve(corner, band, Path(folder) / f"band{band:02d}")
        volts, freqs, slopes = seen[band]
        step = freqs[middle] * (1 - (1 + 0.0121) ** -0.5)
        move = int(np.clip(np.round((freqs[middle] - target) / step), -8, 8))
        if move == 0 or band + move in seen or not 0 <= band + move <= 31:
            break
        band += move
    band = min(seen, key=lambda b: abs(seen[b][1][middle] - target))
    volts, freqs, slopes = seen[band]
    vctrl = osc.preset(freqs, target)
    kvco = float(np.interp(vctrl, volts, slopes))

    spice.run(osc.capacitance_deck(corner), Path(folder) / "cap", "cap")
    log = (Path(folder) / "cap" / "cap.log").read_text()
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().startswith("cv =")]
    if len(values) != 1:
        raise spice.SimulationError("no vctrl capacitance in the .ac log")
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "volts": volts, "freqs": freqs,
            "cvctrl": values[0]}


def pump_code(kvco):
    """Code that puts the crossover at its design point, wc = Icp R Kvco / N."""
    current = 2 * np.pi * CROSSOVER * N / (FILTER_R * kvco)
    code = int(round(current / PUMP_LSB)) - 8
    if not 0 <= code <= 31:
        raise spice.SimulationError(f"gain {kvco / 1e6:.1f} MHz/V needs pump code {code}")
    return code


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def controls(corner, band, code):
    """Static control sources, each through 50 ohm."""
    vdd = corner["vdd"]
    levels = {"en": 1, "force_low": 0, "force_mid": 0, "force_high": 0, "single_bias": 0}
    levels.update({f"code{4 - i}": b for i, b in enumerate(bits(code, 5))})
    levels.update({f"band{4 - i}": b for i, b in enumerate(bits(band, 5))})
    levels.update({f"p{3 - i}": b for i, b in enumerate(bits(N - 16, 4))})
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}src 0 {vdd * level}")
        lines.append(f"R{name} {name}src {name} 50")
    return lines


def stimulus(corner, ref_delay, release):
    """Supply, reference and hold."""
    vdd = corner["vdd"]
    lines = [f"Vdd vdd 0 {vdd}", "",
             "* reference, 50 ps edges through 50 ohm",
             f"Vref refsrc 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p "
             f"{T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
             "Rref refsrc ref 50", "",
             "* hold, released between reference edges"]
    if release is None:
        lines.append(f"Vhold holdsrc 0 {vdd}")
    else:
        lines.append(f"Vhold holdsrc 0 pwl(0 {vdd} {release:.6e} {vdd} "
                     f"{release + 50e-12:.6e} 0)")
    lines.append("Rhold holdsrc hold 50")
    return lines


def transistor_deck(corner, band, code, vctrl, ref_delay, release, stop):
    """The whole PLL on transistors, buffer into the sampler load."""
    vdd = corner["vdd"]
    lines = [f"Transistor loop, N = {N}, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    lines += [""] + stimulus(corner, ref_delay, release)
    lines += ["", "* static controls"] + controls(corner, band, code)
    lines += [
        "",
        "* loop",
        "Xpll ref hold en code4 code3 code2 code1 code0 force_low force_mid force_high",
        "+ band4 band3 band2 band1 band0 single_bias p3 p2 p1 p0 vctrl clk_out fb tap vdd 0 pll",
        "",
        "* sampler input and counter input",
        "Cload clk_out 0 150f",
        "Ctap tap 0 5f",
        "",
        "* start the tank off balance, vctrl at its preset",
        f".ic v(vctrl)={vctrl:.5f} v(xpll.outp)={vdd / 2 + 0.2:.4f} v(xpll.outn)={vdd / 2 - 0.2:.4f}",
        ".options method=trap reltol=1e-3",
        f".tran 1p {stop:.6e} 0 3p",
        ".control",
        "set wr_singlescale",
        "run",
        "let vtank = v(xpll.outp) - v(xpll.outn)",
        "wrdata loop.dat v(ref) v(fb) v(vctrl) i(vdd) vtank",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(corner, code, curve, cvctrl, vctrl, phase, stop, release):
    """Pump, filter, PFD and bias on transistors, oscillator and divider behavioural."""
    vdd = corner["vdd"]
    v0, coefficients = curve
    # Horner form, since ngspice's pow() takes the magnitude of a negative base
    offset = f"(v(vctrl)-{v0:.5f})"
    frequency = f"({coefficients[-1]:.9e})"
    for c in reversed(coefficients[:-1]):
        frequency = f"({c:.9e})+{offset}*({frequency})"
    lines = [f"Loop settling, behavioural oscillator and divider, N = {N}, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}", ""]
    lines += stimulus(corner, T_REF - EDGE / 2, release)
    lines += ["", "* static controls"] + controls(corner, 0, code)
    lines += [
        "",
        "* transistor blocks and their route estimates, as in the PLL",
        "Xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias",
        "Xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        "Xcp up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high",
        "+ v035 v060 v085 iref vctrl vdd 0 charge_pump",
        "Xlf vctrl 0 loop_filter",
        "Cwup up 0 2f", "Cwupb upb 0 2f", "Cwdn dn 0 2f", "Cwdnb dnb 0 2f",
        "Cwvctrl vctrl 0 10f", "Cwfb fb 0 12f", "Cwiref iref 0 15f",
        "Cwibd ibias_div 0 15f", "Cwibb ibias_buf 0 15f",
        "* the divider and buffer mirrors that these currents feed",
        "XMdiv ibias_div ibias_div 0 0 sg13_lv_nmos w=4u l=1u",
        "XMbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=1u",
        "",
        "* behavioural oscillator fitted to this corner's oscillator points:",
        "* its vctrl capacitance from .ac, and its excess phase over N x 250 MHz in radians",
        f"Cvco vctrl 0 {cvctrl:.5e}",
        "Ctheta theta 0 1",
        f"Btheta 0 theta i = 2*pi*({frequency} - {N * F_REF:.6e})",
        "* behavioural divider by N with rail-to-rail edges of about 30 ps",
        f"Bfb fb 0 v = {vdd / 2}*(1 + tanh({FB_EDGE_SHARPNESS}*sin(2*pi*{F_REF:.6e}*time "
        f"+ v(theta)/{N} + {phase:.9f})))",
        "",
        f".ic v(vctrl)={vctrl:.5f} v(theta)=0",
        ".options method=trap reltol=1e-4",
        f".tran 1p {stop:.6e} 0 20p",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata settle.dat v(ref) v(fb) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_transistors(corner, text=None):
    """Fail on any behavioural element in the cells, the parents or the deck."""
    found = netcheck.behavioural(corner["netlist"].read_text(), title=False)
    for name in PARENTS:
        found += netcheck.behavioural((ROOT / "circuits" / f"{name}.spice").read_text(),
                                      title=False)
    if text is not None:
        found += netcheck.behavioural(text)
    if found:
        for line in found:
            spice.progress("behavioural: " + line)
        raise spice.SimulationError(f"the transistor loop holds {len(found)} behavioural element(s)")


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def simulate(text, folder, name, columns):
    start = cpu()
    spice.run(text, folder, name)
    spice.progress(f"{name}: {cpu() - start:.0f} s CPU")
    path = Path(folder) / f"{name}.dat"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns) + 1:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns) + 1}")
    return dict(zip(["time"] + columns, data.T))


def edges(run, name, level, after=0.0):
    found = measure.crossings(run["time"], run[name], level, "rise")
    return found[found > after]


def transistor_run(corner, folder, band, code, vctrl):
    """Held start for the divider phase, then ten reference cycles started in lock."""
    vdd = corner["vdd"]
    columns = ["ref", "fb", "vctrl", "idd", "vtank"]
    held = simulate(transistor_deck(corner, band, code, vctrl, 0.0, None,
                                    HELD_AT_LEAST + 2 * T_REF),
                    folder / "held", "loop", columns)
    fb = edges(held, "fb", vdd / 2, HELD_AT_LEAST)
    if fb.size == 0:
        raise spice.SimulationError("no divider edge while the PFD is held")
    first_ref = fb[0] - LOCK_OFFSET
    release = first_ref - T_REF / 2
    ref_delay = first_ref - EDGE / 2 - np.floor(first_ref / T_REF) * T_REF
    stop = first_ref + (TRANSISTOR_CYCLES + 0.6) * T_REF
    text = transistor_deck(corner, band, code, vctrl, ref_delay, release, stop)
    check_transistors(corner, text)
    run = simulate(text, folder / "transistor", "loop", columns)

    ref = edges(run, "ref", vdd / 2, release)
    fb = edges(run, "fb", vdd / 2, release - T_REF / 2)
    errors = measure.phase_errors(ref, fb)
    tank = edges(run, "vtank", 0.0)
    fb_in = fb[fb >= ref[0] - T_REF / 2]
    counts = np.array([np.count_nonzero((tank > a) & (tank <= b))
                       for a, b in zip(fb_in[:-1], fb_in[1:])])
    # vctrl across the first pump pulse
    before = np.interp(ref[0] - 50e-12, run["time"], run["vctrl"])
    after = np.interp(ref[0] + T_REF * 0.9, run["time"], run["vctrl"])
    window = (run["time"] >= ref[-5]) & (run["time"] <= ref[-1])
    t = run["time"][window]
    power = -vdd * np.trapezoid(run["idd"][window], t) / (t[-1] - t[0])
    return {
        "errors": errors, "counts": counts, "power": power,
        "vctrl_step": after - before,
    }


def settle_run(corner, folder, code, curve, cvctrl, vctrl):
    vdd = corner["vdd"]
    first_ref = 2 * T_REF
    release = first_ref - T_REF / 2
    # fb edges where 2 pi F_REF t + phase = 2 pi k, the first one PHASE_STEP after first_ref
    phase = -2 * np.pi * F_REF * (first_ref + PHASE_STEP)
    phase = float(np.mod(phase, 2 * np.pi))
    stop = first_ref + SETTLE
    run = simulate(settle_deck(corner, code, curve, cvctrl, vctrl, phase, stop, release),
                   folder / "settle", "settle", ["ref", "fb", "vctrl"])
    ref = edges(run, "ref", vdd / 2, release)
    ref = ref[ref < run["time"][-1] - T_REF / 2]
    fb = edges(run, "fb", vdd / 2, release - T_REF / 2)
    errors = measure.phase_errors(ref, fb)
    np.savetxt(folder / "phase_error.csv", np.column_stack([ref, errors]),
               delimiter=",", header="ref_edge_s,fb_minus_ref_s", comments="")
    keep = slice(None, None, 20)
    np.savetxt(folder / "vctrl.csv", np.column_stack([run["time"][keep], run["vctrl"][keep]]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    if abs(errors[0] - PHASE_STEP) > 20e-12:
        raise spice.SimulationError(f"first phase error {errors[0] * 1e12:.1f} ps, "
                                    f"expected {PHASE_STEP * 1e12:.0f} ps")
    return {"errors": errors, "lock_error": measure.lock_error(ref, fb, LAST_CYCLES),
            "vctrl_final": float(np.mean(run["vctrl"][run["time"] > ref[-LAST_CYCLES]]))}


def fit_curve(volts, freqs, vctrl):
    """Cubic through the band's points, about the lock voltage."""
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(volts) - vctrl, freqs, 3)
    return vctrl, list(coefficients)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    check_transistors(corner)

    spice.progress("oscillator lock point")
    point = lock_point(corner, N * F_REF, folder / "preset")
    band, vctrl, kvco = point["band"], point["vctrl"], point["kvco"]
    code = pump_code(kvco)
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V, gain {kvco / 1e6:.1f} MHz/V, "
                   f"pump code {code}")

    spice.progress("transistor run: ten reference cycles from lock")
    transistor = transistor_run(corner, folder, band, code, vctrl)
    first = transistor["errors"][0]
    right_sign = np.sign(transistor["vctrl_step"]) == np.sign(first)
    spice.progress(f"counts {transistor['counts'].tolist()}, phase errors (ps) "
                   f"{np.round(transistor['errors'] * 1e12, 1).tolist()}")

    spice.progress("settling run: 200 ps step, behavioural oscillator and divider")
    curve = fit_curve(point["volts"], point["freqs"], vctrl)
    settle = settle_run(corner, folder, code, curve, point["cvctrl"], vctrl)

    spice.figure("lock_error_ps", 1e12 * settle["lock_error"])
    spice.figure("power_mw", 1e3 * transistor["power"])
    spice.figure("count_errors", int(np.count_nonzero(transistor["counts"] != N)), "{:d}")
    spice.figure("correction_sign", 1 if right_sign else -1, "{:d}")
    spice.figure("transistor_first_error_ps", 1e12 * first)
    spice.figure("transistor_last_error_ps", 1e12 * transistor["errors"][-1])
    spice.figure("vctrl_step_mv", 1e3 * transistor["vctrl_step"])
    spice.figure("band", band, "{:d}")
    spice.figure("pump_code", code, "{:d}")
    spice.figure("vctrl_preset_v", vctrl)
    spice.figure("vctrl_settled_v", settle["vctrl_final"])
    spice.figure("kvco_lock_mhz_v", kvco / 1e6)
    spice.figure("cpu_s", cpu())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
