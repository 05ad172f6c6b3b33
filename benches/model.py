"""Phase-domain model from block simulations"""

import argparse
import csv
import json
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

from benches import osc, rail, spice, tank_wave  # noqa: E402
from benches import reg as reg_bench  # noqa: E402
import divider  # noqa: E402
import pump  # noqa: E402
from model import loop, noise, plant  # noqa: E402

F_REF = 250e6
RATIOS = (24, 25)
PLANT_BANDS = (0, 8, 16, 24, 31)
MIDDLE = 0.60

# Controller constants
CONTROLLER = ROOT / "rtl" / "pll_controller.sv"
F_CLK = 125e6
COLD_START_RATIO = 24

# The forced-tap settling is the bias block's design bound (21 pF within 1 us), not a
# simulation of this run; the controller waits 1 us at every force, five of these.
FORCE_TAU = 2e-7

# Output step of the pump deck, to take a whole cycle of its record
PUMP_SAMPLE = 10e-12

# Filter fit
FIT_FREQS = np.logspace(4, 9, 26)

# Oscillator sensitivity, kicks of 20 fC spread over the cycle
KICKS = 20
KICK_SPACING = 5
KICK_CHARGE = 20e-15
KICK_WIDTH = 2e-12
KICK_EDGE = 0.2e-12
ISF_SETTLE = 8
ISF_STEPS = 200
CYCLE_POINTS = 8
SENSE_OHMS = 0.1

# Noise
TANK_PORTS = {"outp": "outp", "outn": "outn", "vctrl": "vctrl", "single_bias": "single",
              "vdd": "vdd", "vss": "0", **{f"band{bit}": f"band{bit}" for bit in range(5)}}
NOISE_FREQS = np.logspace(3, 9, 31)
FLICKER_LOW = 1e4
FLICKER_HIGH = 1e6
JITTER_BAND = (10e3, 100e6)
# Supply noise of the supply_jitter rows, white over the jitter band
SUPPLY_NOISE = 1e-3

# Edge noise of the PFD, divider and buffer
EDGE_BLOCKS = ("pfd", "divider", "buffer")
EDGE_OUTPUTS = {"pfd": ("up", "dn"), "divider": ("out",), "buffer": ("out",)}
# Count the PFD from the shared reset node to up and dn. The chain up to reset ends both
# pulses together, so its timing moves no net charge, and the pump steers on the average of
# up and upb (dn and dnb), which one side bounds.
EDGE_STARTS = {"pfd": ("xpfd.reset",), "divider": (), "buffer": ()}
# The detector's edges are timed on the arcs that switch them: each edge of up and dn is walked
# back through the inputs that switched last, to the ref and fb ports (leading edges, through
# the input stages and the flip-flops' clocked arcs) or to reset (trailing edges, through the
# set nodes' falling edges). Each stage is held at its output's crossing with every node of the
# block where the transient had it, and its noise current is integrated over the edge.
SWITCHING_BLOCKS = ("pfd",)
# An input that crossed more than this before a stage's edge did not launch it
ARC_REACH = 1e-9
EDGE_NOISE_BAND = (1e3, 1e11)
# The top decade of the noise band may hold this share of a stage's noise. The
# resistor-loaded pair outputs have their pole near 5 GHz, so a fifth of their noise lies
# between 10 and 100 GHz, and the band can't go higher because of the models' floor.
# Their part above 100 GHz, under 4 % at typ, is left out. An inverter with the bias
# resistor of a coupled stage on its output is resistor-loaded in the same way.
ROLLOFF = 0.1
PAIR_ROLLOFF = 0.3
RAILS = {"vdd": True, "0": False}
# An input that moves less than this in the block's transient is taken as held.
TOGGLE_SWING = 0.1
SWEEP_STEP = 0.005
# Tank swing a side for the divider's edges, the low end of its range
DIVIDER_AMPLITUDE = 0.4
# The buffer's coupled stages settle on their own trip points within about 10 ns.
BUFFER_STOP = 25e-9
BUFFER_SKIP = 20e-9
SAMPLER = 150e-15
DIVIDER_RATIO = 25
DIVIDER_STOP = 10.5e-9
DIVIDER_SKIP = 4.5e-9
PFD_STOP = 12e-9
PFD_SKIP = 4e-9
PFD_LEAD = 10e-12
PFD_EDGE = 50e-12
# The pump's gated drivers take twice the gate charge of its old first stages (8 to 10 fF a
# volt in one rising edge), so the 20 fF that stood in for the pump is doubled.
PFD_LOAD = 40e-15
# 100 Mohm from every node carries the DC sweeps through the TSPC cells' floating nodes,
# where 10 Gohm still fails at the trip point. Its noise current is under 1 % of a stage's.
HELD_RSHUNT = 1e8

# The detector samples once a reference period, which the loop sees as about half a period of delay.
SAMPLING_DELAY = 0.5 / F_REF

ERRORS = (spice.SimulationError, pump.spice.SimulationError, ValueError, OSError)


def rtl_parameter(name):
    """Integer parameter of the controller, as the RTL declares it."""
    text = CONTROLLER.read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise spice.SimulationError(f"{CONTROLLER.name} declares {name} {len(found)} times")
    return int(found[0])


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def band_curves(run, bands, folder, centres=None):
    """Centre frequencies and local slopes of the segmented curves of some bands.

    With centres, only those control voltages are run, in folders of their own.
    """
    jobs, decks = {}, []
    for band in bands:
        text, centres_run, points, period = osc.tuning_deck(run, band, "seg", run["rail"],
                                                            centres=centres)
        place = folder / (f"band{band:02d}" if centres is None else f"middle{band:02d}")
        jobs[band] = (centres_run, points, period, place)
        decks.append((text, place, "tune"))
    spice.run_many(decks)
    curves = {}
    for band, (centres, points, period, place) in jobs.items():
        f = np.array([osc.point_frequency(place / f"point{index}.txt", period)
                      for index in range(len(points))])
        f_minus, f_plus = f[0::2], f[1::2]
        curves[band] = {"volts": np.array(centres), "f": (f_minus + f_plus) / 2,
                        "slope": (f_plus - f_minus) / (2 * osc.DV)}
    return curves


def whole(curve):
    """Whether a band was run over the whole window, not at the middle voltage alone."""
    return curve is not None and curve["volts"].size > 1


def middle_frequency(curve):
    return float(np.interp(MIDDLE, curve["volts"], curve["f"]))


