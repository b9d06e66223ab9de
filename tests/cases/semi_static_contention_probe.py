"""Pre-layout keeper contention and switching of any semi-static cell of tech/cells.toml.

The fights come from the gate's set products: the reset through the whole PMOS stack against the keeper
NMOS with Z held high, and a set through each product against the keeper PMOS with Z held low. Each is
judged at DC by the distance of Y from the output inverter's threshold, as the cell-specific probes are.
A transient then sets the cell through each product and resets it, at 20 fF.

    python tests/cases/semi_static_contention_probe.py ys_th23_1 [--corner fs] [--reset 1.5]
"""
import argparse
import sys
import time
from pathlib import Path

import contention
from contention import ProbeError
from yardsizer import cells, gates, ngspice

DEVICES = ["set_nmos", "reset_pmos", "output_nmos", "output_pmos", "keeper_nmos", "keeper_pmos"]
INVERTER_SIZES = ("output_nmos", "output_pmos")
LOAD = "20f"
WINDOW = 4.0                # ns for each product: inputs rise at 0.5 ns into it and fall at 2.5 ns

CORNERS = [
    ("fs", "mos_fs", 1.08, -40),
    ("sf", "mos_sf", 1.08, -40),
    ("tt", "mos_tt", 1.20, 25),
    ("ss", "mos_ss", 1.08, 125),
]


def label(product, inputs):
    return "".join(pin for pin in inputs if pin in product)


