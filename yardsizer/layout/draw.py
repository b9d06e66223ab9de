import argparse
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from yardsizer import rules as kit_rules
from yardsizer import styles
from yardsizer import template as cell_template
from yardsizer.errors import InputError, shown
from yardsizer.layout import pins
from yardsizer.layout.geometry import ACTIV, CONT, DBU, GATPOLY, METAL1, METAL1_TEXT, box, layer, units, write_gds

GRID = 0.005
ROWS = ("n", "p")
SUPPLY = {"n": "VSS", "p": "VDD"}
PIN_REACH = 2               # Metal2 tracks tried on each side of a pin's own terminals
PASSES = 12                 # pin pushes before the drawing gives up
CHOICES = 2000              # sets of pin tracks tried in one frame


class DrawError(InputError):
    pass


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(round(value / GRID, 6)) * GRID, 3)


# PLACEMENT
@dataclass
class Slot:
    device: styles.Device
    left: str
    right: str


def slots_from_placement(circuit, placement):
    """Rows of slots by column from an lclayout placement: {"n": {column: Slot}, "p": {...}}."""
    names = {device.name[1:].upper(): device for device in circuit.devices}
    nets = {net.upper(): net for device in circuit.devices for net in (device.drain, device.gate, device.source)}
    locations = placement.get("transistor_locations")
    terminals = placement.get("transistor_nets")
    if not isinstance(locations, dict) or not isinstance(terminals, dict):
        raise DrawError(f"{circuit.name}: the placement has no transistor_locations or transistor_nets")
    if set(locations) != set(names) or set(terminals) != set(names):
        raise DrawError(f"{circuit.name}: the placement's devices {sorted(locations)} are not the schematic's {sorted(names)}")

    rows = {"n": {}, "p": {}}
    for key, device in names.items():
        try:
            column, row = locations[key]
            left, gate, right = (nets[str(net).upper()] for net in terminals[key])
        except (TypeError, ValueError, KeyError):
            raise DrawError(f"{circuit.name}: placement entry of {key} is garbled") from None
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in (column, row)):
            raise DrawError(f"{circuit.name}: {key} is placed at {locations[key]}, not in a whole column and row")
        kind = ROWS[row] if row in (0, 1) else None
        if kind != device.kind or column < 0:
            raise DrawError(f"{circuit.name}: {key} is placed in row {row}, column {column}")
        if gate != device.gate or {left, right} != {device.drain, device.source}:
            raise DrawError(f"{circuit.name}: placement of {key} does not match its terminals in the schematic")
        if column in rows[kind]:
            raise DrawError(f"{circuit.name}: two devices share column {column} of the {kind} row")
        rows[kind][column] = Slot(device, left, right)
    return rows


def read_placement(path, circuit):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{shown(path)}: no stored placement there; place the cell (make place CELL={circuit.name})")
    try:
        placement = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DrawError(f"{shown(path)}: {error}") from None
    try:
        return slots_from_placement(circuit, placement)
    except DrawError as error:
        detail = str(error).removeprefix(f"{circuit.name}: ")
        raise DrawError(f"{shown(path)}: {detail}; place the cell again (make place CELL={circuit.name})") from None


def chains(devices, keep=200, budget=200000):
    """Orders of one row's devices with their orientation that have the fewest diffusion breaks.

    The search stops after budget steps and keeps the best orders found by then.
    """
    best = [len(devices)]
    steps = [0]
    found = []

    def walk(order, used, breaks):
        steps[0] += 1
        if breaks > best[0] or steps[0] > budget:
            return
        if len(order) == len(devices):
            if breaks < best[0]:
                best[0] = breaks
                found.clear()
            if len(found) < keep:
                found.append(list(order))
            return
        previous = order[-1].right if order else None
        for index, device in enumerate(devices):
            if index in used:
                continue
            for left, right in ((device.source, device.drain), (device.drain, device.source)):
                if left == right and left != device.source:
                    continue
                step = 0 if previous is None or previous == left else 1
                order.append(Slot(device, left, right))
                walk(order, used | {index}, breaks + step)
                order.pop()

    walk([], frozenset(), 0)
    return found


