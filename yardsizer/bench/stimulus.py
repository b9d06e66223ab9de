from dataclasses import dataclass, field
from itertools import permutations
from pathlib import Path

from yardsizer.bench import common
from yardsizer.characterise import deck as characterise_deck

EDGE = common.EDGE
LEAD = 1.0               # ns from the operating point to the first edge
BAND = common.BAND
NS = 1e-9


class JudgeError(common.BenchError):
    pass


@dataclass(frozen=True)
class Step:
    """One input edge of a case: the gate's inputs after it, the reference state after it, and its window (ns)."""
    start: float
    vector: dict
    state: int
    window: float
    label: str


@dataclass
class Case:
    name: str
    logic: object
    vector: dict              # inputs at the operating point
    state: int                # state that they settle to
    steps: list = field(default_factory=list)

    def add(self, vector, window, label):
        start = self.steps[-1].start + self.steps[-1].window if self.steps else LEAD
        before = self.steps[-1].state if self.steps else self.state
        self.steps.append(Step(start, dict(vector), self.logic.next_state(vector, before), window, label))

    @property
    def end(self):
        last = self.steps[-1]
        return last.start + last.window


def case(name, logic, vector, state):
    if logic.next_state(vector, state) != state:
        raise JudgeError(f"{logic.name}: {vector} does not hold state {state}")
    return Case(name, logic, dict(vector), state)


# CASES OF THE HYSTERESIS BENCH
def set_after(logic, order):
    """The inputs of order raised one at a time from every input low, up to the one that sets the gate."""
    vector = {pin: 0 for pin in logic.inputs}
    for count, pin in enumerate(order, 1):
        vector[pin] = 1
        if logic.next_state(vector, 0):
            return tuple(order[:count])
    raise JudgeError(f"{logic.name}: raising {''.join(order)} never sets it")


def one_at_a_time(made, vector, pins, level, switch, hold):
    """Single-input edges of pins to level; the edge before the last is held for hold ns."""
    vector = dict(vector)
    for count, pin in enumerate(pins, 1):
        vector[pin] = level
        made.add(vector, hold if count == len(pins) - 1 else switch, f"{pin} {'rises' if level else 'falls'}")
    return vector


def hysteresis_cases(logic, switch, hold):
    """Both stored states, every order of single-input edges in which the output must hold.

    A case for Z = 1 starts from every input low, raises them all at once so that every reset device turns off
    before Y falls (its stack's inner nodes are trapped near VDD), lowers them one at a time in one order and
    holds before the last. A case for Z = 0 starts from every input high, lowers them all at once (the set
    network's inner nodes are trapped near VSS), and raises them one at a time up to the input that sets it,
    then the rest together.
    """
    low = {pin: 0 for pin in logic.inputs}
    high = {pin: 1 for pin in logic.inputs}
    cases = []
    for order in permutations(logic.inputs):
        made = case("f" + "".join(order).lower(), logic, low, 0)
        made.add(high, switch, "every input rises")
        one_at_a_time(made, high, order, 0, switch, hold)
        cases.append(made)

    prefixes = []
    for order in permutations(logic.inputs):
        prefix = set_after(logic, order)
        if prefix not in prefixes:
            prefixes.append(prefix)
    for prefix in prefixes:
        made = case("r" + "".join(prefix).lower(), logic, high, 1)
        made.add(low, switch, "every input falls")
        vector = one_at_a_time(made, low, prefix, 1, switch, hold)
        if any(not level for level in vector.values()):
            made.add(high, switch, "the rest rise")
        made.add(low, switch, "every input falls")
        cases.append(made)
    return cases


# CASES OF THE CONTENTION BENCH
def product_cases(logic, window):
    """A set through each product of the set network alone, from every input low, and the reset after it."""
    low = {pin: 0 for pin in logic.inputs}
    cases = []
    for product in logic.gate.set_products:
        pins = [pin for pin in logic.inputs if pin in product]
        made = case("p" + "".join(pins).lower(), logic, low, 0)
        made.add({**low, **{pin: 1 for pin in pins}}, window, f"{''.join(pins)} rise")
        made.add(low, window, f"{''.join(pins)} fall")
        cases.append(made)
    return cases


# DECK
def node(index, pin):
    return f"c{index}_{pin.lower()}"


def pwl(case, logic, pin, vdd):
    levels = logic.pin_levels(case.vector)
    points = [(0.0, levels[pin] * vdd)]
    for step in case.steps:
        following = logic.pin_levels(step.vector)[pin] * vdd
        if following != points[-1][1]:
            points += [(step.start, points[-1][1]), (step.start + EDGE, following)]
    return characterise_deck.pwl(points)


def measure_name(index, number, pin, what):
    return f"{what}{index}_{number}_{pin.lower()}"


