use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum SizingError {
    NotFinite(&'static str, f64),
    /// t_min <= 0: the ring has no minimum delay.
    TMinNotPositive(f64),
    /// t_int < 0: the interpolation cannot shorten the delay below t_min.
    TIntNegative(f64),
    /// v and x are fractions of a current: 0 to 1.
    FractionOutOfRange(&'static str, f64),
    /// The v half span must be above 0 and at most 0.5, so that v stays within 0 to 1.
    SpanOutOfRange(f64),
    LambdaNotPositive(f64),
    CodeOutOfRange(u32),
    /// A sweep needs at least three points for an end line with an inner point.
    TooFewPoints(usize),
    /// A design input out of its range, with its unit ("ns", or "" for a fraction).
    Input { name: &'static str, value: f64, unit: &'static str, rule: &'static str },
}

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizingError::NotFinite(what, v) => write!(f, "{what} = {v} is not a finite number"),
            SizingError::TMinNotPositive(v) => write!(f, "t_min = {v} must be positive"),
            SizingError::TIntNegative(v) => write!(f, "t_int = {v} must not be negative"),
            SizingError::FractionOutOfRange(what, v) => write!(f, "{what} = {v} is outside 0..1"),
            SizingError::SpanOutOfRange(v) => write!(f, "v half span = {v} must be above 0 and at most 0.5"),
            SizingError::LambdaNotPositive(v) => write!(f, "lambda = {v} must be positive"),
            SizingError::CodeOutOfRange(c) => write!(f, "trim code {c} is outside 0..15"),
            SizingError::TooFewPoints(n) => write!(f, "{n} points are too few for an end-line figure"),
            SizingError::Input { name, value, unit: "", rule } => write!(f, "{name} = {value} {rule}"),
            SizingError::Input { name, value, unit, rule } => write!(f, "{name} = {value} {unit} {rule}"),
        }
    }
}

impl std::error::Error for SizingError {}

type Result<T> = std::result::Result<T, SizingError>;

fn finite(what: &'static str, v: f64) -> Result<f64> {
    if v.is_finite() { Ok(v) } else { Err(SizingError::NotFinite(what, v)) }
}

fn delays(t_min: f64, t_int: f64) -> Result<()> {
    finite("t_min", t_min)?;
    finite("t_int", t_int)?;
    if t_min <= 0.0 {
        return Err(SizingError::TMinNotPositive(t_min));
    }
    if t_int < 0.0 {
        return Err(SizingError::TIntNegative(t_int));
    }
    Ok(())
}

fn fraction(what: &'static str, v: f64) -> Result<f64> {
    finite(what, v)?;
    if !(0.0..=1.0).contains(&v) {
        return Err(SizingError::FractionOutOfRange(what, v));
    }
    Ok(v)
}

fn positive_lambda(lambda: f64) -> Result<f64> {
    finite("lambda", lambda)?;
    if lambda <= 0.0 {
        return Err(SizingError::LambdaNotPositive(lambda));
    }
    Ok(lambda)
}

/// Eqn. 2 of "Interpolating ring VCO with V-to-f linearity compensation" (McNeill):
/// f = 1 / (2 (t_min + x t_int)).
pub fn f_of_x(t_min: f64, t_int: f64, x: f64) -> Result<f64> {
    delays(t_min, t_int)?;
    let x = fraction("x", x)?;
    Ok(1.0 / (2.0 * (t_min + x * t_int)))
}

/// McNeill eqn. 8: x = lambda v / (1 + (lambda - 1) v), the translinear cell's output fraction.
pub fn x_of_v(lambda: f64, v: f64) -> Result<f64> {
    let lambda = positive_lambda(lambda)?;
    let v = fraction("v", v)?;
    Ok(lambda * v / (1.0 + (lambda - 1.0) * v))
}

/// McNeill eqn. 11: the lambda that makes f linear in v.
pub fn lambda_opt(t_min: f64, t_int: f64) -> Result<f64> {
    delays(t_min, t_int)?;
    Ok(t_min / (t_min + t_int))
}

/// McNeill eqn. 9: f(v) = (1 + (lambda - 1) v) / (2 (t_min + [(lambda - 1) t_min + lambda t_int] v)).
/// Written as the paper writes it, not as eqn. 8 put into eqn. 2, so that the sympy test that
/// builds it from eqns. 2 and 8 checks this line.
pub fn f_of_v(t_min: f64, t_int: f64, lambda: f64, v: f64) -> Result<f64> {
    delays(t_min, t_int)?;
    let lambda = positive_lambda(lambda)?;
    let v = fraction("v", v)?;
    let bracket = (lambda - 1.0) * t_min + lambda * t_int;
    Ok((1.0 + (lambda - 1.0) * v) / (2.0 * (t_min + bracket * v)))
}

/// Figures of one sweep as the VCO's specification defines them. The end line joins the first and
/// last points, and f_centre is the middle point.
#[derive(Debug, Clone, PartialEq)]
pub struct SweepFigures {
    pub f_centre: f64,
    pub lin_err_pct: f64,
    pub tune_up_pct: f64,
    pub tune_down_pct: f64,
}

impl SweepFigures {
    /// Either side below the tuning rows' TUNE_MIN_PCT.
    pub fn short_of_rows(&self) -> bool {
        self.tune_up_pct < TUNE_MIN_PCT || self.tune_down_pct < TUNE_MIN_PCT
    }
}

/// Figures of f at evenly spaced control points (an odd count, so the centre is a point).
pub fn sweep_figures(f: &[f64]) -> Result<SweepFigures> {
    let n = f.len();
    if n < 3 || n % 2 == 0 {
        return Err(SizingError::TooFewPoints(n));
    }
    for &v in f {
        finite("f", v)?;
    }
    let (first, last) = (f[0], f[n - 1]);
    let centre = f[n / 2];
    let mut worst: f64 = 0.0;
    for (i, &fi) in f.iter().enumerate() {
        let line = first + (last - first) * i as f64 / (n - 1) as f64;
        worst = worst.max((fi - line).abs());
    }
    Ok(SweepFigures {
        f_centre: centre,
        lin_err_pct: 100.0 * worst / centre,
        tune_up_pct: 100.0 * (first.max(last) - centre) / centre,
        tune_down_pct: 100.0 * (centre - first.min(last)) / centre,
    })
}

// CONTROL WINDOW

/// VCTL at the ends and the middle of the specification's control window (V).
pub const VCTL_LO_V: f64 = 0.45;
pub const VCTL_MID_V: f64 = 0.60;
pub const VCTL_HI_V: f64 = 0.75;

/// The least tune_up and tune_down of the specification's tuning rows (%).
pub const TUNE_MIN_PCT: f64 = 10.0;

/// Nine points of v over 0.5 +- half_span, the control window VCTL_LO_V to VCTL_HI_V mapped onto v,
/// and their figures.
pub fn window_figures(t_min: f64, t_int: f64, lambda: f64, half_span: f64) -> Result<SweepFigures> {
    finite("v half span", half_span)?;
    if half_span <= 0.0 || half_span > 0.5 {
        return Err(SizingError::SpanOutOfRange(half_span));
    }
    let f: Result<Vec<f64>> = (0..9)
        .map(|i| f_of_v(t_min, t_int, lambda, 0.5 - half_span + 2.0 * half_span * i as f64 / 8.0))
        .collect();
    sweep_figures(&f?)
}

