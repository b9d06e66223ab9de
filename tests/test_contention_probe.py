import copy
from pathlib import Path

import pytest

import case_module
from yardsizer import cells, ngspice, styles, template

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.08
THRESHOLD = 0.52
probe = case_module.load("th23w2_contention_probe")


def good_figures(**changes):
    figures = {"y_reset": 0.80, "y_set_a": 0.05, "y_set_bc": 0.10, "threshold": THRESHOLD,
               "z_start": 0.0, "z_set_a": SUPPLY, "z_reset_a": 0.0, "z_hold_0": 0.0, "z_set_bc": SUPPLY,
               "z_hold_1": SUPPLY, "z_reset_c": 0.0, "set_delay_a": 110e-12, "set_delay_bc": 140e-12,
               "reset_delay_a": 590e-12, "reset_delay_c": 575e-12}
    figures.update(changes)
    return figures


def output(figures):
    return "\n".join(f"{name} = {value:g}" for name, value in figures.items()) + "\n"


# MARGINS
@pytest.mark.parametrize("name, level, positive", [
    ("y_reset", THRESHOLD + 0.0001, True),
    ("y_reset", THRESHOLD - 0.0001, False),
    ("y_set_a", THRESHOLD - 0.0001, True),
    ("y_set_a", THRESHOLD + 0.0001, False),
    ("y_set_bc", THRESHOLD - 0.0001, True),
    ("y_set_bc", THRESHOLD + 0.0001, False),
])
def test_margin_just_past_zero(name, level, positive):
    margins = probe.margins(good_figures(**{name: level}))
    fight = next(fight for fight, figure, _ in probe.FIGHTS if figure == name)
    assert margins[fight] == pytest.approx(0.1 if positive else -0.1)
    assert bool(probe.margin_faults({"fs": margins})) != positive


def test_zero_margin_fails():
    margins = probe.margins(good_figures(y_set_bc=THRESHOLD))
    faults = probe.margin_faults({"sf": margins})
    assert len(faults) == 1 and faults[0].startswith("sf set BC")


@pytest.mark.parametrize("results, least", [
    ({"fs": {"reset": 40.0, "set A": 300.0}, "sf": {"reset": 90.0, "set A": 60.0}}, (40.0, "fs", "reset")),
    ({"fs": {"reset": 90.0, "set A": 60.0}, "sf": {"reset": 40.0, "set A": 300.0}}, (40.0, "sf", "reset")),
    ({"fs": {"reset": 300.0, "set A": 41.0}, "sf": {"reset": 42.0, "set A": 300.0}}, (41.0, "fs", "set A")),
    ({"fs": {"reset": 42.0, "set A": 300.0}, "sf": {"reset": 300.0, "set A": 41.0}}, (41.0, "sf", "set A")),
])
def test_least_margin(results, least):
    assert probe.least_margin(results) == least


# SWITCHING
def test_clean_switching_passes():
    assert probe.switching_faults(good_figures(), SUPPLY) == []


@pytest.mark.parametrize("name, value, caught", [
    ("z_set_a", 0.9 * SUPPLY + 0.001, False),
    ("z_set_a", 0.9 * SUPPLY - 0.001, True),
    ("z_reset_c", 0.1 * SUPPLY - 0.001, False),
    ("z_reset_c", 0.1 * SUPPLY + 0.001, True),
    ("z_hold_0", 0.1 * SUPPLY + 0.001, True),
    ("z_hold_1", 0.9 * SUPPLY - 0.001, True),
    ("reset_delay_a", 1e-15, False),
    ("reset_delay_a", 0.0, True),
    ("set_delay_bc", float("nan"), True),
])
def test_switching_limits(name, value, caught):
    assert bool(probe.switching_faults(good_figures(**{name: value}), SUPPLY)) == caught


# FIGURES AND NGSPICE OUTPUT
def test_figures_read_back():
    assert probe.read_figures(output(good_figures())) == pytest.approx(good_figures())


def test_missing_figure_fails():
    figures = good_figures()
    del figures["threshold"]
    with pytest.raises(probe.ProbeError, match="threshold"):
        probe.read_figures(output(figures))


