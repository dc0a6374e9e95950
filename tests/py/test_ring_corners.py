import pathlib

import pytest

from merloom import ring_corners as rc
from merloom.ring_corners import CornerTableError

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"

POST = """t_min_ns = 2.7551
* t_min_ns at least-squares line through the five points
lambda_opt = 0.70087
* lambda_opt at t_min / (t_min + t_int), eqn. 11
f_fc8_mhz = 154.869
f_fc0_mhz = 141.42
f_fc15_mhz = 167.892
"""


def corner_file(tmp_path, name, corners):
    path = tmp_path / name
    path.write_text("".join(f'[[corner]]\nname = "{c}"\nprocess = "tt"\n\n' for c in corners))
    return path


def run_folder(tmp_path, name, posts):
    folder = tmp_path / name
    folder.mkdir()
    for corner, text in posts.items():
        (folder / corner).mkdir()
        if text is not None:
            (folder / corner / "post.log").write_text(text)
    return folder


def table(corners, crossings=None, exclude=(), limits=None, crossing_list=None):
    argv = ["--corners", str(corners), "--limits", str(limits or LIMITS)]
    if crossings:
        argv += ["--crossings", str(crossings), "--crossing-list", str(crossing_list or CROSSINGS)]
    for name in exclude:
        argv += ["--exclude", name]
    return rc.main(argv)


# WHOLE TABLES
def test_table_from_two_folders(tmp_path, capsys):
    limits = corner_file(tmp_path, "limits.toml", ["tt", "ss_hot"])
    listed = corner_file(tmp_path, "crossings.toml", ["ff_wcs_cold_hi"])
    corners = run_folder(tmp_path, "spec", {"tt": POST, "ss_hot": POST.replace("154.869", "130.5")})
    crossings = run_folder(tmp_path, "cross", {"ff_wcs_cold_hi": POST})
    assert table(corners, crossings, limits=limits, crossing_list=listed) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# made by: python3 python/merloom/ring_corners.py --corners ")
    assert lines[1] == "set,corner,f_fc0_mhz,f_fc8_mhz,f_fc15_mhz,lambda_opt"
    assert lines[2:] == ["corner,ss_hot,141.42,130.5,167.892,0.70087", "corner,tt,141.42,154.869,167.892,0.70087",
                         "crossing,ff_wcs_cold_hi,141.42,154.869,167.892,0.70087"]


def test_every_corner_and_crossing_of_the_signoff_files(tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {c: POST for c in rc.corner_names(LIMITS)})
    crossings = run_folder(tmp_path, "cross", {c: POST for c in rc.corner_names(CROSSINGS)})
    assert table(corners, crossings, exclude=["tt"]) == 0
    sets = [line.split(",")[:2] for line in capsys.readouterr().out.splitlines()[2:]]
    assert sorted(c for s, c in sets if s == "corner") == sorted(rc.corner_names(LIMITS))
    assert sorted(c for s, c in sets if s == "crossing") == sorted(set(rc.corner_names(CROSSINGS)) - {"tt"})


def test_the_committed_table_holds_every_corner_and_crossing():
    lines = (ROOT / "doc" / "ring_corners.csv").read_text().splitlines()[2:]
    sets = [line.split(",")[:2] for line in lines]
    assert sorted(c for s, c in sets if s == "corner") == sorted(rc.corner_names(LIMITS))
    assert sorted(c for s, c in sets if s == "crossing") == sorted(set(rc.corner_names(CROSSINGS)) - {"tt"})


# MISSING OR EXTRA RUNS
@pytest.mark.parametrize("missing", rc.corner_names(LIMITS))
def test_a_corner_run_short_of_a_specification_corner_fails(missing, tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {c: POST for c in rc.corner_names(LIMITS) if c != missing})
    assert table(corners) == 1
    assert f"no run of {missing} (corners of" in capsys.readouterr().err


@pytest.mark.parametrize("missing", [c for c in rc.corner_names(CROSSINGS) if c != "tt"])
def test_a_crossing_run_short_of_a_listed_crossing_fails(missing, tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {c: POST for c in rc.corner_names(LIMITS)})
    crossings = run_folder(tmp_path, "cross", {c: POST for c in rc.corner_names(CROSSINGS) if c != missing})
    assert table(corners, crossings, exclude=["tt"]) == 1
    assert f"no run of {missing} (crossings of" in capsys.readouterr().err


