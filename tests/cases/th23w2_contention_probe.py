import argparse
import shutil
import sys
import tempfile
import time
from pathlib import Path

from yardsizer import cells, ngspice, styles, template

DECK = Path(__file__).resolve().parent / "th23w2_contention_probe.sp"
CELL = "ys_th23w2_1"
INVERTER = "ys_th23w2_1_output"

DEVICES = ["set_nmos", "reset_pmos", "output_nmos", "output_pmos", "keeper_nmos", "keeper_pmos"]

CORNERS = [
    ("fs", "mos_fs", 1.08, -40),
    ("sf", "mos_sf", 1.08, -40),
    ("tt", "mos_tt", 1.20, 25),
    ("ss", "mos_ss", 1.08, 125),
]

# FIGURES
FIGHTS = [                                 # Y with Z held, and the sign that makes a win positive
    ("reset", "y_reset", 1),
    ("set A", "y_set_a", -1),
    ("set BC", "y_set_bc", -1),
]
LEVELS = [
    ("z_start", "low", "before A rises"),
    ("z_set_a", "high", "after A rises"),
    ("z_reset_a", "low", "after A falls"),
    ("z_hold_0", "low", "while B alone is high"),
    ("z_set_bc", "high", "after C rises"),
    ("z_hold_1", "high", "while C alone is high"),
    ("z_reset_c", "low", "after C falls"),
]
DELAYS = [
    ("set_delay_a", "set A"),
    ("set_delay_bc", "set BC"),
    ("reset_delay_a", "reset A"),
    ("reset_delay_c", "reset C"),
]
FIGURES = [name for _, name, _ in FIGHTS] + ["threshold"] + [name for name, _, _ in LEVELS] + [name for name, _ in DELAYS]


class ProbeError(Exception):
    pass


# SIZES
def size_faults(entry, kit=None):
    """Sizes under the template's least length or width, or wider than one finger of their row."""
    kit = kit or template.load()
    least_length = kit["devices"]["min_length"]
    least_width = kit["devices"]["min_width"]
    fingers = styles.finger_limits(kit)
    faults = []
    for device in DEVICES:
        try:
            width = float(entry[device]["w"])
            length = float(entry[device]["l"])
        except (KeyError, TypeError, ValueError):
            faults.append(f"{device} has no usable W and L")
            continue
        widest = fingers[device.rpartition("_")[2][0]]
        if not length >= least_length:
            faults.append(f"{device} L = {length} um is below {least_length} um")
        if not width >= least_width:
            faults.append(f"{device} W = {width} um is below {least_width} um")
        if not width <= widest:
            faults.append(f"{device} W = {width} um is wider than one finger, {widest} um")
    return faults


def netlists(entry, folder):
    inverter = {
        "style": "static",
        "function": "inverter",
        "output_nmos": entry["output_nmos"],
        "output_pmos": entry["output_pmos"],
    }
    try:
        cell = styles.spice(styles.schematic(CELL, entry))
        output = styles.spice(styles.schematic(INVERTER, inverter))
    except (KeyError, ValueError) as error:
        raise ProbeError(f"no schematic of {CELL} from these sizes: {error}") from None
    (folder / f"{CELL}.spice").write_text(cell)
    (folder / f"{INVERTER}.spice").write_text(output)


# NGSPICE RUN
def read_figures(output):
    try:
        return ngspice.read_figures(output, FIGURES)
    except ngspice.FigureError as error:
        raise ProbeError(str(error)) from None


def check_run(returncode, stdout, stderr, folder):
    trouble = ngspice.trouble(stdout, stderr)
    if returncode != 0 or trouble:
        report = "\n".join(trouble) or stderr[-2000:]
        raise ProbeError(f"ngspice exited with {returncode} in {folder}:\n{report}")


def deck_text(values):
    try:
        return ngspice.fill(DECK.read_text(), values)
    except ngspice.FigureError as error:
        raise ProbeError(str(error)) from None


def run_corner(folder, entry, section, supply, temperature):
    folder.mkdir(parents=True)
    netlists(entry, folder)
    values = {
        "cell": CELL,
        "inverter": INVERTER,
        "corner": section,
        "supply": supply,
        "half": supply / 2,
        "temp": temperature,
    }
    try:
        output = ngspice.run(deck_text(values), folder, DECK.name)
    except ngspice.RunError as error:
        raise ProbeError(str(error)) from None
    return read_figures(output)