def euler_placement(circuit):
    """Our own order where lclayout can't place: fewest breaks in each row, then most shared gate columns."""
    by_row = {row: [device for device in circuit.devices if device.kind == row] for row in ROWS}
    options = {row: chains(devices) if devices else [[]] for row, devices in by_row.items()}
    best = None
    for n_order in options["n"]:
        for p_order in options["p"]:
            shared = sum(a.device.gate == b.device.gate for a, b in zip(n_order, p_order))
            if best is None or shared > best[0]:
                best = (shared, n_order, p_order)
    _, n_order, p_order = best
    return {"n": dict(enumerate(n_order)), "p": dict(enumerate(p_order))}


# COLUMNS AND DIFFUSION
@dataclass
class Terminal:
    row: str
    net: str
    x: float = 0.0
    height: float = 0.0         # Activ height at the contacts
    left: int | None = None     # gate column on each side, if the Activ reaches it
    right: int | None = None
    contacted: bool = True
    contacts: list = field(default_factory=list)


@dataclass
class Frame:
    columns: dict               # column -> x
    terminals: list
    width: float


class Cell:
    def __init__(self, circuit, slots, template, rules):
        self.circuit = circuit
        self.slots = slots
        self.template = template
        self.rules = rules
        self.height = template["site"]["height"]
        self.offset = template["devices"]["offset"]
        self.site = template["site"]["width"]
        self.contact = rules["Cnt.a"]
        self.pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]                  # half a poly contact pad
        self.pad_metal = rules["Cnt.a"] / 2 + rules["M1.c1"]           # half its Metal1, endcaps along the trunk
        self.strap = rules["Cnt.a"] / 2                                 # half a strap over a contact column
        self.via = rules["V1.a"] / 2 + rules["V1.c1"]                   # half a pin's via metal along the trunk
        self.trunk = rules["V1.a"] + 2 * rules["V1.c"]
        self.activ_end = rules["Cnt.a"] / 2 + rules["Cnt.c"]
        self.least_activ = rules["Cnt.a"] + 2 * rules["Cnt.c"]
        self.relaxed = False
        self.columns = sorted(set(slots["n"]) | set(slots["p"]))
        if not self.columns:
            raise DrawError(f"{circuit.name}: no devices to draw")
        self.gates = {device.gate for device in circuit.devices}
        self.signals = [port for port in circuit.ports if port not in ("VDD", "VSS")]
        for row in ROWS:
            for slot in slots[row].values():
                for net in (slot.left, slot.right, slot.device.gate):
                    if net == SUPPLY["p" if row == "n" else "n"] or (net in SUPPLY.values() and net == slot.device.gate):
                        raise DrawError(f"{circuit.name}: {slot.device.name} joins {net} in the {row} row, which this drawing does not route")

    def length(self, column):
        return max(slot.device.l for row in ROWS if (slot := self.slots[row].get(column)))

    def appearances(self, net):
        count = sum(1 for row in ROWS for slot in self.slots[row].values() for side in (slot.left, slot.right) if side == net)
        return count + (net in self.gates) + (net in self.circuit.ports)

    def side(self, row, column, height, net=None):
        """Centre of a gate to the centre of a contact column of net beside it."""
        device = self.slots[row][column].device
        rules = self.rules
        clearance = rules["Cnt.f"] + self.contact / 2
        if device.w < height - 1e-9:
            clearance = max(clearance, rules["Gat.d"] + rules["Cnt.c"] + self.contact / 2)
        centre = device.l / 2 + clearance
        if self.relaxed and net is not None and net not in SUPPLY.values():
            # room for a poly contact or a pin via on this gate beside the contact column
            centre = max(centre, self.strap + rules["M1.b"] + max(self.pad_metal, self.via))
        return centre

    def row_terminals(self, row):
        """Terminals of one row, with the spacing that each puts between gate columns."""
        rules = self.rules
        placed = sorted(self.slots[row].items())
        terminals = []
        bounds = []             # (left column, right column, least distance)
        for index, (column, slot) in enumerate(placed):
            previous = placed[index - 1] if index else None
            if previous is None:
                height = max(slot.device.w, self.least_activ)
                terminals.append(Terminal(row, slot.left, height=height, right=column))
            else:
                before, other = previous
                if before == column - 1 and other.right == slot.left:
                    net = slot.left
                    if net not in SUPPLY.values() and self.appearances(net) == 2:
                        same = abs(other.device.w - slot.device.w) < 1e-9
                        gap = rules["Gat.b"] if same else max(rules["Gat.b"], rules["Act.c"] + rules["Gat.d"])
                        terminals.append(Terminal(row, net, left=before, right=column, contacted=False))
                        bounds.append((before, column, (other.device.l + slot.device.l) / 2 + gap))
                    else:
                        height = max(other.device.w, slot.device.w, self.least_activ)
                        terminals.append(Terminal(row, net, height=height, left=before, right=column))
                        bounds.append((before, column, self.side(row, before, height, net) + self.side(row, column, height, net)))
                else:
                    high = max(other.device.w, self.least_activ)
                    low = max(slot.device.w, self.least_activ)
                    terminals.append(Terminal(row, other.right, height=high, left=before))
                    terminals.append(Terminal(row, slot.left, height=low, right=column))
                    bounds.append((before, column, self.side(row, before, high, other.right) + self.side(row, column, low, slot.left)
                                   + 2 * self.activ_end + rules["Act.b"]))
        last_column, last = placed[-1]
        terminals.append(Terminal(row, last.right, height=max(last.device.w, self.least_activ), left=last_column))
        return terminals, bounds

    def frame(self, forced=None, relaxed=False, extra_sites=0):
        forced = forced or {}
        rules = self.rules
        self.relaxed = relaxed
        terminals = []
        bounds = []
        for row in ROWS:
            if not self.slots[row]:
                continue
            found, spacing = self.row_terminals(row)
            terminals += found
            bounds += spacing
        for left, right in zip(self.columns, self.columns[1:]):
            room = max(self.pad + rules["Gat.b"] + self.length(right) / 2, self.length(left) / 2 + rules["Gat.b"] + self.pad)
            bounds.append((left, right, room))

        # COLUMN POSITIONS
        edge_poly = rules["Gat.b"] / 2
        edge_activ = rules["Act.b"] / 2
        edge_metal = rules["M1.b"] / 2
        x = {}
        for column in self.columns:
            least = max(edge_poly + max(self.length(column) / 2, self.pad), edge_metal + self.pad_metal, forced.get(column, 0.0))
            for terminal in terminals:
                if terminal.right == column and terminal.left is None:
                    reach = self.side(terminal.row, column, terminal.height, terminal.net) + self.activ_end
                    least = max(least, edge_activ + reach)
            for left, right, distance in bounds:
                if right == column:
                    least = max(least, x[left] + distance)
            x[column] = snap_up(least)

        # CONTACT COLUMNS
        right_edge = 0.0
        for terminal in terminals:
            if terminal.left is not None and terminal.right is not None:
                if terminal.contacted:
                    low = x[terminal.left] + self.side(terminal.row, terminal.left, terminal.height, terminal.net)
                    high = x[terminal.right] - self.side(terminal.row, terminal.right, terminal.height, terminal.net)
                    terminal.x = min(max(snap((low + high) / 2), snap_up(low)), snap_down(high))
                else:
                    terminal.x = snap((x[terminal.left] + x[terminal.right]) / 2)
            elif terminal.left is not None:
                terminal.x = snap_up(x[terminal.left] + self.side(terminal.row, terminal.left, terminal.height, terminal.net))
            else:
                terminal.x = snap_down(x[terminal.right] - self.side(terminal.row, terminal.right, terminal.height, terminal.net))
            if terminal.contacted:
                right_edge = max(right_edge, terminal.x + self.activ_end + edge_activ, terminal.x + self.strap + edge_metal)
        for column in self.columns:
            right_edge = max(right_edge, x[column] + max(self.length(column) / 2, self.pad) + edge_poly,
                             x[column] + self.pad_metal + edge_metal)
        sites = math.ceil(round(right_edge / self.site, 6)) + extra_sites
        return Frame(x, terminals, round(sites * self.site, 3))


