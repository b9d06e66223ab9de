from pathlib import Path

import pytest

from yardsizer import keeper, ngspice
from yardsizer.bench import common, stimulus, upset
from yardsizer.characterise import run as characterisation
from opinion import disagreement

CELL = "ys_th22_1"
NETLIST = characterisation.EXTRACTED / f"{CELL}.spice"
CHARGE = 10.0               # fC of the one sensed run
CHARGE_SHARE = 0.01
MARGIN = 0.03               # the separate deck holds 3 % under the bench's charge and upsets 3 % over it
# Least move of the node away from its rail during a 10 fC pulse: Z at 0, driven by the output NMOS, moves 94 mV
SWING = 0.05                # V

# The separate deck: Z of ys_th22_1 at 1 with A high and B low, reached by single-input edges
RAISE_A = 0.3               # ns
RAISE_B = 1.3
LOWER_B = 2.3
PULSE = 3.3
JUDGED = PULSE + 2.0
TAU_RISE = 5e-12            # s
TAU_FALL = 50e-12


@pytest.fixture(scope="module")
def typical():
    corner = characterisation.corners()[0]
    assert corner.process == "tt"
    return corner


@pytest.fixture(scope="module")
def logic():
    return stimulus.cell_logic(CELL)


# CHARGE OF ONE RUN, FROM ITS SENSE SOURCE
@pytest.mark.parametrize("node, state", [("Y", 0), ("Y", 1), ("Z", 0), ("Z", 1)])
def test_the_sensed_charge_is_the_nominal_charge(tmp_path, typical, logic, node, state):
    hold = upset.Hold({"A": 1, "B": 0}, state, node)
    text, names = upset.deck("one sensed run", keeper.header(typical), NETLIST, CELL, logic, [hold], [CHARGE],
                             typical.vdd)

    # The node must move away from its rail during the pulse, which a swapped source would not do.
    level = upset.node_level(node, state, logic)
    probe = "v(u0_z)" if node == "Z" else "v(x0.y)"
    _, pulse = upset.timeline(logic, hold)
    kind = "min" if level else "max"
    extra = f"meas tran swing {kind} {probe} from={pulse:.6g}n to={pulse + 0.3:.6g}n"
    text = text.replace("set numdgt=10", f"{extra}\nset numdgt=10").replace("print q0", "print q0\nprint swing")
    figures = common.run_deck(text, tmp_path, [*names, "swing"])

    sensed = figures["q0"] * 1e15
    print(f"\n{node} at {level}: sensed {sensed:.4f} fC of {CHARGE:g} fC, node went to {figures['swing']:.3f} V")
    problem = disagreement(sensed, CHARGE, CHARGE_SHARE)
    assert problem is None, problem
    if level:
        assert figures["swing"] < typical.vdd - SWING
    else:
        assert figures["swing"] > SWING


def test_the_peak_current_by_hand():
    # 10 fC over 50 ps - 5 ps
    assert upset.peak_current(CHARGE) == pytest.approx(10e-15 / 45e-12)


# ONE CRITICAL CHARGE AGAINST A DECK OF ITS OWN
@pytest.fixture(scope="module")
def bench_charge(tmp_path_factory, typical, logic):
    found = upset.critical_charges(keeper.header(typical), NETLIST, CELL, logic, typical.vdd,
                                   tmp_path_factory.mktemp("bench"), ("Z",), upset.FIRST)
    for hold, search in found:
        if hold.state == 1 and hold.vector == {"A": 1, "B": 0}:
            assert search.miss is None, search.miss
            return search.charge
    raise AssertionError("the bench searched no hold with A high, B low and Z at 1")


def own_deck(typical, charge_fc):
    vdd = typical.vdd
    amplitude = charge_fc * 1e-15 / (TAU_FALL - TAU_RISE)
    start = PULSE * 1e-9
    return "\n".join([
        "* Z of ys_th22_1 at 1, A high, B low, charge drawn out by a behavioural source",
        keeper.header(typical).rstrip(),
        f".include {NETLIST}",
        ".option method=gear reltol=1e-4 abstol=1e-14",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"va a 0 pwl(0 0 {RAISE_A}n 0 {RAISE_A + 0.02}n {vdd})",
        f"vb b 0 pwl(0 0 {RAISE_B}n 0 {RAISE_B + 0.02}n {vdd} {LOWER_B}n {vdd} {LOWER_B + 0.02}n 0)",
        f"xcell a b z vdd vss {CELL}",
        "cload z 0 5f",
        f"bstrike z 0 i = time > {start} ? {amplitude} * (exp(-(time - {start}) / {TAU_FALL}) - "
        f"exp(-(time - {start}) / {TAU_RISE})) : 0",
        ".control",
        "set num_threads=1",
        f"tran 1p {JUDGED + 0.05}n 0 5p",
        f"meas tran held find v(z) at={PULSE - 0.05}n",
        f"meas tran judged find v(z) at={JUDGED}n",
        "set numdgt=10",
        "print held",
        "print judged",
        ".endc",
        ".end",
        ""])


def own_verdict(folder, typical, charge_fc):
    output = ngspice.run(own_deck(typical, charge_fc), folder)
    figures = ngspice.read_figures(output, ["held", "judged"])
    assert figures["held"] > 0.98 * typical.vdd, f"Z is at {figures['held']:.4g} V before the pulse"
    return figures["judged"] < typical.vdd / 2


def test_the_critical_charge_against_its_own_deck(tmp_path, typical, bench_charge):
    below, above = bench_charge * (1 - MARGIN), bench_charge * (1 + MARGIN)
    held = not own_verdict(tmp_path / "below", typical, below)
    upset_seen = own_verdict(tmp_path / "above", typical, above)
    print(f"\nZ at 1 with A high: bench {bench_charge:.3f} fC; own deck holds at {below:.3f} fC: {held}, "
          f"upsets at {above:.3f} fC: {upset_seen}")
    assert held and upset_seen
