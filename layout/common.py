import math
import os

import pya

# LAYERS (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# KIT FIGURES
# Typical sheet resistance in ohm/sq and cut resistance in ohm, SG13G2 Process Specification, 2.13 and 2.14.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# DC current rules for 11 years at 105 C, in mA/um of width or mA a cut, Process Specification 2.15.
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
        "TopMetal2": 16.0, "Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
        "TopVia2": 10.0}

# Thickness in um, Process Specification 2.16, for the adiabatic heating estimate.
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
             "TopMetal1": 2.0, "TopMetal2": 3.0}

# Linear temperature coefficient of the sheet resistance in 1/K, Process Specification 2.13, about T0 = 300 K
# (Process Specification A.af). SHEET holds at T0. The kit measures them from -40 to 125 C only, and we take them
# as linear up to the melting point. These film figures lie below bulk aluminium's 0.0039/K, which would widen the
# TM primaries' 4 kV Metal1 figure (15.8 mA) from 0.084 to 0.087 um.
TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
       "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
SHEET_T0 = 27.0

# ADIABATIC HEATING
# Aluminium's density in kg/m3, specific heat in J/(kg K) and melting point in C (933 K), from "Including
# nonequilibrium interface kinetics in a continuum model for melting nanoscaled particles", Table 1.
AL_DENSITY = 2700.0
AL_HEAT = 897.0
AL_MELT = 660.0
# A strike at the hot corner of the specification starts nearest the melting point.
HOT_START = 85.0

# HBM peak currents of the strikes we state densities for, and the decay, from the tester's 100 pF and 1.5 kohm
STRIKES = {"2 kV": 2000 / 1500, "4 kV": 4000 / 1500}
HBM_DECAY = 150e-9


def start(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    return int(round(value * 1000))


def box(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def pcell(layout, name, params):
    """One kit PCell variant from SG13_dev, parameters given as strings.

    A kit PCell given parameters it cannot draw reports a failure and goes on with an empty cell, so an empty
    one is refused here.
    """
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    if cell.bbox().empty():
        raise RuntimeError(f"the kit's {name} PCell drew nothing for {params}")
    return cell


def snap(value):
    return round(value / 0.005) * 0.005


def place(cell, child, x, y, rotation=0):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, False, um(x), um(y))))


def label(layout, cell, metal, text, x, y):
    """Port label on a metal's text layer, at a point that lies on a drawn shape of that metal."""
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def tap(layout, cell, kind, x1, y1, x2, y2):
    """A tie of the kit, 1 um wide (NBL.a), laid along the longer side of the box."""
    horizontal = (x2 - x1) > (y2 - y1)
    length = snap(max(x2 - x1, y2 - y1))
    child = pcell(layout, kind, {"w": "1u", "l": f"{length}u"})
    if horizontal:
        place(cell, child, x1 + length, y1, rotation=1)
    else:
        place(cell, child, x1, y1)


# FILLED CUT BOXES
# Cut size, space, space in arrays over 3 by 3, the metals below and above, and their enclosure
# (SG13G2 Layout Rules, 5.19 to 5.21). TopVia1 keeps 0.10 um of Metal5 round it and 0.42 um of TopMetal1.
FILL_RULES = {
    "Via1": (0.19, 0.22, 0.29, "Metal1", "Metal2", 0.05),
    "Via2": (0.19, 0.22, 0.29, "Metal2", "Metal3", 0.05),
    "Via3": (0.19, 0.22, 0.29, "Metal3", "Metal4", 0.05),
    "Via4": (0.19, 0.22, 0.29, "Metal4", "Metal5", 0.05),
    "TopVia1": (0.42, 0.42, 0.42, "Metal5", "TopMetal1", 0.42),
}


def filled_cuts(layout, cell, cut, x1, y1, x2, y2):
    """An array of one cut level filling a box, with both metals drawn over the box plus their enclosure."""
    size, space, wide, lower, upper, enclose = FILL_RULES[cut]
    inner = 0.10 if cut == "TopVia1" else enclose
    count = [max(1, int((span - 2 * inner + space) / (size + space) + 1e-9)) for span in (x2 - x1, y2 - y1)]
    if min(count) > 3:
        count = [max(1, int((span - 2 * inner + wide) / (size + wide) + 1e-9)) for span in (x2 - x1, y2 - y1)]
        space = wide
    nx, ny = count
    x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * (size + space), y0 + j * (size + space)
            box(layout, cell, cut, cx, cy, cx + size, cy + size)
    xa, ya, xb, yb = x0, y0, x0 + nx * size + (nx - 1) * space, y0 + ny * size + (ny - 1) * space
    box(layout, cell, lower, min(x1, xa - inner), min(y1, ya - inner), max(x2, xb + inner), max(y2, yb + inner))
    box(layout, cell, upper, min(x1, xa - enclose), min(y1, ya - enclose), max(x2, xb + enclose), max(y2, yb + enclose))
    return nx * ny


def finish(layout, out):
    # KLayout ends a SystemExit with status 0, so a failure here raises RuntimeError.
    if not out:
        raise RuntimeError("no output path: run with -rd out=build/gds/CELL.gds")
    layout.write(out)


def write_metal(out, cell, params):
    """The drawn path resistances as .params in CELL_metal.sp beside the GDS, for the top cell and the benches.

    Extraction keeps capacitance only, so these are the discharge path's only resistance.
    """
    path = os.path.join(os.path.dirname(os.path.abspath(out)), f"{cell}_metal.sp")
    with open(path, "w") as deck:
        deck.write(f"* Drawn metal of {cell}, written by layout/{cell}.py\n")
        deck.write(".param " + " ".join(f"{name}={value:.6f}" for name, value in params.items()) + "\n")


