"""Keeper sizing loop (architecture, Keeper sizing loop; design review DR5, DR11, DR22 to DR25).

Each point is a cell of its own: placed by lclayout (or from a stored placement), drawn by draw.py, extracted by
`signoff extract`, and measured by our own ngspice runs on that extracted netlist: the critical charge of Y in
every hold state at the typical corner, the kit comparison at each corner of the locked limits, the contention
bench at fs and sf, 1.08 V, -40 C, and the hysteresis bench at each corner, cold and hot. Each row carries the
digest and wiring capacitance of the netlist that its decks included, read from the decks as run.
"""
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from yardsizer import cells, rules, styles, template, tomlfile
from yardsizer.bench import common, contention, hysteresis, kit, stimulus, upset
from yardsizer.characterise import logic as cell_logic
from yardsizer.characterise import run as characterisation
from yardsizer.errors import InputError, shown

ROOT = cells.ROOT
BUILD = ROOT / "build"
OUT = BUILD / "keeper"
EXTRACTED = BUILD / "extracted"
STORED = ROOT / "tech" / "placement"
LIMITS = ROOT / "signoff" / "yardsizer.limits.toml"
TABLE = ROOT / "doc" / "keeper_pareto.md"
PLOT = ROOT / "doc" / "keeper_pareto.png"
GATES = ("ys_th22_1", "ys_th23_1", "ys_th23w2_1")
PLACED_BY = "yardsizer keeper, point {cell} (lclayout 0.0.18 with build/tech/lclayout_tech.py)"
WORKERS = 2

# STEPS (um): the keeper NMOS from the output NMOS's width down to the least width at the least length, then
# longer at the least width
LEAST_WIDTH = 0.15
LEAST_LENGTH = 0.13
LONGEST = 1.0
WIDTH_STEP = 0.05
LENGTH_STEP = 0.10
# The second axis at each of the BEST keeper points: the reset stack up to one finger of the P row, then the
# output inverter at 1.5 and 2 times X1 where the 20 fF cycle is the slower, then a narrower keeper PMOS.
BEST = 2
STACK_STEPS = (1.30, 1.50, 1.70, 1.90)
INVERTER_STEPS = ((1.11, 1.68), (1.48, 2.24))
NARROW_KEEPER_PMOS = 0.15
HYSTERESIS_TEMPS = (-40.0, 125.0)
COLD = "fs_sf_1p08V_m40C"
EPSILON = 1e-9

# WHAT THE PARETO MARKING WEIGHS: the kit ratios at the typical corner, the area and Y's least critical charge
OBJECTIVES = (("kit.delay_ratio@typ_1p20V_25C", "min"), ("kit.energy_ratio@typ_1p20V_25C", "min"),
              ("area_um2", "min"), ("upset.qcrit_fc@typ_1p20V_25C", "max"))


class KeeperError(InputError):
    pass


# POINTS
@dataclass
class Point:
    gate: str           # the library cell, ys_th22_1
    name: str           # ys_th22_k03
    axis: str           # keeper, stack, inverter or keeper pmos
    entry: dict         # its cell-table entry
    base: str = ""      # the point that a second-axis point starts from


def size(w, l):
    return {"w": round(w, 3), "l": round(l, 3)}


def check_keeper(w, l, widest):
    """A keeper NMOS within the loop's steps; one past either limit is refused."""
    if w < LEAST_WIDTH - EPSILON:
        raise KeeperError(f"keeper NMOS width {w:g} um is under the loop's least width, {LEAST_WIDTH:g} um")
    if w > widest + EPSILON:
        raise KeeperError(f"keeper NMOS width {w:g} um is over the output NMOS's {widest:g} um, where the loop starts")
    if l < LEAST_LENGTH - EPSILON:
        raise KeeperError(f"keeper NMOS length {l:g} um is under the loop's least length, {LEAST_LENGTH:g} um")
    if l > LONGEST + EPSILON:
        raise KeeperError(f"keeper NMOS length {l:g} um is over the loop's longest, {LONGEST:g} um")


def keeper_steps(widest):
    """(w, l) of the keeper NMOS at each point of the first axis."""
    if widest < LEAST_WIDTH - EPSILON:
        raise KeeperError(f"an output NMOS of {widest:g} um is under the loop's least width, {LEAST_WIDTH:g} um")
    sizes, width = [], widest
    while width > LEAST_WIDTH + EPSILON:
        sizes.append((round(width, 3), LEAST_LENGTH))
        width -= WIDTH_STEP
    sizes.append((LEAST_WIDTH, LEAST_LENGTH))
    length = LEAST_LENGTH + LENGTH_STEP
    while length < LONGEST - EPSILON:
        sizes.append((LEAST_WIDTH, round(length, 3)))
        length += LENGTH_STEP
    sizes.append((LEAST_WIDTH, LONGEST))
    for w, l in sizes:
        check_keeper(w, l, widest)
    return sizes


