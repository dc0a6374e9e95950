use crate::cell::Cell;
use std::collections::HashSet;

pub fn subckt(cell: &Cell) -> String {
    let mut out = String::new();
    out.push_str(&format!("* {} (written by merloom from the generator that drew its layout)\n", cell.name));
    out.push_str(&format!(".subckt {} {}\n", cell.name, cell.netlist.ports.join(" ")));
    for d in &cell.netlist.devices {
        if !d.role.is_empty() {
            out.push_str(&format!("* {}\n", d.role));
        }
        let params: Vec<String> = d.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        let line = format!("{} {} {} {}", d.name, d.nets.join(" "), d.model, params.join(" "));
        out.push_str(line.trim_end());
        out.push('\n');
    }
    out.push_str(&format!(".ends {}\n", cell.name));
    out
}

/// One file of several subcircuits, leaves first. An instance of a cell in the list must come after
/// that cell, give it exactly its port count and carry no parameter (no m= on an own subcircuit).
pub fn hierarchy(cells: &[Cell]) -> Result<String, String> {
    let mut seen: HashSet<&str> = HashSet::new();
    let mut out = String::new();
    for cell in cells {
        if !seen.insert(cell.name.as_str()) {
            return Err(format!("cell {} is written twice", cell.name));
        }
        for d in &cell.netlist.devices {
            let Some(sub) = cells.iter().find(|c| c.name == d.model) else { continue };
            if !seen.contains(sub.name.as_str()) || sub.name == cell.name {
                return Err(format!("{} in {} instantiates {}, which is not written before it", d.name, cell.name, sub.name));
            }
            if d.nets.len() != sub.netlist.ports.len() {
                return Err(format!(
                    "{} in {} gives {} nets to {}, which has {} ports",
                    d.name,
                    cell.name,
                    d.nets.len(),
                    sub.name,
                    sub.netlist.ports.len()
                ));
            }
            if !d.params.is_empty() {
                return Err(format!("{} in {} gives parameters to the own subcircuit {}", d.name, cell.name, sub.name));
            }
        }
        out.push_str(&subckt(cell));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;

    fn cell(name: &str, ports: &[&str], devices: Vec<Device>) -> Cell {
        let mut c = Cell::new(name);
        c.netlist.ports = ports.iter().map(|p| p.to_string()).collect();
        c.netlist.devices = devices;
        c
    }

    fn inst(model: &str, nets: &[&str], params: Vec<(String, String)>) -> Device {
        Device { name: "X1".into(), model: model.into(), nets: nets.iter().map(|n| n.to_string()).collect(), params, role: String::new() }
    }

    #[test]
    fn hierarchy_writes_leaves_first_and_refuses_bad_instances() {
        let leaf = cell("leaf", &["A", "B"], vec![]);
        let good = cell("top", &["P"], vec![inst("leaf", &["P", "Q"], vec![])]);
        let text = hierarchy(&[leaf.clone(), good.clone()]).unwrap();
        assert!(text.find(".subckt leaf").unwrap() < text.find(".subckt top").unwrap());
        assert!(text.contains("\nX1 P Q leaf\n"), "no trailing space after an own subcircuit");

        let short = cell("top", &["P"], vec![inst("leaf", &["P"], vec![])]);
        assert!(hierarchy(&[leaf.clone(), short]).unwrap_err().contains("gives 1 nets to leaf, which has 2 ports"));
        let m = cell("top", &["P"], vec![inst("leaf", &["P", "Q"], vec![("m".into(), "2".into())])]);
        assert!(hierarchy(&[leaf.clone(), m]).unwrap_err().contains("parameters"));
        assert!(hierarchy(&[good, leaf.clone()]).unwrap_err().contains("not written before it"));
        assert!(hierarchy(&[leaf.clone(), leaf]).unwrap_err().contains("written twice"));
    }
}
