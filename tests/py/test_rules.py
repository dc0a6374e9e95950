import os
import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

import merloom
from merloom.rules import KIT_LAYER_FILE, RulesError, latchup, main, measure, read_cell, read_layer_map, run

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LAYER_FILE
LAYERS = read_layer_map(KIT_LAYERS)


def write_cell(folder, name, shapes):
    """A one-cell GDS at 1 nm; `shapes` maps a layer name or (layer, datatype) to boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*(LAYERS[layer] if isinstance(layer, str) else layer))
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(folder / f"{name}.gds"))


def write_list(folder, *cells):
    path = folder / "cells.toml"
    path.write_text("[library]\ncells = [" + ", ".join(f'"{c}"' for c in cells) + "]\n")
    return path


def lines_of(folder, name):
    lines, fails, *_ = measure(folder, name, LAYERS)
    return lines, fails


# LU.B CELLS

def tie(x1, y1, x2, y2, contact=True):
    """A p+ tie: Activ under pSD 0.03 um wider, one 0.16 um contact in its middle."""
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    return {
        "Activ.drawing": [(x1, y1, x2, y2)],
        "pSD.drawing": [(x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)],
        "Cont.drawing": [(middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)] if contact else [],
    }


def combine(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def nplus(*boxes):
    return {"Activ.drawing": list(boxes)}


def latchup_of(folder, shapes, name="c"):
    write_cell(folder, name, shapes)
    _, regions = read_cell(folder / f"{name}.gds", name, LAYERS)
    return latchup(regions)


def test_kit_layer_map_gives_the_kit_numbers():
    expected = {
        "Activ.drawing": (1, 0),
        "Cont.drawing": (6, 0),
        "nSD.block": (7, 21),
        "pSD.drawing": (14, 0),
        "NWell.drawing": (31, 0),
        "PWell.block": (46, 21),
        "Metal1.drawing": (8, 0),
        "Metal2.drawing": (10, 0),
        "Metal3.drawing": (30, 0),
        "Metal4.drawing": (50, 0),
        "Metal5.drawing": (67, 0),
        "TopMetal2.drawing": (134, 0),
    }
    assert {name: LAYERS[name] for name in expected} == expected


@pytest.mark.parametrize("far, fails", [(19.99, False), (20.01, True)])
def test_tie_just_inside_and_just_past_20_um(tmp_path, far, fails):
    # Tie 1 um wide left of x = 0; N+ 2 um wide, its far edge at `far`. Measured from the N+
    # near edge the figure would be far - 2, to the tie's far edge far + 1.
    shapes = combine(tie(-1, -5, 0, 5), nplus((far - 2, -1, far, 1)))
    figure = latchup_of(tmp_path, shapes)
    assert figure.distance == round(far * 1000)
    assert (figure.place.x, figure.place.y) == (round(far * 1000), -1000)
    lines, failed = lines_of(tmp_path, "c")
    verdict = "FAIL" if fails else "PASS"
    assert lines[0] == f"c LU.b {far:.3f} um at ({far:.3f}, -1.000) um (limit 20 um) {verdict}"
    assert failed is fails


@pytest.mark.parametrize("scale, fails", [(3.998, False), (4.002, True)])
def test_distance_is_euclidean_across_a_diagonal(tmp_path, scale, fails):
    # The far N+ corner sits (3, 4) x scale from the tie's corner: 5 x scale = 19.99 or 20.01 um.
    # A square metric would give 4 x scale, a Manhattan one 7 x scale.
    shapes = combine(tie(-1, -1, 0, 0), nplus((2, 2, 3 * scale, 4 * scale)))
    figure = latchup_of(tmp_path, shapes)
    exact = round(5 * scale * 1000)
    assert exact <= figure.distance <= exact + 3
    assert (figure.place.x, figure.place.y) == (round(3 * scale * 1000), round(4 * scale * 1000))
    assert lines_of(tmp_path, "c")[1] is fails


def test_farthest_point_inside_a_ring_is_between_its_sides(tmp_path):
    # Ring hole 0..10 x 0..6 um, N+ 4..6 x 1..5 um. The N+ midline y = 3 um is 3 um from the bottom
    # and the top and at least 4 um from the sides; every N+ corner is 1 um from the ring.
    ring = combine(tie(-1, -1, 11, 0), tie(-1, 6, 11, 7), tie(-1, 0, 0, 6), tie(10, 0, 11, 6))
    figure = latchup_of(tmp_path, combine(ring, nplus((4, 1, 6, 5))))
    assert figure.distance == 3000
    assert (figure.place.x, figure.place.y) == (4000, 3000)


@pytest.mark.parametrize("flip", [False, True])
def test_farthest_of_two_n_plus_areas_in_both_orders(tmp_path, flip):
    # Two N+ strips to the right of one tie: far edges at 6 um and 12 um, above or below each other.
    near, far = (2, 1, 6, 2), (2, -2, 12, -1)
    if flip:
        near, far = (2, -2, 6, -1), (2, 1, 12, 2)
    figure = latchup_of(tmp_path, combine(tie(-1, -5, 0, 5), nplus(near, far)))
    assert figure.distance == 12000
    assert figure.place.x == 12000
    assert far[1] * 1000 <= figure.place.y <= far[3] * 1000


def test_tie_without_contact_does_not_count(tmp_path):
    # An uncontacted tie 0.5 um from the N+ strip, a contacted one 30 um from its far edge.
    shapes = combine(tie(-1, -5, 0, 5, contact=False), tie(-30.01, -5, -29.01, 5), nplus((0.5, -1, 0.99, 1)))
    assert latchup_of(tmp_path, shapes).distance == 30000
    assert lines_of(tmp_path, "c")[1]


def test_no_tie_at_all_fails(tmp_path):
    write_cell(tmp_path, "c", nplus((0, 0, 1, 1)))
    lines, failed = lines_of(tmp_path, "c")
    assert lines[0] == "c LU.b FAIL: no contacted substrate tie (N+ at (0.000, 0.000) um)"
    assert failed


def test_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    shapes = combine(tie(-1, -5, 0, 5), nplus((1, -1, 2, 1)), {"NWell.drawing": [(-2, -6, 0.5, 6)]})
    write_cell(tmp_path, "c", shapes)
    lines, failed = lines_of(tmp_path, "c")
    assert lines[0].startswith("c LU.b FAIL: no contacted substrate tie")
    assert failed


@pytest.mark.parametrize("cover", ["NWell.drawing", "pSD.drawing", "nSD.block", "PWell.block"])
def test_activ_under_nwell_psd_or_a_block_is_no_n_plus(tmp_path, cover):
    shapes = combine(tie(-1, -5, 0, 5), nplus((30, -1, 32, 1)), {cover: [(29, -2, 33, 2)]})
    write_cell(tmp_path, "c", shapes)
    lines, failed = lines_of(tmp_path, "c")
    assert lines[0] == "c LU.b no N+ active outside NWell"
    assert not failed


# WIDE-METAL CELLS

def wide_pair(layer, width, run, space, neighbour=0.2, length=None):
    """A wide line `width` high from y = 0; under it a neighbour `neighbour` high whose top edge
    runs `run` along the line's bottom edge, `space` below it."""
    length = length or run + 4
    return {layer: [(0, 0, length, width), (2, -space - neighbour, 2 + run, -space)]}


