import pytest

from yardsizer import upset as study
from yardsizer.bench import upset
from yardsizer.characterise import deck
from yardsizer.layout import spacing

TYPICAL = deck.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = deck.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def node(first, second, name="Y", vector=None, state=0):
    vector = vector or {"A": 1, "B": 0}
    return upset.Node(upset.Hold(vector, state, name), upset.Search(1.0, 1000.0, charge=first),
                      upset.Search(0.5, 300.0, charge=second))


# LOCKED ROWS
def test_upset_rows_of_a_cell():
    rows = study.upset_rows("ys_th22_1", [TYPICAL, SLOW])
    assert {(row.key, row.bound, row.limit, row.runs) for row in rows} == {
        ("upset.agree_pct", "max", 5.0, ("typ_1p20V_25C", "slow_1p08V_125C")),
        ("upset.qcrit_fc", "min", 8.8, ("typ_1p20V_25C",)),
    }


def test_upset_rows_of_no_cell():
    with pytest.raises(study.StudyError):
        study.upset_rows("ys_nothing_1", [TYPICAL, SLOW])


@pytest.mark.parametrize("figures, met", [
    ({"agree_pct": 4.99, "qcrit_fc": 8.81}, True),
    ({"agree_pct": 5.0, "qcrit_fc": 8.8}, True),
    ({"agree_pct": 5.01, "qcrit_fc": 8.81}, False),
    ({"agree_pct": 1.0, "qcrit_fc": 8.79}, False),
    ({"qcrit_fc": 10.0}, False),
])
def test_judge_just_past_each_limit(figures, met):
    rows = study.upset_rows("ys_th22_1", [TYPICAL])
    judged = study.judge("ys_th22_1", {TYPICAL.name: figures}, rows)
    assert all(item.met for item in judged[TYPICAL.name]) is met


def test_judge_a_corner_not_run():
    rows = study.upset_rows("ys_th22_1", [TYPICAL, SLOW])
    with pytest.raises(study.StudyError, match="slow_1p08V_125C"):
        study.judge("ys_th22_1", {TYPICAL.name: {"agree_pct": 1.0, "qcrit_fc": 10.0}}, rows)


def test_state_holding():
    table = {"ys_inv_1": {"style": "static"}, "ys_th22_1": {"style": "semi-static"},
             "ys_tap_1": {"style": "no logic"}, "ys_th22d_1": {"style": "differential"}}
    assert study.state_holding(table) == ["ys_th22_1", "ys_th22d_1"]


@pytest.mark.parametrize("names, workers, problem", [
    ([], 2, "no state-holding cell"),
    (["ys_inv_1"], 2, "not a state-holding cell"),
    (["ys_th22_1"], 0, "at least one"),
])
def test_study_refused(tmp_path, names, workers, problem):
    with pytest.raises(study.StudyError, match=problem):
        study.study(names, [TYPICAL], tmp_path, workers, say=lambda text: None)


def test_study_without_an_extracted_netlist(tmp_path):
    with pytest.raises(Exception, match="signoff extract"):
        study.study(["ys_th22_1"], [TYPICAL], tmp_path, 1, extracted=tmp_path, say=lambda text: None)


# REPORT
def result():
    corners = [TYPICAL, SLOW]
    nodes = {
        TYPICAL.name: {"ys_th22_1": [node(10.0, 10.2), node(40.0, 40.1, "Z", {"A": 0, "B": 1}, 1)]},
        SLOW.name: {"ys_th22_1": [node(9.0, 9.9), node(35.0, 35.0, "Z", {"A": 0, "B": 1}, 1)]},
    }
    figures, misses = {}, {}
    for corner in corners:
        figures[corner.name], misses[corner.name] = {}, {}
        found = study.figures_of(nodes[corner.name]["ys_th22_1"])
        figures[corner.name]["ys_th22_1"], misses[corner.name]["ys_th22_1"] = found
    rows = study.upset_rows("ys_th22_1", corners)
    judged = {"ys_th22_1": study.judge("ys_th22_1", {corner: figures[corner]["ys_th22_1"] for corner in figures}, rows)}
    return study.Study(["ys_th22_1"], corners, nodes, figures, misses,
                       {"ys_th22_1": spacing.Spacing("Y", "Z", 0.82)}, judged, {TYPICAL.name: 60.0, SLOW.name: 90.0},
                       2, "main at abc1234")


def test_markdown():
    text = study.markdown(result())
    assert "main at abc1234" in text and "2.5 min" in text
    # the slow corner's 10 % disagreement misses upset_agree_th22_1 there
    cell_line = next(line for line in text.splitlines() if line.startswith("| ys_th22_1 | Y, Z |"))
    assert cell_line.split(" | ")[2:7] == ["0.820", "10", "2", "9", "10"]
    assert "missed: upset_agree_th22_1: 10 against max 5" in cell_line
    assert "| ys_th22_1 | Z | 1 | 1 | A0 B1 | 40 | 40.1 | 0.25 | 40 |" in text


def test_csv_rows():
    rows = list(study.csv_rows(result()))
    assert len(rows) == 4
    assert rows[0] == {"corner": TYPICAL.name, "cell": "ys_th22_1", "node": "Y", "node_level": 1, "state": 0,
                       "inputs": "A1 B0", "first_fc": "10", "second_fc": "10.2", "disagreement_pct": "2",
                       "critical_fc": "10", "miss": ""}
