"""Closed loop in two runs"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from benches import cal, divider, netcheck, osc, rail, spice  # noqa: E402
from model import clock, loop as loop_model, measure, noise  # noqa: E402
from model import transistor_run as transistor_run_measure  # noqa: E402

N = 25
F_REF = 250e6
# whole-transistor runs: the ratio, and the start error fb minus ref about the settled phase
TRANSISTOR_RUNS = {"n25": (25, +50e-12), "n24": (24, -50e-12)}
T_REF = 1 / F_REF
EDGE = 50e-12
LAST_CYCLES = 50

# settling run, behavioural oscillator and divider
PHASE_STEP = 200e-12
SETTLE = 1.0e-6

# transistor run, started in lock
TRANSISTOR_CYCLES = 10
COLUMNS = ["ref", "fb", "vctrl", "zero", "idd", "vtank", "clk"]
# the held start ends after one reference period and a margin for the first fb edge
HELD_STOP = T_REF / 2 + 0.2e-9 + T_REF + 0.1e-9
FB_EDGE_AFTER = T_REF / 2 + 0.2e-9
# the tank's frequency in the held start is read after its first nanosecond
HELD_SETTLE = 1.0e-9
# The varactor bias nodes rectify the tank swing and drift for about 20 ns after a start
# from the operating point, so the oscillator alone runs first and hands its settled bias to
# the released run.
TANK_SETTLE = 30e-9
TANK_AVERAGE = 10e-9
# vctrl averaged over about six oscillator periods, so its ripple cancels
CHARGE_SPAN = 1.0e-9
POWER_CYCLES = 5
COUNT_BITS = 13

PARENTS = ["vco", "divider", "pll"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def controls(corner, band, code, ratio):
    """Static control sources, each through 50 ohm."""
    vdd = corner["vdd"]
    # In lock the counter counts fb for the lock monitor
    levels = {"en": 1, "force_low": 0, "force_mid": 0, "force_high": 0, "single_bias": 0,
              "select": 1, "gate": 1, "clear": 0}
    levels.update({f"code{4 - i}": b for i, b in enumerate(bits(code, 5))})
    levels.update({f"band{4 - i}": b for i, b in enumerate(bits(band, 5))})
    levels.update({f"p{3 - i}": b for i, b in enumerate(bits(ratio - 16, 4))})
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


def transistor_deck(corner, point, code, ratio, ref_delay, release, stop, tank=None, supply=None):
    """The whole PLL on transistors from its lock point, buffer into the sampler load.

    tank maps tank_tuning's inner nets to their start voltages, and supply is the
    regulator's start state (the corner's settled state where it is None).
    """
    vdd = corner["vdd"]
    vctrl = point["vctrl"]
    supply = corner["rail"] if supply is None else supply
    outp, outn = osc.kick(supply["rail"] - 0.05, ratio * F_REF, 0.45 * supply["rail"])
    lines = [f"Transistor loop, N = {ratio}, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    lines += [""] + stimulus(corner, ref_delay, release)
    lines += ["", "* static controls"] + controls(corner, point["band"], code, ratio)
    lines += [
        "",
        "* loop",
        "Xpll ref hold en en 0 code4 code3 code2 code1 code0 force_low force_mid force_high",
        "+ band4 band3 band2 band1 band0 single_bias p3 p2 p1 p0 select gate clear vctrl clk_out",
        "+ fb tap clk125 " + " ".join(f"count{bit}" for bit in reversed(range(COUNT_BITS)))
        + " high low vdd 0 pll",
        "",
        "* sampler input, and the controller's inputs",
        "Cload clk_out 0 150f",
        "Cclk125 clk125 0 10f",
        *[f"Ccount{bit} count{bit} 0 2f" for bit in range(COUNT_BITS)],
        "Chigh high 0 2f",
        "Clow low 0 2f",
        "",
        "* Start the tank at its steady state, the coil carrying its peak current, and the",
        "* filter at the lock voltage. The varactor bias and the pump's replica low-pass start",
        "* at their operating point, which is their value in lock.",
        f".ic v(xpll.outp)={outp:.5f} v(xpll.outn)={outn:.5f}",
        f".ic v(vctrl)={vctrl:.5f} v(xpll.xlf.zero)={vctrl:.5f}",
        *[f".ic v(xpll.xvco.xtank.{net})={value:.5f}" for net, value in sorted((tank or {}).items())],
        *rail.preset(supply, prefix="xpll.xreg", rail="xpll.vosc"),
        *divider.start_lines("xpll.xdiv", vdd),
        *cal.start_lines("xpll.xcnt", 0, vdd, gate_high=True),
        ".options method=trap reltol=1e-3 rshunt=1e10 klu",
        f".tran 1p {stop:.6e} 0 3p",
        ".control",
        "set wr_singlescale",
        "run",
        "let vtank = v(xpll.outp) - v(xpll.outn)",
        "wrdata loop.dat v(ref) v(fb) v(vctrl) v(xpll.xlf.zero) i(vdd) vtank v(clk_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pll_instances(names):
    """Instance lines of the PLL's own netlist, so the settling run keeps its connections."""
    wanted, found, keep = set(names), [], False
    for line in (ROOT / "circuits" / "pll.spice").read_text().splitlines():
        if line.startswith("+"):
            if keep:
                found.append(line)
            continue
        words = line.split()
        keep = bool(words) and words[0].lower() in wanted
        if keep:
            wanted.discard(words[0].lower())
            found.append(line)
    if wanted:
        raise spice.SimulationError(f"pll.spice has no instance {' '.join(sorted(wanted))}")
    return [" ".join("0" if word == "vss" else word for word in line.split()) for line in found]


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
    lines += ["", "* static controls"] + controls(corner, 0, code, N)
    lines += ["", "* transistor blocks, connected as in the PLL, and their route estimates"]
    lines += pll_instances(["xbias", "xpfd", "xcp", "xlf"])
    lines += [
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
        "* behavioural divider by N with the pump bench's fb edge, a ramp of 50 ps from rail to rail,",
        "* since the detector's zero follows the shape of the fb edge as well as its middle",
        f"Bfb fb 0 v = {vdd}*min(1, max(0, 0.5 + sin(2*pi*{F_REF:.6e}*time "
        f"+ v(theta)/{N} + {phase:.9f})/{2 * np.pi * F_REF * EDGE:.6e}))",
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
    parents = [ROOT / "circuits" / f"{name}.spice" for name in PARENTS]
    found = netcheck.transistor_only(corner["netlist"], parents, [] if text is None else [text])
    if found:
        for line in found:
            spice.progress("behavioural: " + line)
        raise spice.SimulationError(f"the transistor loop holds {len(found)} behavioural element(s)")


def simulate(text, folder, name, columns):
    start = time.monotonic()
    spice.run(text, folder, name)
    spice.progress(f"{Path(folder).name}/{name}: done after {time.monotonic() - start:.0f} s")
    path = Path(folder) / f"{name}.dat"
    data = distinct_times(np.loadtxt(path, ndmin=2))
    if data.shape[1] != len(columns) + 1:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns) + 1}")
    return dict(zip(["time"] + columns, data.T))