# CHANNEL ROUTING
def part_name(net, row, bridged):
    """Name of the trunk that serves net in row; a bridged net has one trunk a row, joined by its own gate."""
    return f"{net}:p" if net in bridged and row == "p" else net


@dataclass
class Net:
    name: str
    base: str = ""              # the schematic's net, where this is one trunk of a bridged net
    stubs: dict = field(default_factory=lambda: {"n": [], "p": []})   # x of contact columns
    pads: list = field(default_factory=list)                           # (column, x)
    pin: bool = False
    lo: float = 0.0
    hi: float = 0.0

    def __post_init__(self):
        self.base = self.base or self.name


@dataclass
class Route:
    tracks: list                # y of every channel track
    track: dict                 # net -> track index
    pins: dict                  # net -> (x, y) of its via site
    nets: dict
    bridged: frozenset = frozenset()

    def y(self, net, row):
        return self.tracks[self.track[part_name(net, row, self.bridged)]]


def bridges(cell):
    """Nets that may cross another net's trunk through the poly of their own gate, shared by both rows."""
    contacted = {row: {net for slot in cell.slots[row].values() for net in (slot.left, slot.right)} for row in ROWS}
    shared = {cell.slots["n"][column].device.gate for column in cell.columns
              if column in cell.slots["n"] and column in cell.slots["p"]
              and cell.slots["n"][column].device.gate == cell.slots["p"][column].device.gate}
    return sorted(shared & contacted["n"] & contacted["p"])


