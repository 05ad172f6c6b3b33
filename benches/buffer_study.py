"""Clock buffer study"""

import math
import os

import numpy as np

from benches import spice, tank_wave
from model import measure

FREQUENCY = 6.25e9
STOP = 30e-9
STEPS = 100
TAIL = 5e-9
SOURCE_R = 50
SAMPLER = 150e-15

# Chain of the study, drawn by the same rules as the product's
FIRST_N = 4.5
FAN_OUT = 1.2
STAGES = 11
GATE_FF_PER_UM = 1.5
WIRE_FF = 1.0

AMPLITUDES = [0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55]
PULSE_HIGH = 0.45
PULSE_EDGE = 20e-12

# Front ends on the tank, each into the chain's first coupled stage
FRONT_ENDS = {
    "cml_tail": [
        "* CML pair with a 2 mA tail mirrored from the 50 uA bias, rppd loads",
        "Iref vdd ibias 50u",
        "XMdiode ibias ibias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "XMtail tail ibias 0 0 sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u",
        "XMinp front inp tail 0 sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u",
        "XMinn other inn tail 0 sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u",
        "XRloadp vdd other 0 rppd w=1u l=4u b=0",
        "XRloadn vdd front 0 rppd w=1u l=4u b=0"],
    "cml_no_tail": [
        "* the same pair with its sources at vss",
        "XMinp front inp 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u",
        "XMinn other inn 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u",
        "XRloadp vdd other 0 rppd w=1u l=4u b=0",
        "XRloadn vdd front 0 rppd w=1u l=4u b=0"],
    "self_biased_inverter": [
        "* an inverter coupled to the tank by 54 fF and biased at its own trip point",
        "XCin inp gin cap_cmim w=6u l=6u",
        "XRin front gin 0 rppd w=0.5u l=98.19u b=0",
        "XMinn front gin 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u",
        "XMinp front gin vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u"],
}


