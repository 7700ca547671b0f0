use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::design::{Cell, Design, Device, DeviceKind, Direction, MosNets, Port, Prediction, Ring, TieKind};
use crate::kit::{self, KIT_NAME};
use crate::spec::{self, Spec};
use crate::tables::lookup::{table_path, Table};
use crate::tables::FINGER_UM;

pub mod cells;
pub mod control;
pub mod drive;
pub mod path;
pub mod rect;
pub mod report;
pub mod switch;
pub mod wave;

use drive::{Chain, DriveDevices};
use rect::{Edges, Path as PowerPath, Settled};
use switch::Mos;


/// Files that size writes in OUT/BLOCK/.
pub const SIZED_JSON: &str = "sized.json";
pub const PREDICTED: &str = "predicted.spice";
pub const POINTS: &str = "size_points.csv";

/// Reads the corners and tables that the spec names, sizes, and returns the sized circuit. The
/// power path is sized first with the budget's control currents; the control is then sized at its
/// operating points, and the power path again with the control's own currents. The control keeps
/// its choice at the second operating points, where the predictions are made.
pub fn run(spec: &Spec, dirs: &TableDirs) -> Result<(Sizing, Design)> {
    let corners = read_corners(&spec.limits)?;
    let tables = corners.iter().map(|c| read_tables(spec, dirs, c)).collect::<Result<Vec<_>>>()?;
    let devices = corners.iter().zip(&tables).map(|(c, t)| CornerDevices::new(spec, c, t)).collect::<Result<Vec<_>>>()?;
    let control_devices = corners.iter().zip(&tables).map(|(c, t)| control::ControlDevices::new(spec, c, t)).collect::<Result<Vec<_>>>()?;

    let first = size(spec, &corners, &devices, &budget_control(spec, &corners))?;
    let chosen = control::size(spec, &control_inputs(&corners, &devices, &control_devices, &first)?, &first.chain)?;
    let currents: Vec<f64> = chosen.corners.iter().map(|e| e.vdda_a + e.vddd_a).collect();
    let mut sizing = size(spec, &corners, &devices, &currents)?;
    let inputs = control_inputs(&corners, &devices, &control_devices, &sizing)?;
    let corners_now = inputs.iter().map(|x| control::evaluate(spec, x, &sizing.chain, &chosen.choice)).collect::<Result<Vec<_>>>()?;
    control::check(spec, &corners_now)?;
    let bench = control::bench_figures(spec, &inputs, &chosen.choice, &corners_now)?;

    // The flag cell has no enable, so its cost must stay under the spec's share
    for (c, e) in corners_now.iter().zip(&sizing.evaluations) {
        let points = e.settled.share_pct(c.flags_a * e.settled.vout_v);
        if points > spec.flag.enable_above_pts {
            bail!(
                "the flags draw {:.1} uA at {}, {points:.2} points of the input power, above flag.enable_above_pts = {}; they need an enable (FEN)",
                1e6 * c.flags_a,
                c.corner,
                spec.flag.enable_above_pts
            );
        }
    }
    let starved = control::starved(spec, &inputs, &sizing.chain, &chosen.choice)?;
    sizing.control = Some(control::ControlSizing { choice: chosen.choice, corners: corners_now, starved, bench });

    let predictions = report::predictions(spec, &sizing, &devices)?;
    let design = design(spec, &sizing.sizes, &sizing.chain, sizing.control.as_ref().map(|c| &c.choice), predictions)?;
    report::check_psp(&design)?;
    Ok((sizing, design))
}

