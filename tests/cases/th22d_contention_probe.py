import sys
from pathlib import Path

import contention
from contention import ProbeError

DECK = Path(__file__).resolve().parent / "th22d_contention_probe.sp"
CELL = "ys_th22d_1"
INVERTER = "ys_th22d_1_pair"
INVERTER_SIZES = ("cross_nmos", "cross_pmos")   # the inverter that the fights are judged against

DEVICES = ["set_nmos", "reset_nmos", "cross_nmos", "cross_pmos"]
STACKS = ("set_nmos", "reset_nmos")
LEAST_STACK = 0.30          # stacks start here; at 0.15 um a three-high TH23w2d reset stack lost to the pair

CORNERS = [
    ("tt", "mos_tt", 1.08, -40),
    ("fs", "mos_fs", 1.08, -40),
    ("sf", "mos_sf", 1.08, -40),
]

# FIGURES
FIGHTS = [                                 # the pulled output with the other held at its stored level
    ("set", "zn_set"),
    ("reset", "z_reset"),
]
LEVELS = [                                 # (Z figure, Z_N figure, stored state, when)
    ("z_start", "zn_start", 0, "before A rises"),
    ("z_hold_0a", "zn_hold_0a", 0, "while A alone is high"),
    ("z_set_b", "zn_set_b", 1, "after B rises"),
    ("z_hold_1b", "zn_hold_1b", 1, "while B alone is high"),
    ("z_reset_b", "zn_reset_b", 0, "after B falls"),
    ("z_hold_0b", "zn_hold_0b", 0, "while B alone is high"),
    ("z_set_a", "zn_set_a", 1, "after A rises"),
    ("z_hold_1a", "zn_hold_1a", 1, "while A alone is high"),
    ("z_reset_a", "zn_reset_a", 0, "after A falls"),
]
DELAYS = [
    ("set_delay_b", "set B"),
    ("set_delay_a", "set A"),
    ("reset_delay_b", "reset B"),
    ("reset_delay_a", "reset A"),
]
FIGURES = ([name for _, name in FIGHTS] + ["threshold"] + [name for level in LEVELS for name in level[:2]]
           + [f"{name}{suffix}" for name, _ in DELAYS for suffix in ("", "_n")])


# SIZES
def size_faults(entry, kit=None):
    """Sizes under the template's least length or width, stacks under 0.30 um, or wider than one finger."""
    return contention.size_faults(entry, DEVICES, dict.fromkeys(STACKS, LEAST_STACK), kit)


def with_stacks(entry, width):
    return contention.with_width(entry, STACKS, width)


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
    """How far the network pulls its output below the pair's threshold, in mV; positive where it wins."""
    return {fight: (figures["threshold"] - figures[name]) * 1000 for fight, name in FIGHTS}


def switching_faults(figures, supply):
    faults = []
    for z_name, zn_name, state, when in LEVELS:
        for output, name, level in (("Z", z_name, state), ("Z_N", zn_name, 1 - state)):
            value = figures[name]
            if (level == 0 and not value < 0.1 * supply) or (level == 1 and not value > 0.9 * supply):
                faults.append(f"{output} not {'high' if level else 'low'} {when}: {name} = {value:.3f} V")
    for name, _ in DELAYS:
        for figure in (name, f"{name}_n"):
            if not figures[figure] > 0:
                faults.append(f"{figure} = {figures[figure]:.4g} s is not a positive delay")
    return faults


def margin_faults(results):
    return contention.margin_faults(results, "the cross-coupled pair")


# REPORT
def header():
    fights = " ".join(f"{fight:>7}" for fight, _ in FIGHTS)
    delays = " ".join(f"{label:>8}" for _, label in DELAYS)
    return [
        f"{'':<16} {'threshold':>9}   {'margin (mV)':^15}   {'delay to Z (ps)':^35}".rstrip(),
        f"{'corner':<16} {'(mV)':>9}   {fights}   {delays}   {'run':>6}",
    ]


def row(label, margin, figures, elapsed):
    fights = " ".join(f"{margin[fight]:>7.0f}" for fight, _ in FIGHTS)
    delays = " ".join(f"{figures[name] * 1e12:>8.1f}" for name, _ in DELAYS)
    return f"{label:<16} {figures['threshold'] * 1000:>9.0f}   {fights}   {delays}   {elapsed:>5.1f}s"


def probe(entry, corners=CORNERS, runs=None):
    return contention.probe(sys.modules[__name__], entry, corners, runs)


if __name__ == "__main__":
    contention.main(sys.modules[__name__], f"Contention and switching of {CELL} across corners", stacks=STACKS)