def test_tt_alone_fails(tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {"tt": POST})
    assert table(corners) == 1
    err = capsys.readouterr().err
    assert "no run of ss_hot, ss_cold, ff_hot, ff_cold, sf, fs" in err


def test_a_crossings_tt_is_needed_unless_excluded(tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {c: POST for c in rc.corner_names(LIMITS)})
    crossings = run_folder(tmp_path, "cross", {c: POST for c in rc.corner_names(CROSSINGS) if c != "tt"})
    assert table(corners, crossings) == 1
    assert "no run of tt (crossings of" in capsys.readouterr().err


def test_a_run_the_file_does_not_name_fails(tmp_path, capsys):
    limits = corner_file(tmp_path, "limits.toml", ["tt"])
    corners = run_folder(tmp_path, "spec", {"tt": POST, "tt_old": POST})
    assert table(corners, limits=limits) == 1
    assert "tt_old not a corner of" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["ss_cold_hi", "nocorner"])
def test_only_a_corner_of_both_files_may_be_excluded(name, tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {c: POST for c in rc.corner_names(LIMITS)})
    crossings = run_folder(tmp_path, "cross", {c: POST for c in rc.corner_names(CROSSINGS)})
    assert table(corners, crossings, exclude=[name]) == 1
    assert f"--exclude {name}: not both a corner" in capsys.readouterr().err


def test_exclude_without_crossings_fails(tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {c: POST for c in rc.corner_names(LIMITS)})
    assert table(corners, exclude=["tt"]) == 1
    assert "--exclude needs --crossings" in capsys.readouterr().err


def test_excluded_crossing_is_left_out(tmp_path, capsys):
    limits = corner_file(tmp_path, "limits.toml", ["tt"])
    listed = corner_file(tmp_path, "crossings.toml", ["tt", "ff_hot_lo"])
    corners = run_folder(tmp_path, "spec", {"tt": POST})
    crossings = run_folder(tmp_path, "cross", {"tt": POST, "ff_hot_lo": POST})
    assert table(corners, crossings, exclude=["tt"], limits=limits, crossing_list=listed) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(",")[:2] for line in lines[2:]] == [["corner", "tt"], ["crossing", "ff_hot_lo"]]


# CORNER FILES
@pytest.mark.parametrize("text, message", [
    ('[[corner]\nname = "tt"\n', "not TOML"),
    ('kind = "analog"\n', r"no \[\[corner\]\] tables"),
    ('corner = "tt"\n', r"no \[\[corner\]\] tables"),
    ('[[corner]]\nprocess = "tt"\n', "corner 1 has no name"),
    ('[[corner]]\nname = ""\n', "corner 1 has no name"),
    ('[[corner]]\nname = "tt"\n[[corner]]\nname = "tt"\n', "corner tt given twice"),
])
def test_bad_corner_files_fail(text, message, tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerTableError, match=message):
        rc.corner_names(path)


@pytest.mark.parametrize("which", ["limits", "crossing_list"])
def test_a_missing_corner_file_fails(which, tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {c: POST for c in rc.corner_names(LIMITS)})
    crossings = run_folder(tmp_path, "cross", {c: POST for c in rc.corner_names(CROSSINGS)})
    assert table(corners, crossings, **{which: tmp_path / "none.toml"}) == 1
    assert "cannot read" in capsys.readouterr().err


# POST LOGS AND FOLDERS
@pytest.mark.parametrize("text, message", [
    (POST.replace("f_fc0_mhz = 141.42\n", ""), "no value for f_fc0_mhz"),
    (POST.replace("lambda_opt = 0.70087", "lambda_opt = 0.7x"), "unparsed line"),
    (POST + "f_fc8_mhz = 150\n", "f_fc8_mhz printed twice"),
    ("", "no value for f_fc0_mhz"),
])
def test_bad_post_logs_fail(text, message):
    with pytest.raises(CornerTableError, match=message):
        rc.read_post(text, "post.log")


def test_a_corner_without_its_post_log_fails(tmp_path, capsys):
    limits = corner_file(tmp_path, "limits.toml", ["tt", "ss_hot"])
    corners = run_folder(tmp_path, "spec", {"tt": POST, "ss_hot": None})
    assert table(corners, limits=limits) == 1
    assert "no file" in capsys.readouterr().err


def test_a_missing_or_empty_folder_fails(tmp_path, capsys):
    assert table(tmp_path / "nothing") == 1
    (tmp_path / "empty").mkdir()
    assert table(tmp_path / "empty") == 1
    err = capsys.readouterr().err
    assert "no folder" in err and "no run of tt" in err
