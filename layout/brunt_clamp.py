import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (SHEET, STRIKES, cuts, density_lines, finish, label, layer, melting_width, pcell,  # noqa: E402
                    place, snap, spread, start, strip, um, write_metal)

# SIZES
# The schematic's MC[UNITS-1:0], each NG fingers of FINGER_W, and CG[CAPS-1:0] of CAP_SIDE square.
UNITS = 75
NG = 10
FINGER_W = 20.0
GATE_L = 0.45
CAPS = 18
CAP_SIDE = 30.0

# FLOORPLAN
# Rows of fingers in pairs. Each pair shares a drain zone, and the MIMs of the pair lie over it, one cap row over
# each row of fingers, with the drain chimney between the two cap rows. Source zones lie between pairs and at the
# top and bottom edges. The rails enter on TopMetal2 stripes at the east edge, the gate at the west edge.
# The MIMs lie over the array rather than beside it. Fingers and bars use Metal1 to Metal4, which leaves Metal5 and
# TopMetal1 over the rows free for the caps, and the caps' TopMetal1 plate carries the drain current as well.
# Beside the array the caps would add about 40% to the area.
ROW_TARGET = 110.0      # row length that sets the number of pairs
PITCH = 0.16 + 2 * 0.11 + GATE_L
CHIMNEY = 6.0           # Metal5 island under the drain's TopVia1 field
SOURCE_M5 = 8.0         # Metal5 of a source zone between pairs
EDGE_M5 = 7.0           # Metal5 of a source zone at the top or bottom edge
OVER = 1.2              # reach of a cap's Metal5 past its row, over the gate strap
RING = 1.0
STRIPE_MAX = 29.0       # below the 30 um that needs slits (Slt.c)
STRIPE_SPACE = 5.0      # TM2.bR
SPINE = (1.8, 4.4)      # gate spine, Metal2 to Metal5
VSS_SPINE = (0.3, 6.3)  # TopMetal2 spine that joins the VSS stripes
VDD_WEST = 9.3          # west end of the VDD stripes, 3 um past the VSS spine
X_BAR = 5.0             # bars start 0.6 um past the spine
X_ACTIVE = 5.4
M5_CAP = CAP_SIDE + 2 * 0.6
COLUMN_M1, COLUMN_MN = 0.30, 0.50
BAR_GAP = 0.6           # Mn.f between a bar and the far ends of the other net's columns

# Cut size, space, space in arrays over 3 by 3, enclosure by the metal below and above
# (SG13G2 Layout Rules, 5.14 to 5.24).
VIAS = {
    "Via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 1.06, 0.50, 0.50),
}

# KLayout ends a SystemExit with status 0, so failures below raise RuntimeError, and a missing path stops here.
out = globals().get("out")
if not out:
    raise RuntimeError("brunt_clamp: no output path; run with -rd out=build/gds/brunt_clamp.gds")

layout, top = start("brunt_clamp")
drawn = {}
via_cells = {}


def add(name, x1, y1, x2, y2):
    corners = (um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    drawn.setdefault(name, pya.Region()).insert(pya.Box(*corners))


def vias(cut, x1, y1, x2, y2):
    """The largest centred array of one cut level inside a box that both metals already enclose by their rule."""
    size, space, wide, lower, upper = VIAS[cut]
    inner = max(lower, upper)
    x1, y1, x2, y2 = x1 + inner, y1 + inner, x2 - inner, y2 - inner
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        return 0
    fit = [int((span + space) / (size + space) + 1e-6) for span in (x2 - x1, y2 - y1)]
    # V*.b1 asks for the wider space in one direction only, so it goes across the array.
    pitch = [size + space, size + space]
    if min(fit) > 3 and wide > space:
        fit[0] = int((x2 - x1 + wide) / (size + wide) + 1e-6)
        pitch[0] = size + wide
    nx, ny = fit
    x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * (pitch[0] - size)) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * (pitch[1] - size)) / 2)
    if cut not in via_cells:
        cell = layout.create_cell(f"brunt_clamp_{cut.lower()}")
        cell.shapes(layer(layout, cut)).insert(pya.Box(0, 0, um(size), um(size)))
        via_cells[cut] = cell
    top.insert(pya.CellInstArray(via_cells[cut].cell_index(), pya.Trans(um(x0), um(y0)),
                                 pya.Vector(um(pitch[0]), 0), pya.Vector(0, um(pitch[1])), nx, ny))
    return nx * ny


