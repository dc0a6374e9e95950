use merloom::tech::{Tech, KIT_NAME};
use merloom::{budget, gallery, sizing, write};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

type Failure = Box<dyn std::error::Error>;

const DEFAULT_CORNERS: &str = "doc/ring_corners.csv";
const DEFAULT_CURRENTS: &str = "doc/vco_currents.csv";

fn usage() -> String {
    let design = sizing::SizingInputs::design();
    format!(
        "usage: merloom COMMAND [OPTION VALUE ...]

merloom build --out DIR [--kit {KIT_NAME}]
  Writes every gallery cell to DIR/gds/CELL.gds, DIR/gds/CELL.json, DIR/spice/CELL.spice and
  DIR/lef/CELL.lef, and every cell without a layout to DIR/spice/CELL.spice.
  --out DIR       output folder, made where missing
  --kit NAME      kit to draw for, {KIT_NAME} (the default and the only kit accepted)

merloom bare --cases CSV --out DIR
  Writes the bare Mos cell of each case to DIR/NAME.gds once the whole list has been read.
  --cases CSV     case list, one name,kind,w,l,ng a line (kind N or P, w and l in um as 2u)
  --out DIR       output folder, made where missing

merloom size [--t-min NS --t-int NS] [--span HALF] [--corners CSV] [--currents CSV] [--json]
  Prints the planned sizing by the equations of \"Interpolating ring VCO with V-to-f linearity
  compensation\" (McNeill), the ring's measured spread from the corner table, and the block's
  device area and supply current by sub-block against the plan's budgets.
  --t-min NS      t_min in ns, the ring's half period at x = 0 (default {:.4})
  --t-int NS      t_int in ns, added to the half period at x = 1 (default {:.4}), given with --t-min
  --span HALF     half span of v over VCTL {:.2} to {:.2} V, above 0 and at most 0.5 (default {:.2})
  --corners CSV   the ring's corner table, every corner of the VCO's specification (default {DEFAULT_CORNERS})
  --currents CSV  the block's current table by part, every corner of the specification (default {DEFAULT_CURRENTS})
  --json          the planned and measured sizing as one JSON object, without the budgets

merloom help | --help | -h
  Prints this text.
",
        design.t_min_ns,
        design.t_int_ns,
        sizing::VCTL_LO_V,
        sizing::VCTL_HI_V,
        design.half_span
    )
}

const HINT: &str = "run 'merloom help' for the commands and their options";

// OPTIONS

/// The options after a command, taken one flag and one value at a time.
struct Options<'a> {
    args: std::slice::Iter<'a, String>,
    seen: Vec<String>,
}

impl<'a> Options<'a> {
    fn new(args: &'a [String]) -> Options<'a> {
        Options { args: args.iter(), seen: Vec::new() }
    }

    fn next_flag(&mut self) -> Result<Option<&'a str>, String> {
        let Some(flag) = self.args.next() else { return Ok(None) };
        if flag.starts_with("--") {
            if self.seen.contains(flag) {
                return Err(format!("{flag} is given twice"));
            }
            self.seen.push(flag.clone());
        }
        Ok(Some(flag.as_str()))
    }

    /// The value after a flag. A value that looks like a flag is refused, so that a missing value
    /// never swallows the next option.
    fn value(&mut self, flag: &str, what: &str) -> Result<&'a str, String> {
        match self.args.next() {
            Some(v) if !v.starts_with("--") => Ok(v.as_str()),
            Some(v) => Err(format!("{flag} needs {what}, got '{v}'")),
            None => Err(format!("{flag} needs {what}")),
        }
    }

    fn number(&mut self, flag: &str, unit: &str) -> Result<f64, String> {
        let text = self.value(flag, &format!("a number ({unit})"))?;
        match text.parse::<f64>() {
            Ok(v) if v.is_finite() => Ok(v),
            _ => Err(format!("{flag}: '{text}' is not a number ({unit})")),
        }
    }
}

fn unknown(flag: &str) -> Failure {
    format!("unknown argument '{flag}'\n{HINT}").into()
}

// FILES

fn make_folder(path: &Path) -> Result<(), String> {
    std::fs::create_dir_all(path).map_err(|e| format!("cannot make folder {}: {e}", path.display()))
}

fn write_file(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

fn read_file(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))
}

// COMMANDS

fn build(options: &mut Options) -> Result<(), Failure> {
    let (mut out, mut kit) = (None, KIT_NAME.to_string());
    while let Some(flag) = options.next_flag()? {
        match flag {
            "--out" => out = Some(PathBuf::from(options.value(flag, "a folder")?)),
            "--kit" => kit = options.value(flag, &format!("a kit name ({KIT_NAME})"))?.to_string(),
            other => return Err(unknown(other)),
        }
    }
    let out = out.ok_or("build needs --out DIR")?;
    if kit != KIT_NAME {
        return Err(format!("--kit: unknown kit '{kit}', merloom draws for {KIT_NAME} only").into());
    }
    let tech = Tech::for_kit(&kit)?;

    let cells = gallery::cells(&tech)?;
    let schematics = gallery::schematic_cells(&tech)?;
    for sub in ["gds", "spice", "lef"] {
        make_folder(&out.join(sub))?;
    }

    for cell in &cells {
        let gds = out.join("gds").join(format!("{}.gds", cell.name));
        write::gds::write(cell, &tech, &gds).map_err(|e| format!("cell {}: {e}", cell.name))?;
        write_file(&out.join("spice").join(format!("{}.spice", cell.name)), &write::spice::subckt(cell))?;
        write_file(&out.join("lef").join(format!("{}.lef", cell.name)), &write::lef::text(cell)?)?;
        write_file(&out.join("gds").join(format!("{}.json", cell.name)), &write::manifest::json(cell))?;
        println!("built {}", cell.name);
    }
    for (name, parts) in &schematics {
        let text = write::spice::hierarchy(parts).map_err(|e| format!("{name}: {e}"))?;
        write_file(&out.join("spice").join(format!("{name}.spice")), &text)?;
        println!("built {name} (schematic only)");
    }
    Ok(())
}

