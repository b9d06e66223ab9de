"""The kit bench's cycle energies of ys_th22_1 against a hand-written deck that integrates each source's power in
.control.

This reads build/extracted/ys_th22_1.spice and the kit under PDK_ROOT; a missing one fails.
"""
import re

import pytest

from yardsizer import ngspice
from yardsizer.bench import kit
from test_kit_bench import CASES, OURS, VDD, cell_logic, kit_file, typical_setting
from opinion import disagreement

NAME = "ys_th22_1"
LOAD = 20.0
ORDER = "raise A B, lower A B"
DECK = CASES / "th22_kit_energy.sp"
DRIVE_LINE = re.compile(r"^vdrive_(\w+)_(\w+) \S+ 0 pwl\((.*)\)$", re.MULTILINE)
WINDOW_LINE = re.compile(r"^let (\w+) = time ge (\S+) and time l[te] (\S+)$", re.MULTILINE)
FIGURES = ["energy_ours", "energy_kit", "supply_ours", "supply_kit", "netted_ours", "netted_kit",
           "z_set_ours", "z_set_kit", "z_reset_ours", "z_reset_kit"]
SIDES = {"o": "ours", "k": "kit"}

# Twice or half any figure, or a bench that credits the falling inputs back, falls outside these
ENERGY_SHARE = 0.05
RATIO_SHARE = 0.03
SUPPLY_SHARE = 0.05
INPUT_SHARE = 0.05


def drive_edges(text):
    """(pin, level, start, ramp) of each edge of each side's input drives, times in ns rounded to 1 fs."""
    found = {}
    for pin, side, points in DRIVE_LINE.findall(text):
        words = points.replace("{vdd}", "1").split()
        pairs = [(float(words[index].removesuffix("n")), float(words[index + 1])) for index in range(0, len(words), 2)]
        edges = found.setdefault(side, [])
        for (start, before), (stop, after) in zip(pairs, pairs[1:]):
            if after != before:
                edges.append((pin.upper(), int(after), round(start, 6), round(stop - start, 6)))
    return {side: sorted(edges, key=lambda edge: edge[2]) for side, edges in found.items()}


def windows(text):
    """Start and stop (ns, rounded to 1 fs) of each time window in the deck's .control."""
    return {name: (round(float(low) * 1e9, 6), round(float(high) * 1e9, 6))
            for name, low, high in WINDOW_LINE.findall(text)}


def deck_values(netlist=OURS):
    assert netlist.is_file(), f"{netlist} is missing: build and extract the cells before this test"
    return {
        "models": kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib"),
        "kitnetlist": kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
        "netlist": netlist.resolve(),
        "vdd": f"{VDD:g}",
    }


# RUNS
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    setting = typical_setting(tmp_path_factory.mktemp("bench"))
    th22 = cell_logic(NAME)
    groups = [group for load, group in kit.runs(th22) if load == LOAD]
    assert len(groups) == 1, f"{NAME} has {len(groups)} runs at {LOAD:g} fF, not one"
    ports = kit.subcircuits(setting.netlist.read_text())
    plan = kit.plan(setting, NAME, th22, LOAD, groups[0], 1, ports)
    figures = kit.run(plan)
    kit.check(plan, figures)
    comparison = kit.compare([plan], [figures])[NAME]
    energies = {side: comparison.energies[side][LOAD, ORDER] for side in SIDES}
    supply = {side: comparison.supply[side][LOAD, ORDER] for side in SIDES}
    return plan, energies, supply


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    text = ngspice.fill(DECK.read_text(), deck_values())
    output = ngspice.run(text, tmp_path_factory.mktemp("second"), DECK.name)
    figures = ngspice.read_figures(output, FIGURES)
    for side in SIDES.values():
        assert kit.level_problem(figures[f"z_set_{side}"], 1, VDD) is None, f"{side}: Z does not set in the deck"
        assert kit.level_problem(figures[f"z_reset_{side}"], 0, VDD) is None, f"{side}: Z does not reset in the deck"
    return figures


def test_the_deck_drives_and_counts_the_bench_cycle(bench):
    plan, _, _ = bench
    text = DECK.read_text()
    edges = [edge for edge in plan.edges if edge.sequence == ORDER]
    expected = [(edge.pin, edge.level, round(edge.start, 6), round(kit.RAMP, 6)) for edge in edges]
    assert drive_edges(text) == {"o": expected, "k": expected}

    # The bench counts an input from the start of its rise to the start of its fall
    cycle = next(cycle for cycle in plan.cycles if cycle.label == ORDER)
    expected = {"cycle": (round(cycle.start, 6), round(cycle.stop, 6))}
    for pin in plan.cell_logic.inputs:
        rise, fall = (round(edge.start, 6) for edge in edges if edge.pin == pin)
        expected[f"high_{pin.lower()}"] = (rise, fall)
    assert windows(text) == expected


