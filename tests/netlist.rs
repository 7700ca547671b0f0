use std::collections::BTreeSet;
use std::path::Path;

use powrix::design::Design;
use powrix::netlist::{self, um};

mod common;

fn files_in(dir: &Path) -> BTreeSet<String> {
    std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect()
}

fn emit_error(design: &Design) -> String {
    let dir = tempfile::tempdir().unwrap();
    let err = netlist::emit(design, dir.path()).expect_err("a bad name was written");
    assert!(files_in(dir.path()).is_empty(), "files left: {:?}", files_in(dir.path()));
    format!("{err:#}")
}

// SUBCIRCUITS

#[test]
fn ports_in_cell_order() {
    let design = common::rect144();
    let swp = netlist::subckt(design.cell("swp").unwrap());
    assert_eq!(swp.lines().next().unwrap(), ".subckt swp LEG G VOUT VSS");
    let swn = netlist::subckt(design.cell("swn").unwrap());
    assert_eq!(swn.lines().next().unwrap(), ".subckt swn RFP RFN VSS");
}

#[test]
fn device_lines_carry_nets_and_sizes() {
    let design = common::rect144();
    let swn = netlist::subckt(design.cell("swn").unwrap());
    let lines: Vec<&str> = swn.lines().collect();
    assert_eq!(lines[1], "XMNP RFP RFN VSS VSS sg13_hv_nmos w=200u l=0.45u ng=10 m=1");
    assert_eq!(lines[2], "XMNN RFN RFP VSS VSS sg13_hv_nmos w=200u l=0.45u ng=10 m=1");
    let swp = netlist::subckt(design.cell("swp").unwrap());
    assert_eq!(swp.lines().nth(1).unwrap(), "XMP LEG G VOUT VOUT sg13_hv_pmos w=150u l=0.4u ng=8 m=1");
}

#[test]
fn doubled_width_shows() {
    let mut design = common::rect144();
    let device = &mut design.cells[0].devices[0];
    device.w_um *= 2.0;
    device.ng *= 2;
    let swn = netlist::subckt(&design.cells[0]);
    assert!(swn.lines().nth(1).unwrap().contains(" w=400u l=0.45u ng=20 "), "{swn}");
    assert!(swn.lines().nth(2).unwrap().contains(" w=200u l=0.45u ng=10 "), "{swn}");
}

#[test]
fn one_subcircuit_per_cell_file() {
    let design = common::rect144();
    for cell in &design.cells {
        let text = netlist::cell_file(&design, cell);
        assert!(text.starts_with('*'), "title line missing: {text}");
        assert_eq!(text.matches(".subckt ").count(), 1, "{text}");
        assert_eq!(text.matches(".ends ").count(), 1, "{text}");
        assert!(text.contains(&format!(".subckt {} ", cell.name)));
        assert!(text.trim_end().ends_with(&format!(".ends {}", cell.name)));
        assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), cell.devices.len());
    }
}

#[test]
fn resistor_capacitor_and_instance_lines() {
    let mut design = common::two_level();
    design.cells[1].capacitors.push(common::capacitor("C1", 20.0, 20.0));
    let leg = netlist::subckt(&design.cells[0]);
    let lines: Vec<&str> = leg.lines().collect();
    assert_eq!(lines[0], ".subckt leg A B VSS");
    assert_eq!(lines[4], "XR1 A B VSS rppd w=0.5u l=36u b=2 m=1");
    assert_eq!(lines[5], ".ends leg");

    let top = netlist::subckt(&design.cells[1]);
    let lines: Vec<&str> = top.lines().collect();
    assert_eq!(lines[0], ".subckt top A B C VSS");
    assert_eq!(lines[1], "XM4 C A VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1");
    assert_eq!(lines[2], "XC1 PLUS MINUS cap_cmim w=20u l=20u m=1");
    assert_eq!(lines[3], "XI1 A B VSS leg");
    assert_eq!(lines[4], "XI2 B C VSS leg");
    assert_eq!(lines[5], ".ends top");
}

#[test]
fn unequal_sizes_land_in_their_own_fields() {
    let mut design = common::two_level();
    let resistor = &mut design.cells[0].resistors[0];
    (resistor.w_um, resistor.l_um, resistor.bends) = (0.44999999, 12.0 / 3.0 * 2.5, 0);
    design.cells[0].capacitors.push(common::capacitor("C1", 1.14, 75.0));
    design.cells[0].capacitors.push(common::capacitor("C2", 75.0, 1.14));
    let leg = netlist::subckt(&design.cells[0]);
    assert!(leg.contains("\nXR1 A B VSS rppd w=0.45u l=10u b=0 m=1\n"), "{leg}");
    assert!(leg.contains("\nXC1 PLUS MINUS cap_cmim w=1.14u l=75u m=1\nXC2 PLUS MINUS cap_cmim w=75u l=1.14u m=1\n"), "{leg}");
}

#[test]
fn cell_files_of_every_kind_count_their_lines() {
    let mut design = common::rect144();
    common::add_undrawn_cells(&mut design);
    for cell in &design.cells {
        let text = netlist::cell_file(&design, cell);
        let elements = cell.devices.len() + cell.resistors.len() + cell.capacitors.len() + cell.instances.len();
        assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), elements, "{text}");
    }
    let top = netlist::cell_file(&design, design.cell("top").unwrap());
    assert!(top.contains("\nXswn RFP RFN VSS swn\nXreference VOUT NB VSS reference\nXdecaps VOUT VSS decaps\n"), "{top}");
}

