"""DC ground difference between the array and the replica of hbt_core, solved by finite differences
on the drawn Metal5, TopMetal1 and TopMetal2 of the vee net."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from .kit_rules import LayoutError, read
from .command_line import operand

# SG13G2 Layout Rules, section 2
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)
TOP_METAL2_TEXT = (134, 25)
VIA4 = (66, 0)
LAYERS = ("Metal5", "TopMetal1", "TopMetal2")
SIDES = ("left", "right", "bottom", "top")

GROUND_LABEL = "vee"
BALLAST_CELL = "rsil_ballast"
ARRAY_CELL = "array_cell"
ARRAY_CELLS = 16
REPLICA_INSTANCES = 8
CELL_CURRENT = 1.25e-3
REPLICA_CURRENT = CELL_CURRENT / 8

# SG13G2 Process Specification, section 2.13, ohm per square
TYPICAL_SHEETS = (0.088, 0.018, 0.011)
GREATEST_SHEETS = (0.103, 0.021, 0.0145)
METAL_TC = 3500e-6
TYPICAL_TEMP = 27.0


class GroundError(Exception):
    pass


@dataclass
class Grid:
    """Cell-centred grid over layers stacked from the bottom. Masks are (layer, row, column) arrays,
    rows running in y from the origin."""
    masks: np.ndarray
    links: np.ndarray
    grounded: np.ndarray
    pitch: float = 1.0
    origin: tuple = (0.0, 0.0)

    def check(self):
        layers = self.masks.shape[0]
        if self.links.shape != (layers - 1,) + self.masks.shape[1:] or self.grounded.shape != self.masks.shape:
            raise GroundError("grid arrays do not match")


def solve(grid, sheets, sources):
    """Node voltages (layer, row, column) for each source array of currents into the cells, in A.

    Neighbouring cells of a layer meet through one square of its sheet, a via joins the cells of
    two layers ideally, and a grounded cell reaches 0 V through half a square for each of its
    cell edges on the boundary.
    """
    grid.check()
    masks = grid.masks.astype(bool)
    if len(sheets) != masks.shape[0]:
        raise GroundError(f"{len(sheets)} sheet resistances for {masks.shape[0]} layers")
    count = int(masks.sum())
    if count == 0:
        raise GroundError("no metal on the grid")
    index = np.full(masks.shape, -1, dtype=np.int64)
    index[masks] = np.arange(count)

    # ideal vias merge nodes
    first, second = [], []
    for layer in range(masks.shape[0] - 1):
        joined = grid.links[layer] & masks[layer] & masks[layer + 1]
        first.append(index[layer][joined])
        second.append(index[layer + 1][joined])
    first = np.concatenate(first) if first else np.zeros(0, dtype=np.int64)
    second = np.concatenate(second) if second else np.zeros(0, dtype=np.int64)
    graph = coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count))
    _, node = connected_components(graph, directed=False)

    # sheet conductances between neighbours
    rows, cols, values, ground_nodes = [], [], [], []
    for layer, sheet in enumerate(sheets):
        for axis in (0, 1):
            low = [slice(None), slice(None)]
            high = [slice(None), slice(None)]
            low[axis], high[axis] = slice(None, -1), slice(1, None)
            pairs = masks[layer][tuple(low)] & masks[layer][tuple(high)]
            a = node[index[layer][tuple(low)][pairs]]
            b = node[index[layer][tuple(high)][pairs]]
            keep = a != b
            a, b = a[keep], b[keep]
            conductance = np.full(len(a), 1.0 / sheet)
            rows += [a, b, a, b]
            cols += [a, b, b, a]
            values += [conductance, conductance, -conductance, -conductance]
        edges = grid.grounded[layer][masks[layer]]
        grounded = edges > 0
        ground_nodes.append(node[index[layer][masks[layer]][grounded]])
        rows.append(ground_nodes[-1])
        cols.append(ground_nodes[-1])
        values.append(2.0 * edges[grounded] / sheet)
    nodes = node.max() + 1
    matrix = coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(cols))),
                        shape=(nodes, nodes)).tocsr()

    # nodes with no path to ground would leave the matrix singular
    ground_nodes = np.unique(np.concatenate(ground_nodes))
    if len(ground_nodes) == 0:
        raise GroundError("no grounded cell")
    structure = matrix.copy()
    structure.data[:] = 1
    _, component = connected_components(structure, directed=False)
    live = np.isin(component, np.unique(component[ground_nodes]))

    rhs = np.zeros((nodes, len(sources)))
    for column, source in enumerate(sources):
        source = np.asarray(source, dtype=float)
        if source.shape != masks.shape:
            raise GroundError("source array does not match the grid")
        if np.any(source[~masks] != 0):
            raise GroundError("current injected where there is no metal")
        np.add.at(rhs[:, column], node[index[masks]], source[masks])
    if np.any(rhs[~live] != 0):
        raise GroundError("current injected into metal with no path to a grounded edge")

    voltages = np.zeros((nodes, len(sources)))
    live_index = np.flatnonzero(live)
    factor = splu(matrix[live_index][:, live_index].tocsc())
    voltages[live_index] = factor.solve(rhs[live_index])

    result = np.full((len(sources),) + masks.shape, np.nan)
    for column in range(len(sources)):
        result[column][masks] = voltages[node[index[masks]], column]
    return result


def region(layout, top, layer):
    found = layout.find_layer(*layer)
    merged = db.Region() if found is None else db.Region(top.begin_shapes_rec(found))
    merged.merge()
    return merged


def ground_net(layout, top):
    """Metal5, TopMetal1 and TopMetal2 of the net that carries the ground label, traced through the
    top vias from the labelled TopMetal2."""
    labels = layout.find_layer(*TOP_METAL2_TEXT)
    points = []
    if labels is not None:
        texts = top.begin_shapes_rec(labels)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text_string == GROUND_LABEL:
                points.append(shape.text.transformed(texts.trans()).trans.disp)
            texts.next()
    if not points:
        raise GroundError(f"no {GROUND_LABEL} label on TopMetal2")
    markers = db.Region([db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)) for point in points])

    metals = [region(layout, top, layer) for layer in (METAL5, TOP_METAL1, TOP_METAL2)]
    vias = [region(layout, top, TOP_VIA1), region(layout, top, TOP_VIA2)]
    net = [db.Region(), db.Region(), metals[2].interacting(markers)]
    if net[2].is_empty():
        raise GroundError(f"no TopMetal2 under the {GROUND_LABEL} labels")
    while True:
        sizes = [piece.count() for piece in net]
        for level in (1, 0):
            joined = vias[level].interacting(net[level + 1])
            net[level] = metals[level].interacting(joined) + net[level]
            net[level].merge()
        for level in (0, 1):
            joined = vias[level].interacting(net[level])
            net[level + 1] = metals[level + 1].interacting(joined) + net[level + 1]
            net[level + 1].merge()
        if [piece.count() for piece in net] == sizes:
            return net, vias


def ballasts(layout, top):
    """Bounding boxes of the ballast resistors, split into those inside array cells and those
    placed in the top cell."""
    found = {"array": [], "replica": []}

    def walk(cell, trans, group):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for element in instance.cell_inst.each_cplx_trans():
                placed = trans * element
                if child.name == BALLAST_CELL:
                    found[group].append(child.bbox().transformed(placed))
                else:
                    walk(child, placed, "array" if child.name == ARRAY_CELL else group)

    walk(top, db.ICplxTrans(), "replica")
    return found


def landings(layout, top, plane):
    """Via4 groups that bring each ballast's current into the ground plane, as boxes in dbu."""
    cuts = region(layout, top, VIA4) & plane
    reach = int(round(1.0 / layout.dbu))
    groups = cuts.sized(reach)
    groups.merge()
    found = {}
    for group, boxes in ballasts(layout, top).items():
        found[group] = []
        for box in boxes:
            near = groups.interacting(db.Region(box.enlarged(reach, reach)))
            if near.count() > 1:
                raise GroundError(f"{group} ballast at {box} has {near.count()} via4 groups into the plane")
            if near.count() == 1:
                found[group].append((cuts & near).bbox())
    return found


