import math
import pathlib
import re

import pytest

from merloom import quad_transfer as qt
from merloom.quad_transfer import QuadBenchError

ROOT = pathlib.Path(__file__).resolve().parents[2]
I0 = 1e-6
GM_ID = 30.0

# A quad whose A side is 9 um fixed plus groups of 1, 2, 4 and 8 um, over a 12 um B side:
# lambda(code) = (9 + code) / 12.
NETLIST = """* small quad
.subckt quad VDD VSS G4A G4B S4 S5 D5A D5B LAM0 LAM1 LAM2 LAM3
XQ4A_0 G4A G4A S4 S4 sg13_lv_pmos w=4u l=1u ng=2 m=1
XQ5A_0 D5A G4A S5 S4 sg13_lv_pmos w=4u l=1u ng=2 m=2
XQ5A_SEG0 D5A G4A S5 S4 sg13_lv_pmos w=1u l=1u ng=1 m=1
XQ5A_LAM0 D5A SG0 S5 S4 sg13_lv_pmos w=1u l=1u ng=1 m=1
XQ5A_LAM1 D5A SG1 S5 S4 sg13_lv_pmos w=2u l=1u ng=2 m=1
XQ5A_LAM2 D5A SG2 S5 S4 sg13_lv_pmos w=2u l=1u ng=2 m=2
XQ5A_LAM3 D5A SG3 S5 S4 sg13_lv_pmos w=8e-6 l=1e-6 ng=8 m=1
XQ5B_0 D5B G4B S5 S4 sg13_lv_pmos w=4u l=1u ng=2 m=3
XQ4B_0 G4B G4B S4 S4 sg13_lv_pmos w=4u l=1u ng=2 m=1
XPU0 SG0 LAM0 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XLR1 VDD S4 VSS rppd w=0.5u l=24u b=0 m=1
.ends quad
"""
LAMBDAS = {code: (9 + code) / 12 for code in range(16)}


def point(code, level, v, x=None, **given):
    """One point on the law: the sources as named, diodes at gm/Id GM_ID, the lift 0.3 V times the level."""
    if x is None:
        x = qt.law(LAMBDAS[code], v)
    it = qt.TAIL_GAIN * level * I0
    vs4 = 1.2 - 0.3 * level
    values = {"code": code, "level": level, "v": v, "i0": I0, "iga": 2 * v * level * I0,
              "igb": 2 * (1 - v) * level * I0, "ia": x * it, "ib": (1 - x) * it, "it": it, "vsup": 1.2,
              "vs4": vs4, "vs5": vs4 - 0.01, "vg4a": vs4 - 0.6 - math.log(2 * v * level) / GM_ID,
              "vg4b": vs4 - 0.6 - math.log(2 * (1 - v) * level) / GM_ID, "vd5a": 0.3, "vd5b": 0.3}
    values.update(given)
    return values


def table(changes=None, drop=(), extra=()):
    """The deck's printed table, every point on the law; changes maps a point key to its own values."""
    changes = changes or {}
    expected = qt.expected_points()
    rows = [(index, point(*key, **changes.get(key, {}))) for index, key in enumerate(expected) if key not in drop]
    rows += [(len(expected) + n, values) for n, values in enumerate(extra)]
    rule = "-" * 120
    lines = ["quad points", rule, "Index   " + "".join(f"{name:<16}" for name in qt.COLUMNS), rule]
    for index, values in rows:
        lines.append("\t".join([str(index)] + [f"{values[name]:.10e}" for name in qt.COLUMNS]) + "\t")
    return "\n".join(["Circuit: quad bench", ""] + lines + ["Note: Simulation executed from .control section"]) + "\n"


def run_figures(text, lambdas=None):
    return qt.figures(qt.read_points(text), lambdas or LAMBDAS)


def key(code, level, v):
    return qt.point_key(code, level, v)


