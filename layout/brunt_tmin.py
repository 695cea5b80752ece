import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (DiodeArray, DiodePair, box, cut_array, finish, label, layer, path_ohms, pcell, place, report,  # noqa: E402
                    rows_for, shapes_of, stack, start, tie_gates, write_metal)

# SIZES
# The sizing runs may change the counts and lengths; the cell follows from these lines alone.
DPT_UNITS, DPT_L = 55, 0.4
DNT_UNITS, DNT_L = 55, 0.45
UNIT_W = 40.0
MAX_COLUMNS = 12
TM_HEADER, RAIL_HEADER = 28.0, 28.0
# The bent rhigh bodies are the schematic's, with its b and its l (one stripe of the PCell).
RTM = {"w": "0.5u", "l": "41.66u", "b": "7"}
RTI = {"w": "0.5u", "l": "41.62u", "b": "15"}
DSPT = {"w": "2u", "l": "0.4u", "ng": "1"}
DSNT = {"w": "2u", "l": "0.45u", "ng": "1"}
CTI = {"w": "36.5u", "l": "36.5u"}

# FLOORPLAN
# The primaries and their headers as in brunt_primary, and beneath them (below the collector rings' bands, the
# pair's floor) a row of Metal3 tracks over the small parts. The rail headers run down past the parts, so that each
# rail track meets its own header.
TRACKS = ["TM", "TMI", "VDD", "VSS"]
TRACK_W, TRACK_PITCH = 1.0, 2.0
GAP = 3.0
PART_X = {"DSPT": 1.5, "DSNT": 7.0, "RTI": 12.0, "RTM": 27.0}
STUB = 0.3


def small_diode(name, device, polarity):
    """A single-finger secondary with its gate tied off and a tie on its source side."""
    cell = layout.create_cell(name)
    place(cell, device, 0, 0)
    tie_gates(layout, cell, device, polarity)
    tie = pcell(layout, "ntap1" if polarity == "p" else "ptap1", {"w": "1u", "l": "2u"})
    place(cell, tie, -1.3, 0)
    source, drain = shapes_of(layout, device, "Metal1")[:2]
    box(layout, cell, "Metal1", -1.22, -0.53, source.right, 2.0)
    box(layout, cell, "Metal1", drain.center().x - 0.13, 0, drain.center().x + 0.13, 2.0)
    wells = {"ThickGateOx": 0.4, "NWell": 0.8} if polarity == "p" else {"ThickGateOx": 0.4}
    active = device.dbbox_per_layer(layer(layout, "Activ"))
    for well, grow in wells.items():
        box(layout, cell, well, -1.3 - grow, -0.63 - grow, active.right + grow, 2.0 + grow)
    return cell, {"rail": -0.8, "drain": drain.center().x}


def stub(net, x, landing):
    """A Metal2 stub from a Metal1 landing, given as its lower and upper y, up to the track of its net."""
    ty = track_y[net]
    box(layout, top, "Metal2", x - STUB / 2, landing[0], x + STUB / 2, ty + TRACK_W / 2)
    cut_array(layout, top, "Via1", x - STUB / 2, landing[0], x + STUB / 2, landing[1])
    cut_array(layout, top, "Via2", x - STUB / 2, ty - TRACK_W / 2, x + STUB / 2, ty + TRACK_W / 2)
    reach[net] += [x - STUB / 2, x + STUB / 2]


# PRIMARIES
layout, top = start("brunt_tmin")
rows = rows_for((DPT_UNITS, DNT_UNITS), MAX_COLUMNS)
dpt = DiodeArray(layout, "brunt_tmin_dpt", "p", DPT_UNITS, UNIT_W, DPT_L, rows)
dnt = DiodeArray(layout, "brunt_tmin_dnt", "n", DNT_UNITS, UNIT_W, DNT_L, rows)
# COLLECTOR RINGS
# As in brunt_primary: a ptap ring at VSS outside DPT's well, an n-well ring with ntap at VDD round DNT. The small
# TMI diodes (DSPT, DSNT) pass microamps through RTI's 2 Mohm and keep their single ties.
dpt.collector_ring()
dnt.collector_ring()
rtm, rti = pcell(layout, "rhigh", RTM), pcell(layout, "rhigh", RTI)
cti = pcell(layout, "cmim", CTI)
parts_depth = max(rtm.dbbox().height(), rti.dbbox().height(), cti.dbbox().height())
tracks_depth = GAP + (len(TRACKS) - 1) * TRACK_PITCH + TRACK_W + GAP
pair = DiodePair(layout, top, dpt, dnt, TM_HEADER, RAIL_HEADER, extend=tracks_depth + parts_depth + GAP)
pair.label("TM", "VDD", "VSS")
x = pair.x

