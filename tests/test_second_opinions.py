"""Each kind of figure in the Liberty that is not a delay or slew, against a hand calculation or a run of its own.

These read the Liberty of the typical corner that `yardsizer characterise` wrote under build/lib, and the
netlists of `signoff extract` under build/extracted; a missing one fails.
"""
import re
from pathlib import Path

import pytest

from yardsizer import cells, ngspice
from yardsizer.characterise import deck, kit, liberty, logic, measure, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "build" / "lib" / "ys_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = deck.Corner("typ_1p20V_25C", "tt", 1.2, 25)
MIDDLE = 2   # the tables' middle row and column


@pytest.fixture(scope="module")
def typical():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing: run 'yardsizer characterise'"
    return liberty.parse(LIBERTY.read_text())


def cell(top, name):
    return top.one("cell", name)


def table_entry(group, row=MIDDLE, column=MIDDLE):
    _, _, rows = liberty.table_values(group)
    return rows[row][column]


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run 'signoff extract signoff/yardsizer.toml {name}'"
    return path


def deck_values(name):
    return {"models": deck.models(TYPICAL), "temp": TYPICAL.temp, "vdd": TYPICAL.vdd, "netlist": netlist(name)}


# PIN CAPACITANCE: GATE AREA AND OVERLAP
# From the kit's model card at tt (sg13g2_moslv_parm.lib): oxide 2.2404 nm (NMOS) and 1.9704 nm (PMOS), relative
# permittivity 3.9, overlap length lov of 29.423 nm less 9 nm (NMOS) and 25.254 nm less 8.85 nm (PMOS) in an
# extracted netlist (pre_layout = 0). The threshold is taken as a third of the supply, the usual figure for 1.2 V.
EPSILON_OX = 3.9 * 8.854e-12        # F/m
OXIDE = {"n": 2.2404e-9, "p": 1.9704e-9}
OVERLAP = {"n": 29.423e-9 - 9e-9, "p": 25.254e-9 - 8.85e-9}
INVERTER = {"n": (0.74e-6, 0.13e-6), "p": (1.12e-6, 0.13e-6)}
THRESHOLD_SHARE = 1 / 3


