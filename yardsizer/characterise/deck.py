import os
from dataclasses import dataclass
from pathlib import Path

from yardsizer import ngspice

# MAXIMUM TIME STEP BY INPUT SLEW (ns): 5 ps up to 0.1 ns, 10 ps above
STEP_LIMITS = ((0.1, 0.005), (float("inf"), 0.010))
LEAD = 2.0               # ns before the first edge, after the operating point
SETTLE = (2.0, 30.0)     # ns after the ramp of an edge that switches an output: a fixed part and ns a pF of load
QUIET = 0.5              # ns after the ramp of an edge that switches no output, for the inner nodes
SETTLED = 0.02           # each output ends a step within this share of the supply of its rail
# A state's leakage is taken at the end of a long hold. Nodes between off devices settle over
# microseconds: in a probe at tt (VDD alone), ys_th22_1 with A low and B high gave 2072 pW after 20 ns of hold and
# 193.6 pW after 20 us, and ys_th22d_1 with both inputs high gave 32.5 pW after 20 us and 37.0 after 100 us.
HOLD = 100000.0          # ns a state is held in the leakage run
AVERAGE = 25000.0        # ns at the end of the hold over which its current is averaged
LEAKAGE_STEPS = 200      # largest time step of the leakage run: the hold over this
TAIL = 0.1               # ns past the last measure, so that none falls on the end of the run
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-14"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def max_step(slew):
    for bound, step in STEP_LIMITS:
        if slew <= bound:
            return step
    raise ValueError(slew)


def settle(load):
    fixed, per_pf = SETTLE
    return fixed + per_pf * load


