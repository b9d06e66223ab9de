import re
from itertools import product
from pathlib import Path

import pytest

from yardsizer import cells, gates, ngspice
from yardsizer.characterise import deck, kit, liberty, logic, measure, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# The schematics have the ports of the extracted netlists, in the same order, which is all a deck reads of them
SCHEMATIC = ROOT / "cells"
TABLE = cells.load()
LOGIC_CELLS = ["ys_inv_1", "ys_th22_1", "ys_th23w2_1", "ys_th22d_1"]
TYPICAL = deck.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def cell_logic(name):
    return logic.of_cell(name, TABLE[name])


# GRID
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_grid_spans_the_kit_tables_of_its_drive(corner):
    grid = kit.grid(corner)
    assert len(grid.slews) == len(grid.loads) == 5
    assert (grid.slews[0], grid.slews[-1]) == (0.0186, 2.5074)
    assert (grid.loads[0], grid.loads[-1]) == (0.001, 0.3)
    assert grid.thresholds["input_threshold_pct_rise"] == 50
    assert grid.thresholds["slew_lower_threshold_pct_fall"] == 20


@pytest.mark.parametrize("slew, load", [
    (2.5075, 0.0648), (0.0185, 0.0648),     # just past each end of the slews
    (0.3294, 0.30001), (0.3294, 0.00099),   # and of the loads
])
def test_a_point_past_the_tables_range_is_refused(slew, load):
    grid = kit.grid("typ_1p20V_25C")
    with pytest.raises(kit.KitError):
        grid.check(slew, load)
    with pytest.raises(kit.KitError):
        deck.transient("ys_inv_1", cell_logic("ys_inv_1"), TYPICAL, grid, slew, load, [], SCHEMATIC / "ys_inv_1.spice")


def test_the_ends_of_the_range_are_taken():
    grid = kit.grid("typ_1p20V_25C")
    grid.check(grid.slews[0], grid.loads[-1])
    grid.check(grid.slews[-1], grid.loads[0])


def test_ramp_is_the_slew_over_the_thresholds_share():
    grid = kit.grid("typ_1p20V_25C")
    assert grid.ramp(0.6, "rise") == pytest.approx(1.0)


def test_spread_keeps_both_ends_and_refuses_a_short_index():
    assert kit.spread([1, 2, 3, 4, 5, 6, 7]) == (1, 3, 4, 5, 7)
    with pytest.raises(kit.KitError):
        kit.spread([1, 2, 3, 4])


def test_kit_liberty_without_thresholds_or_drive_cell_fails():
    with pytest.raises(kit.KitError):
        kit.grid("x", CASES / "kit_no_thresholds.lib")
    with pytest.raises(kit.KitError):
        kit.grid("x", CASES / "kit_no_inverter.lib")
    with pytest.raises(kit.KitError):
        kit.grid("x", CASES / "no_such_file.lib")


def test_kit_case_with_everything_reads():
    grid = kit.grid("x", CASES / "kit_small.lib")
    assert grid.slews == (0.01, 0.03, 0.04, 0.05, 0.07)


# SIDE STATES AND SEQUENCES
@pytest.mark.parametrize("delays, slowest", [([0.30, 0.31], 1), ([0.31, 0.30], 0), ([0.2, 0.5, 0.4], 1),
                                             ([0.4, 0.4], 0)])
def test_slowest_side_state_is_the_largest_delay(delays, slowest):
    assert measure.slowest(delays) == slowest


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.slowest([])


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_each_measured_edge_switches_from_its_side_state(name):
    cell = cell_logic(name)
    chosen = {(arc.pin, arc.edge): range(len(arc.sides)) for arc in cell.arcs}
    steps = cell.sequence(chosen)
    vector, state = cell.start()
    measured = []
    for step in steps:
        assert step.before == state
        changed = [pin for pin in cell.inputs if step.vector[pin] != vector[pin]]
        assert changed == [step.pin]
        assert cell.next_state(step.vector, state) == step.after
        if step.arc is not None:
            side, side_state = step.arc.sides[step.side]
            assert {pin: level for pin, level in vector.items() if pin != step.pin} == side
            assert state == side_state != step.after
            measured.append((step.pin, step.edge, step.side))
        vector, state = step.vector, step.after
    assert measured == [(arc.pin, arc.edge, index) for arc in cell.arcs for index in range(len(arc.sides))]


def side_edges(cell, delays):
    """Measured edges of every arc in every side state; the arc's states take delays (ns) in order, Z's alone."""
    edges = []
    for arc in cell.arcs:
        for side in range(len(arc.sides)):
            delay = delays.get((arc.pin, arc.edge), [0.1] * len(arc.sides))[side]
            edges.append(measure.Edge(arc.pin, arc.edge, side, timing={"Z": (delay, 0.05 + side)}))
    return edges


