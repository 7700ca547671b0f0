use anyhow::{bail, Result};

use crate::tables::lookup::{Curve, Sampled, Table};

/// One device type at one corner and length, as the tables give it. Voltages are magnitudes,
/// widths in um, charges in C and currents in A.
pub struct Mos {
    pub label: String,
    /// The sweeps in rising |VDS|; the first is the one with Ron*W
    curves: Vec<(f64, Curve)>,
    ron_w: Sampled,
    /// Each sweep's current, the first sweep's cgg and its gate charge from 0 V, read in constant time
    id_w: Vec<Sampled>,
    cgg_w: Sampled,
    charge_w: Sampled,
}

impl Mos {
    pub fn new(table: &Table, corner: &str, l_um: f64) -> Result<Mos> {
        let vds = table.vds_values(corner, l_um);
        if vds.is_empty() {
            bail!("{} {corner} has no sweep at L = {l_um} um", table.model);
        }
        let curves = vds
            .iter()
            .map(|&v| Ok((v, table.curve(corner, l_um, v)?)))
            .collect::<Result<Vec<_>>>()?;
        let ron_w = curves[0].1.sampled(|p| p.ron_w_ohm_um)?;
        let id_w = curves.iter().map(|(_, c)| c.sampled(|p| Some(p.id_per_w_a_um))).collect::<Result<Vec<_>>>()?;
        let first = &curves[0].1;
        let cgg_w = first.sampled(|p| Some(p.cgg_per_w_f_um))?;
        let charge_w = first.sampled(|p| first.gate_charge_per_w(p.vgs_v).ok())?;
        Ok(Mos { label: format!("{} {corner} L = {l_um} um", table.model), curves, ron_w, id_w, cgg_w, charge_w })
    }

    /// Ron*W in Ohm um against |VGS|, at the table's lowest VDS.
    pub fn ron_w(&self) -> &Sampled {
        &self.ron_w
    }

    /// Resistance of a device of width w at a gate drive.
    pub fn ron_ohm(&self, w_um: f64, vgs_v: f64) -> Result<f64> {
        Ok(self.ron_w.at(vgs_v)? / w_um)
    }

    /// Charge into the gate of a device of width w as |VGS| goes from 0 to v, drain at the source.
    pub fn gate_charge(&self, w_um: f64, v: f64) -> Result<f64> {
        Ok(self.curves[0].1.gate_charge_per_w(v)? * w_um)
    }

    /// The same on the table's grid, straight between its points, in constant time.
    pub fn gate_charge_on_grid(&self, w_um: f64, v: f64) -> Result<f64> {
        Ok(self.charge_w.at(v.clamp(0.0, self.vgs_max()))? * w_um)
    }

    /// Charge into the drain junction of a device of width w as its reverse voltage goes from 0
    /// to v, from the tables' cjd at VGS = 0 and each swept VDS (flat below the lowest VDS and
    /// above the highest, straight lines between).
    pub fn junction_charge(&self, w_um: f64, v: f64) -> Result<f64> {
        let points = self
            .curves
            .iter()
            .map(|(vds, curve)| Ok((*vds, curve.cjd_per_w(0.0)?)))
            .collect::<Result<Vec<(f64, f64)>>>()?;
        let cj = |x: f64| -> f64 {
            if x <= points[0].0 {
                return points[0].1;
            }
            for pair in points.windows(2) {
                let ((x0, c0), (x1, c1)) = (pair[0], pair[1]);
                if x <= x1 {
                    return c0 + (c1 - c0) * (x - x0) / (x1 - x0);
                }
            }
            points[points.len() - 1].1
        };

        // Trapezoids between the breaks, which are the swept VDS values below v
        let mut breaks: Vec<f64> = vec![0.0];
        breaks.extend(points.iter().map(|(x, _)| *x).filter(|x| *x > 0.0 && *x < v));
        breaks.push(v);
        let q: f64 = breaks.windows(2).map(|b| (cj(b[0]) + cj(b[1])) / 2.0 * (b[1] - b[0])).sum();
        Ok(q * w_um)
    }

    /// Saturation current of a device of width w with |VGS| = |VDS| = v, straight lines in VDS
    /// between the swept values (flat outside them).
    pub fn isat(&self, w_um: f64, v: f64) -> Result<f64> {
        let points = self
            .curves
            .iter()
            .map(|(vds, curve)| Ok((*vds, curve.id_per_w(v)?)))
            .collect::<Result<Vec<(f64, f64)>>>()?;
        let id = match points.iter().position(|(x, _)| *x >= v) {
            Some(0) => points[0].1,
            Some(k) => {
                let ((x0, i0), (x1, i1)) = (points[k - 1], points[k]);
                i0 + (i1 - i0) * (v - x0) / (x1 - x0)
            }
            None => points[points.len() - 1].1,
        };
        Ok(id * w_um)
    }
}

// SMALL DEVICES OF THE CONTROL

