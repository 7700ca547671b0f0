use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::OnceLock;

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};

use powrix::design::{Cell, Design};
use powrix::kit::{layers, Kit, Layer};
use powrix::layout::geom::{Drawing, Metal, Rect};
use powrix::layout::pcell::{Job, JobDevice, Klayout, Terminals};
use powrix::layout::{self, switch};

mod common;

fn kit() -> Kit {
    Kit::open("ihp-sg13g2").expect("the layout tests need PDK_ROOT with ihp-sg13g2")
}

/// The cells that the generator draws; drv has a netlist only.
fn drawn(design: &Design) -> Vec<Cell> {
    design.cells.iter().filter(|c| c.drawn).cloned().collect()
}

#[test]
fn the_switches_are_drawn_and_the_driver_is_not() {
    let names: Vec<String> = drawn(&common::rect144()).into_iter().map(|c| c.name).collect();
    assert_eq!(names, ["swn", "swp"]);
    let (dir, _) = emitted();
    assert!(!dir.path().join("drv.gds").exists() && !dir.path().join("drv.lef").exists());
}

/// One emit of every cell for the tests that read its views.
fn emitted() -> &'static (tempfile::TempDir, Vec<Drawing>) {
    static EMITTED: OnceLock<(tempfile::TempDir, Vec<Drawing>)> = OnceLock::new();
    EMITTED.get_or_init(|| {
        let dir = tempfile::tempdir().unwrap();
        let design = common::rect144();
        layout::emit(&design, &kit(), dir.path(), true, true).unwrap();
        let text = std::fs::read_to_string(dir.path().join(layout::PCELL_JSON)).unwrap();
        let terminals: Terminals = serde_json::from_str(&text).unwrap();
        let drawings = drawn(&design).iter().map(|c| switch::draw(c, &terminals).unwrap()).collect();
        (dir, drawings)
    })
}

// GDS

fn boxes(lib: &GdsLibrary, cell: &str) -> BTreeMap<Layer, Vec<Rect>> {
    let top = lib.structs.iter().find(|s| s.name == cell).unwrap();
    let mut map: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for e in &top.elems {
        if let GdsElement::GdsBoundary(b) = e {
            let xs = b.xy.iter().map(|p| p.x);
            let ys = b.xy.iter().map(|p| p.y);
            let r =
                Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap());
            map.entry(Layer { layer: b.layer, datatype: b.datatype }).or_default().push(r);
        }
    }
    map
}

fn inside(r: &Rect, at: (i32, i32)) -> bool {
    r.x0 <= at.0 && at.0 <= r.x1 && r.y0 <= at.1 && at.1 <= r.y1
}

#[test]
fn gds_holds_devices_layers_and_a_label_on_metal_for_every_port() {
    let (dir, _) = emitted();
    for cell in drawn(&common::rect144()) {
        let lib = GdsLibrary::load(dir.path().join(format!("{}.gds", cell.name))).unwrap();
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
        assert!(names.contains(&cell.name.as_str()), "{names:?}");
        for d in &cell.devices {
            let device = format!("{}_{}", cell.name, d.name);
            assert!(names.contains(&device.as_str()), "{device} missing from {names:?}");
        }

        let shapes = boxes(&lib, &cell.name);
        for layer in [
            layers::ACTIV,
            layers::GATPOLY,
            layers::CONT,
            layers::METAL1,
            layers::VIA1,
            layers::METAL2,
            layers::VIA2,
            layers::METAL3,
            layers::PSD,
            layers::THICKGATEOX,
        ] {
            assert!(shapes.contains_key(&layer), "{} has nothing on {layer:?}", cell.name);
        }
        if cell.rings.iter().any(|r| r.kind == powrix::design::TieKind::Ntap) {
            assert!(shapes.contains_key(&layers::NWELL));
        }

        let top = lib.structs.iter().find(|s| s.name == cell.name).unwrap();
        for port in &cell.ports {
            let labels: Vec<_> = top
                .elems
                .iter()
                .filter_map(|e| match e {
                    GdsElement::GdsTextElem(t) if t.string == port.name => Some(t),
                    _ => None,
                })
                .collect();
            assert!(!labels.is_empty(), "port {} of {} has no label", port.name, cell.name);
            for t in labels {
                let metal = Metal::ALL
                    .into_iter()
                    .find(|m| {
                        t.layer == m.drawing().layer && [m.pin().datatype, m.text().datatype].contains(&t.texttype)
                    })
                    .unwrap_or_else(|| panic!("label {} sits on {}/{}, no metal", t.string, t.layer, t.texttype));
                let at = (t.xy.x, t.xy.y);
                assert!(shapes[&metal.drawing()].iter().any(|r| inside(r, at)), "label {} is off its metal", t.string);
                assert!(shapes[&metal.pin()].iter().any(|r| inside(r, at)), "label {} is off its pin shape", t.string);
            }
        }
    }
}