// TRIM TABLES

/// The lambda trim: the output pair's A side has fixed units plus binary-weighted switched segments
/// of unit devices (1, 2, 4, 8 units), and the B side is fixed. An off segment still carries
/// `off_leak` of an on unit's current, and that counts in lambda. The table comes from the drawn
/// translinear cell (`TranslinearCell::lambda_trim`) and is handed in by the caller.
#[derive(Debug, Clone, PartialEq)]
pub struct LambdaTrim {
    pub fixed_a: u32,
    pub b: u32,
    pub segments: [u32; 4],
    pub off_leak: f64,
}

impl LambdaTrim {
    pub fn lambda(&self, code: u32) -> Result<f64> {
        if code > 15 {
            return Err(SizingError::CodeOutOfRange(code));
        }
        let (mut on, mut off) = (0u32, 0u32);
        for (bit, units) in self.segments.iter().enumerate() {
            if code >> bit & 1 == 1 { on += units } else { off += units }
        }
        positive_lambda((self.fixed_a as f64 + on as f64 + self.off_leak * off as f64) / self.b as f64)
    }

    /// The least and the greatest lambda of the 16 codes.
    pub fn range(&self) -> Result<(f64, f64)> {
        let mut range = (f64::INFINITY, f64::NEG_INFINITY);
        for code in 0..16 {
            let l = self.lambda(code)?;
            range = (range.0.min(l), range.1.max(l));
        }
        Ok(range)
    }

    /// The code whose lambda lies nearest the target.
    pub fn nearest_code(&self, target: f64) -> Result<u32> {
        let mut best = (0, f64::INFINITY);
        for code in 0..16 {
            let d = (self.lambda(code)? - target).abs();
            if d < best.1 {
                best = (code, d);
            }
        }
        Ok(best.0)
    }

    /// The nearest code where the target lies inside the trim's range, else none.
    pub fn nominal_code(&self, target: f64) -> Result<Option<u32>> {
        let (low, high) = self.range()?;
        if target < low || target > high {
            return Ok(None);
        }
        Ok(Some(self.nearest_code(target)?))
    }
}

/// The centre trim: 16 codes in equal-percent steps of the stage current, so that every step moves
/// f by the same fraction wherever the code sits.
#[derive(Debug, Clone, PartialEq)]
pub struct CentreTrim {
    /// Frequency ratio of one code to the next, 1.017 for a 1.7 % step.
    pub step_ratio: f64,
}

impl CentreTrim {
    pub fn design() -> CentreTrim {
        CentreTrim { step_ratio: 1.017 }
    }

    /// f(code) / f(0).
    pub fn ratio(&self, code: u32) -> Result<f64> {
        if code > 15 {
            return Err(SizingError::CodeOutOfRange(code));
        }
        Ok(finite("FC step ratio", self.step_ratio)?.powi(code as i32))
    }

    pub fn range(&self) -> Result<f64> {
        self.ratio(15)
    }
}

/// The spread of f over the seven corners that the FC range must cover, from rppd alone: 286 ohm/sq
/// (+2.0 % by TC) at ss_hot to 234 ohm/sq (-1.0 %) at ff_cold. An estimate from the sheet
/// resistance only; `merloom size` prints the measured spread beside it.
pub fn rppd_corner_spread() -> f64 {
    (286.0 * 1.02) / (234.0 * 0.99)
}

// PLANNED SIZING

/// Design inputs of the report.
#[derive(Debug, Clone, PartialEq)]
pub struct SizingInputs {
    pub t_min_ns: f64,
    pub t_int_ns: f64,
    /// Half the v span over the control window. 0.32 gives +-12.8 % at lambda_opt, a margin over
    /// the 10 % tuning rows.
    pub half_span: f64,
}

impl SizingInputs {
    /// t_min = 2 t_int (the paper's design, lambda = 2/3), with f(v = 0.5) = 155 MHz by McNeill eqn. 12.
    pub fn design() -> SizingInputs {
        let ratio = 0.5; // t_int / t_min
        let f_centre = 155e6;
        let t_min = (1.0 - 0.5 * ratio / (1.0 + ratio)) / (2.0 * f_centre);
        SizingInputs { t_min_ns: t_min * 1e9, t_int_ns: ratio * t_min * 1e9, half_span: 0.32 }
    }

    /// Each input against its own range, in its own unit.
    pub fn check(&self) -> Result<()> {
        let input = |name, value, unit, rule| Err(SizingError::Input { name, value, unit, rule });
        if !self.t_min_ns.is_finite() || self.t_min_ns <= 0.0 {
            return input("t_min", self.t_min_ns, "ns", "must be a positive number");
        }
        if !self.t_int_ns.is_finite() || self.t_int_ns < 0.0 {
            return input("t_int", self.t_int_ns, "ns", "must be zero or a positive number");
        }
        if !self.half_span.is_finite() || self.half_span <= 0.0 || self.half_span > 0.5 {
            return input("v half span", self.half_span, "", "must be above 0 and at most 0.5");
        }
        Ok(())
    }

    /// v at VCTL, the window's ends mapped onto 0.5 -+ half_span.
    pub fn v_at(&self, vctl: f64) -> f64 {
        0.5 + self.half_span * (vctl - VCTL_MID_V) / (VCTL_HI_V - VCTL_MID_V)
    }
}

#[derive(Debug, Clone)]
pub struct LamRow {
    pub code: u32,
    pub lambda: f64,
    pub figures: SweepFigures,
}

#[derive(Debug, Clone)]
pub struct SizingReport {
    pub inputs: SizingInputs,
    pub lambda_opt: f64,
    pub f_centre_mhz: f64,
    pub lam_rows: Vec<LamRow>,
    pub lam_range: (f64, f64),
    /// None where lambda_opt lies outside the LAM range.
    pub lam_nominal: Option<u32>,
    pub lam_nearest: u32,
    /// End-line error at lambda_opt + 0.01, over the design span and over v = 0.25..0.75.
    pub lin_err_per_0p01: f64,
    pub lin_err_per_0p01_quarter: f64,
    pub fc_ratios: Vec<f64>,
    pub fc_step_pct: f64,
    pub fc_range: f64,
    pub spread_estimate: f64,
}

/// The planned figures at the given inputs, with the LAM table of the drawn translinear cell.
pub fn report(inputs: &SizingInputs, lam: &LambdaTrim) -> Result<SizingReport> {
    inputs.check()?;
    let (tm, ti) = (inputs.t_min_ns * 1e-9, inputs.t_int_ns * 1e-9);
    let lopt = lambda_opt(tm, ti)?;
    let mut lam_rows = Vec::new();
    for code in 0..16 {
        let l = lam.lambda(code)?;
        lam_rows.push(LamRow { code, lambda: l, figures: window_figures(tm, ti, l, inputs.half_span)? });
    }
    let fc = CentreTrim::design();
    let fc_ratios: Result<Vec<f64>> = (0..16).map(|c| fc.ratio(c)).collect();
    Ok(SizingReport {
        inputs: inputs.clone(),
        lambda_opt: lopt,
        f_centre_mhz: f_of_v(tm, ti, lopt, 0.5)? / 1e6,
        lam_range: lam.range()?,
        lam_nominal: lam.nominal_code(lopt)?,
        lam_nearest: lam.nearest_code(lopt)?,
        lam_rows,
        lin_err_per_0p01: window_figures(tm, ti, lopt + 0.01, inputs.half_span)?.lin_err_pct,
        lin_err_per_0p01_quarter: window_figures(tm, ti, lopt + 0.01, 0.25)?.lin_err_pct,
        fc_ratios: fc_ratios?,
        fc_step_pct: 100.0 * (fc.step_ratio - 1.0),
        fc_range: fc.range()?,
        spread_estimate: rppd_corner_spread(),
    })
}