def stem(gate):
    if not gate.endswith("_1"):
        raise KeeperError(f"{gate} is not an X1 cell")
    return gate.removesuffix("_1")


def keeper_points(gate, entry):
    points = []
    for number, (w, l) in enumerate(keeper_steps(entry["output_nmos"]["w"]), 1):
        sized = {**entry, "keeper_nmos": size(w, l), "placement": "lclayout",
                 "reason": f"keeper loop, first axis, point {number} of {gate}"}
        points.append(Point(gate, f"{stem(gate)}_k{number:02d}", "keeper", sized))
    return points


def stack_entries(entry, widest):
    """The first part of the second axis from one keeper point: the reset stack at each step wider than it, up
    to one finger of the P row (widest)."""
    if max(STACK_STEPS) > widest + EPSILON:
        raise KeeperError(f"the stack steps pass one finger of the P row, {widest:g} um")
    return [{**entry, "reset_pmos": size(w, entry["reset_pmos"]["l"])} for w in STACK_STEPS
            if w > entry["reset_pmos"]["w"] + EPSILON]


# MODELS
def header(corner, temp=None):
    """Models, temperature and supply of a corner, as signoff's header gives them to a bench."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KeeperError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise KeeperError(f"{library} is missing")
    return (f"* {corner.name}\n.lib {library} mos_{corner.process}\n.temp {corner.temp if temp is None else temp:g}\n"
            f".param vdd={corner.vdd:g}\n")


# PROVENANCE: what the decks as run included
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_value(text):
    match = VALUE.match(text)
    if not match:
        raise KeeperError(f"{text!r} is not a SPICE value")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def subcircuit_lines(text, name):
    """The lines of one .subckt, continuations joined; None where the text has none of that name."""
    joined = re.sub(r"\n\s*\+", " ", text)
    inside, found = False, None
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, []
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            found.append(words)
    return found


def wiring_ff(text, name):
    """The summed capacitance (fF) of the capacitors in a netlist's .subckt."""
    lines = subcircuit_lines(text, name)
    if lines is None:
        raise KeeperError(f"no .subckt {name}")
    total = 0.0
    for words in lines:
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise KeeperError(f"capacitor line {' '.join(words)!r} has no value")
            total += spice_value(words[3])
    return total * 1e15


@dataclass(frozen=True)
class Included:
    path: str
    digest: str
    wiring_ff: float


def included(deck_path, name):
    """The file that a deck as run included for the .subckt name: exactly one must define it."""
    text = Path(deck_path).read_text()
    found = []
    for path in INCLUDE.findall(text):
        target = Path(path)
        if not target.is_absolute():
            target = Path(deck_path).parent / target
        if not target.is_file():
            raise KeeperError(f"{deck_path} includes {path}, which is missing")
        body = target.read_text()
        if subcircuit_lines(body, name) is not None:
            found.append(Included(str(target), digest(target), wiring_ff(body, name)))
    if len(found) != 1:
        raise KeeperError(f"{deck_path} includes {len(found)} files that define {name}, not one")
    return found[0]


def provenance(folder, name, extracted):
    """The one netlist that every deck under folder included for name; it must be the extracted netlist."""
    decks = sorted(Path(folder).rglob("deck.sp"))
    if not decks:
        raise KeeperError(f"no deck as run under {folder}")
    if not Path(extracted).is_file():
        raise KeeperError(f"{extracted} is missing")
    wanted = digest(extracted)
    seen = {}
    for deck_path in decks:
        found = included(deck_path, name)
        seen.setdefault(found, deck_path)
    for found, deck_path in seen.items():
        if found.digest != wanted:
            raise KeeperError(f"{deck_path} included {found.path} (sha256 {found.digest[:12]}), whose digest differs "
                              f"from that of {extracted} ({wanted[:12]})")
    if len(seen) != 1:
        raise KeeperError(f"the decks of {name} included {len(seen)} different netlists")
    return next(iter(seen)), len(decks)


# ROWS
@dataclass
class Row:
    point: Point
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    placement: str = ""
    digest: str = ""
    wiring_ff: float | None = None
    decks: int = 0
    seconds: float = 0.0
    mark: str = ""
    misses: list = field(default_factory=list)
    error: str = ""          # a measurement that could not be trusted, such as a netlist of the wrong origin

    @property
    def failed(self):
        return bool(self.failures or self.error)


# THE LOCKED ROWS THAT A POINT MUST MEET
@dataclass(frozen=True)
class Requirement:
    name: str
    key: str            # BENCH.KIND
    bound: str          # min or max
    limit: float
    runs: tuple         # the runs whose figures it judges


