use std::path::PathBuf;

use powrix::design::Design;

mod common;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/design").join(name)
}

fn check_error(design: &Design) -> String {
    format!("{:#}", design.check().expect_err("check passed"))
}

// CHECK

#[test]
fn rect144_passes() {
    common::rect144().check().unwrap();
}

#[test]
fn duplicate_cell_fails() {
    let mut design = common::rect144();
    design.cells.push(design.cells[0].clone());
    assert!(check_error(&design).contains("cell swn is defined twice"));
}

#[test]
fn duplicate_device_fails() {
    let mut design = common::rect144();
    design.cells[0].devices[1].name = "MNP".into();
    assert!(check_error(&design).contains("device MNP of cell swn is defined twice"));
}

#[test]
fn duplicate_port_fails() {
    let mut design = common::rect144();
    design.cells[1].ports[1].name = "LEG".into();
    assert!(check_error(&design).contains("port LEG of cell swp is listed twice"));
}

#[test]
fn ring_around_unknown_device_fails() {
    let mut design = common::rect144();
    design.cells[1].rings[1].encloses.push("MQ".into());
    let text = check_error(&design);
    assert!(text.contains("swp") && text.contains("unknown device MQ"), "{text}");
}

#[test]
fn zero_sizes_fail() {
    for size in 0..3 {
        let mut design = common::rect144();
        let device = &mut design.cells[0].devices[0];
        match size {
            0 => device.w_um = 0.0,
            1 => device.l_um = 0.0,
            _ => device.ng = 0,
        }
        assert!(check_error(&design).contains("device MNP of cell swn has"));
    }
}

#[test]
fn unknown_cell_names_the_cells() {
    let text = format!("{:#}", common::rect144().cell("cmp").unwrap_err());
    assert!(text.contains("cmp") && text.contains("swn, swp"), "{text}");
}

// SIZED.JSON

#[test]
fn sized_json_round_trip() {
    let mut design = common::rect144();
    design.cells[0].devices[0].w_um = 200.0 / 3.0;
    design.cells[1].devices[0].l_um = 0.1 + 0.3;
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("rect144/sized.json");
    design.write_json(&path).unwrap();
    assert_eq!(Design::read_json(&path).unwrap(), design);
}

#[test]
fn garbled_sized_json_fails() {
    let text = format!("{:#}", Design::read_json(&case("garbled_sized.json")).unwrap_err());
    assert!(text.contains("garbled_sized.json"), "{text}");
}

#[test]
fn unknown_device_kind_fails() {
    let text = format!("{:#}", Design::read_json(&case("unknown_kind_sized.json")).unwrap_err());
    assert!(text.contains("lv_nmos"), "{text}");
}

#[test]
fn missing_sized_json_fails() {
    let text = format!("{:#}", Design::read_json(&case("no_such_sized.json")).unwrap_err());
    assert!(text.contains("no_such_sized.json"), "{text}");
}

#[test]
fn sized_json_failing_check_is_refused() {
    let mut design = common::rect144();
    design.cells[0].devices[0].ng = 0;
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("sized.json");
    assert!(design.write_json(&path).is_err());
    std::fs::write(&path, serde_json::to_string(&design).unwrap()).unwrap();
    assert!(Design::read_json(&path).is_err());
}

#[test]
fn a_design_of_another_kit_is_refused_and_not_written() {
    let mut design = common::rect144();
    design.kit = "nokit".into();
    assert!(design.check().unwrap_err().to_string().contains("nokit"));
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("sized.json");
    assert!(design.write_json(&path).is_err());
    assert!(!path.exists());
}
