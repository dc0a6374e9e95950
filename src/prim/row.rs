use crate::cell::{Cell, Device, Netlist};
use crate::geom::{Rect, Transform};
use crate::prim::guard_ring::{GuardRing, TapKind};
use crate::prim::mos::{Mos, MosKind};
use crate::tech::{self, Tech};
use std::collections::{HashMap, HashSet};
use std::fmt;

/// Activ-to-Activ gap between neighbouring slots. Wider than Act.b (210 nm) so that a via pad on a
/// slot's outer column stays clear of the neighbour's column by more than M1.b.
pub const SLOT_GAP: i64 = 440;
/// Metal2 track width and space (Mn.a 200 nm, Mn.b 210 nm): a Via1 sits inside with 55 nm to spare.
pub const TRACK_W: i64 = 300;
pub const TRACK_SPACE: i64 = 300;
/// Height of a tap strip: one contact with the Activ enclosure on both sides.
pub const TAP_H: i64 = 300;
/// Space from the row's outermost Activ to a guard ring's inner edge: more than Act.b, and clear
/// of a PMOS row's pSD (180 nm past its Activ) by more than the n+ tap's pSD space.
pub const RING_CLEARANCE: i64 = 600;

/// One device of the row.
#[derive(Clone, Debug)]
pub struct RowSlot {
    pub name: String,
    pub mos: Mos,
    pub source: String,
    pub drain: String,
    pub gate: String,
    /// What the device is for, written beside it in the netlist.
    pub role: String,
}

impl RowSlot {
    pub fn new(name: &str, mos: Mos, source: &str, drain: &str, gate: &str, role: &str) -> RowSlot {
        RowSlot {
            name: name.to_string(),
            mos,
            source: source.to_string(),
            drain: drain.to_string(),
            gate: gate.to_string(),
            role: role.to_string(),
        }
    }

    /// A dummy: every terminal on the body net, so it is off and keeps its neighbours' edges alike.
    pub fn dummy(name: &str, mos: Mos, body: &str) -> RowSlot {
        RowSlot::new(name, mos, body, body, body, "dummy, all terminals on the body")
    }

    fn is_dummy(&self, body: &str) -> bool {
        self.source == body && self.drain == body && self.gate == body
    }
}

/// MOS devices side by side, each on its own Activ island, wired as a fishbone: source and drain
/// columns run down to Metal2 tracks, gates run up from a poly bar to tracks above, and a tap under the
/// tracks (or a guard ring) ties the body. UnitArray, Quad, Mirror and CcPair are slot lists for it.
#[derive(Clone, Debug)]
pub struct DeviceRow {
    pub kind: MosKind,
    pub slots: Vec<RowSlot>,
    /// Net of the body tie: the substrate net of an NMOS row, the well net of a PMOS row.
    pub body: String,
    /// A PMOS row's substrate net, tied by a p+ strip (or ring) outside the well.
    pub substrate: Option<String>,
    /// Tie the body with a closed guard ring instead of a strip; a PMOS row's substrate tie
    /// becomes a p+ ring around the well.
    pub guard: bool,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RowError {
    Empty,
    MixedKinds(String),
    GateOnBody(String),
    PortNotDrawn(String),
    SubstrateOnNmosRow(String),
    /// A net of the row has no track in the plan, or the plan names a net the row does not route there.
    TrackPlan(String),
}

impl fmt::Display for RowError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RowError::Empty => write!(f, "a device row needs at least one slot"),
            RowError::MixedKinds(s) => write!(f, "slot '{s}' is not of the row's MOS kind"),
            RowError::GateOnBody(s) => {
                write!(f, "slot '{s}' has its gate on the body but is not a dummy; the row cannot wire that")
            }
            RowError::PortNotDrawn(p) => write!(f, "port '{p}' is on no track or tap of the row"),
            RowError::TrackPlan(m) => write!(f, "track plan: {m}"),
            RowError::SubstrateOnNmosRow(s) => {
                write!(f, "an NMOS row's substrate is its body; a separate substrate net '{s}' cannot be tied")
            }
        }
    }
}

impl std::error::Error for RowError {}