# LAW AND LAMBDA
def test_law_at_half_is_0_4():
    # (2/3 * 0.5) / (1 - 1/3 * 0.5) = (1/3) / (5/6) = 0.4
    assert qt.law(2 / 3, 0.5) == pytest.approx(0.4, abs=1e-12)
    assert qt.law(2 / 3, 0.25) == pytest.approx(2 / 11, abs=1e-12)
    assert qt.law(2 / 3, 0.75) == pytest.approx(2 / 3, abs=1e-12)


@pytest.mark.parametrize("x, lam", [(0.4, 2 / 3), (0.41, 0.41 / 0.59), (0.5, 1.0)])
def test_lambda_at_half_is_x_over_one_minus_x(x, lam):
    # x = 0.41: 0.41 / 0.59 = 0.694915
    result = run_figures(table({key(12, 1.0, 0.5): {"x": x}}))
    assert result["lambda_code12"][0] == pytest.approx(lam, rel=1e-9)
    assert result["lambda_code11"][0] == pytest.approx(LAMBDAS[11], rel=1e-9)


def test_lambda_at_the_other_levels():
    result = run_figures(table({key(15, 1.1, 0.5): {"x": 0.41}, key(0, 0.9, 0.5): {"x": 0.5}}))
    assert result["lambda_code15_level110"] == (pytest.approx(0.41 / 0.59, rel=1e-9), key(15, 1.1, 0.5))
    assert result["lambda_code0_level090"][0] == pytest.approx(1.0, rel=1e-9)
    assert result["lambda_code15_level090"][0] == pytest.approx(LAMBDAS[15], rel=1e-9)
    assert result["lambda_code15"][0] == pytest.approx(LAMBDAS[15], rel=1e-9)


def test_drawn_lambda_per_code():
    lambdas = qt.drawn_lambda(NETLIST)
    assert lambdas[0] == pytest.approx(0.75)
    assert lambdas[5] == pytest.approx(14 / 12)
    assert lambdas[15] == pytest.approx(2.0)
    assert lambdas == pytest.approx(LAMBDAS)


def test_series_devices_add_as_resistors():
    # LAM0 as two 2 um / 1 um devices in series: W/L 1 as before; LAM1 as 4 of 8 um / 1 um in series: 2.
    text = NETLIST.replace("XQ5A_LAM0 D5A SG0 S5 S4 sg13_lv_pmos w=1u l=1u ng=1 m=1",
                           "XQ5A_LAM0_0 N1 SG0 S5 S4 sg13_lv_pmos w=2u l=1u ng=1 m=1\n"
                           "XQ5A_LAM0_1 D5A SG0 N1 S4 sg13_lv_pmos w=2u l=1u ng=1 m=1")
    text = text.replace("XQ5A_LAM1 D5A SG1 S5 S4 sg13_lv_pmos w=2u l=1u ng=2 m=1",
                        "\n".join(f"XQ5A_LAM1_{k} {'D5A' if k == 3 else f'M{k + 1}'} SG1 {'S5' if k == 0 else f'M{k}'} S4 "
                                   "sg13_lv_pmos w=8u l=1u ng=1 m=1" for k in range(4)))
    assert qt.drawn_lambda(text) == pytest.approx(LAMBDAS)
    # the same chain read as one device per net would give LAM1 8 / 1 + 8 / 1 ... : a factor of 16 off
    assert qt.drawn_lambda(text)[2] == pytest.approx(11 / 12)


def test_drawn_lambda_of_the_gallery_quad():
    netlist = ROOT / "build" / "spice" / "quad.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"no {netlist}: run `make views` first")
    lambdas = qt.drawn_lambda(netlist.read_text())
    assert lambdas == pytest.approx({code: (24 + code) / 48 for code in range(16)})
    assert lambdas[qt.NOMINAL_CODE] == pytest.approx(2 / 3)


