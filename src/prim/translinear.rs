use crate::cell::{Cell, Device, Pin};
use crate::geom::{Rect, Transform};
use crate::prim::mos::{Mos, MosKind};
use crate::prim::quad::{common_centroid_row, QuadDevice};
use crate::prim::row::{DeviceRow, RowError, RowSlot, TRACK_SPACE, TRACK_W};
use crate::prim::rppd_string::{RppdError, RppdString};
use crate::sizing::LambdaTrim;
use crate::tech::{self, Layer, Tech};
use std::collections::HashMap;
use std::fmt;

/// Ports of the translinear cell. LAM0 .. LAM3 are logic levels (LAM0 the least step).
pub const TRANSLINEAR_PORTS: [&str; 12] =
    ["VDD", "VSS", "G4A", "G4B", "S4", "S5", "D5A", "D5B", "LAM0", "LAM1", "LAM2", "LAM3"];

/// Binary weights of the four switched segment groups, LAM0 first.
pub const SEGMENT_WEIGHTS: [usize; 4] = [1, 2, 4, 8];

/// The fewest devices in series in any segment chain.
const MIN_SERIES: usize = 2;

/// Space between the sub-blocks' outer edges. The core's n-well (on S4) and the switches' n-well (on
/// VDD) are then more than the kit's 1.8 um apart for wells of different nets.
const BLOCK_GAP: i64 = 2000;

/// The block's translinear cell: the gate-coupled quad of "Interpolating ring VCO with V-to-f
/// linearity compensation", Fig. 3, with its output pair's A side trimmed by LAM[3:0] and its
/// diodes' joined source S4 lifted below VDD by an rppd string. All quad devices sit in one n-well
/// tied to S4.
///
/// | part | devices |
/// |---|---|
/// | diodes Q4A, Q4B | `diode_units` units each, sources on S4 |
/// | output Q5A | `a_units` units and `fixed_segments` segments on G4A, and segment groups of 1, 2, 4 and 8 segments whose gates LAM switches between G4A and VDD |
/// | segment | `lsb_series` devices of one unit finger in series; a group of more segments stacks fewer of them |
/// | output Q5B | `b_units` units on G4B |
/// | switches | a transmission gate from G4A and a pull-up to VDD on each group's gate, an inverter for each LAM bit |
/// | lift | `lift`, from VDD to S4 |
#[derive(Clone, Debug)]
pub struct TranslinearCell {
    pub unit: Mos,
    pub diode_units: usize,
    pub a_units: usize,
    pub b_units: usize,
    /// Devices of one unit finger in series that make one step of lambda. Every Q5 device then has
    /// the unit's finger, because a narrower finger carries more current a micron in weak inversion
    /// (a 2 um finger 17 to 34 % more than a 16 um one) and would move lambda off its drawn ratio.
    pub lsb_series: usize,
    pub fixed_segments: usize,
    pub gate_n: Mos, // transmission gate, NMOS side
    pub gate_p: Mos, // transmission gate, PMOS side
    pub pull_up: Mos,
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    pub lift: RppdString,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum TranslinearError {
    NotPmos(&'static str),
    NotNmos(&'static str),
    ZeroUnits,
    /// Each group's weight must divide the series count of a step, or the count divide the weight.
    SegmentMismatch(String),
    OddCounts(Vec<String>),
    Row(RowError),
    Lift(RppdError),
    Route(String),
}

impl fmt::Display for TranslinearError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TranslinearError::NotPmos(what) => write!(f, "the {what} must be PMOS"),
            TranslinearError::NotNmos(what) => write!(f, "the {what} must be NMOS"),
            TranslinearError::ZeroUnits => write!(f, "every quad device needs at least one unit"),
            TranslinearError::SegmentMismatch(m) => write!(f, "lambda segment: {m}"),
            TranslinearError::OddCounts(d) => write!(
                f,
                "devices {} all have odd unit counts; a one-row common centroid has one centre",
                d.join(", ")
            ),
            TranslinearError::Row(e) => write!(f, "{e}"),
            TranslinearError::Lift(e) => write!(f, "lift: {e}"),
            TranslinearError::Route(m) => write!(f, "routing: {m}"),
        }
    }
}

