"""Pump static phase bench"""

import sys

import numpy as np

import spice

PERIOD = 4e-9
EDGE = 50e-12
SOURCE_OHMS = 50
HOLD_RELEASE = 2.5e-9
VCTRL = (0.35, 0.60, 0.85)
CODE = 16
PUMP_CURRENT = (8 + CODE) * 12.5e-6

# Each run holds one offset (fb lags ref when positive) and is read on its last two cycles,
# because the dump node and vctrl carry a few mV from one cycle into the next.
CYCLES = 6
MEASURED = (4, 5)
WINDOW_BEFORE = 1e-9
MIN_STEP = 10e-12
MAX_STEP = 100e-12

# Loads on the bias outputs that this bench does not use
BIAS_LOAD = "sg13_lv_nmos w=4u l=2u ng=2 m=4 as=1.36p ad=0.76p ps=9.36u pd=4.76u"


def edge_time(index, offset=0.0):
    return 1e-9 + index * PERIOD + offset


def fb_wave(vdd, offset):
    points = [(0.0, 0.0)]
    for index in range(CYCLES + 1):
        rise = edge_time(index, offset)
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def control(name, node, level, vdd):
    return (f"V{name} {node}_source 0 {level * vdd:.4g}\n"
            f"R{name} {node}_source {node} {SOURCE_OHMS}\n")


def deck(setup, vctrl, offset, data_file):
    vdd = setup["vdd"]
    stop = edge_time(MEASURED[-1]) + PERIOD - WINDOW_BEFORE
    bits = "".join(control(f"code{k}", f"code{k}", (CODE >> k) & 1, vdd) for k in range(5))
    forces = "".join(control(name, name, 0, vdd)
                     for name in ("force_low", "force_mid", "force_high"))
    return f"""* Pump charge at vctrl = {vctrl} V, fb {offset * 1e12:.2f} ps late
.include {setup['header']}
.include {setup['netlist']}

* Supply and static controls
Vdd vdd 0 {vdd}
{control('en', 'en', 1, vdd)}{bits}{forces}
* Bias, its unused outputs into diode loads
Xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias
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
tran 1p {stop:.6e} 0 10p
wrdata {data_file} i(Vmeas)
.endc
.end
"""


def charge(data):
    """Net charge into vctrl a cycle, mean of the measured reference edges."""
    time, current = data["time"], data["current"]
    result = []
    for index in MEASURED:
        start = edge_time(index) - WINDOW_BEFORE
        inside = (time >= start) & (time <= start + PERIOD)
        if inside.sum() < 100:
            raise spice.SimulationError(f"too few points around reference edge {index}")
        result.append(np.trapezoid(current[inside], time[inside]))
    return float(np.mean(result))


def run_offsets(setup, offsets, tag):
    """Charge a cycle at each vctrl, with that vctrl's own fb offset."""
    folder = setup["dir"]
    jobs = []
    for vctrl, offset in zip(VCTRL, offsets):
        name = f"pump_{tag}_{vctrl:.2f}"
        jobs.append((deck(setup, vctrl, offset, f"{name}.txt"), folder, name))
    spice.run_many(jobs)
    return [charge(spice.read_wrdata(folder / f"pump_{tag}_{vctrl:.2f}.txt", ["current"]))
            for vctrl in VCTRL]


def next_offset(charge_first):
    """Second offset, where the nominal pump current would cancel the first charge."""
    step = -charge_first / PUMP_CURRENT
    if abs(step) < MIN_STEP:
        step = MIN_STEP if step >= 0 else -MIN_STEP
    return float(np.clip(step, -MAX_STEP, MAX_STEP))


def zero_offset(offsets, charges):
    """Offset of zero net charge on the line through two points."""
    slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    # Near lock both pulses overlap their switching edges, so the slope runs at 0.4 to 0.8 of
    # the pump current. A slope outside a quarter to twice that current is a broken run.
    if not 0.25 * PUMP_CURRENT < slope < 2 * PUMP_CURRENT:
        raise spice.SimulationError(
            f"charge slope {slope * 1e6:.1f} uA is not the pump current of {PUMP_CURRENT * 1e6:.0f} uA")
    return offsets[1] - charges[1] / slope, slope


def main():
    setup = spice.corner()

    # Measure the charge with ref and fb aligned
    spice.progress(f"pump: {setup['name']}, seed {setup['seed']}, charge at zero offset")
    first = run_offsets(setup, [0.0] * len(VCTRL), "zero")

    # Step each vctrl to where its first charge should cancel, then solve on the two points
    seconds = [next_offset(value) for value in first]
    spice.progress("pump: charge at " + ", ".join(f"{value * 1e12:.1f}" for value in seconds) + " ps")
    second = run_offsets(setup, seconds, "step")

    # Keep the offset farthest from zero
    worst = None
    for vctrl, charge_a, offset_b, charge_b in zip(VCTRL, first, seconds, second):
        phase, slope = zero_offset((0.0, offset_b), (charge_a, charge_b))
        spice.progress(
            f"vctrl {vctrl:.2f} V: {charge_a * 1e15:.3f} fC at 0 ps, {charge_b * 1e15:.3f} fC at "
            f"{offset_b * 1e12:.2f} ps, slope {slope * 1e6:.1f} uA, zero at {phase * 1e12:.2f} ps")
        if worst is None or abs(phase) > abs(worst):
            worst = phase

    spice.figure("static_phase_ps", worst * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
