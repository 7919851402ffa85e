#!/usr/bin/env python3
# ==================================================================================================
# wire_res.py  Wire resistance of the drawn core's nets
# ==================================================================================================
import argparse
import math
import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np                 # noqa: E402

import klayout.db as db            # noqa: E402

try:
    import scipy.sparse
    import scipy.sparse.linalg
except ImportError:
    # The klayout Python has no scipy: take it from the project's venv, appended so that this
    # Python's own numpy stays first (both are the same CPython, so the wheels fit).
    ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.path.append(os.path.join(ROOT, "build", "venv", "lib",
                                 "python%d.%d" % sys.version_info[:2], "site-packages"))
    try:
        import scipy.sparse
        import scipy.sparse.linalg
    except ImportError:
        sys.exit("wire_res: no scipy for %s (make venv builds the one it can use)" % sys.executable)

# --------------------------------------------------------------------------------------------------
# Kit values (IHP SG13G2 interconnect technology file, typical: CONDUCTOR RPSQ and VIA RPV)
# --------------------------------------------------------------------------------------------------
# name         layer        ohm/sq    grid um
METALS = [
    ("Metal1",    (8, 0),      0.110,    0.5),
    ("Metal2",    (10, 0),     0.088,    0.5),
    ("Metal3",    (30, 0),     0.088,    0.5),
    ("Metal4",    (50, 0),     0.088,    0.5),
    ("Metal5",    (67, 0),     0.088,    0.5),
    ("TopMetal1", (126, 0),    0.018,    1.0),
    ("TopMetal2", (134, 0),    0.011,    1.0),
]

# name         layer        from         to            ohm a cut   cut um2
VIAS = [
    ("Via1",      (19, 0),     "Metal1",    "Metal2",     9.0,        0.0361),
    ("Via2",      (29, 0),     "Metal2",    "Metal3",     9.0,        0.0361),
    ("Via3",      (49, 0),     "Metal3",    "Metal4",     9.0,        0.0361),
    ("Via4",      (66, 0),     "Metal4",    "Metal5",     9.0,        0.0361),
    ("TopVia1",   (125, 0),    "Metal5",    "TopMetal1",  2.2,        0.1764),
    ("TopVia2",   (133, 0),    "TopMetal1", "TopMetal2",  1.1,        0.81),
]

# A device ends at its contacts, whose own resistance (17 Ohm a cut on Activ, 15 on GatPoly) is
# left out because the device models hold it: rppd's model has its heads, and the PSP cards have
# rsh = 0, their fit taking in the contacts.
CONT = (6, 0)
VMIM = (129, 0)                    # MIM top plate up to TopMetal1
TEXT = (63, 0)                     # a name, not a port
PORT = 25                          # text purpose of a port

DEVICES = {"nmosHV": "mos", "pmosHV": "mos", "rppd": "rppd", "cmim": "cap"}
KINDS = ("mos", "rppd")            # what the wire file carries; a capacitor's wire is only printed
PORTS = ("sump", "sumn", "dump", "outp", "outn", "inp", "inn")
BUSES = ("sump", "sumn", "dump")
BUS_BUDGET = 0.5                   # Ohm, every leg's wire on a bus
REFERENCE_CELL = 100               # nm, the cell centred on a port label
OPEN = 1e-12                       # S from every cell to ground, so an island can't stop a solve


class WireError(Exception):
    """The GDS can't be read, or a net or device can't be named or measured."""


# --------------------------------------------------------------------------------------------------
# Net names
# --------------------------------------------------------------------------------------------------
def feeder(net):
    """Other net of the rppd at the far end of an internal net: the one toward the ladder's input
    (toward the output on the feedback leg). None for a net that gets no wires."""
    match = re.fullmatch(r"n([pn])(\d)", net)
    if match:
        side, bit = match.groups()
        return "x" + side if bit == "7" else "n%s%d" % (side, int(bit) + 1)
    for pattern, far in ((r"x([pn])", "n{0}7"), (r"j([pn])(\d)", "n{0}{1}"), (r"j([pn])t", "n{0}0"),
                         (r"jf([pn])", "out{0}"), (r"l([pn])(\d|t)", "j{0}{1}"), (r"fb([pn])", "jf{0}")):
        match = re.fullmatch(pattern, net)
        if match:
            return far.format(*match.groups())
    return None


