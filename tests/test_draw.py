import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from yardsizer import cells, cli, rules, styles, template
from yardsizer.layout import draw, post
from yardsizer.layout.geometry import ACTIV, GATPOLY, layer, units

ROOT = Path(__file__).resolve().parent.parent
PLACEMENTS = ROOT / "tech" / "placement"
STEP = template.GRID


@pytest.fixture(scope="module")
def kit_rules():
    return rules.load()


@pytest.fixture(scope="module")
def kit_template():
    return template.load()


def nmos(name, drain, gate, source, w=0.74, l=0.13):
    return styles.Device(name, "n", drain, gate, source, w, l)


def pmos(name, drain, gate, source, w=1.12, l=0.13):
    return styles.Device(name, "p", drain, gate, source, w, l)


def row(*placed):
    """Slots of one row from (device, left net, right net), in columns 0, 1, 2 and so on."""
    return {column: draw.Slot(device, left, right) for column, (device, left, right) in enumerate(placed)}


def schematic(slots, ports):
    devices = [slot.device for kind in draw.ROWS for slot in slots[kind].values()]
    return styles.Schematic("ys_test", ports, devices)


def make_cell(slots, ports, kit_template, kit_rules):
    return draw.Cell(schematic(slots, ports), slots, kit_template, kit_rules)


def stored(name):
    circuit = styles.schematic(name)
    return circuit, draw.read_placement(PLACEMENTS / f"{name}.json", circuit)


def breaks(placed):
    columns = sorted(placed)
    assert columns == list(range(len(columns)))
    return sum(placed[a].right != placed[b].left for a, b in zip(columns, columns[1:]))


# COLUMNS AND DIFFUSION
@pytest.mark.parametrize("n_length, p_length", [(0.58, 0.13), (0.13, 0.58)])
def test_column_takes_the_longer_gate(n_length, p_length, kit_template, kit_rules):
    slots = {"n": row((nmos("XN1", "Y", "A", "VSS", l=n_length), "VSS", "Y")),
             "p": row((pmos("XP1", "Y", "A", "VDD", l=p_length), "VDD", "Y"))}
    cell = make_cell(slots, ["A", "Y", "VDD", "VSS"], kit_template, kit_rules)
    assert cell.length(0) == pytest.approx(0.58)


def shared_supply(widths, kit_template, kit_rules):
    """Two NMOS on one contacted VSS terminal between columns 0 and 1."""
    first, second = widths
    slots = {"n": row((nmos("XN1", "Y", "A", "VSS", w=first), "Y", "VSS"),
                      (nmos("XN2", "Y", "B", "VSS", w=second), "VSS", "Y")),
             "p": {}}
    cell = make_cell(slots, ["A", "B", "Y", "VDD", "VSS"], kit_template, kit_rules)
    frame = cell.frame()
    terminal = next(terminal for terminal in frame.terminals if (terminal.left, terminal.right) == (0, 1))
    return cell, frame, terminal


@pytest.mark.parametrize("widths", [(0.74, 0.30), (0.30, 0.74), (0.20, 0.15), (0.15, 0.20)])
def test_contacted_activ_takes_the_wider_neighbour(widths, kit_template, kit_rules):
    _, _, terminal = shared_supply(widths, kit_template, kit_rules)
    least = kit_rules["Cnt.a"] + 2 * kit_rules["Cnt.c"]
    assert terminal.contacted
    assert terminal.height == pytest.approx(max(*widths, least))


@pytest.mark.parametrize("widths", [(0.74, 0.30), (0.30, 0.74)])
def test_step_clearance_only_beside_the_narrower_gate(widths, kit_template, kit_rules):
    cell, frame, terminal = shared_supply(widths, kit_template, kit_rules)
    plain = kit_rules["Cnt.f"] + kit_rules["Cnt.a"] / 2
    step = kit_rules["Gat.d"] + kit_rules["Cnt.c"] + kit_rules["Cnt.a"] / 2
    narrow = widths.index(min(widths))
    for column in (0, 1):
        gate = cell.slots["n"][column].device.l / 2
        expected = max(plain, step) if column == narrow else plain
        assert cell.side("n", column, terminal.height, terminal.net) - gate == pytest.approx(expected)

    # contact column clearances
    x = frame.columns
    assert terminal.x - x[0] >= cell.side("n", 0, terminal.height) - 1e-9
    assert x[1] - terminal.x >= cell.side("n", 1, terminal.height) - 1e-9