# TRACKS AND PARTS
track_y = {net: pair.floor - GAP - TRACK_W / 2 - k * TRACK_PITCH for k, net in enumerate(TRACKS)}
reach = {net: [] for net in TRACKS}
parts_top = pair.floor - tracks_depth
left = x["vdd"][1] + GAP
for name, params, polarity in (("DSPT", DSPT, "p"), ("DSNT", DSNT, "n")):
    device = pcell(layout, "pmosHV" if polarity == "p" else "nmosHV", params)
    cell, taps = small_diode(f"brunt_tmin_{name.lower()}", device, polarity)
    ox, oy = left + PART_X[name], parts_top - 3.0
    place(top, cell, ox, oy)
    stub("VDD" if polarity == "p" else "VSS", ox + taps["rail"], (oy + 0.1, oy + 1.9))
    stub("TMI", ox + taps["drain"], (oy + 0.1, oy + 1.9))
for name, cell, nets in (("RTI", rti, ("TM", "TMI")), ("RTM", rtm, ("TM", "VSS"))):
    # turned over, so that both ends face the tracks
    bbox = cell.dbbox()
    ox, oy = left + PART_X[name] + bbox.right, parts_top + bbox.bottom
    place(top, cell, ox, oy, rotation=2)
    for end, net in zip(shapes_of(layout, cell, "Metal1")[:2], nets):
        x1, x2 = ox - end.right, ox - end.left
        box(layout, top, "Metal1", x1, oy - end.top, x2, oy - end.bottom + 1.0)
        stub(net, (x1 + x2) / 2, (oy - end.top, oy - end.bottom + 1.0))
assert left + PART_X["RTM"] + rtm.dbbox().width() + GAP <= x["pad"][0], "the resistors reach the TM header"

# CTI
# Its top plate keeps more than 1.64 um from the headers' TopMetal1. The bottom plate reaches under the VSS header
# in Metal5, and the top plate rises in TopMetal1 to the TMI track.
cbox = cti.dbbox()
cx, cy = x["vss"][0] - GAP - cbox.right, parts_top - cbox.top
assert cx + cbox.left - GAP >= x["pad"][1], "CTI reaches the TM header"
place(top, cti, cx, cy)
box(layout, top, "Metal5", cx + cbox.right - 0.5, cy + 5.0, x["vss"][0] + 6.0, cy + cbox.top - 5.0)
cut_array(layout, top, "TopVia1", x["vss"][0] + 0.32, cy + 5.0, x["vss"][0] + 6.0, cy + cbox.top - 5.0)
riser = (cx + 16.0, cx + 20.5)
ty = track_y["TMI"]
box(layout, top, "TopMetal1", riser[0], cy + 30.0, riser[1], ty + TRACK_W / 2 + 0.6)
stack(layout, top, "Metal3", "TopMetal1", riser[0] + 0.5, ty - TRACK_W / 2, riser[1] - 0.5, ty + TRACK_W / 2)
reach["TMI"] += [riser[0], riser[1]]

# HEADER STACKS
for net, (x1, x2) in (("VDD", (x["vdd"][1] - 6.0, x["vdd"][1] - 1.0)), ("VSS", (x["vss"][0] + 1.0, x["vss"][0] + 6.0))):
    ty = track_y[net]
    stack(layout, top, "Metal3", "TopMetal1", x1, ty - TRACK_W / 2, x2, ty + TRACK_W / 2)
    reach[net] += [x1, x2]
# The TM header stops above the collector bands, so the TM track rises to it on Metal3, beneath the bands.
tm_low = pair.headers["pad"][1]
x1 = x["pad"][0] + 1.0
box(layout, top, "Metal3", x1, track_y["TM"] - TRACK_W / 2, x1 + TRACK_W, tm_low + 3.0)
box(layout, top, "Metal3", x1, tm_low + 0.5, x1 + 2.5, tm_low + 3.0)
stack(layout, top, "Metal3", "TopMetal1", x1, tm_low + 0.5, x1 + 2.5, tm_low + 3.0)
reach["TM"] += [x1, x1 + TRACK_W]
for net, ty in track_y.items():
    box(layout, top, "Metal3", min(reach[net]) - 0.5, ty - TRACK_W / 2, max(reach[net]) + 0.5, ty + TRACK_W / 2)
label(layout, top, "Metal3", "TMI", (min(reach["TMI"]) + max(reach["TMI"])) / 2, track_y["TMI"])
finish(layout, out)  # noqa: F821

# PATH RESISTANCE AND CURRENT DENSITY
# The kit's DC current rules hold for 11 years at 105 C. A strike lasts a few hundred ns, so they bound nothing
# here; the ratios only show how hard each part is driven, and the melting width is the limit that applies.
print("\n".join(report("brunt_tmin", pair, "TM", "DPT", "DNT")))

# DRAWN PATH FOR THE TOP CELL
write_metal(out, "brunt_tmin", {  # noqa: F821
    "rtm_dp": path_ohms(pair.pad_path("dp")), "rtm_dn": path_ohms(pair.pad_path("dn")),
    "rtmrail_dp": path_ohms(pair.rail_path("dp")), "rtmrail_dn": path_ohms(pair.rail_path("dn"))})
