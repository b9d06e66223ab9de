from pathlib import Path

import pytest

from yardsizer import gates
from yardsizer.gates import GATES, Gate, GateError, gate, parse_products

TABLE_FILE = Path(__file__).parent / "cases" / "table1.txt"


def read_table(path):
    """Gate names and set functions in file order; any malformed line raises."""
    table = []
    seen = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise GateError(f"{path}:{number}: expected a gate name and a function, got {line!r}")
        name, expression = fields
        if name in seen:
            raise GateError(f"{path}:{number}: {name} listed twice")
        seen.add(name)
        try:
            products = parse_products(expression)
        except GateError as error:
            raise GateError(f"{path}:{number}: {error}") from None
        table.append((name, products))
    return table


@pytest.fixture(scope="module")
def table():
    return read_table(TABLE_FILE)


def state_rows(side_states):
    return sorted((tuple(side.inputs.items()), side.state) for side in side_states)


# TABLE 1
def test_table_lists_the_27_gates_in_order(table):
    assert [name for name, _ in table] == list(GATES)
    assert len(GATES) == 27


@pytest.mark.parametrize("name", GATES)
def test_set_function_matches_table(table, name):
    products = dict(table)[name]
    reference = gate(name)
    assert set().union(*products) <= set(reference.inputs)

    for vector in reference.vectors():
        asserted = {pin for pin, level in vector.items() if level}
        expected = any(term <= asserted for term in products)
        assert reference.sets(vector) == expected, (name, vector)

    assert set(reference.set_products) == set(products)


@pytest.mark.parametrize("name", GATES)
def test_threshold_gates_have_weights(name):
    reference = gate(name)
    if name in gates.PRODUCT_GATES:
        assert reference.threshold is None and reference.weights is None
    else:
        assert len(reference.weights) == len(reference.inputs)
        assert 1 <= reference.threshold <= sum(reference.weights)


def test_weights_read_from_the_name():
    assert gate("TH54w322").weights == (3, 2, 2, 1)
    assert gate("TH54w322").threshold == 5
    assert gate("TH24w22").weights == (2, 2, 1, 1)
    assert gate("TH12").weights == (1, 1)
    assert gate("th23W2") is gate("TH23w2")


def test_products_in_a_fixed_order():
    assert gate("TH24w2").expression == "A+BC+BD+CD"
    assert gate("THand0").expression == "AB+AD+BC"
    assert all(isinstance(term, frozenset) for term in gate("TH34").set_products)
    assert gate("TH34").set_products == Gate.from_weights("TH34", 3, [1, 1, 1, 1]).set_products


# RESET AND HOLD
@pytest.mark.parametrize("name", GATES)
def test_reset_only_with_every_input_low(name):
    reference = gate(name)
    for vector in reference.vectors():
        assert reference.resets(vector) == (not any(vector.values()))
    low = dict.fromkeys(reference.inputs, 0)
    high = dict.fromkeys(reference.inputs, 1)
    assert not reference.sets(low)
    assert reference.sets(high)


@pytest.mark.parametrize("name", GATES)
def test_next_state_sets_resets_or_holds(name):
    reference = gate(name)
    for vector in reference.vectors():
        for state in (0, 1):
            following = reference.next_state(vector, state)
            if reference.sets(vector):
                assert following == 1
            elif not any(vector.values()):
                assert following == 0
            else:
                assert following == state


def test_th22_holds_on_partial_inputs():
    th22 = gate("TH22")
    assert th22.next_state({"A": 1, "B": 0}, 0) == 0
    assert th22.next_state({"A": 1, "B": 0}, 1) == 1
    assert th22.next_state({"A": 0, "B": 1}, 1) == 1
    assert th22.next_state({"A": 0, "B": 0}, 1) == 0
    assert th22.next_state({"A": 1, "B": 1}, 0) == 1


def test_th23w2_hysteresis_sequence():
    th23w2 = gate("TH23w2")
    steps = [
        ({"A": 0, "B": 1, "C": 0}, 0),
        ({"A": 0, "B": 1, "C": 1}, 1),
        ({"A": 0, "B": 0, "C": 1}, 1),
        ({"A": 1, "B": 0, "C": 1}, 1),
        ({"A": 1, "B": 0, "C": 0}, 1),
        ({"A": 0, "B": 0, "C": 0}, 0),
        ({"A": 1, "B": 0, "C": 0}, 1),
    ]
    state = 0
    for vector, expected in steps:
        state = th23w2.next_state(vector, state)
        assert state == expected, vector


# SIDE STATES WRITTEN OUT FROM THE WEIGHTS
def test_th23w2_side_states():
    th23w2 = gate("TH23w2")
    # A alone sets, so it switches unless B and C have set the output already
    assert state_rows(th23w2.side_states("A", "rise")) == [
        ((("B", 0), ("C", 0)), 0),
        ((("B", 0), ("C", 1)), 0),
        ((("B", 1), ("C", 0)), 0),
    ]
    assert state_rows(th23w2.side_states("B", "rise")) == [((("A", 0), ("C", 1)), 0)]
    assert state_rows(th23w2.side_states("C", "rise")) == [((("A", 0), ("B", 1)), 0)]
    for pin in "ABC":
        (side,) = th23w2.side_states(pin, "fall")
        assert side.state == 1
        assert not any(side.inputs.values())