@pytest.mark.parametrize("widths", [(0.74, 0.30), (0.30, 0.74), (0.74, 0.74)])
def test_uncontacted_junction_gap(widths, kit_template, kit_rules):
    first, second = widths
    slots = {"n": row((nmos("XN1", "n1", "A", "VSS", w=first), "VSS", "n1"),
                      (nmos("XN2", "Y", "B", "n1", w=second), "n1", "Y")),
             "p": {}}
    cell = make_cell(slots, ["A", "B", "Y", "VDD", "VSS"], kit_template, kit_rules)
    terminals, bounds = cell.row_terminals("n")
    junction = next(terminal for terminal in terminals if terminal.net == "n1")
    assert not junction.contacted
    if first == second:
        gap = kit_rules["Gat.b"]
    else:
        gap = max(kit_rules["Gat.b"], kit_rules["Act.c"] + kit_rules["Gat.d"])
    lengths = (slots["n"][0].device.l + slots["n"][1].device.l) / 2
    assert bounds == [(0, 1, pytest.approx(lengths + gap))]


def boxes(canvas, pair):
    return [shape.box for shape in canvas.cell.shapes(layer(canvas.layout, pair)).each()]


@pytest.mark.parametrize("widths", [(0.74, 0.30), (0.30, 0.74)])
def test_wider_activ_steps_back_from_the_narrower_gate(widths, kit_template, kit_rules):
    first, second = widths
    slots = {"n": row((nmos("XN1", "n1", "A", "VSS", w=first), "VSS", "n1"),
                      (nmos("XN2", "Y", "B", "n1", w=second), "n1", "Y")),
             "p": {}}
    cell = make_cell(slots, ["A", "B", "Y", "VDD", "VSS"], kit_template, kit_rules)
    frame = cell.frame()
    canvas = draw.Canvas("ys_test")
    draw.draw_activ(canvas, cell, frame)
    x = frame.columns
    offset = kit_template["devices"]["offset"]
    half = 0.13 / 2

    def piece(column):
        width = widths[column]
        found = [item for item in boxes(canvas, ACTIV) if (item.bottom, item.top) == (units(offset), units(offset + width))
                 and item.left < units(x[column]) < item.right]
        assert len(found) == 1
        return found[0]

    step = kit_rules["Gat.d"] if first > second else 0.0
    assert piece(0).right == units(x[1] - half - step)
    step = kit_rules["Gat.d"] if second > first else 0.0
    assert piece(1).left == units(x[0] + half + step)


@pytest.mark.parametrize("n_length, p_length", [(0.13, 0.30), (0.30, 0.13)])
def test_poly_between_the_rows_takes_the_shorter_gate(n_length, p_length, kit_template, kit_rules):
    slots = {"n": row((nmos("XN1", "Y", "A", "VSS", l=n_length), "VSS", "Y")),
             "p": row((pmos("XP1", "Y", "A", "VDD", l=p_length), "VDD", "Y"))}
    cell, frame, route = draw.plan(schematic(slots, ["A", "Y", "VDD", "VSS"]), slots, kit_template, kit_rules)
    canvas = draw.Canvas("ys_test")
    draw.draw_poly(canvas, cell, frame, route)
    offset = kit_template["devices"]["offset"]
    low = offset + 0.74 + kit_rules["Gat.c"]
    high = kit_template["site"]["height"] - offset - 1.12 - kit_rules["Gat.c"]
    links = [item for item in boxes(canvas, GATPOLY) if (item.bottom, item.top) == (units(low), units(high))]
    assert [item.width() for item in links] == [units(min(n_length, p_length))]


@pytest.mark.parametrize("count", [2, 3])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_contacts_fill_the_terminal(count, kind, kit_template, kit_rules):
    full = round(count * kit_rules["Cnt.a"] + (count - 1) * kit_rules["Cnt.b"] + 2 * kit_rules["Cnt.c"], 3)
    for width, expected in ((full, count), (round(full - STEP, 3), count - 1)):
        if kind == "n":
            slots = {"n": row((nmos("XN1", "Y", "A", "VSS", w=width), "VSS", "Y")), "p": {}}
        else:
            slots = {"n": {}, "p": row((pmos("XP1", "Y", "A", "VDD", w=width), "VDD", "Y"))}
        cell = make_cell(slots, ["A", "Y", "VDD", "VSS"], kit_template, kit_rules)
        frame = cell.frame()
        draw.draw_activ(draw.Canvas("ys_test"), cell, frame)
        assert [len(terminal.contacts) for terminal in frame.terminals] == [expected, expected], width


# CHANNEL TRACKS
def channel(n_widths, p_widths, kit_template, kit_rules):
    slots = {"n": row((nmos("XN1", "Y", "A", "VSS", w=n_widths[0]), "Y", "VSS"),
                      (nmos("XN2", "Y", "B", "VSS", w=n_widths[1]), "VSS", "Y")),
             "p": row((pmos("XP1", "Y", "A", "VDD", w=p_widths[0]), "Y", "VDD"),
                      (pmos("XP2", "Y", "B", "VDD", w=p_widths[1]), "VDD", "Y"))}
    cell = make_cell(slots, ["A", "B", "Y", "VDD", "VSS"], kit_template, kit_rules)
    return draw.Router(cell, cell.frame()).tracks


