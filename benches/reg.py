"""Oscillator regulator bench"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider, osc, rail, spice  # noqa: E402

ROOT = spice.ROOT
BAND = 16
VCTRL = 0.60
BANDS = {"lightest": 0, "heaviest": 31}
SUPPLY_RANGE = (1.14, 1.26)
SUPPLY_STEP = 0.030
RAIL_STEP = 0.010
RUN_PERIODS = 9
SETTLE_PERIODS = 3
STEPS_A_PERIOD = 50
FREQS = np.logspace(3, 9, 121)
NOISE_FREQS = np.logspace(3, 9, 61)
SETTLE_STOP = 20e-6
SETTLE_WINDOW = 0.005
ENABLE_DELAY = 8e-9

# Next-stage cells that stay on vdd, connected to the tank as in the PLL
NEXT_STAGES = ["xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias",
               "xdiv outp outn p3 p2 p1 p0 ibias_div fb tap vdd 0 divider",
               "xbuf outp outn ibias_buf clk_out vdd 0 buffer",
               "Cclk clk_out 0 150f", "Cfb fb 0 12f", "Ctap tap 0 8f"]


def supply_points(run):
    """Supply voltages between which the pushing is read: the corner's and 30 mV inside."""
    vdd = run["vdd"]
    low, high = SUPPLY_RANGE
    if vdd - SUPPLY_STEP < low - 1e-9:
        return vdd, vdd + SUPPLY_STEP
    if vdd + SUPPLY_STEP > high + 1e-9:
        return vdd - SUPPLY_STEP, vdd
    return vdd - SUPPLY_STEP, vdd + SUPPLY_STEP


def at_supply(run, vdd):
    return {**run, "vdd": vdd}


def slope(x, y):
    """Slope between two points, failing on equal abscissae."""
    if x[1] == x[0]:
        raise spice.SimulationError("two points at the same abscissa")
    return (y[1] - y[0]) / (x[1] - x[0])


def opened(text):
    """The regulator with its pass device's drain on a port of its own, for loop injection."""
    header = re.search(r"^\.subckt\s+regulator\s+vdd en bypass vosc vss\s*$", text, re.MULTILINE)
    passes = re.findall(r"^XMpass\s+vosc\s", text, re.MULTILINE)
    if header is None or len(passes) != 1:
        raise spice.SimulationError("the regulator has no single XMpass with its drain on vosc")
    text = text.replace(header.group(0), ".subckt regulator_open vdd en bypass vosc vss drain")
    text = re.sub(r"^XMpass\s+vosc\s", "XMpass drain ", text, flags=re.MULTILINE)
    return text.replace(".ends regulator", ".ends regulator_open")


