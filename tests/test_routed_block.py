import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from yardsizer import block

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
FILL = {"ys_fill_1", "ys_fill_2"}
SMALL = Path(__file__).parent / "cases" / "block_small.def"


def test_figures_of_the_routed_block_against_openroad():
    # a second opinion: the totals that OpenROAD printed in the flow's log
    paths = [BLOCK / "ys_pipeline.def", BLOCK / "flow.log"]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run 'make block' before the tests")
    sizes = block.macro_sizes(sorted((ROOT / "build" / "lef").glob("*.lef")))
    figures = block.read_routed(paths[0], sizes, FILL)
    log = paths[1].read_text()
    wire = re.findall(r"^Total wire length = (\d+) um\.$", log, re.MULTILINE)
    area = re.findall(r"^Design area (\d+) um\^2 (\d+)% utilization\.$", log, re.MULTILINE)
    assert wire and area, "the flow's log has no wire length or design area"
    # OpenROAD prints the wire length cut to whole um
    assert 0 <= figures["wire_length_um"] - float(wire[-1]) < 1
    assert abs(figures["cell_area_um2"] - float(area[-1][0])) <= 0.5
    assert abs(figures["utilisation_pct"] - float(area[-1][1])) <= 0.5


# GDS MERGE
def stream(tmp_path, cells):
    """Run flow/stream.py on the small case, with views of the named cells beside it."""
    gds = [ROOT / "build" / "gds" / f"{name}.gds" for name in cells]
    missing = [str(path.relative_to(ROOT)) for path in gds if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run 'make build' before the tests")
    for folder in ("lef", "gds", "block"):
        (tmp_path / folder).mkdir()
    for path in (ROOT / "lef").glob("*.lef"):
        shutil.copy(path, tmp_path / "lef")
    for path in gds:
        shutil.copy(path, tmp_path / "gds")
    shutil.copy(SMALL, tmp_path / "block" / "small.def")
    target = tmp_path / "block" / "small.gds"
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "flow" / "stream.py"), "-rd", f"def_file={tmp_path / 'block' / 'small.def'}",
                          "-rd", f"gds_file={target}"], capture_output=True, text=True, timeout=300)
    return run, target


def test_stream_merges_every_cell(tmp_path):
    run, target = stream(tmp_path, ["ys_th22_1", "ys_inv_1", "ys_fill_2"])
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    placed = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert top.name == "small" and [name for name in placed if name.startswith("ys_")] == ["ys_fill_2", "ys_inv_1", "ys_th22_1"]
    assert all(not layout.cell(name).bbox().empty() for name in ("ys_fill_2", "ys_inv_1", "ys_th22_1"))
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert "a" in labels


def test_stream_fails_without_a_cells_layout(tmp_path):
    run, target = stream(tmp_path, ["ys_th22_1", "ys_fill_2"])
    assert run.returncode != 0 and "no layout" in run.stderr and "ys_inv_1" in run.stderr
    assert not target.exists()
