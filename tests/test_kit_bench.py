import dataclasses
import os
import re
from pathlib import Path

import pytest

from yardsizer import cells, ngspice
from yardsizer.bench import common, kit
from yardsizer.characterise import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OURS = ROOT / "build" / "extracted" / "ys_th22_1.spice"
VDD = 1.2
TABLE = cells.load()
# ys_th22_1 over two sg13g2_nand2_1 and an sg13g2_o21ai_1, SIZE lines of tests/cases/kit_lef and the kit's LEF
TH22_AREA = 3.36 * 5.04 / ((2 * 1.92 + 2.4) * 3.78)


def cell_logic(name):
    return logic.of_cell(name, TABLE[name])


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


def typical_setting(folder, kit_text=None):
    """tt at 1.2 V and 25 C on our extracted ys_th22_1 and the kit's schematic netlist.

    The kit cells here come from the kit's own schematic netlist, not from an extraction as under signoff.
    """
    assert OURS.is_file(), f"{OURS} is missing: build and extract the cells before this test"
    models = kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    if kit_text is None:
        kit_text = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(OURS.read_text() + kit_text)
    header = f"* tt for the kit bench's tests\n.lib {models} mos_tt\n.temp 25\n.param vdd={VDD:g}\n"
    return common.Setting("typ_1p20V_25C", "tt", VDD, 25.0, header, netlist, folder / "runs")


