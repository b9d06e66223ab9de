from pathlib import Path

from yardsizer import tomlfile

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "tech" / "cells.toml"
STYLES = ("semi-static", "differential", "static", "no logic")
GENERATORS = ("lclayout", "draw")


class CellError(ValueError):
    pass


def load(path=CELLS_FILE):
    table = tomlfile.read(path, CellError, "cell table")
    for name, entry in table.items():
        if not name.startswith("ys_"):
            raise CellError(f"{name}: cell names start with ys_")
        if entry.get("style") not in STYLES:
            raise CellError(f"{name}: unknown style {entry.get('style')!r}")
        if entry.get("generator") not in GENERATORS:
            raise CellError(f"{name}: unknown generator {entry.get('generator')!r}")
        if not entry.get("reason"):
            raise CellError(f"{name}: the generator needs a written reason")
    return table


def cell(name, path=CELLS_FILE):
    table = load(path)
    if name not in table:
        raise CellError(f"no cell {name} in {path}")
    return table[name]
