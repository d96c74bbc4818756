import math

import klayout.db as db
import pytest

from dogstim import placement
from dogstim.placement import check_cell, read_cell
from mim_layouts import draw_mim_array, join_track_to_top, mim_unit_over
from placement_layouts import draw_array, label, shapes, write

# Six by six slots with a ring of dummies. The pair A and the four units of B are point-symmetric
# about the centre, which lies between slots, and the one-unit bits Y and Z take two of the four
# slots next to it.
BASE = [
    ". . . . . .",
    ". B . . B .",
    ". . A Z . .",
    ". . Y A . .",
    ". B . . B .",
    ". . . . . .",
]
NETS = ["A", "B", "Y", "Z"]
A_LOWER = (3, 2)
B_LOWER = (1, 1)
Y_SLOT = (2, 2)
Z_SLOT = (3, 3)
CENTRE = (2.5, 2.5)

# Y one slot further out, in x and in y
Y_OUT_X = [
    ". . . . . .",
    ". B . . B .",
    ". . A Z . .",
    ". Y . A . .",
    ". B . . B .",
    ". . . . . .",
]
Y_OUT_Y = [
    ". . . . . .",
    ". B . . B .",
    ". . A Z . .",
    ". . . A . .",
    ". B Y . B .",
    ". . . . . .",
]


def run(drawn, folder, nets=NETS):
    return check_cell(drawn.top.name, write(drawn, folder), nets)


def write_config(folder, cells):
    names = ", ".join(f'"{cell}"' for cell in cells)
    path = folder / "library.toml"
    path.write_text(f'[library]\ncells = [{names}]\nlayout = "{folder.as_posix()}/{{cell}}.gds"\n')
    return path


def main(capsys, *argv):
    code = placement.main([str(item) for item in argv])
    return code, capsys.readouterr().out.splitlines()


def sits(name, offset, miss):
    dx, dy = offset
    return (f"{name} sits {math.hypot(dx, dy):.1f} dbu from the array centre, at dx {dx:+.0f} dy {dy:+.0f} dbu, "
            f"which is {miss:.1f} dbu from the nearest slot next to it")


# CENTRED ARRAY

def test_centred_array_passes(tmp_path):
    drawn = draw_mim_array(BASE)
    result = run(drawn, tmp_path)
    assert result.findings == []
    assert result.devices == 0
    assert result.mim_units == 36
    assert result.offsets["A"] == (0, 0)
    assert result.offsets["B"] == (0, 0)
    assert result.beside == {"Y": drawn.slot(*Y_SLOT), "Z": drawn.slot(*Z_SLOT)}


# ARRAY CENTRE

def test_centre_is_the_middle_of_every_capm(tmp_path):
    drawn = draw_mim_array(BASE)
    result = run(drawn, tmp_path)
    assert result.centre == drawn.slot(*CENTRE)
    assert result.offsets["Y"] == (-2000, -2000)
    assert result.offsets["Z"] == (2000, 2000)


def test_dummy_column_counts_for_the_centre(tmp_path):
    # Without the right column of dummies the centre moves half a pitch left, onto column 2
    drawn = draw_mim_array([line[:-2] for line in BASE])
    result = run(drawn, tmp_path)
    assert result.centre == drawn.slot(2, 2.5)
    assert result.findings == [
        "centroid of A lies 2000.0 dbu from the array centre, at dx +2000 dy +0 dbu",
        "centroid of B lies 2000.0 dbu from the array centre, at dx +2000 dy +0 dbu",
    ]


# CENTROID TOLERANCE

@pytest.mark.parametrize("shift, offset", [((2, 0), (1, 0)), ((0, -2), (0, -1))])
def test_pair_unit_moved_two_dbu_passes(tmp_path, shift, offset):
    result = run(draw_mim_array(BASE, move={A_LOWER: shift}), tmp_path)
    assert result.findings == []
    assert result.offsets["A"] == offset


@pytest.mark.parametrize("shift, text", [((3, 0), "dx +1.5 dy +0"), ((0, -3), "dx +0 dy -1.5")])
def test_pair_unit_moved_three_dbu_fails(tmp_path, shift, text):
    result = run(draw_mim_array(BASE, move={A_LOWER: shift}), tmp_path)
    assert result.findings == [f"centroid of A lies 1.5 dbu from the array centre, at {text} dbu"]


def test_four_unit_bit_one_dbu_off_passes(tmp_path):
    result = run(draw_mim_array(BASE, move={B_LOWER: (4, 0)}), tmp_path)
    assert result.findings == []
    assert result.offsets["B"] == (1, 0)