@pytest.mark.parametrize("delays, side", [([0.30, 0.31], 1), ([0.31, 0.30], 0)])
def test_each_arc_keeps_its_slowest_side_state_at_the_point(delays, side):
    cell = cell_logic("ys_th23_1")
    kept, picks = run.slowest_sides(cell.arcs, side_edges(cell, {("B", "rise"): delays}), "point")
    assert [(edge.pin, edge.edge) for edge in kept] == [(arc.pin, arc.edge) for arc in cell.arcs]
    chosen = next(edge for edge in kept if (edge.pin, edge.edge) == ("B", "rise"))
    # the slope goes with the delay of the same state
    assert chosen.side == side and chosen.timing["Z"] == (delays[side], 0.05 + side)
    assert picks["B", "rise"] == delays


@pytest.mark.parametrize("cut", [0, 1])
def test_a_missing_side_state_fails(cut):
    cell = cell_logic("ys_th23_1")
    edges = side_edges(cell, {})
    states = [index for index, edge in enumerate(edges) if (edge.pin, edge.edge) == ("B", "rise")]
    del edges[states[cut]]
    with pytest.raises(ngspice.FigureError, match="1 edges of B rise, for 2 side states"):
        run.slowest_sides(cell.arcs, edges, "point")


def test_side_states_are_the_reference_models():
    cell = cell_logic("ys_th23w2_1")
    arc = next(arc for arc in cell.arcs if (arc.pin, arc.edge) == ("A", "rise"))
    assert [side for side, _ in arc.sides] == [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}]


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_walk_visits_every_state(name):
    cell = cell_logic(name)
    steps, visited = cell.walk_states()
    assert [(vector, state) for _, vector, state in visited] == cell.states()


def test_a_state_the_cell_cannot_hold_is_refused():
    cell = cell_logic("ys_th22_1")
    with pytest.raises(logic.LogicError):
        cell.goto({"A": 0, "B": 0}, 0, {"A": 1, "B": 1}, 0)


def test_no_logic_cell_is_refused():
    with pytest.raises(logic.LogicError):
        logic.of_cell("ys_tap_1", TABLE["ys_tap_1"])


# READING A RUN
def th22_timeline():
    cell = cell_logic("ys_th22_1")
    steps = cell.sequence({(arc.pin, arc.edge): [0] for arc in cell.arcs})
    grid = kit.grid("typ_1p20V_25C")
    _, timeline = deck.transient("ys_th22_1", cell, TYPICAL, grid, grid.slews[2], grid.loads[2], steps, SCHEMATIC / "ys_th22_1.spice")
    return cell, steps, timeline


def settled_output(cell, steps, timeline, delay=1e-10, drop=None, text=None):
    """Figure lines of a run in which every output settles, with delay and slew as given."""
    lines = []
    levels = {"v_start_0": 0.0}
    for number, step in enumerate(steps):
        levels[f"v{number}_0"] = 1.2 * step.after
    for name in timeline.names:
        if name == drop:
            continue
        if name in levels:
            value = levels[name]
        elif name.startswith(("d", "s")):
            value = delay
        else:
            value = -1e-15
        lines.append(f"{name} = {text if text and name == timeline.names[3] else value!s}")
    return "\n".join(lines) + "\n"


def test_a_settled_run_is_read():
    cell, steps, timeline = th22_timeline()
    edges = measure.read_transient(settled_output(cell, steps, timeline), timeline, cell, steps, 1.2)
    assert [(edge.pin, edge.edge) for edge in edges] == [("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")]
    assert edges[0].timing["Z"] == (pytest.approx(0.1), pytest.approx(0.1))
    assert edges[0].supply_energy == pytest.approx(1.2e-3)


@pytest.mark.parametrize("how", ["empty", "garbled", "missing"])
def test_empty_garbled_or_missing_measure_fails(how):
    cell, steps, timeline = th22_timeline()
    output = {"empty": "",
              "garbled": settled_output(cell, steps, timeline, text="failed"),
              "missing": settled_output(cell, steps, timeline, drop=timeline.names[-1])}[how]
    with pytest.raises(ngspice.FigureError):
        measure.read_transient(output, timeline, cell, steps, 1.2)


def test_an_output_off_its_rail_is_unsettled():
    cell, steps, timeline = th22_timeline()
    output = settled_output(cell, steps, timeline).replace("v1_0 = 1.2", "v1_0 = 1.17")
    with pytest.raises(measure.Unsettled):
        measure.read_transient(output, timeline, cell, steps, 1.2)