pub const REPORT_TITLE: &str =
    "Sizing of the VCO after \"Interpolating ring VCO with V-to-f linearity compensation\" (McNeill)";

impl SizingReport {
    pub fn text(&self) -> String {
        let i = &self.inputs;
        let (low, high) = self.lam_range;
        let mut s = format!("{REPORT_TITLE}\n\n");
        s.push_str("Planned: McNeill eqns. 2, 8, 9 and 11, nothing simulated\n");
        s.push_str(&format!("t_min {:.4} ns, t_int {:.4} ns: lambda {:.4} (McNeill eqn. 11)\n", i.t_min_ns, i.t_int_ns, self.lambda_opt));
        match self.lam_nominal {
            Some(code) => s.push_str(&format!("nominal LAM code {code}, LAM range {low:.4} to {high:.4}\n")),
            None => {
                let side = if self.lambda_opt < low { "below" } else { "above" };
                s.push_str(&format!(
                    "lambda {:.4} lies {side} the LAM range {low:.4} to {high:.4}: no code is nominal, code {} is the nearest\n",
                    self.lambda_opt, self.lam_nearest
                ));
            }
        }
        s.push_str(&format!("f at v = 0.5 and lambda {:.4}: {:.2} MHz (McNeill eqn. 9)\n", self.lambda_opt, self.f_centre_mhz));
        s.push_str(&format!(
            "v = 0.5 +- {} over the specification's control window VCTL {VCTL_LO_V:.2} to {VCTL_HI_V:.2} V (v {:.3} to {:.3}, 9 points)\n",
            i.half_span,
            i.v_at(VCTL_LO_V),
            i.v_at(VCTL_HI_V)
        ));
        let code = self.lam_nominal.unwrap_or(self.lam_nearest);
        let tune = &self.lam_rows[code as usize].figures;
        s.push_str(&format!(
            "tune at LAM code {code}: {:.2} % up and {:.2} % down, against at least {TUNE_MIN_PCT:.0} %{}\n\n",
            tune.tune_up_pct,
            tune.tune_down_pct,
            if tune.short_of_rows() { ", short of the tuning rows" } else { "" }
        ));
        s.push_str("| LAM code | lambda (drawn) | tune_up % | tune_down % | lin_err % of centre |\n|---|---|---|---|---|\n");
        for r in &self.lam_rows {
            let mark = match self.lam_nominal {
                Some(code) if code == r.code => " (nominal)",
                None if r.code == self.lam_nearest => " (nearest, outside)",
                _ => "",
            };
            s.push_str(&format!(
                "| {}{} | {:.4} | {:.2} | {:.2} | {:.3} |\n",
                r.code, mark, r.lambda, r.figures.tune_up_pct, r.figures.tune_down_pct, r.figures.lin_err_pct
            ));
        }
        s.push_str(&format!(
            "\nend-line error for 0.01 of lambda error: {:.3} % of centre over v = 0.5 +- {}, {:.3} % over v = 0.25 to 0.75\n",
            self.lin_err_per_0p01, i.half_span, self.lin_err_per_0p01_quarter
        ));
        s.push_str(&format!(
            "FC trim: 16 codes in steps of {:.1} %, range {:.3}, against {:.3} of spread in f from rppd alone (range over spread {:.3})\n",
            self.fc_step_pct, self.fc_range, self.spread_estimate, self.fc_range / self.spread_estimate
        ));
        s
    }

    /// The planned figures at the top level and the measured ones under "measured".
    pub fn json(&self, measured: &Measured) -> String {
        let i = &self.inputs;
        let lam: Vec<String> = self
            .lam_rows
            .iter()
            .map(|r| {
                format!(
                    "{{\"code\": {}, \"lambda\": {:e}, \"tune_up_pct\": {:e}, \"tune_down_pct\": {:e}, \"lin_err_pct\": {:e}}}",
                    r.code, r.lambda, r.figures.tune_up_pct, r.figures.tune_down_pct, r.figures.lin_err_pct
                )
            })
            .collect();
        let fc: Vec<String> = self.fc_ratios.iter().map(|r| format!("{r:e}")).collect();
        let nominal = self.lam_nominal.map_or("null".to_string(), |c| c.to_string());
        format!(
            "{{\"t_min_ns\": {:e}, \"t_int_ns\": {:e}, \"v_half_span\": {:e}, \"vctl_v\": [{VCTL_LO_V:e}, {VCTL_MID_V:e}, {VCTL_HI_V:e}], \
\"lambda_opt\": {:e}, \"f_centre_mhz\": {:e}, \"lam_codes\": [{}], \"lam_range\": [{:e}, {:e}], \"lam_nominal_code\": {nominal}, \
\"lam_nearest_code\": {}, \"lin_err_pct_per_0p01_lambda\": {:e}, \"fc_ratios\": [{}], \"fc_step_pct\": {:e}, \"fc_range\": {:e}, \
\"corner_spread_estimate\": {:e}, \"measured\": {}, \"grid\": [{}]}}\n",
            i.t_min_ns,
            i.t_int_ns,
            i.half_span,
            self.lambda_opt,
            self.f_centre_mhz,
            lam.join(", "),
            self.lam_range.0,
            self.lam_range.1,
            self.lam_nearest,
            self.lin_err_per_0p01,
            fc.join(", "),
            self.fc_step_pct,
            self.fc_range,
            self.spread_estimate,
            measured.json(),
            grid().join(", ")
        )
    }
}

/// A fixed grid of (t_min, t_int, lambda, v) with McNeill eqn. 8's x and eqn. 9's f, for the sympy test.
fn grid() -> Vec<String> {
    let mut out = Vec::new();
    for (tm, ti) in [(2.0, 1.0), (1.0, 2.0), (3.0, 0.5), (1.0, 0.0)] {
        let lo = lambda_opt(tm, ti).expect("grid delays are legal");
        for lambda in [lo, lo + 1e-3, lo - 1e-3, 1.0, 0.63] {
            for k in 0..=20 {
                let v = k as f64 / 20.0;
                let x = x_of_v(lambda, v).expect("grid lambda and v are legal");
                let f = f_of_v(tm, ti, lambda, v).expect("grid point is legal");
                out.push(format!(
                    "{{\"t_min\": {tm:e}, \"t_int\": {ti:e}, \"lambda\": {lambda:e}, \"v\": {v:e}, \"x\": {x:e}, \"f\": {f:e}}}"
                ));
            }
        }
    }
    out
}

