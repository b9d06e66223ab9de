import sys
from pathlib import Path

import contention
from contention import ProbeError, check_run, least_margin

DECK = Path(__file__).resolve().parent / "th23w2_contention_probe.sp"
CELL = "ys_th23w2_1"
INVERTER = "ys_th23w2_1_output"
INVERTER_SIZES = ("output_nmos", "output_pmos")   # the inverter that the fights are judged against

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


# SIZES
def size_faults(entry, kit=None):
    """Sizes under the template's least length or width, or wider than one finger of their row."""
    return contention.size_faults(entry, DEVICES, kit=kit)


def netlists(entry, folder):
    contention.netlists(sys.modules[__name__], entry, folder)


# NGSPICE RUN
def read_figures(output):
    return contention.read_figures(output, FIGURES)


def deck_text(values):
    return contention.deck_text(DECK, values)


def run_corner(folder, entry, section, supply, temperature):
    return contention.run_corner(sys.modules[__name__], folder, entry, section, supply, temperature)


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


def margin_faults(results):
    return contention.margin_faults(results, "the keeper")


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
    return contention.probe(sys.modules[__name__], entry, corners, runs)


if __name__ == "__main__":
    contention.main(sys.modules[__name__], f"Keeper contention and switching of {CELL} across corners")
