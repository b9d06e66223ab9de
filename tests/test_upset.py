import math
from pathlib import Path

import pytest

from yardsizer import cells
from yardsizer.bench import common, upset
from yardsizer.characterise import logic as cell_logic

CASES = Path(__file__).parent / "cases" / "keeper"
NETLIST = CASES / "th22_small.spice"
LOGIC = cell_logic.of_cell("ys_th22_1", cells.cell("ys_th22_1"))
VDD = 1.2


def threshold_probe(thresholds, asked=None):
    def probe(charges):
        if asked is not None:
            asked.append(dict(charges))
        return {key: q >= thresholds[key] for key, q in charges.items()}
    return probe


# BISECTION
@pytest.mark.parametrize("threshold", [1.001, 2.0, 37.0, 999.0, 1000.0])
def test_bisect_finds_threshold(threshold):
    search = upset.bisect(threshold_probe({"y": threshold}), {"y": (1.0, 1000.0)})["y"]
    assert search.miss is None
    assert search.high / search.low <= upset.STOP
    assert search.low < threshold <= search.high
    assert search.charge == pytest.approx(math.sqrt(search.low * search.high))


def test_bisect_several_keys():
    thresholds = {0: 3.0, 1: 450.0, 2: 12.5}
    searches = upset.bisect(threshold_probe(thresholds), {key: (1.0, 1000.0) for key in thresholds}, stop=1.01)
    for key, threshold in thresholds.items():
        assert searches[key].low < threshold <= searches[key].high
        assert searches[key].high / searches[key].low <= 1.01


def test_bisect_top_holds():
    asked = []
    search = upset.bisect(threshold_probe({"y": 1000.5}, asked), {"y": (1.0, 1000.0)})["y"]
    assert search.charge is None and "top" in search.miss
    assert search.runs == 1 and asked == [{"y": 1000.0}]


def test_bisect_bottom_upsets():
    asked = []
    search = upset.bisect(threshold_probe({"y": 1.0}, asked), {"y": (1.0, 1000.0)})["y"]
    assert search.charge is None and "bottom" in search.miss
    assert search.runs == 2 and asked == [{"y": 1000.0}, {"y": 1.0}]


def test_bisect_miss_beside_a_search():
    searches = upset.bisect(threshold_probe({"a": 2000.0, "b": 20.0}), {"a": (1.0, 1000.0), "b": (1.0, 1000.0)})
    assert searches["a"].miss and searches["a"].runs == 1
    assert searches["b"].low < 20.0 <= searches["b"].high


def test_bisect_probe_error():
    asked = []

    def probe(charges):
        asked.append(charges)
        if len(asked) == 3:
            raise common.BenchError("ngspice: timestep too small")
        return {key: q >= 10.0 for key, q in charges.items()}

    with pytest.raises(common.BenchError, match="timestep too small"):
        upset.bisect(probe, {"y": (1.0, 1000.0)})
    assert len(asked) == 3


@pytest.mark.parametrize("probe", [
    lambda charges: {"other": True},
    lambda charges: {},
    lambda charges: {**{key: True for key in charges}, "other": False},
    lambda charges: {key: 1 for key in charges},
    lambda charges: {key: "upset" for key in charges},
])
def test_bisect_bad_answer(probe):
    with pytest.raises(upset.UpsetError):
        upset.bisect(probe, {"y": (1.0, 1000.0)})


@pytest.mark.parametrize("bracket", [(5.0, 5.0), (10.0, 5.0), (0.0, 10.0), (-1.0, 10.0)])
def test_bisect_bad_bracket(bracket):
    with pytest.raises(upset.UpsetError):
        upset.bisect(threshold_probe({"y": 3.0}), {"y": bracket})


@pytest.mark.parametrize("stop", [1.0, 0.5])
def test_bisect_bad_stop(stop):
    with pytest.raises(upset.UpsetError):
        upset.bisect(threshold_probe({"y": 3.0}), {"y": (1.0, 10.0)}, stop=stop)


