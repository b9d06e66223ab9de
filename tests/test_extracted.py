import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from yardsizer import ngspice

ROOT = Path(__file__).resolve().parent.parent
CELL = "ys_th22_1"
PORTS = ["A", "B", "Z", "VDD", "VSS"]
CONFIG = "signoff/yardsizer.toml"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
DECK = Path(__file__).parent / "cases" / "th22_transient.sp"
SUPPLY = 1.2

ORDERS = ("ab", "ba")
FIGURES = [
    f"{stem}_{order}"
    for order in ORDERS
    for stem in ("z_one_high", "z_both_high", "z_one_low", "z_both_low", "set_delay", "reset_delay")
]

SUBCKT_LINE = re.compile(rf"^\.subckt\s+{CELL}\s+(.*)$", re.IGNORECASE)
ENDS_LINE = re.compile(r"^\.ends\b", re.IGNORECASE)

INVERTER_BODY = """\
XN Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
"""


# SEQUENCE CHECK
def sequence_mismatches(figures, supply=SUPPLY):
    low = 0.1 * supply
    high = 0.9 * supply
    mismatches = []
    for order in ORDERS:
        first, second = order[0].upper(), order[1].upper()
        levels = [
            (f"z_one_high_{order}", "low", f"while only {first} is high"),
            (f"z_both_high_{order}", "high", f"after {second} rises"),
            (f"z_one_low_{order}", "high", f"while only {first} is low"),
            (f"z_both_low_{order}", "low", f"after {second} falls"),
        ]
        for name, level, when in levels:
            value = figures[name]
            if (level == "low" and not value < low) or (level == "high" and not value > high):
                mismatches.append(f"Z not {level} {when}: {name} = {value:.4g} V")
        for name in (f"set_delay_{order}", f"reset_delay_{order}"):
            delay = figures[name]
            if not (math.isfinite(delay) and delay > 0):
                mismatches.append(f"{name} = {delay:.4g} s is not a positive finite delay")
    return mismatches


# NGSPICE RUN
def read_figures(output, names):
    try:
        return ngspice.read_figures(output, names)
    except ngspice.FigureError as error:
        pytest.fail(f"ngspice figures: {error}")


def run_deck(netlist, folder, names=FIGURES):
    try:
        output = ngspice.run(DECK.read_text().replace("{netlist}", str(netlist)), folder, DECK.name, hang=300)
    except ngspice.RunError as error:
        pytest.fail(str(error))
    return read_figures(output, names)


# NETLISTS
def subckt_span(lines):
    start = next((i for i, line in enumerate(lines) if SUBCKT_LINE.match(line.strip())), None)
    if start is None:
        pytest.fail(f"no .subckt {CELL} in the extracted netlist")
    end = next((i for i in range(start + 1, len(lines)) if ENDS_LINE.match(lines[i].strip())), None)
    if end is None:
        pytest.fail(f".subckt {CELL} has no .ends")
    return start, end


def inverter_copy(netlist, path):
    lines = netlist.read_text().splitlines(keepends=True)
    start, end = subckt_span(lines)
    path.write_text("".join(lines[: start + 1]) + INVERTER_BODY + "".join(lines[end:]))
    return path


def extract(folder):
    if not LAYOUT.is_file():
        pytest.fail(f"{LAYOUT.relative_to(ROOT)} is missing: build the layout before this test, it is extracted here")
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")

    started = time.time()
    result = subprocess.run(
        [signoff, "extract", CONFIG, CELL],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=900,
    )
    if result.returncode != 0:
        pytest.fail(f"signoff extract exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < started - 1:
        pytest.fail(f"signoff extract did not write {EXTRACTED.relative_to(ROOT)}")

    # Copy at once: the build may rewrite the shared file while the decks run.
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / EXTRACTED.name
    shutil.copy(EXTRACTED, copy)

    lines = copy.read_text().splitlines()
    start, _ = subckt_span(lines)
    ports = SUBCKT_LINE.match(lines[start].strip()).group(1).split()
    if [port.upper() for port in ports] != PORTS:
        pytest.fail(f"extracted port order {ports}, expected {PORTS}")
    return copy


# Extract on first use inside a test, not in fixture setup, so that a missing layout reports as a failure.
@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    netlists = []

    def netlist():
        if not netlists:
            netlists.append(extract(folder))
        return netlists[0]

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
