use anyhow::Result;
use serde::{Deserialize, Serialize};

use super::rect::DriveCharge;
use super::switch::Mos;
use crate::spec::DrvSpec;

/// One inverter of the driver chain.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Stage {
    pub nmos_w_um: f64,
    pub pmos_w_um: f64,
}

/// The tapered chain from the pulse to one swp gate, first stage first. An odd count, so the
/// chain inverts: a high pulse pulls the gate low and turns the switch on.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Chain {
    /// Input capacitance of each stage over that of the stage before, and the gate over the last
    pub taper: f64,
    pub stages: Vec<Stage>,
}

/// Widths are kept to 10 nm.
fn round_um(w: f64) -> f64 {
    (w * 100.0).round() / 100.0
}

/// The fan-out of a chain of `count` equal steps from the spec's first stage to a load of
/// c_load_f, with c_inv_f_um the input capacitance of an inverter per um of its NMOS width.
pub fn taper(spec: &DrvSpec, count: u32, c_load_f: f64, c_inv_f_um: f64) -> f64 {
    (c_load_f / (c_inv_f_um * spec.first_nmos_w_um)).powf(1.0 / f64::from(count))
}

/// A chain of `count` stages, each a taper wider than the one before, from the spec's first stage.
pub fn chain(spec: &DrvSpec, count: u32, c_load_f: f64, c_inv_f_um: f64) -> Chain {
    let taper = taper(spec, count, c_load_f, c_inv_f_um);
    let stages = (0..count)
        .map(|k| {
            let nmos_w_um = round_um(spec.first_nmos_w_um * taper.powi(k as i32));
            Stage { nmos_w_um, pmos_w_um: round_um(nmos_w_um * spec.pmos_per_nmos) }
        })
        .collect();
    Chain { taper, stages }
}

/// The driver's devices at one corner.
pub struct DriveDevices {
    pub nmos: Mos,
    pub pmos: Mos,
}

impl DriveDevices {
    /// Input charge of one stage over a swing of v.
    fn input_charge(&self, stage: &Stage, v: f64) -> Result<f64> {
        Ok(self.nmos.gate_charge(stage.nmos_w_um, v)? + self.pmos.gate_charge(stage.pmos_w_um, v)?)
    }

    /// Drain junctions of one stage's output node over a swing of v.
    fn junction_charge(&self, stage: &Stage, v: f64) -> Result<f64> {
        Ok(self.nmos.junction_charge(stage.nmos_w_um, v)? + self.pmos.junction_charge(stage.pmos_w_um, v)?)
    }

    /// Charge drawn from VDDD in one cycle at a supply of v: every node is charged once. The swp
    /// gate is counted apart from the chain's own nodes (the next stage's gates and each stage's
    /// drain junctions, the last stage's included).
    pub fn charge(&self, chain: &Chain, swp_gate_c: f64, v: f64) -> Result<DriveCharge> {
        let mut chain_c = 0.0;
        for (k, stage) in chain.stages.iter().enumerate() {
            chain_c += self.junction_charge(stage, v)?;
            if let Some(next) = chain.stages.get(k + 1) {
                chain_c += self.input_charge(next, v)?;
            }
        }
        Ok(DriveCharge { gate_c: swp_gate_c, chain_c })
    }

    /// 10 to 90 % times of the swp gate, falling and rising, as 2.2 R C with R = 3/4 v / Isat of
    /// the last stage's pull-down and pull-up and C the gate and the last stage's junctions.
    pub fn gate_edges(&self, chain: &Chain, swp_gate_c: f64, v: f64) -> Result<(f64, f64)> {
        let last = chain.stages[chain.stages.len() - 1];
        let c = (swp_gate_c + self.junction_charge(&last, v)?) / v;
        let fall = 2.2 * 0.75 * v / self.nmos.isat(last.nmos_w_um, v)? * c;
        let rise = 2.2 * 0.75 * v / self.pmos.isat(last.pmos_w_um, v)? * c;
        Ok((fall, rise))
    }
}
