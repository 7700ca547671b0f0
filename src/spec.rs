use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::design::{Cell, Design, Device, DeviceKind, Direction, MosNets, Port, Ring, TieKind};
use crate::kit;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub block: String,
    pub kit: String,
    pub switch: SwitchSpec,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SwitchSpec {
    pub nmos_w_um: f64,
    pub nmos_l_um: f64,
    pub pmos_w_um: f64,
    pub pmos_l_um: f64,
    pub finger_w_max_um: f64,
}

impl SwitchSpec {
    /// Gate fingers of a device of total width w_um, none wider than finger_w_max_um.
    pub fn fingers(&self, w_um: f64) -> u32 {
        (w_um / self.finger_w_max_um - 1e-9).ceil().max(1.0) as u32
    }
}

impl Spec {
    pub fn read(path: &Path) -> Result<Spec> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Spec::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Spec> {
        let spec: Spec = toml::from_str(text)?;
        spec.check()?;
        Ok(spec)
    }

    fn check(&self) -> Result<()> {
        if self.kit != kit::KIT_NAME {
            bail!(kit::KitError::UnknownKit(self.kit.clone()));
        }
        let s = &self.switch;
        if !s.finger_w_max_um.is_finite() || s.finger_w_max_um < kit::DEVICES[0].min_w_um {
            bail!("finger_w_max_um = {} um is below the minimum device width", s.finger_w_max_um);
        }
        for (model, w, l) in [("sg13_hv_nmos", s.nmos_w_um, s.nmos_l_um), ("sg13_hv_pmos", s.pmos_w_um, s.pmos_l_um)] {
            let facts = kit::device(model)?;
            if !l.is_finite() || l < facts.min_l_um - 1e-9 {
                bail!("{model}: l = {l} um is below the kit's minimum of {} um", facts.min_l_um);
            }
            if !w.is_finite() || w < facts.min_w_um - 1e-9 {
                bail!("{model}: w = {w} um is below the kit's minimum of {} um", facts.min_w_um);
            }

            // The PCell draws broken devices off the grid, so L and each finger must sit on it
            let finger = w / f64::from(s.fingers(w));
            for (what, value) in [("l", l), ("finger width", finger)] {
                if !on_grid(value) {
                    bail!("{model}: {what} = {value} um is off the kit's {} um grid", kit::rules::GRID_UM);
                }
            }

            // Splitting just above finger_w_max_um can leave fingers narrower than the device minimum
            let ng = s.fingers(w);
            if w / f64::from(ng) < facts.min_w_um - 1e-9 {
                bail!(
                    "{model}: w = {w} um in {ng} fingers of at most {} um gives fingers below the kit's minimum of {} um",
                    s.finger_w_max_um,
                    facts.min_w_um
                );
            }
        }
        Ok(())
    }

    /// The sized circuit of the cells drawn so far.
    pub fn design(&self) -> Design {
        let s = &self.switch;
        let port = |name: &str, direction| Port { name: name.into(), direction };
        let mos = |name: &str, kind, w_um, l_um, [d, g, src, b]: [&str; 4]| Device {
            name: name.into(),
            kind,
            w_um,
            l_um,
            ng: s.fingers(w_um),
            nets: MosNets { d: d.into(), g: g.into(), s: src.into(), b: b.into() },
        };

        let swn = Cell {
            name: "swn".into(),
            ports: vec![port("RFP", Direction::Inout), port("RFN", Direction::Inout), port("VSS", Direction::Inout)],
            devices: vec![
                mos("MNP", DeviceKind::HvNmos, s.nmos_w_um, s.nmos_l_um, ["RFP", "RFN", "VSS", "VSS"]),
                mos("MNN", DeviceKind::HvNmos, s.nmos_w_um, s.nmos_l_um, ["RFN", "RFP", "VSS", "VSS"]),
            ],
            rings: vec![Ring { kind: TieKind::Ptap, net: "VSS".into(), encloses: vec!["MNP".into(), "MNN".into()] }],
        };

        // The n-well is tied to VOUT, so the leg's drain-to-well diode is the cold-start path
        let swp = Cell {
            name: "swp".into(),
            ports: vec![
                port("LEG", Direction::Inout),
                port("G", Direction::Input),
                port("VOUT", Direction::Output),
                port("VSS", Direction::Inout),
            ],
            devices: vec![mos("MP", DeviceKind::HvPmos, s.pmos_w_um, s.pmos_l_um, ["LEG", "G", "VOUT", "VOUT"])],
            rings: vec![
                Ring { kind: TieKind::Ntap, net: "VOUT".into(), encloses: vec!["MP".into()] },
                Ring { kind: TieKind::Ptap, net: "VSS".into(), encloses: vec!["MP".into()] },
            ],
        };

        Design { block: self.block.clone(), kit: self.kit.clone(), cells: vec![swn, swp] }
    }
}

/// True when a length in um is a whole number of grid steps.
pub fn on_grid(um: f64) -> bool {
    let steps = um / kit::rules::GRID_UM;
    (steps - steps.round()).abs() < 1e-6
}