@pytest.mark.parametrize("n_widths", [(0.30, 0.74), (0.74, 0.30)])
@pytest.mark.parametrize("p_widths", [(0.50, 1.12), (1.12, 0.50)])
def test_channel_follows_the_tallest_terminals(n_widths, p_widths, kit_template, kit_rules):
    tracks = channel(n_widths, p_widths, kit_template, kit_rules)
    assert tracks == channel((0.74, 0.74), (1.12, 1.12), kit_template, kit_rules)

    offset = kit_template["devices"]["offset"]
    margin = tracks[0] - offset - 0.74
    lower = channel((0.60, 0.60), (1.12, 1.12), kit_template, kit_rules)
    assert lower[0] == pytest.approx(offset + 0.60 + margin)

    top = kit_template["site"]["height"] - offset - 1.12 - margin
    pitch = tracks[1] - tracks[0]
    assert tracks[-1] <= top + 1e-9 < tracks[-1] + pitch
    assert len(channel((0.74, 0.74), (0.50, 0.50), kit_template, kit_rules)) > len(tracks)


def series_channel(widths, kit_template, kit_rules):
    nets = ["VSS", "n1", "n2", "Y"]
    devices = [nmos(f"XN{index + 1}", nets[index + 1], gate, nets[index], w=width)
               for index, (gate, width) in enumerate(zip("ABC", widths))]
    slots = {"n": row(*((device, device.source, device.drain) for device in devices)), "p": {}}
    cell = make_cell(slots, ["A", "B", "C", "Y", "VDD", "VSS"], kit_template, kit_rules)
    return draw.Router(cell, cell.frame()).tracks


def test_channel_clears_a_wide_device_between_uncontacted_junctions(kit_template, kit_rules):
    at_end = series_channel((0.74, 0.30, 0.30), kit_template, kit_rules)
    in_middle = series_channel((0.30, 0.74, 0.30), kit_template, kit_rules)
    assert in_middle[0] == pytest.approx(at_end[0])


# ROUTER
def bare_router(nets, kit_template, kit_rules, width=None):
    """A Router over a one-column cell whose nets the test sets."""
    slots = {"n": row((nmos("XN1", "Y", "A", "VSS"), "VSS", "Y")), "p": row((pmos("XP1", "Y", "A", "VDD"), "VDD", "Y"))}
    cell = make_cell(slots, ["A", "Y", "VDD", "VSS"], kit_template, kit_rules)
    frame = cell.frame(relaxed=True)
    router = draw.Router(cell, frame)
    router.nets = {net.name: net for net in nets}
    router.split = {}
    if width is not None:
        router.frame = draw.Frame(frame.columns, frame.terminals, width)
    return router


def stub_net(name, kind, x):
    net = draw.Net(name)
    net.stubs[kind].append(x)
    return net


