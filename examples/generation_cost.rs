use merloom::gallery::gallery_array;
use merloom::prim::UnitArray;
use merloom::tech::Tech;
use merloom::write;
use std::error::Error;
use std::hint::black_box;
use std::time::{Duration, Instant};

const UNITS: [usize; 3] = [64, 512, 4096];
const RUNS: usize = 3;

#[derive(Clone, Copy)]
struct Cost {
    build: Duration,
    validate: Duration,
    writers: Duration,
}

impl Cost {
    fn total(&self) -> Duration {
        self.build + self.validate + self.writers
    }

    fn millis(&self) -> [f64; 4] {
        let ms = |d: Duration| d.as_secs_f64() * 1e3;
        [ms(self.build), ms(self.validate), ms(self.writers), ms(self.total())]
    }
}

// Every view goes to memory, so the disk does not enter the figures.
fn measure(array: &UnitArray, tech: &Tech) -> Result<Cost, Box<dyn Error>> {
    let start = Instant::now();
    let cell = array.build("array_cost", tech)?;
    let built = Instant::now();

    cell.validate(tech.rules.grid)?;
    let validated = Instant::now();

    let spice = write::spice::subckt(&cell);
    let mut gds = Vec::new();
    write::gds::library(&cell).write(&mut gds).map_err(|e| format!("GDS of {}: {e:?}", cell.name))?;
    let lef = write::lef::text(&cell)?;
    let written = Instant::now();
    black_box((spice, gds, lef));

    Ok(Cost { build: built - start, validate: validated - built, writers: written - validated })
}

// The machine is shared, so the fastest of a few runs is kept.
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

fn row(straps: &str, units: &str, values: [f64; 4], digits: usize) {
    let [build, validate, writers, total] = values;
    println!(
        "{straps:<8} {units:>8} {build:>10.digits$} {validate:>12.digits$} {writers:>11.digits$} {total:>10.digits$}"
    );
}

fn main() -> Result<(), Box<dyn Error>> {
    let tech = Tech::sg13g2();
    let unit = gallery_array().unit;

    println!(
        "{:<8} {:>8} {:>10} {:>12} {:>11} {:>10}",
        "straps", "units", "build ms", "validate ms", "writers ms", "total ms"
    );
    for strap in [true, false] {
        let straps = if strap { "G and S" } else { "none" };
        let mut costs = Vec::new();
        for n in UNITS {
            let array = UnitArray { unit, n, gate_strap: strap, source_strap: strap };
            let cost = fastest(&array, &tech)?.millis();
            row(straps, &n.to_string(), cost, 2);
            costs.push(cost);
        }

        // 8 for a cost linear in the units, 64 for a quadratic one
        let ratio = std::array::from_fn(|i| costs[2][i] / costs[1][i]);
        row(straps, "4096/512", ratio, 1);
    }
    Ok(())
}
