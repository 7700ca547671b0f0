use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};

use crate::kit::{self, DeviceFacts, Kit, Polarity, KIT_NAME};
use crate::files::write_atomic;
use crate::spec::on_grid;
use crate::spice;

pub mod lookup;

// SWEEP GRID

pub const VGS_STEP_V: f64 = 0.025;
pub const VGS_MAX_V: f64 = 3.3;
pub const VDS_V: [f64; 3] = [0.05, 1.0, 2.0];
pub const RON_VDS_V: f64 = 0.05;
pub const LONGER_L_UM: [f64; 3] = [0.6, 1.0, 2.0];
pub const FINGERS: u32 = 10;
/// The finger width of the committed tables and the default of --finger-um.
pub const FINGER_UM: f64 = 1.0;
/// W of the swept device in fingers of FINGER_UM.
pub const W_UM: f64 = FINGERS as f64 * FINGER_UM;
/// The widths over which cornerMOShv.lib states that its HV models are valid, um. Wider fingers
/// are swept all the same, because the switches are drawn in them; their tables say so.
pub const MODEL_W_UM: [f64; 2] = [0.3, 10.0];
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

/// A temperature or a finger width as it is written in a command, a header and a folder name (85,
/// -20, 12.5; never -0).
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

// FINGER WIDTHS

/// The narrowest finger that every one of the devices may have, um.
pub fn min_finger_um(devices: &[DeviceFacts]) -> f64 {
    devices.iter().map(|d| d.min_w_um).fold(0.0, f64::max)
}

/// Refuses a finger width below the devices' minimum W or off the kit's grid; returns it in whole
/// nanometres.
pub fn check_finger(finger_um: f64) -> Result<f64> {
    if !finger_um.is_finite() {
        bail!("{finger_um} um is not a finger width");
    }
    let min_um = min_finger_um(&kit::DEVICES);
    if finger_um < min_um - 1e-9 {
        let models: Vec<&str> = kit::DEVICES.iter().map(|d| d.model).collect();
        bail!(
            "{} um is below {} um, the narrowest finger that {} may have",
            temp_text(finger_um),
            temp_text(min_um),
            models.join(" and ")
        );
    }
    if !on_grid(finger_um) {
        bail!("{} um is off the kit's {} um grid", temp_text(finger_um), kit::rules::GRID_UM);
    }
    Ok((finger_um * 1e3).round() / 1e3)
}

/// The finger width of --finger-um, checked.
pub fn parse_finger(text: &str) -> Result<f64> {
    let text = text.trim();
    let finger_um = match text.parse::<f64>() {
        Ok(value) if value.is_finite() => value,
        _ => bail!("--finger-um: '{text}' is not a finger width in um"),
    };
    check_finger(finger_um).context("--finger-um")
}

