use std::fmt::Write;
use std::path::Path;

use anyhow::{bail, Result};

use crate::design::{Capacitor, Cell, Design, Resistor};
use crate::files::write_atomic;

/// Engineering notation of a length in um, as the kit's models take it ("200u", "0.45u").
pub fn um(value: f64) -> String {
    let rounded = (value * 1000.0).round() / 1000.0;
    format!("{rounded}u")
}

/// Fails on a cell, device or net name that a SPICE deck cannot carry as one token.
pub fn check_names(cell: &Cell) -> Result<()> {
    let token = |what: &str, name: &str| -> Result<()> {
        if name.is_empty() {
            bail!("cell {:?}: empty {what} name", cell.name);
        }
        if let Some(c) = name.chars().find(|c| !c.is_ascii_graphic() || "=(),;'\"".contains(*c)) {
            bail!("cell {:?}: {what} name {name:?} holds {c:?}, which SPICE cannot take in a name", cell.name);
        }
        Ok(())
    };
    // Node 0 is ngspice's global ground, so a net of that name would short to every other cell's
    let net = |what: &str, name: &str| -> Result<()> {
        token(what, name)?;
        if name == "0" {
            bail!("cell {:?}: {what} name \"0\" is the simulator's global ground", cell.name);
        }
        Ok(())
    };
    token("cell", &cell.name)?;
    for p in &cell.ports {
        net("port", &p.name)?;
    }
    for d in &cell.devices {
        token("device", &d.name)?;
        for n in [&d.nets.d, &d.nets.g, &d.nets.s, &d.nets.b] {
            net("net", n)?;
        }
    }
    for r in &cell.resistors {
        token("resistor", &r.name)?;
        for n in [&r.nets.plus, &r.nets.minus, &r.nets.bulk] {
            net("net", n)?;
        }
    }
    for c in &cell.capacitors {
        token("capacitor", &c.name)?;
        for n in [&c.nets.plus, &c.nets.minus] {
            net("net", n)?;
        }
    }
    for i in &cell.instances {
        token("instance", &i.name)?;
        token("instantiated cell", &i.cell)?;
        for n in &i.nets {
            net("net", n)?;
        }
    }
    Ok(())
}

/// One subcircuit: ports in the cell's order, then a line for each MOS device, resistor,
/// capacitor and instance, in that order.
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
    for r in &cell.resistors {
        let n = &r.nets;
        writeln!(
            out,
            "X{} {} {} {} {} w={} l={} b={} m=1",
            r.name,
            n.plus,
            n.minus,
            n.bulk,
            Resistor::MODEL,
            um(r.w_um),
            um(r.l_um),
            r.bends
        )
        .unwrap();
    }
    for c in &cell.capacitors {
        let n = &c.nets;
        writeln!(out, "X{} {} {} {} w={} l={} m=1", c.name, n.plus, n.minus, Capacitor::MODEL, um(c.w_um), um(c.l_um)).unwrap();
    }
    for i in &cell.instances {
        let nodes: Vec<&str> = i.nets.iter().chain([&i.cell]).map(String::as_str).collect();
        writeln!(out, "X{} {}", i.name, nodes.join(" ")).unwrap();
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
    // Names first, so a bad name leaves no file of any cell behind
    for cell in &design.cells {
        check_names(cell)?;
    }
    for cell in &design.cells {
        write_atomic(&dir.join(format!("{}.spice", cell.name)), cell_file(design, cell).as_bytes())?;
    }
    Ok(())
}
