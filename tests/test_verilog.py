import shutil
import subprocess

import pytest

from yardsizer.gates import GateError, gate
from yardsizer.verilog import differential_rows, write_differential, write_inverter, write_model

MODELLED = ["TH22", "TH23", "TH23w2", "THand0"]


@pytest.fixture(scope="module")
def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH; the Verilog models cannot be checked")


def cell_name(reference):
    return f"ys_{reference.name.lower()}_1"


def walk(reference):
    """Input vectors that reach every vector from both stored states, then every arc in each side state."""
    ones = dict.fromkeys(reference.inputs, 1)
    zeros = dict.fromkeys(reference.inputs, 0)
    steps = []
    for vector in reference.vectors():
        steps += [ones, vector, zeros, vector]

    for pin, edge in reference.arcs():
        for side in reference.side_states(pin, edge):
            if edge == "rise":
                steps += [zeros, side.vector(0), side.vector(1)]
            else:
                steps += [ones, side.vector(1), side.vector(0)]
    return steps


def expected_outputs(reference, steps):
    # Start unknown, as the UDP does; the first step of every walk sets or resets
    state = None
    outputs = []
    for vector in steps:
        if reference.sets(vector):
            state = 1
        elif reference.resets(vector):
            state = 0
        outputs.append("x" if state is None else str(state))
    return outputs


def dual_expected(reference, steps):
    """Z and Z_N after each step, as the bench prints them."""
    printed = []
    for level in expected_outputs(reference, steps):
        outputs = {"Z": "x", "Z_N": "x"} if level == "x" else reference.dual_outputs(int(level))
        printed.append(f"{outputs['Z']} {outputs['Z_N']}")
    return printed


def compare(reference, steps, printed, expected=None):
    """Each step where the simulated output differs from the reference, as text."""
    expected = expected_outputs(reference, steps) if expected is None else expected
    mismatches = []
    if len(printed) != len(steps):
        mismatches.append(f"{len(printed)} outputs printed for {len(steps)} steps")
    for number, (vector, want, have) in enumerate(zip(steps, expected, printed)):
        if want != have:
            mismatches.append(f"step {number} {vector}: {reference.name} gives {want}, model gives {have}")
    return mismatches


def bench(module, inputs, outputs, steps):
    lines = [
        "`timescale 1ns/1ps",
        "module bench;",
        f"  reg {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
        "",
        f"  {module} dut ({', '.join(f'.{pin}({pin})' for pin in [*inputs, *outputs])});",
        "",
        "  initial begin",
    ]
    formats = " ".join("%b" for _ in outputs)
    for number, vector in enumerate(steps):
        assignments = " ".join(f"{pin} = {vector[pin]};" for pin in inputs)
        lines.append(f"    {assignments}")
        lines.append(f'    #1 $display("step %0d {formats}", {number}, {", ".join(outputs)});')
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(folder, sources, testbench):
    paths = []
    for name, text in [*sources, ("bench.v", testbench)]:
        path = folder / name
        path.write_text(text)
        paths.append(str(path))

    compiled = folder / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *paths],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    printed = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        # Several outputs come back as one string, as "1 0"
        if len(fields) >= 3 and fields[0] == "step":
            printed[int(fields[1])] = " ".join(fields[2:]).lower()
    return [printed[number] for number in sorted(printed)]


def run_model(folder, modelled, steps):
    name = cell_name(modelled)
    model = write_model(name, modelled)
    return simulate(folder, [(f"{name}.v", model)], bench(name, modelled.inputs, ["Z"], steps))


def differential_name(reference):
    return f"ys_{reference.name.lower()}d_1"


def rail_names(reference):
    return [pin for pair in reference.pairs() for pin in pair]


def run_differential(folder, reference, steps, model=None):
    """Z and Z_N of a differential model driven with both rails of every step of true inputs."""
    name = differential_name(reference)
    model = write_differential(name, reference) if model is None else model
    rails = [reference.dual_rail(vector) for vector in steps]
    return simulate(folder, [(f"{name}.v", model)], bench(name, rail_names(reference), ["Z", "Z_N"], rails))


