import math
from dataclasses import dataclass

import klayout.db as db

from yardsizer.errors import InputError, shown
from yardsizer.layout.geometry import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, PSD, VIA1, read_cell

SUPPLIES = ("VDD", "VSS")

# Y carries no label; it is the gate net of the inverter that drives Z
DRIVEN = {"Y": "Z"}


class SpacingError(InputError):
    pass


@dataclass(frozen=True)
class Spacing:
    first: str
    second: str
    distance_um: float


# PLANE GEOMETRY

def edges(polygon):
    return zip(polygon, polygon[1:] + polygon[:1])


def turn(origin, first, second):
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def within(point, start, end):
    return (min(start[0], end[0]) <= point[0] <= max(start[0], end[0])
            and min(start[1], end[1]) <= point[1] <= max(start[1], end[1]))


def segments_meet(a, b, c, d):
    turns = (turn(c, d, a), turn(c, d, b), turn(a, b, c), turn(a, b, d))
    if turns[0] * turns[1] < 0 and turns[2] * turns[3] < 0:
        return True
    ends = ((a, c, d), (b, c, d), (c, a, b), (d, a, b))
    return any(side == 0 and within(*end) for side, end in zip(turns, ends))


def point_distance(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point[0] - start[0] - along * dx, point[1] - start[1] - along * dy)


def segment_distance(a, b, c, d):
    if segments_meet(a, b, c, d):
        return 0.0
    return min(point_distance(a, c, d), point_distance(b, c, d), point_distance(c, a, b), point_distance(d, a, b))


def inside(point, polygon):
    x, y = point
    crossings = 0
    for (x1, y1), (x2, y2) in edges(polygon):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            crossings += 1
    return crossings % 2 == 1


def polygon_distance(first, second):
    """Least distance between two polygons given as lists of (x, y) vertices; zero where they touch or overlap."""
    if inside(first[0], second) or inside(second[0], first):
        return 0.0
    return min(segment_distance(a, b, c, d) for a, b in edges(first) for c, d in edges(second))


def least_distance(firsts, seconds, what="the two groups of polygons"):
    if not firsts or not seconds:
        raise SpacingError(f"{what}: nothing to measure, one side has no polygons")
    least = min(polygon_distance(first, second) for first in firsts for second in seconds)
    if least == 0:
        raise SpacingError(f"{what} touch or overlap, which is a short")
    return least


# EXTRACTION

def extract(layout, cell, where):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(pair, label):
        return l2n.make_polygon_layer(layout.layer(*pair), label)

    activ, poly, cont = drawn(ACTIV, "activ"), drawn(GATPOLY, "poly"), drawn(CONT, "cont")
    metal1, via1, metal2 = drawn(METAL1, "metal1"), drawn(VIA1, "via1"), drawn(METAL2, "metal2")
    psd = drawn(PSD, "psd")
    labels = l2n.make_text_layer(layout.layer(*METAL1_TEXT), "labels")

    # derived layers
    pdiff, ndiff = (activ & psd) - poly, activ - psd - poly
    pgate, ngate = activ & psd & poly, (activ - psd) & poly
    # Both kinds share one bulk box over the cell: the bulk nets are never measured,
    # and the extractor refuses a device whose bulk terminal lands on no shape.
    bulk = db.Region(cell.bbox())
    for derived, label in ((pdiff, "pdiff"), (ndiff, "ndiff"), (pgate, "pgate"), (ngate, "ngate"), (bulk, "bulk")):
        l2n.register(derived, label)

    # devices
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": poly, "W": bulk})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": poly, "W": bulk})

    # connectivity
    for conductor in (pdiff, ndiff, poly, cont, metal1, via1, metal2, bulk):
        l2n.connect(conductor)
    for lower in (pdiff, ndiff, poly):
        l2n.connect(lower, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels)

    try:
        l2n.extract_netlist()
    except RuntimeError as error:
        raise SpacingError(f"{where}: extraction failed ({error})") from None
    return l2n, l2n.netlist().circuit_by_name(cell.name), (pdiff, ndiff)


# NETS

def names(net):
    # a net with several labels is named by all of them, joined by commas
    return set(net.name.split(",")) if net.name else set()


def labelled_net(circuit, node, where):
    found = [net for net in circuit.each_net() if node in names(net)]
    if not found:
        raise SpacingError(f"{where}: no net carries the Metal1 label {node}")
    if len(found) > 1:
        raise SpacingError(f"{where}: {len(found)} separate nets carry the Metal1 label {node}")
    if names(found[0]) != {node}:
        raise SpacingError(f"{where}: net {node} is shorted to {', '.join(sorted(names(found[0]) - {node}))}")
    return found[0]


def inverter_input(circuit, node, output, where):
    gates = {}
    for device in circuit.each_device():
        ends = [names(device.net_for_terminal(terminal)) for terminal in ("S", "D")]
        if {output} in ends and ({"VDD"} in ends or {"VSS"} in ends):
            gate = device.net_for_terminal("G")
            gates.setdefault(gate.cluster_id, (gate, set()))[1].add(device.device_class().name)
    if len(gates) != 1:
        raise SpacingError(f"{where}: net {node} not found; {len(gates)} gate nets drive {output} from a rail, "
                           f"where the output inverter gives one")
    gate, kinds = next(iter(gates.values()))
    if kinds != {"NMOS", "PMOS"}:
        raise SpacingError(f"{where}: net {node} not found; only {', '.join(sorted(kinds))} drives {output} "
                           f"from a rail")
    if names(gate):
        raise SpacingError(f"{where}: the gate net of the inverter driving {output}, taken as {node}, "
                           f"carries the label {gate.name}")
    return gate


def find_net(circuit, node, where):
    if node in DRIVEN:
        return inverter_input(circuit, node, DRIVEN[node], where)
    return labelled_net(circuit, node, where)


def diffusion(l2n, net, layers):
    merged = db.Region()
    for layer in layers:
        merged += l2n.shapes_of_net(net, layer, True)
    return [[(point.x, point.y) for point in polygon.resolved_holes().each_point_hull()]
            for polygon in merged.merged().each()]


# MEASUREMENT

def node_spacing(gds, name, nodes):
    """Least distance in um between the diffusion of two storage nodes of cell name in its GDS."""
    if len(nodes) != 2:
        raise SpacingError(f"{name}: spacing is between two nodes, not {len(nodes)}")
    first, second = nodes
    layout, cell = read_cell(shown(gds), name, SpacingError)
    where = f"{shown(gds)}: {name}"
    l2n, circuit, layers = extract(layout, cell, where)

    nets = [find_net(circuit, node, where) for node in (first, second)]
    if nets[0].cluster_id == nets[1].cluster_id:
        raise SpacingError(f"{where}: {first} and {second} are one net, which is a short")
    shapes = [diffusion(l2n, net, layers) for net in nets]
    for node, found in zip((first, second), shapes):
        if not found:
            raise SpacingError(f"{where}: net {node} has no diffusion")

    least = least_distance(*shapes, what=f"{where}: the diffusion of {first} and {second}")
    return Spacing(first, second, round(least * layout.dbu, 6))
