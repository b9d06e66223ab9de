import pytest

from yardsizer import ngspice

NAMES = ["delay", "level"]


# FIGURES
def test_figures_are_read():
    assert ngspice.read_figures("noise\ndelay = 1.5e-10\nlevel =  0.6\n", NAMES) == {"delay": 1.5e-10, "level": 0.6}


@pytest.mark.parametrize("output", [
    "delay = 1e-10\n",                              # a figure missing
    "delay = 1e-10\ndelay = 2e-10\nlevel = 1\n",    # printed twice
    "delay = failed\nlevel = 1\n",                  # no number
    "delay = nan\nlevel = 1\n",                     # not finite
    "delay = 1e-10\nlevel = 1\nother = 3\n",        # a name nobody asked for
    "",
])
def test_garbled_or_missing_figures_fail(output):
    with pytest.raises(ngspice.FigureError):
        ngspice.read_figures(output, NAMES)


def test_trouble_lines_are_found_in_both_streams():
    assert ngspice.trouble("all fine\n", "Error: measure  delay  out of interval\n") == [
        "Error: measure  delay  out of interval"]
    assert ngspice.trouble("doAnalyses: TRAN:  Timestep too small\n", "") != []
    assert ngspice.trouble("no news\n", "warning: none\n") == []


def test_fill_refuses_a_placeholder_left_over():
    assert ngspice.fill(".temp {temp}\n", {"temp": -40}) == ".temp -40\n"
    with pytest.raises(ngspice.FigureError):
        ngspice.fill(".temp {temp}\n.lib x {corner}\n", {"temp": -40})


# RUNS
def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.RunError):
        ngspice.run("* empty\n.end\n", tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.RunError):
        ngspice.run("* empty\n.end\n", tmp_path)


DIVIDER = """* divider against a hand calculation
v1 top 0 1.2
r1 top mid 3k
r2 mid 0 1k
.control
set num_threads=1
op
echo "level = $&v(mid)"
.endc
.end
"""


def test_a_divider_matches_the_hand_value(tmp_path):
    figures = ngspice.read_figures(ngspice.run(DIVIDER, tmp_path), ["level"])
    assert figures["level"] == pytest.approx(1.2 * 1 / 4, rel=1e-6)


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(ngspice.RunError):
        ngspice.run(DIVIDER.replace("r2 mid 0 1k", "r2 mid 0 1k\nxbad mid 0 nosuchcell"), tmp_path)