def write_deck(title, header, netlist, name, logic, cases, vdd, load_ff, max_step, waveform=None):
    """One transient with an instance of the cell for each case, each with its own sources and load.

    Returns the deck, the names of the figures that it prints, and the crossings that may be missed.
    """
    ports = characterise_deck.subcircuit_ports(netlist, name)
    outputs = [pin for pin, _ in logic.outputs]
    wanted = {*logic.pins, *outputs, "VDD", "VSS"}
    if set(ports) != wanted or len(ports) != len(wanted):
        raise common.BenchError(f"{netlist}: {name} has ports {' '.join(ports)}, not {' '.join(sorted(wanted))}")
    end = max(made.end for made in cases)
    lines = [f"* {title}", header.rstrip(), f".include {Path(netlist).resolve()}", characterise_deck.OPTIONS, "",
             "* SUPPLIES", f"vdd vdd 0 {vdd:g}", "vss vss 0 0", ""]
    for index, made in enumerate(cases):
        lines.append(f"* CASE {index}: {made.name}")
        for pin in logic.pins:
            lines.append(f"v{node(index, pin)} {node(index, pin)} 0 {pwl(made, logic, pin, vdd)}")
        wired = [node(index, port) if port not in ("VDD", "VSS") else port.lower() for port in ports]
        lines.append(f"x{index} {' '.join(wired)} {name}")
        for pin in outputs:
            lines.append(f"cl{node(index, pin)} {node(index, pin)} 0 {load_ff:g}f")
        lines.append("")

    names, missable, measures = [], [], []
    for index, made in enumerate(cases):
        before = logic.output_levels(made.state)
        for number, step in enumerate(made.steps):
            after = logic.output_levels(step.state)
            start, stop = step.start, step.start + step.window
            for pin in outputs:
                voltage = f"v({node(index, pin)})"
                if after[pin] != before[pin]:
                    crossing = measure_name(index, number, pin, "t")
                    missable.append(crossing)
                    measures += [f"let {crossing} = {common.NOT_CROSSED:g}",
                                 f"meas tran {crossing} when {voltage}={vdd / 2:.6g} cross=1 from={start:.6g}n "
                                 f"to={stop:.6g}n"]
                    names.append(crossing)
                else:
                    extreme = measure_name(index, number, pin, "m")
                    kind = "min" if after[pin] else "max"
                    measures.append(f"meas tran {extreme} {kind} {voltage} from={start:.6g}n to={stop:.6g}n")
                    names.append(extreme)
                level = measure_name(index, number, pin, "v")
                measures.append(f"meas tran {level} find {voltage} at={stop:.6g}n")
                names.append(level)
            before = after

    # print, not echo, because echo keeps five digits: 10 ps of a crossing at 100 ns
    lines += [".control", "set num_threads=1", f"tran 1p {end + 0.1:.6g}n 0 {max_step:g}n", *measures,
              "set numdgt=10"]
    lines += [f"print {figure}" for figure in names]
    if waveform is not None:
        probes = " ".join(f"v({node(index, pin)})" for index in range(len(cases)) for pin in (*logic.pins, *outputs))
        lines.append(f"wrdata {waveform} {probes}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, missable


# JUDGING
@dataclass
class Edge:
    case: str
    label: str
    direction: str        # "set" or "reset"
    delay: float | None   # ns to the later output, None where one did not cross in the window


@dataclass
class Verdict:
    faults: list = field(default_factory=list)
    edges: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def worst(self, direction=None):
        """The longest delay over the edges of a direction, or of both; None where any edge did not switch."""
        chosen = [edge for edge in self.edges if direction in (None, edge.direction)]
        if not chosen or any(edge.delay is None for edge in chosen):
            return None
        return max(edge.delay for edge in chosen)


def judge(figures, logic, cases, vdd):
    """Faults and switching edges of a deck's figures, against the reference model."""
    verdict = Verdict()
    band = BAND * vdd
    outputs = [pin for pin, _ in logic.outputs]
    for index, made in enumerate(cases):
        before = logic.output_levels(made.state)
        for number, step in enumerate(made.steps):
            after = logic.output_levels(step.state)
            where = f"{made.name}, step {number} ({step.label})"
            crossings = []
            for pin in outputs:
                rail = after[pin] * vdd
                level = figures[measure_name(index, number, pin, "v")]
                if abs(level - rail) > band:
                    verdict.faults.append(f"{where}: {pin} at {level:.3f} V at the end of its {step.window:g} ns "
                                          f"window, not within {BAND:.0%} of {rail:g} V")
                if after[pin] != before[pin]:
                    crossing = common.crossing(figures[measure_name(index, number, pin, "t")])
                    if crossing is None:
                        verdict.faults.append(f"{where}: {pin} did not cross {vdd / 2:g} V within its "
                                              f"{step.window:g} ns window")
                    crossings.append(crossing)
                else:
                    extreme = figures[measure_name(index, number, pin, "m")]
                    if abs(extreme - rail) > band:
                        verdict.faults.append(f"{where}: {pin} held at {after[pin]} reached {extreme:.3f} V, "
                                              f"past {BAND:.0%} of the supply")
            if crossings:
                delay = None if None in crossings else max(crossings) / NS - (step.start + EDGE / 2)
                direction = "set" if step.state else "reset"
                verdict.edges.append(Edge(made.name, step.label, direction, delay))
            before = after
    return verdict


def weight(cases):
    """How much a transient of these cases costs, roughly: instances times length."""
    return len(cases) * max(made.end for made in cases)


def run_cases(title, header, netlist, name, logic, cases, vdd, load_ff, max_step, folder, waveform=None):
    text, names, missable = write_deck(title, header, netlist, name, logic, cases, vdd, load_ff, max_step, waveform)
    figures = common.run_deck(text, folder, names, missable)
    return judge(figures, logic, cases, vdd)


def cell_logic(name):
    from yardsizer import cells
    from yardsizer.characterise import logic

    entry = cells.cell(name)
    if entry.get("style") not in ("semi-static", "differential"):
        raise common.BenchError(f"{name} holds no state")
    return logic.of_cell(name, entry)


def state_holding(netlist):
    """Names of the state-holding cells that the netlist holds, in its order."""
    from yardsizer import cells

    table = cells.read()
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in table:
            if table[words[1]].get("style") in ("semi-static", "differential"):
                found.append(words[1])
    if not found:
        raise common.BenchError(f"{netlist} holds no state-holding cell of the cell table")
    return found

