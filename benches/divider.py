"""Divider count bench"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import osc, rail, spice  # noqa: E402
from model import measure  # noqa: E402

# Oscillator at its top, band 0 with vctrl at either rail
TOP_BAND = 0
VCO_GUESS = 7.0e9
VCO_STEP = 2e-12
VCO_STOP = 3e-9
VCO_SKIP = 1.5e-9

# tank swing a side, the low end of its range, around vdd/2
AMPLITUDE = 0.4
SOURCE_R = 50
# The PLL's loads: fb runs 150 um to the detector (12 fF of route) into the detector's input
# stage and the counter, about 4 fF of gate each; the tap runs 100 um (8 fF) to the counter.
LOAD_OUT = 20e-15
LOAD_TAP = 12e-15

RATIOS = range(16, 32)
COUNT_DECKS = 4
COUNTED = 2
SKIP = 0.5e-9

# The bits switch on after the operating point, which is solved at ratio 16 because
# some other ratios leave it without a solution at the slow corners. The first two
# output cycles after that are start-up cycles from the preset state and are not counted.
START_CYCLES = 2
BITS_AT = 20e-12

# counting needs fewer steps than the timing figures of the power run
COUNT_STEPS = 20
TIMING_STEPS = 50

POWER_FREQUENCY = 6.25e9
POWER_RATIO = 25

# Stall and recovery at the main ratio: running at its lock frequency, then above the
# top, then back at the lock frequency
RECOVERY_RATIO = 24
RECOVERY_FREQUENCY = 6.00e9
OVERSPEED = 1.25
STALL_PERIODS = 3
RECOVERY_PERIODS = 4
RECOVERY_SETTLE = 2
PWL_POINTS = 24

COLUMNS = ["inp", "inn", "srcp", "srcn", "out", "clk2", "clk3", "clk1", "cmlp", "cmln",
           "idd", "ibias"]
PROBES = ["v(inp)", "v(inn)", "v(srcp)", "v(srcn)", "v(out)", "v(xdiv.clk2)", "v(xdiv.clk3)",
          "v(xdiv.clk1)", "v(xdiv.cmlp)", "v(xdiv.cmln)", "i(Vdd)", "i(Vib)"]


def bits(ratio):
    """Programming bits p0 to p3 of a ratio."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} is outside 16 to 31")
    return [(ratio - 16) >> bit & 1 for bit in range(4)]


def stop_time(ratio, frequency):
    return SKIP + (COUNTED + START_CYCLES + 1.5) * ratio / frequency


def run_lines(ratio, frequency, vdd, name, steps):
    """Control lines of one transient at one ratio."""
    lines = [f"alterparam fin={frequency:.6e}"]
    lines += [f"alterparam p{bit}={vdd * level}" for bit, level in enumerate(bits(ratio))]
    lines += ["reset",
              f"tran {1 / (steps * frequency):.4e} {stop_time(ratio, frequency):.6e}",
              f"wrdata {name}.txt " + " ".join(PROBES)]
    return lines


def start_lines(prefix, vdd):
    """Operating-point start of a divider instance, CML latches latched, TSPC cells at q = 0.

    The slave latch's outputs are the CML cell's ports, so they carry the divider's
    own net names (cmlp, cmln), and ngspice ignores a nodeset on xcml.outp. The
    TSPC nodes have no DC path, so each cell starts from a legal state by .ic.
    """
    lines = [f".nodeset v({prefix}.xcml.masterp)={vdd} v({prefix}.xcml.mastern)={vdd - 0.4:.2f}",
             f".nodeset v({prefix}.cmlp)={vdd} v({prefix}.cmln)={vdd - 0.4:.2f}"]
    for cell in ("xtspc1", "xtspc2", "xtspc3"):
        node = f"{prefix}.{cell}"
        lines.append(f".ic v({node}.q)=0 v({node}.qb)={vdd} v({node}.x)={vdd} v({node}.y)={vdd} "
                     f"v({node}.xm)={vdd} v({node}.xs)={vdd} v({node}.swallow)=0")
    return lines


