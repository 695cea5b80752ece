import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import JMAX, box, cuts, filled_cuts, finish, label, layer, pcell, place, start, tap  # noqa: E402

# SIZES
# The bent rhigh bodies are the schematic's, with its b and its l (one stripe of the PCell).
RE = {"w": "0.5u", "l": "41.66u", "b": "7"}
RT = {"w": "0.5u", "l": "41.66u", "b": "7"}
RH = {"w": "0.5u", "l": "41.6u", "b": "39"}
RP = {"w": "0.5u", "l": "16.6u", "b": "1"}
CE, CH, CT = 24.0, 28.0, 10.0
MSET = {"w": "10u", "l": "0.4u", "ng": "2"}
MSETH = {"w": "10u", "l": "0.4u", "ng": "2"}
MFP = {"w": "4u", "l": "0.4u", "ng": "1"}
MHN = {"w": "40u", "l": "0.45u", "ng": "4"}
MD = {"w": "2u", "l": "2u", "ng": "1"}
MNS = {"w": "8u", "l": "2u", "ng": "1"}

# FLOORPLAN
# Horizontal tracks on Metal3 along the bottom, a Metal2 stub down from every terminal, Metal1 inside devices.
TRACKS = ["VSS", "VDD", "DET", "HOLD", "TRIG"]
TRACK_Y0, TRACK_PITCH, TRACK_W = 2.4, 1.5, 0.8
ROW_Y = 11.5
STUB = 0.3
DRAIN_STUB = 0.6
WIDTH, HEIGHT = 170.0, 59.0

# The level detector's own nets run on Metal3 above its devices, across its section only.
LOCAL = ["S", "L", "P"]
LOCAL_Y0 = 24.0
X_LEVEL = 120.0

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_OF = dict(zip(STACK[1:], ["Via1", "Via2", "Via3", "Via4", "TopVia1"]))

layout, top = start("brunt_timer")




def vias(cut, x1, y1, x2, y2):
    return filled_cuts(layout, top, cut, x1, y1, x2, y2)


def stack(bottom, upper, x1, y1, x2, y2):
    """Cuts of every level from one metal to another over the same box."""
    levels = STACK[STACK.index(bottom) + 1:STACK.index(upper) + 1]
    return {CUT_OF[metal]: vias(CUT_OF[metal], x1, y1, x2, y2) for metal in levels}


def track_y(net):
    if net in LOCAL:
        return LOCAL_Y0 + TRACK_PITCH * LOCAL.index(net)
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


def stub(net, x, y_from, width=STUB):
    """A Metal2 stub from a terminal to its track, down to the common tracks or up to the local ones."""
    y = track_y(net)
    box(layout, top, "Metal2", x - width / 2, min(y - TRACK_W / 2, y_from), x + width / 2, max(y + TRACK_W / 2, y_from))
    vias("Via2", x - width / 2, y - TRACK_W / 2 + 0.1, x + width / 2, y + TRACK_W / 2 - 0.1)


def drop(net, x, y):
    """Via1 from a Metal1 terminal at (x, y), then a stub to the track."""
    vias("Via1", x - STUB / 2, y - 0.15, x + STUB / 2, y + 0.15)
    stub(net, x, y - 0.2 if net in LOCAL else y + 0.2)


def shapes(child, name, x, y):
    boxes = []
    for item in child.begin_shapes_rec(layer(layout, name)).each():
        if not item.shape().is_text():
            found = item.shape().dbbox().transformed(item.dtrans())
            boxes.append(pya.DBox(found.left + x, found.bottom + y, found.right + x, found.top + y))
    return sorted(boxes, key=lambda each: (each.left, each.bottom))