/// The Metal2 tracks of a row in a fixed order, device side first, instead of port order. A net may
/// stand more than once, as a shield between or beside the others, and every source, drain and gate
/// column then runs across the whole stack, with a via on each track of its own net. Each net's wiring
/// then crosses the same tracks as its partner's, which a matched pair needs at speed.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TrackPlan {
    pub top: Vec<String>,
    pub bottom: Vec<String>,
}

/// Where a terminal column goes.
enum Route {
    Up,
    Down(String),
    Tap,
}

/// A Metal2 track: its net and rectangle (x range set once the row's width is known).
struct Track {
    net: String,
    y0: i64,
}

/// `seen` holds the same nets as `list`, so that a long row is not scanned once per column.
fn push_unique(list: &mut Vec<String>, seen: &mut HashSet<String>, net: &str) {
    if seen.insert(net.to_string()) {
        list.push(net.to_string());
    }
}

/// Nets in port order first, then in order of appearance.
fn port_order(nets: Vec<String>, ports: &[String]) -> Vec<String> {
    let named: HashSet<&String> = nets.iter().collect();
    let mut out: Vec<String> = ports.iter().filter(|p| named.contains(p)).cloned().collect();
    let mut seen: HashSet<String> = out.iter().cloned().collect();
    for n in &nets {
        push_unique(&mut out, &mut seen, n);
    }
    out
}

/// The plan's order, checked against the nets the row routes to that side.
fn checked_order(plan: &[String], nets: &[String], side: &str) -> Result<Vec<String>, RowError> {
    let in_plan: HashSet<&String> = plan.iter().collect();
    let routed: HashSet<&String> = nets.iter().collect();
    if let Some(n) = nets.iter().find(|n| !in_plan.contains(n)) {
        return Err(RowError::TrackPlan(format!("{side} net '{n}' has no track")));
    }
    if let Some(n) = plan.iter().find(|n| !routed.contains(n)) {
        return Err(RowError::TrackPlan(format!("'{n}' is no {side} net of the row")));
    }
    Ok(plan.to_vec())
}

/// The centre line of every track of each net, device side first.
fn by_net(tracks: &[Track]) -> HashMap<&str, Vec<i64>> {
    let mut map: HashMap<&str, Vec<i64>> = HashMap::new();
    for t in tracks {
        map.entry(t.net.as_str()).or_default().push(t.y0 + TRACK_W / 2);
    }
    map
}

impl DeviceRow {
    pub fn build(&self, name: &str, ports: &[String], tech: &Tech) -> Result<Cell, RowError> {
        self.build_row(name, ports, tech, true, None)
    }

    /// The row with its tracks in the plan's order rather than in port order.
    pub fn build_planned(&self, name: &str, ports: &[String], plan: &TrackPlan, tech: &Tech) -> Result<Cell, RowError> {
        self.build_row(name, ports, tech, true, Some(plan))
    }

    /// The row without its body tie, for a caller that draws one guard ring around several rows
    /// (CcPair's cross). Only the tie's Metal1 is drawn, where a strip would be: the body columns and
    /// dummies run down to it and the body port is labelled on it, so the caller's ring side must
    /// land on it. `guard` and `substrate` are not drawn; the caller ties the body and substrate.
    pub fn build_untied(&self, name: &str, ports: &[String], plan: Option<&TrackPlan>, tech: &Tech) -> Result<Cell, RowError> {
        self.build_row(name, ports, tech, false, plan)
    }

