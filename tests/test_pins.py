import copy

import klayout.db as db
import pytest

from yardsizer import rules, template
from yardsizer.layout import pins
from yardsizer.layout.geometry import METAL1, METAL1_PIN, METAL1_TEXT, METAL2, PR_BOUNDARY, box, layer, units

WIDTH = 1.92
HEIGHT = 5.04
STEP = template.GRID


@pytest.fixture(scope="module")
def kit_rules():
    return rules.load()


@pytest.fixture(scope="module")
def drawn():
    return template.load()


@pytest.fixture(scope="module")
def track(drawn):
    grid = drawn["tracks"]["metal2"]
    return lambda k: grid["offset"] + k * grid["pitch"]


def enclosure(kit_rules, turned=False):
    """Half sizes of the Via1 metal enclosure, V1.c1 across the track unless turned."""
    across, along = ("V1.c", "V1.c1") if turned else ("V1.c1", "V1.c")
    return kit_rules["V1.a"] / 2 + kit_rules[across], kit_rules["V1.a"] / 2 + kit_rules[along]


def cell_with(pin_boxes, width=WIDTH, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ys_test")
    if boundary:
        cell.shapes(layer(layout, PR_BOUNDARY)).insert(box(0, 0, width, HEIGHT))
    for net, boxes in pin_boxes.items():
        for shape in boxes:
            cell.shapes(layer(layout, METAL1)).insert(box(*shape))
            cell.shapes(layer(layout, METAL1_PIN)).insert(box(*shape))
        left, bottom, right, top = boxes[0]
        centre = db.Point(units((left + right) / 2), units((bottom + top) / 2))
        cell.shapes(layer(layout, METAL1_TEXT)).insert(db.Text(net, db.Trans(centre)))
    return layout, cell


def with_metal2(layout, cell, shape):
    cell.shapes(layer(layout, METAL2)).insert(box(*shape))


def via_box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def check(pin_boxes, ports, drawn, kit_rules, **options):
    layout, cell = cell_with(pin_boxes, **options)
    return pins.check(layout, cell, ports, drawn, kit_rules)


# ON THE TRACK
@pytest.mark.parametrize("turned", [False, True])
def test_pin_holds_a_via_exactly(drawn, kit_rules, track, turned):
    half_x, half_y = enclosure(kit_rules, turned)
    found = check({"A": [via_box(track(2), 2.0, half_x, half_y)]}, ["A"], drawn, kit_rules)
    assert found["A"] == pytest.approx((track(2), 2.0))


def test_short_across_the_track(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    left, bottom, right, top = via_box(track(2), 2.0, half_x, half_y)
    with pytest.raises(pins.PinError, match="pin A can't hold"):
        check({"A": [(left + STEP, bottom, right, top)]}, ["A"], drawn, kit_rules)


def test_short_along_the_track(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    left, bottom, right, top = via_box(track(2), 2.0, half_x, half_y)
    with pytest.raises(pins.PinError, match="pin A can't hold"):
        check({"A": [(left, bottom, right, top - STEP)]}, ["A"], drawn, kit_rules)


def test_via_only_between_tracks(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    between = (track(2) + track(3)) / 2
    with pytest.raises(pins.PinError, match="pin A can't hold"):
        check({"A": [via_box(between, 2.0, half_x, half_y)]}, ["A"], drawn, kit_rules)


def test_pin_spanning_a_concave_corner(drawn, kit_rules, track):
    # an L whose arms are each too short, but whose corner holds the via
    half_x, half_y = enclosure(kit_rules)
    left, bottom, right, top = via_box(track(2), 2.0, half_x, half_y)
    arms = [(left, bottom, right, 2.0), (left, 2.0, right + 0.5, top)]
    assert check({"A": arms}, ["A"], drawn, kit_rules)["A"] == pytest.approx((track(2), 2.0))


@pytest.mark.parametrize("lower, upper", [(0.4, 0.8), (0.8, 0.4)])
def test_via_goes_to_the_longer_run(drawn, kit_rules, track, lower, upper):
    # two runs on one track, joined beside it
    half_x, _ = enclosure(kit_rules)
    x = track(2)
    runs = [(x - half_x, 1.0, x + half_x, 1.0 + lower),
            (x - half_x, 3.0, x + half_x, 3.0 + upper),
            (x + half_x, 1.0, x + half_x + 0.3, 3.0 + upper)]
    _, y = check({"A": runs}, ["A"], drawn, kit_rules)["A"]
    assert (y > 2.0) == (upper > lower)


# AT THE CELL'S EDGE
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("past, fits", [(0.0, True), (STEP, False)])
def test_enclosure_at_the_cell_edge(drawn, kit_rules, side, past, fits):
    half_x, half_y = enclosure(kit_rules)
    x = half_x - past if side == "left" else WIDTH - half_x + past
    shifted = copy.deepcopy(drawn)
    shifted["tracks"]["metal2"]["offset"] = x
    layout, cell = cell_with({"A": [via_box(x, 2.0, half_x, half_y)]})
    if fits:
        assert pins.check(layout, cell, ["A"], shifted, kit_rules)["A"] == pytest.approx((x, 2.0))
    else:
        with pytest.raises(pins.PinError, match="pin A can't hold"):
            pins.check(layout, cell, ["A"], shifted, kit_rules)


def test_track_on_the_cell_edge(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    with pytest.raises(pins.PinError, match="pin A can't hold"):
        check({"A": [via_box(track(0), 2.0, half_x, half_y)]}, ["A"], drawn, kit_rules)


# SHARED TRACKS
def test_two_pins_on_one_track(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    shapes = {"A": [via_box(track(2), 1.5, half_x, half_y)], "B": [via_box(track(2), 3.5, half_x, half_y)]}
    with pytest.raises(pins.PinError, match=r"pins A, B need 2 Metal2 tracks but can only reach 1"):
        check(shapes, ["A", "B", "VDD", "VSS"], drawn, kit_rules)


@pytest.mark.parametrize("ports", [["A", "B"], ["B", "A"]])
def test_pin_moves_to_a_free_track(drawn, kit_rules, track, ports):
    half_x, half_y = enclosure(kit_rules)
    shapes = {"A": [via_box(track(2), 1.5, half_x, half_y)],
              "B": [(track(2) - half_x, 3.5 - half_y, track(3) + half_x, 3.5 + half_y)]}
    found = check(shapes, ports, drawn, kit_rules)
    assert found["A"] == pytest.approx((track(2), 1.5))
    assert found["B"] == pytest.approx((track(3), 3.5))


def test_only_the_crowded_pins_are_named(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    shapes = {"A": [via_box(track(1), 1.5, half_x, half_y)],
              "B": [via_box(track(1), 3.5, half_x, half_y)],
              "C": [via_box(track(3), 2.5, half_x, half_y)]}
    with pytest.raises(pins.PinError, match=r"pins A, B need") as error:
        check(shapes, ["C", "A", "B"], drawn, kit_rules)
    assert "C" not in str(error.value).split(":")[1]


# SUPPLIES AND MISSING PINS
def test_supplies_are_skipped(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    found = check({"A": [via_box(track(2), 2.0, half_x, half_y)]}, ["A", "VDD", "VSS"], drawn, kit_rules)
    assert set(found) == {"A"}


def test_port_without_label(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    with pytest.raises(pins.PinError, match="no Metal1 label for pin B"):
        check({"A": [via_box(track(2), 2.0, half_x, half_y)]}, ["A", "B"], drawn, kit_rules)


def test_label_without_pin_shape(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    layout, cell = cell_with({"A": [via_box(track(2), 2.0, half_x, half_y)]})
    cell.shapes(layer(layout, METAL1_PIN)).clear()
    with pytest.raises(pins.PinError, match="no Metal1 pin shape under the label of pin A"):
        pins.check(layout, cell, ["A"], drawn, kit_rules)


def test_pin_shape_without_metal(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    layout, cell = cell_with({"A": [via_box(track(2), 2.0, half_x, half_y)]})
    cell.shapes(layer(layout, METAL1)).clear()
    with pytest.raises(pins.PinError, match="pin A"):
        pins.check(layout, cell, ["A"], drawn, kit_rules)


def test_missing_boundary(drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    with pytest.raises(pins.PinError, match="no prBoundary"):
        check({"A": [via_box(track(2), 2.0, half_x, half_y)]}, ["A"], drawn, kit_rules, boundary=False)


@pytest.mark.parametrize("grid", [{}, {"pitch": 0.48}, {"pitch": 0.0, "offset": 0.0}, {"pitch": "wide", "offset": 0.0}])
def test_garbled_track_grid(drawn, kit_rules, track, grid):
    half_x, half_y = enclosure(kit_rules)
    garbled = copy.deepcopy(drawn)
    garbled["tracks"]["metal2"] = grid
    layout, cell = cell_with({"A": [via_box(track(2), 2.0, half_x, half_y)]})
    with pytest.raises((pins.PinError, template.TemplateError)):
        pins.check(layout, cell, ["A"], garbled, kit_rules)


# FROM A FILE
def test_check_file(tmp_path, drawn, kit_rules, track):
    half_x, half_y = enclosure(kit_rules)
    layout, _ = cell_with({"A": [via_box(track(2), 2.0, half_x, half_y)]})
    path = tmp_path / "ys_test.gds"
    layout.write(str(path))
    assert pins.check_file(path, "ys_test", ["A", "VSS"], drawn, kit_rules) == {"A": pytest.approx((track(2), 2.0))}
    with pytest.raises(pins.PinError, match="no cell ys_other"):
        pins.check_file(path, "ys_other", ["A"], drawn, kit_rules)


def test_missing_file(tmp_path, drawn, kit_rules):
    with pytest.raises(pins.PinError, match="no GDS file there"):
        pins.check_file(tmp_path / "none.gds", "ys_test", ["A"], drawn, kit_rules)


def test_garbled_file(tmp_path, drawn, kit_rules):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(pins.PinError, match="can't be read"):
        pins.check_file(path, "ys_test", ["A"], drawn, kit_rules)


# THE CELL'S OWN METAL2
# A Metal2 trunk inside the cell keeps the Metal2 space from the Metal2 of a Via1 at the pin's site, which
# is taken as the square that holds the endcap on all four sides.
@pytest.mark.parametrize("direction", ["beside", "above"])
@pytest.mark.parametrize("inside, usable", [(0.0, True), (STEP, False)])
def test_metal2_trunk_near_the_via_site(drawn, kit_rules, track, direction, inside, usable):
    half_x, half_y = enclosure(kit_rules)
    x, y = track(2), 2.0
    reach = kit_rules["V1.a"] / 2 + kit_rules["Vn.c1"] + kit_rules["Mn.b"] - inside
    layout, cell = cell_with({"A": [via_box(x, y, half_x, half_y)]})
    if direction == "beside":
        trunk = (x + reach, y - 0.1, x + reach + 0.8, y + 0.1)
    else:
        trunk = (x - 0.4, y + reach, x + 0.4, y + reach + 0.2)
    with_metal2(layout, cell, trunk)
    if usable:
        assert pins.check(layout, cell, ["A"], drawn, kit_rules)["A"] == pytest.approx((x, y))
    else:
        with pytest.raises(pins.PinError, match="pin A can't hold"):
            pins.check(layout, cell, ["A"], drawn, kit_rules)
