use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn merloom(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_merloom")).args(args).current_dir(ROOT).output().unwrap()
}

fn stdout(out: &Output) -> String {
    String::from_utf8_lossy(&out.stdout).into_owned()
}

fn stderr(out: &Output) -> String {
    String::from_utf8_lossy(&out.stderr).into_owned()
}

/// A refused call: exit code 2, nothing on stdout, and the message on stderr.
fn refused(args: &[&str], message: &str) {
    let out = merloom(args);
    assert_eq!(out.status.code(), Some(2), "{args:?}: {}", stderr(&out));
    assert!(out.stdout.is_empty(), "{args:?} printed '{}'", stdout(&out));
    assert!(stderr(&out).contains(message), "{args:?}: '{}' does not say '{message}'", stderr(&out));
}

/// A fresh scratch folder of this test, empty.
fn scratch(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cli").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

// HELP

#[test]
fn help_prints_every_option_with_its_unit() {
    for flag in ["help", "--help", "-h"] {
        let out = merloom(&[flag]);
        assert_eq!(out.status.code(), Some(0), "{flag}");
        let usage = stdout(&out);
        for option in ["--out DIR", "--kit NAME", "--cases CSV", "--t-min NS", "--t-int NS", "--span HALF", "--corners CSV", "--json"] {
            assert!(usage.contains(option), "{flag}: no {option}");
        }
        for unit in ["t_min in ns", "t_int in ns", "VCTL 0.45 to 0.75 V", "w and l in um", "ihp-sg13g2"] {
            assert!(usage.contains(unit), "{flag}: no '{unit}'");
        }
    }
    let out = merloom(&["size", "--help"]);
    assert_eq!(out.status.code(), Some(0));
    assert!(stdout(&out).starts_with("usage: merloom"));
}

#[test]
fn no_command_or_an_unknown_one_is_refused() {
    refused(&[], "no command given");
    refused(&["sizes"], "unknown command 'sizes'");
    refused(&["size", "--tmin", "2"], "unknown argument '--tmin'");
}

// SIZE

#[test]
fn size_refuses_delays_in_ns() {
    refused(&["size", "--t-min", "-5", "--t-int", "1"], "--t-min: t_min = -5 ns must be a positive number");
    refused(&["size", "--t-min", "0", "--t-int", "1"], "t_min = 0 ns");
    refused(&["size", "--t-min", "2", "--t-int", "-0.001"], "--t-int: t_int = -0.001 ns must be zero or a positive number");
    refused(&["size", "--t-min", "2ns", "--t-int", "1"], "--t-min: '2ns' is not a number (ns)");
    refused(&["size", "--t-min", "inf", "--t-int", "1"], "'inf' is not a number (ns)");
    refused(&["size", "--t-min", "NaN", "--t-int", "1"], "'NaN' is not a number (ns)");
    refused(&["size", "--t-min", "2"], "--t-min and --t-int go together");
    refused(&["size", "--t-int", "1"], "--t-min and --t-int go together");
    refused(&["size", "--t-min"], "--t-min needs a number (ns)");
    refused(&["size", "--t-min", "--t-int", "1"], "--t-min needs a number (ns), got '--t-int'");
    refused(&["size", "--t-min", "2", "--t-min", "3", "--t-int", "1"], "--t-min is given twice");

    // just inside: a tiny t_min, and no interpolation at all
    assert_eq!(merloom(&["size", "--t-min", "1e-6", "--t-int", "1e-6"]).status.code(), Some(0));
    assert_eq!(merloom(&["size", "--t-min", "2", "--t-int", "0"]).status.code(), Some(0));
}

#[test]
fn size_refuses_a_span_past_either_end() {
    refused(&["size", "--span", "0"], "--span: v half span = 0 must be above 0 and at most 0.5");
    refused(&["size", "--span", "-0.1"], "v half span = -0.1");
    refused(&["size", "--span", "0.5000001"], "v half span = 0.5000001");
    refused(&["size", "--span", "wide"], "--span: 'wide' is not a number (fraction of v)");
    for span in ["0.5", "0.001"] {
        let out = merloom(&["size", "--span", span]);
        assert_eq!(out.status.code(), Some(0), "{span}: {}", stderr(&out));
    }
}

#[test]
fn size_marks_a_lambda_outside_the_lam_range() {
    for (t_int, side, nearest) in [("5", "below", "0"), ("0", "above", "15")] {
        let out = merloom(&["size", "--t-min", "1", "--t-int", t_int]);
        assert_eq!(out.status.code(), Some(0));
        let report = stdout(&out);
        assert!(!report.contains("(nominal)"), "{report}");
        assert!(report.contains(&format!("lies {side} the LAM range")), "{report}");
        assert!(report.contains(&format!("| {nearest} (nearest, outside) |")), "{report}");

        let json = stdout(&merloom(&["size", "--json", "--t-min", "1", "--t-int", t_int]));
        assert!(json.contains("\"lam_nominal_code\": null"), "{t_int}");
        assert!(json.contains(&format!("\"lam_nearest_code\": {nearest},")), "{t_int}");
    }
    let json = stdout(&merloom(&["size", "--json"]));
    assert!(json.contains("\"lam_nominal_code\": 8,"));
}

#[test]
fn size_marks_planned_and_measured_figures() {
    let out = merloom(&["size"]);
    assert_eq!(out.status.code(), Some(0), "{}", stderr(&out));
    let report = stdout(&out);
    let planned = report.find("Planned: McNeill eqns. 2, 8, 9 and 11, nothing simulated").expect("a planned section");
    let measured = report.find("Measured: bench ring at fixed bench currents, from doc/ring_corners.csv").expect("a measured section");
    assert!(planned < measured);
    assert!(report.contains("over the specification's control window VCTL 0.45 to 0.75 V (v 0.180 to 0.820, 9 points)"));
    assert!(report.contains("\nmade by: python3 python/merloom/ring_corners.py"));
    assert!(report.contains("| corner | 7 |"));
    assert_eq!(report.matches("Interpolating ring VCO with V-to-f linearity compensation").count(), 1);
    for line in report.lines().filter(|l| l.contains("eqn")) {
        assert!(line.contains("McNeill"), "a citation without its source: '{line}'");
    }
}

/// The seven corners at plain values, then the extra rows.
fn corner_table(skip: &str, extra: &str) -> String {
    let mut text = String::from("# made by: a test table\nset,corner,f_fc0_mhz,f_fc8_mhz,f_fc15_mhz,lambda_opt\n");
    for corner in ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"] {
        if corner != skip {
            text.push_str(&format!("corner,{corner},145,150,165,0.69\n"));
        }
    }
    text + extra
}

