use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, Result};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::design::{Cell, Direction};
use crate::files::write_atomic;

use super::geom::{Drawing, Metal, Rect, DBU_PER_UM};

const _: () = assert!(DBU_PER_UM == 1000, "LEF lengths are written as nm / 1000");

fn um(value: i32) -> LefDecimal {
    LefDecimal::new(value as i64, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layers(shapes: BTreeMap<Metal, Vec<Rect>>) -> Vec<LefLayerGeometries> {
    shapes
        .into_iter()
        .map(|(metal, rects)| LefLayerGeometries {
            layer_name: metal.lef_name().to_string(),
            geometries: rects.iter().map(rect).collect(),
            ..Default::default()
        })
        .collect()
}

/// The abstract: the cell's size, each port's pins on its own metal, and every other metal as an obstruction.
pub fn library(drawing: &Drawing, cell: &Cell) -> Result<LefLibrary> {
    let mut mac = LefMacro::new(drawing.name.as_str());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign =
        Some(LefForeign { cell_name: drawing.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: Default::default() });
    mac.origin = Some(LefPoint::new(0, 0));
    mac.size = Some((um(drawing.boundary.width()), um(drawing.boundary.height())));

    for port in &cell.ports {
        let mut shapes: BTreeMap<Metal, Vec<Rect>> = BTreeMap::new();
        for p in drawing.pins.iter().filter(|p| p.net == port.name) {
            shapes.entry(p.metal).or_default().push(p.rect);
        }
        if shapes.is_empty() {
            return Err(anyhow!("port {} of cell {} has no pin", port.name, cell.name));
        }
        mac.pins.push(LefPin {
            name: port.name.clone(),
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(LefPinUse::Signal),
            ports: vec![LefPort { class: None, layers: layers(shapes) }],
            ..Default::default()
        });
    }

    // Metal that a pin of its own net covers needs no obstruction
    let mut obstructions: BTreeMap<Metal, Vec<Rect>> = BTreeMap::new();
    for (metal, shape) in drawing.metal() {
        let covered = drawing
            .pins
            .iter()
            .any(|p| p.metal == metal && Some(&p.net) == shape.net.as_ref() && p.rect.contains(&shape.rect));
        if !covered {
            obstructions.entry(metal).or_default().push(shape.rect);
        }
    }
    for rects in obstructions.values_mut() {
        rects.sort();
        rects.dedup();
    }
    mac.obs = layers(obstructions);

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(mac);
    Ok(lib)
}

/// Writes the abstract under a temporary name, then renames it.
pub fn write(lib: &LefLibrary, path: &Path) -> Result<()> {
    let text = lib.to_string().map_err(|e| anyhow!("writing the LEF of {}: {e:?}", path.display()))?;
    // lef21 0.2 ends the MACRO line with a semicolon, which LEF readers (lef21's own among them) refuse
    let mut fixed = String::with_capacity(text.len());
    for line in text.lines() {
        match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => fixed.push_str(&format!("MACRO {}", name.trim())),
            None => fixed.push_str(line.trim_end()),
        }
        fixed.push('\n');
    }
    write_atomic(path, fixed.as_bytes())
}
