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

// RESISTORS, CAPACITORS AND INSTANCES

#[test]
fn two_level_design_passes() {
    common::two_level().check().unwrap();
    let mut design = common::rect144();
    common::add_undrawn_cells(&mut design);
    design.check().unwrap();
}

#[test]
fn nets_of_every_kind_are_the_cells() {
    let mut design = common::two_level();
    design.cells[0].resistors[0].nets.bulk = "SUB".into();
    design.cells[1].instances[1].nets[1] = "D".into();
    design.cells[1].capacitors.push(common::capacitor("C1", 20.0, 20.0));
    let leg: Vec<&str> = design.cells[0].nets().into_iter().collect();
    assert_eq!(leg, ["A", "B", "SUB", "VSS"]);
    let top: Vec<&str> = design.cells[1].nets().into_iter().collect();
    assert_eq!(top, ["A", "B", "C", "D", "MINUS", "PLUS", "VSS"]);
}

#[test]
fn instance_of_an_unknown_cell_names_the_cells() {
    let mut design = common::two_level();
    design.cells[1].instances[0].cell = "bias".into();
    let text = check_error(&design);
    assert!(text.contains("instance I1 of cell top names unknown cell bias; cells are leg, top"), "{text}");
}

#[test]
fn instance_of_a_cell_defined_after_it_fails() {
    let mut design = common::two_level();
    design.cells.swap(0, 1);
    let text = check_error(&design);
    assert!(text.contains("instance I1 of cell top names cell leg, which is defined after top"), "{text}");
}

#[test]
fn instance_of_its_own_cell_fails() {
    let mut design = common::two_level();
    design.cells[1].instances[1] = common::instance("I2", "top", &["A", "B", "C", "VSS"]);
    let text = check_error(&design);
    assert!(text.contains("instance I2 of cell top names its own cell"), "{text}");
}

#[test]
fn instance_with_a_net_too_few_or_too_many_fails() {
    let mut design = common::two_level();
    design.cells[1].instances[1].nets.pop();
    let text = check_error(&design);
    assert!(text.contains("instance I2 of cell top has 2 nets for the 3 ports of cell leg (A B VSS)"), "{text}");

    let mut design = common::two_level();
    design.cells[1].instances[0].nets.push("C".into());
    let text = check_error(&design);
    assert!(text.contains("instance I1 of cell top has 4 nets for the 3 ports of cell leg (A B VSS)"), "{text}");
}

#[test]
fn duplicate_names_across_kinds_fail() {
    let mut design = common::two_level();
    design.cells[0].resistors[0].name = "M2".into();
    assert!(check_error(&design).contains("resistor M2 of cell leg has the name of a device of the cell"));

    let mut design = common::two_level();
    design.cells[1].capacitors.push(common::capacitor("I2", 20.0, 20.0));
    assert!(check_error(&design).contains("instance I2 of cell top has the name of a capacitor of the cell"));

    let mut design = common::two_level();
    let copy = design.cells[0].resistors[0].clone();
    design.cells[0].resistors.push(copy);
    assert!(check_error(&design).contains("resistor R1 of cell leg is defined twice"));

    let mut design = common::two_level();
    design.cells[1].instances[1].name = "i1".into();
    assert!(check_error(&design).contains("instance i1 of cell top is defined twice"));

    let mut design = common::two_level();
    design.cells[1].instances[0].name = "m4".into();
    assert!(check_error(&design).contains("instance m4 of cell top has the name of a device of the cell"));
}

#[test]
fn the_same_name_in_two_cells_passes() {
    let mut design = common::two_level();
    design.cells[1].devices[0].name = "M1".into();
    design.check().unwrap();
}

#[test]
fn zero_resistor_sizes_fail() {
    for size in 0..2 {
        let mut design = common::two_level();
        let resistor = &mut design.cells[0].resistors[0];
        match size {
            0 => resistor.w_um = 0.0,
            _ => resistor.l_um = -36.0,
        }
        assert!(check_error(&design).contains("resistor R1 of cell leg has"));
    }
}

fn with_capacitor(w_um: f64, l_um: f64) -> Design {
    let mut design = common::two_level();
    design.cells[1].capacitors.push(common::capacitor("C1", w_um, l_um));
    design
}

