import random

import klayout.db as db
import pytest

from geometry import DIFF, MET1, TAP, erase, read_flat, region, ring_problems

RINGS = ["prim_ring_p", "prim_ring_n"]
GAP = 100


def side_gap(layout):
    """A 0.1 um band across the left side of the tap ring, reaching a little into the hole."""
    tap = next(region(layout, TAP).each())
    outer = tap.bbox()
    inner = db.Polygon(list(tap.each_point_hole(0))).bbox()
    middle = (inner.bottom + inner.top) // 2
    return db.Box(outer.left - GAP, middle - GAP // 2, inner.left + GAP, middle + GAP // 2)


@pytest.mark.parametrize("name", RINGS)
def test_tap_and_met1_rings_are_closed(written_cell, name):
    _, path = written_cell(name)
    assert ring_problems(read_flat(path)) == []


@pytest.mark.parametrize("name", RINGS)
def test_gap_in_tap_opens_ring(written_cell, name):
    _, path = written_cell(name)
    layout = read_flat(path)
    erase(layout, TAP, side_gap(layout))
    assert "tap ring has 0 holes" in ring_problems(layout)


@pytest.mark.parametrize("name", RINGS)
def test_gap_in_met1_opens_ring(written_cell, name):
    _, path = written_cell(name)
    layout = read_flat(path)
    erase(layout, MET1, side_gap(layout))
    assert ring_problems(layout) == ["met1 over the tap has no hole around the diffusion"]


@pytest.mark.parametrize("name", RINGS)
def test_diffusion_outside_ring_is_reported(written_cell, name):
    _, path = written_cell(name)
    layout = read_flat(path)
    outer = layout.top_cell().bbox()
    stray = db.Box(outer.right + 1000, outer.bottom, outer.right + 1500, outer.bottom + 500)
    layout.top_cell().shapes(layout.find_layer(*DIFF)).insert(stray)
    assert ring_problems(layout) == ["tap ring hole leaves diffusion outside",
                                     "met1 over the tap has no hole around the diffusion"]


def test_missing_gds_raises(tmp_path):
    with pytest.raises(RuntimeError):
        ring_problems(read_flat(tmp_path / "absent.gds"))


def test_garbled_gds_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    with pytest.raises(RuntimeError):
        ring_problems(read_flat(path))


def test_truncated_gds_raises(written_cell, tmp_path):
    _, source = written_cell("prim_ring_p")
    path = tmp_path / "truncated.gds"
    path.write_bytes(source.read_bytes()[:source.stat().st_size // 2])
    with pytest.raises(RuntimeError):
        ring_problems(read_flat(path))


def test_empty_layout_reports_open_ring():
    layout = db.Layout()
    layout.create_cell("empty")
    assert "tap merges to 0 polygons" in ring_problems(layout)