def distinct_times(data):
    """Rows of a wrdata file with the repeated times left out, failing on a time that falls.

    wrdata prints six digits, so steps shorter than that near a breakpoint repeat a time.
    """
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise spice.SimulationError("the run's time falls between two rows")
    return data[np.concatenate([[True], steps > 0])]


def edges(run, name, level, after=0.0):
    found = measure.crossings(run["time"], run[name], level, "rise")
    return found[found > after]


def inner_nets(text, cell):
    """Nets of a subcircuit that are not its ports, from its own element lines."""
    cells = noise.subcircuits(text)
    if cell not in cells:
        raise spice.SimulationError(f"the netlist has no subcircuit {cell}")
    found = set()
    for words in cells[cell]["lines"]:
        kind = words[0][0]
        if kind == "x":
            found.update(noise._connections(words)[0])
        elif kind in "rcl":
            found.update(words[1:3])
        elif kind == "m":
            found.update(words[1:5])
        else:
            raise spice.SimulationError(f"{cell}: element {words[0]} is not read here")
    inner = sorted(found - set(cells[cell]["ports"]) - {"0"})
    if not inner:
        raise spice.SimulationError(f"{cell} has no inner nets")
    return inner


def tank_deck(corner, band, vctrl, ratio, nets, supply_nets):
    """The oscillator alone at one band and vctrl on its regulator, with the osc bench's load
    estimates."""
    vdd = corner["vdd"]
    state = corner["rail"]
    outp, outn = osc.kick(state["rail"] - 0.05, ratio * F_REF, 0.45 * state["rail"])
    bits_on = {f"band{4 - i}": b for i, b in enumerate(bits(band, 5))}
    lines = [f"Oscillator bias settling, band {band}, vctrl {vctrl:.4f} V, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}", "",
             f"Vdd vdd 0 {vdd}",
             f"Vctrl vctrlsrc 0 {vctrl:.5f}", "Rctrl vctrlsrc vctrl 50",
             *[f"V{name} {name}src 0 {vdd * level}\nR{name} {name}src {name} 50"
               for name, level in bits_on.items()],
             "Vsingle singlesrc 0 0", "Rsingle singlesrc single 50",
             rail.instance(),
             "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
             *osc.NEXT_STAGE_LOADS,
             f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}",
             *rail.preset(state),
             ".options method=trap klu",
             f".tran 1p {TANK_SETTLE:.4e} 0 3p",
             ".control", "set wr_singlescale", "run",
             "let vtank = v(outp) - v(outn)",
             "wrdata tank.dat vtank " + " ".join(f"v(xvco.xtank.{net})" for net in nets)
             + " v(vosc) " + " ".join(f"v(xreg.{net})" for net in supply_nets),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_settle(corner, folder, band, vctrl, ratio):
    """Settled averages of tank_tuning's inner nets, and the settled over the early frequency.

    The early frequency is read over the same span as in the held start.
    """
    nets = inner_nets(Path(corner["netlist"]).read_text(), "tank_tuning")
    supply_nets = rail.inner_nets()
    columns = ["vtank", *nets, "vosc", *[f"reg_{net}" for net in supply_nets]]
    run = simulate(tank_deck(corner, band, vctrl, ratio, nets, supply_nets), folder, "tank", columns)
    t = run["time"]
    late = t >= TANK_SETTLE - TANK_AVERAGE
    early = measure.frequency(t[t <= HELD_STOP], run["vtank"][t <= HELD_STOP],
                              skip=HELD_SETTLE)
    settled = measure.frequency(t[late], run["vtank"][late])
    supply = {"rail": float(np.mean(run["vosc"][late])),
              "nets": {net: float(np.mean(run[f"reg_{net}"][late])) for net in supply_nets}}
    return {"nets": {net: float(np.mean(run[net][late])) for net in nets},
            "supply": supply, "drift": settled / early}