class Router:
    def __init__(self, cell, frame, bridged=frozenset()):
        self.cell = cell
        self.frame = frame
        self.bridged = frozenset(bridged)
        rules = cell.rules
        self.space = rules["M1.b"]
        self.pad_space = 2 * cell.pad + rules["Gat.b"]
        self.split = {}                 # column -> (n gate trunk, p gate trunk)
        nets = {}

        def net(base, row="n"):
            name = part_name(base, row, self.bridged)
            return nets.setdefault(name, Net(name, base, pin=base in cell.signals))

        for terminal in frame.terminals:
            if terminal.contacted and terminal.net != SUPPLY[terminal.row]:
                net(terminal.net, terminal.row).stubs[terminal.row].append(terminal.x)
        for column in cell.columns:
            gates = {row: slot.device.gate for row in ROWS if (slot := cell.slots[row].get(column))}
            trunks = {part_name(gate, row, self.bridged): row for row, gate in gates.items()}
            for row in trunks.values():
                net(gates[row], row).pads.append((column, frame.columns[column]))
            if len(set(gates.values())) == 2:
                self.split[column] = tuple(part_name(gates[row], row, self.bridged) for row in ROWS)
        for name in cell.signals:
            net(name)
        self.nets = nets
        self.crossed = []

        # TRACKS
        top = {row: max([terminal.height for terminal in frame.terminals if terminal.row == row]
                        + [slot.device.w for slot in cell.slots[row].values()] or [0.0]) for row in ROWS}
        margin = max(rules["Cnt.e"] + cell.contact / 2, rules["Gat.d"] + cell.pad,
                     rules["M1.c1"] - rules["Cnt.c"] + self.space + cell.trunk / 2)
        low = snap_up(cell.offset + top["n"] + margin)
        high = cell.height - cell.offset - top["p"] - margin
        pitch = snap_up(cell.trunk + self.space)
        self.tracks = [round(low + index * pitch, 3) for index in range(int((high - low) / pitch + 1e-6) + 1)] if high >= low else []

    def extent(self, net, pin_x=None, grow="both"):
        cell = self.cell
        spans = [(x - cell.strap, x + cell.strap) for row in ROWS for x in net.stubs[row]]
        spans += [(x - cell.pad_metal, x + cell.pad_metal) for _, x in net.pads]
        if pin_x is not None:
            spans.append((pin_x - cell.via, pin_x + cell.via))
        if not spans:
            raise DrawError(f"{cell.circuit.name}: net {net.name} has nothing to connect")
        low = min(span[0] for span in spans)
        high = max(span[1] for span in spans)
        least = self.cell.rules["M1.d"] / self.cell.trunk
        if high - low < least:
            missing = snap_up(least - (high - low))
            if grow == "left":
                low -= missing
            elif grow == "right":
                high += missing
            else:
                low -= snap_up(missing / 2)
                high += snap_up(missing / 2)
        return round(low, 3), round(high, 3)

    def through(self):
        """x spans closed to every other net: a stub from each row of one net, close enough to overlap in x."""
        closed = []
        reach = 2 * self.cell.strap + self.space
        for net in self.nets.values():
            for low in net.stubs["n"]:
                for high in net.stubs["p"]:
                    if abs(low - high) < reach - 1e-9:
                        closed.append((net.name, min(low, high) - self.cell.strap, max(low, high) + self.cell.strap))
        return closed

    def pin_options(self, base):
        """Usable via sites of a pin as (trunk, x, growth of a short trunk), nearest to its own terminals first."""
        cell = self.cell
        pitch = cell.template["tracks"]["metal2"]["pitch"]
        offset = cell.template["tracks"]["metal2"]["offset"]
        parts = [net for net in self.nets.values() if net.base == base]
        own = [x for net in parts for row in ROWS for x in net.stubs[row]] + [x for net in parts for _, x in net.pads]
        if not own:
            raise DrawError(f"{cell.circuit.name}: pin {base} has no terminal")
        first = math.floor((min(own) - offset) / pitch) - PIN_REACH
        last = math.ceil((max(own) - offset) / pitch) + PIN_REACH
        edge = self.space / 2
        closed = [(left, right) for name, left, right in self.through() if self.nets[name].base != base]
        options = []
        for index in range(first, last + 1):
            x = round(offset + index * pitch, 3)
            for net in parts:
                for grow in ("both", "left", "right"):
                    low, high = self.extent(net, x, grow)
                    if low < edge - 1e-9 or high > self.frame.width - edge + 1e-9:
                        continue
                    if any(low - self.space < right - 1e-9 and high + self.space > left + 1e-9 for left, right in closed):
                        continue
                    options.append((min(abs(x - other) for other in own), x, grow, net.name))
                    break
        return [(name, x, grow) for _, x, grow, name in sorted(options)]

    def constraints(self, spans):
        """Pairwise rules on track indices: a function of (track of a, track of b) for each pair of nets."""
        cell = self.cell
        names = sorted(spans)
        rules = {}

        def overlaps(first, second, gap):
            return first[0] - gap < second[1] - 1e-9 and first[1] + gap > second[0] + 1e-9

        for a, b in itertools.combinations(names, 2):
            if self.nets[a].base == self.nets[b].base:
                continue
            checks = []
            if overlaps(spans[a], spans[b], self.space):
                checks.append(lambda ta, tb: ta != tb)
            for first, second, sign in ((a, b, 1), (b, a, -1)):
                for x in self.nets[first].stubs["n"]:
                    if overlaps((x - cell.strap, x + cell.strap), spans[second], self.space):
                        checks.append(lambda ta, tb, s=sign: (tb - ta) * s > 0)
                for x in self.nets[first].stubs["p"]:
                    if overlaps((x - cell.strap, x + cell.strap), spans[second], self.space):
                        checks.append(lambda ta, tb, s=sign: (ta - tb) * s > 0)
                for x in self.nets[first].stubs["n"]:
                    for other in self.nets[second].stubs["p"]:
                        if abs(x - other) < 2 * cell.strap + self.space - 1e-9:
                            checks.append(lambda ta, tb, s=sign: (tb - ta) * s > 0)
            for _, xa in self.nets[a].pads:
                for _, xb in self.nets[b].pads:
                    if abs(xa - xb) < self.pad_space - 1e-9:
                        checks.append(lambda ta, tb: abs(self.tracks[ta] - self.tracks[tb]) >= self.pad_space - 1e-9)
            for below, above in self.split.values():
                if {below, above} == {a, b}:
                    if below == a:
                        checks.append(lambda ta, tb: self.tracks[tb] - self.tracks[ta] >= self.pad_space - 1e-9)
                    else:
                        checks.append(lambda ta, tb: self.tracks[ta] - self.tracks[tb] >= self.pad_space - 1e-9)
            if checks:
                rules[a, b] = checks
        return rules

    def assign(self, spans):
        names = sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name))
        rules = self.constraints(spans)
        chosen = {}

        def fits(name, track):
            for other, other_track in chosen.items():
                key, pair = ((name, other), (track, other_track)) if (name, other) in rules else ((other, name), (other_track, track))
                if not all(check(*pair) for check in rules.get(key, [])):
                    return False
            return True

        def search(index):
            if index == len(names):
                return True
            for track in range(len(self.tracks)):
                if fits(names[index], track):
                    chosen[names[index]] = track
                    if search(index + 1):
                        return True
                    del chosen[names[index]]
            return False

        return dict(chosen) if search(0) else None

    def crossings(self, spans):
        """Pairs of nets that no two tracks can serve, as each one's trunk passes the other's stub."""
        rules = self.constraints(spans)
        tracks = range(len(self.tracks))
        return [(self.nets[a].base, self.nets[b].base) for (a, b), checks in sorted(rules.items())
                if not any(all(check(ta, tb) for check in checks) for ta in tracks for tb in tracks)]

    def route(self):
        """A Route, or the pins that could get no distinct Metal2 track."""
        if not self.tracks:
            return None, []
        ordered = sorted({net.base for net in self.nets.values() if net.pin})
        options = {base: self.pin_options(base) for base in ordered}
        starved = unmatched({base: [x for _, x, _ in found] for base, found in options.items()})
        if starved:
            return None, starved
        matched = False
        tried = None
        choices = itertools.product(*(options[base] for base in ordered))
        for choice in itertools.islice(choices, CHOICES):
            if len({x for _, x, _ in choice}) < len(choice):
                continue
            matched = True
            chosen = {name: (x, grow) for name, x, grow in choice}
            spans = {name: self.extent(net, *chosen.get(name, (None, "both"))) for name, net in self.nets.items()}
            tried = tried or spans
            track = self.assign(spans)
            if track is not None:
                for name, net in self.nets.items():
                    net.lo, net.hi = spans[name]
                sites = {self.nets[name].base: (x, self.tracks[track[name]]) for name, (x, _) in chosen.items()}
                return Route(self.tracks, track, sites, self.nets, self.bridged), []
        if not matched:
            return None, ordered
        self.crossed = self.crossings(tried)
        return None, []