    fn build_row(
        &self,
        name: &str,
        ports: &[String],
        tech: &Tech,
        tied: bool,
        plan: Option<&TrackPlan>,
    ) -> Result<Cell, RowError> {
        let r = &tech.rules;
        if self.slots.is_empty() {
            return Err(RowError::Empty);
        }
        if self.kind == MosKind::N {
            if let Some(s) = &self.substrate {
                if s != &self.body {
                    return Err(RowError::SubstrateOnNmosRow(s.clone()));
                }
            }
        }
        for s in &self.slots {
            if s.mos.kind != self.kind {
                return Err(RowError::MixedKinds(s.name.clone()));
            }
            if s.gate == self.body && !s.is_dummy(&self.body) {
                return Err(RowError::GateOnBody(s.name.clone()));
            }
        }
        let mut cell = Cell::new(name);
        let layouts: Vec<_> = self.slots.iter().map(|s| s.mos.draw(tech)).collect();

        // Common heights: the poly bar clears every finger's end and keeps the gate's Metal1 pad
        // M1.b away from the tops of the source/drain strips.
        let metal_top = layouts.iter().map(|l| l.metal_top).max().unwrap();
        let poly_top = layouts.iter().map(|l| l.poly_top).max().unwrap();
        let low = layouts.iter().map(|l| l.poly_bottom.min(l.columns[0].metal.y0)).min().unwrap();
        let bar_y0 = tech.grid_floor(poly_top.max(metal_top + r.m1_b + r.m1_c1 - r.cnt_d) + r.grid - 1);
        let bar_y1 = bar_y0 + r.cnt_a + 2 * r.cnt_d;
        let cont_y0 = bar_y0 + r.cnt_d;
        let gate_pad = (cont_y0 - r.m1_c1, cont_y0 + r.cnt_a + r.m1_c1);

        // Place the slots left to right.
        let mut x = 0;
        let mut placed = Vec::new();
        for l in &layouts {
            let t = Transform::shift(x - l.extent.x0, 0);
            x = t.apply(&l.extent).x1 + SLOT_GAP;
            placed.push(t);
        }
        let slots_x1 = x - SLOT_GAP;

        let mut top_nets = Vec::new();
        let mut bottom_nets = Vec::new();
        let (mut top_seen, mut bottom_seen) = (HashSet::new(), HashSet::new());
        let mut psd_boxes = Vec::new();
        let mut nwell_boxes = Vec::new();
        // (x centre of a column, route) and gate stubs (x centre, net, bottom y).
        let mut down = Vec::new();
        let mut to_tap = Vec::new();
        let mut stubs = Vec::new();

        for (slot_index, ((slot, lay), t)) in self.slots.iter().zip(&layouts).zip(&placed).enumerate() {
            let dummy = slot.is_dummy(&self.body);
            let extent = t.apply(&lay.extent);
            // a dummy runs down to the tap from its outer column, left or right of the centre
            let outer_column = if extent.x0 + extent.x1 < slots_x1 { 0 } else { lay.columns.len() - 1 };
            for (layer, rect) in &lay.shapes {
                let rect = t.apply(rect);
                if *layer == tech::PSD.drawing {
                    psd_boxes.push(rect);
                } else if *layer == tech::NWELL.drawing {
                    nwell_boxes.push(rect);
                } else {
                    cell.add(*layer, rect);
                }
            }
            // Gate: each finger up to one poly bar, a contact over each finger, one Metal1 bar.
            let gates: Vec<Rect> = lay.gates.iter().map(|g| t.apply(g)).collect();
            let mut conts = Vec::new();
            for g in &gates {
                if g.y1 < bar_y0 {
                    cell.draw(&tech::GATPOLY, Rect::new(g.x0, g.y1, g.x1, bar_y0));
                }
                let cx = tech.grid_floor((g.x0 + g.x1) / 2 - r.cnt_a / 2);
                conts.push(Rect::new(cx, cont_y0, cx + r.cnt_a, cont_y0 + r.cnt_a));
            }
            let mut bar = Rect::new(gates[0].x0, bar_y0, gates.last().unwrap().x1, bar_y1);
            for c in &conts {
                bar = bar.union(&c.grow_xy(r.cnt_d, 0));
                cell.draw(&tech::CONT, *c);
            }
            cell.draw(&tech::GATPOLY, bar);
            psd_boxes.push(bar.grow(r.psd_c));
            let mut m1_bar = Rect::new(conts[0].x0 - r.m1_c1, gate_pad.0, conts.last().unwrap().x1 + r.m1_c1, gate_pad.1);

            for col in &lay.columns {
                let metal = t.apply(&col.metal);
                let net = if col.index % 2 == 0 { &slot.source } else { &slot.drain };
                let route = if dummy || *net == slot.gate {
                    Route::Up
                } else if *net == self.body {
                    Route::Tap
                } else {
                    Route::Down(net.clone())
                };
                match route {
                    Route::Up => {
                        cell.draw(&tech::METAL1, metal.extend_to_y(gate_pad.1));
                        m1_bar = m1_bar.union(&Rect::new(metal.x0, gate_pad.0, metal.x1, gate_pad.1));
                        if dummy && col.index == outer_column {
                            to_tap.push(metal);
                        }
                    }
                    Route::Tap => to_tap.push(metal),
                    Route::Down(n) => {
                        push_unique(&mut bottom_nets, &mut bottom_seen, &n);
                        let side = (col.index == 0, col.index + 1 == lay.columns.len());
                        down.push((metal, n, slot_index, side));
                    }
                }
            }
            cell.draw(&tech::METAL1, m1_bar);
            if !dummy {
                push_unique(&mut top_nets, &mut top_seen, &slot.gate);
                stubs.push((conts, slot.gate.clone(), m1_bar.y1));
            }
        }

        // Gate stubs mirrored about the row's centre: left of it on the left-hand middle contact,
        // right of it on the right-hand one, so a symmetric pattern has symmetric gate wiring.
        let stubs: Vec<(i64, String, i64)> = stubs
            .into_iter()
            .map(|(conts, net, y)| {
                let centre_x2 = conts[0].x0 + conts.last().unwrap().x1;
                let mid = if centre_x2 < slots_x1 { &conts[(conts.len() - 1) / 2] } else { &conts[conts.len() / 2] };
                (mid.centre().x, net, y)
            })
            .collect();

        // A net on just two columns that face each other across the gap between neighbouring slots,
        // and no port, is joined there on Metal1 and takes no track: the inner nodes of a chain of
        // devices in series.
        let port_set: HashSet<&String> = ports.iter().collect();
        let mut columns_of: HashMap<&str, Vec<usize>> = HashMap::new();
        for (i, (_, net, _, _)) in down.iter().enumerate() {
            columns_of.entry(net.as_str()).or_default().push(i);
        }
        let bridged: HashSet<String> = columns_of
            .iter()
            .filter(|(net, cols)| {
                let [a, b] = cols[..] else { return false };
                let (left, right) = (&down[a], &down[b]);
                !port_set.contains(&net.to_string()) && right.2 == left.2 + 1 && left.3 .1 && right.3 .0
            })
            .map(|(net, _)| net.to_string())
            .collect();
        bottom_nets.retain(|n| !bridged.contains(n));

        let (top_nets, bottom_nets) = match plan {
            None => (port_order(top_nets, ports), port_order(bottom_nets, ports)),
            Some(plan) => (checked_order(&plan.top, &top_nets, "gate")?, checked_order(&plan.bottom, &bottom_nets, "drain or source")?),
        };
        let through = plan.is_some();
        // Nets with both a gate track and a drain track are joined by a riser past the last slot.
        let on_bottom: HashSet<&String> = bottom_nets.iter().collect();
        let mut risers: Vec<String> = Vec::new();
        let mut riser_seen = HashSet::new();
        for n in top_nets.iter().filter(|n| on_bottom.contains(n)) {
            push_unique(&mut risers, &mut riser_seen, n);
        }
        let pitch = TRACK_W + TRACK_SPACE;
        let riser_x = |i: usize| slots_x1 + SLOT_GAP + i as i64 * pitch + r.v1_a / 2 + r.v1_c;
        let row_x0 = 0;
        let row_x1 = if risers.is_empty() { slots_x1 } else { riser_x(risers.len() - 1) + SLOT_GAP };

        let top_y0 = gate_pad.1 + r.m1_b + r.v1_c1 + 100;
        let top: Vec<Track> =
            top_nets.iter().enumerate().map(|(i, n)| Track { net: n.clone(), y0: top_y0 + i as i64 * pitch }).collect();
        let bottom_y1 = low - 400;
        let bottom: Vec<Track> = bottom_nets
            .iter()
            .enumerate()
            .map(|(i, n)| Track { net: n.clone(), y0: bottom_y1 - TRACK_W - i as i64 * pitch })
            .collect();
        let track_rect = |t: &Track| Rect::new(row_x0, t.y0, row_x1, t.y0 + TRACK_W);
        for t in top.iter().chain(&bottom) {
            cell.draw(&tech::METAL2, track_rect(t));
        }
        let (top_by_net, bottom_by_net) = (by_net(&top), by_net(&bottom));
        let find = |tracks: &HashMap<&str, Vec<i64>>, net: &str| tracks.get(net).map(|ys| ys[0]);

        // A Via1 with its Metal1 pad (end caps along the strip) at (x, y).
        let via = |cell: &mut Cell, x: i64, y: i64| {
            let v = Rect::centred(x, y, r.v1_a, r.v1_a);
            cell.draw(&tech::VIA1, v);
            cell.draw(&tech::METAL1, v.grow_xy(r.v1_c, r.v1_c1));
            v.grow_xy(r.v1_c, r.v1_c1)
        };
        // With a plan, every column runs to the far track of the stack, so it crosses all of them.
        let pad_half = r.v1_a / 2 + r.v1_c1;
        let bridge_y1 = low - 40;
        let bridge_y0 = bridge_y1 - r.m1_a;
        // in column order, so the shapes come out in the same order on every run
        let mut bridges: Vec<&Vec<usize>> = bridged.iter().map(|net| &columns_of[net.as_str()]).collect();
        bridges.sort();
        for cols in bridges {
            let (left, right) = (down[cols[0]].0, down[cols[1]].0);
            cell.draw(&tech::METAL1, left.extend_to_y(bridge_y0));
            cell.draw(&tech::METAL1, right.extend_to_y(bridge_y0));
            cell.draw(&tech::METAL1, Rect::new(left.x0, bridge_y0, right.x1, bridge_y1));
        }
        for (metal, net, _, _) in down.iter().filter(|d| !bridged.contains(&d.1)) {
            let mut end = find(&bottom_by_net, net).expect("every down net has a track") - pad_half;
            for y in &bottom_by_net[net.as_str()] {
                via(&mut cell, metal.centre().x, *y);
            }
            if through {
                end = end.min(bottom.last().unwrap().y0 + TRACK_W / 2 - pad_half);
            }
            cell.draw(&tech::METAL1, metal.extend_to_y(end));
        }
        for (x, net, y_from) in &stubs {
            let mut end = find(&top_by_net, net).expect("every gate net has a track") + pad_half;
            for y in &top_by_net[net.as_str()] {
                via(&mut cell, *x, *y);
            }
            if through {
                end = end.max(top.last().unwrap().y0 + TRACK_W / 2 + pad_half);
            }
            cell.draw(&tech::METAL1, Rect::new(x - r.m1_a / 2, *y_from - r.m1_a, x + r.m1_a / 2, end));
        }
        for (i, net) in risers.iter().enumerate() {
            let x = riser_x(i);
            let lo = via(&mut cell, x, find(&bottom_by_net, net).unwrap());
            let hi = via(&mut cell, x, find(&top_by_net, net).unwrap());
            cell.draw(&tech::METAL1, lo.union(&hi));
        }

        // Body tie under the tracks: a strip, or with `guard` a ring whose bottom side is that strip.
        // Body columns and dummies run down into it.
        let lowest = bottom.last().map_or(low - 400, |t| t.y0);
        let tap_y1 = lowest - 400;
        let body_kind = match self.kind {
            MosKind::N => TapKind::P,
            MosKind::P => TapKind::N,
        };
        let body_tie = if !tied {
            Tie::Untied(Rect::new(row_x0, tap_y1 - TAP_H, row_x1, tap_y1))
        } else if self.guard {
            let top_edge = top.last().map_or(gate_pad.1, |t| t.y0 + TRACK_W) + 400;
            let around = Rect::new(row_x0 - RING_CLEARANCE, tap_y1, row_x1 + RING_CLEARANCE, top_edge);
            Tie::Ring(GuardRing { tap: body_kind, around, width: TAP_H })
        } else {
            Tie::Strip(body_kind, Rect::new(row_x0, tap_y1 - TAP_H, row_x1, tap_y1))
        };
        body_tie.draw(&mut cell, tech);
        for metal in &to_tap {
            cell.draw(&tech::METAL1, metal.extend_to_y(body_tie.label().centre().y));
        }

        let mut substrate_tie = None;
        if self.kind == MosKind::P {
            let psd = Rect::bbox(&psd_boxes).unwrap();
            cell.draw(&tech::PSD, psd);
            let mut well = Rect::bbox(&nwell_boxes).unwrap().union(&body_tie.outer().grow(r.nw_e));
            well = well.union(&Rect::new(row_x0 - r.nw_e, well.y0, row_x1 + r.nw_e, well.y1));
            cell.draw(&tech::NWELL, well);
            if let Some(sub) = self.substrate.as_ref().filter(|_| tied) {
                // p+ tie outside the well, two well-edge spaces (NW.d 0.31 um) away from it.
                let tie = if self.guard {
                    Tie::Ring(GuardRing { tap: TapKind::P, around: well.grow(2 * r.nw_c), width: TAP_H })
                } else {
                    let y1 = well.y0 - 2 * r.nw_c;
                    Tie::Strip(TapKind::P, Rect::new(row_x0, y1 - TAP_H, row_x1, y1))
                };
                tie.draw(&mut cell, tech);
                substrate_tie = Some((sub.clone(), tie.label()));
            }
        }

        // Ports: each labelled on its track, or on its tap.
        for p in ports {
            let rect = if let Some(ys) = top_by_net.get(p.as_str()).or_else(|| bottom_by_net.get(p.as_str())) {
                Some((tech::METAL2, Rect::new(row_x0, ys[0] - TRACK_W / 2, row_x1, ys[0] + TRACK_W / 2)))
            } else if *p == self.body {
                Some((tech::METAL1, body_tie.label()))
            } else {
                substrate_tie.as_ref().filter(|(n, _)| n == p).map(|(_, st)| (tech::METAL1, *st))
            };
            match rect {
                Some((layer, rect)) => cell.pin(p, &layer, rect),
                None => return Err(RowError::PortNotDrawn(p.clone())),
            }
        }

        cell.netlist = Netlist {
            ports: ports.to_vec(),
            devices: self
                .slots
                .iter()
                .map(|s| Device {
                    name: format!("X{}", s.name),
                    model: s.mos.kind.model(tech).to_string(),
                    nets: vec![s.drain.clone(), s.gate.clone(), s.source.clone(), self.body.clone()],
                    params: s.mos.spice_params(),
                    role: s.role.clone(),
                })
                .collect(),
        };
        Ok(cell)
    }
}

