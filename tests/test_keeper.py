import hashlib
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from yardsizer import keeper
from yardsizer.characterise import run
from yardsizer.characterise.deck import Corner

CASES = Path(__file__).parent / "cases" / "keeper"
NETLIST = CASES / "th22_small.spice"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
CORNERS = [TYPICAL, SLOW]
DELAY = keeper.Requirement("kit_delay_th22_1", "kit.delay_ratio", "max", 1.0, (TYPICAL.name, SLOW.name))
QCRIT = keeper.Requirement("qcrit_th22_1", "upset.qcrit_fc", "min", 8.8, (TYPICAL.name,))
AGREE = keeper.Requirement("upset_agree_th22_1", "upset.agree_pct", "max", 5.0, (TYPICAL.name,))
ENTRY = {"set_nmos": {"w": 0.74, "l": 0.13}, "reset_pmos": {"w": 1.12, "l": 0.13},
         "output_nmos": {"w": 0.74, "l": 0.13}, "output_pmos": {"w": 1.12, "l": 0.13},
         "keeper_nmos": {"w": 0.15, "l": 0.43}, "keeper_pmos": {"w": 0.15, "l": 0.13}}


def objectives(delay=0.8, energy=0.8, area=20.0, qcrit=10.0):
    return {"kit.delay_ratio@typ_1p20V_25C": delay, "kit.energy_ratio@typ_1p20V_25C": energy,
            "area_um2": area, "upset.qcrit_fc@typ_1p20V_25C": qcrit}


def row(name, delay=(0.8, 0.8), energy=(0.8, 0.8), area=20.0, qcrit=10.0, failures=(), error=""):
    figures = {"area_um2": area, f"upset.qcrit_fc@{TYPICAL.name}": qcrit}
    for corner, value in zip(CORNERS, delay):
        figures[f"kit.delay_ratio@{corner.name}"] = value
    for corner, value in zip(CORNERS, energy):
        figures[f"kit.energy_ratio@{corner.name}"] = value
    point = keeper.Point("ys_th22_1", name, "keeper", dict(ENTRY))
    return keeper.Row(point, figures, failures=list(failures), error=error)


# STEPS
def test_keeper_steps():
    steps = keeper.keeper_steps(0.74)
    assert len(steps) == 22
    assert steps[0] == (0.74, 0.13)
    narrowing = [w for w, l in steps if l == 0.13]
    assert narrowing[-1] == 0.15
    for wider, narrower in zip(narrowing, narrowing[1:-1]):
        assert wider - narrower == pytest.approx(0.05)
    assert 0 < narrowing[-2] - narrowing[-1] <= 0.05 + 1e-9
    longer = steps[len(narrowing) - 1:]
    assert all(w == 0.15 for w, _ in longer)
    assert all(b > a for (_, a), (_, b) in zip(longer, longer[1:]))
    assert longer[-1] == (0.15, 1.0)


@pytest.mark.parametrize("w, l", [(0.145, 0.13), (0.15, 1.005), (0.745, 0.13), (0.15, 0.125)])
def test_check_keeper_refuses(w, l):
    with pytest.raises(keeper.KeeperError):
        keeper.check_keeper(w, l, 0.74)


@pytest.mark.parametrize("w, l", [(0.15, 0.13), (0.15, 1.0), (0.74, 0.13)])
def test_check_keeper_limits(w, l):
    keeper.check_keeper(w, l, 0.74)


def test_keeper_steps_narrow_output():
    with pytest.raises(keeper.KeeperError):
        keeper.keeper_steps(0.145)
    assert keeper.keeper_steps(0.15)[0] == (0.15, 0.13)


def test_stack_entries():
    entry = {**ENTRY, "reset_pmos": {"w": 1.50, "l": 0.13}}
    stacks = keeper.stack_entries(entry, 1.9)
    assert [stack["reset_pmos"] for stack in stacks] == [{"w": 1.7, "l": 0.13}, {"w": 1.9, "l": 0.13}]
    assert all(stack["keeper_nmos"] == ENTRY["keeper_nmos"] for stack in stacks)
    assert len(keeper.stack_entries(ENTRY, 1.9)) == 4


@pytest.mark.parametrize("widest", [1.5, 1.89])
def test_stack_entries_past_widest(widest):
    with pytest.raises(keeper.KeeperError):
        keeper.stack_entries(ENTRY, widest)


