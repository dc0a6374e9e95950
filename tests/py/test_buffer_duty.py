import pytest

from merloom import buffer_duty as bd
from merloom.buffer_duty import BufferBenchError

VDD = 1.2


def square(period, high, cycles=8, edge=50e-12, start=1e-9):
    """Crossings of a trapezoid at 10, 50 and 90 %: 50 % rising at start + k period, falling `high`
    later, each edge `edge` long from 0 to VDD."""
    out = []
    for k in range(cycles):
        rise = start + k * period
        fall = rise + high
        for pct in (10, 50, 90):
            out.append((pct, "up", rise + (pct - 50) / 100 * edge))
            out.append((pct, "down", fall - (pct - 50) / 100 * edge))
    return out


def bench_log(cases, supplies=None, extra=()):
    lines = ["Circuit: * run at tt"]
    for c, crossings in enumerate(cases):
        lines.append(f"case c{c} f 175.15e6 swing 0.08 drop 0.055")
        lines += [f"edge c{c} {pct} {way} {t:.12g}" for pct, way, t in sorted(crossings, key=lambda x: x[2])]
        lines.append(f"supply c{c} {(supplies or {}).get(c, 50.0)}")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def run(text):
    return bd.figures(bd.read_log(text))


def value(lines, name):
    found = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, lines
    return float(found[0])


def test_hand_case():
    # period 6 ns, high 3.3 ns: 55 %; edges 50 ps from 0 to VDD, so 40 ps from 10 to 90 %
    lines = run(bench_log([square(6e-9, 3.3e-9)]))
    assert value(lines, "duty_min_pct") == pytest.approx(55.0)
    assert value(lines, "duty_max_pct") == pytest.approx(55.0)
    assert value(lines, "t_rise_ps") == pytest.approx(40.0)
    assert value(lines, "t_fall_ps") == pytest.approx(40.0)
    assert value(lines, "toggled") == 1


@pytest.mark.parametrize("share, inside", [(0.4499, False), (0.4501, True), (0.5499, True), (0.5501, False)])
def test_just_past_and_just_inside_the_row(share, inside):
    lines = run(bench_log([square(6e-9, share * 6e-9)]))
    d = value(lines, "duty_min_pct")
    assert d == pytest.approx(100 * share)
    assert (45 <= d <= 55) == inside


@pytest.mark.parametrize("first, second", [(0.47, 0.52), (0.52, 0.47)])
def test_least_and_greatest_in_either_order(first, second):
    lines = run(bench_log([square(6e-9, first * 6e-9), square(6e-9, second * 6e-9)]))
    assert value(lines, "duty_min_pct") == pytest.approx(47)
    assert value(lines, "duty_max_pct") == pytest.approx(52)
    low_case = "c0" if first < second else "c1"
    assert any(line.startswith(f"* duty_min_pct at {low_case}") for line in lines)


@pytest.mark.parametrize("first, second", [(40e-12, 90e-12), (90e-12, 40e-12)])
def test_slowest_edge_and_greatest_supply_in_either_order(first, second):
    lines = run(bench_log([square(6e-9, 3e-9, edge=first), square(6e-9, 3e-9, edge=second)], supplies={0: 40.0, 1: 60.0}))
    assert value(lines, "t_rise_ps") == pytest.approx(72.0)
    assert value(lines, "idd_ua") == 60.0
    lines = run(bench_log([square(6e-9, 3e-9), square(6e-9, 3e-9)], supplies={0: 60.0, 1: 40.0}))
    assert value(lines, "idd_ua") == 60.0


def test_settling_edges_are_left_out():
    # the first three cycles at 30 %, the rest at 50 %
    crossings = [c for c in square(6e-9, 3e-9, cycles=8, start=19e-9)] + square(6e-9, 1.8e-9, cycles=3)
    lines = run(bench_log([crossings]))
    assert value(lines, "duty_min_pct") == pytest.approx(50.0)


def test_an_output_that_does_not_toggle_prints_the_failure_and_no_duty():
    lines = run(bench_log([square(6e-9, 3e-9), square(6e-9, 3e-9, cycles=4)]))
    assert value(lines, "toggled") == 0
    assert not any(line.startswith("duty_") for line in lines)
    assert any("c1" in line and "fewer than" in line for line in lines)
    lines = run(bench_log([[]]))
    assert value(lines, "toggled") == 0


@pytest.mark.parametrize("line", ["edge c0 50 up", "edge c0 40 up 1e-9", "edge c0 50 sideways 1e-9", "supply c0", "case c9 f x swing 0.1 drop 0.055", "case c9 f 175.15e6 swing 0.08"])
def test_a_garbled_line_fails(line):
    with pytest.raises(BufferBenchError, match="unparsed"):
        bd.read_log(bench_log([square(6e-9, 3e-9)], extra=[line]))


def test_missing_or_doubled_lines_fail():
    with pytest.raises(BufferBenchError, match="no case"):
        bd.read_log("Circuit: * run at tt\n")
    text = bench_log([square(6e-9, 3e-9)])
    with pytest.raises(BufferBenchError, match="no supply current for c0"):
        bd.read_log(text.replace("supply c0 50.0\n", ""))
    with pytest.raises(BufferBenchError, match="printed twice"):
        bd.read_log(text + "supply c0 51.0\n")
    with pytest.raises(BufferBenchError, match="before its case line"):
        bd.read_log("edge c3 50 up 1e-9\n" + text)


def test_two_falls_in_one_cycle_fail():
    crossings = square(6e-9, 3e-9) + [(50, "down", 1e-9 + 4 * 6e-9 + 1e-9)]
    with pytest.raises(BufferBenchError, match="2 falling edges"):
        run(bench_log([crossings]))
