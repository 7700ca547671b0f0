use anyhow::{bail, Result};

use crate::design::Device;
use crate::kit::rules;

use super::geom::{nm, rule, Instance, Rect};
use super::pcell::{DeviceTerminals, Role};

/// Room between the Activ of neighbouring devices in a row, for the ends of their straps.
pub const DEVICE_GAP_UM: f64 = 1.0;

/// A device cell at its place in the top cell.
#[derive(Clone, Debug)]
pub struct Placed<'a> {
    pub device: &'a Device,
    pub terminals: &'a DeviceTerminals,
    pub x: i32,
    pub y: i32,
}

impl<'a> Placed<'a> {
    fn moved(&self, b: [i32; 4]) -> Rect {
        Rect::from_array(b).translate(self.x, self.y)
    }

    pub fn activ(&self) -> Rect {
        self.moved(self.terminals.activ)
    }

    pub fn bbox(&self) -> Rect {
        self.moved(self.terminals.bbox)
    }

    pub fn gates(&self) -> Vec<Rect> {
        self.terminals.gates.iter().map(|g| self.moved(*g)).collect()
    }

    /// Source and drain Metal1 columns with their nets, left to right.
    pub fn columns(&self) -> Vec<(Rect, &'a str)> {
        let nets = &self.device.nets;
        self.terminals
            .sd
            .iter()
            .map(|c| {
                let net = match c.role {
                    Role::S => nets.s.as_str(),
                    Role::D => nets.d.as_str(),
                };
                (self.moved(c.rect), net)
            })
            .collect()
    }

    pub fn nwell(&self) -> Option<Rect> {
        self.terminals.nwell.map(|b| self.moved(b))
    }

    pub fn psd(&self) -> Option<Rect> {
        self.terminals.psd.map(|b| self.moved(b))
    }

    pub fn thickgateox(&self) -> Option<Rect> {
        self.terminals.thickgateox.map(|b| self.moved(b))
    }

    pub fn instance(&self) -> Instance {
        Instance { cell: self.terminals.cell.clone(), x: self.x, y: self.y }
    }
}

/// Devices left to right with the bottoms of their Activ on y = 0, GAP apart.
pub fn row<'a>(devices: &[(&'a Device, &'a DeviceTerminals)], gap: i32) -> Result<Vec<Placed<'a>>> {
    if gap < rule(rules::ACT_B) {
        bail!("devices {} um apart break {} ({} um)", gap as f64 / 1000.0, rules::ACT_B.name, rules::ACT_B.um);
    }
    let mut placed = Vec::with_capacity(devices.len());
    let mut x = 0;
    for (device, terminals) in devices {
        let activ = terminals.activ();
        if terminals.gates.is_empty() || terminals.sd.len() != terminals.gates.len() + 1 {
            bail!("device {} has {} gates and {} columns", device.name, terminals.gates.len(), terminals.sd.len());
        }
        placed.push(Placed { device, terminals, x: x - activ.x0, y: -activ.y0 });
        x += activ.width() + gap;
    }
    Ok(placed)
}

pub fn device_gap() -> i32 {
    nm(DEVICE_GAP_UM)
}
