"""Oscillator coverage at the hot crossing: every band started from rest on its regulator"""

import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider, osc, rail, reg, spice  # noqa: E402
from model.measure import gain_ratio, local_slopes, overlap_pct  # noqa: E402

ROOT = spice.ROOT
ENDS = (0.35, 0.85)
KVCO_BANDS = [0, 16, 31]
BITS = 5

# Small-signal admittance across the tank, 10 MHz apart
AC_START = 4e9
AC_STOP = 8e9
AC_POINTS = 401

# Start from rest: 0.2 pC into outp over 10 ps, 0.11 to 0.16 V across the tank (band 31 to band 0)
KICK_CHARGE = 0.2e-12
KICK_WIDTH = 10e-12
SHORT_STOP = 12e-9
LONG_STOP = 60e-9
STEPS_A_PERIOD = 50

# Settled: the peak amplitude over the last 2 ns within 2 % of the 2 ns before it, and at least
# 0.2 V. 2 % in 2 ns leaves out any envelope that still grows or decays with a time constant under
# 100 ns, 200 times the coil's own 0.5 ns at Q = 10, and 0.2 V lies above the 0.11 to 0.16 V that
# the kick leaves across the tank, so a kick that rings on never counts.
WINDOW = 2e-9
TOLERANCE = 0.02
FLOOR = 0.2

# vctrl from its source through 1 kohm onto 0.9 pF, the loop filter's ripple capacitor C2
CONTROL_LINES = ["Rctrl vctrl_src vctrl 1k", "XCctrl vctrl 0 cap_cmim w=24.4u l=24.4u"]

# The divider's ratio bits as in the PLL at N = 24
RATIO = 24

# The start runs take the next stages' input capacitance (osc.NEXT_STAGE_LOADS) in place of the
# cells, which the .ac keeps: at fast, 125 C and 1.14 V a 12 ns run took 27 s of CPU with the cells
# and 10 s without, the whole bench 2948 s of ngspice against 1186 s, with the same 23 bands
# reaching, the same conductances and their frequencies 0.3 to 0.4 % lower

# Largest distance of the rail at rest from the settled state; further, the operating point
# has left the regulator's running state
REST_RAIL_V = 0.05