impl std::error::Error for TranslinearError {}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

impl TranslinearCell {
    fn check(&self) -> Result<(), TranslinearError> {
        for (what, m) in [("quad unit", &self.unit), ("transmission gate's PMOS", &self.gate_p), ("pull-up", &self.pull_up), ("inverter's PMOS", &self.inverter_p)] {
            if m.kind != MosKind::P {
                return Err(TranslinearError::NotPmos(what));
            }
        }
        for (what, m) in [("transmission gate's NMOS", &self.gate_n), ("inverter's NMOS", &self.inverter_n)] {
            if m.kind != MosKind::N {
                return Err(TranslinearError::NotNmos(what));
            }
        }
        if self.diode_units == 0 || self.a_units == 0 || self.b_units == 0 {
            return Err(TranslinearError::ZeroUnits);
        }
        let s = self.lsb_series;
        if s == 0 {
            return Err(TranslinearError::SegmentMismatch("a step needs at least one device".to_string()));
        }
        for w in SEGMENT_WEIGHTS {
            if s % w != 0 && (w * MIN_SERIES) % s != 0 {
                return Err(TranslinearError::SegmentMismatch(format!(
                    "a group of {w} steps cannot be drawn from {s} devices in series a step"
                )));
            }
        }
        Ok(())
    }

    /// The trim in segment steps, from the drawn devices: lambda(code) = (fixed_a + on) / b.
    pub fn lambda_trim(&self) -> Result<LambdaTrim, TranslinearError> {
        self.check()?;
        let per_unit = (self.unit.ng as usize * self.lsb_series) as u32;
        Ok(LambdaTrim {
            fixed_a: self.a_units as u32 * per_unit + self.fixed_segments as u32,
            b: self.b_units as u32 * per_unit,
            segments: SEGMENT_WEIGHTS.map(|w| w as u32),
            // An off group's gate sits on VDD, above its source S5, so it carries no current
            // worth counting; the bench measures the table at every corner.
            off_leak: 0.0,
        })
    }

    /// One finger of the unit: every segment device.
    pub fn segment_finger(&self) -> Mos {
        Mos::new(MosKind::P, self.unit.w / self.unit.ng, self.unit.l, 1).expect("a finger of a legal unit is legal")
    }

    /// The slots of `steps` segments from S5 to D5A with their gate on `gate`: one finger a device,
    /// in series where a step needs more than one, and in chains side by side where the steps
    /// outnumber the series. Every chain has at least two devices: a chain loses a little current to
    /// a single device (1 to 3 % at eight in series), and a lone device in the largest group made the
    /// step from code 7 to 8 the largest, 0.0254 at ff_cold.
    fn segment_slots(&self, name: &str, steps: usize, gate: &str, role: &str) -> Vec<RowSlot> {
        let finger = self.segment_finger();
        let series = (self.lsb_series / steps).max(MIN_SERIES);
        let parallel = (steps * series / self.lsb_series).max(1);
        let mut slots = Vec::new();
        for p in 0..parallel {
            for k in 0..series {
                let node = |i: usize| match i {
                    0 => "S5".to_string(),
                    i if i == series => "D5A".to_string(),
                    i => format!("{name}_{p}N{i}"),
                };
                slots.push(RowSlot::new(&format!("{name}_{p}_{k}"), finger, &node(k), &node(k + 1), gate, role));
            }
        }
        slots
    }

