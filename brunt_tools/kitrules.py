import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# Three rules of the SG13G2 Layout Rules that our cells broke while signoff's DRC passed them, and so did the kit's
# KLayout deck run alone on its topmetal2, topvia2 and latchup tables. The deck's TV2.d measures only the
# edges that TopMetal2 faces, so a via outside TopMetal2 passes, and its LU.b marks only an N+Activ shape that lies
# wholly beyond the reach, so the far end of a long one passes. We check the three as the rules read, on every
# drawn cell and the assembly, and name each item CONFIG:drc:CELL/RULE, where CONFIG is the configuration in
# signoff/ whose library holds the cell.
DBU = 0.001

# TM2.bR: a TopMetal2 line wider than 5.0 um keeps 5.0 um from another line over a parallel run of more than 50 um
# (Layout Rules 5.25). The rule does not apply inside an inductor's IND region; our cells draw none, and a cell
# that does is refused rather than judged.
TM2_BR_WIDTH, TM2_BR_SPACE, TM2_BR_RUN = 5.0, 5.0, 50.0
# TV2.d: TopMetal2 encloses every TopVia2 by 0.5 um on all sides (Layout Rules 5.24), so the whole via lies in it.
TV2_D_ENCLOSURE = 0.5
# LU.b: every part of N+Activ in the p-well lies within 20 um of a pSD tie in the p-well (Layout Rules 7.2).
LU_B_REACH = 20.0
# The reach is drawn as a polygon inside its circle, so a point that the check passes lies within the reach.
CIRCLE_SIDES = 128

RULES = {
    "TM2.bR": f"Min. space beside a TopMetal2 line wider than {TM2_BR_WIDTH} um, over a run of more than "
              f"{TM2_BR_RUN} um, is {TM2_BR_SPACE} um",
    "TV2.d": f"TopMetal2 encloses the whole TopVia2 by {TV2_D_ENCLOSURE} um",
    "LU.b": f"Max. space from each part of N+Activ in the p-well to a substrate tie is {LU_B_REACH} um",
}

# GDS layer, datatype (SG13G2 layer table)
LAYERS = {"Activ": (1, 0), "nSD block": (7, 21), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0),
          "PWell block": (46, 21), "TopVia2": (133, 0), "TopMetal2": (134, 0)}


class RuleError(Exception):
    pass


def um(value):
    return int(round(value / DBU))


def shapes(layout, cell, name, merged=True):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    return region.merged() if merged else region


def centre(box):
    return (box.center().x * DBU, box.center().y * DBU)


# RULES
def tv2_d(layout, cell):
    """TopVia2 cuts that TopMetal2 does not enclose by TV2_D_ENCLOSURE on every side, as boxes."""
    vias = shapes(layout, cell, "TopVia2", merged=False)
    metal = shapes(layout, cell, "TopMetal2")
    grown = um(TV2_D_ENCLOSURE)
    return sorted(via.bbox() for via in vias.each()
                  if not (db.Region(via.bbox().enlarged(grown, grown)) - metal).is_empty())


def tm2_br(layout, cell):
    """Places where a TopMetal2 line wider than TM2_BR_WIDTH runs closer than TM2_BR_SPACE to another line for
    more than TM2_BR_RUN, as the boxes of the facing edge pairs, each pair once."""
    metal = shapes(layout, cell, "TopMetal2")
    half = um(TM2_BR_WIDTH / 2)
    wide = metal.sized(-half).sized(half) & metal
    space, run = um(TM2_BR_SPACE), um(TM2_BR_RUN) + 1
    found = set()
    for polygon in metal.each():
        own = db.Region(polygon)
        own_wide = wide & own
        if own_wide.is_empty():
            continue
        # another line beside this one's wide part
        pairs = list(own_wide.separation_check(metal - own, space, False, db.Metrics.Projection, None, run, None)
                     .each())
        # a notch of this line, where one side is its wide part
        for pair in own.notch_check(space, False, db.Metrics.Projection, None, run, None).each():
            if any(not own_wide.interacting(db.Region(edge.bbox().enlarged(1, 1))).is_empty()
                   for edge in (pair.first, pair.second)):
                pairs.append(pair)
        for pair in pairs:
            found.add(pair.bbox())
    return sorted(found)


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def lu_b(layout, cell):
    """Parts of N+Activ in the p-well farther than LU_B_REACH from every pSD tie in the p-well, as boxes."""
    active = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, "NWell") - shapes(layout, cell, "PWell block")
    n_active = (active - psd - shapes(layout, cell, "nSD block")) & pwell
    ties = active & psd & pwell
    reach = ties.minkowski_sum(circle(um(LU_B_REACH))).merged() if not ties.is_empty() else db.Region()
    return sorted(part.bbox() for part in (n_active - reach).each())


CHECKS = {"TM2.bR": tm2_br, "TV2.d": tv2_d, "LU.b": lu_b}


# CELLS
def cells_of(folder):
    """(configuration, cell, GDS path) of every drawn cell that a configuration in the folder lists."""
    found = []
    for path in sorted(Path(folder).glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        library = data.get("library", {})
        layout = library.get("layout", "")
        if not layout:
            continue
        for cell in library.get("cells", []):
            found.append((path.stem, cell, layout.replace("{cell}", cell)))
    return found


def check(config, cell, gds):
    """Report lines for one cell, each rule that it breaks with its count and places."""
    if not Path(gds).is_file():
        raise RuleError(f"{config}: no layout {gds}; run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"{config}: {gds} holds no cell {cell}")
    if layout.dbu != DBU:
        raise RuleError(f"{config}: {gds} has a database unit of {layout.dbu} um, not {DBU}")
    if not shapes(layout, top, "IND").is_empty():
        raise RuleError(f"{config}: {cell} draws an inductor, whose IND region TM2.bR leaves out and this "
                        "check does not")
    lines = []
    for rule, find in CHECKS.items():
        boxes = find(layout, top)
        if boxes:
            places = ", ".join(f"({x:.2f}, {y:.2f})" for x, y in map(centre, boxes[:3]))
            more = f" and {len(boxes) - 3} more" if len(boxes) > 3 else ""
            lines.append(f"{config}:drc:{cell}/{rule}: {len(boxes)} of '{RULES[rule]}' at {places}{more}")
    return lines


def main(argv):
    """Check every drawn cell of the configurations; exit 1 on any broken rule, 2 when a cell cannot be read."""
    folder = argv[0] if argv else "signoff"
    cells = cells_of(folder)
    if not cells:
        print(f"kitrules: no configuration in {folder} lists a drawn cell", file=sys.stderr)
        return 2
    broken = 0
    for config, cell, gds in cells:
        try:
            lines = check(config, cell, gds)
        except RuleError as error:
            print(f"kitrules: {error}", file=sys.stderr)
            return 2
        for line in lines:
            print(line)
        if not lines:
            print(f"kitrules: {config} {cell}: {', '.join(CHECKS)} hold")
        broken += len(lines)
    print(f"kitrules: {len(cells)} cells, {broken} rules broken")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
