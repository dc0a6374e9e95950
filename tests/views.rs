use merloom::cell::Cell;
use merloom::gallery;
use merloom::geom::Rect;
use merloom::prim::{Mos, MosKind, Quad};
use merloom::tech::{self, Tech, TechError};
use merloom::write;
use std::collections::BTreeMap;

type Boxes = BTreeMap<(i16, i16, Rect), usize>;

fn drawn(cell: &Cell) -> (Boxes, Vec<(String, i16, i16, i64, i64)>) {
    let mut boxes = Boxes::new();
    for s in &cell.shapes {
        *boxes.entry((s.layer.number, s.layer.datatype, s.rect)).or_default() += 1;
    }
    let mut labels = Vec::new();
    for p in &cell.pins {
        let (pin, text) = (p.layer.pin.unwrap(), p.layer.text.unwrap());
        *boxes.entry((pin.number, pin.datatype, p.rect)).or_default() += 1;
        let c = p.rect.centre();
        labels.push((p.net.clone(), text.number, text.datatype, c.x, c.y));
    }
    labels.sort();
    (boxes, labels)
}

fn read_back(bytes: &[u8]) -> (Vec<String>, Boxes, Vec<(String, i16, i16, i64, i64)>) {
    let lib = gds21::GdsLibrary::from_bytes(bytes).expect("gds21 reads what merloom wrote");
    let names = lib.structs.iter().map(|s| s.name.clone()).collect();
    let mut boxes = Boxes::new();
    let mut labels = Vec::new();
    for s in &lib.structs {
        for e in &s.elems {
            match e {
                gds21::GdsElement::GdsBoundary(b) => {
                    assert_eq!(b.xy.len(), 5, "merloom writes rectangles as closed five-point boundaries");
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                    let r = Rect::new(
                        *xs.iter().min().unwrap(),
                        *ys.iter().min().unwrap(),
                        *xs.iter().max().unwrap(),
                        *ys.iter().max().unwrap(),
                    );
                    *boxes.entry((b.layer, b.datatype, r)).or_default() += 1;
                }
                gds21::GdsElement::GdsTextElem(t) => {
                    labels.push((t.string.clone(), t.layer, t.texttype, t.xy.x as i64, t.xy.y as i64))
                }
                other => panic!("unexpected element {other:?}"),
            }
        }
    }
    labels.sort();
    (names, boxes, labels)
}

#[test]
fn every_gallery_gds_reads_back_through_gds21() {
    let tech = Tech::sg13g2();
    for cell in gallery::cells(&tech).unwrap() {
        let mut bytes = Vec::new();
        write::gds::library(&cell).write(&mut bytes).unwrap();
        let (names, boxes, labels) = read_back(&bytes);
        let (want_boxes, want_labels) = drawn(&cell);
        assert_eq!(names, vec![cell.name.clone()]);
        assert_eq!(boxes, want_boxes, "shapes of {}", cell.name);
        assert_eq!(labels, want_labels, "labels of {}", cell.name);
        assert_eq!(labels.len(), cell.netlist.ports.len(), "one label a port in {}", cell.name);
    }
}

#[test]
fn garbled_gds_is_an_error() {
    assert!(gds21::GdsLibrary::from_bytes(b"not a gds stream").is_err());
}

/// A plain quad (no trim, no lift) of 2 um2 PMOS units, a : b = 2 : 3, diodes of 2 units.
fn quad_unit() -> Mos {
    Mos::new(MosKind::P, 4000, 500, 2).unwrap()
}

fn two_to_three_quad() -> Quad {
    Quad { unit: quad_unit(), a: 2, b: 3, diode_units: 2 }
}

fn count(netlist: &str, prefix: &str) -> usize {
    netlist.lines().filter(|l| l.starts_with(prefix)).count()
}

#[test]
fn quad_netlist_has_its_unit_counts() {
    let tech = Tech::sg13g2();
    for (a, b, d) in [(2, 3, 2), (4, 6, 2), (3, 2, 4)] {
        let q = Quad { unit: quad_unit(), a, b, diode_units: d };
        let text = write::spice::subckt(&q.build("quad", &tech).unwrap());
        assert_eq!(count(&text, "XQ5A_"), a);
        assert_eq!(count(&text, "XQ5B_"), b);
        assert_eq!(count(&text, "XQ4A_"), d);
        assert_eq!(count(&text, "XQ4B_"), d);
        assert_eq!(count(&text, "XDUM_"), 2, "a dummy at each row end");
        assert_eq!(count(&text, "X"), a + b + 2 * d + 2);
        assert!((q.lambda() - a as f64 / b as f64).abs() < 1e-15);
    }
    let plain = two_to_three_quad();
    assert!((plain.lambda() - 2.0 / 3.0).abs() < 1e-15, "a : b = 2 : 3");
}