# JUDGING
def margins(figures):
    """Distance of Y from the output threshold in mV, positive where the network wins."""
    return {fight: sign * (figures[name] - figures["threshold"]) * 1000 for fight, name, sign in FIGHTS}


def switching_faults(figures, supply):
    faults = []
    for name, level, when in LEVELS:
        value = figures[name]
        if (level == "low" and not value < 0.1 * supply) or (level == "high" and not value > 0.9 * supply):
            faults.append(f"Z not {level} {when}: {name} = {value:.3f} V")
    for name, _ in DELAYS:
        if not figures[name] > 0:
            faults.append(f"{name} = {figures[name]:.4g} s is not a positive delay")
    return faults


def least_margin(results):
    """The least margin over every corner and fight, as (margin, corner, fight)."""
    return min((margin, corner, fight) for corner, fights in results.items() for fight, margin in fights.items())


def margin_faults(results):
    return [
        f"{corner} {fight}: margin {margin:.0f} mV, the keeper wins"
        for corner, fights in results.items()
        for fight, margin in fights.items()
        if not margin > 0
    ]


# REPORT
def header():
    fights = " ".join(f"{fight:>7}" for fight, _, _ in FIGHTS)
    delays = " ".join(f"{label:>8}" for _, label in DELAYS)
    return [
        f"{'':<16} {'threshold':>9}   {'margin (mV)':^23}   {'delay (ps)':^35}".rstrip(),
        f"{'corner':<16} {'(mV)':>9}   {fights}   {delays}   {'run':>6}",
    ]


def row(label, margin, figures, elapsed):
    fights = " ".join(f"{margin[fight]:>7.0f}" for fight, _, _ in FIGHTS)
    delays = " ".join(f"{figures[name] * 1e12:>8.1f}" for name, _ in DELAYS)
    return f"{label:<16} {figures['threshold'] * 1000:>9.0f}   {fights}   {delays}   {elapsed:>5.1f}s"


def probe(entry, corners=CORNERS, runs=None):
    faults = size_faults(entry)
    if faults:
        raise ProbeError("; ".join(faults))
    if shutil.which("ngspice") is None:
        raise ProbeError("ngspice is not on PATH")
    try:
        ngspice.spiceinit()
    except ngspice.RunError as error:
        raise ProbeError(str(error)) from None

    runs = Path(runs) if runs else Path(tempfile.mkdtemp(prefix="th23w2_contention_"))
    lines = header()
    print("\n".join(lines))
    print("-" * len(lines[-1]))
    results = {}
    faults = []
    for corner, section, supply, temperature in corners:
        label = f"{corner} {supply:.2f} V {temperature} C"
        started = time.perf_counter()
        try:
            figures = run_corner(runs / corner, entry, section, supply, temperature)
        except ProbeError as error:
            print(f"{label:<16} no figures")
            faults.append(f"{corner}: {error}")
            continue
        elapsed = time.perf_counter() - started
        results[corner] = margins(figures)
        print(row(label, results[corner], figures, elapsed))
        faults += [f"{corner}: {fault}" for fault in switching_faults(figures, supply)]
    faults += margin_faults(results)

    if faults:
        print(f"run folders kept in {runs}")
    else:
        shutil.rmtree(runs)
    return results, faults


def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"Keeper contention and switching of {CELL} across corners")
    parser.add_argument("--cells", type=Path, default=cells.CELLS_FILE, help=f"take the sizes of {CELL} from this cell table")
    parser.add_argument("--corner", action="append", choices=[corner for corner, *_ in CORNERS])
    options = parser.parse_args(arguments)

    corners = [corner for corner in CORNERS if not options.corner or corner[0] in options.corner]
    started = time.perf_counter()
    try:
        entry = cells.cell(CELL, options.cells)
        results, faults = probe(entry, corners)
    except (ProbeError, cells.CellError) as error:
        sys.exit(f"probe failed: {error}")

    print(f"\n{len(corners)} ngspice runs in {time.perf_counter() - started:.1f} s")
    if results:
        margin, corner, fight = least_margin(results)
        print(f"least margin {margin:.0f} mV ({fight} at {corner})")
    if faults:
        sys.exit("probe failed:\n" + "\n".join(faults))


if __name__ == "__main__":
    main()
