"""Critical charge of each storage node by two bisections (architecture, Upset tolerance).

A double-exponential current, 5 ps rise and 50 ps fall, goes into the node in each hold state of the cell:
drawn out of a node at 1, pushed into a node at 0. An upset is the stored value on the wrong side of half the
supply AFTER ns past the pulse. Both ends of a bracket run first; the top must upset and the bottom must not,
else the node is a miss and has no figure. The search halves the bracket on a log scale until its ends are within
STOP of each other and gives their geometric mean. Every node and hold state of a cell runs in one deck, an instance each, so that
one bisection step is one ngspice run; the second bisection, from its own bracket, runs in decks of its own.
"""
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from yardsizer.bench import common, stimulus
from yardsizer.characterise import deck as characterise_deck

RISE = 0.005                # ns, time constant of the pulse's rise
FALL = 0.050                # ns, and of its fall
LEAD = 0.2                  # ns from the operating point, every input low, to the first edge
SETTLE = 0.5                # ns after each input edge before the next, and before the pulse
EDGES = 2                   # input edges before every pulse
AFTER = 2.0                 # ns from the pulse to the judgement
MAX_STEP = 0.005            # ns
STOP = 1.005                # the search ends when the bracket's ends are this close
FIRST = (1.0, 1000.0)       # fC, the bracket of the first bisection
SECOND = (0.5, 300.0)       # fC, a different bracket for the second opinion
CHARGE_TOLERANCE = 0.05     # the charge that the sense source sees, against the nominal one
LOAD = 5.0                  # fF on each output
BRACKETS = (("first", FIRST), ("second", SECOND))
# The storage nodes of each style; the first output is the stored value that is judged.
STORAGE = {"semi-static": ("Y", "Z"), "differential": ("Z", "Z_N")}
EDGE = common.EDGE
# The stored value must be this close to its rail, as a share of the supply, before the pulse. In a local run of
# the searches before commit ce590d0, every hold of the library sat within 2 mV of it after SETTLE at ss, 1.08 V,
# 125 C.
SETTLED = 0.02


class UpsetError(common.BenchError):
    pass


# PULSE
def peak_current(charge_fc):
    """Peak (A) of the double exponential I0 (exp(-t/FALL) - exp(-t/RISE)) that carries charge_fc: its integral
    is I0 (FALL - RISE)."""
    if not charge_fc > 0:
        raise UpsetError(f"a charge of {charge_fc!r} fC is not positive")
    return charge_fc * 1e-15 / ((FALL - RISE) * 1e-9)


# BISECTION
@dataclass
class Search:
    """One node's bisection: its bracket, its runs, and its charge or the reason that it has none."""
    low: float
    high: float
    runs: int = 0
    charge: float | None = None
    miss: str | None = None

    @property
    def done(self):
        return self.charge is not None or self.miss is not None


def bisect(probe, brackets, stop=STOP):
    """Bisect every bracket at once on a log scale.

    probe takes {key: charge (fC)} and returns {key: True where it upset}. Both ends of each bracket run first.
    Returns {key: Search}.
    """
    if not stop > 1:
        raise UpsetError(f"a stop ratio of {stop!r} never ends")
    searches = {}
    for key, (low, high) in brackets.items():
        if not 0 < low < high:
            raise UpsetError(f"{key}: the bracket {low!r} to {high!r} fC is not two rising positive charges")
        searches[key] = Search(low, high)

    def ask(charges):
        found = probe(charges)
        if set(found) != set(charges):
            raise UpsetError(f"the probe answered for {sorted(map(str, found))}, not {sorted(map(str, charges))}")
        for key in charges:
            if not isinstance(found[key], bool):
                raise UpsetError(f"{key}: the probe's answer {found[key]!r} is neither upset nor held")
            searches[key].runs += 1
        return found

    tops = ask({key: search.high for key, search in searches.items()})
    for key, upset in tops.items():
        if not upset:
            searches[key].miss = f"no upset at the top of the bracket, {searches[key].high:g} fC"
    live = {key: search.low for key, search in searches.items() if not search.done}
    if live:
        for key, upset in ask(live).items():
            if upset:
                searches[key].miss = f"an upset already at the bottom of the bracket, {searches[key].low:g} fC"
    while True:
        live = {key: search for key, search in searches.items() if not search.done}
        for key, search in list(live.items()):
            if search.high / search.low <= stop:
                search.charge = math.sqrt(search.low * search.high)
                del live[key]
        if not live:
            return searches
        middles = {key: math.sqrt(search.low * search.high) for key, search in live.items()}
        for key, upset in ask(middles).items():
            if upset:
                live[key].high = middles[key]
            else:
                live[key].low = middles[key]