@pytest.mark.parametrize("line", [
    "reset_delay_c =",
    "y_reset = 0.3.1",
    "threshold = nan",
    "y_set_bc = 0.1 V",
    "y_reset = 0.5",
    "y_resets = 0.5",
])
def test_garbled_or_repeated_figure_fails(line):
    text = output(good_figures()).replace("reset_delay_c = 5.75e-10\n", "")
    if not line.startswith("reset_delay_c"):
        text += "reset_delay_c = 5.75e-10\n"
    with pytest.raises(probe.ProbeError):
        probe.read_figures(text + line + "\n")


def test_ngspice_error_line_fails(tmp_path):
    probe.check_run(0, "y_reset = 0.8\n", "", tmp_path)
    with pytest.raises(probe.ProbeError, match="out of interval"):
        probe.check_run(0, "Error: measure  set_delay_bc  trig(TARG) : out of interval\n", "", tmp_path)
    with pytest.raises(probe.ProbeError):
        probe.check_run(1, "", "", tmp_path)


def test_unfilled_deck_placeholder_fails():
    with pytest.raises(probe.ProbeError, match="half"):
        probe.deck_text({"cell": "ys_th23w2_1", "inverter": "inv", "corner": "mos_fs", "supply": 1.08, "temp": -40})


# SIZES
KIT = template.load()
FINGERS = styles.finger_limits(KIT)
LEAST_LENGTH = KIT["devices"]["min_length"]
LEAST_WIDTH = KIT["devices"]["min_width"]
SIZES = cells.cell(probe.CELL)


@pytest.mark.parametrize("device, key, value, caught", [
    ("keeper_nmos", "l", LEAST_LENGTH, False),
    ("keeper_nmos", "l", LEAST_LENGTH - 0.001, True),
    ("keeper_pmos", "w", LEAST_WIDTH, False),
    ("keeper_pmos", "w", LEAST_WIDTH - 0.001, True),
    ("set_nmos", "w", FINGERS["n"], False),
    ("set_nmos", "w", FINGERS["n"] + 0.001, True),
    ("reset_pmos", "w", FINGERS["p"], False),
    ("reset_pmos", "w", FINGERS["p"] + 0.001, True),
    ("output_nmos", "w", "wide", True),
])
def test_size_limits(device, key, value, caught):
    entry = copy.deepcopy(SIZES)
    entry[device][key] = value
    assert bool(probe.size_faults(entry)) == caught


def test_missing_size_fails():
    entry = copy.deepcopy(SIZES)
    del entry["keeper_pmos"]
    assert probe.size_faults(entry) == ["keeper_pmos has no usable W and L"]


# NGSPICE AT FS
def test_chosen_sizes_win_at_fs(tmp_path):
    fs = [corner for corner in probe.CORNERS if corner[0] == "fs"]
    results, faults = probe.probe(SIZES, fs, tmp_path / "runs")
    assert faults == []
    assert list(results) == ["fs"] and len(results["fs"]) == len(probe.FIGHTS)



# SECOND OPINION
# The threshold by a self-biased inverter, the reset fight by a transient that starts Y at 0, and the
# set delay by our own crossing search on the written waveform, against the probe at fs.
SECOND = CASES / "th23w2_second_opinion.sp"


def crossing(times, values, level, rising):
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def test_probe_figures_agree_with_a_second_opinion(tmp_path):
    corner, section, supply, temperature = next(corner for corner in probe.CORNERS if corner[0] == "fs")
    figures = probe.run_corner(tmp_path / "probe", SIZES, section, supply, temperature)

    folder = tmp_path / "second"
    folder.mkdir()
    probe.netlists(SIZES, folder)
    values = {"cell": probe.CELL, "inverter": probe.INVERTER, "corner": section, "supply": supply, "temp": temperature}
    second = ngspice.read_figures(ngspice.run(ngspice.fill(SECOND.read_text(), values), folder, SECOND.name),
                                  ["self_biased", "y_settled", "y_start"])

    assert second["self_biased"] == pytest.approx(figures["threshold"], abs=0.002)
    assert second["y_start"] < 0.05
    assert second["y_settled"] == pytest.approx(figures["y_reset"], abs=0.002)
    assert probe.margins(figures)["reset"] == pytest.approx((second["y_settled"] - second["self_biased"]) * 1000, abs=4)

    rows = [[float(field) for field in line.split()] for line in (folder / "set_a.txt").read_text().splitlines() if line.strip()]
    times = [row[0] for row in rows]
    half = supply / 2
    delay = crossing(times, [row[3] for row in rows], half, True) - crossing(times, [row[1] for row in rows], half, True)
    assert delay == pytest.approx(figures["set_delay_a"], abs=1e-12)