# LEAST CHARGE
@pytest.mark.parametrize("charges", [{"y0": 9.5, "y1": 12.0}, {"y1": 12.0, "y0": 9.5}])
def test_least(charges):
    assert upset.least(charges) == ("y0", 9.5)


@pytest.mark.parametrize("charges", [{"y0": 9.5, "y1": None}, {"y0": 0.0, "y1": 12.0}, {"y0": -1.0}, {}])
def test_least_refused(charges):
    with pytest.raises(upset.UpsetError):
        upset.least(charges)


# PULSE
def test_peak_current():
    # I0 (exp(-t/50ps) - exp(-t/5ps)) integrates to I0 (50 ps - 5 ps), so 45 fC needs 1 mA
    assert upset.peak_current(45.0) == pytest.approx(1e-3)
    assert upset.peak_current(90.0) == pytest.approx(2e-3)


@pytest.mark.parametrize("charge", [0.0, -1.0, float("nan")])
def test_peak_current_refused(charge):
    with pytest.raises(upset.UpsetError):
        upset.peak_current(charge)


# HOLD STATES
def test_hold_states():
    assert upset.hold_states(LOGIC) == [({"A": 0, "B": 1}, 0), ({"A": 0, "B": 1}, 1),
                                        ({"A": 1, "B": 0}, 0), ({"A": 1, "B": 0}, 1)]


@pytest.mark.parametrize("state", [0, 1])
def test_node_level(state):
    assert upset.node_level("Y", state, LOGIC) == 1 - state
    assert upset.node_level("Z", state, LOGIC) == state
    with pytest.raises(upset.UpsetError):
        upset.node_level("W", state, LOGIC)


def test_has_node():
    assert upset.has_node(NETLIST, "ys_th22_1", "Y")
    assert upset.has_node(NETLIST, "ys_th22_1", "z")
    assert not upset.has_node(NETLIST, "ys_th22_1", "w")
    assert upset.has_node(NETLIST, "ys_th22_wrong", "w")


# THE DECK
def holds():
    return [upset.Hold(vector, state, "Y") for vector, state in upset.hold_states(LOGIC)]


def source_lines(text, index):
    return [line for line in text.splitlines() if line.startswith((f"iq{index} ", f"vq{index} "))]


def test_deck_pulse_direction():
    text, names = upset.deck("th22", "* models", NETLIST, "ys_th22_1", LOGIC, holds(), [5.0, 6.0, 7.0, 8.0], VDD)
    assert names == [f"{kind}{index}" for index in range(4) for kind in "baq"]
    for index, hold in enumerate(holds()):
        current, sense = source_lines(text, index)
        if hold.state == 0:
            # Y at 1: drawn out through the sense source
            assert current.startswith(f"iq{index} s{index} 0 exp(0 ")
            assert sense == f"vq{index} x{index}.y s{index} 0"
        else:
            # Y at 0: pushed in
            assert current.startswith(f"iq{index} 0 s{index} exp(0 ")
            assert sense == f"vq{index} s{index} x{index}.y 0"
    assert f"exp(0 {upset.peak_current(5.0):.9g} " in source_lines(text, 0)[0]


def test_deck_wrong_ports():
    with pytest.raises(upset.UpsetError, match="ports"):
        upset.deck("th22", "* models", NETLIST, "ys_th22_wrong", LOGIC, holds()[:1], [5.0], VDD)


def test_deck_no_node():
    hold = upset.Hold({"A": 0, "B": 1}, 0, "W")
    with pytest.raises(upset.UpsetError, match="no net W"):
        upset.deck("th22", "* models", NETLIST, "ys_th22_1", LOGIC, [hold], [5.0], VDD)


# VERDICTS
def figures(before, after, delivered_fc):
    return {"b0": before, "a0": after, "q0": -delivered_fc * 1e-15}


