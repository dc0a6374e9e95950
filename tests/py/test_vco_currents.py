import pytest

from merloom import vco_currents as currents

LIMITS = '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_hot"\n'


def figures(total=255.0, code=8, skip=None, twice=None):
    values = {"fc_code": code, "f_mhz": 165.1, "bias_ua": 5, "trim_ua": 20, "ctl_ua": 10, "ring_ua": 180, "outbuf_ua": 40, "total_ua": total}
    lines = [f"{k} = {v:.12e}" for k, v in values.items() if k != skip]
    if twice:
        lines.append(f"{twice} = 1.0")
    return "Circuit: vco parts\n" + "\n".join(lines) + "\n"


@pytest.fixture
def project(tmp_path):
    limits = tmp_path / "vco.limits.toml"
    limits.write_text(LIMITS)
    run = tmp_path / "run"
    for corner in ("tt", "ss_hot"):
        (run / corner).mkdir(parents=True)
        (run / corner / "run.log").write_text(figures())
    return limits, run


def test_a_whole_run_gives_one_row_a_corner_in_the_specifications_order(project, capsys):
    limits, run = project
    assert currents.main(["--run", str(run), "--limits", str(limits)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("# made by: python3 python/merloom/vco_currents.py --run ")
    assert out[1] == currents.HEADER
    assert out[2] == "tt,8,165.1,5,20,10,180,40,255"
    assert out[3].startswith("ss_hot,")


def test_a_missing_corner_fails(project, capsys):
    limits, run = project
    (run / "ss_hot" / "run.log").unlink()
    (run / "ss_hot").rmdir()
    assert currents.main(["--run", str(run), "--limits", str(limits)]) == 1
    assert "no run for ss_hot" in capsys.readouterr().err


def test_a_run_of_no_corner_fails(project):
    limits, run = project
    (run / "ff_hot").mkdir()
    with pytest.raises(currents.CurrentTableError, match="ff_hot are no corner"):
        currents.rows(run, currents.spec_corners(limits))


@pytest.mark.parametrize("total, ok", [(255.0099, True), (255.0101, False), (254.9901, True), (254.9899, False)])
def test_parts_must_add_up_to_the_supply(total, ok):
    if ok:
        assert currents.read_run_log(figures(total=total), "log")["total_ua"] == total
    else:
        with pytest.raises(currents.CurrentTableError, match="add up to"):
            currents.read_run_log(figures(total=total), "log")


@pytest.mark.parametrize(
    "text, message",
    [(figures(skip="ring_ua"), "no value for ring_ua"), (figures(twice="bias_ua"), "printed twice"), ("", "no value for fc_code")],
)
def test_missing_or_doubled_figures_fail(text, message):
    with pytest.raises(currents.CurrentTableError, match=message):
        currents.read_run_log(text, "log")


def test_a_code_off_the_trim_fails(project):
    limits, run = project
    (run / "tt" / "run.log").write_text(figures(code=16))
    with pytest.raises(currents.CurrentTableError, match="FC code 16"):
        currents.rows(run, currents.spec_corners(limits))


@pytest.mark.parametrize("text, message", [("[[corner]]\nname = 3\n", "no named"), ("corner = [", "vco.limits.toml"), ("", "no named")])
def test_a_garbled_limits_file_fails(tmp_path, text, message):
    limits = tmp_path / "vco.limits.toml"
    limits.write_text(text)
    with pytest.raises(currents.CurrentTableError, match=message):
        currents.spec_corners(limits)
    with pytest.raises(currents.CurrentTableError, match="no file"):
        currents.spec_corners(tmp_path / "none.toml")