    /// The quad's row: dummies, the common-centroid units, then the segments.
    pub fn core_row(&self) -> Result<DeviceRow, TranslinearError> {
        self.check()?;
        let order = common_centroid_row(&[
            (QuadDevice::Q4A, self.diode_units),
            (QuadDevice::Q5A, self.a_units),
            (QuadDevice::Q5B, self.b_units),
            (QuadDevice::Q4B, self.diode_units),
        ])
        .map_err(|odd| TranslinearError::OddCounts(odd.iter().map(|d| d.name().to_string()).collect()))?;
        let mut slots = vec![RowSlot::dummy("DUM_L", self.unit, "S4")];
        let mut seen = HashMap::new();
        for d in order {
            let k = seen.entry(d.name()).or_insert(0);
            let (source, drain, gate) = match d {
                QuadDevice::Q4A => ("S4", "G4A", "G4A"),
                QuadDevice::Q4B => ("S4", "G4B", "G4B"),
                QuadDevice::Q5A => ("S5", "D5A", "G4A"),
                QuadDevice::Q5B => ("S5", "D5B", "G4B"),
            };
            slots.push(RowSlot::new(&format!("{}_{}", d.name(), k), self.unit, source, drain, gate, d.role()));
            *k += 1;
        }
        for i in 0..self.fixed_segments {
            slots.extend(self.segment_slots(&format!("Q5A_SEG{i}"), 1, "G4A", "Q5A segment, always on"));
        }
        for (bit, steps) in SEGMENT_WEIGHTS.iter().enumerate() {
            let role = format!("Q5A segment group of LAM{bit}, {steps} steps");
            slots.extend(self.segment_slots(&format!("Q5A_LAM{bit}"), *steps, &format!("SG{bit}"), &role));
        }
        slots.push(RowSlot::dummy("DUM_R", self.unit, "S4"));
        Ok(DeviceRow { kind: MosKind::P, slots, body: "S4".to_string(), substrate: Some("VSS".to_string()), guard: true })
    }

    /// The switches' PMOS: for each bit the inverter, the pull-up and the transmission gate's PMOS.
    pub fn switch_p_row(&self) -> DeviceRow {
        let mut slots = vec![RowSlot::dummy("DUM_PL", self.inverter_p, "VDD")];
        for bit in 0..SEGMENT_WEIGHTS.len() {
            let (lam, lamb, sg) = (format!("LAM{bit}"), format!("LAMB{bit}"), format!("SG{bit}"));
            slots.push(RowSlot::new(&format!("INVP{bit}"), self.inverter_p, "VDD", &lamb, &lam, "LAM inverter, PMOS"));
            slots.push(RowSlot::new(&format!("PU{bit}"), self.pull_up, "VDD", &sg, &lam, "holds an off group's gate at VDD"));
            slots.push(RowSlot::new(&format!("TGP{bit}"), self.gate_p, "G4A", &sg, &lamb, "transmission gate, PMOS"));
        }
        slots.push(RowSlot::dummy("DUM_PR", self.inverter_p, "VDD"));
        DeviceRow { kind: MosKind::P, slots, body: "VDD".to_string(), substrate: Some("VSS".to_string()), guard: true }
    }