def circuit(run, band, vctrl, stages=True):
    """The oscillator on its regulator, with the next stages on vdd as in the PLL.

    Without stages, the next stages' input capacitance stands in for them.
    """
    vdd = run["vdd"]
    lines = [f".include {run['header']}", f".include {run['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}"]
    if stages:
        lines.append(f".include {ROOT / 'circuits' / 'divider.spice'}")
    lines += ["", f"Vdd vdd 0 {vdd}", f"Vctrl vctrl_src 0 {vctrl:.4f}", *CONTROL_LINES]
    for bit in range(BITS):
        level = vdd if band >> bit & 1 else 0
        lines += [f"Vband{bit} band{bit}_src 0 {level}", f"Rband{bit} band{bit}_src band{bit} 50"]
    lines += ["Vsingle single_src 0 0", "Rsingle single_src single 50", rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco", ""]
    if stages:
        bits = [(RATIO - 16) >> bit & 1 for bit in range(4)]
        lines += ["* Next stages on vdd, as in the PLL", f"Ven en 0 {vdd}",
                  *[f"Vp{bit} p{bit} 0 {vdd * b}" for bit, b in enumerate(bits)],
                  *reg.NEXT_STAGES, *divider.start_lines("xdiv", vdd)]
    else:
        lines += ["* Next stages' input capacitance", *osc.NEXT_STAGE_LOADS]
    return lines


def ac_deck(run, state, band, vctrl):
    """Operating point with the oscillator at its balance, then the tank's differential voltage
    for 1 A of differential current into outp."""
    lines = ["* Tank admittance at rest", *circuit(run, band, vctrl),
             "", "* 1 A ac into outp and out of outn", "Iac outn outp dc 0 ac 1",
             *rail.nodeset(state),
             "* With the next stages, gmin stepping fails on the divider's TSPC nodes, which have no",
             "* DC path, and costs 8 s before source stepping finds the same point",
             ".options gminsteps=0", ".control", "op",
             "let level = v(vosc)", "echo rest_rail_v = $&level",
             f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
             "let vd = v(outp) - v(outn)", "wrdata admittance.txt vd",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck(run, state, band, vctrl, stop):
    """Start from the operating point at rest, the regulator preset at its settled state."""
    step = 1 / osc.band_estimate(band) / STEPS_A_PERIOD
    current = KICK_CHARGE / KICK_WIDTH
    lines = ["* Oscillator start from rest", *circuit(run, band, vctrl, stages=False),
             "", "* Kick into outp, a pulse of 1 ps edges holding KICK_CHARGE",
             f"Ikick 0 outp pulse(0 {current:.6g} 0 1p 1p {KICK_WIDTH - 1e-12:.4g} 1)",
             *rail.preset(state),
             ".options method=trap klu", ".save v(outp) v(outn) v(vosc)", ".control",
             f"tran {step / 30:.4g} {stop:.4g} 0 {step:.4g}",
             "let vd = v(outp) - v(outn)", "wrdata wave.txt vd",
             f"meas tran level avg v(vosc) from={stop - WINDOW:.4g} to={stop:.4g}",
             "echo run_rail_v = $&level", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance(path, current=1.0):
    """Frequencies and net differential admittance from a wrdata file of v(outp) - v(outn)."""
    freqs, vd = reg.read_complex(path)
    if freqs.size < 2 or not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(vd))):
        raise spice.SimulationError(f"{path}: too few or non-finite points")
    if np.any(vd == 0):
        raise spice.SimulationError(f"{path}: zero voltage across the tank")
    return freqs, current / vd


def resonance(freqs, admittance_values):
    """Frequency and conductance where the susceptance crosses zero upward.

    Below the tank's resonance the coil leaves Im(Y) negative, above it the capacitance
    positive; Re(Y) is read by straight lines between the two points around the crossing.
    A curve with no such crossing, or with more than one, fails.
    """
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(admittance_values, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != values.shape or freqs.size < 2:
        raise spice.SimulationError("admittance and frequencies differ in shape")
    if np.any(np.diff(freqs) <= 0):
        raise spice.SimulationError("frequencies do not increase")
    b = values.imag
    up = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if up.size != 1:
        raise spice.SimulationError(
            f"{up.size} upward susceptance crossings between {freqs[0] / 1e9:.2f} and "
            f"{freqs[-1] / 1e9:.2f} GHz, need one")
    k = up[0]
    share = -b[k] / (b[k + 1] - b[k])
    f0 = freqs[k] + share * (freqs[k + 1] - freqs[k])
    g0 = values.real[k] + share * (values.real[k + 1] - values.real[k])
    return float(f0), float(g0)


def read_wave(path, stop):
    """Time and v(outp) - v(outn) of a start run that reached its stop time."""
    data = spice.read_wrdata(path, ["vd"])
    time, vd = data["time"], data["vd"]
    if time[-1] < stop * (1 - 1e-3):
        raise spice.SimulationError(f"{path} ends at {time[-1]:g} s, not {stop:g} s")
    return time, vd


def envelope(time, vd, window=WINDOW):
    """Half the peak-to-peak of vd over the window before the last, and over the last."""
    time = np.asarray(time, dtype=float)
    vd = np.asarray(vd, dtype=float)
    if time.ndim != 1 or time.shape != vd.shape or not np.all(np.isfinite(vd)):
        raise spice.SimulationError("wave and time differ in shape or hold a non-finite sample")
    stop = time[-1]
    if stop - time[0] < 2 * window:
        raise spice.SimulationError(f"the run spans {stop - time[0]:g} s, under two windows")
    last = vd[time >= stop - window]
    previous = vd[(time >= stop - 2 * window) & (time < stop - window)]
    if min(last.size, previous.size) < 100:
        raise spice.SimulationError("fewer than 100 samples in a settling window")
    return float(np.ptp(previous) / 2), float(np.ptp(last) / 2)


def is_settled(previous, last, floor=FLOOR, tolerance=TOLERANCE):
    """Whether two successive peak amplitudes show a sustained oscillation."""
    return bool(previous > 0 and last >= floor and abs(last / previous - 1) <= tolerance)


def band_ends(results, bands):
    """Each band's (low, high) frequency where both ends settled, else None."""
    ends = {}
    for band in bands:
        pair = [results[band, vctrl] for vctrl in ENDS]
        if all(end["settled"] for end in pair):
            low, high = sorted(end["f"] for end in pair)
            ends[band] = (low, high)
        else:
            ends[band] = None
    return ends


def cover(ends):
    """Lowest and highest frequency of the reaching bands, None where no band reaches."""
    reached = [pair for pair in ends.values() if pair is not None]
    if not reached:
        return None, None
    return min(pair[0] for pair in reached), max(pair[1] for pair in reached)


def overlap_with_gaps(ends):
    """Least overlap of neighbouring bands in % as overlap_pct, 0 for a pair with a
    non-reaching band. ends maps every band code in order to (low, high) or None."""
    codes = sorted(ends)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise spice.SimulationError("overlap needs two or more consecutive bands")
    pairs = []
    for first, second in zip(codes[:-1], codes[1:]):
        if ends[first] is None or ends[second] is None:
            pairs.append(0.0)
            continue
        (low_a, high_a), (low_b, high_b) = ends[first], ends[second]
        pairs.append(overlap_pct([low_a, low_b], [high_a, high_b]))
    return min(pairs)


def start_end(run, state, band, vctrl, folder):
    """One band at one end: its conductance at rest, with the next stages, and, where it can
    start, its start runs, with their input capacitance."""
    folder = Path(folder)
    log = spice.run(ac_deck(run, state, band, vctrl), folder, "ac")
    rest = rail.read_levels(log, ["rest_rail_v"])["rest_rail_v"]
    if abs(rest - state["rail"]) > REST_RAIL_V:
        raise spice.SimulationError(f"band {band} at {vctrl:.2f} V: the rail is {rest:.4f} V at "
                                    f"rest, not near its settled {state['rail']:.4f} V")
    f_res, conductance = resonance(*admittance(folder / "admittance.txt"))
    result = {"band": band, "vctrl": vctrl, "conductance": conductance, "resonance": f_res,
              "rest_rail": rest, "settled": False, "stop": None, "amplitude": None,
              "run_rail": None, "f": None}
    text = f"band {band:2d} at {vctrl:.2f} V: {conductance * 1e3:+.3f} mS at {f_res / 1e9:.3f} GHz"
    if conductance >= 0:
        spice.progress(f"osc_hot: {text}, cannot start")
        return result
    for stop in (SHORT_STOP, LONG_STOP):
        name = f"start{stop * 1e9:.0f}ns"
        log = spice.run(tran_deck(run, state, band, vctrl, stop), folder, name)
        time, vd = read_wave(folder / "wave.txt", stop)
        previous, last = envelope(time, vd)
        settled = is_settled(previous, last)
        result.update(stop=stop, amplitude=last, settled=settled,
                      run_rail=rail.read_levels(log, ["run_rail_v"])["run_rail_v"])
        (folder / "wave.txt").replace(folder / f"{name}.txt")
        if settled:
            result["f"] = osc.frequency_after(time, vd, time[-1] - 2 * WINDOW)
            spice.progress(f"osc_hot: {text}, settled by {stop * 1e9:.0f} ns at "
                           f"{last:.3f} V, {result['f'] / 1e9:.4f} GHz")
            return result
    spice.progress(f"osc_hot: {text}, not settled by {LONG_STOP * 1e9:.0f} ns "
                   f"({previous:.3f} then {last:.3f} V)")
    return result


def workers():
    """As many at once as spice.run_many would run."""
    return int(os.environ.get("PLL_WORKERS", str(os.cpu_count() or 1)))


def main():
    run = spice.corner()
    folder = run["dir"] / "osc_hot"
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    bands = osc.bands_in_use()
    complete = bands == list(osc.BANDS)

    # Settle the regulator with the running oscillator as its load
    state = rail.settled(run, folder / "rail")

    # Every band at both ends: conductance at rest, then the start runs where it can start
    plan = [(band, vctrl) for band in bands for vctrl in ENDS]
    spice.progress(f"osc_hot: {len(plan)} band ends at {run['name']}, {run['temp']:g} C, "
                   f"{run['vdd']:g} V, next stages in the .ac and as their loads in the start runs")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(lambda item: start_end(
            run, state, item[0], item[1], folder / f"band{item[0]:02d}_{item[1] * 100:.0f}"), plan))
    results = {(end["band"], end["vctrl"]): end for end in found}

    # Write the curves
    with open(run["dir"] / "curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "conductance_ms", "resonance_ghz", "rest_rail_v",
                         "settled", "stop_ns", "amplitude_v", "run_rail_v", "f_ghz"])
        for band, vctrl in plan:
            end = results[band, vctrl]
            writer.writerow([band, f"{vctrl:.2f}", f"{end['conductance'] * 1e3:.4f}",
                             f"{end['resonance'] / 1e9:.4f}", f"{end['rest_rail']:.4f}",
                             "yes" if end["settled"] else "no",
                             "" if end["stop"] is None else f"{end['stop'] * 1e9:.0f}",
                             "" if end["amplitude"] is None else f"{end['amplitude']:.4f}",
                             "" if end["run_rail"] is None else f"{end['run_rail']:.4f}",
                             "" if end["f"] is None else f"{end['f'] / 1e9:.6f}"])

    # Cover and overlap over the bands that reach their range
    ends = band_ends(results, bands)
    missing = [band for band in bands if ends[band] is None]
    spice.progress(f"osc_hot: {len(bands) - len(missing)} of {len(bands)} bands reach their range"
                   + (f"; not reaching: {', '.join(str(band) for band in missing)}" if missing else ""))
    f_min, f_max = cover(ends)
    if f_min is None:
        spice.progress("osc_hot: no band reaches its range, so f_min_ghz and f_max_ghz are not printed")
    else:
        spice.figure("f_min_ghz", f_min / 1e9)
        spice.figure("f_max_ghz", f_max / 1e9)
    if complete:
        spice.figure("overlap_min_pct", overlap_with_gaps(ends))
        spice.figure("bands_reaching", len(bands) - len(missing), "{:d}")
    else:
        spice.progress(f"osc_hot: bands {bands} only, so overlap and the count are not printed")

    # Gain ratio of bands 0, 16 and 31, each only where it settled at both ends
    chosen = [band for band in KVCO_BANDS if band in bands]
    starting = [band for band in chosen if ends[band] is not None]
    failed = [band for band in chosen if ends[band] is None]
    jobs, decks = {}, []
    for band in starting:
        text, centres, points, period = osc.tuning_deck(run, band, "seg", state)
        place = folder / f"seg{band:02d}"
        jobs[band] = dict(points=points, period=period, folder=place)
        decks.append((text, place, "tune"))
    spice.run_many(decks)
    worst = {}
    for band, job in jobs.items():
        f = np.array([osc.point_frequency(job["folder"] / f"point{index}.txt", job["period"])
                      for index in range(len(job["points"]))])
        worst[band] = gain_ratio(local_slopes(f[0::2], f[1::2], osc.DV))
        spice.progress(f"osc_hot: band {band} gain ratio {worst[band]:.3f}")
    if failed:
        spice.progress(f"osc_hot: kvco_ratio not printed, since band(s) "
                       f"{', '.join(str(band) for band in failed)} did not settle at both ends")
    elif worst:
        spice.figure("kvco_ratio", max(worst.values()))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.progress(f"osc_hot: {used.ru_utime - start.ru_utime:.0f} s CPU in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"osc_hot failed: {error}")
        sys.exit(1)
