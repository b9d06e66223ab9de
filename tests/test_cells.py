import copy

import pytest

from yardsizer import cells, template

KIT = template.load()
TH22 = {
    "gate": "TH22", "style": "semi-static", "placement": "lclayout", "reason": "lclayout places it",
    "set_nmos": {"w": 0.74, "l": 0.13}, "reset_pmos": {"w": 1.12, "l": 0.13},
    "output_nmos": {"w": 0.74, "l": 0.13}, "output_pmos": {"w": 1.12, "l": 0.13},
    "keeper_nmos": {"w": 0.30, "l": 0.58}, "keeper_pmos": {"w": 0.30, "l": 0.13},
}
TH22D = {
    "gate": "TH22", "style": "differential", "placement": "lclayout", "reason": "lclayout places it",
    "set_nmos": {"w": 0.74, "l": 0.13}, "reset_nmos": {"w": 0.74, "l": 0.13},
    "cross_nmos": {"w": 0.30, "l": 0.13}, "cross_pmos": {"w": 0.30, "l": 0.13},
}
TAP = {"style": "no logic", "function": "tap", "sites": 1}


def problem(entry, name="ys_th22_x"):
    return cells.entry_problem(name, entry, KIT)


def with_size(key, w, l):
    entry = copy.deepcopy(TH22)
    entry[key] = {"w": w, "l": l}
    return entry


def test_library_and_generality_tables_pass():
    assert cells.load()
    assert cells.load(cells.ROOT / "tech" / "generality.toml")


# SIZES ON AND JUST PAST EACH LIMIT
@pytest.mark.parametrize("key", ["set_nmos", "keeper_pmos"])
def test_length_on_and_past_the_least(key):
    assert problem(with_size(key, 0.74, 0.13)) is None
    assert "min_length" in problem(with_size(key, 0.74, 0.125))


@pytest.mark.parametrize("key", ["set_nmos", "keeper_pmos"])
def test_width_on_and_past_the_least(key):
    assert problem(with_size(key, 0.15, 0.13)) is None
    assert "min_width" in problem(with_size(key, 0.145, 0.13))


@pytest.mark.parametrize("w, l, message", [
    (0.0, 0.13, "positive"),
    (-0.74, 0.13, "positive"),
    (0.74, -0.13, "positive"),
    (0.743, 0.13, "grid"),
    (0.74, 0.1325, "grid"),
    ("0.74", 0.13, "not a number"),
    (True, 0.13, "not a number"),
])
def test_garbled_size_is_refused(w, l, message):
    assert message in problem(with_size("output_nmos", w, l))


def test_size_with_a_foreign_key_is_refused():
    entry = copy.deepcopy(TH22)
    entry["output_pmos"]["m"] = 2
    assert problem(entry).startswith("output_pmos:")


@pytest.mark.parametrize("key, limit", [("output_nmos", 1.56), ("output_pmos", 1.90)])
def test_wide_devices_split_to_fit_the_row(key, limit):
    for w in (limit, round(limit + 0.005, 3), 40.0):
        assert problem(with_size(key, w, 0.13)) is None


@pytest.mark.parametrize("room, good", [(0.15, True), (0.145, False)])
def test_finger_needs_a_row_that_holds_the_least_width(room, good):
    kit = copy.deepcopy(KIT)
    kit["devices"]["nmos_top"] = round(kit["devices"]["offset"] + room, 3)
    found = cells.entry_problem("ys_th22_x", with_size("set_nmos", 0.30, 0.13), kit)
    assert (found is None) == good
    assert good or "fingers" in found


# KEYS
@pytest.mark.parametrize("key", ["gate", "style", "placement", "reason", "keeper_pmos", "set_nmos"])
def test_missing_key_is_named(key):
    entry = copy.deepcopy(TH22)
    del entry[key]
    found = problem(entry)
    assert found.startswith(f"{key}:" if key != "style" else "style:")


def test_unknown_key_is_refused():
    assert problem({**TH22, "weights": [1, 1, 1]}).startswith("weights: not a key")


def test_key_of_another_style_is_refused():
    assert problem({**TAP, "gate": "TH22"}).startswith("gate: not a key")


@pytest.mark.parametrize("gate, message", [
    ("TH99", "9 inputs"),
    ("TH22w222", "3 weights for 2 inputs"),
    ("TH53", "above the weight sum"),
    (22, "not a gate name"),
])
def test_garbled_gate_is_refused(gate, message):
    found = problem({**TH22, "gate": gate})
    assert found.startswith("gate:") and message in found


@pytest.mark.parametrize("sites, good", [(1, True), (3, True), (0, False), (-1, False), ("one", False), (1.0, False), (True, False)])
def test_sites(sites, good):
    assert (problem({**TAP, "sites": sites}, "ys_tap_x") is None) == good


def test_sites_may_be_left_out():
    assert problem({"style": "no logic", "function": "tap"}, "ys_tap_x") is None


@pytest.mark.parametrize("name, good", [("ys_th22_1", True), ("th22_1", False), ("ys_TH22_1", False), ("ys_th22-1", False)])
def test_cell_names(name, good):
    assert (problem(TH22, name) is None) == good


