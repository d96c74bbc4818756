import random
from dataclasses import replace
from fractions import Fraction

import klayout.db as db
import pytest

from dogstim import device, placement
from dogstim import technology as tech
from dogstim.device import unit_device
from dogstim.layout import Drawing, grown, new_layout
from dogstim.placement import check_cell
from placement_layouts import (RING_WIDTH, SLOT_SPACE, UNIT, DrawnDevice, cut_met1_between_contacts, cut_ring,
                               draw_array, erase, label, reference_array, remove_column, ringed_device, shapes, write)

# The core holds C on the centre slot and the pairs A and B point-symmetric around it, inside a
# ring of dummies
CORE = [
    ". . . . .",
    ". A B . .",
    ". . C . .",
    ". . B A .",
    ". . . . .",
]
CENTRE_SLOT = (2, 2)
A_LOWER = (3, 1)
B_LOWER = (2, 1)


def run(drawn, folder, nets=(), electrodes=placement.ELECTRODES, core=()):
    return check_cell(drawn.top.name, write(drawn, folder), nets, electrodes, core)


def write_config(folder, cells, layout=None):
    pattern = layout or f"{folder.as_posix()}/{{cell}}.gds"
    names = ", ".join(f'"{cell}"' for cell in cells)
    path = folder / "library.toml"
    path.write_text(f'[library]\ncells = [{names}]\nlayout = "{pattern}"\n')
    return path


def main(capsys, *argv):
    code = placement.main([str(item) for item in argv])
    return code, capsys.readouterr().out.splitlines()


# CENTROID TOLERANCE

@pytest.mark.parametrize("shift", [(1, 0), (0, 1), (-1, 0), (1, -1)])
def test_centre_unit_one_dbu_off_passes(tmp_path, shift):
    result = run(draw_array(CORE, move={CENTRE_SLOT: shift}), tmp_path, ["A", "B", "C"])
    assert result.findings == []
    assert result.offsets["C"] == shift


@pytest.mark.parametrize("shift, text", [
    ((2, 0), "dx +2 dy +0 dbu"),
    ((0, -2), "dx +0 dy -2 dbu"),
])
def test_centre_unit_two_dbu_off_fails(tmp_path, shift, text):
    result = run(draw_array(CORE, move={CENTRE_SLOT: shift}), tmp_path, ["A", "B", "C"])
    assert result.findings == [f"centroid of C lies 2.0 dbu from the array centre, at {text}"]


def test_pair_unit_moved_two_dbu_puts_centroid_one_dbu_off_and_passes(tmp_path):
    result = run(draw_array(CORE, move={A_LOWER: (0, 2)}), tmp_path, ["A", "B", "C"])
    assert result.findings == []
    assert result.offsets["A"] == (0, 1)


def test_pair_unit_moved_three_dbu_puts_centroid_one_and_a_half_dbu_off_and_fails(tmp_path):
    result = run(draw_array(CORE, move={A_LOWER: (0, 3)}), tmp_path, ["A", "B", "C"])
    assert result.offsets["A"] == (0, Fraction(3, 2))
    assert result.findings == ["centroid of A lies 1.5 dbu from the array centre, at dx +0 dy +1.5 dbu"]


# WORST FIRST

@pytest.mark.parametrize("a_shift, b_shift, order", [
    (10, 6, ["A", "B"]),
    (6, 10, ["B", "A"]),
])
def test_worse_net_is_named_first(tmp_path, a_shift, b_shift, order):
    move = {A_LOWER: (a_shift, 0), B_LOWER: (b_shift, 0)}
    result = run(draw_array(CORE, move=move), tmp_path, ["A", "B", "C"])
    assert [finding.split()[2] for finding in result.findings] == order
    worst = max(a_shift, b_shift) // 2
    assert result.findings[0].startswith(f"centroid of {order[0]} lies {worst}.0 dbu")


# HAND CALCULATION

