use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};

use crate::kit::{DeviceFacts, Kit, Polarity, KIT_NAME};
use crate::files::write_atomic;
use crate::spice;

pub mod lookup;

// SWEEP GRID

pub const VGS_STEP_V: f64 = 0.025;
pub const VGS_MAX_V: f64 = 3.3;
pub const VDS_V: [f64; 3] = [0.05, 1.0, 2.0];
pub const RON_VDS_V: f64 = 0.05;
pub const LONGER_L_UM: [f64; 3] = [0.6, 1.0, 2.0];
pub const W_UM: f64 = 10.0;
pub const FINGERS: u32 = 10;
/// The temperature of the committed tables and the default of --temps.
pub const TEMP_C: f64 = 27.0;

/// The temperatures, in degC and both ends included, that the kit's models are meant for. The HV MOS
/// model files state no range (cornerMOShv.lib gives only TNOM = TEMP = 27 degC), but the kit's
/// process specification (libs.doc/doc/SG13G2_os_process_spec.pdf, section 1.2) extracts the
/// temperature behaviour of its parameters over -40 to 125 degC, the range that diodes.lib,
/// cornerDIO.lib and sg13g2_hbt_mod.lib also state for their models.
pub const MIN_TEMP_C: f64 = -40.0;
pub const MAX_TEMP_C: f64 = 125.0;

pub const COLUMNS: [&str; 12] = [
    "corner",
    "l_um",
    "vds_v",
    "vgs_v",
    "id_per_w_a_um",
    "gm_id_per_v",
    "gds_id_per_v",
    "ft_hz",
    "cgg_per_w_f_um",
    "cjd_per_w_f_um",
    "ron_w_ohm_um",
    "vth_v",
];

const DATA_FILE: &str = "sweep.dat";

/// PSP operating-point values saved at every VGS, in the order of the data file.
const QUANTITIES: [&str; 9] = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov", "cjd", "vth"];

/// VGS points of one sweep, both ends included.
pub fn points() -> usize {
    (VGS_MAX_V / VGS_STEP_V).round() as usize + 1
}

pub fn lengths_um(device: &DeviceFacts) -> [f64; 4] {
    [device.min_l_um, LONGER_L_UM[0], LONGER_L_UM[1], LONGER_L_UM[2]]
}

fn sign(device: &DeviceFacts) -> f64 {
    match device.polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    }
}

/// The short corner name of a section (mos_tt gives tt).
fn short(section: &str) -> &str {
    section.strip_prefix("mos_").unwrap_or(section)
}

// TEMPERATURES

/// A temperature as it is written in a command, a header and a folder name (85, -20, 12.5; never -0).
pub fn temp_text(temp_c: f64) -> String {
    format!("{}", temp_c + 0.0)
}

/// Refuses a temperature outside the range of the kit's models.
pub fn check_temp(temp_c: f64) -> Result<f64> {
    if !(MIN_TEMP_C..=MAX_TEMP_C).contains(&temp_c) {
        bail!(
            "{} degC is outside {} to {} degC, the temperatures the kit's models are meant for",
            temp_text(temp_c),
            temp_text(MIN_TEMP_C),
            temp_text(MAX_TEMP_C)
        );
    }
    Ok(temp_c + 0.0)
}

/// The temperatures of a --temps list, each checked, in the order given and without repeats.
pub fn parse_temps(list: &[String]) -> Result<Vec<f64>> {
    if list.iter().all(|text| text.trim().is_empty()) {
        bail!("--temps names no temperature");
    }
    let mut temps = Vec::new();
    for text in list {
        let text = text.trim();
        if text.is_empty() {
            bail!("--temps holds an empty entry");
        }
        let temp_c = match text.parse::<f64>() {
            Ok(value) if value.is_finite() => value,
            _ => bail!("--temps: '{text}' is not a temperature in degC"),
        };
        let temp_c = check_temp(temp_c).context("--temps")?;
        if !temps.contains(&temp_c) {
            temps.push(temp_c);
        }
    }
    Ok(temps)
}

