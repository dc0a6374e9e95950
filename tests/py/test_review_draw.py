import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("review_draw", ROOT / "benches" / "study" / "review_draw.py")
rd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rd)
DrawError = rd.DrawError

HEADER = "# name,config,bench,corner,seed,point,draw_saw,figure,min,max,miss\n"
QUAD = 'quad_1,signoff/primitives.toml,quad,ss_cold,7138,"code 12, level 1.0, v 0.5",op failed,simulates,,,\n'
FC = 'fc_1,signoff/vco.toml,fc,tt,7568,"itail, code 3 to 4",step 1.704 %,fc.step_max_pct,,1.7,\n'


def case(**given):
    values = {"name": "c", "bench": "fc", "figure": "fc.step_max_pct", "min": None, "max": 1.7, "miss": ""}
    values.update(given)
    return values


def run(simulated=True, **figures):
    return {"simulated": simulated, "error": None if simulated else "Error: Transient op failed", "figures": figures}


# CASE LIST
def test_the_committed_case_list_reads():
    cases = rd.read_cases((ROOT / "tests" / "cases" / "review_draw.csv").read_text())
    assert [c["name"] for c in cases] == ["quad_7138", "quad_7149", "fc_7568"]
    assert [c["seed"] for c in cases] == [7138, 7149, 7568]
    assert cases[2]["max"] == 1.7 and cases[2]["min"] is None and cases[2]["miss"]


def test_a_case_list_with_both_kinds():
    quad, fc = rd.read_cases(HEADER + QUAD + FC)
    assert quad["figure"] == rd.SIMULATES and quad["point"] == "code 12, level 1.0, v 0.5"
    assert fc["max"] == 1.7


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    QUAD.replace(",,,\n", ",,\n"),
    QUAD.replace("7138", "71x8"),
    QUAD + QUAD,
    QUAD.replace("simulates,,,", "simulates,,1.7,"),
    FC.replace(",1.7,", ",1.7x,"),
    FC.replace(",,1.7,", ",,,"),
    FC.replace("fc.step_max_pct", "quad.step_max_pct"),
    FC.replace("fc.step_max_pct", "step_max_pct"),
])
def test_a_garbled_case_list_fails(text):
    with pytest.raises(DrawError):
        rd.read_cases(text)


# JUDGING
def test_a_max_holds_at_the_bound_and_fails_just_past_it():
    assert rd.judge(case(), run(step_max_pct=1.7))[0] == "PASS"
    assert rd.judge(case(), run(step_max_pct=1.70001))[0] == "FAIL"


def test_a_min_holds_at_the_bound_and_fails_just_short_of_it():
    low = case(min=0.1, max=None)
    assert rd.judge(low, run(step_max_pct=0.1))[0] == "PASS"
    assert rd.judge(low, run(step_max_pct=0.09999))[0] == "FAIL"


def test_a_sample_that_does_not_simulate_fails_either_kind():
    assert rd.judge(case(), run(simulated=False)) == ("FAIL", "does not simulate: Error: Transient op failed")
    assert rd.judge(case(figure=rd.SIMULATES, max=None), run(simulated=False))[0] == "FAIL"
    assert rd.judge(case(figure=rd.SIMULATES, max=None), run())[0] == "PASS"


def test_a_missing_figure_fails():
    status, reason = rd.judge(case(), run(step_min_pct=1.5))
    assert status == "FAIL" and "no step_max_pct" in reason


def test_a_listed_miss_reports_as_miss_and_as_passes_once_it_holds():
    listed = case(miss="left to issue 19")
    assert rd.judge(listed, run(step_max_pct=1.70421))[0] == "MISS"
    assert rd.judge(listed, run(step_max_pct=1.69))[0] == "PASSES"
    assert rd.judge(listed, run(simulated=False))[0] == "MISS"