def test_centroid_matches_slot_arithmetic(tmp_path):
    pattern = [
        ". . . X",
        ". X . .",
        ". . . .",
        "X . . .",
    ]
    drawn = draw_array(pattern)
    result = run(drawn, tmp_path, ["X"])
    pitch_x, pitch_y = drawn.pitch

    # X sits at (column, row) slots (0, 0), (1, 2) and (3, 3), the gates' box centre at (1.5, 1.5)
    expected = (Fraction(4, 3) * pitch_x + drawn.unit_centre[0], Fraction(5, 3) * pitch_y + drawn.unit_centre[1])
    assert result.centroids["X"] == expected
    assert result.centre == (Fraction(3, 2) * pitch_x + drawn.unit_centre[0],
                             Fraction(3, 2) * pitch_y + drawn.unit_centre[1])
    assert result.offsets["X"] == (-Fraction(pitch_x, 6), Fraction(pitch_y, 6))
    assert len(result.findings) == 1
    assert result.findings[0].startswith("centroid of X lies ")


# LABELS

def test_missing_label_fails(tmp_path):
    result = run(draw_array(CORE), tmp_path, ["A", "D9"])
    assert result.findings == ["net D9 has no label"]


def test_label_on_no_shape_fails(tmp_path):
    drawn = draw_array(CORE)
    right = drawn.top.bbox().right
    label(drawn, "met2", "D9", right + 5000, 0)
    result = run(drawn, tmp_path, ["D9"])
    assert result.findings == [f"label D9 at ({(right + 5000) / 1000:.3f}, 0.000) um sits on no met2 shape"]


def test_label_on_net_without_device_fails(tmp_path):
    drawn = draw_array(CORE)
    right = drawn.top.bbox().right
    shapes(drawn, "met1").insert(db.Box(right + 2000, 0, right + 3000, 1000))
    label(drawn, "met1", "D9", right + 2500, 500)
    result = run(drawn, tmp_path, ["D9"])
    assert result.findings == ["net D9 reaches no device"]


def test_label_on_two_unconnected_nets_fails(tmp_path):
    drawn = draw_array(CORE)
    existing = next(shape.text for shape in shapes(drawn, "met1_label").each() if shape.text.string == "B")
    label(drawn, "met1", "A", existing.x, existing.y)
    result = run(drawn, tmp_path, ["A"])
    assert result.findings == ["label A names 2 unconnected nets"]


def test_centroid_without_thick_oxide_gate_fails(tmp_path):
    drawn = draw_array(CORE)
    shapes(drawn, "hvi").clear()
    result = run(drawn, tmp_path, ["A"])
    assert result.findings == ["no thick-oxide gate to take the array centre from"]


# CORE SLOTS
# Arrays of columns by rows, wider than tall and taller than wide, so that a mix-up of columns and
# rows moves the outer ring

WIDE = (5, 3)
TALL = (3, 5)


def in_ring(drawn, column, row, shift=(0, 0), net="DREF"):
    x, y = drawn.slot(column, row)
    x, y = x + shift[0], y + shift[1]
    return f"{net} has a unit in the outer ring of slots, at ({x / 1000:.3f}, {y / 1000:.3f}) um"


@pytest.mark.parametrize("size, slot", [
    (WIDE, (0, 1)), (WIDE, (4, 1)), (WIDE, (2, 0)), (WIDE, (2, 2)), (WIDE, (4, 2)),
    (TALL, (0, 2)), (TALL, (2, 2)), (TALL, (1, 0)), (TALL, (1, 4)), (TALL, (2, 0)),
])
def test_reference_in_outer_ring_fails(tmp_path, size, slot):
    drawn = reference_array(*size, [slot])
    result = run(drawn, tmp_path, core=["DREF"])
    assert result.devices == 15
    assert result.findings == [in_ring(drawn, *slot)]


@pytest.mark.parametrize("size, slot", [(WIDE, (1, 1)), (WIDE, (3, 1)), (TALL, (1, 1)), (TALL, (1, 3))])
def test_reference_one_slot_inside_ring_passes(tmp_path, size, slot):
    result = run(reference_array(*size, [slot]), tmp_path, core=["DREF"])
    assert result.findings == []
    assert result.core == {"DREF": 1}


def test_every_reference_unit_is_checked(tmp_path):
    drawn = reference_array(*WIDE, [(3, 2), (2, 1), (0, 1)])
    result = run(drawn, tmp_path, core=["DREF"])
    assert result.core == {"DREF": 3}
    assert result.findings == [in_ring(drawn, 0, 1), in_ring(drawn, 3, 2)]


