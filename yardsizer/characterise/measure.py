from dataclasses import dataclass, field

from yardsizer import ngspice
from yardsizer.characterise import deck

NS = 1e-9
PICO = 1e-12          # J to pJ, W to pW


class Unsettled(ngspice.FigureError):
    """An output that had not reached its rail, or crossed late, by the end of its step's window."""


@dataclass
class Edge:
    """One measured edge: each switching output's delay and slew (ns), the internal energy (pJ) and pin charges (C)."""
    pin: str
    edge: str
    side: int
    timing: dict = field(default_factory=dict)     # output -> (delay, slew)
    supply_energy: float = 0.0                     # pJ drawn from VDD over the window
    charges: dict = field(default_factory=dict)    # Liberty pin -> charge from its source over the window
    rising: tuple = ()                             # (output, its swing over the window as a share of VDD) where the supply charges it
    window: float = 0.0                            # ns
    vector: dict = field(default_factory=dict)     # inputs after the edge
    state: int = 0                                 # state after the edge


def levels_settled(figures, logic, steps, vdd):
    """Names of the ends of steps where an output is not within SETTLED of the rail that the reference gives."""
    wrong = []
    start_state = logic.start()[1]
    for index, (pin, _) in enumerate(logic.outputs):
        expected = logic.output_levels(start_state)[pin] * vdd
        if abs(figures[f"v_start_{index}"] - expected) > deck.SETTLED * vdd:
            wrong.append(f"{pin} at the start")
    for number, step in enumerate(steps):
        following = logic.output_levels(step.after)
        for index, (pin, _) in enumerate(logic.outputs):
            if abs(figures[f"v{number}_{index}"] - following[pin] * vdd) > deck.SETTLED * vdd:
                wrong.append(f"{pin} after step {number} ({step.pin} {step.edge})")
    return wrong


def read_transient(output, timeline, logic, steps, vdd):
    """The measured edges of one run; an unsettled step raises Unsettled, a missing or garbled figure FigureError."""
    if not output.strip():
        raise ngspice.FigureError("ngspice printed nothing")
    figures = ngspice.read_figures(output, timeline.names)
    wrong = levels_settled(figures, logic, steps, vdd)
    if wrong:
        raise Unsettled(f"not settled by the end of its window: {', '.join(wrong)}")
    edges = []
    previous = logic.output_levels(logic.start()[1])
    before = {pin: figures[f"v_start_{index}"] for index, (pin, _) in enumerate(logic.outputs)}
    for number, (step, start, crossing, window) in enumerate(zip(steps, timeline.starts, timeline.crossings,
                                                                   timeline.windows)):
        following = logic.output_levels(step.after)
        if step.arc is not None:
            measured = Edge(step.pin, step.edge, step.side, window=window, vector=step.vector, state=step.after)
            for index, (pin, _) in enumerate(logic.outputs):
                if following[pin] == previous[pin]:
                    continue
                delay = figures[f"d{number}_{index}"] / NS
                slew = figures[f"s{number}_{index}"] / NS
                if slew <= 0 or crossing + delay > start + window:
                    raise Unsettled(f"{pin} after step {number} crossed outside its window (delay {delay:.4g} ns, "
                                    f"slew {slew:.4g} ns, window {window:.3g} ns)")
                measured.timing[pin] = (delay, slew)
                if following[pin]:
                    # The charge that the supply put on the load, by the swing the load really made
                    measured.rising += ((pin, (figures[f"v{number}_{index}"] - before[pin]) / vdd),)
            if not measured.timing:
                raise ngspice.FigureError(f"step {number} ({step.pin} {step.edge}) switched no output")
            # A source's current is positive into its + node, so the supply's charge is negative.
            measured.supply_energy = -vdd * figures[f"e{number}"] / PICO
            for pin in logic.pins:
                name = f"q{number}_{deck.node(pin)}"
                if name in figures:
                    measured.charges[pin] = figures[name]
            edges.append(measured)
        previous = following
        before = {pin: figures[f"v{number}_{index}"] for index, (pin, _) in enumerate(logic.outputs)}
    return edges


def read_leakage(output, names, visited, logic, vdd):
    """Leakage power (pW) of each state visited, from every source, keyed by (vector as a tuple of levels, state)."""
    if not output.strip():
        raise ngspice.FigureError("ngspice printed nothing")
    figures = ngspice.read_figures(output, names)
    found = {}
    for count, (_, vector, state) in enumerate(visited):
        expected = logic.output_levels(state)
        for index, (pin, _) in enumerate(logic.outputs):
            if abs(figures[f"v{count}_{index}"] - expected[pin] * vdd) > deck.SETTLED * vdd:
                raise ngspice.FigureError(f"{pin} is not at {expected[pin]} in state {count}: {vector}, state {state}")
        levels = logic.pin_levels(vector)
        # A source's current is positive into its + node, so a source that gives power has a negative one
        power = -vdd * figures[f"i{count}_vdd"] / PICO
        power -= sum(levels[pin] * vdd * figures[f"i{count}_{deck.node(pin)}"] for pin in logic.pins) / PICO
        if power <= 0:
            raise ngspice.FigureError(f"state {count} ({vector}, state {state}) leaks {power:.4g} pW, not above zero")
        found[tuple(vector[pin] for pin in logic.inputs), state] = power
    return found


def slowest(delays):
    """Index of the largest delay; the first of equal ones."""
    if not delays:
        raise ValueError("no delays to choose from")
    best = 0
    for index, value in enumerate(delays):
        if value > delays[best]:
            best = index
    return best