/// W of the swept device in fingers of finger_um, from whole nanometres so that it prints plainly.
pub fn w_um(finger_um: f64) -> f64 {
    (finger_um * 1e3).round() * f64::from(FINGERS) / 1e3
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
    /// The device is FINGERS fingers of this width
    pub finger_um: f64,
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
        let mut label = format!(
            "{} {} L = {} um VDS = {} V, {} degC",
            self.device.model,
            self.corner,
            self.l_um,
            sign(self.device) * self.vds_v,
            temp_text(self.temp_c)
        );
        if self.finger_um != FINGER_UM {
            label += &format!(", {FINGERS} fingers of {} um", temp_text(self.finger_um));
        }
        label
    }

    pub fn w_um(&self) -> f64 {
        w_um(self.finger_um)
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
             X1 d g 0 0 {model} w={w}u l={l}u ng={FINGERS}\n\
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
            w = self.w_um(),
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
        let w = self.w_um();
        let mut rows = Vec::with_capacity(points());
        for k in 0..points() {
            let vgs = self.vgs(k);
            if (scale[k] - vgs).abs() > 1e-9 {
                bail!("point {}: the sweep reads VGS = {} V where {vgs} V was set", k + 1, scale[k]);
            }
            if ids[k] <= 0.0 {
                bail!("ids is {} A at VGS = {vgs} V; it must be positive", ids[k]);
            }

            // PSP's cgg is the channel part only, and lp_cgbov is the overlap of one finger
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
                id_per_w_a_um: ids[k] / w,
                gm_id_per_v: gm[k] / ids[k],
                gds_id_per_v: gds[k] / ids[k],
                ft_hz: gm[k] / (2.0 * PI * cgate),
                cgg_per_w_f_um: cgate / w,
                cjd_per_w_f_um: cjd[k] / w,
                ron_w_ohm_um: (self.vds_v == RON_VDS_V).then(|| self.vds_v / ids[k] * w),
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

/// Every sweep of the devices at the corner sections and temperatures, in fingers of one width:
/// one table a device and temperature, each in corner, L and VDS order.
pub fn sweeps(
    devices: &[&'static DeviceFacts],
    corners: &[&'static str],
    temps: &[f64],
    finger_um: f64,
) -> Vec<Sweep> {
    let mut all = Vec::new();
    for &device in devices {
        for &temp_c in temps {
            for &corner in corners {
                for l_um in lengths_um(device) {
                    for vds_v in VDS_V {
                        all.push(Sweep { device, corner, temp_c, l_um, vds_v, finger_um });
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
/// and --finger-um only when they are not the default.
pub fn command(device: &DeviceFacts, corners: &[&str], temp_c: f64, finger_um: f64) -> String {
    let corners: Vec<&str> = corners.iter().map(|c| short(c)).collect();
    let mut text = format!(
        "powrix tables --kit {KIT_NAME} --dev {} --corners {}",
        device.model,
        corners.join(",")
    );
    if temp_c != TEMP_C {
        text += &format!(" --temps {}", temp_text(temp_c));
    }
    if finger_um != FINGER_UM {
        text += &format!(" --finger-um {}", temp_text(finger_um));
    }
    text
}

pub fn csv(device: &DeviceFacts, corners: &[&str], temp_c: f64, finger_um: f64, rows: &[Row]) -> String {
    let sections = match corners {
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
        [] => String::new(),
    };
    let (kind, signs) = match device.polarity {
        Polarity::N => ("NMOS", "positive"),
        Polarity::P => ("PMOS", "negative"),
    };
    let finger = temp_text(finger_um);
    let w = w_um(finger_um);
    let mut text = format!(
        "# {model} table written by powrix {version} with: {command}\n\
         # Kit {KIT_NAME}, sections {sections} of cornerMOShv.lib, {temp} degC, PSP operating-point values from one ngspice dc sweep of VGS in {step} mV steps for each corner, L and VDS.\n\
         # W = {w} um in {FINGERS} fingers of {finger} um, source and bulk at 0 V (VSB = 0).\n",
        model = device.model,
        version = env!("CARGO_PKG_VERSION"),
        command = command(device, corners, temp_c, finger_um),
        temp = temp_text(temp_c),
        step = (VGS_STEP_V * 1e3).round(),
    );
    if finger_um > MODEL_W_UM[1] + 1e-9 {
        text += &format!(
            "# Note that fingers of {finger} um lie outside W = {} to {} um, the range over which cornerMOShv.lib states that its models are valid.\n",
            temp_text(MODEL_W_UM[0]),
            temp_text(MODEL_W_UM[1])
        );
    }
    text += &format!(
        "# Signs: vgs_v, vds_v and vth_v carry the device's own sign, {signs} for this {kind}. Every other column is a magnitude.\n\
         # Units: l_um in um, vds_v, vgs_v and vth_v in V, id_per_w_a_um in A/um, gm_id_per_v and gds_id_per_v in 1/V, ft_hz in Hz, cgg_per_w_f_um and cjd_per_w_f_um in F/um, ron_w_ohm_um in ohm um.\n\
         # cgg_per_w_f_um is the whole gate capacitance over W. PSP's cgg holds the channel part only, so the overlaps cgsol and cgdol and the gate-bulk overlap ({FINGERS} x lp_cgbov) are added to it.\n\
         # cjd_per_w_f_um is PSP's cjd over W: the bottom, sidewall and gate-edge junction capacitance of the drain of this {w} um device in {FINGERS} fingers of {finger} um (the drain area and perimeter the kit's subcircuit gives them), at the row's VDS with VSB = 0. The gate-drain overlap cgdol is not in it.\n\
         # ft_hz is gm / (2 pi Cgg) with that whole Cgg. ron_w_ohm_um is VDS / ID x W, given at |VDS| = {RON_VDS_V} V and left empty at the other VDS.\n\
         {columns}\n",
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

/// The folder of the tables in fingers other than 1 um wide (finger_20, finger_2.5).
pub fn finger_folder(finger_um: f64) -> String {
    format!("finger_{}", temp_text(finger_um))
}

/// out/ihp-sg13g2/DEVICE.csv at 27 degC, out/ihp-sg13g2/temp_T/DEVICE.csv at any other temperature;
/// in fingers other than 1 um wide, a folder finger_F inside that one holds the table.
pub fn table_path(out: &Path, device: &DeviceFacts, temp_c: f64, finger_um: f64) -> PathBuf {
    let mut dir = out.join(KIT_NAME);
    if temp_c != TEMP_C {
        dir = dir.join(temp_folder(temp_c));
    }
    if finger_um != FINGER_UM {
        dir = dir.join(finger_folder(finger_um));
    }
    dir.join(format!("{}.csv", device.model))
}

/// Runs every sweep on `jobs` workers and writes one table a device and temperature under
/// out/ihp-sg13g2/. Nothing is written unless every temperature is in the models' range, the finger
/// width passes check_finger and every sweep succeeded.
pub fn build(
    kit: &Kit,
    devices: &[&'static DeviceFacts],
    corners: &[&'static str],
    temps: &[f64],
    finger_um: f64,
    jobs: usize,
    out: &Path,
) -> Result<Vec<PathBuf>> {
    if temps.is_empty() {
        bail!("no temperature to sweep at");
    }
    for &temp_c in temps {
        check_temp(temp_c)?;
    }
    let finger_um = check_finger(finger_um)?;
    let all = sweeps(devices, corners, temps, finger_um);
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
            let path = table_path(out, device, temp_c, finger_um);
            tables.push((path, csv(device, corners, temp_c, finger_um, &rows)));
        }
    }
    for (path, text) in &tables {
        write_atomic(path, text.as_bytes())?;
    }
    Ok(tables.into_iter().map(|(path, _)| path).collect())
}