# PATH RESISTANCE
def strip(metal, length, width):
    """Resistance of a straight strip carrying its current end to end."""
    return SHEET[metal] * length / width


def spread(metal, length, width):
    """Resistance of a strip fed at one end whose current leaves evenly along its length."""
    return strip(metal, length, width) / 3


def cuts(via, count):
    return CUT[via] / count


def density_lines(name, shares, strikes=STRIKES):
    """Peak current density of each part of a path at each strike, against the DC rule.

    shares maps a part to (layer, width in um or cut count, share of the strike current it carries), and strikes
    each strike to the path's peak current.
    """
    lines = []
    for strike, current in strikes.items():
        for part, (metal, size, share) in shares.items():
            milliamps = 1e3 * current * share
            per = milliamps / size
            unit = "mA/cut" if metal in CUT else "mA/um"
            lines.append(f"{name} {strike} {part} ({metal}): {per:.3g} {unit}, "
                         f"{per / JMAX[metal]:.3g} times the DC rule of {JMAX[metal]:g}")
    return lines


def melting_width(metal, current, decay=HBM_DECAY):
    """Width in um at which a strip of this metal reaches aluminium's melting point during an HBM decay.

    current is the peak in A. The strip heats adiabatically from HOT_START, and its resistivity rises with it:
        rho(T) = rho0 (1 + a (T - T0)), rho0 = Rsheet t
    Per unit volume J^2 rho(T) dt = D c dT with J = I / (w t), and the integral of I^2 dt over the decay is
    Ipk^2 tau / 2. Integrating dT / rho(T) from the start Ts to the melting point Tm gives the section
        (w t)^2 = Ipk^2 tau a rho0 / (2 D c ln((1 + a (Tm - T0)) / (1 + a (Ts - T0))))
    """
    thickness = THICKNESS[metal] * 1e-6
    rho0 = SHEET[metal] * thickness
    alpha = TC1[metal]
    # integral of dT / rho(T) from the start to the melting point, in K / (ohm m)
    heating = math.log((1 + alpha * (AL_MELT - SHEET_T0)) / (1 + alpha * (HOT_START - SHEET_T0))) / (alpha * rho0)
    area = math.sqrt(current ** 2 * decay / 2 / (AL_DENSITY * AL_HEAT * heating))
    return area / thickness * 1e6


def parallel(*values):
    return 0.0 if min(values) == 0 else 1 / sum(1 / value for value in values)


# CUT ARRAYS
# Cut size, space, space in arrays of more than three rows and columns, and enclosure on the side and at the end
# (SG13G2 Layout Rules, 5.16 to 5.24). TopVia1 keeps 0.42 um of TopMetal1 round it, which the caller leaves.
CUT_RULES = {
    "Via1": (0.19, 0.22, 0.29, 0.01, 0.05), "Via2": (0.19, 0.22, 0.29, 0.01, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.01, 0.05), "Via4": (0.19, 0.22, 0.29, 0.01, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.10), "TopVia2": (0.90, 1.06, 1.06, 0.50, 0.50),
}
GRID = 5


