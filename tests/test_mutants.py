import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import make_mutants

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = sorted((ROOT / "tests" / "mutants").glob("*.patch"))
PENDING = ROOT / "signoff" / "pending"
UNIT_TESTS = ["tests/test_template.py", "tests/test_gates.py", "tests/test_cells.py", "tests/test_styles.py",
              "tests/test_draw.py", "tests/test_layout.py", "tests/test_pins.py", "tests/test_verilog.py",
              "tests/test_coverage.py", "tests/test_block.py", "tests/test_characterise.py"]
# the build's own error path is tested through the command, and each bench by its own tests
COMMAND_TESTS = {
    "yardsizer/cli.py": ["tests/test_bad_inputs.py"],
    "yardsizer/bench/stimulus.py": ["tests/test_benches.py"],
    "yardsizer/bench/sharing.py": ["tests/test_benches.py"],
    "yardsizer/bench/kit.py": ["tests/test_kit_bench.py"],
    "yardsizer/bench/upset.py": ["tests/test_upset.py"],
    "yardsizer/layout/spacing.py": ["tests/test_spacing.py"],
    "yardsizer/upset.py": ["tests/test_upset_study.py"],
}
# files whose tests read the build: the extracted netlists, or the GDS
BUILT = ("yardsizer/bench/", "yardsizer/layout/spacing.py")
WORKERS = min(4, os.cpu_count() or 1)


def listed_survivors():
    rows = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {row.removeprefix("mutant:") for row in rows if row.startswith("mutant:")}


def first_line(path):
    return path.read_text().splitlines()[0]


def patched_file(path):
    files = [line.split()[1].removeprefix("b/") for line in path.read_text().splitlines() if line.startswith("+++ ")]
    assert len(files) == 1, f"{path.name} must change one file"
    return files[0]


def outcome(patch, root):
    """'caught' when a unit test fails on the patched copy, 'survived' when all pass; anything else is a fault of the run."""
    # the command tests copy the tree as git lists it
    for command in (["git", "init", "-q"], ["git", "add", "-A"]):
        subprocess.run(command, cwd=root, capture_output=True, check=True)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=root, capture_output=True, text=True)
    if applied.returncode != 0:
        return f"does not apply: {applied.stdout.strip()} {applied.stderr.strip()}"
    tests = COMMAND_TESTS.get(patched_file(patch), UNIT_TESTS)
    if patched_file(patch).startswith(BUILT) and not (root / "build").exists():
        # These tests read the build and fail where it is missing, which would pass for a catch.
        (root / "build").symlink_to(ROOT / "build", target_is_directory=True)
    result = subprocess.run([sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *tests],
                            cwd=root, env={**os.environ, "PYTHONPATH": str(root)}, capture_output=True, text=True, timeout=900)
    summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ""
    if result.returncode == 1 and re.search(r"\d+ failed", summary) and not re.search(r"\d+ errors?\b", summary):
        return "caught"
    if result.returncode == 0 and re.search(r"\d+ passed", summary):
        return "survived"
    return f"pytest ended with {result.returncode}: {result.stdout[-400:]}"


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory, copy_tree):
    folder = tmp_path_factory.mktemp("mutants")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(MUTANTS, pool.map(lambda patch: outcome(patch, copy_tree(folder / patch.stem)), MUTANTS)))
    for patch, result in found.items():
        print(f"{patch.stem}: {result}")
    return found


def test_there_are_mutants():
    assert len(MUTANTS) >= 16


@pytest.mark.parametrize("patch", MUTANTS, ids=lambda path: path.stem)
def test_mutant_says_it_is_a_test_bug(patch):
    assert first_line(patch).startswith("Deliberate test bug:")
    assert (ROOT / patched_file(patch)).is_file()


@pytest.mark.parametrize("patch", MUTANTS, ids=lambda path: path.stem)
def test_unit_tests_catch_the_mutant(patch, outcomes):
    # A survivor listed in signoff/pending is a known miss; a listed one that is caught must leave the list.
    listed = patch.stem in listed_survivors()
    assert outcomes[patch] in ("caught", "survived"), outcomes[patch]
    assert outcomes[patch] == ("survived" if listed else "caught")


def test_listed_survivors_are_mutants():
    assert listed_survivors() <= {patch.stem for patch in MUTANTS}


# THE HARNESS ITSELF
def planted(tmp_path, change):
    """A patch of yardsizer/template.py made by change(text)."""
    name = "yardsizer/template.py"
    text = (ROOT / name).read_text()
    patch = tmp_path / "planted.patch"
    patch.write_text("Deliberate test bug: see the test that writes it.\n\n" + make_mutants.diff_of(name, text, change(text)))
    return patch


def test_patches_are_the_generators():
    assert {patch.stem for patch in MUTANTS} == {mutant for mutant, *_ in make_mutants.MUTANTS}
    for mutant, name, old, new, what in make_mutants.MUTANTS:
        text = (ROOT / name).read_text()
        written = make_mutants.patch_text(what, name, text, text.replace(old, new))
        assert (ROOT / "tests" / "mutants" / f"{mutant}.patch").read_text() == written, f"run tests/make_mutants.py for {mutant}"


def test_a_change_that_breaks_nothing_survives(tmp_path, copy_tree):
    patch = planted(tmp_path, lambda text: text + "\n# SPARE\n")
    assert outcome(patch, copy_tree(tmp_path / "tree")) == "survived"


def test_a_change_that_stops_the_import_is_no_catch(tmp_path, copy_tree):
    patch = planted(tmp_path, lambda text: text + "\nraise ImportError('planted')\n")
    assert outcome(patch, copy_tree(tmp_path / "tree")).startswith("pytest ended")


def test_a_patch_that_does_not_apply_is_no_catch(tmp_path, copy_tree):
    patch = planted(tmp_path, lambda text: text.replace("GRID = 0.005", "GRID = 0.001"))
    patch.write_text(patch.read_text().replace("-GRID = 0.005", "-GRID = 0.0125"))
    assert outcome(patch, copy_tree(tmp_path / "tree")).startswith("does not apply")
