import argparse
import shutil
import sys
import tempfile
import time
from pathlib import Path

from yardsizer import cells, ngspice, styles, template


class ProbeError(Exception):
    pass


# SIZES
def size_faults(entry, devices, least_widths=None, kit=None):
    """Sizes under the template's least length or width, under a device's own least width, or wider than one finger."""
    kit = kit or template.load()
    least_length = kit["devices"]["min_length"]
    least_widths = least_widths or {}
    fingers = styles.finger_limits(kit)
    faults = []
    for device in devices:
        try:
            width = float(entry[device]["w"])
            length = float(entry[device]["l"])
        except (KeyError, TypeError, ValueError):
            faults.append(f"{device} has no usable W and L")
            continue
        least = least_widths.get(device, kit["devices"]["min_width"])
        widest = fingers[device.rpartition("_")[2][0]]
        if not length >= least_length:
            faults.append(f"{device} L = {length} um is below {least_length} um")
        if not width >= least - 1e-9:
            faults.append(f"{device} W = {width} um is below {least} um")
        if not width <= widest:
            faults.append(f"{device} W = {width} um is wider than one finger, {widest} um")
    return faults


# NETLISTS
def netlists(cell, entry, folder):
    """The cell's schematic and a lone copy of the inverter that its fights are judged against."""
    nmos, pmos = cell.INVERTER_SIZES
    inverter = {"style": "static", "function": "inverter", "output_nmos": entry[nmos], "output_pmos": entry[pmos]}
    try:
        schematic = styles.spice(styles.schematic(cell.CELL, entry))
        lone = styles.spice(styles.schematic(cell.INVERTER, inverter))
    except (KeyError, ValueError) as error:
        raise ProbeError(f"no schematic of {cell.CELL} from these sizes: {error}") from None
    (folder / f"{cell.CELL}.spice").write_text(schematic)
    (folder / f"{cell.INVERTER}.spice").write_text(lone)


# NGSPICE RUN
def read_figures(output, names):
    try:
        return ngspice.read_figures(output, names)
    except ngspice.FigureError as error:
        raise ProbeError(str(error)) from None


def check_run(returncode, stdout, stderr, folder):
    trouble = ngspice.trouble(stdout, stderr)
    if returncode != 0 or trouble:
        report = "\n".join(trouble) or stderr[-2000:]
        raise ProbeError(f"ngspice exited with {returncode} in {folder}:\n{report}")


def deck_text(deck, values):
    try:
        return ngspice.fill(Path(deck).read_text(), values)
    except ngspice.FigureError as error:
        raise ProbeError(str(error)) from None


def run_deck(deck, folder, values, names):
    try:
        output = ngspice.run(deck_text(deck, values), folder, Path(deck).name)
    except ngspice.RunError as error:
        raise ProbeError(str(error)) from None
    return read_figures(output, names)


def run_corner(cell, folder, entry, section, supply, temperature):
    """One corner of a probe module: its netlists and deck in folder, and the figures it prints."""
    folder.mkdir(parents=True)
    netlists(cell, entry, folder)
    values = {"cell": cell.CELL, "inverter": cell.INVERTER, "corner": section, "supply": supply, "half": supply / 2,
              "temp": temperature}
    return run_deck(cell.DECK, folder, values, cell.FIGURES)


# JUDGING
def least_margin(results):
    """The least margin over every corner and fight, as (margin, corner, fight)."""
    return min((margin, corner, fight) for corner, fights in results.items() for fight, margin in fights.items())


def margin_faults(results, winner):
    return [
        f"{corner} {fight}: margin {margin:.0f} mV, {winner} wins"
        for corner, fights in results.items()
        for fight, margin in fights.items()
        if not margin > 0
    ]


# CORNERS
def probe(cell, entry, corners, runs=None):
    """Every corner of one cell's probe module; returns the margins by corner and every fault."""
    faults = cell.size_faults(entry)
    if faults:
        raise ProbeError("; ".join(faults))
    if shutil.which("ngspice") is None:
        raise ProbeError("ngspice is not on PATH")
    try:
        ngspice.spiceinit()
    except ngspice.RunError as error:
        raise ProbeError(str(error)) from None

    runs = Path(runs) if runs else Path(tempfile.mkdtemp(prefix=f"{cell.CELL}_contention_"))
    lines = cell.header()
    print("\n".join(lines))
    print("-" * len(lines[-1]))
    results = {}
    faults = []
    for corner, section, supply, temperature in corners:
        label = f"{corner} {supply:.2f} V {temperature} C"
        started = time.perf_counter()
        try:
            figures = cell.run_corner(runs / corner, entry, section, supply, temperature)
        except ProbeError as error:
            print(f"{label:<16} no figures")
            faults.append(f"{corner}: {error}")
            continue
        elapsed = time.perf_counter() - started
        results[corner] = cell.margins(figures)
        print(cell.row(label, results[corner], figures, elapsed))
        faults += [f"{corner}: {fault}" for fault in cell.switching_faults(figures, supply)]
    faults += cell.margin_faults(results)

    if faults:
        print(f"run folders kept in {runs}")
    else:
        shutil.rmtree(runs)
    return results, faults


def with_width(entry, devices, width):
    return {**entry, **{device: {**entry[device], "w": width} for device in devices}}


def main(cell, description, arguments=None, stacks=()):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cells", type=Path, default=cells.CELLS_FILE, help=f"take the sizes of {cell.CELL} from this cell table")
    parser.add_argument("--corner", action="append", choices=[corner for corner, *_ in cell.CORNERS])
    if stacks:
        parser.add_argument("--stack", type=float, help=f"try this width in um for {', '.join(stacks)}")
    options = parser.parse_args(arguments)

    corners = [corner for corner in cell.CORNERS if not options.corner or corner[0] in options.corner]
    started = time.perf_counter()
    try:
        entry = cells.cell(cell.CELL, options.cells)
        if stacks and options.stack is not None:
            entry = with_width(entry, stacks, options.stack)
        results, faults = probe(cell, entry, corners)
    except (ProbeError, cells.CellError) as error:
        sys.exit(f"probe failed: {error}")
    report(len(corners), started, results, faults)


def report(runs, started, results, faults):
    """The closing lines of a probe's command; exits with the faults if there are any."""
    print(f"\n{runs} ngspice runs in {time.perf_counter() - started:.1f} s")
    if results:
        margin, corner, fight = least_margin(results)
        print(f"least margin {margin:.0f} mV ({fight} at {corner})")
    if faults:
        sys.exit("probe failed:\n" + "\n".join(faults))
