import math
from pathlib import Path

import klayout.db as db
import pytest

from yardsizer.bench import upset
from yardsizer.layout import spacing
from yardsizer.layout.geometry import (ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, PSD, box, layer, region,
                                       units, write_gds)
from yardsizer.layout.spacing import SpacingError

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
HOLDING = ("ys_th22_1", "ys_th23w2_1", "ys_th23_1", "ys_th33_1", "ys_thand0_1", "ys_th22d_1")


def rect(left, bottom, right, top):
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


# PLANE GEOMETRY

def test_boxes_side_by_side():
    assert spacing.least_distance([rect(0, 0, 100, 100)], [rect(250, 0, 350, 100)]) == 150


def test_corner_to_corner():
    assert spacing.least_distance([rect(0, 0, 100, 100)], [rect(130, 140, 200, 200)]) == pytest.approx(50)
    assert spacing.least_distance([rect(0, 0, 100, 100)], [rect(-20, 103, -5, 150)]) == pytest.approx(math.hypot(5, 3))


def test_one_unit_apart():
    assert spacing.least_distance([rect(0, 0, 100, 100)], [rect(101, -50, 200, 50)]) == 1


def test_segments():
    assert spacing.segment_distance((0, 0), (10, 10), (0, 10), (10, 0)) == 0
    assert spacing.segment_distance((0, 0), (10, 0), (3, 4), (8, 4)) == 4
    assert spacing.segment_distance((0, 0), (10, 0), (20, 0), (30, 0)) == 10
    assert spacing.segment_distance((0, 0), (10, 0), (5, 0), (30, 0)) == 0


@pytest.mark.parametrize("other", [
    rect(50, 50, 150, 150),
    rect(100, 0, 200, 100),
    rect(100, 100, 200, 200),
    rect(20, 20, 80, 80),
    rect(-50, -50, 150, 150),
], ids=["overlap", "edge", "corner", "inside", "around"])
def test_touching_or_overlapping_is_a_short(other):
    with pytest.raises(SpacingError, match="touch or overlap"):
        spacing.least_distance([rect(0, 0, 100, 100)], [other])


def test_nothing_to_measure():
    with pytest.raises(SpacingError, match="no polygons"):
        spacing.least_distance([], [rect(0, 0, 100, 100)])


def test_least_of_unequal_pairs():
    near = rect(0, 0, 100, 100)
    firsts = [near, rect(-900, 0, -800, 100), [(0, 500), (300, 500), (0, 800)]]
    nearest = rect(100, 137, 400, 300)
    seconds = [nearest, rect(1000, 0, 1100, 100), rect(-400, -700, -300, -600)]
    for ones, others in ((firsts, seconds), (firsts[::-1], seconds[::-1])):
        assert spacing.least_distance(ones, others) == 37
        assert spacing.least_distance(others, ones) == 37


# SYNTHETIC CELLS

def shape(layout, cell, pair, *corners):
    cell.shapes(layer(layout, pair)).insert(box(*corners))


def label(layout, cell, net, x, y):
    cell.shapes(layer(layout, METAL1_TEXT)).insert(db.Text(net, db.Trans(units(x), units(y))))


def contacted(layout, cell, net, left, bottom):
    """A 0.5 um square of diffusion with one contact and its Metal1, labelled net unless net is None."""
    shape(layout, cell, ACTIV, left, bottom, left + 0.5, bottom + 0.5)
    shape(layout, cell, CONT, left + 0.17, bottom + 0.17, left + 0.33, bottom + 0.33)
    shape(layout, cell, METAL1, left + 0.12, bottom + 0.1, left + 0.38, bottom + 0.4)
    if net:
        label(layout, cell, net, left + 0.25, bottom + 0.25)


def save(layout, path):
    write_gds(layout, path)
    return path


