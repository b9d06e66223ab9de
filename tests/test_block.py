import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from yardsizer import block, cells
from yardsizer.block import BlockError, Instance, Netlist

ROOT = Path(__file__).resolve().parent.parent
MODELS = sorted((ROOT / "verilog").glob("ys_*.v"))
LINE = re.compile(r"^step (?P<index>\d+) (?P<label>.+?) \| (?P<levels>[01xz ]+)$")


@pytest.fixture(scope="module")
def table():
    return cells.load()


@pytest.fixture(scope="module")
def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH; the block's netlist cannot be simulated")


def with_cell(table, name, like):
    changed = copy.deepcopy(table)
    changed[name] = copy.deepcopy(table[like])
    return changed


def without_cells(table, *names):
    return {name: entry for name, entry in table.items() if name not in names}


# ROLES OF THE CELLS
def test_every_row_cell_has_a_role(table):
    netlist = block.pipeline()
    flow = block.roles(netlist, table)
    assert flow == {"tap": ["ys_tap_1"], "fill": ["ys_fill_1", "ys_fill_2"]}
    logic = {name for name, entry in table.items() if entry["style"] != "no logic"}
    assert set(netlist.cells()) == logic


def test_a_cell_without_an_instance_is_refused(table):
    with pytest.raises(BlockError, match="ys_th22_2 has no instance in the block ys_pipeline"):
        block.roles(block.pipeline(), with_cell(table, "ys_th22_2", "ys_th22_1"))


def test_a_cell_of_no_logic_outside_the_flow_is_refused(table):
    changed = copy.deepcopy(table)
    changed["ys_spare_1"] = {"style": "no logic", "function": "spare"}
    with pytest.raises(BlockError, match="ys_spare_1 has no instance"):
        block.roles(block.pipeline(), changed)


def test_an_instance_of_a_cell_the_table_lacks_is_refused(table):
    with pytest.raises(BlockError, match="instantiates ys_th22d_1, which the table lacks"):
        block.roles(block.pipeline(), without_cells(table, "ys_th22d_1"))


@pytest.mark.parametrize("missing, function", [(("ys_tap_1",), "tap"), (("ys_fill_1", "ys_fill_2"), "fill")])
def test_the_flow_needs_a_tap_and_a_fill(table, missing, function):
    with pytest.raises(BlockError, match=f"no {function} cell"):
        block.roles(block.pipeline(), without_cells(table, *missing))


def test_pins_of_every_instance_are_the_cells(table):
    block.check_pins(block.pipeline(), table)
    wrong = Netlist("wrong", ("a",), ("y",), (Instance("u", "ys_th22_1", (("A", "a"), ("Z", "y"))),))
    with pytest.raises(BlockError, match="pins A Z, but ys_th22_1 has A B Z"):
        block.check_pins(wrong, table)


def test_an_instance_named_as_a_net_is_refused(table):
    clash = Netlist("clash", ("a", "b"), ("y",), (Instance("y", "ys_th22_1", (("A", "a"), ("B", "b"), ("Z", "y"))),))
    with pytest.raises(BlockError, match="instance y has the name of a net"):
        block.verilog(clash)


def test_a_garbled_table_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[ys_th22_1\ngate = \"TH22\"\n")
    with pytest.raises(cells.CellError):
        block.write(tmp_path / "out", path)
    assert not (tmp_path / "out").exists()


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(cells.CellError, match="no cell table"):
        block.write(tmp_path / "out", tmp_path / "absent.toml")


def test_write_gives_the_netlist_and_the_flow_settings(tmp_path):
    netlist, counts, flow = block.write(tmp_path)
    text = (tmp_path / "ys_pipeline.v").read_text()
    assert "module ys_pipeline (a1, a0, b1, b0, c1, c0, ki, y1, y0, z1, z0, w1, w0, ko);" in text
    assert sum(counts.values()) == len(netlist.instances) == text.count(" (.A(")
    settings = (tmp_path / "settings.tcl").read_text()
    assert "set tap_cell ys_tap_1" in settings and "set fill_cells {ys_fill_1 ys_fill_2}" in settings
    assert "{Metal1 horizontal 0.42 0.0}" in settings and "{Metal2 vertical 0.48 0.0}" in settings


# REFERENCE
def test_the_stage_computes_and_or_and_majority(table):
    seen = set()
    for (label, outputs), (_, inputs) in zip(block.expected(block.pipeline(), table), block.wavefronts()):
        if label.startswith("data"):
            a, b, c = (1 if inputs[f"{bit}1"] else 0 for bit in "abc")
            seen.add((a, b, c))
            assert block.dual_rail_value(outputs, "y") == (a & b), label
            assert block.dual_rail_value(outputs, "z") == (a | b), label
            assert block.dual_rail_value(outputs, "w") == int(a + b + c >= 2), label
            assert outputs["ko"] == 0, label
        elif label == "null":
            assert all(block.dual_rail_value(outputs, bit) is None for bit in "yzw")
            assert outputs["ko"] == 1
    assert len(seen) == 8


