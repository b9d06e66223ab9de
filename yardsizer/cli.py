import argparse
import importlib
import json
import os
import platform
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from yardsizer import block, cells, coverage, lef, rules, styles, template, verilog
from yardsizer.characterise import liberty, logic, run as characterisation
from yardsizer.errors import InputError, shown
from yardsizer.layout import draw, lctech, pins, post

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PLACEMENTS = ROOT / "tech" / "placement"
# lclayout 0.0.18 breaks ties between equal Euler tours by set order, and on Python 3.11 that follows
# string hashing and the address of None, so it runs with a fixed hash seed and no address randomisation.
LCLAYOUT_ENV = {**os.environ, "PYTHONHASHSEED": "0"}
STEADY = ["setarch", platform.machine(), "--addr-no-randomize"]
PLACED_BY = "yardsizer place {cell} (lclayout 0.0.18 with build/tech/lclayout_tech.py)"

# THE TYPICAL LIBERTY, WHOSE MIDDLE ENTRIES ARE THE VERILOG MODELS' DELAYS
TYPICAL = "typ_1p20V_25C"
LIBERTY = "lib/ys_{corner}.lib"
MIDDLE = "the middle entries of the typical Liberty ({corner}): input slew {slew} ns, load {load} pF"

# committed view, built view
VIEWS = [
    ("cells/{cell}.spice", "build/cells/{cell}.spice"),
    ("lef/{cell}.lef", "build/lef/{cell}.lef"),
    ("verilog/{cell}.v", "build/verilog/{cell}.v"),
]
SHARED_VIEWS = [
    ("lef/ys_site.lef", "build/lef/ys_site.lef"),
    ("tech/lclayout_tech.py", "build/tech/lclayout_tech.py"),
]


class BuildError(InputError):
    pass


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# PLACEMENT BY LCLAYOUT
def lclayout_command():
    command = Path(sys.executable).parent / "lclayout"
    if not command.exists():
        raise BuildError(f"lclayout is not installed beside {sys.executable}")
    return str(command)


def run_lclayout(name, circuit):
    """Let lclayout place and route a cell afresh; returns its placement."""
    folder = BUILD / "lclayout" / name
    shutil.rmtree(folder, ignore_errors=True)
    output = folder / "out"
    output.mkdir(parents=True)
    netlist = folder / f"{name}.sp"
    write(netlist, styles.lclayout_spice(circuit))
    placement = folder / f"{name}.json"
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(
            [*STEADY, lclayout_command(), "--cell", name, "--netlist", str(netlist), "--tech", str(BUILD / "tech" / "lclayout_tech.py"),
             "--output-dir", str(output), "--placement-file", str(placement)],
            stdout=handle, stderr=subprocess.STDOUT, cwd=folder, env=LCLAYOUT_ENV)
    if result.returncode != 0 or "LVS result: SUCCESS" not in log.read_text() or not placement.is_file():
        raise BuildError(f"{name}: lclayout failed (exit {result.returncode}); see {log}")
    return json.loads(placement.read_text())


def placement_key(placement):
    key = placement.get("transistor_locations"), placement.get("transistor_nets")
    if not all(isinstance(part, dict) and part for part in key):
        raise BuildError("a placement without transistor_locations or transistor_nets")
    return key


def placed_cells(table):
    return [name for name, entry in table.items() if entry.get("placement") == "lclayout"]


def lclayout_tech():
    kit_rules = rules.load()
    write(BUILD / "tech" / "lclayout_tech.py", lctech.render(template.load_checked(rules=kit_rules), kit_rules))


def place(names, table):
    lclayout_tech()
    for name in names:
        entry = table[name]
        if entry.get("placement") != "lclayout":
            raise BuildError(f"{name} is not placed by lclayout in its cell table")
        placement = run_lclayout(name, styles.schematic(name, entry))
        placement["generated_by"] = PLACED_BY.format(cell=name)
        write(PLACEMENTS / f"{name}.json", json.dumps(placement, indent=1, sort_keys=True) + "\n")
        print(f"stored {PLACEMENTS / f'{name}.json'}", flush=True)


def check_placements(names, table, workers):
    """Place every cell again and compare with the stored placement."""
    lclayout_tech()

    def one(name):
        start = time.monotonic()
        stored = PLACEMENTS / f"{name}.json"
        if not stored.is_file():
            return name, f"no stored placement at {stored}", 0.0
        fresh = run_lclayout(name, styles.schematic(name, table[name]))
        same = placement_key(fresh) == placement_key(json.loads(stored.read_text()))
        return name, None if same else "lclayout placed it differently from the stored placement", time.monotonic() - start

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, names))
    failed = []
    for name, problem, seconds in results:
        print(f"{name}: {problem or 'same placement'}, {seconds:.1f} s", flush=True)
        if problem:
            failed.append(name)
    if failed:
        raise BuildError(f"placement differs or is missing for {', '.join(failed)}")