impl Mos {
    /// Drain current of a device of width w at |VGS| and |VDS|: straight lines between the swept
    /// VDS values, flat above the highest, and falling to zero at VDS = 0 below the lowest.
    pub fn id(&self, w_um: f64, vgs_v: f64, vds_v: f64) -> Result<f64> {
        let vgs = vgs_v.clamp(0.0, self.vgs_max());
        let vds = vds_v.max(0.0);
        let at = |k: usize| -> Result<f64> { Ok(self.id_w[k].at(vgs)? * w_um) };
        let v0 = self.curves[0].0;
        if vds <= v0 {
            return Ok(at(0)? * vds / v0);
        }
        for (k, pair) in self.curves.windows(2).enumerate() {
            let (x0, x1) = (pair[0].0, pair[1].0);
            if vds <= x1 {
                let (i0, i1) = (at(k)?, at(k + 1)?);
                return Ok(i0 + (i1 - i0) * (vds - x0) / (x1 - x0));
            }
        }
        at(self.curves.len() - 1)
    }

    /// Drain current of a device of width w at |VGS| and |VDS| as the path model takes it:
    /// straight lines between the swept VDS values from the second one up, flat above the
    /// highest. Below the second, the device is saturated on the straight line through the two
    /// upper sweeps down to a saturation voltage, and in triode below it as isat (2x - x^2),
    /// x = VDS / VDSAT, with VDSAT the one that meets the lowest sweep's current. The straight
    /// line of id from the lowest sweep to the next reads a logic NMOS at 2.1 V of gate drive 31 %
    /// low at 0.5 V (tests/cases/control/triode.sp).
    pub fn current(&self, w_um: f64, vgs_v: f64, vds_v: f64) -> Result<f64> {
        let vgs = vgs_v.clamp(0.0, self.vgs_max());
        let vds = vds_v.max(0.0);
        let at = |k: usize| -> Result<f64> { Ok(self.id_w[k].at(vgs)? * w_um) };
        let n = self.curves.len();
        if n < 2 {
            return Ok(at(0)? * (vds / self.curves[0].0).min(1.0));
        }
        let (v0, v1) = (self.curves[0].0, self.curves[1].0);
        if vds < v1 {
            let (i0, i1) = (at(0)?, at(1)?);
            let clm = if n > 2 { (at(2)? - i1) / (self.curves[2].0 - v1) } else { 0.0 };
            let isat = |v: f64| (i1 + clm * (v - v1)).max(0.0);
            if isat(v0) <= 0.0 {
                return Ok(0.0);
            }
            let r = i0 / isat(v0);
            let vdsat = if r >= 1.0 { v0 } else { (v0 * (1.0 + (1.0 - r).sqrt()) / r).min(v1) };
            let x = (vds / vdsat).min(1.0);
            return Ok(isat(vds) * (2.0 * x - x * x));
        }
        for (k, pair) in self.curves.windows(2).enumerate().skip(1) {
            let (x0, x1) = (pair[0].0, pair[1].0);
            if vds <= x1 {
                let (i0, i1) = (at(k)?, at(k + 1)?);
                return Ok(i0 + (i1 - i0) * (vds - x0) / (x1 - x0));
            }
        }
        at(n - 1)
    }

    /// The |VGS| at which a device of width w carries a current at |VDS|, by bisection.
    pub fn vgs_at(&self, w_um: f64, id_a: f64, vds_v: f64) -> Result<f64> {
        let (mut low, mut high) = (0.0, self.vgs_max());
        if !(id_a > 0.0 && self.id(w_um, high, vds_v)? >= id_a) {
            bail!("{}: no |VGS| up to {high} V gives {id_a:e} A in {w_um} um at |VDS| = {vds_v} V", self.label);
        }
        for _ in 0..60 {
            let mid = 0.5 * (low + high);
            if self.id(w_um, mid, vds_v)? < id_a {
                low = mid;
            } else {
                high = mid;
            }
        }
        Ok(0.5 * (low + high))
    }

    /// Gate capacitance of a device of width w at |VGS|, overlaps included, drain at the source.
    pub fn cgg(&self, w_um: f64, vgs_v: f64) -> Result<f64> {
        Ok(self.cgg_w.at(vgs_v.clamp(0.0, self.vgs_max()))? * w_um)
    }

    /// Drain junction capacitance of a device of width w at |VDS|, VGS = 0.
    pub fn cjd(&self, w_um: f64, vds_v: f64) -> Result<f64> {
        let v = 0.5 * vds_v.max(0.0);
        if v <= 0.0 {
            return Ok(self.curves[0].1.cjd_per_w(0.0)? * w_um);
        }
        Ok(self.junction_charge(w_um, 2.0 * v)? / (2.0 * v))
    }

    fn vgs_max(&self) -> f64 {
        let c = &self.curves[0].1;
        c.points[c.points.len() - 1].vgs_v
    }
}

impl Mos {
    /// |VT| at |VGS|, from the lowest-VDS sweep.
    pub fn vth(&self, vgs_v: f64) -> Result<f64> {
        Ok(self.curves[0].1.vth(vgs_v.clamp(0.0, self.vgs_max()))?.abs())
    }
}
