import re
from dataclasses import dataclass
from functools import cache
from itertools import combinations, product

from yardsizer.errors import InputError

MAX_INPUTS = 4
INPUT_NAMES = ("A", "B", "C", "D")
EDGES = ("rise", "fall")

# TABLE 1 OF THE NCL PAPER, IN ITS ORDER
GATES = (
    "TH12", "TH22", "TH13", "TH23", "TH33", "TH23w2", "TH33w2",
    "TH14", "TH24", "TH34", "TH44", "TH24w2", "TH34w2", "TH44w2",
    "TH34w3", "TH44w3", "TH24w22", "TH34w22", "TH44w22", "TH54w22",
    "TH34w32", "TH54w32", "TH44w322", "TH54w322",
    "THxor0", "THand0", "TH24comp",
)

# Not threshold functions of any weights, so given as sums of products
PRODUCT_GATES = {
    "THxor0": "AB+CD",
    "THand0": "AB+BC+AD",
    "TH24comp": "AC+BC+AD+BD",
}

NAME_PATTERN = re.compile(r"TH(\d)(\d)(?:w(\d+))?", re.IGNORECASE)


class GateError(InputError):
    pass


def complement(pin):
    """Name of the complement rail of an input of a differential gate."""
    return f"{pin}_N"


def parse_products(expression, inputs=INPUT_NAMES):
    """Read a sum of products such as "A+BC"; every letter must be one of inputs."""
    text = expression.replace(" ", "")
    if not text:
        raise GateError("empty sum of products")

    products = []
    for term in text.split("+"):
        if not term:
            raise GateError(f"empty product in {expression!r}")
        for letter in term:
            if letter not in inputs:
                raise GateError(f"{letter!r} in {expression!r} is not an input ({', '.join(inputs)})")
        if len(set(term)) != len(term):
            raise GateError(f"repeated input in product {term!r} of {expression!r}")
        products.append(frozenset(term))
    return products


def format_products(products, inputs=INPUT_NAMES):
    order = {name: i for i, name in enumerate(inputs)}
    return "+".join("".join(sorted(term, key=order.__getitem__)) for term in products)


def _minimal_products(inputs, is_set):
    # Minimal true vectors of a monotone function, fewest inputs first, then in input order
    found = []
    for size in range(1, len(inputs) + 1):
        for names in combinations(inputs, size):
            term = frozenset(names)
            if any(smaller <= term for smaller in found):
                continue
            if is_set(term):
                found.append(term)
    return tuple(found)


@dataclass(frozen=True)
class SideState:
    pin: str
    edge: str
    inputs: dict  # the other inputs, in gate order
    state: int    # output before the edge

    def vector(self, level):
        """Full input vector with the switching pin at level."""
        return {**self.inputs, self.pin: level}


