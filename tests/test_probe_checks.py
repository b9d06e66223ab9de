import pytest

import case_module
import test_extracted

SUPPLY = 1.2
probe = case_module.load("charge_share_probe")


def good_sequence():
    figures = {}
    for order in test_extracted.ORDERS:
        figures.update({f"z_one_high_{order}": 0.0, f"z_both_high_{order}": 1.2, f"z_one_low_{order}": 1.2,
                        f"z_both_low_{order}": 0.0, f"set_delay_{order}": 110e-12, f"reset_delay_{order}": 160e-12})
    return figures


# SEQUENCE CHECK OF THE EXTRACTED TH22
def test_sequence_passes_on_clean_levels():
    assert test_extracted.sequence_mismatches(good_sequence()) == []


@pytest.mark.parametrize("name, value, caught", [
    ("z_one_high_ab", 0.1 * SUPPLY - 0.001, False),
    ("z_one_high_ab", 0.1 * SUPPLY + 0.001, True),
    ("z_both_high_ba", 0.9 * SUPPLY + 0.001, False),
    ("z_both_high_ba", 0.9 * SUPPLY - 0.001, True),
    ("set_delay_ab", -1e-12, True),
    ("reset_delay_ba", float("nan"), True),
])
def test_sequence_limits(name, value, caught):
    figures = good_sequence()
    figures[name] = value
    assert bool(test_extracted.sequence_mismatches(figures)) == caught


def test_sequence_with_a_missing_figure():
    figures = good_sequence()
    del figures["z_both_low_ab"]
    with pytest.raises(KeyError):
        test_extracted.sequence_mismatches(figures)


def test_figure_parser_refuses_garbled_lines():
    with pytest.raises(pytest.fail.Exception):
        test_extracted.read_figures("set_delay_ab = failed\n", ["set_delay_ab"])
    with pytest.raises(pytest.fail.Exception):
        test_extracted.read_figures("", ["set_delay_ab"])


# CHARGE-SHARING PROBE
def probe_figures(z_min_hold1=1.2, z_max_hold0=0.0):
    return {"z_set": 1.2, "pr1_trapped": 1.3, "y_peak_hold1": 0.01, "z_min_hold1": z_min_hold1, "z_reset": 0.0,
            "ns1_trapped": -0.2, "y_min_hold0": 1.19, "z_max_hold0": z_max_hold0, "z_final": 1.2}


GATES = {"pr1": "B", "ns1": "B"}


@pytest.mark.parametrize("z_min, kept", [(0.9 * SUPPLY + 0.001, True), (0.9 * SUPPLY - 0.001, False)])
def test_probe_hold_one_limit(z_min, kept):
    hold1, _ = probe.cases(probe_figures(z_min_hold1=z_min), SUPPLY, 1, 1, GATES)
    assert hold1[-1] == kept


@pytest.mark.parametrize("z_max, kept", [(0.1 * SUPPLY - 0.001, True), (0.1 * SUPPLY + 0.001, False)])
def test_probe_hold_zero_limit(z_max, kept):
    _, hold0 = probe.cases(probe_figures(z_max_hold0=z_max), SUPPLY, 1, 1, GATES)
    assert hold0[-1] == kept


def test_probe_names_the_sharing_node_from_the_netlist():
    hold1, hold0 = probe.cases(probe_figures(), SUPPLY, 1, 1, GATES)
    assert hold1[1] == "pr1" and hold0[1] == "-"
    hold1, hold0 = probe.cases(probe_figures(), SUPPLY, 0, 0, GATES)
    assert hold1[1] == "-" and hold0[1] == "ns1"


def test_probe_refuses_a_cell_that_never_set(tmp_path):
    figures = probe_figures()
    figures["z_set"] = 0.5
    with pytest.raises(probe.ProbeError):
        probe.check_bench(figures, SUPPLY, tmp_path)


def test_probe_parser_refuses_missing_and_repeated_figures():
    lines = "\n".join(f"{name} = 1.0" for name in probe.FIGURES)
    assert probe.read_figures(lines)["z_set"] == 1.0
    with pytest.raises(probe.ProbeError):
        probe.read_figures(lines.replace("z_final = 1.0", ""))
    with pytest.raises(probe.ProbeError):
        probe.read_figures(lines + "\nz_set = 2.0")
    with pytest.raises(probe.ProbeError):
        probe.read_figures(lines.replace("z_set = 1.0", "z_set = nothing"))


def test_probe_needs_both_stack_nodes(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ys_th22_1 A B Z VDD VSS\nX1 y B pr1 VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(probe.ProbeError):
        probe.y_side_gates(netlist)