# AGREEMENT
def each_side_agrees(bench_figures, second, kind, share):
    for side, label in SIDES.items():
        problem = disagreement(bench_figures[side], second[f"{kind}_{label}"], share)
        assert problem is None, f"{label}: {problem}"


def test_each_cycle_energy_agrees_with_the_deck(bench, second):
    _, energies, _ = bench
    print(f"\n{NAME} at tt, {LOAD:g} fF, {ORDER}: bench {energies['o'] * 1e15:.2f} fJ ours, "
          f"{energies['k'] * 1e15:.2f} fJ kit; deck {second['energy_ours'] * 1e15:.2f} fJ ours, "
          f"{second['energy_kit'] * 1e15:.2f} fJ kit")
    each_side_agrees(energies, second, "energy", ENERGY_SHARE)


def test_the_energy_ratio_agrees_with_the_deck(bench, second):
    _, energies, _ = bench
    ratio = energies["o"] / energies["k"]
    deck_ratio = second["energy_ours"] / second["energy_kit"]
    print(f"\nenergy ratio, ours over the kit's: bench {ratio:.4f}, deck {deck_ratio:.4f}")
    problem = disagreement(ratio, deck_ratio, RATIO_SHARE)
    assert problem is None, problem


def test_the_supply_energy_agrees_with_the_deck(bench, second):
    _, _, supply = bench
    print(f"\nVDD alone: bench {supply['o'] * 1e15:.2f} fJ ours, {supply['k'] * 1e15:.2f} fJ kit; "
          f"deck {second['supply_ours'] * 1e15:.2f} fJ ours, {second['supply_kit'] * 1e15:.2f} fJ kit")
    each_side_agrees(supply, second, "supply", SUPPLY_SHARE)


def test_the_inputs_part_agrees_with_the_deck(bench, second):
    _, energies, supply = bench
    for side, label in SIDES.items():
        inputs = energies[side] - supply[side]
        deck_inputs = second[f"energy_{label}"] - second[f"supply_{label}"]
        print(f"\n{label}: inputs at VDD, bench {inputs * 1e15:.2f} fJ, deck {deck_inputs * 1e15:.2f} fJ")
        problem = disagreement(inputs, deck_inputs, INPUT_SHARE)
        assert problem is None, f"{label}: {problem}"


# WHAT THE CHECK REFUSES
def test_a_doubled_or_halved_bench_figure_is_refused(bench, second):
    _, energies, supply = bench
    deck_ratio = second["energy_ours"] / second["energy_kit"]
    for factor in (2.0, 0.5):
        for side, label in SIDES.items():
            assert disagreement(factor * energies[side], second[f"energy_{label}"], ENERGY_SHARE) is not None
            assert disagreement(factor * supply[side], second[f"supply_{label}"], SUPPLY_SHARE) is not None
            inputs = energies[side] - supply[side]
            deck_inputs = second[f"energy_{label}"] - second[f"supply_{label}"]
            assert disagreement(factor * inputs, deck_inputs, INPUT_SHARE) is not None
        assert disagreement(factor * energies["o"] / energies["k"], deck_ratio, RATIO_SHARE) is not None


def test_crediting_the_falling_inputs_back_is_refused(bench, second):
    _, energies, _ = bench
    for side, label in SIDES.items():
        netted = second[f"netted_{label}"]
        print(f"\n{label}: v*i of every source over the whole cycle gives {netted * 1e15:.2f} fJ, "
              f"{netted / energies[side] - 1:+.1%} from the bench's {energies[side] * 1e15:.2f} fJ")
        assert disagreement(netted, second[f"energy_{label}"], ENERGY_SHARE) is not None
    netted_ratio = second["netted_ours"] / second["netted_kit"]
    print(f"netted ratio {netted_ratio:.4f}, {netted_ratio / (energies['o'] / energies['k']) - 1:+.1%} "
          "from the bench's")
    assert disagreement(netted_ratio, second["energy_ours"] / second["energy_kit"], RATIO_SHARE) is not None


@pytest.mark.parametrize("bench_figure, deck_figure", [(0.0, 1e-14), (1e-14, -1e-14), (float("nan"), 1e-14)])
def test_a_figure_that_is_not_positive_is_refused(bench_figure, deck_figure):
    assert disagreement(bench_figure, deck_figure, ENERGY_SHARE) is not None


# MISSING INPUTS
def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        deck_values(tmp_path / f"{NAME}.spice")


def test_a_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AssertionError, match="PDK_ROOT"):
        deck_values()