def test_a_crossing_past_its_window_is_unsettled():
    cell, steps, timeline = th22_timeline()
    with pytest.raises(measure.Unsettled):
        measure.read_transient(settled_output(cell, steps, timeline, delay=1e-7), timeline, cell, steps, 1.2)


def test_only_missed_crossings_widen_the_window():
    missed = ngspice.RunError("ngspice exited with 0 in x:\nError: measure  s7_1  trig(TARG) : out of interval")
    assert run.missed_only(missed)
    for other in ("ngspice exited with 1 in x:\nError: measure  s7_1  trig(TARG) : out of interval",
                  "ngspice exited with 0 in x:\ndoAnalyses: TRAN:  Timestep too small",
                  "ngspice exited with 0 in x:\nError: measure  s7_1  trig(TARG) : out of interval\nError: singular matrix"):
        assert not run.missed_only(ngspice.RunError(other))


def test_leakage_that_is_not_above_zero_fails():
    cell = cell_logic("ys_inv_1")
    _, visited, names = deck.leakage("ys_inv_1", cell, TYPICAL, SCHEMATIC / "ys_inv_1.spice")
    good = "i0_vdd = -5e-11\ni0_a = 1e-9\nv0_0 = 1.2\ni1_vdd = -6e-11\ni1_a = -1e-11\nv1_0 = 0\n"
    found = measure.read_leakage(good, names, visited, cell, 1.2)
    # A low input's current gives no power; a high one's does
    assert found[(0,), 1] == pytest.approx(60)
    assert found[(1,), 0] == pytest.approx(72 + 12)
    with pytest.raises(ngspice.FigureError):
        measure.read_leakage(good.replace("-6e-11", "2e-11"), names, visited, cell, 1.2)
    with pytest.raises(ngspice.FigureError):
        measure.read_leakage(good.replace("v1_0 = 0", "v1_0 = 0.6"), names, visited, cell, 1.2)


# LIBERTY FIGURES
def test_internal_energy_takes_off_the_loads_charge_and_leakage():
    edge = measure.Edge("A", "fall", 0, supply_energy=0.5, rising=(("Y", 1.0),), window=10.0)
    # 0.5 pJ less 0.3 pF * 1.2 V * 1.2 V, less 100 pW for 10 ns (1e-6 pJ)
    assert liberty.internal_energy(edge, 0.3, 1.2, 100.0) == pytest.approx(0.5 - 0.432 - 1e-6, abs=1e-9)
    falling = measure.Edge("A", "rise", 0, supply_energy=0.01, window=10.0)
    assert liberty.internal_energy(falling, 0.3, 1.2, 0.0) == pytest.approx(0.01)


def test_pin_capacitance_is_charge_over_swing():
    edges = [measure.Edge("A", "rise", 0, charges={"A": -2.4e-15}), measure.Edge("A", "fall", 0, charges={"A": 3.6e-15})]
    assert liberty.pin_capacitance(edges, "A", 1.2) == pytest.approx(0.0025)
    with pytest.raises(liberty.LibertyError):
        liberty.pin_capacitance(edges, "B", 1.2)


def edge_of(pin, edge, rising):
    return measure.Edge(pin, edge, 0, timing={name: (0.1, 0.1) for name in ("Z", "Z_N")},
                        rising=((rising, 1.0),))


def test_senses_follow_the_measured_edges():
    cell = cell_logic("ys_th22d_1")
    edges = [edge_of("A", "rise", "Z"), edge_of("A", "fall", "Z_N"), edge_of("B", "rise", "Z"), edge_of("B", "fall", "Z_N")]
    found = liberty.arcs_of(cell, edges)
    assert found.senses["A", "Z"] == "positive_unate"
    assert found.senses["A_N", "Z"] == "negative_unate"
    assert found.senses["A", "Z_N"] == "negative_unate"
    assert found.events["A_N", "Z", "rise"] == ("A", "rise")


