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
])
def test_verdicts(state, found, upset_seen):
    hold = upset.Hold({"A": 1, "B": 0}, state, "Y")
    assert upset.verdicts(found, LOGIC, [hold], [5.0], VDD) == [upset_seen]


@pytest.mark.parametrize("found, problem", [
    (figures(1.19, 0.6, 5.0), "neither rail"),
    (figures(0.3, 1.19, 5.0), "before the pulse"),
    (figures(1.19, 1.19, 10.0), "sense source"),
    (figures(1.19, 1.19, 2.5), "sense source"),
])
def test_verdicts_refused(found, problem):
    hold = upset.Hold({"A": 1, "B": 0}, 1, "Y")
    with pytest.raises(upset.UpsetError, match=problem):
        upset.verdicts(found, LOGIC, [hold], [5.0], VDD)
