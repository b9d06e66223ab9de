"""Delays of the hysteresis and contention benches against a second run of the same deck at a 1 ps step, whose
written waveforms our own crossing search reads, inputs and outputs alike.

These read the netlists of `signoff extract` under build/extracted; a missing one fails.
"""
import re

import pytest

from yardsizer.bench import common, contention, hysteresis, stimulus
from test_benches import cell_logic, kit_header, netlist

# A factor of 2 or a set taken for a reset moves a delay far past this
AGREE_PS = 3.0
AGREE_SHARE = 0.03
FINE_STEP = 0.001        # ns


def read_waveforms(path, count):
    """Columns of a wrdata file: the time and each vector, which wrdata writes as (time, value) pairs."""
    rows = []
    for line in path.read_text().splitlines():
        values = [float(word) for word in line.split()]
        if len(values) != 2 * count:
            raise AssertionError(f"{path}: a row of {len(values)} numbers, not {2 * count}")
        rows.append(values)
    assert rows, f"{path} is empty"
    times = [row[0] for row in rows]
    return times, [[row[2 * index + 1] for row in rows] for index in range(count)]


def first_crossing(times, values, level, start, stop):
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        low, high = values[index - 1], values[index]
        if (low - level) * (high - level) <= 0 and low != high:
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    return None


def own_delays(path, cell, cases, vdd):
    """Delay of every switching edge (ns): the later output's crossing after the latest input's."""
    probes = [(index, pin) for index in range(len(cases)) for pin in (*cell.pins, *(pin for pin, _ in cell.outputs))]
    times, columns = read_waveforms(path, len(probes))
    column = {probe: values for probe, values in zip(probes, columns)}
    delays = []
    for index, made in enumerate(cases):
        before = made.state
        levels = cell.pin_levels(made.vector)
        for step in made.steps:
            following = cell.pin_levels(step.vector)
            start, stop = step.start * 1e-9, (step.start + step.window) * 1e-9
            moved = [pin for pin in cell.pins if following[pin] != levels[pin]]
            inputs = [first_crossing(times, column[index, pin], vdd / 2, start, stop) for pin in moved]
            if step.state != before:
                outputs = [first_crossing(times, column[index, pin], vdd / 2, start, stop) for pin, _ in cell.outputs]
                assert None not in inputs + outputs, f"{made.name} {step.label}: no crossing in the waveform"
                delays.append((max(outputs) - max(inputs)) * 1e9)
            before, levels = step.state, following
    return delays


def compare(tmp_path, name, cases, header, vdd, load, max_step):
    cell = cell_logic(name)
    text, names, missable = stimulus.write_deck("bench", header, netlist(name), name, cell, cases, vdd, load, max_step)
    verdict = stimulus.judge(common.run_deck(text, tmp_path / "bench", names, missable), cell, cases, vdd)
    assert verdict.passed, verdict.faults

    waveform = tmp_path / "fine" / "waveform.txt"
    text, names, missable = stimulus.write_deck("fine", header, netlist(name), name, cell, cases, vdd, load,
                                                FINE_STEP, waveform=waveform.name)
    common.run_deck(text, tmp_path / "fine", names, missable)
    theirs = own_delays(waveform, cell, cases, vdd)

    ours = [edge.delay for edge in verdict.edges]
    assert len(ours) == len(theirs)
    for bench_delay, own_delay in zip(ours, theirs):
        assert abs(bench_delay - own_delay) * 1e3 <= max(AGREE_PS, AGREE_SHARE * own_delay * 1e3), (bench_delay, own_delay)
    return verdict, theirs


def test_contention_delays_of_th23w2_at_fs(tmp_path):
    cases = stimulus.product_cases(cell_logic("ys_th23w2_1"), contention.WINDOW)
    header = common.header(kit_header(), process="fs", vdd=1.08, temp=-40)
    verdict, theirs = compare(tmp_path, "ys_th23w2_1", cases, header, 1.08, contention.LOAD, contention.MAX_STEP)
    print(f"\nys_th23w2_1 at fs, 1.08 V, -40 C: bench {[round(edge.delay, 4) for edge in verdict.edges]} ns, "
          f"waveform {[round(delay, 4) for delay in theirs]} ns")
    # The reset through three PMOS against the keeper is still the slow edge, far more than the agreement apart
    # from the set, so a set taken for a reset fails the comparison above.
    assert verdict.worst("reset") > 1.15 * verdict.worst("set")


def test_hysteresis_delays_of_th22_at_the_slow_corner_cold(tmp_path):
    cases = stimulus.hysteresis_cases(cell_logic("ys_th22_1"), hysteresis.SWITCH, hysteresis.HOLD)
    header = common.header(kit_header(), process="ss", vdd=1.08, temp=-40)
    verdict, theirs = compare(tmp_path, "ys_th22_1", cases, header, 1.08, hysteresis.LOAD, hysteresis.MAX_STEP)
    print(f"\nys_th22_1 at ss, 1.08 V, -40 C: bench {[round(edge.delay, 4) for edge in verdict.edges]} ns, "
          f"waveform {[round(delay, 4) for delay in theirs]} ns")


def test_crossing_search_on_a_ramp(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{time:g} {min(1.0, max(0.0, (time - 1.0) / 2.0)):g}\n" for time in range(6)))
    times, [values] = read_waveforms(path, 1)
    assert first_crossing(times, values, 0.5, 0, 10) == pytest.approx(2.0)
    assert first_crossing(times, values, 0.5, 3.5, 10) is None
    path.write_text("0 0 1\n")
    with pytest.raises(AssertionError):
        read_waveforms(path, 1)
