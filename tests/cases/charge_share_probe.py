import argparse
import shutil
import sys
import tempfile
import time
from pathlib import Path

from yardsizer import ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "charge_share_probe.sp"
NETLIST = ROOT / "build" / "extracted" / "ys_th22_1.spice"

CORNERS = [
    ("tt", "mos_tt", 1.20, 25),
    ("ff", "mos_ff", 1.32, -40),
    ("fs", "mos_fs", 1.08, -40),
    ("sf", "mos_sf", 1.08, -40),
    ("ss", "mos_ss", 1.08, 125),
]
EDGES = [("20p", "20 ps"), ("200p", "200 ps")]

# Orders as (A rises first, B falls first). Run all four: which input gates the device next
# to Y in each stack is read from the netlist, since a redraw may swap the stack order.
ORDERS = [(1, 1), (1, 0), (0, 1), (0, 0)]

FIGURES = [
    "z_set",
    "pr1_trapped",
    "y_peak_hold1",
    "z_min_hold1",
    "z_reset",
    "ns1_trapped",
    "y_min_hold0",
    "z_max_hold0",
    "z_final",
]



class ProbeError(Exception):
    pass


# NETLIST
def y_side_gates(netlist):
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    gates = {}
    for line in lines:
        fields = line.lower().split()
        if len(fields) < 6 or not fields[0].startswith("x"):
            continue
        drain, gate, source = fields[1:4]
        for node in ("pr1", "ns1"):
            if {drain, source} == {"y", node}:
                if node in gates:
                    raise ProbeError(f"more than one device joins y and {node} in {netlist}")
                gates[node] = gate.upper()
    missing = [node for node in ("pr1", "ns1") if node not in gates]
    if missing:
        raise ProbeError(f"no device joins y and {', '.join(missing)} in {netlist}")
    return gates


# NGSPICE RUN
def read_figures(output):
    try:
        return ngspice.read_figures(output, FIGURES)
    except ngspice.FigureError as error:
        raise ProbeError(str(error)) from None


def run_probe(folder, values):
    try:
        text = ngspice.fill(DECK.read_text(), values)
        started = time.perf_counter()
        output = ngspice.run(text, folder, DECK.name)
    except (ngspice.FigureError, ngspice.RunError) as error:
        raise ProbeError(str(error)) from None
    return read_figures(output), time.perf_counter() - started


# CASES
def cases(figures, supply, rise_a_first, fall_b_first, gates):
    rise = ["A", "B"] if rise_a_first else ["B", "A"]
    fall = ["B", "A"] if fall_b_first else ["A", "B"]
    hold1 = (
        f"hold 1: {rise[0]}+ {rise[1]}+ {fall[0]}-",
        "pr1" if fall[0] == gates["pr1"] else "-",
        "peak Y",
        figures["y_peak_hold1"],
        figures["pr1_trapped"],
        figures["z_min_hold1"],
        figures["z_min_hold1"] >= 0.9 * supply,
    )
    hold0 = (
        f"hold 0: {fall[0]}- {fall[1]}- {rise[0]}+",
        "ns1" if rise[0] == gates["ns1"] else "-",
        "min Y",
        figures["y_min_hold0"],
        figures["ns1_trapped"],
        figures["z_max_hold0"],
        figures["z_max_hold0"] <= 0.1 * supply,
    )
    return [hold1, hold0]


def check_bench(figures, supply, folder):
    if not (figures["z_set"] > 0.9 * supply and figures["z_reset"] < 0.1 * supply and figures["z_final"] > 0.9 * supply):
        raise ProbeError(
            f"the cell did not set, reset and set again in {folder}: "
            f"z_set = {figures['z_set']:.3f}, z_reset = {figures['z_reset']:.3f}, z_final = {figures['z_final']:.3f}"
        )


def main():
    parser = argparse.ArgumentParser(description="Charge sharing onto Y of ys_th22_1 across corners")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args()

    netlist = arguments.netlist.resolve()
    if not netlist.is_file():
        sys.exit(f"{netlist} is missing: run signoff extract signoff/yardsizer.toml ys_th22_1 first")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")
    try:
        ngspice.spiceinit()
    except ngspice.RunError as error:
        sys.exit(str(error))

    try:
        gates = y_side_gates(netlist)
    except ProbeError as error:
        sys.exit(f"probe failed: {error}")

    runs = Path(tempfile.mkdtemp(prefix="charge_share_"))
    header = (
        f"{'corner':<18} {'edge':<7} {'case':<18} {'shares':<6} {'Y extreme':<15} "
        f"{'trapped':>8} {'Z extreme':>10} {'kept':<4} {'run':>6}"
    )
    print(f"netlist {netlist}")
    print(f"next to y: pr1 through the PMOS gated by {gates['pr1']}, ns1 through the NMOS gated by {gates['ns1']}")
    print(header)
    print("-" * len(header))

    lost = []
    started = time.perf_counter()
    try:
        for corner, section, supply, temperature in CORNERS:
            for edge, edge_label in EDGES:
                for rise_a_first, fall_b_first in ORDERS:
                    folder = runs / f"{corner}_{edge}_{rise_a_first}{fall_b_first}"
                    values = {
                        "netlist": netlist,
                        "corner": section,
                        "temp": temperature,
                        "supply": supply,
                        "edge": edge,
                        "rise_a_first": rise_a_first,
                        "fall_b_first": fall_b_first,
                    }
                    figures, elapsed = run_probe(folder, values)
                    check_bench(figures, supply, folder)

                    label = f"{corner} {supply:.2f} V {temperature} C"
                    for case, shares, kind, y_value, trapped, z_value, kept in cases(
                        figures, supply, rise_a_first, fall_b_first, gates
                    ):
                        print(
                            f"{label:<18} {edge_label:<7} {case:<18} {shares:<6} {kind + ' ' + format(y_value, '.3f') + ' V':<15} "
                            f"{trapped:>8.3f} {z_value:>10.3f} {'yes' if kept else 'NO':<4} {elapsed:>5.2f}s"
                        )
                        if not kept:
                            lost.append(f"{label}, {edge_label}, {case}: Z reached {z_value:.3f} V")
    except ProbeError as error:
        sys.exit(f"probe failed: {error}\nrun folders kept in {runs}")

    shutil.rmtree(runs)
    count = len(CORNERS) * len(EDGES) * len(ORDERS)
    print(f"\n{count} ngspice runs in {time.perf_counter() - started:.1f} s")
    if lost:
        print("state lost:")
        print("\n".join(lost))
        sys.exit(2)
    print("state kept in every case")


if __name__ == "__main__":
    main()
