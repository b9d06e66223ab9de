import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from yardsizer import cells, styles
from yardsizer import rules as kit_rules
from yardsizer import template as cell_template
from yardsizer.layout.geometry import (ACTIV, CONT, DBU, GATPOLY, METAL1, METAL1_TEXT, box,
                                       layer, units)

GRID = 0.005
STRAP = 0.22                # Metal1 over a column of contacts


class DrawError(RuntimeError):
    pass


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


@dataclass
class Column:
    net: str                # the gate's net
    x: float                # centre
    lengths: dict           # row -> gate length


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def rect(self, pair, left, bottom, right, top):
        self.cell.shapes(layer(self.layout, pair)).insert(box(left, bottom, right, top))

    def region(self, pair):
        return db.Region(self.cell.shapes(layer(self.layout, pair))).merged()


# TWO-ROW CHAINS
def chain_positions(columns, contacted, rules, start, room=()):
    """x of each diffusion position and gate column, left to right, at the kit's least spacings.

    A column in room gets a Metal1 pad beside the strap of the position before it.
    """
    contact = rules["Cnt.a"]
    to_poly = rules["Cnt.f"]
    enclosure = rules["Cnt.c"]
    pad = contact / 2 + rules["Cnt.d"]
    x = start + enclosure + contact / 2
    positions = [x]
    for index, column in enumerate(columns):
        half = max(column.lengths.values()) / 2
        if index == 0 or contacted[index]:
            column.x = snap_up(x + contact / 2 + to_poly + half)
            if index in room:
                column.x = max(column.x, snap_up(x + STRAP / 2 + rules["M1.b"] + contact / 2 + rules["M1.c1"]))
        else:
            # Uncontacted neighbours keep room for a poly pad beside the other's gate.
            previous = columns[index - 1]
            before = max(previous.lengths.values()) / 2
            column.x = snap_up(previous.x + max(pad + half, before + pad) + rules["Gat.b"])
        if index + 1 < len(columns) and not contacted[index + 1]:
            positions.append(None)
            continue
        x = snap_up(column.x + half + to_poly + contact / 2)
        positions.append(x)
    return positions


def draw_row(canvas, row, devices, columns, positions, aligned, rules):
    """Activ and gates of one row; a wider device stops Gat.d short of a narrower neighbour's gate."""
    contact = rules["Cnt.a"]
    enclosure = rules["Cnt.c"]
    extension = rules["Gat.c"]
    space = rules["Gat.d"]

    def span(width):
        return (aligned, aligned + width) if row == "n" else (aligned - width, aligned)

    def edge(index, side):
        neighbour = devices[index + side]
        gate = columns[index + side].x - side * neighbour.l / 2
        return gate - side * space if devices[index].w > neighbour.w else gate

    for index, device in enumerate(devices):
        column = columns[index]
        bottom, top = span(device.w)
        left = positions[0] - contact / 2 - enclosure if index == 0 else edge(index, -1)
        right = positions[-1] + contact / 2 + enclosure if index == len(devices) - 1 else edge(index, 1)
        canvas.rect(ACTIV, left, bottom, right, top)
        canvas.rect(GATPOLY, column.x - device.l / 2, bottom - extension, column.x + device.l / 2, top + extension)


def contacts(canvas, x, row, aligned, rules):
    """Fill one diffusion position with contacts from the aligned edge inward; returns their span."""
    contact = rules["Cnt.a"]
    enclosure = rules["Cnt.c"]
    pitch = contact + rules["Cnt.b"]
    activ = canvas.region(ACTIV)
    poly = canvas.region(GATPOLY)
    direction = 1 if row == "n" else -1
    first = aligned + direction * (enclosure + contact / 2)
    placed = []
    for step in range(8):
        centre = first + direction * step * pitch
        cut = box(x - contact / 2, centre - contact / 2, x + contact / 2, centre + contact / 2)
        needed = db.Region(cut).sized(units(enclosure))
        if not (needed - activ).is_empty():
            break
        if not (db.Region(cut).sized(units(rules["Cnt.f"]) - 1) & poly).is_empty():
            break
        placed.append(centre)
    if not placed:
        raise DrawError(f"no contact fits at x = {x:.3f} um in the {row} row")
    for centre in placed:
        canvas.rect(CONT, x - contact / 2, centre - contact / 2, x + contact / 2, centre + contact / 2)
    return min(placed) - contact / 2, max(placed) + contact / 2


def poly_contact(canvas, x, y, rules):
    contact = rules["Cnt.a"]
    half = contact / 2 + rules["Cnt.d"]
    canvas.rect(GATPOLY, x - half, y - half, x + half, y + half)
    canvas.rect(CONT, x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)