@pytest.mark.parametrize("state, found, upset_seen", [
    (1, figures(1.19, 1.18, 5.0), False),
    (1, figures(1.19, 0.02, 5.1), True),
    (0, figures(0.01, 0.03, 4.9), False),
    (0, figures(0.01, 1.15, 5.0), True),
    # read at half the supply, just either side of it
    (1, figures(1.19, 0.601, 5.0), False),
    (1, figures(1.19, 0.599, 5.0), True),
    (0, figures(0.01, 0.599, 5.0), False),
    (0, figures(0.01, 0.601, 5.0), True),
])
def test_verdicts(state, found, upset_seen):
    hold = upset.Hold({"A": 1, "B": 0}, state, "Y")
    assert upset.verdicts(found, LOGIC, [hold], [5.0], VDD) == [upset_seen]


@pytest.mark.parametrize("found, problem", [
    (figures(0.3, 1.19, 5.0), "before the pulse"),
    # 2 % of 1.2 V is 24 mV
    (figures(1.175, 1.19, 5.0), "before the pulse"),
    (figures(1.19, 1.19, 10.0), "sense source"),
    (figures(1.19, 1.19, 2.5), "sense source"),
])
def test_verdicts_refused(found, problem):
    hold = upset.Hold({"A": 1, "B": 0}, 1, "Y")
    with pytest.raises(upset.UpsetError, match=problem):
        upset.verdicts(found, LOGIC, [hold], [5.0], VDD)


# THE WAY INTO EACH HOLD
DIFFERENTIAL = cell_logic.of_cell("ys_th22d_1", cells.cell("ys_th22d_1"))
THAND0 = cell_logic.of_cell("ys_thand0_1", cells.cell("ys_thand0_1"))


@pytest.mark.parametrize("logic", [LOGIC, DIFFERENTIAL, THAND0])
def test_approach(logic):
    for vector, state in upset.hold_states(logic):
        path = upset.approach(logic, upset.Hold(vector, state, "Z"))
        if state == 0:
            assert path == [vector]
        else:
            assert path == [{pin: 1 for pin in logic.inputs}, vector]


@pytest.mark.parametrize("logic", [LOGIC, DIFFERENTIAL, THAND0])
def test_every_pulse_at_one_time(logic):
    pulses = set()
    for vector, state in upset.hold_states(logic):
        times, pulse = upset.timeline(logic, upset.Hold(vector, state, "Y"))
        assert times[-1][1] == vector
        assert pulse == pytest.approx(times[-1][0] + upset.SETTLE)
        assert times[0][0] >= upset.LEAD
        pulses.add(round(pulse, 9))
    assert pulses == {round(upset.LEAD + upset.EDGES * upset.SETTLE, 9)}


def test_approach_refuses_a_state_that_is_not_held():
    # A and B high set the cell, so state 0 can't be held there
    with pytest.raises(upset.UpsetError, match="not reached"):
        upset.approach(LOGIC, upset.Hold({"A": 1, "B": 1}, 0, "Y"))


def test_deck_reaches_a_port_by_its_net():
    hold = upset.Hold({"A": 1, "B": 0}, 1, "Z")
    text, _ = upset.deck("th22", "* models", NETLIST, "ys_th22_1", LOGIC, [hold], [20.0], VDD)
    # Z at 1: drawn out of the instance's own output net
    assert source_lines(text, 0) == [f"iq0 s0 0 exp(0 {upset.peak_current(20.0):.9g} 1.2n 0.005n 1.2n 0.05n)",
                                     "vq0 u0_z s0 0"]


# STORAGE NODES
def test_storage_nodes():
    assert upset.storage_nodes("ys_th22_1") == ("Y", "Z")
    assert upset.storage_nodes("ys_th22d_1") == ("Z", "Z_N")
    with pytest.raises(upset.UpsetError, match="stores nothing"):
        upset.storage_nodes("ys_inv_1")


# BOTH BISECTIONS
@pytest.mark.parametrize("first, second", [(10.0, 10.5), (10.5, 10.0)])
def test_disagreement(first, second):
    assert upset.disagreement(first, second) == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(None, 10.0), (10.0, 0.0), (-1.0, 10.0), (float("nan"), 10.0),
                                           (float("inf"), 10.0)])
def test_disagreement_refused(first, second):
    with pytest.raises(upset.UpsetError):
        upset.disagreement(first, second)


