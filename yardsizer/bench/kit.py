import itertools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from yardsizer import cells
from yardsizer.bench import common
from yardsizer.characterise import logic

BENCH = "kit"
CELLS = ("ys_th22_1", "ys_th23w2_1", "ys_th22d_1", "ys_th23_1", "ys_th33_1", "ys_thand0_1")
LOADS = (5.0, 20.0)         # fF on each output, ours and the kit's
HAZARD_LOAD = 5.0           # fF of the runs that take every subset of the inputs as well as the DATA-NULL cycles
RAMP = common.EDGE
# An edge that switches an output gets a window that ends with it settled: at ss, 1.08 V, 125 C the slowest,
# ys_th22d_1 with 20 fF, is within 4 % of VDD of its rail 1.5 ns after the edge. An edge that the outputs hold
# through moves inner nodes alone and gets 0.5 ns, which keeps the 392 edges of ys_thand0_1 within the run time.
# Against 1.5 ns after every edge, no cycle time moves by more than 0.8 % and no ratio by more than 0.6 % (ss).
SWITCH_WINDOW = {5.0: 0.9, 20.0: 1.5}   # ns by load
HOLD_WINDOW = 0.5           # ns
RUN_LENGTH = 50.0           # ns of edges at most in one run, so that the two workers share the longest cells
LEAD = 1.0                  # ns before the first edge
TAIL = 0.1                  # ns past the last window, so that no measure falls on the end of the run
MAX_STEP = 0.005            # ns
# Figures are printed, not echoed: echo gives five digits, which is 10 ps of a crossing at 100 ns.
DIGITS = 10
BAND = common.BAND          # each output ends each window within this share of VDD of its rail
SIDES = ("o", "k")          # ours, and the kit's composition
KIT_OUTPUT = "Y"
LEF_FOLDER = cells.ROOT / "build" / "lef"
KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


# KIT COMPOSITIONS
@dataclass(frozen=True)
class Part:
    """A kit cell of a composition: the net on its output Y and on each of its inputs."""
    cell: str
    output: str
    inputs: dict


TH22_PARTS = (
    Part("sg13g2_nand2_1", "n1", {"A": "A", "B": "B"}),
    Part("sg13g2_o21ai_1", "n2", {"A1": "A", "A2": "B", "B1": "Z"}),
    Part("sg13g2_nand2_1", "Z", {"A": "n1", "B": "n2"}),
)

COMPOSITIONS = {
    "ys_th22_1": TH22_PARTS,
    "ys_th23w2_1": (
        Part("sg13g2_a21oi_1", "n1", {"A1": "B", "A2": "C", "B1": "A"}),
        Part("sg13g2_o21ai_1", "n2", {"A1": "B", "A2": "C", "B1": "Z"}),
        Part("sg13g2_nand2_1", "Z", {"A": "n1", "B": "n2"}),
    ),
    "ys_th22d_1": TH22_PARTS + (Part("sg13g2_inv_1", "Z_N", {"A": "Z"}),),
    "ys_th23_1": (
        Part("sg13g2_nor2_1", "n1", {"A": "A", "B": "B"}),
        Part("sg13g2_nor2_1", "n2", {"A": "C", "B": "Z"}),
        Part("sg13g2_a22oi_1", "n3", {"A1": "A", "A2": "B", "B1": "C", "B2": "Z"}),
        Part("sg13g2_o21ai_1", "Z", {"A1": "n1", "A2": "n2", "B1": "n3"}),
    ),
    "ys_th33_1": (
        Part("sg13g2_a21oi_1", "n1", {"A1": "A", "A2": "B", "B1": "Z"}),
        Part("sg13g2_a221oi_1", "n2", {"A1": "A", "A2": "Z", "B1": "B", "B2": "Z", "C1": "C"}),
        Part("sg13g2_nor2_1", "Z", {"A": "n1", "B": "n2"}),
    ),
    "ys_thand0_1": (
        Part("sg13g2_a21oi_1", "n1", {"A1": "A", "A2": "D", "B1": "Z"}),
        Part("sg13g2_o21ai_1", "n2", {"A1": "A", "A2": "C", "B1": "B"}),
        Part("sg13g2_nor4_1", "n3", {"A": "A", "B": "B", "C": "C", "D": "D"}),
        Part("sg13g2_a21oi_1", "Z", {"A1": "n1", "A2": "n2", "B1": "n3"}),
    ),
}