def test_only_the_named_nets_are_held_to_the_core(tmp_path):
    drawn = reference_array(*WIDE, [(2, 1)])
    assert run(drawn, tmp_path, core=["DREF"]).findings == []
    assert run(drawn, tmp_path, core=["A"]).findings == [in_ring(drawn, 0, 0, net="A")]


@pytest.mark.parametrize("slot, shift", [((0, 1), (2, 0)), ((4, 1), (-2, 0)), ((2, 0), (0, 2)), ((2, 2), (0, -2))])
def test_reference_nudged_off_the_edge_line_fails(tmp_path, slot, shift):
    drawn = reference_array(*WIDE, [slot], move={slot: shift})
    assert run(drawn, tmp_path, core=["DREF"]).findings == [in_ring(drawn, *slot, shift)]


@pytest.mark.parametrize("slot, shift", [((1, 1), (-2, 0)), ((3, 1), (2, 0))])
def test_reference_nudged_towards_the_ring_passes(tmp_path, slot, shift):
    drawn = reference_array(*WIDE, [slot], move={slot: shift})
    assert run(drawn, tmp_path, core=["DREF"]).findings == []


# A row takes in a unit whose centre lies less than one diffusion height from it. The drawn unit's
# diffusion is 1 um high. Double the slot space keeps a unit moved by that much clear of the next row.

@pytest.mark.parametrize("slot, shift", [((2, 0), (0, 999)), ((2, 2), (0, -999))])
def test_reference_just_inside_a_diffusion_height_of_the_edge_row_fails(tmp_path, slot, shift):
    drawn = reference_array(*WIDE, [slot], move={slot: shift}, slot_space=2 * SLOT_SPACE)
    assert run(drawn, tmp_path, core=["DREF"]).findings == [in_ring(drawn, *slot, shift)]


@pytest.mark.parametrize("slot, shift", [((2, 0), (0, 1000)), ((2, 2), (0, -1000))])
def test_reference_a_diffusion_height_off_the_edge_row_is_a_row_of_its_own(tmp_path, slot, shift):
    drawn = reference_array(*WIDE, [slot], move={slot: shift}, slot_space=2 * SLOT_SPACE)
    result = run(drawn, tmp_path, core=["DREF"])
    assert result.core == {"DREF": 1}
    assert result.findings == []


@pytest.mark.parametrize("size, column, slot", [(WIDE, 4, (3, 1)), (TALL, 0, (1, 2))])
def test_ring_follows_the_last_occupied_column(tmp_path, size, column, slot):
    drawn = reference_array(*size, [slot])
    assert run(drawn, tmp_path, core=["DREF"]).findings == []
    assert remove_column(drawn, column) == size[1]
    assert run(drawn, tmp_path, core=["DREF"]).findings == [in_ring(drawn, *slot)]


def test_core_with_missing_label_fails(tmp_path):
    result = run(reference_array(*WIDE, [(2, 1)]), tmp_path, core=["DREF", "D9"])
    assert result.findings == ["net D9 has no label"]


def test_core_label_on_no_shape_fails(tmp_path):
    drawn = reference_array(*WIDE, [(2, 1)])
    right = drawn.top.bbox().right
    label(drawn, "met2", "D9", right + 5000, 0)
    assert run(drawn, tmp_path, core=["D9"]).findings == [
        f"label D9 at ({(right + 5000) / 1000:.3f}, 0.000) um sits on no met2 shape"]


def test_core_label_on_net_without_device_fails(tmp_path):
    drawn = reference_array(*WIDE, [(2, 1)])
    right = drawn.top.bbox().right
    shapes(drawn, "met1").insert(db.Box(right + 2000, 0, right + 3000, 1000))
    label(drawn, "met1", "D9", right + 2500, 500)
    assert run(drawn, tmp_path, core=["D9"]).findings == ["net D9 reaches no device"]


def test_core_net_on_thin_oxide_device_alone_fails(tmp_path):
    drawn = reference_array(*WIDE, [(2, 1)])
    erase(drawn, "hvi", grown(drawn.slot_diff(2, 1), 500))
    result = run(drawn, tmp_path, core=["DREF"])
    assert result.devices == 14
    assert result.findings == ["net DREF reaches no thick-oxide device"]


