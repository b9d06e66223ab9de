import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from yardsizer import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "ys_th22_1"
PORTS = ["A", "B", "Z", "VDD", "VSS"]
DIFFERENTIAL = "ys_th22d_1"
DIFFERENTIAL_PORTS = ["A", "A_N", "B", "B_N", "Z", "Z_N", "VDD", "VSS"]
CONFIG = "signoff/yardsizer.toml"
DECK = CASES / "th22_transient.sp"
DIFFERENTIAL_DECK = CASES / "th22d_transient.sp"
SUPPLY = 1.2

ORDERS = ("ab", "ba")
STEMS = ("one_high", "both_high", "one_low", "both_low")
FIGURES = [
    f"{stem}_{order}"
    for order in ORDERS
    for stem in ("z_one_high", "z_both_high", "z_one_low", "z_both_low", "set_delay", "reset_delay")
]
DIFFERENTIAL_FIGURES = [
    f"{stem}_{order}"
    for order in ORDERS
    for stem in [f"{output}_{level}" for level in STEMS for output in ("z", "zn")]
    + ["set_delay", "set_delay_n", "reset_delay", "reset_delay_n"]
]

ENDS_LINE = re.compile(r"^\.ends\b", re.IGNORECASE)

INVERTER_BODY = """\
XN Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
"""


# SEQUENCE CHECK
def sequence_mismatches(figures, supply=SUPPLY, outputs=(("Z", "z"),), delays=("set_delay", "reset_delay")):
    """Each output against the hysteresis sequence; a complement output (Z_N) wants the other level."""
    low = 0.1 * supply
    high = 0.9 * supply
    mismatches = []
    for order in ORDERS:
        first, second = order[0].upper(), order[1].upper()
        levels = [
            ("one_high", "low", f"while only {first} is high"),
            ("both_high", "high", f"after {second} rises"),
            ("one_low", "high", f"while only {first} is low"),
            ("both_low", "low", f"after {second} falls"),
        ]
        for output, prefix in outputs:
            for stem, level, when in levels:
                if output.endswith("_N"):
                    level = "high" if level == "low" else "low"
                name = f"{prefix}_{stem}_{order}"
                value = figures[name]
                if (level == "low" and not value < low) or (level == "high" and not value > high):
                    mismatches.append(f"{output} not {level} {when}: {name} = {value:.4g} V")
        for stem in delays:
            name = f"{stem}_{order}"
            delay = figures[name]
            if not (math.isfinite(delay) and delay > 0):
                mismatches.append(f"{name} = {delay:.4g} s is not a positive finite delay")
    return mismatches


def differential_mismatches(figures, supply=SUPPLY):
    return sequence_mismatches(figures, supply, (("Z", "z"), ("Z_N", "zn")),
                               ("set_delay", "set_delay_n", "reset_delay", "reset_delay_n"))


# NGSPICE RUN
def read_figures(output, names):
    try:
        return ngspice.read_figures(output, names)
    except ngspice.FigureError as error:
        pytest.fail(f"ngspice figures: {error}")


def run_deck(netlist, folder, names=FIGURES, deck=DECK):
    try:
        output = ngspice.run(deck.read_text().replace("{netlist}", str(netlist)), folder, deck.name, hang=300)
    except ngspice.RunError as error:
        pytest.fail(str(error))
    return read_figures(output, names)


# NETLISTS
def subckt_line(cell):
    return re.compile(rf"^\.subckt\s+{cell}\s+(.*)$", re.IGNORECASE)


def subckt_span(lines, cell=CELL):
    start = next((i for i, line in enumerate(lines) if subckt_line(cell).match(line.strip())), None)
    if start is None:
        pytest.fail(f"no .subckt {cell} in the extracted netlist")
    end = next((i for i in range(start + 1, len(lines)) if ENDS_LINE.match(lines[i].strip())), None)
    if end is None:
        pytest.fail(f".subckt {cell} has no .ends")
    return start, end


