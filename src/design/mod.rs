use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// DEVICES

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum DeviceKind {
    HvNmos,
    HvPmos,
}

impl DeviceKind {
    /// Model name in the kit's SPICE library.
    pub fn model(self) -> &'static str {
        match self {
            DeviceKind::HvNmos => "sg13_hv_nmos",
            DeviceKind::HvPmos => "sg13_hv_pmos",
        }
    }

    pub fn from_model(model: &str) -> Option<DeviceKind> {
        match model {
            "sg13_hv_nmos" => Some(DeviceKind::HvNmos),
            "sg13_hv_pmos" => Some(DeviceKind::HvPmos),
            _ => None,
        }
    }
}

/// Terminal nets of a MOS device.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct MosNets {
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    /// Total width over all fingers, um
    pub w_um: f64,
    pub l_um: f64,
    /// Gate fingers
    pub ng: u32,
    pub nets: MosNets,
}

impl Device {
    pub fn finger_w_um(&self) -> f64 {
        self.w_um / self.ng as f64
    }
}

// RINGS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TieKind {
    /// p+ Activ on the substrate
    Ptap,
    /// n+ Activ in an n-well
    Ntap,
}

/// A closed tie ring around a group of devices.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Ring {
    pub kind: TieKind,
    pub net: String,
    /// Devices enclosed; an outer ring encloses the inner rings of the same devices too
    pub encloses: Vec<String>,
}

// PORTS AND CELLS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub rings: Vec<Ring>,
    /// Drawn by the layout generator; a cell that is not has a netlist only
    pub drawn: bool,
}

impl Cell {
    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|p| p.name.as_str()).collect()
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    /// Every net named by a device, a ring or a port.
    pub fn nets(&self) -> BTreeSet<&str> {
        let mut nets: BTreeSet<&str> = self.ports.iter().map(|p| p.name.as_str()).collect();
        for d in &self.devices {
            for n in [&d.nets.d, &d.nets.g, &d.nets.s, &d.nets.b] {
                nets.insert(n.as_str());
            }
        }
        for r in &self.rings {
            nets.insert(r.net.as_str());
        }
        nets
    }
}

// PREDICTIONS

/// What powrix size predicts at one corner. The sw bench's figures are at its own bias: the
/// on-resistances at |VGS| = vdd and |VDS| = 50 mV, the gate charge over a swing of vdd.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Prediction {
    pub corner: String,
    pub mos: i32,
    pub vout_v: f64,
    pub pce_pct: f64,
    pub vce: f64,
    pub ripple_mv: f64,
    /// The VDDA current the power path was sized with (an input until the control is sized)
    pub ibias_ua: f64,
    pub qrev_pct: f64,
    /// Both drivers' current from VOUT
    pub idrv_ua: f64,
    /// Both swp, swn and the off path, as a share of the input power
    pub switch_path_pct: f64,
    pub ron_n_ohm: f64,
    pub ron_p_ohm: f64,
    pub qg_p_pc: f64,
}

/// The sized circuit: every cell of a block, as written to sized.json, with the predictions that
/// powrix size made for it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub block: String,
    pub kit: String,
    pub cells: Vec<Cell>,
    pub predictions: Vec<Prediction>,
}

impl Design {
    pub fn cell(&self, name: &str) -> Result<&Cell> {
        match self.cells.iter().find(|c| c.name == name) {
            Some(c) => Ok(c),
            None => {
                let known: Vec<&str> = self.cells.iter().map(|c| c.name.as_str()).collect();
                bail!("unknown cell {name} in {}; cells are {}", self.block, known.join(", "))
            }
        }
    }

    /// Structural checks: unique names, known ports, positive sizes, rings around known devices.
    pub fn check(&self) -> Result<()> {
        if self.kit != crate::kit::KIT_NAME {
            bail!(crate::kit::KitError::UnknownKit(self.kit.clone()));
        }
        let mut cells = BTreeSet::new();
        for cell in &self.cells {
            if !cells.insert(cell.name.as_str()) {
                bail!("cell {} is defined twice", cell.name);
            }
            let mut names = BTreeSet::new();
            for d in &cell.devices {
                if !names.insert(d.name.as_str()) {
                    bail!("device {} of cell {} is defined twice", d.name, cell.name);
                }
                if !(d.w_um > 0.0 && d.l_um > 0.0 && d.ng > 0) {
                    bail!("device {} of cell {} has w={} l={} ng={}", d.name, cell.name, d.w_um, d.l_um, d.ng);
                }
            }
            for r in &cell.rings {
                for e in &r.encloses {
                    if cell.device(e).is_none() {
                        bail!("a {:?} ring of cell {} encloses unknown device {e}", r.kind, cell.name);
                    }
                }
            }
            let mut ports = BTreeSet::new();
            for p in &cell.ports {
                if !ports.insert(p.name.as_str()) {
                    bail!("port {} of cell {} is listed twice", p.name, cell.name);
                }
            }
        }
        Ok(())
    }

    pub fn write_json(&self, path: &Path) -> Result<()> {
        self.check()?;
        let text = serde_json::to_string_pretty(self)?;
        crate::files::write_atomic(path, text.as_bytes())
    }

    pub fn read_json(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let design: Design = serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        design.check()?;
        Ok(design)
    }
}
