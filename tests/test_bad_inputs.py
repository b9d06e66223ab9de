import hashlib
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bad_inputs"
CASE_KEYS = {"command", "says", "removes", "edit", "environment"}
VIEW_FILES = (("cells", "spice"), ("draw", "gds"), ("gds", "gds"), ("lef", "lef"), ("verilog", "v"))
CELLS = tuple(tomllib.loads((ROOT / "tech" / "cells.toml").read_text()))


def run(root, *arguments, environment=None):
    env = {**os.environ, "PYTHONPATH": str(root), **(environment or {})}
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "yardsizer", *arguments], cwd=root, env=env,
                          capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def good(tmp_path_factory, copy_tree):
    root = copy_tree(tmp_path_factory.mktemp("good") / "tree")
    result = run(root, "build")
    assert result.returncode == 0, result.stderr
    return root


def snapshot(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def views_of(name):
    return {f"{folder}/{name}.{suffix}" for folder, suffix in VIEW_FILES}


# EDITS
def section_lines(lines, section):
    starts = [index for index, line in enumerate(lines) if line.strip() == f"[{section}]"]
    assert len(starts) == 1, f"no single [{section}] to edit"
    end = next((index for index in range(starts[0] + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    return starts[0], end


def apply(edit, root):
    path = root / edit["file"]
    lines = path.read_text().splitlines(keepends=True)
    if "cut_from" in edit:
        found = [index for index, line in enumerate(lines) if line.strip() == edit["cut_from"]]
        assert len(found) == 1, f"{edit['cut_from']} is not a single line of {edit['file']}"
        lines = lines[:found[0]]
    else:
        start, end = section_lines(lines, edit["section"])
        if "replace" in edit:
            old, new = edit["replace"]
            hits = [index for index in range(start, end) if old in lines[index]]
            assert len(hits) == 1 and lines[hits[0]].count(old) == 1, f"{old!r} is not in [{edit['section']}] exactly once"
            lines[hits[0]] = lines[hits[0]].replace(old, new)
        elif "delete" in edit:
            hits = [index for index in range(start, end) if lines[index].lstrip().startswith(edit["delete"])]
            assert len(hits) == 1, f"no single line {edit['delete']!r} in [{edit['section']}]"
            del lines[hits[0]]
        elif "append" in edit:
            last = max(index for index in range(start, end) if lines[index].strip() and not lines[index].startswith("#"))
            lines.insert(last + 1, edit["append"] + "\n")
        else:
            raise AssertionError(f"edit {edit} does nothing")
    path.write_text("".join(lines))


def read_case(path):
    case = tomllib.loads(path.read_text())
    assert set(case) <= CASE_KEYS and {"command", "says", "removes"} <= set(case), f"{path.name} is garbled"
    assert case["says"], f"{path.name} names nothing that the line must say"
    return case


# EACH BAD INPUT
@pytest.mark.parametrize("path", sorted(CASES.glob("*.toml")), ids=lambda path: path.stem)
def test_bad_input_stops_with_one_line(path, good, tmp_path):
    case = read_case(path)
    root = tmp_path / "tree"
    shutil.copytree(good, root, symlinks=True)
    for edit in case.get("edit", []):
        apply(edit, root)
    environment = {}
    for key, value in case.get("environment", {}).items():
        if value == "{empty}":
            value = str(tmp_path / "empty")
            Path(value).mkdir()
        environment[key] = value or None
    before = snapshot(root / "build")

    result = run(root, *case["command"], environment=environment)

    printed = result.stdout + result.stderr
    assert result.returncode == 1, printed
    assert "Traceback" not in printed
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, printed
    assert lines[0].startswith("yardsizer: ")
    for part in case["says"]:
        assert part in lines[0]

    after = snapshot(root / "build")
    gone = set().union(*(views_of(name) for name in (CELLS if "*" in case["removes"] else case["removes"])))
    assert not gone & set(after)
    assert {name: digest for name, digest in before.items() if name not in gone} == after


def test_cases_are_all_there():
    assert len(sorted(CASES.glob("*.toml"))) >= 21


# VIEWS AFTER A FAILED BUILD
def test_views_copies_nothing_after_a_failed_build(good, tmp_path):
    root = tmp_path / "tree"
    shutil.copytree(good, root, symlinks=True)
    for edit in read_case(CASES / "22_gate_changed.toml")["edit"]:
        apply(edit, root)
    assert run(root, "build").returncode == 1
    committed = {folder: snapshot(root / folder) for folder in ("cells", "lef", "verilog", "tech")}

    result = run(root, "views")

    assert result.returncode == 1
    assert "nothing was copied" in result.stderr
    assert "Traceback" not in result.stderr
    assert {folder: snapshot(root / folder) for folder in committed} == committed


def test_views_copies_every_view_after_a_good_build(good, tmp_path):
    root = tmp_path / "tree"
    shutil.copytree(good, root, symlinks=True)
    # The committed Liberty stands in for a characterisation, which this test does not run
    shutil.copytree(root / "lib", root / "build" / "lib")
    (root / "lef" / "ys_inv_1.lef").write_text("stale\n")
    (root / "lib" / "ys_typ_1p20V_25C.lib").write_text("stale\n")

    result = run(root, "views")

    assert result.returncode == 0, result.stderr
    assert (root / "lef" / "ys_inv_1.lef").read_text() == (root / "build" / "lef" / "ys_inv_1.lef").read_text()
    assert (root / "lib" / "ys_typ_1p20V_25C.lib").read_text() == (root / "build" / "lib" / "ys_typ_1p20V_25C.lib").read_text()
    assert "specify" in (root / "verilog" / "ys_inv_1.v").read_text()


def test_views_without_a_characterisation_copies_nothing(good, tmp_path):
    root = tmp_path / "tree"
    shutil.copytree(good, root, symlinks=True)
    (root / "lef" / "ys_inv_1.lef").write_text("stale\n")

    result = run(root, "views")

    assert result.returncode == 1
    assert "build/lib/ys_typ_1p20V_25C.lib is missing" in result.stderr
    assert (root / "lef" / "ys_inv_1.lef").read_text() == "stale\n"


# GARBLED CASES FAIL
def test_edit_that_no_longer_matches_fails(good, tmp_path):
    root = tmp_path / "tree"
    shutil.copytree(good, root, symlinks=True)
    with pytest.raises(AssertionError):
        apply({"file": "tech/cells.toml", "section": "ys_th22_1", "replace": ["gate = \"TH44\"", "gate = \"TH99\""]}, root)
    with pytest.raises(AssertionError):
        apply({"file": "tech/cells.toml", "section": "ys_none", "delete": "gate"}, root)


@pytest.mark.parametrize("text", [
    'command = ["build"]\nsays = ["x"]\nremoves = []\nexpect = 1\n',
    'command = ["build"]\nsays = []\nremoves = []\n',
    'command = ["build"]\nremoves = []\n',
])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(AssertionError):
        read_case(path)


# KEEP GOING
def test_keep_going_keeps_only_the_new_schematic_of_a_cell_that_cant_be_drawn(good, tmp_path):
    root = tmp_path / "tree"
    shutil.copytree(good, root, symlinks=True)
    for edit in read_case(CASES / "22_gate_changed.toml")["edit"]:
        apply(edit, root)
    before = snapshot(root / "build")

    result = run(root, "build", "--keep-going")

    assert result.returncode == 0, result.stderr
    assert "ys_th22_1: NOT BUILT" in result.stdout
    after = snapshot(root / "build")
    assert not (views_of("ys_th22_1") - {"cells/ys_th22_1.spice"}) & set(after)
    assert "C" in (root / "build" / "cells" / "ys_th22_1.spice").read_text().splitlines()[1].split()
    assert after["cells/ys_th22_1.spice"] != before["cells/ys_th22_1.spice"]
    assert {name: digest for name, digest in after.items() if "ys_th22_1" not in name} == \
        {name: digest for name, digest in before.items() if "ys_th22_1" not in name}


def test_keep_going_keeps_nothing_of_a_cell_with_a_bad_entry(good, tmp_path):
    root = tmp_path / "tree"
    shutil.copytree(good, root, symlinks=True)
    for edit in read_case(CASES / "09_length_short.toml")["edit"]:
        apply(edit, root)

    result = run(root, "build", "--keep-going")

    assert result.returncode == 0, result.stderr
    assert "min_length" in result.stdout
    assert not views_of("ys_th22_1") & set(snapshot(root / "build"))


# A CRASH IN THE DRAWING
def test_crash_in_a_cell_leaves_no_view_and_no_stage(good, tmp_path, monkeypatch):
    from yardsizer import cli

    out = tmp_path / "build"
    shutil.copytree(good / "build", out)

    def crash(name, entry, stage, kit_template, kit_rules, typical=None, placements=None):
        (stage / "cells").mkdir(parents=True)
        (stage / "cells" / f"{name}.spice").write_text("* half a build\n")
        raise KeyError("planted")

    monkeypatch.setattr(cli, "draw_views", crash)
    with pytest.raises(KeyError):
        cli.build_cell("ys_inv_1", {}, out, None, None, keep_schematic=True)
    assert not views_of("ys_inv_1") & set(snapshot(out))
    assert not (out / cli.STAGE).exists() or not any((out / cli.STAGE).iterdir())
