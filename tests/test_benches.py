"""The hysteresis and contention benches: their cases, decks and judging, and their set-up from signoff.

The runs read the netlists of `signoff extract` under build/extracted; a missing one fails.
"""
import os
from pathlib import Path

import pytest

from yardsizer import cells, ngspice
from yardsizer.bench import common, contention, hysteresis, sharing, stimulus
from yardsizer.characterise import logic

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2


def cell_logic(name):
    return logic.of_cell(name, cells.cell(name))


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run 'signoff extract signoff/yardsizer.toml {name}'"
    return path


def kit_header(process="tt", vdd=VDD, temp=25):
    """A header in the form that signoff hands a command bench."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    assert models.is_file(), f"{models} is missing"
    return f"* {process}\n.lib {models} mos_{process}\n.temp {temp}\n.param vdd={vdd}\n"


# SET-UP FROM SIGNOFF
def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text(kit_header())
    netlist_file = tmp_path / "cells.spice"
    netlist_file.write_text(".subckt ys_th22_1 A B Z VDD VSS\n.ends\n")
    found = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist_file),
             "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


def test_setting_is_read(tmp_path):
    found = common.setting(environment(tmp_path))
    assert (found.corner, found.process, found.vdd, found.temp) == ("typ_1p20V_25C", "tt", 1.2, 25.0)
    assert found.folder == tmp_path


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_HEADER": None},
    {"SIGNOFF_VDD": "one volt"},
    {"SIGNOFF_TEMP": ""},
    {"SIGNOFF_NETLIST": "no_such_cells.spice"},
])
def test_missing_or_garbled_setting_fails(tmp_path, changes):
    with pytest.raises(common.BenchError):
        common.setting(environment(tmp_path, **changes))


def test_header_takes_another_corner():
    text = common.header(kit_header(), process="fs", vdd=1.08, temp=-40)
    assert "cornerMOSlv.lib mos_fs\n" in text and ".temp -40\n" in text and ".param vdd=1.08\n" in text
    assert "mos_tt" not in text
    assert common.header(kit_header()) == kit_header()


@pytest.mark.parametrize("text", [
    ".temp 25\n.param vdd=1.2\n",
    kit_header() + kit_header().splitlines()[1] + "\n",
    ".lib x/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n",
])
def test_header_without_exactly_one_section_fails(text):
    with pytest.raises(common.BenchError):
        common.header(text, process="fs")


def test_missed_measures_are_trouble_unless_expected():
    line = "Error: measure  t0_0_z  when(WHEN) : out of interval"
    assert ngspice.trouble("", line) == [line]
    assert ngspice.trouble("", line, missable={"t0_0_z"}) == []
    assert ngspice.trouble("", "Error: no such vector t0_0_z", missable={"t0_0_z"}) != []


# CASES
def test_hysteresis_cases_of_th22():
    cases = stimulus.hysteresis_cases(cell_logic("ys_th22_1"), 3.0, 10.0)
    assert [made.name for made in cases] == ["fab", "fba", "rab", "rba"]
    fall_first = cases[0]
    assert [step.state for step in fall_first.steps] == [1, 1, 0]
    assert [step.window for step in fall_first.steps] == [3.0, 10.0, 3.0]
    rise_first = cases[2]
    assert [step.state for step in rise_first.steps] == [0, 0, 1, 0]


def test_hysteresis_cases_cover_every_order_once():
    th23w2 = stimulus.hysteresis_cases(cell_logic("ys_th23w2_1"), 3.0, 10.0)
    falling = [made.name for made in th23w2 if made.name.startswith("f")]
    rising = [made.name for made in th23w2 if made.name.startswith("r")]
    assert len(falling) == 6
    # A sets the gate alone, so every order that starts with A is one case
    assert rising == ["ra", "rba", "rbc", "rca", "rcb"]
    thand0 = stimulus.hysteresis_cases(cell_logic("ys_thand0_1"), 3.0, 10.0)
    assert len([made for made in thand0 if made.name.startswith("f")]) == 24


def test_every_partial_edge_holds_and_the_last_switches():
    for name in ("ys_th23_1", "ys_thand0_1", "ys_th22d_1"):
        for made in stimulus.hysteresis_cases(cell_logic(name), 3.0, 10.0):
            states = [made.state] + [step.state for step in made.steps]
            changes = [index for index in range(1, len(states)) if states[index] != states[index - 1]]
            # a case for Z = 0 starts by resetting from every input high
            assert len(changes) == (2 if made.name.startswith("f") else 3), (name, made.name, states)


def test_contention_cases_set_through_each_product_alone():
    cases = stimulus.product_cases(cell_logic("ys_thand0_1"), 5.0)
    assert [made.name for made in cases] == ["pab", "pad", "pbc"]
    for made in cases:
        assert [step.state for step in made.steps] == [1, 0]
        assert sum(made.steps[0].vector.values()) == 2


# JUDGING
def th22_case():
    return stimulus.product_cases(cell_logic("ys_th22_1"), 5.0)


def good_figures(cases):
    """Figures of a run in which every edge switched 0.3 ns after its input and held its rail."""
    figures = {}
    for index, made in enumerate(cases):
        state = made.state
        for number, step in enumerate(made.steps):
            level = step.state * VDD
            figures[stimulus.measure_name(index, number, "Z", "v")] = level
            if step.state != state:
                figures[stimulus.measure_name(index, number, "Z", "t")] = (step.start + stimulus.EDGE / 2 + 0.3) * 1e-9
            else:
                figures[stimulus.measure_name(index, number, "Z", "m")] = level
            state = step.state
    return figures


def test_good_figures_pass_with_their_delays():
    cases = th22_case()
    verdict = stimulus.judge(good_figures(cases), cell_logic("ys_th22_1"), cases, VDD)
    assert verdict.passed
    assert verdict.worst("set") == pytest.approx(0.3) and verdict.worst("reset") == pytest.approx(0.3)


@pytest.mark.parametrize("offset, passes", [(-0.001, True), (0.001, False)])
def test_end_level_just_inside_and_just_past_the_band(offset, passes):
    cases = th22_case()
    figures = good_figures(cases)
    figures[stimulus.measure_name(0, 0, "Z", "v")] = VDD - stimulus.BAND * VDD - offset
    assert stimulus.judge(figures, cell_logic("ys_th22_1"), cases, VDD).passed == passes


@pytest.mark.parametrize("offset, passes", [(-0.001, True), (0.001, False)])
def test_held_output_just_inside_and_just_past_the_band(offset, passes):
    made = stimulus.hysteresis_cases(cell_logic("ys_th22_1"), 3.0, 10.0)[:1]
    figures = good_figures(made)
    figures[stimulus.measure_name(0, 1, "Z", "m")] = VDD - stimulus.BAND * VDD - offset
    assert stimulus.judge(figures, cell_logic("ys_th22_1"), made, VDD).passed == passes


def test_a_missed_crossing_fails_and_leaves_no_worst():
    cases = th22_case()
    figures = good_figures(cases)
    figures[stimulus.measure_name(0, 1, "Z", "t")] = common.NOT_CROSSED
    verdict = stimulus.judge(figures, cell_logic("ys_th22_1"), cases, VDD)
    assert not verdict.passed
    assert verdict.worst("reset") is None and verdict.worst() is None
    assert verdict.worst("set") == pytest.approx(0.3)


@pytest.mark.parametrize("value", [0.0, -2e-9])
def test_a_garbled_crossing_fails(value):
    cases = th22_case()
    figures = good_figures(cases)
    figures[stimulus.measure_name(0, 0, "Z", "t")] = value
    with pytest.raises(common.BenchError):
        stimulus.judge(figures, cell_logic("ys_th22_1"), cases, VDD)


@pytest.mark.parametrize("delays", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_is_the_longest_in_either_order(delays):
    verdict = stimulus.Verdict(edges=[stimulus.Edge("a", "x", "set", delays[0]),
                                      stimulus.Edge("b", "x", "set", delays[1]),
                                      stimulus.Edge("c", "x", "reset", 0.5)])
    assert verdict.worst("set") == 0.7
    assert verdict.worst() == 0.7
    assert verdict.worst("reset") == 0.5


def test_a_differential_edge_is_timed_to_the_later_output():
    logic_d = cell_logic("ys_th22d_1")
    cases = stimulus.product_cases(logic_d, 5.0)
    figures = {}
    for number, step in enumerate(cases[0].steps):
        for pin, sense in logic_d.outputs:
            level = (step.state if sense > 0 else 1 - step.state) * VDD
            figures[stimulus.measure_name(0, number, pin, "v")] = level
            later = 0.6 if pin == "Z_N" else 0.2
            figures[stimulus.measure_name(0, number, pin, "t")] = (step.start + stimulus.EDGE / 2 + later) * 1e-9
    verdict = stimulus.judge(figures, logic_d, cases, VDD)
    assert verdict.passed and verdict.worst("set") == pytest.approx(0.6)


def test_report_lines_and_no_delay_without_a_switch():
    good = stimulus.Verdict(edges=[stimulus.Edge("a", "x", "set", 0.25), stimulus.Edge("a", "y", "reset", 0.5)])
    bad = stimulus.Verdict(faults=["pab: Z did not cross"], edges=[stimulus.Edge("a", "x", "set", None)])
    lines = hysteresis.report("hysteresis", ["ys_th22_1", "ys_th23_1"], [good, bad])
    assert "ys_th22_1_pass = 1" in lines and "ys_th22_1_set_ns = 0.25" in lines
    assert "ys_th23_1_pass = 0" in lines
    assert not [line for line in lines if line.startswith("ys_th23_1_set_ns")]
    assert not [line for line in lines if line.count("=") and not line.split(" = ")[0].isidentifier()]


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(common.BenchError):
        common.figure_line("contention", "ys_th22_1_worst_ns", float("nan"))


def test_contention_prints_the_worst_of_each_corner_and_of_both(monkeypatch, tmp_path):
    netlist_file = tmp_path / "cells.spice"
    netlist_file.write_text(".subckt ys_th22_1 A B Z VDD VSS\n.ends\n")
    setting = common.Setting("typ_1p20V_25C", "tt", 1.2, 25.0, kit_header(), netlist_file, tmp_path)
    delays = {"fs": (0.2, 0.6), "sf": (0.4, 0.5)}

    def fake(title, header, netlist_path, name, cell, cases, vdd, load, max_step, folder):
        process = "fs" if "mos_fs" in header else "sf"
        set_delay, reset_delay = delays[process]
        return stimulus.Verdict(edges=[stimulus.Edge("pab", "AB rise", "set", set_delay),
                                       stimulus.Edge("pab", "AB fall", "reset", reset_delay)])

    monkeypatch.setattr(stimulus, "run_cases", fake)
    lines = contention.bench(setting)
    assert "ys_th22_1_fs_worst_ns = 0.6" in lines and "ys_th22_1_sf_worst_ns = 0.5" in lines
    assert "ys_th22_1_worst_ns = 0.6" in lines and "ys_th22_1_set_ns = 0.4" in lines
    delays.update(fs=(0.2, 0.5), sf=(0.4, 0.6))
    assert "ys_th22_1_worst_ns = 0.6" in contention.bench(setting)


@pytest.mark.parametrize("failing", [None, "ff", "fs", "sf"])
def test_charge_sharing_passes_only_when_every_corner_does(monkeypatch, tmp_path, failing):
    netlist_file = tmp_path / "cells.spice"
    netlist_file.write_text(".subckt ys_th22_1 A B Z VDD VSS\n.ends\n")
    setting = common.Setting("typ_1p20V_25C", "tt", 1.2, 25.0, kit_header(), netlist_file, tmp_path)
    seen = []

    def fake(title, header, netlist_path, name, cell, cases, vdd, load, max_step, folder):
        process = next(process for process, _, _ in sharing.CORNERS if f"mos_{process}" in header)
        seen.append((process, vdd, ".temp -40" in header))
        return stimulus.Verdict(faults=["fab: Z flipped"] if process == failing else [])

    monkeypatch.setattr(stimulus, "run_cases", fake)
    lines = sharing.bench(setting)
    assert sorted(seen) == [("ff", 1.32, True), ("fs", 1.08, True), ("sf", 1.08, True)]
    assert (f"ys_th22_1_pass = {0 if failing else 1}") in lines
    for process, _, _ in sharing.CORNERS:
        assert f"ys_th22_1_{process}_pass = {0 if process == failing else 1}" in lines


@pytest.mark.parametrize("sizes", [None, [1, 5, 3], [5, 1, 3]])
def test_jobs_return_in_their_own_order_whatever_runs_first(sizes):
    jobs = [(lambda value: value * 2, (value,)) for value in (1, 2, 3)]
    assert common.run_all(jobs, sizes=sizes) == [2, 4, 6]


# RUNS ON THE EXTRACTED NETLISTS
def run_contention(tmp_path, name, process, edit=None):
    cell = cell_logic(name)
    cases = stimulus.product_cases(cell, contention.WINDOW)
    header = common.header(kit_header(), process=process, vdd=1.08, temp=-40)
    text, names, missable = stimulus.write_deck("test", header, netlist(name), name, cell, cases, 1.08, contention.LOAD,
                                                contention.MAX_STEP)
    if edit:
        text = edit(text)
    figures = common.run_deck(text, tmp_path, names, missable)
    return stimulus.judge(figures, cell, cases, 1.08)


def test_th22_switches_at_fs(tmp_path):
    verdict = run_contention(tmp_path, "ys_th22_1", "fs")
    assert verdict.passed, verdict.faults
    # with the keeper loop's 1.90 um reset stack the set is the slower edge at fs
    assert 0.05 < verdict.worst("reset") < verdict.worst("set") < 1.0


def test_an_input_that_never_switches_fails(tmp_path):
    def hold_b_low(text):
        lines = text.splitlines()
        at = next(index for index, line in enumerate(lines) if line.startswith("vc0_b "))
        end = next(index for index in range(at + 1, len(lines)) if lines[index].endswith(")"))
        return "\n".join(lines[:at] + ["vc0_b c0_b 0 0"] + lines[end + 1:])

    verdict = run_contention(tmp_path, "ys_th22_1", "fs", hold_b_low)
    assert not verdict.passed
    assert any("did not cross" in fault for fault in verdict.faults)


def test_a_measure_missing_from_the_deck_fails(tmp_path):
    def drop_print(text):
        return "\n".join(line for line in text.splitlines() if line != "print v0_1_z")

    with pytest.raises(common.BenchError, match="no value for v0_1_z"):
        run_contention(tmp_path, "ys_th22_1", "fs", drop_print)


def test_a_log_cut_short_fails(tmp_path, monkeypatch):
    real = ngspice.run

    def cut(*arguments, **keywords):
        output = real(*arguments, **keywords)
        return output[:len(output) // 2]

    monkeypatch.setattr(ngspice, "run", cut)
    with pytest.raises(common.BenchError):
        run_contention(tmp_path, "ys_th22_1", "fs")


def test_a_cell_with_other_ports_is_refused(tmp_path):
    cell = cell_logic("ys_th22_1")
    with pytest.raises(common.BenchError):
        stimulus.write_deck("test", kit_header(), netlist("ys_th23w2_1"), "ys_th23w2_1", cell,
                            stimulus.product_cases(cell, 5.0), VDD, 20.0, 0.005)


def test_state_holding_cells_of_a_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ys_inv_1 A Y VDD VSS\n.ends\n.subckt ys_th22d_1 A A_N B B_N Z Z_N VDD VSS\n.ends\n"
                    ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert stimulus.state_holding(path) == ["ys_th22d_1"]
    path.write_text(".subckt ys_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(common.BenchError):
        stimulus.state_holding(path)

