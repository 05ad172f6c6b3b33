"""Calibration path bench"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import netcheck, osc, rail, spice  # noqa: E402
from model import measure  # noqa: E402

PARENTS = ["vco"]
EDGE = 50e-12
SOURCE_OHMS = 50
F_REF = 250e6
BITS = 13
MODULUS = 1 << BITS

# Whole capacitance on vctrl, as the loop filter is sized
VCTRL_FARADS = 1.25e-12

# Loads on the bias outputs that this bench does not use
BIAS_LOAD = "sg13_lv_nmos w=4u l=2u ng=2 m=4 as=1.36p ad=0.76p ps=9.36u pd=4.76u"

# Oscillator at band 0, both rails
COIL_R = 3.066
COIL_L = 0.8e-9
OSC_STEPS = 50
OSC_SETTLE = 3
OSC_PERIODS = 10

# Counter run, times in seconds
# The preset leaves bits 4 to 11 set, so the tap window carries into bit 12.
PRESET = 0x0FF0
TAP_START = 6e-9
GATE_TAP = (16.3e-9, 32.3e-9)
TAP_STOP = 40e-9
SELECT_AT = 40.3e-9
FB_START = 42e-9
GATE_FB = (48.3e-9, 64.3e-9)
FB_STOP = 70e-9
REF_STOP = 76e-9
HOLD = 1.0e-6
CLEAR = (REF_STOP + HOLD + 2e-9, REF_STOP + HOLD + 10e-9)
READ_TAP = 38e-9
READ_FB = 74e-9
READ_HELD = REF_STOP + HOLD
READ_CLEAR = CLEAR[1] + 4e-9
COUNTER_STOP = READ_CLEAR + 1e-9
COUNT_COLUMNS = [f"count{bit}" for bit in range(BITS)]
COUNTER_COLUMNS = COUNT_COLUMNS + ["tap", "fb", "cclk", "enable", "clk125", "idd"]

# Force run, each level held 1 us and read at its end
FORCES = [("force_low", "v035", 0.35), ("force_high", "v085", 0.85), ("force_mid", "v060", 0.60)]
FORCE_TIME = 1.0e-6
FORCE_READ_BEFORE = 1e-9
FORCE_CLOCKED = 100e-9
FB_DELAY = 0.3e-9
FORCE_START = 0.60
PUMP_CODE = 16
FORCE_COLUMNS = ["vctrl", "v035", "v060", "v085"]

# Monitor run, slow ramps across each threshold
MONITOR_SPAN = 0.04
MONITOR_RAMP = 1.0e-6
MONITOR_JUMP = 10e-9
MONITOR_COLUMNS = ["vctrl", "v035", "v085", "clk125", "high", "low", "current"]


def clock_pwl(windows, frequency, vdd):
    """Square wave with 50 ps edges in each (start, stop) window, low elsewhere."""
    period = 1 / frequency
    points = [(0.0, 0.0)]
    for start, stop in windows:
        rise = start
        while rise + period <= stop:
            fall = rise + period / 2
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
            rise += period
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def step_pwl(vdd, edges, start_high=False):
    """Level with 50 ps edges at the given times, toggling from its start."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for time in edges:
        points += [(time, level)]
        level = vdd - level
        points += [(time + EDGE, level)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def source(name, node, wave):
    return [f"V{name} {node}_source 0 {wave}", f"R{name} {node}_source {node} {SOURCE_OHMS}"]


def bits_of(value):
    if not 0 <= value < MODULUS:
        raise ValueError(f"{value} does not fit {BITS} bits")
    return [value >> bit & 1 for bit in range(BITS)]


def start_lines(prefix, value, vdd, gate_high=False):
    """.ic lines that hold a counter at value, every clock low and the gate settled.

    A bit's clock is the previous bit's qb, so it is high where that bit is 0.
    The TSPC and static latches have a node for each phase, and each is set to
    the level that its clock phase leaves there.
    """
    levels = []
    bits = bits_of(value)

    # reference divider, ref low, output low
    for node, level in (("rq", 0), ("rs", 1), ("rm", 1)):
        levels.append((node, level))

    # retiming stages, counted clock low
    gate = int(gate_high)
    levels += [("sa_x", 1 - gate), ("sa_y", 1), ("gate_n", 1 - gate),
               ("sample", gate), ("latch", gate), ("enable_n", 1 - gate), ("enable", gate)]

    # TSPC bits
    clock_high = False
    for bit in range(3):
        q = bits[bit]
        if clock_high:
            levels += [(f"b{bit}t_x", 0), (f"b{bit}t_y", 1 - q)]
        else:
            levels += [(f"b{bit}t_x", 1 - q), (f"b{bit}t_y", 1)]
        levels.append((f"q{bit}", q))
        clock_high = not q

    # static bits
    for bit in range(3, BITS):
        q = bits[bit]
        master = q if clock_high else 1 - q
        levels += [(f"b{bit}_m", master), (f"b{bit}_s", 1 - q), (f"q{bit}", q)]
        clock_high = not q

    return [f".ic v({prefix}.{node})={level * vdd:.4g}" for node, level in levels]


def read_count(levels, vdd):
    """Value of the count lines, bit 0 first, each a CMOS level."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (BITS,):
        raise ValueError(f"expected {BITS} count lines, got {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a count line is not finite")
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        bad = ", ".join(f"bit {bit} at {levels[bit]:.3f} V" for bit in np.nonzero(undecided)[0])
        raise ValueError(f"count lines between the logic levels: {bad}")
    return int(sum(1 << bit for bit in range(BITS) if levels[bit] > vdd / 2))


def count_step(before, after):
    """Counts from before to after, taken modulo 2^13 into -4096 to 4095."""
    for value in (before, after):
        if not 0 <= value < MODULUS:
            raise ValueError(f"count {value} is outside 0 to {MODULUS - 1}")
    return (after - before + MODULUS // 2) % MODULUS - MODULUS // 2


def gated_edges(time, clock, enable, vdd, start, stop):
    """Rising clock edges between start and stop at which enable is high."""
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    levels = np.interp(edges, time, enable)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise ValueError("enable changes during a rising edge of the counted clock")
    return int(np.count_nonzero(levels > vdd / 2))


def edge_difference(time, source, copy, vdd, start, stop):
    """Rising edges that copy has more or fewer than source between start and stop."""
    edges = [measure.crossings(time, wave, vdd / 2, "rise") for wave in (source, copy)]
    counts = [np.count_nonzero((found > start) & (found < stop)) for found in edges]
    return abs(int(counts[1]) - int(counts[0]))


def count_error(reads, expected):
    """Sum of absolute count errors, one (before, after, gated edges) a window."""
    if len(reads) != len(expected) or not reads:
        raise ValueError("each window needs its reads and its expected count")
    total = 0
    for (before, after), edges in zip(reads, expected):
        total += abs(count_step(before, after) - edges)
    return total


def force_error(vctrl, taps):
    """Largest distance of vctrl from its tap over the forced levels, in volts."""
    vctrl = np.asarray(vctrl, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if vctrl.shape != taps.shape or vctrl.ndim != 1 or vctrl.size == 0:
        raise ValueError("need one tap voltage for each forced vctrl")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(taps))):
        raise ValueError("a forced voltage is not finite")
    return float(np.max(np.abs(vctrl - taps)))


def trip_point(time, vctrl, flag, clock, vdd, start, stop):
    """vctrl at the clock edge that first sets flag between start and stop.

    Returns the vctrl of that sampling edge and of the edge before it, whose
    mean is the trip and whose difference is the resolution.
    """
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 3:
        raise ValueError("fewer than three clock edges in the ramp")

    # read each sample half a cycle after its edge
    half = np.median(np.diff(edges)) / 2
    flags = np.interp(edges + half, time, flag) > vdd / 2
    if flags[0]:
        raise ValueError("the flag is set when the ramp starts")
    if not flags.any():
        raise ValueError("the flag never sets in the ramp")
    first = int(np.argmax(flags))
    if not np.all(flags[first:]):
        raise ValueError("the flag clears again on a monotonic ramp")
    return float(np.interp(edges[first], time, vctrl)), float(np.interp(edges[first - 1], time, vctrl))


def kick_voltage(time, current, clock, vdd, start, stop, farads=VCTRL_FARADS):
    """Largest swing of charge drawn from vctrl within one clock cycle, as volts on farads."""
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 2:
        raise ValueError("fewer than two clock edges for the kickback")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    worst = 0.0
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 3:
            raise ValueError("too few samples in a clock cycle")
        swing = charge[inside].max() - charge[inside].min()
        worst = max(worst, swing)
    return worst / farads


def input_capacitance(time, current, vctrl, start, stop):
    """Mean current over mean slope of vctrl between start and stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ValueError("too few samples for the input capacitance")
    span = time[inside][-1] - time[inside][0]
    slope = (vctrl[inside][-1] - vctrl[inside][0]) / span
    if slope == 0:
        raise ValueError("vctrl does not move, so the input capacitance is undefined")
    charge = np.trapezoid(current[inside], time[inside])
    return charge / span / slope


def kick_lines(amplitude, frequency, common):
    """outp and outn just after a rising zero crossing, coil current at its peak."""
    current = amplitude / (2 * np.pi * frequency * COIL_L)
    half = current * COIL_R / 2
    return common + half, common - half


def osc_deck(corner, guess, state):
    """Band 0 at vctrl = 0 and at vdd, one transient each, on the regulator's settled rail."""
    vdd = corner["vdd"]
    period = 1 / guess
    step = period / OSC_STEPS
    stop = (OSC_SETTLE + OSC_PERIODS) * period
    outp, outn = kick_lines(state["rail"] - 0.05, guess, 0.45 * state["rail"])
    lines = ["* Oscillator at band 0, both rails",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}",
             "",
             f"Vdd vdd 0 {vdd}",
             "Vctrl vctrl 0 0"]
    for bit in range(5):
        lines += source(f"band{bit}", f"band{bit}", "0")
    lines += source("single", "single", "0")
    lines += [rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              "",
              "* divider and buffer inputs",
              *osc.NEXT_STAGE_LOADS,
              "",
              f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}",
              *rail.preset(state),
              ".options method=trap",
              ".save v(outp) v(outn)",
              ".control"]
    for name, level in (("low", 0.0), ("high", vdd)):
        lines += [f"alter Vctrl dc={level:.4f}",
                  f"tran {step / 30:.4g} {stop:.4g} 0 {step:.4g}",
                  "let vd = v(outp) - v(outn)",
                  f"wrdata osc_{name}.txt vd",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", OSC_SETTLE * period


def counter_deck(corner, tap_frequency):
    vdd = corner["vdd"]
    ref = clock_pwl([(1e-9, REF_STOP)], F_REF, vdd)
    tap = clock_pwl([(TAP_START, TAP_STOP)], tap_frequency, vdd)
    fb = clock_pwl([(FB_START, FB_STOP)], F_REF, vdd)
    gate = step_pwl(vdd, [*GATE_TAP, *GATE_FB])
    select = step_pwl(vdd, [SELECT_AT])
    clear = step_pwl(vdd, list(CLEAR))
    probes = " ".join(f"v(count{bit})" for bit in range(BITS))
    lines = [f"* Counter at {tap_frequency / 1e9:.3f} GHz and over a held window",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             "",
             f"Vdd vdd 0 {vdd}"]
    lines += source("ref", "ref", ref)
    lines += source("tap", "tap", tap)
    lines += source("fb", "fb", fb)
    lines += source("gate", "gate", gate)
    lines += source("select", "select", select)
    lines += source("clear", "clear", clear)
    lines += ["",
              "Xcnt ref tap fb select gate clear clk125 count12 count11 count10 count9 count8",
              "+ count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 counter",
              "",
              "* controller inputs and the monitor's clock",
              "Cclk125 clk125 0 30f"]
    lines += [f"Ccount{bit} count{bit} 0 5f" for bit in range(BITS)]
    lines += ["",
              "* preset count, latches and retiming stages",
              *start_lines("xcnt", PRESET, vdd),
              "",
              "* 10 Gohm to ground gives the dynamic TSPC nodes a DC path for the operating point.",
              ".options method=trap rshunt=1e10",
              ".control",
              f"tran 10p {COUNTER_STOP:.6e} 0 1n",
              f"wrdata counter.txt {probes} v(tap) v(fb) v(xcnt.cclk) v(xcnt.enable) v(clk125) i(Vdd)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def force_deck(corner, fb_frequency):
    vdd = corner["vdd"]
    stop = FORCE_TIME * len(FORCES)
    lines = ["* Forced control voltage, PFD held, divider output at its top",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             "",
             f"Vdd vdd 0 {vdd}"]
    lines += source("en", "en", f"{vdd}")
    lines += source("hold", "hold", f"{vdd}")
    for bit in range(5):
        lines += source(f"code{bit}", f"code{bit}", f"{vdd * (PUMP_CODE >> bit & 1)}")
    for index, (name, _, _) in enumerate(FORCES):
        start = index * FORCE_TIME
        edges = [start, start + FORCE_TIME] if start > 0 else [start + FORCE_TIME]
        lines += source(name, name, step_pwl(vdd, edges, start_high=start == 0))

    # The clocks run over the last 100 ns of each level, where it is read. A detector that
    # is not held would move vctrl by volts in that time, and the quiet part runs in long steps.
    windows = [((index + 1) * FORCE_TIME - FORCE_CLOCKED, (index + 1) * FORCE_TIME)
               for index in range(len(FORCES))]
    lines += source("ref", "ref", clock_pwl(windows, F_REF, vdd))
    lines += source("fb", "fb", clock_pwl([(start + FB_DELAY, stop) for start, stop in windows],
                                          fb_frequency, vdd))
    lines += source("clk", "clk125", clock_pwl(windows, F_REF / 2, vdd))
    for bit in range(5):
        lines += source(f"band{bit}", f"band{bit}", "0")
    lines += source("single", "single", "0")
    lines += ["",
              "* bias, its current outputs into diode loads",
              "Xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias",
              f"XLdiv ibias_div ibias_div 0 0 {BIAS_LOAD}",
              f"XLbuf ibias_buf ibias_buf 0 0 {BIAS_LOAD}",
              "",
              "* held detector, pump and filter",
              "Xpfd ref fb hold up upb dn dnb vdd 0 pfd",
              "Xcp up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high",
              "+ v035 v060 v085 iref vctrl vdd 0 charge_pump",
              "Xlf vctrl 0 loop_filter",
              "",
              "* varactor array and monitor on vctrl",
              "* The tank is held at its common mode through 1 kohm a side, without the pair and",
              "* the coil, because a ringing tank would hold the run at picosecond steps.",
              "Xtank outp outn vctrl band4 band3 band2 band1 band0 single vdd 0 tank_tuning",
              "Rtankp outp common 1k",
              "Rtankn outn common 1k",
              f"Vcommon common 0 {0.45 * vdd:.4f}",
              "Xmon vctrl v035 v085 clk125 high low vdd 0 vctrl_monitor",
              "Chigh high 0 5f",
              "Clow low 0 5f",
              "",
              f".ic v(vctrl)={FORCE_START} v(xlf.zero)={FORCE_START}",
              ".options method=trap",
              ".control",
              f"tran 20p {stop:.6e} 0 2n",
              "wrdata force.txt v(vctrl) v(v035) v(v060) v(v085)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def monitor_deck(corner):
    vdd = corner["vdd"]
    low = 7 / 24 * vdd
    high = 17 / 24 * vdd
    first_end = MONITOR_RAMP
    second_start = first_end + MONITOR_JUMP
    stop = second_start + MONITOR_RAMP
    ramp = (f"pwl(0 {low + MONITOR_SPAN:.4f} {first_end:.6e} {low - MONITOR_SPAN:.4f} "
            f"{second_start:.6e} {high - MONITOR_SPAN:.4f} {stop:.6e} {high + MONITOR_SPAN:.4f})")
    lines = ["* Monitor trip points and kickback",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             "",
             f"Vdd vdd 0 {vdd}"]
    lines += source("en", "en", f"{vdd}")
    lines += source("clk", "clk125", f"pulse(0 {vdd} 1n {EDGE} {EDGE} "
                                     f"{1 / F_REF - EDGE:.4e} {2 / F_REF:.4e})")
    lines += source("ramp", "ramp", ramp)
    lines += ["",
              "Xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias",
              f"XLdiv ibias_div ibias_div 0 0 {BIAS_LOAD}",
              f"XLbuf ibias_buf ibias_buf 0 0 {BIAS_LOAD}",
              f"XLref iref iref 0 0 {BIAS_LOAD}",
              "",
              "* the ammeter reads the charge that the monitor draws from vctrl",
              "Vmeter ramp vctrl 0",
              "Xmon vctrl v035 v085 clk125 high low vdd 0 vctrl_monitor",
              "Chigh high 0 5f",
              "Clow low 0 5f",
              "",
              ".options method=trap",
              ".control",
              f"tran 20p {stop:.6e} 0 0.2n",
              "wrdata monitor.txt v(vctrl) v(v035) v(v085) v(clk125) v(high) v(low) i(Vmeter)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", (0.0, first_end), (second_start, stop)


def check_transistors(corner, decks):
    parents = [ROOT / "circuits" / f"{name}.spice" for name in PARENTS]
    found = netcheck.transistor_only(corner["netlist"], parents, decks)
    if found:
        for line in found:
            spice.progress("behavioural: " + line)
        raise spice.SimulationError(f"the decks hold {len(found)} behavioural element(s)")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def top_frequency(corner, folder):
    state = rail.settled(corner, folder / "rail")
    text, settle = osc_deck(corner, 7.0e9, state)
    check_transistors(corner, [text])
    spice.run(text, folder, "osc")
    result = {}
    for name in ("low", "high"):
        wave = spice.read_wrdata(folder / f"osc_{name}.txt", ["vd"])
        result[name] = measure.frequency(wave["time"], wave["vd"], skip=settle, min_periods=5)
    return result


def counter_figures(corner, folder, tap_frequency):
    vdd = corner["vdd"]
    wave = spice.read_wrdata(folder / "counter.txt", COUNTER_COLUMNS)
    time = wave["time"]
    if time[-1] < COUNTER_STOP * 0.999:
        raise spice.SimulationError(f"the counter run ends at {time[-1]:g} s")

    def value_at(when):
        return read_count([np.interp(when, time, wave[column]) for column in COUNT_COLUMNS], vdd)

    # reference divider
    clk125 = measure.frequency(time, wave["clk125"], skip=2e-9, level=vdd / 2, min_periods=5)
    if abs(clk125 * 2 / F_REF - 1) > 1e-3:
        raise spice.SimulationError(f"clk125 runs at {clk125 / 1e6:.3f} MHz")

    # windows and the held count
    # Enable is read at the selected clock, where the gating takes place, and the selected
    # clock must carry every edge of its input.
    windows = {"tap": (TAP_START - 1e-9, SELECT_AT), "fb": (SELECT_AT + 1e-9, FB_STOP + 1e-9)}
    tap_edges, fb_edges = [gated_edges(time, wave["cclk"], wave["enable"], vdd, *windows[name])
                           for name in ("tap", "fb")]
    mux_error = sum(edge_difference(time, wave[name], wave["cclk"], vdd, *windows[name])
                    for name in ("tap", "fb"))
    if mux_error:
        spice.progress(f"the clock select lost or added {mux_error} edges")
    after_tap = value_at(READ_TAP)
    after_fb = value_at(READ_FB)
    held = value_at(READ_HELD)
    cleared = value_at(READ_CLEAR)
    reads = [(PRESET, after_tap), (after_tap, after_fb), (after_fb, held), (0, cleared)]
    expected = [tap_edges, fb_edges, 0, 0]
    for label, (before, after), edges in zip(["tap window", "fb window", "held window", "clear"],
                                             reads, expected):
        spice.progress(f"{label}: {before} to {after}, {count_step(before, after)} counts "
                       f"for {edges} gated edges")
    # supply power while counting fb, as in lock
    inside = (time >= GATE_FB[0]) & (time <= GATE_FB[1])
    power = -np.trapezoid(wave["idd"][inside], time[inside]) / (GATE_FB[1] - GATE_FB[0]) * vdd

    spice.figure("tap_frequency_ghz", tap_frequency / 1e9, "{:.4f}")
    spice.figure("counter_lock_power_mw", power * 1e3, "{:.3f}")
    spice.figure("clk125_mhz", clk125 / 1e6, "{:.3f}")
    spice.figure("count_error", count_error(reads, expected) + mux_error, "{:d}")


def force_figures(corner, folder):
    wave = spice.read_wrdata(folder / "force.txt", FORCE_COLUMNS)
    time = wave["time"]
    vctrl, taps = [], []
    for index, (_, tap, target) in enumerate(FORCES):
        when = (index + 1) * FORCE_TIME - FORCE_READ_BEFORE
        if time[-1] < when:
            raise spice.SimulationError(f"the force run ends at {time[-1]:g} s")
        vctrl.append(float(np.interp(when, time, wave["vctrl"])))
        taps.append(float(np.interp(when, time, wave[tap])))
        spice.progress(f"{tap}: tap {taps[-1]:.4f} V, vctrl {vctrl[-1]:.4f} V after 1 us")
    spice.figure("force_error_mv", force_error(vctrl, taps) * 1e3, "{:.2f}")

    # distance from the ideal ladder fractions, for the trim's reading of the gain
    ideal = [level / 1.2 * corner["vdd"] for _, _, level in FORCES]
    spice.figure("force_level_error_mv", force_error(vctrl, ideal) * 1e3, "{:.2f}")


def monitor_figures(corner, folder, first, second):
    vdd = corner["vdd"]
    wave = spice.read_wrdata(folder / "monitor.txt", MONITOR_COLUMNS)
    time = wave["time"]

    # the low flag sets on the falling ramp, the high flag on the rising one
    low = trip_point(time, wave["vctrl"], wave["low"], wave["clk125"], vdd, *first)
    high = trip_point(time, wave["vctrl"], wave["high"], wave["clk125"], vdd, *second)
    low_trip = sum(low) / 2
    high_trip = sum(high) / 2
    low_ref = float(np.interp(time[-1], time, wave["v035"]))
    high_ref = float(np.interp(time[-1], time, wave["v085"]))
    kick = max(kick_voltage(time, wave["current"], wave["clk125"], vdd, *first),
               kick_voltage(time, wave["current"], wave["clk125"], vdd, *second))
    spice.figure("monitor_low_trip_v", low_trip, "{:.4f}")
    spice.figure("monitor_low_offset_mv", (low_trip - low_ref) * 1e3, "{:.2f}")
    spice.figure("monitor_high_trip_v", high_trip, "{:.4f}")
    spice.figure("monitor_high_offset_mv", (high_trip - high_ref) * 1e3, "{:.2f}")
    spice.figure("monitor_resolution_mv", max(abs(low[0] - low[1]), abs(high[0] - high[1])) * 1e3,
                 "{:.2f}")
    spice.figure("monitor_kick_mv", kick * 1e3, "{:.3f}")

    # load on vctrl, skipping the first 100 ns of each ramp
    load = max(input_capacitance(time, wave["current"], wave["vctrl"], start + 100e-9, stop)
               for start, stop in (first, second))
    spice.figure("monitor_cin_ff", load * 1e15, "{:.2f}")


def main():
    corner = spice.corner()
    folder = corner["dir"] / "cal"
    spice.progress(f"cal bench, {corner['name']}, {corner['vdd']} V, {corner['temp']} C")
    before = child_cpu()

    # highest tap frequency from band 0 at both rails
    frequencies = top_frequency(corner, folder)
    rail = max(frequencies, key=frequencies.get)
    top = frequencies[rail]
    spice.progress(f"band 0: {frequencies['low'] / 1e9:.4f} GHz at vss, "
                   f"{frequencies['high'] / 1e9:.4f} GHz at vdd")
    spice.figure("top_frequency_ghz", top / 1e9, "{:.4f}")

    # counter, forced vctrl and monitor
    counter = counter_deck(corner, top / 4)
    force = force_deck(corner, top / 16)
    monitor, first, second = monitor_deck(corner)
    check_transistors(corner, [counter, force, monitor])
    spice.progress("running the counter, force and monitor decks")
    spice.run_many([(counter, folder, "counter"), (force, folder, "force"),
                    (monitor, folder, "monitor")])
    counter_figures(corner, folder, top / 4)
    force_figures(corner, folder)
    monitor_figures(corner, folder, first, second)
    spice.progress(f"ngspice took {child_cpu() - before:.0f} CPU seconds")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"cal bench failed: {error}")
        sys.exit(1)
