//! A small JSON summary of what a cell's GDS holds: shapes per layer and every label. The KLayout
//! read-back test compares its own reading of the GDS with this file.

use crate::cell::Cell;
use std::collections::BTreeMap;

pub fn json(cell: &Cell) -> String {
    let mut counts: BTreeMap<(i16, i16), usize> = BTreeMap::new();
    for s in &cell.shapes {
        *counts.entry((s.layer.number, s.layer.datatype)).or_default() += 1;
    }
    let mut labels = Vec::new();
    for p in &cell.pins {
        if let (Some(pin), Some(text)) = (p.layer.pin, p.layer.text) {
            *counts.entry((pin.number, pin.datatype)).or_default() += 1;
            let c = p.rect.centre();
            labels.push(format!(
                "{{\"text\": \"{}\", \"layer\": \"{}/{}\", \"x\": {}, \"y\": {}}}",
                p.net, text.number, text.datatype, c.x, c.y
            ));
        }
    }
    let layers: Vec<String> = counts.iter().map(|((n, d), c)| format!("\"{n}/{d}\": {c}")).collect();
    format!(
        "{{\"cell\": \"{}\", \"dbu_nm\": 1, \"layers\": {{{}}}, \"labels\": [{}]}}\n",
        cell.name,
        layers.join(", "),
        labels.join(", ")
    )
}
