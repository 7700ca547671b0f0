use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kit::DeviceFacts;

/// The columns that a lookup needs, by their names in the table's header.
const NEEDED: [&str; 9] = [
    "corner",
    "l_um",
    "vds_v",
    "vgs_v",
    "id_per_w_a_um",
    "cgg_per_w_f_um",
    "cjd_per_w_f_um",
    "ron_w_ohm_um",
    "vth_v",
];

/// One table row, voltages as magnitudes.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub vgs_v: f64,
    pub id_per_w_a_um: f64,
    pub cgg_per_w_f_um: f64,
    pub cjd_per_w_f_um: f64,
    /// Given at the table's lowest VDS only
    pub ron_w_ohm_um: Option<f64>,
    pub vth_v: f64,
}

#[derive(Clone, Debug)]
struct Line {
    corner: String,
    l_um: f64,
    vds_v: f64,
    point: Point,
}

/// A device table as `powrix tables` writes it, read whole.
#[derive(Clone, Debug)]
pub struct Table {
    pub path: PathBuf,
    pub model: String,
    pub temp_c: f64,
    lines: Vec<Line>,
}

/// Where the table of a device at a temperature and finger width lies: the committed tables
/// (27 degC, 1 um fingers) in `committed`, the others in `built`, each where `powrix tables`
/// writes it.
pub fn table_path(committed: &Path, built: &Path, device: &DeviceFacts, temp_c: f64, finger_um: f64) -> PathBuf {
    let out = if temp_c == super::TEMP_C && finger_um == super::FINGER_UM { committed } else { built };
    super::table_path(out, device, temp_c, finger_um)
}

impl Table {
    /// Reads a table and fails on any line it cannot use. The header must name the device and
    /// the temperature, so that a table is never taken for another.
    pub fn read(path: &Path, device: &DeviceFacts, temp_c: f64, finger_um: f64) -> Result<Table> {
        let text = std::fs::read_to_string(path).with_context(|| {
            format!(
                "no table of {} at {temp_c} degC in {finger_um} um fingers: reading {} (make tables builds the tables at other temperatures and fingers)",
                device.model,
                path.display()
            )
        })?;
        Table::parse(&text, device, temp_c, finger_um).with_context(|| format!("in {}", path.display())).map(|mut t| {
            t.path = path.to_path_buf();
            t
        })
    }

    pub fn parse(text: &str, device: &DeviceFacts, temp_c: f64, finger_um: f64) -> Result<Table> {
        let comments: Vec<&str> = text.lines().take_while(|l| l.starts_with('#')).collect();
        match comments.first() {
            Some(first) if first.starts_with(&format!("# {} table", device.model)) => {}
            _ => bail!("the first line does not name a table of {}", device.model),
        }
        let degrees = format!(" {} degC", super::temp_text(temp_c));
        if !comments.iter().any(|l| l.contains(&degrees)) {
            bail!("the header does not give{degrees}");
        }
        let fingers = format!(" fingers of {} um,", super::temp_text(finger_um));
        if !comments.iter().any(|l| l.starts_with("# W = ") && l.contains(&fingers)) {
            bail!("the header does not give{fingers}");
        }

        let mut rest = text.lines().enumerate().skip(comments.len());
        let Some((_, header)) = rest.next() else {
            bail!("no column line after the header");
        };
        let names: Vec<&str> = header.split(',').collect();
        let mut index = [0usize; NEEDED.len()];
        for (slot, needed) in index.iter_mut().zip(NEEDED) {
            *slot = names
                .iter()
                .position(|n| *n == needed)
                .with_context(|| format!("the column line has no {needed}"))?;
        }

        let mut lines = Vec::new();
        for (number, line) in rest {
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != names.len() {
                bail!("line {}: {} fields, expected {}", number + 1, fields.len(), names.len());
            }
            let value = |k: usize| -> Result<f64> {
                let field = fields[index[k]];
                match field.parse::<f64>() {
                    Ok(v) if v.is_finite() => Ok(v),
                    _ => bail!("line {}: cannot read {} = '{field}'", number + 1, NEEDED[k]),
                }
            };
            let ron = match fields[index[7]] {
                "" => None,
                _ => Some(value(7)?),
            };
            lines.push(Line {
                corner: fields[index[0]].to_string(),
                l_um: value(1)?,
                vds_v: value(2)?.abs(),
                point: Point {
                    vgs_v: value(3)?.abs(),
                    id_per_w_a_um: value(4)?,
                    cgg_per_w_f_um: value(5)?,
                    cjd_per_w_f_um: value(6)?,
                    ron_w_ohm_um: ron,
                    vth_v: value(8)?.abs(),
                },
            });
        }
        if lines.is_empty() {
            bail!("the table holds no rows");
        }
        Ok(Table { path: PathBuf::new(), model: device.model.to_string(), temp_c, lines })
    }