def wide_of(folder, shapes, name="c"):
    write_cell(folder, name, shapes)
    return lines_of(folder, name)


# (kit rule, layers, line wider than, run above, space, neighbour height), all in um
RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22, 0.2),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6, 0.2),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24, 0.2),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6, 0.2),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0, 2.0),
]
CASES = [(rule, layer, width, run, space, neighbour)
         for rule, layers, width, run, space, neighbour in RULES for layer in layers]


def wide_line(name, space, layer, rule, limit, verdict, x, y):
    return f"{name} wide-metal {space:.3f} um on {layer} at ({x:.3f}, {y:.3f}) um ({rule}, limit {limit:g} um) {verdict}"


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", CASES)
def test_space_just_under_and_over_the_limit(tmp_path, rule, layer, width, run, space, neighbour):
    for gap, verdict in ((space - 0.01, "FAIL"), (space, "PASS"), (space + 0.01, "PASS")):
        lines, failed = wide_of(tmp_path, wide_pair(f"{layer}.drawing", width + 0.01, run + 0.01, gap, neighbour))
        assert lines[1] == wide_line("c", gap, layer, rule, space, verdict, 2 + (run + 0.01) / 2, -gap / 2)
        assert failed is (verdict == "FAIL")


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", CASES)
def test_line_at_or_under_the_width_is_not_wide(tmp_path, rule, layer, width, run, space, neighbour):
    for narrow in (width, width - 0.01):
        lines, failed = wide_of(tmp_path, wide_pair(f"{layer}.drawing", narrow, run + 0.01, space - 0.01, neighbour))
        if rule.endswith(".f"):
            # Still wide for the 0.3 or 0.39 um rule, whose search stops short of this neighbour.
            assert lines[1] == f"c wide-metal wide line on {layer}, no neighbour within twice the limit"
        else:
            assert lines[1] == "c wide-metal no wide line"
        assert not failed


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", CASES)
def test_run_at_or_under_the_run_is_not_measured(tmp_path, rule, layer, width, run, space, neighbour):
    for short in (run, run - 0.01):
        lines, failed = wide_of(tmp_path, wide_pair(f"{layer}.drawing", width + 0.01, short, space - 0.01, neighbour))
        assert lines[1] == f"c wide-metal wide line on {layer}, no neighbour within twice the limit"
        assert not failed