def requirements(gate, corners, path=LIMITS):
    """The gate's locked rows, less the stretch goals, each with the runs of the loop that it judges."""
    table = tomlfile.read(path, KeeperError, "locked limits")
    names = [corner.name for corner in corners]
    found = []
    for spec in table.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if spec.get("stretch") or not figure.startswith(f"{gate}_"):
            continue
        kind = figure.removeprefix(f"{gate}_")
        bound = "min" if "min" in spec else "max" if "max" in spec else None
        if bound is None:
            raise KeeperError(f"{shown(path)}: {spec.get('name')} has neither min nor max")
        at = spec.get("corners", names)
        if bench == "hysteresis":
            temps = spec.get("at", {}).get("temp", [])
            if not temps:
                raise KeeperError(f"{shown(path)}: {spec['name']} names no temperatures")
            runs = tuple(f"{corner}@{float(temp):g}C" for corner in at for temp in temps)
        elif bench == "contention":
            runs = (COLD,)
        elif bench in ("kit", "upset"):
            runs = tuple(at)
        else:
            raise KeeperError(f"{shown(path)}: {spec['name']} is of a bench that the loop does not run ({bench})")
        found.append(Requirement(spec["name"], f"{bench}.{kind}", bound, float(spec[bound]), runs))
    if not found:
        raise KeeperError(f"{shown(path)}: no row for {gate}")
    return found


# The loop takes no second bisection at every point; the upset bench judges that row.
NOT_JUDGED = {"upset.agree_pct": "the two bisections' agreement is the upset bench's row; the loop takes one "
                                 "bisection at each point"}


def misses(row, rows_of_gate):
    """(requirement, run, value or None, excess) of every locked row that a row misses."""
    found = []
    for requirement in rows_of_gate:
        if requirement.key in NOT_JUDGED:
            continue
        for run in requirement.runs:
            value = row.figures.get(f"{requirement.key}@{run}")
            if value is None:
                found.append((requirement, run, None, math.inf))
                continue
            if requirement.bound == "max" and value > requirement.limit:
                excess = value / requirement.limit - 1 if requirement.limit > 0 else math.inf
                found.append((requirement, run, value, excess))
            elif requirement.bound == "min" and value < requirement.limit:
                excess = requirement.limit / value - 1 if value > 0 else math.inf
                found.append((requirement, run, value, excess))
    return found


def miss_text(miss):
    requirement, run, value, excess = miss
    if value is None:
        return f"{requirement.name} ({run}): no figure"
    return f"{requirement.name} ({run}): {value:.4g} against {requirement.bound} {requirement.limit:g}"


# PARETO
def dominates(first, second, objectives=OBJECTIVES):
    """Whether the first figures are at least as good in every objective and better in one."""
    better = False
    for key, sense in objectives:
        a, b = first[key], second[key]
        if sense == "min":
            a, b = -a, -b
        if a < b:
            return False
        if a > b:
            better = True
    return better


def mark(rows, objectives=OBJECTIVES):
    """{name: mark} of each row: failed (kept, and never dominating), dominated, or non-dominated. A row that lacks
    a figure of the objectives fails."""
    marks, complete = {}, {}
    for name, (failed, figures) in rows.items():
        missing = [key for key, _ in objectives if figures.get(key) is None]
        if failed:
            marks[name] = "failed"
        elif missing:
            marks[name] = f"failed: no {', '.join(missing)}"
        else:
            complete[name] = figures
    for name, figures in complete.items():
        beaten = any(dominates(other, figures, objectives) for key, other in complete.items() if key != name)
        marks[name] = "dominated" if beaten else "non-dominated"
    return marks


# CHOICE
def worst_ratio(row, kind, corners):
    values = [row.figures.get(f"kit.{kind}@{corner.name}") for corner in corners]
    return math.inf if None in values else max(values)


def choose(rows, rows_of_gate, corners):
    """The row that meets every locked row with the least kit delay ratio (then energy, then area); where none
    does, the unfailed row with the least greatest excess. Returns (row, its misses) or (None, [])."""
    live = [row for row in rows if not row.failed]
    if not live:
        return None, []

    def order(row):
        return (worst_ratio(row, "delay_ratio", corners), worst_ratio(row, "energy_ratio", corners),
                row.figures.get("area_um2", math.inf), row.point.name)

    meeting = [row for row in live if not misses(row, rows_of_gate)]
    if meeting:
        return min(meeting, key=order), []
    closest = min(live, key=lambda row: (max(miss[3] for miss in misses(row, rows_of_gate)), *order(row)))
    return closest, misses(closest, rows_of_gate)