@pytest.mark.parametrize("holder, trunk", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_stub_under_a_trunk_orders_the_tracks(holder, trunk, kind, kit_template, kit_rules):
    router = bare_router([stub_net(holder, kind, 1.0), draw.Net(trunk)], kit_template, kit_rules)
    strap = router.cell.strap
    track, _ = router.assign({holder: (1.0 - strap, 1.0 + strap), trunk: (0.5, 1.5)})
    if kind == "n":
        assert track[trunk] > track[holder]
    else:
        assert track[trunk] < track[holder]


@pytest.mark.parametrize("kind", ["n", "p"])
def test_stub_just_clear_of_a_trunk_shares_its_track(kind, kit_template, kit_rules):
    space = kit_rules["M1.b"]
    for shift, shared in ((0.0, True), (-STEP, False)):
        router = bare_router([], kit_template, kit_rules)
        strap = router.cell.strap
        x = round(1.5 + space + strap + shift, 3)
        router.nets = {"A": stub_net("A", kind, x), "B": draw.Net("B")}
        track, _ = router.assign({"A": (round(x - strap, 3), round(x + strap, 3)), "B": (0.5, 1.5)})
        assert (track["A"] == track["B"]) == shared, shift


@pytest.mark.parametrize("direction", [1, -1])
def test_through_closes_only_overlapping_stubs(direction, kit_template, kit_rules):
    router = bare_router([], kit_template, kit_rules)
    strap = router.cell.strap
    reach = 2 * strap + kit_rules["M1.b"]
    for apart, closed in ((round(reach - STEP, 3), True), (round(reach, 3), False)):
        other = round(1.0 + direction * apart, 3)
        net = stub_net("Y", "n", 1.0)
        net.stubs["p"].append(other)
        router.nets = {"Y": net}
        expected = [("Y", pytest.approx(min(1.0, other) - strap), pytest.approx(max(1.0, other) + strap))]
        assert router.through() == (expected if closed else []), apart


def test_pin_gets_no_track_across_a_through_net(kit_template, kit_rules):
    site = kit_template["site"]["width"]
    only = kit_template["tracks"]["metal2"]["offset"] + kit_template["tracks"]["metal2"]["pitch"]
    pin = stub_net("A", "n", round(only - site / 2 + STEP, 3))
    pin.pin = True
    blocker = stub_net("Y", "n", only)
    router = bare_router([pin, blocker], kit_template, kit_rules, width=2 * site)
    assert [x for _, x, _ in router.pin_options("A")] == [pytest.approx(only)]

    blocker.stubs["p"].append(only)
    assert router.pin_options("A") == []
    assert router.route() == (None, ["A"])


@pytest.mark.parametrize("first, second", [(0.70, 2.00), (2.00, 0.70)])
def test_pin_tracks_nearest_its_own_terminals_first(first, second, kit_template, kit_rules):
    pin = stub_net("A", "n", first)
    pin.stubs["p"].append(second)
    pin.pin = True
    router = bare_router([pin], kit_template, kit_rules, width=3.36)
    found = [x for _, x, _ in router.pin_options("A")]
    nearest = [min(abs(x - own) for own in (first, second)) for x in found]
    assert found[0] == pytest.approx(1.92)
    assert nearest == sorted(nearest)
    assert len(found) > 3


@pytest.mark.parametrize("n_gate, p_gate", [("A", "B"), ("B", "A")])
def test_split_column_puts_the_n_pad_below(n_gate, p_gate, kit_template, kit_rules):
    slots = {"n": row((nmos("XN1", "Y", n_gate, "VSS"), "VSS", "Y")), "p": row((pmos("XP1", "Y", p_gate, "VDD"), "VDD", "Y"))}
    cell, frame, route = draw.plan(schematic(slots, ["A", "B", "Y", "VDD", "VSS"]), slots, kit_template, kit_rules)
    apart = 2 * cell.pad + kit_rules["Gat.b"]
    y = {net: route.tracks[index] for net, index in route.track.items()}
    assert y[p_gate] - y[n_gate] >= apart - 1e-9

    router = draw.Router(cell, frame)
    spans = {net: (route.nets[net].lo, route.nets[net].hi) for net in (n_gate, p_gate)}
    base = route.tracks[0]
    router.tracks = [base, round(base + apart - STEP, 3)]
    assert router.assign(spans) == (None, None)
    router.tracks = [base, round(base + apart, 3)]
    assert router.assign(spans) == ({n_gate: 0, p_gate: 1}, {})


# PIN MATCHING
@pytest.mark.parametrize("options, starved", [
    ({"A": [0.48], "B": [0.48]}, ["B"]),
    ({"B": [0.48], "A": [0.48]}, ["B"]),
    ({"A": [0.48, 0.96], "B": [0.48]}, []),
    ({"B": [0.48], "A": [0.48, 0.96]}, []),
    ({"A": [0.48], "B": [0.48, 0.96]}, []),
    ({"B": [0.96, 0.48], "A": [0.48]}, []),
    ({"A": [0.48, 0.96], "B": [0.96, 0.48], "C": [0.48, 0.96]}, ["C"]),
])
def test_unmatched_pins(options, starved):
    assert draw.unmatched(options) == starved


# PLAN
@pytest.mark.parametrize("name, sites", [("ys_th22_1", 7), ("ys_inv_1", 3), ("ys_th23w2_1", 8)])
def test_plan_takes_the_narrowest_routed_frame(monkeypatch, name, sites, kit_template, kit_rules):
    routed = []
    route = draw.Router.route

    def recorded(router):
        found = route(router)
        if found[0] is not None:
            routed.append(router.frame.width)
        return found

    monkeypatch.setattr(draw.Router, "route", recorded)
    circuit, slots = stored(name)
    _, frame, _ = draw.plan(circuit, slots, kit_template, kit_rules)
    assert frame.width == pytest.approx(sites * kit_template["site"]["width"])
    assert frame.width == pytest.approx(min(routed))
    assert max(routed) > min(routed)


def test_pins_sit_on_distinct_metal2_tracks(tmp_path, kit_template, kit_rules):
    circuit, slots = stored("ys_th22_1")
    drawing = draw.draw_circuit(circuit, slots, tmp_path / "ys_th22_1.gds", kit_template, kit_rules)
    grid = kit_template["tracks"]["metal2"]
    assert sorted(drawing.pins) == ["A", "B", "Z"]
    columns = [(x - grid["offset"]) / grid["pitch"] for x, _ in drawing.pins.values()]
    assert columns == [pytest.approx(round(column)) for column in columns]
    assert len({round(column) for column in columns}) == len(columns)
    for net, (x, y) in drawing.pins.items():
        assert 0 < x < drawing.width
        assert y == drawing.tracks[net]


# BRIDGES THROUGH A SHARED GATE
def test_bridge_candidates_have_a_shared_gate_and_both_rows(kit_template, kit_rules):
    circuit, slots = stored("ys_th22d_1")
    assert draw.bridges(draw.Cell(circuit, slots, kit_template, kit_rules)) == ["Z", "Z_N"]

    # A and Y are contacted in both rows but gate no column in both, so neither is a candidate.
    slots = {"n": row((nmos("XN1", "Y", "A", "VSS"), "VSS", "Y"), (nmos("XN2", "A", "Y", "VSS"), "VSS", "A")),
             "p": row((pmos("XP1", "Y", "B", "VDD"), "VDD", "Y"), (pmos("XP2", "A", "A", "VDD"), "VDD", "A"))}
    cell = make_cell(slots, ["A", "B", "Y", "VDD", "VSS"], kit_template, kit_rules)
    assert draw.bridges(cell) == []


@pytest.mark.parametrize("name", ["ys_th22_1", "ys_th23w2_1", "ys_inv_1"])
def test_no_bridge_where_one_trunk_a_net_routes(name, kit_template, kit_rules):
    circuit, slots = stored(name)
    _, _, route = draw.plan(circuit, slots, kit_template, kit_rules)
    assert route.bridged == frozenset()
    assert all(net.base == net.name for net in route.nets.values())


def test_crossing_outputs_route_through_a_shared_gate(kit_template, kit_rules):
    circuit, slots = stored("ys_th22d_1")
    cell, frame, route = draw.plan(circuit, slots, kit_template, kit_rules)
    assert route.bridged == frozenset({"Z"})
    assert route.nets["Z"].stubs["p"] == [] and route.nets["Z:p"].stubs["n"] == []
    assert route.nets["Z"].stubs["n"] and route.nets["Z:p"].stubs["p"]

    # Z_N's trunk passes between Z's two trunks, over the column where Z's contacts meet.
    below, between, above = (route.tracks[route.track[name]] for name in ("Z", "Z_N", "Z:p"))
    assert below < between < above
    column = next(column for column, slot in slots["n"].items() if slot.device.gate == "Z")
    assert slots["p"][column].device.gate == "Z"
    x = frame.columns[column]
    assert (column, x) in route.nets["Z"].pads and (column, x) in route.nets["Z:p"].pads


def pad_contacts(gds, x, kit_rules):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layer(layout, GATPOLY))).merged()
    contacts = db.Region(top.begin_shapes_rec(layer(layout, draw.CONT)))
    column = db.Region(db.Box(units(x) - 1, -units(10), units(x) + 1, units(10)))
    return poly, contacts.interacting(column).interacting(poly)