#[test]
fn mim_width_below_mim_a_fails_either_way_round() {
    for (w, l) in [(1.135, 20.0), (20.0, 1.135)] {
        let text = check_error(&with_capacitor(w, l));
        assert!(text.contains("capacitor C1 of cell top") && text.contains("1.135 um is below MIM.a"), "{text}");
    }
    for (w, l) in [(1.14, 20.0), (20.0, 1.14)] {
        with_capacitor(w, l).check().unwrap();
    }
}

#[test]
fn mim_area_outside_mim_f_and_mim_g_fails() {
    // 1.14 um squared is 1.2996 um2, just under MIM.f
    let text = check_error(&with_capacitor(1.14, 1.14));
    assert!(text.contains("below MIM.f"), "{text}");
    with_capacitor(1.14, 1.145).check().unwrap();

    for (w, l) in [(75.005, 75.0), (75.0, 75.005)] {
        let text = check_error(&with_capacitor(w, l));
        assert!(text.contains("above MIM.g"), "{text}");
    }
    with_capacitor(75.0, 75.0).check().unwrap();

    // MIM.g bounds the area, not each side
    with_capacitor(100.0, 50.0).check().unwrap();
}

#[test]
fn zero_or_nan_mim_sizes_fail() {
    for (w, l) in [(0.0, 20.0), (20.0, 0.0), (f64::NAN, 20.0), (20.0, f64::NAN)] {
        let text = check_error(&with_capacitor(w, l));
        assert!(text.contains("capacitor C1 of cell top") && text.contains("not positive"), "{text}");
    }
}

// PSP COUNT

#[test]
fn psp_count_follows_instances() {
    let mut design = common::two_level();
    assert_eq!(design.psp_count("leg").unwrap(), 3);
    assert_eq!(design.psp_count("top").unwrap(), 7);

    // A third level, and fingers and capacitors that add nothing
    design.cells[0].devices[0].ng = 20;
    design.cells[1].capacitors.push(common::capacitor("C1", 20.0, 20.0));
    let mut chip = common::empty_cell("chip", &["A", "VSS"]);
    chip.instances = vec![
        common::instance("T", "top", &["A", "A", "A", "VSS"]),
        common::instance("L", "leg", &["A", "A", "VSS"]),
    ];
    design.cells.push(chip);
    design.check().unwrap();
    assert_eq!(design.psp_count("top").unwrap(), 7);
    assert_eq!(design.psp_count("chip").unwrap(), 10);
}

#[test]
fn psp_count_of_rect144_cells() {
    let mut design = common::rect144();
    common::add_undrawn_cells(&mut design);
    assert_eq!(design.psp_count("swn").unwrap(), 2);
    assert_eq!(design.psp_count("decaps").unwrap(), 0);
    assert_eq!(design.psp_count("top").unwrap(), 3);
}

#[test]
fn psp_count_of_an_unknown_or_badly_held_cell_fails() {
    let design = common::two_level();
    let text = format!("{:#}", design.psp_count("chip").unwrap_err());
    assert!(text.contains("unknown cell chip") && text.contains("leg, top"), "{text}");

    let mut design = common::two_level();
    design.cells.swap(0, 1);
    let text = format!("{:#}", design.psp_count("leg").unwrap_err());
    assert!(text.contains("which is defined after top"), "{text}");
}

// SIZED.JSON OF EVERY KIND

#[test]
fn sized_json_of_every_kind_round_trips() {
    let mut design = common::two_level();
    design.cells[1].capacitors.push(common::capacitor("C1", 20.0, 20.0));
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("sized.json");
    design.write_json(&path).unwrap();
    assert_eq!(Design::read_json(&path).unwrap(), design);
}

#[test]
fn sized_json_without_the_new_lists_reads() {
    let design = Design::read_json(&case("mos_only_sized.json")).unwrap();
    let swn = design.cell("swn").unwrap();
    assert_eq!(swn.devices.len(), 2);
    assert!(swn.resistors.is_empty() && swn.capacitors.is_empty() && swn.instances.is_empty());
}

#[test]
fn sized_json_with_a_garbled_resistor_fails() {
    let text = format!("{:#}", Design::read_json(&case("garbled_resistor_sized.json")).unwrap_err());
    assert!(text.contains("garbled_resistor_sized.json") && text.contains("bulk"), "{text}");
}