def child_boxes(child, name, x, y):
    found = []
    for item in child.begin_shapes_rec(layer(layout, name)).each():
        if not item.shape().is_text():
            each = item.shape().dbbox().transformed(item.dtrans())
            found.append(pya.DBox(each.left + x, each.bottom + y, each.right + x, each.top + y))
    return sorted(found, key=lambda each: (each.left, each.bottom))


tied = []


def tie(x1, y1, x2, y2, reach=0.0):
    """A kit substrate tie over a box. Its Metal1 is drawn again, longer by reach at each end, so that ties
    that meet join on Metal1 without a notch."""
    w, h = snap(x2 - x1), snap(y2 - y1)
    place(top, pcell(layout, "ptap1", {"w": f"{w:.3f}u", "l": f"{h:.3f}u"}), x1, y1)
    tied.append((y1, y2))
    if w > h:
        add("Metal1", x1 + 0.03 - reach, y1 + 0.03, x2 - 0.03 + reach, y2 - 0.03)
    else:
        add("Metal1", x1 + 0.03, y1 + 0.03 - reach, x2 - 0.03, y2 - 0.03 + reach)


# ROWS AND ZONES
fingers = UNITS * NG
if CAPS % 2:
    raise RuntimeError(f"brunt_clamp: {CAPS} caps; each pair holds two equal cap rows")


