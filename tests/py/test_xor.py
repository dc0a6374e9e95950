"""The XOR check of python/merloom/xor.py: merloom's bare Mos against the kit's SG13_dev PCell.

build/bare holds merloom's bare cells of tests/cases/mos_xor.csv (`make bare`).
"""
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

import merloom
from merloom.xor import (
    COMPARED_LAYERS,
    Case,
    XorError,
    XorMismatch,
    check,
    compare_case,
    kit_cell,
    layer_region,
    read_cases,
    xor_area_um2,
)

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "mos_xor.csv"
BARE = ROOT / "build" / "bare"
CONT = (6, 0)


def bare_gds(name):
    path = BARE / f"{name}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}: run `make bare` first")
    return path


def test_every_listed_case_xors_to_zero():
    results = check(CASES, BARE)
    assert len(results) == 14
    for case, areas in results:
        assert list(areas) == [name for name, _, _ in COMPARED_LAYERS]
        assert all(area == 0 for area in areas.values()), (case, areas)


def test_case_list_covers_the_issue_s_kinds():
    cases = read_cases(CASES)
    assert {c.kind for c in cases} == {"N", "P"}
    assert {c.ng for c in cases} >= {"1", "2", "4"}
    assert any(c.w == "0.15u" and c.l == "0.13u" for c in cases)
    assert any(c.l == "5u" for c in cases)


def test_hand_made_rectangles_xor_area():
    # Two 1.0 um x 1.0 um squares, one moved 0.5 um right: the XOR is two 0.5 um x 1.0 um strips.
    a = db.Region(db.Box(0, 0, 1000, 1000))
    b = db.Region(db.Box(500, 0, 1500, 1000))
    assert xor_area_um2(a, b, 0.001) == pytest.approx(1.0, rel=1e-12)
    assert xor_area_um2(b, a, 0.001) == pytest.approx(1.0, rel=1e-12)
    assert xor_area_um2(a, a, 0.001) == 0


def shifted_copy(src, dst, layer, dx_nm):
    layout = db.Layout()
    layout.read(str(src))
    index = layout.find_layer(*layer)
    for cell in layout.each_cell():
        cell.shapes(index).transform(db.Trans(dx_nm, 0))
    layout.write(str(dst))


def test_a_contact_row_moved_one_grid_step_shows_on_cont_only(tmp_path):
    name = "n_2u_1u"
    shifted_copy(bare_gds(name), tmp_path / f"{name}.gds", CONT, 5)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{name}.gds"))
    contacts = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*CONT))).count()
    areas = compare_case(Case(name, "N", "2u", "1u", "1"), tmp_path)
    # Hand calculation: each 0.16 um contact moved 5 nm leaves two 5 nm x 160 nm slivers.
    assert contacts > 0
    assert areas["Cont"] == pytest.approx(contacts * 2 * 0.005 * 0.16, rel=1e-9)
    assert all(area == 0 for layer, area in areas.items() if layer != "Cont")


def test_a_mismatch_is_reported_for_the_case(tmp_path):
    name = "p_min"
    shifted_copy(bare_gds(name), tmp_path / f"{name}.gds", (5, 0), 5)
    (tmp_path / "one.csv").write_text(f"{name},P,0.15u,0.13u,1\n")
    with pytest.raises(XorMismatch, match=r"1 of 1 cases differ: p_min \(GatPoly"):
        check(tmp_path / "one.csv", tmp_path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(XorError, match="no such GDS"):
        compare_case(Case("n_min", "N", "0.15u", "0.13u", "1"), tmp_path)


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("n_min")
    layout.write(str(tmp_path / "n_min.gds"))
    with pytest.raises(XorError, match="holds no shape"):
        compare_case(Case("n_min", "N", "0.15u", "0.13u", "1"), tmp_path)
    db.Layout().write(str(tmp_path / "none.gds"))
    with pytest.raises(XorError, match="no top cell"):
        compare_case(Case("none", "N", "0.15u", "0.13u", "1"), tmp_path)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "n_min.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03 this is no GDS stream")
    with pytest.raises(XorError, match="not a readable GDS"):
        compare_case(Case("n_min", "N", "0.15u", "0.13u", "1"), tmp_path)