def vco_deck(corner, state):
    """Band 0 with vctrl at vss, then at vdd, each from a steady-state tank on the settled rail."""
    vdd = corner["vdd"]
    outp, outn = osc.kick(state["rail"] - 0.05, VCO_GUESS, 0.45 * state["rail"])
    lines = [f"Oscillator top, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}",
             "",
             f"Vdd vdd 0 {vdd}",
             "Vctrl vctrl 0 0"]
    for bit in range(5):
        level = vdd if TOP_BAND >> bit & 1 else 0
        lines += [f"Vband{bit} band{bit}_src 0 {level}", f"Rband{bit} band{bit}_src band{bit} 50"]
    lines += ["Vsingle single_src 0 0", "Rsingle single_src single 50",
              rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              "",
              "* divider and buffer inputs, 15 fF a side each",
              *osc.NEXT_STAGE_LOADS,
              "",
              f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}",
              *rail.preset(state),
              ".options method=trap",
              ".save v(outp) v(outn)",
              ".control"]
    for name, level in (("vss", 0.0), ("vdd", vdd)):
        lines += [f"alter Vctrl dc={level}",
                  f"tran {VCO_STEP / 30:.3e} {VCO_STOP:.3e} 0 {VCO_STEP:.3e}",
                  "let vd = v(outp) - v(outn)",
                  f"wrdata vco_{name}.txt vd",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def segments(top):
    """Name, frequency and input cycles of each part of the recovery run."""
    slow_periods = RECOVERY_SETTLE + RECOVERY_PERIODS + 2
    return [("start", RECOVERY_FREQUENCY, STALL_PERIODS * RECOVERY_RATIO),
            ("overspeed", OVERSPEED * top, STALL_PERIODS * RECOVERY_RATIO),
            ("slow", RECOVERY_FREQUENCY, slow_periods * RECOVERY_RATIO)]


def chirp_sources(vdd, parts):
    """Differential PWL sine that keeps its phase across the frequency steps."""
    times, start = [], 0.0
    for _, frequency, cycles in parts:
        times.append(start + np.arange(cycles * PWL_POINTS) / (PWL_POINTS * frequency))
        start += cycles / frequency
    times = np.concatenate(times + [[start]])
    phase = 2 * np.pi * np.arange(times.size) / PWL_POINTS
    lines = ["* tank, phase-continuous sine through 50 ohm a side, stepped in frequency"]
    for name, sign in (("Vsrcp srcp", 1), ("Vsrcn srcn", -1)):
        values = vdd / 2 + sign * AMPLITUDE * np.sin(phase)
        pairs = [f"{t:.6e} {v:.5f}" for t, v in zip(times, values)]
        lines.append(f"{name} 0 pwl(")
        lines += ["+ " + " ".join(pairs[k:k + 16]) for k in range(0, len(pairs), 16)]
        lines.append("+ )")
    return lines, start


def recovery_deck(corner, top):
    """Ratio 24 at its lock frequency, above the top, then back."""
    vdd = corner["vdd"]
    sources, stop = chirp_sources(vdd, segments(top))
    text = deck(corner, [], top, sources)
    control = [f"alterparam p{bit}={vdd * level}" for bit, level in enumerate(bits(RECOVERY_RATIO))]
    control += ["reset",
                f"tran {1 / (COUNT_STEPS * OVERSPEED * top):.4e} {stop:.6e}",
                "wrdata recovery.txt " + " ".join(PROBES)]
    return text.replace(".control\n", ".control\n" + "\n".join(control) + "\n")


def sine_sources(vdd):
    return ["* tank, differential sine through 50 ohm a side",
            f"Vsrcp srcp 0 sin({vdd / 2} {AMPLITUDE} {{fin}} 0 0 0)",
            f"Vsrcn srcn 0 sin({vdd / 2} {AMPLITUDE} {{fin}} 0 0 180)"]


def deck(corner, runs, frequency, sources=None):
    vdd = corner["vdd"]
    lines = [f"Divider at its highest frequency, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {ROOT / 'circuits' / 'divider.spice'}",
             "",
             f".param fin={frequency:.6e} p0=0 p1=0 p2=0 p3=0",
             "",
             "* supplies, the bias copy on its own",
             f"Vdd vdd 0 {vdd}",
             f"Vbias vbias 0 {vdd}",
             ""]
    lines += sources or sine_sources(vdd)
    lines += [f"Rsrcp srcp inp {SOURCE_R}",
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
        *start_lines("xdiv", vdd),
        ".options method=trap rshunt=1e10",
        ".control",
    ]
    for ratio, frequency, name, steps in runs:
        lines += run_lines(ratio, frequency, vdd, name, steps)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cycle_counts(input_edges, output_edges, periods):
    """Input edges in each of the first periods output cycles, None where one is missing."""
    inputs = measure.edge_times(input_edges, "input")
    outputs = measure.edge_times(output_edges, "output")
    if periods < 1:
        raise ValueError("need one period or more")
    counts = [int(np.count_nonzero((inputs > start) & (inputs <= end)))
              for start, end in zip(outputs[:periods], outputs[1:periods + 1])]
    return counts + [None] * (periods - len(counts))


def ratio_errors(counts, ratio):
    """Output cycles that did not hold exactly ratio input cycles, missing ones included."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} is outside 16 to 31")
    if len(counts) == 0:
        raise ValueError("no output cycle to judge")
    return sum(1 for count in counts if count != ratio)


def top_frequency(frequencies):
    """Highest of the oscillator frequencies at the two rails."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("need the frequency at both rails")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("an oscillator frequency is not a positive number")
    return float(values.max())


def window_counts(input_edges, output_edges, start, end, periods):
    """Counts of the output cycles that lie wholly between start and end.

    The first output edge after start opens the first counted cycle. A divider
    that stalls leaves None for the cycles it missed.
    """
    if not end > start:
        raise ValueError("the window ends before it starts")
    outputs = measure.edge_times(output_edges, "output")
    outputs = outputs[(outputs >= start) & (outputs <= end)]
    return cycle_counts(input_edges, outputs, periods)


def wave_counts(wave, vdd, skip, periods):
    """Counts of one run: input rising zero crossings in each out cycle after the start."""
    t = wave["time"]
    inputs = measure.crossings(t, wave["inp"] - wave["inn"], 0.0, "rise")
    outputs = measure.crossings(t, wave["out"], vdd / 2, "rise")
    outputs = outputs[outputs >= skip][START_CYCLES:]
    return cycle_counts(inputs, outputs, periods)


def clock_phases(t, clock, level, start, end):
    """High and low times of the whole clock phases between start and end."""
    if not end > start:
        raise ValueError("the window ends before it starts")
    edges = [(time, "rise") for time in measure.crossings(t, clock, level, "rise")]
    edges += [(time, "fall") for time in measure.crossings(t, clock, level, "fall")]
    edges = sorted(edge for edge in edges if start <= edge[0] <= end)
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} clock edges in the window, need a whole high and low phase")
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == "rise"]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == "fall"]
    return np.array(high), np.array(low)