/// Leg A's segments at named corners and codes in size's model and in the path model, each at
/// size's own VOUT or at a VOUT given in its place (the VDDD of the cells, and the swp gate's
/// charge, follow it). Gives each point's VOUT with both. The control is size's choice, or a
/// choice given with the power path as sized for the budget's control currents, for
/// parameters at which size refuses the control.
pub fn control_segments(spec: &Spec, dirs: &TableDirs, points: &[(String, u32, u32, Option<f64>)], given: Option<control::ControlChoice>) -> Result<Vec<(f64, control::Segments, control::Segments)>> {
    let corners = read_corners(&spec.limits)?;
    let (sizing, choice) = match given {
        None => {
            let (sizing, _) = run(spec, dirs)?;
            let choice = sizing.control.as_ref().context("size sized no control")?.choice;
            (sizing, choice)
        }
        Some(choice) => {
            let tables = corners.iter().map(|c| read_tables(spec, dirs, c)).collect::<Result<Vec<_>>>()?;
            let devices = corners.iter().zip(&tables).map(|(c, t)| CornerDevices::new(spec, c, t)).collect::<Result<Vec<_>>>()?;
            (size(spec, &corners, &devices, &budget_control(spec, &corners))?, choice)
        }
    };
    let tables = corners.iter().map(|c| read_tables(spec, dirs, c)).collect::<Result<Vec<_>>>()?;
    let devices = corners.iter().zip(&tables).map(|(c, t)| CornerDevices::new(spec, c, t)).collect::<Result<Vec<_>>>()?;
    let control_devices = corners.iter().zip(&tables).map(|(c, t)| control::ControlDevices::new(spec, c, t)).collect::<Result<Vec<_>>>()?;
    let inputs = control_inputs(&corners, &devices, &control_devices, &sizing)?;
    let mut out = Vec::new();
    for (name, td, pw, vout) in points {
        let k = corners.iter().position(|c| &c.name == name).with_context(|| format!("the limits file has no corner {name}"))?;
        let x = &inputs[k];
        let mut power = x.power.clone();
        if let Some(v) = *vout {
            power.vout_v = v;
            power.swp_gate_c_f = devices[k].switch_p.gate_charge(sizing.sizes.pmos_w_um, v)? / v;
        }
        let at = control::ControlInputs { corner: x.corner, devices: x.devices, drive: x.drive, power };
        let size_model = control::evaluate(spec, &at, &sizing.chain, &choice).with_context(|| format!("corner {name}"))?;
        let path_model = path::segments(spec, &at, &sizing.chain, &choice, *td, *pw).with_context(|| format!("corner {name}"))?;
        out.push((at.power.vout_v, size_model.segments(f64::from(*td), f64::from(*pw)), path_model));
    }
    Ok(out)
}

/// The path model's predicted codes at every corner for the control that size chooses.
pub fn path_predictions(spec: &Spec, dirs: &TableDirs) -> Result<Vec<path::Prediction>> {
    let (sizing, _) = run(spec, dirs)?;
    let choice = sizing.control.as_ref().context("size sized no control")?.choice;
    let corners = read_corners(&spec.limits)?;
    let tables = corners.iter().map(|c| read_tables(spec, dirs, c)).collect::<Result<Vec<_>>>()?;
    let devices = corners.iter().zip(&tables).map(|(c, t)| CornerDevices::new(spec, c, t)).collect::<Result<Vec<_>>>()?;
    let control_devices = corners.iter().zip(&tables).map(|(c, t)| control::ControlDevices::new(spec, c, t)).collect::<Result<Vec<_>>>()?;
    let inputs = control_inputs(&corners, &devices, &control_devices, &sizing)?;
    inputs.iter().map(|x| path::predict(spec, x, &sizing.chain, &choice).with_context(|| format!("corner {}", x.corner.name))).collect()
}

/// What the control sees of a sized power path at each corner.
fn control_inputs<'a>(
    corners: &'a [Corner],
    devices: &'a [CornerDevices],
    control_devices: &'a [control::ControlDevices],
    sizing: &Sizing,
) -> Result<Vec<control::ControlInputs<'a>>> {
    let mut out = Vec::new();
    for (((corner, d), cd), e) in corners.iter().zip(devices).zip(control_devices).zip(&sizing.evaluations) {
        let v = e.settled.vout_v;
        out.push(control::ControlInputs {
            corner,
            devices: cd,
            drive: &d.drive,
            power: control::PowerPoint {
                vout_v: v,
                swp_gate_c_f: d.switch_p.gate_charge(sizing.sizes.pmos_w_um, v)? / v,
                gate_rise_s: e.gate_rise_s,
                gate_fall_s: e.gate_fall_s,
                leg_over_vout_v: e.settled.leg_over_vout_v,
                leg_share: e.settled.leg_share.clone(),
                leg_cross_rad: (v / corner.vamp_v).asin(),
            },
        });
    }
    Ok(out)
}