def unmatched(options):
    """Pins left without a track of their own by a largest matching, in pin order."""
    _, left_over = pins.match(dict(sorted(options.items())))
    return left_over


# DRAWING
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def rect(self, pair, left, bottom, right, top):
        self.cell.shapes(layer(self.layout, pair)).insert(box(left, bottom, right, top))

    def text(self, net, x, y):
        self.cell.shapes(layer(self.layout, METAL1_TEXT)).insert(db.Text(net, db.Trans(db.Point(units(x), units(y)))))


def row_span(cell, row, width):
    """Bottom and top of an Activ piece of this width, aligned at its row's rail side."""
    if row == "n":
        return cell.offset, cell.offset + width
    return cell.height - cell.offset - width, cell.height - cell.offset


def draw_activ(canvas, cell, frame):
    rules = cell.rules
    x = frame.columns
    for row in ROWS:
        for column, slot in cell.slots[row].items():
            device = slot.device
            left = right = None
            for terminal in frame.terminals:
                if terminal.row != row:
                    continue
                if terminal.right == column:
                    left = terminal
                if terminal.left == column:
                    right = terminal

            def reach(terminal, side):
                if terminal.contacted:
                    return terminal.x
                neighbour = terminal.left if side < 0 else terminal.right
                other = cell.slots[row][neighbour].device
                edge = x[neighbour] - side * other.l / 2
                return edge - side * rules["Gat.d"] if device.w > other.w + 1e-9 else edge

            bottom, top = row_span(cell, row, device.w)
            canvas.rect(ACTIV, reach(left, -1), bottom, reach(right, 1), top)

        for terminal in frame.terminals:
            if terminal.row != row or not terminal.contacted:
                continue
            bottom, top = row_span(cell, row, terminal.height)
            left = terminal.x - cell.activ_end
            right = terminal.x + cell.activ_end
            if terminal.left is not None:
                device = cell.slots[row][terminal.left].device
                left = x[terminal.left] + device.l / 2 + (rules["Gat.d"] if device.w < terminal.height - 1e-9 else 0.0)
            if terminal.right is not None:
                device = cell.slots[row][terminal.right].device
                right = x[terminal.right] - device.l / 2 - (rules["Gat.d"] if device.w < terminal.height - 1e-9 else 0.0)
            canvas.rect(ACTIV, left, bottom, right, top)

            # CONTACTS
            pitch = cell.contact + rules["Cnt.b"]
            count = int((terminal.height - 2 * rules["Cnt.c"] + rules["Cnt.b"]) / pitch + 1e-6)
            edge = bottom if row == "n" else top
            direction = 1 if row == "n" else -1
            terminal.contacts = []
            for index in range(count):
                centre = round(edge + direction * (rules["Cnt.c"] + cell.contact / 2 + index * pitch), 3)
                half = cell.contact / 2
                canvas.rect(CONT, terminal.x - half, centre - half, terminal.x + half, centre + half)
                terminal.contacts.append(centre)