    /// The switches' NMOS: for each bit the inverter and the transmission gate's NMOS.
    pub fn switch_n_row(&self) -> DeviceRow {
        let mut slots = vec![RowSlot::dummy("DUM_NL", self.inverter_n, "VSS")];
        for bit in 0..SEGMENT_WEIGHTS.len() {
            let (lam, lamb, sg) = (format!("LAM{bit}"), format!("LAMB{bit}"), format!("SG{bit}"));
            slots.push(RowSlot::new(&format!("INVN{bit}"), self.inverter_n, "VSS", &lamb, &lam, "LAM inverter, NMOS"));
            slots.push(RowSlot::new(&format!("TGN{bit}"), self.gate_n, "G4A", &sg, &lam, "transmission gate, NMOS"));
        }
        slots.push(RowSlot::dummy("DUM_NR", self.inverter_n, "VSS"));
        DeviceRow { kind: MosKind::N, slots, body: "VSS".to_string(), substrate: None, guard: true }
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, TranslinearError> {
        let bits: Vec<String> = (0..SEGMENT_WEIGHTS.len()).map(|b| b.to_string()).collect();
        let each = |prefix: &str| bits.iter().map(|b| format!("{prefix}{b}")).collect::<Vec<_>>();
        let (lam, lamb, sg) = (each("LAM"), each("LAMB"), each("SG"));

        // SUB-BLOCKS
        let mut core_ports = names(&["G4A", "G4B", "S4", "S5", "D5A", "D5B"]);
        core_ports.extend(sg.iter().cloned());
        core_ports.push("VSS".to_string());
        let core = self.core_row()?.build("core", &core_ports, tech).map_err(TranslinearError::Row)?;

        let mut switch_ports: Vec<String> = lam.iter().chain(&lamb).chain(&sg).cloned().collect();
        switch_ports.push("G4A".to_string());
        let mut p_ports = switch_ports.clone();
        p_ports.extend(names(&["VDD", "VSS"]));
        let mut n_ports = switch_ports;
        n_ports.push("VSS".to_string());
        let switch_p = self.switch_p_row().build("switch_p", &p_ports, tech).map_err(TranslinearError::Row)?;
        let switch_n = self.switch_n_row().build("switch_n", &n_ports, tech).map_err(TranslinearError::Row)?;
        let lift = self.lift.build("lift", tech).map_err(TranslinearError::Lift)?;

        // PLACEMENT
        // The switch rows stand above the core, whose gate tracks face them, and the lift stands to
        // their right, also above the core.
        let core_box = core.bbox().expect("the core has shapes");
        let p_box = switch_p.bbox().expect("a row has shapes");
        let n_box = switch_n.bbox().expect("a row has shapes");
        let lift_box = lift.bbox().expect("the lift has shapes");
        let at_p = Transform::shift(core_box.x0 - p_box.x0, core_box.y1 + BLOCK_GAP - p_box.y0);
        let p_top = at_p.apply(&p_box).y1;
        let at_n = Transform::shift(core_box.x0 - n_box.x0, p_top + BLOCK_GAP - n_box.y0);
        let switches_x1 = at_p.apply(&p_box).x1.max(at_n.apply(&n_box).x1);
        let at_lift = Transform::shift(switches_x1 + BLOCK_GAP - lift_box.x0, core_box.y1 + BLOCK_GAP - lift_box.y0);
        if at_lift.apply(&lift_box).x1 > core_box.x1 {
            return Err(TranslinearError::Route("the switches and the lift are wider than the core".to_string()));
        }

        let mut cell = Cell::new(name);
        let identity = Transform::shift(0, 0);
        adopt(&mut cell, &core, &identity, "", &HashMap::new());
        adopt(&mut cell, &switch_p, &at_p, "", &HashMap::new());
        adopt(&mut cell, &switch_n, &at_n, "", &HashMap::new());

        // The lift's upper end goes to VDD, the lower one to S4, so the two routes never cross.
        let ends = [self.lift.junction(0), self.lift.junction(self.lift.segments)];
        let (upper, lower) = {
            let y = |net: &str| pin_of(&lift, net).map(|p| p.rect.centre().y);
            if y(&ends[0])? >= y(&ends[1])? { (ends[0].clone(), ends[1].clone()) } else { (ends[1].clone(), ends[0].clone()) }
        };
        let mut lift_nets: HashMap<String, String> = HashMap::new();
        lift_nets.insert(upper.clone(), "VDD".to_string());
        lift_nets.insert(lower.clone(), "S4".to_string());
        for j in 1..self.lift.segments {
            lift_nets.insert(self.lift.junction(j), format!("LIFT_{}", self.lift.junction(j)));
        }
        let lift_map: HashMap<&str, &str> = lift_nets.iter().map(|(k, v)| (k.as_str(), v.as_str())).collect();
        adopt(&mut cell, &lift, &at_lift, "L", &lift_map);

        // ROUTES
        let placed = |c: &Cell, t: &Transform, net: &str| pin_of(c, net).map(|p| (p.layer, t.apply(&p.rect)));
        let pitch = TRACK_W + TRACK_SPACE;
        let track_x0 = |c: &Cell, t: &Transform| c.shapes_on(tech::METAL2.drawing).map(|r| t.apply(r).x0).min();
        let x0 = [track_x0(&core, &identity), track_x0(&switch_p, &at_p), track_x0(&switch_n, &at_n)]
            .into_iter()
            .flatten()
            .max()
            .expect("every row has tracks")
            + pitch;
        let mut column = 0;
        let mut next_x = || {
            let x = tech.grid_floor(x0 + column * pitch);
            column += 1;
            x
        };
        // the group gates and G4A: core, PMOS switches, NMOS switches
        for net in sg.iter().chain(std::iter::once(&"G4A".to_string())) {
            let x = next_x();
            let stops = [placed(&core, &identity, net)?, placed(&switch_p, &at_p, net)?, placed(&switch_n, &at_n, net)?];
            riser(&mut cell, tech, x, &stops)?;
        }
        for net in lam.iter().chain(&lamb) {
            let x = next_x();
            riser(&mut cell, tech, x, &[placed(&switch_p, &at_p, net)?, placed(&switch_n, &at_n, net)?])?;
        }
        // Power routes start on the rings' labelled bottom sides and cross the core on Metal3, so
        // they rest on the ports the rows report, not on shapes looked up afterwards.
        let core_vss = pin_of(&core, "VSS")?.rect;
        let vss_x = next_x();
        let vss_stops = [(tech::METAL1, core_vss), placed(&switch_p, &at_p, "VSS")?, placed(&switch_n, &at_n, "VSS")?];
        riser(&mut cell, tech, vss_x, &vss_stops)?;
        let routed_x1 = vss_x + pitch;

        // VSS: the lift's ring down to the core's substrate ring
        let lift_ring = at_lift.apply(&lowest_pin(&lift, "VSS")?);
        riser(&mut cell, tech, lift_ring.x0 + TRACK_W, &[(tech::METAL1, lift_ring), (tech::METAL1, core_vss)])?;

        // S4: the core's n+ ring up to the lift's lower end
        let s4_ring = pin_of(&core, "S4")?.rect;
        let low_end = at_lift.apply(&pin_of(&lift, &lower)?.rect);
        riser(&mut cell, tech, low_end.centre().x, &[(tech::METAL1, s4_ring), (tech::METAL1, low_end)])?;

        // VDD: from the lift's upper end across above the switches, then down to their tie
        let vdd_tie = placed(&switch_p, &at_p, "VDD")?.1;
        let vdd_x = tech.grid_floor(vdd_tie.x1 - pitch);
        if vdd_x - pitch <= routed_x1 || vdd_x <= at_n.apply(&n_box).x1 {
            return Err(TranslinearError::Route("the PMOS switch row leaves no room for its VDD stop".to_string()));
        }
        let top_end = at_lift.apply(&pin_of(&lift, &upper)?.rect);
        let vdd_stop = Rect::new(vdd_x - TRACK_W, vdd_tie.y0, vdd_x + TRACK_W, vdd_tie.y1);
        dogleg(&mut cell, tech, (tech::METAL1, top_end), top_end.centre().x, (tech::METAL1, vdd_stop))?;

        // PORTS
        for port in ["G4A", "G4B", "S5", "D5A", "D5B", "S4"] {
            let (layer, rect) = placed(&core, &identity, port)?;
            cell.pin(port, &layer, rect);
        }
        cell.pin("VSS", &tech::METAL1, core_vss);
        cell.pin("VDD", &tech::METAL1, vdd_tie);
        for net in &lam {
            let (layer, rect) = placed(&switch_n, &at_n, net)?;
            cell.pin(net, &layer, rect);
        }
        cell.netlist.ports = names(&TRANSLINEAR_PORTS);
        Ok(cell)
    }
}

fn pin_of<'a>(cell: &'a Cell, net: &str) -> Result<&'a Pin, TranslinearError> {
    cell.pins
        .iter()
        .find(|p| p.net == net)
        .ok_or_else(|| TranslinearError::Route(format!("{} has no pin for {net}", cell.name)))
}

