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
CE, CH, CT = 14.0, 28.0, 10.0
MSET = {"w": "20u", "l": "0.4u", "ng": "4"}
MHN = {"w": "40u", "l": "0.45u", "ng": "4"}

# FLOORPLAN
# Horizontal tracks on Metal3 along the bottom, a Metal2 stub down from every terminal, Metal1 inside devices.
TRACKS = ["VSS", "VDD", "DET", "HOLD", "TRIG"]
TRACK_Y0, TRACK_PITCH, TRACK_W = 2.4, 1.5, 0.8
ROW_Y = 11.5
STUB = 0.3
WIDTH, HEIGHT = 107.0, 59.0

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
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


def stub(net, x, y_from):
    """A Metal2 stub from a terminal down to its track, and the Via2 onto it."""
    y = track_y(net)
    box(layout, top, "Metal2", x - STUB / 2, y - TRACK_W / 2, x + STUB / 2, y_from)
    vias("Via2", x - STUB / 2, y - TRACK_W / 2 + 0.1, x + STUB / 2, y + TRACK_W / 2 - 0.1)


def drop(net, x, y):
    """Via1 from a Metal1 terminal at (x, y), then a stub to the track."""
    vias("Via1", x - STUB / 2, y - 0.15, x + STUB / 2, y + 0.15)
    stub(net, x, y + 0.2)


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
# One substrate ring on VSS round the cell; every N+ active lies within 20 um of it (LU.b).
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
# MSET in its own n-well with an n-tie on VDD beside it.
x, y = X_COL + 3.0, ROW_Y + 1.0
source, gate, drains, active = mos("pmosHV", MSET, x, y)
mset_drains = len(drains)
tap(layout, top, "ntap1", x - 2.2, y, x - 1.2, y + 5.0)
box(layout, top, "NWell", x - 2.44, y - 0.62, active.right + 0.62, active.top + 0.62)
box(layout, top, "Metal1", x - 2.12, source.bottom, source.right, source.top)
box(layout, top, "Metal1", x - 2.12, source.bottom, x - 1.28, y + 0.2)
drop("VDD", x - 1.7, source.center().y)
for each in drains:
    vias("Via1", each.center().x - 0.15, each.bottom + 0.5, each.center().x + 0.15, each.top - 0.5)
    stub("HOLD", each.center().x, each.top - 0.5)
box(layout, top, "Metal1", gate.left, gate.bottom, active.right + 1.0, gate.top)
vias("Via1", active.right + 0.7, gate.bottom, active.right + 1.0, gate.top)
stub("DET", active.right + 0.85, gate.top)

# MHN ties to the ring through the VSS track.
x = X_COL + 19.0
source, gate, drains, active = mos("nmosHV", MHN, x, y)
box(layout, top, "Metal1", x - 1.0, source.bottom, source.right, source.top)
drop("VSS", x - 0.7, source.center().y)
for each in drains:
    vias("Via1", each.center().x - 0.15, each.bottom + 0.5, each.center().x + 0.15, each.top - 0.5)
    stub("TRIG", each.center().x, each.top - 0.5)
box(layout, top, "Metal1", gate.left, gate.bottom, active.right + 1.0, gate.top)
vias("Via1", active.right + 0.7, gate.bottom, active.right + 1.0, gate.top)
stub("HOLD", active.right + 0.85, gate.top)

# PORTS
label(layout, top, "Metal3", "VDD", 1.0, track_y("VDD"))
label(layout, top, "Metal3", "TRIG", 1.0, track_y("TRIG"))
label(layout, top, "Metal1", "VSS", 0.5, HEIGHT / 2)

# DRAWN VALUES
# rhigh as the kit's model reads it: leff = (b+1) l + (2/kappa weff + ps) b, weff = w - 0.04 um.
for name, params in (("RE", RE), ("RT", RT), ("RH", RH)):
    w, l, b = float(params["w"][:-1]), float(params["l"][:-1]), int(params["b"])
    weff = w - 0.04
    leff = (b + 1) * l + (2 / 1.85 * weff + 0.18) * b
    ohms = {sheet: sheet * leff / weff + 2 * 80 / w for sheet in (1020, 1360, 1700)}
    amps = 1.8 / ohms[1020]
    print(f"brunt_timer {name}: body {leff:.2f} um by {w} um, {ohms[1360] / 1e6:.3f} Mohm typical, "
          f"{ohms[1020] / 1e6:.3f} to {ohms[1700] / 1e6:.3f} Mohm at the corners; at most {amps * 1e6:.2f} uA "
          f"at 1.8 V, against the PCell's Imax of 0.3 mA for this width")
# MSET charges HOLD to 90% of a 1.8 V rail in about 6 ns; 0.9 mA is its peak at the fast corner, from a run of
# the extracted cell. Each drain strip has a stub of its own.
peak = 0.9
per_stub = peak / mset_drains
print(f"brunt_timer MSET drain: {peak} mA peak over {mset_drains} Metal2 stubs of {STUB} um, "
      f"{per_stub / STUB:.2g} mA/um, {per_stub / STUB / JMAX['Metal2']:.2g} times the DC rule for 10 ns")
stack_ohm = sum(cuts(cut, count) for cut, count in plane_cuts.items())
print(f"brunt_timer VSS plane to ring: {plane_cuts['Via1']} cuts a level, {stack_ohm * 1e3:.0f} mohm")
print(f"brunt_timer: {WIDTH} um by {HEIGHT} um, {WIDTH * HEIGHT:.0f} um2")

# OUTPUT
# finish() stops with SystemExit, which KLayout ends with status 0, so a missing path is refused here.
out = globals().get("out")
if not out:
    raise RuntimeError("no output path: run with -rd out=build/gds/CELL.gds")
finish(layout, out)