    /// The rows at one corner, L and |VDS|, in rising |VGS|.
    pub fn curve(&self, corner: &str, l_um: f64, vds_v: f64) -> Result<Curve> {
        if !self.lines.iter().any(|l| l.corner == corner) {
            let mut known: Vec<&str> = self.lines.iter().map(|l| l.corner.as_str()).collect();
            known.dedup();
            bail!("{} at {} degC holds no rows of corner {corner} (it has {})", self.model, self.temp_c, known.join(", "));
        }
        let mut points: Vec<Point> = self
            .lines
            .iter()
            .filter(|l| l.corner == corner && (l.l_um - l_um).abs() < 1e-6 && (l.vds_v - vds_v).abs() < 1e-6)
            .map(|l| l.point.clone())
            .collect();
        if points.len() < 2 {
            bail!("{} {corner} at {} degC has no sweep at L = {l_um} um, |VDS| = {vds_v} V", self.model, self.temp_c);
        }
        points.sort_by(|a, b| a.vgs_v.total_cmp(&b.vgs_v));
        if points.windows(2).any(|w| w[1].vgs_v - w[0].vgs_v < 1e-9) {
            bail!("{} {corner} L = {l_um} um |VDS| = {vds_v} V repeats a VGS", self.model);
        }
        Ok(Curve { label: format!("{} {corner} L = {l_um} um |VDS| = {vds_v} V", self.model), points })
    }

    /// The |VDS| values swept at a corner and L, in rising order.
    pub fn vds_values(&self, corner: &str, l_um: f64) -> Vec<f64> {
        let mut values: Vec<f64> = Vec::new();
        for l in self.lines.iter().filter(|l| l.corner == corner && (l.l_um - l_um).abs() < 1e-6) {
            if !values.iter().any(|v| (v - l.vds_v).abs() < 1e-9) {
                values.push(l.vds_v);
            }
        }
        values.sort_by(f64::total_cmp);
        values
    }
}

/// A quantity of a sweep sampled on the sweep's own uniform |VGS| grid, read in constant time.
#[derive(Clone, Debug)]
pub struct Sampled {
    label: String,
    step_v: f64,
    values: Vec<f64>,
}

impl Sampled {
    pub fn at(&self, vgs_v: f64) -> Result<f64> {
        let x = vgs_v / self.step_v;
        let last = (self.values.len() - 1) as f64;
        if !(x >= -1e-9 && x <= last + 1e-9) {
            bail!("{}: |VGS| = {vgs_v} V lies outside the table's 0 to {} V", self.label, last * self.step_v);
        }
        let k = (x.floor() as usize).min(self.values.len() - 2);
        let t = x - k as f64;
        Ok(self.values[k] + t * (self.values[k + 1] - self.values[k]))
    }
}

/// One sweep over |VGS|, linearly interpolated between its points.
#[derive(Clone, Debug)]
pub struct Curve {
    pub label: String,
    pub points: Vec<Point>,
}

