from dataclasses import dataclass
from itertools import product

from yardsizer import gates
from yardsizer.errors import InputError

EDGES = gates.EDGES


class LogicError(InputError):
    pass


@dataclass(frozen=True)
class Arc:
    """An input edge of the gate's function, with the side states that the reference lists for it."""
    pin: str
    edge: str
    sides: tuple  # (other inputs, state before the edge), in the reference's order


@dataclass(frozen=True)
class Step:
    """Inputs after one edge of a sequence; arc and side name the edge that is measured, if any."""
    pin: str
    edge: str
    vector: dict
    before: int
    after: int
    arc: Arc | None = None
    side: int | None = None


class CellLogic:
    """What the characteriser needs of a cell with logic: its pins, outputs, arcs and states.

    The state is the value of the first output. Vectors name the gate's own inputs (true rails);
    pin_levels gives every Liberty pin, complements too.
    """

    def __init__(self, name, inputs, next_state, outputs, arcs, complements=False, gate=None, function=None):
        self.name = name
        self.inputs = tuple(inputs)
        self.next_state = next_state
        self.outputs = tuple(outputs)       # (pin, +1 if it equals the state, -1 if it is its complement)
        self.arcs = tuple(arcs)
        self.complements = complements
        self.gate = gate
        self.function = function        # Liberty function of a cell that holds no state

    @property
    def pins(self):
        if self.complements:
            return tuple(pin for true in self.inputs for pin in (true, gates.complement(true)))
        return self.inputs

    def true_pin(self, pin):
        """The gate input that a Liberty pin belongs to, and +1 for the true rail or -1 for its complement."""
        if pin in self.inputs:
            return pin, 1
        for true in self.inputs:
            if self.complements and pin == gates.complement(true):
                return true, -1
        raise LogicError(f"{self.name}: no pin {pin!r}")

    def pin_levels(self, vector):
        levels = {}
        for pin in self.inputs:
            levels[pin] = vector[pin]
            if self.complements:
                levels[gates.complement(pin)] = 1 - vector[pin]
        return levels

    def output_levels(self, state):
        return {pin: state if sense > 0 else 1 - state for pin, sense in self.outputs}

    def states(self):
        """Every (vector, state) that the cell can hold, inputs in order, state 0 first."""
        found = []
        for levels in product((0, 1), repeat=len(self.inputs)):
            vector = dict(zip(self.inputs, levels))
            for state in (0, 1):
                if self.next_state(vector, state) == state:
                    found.append((vector, state))
        return found

    # SEQUENCES
    def start(self):
        """Every input low, and the state that this settles to."""
        vector = {pin: 0 for pin in self.inputs}
        return vector, self.next_state(vector, 0)

    def _walk(self, vector, state, pins, level, steps):
        for pin in pins:
            if vector[pin] == level:
                continue
            vector = {**vector, pin: level}
            following = self.next_state(vector, state)
            steps.append(Step(pin, "rise" if level else "fall", vector, state, following))
            state = following
        return vector, state

    def _direct(self, vector, state, target, first):
        steps = []
        for level in (first, 1 - first):
            pins = [pin for pin in self.inputs if target[pin] == level and vector[pin] != level]
            vector, state = self._walk(vector, state, pins, level, steps)
        return steps, vector, state

    def goto(self, vector, state, target, target_state):
        """Single-input edges from (vector, state) to (target, target_state); the target must be a state of the cell.

        Straight there, raising first or lowering first, or else through every input low (a reset) or
        every input high (a set); the first of these that ends in the target state.
        """
        if self.next_state(target, target_state) != target_state:
            raise LogicError(f"{self.name}: {target} can't hold state {target_state}")
        for through in (None, 0, 1):
            for first in (1, 0):
                steps = []
                now, held = vector, state
                if through is not None:
                    now, held = self._walk(now, held, self.inputs, through, steps)
                more, now, held = self._direct(now, held, target, first)
                if now == target and held == target_state:
                    return steps + more
        raise LogicError(f"{self.name}: no path to {target} in state {target_state}")

    def sequence(self, chosen):
        """Edges that put each arc in its chosen side state and switch it, every arc once, in arc order.

        chosen maps each arc's (pin, edge) to the indices of the side states to measure. The cell starts with
        every input low.
        """
        vector, state = self.start()
        steps = []
        for arc in self.arcs:
            for index in chosen[arc.pin, arc.edge]:
                side, side_state = arc.sides[index]
                before = {**side, arc.pin: 0 if arc.edge == "rise" else 1}
                steps += self.goto(vector, state, before, side_state)
                after = {**before, arc.pin: 1 - before[arc.pin]}
                following = self.next_state(after, side_state)
                if following == side_state:
                    raise LogicError(f"{self.name}: {arc.pin} {arc.edge} from {before} does not switch the output")
                steps.append(Step(arc.pin, arc.edge, after, side_state, following, arc, index))
                vector, state = after, following
        return steps

    def walk_states(self):
        """Edges that visit every state of the cell once, from every input low; and the order visited."""
        vector, state = self.start()
        steps, visited = [], []
        for target, target_state in self.states():
            steps += self.goto(vector, state, target, target_state)
            vector, state = target, target_state
            visited.append((len(steps), target, target_state))
        return steps, visited


# CELLS OF THE TABLE
def gate_arcs(gate):
    arcs = []
    for pin, edge in gate.arcs():
        sides = tuple((side.inputs, side.state) for side in gate.side_states(pin, edge))
        if not sides:
            raise LogicError(f"{gate.name}: {pin} {edge} has no side state")
        arcs.append(Arc(pin, edge, sides))
    return arcs


def of_cell(name, entry):
    style = entry.get("style")
    if style in ("semi-static", "differential"):
        gate = gates.gate(entry["gate"])
        outputs = [("Z", 1)] if style == "semi-static" else [("Z", 1), ("Z_N", -1)]
        return CellLogic(name, gate.inputs, gate.next_state, outputs, gate_arcs(gate),
                         complements=style == "differential", gate=gate)
    if style == "static" and entry.get("function") == "inverter":
        def inverter(vector, state):
            return 1 - vector["A"]
        arcs = [Arc("A", "rise", (({}, 1),)), Arc("A", "fall", (({}, 0),))]
        return CellLogic(name, ("A",), inverter, [("Y", 1)], arcs, function="!A")
    raise LogicError(f"{name}: a cell of style {style!r} has no logic to characterise")


def has_logic(entry):
    return entry.get("style") != "no logic"
