#![allow(dead_code)]

use std::path::Path;

use powrix::design::{
    Capacitor, CapacitorNets, Cell, Design, Device, DeviceKind, Direction, Instance, MosNets, Port, Resistor, ResistorNets,
};
use powrix::kit::KIT_NAME;
use powrix::size::{self, Sizes};
use powrix::spec::Spec;

pub const ROOT: &str = env!("CARGO_MANIFEST_DIR");

/// The sizes the switch cells were first drawn at, which the layout tests keep.
pub const DRAWN: Sizes = Sizes { nmos_w_um: 200.0, pmos_w_um: 150.0, stages: 3 };

/// rect144 at given sizes, from the default spec, the committed tables and those of make size-tables.
pub fn design_at(sizes: &Sizes) -> Design {
    let root = Path::new(ROOT);
    let mut spec = Spec::read(&root.join("specs/rect144.toml")).unwrap();
    spec.limits = root.join(&spec.limits);
    let (committed, built) = (root.join("tables"), root.join("build/tables"));
    size::fixed(&spec, sizes, &size::TableDirs { committed: &committed, built: &built })
        .expect("the switch tables in build/tables are missing; make size-tables builds them")
}

pub fn rect144() -> Design {
    design_at(&DRAWN)
}

// CELLS OF EVERY KIND

pub fn port(name: &str) -> Port {
    Port { name: name.into(), direction: Direction::Inout }
}

pub fn mos(name: &str, [d, g, s, b]: [&str; 4]) -> Device {
    let nets = MosNets { d: d.into(), g: g.into(), s: s.into(), b: b.into() };
    Device { name: name.into(), kind: DeviceKind::HvNmos, w_um: 10.0, l_um: 0.45, ng: 2, nets }
}

pub fn resistor(name: &str, [plus, minus, bulk]: [&str; 3]) -> Resistor {
    let nets = ResistorNets { plus: plus.into(), minus: minus.into(), bulk: bulk.into() };
    Resistor { name: name.into(), w_um: 0.5, l_um: 36.0, bends: 2, nets }
}

pub fn capacitor(name: &str, w_um: f64, l_um: f64) -> Capacitor {
    let nets = CapacitorNets { plus: "PLUS".into(), minus: "MINUS".into() };
    Capacitor { name: name.into(), w_um, l_um, nets }
}

pub fn instance(name: &str, cell: &str, nets: &[&str]) -> Instance {
    Instance { name: name.into(), cell: cell.into(), nets: nets.iter().map(|n| n.to_string()).collect() }
}

/// An undrawn cell with only PORTS.
pub fn empty_cell(name: &str, ports: &[&str]) -> Cell {
    Cell {
        name: name.into(),
        ports: ports.iter().map(|p| port(p)).collect(),
        devices: Vec::new(),
        resistors: Vec::new(),
        capacitors: Vec::new(),
        instances: Vec::new(),
        rings: Vec::new(),
        drawn: false,
    }
}

/// Two levels: leg holds 3 MOS devices and a resistor, top holds 2 instances of leg and 1 MOS device.
pub fn two_level() -> Design {
    let mut leg = empty_cell("leg", &["A", "B", "VSS"]);
    leg.devices = vec![mos("M1", ["A", "B", "VSS", "VSS"]), mos("M2", ["B", "A", "VSS", "VSS"]), mos("M3", ["A", "A", "B", "VSS"])];
    leg.resistors = vec![resistor("R1", ["A", "B", "VSS"])];
    let mut top = empty_cell("top", &["A", "B", "C", "VSS"]);
    top.instances = vec![instance("I1", "leg", &["A", "B", "VSS"]), instance("I2", "leg", &["B", "C", "VSS"])];
    top.devices = vec![mos("M4", ["C", "A", "VSS", "VSS"])];
    Design { block: "top".into(), kit: KIT_NAME.into(), cells: vec![leg, top], predictions: Vec::new() }
}

/// Undrawn cells after rect144's own: a reference with a resistor, a decap with two MIM units,
/// and a top that holds swn, the reference and the decap.
pub fn add_undrawn_cells(design: &mut Design) {
    let mut bias = empty_cell("reference", &["VDD", "NB", "VSS"]);
    bias.devices = vec![mos("MB", ["NB", "NB", "VSS", "VSS"])];
    bias.resistors = vec![resistor("R1", ["VDD", "NB", "VSS"])];
    let mut decap = empty_cell("decaps", &["PLUS", "MINUS"]);
    decap.capacitors = vec![capacitor("C1", 20.0, 20.0), capacitor("C2", 20.0, 20.0)];
    let mut top = empty_cell("top", &["RFP", "RFN", "VOUT", "VSS"]);
    top.instances = vec![
        instance("swn", "swn", &["RFP", "RFN", "VSS"]),
        instance("reference", "reference", &["VOUT", "NB", "VSS"]),
        instance("decaps", "decaps", &["VOUT", "VSS"]),
    ];
    design.cells.extend([bias, decap, top]);
}