fn json_string(text: &str) -> String {
    let mut out = String::from("\"");
    for c in text.chars() {
        match c {
            '"' => out.push_str("\\\""),
            '\\' => out.push_str("\\\\"),
            c if (c as u32) < 0x20 => out.push_str(&format!("\\u{:04x}", c as u32)),
            c => out.push(c),
        }
    }
    out.push('"');
    out
}

fn json_names(names: &[String]) -> String {
    let quoted: Vec<String> = names.iter().map(|n| json_string(n)).collect();
    format!("[{}]", quoted.join(", "))
}

// MEASURED SPREAD

/// The corners of the VCO's specification. The corner set of the table must hold every one of them.
pub const SPEC_CORNERS: [&str; 7] = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"];

/// The centre window of f (MHz) that the FC trim must reach at every corner.
pub const CENTRE_LOW_MHZ: f64 = 153.45;
pub const CENTRE_HIGH_MHZ: f64 = 156.55;

pub const CORNER_HEADER: &str = "set,corner,f_fc0_mhz,f_fc8_mhz,f_fc15_mhz,lambda_opt";

/// One run of the ring bench, as the corner table (doc/ring_corners.csv) holds it.
#[derive(Debug, Clone, PartialEq)]
pub struct RingCorner {
    /// "corner" for the seven sign-off corners, "crossing" for the crossings run outside CI.
    pub set: String,
    pub corner: String,
    pub f_fc0_mhz: f64,
    pub f_fc8_mhz: f64,
    pub f_fc15_mhz: f64,
    pub lambda_opt: f64,
}

impl RingCorner {
    /// The FC end codes reach the centre window: code 0 at or below it, code 15 at or above it.
    pub fn fc_covers(&self) -> bool {
        self.f_fc0_mhz <= CENTRE_HIGH_MHZ && self.f_fc15_mhz >= CENTRE_LOW_MHZ
    }
}

/// The corner table with the command that made it.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerTable {
    pub made_by: String,
    pub rows: Vec<RingCorner>,
}

/// The table's rows. The first line must name the command that made it, the second must be
/// CORNER_HEADER, and every other line a row of six fields. The corner set must hold exactly the
/// specification's corners. The crossing set may be absent, and a crossing must not carry the name
/// of a specification corner, because the crossings' own run also holds a tt that the table leaves out.
pub fn ring_corners(text: &str) -> std::result::Result<CornerTable, String> {
    let mut lines = text.lines().enumerate();
    let made_by = match lines.next() {
        Some((_, l)) if l.starts_with("# made by: ") && !l["# made by: ".len()..].trim().is_empty() => {
            l["# made by: ".len()..].trim().to_string()
        }
        _ => return Err("line 1: expected '# made by: COMMAND'".to_string()),
    };
    match lines.next() {
        Some((_, l)) if l.trim() == CORNER_HEADER => {}
        _ => return Err(format!("line 2: expected the header '{CORNER_HEADER}'")),
    }

    let mut rows = Vec::new();
    for (i, line) in lines {
        let n = i + 1;
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let [set, corner, f0, f8, f15, lambda] = fields[..] else {
            return Err(format!("line {n}: expected 6 fields, got {}: '{line}'", fields.len()));
        };
        if set != "corner" && set != "crossing" {
            return Err(format!("line {n}: set '{set}' is neither 'corner' nor 'crossing'"));
        }
        if corner.is_empty() {
            return Err(format!("line {n}: no corner name"));
        }
        let in_spec = SPEC_CORNERS.contains(&corner);
        if set == "corner" && !in_spec {
            return Err(format!("line {n}: corner {corner} is not a corner of the VCO's specification ({})", SPEC_CORNERS.join(" ")));
        }
        if set == "crossing" && in_spec {
            return Err(format!("line {n}: crossing {corner} has the name of a corner of the VCO's specification"));
        }
        let number = |what: &str, v: &str| -> std::result::Result<f64, String> {
            match v.parse::<f64>() {
                Ok(x) if x.is_finite() && x > 0.0 => Ok(x),
                _ => Err(format!("line {n}: {what} '{v}' is not a positive number")),
            }
        };
        rows.push(RingCorner {
            set: set.to_string(),
            corner: corner.to_string(),
            f_fc0_mhz: number("f_fc0_mhz", f0)?,
            f_fc8_mhz: number("f_fc8_mhz", f8)?,
            f_fc15_mhz: number("f_fc15_mhz", f15)?,
            lambda_opt: number("lambda_opt", lambda)?,
        });
        if rows.iter().filter(|r| r.set == set && r.corner == corner).count() > 1 {
            return Err(format!("line {n}: {set} {corner} is listed twice"));
        }
    }

    let missing: Vec<&str> =
        SPEC_CORNERS.into_iter().filter(|c| !rows.iter().any(|r| r.set == "corner" && r.corner == *c)).collect();
    if !missing.is_empty() {
        return Err(format!("the corner set lacks {} (the VCO's specification has {})", missing.join(" "), SPEC_CORNERS.join(" ")));
    }
    Ok(CornerTable { made_by, rows })
}

/// The least and the greatest of one figure over a set of rows, with their corners.
#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub least: (String, f64),
    pub greatest: (String, f64),
}

impl Spread {
    pub fn of(rows: &[&RingCorner], figure: fn(&RingCorner) -> f64) -> Option<Spread> {
        let least = rows.iter().min_by(|a, b| figure(a).total_cmp(&figure(b)))?;
        let greatest = rows.iter().max_by(|a, b| figure(a).total_cmp(&figure(b)))?;
        Some(Spread { least: (least.corner.clone(), figure(least)), greatest: (greatest.corner.clone(), figure(greatest)) })
    }

    pub fn ratio(&self) -> f64 {
        self.greatest.1 / self.least.1
    }
}

/// One set of the table (corners or crossings) against the trims' ranges.
#[derive(Debug, Clone, PartialEq)]
pub struct SetSummary {
    pub set: &'static str,
    pub names: Vec<String>,
    pub f_fc8_mhz: Spread,
    pub lambda_opt: Spread,
    /// Runs whose FC end codes miss the centre window.
    pub fc_misses: Vec<String>,
    /// Runs whose lambda_opt lies outside the LAM range with a code to spare.
    pub lam_misses: Vec<String>,
}

/// The measured spread of f at the nominal FC code and of lambda_opt against the trims' ranges.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    /// Where the table was read, as the report names it.
    pub source: String,
    pub made_by: String,
    pub fc_drawn_range: f64,
    pub fc_planned_range: f64,
    /// lambda at codes 1 and 14, the LAM range with a code to spare at each end.
    pub lam_spare: (f64, f64),
    pub sets: Vec<SetSummary>,
}