@pytest.mark.parametrize("overlap, fails", [(0.99, False), (1.01, True)])
def test_run_is_the_overlap_not_the_neighbour_length(tmp_path, overlap, fails):
    # A 3 um neighbour that overlaps the end of a 5 um line by `overlap`.
    shapes = {"Metal1.drawing": [(0, 0, 5, 0.31), (5 - overlap, -0.41, 8 - overlap, -0.21)]}
    lines, failed = wide_of(tmp_path, shapes)
    assert failed is fails


def test_corner_to_corner_is_not_a_parallel_run(tmp_path):
    shapes = {"Metal1.drawing": [(0, 0, 5, 0.31), (5.1, -2.1, 8, -0.1)]}
    lines, failed = wide_of(tmp_path, shapes)
    assert lines[1] == "c wide-metal wide line on Metal1, no neighbour within twice the limit"


@pytest.mark.parametrize("flip", [False, True])
def test_least_of_two_spaces_in_both_orders(tmp_path, flip):
    # Neighbours 0.25 um above and 0.23 um below a 0.31 um line, or the other way round.
    above, below = (0.25, 0.23) if not flip else (0.23, 0.25)
    shapes = {"Metal1.drawing": [(0, 0, 6, 0.31), (1, 0.31 + above, 4, 0.51 + above), (1, -below - 0.2, 4, -below)]}
    lines, failed = wide_of(tmp_path, shapes)
    y = 0.31 + above / 2 if flip else -below / 2
    assert lines[1] == wide_line("c", 0.23, "Metal1", "M1.e", 0.22, "PASS", 2.5, y)
    assert not failed


@pytest.mark.parametrize("metal1_space, rule, space, layer, limit, x, y", [
    (0.604, "M1.f", 0.604, "Metal1", 0.6, 7.005, -0.302),
    (0.62, "Mn.e", 0.25, "Metal2", 0.24, 2.5, -0.125),
])
def test_the_space_closest_to_its_limit_is_reported(tmp_path, metal1_space, rule, space, layer, limit, x, y):
    # Beside a 10.01 um Metal1 line (limit 0.6 um) and a 0.4 um Metal2 line 0.25 um from its
    # neighbour (limit 0.24 um): the least margin is reported, not the least space.
    shapes = combine(
        wide_pair("Metal1.drawing", 10.01, 10.01, metal1_space),
        {"Metal2.drawing": [(0, 0, 6, 0.4), (1, -0.45, 4, -0.25)]},
    )
    lines, _ = wide_of(tmp_path, shapes)
    assert lines[1] == wide_line("c", space, layer, rule, limit, "PASS", x, y)


# REPORT OVER CELLS

def draw_cell(folder, name, reach, space):
    """N+ whose far edge is `reach` um from a tie, and a 0.31 um Metal1 line `space` from a neighbour."""
    shapes = combine(tie(-1, -5, 0, 5), nplus((reach - 1, -1, reach, 1)), wide_pair("Metal1.drawing", 0.31, 1.01, space))
    write_cell(folder, name, shapes)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("figures, worst_lu, worst_wide", [
    ({"a": (8, 0.25), "b": (12, 0.23)}, "b", "b"),
    ({"a": (12, 0.25), "b": (8, 0.23)}, "a", "b"),
])
def test_report_names_the_worst_cell_in_both_orders(tmp_path, capsys, order, figures, worst_lu, worst_wide):
    for name, (reach, space) in figures.items():
        draw_cell(tmp_path, name, reach, space)
    assert run(write_list(tmp_path, *order), tmp_path, KIT_LAYERS) == 0
    summary = capsys.readouterr().out.splitlines()[-1]
    reach, space = figures[worst_lu][0], figures[worst_wide][1]
    assert summary == (
        f"rules: 2 cells, 0 fail; worst LU.b {reach:.3f} um in {worst_lu}; "
        f"closest wide-metal space {space:.3f} um on Metal1 (M1.e, limit 0.22 um) in {worst_wide}"
    )