def _fit(span, size, space):
    return max(0, int((span - size + 1e-6) // (size + space)) + 1) if span >= size - 1e-6 else 0


def cut_array(layout, cell, via, x1, y1, x2, y2):
    """As many cuts as fit in the overlap box of the two metals, centred; returns the count.

    The narrow side of the box takes the side enclosure and the long side the end enclosure.
    """
    size, space, wide, side, end = CUT_RULES[via]
    ex, ey = (side, end) if x2 - x1 < y2 - y1 else (end, side)
    x1, y1, x2, y2 = x1 + ex, y1 + ey, x2 - ex, y2 - ey
    # 10 nm to spare, so that snapping to the grid keeps the enclosure
    nx, ny = _fit(x2 - x1 - 0.01, size, space), _fit(y2 - y1 - 0.01, size, space)
    sx, sy = space, space
    if nx > 3 and ny > 3:
        # the wider space is needed in one direction only
        sy = wide
        ny = _fit(y2 - y1 - 0.01, size, sy)
    if nx == 0 or ny == 0:
        return 0
    name = f"cut_{via}"
    cut = layout.cell(name)
    if cut is None:
        cut = layout.create_cell(name)
        box(layout, cut, via, 0, 0, size, size)
    used_x, used_y = nx * size + (nx - 1) * sx, ny * size + (ny - 1) * sy
    ox = int(math.floor(um(x1 + (x2 - x1 - used_x) / 2) / GRID)) * GRID
    oy = int(math.floor(um(y1 + (y2 - y1 - used_y) / 2) / GRID)) * GRID
    cell.insert(pya.CellInstArray(cut.cell_index(), pya.Trans(ox, oy), pya.Vector(um(size + sx), 0),
                                  pya.Vector(0, um(size + sy)), nx, ny))
    return nx * ny


def stack(layout, cell, low, high, x1, y1, x2, y2):
    """Pads on the metals between low and high over one box, joined by cut arrays; returns the cut counts."""
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
             "TopMetal1", "TopVia2", "TopMetal2"]
    between = order[order.index(low) + 1:order.index(high)]
    for metal in between[1::2]:
        box(layout, cell, metal, x1, y1, x2, y2)
    return {via: cut_array(layout, cell, via, x1, y1, x2, y2) for via in between[0::2]}


# PRIMARY DIODE ARRAYS
# A unit is an hv MOS with two fingers round a shared drain and its gates tied to the sources. Units sit in rows
# with a tie column between every two, and the outer tie columns with a top and a bottom tie bar close a tie ring
# round the array, closed in Activ at the corners. That ring is of the array's own type (ntap in DP's well, ptap
# round DN): it holds the well or the substrate at its rail and carries majority carriers only, so it keeps the
# local body from rising but collects none of the minority carriers that a forward-biased drain injects (electrons
# from DN's n+ into the substrate, holes from DP's p+ into the well and on through the vertical PNP). Those are
# collected by the outer ring of the other type that collector_ring() draws: an n-well ring with ntap at VDD round
# an n array, a ptap ring at VSS outside a p array's well. Both rings together break the parasitic thyristor that
# the injection would fire with the receiver's wells (A Study of CMOS Device Latch-up Model with Transient
# Radiation, sections 2.3 and 3.1). Metal1 plates run the height of the array over every tie column and join the
# sources on either side to it. Only short stacks leave the first metal, under the teeth of their own net, so that
# the pad net has no long neighbour of the rails above Metal1.
TIE_W = 1.0
TIE_GAP = 0.3
ROW_GAP = 1.2
BAR_GAP = 0.4
DRAIN_M1 = 0.26
DRAIN_PAD = 0.64
RING_MARGIN = {"ThickGateOx": 0.4, "NWell": 0.8}
# COLLECTOR RINGS
# Distances out from the tie ring's outer Activ edge, all inside ThickGateOx, so the rules with the suffix 1 hold
# (SG13G2 Layout Rules, 5.1): the collector's Activ from 1.6 to 2.6 um, 0.8 um outside a p array's well (NW.f1,
# 0.62); an n array's collector well from 0.9 um (NW.f1 to its ptap ring; NW.d1, 0.62, to its n+) to 3.3 um, 0.7 um
# round its ntap (NW.e1, 0.62); the thick oxide to 3.7 um.
COLLECTOR = (1.6, 2.6)
COLLECTOR_WELL = (0.9, 3.3)
GUARD = 3.7


def shapes_of(layout, cell, name):
    """Boxes of one layer in a cell and below it, left to right."""
    found = []
    it = cell.begin_shapes_rec(layer(layout, name))
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().bbox().transformed(it.trans()).to_dtype(layout.dbu))
        it.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def tie_gates(layout, cell, device, polarity):
    """Gates of a device placed at the origin tied to its first source by poly and Metal1 below the fingers."""
    gates = shapes_of(layout, device, "GatPoly")
    strips = shapes_of(layout, device, "Metal1")
    # 0.45 um of poly, as wide as the hv gates
    box(layout, cell, "GatPoly", gates[0].left, -0.63, gates[-1].right, -0.18)
    for gate in gates:
        box(layout, cell, "Cont", gate.center().x - 0.08, -0.48, gate.center().x + 0.08, -0.32)
    right = strips[-1].right if len(strips) > 2 else gates[-1].center().x + 0.13
    box(layout, cell, "Metal1", strips[0].left, -0.53, right, -0.27)
    box(layout, cell, "Metal1", strips[0].left, -0.53, strips[0].right, 0)
    if polarity == "p":
        implant = device.dbbox_per_layer(layer(layout, "pSD"))
        box(layout, cell, "pSD", implant.left, -0.85, implant.right, implant.top)


def close_gap(layout, cell, kind, x, y1, y2):
    """Activ, and pSD for a ptap, across the gap that a tie column leaves at its bar, with no contacts (Cnt.b)."""
    box(layout, cell, "Activ", x, y1, x + TIE_W, y2)
    if kind == "ptap1":
        box(layout, cell, "pSD", x - 0.03, y1 - 0.03, x + TIE_W + 0.03, y2 + 0.03)


def tie_ring(layout, cell, kind, x1, y1, x2, y2):
    """A tie ring of the kit's 1 um ties along the inside of a box, closed in Activ and in Metal1.

    Bars run along the bottom and the top; the columns between them stop short as in the arrays (Cnt.b), Activ
    closes the gaps, and one Metal1 frame covers the four ties (M1.b).
    """
    bar = pcell(layout, kind, {"w": f"{x2 - x1:.3f}u", "l": f"{TIE_W:g}u"})
    place(cell, bar, x1, y1)
    place(cell, bar, x1, y2 - TIE_W)
    column = pcell(layout, kind, {"w": f"{TIE_W:g}u", "l": f"{y2 - y1 - 2 * TIE_W - 2 * BAR_GAP:.3f}u"})
    inset = 0.08
    for x in (x1, x2 - TIE_W):
        place(cell, column, x, y1 + TIE_W + BAR_GAP)
        close_gap(layout, cell, kind, x, y1 + TIE_W, y1 + TIE_W + BAR_GAP)
        close_gap(layout, cell, kind, x, y2 - TIE_W - BAR_GAP, y2 - TIE_W)
        box(layout, cell, "Metal1", x + inset, y1 + inset, x + TIE_W - inset, y2 - inset)
    for y in (y1, y2 - TIE_W):
        box(layout, cell, "Metal1", x1 + inset, y + inset, x2 - inset, y + TIE_W - inset)