def junctions(width, fingers):
    """Source and drain areas and perimeters of a multi-finger device."""
    finger = width / fingers

    def strips(outer, inner):
        return (outer * finger * 0.34 + inner * finger * 0.38,
                outer * 2 * (finger + 0.34) + inner * 2 * (finger + 0.38))
    if fingers == 1:
        source = drain = strips(1, 0)
    elif fingers % 2 == 0:
        source, drain = strips(2, fingers // 2 - 1), strips(0, fingers // 2)
    else:
        source = drain = strips(1, (fingers - 1) // 2)
    return (f"as={source[0]:.4g}p ad={drain[0]:.4g}p ps={source[1]:.4g}u pd={drain[1]:.4g}u")


def inverter(name, gate, out, width):
    width = round(width, 1)
    lines = []
    for kind, rail, size, finger in (("nmos", "0", width, 2.0), ("pmos", "vdd", 2 * width, 3.0)):
        fingers = max(1, round(size / finger))
        lines.append(f"XM{name}{kind[0]} {out} {gate} {rail} {rail} sg13_lv_{kind} w={size:.4g}u "
                     f"l=0.13u ng={fingers} {junctions(size, fingers)}")
    return lines


def chain(source, restored):
    """Fan-out 1.2 inverters into the sampler, every second stage coupled and self-biased."""
    lines, node = [], source
    for stage in range(STAGES):
        width = FIRST_N * FAN_OUT ** stage
        gate = node
        if stage == 0 or (restored and stage % 2 == 0 and stage < STAGES - 2):
            capacitance = (20 if stage == 0 else 10) * GATE_FF_PER_UM * 3 * width
            side = math.sqrt(capacitance / 1.5)
            resistor = max(1.0, 1.5e-9 / (capacitance * 1e-15) / 570)
            gate = f"gate{stage}"
            lines += [f"XCc{stage} {node} {gate} cap_cmim w={side:.2f}u l={side:.2f}u",
                      f"XRb{stage} stage{stage} {gate} 0 rppd w=0.5u l={resistor:.1f}u b=0",
                      f"Cwg{stage} {gate} 0 {WIRE_FF}f"]
        lines += inverter(f"s{stage}", gate, f"stage{stage}", width)
        lines.append(f"Cws{stage} stage{stage} 0 {WIRE_FF + 0.15 * width:.2f}f")
        node = f"stage{stage}"
    lines.append(f"Cload {node} 0 {SAMPLER:.3e}")
    return lines, [f"stage{stage}" for stage in range(STAGES)]


def deck(corner, title, source_lines, body, probes):
    step = 1 / (STEPS * FREQUENCY)
    return "\n".join([title,
                      f".include {corner['header']}",
                      f"Vdd vdd 0 {corner['vdd']}",
                      *source_lines, *body,
                      ".options method=trap",
                      ".control",
                      f"tran {step:.4e} {STOP:.4e} 0 {step:.4e}",
                      "wrdata study.txt " + " ".join(f"v({node})" for node in probes) + " i(Vdd)",
                      "quit", ".endc", ".end", ""])


def tank_lines(shape):
    return [*tank_wave.sources(shape, FREQUENCY),
            f"Rsrcp srcp inp {SOURCE_R}", f"Rsrcn srcn inn {SOURCE_R}"]


def sine_lines(amplitude, common):
    return [f"Vsrc src 0 sin({common:.3f} {amplitude:.3f} {FREQUENCY:.6e} 0 0 0)",
            f"Rsrc src inp {SOURCE_R}"]


def pulse_lines(vdd):
    period = 1 / FREQUENCY
    high = PULSE_HIGH * period - PULSE_EDGE
    return [f"Vsrc src 0 pulse(0 {vdd} 0 {PULSE_EDGE:.3e} {PULSE_EDGE:.3e} {high:.4e} {period:.4e})",
            f"Rsrc src inp {SOURCE_R}"]


def settled(wave, node):
    """Low, high, rises and high share of a node over the last TAIL."""
    t = wave["time"]
    keep = t >= t[-1] - TAIL
    values = wave[node][keep]
    return values.min(), values.max(), keep


def toggles(wave, node, vdd):
    """Whether the node crosses half the supply once a period over the last TAIL."""
    t = wave["time"]
    rises = measure.crossings(t, wave[node], vdd / 2, "rise")
    return abs(np.count_nonzero(rises >= t[-1] - TAIL) - TAIL * FREQUENCY) <= 1


def high_times(wave, node, vdd):
    """Median high time at half the supply over the last TAIL."""
    t = wave["time"]
    rises = measure.crossings(t, wave[node], vdd / 2, "rise")
    falls = measure.crossings(t, wave[node], vdd / 2, "fall")
    rises = rises[rises >= t[-1] - TAIL]
    widths = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    if not widths:
        raise ValueError(f"{node} has no whole high pulse in the last {TAIL * 1e9:.0f} ns")
    return float(np.median(widths))


def run_all(corner, jobs):
    spice.run_many([(text, folder, "study") for text, folder, _ in jobs])
    return {name: spice.read_wrdata(folder / "study.txt", probes + ["idd"])
            for (_, folder, (name, probes)) in jobs}


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"] / "buffer_study"
    spice.progress(f"buffer study: {corner['name']}, {vdd} V, {corner['temp']} C")
    shape = tank_wave.shape(corner, folder / "tank")
    spice.progress(f"buffer study: tank at {shape['frequency'] / 1e9:.3f} GHz swings "
                   f"{shape['low']:.3f} to {shape['high']:.3f} V a side")
    spice.figure("tank_low_v", shape["low"], "{:.3f}")
    spice.figure("tank_high_v", shape["high"], "{:.3f}")

    # Build every run of the study
    jobs = []
    chain_lines, chain_nodes = chain("front", restored=True)
    for name, lines in FRONT_ENDS.items():
        probes = ["front"] + chain_nodes
        jobs.append((deck(corner, f"Front end {name}", tank_lines(shape), lines + chain_lines, probes),
                     folder / f"front_{name}", (f"front_{name}", probes)))
    for restored in (False, True):
        lines, nodes = chain("inp", restored)
        kind = "restored" if restored else "plain"
        for amplitude in AMPLITUDES:
            jobs.append((deck(corner, f"{kind} chain, sine {amplitude} V",
                              sine_lines(amplitude, vdd / 2), lines, nodes),
                         folder / f"{kind}_{amplitude:.2f}", (f"{kind}_{amplitude:.2f}", nodes)))
        jobs.append((deck(corner, f"{kind} chain, {PULSE_HIGH:.0%} pulse", pulse_lines(vdd), lines,
                          ["inp"] + nodes),
                     folder / f"{kind}_pulse", (f"{kind}_pulse", ["inp"] + nodes)))
    waves = run_all(corner, jobs)

    # Swing that each front end delivers into the first coupled stage
    for name in FRONT_ENDS:
        wave = waves[f"front_{name}"]
        low, high, _ = settled(wave, "front")
        last = chain_nodes[-1]
        runs = toggles(wave, last, vdd)
        spice.progress(f"buffer study: {name} swings {low:.3f} to {high:.3f} V, "
                       f"{vdd - high:.3f} V from vdd and {low:.3f} V from vss; the chain output "
                       + ("toggles" if runs else "stops"))
        spice.figure(f"front_{name}_swing_v", high - low, "{:.3f}")

    # Smallest sine into each chain that brings the output to 90 % of the supply
    for kind in ("plain", "restored"):
        needed = None
        for amplitude in AMPLITUDES:
            wave = waves[f"{kind}_{amplitude:.2f}"]
            low, high, _ = settled(wave, chain_nodes[-1])
            good = toggles(wave, chain_nodes[-1], vdd) and high - low >= 0.9 * vdd
            spice.progress(f"buffer study: {kind} chain, {amplitude:.2f} V a side: output "
                           f"{low:.3f} to {high:.3f} V" + ("" if good else ", short of the rails"))
            if good and needed is None:
                needed = amplitude
        if needed is None:
            spice.progress(f"buffer study: the {kind} chain reaches the rails from none of the sines")
        else:
            spice.figure(f"{kind}_needs_v", needed, "{:.2f}")

    # Pulse width at every stage from a 45 % pulse, as the shrinkage per stage
    for kind in ("plain", "restored"):
        wave = waves[f"{kind}_pulse"]
        widths = []
        for node in ["inp"] + chain_nodes:
            if not toggles(wave, node, vdd):
                break
            high = high_times(wave, node, vdd)
            widths.append(high if len(widths) % 2 == 0 else 1 / FREQUENCY - high)
        steps = np.diff(widths) * 1e12
        spice.progress(f"buffer study: {kind} chain, width of the input's high pulse at each stage (ps): "
                       + " ".join(f"{width * 1e12:.1f}" for width in widths)
                       + ("" if len(widths) == STAGES + 1 else ", then stops"))
        spice.figure(f"{kind}_stages_through", len(widths) - 1, "{:d}")
        if steps.size:
            spice.figure(f"{kind}_shrink_ps", float(np.max(np.abs(steps))), "{:.1f}")

    # Switched capacitance and power of the restored chain, from the 0.5 V sine
    wave = waves["restored_0.50"]
    _, _, keep = settled(wave, chain_nodes[-1])
    power = -float(np.mean(wave["idd"][keep])) * vdd
    spice.figure("chain_power_mw", power * 1e3, "{:.2f}")
    spice.figure("chain_switched_pf", power / (vdd ** 2 * FREQUENCY) * 1e12, "{:.2f}")


if os.environ.get("SIGNOFF_DIR") is None and __name__ == "__main__":
    raise SystemExit("run the study through the buffer bench: make buffer-study")
