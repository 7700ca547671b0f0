use anyhow::{bail, Result};

use crate::tables::lookup::{Curve, Sampled, Table};

/// One device type at one corner and length, as the tables give it. Voltages are magnitudes,
/// widths in um, charges in C and currents in A.
pub struct Mos {
    pub label: String,
    /// The sweeps in rising |VDS|; the first is the one with Ron*W
    curves: Vec<(f64, Curve)>,
    ron_w: Sampled,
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
        Ok(Mos { label: format!("{} {corner} L = {l_um} um", table.model), curves, ron_w })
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
        let (v0, c0) = &self.curves[0];
        if vds <= *v0 {
            return Ok(c0.id_per_w(vgs)? * w_um * vds / v0);
        }
        for pair in self.curves.windows(2) {
            let ((x0, a), (x1, b)) = (&pair[0], &pair[1]);
            if vds <= *x1 {
                let (i0, i1) = (a.id_per_w(vgs)?, b.id_per_w(vgs)?);
                return Ok(w_um * (i0 + (i1 - i0) * (vds - x0) / (x1 - x0)));
            }
        }
        Ok(self.curves[self.curves.len() - 1].1.id_per_w(vgs)? * w_um)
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
        Ok(self.curves[0].1.cgg_per_w(vgs_v.clamp(0.0, self.vgs_max()))? * w_um)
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