def held_run(corner, folder, point, code, ratio):
    """Held start: the divider's first edge and the oscillator's frequency in the whole PLL.

    From its preset state the divider's first edges come within one reference
    period, so the held start is short. The oscillator in the whole PLL runs a
    little off the osc bench's curve, because its real loads differ from the
    bench's estimates, so the held start also measures that offset.
    """
    vdd = corner["vdd"]
    held = simulate(transistor_deck(corner, point, code, ratio, 0.0, None, HELD_STOP),
                    folder / "held", "loop", COLUMNS)
    fb = edges(held, "fb", vdd / 2, FB_EDGE_AFTER)
    if fb.size == 0:
        raise spice.SimulationError("no divider edge while the PFD is held")
    return {"fb": fb[0], "running": measure.frequency(held["time"], held["vtank"], skip=HELD_SETTLE)}


def start_point(corner, folder, point, code, ratio):
    """Held start, then the oscillator's settled bias at the vctrl that cancels its offset.

    Neither needs the settling run, so both run beside it.
    """
    # Settle the regulator at this lock point's own load, so that the rail does not move after it
    corner = {**corner, "rail": rail.settled(corner, folder / "rail", band=point["band"],
                                             vctrl=point["vctrl"])}
    held = held_run(corner, folder, point, code, ratio)
    target = ratio * F_REF
    vctrl = point["vctrl"] + (target - held["running"]) / point["kvco"]

    # Settle the oscillator's bias at that vctrl, then take out its drift after the held start
    bias = tank_settle(corner, folder / "tank", point["band"], vctrl, ratio)
    return {**held, "vctrl": vctrl - target * (bias["drift"] - 1) / point["kvco"],
            "nets": bias["nets"], "supply": bias["supply"], "drift": bias["drift"]}


