"""The quad bench's arithmetic (python/merloom/quad_transfer.py), against hand calculations."""

import pathlib

import pytest

from merloom import quad_transfer as qt
from merloom.quad_transfer import QuadBenchError

ROOT = pathlib.Path(__file__).resolve().parents[2]
LAM = 2 / 3

QUAD_NETLIST = """* a small quad: 2 Q5A units, 3 Q5B units
.subckt quad G4A G4B S4 S5 D5A D5B NW VSS
XDUM NW NW NW NW sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XQ4A G4A G4A S4 NW sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XQ5A_0 D5A G4A S5 NW sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XQ5A_1 D5A G4A S5 NW sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XQ5B_0 D5B G4B S5 NW sg13_lv_pmos w=4u l=0.5u ng=2 m=3
XQ4B G4B G4B S4 NW sg13_lv_pmos w=4u l=0.5u ng=2 m=1
.ends quad
"""


def bench_log(x_of=None, vdd=1.08, vs5=0.78, vd5a=0.3, vd5b=0.3, it=625e-9):
    """Deck output with every point on the law, except the points whose x is given in x_of."""
    x_of = x_of or {}
    lines = ["Circuit: * run at tt", ""]
    for name, v in qt.POINTS.items():
        x = x_of.get(name, qt.law(LAM, v))
        values = {"ia": x * it, "ib": (1 - x) * it, "it": it, "vs5": vs5, "vd5a": vd5a,
                  "vd5b": vd5b, "vdd": vdd}
        if callable(vs5):
            values["vs5"] = vs5(name)
        lines += [f"pt_{name}_{q} = {values[q]:.9g}" for q in qt.QUANTITIES]
    return "\n".join(lines) + "\n"


def run_figures(text, lam=LAM):
    return qt.figures(qt.read_points(text), lam)


def test_law_at_half_is_0_4():
    # Hand calculation: (2/3 * 0.5) / (1 - 1/3 * 0.5) = (1/3) / (5/6) = 0.4.
    assert qt.law(LAM, 0.5) == pytest.approx(0.4, abs=1e-12)
    assert qt.law(LAM, 0.25) == pytest.approx(2 / 11, abs=1e-12)
    assert qt.law(LAM, 0.75) == pytest.approx(2 / 3, abs=1e-12)
    assert qt.law(1.0, 0.3) == pytest.approx(0.3)


@pytest.mark.parametrize("x", [0.41, 0.39])
def test_x_read_one_point_off_gives_1_0_point(x):
    result = run_figures(bench_log({"p50n": x}))
    assert result["x_err_pts"][0] == pytest.approx(1.0, abs=1e-6)
    assert result["x_err_pts"][1] == "p50n"


def test_just_past_the_limit_reads_past_it():
    # 1.01 points at one point: the figure is above the row's 1.0, not rounded under it.
    result = run_figures(bench_log({"p75h": qt.law(LAM, 0.75) + 0.0101}))
    assert result["x_err_pts"][0] == pytest.approx(1.01, abs=1e-6)
    assert result["x_err_pts"][0] > 1.0


@pytest.mark.parametrize("first, second", [("p25l", "p75h"), ("p75h", "p25l")])
def test_worst_point_is_the_largest_error_in_either_order(first, second):
    x_of = {first: qt.law(LAM, qt.POINTS[first]) + 0.003,
            second: qt.law(LAM, qt.POINTS[second]) - 0.007}
    err, where = run_figures(bench_log(x_of))["x_err_pts"]
    assert (err, where) == (pytest.approx(0.7, abs=1e-6), second)


@pytest.mark.parametrize("low", ["p25l", "p75h"])
def test_headroom_figures_take_the_least_point(low):
    # VDD 1.08 V; S5 at 0.78 V except one point at 0.95 V: the tail then has 0.13 V, Q5 0.65 V.
    result = run_figures(bench_log(vs5=lambda name: 0.95 if name == low else 0.78, vd5a=0.3, vd5b=0.25))
    assert result["tail_v_min_v"] == (pytest.approx(0.13), low)
    # Q5's least source-drain is on the higher drain (D5A at 0.30 V) at the lowest S5 (0.78 V).
    assert result["q5_vsd_min_v"][0] == pytest.approx(0.48)


