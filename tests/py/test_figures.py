"""The figure arithmetic of python/merloom/figures.py: limits, worst-point order, bad input."""
import math

import pytest

from merloom.figures import FigureError, figures, lin_ok, read_sweep

V = [0.45 + 0.0375 * i for i in range(9)]


def sweep(f):
    return list(zip(V, f))


def line(i):
    return 140e6 + 5e6 * i  # centre 160 MHz at i = 4


def test_lin_ok_just_at_and_past_the_limit():
    assert lin_ok(0.5) == 1
    assert lin_ok(0.5 + 1e-9) == 0
    assert lin_ok(0.0) == 1
    with pytest.raises(FigureError):
        lin_ok(float("nan"))


def test_hand_calculation_of_a_bowed_sweep():
    # A straight line with 0.8 MHz added at the centre: 0.8 / 160.8 of centre, 20 MHz / 160.8 each side.
    f = [line(i) for i in range(9)]
    f[4] += 0.8e6
    fig = figures(sweep(f))
    assert math.isclose(fig["lin_err_pct"], 100 * 0.8 / 160.8, rel_tol=1e-12)
    assert math.isclose(fig["tune_up_pct"], 100 * (180 - 160.8) / 160.8, rel_tol=1e-12)
    assert math.isclose(fig["tune_down_pct"], 100 * (160.8 - 140) / 160.8, rel_tol=1e-12)
    assert fig["lin_ok"] == 1


@pytest.mark.parametrize("worst", [1, 7])
def test_worst_point_first_or_last(worst):
    f = [line(i) for i in range(9)]
    f[worst] -= 1.2e6
    f[8 - worst] += 0.4e6
    fig = figures(sweep(f))
    assert math.isclose(fig["lin_err_pct"], 100 * 1.2 / 160, rel_tol=1e-12)
    assert fig["lin_ok"] == 0


def test_tune_in_both_senses():
    rising = [line(i) for i in range(9)]
    falling = list(reversed(rising))
    a, b = figures(sweep(rising)), figures(sweep(falling))
    assert a["tune_up_pct"] == b["tune_up_pct"] == pytest.approx(12.5)
    assert a["tune_down_pct"] == b["tune_down_pct"] == pytest.approx(12.5)


def test_points_in_any_order():
    f = [line(i) for i in range(9)]
    assert figures(list(reversed(sweep(f)))) == figures(sweep(f))


def test_missing_point_fails():
    f = [line(i) for i in range(9)]
    with pytest.raises(FigureError, match="8 points"):
        figures(sweep(f)[:-1])


def test_misplaced_point_fails():
    pts = sweep([line(i) for i in range(9)])
    pts[3] = (pts[3][0] + 0.01, pts[3][1])
    with pytest.raises(FigureError, match="point 3"):
        figures(pts)


def test_garbled_number_fails():
    with pytest.raises(FigureError, match="not a number"):
        read_sweep("0.45 1.40e8\n0.4875 1.45e8x\n")
    with pytest.raises(FigureError, match="expected"):
        read_sweep("0.45\n")
    with pytest.raises(FigureError, match="not finite"):
        figures(sweep([line(i) for i in range(8)] + [float("nan")]))


def test_read_sweep_skips_comments():
    text = "# V f\n" + "\n".join(f"{v} {line(i)}  # point {i}" for i, v in enumerate(V))
    assert figures(read_sweep(text))["tune_up_pct"] == pytest.approx(12.5)