def who(side, name):
    return name if side == "o" else f"the kit's composition for {name}"


# AREA
def footprint(text, macro, where):
    """Area in um2 of the SIZE of one macro in LEF text."""
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not block:
        raise common.BenchError(f"{where} has no MACRO {macro}")
    size = SIZE_LINE.search(block.group(1))
    if not size:
        raise common.BenchError(f"{where}: MACRO {macro} has no SIZE line")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise common.BenchError(f"{where}: MACRO {macro} has SIZE {size.group(1)} BY {size.group(2)}, "
                                "not two numbers") from None
    if not (width > 0 and height > 0):
        raise common.BenchError(f"{where}: MACRO {macro} has SIZE {width:g} BY {height:g}")
    return width * height


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise common.BenchError("PDK_ROOT is not set, so the kit's LEF can't be found")
    path = Path(root) / KIT_LEF
    if not path.is_file():
        raise common.BenchError(f"{path} is missing")
    return path


def composition(name, kin=None):
    """The kit composition that a cell faces: its own, or that of the library cell that kin names for it (a
    keeper loop's point faces its gate's)."""
    family = (kin or {}).get(name, name)
    if family not in COMPOSITIONS:
        raise common.BenchError(f"no kit composition for {name}")
    return COMPOSITIONS[family]


def area_ratio(name, lef_folder=LEF_FOLDER, kit_path=None, kin=None):
    """Our LEF footprint over the summed footprints of the kit composition's cells."""
    parts = composition(name, kin)
    ours_path = Path(lef_folder) / f"{name}.lef"
    if not ours_path.is_file():
        raise common.BenchError(f"{ours_path} is missing: build the cells first")
    kit_path = kit_path or kit_lef()
    kit_text = kit_path.read_text()
    kit = sum(footprint(kit_text, part.cell, kit_path) for part in parts)
    return footprint(ours_path.read_text(), name, ours_path) / kit


