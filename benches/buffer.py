"""Output buffer bench"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import buffer_study, osc, spice, tank_wave  # noqa: E402
from benches.divider import input_capacitance  # noqa: E402
from model import measure  # noqa: E402
from model.clock import clock_duty_pct, clock_swing_pct  # noqa: E402

FREQUENCY = 6.25e9
STOP = 30e-9
STEPS = 100

SOURCE_R = 50
SAMPLER = 150e-15
TAIL = 5e-9

COLUMNS = ["out", "idd", "ibias", "inp", "inn", "srcp", "srcn"]
PROBES = ["v(out)", "i(Vdd)", "i(Vib)", "v(inp)", "v(inn)", "v(srcp)", "v(srcn)"]

# Every kit device of the buffer, checked against the 1.6 V limit
CELLS = {"buffer": ("buffer", "xbuf")}
PORT_NETS = {"inp": "inp", "inn": "inn", "ibias": "ibias", "out": "out", "vdd": "vdd", "vss": "0"}


def deck(corner, shape, stress_nets):
    vdd = corner["vdd"]
    step = 1 / (STEPS * FREQUENCY)
    lines = [f"Output buffer at {FREQUENCY / 1e9:.2f} GHz, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             "",
             f"Vdd vdd 0 {vdd}",
             f"Vbias vbias 0 {vdd}",
             "",
             *tank_wave.sources(shape, FREQUENCY),
             f"Rsrcp srcp inp {SOURCE_R}",
             f"Rsrcn srcn inn {SOURCE_R}",
             "",
             "* transistor copy of ibias_buf, about 50 uA from an rppd reference",
             "XMref ref ref vbias vbias sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             "XRref ref 0 0 rppd w=1u l=38u b=0",
             "XMout ibias_src ref vbias vbias sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             "Vib ibias_src ibias 0",
             "Cbias ibias 0 15f",
             "",
             "* buffer into the sampler input",
             "Xbuf inp inn ibias out vdd 0 buffer",
             f"Cload out 0 {SAMPLER:.3e}",
             "",
             ".options method=trap",
             ".control",
             f"tran {step:.4e} {STOP:.4e} 0 {step:.4e}",
             f"wrdata buffer.txt {' '.join(PROBES)}",
             "wrdata stress.txt " + " ".join(f"v({net})" for net in stress_nets),
             "quit",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def mean_power(wave, vdd, start, end):
    """Supply and bias power between start and end."""
    t = wave["time"]
    grid = np.linspace(start, end, 20000)
    current = -np.interp(grid, t, wave["idd"]) + np.interp(grid, t, wave["ibias"])
    return float(np.mean(current) * vdd)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    if os.environ.get("BUFFER_STUDY"):
        buffer_study.main()
        return
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"] / "buffer"
    before = child_cpu()

    # Take the tank's own waveform at this corner
    spice.progress(f"buffer: oscillator band {tank_wave.BAND} at {tank_wave.VCTRL} V, {corner['name']}, "
                   f"{vdd} V, {corner['temp']} C")
    shape = tank_wave.shape(corner, folder / "tank")
    spice.progress(f"buffer: tank at {shape['frequency'] / 1e9:.3f} GHz swings {shape['low']:.3f} to "
                   f"{shape['high']:.3f} V a side, replayed at {FREQUENCY / 1e9:.2f} GHz through "
                   f"{SOURCE_R} ohm for {STOP * 1e9:.0f} ns")
    device_map = osc.devices(CELLS, PORT_NETS)
    stress_nets = osc.stress_nets(device_map)
    spice.run(deck(corner, shape, stress_nets), folder, "buffer")
    spice.progress(f"buffer: ngspice took {child_cpu() - before:.1f} CPU seconds")
    wave = spice.read_wrdata(folder / "buffer.txt", COLUMNS)

    # Show where the output sits before judging it
    t, out = wave["time"], wave["out"]
    tail = out[t >= t[-1] - TAIL]
    spice.progress(f"buffer: out spans {tail.min():.3f} to {tail.max():.3f} V over the last "
                   f"{TAIL * 1e9:.0f} ns")

    # Duty a third of the way in, to show how far the coupled stages have settled
    early = (t >= STOP / 3 - TAIL) & (t <= STOP / 3)
    if measure.crossings(t[early], out[early], vdd / 2, "rise").size >= 6:
        spice.progress(f"buffer: duty {clock_duty_pct(t[early], out[early], vdd):.1f} % at "
                       f"{STOP / 3 * 1e9:.0f} ns")

    # Give no swing or duty to a clock that does not toggle at the input rate
    rises = measure.crossings(t, out, vdd / 2, "rise")
    rises = rises[rises >= t[-1] - TAIL]
    expected = TAIL * FREQUENCY
    if abs(rises.size - expected) > 1:
        spice.progress(f"buffer: out rises through {vdd / 2:.3f} V {rises.size} times in the last "
                       f"{TAIL * 1e9:.0f} ns instead of {expected:.0f}, swing and duty read 0")
        swing = duty = 0.0
        power = mean_power(wave, vdd, t[-1] - TAIL, t[-1])
    else:
        swing = clock_swing_pct(t, out, vdd)
        duty = clock_duty_pct(t, out, vdd)
        power = mean_power(wave, vdd, rises[0], rises[-1])

    spice.figure("swing_pct", swing, "{:.1f}")
    spice.figure("duty_pct", duty, "{:.2f}")
    spice.figure("power_mw", power * 1e3, "{:.3f}")
    spice.figure("cin_ff", input_capacitance(wave, FREQUENCY) * 1e15, "{:.2f}")
    spice.figure("oscillator_power_mw", shape["power"] * 1e3, "{:.3f}")

    # Largest voltage across any device over the whole run
    data = spice.read_wrdata(folder / "stress.txt", stress_nets)
    voltage, device, nets = measure.device_stress({net: data[net] for net in stress_nets}, device_map)
    spice.progress(f"buffer: largest device voltage {voltage:.3f} V on {device} between "
                   f"{' and '.join(nets)}")
    spice.figure("device_v", voltage, "{:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"buffer bench failed: {error}")
        sys.exit(1)