def models(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ngspice.RunError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f".lib {library} mos_{corner.process}"


def pwl(points):
    lines = [f"pwl(0 {points[0][1]:.6g}"]
    for time, level in points[1:]:
        lines.append(f"+ {time:.9g}n {level:.6g}")
    lines[-1] += ")"
    return "\n".join(lines)


def node(pin):
    return pin.lower()


@dataclass
class Timeline:
    """When each step of a run starts, when its input crosses its threshold, how long its ramp and window
    are, and the figures it prints."""
    starts: list
    crossings: list
    ramps: list
    windows: list
    end: float
    names: list


def sources(logic, steps, starts, ramps, vdd, first_vector):
    """A rail-to-rail PWL a Liberty pin; a complement moves with its true rail, the other way."""
    levels = logic.pin_levels(first_vector)
    points = {pin: [(0.0, levels[pin] * vdd)] for pin in logic.pins}
    for step, start, ramp in zip(steps, starts, ramps):
        following = logic.pin_levels(step.vector)
        for pin in logic.pins:
            if following[pin] != levels[pin]:
                points[pin] += [(start, levels[pin] * vdd), (start + ramp, following[pin] * vdd)]
        levels = following
    return points


def subcircuit_ports(netlist, name):
    """Port names of the subcircuit in the netlist, in its order; a netlist without it fails."""
    path = Path(netlist)
    if not path.is_file():
        raise ngspice.RunError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ngspice.RunError(f"{path} has no .subckt {name}")


def header(title, corner, netlist, name, logic):
    """The deck's head: models, temperature, the cell wired by port name, and the supplies."""
    ports = subcircuit_ports(netlist, name)
    wanted = {*logic.pins, *(pin for pin, _ in logic.outputs), "VDD", "VSS"}
    if set(ports) != wanted or len(ports) != len(wanted):
        raise ngspice.RunError(f"{netlist}: {name} has ports {' '.join(ports)}, not {' '.join(sorted(wanted))}")
    return [
        f"* {title}",
        models(corner),
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
        f"xdut {' '.join(node(port) for port in ports)} {name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]


def transient(name, logic, corner, grid, slew, load, steps, netlist, widen=1):
    """A deck that runs steps at one grid point, and the timeline of what it prints.

    Every step is checked at its end against the levels the reference gives; measured steps also print
    each output's delay and slew, the charge from VDD over the window and from each moving pin.
    """
    grid.check(slew, load)
    ramps = [grid.ramp(slew, step.edge) for step in steps]
    first, first_state = logic.start()
    windows, starts, time = [], [], LEAD
    previous = logic.output_levels(first_state)
    for step, ramp in zip(steps, ramps):
        following = logic.output_levels(step.after)
        windows.append(ramp + widen * (settle(load) if following != previous else QUIET))
        starts.append(time)
        time += windows[-1]
        previous = following
    end = time + TAIL
    crossings = [start + grid.thresholds[f"input_threshold_pct_{step.edge}"] / 100 * ramp
                 for step, start, ramp in zip(steps, starts, ramps)]
    points = sources(logic, steps, starts, ramps, corner.vdd, first)

    lines = header(f"{name} at {corner.name}, slew {slew} ns, load {load} pF", corner, netlist, name, logic)
    for pin in logic.pins:
        lines.append(f"v{node(pin)} {node(pin)} 0 {pwl(points[pin])}")
    for pin, _ in logic.outputs:
        lines.append(f"cl{node(pin)} {node(pin)} 0 {load:.9g}p")
    lines.append(OPTIONS)

    control, names = [], []

    def measure(label, text):
        control.append(f"meas tran {label} {text}")
        names.append(label)

    vdd = corner.vdd
    low = {edge: grid.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd for edge in ("rise", "fall")}
    high = {edge: grid.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd for edge in ("rise", "fall")}
    for index, (pin, _) in enumerate(logic.outputs):
        measure(f"v_start_{index}", f"find v({node(pin)}) at={LEAD / 2:.9g}n")
    previous = logic.output_levels(first_state)
    for number, (step, start, crossing, window) in enumerate(zip(steps, starts, crossings, windows)):
        stop = start + window
        following = logic.output_levels(step.after)
        for index, (pin, _) in enumerate(logic.outputs):
            measure(f"v{number}_{index}", f"find v({node(pin)}) at={stop:.9g}n")
            if step.arc is None or following[pin] == previous[pin]:
                continue
            edge = "rise" if following[pin] else "fall"
            output_middle = grid.thresholds[f"output_threshold_pct_{edge}"] / 100 * vdd
            measure(f"d{number}_{index}",
                    f"trig at={crossing:.9g}n targ v({node(pin)}) val={output_middle:.9g} {edge}=1 td={start:.9g}n")
            first_level, second_level = (low[edge], high[edge]) if edge == "rise" else (high[edge], low[edge])
            measure(f"s{number}_{index}",
                    f"trig v({node(pin)}) val={first_level:.9g} {edge}=1 td={start:.9g}n "
                    f"targ v({node(pin)}) val={second_level:.9g} {edge}=1 td={start:.9g}n")
        if step.arc is not None:
            measure(f"e{number}", f"integ i(vvdd) from={start:.9g}n to={stop:.9g}n")
            moving = [pin for pin in logic.pins if logic.true_pin(pin)[0] == step.pin]
            for pin in moving:
                measure(f"q{number}_{node(pin)}", f"integ i(v{node(pin)}) from={start:.9g}n to={stop:.9g}n")
        previous = following

    lines += [
        ".control",
        "set num_threads=1",
        f"tran {max_step(slew):.9g}n {end:.9g}n 0 {max_step(slew):.9g}n",
        *control,
        *(f"print {label}" for label in names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", Timeline(starts, crossings, ramps, windows, end, names)


def leakage(name, logic, corner, netlist, slew=0.02):
    """A deck that walks every state of the cell, holding each, and prints the mean current of every source
    over the end of each hold: VDD's, and each input's, whose gate leakage a high input feeds."""
    steps, visited = logic.walk_states()
    ramp = slew / 0.6
    # State k, reached after its first `done` edges, is held until the next edge starts
    starts = [HOLD * (index + 1) for index in range(len(steps))]
    end = HOLD * (len(steps) + 1) + TAIL
    first, _ = logic.start()
    points = sources(logic, steps, starts, [ramp] * len(steps), corner.vdd, first)
    lines = header(f"{name} leakage at {corner.name}", corner, netlist, name, logic)
    for pin in logic.pins:
        lines.append(f"v{node(pin)} {node(pin)} 0 {pwl(points[pin])}")
    lines.append(OPTIONS)
    control, names = [], []
    for count, (done, _, _) in enumerate(visited):
        stop = HOLD * (done + 1)
        for source in ("vdd", *(node(pin) for pin in logic.pins)):
            control.append(f"meas tran i{count}_{source} avg i(v{source}) from={stop - AVERAGE:.9g}n to={stop:.9g}n")
            names.append(f"i{count}_{source}")
        for index, (pin, _) in enumerate(logic.outputs):
            control.append(f"meas tran v{count}_{index} find v({node(pin)}) at={stop:.9g}n")
            names.append(f"v{count}_{index}")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {HOLD / LEAKAGE_STEPS:.9g}n {end:.9g}n 0 {HOLD / LEAKAGE_STEPS:.9g}n",
        *control,
        *(f"print {label}" for label in names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", visited, names
