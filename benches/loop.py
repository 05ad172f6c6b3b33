"""Closed loop on transistors"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import netcheck, spice  # noqa: E402
from benches.osc import lock_point  # noqa: E402
from model import measure  # noqa: E402

N = 25
F_REF = 250e6
T_REF = 1 / F_REF
PHASE_STEP = 200e-12
SETTLE = 1.0e-6
HOLD_AT_LEAST = 20e-9
LAST_CYCLES = 50

# design point of the trim: crossover 2.8 MHz with R = 11 kohm
CROSSOVER = 2.8e6
FILTER_R = 11e3
PUMP_LSB = 12.5e-6

PARENTS = ["vco", "divider", "pll"]


def pump_code(kvco):
    """Code that puts the crossover at its design point, wc = Icp R Kvco / N."""
    current = 2 * np.pi * CROSSOVER * N / (FILTER_R * kvco)
    code = int(round(current / PUMP_LSB)) - 8
    if not 0 <= code <= 31:
        raise spice.SimulationError(f"gain {kvco / 1e6:.1f} MHz/V needs pump code {code}")
    return code


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def deck(corner, band, code, vctrl, ref_delay, release, stop):
    vdd = corner["vdd"]
    p = bits(N - 16, 4)
    controls = {"en": 1, "force_low": 0, "force_mid": 0, "force_high": 0,
                "single_bias": 0}
    controls.update({f"code{4 - i}": b for i, b in enumerate(bits(code, 5))})
    controls.update({f"band{4 - i}": b for i, b in enumerate(bits(band, 5))})
    controls.update({f"p{3 - i}": b for i, b in enumerate(p)})
    lines = [f"Closed loop, N = {N}, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    lines += [
        "",
        "* supply",
        f"Vdd vdd 0 {vdd}",
        "",
        "* reference, 50 ps edges through 50 ohm",
        f"Vref refsrc 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
        "Rref refsrc ref 50",
        "",
        "* hold, released between reference edges",
    ]
    if release is None:
        lines.append(f"Vhold holdsrc 0 {vdd}")
    else:
        lines.append(f"Vhold holdsrc 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)")
    lines += ["Rhold holdsrc hold 50", "", "* static controls"]
    for name, level in controls.items():
        lines.append(f"V{name} {name}src 0 {vdd * level}")
        lines.append(f"R{name} {name}src {name} 50")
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
        ".options method=trap reltol=1e-4",
        f".tran 1p {stop:.6e} 0 3p",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata loop.dat v(ref) v(fb) v(vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_transistors(corner, text):
    found = netcheck.behavioural(text)
    found += netcheck.behavioural(corner["netlist"].read_text(), title=False)
    for name in PARENTS:
        found += netcheck.behavioural((ROOT / "circuits" / f"{name}.spice").read_text(), title=False)
    if found:
        for line in found:
            spice.progress("behavioural: " + line)
        raise spice.SimulationError(f"the loop deck holds {len(found)} behavioural element(s)")


def simulate(corner, folder, name, **kwargs):
    text = deck(corner, **kwargs)
    check_transistors(corner, text)
    start = time.process_time()
    spice.run(text, folder, name, timeout=3 * 3600)
    spice.progress(f"{name}: {time.process_time() - start:.0f} s of own CPU "
                   f"(ngspice children: {spent_children():.0f} s)")
    path = Path(folder) / "loop.dat"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected 5")
    return dict(zip(["time", "ref", "fb", "vctrl", "idd"], data.T))


def spent_children():
    import resource
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    corner = spice.corner()
    folder = corner["dir"]
    vdd = corner["vdd"]

    spice.progress("lock point of the oscillator")
    band, vctrl, kvco = lock_point(corner, N * F_REF, folder / "preset")
    code = pump_code(kvco)
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V, gain {kvco / 1e6:.1f} MHz/V, pump code {code}")

    spice.progress("held run for the divider phase")
    held = simulate(corner, folder / "held", "held", band=band, code=code, vctrl=vctrl,
                    ref_delay=0.0, release=None, stop=HOLD_AT_LEAST + 2 * T_REF)
    fb_edges = measure.crossings(held["time"], held["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > HOLD_AT_LEAST]
    if fb_edges.size == 0:
        raise spice.SimulationError("no divider edge while the PFD is held")
    first_ref = fb_edges[0] - PHASE_STEP
    release = first_ref - T_REF / 2
    ref_delay = first_ref - np.floor(first_ref / T_REF) * T_REF

    spice.progress(f"loop released at {release * 1e9:.3f} ns, reference leads by "
                   f"{PHASE_STEP * 1e12:.0f} ps")
    run = simulate(corner, folder / "loop", "loop", band=band, code=code, vctrl=vctrl,
                   ref_delay=ref_delay, release=release, stop=first_ref + SETTLE)
    t = run["time"]
    ref_edges = measure.crossings(t, run["ref"], vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges < t[-1] - T_REF / 2)]
    fb_edges = measure.crossings(t, run["fb"], vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges)
    np.savetxt(folder / "phase_error.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,fb_minus_ref_s", comments="")
    np.savetxt(folder / "vctrl.csv", np.column_stack([t[::50], run["vctrl"][::50]]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    if abs(errors[0] - PHASE_STEP) > 20e-12:
        raise spice.SimulationError(f"first phase error {errors[0] * 1e12:.1f} ps, "
                                    f"expected {PHASE_STEP * 1e12:.0f} ps")

    window = t >= ref_edges[-LAST_CYCLES]
    power = -vdd * np.trapezoid(run["idd"][window], t[window]) / (t[window][-1] - t[window][0])

    spice.figure("lock_error_ps", 1e12 * measure.lock_error(ref_edges, fb_edges, LAST_CYCLES))
    spice.figure("power_mw", 1e3 * power)
    spice.figure("first_error_ps", 1e12 * errors[0])
    spice.figure("band", band)
    spice.figure("pump_code", code)
    spice.figure("vctrl_preset_v", vctrl)
    spice.figure("vctrl_final_v", float(np.mean(run["vctrl"][window])))
    spice.figure("kvco_lock_mhz_v", kvco / 1e6)
    spice.figure("cpu_s", spent_children())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
