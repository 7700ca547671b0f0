use std::fmt::Write;
use std::path::Path;

use anyhow::Result;

use crate::design::{Cell, Design};
use crate::spec::write_atomic;

/// Engineering notation of a length in um, as the kit's models take it ("200u", "0.45u").
pub fn um(value: f64) -> String {
    let rounded = (value * 1000.0).round() / 1000.0;
    format!("{rounded}u")
}

/// One subcircuit: ports in the cell's order, one kit device line per device.
pub fn subckt(cell: &Cell) -> String {
    let mut out = String::new();
    writeln!(out, ".subckt {} {}", cell.name, cell.port_names().join(" ")).unwrap();
    for d in &cell.devices {
        let n = &d.nets;
        writeln!(
            out,
            "X{} {} {} {} {} {} w={} l={} ng={} m=1",
            d.name,
            n.d,
            n.g,
            n.s,
            n.b,
            d.kind.model(),
            um(d.w_um),
            um(d.l_um),
            d.ng
        )
        .unwrap();
    }
    writeln!(out, ".ends {}", cell.name).unwrap();
    out
}

/// The netlist file of one cell: a title line, then its subcircuit.
pub fn cell_file(design: &Design, cell: &Cell) -> String {
    format!("* {} of {}, written by powrix emit from sized.json\n{}", cell.name, design.block, subckt(cell))
}

/// Writes DIR/<cell>.spice for every cell.
pub fn emit(design: &Design, dir: &Path) -> Result<()> {
    for cell in &design.cells {
        write_atomic(&dir.join(format!("{}.spice", cell.name)), cell_file(design, cell).as_bytes())?;
    }
    Ok(())
}