@pytest.mark.parametrize(
    "text, message",
    [
        ("* nothing\n", "no .subckt quad"),
        (NETLIST.replace("XQ5B_0 D5B", "XQ5B_0 DX"), "never reaches D5A or D5B"),
        (NETLIST.replace("XQ5B_0 D5B G4B S5", "XQ5B_0 D5B G4B S9"), "0 to D5B"),
        (NETLIST.replace("XQ5A_LAM0 D5A SG0 S5", "XQ5A_LAM0 N1 SG0 S5"), "never reaches D5A or D5B"),
        (NETLIST.replace("w=8e-6 l=1e-6", "w=8e-6 l=2e-6"), "differ in l"),
        (NETLIST.replace("D5A SG2", "D5A G4A").replace("D5A SG3", "D5A G4A"), "no LAM group on SG2, SG3"),
        (NETLIST.replace("D5A SG1", "D5A LAMB1"), "gate on LAMB1"),
        (NETLIST.replace("D5B G4B", "D5B G4A"), "gate off G4B"),
        (NETLIST.replace("w=2u l=1u ng=2 m=2", "w=2x l=1u ng=2 m=2"), "unreadable value '2x'"),
        (NETLIST.replace("m=3", "m=three"), "unreadable value 'three'"),
        (NETLIST.replace("XQ5A_0 D5A G4A S5 S4 sg13_lv_pmos w=4u", "XQ5A_0 D5A G4A S5 S4 sg13_lv_pmos 4u"), "unreadable parameter"),
        (NETLIST.replace("XQ5A_SEG0 D5A G4A S5 S4 sg13_lv_pmos w=1u ", "XQ5A_SEG0 D5A G4A S5 S4 sg13_lv_pmos "), "has no w"),
        (NETLIST.replace("XQ5B_0 D5B G4B S5 S4 sg13_lv_pmos", "XQ5B_0 D5B G4B S5 S4 sg13_lv_nmos"), "not sg13_lv_pmos"),
    ],
)
def test_bad_netlists_fail(text, message):
    with pytest.raises(QuadBenchError, match=message):
        qt.drawn_lambda(text)


# TRANSFER ERROR
@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_one_point_off_by_0_01_gives_1_0_point(offset):
    x = qt.law(LAMBDAS[8], 0.5) + offset
    worst = run_figures(table({key(8, 1.0, 0.5): {"x": x}}))["x_err_pts"]
    assert worst == (pytest.approx(1.0, abs=1e-6), key(8, 1.0, 0.5))


def test_just_past_the_limit_reads_past_it():
    x = qt.law(LAMBDAS[8], 0.75) + 0.0101
    worst = run_figures(table({key(8, 1.1, 0.75): {"x": x}}))["x_err_pts"][0]
    assert worst == pytest.approx(1.01, abs=1e-6) and worst > 1.0


@pytest.mark.parametrize("first, second", [((8, 0.9, 0.25), (8, 1.1, 0.75)), ((8, 1.1, 0.75), (8, 0.9, 0.25))])
def test_worst_point_is_the_largest_error_in_either_order(first, second):
    changes = {key(*first): {"x": qt.law(LAMBDAS[8], first[2]) + 0.003},
               key(*second): {"x": qt.law(LAMBDAS[8], second[2]) - 0.007}}
    assert run_figures(table(changes))["x_err_pts"] == (pytest.approx(0.7, abs=1e-6), key(*second))


def test_the_row_takes_its_three_v_and_the_span_all_nine():
    # An error at v = 0.82 or at another code is no part of the locked row.
    changes = {key(8, 1.0, 0.82): {"x": qt.law(LAMBDAS[8], 0.82) + 0.02},
               key(15, 1.0, 0.5): {"x": 0.9}}
    result = run_figures(table(changes))
    assert result["x_err_pts"][0] == pytest.approx(0.0, abs=1e-6)
    assert result["x_err_span_pts"] == (pytest.approx(2.0, abs=1e-6), key(8, 1.0, 0.82))


def test_x_is_over_the_tail_so_lost_current_counts():
    # Drain currents 1 % under the tail at v = 0.5: the row reads 1 % of x (x = 17/29 at lambda 17/12).
    it = qt.TAIL_GAIN * I0
    x = qt.law(LAMBDAS[8], 0.5)
    result = run_figures(table({key(8, 1.0, 0.5): {"ia": 0.99 * x * it}}))
    assert result["x_err_pts"][0] == pytest.approx(100 * 0.01 * x, abs=1e-6)


