import pathlib
import re

import pytest

from merloom import ctl_linearity as cl
from merloom.ctl_linearity import CtlBenchError
from merloom.quad_transfer import drawn_lambda

ROOT = pathlib.Path(__file__).resolve().parents[2]
DEVICES = ("xconv.xma.nsg13_lv_nmos", "xconv.xia.nsg13_lv_pmos")


def x_of_f(f):
    """Inverse of eqn. 2 at the design point: f = 1 / (1 + x / 2)."""
    return 2 * (1 / f - 1)


CENTRE = 0.84  # f at the centre of f_line, x = 0.381


def f_line(bump=None):
    """f at 9 points on a line from x = 0.174 to 0.632, plus bump[i] at point i."""
    bump = bump or {}
    return [0.92 - 0.02 * i + bump.get(i, 0.0) for i in range(9)]


def bench_log(f_by_code=None, margins=None, pm=None, idd=None, drop=None, extra=(), nodes=None):
    """Deck output: every code on a straight f line unless f_by_code gives its f; 10 uA of tail."""
    f_by_code = f_by_code or {}
    nodes = nodes or {}
    margins = margins or {}
    pm = pm or {}
    idd = idd or {}
    lines = ["Circuit: * run at tt", ""]
    for c in cl.CODES:
        f = f_by_code.get(c, f_line())
        for p in cl.POINTS:
            x = x_of_f(f[p])
            values = {"vctl": 0.45 + 0.0375 * p, "il": x * 10e-6, "ie": (1 - x) * 10e-6, "idd": idd.get((c, p), 50e-6),
                      "lift": 0.3, "gfoura": 0.4, "gfourb": 0.4, "tail": 0.3}
            values.update(nodes.get((c, p), {}))
            lines += [f"pt_c{c}_p{p}_{q} = {values[q]:.12g}" for q in cl.QUANTITIES]
            for d in DEVICES:
                lines.append(f"mg_c{c}_p{p}_{d} = {margins.get((c, p, d), 0.1):.9g}")
    for m in cl.AC_MODES:
        for p in cl.AC_POINTS:
            lines.append(f"ac_{m}_p{p}_pm = {pm.get((m, p), 60.0):.9g}")
            lines.append(f"ac_{m}_p{p}_fu = 1e6")
            lines.append(f"ac_{m}_p{p}_t0_db = 30")
    lines += list(extra)
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def figures(text):
    return cl.figures(*cl.read_log(text))


def test_a_straight_f_line_has_no_error():
    r = figures(bench_log())
    for code_suffix in ("", "_lam0", "_lam15"):
        assert r[f"odd_err_pct{code_suffix}"][0] == pytest.approx(0, abs=1e-9)
        assert r[f"lin_err_pct{code_suffix}"][0] == pytest.approx(0, abs=1e-9)


def test_hand_case_odd_and_even_bumps():
    # A bump of +a at point 1 and -a at point 7 is wholly odd: odd = total = 100 a / f(centre).
    a = 3e-4 * CENTRE
    r = figures(bench_log({8: f_line({1: a, 7: -a})}))
    assert r["odd_err_pct"][0] == pytest.approx(0.03, rel=1e-6)
    assert r["lin_err_pct"][0] == pytest.approx(0.03, rel=1e-6)
    assert "VCTL 0.4875 V" in r["odd_err_pct"][1]
    # The same bump at both points is wholly even: odd 0, total 100 a.
    r = figures(bench_log({8: f_line({1: a, 7: a})}))
    assert r["odd_err_pct"][0] == pytest.approx(0, abs=1e-9)
    assert r["lin_err_pct"][0] == pytest.approx(0.03, rel=1e-6)
    # One bump alone: half of it odd, half even, all of it total.
    r = figures(bench_log({8: f_line({2: a})}))
    assert r["odd_err_pct"][0] == pytest.approx(0.015, rel=1e-6)
    assert r["lin_err_pct"][0] == pytest.approx(0.03, rel=1e-6)


def test_just_past_and_just_inside_the_row():
    a, b = 5.01e-4 * CENTRE, 4.99e-4 * CENTRE
    past = figures(bench_log({8: f_line({3: a, 5: -a})}))["odd_err_pct"][0]
    inside = figures(bench_log({8: f_line({3: b, 5: -b})}))["odd_err_pct"][0]
    assert past > 0.05 > inside
    assert past == pytest.approx(0.0501, rel=1e-6)


def test_the_end_line_ignores_a_slope_and_an_end_shift():
    # A line of another slope through other ends leaves no error; only points off the line count.
    f = [0.95 - 0.025 * i for i in range(9)]
    r = figures(bench_log({8: f}))
    assert r["lin_err_pct"][0] == pytest.approx(0, abs=1e-9)


def test_codes_are_kept_apart():
    a = 2e-4 * CENTRE
    r = figures(bench_log({0: f_line({1: a, 7: -a}), 15: f_line({2: 2 * a, 6: -2 * a})}))
    assert r["odd_err_pct"][0] == pytest.approx(0, abs=1e-9)
    assert r["odd_err_pct_lam0"][0] == pytest.approx(0.02, rel=1e-6)
    assert r["odd_err_pct_lam15"][0] == pytest.approx(0.04, rel=1e-6)