def oscillator(run, folder, whole_plant=True):
    """Plant bands, the lock band and point of each ratio, and the vctrl capacitance.

    Without whole_plant, the plant bands are run at the middle voltage alone, which is all that
    the choice of the lock bands reads, and only the bands in use get whole curves.
    """
    if whole_plant:
        spice.progress(f"model: oscillator bands {list(PLANT_BANDS)}")
        curves = band_curves(run, PLANT_BANDS, folder)
    else:
        spice.progress(f"model: oscillator bands {list(PLANT_BANDS)} at {MIDDLE:.2f} V")
        curves = band_curves(run, PLANT_BANDS, folder, centres=[MIDDLE])

    # Run the estimated lock bands, then a neighbour where the target lies off centre
    known = sorted(curves)
    guesses = {n: plant.nearest_band_estimate(known, [middle_frequency(curves[b]) for b in known],
                                              n * F_REF) for n in RATIOS}
    wanted = sorted({band for band in guesses.values() if not whole(curves.get(band))})
    if wanted:
        spice.progress(f"model: oscillator bands {wanted} near the targets")
        curves.update(band_curves(run, wanted, folder))
    wanted = set()
    for n, guess in guesses.items():
        neighbour = plant.neighbour_toward(curves, guess, n * F_REF, MIDDLE)
        if neighbour is not None and neighbour not in curves:
            wanted.add(neighbour)
    if wanted:
        spice.progress(f"model: oscillator bands {sorted(wanted)} beside the estimates")
        curves.update(band_curves(run, sorted(wanted), folder))

    # Pick each lock point as the search would
    bands = {}
    for n in RATIOS:
        known = sorted(curves)
        bands[n] = plant.lock_band([middle_frequency(curves[b]) for b in known], known, n * F_REF)
    wanted = sorted({band for band in bands.values() if not whole(curves[band])})
    if wanted:
        spice.progress(f"model: oscillator bands {wanted} chosen for lock")
        curves.update(band_curves(run, wanted, folder))
    points = {}
    for n in RATIOS:
        target = n * F_REF
        band = bands[n]
        curve = curves[band]
        vctrl = plant.lock_voltage(curve["volts"], curve["f"], target)
        kvco = float(np.interp(vctrl, curve["volts"], curve["slope"]))
        low = float(np.interp(0.35, curve["volts"], curve["f"]))
        high = float(np.interp(0.85, curve["volts"], curve["f"]))
        points[n] = {"band": band, "vctrl": vctrl, "kvco": kvco, "f_low": low, "f_high": high,
                     "volts": curve["volts"], "freqs": curve["f"]}

    spice.run(osc.capacitance_deck(run, run["rail"]), folder / "cap", "cap")
    log = (folder / "cap" / "cap.log").read_text()
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().startswith("cv =")]
    if len(values) != 1:
        raise spice.SimulationError("no vctrl capacitance in the .ac log")
    return curves, points, values[0]


