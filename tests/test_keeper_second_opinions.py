import bisect
import hashlib
import os
import shutil
from pathlib import Path

import pytest

from yardsizer import cells, keeper, ngspice, rules, template
from yardsizer.bench import kit, upset
from yardsizer.characterise import logic
from yardsizer.characterise import run as characterisation
from opinion import disagreement

GATE = "ys_th22_1"
POINT = "ys_th22_k24"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2                   # V
LOAD = 20.0                 # fF on Z
EDGE = 0.020                # ns, 0 to 100 %
SETTLE = 1.5                # ns from each input edge to the next
LEAD = 1.0                  # ns before the first edge
STEP = 0.001                # ns, the transient's largest step
ORDERS = (("A", "B"), ("B", "A"))   # each rises in this order, then falls in the same order

# A factor of 2 or a set taken for a reset moves each figure far past these
CYCLE_SHARE = 0.02
EDGE_SHARE = 0.02
ENERGY_SHARE = 0.03
CHARGE_SHARE = 0.05


# THE LOOP'S POINT
@pytest.fixture(scope="module")
def point():
    return next(found for found in keeper.keeper_points(GATE, cells.load()[GATE]) if found.name == POINT)


@pytest.fixture(scope="module")
def cell(point):
    return logic.of_cell(POINT, point.entry)


@pytest.fixture(scope="module")
def corners():
    return characterisation.corners(keeper.LIMITS)


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory, point, corners):
    """The loop's row for the point, and a copy of the netlist that its decks included."""
    kit_rules = rules.load()
    kit_template = template.load_checked(rules=kit_rules)
    keeper.ensure_kit_netlists([GATE])

    folder = tmp_path_factory.mktemp("keeper")
    row = keeper.run_point(point, folder, True, corners, kit_template, kit_rules)
    assert not row.failed, row.error or row.failures

    # Work on a copy, checked against the digest that the loop's decks included: another keeper run may extract
    # the same point again while these tests run.
    netlist = folder / f"{POINT}.spice"
    shutil.copy(keeper.EXTRACTED / f"{POINT}.spice", netlist)
    assert hashlib.sha256(netlist.read_bytes()).hexdigest() == row.digest, \
        f"{keeper.EXTRACTED / f'{POINT}.spice'} changed after the loop's run"
    return row, netlist


@pytest.fixture(scope="module")
def row(loop_run):
    return loop_run[0]


@pytest.fixture(scope="module")
def netlist(loop_run):
    return loop_run[1]


# OUR DATA-NULL CYCLES
def kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    assert path.is_file(), f"{path} is missing"
    return path


def ports(netlist):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == POINT:
            return words[2:]
    raise AssertionError(f"{netlist} has no .subckt {POINT}")


def timeline():
    """(pin, level, start, last of its order) of every input edge (ns), and (order, start, stop) of every cycle."""
    edges, cycles, time = [], [], LEAD
    for order in ORDERS:
        start = time
        for level in (1, 0):
            for pin in order:
                edges.append((pin, level, time, pin == order[-1]))
                time += SETTLE
        cycles.append((order, start, time))
    return edges, cycles


def drive(pin, edges):
    points = ["0 0"]
    for edge_pin, level, start, _ in edges:
        if edge_pin == pin:
            points += [f"{start:.6g}n {(1 - level) * VDD:g}", f"{start + EDGE:.6g}n {level * VDD:g}"]
    return "pwl(" + " ".join(points) + ")"


def cycle_deck(netlist, edges, end):
    nets = {"A": "a", "B": "b", "Z": "z", "VDD": "vdd", "VSS": "0"}
    wired = " ".join(nets[port] for port in ports(netlist))
    return "\n".join([
        f"* {POINT}: DATA-NULL cycles at {LOAD:g} fF, tt, {VDD:g} V, 25 C",
        f".lib {kit_models()} mos_tt",
        ".temp 25",
        f".include {netlist.resolve()}",
        "",
        f"vsupply vdd 0 {VDD:g}",
        f"va a 0 {drive('A', edges)}",
        f"vb b 0 {drive('B', edges)}",
        f"xcell {wired} {POINT}",
        f"cload z 0 {LOAD:g}f",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g}n {end:.6g}n 0 {STEP:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waveforms.txt v(a) v(b) v(z) i(vsupply) i(va) i(vb)",
        ".endc",
        ".end",
        "",
    ])