# REALISING A POINT
def extraction_config(point, out):
    """A configuration that lets signoff extract one point; generated, never committed."""
    relative = os.path.relpath(out, ROOT)
    text = f"""# Generated by yardsizer keeper for 'signoff extract' of one point of the keeper loop; not committed.
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[library]
cells = ["{point.name}", "ys_tap_1"]
layout = "{relative}/gds/{{cell}}.gds"
schematic = "{relative}/cells/{{cell}}.spice"
lef = ["{relative}/lef/{{cell}}.lef", "{relative}/lef/ys_site.lef"]
verilog = "{relative}/verilog/{{cell}}.v"
tap = "ys_tap_1"
joined = ["VDD", "VSS"]

[[cell]]
name = "{point.name}"
ports = "{' '.join(styles.schematic(point.name, point.entry).ports)}"

[[cell]]
name = "ys_tap_1"
ports = "VDD VSS"
layout = "build/gds/ys_tap_1.gds"
schematic = "cells/ys_tap_1.spice"
lef = ["lef/ys_tap_1.lef", "lef/ys_site.lef"]
verilog = "verilog/ys_tap_1.v"
bench = "tap"
reason = "it has ties alone and no logic"

[[bench]]
name = "tap"
deck = "benches/tap.sp"
"""
    path = out / "configs" / f"{point.name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def extract(point, out):
    """signoff extract of the point, into build/extracted."""
    config = extraction_config(point, out)
    target = EXTRACTED / f"{point.name}.spice"
    target.unlink(missing_ok=True)
    if shutil.which("signoff") is None:
        raise KeeperError("signoff is not on PATH")
    result = subprocess.run(["signoff", "extract", os.path.relpath(config, ROOT), point.name], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not target.is_file():
        raise KeeperError(f"signoff extract of {point.name} failed (exit {result.returncode}): "
                          f"{(result.stdout + result.stderr).strip()[-400:]}")
    return target


def realise(point, out, stored, kit_template, kit_rules):
    """Place, draw and extract one point; returns how it was placed."""
    from yardsizer import cli

    circuit = styles.schematic(point.name, point.entry, kit_template)
    problem = cells.entry_problem(point.name, point.entry, kit_template)
    if problem:
        raise KeeperError(f"{point.name}: {problem}")
    entry = dict(point.entry)
    if stored:
        placements = STORED
        if not (STORED / f"{point.name}.json").is_file():
            raise KeeperError(f"{point.name}: no stored placement in {shown(STORED)}")
        how = "lclayout, stored"
    else:
        placements = out / "placement"
        try:
            placement = cli.run_lclayout(point.name, circuit)
            placement["generated_by"] = PLACED_BY.format(cell=point.name)
            cli.write(placements / f"{point.name}.json", cli.json.dumps(placement, indent=1, sort_keys=True) + "\n")
            how = "lclayout"
        except cli.BuildError as failure:
            entry["placement"] = "euler"
            how = f"draw.py's Euler order, because {str(failure).split(';')[0]}"
    cli.build_cell(point.name, entry, out, kit_template, kit_rules, placements=placements)
    extract(point, out)
    return how


# MEASURING A POINT
def netlist_of(point, out):
    """The netlist that the point's decks include: the one that signoff extract wrote."""
    return EXTRACTED / f"{point.name}.spice"


def kit_netlists(gate):
    found = []
    for part in kit.composition(gate):
        path = EXTRACTED / f"{part.cell}.spice"
        if path not in found:
            found.append(path)
    return found


def measure(point, row, out, corners):
    """Every figure of one point into row; a switching, holding or hazard fault fails the row at its corner."""
    name = point.name
    netlist = netlist_of(point, out)
    folder = out / "runs" / name
    shutil.rmtree(folder, ignore_errors=True)
    logic = cell_logic.of_cell(name, point.entry)
    typical = corners[0]
    figures = row.figures

    def failed(where, problem):
        row.failures.append(f"{where}: {problem}")

    # AREA
    figures["area_um2"] = kit.footprint((out / "lef" / f"{name}.lef").read_text(), name, out / "lef" / f"{name}.lef")

    # HYSTERESIS AT EACH CORNER, COLD AND HOT
    cases = stimulus.hysteresis_cases(logic, hysteresis.SWITCH, hysteresis.HOLD)
    for corner in corners:
        for temp in HYSTERESIS_TEMPS:
            run = f"{corner.name}@{temp:g}C"
            try:
                title = f"{name} hysteresis, {corner.name} at {temp:g} C, {hysteresis.LOAD:g} fF"
                found = stimulus.run_cases(title, header(corner, temp), netlist, name, logic, cases, corner.vdd,
                                           hysteresis.LOAD, hysteresis.MAX_STEP, folder / f"hysteresis_{run}")
                for fault in found.faults:
                    failed(run, fault)
                figures[f"hysteresis.pass@{run}"] = 1.0 if found.passed else 0.0
            except common.BenchError as problem:
                failed(run, f"hysteresis: {problem}")

    # CONTENTION AT FS AND SF, 1.08 V, -40 C
    cases = stimulus.product_cases(logic, contention.WINDOW)
    verdict = stimulus.Verdict()
    try:
        for process, vdd, temp in contention.CORNERS:
            text = common.header(header(typical), process=process, vdd=vdd, temp=temp)
            title = f"{name} contention, {process} {vdd:g} V {temp:g} C, {contention.LOAD:g} fF"
            found = stimulus.run_cases(title, text, netlist, name, logic, cases, vdd, contention.LOAD,
                                       contention.MAX_STEP, folder / f"contention_{process}")
            verdict.faults += [f"{process}: {fault}" for fault in found.faults]
            verdict.edges += found.edges
        for fault in verdict.faults:
            failed(COLD, fault)
        figures[f"contention.pass@{COLD}"] = 1.0 if verdict.passed else 0.0
        if verdict.worst() is not None:
            figures[f"contention.worst_ns@{COLD}"] = verdict.worst()
    except common.BenchError as problem:
        failed(COLD, f"contention: {problem}")

    # CRITICAL CHARGE OF Y, IN EVERY HOLD STATE, AT THE TYPICAL CORNER
    try:
        found = upset.critical_charges(header(typical), netlist, name, logic, typical.vdd, folder / "upset")
        by_level = {}
        for hold, search in found:
            if search.miss:
                failed(typical.name, f"critical charge of {hold.title()}: {search.miss}")
                continue
            level = upset.node_level("Y", hold.state, logic)
            by_level.setdefault(level, {})[hold.title()] = search.charge
        for level, charges in sorted(by_level.items()):
            figures[f"qcrit_y{level}_fc"] = upset.least(charges)[1]
        if len(by_level) == 2:
            figures[f"upset.qcrit_fc@{typical.name}"] = min(figures["qcrit_y0_fc"], figures["qcrit_y1_fc"])
    except common.BenchError as problem:
        failed(typical.name, f"critical charge: {problem}")

    # KIT COMPARISON AT EACH CORNER
    for corner in corners:
        setting = common.Setting(corner.name, corner.process, corner.vdd, corner.temp, header(corner), netlist,
                                 folder / f"kit_{corner.name}")
        try:
            measured, _, _ = kit.measured(setting, [name], out / "lef", {name: point.entry}, {name: point.gate},
                                       [netlist, *kit_netlists(point.gate)])
        except common.BenchError as problem:
            failed(corner.name, f"kit comparison: {problem}")
            continue
        for label, value in measured[name].items():
            figures[f"kit.{label.removeprefix(name + '_')}@{corner.name}"] = value

    # PROVENANCE, FROM THE DECKS AS RUN
    try:
        found, count = provenance(folder, name, EXTRACTED / f"{name}.spice")
        row.digest, row.wiring_ff, row.decks = found.digest, found.wiring_ff, count
    except KeeperError as problem:
        row.error = f"provenance: {problem}"


def run_point(point, out, stored, corners, kit_template, kit_rules, say=print):
    row = Row(point)
    start = time.monotonic()
    try:
        row.placement = realise(point, out, stored, kit_template, kit_rules)
    except InputError as problem:
        row.failures.append(f"layout: {problem}")
    if not row.failures:
        measure(point, row, out, corners)
    row.seconds = time.monotonic() - start
    status = "failed: " + (row.error or row.failures[0]) if row.failed else "passed every run"
    say(f"{point.name} ({point.axis}): {row.seconds:.0f} s, {status}", flush=True)
    return row


def run_points(points, out, stored, corners, workers, say=print):
    kit_rules = rules.load()
    kit_template = template.load_checked(rules=kit_rules)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: run_point(point, out, stored, corners, kit_template, kit_rules, say),
                             points))


