import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import JMAX, box, filled_cuts, finish, label, layer, pcell, place, start, strip, tap  # noqa: E402

# SIZES
MP1 = {"w": "4u", "l": "0.4u", "ng": "1"}
MN1 = {"w": "2u", "l": "0.45u", "ng": "1"}
MP2 = {"w": "24u", "l": "0.4u", "ng": "4"}
MN2 = {"w": "12u", "l": "0.45u", "ng": "2"}
MP3 = {"w": "250u", "l": "0.4u", "ng": "25"}
RG = {"w": "1u", "l": "16.6u", "b": "1"}

# Peak current into the clamp gate through MP3 (16.7 mA) at fast_cold with driver_edge's load, rounded up. RG lets
# it down with at most 0.2 mA.
PEAK = {"MP3": 17e-3}

# FLOORPLAN
# NMOS below and PMOS above a channel of Metal3 tracks, joined to it by Metal2 stubs. The NOR and INV2 share
# one n-well; INV3 has its own n-well and its own compartment of the substrate ring, and GATE leaves on the
# east edge, which faces the clamp.
TRACKS = ["TMI", "TRIG", "NOR", "GB"]
TRACK_Y0, TRACK_PITCH, TRACK_W = 14.6, 1.5, 0.8
Y_N, Y_P = 2.6, 21.0
Y_TIE = 32.5
WALL = 14.5
RING_R = 42.5
HEIGHT = 35.6
GATE_X1, GATE_X2 = RING_R + 1.6, RING_R + 7.6
STUB = 0.3


layout, top = start("brunt_driver")




def vias(cut, x1, y1, x2, y2):
    return filled_cuts(layout, top, cut, x1, y1, x2, y2)


def count_cuts(name, area):
    """Cuts of one layer, anywhere in the hierarchy, that lie in a box."""
    found = pya.Region(top.begin_shapes_rec(layer(layout, name))).merged()
    return found.interacting(pya.Region(pya.Box(*(round(v * 1000) for v in (area.left, area.bottom, area.right, area.top))))).count()


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


def stub(net, x, y_from):
    """A Metal2 stub from a terminal to its track, and the Via2 onto it."""
    y = track_y(net)
    box(layout, top, "Metal2", x - STUB / 2, min(y - TRACK_W / 2, y_from), x + STUB / 2, max(y + TRACK_W / 2, y_from))
    vias("Via2", x - STUB / 2, y - TRACK_W / 2 + 0.1, x + STUB / 2, y + TRACK_W / 2 - 0.1)


def shapes(child, name, x, y, flip):
    boxes = []
    for item in child.begin_shapes_rec(layer(layout, name)).each():
        if not item.shape().is_text():
            found = item.shape().dbbox().transformed(item.dtrans())
            if flip:
                found = pya.DBox(found.left, -found.top, found.right, -found.bottom)
            boxes.append(pya.DBox(found.left + x, found.bottom + y, found.right + x, found.top + y))
    return sorted(boxes, key=lambda each: (each.left, each.bottom))