# BUILD
VIEW_FILES = (("cells", "spice"), ("draw", "gds"), ("gds", "gds"), ("lef", "lef"), ("verilog", "v"))
STAGE = ".stage"


def view_paths(name, out):
    return [out / folder / f"{name}.{suffix}" for folder, suffix in VIEW_FILES]


def remove_views(names, out):
    for name in names:
        for path in view_paths(name, out):
            path.unlink(missing_ok=True)


def built_names(out):
    """Cells with a view in out; the site's LEF is shared, so LEF files are not read for names."""
    return sorted({path.stem for folder, suffix in VIEW_FILES if folder != "lef" for path in (out / folder).glob(f"*.{suffix}")})


def slots_of(name, entry, circuit, placements=PLACEMENTS):
    how = entry.get("placement")
    if how == "lclayout":
        return draw.read_placement(Path(placements) / f"{name}.json", circuit)
    if how == "euler":
        return draw.euler_placement(circuit)
    raise BuildError(f"{name}: unknown placement {how!r}")


def typical_liberty():
    """The committed typical Liberty, read; None where there is none yet."""
    path = ROOT / LIBERTY.format(corner=TYPICAL)
    if not path.is_file():
        return None
    try:
        return liberty.parse(path.read_text())
    except liberty.LibertyError as problem:
        raise BuildError(f"{shown(path)}: {problem}") from None


def verilog_delays(name, typical):
    """Delays of a cell's Verilog model and where they come from, or (None, None) where the Liberty lacks it."""
    found = liberty.middle_delays(typical, name) if typical is not None else None
    if found is None:
        return None, None
    delays, slew, load = found
    return delays, MIDDLE.format(corner=TYPICAL, slew=slew, load=load)


def draw_views(name, entry, out, kit_template, kit_rules, typical=None, placements=PLACEMENTS):
    circuit = styles.schematic(name, entry, kit_template)
    write(out / "cells" / f"{name}.spice", styles.spice(circuit))

    raw = out / "draw" / f"{name}.gds"
    if circuit.devices:
        drawing = draw.draw_circuit(circuit, slots_of(name, entry, circuit, placements), raw, kit_template, kit_rules)
    else:
        drawing = draw.draw_empty(circuit, entry.get("sites", 1), raw, kit_template)
    # A fill carries no ties, so that it differs from ys_tap_1; its neighbours tie its wells.
    fill = entry.get("function") == "fill"
    final = out / "gds" / f"{name}.gds"
    width = post.finish(raw, final, name, circuit.ports, kit_template, kit_rules, ties=not fill)
    sites = pins.check_file(final, name, circuit.ports, kit_template, kit_rules)

    macro_class = "CORE SPACER" if fill else "CORE"
    write(out / "lef" / f"{name}.lef", lef.macro_lef(final, circuit, kit_template, macro_class))
    delays, where = verilog_delays(name, typical) if entry["style"] != "no logic" else (None, None)
    if delays is None and entry["style"] != "no logic":
        print(f"{name}: its Verilog model has no delays, because {LIBERTY.format(corner=TYPICAL)} does not hold it yet",
              flush=True)
    if entry["style"] == "semi-static":
        model = verilog.write_model(name, entry["gate"], delays=delays, where=where)
    elif entry["style"] == "differential":
        model = verilog.write_differential(name, entry["gate"], delays=delays, where=where)
    elif entry.get("function") == "inverter":
        model = verilog.write_inverter(name, delays=delays, where=where)
    elif fill:
        model = verilog.write_no_logic(name, "Fill cell with rails, NWell and pSD, and no ties or logic.")
    else:
        model = verilog.write_no_logic(name)
    write(out / "verilog" / f"{name}.v", model)
    return width, sites, drawing.metal2