# SEMI-STATIC TH22
def th22(name, entry, template, rules):
    """Output inverter, keeper, then the two stacks, mirrored in both rows.

    Columns Y, Z, B, A are shared by both rows, so every gate is one vertical poly line.
    """
    circuit = styles.schematic(name, entry)
    device = {item.name: item for item in circuit.devices}
    nmos = [device["XNO"], device["XNK"], device["XNS1"], device["XNS2"]]
    pmos = [device["XPO"], device["XPK"], device["XPR2"], device["XPR1"]]
    expected = {"n": [("Y", "Z", "VSS"), ("Z", "VSS", "Y"), ("B", "Y", "ns1"), ("A", "ns1", "VSS")],
                "p": [("Y", "Z", "VDD"), ("Z", "VDD", "Y"), ("B", "Y", "pr1"), ("A", "pr1", "VDD")]}
    for row, chain in (("n", nmos), ("p", pmos)):
        for item, (gate, one, other) in zip(chain, expected[row]):
            if item.gate != gate or {item.drain, item.source} != {one, other}:
                raise DrawError(f"{name}: {item.name} is not the TH22 device this drawing expects")

    height = template["site"]["height"]
    offset = template["devices"]["offset"]
    contact = rules["Cnt.a"]
    metal_end = rules["M1.c1"]
    pad = contact / 2 + metal_end

    columns = [Column(net, 0.0, {"n": n.l, "p": p.l}) for net, n, p in zip("YZBA", nmos, pmos)]
    positions = chain_positions(columns, [True, True, True, False], rules, start=0.18, room=(2,))
    canvas = Canvas(name)
    draw_row(canvas, "n", nmos, columns, positions, offset, rules)
    draw_row(canvas, "p", pmos, columns, positions, height - offset, rules)

    # GATE LINES
    for column, n, p in zip(columns, nmos, pmos):
        width = min(n.l, p.l)
        canvas.rect(GATPOLY, column.x - width / 2, offset + n.w, column.x + width / 2, height - offset - p.w)
    low = snap_up(offset + max(item.w for item in nmos) + 0.46)
    high = snap_up(height - offset - max(item.w for item in pmos) - 0.50)
    poly_contact(canvas, columns[1].x, low, rules)              # Z
    poly_contact(canvas, columns[2].x, low, rules)              # B
    poly_contact(canvas, columns[3].x, high, rules)             # A
    stub = contact / 2 + rules["Cnt.d"]
    canvas.rect(GATPOLY, columns[0].x, high - stub, positions[1] + stub, high + stub)
    poly_contact(canvas, positions[1], high, rules)             # Y, beside its column

    # DIFFUSION CONTACTS
    spans = {}
    for index, x in enumerate(positions):
        if x is None:
            continue
        spans["n", index] = contacts(canvas, x, "n", offset, rules)
        spans["p", index] = contacts(canvas, x, "p", height - offset, rules)

    def strap(x, bottom, top):
        canvas.rect(METAL1, x - STRAP / 2, bottom, x + STRAP / 2, top)

    def over(key):
        bottom, top = spans[key]
        return bottom - metal_end, top + metal_end

    # SUPPLIES
    for index in (1, 4):
        strap(positions[index], 0.0, over(("n", index))[1])
        strap(positions[index], over(("p", index))[0], height)

    # OUTPUT Z
    strap(positions[0], over(("n", 0))[0], over(("p", 0))[1])
    canvas.rect(METAL1, positions[0] - STRAP / 2, low - pad, columns[1].x + pad, low + pad)

    # NODE Y
    strap(positions[2], over(("n", 2))[0], over(("p", 2))[1])
    canvas.rect(METAL1, positions[1] - pad, high - pad, positions[2] + STRAP / 2, high + pad)

    # INPUT PINS
    tall = snap_up(rules["M1.d"] / (2 * pad))
    canvas.rect(METAL1, columns[2].x - pad, low + pad - tall, columns[2].x + pad, low + pad)
    canvas.rect(METAL1, columns[3].x - pad, high - pad, columns[3].x + pad, high - pad + tall)
    labels = {"B": (columns[2].x, low), "A": (columns[3].x, high), "Z": (positions[0], low)}

    right = positions[-1] + contact / 2 + rules["Cnt.c"]
    width = template["site"]["width"]
    sites = int(-(-(right + 0.18) // width))
    return canvas, sites * width, labels


def rails(canvas, width, template, labels):
    height = template["site"]["height"]
    rail = template["rails"]["width"]
    texts = canvas.cell.shapes(layer(canvas.layout, METAL1_TEXT))
    for net, centre in (("VSS", 0.0), ("VDD", height)):
        canvas.rect(METAL1, 0, centre - rail / 2, width, centre + rail / 2)
        texts.insert(db.Text(net, db.Trans(box(0, centre, width, centre).center())))
    for net, (x, y) in labels.items():
        texts.insert(db.Text(net, db.Trans(db.Point(units(x), units(y)))))


def draw(name, target, template=None, rules=None):
    template = template or cell_template.load()
    rules = rules or kit_rules.load()
    entry = cells.cell(name)
    if entry.get("function") == "tap":
        canvas = Canvas(name)
        width = int(entry["sites"]) * template["site"]["width"]
        labels = {}
    elif entry.get("style") == "semi-static" and entry.get("gate") == "TH22":
        canvas, width, labels = th22(name, entry, template, rules)
    else:
        raise DrawError(f"{name}: draw.py has no drawing for this cell yet")
    rails(canvas, width, template, labels)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(target))
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yardsizer-draw")
    parser.add_argument("name")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    width = draw(args.name, args.target)
    print(f"{args.name}: drawn {width:.2f} um wide")


if __name__ == "__main__":
    main()