// ONE SWEEP

/// One ngspice run: a device at one corner section, temperature, L and VDS, swept over VGS.
#[derive(Clone, Debug)]
pub struct Sweep {
    pub device: &'static DeviceFacts,
    pub corner: &'static str,
    pub temp_c: f64,
    pub l_um: f64,
    /// Magnitude; the PMOS drain is driven negative
    pub vds_v: f64,
}

/// One VGS point of a table, voltages with the device's sign, everything else a magnitude.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub corner: &'static str,
    pub l_um: f64,
    pub vds_v: f64,
    pub vgs_v: f64,
    pub id_per_w_a_um: f64,
    pub gm_id_per_v: f64,
    pub gds_id_per_v: f64,
    pub ft_hz: f64,
    pub cgg_per_w_f_um: f64,
    pub cjd_per_w_f_um: f64,
    pub ron_w_ohm_um: Option<f64>,
    pub vth_v: f64,
}

impl Sweep {
    pub fn label(&self) -> String {
        format!(
            "{} {} L = {} um VDS = {} V, {} degC",
            self.device.model,
            self.corner,
            self.l_um,
            sign(self.device) * self.vds_v,
            temp_text(self.temp_c)
        )
    }

    /// The ngspice vectors that the data file holds, after its scale.
    pub fn vectors(&self) -> Vec<String> {
        QUANTITIES
            .iter()
            .map(|q| format!("@n.x1.n{}[{q}]", self.device.model))
            .collect()
    }

    /// VGS of point k with the device's sign (never -0).
    pub fn vgs(&self, k: usize) -> f64 {
        sign(self.device) * k as f64 * VGS_STEP_V + 0.0
    }

    pub fn deck(&self, kit: &Kit) -> String {
        let s = sign(self.device);
        let vectors = self.vectors().join(" ");
        format!(
            "powrix tables sweep of {label}\n\
             .lib {lib} {corner}\n\
             .temp {temp}\n\
             X1 d g 0 0 {model} w={W_UM}u l={l}u ng={FINGERS}\n\
             vd d 0 {vds}\n\
             vg g 0 0\n\
             .control\n\
             set num_threads=1\n\
             set wr_singlescale\n\
             set wr_vecnames\n\
             option numdgt=15\n\
             save {vectors}\n\
             dc vg 0 {end} {step}\n\
             wrdata {DATA_FILE} {vectors}\n\
             .endc\n\
             .end\n",
            label = self.label(),
            lib = kit.corner_lib().display(),
            corner = self.corner,
            temp = temp_text(self.temp_c),
            model = self.device.model,
            l = self.l_um,
            vds = s * self.vds_v,
            end = s * VGS_MAX_V,
            step = s * VGS_STEP_V,
        )
    }

    /// The rows of this sweep from its data file; fails on any value it cannot use.
    pub fn read(&self, data: &str) -> Result<Vec<Row>> {
        let columns = spice::read_wrdata(data, &self.vectors(), points())?;
        let [scale, ids, gm, gds, cgg, cgsol, cgdol, cgbov, cjd, vth] = &columns[..] else {
            bail!("the data file holds {} columns", columns.len());
        };
        let s = sign(self.device);
        let mut rows = Vec::with_capacity(points());
        for k in 0..points() {
            let vgs = self.vgs(k);
            if (scale[k] - vgs).abs() > 1e-9 {
                bail!("point {}: the sweep reads VGS = {} V where {vgs} V was set", k + 1, scale[k]);
            }
            if ids[k] <= 0.0 {
                bail!("ids is {} A at VGS = {vgs} V; it must be positive", ids[k]);
            }

            // PSP's cgg is the channel part only
            let cgate = cgg[k] + cgsol[k] + cgdol[k] + f64::from(FINGERS) * cgbov[k];
            if cgate <= 0.0 {
                bail!("the gate capacitance is {cgate} F at VGS = {vgs} V; it must be positive");
            }
            if cjd[k] <= 0.0 {
                bail!("cjd is {} F at VGS = {vgs} V; it must be positive", cjd[k]);
            }
            rows.push(Row {
                corner: short(self.corner),
                l_um: self.l_um,
                vds_v: s * self.vds_v,
                vgs_v: vgs,
                id_per_w_a_um: ids[k] / W_UM,
                gm_id_per_v: gm[k] / ids[k],
                gds_id_per_v: gds[k] / ids[k],
                ft_hz: gm[k] / (2.0 * PI * cgate),
                cgg_per_w_f_um: cgate / W_UM,
                cjd_per_w_f_um: cjd[k] / W_UM,
                ron_w_ohm_um: (self.vds_v == RON_VDS_V).then(|| self.vds_v / ids[k] * W_UM),
                vth_v: s * vth[k],
            });
        }
        Ok(rows)
    }