def transistor_run(corner, folder, point, code, ratio, start, lock, step):
    """Ten reference cycles started in lock, step away from the lock phase.

    start is start_point's: the run starts at its vctrl, which cancels the held
    start's frequency offset and the oscillator's bias drift after it, with the bias
    settled, and with the reference placed lock + step ahead of the fb edge
    found, moved by the frequency change.
    """
    vdd = corner["vdd"]
    target = ratio * F_REF
    running = start["running"]
    point = {**point, "vctrl": start["vctrl"]}
    first_fb = start["fb"] * running / target
    first_ref = first_fb - (lock + step)
    release = first_ref - T_REF / 2
    ref_delay = first_ref - EDGE / 2 - np.floor(first_ref / T_REF) * T_REF
    stop = first_ref + (TRANSISTOR_CYCLES + 0.6) * T_REF
    text = transistor_deck(corner, point, code, ratio, ref_delay, release, stop, start["nets"],
                           start["supply"])
    check_transistors(corner, text)
    run = simulate(text, folder / "transistor", "loop", COLUMNS)

    ref = edges(run, "ref", vdd / 2, release)
    fb = edges(run, "fb", vdd / 2, release)
    errors = measure.phase_errors(ref, fb)
    tank = edges(run, "vtank", 0.0)
    counts = transistor_run_measure.cycle_counts(tank, fb)
    charge = transistor_run_measure.pump_charge(
        run["time"], run["vctrl"], run["zero"], point["c_vctrl"], point["c_integral"],
        ref[0] - CHARGE_SPAN, ref[0] + T_REF - CHARGE_SPAN, CHARGE_SPAN)
    last = (run["time"] >= ref[-POWER_CYCLES]) & (run["time"] <= ref[-1])
    t = run["time"][last]

    # A clock that no longer toggles at the oscillator rate has no swing or duty cycle
    clk = run["clk"][last]
    if measure.crossings(t, clk, vdd / 2, "rise").size < clock.CYCLES + 1:
        spice.progress("clk_out does not toggle at the oscillator rate, swing and duty read 0")
        swing = duty = 0.0
    else:
        swing = clock.clock_swing_pct(t, clk, vdd)
        duty = clock.clock_duty_pct(t, clk, vdd)
    return {
        "offset_ppm": 1e6 * (running / target - 1), "vctrl": point["vctrl"],
        "drift_ppm": 1e6 * (start["drift"] - 1),
        "errors": errors, "counts": counts, "charge": charge, "ratio": ratio,
        "power": -vdd * np.trapezoid(run["idd"][last], t) / (t[-1] - t[0]),
        "swing": swing, "duty": duty,
    }


def transistor_chain(corner, folder, point, ratio, step):
    """Held start and oscillator bias run, then ten reference cycles about the pump's zero."""
    start = start_point(corner, folder, point, point["code"], ratio)
    return transistor_run(corner, folder, point, point["code"], ratio, start,
                          point["pump"]["offset"], step)


def timed(walls, name, function, *arguments):
    """Call function and keep its wall time under name."""
    begun = time.monotonic()
    try:
        return function(*arguments)
    finally:
        walls[name] = time.monotonic() - begun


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


def model_response(step, cycles, values, offset):
    """The model's phase error after a step, settling to the given static phase offset."""
    return offset + loop_model.step_response(step - offset, cycles, **values, f_ref=F_REF)