def test_statetable_rows_of_th22():
    assert liberty.statetable_rows(cell_logic("ys_th22_1")) == [
        "L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]


# READER
def test_reader_refuses_garbled_text():
    for text in ("", "library (x) {", "library (x) { a : 1 ; } }", "library (x) { @ }"):
        with pytest.raises(liberty.LibertyError):
            liberty.parse(text)


# THE COMMITTED LIBERTY
COMMITTED = {corner: ROOT / "lib" / f"ys_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}


@pytest.fixture(scope="module")
def committed():
    return {corner: liberty.parse(path.read_text()) for corner, path in COMMITTED.items()}


@pytest.mark.parametrize("corner", COMMITTED)
@pytest.mark.parametrize("name", ["ys_th22_1", "ys_th23w2_1", "ys_th22d_1"])
def test_statetable_reads_back_through_the_reference_model(committed, corner, name):
    cell = committed[corner].one("cell", name)
    names, rows = liberty.statetable(cell)
    gate = gates.gate(TABLE[name]["gate"])
    differential = TABLE[name]["style"] == "differential"
    assert names == ([pin for true in gate.inputs for pin in (true, gates.complement(true))] if differential
                     else list(gate.inputs))
    for levels in product((0, 1), repeat=len(names)):
        given = dict(zip(names, levels))
        for state in (0, 1):
            found = liberty.evaluate(names, rows, given, state)
            if differential:
                sets = gate.sets({pin: given[pin] for pin in gate.inputs})
                resets = all(given[gates.complement(pin)] for pin in gate.inputs)
                expected = None if sets and resets else 1 if sets else 0 if resets else state
            else:
                expected = gate.next_state(given, state)
            assert found == expected, (given, state)
    outputs = {pin.args[0]: pin for pin in cell.find("pin") if pin.value("direction") == ["output"]}
    assert outputs["Z"].value("function") == ["IQ"]
    if differential:
        assert outputs["Z_N"].value("state_function") == ["!IQ"]
        assert "function" not in outputs["Z_N"].attributes


def test_statetable_reader_refuses_a_garbled_row():
    text = 'library (x) { cell (c) { statetable ("A B", "IQ") { table : "H H : - : H, L : - : L"; } } }'
    with pytest.raises(liberty.LibertyError):
        liberty.statetable(liberty.parse(text).one("cell", "c"))


def test_overlapping_rows_are_refused():
    with pytest.raises(liberty.LibertyError):
        liberty.evaluate(["A"], [(["H"], "H"), (["-"], "L")], {"A": 1}, 0)


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_verilog_delays_are_the_typical_tables_middle_entries(committed, name):
    delays, slew, load = liberty.middle_delays(committed["typ_1p20V_25C"], name)
    grid = kit.grid("typ_1p20V_25C")
    assert (slew, load) == (grid.slews[2], grid.loads[2])
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    written = {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in
               re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)}
    assert written == {(pin, output): (round(rise, 3), round(fall, 3)) for pin, output, rise, fall in delays}


def test_a_cell_the_liberty_lacks_has_no_delays(committed):
    assert liberty.middle_delays(committed["typ_1p20V_25C"], "ys_th34w2_1") is None


# INPUTS OF THE COMMAND
def test_corners_come_from_the_locked_limits():
    assert [corner.name for corner in run.corners()] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert run.corners()[1] == deck.Corner("slow_1p08V_125C", "ss", 1.08, 125)


@pytest.mark.parametrize("case", ["limits_no_corner.toml", "limits_corner_no_process.toml", "no_such_limits.toml"])
def test_limits_without_a_whole_corner_fail(case):
    with pytest.raises(run.CharacteriseError):
        run.corners(CASES / case)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(run.CharacteriseError):
        run.netlist_of("ys_th22_1", tmp_path)


def test_the_deck_wires_the_cell_by_its_netlists_port_order():
    cell = cell_logic("ys_th22d_1")
    lines = deck.header("x", TYPICAL, SCHEMATIC / "ys_th22d_1.spice", "ys_th22d_1", cell)
    assert "xdut a a_n b b_n z z_n vdd vss ys_th22d_1" in lines


@pytest.mark.parametrize("netlist", [CASES / "th22_wrong_ports.spice", SCHEMATIC / "ys_inv_1.spice", CASES / "no_such.spice"])
def test_a_netlist_without_the_cells_ports_fails(netlist):
    with pytest.raises(ngspice.RunError):
        deck.header("x", TYPICAL, netlist, "ys_th22_1", cell_logic("ys_th22_1"))


def test_the_side_choices_count_the_points_of_each_state():
    from types import SimpleNamespace

    from yardsizer import cli
    result = SimpleNamespace(
        chosen={("A", "rise"): {(0, 0): 1, (0, 1): 0, (1, 0): 1}, ("A", "fall"): {(0, 0): 0, (0, 1): 0, (1, 0): 0}},
        picks={("A", "rise"): {(0, 0): [0.1, 0.2], (0, 1): [0.2, 0.1], (1, 0): [0.1, 0.3]},
               ("A", "fall"): {(0, 0): [0.1], (0, 1): [0.1], (1, 0): [0.1]}})
    assert cli.side_choices(result) == "A rise: side 1 at 1, side 2 at 2"