def mos(kind, params, x, y):
    """A transistor with its gates joined above the channel and its sources joined below it.

    Returns the source bar, the gate bar and the drain strips, in um.
    """
    child = pcell(layout, kind, params)
    place(top, child, x, y)
    active = max(shapes(child, "Activ", x, y), key=lambda each: each.area())
    gates = [each for each in shapes(child, "GatPoly", x, y) if each.height() > active.height()]
    strips = [each for each in shapes(child, "Metal1", x, y) if each.height() >= active.height() - 1e-6]
    sources, drains = strips[0::2], strips[1::2]
    # gate bar
    y_bar = active.top + 0.18
    box(layout, top, "GatPoly", gates[0].left, y_bar, gates[-1].right, y_bar + 0.30)
    for gate in gates:
        cx = gate.center().x
        box(layout, top, "Cont", cx - 0.08, y_bar + 0.07, cx + 0.08, y_bar + 0.23)
    gate_bar = pya.DBox(gates[0].left - 0.05, y_bar + 0.02, gates[-1].right + 0.05, y_bar + 0.28)
    # source bar
    source_bar = pya.DBox(sources[0].left, active.bottom - 0.60, sources[-1].right, active.bottom - 0.30)
    box(layout, top, "Metal1", source_bar.left, source_bar.bottom, source_bar.right, source_bar.top)
    for each in sources:
        box(layout, top, "Metal1", each.left, source_bar.bottom, each.right, active.bottom)
    return source_bar, gate_bar, drains, active


def resistor(params, x, y):
    """A bent rhigh whose two contacts face down. Returns their Metal1 pads."""
    child = pcell(layout, "rhigh", params)
    place(top, child, x, y)
    return shapes(child, "Metal1", x, y)


def cap(size, x, y):
    child = pcell(layout, "cmim", {"w": f"{size}u", "l": f"{size}u"})
    place(top, child, x, y)
    return pya.DBox(x, y, x + size, y + size)


def top_plate(mim, side, offset=0.0):
    """A TopMetal1 tab from the top plate out past the bottom plate, and a stack down to Metal2 at its end.

    The tab starts on the plate, which the kit draws inside the MIM: a TopMetal1 edge on the MIM's edge fails MIM.e.
    Returns the centre of the Metal2 landing.
    """
    pad, reach, inside = 2.2, 0.6 + 0.8, 1.0
    if side == "down":
        x1, y1 = mim.center().x + offset - pad / 2, mim.bottom - reach - pad
        box(layout, top, "TopMetal1", x1, y1, x1 + pad, mim.bottom + inside)
    else:
        x1, y1 = mim.right + reach + offset, mim.bottom + 1.0
        box(layout, top, "TopMetal1", mim.right - inside, y1, x1 + pad, y1 + pad)
    stack("Metal2", "TopMetal1", x1, y1, x1 + pad, y1 + pad)
    return pya.DPoint(x1 + pad / 2, y1 + pad / 2)


