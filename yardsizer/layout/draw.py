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
from yardsizer.layout.geometry import (ACTIV, CONT, DBU, GATPOLY, METAL1, METAL1_TEXT, METAL2, VIA1, box, layer, units,
                                       write_gds)

GRID = 0.005
ROWS = ("n", "p")
SUPPLY = {"n": "VSS", "p": "VDD"}
PIN_REACH = 2               # Metal2 tracks tried on each side of a pin's own terminals
PASSES = 12                 # pin pushes before the drawing gives up
CHOICES = 2000              # sets of pin tracks tried in one frame
TRUNKS = 2                  # Metal2 trunks the search may give one cell
SPREAD = 2                  # relaxed level at which neighbouring gate columns keep room for two poly pads abreast
WIRE_TRIES = 2000           # track sets whose Metal2 is tried in one frame and choice of pin tracks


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
            if relaxed >= SPREAD:
                room = max(room, 2 * self.pad + rules["Gat.b"])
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
    metal2: bool = False        # one Metal1 landing of a net whose trunk runs on Metal2, with a Via1 at via
    via: float = 0.0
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
    landing: dict = field(default_factory=dict)    # (net, x of a stub or pad) -> its landing, on a Metal2 trunk
    wires: dict = field(default_factory=dict)      # net -> Metal2 rectangles (left, bottom, right, top)

    def y(self, net, row, x):
        name = self.landing.get((net, round(x, 3)), part_name(net, row, self.bridged))
        return self.tracks[self.track[name]]

    def metal2(self):
        """Area in um2 of each Metal2 trunk."""
        return {net: round(metal2_area(shapes), 4) for net, shapes in sorted(self.wires.items())}


def bridges(cell):
    """Nets that may cross another net's trunk through the poly of their own gate, shared by both rows."""
    contacted = {row: {net for slot in cell.slots[row].values() for net in (slot.left, slot.right)} for row in ROWS}
    shared = {cell.slots["n"][column].device.gate for column in cell.columns
              if column in cell.slots["n"] and column in cell.slots["p"]
              and cell.slots["n"][column].device.gate == cell.slots["p"][column].device.gate}
    return sorted(shared & contacted["n"] & contacted["p"])