def pair_cell(tmp_path, nets=("Z", "Z_N"), name="ys_pair"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    contacted(layout, cell, nets[0], 0, 0)
    contacted(layout, cell, nets[1], 1.2, 0.3)
    return save(layout, tmp_path / "pair.gds")


def inverter_cell(tmp_path):
    """An inverter from Y to Z, and a lone contacted diffusion on Y at its left."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ys_inverter")

    # devices
    shape(layout, cell, ACTIV, 0, 0, 1.0, 0.5)
    shape(layout, cell, ACTIV, 0, 2.0, 1.0, 2.5)
    shape(layout, cell, PSD, -0.1, 1.9, 1.1, 2.6)
    shape(layout, cell, GATPOLY, 0.4, -0.2, 0.53, 2.7)

    # rails and output
    for net, bottom in (("VSS", 0), ("VDD", 2.0)):
        shape(layout, cell, CONT, 0.1, bottom + 0.17, 0.26, bottom + 0.33)
        shape(layout, cell, METAL1, 0.05, bottom + 0.1, 0.31, bottom + 0.4)
        label(layout, cell, net, 0.18, bottom + 0.25)
        shape(layout, cell, CONT, 0.7, bottom + 0.17, 0.86, bottom + 0.33)
    shape(layout, cell, METAL1, 0.65, 0.1, 0.91, 2.4)
    label(layout, cell, "Z", 0.78, 1.2)

    # input
    shape(layout, cell, GATPOLY, 0.1, 1.1, 0.53, 1.4)
    shape(layout, cell, CONT, 0.2, 1.17, 0.36, 1.33)
    shape(layout, cell, METAL1, -0.9, 1.1, 0.42, 1.4)
    shape(layout, cell, METAL1, -0.9, 0.1, -0.6, 1.4)
    contacted(layout, cell, None, -1.0, 0)
    return save(layout, tmp_path / "inverter.gds")


def test_labelled_pair(tmp_path):
    found = spacing.node_spacing(pair_cell(tmp_path), "ys_pair", ("Z", "Z_N"))
    assert found == spacing.Spacing("Z", "Z_N", 0.7)


def test_inverter_input(tmp_path):
    # Y diffusion ends at x = -0.5, Z diffusion starts at the gate's right edge x = 0.53
    found = spacing.node_spacing(inverter_cell(tmp_path), "ys_inverter", ("Y", "Z"))
    assert found == spacing.Spacing("Y", "Z", 1.03)


@pytest.mark.parametrize("nodes", [("Z",), ("Y", "Z", "Z_N")])
def test_two_nodes_only(tmp_path, nodes):
    with pytest.raises(SpacingError, match="two nodes"):
        spacing.node_spacing(pair_cell(tmp_path), "ys_pair", nodes)


# BAD INPUTS

def test_missing_file(tmp_path):
    with pytest.raises(SpacingError, match="no GDS file there"):
        spacing.node_spacing(tmp_path / "ys_pair.gds", "ys_pair", ("Z", "Z_N"))


def test_no_such_cell(tmp_path):
    with pytest.raises(SpacingError, match="no cell ys_other"):
        spacing.node_spacing(pair_cell(tmp_path), "ys_other", ("Z", "Z_N"))


def test_garbled_file(tmp_path):
    path = tmp_path / "ys_pair.gds"
    path.write_bytes(b"HEADER\x00\x06 not a stream at all\n" * 40)
    with pytest.raises(SpacingError, match="can't be read as GDS"):
        spacing.node_spacing(path, "ys_pair", ("Z", "Z_N"))


def test_missing_label(tmp_path):
    with pytest.raises(SpacingError, match="no net carries the Metal1 label Z_N"):
        spacing.node_spacing(pair_cell(tmp_path, ("Z", None)), "ys_pair", ("Z", "Z_N"))


def test_no_inverter_on_the_output(tmp_path):
    with pytest.raises(SpacingError, match="net Y not found; 0 gate nets"):
        spacing.node_spacing(pair_cell(tmp_path), "ys_pair", ("Y", "Z"))


def test_node_without_diffusion(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ys_pair")
    contacted(layout, cell, "Z", 0, 0)
    shape(layout, cell, METAL1, 2.0, 0, 2.5, 0.5)
    label(layout, cell, "Z_N", 2.25, 0.25)
    with pytest.raises(SpacingError, match="net Z_N has no diffusion"):
        spacing.node_spacing(save(layout, tmp_path / "pair.gds"), "ys_pair", ("Z", "Z_N"))


# BUILT CELLS

@pytest.mark.parametrize("name", HOLDING)
def test_built_cell(name):
    found = spacing.node_spacing(GDS / f"{name}.gds", name, upset.storage_nodes(name))
    assert found.distance_um > 0


def contacted_diffusion(layout, cell, metal):
    """Diffusion under contacts of the given Metal1, found by region operations alone."""
    diffusion = (region(cell, layout, ACTIV) - region(cell, layout, GATPOLY)).merged()
    return diffusion.interacting(region(cell, layout, CONT).interacting(metal))


def test_second_opinion_on_th22():
    layout = db.Layout()
    layout.read(str(GDS / "ys_th22_1.gds"))
    cell = layout.cell("ys_th22_1")
    metal = region(cell, layout, METAL1).merged()
    texts = db.Texts(cell.begin_shapes_rec(layer(layout, METAL1_TEXT)))

    # This cell has no Metal2, and Y is its only Metal1 without a label that reaches diffusion.
    assert region(cell, layout, METAL2).is_empty()
    z = contacted_diffusion(layout, cell, metal.interacting(texts.with_text("Z", False)))
    bare = [db.Region(polygon) for polygon in metal.not_interacting(texts).each()]
    y = [diffusion for diffusion in (contacted_diffusion(layout, cell, piece) for piece in bare) if diffusion.count()]
    assert len(y) == 1 and not z.is_empty()

    pairs = y[0].separation_check(z, units(5), False, db.Metrics.Euclidian)
    least = min(pair.distance() for pair in pairs.each()) * layout.dbu
    assert spacing.node_spacing(GDS / "ys_th22_1.gds", "ys_th22_1", ("Y", "Z")).distance_um == pytest.approx(least, abs=0.001)