def test_th22_and_th23_side_states():
    th22 = gate("TH22")
    assert state_rows(th22.side_states("A", "rise")) == [((("B", 1),), 0)]
    assert state_rows(th22.side_states("B", "fall")) == [((("A", 0),), 1)]

    th23 = gate("TH23")
    assert state_rows(th23.side_states("A", "rise")) == [
        ((("B", 0), ("C", 1)), 0),
        ((("B", 1), ("C", 0)), 0),
    ]


def test_thand0_side_states():
    # AB+BC+AD
    thand0 = gate("THand0")
    assert state_rows(thand0.side_states("A", "rise")) == [
        ((("B", 0), ("C", 0), ("D", 1)), 0),
        ((("B", 0), ("C", 1), ("D", 1)), 0),
        ((("B", 1), ("C", 0), ("D", 0)), 0),
        ((("B", 1), ("C", 0), ("D", 1)), 0),
    ]
    assert state_rows(thand0.side_states("C", "rise")) == [
        ((("A", 0), ("B", 1), ("D", 0)), 0),
        ((("A", 0), ("B", 1), ("D", 1)), 0),
    ]
    assert state_rows(thand0.side_states("D", "rise")) == [
        ((("A", 1), ("B", 0), ("C", 0)), 0),
        ((("A", 1), ("B", 0), ("C", 1)), 0),
    ]


def test_side_state_vector():
    (side,) = gate("TH23w2").side_states("B", "rise")
    assert side.vector(0) == {"A": 0, "B": 0, "C": 1}
    assert side.vector(1) == {"A": 0, "B": 1, "C": 1}


# SIDE STATES BY SIMULATION
@pytest.mark.parametrize("name", GATES)
def test_side_states_match_simulated_edges(name):
    reference = gate(name)
    for pin in reference.inputs:
        rising = []
        falling = []
        for vector in reference.vectors():
            if vector[pin]:
                continue
            low = vector
            high = {**vector, pin: 1}
            side = {other: level for other, level in vector.items() if other != pin}
            # Settled at the low level, then the pin's edge moves the output
            if reference.next_state(low, 0) == 0 and reference.next_state(high, 0) == 1:
                rising.append((tuple(side.items()), 0))
            if reference.next_state(high, 1) == 1 and reference.next_state(low, 1) == 0:
                falling.append((tuple(side.items()), 1))
        assert state_rows(reference.side_states(pin, "rise")) == sorted(rising), pin
        assert state_rows(reference.side_states(pin, "fall")) == sorted(falling), pin
        assert rising, f"{name}: {pin} never switches the output"


def test_bad_pin_or_edge():
    with pytest.raises(GateError, match="no input 'D'"):
        gate("TH23").side_states("D", "rise")
    with pytest.raises(GateError, match="edge"):
        gate("TH23").side_states("A", "up")