def draw_poly(canvas, cell, frame, route):
    rules = cell.rules
    extension = rules["Gat.c"]
    ends = {}
    for row in ROWS:
        for column, slot in cell.slots[row].items():
            device = slot.device
            bottom, top = row_span(cell, row, device.w)
            x = frame.columns[column]
            canvas.rect(GATPOLY, x - device.l / 2, bottom - extension, x + device.l / 2, top + extension)
            ends[row, column] = top + extension if row == "n" else bottom - extension

    half = cell.contact / 2
    for column in cell.columns:
        x = frame.columns[column]
        present = {row: cell.slots[row][column].device for row in ROWS if column in cell.slots[row]}
        line = min(device.l for device in present.values()) / 2
        gates = {row: device.gate for row, device in present.items()}
        if len(present) == 2 and gates["n"] == gates["p"]:
            canvas.rect(GATPOLY, x - line, ends["n", column], x + line, ends["p", column])
        else:
            for row, net in gates.items():
                y = route.y(net, row)
                if row == "n":
                    canvas.rect(GATPOLY, x - line, ends["n", column], x + line, y)
                else:
                    canvas.rect(GATPOLY, x - line, y, x + line, ends["p", column])
        pads = sorted({route.y(net, row) for row, net in gates.items()})
        for y in pads:
            canvas.rect(GATPOLY, x - cell.pad, y - cell.pad, x + cell.pad, y + cell.pad)
            canvas.rect(CONT, x - half, y - half, x + half, y + half)
        # The two pads of a bridged net on one gate are one net, so a gap under the poly space is filled.
        if len(pads) == 2 and gates["n"] == gates["p"] and pads[1] - pads[0] < 2 * cell.pad + rules["Gat.b"] - 1e-9:
            canvas.rect(GATPOLY, x - cell.pad, pads[0], x + cell.pad, pads[1])

    # Bridge pads of one net that sit closer than the poly space.
    for net in route.nets.values():
        pads = sorted(x for _, x in net.pads)
        y = route.tracks[route.track[net.name]] if net.pads else 0.0
        for first, second in zip(pads, pads[1:]):
            if second - first - 2 * cell.pad < rules["Gat.b"] - 1e-9:
                canvas.rect(GATPOLY, first, y - cell.pad, second, y + cell.pad)