# GUARD RING
# One substrate ring on VSS round the cell. With the tie column beside MHN, every part of N+ active lies within
# 20 um of a tie (LU.b).
tap(layout, top, "ptap1", 0, 0, 1, HEIGHT)
tap(layout, top, "ptap1", WIDTH - 1, 0, WIDTH, HEIGHT)
tap(layout, top, "ptap1", 1, 0, WIDTH - 1, 1)
tap(layout, top, "ptap1", 1, HEIGHT - 1, WIDTH - 1, HEIGHT)
for x1, y1, x2, y2 in ((0, 0, WIDTH, 1), (0, HEIGHT - 1, WIDTH, HEIGHT), (0, 0, 1, HEIGHT), (WIDTH - 1, 0, WIDTH, HEIGHT)):
    box(layout, top, "Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)

# TRACKS
for net in TRACKS:
    y = track_y(net)
    box(layout, top, "Metal3", 0.2, y - TRACK_W / 2, WIDTH - 0.2, y + TRACK_W / 2)
y = track_y("VSS")
for x in (0.5, WIDTH - 0.5):
    stack("Metal1", "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

# RESISTORS
# RE and RT side by side in one orientation, since the trip point of TRIG against the lag of DET is the
# one place where matching matters. RH sets only the hold and needs none.
for name, params, x, nets in (("RE", RE, 3.0, ("VDD", "DET")), ("RT", RT, 10.0, ("VDD", "TRIG")),
                              ("RH", RH, 17.0, ("HOLD", "VSS"))):
    for pad, net in zip(resistor(params, x, ROW_Y), nets):
        box(layout, top, "Metal1", pad.left, pad.bottom - 0.6, pad.right, pad.top)
        drop(net, pad.center().x, pad.bottom - 0.35)

# CAPACITORS
# All bottom plates are on VSS, so one Metal5 plane carries them to the ring.
X_COL = 80.0
mim_h = cap(CH, 49.0, 14.5)
mim_t = cap(CT, X_COL, 21.0)
mim_e = cap(CE, X_COL, mim_t.top + 1.8)
plane = pya.Region()
for mim in (mim_h, mim_t, mim_e):
    plane.insert(pya.Box(*(round(v * 1000) for v in (mim.left - 0.6, mim.bottom - 0.6, mim.right + 0.6, mim.top + 0.6))))
plane.insert(pya.Box(*(round(v * 1000) for v in (mim_h.right, mim_t.bottom - 0.6, X_COL, mim_e.top + 0.6))))
plane.insert(pya.Box(*(round(v * 1000) for v in (mim_h.left + 2.0, mim_h.top, mim_h.left + 12.0, HEIGHT - 0.1))))
top.shapes(layer(layout, "Metal5")).insert(plane.merged())
plane_cuts = stack("Metal1", "Metal5", mim_h.left + 2.0, HEIGHT - 0.92, mim_h.left + 12.0, HEIGHT - 0.08)

land = top_plate(mim_h, "down")
stub("HOLD", land.x, land.y)
land = top_plate(mim_t, "right")
stub("TRIG", land.x, land.y)
land = top_plate(mim_e, "right")
stub("DET", land.x, land.y)

# TRANSISTORS
def pmos_in_well(params, x, y, source, gate, drain):
    """A PMOS in its own n-well with an n-tie on VDD at its left. Returns the number of drain strips."""
    source_bar, gate_bar, drains, active = mos("pmosHV", params, x, y)
    tap(layout, top, "ntap1", x - 2.2, y, x - 1.2, y + 5.0)
    box(layout, top, "NWell", x - 2.44, y - 0.62, active.right + 0.62, max(active.top, y + 5.0) + 0.62)
    box(layout, top, "Metal1", x - 2.12, y - 0.2, x - 1.28, y + 0.2)
    drop("VDD", x - 1.7, y)
    if source == "VDD":
        box(layout, top, "Metal1", x - 2.12, source_bar.bottom, source_bar.right, source_bar.top)
        box(layout, top, "Metal1", x - 2.12, source_bar.bottom, x - 1.28, y + 0.2)
    else:
        drop(source, source_bar.right - 0.3, source_bar.center().y)
    wire_terminals(gate_bar, drains, active, gate, drain)
    return len(drains)


def nmos(params, x, y, source, gate, drain):
    source_bar, gate_bar, drains, active = mos("nmosHV", params, x, y)
    box(layout, top, "Metal1", x - 1.0, source_bar.bottom, source_bar.right, source_bar.top)
    drop(source, x - 0.7, source_bar.center().y)
    wire_terminals(gate_bar, drains, active, gate, drain)
    return active


def wire_terminals(gate_bar, drains, active, gate, drain):
    """Drain strips up or down to their track, and the gate bar out to the right and on to its track."""
    for each in drains:
        vias("Via1", each.center().x - 0.15, each.bottom + 0.5, each.center().x + 0.15, each.top - 0.5)
        stub(drain, each.center().x, each.top - 0.5 if drain in LOCAL else each.bottom + 0.5, DRAIN_STUB)
    box(layout, top, "Metal1", gate_bar.left, gate_bar.bottom, active.right + 1.0, gate_bar.top)
    vias("Via1", active.right + 0.7, gate_bar.bottom, active.right + 1.0, gate_bar.top)
    stub(gate, active.right + 0.85, gate_bar.top)


y = ROW_Y + 1.0
mhn = nmos(MHN, X_COL + 30.0, y, "VSS", "HOLD", "TRIG")
# MHN's fingers reach 21.5 um above the ring's bottom side, so a tie column on its west side, joined to its
# source bar, keeps every part of its channel within 20 um of a tie (LU.b).
tap(layout, top, "ptap1", mhn.left - 2.5, mhn.bottom - 0.6, mhn.left - 1.5, mhn.top)
box(layout, top, "Metal1", mhn.left - 2.42, mhn.bottom - 0.6, mhn.left - 1.0, mhn.bottom - 0.3)

# LEVEL DETECTOR
# MSET feeds the stack MD1 over MDL from S, MDL mirrors into MNS, RP pulls P up, MFP latches and MSETH sets HOLD.
# MD1 and MDL sit side by side in one orientation, since their ratio sets the mirror.
pmos_in_well(MSET, X_LEVEL + 2.5, y, "VDD", "DET", "S")
msetd_drains = pmos_in_well(MSETH, X_LEVEL + 10.5, y, "VDD", "P", "HOLD")
pmos_in_well(MFP, X_LEVEL + 18.5, y, "S", "P", "L")
nmos(MD, X_LEVEL + 25.0, y, "L", "S", "S")
nmos(MD, X_LEVEL + 31.0, y, "VSS", "L", "L")
nmos(MNS, X_LEVEL + 37.0, y, "VSS", "L", "P")

for net in LOCAL:
    yy = track_y(net)
    box(layout, top, "Metal3", X_LEVEL, yy - TRACK_W / 2, WIDTH - 1.5, yy + TRACK_W / 2)

# RP stands above the local tracks at the east end, where its VDD stub meets no other.
pads = resistor(RP, X_LEVEL + 44.0, LOCAL_Y0 + 5.0)
for pad, net in zip(pads, ("VDD", "P")):
    box(layout, top, "Metal1", pad.left, pad.bottom - 0.6, pad.right, pad.top)
    vias("Via1", pad.center().x - STUB / 2, pad.bottom - 0.5, pad.center().x + STUB / 2, pad.bottom - 0.2)
    stub(net, pad.center().x, pad.bottom - 0.3)

# PORTS
label(layout, top, "Metal3", "VDD", 1.0, track_y("VDD"))
label(layout, top, "Metal3", "TRIG", 1.0, track_y("TRIG"))
label(layout, top, "Metal1", "VSS", 0.5, HEIGHT / 2)

# DRAWN VALUES
# rhigh as the kit's model reads it: leff = (b+1) l + (2/kappa weff + ps) b, weff = w - 0.04 um.
for name, params in (("RE", RE), ("RT", RT), ("RH", RH), ("RP", RP)):
    w, l, b = float(params["w"][:-1]), float(params["l"][:-1]), int(params["b"])
    weff = w - 0.04
    leff = (b + 1) * l + (2 / 1.85 * weff + 0.18) * b
    ohms = {sheet: sheet * leff / weff + 2 * 80 / w for sheet in (1020, 1360, 1700)}
    amps = 1.8 / ohms[1020]
    print(f"brunt_timer {name}: body {leff:.2f} um by {w} um, {ohms[1360] / 1e6:.3f} Mohm typical, "
          f"{ohms[1020] / 1e6:.3f} to {ohms[1700] / 1e6:.3f} Mohm at the corners; at most {amps * 1e6:.2f} uA "
          f"at 1.8 V, against the PCell's Imax of 0.3 mA for this width")
# MSETH charges HOLD to a 2 V rail in about 3 ns; 1.0 mA bounds its peak at the fast corner. Each drain strip
# has a stub of its own.
peak = 1.0
per_stub = peak / msetd_drains
print(f"brunt_timer MSETH drain: {peak} mA peak over {msetd_drains} Metal2 stubs of {DRAIN_STUB} um, "
      f"{per_stub / DRAIN_STUB:.2g} mA/um, {per_stub / DRAIN_STUB / JMAX['Metal2']:.2g} times the DC rule for 10 ns")
stack_ohm = sum(cuts(cut, count) for cut, count in plane_cuts.items())
print(f"brunt_timer VSS plane to ring: {plane_cuts['Via1']} cuts a level, {stack_ohm * 1e3:.0f} mohm")
print(f"brunt_timer: {WIDTH} um by {HEIGHT} um, {WIDTH * HEIGHT:.0f} um2")

# OUTPUT
# finish() stops with SystemExit, which KLayout ends with status 0, so a missing path is refused here.
out = globals().get("out")
if not out:
    raise RuntimeError("no output path: run with -rd out=build/gds/CELL.gds")
finish(layout, out)