def build_cell(name, entry, out, kit_template, kit_rules, keep_schematic=False, typical=None, placements=PLACEMENTS):
    """Every view of one cell, written to a staging folder and moved into out once all are there.

    A cell that fails loses every view in out. With keep_schematic, the schematic that this build
    wrote from the table stays, because signoff's LVS of every other cell reads the whole library's.
    """
    stage = out / STAGE / name
    shutil.rmtree(stage, ignore_errors=True)
    try:
        width, sites, metal2 = draw_views(name, entry, stage, kit_template, kit_rules, typical, placements)
        staged = view_paths(name, stage)
        missing = [str(path.relative_to(stage)) for path in staged if not path.is_file()]
        if missing:
            raise BuildError(f"{name}: the build wrote no {', '.join(missing)}")
        for source, target in zip(staged, view_paths(name, out)):
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(source, target)
    except BaseException as error:
        remove_views([name], out)
        schematic = stage / "cells" / f"{name}.spice"
        if keep_schematic and isinstance(error, InputError) and schematic.is_file():
            (out / "cells").mkdir(parents=True, exist_ok=True)
            os.replace(schematic, out / "cells" / schematic.name)
        raise
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return width, sites, metal2


def located(error, name, table_path):
    return f"{shown(table_path)}: {name}: {str(error).removeprefix(f'{name}: ')}"


def entry_problems(names, table, table_path, kit_template):
    library = Path(table_path).resolve() == cells.CELLS_FILE.resolve()
    rows = coverage.missing_rows({name: table[name] for name in names}, coverage.spec_figures()) if library else []
    problems = {}
    for name in names:
        found = cells.problem(name, table[name], table_path, kit_template)
        unbound = [kind for cell, kind in rows if cell == name]
        if not found and unbound:
            found = (f"{shown(table_path)}: {name}: a state-holding cell needs binding {', '.join(unbound)} rows "
                     f"in {shown(coverage.CONFIG)}")
        if found:
            problems[name] = found
    return problems


def build(names=None, table_path=cells.CELLS_FILE, out=BUILD, keep_going=False):
    """Build the named cells, or every cell of the table. A cell that fails keeps no view in out."""
    asked = list(names or [])
    out = Path(out)
    try:
        table = cells.read(table_path)
    except cells.CellError:
        remove_views(asked or built_names(out), out)
        raise
    unknown = [name for name in asked if name not in table]
    if unknown:
        raise BuildError(f"{shown(table_path)}: no cell {', '.join(unknown)}")
    names = asked or list(table)
    if not asked:
        remove_views([name for name in built_names(out) if name not in table], out)

    try:
        kit_rules = rules.load()
        kit_template = template.load_checked(rules=kit_rules)
        problems = entry_problems(names, table, table_path, kit_template)
        typical = typical_liberty()
    except InputError:
        remove_views(names, out)
        raise
    remove_views(problems, out)
    if problems and not keep_going:
        raise cells.CellError("\n".join(problems.values()))
    for name, problem in problems.items():
        print(f"{name}: NOT BUILT: {problem}", flush=True)

    write(BUILD / "tech" / "lclayout_tech.py", lctech.render(kit_template, kit_rules))
    write(out / "lef" / "ys_site.lef", lef.site_lef(kit_template))
    for name in names:
        if name in problems:
            continue
        start = time.monotonic()
        try:
            width, sites, metal2 = build_cell(name, table[name], out, kit_template, kit_rules, keep_schematic=keep_going,
                                              typical=typical)
        except InputError as error:
            if not keep_going:
                raise BuildError(located(error, name, table_path)) from None
            print(f"{name}: NOT BUILT: {located(error, name, table_path)}", flush=True)
            continue
        where = ", ".join(f"{net} at x = {x:.2f}" for net, (x, _) in sorted(sites.items()))
        trunks = ", ".join(f"{net} {area:.3f}" for net, area in metal2.items())
        print(f"{name}: {width:.2f} um wide, Metal2 {sum(metal2.values()):.3f} um2{' (' + trunks + ')' if trunks else ''}, "
              f"{time.monotonic() - start:.1f} s{'; pins ' + where if where else ''}", flush=True)


def views():
    """Copy the built views over the committed ones, all of them or none.

    The Liberty files go first, and the cells are built again, so that the Verilog models take their delays
    from the Liberty being committed.
    """
    names = list(cells.read())
    libraries = [(LIBERTY.format(corner=corner.name), "build/" + LIBERTY.format(corner=corner.name))
                 for corner in characterisation.corners()]
    pairs = [(committed.format(cell=name), built.format(cell=name)) for name in names for committed, built in VIEWS]
    pairs += SHARED_VIEWS
    missing = [built for _, built in libraries + pairs if not (ROOT / built).is_file()]
    if missing:
        raise BuildError(f"{missing[0]} is missing ({len(missing)} built views in all), so nothing was copied: "
                         "run 'yardsizer build' and 'yardsizer characterise' first")
    kept = {committed: (ROOT / committed).read_bytes() if (ROOT / committed).is_file() else None for committed, _ in libraries}
    for committed, built in libraries:
        (ROOT / committed).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / built, ROOT / committed)
    try:
        build()
    except BaseException:
        # Put the committed Liberty back, so that a failed build copies nothing
        for committed, text in kept.items():
            if text is None:
                (ROOT / committed).unlink(missing_ok=True)
            else:
                (ROOT / committed).write_bytes(text)
        raise
    for committed, built in libraries:
        print(f"{built} -> {committed}")
    for committed, built in pairs:
        (ROOT / committed).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / built, ROOT / committed)
        print(f"{built} -> {committed}")