def draw_metal(canvas, cell, frame, route):
    rules = cell.rules
    end = rules["M1.c1"]
    for terminal in frame.terminals:
        if not terminal.contacted:
            continue
        bottom = min(terminal.contacts) - cell.contact / 2 - end
        top = max(terminal.contacts) + cell.contact / 2 + end
        if terminal.net == SUPPLY[terminal.row]:
            if terminal.row == "n":
                bottom = 0.0
            else:
                top = cell.height
        else:
            y = route.y(terminal.net, terminal.row)
            if terminal.row == "n":
                top = max(top, y + cell.trunk / 2)
            else:
                bottom = min(bottom, y - cell.trunk / 2)
        canvas.rect(METAL1, terminal.x - cell.strap, bottom, terminal.x + cell.strap, top)
    for net in route.nets.values():
        y = route.tracks[route.track[net.name]]
        canvas.rect(METAL1, net.lo, y - cell.trunk / 2, net.hi, y + cell.trunk / 2)


def rails(canvas, width, template):
    height = template["site"]["height"]
    rail = template["rails"]["width"]
    for net, centre in (("VSS", 0.0), ("VDD", height)):
        canvas.rect(METAL1, 0, centre - rail / 2, width, centre + rail / 2)
        canvas.text(net, width / 2, centre)