# PARETO
def test_dominates():
    better, worse = objectives(0.8, 0.8, 20.0, 12.0), objectives(0.9, 0.9, 21.0, 10.0)
    assert keeper.dominates(better, worse)
    assert not keeper.dominates(worse, better)
    assert not keeper.dominates(better, dict(better))


def test_dominates_higher_charge():
    more, less = objectives(qcrit=12.0), objectives(qcrit=11.0)
    assert keeper.dominates(more, less)
    assert not keeper.dominates(less, more)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_mark_dominated(order):
    points = {"a": (False, objectives(0.8, 0.8, 20.0, 12.0)), "b": (False, objectives(0.9, 0.9, 21.0, 10.0))}
    marks = keeper.mark({name: points[name] for name in order})
    assert marks == {"a": "non-dominated", "b": "dominated"}


def test_mark_trade_off():
    marks = keeper.mark({"a": (False, objectives(delay=0.7, area=22.0)), "b": (False, objectives(delay=0.9))})
    assert marks == {"a": "non-dominated", "b": "non-dominated"}


def test_mark_tie():
    marks = keeper.mark({"a": (False, objectives()), "b": (False, objectives())})
    assert marks == {"a": "non-dominated", "b": "non-dominated"}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_mark_failed_never_dominates(order):
    points = {"a": (True, objectives(0.5, 0.5, 10.0, 30.0)), "b": (False, objectives(0.9, 0.9, 21.0, 10.0))}
    marks = keeper.mark({name: points[name] for name in order})
    assert marks == {"a": "failed", "b": "non-dominated"}


def test_mark_missing_figure():
    figures = objectives()
    del figures["area_um2"]
    marks = keeper.mark({"a": (False, figures), "b": (False, objectives(0.9, 0.9, 21.0, 10.0))})
    assert marks == {"a": "failed: no area_um2", "b": "non-dominated"}


# LOCKED ROWS
def test_requirements():
    found = {requirement.name: requirement for requirement in keeper.requirements("ys_th22_1", run.corners())}
    typical, slow = "typ_1p20V_25C", "slow_1p08V_125C"
    assert found["hysteresis_th22_1"].runs == (f"{typical}@-40C", f"{typical}@125C", f"{slow}@-40C", f"{slow}@125C")
    assert found["contention_th22_1"].runs == (keeper.COLD,)
    assert found["contention_delay_th22_1"].runs == (keeper.COLD,)
    for name in ("kit_area_th22_1", "kit_delay_th22_1", "kit_energy_th22_1"):
        assert found[name].runs == (typical, slow)
        assert found[name].bound == "max" and found[name].limit == 1.0
    assert found["qcrit_th22_1"].runs == (typical,)
    assert found["qcrit_th22_1"].bound == "min" and found["qcrit_th22_1"].limit == 8.8
    assert not [name for name in found if name.endswith("_goal")]


@pytest.mark.parametrize("name", ["limits_garbled.toml", "limits_other_gate.toml", "limits_unknown_bench.toml",
                                  "missing.toml"])
def test_requirements_refused(name):
    with pytest.raises(keeper.KeeperError):
        keeper.requirements("ys_th22_1", CORNERS, CASES / name)


# MISSES
@pytest.mark.parametrize("figures, missed", [
    ({"delay": 1.001, "qcrit": 8.8}, "kit_delay_th22_1"),
    ({"delay": 1.0, "qcrit": 8.79}, "qcrit_th22_1"),
    ({"delay": 1.0, "qcrit": 8.8}, None),
])
def test_misses_at_limits(figures, missed):
    found = keeper.misses(row("a", delay=(0.9, figures["delay"]), qcrit=figures["qcrit"]), [DELAY, QCRIT, AGREE])
    assert [miss[0].name for miss in found] == ([missed] if missed else [])
    if missed == "kit_delay_th22_1":
        assert found[0][1:] == (SLOW.name, 1.001, pytest.approx(0.001))
    if missed == "qcrit_th22_1":
        assert found[0][3] == pytest.approx(8.8 / 8.79 - 1)


def test_missing_figure_misses():
    missing = row("a")
    del missing.figures[f"kit.delay_ratio@{TYPICAL.name}"]
    assert keeper.misses(missing, [DELAY]) == [(DELAY, TYPICAL.name, None, math.inf)]