def test_core_without_thick_oxide_device_fails(tmp_path):
    drawn = reference_array(*WIDE, [(2, 1)])
    shapes(drawn, "hvi").clear()
    assert run(drawn, tmp_path, core=["DREF"]).findings == ["no thick-oxide device to take the slot grid from"]


# RINGS

NO_P_RING = "NMOS at (1.750, 0.500) um has no closed P+ guard ring"


def test_closed_rings_pass(tmp_path):
    assert run(ringed_device("n", ("p",)), tmp_path).findings == []
    assert run(ringed_device("p", ("n",)), tmp_path).findings == []


def test_gap_through_tap_li_and_met1_fails(tmp_path):
    drawn = ringed_device("n", ("p",))
    cut_ring(drawn, ["tap", "li", "met1"])
    assert run(drawn, tmp_path).findings == [f"{NO_P_RING}, its tap is open or missing"]


def test_gap_in_tap_alone_fails(tmp_path):
    drawn = ringed_device("n", ("p",))
    cut_ring(drawn, ["tap"])
    assert run(drawn, tmp_path).findings == [f"{NO_P_RING}, its tap is open or missing"]


@pytest.mark.parametrize("cut", ["wide", "between contacts"])
def test_gap_in_met1_alone_fails(tmp_path, cut):
    drawn = ringed_device("n", ("p",))
    if cut == "wide":
        cut_ring(drawn, ["met1"])
    else:
        cut_met1_between_contacts(drawn)
    assert run(drawn, tmp_path).findings == [f"{NO_P_RING}, the met1 over its tap is open"]


def test_device_outside_every_ring_fails(tmp_path):
    drawn = ringed_device("n", ("p",), stray=True)
    centre = drawn.stray.center()
    assert run(drawn, tmp_path).findings == [
        f"NMOS at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um has no closed P+ guard ring, "
        f"its tap is open or missing"]


def test_nmos_inside_only_an_n_ring_fails(tmp_path):
    result = run(ringed_device("n", ("n",)), tmp_path)
    assert result.devices == 1
    assert result.findings == [f"{NO_P_RING}, its tap is open or missing"]


def test_p_tap_inside_nwell_is_no_p_ring(tmp_path):
    drawn = ringed_device("n", ("p",))
    outer = drawn.rings[0]
    inner = grown(outer, -RING_WIDTH)
    shapes(drawn, "nwell").insert(db.Region(grown(outer, 100)) - db.Region(grown(inner, -100)))
    assert run(drawn, tmp_path).findings == [f"{NO_P_RING}, its tap is open or missing"]


def test_n_tap_outside_nwell_is_no_n_ring(tmp_path):
    drawn = ringed_device("p", ("n",))
    shapes(drawn, "nwell").clear()
    shapes(drawn, "nwell").insert(grown(drawn.diff, 500))
    assert run(drawn, tmp_path).findings == [
        "PMOS at (1.750, 0.500) um has no closed N+ guard ring, its tap is open or missing"]


def test_device_of_neither_type_fails(tmp_path):
    drawn = ringed_device("n", ("p",))
    shapes(drawn, "nwell").insert(drawn.top.bbox())
    assert run(drawn, tmp_path).findings == [
        "thick-oxide device at (1.750, 0.500) um is neither NMOS (nsdm, no nwell) nor PMOS (psdm inside nwell)"]


# ELECTRODE DEVICES

@pytest.mark.parametrize("kind, rings, electrode", [
    ("n", ("p", "n"), "REF"),
    ("p", ("n", "p"), "REF"),
])
def test_electrode_device_in_two_nested_rings_passes(tmp_path, kind, rings, electrode):
    assert run(ringed_device(kind, rings, electrode=electrode), tmp_path).findings == []