def test_four_unit_bit_just_past_one_dbu_fails(tmp_path):
    result = run(draw_mim_array(BASE, move={B_LOWER: (0, 5)}), tmp_path)
    assert result.findings == ["centroid of B lies 1.2 dbu from the array centre, at dx +0 dy +1.25 dbu"]


# WORST FIRST

@pytest.mark.parametrize("a_shift, b_shift, order", [
    (10, 8, ["A", "B"]),
    (4, 20, ["B", "A"]),
])
def test_worse_bit_is_named_first(tmp_path, a_shift, b_shift, order):
    move = {A_LOWER: (a_shift, 0), B_LOWER: (b_shift, 0)}
    result = run(draw_mim_array(BASE, move=move), tmp_path)
    assert [finding.split()[2] for finding in result.findings] == order
    worst = max(a_shift / 2, b_shift / 4)
    assert result.findings[0].startswith(f"centroid of {order[0]} lies {worst:.1f} dbu")


@pytest.mark.parametrize("y_shift, z_shift, order", [
    ((3, 0), (0, -5), ["Z", "Y"]),
    ((0, 5), (-3, 0), ["Y", "Z"]),
])
def test_worse_one_unit_bit_is_named_first(tmp_path, y_shift, z_shift, order):
    result = run(draw_mim_array(BASE, move={Y_SLOT: y_shift, Z_SLOT: z_shift}), tmp_path)
    assert [finding.split()[0] for finding in result.findings] == order
    assert result.findings[0].endswith("which is 5.0 dbu from the nearest slot next to it")
    assert result.findings[1].endswith("which is 3.0 dbu from the nearest slot next to it")


# ONE-UNIT BITS

@pytest.mark.parametrize("shift", [(1, 0), (0, -1), (-1, 1)])
def test_one_unit_bit_one_dbu_off_its_slot_passes(tmp_path, shift):
    result = run(draw_mim_array(BASE, move={Y_SLOT: shift}), tmp_path)
    assert result.findings == []
    assert result.offsets["Y"] == (-2000 + shift[0], -2000 + shift[1])


@pytest.mark.parametrize("shift", [(2, 0), (0, -2), (-2, 0)])
def test_one_unit_bit_two_dbu_off_its_slot_fails(tmp_path, shift):
    result = run(draw_mim_array(BASE, move={Y_SLOT: shift}), tmp_path)
    assert result.findings == [sits("Y", (-2000 + shift[0], -2000 + shift[1]), 2)]


@pytest.mark.parametrize("pitch", [(4000, 4000), (4000, 6500), (6500, 4000)])
def test_one_unit_bit_one_slot_further_out_fails(tmp_path, pitch):
    pitch_x, pitch_y = pitch
    assert run(draw_mim_array(BASE, pitch=pitch), tmp_path).findings == []
    result = run(draw_mim_array(Y_OUT_X, pitch=pitch), tmp_path)
    assert result.findings == [sits("Y", (-1.5 * pitch_x, -0.5 * pitch_y), pitch_x)]
    result = run(draw_mim_array(Y_OUT_Y, pitch=pitch), tmp_path)
    assert result.findings == [sits("Y", (-0.5 * pitch_x, -1.5 * pitch_y), pitch_y)]


# The thick-oxide array has an odd number of slots a side, so C takes the centre slot and Q a slot
# beside it
ODD = [
    ". . . . .",
    ". . . . .",
    ". . C Q .",
    ". . . . .",
    ". . . . .",
]


@pytest.mark.parametrize("row_above", [False, True])
def test_thick_oxide_one_unit_bit_next_to_the_centre_passes(tmp_path, row_above):
    pattern = list(ODD)
    if row_above:
        pattern[1], pattern[2] = ". . . Q .", ". . C . ."
    drawn = draw_array(pattern)
    result = check_cell(drawn.top.name, write(drawn, tmp_path), ["C", "Q"])
    assert result.findings == []
    assert result.offsets["C"] == (0, 0)
    assert result.beside == {"Q": drawn.slot(3, 3 if row_above else 2)}


def test_thick_oxide_one_unit_bit_one_slot_further_out_fails(tmp_path):
    drawn = draw_array([line if index != 2 else ". . C . Q" for index, line in enumerate(ODD)])
    result = check_cell(drawn.top.name, write(drawn, tmp_path), ["C", "Q"])
    pitch_x = drawn.pitch[0]
    assert result.findings == [sits("Q", (2 * pitch_x, 0), pitch_x)]


# CONNECTIVITY