@dataclass
class Core:
    grid: Grid
    array: list
    replica: list


def raster(shapes, origin, pitch, shape, dbu):
    step = int(round(pitch / dbu))
    area = shapes.rasterize(origin, db.Vector(step, step), shape[1], shape[0])
    return np.array(area, dtype=float) / step ** 2


def load(path):
    try:
        return read(path)
    except LayoutError as error:
        raise GroundError(str(error)) from error


def ground_grid(layout, top, pitch=1.0, sides=SIDES):
    """The ground net's metals on a grid of the given pitch (um) over the net's TopMetal2, with the
    TopMetal2 cells on the named sides of that outline held at 0 V. Returns the grid and the net."""
    unknown = set(sides) - set(SIDES)
    if unknown or not sides:
        raise GroundError(f"grounded sides must be some of {', '.join(SIDES)}, not {sorted(unknown) or 'none'}")
    net, vias = ground_net(layout, top)
    outline = net[2].bbox()
    step = int(round(pitch / layout.dbu))
    if step <= 0 or abs(step * layout.dbu - pitch) > 1e-9:
        raise GroundError(f"pitch {pitch} um is not a whole number of database units")
    columns = -(-outline.width() // step)
    rows = -(-outline.height() // step)
    origin = outline.p1
    shape = (rows, columns)

    # a cell is metal when metal covers at least half of it; any via area joins the two layers
    masks = np.array([raster(metal, origin, pitch, shape, layout.dbu) >= 0.5 for metal in net])
    links = np.array([raster(via, origin, pitch, shape, layout.dbu) > 0 for via in vias])

    grounded = np.zeros(masks.shape)
    for side in sides:
        edge = {"left": (slice(None), 0), "right": (slice(None), -1),
                "bottom": (0, slice(None)), "top": (-1, slice(None))}[side]
        grounded[2][edge] += masks[2][edge]
    if not grounded.any():
        raise GroundError(f"no TopMetal2 of the ground net on the {', '.join(sides)} side of its outline")
    grid = Grid(masks, links, grounded, pitch, (origin.x * layout.dbu, origin.y * layout.dbu))
    return grid, net


def read_core(path, pitch=1.0):
    """The drawn ground metals of a GDS file on a grid of the given pitch (um), held at 0 V along the
    outer edges of the pins, with the Metal5 cells that carry each ballast's current."""
    layout, top = load(path)
    grid, net = ground_grid(layout, top, pitch)
    found = landings(layout, top, net[0])
    if len(found["array"]) != ARRAY_CELLS or len(found["replica"]) != REPLICA_INSTANCES:
        raise GroundError(f"found {len(found['array'])} array and {len(found['replica'])} replica ballast "
                          f"landings on the ground plane, expected {ARRAY_CELLS} and {REPLICA_INSTANCES}")
    array = [landing_weights(grid, box, layout.dbu) for box in found["array"]]
    replica = [landing_weights(grid, box, layout.dbu) for box in found["replica"]]
    return Core(grid, array, replica)


def landing_weights(grid, box, dbu, layer=0):
    """Share of a landing's current in each cell of a layer (Metal5 unless given), by the area of the
    landing over it."""
    x0, y0 = grid.origin
    left, right = (box.left * dbu - x0) / grid.pitch, (box.right * dbu - x0) / grid.pitch
    bottom, top = (box.bottom * dbu - y0) / grid.pitch, (box.top * dbu - y0) / grid.pitch
    columns = np.arange(grid.masks.shape[2])
    rows = np.arange(grid.masks.shape[1])
    along_x = np.clip(np.minimum(columns + 1, right) - np.maximum(columns, left), 0, None)
    along_y = np.clip(np.minimum(rows + 1, top) - np.maximum(rows, bottom), 0, None)
    weights = np.outer(along_y, along_x) * grid.masks[layer]
    if weights.sum() <= 0:
        raise GroundError(f"landing {box} lies on no {LAYERS[layer]} cell of the grid")
    return weights / weights.sum()


def landing_voltage(voltages, weights, layer=0):
    """Mean voltage over a landing, weighted as its current."""
    used = weights > 0
    return float(np.sum(voltages[layer][used] * weights[used]))


def sheets_at(sheets, temperature):
    return tuple(sheet * (1 + METAL_TC * (temperature - TYPICAL_TEMP)) for sheet in sheets)


@dataclass
class Case:
    name: str
    array: np.ndarray
    replica: np.ndarray
    replica_own: float
    array_left: float

    @property
    def difference(self):
        return self.replica.mean() - self.array.mean()


def ground_difference(core, sheets, name=""):
    """Grounds at each landing with both groups carrying their currents, and the two parts of the
    difference: the replica's own current, and the array's current at the replica against the
    array's mean."""
    plane = np.zeros_like(core.grid.masks, dtype=float)
    array_source, replica_source = plane.copy(), plane.copy()
    for weights in core.array:
        array_source[0] += CELL_CURRENT * weights
    for weights in core.replica:
        replica_source[0] += REPLICA_CURRENT * weights
    by_array, by_replica = solve(core.grid, sheets, [array_source, replica_source])

    def at(voltages, group):
        return np.array([landing_voltage(voltages, weights) for weights in group])

    array = at(by_array, core.array) + at(by_replica, core.array)
    replica = at(by_array, core.replica) + at(by_replica, core.replica)
    replica_own = at(by_replica, core.replica).mean() - at(by_replica, core.array).mean()
    array_left = at(by_array, core.array).mean() - at(by_array, core.replica).mean()
    return Case(name, array, replica, replica_own, array_left)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=operand)
    parser.add_argument("--pitch", type=float, default=1.0, help="grid pitch, um")
    args = parser.parse_args(argv)
    try:
        core = read_core(args.gds, args.pitch)
        cases = [ground_difference(core, TYPICAL_SHEETS, "typical sheet resistance, 27 C"),
                 ground_difference(core, sheets_at(GREATEST_SHEETS, 125.0), "greatest sheet resistance, 125 C")]
    except GroundError as error:
        print(f"ground_drop: {error}", file=sys.stderr)
        return 2

    grid = core.grid
    print(f"grid {args.pitch:g} um, {grid.masks.shape[2]} x {grid.masks.shape[1]} cells from "
          f"x = {grid.origin[0]:g} um, y = {grid.origin[1]:g} um")
    for layer, mask in zip(LAYERS, grid.masks):
        print(f"{layer}: {int(mask.sum())} cells of ground metal")
    print(f"landings: {len(core.array)} array ballasts at {CELL_CURRENT * 1e3:g} mA, "
          f"{len(core.replica)} replica ballasts at {REPLICA_CURRENT * 1e3:g} mA")
    for case in cases:
        print(f"{case.name}: array mean {case.array.mean() * 1e3:.3f} mV (min {case.array.min() * 1e3:.3f}, "
              f"max {case.array.max() * 1e3:.3f}), replica mean {case.replica.mean() * 1e3:.3f} mV "
              f"(min {case.replica.min() * 1e3:.3f}, max {case.replica.max() * 1e3:.3f}), "
              f"difference {case.difference * 1e3:+.3f} mV, of which replica's own current "
              f"{case.replica_own * 1e3:+.3f} mV and array's current {-case.array_left * 1e3:+.3f} mV")
    print(f"ground_difference_mv = {max(abs(case.difference) for case in cases) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
