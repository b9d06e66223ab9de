import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

from yardsizer import cells, coverage, lef, styles, verilog
from yardsizer.layout import draw, lctech, post

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PLACEMENTS = ROOT / "tech" / "placement"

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


class BuildError(RuntimeError):
    pass


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def lclayout_command():
    command = Path(sys.executable).parent / "lclayout"
    if not command.exists():
        raise BuildError(f"lclayout is not installed beside {sys.executable}")
    return str(command)


def run_lclayout(name, circuit, placement, fresh=False):
    folder = BUILD / "lclayout"
    output = folder / "out"
    output.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.sp"
    write(netlist, styles.lclayout_spice(circuit))
    stored = folder / f"{name}.json"
    if fresh:
        stored.unlink(missing_ok=True)
    else:
        if not placement.is_file():
            raise BuildError(f"{name}: no stored placement at {placement}; run 'yardsizer place {name}'")
        shutil.copyfile(placement, stored)
    log = folder / f"{name}.log"
    gds = output / f"{name}.gds"
    gds.unlink(missing_ok=True)
    with log.open("w") as handle:
        result = subprocess.run(
            [lclayout_command(), "--cell", name, "--netlist", str(netlist), "--tech", str(BUILD / "tech" / "lclayout_tech.py"),
             "--output-dir", str(output), "--placement-file", str(stored)],
            stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if result.returncode != 0 or "LVS result: SUCCESS" not in text or not gds.is_file():
        raise BuildError(f"{name}: lclayout failed (exit {result.returncode}); see {log}")
    return gds, stored


def build_cell(name, entry):
    circuit = styles.schematic(name, entry)
    write(BUILD / "cells" / f"{name}.spice", styles.spice(circuit))

    if entry["generator"] == "lclayout":
        raw, _ = run_lclayout(name, circuit, PLACEMENTS / f"{name}.json")
    else:
        raw = BUILD / "draw" / f"{name}.gds"
        draw.draw(name, raw)
    final = BUILD / "gds" / f"{name}.gds"
    width = post.finish(raw, final, name)

    write(BUILD / "lef" / f"{name}.lef", lef.macro_lef(final, name))
    if entry["style"] == "semi-static":
        model = verilog.write_model(name, entry["gate"])
    elif entry.get("function") == "inverter":
        model = verilog.write_inverter(name)
    else:
        model = verilog.write_no_logic(name)
    write(BUILD / "verilog" / f"{name}.v", model)
    return width


def build(names=None):
    table = cells.load()
    names = names or list(table)
    missing = coverage.missing_rows(table, coverage.spec_figures())
    if missing:
        rows = ", ".join(f"{kind} of {name}" for name, kind in missing)
        raise BuildError(f"state-holding cells without a binding sign-off row: {rows}")
    write(BUILD / "tech" / "lclayout_tech.py", lctech.render())
    write(BUILD / "lef" / "ys_site.lef", lef.site_lef())
    for name in names:
        if name not in table:
            raise BuildError(f"no cell {name} in tech/cells.toml")
        start = time.monotonic()
        width = build_cell(name, table[name])
        print(f"{name}: {table[name]['generator']}, {width:.2f} um wide, {time.monotonic() - start:.1f} s", flush=True)


def place(name):
    table = cells.load()
    entry = table[name]
    if entry["generator"] != "lclayout":
        raise BuildError(f"{name} is drawn by {entry['generator']}, which stores no placement")
    write(BUILD / "tech" / "lclayout_tech.py", lctech.render())
    _, stored = run_lclayout(name, styles.schematic(name, entry), None, fresh=True)
    PLACEMENTS.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(stored, PLACEMENTS / f"{name}.json")
    print(f"stored {PLACEMENTS / f'{name}.json'}")


def views():
    """Copy the built views over the committed ones."""
    names = list(cells.load())
    pairs = [(committed.format(cell=name), built.format(cell=name)) for name in names for committed, built in VIEWS]
    for committed, built in pairs + SHARED_VIEWS:
        source = ROOT / built
        if not source.is_file():
            raise BuildError(f"{built} is missing: run 'yardsizer build' first")
        (ROOT / committed).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, ROOT / committed)
        print(f"{built} -> {committed}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yardsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="schematics, layout, LEF and Verilog of every cell")
    build_parser.add_argument("cells", nargs="*")
    place_parser = commands.add_parser("place", help="let lclayout place a cell afresh and store the placement")
    place_parser.add_argument("cell")
    commands.add_parser("views", help="copy the built views over the committed ones")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.cells)
        elif args.command == "place":
            place(args.cell)
        else:
            views()
    except (BuildError, post.PostError, draw.DrawError, lef.LefError, cells.CellError, styles.StyleError,
            coverage.CoverageError) as error:
        sys.exit(f"yardsizer: {error}")


if __name__ == "__main__":
    main()