def characterise(workers, out):
    """Liberty of every cell of the table at each corner of the locked limits, into out."""
    table = cells.load()
    logic_names = [name for name, entry in table.items() if logic.has_logic(entry)]
    plain = [(name, entry.get("function") == "fill") for name, entry in table.items() if not logic.has_logic(entry)]
    sizes = block.macro_sizes([BUILD / "lef" / f"{name}.lef" for name in table])
    missing = [name for name in table if name not in sizes]
    if missing:
        raise BuildError(f"no built LEF of {', '.join(missing)}: run 'yardsizer build' first")
    areas = {name: round(width * height, 4) for name, (width, height) in sizes.items()}
    corners = characterisation.corners()
    results = characterisation.characterise(logic_names, table, corners, workers=workers)
    for corner in corners:
        at_corner = [result for result in results if result.corner.name == corner.name]
        text = liberty.library(f"ys_{corner.name}", corner, at_corner[0].grid, at_corner, plain, areas)
        path = Path(out) / f"ys_{corner.name}.lib"
        write(path, text)
        print(f"wrote {shown(path)}", flush=True)
    for result in results:
        if choices := side_choices(result):
            print(f"{result.name} at {result.corner.name}: slowest side states {choices}")


def side_choices(result):
    """How many grid points each side state was the slowest at, for every arc with more than one."""
    found = []
    for (pin, edge), points in result.chosen.items():
        sides = len(next(iter(result.picks[pin, edge].values())))
        if sides < 2:
            continue
        counts = [sum(index == side for index in points.values()) for side in range(sides)]
        found.append(f"{pin} {edge}: " + ", ".join(f"side {side + 1} at {count}" for side, count in enumerate(counts)))
    return "; ".join(found)


def report_block(out, table_path):
    table = cells.load(table_path)
    fill = {name for name, entry in table.items() if entry.get("function") == "fill"}
    sizes = block.macro_sizes(sorted(out.parent.glob("lef/*.lef")))
    figures = block.read_routed(out / f"{block.TOP}.def", sizes, fill)
    print(f"die: {figures['die_width_um']:.2f} x {figures['die_height_um']:.2f} um, "
          f"core {figures['core_area_um2']:.1f} um2")
    print(f"instances: {figures['instances']} ({', '.join(f'{count} {name}' for name, count in figures['masters'].items())})")
    print(f"utilisation: {figures['utilisation_pct']:.1f} % ({figures['cell_area_um2']:.1f} um2 of cells, fill left out)")
    print(f"wire length: {figures['wire_length_um']:.1f} um")


# COMMAND BENCHES THAT SIGNOFF RUNS
BENCHES = ("hysteresis", "contention", "sharing", "kit", "upset")


def run_bench(name):
    from yardsizer.bench import common

    module = importlib.import_module(f"yardsizer.bench.{name}")
    for line in module.bench(common.setting()):
        print(line, flush=True)


def run_keeper(args):
    from yardsizer import keeper

    if args.workers < 1:
        raise BuildError(f"--workers {args.workers}: at least one point must run at once")
    only = [name for name in args.points.split(",") if name]
    _, chosen = keeper.loop(args.gates or keeper.GATES, ROOT / args.out, args.stored, only, args.workers,
                            docs=args.docs)
    if args.choose:
        if only:
            raise BuildError("--choose takes the whole loop, not --points")
        for gate, (row, missed) in chosen.items():
            if row is None:
                raise BuildError(f"{gate}: no point to choose")
            keeper.write_choice(gate, row, missed)
            print(f"{gate}: {row.point.name}'s sizes written into {shown(cells.CELLS_FILE)}")