def test_every_gds_of_the_folder_is_measured(tmp_path, capsys):
    draw_cell(tmp_path, "a", 8, 0.25)
    draw_cell(tmp_path, "extra", 21, 0.25)
    assert run(write_list(tmp_path, "a"), tmp_path, KIT_LAYERS) == 1
    out = capsys.readouterr().out
    assert "extra LU.b 21.000 um at" in out and out.rstrip().endswith("in extra; closest wide-metal space 0.250 um on Metal1 (M1.e, limit 0.22 um) in a")


def test_gallery_guard_p_matches_the_hand_calculation():
    # doc/rules.md: the ring's hole reaches x = -0.60 um, the left N+ area ends at x = 2.06 um.
    gds = ROOT / "build" / "gds"
    if not (gds / "guard_p.gds").is_file():
        raise FileNotFoundError(f"no GDS at {gds / 'guard_p.gds'}: run `make views` first")
    lines, failed = lines_of(gds, "guard_p")
    assert lines[0] == "guard_p LU.b 2.660 um at (2.060, 0.305) um (limit 20 um) PASS"
    assert not failed


# INPUTS THAT MUST FAIL

def trimmed_layer_map(folder, drop):
    tree = ElementTree.parse(KIT_LAYERS)
    root = tree.getroot()
    for entry in list(root):
        if entry.findtext("name") == drop:
            root.remove(entry)
    path = folder / "trimmed.lyp"
    tree.write(path)
    return path


def test_layer_map_without_metal1_is_an_error(tmp_path, capsys):
    draw_cell(tmp_path, "a", 8, 0.25)
    layers = trimmed_layer_map(tmp_path, "Metal1.drawing")
    with pytest.raises(RulesError, match="does not name Metal1.drawing, which the measure needs"):
        run(write_list(tmp_path, "a"), tmp_path, layers)
    assert main(["--list", str(write_list(tmp_path, "a")), "--gds", str(tmp_path), "--layers", str(layers)]) == 2


def test_shape_on_an_unmapped_layer_fails(tmp_path, capsys):
    shapes = combine(tie(-1, -5, 0, 5), nplus((1, -1, 2, 1)), {(250, 7): [(0, 0, 1, 1)]})
    write_cell(tmp_path, "c", shapes)
    assert (250, 7) not in LAYERS.values()
    assert main(["--list", str(write_list(tmp_path, "c")), "--gds", str(tmp_path), "--layers", str(KIT_LAYERS)]) == 1
    out = capsys.readouterr().out
    assert "c FAIL: " in out and "shapes on 250/7, which the layer map does not name" in out


@pytest.mark.parametrize("content, message", [
    (b"LU.b 20 um\n", "not a GDS stream"),
    (b"\x00\x06\x00\x02\x00\x03garbage that is no GDS stream", "not a readable GDS"),
])
def test_file_that_is_no_gds_fails(tmp_path, capsys, content, message):
    draw_cell(tmp_path, "a", 8, 0.25)
    (tmp_path / "b.gds").write_bytes(content)
    assert run(write_list(tmp_path, "a", "b"), tmp_path, KIT_LAYERS) == 1
    out = capsys.readouterr().out
    assert message in out and "rules: 2 cells, 1 fail" in out


def test_missing_gds_fails(tmp_path, capsys):
    assert run(write_list(tmp_path, "absent"), tmp_path, KIT_LAYERS) == 1
    assert "absent FAIL: " in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("<layer-properties><properties><name>Activ.drawing</name><source>1-0</source></properties></layer-properties>",
     "is not a name and LAYER/DATATYPE"),
    ("Activ.drawing 1 0\n", "not a readable layer map"),
    ("<layer-props/>", "not a layer-properties file"),
])
def test_garbled_layer_map_is_an_error(tmp_path, text, message):
    (tmp_path / "bad.lyp").write_text(text)
    with pytest.raises(RulesError, match=message):
        read_layer_map(tmp_path / "bad.lyp")


@pytest.mark.parametrize("text", [
    "[library]\ncells = []\n", "[library]\n", "library = 3\n", "cells = [\n", '[library]\ncells = ["a", "a"]\n',
])
def test_bad_cell_list_is_an_error(tmp_path, text):
    (tmp_path / "cells.toml").write_text(text)
    with pytest.raises(RulesError):
        run(tmp_path / "cells.toml", tmp_path, KIT_LAYERS)


def test_module_without_pdk_root_or_layers_is_an_error(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "merloom.rules", "--list", str(write_list(tmp_path, "a")), "--gds", str(tmp_path)],
        capture_output=True, text=True, env={"PYTHONPATH": str(pathlib.Path(merloom.__file__).parents[1])},
    )
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