# NETLIST
def subcircuits(text):
    """Port names of every .subckt in a netlist, in its order."""
    joined = re.sub(r"\n\s*\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def node(side, net):
    return "0" if net == "VSS" else f"{side}_{net.lower()}"


def instance(label, cell, ports, nets, netlist):
    """An instance line wired by port name; the netlist's ports must be exactly the pins wired."""
    if cell not in ports:
        raise common.BenchError(f"{netlist} has no .subckt {cell}")
    found = ports[cell]
    if sorted(found) != sorted(nets):
        raise common.BenchError(f"{netlist}: {cell} has ports {' '.join(found)}, not {' '.join(sorted(nets))}")
    return f"x{label} {' '.join(nets[port] for port in found)} {cell}"


def circuit(name, cell_logic, ports, netlist, kin=None):
    """Our cell and the kit's composition, each with its own supply."""
    ours = {pin: node("o", pin) for pin in cell_logic.pins}
    ours.update({pin: node("o", pin) for pin, _ in cell_logic.outputs})
    ours.update({"VDD": node("o", "VDD"), "VSS": "0"})
    lines = [instance("ours", name, ports, ours, netlist)]
    for number, part in enumerate(composition(name, kin), 1):
        nets = {pin: node("k", net) for pin, net in part.inputs.items()}
        nets.update({KIT_OUTPUT: node("k", part.output), "VDD": node("k", "VDD"), "VSS": "0"})
        lines.append(instance(f"kit{number}", part.cell, ports, nets, netlist))
    return lines


# SEQUENCES
@dataclass(frozen=True)
class Edge:
    sequence: str
    position: int           # within its sequence, from 1
    pin: str
    level: int
    vector: dict
    before: int
    after: int
    start: float            # ns
    window: float           # ns

    @property
    def middle(self):
        return self.start + RAMP / 2

    @property
    def stop(self):
        return self.start + self.window

    def title(self):
        return f"sequence '{self.sequence}', edge {self.position} ({self.pin} {'rises' if self.level else 'falls'})"


@dataclass(frozen=True)
class Cycle:
    """A DATA-NULL cycle: from every input low, some inputs rise until the cell sets, and all fall until it
    resets."""
    label: str
    set_edge: int
    reset_edge: int
    start: float
    stop: float


def orders(inputs):
    """(rising order, falling order) for every nonempty subset, each order of it rising once and falling once."""
    for size in range(1, len(inputs) + 1):
        for subset in itertools.combinations(inputs, size):
            for order in itertools.permutations(subset):
                yield order, order


def schedule(cell_logic, sequences, load):
    """The edges of the sequences from every input low, with the reference's state, and the DATA-NULL cycles
    among them: every sequence that sets the cell, whether all of its inputs rise or only some."""
    if load not in SWITCH_WINDOW:
        raise common.BenchError(f"no window for a load of {load:g} fF")
    vector, state = cell_logic.start()
    edges, cycles = [], []
    time = LEAD
    for rising, falling in sequences:
        label = f"raise {' '.join(rising)}, lower {' '.join(falling)}"
        first = len(edges)
        for pins, level in ((rising, 1), (falling, 0)):
            for pin in pins:
                vector = {**vector, pin: level}
                following = cell_logic.next_state(vector, state)
                window = HOLD_WINDOW if following == state else SWITCH_WINDOW[load]
                edges.append(Edge(label, len(edges) - first + 1, pin, level, vector, state, following, time, window))
                time = edges[-1].stop
                state = following
        if any(vector.values()) or state:
            raise common.BenchError(f"{cell_logic.name}: {label} does not end with every input low and reset")
        switching = [index for index in range(first, len(edges)) if edges[index].before != edges[index].after]
        if not switching:
            continue
        if len(switching) != 2 or edges[switching[0]].after != 1 or switching[1] != len(edges) - 1:
            raise common.BenchError(f"{cell_logic.name}: {label} does not set once and reset on the last edge")
        cycles.append(Cycle(label, switching[0], switching[1], edges[first].start, edges[-1].stop))
    return edges, cycles


def runs(cell_logic):
    """(load, sequences) of each run: every subset and order at the hazard load, the DATA-NULL cycles at every
    load; each run at most RUN_LENGTH long."""
    every = list(orders(cell_logic.inputs))
    found = []
    for load in LOADS:
        group, length = [], 0.0
        for sequence in every:
            edges, cycles = schedule(cell_logic, [sequence], load)
            if load != HAZARD_LOAD and not cycles:
                continue
            taken = edges[-1].stop - edges[0].start
            if group and length + taken > RUN_LENGTH:
                found.append((load, group))
                group, length = [], 0.0
            group.append(sequence)
            length += taken
        found.append((load, group))
    return found


def waveforms(levels_of, first, edges, vdd):
    """PWL points of each pin, and the spans (ns) in which it rises or stays high."""
    levels = levels_of(first)
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    since = {pin: 0.0 if level else None for pin, level in levels.items()}
    spans = {pin: [] for pin in levels}
    for edge in edges:
        following = levels_of(edge.vector)
        for pin in points:
            if following[pin] == levels[pin]:
                continue
            points[pin] += [(edge.start, levels[pin] * vdd), (edge.start + RAMP, following[pin] * vdd)]
            if following[pin]:
                since[pin] = edge.start
            else:
                spans[pin].append((since[pin], edge.start))
        levels = following
    end = edges[-1].stop + TAIL
    for pin, start in since.items():
        if levels[pin]:
            spans[pin].append((start, end))
    return points, spans


def pwl(points):
    pairs = [f"{time:.9g}n {level:.6g}" for time, level in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def overlap(spans, start, stop):
    return [(max(low, start), min(high, stop)) for low, high in spans if min(high, stop) > max(low, start)]


# DECK
@dataclass
class Plan:
    name: str
    load: float
    cell_logic: logic.CellLogic
    edges: list
    cycles: list
    charges: dict           # (side, cycle): names of the charges that its energy counts
    vdd: float
    text: str
    names: list
    missable: list
    folder: Path


def output_level(sense, state):
    return state if sense > 0 else 1 - state


def plan(setting, name, cell_logic, load, sequences, part, ports, kin=None, includes=None):
    """The deck of one run. It includes setting's netlist, or each file of includes."""
    includes = [setting.netlist] if includes is None else includes
    edges, cycles = schedule(cell_logic, sequences, load)
    first, _ = cell_logic.start()
    vdd = setting.vdd
    half = vdd / 2
    levels = {"o": cell_logic.pin_levels, "k": dict}
    lines = [f"* {name} beside the kit's composition at {setting.corner}, {load:g} fF on each output, part {part}",
             common.header(setting.header), *(f".include {Path(path).resolve()}" for path in includes)]
    lines += circuit(name, cell_logic, ports, " and ".join(str(path) for path in includes), kin)
    spans = {}
    for side in SIDES:
        points, spans[side] = waveforms(levels[side], first, edges, vdd)
        lines.append(f"v{node(side, 'VDD')} {node(side, 'VDD')} 0 {vdd:g}")
        lines += [f"v{node(side, pin)} {node(side, pin)} 0 {pwl(points[pin])}" for pin in points]
        lines += [f"c{node(side, pin)} {node(side, pin)} 0 {load:g}f" for pin, _ in cell_logic.outputs]

    control, names, missable = [], [], []

    def measure(label, text, missed=False):
        if missed:
            control.append(f"let {label} = {common.NOT_CROSSED:g}")
            missable.append(label)
        control.append(f"meas tran {label} {text}")
        names.append(label)

    # LEVELS AND CROSSINGS OF EVERY WINDOW
    for side in SIDES:
        for index, (pin, sense) in enumerate(cell_logic.outputs):
            probe = f"v({node(side, pin)})"
            for number, edge in enumerate(edges):
                window = f"from={edge.start:.9g}n to={edge.stop:.9g}n"
                measure(f"{side}{index}v{number}", f"find {probe} at={edge.stop:.9g}n")
                if edge.before == edge.after:
                    extreme = "max" if output_level(sense, edge.after) == 0 else "min"
                    measure(f"{side}{index}p{number}", f"{extreme} {probe} {window}")
                else:
                    measure(f"{side}{index}c{number}", f"when {probe}={half:.9g} cross=1 {window}", missed=True)
                    measure(f"{side}{index}r{number}", f"when {probe}={half:.9g} cross=2 {window}", missed=True)

    # CHARGE OF EVERY CYCLE
    charges = {}
    for side in SIDES:
        for number, cycle in enumerate(cycles):
            charges[side, number] = [f"{side}e{number}"]
            measure(f"{side}e{number}", f"integ i(v{node(side, 'VDD')}) from={cycle.start:.9g}n to={cycle.stop:.9g}n")
            for pin_number, (pin, pin_spans) in enumerate(spans[side].items()):
                for span, (low, high) in enumerate(overlap(pin_spans, cycle.start, cycle.stop)):
                    label = f"{side}q{number}_{pin_number}_{span}"
                    charges[side, number].append(label)
                    measure(label, f"integ i(v{node(side, pin)}) from={low:.9g}n to={high:.9g}n")

    end = edges[-1].stop + TAIL
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:.9g}n {end:.9g}n 0 {MAX_STEP:.9g}n",
        *control,
        f"set numdgt={DIGITS}",
        *(f"print {label}" for label in names),
        ".endc",
        ".end",
    ]
    folder = Path(setting.folder) / f"{name}_{load:g}ff_{part}"
    return Plan(name, load, cell_logic, edges, cycles, charges, vdd, "\n".join(lines) + "\n", names, missable,
                folder)


