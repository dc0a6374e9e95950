import math

import pytest

from merloom import fc_steps as fs
from merloom.fc_steps import FcBenchError


def geometric(ratio, first=2.0e-6, bumps=None):
    """Currents at the 16 codes in steps of `ratio`, each step c times bumps[c] where given."""
    bumps = bumps or {}
    out = [first]
    for c in range(15):
        out.append(out[-1] * ratio * bumps.get(c, 1.0))
    return out


def bench_log(itail=None, ibuf=None, margins=None, drop=None, extra=()):
    itail = itail or geometric(1.017)
    ibuf = ibuf or [4 * i for i in itail]
    margins = margins or {}
    lines = ["Circuit: * fc.sp", ""]
    for c in range(16):
        values = {"itail": itail[c], "ibuf": ibuf[c], "vsg": 0.49, "mtail": margins.get((c, "mtail"), 0.1),
                  "mbuf": margins.get((c, "mbuf"), 0.4)}
        lines += [f"fc_{c:04b}_{q} = {values[q]:.12g}" for q in fs.QUANTITIES]
    lines += list(extra)
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def figures(text):
    return fs.figures(fs.read_log(text))


def test_hand_case_of_equal_steps():
    r = figures(bench_log(itail=geometric(1.017, first=2.5e-6 / 1.017**8)))
    assert r["step_max_pct"][0] == pytest.approx(1.7, rel=1e-9)
    assert r["step_min_pct"][0] == pytest.approx(1.7, rel=1e-9)
    assert r["range"][0] == pytest.approx(1.017**15, rel=1e-9)
    assert r["itail_nom_ua"][0] == pytest.approx(2.5, rel=1e-9)
    assert r["ibuf_nom_ua"][0] == pytest.approx(10.0, rel=1e-9)
    assert r["track_max_pct"][0] == pytest.approx(0, abs=1e-9)


def test_hand_case_of_one_long_and_one_short_step():
    # codes 0 to 15: fourteen steps of 1.5 %, one of 2 % at 6 to 7; the ibuf copy is the same
    itail = geometric(1.015, bumps={6: 1.02 / 1.015})
    r = figures(bench_log(itail=itail))
    assert r["step_max_pct"][0] == pytest.approx(2.0, rel=1e-9)
    assert r["step_max_pct"][1].endswith(", code 6 to 7")
    assert r["step_min_pct"][0] == pytest.approx(1.5, rel=1e-9)
    assert r["range"][0] == pytest.approx(1.015**14 * 1.02, rel=1e-9)


def test_just_past_the_step_and_just_short_of_the_range():
    past = figures(bench_log(itail=geometric(1.017, bumps={5: 1.01701 / 1.017})))
    assert past["step_max_pct"][0] == pytest.approx(1.701, rel=1e-9)
    assert past["step_max_pct"][0] > 1.7
    inside = figures(bench_log(itail=geometric(1.01699)))
    assert inside["step_max_pct"][0] < 1.7
    short = figures(bench_log(itail=geometric(1.0173)))
    assert short["range"][0] == pytest.approx(1.0173**15, rel=1e-9)
    assert 1.288 < short["range"][0]
    assert figures(bench_log(itail=geometric(1.01698)))["range"][0] < 1.288
    # 1.017^15 is 1.2877: steps of exactly 1.7 % fall short of 1.288
    assert 1.017**15 < 1.288


@pytest.mark.parametrize("tail_bump, buf_bump", [(1.0185, 1.0180), (1.0180, 1.0185)])
def test_largest_step_in_either_output_and_order(tail_bump, buf_bump):
    itail = geometric(1.016, bumps={3: tail_bump / 1.016})
    ibuf = [4 * i for i in geometric(1.016, bumps={11: buf_bump / 1.016})]
    value, where = figures(bench_log(itail=itail, ibuf=ibuf))["step_max_pct"]
    assert value == pytest.approx(1.85, rel=1e-9)
    assert where == ("itail, code 3 to 4" if tail_bump > buf_bump else "ibuf, code 11 to 12")


@pytest.mark.parametrize("tail_dip, buf_dip", [(1.012, 1.013), (1.013, 1.012)])
def test_least_step_and_range_in_either_output_and_order(tail_dip, buf_dip):
    itail = geometric(1.016, bumps={0: tail_dip / 1.016})
    ibuf = [4 * i for i in geometric(1.016, bumps={14: buf_dip / 1.016})]
    r = figures(bench_log(itail=itail, ibuf=ibuf))
    assert r["step_min_pct"][0] == pytest.approx(1.2, rel=1e-9)
    assert r["step_min_pct"][1] == ("itail, code 0 to 1" if tail_dip < buf_dip else "ibuf, code 14 to 15")
    assert r["range"][0] == pytest.approx(1.016**14 * 1.012, rel=1e-9)
    assert r["range"][1].startswith("itail" if tail_dip < buf_dip else "ibuf")


@pytest.mark.parametrize("low, high", [(2, 13), (13, 2)])
def test_tracking_finds_the_worst_code_either_way(low, high):
    itail = geometric(1.016)
    ibuf = [4 * i for i in itail]
    ibuf[low] *= 1.002
    ibuf[high] *= 0.997
    value, where = figures(bench_log(itail=itail, ibuf=ibuf))["track_max_pct"]
    assert value == pytest.approx(0.3 * itail[high] / itail[8], rel=1e-6)
    assert where == f"code {high}"


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_least_margin_in_either_order(first, second):
    value, where = figures(bench_log(margins={(1, "mtail"): first, (14, "mtail"): second}))["tail_margin_min_v"]
    assert value == 0.03
    assert where.endswith("code 14" if second < first else "code 1")


@pytest.mark.parametrize("drop", ["fc_0000_itail", "fc_1000_ibuf", "fc_1111_", "fc_0110_mtail", "fc_"])
def test_a_missing_value_fails(drop):
    with pytest.raises(FcBenchError, match="printed no value"):
        fs.read_log(bench_log(drop=drop))


@pytest.mark.parametrize("line", ["fc_0101_itail = 2.5e-06x", "fc_01x1_itail = 1e-6", "fc_0101_itail 2.5e-6", "fc_10000_itail = 1e-6"])
def test_a_garbled_line_fails(line):
    with pytest.raises(FcBenchError, match="unparsed"):
        fs.read_log(bench_log(extra=[line]))


def test_an_unknown_quantity_or_a_repeat_fails():
    with pytest.raises(FcBenchError, match="unknown quantity"):
        fs.read_log(bench_log(extra=["fc_0101_ileak = 1e-9"]))
    with pytest.raises(FcBenchError, match="printed twice"):
        fs.read_log(bench_log(extra=["fc_0101_itail = 1e-6"]))


def test_a_sinking_output_fails():
    itail = geometric(1.016)
    itail[4] = -itail[4]
    with pytest.raises(FcBenchError, match="code 4: itail"):
        figures(bench_log(itail=itail))


def test_main_prints_figures_and_fails_without_a_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(bench_log())
    assert fs.main(["--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "step_max_pct = 1.7\n" in out
    assert f"range = {1.017**15:.6g}\n" in out
    assert fs.main(["--log", str(tmp_path / "none.log")]) == 1
    log.write_text(bench_log(drop="fc_0011_ibuf"))
    assert fs.main(["--log", str(log)]) == 1
    assert math.isclose(1.017**15, 1.2877, abs_tol=1e-4)
