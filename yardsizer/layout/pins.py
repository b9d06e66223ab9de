import klayout.db as db

from yardsizer import rules as kit_rules
from yardsizer import template as cell_template
from yardsizer.errors import InputError
from yardsizer.layout.geometry import METAL1, METAL1_PIN, METAL1_TEXT, METAL2, PR_BOUNDARY, layer, read_cell, region

SUPPLIES = ("VDD", "VSS")


class PinError(InputError):
    pass


def tracks(template, left, right, dbu):
    """Metal2 track positions in database units, from the cell origin, between left and right."""
    grid = template.get("tracks") if isinstance(template, dict) else None
    pitch = cell_template.value(grid, "metal2", "pitch")
    offset = cell_template.value(grid, "metal2", "offset")
    if pitch <= 0:
        raise PinError(f"the Metal2 track pitch {pitch} um is not positive")
    pitch, offset = round(pitch / dbu), round(offset / dbu)
    first = -((offset - left) // pitch)
    last = (right - offset) // pitch
    return [offset + k * pitch for k in range(first, last + 1)]


def centres(pin, x, half_x, half_y):
    """Ranges of via centre y at track x where the box of half sizes half_x, half_y lies in the pin."""
    # The gaps in a strip along the track are measured instead of eroding the pin with
    # Region.sized, because an exact fit erodes to a line of zero width and KLayout drops it.
    bbox = pin.bbox()
    strip = db.Box(x - half_x, bbox.bottom, x + half_x, bbox.top)
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (db.Region(strip) - pin).each())
    free, bottom = [], bbox.bottom
    for low, high in gaps + [(bbox.top, bbox.top)]:
        if low - bottom >= 2 * half_y:
            free.append((bottom + half_y, low - half_y))
        bottom = max(bottom, high)
    return free


def pin_region(layout, cell, net):
    labels = [db.Point(shape.text.x, shape.text.y) for shape in cell.shapes(layer(layout, METAL1_TEXT)).each()
              if shape.is_text() and shape.text.string == net]
    if not labels:
        raise PinError(f"{cell.name}: no Metal1 label for pin {net}")
    probe = db.Region()
    for point in labels:
        probe.insert(db.Box(point, point).enlarged(1, 1))
    pin = region(cell, layout, METAL1_PIN).merged().interacting(probe)
    pin &= region(cell, layout, METAL1)
    if pin.is_empty():
        raise PinError(f"{cell.name}: no Metal1 pin shape under the label of pin {net}")
    return pin


def boundary(layout, cell):
    shapes = region(cell, layout, PR_BOUNDARY)
    if shapes.is_empty():
        raise PinError(f"{cell.name}: no prBoundary, so the cell's width is unknown")
    return shapes.bbox()


def crowded(metal2, x, y, via, rules, dbu):
    """Whether the cell's own Metal2 comes within the Metal2 space of a Via1's Metal2 at (x, y).

    The block router may turn that Via1 either way, so its Metal2 is taken as the square that holds the
    endcap on all four sides; the rule file has no Metal2 endcap round Via1, and its Vn.c1 (Metal(n) round
    Via(n)) has the 0.05 um that the kit's full rule deck gives M2.c1.
    """
    half = via // 2 + round(rules["Vn.c1"] / dbu)
    reach = half + round(rules["Mn.b"] / dbu) - 1
    return not metal2.interacting(db.Region(db.Box(x - reach, y - reach, x + reach, y + reach))).is_empty()


def access(layout, cell, net, template, rules):
    dbu = layout.dbu
    via = round(rules["V1.a"] / dbu)
    if via % 2:
        raise PinError(f"Via1 of {rules['V1.a']} um can't be centred on a track on the {dbu} um grid")
    sides = [(via // 2 + round(rules[across] / dbu), via // 2 + round(rules[along] / dbu))
             for across, along in (("V1.c1", "V1.c"), ("V1.c", "V1.c1"))]
    grid = round(cell_template.GRID / dbu)
    pin = pin_region(layout, cell, net)
    edges = boundary(layout, cell)
    metal2 = region(cell, layout, METAL2).merged()

    sites = []
    for x in tracks(template, edges.left, edges.right, dbu):
        ranges = [span for half_x, half_y in sides
                  if edges.left <= x - half_x and x + half_x <= edges.right
                  for span in centres(pin, x, half_x, half_y)]
        if not ranges:
            continue
        # middle of the longest range, on the manufacturing grid
        low, high = max(ranges, key=lambda span: (span[1] - span[0], -span[0]))
        y = low + (high - low) // 2 // grid * grid
        if crowded(metal2, x, y, via, rules, dbu):
            continue
        sites.append((round(x * dbu, 6), round(y * dbu, 6)))
    return sorted(sites)


def match(options):
    """Each net to its own track, by augmenting paths; returns the assignment and the nets left over."""
    owner = {}

    def seek(net, seen):
        for x in options[net]:
            if x in seen:
                continue
            seen.add(x)
            if x not in owner or seek(owner[x], seen):
                owner[x] = net
                return True
        return False

    left_over = [net for net in options if not seek(net, set())]
    return {net: x for x, net in owner.items()}, left_over


def crowd(options, assigned, left_over):
    """The nets that compete for too few tracks: those reached from a left-over net by alternating paths."""
    owner = {x: net for net, x in assigned.items()}
    nets, shared, frontier = set(left_over), set(), list(left_over)
    while frontier:
        for x in options[frontier.pop()]:
            if x not in shared:
                shared.add(x)
                if owner[x] not in nets:
                    nets.add(owner[x])
                    frontier.append(owner[x])
    return nets, sorted(shared)


def check(layout, cell, ports, template=None, rules=None):
    template = template if template is not None else cell_template.load()
    rules = rules if rules is not None else kit_rules.load()
    signals = [net for net in dict.fromkeys(ports) if net not in SUPPLIES]

    sites = {}
    for net in signals:
        sites[net] = dict(access(layout, cell, net, template, rules))
        if not sites[net]:
            raise PinError(f"{cell.name}: pin {net} can't hold a Via1 on any Metal2 track")

    options = {net: sorted(found) for net, found in sites.items()}
    assigned, left_over = match(options)
    if left_over:
        nets, shared = crowd(options, assigned, left_over)
        names = ", ".join(net for net in signals if net in nets)
        positions = ", ".join(f"{x:g}" for x in shared)
        raise PinError(f"{cell.name}: pins {names} need {len(nets)} Metal2 tracks "
                       f"but can only reach {len(shared)} (x = {positions} um)")
    return {net: (x, sites[net][x]) for net, x in assigned.items()}


def check_file(gds_path, name, ports, template=None, rules=None):
    layout, cell = read_cell(gds_path, name, PinError)
    return check(layout, cell, ports, template, rules)