def read_waveforms(path):
    """{vector: values} of a wrdata file with one time column and a title row."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    assert rows and all(len(values) == len(names) for values in rows), f"{path}: ragged or empty"
    return {name: [values[index] for values in rows] for index, name in enumerate(names)}


def value_at(times, values, at):
    index = min(max(bisect.bisect_left(times, at), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def crossings(times, values, level, start, stop):
    """Every time (s) at which the waveform passes level within [start, stop], by linear interpolation."""
    found = []
    first = max(bisect.bisect_left(times, start), 1)
    for index in range(first, len(times)):
        if times[index - 1] > stop:
            break
        low, high = values[index - 1] - level, values[index] - level
        if low * high < 0 or (high == 0 and low != 0):
            at = times[index - 1] + low / (low - high) * (times[index] - times[index - 1])
            if start <= at <= stop:
                found.append(at)
    return found


def integral(times, values, start, stop):
    """The trapezoid integral of values over [start, stop] (s), its ends interpolated."""
    inner = range(bisect.bisect_right(times, start), bisect.bisect_left(times, stop))
    points = [(start, value_at(times, values, start)), *((times[index], values[index]) for index in inner),
              (stop, value_at(times, values, stop))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


@pytest.fixture(scope="module")
def own(tmp_path_factory, netlist):
    """Set and reset delays (s) and the energy (J) of each of our cycles."""
    edges, cycles = timeline()
    end = cycles[-1][2] + 0.1
    folder = tmp_path_factory.mktemp("cycles")
    ngspice.run(cycle_deck(netlist, edges, end), folder)
    waves = read_waveforms(folder / "waveforms.txt")
    times = waves["time"]
    half = VDD / 2

    # Z switches on the last input of each order alone
    delays = {"set": [], "reset": []}
    for pin, level, start, last in edges:
        window = (start * 1e-9, (start + SETTLE) * 1e-9)
        inputs = crossings(times, waves[f"v({pin.lower()})"], half, *window)
        output = crossings(times, waves["v(z)"], half, *window)
        assert len(inputs) == 1, f"{pin} {'rises' if level else 'falls'} at {start:g} ns: {len(inputs)} crossings"
        assert len(output) == (1 if last else 0), \
            f"{pin} {'rises' if level else 'falls'} at {start:g} ns: Z crosses VDD/2 {len(output)} times"
        settled = value_at(times, waves["v(z)"], window[1])
        rail = level * VDD if last else (1 - level) * VDD
        assert abs(settled - rail) < 0.05 * VDD, f"Z at {settled:.4g} V at {window[1] * 1e9:g} ns, not {rail:g} V"
        if last:
            delays["set" if level else "reset"].append(output[0] - inputs[0])

    # An input counts from its rise to its fall; each source gives the negative of its branch current
    energies = {}
    for order, start, stop in cycles:
        charge = -integral(times, waves["i(vsupply)"], start * 1e-9, stop * 1e-9)
        for pin in order:
            rise, fall = (at for edge_pin, _, at, _ in edges if edge_pin == pin and start <= at < stop)
            charge -= integral(times, waves[f"i(v{pin.lower()})"], rise * 1e-9, fall * 1e-9)
        energies[" ".join(order)] = VDD * charge
    return delays, energies


def loop_figure(row, kind):
    key = f"kit.{kind}_{LOAD:g}ff@{TYPICAL}"
    assert key in row.figures, f"the loop's row has no {key}"
    return row.figures[key]


def test_our_orders_are_the_bench_full_cycles(cell):
    full = [sequence for load, group in kit.runs(cell) if load == LOAD for sequence in group]
    assert full == [(order, order) for order in ORDERS]


def test_the_cycle_time_agrees(row, own):
    delays, _ = own
    ours = (max(delays["set"]) + max(delays["reset"])) * 1e12
    bench = loop_figure(row, "cycle_ps")
    print(f"\n{POINT} cycle at {LOAD:g} fF, {TYPICAL}: loop {bench:.2f} ps, ours {ours:.2f} ps "
          f"(sets {[round(delay * 1e12, 2) for delay in delays['set']]} ps, "
          f"resets {[round(delay * 1e12, 2) for delay in delays['reset']]} ps)")
    problem = disagreement(bench, ours, CYCLE_SHARE)
    assert problem is None, problem


def test_the_worst_edge_agrees_and_the_edges_are_not_swapped(row, own):
    delays, _ = own
    worst_set, worst_reset = max(delays["set"]), max(delays["reset"])
    ours = max(worst_set, worst_reset) * 1e12
    bench = loop_figure(row, "worst_ps")
    print(f"\n{POINT} worst edge at {LOAD:g} fF: loop {bench:.2f} ps, ours {ours:.2f} ps "
          f"({'reset' if worst_reset >= worst_set else 'set'})")
    problem = disagreement(bench, ours, EDGE_SHARE)
    assert problem is None, problem

    # The cycle less the worst edge is the other kind's worst edge
    other = min(worst_set, worst_reset) * 1e12
    implied = loop_figure(row, "cycle_ps") - bench
    print(f"the other edge: loop {implied:.2f} ps implied, ours {other:.2f} ps")
    problem = disagreement(implied, other, EDGE_SHARE)
    assert problem is None, problem


def test_the_cycle_energy_agrees(row, own):
    _, energies = own
    ours = max(energies.values()) * 1e15
    bench = loop_figure(row, "energy_fj")
    print(f"\n{POINT} worst cycle energy at {LOAD:g} fF: loop {bench:.3f} fJ, ours {ours:.3f} fJ "
          f"({', '.join(f'{order}: {value * 1e15:.3f}' for order, value in energies.items())} fJ)")
    problem = disagreement(bench, ours, ENERGY_SHARE)
    assert problem is None, problem


# CRITICAL CHARGE FROM THE SECOND BRACKET
@pytest.fixture(scope="module")
def second_charges(tmp_path_factory, netlist, cell, corners):
    typical = corners[0]
    assert typical.name == TYPICAL
    found = upset.critical_charges(keeper.header(typical), netlist, POINT, cell, typical.vdd,
                                   tmp_path_factory.mktemp("upset"), bracket=upset.SECOND)
    by_level = {}
    for hold, search in found:
        assert search.miss is None, f"{hold.title()}: {search.miss}"
        by_level.setdefault(upset.node_level("Y", hold.state, cell), {})[hold.title()] = search.charge
    return {level: upset.least(charges)[1] for level, charges in by_level.items()}


@pytest.mark.parametrize("level", [0, 1])
def test_the_critical_charge_agrees(row, second_charges, level):
    key = f"qcrit_y{level}_fc"
    assert key in row.figures, f"the loop's row has no {key}"
    bench, ours = row.figures[key], second_charges[level]
    print(f"\n{POINT} critical charge of Y at {level}: loop {bench:.3f} fC from {upset.FIRST}, "
          f"ours {ours:.3f} fC from {upset.SECOND}")
    problem = disagreement(bench, ours, CHARGE_SHARE)
    assert problem is None, problem


# WHAT THE CHECKS REFUSE
@pytest.mark.parametrize("share", [CYCLE_SHARE, EDGE_SHARE, ENERGY_SHARE, CHARGE_SHARE])
def test_a_doubled_or_halved_figure_is_refused(share):
    assert disagreement(100.0, 100.0, share) is None
    for factor in (2.0, 0.5):
        assert disagreement(factor * 100.0, 100.0, share) is not None


@pytest.mark.parametrize("bench, own", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_a_figure_that_is_not_positive_is_refused(bench, own):
    assert disagreement(bench, own, CYCLE_SHARE) is not None


def test_crossings_and_integral_on_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0]
    assert crossings(times, values, 0.5, 0.0, 4.0) == pytest.approx([1.5, 3.5])
    assert crossings(times, values, 0.5, 2.0, 3.0) == []
    assert integral(times, values, 0.0, 4.0) == pytest.approx(2.0)
    assert integral(times, values, 1.5, 2.5) == pytest.approx(0.875)
