from pathlib import Path

from yardsizer import tomlfile

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "tech" / "cells.toml"
STYLES = ("semi-static", "differential", "static", "no logic")
PLACEMENTS = ("lclayout", "euler")


class CellError(ValueError):
    pass


def load(path=CELLS_FILE):
    table = tomlfile.read(path, CellError, "cell table")
    for name, entry in table.items():
        if not name.startswith("ys_"):
            raise CellError(f"{name}: cell names start with ys_")
        if entry.get("style") not in STYLES:
            raise CellError(f"{name}: unknown style {entry.get('style')!r}")
        if entry.get("style") != "no logic":
            if entry.get("placement") not in PLACEMENTS:
                raise CellError(f"{name}: unknown placement {entry.get('placement')!r}")
            if not entry.get("reason"):
                raise CellError(f"{name}: the placement needs a written reason")
    return table


def cell(name, path=CELLS_FILE):
    table = load(path)
    if name not in table:
        raise CellError(f"no cell {name} in {path}")
    return table[name]