fn lowest_pin(cell: &Cell, net: &str) -> Result<Rect, TranslinearError> {
    cell.pins
        .iter()
        .filter(|p| p.net == net)
        .map(|p| p.rect)
        .min_by_key(|r| r.y0)
        .ok_or_else(|| TranslinearError::Route(format!("{} has no pin for {net}", cell.name)))
}

/// Copy a sub-block's shapes and devices into `cell`, its nets renamed by `nets` and its device
/// names given `prefix`. Its pins are not copied: the caller labels the ports.
fn adopt(cell: &mut Cell, sub: &Cell, at: &Transform, prefix: &str, nets: &HashMap<&str, &str>) {
    cell.place_shapes(&sub.shapes, at);
    for d in &sub.netlist.devices {
        let rename = |n: &String| nets.get(n.as_str()).map_or_else(|| n.clone(), |m| m.to_string());
        cell.netlist.devices.push(Device {
            name: if prefix.is_empty() { d.name.clone() } else { format!("X{prefix}{}", &d.name[1..]) },
            nets: d.nets.iter().map(rename).collect(),
            ..d.clone()
        });
    }
}

/// Via1, a Metal2 pad and Via2 on a Metal1 shape, or Via2 alone on a Metal2 track, at (x, y).
fn up_to_metal3(cell: &mut Cell, tech: &Tech, layer: Layer, x: i64, y: i64) -> Result<(), TranslinearError> {
    let r = &tech.rules;
    if layer == tech::METAL1 {
        cell.draw(&tech::VIA1, Rect::centred(x, y, r.v1_a, r.v1_a));
        // wide enough along x for Metal2's least area
        cell.draw(&tech::METAL2, Rect::centred(x, y, 2 * TRACK_W, TRACK_W));
    } else if layer != tech::METAL2 {
        return Err(TranslinearError::Route(format!("no via from {} to Metal3", layer.name)));
    }
    cell.draw(&tech::VIA2, Rect::centred(x, y, r.vn_a, r.vn_a));
    Ok(())
}

