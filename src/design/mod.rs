use std::collections::{BTreeMap, BTreeSet};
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

// RESISTORS AND CAPACITORS

/// Terminal nets of a resistor.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct ResistorNets {
    pub plus: String,
    pub minus: String,
    pub bulk: String,
}

/// A poly resistor of the kit (rppd).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Resistor {
    pub name: String,
    pub w_um: f64,
    pub l_um: f64,
    pub bends: u32,
    pub nets: ResistorNets,
}

impl Resistor {
    /// Subcircuit name in the kit's SPICE library.
    pub const MODEL: &'static str = "rppd";
}

/// Terminal nets of a capacitor.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct CapacitorNets {
    pub plus: String,
    pub minus: String,
}

/// One MIM capacitor of the kit (cap_cmim).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Capacitor {
    pub name: String,
    pub w_um: f64,
    pub l_um: f64,
    pub nets: CapacitorNets,
}

impl Capacitor {
    /// Subcircuit name in the kit's SPICE library.
    pub const MODEL: &'static str = "cap_cmim";
}

// INSTANCES

/// A cell of the design placed inside another.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// One net for each port of the named cell, in the order of its ports
    pub nets: Vec<String>,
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
    #[serde(default)]
    pub resistors: Vec<Resistor>,
    #[serde(default)]
    pub capacitors: Vec<Capacitor>,
    #[serde(default)]
    pub instances: Vec<Instance>,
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

    /// Every net named by a port, a device, a resistor, a capacitor, an instance or a ring.
    pub fn nets(&self) -> BTreeSet<&str> {
        let mut nets: BTreeSet<&str> = self.ports.iter().map(|p| p.name.as_str()).collect();
        for d in &self.devices {
            for n in [&d.nets.d, &d.nets.g, &d.nets.s, &d.nets.b] {
                nets.insert(n.as_str());
            }
        }
        for r in &self.resistors {
            for n in [&r.nets.plus, &r.nets.minus, &r.nets.bulk] {
                nets.insert(n.as_str());
            }
        }
        for c in &self.capacitors {
            nets.insert(c.nets.plus.as_str());
            nets.insert(c.nets.minus.as_str());
        }
        for i in &self.instances {
            nets.extend(i.nets.iter().map(String::as_str));
        }
        for r in &self.rings {
            nets.insert(r.net.as_str());
        }
        nets
    }

    /// Whether the cell holds only MOS devices and rings, the elements the layout generator draws.
    pub fn mos_only(&self) -> bool {
        self.resistors.is_empty() && self.capacitors.is_empty() && self.instances.is_empty()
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
    /// The control's figures, once it is sized
    #[serde(default)]
    pub control: Option<ControlPrediction>,
}

