"""Pump gain and static phase bench"""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402

PERIOD = 4e-9
EDGE = 50e-12
SOURCE_OHMS = 50
HOLD_RELEASE = 0.5e-9
UNIT_CURRENT = 12.5e-6
REFERENCE_UNITS = 2

CODES = (0, 16, 31)
VCTRL = (0.35, 0.45, 0.60, 0.75, 0.85)
PHASE_VCTRL = (0.35, 0.60, 0.85)
MARGIN_CODES = (0, 31)

# Device groups of the static phase allocation, by cell and instance name
# The detector's input stages count with its flip-flops, whose edges they make.
MISMATCH_GROUPS = {
    "detector_flops": (("pfd", r"X(F|A|D|H)\w*"), ("pfd_input", r"XI\w*")),
    "detector_outputs": (("pfd", r"XO\w*"),),
    "drivers_rails": (("charge_pump", r"X(DA|DB|UA|UB|GNP|GND|GNR|GNC|GLN|GLD|GLR|GLC)\w*"),),
    "sources": (("charge_pump", r"X(MP|GP)\w*"),),
    "sinks_switches": (("charge_pump", r"X(MN|GN[0-4]|UO|UD|DO|DD)\w*"),),
    "replica": (("charge_pump", r"X(R|AR|BN|BP|CZ|CLP)\w*"),),
}
KIT_DEVICE = re.compile(r"\b(sg13_\w+|rppd|rsil|rhigh|cap_cmim)\b")
MARGIN_VCTRL = (0.35, 0.85)
LOCK_RANGE = (0.45, 0.75)

# Share of (8 + code) pump units that the trim constant takes as the gain near lock. A unit is
# half the bias generator's reference, which follows v060 over rppd, so the spread of supply and
# rppd cancels in the trim and is left out of the share.
GAIN_SHARE = 0.86

# A pair of runs shares its history with ref and fb aligned and differs only in the fb edge of
# the measured cycle (late when positive). A constant offset would let vctrl drift by a
# different amount in each run, and the pump's output conductance would then enter the gain.
# The detector is released before the first edge, so every history cycle pumps. Keep three,
# because the replica loop and the switch rails carry charge between cycles, and with two the
# zero of code 31 at 0.35 V moves by 2 ps.
CYCLES = 3
MEASURED = 3
WINDOW_BEFORE = 1e-9
STEP = 20e-12

# Keep the 10 ps cap, because a coarser one moves the gain share by 1 to 2 %
MAX_STEP = 10e-12

# The static phase is the zero with fb carrying its offset on every edge, as in lock, since the
# switch rails and the replica loop carry charge from cycle to cycle. Each offset's history runs
# up to the last edge's window and hands its node voltages to the measured run over that window
# as .ic. The history's step is left to the error control at reltol 1e-3 and the measured run
# caps its step at 20 ps. At typ the nine zeros came within 0.4 ps of runs at the full deck's
# steps throughout. Seven edges move a zero at slow by 0.8 ps against eight, and at eight the zero
# at code 31 and 0.85 V there still moves by about 0.8 ps an edge and settles about 2 ps further
# out (-15.7 ps at 8 edges, -17.3 at 12, -17.6 at 16).
HISTORY_RELTOL = 1e-3
STATIC_MAX_STEP = 20e-12
HELD_EDGES = 8

# A run's vctrl must start at its point. A history's vctrl, which is written only at its end,
# moves up to 40 mV from it (code 31 at slow with -40 C: seven offset edges land on the filter's
# 1 pF ahead of its 12 kohm and 22 pF), while a run whose operating point failed starts near
# 0 V, so HELD_DRIFT tells them apart at every point from 0.35 V up.
START_TOLERANCE = 1e-3
HELD_DRIFT = 0.15
START_PROBES = ("i(Vmeas)", "i(Viref)", "v(vctrl)")