// NUMBERS

#[test]
fn um_has_no_float_noise() {
    assert_eq!(um(200.0), "200u");
    assert_eq!(um(0.45), "0.45u");
    assert_eq!(um(0.44999999), "0.45u");
    assert_eq!(um(0.15 * 3.0), "0.45u");
    assert_eq!(um(0.1 + 0.2), "0.3u");
    assert_eq!(um(200.0 / 3.0), "66.667u");
    assert_eq!(um(10.0 / 3.0 * 3.0), "10u");
}

// FILES

#[test]
fn emit_writes_one_file_per_cell() {
    let design = common::rect144();
    let dir = tempfile::tempdir().unwrap();
    netlist::emit(&design, dir.path()).unwrap();
    let expected: BTreeSet<String> = design.cells.iter().map(|c| format!("{}.spice", c.name)).collect();
    assert_eq!(files_in(dir.path()), expected);
    for cell in &design.cells {
        let text = std::fs::read_to_string(dir.path().join(format!("{}.spice", cell.name))).unwrap();
        assert_eq!(text, netlist::cell_file(&design, cell));
    }
}

#[test]
fn failed_rename_leaves_no_temporary_file() {
    let design = common::rect144();
    let dir = tempfile::tempdir().unwrap();

    // A folder under the final name of the second cell makes its rename fail
    std::fs::create_dir(dir.path().join("swp.spice")).unwrap();
    assert!(netlist::emit(&design, dir.path()).is_err());
    let expected: BTreeSet<String> = ["swn.spice".to_string(), "swp.spice".to_string()].into();
    assert_eq!(files_in(dir.path()), expected);
    assert!(dir.path().join("swp.spice").is_dir());
}

// NAMES

#[test]
fn net_with_whitespace_fails() {
    let mut design = common::rect144();
    design.cells[1].devices[0].nets.g = "G 1".into();
    let text = emit_error(&design);
    assert!(text.contains("swp") && text.contains("\"G 1\""), "{text}");
}

#[test]
fn empty_net_fails() {
    let mut design = common::rect144();
    design.cells[0].devices[1].nets.b = String::new();
    let text = emit_error(&design);
    assert!(text.contains("swn") && text.contains("empty net"), "{text}");
}

#[test]
fn bad_cell_names_fail() {
    let mut design = common::rect144();
    design.cells[1].name = "sw p".into();
    assert!(emit_error(&design).contains("\"sw p\""));
    design.cells[1].name = String::new();
    assert!(emit_error(&design).contains("empty cell"));
}

#[test]
fn bad_port_and_device_names_fail() {
    let mut design = common::rect144();
    design.cells[0].ports[0].name = "RF\tP".into();
    assert!(emit_error(&design).contains("port"));
    let mut design = common::rect144();
    design.cells[0].devices[0].name = "M=1".into();
    assert!(emit_error(&design).contains("device"));
}

#[test]
fn a_net_named_0_fails() {
    let mut design = common::rect144();
    design.cells[0].devices[0].nets.s = "0".into();
    let text = emit_error(&design);
    assert!(text.contains("swn") && text.contains("global ground"), "{text}");

    // A name that only begins with 0 is an ordinary net
    let mut design = common::rect144();
    design.cells[0].devices[0].nets.s = "0A".into();
    let dir = tempfile::tempdir().unwrap();
    assert!(netlist::emit(&design, dir.path()).is_ok());
}

#[test]
fn bad_resistor_capacitor_and_instance_names_fail() {
    let mut design = common::two_level();
    design.cells[0].resistors[0].name = "R(1)".into();
    let text = emit_error(&design);
    assert!(text.contains("leg") && text.contains("resistor name \"R(1)\""), "{text}");

    let mut design = common::two_level();
    design.cells[1].capacitors.push(common::capacitor("C 1", 20.0, 20.0));
    let text = emit_error(&design);
    assert!(text.contains("top") && text.contains("capacitor name \"C 1\""), "{text}");

    let mut design = common::two_level();
    design.cells[1].instances[0].name = String::new();
    assert!(emit_error(&design).contains("empty instance name"));

    let mut design = common::two_level();
    design.cells[1].instances[0].cell = "le;g".into();
    assert!(emit_error(&design).contains("instantiated cell name \"le;g\""));
}

#[test]
fn bad_nets_of_resistors_capacitors_and_instances_fail() {
    let mut design = common::two_level();
    design.cells[0].resistors[0].nets.bulk = "0".into();
    let text = emit_error(&design);
    assert!(text.contains("leg") && text.contains("global ground"), "{text}");

    let mut design = common::two_level();
    let mut capacitor = common::capacitor("C1", 20.0, 20.0);
    capacitor.nets.minus = "V SS".into();
    design.cells[1].capacitors.push(capacitor);
    assert!(emit_error(&design).contains("\"V SS\""));

    let mut design = common::two_level();
    design.cells[1].instances[1].nets[2] = String::new();
    let text = emit_error(&design);
    assert!(text.contains("top") && text.contains("empty net"), "{text}");

    let mut design = common::two_level();
    design.cells[1].instances[1].nets[0] = "0".into();
    assert!(emit_error(&design).contains("global ground"));
}