/// The circuit at given sizes, without predictions, its driver designed from the tables of the
/// typical corner of the spec's limits file. Benches and tests that need other sizes than size's
/// choice start here.
pub fn fixed(spec: &Spec, sizes: &Sizes, dirs: &TableDirs) -> Result<Design> {
    let corners = read_corners(&spec.limits)?;
    let typical = corners.iter().find(|c| c.process == "tt").context("the limits file has no tt corner, where the driver is designed")?;
    let tables = read_tables(spec, dirs, typical)?;
    let devices = CornerDevices::new(spec, typical, &tables)?;
    let chain = design_chain(spec, typical, &devices, sizes.pmos_w_um, sizes.stages)?;
    design(spec, sizes, &chain, None, Vec::new())
}

// CORNERS

/// A corner of the locked limits file with its operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    /// tt, ss or ff
    pub process: String,
    pub temp_c: f64,
    pub vdd_v: f64,
    pub fc_hz: f64,
    pub vamp_v: f64,
    pub rsrc_ohm: f64,
    pub rload_ohm: f64,
    pub mos: i32,
    /// Sections of cornerRES.lib and cornerCAP.lib: typ, wcs or bcs
    pub res: String,
    pub cap: String,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<LimitsCorner>,
}

#[derive(Deserialize)]
struct LimitsCorner {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    res: Option<String>,
    cap: Option<String>,
    params: toml::Table,
}

/// The corners of a limits file, each with the operating point that size needs.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let file: LimitsFile = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
    if file.corner.is_empty() {
        bail!("{} holds no corner", path.display());
    }
    let mut corners = Vec::new();
    for c in file.corner {
        let param = |name: &str| -> Result<f64> {
            match c.params.get(name) {
                Some(toml::Value::Float(v)) => Ok(*v),
                Some(toml::Value::Integer(v)) => Ok(*v as f64),
                Some(other) => bail!("corner {}: parameter {name} = {other} is not a number", c.name),
                None => bail!("corner {}: no parameter {name} in {}", c.name, path.display()),
            }
        };
        let corner = Corner {
            process: kit::corner_section(&c.process)?.trim_start_matches("mos_").to_string(),
            temp_c: c.temp,
            vdd_v: c.vdd,
            fc_hz: param("fc")?,
            vamp_v: param("vamp")?,
            rsrc_ohm: param("rsrc")?,
            rload_ohm: param("rload")?,
            mos: param("mos")? as i32,
            res: c.res.clone().unwrap_or_else(|| "typ".into()),
            cap: c.cap.clone().unwrap_or_else(|| "typ".into()),
            name: c.name,
        };
        kit::rppd::sheet_ohm(&corner.res).with_context(|| format!("corner {}", corner.name))?;
        if !["typ", "wcs", "bcs"].contains(&corner.cap.as_str()) {
            bail!("corner {}: cap = {:?} names no section of cornerCAP.lib (typ, wcs, bcs)", corner.name, corner.cap);
        }
        for (what, value) in [
            ("vdd", corner.vdd_v),
            ("fc", corner.fc_hz),
            ("vamp", corner.vamp_v),
            ("rsrc", corner.rsrc_ohm),
            ("rload", corner.rload_ohm),
        ] {
            if !(value.is_finite() && value > 0.0) {
                bail!("corner {}: {what} = {value} must be above zero", corner.name);
            }
        }
        corners.push(corner);
    }
    Ok(corners)
}

// TABLES

/// The NMOS and PMOS tables of one corner's process and temperature: in 1 um fingers for the
/// driver, and in the switches' own finger width for swn and swp.
pub struct CornerTables {
    pub nmos: Table,
    pub pmos: Table,
    pub switch_nmos: Table,
    pub switch_pmos: Table,
}

/// The devices of the power path at one corner, read from its tables once.
pub struct CornerDevices {
    pub switch_n: Mos,
    pub switch_p: Mos,
    pub drive: DriveDevices,
}

impl CornerDevices {
    pub fn new(spec: &Spec, corner: &Corner, tables: &CornerTables) -> Result<CornerDevices> {
        let at = |table: &Table, l_um: f64| Mos::new(table, &corner.process, l_um).with_context(|| format!("corner {}", corner.name));
        Ok(CornerDevices {
            switch_n: at(&tables.switch_nmos, spec.switch.nmos_l_um)?,
            switch_p: at(&tables.switch_pmos, spec.switch.pmos_l_um)?,
            drive: DriveDevices { nmos: at(&tables.nmos, spec.drv.nmos_l_um)?, pmos: at(&tables.pmos, spec.drv.pmos_l_um)? },
        })
    }
}