# The detector's nodes that float at the start, with every gate around them off: the reset
# AND's two series middles and the flip-flops' stacks. At slow with -40 C ngspice found no
# operating point without a start for them, fell back to a transient op that drops the .ic
# lines, and ran the point from vctrl near 0 V. The values are those they settle to.
def detector_nodeset(vdd):
    return (f".nodeset v(xpfd.and_left)={vdd} v(xpfd.and_right)={vdd} v(xpfd.ref_stack)=0 "
            f"v(xpfd.fb_stack)=0")


# Loads on the bias outputs that this bench does not use
BIAS_LOAD = "sg13_lv_nmos w=4u l=2u ng=2 m=4 as=1.36p ad=0.76p ps=9.36u pd=4.76u"


def edge_time(index, offset=0.0):
    return 1e-9 + index * PERIOD + offset


# Hand the history over where the last edge's window opens
HELD_MEASURED = HELD_EDGES - 1
HELD_FORK = edge_time(HELD_MEASURED) - WINDOW_BEFORE


def edge_count(held):
    return HELD_EDGES if held else CYCLES + 1


def fb_wave(vdd, offset, start=0.0, held=False):
    """fb's pwl points from start on, with time counted from start, while fb is low there.

    The offset moves the measured edge alone, or every edge when held.
    """
    points = [(0.0, 0.0)]
    for index in range(edge_count(held)):
        rise = edge_time(index, offset if held or index == MEASURED else 0.0)
        fall = rise + PERIOD / 2
        if fall + EDGE <= start:
            continue
        if rise < start:
            raise ValueError(f"fb is not low at {start * 1e9:.3f} ns")
        points += [(rise - start, 0.0), (rise + EDGE - start, vdd), (fall - start, vdd),
                   (fall + EDGE - start, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def clocks(vdd, offset, start=0.0, held=False):
    """The ref, fb and hold sources through 50 ohm, with time counted from start."""
    if 0 < start < HOLD_RELEASE + EDGE:
        raise ValueError(f"a deck from {start * 1e9:.3f} ns starts inside the hold release")
    first = next(index for index in range(edge_count(held)) if edge_time(index) >= start)
    delay = edge_time(first) - start
    hold = f"pwl(0 {vdd} {HOLD_RELEASE} {vdd} {HOLD_RELEASE + EDGE} 0)" if start == 0 else "0"
    return (f"Vref ref_source 0 pulse(0 {vdd} {delay * 1e9:.6g}n {EDGE} {EDGE} {PERIOD / 2 - EDGE} "
            f"{PERIOD})\n"
            f"Rref ref_source ref {SOURCE_OHMS}\n"
            f"Vfb fb_source 0 pwl({fb_wave(vdd, offset, start, held)})\n"
            f"Rfb fb_source fb {SOURCE_OHMS}\n"
            f"Vhold hold_source 0 {hold}\n"
            f"Rhold hold_source hold {SOURCE_OHMS}\n")


def control(name, node, level, vdd):
    return (f"V{name} {node}_source 0 {level * vdd:.4g}\n"
            f"R{name} {node}_source {node} {SOURCE_OHMS}\n")


def point_name(code, vctrl):
    return f"c{code:02d}_v{round(vctrl * 100):03d}"


def gain_deck(setup, vctrl, code, offset, data_file, probes=("i(Vmeas)", "i(Viref)")):
    """Deck of the PFD, pump, bias and filter at one vctrl, code and fb offset.

    setup is the dict of spice.corner(). The deck writes probes with wrdata into data_file,
    by default the pump's output current i(Vmeas) and its reference current i(Viref).
    """
    return offsets_deck(setup, vctrl, code, [(offset, data_file)], probes)


def offsets_deck(setup, vctrl, code, runs, probes=("i(Vmeas)", "i(Viref)")):
    """Deck as gain_deck with one transient for each (offset, data_file) of runs.

    The runs share one ngspice session and load the kit once. Between them only the fb
    source is altered, so each run starts from its own operating point as a deck of its own.
    """
    if not runs:
        raise ValueError("a pump deck needs at least one fb offset")
    vdd = setup["vdd"]
    late = " and ".join(f"{run_offset * 1e12:.2f}" for run_offset, _ in runs)
    stop = edge_time(MEASURED) + PERIOD - WINDOW_BEFORE
    transient = f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}"
    return deck(setup, vctrl, code,
                f"Pump charge at vctrl = {vctrl} V, code {code}, fb {late} ps late",
                clocks(vdd, runs[0][0]), f".ic v(vctrl)={vctrl} v(xlf.zero)={vctrl}",
                "method=trap reltol=1e-4", offset_runs(vdd, runs, transient, probes))


def history_deck(setup, vctrl, code, runs):
    """Deck of the history up to HELD_FORK for each (offset, state_file) of runs.

    fb carries the offset on every edge. Between the runs only fb is altered, so each starts
    from its own operating point. The step is capped at a period only, which leaves it to the
    error control. A run writes every vector over its last stretch, whose last row is the
    state at the fork.
    """
    if not runs:
        raise ValueError("a history deck needs at least one fb offset")
    vdd = setup["vdd"]
    transient = f"tran 1p {HELD_FORK:.6e} {HELD_FORK - WINDOW_BEFORE / 2:.6e} {PERIOD:.3g}"
    commands = ["set wr_vecnames", "set wr_singlescale"]
    for index, (offset, state_file) in enumerate(runs):
        if index:
            commands.append(f"alter @vfb[pwl] = [ {fb_wave(vdd, offset, 0.0, True)} ]")
        commands += [transient, f"wrdata {state_file} all"]
    late = " and ".join(f"{offset * 1e12:.2f}" for offset, _ in runs)
    return deck(setup, vctrl, code,
                f"Pump history at vctrl = {vctrl} V, code {code}, fb {late} ps late on every "
                f"edge, up to the window", clocks(vdd, runs[0][0], 0.0, True),
                f".ic v(vctrl)={vctrl} v(xlf.zero)={vctrl}",
                f"method=trap reltol={HISTORY_RELTOL:g}", commands)


def continued_deck(setup, vctrl, code, state, offset, data_file,
                   probes=("i(Vmeas)", "i(Viref)")):
    """Deck of one transient over the last edge's window from state, time counted from there.

    state holds the history's vectors at HELD_FORK (read_state).
    """
    vdd = setup["vdd"]
    transient = f"tran 1p {PERIOD:.6e} 0 {STATIC_MAX_STEP:.3g}"
    return deck(setup, vctrl, code,
                f"Pump charge at vctrl = {vctrl} V, code {code}, fb {offset * 1e12:.2f} ps late "
                f"on every edge, from the history at {HELD_FORK * 1e9:g} ns",
                clocks(vdd, offset, HELD_FORK, True), state_ic(state), "method=trap reltol=1e-4",
                offset_runs(vdd, [(offset, data_file)], transient, probes, HELD_FORK, True))


def offset_runs(vdd, runs, transient, probes, start=0.0, held=False):
    """Control lines of one transient for each (offset, data_file), with fb altered between."""
    written = " ".join(probes)
    commands = [transient, f"wrdata {runs[0][1]} {written}"]
    for run_offset, data_file in runs[1:]:
        commands += [f"alter @vfb[pwl] = [ {fb_wave(vdd, run_offset, start, held)} ]", transient,
                     f"wrdata {data_file} {written}"]
    return commands


def code_bits(code):
    """The five bits of a pump code, least significant first."""
    if not 0 <= code <= 31:
        raise ValueError(f"pump code {code} is outside 0 to 31")
    return [(code >> k) & 1 for k in range(5)]


def deck(setup, vctrl, code, title, sources, initial, options, commands):
    """Deck of the PFD, pump, bias and filter around the clock sources, .ic line and commands."""
    vdd = setup["vdd"]
    bits = "".join(control(f"code{k}", f"code{k}", level, vdd)
                   for k, level in enumerate(code_bits(code)))
    forces = "".join(control(name, name, 0, vdd)
                     for name in ("force_low", "force_mid", "force_high"))
    commands = "\n".join(commands)
    return f"""* {title}
.include {setup['header']}
.include {setup['netlist']}

* Supply and static controls
Vdd vdd 0 {vdd}
{control('en', 'en', 1, vdd)}{bits}{forces}
* Bias, its unused outputs into diode loads
Xbias en bias_iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias
Viref bias_iref iref 0
XLdiv ibias_div ibias_div 0 0 {BIAS_LOAD}
XLbuf ibias_buf ibias_buf 0 0 {BIAS_LOAD}

* Clocks through 50 ohm with 50 ps edges
{sources}
* Detector, pump and filter
Xpfd ref fb hold up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high
+ v035 v060 v085 iref pump vdd 0 charge_pump
Vmeas pump vctrl 0
Xlf vctrl 0 loop_filter
* The PLL's route estimates between the detector and the pump, and on vctrl
Cwup up 0 2f
Cwupb upb 0 2f
Cwdn dn 0 2f
Cwdnb dnb 0 2f
Cwvctrl vctrl 0 10f
{initial}
{detector_nodeset(vdd)}

.options {options}
.control
{commands}
.endc
.end
"""


def read_state(path, fork=HELD_FORK):
    """Every vector's value at the fork, from the last row of a history run's state_file."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(lines) < 2 or not names or names[0] != "time":
        raise spice.SimulationError(f"{path}: no row under a line of vector names")
    try:
        values = [float(value) for value in lines[-1].split()]
    except ValueError:
        raise spice.SimulationError(f"{path}: unparsed last row") from None
    if len(values) != len(names):
        raise spice.SimulationError(
            f"{path}: last row has {len(values)} values for {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{path}: last row has non-finite values")
    if abs(values[0] - fork) > 1e-15:
        raise spice.SimulationError(f"{path} ends at {values[0] * 1e9:.4f} ns, "
                                    f"not at {fork * 1e9:.4f} ns")
    state = dict(zip(names[1:], values[1:]))
    missing = [name for name in ("vctrl", "vmeas#branch", "viref#branch") if name not in state]
    if missing:
        raise spice.SimulationError(f"{path} lacks {' '.join(missing)}")
    return state


def state_ic(state):
    """.ic lines that hold each node at its value in state, except nodes that a source sets.

    Names with # are branch currents and device-internal nodes, which .ic cannot reach; the
    held operating point solves them from the nodes around them.
    """
    held = [f"v({name})={value:.10e}" for name, value in state.items()
            if "#" not in name and name not in ("time", "vdd") and not name.endswith("_source")]
    return ".ic " + "\n+ ".join(" ".join(held[k:k + 6]) for k in range(0, len(held), 6))


def continued(record, state, fork=HELD_FORK):
    """A measured run's record on the history's clock, with its first row from the history.

    The first row is the held operating point, where the source currents are those of the
    holding and not of the circuit, so the history's currents at the fork stand in for them.
    """
    time = record["time"]
    if len(time) == 0 or time[0] != 0.0:
        raise spice.SimulationError("a measured run's record does not start at 0")
    current, reference = record["current"].copy(), record["reference"].copy()
    current[0], reference[0] = state["vmeas#branch"], state["viref#branch"]
    return {"time": time + fork, "current": current, "reference": reference}


def measured_cycle(time, *waves, measured=MEASURED):
    """Mask of the measured reference cycle, after checking the waveforms."""
    if not all(np.all(np.isfinite(wave)) for wave in (time, *waves)):
        raise spice.SimulationError("pump waveform has non-finite samples")
    start = edge_time(measured) - WINDOW_BEFORE
    inside = (time >= start) & (time <= start + PERIOD)
    if inside.sum() < 100:
        raise spice.SimulationError(f"too few points around reference edge {measured}")
    return inside


def charge(data, measured=MEASURED):
    """Net charge into vctrl over the measured reference cycle."""
    time, current = data["time"], data["current"]
    inside = measured_cycle(time, current, measured=measured)
    return float(np.trapezoid(current[inside], time[inside]))


def unit_current(data, measured=MEASURED):
    """Pump unit current over the measured cycle, from the reference current."""
    time, reference = data["time"], data["reference"]
    inside = measured_cycle(time, reference, measured=measured)
    mean = np.trapezoid(reference[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if not 0.5 * UNIT_CURRENT < mean / REFERENCE_UNITS < 2 * UNIT_CURRENT:
        raise spice.SimulationError(f"reference current {mean * 1e6:.2f} uA is not near 25 uA")
    return float(mean / REFERENCE_UNITS)


def check_start(data, vctrl, tolerance=START_TOLERANCE):
    """Fail unless a run's vctrl record starts at the point's vctrl.

    When ngspice finds no operating point it falls back to a transient op, which drops the
    .ic lines, and the run then starts wherever that op leaves vctrl.
    """
    record = data.get("vctrl")
    if record is None or len(record) == 0 or not np.isfinite(record[0]):
        raise spice.SimulationError("a pump run has no vctrl record")
    if abs(record[0] - vctrl) > tolerance:
        raise spice.SimulationError(
            f"a pump run starts at vctrl = {record[0]:.4f} V, not at {vctrl:.4f} V")


def zero_offset(offsets, charges, current):
    """Offset of zero net charge on the line through two points, and the slope there."""
    if offsets[1] == offsets[0]:
        raise spice.SimulationError("the two offsets of a zero solve are equal")
    slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])

    # Reject a slope outside a quarter to twice the nominal current as a broken run
    if not 0.25 * current < slope < 2 * current:
        raise spice.SimulationError(
            f"charge slope {slope * 1e6:.1f} uA is not near the pump current of {current * 1e6:.1f} uA")
    return offsets[1] - charges[1] / slope, slope


def farthest(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise spice.SimulationError("no finite values to pick the worst from")
    return max(values, key=abs)


def gain_deviation(gains, share=GAIN_SHARE):
    """Largest deviation of gains (shares of the nominal current) from share, in percent."""
    return farthest(100 * (gain / share - 1) for gain in gains)


def measure(setup, points, tag="pump"):
    """Zero offset (s), gain (A) and unit current (A) at each (code, vctrl) point.

    Two runs a point, at fb offsets of -STEP and +STEP on the measured edge, in one deck.
    """
    folder = setup["dir"]
    offsets = (-STEP, STEP)
    jobs = []
    for code, vctrl in points:
        name = f"{tag}_{point_name(code, vctrl)}"
        runs = [(offset, f"{name}_{side}.txt") for side, offset in zip("mp", offsets)]
        jobs.append((offsets_deck(setup, vctrl, code, runs, START_PROBES), folder, name))
    spice.run_many(jobs)

    results = {}
    for code, vctrl in points:
        name = f"{tag}_{point_name(code, vctrl)}"
        data = [spice.read_wrdata(folder / f"{name}_{side}.txt",
                                  ["current", "reference", "vctrl"]) for side in "mp"]
        for run in data:
            check_start(run, vctrl)
        unit = unit_current(data[0])
        phase, slope = zero_offset(offsets, [charge(run) for run in data], (8 + code) * unit)
        results[(code, vctrl)] = (phase, slope, unit)
    return results


def measure_held(setup, points, tag="held"):
    """Zero offset (s), slope (A) and unit current (A) at each point, with fb's offset held.

    Each offset's history runs on its own up to HELD_FORK, both offsets of a point in one
    deck, then each offset's last window runs from its history's state.
    """
    folder = setup["dir"]
    offsets = (-STEP, STEP)
    names = {(point, side): f"{tag}_{point_name(*point)}_{side}"
             for point in points for side in "mp"}

    # Run both offsets' histories of each point
    jobs = []
    for code, vctrl in points:
        runs = [(offset, f"{names[(code, vctrl), side]}_state.txt")
                for side, offset in zip("mp", offsets)]
        jobs.append((history_deck(setup, vctrl, code, runs), folder,
                     f"{tag}_{point_name(code, vctrl)}_history"))
    spice.run_many(jobs)
    states = {key: read_state(folder / f"{name}_state.txt") for key, name in names.items()}
    for (point, _), state in states.items():
        if abs(state["vctrl"] - point[1]) > HELD_DRIFT:
            raise spice.SimulationError(
                f"a pump history ends at vctrl = {state['vctrl']:.4f} V, not near {point[1]:.4f} V")

    # Run each offset's last window from its history's state
    jobs = []
    for (point, side), name in names.items():
        offset = offsets["mp".index(side)]
        jobs.append((continued_deck(setup, point[1], point[0], states[point, side], offset,
                                    f"{name}.txt"), folder, name))
    spice.run_many(jobs)

    # Solve each point's zero from its two records on the history's clock
    results = {}
    for point in points:
        data = [continued(spice.read_wrdata(folder / f"{names[point, side]}.txt",
                                            ["current", "reference"]), states[point, side])
                for side in "mp"]
        unit = unit_current(data[0], HELD_MEASURED)
        charges = [charge(run, HELD_MEASURED) for run in data]
        phase, slope = zero_offset(offsets, charges, (8 + point[0]) * unit)
        results[point] = (phase, slope, unit)
    return results


def margin_deck(setup, code_levels, data_file, dump_file="dump.txt"):
    """Operating points with the detector held and vctrl driven, at each (code, vctrl).

    Each point writes every unit's drain-source and saturation voltage into data_file, one
    line of 'name = value' a quantity, and the dump node's offset from vctrl into dump_file.
    """
    vdd = setup["vdd"]
    sources = (f"Vref ref 0 0\nVfb fb 0 0\nVhold hold_source 0 {vdd}\n"
               f"Rhold hold_source hold {SOURCE_OHMS}\n")
    commands = []
    for code, vctrl in code_levels:
        commands += [f"alter @vcode{k}[dc] = {level * vdd:.4g}"
                     for k, level in enumerate(code_bits(code))]
        commands += [f"alter @vdrive[dc] = {vctrl}", "op",
                     "let dump_offset = v(xcp.dump) - v(vctrl)",
                     f"echo {point_name(code, vctrl)} = $&dump_offset >> {dump_file}"]
        for unit in units(code):
            kind = "sg13_lv_pmos" if unit == "xrp" or unit.startswith("xmp") else "sg13_lv_nmos"
            device = f"@n.xcp.{unit}.n{kind}"
            for quantity in ("vds", "vdss"):
                commands.append(f"echo {point_name(code, vctrl)} {unit} {quantity} = "
                                f"$&{device}[{quantity}] >> {data_file}")
    return deck(setup, code_levels[0][1], code_levels[0][0],
                "Pump units' margin to saturation, detector held", sources,
                f"Vdrive vctrl 0 {code_levels[0][1]}", "reltol=1e-4", commands)


def units(code):
    """The unit sources and sinks that conduct at code, the replica's among them."""
    groups = ["8"] + [str(k) for k, bit in enumerate(code_bits(code)) if bit]
    return ([f"xmp{group}" for group in groups] + ["xrp"] +
            [f"xmn{group}" for group in groups] + ["xrn"])


def read_margins(path):
    """Smallest margin to saturation of the sources and of the sinks at each point, in V."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 5 or words[3] != "=":
            raise spice.SimulationError(f"{path}: unparsed line '{line}'")
        try:
            values[tuple(words[:3])] = abs(float(words[4]))
        except ValueError:
            raise spice.SimulationError(f"{path}: unparsed value in '{line}'") from None
    if not all(np.isfinite(value) for value in values.values()):
        raise spice.SimulationError(f"{path}: a unit's voltage is not finite")
    margins = {}
    for point, unit, _ in values:
        vdss = values.get((point, unit, "vdss"))
        vds = values.get((point, unit, "vds"))
        if vds is None or vdss is None:
            raise spice.SimulationError(f"{path}: {unit} at {point} lacks vds or vdss")
        side = "sink" if unit == "xrn" or unit.startswith("xmn") else "source"
        key = (point, side)
        margins[key] = min(margins.get(key, np.inf), vds - vdss)
    return margins


def read_dump_offsets(path):
    """The dump node's offset from vctrl at each point, in V."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    offsets = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise spice.SimulationError(f"{path}: unparsed line '{line}'")
        try:
            offsets[words[0]] = float(words[2])
        except ValueError:
            raise spice.SimulationError(f"{path}: unparsed value in '{line}'") from None
        if not np.isfinite(offsets[words[0]]):
            raise spice.SimulationError(f"{path}: the offset at {words[0]} is not finite")
    return offsets


def check_units(values_path, code_levels):
    """Fail unless every conducting unit of each point was written."""
    written = {tuple(line.split()[:2]) for line in Path(values_path).read_text().splitlines()}
    for code, vctrl in code_levels:
        missing = [unit for unit in units(code) if (point_name(code, vctrl), unit) not in written]
        if missing:
            raise spice.SimulationError(f"the margin run wrote no {' '.join(missing)} at "
                                        f"{point_name(code, vctrl)}")


def report_margins(setup):
    """Print each side's smallest margin to saturation at codes 0 and 31, both window ends."""
    code_levels = [(code, vctrl) for code in MARGIN_CODES for vctrl in MARGIN_VCTRL]
    folder = setup["dir"]
    for name in ("margins.txt", "dump.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(margin_deck(setup, code_levels, "margins.txt", "dump.txt"), folder, "margins")
    margins = read_margins(folder / "margins.txt")
    check_units(folder / "margins.txt", code_levels)
    expected = {(point_name(*point), side) for point in code_levels for side in ("source", "sink")}
    if set(margins) != expected:
        raise spice.SimulationError("the margin run did not cover every code and window end")
    for (point, side), margin in sorted(margins.items()):
        spice.figure(f"margin_{side}_{point}_mv", 1e3 * margin)
    spice.figure("margin_min_mv", 1e3 * min(margins.values()))

    # Print the dump node's offset from vctrl at the same points
    offsets = read_dump_offsets(folder / "dump.txt")
    if set(offsets) != {point_name(*point) for point in code_levels}:
        raise spice.SimulationError("the margin run did not write the dump offset at every point")
    for point, offset in sorted(offsets.items()):
        spice.figure(f"dump_offset_{point}_mv", 1e3 * offset)


def report_static_phase(setup, results=None):
    """Print the static phase with the offset held, at the window ends and middle."""
    points = [(code, vctrl) for code in CODES for vctrl in PHASE_VCTRL]
    if results is None:
        spice.progress(f"pump: {setup['name']}, seed {setup['seed']}, {len(points)} points, "
                       f"offsets +-{STEP * 1e12:.0f} ps on every edge, static phase alone")
        results = measure_held(setup, points)

    # Report each point's zero, and the unit current of the first
    for (code, vctrl), (phase, slope, unit) in results.items():
        spice.progress(f"code {code:2d}, vctrl {vctrl:.2f} V: zero at {phase * 1e12:7.2f} ps "
                       f"with the offset held, slope {slope * 1e6:6.1f} uA")
    spice.figure("unit_ua", 1e6 * results[points[0]][2])

    # Keep the static phase farthest from zero over codes and the three window points
    spice.figure("static_phase_ps", 1e12 * farthest(phase for phase, _, _ in results.values()))


def report_full(setup):
    """Print the gains, the static phase with the offset held and the units' margins."""
    points = [(code, vctrl) for code in CODES for vctrl in VCTRL]
    held = [(code, vctrl) for code in CODES for vctrl in PHASE_VCTRL]
    spice.progress(f"pump: {setup['name']}, {len(points)} gain points and {len(held)} static "
                   f"phase points, offsets +-{STEP * 1e12:.0f} ps")
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        gains = pool.submit(measure, setup, points)
        phases = pool.submit(measure_held, setup, held)
        margins = pool.submit(report_margins, setup)
        results, held_results = gains.result(), phases.result()
        margins.result()

    # Report each point as a share of its own units
    shares = {}
    for (code, vctrl), (_, slope, unit) in results.items():
        shares[(code, vctrl)] = slope / ((8 + code) * unit)
        spice.progress(f"code {code:2d}, vctrl {vctrl:.2f} V: gain {slope * 1e6:6.1f} uA "
                       f"({100 * shares[(code, vctrl)]:.1f} % of {8 + code} units of "
                       f"{unit * 1e6:.2f} uA)")
        spice.figure(f"gain_{point_name(code, vctrl)}_pct", 100 * shares[(code, vctrl)])
    report_static_phase(setup, held_results)

    # Compare the gains with the trim's share over the lock range and the whole window
    lock = [share for (code, vctrl), share in shares.items()
            if LOCK_RANGE[0] <= vctrl <= LOCK_RANGE[1]]
    spice.figure("gain_dev_lock_pct", gain_deviation(lock))
    spice.figure("gain_dev_window_pct", gain_deviation(shares.values()))


def mismatch_group(setup):
    """The setup with mismatch left on one device group only, where PUMP_MISMATCH_GROUP names one.

    A copy of the netlist in the run folder sets mm_ok=0 on every kit device outside the group,
    so that a sample draws the group's mismatch alone.
    """
    group = os.environ.get("PUMP_MISMATCH_GROUP")
    if not group:
        return setup
    if group not in MISMATCH_GROUPS and group != "rest":
        raise ValueError(f"no device group {group}; groups are "
                         f"{' '.join(MISMATCH_GROUPS)} rest")
    lines, cell, kept, held = [], None, 0, 0
    for line in Path(setup["netlist"]).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "Xx" and KIT_DEVICE.search(line):
            if in_group(group, cell, words[0]):
                kept += 1
            else:
                line += " mm_ok=0"
                held += 1
        lines.append(line)
    if not kept:
        raise ValueError(f"device group {group} matched no device of the netlist")
    netlist = Path(setup["dir"]) / "cells_group.spice"
    netlist.write_text("\n".join(lines) + "\n")
    spice.progress(f"pump: mismatch on group {group} alone, {kept} devices, {held} held nominal")
    return {**setup, "netlist": netlist}


def in_group(group, cell, instance):
    """Whether the instance of cell belongs to group, where rest takes every other device."""
    if group == "rest":
        return not any(in_group(name, cell, instance) for name in MISMATCH_GROUPS)
    return any(cell == group_cell and re.fullmatch(pattern, instance) is not None
               for group_cell, pattern in MISMATCH_GROUPS[group])


def main():
    parser = argparse.ArgumentParser(description="Pump gain and static phase bench, under signoff")
    parser.add_argument("--static-only", action="store_true",
                        help="the static phase alone, as in a mismatch sample")
    arguments = parser.parse_args()
    setup = mismatch_group(spice.corner())

    # Measure a mismatch sample's static phase alone, and the nominal of a group's samples
    if arguments.static_only or os.environ.get("SIGNOFF_SEED") or \
            os.environ.get("PUMP_MISMATCH_GROUP"):
        report_static_phase(setup)
    else:
        report_full(setup)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