@pytest.mark.parametrize("kind, rings, electrode, expected", [
    ("n", ("p",), "ELEC", "NMOS at (1.750, 0.500) um on ELEC has no second closed N+ ring around its P+ guard ring"),
    ("p", ("n",), "REF", "PMOS at (1.750, 0.500) um on REF has no second closed P+ ring around its N+ guard ring"),
    ("n", ("n", "p"), "ELEC", "NMOS at (1.750, 0.500) um on ELEC has no second closed N+ ring around its P+ guard ring"),
    ("n", ("p", "p"), "ELEC", "NMOS at (1.750, 0.500) um on ELEC has no second closed N+ ring around its P+ guard ring"),
    ("p", ("n", "n"), "ELEC", "PMOS at (1.750, 0.500) um on ELEC has no second closed P+ ring around its N+ guard ring"),
])
def test_electrode_device_without_second_ring_of_the_other_type_fails(tmp_path, kind, rings, electrode, expected):
    assert run(ringed_device(kind, rings, electrode=electrode), tmp_path).findings == [expected]


def test_electrode_device_with_open_outer_ring_fails(tmp_path):
    drawn = ringed_device("n", ("p", "n"), electrode="ELEC")
    cut_ring(drawn, ["tap", "li", "met1"], ring=1)
    assert run(drawn, tmp_path).findings == [
        "NMOS at (1.750, 0.500) um on ELEC has no second closed N+ ring around its P+ guard ring"]


def test_electrode_names_come_from_the_command_line(tmp_path, capsys):
    drawn = ringed_device("n", ("p",), electrode="OUT")
    write(drawn, tmp_path)
    config = write_config(tmp_path, [drawn.top.name])

    code, lines = main(capsys, config)
    assert code == 0
    assert lines[-1] == "PLACEMENT PASS"

    code, lines = main(capsys, config, "--electrode", "OUT")
    assert code == 1
    assert "ringed: NMOS at (1.750, 0.500) um on OUT has no second closed N+ ring around its P+ guard ring" in lines
    assert lines[-1] == "PLACEMENT FAIL"


# DUMMY GATES
# Gates of the test unit (2 fingers, 1 dummy a side, L = 0.5 um) count from the left of its cell.

UNIT_CELL = "nfet_w1_l0p5_f2_d1_c0_l"
DEVICE = "NMOS nfet_w1_l0p5_f2_d1_c0_l at (1.750, 0.500) um"
GATE_STACK = ["poly", "licon", "npc", "li", "mcon"]


def gate_band(index, length=500):
    left = device.STRIP + index * (length + device.STRIP)
    return db.Box(left, -10000, left + length, 10000)


def drop_from_unit(drawn, index, layers=GATE_STACK, cell=UNIT_CELL, length=500):
    """Erase the shapes of one gate's column from the unit device cell, on the given layers."""
    unit = drawn.layout.cell(cell)
    band = gate_band(index, length)
    for name in layers:
        target = unit.shapes(drawn.layout.layer(*tech.LAYERS[name]))
        for shape in [shape for shape in target.each() if shape.bbox().inside(band)]:
            target.erase(shape)


def test_both_dummies_present_pass(tmp_path):
    result = run(ringed_device("n", ("p",)), tmp_path)
    assert result.findings == []
    assert result.dummied == 1


@pytest.mark.parametrize("index, end", [(0, "left"), (3, "right")])
def test_missing_dummy_fails(tmp_path, index, end):
    drawn = ringed_device("n", ("p",))
    drop_from_unit(drawn, index)
    assert run(drawn, tmp_path).findings == [
        f"{DEVICE} lacks 1 dummy gate at its {end} end",
        f"{DEVICE} has 3 gates over its diffusion, where its record gives 2 fingers and 1 dummy gate at each end"]


@pytest.mark.parametrize("index, end", [(0, "left"), (3, "right")])
def test_untied_dummy_fails(tmp_path, index, end):
    # The poly still crosses the diffusion, but without its contact it floats
    drawn = ringed_device("n", ("p",))
    drop_from_unit(drawn, index, ["licon"])
    assert run(drawn, tmp_path).findings == [f"{DEVICE} lacks 1 dummy gate at its {end} end"]


def test_ends_are_those_of_the_unit_cell(tmp_path):
    # Mirrored about the y axis, the unit's left dummy lands on the right of the top cell
    drawn = ringed_device("n", ("p",))
    drop_from_unit(drawn, 0)
    for item in drawn.top.each_inst():
        item.transform(db.Trans(db.Trans.M90))
    assert check_dummy_findings(drawn, tmp_path) == [
        f"{DEVICE.replace('(1.750', '(-1.750')} lacks 1 dummy gate at its left end",
        f"{DEVICE.replace('(1.750', '(-1.750')} has 3 gates over its diffusion, where its record gives 2 fingers "
        f"and 1 dummy gate at each end"]