def admittance_deck(run, vctrl):
    """Admittance of the loop filter alone and of the held pump output, by .ac."""
    vdd = run["vdd"]
    statics = {"en": vdd, "hold": vdd, "ref": 0, "fb": 0, "force_low": 0, "force_mid": 0,
               "force_high": 0}
    statics.update({f"code{k}": 0 for k in range(5)})
    lines = ["* Filter and pump admittance",
             f".include {run['header']}",
             f".include {run['netlist']}",
             f"Vdd vdd 0 {vdd}"]
    for name, level in statics.items():
        lines += [f"V{name} {name}_src 0 {level}", f"R{name} {name}_src {name} 50"]
    lines += [
        "",
        "* Filter alone",
        f"Vfilter lf 0 dc {vctrl:.4f} ac 1",
        "Xlf lf 0 loop_filter",
        "",
        "* Held pump output, no filter",
        f"Vpump out 0 dc {vctrl:.4f} ac 1",
        "Xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias",
        f"XLdiv ibias_div ibias_div 0 0 {pump.BIAS_LOAD}",
        f"XLbuf ibias_buf ibias_buf 0 0 {pump.BIAS_LOAD}",
        "Xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        "Xcp up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high",
        "+ v035 v060 v085 iref out vdd 0 charge_pump",
        "",
        ".control",
        f"ac dec 5 {FIT_FREQS[0]:g} {FIT_FREQS[-1]:g}",
        "let yfilter = -i(Vfilter)",
        "let ypump = -i(Vpump)",
        "wrdata admittance.txt real(yfilter) imag(yfilter) real(ypump) imag(ypump)",
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_filter(f, y):
    """R, C1 and C2 of the filter from its admittance, Y = sC2 + sC1 / (1 + sRC1)."""
    w = 2 * np.pi * f
    c_total = y.imag[0] / w[0]
    c_small = y.imag[-1] / w[-1]
    if not c_total > c_small > 0:
        raise spice.SimulationError("filter admittance is not that of a lead-lag network")
    guess = [np.log(11e3), np.log(c_total - c_small), np.log(c_small)]

    def residual(x):
        r, c1, c2 = np.exp(x)
        model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.05:
        raise spice.SimulationError(f"filter fit misses the admittance by {worst:.1%}")
    r, c1, c2 = np.exp(fit.x)
    return {"r": float(r), "c1": float(c1), "c2": float(c2), "fit_error": float(worst)}


def filter_values(run, vctrl, folder):
    spice.progress("model: filter and pump admittance")
    spice.run(admittance_deck(run, vctrl), folder / "admittance", "admittance")
    data = np.loadtxt(folder / "admittance" / "admittance.txt", ndmin=2)
    if data.shape[1] != 8:
        raise spice.SimulationError("admittance file has the wrong columns")
    f = data[:, 0]
    values = fit_filter(f, data[:, 1] + 1j * data[:, 3])
    pump_y = data[:, 5] + 1j * data[:, 7]
    index = int(np.argmin(np.abs(f - 1e6)))
    values["c_pump"] = float(pump_y.imag[index] / (2 * np.pi * f[index]))
    return values


def pump_point(run, vctrl, code, folder, lock_current=True):
    """Incremental gain, lock offset and, with lock_current, the lock current's reference harmonic."""
    setup = {**run, "dir": folder}
    _, slope, unit = pump.measure(setup, [(code, vctrl)], "gain")[(code, vctrl)]
    offset = pump.measure_held(setup, [(code, vctrl)], "held")[(code, vctrl)][0]
    nominal = (8 + code) * unit
    gains = {"gain": float(slope), "share": float(slope / nominal), "unit": float(unit),
             "offset": float(offset)}
    if not lock_current:
        return gains

    # Run the lock offset, saving the switch drives too
    probes = ("i(Vmeas)", "v(up)", "v(dn)", "v(vctrl)")
    spice.run(pump.gain_deck(setup, vctrl, code, offset, "lock.txt", probes), folder, "lock")
    data = spice.read_wrdata(folder / "lock.txt", ["current", "up", "dn", "vctrl"])
    pump.check_start(data, vctrl)

    # Read the reference harmonic of the current and the switches' on-time
    measured = np.atleast_1d(pump.MEASURED)
    start = pump.edge_time(int(measured[0])) - pump.WINDOW_BEFORE
    span = measured.size * pump.PERIOD
    inside = (data["time"] >= start - 2 * PUMP_SAMPLE) & (data["time"] <= start + span)
    time = data["time"][inside]
    harmonic = loop.fundamental(time, data["current"][inside], F_REF)
    duty = max(np.trapezoid(data[name][inside] > run["vdd"] / 2, time) / span
               for name in ("up", "dn"))
    if not 0 < duty < 0.5:
        raise spice.SimulationError(f"pump switches are on for {duty:.1%} of a cycle in lock")
    return {**gains, "harmonic": harmonic, "duty": float(duty),
            "residual_charge": float(pump.charge(data))}


def isf_deck(run, band, vctrl, f_estimate):
    """One transient of the lock band with differential charge kicks across the cycle."""
    vdd = run["vdd"]
    period = 1 / f_estimate
    step = period / ISF_STEPS
    kicks = [(ISF_SETTLE + k * (KICK_SPACING + 1 / KICKS)) * period for k in range(KICKS)]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    wave = ["0 0"]
    for time in kicks:
        wave += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {amplitude:.6e}",
                 f"{time + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:.6e}",
                 f"{time + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    level = run["rail"]["rail"]
    outp, outn = osc.kick(level - 0.05, f_estimate, 0.45 * level)
    lines = ["* Oscillator sensitivity by charge kicks",
             f".include {run['header']}",
             f".include {run['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}",
             "",
             f"Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 {vctrl:.4f}"]
    lines += band_sources(run, band)
    lines += [rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              *osc.NEXT_STAGE_LOADS,
              "",
              "* Kicks into outp and out of outn",
              "Ikick outn outp pwl(" + " ".join(wave) + ")",
              "",
              f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}",
              *rail.preset(run["rail"]),
              ".options method=trap klu",
              ".save v(outp) v(outn)",
              ".control",
              f"tran {step / 30:.4g} {stop:.4g} 0 {step:.4g}",
              "wrdata isf.txt v(outp) v(outn)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", np.array(kicks)


def band_sources(run, band):
    vdd = run["vdd"]
    lines = []
    for bit in range(osc.BITS):
        level = vdd if band >> bit & 1 else 0
        lines += [f"Vband{bit} band{bit}_src 0 {level}", f"Rband{bit} band{bit}_src band{bit} 50"]
    return lines + ["Vsingle single_src 0 0", "Rsingle single_src single 50"]


def tank_noise_deck(run, band, vctrl, states, f0):
    """Differential noise current into the tank with outp and outn held at points of the cycle."""
    vdd = run["vdd"]
    lines = ["* Tank noise at points of the cycle",
             f".include {run['header']}",
             f".include {run['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}",
             "",
             f"Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 {vctrl:.4f}"]
    lines += band_sources(run, band)
    lines += [rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              *osc.NEXT_STAGE_LOADS,
              *rail.nodeset(run["rail"]),
              "",
              "* Hold both ends through noiseless sense resistors",
              f"Vp sp 0 dc {states[0][0]:.4f} ac 1",
              f"Rsp sp outp {SENSE_OHMS} noisy=0",
              f"Vn sn 0 dc {states[0][1]:.4f}",
              f"Rsn sn outn {SENSE_OHMS} noisy=0",
              ".control"]
    for vp, vn in states:
        lines += [f"alter Vp dc={vp:.4f}", f"alter Vn dc={vn:.4f}"]
        for f in (f0, FLICKER_LOW, FLICKER_HIGH):
            lines += [f"noise v(outp,outn) Vp lin 1 {f:.6e} {f:.6e}", "print onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(log, count):
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().startswith("onoise_spectrum =")]
    if len(values) != count:
        raise spice.SimulationError(f"{len(values)} noise values in the log, expected {count}")
    return np.array(values)


def oscillator_noise(run, point, folder):
    """Phase noise of the free oscillator at the lock point, from kicks and .noise."""
    f0 = point["f_lock"]
    text, kicks = isf_deck(run, point["band"], point["vctrl"], f0)
    spice.run(text, folder, "isf")
    data = spice.read_wrdata(folder / "isf.txt", ["outp", "outn"])
    time, vd = data["time"], data["outp"] - data["outn"]
    edges = osc.refined_crossings(time, vd)
    phases, jumps = noise.kick_response(edges, kicks)
    sensitivity = jumps / KICK_CHARGE

    # Pick the cycle before the first kick for the noise points
    before = edges[edges < kicks[0]]
    start, period = before[-2], before[-1] - before[-2]
    cycle = (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
    times = start + cycle * period
    states = [(float(np.interp(t, time, data["outp"])), float(np.interp(t, time, data["outn"])))
              for t in times]
    spice.run(tank_noise_deck(run, point["band"], point["vctrl"], states, f0), folder, "tank")
    values = read_noise((folder / "tank.log").read_text(), 3 * CYCLE_POINTS).reshape(-1, 3)
    current = (values / (2 * SENSE_OHMS)) ** 2
    white = current[:, 0]
    flicker = noise.flicker_at_1hz(current[:, 1], current[:, 2], FLICKER_LOW, FLICKER_HIGH)
    at_points = noise.sensitivity_at(phases, sensitivity, 1.0, cycle)
    rows = [(p, s) for p, s in zip(phases, sensitivity)]
    return {"isf": rows, "points": list(zip(cycle, at_points, white, flicker)),
            "spectrum": noise.oscillator_phase_noise(NOISE_FREQS, at_points, white, flicker),
            "rms_sensitivity": float(np.sqrt(np.mean(sensitivity ** 2)))}


def varactor_noise_deck(run, band, vctrl, controls):
    """Noise of each varactor's gate-to-channel voltage, referred to vctrl."""
    vdd = run["vdd"]
    lines = ["* Varactor bias noise",
             f".include {run['header']}",
             f".include {run['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}",
             "",
             f"Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 dc {vctrl:.4f} ac 1"]
    lines += band_sources(run, band)
    lines += [rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              *osc.NEXT_STAGE_LOADS,
              *rail.nodeset(run["rail"]),
              ".control"]
    for index, (gate, channel) in enumerate(controls):
        lines += [f"noise v({tank_node(gate)},{tank_node(channel)}) Vctrl dec 5 "
                  f"{NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g}",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata varactor{index}.txt inoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_node(node):
    """Deck name of a node of tank_tuning as the oscillator decks connect it."""
    if node in TANK_PORTS:
        return TANK_PORTS[node]
    return f"xvco.xtank.{node}"


def varactor_noise(run, point, folder):
    """vctrl-referred noise of the worst varactor bias, as if it carried the whole gain."""
    controls = sorted(set(noise.varactor_controls(run["netlist"].read_text())))
    spice.run(varactor_noise_deck(run, point["band"], point["vctrl"], controls), folder, "varactor")
    worst = np.zeros_like(NOISE_FREQS)
    for index in range(len(controls)):
        data = np.loadtxt(folder / f"varactor{index}.txt", ndmin=2)
        if data.shape[1] != 2 or data.shape[0] != NOISE_FREQS.size:
            raise spice.SimulationError(f"varactor noise file {index} has the wrong shape")
        worst = np.maximum(worst, data[:, 1] ** 2)
    return worst


def pump_noise_deck(run, vctrl, code):
    """Output noise current of the pump with both switches on, bias included."""
    vdd = run["vdd"]
    statics = {"en": vdd, "up": vdd, "upb": 0, "dn": vdd, "dnb": 0, "force_low": 0,
               "force_mid": 0, "force_high": 0}
    statics.update({f"code{k}": vdd * ((code >> k) & 1) for k in range(5)})
    lines = ["* Pump noise with both switches on",
             f".include {run['header']}",
             f".include {run['netlist']}",
             f"Vdd vdd 0 {vdd}"]
    for name, level in statics.items():
        lines += [f"V{name} {name}_src 0 {level}", f"R{name} {name}_src {name} 50"]
    lines += [
        "Xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias",
        f"XLdiv ibias_div ibias_div 0 0 {pump.BIAS_LOAD}",
        f"XLbuf ibias_buf ibias_buf 0 0 {pump.BIAS_LOAD}",
        "Xcp up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high",
        "+ v035 v060 v085 iref out vdd 0 charge_pump",
        "",
        "* Output held at the lock voltage through a noiseless sense resistor",
        f"Vout hold 0 dc {vctrl:.4f} ac 1",
        f"Rsense hold out {SENSE_OHMS} noisy=0",
        ".control",
        f"noise v(out,hold) Vout dec 5 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g}",
        "setplot noise1",
        "wrdata pumpnoise.txt onoise_spectrum",
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(run, point, folder):
    spice.run(pump_noise_deck(run, point["vctrl"], point["code"]), folder, "pumpnoise")
    data = np.loadtxt(folder / "pumpnoise.txt", ndmin=2)
    if data.shape[1] != 2:
        raise spice.SimulationError("pump noise file has the wrong columns")
    density = (data[:, 1] / SENSE_OHMS) ** 2
    return np.exp(np.interp(np.log(NOISE_FREQS), np.log(data[:, 0]), np.log(density)))


def edge_instance(run, block, static):
    """Drive and load of one edge block, instanced by its ports.

    static holds the inputs at rest for the DC and .noise decks; otherwise
    they switch as in the loop.
    """
    vdd = run["vdd"]
    if block == "buffer":
        f_out = RATIOS[-1] * F_REF
        shape = run["tank_shape"]
        if static:
            sources = [f"Vsrcp srcp 0 {shape['p'][0]:.5f}", f"Vsrcn srcn 0 {shape['n'][0]:.5f}"]
        else:
            sources = tank_wave.sources(shape, f_out)
        return [*sources,
                "Rsrcp srcp inp 50", "Rsrcn srcn inn 50",
                *bias_copy(vdd),
                "Xbuf inp inn ibias out vdd 0 buffer",
                f"Cload out 0 {SAMPLER:.3e}"], {"vss": "0"}, "xbuf"
    if block == "divider":
        swing = 0 if static else DIVIDER_AMPLITUDE
        f_in = DIVIDER_RATIO * F_REF
        lines = [f"Vsrcp srcp 0 sin({vdd / 2} {swing} {f_in:.6e} 0 0 0)",
                 f"Vsrcn srcn 0 sin({vdd / 2} {swing} {f_in:.6e} 0 0 180)",
                 "Rsrcp srcp inp 50", "Rsrcn srcn inn 50"]
        for bit, level in enumerate(divider.bits(DIVIDER_RATIO)):
            lines += [f"Vp{bit} p{bit}src 0 {vdd * level}", f"Rp{bit} p{bit}src p{bit} 50"]
        lines += [*bias_copy(vdd),
                  "Xdiv inp inn p3 p2 p1 p0 ibias out tap vdd 0 divider",
                  f"Cout out 0 {divider.LOAD_OUT:.3e}", f"Ctap tap 0 {divider.LOAD_TAP:.3e}",
                  *divider.start_lines("xdiv", vdd)]
        return lines, {"vss": "0"}, "xdiv"
    if block == "pfd":
        period = 1 / F_REF
        lines = []
        for name, delay in (("ref", 0.0), ("fb", PFD_LEAD)):
            if static:
                lines.append(f"V{name} {name}_src 0 0")
            else:
                lines.append(f"V{name} {name}_src 0 pulse(0 {vdd} {1e-9 + delay:.4e} "
                             f"{PFD_EDGE:.3e} {PFD_EDGE:.3e} {period / 2 - PFD_EDGE:.4e} "
                             f"{period:.4e})")
            lines.append(f"R{name} {name}_src {name} 50")
        lines += ["Vhold hold_src 0 0", "Rhold hold_src hold 50",
                  "Xpfd ref fb hold up upb dn dnb vdd 0 pfd"]
        lines += [f"C{name} {name} 0 {PFD_LOAD:.3e}" for name in ("up", "upb", "dn", "dnb")]
        return lines, {"vss": "0"}, "xpfd"
    raise ValueError(f"no edge block {block}")


def bias_copy(vdd):
    """Transistor copy of the bias block's 50 uA output, from an rppd reference."""
    return [f"Vbias vbias 0 {vdd}",
            "XMref biasref biasref vbias vbias sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
            "XRref biasref 0 0 rppd w=1u l=38u b=0",
            "XMout ibias biasref vbias vbias sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
            "Cbias ibias 0 15f"]


def edge_header(run, title):
    return [f"* {title}",
            f".include {run['header']}",
            f".include {run['netlist']}",
            f".include {ROOT / 'circuits' / 'divider.spice'}",
            "",
            f"Vdd vdd 0 {run['vdd']}"]


def edge_transient_deck(run, block, outputs):
    """The block switching as in the loop, every stage output saved."""
    lines, _, _ = edge_instance(run, block, static=False)
    if block == "buffer":
        step, stop = 1 / (100 * RATIOS[-1] * F_REF), BUFFER_STOP
    elif block == "divider":
        step, stop = 1 / (100 * DIVIDER_RATIO * F_REF), DIVIDER_STOP
    else:
        step, stop = 1e-12, PFD_STOP
    probes = " ".join(f"v({node})" for node in outputs)
    text = edge_header(run, f"{block} edges") + lines + [
        ".options method=trap rshunt=1e10",
        f".save {probes}",
        ".control",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata edges.txt {probes}",
        "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def held_inputs(switching, levels):
    """Tie the switching inputs to the held node and every other input to its own level."""
    lines = [f"Vtie{index} {node} held 0" for index, node in enumerate(switching)]
    lines += [f"Vset{index} {node} 0 dc {level:.5f}"
              for index, (node, level) in enumerate(sorted(levels.items()))]
    return lines


def fanout_levels(elements, stages, plan, waves, vdd):
    """Outputs of the stages that a swept stage drives, each at the rail nearer its median.

    The swept output reaches these stages through their gates alone, so holding their outputs
    leaves its DC transfer as it was. A node that resistors join to the swept stage stays free,
    and so does a node that the plan already holds.
    """
    own = [set(stage["nodes"]) for stage in stages if plan["node"] in stage["outputs"]]
    if len(own) != 1:
        raise ValueError(f"{len(own)} stages drive {plan['node']}")

    # Gather the nodes that resistors join to the stage
    joined, todo = set(own[0]), list(own[0])
    while todo:
        here = todo.pop()
        for model, nodes in elements:
            if model in noise.RESISTORS and here in nodes[:2]:
                for node in nodes[:2]:
                    if node not in joined and node not in RAILS:
                        joined.add(node)
                        todo.append(node)

    # Put each driven output at a rail. A level between the rails would leave the stages after
    # it half on, and their floating nodes would then find no operating point either.
    held = joined | set(plan["switching"]) | set(plan["levels"])
    driven = sorted({node for stage in stages if plan["node"] in stage["inputs"]
                     for node in stage["outputs"]} - held)
    levels = {}
    for node in driven:
        if node not in waves:
            raise ValueError(f"the transient has no wave at {node}")
        median = float(np.median(waves[node]))
        if not np.isfinite(median):
            raise ValueError(f"the wave at {node} is not finite")
        levels[node] = vdd if median > vdd / 2 else 0.0
    return levels


def stage_sweep_deck(run, block, plan):
    """DC sweep of a stage's switching input, held by a noiseless source, for its trip point.

    The outputs of the stages that it drives are held too (fanout_levels).
    """
    lines, _, _ = edge_instance(run, block, static=True)
    vdd = run["vdd"]
    text = edge_header(run, f"{block} stage {plan['node']} transfer") + lines + [
        f"Vstage held 0 dc {vdd / 2:.4f}",
        *held_inputs(plan["switching"], plan["levels"]),
        *(f"Vfanout{index} {node} 0 dc {level:.5f}"
          for index, (node, level) in enumerate(sorted(plan["fanout"].items()))),
        f".options rshunt={HELD_RSHUNT:g}",
        ".control",
        f"dc Vstage 0 {vdd:.4f} {SWEEP_STEP}",
        f"wrdata sweep.txt {plan['probe']}",
        "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def stage_noise_deck(run, block, plan):
    """Output noise of one stage with its switching input held at the trip or balance point."""
    lines, _, _ = edge_instance(run, block, static=True)
    text = edge_header(run, f"{block} stage {plan['node']} noise") + lines + [
        f"Vstage held 0 dc {plan['trip']:.5f} ac 1",
        *held_inputs(plan["switching"], plan["levels"]),
        f".options rshunt={HELD_RSHUNT:g}",
        ".control",
        "op",
        f"wrdata level.txt {plan['probe']}",
        f"noise {plan['probe']} Vstage dec 10 {EDGE_NOISE_BAND[0]:g} {EDGE_NOISE_BAND[1]:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def block_stages(run, block):
    """Leaf elements and channel-connected stages of one edge block."""
    _, nets, prefix = edge_instance(run, block, static=True)
    text = run["netlist"].read_text() + (ROOT / "circuits" / "divider.spice").read_text()
    elements = noise.flat_elements(text, block, prefix, nets)
    stages = noise.channel_stages(elements, RAILS, EDGE_OUTPUTS[block])
    if not stages:
        raise spice.SimulationError(f"no stage found in {block}")
    return elements, stages


def cmos_plan(stage, output, waves, vdd):
    """Switching input and held levels of a static or clocked CMOS stage.

    The input that toggles most among those with a static arc is timed. An
    input that toggles as often but reaches the output only while it floats
    has no DC point, so it is reported and left out.
    """
    kind = noise.cmos_kind(stage, output, RAILS)
    counts = {node: noise.toggles(waves[node], TOGGLE_SWING) for node in stage["inputs"]}
    moving = [node for node in stage["inputs"] if counts[node]]
    arcs = {node: noise.logic_arc(stage, output, node, RAILS) for node in moving}
    static = [node for node in moving if arcs[node][0] == "static"]
    if static:
        switching = max(static, key=lambda node: counts[node])
        levels = arcs[switching][1]
        skipped = [node for node in moving if arcs[node][0] == "dynamic"
                   and counts[node] >= counts[switching]]
        follow = [switching]
    elif any(arc == "dynamic" for arc, _ in arcs.values()):
        return {"node": output, "kind": kind, "skipped": [node for node in moving
                                                          if arcs[node][0] == "dynamic"],
                "follow": moving, "left_out": True}
    else:
        raise ValueError(f"no switching input moves the stage at {output}")
    return {"node": output, "probe": f"v({output})", "kind": kind, "switching": [switching],
            "levels": {node: vdd if high else 0.0 for node, high in levels.items()},
            "sweep": True, "skipped": skipped, "follow": follow, "left_out": False}


def pair_plan(stage, waves):
    """Balance point of a differential pair stage.

    The data pair that toggles most is held at its own common mode. Every
    other data input keeps its median level, the tail that feeds the timed
    pair is held at its highest level and every other tail at its lowest, so
    a latch tracks with its keeper off.
    """
    tails = noise.tails(stage, RAILS)
    data = [node for node in stage["inputs"] if node not in tails]
    moving = {node: waves[node] for node in data if noise.toggles(waves[node], TOGGLE_SWING)}
    pairs = noise.complementary_pairs(moving)
    if not pairs:
        raise ValueError(f"pair stage at {' '.join(stage['outputs'])} has no moving input pair")
    switching = max(pairs, key=lambda ab: noise.toggles(waves[ab[0]] - waves[ab[1]], TOGGLE_SWING))
    levels = {node: float(np.median(waves[node])) for node in data if node not in switching}
    for gate, reached in tails.items():
        if not noise.toggles(waves[gate], TOGGLE_SWING):
            levels[gate] = float(np.median(waves[gate]))
        elif set(switching) & set(reached):
            levels[gate] = float(np.max(waves[gate]))
        else:
            levels[gate] = float(np.min(waves[gate]))
    kind, outputs = noise.pair_kind(stage), stage["outputs"]
    balance = float(np.median((waves[switching[0]] + waves[switching[1]]) / 2))
    return {"node": ",".join(outputs), "probe": f"v({','.join(outputs)})",
            "kind": kind, "switching": list(switching),
            "levels": levels, "sweep": False, "trip": balance, "skipped": [],
            "follow": list(switching), "outputs": outputs, "left_out": False}


def resistor_loaded(elements, plan):
    """Whether a resistor ends on one of the stage's outputs, or across a coupling cap from one."""
    outputs = set(plan.get("outputs") or plan["node"].split(","))
    reached = set(outputs)
    for model, nodes in elements:
        ends = set(nodes[:2])
        if model in ("c", "cap_cmim") and ends & outputs and not ends & set(RAILS):
            reached |= ends
    return any(model in ("r", "rppd") and reached & set(nodes[:2]) for model, nodes in elements)


def edge_noise(run, block, folder):
    """Edge jitter of one block, the rss of the stages on its timing path.

    Each stage is held with its switching input at the trip point (CMOS) or
    balance point (pairs), so that the stages before it add nothing through
    the chain's small-signal gain, and its output noise is divided by the
    slope of the slower edge at the same level in the block's transient.
    """
    if block in SWITCHING_BLOCKS:
        return switching_noise(run, block, folder)
    vdd = run["vdd"]

    # Drive the buffer from the tank's own waveform at this corner, held at its mean when static
    if block == "buffer" and "tank_shape" not in run:
        run["tank_shape"] = tank_wave.shape(run, folder / "tank")
    elements, stages = block_stages(run, block)
    probes = sorted({node for stage in stages for node in stage["outputs"] + stage["inputs"]}
                    - set(RAILS))
    spice.run(edge_transient_deck(run, block, probes), folder, "edges")
    data = spice.read_wrdata(folder / "edges.txt", probes)
    skip = {"buffer": BUFFER_SKIP, "divider": DIVIDER_SKIP, "pfd": PFD_SKIP}[block]
    late = data["time"] >= skip
    time = data["time"][late]
    waves = {node: data[node][late] for node in probes}

    # Walk back from the outputs, one plan a stage
    plans, still = {}, []

    def follow(stage, output):
        key = tuple(stage["nodes"])
        if key in plans or output in still:
            return []
        if stage["kind"] == "cmos":
            slopes = noise.crossing_slopes(time, waves[output], vdd / 2)
            if not (np.any(slopes > 0) and np.any(slopes < 0)):
                still.append(output)
                return []
            plan = cmos_plan(stage, output, waves, vdd)
            plan["slope"] = noise.slower_edge(slopes)
        else:
            plan = pair_plan(stage, waves)
        plans[key] = plan
        return plan["follow"]

    path = noise.timing_path(elements, stages, EDGE_OUTPUTS[block], RAILS, follow,
                             EDGE_STARTS[block])
    spice.progress(f"model: {block} timing path {' '.join(node for node, _ in path)}")
    if still:
        spice.progress(f"model: {block} stages that never switch, left out: {' '.join(still)}")
    for plan in plans.values():
        for node in plan["skipped"]:
            spice.progress(f"model: {block} {plan['node']}: the edge from {node} reaches the node "
                           f"only while it floats or both networks drive it, which has no DC "
                           f"point, so it is left out")

    # A stopped output has no edge to time, so the block's term stays undecided
    stuck = [node for node in EDGE_OUTPUTS[block] if node in still]
    if stuck:
        return {"error": f"{block} output {' '.join(sorted(stuck))} does not switch"}

    # Find each CMOS trip point, then the noise there
    timed = [key for key in plans if not plans[key]["left_out"]]
    places = {key: folder / f"stage{index}" for index, key in enumerate(timed)}

    # Hold what each swept stage drives. The swept output clocks the stages after it, and at fast
    # with 125 C the first TSPC cell's floating nodes, the chain behind it and the modulus
    # feedback into the CML cell flip part way through the sweep, where ngspice finds no point.
    for key in timed:
        if plans[key]["sweep"]:
            plans[key]["fanout"] = fanout_levels(elements, stages, plans[key], waves, vdd)
    spice.run_many([(stage_sweep_deck(run, block, plans[key]), place, "sweep")
                    for key, place in places.items() if plans[key]["sweep"]])
    for key, place in places.items():
        plan = plans[key]
        if plan["sweep"]:
            sweep = spice.read_wrdata(place / "sweep.txt", ["out"])
            plan["trip"] = noise.trip_point(sweep["time"], sweep["out"], vdd / 2)
    spice.run_many([(stage_noise_deck(run, block, plans[key]), place, "noise")
                    for key, place in places.items()])
    rows = []
    for key, place in places.items():
        plan = plans[key]
        if not plan["sweep"]:
            plan["slope"] = pair_slope(plan, time, waves, place)
        table = np.loadtxt(place / "noise.txt", ndmin=2)
        if table.shape[1] != 2 or table.shape[0] < 10:
            raise spice.SimulationError(f"{place / 'noise.txt'} has the wrong shape")
        f, density = table[:, 0], table[:, 1] ** 2
        rolloff = ROLLOFF if plan["sweep"] and not resistor_loaded(elements, plan) else PAIR_ROLLOFF
        sigma, _ = noise.edge_timing(f, density, plan["slope"], F_REF / 2, NOISE_FREQS, rolloff)
        rows.append({**plan, "f": f, "density": density, "sigma": sigma, "rolloff": rolloff})
        total = np.trapezoid(density, f)
        top = f >= f[-1] / 10
        spice.progress(f"model: {block} {plan['node']} ({plan['kind']}, from "
                       f"{' '.join(plan['switching'])}): "
                       f"{'trip' if plan['sweep'] else 'balance'} {plan['trip']:.3f} V, "
                       f"slope {plan['slope'] / 1e9:.1f} V/ns, noise {np.sqrt(total) * 1e3:.2f} mV "
                       f"({np.trapezoid(density[top], f[top]) / total:.0%} in the top decade), "
                       f"edge {sigma * 1e15:.1f} fs")
    total = float(np.sqrt(sum(row["sigma"] ** 2 for row in rows)))
    return {"sigma": total, "stages": rows}


def arc_noise_deck(run, block, row, held):
    """Noise current of one stage at its edge's crossing.

    The stage's output is held at the crossing through a noiseless sense
    resistor, and every other node of the block at its level of that instant,
    so the stage's own devices alone carry noise into the output.
    """
    lines, _, _ = edge_instance(run, block, static=True)
    text = edge_header(run, f"{block} stage {row['node']} at its "
                            f"{'rising' if row['rising'] else 'falling'} edge") + lines + [
        *(f"Vheld{index} {node} 0 dc {level:.5f}"
          for index, (node, level) in enumerate(sorted(held.items()))),
        f"Vout sense 0 dc {row['level']:.5f} ac 1",
        f"Rsense sense {row['node']} {SENSE_OHMS} noisy=0",
        f".options rshunt={HELD_RSHUNT:g}",
        ".control",
        "op",
        "wrdata current.txt i(Vout)",
        f"noise v({row['node']},sense) Vout dec 10 {EDGE_NOISE_BAND[0]:g} {EDGE_NOISE_BAND[1]:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def switching_noise(run, block, folder):
    """Edge jitter of one block, the rss of the stages that switch each edge of its outputs.

    Every edge of every output is walked back as it switches (noise.edge_arc).
    Each stage on it is held at its output's crossing, with its inputs and
    every other node where the transient had them, and the noise current into
    its output is integrated over the edge (noise.switching_edge_timing). A
    stage on two edges counts on each, as other devices conduct on each.
    """
    vdd, level = run["vdd"], run["vdd"] / 2
    elements, stages = block_stages(run, block)
    inputs = {}
    for stage in stages:
        for node in stage["outputs"]:
            inputs[node] = stage["inputs"]
    probes = sorted({node for stage in stages for node in stage["nodes"] + stage["inputs"]}
                    - set(RAILS))
    spice.run(edge_transient_deck(run, block, probes), folder, "edges")
    data = spice.read_wrdata(folder / "edges.txt", probes)
    skip = {"pfd": PFD_SKIP}[block]
    late = data["time"] >= skip
    time = data["time"][late]
    waves = {node: data[node][late] for node in probes}

    arcs = []
    for output in EDGE_OUTPUTS[block]:
        for rising in (True, False):
            arc = noise.edge_arc(time, waves, inputs, output, rising, level,
                                 EDGE_STARTS[block], ARC_REACH)
            spice.progress(f"model: {block} {'rising' if rising else 'falling'} {output}: "
                           + " <- ".join(f"{row['node']} {'up' if row['rising'] else 'down'}"
                                         for row in arc)
                           + f" <- {arc[-1]['switching']}")
            arcs += arc

    # Hold each stage at its crossing, every node outside it where the transient had it
    own = {node: stage["nodes"] for stage in stages for node in stage["outputs"]}
    places, jobs = [], []
    for index, row in enumerate(arcs):
        row["level"] = level
        held = {node: float(np.interp(row["time"], time, waves[node]))
                for node in probes if node not in own[row["node"]]}
        place = folder / f"arc{index}"
        places.append(place)
        jobs.append((arc_noise_deck(run, block, row, held), place, "noise"))
    spice.run_many(jobs)

    rows = []
    for row, place in zip(arcs, places):
        current = np.loadtxt(place / "current.txt", ndmin=2)
        if current.shape != (1, 2):
            raise spice.SimulationError(f"{place / 'current.txt'} has the wrong shape")
        # The source takes the current that the stage drives into its output node
        drive = float(current[0, 1])
        if (drive > 0) != row["rising"]:
            raise spice.SimulationError(f"{block} stage at {row['node']} held at its "
                                        f"{'rising' if row['rising'] else 'falling'} crossing "
                                        f"drives {drive * 1e6:.1f} uA against its edge")
        table = np.loadtxt(place / "noise.txt", ndmin=2)
        if table.shape[1] != 2 or table.shape[0] < 10:
            raise spice.SimulationError(f"{place / 'noise.txt'} has the wrong shape")
        f, density = table[:, 0], (table[:, 1] / SENSE_OHMS) ** 2
        window = level / abs(row["slope"])
        sigma, _ = noise.switching_edge_timing(f, density, abs(drive), window, F_REF / 2,
                                               NOISE_FREQS)
        rows.append({**row, "f": f, "density": density, "current": abs(drive),
                     "window": window, "sigma": sigma})
        spice.progress(f"model: {block} {row['node']} "
                       f"{'rising' if row['rising'] else 'falling'} from {row['switching']}: "
                       f"{abs(drive) * 1e6:.1f} uA, slope {row['slope'] / 1e9:.1f} V/ns, "
                       f"{abs(drive / row['slope']) * 1e15:.1f} fF, window "
                       f"{window * 1e12:.1f} ps, noise {np.sqrt(density[0]) * 1e12:.2f} pA/rtHz "
                       f"at {f[0]:g} Hz and {np.sqrt(density[-1]) * 1e12:.2f} at {f[-1]:g} Hz, "
                       f"edge {sigma * 1e15:.1f} fs")
    total = float(np.sqrt(sum(row["sigma"] ** 2 for row in rows)))
    return {"sigma": total, "stages": rows}


def pair_slope(plan, time, waves, place):
    """Slope of a pair stage's output where it crosses its balance level."""
    if len(plan["outputs"]) == 2:
        p, n = plan["outputs"]
        return noise.slower_edge(noise.crossing_slopes(time, waves[p] - waves[n], 0.0))
    level = np.loadtxt(place / "level.txt", ndmin=2)
    if level.shape != (1, 2):
        raise spice.SimulationError(f"{place / 'level.txt'} has the wrong shape")
    return noise.slower_edge(noise.crossing_slopes(time, waves[plan["outputs"][0]], level[0, 1]))


def edge_train_noise(edges, nyquist):
    """Timing noise in s^2/Hz of a block's edges, its stages added."""
    total = np.zeros_like(NOISE_FREQS)
    for row in edges["stages"]:
        if "current" in row:
            total += noise.switching_edge_timing(row["f"], row["density"], row["current"],
                                                 row["window"], nyquist, NOISE_FREQS)[1]
        else:
            total += noise.edge_timing(row["f"], row["density"], row["slope"], nyquist,
                                       NOISE_FREQS, row["rolloff"])[1]
    return total


def blocks(run, noise_sources=True, whole_plant=True):
    """Run the block simulations of one corner and return the model parameters.

    Without noise_sources the oscillator sensitivity and the .noise runs are
    left out, which is all that a step response needs. Without whole_plant the
    plant bands and the pump's lock current are left out too, which leaves the
    lock points, the trim, the filter and the pump gains.
    """
    folder = run["dir"] / "model"
    start = cpu()
    run["rail"] = rail.settled(run, folder / "rail")
    curves, points, cvctrl = oscillator(run, folder / "osc", whole_plant)
    spice.progress(f"model: oscillator done, {cpu() - start:.0f} s CPU")

    # Trim each ratio as the controller does
    trim_k, window = rtl_parameter("TRIM_K"), rtl_parameter("TRIM_WINDOW")
    for n in RATIOS:
        point = points[n]
        delta = (loop.window_count(point["f_high"], window, F_CLK)
                 - loop.window_count(point["f_low"], window, F_CLK))
        point["delta_count"] = abs(delta)
        point["code"] = loop.trim_code(abs(delta), n, trim_k)
        spice.progress(f"model: N = {n}, band {point['band']}, vctrl {point['vctrl']:.4f} V, "
                       f"gain {point['kvco'] / 1e6:.1f} MHz/V, delta count {abs(delta)}, "
                       f"code {point['code']}")

    filt = filter_values(run, points[RATIOS[0]]["vctrl"], folder)
    spice.progress(f"model: R {filt['r'] / 1e3:.2f} kohm, C1 {filt['c1'] * 1e12:.2f} pF, "
                   f"C2 {filt['c2'] * 1e12:.3f} pF, pump {filt['c_pump'] * 1e15:.1f} fF, "
                   f"oscillator {cvctrl * 1e15:.1f} fF")

    # Run the pump at both lock points side by side
    spice.progress("model: pump at " + ", ".join(f"N = {n}, code {points[n]['code']}"
                                                 for n in RATIOS))
    with ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
        pumps = {n: pool.submit(pump_point, run, points[n]["vctrl"], points[n]["code"],
                                folder / f"pump_n{n}", whole_plant) for n in RATIOS}
        for n, future in pumps.items():
            points[n]["pump"] = future.result()
    for n in RATIOS:
        point = points[n]
        spice.progress(f"model: N = {n}, pump gain {point['pump']['gain'] * 1e6:.1f} uA "
                       f"(share {point['pump']['share']:.3f}), lock offset "
                       f"{point['pump']['offset'] * 1e12:.1f} ps")

    parameters = {"corner": run["name"], "vdd": run["vdd"], "temp": run["temp"],
                  "curves": curves, "points": points, "cvctrl": cvctrl, "filter": filt}
    if not noise_sources:
        return parameters

    # Noise of the oscillator at the top ratio's lock point, and of the pump at each
    top = points[RATIOS[-1]]
    top["f_lock"] = RATIOS[-1] * F_REF
    spice.progress("model: oscillator sensitivity and tank noise")
    vco = oscillator_noise(run, top, folder / "isf")
    spice.progress(f"model: rms sensitivity {vco['rms_sensitivity']:.3g} rad/C")
    for n in RATIOS:
        points[n]["pump_noise"] = pump_noise(run, points[n], folder / f"pump_n{n}")
        points[n]["varactor_noise"] = varactor_noise(run, points[n], folder / f"varactor_n{n}")

    # Edge jitter of the PFD, divider and buffer
    edges = {}
    for block in EDGE_BLOCKS:
        spice.progress(f"model: {block} edge noise")
        edges[block] = edge_noise(run, block, folder / f"edges_{block}")
        if "error" in edges[block]:
            spice.progress(f"model: {edges[block]['error']}, so jitter is not estimated")
        else:
            spice.progress(f"model: {block} edge jitter {edges[block]['sigma'] * 1e15:.1f} fs")

    # The rail's own noise, its transfer from vdd and its pushing on the oscillator
    spice.progress("model: oscillator rail")
    parameters["supply"] = reg_bench.supply_terms(run, run["rail"], folder / "supply")

    parameters["oscillator_noise"] = vco
    parameters["edge_noise"] = edges
    return parameters


def phase_noise(parameters, n):
    """Output phase noise by source in rad^2/Hz at one ratio."""
    point = parameters["points"][n]
    values = loop_values(parameters, n)
    transfer = loop.noise_transfers(NOISE_FREQS, **values, f_ref=F_REF, delay=SAMPLING_DELAY)
    pump_timing = loop.pump_timing_noise(point["pump_noise"], point["pump"]["duty"],
                                         values["current"], F_REF)
    resistor = loop.resistor_noise(values["r"], parameters["temp"])
    sources = {
        "oscillator": parameters["oscillator_noise"]["spectrum"] * transfer["oscillator"],
        "pump_bias": pump_timing * transfer["timing"],
        "filter_r": resistor * transfer["resistor"],
        "varactor_bias": point["varactor_noise"] * transfer["control"],
        "regulator": rail_noise(parameters) * rail_transfer(parameters, n),
    }

    # Detector and divider edges enter like the reference, the buffer at the output
    edges = parameters["edge_noise"]
    for block in ("pfd", "divider"):
        if "error" not in edges[block]:
            sources[block] = edge_train_noise(edges[block], F_REF / 2) * transfer["timing"]
    f_out = n * F_REF
    if "error" not in edges["buffer"]:
        sources["buffer"] = (2 * np.pi * f_out) ** 2 * edge_train_noise(edges["buffer"], f_out)
    sources["total"] = sum(sources.values())
    return sources


def rail_transfer(parameters, n):
    """Power transfer of a rail voltage to the output phase, through the loop's error transfer."""
    values = loop_values(parameters, n)
    control = loop.noise_transfers(NOISE_FREQS, **values, f_ref=F_REF,
                                   delay=SAMPLING_DELAY)["control"]
    return control * (parameters["supply"]["k_rail"] / values["kvco"]) ** 2


def rail_noise(parameters):
    """The regulator's own rail noise in V^2/Hz on the model's frequencies."""
    supply = parameters["supply"]
    return np.interp(np.log(NOISE_FREQS), np.log(supply["noise_freqs"]), supply["noise"]) ** 2


def supply_noise(parameters, n, bypass=False):
    """Output phase noise from 1 mV rms of white supply noise over the jitter band.

    The supply reaches the frequency through the rail (its transfer times the rail's pushing)
    and directly through the next stages on vdd.
    """
    supply = parameters["supply"]
    transfer = supply["transfer_bypass" if bypass else "transfer"]
    f = np.log(NOISE_FREQS)
    path = (np.interp(f, np.log(supply["freqs"]), transfer.real)
            + 1j * np.interp(f, np.log(supply["freqs"]), transfer.imag))
    pushing = np.abs(path * supply["k_rail"] + supply["direct"]) / supply["k_rail"]
    density = SUPPLY_NOISE ** 2 / (JITTER_BAND[1] - JITTER_BAND[0])
    return density * pushing ** 2 * rail_transfer(parameters, n)


def loop_values(parameters, n, code=None):
    """Pump current, gain and filter of the loop at one ratio."""
    point = parameters["points"][n]
    filt = parameters["filter"]
    code = point["code"] if code is None else code
    current = (8 + code) * point["pump"]["unit"] * point["pump"]["share"]
    c2 = filt["c2"] + parameters["cvctrl"] + filt["c_pump"]
    return {"current": current, "kvco": point["kvco"], "n": n, "r": filt["r"],
            "c1": filt["c1"], "c2": c2}


def plant_file(parameters, path):
    curves = parameters["curves"]
    bands = sorted(curves)
    volts = curves[bands[0]]["volts"]
    shares = [parameters["points"][n]["pump"]["share"] for n in RATIOS]
    filt = parameters["filter"]
    data = {"corner": parameters["corner"], "f_ref_hz": F_REF, "vdd": parameters["vdd"],
            "vctrl_v": [float(v) for v in volts], "bands": bands,
            "f_hz": [[float(f) for f in curves[b]["f"]] for b in bands],
            "pump_gain_share": float(np.mean(shares)), "r_ohm": filt["r"], "c1_f": filt["c1"],
            "c2_f": filt["c2"] + parameters["cvctrl"] + filt["c_pump"],
            "force_tau_s": FORCE_TAU}
    plant.write_plant(path, data)


def cold_start(parameters, folder):
    """Run the controller testbench on this corner's plant; None when it is not there."""
    runner = ROOT / "tb" / "run.py"
    plant_path = folder / "plant.json"
    result_path = folder / "cold_start.json"
    plant_file(parameters, plant_path)
    if not runner.exists():
        spice.progress("model: tb/run.py does not exist, so cold start was not run")
        return None
    spice.progress("model: cold start through the controller testbench")
    done = subprocess.run([sys.executable, str(runner), "cold_start", "--plant", str(plant_path),
                           "--result", str(result_path)], cwd=ROOT, capture_output=True, text=True)
    (folder / "cold_start.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimulationError(f"cold start run exited {done.returncode}, "
                                    f"see {folder / 'cold_start.log'}")
    return json.loads(result_path.read_text())


def rows(run, parameters, jitter=True):
    """Print the model's figures for one corner, the jitter only with jitter."""
    folder = run["dir"] / "model"
    points = parameters["points"]

    # Cold start
    result = cold_start(parameters, folder)
    rtl_code = {}
    if result is not None:
        if result.get("cal_fail"):
            raise spice.SimulationError("the controller set cal_fail on this corner's plant")
        spice.figure("lock_us", float(result["lock_us"]))
        rtl_code[COLD_START_RATIO] = int(result["code"])
        spice.figure("cold_start_band", int(result["band"]), "{:d}")

    # Bandwidth and margin after trim
    for n in RATIOS:
        code = rtl_code.get(n, points[n]["code"])
        if n in rtl_code and rtl_code[n] != points[n]["code"]:
            spice.progress(f"model: the controller trimmed code {rtl_code[n]} at N = {n}, "
                           f"the model's count gives {points[n]['code']}")
        values = loop_values(parameters, n, code)
        spice.figure(f"bw_n{n}_mhz", loop.crossover(**values, delay=SAMPLING_DELAY) / 1e6)
        spice.figure(f"pm_n{n}_deg", loop.phase_margin(**values, delay=SAMPLING_DELAY))
        spice.figure(f"bw3db_n{n}_mhz", loop.bandwidth_3db(**values, delay=SAMPLING_DELAY) / 1e6)
        spice.figure(f"code_n{n}", code, "{:d}")
        spice.figure(f"band_n{n}", points[n]["band"], "{:d}")
        spice.figure(f"kvco_n{n}_mhz_v", points[n]["kvco"] / 1e6)
        spice.figure(f"pump_share_n{n}", points[n]["pump"]["share"])

    # Reference spur, worst ratio
    spurs = []
    for n in RATIOS:
        values = loop_values(parameters, n)
        impedance = abs(loop.filter_impedance(F_REF, values["r"], values["c1"], values["c2"]))
        ripple = points[n]["pump"]["harmonic"] * impedance
        spurs.append(loop.spur_dbc(ripple, points[n]["kvco"], F_REF))
    spice.figure("spur_dbc", max(spurs))

    filt = parameters["filter"]
    spice.figure("r_kohm", filt["r"] / 1e3)
    spice.figure("c1_pf", filt["c1"] * 1e12)
    spice.figure("c2_total_pf", (filt["c2"] + parameters["cvctrl"] + filt["c_pump"]) * 1e12)
    if not jitter:
        return

    # Jitter by source, worst ratio
    jitters = {}
    for n in RATIOS:
        sources = phase_noise(parameters, n)
        with open(folder / f"phase_noise_n{n}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["f_hz"] + [f"{name}_dbc_hz" for name in sources])
            for index, f in enumerate(NOISE_FREQS):
                writer.writerow([f"{f:.6g}"] + [f"{10 * np.log10(sources[name][index] / 2):.3f}"
                                                for name in sources])
        jitters[n] = {name: loop.rms_jitter(NOISE_FREQS, density, n * F_REF, *JITTER_BAND)
                      for name, density in sources.items()}
    spice.progress("model: the PFD term follows each edge of up and dn through the stages that "
                   "switch it; the divider and buffer terms hold every stage on their timing "
                   "paths that has a DC point, and the edges listed above without one are not "
                   "estimated")
    worst = max(RATIOS, key=lambda n: jitters[n]["total"])
    for name, value in jitters[worst].items():
        if name != "total":
            spice.figure(f"jitter_{name}_fs", value * 1e15)
    spice.figure("jitter_ratio", worst, "{:d}")
    spice.figure("jitter_regulator_ps", jitters[worst]["regulator"] * 1e12)
    for name, bypass in (("supply_jitter_ps", False), ("supply_jitter_bypass_ps", True)):
        spice.figure(name, max(loop.rms_jitter(NOISE_FREQS, supply_noise(parameters, n, bypass),
                                               n * F_REF, *JITTER_BAND) for n in RATIOS) * 1e12)
    edges = parameters["edge_noise"]
    for block in EDGE_BLOCKS:
        if "error" not in edges[block]:
            spice.figure(f"edge_{block}_fs", edges[block]["sigma"] * 1e15)

    # Leave the total out while a block has no edges to time
    stopped = [edges[block]["error"] for block in EDGE_BLOCKS if "error" in edges[block]]
    if stopped:
        spice.progress("model: no jitter_ps, because " + " and ".join(stopped))
        return
    spice.figure("jitter_ps", jitters[worst]["total"] * 1e12)


def main():
    parser = argparse.ArgumentParser(description="Model bench of one corner")
    parser.add_argument("--part", choices=("all", "loop"), default="all",
                        help="loop: block gains, filter, bandwidth, margin, spur and cold start")
    jitter = parser.parse_args().part == "all"
    run = spice.corner()

    # Take cores ahead of the pump samples, because this bench is one chain of runs and ended the
    # specification stage alone behind them
    spice.urgent = True
    parameters = blocks(run, noise_sources=jitter)
    rows(run, parameters, jitter)


if __name__ == "__main__":
    try:
        main()
    except ERRORS as error:
        spice.progress(f"model bench failed: {error}")
        sys.exit(1)