def agreement(measured, step, values, offset):
    """The run against the model's response to the same step, about the settled phase."""
    predicted = model_response(step, len(measured), values, offset)
    return measure.agreement(measured, predicted, step - offset)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    check_transistors(corner)

    # Take cores ahead of the other benches, since this bench's chain of runs is the longest
    spice.urgent = True

    spice.progress("model block runs: lock points, trim, pump gains and filter")
    walls = {}
    parameters = timed(walls, "block runs", model_bench.blocks, corner, False, False)
    filt = parameters["filter"]
    points = {}
    for name, (ratio, _) in TRANSISTOR_RUNS.items():
        point = dict(parameters["points"][ratio])
        point["c_vctrl"] = filt["c2"] + filt["c_pump"] + parameters["cvctrl"]
        point["c_integral"] = filt["c1"]
        points[name] = point
        spice.progress(f"ratio {ratio}: band {point['band']}, vctrl {point['vctrl']:.4f} V, "
                       f"gain {point['kvco'] / 1e6:.1f} MHz/V, pump code {point['code']}")

    # Run the settling run beside both transistor chains, each released about its own lock
    # point's pump zero, which the settled phase must meet within settled_vs_pump's 5 ps
    spice.progress("settling run (200 ps step, behavioural oscillator and divider) beside the "
                   "transistor chains (held start, oscillator bias run, ten reference cycles from "
                   "lock at N = 25 and 24)")
    point = points["n25"]
    curve = fit_curve(point["volts"], point["freqs"], point["vctrl"])
    with ThreadPoolExecutor(max_workers=1 + len(TRANSISTOR_RUNS)) as pool:
        settling = pool.submit(timed, walls, "settling run", settle_run, corner, folder,
                               point["code"], curve, parameters["cvctrl"], point["vctrl"])
        chains = {name: pool.submit(timed, walls, f"transistor chain N = {ratio}",
                                    transistor_chain, corner, folder / name, points[name], ratio,
                                    step)
                  for name, (ratio, step) in TRANSISTOR_RUNS.items()}
        settle = settling.result()
        transistor = {name: future.result() for name, future in chains.items()}
    settled = float(np.mean(settle["errors"][-LAST_CYCLES:]))
    spice.progress(f"settled phase {settled * 1e12:.1f} ps")
    for name, result in transistor.items():
        result["right"] = transistor_run_measure.correction_right(
            result["errors"][0] - settled, result["charge"], points[name]["kvco"])
        spice.progress(f"ratio {result['ratio']}: counts {result['counts'].tolist()}, phase errors (ps) "
                       f"{np.round(result['errors'] * 1e12, 1).tolist()}, "
                       f"first charge {result['charge'] * 1e15:.1f} fC")

    spice.progress("model against the same steps")
    begun = time.monotonic()
    # Compare every run about the settled phase, since the static phase error is judged by the
    # pump bench's rows and by lock_error, not by the step response
    values = model_bench.loop_values(parameters, N)
    offset = settled
    shares = {"settle": agreement(settle["errors"], PHASE_STEP, values, offset)}
    predicted = model_response(PHASE_STEP, len(settle["errors"]), values, offset)
    np.savetxt(folder / "model_phase_error.csv", predicted, delimiter=",",
               header="fb_minus_ref_s", comments="")
    for name, run in transistor.items():
        shares[name] = agreement(run["errors"], run["errors"][0],
                                 model_bench.loop_values(parameters, run["ratio"]), offset)
    walls["model's response"] = time.monotonic() - begun

    # Report where the bench's wall time went, the settling run and the chains side by side
    spice.progress("wall time: " + ", ".join(f"{name} {seconds:.0f} s"
                                             for name, seconds in walls.items()))

    main_run = transistor["n25"]
    spice.figure("lock_error_ps", 1e12 * settle["lock_error"])
    spice.figure("agreement_pct", 100 * max(shares.values()))
    for name, share in shares.items():
        spice.figure(f"agreement_{name}_pct", 100 * share)
    spice.figure("power_mw", 1e3 * main_run["power"])
    spice.figure("clk_swing_pct", main_run["swing"])
    spice.figure("clk_duty_pct", main_run["duty"])
    errors = sum(transistor_run_measure.count_errors(run["counts"], run["ratio"])
                 for run in transistor.values())
    spice.figure("count_errors", errors, "{:d}")
    right = all(run["right"] for run in transistor.values())
    spice.figure("correction_sign", 1 if right else -1, "{:d}")
    for name, run in transistor.items():
        spice.figure(f"{name}_count_errors",
                     transistor_run_measure.count_errors(run["counts"], run["ratio"]), "{:d}")
        spice.figure(f"{name}_first_error_ps", 1e12 * run["errors"][0])
        spice.figure(f"{name}_last_error_ps", 1e12 * run["errors"][-1])
        spice.figure(f"{name}_first_charge_fc", 1e15 * run["charge"])
        spice.figure(f"{name}_band", points[name]["band"], "{:d}")
        spice.figure(f"{name}_pump_code", points[name]["code"], "{:d}")
        spice.figure(f"{name}_vctrl_preset_v", points[name]["vctrl"])
        spice.figure(f"{name}_held_offset_ppm", run["offset_ppm"])
        spice.figure(f"{name}_bias_drift_ppm", run["drift_ppm"])
        spice.figure(f"{name}_vctrl_start_v", run["vctrl"])
        spice.figure(f"{name}_kvco_lock_mhz_v", points[name]["kvco"] / 1e6)
    spice.figure("vctrl_settled_v", settle["vctrl_final"])
    spice.figure("settled_phase_ps", 1e12 * offset)
    for ratio in (24, 25):
        spice.figure(f"pump_static_phase_n{ratio}_ps",
                     1e12 * parameters["points"][ratio]["pump"]["offset"])
    spice.figure("settled_vs_pump_ps", 1e12 * (offset - parameters["points"][N]["pump"]["offset"]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
