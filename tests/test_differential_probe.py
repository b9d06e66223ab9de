import copy
from pathlib import Path

import pytest

import case_module
from test_contention_probe import crossing
from yardsizer import cells, ngspice, styles, template

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.08
THRESHOLD = 0.53
probe = case_module.load("th22d_contention_probe")


def good_figures(**changes):
    figures = {"zn_set": 0.08, "z_reset": 0.10, "threshold": THRESHOLD, "set_delay_b": 220e-12,
               "set_delay_b_n": 150e-12, "reset_delay_b": 60e-12, "reset_delay_b_n": 130e-12,
               "set_delay_a": 218e-12, "set_delay_a_n": 148e-12, "reset_delay_a": 62e-12, "reset_delay_a_n": 132e-12}
    for z_name, zn_name, state, _ in probe.LEVELS:
        figures[z_name] = SUPPLY * state
        figures[zn_name] = SUPPLY * (1 - state)
    figures.update(changes)
    return figures


def output(figures):
    return "\n".join(f"{name} = {value:g}" for name, value in figures.items()) + "\n"


# MARGINS
@pytest.mark.parametrize("name, level, positive", [
    ("zn_set", THRESHOLD - 0.0001, True),
    ("zn_set", THRESHOLD + 0.0001, False),
    ("z_reset", THRESHOLD - 0.0001, True),
    ("z_reset", THRESHOLD + 0.0001, False),
])
def test_margin_just_past_zero(name, level, positive):
    margins = probe.margins(good_figures(**{name: level}))
    fight = next(fight for fight, figure in probe.FIGHTS if figure == name)
    assert margins[fight] == pytest.approx(0.1 if positive else -0.1)
    assert bool(probe.margin_faults({"sf": margins})) != positive


def test_margins_follow_their_own_fight():
    margins = probe.margins(good_figures(zn_set=0.03, z_reset=0.43))
    assert margins == {"set": pytest.approx(500.0), "reset": pytest.approx(100.0)}


def test_zero_margin_fails():
    faults = probe.margin_faults({"tt": probe.margins(good_figures(z_reset=THRESHOLD))})
    assert len(faults) == 1 and faults[0].startswith("tt reset")


# SWITCHING
def test_clean_switching_passes():
    assert probe.switching_faults(good_figures(), SUPPLY) == []


@pytest.mark.parametrize("name, value, caught", [
    ("z_set_b", 0.9 * SUPPLY + 0.001, False),
    ("z_set_b", 0.9 * SUPPLY - 0.001, True),
    ("zn_set_b", 0.1 * SUPPLY - 0.001, False),
    ("zn_set_b", 0.1 * SUPPLY + 0.001, True),
    ("z_reset_a", 0.1 * SUPPLY + 0.001, True),
    ("zn_reset_a", 0.9 * SUPPLY - 0.001, True),
    ("z_hold_0a", 0.1 * SUPPLY + 0.001, True),
    ("zn_hold_0b", 0.9 * SUPPLY - 0.001, True),
    ("z_hold_1b", 0.9 * SUPPLY - 0.001, True),
    ("zn_hold_1a", 0.1 * SUPPLY + 0.001, True),
    ("reset_delay_b_n", 1e-15, False),
    ("reset_delay_b_n", 0.0, True),
    ("set_delay_a", float("nan"), True),
])
def test_switching_limits(name, value, caught):
    assert bool(probe.switching_faults(good_figures(**{name: value}), SUPPLY)) == caught


def test_outputs_that_swap_are_caught():
    swapped = good_figures(z_set_a=0.0, zn_set_a=SUPPLY)
    faults = probe.switching_faults(swapped, SUPPLY)
    assert any(fault.startswith("Z not high after A rises") for fault in faults)
    assert any(fault.startswith("Z_N not low after A rises") for fault in faults)


# FIGURES AND NGSPICE OUTPUT
def test_figures_read_back():
    assert probe.read_figures(output(good_figures())) == pytest.approx(good_figures())


def test_missing_figure_fails():
    figures = good_figures()
    del figures["zn_hold_1a"]
    with pytest.raises(probe.ProbeError, match="zn_hold_1a"):
        probe.read_figures(output(figures))


@pytest.mark.parametrize("line", ["zn_set =", "z_reset = 0.1.1", "threshold = nan", "zn_set = 0.1 V", "z_sets = 0.1"])
def test_garbled_figure_fails(line):
    figures = good_figures()
    figures.pop(line.split()[0], None)
    with pytest.raises(probe.ProbeError):
        probe.read_figures(output(figures) + line + "\n")


def test_unfilled_deck_placeholder_fails():
    with pytest.raises(probe.ProbeError, match="half"):
        probe.deck_text({"cell": probe.CELL, "inverter": "pair", "corner": "mos_fs", "supply": 1.08, "temp": -40})