// LEF

fn lef_rects(geometries: &[LefGeometry]) -> Vec<Rect> {
    let nm = |d: &lef21::LefDecimal| (d * lef21::LefDecimal::new(1000, 0)).round().try_into().unwrap();
    geometries
        .iter()
        .map(|g| match g {
            LefGeometry::Shape(LefShape::Rect(a, b)) => Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y)),
            other => panic!("unexpected LEF geometry {other:?}"),
        })
        .collect()
}

#[test]
fn lef_pins_lie_on_their_own_nets_metal_and_the_size_is_the_cells() {
    let (dir, drawings) = emitted();
    for (cell, drawing) in drawn(&common::rect144()).into_iter().zip(drawings) {
        let lib = LefLibrary::open(dir.path().join(format!("{}.lef", cell.name))).unwrap();
        let mac = &lib.macros[0];
        assert_eq!(mac.name, cell.name);
        let (w, h) = mac.size.unwrap();
        assert_eq!(
            lef_rects(&[LefGeometry::Shape(LefShape::Rect(lef21::LefPoint::new(0, 0), lef21::LefPoint::new(w, h)))])[0],
            drawing.boundary
        );

        let pins: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(pins, cell.port_names());
        for pin in &mac.pins {
            for layer in pin.ports.iter().flat_map(|p| &p.layers) {
                let metal = Metal::ALL.into_iter().find(|m| m.lef_name() == layer.layer_name).unwrap();
                for r in lef_rects(&layer.geometries) {
                    let own = drawing
                        .metal()
                        .any(|(m, s)| m == metal && s.net.as_deref() == Some(&pin.name) && s.rect.contains(&r));
                    assert!(own, "pin {} of {} at {r:?} is not on its own {metal:?}", pin.name, cell.name);
                    let other = drawing.metal().find(|(m, s)| {
                        *m == metal && s.net.as_deref() != Some(&pin.name) && s.rect.intersect(&r).is_some()
                    });
                    assert!(other.is_none(), "pin {} of {} overlaps {:?}", pin.name, cell.name, other);
                }
            }
        }
        // Every metal shape of the drawing lies under a pin or an obstruction
        let mut covers: Vec<(String, Rect)> = Vec::new();
        for pin in &mac.pins {
            for layer in pin.ports.iter().flat_map(|p| &p.layers) {
                covers.extend(lef_rects(&layer.geometries).into_iter().map(|r| (layer.layer_name.clone(), r)));
            }
        }
        for layer in &mac.obs {
            covers.extend(lef_rects(&layer.geometries).into_iter().map(|r| (layer.layer_name.clone(), r)));
        }
        for (metal, shape) in drawing.metal() {
            assert!(
                covers.iter().any(|(l, r)| l == metal.lef_name() && r.contains(&shape.rect)),
                "{metal:?} at {:?} is uncovered",
                shape.rect
            );
        }
    }
}

// PCELL RUNS THAT MUST FAIL

fn one_device(w: &str, ng: &str) -> Job {
    Job {
        devices: vec![JobDevice {
            name: "M1".into(),
            cell: "t_M1".into(),
            pcell: "nmosHV".into(),
            params: BTreeMap::from([("w".into(), w.into()), ("l".into(), "0.45u".into()), ("ng".into(), ng.into())]),
        }],
    }
}

/// Runs JOB into a fresh folder that already holds outputs of an earlier run.
fn run_over_stale(klayout: &Klayout, job: &Job) -> (anyhow::Result<Terminals>, PathBuf, PathBuf, tempfile::TempDir) {
    let dir = tempfile::tempdir().unwrap();
    let (gds, json) = (dir.path().join("pcells.gds"), dir.path().join("pcells.json"));
    std::fs::write(&gds, b"stale").unwrap();
    std::fs::write(&json, b"stale").unwrap();
    let result = klayout.run(job, &gds, &json);
    (result, gds, json, dir)
}

fn klayout() -> Klayout {
    Klayout::find(&kit()).expect("the layout tests need klayout on PATH")
}

#[test]
fn klayout_missing_from_path_is_a_clear_error() {
    let err = Klayout::find_in(Some(std::ffi::OsStr::new("")), &kit()).unwrap_err();
    assert!(format!("{err:#}").contains("klayout is not on PATH"), "{err:#}");
    let empty = tempfile::tempdir().unwrap();
    let err = Klayout::find_in(Some(empty.path().as_os_str()), &kit()).unwrap_err();
    assert!(format!("{err:#}").contains("klayout is not on PATH"), "{err:#}");
}