@pytest.mark.parametrize(
    "parameters, message",
    [
        ({"w": "2u", "l": "1u", "ng": "1", "width": "2u"}, "has no parameter 'width'"),
        ({"w": "2u", "l": "1u"}, "parameter 'ng' is missing"),
        ({"w": "2q", "l": "1u", "ng": "1"}, "at most one scale letter"),
        ({"w": "2uu", "l": "1u", "ng": "1"}, "at most one scale letter"),
        ({"w": "1.2.3u", "l": "1u", "ng": "1"}, "is not a number the kit reads"),
        ({"w": "2u", "l": "1u", "ng": "0"}, "not a whole number of gates"),
        ({"w": "0.2u", "l": "1u", "ng": "2"}, "below Wmin"),
        ({"w": "2u", "l": "0.1u", "ng": "1"}, "below Lmin"),
    ],
)
def test_bad_pcell_parameters_fail(parameters, message):
    with pytest.raises(XorError, match=message):
        kit_cell("N", parameters)


def test_minimum_pcell_parameters_pass():
    # Just at Wmin and Lmin: the PCell draws, and the check does not refuse it.
    _, cell = kit_cell("P", {"w": "0.15u", "l": "0.13u", "ng": "1"})
    assert not cell.bbox().empty()


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no case"),
        ("# only a comment\n", "no case"),
        ("n,N,2u,1u\n", "expected 'name,kind,w,l,ng'"),
        ("n,X,2u,1u,1\n", "neither N nor P"),
        ("n,N,2u,1u,1\nn,P,2u,1u,1\n", "appears twice"),
        ("n-1,N,2u,1u,1\n", "is not"),
    ],
)
def test_bad_case_lists_fail(tmp_path, text, message):
    (tmp_path / "cases.csv").write_text(text)
    with pytest.raises(XorError, match=message):
        read_cases(tmp_path / "cases.csv")


def test_missing_case_list_fails(tmp_path):
    with pytest.raises(XorError, match="cannot read the case list"):
        read_cases(tmp_path / "absent.csv")


def run_module(*args):
    return subprocess.run(
        [sys.executable, "-m", "merloom.xor", *args], capture_output=True, text=True,
        env={"PYTHONPATH": str(pathlib.Path(merloom.__file__).parents[1]), "PATH": "/usr/bin:/bin"},
    )


def test_command_line_exit_status(tmp_path):
    run = run_module("--cases", str(CASES), "--gds", str(tmp_path))
    assert run.returncode == 2
    assert run.stdout.splitlines()[-1].startswith("xor: ERROR")
    name = "n_min"
    shifted_copy(bare_gds(name), tmp_path / f"{name}.gds", CONT, -5)
    (tmp_path / "one.csv").write_text(f"{name},N,0.15u,0.13u,1\n")
    run = run_module("--cases", str(tmp_path / "one.csv"), "--gds", str(tmp_path))
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1].startswith("xor: FAIL 1 of 1 cases differ")
    assert "psutil" not in run.stdout + run.stderr


def test_layer_region_matches_by_number(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    cell.shapes(layout.layer(db.LayerInfo(6, 0, "Cont.drawing"))).insert(db.Box(0, 0, 160, 160))
    cell.shapes(layout.layer(6, 1)).insert(db.Box(0, 0, 1000, 1000))
    assert layer_region(layout, cell, 6, 0).area() == 160 * 160


def test_text_file_named_gds_fails(tmp_path):
    (tmp_path / "n_min.gds").write_text("n_min,N,0.15u,0.13u,1\n")
    with pytest.raises(XorError, match="not a GDS stream"):
        compare_case(Case("n_min", "N", "0.15u", "0.13u", "1"), tmp_path)