def test_both_rails_asserted_is_refused():
    with pytest.raises(BlockError, match="both rails"):
        block.dual_rail_value({"y1": 1, "y0": 1}, "y")


def test_a_loop_that_never_settles_is_refused(table):
    ring = Netlist("ring", (), (), (
        Instance("one", "ys_inv_1", (("A", "n3"), ("Y", "n1"))),
        Instance("two", "ys_inv_1", (("A", "n1"), ("Y", "n2"))),
        Instance("three", "ys_inv_1", (("A", "n2"), ("Y", "n3"))),
    ))
    with pytest.raises(BlockError, match="no steady state"):
        block.settle(ring, table, {"n1": 0, "n2": 0, "n3": 0})


def test_a_steady_fight_in_the_differential_cell_is_refused(table):
    # both rails of each input come from one net, so set and reset stay on together
    fight = Netlist("fight", ("a", "b"), ("y",), (
        Instance("and1", "ys_th22d_1", (("A", "a"), ("A_N", "a"), ("B", "b"), ("B_N", "b"), ("Z", "y"), ("Z_N", "y_n"))),
    ))
    with pytest.raises(BlockError, match="both on in and1"):
        block.settle(fight, table, {"a": 1, "b": 1, "y": 0, "y_n": 1})
    assert block.settle(fight, table, {"a": 0, "b": 1, "y": 0, "y_n": 1})["y"] == 0


# ICARUS
def bench_text(netlist):
    """Applies wavefronts() and prints the outputs after each step. The block has no reset, so the
    first step forces the output stage's request low until both registers hold NULL."""
    ports = [*netlist.inputs, *netlist.outputs]
    lines = ["`timescale 1ns/1ps", "module bench;", f"  reg {', '.join(netlist.inputs)};",
             f"  wire {', '.join(netlist.outputs)};", "",
             f"  {netlist.name} dut ({', '.join(f'.{port}({port})' for port in ports)});", "", "  initial begin"]
    for index, (label, inputs) in enumerate(block.wavefronts()):
        lines += [f"    {name} = {level};" for name, level in inputs.items()]
        if index == 0:
            lines += ["    force dut.rfd1 = 0;", "    #5;", "    release dut.rfd1;"]
        levels = " ".join("%b" for _ in netlist.outputs)
        lines += ["    #5;", f'    $display("step {index} {label} | {levels}", {", ".join(netlist.outputs)});']
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def printed_steps(output, count):
    steps = []
    for line in output.splitlines():
        found = LINE.match(line.strip())
        if found:
            steps.append((found["label"], found["levels"].split()))
        elif line.strip().startswith("step "):
            raise AssertionError(f"unparsed bench line: {line!r}")
    if len(steps) != count:
        raise AssertionError(f"the bench printed {len(steps)} steps, expected {count}")
    return steps


def mismatches(printed, expected, outputs):
    found = []
    for (label, levels), (expected_label, levels_expected) in zip(printed, expected):
        if label != expected_label:
            found.append(f"step {expected_label!r} printed as {label!r}")
            continue
        for name, level in zip(outputs, levels):
            if level != str(levels_expected[name]):
                found.append(f"{label}: {name} = {level}, the reference gives {levels_expected[name]}")
    return found


def run_bench(tmp_path, netlist_text, netlist):
    (tmp_path / "block.v").write_text(netlist_text)
    (tmp_path / "bench.v").write_text(bench_text(netlist))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                               str(tmp_path / "block.v"), *map(str, MODELS)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return printed_steps(run.stdout, len(block.wavefronts()))


def test_icarus_shows_data_and_null_wavefronts_as_the_reference(tmp_path, table, icarus):
    netlist = block.pipeline()
    printed = run_bench(tmp_path, block.verilog(netlist), netlist)
    assert mismatches(printed, block.expected(netlist, table), netlist.outputs) == []
    assert any(label.startswith("data") for label, _ in printed) and any(label == "null" for label, _ in printed)


def test_icarus_run_catches_swapped_rails(tmp_path, table, icarus):
    netlist = block.pipeline()
    swapped = block.verilog(netlist).replace(".A(y1d), .B(ki), .Z(y1)", ".A(y0d), .B(ki), .Z(y1)", 1)
    swapped = swapped.replace(".A(y0d), .B(ki), .Z(y0)", ".A(y1d), .B(ki), .Z(y0)", 1)
    assert swapped.count("y0d") == block.verilog(netlist).count("y0d")
    printed = run_bench(tmp_path, swapped, netlist)
    found = mismatches(printed, block.expected(netlist, table), netlist.outputs)
    assert any(item.startswith("data a=1 b=1 c=0: y1 = 0") for item in found), found


