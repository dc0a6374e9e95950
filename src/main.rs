use merloom::{gallery, sizing, tech::Tech, write};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: merloom build --out DIR [--kit ihp-sg13g2]
       merloom bare --cases CSV --out DIR
       merloom size [--json] [--t-min NS --t-int NS] [--span HALF_SPAN_OF_V] [--corners CSV]";

fn build(out: &PathBuf, kit: &str) -> Result<(), Box<dyn std::error::Error>> {
    let tech = Tech::for_kit(kit)?;
    for sub in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(sub))?;
    }
    for cell in gallery::cells(&tech)? {
        write::gds::write(&cell, &tech, &out.join("gds").join(format!("{}.gds", cell.name)))?;
        std::fs::write(out.join("spice").join(format!("{}.spice", cell.name)), write::spice::subckt(&cell))?;
        std::fs::write(out.join("lef").join(format!("{}.lef", cell.name)), write::lef::text(&cell)?)?;
        std::fs::write(out.join("gds").join(format!("{}.json", cell.name)), write::manifest::json(&cell))?;
        println!("built {}", cell.name);
    }
    for (name, cells) in gallery::schematic_cells(&tech)? {
        let text = write::spice::hierarchy(&cells).map_err(|e| format!("{name}: {e}"))?;
        std::fs::write(out.join("spice").join(format!("{name}.spice")), text)?;
        println!("built {name} (schematic only)");
    }
    Ok(())
}

fn number(flag: &str, value: Option<&String>) -> Result<f64, String> {
    let v = value.ok_or_else(|| format!("{flag} needs a number"))?;
    v.parse::<f64>().map_err(|_| format!("{flag}: '{v}' is not a number"))
}

fn run(args: &[String]) -> Result<(), Box<dyn std::error::Error>> {
    let Some(cmd) = args.first() else { return Err(USAGE.into()) };
    let mut it = args[1..].iter();
    match cmd.as_str() {
        "build" => {
            let (mut out, mut kit) = (None, merloom::tech::KIT_NAME.to_string());
            while let Some(a) = it.next() {
                match a.as_str() {
                    "--out" => out = Some(PathBuf::from(it.next().ok_or("--out needs a folder")?)),
                    "--kit" => kit = it.next().ok_or("--kit needs a name")?.clone(),
                    other => return Err(format!("unknown argument '{other}'\n{USAGE}").into()),
                }
            }
            build(&out.ok_or(USAGE)?, &kit)
        }
        "bare" => {
            let (mut cases, mut out) = (None, None);
            while let Some(a) = it.next() {
                match a.as_str() {
                    "--cases" => cases = Some(PathBuf::from(it.next().ok_or("--cases needs a file")?)),
                    "--out" => out = Some(PathBuf::from(it.next().ok_or("--out needs a folder")?)),
                    other => return Err(format!("unknown argument '{other}'\n{USAGE}").into()),
                }
            }
            let (cases, out) = (cases.ok_or(USAGE)?, out.ok_or(USAGE)?);
            let text = std::fs::read_to_string(&cases).map_err(|e| format!("{}: {e}", cases.display()))?;
            let tech = Tech::sg13g2();
            std::fs::create_dir_all(&out)?;
            for (name, mos) in gallery::xor_cases(&text).map_err(|e| format!("{}: {e}", cases.display()))? {
                write::gds::write(&mos.bare_cell(&name, &tech), &tech, &out.join(format!("{name}.gds")))?;
            }
            Ok(())
        }
        "size" => {
            let mut inputs = sizing::SizingInputs::design();
            let (mut json, mut t_min, mut t_int) = (false, None, None);
            let mut corners = PathBuf::from("doc/ring_corners.csv");
            while let Some(a) = it.next() {
                match a.as_str() {
                    "--json" => json = true,
                    "--t-min" => t_min = Some(number(a, it.next())?),
                    "--t-int" => t_int = Some(number(a, it.next())?),
                    "--span" => inputs.half_span = number(a, it.next())?,
                    "--corners" => corners = PathBuf::from(it.next().ok_or("--corners needs a file")?),
                    other => return Err(format!("unknown argument '{other}'\n{USAGE}").into()),
                }
            }
            match (t_min, t_int) {
                (Some(m), Some(i)) => (inputs.t_min_ns, inputs.t_int_ns) = (m, i),
                (None, None) => {}
                _ => return Err("--t-min and --t-int go together".into()),
            }
            let r = sizing::report(&inputs)?;
            if json {
                print!("{}", r.json());
                return Ok(());
            }
            let text = std::fs::read_to_string(&corners).map_err(|e| format!("{}: {e}", corners.display()))?;
            let rows = sizing::ring_corners(&text).map_err(|e| format!("{}: {e}", corners.display()))?;
            let tech = Tech::sg13g2();
            let trim = gallery::fc_trim();
            let drawn = trim.drawn_ratio(15, &tech)? / trim.drawn_ratio(0, &tech)?;
            print!("{}{}", r.text(), sizing::measured_text(&rows, drawn, &sizing::LambdaTrim::design())?);
            Ok(())
        }
        other => Err(format!("unknown command '{other}'\n{USAGE}").into()),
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
