import pytest

from merloom import bias_start as bs
from merloom.bias_start import BiasBenchError


# gm 100 uS and R_B 25 kohm: gm R_B = 2.5
PROBES = ("rb_probe 0.05 2e-06", "gm_probe -0.001 9e-07", "gm_probe 0 1e-06", "gm_probe 0.001 1.1e-06")


def bench_log(samples, iref_ua=2.0, extra=(), probes=PROBES):
    lines = ["Circuit: * run at tt", f"iref_ua = {iref_ua}", *probes]
    lines += [f"ramp {t:.9g} {i:.9g}" for t, i in samples]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def ramp(points):
    """Samples joined by straight lines at the given (t in us, I in uA) corners, every 10 ns."""
    out = []
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        steps = round((t1 - t0) / 0.01)
        out += [((t0 + k * 0.01) * 1e-6, (i0 + (i1 - i0) * k / steps) * 1e-6) for k in range(steps)]
    out.append((points[-1][0] * 1e-6, points[-1][1] * 1e-6))
    return out


def run(text):
    return bs.figures(*bs.read_log(text))


def value(lines, name):
    found = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, lines
    return float(found[0])


def test_hand_case():
    # I_REF climbs linearly from 0 at 0.5 us to 2 uA at 1.5 us: 1.8 uA (90 %) at 1.4 us
    lines = run(bench_log(ramp([(0, 0), (0.5, 0), (1.5, 2.0), (3.0, 2.0)])))
    assert value(lines, "started") == 1
    assert value(lines, "t_start_us") == pytest.approx(1.4, abs=1e-9)


def test_a_dip_below_the_level_restarts_the_count():
    # up to 2 uA by 1 us, down to 1 uA at 1.5 us, back up to 2 uA at 2 us: 90 % last reached at 1.9 us
    lines = run(bench_log(ramp([(0, 0), (1.0, 2.0), (1.5, 1.0), (2.0, 2.0), (3.0, 2.0)])))
    assert value(lines, "t_start_us") == pytest.approx(1.9, abs=1e-9)


def test_a_reference_that_never_starts_prints_the_failure_and_no_time():
    lines = run(bench_log(ramp([(0, 0), (1.0, 0.01), (3.0, 0.01)])))
    assert value(lines, "started") == 0
    assert not any(line.startswith("t_start_us") for line in lines)
    assert any("never stayed at 90 %" in line for line in lines)


def test_just_below_the_level_at_the_end_is_a_failure():
    lines = run(bench_log(ramp([(0, 0), (1.0, 1.799), (3.0, 1.799)])))
    assert value(lines, "started") == 0
    lines = run(bench_log(ramp([(0, 0), (1.0, 1.801), (3.0, 1.801)])))
    assert value(lines, "started") == 1


def test_the_row_limit_is_just_met_and_just_missed():
    # 90 % of 2 uA reached at 1.999 us and at 2.001 us against the row's 2 us
    for end, met in ((1.999, True), (2.001, False)):
        lines = run(bench_log(ramp([(0, 0), (end - 0.9, 0), (end, 1.8), (end + 0.5, 2.0), (3.0, 2.0)])))
        assert (value(lines, "t_start_us") <= 2.0) == met


@pytest.mark.parametrize("line", ["ramp 1e-6", "ramp 1e-6 2e-6 3e-6", "ramp one 2e-6", "rampage"])
def test_a_garbled_sample_fails(line):
    with pytest.raises(BiasBenchError, match="unparsed"):
        bs.read_log(bench_log(ramp([(0, 0), (3.0, 2.0)]), extra=[line]))


def test_missing_dc_current_samples_and_order_fail():
    with pytest.raises(BiasBenchError, match="no value for iref_ua"):
        bs.read_log("ramp 0 0\nramp 1e-6 1e-6\n")
    with pytest.raises(BiasBenchError, match="ramp samples"):
        bs.read_log(bench_log([(0, 0)]))
    with pytest.raises(BiasBenchError, match="rising time order"):
        bs.read_log(bench_log([(0, 0), (2e-6, 1e-6), (1e-6, 2e-6)]))
    with pytest.raises(BiasBenchError, match="printed twice"):
        bs.read_log(bench_log(ramp([(0, 0), (3.0, 2.0)]), extra=["iref_ua = 2.0"]))