# MODELS AGAINST THE REFERENCE
@pytest.mark.parametrize("name", MODELLED)
def test_model_follows_reference(icarus, tmp_path, name):
    reference = gate(name)
    steps = walk(reference)
    printed = run_model(tmp_path, reference, steps)
    assert compare(reference, steps, printed) == []


@pytest.mark.parametrize("name", MODELLED)
def test_walk_covers_both_stored_states(name):
    reference = gate(name)
    steps = walk(reference)
    outputs = expected_outputs(reference, steps)
    reached = {(tuple(vector.values()), before) for vector, before in zip(steps[1:], outputs)}
    for vector in reference.vectors():
        for state in "01":
            assert (tuple(vector.values()), state) in reached


def test_wrong_table_is_reported(icarus, tmp_path):
    # TH23 and TH23w2 differ only where A alone is high
    modelled = gate("TH23")
    reference = gate("TH23w2")
    steps = walk(reference)
    printed = run_model(tmp_path, modelled, steps)
    mismatches = compare(reference, steps, printed)
    assert mismatches
    assert any("{'A': 1, 'B': 0, 'C': 0}" in line for line in mismatches)


def test_short_output_is_reported():
    reference = gate("TH22")
    steps = walk(reference)
    printed = expected_outputs(reference, steps)[:-1]
    assert compare(reference, steps, printed) == [f"{len(steps) - 1} outputs printed for {len(steps)} steps"]


def test_two_drives_compile_together(icarus, tmp_path):
    th22 = gate("TH22")
    steps = walk(th22)
    sources = [(f"ys_th22_{drive}.v", write_model(f"ys_th22_{drive}", th22)) for drive in (1, 2)]
    printed = simulate(tmp_path, sources, bench("ys_th22_2", th22.inputs, ["Z"], steps))
    assert compare(th22, steps, printed) == []


# DIFFERENTIAL MODELS AGAINST THE REFERENCE
@pytest.mark.parametrize("name", MODELLED)
def test_differential_model_follows_reference(icarus, tmp_path, name):
    reference = gate(name)
    steps = walk(reference)
    printed = run_differential(tmp_path, reference, steps)
    assert compare(reference, steps, printed, dual_expected(reference, steps)) == []


def test_wrong_differential_table_is_reported(icarus, tmp_path):
    reference = gate("TH23w2")
    steps = walk(reference)
    model = write_differential(differential_name(reference), gate("TH23"))
    printed = run_differential(tmp_path, reference, steps, model)
    mismatches = compare(reference, steps, printed, dual_expected(reference, steps))
    assert mismatches
    assert any("{'A': 1, 'B': 0, 'C': 0}: TH23w2 gives 1 0, model gives 0 1" in line for line in mismatches)


def test_complement_output_that_is_not_inverted_is_reported(icarus, tmp_path):
    reference = gate("TH22")
    steps = walk(reference)
    model = write_differential(differential_name(reference), reference)
    assert "  not complement (Z_N, Z);" in model
    model = model.replace("  not complement (Z_N, Z);", "  buf complement (Z_N, Z);")
    printed = run_differential(tmp_path, reference, steps, model)
    mismatches = compare(reference, steps, printed, dual_expected(reference, steps))
    assert any("TH22 gives 1 0, model gives 1 1" in line for line in mismatches)
    assert any("TH22 gives 0 1, model gives 0 0" in line for line in mismatches)


@pytest.mark.parametrize("level", [0, 1])
def test_fight_between_the_networks_gives_x(icarus, tmp_path, level):
    th22 = gate("TH22")
    legal = th22.dual_rail({"A": level, "B": level})
    fight = {"A": 1, "A_N": 1, "B": 1, "B_N": 1}
    with pytest.raises(GateError, match="not a complementary pair"):
        th22.true_inputs(fight)

    name = differential_name(th22)
    printed = simulate(tmp_path, [(f"{name}.v", write_differential(name, th22))],
                       bench(name, rail_names(th22), ["Z", "Z_N"], [legal, fight, legal]))
    assert printed == [f"{level} {1 - level}", "x x", f"{level} {1 - level}"]