def run(plan):
    return common.run_deck(plan.text, plan.folder, plan.names, plan.missable)


# HAZARD JUDGE
def level_problem(value, level, vdd):
    rail = level * vdd
    if abs(value - rail) > BAND * vdd:
        return f"ends at {value:.4g} V, more than {BAND:.0%} of VDD from {rail:g} V"
    return None


def glitch_problem(peak, level, vdd):
    crossed = peak >= vdd / 2 if level == 0 else peak <= vdd / 2
    if crossed:
        return f"reaches {peak:.4g} V, across VDD/2, where it should hold {level}"
    return None


def switch_problem(first, second):
    if common.crossing(first) is None:
        return "does not cross VDD/2 where it should switch"
    if common.crossing(second) is not None:
        return f"crosses VDD/2 again at {second * 1e9:.4g} ns"
    return None


def check(plan, figures):
    """Every output of both sides ends each window on the reference's rail and crosses VDD/2 only where it
    switches, once."""
    for side in SIDES:
        for index, (pin, sense) in enumerate(plan.cell_logic.outputs):
            for number, edge in enumerate(plan.edges):
                level = output_level(sense, edge.after)
                problem = level_problem(figures[f"{side}{index}v{number}"], level, plan.vdd)
                if problem is None and edge.before == edge.after:
                    problem = glitch_problem(figures[f"{side}{index}p{number}"], level, plan.vdd)
                elif problem is None:
                    problem = switch_problem(figures[f"{side}{index}c{number}"], figures[f"{side}{index}r{number}"])
                if problem:
                    raise common.BenchError(f"{who(side, plan.name)} at {plan.load:g} fF, {edge.title()}: "
                                            f"{pin} {problem}")