class Probe:
    """The probe of one cell, in the shape that contention.probe expects of a probe module."""

    def __init__(self, name, entry):
        if entry.get("style") != "semi-static":
            raise ProbeError(f"{name} is not a semi-static cell")
        try:
            self.gate = gates.gate(entry["gate"])
        except (KeyError, gates.GateError) as error:
            raise ProbeError(f"{name}: no gate: {error}") from None
        self.CELL = name
        self.INVERTER = f"{name}_output"
        self.INVERTER_SIZES = INVERTER_SIZES
        self.terms = [label(product, self.gate.inputs) for product in self.gate.set_products]
        self.FIGHTS = [("reset", "y_reset", 1)] + [(f"set {term}", f"y_set_{term.lower()}", -1) for term in self.terms]
        self.LEVELS = []
        self.DELAYS = []
        for term in self.terms:
            self.LEVELS += [(f"z_set_{term.lower()}", "high", f"after {term} rises"),
                            (f"z_reset_{term.lower()}", "low", f"after {term} falls")]
            self.DELAYS += [(f"set_delay_{term.lower()}", f"set {term}"), (f"reset_delay_{term.lower()}", f"reset {term}")]
        self.FIGURES = ([figure for _, figure, _ in self.FIGHTS] + ["threshold"] + [figure for figure, _, _ in self.LEVELS]
                        + [figure for figure, _ in self.DELAYS])

    # SIZES
    def size_faults(self, entry, kit=None):
        return contention.size_faults(entry, DEVICES, kit=kit)

    def netlists(self, entry, folder):
        contention.netlists(self, entry, folder)

    # DECK
    def deck(self, values):
        inputs = self.gate.inputs
        held = {"reset": ("0", "supply"), **{f"set {term}": (None, "0") for term in self.terms}}
        lines = [
            f"* {self.CELL} keeper contention and switching, {{corner}} {{supply}} V {{temp}} C",
            ".lib cornerMOSlv.lib {corner}",
            ".include {cell}.spice",
            ".include {inverter}.spice",
            ".temp {temp}",
            ".param supply={supply} edge=50p",
            "",
            "* SUPPLIES",
            "vdd vdd 0 'supply'",
            "vss vss 0 0",
            "",
            "* CONTENTION",
            "* Z of each copy is held at the state before the switching vector, so the keeper fights at full strength.",
        ]
        for fight, figure, _ in self.FIGHTS:
            copy = figure.removeprefix("y_")
            term = fight.removeprefix("set ") if fight != "reset" else ""
            levels = " ".join("vdd" if pin in term else "0" for pin in inputs)
            lines += [f"x{copy} {levels} z{copy} vdd vss {{cell}}", f"vz{copy} z{copy} 0 '{held[fight][1]}'"]
        lines += ["", "* OUTPUT INVERTER", "xinverter yin zout vdd vss {inverter}", "vyin yin 0 0", "",
                  f"* SWITCHING: each product in a {WINDOW:g} ns window, its inputs rising at 0.5 ns and falling at 2.5 ns"]
        for pin in inputs:
            points = ["0 0"]
            for index, term in enumerate(self.terms):
                if pin in term:
                    start = index * WINDOW
                    points += [f"{start + 0.5:g}n 0", f"'{start + 0.5:g}n+edge' 'supply'",
                               f"{start + 2.5:g}n 'supply'", f"'{start + 2.5:g}n+edge' 0"]
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
        lines += [f"xdut {' '.join(pin.lower() for pin in inputs)} z vdd vss {{cell}}", f"cload z 0 {LOAD}", "",
                  ".control", "set num_threads=1", "", "* FIGHTS", "op"]
        for _, figure, _ in self.FIGHTS:
            lines += [f"let {figure} = v(x{figure.removeprefix('y_')}.y)", f"echo {figure} = $&{figure}"]
        lines += ["", "* SWITCHING THRESHOLD", "dc vyin 0 {supply} 1m", "meas dc threshold find v(yin) when v(zout)=v(yin)",
                  "echo threshold = $&threshold", "", "* TRANSIENT", f"tran 1p {len(self.terms) * WINDOW:g}n 0 5p"]
        for index, term in enumerate(self.terms):
            start = index * WINDOW
            first = term[0].lower()
            name = term.lower()
            lines += [
                f"meas tran z_set_{name} find v(z) at={start + 2.4:g}n",
                f"meas tran z_reset_{name} find v(z) at={start + WINDOW - 0.1:g}n",
                f"meas tran set_delay_{name} trig v({first}) val={{half}} td={start:g}n rise=1 "
                f"targ v(z) val={{half}} td={start:g}n rise=1",
                f"meas tran reset_delay_{name} trig v({first}) val={{half}} td={start + 2.0:g}n fall=1 "
                f"targ v(z) val={{half}} td={start + 2.0:g}n fall=1",
            ]
        for figure, _, _ in self.LEVELS:
            lines.append(f"echo {figure} = $&{figure}")
        for figure, _ in self.DELAYS:
            lines.append(f"echo {figure} = $&{figure}")
        lines += [".endc", ".end", ""]
        try:
            return ngspice.fill("\n".join(lines), values)
        except ngspice.FigureError as error:
            raise ProbeError(str(error)) from None

    def read_figures(self, output):
        return contention.read_figures(output, self.FIGURES)

    def run_corner(self, folder, entry, section, supply, temperature):
        folder.mkdir(parents=True)
        self.netlists(entry, folder)
        values = {"cell": self.CELL, "inverter": self.INVERTER, "corner": section, "supply": supply,
                  "half": supply / 2, "temp": temperature}
        try:
            output = ngspice.run(self.deck(values), folder, f"{self.CELL}_contention.sp")
        except ngspice.RunError as error:
            raise ProbeError(str(error)) from None
        return self.read_figures(output)

    # JUDGING
    def margins(self, figures):
        """Distance of Y from the output threshold in mV, positive where the network wins."""
        return {fight: sign * (figures[name] - figures["threshold"]) * 1000 for fight, name, sign in self.FIGHTS}

    def switching_faults(self, figures, supply):
        faults = []
        for name, level, when in self.LEVELS:
            value = figures[name]
            if (level == "low" and not value < 0.1 * supply) or (level == "high" and not value > 0.9 * supply):
                faults.append(f"Z not {level} {when}: {name} = {value:.3f} V")
        for name, _ in self.DELAYS:
            if not figures[name] > 0:
                faults.append(f"{name} = {figures[name]:.4g} s is not a positive delay")
        return faults

    def margin_faults(self, results):
        return contention.margin_faults(results, "the keeper")

    # REPORT
    def header(self):
        fights = " ".join(f"{fight:>8}" for fight, _, _ in self.FIGHTS)
        delays = " ".join(f"{label:>9}" for _, label in self.DELAYS)
        return [f"{'corner':<16} {'threshold':>9}   margin (mV): {fights}   delay (ps): {delays}   {'run':>6}"]

    def row(self, label, margin, figures, elapsed):
        fights = " ".join(f"{margin[fight]:>8.0f}" for fight, _, _ in self.FIGHTS)
        delays = " ".join(f"{figures[name] * 1e12:>9.1f}" for name, _ in self.DELAYS)
        return (f"{label:<16} {figures['threshold'] * 1000:>9.0f}   {'':>12} {fights}   {'':>11} {delays}   "
                f"{elapsed:>5.1f}s")


def probe(name, entry, corners=CORNERS, runs=None):
    return contention.probe(Probe(name, entry), entry, corners, runs)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Keeper contention and switching of a semi-static cell across corners")
    parser.add_argument("cell")
    parser.add_argument("--cells", type=Path, default=cells.CELLS_FILE, help="take the cell's sizes from this cell table")
    parser.add_argument("--corner", action="append", choices=[corner for corner, *_ in CORNERS])
    parser.add_argument("--reset", type=float, help="try this width in um for the reset PMOS stack")
    parser.add_argument("--keeper-nmos", help="try this W/L in um for the keeper NMOS, as 0.15/0.58")
    options = parser.parse_args(arguments)

    corners = [corner for corner in CORNERS if not options.corner or corner[0] in options.corner]
    started = time.perf_counter()
    try:
        entry = cells.cell(options.cell, options.cells)
        if options.reset is not None:
            entry = contention.with_width(entry, ["reset_pmos"], options.reset)
        if options.keeper_nmos:
            width, _, length = options.keeper_nmos.partition("/")
            entry = {**entry, "keeper_nmos": {"w": float(width), "l": float(length)}}
        results, faults = probe(options.cell, entry, corners)
    except (ProbeError, cells.CellError, ValueError) as error:
        sys.exit(f"probe failed: {error}")
    contention.report(len(corners), started, results, faults)


if __name__ == "__main__":
    main()
