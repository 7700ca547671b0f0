use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{anyhow, bail, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::kit::Layer;
use crate::files::write_atomic;

use super::geom::{Drawing, Rect};

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
        ..Default::default()
    })
}

fn text(layer: Layer, at: (i32, i32), string: &str) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.layer,
        texttype: layer.datatype,
        xy: GdsPoint::new(at.0, at.1),
        ..Default::default()
    })
}

/// Reads a GDS file with gds21.
pub fn read(path: &Path) -> Result<GdsLibrary> {
    GdsLibrary::load(path).map_err(|e| anyhow!("reading {}: {e:?}", path.display()))
}

/// The library of one drawn cell: its device cells copied from DEVICES, and the top cell with its
/// shapes, pins and one label a port on the pin's metal.
pub fn library(drawing: &Drawing, devices: &GdsLibrary) -> Result<GdsLibrary> {
    let units = GdsUnits::default();
    if devices.units != units {
        bail!("the device GDS has units {:?}; powrix draws in {:?}", devices.units, units);
    }
    let mut lib = GdsLibrary::new(drawing.name.as_str());
    lib.units = units;

    // Device cells and whatever they reference
    let mut wanted: Vec<String> = drawing.instances.iter().map(|i| i.cell.clone()).collect();
    let mut copied = BTreeSet::new();
    while let Some(name) = wanted.pop() {
        if !copied.insert(name.clone()) {
            continue;
        }
        let cell = devices
            .structs
            .iter()
            .find(|s| s.name == name)
            .ok_or_else(|| anyhow!("the device GDS has no cell {name}"))?;
        for elem in &cell.elems {
            match elem {
                GdsElement::GdsStructRef(r) => wanted.push(r.name.clone()),
                GdsElement::GdsArrayRef(r) => wanted.push(r.name.clone()),
                _ => {}
            }
        }
        lib.structs.push(cell.clone());
    }
    if copied.contains(&drawing.name) {
        bail!("a device cell is named {} like its top cell", drawing.name);
    }

    let mut top = GdsStruct::new(drawing.name.as_str());
    for s in &drawing.shapes {
        top.elems.push(boundary(s.layer, &s.rect));
    }
    for p in &drawing.pins {
        top.elems.push(boundary(p.metal.pin(), &p.rect));
    }
    let mut labelled = BTreeSet::new();
    for p in &drawing.pins {
        if labelled.insert(p.net.as_str()) {
            let at = p.rect.center();
            top.elems.push(text(p.metal.pin(), at, &p.net));
            top.elems.push(text(p.metal.text(), at, &p.net));
        }
    }
    for i in &drawing.instances {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: i.cell.clone(),
            xy: GdsPoint::new(i.x, i.y),
            ..Default::default()
        }));
    }
    lib.structs.push(top);
    Ok(lib)
}

/// Writes the library under a temporary name, then renames it.
pub fn write(lib: &GdsLibrary, path: &Path) -> Result<()> {
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| anyhow!("encoding {}: {e:?}", path.display()))?;
    write_atomic(path, &bytes)
}
