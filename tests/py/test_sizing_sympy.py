"""The sizing equations cross-checked with sympy.

f(v) is built here from eqns. 2 and 8 of "Interpolating ring VCO with V-to-f linearity compensation";
the crate writes eqn. 9 as the paper does. `merloom size --json` gives the crate's values on a fixed grid.
"""
import json
import os
import pathlib
import subprocess

import pytest
import sympy as sp

from merloom.figures import figures

ROOT = pathlib.Path(__file__).resolve().parents[2]
MERLOOM = os.environ.get("MERLOOM_BIN", str(ROOT / "build" / "target" / "debug" / "merloom"))

t_min, t_int, lam, v = sp.symbols("t_min t_int lambda v", positive=True)
x = lam * v / (1 + (lam - 1) * v)  # eqn. 8
f = 1 / (2 * (t_min + x * t_int))  # eqn. 2 with eqn. 8
lam_opt = t_min / (t_min + t_int)  # eqn. 11


@pytest.fixture(scope="module")
def report():
    out = subprocess.run([MERLOOM, "size", "--json"], capture_output=True, text=True, check=True, cwd=ROOT)
    return json.loads(out.stdout)


def test_curvature_vanishes_at_eqn11_lambda_only():
    d2 = sp.diff(f, v, 2)
    assert sp.simplify(d2.subs(lam, lam_opt)) == 0
    for delta in (sp.Rational(1, 1000), -sp.Rational(1, 1000)):
        off = sp.simplify(d2.subs(lam, lam_opt + delta))
        assert off != 0
        # And numerically, at t_min = 2 t_int, v = 1/2: not zero.
        assert abs(float(off.subs({t_min: 2, t_int: 1, v: sp.Rational(1, 2)}))) > 1e-6


def test_rust_grid_agrees_with_sympy(report):
    f_num = sp.lambdify((t_min, t_int, lam, v), f)
    x_num = sp.lambdify((lam, v), x)
    assert len(report["grid"]) == 420
    for p in report["grid"]:
        want_f = f_num(p["t_min"], p["t_int"], p["lambda"], p["v"])
        want_x = x_num(p["lambda"], p["v"])
        assert abs(p["f"] - want_f) <= 1e-12 * abs(want_f), p
        assert abs(p["x"] - want_x) <= 1e-12, p


def test_rust_lambda_is_eqn11(report):
    want = float(lam_opt.subs({t_min: report["t_min_ns"], t_int: report["t_int_ns"]}))
    assert abs(report["lambda_opt"] - want) <= 1e-12, "eqn. 11 lambda = t_min / (t_min + t_int)"


def test_json_carries_the_measured_corner_set(report):
    measured = report["measured"]
    assert measured["source"] == "doc/ring_corners.csv"
    corners = next(s for s in measured["sets"] if s["set"] == "corner")
    assert sorted(corners["runs"]) == sorted(["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"])
    assert report["vctl_v"] == [0.45, 0.60, 0.75]


def test_report_figures_agree_with_the_python_arithmetic(report):
    """A second computation of every LAM code's figures from the same equation."""
    tm, ti, span = report["t_min_ns"], report["t_int_ns"], report["v_half_span"]
    f_num = sp.lambdify((t_min, t_int, lam, v), f)
    for row in report["lam_codes"]:
        vs = [0.5 - span + 2 * span * i / 8 for i in range(9)]
        pts = [(0.45 + 0.0375 * i, f_num(tm, ti, row["lambda"], vs[i])) for i in range(9)]
        fig = figures(pts)
        for key in ("lin_err_pct", "tune_up_pct", "tune_down_pct"):
            assert abs(fig[key] - row[key]) <= 1e-9, (row["code"], key)


def test_least_squares_reading_is_0_62_pct_against_1_01_end_line():
    """Lesser finding of the plan's design review: lambda = 1 over v = 0.25..0.75, 9 points,
    is 0.62 % of centre against a least-squares line and 1.01 % against the end line."""
    import numpy as np

    f_num = sp.lambdify((t_min, t_int, lam, v), f)
    vs = np.linspace(0.25, 0.75, 9)
    fs = np.array([f_num(2.0, 1.0, 1.0, x) for x in vs])
    fit = np.polyval(np.polyfit(vs, fs, 1), vs)
    least_squares = 100 * np.max(np.abs(fs - fit)) / fs[4]
    assert abs(least_squares - 0.62) < 0.005
    end_line = figures([(0.45 + 0.0375 * i, fs[i]) for i in range(9)])["lin_err_pct"]
    assert abs(end_line - 1.01) < 0.005
