import pytest

from merloom import vco_sweep as sweep

LO, HI = 0.45, 0.75


def log(freqs, codes=None, idd=None, maxstep=20e-12, unsettled=0, drop=None, extra="", sweep_points=9):
    """A deck output whose eleven points oscillate at freqs (Hz) from t = 1 ns, the first unsettled
    periods of each 1 % long."""
    codes = codes or [8] * sweep_points + [0, 15]
    idd = idd or [200e-6] * len(freqs)
    lines = [f"maxstep = {maxstep:.12e}"]
    for p, f in enumerate(freqs):
        v = LO + (HI - LO) * p / (sweep_points - 1) if p < sweep_points else (LO + HI) / 2
        lines += [f"pt{p}_vctl = {v:.12e}", f"pt{p}_lam = 8.0", f"pt{p}_fc = {codes[p]}.0"]
        t = 1e-9
        for k in range(1, sweep.RISES + 1):
            lines.append(f"pt{p}_r{k} = {t:.12e}")
            t += (1.01 if k <= unsettled else 1) / f
        lines.append(f"pt{p}_idd = {idd[p]:.12e}")
    text = "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n" + extra
    return text


def run(text):
    return sweep.figures(*sweep.read_log(text), (LO, HI), 8)


def test_a_straight_sweep_has_no_end_line_error_and_the_tune_of_its_ends():
    fs = [140e6 + 2.5e6 * p for p in range(9)] + [150e6, 160e6]
    out = run(log(fs))
    assert out["lin_err_pct"][0] == pytest.approx(0, abs=1e-6)
    assert out["f_fc8_mhz"][0] == pytest.approx(150, rel=1e-9)
    assert out["tune_up_pct"][0] == pytest.approx(100 * 10 / 150, rel=1e-9)
    assert out["tune_down_pct"][0] == pytest.approx(100 * 10 / 150, rel=1e-9)
    assert out["f_fc0_mhz"][0] == pytest.approx(150, rel=1e-9)
    assert out["f_fc15_mhz"][0] == pytest.approx(160, rel=1e-9)


def test_end_line_error_against_a_hand_calculation():
    # a tt sweep of the first top schematic, rounded to 0.1 MHz: the end line through 176.4 and
    # 147.5 MHz gives 161.95 MHz at 0.6 V, where f is 165.1, so 3.15 / 165.1 = 1.908 %
    fs = [176.4, 174.2, 171.6, 168.6, 165.1, 161.3, 157.2, 152.6, 147.5]
    vs = [LO + (HI - LO) * p / 8 for p in range(9)]
    lin, up, down, worst = sweep.end_line(vs, fs)
    line = [176.4 + (147.5 - 176.4) * p / 8 for p in range(9)]
    by_hand = max(abs(f - g) for f, g in zip(fs, line)) / 165.1 * 100
    assert lin == pytest.approx(by_hand, rel=1e-12)
    assert lin == pytest.approx(1.9079, abs=1e-4)
    assert up == pytest.approx(100 * (176.4 - 165.1) / 165.1)
    assert down == pytest.approx(100 * (165.1 - 147.5) / 165.1)
    assert vs[worst] == pytest.approx(0.6)


@pytest.mark.parametrize("bow", [+1, -1])
def test_the_worst_point_is_found_on_either_side(bow):
    fs = [150.0] * 9
    fs[2] += bow * 0.3
    fs[6] -= bow * 0.5
    _, _, _, worst = sweep.end_line([LO + (HI - LO) * p / 8 for p in range(9)], fs)
    assert worst == 6


@pytest.mark.parametrize("rising", [True, False])
def test_tune_takes_the_higher_and_the_lower_end_in_either_sense(rising):
    fs = [140.0 + 2.5 * p for p in range(9)]
    if not rising:
        fs.reverse()
    _, up, down, _ = sweep.end_line([LO + (HI - LO) * p / 8 for p in range(9)], fs)
    assert up == pytest.approx(100 * 10 / 150)
    assert down == pytest.approx(100 * 10 / 150)