def test_a_dead_dc_point_or_a_current_before_the_ramp_fails():
    with pytest.raises(BiasBenchError, match="no reference current"):
        run(bench_log(ramp([(0, 0), (3.0, 2.0)]), iref_ua=0.0))
    with pytest.raises(BiasBenchError, match="before the ramp"):
        run(bench_log(ramp([(0, 2.0), (3.0, 2.0)])))


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bs.main([]) == 1
    assert bs.main(["--log", str(tmp_path / "none.log")]) == 1
    log = tmp_path / "run.log"
    log.write_text(bench_log(ramp([(0, 0), (0.5, 0), (1.5, 2.0), (3.0, 2.0)])))
    assert bs.main(["--log", str(log)]) == 0


def started_log(probes=PROBES, extra=()):
    return bench_log(ramp([(0, 0), (0.5, 0), (1.5, 2.0), (3.0, 2.0)]), probes=probes, extra=extra)


def test_gm_rb_hand_case():
    lines = run(started_log())
    assert value(lines, "gm_rb") == pytest.approx(2.5, rel=1e-9)
    assert value(lines, "gm_us") == pytest.approx(100, rel=1e-9)
    assert value(lines, "rb_kohm") == pytest.approx(25, rel=1e-9)
    assert value(lines, "p1_ua") == pytest.approx(1.0, rel=1e-9)


def test_gm_rb_takes_the_probes_in_any_order():
    lines = run(started_log(probes=("gm_probe 0.001 1.1e-06", "gm_probe 0 1e-06", "rb_probe 0.05 2e-06", "gm_probe -0.001 9e-07")))
    assert value(lines, "gm_rb") == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("line", ["gm_probe 0.001", "gm_probe 0.001 1e-6 2e-6", "gm_probe up 1e-6", "rb_probe 0.05", "rb_probe * 2e-6"])
def test_a_garbled_probe_line_fails(line):
    with pytest.raises(BiasBenchError, match="unparsed"):
        bs.read_log(started_log(extra=[line]))


@pytest.mark.parametrize("drop, match", [(0, "0 R_B probe lines"), (1, "probe steps"), (2, "probe steps"), (3, "probe steps")])
def test_a_missing_probe_fails(drop, match):
    probes = PROBES[:drop] + PROBES[drop + 1:]
    with pytest.raises(BiasBenchError, match=match):
        run(started_log(probes=probes))


@pytest.mark.parametrize("probes, match", [
    (PROBES + ("rb_probe 0.05 2e-06",), "2 R_B probe lines"),
    (PROBES + ("gm_probe 0.001 1.1e-06",), "probe steps"),
    (("rb_probe 0.05 2e-06", "gm_probe -0.002 8e-07", "gm_probe 0 1e-06", "gm_probe 0.001 1.1e-06"), "probe steps"),
    (("rb_probe 0.05 2e-06", "gm_probe -0.001 9e-07", "gm_probe 0.0001 1e-06", "gm_probe 0.001 1.1e-06"), "probe steps"),
    (("rb_probe 0.05 2e-06", "gm_probe -0.001 1.1e-06", "gm_probe 0 1e-06", "gm_probe 0.001 9e-07"), "does not rise"),
    (("rb_probe 0.05 2e-06", "gm_probe -0.001 1e-06", "gm_probe 0 1e-06", "gm_probe 0.001 1e-06"), "does not rise"),
    (("rb_probe 0.05 0", *PROBES[1:]), "no current"),
    (("rb_probe -0.05 -2e-06", *PROBES[1:]), "no current"),
])
def test_bad_probes_fail(probes, match):
    with pytest.raises(BiasBenchError, match=match):
        run(started_log(probes=probes))