/// A body or substrate tie: a strip, or a guard ring.
enum Tie {
    Strip(TapKind, Rect),
    Ring(GuardRing),
    /// No tie: Metal1 only, where a strip would be, for an outer ring to land on.
    Untied(Rect),
}

impl Tie {
    fn draw(&self, cell: &mut Cell, tech: &Tech) {
        match self {
            Tie::Strip(kind, rect) => draw_tap(cell, tech, *kind, *rect),
            Tie::Ring(ring) => {
                ring.draw(cell, tech);
            }
            Tie::Untied(rect) => cell.draw(&tech::METAL1, *rect),
        }
    }

    /// Where the tie's port is labelled: the strip, or the ring's bottom side.
    fn label(&self) -> Rect {
        match self {
            Tie::Strip(_, rect) | Tie::Untied(rect) => *rect,
            Tie::Ring(ring) => ring.sides().bottom,
        }
    }

    fn outer(&self) -> Rect {
        match self {
            Tie::Strip(_, rect) | Tie::Untied(rect) => *rect,
            Tie::Ring(ring) => ring.sides().outer,
        }
    }
}

/// A tap strip: Activ with a row of contacts under Metal1 of the same outline. A P tap is a p+
/// substrate tie (pSD around it); an N tap is an n+ well tie (the caller draws the well).
pub fn draw_tap(cell: &mut Cell, tech: &Tech, kind: TapKind, rect: Rect) {
    let r = &tech.rules;
    cell.draw(&tech::ACTIV, rect);
    cell.draw(&tech::METAL1, rect);
    if kind == TapKind::P {
        cell.draw(&tech::PSD, rect.grow(r.psd_c1));
    }
    let pitch = r.cnt_a + r.cnt_b;
    let n = (rect.width() - 2 * r.cnt_c + r.cnt_b) / pitch;
    let used = n * r.cnt_a + (n - 1) * r.cnt_b;
    let x0 = tech.grid_floor(rect.x0 + (rect.width() - used) / 2);
    let y0 = rect.y0 + (rect.height() - r.cnt_a) / 2;
    for i in 0..n {
        let cx = x0 + i * pitch;
        cell.draw(&tech::CONT, Rect::new(cx, y0, cx + r.cnt_a, y0 + r.cnt_a));
    }
}
