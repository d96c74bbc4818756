import klayout.db as db
import pytest

from dogstim.placement import check_cell
from geometry import DIFF, MET1, TAP, erase, read, region

RINGS = ["prim_ring_p", "prim_ring_n"]
NWELL = (64, 20)
HVI = (75, 20)
GAP = 100


def side_gap(layout):
    """A 0.1 um band across the left side of the tap ring, reaching a little into the hole."""
    tap = next(region(layout, TAP).each())
    outer = tap.bbox()
    inner = db.Polygon(list(tap.each_point_hole(0))).bbox()
    middle = (inner.bottom + inner.top) // 2
    return db.Box(outer.left - GAP, middle - GAP // 2, inner.left + GAP, middle + GAP // 2)


def findings(layout, name, tmp_path):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return check_cell(name, str(path)).findings


# The ring cells are the smallest of each type, so their rings are the first to open under a change
# of the ring generator. The gap cases on drawn layouts are in tests/test_placement.py.

@pytest.mark.parametrize("name", RINGS)
def test_ring_cells_are_closed(written_cell, name, tmp_path):
    _, path = written_cell(name)
    assert findings(read(path), name, tmp_path) == []


@pytest.mark.parametrize("name", RINGS)
def test_gap_in_tap_opens_ring(written_cell, name, tmp_path):
    _, path = written_cell(name)
    layout = read(path)
    erase(layout, TAP, side_gap(layout))
    found = findings(layout, name, tmp_path)
    assert len(found) == 1 and "its tap is open or missing" in found[0]


@pytest.mark.parametrize("name", RINGS)
def test_gap_in_met1_opens_ring(written_cell, name, tmp_path):
    _, path = written_cell(name)
    layout = read(path)
    erase(layout, MET1, side_gap(layout))
    found = findings(layout, name, tmp_path)
    assert len(found) == 1 and "the met1 over its tap is open" in found[0]


@pytest.mark.parametrize("name", RINGS)
def test_device_outside_ring_is_reported(written_cell, name, tmp_path):
    # A second copy of the unit device cell, with the well and thick-oxide markers of the top cell
    # around it, beside the ring
    _, path = written_cell(name)
    layout = read(path)
    top = layout.top_cell()
    inside = region(layout, DIFF).bbox()
    shift = top.bbox().right - inside.left + 2000
    unit = next(top.each_inst())
    top.insert(db.CellInstArray(unit.cell_index, db.Trans(shift, 0) * unit.trans))
    for layer in [NWELL, HVI]:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.shapes(index)
        moved = db.Region(shapes) & db.Region(inside.enlarged(400, 400))
        shapes.insert(moved.moved(shift, 0))
    found = findings(layout, name, tmp_path)
    assert len(found) == 1 and "has no closed" in found[0]