impl Measured {
    pub fn of(table: &CornerTable, source: &str, fc_drawn_range: f64, lam: &LambdaTrim) -> Result<Measured> {
        let fc_drawn_range = finite("drawn FC range", fc_drawn_range)?;
        if fc_drawn_range <= 0.0 {
            return Err(SizingError::Input { name: "drawn FC range", value: fc_drawn_range, unit: "", rule: "must be positive" });
        }
        let (one, fourteen) = (lam.lambda(1)?, lam.lambda(14)?);
        let (low, high) = (one.min(fourteen), one.max(fourteen));
        let mut sets = Vec::new();
        for set in ["corner", "crossing"] {
            let picked: Vec<&RingCorner> = table.rows.iter().filter(|r| r.set == set).collect();
            let (Some(f), Some(l)) = (Spread::of(&picked, |r| r.f_fc8_mhz), Spread::of(&picked, |r| r.lambda_opt)) else {
                continue;
            };
            let names = |keep: &dyn Fn(&RingCorner) -> bool| -> Vec<String> {
                picked.iter().filter(|r| keep(r)).map(|r| r.corner.clone()).collect()
            };
            sets.push(SetSummary {
                set,
                names: names(&|_| true),
                f_fc8_mhz: f,
                lambda_opt: l,
                fc_misses: names(&|r| !r.fc_covers()),
                lam_misses: names(&|r| r.lambda_opt < low || r.lambda_opt > high),
            });
        }
        Ok(Measured {
            source: source.to_string(),
            made_by: table.made_by.clone(),
            fc_drawn_range,
            fc_planned_range: CentreTrim::design().range()?,
            lam_spare: (low, high),
            sets,
        })
    }

    pub fn text(&self) -> String {
        let mut s = format!("\nMeasured: bench ring at fixed bench currents, from {}\n", self.source);
        s.push_str(&format!("made by: {}\n", self.made_by));
        s.push_str(&format!("FC range {:.3} drawn in fc_trim (codes 15 / 0), {:.3} planned\n", self.fc_drawn_range, self.fc_planned_range));
        s.push_str(&format!("LAM range with a code to spare {:.4} to {:.4} (codes 1 and 14, drawn)\n", self.lam_spare.0, self.lam_spare.1));
        match self.sets.iter().find(|set| set.set == "crossing") {
            Some(crossing) => s.push_str(&format!("crossings: {}\n", crossing.names.join(" "))),
            None => s.push_str("crossings: none in the table\n"),
        }
        s.push_str("| set | runs | f at FC 8, least (MHz) | greatest (MHz) | spread | spread over drawn range | FC ends miss the window at | lambda_opt least | greatest | outside the LAM range at |\n");
        s.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
        let list = |names: &[String]| if names.is_empty() { "none".to_string() } else { names.join(" ") };
        for set in &self.sets {
            let (f, l) = (&set.f_fc8_mhz, &set.lambda_opt);
            s.push_str(&format!(
                "| {} | {} | {:.2} ({}) | {:.2} ({}) | {:.3} | {:.3} | {} | {:.4} ({}) | {:.4} ({}) | {} |\n",
                set.set,
                set.names.len(),
                f.least.1,
                f.least.0,
                f.greatest.1,
                f.greatest.0,
                f.ratio(),
                f.ratio() / self.fc_drawn_range,
                list(&set.fc_misses),
                l.least.1,
                l.least.0,
                l.greatest.1,
                l.greatest.0,
                list(&set.lam_misses)
            ));
        }
        s
    }