def test_bridge_is_one_poly_shape_through_both_pads(tmp_path, kit_template, kit_rules):
    circuit, slots = stored("ys_th22d_1")
    cell, frame, route = draw.plan(circuit, slots, kit_template, kit_rules)
    draw.draw_circuit(circuit, slots, tmp_path / "ys_th22d_1.gds", kit_template, kit_rules)
    column = next(column for column, slot in slots["n"].items() if slot.device.gate == "Z")
    poly, pads = pad_contacts(tmp_path / "ys_th22d_1.gds", frame.columns[column], kit_rules)
    centres = sorted(round(box.bbox().center().y * draw.DBU, 3) for box in pads.each())
    assert centres == [pytest.approx(route.tracks[route.track[name]]) for name in ("Z", "Z:p")]
    assert poly.interacting(pads).count() == 1


@pytest.mark.parametrize("gap", [0, 1])
def test_close_bridge_pads_leave_no_poly_notch(gap, kit_template, kit_rules):
    circuit, slots = stored("ys_th22d_1")
    cell, frame, route = draw.plan(circuit, slots, kit_template, kit_rules)
    # Z's two trunks on neighbouring tracks, or one apart, whatever the other nets do there
    route.track["Z:p"] = route.track["Z"] + 1 + gap
    canvas = draw.Canvas(circuit.name)
    draw.draw_poly(canvas, cell, frame, route)
    poly = db.Region(canvas.cell.begin_shapes_rec(layer(canvas.layout, GATPOLY))).merged()
    column = next(column for column, slot in slots["n"].items() if slot.device.gate == "Z")
    x = units(frame.columns[column])
    near = poly & db.Region(db.Box(x - units(0.5), units(route.tracks[0] - 0.5), x + units(0.5), units(route.tracks[-1] + 0.5)))
    assert near.space_check(units(kit_rules["Gat.b"])).count() == 0
    assert near.notch_check(units(kit_rules["Gat.b"])).count() == 0


# EULER ORDER
def test_euler_order_of_th23w2_has_no_break(tmp_path, kit_template, kit_rules):
    circuit = styles.schematic("ys_th23w2_1", cells.cell("ys_th23w2_1"))
    slots = draw.euler_placement(circuit)
    placed = [slot.device.name for kind in draw.ROWS for slot in slots[kind].values()]
    assert sorted(placed) == sorted(device.name for device in circuit.devices)
    assert (breaks(slots["n"]), breaks(slots["p"])) == (0, 0)
    drawing = draw.draw_circuit(circuit, slots, tmp_path / "ys_th23w2_1.gds", kit_template, kit_rules)
    assert drawing.width > 0


