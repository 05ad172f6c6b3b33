"""Divider count bench"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from model import measure  # noqa: E402

# highest frequency the band search can visit at each corner
TOP_FREQUENCY = {"typ": 7.0e9, "slow": 6.6e9, "fast": 7.0e9}

# tank swing a side, the low end of its range, around vdd/2
AMPLITUDE = 0.4
SOURCE_R = 50
LOAD_OUT = 5e-15
LOAD_TAP = 5e-15

RATIOS = range(16, 32)
COUNTED = 3
SKIP = 0.5e-9

# The bits switch on after the operating point, which is solved at ratio 16 because
# some other ratios leave it without a solution at the slow corners. The first output
# cycle after that is a start-up cycle and is not counted.
BITS_AT = 20e-12

# counting needs fewer steps than the timing figures of the power run
COUNT_STEPS = 25
TIMING_STEPS = 50

POWER_FREQUENCY = 6.25e9
POWER_RATIO = 25

COLUMNS = ["inp", "inn", "srcp", "srcn", "out", "tap", "clk3", "clk1", "cmlp", "cmln",
           "idd", "ibias"]
PROBES = ["v(inp)", "v(inn)", "v(srcp)", "v(srcn)", "v(out)", "v(tap)", "v(xdiv.clk3)",
          "v(xdiv.clk1)", "v(xdiv.cmlp)", "v(xdiv.cmln)", "i(Vdd)", "i(Vib)"]


def bits(ratio):
    """Programming bits p0 to p3 of a ratio."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} is outside 16 to 31")
    return [(ratio - 16) >> bit & 1 for bit in range(4)]


def stop_time(ratio, frequency):
    return SKIP + (COUNTED + 2.5) * ratio / frequency


def run_lines(ratio, frequency, vdd, name, steps):
    """Control lines of one transient at one ratio."""
    lines = [f"alterparam fin={frequency:.6e}"]
    lines += [f"alterparam p{bit}={vdd * level}" for bit, level in enumerate(bits(ratio))]
    lines += ["reset",
              f"tran {1 / (steps * frequency):.4e} {stop_time(ratio, frequency):.6e}",
              f"wrdata {name}.txt " + " ".join(PROBES)]
    return lines


def deck(corner, runs):
    vdd = corner["vdd"]
    lines = [f"Divider at its highest frequency, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {ROOT / 'circuits' / 'divider.spice'}",
             "",
             f".param fin={TOP_FREQUENCY[corner['name']]:.6e} p0=0 p1=0 p2=0 p3=0",
             "",
             "* supplies, the bias copy on its own",
             f"Vdd vdd 0 {vdd}",
             f"Vbias vbias 0 {vdd}",
             "",
             "* tank, differential sine through 50 ohm a side",
             f"Vsrcp srcp 0 sin({vdd / 2} {AMPLITUDE} {{fin}} 0 0 0)",
             f"Vsrcn srcn 0 sin({vdd / 2} {AMPLITUDE} {{fin}} 0 0 180)",
             f"Rsrcp srcp inp {SOURCE_R}",
             f"Rsrcn srcn inn {SOURCE_R}",
             "",
             "* programming bits through 50 ohm, set after the operating point at ratio 16",
             ]
    for bit in range(4):
        lines += [f"Vp{bit} p{bit}src 0 pwl(0 0 {BITS_AT:.3e} 0 {BITS_AT + 50e-12:.3e} {{p{bit}}})",
                  f"Rp{bit} p{bit}src p{bit} {SOURCE_R}"]
    lines += [
        "",
        "* transistor copy of the bias output, about 50 uA from an rppd reference",
        "XMref ref ref vbias vbias sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
        "XRref ref 0 0 rppd w=1u l=38u b=0",
        "XMout ibias_src ref vbias vbias sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
        "Vib ibias_src ibias 0",
        "* bias line across the macro, as in the PLL",
        "Cbias ibias 0 15f",
        "",
        "* divider with the PFD input and counter estimates on its outputs",
        "Xdiv inp inn p3 p2 p1 p0 ibias out tap vdd 0 divider",
        f"Cout out 0 {LOAD_OUT}",
        f"Ctap tap 0 {LOAD_TAP}",
        "",
        "* The operating point needs help at the slow corners: the CML latches start from a",
        "* latched state, and 10 Gohm from every node to ground gives the dynamic TSPC nodes",
        "* a DC path.",
        f".nodeset v(xdiv.xcml.masterp)={vdd} v(xdiv.xcml.mastern)={vdd - 0.4:.2f}",
        f".nodeset v(xdiv.xcml.outp)={vdd} v(xdiv.xcml.outn)={vdd - 0.4:.2f}",
        ".options method=trap rshunt=1e10",
        ".control",
    ]
    for ratio, frequency, name, steps in runs:
        lines += run_lines(ratio, frequency, vdd, name, steps)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cycle_counts(wave, ratio, vdd):
    """Input cycles in each output cycle after the skip, missing cycles as None."""
    t = wave["time"]
    inputs = measure.crossings(t, wave["inp"] - wave["inn"], 0.0, "rise")
    outputs = measure.crossings(t, wave["out"], vdd / 2, "rise")
    outputs = outputs[outputs >= SKIP][1:COUNTED + 2]
    counts = [int(np.count_nonzero((inputs > start) & (inputs <= end)))
              for start, end in zip(outputs[:-1], outputs[1:])]
    return counts + [None] * (COUNTED - len(counts))


