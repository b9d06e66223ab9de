import csv
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from yardsizer import cells, keeper
from yardsizer.bench import common
from yardsizer.bench import upset as bisection
from yardsizer.characterise import run as characterisation
from yardsizer.errors import InputError, shown
from yardsizer.layout import spacing

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "upset"
GDS = ROOT / "build" / "gds"
DOC = ROOT / "doc" / "upset.md"
FIELDS = ("corner", "cell", "node", "node_level", "state", "inputs", "first_fc", "second_fc", "disagreement_pct",
          "critical_fc", "miss")


class StudyError(InputError):
    pass


def state_holding(table=None):
    """The cells of the table that store a value, in its order."""
    table = cells.read() if table is None else table
    return [name for name, entry in table.items() if entry.get("style") in bisection.STORAGE]


# LOCKED ROWS
@dataclass(frozen=True)
class Judged:
    """A cell's figure at one corner against its locked row."""
    row: str
    value: float | None
    bound: str
    limit: float

    @property
    def met(self):
        if self.value is None:
            return False
        return self.value >= self.limit if self.bound == "min" else self.value <= self.limit

    def text(self):
        if self.value is None:
            return f"{self.row}: no figure"
        return f"{self.row}: {self.value:.4g} against {self.bound} {self.limit:g}"


def upset_rows(name, corners, path=keeper.LIMITS):
    """The cell's locked upset rows, less the stretch goals."""
    try:
        found = keeper.requirements(name, corners, path)
    except keeper.KeeperError as problem:
        raise StudyError(str(problem)) from None
    rows = [row for row in found if row.key.startswith("upset.")]
    if not rows:
        raise StudyError(f"{shown(path)}: no upset row for {name}")
    return rows


def judge(name, figures_by_corner, rows):
    """{corner: [Judged]} of each locked row at the corners that it names."""
    judged = {}
    for row in rows:
        kind = row.key.removeprefix("upset.")
        for corner in row.runs:
            if corner not in figures_by_corner:
                raise StudyError(f"{name}: {row.name} names {corner}, which the study did not run")
            value = figures_by_corner[corner].get(kind)
            judged.setdefault(corner, []).append(Judged(row.name, value, row.bound, row.limit))
    return judged


# THE RUNS
@dataclass
class Study:
    names: list
    corners: list
    nodes: dict             # corner -> {name: [bisection.Node]}
    figures: dict           # corner -> {name: {"agree_pct": ..., "qcrit_fc": ...}}
    misses: dict            # corner -> {name: [text]}
    spacings: dict          # name -> spacing.Spacing
    judged: dict            # name -> {corner: [Judged]}
    seconds: dict           # corner -> s
    workers: int
    run: str


def figures_of(nodes):
    worst, charge, missed = bisection.cell_figures(nodes)
    figures = {} if missed else {"agree_pct": worst, "qcrit_fc": charge}
    return figures, missed


def study(names, corners, out=OUT, workers=common.WORKERS, gds=GDS, extracted=characterisation.EXTRACTED, say=print):
    if not names:
        raise StudyError("no state-holding cell to study")
    if workers < 1:
        raise StudyError(f"{workers} workers: at least one search must run at once")
    table = cells.read()
    unknown = [name for name in names if table.get(name, {}).get("style") not in bisection.STORAGE]
    if unknown:
        raise StudyError(f"{', '.join(unknown)}: not a state-holding cell of {shown(cells.CELLS_FILE)}")
    netlists = {name: characterisation.netlist_of(name, extracted) for name in names}
    shutil.rmtree(Path(out) / "runs", ignore_errors=True)
    rows = {name: upset_rows(name, corners) for name in names}

    spacings = {}
    for name in names:
        path = Path(gds) / f"{name}.gds"
        spacings[name] = spacing.node_spacing(path, name, bisection.storage_nodes(name))
        found = spacings[name]
        say(f"{name}: {found.first} to {found.second} diffusion {found.distance_um:.3f} um apart")

    nodes, figures, misses, seconds = {}, {}, {}, {}
    for corner in corners:
        start = time.monotonic()
        nodes[corner.name] = bisection.survey(keeper.header(corner), netlists, corner.vdd, Path(out) / "runs" / corner.name,
                                              workers)
        seconds[corner.name] = time.monotonic() - start
        figures[corner.name], misses[corner.name] = {}, {}
        for name in names:
            figures[corner.name][name], misses[corner.name][name] = figures_of(nodes[corner.name][name])
            shown_figures = ", ".join(f"{key} {value:.4g}" for key, value in figures[corner.name][name].items())
            say(f"{corner.name} {name}: {shown_figures or 'no figures'}"
                + "".join(f"\n  miss: {text}" for text in misses[corner.name][name]))
        say(f"{corner.name}: {seconds[corner.name]:.0f} s")
    judged = {name: judge(name, {corner: figures[corner][name] for corner in figures}, rows[name]) for name in names}
    return Study(list(names), list(corners), nodes, figures, misses, spacings, judged, seconds, workers,
                 keeper.run_name())