def node(first, second, title=("Y", {"A": 1, "B": 0}, 0), miss=None):
    name, vector, state = title
    one = upset.Search(1.0, 1000.0, charge=first, miss=None if first else miss or "no upset at the top")
    other = upset.Search(0.5, 300.0, charge=second, miss=None if second else miss or "no upset at the top")
    return upset.Node(upset.Hold(vector, state, name), one, other)


def test_node_takes_the_lesser_charge():
    assert node(10.0, 9.5).charge == 9.5
    assert node(9.5, 10.0).charge == 9.5
    assert node(10.0, None).charge is None and node(10.0, None).disagreement is None


def test_cell_figures_worst_and_least():
    low = node(9.0, 9.1, ("Y", {"A": 1, "B": 0}, 1))
    apart = node(20.0, 21.0, ("Z", {"A": 0, "B": 1}, 0))
    close = node(30.0, 30.1, ("Z", {"A": 1, "B": 0}, 0))
    for order in ([low, apart, close], [close, apart, low]):
        worst, least_charge, missed = upset.cell_figures(order)
        assert worst == pytest.approx(5.0)
        assert least_charge == 9.0
        assert missed == []


@pytest.mark.parametrize("which", ["first", "second"])
def test_cell_figures_miss(which):
    good = node(9.0, 9.1)
    missing = node(None, 20.0) if which == "first" else node(20.0, None)
    missing.hold = upset.Hold({"A": 0, "B": 1}, 1, "Z")
    worst, least_charge, missed = upset.cell_figures([good, missing])
    assert worst is None and least_charge is None
    assert missed == [f"Z in state 1 with A B at 0 1: no upset at the top ({which} bracket)"]


def test_cell_figures_nothing_searched():
    with pytest.raises(upset.UpsetError):
        upset.cell_figures([])


# THE BENCH'S LINES
def fake_setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ys_th22_1 A B Z VDD VSS\n.ends\n.subckt ys_inv_1 A Y VDD VSS\n.ends\n")
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    return common.Setting("typ_1p20V_25C", "tt", 1.2, 25.0, header, netlist, tmp_path)


def test_bench_prints_both_figures(tmp_path, monkeypatch):
    found = [node(10.0, 10.3), node(9.5, 9.6, ("Y", {"A": 1, "B": 0}, 1)), node(40.0, 39.0, ("Z", {"A": 0, "B": 1}, 0))]
    monkeypatch.setattr(upset, "survey", lambda header, netlists, vdd, folder: {"ys_th22_1": found})
    lines = upset.bench(fake_setting(tmp_path))
    figures = [line for line in lines if " = " in line]
    assert figures == ["ys_th22_1_agree_pct = 3", "ys_th22_1_qcrit_fc = 9.5"]
    assert all("=" not in line for line in lines if line not in figures)


def test_bench_prints_no_figure_after_a_miss(tmp_path, monkeypatch):
    found = [node(10.0, 10.3), node(None, 9.6, miss="an upset already at the bottom of the bracket, 1 fC")]
    monkeypatch.setattr(upset, "survey", lambda header, netlists, vdd, folder: {"ys_th22_1": found})
    lines = upset.bench(fake_setting(tmp_path))
    assert not [line for line in lines if " = " in line]
    assert "ys_th22_1: Y in state 0 with A B at 1 0: an upset already at the bottom of the bracket, 1 fC " \
           "(first bracket)" in lines


def test_an_ngspice_error_stops_the_search(tmp_path):
    # the header names a model file that does not exist, so ngspice stops at its first run
    header = f"* tt\n.lib {tmp_path / 'nokit' / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n"
    with pytest.raises(common.BenchError):
        upset.critical_charges(header, NETLIST, "ys_th22_1", LOGIC, VDD, tmp_path / "runs", ("Y",))
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["step_00"]


def test_verdicts_settled_just_inside():
    hold = upset.Hold({"A": 1, "B": 0}, 1, "Y")
    assert upset.verdicts(figures(1.177, 1.19, 5.0), LOGIC, [hold], [5.0], VDD) == [False]