def test_euler_order_breaks_unshared_diffusion():
    devices = [nmos("XN1", "a1", "A", "b1"), nmos("XN2", "a2", "B", "b2"), nmos("XN3", "a3", "C", "b3")]
    slots = draw.euler_placement(styles.Schematic("ys_test", ["A", "B", "C"], devices))
    assert breaks(slots["n"]) == 2
    assert slots["p"] == {}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (2, 0, 1)])
def test_euler_order_takes_the_fewest_breaks(order):
    devices = [nmos("XN1", "Y", "A", "n1"), nmos("XN2", "n1", "B", "VSS"), nmos("XN3", "a3", "C", "b3")]
    slots = draw.euler_placement(styles.Schematic("ys_test", ["A", "B", "C", "Y"], [devices[index] for index in order]))
    assert breaks(slots["n"]) == 1


def test_euler_order_finds_a_chain_of_six():
    nets = ["VSS", "n1", "n2", "n3", "n4", "n5", "Y"]
    devices = [nmos(f"XN{index + 1}", nets[index + 1], gate, nets[index]) for index, gate in enumerate("ABCDEF")]
    devices = devices[2:3] + devices[:2] + devices[3:]
    slots = draw.euler_placement(styles.Schematic("ys_test", [*"ABCDEF", "Y", "VSS"], devices))
    assert breaks(slots["n"]) == 0


# GARBLED PLACEMENTS
def moved(placement):
    placement["transistor_locations"]["NK"] = [5, 0]


def missing(placement):
    del placement["transistor_locations"]["NK"]
    del placement["transistor_nets"]["NK"]


def wrong_row(placement):
    placement["transistor_locations"]["NK"] = [5, 1]


def wrong_gate(placement):
    placement["transistor_nets"]["NK"] = ["Y", "A", "VSS"]


def wrong_diffusion(placement):
    placement["transistor_nets"]["NK"] = ["Y", "Z", "Y"]


def shared_column(placement):
    placement["transistor_locations"]["NK"] = [3, 0]


def no_locations(placement):
    del placement["transistor_locations"]


def garbled_entry(placement):
    placement["transistor_locations"]["NK"] = "two"


def unknown_net(placement):
    placement["transistor_nets"]["NK"] = ["Y", "Z", "GND"]


def th22_placement():
    return json.loads((PLACEMENTS / "ys_th22_1.json").read_text())


def test_stored_placement_reads():
    circuit = styles.schematic("ys_th22_1")
    slots = draw.slots_from_placement(circuit, th22_placement())
    assert (len(slots["n"]), len(slots["p"])) == (4, 4)
    moved_placement = th22_placement()
    moved(moved_placement)
    assert 5 in draw.slots_from_placement(circuit, moved_placement)["n"]


@pytest.mark.parametrize("garble, message", [
    (missing, "are not the schematic"),
    (wrong_row, "row 1"),
    (wrong_gate, "does not match"),
    (wrong_diffusion, "does not match"),
    (shared_column, "share column"),
    (no_locations, "no transistor_locations"),
    (garbled_entry, "garbled"),
    (unknown_net, "garbled"),
])
def test_garbled_placement_is_refused(tmp_path, garble, message):
    circuit = styles.schematic("ys_th22_1")
    placement = th22_placement()
    garble(placement)
    path = tmp_path / "ys_th22_1.json"
    path.write_text(json.dumps(placement))
    with pytest.raises(draw.DrawError, match=message):
        draw.read_placement(path, circuit)


def test_fractional_column_is_refused():
    placement = th22_placement()
    placement["transistor_locations"]["NK"] = [2.5, 0]
    with pytest.raises(draw.DrawError):
        draw.slots_from_placement(styles.schematic("ys_th22_1"), placement)


def test_missing_placement_file_is_refused(tmp_path):
    with pytest.raises(draw.DrawError, match="no stored placement"):
        draw.read_placement(tmp_path / "ys_th22_1.json", styles.schematic("ys_th22_1"))


def test_invalid_placement_json_is_refused(tmp_path):
    path = tmp_path / "ys_th22_1.json"
    path.write_text(json.dumps(th22_placement())[:-2])
    with pytest.raises(draw.DrawError):
        draw.read_placement(path, styles.schematic("ys_th22_1"))


# PLACEMENT CHECK
def test_placement_key_sees_moves_and_flips():
    original = th22_placement()
    shifted = copy.deepcopy(original)
    moved(shifted)
    flipped = copy.deepcopy(original)
    flipped["transistor_nets"]["NK"].reverse()
    relabelled = copy.deepcopy(original)
    relabelled["generated_by"] = "yardsizer place ys_th22_1 (another run)"
    unlabelled = copy.deepcopy(original)
    del unlabelled["generated_by"]

    key = cli.placement_key(original)
    assert cli.placement_key(shifted) != key
    assert cli.placement_key(flipped) != key
    assert cli.placement_key(relabelled) == key
    assert cli.placement_key(unlabelled) == key