@dataclass(frozen=True)
class Gate:
    name: str
    inputs: tuple
    threshold: int | None
    weights: tuple | None
    set_products: tuple

    # CONSTRUCTION
    @classmethod
    def from_weights(cls, name, threshold, weights):
        weights = tuple(weights)
        if not 1 <= len(weights) <= MAX_INPUTS:
            raise GateError(f"{name}: {len(weights)} inputs, a gate has 1 to {MAX_INPUTS}")
        for pin, weight in zip(INPUT_NAMES, weights):
            if not isinstance(weight, int) or weight < 1:
                raise GateError(f"{name}: weight of {pin} is {weight!r}, must be a whole number of at least 1")
        if not isinstance(threshold, int) or threshold < 1:
            raise GateError(f"{name}: threshold is {threshold!r}, must be a whole number of at least 1")
        if threshold > sum(weights):
            raise GateError(f"{name}: threshold {threshold} is above the weight sum {sum(weights)}, so the gate never sets")

        inputs = INPUT_NAMES[:len(weights)]
        weight_of = dict(zip(inputs, weights))
        products = _minimal_products(inputs, lambda term: sum(weight_of[pin] for pin in term) >= threshold)
        return cls(name, inputs, threshold, weights, products)

    @classmethod
    def from_products(cls, name, products):
        if isinstance(products, str):
            products = parse_products(products)
        else:
            products = [frozenset(term) for term in products]
        if not products or any(not term for term in products):
            raise GateError(f"{name}: empty set function or empty product")
        used = set().union(*products)
        unknown = used - set(INPUT_NAMES)
        if unknown:
            raise GateError(f"{name}: {', '.join(sorted(unknown))} not among inputs {', '.join(INPUT_NAMES)}")

        count = max(INPUT_NAMES.index(pin) for pin in used) + 1
        inputs = INPUT_NAMES[:count]
        unused = [pin for pin in inputs if pin not in used]
        if unused:
            raise GateError(f"{name}: input {', '.join(unused)} appears in no product")
        products = _minimal_products(inputs, lambda term: any(given <= term for given in products))
        return cls(name, inputs, None, None, products)

    # FUNCTIONS
    @property
    def expression(self):
        return format_products(self.set_products, self.inputs)

    def _asserted(self, vector):
        missing = [pin for pin in self.inputs if pin not in vector]
        if missing:
            raise GateError(f"{self.name}: vector {vector} has no value for {', '.join(missing)}")
        asserted = set()
        for pin in self.inputs:
            level = vector[pin]
            if level not in (0, 1):
                raise GateError(f"{self.name}: {pin} is {level!r}, must be 0 or 1")
            if level:
                asserted.add(pin)
        return asserted

    def sets(self, vector):
        asserted = self._asserted(vector)
        return any(term <= asserted for term in self.set_products)

    def resets(self, vector):
        return not self._asserted(vector)

    def next_state(self, vector, state):
        if state not in (0, 1):
            raise GateError(f"{self.name}: present state is {state!r}, must be 0 or 1")
        if self.sets(vector):
            return 1
        if self.resets(vector):
            return 0
        return state

    def vectors(self):
        """Every input vector, A as the most significant bit."""
        for levels in product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    # DUAL RAIL
    def pairs(self):
        """(true, complement) rail names of every input, in input order."""
        return [(pin, complement(pin)) for pin in self.inputs]

    def dual_rail(self, vector):
        """Both rails of every input, from the true inputs."""
        asserted = self._asserted(vector)
        rails = {}
        for pin, negated in self.pairs():
            rails[pin] = int(pin in asserted)
            rails[negated] = int(pin not in asserted)
        return rails

    def true_inputs(self, rails):
        """True inputs of a legal dual-rail vector; a pair that is not complementary is refused."""
        rail_names = [name for pair in self.pairs() for name in pair]
        missing = [name for name in rail_names if name not in rails]
        if missing:
            raise GateError(f"{self.name}: dual-rail vector {rails} has no value for {', '.join(missing)}")
        for name in rail_names:
            if rails[name] not in (0, 1):
                raise GateError(f"{self.name}: {name} is {rails[name]!r}, must be 0 or 1")
        for pin, negated in self.pairs():
            if rails[pin] == rails[negated]:
                raise GateError(f"{self.name}: {pin} and {negated} are both {rails[pin]}, not a complementary pair")
        return {pin: rails[pin] for pin in self.inputs}

    def dual_outputs(self, state):
        if state not in (0, 1):
            raise GateError(f"{self.name}: state is {state!r}, must be 0 or 1")
        return {"Z": state, "Z_N": 1 - state}

    # ARCS
    def side_states(self, pin, edge):
        if pin not in self.inputs:
            raise GateError(f"{self.name}: no input {pin!r}")
        if edge not in EDGES:
            raise GateError(f"{self.name}: edge {edge!r} is not rise or fall")

        others = [other for other in self.inputs if other != pin]
        found = []
        for levels in product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = {**side, pin: 0}
            high = {**side, pin: 1}
            if edge == "rise":
                switches = self.sets(high) and not self.sets(low)
                state = 0
            else:
                # The output falls only when the reset becomes true
                switches = self.resets(low)
                state = 1
            if switches:
                found.append(SideState(pin, edge, side, state))
        return found

    def arcs(self):
        """(pin, edge) for every input and edge, in input order."""
        return [(pin, edge) for pin in self.inputs for edge in EDGES]


# NAMED GATES
@cache
def _gate(canonical):
    if canonical in PRODUCT_GATES:
        return Gate.from_products(canonical, PRODUCT_GATES[canonical])
    threshold, weights = decode(canonical)
    return Gate.from_weights(canonical, threshold, weights)


def decode(name):
    """Threshold and full weight list from a THmn[wW...] name; checks the name, not Table 1."""
    match = NAME_PATTERN.fullmatch(name)
    if not match:
        raise GateError(f"{name!r} is not a gate name of the form THmn or THmnWw1w2...")
    threshold = int(match.group(1))
    count = int(match.group(2))
    named = [int(digit) for digit in match.group(3) or ""]
    if count < 1 or count > MAX_INPUTS:
        raise GateError(f"{name}: {count} inputs, a gate has 1 to {MAX_INPUTS}")
    if len(named) > count:
        raise GateError(f"{name}: {len(named)} weights for {count} inputs")
    weights = named + [1] * (count - len(named))
    return threshold, weights


def gate(name):
    """A gate of Table 1 by name, in any letter case."""
    canonical = _CANONICAL.get(name.lower())
    if canonical is None:
        # Report a garbled definition before the plain "not in Table 1"
        threshold, weights = decode(name)
        Gate.from_weights(name, threshold, weights)
        raise GateError(f"{name!r} is not one of the {len(GATES)} gates of Table 1")
    return _gate(canonical)


_CANONICAL = {known.lower(): known for known in GATES}