def least(charges):
    """The least charge of {key: fC} and its key; a missing or non-positive charge fails."""
    if not charges:
        raise UpsetError("no critical charge to take the least of")
    for key, value in charges.items():
        if value is None or not value > 0:
            raise UpsetError(f"{key}: critical charge {value!r} is not a positive charge")
    key = min(charges, key=lambda found: (charges[found], str(found)))
    return key, charges[key]


# HOLD STATES AND THE DECK
def hold_states(logic):
    """(vector, state) of every input vector that neither sets nor resets, in each state it holds."""
    found = []
    for vector, state in logic.states():
        if logic.next_state(vector, 1 - state) == 1 - state:
            found.append((vector, state))
    if not found:
        raise UpsetError(f"{logic.name} has no hold state")
    return found


def node_level(node, state, logic):
    """The level of a storage node in a state: Y is the output's complement, an output its Liberty level."""
    if node.upper() == "Y":
        return 1 - state
    levels = logic.output_levels(state)
    if node not in levels:
        raise UpsetError(f"{logic.name}: no storage node {node}")
    return levels[node]


def has_node(netlist, name, node):
    """Whether the subcircuit's devices touch the net."""
    inside, found = False, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "XxMmCcRr" and node.lower() in (word.lower() for word in words[1:]):
            found = True
    return found


@dataclass
class Hold:
    """One instance of the deck: a hold state and the node that the pulse hits."""
    vector: dict
    state: int
    node: str

    def title(self):
        pins = " ".join(self.vector)
        levels = " ".join(str(level) for level in self.vector.values())
        return f"{self.node} in state {self.state} with {pins} at {levels}"


def instance_node(index, pin):
    return f"u{index}_{pin.lower()}"


def approach(logic, hold):
    """Input vectors that take the cell from every input low to the hold, several inputs an edge: the hold's
    inputs into state 0, or every input high (a set) and then the hold's inputs into state 1."""
    vector, state = logic.start()
    if state != 0:
        raise UpsetError(f"{logic.name}: every input low leaves it in state {state}, not 0")
    path = [hold.vector] if hold.state == 0 else [{pin: 1 for pin in logic.inputs}, hold.vector]
    for vector in path:
        state = logic.next_state(vector, state)
    if state != hold.state:
        raise UpsetError(f"{logic.name}: {hold.title()} is not reached by way of every input high")
    return path


def timeline(logic, hold):
    """Input edges (ns, vector) into the hold state and the pulse time, which is the same for every hold: a hold
    reached in one edge waits one SETTLE longer."""
    path = approach(logic, hold)
    if len(path) > EDGES:
        raise UpsetError(f"{logic.name}: {hold.title()} takes {len(path)} edges, more than {EDGES}")
    time = LEAD + SETTLE * (EDGES - len(path))
    times = []
    for vector in path:
        times.append((time, vector))
        time += SETTLE
    return times, time


