import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[2] / "benches" / "out.sp"
PERIOD = 1 / 155e6

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# parameters that signoff supplies at tt
CORNER = """.param vdd=1.2
.param vctl_lo=0.45
.param vctl_mid=0.6
.param vctl_hi=0.75
.param cout=2e-14
"""

# A stand-in for vco with the nets the bench probes: RP and RN as sines around cm, OUT high while
# RP is above RN, with an optional hole in OUT and an optional glitch.
STAND_IN = """.subckt vco vdd vss vctl vref lam0 lam1 lam2 lam3 fc0 fc1 fc2 fc3 out
BRP {rp} vss v = {cm} + {peak} / 2 * sin(2 * pi * {f} * time)
BRN rn vss v = {cm} - {peak} / 2 * sin(2 * pi * {f} * time)
BOUT out vss v = 1.2 * min(1, u(v({rp}) - v(rn)) * (1 - u(time - {hole_from}) * u({hole_to} - time)) + u(time - {glitch}) * u({glitch} + 0.2n - time))
.ends vco
"""


def run(tmp_path, points=7, peak=0.1, cm=1.1, hole=None, glitch=None, rp="rp"):
    title, rest = DECK.read_text().split("\n", 1)
    hole_from, hole_to = hole or (1.0, 1.0)
    stand_in = STAND_IN.format(rp=rp, cm=cm, peak=peak, f=1 / PERIOD, hole_from=hole_from, hole_to=hole_to,
                               glitch=glitch if glitch is not None else 1.0)
    rest = rest.replace(".param points = 7", f".param points = {points}")
    (tmp_path / "run.sp").write_text(f"{title}\n{CORNER}{stand_in}{rest}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M):
        figures[name] = float(value)
    return figures


def test_out_that_follows_the_ring(tmp_path):
    f = run(tmp_path)
    assert f["running"] == 1
    for p in range(7):
        assert f[f"pt{p}_ring_rises"] == 4
        assert f[f"pt{p}_out_rises"] == 4

    # from the stand-in's sines: RP and RN sit 1.2 - 1.1 V below VDD, and RP - RN peaks at 0.1 V
    assert f["pt0_cm_drop"] == pytest.approx(0.1, rel=1e-3)
    assert f["pt0_ring_peak"] == pytest.approx(0.1, rel=1e-2)
    assert (f["pt1_vctl"], f["pt2_vctl"]) == (pytest.approx(0.6), pytest.approx(0.75))
    assert (f["pt3_lam"], f["pt4_lam"], f["pt5_fc"], f["pt6_fc"]) == (0, 15, 0, 15)


def test_a_missing_out_edge_fails(tmp_path):
    f = run(tmp_path, hole=(5.8 * PERIOD, 6.7 * PERIOD))
    assert f["pt0_out_rises"] == 3
    assert f["running"] == 0


def test_an_extra_out_edge_fails(tmp_path):
    # OUT is low in the second half of each period, where the glitch adds a rising edge
    f = run(tmp_path, glitch=5.6 * PERIOD)
    assert f["pt0_out_rises"] == 5
    assert f["running"] == 0


@pytest.mark.parametrize("peak, counted", [(0.0019, False), (0.0021, True)])
def test_the_ring_counts_just_past_its_two_millivolts(tmp_path, peak, counted):
    # RP - RN peaks at peak on each side, against the bench's 2 mV beyond zero
    f = run(tmp_path, points=1, peak=peak)
    assert f["pt0_ring_rises"] == (4 if counted else 0)
    assert f["running"] == (1 if counted else 0)


def test_one_point_for_the_samples(tmp_path):
    f = run(tmp_path, points=1)
    assert f["running"] == 1
    assert "pt0_out_rises" in f and "pt1_out_rises" not in f


def test_a_ring_net_the_bench_cannot_find_fails(tmp_path):
    f = run(tmp_path, points=1, rp="rq")
    assert f.get("running", 0) == 0