def short_phase(t, clock, level, start, end):
    """Shortest whole high or low phase of a clock between start and end."""
    high, low = clock_phases(t, clock, level, start, end)
    return float(min(high.min(), low.min()))


def counted_window(wave, vdd):
    """Start and end of the counted output cycles of a run, or the run after SKIP if it stalled."""
    t = wave["time"]
    outputs = measure.crossings(t, wave["out"], vdd / 2, "rise")
    outputs = outputs[outputs >= SKIP]
    start = outputs[START_CYCLES] if outputs.size > START_CYCLES else SKIP
    last = START_CYCLES + COUNTED
    end = outputs[last] if outputs.size > last else t[-1]
    return start, end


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
    for column in ("clk3", "clk2", "clk1"):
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


def vco_frequency(path):
    data = spice.read_wrdata(path, ["vd"])
    return measure.frequency(data["time"], data["vd"], skip=VCO_SKIP)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"] / "divider"
    before = child_cpu()

    # Find the oscillator's top at this corner
    spice.progress(f"divider: oscillator band {TOP_BAND} at both vctrl rails, {corner['name']}, "
                   f"{vdd} V, {corner['temp']} C")
    state = rail.settled(corner, folder / "rail")
    spice.run(vco_deck(corner, state), folder / "vco", "vco")
    rails = {name: vco_frequency(folder / "vco" / f"vco_{name}.txt") for name in ("vss", "vdd")}
    top = top_frequency(list(rails.values()))
    spice.progress("divider: band 0 runs at " + ", ".join(
        f"{value / 1e9:.3f} GHz with vctrl at {name}" for name, value in rails.items()))

    # Count every ratio at the top, then stall and recover at ratio 24
    runs = [(ratio, top, f"ratio{ratio}", COUNT_STEPS) for ratio in RATIOS]
    runs.append((POWER_RATIO, POWER_FREQUENCY, "power", TIMING_STEPS))
    parts = segments(top)
    spice.progress(f"divider: ratios 16 to 31 at {top / 1e9:.3f} GHz and the power run; ratio "
                   f"{RECOVERY_RATIO} at " + ", then ".join(
                       f"{frequency / 1e9:.3f} GHz" for _, frequency, _ in parts))
    # Split the counts over a few decks, since each run starts from its own operating point
    decks = [(deck(corner, runs[part::COUNT_DECKS], top), folder / "count", f"divider{part}")
             for part in range(COUNT_DECKS)]
    spice.run_many(decks + [(recovery_deck(corner, top), folder / "recovery", "recovery")])
    spice.progress(f"divider: ngspice took {child_cpu() - before:.0f} CPU seconds")

    # Count input cycles in each output cycle, and time the first TSPC cell's clock phases
    errors = 0
    phase = np.inf
    for ratio in RATIOS:
        wave = spice.read_wrdata(folder / "count" / f"ratio{ratio}.txt", COLUMNS)
        counts = wave_counts(wave, vdd, SKIP, COUNTED)
        # A clock that stops has no whole phase, so it counts as a phase of zero
        try:
            phase = min(phase, short_phase(wave["time"], wave["clk1"], vdd / 2,
                                           *counted_window(wave, vdd)))
        except ValueError as error:
            spice.progress(f"ratio {ratio}: clk1 {error}")
            phase = 0.0
        wrong = ratio_errors(counts, ratio)
        errors += wrong
        shown = ", ".join("none" if count is None else str(count) for count in counts)
        spice.progress(f"ratio {ratio} (p = {''.join(map(str, bits(ratio)[::-1]))}): counts {shown}"
                       + (f", {wrong} wrong" if wrong else ""))

    spice.progress(f"divider: clk1 short phase {phase * 1e12:.1f} ps at {top / 1e9:.3f} GHz, "
                   f"one oscillator period {1e12 / top:.1f} ps")

    # Count each part of the recovery run on its own, and judge the slow part
    wave = spice.read_wrdata(folder / "recovery" / "recovery.txt", COLUMNS)
    inputs = measure.crossings(wave["time"], wave["inp"] - wave["inn"], 0.0, "rise")
    outputs = measure.crossings(wave["time"], wave["out"], vdd / 2, "rise")
    boundary, counted = 0.0, {}
    for name, frequency, cycles in parts:
        start, boundary = boundary, boundary + cycles / frequency
        periods = RECOVERY_SETTLE + RECOVERY_PERIODS if name == "slow" else STALL_PERIODS - 1
        counted[name] = window_counts(inputs, outputs, max(start, SKIP), boundary, periods)
        shown = ", ".join("none" if count is None else str(count) for count in counted[name])
        spice.progress(f"recovery at {frequency / 1e9:.3f} GHz ({name}): counts {shown}")
    stall_errors = ratio_errors(counted["overspeed"], RECOVERY_RATIO)
    recovery_errors = ratio_errors(counted["slow"][RECOVERY_SETTLE:], RECOVERY_RATIO)

    # Power, load and timing at 6.25 GHz, N = 25
    wave = spice.read_wrdata(folder / "count" / "power.txt", COLUMNS)
    counts = wave_counts(wave, vdd, SKIP, COUNTED)
    if ratio_errors(counts, POWER_RATIO):
        raise spice.SimulationError(f"power run counts {counts}, not {POWER_RATIO}")
    power = mean_power(wave, vdd)
    capacitance = input_capacitance(wave, POWER_FREQUENCY)
    delay = input_delay(wave, vdd)
    rise = rise_time(wave, vdd)

    spice.figure("top_ghz", top / 1e9, "{:.3f}")
    spice.figure("ratio_errors", errors, "{:d}")
    spice.figure("stall_errors", stall_errors, "{:d}")
    spice.figure("recovery_errors", recovery_errors, "{:d}")
    spice.figure("clk1_short_phase_ps", phase * 1e12, "{:.1f}")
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