def deck(title, header, netlist, name, logic, holds, charges, vdd):
    """One transient with an instance for each hold; returns the deck and the names of its figures."""
    ports = characterise_deck.subcircuit_ports(netlist, name)
    outputs = [pin for pin, _ in logic.outputs]
    wanted = {*logic.pins, *outputs, "VDD", "VSS"}
    if set(ports) != wanted or len(ports) != len(wanted):
        raise UpsetError(f"{netlist}: {name} has ports {' '.join(ports)}, not {' '.join(sorted(wanted))}")
    watched = outputs[0]
    lines = [f"* {title}", header.rstrip(), f".include {Path(netlist).resolve()}", characterise_deck.OPTIONS, "",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", ""]
    names, measures, end = [], [], 0.0
    for index, (hold, charge) in enumerate(zip(holds, charges)):
        if not has_node(netlist, name, hold.node):
            raise UpsetError(f"{netlist}: {name} has no net {hold.node}")
        times, pulse = timeline(logic, hold)
        end = max(end, pulse + AFTER)
        lines.append(f"* INSTANCE {index}: {hold.title()}, {charge:.9g} fC")
        levels = logic.pin_levels(logic.start()[0])
        for pin in logic.pins:
            points = [(0.0, levels[pin] * vdd)]
            for time, vector in times:
                following = logic.pin_levels(vector)[pin] * vdd
                if following != points[-1][1]:
                    points += [(time, points[-1][1]), (time + EDGE, following)]
            lines.append(f"v{instance_node(index, pin)} {instance_node(index, pin)} 0 {characterise_deck.pwl(points)}")
        wired = [instance_node(index, port) if port not in ("VDD", "VSS") else port.lower() for port in ports]
        lines.append(f"x{index} {' '.join(wired)} {name}")
        for pin in outputs:
            lines.append(f"c{instance_node(index, pin)} {instance_node(index, pin)} 0 {LOAD:g}f")
        # The source pushes charge into a node at 0 and draws it out of a node at 1, through a sense source.
        # A port is reached by the instance's own net, an inner node by its path.
        port = next((found for found in ports if found.lower() == hold.node.lower()), None)
        target = instance_node(index, port) if port else f"x{index}.{hold.node.lower()}"
        sense = f"s{index}"
        pulse_text = f"exp(0 {peak_current(charge):.9g} {pulse:.9g}n {RISE:g}n {pulse:.9g}n {FALL:g}n)"
        if node_level(hold.node, hold.state, logic):
            lines += [f"iq{index} {sense} 0 {pulse_text}", f"vq{index} {target} {sense} 0"]
        else:
            lines += [f"iq{index} 0 {sense} {pulse_text}", f"vq{index} {sense} {target} 0"]
        lines.append("")
        probe = f"v({instance_node(index, watched)})"
        measures += [f"meas tran b{index} find {probe} at={pulse - 0.05:.9g}n",
                     f"meas tran a{index} find {probe} at={pulse + AFTER:.9g}n",
                     f"meas tran q{index} integ i(vq{index}) from={pulse:.9g}n to={pulse + AFTER:.9g}n"]
        names += [f"b{index}", f"a{index}", f"q{index}"]
    lines += [".control", "set num_threads=1", f"tran 1p {end + 0.05:.9g}n 0 {MAX_STEP:g}n", *measures,
              "set numdgt=10", *(f"print {label}" for label in names), ".endc", ".end", ""]
    return "\n".join(lines), names


def verdicts(figures, logic, holds, charges, vdd):
    """True for each instance that upset: its output read at half the supply AFTER ns past the pulse. The output
    must sit within SETTLED of its rail before the pulse, and the sense source must see the nominal charge."""
    watched, sense = logic.outputs[0]
    found = []
    for index, (hold, charge) in enumerate(zip(holds, charges)):
        stored = hold.state if sense > 0 else 1 - hold.state
        before, after = figures[f"b{index}"], figures[f"a{index}"]
        if abs(before - stored * vdd) > SETTLED * vdd:
            raise UpsetError(f"{logic.name}, {hold.title()}: {watched} is at {before:.4g} V before the pulse, "
                             f"not at {stored * vdd:g} V")
        delivered = abs(figures[f"q{index}"]) * 1e15
        if abs(delivered / charge - 1) > CHARGE_TOLERANCE:
            raise UpsetError(f"{logic.name}, {hold.title()}: the sense source saw {delivered:.4g} fC of a "
                             f"{charge:.4g} fC pulse")
        found.append(abs(after - stored * vdd) > vdd / 2)
    return found


@dataclass
class Probe:
    """Runs one deck for each bisection step, in folder/step_N; keeps each deck as run."""
    title: str
    header: str
    netlist: Path
    name: str
    logic: object
    holds: list
    vdd: float
    folder: Path
    count: int = 0

    def __call__(self, charges):
        keys = list(charges)
        holds = [self.holds[key] for key in keys]
        values = [charges[key] for key in keys]
        text, names = deck(self.title, self.header, self.netlist, self.name, self.logic, holds, values, self.vdd)
        folder = Path(self.folder) / f"step_{self.count:02d}"
        self.count += 1
        figures = common.run_deck(text, folder, names)
        return dict(zip(keys, verdicts(figures, self.logic, holds, values, self.vdd)))


NODE_LINE = re.compile(r"^[A-Za-z]\w*$")


def critical_charges(header, netlist, name, logic, vdd, folder, nodes=("Y",), bracket=FIRST, stop=STOP):
    """[(Hold, Search)] of each node in every hold state."""
    if not nodes:
        raise UpsetError(f"{name}: no storage node to search")
    for node in nodes:
        if not NODE_LINE.match(node):
            raise UpsetError(f"{node!r} is not a net name")
    holds = [Hold(vector, state, node) for node in nodes for vector, state in hold_states(logic)]
    probe = Probe(f"{name}: critical charge of {' and '.join(nodes)}", header, Path(netlist), name, logic, holds, vdd,
                  Path(folder))
    searches = bisect(probe, {index: bracket for index in range(len(holds))}, stop)
    return [(holds[index], searches[index]) for index in range(len(holds))]


# BOTH BISECTIONS OF EVERY CELL
def storage_nodes(name):
    from yardsizer import cells

    style = cells.cell(name).get("style")
    if style not in STORAGE:
        raise UpsetError(f"{name} is {style or 'of no style'}, which stores nothing")
    return STORAGE[style]


def disagreement(first, second):
    """How far apart two critical charges are, in % of the smaller."""
    for value in (first, second):
        if value is None or not value > 0 or not math.isfinite(value):
            raise UpsetError(f"a critical charge of {value!r} fC can't be compared")
    return 100.0 * (max(first, second) / min(first, second) - 1)


@dataclass
class Node:
    """A storage node in one hold state, with both bisections."""
    hold: Hold
    first: Search
    second: Search

    def misses(self):
        return [f"{self.hold.title()}: {search.miss} ({label} bracket)"
                for label, search in (("first", self.first), ("second", self.second)) if search.miss]

    @property
    def charge(self):
        """The lesser of the two bisections' charges, or None where either missed."""
        if self.first.charge is None or self.second.charge is None:
            return None
        return min(self.first.charge, self.second.charge)

    @property
    def disagreement(self):
        return None if self.charge is None else disagreement(self.first.charge, self.second.charge)


def survey(header, netlists, vdd, folder, workers=common.WORKERS):
    """{name: [Node]} of every storage node and hold state of each cell of {name: netlist}, both bisections."""
    names = list(netlists)
    jobs, sizes = [], []
    for name in names:
        logic = stimulus.cell_logic(name)
        nodes = storage_nodes(name)
        for label, bracket in BRACKETS:
            jobs.append((critical_charges, (header, netlists[name], name, logic, vdd, Path(folder) / f"{name}_{label}",
                                            nodes, bracket)))
            sizes.append(len(nodes) * len(hold_states(logic)))
    found = common.run_all(jobs, workers, sizes)
    nodes_of = {}
    for index, name in enumerate(names):
        first, second = found[2 * index], found[2 * index + 1]
        if [hold for hold, _ in first] != [hold for hold, _ in second]:
            raise UpsetError(f"{name}: the two bisections searched different holds")
        nodes_of[name] = [Node(hold, one, other) for (hold, one), (_, other) in zip(first, second)]
    return nodes_of


def cell_figures(nodes):
    """(worst disagreement %, least critical charge fC, misses) over a cell's nodes; no figures where any missed."""
    if not nodes:
        raise UpsetError("no storage node was searched")
    missed = [text for node in nodes for text in node.misses()]
    if missed:
        return None, None, missed
    worst = max(node.disagreement for node in nodes)
    _, charge = least({node.hold.title(): node.charge for node in nodes})
    return worst, charge, []


def bench(setting):
    start = time.monotonic()
    names = stimulus.state_holding(setting.netlist)
    found = survey(common.header(setting.header), {name: setting.netlist for name in names}, setting.vdd,
                   setting.folder)
    lines = []
    for name in names:
        for node in found[name]:
            charges = " and ".join("no charge" if search.charge is None else f"{search.charge:.4g} fC"
                                   for search in (node.first, node.second))
            lines.append(f"{name}: {node.hold.title()}: {charges}")
        worst, charge, missed = cell_figures(found[name])
        lines += [f"{name}: {text}" for text in missed]
        if missed:
            lines.append(f"{name}: no figures, because {len(missed)} searches missed")
            continue
        lines.append(common.figure_line("upset", f"{name}_agree_pct", worst))
        lines.append(common.figure_line("upset", f"{name}_qcrit_fc", charge))
    lines.append(f"searches of {len(names)} cells at {setting.corner}: {time.monotonic() - start:.0f} s")
    return lines
