"""Oscillator start-up bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import osc, rail, spice  # noqa: E402

ROOT = spice.ROOT
STOP = 50e-9
RAMP = 2e-9
LAST = 5e-9
BANDS = {"slowest": 31, "fastest": 0}
VCTRL = 0.60


def deck(run, band, state):
    """Start from rest on the regulator, preset at its lowest settled rail.

    The operating point holds the regulator at its preset state, with the oscillator at its
    balance and the controls at 0 V. A start with uic would leave the devices' inner nodes
    and the capacitors' series nodes of the regulator at 0 V and collapse the rail.
    """
    vdd = run["vdd"]
    ramp = f"pwl(0 0 {RAMP:g} {vdd})"
    lines = ["* Oscillator start-up",
             f".include {run['header']}",
             f".include {run['netlist']}",
             f".include {ROOT / 'circuits' / 'vco.spice'}",
             "",
             "* Controls ramp up from rest, the regulator is already settled",
             f"Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 pwl(0 0 {RAMP:g} {VCTRL})"]
    for bit in range(5):
        level = ramp if band >> bit & 1 else "0"
        lines += [f"Vband{bit} band{bit}_src 0 {level}", f"Rband{bit} band{bit}_src band{bit} 50"]
    lines += ["Vsingle single_src 0 0", "Rsingle single_src single 50",
              rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              "",
              "* Next-stage input estimates, 15 fF a side each for the divider and the buffer",
              *osc.NEXT_STAGE_LOADS,
              "",
              "* Kick: 2 fC across the tank, about 1 mV of differential imbalance, with the rail at",
              "* its final value less the settle band and the reference's spread",
              "Ikick outn outp pulse(0 1u 0 1p 1p 1p 1)",
              *rail.preset(state, low=rail.SETTLE_BAND_V + rail.SPREAD_V),
              ".options method=trap",
              ".control",
              f"tran 3p {STOP:g} 0 3p",
              "let vd = v(outp) - v(outn)",
              "wrdata start.txt vd",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def amplitude(path):
    data = spice.read_wrdata(path, ["vd"])
    time, vd = data["time"], data["vd"]
    if time[-1] < STOP * 0.999:
        raise spice.SimulationError(f"{path} ends at {time[-1]:g} s")
    last = vd[time >= STOP - LAST]
    if last.size < 100:
        raise spice.SimulationError(f"{path}: too few samples in the last {LAST:g} s")
    return (last.max() - last.min()) / 2


def weakest(amplitudes):
    """Band with the smallest amplitude, and that amplitude."""
    if not amplitudes:
        raise spice.SimulationError("no start-up amplitudes")
    label = min(amplitudes, key=amplitudes.get)
    return label, amplitudes[label]


def main():
    run = spice.corner()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Settle the regulator, then start both bands from rest on it
    state = rail.settled(run, run["dir"] / "start" / "rail")
    spice.progress(f"start: rail preset at {state['rail'] - rail.SETTLE_BAND_V - rail.SPREAD_V:.4f} V, "
                   f"{(rail.SETTLE_BAND_V + rail.SPREAD_V) * 1e3:.0f} mV under its settled value")
    jobs = []
    for label, band in BANDS.items():
        folder = run["dir"] / "start" / label
        jobs.append((deck(run, band, state), folder, "start"))
    spice.progress(f"start: bands {list(BANDS.values())} at {run['name']}, {run['temp']} C")
    spice.run_many(jobs)

    # Read the amplitudes
    amplitudes = {}
    for label in BANDS:
        amplitudes[label] = amplitude(run["dir"] / "start" / label / "start.txt")
        spice.progress(f"start: {label} band {amplitudes[label]:.3f} V")
    label, value = weakest(amplitudes)
    spice.progress(f"start: weakest is the {label} band")
    spice.figure("amplitude_v", value)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.progress(f"start: {used.ru_utime - start.ru_utime:.0f} s CPU in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"start failed: {error}")
        sys.exit(1)