# DUAL RAIL
def test_pairs_in_input_order():
    assert gate("TH22").pairs() == [("A", "A_N"), ("B", "B_N")]
    assert gate("THand0").pairs() == [("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("D", "D_N")]


def test_dual_rail_of_th23w2():
    rails = gate("TH23w2").dual_rail({"A": 1, "B": 0, "C": 1})
    assert rails == {"A": 1, "A_N": 0, "B": 0, "B_N": 1, "C": 1, "C_N": 0}
    assert list(rails) == ["A", "A_N", "B", "B_N", "C", "C_N"]


@pytest.mark.parametrize("name", GATES)
def test_dual_rail_round_trip(name):
    reference = gate(name)
    for vector in reference.vectors():
        rails = reference.dual_rail(vector)
        for pin, negated in reference.pairs():
            assert rails[negated] == 1 - vector[pin]
        assert reference.true_inputs(rails) == vector


def test_dual_outputs():
    th22 = gate("TH22")
    assert th22.dual_outputs(1) == {"Z": 1, "Z_N": 0}
    assert th22.dual_outputs(0) == {"Z": 0, "Z_N": 1}


def test_th22_dual_rail_hysteresis_sequence():
    th22 = gate("TH22")
    steps = [
        ({"A": 1, "A_N": 0, "B": 1, "B_N": 0}, {"Z": 1, "Z_N": 0}),
        ({"A": 0, "A_N": 1, "B": 1, "B_N": 0}, {"Z": 1, "Z_N": 0}),
        ({"A": 0, "A_N": 1, "B": 0, "B_N": 1}, {"Z": 0, "Z_N": 1}),
        ({"A": 1, "A_N": 0, "B": 0, "B_N": 1}, {"Z": 0, "Z_N": 1}),
        ({"A": 1, "A_N": 0, "B": 1, "B_N": 0}, {"Z": 1, "Z_N": 0}),
    ]
    state = 0
    for rails, expected in steps:
        state = th22.next_state(th22.true_inputs(rails), state)
        assert th22.dual_outputs(state) == expected, rails


@pytest.mark.parametrize("pin, true_level, complement_level", [
    ("A", 1, 1), ("A", 0, 0), ("B", 1, 1), ("B", 0, 0),
])
def test_broken_pair_refused(pin, true_level, complement_level):
    rails = {"A": 1, "A_N": 0, "B": 0, "B_N": 1, pin: true_level, f"{pin}_N": complement_level}
    with pytest.raises(GateError, match=f"{pin} and {pin}_N are both {true_level}"):
        gate("TH22").true_inputs(rails)


@pytest.mark.parametrize("rails, message", [
    ({"A": 1, "A_N": 0, "B": 0}, "no value for B_N"),
    ({"A_N": 0, "B": 0, "B_N": 1}, "no value for A$"),
    ({"A": 1, "B": 0}, "no value for A_N, B_N"),
    ({"A": 1, "A_N": 0, "B": 0, "B_N": 2}, "B_N is 2"),
    ({"A": -1, "A_N": 0, "B": 0, "B_N": 1}, "A is -1"),
    ({"A": 1, "A_N": "0", "B": 0, "B_N": 1}, "A_N is '0'"),
    ({"A": 1, "A_N": None, "B": 0, "B_N": 1}, "A_N is None"),
])
def test_garbled_dual_rail_vector_refused(rails, message):
    with pytest.raises(GateError, match=message):
        gate("TH22").true_inputs(rails)


@pytest.mark.parametrize("vector, message", [
    ({"A": 1}, "no value for B"),
    ({"A": 1, "B": 2}, "B is 2"),
])
def test_garbled_vector_not_expanded(vector, message):
    with pytest.raises(GateError, match=message):
        gate("TH22").dual_rail(vector)


@pytest.mark.parametrize("state", [2, -1, None, "1"])
def test_garbled_state_has_no_outputs(state):
    with pytest.raises(GateError, match="state is"):
        gate("TH22").dual_outputs(state)


# GARBLED DEFINITIONS
@pytest.mark.parametrize("name, message", [
    ("TH24w3", "not one of the 27 gates"),
    ("THor0", "not a gate name"),
    ("TH2", "not a gate name"),
    ("TH23x2", "not a gate name"),
    ("TH23w2222", "4 weights for 3 inputs"),
    ("TH25", "5 inputs"),
    ("TH43", "above the weight sum"),
    ("TH03", "threshold is 0"),
    ("TH23w0", "weight of A is 0"),
    ("TH20", "0 inputs"),
])
def test_garbled_name_refused(name, message):
    with pytest.raises(GateError, match=message):
        gate(name)


@pytest.mark.parametrize("threshold, weights, message", [
    (2, [1, 1, 1, 1, 1], "5 inputs"),
    (1, [], "0 inputs"),
    (5, [2, 2], "above the weight sum"),
    (0, [1, 1], "threshold is 0"),
    (2, [1, 0, 1], "weight of B is 0"),
    (2, [1, -1], "weight of B is -1"),
    (1.5, [1, 1], "threshold is 1.5"),
    (2, [1, 1.5], "weight of B is 1.5"),
    (2, [2.0, 1], "weight of A is 2.0"),
])
def test_garbled_weights_refused(threshold, weights, message):
    with pytest.raises(GateError, match=message):
        Gate.from_weights("THbad", threshold, weights)


@pytest.mark.parametrize("products, message", [
    ("AB+E", "'E'"),
    ("AB++C", "empty product"),
    ("AAB", "repeated input"),
    ("AC+AD", "B appears in no product"),
    ("", "empty"),
])
def test_garbled_products_refused(products, message):
    with pytest.raises(GateError, match=message):
        Gate.from_products("THbad", products)


def test_gate_error_is_a_value_error():
    assert issubclass(GateError, ValueError)


@pytest.mark.parametrize("vector, message", [
    ({"A": 1}, "no value for B"),
    ({"A": 1, "B": 2}, "B is 2"),
])
def test_bad_vector_refused(vector, message):
    with pytest.raises(GateError, match=message):
        gate("TH22").sets(vector)


def test_bad_state_refused():
    with pytest.raises(GateError, match="present state"):
        gate("TH22").next_state({"A": 0, "B": 1}, None)


# TABLE PARSER
@pytest.mark.parametrize("line, message", [
    ("TH23w2  A+BX", "'X'"),
    ("TH23w2  A+Bc", "'c'"),
    ("TH23w2", "expected a gate name and a function"),
    ("TH23w2  A + BC", "expected a gate name and a function"),
    ("TH23w2  A+", "empty product"),
])
def test_garbled_table_line_raises(tmp_path, line, message):
    garbled = TABLE_FILE.read_text().splitlines()
    garbled[5] = line
    path = tmp_path / "table1.txt"
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(GateError, match=message):
        read_table(path)


def test_repeated_table_line_raises(tmp_path):
    lines = TABLE_FILE.read_text().splitlines()
    path = tmp_path / "table1.txt"
    path.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(GateError, match="listed twice"):
        read_table(path)