# REPORTS
SIZE_KEYS = ("keeper_nmos", "keeper_pmos", "reset_pmos", "output_nmos", "output_pmos")


def size_text(entry, key):
    return f"{entry[key]['w']:g}/{entry[key]['l']:g}"


def csv_rows(rows):
    keys = sorted({key for row in rows for key in row.figures})
    header_row = ["gate", "point", "axis", "base", *SIZE_KEYS, "placement", "mark", "failed", "misses", *keys,
                  "netlist_sha256", "wiring_ff", "decks", "seconds"]
    found = [header_row]
    for row in rows:
        found.append([row.point.gate, row.point.name, row.point.axis, row.point.base,
                      *(size_text(row.point.entry, key) for key in SIZE_KEYS), row.placement, row.mark,
                      " | ".join(([row.error] if row.error else []) + row.failures),
                      " | ".join(miss_text(miss) for miss in row.misses),
                      *(f"{row.figures[key]:.6g}" if key in row.figures else "" for key in keys),
                      row.digest, "" if row.wiring_ff is None else f"{row.wiring_ff:.4f}", row.decks,
                      f"{row.seconds:.1f}"])
    return found


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows(csv_rows(rows))


def figure_text(row, key, digits=3):
    value = row.figures.get(key)
    return "-" if value is None else f"{value:.{digits}g}"