# DELAY AND ENERGY
def later(times, what):
    """The later of the outputs' crossing times; a missed one fails."""
    found = [common.crossing(time) for time in times]
    if None in found:
        raise common.BenchError(f"{what}: an output did not switch")
    return max(found)


def edge_delay(plan, figures, side, number):
    edge = plan.edges[number]
    crossed = later([figures[f"{side}{index}c{number}"] for index in range(len(plan.cell_logic.outputs))],
                    f"{who(side, plan.name)}, {edge.title()}")
    delay = crossed - edge.middle * 1e-9
    if not delay > 0:
        raise common.BenchError(f"{who(side, plan.name)}, {edge.title()}: output crosses VDD/2 "
                                f"{-delay * 1e12:.4g} ps before the input")
    return delay


def delays(plan, figures, side):
    """Set and reset delays (s) of each cycle."""
    sets = [edge_delay(plan, figures, side, cycle.set_edge) for cycle in plan.cycles]
    resets = [edge_delay(plan, figures, side, cycle.reset_edge) for cycle in plan.cycles]
    return sets, resets


# A driving gate pays for each input's charge from its own supply while it pulls the input up or holds it
# high, and sinks the charge to ground when it pulls it down. So each input counts at VDD times the charge that
# its source delivers while the input rises or stays high; the plain integral of the source's power would
# credit the energy that the input hands back on its falling edge.
def energy(plan, figures, side, number):
    """Energy (J) of one DATA-NULL cycle: VDD's, and each input's charge taken at VDD."""
    charge = -sum(figures[label] for label in plan.charges[side, number])
    if not charge > 0:
        raise common.BenchError(f"{who(side, plan.name)} at {plan.load:g} fF: cycle {number} draws "
                                f"{charge:.4g} C, not a positive charge")
    return plan.vdd * charge


def supply_energy(plan, figures, side, number):
    """Energy (J) of one DATA-NULL cycle from VDD alone, as the review probes took it."""
    charge = -figures[plan.charges[side, number][0]]
    if not charge > 0:
        raise common.BenchError(f"{who(side, plan.name)} at {plan.load:g} fF: VDD gives {charge:.4g} C in cycle "
                                f"{number}, not a positive charge")
    return plan.vdd * charge


def cycle_time(set_delays, reset_delays):
    """The worst set delay plus the worst reset delay over every order."""
    if not set_delays or not reset_delays:
        raise common.BenchError("no cycle to time")
    return max(set_delays) + max(reset_delays)


def worst_ratio(ours, kit, what):
    """The greatest ratio, ours over the kit's, of the same key."""
    if not ours or set(ours) != set(kit):
        raise common.BenchError(f"{what}: ours has {sorted(ours)}, the kit's {sorted(kit)}")
    for key in ours:
        if not (ours[key] > 0 and kit[key] > 0):
            raise common.BenchError(f"{what} at {key}: {ours[key]!r} over {kit[key]!r}")
    return max(ours[key] / kit[key] for key in ours)


def worst_at(values, load, what):
    """The greatest of {(load, key): value} at one load; none there fails."""
    found = [value for (at, _), value in values.items() if at == load]
    if not found:
        raise common.BenchError(f"{what}: nothing measured at {load:g} fF")
    return max(found)


@dataclass
class Comparison:
    """What the runs of one cell measured, by side and load."""
    sets: dict              # (side, load): set delay (s) of each cycle
    resets: dict            # (side, load): reset delay (s) of each cycle
    energies: dict          # side: (load, cycle): energy (J)
    supply: dict            # side: (load, cycle): energy from VDD alone (J)

    def cycle_times(self, side):
        found = {}
        for load in LOADS:
            found[load] = cycle_time(self.sets.get((side, load), []), self.resets.get((side, load), []))
        return found


