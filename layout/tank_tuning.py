# Tank tuning layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = globals().get("out", "build/gds/tank_tuning.gds")

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29, "Metal3": 30,
          "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tank_tuning")


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(value * 200) / 200


class Side:
    """One half of the block; y counts away from the centre line, so the n half is drawn as the mirror of the p half."""

    def __init__(self, sign):
        self.sign = sign

    def box(self, layer, x1, y1, x2, y2):
        box(layer, x1, self.sign * y1, x2, self.sign * y2)

    def place(self, name, params, x, y):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, self.sign < 0, x, self.sign * y)))
        return cell

    def wire(self, layer, x1, y1, x2, y2, width=0.3):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, lower, upper):
        """A stack of single cuts from one metal up to another, with square landings."""
        x, y = snap(x), snap(y)
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            if CUTS[level] == "TopVia1":
                cut, below, above = 0.42, 0.5, 0.9
            else:
                cut, below, above = 0.19, 0.2, 0.2
            self.box(METALS[level], x - below, y - below, x + below, y + below)
            self.box(CUTS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            self.box(METALS[level + 1], x - above, y - above, x + above, y + above)

    def label(self, layer, x, y, text):
        top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, x, self.sign * y))


P, N = Side(1), Side(-1)


# Transistors
def mos(side, kind, w, l, ng, x, y, up="S", gate="left"):
    """A transistor with its fingers across the row and activ from y to y + w/ng. The strips named by up (S, D or
    both) are joined by a bar above, the rest by a bar below; the gate fingers are joined by a poly strap above the
    activ with one contact at the gate side. Returns the points of the bars and of the gate contact."""
    pitch, finger = l + 0.38, snap(w / ng)
    side.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    strips = [x + 0.07 + k * pitch for k in range(ng + 1)]
    right = x + ng * pitch + 0.3
    high = y + finger
    if up == "both":
        upper, lower = [], strips
    else:
        upper = strips[0::2] if up == "S" else strips[1::2]
        lower = strips[1::2] if up == "S" else strips[0::2]
    for strip in upper:
        side.box("Metal1", strip, high, strip + 0.16, high + 1.0)
    for strip in lower:
        side.box("Metal1", strip, y - 1.0, strip + 0.16, y)
    points = {}
    if upper:
        side.box("Metal1", upper[0], high + 0.9, upper[-1] + 0.16, high + 1.3)
        points["up"] = ((upper[0] + upper[-1] + 0.16) / 2, high + 1.1)
    if lower:
        side.box("Metal1", lower[0], y - 1.3, lower[-1] + 0.16, y - 0.9)
        points["down"] = ((lower[0] + lower[-1] + 0.16) / 2, y - 1.1)

    # Gate strap and contact
    contact = x - 0.45 if gate == "left" else right + 0.45
    side.box("GatPoly", min(contact, x + 0.34) - 0.2, high + 0.1, max(contact, right - 0.34) + 0.2, high + 0.5)
    side.box("Cont", contact - 0.08, high + 0.22, contact + 0.08, high + 0.38)
    side.box("Metal1", contact - 0.2, high + 0.1, contact + 0.2, high + 0.5)
    points["gate"] = (contact, high + 0.3)
    return points


def ptap(side, x, y):
    """A substrate tie of the kit; returns the centre of its metal."""
    side.place("ptap1", {}, x, y - 0.39)
    return x + 0.39, y


def ntap(side, x, y):
    side.place("ntap1", {"w": "1u", "l": "1u"}, x, y - 0.5)
    return x + 0.5, y


# Bias tracks
TRACK_PITCH, TRACK_FIRST = 1.0, 9.0
BANDS = {
    1: {"vdd": 0, "fq": 1, "single_bias": 2, "sbn": 3, "ta": 4, "tb": 5, "tc": 6, "fp": 7, "fr": 8,
        "vss": 13, "vf": 14, "vctrl": 15},
    -1: {"vss": 0, "band0": 1, "band1": 2, "band2": 3, "band3": 4, "band4": 5, "sbn": 6, "single_bias": 7,
         "ta": 8, "tb": 9, "tc": 10, "fp": 11, "fq": 12, "fr": 13, "vf": 14, "vctrl": 15},
}