def inverter_copy(netlist, path):
    lines = netlist.read_text().splitlines(keepends=True)
    start, end = subckt_span(lines)
    path.write_text("".join(lines[: start + 1]) + INVERTER_BODY + "".join(lines[end:]))
    return path


def extract(folder, cell=CELL, ports=PORTS):
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not layout.is_file():
        pytest.fail(f"{layout.relative_to(ROOT)} is missing: build the layout before this test, it is extracted here")
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")

    started = time.time()
    result = subprocess.run(
        [signoff, "extract", CONFIG, cell],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=900,
    )
    if result.returncode != 0:
        pytest.fail(f"signoff extract exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if not extracted.is_file() or extracted.stat().st_mtime < started - 1:
        pytest.fail(f"signoff extract did not write {extracted.relative_to(ROOT)}")

    # Copy at once: the build may rewrite the shared file while the decks run.
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / extracted.name
    shutil.copy(extracted, copy)

    lines = copy.read_text().splitlines()
    start, _ = subckt_span(lines, cell)
    found = subckt_line(cell).match(lines[start].strip()).group(1).split()
    if [port.upper() for port in found] != ports:
        pytest.fail(f"extracted port order {found}, expected {ports}")
    return copy


# Extract on first use inside a test, not in fixture setup, so that a missing layout reports as a failure.
@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    netlists = {}

    def netlist(cell=CELL, ports=PORTS):
        if cell not in netlists:
            netlists[cell] = extract(folder, cell, ports)
        return netlists[cell]

    return netlist


# TESTS
def test_extracted_th22_follows_the_sequence(extraction, tmp_path):
    figures = run_deck(extraction(), tmp_path / "run")
    assert sequence_mismatches(figures) == []


def test_sequence_check_fails_on_an_inverter(extraction, tmp_path):
    broken = inverter_copy(extraction(), tmp_path / f"{CELL}_inverter.spice")
    figures = run_deck(broken, tmp_path / "run")
    mismatches = sequence_mismatches(figures)
    assert any(mismatch.startswith("Z not high after B rises") for mismatch in mismatches), mismatches
    assert any(mismatch.startswith("Z not high while only B is low") for mismatch in mismatches), mismatches


def test_extracted_th22d_sets_holds_and_resets_on_both_outputs(extraction, tmp_path):
    netlist = extraction(DIFFERENTIAL, DIFFERENTIAL_PORTS)
    figures = run_deck(netlist, tmp_path / "run", DIFFERENTIAL_FIGURES, DIFFERENTIAL_DECK)
    assert differential_mismatches(figures) == []


def test_differential_check_wants_the_complement_on_z_n():
    levels = {"one_high": 0, "both_high": 1, "one_low": 1, "both_low": 0}
    figures = {name: 50e-12 for name in DIFFERENTIAL_FIGURES if "delay" in name}
    for order in ORDERS:
        for stem, level in levels.items():
            figures[f"z_{stem}_{order}"] = SUPPLY * level
            figures[f"zn_{stem}_{order}"] = SUPPLY * (1 - level)
    assert differential_mismatches(figures) == []

    # Z_N that follows Z, and a Z_N that never falls after the second input, are both caught
    following = {**figures, **{f"zn_{stem}_ab": SUPPLY * level for stem, level in levels.items()}}
    assert sum(mismatch.startswith("Z_N not") for mismatch in differential_mismatches(following)) == 4
    stuck = {**figures, "zn_both_high_ba": 0.1 * SUPPLY + 0.001}
    assert differential_mismatches(stuck) == [f"Z_N not low after A rises: zn_both_high_ba = {0.1 * SUPPLY + 0.001:.4g} V"]
    assert differential_mismatches({**figures, "zn_both_high_ba": 0.1 * SUPPLY - 0.001}) == []
    assert differential_mismatches({**figures, "reset_delay_n_ab": float("nan")}) != []
