import json
import math
import os
import re
import sys

# one thread: the machine's cores are shared, and the solves gain little from more
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

# Bottom to top; a cut joins the metals on either side of it.
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]
METALS = STACK[0::2]
CUTS = STACK[1::2]
# Pixels covered less than this are left out, so that slivers make no near-floating nodes.
COVER_MIN = 0.01
# Exit status for a ring that no drawn metal joins to its port; 1 is left to a crash.
UNMET = 3


class RingError(RuntimeError):
    pass


# KIT VALUES
# The kit's typical interconnect stack (ITF, typical, under libs.tech/parasitics of ihp-sg13g2) gives each conductor's
# sheet resistance as RPSQ and each cut's resistance as RPV. ContIntActiv is the contact from Activ to Metal1.
def kit_values(text):
    """Sheet resistance of each metal in ohm/sq and resistance of each cut in ohm, from the kit's ITF text."""
    sheet, cut = {}, {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body))
        key = "RPSQ" if kind == "CONDUCTOR" else "RPV"
        if key in fields:
            (sheet if kind == "CONDUCTOR" else cut)[name] = float(fields[key])
    if "ContIntActiv" in cut:
        cut["Cont"] = cut.pop("ContIntActiv")
    missing = [name for name in METALS if name not in sheet] + [name for name in CUTS + ["Cont"] if name not in cut]
    if missing:
        raise RingError(f"the kit's ITF gives no value for {', '.join(missing)}")
    for name, value in list(sheet.items()) + list(cut.items()):
        if not value > 0:
            raise RingError(f"the kit's ITF gives {name} a resistance of {value}")
    return {name: sheet[name] for name in METALS}, {name: cut[name] for name in CUTS + ["Cont"]}


# INPUT
def _boxes(value, where):
    if not isinstance(value, list):
        raise RingError(f"{where}: boxes must be a list")
    boxes = np.array(value, dtype=float) if value else np.zeros((0, 4))
    if boxes.ndim != 2 or boxes.shape[1] != 4 or not np.all(np.isfinite(boxes)):
        raise RingError(f"{where}: each box must be four finite numbers")
    if np.any(boxes[:, 2] <= boxes[:, 0]) or np.any(boxes[:, 3] <= boxes[:, 1]):
        raise RingError(f"{where}: a box has no area")
    return boxes