def last_before(edges, times):
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise spice.SimulationError("an edge has no earlier edge to trace back to")
    return edges[index]


def input_delay(wave, vdd):
    """Input edge to out rising edge, traced back through every stage's clock."""
    t = wave["time"]
    outputs = measure.crossings(t, wave["out"], vdd / 2, "rise")
    outputs = outputs[outputs >= SKIP + 1 / POWER_FREQUENCY]
    if outputs.size < COUNTED:
        raise spice.SimulationError(f"{outputs.size} out edges in the power run")
    edge = outputs
    for column in ("clk3", "tap", "clk1"):
        edge = last_before(measure.crossings(t, wave[column], vdd / 2, "rise"), edge)
    # the converter inverts, so a rising clk1 follows a falling CML output
    edge = last_before(measure.crossings(t, wave["cmlp"] - wave["cmln"], 0.0, "fall"), edge)
    edge = last_before(measure.crossings(t, wave["inp"] - wave["inn"], 0.0, "rise"), edge)
    return float(np.median(outputs - edge))


def rise_time(wave, vdd):
    """Median 20 to 80 % rise time of out."""
    t = wave["time"]
    low = measure.crossings(t, wave["out"], 0.2 * vdd, "rise")
    high = measure.crossings(t, wave["out"], 0.8 * vdd, "rise")
    low = low[low >= SKIP]
    if low.size == 0:
        raise spice.SimulationError("no rising out edge for the rise time")
    high = high[high > low[0]][:low.size]
    return float(np.median(high - low[:high.size]))


def input_capacitance(wave, frequency):
    """Capacitance a side from the fundamental of the source current."""
    t = wave["time"]
    keep = t >= t[-1] - 20 / frequency
    grid = np.linspace(t[keep][0], t[keep][-1], 8000)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    worst = 0.0
    for node, source in (("inp", "srcp"), ("inn", "srcn")):
        voltage = np.interp(grid, t, wave[node])
        current = (np.interp(grid, t, wave[source]) - voltage) / SOURCE_R
        admittance = np.sum(current * phasor) / np.sum(voltage * phasor)
        worst = max(worst, admittance.imag / (2 * np.pi * frequency))
    return worst


def mean_power(wave, vdd):
    """Divider supply plus its bias current, over whole output cycles."""
    t = wave["time"]
    outputs = measure.crossings(t, wave["out"], vdd / 2, "rise")
    outputs = outputs[outputs >= SKIP]
    if outputs.size < 2:
        raise spice.SimulationError("no whole output cycle in the power run")
    grid = np.linspace(outputs[0], outputs[-1], 20000)
    current = -np.interp(grid, t, wave["idd"]) + np.interp(grid, t, wave["ibias"])
    return float(np.mean(current) * vdd)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = spice.corner()
    if corner["name"] not in TOP_FREQUENCY:
        raise spice.SimulationError(f"unknown corner {corner['name']!r}")
    frequency = TOP_FREQUENCY[corner["name"]]
    vdd = corner["vdd"]
    folder = corner["dir"] / "divider"

    runs = [(ratio, frequency, f"ratio{ratio}", COUNT_STEPS) for ratio in RATIOS]
    runs.append((POWER_RATIO, POWER_FREQUENCY, "power", TIMING_STEPS))
    spice.progress(f"divider at {frequency / 1e9:.2f} GHz, {corner['name']}, "
                   f"{corner['vdd']} V, {corner['temp']} C, ratios 16 to 31 and the power run")
    before = child_cpu()
    spice.run(deck(corner, runs), folder, "divider")
    spice.progress(f"ngspice took {child_cpu() - before:.0f} CPU seconds")

    # count input cycles in each output cycle
    errors = 0
    for ratio in RATIOS:
        wave = spice.read_wrdata(folder / f"ratio{ratio}.txt", COLUMNS)
        counts = cycle_counts(wave, ratio, vdd)
        wrong = sum(1 for count in counts if count != ratio)
        errors += wrong
        shown = ", ".join("none" if count is None else str(count) for count in counts)
        spice.progress(f"ratio {ratio}: counts {shown}" + (f", {wrong} wrong" if wrong else ""))

    # power, load and timing at 6.25 GHz, N = 25
    wave = spice.read_wrdata(folder / "power.txt", COLUMNS)
    counts = cycle_counts(wave, POWER_RATIO, vdd)
    if any(count != POWER_RATIO for count in counts):
        raise spice.SimulationError(f"power run counts {counts}, not {POWER_RATIO}")
    power = mean_power(wave, vdd)
    capacitance = input_capacitance(wave, POWER_FREQUENCY)
    delay = input_delay(wave, vdd)
    rise = rise_time(wave, vdd)

    spice.figure("ratio_errors", errors, "{:d}")
    spice.figure("power_mw", power * 1e3, "{:.3f}")
    spice.figure("cin_ff", capacitance * 1e15, "{:.2f}")
    spice.figure("delay_ps", delay * 1e12, "{:.1f}")
    spice.figure("out_rise_ps", rise * 1e12, "{:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"divider bench failed: {error}")
        sys.exit(1)