# LEAST AND GREATEST
@pytest.mark.parametrize("low, high", [((0, 0.9, 0.18), (15, 1.1, 0.82)), ((15, 1.1, 0.82), (0, 0.9, 0.18))])
def test_lift_and_tail_take_the_least_and_greatest_point(low, high):
    changes = {key(*low): {"vs4": 1.2 - 0.2, "vs5": 1.2 - 0.15},
               key(*high): {"vs4": 1.2 - 0.4, "vs5": 1.2 - 0.45}}
    result = run_figures(table(changes))
    assert result["lift_min_v"] == (pytest.approx(0.2), key(*low))
    assert result["lift_max_v"] == (pytest.approx(0.4), key(*high))
    assert result["tail_v_min_v"] == (pytest.approx(0.15), key(*low))
    assert result["tail_v_max_v"] == (pytest.approx(0.45), key(*high))


@pytest.mark.parametrize("a_side", [True, False])
def test_g4_min_takes_either_gate(a_side):
    node = "vg4a" if a_side else "vg4b"
    place = key(0, 1.1, 0.82) if a_side else key(15, 0.9, 0.18)
    result = run_figures(table({place: {node: 0.2}}))
    assert result["g4_min_v"] == (pytest.approx(0.2), place)


@pytest.mark.parametrize("drains", [(0.5, 0.2), (0.2, 0.5)])
def test_q5_vsd_takes_the_higher_drain_in_either_order(drains):
    place = key(8, 1.0, 0.34)
    vs5 = point(*place)["vs5"]
    result = run_figures(table({place: {"vd5a": drains[0], "vd5b": drains[1]}}))
    assert result["q5_vsd_min_v"] == (pytest.approx(vs5 - 0.5), place)


def test_diode_gm_id_from_two_levels():
    assert run_figures(table())["diode_gm_id"][0] == pytest.approx(GM_ID, rel=1e-6)


def test_the_least_and_greatest_helpers_in_both_orders():
    points = {"a": {"q": 1.0}, "b": {"q": 3.0}}
    swapped = {"b": {"q": 3.0}, "a": {"q": 1.0}}
    for given in (points, swapped):
        assert qt.least(given, lambda p: p["q"]) == (1.0, "a")
        assert qt.greatest(given, lambda p: p["q"]) == (3.0, "b")


# BAD DECK OUTPUT
def renumbered(text):
    """The table's rows numbered afresh, as ngspice would print a shorter table."""
    count = iter(range(10_000))
    return re.sub(r"(?m)^\d+\t", lambda _: f"{next(count)}\t", text)


@pytest.mark.parametrize(
    "text, message",
    [
        (renumbered(table(drop={key(9, 1.0, 0.5)})), "no point code 9 level 1.0 v 0.5"),
        (table(drop={key(9, 1.0, 0.5)}), "row 89 where row 88 was due"),
        (table().replace("1.0000000000e-06", "1.00000x0000e-06", 1), "reads '1.00000x0000e-06'"),
        (table().replace("1.0000000000e-06", "nan", 1), "reads 'nan'"),
        (table().replace("Index   code", "Index   kode"), "columns are"),
        ("Circuit: quad bench\nno table\n", "0 point tables"),
        (table() + table(), "2 point tables"),
        (renumbered(table(extra=[point(8, 1.0, 0.5)])), "printed twice"),
        (renumbered(table(extra=[point(3, 0.9, 0.5)])), "unexpected point code 3"),
        (re.sub(r"(?m)^(80\t.*)\t[^\t]+\t$", r"\1", table()), "row 80 has 15 values"),
    ],
)
def test_garbled_bench_output_fails(text, message):
    with pytest.raises(QuadBenchError, match=re.escape(message)):
        qt.read_points(text)


