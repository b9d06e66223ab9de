import copy

import pytest

import case_module
from yardsizer import cells, ngspice

probe = case_module.load("semi_static_contention_probe")
dedicated = case_module.load("th23w2_contention_probe")
SUPPLY = 1.08
THRESHOLD = 0.52
NEW_CELLS = ["ys_th23_1", "ys_th33_1", "ys_thand0_1"]


def cell(name):
    return probe.Probe(name, cells.cell(name))


def good_figures(found, **changes):
    figures = {name: 0.0 for name in found.FIGURES}
    figures["threshold"] = THRESHOLD
    figures["y_reset"] = 0.80
    for _, name, sign in found.FIGHTS[1:]:
        figures[name] = 0.05
    for name, level, _ in found.LEVELS:
        figures[name] = SUPPLY if level == "high" else 0.0
    for name, _ in found.DELAYS:
        figures[name] = 200e-12
    figures.update(changes)
    return figures


# FIGHTS FROM THE GATE
@pytest.mark.parametrize("name, fights", [
    ("ys_th23_1", ["reset", "set AB", "set AC", "set BC"]),
    ("ys_th33_1", ["reset", "set ABC"]),
    ("ys_thand0_1", ["reset", "set AB", "set AD", "set BC"]),
    ("ys_th23w2_1", ["reset", "set A", "set BC"]),
])
def test_fights_come_from_the_set_products(name, fights):
    assert [fight for fight, _, _ in cell(name).FIGHTS] == fights


def test_a_cell_of_another_style_is_refused():
    with pytest.raises(probe.ProbeError, match="not a semi-static cell"):
        probe.Probe("ys_th22d_1", cells.cell("ys_th22d_1"))


def test_deck_holds_every_input_and_fight():
    found = cell("ys_thand0_1")
    text = found.deck({"cell": "ys_thand0_1", "inverter": "inv", "corner": "mos_fs", "supply": 1.08, "half": 0.54,
                       "temp": -40})
    # reset: every input low, Z held high; set AD: A and D high, B and C low, Z held low
    assert "xreset 0 0 0 0 zreset vdd vss ys_thand0_1" in text and "vzreset zreset 0 'supply'" in text
    assert "xset_ad vdd 0 0 vdd zset_ad vdd vss ys_thand0_1" in text and "vzset_ad zset_ad 0 '0'" in text
    for figure in found.FIGURES:
        assert f"echo {figure} = $&{figure}" in text


def test_unfilled_deck_placeholder_fails():
    with pytest.raises(probe.ProbeError, match="half"):
        cell("ys_th23_1").deck({"cell": "ys_th23_1", "inverter": "inv", "corner": "mos_fs", "supply": 1.08, "temp": -40})


# JUDGING
@pytest.mark.parametrize("fight_index", [0, 1])
@pytest.mark.parametrize("step, wins", [(0.0001, True), (-0.0001, False)])
def test_margin_just_past_zero(fight_index, step, wins):
    found = cell("ys_th23_1")
    fight, name, sign = found.FIGHTS[fight_index]
    margins = found.margins(good_figures(found, **{name: THRESHOLD + sign * step}))
    assert margins[fight] == pytest.approx(0.1 if wins else -0.1)
    assert bool(found.margin_faults({"fs": margins})) != wins


@pytest.mark.parametrize("name, value, caught", [
    ("z_set_ab", 0.9 * SUPPLY + 0.001, False),
    ("z_set_ab", 0.9 * SUPPLY - 0.001, True),
    ("z_reset_bc", 0.1 * SUPPLY - 0.001, False),
    ("z_reset_bc", 0.1 * SUPPLY + 0.001, True),
    ("reset_delay_ac", 1e-15, False),
    ("reset_delay_ac", 0.0, True),
])
def test_switching_limits(name, value, caught):
    found = cell("ys_th23_1")
    assert bool(found.switching_faults(good_figures(found, **{name: value}), SUPPLY)) == caught


def test_figures_read_back_and_a_missing_or_garbled_one_fails():
    found = cell("ys_th33_1")
    figures = good_figures(found)
    text = "\n".join(f"{name} = {value:g}" for name, value in figures.items()) + "\n"
    assert found.read_figures(text) == pytest.approx(figures)
    with pytest.raises(probe.ProbeError, match="threshold"):
        found.read_figures(text.replace(f"threshold = {THRESHOLD:g}\n", ""))
    with pytest.raises(probe.ProbeError):
        found.read_figures(text.replace(f"threshold = {THRESHOLD:g}", "threshold = 0.5.2"))


def test_a_size_past_one_finger_is_refused():
    entry = copy.deepcopy(cells.cell("ys_thand0_1"))
    entry["reset_pmos"]["w"] = 1.905
    with pytest.raises(probe.ProbeError, match="reset_pmos W = 1.905 um is wider than one finger"):
        probe.probe("ys_thand0_1", entry, probe.CORNERS[:1])


# NGSPICE AT FS
@pytest.mark.parametrize("name", NEW_CELLS)
def test_chosen_sizes_win_at_fs(tmp_path, name):
    fs = [corner for corner in probe.CORNERS if corner[0] == "fs"]
    results, faults = probe.probe(name, cells.cell(name), fs, tmp_path / "runs")
    assert faults == []
    assert list(results) == ["fs"] and len(results["fs"]) == len(cell(name).FIGHTS)


# SECOND OPINION
# The same fights of ys_th23w2_1 by the probe written for that cell alone, a separate deck with its own
# copies, threshold sweep and load, at fs.
def test_the_general_probe_agrees_with_the_cells_own(tmp_path):
    name = "ys_th23w2_1"
    entry = cells.cell(name)
    corner, section, supply, temperature = next(corner for corner in probe.CORNERS if corner[0] == "fs")
    general = cell(name)
    figures = general.run_corner(tmp_path / "general", entry, section, supply, temperature)
    own = dedicated.run_corner(tmp_path / "own", entry, section, supply, temperature)
    assert figures["threshold"] == pytest.approx(own["threshold"], abs=0.001)
    margins = general.margins(figures)
    theirs = dedicated.margins(own)
    assert margins["reset"] == pytest.approx(theirs["reset"], abs=2)
    assert margins["set A"] == pytest.approx(theirs["set A"], abs=2)
    assert margins["set BC"] == pytest.approx(theirs["set BC"], abs=2)
    assert ngspice.trouble((tmp_path / "general" / "ngspice.out").read_text()) == []