# SIZES
KIT = template.load()
FINGERS = styles.finger_limits(KIT)
SIZES = cells.cell(probe.CELL)


@pytest.mark.parametrize("device, key, value, caught", [
    ("set_nmos", "w", probe.LEAST_STACK, False),
    ("set_nmos", "w", probe.LEAST_STACK - 0.005, True),
    ("reset_nmos", "w", probe.LEAST_STACK, False),
    ("reset_nmos", "w", probe.LEAST_STACK - 0.005, True),
    ("cross_nmos", "w", KIT["devices"]["min_width"], False),
    ("cross_nmos", "w", KIT["devices"]["min_width"] - 0.005, True),
    ("cross_pmos", "l", KIT["devices"]["min_length"], False),
    ("cross_pmos", "l", KIT["devices"]["min_length"] - 0.005, True),
    ("set_nmos", "w", FINGERS["n"], False),
    ("set_nmos", "w", FINGERS["n"] + 0.005, True),
    ("cross_pmos", "w", FINGERS["p"], False),
    ("cross_pmos", "w", FINGERS["p"] + 0.005, True),
    ("reset_nmos", "w", "wide", True),
])
def test_size_limits(device, key, value, caught):
    entry = copy.deepcopy(SIZES)
    entry[device][key] = value
    assert bool(probe.size_faults(entry)) == caught


def test_missing_size_fails():
    entry = copy.deepcopy(SIZES)
    del entry["cross_pmos"]
    assert probe.size_faults(entry) == ["cross_pmos has no usable W and L"]


def test_stack_option_sets_both_networks():
    entry = probe.with_stacks(SIZES, 0.5)
    assert entry["set_nmos"] == {"w": 0.5, "l": SIZES["set_nmos"]["l"]}
    assert entry["reset_nmos"] == {"w": 0.5, "l": SIZES["reset_nmos"]["l"]}
    assert entry["cross_nmos"] == SIZES["cross_nmos"] and SIZES["set_nmos"]["w"] != 0.5


# NGSPICE
def test_chosen_sizes_win_at_sf(tmp_path):
    sf = [corner for corner in probe.CORNERS if corner[0] == "sf"]
    results, faults = probe.probe(SIZES, sf, tmp_path / "runs")
    assert faults == []
    assert list(results) == ["sf"] and len(results["sf"]) == len(probe.FIGHTS)


def test_starting_stacks_lose_at_sf(tmp_path):
    sf = [corner for corner in probe.CORNERS if corner[0] == "sf"]
    _, faults = probe.probe(probe.with_stacks(SIZES, probe.LEAST_STACK), sf, tmp_path / "runs")
    # Z never rises, so the set delay has no crossing to measure
    assert faults and all(fault.startswith("sf: ") for fault in faults)
    assert any("set_delay_b" in fault and "out of interval" in fault for fault in faults), faults


# SECOND OPINION
# The threshold by a self-biased inverter, the set fight by a transient from Z_N at the supply, and the
# set delay by our own crossing search on the written waveform, against the probe at fs.
SECOND = CASES / "th22d_second_opinion.sp"


def test_probe_figures_agree_with_a_second_opinion(tmp_path):
    corner, section, supply, temperature = next(corner for corner in probe.CORNERS if corner[0] == "fs")
    figures = probe.run_corner(tmp_path / "probe", SIZES, section, supply, temperature)

    folder = tmp_path / "second"
    folder.mkdir()
    probe.netlists(SIZES, folder)
    values = {"cell": probe.CELL, "inverter": probe.INVERTER, "corner": section, "supply": supply, "temp": temperature}
    second = ngspice.read_figures(ngspice.run(ngspice.fill(SECOND.read_text(), values), folder, SECOND.name),
                                  ["self_biased", "zn_start", "zn_settled"])

    assert second["self_biased"] == pytest.approx(figures["threshold"], abs=0.002)
    assert second["zn_start"] > 0.95 * supply
    assert second["zn_settled"] == pytest.approx(figures["zn_set"], abs=0.002)
    assert probe.margins(figures)["set"] == pytest.approx((second["self_biased"] - second["zn_settled"]) * 1000, abs=4)

    rows = [[float(field) for field in line.split()] for line in (folder / "set_b.txt").read_text().splitlines() if line.strip()]
    times = [row[0] for row in rows]
    half = supply / 2
    start = next(index for index, time in enumerate(times) if time > 1.5e-9)
    delay = (crossing(times[start:], [row[2] for row in rows[start:]], half, True)
             - crossing(times[start:], [row[1] for row in rows[start:]], half, True))
    assert delay == pytest.approx(figures["set_delay_b"], abs=1e-12)