/// Where size looks for the tables: the committed 27 degC ones and the built ones at other
/// temperatures.
pub struct TableDirs<'a> {
    pub committed: &'a Path,
    pub built: &'a Path,
}

/// The tables of a corner; the switch tables at the spec's widest finger, which is what the
/// switches are drawn with.
pub fn read_tables(spec: &Spec, dirs: &TableDirs, corner: &Corner) -> Result<CornerTables> {
    let read = |model: &str, finger_um: f64| -> Result<Table> {
        let device = kit::device(model)?;
        let path = table_path(dirs.committed, dirs.built, device, corner.temp_c, finger_um);
        Table::read(&path, device, corner.temp_c, finger_um).with_context(|| format!("corner {}", corner.name))
    };
    let finger = spec.switch.finger_w_max_um;
    Ok(CornerTables {
        nmos: read("sg13_hv_nmos", FINGER_UM)?,
        pmos: read("sg13_hv_pmos", FINGER_UM)?,
        switch_nmos: read("sg13_hv_nmos", finger)?,
        switch_pmos: read("sg13_hv_pmos", finger)?,
    })
}

// SIZES AND THE MODEL AT ONE CORNER

/// The sizes that size chooses.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizes {
    /// Each of the two swn devices
    pub nmos_w_um: f64,
    pub pmos_w_um: f64,
    /// Stages of the driver chain
    pub stages: u32,
}

/// Everything the model gives at one corner for one set of sizes.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub corner: String,
    pub settled: Settled,
    pub gate_fall_s: f64,
    pub gate_rise_s: f64,
    pub ron_n_ohm: f64,
    pub ron_p_ohm: f64,
}

/// The model at one corner. The chain is the one designed at the typical corner for these sizes.
pub fn evaluate(spec: &Spec, corner: &Corner, devices: &CornerDevices, sizes: &Sizes, chain: &Chain, edges: Edges, control_a: f64) -> Result<Evaluation> {
    let ron_n = |vgs: f64| devices.switch_n.ron_ohm(sizes.nmos_w_um, vgs.clamp(0.0, 3.3));
    let ron_p = |vgs: f64| devices.switch_p.ron_ohm(sizes.pmos_w_um, vgs.clamp(0.0, 3.3));
    let drive_charge = |v: f64| -> Result<rect::DriveCharge> {
        let gate = devices.switch_p.gate_charge(sizes.pmos_w_um, v)?;
        devices.drive.charge(chain, gate, v)
    };

    let gate_edges = |v: f64| -> Result<(f64, f64)> {
        let gate = devices.switch_p.gate_charge(sizes.pmos_w_um, v)?;
        devices.drive.gate_edges(chain, gate, v)
    };
    let path = PowerPath {
        fc_hz: corner.fc_hz,
        vamp_v: corner.vamp_v,
        rsrc_ohm: corner.rsrc_ohm,
        rload_ohm: corner.rload_ohm,
        decap_f: spec.model.decap_pf * 1e-12,
        control_a,
        edges,
        off_drop_v: rect::off_drop_v(corner.temp_c),
        ron_n: &ron_n,
        ron_p: &ron_p,
        drive_charge: &drive_charge,
        gate_edges: &gate_edges,
    };
    let settled = path.settle().with_context(|| format!("corner {}", corner.name))?;
    Ok(Evaluation {
        corner: corner.name.clone(),
        ron_n_ohm: ron_n(settled.vout_v)?,
        ron_p_ohm: ron_p(settled.vout_v)?,
        gate_fall_s: settled.gate_fall_s,
        gate_rise_s: settled.gate_rise_s,
        settled,
    })
}

/// The driver chain of a swp width, designed at the typical corner's vdd.
pub fn design_chain(spec: &Spec, typical: &Corner, devices: &CornerDevices, pmos_w_um: f64, stages: u32) -> Result<Chain> {
    let v = typical.vdd_v;
    let c_load = devices.switch_p.gate_charge(pmos_w_um, v)? / v;
    let c_inv = (devices.drive.nmos.gate_charge(1.0, v)? + devices.drive.pmos.gate_charge(spec.drv.pmos_per_nmos, v)?) / v;
    Ok(drive::chain(&spec.drv, stages, c_load, c_inv))
}

// CHOICE

/// One point of the search with its figures at each corner and at the worst one.
#[derive(Clone, Debug)]
pub struct Candidate {
    pub sizes: Sizes,
    pub pce_pct: Vec<f64>,
    pub vce: Vec<f64>,
    pub worst_pce_pct: f64,
    pub worst_vce: f64,
}