def test_q5_vsd_takes_the_higher_drain_in_either_order():
    a_high = run_figures(bench_log(vd5a=0.5, vd5b=0.2))["q5_vsd_min_v"][0]
    b_high = run_figures(bench_log(vd5a=0.2, vd5b=0.5))["q5_vsd_min_v"][0]
    assert a_high == pytest.approx(0.28) and b_high == pytest.approx(0.28)


def test_x_is_over_the_tail_so_lost_current_counts():
    # Drains that sum to 1 % less than the tail: at v = 0.5, x = 0.99 * 0.4, 0.4 points low.
    text = bench_log().replace(f"pt_p50n_ia = {0.4 * 625e-9:.9g}", f"pt_p50n_ia = {0.99 * 0.4 * 625e-9:.9g}")
    assert run_figures(text)["x_err_pts"][0] == pytest.approx(0.4, abs=1e-6)


def test_unit_counts_read_m_and_terminals():
    assert qt.unit_counts(QUAD_NETLIST) == (2, 3)


def test_lambda_of_the_gallery_quad_is_two_thirds():
    netlist = ROOT / "build" / "spice" / "quad.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"no {netlist}: run `make views` first")
    a, b = qt.unit_counts(netlist.read_text())
    assert (a, b) == (2, 3)


@pytest.mark.parametrize(
    "text, message",
    [
        ("* nothing\n", "no .subckt quad"),
        (".subckt quad G4A G4B S4 S5 D5A D5B NW VSS\nXQ4A G4A G4A S4 NW p w=1u l=1u ng=1\n.ends\n",
         "0 Q5A and 0 Q5B"),
        (QUAD_NETLIST.replace("m=3", "m=x"), "unreadable multiplier"),
    ],
)
def test_bad_netlists_fail(text, message):
    with pytest.raises(QuadBenchError, match=message):
        qt.unit_counts(text)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda t: t.replace("pt_p50n_ia = ", "pt_p50n_ia = abc"), "unparsed bench line"),
        (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("pt_p75h_vdd")), "no value for p75h vdd"),
        (lambda t: t + "pt_p50n_ia = 1e-7\n", "printed twice"),
        (lambda t: t + "pt_p99n_ia = 1e-7\n", "unknown point"),
        (lambda t: t + "pt_p50n_iq = 1e-7\n", "unknown point or quantity"),
        (lambda t: "", "no value for p25l ia"),
    ],
)
def test_garbled_bench_output_fails(edit, message):
    with pytest.raises(QuadBenchError, match=message):
        qt.read_points(edit(bench_log()))


def test_non_positive_tail_fails():
    with pytest.raises(QuadBenchError, match="not positive"):
        run_figures(bench_log(it=0.0))


def test_command_line(tmp_path, capsys):
    (tmp_path / "run.log").write_text(bench_log({"p50n": 0.41}))
    (tmp_path / "quad.spice").write_text(QUAD_NETLIST)
    assert qt.main(["--schematic", str(tmp_path / "quad.spice"), "--log", str(tmp_path / "run.log")]) == 0
    out = capsys.readouterr().out
    assert "x_err_pts = 1\n" in out
    assert "lambda_units = 0.666667" in out


def test_command_line_fails_on_a_missing_log(tmp_path, capsys, monkeypatch):
    (tmp_path / "quad.spice").write_text(QUAD_NETLIST)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert qt.main(["--schematic", str(tmp_path / "quad.spice")]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert qt.main(["--schematic", str(tmp_path / "quad.spice")]) == 1
    err = capsys.readouterr().err
    assert "nothing to read" in err and "no file" in err