# DECKS
DECK = """* run at ss
.option seed=1 
.temp -40
.include cells.spice
.nodeset v(s4)={vdd - vref/2} v(s5)={vdd - vref/2}
VDD vdd 0 1.08
.control
op
.endc
.end
"""


def deck(tmp_path, text=DECK):
    (tmp_path / "run.sp").write_text(text)
    return tmp_path


def test_the_seed_is_replaced_and_nothing_else(tmp_path):
    text = rd.deck_text(deck(tmp_path), seed=7138)
    assert ".option seed=7138\n" in text and "seed=1" not in text
    assert text.replace(".option seed=7138", ".option seed=1 ") == DECK


@pytest.mark.parametrize("text", [DECK.replace(".option seed=1 \n", ""), DECK.replace(".temp", ".option seed=2\n.temp")])
def test_a_deck_without_one_seed_line_fails(tmp_path, text):
    with pytest.raises(DrawError):
        rd.deck_text(deck(tmp_path, text), seed=7138)


def test_the_nodeset_is_left_out_only_where_there_is_one(tmp_path):
    text = rd.deck_text(deck(tmp_path), without_nodeset=True)
    assert ".nodeset" not in text and "VDD vdd 0 1.08" in text
    with pytest.raises(DrawError):
        rd.deck_text(deck(tmp_path, text), without_nodeset=True)


def test_the_control_block_is_replaced(tmp_path):
    text = rd.deck_text(deck(tmp_path), control=".control\nprint v(s4)\n.endc\n.end\n")
    assert text.endswith("VDD vdd 0 1.08\n.control\nprint v(s4)\n.endc\n.end\n") and text.count(".control") == 1
    with pytest.raises(DrawError):
        rd.deck_text(deck(tmp_path, DECK.replace(".control\nop\n.endc\n", "")), control=".control\n.endc\n")


# RUN OUTPUT
def test_an_error_in_the_middle_of_a_warning_line_is_found():
    log = "OSDI(debug) n.xdut.xlr10.nr1: WARNING: V(i1,c) voltage is greateError: Transient op failed, timestep too small\n"
    assert rd.run_error(log, 0) == "Error: Transient op failed, timestep too small"


def test_a_clean_log_is_a_run_and_a_bad_exit_time_out_or_empty_log_is_not():
    assert rd.run_error("Note: Dynamic gmin stepping completed\nfc_0000_itail = 2e-06\n", 0) is None
    assert rd.run_error("fc_0000_itail = 2e-06\n", 1) == "ngspice exit 1"
    assert "minutes" in rd.run_error("", None)
    assert rd.run_error("  \n", 0) == "ngspice wrote nothing"


def test_figures_are_read_with_their_places_and_a_repeat_fails():
    figures, where = rd.read_figures("step_max_pct = 1.70421\n* step_max_pct at itail, code 3 to 4\nrange = 1.2758\n")
    assert figures == {"step_max_pct": 1.70421, "range": 1.2758}
    assert where == {"step_max_pct": "itail, code 3 to 4"}
    with pytest.raises(DrawError):
        rd.read_figures("range = 1.27\nrange = 1.28\n")


def table_row(index, code, level, v, i0):
    values = [code, level, v, i0] + [1e-6] * 12
    return f"{index}\t" + "\t".join(f"{value:.10e}" for value in values)


def test_the_point_that_a_failed_operating_point_left_at_zero_is_named():
    log = "\n".join(["Index code level v", table_row(90, 11, 1.0, 0.5, 9.3e-7), table_row(91, 12, 1.0, 0.5, 0.0),
                     "Error: RHS \"op1.i(vrx)\" invalid", table_row(92, 13, 1.0, 0.5, 9.3e-7)])
    assert rd.failed_points(log) == [(12, 1.0, 0.5)]
    assert rd.failed_points(log.replace("\t0.0000000000e+00", "\t9.3e-07")) == []


@pytest.mark.parametrize("text, seeds", [("7138", [7138]), ("7101-7103,7200", [7101, 7102, 7103, 7200])])
def test_seed_lists(text, seeds):
    assert rd.parse_seeds(text) == seeds


