use crate::cell::{Cell, Device};
use crate::prim::mos::parse_um;
use std::collections::HashMap;
use std::fmt::Write;

/// Share of a sub-block's drawn area that its devices take in a dense analog layout.
pub const DEVICE_SHARE: f64 = 0.4;

/// The plan's area budget for the drawn sub-blocks with their guard rings, in um2.
pub const AREA_BUDGET: [(&str, f64); 6] = [
    ("translinear cell", 2500.0),
    ("control path", 3000.0),
    ("FC trim", 1500.0),
    ("ring", 2000.0),
    ("bias", 1000.0),
    ("output buffer", 300.0),
];
pub const ROUTING_BUDGET_UM2: f64 = 2700.0;
pub const RESERVE_UM2: f64 = 2000.0;
pub const AREA_LIMIT_UM2: f64 = 15000.0;

/// The plan's supply-current budget at the picked code, in uA: its lines, and the parts of
/// vco_meter that each line holds.
pub const CURRENT_BUDGET: [(&str, f64, &[&str]); 3] = [
    ("ring with its buffers, bias and trim", 210.0, &["ring", "bias", "trim"]),
    ("control path", 25.0, &["ctl"]),
    ("output buffer", 60.0, &["outbuf"]),
];
pub const CURRENT_LIMIT_UA: f64 = 400.0;

/// Gate, rppd and cap_cmim area of one sub-block, in um2.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct DeviceArea {
    pub gate: f64,
    pub rppd: f64,
    pub cmim: f64,
}

impl DeviceArea {
    fn add(&mut self, other: &DeviceArea) {
        self.gate += other.gate;
        self.rppd += other.rppd;
        self.cmim += other.cmim;
    }

    /// The drawn area that the devices need at DEVICE_SHARE. cap_cmim lies between Metal5 and
    /// TopMetal1, over the devices, so it takes no area of its own.
    pub fn drawn_estimate(&self) -> f64 {
        (self.gate + self.rppd) / DEVICE_SHARE
    }
}

fn param(device: &Device, name: &str) -> Result<f64, String> {
    let (_, value) = device.params.iter().find(|(k, _)| k == name).ok_or_else(|| format!("{} has no {name}", device.name))?;
    let nm = parse_um(value).map_err(|e| format!("{} {name}: {e}", device.name))?;
    Ok(nm as f64 * 1e-3)
}

fn device_area(device: &Device) -> Result<Option<DeviceArea>, String> {
    let wl = || -> Result<f64, String> { Ok(param(device, "w")? * param(device, "l")?) };
    Ok(match device.model.as_str() {
        "sg13_lv_nmos" | "sg13_lv_pmos" => Some(DeviceArea { gate: wl()?, ..Default::default() }),
        "rppd" => Some(DeviceArea { rppd: wl()?, ..Default::default() }),
        "cap_cmim" => Some(DeviceArea { cmim: wl()?, ..Default::default() }),
        _ => None,
    })
}

/// Area of every device under a cell, through its own subcircuits.
fn cell_area(name: &str, cells: &HashMap<&str, &Cell>) -> Result<DeviceArea, String> {
    let cell = cells.get(name).ok_or_else(|| format!("no cell {name}"))?;
    let mut total = DeviceArea::default();
    for device in &cell.netlist.devices {
        match device_area(device)? {
            Some(area) => total.add(&area),
            None if cells.contains_key(device.model.as_str()) => total.add(&cell_area(&device.model, cells)?),
            None => return Err(format!("{} in {name}: model {} is neither a kit device nor a cell", device.name, device.model)),
        }
    }
    Ok(total)
}

/// Device area of the block's sub-blocks, in the order of AREA_BUDGET.
#[derive(Clone, Debug, PartialEq)]
pub struct BlockArea {
    pub parts: Vec<(&'static str, DeviceArea)>,
}

impl BlockArea {
    /// The top's instances by their cell: bias, fc_trim, ctl_core (its quad counted as the
    /// translinear cell), ring and outbuf.
    pub fn of(cells: &[Cell], top: &str) -> Result<BlockArea, String> {
        let by_name: HashMap<&str, &Cell> = cells.iter().map(|c| (c.name.as_str(), c)).collect();
        let top_cell = by_name.get(top).ok_or_else(|| format!("no cell {top}"))?;
        let mut areas: HashMap<&str, DeviceArea> = HashMap::new();
        let mut add = |part: &'static str, area: DeviceArea| areas.entry(part).or_default().add(&area);
        for instance in &top_cell.netlist.devices {
            let part = match instance.model.as_str() {
                "bias" => "bias",
                "fc_trim" => "FC trim",
                "ring" => "ring",
                "outbuf" => "output buffer",
                "ctl_core" => {
                    let core = by_name.get("ctl_core").ok_or("no cell ctl_core")?;
                    for device in &core.netlist.devices {
                        let part = if device.model == "quad" { "translinear cell" } else { "control path" };
                        match device_area(device)? {
                            Some(area) => add(part, area),
                            None => add(part, cell_area(&device.model, &by_name)?),
                        }
                    }
                    continue;
                }
                other => return Err(format!("{} in {top}: {other} is no sub-block of the budget", instance.name)),
            };
            add(part, cell_area(&instance.model, &by_name)?);
        }
        let mut parts = Vec::new();
        for (part, _) in AREA_BUDGET {
            parts.push((part, areas.remove(part).ok_or_else(|| format!("{top} has no {part}"))?));
        }
        Ok(BlockArea { parts })
    }

