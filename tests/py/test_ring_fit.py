import pytest

from merloom import ring_fit as rf
from merloom.ring_fit import RingBenchError

T_MIN, T_INT = 2.688e-9, 1.344e-9
STEP = 20e-12


def f_of_x(x, t_min=T_MIN, t_int=T_INT):
    return 1 / (2 * (t_min + x * t_int))


def rises(f, jitter=None):
    """17 rising crossings at 1/f apart, the first 4 periods longer as after a kick."""
    jitter = jitter or {}
    out, t = [], 1e-10
    for k in range(rf.RISES):
        out.append(t)
        t += (1 + (0.3 / (k + 1) if k < 4 else 0) + jitter.get(k, 0)) / f
    return out


def bench_log(fs=None, codes=None, idd=None, tails=None, drop=None, extra=(), order=None, maxstep=STEP, late=None):
    fs = fs or [f_of_x(x) for x in rf.XS]
    codes = codes or {0: f_of_x(0.4) / 1.017 ** 8, 15: f_of_x(0.4) * 1.017 ** 7}
    idd = idd or {}
    late = late or {}
    tails = tails or {}
    points = [(x, 8, f) for x, f in zip(rf.XS, fs)] + [(0.40, c, codes[c]) for c in rf.FC_CODES]
    if order:
        points = [points[i] for i in order]
    lines = ["Circuit: * ring at tt", f"maxstep = {maxstep:g}"]
    for p, (x, code, f) in enumerate(points):
        lines += [f"pt{p}_x = {x}", f"pt{p}_code = {code}"]
        lines += [f"pt{p}_r{k + 1} = {t:.12g}" for k, t in enumerate(rises(f, late.get(p)))]
        lines += [f"pt{p}_idd = {idd.get(p, 1e-4):g}", f"pt{p}_temin = {tails.get((p, 'e'), 0.6):g}", f"pt{p}_tlmin = {tails.get((p, 'l'), 0.6):g}"]
    lines += list(extra)
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def figures(text):
    return rf.figures(*rf.read_log(text))


def test_hand_case_returns_t_min_and_t_int():
    r = figures(bench_log())
    assert r["t_min_ns"][0] == pytest.approx(2.688, rel=1e-6)
    assert r["t_int_ns"][0] == pytest.approx(1.344, rel=1e-6)
    assert r["lambda_opt"][0] == pytest.approx(2 / 3, rel=1e-6)
    assert r["fit_err_pct"][0] == pytest.approx(0, abs=1e-6)
    assert r["f_x0400_mhz"][0] == pytest.approx(155.0, rel=1e-4)
    assert r["f_fc8_mhz"][0] == r["f_x0400_mhz"][0]
    assert r["f_fc15_mhz"][0] / r["f_fc0_mhz"][0] == pytest.approx(1.017 ** 15, rel=1e-9)
    assert r["settle_periods"][0] == 4


def test_a_bent_point_gives_the_worst_residual_where_it_is():
    fs = [f_of_x(x) for x in rf.XS]
    fs[1] *= 1.01
    r = figures(bench_log(fs))
    assert "x 0.25" in r["fit_err_pct"][1]
    assert r["fit_err_pct"][0] > 0.5
    fs = [f_of_x(x) for x in rf.XS]
    fs[3] *= 1.01
    assert "x 0.55" in figures(bench_log(fs))["fit_err_pct"][1]


def test_swapped_x_points_fail():
    with pytest.raises(RingBenchError, match="point 1 is x 0.4"):
        figures(bench_log(order=[0, 2, 1, 3, 4, 5, 6]))
    with pytest.raises(RingBenchError, match="point 5 is x 0.4 at code 15"):
        figures(bench_log(order=[0, 1, 2, 3, 4, 6, 5]))


def test_a_missing_point_or_quantity_fails():
    with pytest.raises(RingBenchError, match="points"):
        rf.read_log(bench_log(drop="pt6_"))
    with pytest.raises(RingBenchError, match="point 2: no value for r19"):
        rf.read_log(bench_log(drop="pt2_r19 "))
    with pytest.raises(RingBenchError, match="no maxstep"):
        rf.read_log(bench_log(drop="maxstep"))


def test_too_few_crossings_are_refused():
    with pytest.raises(RingBenchError, match="18 crossings"):
        rf.frequency(rises(155e6)[:18], STEP)
    assert rf.frequency(rises(155e6), STEP)[0] == pytest.approx(155e6, rel=1e-9)


def test_a_step_just_past_t_over_200_fails():
    period = 1 / 155e6
    rf.frequency(rises(155e6), period / 200 * 0.999)
    with pytest.raises(RingBenchError, match="T/200"):
        rf.frequency(rises(155e6), period / 200 * 1.001)


def test_settling_past_the_window_start_fails():
    slow = {k: 2e-4 for k in range(4, 11)}
    with pytest.raises(RingBenchError, match="settles only after 11"):
        rf.frequency(rises(155e6, slow), STEP)
    del slow[10]
    assert rf.frequency(rises(155e6, slow), STEP)[1] == 10


def test_garbled_lines_fail():
    for line in ("pt3_r4 = 1.2.3", "pt3_r4 = ", "pt3_speed = 1", "maxstep = fast"):
        with pytest.raises(RingBenchError, match="unparsed|unknown"):
            rf.read_log(bench_log(extra=[line]))
    with pytest.raises(RingBenchError, match="printed twice"):
        rf.read_log(bench_log(extra=["pt0_idd = 1e-4"]))


def test_worst_supply_and_tail_in_both_orders():
    r = figures(bench_log(idd={1: 1.2e-4, 5: 1.1e-4}))
    assert r["idd_ua"] == (pytest.approx(120), "point 1, average over the window")
    r = figures(bench_log(idd={1: 1.1e-4, 5: 1.2e-4}))
    assert r["idd_ua"][1].startswith("point 5")
    r = figures(bench_log(tails={(2, "e"): 0.2, (4, "l"): 0.3}))
    assert r["tail_min_v"] == (pytest.approx(0.2), "point 2, early tail of stage 1")
    r = figures(bench_log(tails={(2, "e"): 0.3, (4, "l"): 0.2}))
    assert r["tail_min_v"] == (pytest.approx(0.2), "point 4, late tail of stage 1")


def test_slowest_settling_point_in_both_orders():
    six, seven = {4: 2e-4, 5: 2e-4}, {4: 2e-4, 5: 2e-4, 6: 2e-4}
    r = figures(bench_log(late={1: six, 6: seven}))
    assert r["settle_periods"] == (7, "point 6, periods until within 0.01 %")
    r = figures(bench_log(late={1: seven, 6: six}))
    assert r["settle_periods"] == (7, "point 1, periods until within 0.01 %")


def test_fit_needs_matching_points():
    with pytest.raises(RingBenchError, match="5 points of x and 4 of f"):
        rf.fit(list(rf.XS), [f_of_x(x) for x in rf.XS[:4]])