def cap_columns(pairs):
    return [CAPS // 2 // pairs + (1 if index < CAPS // 2 % pairs else 0) for index in range(pairs)]


def fits(pairs):
    """Whether the widest cap row of a pair lies within its row of fingers."""
    row = math.ceil(fingers / (2 * pairs)) * PITCH + 0.29
    return max(cap_columns(pairs)) * (CAP_SIDE + 0.6) <= row + 0.4


# The number of pairs whose rows come nearest ROW_TARGET with the caps still over them. When the caps hold more
# area than the fingers, they run on past the rows' east end and the bars follow them.
choices = [count for count in range(1, CAPS // 2 + 1) if fits(count)] or list(range(1, CAPS // 2 + 1))
pairs = min(choices, key=lambda count: abs(fingers * PITCH / (2 * count) - ROW_TARGET))
rows = 2 * pairs
per_row = [fingers // rows + (1 if index < fingers % rows else 0) for index in range(rows)]
caps_per_pair = [2 * columns for columns in cap_columns(pairs)]
drain_zone = 2 * M5_CAP - 2 * FINGER_W - 2 * OVER + 1.2 + CHIMNEY
source_zone = SOURCE_M5 + 2 * OVER + 1.2
edge_zone = 0.3 + EDGE_M5 + 0.6 + OVER

# Bottom edge of each row's active, and the side its source and gate strap face (-1 below, +1 above).
row_y, row_side = [], []
y = edge_zone
for pair in range(pairs):
    row_y += [y, y + FINGER_W + drain_zone]
    row_side += [-1, 1]
    y += 2 * FINGER_W + drain_zone + source_zone
HEIGHT = row_y[-1] + FINGER_W + edge_zone

# TRANSISTORS
# One kit device a row. Its columns alternate source and drain from the west, and every column gets a
# Metal1 to Metal4 stack with a via column at each level.
columns = []            # (kind, fingers served, contacts, via counts)
row_end = 0.0
for index, count in enumerate(per_row):
    y0 = row_y[index]
    child = pcell(layout, "nmosHV", {"w": f"{count * FINGER_W:.3f}u", "l": f"{GATE_L}u", "ng": str(count)})
    place(top, child, X_ACTIVE, y0)
    active = max(child_boxes(child, "Activ", X_ACTIVE, y0), key=lambda each: each.area())
    gates = [each for each in child_boxes(child, "GatPoly", X_ACTIVE, y0) if each.height() > FINGER_W]
    strips = [each for each in child_boxes(child, "Metal1", X_ACTIVE, y0) if each.height() >= FINGER_W - 1e-6]
    contacts = child_boxes(child, "Cont", X_ACTIVE, y0)
    if len(gates) != count or len(strips) != count + 1:
        raise RuntimeError(f"brunt_clamp: the kit's nmosHV drew {len(gates)} gates and {len(strips)} columns "
                           f"for ng={count}")
    row_end = max(row_end, active.right)
    side = row_side[index]
    y_source = active.bottom if side < 0 else active.top
    y_drain = active.top if side < 0 else active.bottom
    for k, each in enumerate(strips):
        cx = each.center().x
        kind = "S" if k % 2 == 0 else "D"
        served = 1 if k in (0, count) else 2
        add("Metal1", cx - COLUMN_M1 / 2, active.bottom, cx + COLUMN_M1 / 2, active.top)
        reach = y_source + side * (BAR_GAP + 1.0) if kind == "S" else y_drain - side * (BAR_GAP + 1.0)
        start_y = y_drain if kind == "S" else y_source
        for metal in ("Metal2", "Metal3", "Metal4"):
            add(metal, cx - COLUMN_MN / 2, start_y, cx + COLUMN_MN / 2, reach)
        cut_counts = {cut: vias(cut, cx - 0.145, active.bottom + 0.05, cx + 0.145, active.top - 0.05)
                      for cut in ("Via1", "Via2", "Via3")}
        held = sum(1 for c in contacts if abs(c.center().x - cx) < 0.1)
        columns.append((kind, served, held, cut_counts))
    # gate strap on the source side, with one contact over each finger
    near, far = sorted((y_source + side * 0.18, y_source + side * 0.60))
    add("GatPoly", gates[0].left, near, gates[-1].right, far)
    for gate in gates:
        cy = y_source + side * 0.39
        add("Cont", gate.center().x - 0.08, cy - 0.08, gate.center().x + 0.08, cy + 0.08)
    add("Metal1", SPINE[0], y_source + side * 0.26, gates[-1].right + 0.05, y_source + side * 1.2)
    vias("Via1", SPINE[0], min(y_source + side * 0.26, y_source + side * 1.2),
         SPINE[1], max(y_source + side * 0.26, y_source + side * 1.2))

X_END = row_end
X_BAR_END = max(X_END + 0.4, X_BAR + max(caps_per_pair) // 2 * (CAP_SIDE + 0.6))
X_LINK = (X_BAR_END + 0.6, X_BAR_END + 5.6)
WIDTH = X_LINK[1] + 1.0 + RING
ROW_LENGTH = X_END - X_ACTIVE

# CAPACITORS
# Each pair holds its caps in two rows, one over each row of fingers. The bottom plates (GATE) run west to the
# spine on Metal5; the top plates join one TopMetal1 plate (VDD) with the drain chimney between the cap rows.
pair_plate = []         # per pair: TopMetal1 plate box and chimney island box
for pair in range(pairs):
    y_low, y_high = row_y[2 * pair], row_y[2 * pair + 1] + FINGER_W
    low_m5 = (y_low - OVER, y_low - OVER + M5_CAP)
    high_m5 = (y_high + OVER - M5_CAP, y_high + OVER)
    count = caps_per_pair[pair]
    mims = []
    for m5, number in ((low_m5, (count + 1) // 2), (high_m5, count // 2)):
        if number == 0:
            continue
        east = X_BAR + number * M5_CAP - (number - 1) * 0.6
        for k in range(number):
            x = X_BAR + 0.6 + k * (CAP_SIDE + 0.6)
            place(top, pcell(layout, "cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}), x, m5[0] + 0.6)
            mims.append(pya.DBox(x, m5[0] + 0.6, x + CAP_SIDE, m5[1] - 0.6))
        add("Metal5", SPINE[0], m5[0], east, m5[1])
        # past the caps' east edge by MIM.e, so that the chimney's TopMetal1 meets no corner of a MIM
        add("TopMetal1", X_BAR + 0.6, m5[0] + 0.6, east, m5[1] - 0.6)
    island = pya.DBox(X_BAR, low_m5[1] + 0.6, X_BAR_END, high_m5[0] - 0.6)
    add("Metal5", island.left, island.bottom, island.right, island.top)
    # the chimney's TopMetal1 closes the gap between the cap rows and runs on to the link
    add("TopMetal1", X_BAR + 0.6, island.bottom - 1.2, X_LINK[1], island.top + 1.2)
    plate = pya.DBox(X_BAR + 0.6, low_m5[0] + 0.6, max(m.right for m in mims) + 0.6, high_m5[1] - 0.6)
    pair_plate.append((plate, island, mims))

# VDD plates of all pairs meet in one TopMetal1 link at the east end.
add("TopMetal1", X_LINK[0], pair_plate[0][1].bottom - 0.6, X_LINK[1], pair_plate[-1][1].top + 0.6)

# DRAIN ZONES
# Metal2 to Metal4 bar between the rows of a pair, a substrate tie under its middle (LU.b),
# Via4 and TopVia1 up through the chimney.
drain_cuts = []
for pair in range(pairs):
    plate, island, mims = pair_plate[pair]
    y1 = row_y[2 * pair] + FINGER_W + BAR_GAP
    y2 = row_y[2 * pair + 1] - BAR_GAP
    for metal in ("Metal2", "Metal3", "Metal4"):
        add(metal, X_BAR, y1, X_BAR_END, y2)
    middle = (y1 + y2) / 2
    tie(RING, middle - 0.5, WIDTH - RING, middle + 0.5, reach=RING)
    got = {}
    # Via2 and Via3 fields above and below the tie's Metal1, which has no Via1
    got["Via2"] = vias("Via2", X_BAR, y1, X_BAR_END, y2)
    got["Via3"] = vias("Via3", X_BAR, y1, X_BAR_END, y2)
    got["Via4"] = vias("Via4", island.left, island.bottom, island.right, island.top)
    got["TopVia1"] = vias("TopVia1", X_BAR + 0.6, island.bottom, island.right, island.top)
    drain_cuts.append(got)

# SOURCE ZONES
# Full stacks from the bar to TopMetal1, with a substrate tie tied to the bar through Via1.
source_bands = []       # (y1, y2 of the Metal2 to Metal4 bar, Metal5, TopMetal1, rows served)
zones = [(0.3, row_y[0] - BAR_GAP, 0.3, row_y[0] - OVER - 0.6, RING, row_y[0] - OVER + 0.6 - 1.64, [0])]
for pair in range(pairs - 1):
    below, above = row_y[2 * pair + 1] + FINGER_W, row_y[2 * pair + 2]
    zones.append((below + BAR_GAP, above - BAR_GAP, below + OVER + 0.6, above - OVER - 0.6,
                  below + OVER - 0.6 + 1.64, above - OVER + 0.6 - 1.64, [2 * pair + 1, 2 * pair + 2]))
last = row_y[-1] + FINGER_W
zones.append((last + BAR_GAP, HEIGHT - 0.3, last + OVER + 0.6, HEIGHT - 0.3,
              last + OVER - 0.6 + 1.64, HEIGHT - RING, [rows - 1]))
source_cuts = []
for index, (b1, b2, m1, m2, t1, t2, served) in enumerate(zones):
    shared = len(served) == 2
    t_end = X_LINK[0] - 1.64 if shared else X_BAR_END
    for metal in ("Metal2", "Metal3", "Metal4"):
        add(metal, X_BAR, b1, X_BAR_END, b2)
    add("Metal5", X_BAR, m1, X_BAR_END, m2)
    add("TopMetal1", X_BAR, t1, t_end, t2)
    got = {}
    # a tie past the gate strap of each row that the zone serves
    for row in served:
        ty = row_y[row] - 2.6 if row_side[row] < 0 else row_y[row] + FINGER_W + 1.6
        tie(RING, ty, WIDTH - RING, ty + 1.0, reach=RING)
        vias("Via1", X_BAR, ty + 0.08, X_BAR_END, ty + 0.92)
    got["Via2"] = vias("Via2", X_BAR, b1, X_BAR_END, b2)
    got["Via3"] = vias("Via3", X_BAR, b1, X_BAR_END, b2)
    got["Via4"] = vias("Via4", X_BAR, max(b1, m1), X_BAR_END, min(b2, m2))
    got["TopVia1"] = vias("TopVia1", X_BAR, max(m1, t1), min(X_BAR_END, t_end), min(m2, t2))
    source_bands.append(((b1, b2), (m1, m2), (t1, t2), t_end, served))
    source_cuts.append(got)

# Edge zones tie the ring to VSS through their bars.
for y1, y2 in ((0.3, RING - 0.03), (HEIGHT - RING + 0.03, HEIGHT - 0.3)):
    vias("Via1", X_BAR, y1, X_BAR_END, y2)

# GUARD RING
tie(0, 0, WIDTH, RING)
tie(0, HEIGHT - RING, WIDTH, HEIGHT)
tie(0, RING, RING, HEIGHT - RING, reach=RING)
tie(WIDTH - RING, RING, WIDTH, HEIGHT - RING, reach=RING)
add("ThickGateOx", -0.27, -0.27, WIDTH + 0.27, HEIGHT + 0.27)

# GATE SPINE
# Metal2 to Metal5 on the west edge, where the trigger sits; it takes every gate strap and the caps' bottom plates.
spine_low = row_y[0] - 1.2
spine_high = row_y[-1] + FINGER_W + 1.2
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    add(metal, SPINE[0], spine_low, SPINE[1], spine_high)
for cut in ("Via2", "Via3", "Via4"):
    vias(cut, SPINE[0], spine_low, SPINE[1], spine_high)

# RAILS
# TopMetal2 stripes, VDD over each pair's chimney and VSS over each source zone, all ending at the east edge.
# A TopMetal2 spine on the west edge joins the VSS stripes.
stripes = []            # (net, y1, y2, pair)
for pair in range(pairs):
    island = pair_plate[pair][1]
    centre = island.center().y
    half = min(STRIPE_MAX, 2 * FINGER_W + drain_zone - STRIPE_SPACE) / 2
    stripes.append(("VDD", centre - half, centre + half, pair))
vss_edges = [0.3] + [s[2] + STRIPE_SPACE for s in stripes]
vss_tops = [s[1] - STRIPE_SPACE for s in stripes] + [HEIGHT - 0.3]
vss = []
for low, high in zip(vss_edges, vss_tops):
    if high - low > STRIPE_MAX:
        middle = (low + high) / 2
        low, high = middle - STRIPE_MAX / 2, middle + STRIPE_MAX / 2
    vss.append((low, high))
    add("TopMetal2", 0.3, low, WIDTH - 0.3, high)
add("TopMetal2", VSS_SPINE[0], vss[0][0], VSS_SPINE[1], vss[-1][1])
vdd_cuts = []
for net, y1, y2, pair in stripes:
    add("TopMetal2", VDD_WEST, y1, WIDTH - 0.3, y2)
    plate, island, mims = pair_plate[pair]
    # The cap plate starts west of the stripe, and a TopVia2 lies wholly inside TopMetal2 (TV2.d).
    count = vias("TopVia2", max(plate.left, VDD_WEST), max(y1, plate.bottom), plate.right, min(y2, plate.top))
    count += vias("TopVia2", plate.right + 0.6, island.bottom - 1.2, X_LINK[1], island.top + 1.2)
    vdd_cuts.append(count)
for index, (low, high) in enumerate(vss):
    (b1, b2), (m1, m2), (t1, t2), t_end, served = source_bands[index]
    source_cuts[index]["TopVia2"] = vias("TopVia2", X_BAR, max(low, t1), t_end, min(high, t2))

# SHAPES
for name, region in drawn.items():
    top.shapes(layer(layout, name)).insert(region.merged())

# PORTS
# The macro's rails meet the stripes at their east ends; the driver meets the spine.
for low, high in vss:
    label(layout, top, "TopMetal2", "VSS", WIDTH - 1.5, (low + high) / 2)
for net, y1, y2, pair in stripes:
    label(layout, top, "TopMetal2", "VDD", WIDTH - 1.5, (y1 + y2) / 2)
label(layout, top, "Metal2", "GATE", (SPINE[0] + SPINE[1]) / 2, (spine_low + spine_high) / 2)

# DRAWN RESISTANCE
# Each side is the effective series value with the strike spread evenly over the fingers: every part counts
# with the square of the share of the current that it carries. Along a rail every metal that runs beside it
# counts in parallel, with the load drawn evenly over the row. Every via level counts with the whole current
# through it, and a column's Via2 and Via3 with the whole column current, which bounds the stack from above.


def parallel(values):
    return 1 / sum(1 / value for value in values)


def conductors_at(conductors, x1, x2):
    return [(metal, width) for metal, width, a, b in conductors if a <= x1 and b >= x2]


def run(conductors, feed, west, east):
    """A rail fed at x = feed whose load is drawn evenly over west to east; conductors are (metal, width, x1, x2)."""
    marks = sorted({west, east, feed} | {x for *_, x1, x2 in conductors for x in (x1, x2) if west < x < feed})
    total = 0.0
    for a, b in zip(marks, marks[1:]):
        if b <= west or a >= feed:
            continue
        here = conductors_at(conductors, a, b)
        if not here:
            raise RuntimeError(f"brunt_clamp: the rail has no metal between x = {a:.2f} and {b:.2f} um")
        fa, fb = [min(1.0, max(0.0, (x - west) / (east - west))) for x in (a, b)]
        per_um = parallel([strip(metal, 1.0, width) for metal, width in here])
        total += per_um * (b - a) * (fa * fa + fa * fb + fb * fb) / 3
    return total


feed = WIDTH - 1.5
rows_of_pair = [per_row[2 * pair] + per_row[2 * pair + 1] for pair in range(pairs)]
parts = {"D": {}, "S": {}}
density = {"D": {}, "S": {}}


def charge(side, part, ohms, share):
    parts[side][part] = parts[side].get(part, 0.0) + ohms * share * share


def load(side, part, metal, size, share):
    """Keep the most loaded instance of each part for the density table."""
    if part not in density[side] or share / size > density[side][part][2] / density[side][part][1]:
        density[side][part] = (metal, size, share)


def rail_loads(side, conductors, share):
    """Each rail metal's part of the current where the row ends, and the stripe's whole share at the tap."""
    here = conductors_at(conductors, X_END - 0.01, X_END)
    total = sum(width / SHEET[metal] for metal, width in here)
    for metal, width in here:
        load(side, f"rail {metal}", metal, width, share * width / SHEET[metal] / total)
    stripe = [width for metal, width, a, b in conductors if metal == "TopMetal2"][0]
    load(side, "stripe at the tap", "TopMetal2", stripe, share)


def bar_metals(width, x1, x2):
    return [(metal, width, x1, x2) for metal in ("Metal2", "Metal3", "Metal4")]


# Drain: stripe and plate along the pair, the chimney down to Metal4, the bar across to the rows.
for pair, (net, y1, y2, _) in enumerate(stripes):
    plate, island, mims = pair_plate[pair]
    share = rows_of_pair[pair] / fingers
    bar = drain_zone - 2 * BAR_GAP
    rail = [("TopMetal2", y2 - y1, VDD_WEST, WIDTH - 0.3), ("TopMetal1", plate.height(), plate.left, plate.right),
            ("TopMetal1", island.height() + 2.4, plate.right, X_LINK[1]),
            ("Metal5", island.height(), X_BAR, X_BAR_END)] + bar_metals(bar, X_BAR, X_BAR_END)
    charge("D", "rail", run(rail, feed, X_ACTIVE, X_END), share)
    rail_loads("D", rail, share)
    got = drain_cuts[pair] | {"TopVia2": vdd_cuts[pair]}
    for cut in ("TopVia2", "TopVia1", "Via4", "Via3", "Via2"):
        charge("D", "bar vias", cuts(cut, got[cut]), share)
        load("D", f"bar {cut}", cut, got[cut], share)
    across = (bar - island.height()) / 2
    for row in (2 * pair, 2 * pair + 1):
        charge("D", "bar", parallel([strip(m, across, ROW_LENGTH) for m in ("Metal2", "Metal3", "Metal4")]),
               per_row[row] / fingers)
        load("D", "bar across, Metal2 to Metal4", "Metal2", 3 * ROW_LENGTH, per_row[row] / fingers)

# Source: stripe and bars along the zone, the stack down to Metal2, the bar across to the rows.
for index, (low, high) in enumerate(vss):
    (b1, b2), (m1, m2), (t1, t2), t_end, served = source_bands[index]
    share = sum(per_row[row] for row in served) / fingers
    rail = [("TopMetal2", high - low, 0.3, WIDTH - 0.3), ("TopMetal1", t2 - t1, X_BAR, t_end),
            ("Metal5", m2 - m1, X_BAR, X_BAR_END)] + bar_metals(b2 - b1, X_BAR, X_BAR_END)
    charge("S", "rail", run(rail, feed, X_ACTIVE, X_END), share)
    rail_loads("S", rail, share)
    for cut in ("TopVia2", "TopVia1", "Via4", "Via3", "Via2"):
        charge("S", "bar vias", cuts(cut, source_cuts[index][cut]), share)
        load("S", f"bar {cut}", cut, source_cuts[index][cut], share)
    across = (b2 - b1) / 2
    for row in served:
        charge("S", "bar", parallel([strip(m, across, ROW_LENGTH) for m in ("Metal2", "Metal3", "Metal4")]),
               per_row[row] / fingers)
        load("S", "bar across, Metal2 to Metal4", "Metal2", 3 * ROW_LENGTH, per_row[row] / fingers)

# Columns: finger metal with the current leaving evenly along it, its vias, and its contacts.
finger_stack = {"Metal1": COLUMN_M1, "Metal2": COLUMN_MN, "Metal3": COLUMN_MN, "Metal4": COLUMN_MN}
along = parallel([spread(metal, FINGER_W, width) for metal, width in finger_stack.items()])
conductance = {metal: width / SHEET[metal] for metal, width in finger_stack.items()}
for kind, served, held, got in columns:
    share = served / fingers
    charge(kind, "fingers", along, share)
    charge(kind, "column vias", sum(cuts(cut, got[cut]) for cut in ("Via1", "Via2", "Via3")), share)
    charge(kind, "contacts", cuts("Cont", held), share)
    for metal, width in finger_stack.items():
        load(kind, f"column {metal}", metal, width, share * conductance[metal] / sum(conductance.values()))
    for cut in ("Via1", "Via2", "Via3"):
        load(kind, f"column {cut}", cut, got[cut], share)
    load(kind, "contacts", "Cont", held, share)

# LATCH-UP
# Farthest point of any row from a substrate tie, against LU.b.
ties = sorted(tied)
farthest = 0.0
for y0 in row_y:
    below = max(t2 for t1, t2 in ties if t2 <= y0)
    above = min(t1 for t1, t2 in ties if t1 >= y0 + FINGER_W)
    middle = min(max((below + above) / 2, y0), y0 + FINGER_W)
    farthest = max(farthest, min(middle - below, above - middle))
if farthest > 20.0:
    raise RuntimeError(f"brunt_clamp: a finger lies {farthest:.1f} um from the nearest substrate tie (LU.b, 20 um)")

# REPORT
name = {"D": "drain side, VDD labels to drains", "S": "source side, sources to VSS labels"}
ohms = {kind: sum(parts[kind].values()) for kind in "DS"}
print(f"brunt_clamp: {WIDTH:.1f} um by {HEIGHT:.1f} um, {WIDTH * HEIGHT:.0f} um2; {rows} rows of "
      f"{'/'.join(str(n) for n in sorted(set(per_row), reverse=True))} fingers of {FINGER_W} um, "
      f"{fingers} in all ({UNITS} units of {NG}); {CAPS} caps of {CAP_SIDE} um over the array; "
      f"every finger within {farthest:.1f} um of a substrate tie")
for kind in "DS":
    detail = ", ".join(f"{part} {value * 1e3:.2f}" for part, value in parts[kind].items())
    print(f"brunt_clamp {name[kind]}: {ohms[kind] * 1e3:.2f} mohm ({detail})")
print(f"brunt_clamp: {(ohms['D'] + ohms['S']) * 1e3:.1f} mohm in all, "
      f"{(ohms['D'] + ohms['S']) * STRIKES['2 kV'] * 1e3:.0f} mV at the 2 kV peak")
# The DC rules hold for 11 years at 105 C. They bound nothing during a strike of 150 ns and are printed
# only to show how far the strike goes past them.
for kind in "DS":
    for line in density_lines(f"brunt_clamp {'drain' if kind == 'D' else 'source'}", density[kind]):
        print(line)
amps = STRIKES["4 kV"]
print(f"brunt_clamp 4 kV: a stripe carrying half the strike melts below "
      f"{melting_width('TopMetal2', amps / 2):.2f} um of TopMetal2 (drawn {STRIPE_MAX}), a column below "
      f"{melting_width('Metal1', amps * 2 / fingers):.3f} um of Metal1 (drawn {COLUMN_M1})")

# The clamp's bench adds the two figures in series with the extracted netlist, which keeps capacitance only.
finish(layout, out)
write_metal(out, "brunt_clamp", {"rdrawn_d": ohms["D"], "rdrawn_s": ohms["S"]})