def compare(plans, results):
    found = {}
    for plan, figures in zip(plans, results):
        comparison = found.setdefault(plan.name, Comparison({}, {}, {side: {} for side in SIDES},
                                                            {side: {} for side in SIDES}))
        for side in SIDES:
            sets, resets = delays(plan, figures, side)
            comparison.sets.setdefault((side, plan.load), []).extend(sets)
            comparison.resets.setdefault((side, plan.load), []).extend(resets)
            for number, cycle in enumerate(plan.cycles):
                comparison.energies[side][plan.load, cycle.label] = energy(plan, figures, side, number)
                comparison.supply[side][plan.load, cycle.label] = supply_energy(plan, figures, side, number)
    return found


# BENCH
def measured(setting, names=CELLS, lef_folder=LEF_FOLDER, table=None, kin=None, includes=None):
    """The figures of each cell by label, the plans that were run, and what they measured by cell.

    table holds the cells' entries (default the cell table), kin maps a cell to the library cell whose kit
    composition it faces, and includes lists the netlist files of the decks (default setting's netlist).
    """
    unknown = [name for name in names if (kin or {}).get(name, name) not in COMPOSITIONS]
    if unknown:
        raise common.BenchError(f"no kit composition for {', '.join(unknown)}")
    table = cells.load() if table is None else table
    areas = {name: area_ratio(name, lef_folder, kin=kin) for name in names}
    includes = [Path(setting.netlist)] if includes is None else [Path(path) for path in includes]
    ports = {}
    for netlist in includes:
        if not netlist.is_file():
            raise common.BenchError(f"{netlist} is missing")
        ports.update(subcircuits(netlist.read_text()))
    plans = []
    for name in names:
        cell_logic = logic.of_cell(name, table[name])
        count = {load: 0 for load in LOADS}
        for load, sequences in runs(cell_logic):
            count[load] += 1
            plans.append(plan(setting, name, cell_logic, load, sequences, count[load], ports, kin, includes))

    # Longest runs first, so that the two workers end together
    order = sorted(range(len(plans)), key=lambda number: -plans[number].edges[-1].stop)
    outputs = common.run_all([(run, (plans[number],)) for number in order])
    results = [None] * len(plans)
    for number, figures in zip(order, outputs):
        results[number] = figures

    # HAZARD TEST OF EVERY RUN BEFORE ANY RATIO
    for one_plan, figures in zip(plans, results):
        check(one_plan, figures)

    comparisons = compare(plans, results)
    found = {}
    for name in names:
        comparison = comparisons[name]
        ours, kit = comparison.cycle_times("o"), comparison.cycle_times("k")
        figures = {
            f"{name}_area_ratio": areas[name],
            f"{name}_delay_ratio": worst_ratio(ours, kit, f"{name} cycle time"),
            f"{name}_energy_ratio": worst_ratio(comparison.energies["o"], comparison.energies["k"],
                                                f"{name} cycle energy"),
            f"{name}_supply_energy_ratio": worst_ratio(comparison.supply["o"], comparison.supply["k"],
                                                       f"{name} cycle energy from VDD"),
        }
        for load in LOADS:
            figures[f"{name}_cycle_ps_{load:g}ff"] = ours[load] * 1e12
            figures[f"{name}_kit_cycle_ps_{load:g}ff"] = kit[load] * 1e12
            figures[f"{name}_energy_fj_{load:g}ff"] = worst_at(comparison.energies["o"], load, f"{name} energy") * 1e15
            edges = {(load, number): delay for number, delay in
                     enumerate(comparison.sets.get(("o", load), []) + comparison.resets.get(("o", load), []))}
            figures[f"{name}_worst_ps_{load:g}ff"] = worst_at(edges, load, f"{name} edge delay") * 1e12
        found[name] = figures
    return found, plans, comparisons


def bench(setting, names=CELLS, lef_folder=LEF_FOLDER):
    found, _, _ = measured(setting, names, lef_folder)
    lines = []
    for name in names:
        lines += [common.figure_line(BENCH, label, value) for label, value in found[name].items()
                  if not label.startswith((f"{name}_energy_fj_", f"{name}_worst_ps_"))]
    return lines