def test_top_plate_cut_keeps_bits_apart_from_top(tmp_path):
    cell = read_cell(write(draw_mim_array(BASE), tmp_path), "mim")
    found = {}
    for name in ["TOP"] + NETS:
        nets, stray = cell.nets_named(name)
        assert stray == []
        assert len(nets) == 1
        found[name] = nets[0].cluster_id
    assert len(set(found.values())) == 5


def test_via3_outside_capm_joins_met3_to_met4(tmp_path):
    drawn = draw_mim_array(BASE)
    join_track_to_top(drawn, "A")
    cell = read_cell(write(drawn, tmp_path), "mim")
    top, _ = cell.nets_named("TOP")
    bit, _ = cell.nets_named("A")
    other, _ = cell.nets_named("B")
    assert top[0].cluster_id == bit[0].cluster_id
    assert other[0].cluster_id != bit[0].cluster_id


def test_top_plate_is_no_bit(tmp_path):
    assert run(draw_mim_array(BASE), tmp_path, ["TOP"]).findings == ["net TOP reaches no device"]


# LABELS

def test_missing_label_fails(tmp_path):
    assert run(draw_mim_array(BASE), tmp_path, ["A", "B9"]).findings == ["net B9 has no label"]


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_label_on_no_shape_fails(tmp_path, layer):
    drawn = draw_mim_array(BASE)
    right = drawn.top.bbox().right
    label(drawn, layer, "B9", right + 5000, 0)
    assert run(drawn, tmp_path, ["B9"]).findings == [
        f"label B9 at ({(right + 5000) / 1000:.3f}, 0.000) um sits on no {layer} shape"]


def test_label_on_net_without_unit_fails(tmp_path):
    drawn = draw_mim_array(BASE)
    right = drawn.top.bbox().right
    shapes(drawn, "met3").insert(db.Box(right + 2000, 0, right + 3000, 1000))
    label(drawn, "met3", "B9", right + 2500, 500)
    assert run(drawn, tmp_path, ["B9"]).findings == ["net B9 reaches no device"]


def test_net_on_transistors_and_mim_units_fails(tmp_path):
    drawn = draw_array(ODD)
    track = next(shape.text for shape in shapes(drawn, "met1_label").each() if shape.text.string == "Q")
    mim_unit_over(drawn, track.x, track.y)
    result = check_cell(drawn.top.name, write(drawn, tmp_path), ["C", "Q"])
    assert result.devices == 25
    assert result.mim_units == 1
    assert result.findings == ["net Q reaches both transistors and MIM units"]


# RINGS

def test_ring_check_finds_nothing_to_judge_in_a_mim_array(tmp_path):
    drawn = draw_mim_array(BASE)
    label(drawn, "met3", "ELEC", drawn.sheet.left + 200, drawn.tracks["A"])
    result = check_cell("mim", write(drawn, tmp_path))
    assert result.findings == []
    assert result.devices == 0
    assert result.mim_units == 36


# BROKEN INPUT

def test_missing_gds_fails(tmp_path):
    path = tmp_path / "mim.gds"
    assert check_cell("mim", path, NETS).findings == [f"{path} is missing"]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "mim.gds"
    path.write_text("mim 6 x 6\nB0 B1 B2\n")
    result = check_cell("mim", path, NETS)
    assert len(result.findings) == 1
    assert result.findings[0].startswith(f"cannot read {path}: ")


# COMMAND LINE

def test_mim_array_passes_from_the_command_line(tmp_path, capsys):
    write(draw_mim_array(BASE), tmp_path)
    config = write_config(tmp_path, ["mim"])

    code, lines = main(capsys, config)
    assert lines == ["mim: PASS, 0 thick-oxide devices, 36 MIM units", "PLACEMENT PASS"]
    assert code == 0

    code, lines = main(capsys, config, "--centroid", "mim=A,B,Y,Z")
    assert lines == ["mim: PASS, 0 thick-oxide devices, 36 MIM units, 2 centroids within 1 dbu, "
                     "2 one-unit bits in a slot next to the centre", "PLACEMENT PASS"]
    assert code == 0


def test_mim_array_failure_prints_cell_and_bit(tmp_path, capsys):
    write(draw_mim_array(Y_OUT_X), tmp_path)
    code, lines = main(capsys, write_config(tmp_path, ["mim"]), "--centroid", "mim=A,B,Y,Z")
    assert lines == ["mim: FAIL, 1 finding", f"mim: {sits('Y', (-6000, -2000), 4000)}", "PLACEMENT FAIL"]
    assert code == 1