# REPRODUCIBILITY
def build_library(folder):
    folder = Path(folder)
    kit_template = template.load()
    kit_rules = rules.load()
    for name, entry in cells.load().items():
        circuit = styles.schematic(name, entry, kit_template)
        raw = folder / "draw" / f"{name}.gds"
        if circuit.devices:
            draw.draw_circuit(circuit, cli.slots_of(name, entry, circuit), raw, kit_template, kit_rules)
        else:
            draw.draw_empty(circuit, entry.get("sites", 1), raw, kit_template)
        post.finish(raw, folder / "gds" / f"{name}.gds", name, circuit.ports, kit_template, kit_rules)


def geometry(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    regions = {}
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        regions[pair] = db.Region(cell.shapes(index))
        texts += [(pair, shape.text.string, shape.text.x, shape.text.y) for shape in cell.shapes(index).each() if shape.is_text()]
    return regions, sorted(texts)


def test_library_builds_the_same_twice(tmp_path):
    # Build in two interpreters with different hash seeds to expose any dependence on set order.
    folders = []
    for seed in ("1", "2"):
        folder = tmp_path / f"seed{seed}"
        environment = {**os.environ, "PYTHONHASHSEED": seed,
                       "PYTHONPATH": os.pathsep.join([str(ROOT / "tests"), str(ROOT), os.environ.get("PYTHONPATH", "")])}
        subprocess.run([sys.executable, "-c", "import sys, test_draw; test_draw.build_library(sys.argv[1])", str(folder)],
                       env=environment, check=True, cwd=ROOT)
        folders.append(folder)

    names = list(cells.load())
    assert names
    for name in names:
        first, first_texts = geometry(folders[0] / "gds" / f"{name}.gds", name)
        second, second_texts = geometry(folders[1] / "gds" / f"{name}.gds", name)
        assert set(first) == set(second), name
        for pair in first:
            assert (first[pair] ^ second[pair]).is_empty(), (name, pair)
        assert first_texts and first_texts == second_texts, name


def test_placement_check_refuses_a_placement_without_its_tables():
    with pytest.raises(cli.BuildError):
        cli.placement_key({"generated_by": "yardsizer place"})
    with pytest.raises(cli.BuildError):
        cli.placement_key({"transistor_locations": {}, "transistor_nets": {}})


def test_euler_search_stops_at_its_budget():
    devices = [styles.Device(f"XN{index}", "n", f"n{index}", "A", f"n{index + 1}", 0.74, 0.13) for index in range(9)]
    found = draw.chains(devices, budget=1000)
    assert found and all(len(order) == len(devices) for order in found)


# METAL2 TRUNKS
def interleaved(order, kit_template, kit_rules):
    """One N row whose contacts carry the internal nets a and b in the given order, left to right."""
    nets = list(order)
    devices = [(nmos(f"XN{index + 1}", right, f"G{index + 1}", left), left, right)
               for index, (left, right) in enumerate(zip(nets, nets[1:]))]
    slots = {"n": row(*devices), "p": {}}
    ports = [f"G{index + 1}" for index in range(len(devices))] + ["VDD", "VSS"]
    return schematic(slots, ports), slots


def test_alternating_contacts_take_one_metal2_trunk(tmp_path, kit_template, kit_rules):
    circuit, slots = interleaved("abab", kit_template, kit_rules)
    with pytest.raises(draw.DrawError, match="with Metal1 alone .*a and b cross on Metal1"):
        draw.plan(circuit, slots, kit_template, kit_rules, trunks=0)
    _, _, route = draw.plan(circuit, slots, kit_template, kit_rules)
    assert len(route.wires) == 1
    drawing = draw.draw_circuit(circuit, slots, tmp_path / "ys_test.gds", kit_template, kit_rules)
    assert list(drawing.metal2) == list(route.wires) and all(area > 0 for area in drawing.metal2.values())


def test_contacts_in_order_take_no_metal2_trunk(tmp_path, kit_template, kit_rules):
    circuit, slots = interleaved("aabb", kit_template, kit_rules)
    _, _, route = draw.plan(circuit, slots, kit_template, kit_rules)
    assert route.wires == {} and not any(net.metal2 for net in route.nets.values())
    drawing = draw.draw_circuit(circuit, slots, tmp_path / "ys_test.gds", kit_template, kit_rules)
    assert drawing.metal2 == {}


@pytest.mark.parametrize("name", ["ys_th22_1", "ys_th23w2_1", "ys_th22d_1", "ys_inv_1"])
def test_cells_that_route_on_metal1_get_no_trunk(name, kit_template, kit_rules):
    circuit, slots = stored(name)
    _, _, route = draw.plan(circuit, slots, kit_template, kit_rules)
    assert route.wires == {}


def test_too_few_trunks_allowed_fails_in_one_line(kit_template, kit_rules):
    circuit, slots = stored("ys_thand0_1")
    _, _, route = draw.plan(circuit, slots, kit_template, kit_rules)
    assert len(route.wires) == 2
    with pytest.raises(draw.DrawError) as caught:
        draw.plan(circuit, slots, kit_template, kit_rules, trunks=1)
    assert "\n" not in str(caught.value)
    assert str(caught.value).startswith("ys_thand0_1: no routing found between the rows for this placement "
                                        "with up to 1 Metal2 trunk")


@pytest.mark.parametrize("found, picked", [
    ([(1, 3.36, 0, 0, [], 0.4, "one trunk"), (0, 3.84, 1, 1, [], 0.0, "none")], "none"),
    ([(0, 3.84, 1, 1, [], 0.0, "none"), (1, 3.36, 0, 0, [], 0.4, "one trunk")], "none"),
    ([(2, 3.36, 0, 0, [], 0.8, "two"), (1, 4.32, 0, 0, [], 0.9, "one")], "one"),
    ([(1, 4.32, 0, 0, [], 0.9, "one"), (2, 3.36, 0, 0, [], 0.8, "two")], "one"),
    ([(1, 3.36, 0, 0, [], 0.9, "more"), (1, 3.36, 0, 0, [], 0.4, "less")], "less"),
    ([(1, 3.36, 0, 0, [], 0.4, "less"), (1, 3.36, 0, 0, [], 0.9, "more")], "less"),
])
def test_fewest_trunks_first(found, picked):
    assert draw.fewest(found)[-1] == picked


def one_trunk(kit_template, kit_rules):
    circuit, slots = interleaved("abab", kit_template, kit_rules)
    cell, frame, route = draw.plan(circuit, slots, kit_template, kit_rules)
    (net, shapes), = route.wires.items()
    router = draw.Router(cell, frame, route.bridged, frozenset([net]))
    return router, route, shapes


def test_trunk_keeps_the_metal2_space_from_a_pin_site(kit_template, kit_rules):
    router, route, shapes = one_trunk(kit_template, kit_rules)
    trunk = max(shapes, key=lambda shape: shape[2] - shape[0])
    half = kit_rules["V1.a"] / 2 + kit_rules["Vn.c1"]
    clear = round(trunk[2] + kit_rules["Mn.b"] + half, 3)
    track = dict(route.track)
    pin = next(name for name in route.nets if name.startswith("G"))
    track[pin] = next(index for index, y in enumerate(route.tracks) if abs(y - (trunk[1] + trunk[3]) / 2) < 1e-6)
    router.levels = [route.tracks[track[pin]]]          # the trunk may take its own height alone
    assert router.wires(track, {pin: clear}) is not None
    assert router.wires(track, {pin: round(clear - STEP, 3)}) is None


@pytest.mark.parametrize("inside, clear", [(0.0, True), (STEP, False)])
@pytest.mark.parametrize("axis", [0, 1])
def test_metal2_space_along_either_axis(axis, inside, clear, kit_template, kit_rules):
    router, _, _ = one_trunk(kit_template, kit_rules)
    first = (0.0, 0.0, 1.0, 0.2)
    gap = kit_rules["Mn.b"] - inside
    second = (1.0 + gap, 0.0, 2.0, 0.2) if axis == 0 else (0.0, 0.2 + gap, 1.0, 0.4 + gap)
    assert router.clear(first, second) == clear
    assert router.clear(second, first) == clear


def test_metal2_cells_draw_as_committed(tmp_path):
    # The cells that routed on Metal1 before the trunk search came in are drawn as their committed views.
    names = ["ys_th22_1", "ys_th23w2_1", "ys_th22d_1", "ys_inv_1", "ys_tap_1", "ys_fill_1", "ys_fill_2"]
    cli.build(names, out=tmp_path)
    for name in names:
        for folder, suffix in (("lef", "lef"), ("cells", "spice"), ("verilog", "v")):
            built = (tmp_path / folder / f"{name}.{suffix}").read_text()
            assert built == (ROOT / folder / f"{name}.{suffix}").read_text(), f"{folder}/{name}.{suffix}"
        assert "Metal2" not in (tmp_path / "lef" / f"{name}.lef").read_text()


def test_metal2_trunk_is_an_obstruction_in_the_lef(tmp_path):
    cli.build(["ys_th23_1"], out=tmp_path)
    text = (tmp_path / "lef" / "ys_th23_1.lef").read_text()
    pins, _, obstructions = text.partition("  OBS\n")
    assert "Metal2" not in pins
    metal2 = obstructions.split("    LAYER Metal2 ;\n")[1].split("  END")[0]
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "ys_th23_1.gds"))
    drawn = db.Region(layout.top_cell().begin_shapes_rec(layer(layout, draw.METAL2))).merged()
    written = db.Region()
    for line in metal2.strip().splitlines():
        left, bottom, right, top = (units(float(value)) for value in line.split()[1:5])
        written.insert(db.Box(left, bottom, right, top))
    assert not drawn.is_empty() and (written.merged() ^ drawn).is_empty()