def mos(kind, params, x, y, flip=False):
    """A transistor with its gates joined on the channel's side. A flipped one lies above the channel.

    (x, y) is the lower left corner of the active. Returns the gate bar, the strips and the active box.
    """
    child = pcell(layout, kind, params)
    if flip:
        y += float(params["w"][:-1]) / int(params["ng"])
    top.insert(pya.DCellInstArray(child.cell_index(), pya.DCplxTrans(1, 0, flip, x, y)))
    active = max(shapes(child, "Activ", x, y, flip), key=lambda each: each.area())
    gates = [each for each in shapes(child, "GatPoly", x, y, flip) if each.height() > active.height()]
    strips = [each for each in shapes(child, "Metal1", x, y, flip) if each.height() >= active.height() - 1e-6]
    sign = -1 if flip else 1
    edge = active.bottom if flip else active.top
    near, far = edge + sign * 0.18, edge + sign * 0.48
    box(layout, top, "GatPoly", gates[0].left, min(near, far), gates[-1].right, max(near, far))
    for gate in gates:
        cx, cy = gate.center().x, edge + sign * 0.33
        box(layout, top, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    cy = edge + sign * 0.33
    bar = pya.DBox(gates[0].left - 0.05, cy - 0.13, gates[-1].right + 0.05, cy + 0.13)
    box(layout, top, "Metal1", bar.left, bar.bottom, bar.right, bar.top)
    return bar, strips, active


def gate_to(bar, x, net):
    """Extend a gate bar to x and drop it to its track there."""
    box(layout, top, "Metal1", min(bar.left, x - 0.15), bar.bottom, max(bar.right, x + 0.15), bar.top)
    vias("Via1", x - 0.15, bar.bottom, x + 0.15, bar.top)
    stub(net, x, bar.center().y)


def drain_to(strip_box, net, active, width=STUB):
    """Via1 along a drain strip, Metal2 over it and on to the track."""
    x = strip_box.center().x
    count = vias("Via1", x - 0.15, active.bottom + 0.3, x + 0.15, active.top - 0.3)
    box(layout, top, "Metal2", x - width / 2, active.bottom + 0.3, x + width / 2, active.top - 0.3)
    if net:
        stub(net, x, active.center().y)
    return count


def to_rail(strips, active, y_rail, flip):
    """Join strips on the side away from the channel and run them on to a tie at y_rail."""
    edge = active.top if flip else active.bottom
    y1, y2 = sorted((edge, y_rail))
    for each in strips:
        box(layout, top, "Metal1", each.left, y1, each.right, y2)
    near = edge + (0.3 if flip else -0.3)
    box(layout, top, "Metal1", strips[0].left, min(near, y_rail), strips[-1].right, max(near, y_rail))


def ring(kind, x1, y1, x2, y2):
    """Four ties round a box, whose Metal1 overlaps at the corners so that no notch is left."""
    tap(layout, top, kind, x1, y1, x1 + 1, y2)
    tap(layout, top, kind, x2 - 1, y1, x2, y2)
    tap(layout, top, kind, x1 + 1, y1, x2 - 1, y1 + 1)
    tap(layout, top, kind, x1 + 1, y2 - 1, x2 - 1, y2)
    for a, b, c, d in ((x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2), (x1, y1, x1 + 1, y2), (x2 - 1, y1, x2, y2)):
        box(layout, top, "Metal1", a + 0.08, b + 0.08, c - 0.08, d - 0.08)


# SUBSTRATE RING
# On VSS round the cell, with a wall that gives INV3 a compartment of its own.
ring("ptap1", 0, 0, RING_R + 1, HEIGHT)
tap(layout, top, "ptap1", WALL, 1, WALL + 1, HEIGHT - 1)
box(layout, top, "Metal1", WALL + 0.08, 0.08, WALL + 0.92, HEIGHT - 0.08)

# TRACKS
for net in TRACKS:
    y = track_y(net)
    x2 = 19.0 if net == "GB" else WALL - 0.6
    box(layout, top, "Metal3", 0.3, y - TRACK_W / 2, x2, y + TRACK_W / 2)

# NOR
# MN1T and MP1T take TRIG, the one input whose matching counts: its trip point against the timer's lag
# (with RT, RE and CE in brunt_timer). The ramp row samples it; INV2 and INV3 need no matching.
# The NMOS sit 0.05 um left, so that each drain strip lies under the PMOS one of its net.
X1M, X1T, X2 = 3.0, 5.2, 8.6
N_SHIFT = 0.05
bar, strips, act = mos("nmosHV", MN1, X1M - N_SHIFT, Y_N)
to_rail(strips[:1], act, 0.5, False)
drain_to(strips[1], "NOR", act)
gate_to(bar, 2.3, "TMI")
bar, strips, act = mos("nmosHV", MN1, X1T - N_SHIFT, Y_N)
to_rail(strips[:1], act, 0.5, False)
drain_to(strips[1], "NOR", act)
gate_to(bar, 7.0, "TRIG")
# one thick-oxide region over both, as TGO.e asks
box(layout, top, "ThickGateOx", X1M - N_SHIFT - 0.27, Y_N - 0.52, act.right + 0.27, act.top + 0.52)

bar, strips, act_m = mos("pmosHV", MP1, X1M, Y_P, flip=True)
to_rail(strips[:1], act_m, Y_TIE + 0.3, True)
gate_to(bar, 2.3, "TMI")
mp1m_drain = strips[1]
bar, strips, act = mos("pmosHV", MP1, X1T, Y_P, flip=True)
gate_to(bar, 7.0, "TRIG")
drain_to(strips[1], "NOR", act)
# NORX, the series node, joins on Metal1 above the two.
for each in (mp1m_drain, strips[0]):
    box(layout, top, "Metal1", each.left, act.top, each.right, act.top + 0.6)
box(layout, top, "Metal1", mp1m_drain.left, act.top + 0.3, strips[0].right, act.top + 0.6)

# INV2
bar, strips, act = mos("nmosHV", MN2, X2 - N_SHIFT, Y_N)
to_rail(strips[0::2], act, 0.5, False)
for each in strips[1::2]:
    drain_to(each, "GB", act)
gate_to(bar, 12.75, "NOR")
bar, strips, act = mos("pmosHV", MP2, X2, Y_P, flip=True)
to_rail(strips[0::2], act, Y_TIE + 0.3, True)
for each in strips[1::2]:
    drain_to(each, "GB", act)
gate_to(bar, 12.75, "NOR")

# N-WELL OF THE NOR AND INV2
tap(layout, top, "ntap1", 2.0, Y_TIE, 12.6, Y_TIE + 1.0)
box(layout, top, "NWell", 1.76, Y_P - 1.1, 12.84, Y_TIE + 1.24)

# INV3
# Drains reach GATE on Metal2 over each drain strip and a Metal3 bar across the device.
X3, X_GB = 19.5, 18.3
bar, strips, act_p3 = mos("pmosHV", MP3, X3, Y_P, flip=True)
to_rail(strips[0::2], act_p3, Y_TIE + 0.3, True)
p3_drains = strips[1::2]
gate_to(bar, X_GB, "GB")

# The bar spans the free height round the device, over the ties, since Metal3 has nothing else there.
gate_bars = {}
for name, drains, act, width, (y1, y2) in (("MP3", p3_drains, act_p3, 1.0, (19.9, HEIGHT - 0.4)),):
    box(layout, top, "Metal3", drains[0].center().x - width / 2, y1, GATE_X2, y2)
    for each in drains:
        ones = drain_to(each, None, act, width=width)
        twos = vias("Via2", each.center().x - width / 2, act.bottom + 0.5, each.center().x + width / 2, act.top - 0.5)
    gate_bars[name] = {"strips": len(drains), "bar": y2 - y1, "Via1": ones, "Via2": twos, "first": drains[0],
                       "mid": (drains[0].center().x + drains[-1].center().x) / 2}

# GATE PULL-DOWN
# RG lies in INV3's substrate compartment, turned to run east, with both contacts of its two stripes at the west
# end. The lower one runs on Metal1 to the wall, which is VSS, and the upper one rises to a Metal3 bar that runs
# east to the GATE bar.
X_RG, Y_RG = 19.5, 8.0
rg = pcell(layout, "rppd", RG)
place(top, rg, X_RG, Y_RG, rotation=3)
turn = pya.DTrans(3, False, X_RG, Y_RG)
rg_pads = sorted((item.shape().dbbox().transformed(item.dtrans()).transformed(turn)
                  for item in rg.begin_shapes_rec(layer(layout, "Metal1")).each() if not item.shape().is_text()),
                 key=lambda each: each.bottom)
to_vss, to_gate = rg_pads[0], rg_pads[-1]
box(layout, top, "Metal1", WALL + 0.5, to_vss.bottom, to_vss.right, to_vss.top)
vias("Via1", to_gate.left, to_gate.bottom, to_gate.right, to_gate.top)
vias("Via2", to_gate.left, to_gate.bottom, to_gate.right, to_gate.top)
box(layout, top, "Metal3", to_gate.left, to_gate.bottom, GATE_X2, to_gate.top + 1.0)

# INV3 n-well and its tie ring on VDD.
well = (X3 - 3.0, Y_P - 2.5, act_p3.right + 2.2, Y_TIE + 1.0)
ring("ntap1", *well)
box(layout, top, "NWell", well[0] - 0.24, well[1] - 0.24, well[2] + 0.24, well[3] + 0.24)

# RAIL STRAPS
# Metal2 over the n-well ties (VDD) and over the bottom of the ring (VSS). Both ports sit at the east end,
# next to INV3, whose switching current is the only large one and which the clamp's bars feed from there.
box(layout, top, "Metal2", 2.0, Y_TIE + 0.1, well[2], Y_TIE + 0.9)
for x1, x2 in ((2.2, 12.4), (well[0] + 0.2, well[2] - 0.2)):
    vias("Via1", x1, Y_TIE + 0.1, x2, Y_TIE + 0.9)
vias("Via1", 0.1, 0.1, RING_R + 0.9, 0.9)

# GATE
# A wide bar on Metal2 and Metal3 along the whole east edge, for the clamp's gate feed.
box(layout, top, "Metal2", GATE_X1, 0, GATE_X2, HEIGHT)
box(layout, top, "Metal3", GATE_X1, 0, GATE_X2, HEIGHT)
gate_cuts = vias("Via2", GATE_X1 + 0.2, 0.2, GATE_X2 - 0.2, HEIGHT - 0.2)

# PORTS
label(layout, top, "Metal3", "TRIG", 0.6, track_y("TRIG"))
label(layout, top, "Metal3", "TMI", 0.6, track_y("TMI"))
label(layout, top, "Metal3", "GATE", (GATE_X1 + GATE_X2) / 2, HEIGHT / 2)
label(layout, top, "Metal2", "VDD", well[2] - 0.5, Y_TIE + 0.5)
label(layout, top, "Metal2", "VSS", RING_R + 0.5, 0.5)

# DRAWN VALUES
# The clamp gate charges through MP3, over its drain strips, a Metal3 bar and the GATE bar. The peak lasts about
# 3 ns; the rules are the DC ones of the SG13G2 Process Specification, 2.15, for 11 years. Via1 and Via2 stand
# over each other along every drain strip, so the strip's Metal1 and Metal2 carry its current only locally.
for name, part in gate_bars.items():
    milliamps = PEAK[name] * 1e3
    strip_ma = milliamps / part["strips"]
    cont = count_cuts("Cont", part["first"])
    print(f"brunt_driver {name}: {strip_ma:.2f} mA a drain strip, carried up through "
          f"{cont} contacts ({strip_ma / cont:.3f} mA a cut, rule {JMAX['Cont']}), {part['Via1']} Via1 and "
          f"{part['Via2']} Via2 ({strip_ma / min(part['Via1'], part['Via2']):.3f} mA a cut, rule {JMAX['Via1']}); "
          f"Metal3 bar {part['bar']:.1f} um, {milliamps / part['bar']:.2f} mA/um "
          f"({milliamps / part['bar'] / JMAX['Metal3']:.2f} of the rule)")
width, milliamps = GATE_X2 - GATE_X1, max(PEAK.values()) * 1e3
print(f"brunt_driver GATE bar: Metal2 and Metal3, {width:.1f} um wide, {milliamps / width / 2:.2f} mA/um in each "
      f"({milliamps / width / 2 / JMAX['Metal3']:.2f} of the rule), {gate_cuts} Via2 cuts between them")
# Series metal from the middle of MP3 to the GATE label, against its own on-resistance.
for name, part in gate_bars.items():
    ohms = strip("Metal3", GATE_X1 - part["mid"], part["bar"]) + strip("Metal3", HEIGHT / 4, 2 * width)
    print(f"brunt_driver {name} to GATE: {ohms * 1e3:.0f} mohm of metal, against about "
          f"{1.8 / PEAK[name]:.0f} ohm of channel")
print(f"brunt_driver: {GATE_X2:.1f} um by {HEIGHT} um, {GATE_X2 * HEIGHT:.0f} um2")

# OUTPUT
# finish() stops with SystemExit, which KLayout ends with status 0, so a missing path is refused here.
out = globals().get("out")
if not out:
    raise RuntimeError("no output path: run with -rd out=build/gds/CELL.gds")
finish(layout, out)