    /// Runs the sweep in ngspice and reads its rows.
    pub fn run(&self, kit: &Kit) -> Result<Vec<Row>> {
        let out = spice::run(kit, &self.deck(kit), &[DATA_FILE]).with_context(|| self.label())?;
        self.read(&out.files[0]).with_context(|| format!("{}: {DATA_FILE}", self.label()))
    }
}

/// Every sweep of the devices at the corner sections and temperatures: one table a device and
/// temperature, each in corner, L and VDS order.
pub fn sweeps(devices: &[&'static DeviceFacts], corners: &[&'static str], temps: &[f64]) -> Vec<Sweep> {
    let mut all = Vec::new();
    for &device in devices {
        for &temp_c in temps {
            for &corner in corners {
                for l_um in lengths_um(device) {
                    for vds_v in VDS_V {
                        all.push(Sweep { device, corner, temp_c, l_um, vds_v });
                    }
                }
            }
        }
    }
    all
}

// TABLE FILES

impl Row {
    fn csv_line(&self) -> String {
        let ron = self.ron_w_ohm_um.map(|r| format!("{r:.5e}")).unwrap_or_default();
        format!(
            "{},{:.2},{:.2},{:.3},{:.5e},{:.5e},{:.5e},{:.5e},{:.5e},{:.5e},{ron},{:.5}",
            self.corner,
            self.l_um,
            self.vds_v,
            self.vgs_v,
            self.id_per_w_a_um,
            self.gm_id_per_v,
            self.gds_id_per_v,
            self.ft_hz,
            self.cgg_per_w_f_um,
            self.cjd_per_w_f_um,
            self.vth_v
        )
    }
}

/// The command that writes exactly this table (output folder and jobs do not change it); --temps
/// only when the temperature is not the default.
pub fn command(device: &DeviceFacts, corners: &[&str], temp_c: f64) -> String {
    let corners: Vec<&str> = corners.iter().map(|c| short(c)).collect();
    let mut text = format!(
        "powrix tables --kit {KIT_NAME} --dev {} --corners {}",
        device.model,
        corners.join(",")
    );
    if temp_c != TEMP_C {
        text += &format!(" --temps {}", temp_text(temp_c));
    }
    text
}