def track(side, net):
    return TRACK_FIRST + TRACK_PITCH * BANDS[side.sign][net]


def stub(side, point, net):
    """Metal1 from a device's terminal straight across the band to its track."""
    x, y = point
    side.wire("Metal1", x, y, x, track(side, net))
    side.via(x, track(side, net), "Metal1", "Metal2")


def drop(side, point, net):
    """Metal3 from a Metal1 terminal straight to its track, for a path that would cross other Metal1."""
    x, y = point
    side.via(x, y, "Metal1", "Metal3")
    side.wire("Metal3", x, y, x, track(side, net))
    side.via(x, track(side, net), "Metal2", "Metal3")


# Vertical plan of each half, in um from the centre line
ROW = 4.5          # activ of the small devices beside the switches
VARACTOR = 26.9    # activ of the varactors
TAB = 34.0         # inner via of each plate
MIM = 35.2         # lower edge of every tank capacitor
OUTER = 43.1       # outer via of each plate
RESISTOR = 45.0    # lower end of every vertical resistor

def plate(side, x, length, height):
    """A tank capacitor under the rail, its bottom plate drawn out to an inner and an outer via."""
    side.place("cmim", {"w": f"{length}u", "l": f"{height}u"}, x, MIM)
    side.box("Metal5", x - 0.6, TAB - 0.4, x + length + 0.6, OUTER + 0.5)


def resistor(side, x, y, length):
    """A straight rppd of 0.5 um width; returns its lower and upper contact points."""
    side.place("rppd", {"w": "0.5u", "l": f"{length}u", "b": 0}, x, y)
    return (x + 0.25, y - 0.28), (x + 0.25, y + length + 0.28)


def upper_wire(side, end, x_rail, y_extra=1.0):
    """From a resistor's upper contact to a Metal4 riser at x_rail."""
    x, y = end
    side.wire("Metal1", x, y, x, y + y_extra)
    side.via(x, y + y_extra, "Metal1", "Metal4")
    side.wire("Metal4", x, y + y_extra, x_rail, y + y_extra)


# Switched bank
# Each bit is a column: switch on the centre line, its inverter beside it, a capacitor under each rail and a
# 30 k bias resistor beyond each rail. The bias node rises on Metal4 in the gap right of the plates.
BANK = [(4.53, 6, 2), (8.58, 12, 4), (16.61, 24, 8), (32.66, 48, 16), (64.72, 96, 32)]