def frame(layout, cell, name, outer, inner):
    """A layer drawn between two nested boxes, as four boxes."""
    box(layout, cell, name, outer.left, outer.bottom, outer.right, inner.bottom)
    box(layout, cell, name, outer.left, inner.top, outer.right, outer.top)
    box(layout, cell, name, outer.left, inner.bottom, inner.left, inner.top)
    box(layout, cell, name, inner.right, inner.bottom, outer.right, inner.top)


class DiodeArray:
    """Gate-tied-off hv units of one polarity in rows, with a tie beside every unit and a tie ring round them."""

    def __init__(self, layout, name, polarity, count, width, length, rows):
        self.layout, self.name, self.polarity, self.count, self.rows = layout, name, polarity, count, rows
        self.cols = -(-count // rows)
        device = pcell(layout, "pmosHV" if polarity == "p" else "nmosHV",
                       {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "2"})
        tie = "ntap1" if polarity == "p" else "ptap1"

        # DEVICE GEOMETRY
        active = device.dbbox_per_layer(layer(layout, "Activ"))
        source1, drain, *_, source2 = shapes_of(layout, device, "Metal1")
        contacts = shapes_of(layout, device, "Cont")
        self.finger = active.height()
        self.drain_x = drain.center().x
        self.drain_cont = sum(1 for c in contacts if drain.left <= c.center().x <= drain.right)
        self.source_cont = len(contacts) - self.drain_cont
        self.pitch = active.width() + 2 * TIE_GAP + TIE_W
        self.row_pitch = self.finger + ROW_GAP
        self.height = rows * self.row_pitch - ROW_GAP
        self.width = self.cols * self.pitch + TIE_W

        # UNIT
        self.unit = unit = layout.create_cell(f"{name}_unit")
        place(unit, device, 0, 0)
        box(layout, unit, "Metal1", self.drain_x - DRAIN_M1 / 2, 0, self.drain_x + DRAIN_M1 / 2, self.finger)
        tie_gates(layout, unit, device, polarity)

        # ARRAY
        self.cell = cell = layout.create_cell(name)
        self.slots = []
        for index in range(count):
            row, col = divmod(index, self.cols)
            place(cell, unit, self.unit_x(col), row * self.row_pitch)
            self.slots.append((row, col))
        # tie columns stop short of the bars, whose contacts would crowd theirs (Cnt.b)
        column = pcell(layout, tie, {"w": f"{TIE_W:g}u", "l": f"{self.height + 2 * ROW_GAP - 2 * BAR_GAP:.3f}u"})
        for k in range(self.cols + 1):
            place(cell, column, k * self.pitch, -ROW_GAP + BAR_GAP)
        bar = pcell(layout, tie, {"w": f"{self.width:.3f}u", "l": f"{TIE_W:g}u"})
        place(cell, bar, 0, -ROW_GAP - TIE_W)
        place(cell, bar, 0, self.height + ROW_GAP)
        for k in range(self.cols + 1):
            close_gap(layout, cell, tie, k * self.pitch, -ROW_GAP, -ROW_GAP + BAR_GAP)
            close_gap(layout, cell, tie, k * self.pitch, self.height + ROW_GAP - BAR_GAP, self.height + ROW_GAP)

        # RAIL PLATES
        self.plate_y = (-ROW_GAP - 0.3, self.height + ROW_GAP + 0.3)
        self.plates = []
        for k in range(self.cols + 1):
            left = k * self.pitch + 0.08 if k == 0 else self.unit_x(k - 1) + source2.left
            right = k * self.pitch + TIE_W - 0.08 if k == self.cols else self.unit_x(k) + source1.right
            box(layout, cell, "Metal1", left, self.plate_y[0], right, self.plate_y[1])
            self.plates.append((left, right))

        # WELLS
        self.ring = ring = pya.DBox(0, -ROW_GAP - TIE_W, self.width, self.height + ROW_GAP + TIE_W)
        for name_, grow in RING_MARGIN.items():
            if name_ == "ThickGateOx" or polarity == "p":
                box(layout, cell, name_, ring.left - grow, ring.bottom - grow, ring.right + grow, ring.top + grow)
        # how far the array's layers reach beyond its tie ring, and its collector ring, until one is drawn
        self.guard = max(grow for name_, grow in RING_MARGIN.items() if name_ == "ThickGateOx" or polarity == "p")
        self.collector = None

    def collector_ring(self):
        """The outer ring of the other type, which collects the minority carriers that the drains inject.

        Round an n array, an n-well ring with ntap that DiodePair ties to VDD: it collects the electrons that DN's
        n+ drains inject into the substrate when the pin falls a diode drop below VSS. Outside a p array's well, a
        ptap ring that DiodePair ties to VSS: it collects the holes that DP's p+ drains send through the well into
        the substrate (the vertical PNP) when the pin rises a diode drop above VDD.
        """
        layout, cell, ring = self.layout, self.cell, self.ring
        near, far = COLLECTOR
        kind = "ptap1" if self.polarity == "p" else "ntap1"
        tie_ring(layout, cell, kind, ring.left - far, ring.bottom - far, ring.right + far, ring.top + far)
        if self.polarity == "n":
            frame(layout, cell, "NWell", ring.enlarged(COLLECTOR_WELL[1], COLLECTOR_WELL[1]),
                  ring.enlarged(COLLECTOR_WELL[0], COLLECTOR_WELL[0]))
        outer = ring.enlarged(GUARD, GUARD)
        box(layout, cell, "ThickGateOx", outer.left, outer.bottom, outer.right, outer.top)
        self.guard = GUARD
        # DiodePair straps the ring and ties it to this rail
        self.collector = {"net": "vss" if self.polarity == "p" else "vdd"}

    def unit_x(self, col):
        return col * self.pitch + TIE_W + TIE_GAP

    def drain_strap(self, col):
        centre = self.unit_x(col) + self.drain_x
        return centre - DRAIN_M1 / 2, centre + DRAIN_M1 / 2


def rows_for(counts, columns):
    """Rows shared by both arrays of a pair so that neither has more than this many columns."""
    return max(1, -(-max(counts) // columns))


# PAIR OF PRIMARIES ON THE TOP METALS
# DP sits left of the pad header and DN right of it, each with its rail header outside. Teeth on TopMetal1 and
# TopMetal2 reach from the headers across the arrays, a rail tooth over every row boundary and a pad tooth over
# every row centre, and each tooth drops a stack to every drain or plate of its own net beneath it.
TOP_METALS = ("TopMetal1", "TopMetal2")
# The sidewall between the pad teeth and the rail teeth is the largest part of the pad's wiring capacitance that
# the top metals add. The teeth are therefore drawn on TopMetal1 alone and 3 um apart, which trades about 10% of
# the pad's wiring capacitance for a few mohm against the least spacing, and only the headers carry TopMetal2.
TOOTH_SPACE = 3.0
TV1_ROOM = 0.42 - CUT_RULES["TopVia1"][3]
TM2_SHARE = SHEET["TopMetal1"] / (SHEET["TopMetal1"] + SHEET["TopMetal2"])
# COLLECTOR STRAPS
# Each collector ring faces the pad header on one side and the header of the other rail on the other, so it meets
# its own rail beneath the pair. Its four sides are strapped along their whole length: on Metal1 and Metal2 in the
# room beside the pad header, on Metal1 to Metal5 over the other three sides, where the outer side runs on under
# the other rail's header as a plane. Below the pair a block on Metal1 to Metal5 drops from the ring's bottom side
# to a band on TopMetal1 and TopMetal2 that runs to the rail's header: VSS (DP's ring) in the upper band, VDD (DN's
# ring) in the lower, whose block passes under the upper band. Nothing of them lies under the pad header, and only
# the pad-side Metal1 and Metal2 under the pad teeth.
# The pad teeth end 1 um past the tie ring on the outer side, where a plane's upper metals would load the pad
# through their fringe, so the outer strap keeps to Metal1 and Metal2 within OUTER_NEAR of the tie ring, its Metal2
# NEAR_M2_BACK further out. For the same reason the pad-side Metal2 and the top strap's upper metals keep back from
# the pad header.
STRAP_GAP = 0.25
# M2.f: 0.6 um from metal over 10 um wide, which the plane and the blocks are
WIDE_GAP = 0.7
PAD_GAP, PAD_M2_GAP, PAD_TOP_GAP = 0.1, 0.6, 2.0
OUTER_NEAR = 3.5
NEAR_M2_BACK = 0.8
UNDER = 14.0
TOP_STRAP = 7.0
BAND_W = 6.0
# TopMetal1 space from the bottom rail teeth (TM1.b), and TopMetal2 space at the bands' ends (TM2.b)
TM1_SPACE, TM2_SPACE = 1.7, 2.0
# Both bands are wider than 5 um and run side by side across the pair, so they keep TM2.bR's 5 um apart.
BAND_SPACE = 5.0
STRAP_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def _rect(x1, y1, x2, y2):
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


class DiodePair:
    """Both primary arrays of a pin with their headers, teeth and stacks, and the resistance of their paths."""

    def __init__(self, layout, top, dp, dn, pad_header, rail_header, space=TOOTH_SPACE, extend=0.0):
        """extend carries the rail headers that far below the pair's floor, for the parts of a cell beneath it.

        An array with a collector ring gets its straps, block and band beneath the pair; floor is the lowest point
        that the arrays and the bands reach.
        """
        self.layout, self.top, self.dp, self.dn = layout, top, dp, dn
        self.pad_header, self.rail_header = pad_header, rail_header
        assert dp.row_pitch == dn.row_pitch and dp.rows == dn.rows
        rows, pitch = dp.rows, dp.row_pitch
        self.rows, self.pitch = rows, pitch
        self.space = s = space
        self.tooth = t = (pitch - 2 * s) / 2
        self.rail_y = [r * pitch - ROW_GAP / 2 for r in range(rows + 1)]
        self.pad_y = [r * pitch + dp.finger / 2 for r in range(rows)]
        self.bottom, self.top_y = self.rail_y[0] - t / 2, self.rail_y[-1] + t / 2

        # FLOORPLAN
        # An array keeps 1 um from the tooth space on either side, and its guard layers 0.3 um from the headers.
        margin = 1.0
        room = {side: snap(max(s + margin, array.guard + 0.3)) for side, array in (("dp", dp), ("dn", dn))}
        x = {"vdd": (0.0, rail_header)}
        x["dp"] = x["vdd"][1] + room["dp"]
        x["pad"] = (x["dp"] + dp.width + room["dp"], x["dp"] + dp.width + room["dp"] + pad_header)
        x["dn"] = x["pad"][1] + room["dn"]
        x["vss"] = (x["dn"] + dn.width + room["dn"], x["dn"] + dn.width + room["dn"] + rail_header)
        self.x = x
        self.right = x["vss"][1]
        place(top, dp.cell, x["dp"], 0)
        place(top, dn.cell, x["dn"], 0)
        self.collected = [(side, array) for side, array in (("dp", dp), ("dn", dn)) if array.collector]
        self.arrays_floor = min(self.bottom, *(array.ring.bottom - array.guard for array in (dp, dn)))
        self.floor = self.arrays_floor
        upper = snap(self.bottom - TM1_SPACE)
        lower = upper - BAND_W - BAND_SPACE
        self.bands = {"vss": (upper - BAND_W, upper), "vdd": (lower - BAND_W, lower)}
        if self.collected:
            self.floor = min(self.floor, *(self.bands[array.collector["net"]][0] for _, array in self.collected))

        # HEADERS AND TEETH
        # The rail labels stay where a cell without bands had them, so the straps lengthen no discharge path.
        self.low = self.floor - extend
        self.label_low = self.arrays_floor - extend if extend else self.bottom
        self.headers = {"pad": (x["pad"][0], self.pad_y[0] - t / 2, x["pad"][1], self.top_y),
                        "vdd": (x["vdd"][0], self.low, x["vdd"][1], self.top_y),
                        "vss": (x["vss"][0], self.low, x["vss"][1], self.top_y)}
        # The path counts the TopVia2 between a header's label and its far tooth; a rail header's run below its
        # label carries the rings' current alone and gets an array of its own.
        self.tv2 = {}
        for net, rect in self.headers.items():
            for metal in TOP_METALS:
                box(layout, top, metal, *rect)
            x1, y1, x2, y2 = rect
            if net != "pad" and self.label_low > y1:
                self.tv2[net] = cut_array(layout, top, "TopVia2", x1, self.label_low, x2, y2)
                if self.label_low - y1 > 2.5:
                    cut_array(layout, top, "TopVia2", x1, y1, x2, self.label_low - 0.6)
            else:
                self.tv2[net] = cut_array(layout, top, "TopVia2", *rect)
        self.teeth = {}
        for side, inner, outer in (("dp", x["pad"][0], x["vdd"][1]), ("dn", x["pad"][1], x["vss"][0])):
            # rail teeth stop short of the pad header, pad teeth short of the rail header
            step = s if outer < inner else -s
            self.teeth[side] = {"rail": [_rect(outer, y - t / 2, inner - step, y + t / 2) for y in self.rail_y],
                                "pad": [_rect(outer + step, y - t / 2, inner, y + t / 2) for y in self.pad_y],
                                "length": abs(inner - outer) - s}
            for rect in self.teeth[side]["rail"] + self.teeth[side]["pad"]:
                box(layout, top, "TopMetal1", *rect)

        # STACKS
        self.cuts, self.stack_len = {}, {}
        for side, array in (("dp", dp), ("dn", dn)):
            ox = x[side]
            total = {}
            for row, (tx1, ty1, tx2, ty2) in enumerate(self.teeth[side]["pad"]):
                y1, y2 = max(ty1 + TV1_ROOM, row * pitch), min(ty2 - TV1_ROOM, row * pitch + array.finger)
                self.stack_len[(side, "pad")] = max(y2 - y1, self.stack_len.get((side, "pad"), 0))
                for col in sorted(c for r, c in array.slots if r == row):
                    centre = ox + sum(array.drain_strap(col)) / 2
                    pad = (centre - DRAIN_PAD / 2, y1, centre + DRAIN_PAD / 2, y2)
                    assert tx1 + TV1_ROOM <= pad[0] and pad[2] <= tx2 - TV1_ROOM, "a stack leaves its tooth"
                    # the drain strap widens under the stack for a second column of Via1
                    box(layout, top, "Metal1", *pad)
                    for via, n in stack(layout, top, "Metal1", "TopMetal1", *pad).items():
                        total[via] = total.get(via, 0) + n
            self.cuts[(side, "pad")] = total
            total = {}
            for (tx1, ty1, tx2, ty2) in self.teeth[side]["rail"]:
                y1, y2 = max(ty1 + TV1_ROOM, array.plate_y[0]), min(ty2 - TV1_ROOM, array.plate_y[1])
                self.stack_len[(side, "rail")] = max(y2 - y1, self.stack_len.get((side, "rail"), 0))
                for (px1, px2) in array.plates:
                    assert tx1 + TV1_ROOM <= ox + px1 and ox + px2 <= tx2 - TV1_ROOM, "a stack leaves its tooth"
                    for via, n in stack(layout, top, "Metal1", "TopMetal1", ox + px1, y1, ox + px2, y2).items():
                        total[via] = total.get(via, 0) + n
            self.cuts[(side, "rail")] = total

        # COLLECTOR STRAPS AND BANDS
        self.strap_cuts = {}
        for side, array in self.collected:
            self.strap_cuts[side] = self._strap(side, array)
        for net in sorted({array.collector["net"] for _, array in self.collected}):
            self._band(net)

    def _strap(self, side, array):
        """The straps round one collector ring and its block down to its band; returns the cut counts."""
        layout, top, x = self.layout, self.top, self.x
        ox, ring = x[side], array.ring
        left, right, bottom, ring_top = ox + ring.left, ox + ring.right, ring.bottom, ring.top
        net = array.collector["net"]
        outer = "vdd" if side == "dp" else "vss"
        if side == "dp":
            pad_side = (right + STRAP_GAP, x["pad"][0] - PAD_GAP)
            outer_side = (x[outer][1] - UNDER, left - WIDE_GAP)
        else:
            pad_side = (x["pad"][1] + PAD_GAP, left - STRAP_GAP)
            outer_side = (right + WIDE_GAP, x[outer][0] + UNDER)
        x1, x2 = min(pad_side[0], outer_side[0]), max(pad_side[1], outer_side[1])
        y_low, y_high = bottom - WIDE_GAP, ring_top + WIDE_GAP
        band = self.bands[net]
        count = {}

        def add(found):
            for via, n in found.items():
                count[via] = count.get(via, 0) + n

        def full(x1_, y1_, x2_, y2_):
            for metal in STRAP_METALS:
                box(layout, top, metal, x1_, y1_, x2_, y2_)

        # BLOCK
        full(x1, band[0], x2, y_low)
        add(stack(layout, top, "Metal1", "Metal5", x1, band[0], x2, y_low - 0.3))
        # OUTER SIDE
        if side == "dp":
            near, far = (left - OUTER_NEAR, outer_side[1]), (outer_side[0], left - OUTER_NEAR)
        else:
            near, far = (outer_side[0], right + OUTER_NEAR), (right + OUTER_NEAR, outer_side[1])
        m2 = (near[0], near[1] - NEAR_M2_BACK) if side == "dp" else (near[0] + NEAR_M2_BACK, near[1])
        box(layout, top, "Metal1", near[0], y_low, near[1], y_high)
        box(layout, top, "Metal2", m2[0], y_low, m2[1], y_high)
        add({"Via1": cut_array(layout, top, "Via1", m2[0] + 0.15, y_low + 0.3, m2[1] - 0.15, y_high - 0.3)})
        full(far[0], y_low, far[1], y_high)
        # cuts along the plane's inner edge; its metals carry the rest
        strip = (far[1] - 4.0, far[1]) if side == "dp" else (far[0], far[0] + 4.0)
        add(stack(layout, top, "Metal1", "Metal5", strip[0] + 0.15, y_low + 0.3, strip[1] - 0.15, y_high - 0.3))
        # TOP
        y_top = ring_top + TOP_STRAP
        back = (x1, x2 - PAD_TOP_GAP) if side == "dp" else (x1 + PAD_TOP_GAP, x2)
        for metal in ("Metal1", "Metal2"):
            box(layout, top, metal, x1, y_high, x2, y_top)
        for metal in STRAP_METALS[2:]:
            box(layout, top, metal, back[0], y_high, back[1], y_top)
        add(stack(layout, top, "Metal1", "Metal5", back[0], y_high + 0.3, back[1], y_top))
        # PAD SIDE
        back_m2 = PAD_M2_GAP - PAD_GAP
        m2 = (pad_side[0], pad_side[1] - back_m2) if side == "dp" else (pad_side[0] + back_m2, pad_side[1])
        box(layout, top, "Metal1", pad_side[0], y_low, pad_side[1], y_high)
        box(layout, top, "Metal2", m2[0], y_low, m2[1], y_high)
        add({"Via1": cut_array(layout, top, "Via1", m2[0], y_low + 0.3, m2[1], y_high - 0.3)})
        # TOPVIA1 INTO THE BAND
        bx1, bx2 = self.band_x(net)
        cx1, cx2 = max(x1, bx1) + TV1_ROOM, min(x2, bx2) - TV1_ROOM
        add({"TopVia1": cut_array(layout, top, "TopVia1", cx1, band[0] + TV1_ROOM, cx2, band[1] - TV1_ROOM)})
        return count

    def band_x(self, net):
        """Left and right end of a rail's band: from its own header to short of the other's."""
        x = self.x
        if net == "vdd":
            return x["vdd"][0], x["vss"][0] - TM2_SPACE
        return x["vdd"][1] + TM2_SPACE, x["vss"][1]

    def _band(self, net):
        """A band on TopMetal1 and TopMetal2 beneath the pair, joined to its rail's header."""
        x1, x2 = self.band_x(net)
        y1, y2 = self.bands[net]
        for metal in TOP_METALS:
            box(self.layout, self.top, metal, x1, y1, x2, y2)
        # TopVia2 short of the header's own array
        hx1, hx2 = self.x[net]
        cx1, cx2 = (hx2 + 0.6, x2) if net == "vdd" else (x1, hx1 - 0.6)
        cut_array(self.layout, self.top, "TopVia2", cx1, y1, cx2, y2)

    def label(self, pad, vdd, vss):
        """Port labels on TopMetal2: the pad at the top end of its header, the rails at the bottom ends."""
        x = self.x
        number, _ = LAYERS["TopMetal2"]
        for text, (x1, x2), y in ((pad, x["pad"], self.top_y - 1.0), (vdd, x["vdd"], self.label_low + 1.0),
                                  (vss, x["vss"], self.label_low + 1.0)):
            label(self.layout, self.top, "TopMetal2", text, (x1 + x2) / 2, y)
            self.top.shapes(self.layout.layer(number, 2)).insert(pya.Box(um(x1), um(y - 1), um(x2), um(y + 1)))

    # PATH RESISTANCE
    # Each part is (ohm, layer, width in um or cut count, share of the strike current at its peak). TopMetal1 and
    # TopMetal2 carry the current side by side, shared as their sheet conductances.
    def _top(self, name, value, width, share):
        return {name: (value, "TopMetal2", width, TM2_SHARE * share),
                f"{name} TopMetal1": (0.0, "TopMetal1", width, (1 - TM2_SHARE) * share)}

    def _header(self, width, end, centres):
        # from the label to the nearest tooth, then spread along the teeth
        near = min(centres, key=lambda c: abs(c - end))
        value = (parallel(*(strip(metal, abs(end - near), width) for metal in TOP_METALS))
                 + parallel(*(spread(metal, max(centres) - min(centres), width) for metal in TOP_METALS)))
        return self._top("header", value, width, 1.0)

    def _teeth(self, side):
        # the end rail teeth carry half a row each, so either net has as many teeth's worth as there are rows
        value = spread("TopMetal1", self.teeth[side]["length"], self.tooth) / self.rows
        return {"teeth": (value, "TopMetal1", self.tooth, 1 / self.rows)}

    def _finger(self, array, metal, width, stack_len):
        # A unit's current leaves evenly along its fingers. The stack takes what lies beneath it at once, and
        # the two ends beyond it reach the stack over the metal.
        beyond = max(0.0, (array.finger - stack_len) / 2)
        frac = beyond / array.finger
        value = 2 * frac ** 2 * spread(metal, beyond, width) / array.count
        return value, metal, width, frac / array.count

    def pad_path(self, side):
        """Series parts from the pad label to the drains of one array."""
        array, cut = getattr(self, side), self.cuts[(side, "pad")]
        parts = self._header(self.pad_header, self.top_y, self.pad_y)
        parts.update(self._teeth(side))
        parts["TopVia2"] = (cuts("TopVia2", self.tv2["pad"]), "TopVia2", self.tv2["pad"], TM2_SHARE)
        for via in ("TopVia1", "Via4", "Via3", "Via2", "Via1"):
            parts[via] = (cuts(via, cut[via]), via, cut[via], 1.0)
        parts["drain straps"] = self._finger(array, "Metal1", DRAIN_M1, self.stack_len[(side, "pad")])
        count = array.count * array.drain_cont
        parts["Cont"] = (cuts("Cont", count), "Cont", count, 1.0)
        return parts

    def rail_path(self, side):
        """Series parts from the sources of one array to its rail label."""
        array, cut = getattr(self, side), self.cuts[(side, "rail")]
        rail = "vdd" if side == "dp" else "vss"
        count = array.count * array.source_cont
        parts = {"Cont": (cuts("Cont", count), "Cont", count, 1.0)}
        # A unit's current splits to the plates on its two sides and each plate takes half from either neighbour,
        # so a plate carries one unit's current, to the stacks over the row boundaries above and below.
        plate = min(b - a for a, b in array.plates)
        parts["plates"] = self._finger(array, "Metal1", plate, self.stack_len[(side, "rail")] - ROW_GAP)
        for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
            parts[via] = (cuts(via, cut[via]), via, cut[via], 1.0)
        parts["TopVia2"] = (cuts("TopVia2", self.tv2[rail]), "TopVia2", self.tv2[rail], TM2_SHARE)
        parts.update(self._teeth(side))
        parts.update(self._header(self.rail_header, self.label_low, self.rail_y))
        return parts


def path_ohms(parts):
    return sum(value for value, *_ in parts.values())


def path_lines(title, parts, strikes=STRIKES):
    """The total of a path, its parts, and the density of each part at each strike against the DC rule."""
    total = path_ohms(parts)
    lines = [f"{title}: {1e3 * total:.1f} mohm"]
    lines += [f"  {part}: {1e3 * value:.2f} mohm" for part, (value, *_) in parts.items() if value]
    lines += ["  " + line for line in density_lines(title, {part: shape for part, (_, *shape) in parts.items()},
                                                    strikes)]
    return total, lines


def report(cell, pair, pin, dp, dn):
    """The lines a cell script prints: size, the four paths with their densities, and the melting widths."""
    drawn = pair.top.dbbox()
    lines = [f"{cell}: {drawn.width():.1f} x {drawn.height():.1f} um, {pair.rows} rows, "
             f"{dp} {pair.dp.cols} and {dn} {pair.dn.cols} columns"]
    for side, name in (("dp", dp), ("dn", dn)):
        array = getattr(pair, side)
        ring = "no collector ring" if not array.collector else (
            f"collector ring {'ptap at VSS' if array.polarity == 'p' else 'n-well and ntap at VDD'}, strapped with "
            + ", ".join(f"{n} {via}" for via, n in pair.strap_cuts[side].items()) + " down to its band")
        lines.append(f"{name}: tie ring {'ntap' if array.polarity == 'p' else 'ptap'}, {ring}")
    paths = {dp: pair.pad_path("dp"), dn: pair.pad_path("dn")}
    for title, parts in ((f"pad path {pin} to {dp} drains", paths[dp]), (f"pad path {pin} to {dn} drains", paths[dn]),
                         (f"rail path {dp} sources to VDD", pair.rail_path("dp")),
                         (f"rail path {dn} sources to VSS", pair.rail_path("dn"))):
        lines += path_lines(title, parts)[1]
    for side, parts in paths.items():
        width, metal, share = min((size, metal, share) for _, metal, size, share in parts.values() if metal in SHEET)
        for strike, current in STRIKES.items():
            melt = melting_width(metal, share * current)
            lines.append(f"{side} {strike}: the narrowest pad-path metal, {width:g} um of {metal} carrying "
                         f"{1e3 * share * current:.1f} mA, would melt below {melt:.3f} um in a "
                         f"{1e9 * HBM_DECAY:.0f} ns decay")
    return lines