pub fn csv(device: &DeviceFacts, corners: &[&str], temp_c: f64, rows: &[Row]) -> String {
    let sections = match corners {
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
        [] => String::new(),
    };
    let (kind, signs) = match device.polarity {
        Polarity::N => ("NMOS", "positive"),
        Polarity::P => ("PMOS", "negative"),
    };
    let mut text = format!(
        "# {model} table written by powrix {version} with: {command}\n\
         # Kit {KIT_NAME}, sections {sections} of cornerMOShv.lib, {temp} degC, PSP operating-point values from one ngspice dc sweep of VGS in {step} mV steps for each corner, L and VDS.\n\
         # W = {W_UM} um in {FINGERS} fingers of {finger} um, source and bulk at 0 V (VSB = 0).\n\
         # Signs: vgs_v, vds_v and vth_v carry the device's own sign, {signs} for this {kind}. Every other column is a magnitude.\n\
         # Units: l_um in um, vds_v, vgs_v and vth_v in V, id_per_w_a_um in A/um, gm_id_per_v and gds_id_per_v in 1/V, ft_hz in Hz, cgg_per_w_f_um and cjd_per_w_f_um in F/um, ron_w_ohm_um in ohm um.\n\
         # cgg_per_w_f_um is the whole gate capacitance over W. PSP's cgg holds the channel part only, so the overlaps cgsol and cgdol and the gate-bulk overlap ({FINGERS} x lp_cgbov) are added to it.\n\
         # cjd_per_w_f_um is PSP's cjd over W: the bottom, sidewall and gate-edge junction capacitance of the drain of this {W_UM} um device in {FINGERS} fingers of {finger} um (the drain area and perimeter the kit's subcircuit gives them), at the row's VDS with VSB = 0. The gate-drain overlap cgdol is not in it.\n\
         # ft_hz is gm / (2 pi Cgg) with that whole Cgg. ron_w_ohm_um is VDS / ID x W, given at |VDS| = {RON_VDS_V} V and left empty at the other VDS.\n\
         {columns}\n",
        model = device.model,
        version = env!("CARGO_PKG_VERSION"),
        command = command(device, corners, temp_c),
        temp = temp_text(temp_c),
        step = (VGS_STEP_V * 1e3).round(),
        finger = W_UM / f64::from(FINGERS),
        columns = COLUMNS.join(","),
    );
    for row in rows {
        text += &row.csv_line();
        text.push('\n');
    }
    text
}

/// The folder of the tables at a temperature other than 27 degC, a minus written m (temp_85, temp_m20).
pub fn temp_folder(temp_c: f64) -> String {
    format!("temp_{}", temp_text(temp_c).replace('-', "m"))
}

/// out/ihp-sg13g2/DEVICE.csv at 27 degC, out/ihp-sg13g2/temp_T/DEVICE.csv at any other temperature.
pub fn table_path(out: &Path, device: &DeviceFacts, temp_c: f64) -> PathBuf {
    let dir = out.join(KIT_NAME);
    let dir = if temp_c == TEMP_C { dir } else { dir.join(temp_folder(temp_c)) };
    dir.join(format!("{}.csv", device.model))
}

/// Runs every sweep on `jobs` workers and writes one table a device and temperature under
/// out/ihp-sg13g2/. Nothing is written unless every temperature is in the models' range and every
/// sweep succeeded.
pub fn build(
    kit: &Kit,
    devices: &[&'static DeviceFacts],
    corners: &[&'static str],
    temps: &[f64],
    jobs: usize,
    out: &Path,
) -> Result<Vec<PathBuf>> {
    if temps.is_empty() {
        bail!("no temperature to sweep at");
    }
    for &temp_c in temps {
        check_temp(temp_c)?;
    }
    let all = sweeps(devices, corners, temps);
    let progress = ProgressBar::new(all.len() as u64)
        .with_style(ProgressStyle::with_template("sweeps {bar:40} {pos}/{len} {elapsed}")?);
    let results = spice::pool(jobs, &all, &progress, |sweep| sweep.run(kit));
    progress.finish_and_clear();
    let results = results?;

    let mut tables = Vec::new();
    for &device in devices {
        for &temp_c in temps {
            let rows: Vec<Row> = all
                .iter()
                .zip(&results)
                .filter(|(sweep, _)| sweep.device.model == device.model && sweep.temp_c == temp_c)
                .flat_map(|(_, rows)| rows.iter().cloned())
                .collect();
            tables.push((table_path(out, device, temp_c), csv(device, corners, temp_c, &rows)));
        }
    }
    for (path, text) in &tables {
        write_atomic(path, text.as_bytes())?;
    }
    Ok(tables.into_iter().map(|(path, _)| path).collect())
}