def test_dual_expected_starts_unknown():
    th22 = gate("TH22")
    steps = [{"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 0, "B": 1}, {"A": 0, "B": 0}]
    assert dual_expected(th22, steps) == ["x x", "1 0", "1 0", "0 1"]


def test_inverter(icarus, tmp_path):
    steps = [{"A": 0}, {"A": 1}, {"A": 0}]
    printed = simulate(tmp_path, [("ys_inv_1.v", write_inverter("ys_inv_1"))],
                       bench("ys_inv_1", ["A"], ["Y"], steps))
    assert printed == ["1", "0", "1"]


# TEXT OF THE MODEL
def test_model_text():
    text = write_model("ys_th23w2_1", gate("TH23w2"))
    lines = text.splitlines()
    assert lines[0].startswith("// ") and lines[0].endswith(".") and lines[0].count(".") == 1
    assert lines[1] == "// Generated by: yardsizer build"
    assert "`timescale 1ns/1ps" in lines
    assert "module ys_th23w2_1 (A, B, C, Z);" in lines
    assert "specify" not in text
    assert "VDD" not in text and "VSS" not in text

    rows = [line.strip() for line in lines if line.strip().endswith(";") and " : " in line]
    assert len(rows) == 8
    assert "1 0 0 : ? : 1;" in rows
    assert "0 1 1 : ? : 1;" in rows
    assert "0 0 0 : ? : 0;" in rows
    assert "0 1 0 : ? : -;" in rows
    assert sum(row.endswith("-;") for row in rows) == 2


def test_th22_rows():
    rows = [line.strip() for line in write_model("ys_th22_1", gate("TH22")).splitlines() if " : ? : " in line]
    assert rows == ["0 0 : ? : 0;", "0 1 : ? : -;", "1 0 : ? : -;", "1 1 : ? : 1;"]


def test_inverter_text():
    lines = write_inverter("ys_inv_1").splitlines()
    assert lines[1] == "// Generated by: yardsizer build"
    assert "module ys_inv_1 (A, Y);" in lines
    assert "  assign Y = ~A;" in lines


# TEXT OF THE DIFFERENTIAL MODEL
def test_differential_text():
    text = write_differential("ys_th22d_1", gate("TH22"))
    lines = text.splitlines()
    assert lines[0].startswith("// ") and lines[0].endswith(".")
    assert lines[1] == "// Generated by: yardsizer build"
    assert "module ys_th22d_1 (A, A_N, B, B_N, Z, Z_N);" in lines
    assert "primitive ys_th22d_1_table (Z, A, A_N, B, B_N);" in lines
    assert "  not complement (Z_N, Z);" in lines
    assert "VDD" not in text and "VSS" not in text


def test_th22_differential_rows():
    rows = [row.strip() for row in differential_rows(gate("TH22"))]
    assert len(rows) == 16
    assert rows[0] == "0 0 0 0 : ? : -;" and rows[-1] == "1 1 1 1 : ? : x;"
    assert sorted(row for row in rows if row.endswith(": 1;")) == [
        "1 0 1 0 : ? : 1;", "1 0 1 1 : ? : 1;", "1 1 1 0 : ? : 1;",
    ]
    assert sorted(row for row in rows if row.endswith(": 0;")) == [
        "0 1 0 1 : ? : 0;", "0 1 1 1 : ? : 0;", "1 1 0 1 : ? : 0;",
    ]
    assert [row for row in rows if row.endswith(": x;")] == ["1 1 1 1 : ? : x;"]
    assert sum(row.endswith(": -;") for row in rows) == 9


def test_four_input_differential_rows():
    rows = differential_rows(gate("THand0"))
    assert len(rows) == 256
    assert len(rows[0].split(":")[0].split()) == 8


@pytest.mark.parametrize("given, error", [("TH25", GateError), ("TH2x", GateError), (22, TypeError)])
def test_garbled_gate_has_no_differential_model(given, error):
    with pytest.raises(error):
        write_differential("ys_bad_1", given)