# CHOICE
@pytest.mark.parametrize("reverse", [False, True])
def test_choose_least_delay(reverse):
    rows = [row("k01", delay=(0.8, 0.9)), row("k02", delay=(0.85, 0.88)), row("k03", delay=(0.5, 0.5), qcrit=8.0)]
    chosen, missed = keeper.choose(rows[::-1] if reverse else rows, [DELAY, QCRIT], CORNERS)
    assert chosen.point.name == "k02" and missed == []


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_closest(reverse):
    rows = [row("k01", delay=(0.5, 0.5), qcrit=8.0), row("k02", delay=(0.9, 1.05))]
    chosen, missed = keeper.choose(rows[::-1] if reverse else rows, [DELAY, QCRIT], CORNERS)
    assert chosen.point.name == "k02"
    assert [(miss[0].name, miss[1]) for miss in missed] == [("kit_delay_th22_1", SLOW.name)]


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_skips_failed(reverse):
    rows = [row("k01", delay=(0.5, 0.5), failures=["fs_sf_1p08V_m40C: Z never falls"]),
            row("k02", delay=(0.6, 0.6), error="provenance: wrong netlist"), row("k03", delay=(0.9, 1.2))]
    chosen, missed = keeper.choose(rows[::-1] if reverse else rows, [DELAY, QCRIT], CORNERS)
    assert chosen.point.name == "k03" and len(missed) == 1


def test_choose_all_failed():
    rows = [row("k01", failures=["layout: no room"]), row("k02", error="provenance: wrong netlist")]
    assert keeper.choose(rows, [DELAY, QCRIT], CORNERS) == (None, [])


# NETLISTS
@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3p", 3e-12), ("1meg", 1e6),
                                         ("1m", 1e-3), ("4.7", 4.7)])
def test_spice_value(text, value):
    assert keeper.spice_value(text) == pytest.approx(value)


def test_spice_value_garbled():
    with pytest.raises(keeper.KeeperError):
        keeper.spice_value("abc")


def test_wiring():
    assert keeper.wiring_ff(NETLIST.read_text(), "ys_th22_1") == pytest.approx(0.15 + 0.25 + 0.02)
    assert keeper.wiring_ff(NETLIST.read_text(), "ys_th22_wrong") == pytest.approx(1.0)


def test_wiring_refused():
    text = NETLIST.read_text()
    with pytest.raises(keeper.KeeperError, match="no value"):
        keeper.wiring_ff(text.replace("Cw1 Z y 0.25f", "Cw1 Z y"), "ys_th22_1")
    with pytest.raises(keeper.KeeperError, match="no .subckt"):
        keeper.wiring_ff(text, "ys_th23_1")


# PROVENANCE
def deck(folder, *included):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* deck as run", *(f".include {path}" for path in included), ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))


@pytest.fixture
def extracted(tmp_path):
    path = tmp_path / "extracted" / "ys_th22_1.spice"
    path.parent.mkdir()
    shutil.copy(NETLIST, path)
    return path


def test_provenance(tmp_path, extracted):
    models = tmp_path / "models.lib"
    models.write_text("* models\n")
    deck(tmp_path / "runs" / "upset" / "step_00", models, extracted)
    deck(tmp_path / "runs" / "kit_typ", extracted)
    found, count = keeper.provenance(tmp_path / "runs", "ys_th22_1", extracted)
    assert count == 2
    assert found.digest == hashlib.sha256(extracted.read_bytes()).hexdigest()
    assert found.wiring_ff == pytest.approx(0.42)
    assert keeper.included(tmp_path / "runs" / "kit_typ" / "deck.sp", "ys_th22_1") == found


def test_provenance_pre_layout(tmp_path, extracted):
    schematic = tmp_path / "cells" / "ys_th22_1.spice"
    schematic.parent.mkdir()
    schematic.write_text(extracted.read_text().replace("Cw1 Z y 0.25f", "Cw1 Z y 0.3f"))
    deck(tmp_path / "runs" / "kit_typ", extracted)
    deck(tmp_path / "runs" / "kit_slow", schematic)
    with pytest.raises(keeper.KeeperError, match="differs"):
        keeper.provenance(tmp_path / "runs", "ys_th22_1", extracted)


def test_provenance_no_deck(tmp_path, extracted):
    (tmp_path / "runs").mkdir()
    with pytest.raises(keeper.KeeperError, match="no deck"):
        keeper.provenance(tmp_path / "runs", "ys_th22_1", extracted)


