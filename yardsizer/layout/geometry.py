from pathlib import Path

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

DBU = 0.001


def units(value):
    return int(round(value / DBU))


def box(left, bottom, right, top):
    return db.Box(units(left), units(bottom), units(right), units(top))


def layer(layout, pair):
    return layout.layer(*pair)


def region(cell, layout, pair):
    return db.Region(cell.begin_shapes_rec(layer(layout, pair)))


def read_cell(path, name, error):
    """The layout of a GDS file and its cell of that name; error is raised where either is missing or unreadable."""
    if not Path(path).is_file():
        raise error(f"{path}: no GDS file there")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path} can't be read as GDS: {problem}") from None
    if not layout.has_cell(name):
        raise error(f"{path}: no cell {name}")
    return layout, layout.cell(name)


def write_gds(layout, target):
    # without timestamps, so that two builds of one source give the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(target), options)