def oscillator_deck(run, state, band, stages, low=0.0, title="Oscillator on a preset rail"):
    """Short runs of the oscillator from its steady state on the preset regulator.

    low lowers the preset rail, stages adds the next-stage cells on vdd, and the
    oscillator's own current goes through a 0 V meter.
    """
    vdd = run["vdd"]
    period = 1 / osc.band_estimate(band)
    step = period / STEPS_A_PERIOD
    stop = (SETTLE_PERIODS + RUN_PERIODS) * period
    level = state["rail"] - low
    outp, outn = osc.kick(level - 0.05, 1 / period, 0.45 * level)
    lines = rail.header(run, title)
    lines += [f".include {ROOT / 'circuits' / 'vco.spice'}"]
    if stages:
        lines += [f".include {ROOT / 'circuits' / 'divider.spice'}"]
    lines += [f"Vdd vdd 0 {vdd}", *rail.controls(vdd, band, VCTRL), rail.instance(),
              "Vmeter vosc vcell 0",
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vcell 0 vco"]
    if stages:
        bits = [(24 - 16) >> bit & 1 for bit in range(4)]
        lines += [f"Ven en 0 {vdd}", *[f"Vp{bit} p{bit} 0 {vdd * b}" for bit, b in enumerate(bits)],
                  *NEXT_STAGES, *divider.start_lines("xdiv", vdd)]
    else:
        lines += osc.NEXT_STAGE_LOADS
    lines += [f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}", *rail.preset(state, low=low),
              ".options method=trap klu", ".control",
              f"tran {step / 30:.4g} {stop:.4g} 0 {step:.4g}",
              "let vd = v(outp) - v(outn)", "wrdata point.txt vd",
              f"meas tran drawn avg i(Vmeter) from={SETTLE_PERIODS * period:.4g} to={stop:.4g}",
              f"meas tran level avg v(vosc) from={SETTLE_PERIODS * period:.4g} to={stop:.4g}",
              "echo drawn_a = $&drawn", "echo level_v = $&level", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", period


def oscillator_point(run, state, band, folder, stages=False, low=0.0):
    """Frequency, current and mean rail of one short run."""
    text, period = oscillator_deck(run, state, band, stages, low)
    log = spice.run(text, folder, "point")
    values = rail.read_levels(log, ["drawn_a", "level_v"])
    frequency = osc.point_frequency(Path(folder) / "point.txt", period)
    return {"f": frequency, "current": values["drawn_a"], "rail": values["level_v"]}


def transfer_deck(run, state, ohms, bypass=False):
    """.dc of the rail against vdd into the oscillator's load, then .ac and .noise of the rail."""
    vdd = run["vdd"]
    low, high = supply_points(run)
    lines = rail.header(run, "Rail transfer from vdd")
    lines += [f"Vdd vdd 0 dc {vdd} ac 1", rail.instance(bypass=bypass),
              f"Bload vosc 0 i=v(vosc)/{ohms:.6g}*(1+tanh((v(vosc)-{rail.THRESHOLD})/0.02))/2",
              *rail.nodeset(state), ".control",
              f"dc Vdd {low:.4f} {high:.4f} {high - low:.4f}",
              "let level = v(vosc)[0]", "echo rail_low = $&level",
              "let level = v(vosc)[1]", "echo rail_high = $&level",
              f"ac dec 20 {FREQS[0]:g} {FREQS[-1]:g}",
              "wrdata transfer.txt v(vosc)",
              f"noise v(vosc) Vdd dec 10 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g}",
              "setplot noise1", "wrdata noise.txt onoise_spectrum",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_complex(path):
    """A wrdata file of one complex vector: frequency, real and imaginary parts."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected 3")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def rail_figures(run, state, folder, bypass=False):
    """The rail's DC slope against vdd, its transfer from vdd and its own noise."""
    ohms = state["rail"] / state["current"]
    log = spice.run(transfer_deck(run, state, ohms, bypass), folder, "transfer")
    ends = rail.read_levels(log, ["rail_low", "rail_high"])
    dc = slope(supply_points(run), (ends["rail_low"], ends["rail_high"]))
    freqs, transfer = read_complex(Path(folder) / "transfer.txt")
    data = spice.read_wrdata(Path(folder) / "noise.txt", ["noise"])
    return {"dc": dc, "freqs": freqs, "transfer": transfer,
            "noise_freqs": data["time"], "noise": data["noise"]}


def margin_deck(run, state, current, conductance):
    """Broken-loop .ac at the pass device's drain by voltage and by current injection."""
    vdd = run["vdd"]
    rest = current - conductance * state["rail"]
    lines = [f"* Regulator loop at {current * 1e3:.3f} mA", f".include {run['header']}",
             f".include {run['netlist']}", ".include regulator_open.spice",
             f"Vdd vdd 0 {vdd}", "Xreg vdd vdd 0 vosc 0 drain regulator_open",
             "* the oscillator as its average current and small-signal conductance",
             f"Rload vosc 0 {1 / conductance:.6g}", f"Iload vosc 0 {rest:.6g}",
             "* voltage injection, then current injection, each with meters on both sides",
             "Vinject drain mid dc 0 ac 1", "Vforward mid vosc 0",
             "Iinject 0 mid dc 0 ac 0",
             *rail.nodeset(state), ".control",
             f"ac dec 20 {FREQS[0]:g} {FREQS[-1]:g}",
             "let tv = -v(drain)/v(mid)", "wrdata voltage.txt tv",
             "alter Vinject ac 0", "alter Iinject ac 1",
             f"ac dec 20 {FREQS[0]:g} {FREQS[-1]:g}",
             "let ti = -i(Vinject)/i(Vforward)", "wrdata current.txt ti",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freqs, gain):
    """Phase margin and frequency at the first unity crossing from above; fails without one.

    The loop gain of a negative-feedback loop starts near 0 deg, so its phase is unwrapped
    from there and the margin is 180 deg plus the phase at the crossing.
    """
    freqs, gain = np.asarray(freqs, dtype=float), np.asarray(gain)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise spice.SimulationError("the loop gain has no unity crossing in the band")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossing = np.exp(np.log(freqs[k - 1]) + fraction * np.log(freqs[k] / freqs[k - 1]))
    return float(180 + at), float(crossing)


def margin(run, state, current, conductance, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "regulator_open.spice").write_text(opened(rail.REGULATOR.read_text()))
    spice.run(margin_deck(run, state, current, conductance), folder, "margin")
    freqs, tv = read_complex(folder / "voltage.txt")
    _, ti = read_complex(folder / "current.txt")
    return phase_margin(freqs, loop_gain(tv, ti))


def settle_deck(run, state, ohms):
    """Power-on: bias generator at zero, regulator enable one controller cycle later."""
    vdd = run["vdd"]
    lines = rail.header(run, "Regulator settling from power-on")
    lines += [f"Vdd vdd 0 {vdd}",
              f"Ven en 0 pwl(0 0 50p {vdd})",
              f"Vregen regen 0 pwl(0 0 {ENABLE_DELAY:g} 0 {ENABLE_DELAY + 50e-12:g} {vdd})",
              "xbias en iref ibias_div ibias_buf v035 v060 v085 vdd 0 bias",
              "Xreg vdd regen 0 vosc 0 regulator",
              "* the oscillator's average current above the core's threshold sum, nothing below",
              f"Bload vosc 0 i=v(vosc)/{ohms:.6g}*(1+tanh((v(vosc)-{rail.THRESHOLD})/0.02))/2",
              ".options method=gear", ".control",
              f"tran 1n {SETTLE_STOP:g} 0 10n uic",
              "wrdata settle.txt v(vosc)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(time, value, window=SETTLE_WINDOW):
    """Time after which the value stays within window of its final value.

    It fails where the last fifth of the run still moves by more than a fifth of the window.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    tail = value[time >= 0.8 * time[-1]]
    if tail.size < 2 or tail.max() - tail.min() > window / 5:
        raise spice.SimulationError(f"the rail still moves by {(tail.max() - tail.min()) * 1e3:.2f} mV "
                                    f"over the last fifth of the run")
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > window)[0]
    if outside.size == 0:
        return float(time[0])
    return float(time[outside[-1] + 1])


def pass_margin(run, state, ohms, folder):
    """Pass device's drain-source voltage less its saturation voltage, in V."""
    device = "@n.xreg.xmpass.nsg13_lv_pmos"
    text, _ = rail.resistor_deck(run, False, False, ohms, state,
                                 [("pass_vds", f"{device}[vds]"), ("pass_vdss", f"{device}[vdss]")])
    values = rail.read_levels(spice.run(text, folder, "pass"), ["pass_vds", "pass_vdss"])
    return abs(values["pass_vds"]) - abs(values["pass_vdss"])


def supply_terms(run, state, folder):
    """The rail's pushing on the oscillator, its transfer from vdd and its own noise.

    state is the regulated rail's settled state; the bypassed one is settled here.
    """
    folder = Path(folder)
    bypass = rail.settled(run, folder / "bypass", bypass=True)

    # Oscillator against its rail
    spice.progress("reg: oscillator band 16 at 0.60 V on the preset rail, 10 mV apart")
    points = {name: oscillator_point(run, state, BAND, folder / name, low=low)
              for name, low in (("rail_high", -RAIL_STEP / 2), ("rail_low", RAIL_STEP / 2))}
    rails = (points["rail_low"]["rail"], points["rail_high"]["rail"])
    k_rail = slope(rails, (points["rail_low"]["f"], points["rail_high"]["f"]))
    conductance = slope(rails, (points["rail_low"]["current"], points["rail_high"]["current"]))
    spice.progress(f"reg: oscillator pushing against its rail {k_rail / 1e6:.1f} MHz/V, "
                   f"{conductance * 1e3:.2f} mS of supply conductance")

    # Direct coupling from vdd through the next stages, with the rail held
    low, high = supply_points(run)
    direct_points = [oscillator_point(at_supply(run, vdd), state, BAND, folder / f"direct_{index}",
                                      stages=True) for index, vdd in enumerate((low, high))]
    # The preset pass gate does not follow vdd, so the rail moves a little in these runs,
    # and that move is taken out through the rail's own pushing
    moved = slope((low, high), [point["rail"] for point in direct_points])
    direct = slope((low, high), [point["f"] for point in direct_points]) - k_rail * moved
    spice.progress(f"reg: direct coupling from vdd through the next stages {direct / 1e6:.2f} MHz/V "
                   f"(the held rail moved {moved * 1e3:.1f} mV/V)")

    # Rail against vdd, regulated and bypassed
    figures = rail_figures(run, state, folder / "transfer")
    bypassed = rail_figures(run, bypass, folder / "transfer_bypass", bypass=True)
    spice.progress(f"reg: rail against vdd {figures['dc'] * 1e3:.2f} mV/V regulated, "
                   f"{bypassed['dc'] * 1e3:.1f} mV/V bypassed")
    return {"k_rail": k_rail, "conductance": conductance, "direct": direct,
            "dc": figures["dc"], "dc_bypass": bypassed["dc"], "bypass_rail": bypass["rail"],
            "freqs": figures["freqs"], "transfer": figures["transfer"],
            "transfer_bypass": bypassed["transfer"],
            "noise_freqs": figures["noise_freqs"], "noise": figures["noise"]}


def main():
    run = spice.corner()
    folder = run["dir"] / "reg"
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Settle the regulator with the running oscillator, then read the rail's pushing
    state = rail.settled(run, folder / "settled")
    terms = supply_terms(run, state, folder)
    k_rail, direct = terms["k_rail"], terms["direct"]
    pushing = abs(terms["dc"] * k_rail + direct)
    pushing_bypass = abs(terms["dc_bypass"] * k_rail + direct)
    loads = {name: oscillator_point(run, state, band, folder / name)["current"]
             for name, band in BANDS.items()}
    spice.progress("reg: oscillator current " + ", ".join(
        f"{name} band {BANDS[name]} {value * 1e3:.3f} mA" for name, value in loads.items()))
    low, high = supply_points(run)

    # Check the product with the whole oscillator at both supplies, each on its own settled rail
    checks = []
    for index, vdd in enumerate((low, high)):
        supply_run = at_supply(run, vdd)
        own = rail.settled(supply_run, folder / f"check_rail_{index}")
        checks.append(oscillator_point(supply_run, own, BAND, folder / f"check_{index}",
                                       stages=True)["f"])
    check = abs(slope((low, high), checks))
    spice.progress(f"reg: whole regulated oscillator at {low:.2f} and {high:.2f} V: "
                   f"{check / 1e6:.2f} MHz/V against the product's {pushing / 1e6:.2f} MHz/V")

    # Loop margin at both loads, settling and the pass device's margin
    margins = {}
    for name, current in loads.items():
        margins[name] = margin(run, state, current, terms["conductance"], folder / f"margin_{name}")
        spice.progress(f"reg: {name} load, {margins[name][0]:.1f} deg at "
                       f"{margins[name][1] / 1e6:.2f} MHz")
    heavy = max(loads.values())
    headroom = pass_margin(run, state, state["rail"] / heavy, folder / "pass")
    spice.run(settle_deck(run, state, state["rail"] / state["current"]), folder / "settle", "settle")
    data = spice.read_wrdata(folder / "settle" / "settle.txt", ["vosc"])
    settle = settle_time(data["time"], data["vosc"])

    # Write the rail's transfer and noise for the model
    with open(run["dir"] / "rail_transfer.csv", "w") as handle:
        handle.write("f_hz,regulated_re,regulated_im,bypassed_re,bypassed_im\n")
        for f, a, b in zip(terms["freqs"], terms["transfer"], terms["transfer_bypass"]):
            handle.write(f"{f:.6g},{a.real:.6g},{a.imag:.6g},{b.real:.6g},{b.imag:.6g}\n")
    with open(run["dir"] / "rail_noise.csv", "w") as handle:
        handle.write("f_hz,noise_v_rthz\n")
        for f, v in zip(terms["noise_freqs"], terms["noise"]):
            handle.write(f"{f:.6g},{v:.6g}\n")

    spice.figure("rail_v", state["rail"], "{:.4f}")
    spice.figure("rail_bypass_v", terms["bypass_rail"], "{:.4f}")
    spice.figure("pushing_mhz_v", pushing / 1e6)
    spice.figure("pushing_bypass_mhz_v", pushing_bypass / 1e6)
    spice.figure("pushing_check_mhz_v", check / 1e6)
    spice.figure("rail_pushing_mhz_v", k_rail / 1e6)
    spice.figure("margin_deg", min(value[0] for value in margins.values()))
    spice.figure("pass_margin_mv", headroom * 1e3)
    spice.figure("settle_us", settle * 1e6)
    spice.figure("quiescent_ua", state["quiescent"] * 1e6)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.progress(f"reg: {used.ru_utime - start.ru_utime:.0f} s CPU in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"reg failed: {error}")
        sys.exit(1)