def figures_of(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# RATIOS
def test_the_delay_ratio_is_the_larger_of_the_two_loads():
    assert kit.worst_ratio({5.0: 300e-12, 20.0: 400e-12}, {5.0: 200e-12, 20.0: 390e-12}, "cycle") == pytest.approx(1.5)
    assert kit.worst_ratio({5.0: 300e-12, 20.0: 400e-12}, {5.0: 290e-12, 20.0: 200e-12}, "cycle") == pytest.approx(2.0)


ENERGY_KEYS = [(5.0, "raise A B, lower A B"), (5.0, "raise B A, lower B A"),
               (20.0, "raise A B, lower A B"), (20.0, "raise B A, lower B A")]


@pytest.mark.parametrize("worst", range(len(ENERGY_KEYS)))
def test_the_energy_ratio_is_the_largest_over_orders_and_loads(worst):
    ours = {key: 40e-15 + index * 1e-15 for index, key in enumerate(ENERGY_KEYS)}
    theirs = {key: 50e-15 for key in ENERGY_KEYS}
    ours[ENERGY_KEYS[worst]] = 60e-15
    assert kit.worst_ratio(ours, theirs, "energy") == pytest.approx(1.2)


def test_the_energy_ratio_compares_the_same_order_and_load():
    # The greatest energy of ours over the greatest of the kit's would give 1.0
    ours = {ENERGY_KEYS[0]: 30e-15, ENERGY_KEYS[1]: 60e-15}
    theirs = {ENERGY_KEYS[0]: 20e-15, ENERGY_KEYS[1]: 60e-15}
    assert kit.worst_ratio(ours, theirs, "energy") == pytest.approx(1.5)


@pytest.mark.parametrize("ours, theirs", [
    ({5.0: 1.0}, {20.0: 1.0}),
    ({}, {}),
    ({5.0: 1.0}, {5.0: 0.0}),
    ({5.0: -1.0}, {5.0: 1.0}),
])
def test_a_ratio_of_unmatched_or_empty_figures_fails(ours, theirs):
    with pytest.raises(common.BenchError):
        kit.worst_ratio(ours, theirs, "cycle")


def test_the_cycle_adds_the_worst_set_to_the_worst_reset():
    # Each cycle's own sum is at most 300
    assert kit.cycle_time([100.0, 120.0], [200.0, 180.0]) == 320.0
    assert kit.cycle_time([120.0, 100.0], [180.0, 200.0]) == 320.0


def test_a_cycle_without_delays_fails():
    with pytest.raises(common.BenchError):
        kit.cycle_time([], [100.0])


# HAZARD JUDGE
@pytest.mark.parametrize("peak, level, glitch", [
    (0.61, 0, True), (0.59, 0, False),
    (0.59, 1, True), (0.61, 1, False),
])
def test_a_crossing_in_a_hold_window_is_a_glitch(peak, level, glitch):
    assert (kit.glitch_problem(peak, level, VDD) is not None) == glitch


@pytest.mark.parametrize("value, level, good", [
    (0.119, 0, True), (0.121, 0, False), (-0.121, 0, False),
    (1.081, 1, True), (1.079, 1, False), (1.321, 1, False),
])
def test_an_output_ends_each_window_within_the_band(value, level, good):
    assert (kit.level_problem(value, level, VDD) is None) == good


def test_a_switching_window_crosses_once():
    assert kit.switch_problem(2.1e-9, common.NOT_CROSSED) is None
    assert kit.switch_problem(common.NOT_CROSSED, common.NOT_CROSSED) is not None
    assert kit.switch_problem(2.1e-9, 2.4e-9) is not None


def test_the_later_output_times_the_edge():
    assert kit.later([2.0e-9, 2.1e-9], "Z and Z_N") == 2.1e-9
    assert kit.later([2.1e-9, 2.0e-9], "Z and Z_N") == 2.1e-9


def test_a_crossing_that_is_neither_a_time_nor_the_mark_fails():
    with pytest.raises(common.BenchError):
        kit.switch_problem(0.0, common.NOT_CROSSED)
    with pytest.raises(common.BenchError):
        kit.later([2.1e-9, common.NOT_CROSSED], "Z and Z_N")


def ideal_figures(plan):
    """What a perfect run of the plan would print."""
    figures = {}
    for side in kit.SIDES:
        for index, (_, sense) in enumerate(plan.cell_logic.outputs):
            for number, edge in enumerate(plan.edges):
                level = kit.output_level(sense, edge.after) * VDD
                figures[f"{side}{index}v{number}"] = level
                if edge.before == edge.after:
                    figures[f"{side}{index}p{number}"] = level
                else:
                    figures[f"{side}{index}c{number}"] = (edge.middle + 0.1) * 1e-9
                    figures[f"{side}{index}r{number}"] = common.NOT_CROSSED
        for labels in (labels for key, labels in plan.charges.items() if key[0] == side):
            figures.update({label: -1e-15 for label in labels})
    assert set(figures) == set(plan.names)
    return figures


@pytest.fixture(scope="module")
def th22_plan(tmp_path_factory):
    setting = typical_setting(tmp_path_factory.mktemp("plan"))
    sequences = list(kit.orders(("A", "B")))
    ports = kit.subcircuits(setting.netlist.read_text())
    return kit.plan(setting, "ys_th22_1", cell_logic("ys_th22_1"), 5.0, sequences, 1, ports)


def test_the_judge_names_the_composition_sequence_and_edge(th22_plan):
    figures = ideal_figures(th22_plan)
    kit.check(th22_plan, figures)

    # Edge 3 of 'raise A B, lower A B' lowers A, and Z must hold 1
    number = next(index for index, edge in enumerate(th22_plan.edges)
                  if edge.sequence == "raise A B, lower A B" and edge.position == 3)
    glitched = {**figures, f"k0p{number}": 0.55}
    with pytest.raises(common.BenchError, match=r"kit's composition for ys_th22_1 .*'raise A B, lower A B', "
                                                r"edge 3 \(A falls\): Z reaches"):
        kit.check(th22_plan, glitched)


def test_the_judge_refuses_a_missed_switch_and_a_late_level(th22_plan):
    figures = ideal_figures(th22_plan)
    switching = next(index for index, edge in enumerate(th22_plan.edges) if edge.before != edge.after)
    with pytest.raises(common.BenchError, match="does not cross"):
        kit.check(th22_plan, {**figures, f"o0c{switching}": common.NOT_CROSSED})
    with pytest.raises(common.BenchError, match="ends at"):
        kit.check(th22_plan, {**figures, f"o0v{switching}": VDD * 0.85})


def test_the_delay_runs_from_the_input_middle_to_the_later_output(th22_plan):
    figures = ideal_figures(th22_plan)
    sets, resets = kit.delays(th22_plan, figures, "o")
    assert [delay * 1e12 for delay in sets + resets] == pytest.approx([100.0] * 4)


def test_the_energy_counts_the_supply_and_the_inputs_while_high(th22_plan):
    figures = ideal_figures(th22_plan)
    labels = th22_plan.charges["o", 0]
    # VDD and one span for each input in a cycle of two inputs
    assert len(labels) == 3
    assert kit.energy(th22_plan, figures, "o", 0) * 1e15 == pytest.approx(VDD * 3)
    with pytest.raises(common.BenchError):
        kit.energy(th22_plan, {**figures, labels[0]: 5e-15}, "o", 0)


def test_the_supply_energy_counts_vdd_alone(th22_plan):
    figures = ideal_figures(th22_plan)
    labels = th22_plan.charges["o", 0]
    assert kit.supply_energy(th22_plan, figures, "o", 0) == pytest.approx(-VDD * figures[labels[0]])
    assert kit.supply_energy(th22_plan, figures, "o", 0) < kit.energy(th22_plan, figures, "o", 0)
    with pytest.raises(common.BenchError):
        kit.supply_energy(th22_plan, {**figures, labels[0]: 0.0}, "o", 0)


# SEQUENCES
def test_every_subset_rises_and_falls_in_every_order():
    edges, cycles = kit.schedule(cell_logic("ys_thand0_1"), list(kit.orders(("A", "B", "C", "D"))), 5.0)
    sequences = {edge.sequence for edge in edges}
    assert len(sequences) == 4 + 6 * 2 + 4 * 6 + 24
    assert len(edges) == 392
    # Every order of AB, BC and AD, of the four triples (each holds one of them) and of all four
    assert len(cycles) == 3 * 2 + 4 * 6 + 24
    assert "raise D B C, lower D B C" in sequences


def test_a_cycle_of_one_set_product_counts():
    th23w2 = cell_logic("ys_th23w2_1")
    edges, cycles = kit.schedule(th23w2, list(kit.orders(th23w2.inputs)), 5.0)
    labels = [cycle.label for cycle in cycles]
    assert "raise A, lower A" in labels
    assert "raise C B, lower C B" in labels
    assert "raise B, lower B" not in labels
    # A alone, A with B or C in either order, B and C in either order, and all three in six orders
    assert len(cycles) == 1 + 2 * 2 + 2 + 6
    alone = cycles[labels.index("raise A, lower A")]
    assert (edges[alone.set_edge].pin, edges[alone.set_edge].level) == ("A", 1)
    assert (edges[alone.reset_edge].pin, edges[alone.reset_edge].level) == ("A", 0)


def test_a_sequence_that_never_sets_is_no_cycle():
    edges, cycles = kit.schedule(cell_logic("ys_th22_1"), [(("B",), ("B",))], 20.0)
    assert len(edges) == 2
    assert cycles == []


def test_a_sequence_that_ends_set_fails():
    th22 = cell_logic("ys_th22_1")
    with pytest.raises(common.BenchError, match="does not end with every input low"):
        kit.schedule(th22, [(("A", "B"), ("A",))], 5.0)


def test_a_cycle_sets_where_the_set_function_becomes_true():
    th23w2 = cell_logic("ys_th23w2_1")
    sequences = [(("B", "C", "A"), ("B", "C", "A")), (("A", "B", "C"), ("A", "B", "C"))]
    edges, cycles = kit.schedule(th23w2, sequences, 5.0)
    assert [edges[cycle.set_edge].pin for cycle in cycles] == ["C", "A"]
    assert [edges[cycle.reset_edge].pin for cycle in cycles] == ["A", "C"]


@pytest.mark.parametrize("load", kit.LOADS)
def test_hold_edges_get_the_short_window(load):
    edges, _ = kit.schedule(cell_logic("ys_th22_1"), [(("A", "B"), ("A", "B"))], load)
    switch = kit.SWITCH_WINDOW[load]
    assert [edge.window for edge in edges] == [kit.HOLD_WINDOW, switch, kit.HOLD_WINDOW, switch]
    assert [edge.start for edge in edges[1:]] == pytest.approx([edge.stop for edge in edges[:-1]])


def test_a_load_without_a_window_fails():
    with pytest.raises(common.BenchError):
        kit.schedule(cell_logic("ys_th22_1"), [(("A", "B"), ("A", "B"))], 10.0)


@pytest.mark.parametrize("name", ["ys_thand0_1", "ys_th23w2_1"])
def test_runs_cover_every_order_at_the_hazard_load_and_the_cycles_at_both(name):
    gate = cell_logic(name)
    every = list(kit.orders(gate.inputs))
    setting = [sequence for sequence in every if kit.schedule(gate, [sequence], 5.0)[1]]
    found = kit.runs(gate)
    for load in kit.LOADS:
        taken = [sequence for run_load, sequences in found if run_load == load for sequence in sequences]
        assert taken == (every if load == kit.HAZARD_LOAD else setting)
    cycles = {load: [cycle.label for run_load, sequences in found if run_load == load
                     for cycle in kit.schedule(gate, sequences, load)[1]] for load in kit.LOADS}
    assert cycles[5.0] == cycles[20.0]
    assert len(cycles[20.0]) == len(setting)
    for load, sequences in found:
        edges, _ = kit.schedule(gate, sequences, load)
        assert edges[-1].stop - edges[0].start <= kit.RUN_LENGTH


def test_the_cycle_of_a_alone_is_metered_at_both_loads():
    th23w2 = cell_logic("ys_th23w2_1")
    for load in kit.LOADS:
        sequences = [sequence for run_load, group in kit.runs(th23w2) if run_load == load for sequence in group]
        assert (("A",), ("A",)) in sequences


def test_a_complement_rail_counts_while_it_is_high():
    th22d = cell_logic("ys_th22d_1")
    edges, _ = kit.schedule(th22d, [(("A", "B"), ("A", "B"))], 5.0)
    _, spans = kit.waveforms(th22d.pin_levels, th22d.start()[0], edges, VDD)
    assert spans["A"] == [(edges[0].start, edges[2].start)]
    assert spans["A_N"] == [(0.0, edges[0].start), (edges[2].start, edges[-1].stop + kit.TAIL)]


# AREA AND NETLIST
def test_the_area_ratio_divides_the_footprints():
    assert kit.area_ratio("ys_th22_1", CASES / "kit_lef") == pytest.approx(TH22_AREA)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(common.BenchError, match="missing"):
        kit.area_ratio("ys_th22_1", tmp_path)


def test_a_lef_without_size_fails():
    with pytest.raises(common.BenchError, match="no SIZE"):
        kit.area_ratio("ys_th22_1", CASES / "kit_lef_no_size")


def test_the_kit_lef_needs_its_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(common.BenchError, match="PDK_ROOT"):
        kit.area_ratio("ys_th22_1", CASES / "kit_lef")


def without_subcircuit(text, name):
    trimmed = re.sub(rf"^\.subckt {name} .*?^\.ends\s*$", "", text, flags=re.MULTILINE | re.DOTALL)
    assert trimmed != text
    return trimmed


def test_a_netlist_without_a_kit_cell_fails(tmp_path):
    text = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
    setting = typical_setting(tmp_path, without_subcircuit(text, "sg13g2_o21ai_1"))
    with pytest.raises(common.BenchError, match="no .subckt sg13g2_o21ai_1"):
        kit.bench(setting, ("ys_th22_1",), CASES / "kit_lef")


def test_a_kit_cell_with_other_pins_fails(tmp_path):
    text = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
    renamed = text.replace(".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS", ".subckt sg13g2_o21ai_1 Y A1 A2 B VDD VSS")
    assert renamed != text
    with pytest.raises(common.BenchError, match="sg13g2_o21ai_1 has ports"):
        kit.bench(typical_setting(tmp_path, renamed), ("ys_th22_1",), CASES / "kit_lef")


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(common.BenchError, match="no kit composition"):
        kit.bench(typical_setting(tmp_path), ("ys_th12_1",), CASES / "kit_lef")


# RUNS
@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    setting = typical_setting(tmp_path_factory.mktemp("measured"))
    return setting, kit.bench(setting, ("ys_th22_1",), CASES / "kit_lef")


def test_the_printed_ratio_is_the_cycle_times_divided_by_hand(measured):
    _, lines = measured
    figures = figures_of(lines)
    ours = {load: figures[f"ys_th22_1_cycle_ps_{load}"] for load in ("5ff", "20ff")}
    theirs = {load: figures[f"ys_th22_1_kit_cycle_ps_{load}"] for load in ("5ff", "20ff")}
    assert figures["ys_th22_1_delay_ratio"] == pytest.approx(max(ours[load] / theirs[load] for load in ours),
                                                             rel=1e-5)
    assert figures["ys_th22_1_area_ratio"] == pytest.approx(TH22_AREA, rel=1e-5)

    # The local signoff run at 187bea3 gave 183.8 ps for ours and 238.8 ps for the kit at 5 fF. Twice the set
    # delay or twice the reset delay of either falls outside these bands.
    assert 150 < ours["5ff"] < 230
    assert 215 < theirs["5ff"] < 300
    assert ours["20ff"] > ours["5ff"] + 50
    assert theirs["20ff"] > theirs["5ff"] + 50
    assert 0.5 < figures["ys_th22_1_energy_ratio"] < 1.5


def replay(monkeypatch, recorded, change):
    """ngspice's part played by the output of the recorded run of the same folder, changed."""
    def run(text, folder, name="deck.sp", hang=600, missable=()):
        output = (recorded / Path(folder).name / "ngspice.out").read_text()
        return change(output)
    monkeypatch.setattr(ngspice, "run", run)


def first_line(pattern, output):
    match = re.search(pattern, output, re.MULTILINE)
    assert match, pattern
    return match.group(0)


def test_the_recorded_output_replays_to_the_same_figures(measured, monkeypatch, tmp_path):
    setting, lines = measured
    replay(monkeypatch, setting.folder, lambda output: output)
    assert kit.bench(dataclasses.replace(setting, folder=tmp_path), ("ys_th22_1",), CASES / "kit_lef") == lines


@pytest.mark.parametrize("change, says", [
    (lambda output: output.replace(first_line(r"^o0v\d+ = .*$", output) + "\n", ""), "no value for"),
    (lambda output: "\n".join(output.splitlines()[:len(output.splitlines()) // 2]), "no value for"),
    (lambda output: re.sub(r"^(k0v\d+ = ).*$", r"\g<1>1.2.3", output, count=1, flags=re.MULTILINE), "no number"),
    (lambda output: re.sub(r"^(o0c\d+ = ).*$", r"\g<1>-1.0000000000e+00", output, count=1, flags=re.MULTILINE),
     "does not cross"),
    (lambda output: "", "printed nothing"),
], ids=["figure_missing", "cut_short", "garbled_number", "missed_crossing", "empty"])
def test_a_damaged_output_fails(measured, monkeypatch, tmp_path, change, says):
    setting, _ = measured
    replay(monkeypatch, setting.folder, change)
    with pytest.raises(common.BenchError, match=says):
        kit.bench(dataclasses.replace(setting, folder=tmp_path), ("ys_th22_1",), CASES / "kit_lef")


def test_the_hazard_run_refuses_a_composition_with_its_feedback_from_a_constant(monkeypatch, tmp_path):
    wrong = list(kit.COMPOSITIONS["ys_th22_1"])
    assert wrong[1].inputs["B1"] == "Z"
    wrong[1] = dataclasses.replace(wrong[1], inputs={**wrong[1].inputs, "B1": "VSS"})
    monkeypatch.setitem(kit.COMPOSITIONS, "ys_th22_1", tuple(wrong))
    with pytest.raises(common.BenchError, match=r"kit's composition for ys_th22_1 at 5 fF, "
                                                r"sequence 'raise A B, lower A B', edge 3 \(A falls\): Z ends at"):
        kit.bench(typical_setting(tmp_path), ("ys_th22_1",), CASES / "kit_lef")


@pytest.mark.parametrize("values", [
    {(5.0, "a"): 1.0, (5.0, "b"): 3.0, (20.0, "a"): 9.0},
    {(20.0, "a"): 9.0, (5.0, "b"): 3.0, (5.0, "a"): 1.0},
])
def test_worst_at_one_load_in_either_order(values):
    assert kit.worst_at(values, 5.0, "energy") == 3.0
    assert kit.worst_at(values, 20.0, "energy") == 9.0


def test_worst_at_a_load_with_nothing_fails():
    with pytest.raises(common.BenchError, match="nothing measured at 20 fF"):
        kit.worst_at({(5.0, "a"): 1.0}, 20.0, "energy")
