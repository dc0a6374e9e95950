//! SPICE subcircuit of a cell: the schematic that LVS holds the layout to.

use crate::cell::Cell;

pub fn subckt(cell: &Cell) -> String {
    let mut out = String::new();
    out.push_str(&format!("* {} (written by merloom from the generator that drew its layout)\n", cell.name));
    out.push_str(&format!(".subckt {} {}\n", cell.name, cell.netlist.ports.join(" ")));
    for d in &cell.netlist.devices {
        if !d.role.is_empty() {
            out.push_str(&format!("* {}\n", d.role));
        }
        let params: Vec<String> = d.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        out.push_str(&format!("{} {} {} {}\n", d.name, d.nets.join(" "), d.model, params.join(" ")));
    }
    out.push_str(&format!(".ends {}\n", cell.name));
    out
}