    pub fn total(&self) -> DeviceArea {
        let mut total = DeviceArea::default();
        for (_, area) in &self.parts {
            total.add(area);
        }
        total
    }

    /// The drawn estimate of every sub-block, plus the plan's routing line.
    pub fn block_estimate(&self) -> f64 {
        self.total().drawn_estimate() + ROUTING_BUDGET_UM2
    }

    pub fn text(&self) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "Area from the generated netlists (w times l of every device), drawn estimate at {:.0} % devices", DEVICE_SHARE * 100.0);
        let _ = writeln!(out, "| sub-block | gate um2 | rppd um2 | cap_cmim um2 | drawn estimate um2 | budget um2 | |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|");
        for ((part, area), (_, budget)) in self.parts.iter().zip(AREA_BUDGET) {
            let mark = if area.drawn_estimate() > budget { "over" } else { "within" };
            let _ = writeln!(out, "| {part} | {:.0} | {:.0} | {:.0} | {:.0} | {budget:.0} | {mark} |", area.gate, area.rppd, area.cmim, area.drawn_estimate());
        }
        let total = self.total();
        let budget: f64 = AREA_BUDGET.iter().map(|(_, b)| b).sum();
        let _ = writeln!(out, "| all sub-blocks | {:.0} | {:.0} | {:.0} | {:.0} | {budget:.0} | |", total.gate, total.rppd, total.cmim, total.drawn_estimate());
        let estimate = self.block_estimate();
        let mark = if estimate > AREA_LIMIT_UM2 - RESERVE_UM2 { "over" } else { "within" };
        let _ = writeln!(
            out,
            "block with the routing line ({ROUTING_BUDGET_UM2:.0} um2): {estimate:.0} um2, {mark} {:.0} um2 (the area row's {AREA_LIMIT_UM2:.0} less the {RESERVE_UM2:.0} um2 reserve)",
            AREA_LIMIT_UM2 - RESERVE_UM2
        );
        out
    }
}

/// One corner of the table that python/merloom/vco_currents.py writes from bench parts.
#[derive(Clone, Debug, PartialEq)]
pub struct PartCurrents {
    pub corner: String,
    pub fc_code: u32,
    pub f_mhz: f64,
    /// uA by part name (bias, trim, ctl, ring, outbuf) and the total
    pub parts: HashMap<String, f64>,
    pub total: f64,
}

pub const CURRENT_HEADER: &str = "corner,fc_code,f_mhz,bias_ua,trim_ua,ctl_ua,ring_ua,outbuf_ua,total_ua";
const PART_COLUMNS: [&str; 5] = ["bias", "trim", "ctl", "ring", "outbuf"];
/// Parts may differ from the total ammeter by rounding alone.
const SUM_TOLERANCE_UA: f64 = 0.01;