class Router:
    def __init__(self, cell, frame, bridged=frozenset(), metal2=frozenset()):
        self.cell = cell
        self.frame = frame
        self.bridged = frozenset(bridged)
        self.metal2 = frozenset(metal2)
        rules = cell.rules
        self.space = rules["M1.b"]
        self.pad_space = 2 * cell.pad + rules["Gat.b"]
        # A Metal2 trunk encloses its Via1s by Mn.c across and by an endcap along. The rule file has no
        # Metal2 endcap round Via1; its Vn.c1, the endcap of Metal(n) round Via(n), has the 0.05 um that
        # the kit's full rule deck gives M2.c1, as has the technology LEF's Via1 enclosure above.
        self.wire = metal2_height(rules)
        self.wire_end = rules["V1.a"] / 2 + rules["Vn.c1"]                     # half a Via1's Metal2, either way
        self.wire_space = rules["Mn.b"]
        self.wire_area = rules["Mn.d"]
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
        self.landing = {}               # (net, x) -> landing, for the stubs and pads of a Metal2 trunk
        self.undrawable = [name for name in sorted(self.metal2) if not self.divide(name)]

        # TRACKS
        top = {row: max([terminal.height for terminal in frame.terminals if terminal.row == row]
                        + [slot.device.w for slot in cell.slots[row].values()] or [0.0]) for row in ROWS}
        margin = max(rules["Cnt.e"] + cell.contact / 2, rules["Gat.d"] + cell.pad,
                     rules["M1.c1"] - rules["Cnt.c"] + self.space + cell.trunk / 2)
        low = snap_up(cell.offset + top["n"] + margin)
        high = cell.height - cell.offset - top["p"] - margin
        pitch = snap_up(cell.trunk + self.space)
        self.tracks = [round(low + index * pitch, 3) for index in range(int((high - low) / pitch + 1e-6) + 1)] if high >= low else []
        # Heights of a Metal2 trunk: the tracks, and the same pitch on over the rows while the trunk keeps the
        # Metal2 space from a band as wide as each rail, where the block's supply vias land.
        rail = cell.template["rails"]["width"] / 2 + self.wire_space + self.wire / 2
        self.levels = list(self.tracks)
        if self.tracks:
            for step in range(1, len(self.tracks) + 1):
                self.levels += [y for y in (round(self.tracks[0] - step * pitch, 3), round(self.tracks[-1] + step * pitch, 3))
                                if rail - 1e-9 <= y <= cell.height - rail + 1e-9]

    def extent(self, net, pin_x=None, grow="both", grown=True):
        """(lo, hi) of a net's Metal1 trunk over its stubs, pads and pin via site, grown to the least Metal1
        area unless grown is False."""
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
        if grown and high - low < least:
            missing = snap_up(least - (high - low))
            if grow == "left":
                low -= missing
            elif grow == "right":
                high += missing
            else:
                low -= snap_up(missing / 2)
                high += snap_up(missing / 2)
        return round(low, 3), round(high, 3)

    def landings(self, net):
        """Metal1 on a track where a Metal2 trunk meets its net: (lo, hi, via x, has a strap), merged where
        closer than the Metal1 space, a piece without a strap grown to the least Metal1 area. None if a piece
        can't keep half the Metal1 space from the cell's edges."""
        cell = self.cell
        found = [(x - max(cell.strap, cell.via), x + max(cell.strap, cell.via), x, True) for row in ROWS for x in net.stubs[row]]
        found += [(x - max(cell.pad_metal, cell.via), x + max(cell.pad_metal, cell.via), x, False) for _, x in net.pads]
        edge = self.space / 2
        least = cell.rules["M1.d"] / cell.trunk
        walls = [(left, right) for name, left, right in self.through() if self.nets[name].base != net.base]
        pieces = sorted(found)
        for _ in range(len(found) + 1):
            merged = []
            for low, high, via, strap in sorted(pieces):
                if merged and low - merged[-1][1] < self.space - 1e-9:
                    before = merged[-1]
                    merged[-1] = (before[0], max(before[1], high), min(before[2], via), before[3] or strap)
                else:
                    merged.append((low, high, via, strap))
            grown = []
            for low, high, via, strap in merged:
                if not strap and high - low < least - 1e-9:
                    # to both sides, or else to the one side that keeps clear of another net's wall of stubs
                    missing = snap_up(least - (high - low))
                    half = snap_up(missing / 2)
                    ways = [(low - half, high + half), (low, high + missing), (low - missing, high)]
                    low, high = next((way for way in ways if edge - 1e-9 <= way[0] and way[1] <= self.frame.width - edge + 1e-9
                                      and not any(way[0] - self.space < right - 1e-9 and way[1] + self.space > left + 1e-9
                                                  for left, right in walls)), ways[0])
                grown.append((round(low, 3), round(high, 3), via, strap))
            if grown == pieces:
                break
            pieces = grown
        if any(low < edge - 1e-9 or high > self.frame.width - edge + 1e-9 for low, high, _, _ in pieces):
            return None
        return pieces

    def divide(self, name):
        """Put a net's trunk on Metal2: each of its Metal1 landings becomes a net of its own with a track of its
        own, which the Metal2 joins. False where the net can't be drawn so."""
        net = self.nets.get(name)
        if net is None or net.pin or name in self.bridged:
            return False
        pieces = self.landings(net)
        if pieces is None or len(pieces) < 2:
            return False
        del self.nets[name]
        for index, (low, high, via, _) in enumerate(pieces):
            part = Net(f"{name}#{index}", name, metal2=True, via=via, lo=low, hi=high)
            for row in ROWS:
                part.stubs[row] = [x for x in net.stubs[row] if low <= x <= high]
            part.pads = [(column, x) for column, x in net.pads if low <= x <= high]
            for x in [x for row in ROWS for x in part.stubs[row]] + [x for _, x in part.pads]:
                self.landing[name, round(x, 3)] = part.name
            for column, x in part.pads:
                if column in self.split:
                    self.split[column] = tuple(part.name if trunk == name else trunk for trunk in self.split[column])
            self.nets[part.name] = part
        return True

    def clear(self, first, second):
        """Whether two rectangles (left, bottom, right, top) keep the Metal2 space, measured along x or y."""
        across = max(second[0] - first[2], first[0] - second[2])
        along = max(second[1] - first[3], first[1] - second[3])
        return max(across, along) >= self.wire_space - 1e-9

    def site_box(self, x, y):
        """The Metal2 of a Via1 at a pin's via site, in either orientation."""
        return (x - self.wire_end, y - self.wire_end, x + self.wire_end, y + self.wire_end)

    def wires(self, track, sites):
        """Metal2 rectangles of each net whose trunk runs on Metal2, for these tracks of its landings and
        these pin via sites; None where none keeps the Metal2 space.

        The trunk runs along the track that needs the least Metal2 to reach every landing, with a drop
        along each Via1's own track from any landing on another.
        """
        options = {}
        boxes = [self.site_box(x, self.tracks[track[name]]) for name, x in sites.items()]
        edge = self.wire_space / 2
        half = self.wire / 2
        least = self.wire_area / self.wire
        for base in sorted(self.metal2):
            vias = sorted((net.via, self.tracks[track[name]]) for name, net in self.nets.items() if net.base == base and net.metal2)
            low = min(x for x, _ in vias) - self.wire_end
            high = max(x for x, _ in vias) + self.wire_end
            if high - low < least - 1e-9:
                missing = snap_up((least - (high - low)) / 2)
                low, high = low - missing, high + missing
                shift = max(0.0, edge - low) - max(0.0, high - (self.frame.width - edge))
                low, high = low + shift, high + shift
            if low < edge - 1e-9 or high > self.frame.width - edge + 1e-9:
                return None
            found = []
            for y in self.levels:
                shapes = [(round(low, 3), round(y - half, 3), round(high, 3), round(y + half, 3))]
                for x, via_y in vias:
                    if abs(via_y - y) > 1e-9:
                        end = self.wire_end if via_y > y else -self.wire_end
                        shapes.append((round(x - half, 3), round(min(y, via_y + end), 3),
                                       round(x + half, 3), round(max(y, via_y + end), 3)))
                length = sum(abs(via_y - y) for _, via_y in vias)
                if all(self.clear(shape, other) for shape in shapes for other in boxes):
                    found.append((length, y, shapes))
            if not found:
                return None
            options[base] = [shapes for _, _, shapes in sorted(found)]
        bases = sorted(options)
        for shapes in itertools.product(*(options[base] for base in bases)):
            if all(self.clear(first, second) for one, other in itertools.combinations(shapes, 2)
                   for first in one for second in other):
                return dict(zip(bases, shapes))
        return None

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

    def constraints(self, spans, sites=None):
        """Pairwise rules on track indices: a function of (track of a, track of b) for each pair of nets.

        sites gives the x of each pin's via site by trunk, which the Via1 of a Metal2 trunk's landing keeps
        the Metal2 space from.
        """
        cell = self.cell
        sites = sites or {}
        names = sorted(spans)
        rules = {}

        def overlaps(first, second, gap):
            return first[0] - gap < second[1] - 1e-9 and first[1] + gap > second[0] + 1e-9

        for a, b in itertools.combinations(names, 2):
            checks = []
            if self.nets[a].base == self.nets[b].base:
                # Two landings of one Metal2 trunk: their gate pads share a track, or keep the poly space.
                if self.nets[a].metal2 and self.nets[b].metal2:
                    for _, xa in self.nets[a].pads:
                        for _, xb in self.nets[b].pads:
                            if abs(xa - xb) < self.pad_space - 1e-9:
                                checks.append(lambda ta, tb: ta == tb
                                              or abs(self.tracks[ta] - self.tracks[tb]) >= self.pad_space - 1e-9)
                if checks:
                    rules[a, b] = checks
                continue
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
            # The Metal2 of a landing's Via1 against that of another trunk's Via1 or of a pin's via site
            vias = [(self.nets[name].via if self.nets[name].metal2 else sites.get(name)) for name in (a, b)]
            if (self.nets[a].metal2 or self.nets[b].metal2) and None not in vias:
                if abs(vias[0] - vias[1]) < 2 * self.wire_end + self.wire_space - 1e-9:
                    checks.append(lambda ta, tb: abs(self.tracks[ta] - self.tracks[tb]) >= 2 * self.wire_end + self.wire_space - 1e-9)
            if checks:
                rules[a, b] = checks
        return rules

    def allowed(self, spans, sites=None):
        """The pairs of tracks that each pair of nets may take, both ways round: {(a, b): {(track a, track b)}}."""
        tracks = range(len(self.tracks))
        found = {}
        for (a, b), checks in self.constraints(spans, sites).items():
            pairs = {(ta, tb) for ta in tracks for tb in tracks if all(check(ta, tb) for check in checks)}
            found[a, b] = pairs
            found[b, a] = {(tb, ta) for ta, tb in pairs}
        return found

    def assign(self, spans, sites=None, wired=True):
        """Tracks of every net that keep the pairwise rules, and the Metal2 that joins the landings of each
        Metal2 trunk; (None, None) where there are none within WIRE_TRIES tries of the Metal2.

        Nets take tracks longest first, lowest track first; each choice strikes the tracks it rules out
        for the nets still to come, and a net left with none ends that branch. Unless wired, the Metal2 is
        not sought.
        """
        names = sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name))
        allowed = self.allowed(spans, sites)
        after = {name: [other for other in names[index + 1:] if (name, other) in allowed] for index, name in enumerate(names)}
        chosen = {}
        tries = [0]

        def search(index, domains):
            if index == len(names):
                if not self.metal2 or not wired:
                    return {}
                tries[0] += 1
                return self.wires(chosen, sites or {}) if tries[0] <= WIRE_TRIES else None
            name = names[index]
            for track in domains[name]:
                left = dict(domains)
                for other in after[name]:
                    pairs = allowed[name, other]
                    left[other] = [option for option in left[other] if (track, option) in pairs]
                    if not left[other]:
                        break
                else:
                    chosen[name] = track
                    found = search(index + 1, left)
                    if found is not None:
                        return found
                    del chosen[name]
                if tries[0] > WIRE_TRIES:
                    return None
            return None

        wires = search(0, {name: list(range(len(self.tracks))) for name in names})
        return (dict(chosen), wires) if wires is not None else (None, None)

    def crossings(self, spans):
        """Pairs of nets that no two tracks can serve, as each one's trunk passes the other's stub."""
        rules = self.constraints(spans)
        tracks = range(len(self.tracks))
        return [(self.nets[a].base, self.nets[b].base) for (a, b), checks in sorted(rules.items())
                if not any(all(check(ta, tb) for check in checks) for ta in tracks for tb in tracks)]

    def spans(self, chosen):
        """(lo, hi) of every net's Metal1 on its track, for the pins' chosen via sites {net: (x, growth)}."""
        return {name: (net.lo, net.hi) if net.metal2 else self.extent(net, *chosen.get(name, (None, "both")))
                for name, net in self.nets.items()}

    def route(self):
        """A Route, or the pins that could get no distinct Metal2 track."""
        if not self.tracks or self.undrawable:
            return None, []
        ordered = sorted({net.base for net in self.nets.values() if net.pin})
        options = {base: self.pin_options(base) for base in ordered}
        starved = unmatched({base: [x for _, x, _ in found] for base, found in options.items()})
        if starved:
            return None, starved
        matched = False
        tried = None
        # Every choice of pin tracks only widens the trunks of the pins, so where the nets can't take tracks
        # with each trunk as short as its own stubs and pads allow, no choice can.
        bare = {name: (net.lo, net.hi) if net.metal2 else self.extent(net, grown=False) for name, net in self.nets.items()}
        feasible = self.assign(bare, wired=False)[0] is not None
        choices = itertools.product(*(options[base] for base in ordered)) if feasible else iter([])
        for choice in itertools.islice(choices, CHOICES):
            if len({x for _, x, _ in choice}) < len(choice):
                continue
            matched = True
            chosen = {name: (x, grow) for name, x, grow in choice}
            spans = self.spans(chosen)
            tried = tried or spans
            track, wires = self.assign(spans, {name: x for name, (x, _) in chosen.items()})
            if track is not None:
                for name, net in self.nets.items():
                    net.lo, net.hi = spans[name]
                sites = {self.nets[name].base: (x, self.tracks[track[name]]) for name, (x, _) in chosen.items()}
                return Route(self.tracks, track, sites, self.nets, self.bridged, dict(self.landing), wires), []
        if not feasible:
            choice = next(itertools.product(*(options[base] for base in ordered)), ())
            tried = self.spans({name: (x, grow) for name, x, grow in choice})
        elif not matched:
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
                y = route.y(net, row, x)
                if row == "n":
                    canvas.rect(GATPOLY, x - line, ends["n", column], x + line, y)
                else:
                    canvas.rect(GATPOLY, x - line, y, x + line, ends["p", column])
        pads = sorted({route.y(net, row, x) for row, net in gates.items()})
        for y in pads:
            canvas.rect(GATPOLY, x - cell.pad, y - cell.pad, x + cell.pad, y + cell.pad)
            canvas.rect(CONT, x - half, y - half, x + half, y + half)
        # The two pads of a bridged net on one gate are one net, so a gap under the poly space is filled.
        if len(pads) == 2 and gates["n"] == gates["p"] and pads[1] - pads[0] < 2 * cell.pad + rules["Gat.b"] - 1e-9:
            canvas.rect(GATPOLY, x - cell.pad, pads[0], x + cell.pad, pads[1])

    # Bridge pads of one net on one track that sit closer than the poly space.
    on_track = {}
    for net in route.nets.values():
        for _, x in net.pads:
            on_track.setdefault((net.base, route.track[net.name]), []).append(x)
    for (_, track), pads in sorted(on_track.items()):
        y = route.tracks[track]
        pads.sort()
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
            y = route.y(terminal.net, terminal.row, terminal.x)
            if terminal.row == "n":
                top = max(top, y + cell.trunk / 2)
            else:
                bottom = min(bottom, y - cell.trunk / 2)
        canvas.rect(METAL1, terminal.x - cell.strap, bottom, terminal.x + cell.strap, top)
    half_via = rules["V1.a"] / 2
    for net in route.nets.values():
        y = route.tracks[route.track[net.name]]
        canvas.rect(METAL1, net.lo, y - cell.trunk / 2, net.hi, y + cell.trunk / 2)
        if net.metal2:
            canvas.rect(VIA1, net.via - half_via, y - half_via, net.via + half_via, y + half_via)
    for shapes in route.wires.values():
        for shape in shapes:
            canvas.rect(METAL2, *shape)