def run_upset(args):
    from yardsizer import upset

    names = args.cells or upset.state_holding()
    result = upset.study(names, characterisation.corners(), ROOT / args.out, args.workers)
    upset.write_csv(ROOT / args.out / "upset.csv", result)
    text = upset.markdown(result)
    write(ROOT / args.out / "upset.md", text)
    if args.docs:
        write(upset.DOC, text)
    print(f"{shown(ROOT / args.out / 'upset.md')}{' and ' + shown(upset.DOC) if args.docs else ''} written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yardsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="schematics, layout, LEF and Verilog of every cell")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--table", default=str(cells.CELLS_FILE), help="cell table (default tech/cells.toml)")
    build_parser.add_argument("--out", default=str(BUILD),
                              help="folder for the views (default build); a build of the whole table leaves only its cells there")
    build_parser.add_argument("--keep-going", action="store_true",
                              help="leave out a cell that can't be drawn, keeping its schematic, and go on")
    place_parser = commands.add_parser("place", help="let lclayout place cells afresh and store the placements")
    place_parser.add_argument("cells", nargs="*")
    place_parser.add_argument("--table", default=str(cells.CELLS_FILE))
    place_parser.add_argument("--check", action="store_true", help="compare fresh placements with the stored ones")
    place_parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    commands.add_parser("views", help="copy the built views over the committed ones")
    characterise_parser = commands.add_parser("characterise", help="Liberty at every corner, from ngspice on the extracted netlists")
    characterise_parser.add_argument("--workers", type=int, default=characterisation.WORKERS,
                                     help=f"ngspice runs at once, one thread each (default {characterisation.WORKERS})")
    characterise_parser.add_argument("--out", default=str(BUILD / "lib"))
    block_parser = commands.add_parser("block", help="netlist and flow settings of the routed block")
    block_parser.add_argument("--table", default=str(cells.CELLS_FILE))
    block_parser.add_argument("--out", default=str(block.OUT))
    block_parser.add_argument("--report", action="store_true", help="figures of the routed block in the folder, after the flow")
    keeper_parser = commands.add_parser("keeper", help="the keeper sizing loop: every point laid out, extracted and "
                                        "measured, a Pareto table and the choice")
    keeper_parser.add_argument("gates", nargs="*", help="ys_th22_1, ys_th23_1 or ys_th23w2_1 (default all three)")
    keeper_parser.add_argument("--points", default="",
                               help="only these first-axis points, by name and comma-separated (no second axis)")
    keeper_parser.add_argument("--stored", action="store_true", help="placements from tech/placement, not lclayout")
    keeper_parser.add_argument("--out", default="build/keeper")
    keeper_parser.add_argument("--workers", type=int, default=2, help="points at once, one ngspice thread each")
    keeper_parser.add_argument("--docs", action="store_true", help="write doc/keeper_pareto.md and its plot")
    keeper_parser.add_argument("--choose", action="store_true",
                               help="write each gate's chosen point into tech/cells.toml")
    upset_parser = commands.add_parser("upset", help="critical charge of every storage node by two bisections at "
                                       "each corner, and node spacing from the GDS")
    upset_parser.add_argument("cells", nargs="*", help="state-holding cells (default every one of the cell table)")
    upset_parser.add_argument("--out", default="build/upset")
    upset_parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    upset_parser.add_argument("--docs", action="store_true", help="write doc/upset.md")
    bench_parser = commands.add_parser("bench", help="a bench that signoff runs as a command, at the corner that it sets")
    bench_parser.add_argument("name", choices=BENCHES)
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.cells, args.table, Path(args.out), args.keep_going)
        elif args.command == "place":
            table = cells.read(args.table)
            unknown = [name for name in args.cells if name not in table]
            if unknown:
                raise BuildError(f"{shown(args.table)}: no cell {', '.join(unknown)}")
            table = cells.load(args.table)
            names = args.cells or placed_cells(table)
            if args.check:
                check_placements(names, table, args.workers)
            else:
                place(names, table)
        elif args.command == "characterise":
            characterise(args.workers, args.out)
        elif args.command == "bench":
            run_bench(args.name)
        elif args.command == "keeper":
            run_keeper(args)
        elif args.command == "upset":
            run_upset(args)
        elif args.command == "block" and args.report:
            report_block(Path(args.out), args.table)
        elif args.command == "block":
            netlist, counts, flow = block.write(Path(args.out), args.table)
            listed = ", ".join(f"{count} {name}" for name, count in counts.items())
            print(f"{netlist.name}: {len(netlist.instances)} instances ({listed}); "
                  f"tapcell places {flow['tap'][0]}, filler_placement {', '.join(flow['fill'])}")
        else:
            views()
    except InputError as error:
        sys.exit("\n".join(f"yardsizer: {line}" for line in str(error).splitlines()))


if __name__ == "__main__":
    main()