def _positive(value, where):
    if not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
        raise RingError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def read(text):
    """The networks of a shapes file, checked: every layer named, every value positive, every ring with points."""
    try:
        data = json.loads(text)
    except ValueError as error:
        raise RingError(f"the shapes file is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise RingError("the shapes file must hold one object")
    for key in ("pixel_um", "sample_um", "sheet_ohm", "cut_ohm", "rails"):
        if key not in data:
            raise RingError(f"the shapes file has no {key}")
    pixel = _positive(data["pixel_um"], "pixel_um")
    sample = _positive(data["sample_um"], "sample_um")
    sheet = {name: _positive(data["sheet_ohm"].get(name), f"sheet_ohm of {name}") for name in METALS}
    cut = {name: _positive(data["cut_ohm"].get(name), f"cut_ohm of {name}") for name in CUTS}
    if not isinstance(data["rails"], list) or not data["rails"]:
        raise RingError("the shapes file has no rail")
    rails = []
    for rail in data["rails"]:
        name = rail.get("name")
        if not isinstance(name, str) or not name:
            raise RingError("a rail has no name")
        shapes = rail.get("shapes")
        if not isinstance(shapes, dict):
            raise RingError(f"{name}: no shapes")
        unknown = [layer for layer in shapes if layer not in STACK]
        if unknown:
            raise RingError(f"{name}: unknown layers {', '.join(unknown)}")
        port_layer = rail.get("port_layer")
        if port_layer not in METALS:
            raise RingError(f"{name}: the port must lie on a metal, not {port_layer!r}")
        port = _boxes(rail.get("port", []), f"{name} port")
        if not len(port):
            raise RingError(f"{name}: the port has no shape")
        rings = []
        for ring in rail.get("rings", []):
            label = ring.get("name")
            if not isinstance(label, str) or not label:
                raise RingError(f"{name}: a ring has no name")
            if ring.get("role") not in ("collector", "tie"):
                raise RingError(f"{label}: role must be collector or tie, not {ring.get('role')!r}")
            points = _boxes(ring.get("points", []), f"{label} points")
            missing = ring.get("missing", "")
            if not isinstance(missing, str):
                raise RingError(f"{label}: missing must be a reason")
            if not len(points) and not missing:
                raise RingError(f"{label}: no contact on the ring")
            rings.append({"name": label, "role": ring["role"], "points": points, "missing": missing})
        rails.append({"name": name, "port_layer": port_layer, "port": port, "rings": rings,
                      "shapes": {layer: _boxes(boxes, f"{name} {layer}") for layer, boxes in shapes.items()}})
    if not any(rail["rings"] for rail in rails):
        raise RingError("the shapes file has no ring to measure")
    return {"pixel": pixel, "sample": sample, "sheet": sheet, "cut": cut, "rails": rails}


# RASTER
def coverage(boxes, x0, y0, pixel, nx, ny):
    """Covered fraction of each pixel; the boxes of one layer must not overlap."""
    cover = np.zeros((ny, nx))
    xe = x0 + pixel * np.arange(nx + 1)
    ye = y0 + pixel * np.arange(ny + 1)
    for x1, y1, x2, y2 in boxes:
        i0, i1 = int(np.searchsorted(xe, x1, "right")) - 1, int(np.searchsorted(xe, x2, "left"))
        j0, j1 = int(np.searchsorted(ye, y1, "right")) - 1, int(np.searchsorted(ye, y2, "left"))
        ox = np.clip(np.minimum(x2, xe[i0 + 1:i1 + 1]) - np.maximum(x1, xe[i0:i1]), 0, None) / pixel
        oy = np.clip(np.minimum(y2, ye[j0 + 1:j1 + 1]) - np.maximum(y1, ye[j0:j1]), 0, None) / pixel
        cover[j0:j1, i0:i1] += np.outer(oy, ox)
    return np.minimum(cover, 1.0)


def _pixel_of(x, y, x0, y0, pixel):
    return int((y - y0) // pixel), int((x - x0) // pixel)


# NETWORK
class Network:
    """One rail's drawn metal as a resistor grid: a node per covered pixel and metal, the port held at zero.

    Neighbouring pixels of a metal are joined through their halves, each as wide as its covered fraction, so that a
    straight strip gives its sheet resistance times length over width. Each cut joins the pixels above and below
    its centre.
    """

    def __init__(self, rail, pixel, sheet, cut):
        import scipy.sparse as sparse
        from scipy.sparse.csgraph import connected_components

        self.rail, self.pixel = rail, pixel
        everything = np.vstack([boxes for boxes in rail["shapes"].values() if len(boxes)] + [rail["port"]])
        self.x0 = math.floor(everything[:, 0].min() / pixel) * pixel - pixel
        self.y0 = math.floor(everything[:, 1].min() / pixel) * pixel - pixel
        self.nx = int(math.ceil((everything[:, 2].max() - self.x0) / pixel)) + 1
        self.ny = int(math.ceil((everything[:, 3].max() - self.y0) / pixel)) + 1
        shape = (self.ny, self.nx)

        # NODES
        self.ids, covers, count = {}, {}, 0
        for metal in METALS:
            boxes = rail["shapes"].get(metal, np.zeros((0, 4)))
            cover = coverage(boxes, self.x0, self.y0, pixel, self.nx, self.ny)
            ids = np.full(shape, -1, dtype=np.int64)
            used = cover >= COVER_MIN
            ids[used] = count + np.arange(int(used.sum()))
            count += int(used.sum())
            self.ids[metal], covers[metal] = ids, cover
        if count == 0:
            raise RingError(f"{rail['name']}: no metal")
        rows, cols, vals = [], [], []

        def join(a, b, g):
            keep = (a >= 0) & (b >= 0) & (g > 0)
            rows.append(a[keep])
            cols.append(b[keep])
            vals.append(g[keep])

        # SHEETS
        for metal in METALS:
            ids, cover = self.ids[metal], covers[metal]
            for a, b, ca, cb in ((ids[:, :-1], ids[:, 1:], cover[:, :-1], cover[:, 1:]),
                                 (ids[:-1, :], ids[1:, :], cover[:-1, :], cover[1:, :])):
                with np.errstate(divide="ignore", invalid="ignore"):
                    g = np.where((ca > 0) & (cb > 0), 2 * ca * cb / (ca + cb), 0.0) / sheet[metal]
                join(a, b, g)

        # CUTS
        self.lost_cuts = 0
        for k, name in enumerate(CUTS):
            boxes = rail["shapes"].get(name, np.zeros((0, 4)))
            if not len(boxes):
                continue
            counts = np.zeros(shape)
            cx, cy = (boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2
            i = np.clip(((cx - self.x0) // pixel).astype(int), 0, self.nx - 1)
            j = np.clip(((cy - self.y0) // pixel).astype(int), 0, self.ny - 1)
            np.add.at(counts, (j, i), 1)
            below, above = self.ids[METALS[k]], self.ids[METALS[k + 1]]
            self.lost_cuts += int(counts[(below < 0) | (above < 0)].sum())
            join(below, above, counts / cut[name])

        rows, cols, vals = np.concatenate(rows), np.concatenate(cols), np.concatenate(vals)
        graph = sparse.coo_matrix((vals, (rows, cols)), shape=(count, count)).tocsr()
        graph = graph + graph.T
        laplacian = sparse.diags(np.asarray(graph.sum(axis=1)).ravel()) - graph

        # PORT AND REACH
        port_cover = coverage(rail["port"], self.x0, self.y0, pixel, self.nx, self.ny)
        port_ids = self.ids[rail["port_layer"]][port_cover >= COVER_MIN]
        port = port_ids[port_ids >= 0]
        if not len(port):
            raise RingError(f"{rail['name']}: the port lies on no drawn {rail['port_layer']}")
        _, labels = connected_components(graph, directed=False)
        reached = np.isin(labels, np.unique(labels[port]))
        free = reached.copy()
        free[port] = False
        self.index = np.full(count, -1, dtype=np.int64)
        self.index[free] = np.arange(int(free.sum()))
        self.reached = reached
        self.nodes = count
        matrix = laplacian[free][:, free].tocsc()
        self.solver = sparse.linalg.splu(matrix) if matrix.shape[0] else None

    def node(self, x, y):
        """The Metal1 node at a point, or -1 where no drawn Metal1 reaches the port from there."""
        j, i = _pixel_of(x, y, self.x0, self.y0, self.pixel)
        if not (0 <= j < self.ny and 0 <= i < self.nx):
            return -1
        node = self.ids["Metal1"][j, i]
        if node < 0 or not self.reached[node]:
            return -1
        return node

    def resistance(self, nodes, batch=64):
        """Resistance from each node to the port: the node's own entry of the inverse of the reduced network."""
        result = np.zeros(len(nodes))
        index = self.index[np.asarray(nodes, dtype=np.int64)]
        todo = np.nonzero(index >= 0)[0]
        for start in range(0, len(todo), batch):
            part = todo[start:start + batch]
            rhs = np.zeros((self.solver.shape[0], len(part)))
            rhs[index[part], np.arange(len(part))] = 1.0
            solved = self.solver.solve(rhs)
            result[part] = solved[index[part], np.arange(len(part))]
        return result


# WORST POINT
def _one_each(centres, size, among):
    """Indices into centres, one point of among in each square of the given size."""
    cells = np.floor(centres[among] / size).astype(np.int64)
    _, first = np.unique(cells, axis=0, return_index=True)
    return among[np.sort(first)]


def worst(network, ring, sample, finer=4, keep=3):
    """Worst resistance from a point of a ring to the port: (ohm, x, y, points, unreached).

    A point is the Metal1 pixel over one of the ring's contacts. Points are taken one in each square of the sample
    size; round the few worst, one in each square of a finer size within a sample size.
    """
    centres = np.column_stack(((ring["points"][:, 0] + ring["points"][:, 2]) / 2,
                               (ring["points"][:, 1] + ring["points"][:, 3]) / 2))
    nodes = np.array([network.node(x, y) for x, y in centres])
    unreached = int((nodes < 0).sum())
    if unreached:
        return math.inf, None, None, len(nodes), unreached
    everyone = np.arange(len(nodes))
    picked = _one_each(centres, sample, everyone)
    values = network.resistance(nodes[picked])
    near = []
    for top in picked[np.argsort(values)[-keep:]]:
        near.append(np.nonzero(np.all(np.abs(centres - centres[top]) <= sample, axis=1))[0])
    extra = np.setdiff1d(_one_each(centres, sample / finer, np.unique(np.concatenate(near))), picked)
    if len(extra):
        picked = np.concatenate((picked, extra))
        values = np.concatenate((values, network.resistance(nodes[extra])))
    best = int(np.argmax(values))
    x, y = centres[picked[best]]
    return float(values[best]), float(x), float(y), len(nodes), 0


def measure(data):
    """Each ring's worst figure, in the order of the file: dicts of rail, name, role, ohm, x, y, points, unreached."""
    found = []
    for rail in data["rails"]:
        network = None
        for ring in rail["rings"]:
            if ring["missing"]:
                found.append({"rail": rail["name"], "name": ring["name"], "role": ring["role"],
                              "missing": ring["missing"]})
                continue
            network = network or Network(rail, data["pixel"], data["sheet"], data["cut"])
            ohm, x, y, points, unreached = worst(network, ring, data["sample"])
            found.append({"rail": rail["name"], "name": ring["name"], "role": ring["role"], "ohm": ohm, "x": x,
                          "y": y, "points": points, "unreached": unreached, "lost_cuts": network.lost_cuts,
                          "nodes": network.nodes, "missing": ""})
    return found


def figure_name(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_") + "_ohm"


def report(found):
    """Lines to print and the exit status: 0 when every ring is reached, UNMET when one is not."""
    lines, status = [], 0
    for ring in found:
        if ring["missing"]:
            lines.append(f"ring {ring['name']} ({ring['rail']}): {ring['missing']}, unmet")
            status = UNMET
            continue
        where = f"{ring['rail']}, {ring['nodes']} nodes"
        if ring["lost_cuts"]:
            where += f", {ring['lost_cuts']} cuts without metal on a side left out"
        if ring["unreached"]:
            lines.append(f"ring {ring['name']} ({where}): {ring['unreached']} of {ring['points']} contact points "
                         f"have no drawn metal to the {ring['rail']} port, unmet")
            status = UNMET
            continue
        lines.append(f"ring {ring['name']} ({where}): worst {ring['ohm']:.3f} ohm at {ring['x']:.2f}, "
                     f"{ring['y']:.2f} um, {ring['points']} contact points")
        lines.append(f"{figure_name(ring['name'])} = {ring['ohm']:.4f}")
    for role in ("collector", "tie"):
        rings = [ring for ring in found if ring["role"] == role]
        if rings and all(not ring["missing"] and not ring["unreached"] for ring in rings):
            lines.append(f"{role}_ohm = {max(ring['ohm'] for ring in rings):.4f}")
    return lines, status


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m brunt_tools.rings SHAPES.json")
        return 2
    try:
        with open(argv[0]) as handle:
            data = read(handle.read())
        lines, status = report(measure(data))
    except (OSError, RingError) as error:
        print(f"rings: {error}")
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
