from dataclasses import dataclass
from pathlib import Path

from yardsizer import tomlfile

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_FILE = ROOT / "tech" / "template.toml"
GRID = 0.005
EPSILON = 1e-6


class TemplateError(ValueError):
    pass


def load(path=TEMPLATE_FILE):
    return tomlfile.read(path, TemplateError, "template file")


def value(template, section, key):
    try:
        number = template[section][key]
    except (KeyError, TypeError):
        raise TemplateError(f"template has no {section}.{key}") from None
    if not isinstance(number, (int, float)) or isinstance(number, bool):
        raise TemplateError(f"template {section}.{key} is not a number: {number!r}")
    return float(number)


@dataclass
class Finding:
    rule: str
    what: str
    have: float
    need: float

    def __str__(self):
        return f"{self.rule}: {self.what} is {self.have:.3f} um, needs {self.need:.3f} um"


def check(template, rules):
    """Hold the template's edges and widths to the kit's rule values; returns what fails."""
    def get(section, key):
        return value(template, section, key)

    height = get("site", "height")
    site_width = get("site", "width")
    rail = get("rails", "width")
    offset = get("devices", "offset")
    nmos_top = get("devices", "nmos_top")
    pmos_bottom = get("devices", "pmos_bottom")
    pmos_top = height - offset
    nwell_bottom = get("nwell", "bottom")
    nwell_top = height + get("nwell", "top_overhang")
    nwell_side = get("nwell", "side_overhang")
    psd_bottom = get("psd", "bottom")
    psd_top = get("psd", "top")
    tie_psd_top = get("psd", "tie_top")
    tie_psd_bottom = get("psd", "tie_bottom")
    tie_psd_side = get("psd", "tie_side_overhang")
    tie = get("ties", "height")
    contact = get("ties", "contact_size")
    contact_pitch = get("ties", "contact_pitch")
    column = get("columns", "pitch")
    track = template["tracks"]["metal1"]["pitch"]

    n_tie_bottom = height - tie / 2
    n_tie_top = height + tie / 2
    p_tie_top = tie / 2
    p_tie_bottom = -tie / 2

    # (rule, what, have, need), each a lower bound
    bounds = [
        ("Act.a", "tie Activ height", tie, rules["Act.a"]),
        ("Act.b", "NMOS Activ to P tie Activ", offset - p_tie_top, rules["Act.b"]),
        ("Act.b", "PMOS Activ to N tie Activ", n_tie_bottom - pmos_top, rules["Act.b"]),
        ("Act.b", "NMOS Activ to PMOS Activ", pmos_bottom - nmos_top, rules["Act.b"]),
        ("Cnt.a", "tie contact size", contact, rules["Cnt.a"]),
        ("Cnt.a", "tie contact size (maximum)", rules["Cnt.a"], contact),
        ("Cnt.b", "tie contact space", contact_pitch - contact, rules["Cnt.b"]),
        ("Cnt.c", "tie Activ enclosure of contact", (tie - contact) / 2, rules["Cnt.c"]),
        ("Cnt.g1", "PMOS pSD to N tie contact", height - contact / 2 - psd_top, rules["Cnt.g1"]),
        ("Cnt.g2", "P tie pSD over its contact", tie_psd_top - contact / 2, rules["Cnt.g2"]),
        ("M1.a", "rail width", rail, rules["M1.a"]),
        ("M1.c1", "rail enclosure of tie contact", (rail - contact) / 2, rules["M1.c1"]),
        ("NW.c", "NWell enclosure of PMOS Activ", pmos_bottom - nwell_bottom, rules["NW.c"]),
        ("NW.d", "NWell to NMOS Activ", nwell_bottom - nmos_top, rules["NW.d"]),
        ("NW.e", "NWell enclosure of N tie, top", nwell_top - n_tie_top, rules["NW.e"]),
        ("NW.e", "NWell enclosure of N tie, sides", nwell_side, rules["NW.e"]),
        ("NW.f", "NWell to P tie", nwell_bottom - p_tie_top, rules["NW.f"]),
        ("pSD.a", "P tie pSD height", tie_psd_top - tie_psd_bottom, rules["pSD.a"]),
        ("pSD.b", "PMOS pSD to the flipped row's", 2 * (height - psd_top), rules["pSD.b"]),
        ("pSD.c", "pSD enclosure of PMOS Activ", psd_top - pmos_top, rules["pSD.c"]),
        ("pSD.c1", "pSD enclosure of P tie Activ", min(tie_psd_top - p_tie_top, p_tie_bottom - tie_psd_bottom), rules["pSD.c1"]),
        ("pSD.c1", "pSD enclosure of P tie Activ, sides", tie_psd_side, rules["pSD.c1"]),
        ("pSD.d1", "PMOS pSD to N tie Activ", n_tie_bottom - psd_top, rules["pSD.d1"]),
        ("pSD.i", "pSD enclosure of PFET gate, top", psd_top - pmos_top, rules["pSD.i"]),
        ("pSD.i", "pSD enclosure of PFET gate, bottom", pmos_bottom - psd_bottom, rules["pSD.i"]),
        ("pSD.j", "PMOS pSD to NFET gate", psd_bottom - nmos_top, rules["pSD.j"]),
        ("pSD.j", "P tie pSD to NFET gate", offset - tie_psd_top, rules["pSD.j"]),
        ("Gat.a", "least device length", get("devices", "min_length"), rules["Gat.a"]),
        ("Act.a", "least device width", get("devices", "min_width"), rules["Act.a"]),
        ("column", "gate column pitch, contacted gate", column,
         get("devices", "min_length") + rules["Cnt.a"] + 2 * rules["Cnt.f"]),
    ]

    findings = [Finding(rule, what, have, need) for rule, what, have, need in bounds
                if have < need - EPSILON]

    # SHAPE OF THE GRID
    if abs(12 * track - height) > EPSILON:
        findings.append(Finding("tracks", "12 Metal1 tracks", 12 * track, height))
    if abs(contact_pitch - site_width) > EPSILON:
        findings.append(Finding("ties", "tie contact pitch against the site", contact_pitch, site_width))
    if abs(column / site_width - round(column / site_width)) > EPSILON:
        findings.append(Finding("columns", "column pitch in whole sites", column, site_width * round(column / site_width)))
    for section in ("site", "devices", "nwell", "psd", "ties", "rails", "columns"):
        for key, number in template[section].items():
            if isinstance(number, float) and abs(number / GRID - round(number / GRID)) > EPSILON:
                findings.append(Finding("grid", f"{section}.{key} off the {GRID} um grid", number, round(number / GRID) * GRID))
    return findings