def wiring(path, pin):
    """Extracted capacitance from pin to each other net, in F."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw") and pin in words[1:3]:
            other = words[2] if words[1] == pin else words[1]
            found[other] = found.get(other, 0.0) + float(words[3])
    return found


def inverter_input_capacitance(path):
    """Charge over swing at A as the output swings the other way, in F.

    Each device's channel (its length less both overlaps) holds Cox W L (V - Vt) at the end of the swing; each
    overlap sees the full swing at the source and twice it at the drain, which swings the other way; the
    extracted wires to the rails see the swing, the one to Y twice. The overlaps are taken at the full oxide
    capacitance, though the model depletes them, so this lies above the simulated figure.
    """
    total = 0.0
    for kind, (width, length) in INVERTER.items():
        area_capacitance = EPSILON_OX / OXIDE[kind]
        channel = area_capacitance * width * (length - 2 * OVERLAP[kind]) * (1 - THRESHOLD_SHARE)
        overlap = area_capacitance * width * OVERLAP[kind]
        total += channel + 3 * overlap
    wires = wiring(path, "A")
    assert set(wires) == {"VDD", "VSS", "Y"}, wires
    return total + wires["VDD"] + wires["VSS"] + 2 * wires["Y"]


def test_inverter_pin_capacitance_against_gate_area_and_overlap(typical):
    hand = inverter_input_capacitance(netlist("ys_inv_1")) * 1e12          # pF
    written = float(cell(typical, "ys_inv_1").one("pin", "A").value("capacitance")[0])
    print(f"ys_inv_1 A: Liberty {written * 1e3:.3f} fF, hand {hand * 1e3:.3f} fF, ratio {written / hand:.3f}")
    # Within a factor of 1.41 either way, so that a Liberty twice or half the true figure fails
    assert 1 / 1.41 < written / hand < 1.41


def test_hand_capacitance_catches_a_factor_of_two(typical):
    hand = inverter_input_capacitance(netlist("ys_inv_1")) * 1e12
    written = float(cell(typical, "ys_inv_1").one("pin", "A").value("capacitance")[0])
    for wrong in (2 * written, written / 2):
        assert not 1 / 1.41 < wrong / hand < 1.41


# SWITCHING ENERGY: C V^2 OF THE LOAD
def inverter_edges(load):
    table = cells.load()
    grid = kit.grid(TYPICAL.name)
    cell_logic = logic.of_cell("ys_inv_1", table["ys_inv_1"])
    result = run.Result("ys_inv_1", cell_logic, TYPICAL, grid, netlist("ys_inv_1"))
    steps = cell_logic.sequence({(arc.pin, arc.edge): [0] for arc in cell_logic.arcs})
    return run.transient_edges(result, grid.slews[MIDDLE], load, steps, ROOT / "build" / "second_opinions" / "energy")


def test_inverter_switching_energy_against_cv2_of_the_load(typical):
    load = 0.3   # pF, the tables' largest
    cv2 = load * TYPICAL.vdd ** 2                                           # pJ
    edges = {edge.edge: edge for edge in inverter_edges(load)}
    rising, falling = edges["fall"], edges["rise"]                          # Y rises when A falls
    print(f"ys_inv_1 at 0.3 pF: supply gives {rising.supply_energy * 1e3:.1f} fJ as Y rises and "
          f"{falling.supply_energy * 1e3:.2f} fJ as it falls; C V2 is {cv2 * 1e3:.1f} fJ")
    # The supply charges the load as Y rises, with a few per cent more for the cell's own nodes, and gives
    # next to nothing as it falls.
    assert 1.0 < rising.supply_energy / cv2 < 1.1
    assert abs(falling.supply_energy) < 0.05 * cv2
    # The Liberty's rise_power at that point is what is left once the load's charge is taken off
    power = cell(typical, "ys_inv_1").one("pin", "Y").one("internal_power")
    written = table_entry(power.one("rise_power"), MIDDLE, 4)
    assert written == pytest.approx(rising.supply_energy - cv2, abs=0.002 * cv2)


# INTERNAL POWER: A SEPARATE RUN
def test_th22_internal_power_against_a_run_of_its_own(typical):
    text = ngspice.fill((CASES / "th22_internal_power.sp").read_text(), deck_values("ys_th22_1"))
    output = ngspice.run(text, ROOT / "build" / "second_opinions" / "th22_internal_power")
    figures = ngspice.read_figures(output, ["q_set", "q_reset", "z_before_set", "z_set", "z_reset"])
    vdd, load = TYPICAL.vdd, 0.0648e-12
    assert figures["z_before_set"] < 0.01 and figures["z_set"] > 0.99 * vdd and figures["z_reset"] < 0.01
    leakage = {group.value("when")[0]: float(group.value("value")[0]) for group in cell(typical, "ys_th22_1").find("leakage_power")}
    window = 40e-9
    # Energy from VDD over each 40 ns window, less the charge it put on the load and the leakage of the state after
    set_energy = -vdd * figures["q_set"] - load * vdd * (figures["z_set"] - figures["z_before_set"]) \
        - leakage["A&B&Z"] * 1e-12 * window
    reset_energy = -vdd * figures["q_reset"] - leakage["!A&!B&!Z"] * 1e-12 * window
    power = next(group for group in cell(typical, "ys_th22_1").one("pin", "Z").find("internal_power")
                 if group.value("related_pin") == ["A"])
    rise, fall = table_entry(power.one("rise_power")) * 1e-12, table_entry(power.one("fall_power")) * 1e-12
    print(f"ys_th22_1 A to Z at the middle point: rise_power {rise * 1e15:.2f} fJ against {set_energy * 1e15:.2f} fJ, "
          f"fall_power {fall * 1e15:.2f} fJ against {reset_energy * 1e15:.2f} fJ")
    assert rise == pytest.approx(set_energy, rel=0.1)
    assert fall == pytest.approx(reset_energy, rel=0.1)
    # The two edges differ by more than twice the tolerance, so a swapped pair fails
    assert abs(rise - fall) > 0.2 * max(abs(rise), abs(fall))


# LEAKAGE: A DC OPERATING POINT
def test_th22_leakage_against_a_dc_operating_point(typical):
    text = ngspice.fill((CASES / "th22_leakage_op.sp").read_text(), deck_values("ys_th22_1"))
    output = ngspice.run(text, ROOT / "build" / "second_opinions" / "th22_leakage_op")
    figures = ngspice.read_figures(output, ["i_vdd", "i_a", "z"])
    assert figures["z"] > 0.99 * TYPICAL.vdd
    operating_point = -TYPICAL.vdd * (figures["i_vdd"] + figures["i_a"]) * 1e12        # pW
    leakage = {group.value("when")[0]: float(group.value("value")[0]) for group in cell(typical, "ys_th22_1").find("leakage_power")}
    print(f"ys_th22_1 A&!B&Z: Liberty {leakage['A&!B&Z']:.1f} pW, DC operating point {operating_point:.1f} pW")
    assert leakage["A&!B&Z"] == pytest.approx(operating_point, rel=0.1)