#[test]
fn a_bad_klayout_program_fails_and_leaves_no_gds() {
    let bad = Klayout { program: PathBuf::from("no-such-dir/klayout"), ..klayout() };
    let (result, gds, json, _dir) = run_over_stale(&bad, &one_device("2u", "2"));
    let err = result.unwrap_err();
    assert!(format!("{err:#}").contains("running no-such-dir/klayout"), "{err:#}");
    assert!(!gds.exists() && !json.exists());
}

#[test]
fn a_broken_parameter_fails_and_leaves_no_gds() {
    let (result, gds, json, _dir) = run_over_stale(&klayout(), &one_device("2um", "2"));
    let err = format!("{:#}", result.unwrap_err());
    assert!(err.contains("klayout failed") && err.contains("parameter w = '2um' is not a length"), "{err}");
    assert!(!gds.exists() && !json.exists());
}

#[test]
fn an_unknown_pcell_fails() {
    let mut job = one_device("2u", "2");
    job.devices[0].pcell = "nmosXX".into();
    let (result, gds, _, _dir) = run_over_stale(&klayout(), &job);
    let err = format!("{:#}", result.unwrap_err());
    assert!(err.contains("has no PCell nmosXX"), "{err}");
    assert!(!gds.exists());
}

#[test]
fn a_finger_off_the_10_nm_steps_below_0_3_um_has_no_contacts_and_fails() {
    // 0.29 um fingers are drawn with contacts; 0.275 um fingers are not
    let (result, gds, _, _dir) = run_over_stale(&klayout(), &one_device("0.58u", "2"));
    let terminals = result.unwrap();
    assert!(gds.exists());
    assert!(terminals.devices[0].sd.iter().all(|c| c.contacts > 0));

    let (result, gds, _, _dir) = run_over_stale(&klayout(), &one_device("0.55u", "2"));
    let err = format!("{:#}", result.unwrap_err());
    assert!(err.contains("without contacts"), "{err}");
    assert!(!gds.exists());
}

#[test]
fn a_width_the_pcell_does_not_draw_fails() {
    let (result, gds, _, _dir) = run_over_stale(&klayout(), &one_device("1e-3u", "2"));
    let err = format!("{:#}", result.unwrap_err());
    assert!(err.contains("drew w ="), "{err}");
    assert!(!gds.exists());
}

#[test]
fn emit_without_klayout_writes_no_view() {
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("swn.gds");
    std::fs::write(&gds, b"stale").unwrap();
    // Only the layout step runs here, with PATH emptied for this process's child lookup
    let err = layout::emit_with(&common::rect144(), &kit(), dir.path(), true, true, Some(std::ffi::OsStr::new(""))).unwrap_err();
    assert!(format!("{err:#}").contains("klayout is not on PATH"), "{err:#}");
    assert!(!gds.exists());
}

// CELLS THE GENERATOR DOES NOT DRAW

#[test]
fn a_drawn_cell_holding_other_elements_is_named() {
    let mut cell = common::empty_cell("bias", &["VDD", "VSS"]);
    cell.drawn = true;
    layout::check_drawable(&cell).unwrap();

    cell.resistors.push(common::resistor("R1", ["VDD", "VSS", "VSS"]));
    let text = layout::check_drawable(&cell).unwrap_err().to_string();
    assert!(text.contains("cell bias is marked drawn but holds 1 resistor;"), "{text}");

    cell.capacitors = vec![common::capacitor("C1", 20.0, 20.0), common::capacitor("C2", 20.0, 20.0)];
    cell.instances.push(common::instance("I1", "swn", &["VDD", "VSS", "VSS"]));
    let text = layout::check_drawable(&cell).unwrap_err().to_string();
    assert!(text.contains("holds 1 resistor, 2 capacitors and 1 instance;"), "{text}");

    cell.resistors.clear();
    cell.instances.clear();
    let text = layout::check_drawable(&cell).unwrap_err().to_string();
    assert!(text.contains("holds 2 capacitors;") && text.contains("MOS devices and rings only"), "{text}");
}

#[test]
fn emit_refuses_a_drawn_cell_with_a_resistor_before_running_klayout() {
    let mut design = common::rect144();
    common::add_undrawn_cells(&mut design);
    design.cells[0].resistors.push(common::resistor("R1", ["RFP", "RFN", "VSS"]));
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("swp.gds");
    std::fs::write(&gds, b"stale").unwrap();

    // With no KLayout on the search path, any other order of steps would fail on that instead
    let err = layout::emit_with(&design, &kit(), dir.path(), true, true, Some(std::ffi::OsStr::new(""))).unwrap_err();
    let text = format!("{err:#}");
    assert!(text.contains("cell swn is marked drawn but holds 1 resistor"), "{text}");
    assert!(!gds.exists());
    assert!(!dir.path().join(layout::PCELL_GDS).exists());
}
