"""Tables without a `when` against the slowest side state at their own grid points.

ys_th23_1's B rises into two side states that set Z: A high with C low, and A low with C high. Each case runs
both states on the extracted netlist at one grid point and holds the committed Liberty's entry to the slower
state's edge within 5 % or 2 ps. This reads lib/ and build/extracted/ys_th23_1.spice; a missing one fails.
"""
from pathlib import Path

import pytest

from yardsizer import cells
from yardsizer.characterise import deck, kit, liberty, logic, run

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
NAME = "ys_th23_1"
SHARE = 0.05
PICO = 0.002        # ns

CORNERS = {
    "typ_1p20V_25C": deck.Corner("typ_1p20V_25C", "tt", 1.2, 25.0),
    "slow_1p08V_125C": deck.Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
}


def within(table, measured):
    return abs(table - measured) <= max(SHARE * measured, PICO)


def table_entry(corner, kind, slew, load):
    path = ROOT / "lib" / f"ys_{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    top = liberty.parse(path.read_text())
    timing = [group for group in top.one("cell", NAME).one("pin", "Z").find("timing")
              if group.value("related_pin")[0] == "B"]
    assert len(timing) == 1
    slews, loads, rows = liberty.table_values(timing[0].one(kind))
    return rows[slews.index(slew)][loads.index(load)]


def both_states(corner, slew, load, folder):
    """(delay, slew) in ns of Z rising from B in each side state that the reference lists."""
    netlist = EXTRACTED / f"{NAME}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run 'signoff extract signoff/yardsizer.toml {NAME}'"
    cell_logic = logic.of_cell(NAME, cells.load()[NAME])
    arc = next(arc for arc in cell_logic.arcs if (arc.pin, arc.edge) == ("B", "rise"))
    assert len(arc.sides) == 2
    chosen = {(other.pin, other.edge): [] for other in cell_logic.arcs}
    chosen["B", "rise"] = range(len(arc.sides))
    steps = cell_logic.sequence(chosen)
    result = run.Result(NAME, cell_logic, CORNERS[corner], kit.grid(corner), netlist)
    edges = run.transient_edges(result, slew, load, steps, folder)
    assert [edge.side for edge in edges] == [0, 1]
    return [edge.timing["Z"] for edge in edges]


@pytest.mark.parametrize("corner, slew, load, kind", [
    ("slow_1p08V_125C", 2.5074, 0.001, "cell_rise"),
    ("typ_1p20V_25C", 0.0186, 0.001, "rise_transition"),
])
def test_the_table_holds_the_slower_side_state(corner, slew, load, kind, tmp_path):
    states = both_states(corner, slew, load, tmp_path)
    slower = max(states, key=lambda timing: timing[0])
    measured = slower[0] if kind == "cell_rise" else slower[1]
    written = table_entry(corner, kind, slew, load)
    print(f"{NAME} B to Z {kind} at {corner}, {slew} ns, {load} pF: table {written * 1e3:.1f} ps, "
          f"states {[(round(delay * 1e3, 1), round(edge * 1e3, 1)) for delay, edge in states]} ps")
    assert within(written, measured)


@pytest.mark.parametrize("table, measured, good", [
    (1.0, 1.049, True), (1.0, 1.0527, False), (1.0527, 1.0, False), (1.049, 1.0, True),
    (0.0300, 0.0319, True), (0.0300, 0.0321, False), (0.0321, 0.0300, False),
])
def test_five_per_cent_or_two_ps(table, measured, good):
    assert within(table, measured) == good