impl Curve {
    /// The bracketing points of |VGS| and the weight of the upper one.
    fn bracket(&self, vgs_v: f64) -> Result<(&Point, &Point, f64)> {
        let first = &self.points[0];
        let last = &self.points[self.points.len() - 1];
        if !(vgs_v >= first.vgs_v - 1e-9 && vgs_v <= last.vgs_v + 1e-9) {
            bail!("{}: |VGS| = {vgs_v} V lies outside the table's {} to {} V", self.label, first.vgs_v, last.vgs_v);
        }
        let k = self.points.partition_point(|p| p.vgs_v <= vgs_v).clamp(1, self.points.len() - 1);
        let (a, b) = (&self.points[k - 1], &self.points[k]);
        Ok((a, b, (vgs_v - a.vgs_v) / (b.vgs_v - a.vgs_v)))
    }

    fn interpolate(&self, vgs_v: f64, f: impl Fn(&Point) -> f64) -> Result<f64> {
        let (a, b, t) = self.bracket(vgs_v)?;
        Ok(f(a) + t * (f(b) - f(a)))
    }

    pub fn id_per_w(&self, vgs_v: f64) -> Result<f64> {
        self.interpolate(vgs_v, |p| p.id_per_w_a_um)
    }

    pub fn cgg_per_w(&self, vgs_v: f64) -> Result<f64> {
        self.interpolate(vgs_v, |p| p.cgg_per_w_f_um)
    }

    pub fn cjd_per_w(&self, vgs_v: f64) -> Result<f64> {
        self.interpolate(vgs_v, |p| p.cjd_per_w_f_um)
    }

    pub fn vth(&self, vgs_v: f64) -> Result<f64> {
        self.interpolate(vgs_v, |p| p.vth_v)
    }

    /// Ron*W, which the table gives at its lowest VDS only.
    pub fn ron_w(&self, vgs_v: f64) -> Result<f64> {
        if self.points.iter().any(|p| p.ron_w_ohm_um.is_none()) {
            bail!("{}: the table gives no Ron*W at this VDS", self.label);
        }
        self.interpolate(vgs_v, |p| p.ron_w_ohm_um.unwrap_or(f64::NAN))
    }

    /// A quantity on the sweep's grid, which must start at 0 V and step evenly.
    pub fn sampled(&self, f: impl Fn(&Point) -> Option<f64>) -> Result<Sampled> {
        let step = self.points[1].vgs_v - self.points[0].vgs_v;
        for (k, p) in self.points.iter().enumerate() {
            if (p.vgs_v - k as f64 * step).abs() > 1e-6 {
                bail!("{}: the sweep does not step evenly from 0 V (point {} at {} V)", self.label, k + 1, p.vgs_v);
            }
        }
        let values = self
            .points
            .iter()
            .map(|p| f(p).with_context(|| format!("{}: a value is missing at |VGS| = {} V", self.label, p.vgs_v)))
            .collect::<Result<Vec<f64>>>()?;
        Ok(Sampled { label: self.label.clone(), step_v: step, values })
    }

    /// Gate charge per width over a swing of |VGS| from 0 to v, in C/um (trapezoid rule on the
    /// table's points, the last interval cut at v).
    pub fn gate_charge_per_w(&self, v: f64) -> Result<f64> {
        self.bracket(v)?;
        if self.points[0].vgs_v > 1e-9 {
            bail!("{}: the sweep does not start at VGS = 0", self.label);
        }
        let mut q = 0.0;
        for pair in self.points.windows(2) {
            let (a, b) = (&pair[0], &pair[1]);
            if a.vgs_v >= v {
                break;
            }
            let top = b.vgs_v.min(v);
            let c_top = self.cgg_per_w(top)?;
            q += (a.cgg_per_w_f_um + c_top) / 2.0 * (top - a.vgs_v);
        }
        Ok(q)
    }
}