/// What powrix size predicts of the control at one corner. The codes are where the search will
/// settle in the block, at VOUT; the bench figures are at the corner's vdd, with the codes given.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ControlPrediction {
    pub td_code: u32,
    pub pw_code: u32,
    /// The comparator's overdrive above its trip point and its delay there (cmp bench)
    pub cmp_od_mv: f64,
    pub cmp_delay_ps: f64,
    pub cmp_trip_mv: f64,
    /// t_d and t_pw at the settled codes (dly bench)
    pub td_ps: f64,
    pub tp_ps: f64,
    /// The bias cell's current from VDDA (bias bench)
    pub bias_ua: f64,
    /// In the block: VDDA and the control's VDDD beside the gate drive
    pub vdda_ua: f64,
    pub vddd_ua: f64,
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
        Ok(&self.cells[self.index(name)?])
    }

    fn index(&self, name: &str) -> Result<usize> {
        match self.cells.iter().position(|c| c.name == name) {
            Some(index) => Ok(index),
            None => {
                let known: Vec<&str> = self.cells.iter().map(|c| c.name.as_str()).collect();
                bail!("unknown cell {name} in {}; cells are {}", self.block, known.join(", "))
            }
        }
    }

    /// Index of the cell that INSTANCE of the cell at INDEX names, which must be defined before it.
    fn instantiated(&self, index: usize, instance: &Instance) -> Result<usize> {
        let parent = &self.cells[index].name;
        if let Some(found) = self.cells[..index].iter().position(|c| c.name == instance.cell) {
            return Ok(found);
        }
        if instance.cell == *parent {
            bail!("instance {} of cell {parent} names its own cell", instance.name);
        }
        if self.cells[index..].iter().any(|c| c.name == instance.cell) {
            bail!(
                "instance {} of cell {parent} names cell {}, which is defined after {parent}; a cell must be \
                 defined before the cells that hold it",
                instance.name,
                instance.cell
            );
        }
        let known: Vec<&str> = self.cells.iter().map(|c| c.name.as_str()).collect();
        bail!(
            "instance {} of cell {parent} names unknown cell {}; cells are {}",
            instance.name,
            instance.cell,
            known.join(", ")
        )
    }

    /// Structural checks: unique names, known ports, positive sizes, MIM units within the kit's
    /// rules, instances of cells defined before them with a net for every port, rings around known
    /// devices.
    pub fn check(&self) -> Result<()> {
        if self.kit != crate::kit::KIT_NAME {
            bail!(crate::kit::KitError::UnknownKit(self.kit.clone()));
        }
        let mut cells = BTreeSet::new();
        for (index, cell) in self.cells.iter().enumerate() {
            if !cells.insert(cell.name.as_str()) {
                bail!("cell {} is defined twice", cell.name);
            }

            // Every element becomes an X line, and ngspice folds case, so MNP and mnp would clash
            let mut names: BTreeMap<String, &str> = BTreeMap::new();
            let elements = (cell.devices.iter().map(|d| ("device", &d.name)))
                .chain(cell.resistors.iter().map(|r| ("resistor", &r.name)))
                .chain(cell.capacitors.iter().map(|c| ("capacitor", &c.name)))
                .chain(cell.instances.iter().map(|i| ("instance", &i.name)));
            for (kind, name) in elements {
                if let Some(first) = names.insert(name.to_ascii_lowercase(), kind) {
                    if first == kind {
                        bail!("{kind} {name} of cell {} is defined twice", cell.name);
                    }
                    bail!("{kind} {name} of cell {} has the name of a {first} of the cell", cell.name);
                }
            }

            for d in &cell.devices {
                if !(d.w_um > 0.0 && d.l_um > 0.0 && d.ng > 0) {
                    bail!("device {} of cell {} has w={} l={} ng={}", d.name, cell.name, d.w_um, d.l_um, d.ng);
                }
            }
            for r in &cell.resistors {
                if !(r.w_um > 0.0 && r.l_um > 0.0) {
                    bail!("resistor {} of cell {} has w={} l={}", r.name, cell.name, r.w_um, r.l_um);
                }
            }
            for c in &cell.capacitors {
                check_mim(c).with_context(|| format!("capacitor {} of cell {}", c.name, cell.name))?;
            }
            for i in &cell.instances {
                let target = &self.cells[self.instantiated(index, i)?];
                if i.nets.len() != target.ports.len() {
                    bail!(
                        "instance {} of cell {} has {} nets for the {} ports of cell {} ({})",
                        i.name,
                        cell.name,
                        i.nets.len(),
                        target.ports.len(),
                        target.name,
                        target.port_names().join(" ")
                    );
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

    /// PSP MOS instances that a simulation of CELL creates, through its instances: one for each
    /// MOS device whatever its fingers, none for a resistor or capacitor.
    pub fn psp_count(&self, cell: &str) -> Result<usize> {
        let target = self.index(cell)?;

        // Cells in order, so every instance finds the count of its cell already made
        let mut counts: Vec<usize> = Vec::with_capacity(target + 1);
        for (index, c) in self.cells[..=target].iter().enumerate() {
            let mut count = c.devices.len();
            for i in &c.instances {
                count += counts[self.instantiated(index, i)?];
            }
            counts.push(count);
        }
        Ok(counts[target])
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

/// Fails on a MIM unit narrower than MIM.a or with an area outside MIM.f and MIM.g.
fn check_mim(c: &Capacitor) -> Result<()> {
    use crate::kit::rules::{MIM_A, MIM_F, MIM_G};

    // A hair of slack, so that a size written as a sum of grid steps is not refused for rounding
    const SLACK: f64 = 1e-9;
    if !(c.w_um > 0.0 && c.l_um > 0.0) {
        bail!("w={} l={} are not positive", c.w_um, c.l_um);
    }
    let narrow = c.w_um.min(c.l_um);
    if narrow < MIM_A.um - SLACK {
        bail!("w={} l={}: {} um is below {} ({}, {} um)", c.w_um, c.l_um, narrow, MIM_A.name, MIM_A.what, MIM_A.um);
    }
    let area = c.w_um * c.l_um;
    if area < MIM_F.um2 - SLACK {
        bail!("w={} l={}: {area} um2 is below {} ({}, {} um2)", c.w_um, c.l_um, MIM_F.name, MIM_F.what, MIM_F.um2);
    }
    if area > MIM_G.um2 + SLACK {
        bail!("w={} l={}: {area} um2 is above {} ({}, {} um2)", c.w_um, c.l_um, MIM_G.name, MIM_G.what, MIM_G.um2);
    }
    Ok(())
}
