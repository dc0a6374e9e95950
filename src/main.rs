//! merloom's command line: `merloom build --out DIR [--kit NAME]`.

use merloom::{gallery, tech::Tech, write};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: merloom build --out DIR [--kit ihp-sg13g2]";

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
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let mut out = None;
    let mut kit = merloom::tech::KIT_NAME.to_string();
    let mut cmd = None;
    let mut it = args.iter();
    while let Some(a) = it.next() {
        match a.as_str() {
            "--out" => out = it.next().map(PathBuf::from),
            "--kit" => match it.next() {
                Some(k) => kit = k.clone(),
                None => {
                    eprintln!("merloom: --kit needs a name\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            "build" if cmd.is_none() => cmd = Some("build"),
            other => {
                eprintln!("merloom: unknown argument '{other}'\n{USAGE}");
                return ExitCode::from(2);
            }
        }
    }
    match (cmd, out) {
        (Some("build"), Some(out)) => match build(&out, &kit) {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("merloom: {e}");
                ExitCode::from(2)
            }
        },
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}