/// A Metal3 vertical at x through every stop, with a via at each.
fn riser(cell: &mut Cell, tech: &Tech, x: i64, stops: &[(Layer, Rect)]) -> Result<(), TranslinearError> {
    for (layer, rect) in stops {
        if x - TRACK_W / 2 < rect.x0 || x + TRACK_W / 2 > rect.x1 {
            return Err(TranslinearError::Route(format!("x = {x} nm is off a stop on {} ({rect:?})", layer.name)));
        }
        up_to_metal3(cell, tech, *layer, x, rect.centre().y)?;
    }
    let ys: Vec<i64> = stops.iter().map(|(_, r)| r.centre().y).collect();
    let (lo, hi) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
    cell.draw(&tech::METAL3, Rect::new(x - TRACK_W / 2, lo - TRACK_W / 2, x + TRACK_W / 2, hi + TRACK_W / 2));
    Ok(())
}

/// From a stop at x on `from` across on Metal3 to the middle of `to`, then down or up to it.
fn dogleg(cell: &mut Cell, tech: &Tech, from: (Layer, Rect), x: i64, to: (Layer, Rect)) -> Result<(), TranslinearError> {
    let (y0, target) = (from.1.centre().y, to.1.centre());
    up_to_metal3(cell, tech, from.0, x, y0)?;
    up_to_metal3(cell, tech, to.0, target.x, target.y)?;
    let half = TRACK_W / 2;
    cell.draw(&tech::METAL3, Rect::new(x.min(target.x) - half, y0 - half, x.max(target.x) + half, y0 + half));
    cell.draw(&tech::METAL3, Rect::new(target.x - half, y0.min(target.y) - half, target.x + half, y0.max(target.y) + half));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gallery::translinear_cell;
    use crate::prim::mos::parse_um;
    use crate::sizing::{report, SizingInputs};

    fn width_over_length(d: &Device) -> f64 {
        let param = |name: &str| {
            let v = d.params.iter().find(|(k, _)| k == name).map(|(_, v)| v.as_str()).expect("a MOS has w and l");
            parse_um(v).unwrap() as f64
        };
        param("w") / param("l")
    }

    /// W/L from S5 to `drain` through the devices whose gates are on: devices in series along
    /// internal nets add as conductances in series, parallel paths add.
    fn side_conductance(cell: &Cell, drain: &str, gate_on: &dyn Fn(&str) -> bool) -> f64 {
        let on: Vec<&Device> = cell.netlist.devices.iter().filter(|d| d.nets.len() == 4 && gate_on(&d.nets[1])).collect();
        let mut total = 0.0;
        for first in on.iter().filter(|d| d.nets[2] == "S5") {
            let mut resistance = 1.0 / width_over_length(first);
            let mut node = first.nets[0].clone();
            while node != drain {
                let Some(next) = on.iter().find(|d| d.nets[2] == node) else { break };
                resistance += 1.0 / width_over_length(next);
                node = next.nets[0].clone();
            }
            if node == drain {
                total += 1.0 / resistance;
            }
        }
        total
    }

    /// lambda of one code from the drawn netlist: Q5A's paths on G4A and on the groups LAM turns
    /// on, over Q5B's.
    fn drawn_lambda(cell: &Cell, code: u32) -> f64 {
        let on = |gate: &str| gate == "G4A" || (0..4).any(|bit| code >> bit & 1 == 1 && gate == format!("SG{bit}"));
        side_conductance(cell, "D5A", &on) / side_conductance(cell, "D5B", &|g| g == "G4B")
    }

    #[test]
    fn sizing_report_lambda_is_the_drawn_lambda() {
        let cell = translinear_cell().build("quad", &Tech::sg13g2()).unwrap();
        let r = report(&SizingInputs::design(), &translinear_cell().lambda_trim().unwrap()).unwrap();
        for row in &r.lam_rows {
            let drawn = drawn_lambda(&cell, row.code);
            assert!((row.lambda - drawn).abs() < 1e-12, "code {}: report {} drawn {drawn}", row.code, row.lambda);
        }
        assert!((drawn_lambda(&cell, 8) - 2.0 / 3.0).abs() < 1e-12);
    }

    #[test]
    fn quad_devices_share_the_well_on_s4_and_switches_sit_on_the_rails() {
        let cell = translinear_cell().build("quad", &Tech::sg13g2()).unwrap();
        let count = |prefix: &str| cell.netlist.devices.iter().filter(|d| d.name.starts_with(prefix)).count();
        assert_eq!((count("XQ4A_"), count("XQ4B_"), count("XQ5B_")), (4, 4, 6));
        assert_eq!(count("XQ5A_"), 3 + 8 + 4 + 2 + 4, "3 units and the groups of 8, 4, 2 and twice 2 fingers in series");
        let finger = translinear_cell().segment_finger();
        for d in cell.netlist.devices.iter().filter(|d| d.name.starts_with("XQ5A_LAM")) {
            assert_eq!(d.params, finger.spice_params(), "{}: every segment is one unit finger", d.name);
        }
        assert_eq!((count("XTGN"), count("XTGP"), count("XPU"), count("XINVN"), count("XINVP")), (4, 4, 4, 4, 4));
        assert_eq!(count("XLR"), 12, "the lift's bars");
        for d in cell.netlist.devices.iter().filter(|d| d.nets.len() == 4) {
            let (drain, gate, source, body) = (&d.nets[0], &d.nets[1], &d.nets[2], &d.nets[3]);
            match &d.name[..3] {
                "XQ4" | "XQ5" => assert_eq!(body, "S4", "{}", d.name),
                "XPU" => assert_eq!((source.as_str(), body.as_str(), &gate[..3]), ("VDD", "VDD", "LAM"), "{}", d.name),
                "XTG" => assert_eq!((source.as_str(), &drain[..2]), ("G4A", "SG"), "{}", d.name),
                _ => {}
            }
        }
        assert_eq!(cell.netlist.ports, TRANSLINEAR_PORTS);
        cell.validate(Tech::sg13g2().rules.grid).unwrap();
    }

    #[test]
    fn chain_nodes_take_no_track() {
        // tracks: G4A, G4B and SG0 to SG3 above, S5, D5A and D5B below; the 13 chain nodes add none
        let tech = Tech::sg13g2();
        let cell = translinear_cell();
        let ports = names(&["G4A", "G4B", "S4", "S5", "D5A", "D5B", "SG0", "SG1", "SG2", "SG3", "VSS"]);
        let core = cell.core_row().unwrap().build("core", &ports, &tech).unwrap();
        let widest = core.shapes_on(tech::METAL2.drawing).map(|r| r.width()).max().unwrap();
        let tracks = core.shapes_on(tech::METAL2.drawing).filter(|r| r.width() == widest).count();
        assert_eq!(tracks, 9);
        assert!(core.netlist.devices.iter().any(|d| d.nets[0] == "Q5A_LAM0_0N1"), "the chain's node is in the netlist");
    }

    #[test]
    fn lift_runs_from_vdd_to_s4() {
        let cell = translinear_cell().build("quad", &Tech::sg13g2()).unwrap();
        let bars: Vec<&Device> = cell.netlist.devices.iter().filter(|d| d.name.starts_with("XLR")).collect();
        let ends: Vec<&str> = bars.iter().flat_map(|d| [d.nets[0].as_str(), d.nets[1].as_str()]).collect();
        assert_eq!(ends.iter().filter(|n| **n == "VDD").count(), 1);
        assert_eq!(ends.iter().filter(|n| **n == "S4").count(), 1);
        assert!(bars.iter().all(|d| d.nets[2] == "VSS"));
    }

    #[test]
    fn bad_cells_are_clear_errors() {
        let tech = Tech::sg13g2();
        let good = translinear_cell();
        let mut none = good.clone();
        none.lsb_series = 0;
        assert!(none.build("q", &tech).unwrap_err().to_string().contains("at least one device"));
        let mut three = good.clone();
        three.lsb_series = 3;
        assert!(three.lambda_trim().unwrap_err().to_string().contains("cannot be drawn from 3 devices"));
        let mut nmos = good.clone();
        nmos.unit = Mos::new(MosKind::N, 16_000, 1000, 1).unwrap();
        assert_eq!(nmos.build("q", &tech).unwrap_err(), TranslinearError::NotPmos("quad unit"));
        let mut pgate = good.clone();
        pgate.gate_n = good.gate_p;
        assert_eq!(pgate.build("q", &tech).unwrap_err(), TranslinearError::NotNmos("transmission gate's NMOS"));
        let mut none = good.clone();
        none.b_units = 0;
        assert_eq!(none.build("q", &tech).unwrap_err(), TranslinearError::ZeroUnits);
        let mut two_odd = good;
        two_odd.b_units = 5;
        assert!(matches!(two_odd.build("q", &tech), Err(TranslinearError::OddCounts(_))));
    }
}
