import math
import re
from pathlib import Path

from yardsizer import gates, tomlfile
from yardsizer import template as cell_template
from yardsizer.errors import InputError, shown

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "tech" / "cells.toml"
STYLES = ("semi-static", "differential", "static", "no logic")
PLACEMENTS = ("lclayout", "euler")
NAME = re.compile(r"ys_[a-z0-9_]+")
GRID = cell_template.GRID

# KEYS OF EACH STYLE
SIZES = {
    "semi-static": ("set_nmos", "reset_pmos", "output_nmos", "output_pmos", "keeper_nmos", "keeper_pmos"),
    "differential": ("set_nmos", "reset_nmos", "cross_nmos", "cross_pmos"),
    "static": ("output_nmos", "output_pmos"),
    "no logic": (),
}
REQUIRED = {
    "semi-static": ("style", "gate", "placement", "reason"),
    "differential": ("style", "gate", "placement", "reason"),
    "static": ("style", "function", "placement", "reason"),
    "no logic": ("style", "function"),
}
OPTIONAL = {"semi-static": ("reset_order", "set_nmos_by_input", "reset_pmos_by_input"), "no logic": ("sites",)}
BY_INPUT = ("set_nmos_by_input", "reset_pmos_by_input")
FUNCTIONS = {"static": ("inverter",), "no logic": ("tap", "fill")}


class CellError(InputError):
    pass


def read(path=CELLS_FILE):
    """The cell table as written, with nothing checked but its syntax."""
    table = tomlfile.read(path, CellError, "cell table")
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise CellError(f"{shown(path)}: {name}: must be a table of keys, as [{name}]")
    return table


def row_limits(template):
    devices = template["devices"]
    top = template["site"]["height"] - devices["offset"]
    return {"n": round(devices["nmos_top"] - devices["offset"], 3), "p": round(top - devices["pmos_bottom"], 3)}


def fingers(width, limit):
    """Count and width of the equal fingers that a device of this width splits into to fit a row of limit."""
    count = math.ceil(round(width / limit, 6))
    return count, round(round(width / count / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def size_problem(key, size, template):
    if not isinstance(size, dict) or set(size) != {"w", "l"}:
        return "must be { w = ..., l = ... } in um"
    for part in ("w", "l"):
        if not isinstance(size[part], (int, float)) or isinstance(size[part], bool):
            return f"{part} = {size[part]!r} is not a number"
        if size[part] <= 0:
            return f"{part} = {size[part]} um, must be positive"
        if not on_grid(size[part]):
            return f"{part} = {size[part]} um is off the {GRID} um grid"
    least_length = template["devices"]["min_length"]
    least_width = template["devices"]["min_width"]
    if size["l"] < least_length - 1e-9:
        return f"l = {size['l']} um, under the template's min_length of {least_length} um"
    if size["w"] < least_width - 1e-9:
        return f"w = {size['w']} um, under the template's min_width of {least_width} um"
    limit = row_limits(template)["n" if key.endswith("_nmos") else "p"]
    _, finger = fingers(size["w"], limit)
    if finger < least_width - 1e-9 or finger > limit + 1e-9:
        return f"w = {size['w']} um does not split into fingers of {least_width} to {limit} um"
    return None


def order_problem(order, gate_name):
    """What is wrong with a reset stack order, its inputs from VDD to Y, or None."""
    inputs = gates.gate(gate_name).inputs
    if not isinstance(order, list) or sorted(order, key=str) != sorted(inputs):
        return f"{order!r} must name {', '.join(inputs)} once each, from VDD to Y"
    return None


def by_input_problem(key, sizes, gate_name, template):
    """What is wrong with the sizes of one network's devices on named inputs, or None."""
    inputs = gates.gate(gate_name).inputs
    if not isinstance(sizes, dict) or not sizes:
        return "must be { INPUT = { w = ..., l = ... }, ... }"
    for pin, size in sizes.items():
        if pin not in inputs:
            return f"{pin} is not an input of {gate_name} ({', '.join(inputs)})"
        found = size_problem(key.removesuffix("_by_input"), size, template)
        if found:
            return f"{pin}: {found}"
    return None


def entry_problem(name, entry, template):
    """The first thing wrong with one entry, as 'key: why', or None."""
    if not NAME.fullmatch(name):
        return "cell names are ys_ then lower-case letters, digits and underscores"
    style = entry.get("style")
    if style is None:
        return "style: missing"
    if style not in SIZES:
        return f"style: {style!r} is not one of {', '.join(SIZES)}"
    allowed = (*REQUIRED[style], *OPTIONAL.get(style, ()), *SIZES[style])
    for key in entry:
        if key not in allowed:
            return f"{key}: not a key of a {style} cell (it takes {', '.join(allowed)})"
    for key in (*REQUIRED[style], *SIZES[style]):
        if key not in entry:
            return f"{key}: missing"
    if "gate" in entry:
        if not isinstance(entry["gate"], str):
            return f"gate: {entry['gate']!r} is not a gate name"
        try:
            gates.gate(entry["gate"])
        except gates.GateError as error:
            return f"gate: {error}"
    if "reset_order" in entry:
        found = order_problem(entry["reset_order"], entry.get("gate"))
        if found:
            return f"reset_order: {found}"
    if "function" in entry and entry["function"] not in FUNCTIONS[style]:
        return f"function: {entry['function']!r} is not one of {', '.join(FUNCTIONS[style])}"
    if "placement" in entry:
        if entry["placement"] not in PLACEMENTS:
            return f"placement: {entry['placement']!r} is not one of {', '.join(PLACEMENTS)}"
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            return "reason: the placement needs a written reason"
    if "sites" in entry:
        sites = entry["sites"]
        if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
            return f"sites: {sites!r} is not a whole number of at least 1"
    for key in SIZES[style]:
        found = size_problem(key, entry[key], template)
        if found:
            return f"{key}: {found}"
    for key in BY_INPUT:
        if key in entry:
            found = by_input_problem(key, entry[key], entry["gate"], template)
            if found:
                return f"{key}: {found}"
    return None


def problem(name, entry, path, template):
    found = entry_problem(name, entry, template)
    return f"{shown(path)}: {name}: {found}" if found else None


def load(path=CELLS_FILE, template=None):
    """The cell table, refused at the first entry that is wrong."""
    table = read(path)
    template = template or cell_template.load()
    for name, entry in table.items():
        found = problem(name, entry, path, template)
        if found:
            raise CellError(found)
    return table


def cell(name, path=CELLS_FILE, template=None):
    table = load(path, template)
    if name not in table:
        raise CellError(f"{shown(path)}: no cell {name}")
    return table[name]