def metal2_area(shapes):
    """Area in um2 of the union of a trunk's Metal2 rectangles."""
    region = db.Region()
    for shape in shapes:
        region.insert(box(*shape))
    return region.merged().area() * DBU * DBU


def metal2_height(rules):
    return max(rules["Mn.a"], rules["V1.a"] + 2 * rules["Mn.c"])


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
    metal2: dict = field(default_factory=dict)     # net -> area in um2 of its Metal2 trunk


def wire_candidates(cell):
    """Nets whose trunk may run on Metal2: those inside the cell, neither a pin nor a supply."""
    nets = {net for row in ROWS for slot in cell.slots[row].values() for net in (slot.left, slot.right, slot.device.gate)}
    return sorted(net for net in nets if net not in cell.circuit.ports and net not in SUPPLY.values())


def fewest(found):
    """The frame to draw: fewest Metal2 trunks, then the narrowest, then unrelaxed, fewest extra sites and
    bridges, then the least Metal2."""
    return min(found, key=lambda item: item[:6])


def plan(circuit, slots, template, rules, trunks=TRUNKS):
    """The narrowest frame that routes; a starved pin pushes its gate column onto the next Metal2 track.

    Nets are bridged through their own gate only where no frame routes without, fewest bridges first.
    A net's trunk runs on Metal2 only where no frame routes on Metal1 alone, fewest such trunks first,
    at most trunks of them.
    """
    cell = Cell(circuit, slots, template, rules)
    candidates = bridges(cell)
    found = []
    crossed = set()
    for count in range(trunks + 1):
        for metal2 in itertools.combinations(wire_candidates(cell), count):
            for bridge_count in range(len(candidates) + 1):
                before = len(found)
                for bridged in itertools.combinations(candidates, bridge_count):
                    if not set(bridged) & set(metal2):
                        found += frames(cell, frozenset(bridged), crossed, frozenset(metal2))
                if len(found) > before:
                    break
        if found:
            break
    if not found:
        why = "; ".join(f"{a} and {b} cross" for a, b in sorted(crossed))
        layers = "Metal1 alone" if trunks == 0 else f"up to {trunks} Metal2 trunk{'s' if trunks > 1 else ''}"
        raise DrawError(f"{circuit.name}: no routing found between the rows for this placement with {layers}"
                        + (f" ({why} on Metal1)" if why else ""))
    _, _, relaxed, _, _, _, frame, route = fewest(found)
    cell.relaxed = relaxed
    return cell, frame, route


def frames(cell, bridged, crossed, metal2=frozenset()):
    """(Metal2 trunks, width, relaxed, extra sites, bridges, Metal2 area, frame, route) of every frame that
    routes with these bridges and Metal2 trunks."""
    pitch = cell.template["tracks"]["metal2"]["pitch"]
    offset = cell.template["tracks"]["metal2"]["offset"]
    found = []
    for relaxed in (0, 1, SPREAD):
        if relaxed == SPREAD and found:
            break
        for extra in (0, 1):
            forced = {}
            for _ in range(PASSES):
                frame = cell.frame(forced, relaxed, extra)
                router = Router(cell, frame, bridged, metal2)
                route, starved = router.route()
                crossed.update(router.crossed)
                if route is not None:
                    area = round(sum(route.metal2().values()), 4)
                    found.append((len(metal2), frame.width, relaxed, extra, sorted(bridged), area, frame, route))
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
    return Drawing(frame.width, dict(route.pins), tracks, route.metal2())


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