def test_two_dummies_a_side(tmp_path):
    params = replace(UNIT, dummies=2)
    layout = new_layout()
    top = layout.create_cell("double")
    draw = Drawing(layout, top)
    draw.place(unit_device(params, layout=layout).cell)
    draw.box("hvi", grown(top.bbox(), tech.HVI_ENCLOSE))
    drawn = DrawnDevice(layout, top, None, [])
    assert check_dummy_findings(drawn, tmp_path) == []

    drop_from_unit(drawn, 0, cell=params.name)
    label = f"NMOS {params.name} at (2.550, 0.500) um"
    assert check_dummy_findings(drawn, tmp_path) == [
        f"{label} lacks 1 dummy gate at its left end",
        f"{label} has 5 gates over its diffusion, where its record gives 2 fingers and 2 dummy gates at each end"]


def check_dummy_findings(drawn, folder):
    """The findings of the dummy check alone, on a unit drawn without rings."""
    return [finding for finding in run(drawn, folder).findings if "guard ring" not in finding]


def test_device_without_dummies_in_its_record_is_not_held_to_them(tmp_path):
    drawn = ringed_device("n", ("p",))
    unit = drawn.layout.cell(UNIT_CELL)
    unit.name = replace(UNIT, dummies=0).name
    assert run(drawn, tmp_path).findings == []


@pytest.mark.parametrize("name", ["unit", "nfet_w1_l0p5_f2_d1_c0"])
def test_device_outside_any_unit_cell_fails(tmp_path, name):
    drawn = ringed_device("n", ("p",))
    drawn.layout.cell(UNIT_CELL).name = name
    assert run(drawn, tmp_path).findings == [
        "thick-oxide device at (1.750, 0.500) um lies in 0 unit device cells, so its dummy gates cannot be judged"]


def test_built_cell_with_a_dropped_dummy_fails(written_cell, tmp_path):
    # The same edit as the dummy_gate_removed fault, on prim_pfet's unit at L = 2 um
    generated, _ = written_cell("prim_pfet")
    layout = db.Layout()
    layout.assign(generated.layout)
    drawn = DrawnDevice(layout, layout.cell("prim_pfet"), None, [])
    assert run(drawn, tmp_path).dummied == 1

    drop_from_unit(drawn, 0, cell="pfet_w5_l2_f4_d1_c0_l", length=2000)
    assert run(drawn, tmp_path).findings[0] == (
        "PMOS pfet_w5_l2_f4_d1_c0_l at (7.050, 2.500) um lacks 1 dummy gate at its left end")


# BROKEN INPUT

def test_missing_gds_fails(tmp_path):
    result = check_cell("absent", tmp_path / "absent.gds")
    assert result.findings == [f"{tmp_path / 'absent.gds'} is missing"]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1301).randbytes(4096))
    result = check_cell("garbled", path)
    assert len(result.findings) == 1
    assert result.findings[0].startswith(f"cannot read {path}: ")


@pytest.mark.parametrize("share", [Fraction(1, 2), Fraction(9, 10)])
def test_truncated_gds_fails(tmp_path, share):
    source = write(ringed_device(), tmp_path)
    data = source.read_bytes()
    source.write_bytes(data[:int(len(data) * share)])
    result = check_cell("ringed", source)
    assert len(result.findings) == 1
    assert result.findings[0].startswith(f"cannot read {source}: ")


def test_two_top_cells_fail(tmp_path):
    drawn = ringed_device()
    drawn.layout.create_cell("loose")
    result = run(drawn, tmp_path)
    assert result.findings == [f"{tmp_path / 'ringed.gds'} holds 2 top cells, expected one"]


def test_wrong_top_cell_fails(tmp_path):
    path = write(ringed_device(), tmp_path)
    result = check_cell("other", path)
    assert result.findings == [f"{path} holds top cell ringed, not other"]


