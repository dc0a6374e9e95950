import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

import merloom
from merloom.guard import GuardError, check_cell, main, read_list

# a 6 um ring of 0.3 um Activ with Cont on its centre line, around one transistor; ptap has pSD 0.03 um
# past the ring and no NWell, ntap NWell over everything and pSD over the PMOS only
OUTER, WIDTH, PITCH = 6000, 300, 340  # nm


def box_region(*boxes):
    return db.Region([db.Box(*b) for b in boxes])


def cont_centres(skip=()):
    """Contact centres on the ring's centre line, every side, corners included."""
    mid, far = WIDTH // 2, OUTER - WIDTH // 2
    stops = list(range(mid, far + 1, PITCH)) + [far]
    points = {p for t in stops for p in ((mid, t), (far, t), (t, mid), (t, far))}
    return sorted(p for p in points if p not in skip)


def write_layers(path, name, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (number, datatype), region in layers.items():
        cell.shapes(layout.layer(number, datatype)).insert(region)
    layout.write(str(path / f"{name}.gds"))


def draw(path, name, kind="ptap", cut=None, psd=True, conts=True, skip=(), metal_hole=None,
         device_dx=0):
    ring = box_region((0, 0, OUTER, OUTER)) - box_region((WIDTH, WIDTH, OUTER - WIDTH, OUTER - WIDTH))
    metal = ring.dup()
    if metal_hole:
        metal -= box_region(metal_hole)
    if cut:
        ring -= box_region(cut)
    device = box_region((2500 + device_dx, 2700, 3500 + device_dx, 3300))
    layers = {
        (1, 0): ring + device,
        (5, 0): box_region((2935 + device_dx, 2520, 3065 + device_dx, 3480)),
        (6, 0): box_region(*((x - 80, y - 80, x + 80, y + 80) for x, y in cont_centres(skip))) if conts else db.Region(),
        (8, 0): metal,
    }
    if kind == "ptap":
        layers[(14, 0)] = ring.sized(30) if psd else db.Region()
    else:
        layers[(31, 0)] = box_region((-1000, -1000, OUTER + 1000, OUTER + 1000))
        layers[(14, 0)] = device.sized(180)
    write_layers(path, name, layers)


def reasons(tmp_path, kind="ptap", **options):
    draw(tmp_path, "c", kind=kind, **options)
    [(_, found)] = check_cell(tmp_path, "c", [kind])
    return found


def test_closed_ptap_ring_passes(tmp_path):
    assert reasons(tmp_path) == []


def test_ntap_ring_in_nwell_passes(tmp_path):
    assert reasons(tmp_path, kind="ntap") == []


def test_ntap_cell_has_no_ptap_ring(tmp_path):
    # The PMOS diffusion is under pSD inside NWell: it is not a ptap.
    draw(tmp_path, "c", kind="ntap")
    [(_, found)] = check_cell(tmp_path, "c", ["ptap"])
    assert found == ["no ring of that kind"]


def test_5nm_gap_opens_the_ring(tmp_path):
    assert reasons(tmp_path, cut=(OUTER - WIDTH, 3000, OUTER, 3005)) == ["ring open (no hole)"]


def test_missing_side_opens_the_ring(tmp_path):
    assert reasons(tmp_path, cut=(OUTER - WIDTH, 0, OUTER, OUTER)) == ["ring open (no hole)"]


def test_gate_outside_the_ring_fails(tmp_path):
    assert reasons(tmp_path, device_dx=5000) == ["gate at (8.000, 3.000) um outside the ring"]


def test_ring_without_cont_fails_on_every_side(tmp_path):
    found = reasons(tmp_path, conts=False)
    assert found == [f"no Cont along the {side} side" for side in ("left", "bottom", "right", "top")]


def test_one_missing_cont_is_a_coarse_step(tmp_path):
    # Two pitches of 0.34 um = 0.68 um: room for the contact that is left out.
    found = reasons(tmp_path, skip={(150, 150 + 8 * PITCH)})
    assert found == ["Cont step of 0.680 um along the left side (bound: below 0.68 um)"]


def test_metal1_missing_over_the_left_side(tmp_path):
    assert reasons(tmp_path, metal_hole=(0, 0, WIDTH, OUTER)) == ["Metal1 missing over 1.8000 um2 of the ring"]


def test_ring_without_psd_is_no_ptap(tmp_path):
    assert reasons(tmp_path, psd=False) == ["no ring of that kind"]


def test_missing_cell_file_fails(tmp_path):
    [(_, found)] = check_cell(tmp_path, "absent", ["ptap"])
    assert "no such GDS" in found[0]


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03garbage that is no GDS stream")
    [(_, found)] = check_cell(tmp_path, "bad", ["ptap"])
    assert "not a readable GDS" in found[0]
    (tmp_path / "text.gds").write_text("quad ptap\n")
    [(_, found)] = check_cell(tmp_path, "text", ["ptap"])
    assert "not a GDS stream" in found[0]


def test_gds_without_top_cell_fails(tmp_path):
    db.Layout().write(str(tmp_path / "empty.gds"))
    [(_, found)] = check_cell(tmp_path, "empty", ["ptap"])
    assert "no top cell" in found[0]


@pytest.mark.parametrize("text", ["quad\n", "quad ptap nwell\n", "quad ptap ptap\n", "a ptap\na ntap\n", "# none\n"])
def test_bad_list_lines_fail(text):
    with pytest.raises(GuardError):
        read_list(text)


def test_list_with_comments_parses():
    assert read_list("# cells\nquad ntap ptap  # both\n\nguard_p ptap\n") == [
        ("quad", ["ntap", "ptap"]),
        ("guard_p", ["ptap"]),
    ]


def test_command_line_reports_each_ring_and_exits_nonzero(tmp_path, capsys):
    draw(tmp_path, "good")
    draw(tmp_path, "open", cut=(OUTER - WIDTH, 3000, OUTER, 3005))
    (tmp_path / "list.txt").write_text("good ptap\nopen ptap\n")
    assert main(["--list", str(tmp_path / "list.txt"), "--gds", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "good ptap PASS",
        "open ptap FAIL: ring open (no hole)",
        "guard: 2 rings, 1 fail",
    ]


def test_module_runs_and_a_missing_list_is_an_error(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "merloom.guard", "--list", str(tmp_path / "none.txt"), "--gds", str(tmp_path)],
        capture_output=True, text=True, env={"PYTHONPATH": str(pathlib.Path(merloom.__file__).parents[1])},
    )
    assert run.returncode == 2
    assert "no list at" in run.stderr


def two_rows(path, name, pmos_in_ring=True):
    """An NMOS in a p+ ring beside a PMOS in an n+ ring inside its own well (the quad's switches)."""
    def ring(x0, y0):
        outer = box_region((x0, y0, x0 + OUTER, y0 + OUTER))
        return outer - box_region((x0 + WIDTH, y0 + WIDTH, x0 + OUTER - WIDTH, y0 + OUTER - WIDTH))

    def conts(x0, y0):
        return box_region(*((x0 + x - 80, y0 + y - 80, x0 + x + 80, y0 + y + 80) for x, y in cont_centres()))

    nring, pring = ring(0, 0), ring(10000, 0)
    ndev = box_region((2500, 2700, 3500, 3300))
    pdev = box_region((12500, 2700, 13500, 3300)) if pmos_in_ring else box_region((20000, 2700, 21000, 3300))
    layers = {
        (1, 0): nring + pring + ndev + pdev,
        (5, 0): box_region((2935, 2520, 3065, 3480), (pdev.bbox().center().x - 65, 2520, pdev.bbox().center().x + 65, 3480)),  # one gate each
        (6, 0): conts(0, 0) + conts(10000, 0),
        (8, 0): nring + pring,
        (14, 0): nring.sized(30) + pdev.sized(180),
        (31, 0): box_region((9000, -1000, 22000, OUTER + 1000)),
    }
    write_layers(path, name, layers)


def test_an_ntap_ring_holds_the_pmos_and_leaves_the_nmos_to_the_ptap(tmp_path):
    two_rows(tmp_path, "c")
    assert check_cell(tmp_path, "c", ["ntap"]) == [("ntap", [])]


def test_a_pmos_outside_every_ntap_ring_fails(tmp_path):
    two_rows(tmp_path, "c", pmos_in_ring=False)
    assert check_cell(tmp_path, "c", ["ntap"]) == [("ntap", ["gate at (20.500, 3.000) um outside the ring"])]


def test_ntap_on_a_cell_without_pmos_fails(tmp_path):
    draw(tmp_path, "c", kind="ptap")
    [(_, found)] = check_cell(tmp_path, "c", ["ntap"])
    assert found == ["no ring of that kind"]


def test_gates_may_share_two_ptap_rings(tmp_path):
    # two p+ rings, each around one NMOS: every gate is held, by one ring or the other
    draw(tmp_path, "a", kind="ptap")
    left = db.Layout()
    left.read(str(tmp_path / "a.gds"))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("c")
    for index in left.layer_indexes():
        info = left.get_info(index)
        region = db.Region(left.top_cell().begin_shapes_rec(index))
        cell.shapes(layout.layer(info.layer, info.datatype)).insert(region + region.moved(10000, 0))
    layout.write(str(tmp_path / "c.gds"))
    assert check_cell(tmp_path, "c", ["ptap"]) == [("ptap", [])]
