"""Pump gain and static phase bench"""

import os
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

# Loads on the bias outputs that this bench does not use
BIAS_LOAD = "sg13_lv_nmos w=4u l=2u ng=2 m=4 as=1.36p ad=0.76p ps=9.36u pd=4.76u"


def edge_time(index, offset=0.0):
    return 1e-9 + index * PERIOD + offset


def fb_wave(vdd, offset):
    points = [(0.0, 0.0)]
    for index in range(CYCLES + 1):
        rise = edge_time(index, offset if index == MEASURED else 0.0)
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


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
    if not 0 <= code <= 31:
        raise ValueError(f"pump code {code} is outside 0 to 31")
    if not runs:
        raise ValueError("a pump deck needs at least one fb offset")
    vdd = setup["vdd"]
    offset = runs[0][0]
    late = " and ".join(f"{run_offset * 1e12:.2f}" for run_offset, _ in runs)
    stop = edge_time(MEASURED) + PERIOD - WINDOW_BEFORE
    bits = "".join(control(f"code{k}", f"code{k}", (code >> k) & 1, vdd) for k in range(5))
    forces = "".join(control(name, name, 0, vdd)
                     for name in ("force_low", "force_mid", "force_high"))
    transient = f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}"
    written = " ".join(probes)
    commands = [transient, f"wrdata {runs[0][1]} {written}"]
    for run_offset, data_file in runs[1:]:
        commands += [f"alter @vfb[pwl] = [ {fb_wave(vdd, run_offset)} ]", transient,
                    f"wrdata {data_file} {written}"]
    commands = "\n".join(commands)
    return f"""* Pump charge at vctrl = {vctrl} V, code {code}, fb {late} ps late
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
Vref ref_source 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rref ref_source ref {SOURCE_OHMS}
Vfb fb_source 0 pwl({fb_wave(vdd, offset)})
Rfb fb_source fb {SOURCE_OHMS}
Vhold hold_source 0 pwl(0 {vdd} {HOLD_RELEASE} {vdd} {HOLD_RELEASE + EDGE} 0)
Rhold hold_source hold {SOURCE_OHMS}

* Detector, pump and filter
Xpfd ref fb hold up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high
+ v035 v060 v085 iref pump vdd 0 charge_pump
Vmeas pump vctrl 0
Xlf vctrl 0 loop_filter
.ic v(vctrl)={vctrl} v(xlf.zero)={vctrl}

.options method=trap reltol=1e-4
.control
{commands}
.endc
.end
"""


def measured_cycle(time, *waves):
    """Mask of the measured reference cycle, after checking the waveforms."""
    if not all(np.all(np.isfinite(wave)) for wave in (time, *waves)):
        raise spice.SimulationError("pump waveform has non-finite samples")
    start = edge_time(MEASURED) - WINDOW_BEFORE
    inside = (time >= start) & (time <= start + PERIOD)
    if inside.sum() < 100:
        raise spice.SimulationError(f"too few points around reference edge {MEASURED}")
    return inside


def charge(data):
    """Net charge into vctrl over the measured reference cycle."""
    time, current = data["time"], data["current"]
    inside = measured_cycle(time, current)
    return float(np.trapezoid(current[inside], time[inside]))


def unit_current(data):
    """Pump unit current over the measured cycle, from the reference current."""
    time, reference = data["time"], data["reference"]
    inside = measured_cycle(time, reference)
    mean = np.trapezoid(reference[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if not 0.5 * UNIT_CURRENT < mean / REFERENCE_UNITS < 2 * UNIT_CURRENT:
        raise spice.SimulationError(f"reference current {mean * 1e6:.2f} uA is not near 25 uA")
    return float(mean / REFERENCE_UNITS)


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
        jobs.append((offsets_deck(setup, vctrl, code, runs), folder, name))
    spice.run_many(jobs)

    results = {}
    for code, vctrl in points:
        name = f"{tag}_{point_name(code, vctrl)}"
        data = [spice.read_wrdata(folder / f"{name}_{side}.txt", ["current", "reference"])
                for side in "mp"]
        unit = unit_current(data[0])
        phase, slope = zero_offset(offsets, [charge(run) for run in data], (8 + code) * unit)
        results[(code, vctrl)] = (phase, slope, unit)
    return results


def main():
    setup = spice.corner()
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))

    # Solve every code at the window ends and middle, and add the lock range without mismatch
    voltages = PHASE_VCTRL if mismatch else VCTRL
    points = [(code, vctrl) for code in CODES for vctrl in voltages]
    spice.progress(f"pump: {setup['name']}, seed {setup['seed']}, {len(points)} points, "
                   f"offsets +-{STEP * 1e12:.0f} ps")
    results = measure(setup, points)

    # Report each point as a share of its own units
    shares = {}
    for (code, vctrl), (phase, slope, unit) in results.items():
        shares[(code, vctrl)] = slope / ((8 + code) * unit)
        spice.progress(f"code {code:2d}, vctrl {vctrl:.2f} V: zero at {phase * 1e12:7.2f} ps, "
                       f"gain {slope * 1e6:6.1f} uA ({100 * shares[(code, vctrl)]:.1f} % of "
                       f"{8 + code} units of {unit * 1e6:.2f} uA)")
        spice.figure(f"gain_{point_name(code, vctrl)}_pct", 100 * shares[(code, vctrl)])
    spice.figure("unit_ua", 1e6 * results[points[0]][2])

    # Keep the static phase farthest from zero over codes and the three window points
    spice.figure("static_phase_ps",
                 1e12 * farthest(results[(code, vctrl)][0] for code in CODES for vctrl in PHASE_VCTRL))

    # Compare the gains with the trim's share over the lock range and the whole window
    if not mismatch:
        lock = [share for (code, vctrl), share in shares.items()
                if LOCK_RANGE[0] <= vctrl <= LOCK_RANGE[1]]
        spice.figure("gain_dev_lock_pct", gain_deviation(lock))
        spice.figure("gain_dev_window_pct", gain_deviation(shares.values()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
