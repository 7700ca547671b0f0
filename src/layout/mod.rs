use std::ffi::OsStr;
use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::design::{Cell, Design};
use crate::kit::Kit;

pub mod gds;
pub mod geom;
pub mod lef;
pub mod pcell;
pub mod place;
pub mod ring;
pub mod route;
pub mod switch;

/// The device cells and their terminal shapes, kept beside the views.
pub const PCELL_GDS: &str = "pcells.gds";
pub const PCELL_JSON: &str = "pcells.json";

/// Fails on a cell that holds a resistor, a capacitor or an instance, which the generator does
/// not draw.
pub fn check_drawable(cell: &Cell) -> Result<()> {
    if cell.mos_only() {
        return Ok(());
    }
    let counts = [(cell.resistors.len(), "resistor"), (cell.capacitors.len(), "capacitor"), (cell.instances.len(), "instance")];
    let mut held = Vec::new();
    for (count, kind) in counts {
        match count {
            0 => {}
            1 => held.push(format!("1 {kind}")),
            _ => held.push(format!("{count} {kind}s")),
        }
    }
    let last = held.pop().unwrap();
    let list = if held.is_empty() { last } else { format!("{} and {last}", held.join(", ")) };
    bail!("cell {} is marked drawn but holds {list}; the layout generator draws MOS devices and rings only", cell.name)
}

/// Writes DIR/<cell>.gds and DIR/<cell>.lef for every cell that the generator draws.
pub fn emit(design: &Design, kit: &Kit, dir: &Path, gds: bool, lef: bool) -> Result<()> {
    emit_with(design, kit, dir, gds, lef, std::env::var_os("PATH").as_deref())
}

/// As emit, with KLayout looked up on SEARCH_PATH.
pub fn emit_with(
    design: &Design,
    kit: &Kit,
    dir: &Path,
    gds: bool,
    lef: bool,
    search_path: Option<&OsStr>,
) -> Result<()> {
    let drawn: Vec<_> = design.cells.iter().filter(|c| c.drawn).collect();
    let mut outputs = Vec::new();
    for cell in &design.cells {
        if gds {
            outputs.push(dir.join(format!("{}.gds", cell.name)));
        }
        if lef {
            outputs.push(dir.join(format!("{}.lef", cell.name)));
        }
    }
    for path in &outputs {
        crate::files::remove_stale(path)?;
    }
    for cell in &drawn {
        check_drawable(cell)?;
    }

    let job = pcell::job(design)?;
    let klayout = pcell::Klayout::find_in(search_path, kit)?;
    let terminals = klayout.run(&job, &dir.join(PCELL_GDS), &dir.join(PCELL_JSON))?;
    let devices = gds::read(&dir.join(PCELL_GDS))?;

    for cell in drawn {
        let drawing = switch::draw(cell, &terminals).with_context(|| format!("drawing cell {}", cell.name))?;
        if gds {
            gds::write(&gds::library(&drawing, &devices)?, &dir.join(format!("{}.gds", cell.name)))?;
        }
        if lef {
            lef::write(&lef::library(&drawing, cell)?, &dir.join(format!("{}.lef", cell.name)))?;
        }
    }
    Ok(())
}
