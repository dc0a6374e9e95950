import pytest

from merloom import ring_corners as rc
from merloom.ring_corners import CornerTableError

POST = """t_min_ns = 2.7551
* t_min_ns at least-squares line through the five points
lambda_opt = 0.70087
* lambda_opt at t_min / (t_min + t_int), eqn. 11
f_fc8_mhz = 154.869
f_fc0_mhz = 141.42
f_fc15_mhz = 167.892
"""


def run_folder(tmp_path, name, posts):
    folder = tmp_path / name
    for corner, text in posts.items():
        (folder / corner).mkdir(parents=True)
        if text is not None:
            (folder / corner / "post.log").write_text(text)
    return folder


def test_table_from_two_folders(tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {"tt": POST, "ss_hot": POST.replace("154.869", "130.5")})
    crossings = run_folder(tmp_path, "cross", {"ff_wcs_cold_hi": POST})
    assert rc.main(["--corners", str(corners), "--crossings", str(crossings)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# made by: python3 python/merloom/ring_corners.py --corners ")
    assert lines[1] == "set,corner,f_fc0_mhz,f_fc8_mhz,f_fc15_mhz,lambda_opt"
    assert lines[2:] == ["corner,ss_hot,141.42,130.5,167.892,0.70087", "corner,tt,141.42,154.869,167.892,0.70087",
                         "crossing,ff_wcs_cold_hi,141.42,154.869,167.892,0.70087"]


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
    corners = run_folder(tmp_path, "spec", {"tt": POST, "ss_hot": None})
    assert rc.main(["--corners", str(corners)]) == 1
    assert "no file" in capsys.readouterr().err


def test_a_missing_or_empty_folder_fails(tmp_path, capsys):
    assert rc.main(["--corners", str(tmp_path / "nothing")]) == 1
    (tmp_path / "empty").mkdir()
    assert rc.main(["--corners", str(tmp_path / "empty")]) == 1
    err = capsys.readouterr().err
    assert "no folder" in err and "no corner folders" in err


def test_excluded_crossing_is_left_out(tmp_path, capsys):
    corners = run_folder(tmp_path, "spec", {"tt": POST})
    crossings = run_folder(tmp_path, "cross", {"tt": POST, "ff_hot_lo": POST})
    assert rc.main(["--corners", str(corners), "--crossings", str(crossings), "--exclude", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(",")[:2] for line in lines[2:]] == [["corner", "tt"], ["crossing", "ff_hot_lo"]]