def bank_bit(bit, x0):
    length, width, ng = BANK[bit]
    plate_left = x0 + 0.6
    plate_right = plate_left + length
    switch = x0 + 1.2
    switch_width = ng * 0.51 + 0.3
    inverter = max(switch + switch_width + 1.5, plate_right - 2.0)
    riser = max(plate_right + 0.6, inverter + 1.2) + 0.8
    net = f"band{bit}"

    # Switch, gate to the band bit
    points = mos(P, "nmos", width, 0.13, ng, switch, -1.5, up="S")
    gx, gy = points["gate"]
    P.wire("Metal1", gx, gy, gx, -track(N, net))
    P.via(gx, -track(N, net), "Metal1", "Metal2")
    strap = 0.6 if ng <= 4 else 1.0
    for side, (bx, by) in ((P, points["up"]), (N, (points["down"][0], -points["down"][1]))):
        for k in range(max(1, ng // 4)):
            vx = switch + switch_width * (k + 0.5) / max(1, ng // 4)
            side.via(vx, by, "Metal1", "Metal3")
        side.wire("Metal3", switch + 0.2, by, switch + switch_width - 0.2, by, 0.4)
        side.wire("Metal3", bx, by, bx, TAB, strap)
        side.via(bx, TAB, "Metal3", "Metal5")

    # Inverter from tap fq, output to the riser
    pmos = mos(P, "pmos", 1, 0.13, 1, inverter, ROW, up="S")
    nmos = mos(N, "nmos", 0.5, 0.13, 1, inverter, ROW, up="S")
    P.wire("Metal1", pmos["gate"][0], pmos["gate"][1], pmos["gate"][0], -nmos["gate"][1])
    stub(N, nmos["gate"], net)
    stub(P, pmos["up"], "fq")
    stub(N, nmos["up"], "vss")
    for side, point in ((P, pmos["down"]), (N, nmos["down"])):
        side.via(point[0], point[1], "Metal1", "Metal4")
        side.wire("Metal4", point[0], point[1], riser, point[1])
    stub(P, ntap(P, inverter + 1.3, ROW + 0.5), "vdd")
    stub(N, ptap(N, inverter + 1.4, ROW + 0.3), "vss")

    # Substrate ties along the switch
    for x in range(int(switch_width // 8) + 1):
        stub(N, ptap(N, switch + 0.5 + 8 * x, ROW + 0.3), "vss")

    # Capacitors and bias resistors
    for side in (P, N):
        plate(side, plate_left, length, 4.1)
        low, high = resistor(side, plate_right - 1.0, RESISTOR, 58.11)
        side.via(low[0], OUTER, "Metal1", "Metal5")
        side.wire("Metal1", low[0], OUTER, low[0], low[1])
        upper_wire(side, high, riser)
    P.wire("Metal4", riser, -(RESISTOR + 59.4), riser, RESISTOR + 59.4)
    return riser + 0.8, plate_left, plate_right


# Varactor segments
# Each segment is a column: an rfmode NMOS of 22 um under each plate, coupled through the plate to the rail, and
# its gate fed through 20 k from the segment's bias. Segments 1, 2, 5 and 6 pick their bias by a transmission
# gate pair on the centre rows; 3 and 4 take a tap straight from its track.
SEGMENTS = {1: ("vctrl", "ta", "tc"), 2: ("vctrl", "tb", "tc"), 3: ("vctrl", "tc", None),
            4: ("vf", "fp", None), 5: ("vf", "fq", "fp"), 6: ("vf", "fr", "fp")}


def segment(number, x0):
    channel, low_tap, high_tap = SEGMENTS[number]
    plate_left = x0 + 0.6
    plate_right = plate_left + 6.35
    riser = plate_right + 1.4

    # Transmission gates to the riser
    if high_tap:
        for x, tap, pgate, ngate in ((x0 + 1.6, low_tap, "single_bias", "sbn"), (x0 + 4.2, high_tap, "sbn", "single_bias")):
            pmos = mos(P, "pmos", 1, 0.13, 1, x, ROW, up="S")
            nmos = mos(N, "nmos", 0.5, 0.13, 1, x, ROW, up="S")
            stub(P, pmos["gate"], pgate)
            stub(N, nmos["gate"], ngate)
            stub(P, pmos["up"], tap)
            stub(N, nmos["up"], tap)
            for side, point in ((P, pmos["down"]), (N, nmos["down"])):
                side.via(point[0], point[1], "Metal1", "Metal4")
                side.wire("Metal4", point[0], point[1], riser, point[1])
        stub(N, ptap(N, x0 + 6.4, ROW + 0.3), "vss")
        stub(P, ntap(P, x0 + 6.2, ROW + 0.5), "vdd")
    else:
        P.via(riser, track(P, low_tap), "Metal2", "Metal4")

    # Varactors, capacitors and gate resistors
    for side in (P, N):
        points = mos(side, "nmos", 22, 0.3, 4, x0 + 1.6, VARACTOR, up="both")
        stub(side, points["down"], channel)
        gx, gy = points["gate"]
        side.wire("Metal1", gx, gy, gx, TAB)
        side.via(gx, TAB, "Metal1", "Metal5")
        stub(side, ptap(side, x0 + 5.6, VARACTOR + 1.0), "vss")
        plate(side, plate_left, 6.35, 6.35)
        low, high = resistor(side, plate_right - 1.0, RESISTOR, 38.65)
        side.via(low[0], OUTER, "Metal1", "Metal5")
        side.wire("Metal1", low[0], OUTER, low[0], low[1])
        upper_wire(side, high, riser)
    P.wire("Metal4", riser, -(RESISTOR + 40.0), riser, RESISTOR + 40.0)
    return riser + 0.8, plate_left, plate_right


# Bias
# The two ladders stand beyond the rails at the left, the fixed one on the p side and the tracking one on the n
# side, with their hold capacitors beside them on one shared bottom plate each. The follower, its sink and the
# diode sit between the bands and the ladders, the single bias inverter on the centre rows.
def ladder(side, pieces):
    """Vertical rppd at 2 um pitch from x = -68; returns each one's lower and upper contact points."""
    return [resistor(side, -68.0 + 2.0 * k, RESISTOR, length) for k, length in enumerate(pieces)]


def join(side, first, second, layer="Metal1"):
    """Two contacts joined on Metal1 (same height) or on Metal2 (up from the lower, then across)."""
    (x1, y1), (x2, y2) = first, second
    if layer == "Metal1":
        side.wire("Metal1", x1, y1, x2, y2)
        return
    side.via(x1, y1, "Metal1", "Metal2")
    side.via(x2, y2, "Metal1", "Metal2")
    side.wire("Metal2", x1, y1, x1, y2)
    side.wire("Metal2", x1, y2, x2, y2)


def hold(side, x, y, size, landing, net):
    """A hold capacitor to vss, its top plate brought out on TopMetal1 to a landing and down to its track."""
    side.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    middle = y + size / 2
    side.box("TopMetal1", x + size - 2.0, middle - 1.0, landing + 0.9, middle + 1.0)
    side.via(landing, middle, "Metal3", "TopMetal1")
    side.wire("Metal3", landing, middle, landing, track(side, net))
    side.via(landing, track(side, net), "Metal2", "Metal3")


def bias():
    # Fixed ladder, vss to fp in two pieces
    r0a, r0b, r1, r2, r3 = ladder(P, [60.6, 60.6, 25.0, 34.62, 50.0])
    join(P, r0a[1], r0b[1])
    join(P, r0b[0], r1[0])
    join(P, r1[1], r2[1], "Metal2")
    join(P, r2[0], r3[0])
    drop(P, r0a[0], "vss")
    drop(P, r0b[0], "fp")
    drop(P, r1[1], "fq")
    drop(P, r2[0], "fr")
    drop(P, r3[1], "vdd")
    P.box("Metal5", -54.6, RESISTOR - 0.6, -35.4, 109.4)
    hold(P, -54.0, 46.0, 18.0, -33.0, "fp")
    hold(P, -54.0, 66.4, 18.0, -31.0, "fr")
    hold(P, -54.0, 86.8, 10.0, -29.0, "fq")
    hold(P, -54.0, 98.8, 10.0, -27.0, "vf")
    P.via(-36.0, RESISTOR - 0.1, "Metal3", "Metal5")
    P.wire("Metal3", -36.0, RESISTOR - 0.1, -36.0, track(P, "vss"))
    P.via(-36.0, track(P, "vss"), "Metal2", "Metal3")

    # Tracking ladder from the diode
    l0, l1, l2, l3 = ladder(N, [25.0, 34.62, 46.15, 55.77])
    join(N, l0[1], l1[1], "Metal2")
    join(N, l1[0], l2[0])
    join(N, l2[1], l3[1], "Metal2")
    drop(N, l0[1], "ta")
    drop(N, l1[0], "tb")
    drop(N, l2[1], "tc")
    x, y = l3[0]
    N.via(x, y, "Metal1", "Metal3")
    N.wire("Metal3", x, y, x, -track(P, "vdd"))
    N.via(x, -track(P, "vdd"), "Metal2", "Metal3")
    N.box("Metal5", -54.6, RESISTOR - 0.6, -35.4, 104.6)
    hold(N, -54.0, 46.0, 18.0, -33.0, "ta")
    hold(N, -54.0, 66.4, 18.0, -31.0, "tb")
    hold(N, -54.0, 86.8, 18.0, -29.0, "tc")
    N.via(-36.0, RESISTOR - 0.1, "Metal3", "Metal5")
    N.wire("Metal3", -36.0, RESISTOR - 0.1, -36.0, track(N, "vss"))
    N.via(-36.0, track(N, "vss"), "Metal2", "Metal3")

    # Follower from vctrl to vf
    follower = mos(P, "nmos", 8, 0.3, 2, -50.0, 28.0, up="S")
    stub(P, follower["gate"], "vctrl")
    stub(P, follower["down"], "vf")
    drop(P, follower["up"], "vdd")
    stub(P, ptap(P, -43.2, 30.0), "vss")

    # Sink and diode
    sink = mos(N, "nmos", 32, 0.3, 8, -50.0, 28.0, up="S")
    diode = mos(N, "nmos", 4, 0.3, 1, -56.0, 28.0, up="S")
    stub(N, sink["down"], "vf")
    drop(N, sink["up"], "vss")
    drop(N, diode["up"], "vss")
    gx, gy = diode["gate"]
    N.wire("Metal1", gx, gy, gx, diode["down"][1])
    N.wire("Metal1", gx, diode["down"][1], diode["down"][0], diode["down"][1])
    join(N, diode["gate"], sink["gate"], "Metal2")
    join(N, l0[0], (l0[0][0], gy), "Metal2")
    N.wire("Metal2", l0[0][0], gy, gx, gy)
    stub(N, ptap(N, -43.2, 30.0), "vss")

    # Single bias inverter
    pmos = mos(P, "pmos", 1, 0.13, 1, -40.0, ROW, up="S")
    nmos = mos(N, "nmos", 0.5, 0.13, 1, -40.0, ROW, up="S")
    stub(P, pmos["gate"], "single_bias")
    stub(N, nmos["gate"], "single_bias")
    stub(P, pmos["up"], "vdd")
    stub(N, nmos["up"], "vss")
    drop(P, pmos["down"], "sbn")
    drop(N, nmos["down"], "sbn")
    stub(P, ntap(P, -38.0, ROW + 0.5), "vdd")
    stub(N, ptap(N, -38.0, ROW + 0.3), "vss")


# Block
LEFT = -80.0
TIES = ["vss", "fq", "single_bias", "sbn", "ta", "tb", "tc", "fp", "fr", "vf", "vctrl"]
PORTS = {P: ["vdd", "vctrl"], N: ["vss", "band0", "band1", "band2", "band3", "band4", "single_bias"]}

bias()
x, ends = 0.0, {}
for number in range(1, 7):
    x, _, _ = segment(number, x)
segments_end = x
for bit in range(5):
    x, _, _ = bank_bit(bit, x)
    ends[f"band{bit}"] = x
right = x

# Tracks, tied across the centre at the left
for side in (P, N):
    for net in BANDS[side.sign]:
        side.wire("Metal2", LEFT, track(side, net), ends.get(net, right), track(side, net))
for k, net in enumerate(TIES):
    x = LEFT + 2.0 + 0.7 * k
    P.via(x, track(P, net), "Metal2", "Metal3")
    N.via(x, track(N, net), "Metal2", "Metal3")
    P.wire("Metal3", x, track(P, net), x, -track(N, net))

# Wells, rails and ports
box("NWell", -42.0, ROW - 1.3, right, ROW + 2.7)
for side, net in ((P, "outp"), (N, "outn")):
    # Keep the rail within the capacitors, since top metal over a bare bottom plate only adds to the bit
    side.box("TopMetal1", 0.0, MIM + 0.1, segments_end, MIM + 6.35 - 0.1)
    side.box("TopMetal1", segments_end - 1.0, MIM + 0.1, right, MIM + 4.1 - 0.1)
    side.label("TopMetal1", right - 1.0, MIM + 2.0, net)
for side, nets in PORTS.items():
    for net in nets:
        side.label("Metal2", LEFT + 0.2, track(side, net), net)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

# Picture for the datasheet
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 780)
    print(f"wrote {png}")
