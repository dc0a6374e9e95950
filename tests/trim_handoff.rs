use merloom::gallery;
use merloom::sizing::{self, LambdaTrim, SizingInputs};

#[test]
fn gallery_lambda_trim_is_24_plus_code_over_48() {
    let drawn = gallery::translinear_cell().lambda_trim().unwrap();
    assert_eq!(drawn, LambdaTrim { fixed_a: 24, b: 48, segments: [1, 2, 4, 8], off_leak: 0.0 });
    let report = sizing::report(&SizingInputs::design(), &drawn).unwrap();
    assert_eq!(report.lam_nominal, Some(8));
    assert_eq!(report.lam_range, (0.5, 0.8125));
}

#[test]
fn a_different_table_moves_the_report() {
    let narrow = LambdaTrim { fixed_a: 30, b: 48, segments: [1, 1, 1, 1], off_leak: 0.0 };
    let report = sizing::report(&SizingInputs::design(), &narrow).unwrap();
    assert_eq!(report.lam_range, (30.0 / 48.0, 34.0 / 48.0));
    assert_eq!(report.lam_rows[15].lambda, 34.0 / 48.0);
    assert_eq!(report.lam_nominal, Some(3), "code 3 gives 32/48, 2/3 exactly");
}

/// The [[corner]] names and the control window of the locked limits file, read line by line.
fn limits() -> (Vec<String>, Vec<String>) {
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/vco.limits.toml")).unwrap();
    let (mut names, mut params, mut in_corner) = (Vec::new(), Vec::new(), false);
    for line in text.lines().map(str::trim) {
        if line.starts_with("[[") {
            in_corner = line == "[[corner]]";
        } else if in_corner && line.starts_with("name = ") {
            names.push(line["name = ".len()..].trim_matches('"').to_string());
        } else if in_corner && line.starts_with("params = ") {
            params.push(line.to_string());
        }
    }
    (names, params)
}

#[test]
fn corners_and_control_window_match_the_locked_limits() {
    let (names, params) = limits();
    assert_eq!(names, sizing::SPEC_CORNERS);
    let window = format!(
        "vctl_lo = {:.2}, vctl_mid = {:.2}, vctl_hi = {:.2}",
        sizing::VCTL_LO_V,
        sizing::VCTL_MID_V,
        sizing::VCTL_HI_V
    );
    assert_eq!(params.len(), 7);
    for line in &params {
        assert!(line.contains(&window), "'{line}' does not hold '{window}'");
    }
}