/// The current table: every specification corner once, the parts adding up to the total.
pub fn part_currents(text: &str, corners: &[&str]) -> Result<(String, Vec<PartCurrents>), String> {
    let mut made_by = None;
    let mut header = false;
    let mut rows: Vec<PartCurrents> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        if let Some(command) = line.strip_prefix("# made by: ") {
            made_by = Some(command.to_string());
            continue;
        }
        if !header {
            if line != CURRENT_HEADER {
                return Err(format!("line {}: expected the header '{CURRENT_HEADER}'", i + 1));
            }
            header = true;
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 9 {
            return Err(format!("line {}: {} fields, the header has 9", i + 1, fields.len()));
        }
        let number = |k: usize| -> Result<f64, String> {
            let v: f64 = fields[k].parse().map_err(|_| format!("line {}: '{}' is not a number", i + 1, fields[k]))?;
            if v.is_finite() { Ok(v) } else { Err(format!("line {}: '{}' is not a finite number", i + 1, fields[k])) }
        };
        let corner = fields[0].to_string();
        if !corners.contains(&corner.as_str()) {
            return Err(format!("line {}: '{corner}' is not a corner of the specification", i + 1));
        }
        if rows.iter().any(|r| r.corner == corner) {
            return Err(format!("line {}: corner {corner} given twice", i + 1));
        }
        let fc_code: u32 = fields[1].parse().ok().filter(|c| *c < 16).ok_or_else(|| format!("line {}: FC code '{}' is not 0 to 15", i + 1, fields[1]))?;
        let mut parts = HashMap::new();
        for (k, name) in PART_COLUMNS.iter().enumerate() {
            parts.insert(name.to_string(), number(3 + k)?);
        }
        let total = number(8)?;
        let sum: f64 = parts.values().sum();
        if (sum - total).abs() > SUM_TOLERANCE_UA {
            return Err(format!("line {}: the parts add up to {sum:.3} uA, the total is {total:.3} uA", i + 1));
        }
        rows.push(PartCurrents { corner, fc_code, f_mhz: number(2)?, parts, total });
    }
    let made_by = made_by.ok_or("no '# made by:' line names the run")?;
    if !header {
        return Err("no header line".to_string());
    }
    let missing: Vec<&str> = corners.iter().copied().filter(|c| !rows.iter().any(|r| r.corner == *c)).collect();
    if !missing.is_empty() {
        return Err(format!("the table lacks {}", missing.join(", ")));
    }
    rows.sort_by_key(|r| corners.iter().position(|c| *c == r.corner));
    Ok((made_by, rows))
}