def test_mismatches_in_both_directions():
    expected = [("data", {"y1": 1, "ko": 0})]
    assert mismatches([("data", ["1", "0"])], expected, ("y1", "ko")) == []
    assert mismatches([("data", ["0", "0"])], expected, ("y1", "ko")) == ["data: y1 = 0, the reference gives 1"]
    assert mismatches([("data", ["1", "1"])], expected, ("y1", "ko")) == ["data: ko = 1, the reference gives 0"]
    assert mismatches([("data", ["x", "0"])], expected, ("y1", "ko")) == ["data: y1 = x, the reference gives 1"]


def test_garbled_or_short_bench_output_fails():
    with pytest.raises(AssertionError, match="unparsed"):
        printed_steps("step 0 start | 0 0 q\n", 1)
    with pytest.raises(AssertionError, match="printed 1 steps, expected 2"):
        printed_steps("step 0 start | 0 0 0\n", 2)
    with pytest.raises(AssertionError, match="printed 0 steps"):
        printed_steps("", 1)


# FIGURES OF THE ROUTED BLOCK
SMALL = Path(__file__).parent / "cases" / "block_small.def"
FILL = {"ys_fill_1", "ys_fill_2"}


@pytest.fixture(scope="module")
def sizes():
    return block.macro_sizes(sorted((ROOT / "lef").glob("*.lef")))


def test_sizes_of_the_committed_lef(sizes):
    assert sizes["ys_site"] == (0.48, 5.04) and sizes["ys_th22_1"] == (3.36, 5.04) and sizes["ys_fill_2"] == (0.96, 5.04)


def test_figures_of_a_small_block_by_hand(sizes):
    figures = block.read_routed(SMALL, sizes, FILL)
    assert (figures["die_width_um"], figures["die_height_um"]) == (20.16, 15.12)
    assert figures["core_area_um2"] == pytest.approx(20 * 0.48 * 5.04)
    assert figures["masters"] == {"ys_fill_2": 1, "ys_inv_1": 1, "ys_th22_1": 1} and figures["instances"] == 3
    # u1 and u2 only: (3.36 + 1.44) * 5.04 of 9.6 * 5.04
    assert figures["utilisation_pct"] == pytest.approx(50.0)
    # a: 5.28 on Metal3 and 1.26 on Metal2; z: 0.96; vias and patches add nothing
    assert figures["net_wire_um"] == pytest.approx({"a": 6.54, "z": 0.96})
    assert figures["wire_length_um"] == pytest.approx(7.5)


@pytest.mark.parametrize("kind", ["FIXED", "COVER"])
def test_fixed_and_cover_wiring_count_with_the_routed(tmp_path, sizes, kind):
    path = tmp_path / "wired.def"
    path.write_text(SMALL.read_text().replace("+ USE SIGNAL\n      + ROUTED Metal2 ( 7680 6300 )",
                                              f"+ USE SIGNAL\n      + {kind} Metal2 ( 7680 6300 ) ( * 7140 )\n"
                                              "      + ROUTED Metal2 ( 7680 6300 )", 1))
    figures = block.read_routed(path, sizes, FILL)
    assert figures["net_wire_um"] == pytest.approx({"a": 6.54, "z": 0.96 + 0.84})


@pytest.mark.parametrize("old, new, message", [
    ("DIEAREA ( 0 0 ) ( 20160 15120 ) ;\n", "", "no UNITS or no DIEAREA"),
    ("COMPONENTS 3 ;", "COMPONENTS 4 ;", "COMPONENTS lists 3 of 4"),
    ("NETS 2 ;", "NETS 1 ;", "NETS lists 2 of 1"),
    ("u2 ys_inv_1", "u2 ys_th99_1", "no LEF SIZE for ys_th99_1"),
    ("( 8640 * )", "( 8640 @ )", "a whole number expected"),
    ("Via2_YX", "Via2_YX 12.5", "unreadable routing word"),
    ("ROW ROW_0 ys_site 4800 5040 N DO 20 BY 1 STEP 480 0 ;", "ROW ROW_0 ys_site 4800 5040 N DO 20 ;", "unreadable ROW"),
    ("END NETS\nEND DESIGN\n", "", "ends early"),
    ("TRACKS X", "STRIPES X", "unreadable word 'STRIPES'"),
    ("( 8640 * ) ;", "( 8640 * ) VIRTUAL ( 9120 6300 ) ;", "VIRTUAL point"),
])
def test_a_garbled_def_is_refused(tmp_path, sizes, old, new, message):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.def"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BlockError, match=re.escape(message)):
        block.read_routed(path, sizes, FILL)
