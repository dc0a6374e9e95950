"""Every gallery GDS that merloom wrote reads back through KLayout with the cells, layers and labels
that merloom's own summary (build/gds/CELL.json, written from the same Cell) says it holds.

The Rust test every_gallery_gds_reads_back_through_gds21 holds the same GDS to the Cell through gds21.
"""
import json
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
GALLERY = ["mos_n", "mos_p", "mos_n_min", "mos_p_min", "array_n", "quad", "guard_p", "guard_n", "mirror_p", "ccpair_n", "ccpair_n_cross", "rppd_string"]


def klayout_summary(path):
    """Cells, shape count per layer and labels, as KLayout reads the file."""
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}: run `make views` first")
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, merloom writes 1 nm")
    cells = sorted(c.name for c in layout.each_cell())
    layers, labels = {}, []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        key = f"{info.layer}/{info.datatype}"
        for cell in layout.each_cell():
            for shape in cell.shapes(li).each():
                if shape.is_text():
                    t = shape.text
                    labels.append((t.string, key, t.x, t.y))
                else:
                    layers[key] = layers.get(key, 0) + 1
    return cells, layers, sorted(labels)


@pytest.mark.parametrize("name", GALLERY)
def test_klayout_reads_what_merloom_wrote(name):
    want = json.loads((GDS / f"{name}.json").read_text())
    cells, layers, labels = klayout_summary(GDS / f"{name}.gds")
    assert cells == [want["cell"]] == [name]
    assert layers == want["layers"]
    assert labels == sorted((l["text"], l["layer"], l["x"], l["y"]) for l in want["labels"])
    assert len(labels) > 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        klayout_summary(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage that is no GDS stream")
    with pytest.raises(Exception):
        klayout_summary(bad)