@pytest.mark.parametrize(
    "given, message",
    [
        ({"iga": 1.0e-6, "igb": 1.0e-6}, "v 0.5, not 0.25"),
        ({"it": 2.0 * I0}, "tail level 0.8, not 1"),
        ({"iga": 0.25 * I0, "igb": 0.75 * I0}, "level 0.5, not 1"),
        ({"it": 0.0}, "not positive"),
    ],
)
def test_sources_off_their_point_fail(given, message):
    # A failed alter leaves the sources at the last point's values.
    with pytest.raises(QuadBenchError, match=re.escape(message)):
        qt.read_points(table({key(8, 1.0, 0.25): given}))


def test_a_point_from_the_transient_fallback_fails():
    # as ngspice writes it, where the point's values still look like a solution
    fallback = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    text = table().replace("quad points", fallback + "quad points")
    with pytest.raises(QuadBenchError, match="transient fallback"):
        qt.read_points(text)
    assert qt.read_points(table().replace("quad points", "Note: Dynamic gmin stepping completed\nquad points"))


def test_x_outside_0_to_1_fails():
    with pytest.raises(QuadBenchError, match="outside 0 to 1"):
        run_figures(table({key(4, 1.0, 0.5): {"x": 1.0}}))


# THE DECK
def test_the_deck_steps_the_points_that_the_script_expects():
    deck = (ROOT / "benches" / "quad.sp").read_text()
    assert int(re.search(r"let npoint = (\d+)", deck).group(1)) == len(qt.expected_points())
    lists = [words.split() for words in re.findall(r"(?m)^\s*foreach \w+ (.*)$", deck)]
    assert [float(v) for v in lists[2]] == list(qt.SPAN)
    assert [float(s) for s in lists[1]] == list(qt.LEVELS)
    assert [int(c) for c in lists[0]] == list(qt.TRANSFER_CODES)
    assert sorted(int(c) for c in lists[0] + lists[3]) == list(range(16))
    assert [float(s) for s in lists[4]] == list(qt.GM_LEVELS)
    columns = re.search(r"(?m)^print (.*)$", deck).group(1).split()
    assert tuple(columns) == qt.COLUMNS
    # S4 and S5 start at the lift's design value; from a cold start two samples of 60 found no point
    assert re.search(r"(?m)^\.nodeset v\(s4\)=\{vdd - vref/2\} v\(s5\)=\{vdd - vref/2\}$", deck)


# COMMAND LINE
def test_command_line(tmp_path, capsys):
    (tmp_path / "run.log").write_text(table({key(8, 1.0, 0.5): {"x": qt.law(LAMBDAS[8], 0.5) + 0.01}}))
    (tmp_path / "quad.spice").write_text(NETLIST)
    assert qt.main(["--schematic", str(tmp_path / "quad.spice"), "--log", str(tmp_path / "run.log")]) == 0
    out = capsys.readouterr().out
    assert "x_err_pts = 1\n" in out
    assert "lambda_code0 = 0.75\n" in out
    assert "diode_gm_id = 30\n" in out
    assert "* x_err_pts at code 8, level 1, v 0.5" in out


@pytest.mark.parametrize("missing", ["log", "netlist"])
def test_command_line_fails_on_a_missing_file(tmp_path, capsys, missing):
    if missing != "log":
        (tmp_path / "run.log").write_text(table())
    if missing != "netlist":
        (tmp_path / "quad.spice").write_text(NETLIST)
    assert qt.main(["--schematic", str(tmp_path / "quad.spice"), "--log", str(tmp_path / "run.log")]) == 1
    assert "no file" in capsys.readouterr().err


def test_command_line_fails_on_a_garbled_netlist(tmp_path, capsys):
    (tmp_path / "run.log").write_text(table())
    (tmp_path / "quad.spice").write_text(NETLIST.replace("m=3", "m=?"))
    assert qt.main(["--schematic", str(tmp_path / "quad.spice"), "--log", str(tmp_path / "run.log")]) == 1
    assert "unreadable value" in capsys.readouterr().err


def test_command_line_without_a_log_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "quad.spice").write_text(NETLIST)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert qt.main(["--schematic", str(tmp_path / "quad.spice")]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert qt.main(["--schematic", str(tmp_path / "quad.spice")]) == 1
    err = capsys.readouterr().err
    assert "nothing to read" in err and "no file" in err
