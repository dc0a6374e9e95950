use merloom::gallery::gallery_array;
use merloom::prim::UnitArray;
use merloom::tech::Tech;
use merloom::write;
use std::error::Error;
use std::hint::black_box;
use std::time::{Duration, Instant};

const DEFAULT_UNITS: [usize; 2] = [4096, 32768];
const RUNS: usize = 3;
const STAGES: [&str; 5] = ["build", "validate", "spice", "gds", "lef"];

struct Cost {
    stages: [Duration; 5],
    gds_bytes: usize,
}

impl Cost {
    fn total(&self) -> Duration {
        self.stages.iter().sum()
    }
}

// Unstrapped arrays only, each writer timed on its own
fn measure(array: &UnitArray, tech: &Tech) -> Result<Cost, Box<dyn Error>> {
    let start = Instant::now();
    let cell = array.build("array_scaling", tech)?;
    let built = Instant::now();

    cell.validate(tech.rules.grid)?;
    let validated = Instant::now();

    let spice = write::spice::subckt(&cell);
    let spiced = Instant::now();

    let mut gds = Vec::new();
    write::gds::library(&cell).write(&mut gds).map_err(|e| format!("GDS of {}: {e:?}", cell.name))?;
    let gds_done = Instant::now();

    let lef = write::lef::text(&cell)?;
    let lef_done = Instant::now();

    let gds_bytes = gds.len();
    black_box((spice, gds, lef));
    Ok(Cost {
        stages: [built - start, validated - built, spiced - validated, gds_done - spiced, lef_done - gds_done],
        gds_bytes,
    })
}

fn fastest(array: &UnitArray, tech: &Tech) -> Result<Cost, Box<dyn Error>> {
    let mut best = measure(array, tech)?;
    for _ in 1..RUNS {
        let cost = measure(array, tech)?;
        if cost.total() < best.total() {
            best = cost;
        }
    }
    Ok(best)
}

fn main() -> Result<(), Box<dyn Error>> {
    let mut units = Vec::new();
    for arg in std::env::args().skip(1) {
        let n: usize = arg.parse().map_err(|_| format!("unit count '{arg}' is not a whole number"))?;
        if n == 0 {
            return Err("a unit count must be at least 1".into());
        }
        units.push(n);
    }
    if units.is_empty() {
        units.extend(DEFAULT_UNITS);
    }

    let tech = Tech::sg13g2();
    let unit = gallery_array().unit;

    print!("{:>8}", "units");
    for stage in STAGES {
        print!(" {:>12}", format!("{stage} ms"));
    }
    println!(" {:>12} {:>12}", "total ms", "GDS bytes");

    let mut rows = Vec::new();
    for &n in &units {
        let array = UnitArray { unit, n, gate_strap: false, source_strap: false };
        let cost = fastest(&array, &tech)?;
        let ms: Vec<f64> = cost.stages.iter().chain([cost.total()].iter()).map(|d| d.as_secs_f64() * 1e3).collect();
        print!("{n:>8}");
        for value in &ms {
            print!(" {value:>12.2}");
        }
        println!(" {:>12}", cost.gds_bytes);
        rows.push((n, ms));
    }

    // each stage's time over the first count's, beside the ratio of the unit counts
    if let [(first_n, first), .., (last_n, last)] = &rows[..] {
        print!("{:>8}", format!("{last_n}/{first_n}"));
        for (a, b) in first.iter().zip(last) {
            print!(" {:>12.1}", b / a);
        }
        println!(" {:>12}", format!("units {:.1}", *last_n as f64 / *first_n as f64));
    }
    Ok(())
}