@dataclass
class Drawing:
    width: float
    pins: dict                  # net -> (x, y) of its via site
    tracks: dict                # net -> y of its trunk


def plan(circuit, slots, template, rules):
    """The narrowest frame that routes; a starved pin pushes its gate column onto the next Metal2 track.

    Nets are bridged through their own gate only where no frame routes without, fewest bridges first.
    """
    cell = Cell(circuit, slots, template, rules)
    candidates = bridges(cell)
    found = []
    crossed = set()
    for count in range(len(candidates) + 1):
        for bridged in itertools.combinations(candidates, count):
            found += frames(cell, frozenset(bridged), crossed)
        if found:
            break
    if not found:
        why = "; ".join(f"{a} and {b} cross" for a, b in sorted(crossed))
        raise DrawError(f"{circuit.name}: no Metal1 routing found between the rows for this placement"
                        + (f" ({why}: one layer can't connect both)" if why else ""))
    _, relaxed, _, _, frame, route = min(found, key=lambda item: item[:4])
    cell.relaxed = relaxed
    return cell, frame, route


def frames(cell, bridged, crossed):
    """(width, relaxed, extra sites, bridges, frame, route) of every frame that routes with these bridges."""
    pitch = cell.template["tracks"]["metal2"]["pitch"]
    offset = cell.template["tracks"]["metal2"]["offset"]
    found = []
    for relaxed in (False, True):
        for extra in (0, 1):
            forced = {}
            for _ in range(PASSES):
                frame = cell.frame(forced, relaxed, extra)
                router = Router(cell, frame, bridged)
                route, starved = router.route()
                crossed.update(router.crossed)
                if route is not None:
                    found.append((frame.width, relaxed, extra, sorted(bridged), frame, route))
                    break
                columns = [column for column in cell.columns for name in starved[-1:]
                           if any(slot.device.gate == name for row in ROWS if (slot := cell.slots[row].get(column)))]
                if not columns:
                    break
                column = columns[-1]
                x = frame.columns[column]
                forced[column] = round(offset + (math.floor((x - offset) / pitch + 1e-6) + 1) * pitch, 3)
    return found


def draw_circuit(circuit, slots, target, template=None, rules=None):
    template = template or cell_template.load()
    rules = rules or kit_rules.load()
    cell, frame, route = plan(circuit, slots, template, rules)
    canvas = Canvas(circuit.name)
    draw_activ(canvas, cell, frame)
    draw_poly(canvas, cell, frame, route)
    draw_metal(canvas, cell, frame, route)
    rails(canvas, frame.width, template)
    for net, (x, y) in sorted(route.pins.items()):
        canvas.text(net, x, y)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    write_gds(canvas.layout, target)
    tracks = {name: route.tracks[index] for name, index in route.track.items()}
    return Drawing(frame.width, dict(route.pins), tracks)


def draw_empty(circuit, sites, target, template=None):
    template = template or cell_template.load()
    canvas = Canvas(circuit.name)
    width = round(int(sites) * template["site"]["width"], 3)
    rails(canvas, width, template)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    write_gds(canvas.layout, target)
    return Drawing(width, {}, {})


def main(argv=None):
    from yardsizer import cells
    parser = argparse.ArgumentParser(prog="yardsizer-draw")
    parser.add_argument("name")
    parser.add_argument("placement")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    circuit = styles.schematic(args.name, cells.cell(args.name))
    drawing = draw_circuit(circuit, read_placement(args.placement, circuit), args.target)
    print(f"{args.name}: drawn {drawing.width:.2f} um wide, pins {drawing.pins}")


if __name__ == "__main__":
    main()