impl Candidate {
    pub fn new(sizes: Sizes, pce_pct: Vec<f64>, vce: Vec<f64>) -> Candidate {
        let worst_pce_pct = pce_pct.iter().copied().fold(f64::INFINITY, f64::min);
        let worst_vce = vce.iter().copied().fold(f64::INFINITY, f64::min);
        Candidate { sizes, pce_pct, vce, worst_pce_pct, worst_vce }
    }
}

/// The index of the chosen candidate: among those that keep VCE at vce_min, the narrowest (swn
/// and swp widths together, then fewer driver stages) whose worst PCE lies within tolerance of the best.
/// None when no candidate keeps VCE.
pub fn pick(candidates: &[Candidate], vce_min: f64, tolerance_pts: f64) -> Option<usize> {
    let feasible: Vec<usize> = (0..candidates.len()).filter(|&k| candidates[k].worst_vce >= vce_min).collect();
    let best = feasible.iter().map(|&k| candidates[k].worst_pce_pct).fold(f64::NEG_INFINITY, f64::max);
    feasible
        .into_iter()
        .filter(|&k| candidates[k].worst_pce_pct >= best - tolerance_pts)
        .min_by(|&a, &b| {
            let (x, y) = (&candidates[a], &candidates[b]);
            let width = |c: &Candidate| 2.0 * c.sizes.nmos_w_um + 2.0 * c.sizes.pmos_w_um;
            width(x)
                .total_cmp(&width(y))
                .then(x.sizes.stages.cmp(&y.sizes.stages))
                .then(y.worst_pce_pct.total_cmp(&x.worst_pce_pct))
        })
}

/// Names of the ranges whose end the best candidate sits at, with the end, so that a designer
/// sees where PCE still rises.
pub fn range_ends(spec: &Spec, best: &Sizes) -> Vec<String> {
    let mut notes = Vec::new();
    for (name, value, [low, high]) in [
        ("switch.nmos_w_um", best.nmos_w_um, spec.switch.nmos_w_um),
        ("switch.pmos_w_um", best.pmos_w_um, spec.switch.pmos_w_um),
    ] {
        if low == high {
            continue;
        }
        if (value - low).abs() < 1e-9 {
            notes.push(format!("the best worst-corner PCE lies at the lower end of {name} ({low})"));
        } else if (value - high).abs() < 1e-9 {
            notes.push(format!("the best worst-corner PCE lies at the upper end of {name} ({high})"));
        }
    }
    notes
}

/// The result of size: the chosen sizes with the model's figures at each corner.
pub struct Sizing {
    pub corners: Vec<Corner>,
    pub sizes: Sizes,
    pub chain: Chain,
    pub evaluations: Vec<Evaluation>,
    /// The same sizes with ideal edges, which gives the timing loss
    pub ideal: Vec<Evaluation>,
    /// The same sizes with each swn device at half width
    pub halved_nmos: Vec<Evaluation>,
    /// The same sizes and driver with each swp at half width
    pub halved_pmos: Vec<Evaluation>,
    /// Reverse charge against a late turn-off (the turn-on as settled), at each corner: (late by in ns, qrev %)
    pub late_off: Vec<Vec<(f64, f64)>>,
    pub best: Candidate,
    pub notes: Vec<String>,
    /// Every point searched, in the order of the search
    pub candidates: Vec<Candidate>,
    /// The control, sized at these operating points
    pub control: Option<control::ControlSizing>,
}

/// Searches the ranges of the spec at every corner and returns the choice.
/// The control's current from VOUT that the budget allows, at every corner.
pub fn budget_control(spec: &Spec, corners: &[Corner]) -> Vec<f64> {
    corners.iter().map(|_| (spec.budget.vdda_ua + spec.budget.logic_ua) * 1e-6).collect()
}