def test_broken_cell_fails_the_run(tmp_path, capsys):
    write(ringed_device(), tmp_path)
    (tmp_path / "garbled.gds").write_bytes(random.Random(1302).randbytes(2048))
    code, lines = main(capsys, write_config(tmp_path, ["ringed", "garbled", "absent"]))
    assert code == 1
    assert lines[0] == "ringed: PASS, 1 thick-oxide device, 1 with dummy gates at both ends"
    assert lines[1] == "garbled: FAIL, 1 finding"
    assert lines[2].startswith("garbled: cannot read ")
    assert lines[3] == "absent: FAIL, 1 finding"
    assert lines[4] == f"absent: {tmp_path / 'absent.gds'} is missing"
    assert lines[-1] == "PLACEMENT FAIL"


# CONFIGURATION

@pytest.mark.parametrize("text, message", [
    (None, "cannot open"),
    ("[library\n", "cannot parse"),
    ("[signoff]\ncells = []\n", "has no [library] table"),
    ('[library]\ncells = []\nlayout = "{cell}.gds"\n', "cells is not a list of cell names"),
    ('[library]\ncells = ["ringed"]\nlayout = "ringed.gds"\n', "layout is not a path pattern"),
])
def test_broken_configuration_fails(tmp_path, capsys, text, message):
    config = tmp_path / "library.toml"
    if text is not None:
        config.write_text(text)
    code, lines = main(capsys, config)
    assert code == 1
    assert message in lines[0]
    assert lines[-1] == "PLACEMENT FAIL"


@pytest.mark.parametrize("option", ["--centroid", "--core"])
@pytest.mark.parametrize("argument, message", [
    ("array=A,B", "{option} names array, which the library does not list"),
    ("ringed", "{option} ringed is not CELL=NET,NET,..."),
    ("ringed=A,,B", "{option} ringed=A,,B is not CELL=NET,NET,..."),
    ("=DREF", "{option} =DREF is not CELL=NET,NET,..."),
])
def test_bad_net_argument_fails(tmp_path, capsys, option, argument, message):
    write(ringed_device(), tmp_path)
    code, lines = main(capsys, write_config(tmp_path, ["ringed"]), option, argument)
    assert code == 1
    assert lines == [message.format(option=option), "PLACEMENT FAIL"]


def test_centroid_failure_prints_cell_and_net(tmp_path, capsys):
    write(draw_array(CORE, move={A_LOWER: (0, 30)}), tmp_path)
    code, lines = main(capsys, write_config(tmp_path, ["array"]), "--centroid", "array=A,B,C")
    assert code == 1
    assert lines == [
        "array: FAIL, 1 finding",
        "array: centroid of A lies 15.0 dbu from the array centre, at dx +0 dy +15 dbu",
        "PLACEMENT FAIL",
    ]


def test_centred_array_passes_from_the_command_line(tmp_path, capsys):
    write(draw_array(CORE), tmp_path)
    code, lines = main(capsys, write_config(tmp_path, ["array"]), "--centroid", "array=A,B,C")
    assert code == 0
    assert lines == ["array: PASS, 25 thick-oxide devices, 25 with dummy gates at both ends, 3 centroids within 1 dbu", "PLACEMENT PASS"]


def test_core_failure_prints_cell_and_slot(tmp_path, capsys):
    drawn = reference_array(*TALL, [(1, 4)])
    write(drawn, tmp_path)
    code, lines = main(capsys, write_config(tmp_path, ["array"]), "--core", "array=DREF")
    assert code == 1
    assert lines == ["array: FAIL, 1 finding", f"array: {in_ring(drawn, 1, 4)}", "PLACEMENT FAIL"]


def test_core_passes_from_the_command_line(tmp_path, capsys):
    write(reference_array(*TALL, [(1, 3)]), tmp_path)
    code, lines = main(capsys, write_config(tmp_path, ["array"]), "--core", "array=DREF")
    assert code == 0
    assert lines == ["array: PASS, 15 thick-oxide devices, 15 with dummy gates at both ends, 1 core net clear of the outer ring", "PLACEMENT PASS"]


# EXISTING CELLS

