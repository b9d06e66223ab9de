import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from yardsizer import ngspice
from yardsizer.errors import InputError

# What signoff sets for a command bench
NEEDED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
          "SIGNOFF_TEMP")
LV_SECTION = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_\w+[ \t]*$", re.IGNORECASE | re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp[ \t]+\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
VDD_LINE = re.compile(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
WORKERS = 2
EDGE = 0.020                # ns, 0 to 100 % of every input edge of every bench
BAND = 0.10                 # an output lies within this share of the supply of its rail
NOT_CROSSED = -1.0          # what a deck sets a crossing time to before the measure that may not find it


class BenchError(InputError):
    pass


@dataclass(frozen=True)
class Setting:
    """The corner and files that signoff hands a command bench."""
    corner: str
    process: str
    vdd: float
    temp: float
    header: str
    netlist: Path
    folder: Path


def setting(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in NEEDED if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: a bench runs under 'signoff run' or 'signoff sim'")
    header_path = Path(environ["SIGNOFF_HEADER"])
    netlist = Path(environ["SIGNOFF_NETLIST"])
    for path in (header_path, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {environ['SIGNOFF_TEMP']!r} "
                         "is not a number") from None
    return Setting(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], vdd, temp, header_path.read_text(), netlist,
                   Path(environ["SIGNOFF_DIR"]))


def one_line(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"the corner's header has {len(found)} {what} lines, not one")


def header(text, process=None, vdd=None, temp=None):
    """signoff's header with the low-voltage MOS section, supply and temperature of another corner."""
    one_line(LV_SECTION, text, "cornerMOSlv.lib")
    one_line(TEMP_LINE, text, ".temp")
    one_line(VDD_LINE, text, ".param vdd")
    if process is not None:
        text = LV_SECTION.sub(lambda match: f"{match.group(1)}mos_{process}", text)
    if temp is not None:
        text = TEMP_LINE.sub(f".temp {temp:g}", text)
    if vdd is not None:
        text = VDD_LINE.sub(f".param vdd={vdd:g}", text)
    return text


def run_all(jobs, workers=WORKERS, sizes=None):
    """Run (function, arguments) jobs, workers at once, the largest of sizes first so that the workers end
    together; results in the order of jobs. Every ngspice run has one thread."""
    order = sorted(range(len(jobs)), key=lambda index: -sizes[index]) if sizes else range(len(jobs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {index: pool.submit(jobs[index][0], *jobs[index][1]) for index in order}
        return [futures[index].result() for index in range(len(jobs))]


def run_deck(text, folder, names, missable=()):
    """Figures that one deck prints, each exactly once; an ngspice error or a missing figure raises BenchError."""
    try:
        output = ngspice.run(text, folder, missable=missable)
        if not output.strip():
            raise ngspice.FigureError("ngspice printed nothing")
        return ngspice.read_figures(output, names)
    except (ngspice.RunError, ngspice.FigureError) as problem:
        raise BenchError(f"{folder}: {problem}") from None


def crossing(value):
    """A crossing time from a deck, or None where the measure found none."""
    if value == NOT_CROSSED:
        return None
    if not value > 0:
        raise BenchError(f"crossing time {value!r} is neither a time nor the mark of a missed crossing")
    return value


def figure_line(bench_name, name, value):
    if not math.isfinite(value):
        raise BenchError(f"{bench_name}: {name} is {value!r}, not a finite number")
    return f"{name} = {value:.6g}"
