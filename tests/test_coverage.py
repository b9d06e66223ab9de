import pytest

from yardsizer import cells, coverage

LIMITS = """
[[spec]]
name = "hysteresis_x"
figure = "hysteresis.ys_th22_1_pass"
min = 1
[[spec]]
name = "contention_x"
figure = "contention.ys_th22_1_pass"
min = 1
[[spec]]
name = "upset_x"
figure = "upset.ys_th22_1_agree_pct"
max = 5
"""


def write_config(tmp_path, limits):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n')
    return tmp_path / "own.toml"


def test_project_configuration_covers_every_state_holding_cell():
    assert coverage.missing_rows(cells.load(), coverage.spec_figures()) == []


def test_all_three_rows_present(tmp_path):
    figures = coverage.spec_figures(write_config(tmp_path, LIMITS), root=tmp_path)
    table = {"ys_th22_1": {"style": "semi-static"}, "ys_inv_1": {"style": "static"}}
    assert coverage.missing_rows(table, figures) == []


@pytest.mark.parametrize("kind", ["hysteresis", "contention", "upset"])
def test_one_row_missing(tmp_path, kind):
    kept = [("[[spec]]" + block) for block in LIMITS.split("[[spec]]")[1:] if kind not in block]
    figures = coverage.spec_figures(write_config(tmp_path, "\n".join(kept)), root=tmp_path)
    assert coverage.missing_rows({"ys_th22_1": {"style": "semi-static"}}, figures) == [("ys_th22_1", kind)]


def test_a_new_cell_without_rows(tmp_path):
    figures = coverage.spec_figures(write_config(tmp_path, LIMITS), root=tmp_path)
    table = {"ys_th22_1": {"style": "semi-static"}, "ys_th34w2_1": {"style": "semi-static"}}
    assert {name for name, _ in coverage.missing_rows(table, figures)} == {"ys_th34w2_1"}


def test_stretch_row_does_not_count(tmp_path):
    figures = coverage.spec_figures(write_config(tmp_path, LIMITS.replace("min = 1", "min = 1\nstretch = true", 1)), root=tmp_path)
    assert ("ys_th22_1", "hysteresis") in coverage.missing_rows({"ys_th22_1": {"style": "semi-static"}}, figures)


def test_missing_include(tmp_path):
    (tmp_path / "own.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(coverage.CoverageError):
        coverage.spec_figures(tmp_path / "own.toml", root=tmp_path)


def test_garbled_configuration(tmp_path):
    (tmp_path / "own.toml").write_text("[[spec]\nfigure = ")
    with pytest.raises(coverage.CoverageError):
        coverage.spec_figures(tmp_path / "own.toml", root=tmp_path)


def test_row_without_figure(tmp_path):
    with pytest.raises(coverage.CoverageError):
        coverage.spec_figures(write_config(tmp_path, '[[spec]]\nname = "x"\nmin = 1\n'), root=tmp_path)