def test_function_must_be_known():
    assert problem({**TAP, "function": "filler"}, "ys_tap_x").startswith("function:")


def test_placement_needs_words():
    assert problem({**TH22, "reason": "  "}).startswith("reason:")


# DIFFERENTIAL
def test_differential_entry_passes():
    assert problem(TH22D, "ys_th22d_x") is None


@pytest.mark.parametrize("key", ["style", "gate", "placement", "reason", "set_nmos", "reset_nmos", "cross_nmos", "cross_pmos"])
def test_differential_missing_key_is_named(key):
    entry = copy.deepcopy(TH22D)
    del entry[key]
    assert problem(entry, "ys_th22d_x") == f"{key}: missing"


@pytest.mark.parametrize("key", ["reset_pmos", "keeper_nmos"])
def test_semi_static_key_in_a_differential_cell_is_refused(key):
    found = problem({**TH22D, key: {"w": 0.74, "l": 0.13}}, "ys_th22d_x")
    assert found.startswith(f"{key}: not a key of a differential cell")


@pytest.mark.parametrize("key", ["set_nmos", "reset_nmos", "cross_nmos", "cross_pmos"])
def test_differential_size_on_and_past_the_least(key):
    def sized(w, l):
        return {**TH22D, key: {"w": w, "l": l}}

    assert problem(sized(0.15, 0.13), "ys_th22d_x") is None
    assert problem(sized(0.145, 0.13), "ys_th22d_x").startswith(f"{key}: w = 0.145 um, under the template's min_width")
    assert problem(sized(0.74, 0.125), "ys_th22d_x").startswith(f"{key}: l = 0.125 um, under the template's min_length")


@pytest.mark.parametrize("row, refused", [("n", "set_nmos"), ("p", "cross_pmos")])
def test_differential_sizes_split_in_their_own_row(row, refused):
    kit = copy.deepcopy(KIT)
    devices = kit["devices"]
    if row == "n":
        devices["nmos_top"] = round(devices["offset"] + 0.145, 3)
    else:
        devices["pmos_bottom"] = round(kit["site"]["height"] - devices["offset"] - 0.145, 3)
    found = cells.entry_problem("ys_th22d_x", TH22D, kit)
    assert found.startswith(f"{refused}:") and "fingers" in found


# THE TABLE FILE
def test_error_names_file_cell_and_key(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[ys_th22_x]\nstyle = "semi-static"\n')
    with pytest.raises(cells.CellError, match=r"cells.toml: ys_th22_x: gate: missing"):
        cells.load(path)


def test_entry_that_is_not_a_table_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('ys_th22_x = "TH22"\n')
    with pytest.raises(cells.CellError, match="must be a table"):
        cells.read(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(cells.CellError, match="no cell table"):
        cells.read(tmp_path / "none.toml")


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[ys_th22_x]\ngate = TH22\n')
    with pytest.raises(cells.CellError, match="line 2"):
        cells.read(path)


def test_unknown_cell_is_refused():
    with pytest.raises(cells.CellError, match="no cell ys_nope"):
        cells.cell("ys_nope")


# RESET STACK ORDER
@pytest.mark.parametrize("order", [["B", "A"], ["A", "B"]])
def test_a_reset_order_of_every_input_once_is_taken(order):
    assert problem({**TH22, "reset_order": order}) is None


@pytest.mark.parametrize("order", [["A"], ["A", "A"], ["A", "B", "C"], ["A", "C"], "AB", [1, 2], []])
def test_a_garbled_reset_order_is_refused(order):
    assert problem({**TH22, "reset_order": order}).startswith("reset_order:")


def test_a_differential_cell_takes_no_reset_order():
    assert problem({**TH22D, "reset_order": ["A", "B"]}).startswith("reset_order: not a key")


# SIZES OF THE DEVICES ON ONE INPUT
@pytest.mark.parametrize("key", ["set_nmos_by_input", "reset_pmos_by_input"])
def test_sizes_by_input_are_taken(key):
    assert problem({**TH22, key: {"A": {"w": 0.6, "l": 0.13}}}) is None


@pytest.mark.parametrize("sizes, message", [
    ({"C": {"w": 0.6, "l": 0.13}}, "C is not an input of TH22"),
    ({"A": {"w": 0.14, "l": 0.13}}, "A: w = 0.14 um, under the template's min_width"),
    ({"A": {"w": 0.6, "l": 0.12}}, "A: l = 0.12 um, under the template's min_length"),
    ({"A": {"w": 0.6}}, "A: must be { w = ..., l = ... }"),
    ({}, "must be { INPUT"),
    ([0.6, 0.13], "must be { INPUT"),
])
def test_garbled_sizes_by_input_are_refused(sizes, message):
    found = problem({**TH22, "reset_pmos_by_input": sizes})
    assert found.startswith("reset_pmos_by_input:") and message in found


def test_least_width_by_input_is_taken():
    assert problem({**TH22, "set_nmos_by_input": {"B": {"w": 0.15, "l": 0.13}}}) is None
