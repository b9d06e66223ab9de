import os
import re
from dataclasses import dataclass
from pathlib import Path

from yardsizer.errors import InputError, shown

# The kit's own cell of the drive that our cells have; its tables give the grid's range.
DRIVE_CELL = "sg13g2_inv_1"
POINTS = 5
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*([-+0-9.eE]+)\s*;", re.MULTILINE)
INDEX = re.compile(r'index_([12])\s*\(\s*"([^"]*)"\s*\)')


class KitError(InputError):
    pass


def liberty_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's Liberty can't be found")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


@dataclass(frozen=True)
class Grid:
    """Input slews (20 to 80%, ns) by loads (pF), with the kit's thresholds in per cent."""
    slews: tuple
    loads: tuple
    thresholds: dict

    def middle(self):
        return len(self.slews) // 2, len(self.loads) // 2

    def check(self, slew, load):
        """A point inside the grid's range; one past it is refused."""
        if not self.slews[0] <= slew <= self.slews[-1]:
            raise KitError(f"input slew {slew} ns is outside the table's {self.slews[0]} to {self.slews[-1]} ns")
        if not self.loads[0] <= load <= self.loads[-1]:
            raise KitError(f"load {load} pF is outside the table's {self.loads[0]} to {self.loads[-1]} pF")

    def ramp(self, slew, edge):
        """Time of the straight input ramp from rail to rail whose slew thresholds are slew apart."""
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return slew * self.thresholds["slew_derate_from_library"] / ((upper - lower) / 100)


def spread(index, count=POINTS):
    """count points of a sorted index, its ends included and the rest nearest to even steps along it."""
    if len(index) < count:
        raise KitError(f"the kit's index has {len(index)} points, fewer than {count}")
    picks = [round(i * (len(index) - 1) / (count - 1)) for i in range(count)]
    return tuple(index[i] for i in picks)


def read_header(text, path):
    """The library-level thresholds, read before the first cell."""
    head = text.split("cell (", 1)[0]
    found = {name: float(value) for name, value in ATTRIBUTE.findall(head) if name in THRESHOLDS}
    missing = [name for name in THRESHOLDS if name not in found]
    if missing:
        raise KitError(f"{shown(path)}: no {', '.join(missing)} in the library header")
    return found


def read_index(text, path, cell=DRIVE_CELL):
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise KitError(f"{shown(path)}: no cell {cell}")
    body = text[start:text.find("cell (", start + 1)]
    timing = body.find("cell_rise")
    indices = dict(INDEX.findall(body[timing:timing + 2000])) if timing >= 0 else {}
    if set(indices) != {"1", "2"}:
        raise KitError(f"{shown(path)}: {cell} has no cell_rise table with index_1 and index_2")
    try:
        slews, loads = ([float(value) for value in indices[key].split(",")] for key in "12")
    except ValueError:
        raise KitError(f"{shown(path)}: {cell} has an index that is not a list of numbers") from None
    for name, values in (("index_1", slews), ("index_2", loads)):
        if values != sorted(values) or len(set(values)) != len(values) or values[0] <= 0:
            raise KitError(f"{shown(path)}: {cell}'s {name} is not rising from above zero: {values}")
    return slews, loads


def grid(corner, path=None):
    path = Path(path) if path else liberty_path(corner)
    if not path.is_file():
        raise KitError(f"{shown(path)}: the kit's Liberty of {corner} is missing")
    text = path.read_text()
    slews, loads = read_index(text, path)
    return Grid(spread(slews), spread(loads), read_header(text, path))
