"""Tank waveform as a clock source"""

import numpy as np

from benches import osc, rail, spice
from model import measure

# The complementary core swings each side close to both rails, so the shape hardly
# depends on the band. One band near the lock point is run and its last period is
# replayed at the wanted frequency.
BAND = 11
VCTRL = 0.6
STEP = 1e-12
STOP = 6e-9
SKIP = 4e-9
POINTS = 256
HARMONICS = 7


def deck(corner, state):
    """The oscillator on one band with the divider and buffer input loads, on the settled rail."""
    vdd = corner["vdd"]
    outp, outn = osc.kick(state["rail"] - 0.05, osc.band_estimate(BAND), 0.45 * state["rail"])
    lines = [f"Tank waveform, band {BAND}, {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {spice.ROOT / 'circuits' / 'vco.spice'}",
             "",
             f"Vdd vdd 0 {vdd}",
             f"Vctrl vctrl_src 0 {VCTRL}",
             "Rctrl vctrl_src vctrl 50"]
    for bit in range(5):
        level = vdd if BAND >> bit & 1 else 0
        lines += [f"Vband{bit} band{bit}_src 0 {level}", f"Rband{bit} band{bit}_src band{bit} 50"]
    lines += ["Vsingle single_src 0 0", "Rsingle single_src single 50",
              rail.instance(),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco",
              *osc.NEXT_STAGE_LOADS,
              f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}",
              *rail.preset(state),
              ".options method=trap klu",
              ".save v(outp) v(outn) i(Vdd)",
              ".control",
              f"tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}",
              "wrdata tank.txt v(outp) v(outn) i(Vdd)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def last_period(time, outp, outn, skip=SKIP, points=POINTS):
    """Both sides over the last whole period, between rising zero crossings of outp - outn."""
    time = np.asarray(time, dtype=float)
    rises = measure.crossings(time, np.asarray(outp) - np.asarray(outn), 0.0, "rise")
    rises = rises[rises >= skip]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising tank crossings after {skip * 1e9:.1f} ns, need two")
    start, end = rises[-2], rises[-1]
    grid = start + (end - start) * np.arange(points) / points
    return 1 / (end - start), np.interp(grid, time, outp), np.interp(grid, time, outn)


def harmonics(samples, count=HARMONICS):
    """Mean and (amplitude, phase in degrees) of each harmonic of one period.

    The period is rebuilt as mean + sum of amplitude * sin(k w t + phase), which is
    the form of an ngspice sin source.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * count + 2:
        raise ValueError(f"need more than {2 * count + 1} samples for {count} harmonics")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the tank samples are not all finite")
    spectrum = np.fft.rfft(samples) / samples.size
    terms = [(2 * abs(spectrum[k]), float(np.degrees(np.angle(spectrum[k])) + 90.0))
             for k in range(1, count + 1)]
    return float(spectrum[0].real), terms


def rebuild(mean, terms, phase):
    """Waveform of harmonics at phase (0 to 1 over the period)."""
    phase = np.asarray(phase, dtype=float)
    return mean + sum(amplitude * np.sin(2 * np.pi * k * phase + np.radians(angle))
                      for k, (amplitude, angle) in enumerate(terms, start=1))


def sources(shape, frequency, nodes=("srcp", "srcn")):
    """Series sin sources that replay each side at frequency."""
    lines = [f"* tank, its own waveform from {shape['frequency'] / 1e9:.3f} GHz replayed at "
             f"{frequency / 1e9:.3f} GHz"]
    for side, node in zip(("p", "n"), nodes):
        mean, terms = shape[side]
        for k, (amplitude, angle) in enumerate(terms, start=1):
            low = "0" if k == len(terms) else f"{node}_{k}"
            high = node if k == 1 else f"{node}_{k - 1}"
            offset = mean if k == 1 else 0.0
            lines.append(f"V{node}{k} {high} {low} sin({offset:.5f} {amplitude:.5f} "
                         f"{k * frequency:.6e} 0 0 {angle:.3f})")
    return lines


def supply_power(time, current, vdd, skip=SKIP):
    """Mean power drawn from vdd after skip, from the supply source's current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = time >= skip
    if np.count_nonzero(keep) < 2 or not vdd > 0:
        raise ValueError("no supply current to average after the skip")
    span = time[keep][-1] - time[keep][0]
    return float(-vdd * np.trapezoid(current[keep], time[keep]) / span)


def shape(corner, folder):
    """Run the oscillator at the corner and return its last period as harmonics, and its power."""
    state = corner["rail"] if "rail" in corner else rail.settled(corner, folder / "rail")
    spice.run(deck(corner, state), folder, "tank")
    wave = spice.read_wrdata(folder / "tank.txt", ["outp", "outn", "idd"])
    frequency, outp, outn = last_period(wave["time"], wave["outp"], wave["outn"])
    return {"frequency": frequency, "p": harmonics(outp), "n": harmonics(outn),
            "low": float(min(outp.min(), outn.min())), "high": float(max(outp.max(), outn.max())),
            "power": supply_power(wave["time"], wave["idd"], corner["vdd"])}