#[test]
fn size_reads_its_corner_table_in_text_and_json() {
    let dir = scratch("corners");
    let write = |name: &str, body: &str| {
        let path = dir.join(name);
        std::fs::write(&path, body).unwrap();
        path
    };

    let tt_alone = write("tt_alone.csv", "# made by: a test table\nset,corner,f_fc0_mhz,f_fc8_mhz,f_fc15_mhz,lambda_opt\ncorner,tt,143.654,156.541,169.03,0.696086\n");
    let no_ss_cold = write("no_ss_cold.csv", &corner_table("ss_cold", ""));
    let garbled = write("garbled.csv", &corner_table("", "crossing,x1,1,2\n"));
    let crossing_tt = write("crossing_tt.csv", &corner_table("", "crossing,tt,1,2,3,0.6\n"));
    let missing = dir.join("missing.csv");
    for json in [false, true] {
        let run = |table: &Path, message: &str| {
            let mut args = vec!["size", "--corners", text(table)];
            if json {
                args.push("--json");
            }
            refused(&args, message);
        };
        run(&tt_alone, "the corner set lacks ss_hot ss_cold ff_hot ff_cold sf fs");
        run(&no_ss_cold, "the corner set lacks ss_cold (the VCO's specification has tt ss_hot ss_cold ff_hot ff_cold sf fs)");
        run(&garbled, "line 10: expected 6 fields, got 4");
        run(&crossing_tt, "line 10: crossing tt has the name of a corner");
        run(&missing, &format!("cannot read {}", missing.display()));
    }

    let corners_only = write("corners_only.csv", &corner_table("", ""));
    let out = merloom(&["size", "--corners", text(&corners_only)]);
    assert_eq!(out.status.code(), Some(0), "{}", stderr(&out));
    assert!(stdout(&out).contains("crossings: none in the table\n"));
    assert!(stdout(&out).contains("| corner | 7 | 150.00 (tt) |"));

    let with_crossings = write("with_crossings.csv", &corner_table("", "crossing,x1,158,170,190,0.52\n"));
    let out = merloom(&["size", "--json", "--corners", text(&with_crossings)]);
    assert_eq!(out.status.code(), Some(0), "{}", stderr(&out));
    let json = stdout(&out);
    assert!(json.contains(&format!("\"source\": \"{}\"", with_crossings.display())), "{json}");
    assert!(json.contains("\"made_by\": \"a test table\""));
    assert!(json.contains("{\"set\": \"crossing\", \"runs\": [\"x1\"],"));
    assert!(json.contains("\"fc_misses\": [\"x1\"]"));
}