# REPORTS
def charge_text(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def csv_rows(result):
    from yardsizer.bench import stimulus

    for corner in result.corners:
        for name in result.names:
            logic = stimulus.cell_logic(name)
            for node in result.nodes[corner.name][name]:
                hold = node.hold
                yield {"corner": corner.name, "cell": name, "node": hold.node,
                       "node_level": bisection.node_level(hold.node, hold.state, logic), "state": hold.state,
                       "inputs": " ".join(f"{pin}{level}" for pin, level in hold.vector.items()),
                       "first_fc": charge_text(node.first.charge, 6), "second_fc": charge_text(node.second.charge, 6),
                       "disagreement_pct": charge_text(node.disagreement, 4),
                       "critical_fc": charge_text(node.charge, 6), "miss": "; ".join(node.misses())}


def write_csv(path, result):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        writer.writerows(csv_rows(result))


def markdown(result):
    typical = result.corners[0].name
    total = sum(result.seconds.values())
    first, second = bisection.FIRST, bisection.SECOND
    lines = ["# Upset study", "",
             f"Written by `yardsizer upset`, {result.run}, on the netlists that `signoff extract` writes; the "
             f"searches took {total / 60:.1f} min with {result.workers} ngspice runs at once. "
             "A double-exponential current (5 ps rise, 50 ps fall) is injected into each storage node of each cell in "
             "every hold state: Y and Z of the semi-static cells, Z and Z_N of the differential ones. It is drawn out "
             "of a node at 1 and pushed into a node at 0, and each output carries "
             f"{bisection.LOAD:g} fF. Each hold is reached from every input low by one edge of the hold's inputs "
             "(state 0), or by a set with every input high and then the hold's inputs (state 1), the edges "
             f"{bisection.SETTLE:g} ns apart and the pulse {bisection.SETTLE:g} ns after the last, when Z must lie "
             f"within {bisection.SETTLED * 100:g} % of the supply of its rail. An upset is Z on the wrong side of half the "
             f"supply {bisection.AFTER:g} ns after the pulse, in a transient with a "
             f"{bisection.MAX_STEP * 1000:g} ps largest step. Every node and hold state of a cell runs in one deck, "
             "an instance each.", "",
             f"The first bisection starts from {first[0]:g} to {first[1]:g} fC and the second from {second[0]:g} to "
             f"{second[1]:g} fC. Both ends of each bracket are simulated first, and a top that does not upset or a "
             f"bottom that does is a miss with no figure. Each search stops when its ends are within "
             f"{(bisection.STOP - 1) * 100:g} % of each other and gives their geometric mean. The critical charge of "
             "a node is the lesser of the two, the disagreement is the greater over the lesser, and each cell's "
             "figures are the least critical charge and the worst disagreement over its nodes and hold states. "
             "The locked rows are read from signoff/yardsizer.limits.toml; the critical-charge row is judged at "
             f"{typical} alone, as it says, and the other corner's charge is shown beside it.", "",
             "The node spacing is the least distance between the diffusion of one storage node and that of the "
             "other, measured on the cell's final GDS with klayout.db.", "",
             "## Cells", "",
             "| cell | nodes | spacing um | " + " | ".join(f"least Qc {corner.name} fC | worst apart {corner.name} %"
                                                          for corner in result.corners) + " | locked rows |",
             "|---|---|---|" + "---|---|" * len(result.corners) + "---|"]
    for name in result.names:
        found = result.spacings[name]
        cells_text = []
        for corner in result.corners:
            figures = result.figures[corner.name][name]
            cells_text += [charge_text(figures.get("qcrit_fc")), charge_text(figures.get("agree_pct"), 3)]
        judged = [item for corner in result.corners for item in result.judged[name].get(corner.name, [])]
        missed = [item.text() for item in judged if not item.met]
        verdict = "missed: " + "; ".join(missed) if missed else f"all {len(judged)} met"
        lines.append(f"| {name} | {found.first}, {found.second} | {found.distance_um:.3f} | {' | '.join(cells_text)} | "
                     f"{verdict} |")
    lines.append("")
    for corner in result.corners:
        lines += [f"## Every node and hold state at {corner.name}", "",
                  f"The searches at this corner took {result.seconds[corner.name]:.0f} s.", "",
                  "| cell | node | node at | state | inputs | first fC | second fC | apart % | Qc fC |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in csv_rows_of(result, corner.name):
            lines.append(f"| {row['cell']} | {row['node']} | {row['node_level']} | {row['state']} | {row['inputs']} | "
                         f"{row['first_fc']} | {row['second_fc']} | {row['disagreement_pct']} | {row['critical_fc']} |")
        missed = [f"- {name}: {text}" for name in result.names for text in result.misses[corner.name][name]]
        lines += ["", *(["Misses:", "", *missed] if missed else ["No search missed its bracket."]), ""]
    return "\n".join(lines)


def csv_rows_of(result, corner_name):
    return [row for row in csv_rows(result) if row["corner"] == corner_name]