fn bare(options: &mut Options) -> Result<(), Failure> {
    let (mut cases, mut out) = (None, None);
    while let Some(flag) = options.next_flag()? {
        match flag {
            "--cases" => cases = Some(PathBuf::from(options.value(flag, "a case list")?)),
            "--out" => out = Some(PathBuf::from(options.value(flag, "a folder")?)),
            other => return Err(unknown(other)),
        }
    }
    let cases = cases.ok_or("bare needs --cases CSV")?;
    let out = out.ok_or("bare needs --out DIR")?;

    let text = read_file(&cases)?;
    let list = gallery::xor_cases(&text).map_err(|e| format!("{}: {e}", cases.display()))?;
    let tech = Tech::sg13g2();
    let cells: Vec<_> = list.iter().map(|(name, mos)| mos.bare_cell(name, &tech)).collect();

    make_folder(&out)?;
    for cell in &cells {
        write::gds::write(cell, &tech, &out.join(format!("{}.gds", cell.name))).map_err(|e| format!("cell {}: {e}", cell.name))?;
    }
    Ok(())
}

fn size(options: &mut Options) -> Result<(), Failure> {
    let mut inputs = sizing::SizingInputs::design();
    let (mut json, mut t_min, mut t_int) = (false, None, None);
    let mut corners = PathBuf::from(DEFAULT_CORNERS);
    let mut currents = PathBuf::from(DEFAULT_CURRENTS);
    while let Some(flag) = options.next_flag()? {
        match flag {
            "--json" => json = true,
            "--currents" => currents = PathBuf::from(options.value(flag, "a current table")?),
            "--t-min" => t_min = Some(options.number(flag, "ns")?),
            "--t-int" => t_int = Some(options.number(flag, "ns")?),
            "--span" => inputs.half_span = options.number(flag, "fraction of v")?,
            "--corners" => corners = PathBuf::from(options.value(flag, "a corner table")?),
            other => return Err(unknown(other)),
        }
    }
    match (t_min, t_int) {
        (Some(m), Some(i)) => (inputs.t_min_ns, inputs.t_int_ns) = (m, i),
        (None, None) => {}
        _ => return Err("--t-min and --t-int go together".into()),
    }
    inputs.check().map_err(|e| {
        let flag = match &e {
            sizing::SizingError::Input { name: "t_min", .. } => "--t-min",
            sizing::SizingError::Input { name: "t_int", .. } => "--t-int",
            _ => "--span",
        };
        format!("{flag}: {e}")
    })?;

    // The trims come from the drawn cells, so that the sizing report prints what the layout holds.
    let tech = Tech::sg13g2();
    let lam = gallery::translinear_cell().lambda_trim()?;
    let fc = gallery::fc_trim();
    let fc_drawn_range = fc.drawn_ratio(15, &tech)? / fc.drawn_ratio(0, &tech)?;

    let planned = sizing::report(&inputs, &lam)?;
    let text = read_file(&corners)?;
    let table = sizing::ring_corners(&text).map_err(|e| format!("{}: {e}", corners.display()))?;
    let measured = sizing::Measured::of(&table, &corners.display().to_string(), fc_drawn_range, &lam)?;

    // The block's budgets: device area from the generated netlists, current from the parts bench.
    let cells = gallery::vco().cells(&tech)?;
    let area = budget::BlockArea::of(&cells, merloom::vco::top::TOP)?;
    let text = read_file(&currents)?;
    let (made_by, rows) = budget::part_currents(&text, &sizing::SPEC_CORNERS).map_err(|e| format!("{}: {e}", currents.display()))?;

    if json {
        print!("{}", planned.json(&measured));
    } else {
        print!("{}{}\n{}\n{}", planned.text(), measured.text(), area.text(), budget::currents_text(&made_by, &rows));
    }
    Ok(())
}

fn run(args: &[String]) -> Result<(), Failure> {
    let Some(command) = args.first() else {
        return Err(format!("no command given\n{HINT}").into());
    };
    let rest = &args[1..];
    if matches!(command.as_str(), "help" | "--help" | "-h") || rest.iter().any(|a| a == "--help" || a == "-h") {
        print!("{}", usage());
        return Ok(());
    }
    let mut options = Options::new(rest);
    match command.as_str() {
        "build" => build(&mut options),
        "bare" => bare(&mut options),
        "size" => size(&mut options),
        other => Err(format!("unknown command '{other}'\n{HINT}").into()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("merloom: {e}");
            ExitCode::from(2)
        }
    }
}
