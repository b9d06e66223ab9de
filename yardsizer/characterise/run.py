import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from yardsizer import ngspice, tomlfile
from yardsizer.characterise import deck, kit, logic, measure
from yardsizer.errors import InputError, shown

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "yardsizer.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "characterise"
WIDER = 3                # tries of a run, each window twice as long as the last, before an unsettled output fails it
WORKERS = 2
# A measure that found no crossing before the run ended: an output too slow for its window
MISSED = re.compile(r"^Error: measure\s+\w+\s+.*: out of interval$")


class CharacteriseError(InputError):
    pass


def corners(path=LIMITS):
    found = tomlfile.read(path, CharacteriseError, "locked limits").get("corner", [])
    if not found:
        raise CharacteriseError(f"{shown(path)}: no [[corner]]")
    try:
        return [deck.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in found]
    except KeyError as missing:
        raise CharacteriseError(f"{shown(path)}: a [[corner]] has no {missing}") from None


@dataclass
class Result:
    """A cell's figures at one corner."""
    name: str
    logic: object
    corner: deck.Corner
    grid: kit.Grid
    netlist: Path
    chosen: dict = field(default_factory=dict)      # (pin, edge) -> {(slew index, load index): side index}
    picks: dict = field(default_factory=dict)       # (pin, edge) -> {(slew index, load index): delays (ns) of its sides}
    edges: dict = field(default_factory=dict)       # (slew index, load index) -> [measure.Edge], one an arc
    leakage: dict = field(default_factory=dict)     # (vector levels, state) -> pW


def netlist_of(name, extracted=EXTRACTED):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{shown(path)} is missing: run 'signoff extract signoff/yardsizer.toml {name}' first")
    return path


def transient_edges(result, slew, load, steps, folder):
    """The measured edges of one run; an unsettled output doubles the window, WIDER tries in all."""
    for attempt in range(WIDER):
        text, timeline = deck.transient(result.name, result.logic, result.corner, result.grid, slew, load, steps,
                                        result.netlist, widen=2 ** attempt)
        try:
            output = ngspice.run(text, folder)
            return measure.read_transient(output, timeline, result.logic, steps, result.corner.vdd)
        except (measure.Unsettled, ngspice.RunError) as problem:
            if isinstance(problem, ngspice.RunError) and not missed_only(problem):
                raise
            if attempt == WIDER - 1:
                raise ngspice.FigureError(f"{folder}: {problem}") from None
    raise AssertionError("unreachable")


def missed_only(problem):
    """True when ngspice ran to the end and all that it reports are measures with no crossing."""
    head, *lines = str(problem).splitlines()
    return head.startswith("ngspice exited with 0 ") and bool(lines) and all(MISSED.match(line) for line in lines)


def leak(result, folder):
    text, visited, names = deck.leakage(result.name, result.logic, result.corner, result.netlist)
    output = ngspice.run(text, folder)
    result.leakage = measure.read_leakage(output, names, visited, result.logic, result.corner.vdd)


def slowest_sides(arcs, edges, where):
    """Each arc's edge in its slowest side state, by its largest output delay, and the delays of every state."""
    kept, picks = [], {}
    for arc in arcs:
        found = [edge for edge in edges if (edge.pin, edge.edge) == (arc.pin, arc.edge)]
        if [edge.side for edge in found] != list(range(len(arc.sides))):
            raise ngspice.FigureError(f"{where}: {len(found)} edges of {arc.pin} {arc.edge}, "
                                      f"for {len(arc.sides)} side states")
        delays = [max(delay for delay, _ in edge.timing.values()) for edge in found]
        kept.append(found[measure.slowest(delays)])
        picks[arc.pin, arc.edge] = delays
    return kept, picks


def grid_point(result, row, column, folder):
    """Every side state of every arc at one grid point; each table entry is that of the slowest state there."""
    arcs = result.logic.arcs
    steps = result.logic.sequence({(arc.pin, arc.edge): range(len(arc.sides)) for arc in arcs})
    edges = transient_edges(result, result.grid.slews[row], result.grid.loads[column], steps, folder)
    kept, picks = slowest_sides(arcs, edges, folder)
    for key, delays in picks.items():
        result.picks.setdefault(key, {})[row, column] = delays
        result.chosen.setdefault(key, {})[row, column] = measure.slowest(delays)
    result.edges[row, column] = kept


def characterise(names, table, corner_list, runs=RUNS, workers=WORKERS, extracted=EXTRACTED, say=print):
    """Every named cell at every corner: leakage first, then the grid, workers runs at once."""
    start = time.monotonic()
    grids = {corner.name: kit.grid(corner.name) for corner in corner_list}
    results = []
    for corner in corner_list:
        for name in names:
            if not logic.has_logic(table[name]):
                raise CharacteriseError(f"{name} has no logic to characterise")
            results.append(Result(name, logic.of_cell(name, table[name]), corner, grids[corner.name], netlist_of(name, extracted)))

    def folder(result, what):
        return Path(runs) / result.corner.name / result.name / what

    with ThreadPoolExecutor(max_workers=workers) as pool:
        first = [pool.submit(leak, result, folder(result, "leakage")) for result in results]
        for job in first:
            job.result()
        say(f"leakage: {len(first)} runs, {time.monotonic() - start:.1f} s")
        jobs = [pool.submit(grid_point, result, row, column, folder(result, f"s{row}_l{column}"))
                for result in results
                for row in range(len(result.grid.slews)) for column in range(len(result.grid.loads))]
        for job in jobs:
            job.result()
    say(f"grid: {len(jobs)} runs; characterisation took {time.monotonic() - start:.1f} s with {workers} workers")
    return results