def test_every_cell_passes(repository, tmp_path, capsys):
    from dogstim.build import load

    names = sorted(path.stem for path in (repository / "cells").glob("*.py"))
    for name in names:
        load(str(repository / "cells" / f"{name}.py")).layout.write(str(tmp_path / f"{name}.gds"))

    code, lines = main(capsys, write_config(tmp_path, names))
    assert [line.split(":")[0] for line in lines[:-1]] == names
    assert all(": PASS, " in line for line in lines[:-1]), lines
    assert lines[-1] == "PLACEMENT PASS"
    assert code == 0


# UNIT-SOURCE ARRAY

BITS = ["D0", "D1", "D2", "D3", "D4"]


@pytest.fixture(scope="module")
def built_array(written_cell):
    _, source = written_cell("prim_cc_array")
    return source, check_cell("prim_cc_array", source, BITS)


def edited_array(built_array, folder, edit):
    source, result = built_array
    layout = db.Layout()
    layout.read(str(source))
    edit(layout.top_cell(), result)
    path = folder / "prim_cc_array.gds"
    layout.write(str(path))
    return check_cell("prim_cc_array", path, BITS)


def move_centre_unit(shift):
    def edit(top, result):
        centre = db.Point(int(result.centre[0]), int(result.centre[1]))
        middle = [item for item in top.each_inst() if item.bbox().contains(centre)]
        assert len(middle) == 1
        middle[0].transform(db.Trans(*shift))
    return edit


def remove_tap_ring(top, _):
    tap = top.shapes(top.layout().layer(*tech.LAYERS["tap"]))
    outline = db.Region(tap).bbox()
    sides = [shape for shape in tap.each()
             if outline.left == shape.bbox().left or outline.right == shape.bbox().right
             or outline.bottom == shape.bbox().bottom or outline.top == shape.bbox().top]
    assert len(sides) == 4
    for shape in sides:
        tap.erase(shape)


def test_array_bits_sit_on_the_centre(built_array):
    _, result = built_array
    assert result.findings == []
    assert result.offsets == {net: (0, 0) for net in BITS}


@pytest.mark.parametrize("shift", [(1, 0), (0, -1)])
def test_array_centre_unit_one_dbu_off_passes(built_array, tmp_path, shift):
    result = edited_array(built_array, tmp_path, move_centre_unit(shift))
    assert result.findings == []
    assert result.offsets["D0"] == shift


@pytest.mark.parametrize("shift, text", [((2, 0), "dx +2 dy +0"), ((0, -2), "dx +0 dy -2")])
def test_array_centre_unit_two_dbu_off_fails(built_array, tmp_path, shift, text):
    result = edited_array(built_array, tmp_path, move_centre_unit(shift))
    assert result.findings == [f"centroid of D0 lies 2.0 dbu from the array centre, at {text} dbu"]


def test_array_reference_sits_in_the_core(built_array):
    source, _ = built_array
    result = check_cell("prim_cc_array", source, core_nets=["DREF"])
    assert result.findings == []
    assert result.core == {"DREF": 1}


def test_array_units_on_vss_fill_the_outer_ring(built_array):
    source, _ = built_array
    result = check_cell("prim_cc_array", source, core_nets=["VSS"])
    assert result.devices == 63
    assert result.core == {"VSS": 63}

    # Every unit's source is on VSS, so each of the 2 x (7 + 9) - 4 slots of the ring gives a finding
    assert len(result.findings) == 28
    assert all(finding.startswith("VSS has a unit in the outer ring of slots, at ") for finding in result.findings)


def test_array_passes_the_makefile_line(built_array, capsys):
    source, _ = built_array
    config = write_config(source.parent, ["prim_cc_array"])
    code, lines = main(capsys, config, "--centroid", "prim_cc_array=D0,D1,D2,D3,D4", "--core", "prim_cc_array=DREF")
    assert lines == ["prim_cc_array: PASS, 63 thick-oxide devices, 5 centroids within 1 dbu, "
                     "1 core net clear of the outer ring", "PLACEMENT PASS"]
    assert code == 0


def test_array_without_tap_ring_fails(built_array, tmp_path):
    result = edited_array(built_array, tmp_path, remove_tap_ring)
    assert result.devices == built_array[1].devices
    assert len(result.findings) == result.devices
    assert all("has no closed P+ guard ring, its tap is open or missing" in finding for finding in result.findings)
