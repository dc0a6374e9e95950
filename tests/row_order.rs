// The order of a row's tracks, vias, pins and devices is part of the drawn layout, so these tests
// hold it fixed for a plain array, a strapped array and a row with risers and unported nets.

use merloom::cell::Cell;
use merloom::gallery::gallery_array;
use merloom::geom::Rect;
use merloom::prim::{DeviceRow, Mos, MosKind, RowSlot, UnitArray};
use merloom::tech::{self, Tech};

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

fn numbered(base: &str, n: usize) -> Vec<String> {
    (0..n).map(|i| format!("{base}{i}")).collect()
}

fn metal2(cell: &Cell) -> Vec<Rect> {
    cell.shapes_on(tech::METAL2.drawing).copied().collect()
}

fn via_ys(cell: &Cell) -> Vec<i64> {
    cell.shapes_on(tech::VIA1.drawing).map(|r| r.centre().y).collect()
}

fn pin_of(cell: &Cell, net: &str) -> Rect {
    let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == net).collect();
    assert_eq!(pins.len(), 1, "port {net} has one pin");
    pins[0].rect
}

// Top tracks step up from the gate bars and bottom tracks step down, 600 nm apart.
fn assert_pitch(tracks: &[Rect], step: i64) {
    for pair in tracks.windows(2) {
        assert_eq!(pair[1].y0 - pair[0].y0, step, "tracks {pair:?}");
    }
}

// A UnitArray's tracks hold every net and every net is a port, so the Metal2 drawn in order must
// be the pins of the gate nets, then of the source and drain nets.
fn check_array(array: &UnitArray, top: &[String], bottom: &[String], ports: &[String]) {
    let cell = array.build("array_order", &Tech::sg13g2()).unwrap();
    assert_eq!(cell.netlist.ports, ports);
    let pinned: Vec<&str> = cell.pins.iter().map(|p| p.net.as_str()).collect();
    assert_eq!(pinned, ports.iter().map(String::as_str).collect::<Vec<_>>());
    assert_eq!(cell.pins.last().unwrap().layer.name, "Metal1", "the body is pinned on its tap");

    let tracks = metal2(&cell);
    let expected: Vec<Rect> = top.iter().chain(bottom).map(|n| pin_of(&cell, n)).collect();
    assert_eq!(tracks, expected);
    assert_pitch(&tracks[..top.len()], 600);
    assert_pitch(&tracks[top.len()..], -600);

    let mut devices = vec!["XDUM_L".to_string()];
    devices.extend((0..array.n).map(|i| format!("XU{i}")));
    devices.push("XDUM_R".to_string());
    assert_eq!(cell.netlist.devices.iter().map(|d| d.name.clone()).collect::<Vec<_>>(), devices);
}

#[test]
fn unit_array_without_straps_keeps_its_track_and_port_order() {
    let array = UnitArray { n: 4, gate_strap: false, source_strap: false, ..gallery_array() };
    let (gates, sources, drains) = (numbered("G", 4), numbered("S", 4), numbered("D", 4));
    let bottom: Vec<String> = sources.iter().chain(&drains).cloned().collect();
    let mut ports: Vec<String> = gates.iter().chain(&bottom).cloned().collect();
    ports.push("VSS".into());
    check_array(&array, &gates, &bottom, &ports);

    // Vias: every source and drain column left to right, then every gate stub.
    let cell = array.build("array_order", &Tech::sg13g2()).unwrap();
    let centre = |net: &str| pin_of(&cell, net).centre().y;
    let mut expected = Vec::new();
    for i in 0..4 {
        expected.extend([centre(&sources[i]), centre(&drains[i])]);
    }
    expected.extend(gates.iter().map(|g| centre(g)));
    assert_eq!(via_ys(&cell), expected);
}

#[test]
fn strapped_unit_array_keeps_its_track_and_port_order() {
    let array = gallery_array();
    let drains = numbered("D", array.n);
    let mut bottom = names(&["S"]);
    bottom.extend(drains.iter().cloned());
    let mut ports = names(&["G", "S"]);
    ports.extend(drains);
    ports.push("VSS".into());
    check_array(&array, &names(&["G"]), &bottom, &ports);
}

// Nets on ports come first in port order, the rest follow in order of appearance. Q and A are
// both gate and drain nets, so each gets a riser, in the order of the top tracks.
#[test]
fn row_orders_ported_nets_first_and_risers_by_top_track() {
    let unit = Mos::new(MosKind::N, 1000, 500, 1).unwrap();
    let row = DeviceRow {
        kind: MosKind::N,
        slots: vec![
            RowSlot::dummy("DUM_L", unit, "VSS"),
            RowSlot::new("M1", unit, "P", "Q", "A", "m1"),
            RowSlot::new("M2", unit, "R", "A", "Q", "m2"),
            RowSlot::new("M3", unit, "VSS", "W", "Z", "m3"),
            RowSlot::new("M4", unit, "R", "P", "Y", "m4"),
            RowSlot::dummy("DUM_R", unit, "VSS"),
        ],
        body: "VSS".into(),
        substrate: None,
        guard: false,
    };
    let ports = names(&["Q", "P", "A", "VSS"]);
    let cell = row.build("row_order", &ports, &Tech::sg13g2()).unwrap();

    // Top: Q A Z Y. Bottom: Q P A R W.
    let tracks = metal2(&cell);
    assert_eq!(tracks.len(), 9);
    let (top, bottom) = tracks.split_at(4);
    assert_pitch(top, 600);
    assert_pitch(bottom, -600);
    assert_eq!(cell.pins.iter().map(|p| p.net.as_str()).collect::<Vec<_>>(), ["Q", "P", "A", "VSS"]);
    assert_eq!((pin_of(&cell, "Q"), pin_of(&cell, "P"), pin_of(&cell, "A")), (top[0], bottom[1], top[1]));

    let t = |i: usize| top[i].centre().y;
    let b = |i: usize| bottom[i].centre().y;
    let columns = [b(1), b(0), b(3), b(2), b(4), b(3), b(1)];
    let stubs = [t(1), t(0), t(2), t(3)];
    let risers = [b(0), t(0), b(2), t(1)];
    let expected: Vec<i64> = columns.iter().chain(&stubs).chain(&risers).copied().collect();
    assert_eq!(via_ys(&cell), expected);

    // Risers stand past the last slot, Q's before A's.
    let vias: Vec<Rect> = cell.shapes_on(tech::VIA1.drawing).copied().collect();
    let riser_x: Vec<i64> = vias[11..].iter().map(|v| v.centre().x).collect();
    let slots_end = vias[..11].iter().map(|v| v.x1).max().unwrap();
    assert!(riser_x[0] == riser_x[1] && riser_x[2] == riser_x[3], "{riser_x:?}");
    assert!(slots_end < riser_x[0] && riser_x[0] < riser_x[2], "{slots_end} {riser_x:?}");
}
