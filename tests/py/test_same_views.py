import pathlib

import pytest

from merloom import same_views as sv
from merloom.same_views import ViewError

ROOT = pathlib.Path(__file__).resolve().parents[2]


def record(kind, payload=b"", data_type=0x02):
    return (len(payload) + 4).to_bytes(2, "big") + bytes([kind, data_type]) + payload


def date(year, second):
    return b"".join(v.to_bytes(2, "big") for v in (year, 12, 25, 8, 30, second) * 2)


def stream(stamp=date(2026, 1), boundary=b"\x00\x01\x00\x02\x00\x03\x00\x04"):
    return (record(0x00, b"\x02\x58") + record(0x01, stamp) + record(0x02, b"lib\x00", 0x06)
            + record(0x05, stamp) + record(0x06, b"cell", 0x06) + record(0x08, data_type=0x00)
            + record(0x10, boundary, 0x03) + record(0x11, data_type=0x00) + record(0x07, data_type=0x00)
            + record(0x04, data_type=0x00))


def views(root, gds, spice="* cell\n", lef="MACRO cell\n", json='{"cell": "cell"}'):
    for folder, name, text in (("spice", "cell.spice", spice), ("lef", "cell.lef", lef), ("gds", "cell.gds", gds),
                               ("gds", "cell.json", json)):
        (root / folder).mkdir(parents=True, exist_ok=True)
        (root / folder / name).write_bytes(text if isinstance(text, bytes) else text.encode())
    return root


# GDS DATES
def test_dates_alone_are_masked():
    a, masked = sv.masked_gds(stream(date(2026, 1)), "a")
    b, _ = sv.masked_gds(stream(date(2027, 59)), "b")
    assert masked == 2 and a == b
    assert stream(date(2026, 1)) != stream(date(2027, 59))


def test_one_coordinate_step_differs():
    a, _ = sv.masked_gds(stream(), "a")
    b, _ = sv.masked_gds(stream(boundary=b"\x00\x01\x00\x02\x00\x03\x00\x05"), "b")
    assert a != b
    assert sv.first_difference(a, b) == len(a) - 3 * 4 - 1  # last byte before ENDEL, ENDSTR, ENDLIB


def test_a_real_gallery_gds_with_new_dates_is_the_same(tmp_path):
    data = (ROOT / "build" / "gds" / "mos_n.gds").read_bytes()
    masked, count = sv.masked_gds(data, "mos_n.gds")
    assert count == 2
    redated = bytearray(data)
    redated[10:34] = date(1999, 9)
    assert sv.masked_gds(bytes(redated), "redated")[0] == masked


@pytest.mark.parametrize("data, message", [
    (b"", "not a GDS stream"),
    (b"* a SPICE file\n", "not a GDS stream"),
    (stream()[:-4], "without ENDLIB"),
    (stream()[:-2], "without ENDLIB"),
    (record(0x00, b"\x02\x58") + b"\x00\x03\x01\x02", "bad record length 3"),
    (record(0x00, b"\x02\x58") + b"\x00\x07\x01\x02abc", "bad record length 7"),
    (record(0x00, b"\x02\x58") + b"\x00\x40\x01\x02", "bad record length 64"),
    (record(0x00, b"\x02\x58") + record(0x01, date(2026, 1)[:12]) + record(0x04), "BGNLIB at byte 6 holds 12 bytes"),
])
def test_garbled_gds_fails(data, message):
    with pytest.raises(ViewError, match=message):
        sv.masked_gds(data, "x.gds")


# FOLDERS
def test_same_views_pass(tmp_path, capsys):
    before = views(tmp_path / "before", stream(date(2026, 1)))
    after = views(tmp_path / "after", stream(date(2026, 2)))
    assert sv.main([str(before), str(after)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["spice/cell.spice: same", "lef/cell.lef: same", "gds/cell.gds: same but for 2 dates",
                   "gds/cell.json: same", "same_views: 4 files, 4 same, 0 differ"]


@pytest.mark.parametrize("change, name", [("spice", "spice/cell.spice"), ("lef", "lef/cell.lef"),
                                          ("gds", "gds/cell.gds"), ("json", "gds/cell.json")])
def test_one_changed_view_fails(change, name, tmp_path, capsys):
    before = views(tmp_path / "before", stream())
    changed = {"spice": dict(spice="* cell \n"), "lef": dict(lef="MACRO cel\n"), "json": dict(json='{"cell": "cel"}'),
               "gds": dict(gds=stream(boundary=b"\x00\x01\x00\x02\x00\x03\x00\x05"))}[change]
    after = views(tmp_path / "after", **{"gds": stream(), **changed})
    assert sv.main([str(before), str(after)]) == 1
    out = capsys.readouterr().out
    assert f"{name}: DIFFER at byte" in out and "1 differ" in out


@pytest.mark.parametrize("extra_side", ["before", "after"])
def test_a_view_on_one_side_only_fails(extra_side, tmp_path, capsys):
    before = views(tmp_path / "before", stream())
    after = views(tmp_path / "after", stream())
    (tmp_path / extra_side / "spice" / "extra.spice").write_text("* extra\n")
    assert sv.main([str(before), str(after)]) == 1
    assert f"spice/extra.spice: DIFFER: only in {tmp_path / extra_side}" in capsys.readouterr().out


def test_a_gds_that_loses_a_dated_record_fails(tmp_path, capsys):
    before = views(tmp_path / "before", stream())
    undated = stream().replace(record(0x05, date(2026, 1)), record(0x05, date(2026, 1))[:0])
    after = views(tmp_path / "after", undated)
    assert sv.main([str(before), str(after)]) == 1
    assert "2 dated records before, 1 after" in capsys.readouterr().out


@pytest.mark.parametrize("broken, message", [
    ("no folder", "no folder"),
    ("no files", "no .gds files"),
    ("garbled gds", "not a GDS stream"),
])
def test_missing_or_garbled_views_fail(broken, message, tmp_path, capsys):
    before = views(tmp_path / "before", stream())
    after = views(tmp_path / "after", stream())
    if broken == "no folder":
        (after / "lef" / "cell.lef").unlink()
        (after / "lef").rmdir()
    elif broken == "no files":
        (after / "gds" / "cell.gds").unlink()
    else:
        (after / "gds" / "cell.gds").write_bytes(b"garbage")
    assert sv.main([str(before), str(after)]) == 1
    assert message in capsys.readouterr().err
