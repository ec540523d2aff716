import os
import re
import subprocess
import sys

import gdstk
import pytest
from pytest import approx

from dogts import layout_rules
from dogts.layout_rules import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(layout_rules.PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

ACTIV, CONT, PSD = LAYERS["Activ.drawing"], LAYERS["Cont.drawing"], LAYERS["pSD.drawing"]
NWELL = LAYERS["NWell.drawing"]
METALS = {1: LAYERS["Metal1.drawing"], 2: LAYERS["Metal2.drawing"], 3: LAYERS["Metal3.drawing"],
          4: LAYERS["Metal4.drawing"], 5: LAYERS["Metal5.drawing"]}
TOPMETAL2, IND = LAYERS["TopMetal2.drawing"], LAYERS["IND.drawing"]
SPACE_TOLERANCE = 1.5e-3
DISTANCE_TOLERANCE = 3e-3


def draw(folder, shapes, name="case"):
    """A GDS with one top cell holding the rectangles (layer, x1, y1, x2, y2) in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
    path = os.path.join(folder, f"{name}.gds")
    library.write_gds(path)
    return path


def run(argv, capsys):
    status = layout_rules.main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    figures, notes = {}, []
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            notes.append(line)
    return status, figures, notes, captured.err


def beside(wide, narrow, side, space):
    """The narrow box (width, length) placed on one side of the wide box (width, length), centred."""
    wide_width, wide_length = wide
    narrow_width, narrow_length = narrow
    if side in ("left", "right"):
        first = (0.0, 0.0, wide_width, wide_length)
        low = (wide_length - narrow_length) / 2
        if side == "right":
            second = (wide_width + space, low, wide_width + space + narrow_width, low + narrow_length)
        else:
            second = (-space - narrow_width, low, -space, low + narrow_length)
    else:
        first = (0.0, 0.0, wide_length, wide_width)
        low = (wide_length - narrow_length) / 2
        if side == "above":
            second = (low, wide_width + space, low + narrow_length, wide_width + space + narrow_width)
        else:
            second = (low, -space - narrow_width, low + narrow_length, -space)
    return [first, second]


SIDES = ["left", "right", "above", "below"]


# wide Metal2 beside a narrow line

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, margin", [(0.23, -0.01), (0.25, 0.01)])
def test_metal2_space_beside_wide_line(tmp_path, capsys, side, space, margin):
    boxes = beside((1.0, 2.0), (0.2, 2.0), side, space)
    path = draw(tmp_path, [(METALS[2], *box) for box in boxes])
    status, figures, _, _ = run([path], capsys)
    assert figures == {"m2_wide_margin_um": approx(margin, abs=SPACE_TOLERANCE)}
    assert status == (1 if margin < 0 else 0)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("run_um, counted", [(0.9, False), (1.0, False), (1.1, True)])
def test_metal2_run_limit(tmp_path, capsys, side, run_um, counted):
    boxes = beside((1.0, 4.0), (0.2, run_um), side, 0.23)
    path = draw(tmp_path, [(METALS[2], *box) for box in boxes])
    status, figures, notes, _ = run([path], capsys)
    if counted:
        assert figures["m2_wide_margin_um"] == approx(-0.01, abs=SPACE_TOLERANCE)
        assert status == 1
    else:
        assert "m2_wide_margin_um" not in figures
        assert any(note.startswith("M2.e: no space under") for note in notes)
        assert status == 0


# a line just under and just over each layer's width limit, beside a narrow line
@pytest.mark.parametrize("metal, width, wide, side, space, margin, limit", [
    (2, 0.39, False, "right", 0.22, -0.02, "0.39"),
    (2, 0.40, True, "right", 0.22, -0.02, "0.39"),
    (1, 0.30, False, "below", 0.21, -0.01, "0.3"),
    (1, 0.31, True, "below", 0.21, -0.01, "0.3"),
])
def test_width_limit(tmp_path, capsys, metal, width, wide, side, space, margin, limit):
    boxes = beside((width, 3.0), (0.2, 3.0), side, space)
    path = draw(tmp_path, [(METALS[metal], *box) for box in boxes])
    status, figures, notes, _ = run([path], capsys)
    if wide:
        assert figures == {f"m{metal}_wide_margin_um": approx(margin, abs=SPACE_TOLERANCE)}
    else:
        assert figures == {}
        assert f"M{metal}.e: no Metal{metal} line wider than {limit} um" in notes
    assert status == (1 if wide else 0)


def test_narrow_lines_do_not_trigger(tmp_path, capsys):
    path = draw(tmp_path, [(METALS[2], 0, 0, 0.3, 20), (METALS[2], 0.52, 0, 0.82, 20)])
    status, figures, notes, _ = run([path], capsys)
    assert figures == {}
    assert "M2.e: no Metal2 line wider than 0.39 um" in notes
    assert status == 0


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, margin", [(0.22, -0.02), (0.26, 0.02)])
def test_two_wide_lines(tmp_path, capsys, side, space, margin):
    # two wide supply buses side by side, which the kit's deck does not flag
    boxes = beside((2.0, 20.0), (1.0, 20.0), side, space)
    path = draw(tmp_path, [(METALS[2], *box) for box in boxes])
    status, figures, _, _ = run([path], capsys)
    assert figures == {"m2_wide_margin_um": approx(margin, abs=SPACE_TOLERANCE)}
    assert status == (1 if margin < 0 else 0)


def test_smallest_of_unequal_spaces_in_both_orders(tmp_path, capsys):
    for left, right in ((0.23, 0.26), (0.26, 0.23)):
        path = draw(tmp_path, [(METALS[2], 0, 0, 1, 5), (METALS[2], -left - 0.2, 0, -left, 5),
                               (METALS[2], 1 + right, 0, 1.2 + right, 5)], name=f"order_{left}")
        _, figures, _, _ = run([path], capsys)
        assert figures["m2_wide_margin_um"] == approx(-0.01, abs=SPACE_TOLERANCE)


def test_space_between_narrow_lines_does_not_count(tmp_path, capsys):
    path = draw(tmp_path, [(METALS[2], 0, 0, 1, 5), (METALS[2], 1.3, 0, 1.5, 5), (METALS[2], 1.71, 0, 1.91, 5)])
    _, figures, _, _ = run([path], capsys)
    assert figures["m2_wide_margin_um"] == approx(0.06, abs=SPACE_TOLERANCE)


def test_notch_of_a_wide_line_counts(tmp_path, capsys):
    path = draw(tmp_path, [(METALS[2], 0, 0, 1, 5), (METALS[2], 1, 0, 1.23, 1), (METALS[2], 1.23, 0, 2.23, 5)])
    _, figures, _, _ = run([path], capsys)
    assert figures["m2_wide_margin_um"] == approx(-0.01, abs=SPACE_TOLERANCE)


def test_only_the_wide_part_of_a_line_counts(tmp_path, capsys):
    # 0.5 um of the line is wide and 9.5 um narrow, with a common straight edge
    shapes = [(METALS[2], 0, 0, 0.5, 2), (METALS[2], 0.5, 0, 10, 0.2), (METALS[2], 0, -0.43, 10, -0.23)]
    _, figures, _, _ = run([draw(tmp_path, shapes)], capsys)
    assert "m2_wide_margin_um" not in figures
    shapes[0] = (METALS[2], 0, 0, 1.2, 2)
    _, figures, _, _ = run([draw(tmp_path, shapes, name="longer")], capsys)
    assert figures["m2_wide_margin_um"] == approx(-0.01, abs=SPACE_TOLERANCE)


# each metal on its own layer and limit

@pytest.mark.parametrize("metal, margin", [(1, 0.01), (2, -0.01), (3, -0.01), (4, -0.01), (5, -0.01)])
def test_each_metal_layer(tmp_path, capsys, metal, margin):
    boxes = beside((1.0, 3.0), (0.2, 3.0), "left", 0.23)
    path = draw(tmp_path, [(METALS[metal], *box) for box in boxes])
    status, figures, _, _ = run([path], capsys)
    assert figures == {f"m{metal}_wide_margin_um": approx(margin, abs=SPACE_TOLERANCE)}
    assert status == (1 if margin < 0 else 0)


# lines wider than 10 um over a run above 10 um

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, margin", [(0.55, -0.05), (0.65, 0.05)])
def test_wide10_space(tmp_path, capsys, side, space, margin):
    boxes = beside((10.1, 12.0), (0.3, 10.5), side, space)
    path = draw(tmp_path, [(METALS[3], *box) for box in boxes])
    status, figures, _, _ = run([path], capsys)
    assert figures == {"m3_wide_margin_um": approx(space - 0.24, abs=SPACE_TOLERANCE),
                       "m3_wide10_margin_um": approx(margin, abs=SPACE_TOLERANCE)}
    assert status == (1 if margin < 0 else 0)


@pytest.mark.parametrize("width, run_um", [(10.0, 10.5), (10.1, 9.9), (10.1, 10.0)])
def test_wide10_limits(tmp_path, capsys, width, run_um):
    boxes = beside((width, 12.0), (0.3, run_um), "right", 0.55)
    path = draw(tmp_path, [(METALS[1], *box) for box in boxes])
    _, figures, notes, _ = run([path], capsys)
    assert "m1_wide10_margin_um" not in figures
    assert figures["m1_wide_margin_um"] == approx(0.33, abs=SPACE_TOLERANCE)
    assert any(note.startswith("M1.f: no") for note in notes)


# TopMetal2

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, margin", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2_space(tmp_path, capsys, side, space, margin):
    boxes = beside((5.1, 60.0), (2.0, 51.0), side, space)
    path = draw(tmp_path, [(TOPMETAL2, *box) for box in boxes])
    status, figures, _, _ = run([path], capsys)
    assert figures == {"tm2_wide_margin_um": approx(margin, abs=SPACE_TOLERANCE)}
    assert status == (1 if margin < 0 else 0)


@pytest.mark.parametrize("width, run_um", [(5.0, 51.0), (5.1, 49.0)])
def test_topmetal2_limits(tmp_path, capsys, width, run_um):
    boxes = beside((width, 60.0), (2.0, run_um), "left", 4.9)
    path = draw(tmp_path, [(TOPMETAL2, *box) for box in boxes])
    status, figures, _, _ = run([path], capsys)
    assert figures == {}
    assert status == 0


def test_topmetal2_inside_inductor_is_not_checked(tmp_path, capsys):
    boxes = beside((5.1, 60.0), (2.0, 51.0), "right", 4.9)
    path = draw(tmp_path, [(TOPMETAL2, *box) for box in boxes] + [(IND, -1, -1, 14, 61)])
    status, figures, notes, _ = run([path], capsys)
    assert figures == {}
    assert "TM2.bR: no TopMetal2 line wider than 5 um" in notes
    assert status == 0


# LU.b

def tie(x, y, contacted=True):
    """A 1 um square substrate tie with its lower left corner at (x, y)."""
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    if contacted:
        shapes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_tie_on_each_side(tmp_path, capsys, side, distance):
    # a 1 um N+ square whose far edge lies at the distance from the tie's near edge
    corners = {"right": (distance, 0), "left": (-distance, 0), "above": (0, distance), "below": (0, -distance)}
    x, y = corners[side]
    shapes = tie(0, 0) + [(ACTIV, x, y, x + 1, y + 1)]
    status, figures, _, _ = run([draw(tmp_path, shapes)], capsys)
    assert figures["lub_max_um"] == approx(distance, abs=DISTANCE_TOLERANCE)
    assert figures["lub_margin_um"] == approx(20 - distance, abs=DISTANCE_TOLERANCE)
    assert figures["lub_kit_max_um"] == approx(distance, abs=DISTANCE_TOLERANCE)
    assert status == (1 if distance > 20 else 0)


@pytest.mark.parametrize("length", [39.8, 40.2])
def test_latchup_between_two_ties(tmp_path, capsys, length):
    # the farthest point is the middle of the N+ strip, not one of its corners
    shapes = tie(-1, 0) + tie(length, 0) + [(ACTIV, 0.2, 0, length - 0.2, 1)]
    status, figures, _, _ = run([draw(tmp_path, shapes)], capsys)
    assert figures["lub_max_um"] == approx(length / 2, abs=DISTANCE_TOLERANCE)
    assert status == (1 if length / 2 > 20 else 0)


@pytest.mark.parametrize("right, up", [(5, 12), (12, 5)])
def test_latchup_picks_the_farther_of_two_areas(tmp_path, capsys, right, up):
    shapes = tie(0, 0) + [(ACTIV, right, 0, right + 1, 1), (ACTIV, 0, up, 1, up + 1)]
    _, figures, _, _ = run([draw(tmp_path, shapes)], capsys)
    assert figures["lub_max_um"] == approx(max(right, up), abs=DISTANCE_TOLERANCE)


def test_uncontacted_tie_counts_only_for_the_kit(tmp_path, capsys):
    shapes = tie(0, 0) + tie(-16, 0, contacted=False) + [(ACTIV, -10, 0, -9, 1)]
    status, figures, _, _ = run([draw(tmp_path, shapes)], capsys)
    assert figures["lub_max_um"] == approx(10, abs=DISTANCE_TOLERANCE)
    assert figures["lub_kit_max_um"] == approx(6, abs=DISTANCE_TOLERANCE)
    assert status == 0


def test_nwell_areas_are_left_out(tmp_path, capsys):
    # N+ in NWell (an ntap) is no N+ area for the rule, and pSD Activ in NWell is no tie
    shapes = tie(0, 0) + [(ACTIV, 50, 0, 51, 1), (NWELL, 49, -1, 52, 2)]
    shapes += [(ACTIV, 27, 5, 28, 6)] + tie(30, 5) + [(NWELL, 29, 4, 32, 7)]
    _, figures, _, _ = run([draw(tmp_path, shapes)], capsys)
    assert figures["lub_max_um"] == approx((27 ** 2 + 5 ** 2) ** 0.5, abs=DISTANCE_TOLERANCE)
    assert figures["lub_kit_max_um"] == approx((27 ** 2 + 5 ** 2) ** 0.5, abs=DISTANCE_TOLERANCE)


@pytest.mark.parametrize("block", ["nSD.block", "PWell.block"])
def test_blocked_activ_is_left_out(tmp_path, capsys, block):
    shapes = tie(0, 0) + [(ACTIV, 4, 0, 5, 1), (ACTIV, 50, 0, 51, 1), (LAYERS[block], 49, -1, 52, 2)]
    _, figures, _, _ = run([draw(tmp_path, shapes)], capsys)
    assert figures["lub_max_um"] == approx(4, abs=DISTANCE_TOLERANCE)


def test_no_n_plus(tmp_path, capsys):
    status, figures, notes, _ = run([draw(tmp_path, tie(0, 0))], capsys)
    assert "lub_max_um" not in figures
    assert "LU.b: no N+ Activ outside NWell, nothing to measure" in notes
    assert status == 0


def test_n_plus_without_any_tie(tmp_path, capsys):
    status, figures, notes, _ = run([draw(tmp_path, [(ACTIV, 0, 0, 1, 1)])], capsys)
    assert "lub_max_um" not in figures and "lub_kit_max_um" not in figures
    assert "LU.b: N+ Activ outside NWell but no contacted substrate tie at all" in notes
    assert status == 1


def test_kit_npn_ring(tmp_path, capsys):
    # The kit's npn13G2 carries an uncontacted pSD ring, which the kit's deck takes for a tie.
    kit = gdstk.read_gds(KIT_CELLS)
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("top")
    for cell in [npn] + npn.dependencies(True):
        library.add(cell)
    top.add(gdstk.Reference(npn))
    top.add(gdstk.rectangle((8.35, 0), (9.35, 1), layer=ACTIV[0], datatype=ACTIV[1]))
    path = os.path.join(tmp_path, "npn.gds")
    library.write_gds(path)
    status, figures, notes, _ = run([path, "--cell", "top"], capsys)
    assert figures["lub_kit_max_um"] == approx(9.35 - 3.15, abs=0.05)
    assert "lub_max_um" not in figures
    assert status == 1


# inputs that must fail

def test_missing_file(tmp_path, capsys):
    status, figures, _, error = run([tmp_path / "absent.gds"], capsys)
    assert status == 2 and figures == {} and "not found" in error


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    status, figures, _, error = run([path], capsys)
    assert status == 2 and figures == {} and "unreadable" in error


def test_text_file_as_layout(tmp_path, capsys):
    path = tmp_path / "notes.gds"
    path.write_text("a text file, not a layout\n")
    status, figures, _, _ = run([path], capsys)
    assert status == 2 and figures == {}


def test_empty_top_cell(tmp_path, capsys):
    status, figures, _, error = run([draw(tmp_path, [])], capsys)
    assert status == 2 and figures == {} and "empty" in error


def test_top_cell_choice(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("one", "two"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 3), layer=10))
    path = tmp_path / "two_tops.gds"
    library.write_gds(path)
    status, _, _, error = run([path], capsys)
    assert status == 2 and "top cells" in error
    status, _, _, error = run([path, "--cell", "three"], capsys)
    assert status == 2 and "no cell three" in error
    status, figures, notes, _ = run([path, "--cell", "two"], capsys)
    assert status == 0 and figures == {}
    assert any(note.startswith("M2.e: no space under 2.24 um") for note in notes)


def test_layout_on_foreign_layers(tmp_path, capsys):
    path = draw(tmp_path, [((99, 0), 0, 0, 2, 20), ((99, 0), 2.1, 0, 4.1, 20)])
    status, figures, _, error = run([path], capsys)
    assert status == 2 and figures == {} and "no shapes" in error


# the layer map

def write_map(path, layers):
    entries = "".join(f"<properties><name>{name}</name><source>{layer}/{datatype}@1</source></properties>"
                      for name, (layer, datatype) in layers.items())
    path.write_text(f"<?xml version=\"1.0\"?><layer-properties>{entries}</layer-properties>")
    return path


def test_the_kit_map_agrees():
    layout_rules.check_layer_map(layout_rules.LAYER_MAP)


def test_own_map_agrees(tmp_path):
    layout_rules.check_layer_map(write_map(tmp_path / "own.lyp", LAYERS))


@pytest.mark.parametrize("change", ["swapped", "missing", "garbled", "absent", "empty"])
def test_map_that_cannot_be_applied(tmp_path, capsys, change):
    layers = dict(LAYERS)
    path = tmp_path / "map.lyp"
    if change == "swapped":
        layers["Metal2.drawing"], layers["Metal3.drawing"] = layers["Metal3.drawing"], layers["Metal2.drawing"]
        write_map(path, layers)
    elif change == "missing":
        del layers["pSD.drawing"]
        write_map(path, layers)
    elif change == "garbled":
        path.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0")
    elif change == "empty":
        write_map(path, {})
    gds = draw(tmp_path, [(METALS[2], 0, 0, 1, 3)])
    status, figures, _, error = run([gds, "--layer-map", path], capsys)
    assert status == 2 and figures == {} and "layer map" in error


def test_command_line(tmp_path):
    boxes = beside((1.0, 2.0), (0.2, 2.0), "right", 0.23)
    path = draw(tmp_path, [(METALS[2], *box) for box in boxes] + tie(0, 10) + [(ACTIV, 3, 10, 4, 11)])
    result = subprocess.run([sys.executable, "-m", "dogts.layout_rules", path], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert "m2_wide_margin_um = -0.010" in lines
    assert "lub_max_um = 3.000" in lines