/// Searches the ranges of the spec at every corner, with the control drawing control_a from
/// VOUT at each, and returns the choice.
pub fn size(spec: &Spec, corners: &[Corner], devices: &[CornerDevices], control_a: &[f64]) -> Result<Sizing> {
    if control_a.len() != corners.len() {
        bail!("{} control currents for {} corners", control_a.len(), corners.len());
    }
    let typical = corners
        .iter()
        .position(|c| c.process == "tt")
        .context("the limits file has no tt corner, where the driver is designed")?;
    let edges = Edges { on_late_s: spec.model.turn_on_late_ns * 1e-9, off_late_s: spec.model.turn_off_late_ns * 1e-9 };

    // The drivers that keep the taper, then every swn width with each, searched on all cores
    let mut chains = Vec::new();
    for &pmos_w_um in &spec.switch.widths(spec.switch.pmos_w_um) {
        for &stages in &spec.drv.stages {
            let chain = design_chain(spec, &corners[typical], &devices[typical], pmos_w_um, stages)?;
            if chain.taper >= spec::TAPER_MIN {
                chains.push((pmos_w_um, stages, chain));
            }
        }
    }
    let mut grid = Vec::new();
    for &nmos_w_um in &spec.switch.widths(spec.switch.nmos_w_um) {
        for (pmos_w_um, stages, chain) in &chains {
            grid.push((Sizes { nmos_w_um, pmos_w_um: *pmos_w_um, stages: *stages }, chain));
        }
    }
    if grid.is_empty() {
        bail!("no swp width in the range gives a driver of the listed stage counts with a taper of {} or more", spec::TAPER_MIN);
    }
    let jobs = std::thread::available_parallelism().map_or(1, |n| n.get()).min(grid.len());
    let chunk = grid.len().div_ceil(jobs);
    let results: Vec<Result<Vec<Candidate>>> = std::thread::scope(|scope| {
        let handles: Vec<_> = grid
            .chunks(chunk)
            .map(|part| {
                scope.spawn(move || {
                    part.iter()
                        .map(|(sizes, chain)| {
                            let mut pce = Vec::new();
                            let mut vce = Vec::new();
                            for ((corner, d), &control) in corners.iter().zip(devices).zip(control_a) {
                                let e = evaluate(spec, corner, d, sizes, chain, edges, control)?;
                                pce.push(e.settled.pce_pct);
                                vce.push(e.settled.vce);
                            }
                            Ok(Candidate::new(*sizes, pce, vce))
                        })
                        .collect()
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().expect("a search thread panicked")).collect()
    });
    let mut candidates = Vec::new();
    for part in results {
        candidates.extend(part?);
    }

    let Some(chosen) = pick(&candidates, spec.model.vce_min, spec.model.pce_tolerance_pts) else {
        let best = candidates.iter().max_by(|a, b| a.worst_vce.total_cmp(&b.worst_vce)).context("no size was searched")?;
        bail!(
            "no size in the ranges keeps VCE at {} or more at every corner; the best is {:.4} at swn {} um, swp {} um, {} driver stages",
            spec.model.vce_min,
            best.worst_vce,
            best.sizes.nmos_w_um,
            best.sizes.pmos_w_um,
            best.sizes.stages
        );
    };
    let best = pick(&candidates, spec.model.vce_min, 0.0).map(|k| candidates[k].clone()).expect("a feasible point exists");
    let sizes = candidates[chosen].sizes;
    let chain = grid[chosen].1.clone();
    let halved = Sizes { nmos_w_um: sizes.nmos_w_um / 2.0, ..sizes };
    let halved_p = Sizes { pmos_w_um: sizes.pmos_w_um / 2.0, ..sizes };

    let mut evaluations = Vec::new();
    let mut ideal = Vec::new();
    let mut halved_nmos = Vec::new();
    let mut halved_pmos = Vec::new();
    let mut late_off = Vec::new();
    for ((corner, t), &control) in corners.iter().zip(devices).zip(control_a) {
        evaluations.push(evaluate(spec, corner, t, &sizes, &chain, edges, control)?);
        ideal.push(evaluate(spec, corner, t, &sizes, &chain, Edges::IDEAL, control)?);
        halved_nmos.push(evaluate(spec, corner, t, &halved, &chain, edges, control)?);
        halved_pmos.push(evaluate(spec, corner, t, &halved_p, &chain, edges, control)?);
        let mut points = Vec::new();
        for late_ns in [0.04, 0.08, 0.16] {
            let late = Edges { off_late_s: late_ns * 1e-9, ..edges };
            points.push((late_ns, evaluate(spec, corner, t, &sizes, &chain, late, control)?.settled.qrev_pct));
        }
        late_off.push(points);
    }
    Ok(Sizing {
        corners: corners.to_vec(),
        sizes,
        chain,
        evaluations,
        ideal,
        halved_nmos,
        halved_pmos,
        late_off,
        notes: range_ends(spec, &best.sizes),
        best,
        candidates,
        control: None,
    })
}

// THE SIZED CIRCUIT

/// swn, swp and drv at the chosen sizes, and the control's cells when it was sized.
pub fn design(spec: &Spec, sizes: &Sizes, chain: &Chain, control: Option<&control::ControlChoice>, predictions: Vec<Prediction>) -> Result<Design> {
    let s = &spec.switch;
    let port = |name: &str, direction| Port { name: name.into(), direction };
    let mos = |name: &str, kind: DeviceKind, w_um: f64, l_um: f64, [d, g, src, b]: [&str; 4]| -> Result<Device> {
        let facts = kit::device(kind.model())?;
        let ng = spec::fingers(w_um, s.finger_w_max_um, facts.min_w_um)
            .with_context(|| format!("{name}: {w_um} um splits into no fingers on the kit's grid"))?;
        Ok(Device {
            name: name.into(),
            kind,
            w_um,
            l_um,
            ng,
            nets: MosNets { d: d.into(), g: g.into(), s: src.into(), b: b.into() },
        })
    };

    let swn = Cell {
        name: "swn".into(),
        ports: vec![port("RFP", Direction::Inout), port("RFN", Direction::Inout), port("VSS", Direction::Inout)],
        devices: vec![
            mos("MNP", DeviceKind::HvNmos, sizes.nmos_w_um, s.nmos_l_um, ["RFP", "RFN", "VSS", "VSS"])?,
            mos("MNN", DeviceKind::HvNmos, sizes.nmos_w_um, s.nmos_l_um, ["RFN", "RFP", "VSS", "VSS"])?,
        ],
        resistors: Vec::new(),
        capacitors: Vec::new(),
        instances: Vec::new(),
        rings: vec![Ring { kind: TieKind::Ptap, net: "VSS".into(), encloses: vec!["MNP".into(), "MNN".into()] }],
        drawn: true,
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
        devices: vec![mos("MP", DeviceKind::HvPmos, sizes.pmos_w_um, s.pmos_l_um, ["LEG", "G", "VOUT", "VOUT"])?],
        resistors: Vec::new(),
        capacitors: Vec::new(),
        instances: Vec::new(),
        rings: vec![
            Ring { kind: TieKind::Ntap, net: "VOUT".into(), encloses: vec!["MP".into()] },
            Ring { kind: TieKind::Ptap, net: "VSS".into(), encloses: vec!["MP".into()] },
        ],
        drawn: true,
    };

    // The last stage's input is a port, GB, which clocks the flags one stage ahead of the gate
    let count = chain.stages.len();
    if count < 3 {
        bail!("drv has {count} stages; the flags are clocked from the input of its last stage, so it needs 3 or more");
    }
    let node = |k: usize| if k + 1 == count { "GB".to_string() } else { format!("N{k}") };
    let mut devices = Vec::new();
    for (k, stage) in chain.stages.iter().enumerate() {
        let input = if k == 0 { "IN".to_string() } else { node(k) };
        let output = if k + 1 == count { "G".to_string() } else { node(k + 1) };
        let n = k + 1;
        devices.push(mos(&format!("MN{n}"), DeviceKind::HvNmos, stage.nmos_w_um, spec.drv.nmos_l_um, [&output, &input, "VSS", "VSS"])?);
        devices.push(mos(&format!("MP{n}"), DeviceKind::HvPmos, stage.pmos_w_um, spec.drv.pmos_l_um, [&output, &input, "VDDD", "VDDD"])?);
    }
    let drv = Cell {
        name: "drv".into(),
        ports: vec![
            port("IN", Direction::Input),
            port("G", Direction::Output),
            port("GB", Direction::Output),
            port("VDDD", Direction::Inout),
            port("VSS", Direction::Inout),
        ],
        devices,
        resistors: Vec::new(),
        capacitors: Vec::new(),
        instances: Vec::new(),
        rings: Vec::new(),
        drawn: false,
    };

    let mut cells = vec![swn, swp, drv];
    if let Some(choice) = control {
        cells.extend(cells::control_cells(spec, choice)?);
    }
    let design = Design {
        block: spec.block.clone(),
        kit: KIT_NAME.into(),
        cells,
        predictions,
    };
    design.check()?;
    Ok(design)
}