/// The current budget's lines at every corner of the table.
pub fn currents_text(made_by: &str, rows: &[PartCurrents]) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "Supply current by part, bench parts at vctl_mid and LAM code 8 (uA)");
    let _ = writeln!(out, "made by: {made_by}");
    let mut head = "| corner | FC code | f (MHz) |".to_string();
    let mut rule = "|---|---|---|".to_string();
    for (line, budget, _) in CURRENT_BUDGET {
        head.push_str(&format!(" {line} (at most {budget:.0}) |"));
        rule.push_str("---|");
    }
    head.push_str(&format!(" block (at most {CURRENT_LIMIT_UA:.0}) |"));
    rule.push_str("---|");
    let _ = writeln!(out, "{head}\n{rule}");
    for row in rows {
        let mut line = format!("| {} | {} | {:.2} |", row.corner, row.fc_code, row.f_mhz);
        for (_, budget, parts) in CURRENT_BUDGET {
            let current: f64 = parts.iter().map(|p| row.parts[*p]).sum();
            line.push_str(&format!(" {current:.1}{} |", if current > budget { " over" } else { "" }));
        }
        line.push_str(&format!(" {:.1}{} |", row.total, if row.total > CURRENT_LIMIT_UA { " over" } else { "" }));
        let _ = writeln!(out, "{line}");
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gallery::vco;
    use crate::tech::Tech;

    const CORNERS: [&str; 2] = ["tt", "ss_hot"];

    fn table(rows: &[&str]) -> String {
        format!("# made by: python3 python/merloom/vco_currents.py --run R\n{CURRENT_HEADER}\n{}\n", rows.join("\n"))
    }

    #[test]
    fn the_printed_areas_are_the_netlists() {
        // every w and l read back from the written SPICE and summed over the whole file
        let cells = vco().cells(&Tech::sg13g2()).unwrap();
        let area = BlockArea::of(&cells, "vco").unwrap();
        let text = crate::write::spice::hierarchy(&cells).unwrap();
        let mut counts: HashMap<String, usize> = HashMap::new();
        let mut current = String::new();
        let mut lines_of: HashMap<String, Vec<String>> = HashMap::new();
        for line in text.lines() {
            if let Some(rest) = line.strip_prefix(".subckt ") {
                current = rest.split_whitespace().next().unwrap().to_string();
            } else if line.starts_with('X') {
                lines_of.entry(current.clone()).or_default().push(line.to_string());
            }
        }
        fn expand(cell: &str, lines_of: &HashMap<String, Vec<String>>, counts: &mut HashMap<String, usize>, times: usize) {
            for line in &lines_of[cell] {
                let words: Vec<&str> = line.split_whitespace().collect();
                match words.iter().find(|w| lines_of.contains_key(**w)) {
                    Some(sub) => expand(sub, lines_of, counts, times),
                    None => *counts.entry(line.clone()).or_default() += times,
                }
            }
        }
        expand("vco", &lines_of, &mut counts, 1);
        let um = |line: &str, key: &str| -> f64 {
            let word = line.split_whitespace().find(|w| w.starts_with(&format!("{key}="))).unwrap();
            word[key.len() + 1..].trim_end_matches('u').parse::<f64>().unwrap()
        };
        let (mut gate, mut rppd, mut cmim) = (0.0, 0.0, 0.0);
        for (line, n) in &counts {
            let a = um(line, "w") * um(line, "l") * *n as f64;
            if line.contains(" sg13_lv_") {
                gate += a;
            } else if line.contains(" rppd ") {
                rppd += a;
            } else if line.contains(" cap_cmim ") {
                cmim += a;
            }
        }
        let total = area.total();
        assert!((total.gate - gate).abs() < 1e-6, "{} against {gate}", total.gate);
        assert!((total.rppd - rppd).abs() < 1e-6, "{} against {rppd}", total.rppd);
        assert!((total.cmim - cmim).abs() < 1e-6, "{} against {cmim}", total.cmim);
        assert!(area.text().contains(&format!("| all sub-blocks | {gate:.0} | {rppd:.0} | {cmim:.0} |")));
    }

    #[test]
    fn the_quad_counts_apart_from_the_rest_of_the_control_path() {
        let cells = vco().cells(&Tech::sg13g2()).unwrap();
        let area = BlockArea::of(&cells, "vco").unwrap();
        let quad = BlockArea::of(&cells, "vco").unwrap().parts[0].1.clone();
        assert_eq!(area.parts[0].0, "translinear cell");
        assert!(quad.gate > 0.0 && quad.rppd > 0.0 && quad.cmim == 0.0);
        assert!(area.parts[1].1.cmim > 0.0, "the Miller capacitors are the control path's");
    }

    #[test]
    fn a_sub_block_just_over_its_line_is_marked() {
        let mut area = BlockArea { parts: AREA_BUDGET.iter().map(|(p, _)| (*p, DeviceArea::default())).collect() };
        area.parts[5].1.gate = 300.0 * DEVICE_SHARE + 0.01;
        assert!(area.text().contains("| output buffer | 120 | 0 | 0 | 300 | 300 | over |"));
        area.parts[5].1.gate = 300.0 * DEVICE_SHARE;
        assert!(area.text().contains("| output buffer | 120 | 0 | 0 | 300 | 300 | within |"));
    }

    #[test]
    fn an_unknown_part_or_model_is_an_error() {
        let mut cells = vco().cells(&Tech::sg13g2()).unwrap();
        let top = cells.iter_mut().find(|c| c.name == "vco").unwrap();
        top.netlist.devices[0].model = "stranger".to_string();
        assert!(BlockArea::of(&cells, "vco").unwrap_err().contains("stranger is no sub-block"));
        assert!(BlockArea::of(&cells, "nothing").unwrap_err().contains("no cell nothing"));
    }

    #[test]
    fn current_table_reads_and_marks_the_lines() {
        let text = table(&["ss_hot,3,155.1,5,20,10,180,40,255", "tt,8,165.1,5,20,25.01,185,60.01,295.02"]);
        let (made_by, rows) = part_currents(&text, &CORNERS).unwrap();
        assert!(made_by.contains("vco_currents.py"));
        assert_eq!(rows[0].corner, "tt", "rows in the specification's order");
        let printed = currents_text(&made_by, &rows);
        assert!(printed.contains("| tt | 8 | 165.10 | 210.0 | 25.0 over | 60.0 over | 295.0 |"), "{printed}");
        assert!(printed.contains("| ss_hot | 3 | 155.10 | 205.0 | 10.0 | 40.0 | 255.0 |"), "{printed}");
    }

    #[test]
    fn garbled_or_short_current_tables_fail() {
        let good = "tt,8,165,5,20,10,180,40,255";
        for (text, message) in [
            (table(&[good]), "lacks ss_hot"),
            (table(&[good, good]), "given twice"),
            (table(&[good, "ff_hot,8,1,1,1,1,1,1,5"]), "not a corner of the specification"),
            (table(&[good, "ss_hot,8,1,1,1,1,1,1"]), "8 fields"),
            (table(&[good, "ss_hot,8,1,1,1,1,1,x,5"]), "'x' is not a number"),
            (table(&[good, "ss_hot,8,1,1,1,1,1,nan,5"]), "not a finite number"),
            (table(&[good, "ss_hot,16,1,1,1,1,1,1,5"]), "FC code '16'"),
            (table(&[good, "ss_hot,8,1,1,1,1,1,1,6"]), "add up to 5.000 uA, the total is 6.000"),
            (format!("{CURRENT_HEADER}\n{good}\n"), "made by"),
            ("# made by: x\ncorner,fc\n".to_string(), "expected the header"),
            ("# made by: x\n".to_string(), "no header"),
        ] {
            let err = part_currents(&text, &CORNERS).unwrap_err();
            assert!(err.contains(message), "{text:?}: {err}");
        }
    }
}
