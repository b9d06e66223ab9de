import shutil
import subprocess

import pytest

from yardsizer.gates import gate
from yardsizer.verilog import write_inverter, write_model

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


def compare(reference, steps, printed):
    """Each step where the simulated output differs from the reference, as text."""
    expected = expected_outputs(reference, steps)
    mismatches = []
    if len(printed) != len(steps):
        mismatches.append(f"{len(printed)} outputs printed for {len(steps)} steps")
    for number, (vector, want, have) in enumerate(zip(steps, expected, printed)):
        if want != have:
            mismatches.append(f"step {number} {vector}: {reference.name} gives {want}, model gives {have}")
    return mismatches


def bench(module, inputs, output, steps):
    lines = [
        "`timescale 1ns/1ps",
        "module bench;",
        f"  reg {', '.join(inputs)};",
        f"  wire {output};",
        "",
        f"  {module} dut ({', '.join(f'.{pin}({pin})' for pin in inputs)}, .{output}({output}));",
        "",
        "  initial begin",
    ]
    for number, vector in enumerate(steps):
        assignments = " ".join(f"{pin} = {vector[pin]};" for pin in inputs)
        lines.append(f"    {assignments}")
        lines.append(f'    #1 $display("step %0d %b", {number}, {output});')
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
        if len(fields) == 3 and fields[0] == "step":
            printed[int(fields[1])] = fields[2].lower()
    return [printed[number] for number in sorted(printed)]


def run_model(folder, modelled, steps):
    name = cell_name(modelled)
    model = write_model(name, modelled)
    return simulate(folder, [(f"{name}.v", model)], bench(name, modelled.inputs, "Z", steps))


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
    printed = simulate(tmp_path, sources, bench("ys_th22_2", th22.inputs, "Z", steps))
    assert compare(th22, steps, printed) == []


def test_inverter(icarus, tmp_path):
    steps = [{"A": 0}, {"A": 1}, {"A": 0}]
    printed = simulate(tmp_path, [("ys_inv_1.v", write_inverter("ys_inv_1"))],
                       bench("ys_inv_1", ["A"], "Y", steps))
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