@pytest.mark.parametrize("text", ["7160-7101", "71a", "", "7101-7103,7102"])
def test_a_garbled_seed_list_fails(text):
    with pytest.raises(DrawError):
        rd.parse_seeds(text)


# STEP STATISTICS
def test_the_largest_step_of_each_sample_wins_in_either_order():
    low, high = {("itail", 3): 1.60, ("ibuf", 0): 1.66}, {("itail", 3): 1.704, ("ibuf", 0): 1.66}
    assert rd.worst_steps([low, high], [1, 2])[0] == (1.704, 2, ("itail", 3))
    assert rd.worst_steps([high, low], [2, 1])[0] == (1.704, 2, ("itail", 3))
    assert rd.worst_steps([low], [1]) == [(1.66, 1, ("ibuf", 0))]


def test_the_normal_tail_by_hand():
    assert rd.tail_probability(1.7, 0.01, 1.7) == pytest.approx(0.5)
    assert rd.tail_probability(1.69, 0.01, 1.7) == pytest.approx(0.158655, rel=1e-5)
    with pytest.raises(DrawError):
        rd.tail_probability(1.69, 0.0, 1.7)


def test_the_most_likely_step_comes_first_whatever_the_order():
    wide = [{("itail", 3): value, ("ibuf", 0): 1.66 + 0.001 * k} for k, value in enumerate((1.55, 1.60, 1.65))]
    rows = rd.step_statistics(wide, 1.7)
    assert (rows[0][0], rows[0][1]) == ("itail", 3)
    assert rows[0][2] == pytest.approx(1.60) and rows[0][3] == pytest.approx(0.05)
    flipped = [{("ibuf", 0): t[("ibuf", 0)], ("itail", 3): t[("itail", 3)]} for t in reversed(wide)]
    assert rd.step_statistics(flipped, 1.7)[0][:2] == ("itail", 3)
    with pytest.raises(DrawError):
        rd.step_statistics(wide[:2], 1.7)


# FC PARTS
def parts(tail_segment=0.068, inputs=(0.0172, 0.0169, 0.0166), tail_fixed=0.915, iref=2.5e-6):
    """A parts run of ideal mirrors, each device's strength relative to the input bank's fixed part."""
    code4 = iref / (1 + sum(inputs))
    values = {"part_3_xin_f": iref, "part_4_xin_f": code4,
              "part_3_xtl_f": iref * tail_fixed, "part_4_xtl_f": code4 * tail_fixed,
              "part_3_xtl_s1": 0.0, "part_4_xtl_s1": code4 * tail_fixed * tail_segment,
              "part_3_itail": iref * tail_fixed, "part_4_itail": code4 * tail_fixed * (1 + tail_segment)}
    for device, strength in zip(rd.INPUT_SEGMENTS, inputs):
        values[f"part_3_{device}"] = 0.0
        values[f"part_4_{device}"] = code4 * strength
    values.update({f"delvto_{device}": 0.0 for device in rd.PART_DEVICES})
    return values


def log_of(values):
    return "\n".join(f"{name} = {value:.9g}" for name, value in values.items()) + "\n"


def test_a_larger_tail_segment_lands_in_its_own_part_and_a_smaller_one_with_the_sign_turned():
    nominal = rd.step_parts(rd.read_parts(log_of(parts())))
    for factor, sign in ((1.01, 1), (0.99, -1)):
        measured, split = rd.contributions(rd.step_parts(rd.read_parts(log_of(parts(tail_segment=0.068 * factor)))), nominal)
        assert sign * measured > 0
        assert split[rd.TAIL_SEGMENT] == pytest.approx(measured, rel=1e-2)
        assert all(abs(split[name]) < 1e-6 for name in rd.INPUT_SEGMENTS + ("tracking",))
        assert sum(split.values()) == pytest.approx(measured, abs=1e-12)