# --------------------------------------------------------------------------------------------------
# Layout, connectivity, labels and devices
# --------------------------------------------------------------------------------------------------
def read_layout(path):
    if not os.path.isfile(path):
        raise WireError("%s: no such GDS" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WireError("%s: not a readable layout (%s)" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WireError("%s: %d top cells, one is needed" % (path, len(tops)))
    return layout, tops[0]


class Extraction:
    """The flattened nets of Metal1 to TopMetal2 with their vias, and their names."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.metal = {name: self.l2n.make_layer(layout.layer(*gds), name) for name, gds, _, _ in METALS}
        self.via = {name: self.l2n.make_layer(layout.layer(*gds), name) for name, gds, *_ in VIAS}
        for region in self.metal.values():
            self.l2n.connect(region)
        for name, _, lower, upper, _, _ in VIAS:
            self.l2n.connect(self.via[name])
            self.l2n.connect(self.metal[lower], self.via[name])
            self.l2n.connect(self.via[name], self.metal[upper])
        self.l2n.extract_netlist()
        self.nets = {}                 # cluster id -> net
        self.names = {}                # cluster id -> name
        self.ids = {}                  # name -> set of cluster ids
        self.ports = {}                # name -> (metal, point in dbu)
        self.read_labels()

    def probe(self, metal, point):
        net = self.l2n.probe_net(self.metal[metal], point)
        if net is None:
            return None
        self.nets[net.cluster_id] = net
        return net.cluster_id

    def read_labels(self):
        by_number = {gds[0]: name for name, gds, _, _ in METALS}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == TEXT:
                metals = [name for name, _, _, _ in METALS]
            elif info.layer in by_number:
                metals = [by_number[info.layer]]
            else:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                name = shape.text.string.strip().lower()
                point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                found = {metal: self.probe(metal, point) for metal in metals}
                found = {metal: net for metal, net in found.items() if net is not None}
                if not found and (info.layer, info.datatype) == TEXT:
                    continue                # a note beside the layout, on no net
                if len(set(found.values())) != 1:
                    where = "%.3f, %.3f" % (point.x * self.layout.dbu, point.y * self.layout.dbu)
                    raise WireError("label %s at %s lies on %s" % (
                        name, where, "no metal" if not found else "more than one net"))
                metal, net = found.popitem()
                if self.names.get(net, name) != name:
                    raise WireError("one net is labelled both %s and %s" % (self.names[net], name))
                self.names[net] = name
                self.ids.setdefault(name, set()).add(net)
                if info.datatype == PORT and info.layer in by_number:
                    self.ports[name] = (metal, point)

    def net_of(self, name):
        ids = self.ids.get(name, set())
        if len(ids) != 1:
            found = "not labelled" if not ids else "labelled on %d pieces" % len(ids)
            raise WireError("net %s is %s" % (name, found))
        return next(iter(ids))

    def shapes(self, net, layer_region):
        return self.l2n.shapes_of_net(self.nets[net], layer_region, True)


def flat_shapes(layout, cell, gds, trans):
    index = layout.find_layer(*gds)
    if index is None:
        return []
    iterator = cell.begin_shapes_rec(index)
    return [shape.shape().polygon.transformed(trans * shape.trans()) for shape in iterator.each()
            if shape.shape().is_box() or shape.shape().is_polygon() or shape.shape().is_path()]


def inner_point(polygon):
    trapezoid = polygon.decompose_trapezoids()[0]
    return trapezoid.bbox().center()


def read_devices(extraction):
    """Every device instance: (kind, position, {net: (metal, [polygons])}) in the top cell's frame."""
    layout = extraction.layout
    devices = []
    for item in db.RecursiveInstanceIterator(layout, extraction.top).each():
        cell = item.inst_cell()
        kind = DEVICES.get(re.sub(r"\$\d+$", "", cell.name))
        if kind is None:
            continue
        trans = item.trans() * item.inst_trans()
        if kind == "cap":
            pieces = [("Metal5", polygon, inner_point(polygon))
                      for polygon in flat_shapes(layout, cell, METALS[4][1], trans)]
            pieces += [("TopMetal1", polygon, polygon.bbox().center())
                       for polygon in flat_shapes(layout, cell, VMIM, trans)]
        else:
            pieces = [("Metal1", polygon, polygon.bbox().center())
                      for polygon in flat_shapes(layout, cell, CONT, trans)]
        terminals = {}
        for metal, polygon, point in pieces:
            net = extraction.probe(metal, point)
            if net is not None:
                terminals.setdefault(net, (metal, []))[1].append(polygon)
        if len(terminals) > 2:
            raise WireError("%s at %s touches %d nets" % (cell.name, trans.disp, len(terminals)))
        if len(terminals) == 2:
            devices.append((kind, trans.disp, terminals))
    return devices


# --------------------------------------------------------------------------------------------------
# Finite-difference solve on one net's metal
# --------------------------------------------------------------------------------------------------
# Approximations: each metal is a sheet on its own rectilinear grid (lines at every edge, at most
# the table's grid apart), cells joined centre to centre; a via cut is one lumped conductance
# between the cells under its centre; a port is the 100 nm cell centred on its label; a device
# terminal is the cells under its contacts, tied together. A bus is a star from its port, each
# wire solved with the other terminals open, so a trunk that several legs share is counted in
# each leg's wire with that leg's current alone (the summary prints the largest shared part).
# A 0.2 um grid moves the bus wires by under 1%, and the sub-Ohm joints between two rppd heads
# by up to 20% (they spread into rows of contacts), which is harmless beside a 4 kOhm leg.
class Grid:
    def __init__(self, boxes, lines_x, lines_y, step):
        self.xs = refine(lines_x, step)
        self.ys = refine(lines_y, step)
        self.filled = np.zeros((len(self.ys) - 1, len(self.xs) - 1), bool)
        for x1, y1, x2, y2 in boxes:
            self.filled[self.span(self.ys, y1, y2), self.span(self.xs, x1, x2)] = True
        self.index = np.full(self.filled.shape, -1)
        self.index[self.filled] = np.arange(self.filled.sum())

    @staticmethod
    def span(lines, low, high):
        return slice(np.searchsorted(lines, low), np.searchsorted(lines, high))

    def cells(self, box):
        x1, y1, x2, y2 = box
        found = self.index[self.span(self.ys, y1, y2), self.span(self.xs, x1, x2)].ravel()
        return found[found >= 0]

    def cell_at(self, x, y):
        i = np.searchsorted(self.xs, x, "right") - 1
        j = np.searchsorted(self.ys, y, "right") - 1
        if 0 <= i < len(self.xs) - 1 and 0 <= j < len(self.ys) - 1 and self.filled[j, i]:
            return self.index[j, i]
        return None

    def conductances(self, sheet):
        """(a, b, siemens) of every pair of neighbouring cells."""
        dx, dy = np.diff(self.xs).astype(float), np.diff(self.ys).astype(float)
        pairs = []
        both = self.filled[:, :-1] & self.filled[:, 1:]
        j, i = np.nonzero(both)
        pairs.append((self.index[j, i], self.index[j, i + 1], dy[j] / (sheet * 0.5 * (dx[i] + dx[i + 1]))))
        both = self.filled[:-1, :] & self.filled[1:, :]
        j, i = np.nonzero(both)
        pairs.append((self.index[j, i], self.index[j + 1, i], dx[i] / (sheet * 0.5 * (dy[j] + dy[j + 1]))))
        return [np.concatenate(column) for column in zip(*pairs)]


def refine(lines, step):
    lines = np.unique(np.asarray(lines, dtype=np.int64))
    out = [lines[:1]]
    for low, high in zip(lines[:-1], lines[1:]):
        parts = max(1, math.ceil((high - low) / step))
        out.append(low + (high - low) * np.arange(1, parts + 1) // parts)
    return np.concatenate(out)


def boxes_of(region):
    """Boxes of a Manhattan region; a slanted edge is taken at its trapezoid's bounding box."""
    boxes = []
    for polygon in region.each():
        for trapezoid in polygon.decompose_trapezoids():
            box = trapezoid.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


class NetSolver:
    """The conductance graph of one net and its solves from a reference to each terminal."""

    def __init__(self, extraction, net, terminals, reference_point):
        dbu_step = {name: round(step / extraction.layout.dbu) for name, _, _, step in METALS}
        sheet = {name: ohm for name, _, ohm, _ in METALS}
        shapes = {name: boxes_of(extraction.shapes(net, region)) for name, region in extraction.metal.items()}
        cuts = {name: boxes_of(extraction.shapes(net, region)) for name, region in extraction.via.items()}

        # grid lines: every edge of the layer's metal, its cuts, its terminals and the port cell
        lines = {name: ([], []) for name in shapes}
        def add(metal, box):
            lines[metal][0].extend((box[0], box[2]))
            lines[metal][1].extend((box[1], box[3]))
        for metal, boxes in shapes.items():
            for box in boxes:
                add(metal, box)
        for name, _, lower, upper, _, _ in VIAS:
            for box in cuts[name]:
                add(lower, box)
                add(upper, box)
        for metal, boxes in terminals.values():
            for box in boxes:
                add(metal, box)
        if reference_point:
            metal, point = reference_point
            half = round(REFERENCE_CELL / 2 / (extraction.layout.dbu * 1000))
            add(metal, (point.x - half, point.y - half, point.x + half, point.y + half))

        self.grids, self.offset, size = {}, {}, 0
        for metal, boxes in shapes.items():
            if boxes:
                self.grids[metal] = Grid(boxes, *lines[metal], dbu_step[metal])
                self.offset[metal] = size
                size += int(self.grids[metal].filled.sum())
        if not size:
            raise WireError("net %s has no metal" % extraction.names.get(net, net))
        self.size = size

        a, b, g = [], [], []
        for metal, grid in self.grids.items():
            pa, pb, pg = grid.conductances(sheet[metal])
            a.append(pa + self.offset[metal])
            b.append(pb + self.offset[metal])
            g.append(pg)
        for name, _, lower, upper, ohm, area in VIAS:
            if lower not in self.grids or upper not in self.grids:
                continue
            for box in cuts[name]:
                x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
                ends = [self.grids[m].cell_at(x, y) for m in (lower, upper)]
                if None in ends:
                    continue
                cut_area = (box[2] - box[0]) * (box[3] - box[1]) * extraction.layout.dbu ** 2
                count = max(1, round(cut_area / area))
                a.append(np.array([ends[0] + self.offset[lower]]))
                b.append(np.array([ends[1] + self.offset[upper]]))
                g.append(np.array([count / ohm]))
        self.a, self.b, self.g = np.concatenate(a), np.concatenate(b), np.concatenate(g)

    def nodes(self, metal, boxes):
        if metal not in self.grids:
            return np.array([], int)
        found = [self.grids[metal].cells(box) for box in boxes]
        return np.unique(np.concatenate(found)) + self.offset[metal] if found else np.array([], int)

    def node_at(self, metal, point):
        cell = self.grids[metal].cell_at(point.x, point.y) if metal in self.grids else None
        return None if cell is None else np.array([cell + self.offset[metal]])

    def solve(self, ground, tied):
        """Resistance from the grounded nodes to the tied ones, and the potential of every node
        for 1 A into the tied ones."""
        if np.intersect1d(ground, tied).size:
            return 0.0, np.zeros(self.size)
        label = np.arange(self.size)
        label[tied] = tied[0]
        label[ground] = -1
        kept = np.unique(label[label >= 0])
        number = np.full(self.size, -1)
        number[kept] = np.arange(kept.size)
        node = np.where(label >= 0, number[np.maximum(label, 0)], -1)
        a, b = node[self.a], node[self.b]
        kept_edges = a != b
        a, b, g = a[kept_edges], b[kept_edges], self.g[kept_edges]
        inner = (a >= 0) & (b >= 0)
        diagonal = np.bincount(a[a >= 0], g[a >= 0], kept.size) + \
            np.bincount(b[b >= 0], g[b >= 0], kept.size) + OPEN
        matrix = scipy.sparse.coo_matrix(
            (np.concatenate([-g[inner], -g[inner], diagonal]),
             (np.concatenate([a[inner], b[inner], np.arange(kept.size)]),
              np.concatenate([b[inner], a[inner], np.arange(kept.size)]))),
            shape=(kept.size, kept.size)).tocsc()
        current = np.zeros(kept.size)
        current[number[tied[0]]] = 1.0
        potential = scipy.sparse.linalg.splu(matrix).solve(current)
        everywhere = np.where(node >= 0, potential[np.maximum(node, 0)], 0.0)
        return float(potential[number[tied[0]]]), everywhere


# --------------------------------------------------------------------------------------------------
# Wires of every net that gets them
# --------------------------------------------------------------------------------------------------
def terminal_groups(extraction, devices, name, net):
    """{(other_net, kind): (metal, boxes)}: the terminals on net of every device of a kind joining
    it to other_net, taken together."""
    dbu = extraction.layout.dbu
    groups = {}
    for kind, position, terminals in devices:
        if net not in terminals:
            continue
        other = next(n for n in terminals if n != net)
        if other not in extraction.names:
            raise WireError("%s at %.3f, %.3f joins %s to a net with no label (a TEXT 63/0 text names it)" % (
                kind, position.x * dbu, position.y * dbu, name))
        metal, polygons = terminals[net]
        group = groups.setdefault((extraction.names[other], kind), (metal, []))
        if group[0] != metal:
            raise WireError("the %s of %s to %s end on two metals" % (kind, name, extraction.names[other]))
        group[1].extend((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in polygons))
    if not groups:
        raise WireError("net %s reaches no device" % name)
    return groups


def star_from(solver, ground, tied):
    """Each terminal's resistance from the grounded far end, the others open, and the largest
    potential that one terminal's current raises at another."""
    ohms, shared = {}, 0.0
    for key, nodes in tied.items():
        ohm, potential = solver.solve(ground, nodes)
        if not ohm < 1e6:
            raise WireError("the %s to %s are not joined to the far end" % (key[1], key[0]))
        ohms[key] = ohm
        for other, elsewhere in tied.items():
            if other != key:
                shared = max(shared, float(np.mean(potential[elsewhere])))
    return ohms, shared


def tree_star(solver, tied):
    """The star whose arms add up to the resistance between every two terminals (exact for a tree
    of wires; fitted by least squares, arms at zero or more, otherwise)."""
    keys = sorted(tied)
    pairs = [(i, j) for i in range(len(keys)) for j in range(i + 1, len(keys))]
    arms = np.zeros((len(pairs), len(keys)))
    between = np.zeros(len(pairs))
    for row, (i, j) in enumerate(pairs):
        arms[row, [i, j]] = 1.0
        between[row], _ = solver.solve(tied[keys[i]], tied[keys[j]])
        if not between[row] < 1e6:
            raise WireError("the %s to %s and to %s are not joined" % (keys[i][1], keys[i][0], keys[j][0]))
    fit = np.linalg.lstsq(arms, between, rcond=None)[0]
    return {key: max(0.0, float(ohm)) for key, ohm in zip(keys, fit)}


def wires(extraction, devices):
    """[(net, other_net, kind, ohm)], and per bus the largest shared resistance of two terminals.

    A port's wires run from its label. An internal net whose resistors all carry current (a
    ladder node) gets the star of its own wires. Any other internal net runs from its far-end
    rppd, which is exact where the other end is a set of switches of which one conducts."""
    wanted = sorted(name for name in extraction.ids if name in PORTS or feeder(name))
    if not wanted:
        raise WireError("no net of the core is labelled")
    results, shared = [], {}
    for name in wanted:
        net = extraction.net_of(name)
        groups = terminal_groups(extraction, devices, name, net)
        port = None
        if name in PORTS:
            if name not in extraction.ports:
                raise WireError("net %s has no port label on metal" % name)
            port = extraction.ports[name]
        solver = NetSolver(extraction, net, groups, port)
        tied = {key: solver.nodes(*groups[key]) for key in groups}
        for key, nodes in tied.items():
            if not nodes.size:
                raise WireError("the %s of %s to %s lie off its metal" % (key[1], name, key[0]))

        if port:
            ground = solver.node_at(*port)
            if ground is None:
                raise WireError("the port label of %s lies off its metal" % name)
            ohms, shared[name] = star_from(solver, ground, tied)
        elif len(groups) >= 3 and all(kind == "rppd" for _, kind in groups):
            ohms = tree_star(solver, tied)
        else:
            far = (feeder(name), "rppd")
            if far not in groups:
                raise WireError("net %s has no rppd to %s, its far end" % (name, far[0]))
            ground = tied.pop(far)
            ohms, _ = star_from(solver, ground, tied)
        results += [(name, other, kind, ohm) for (other, kind), ohm in sorted(ohms.items())]
    return results, shared


# --------------------------------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------------------------------
def write_wires(path, gds, cell, results):
    lines = [
        "# %s  wire resistance of the drawn core's nets" % os.path.basename(path),
        "# Generated by scripts/wire_res.py from %s (cell %s); make wires remakes it." % (gds, cell),
        "# Typical sheet and via resistances of the kit. Each line's wire joins net to the terminals",
        "# on net of every device of that kind that joins net and other_net.",
        "# %-8s %-11s %-6s %s" % ("net", "other_net", "kind", "ohm"),
    ]
    for net, other, kind, ohm in results:
        if kind in KINDS:
            lines.append("%-10s %-11s %-6s %.4f" % (net, other, kind, ohm))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def summary(results, shared):
    print("== largest wire of each net")
    print("%-8s %-6s %-9s %-10s %s" % ("net", "wires", "ohm", "to", "kind"))
    for name in sorted({net for net, *_ in results}):
        mine = [r for r in results if r[0] == name]
        _, other, kind, ohm = max(mine, key=lambda r: r[3])
        print("%-8s %-6d %-9.4f %-10s %s" % (name, len(mine), ohm, other, kind))

    print("== capacitor plates (printed only)")
    print("%-8s %-10s %s" % ("net", "to", "ohm"))
    for net, other, kind, ohm in results:
        if kind not in KINDS:
            print("%-8s %-10s %.4f" % (net, other, ohm))

    print("== buses: each leg's wire against the %.1f Ohm budget" % BUS_BUDGET)
    print("%-8s %-6s %-9s %-9s %-9s %-9s %s" % (
        "bus", "legs", "largest", "smallest", "spread", "shared", "budget"))
    for name in BUSES:
        legs = [ohm for net, other, kind, ohm in results
                if net == name and kind == "mos" and re.fullmatch(r"l[pn](\d|t)", other)]
        if legs:
            verdict = "met" if max(legs) <= BUS_BUDGET else "exceeded"
            print("%-8s %-6d %-9.4f %-9.4f %-9.4f %-9.4f %s" % (
                name, len(legs), max(legs), min(legs), max(legs) - min(legs), shared[name], verdict))


def main():
    parser = argparse.ArgumentParser(description="wire resistance of the drawn core's nets")
    parser.add_argument("gds")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        layout, top = read_layout(args.gds)
        extraction = Extraction(layout, top)
        results, shared = wires(extraction, read_devices(extraction))
    except WireError as error:
        print("wire_res: %s" % error, file=sys.stderr)
        return 2
    write_wires(args.out, args.gds, top.name, results)
    print("wire_res: %d wires -> %s" % (sum(r[2] in KINDS for r in results), args.out))
    summary(results, shared)
    return 0


if __name__ == "__main__":
    sys.exit(main())