def test_provenance_two_definitions(tmp_path, extracted):
    copy = tmp_path / "copy.spice"
    shutil.copy(extracted, copy)
    deck(tmp_path / "runs" / "kit_typ", extracted, copy)
    with pytest.raises(keeper.KeeperError, match="2 files"):
        keeper.provenance(tmp_path / "runs", "ys_th22_1", extracted)


def test_provenance_missing_include(tmp_path, extracted):
    deck(tmp_path / "runs" / "kit_typ", extracted, tmp_path / "gone.lib")
    with pytest.raises(keeper.KeeperError, match="missing"):
        keeper.provenance(tmp_path / "runs", "ys_th22_1", extracted)


def test_provenance_missing_extracted(tmp_path, extracted):
    deck(tmp_path / "runs" / "kit_typ", extracted)
    with pytest.raises(keeper.KeeperError, match="missing"):
        keeper.provenance(tmp_path / "runs", "ys_th22_1", tmp_path / "extracted" / "ys_th22_k01.spice")


# THE CELL TABLE
def chosen_row():
    entry = {**ENTRY, "reset_pmos": {"w": 1.3, "l": 0.13}, "keeper_nmos": {"w": 0.15, "l": 0.43}}
    return keeper.Row(keeper.Point("ys_th22_1", "ys_th22_s02", "stack", entry, "ys_th22_k16"))


def test_write_choice(tmp_path):
    path = tmp_path / "cells.toml"
    shutil.copy(CASES / "cells_small.toml", path)
    before = path.read_text()
    keeper.write_choice("ys_th22_1", chosen_row(), [], path)
    after = path.read_text()
    table = tomllib.loads(after)
    assert table["ys_th22_1"]["keeper_nmos"] == {"w": 0.15, "l": 0.43}
    assert table["ys_th22_1"]["reset_pmos"] == {"w": 1.3, "l": 0.13}
    assert table["ys_th22_1"]["keeper_pmos"] == {"w": 0.15, "l": 0.13}
    assert table["ys_th22_1"]["reason"].startswith("keeper loop point ys_th22_s02 (stack axis)")
    assert table["ys_th22_1"]["gate"] == "TH22"
    assert after.split("[ys_inv_1]")[1] == before.split("[ys_inv_1]")[1]
    assert [line for line in after.splitlines() if line.startswith("#")] == \
        [line for line in before.splitlines() if line.startswith("#")]


def test_write_choice_with_misses(tmp_path):
    path = tmp_path / "cells.toml"
    shutil.copy(CASES / "cells_small.toml", path)
    missed = [(QCRIT, TYPICAL.name, 8.0, 0.1)]
    keeper.write_choice("ys_th22_1", chosen_row(), missed, path)
    reason = tomllib.loads(path.read_text())["ys_th22_1"]["reason"]
    assert "the closest point" in reason and "qcrit_th22_1" in reason


@pytest.mark.parametrize("name, gate", [("cells_small.toml", "ys_th23_1"), ("cells_no_keeper_pmos.toml", "ys_th22_1")])
def test_write_choice_refused(tmp_path, name, gate):
    path = tmp_path / "cells.toml"
    shutil.copy(CASES / name, path)
    before = path.read_text()
    with pytest.raises(keeper.KeeperError):
        keeper.write_choice(gate, chosen_row(), [], path)
    assert path.read_text() == before


# REPORT
def test_markdown_keeps_a_failed_point_with_its_reason():
    chosen = row("ys_th22_k16")
    chosen.placement, chosen.mark = "lclayout", "non-dominated"
    failed = row("ys_th22_k01", failures=["typ_1p20V_25C@-40C: Z did not cross 0.6 V"])
    failed.placement, failed.mark = "draw.py's Euler order, because lclayout failed", "failed"
    text = keeper.markdown([chosen, failed], CORNERS, {"ys_th22_1": (chosen, [])}, "main at 0000000", 60.0)
    assert "Chosen: ys_th22_k16, which meets every locked row" in text
    lines = [line for line in text.splitlines() if line.startswith("| ys_th22_k01 ")]
    assert len(lines) == 1
    assert "failed: typ_1p20V_25C@-40C: Z did not cross 0.6 V" in lines[0]
    assert "| Euler order |" in lines[0]
    assert lines[0].endswith("| - |")