// BUILD AND BARE

#[test]
fn build_names_the_kit_it_accepts_and_makes_nothing_for_another() {
    let dir = scratch("build_kit");
    let out = dir.join("out");
    refused(&["build", "--kit", "nokit", "--out", text(&out)], "--kit: unknown kit 'nokit', merloom draws for ihp-sg13g2 only");
    assert!(!out.exists());
    refused(&["build", "--kit"], "--kit needs a kit name (ihp-sg13g2)");
    refused(&["build", "--kit", "ihp-sg13g2"], "build needs --out DIR");
}

#[test]
fn an_output_folder_that_cannot_be_made_names_its_path() {
    let dir = scratch("blocked");
    let file = dir.join("a_file");
    std::fs::write(&file, "").unwrap();
    let under = file.join("out");
    refused(&["build", "--out", text(&under)], &format!("cannot make folder {}", under.join("gds").display()));
    let cases = Path::new(ROOT).join("tests/cases/mos_xor.csv");
    refused(&["bare", "--cases", text(&cases), "--out", text(&under)], &format!("cannot make folder {}", under.display()));
}

#[test]
fn bare_makes_nothing_before_its_case_list_is_read() {
    let dir = scratch("bare");
    let out = dir.join("out");
    let missing = dir.join("missing.csv");
    refused(&["bare", "--cases", text(&missing), "--out", text(&out)], &format!("cannot read {}", missing.display()));
    assert!(!out.exists());

    for (name, body, message) in [
        ("garbled.csv", "n_min,N,0.15u,0.13u,1\nbad,X,1u,1u,1\n", "line 2: kind 'X'"),
        ("empty.csv", "# nothing\n", "the case list is empty"),
    ] {
        let cases = dir.join(name);
        std::fs::write(&cases, body).unwrap();
        refused(&["bare", "--cases", text(&cases), "--out", text(&out)], message);
        assert!(!out.exists(), "{name}: the output folder was made");
    }
    refused(&["bare", "--out", text(&out)], "bare needs --cases CSV");

    let cases = dir.join("good.csv");
    std::fs::write(&cases, "n_min,N,0.15u,0.13u,1\n").unwrap();
    let done = merloom(&["bare", "--cases", text(&cases), "--out", text(&out)]);
    assert_eq!(done.status.code(), Some(0), "{}", stderr(&done));
    assert!(out.join("n_min.gds").is_file());
}