def placed_by(row):
    if row.placement.startswith("lclayout"):
        return "lclayout"
    if row.placement.startswith("draw.py"):
        return "Euler order"
    return "-"


def markdown(rows, corners, chosen, run, seconds):
    typical, slow = corners[0].name, corners[-1].name
    lines = ["# Keeper sizing loop: every point", "",
             f"Written by `make keeper` (`yardsizer keeper`), {run}; {len(rows)} points in {seconds / 60:.1f} min. "
             "Every point was placed, drawn, extracted by `signoff extract` and simulated on that extracted "
             "netlist. Delay and energy are the kit comparison's DATA-NULL cycle ratios (the larger load's, and the "
             "worst cycle's), area is the LEF footprint, Qc is the least critical charge of Y over the hold states "
             f"with Y at 0 and at 1 ({typical}, one bisection from {upset.FIRST[0]:g} to {upset.FIRST[1]:g} fC). "
             "Where lclayout fails its own LVS, the point is placed by draw.py's own Euler order, and pareto.csv "
             "gives lclayout's failure. "
             f"Contention is the slowest edge at fs and sf, 1.08 V, -40 C. The mark is the Pareto marking over delay "
             f"and energy at {typical}, area and Qc; a failed point stays in the table with its corner and reason.",
             "", "The locked rows that a point must meet are read from signoff/yardsizer.limits.toml. The "
             "agreement of two bisections (upset_agree) is not judged here: the loop takes one bisection a point.", ""]
    for gate in dict.fromkeys(row.point.gate for row in rows):
        lines += [f"## {gate}", ""]
        pick = chosen.get(gate)
        if pick:
            row, missed = pick
            if missed:
                lines.append(f"Chosen: {row.point.name}, the closest point; it misses "
                             f"{'; '.join(miss_text(miss) for miss in missed)}.")
            else:
                lines.append(f"Chosen: {row.point.name}, which meets every locked row that the loop judges.")
            lines.append("")
        lines += [f"| point | axis | keeper N | keeper P | reset P | output N/P | placed by | area um2 | delay {typical} | delay "
                  f"{slow} | energy {typical} | energy {slow} | cycle 20 fF ps | Qc Y=0 fC | Qc Y=1 fC | cold edge ns | "
                  "wiring fF | mark | misses |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row.point.gate != gate:
                continue
            entry = row.point.entry
            state = row.mark
            if row.failed:
                state = "failed: " + (row.error or row.failures[0]).replace("|", "/")
            missed = "-" if row.failed else "; ".join(miss_text(miss) for miss in row.misses) or "none"
            lines.append(
                f"| {row.point.name} | {row.point.axis} | {size_text(entry, 'keeper_nmos')} | "
                f"{size_text(entry, 'keeper_pmos')} | {size_text(entry, 'reset_pmos')} | "
                f"{entry['output_nmos']['w']:g}/{entry['output_pmos']['w']:g} | {placed_by(row)} | "
                f"{figure_text(row, 'area_um2', 4)} | "
                f"{figure_text(row, f'kit.delay_ratio@{typical}')} | {figure_text(row, f'kit.delay_ratio@{slow}')} | "
                f"{figure_text(row, f'kit.energy_ratio@{typical}')} | {figure_text(row, f'kit.energy_ratio@{slow}')} | "
                f"{figure_text(row, f'kit.cycle_ps_20ff@{typical}', 4)} | {figure_text(row, 'qcrit_y0_fc', 4)} | "
                f"{figure_text(row, 'qcrit_y1_fc', 4)} | {figure_text(row, f'contention.worst_ns@{COLD}')} | "
                f"{'-' if row.wiring_ff is None else f'{row.wiring_ff:.2f}'} | {state} | {missed} |")
        lines.append("")
    lines += ["The plot doc/keeper_pareto.png was drawn by the same `make keeper` run (`yardsizer keeper`).", ""]
    return "\n".join(lines)


def plot(rows, path, run):
    """Delay against energy at the typical corner, each gate in its colour, the non-dominated points filled."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    typical = "typ_1p20V_25C"
    figure, axes = pyplot.subplots(figsize=(7, 5), dpi=120)
    for gate, colour in zip(GATES, ("tab:blue", "tab:orange", "tab:green")):
        for front in (False, True):
            chosen = [row for row in rows if row.point.gate == gate and not row.failed
                      and (row.mark == "non-dominated") == front
                      and f"kit.delay_ratio@{typical}" in row.figures and f"kit.energy_ratio@{typical}" in row.figures]
            if not chosen:
                continue
            axes.scatter([row.figures[f"kit.energy_ratio@{typical}"] for row in chosen],
                         [row.figures[f"kit.delay_ratio@{typical}"] for row in chosen],
                         s=36 if front else 18, c=colour if front else "none", edgecolors=colour,
                         label=f"{gate} {'non-dominated' if front else 'dominated'}")
    axes.axhline(1.0, color="grey", linewidth=0.6)
    axes.axvline(1.0, color="grey", linewidth=0.6)
    axes.set_xlabel(f"energy ratio against the kit composition, {typical}")
    axes.set_ylabel(f"DATA-NULL cycle ratio against the kit composition, {typical}")
    axes.set_title(f"Keeper loop points, {run}", fontsize=8)
    axes.legend(fontsize=6)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


# THE LOOP
def best_points(rows, rows_of_gate, count=BEST):
    """The keeper points that the second axis starts from: of those that pass every run, the fewest misses of
    rows other than the kit ratios first, then the least kit delay ratio."""
    corners = {run for requirement in rows_of_gate if requirement.key.startswith("kit.") for run in requirement.runs}

    def order(row):
        other = [miss for miss in misses(row, rows_of_gate) if not miss[0].key.startswith("kit.")]
        delay = max((row.figures.get(f"kit.delay_ratio@{corner}", math.inf) for corner in corners), default=math.inf)
        return len(other), delay, row.point.name

    live = [row for row in rows if not row.failed and row.point.axis == "keeper"]
    return [row for row in sorted(live, key=order)][:count]


def needs_inverter(row, corners):
    """Whether the 20 fF cycle sets the delay ratio at some corner (architecture: the inverter only where the
    20 fF delay needs it)."""
    for corner in corners:
        ratios = {}
        for load in kit.LOADS:
            ours = row.figures.get(f"kit.cycle_ps_{load:g}ff@{corner.name}")
            theirs = row.figures.get(f"kit.kit_cycle_ps_{load:g}ff@{corner.name}")
            if ours is None or theirs is None:
                return False
            ratios[load] = ours / theirs
        if ratios[max(kit.LOADS)] >= ratios[min(kit.LOADS)]:
            return True
    return False


def run_name():
    """The commit of the tree that the loop ran on, and whether it had changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git tree"
    return f"main at {head}{' with changes not yet committed' if dirty else ''}"


def ensure_kit_netlists(gates):
    """The kit cells of the gates' compositions, extracted by signoff into build/extracted where missing."""
    missing = sorted({path.stem for gate in gates for path in kit_netlists(gate) if not path.is_file()})
    if not missing:
        return
    result = subprocess.run(["signoff", "extract", "signoff/yardsizer.toml", *missing], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    still = [name for name in missing if not (EXTRACTED / f"{name}.spice").is_file()]
    if result.returncode != 0 or still:
        raise KeeperError(f"signoff extract of the kit cells {', '.join(missing)} failed (exit {result.returncode}): "
                          f"{(result.stdout + result.stderr).strip()[-400:]}")


def judge(rows, requirements_of, corners):
    """Misses and Pareto marks of every row, and the chosen row of each gate."""
    chosen = {}
    for gate, rows_of_gate in requirements_of.items():
        mine = [row for row in rows if row.point.gate == gate]
        for row in mine:
            row.misses = [] if row.failed else misses(row, rows_of_gate)
        marks = mark({row.point.name: (row.failed, row.figures) for row in mine})
        for row in mine:
            row.mark = marks[row.point.name]
            missing = row.mark.removeprefix("failed: ")
            if row.mark.startswith("failed: no ") and missing not in row.failures:
                row.failures.append(missing)
        chosen[gate] = choose(mine, rows_of_gate, corners)
    return chosen


def loop(gates=GATES, out=OUT, stored=False, only=None, workers=WORKERS, second=True, docs=False, say=print):
    """Run the loop; returns its rows and the chosen row of each gate. A row whose decks included another netlist
    than the extracted one fails the loop, after the table is written."""
    start = time.monotonic()
    run = run_name()
    out = Path(out)
    unknown = [gate for gate in gates if gate not in GATES]
    if unknown:
        raise KeeperError(f"the keeper loop runs for {', '.join(GATES)}, not {', '.join(unknown)}")
    table = cells.load()
    corners = characterisation.corners(LIMITS)
    requirements_of = {gate: requirements(gate, corners) for gate in gates}
    points = [point for gate in gates for point in keeper_points(gate, table[gate])]
    if only:
        names = {point.name for point in points}
        wrong = [name for name in only if name not in names]
        if wrong:
            raise KeeperError(f"no keeper point {', '.join(wrong)} of {', '.join(gates)}")
        points = [point for point in points if point.name in only]
        second = False
    if not stored:
        from yardsizer import cli
        cli.lclayout_tech()
    ensure_kit_netlists(gates)
    shutil.rmtree(out / "runs", ignore_errors=True)
    say(f"keeper loop: {len(points)} points of the first axis, {workers} at once", flush=True)
    rows = run_points(points, out, stored, corners, workers, say)

    if second:
        widest = cells.row_limits(template.load())["p"]
        judge(rows, requirements_of, corners)
        stacks = []
        for gate in gates:
            bases = best_points([row for row in rows if row.point.gate == gate], requirements_of[gate])
            for base in bases:
                stacks += [(base, sized) for sized in stack_entries(base.point.entry, widest)]
        numbers = {}

        def named(gate, axis, sized, base):
            numbers[gate] = numbers.get(gate, 0) + 1
            reason = f"keeper loop, second axis ({axis}) from {base.point.name}"
            return Point(gate, f"{stem(gate)}_s{numbers[gate]:02d}", axis, {**sized, "reason": reason}, base.point.name)

        first = [named(base.point.gate, "stack", sized, base) for base, sized in stacks]
        say(f"keeper loop: {len(first)} points of the reset stack", flush=True)
        stack_rows = run_points(first, out, stored, corners, workers, say)
        rows += stack_rows
        judge(rows, requirements_of, corners)
        more = []
        for gate in gates:
            for base in best_points([row for row in rows if row.point.gate == gate], requirements_of[gate]):
                grown = [row for row in stack_rows if row.point.base == base.point.name and not row.failed]
                top = max(grown, key=lambda row: row.point.entry["reset_pmos"]["w"], default=base)
                inverters = []
                if needs_inverter(top, corners):
                    for n, p in INVERTER_STEPS:
                        if n > top.point.entry["output_nmos"]["w"] + EPSILON:
                            inverters.append({**top.point.entry, "output_nmos": size(n, top.point.entry["output_nmos"]["l"]),
                                              "output_pmos": size(p, top.point.entry["output_pmos"]["l"])})
                more += [named(gate, "inverter", sized, base) for sized in inverters]
                for sized in [top.point.entry, *inverters]:
                    if sized["keeper_pmos"]["w"] > NARROW_KEEPER_PMOS + EPSILON:
                        narrow = {**sized, "keeper_pmos": size(NARROW_KEEPER_PMOS, sized["keeper_pmos"]["l"])}
                        more.append(named(gate, "keeper pmos", narrow, base))
        say(f"keeper loop: {len(more)} points of the inverter and the keeper PMOS", flush=True)
        rows += run_points(more, out, stored, corners, workers, say)

    chosen = judge(rows, requirements_of, corners)
    seconds = time.monotonic() - start
    write_csv(out / "pareto.csv", rows)
    say(f"wrote {shown(out / 'pareto.csv')}", flush=True)
    if docs:
        TABLE.write_text(markdown(rows, corners, chosen, run, seconds))
        plot(rows, PLOT, run)
        say(f"wrote {shown(TABLE)} and {shown(PLOT)}", flush=True)
    for gate, (row, missed) in chosen.items():
        if row is None:
            say(f"{gate}: no point passed every run", flush=True)
        elif missed:
            say(f"{gate}: chosen {row.point.name}, the closest; it misses {'; '.join(map(miss_text, missed))}", flush=True)
        else:
            say(f"{gate}: chosen {row.point.name}, which meets every locked row that the loop judges", flush=True)
    say(f"keeper loop: {len(rows)} points in {seconds:.0f} s", flush=True)
    wrong = [row for row in rows if row.error]
    if wrong:
        raise KeeperError("\n".join(f"{row.point.name}: {row.error}" for row in wrong))
    return rows, chosen


# THE CHOICE INTO THE CELL TABLE
def write_choice(gate, row, missed, path=cells.CELLS_FILE):
    """Write the chosen point's sizes and reason into the gate's section of the cell table."""
    text = Path(path).read_text()
    lines = text.splitlines(keepends=True)
    try:
        begin = next(index for index, line in enumerate(lines) if line.strip() == f"[{gate}]")
    except StopIteration:
        raise KeeperError(f"{shown(path)} has no [{gate}]") from None
    end = next((index for index in range(begin + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    written = set()
    reason = f"keeper loop point {row.point.name} ({row.point.axis} axis)" + (
        f"; the closest point, it misses {'; '.join(map(miss_text, missed))}" if missed else
        "; it meets every locked row that the loop judges")
    for index in range(begin + 1, end):
        key = lines[index].split("=", 1)[0].strip()
        if key in SIZE_KEYS or key == "set_nmos":
            value = row.point.entry[key]
            lines[index] = f"{key} = {{ w = {value['w']:g}, l = {value['l']:g} }}\n"
            written.add(key)
        elif key == "reason":
            lines[index] = f"reason = \"{reason}\"\n"
            written.add(key)
    left = [key for key in (*SIZE_KEYS, "reason") if key not in written]
    if left:
        raise KeeperError(f"{shown(path)}: [{gate}] has no {', '.join(left)}")
    Path(path).write_text("".join(lines))