@pytest.mark.parametrize("first", [0, 10])
def test_the_greatest_current_is_taken_from_either_end(first):
    idd = [200e-6] * 11
    idd[first] = 250e-6
    idd[10 - first] = 240e-6
    out = run(log([150e6] * 11, idd=idd))
    assert out["idd_ua"][0] == pytest.approx(250)
    assert out["idd_ua"][1].startswith(f"point {first},")


def test_a_period_settled_just_in_time_passes_and_one_later_fails():
    ok = run(log([150e6] * 11, unsettled=sweep.SETTLE))
    assert ok["settle_periods"][0] == sweep.SETTLE
    with pytest.raises(sweep.SweepBenchError, match="settles only after"):
        run(log([150e6] * 11, unsettled=sweep.SETTLE + 1))


def test_a_step_just_past_t_over_200_fails():
    period = 1 / 150e6
    assert run(log([150e6] * 11, maxstep=period / 200 * 0.999))
    with pytest.raises(sweep.SweepBenchError, match="longer than T/200"):
        run(log([150e6] * 11, maxstep=period / 200 * 1.001))


def test_the_short_form_takes_the_curvature_at_the_middle():
    out = run(log([150e6, 155e6, 158e6, 150e6, 160e6], sweep_points=3))
    assert out["lin_err_pct"][0] == pytest.approx(100 * (155 - 154) / 155)
    assert out["f_fc15_mhz"][0] == pytest.approx(160)
    assert "f_v0525_mhz" not in out
    with pytest.raises(sweep.SweepBenchError, match="short form"):
        sweep.read_log(log([150e6] * 6, sweep_points=4))


def test_codes_and_voltages_out_of_place_fail():
    with pytest.raises(sweep.SweepBenchError, match="point 9 .* not .* at FC 0"):
        run(log([150e6] * 11, codes=[8] * 9 + [15, 0]))
    with pytest.raises(sweep.SweepBenchError, match="point 0 is VCTL"):
        sweep.figures(*sweep.read_log(log([150e6] * 11)), (0.40, HI), 8)


@pytest.mark.parametrize(
    "text, message",
    [
        (log([150e6] * 11, drop="maxstep"), "no maxstep"),
        (log([150e6] * 11, drop="pt10_"), "not 0 to 10 nor the short form"),
        (log([150e6] * 11, drop="pt3_idd"), "point 3: no value for idd"),
        (log([150e6] * 11, drop="pt4_r13"), "point 4: no value for r13"),
        (log([150e6] * 11, extra="pt2_idd = 1e-4\n"), "printed twice"),
        (log([150e6] * 11, extra="pt2_idd = lots\n"), "unparsed"),
        (log([150e6] * 11, extra="pt2_foo = 1\n"), "unparsed"),
        (log([150e6] * 11, extra="maxstep = 1e-11\n"), "maxstep printed twice"),
        ("", "no maxstep"),
    ],
)
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(sweep.SweepBenchError, match=message):
        sweep.read_log(text)


def test_crossings_out_of_order_fail():
    text = log([150e6] * 11).replace("pt0_r5 = ", "pt0_r5 = 9")
    with pytest.raises(sweep.SweepBenchError):
        run(text)


def test_the_command_fails_plainly_without_its_window(tmp_path, monkeypatch, capsys):
    path = tmp_path / "run.log"
    path.write_text(log([150e6] * 11))
    monkeypatch.delenv("SIGNOFF_VCTL_LO", raising=False)
    monkeypatch.delenv("SIGNOFF_VCTL_HI", raising=False)
    assert sweep.main(["--log", str(path)]) == 1
    assert "SIGNOFF_VCTL_LO" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VCTL_LO", "low")
    assert sweep.main(["--log", str(path), "--vctl-hi", "0.75"]) == 1
    assert "not a voltage" in capsys.readouterr().err
    assert sweep.main(["--log", str(path), "--vctl-lo", "0.75", "--vctl-hi", "0.45"]) == 1
    assert sweep.main(["--log", str(path), "--vctl-lo", "0.45", "--vctl-hi", "0.75"]) == 0
    assert "lin_err_pct = " in capsys.readouterr().out