def test_v_span_inverts_eqn_8_at_the_nominal_code():
    lam = cl.lam(8)
    v = [0.2 + 0.075 * i for i in range(9)]
    xs = [lam * vi / (1 + (lam - 1) * vi) for vi in v]
    r = figures(bench_log({8: [1 / (1 + x / 2) for x in xs]}))
    assert r["v_span"][0] == pytest.approx(0.6, rel=1e-6)
    assert cl.lam(8) == pytest.approx(2 / 3)


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)])
def test_least_margin_in_either_order(first, second):
    margins = {(8, 4, DEVICES[0]): first, (0, 8, DEVICES[1]): second}
    value, where = figures(bench_log(margins=margins))["margin_min_v"]
    assert value == pytest.approx(0.02)
    assert where == (f"{DEVICES[1]}, code 0, point 8" if second < first else f"{DEVICES[0]}, code 8, point 4")


@pytest.mark.parametrize("cm, dm", [(50.0, 48.0), (48.0, 50.0)])
def test_least_phase_margin_in_either_order(cm, dm):
    value, where = figures(bench_log(pm={("cm", 4): cm, ("dm", 8): dm}))["pm_deg"]
    assert value == 48.0
    assert where.startswith("dm, point 8" if dm < cm else "cm, point 4")


@pytest.mark.parametrize("early, late", [(60e-6, 55e-6), (55e-6, 60e-6)])
def test_greatest_supply_current_in_either_order(early, late):
    value, _ = figures(bench_log(idd={(0, 1): early, (15, 7): late}))["idd_ua"]
    assert value == pytest.approx(60)


@pytest.mark.parametrize("a_side, b_side", [(0.35, 0.38), (0.38, 0.35)])
def test_least_diode_node_and_lift_extremes_in_either_order(a_side, b_side):
    nodes = {(0, 0): {"gfoura": a_side, "gfourb": b_side, "lift": 0.31}, (15, 8): {"lift": 0.29, "tail": 0.25}}
    r = figures(bench_log(nodes=nodes))
    assert r["g4_min_v"] == (0.35, "code 0, point 0")
    assert r["lift_min_v"] == (0.29, "code 15, point 8")
    assert r["lift_max_v"] == (0.31, "code 0, point 0")
    assert r["q5_tail_min_v"] == (0.25, "code 15, point 8")


@pytest.mark.parametrize("drop", ["pt_c8_p4_il", "pt_c0_p2_gfourb", "pt_c15_p8_vctl", "mg_c0_p3_", "ac_dm_p8_pm", "mg_"])
def test_a_missing_value_fails(drop):
    with pytest.raises(CtlBenchError, match="printed no value"):
        cl.read_log(bench_log(drop=drop))


@pytest.mark.parametrize("line", [
    "pt_c8_p4_il = 1.2.3",
    "pt_c8_p4_il = ",
    "pt_c8_p4_il 1e-6",
    "mg_c8_p4_xconv.xma = nan",
    "ac_cm_p4_pm = fast",
])
def test_a_garbled_line_fails(line):
    text = bench_log().replace(line.split(" ")[0] + " = ", "SKIP ", 1) + line + "\n"
    with pytest.raises(CtlBenchError, match="unparsed|printed no value"):
        cl.read_log(text)


def test_unknown_and_repeated_lines_fail():
    with pytest.raises(CtlBenchError, match="unknown"):
        cl.read_log(bench_log(extra=["pt_c3_p4_il = 1e-6"]))
    with pytest.raises(CtlBenchError, match="unknown"):
        cl.read_log(bench_log(extra=["ac_xm_p4_pm = 50"]))
    with pytest.raises(CtlBenchError, match="printed twice"):
        cl.read_log(bench_log(extra=["pt_c8_p4_il = 1e-6"]))


def test_bad_sweeps_and_currents_fail():
    text = bench_log().replace("pt_c8_p5_vctl = 0.6375", "pt_c8_p5_vctl = 0.64")
    with pytest.raises(CtlBenchError, match="9 equal rising steps"):
        figures(text)
    text = re.sub(r"pt_c0_p2_ie = \S+", "pt_c0_p2_ie = 0", bench_log())
    with pytest.raises(CtlBenchError, match="must both be positive"):
        figures(text)


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cl.main([]) == 1
    assert cl.main(["--log", str(tmp_path / "none.log")]) == 1
    log = tmp_path / "run.log"
    log.write_text(bench_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cl.main([]) == 0
    assert re.search(r"^odd_err_pct = \S+$", capsys.readouterr().out, re.M)


def test_every_margin_device_of_the_bench_is_in_the_schematic():
    deck = (ROOT / "benches/ctl.sp").read_text()
    listed = re.search(r"^\s*foreach dev (.*?)\n(?!\+)", deck, re.S | re.M)
    assert listed, "the bench has no margin list"
    devices = listed.group(1).replace("\\\n+", " ").split()
    schematic = (ROOT / "build/spice/ctl.spice").read_text()
    cells = {}
    current = None
    for line in schematic.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            model = [w for w in words[1:] if "=" not in w][-1]
            current[words[0].lower()] = model
    assert len(devices) > 30
    for path in devices:
        *instances, model_instance = path.split(".")
        cell = "ctl"
        for inst in instances[:-1]:
            cell = cells[cell][inst]
        model = cells[cell].get(instances[-1])
        assert model is not None, f"{path}: no {instances[-1]} in {cell}"
        assert model_instance == "n" + model, f"{path}: the device is a {model}"


def test_lambda_per_code_is_the_drawn_cells():
    netlist = ROOT / "build" / "spice" / "quad.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"no {netlist}: run `make views` first")
    drawn = drawn_lambda(netlist.read_text())
    assert [cl.lam(code) for code in range(16)] == pytest.approx([drawn[code] for code in range(16)])
