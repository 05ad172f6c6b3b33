"""Oscillator rail for the benches"""

import re
from pathlib import Path


from benches import spice

ROOT = spice.ROOT
REGULATOR = ROOT / "circuits" / "regulator.spice"
PORTS = ["vdd", "en", "bypass", "vosc", "vss"]

# The settled state is taken with the oscillator running in band 16 at 0.60 V
BAND = 16
VCTRL = 0.60
RUN_STOP = 12e-9
RUN_AVERAGE = 4e-9
STEPS_A_PERIOD = 50

# Lowest settled rail of the start bench, below the final value: the 5 mV of the settle row and
# three sigma of the reference's mismatch. The replica's devices (1.2 um2 each, 3.9 and 2.2 mV um
# of threshold spread in the kit's mismatch model) give 4.1 mV, the integrator's pair 1.0 mV, so
# 5 mV at the rail through the divider's 0.857 and 15 mV at three sigma.
# Voltage below which the resistive load draws nothing, about the core's threshold sum at fast
# and 125 C, the lowest of the crossings
THRESHOLD = 0.55

SETTLE_BAND_V = 0.005
SPREAD_V = 0.015


def inner_nets(text=None):
    """Nets of the regulator that are not its ports."""
    text = REGULATOR.read_text() if text is None else text
    body = re.search(r"^\.subckt\s+regulator\s+(.*?)$(.*?)^\.ends", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise spice.SimulationError(f"{REGULATOR} has no subcircuit regulator")
    if body.group(1).split() != PORTS:
        raise spice.SimulationError(f"regulator ports are {body.group(1).split()}, not {PORTS}")
    nets = set()
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((index for index, word in enumerate(words) if index > 0 and
                      (word.startswith("sg13_") or word in ("rppd", "cap_cmim"))), None)
        if model is None:
            raise spice.SimulationError(f"regulator: unknown instance {words[0]}")
        nets.update(words[1:model])
    return sorted(nets - set(PORTS))


def instance(supply="vdd", rail="vosc", bypass=False, name="Xreg"):
    """The regulator, enabled from the supply, with bypass tied to the supply or to ground."""
    return f"{name} {supply} {supply} {supply if bypass else 0} {rail} 0 regulator"


def preset(state, prefix="xreg", rail="vosc", low=0.0):
    """.ic lines that start the regulator at a settled state.

    low lowers the rail and every node that follows it in proportion (the
    reference, its filter and the divider), so that the loop holds the lower
    rail for far longer than a start run.
    """
    scale = 1 - low / state["rail"]
    follow = {"vosc", "rep", "ref", "fb"}
    lines = [f".ic v({rail})={state['rail'] * scale:.6f}"]
    for net, value in sorted(state["nets"].items()):
        value = value * scale if net in follow else value
        lines.append(f".ic v({prefix}.{net})={value:.6f}")
    return lines


def nodeset(state, prefix="xreg", rail="vosc"):
    """.nodeset lines that lead an operating point to the regulator's running state."""
    return ([f".nodeset v({rail})={state['rail']:.5f}"] +
            [f".nodeset v({prefix}.{net})={value:.5f}" for net, value in sorted(state["nets"].items())])


def header(run, title, parts=False):
    """Deck head; with parts, the core, coil and regulator come from circuits/, for a
    configuration whose netlist holds the tank alone."""
    lines = [f"* {title}", f".include {run['header']}", f".include {run['netlist']}"]
    if parts:
        lines += [f".include {ROOT / 'circuits' / name}"
                  for name in ("vco_core.spice", "coil.spice", "regulator.spice")]
    return lines


def controls(vdd, band, vctrl):
    lines = [f"Vctrl vctrl 0 {vctrl}"]
    for bit in range(5):
        lines.append(f"Vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}")
    return lines + ["Vsingle single 0 0"]


def read_levels(log, names):
    """Values that a deck printed as 'name = value', one each."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            values[words[0]] = float(words[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError("the deck printed no " + ", ".join(missing))
    return values


def running_deck(run, state, bypass, parts, loads, band=BAND, vctrl=VCTRL):
    """The oscillator on the regulator from its kicked steady state."""
    from benches import osc
    vdd = run["vdd"]
    period = 1 / osc.band_estimate(band)
    outp, outn = osc.kick(state["rail"] - 0.05, 1 / period, 0.45 * state["rail"])
    step = period / STEPS_A_PERIOD
    lines = header(run, "Oscillator current on its rail", parts)
    lines += [f".include {ROOT / 'circuits' / 'vco.spice'}", f"Vdd vdd 0 {vdd}",
              *controls(vdd, band, vctrl), instance(bypass=bypass),
              "* The oscillator's own current, through a 0 V meter",
              "Vmeter vosc vcell 0",
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vcell 0 vco", *loads,
              f".ic v(outp)={outp:.5f} v(outn)={outn:.5f}", *preset(state),
              ".options method=trap klu", ".control",
              f"tran {step / 30:.4g} {RUN_STOP:.4g} 0 {step:.4g}",
              f"meas tran supply avg i(Vmeter) from={RUN_STOP - RUN_AVERAGE:.4g} to={RUN_STOP:.4g}",
              "echo supply_a = $&supply", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(run, bypass, parts, ohms, guess, probes=()):
    """The regulator alone into a resistor, its operating point with every inner net printed.

    The resistor draws nothing below the core's threshold sum, as the core does, and the
    operating point starts from guess, the state with the oscillator's DC load, because the
    regulator into a plain resistor also has its dead state at vosc = 0. probes are further
    (name, vector) pairs to print.
    """
    vdd = run["vdd"]
    nets = inner_nets()
    lines = header(run, "Regulator into a resistor", parts)
    lines += [f"Vdd vdd 0 {vdd}", instance(bypass=bypass),
              f"Bload vosc 0 i=v(vosc)/{ohms:.6g}*(1+tanh((v(vosc)-{THRESHOLD})/0.02))/2",
              *nodeset(guess), ".control", "op"]
    printed = [("r0_rail", "v(vosc)"), ("r0_supply", "i(Vdd)"),
               *[(f"r0_{net}", f"v(xreg.{net})") for net in nets], *probes]
    for name, vector in printed:
        lines += [f"let level = {vector}", f"echo {name} = $&level"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nets


def oscillator_dc_deck(run, bypass, parts, loads, band=BAND, vctrl=VCTRL):
    """The regulator with the oscillator at its DC balance as its load."""
    vdd = run["vdd"]
    nets = inner_nets()
    lines = header(run, "Regulator with the oscillator at rest", parts)
    lines += [f".include {ROOT / 'circuits' / 'vco.spice'}", f"Vdd vdd 0 {vdd}",
              *controls(vdd, band, vctrl), instance(bypass=bypass),
              "Xvco outp outn vctrl band4 band3 band2 band1 band0 single vosc 0 vco", *loads,
              ".control", "op",
              "let level = v(vosc)", "echo r0_rail = $&level",
              "let level = i(Vdd)", "echo r0_supply = $&level"]
    for net in nets:
        lines += [f"let level = v(xreg.{net})", f"echo r0_{net} = $&level"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nets


def state_of(values, index, nets):
    return {"rail": values[f"r{index}_rail"],
            "supply": -values[f"r{index}_supply"],
            "nets": {net: values[f"r{index}_{net}"] for net in nets}}


def settled(run, folder, bypass=False, parts=False, loads=None, band=BAND, vctrl=VCTRL):
    """Settled state of the regulator with the oscillator's average current as its load.

    The oscillator runs in band at vctrl, band 16 at 0.60 V unless a bench has its own point.

    The oscillator draws more on average while it runs than at its DC
    balance, so its current is read from a short run of the oscillator on the
    rail, and the state is then the regulator's operating point into a
    resistor that draws that current at the rail.
    """
    from benches import osc
    loads = osc.NEXT_STAGE_LOADS if loads is None else loads
    folder = Path(folder)

    # Start from the operating point with the oscillator at rest
    text, nets = oscillator_dc_deck(run, bypass, parts, loads, band, vctrl)
    names = [f"r0_{name}" for name in ["rail", "supply", *nets]]
    first = state_of(read_levels(spice.run(text, folder, "rest"), names), 0, nets)
    if first["rail"] < THRESHOLD:
        raise spice.SimulationError(f"the rail settles at {first['rail']:.3f} V with the "
                                    f"oscillator at rest, below its threshold sum")

    # Run the oscillator from there and read its average current
    log = spice.run(running_deck(run, first, bypass, parts, loads, band, vctrl), folder, "running")
    current = read_levels(log, ["supply_a"])["supply_a"]
    if not 0.2e-3 < current < 20e-3:
        raise spice.SimulationError(f"oscillator current {current * 1e3:.3f} mA on the rail is "
                                    f"outside 0.2 to 20 mA")

    # Settle into a resistor that draws that current
    ohms = first["rail"] / current
    text, nets = resistor_deck(run, bypass, parts, ohms, first)
    values = read_levels(spice.run(text, folder, "settled"),
                         [f"r0_{name}" for name in ["rail", "supply", *nets]])
    state = state_of(values, 0, nets)
    quiescent = state["supply"] - current
    state.update(current=current, quiescent=quiescent)
    spice.progress(f"rail: {state['rail']:.4f} V with {current * 1e3:.3f} mA of oscillator "
                   f"current{' (bypassed)' if bypass else ''}, {quiescent * 1e3:.3f} mA quiescent")
    return state