    pub fn json(&self) -> String {
        let extreme = |(name, value): &(String, f64)| format!("{{\"run\": {}, \"value\": {value:e}}}", json_string(name));
        let sets: Vec<String> = self
            .sets
            .iter()
            .map(|set| {
                let (f, l) = (&set.f_fc8_mhz, &set.lambda_opt);
                format!(
                    "{{\"set\": \"{}\", \"runs\": {}, \"f_fc8_mhz_least\": {}, \"f_fc8_mhz_greatest\": {}, \"f_spread\": {:e}, \
\"spread_over_drawn_range\": {:e}, \"fc_misses\": {}, \"lambda_opt_least\": {}, \"lambda_opt_greatest\": {}, \"lam_misses\": {}}}",
                    set.set,
                    json_names(&set.names),
                    extreme(&f.least),
                    extreme(&f.greatest),
                    f.ratio(),
                    f.ratio() / self.fc_drawn_range,
                    json_names(&set.fc_misses),
                    extreme(&l.least),
                    extreme(&l.greatest),
                    json_names(&set.lam_misses)
                )
            })
            .collect();
        format!(
            "{{\"source\": {}, \"made_by\": {}, \"fc_range_drawn\": {:e}, \"fc_range_planned\": {:e}, \"lam_spare_range\": [{:e}, {:e}], \"sets\": [{}]}}",
            json_string(&self.source),
            json_string(&self.made_by),
            self.fc_drawn_range,
            self.fc_planned_range,
            self.lam_spare.0,
            self.lam_spare.1,
            sets.join(", ")
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The drawn translinear cell's table, (24 + code) / 48, held here so that the sizing tests need
    /// no gallery. tests/trim_handoff.rs holds the gallery cell to it.
    fn drawn_table() -> LambdaTrim {
        LambdaTrim { fixed_a: 24, b: 48, segments: [1, 2, 4, 8], off_leak: 0.0 }
    }

    #[test]
    fn eqn11_lambda_two_thirds_and_x_at_half() {
        let l = lambda_opt(2.0, 1.0).unwrap();
        assert!((l - 2.0 / 3.0).abs() < 1e-15, "McNeill eqn. 11 lambda = t_min / (t_min + t_int): got {l}");
        let x = x_of_v(l, 0.5).unwrap();
        assert!((x - 0.4).abs() < 1e-15, "McNeill eqn. 8 at v = 0.5: got {x}");
    }

    #[test]
    fn eqn11_lambda_in_both_orders() {
        // Hand calculation: t_min = 2, t_int = 1 gives 2/3; swapped, 1/3.
        let a = lambda_opt(2.0, 1.0).unwrap();
        let b = lambda_opt(1.0, 2.0).unwrap();
        assert!((a - 2.0 / 3.0).abs() < 1e-15, "McNeill eqn. 11 lambda with t_min 2, t_int 1: got {a}");
        assert!((b - 1.0 / 3.0).abs() < 1e-15, "McNeill eqn. 11 lambda with t_min 1, t_int 2: got {b}");
    }

    #[test]
    fn f_is_linear_in_v_at_lambda_opt() {
        let (tm, ti) = (2.0, 1.0);
        let l = lambda_opt(tm, ti).unwrap();
        let f: Vec<f64> = (0..=100).map(|k| f_of_v(tm, ti, l, k as f64 / 100.0).unwrap()).collect();
        let scale = f.iter().cloned().fold(0.0, f64::max);
        for k in 1..100 {
            let d2 = f[k + 1] - 2.0 * f[k] + f[k - 1];
            assert!(d2.abs() <= 1e-12 * scale, "McNeill eqn. 11 lambda: second difference {d2} at point {k}");
        }
        // One step away the curvature is plain: the same test must see it.
        let g: Vec<f64> = (0..=100).map(|k| f_of_v(tm, ti, l + 0.02, k as f64 / 100.0).unwrap()).collect();
        assert!((g[51] - 2.0 * g[50] + g[49]).abs() > 1e-8 * scale);
    }

    #[test]
    fn eqn9_equals_eqn8_in_eqn2() {
        for &l in &[0.5, 2.0 / 3.0, 1.0, 1.3] {
            for k in 0..=10 {
                let v = k as f64 / 10.0;
                let a = f_of_v(2.0, 1.0, l, v).unwrap();
                let b = f_of_x(2.0, 1.0, x_of_v(l, v).unwrap()).unwrap();
                assert!((a - b).abs() < 1e-14 * a);
            }
        }
    }

    #[test]
    fn hand_calculation_lambda_one_is_1_01_pct() {
        // lambda = 1 (x = v), v = 0.25..0.75, t_min = 2 t_int. At v = 0.5 the end line is
        // (1/4.5 + 1/5.5)/4 against 1/5: 1/99 of centre, 1.0101 %.
        let fig = window_figures(2.0, 1.0, 1.0, 0.25).unwrap();
        assert!((fig.lin_err_pct - 100.0 / 99.0).abs() < 1e-9, "got {}", fig.lin_err_pct);
    }

    #[test]
    fn hand_calculation_lambda_error_of_0_01_is_0_037_pct() {
        let l = lambda_opt(2.0, 1.0).unwrap();
        let fig = window_figures(2.0, 1.0, l + 0.01, 0.25).unwrap();
        assert!((fig.lin_err_pct - 0.037).abs() < 0.0005, "got {}", fig.lin_err_pct);
        let fig = window_figures(2.0, 1.0, l - 0.01, 0.25).unwrap();
        assert!((fig.lin_err_pct - 0.038).abs() < 0.0005, "got {}", fig.lin_err_pct);
    }

    #[test]
    fn tuning_is_exactly_ten_pct_at_quarter_span_and_12_8_at_design_span() {
        let l = lambda_opt(2.0, 1.0).unwrap();
        let a = window_figures(2.0, 1.0, l, 0.25).unwrap();
        assert!((a.tune_up_pct - 10.0).abs() < 1e-9 && (a.tune_down_pct - 10.0).abs() < 1e-9);
        let b = window_figures(2.0, 1.0, l, 0.32).unwrap();
        assert!((b.tune_up_pct - 12.8).abs() < 1e-9 && (b.tune_down_pct - 12.8).abs() < 1e-9);
    }

    #[test]
    fn domain_errors() {
        assert_eq!(lambda_opt(0.0, 1.0), Err(SizingError::TMinNotPositive(0.0)));
        assert_eq!(lambda_opt(-1.0, 1.0), Err(SizingError::TMinNotPositive(-1.0)));
        assert_eq!(lambda_opt(1.0, -0.1), Err(SizingError::TIntNegative(-0.1)));
        assert!(lambda_opt(1.0, 0.0).is_ok(), "t_int = 0 is legal: no interpolation");
        assert!(matches!(lambda_opt(f64::NAN, 1.0), Err(SizingError::NotFinite(..))));
        assert_eq!(x_of_v(0.0, 0.5), Err(SizingError::LambdaNotPositive(0.0)));
        assert_eq!(x_of_v(-0.5, 0.5), Err(SizingError::LambdaNotPositive(-0.5)));
        assert_eq!(x_of_v(0.5, 1.0 + 1e-9), Err(SizingError::FractionOutOfRange("v", 1.0 + 1e-9)));
        assert_eq!(x_of_v(0.5, -1e-9), Err(SizingError::FractionOutOfRange("v", -1e-9)));
        assert!(x_of_v(0.5, 1.0).is_ok() && x_of_v(0.5, 0.0).is_ok());
        assert!(matches!(x_of_v(0.5, f64::NAN), Err(SizingError::NotFinite(..))));
        assert!(matches!(f_of_v(2.0, 1.0, f64::NAN, 0.5), Err(SizingError::NotFinite(..))));
        assert!(matches!(f_of_x(2.0, 1.0, 1.5), Err(SizingError::FractionOutOfRange(..))));
        assert!(matches!(sweep_figures(&[1.0, 2.0]), Err(SizingError::TooFewPoints(2))));
        assert!(matches!(sweep_figures(&[1.0, f64::NAN, 2.0]), Err(SizingError::NotFinite(..))));
    }

    #[test]
    fn window_span_just_inside_and_just_past_each_end() {
        assert!(window_figures(2.0, 1.0, 0.6, 0.5).is_ok());
        assert!(window_figures(2.0, 1.0, 0.6, 1e-6).is_ok());
        for span in [0.0, -1e-9, 0.5 + 1e-9] {
            assert_eq!(window_figures(2.0, 1.0, 0.6, span), Err(SizingError::SpanOutOfRange(span)));
        }
        assert!(matches!(window_figures(2.0, 1.0, 0.6, f64::NAN), Err(SizingError::NotFinite(..))));
    }

    #[test]
    fn inputs_are_refused_in_their_own_units() {
        let design = SizingInputs::design();
        assert_eq!(design.check(), Ok(()));
        let cases = [
            (SizingInputs { t_min_ns: -5.0, ..design.clone() }, "t_min = -5 ns must be a positive number"),
            (SizingInputs { t_min_ns: 0.0, ..design.clone() }, "t_min = 0 ns"),
            (SizingInputs { t_min_ns: f64::INFINITY, ..design.clone() }, "t_min = inf ns"),
            (SizingInputs { t_int_ns: -1e-6, ..design.clone() }, "t_int = -0.000001 ns must be zero or a positive number"),
            (SizingInputs { t_int_ns: f64::NAN, ..design.clone() }, "t_int = NaN ns"),
            (SizingInputs { half_span: 0.0, ..design.clone() }, "v half span = 0 must be above 0 and at most 0.5"),
            (SizingInputs { half_span: 0.5000001, ..design.clone() }, "v half span = 0.5000001 must be above 0"),
            (SizingInputs { half_span: -0.1, ..design.clone() }, "v half span = -0.1"),
        ];
        for (inputs, want) in cases {
            let err = report(&inputs, &drawn_table()).unwrap_err().to_string();
            assert!(err.contains(want), "'{err}' does not say '{want}'");
        }
        assert!(report(&SizingInputs { t_int_ns: 0.0, ..design.clone() }, &drawn_table()).is_ok());
        assert!(report(&SizingInputs { half_span: 0.5, ..design.clone() }, &drawn_table()).is_ok());
        assert!(report(&SizingInputs { t_min_ns: 1e-6, t_int_ns: 1e-6, ..design }, &drawn_table()).is_ok());
    }

    #[test]
    fn v_maps_the_control_window() {
        let inputs = SizingInputs::design();
        assert!((inputs.v_at(VCTL_LO_V) - 0.18).abs() < 1e-12);
        assert!((inputs.v_at(VCTL_MID_V) - 0.5).abs() < 1e-12);
        assert!((inputs.v_at(VCTL_HI_V) - 0.82).abs() < 1e-12);
    }

    #[test]
    fn lambda_trim_table() {
        let t = drawn_table();
        assert!((t.lambda(0).unwrap() - 24.0 / 48.0).abs() < 1e-12);
        assert!((t.lambda(15).unwrap() - 39.0 / 48.0).abs() < 1e-12);
        for c in 1..16 {
            let step = t.lambda(c).unwrap() - t.lambda(c - 1).unwrap();
            assert!(step > 0.0 && step <= 0.025, "code {c}: step {step}");
        }
        assert_eq!(t.lambda(16), Err(SizingError::CodeOutOfRange(16)));
        assert_eq!(t.nearest_code(2.0 / 3.0).unwrap(), 8);
        assert_eq!(t.range().unwrap(), (0.5, 39.0 / 48.0));

        // an off group's leak counts at its weight
        let leaky = LambdaTrim { off_leak: 0.014, ..t };
        assert!((leaky.lambda(0).unwrap() - (24.0 + 15.0 * 0.014) / 48.0).abs() < 1e-12);
    }

    #[test]
    fn nominal_code_just_inside_and_just_past_each_end() {
        let t = drawn_table();
        let (low, high) = t.range().unwrap();
        assert_eq!(t.nominal_code(low).unwrap(), Some(0));
        assert_eq!(t.nominal_code(high).unwrap(), Some(15));
        assert_eq!(t.nominal_code(low - 1e-9).unwrap(), None);
        assert_eq!(t.nominal_code(high + 1e-9).unwrap(), None);

        // a falling table: the range is still least to greatest
        let falling = LambdaTrim { fixed_a: 39, b: 48, segments: [0; 4], off_leak: 0.0 };
        assert_eq!(falling.range().unwrap(), (39.0 / 48.0, 39.0 / 48.0));
        assert_eq!(falling.nominal_code(39.0 / 48.0).unwrap(), Some(0));
    }

    #[test]
    fn centre_trim_table() {
        let t = CentreTrim::design();
        assert!((t.range().unwrap() - 1.017f64.powi(15)).abs() < 1e-12);
        assert!((t.range().unwrap() - 1.288).abs() < 0.001, "1.017^15 is 1.288");
        for c in 1..16 {
            let step = t.ratio(c).unwrap() / t.ratio(c - 1).unwrap();
            assert!((step - 1.017).abs() < 1e-12, "equal-percent steps of 1.7 %");
        }
        assert_eq!(t.ratio(16), Err(SizingError::CodeOutOfRange(16)));
        assert!((rppd_corner_spread() - 1.259).abs() < 0.001, "rppd alone spans 1.259");
    }

    #[test]
    fn design_report_centres_on_155_mhz() {
        let r = report(&SizingInputs::design(), &drawn_table()).unwrap();
        assert!((r.f_centre_mhz - 155.0).abs() < 1e-9);
        assert!((r.lambda_opt - 2.0 / 3.0).abs() < 1e-12, "McNeill eqn. 11 lambda = t_min / (t_min + t_int)");
        assert_eq!(r.lam_rows.len(), 16);
        assert_eq!(r.lam_nominal, Some(8));
        let text = r.text();
        assert!(text.contains("| 8 (nominal) |"), "{text}");
        assert!(text.contains("control window VCTL 0.45 to 0.75 V (v 0.180 to 0.820, 9 points)"), "{text}");
        assert!(text.starts_with(REPORT_TITLE));
        assert_eq!(text.matches("Interpolating ring VCO").count(), 1, "the title once, at the head");
    }

    #[test]
    fn tune_short_of_the_rows_is_marked_just_past_the_limit() {
        let run = |half_span| report(&SizingInputs { half_span, ..SizingInputs::design() }, &drawn_table()).unwrap().text();
        let wide = run(0.251);
        assert!(wide.contains("tune at LAM code 8: 10.04 % up and 10.04 % down, against at least 10 %\n"), "{wide}");
        for half_span in [0.249, 1e-6] {
            let narrow = run(half_span);
            assert!(narrow.contains("against at least 10 %, short of the tuning rows\n"), "{narrow}");
        }

        // either side alone is short, in both orders
        let figures = |tune_up_pct, tune_down_pct| SweepFigures { f_centre: 155.0, lin_err_pct: 0.0, tune_up_pct, tune_down_pct };
        assert!(!figures(10.0, 10.0).short_of_rows());
        assert!(figures(10.0, 9.999).short_of_rows());
        assert!(figures(9.999, 10.0).short_of_rows());
    }

    #[test]
    fn lambda_outside_the_lam_range_is_marked_in_both_senses() {
        // t_int 5 t_min: lambda 1/6, below 0.5. t_int 0: lambda 1, above 0.8125.
        for (t_int_ns, side, nearest) in [(5.0, "below", 0), (0.0, "above", 15)] {
            let inputs = SizingInputs { t_min_ns: 1.0, t_int_ns, half_span: 0.32 };
            let r = report(&inputs, &drawn_table()).unwrap();
            assert_eq!((r.lam_nominal, r.lam_nearest), (None, nearest));
            let text = r.text();
            assert!(!text.contains("(nominal)"), "{text}");
            assert!(text.contains(&format!("lies {side} the LAM range 0.5000 to 0.8125: no code is nominal")), "{text}");
            assert!(text.contains(&format!("| {nearest} (nearest, outside) |")), "{text}");
        }
    }

    #[test]
    fn sweep_worst_point_first_or_last_and_tune_in_both_senses() {
        let base = [100.0, 101.0, 102.0, 103.0, 104.0, 105.0, 106.0, 107.0, 108.0];
        let mut early = base;
        early[1] += 0.3;
        let mut late = base;
        late[7] -= 0.3;
        let e = sweep_figures(&early).unwrap();
        let l = sweep_figures(&late).unwrap();
        assert!((e.lin_err_pct - 0.3 / 104.0 * 100.0).abs() < 1e-12);
        assert!((l.lin_err_pct - 0.3 / 104.0 * 100.0).abs() < 1e-12);
        let mut falling = base;
        falling.reverse();
        let (up, down) = (sweep_figures(&base).unwrap(), sweep_figures(&falling).unwrap());
        assert_eq!(up.tune_up_pct, down.tune_up_pct);
        assert_eq!(up.tune_down_pct, down.tune_down_pct);
        assert!((up.tune_up_pct - 400.0 / 104.0).abs() < 1e-12);
    }

    // MEASURED SPREAD

    const MADE: &str = "# made by: python3 python/merloom/ring_corners.py --corners build/signoff/vco.sim.ring/spec/ring\n";

    /// The seven corners at plain values, the given rows in place of theirs, then the extra rows.
    fn table(replace: &[&str], extra: &str) -> String {
        let mut body = String::new();
        for corner in SPEC_CORNERS {
            let own = replace.iter().find(|r| r.split(',').nth(1) == Some(corner));
            match own {
                Some(row) => body.push_str(&format!("{row}\n")),
                None => body.push_str(&format!("corner,{corner},145,150,165,0.69\n")),
            }
        }
        format!("{MADE}{CORNER_HEADER}\n{body}{extra}")
    }

    #[test]
    fn corner_table_reads_rows() {
        let t = ring_corners(&table(&["corner,tt,140.0,155.0,175.0,0.66"], "crossing,ff_wcs_cold_hi,150,170,190,0.7\n")).unwrap();
        assert_eq!(t.rows.len(), 8);
        assert_eq!(t.made_by, MADE["# made by: ".len()..].trim());
        assert_eq!(t.rows[0].f_fc15_mhz, 175.0);
        assert_eq!(t.rows[7].corner, "ff_wcs_cold_hi");
        assert_eq!(t.rows[7].f_fc15_mhz, 190.0);
        assert!(ring_corners(&table(&[], "")).is_ok(), "the crossing set is optional");
    }

    #[test]
    fn corner_table_refuses_bad_lines() {
        let cases = [
            (format!("{CORNER_HEADER}\ncorner,tt,1,2,3,0.6\n"), "line 1: expected '# made by: COMMAND'"),
            (format!("# made by:  \n{CORNER_HEADER}\n"), "line 1: expected '# made by: COMMAND'"),
            (format!("{MADE}set,corner,f\ncorner,tt,1,2,3,0.6\n"), "line 2: expected the header"),
            (table(&[], "crossing,x1,1,2,3\n"), "line 10: expected 6 fields, got 5"),
            (table(&[], "crossing,x1,1,2,3,0.6,7\n"), "line 10: expected 6 fields, got 7"),
            (table(&["corner,tt,1,x2,3,0.6"], ""), "line 3: f_fc8_mhz 'x2' is not a positive number"),
            (table(&["corner,tt,1,2,3,NaN"], ""), "line 3: lambda_opt 'NaN' is not a positive number"),
            (table(&["corner,tt,1,2,-3,0.6"], ""), "line 3: f_fc15_mhz '-3' is not a positive number"),
            (table(&["corner,tt,0,2,3,0.6"], ""), "line 3: f_fc0_mhz '0' is not a positive number"),
            (table(&[], "corners,x1,1,2,3,0.6\n"), "line 10: set 'corners'"),
            (table(&[], "crossing,,1,2,3,0.6\n"), "line 10: no corner name"),
            (table(&[], "corner,tt,1,2,3,0.6\n"), "line 10: corner tt is listed twice"),
            (table(&[], "crossing,x1,1,2,3,0.6\ncrossing,x1,1,2,3,0.6\n"), "line 11: crossing x1 is listed twice"),
            (table(&[], "corner,ss,1,2,3,0.6\n"), "line 10: corner ss is not a corner of the VCO's specification"),
            (table(&[], "crossing,tt,1,2,3,0.6\n"), "line 10: crossing tt has the name of a corner"),
            (String::new(), "line 1"),
        ];
        for (text, want) in cases {
            let err = ring_corners(&text).unwrap_err();
            assert!(err.contains(want), "'{err}' does not say '{want}'");
        }
    }

    #[test]
    fn corner_table_missing_any_specification_corner_fails() {
        for corner in SPEC_CORNERS {
            let text: String = table(&[], "").lines().filter(|l| l.split(',').nth(1) != Some(corner)).map(|l| format!("{l}\n")).collect();
            let err = ring_corners(&text).unwrap_err();
            assert_eq!(err, format!("the corner set lacks {corner} (the VCO's specification has tt ss_hot ss_cold ff_hot ff_cold sf fs)"));
        }
        let tt_alone = format!("{MADE}{CORNER_HEADER}\ncorner,tt,143.654,156.541,169.03,0.696086\n");
        assert!(ring_corners(&tt_alone).unwrap_err().contains("lacks ss_hot ss_cold ff_hot ff_cold sf fs"));
        let crossings_alone = format!("{MADE}{CORNER_HEADER}\ncrossing,ss_cold_hi,1,2,3,0.6\n");
        assert!(ring_corners(&crossings_alone).unwrap_err().contains("lacks tt ss_hot"));
        assert!(ring_corners(&format!("{MADE}{CORNER_HEADER}\n")).unwrap_err().contains("lacks tt ss_hot"));
    }

    #[test]
    fn spread_picks_least_and_greatest_in_either_order() {
        let t = ring_corners(&table(&["corner,tt,1,130,3,0.6", "corner,ss_hot,1,180,3,0.7"], "")).unwrap();
        let (a, b) = (&t.rows[0], &t.rows[1]);
        for order in [[a, b], [b, a]] {
            let s = Spread::of(&order, |r| r.f_fc8_mhz).unwrap();
            assert_eq!(s.least, ("tt".to_string(), 130.0));
            assert_eq!(s.greatest, ("ss_hot".to_string(), 180.0));
        }
        assert!(Spread::of(&[], |r| r.f_fc8_mhz).is_none());
    }

    #[test]
    fn fc_coverage_just_past_each_end() {
        let row = |f0: f64, f15: f64| RingCorner { set: "corner".into(), corner: "tt".into(), f_fc0_mhz: f0, f_fc8_mhz: 155.0, f_fc15_mhz: f15, lambda_opt: 0.66 };
        assert!(row(CENTRE_HIGH_MHZ, CENTRE_LOW_MHZ).fc_covers());
        assert!(!row(CENTRE_HIGH_MHZ + 0.01, 170.0).fc_covers());
        assert!(!row(140.0, CENTRE_LOW_MHZ - 0.01).fc_covers());
    }

    #[test]
    fn measured_text_names_the_misses_and_the_crossings() {
        let t = ring_corners(&table(
            &["corner,tt,140,155,175,0.66", "corner,ss_hot,120,130,150,0.80"],
            "crossing,x1,158,170,190,0.52\ncrossing,x2,150,160,170,0.69\n",
        ))
        .unwrap();
        let text = Measured::of(&t, "doc/ring_corners.csv", 1.276, &drawn_table()).unwrap().text();
        assert!(text.contains("| corner | 7 | 130.00 (ss_hot) | 155.00 (tt) | 1.192 | 0.934 | ss_hot |"), "{text}");
        assert!(text.contains("| 0.6600 (tt) | 0.8000 (ss_hot) | ss_hot |"), "{text}");
        assert!(text.contains("| crossing | 2 |"), "{text}");
        assert!(text.contains("| x1 | 0.5200 (x1) | 0.6900 (x2) | x1 |"), "{text}");
        assert!(text.contains("crossings: x1 x2\n"), "{text}");
        assert!(text.contains("from doc/ring_corners.csv\nmade by: python3 python/merloom/ring_corners.py"), "{text}");
    }

    #[test]
    fn measured_lam_misses_just_past_the_spare_codes() {
        let t = drawn_table();
        let (one, fourteen) = (t.lambda(1).unwrap(), t.lambda(14).unwrap());
        let rows = [
            format!("corner,tt,150,155,160,{one}"),
            format!("corner,ss_hot,150,155,160,{fourteen}"),
            format!("corner,ss_cold,150,155,160,{}", one - 1e-6),
            format!("corner,ff_hot,150,155,160,{}", fourteen + 1e-6),
        ];
        let rows: Vec<&str> = rows.iter().map(String::as_str).collect();
        let measured = Measured::of(&ring_corners(&table(&rows, "")).unwrap(), "t.csv", 1.276, &t).unwrap();
        assert_eq!(measured.sets.len(), 1, "no crossing set");
        assert_eq!(measured.sets[0].lam_misses, ["ss_cold", "ff_hot"]);
        assert!(measured.text().contains("crossings: none in the table\n"));
        for bad in [0.0, -1.0, f64::NAN] {
            assert!(Measured::of(&ring_corners(&table(&[], "")).unwrap(), "t.csv", bad, &t).is_err(), "drawn range {bad}");
        }
    }

    #[test]
    fn json_strings_are_escaped() {
        assert_eq!(json_string("a\"b\\c\nd"), "\"a\\\"b\\\\c\\u000ad\"");
        assert_eq!(json_names(&["x".to_string(), "y".to_string()]), "[\"x\", \"y\"]");
    }
}
