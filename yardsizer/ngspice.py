import math
import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) =(.*)$")
TROUBLE_LINE = re.compile(r"\berror\b|\baborted\b|too small|singular", re.IGNORECASE)
PLACEHOLDER = re.compile(r"\{\w+\}")
MISSED_MEASURE = re.compile(r"^Error: measure\s+(\w+)\s+.*: out of interval$")


class FigureError(ValueError):
    pass


def read_figures(output, names):
    """Each named figure exactly once, as a finite number; a figure line of any other name is refused."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name not in names:
            raise FigureError(f"unexpected figure line: {line!r}")
        if name in figures:
            raise FigureError(f"figure {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"figure {name} has no number: {line!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"figure {name} is not finite: {line!r}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"no value for {', '.join(missing)}")
    return figures


def trouble(*texts, missable=()):
    """Lines of an ngspice run that report an error, an abort or a failed step.

    A measure named in missable that found no crossing is left out: its deck sets it beforehand to a value
    that says so.
    """
    found = []
    for text in texts:
        for line in text.splitlines():
            missed = MISSED_MEASURE.match(line.strip())
            if missed and missed.group(1).lower() in missable:
                continue
            if TROUBLE_LINE.search(line):
                found.append(line)
    return found


def fill(text, values):
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise FigureError(f"deck placeholders without a value: {', '.join(sorted(set(left)))}")
    return text


class RunError(RuntimeError):
    pass


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set, so the kit's .spiceinit can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return path


def run(text, folder, name="deck.sp", hang=600, missable=()):
    """Run one deck in batch in its own folder with the kit's .spiceinit; returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / name).write_text(text)

    # The machine's PDK names another kit, and .spiceinit builds its paths from PDK.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=hang)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish {folder / name} within {hang} s") from None
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    found = trouble(result.stdout, result.stderr, missable={measure.lower() for measure in missable})
    if result.returncode != 0 or found:
        report = "\n".join(found) or result.stderr[-2000:]
        raise RunError(f"ngspice exited with {result.returncode} in {folder}:\n{report}")
    return result.stdout