#[test]
fn quad_devices_share_one_body_and_are_gate_coupled() {
    let q = two_to_three_quad().build("quad", &Tech::sg13g2()).unwrap();
    for d in &q.netlist.devices {
        assert_eq!(d.model, "sg13_lv_pmos");
        assert_eq!(d.nets[3], "NW", "{} body", d.name);
        let (drain, gate, source) = (&d.nets[0], &d.nets[1], &d.nets[2]);
        match &d.name[..4] {
            "XQ4A" => assert_eq!((drain.as_str(), gate.as_str(), source.as_str()), ("G4A", "G4A", "S4")),
            "XQ4B" => assert_eq!((drain.as_str(), gate.as_str(), source.as_str()), ("G4B", "G4B", "S4")),
            "XQ5A" => assert_eq!((drain.as_str(), gate.as_str(), source.as_str()), ("D5A", "G4A", "S5")),
            "XQ5B" => assert_eq!((drain.as_str(), gate.as_str(), source.as_str()), ("D5B", "G4B", "S5")),
            "XDUM" => assert!(d.nets.iter().all(|n| n == "NW")),
            other => panic!("unexpected device {other}"),
        }
    }
}

#[test]
fn quad_refuses_what_it_cannot_draw() {
    let tech = Tech::sg13g2();
    let n_unit = Mos::new(MosKind::N, 4000, 500, 2).unwrap();
    assert!(Quad { unit: n_unit, a: 2, b: 3, diode_units: 2 }.build("q", &tech).is_err());
    assert!(Quad { unit: quad_unit(), a: 0, b: 3, diode_units: 2 }.build("q", &tech).is_err());
    // a and b both odd: no one-row common centroid.
    let e = Quad { unit: quad_unit(), a: 3, b: 5, diode_units: 2 }.build("q", &tech).unwrap_err();
    assert!(e.to_string().contains("Q5A, Q5B"), "{e}");
}

/// The kit's own layer properties file: every layer number and purpose merloom writes must be the
/// kit's. A missing file fails the test.
#[test]
fn tech_layers_match_kit() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set (the Makefile sets /opt/pdk)");
    let path = format!("{root}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {path}: {e}"));
    let mut kit: BTreeMap<String, (i16, i16)> = BTreeMap::new();
    for block in text.split("<properties>").skip(1) {
        let field = |tag: &str| {
            let open = format!("<{tag}>");
            block.find(&open).map(|i| {
                let rest = &block[i + open.len()..];
                rest[..rest.find('<').unwrap()].to_string()
            })
        };
        if let (Some(name), Some(source)) = (field("name"), field("source")) {
            let nd = source.split('@').next().unwrap();
            if let Some((n, d)) = nd.split_once('/') {
                if let (Ok(n), Ok(d)) = (n.trim().parse(), d.trim().parse()) {
                    kit.insert(name, (n, d));
                }
            }
        }
    }
    assert!(kit.len() > 50, "read only {} layers from {path}", kit.len());
    let mut checked = 0;
    for l in tech::ALL_LAYERS {
        for (purpose, gl) in [("drawing", Some(l.drawing)), ("pin", l.pin), ("text", l.text)] {
            let Some(gl) = gl else { continue };
            let key = format!("{}.{purpose}", l.name);
            let got = kit.get(&key).unwrap_or_else(|| panic!("{key} is not in the kit's layer map"));
            assert_eq!(*got, (gl.number, gl.datatype), "{key}");
            checked += 1;
        }
    }
    assert_eq!(checked, tech::ALL_LAYERS.len() + 6, "drawing of every layer, pin and text of three metals");
}

#[test]
fn unknown_kit_is_a_clear_error() {
    let e = Tech::for_kit("nokit").unwrap_err();
    assert_eq!(e, TechError::UnknownKit("nokit".into()));
    assert!(e.to_string().contains("unknown kit 'nokit'"));
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_merloom"))
        .args(["build", "--kit", "nokit", "--out"])
        .arg(std::env::temp_dir().join("merloom-nokit"))
        .output()
        .unwrap();
    assert_eq!(out.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&out.stderr).contains("unknown kit 'nokit'"));
}

#[test]
fn zero_or_negative_sizes_are_clear_errors() {
    for (w, l, ng, what) in [(0, 500, 1, "w"), (-1000, 500, 1, "w"), (1000, 0, 1, "l"), (1000, -5, 1, "l"), (1000, 500, 0, "ng"), (1000, 500, -1, "ng")] {
        let e = Mos::new(MosKind::N, w, l, ng).unwrap_err();
        assert!(e.to_string().contains(&format!("{what} must be positive")), "{e}");
    }
}

#[test]
fn validation_refuses_off_grid_shapes_and_unpinned_ports() {
    let mut c = Cell::new("c");
    c.draw(&tech::METAL1, Rect::new(0, 0, 200, 5));
    assert!(c.validate(5).is_ok(), "on grid");
    c.draw(&tech::METAL1, Rect::new(0, 0, 200, 3));
    assert!(c.validate(5).is_err(), "3 nm is off the 5 nm grid");
    let mut c = Cell::new("c");
    c.netlist.ports.push("A".into());
    assert!(c.validate(5).unwrap_err().to_string().contains("port 'A' has no labelled pin"));
    c.pin("A", &tech::METAL1, Rect::new(0, 0, 200, 200));
    c.pin("B", &tech::METAL1, Rect::new(0, 0, 200, 200));
    assert!(c.validate(5).unwrap_err().to_string().contains("pin 'B' names no port"));
}