def test_a_weaker_input_segment_raises_the_step_in_its_own_part():
    nominal = rd.step_parts(rd.read_parts(log_of(parts())))
    weak = (0.0172, 0.0169, 0.0166 * 0.98)
    measured, split = rd.contributions(rd.step_parts(rd.read_parts(log_of(parts(inputs=weak)))), nominal)
    assert measured > 0 and split["xin_s3"] > 0
    assert abs(split["xin_s1"]) < 1e-6 and abs(split["xin_s2"]) < 1e-6
    assert abs(split[rd.TAIL_SEGMENT]) < 1e-6 and abs(split["rest"]) < 1e-3 * measured
    # the step's change written as the ratio of the banks, by hand
    by_hand = 100 * 1.068 * ((1 + 0.0172 + 0.0169 + 0.0166) / (1 + sum(weak)) - 1) / (1 + 0.0172 + 0.0169 + 0.0166)
    assert measured == pytest.approx(by_hand, rel=1e-5)


def test_a_parts_log_with_a_value_missing_or_a_dead_fixed_part_fails():
    values = parts()
    del values["part_4_xin_s2"]
    with pytest.raises(DrawError):
        rd.read_parts(log_of(values))
    with pytest.raises(DrawError):
        rd.read_parts(log_of(parts(tail_fixed=0.0)))


# CONFIGURATION
def test_the_bound_and_the_configuration_come_from_the_project_files():
    assert rd.spec_bound("signoff/vco.toml", "fc.step_max_pct") == 1.7
    assert rd.config_of("fc") == "signoff/vco.toml"
    assert rd.config_of("quad") == "signoff/primitives.toml"
    assert rd.bench_entry("signoff/primitives.toml", "quad")["deck"] == "benches/quad.sp"


def test_an_unknown_bench_or_figure_fails(tmp_path):
    with pytest.raises(DrawError):
        rd.config_of("nokit")
    with pytest.raises(DrawError):
        rd.spec_bound("signoff/vco.toml", "fc.no_such_figure")
    twice = tmp_path / "twice.toml"
    twice.write_text('[[bench]]\nname = "fc"\ndeck = "a.sp"\n[[bench]]\nname = "fc"\ndeck = "b.sp"\n')
    with pytest.raises(DrawError):
        rd.bench_entry(str(twice), "fc")


def test_a_point_outside_the_codes_fails():
    assert "alter elam3 gain = 1" in rd.point_control(12, 1.0, 0.5)
    assert "alter fia gain = 1.0" in rd.point_control(12, 1.0, 0.5)
    with pytest.raises(DrawError):
        rd.point_control(16, 1.0, 0.5)


def test_a_node_listing_gives_the_matching_nodes_only():
    log = "v(s4) = 7.79e-01\nxdut.q5a_lam0_0n1 = 1.04999934e+00\nxdut.lift_t1 = 1.05479683e+00\nelam0#branch = 5.4e-12\n"
    assert rd.read_nodes(log, r"q5a_lam") == {"xdut.q5a_lam0_0n1": pytest.approx(1.04999934)}
    assert rd.read_nodes(log, r"nothing") == {}
    assert "print all" in rd.point_control(12, 1.0, 0.5, every_node=True)
    assert "print all" not in rd.point_control(12, 1.0, 0.5)


def test_the_drain_current_over_the_tail_in_either_sense():
    log = "v(s4) = 7.8e-01\ni(vama) = 1.02608093e-06\ni(vamb) = 1.29843411e-06\ni(vamt) = 2.32427716e-06\n"
    probes = rd.read_probes(log)
    assert probes["V(S4)"] == pytest.approx(0.78)
    assert rd.kcl_error(probes) * 1e6 == pytest.approx(102.35, abs=0.01)
    probes["I(VAMA)"] = 1.02593415e-06
    probes["I(VAMB)"] = 1.29832972e-06
    assert rd.kcl_error(probes) * 1e6 == pytest.approx(-5.72, abs=0.01)
