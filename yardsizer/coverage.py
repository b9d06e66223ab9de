from pathlib import Path

from yardsizer import tomlfile
from yardsizer.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "yardsizer.toml"
STATE_HOLDING = ("semi-static", "differential")
NEEDED = {
    "hysteresis": "hysteresis.{cell}_pass",
    "contention": "contention.{cell}_pass",
    "upset": "upset.{cell}_agree_pct",
}


class CoverageError(InputError):
    pass


def read(path):
    return tomlfile.read(path, CoverageError, "sign-off configuration")


def spec_figures(path=CONFIG, root=ROOT):
    """Figures of every binding [[spec]] row, in the configuration and the files it includes."""
    figures = set()
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        config = read(current)
        included = config.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(Path(root) / name)
        for row in config.get("spec", []):
            if "figure" not in row:
                raise CoverageError(f"{current}: a [[spec]] row has no figure")
            if not row.get("stretch", False):
                figures.add(row["figure"])
    return figures


def missing_rows(table, figures):
    """Every state-holding cell needs binding hysteresis, contention and upset rows."""
    missing = []
    for name, entry in table.items():
        if entry.get("style") not in STATE_HOLDING:
            continue
        for kind, pattern in NEEDED.items():
            if pattern.format(cell=name) not in figures:
                missing.append((name, kind))
    return missing
