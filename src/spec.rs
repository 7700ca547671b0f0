use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::kit;

/// Design choices of a block: lengths, ranges and budgets. powrix size picks the sizes.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub block: String,
    pub kit: String,
    /// The locked limits file whose corners and operating point size works at
    pub limits: PathBuf,
    pub switch: SwitchSpec,
    pub drv: DrvSpec,
    pub model: ModelSpec,
    pub budget: Budget,
    pub bias: BiasSpec,
    pub cmp: CmpSpec,
    pub dly: DlySpec,
    pub flag: FlagSpec,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SwitchSpec {
    pub nmos_l_um: f64,
    pub pmos_l_um: f64,
    /// Widest gate finger drawn
    pub finger_w_max_um: f64,
    /// Range of the total width of each swn device, searched in w_step_um
    pub nmos_w_um: [f64; 2],
    /// Range of the total width of swp
    pub pmos_w_um: [f64; 2],
    pub w_step_um: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DrvSpec {
    pub nmos_l_um: f64,
    pub pmos_l_um: f64,
    /// PMOS width over NMOS width in every stage
    pub pmos_per_nmos: f64,
    /// NMOS of the first stage, which the pulse gate drives
    pub first_nmos_w_um: f64,
    /// Odd stage counts that size tries, each giving equal steps from the first stage to the gate
    pub stages: Vec<u32>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ModelSpec {
    /// Output decoupling on VCAP
    pub decap_pf: f64,
    /// Where the search settles each swp gate edge against the leg's crossing of VOUT, positive
    /// when the edge comes after the crossing
    pub turn_on_late_ns: f64,
    pub turn_off_late_ns: f64,
    /// VCE that every CI corner must keep
    pub vce_min: f64,
    /// Narrower switches within this many points of the best worst-corner PCE are preferred
    pub pce_tolerance_pts: f64,
}

/// The self-biased reference: an NMOS pair of width ratio `ratio` with an rppd in the wide
/// device's source, over a 1:1 PMOS mirror. One unit is the current of the NMOS of nmos_w_um by
/// nmos_l_um, or of the PMOS of pmos_w_um by pmos_l_um, on the bias lines.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BiasSpec {
    pub nmos_w_um: f64,
    pub nmos_l_um: f64,
    pub pmos_w_um: f64,
    pub pmos_l_um: f64,
    pub ratio: f64,
    pub rppd_w_um: f64,
    /// size picks the rppd length in this range, in rppd_step_um, for unit_ua at the typical corner
    pub rppd_l_um: [f64; 2],
    pub rppd_step_um: f64,
    pub unit_ua: f64,
    /// The lowest VDDA at which the reference must run: the passive level of a cold start
    pub passive_v: f64,
}

/// The common-gate comparator: a reference PMOS (diode) and a signal PMOS `ratio` times wider
/// with its source on the leg, each over an NMOS sink on the bias line, and an output inverter.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CmpSpec {
    pub pair_l_um: f64,
    /// Finger of the pair and of its dummies, so that the pair can be drawn in common centroid
    pub finger_w_um: f64,
    pub reference_fingers: u32,
    pub ratio: u32,
    /// Sink of the reference branch, in bias units
    pub reference_units: f64,
    /// Sinks of the signal branch that size tries, in bias units; it takes the least that meets the delay
    pub signal_units: Vec<f64>,
    /// Side of the cap_cmim that holds the common gate to VDDA
    pub gate_cap_um: f64,
    /// Overdrive above the trip point at which the delay is held and predicted
    pub overdrive_mv: f64,
    /// The comparator must decide within this share of its leg's conduction less the drv's turn-off edge
    pub window_share: f64,
    /// and release within this share of the time from its leg's fall below VOUT to the other leg's rise above it
    pub release_share: f64,
    pub inverter_nmos_w_um: f64,
    pub inverter_pmos_w_um: f64,
}

/// One leg's delay lines: a t_d line starved on both edges and a t_pw line starved on its rising
/// edge, each with a binary array of PMOS capacitors switched by the code bits, and the half
/// latch and the pulse gate.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DlySpec {
    pub bits: u32,
    /// Starving currents in bias units: the t_d rise and fall and the t_pw rise
    pub td_units: f64,
    pub td_fall_units: f64,
    pub pw_units: f64,
    pub td_cap_w_um: f64,
    pub td_cap_l_um: f64,
    pub pw_cap_w_um: f64,
    pub pw_cap_l_um: f64,
    /// size picks the always-on capacitor of each line in this range, in fixed_step_um
    pub td_fixed_w_um: [f64; 2],
    pub pw_fixed_w_um: [f64; 2],
    pub fixed_step_um: f64,
    /// Latch, pulse gate and the inverter after the t_d line: NMOS and PMOS widths
    pub latch_w_um: [f64; 2],
    pub gate_w_um: [f64; 2],
    pub inverter_w_um: [f64; 2],
    pub step_max_ns: f64,
    /// Codes that the settled code of every corner keeps from each end of the range
    pub spare_codes: u32,
}

/// One leg's two StrongARM latches, the two inverters that clock them and the latches' output
/// stages: NMOS and PMOS widths where a pair is given, all at the kit's shortest lengths.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlagSpec {
    /// Inverter from the input of the driver's last stage to the FOFF clock
    pub clock_first_w_um: [f64; 2],
    /// Inverter from the FOFF clock to the FON clock
    pub clock_second_w_um: [f64; 2],
    pub tail_w_um: f64,
    pub pair_w_um: f64,
    pub latch_w_um: [f64; 2],
    pub reset_w_um: f64,
    /// The PMOS that joins the FON latch's inner nodes while it waits (FOFF's are precharged by two
    /// of reset_w_um)
    pub equalise_w_um: f64,
    /// Inverter from each latch output to its pin, or to a dummy node on the other output
    pub stage_w_um: [f64; 2],
    /// The flags get an enable if they cost more than this share of the input power, in points
    pub enable_above_pts: f64,
}

/// Shares of the input power, and the control's currents, that the power path may count on.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    /// Switch path and swp gate drive together, % of the input power at the worst corner
    pub switch_and_drive_pct: f64,
    /// Reverse charge and late or early edges, % of the input power
    pub timing_pct: f64,
    /// Bias, comparators and delay-line currents from VDDA
    pub vdda_ua: f64,
    /// Latches, pulse gates, delay lines and flags from VDDD, beside the gate drive
    pub logic_ua: f64,
}

/// The lowest finger count at or above w / finger_w_max whose fingers lie on the kit's grid and
/// are no narrower than min_w; None if there is none below a hundred fingers.
pub fn fingers(w_um: f64, finger_w_max_um: f64, min_w_um: f64) -> Option<u32> {
    let first = (w_um / finger_w_max_um - 1e-9).ceil().max(1.0) as u32;
    (first..first + 100)
        .take_while(|&ng| w_um / f64::from(ng) >= min_w_um - 1e-9)
        .find(|&ng| on_grid(w_um / f64::from(ng)))
}

impl SwitchSpec {
    /// Widths of a range in steps of w_step_um, both ends included.
    pub fn widths(&self, range: [f64; 2]) -> Vec<f64> {
        steps(range, self.w_step_um)
    }
}

/// Values from low to high in steps of step, both ends included, each rounded to 1e-6 of a unit so
/// that 0.0 + 3 x 0.1 is written as 0.3 and not as 0.30000000000000004.
pub fn steps([low, high]: [f64; 2], step: f64) -> Vec<f64> {
    let count = ((high - low) / step + 1e-9).floor() as usize;
    (0..=count).map(|k| ((low + k as f64 * step) * 1e6).round() / 1e6).collect()
}

/// The smallest taper that the driver may use: a stage drives at least four times its own input.
pub const TAPER_MIN: f64 = 4.0;
/// The farthest a modelled edge may lie from its crossing, a seventh of the carrier period.
pub const EDGE_LATE_MAX_NS: f64 = 1.0;
/// The most stages that a driver may have.
pub const STAGES_MAX: u32 = 9;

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
        let nmos = kit::device("sg13_hv_nmos")?;
        let pmos = kit::device("sg13_hv_pmos")?;
        if !s.finger_w_max_um.is_finite() || s.finger_w_max_um < nmos.min_w_um.max(pmos.min_w_um) {
            bail!("finger_w_max_um = {} um is below the minimum device width", s.finger_w_max_um);
        }
        positive("switch.w_step_um", s.w_step_um)?;
        if !on_grid(s.w_step_um) {
            bail!("switch.w_step_um = {} um is off the kit's {} um grid", s.w_step_um, kit::rules::GRID_UM);
        }
        for (what, facts, l, range) in [
            ("switch.nmos", nmos, s.nmos_l_um, s.nmos_w_um),
            ("switch.pmos", pmos, s.pmos_l_um, s.pmos_w_um),
        ] {
            length(what, facts, l)?;
            let [low, high] = range;
            if !(low.is_finite() && high.is_finite()) || low > high {
                bail!("{what}_w_um = [{low}, {high}] is not a range from low to high");
            }
            if low < facts.min_w_um - 1e-9 {
                bail!("{}: {what}_w_um starts at {low} um, below the kit's minimum of {} um", facts.model, facts.min_w_um);
            }
            if !on_grid(low) {
                bail!("{what}_w_um starts at {low} um, off the kit's {} um grid", kit::rules::GRID_UM);
            }
        }

        let d = &self.drv;
        length("drv.nmos", nmos, d.nmos_l_um)?;
        length("drv.pmos", pmos, d.pmos_l_um)?;
        positive("drv.pmos_per_nmos", d.pmos_per_nmos)?;
        if !d.first_nmos_w_um.is_finite() || d.first_nmos_w_um < nmos.min_w_um - 1e-9 {
            bail!("drv.first_nmos_w_um = {} um is below the kit's minimum of {} um", d.first_nmos_w_um, nmos.min_w_um);
        }
        if d.first_nmos_w_um * d.pmos_per_nmos < pmos.min_w_um - 1e-9 {
            bail!("drv: a first stage of {} um NMOS gives a PMOS below the kit's minimum of {} um", d.first_nmos_w_um, pmos.min_w_um);
        }
        if d.stages.is_empty() {
            bail!("drv.stages names no stage count");
        }
        for &n in &d.stages {
            if n % 2 == 0 || n > STAGES_MAX {
                bail!("drv.stages holds {n}; the driver must invert, so each count must be odd and at most {STAGES_MAX}");
            }
            if n < 3 {
                bail!("drv.stages holds {n}; the flags are clocked from the input of the driver's last stage, which a driver of one stage does not have, so each count must be 3 or more");
            }
        }

        let m = &self.model;
        positive("model.decap_pf", m.decap_pf)?;
        for (what, value) in [("model.turn_on_late_ns", m.turn_on_late_ns), ("model.turn_off_late_ns", m.turn_off_late_ns)] {
            if !(value.is_finite() && value.abs() <= EDGE_LATE_MAX_NS) {
                bail!("{what} = {value} must lie within {EDGE_LATE_MAX_NS} ns of the crossing");
            }
        }
        if !(m.vce_min > 0.0 && m.vce_min < 1.0) {
            bail!("model.vce_min = {} must lie between 0 and 1", m.vce_min);
        }
        if !(m.pce_tolerance_pts.is_finite() && m.pce_tolerance_pts >= 0.0) {
            bail!("model.pce_tolerance_pts = {} must be zero or more", m.pce_tolerance_pts);
        }

        let b = &self.bias;
        for (what, facts, w, l) in [("bias.nmos", nmos, b.nmos_w_um, b.nmos_l_um), ("bias.pmos", pmos, b.pmos_w_um, b.pmos_l_um)] {
            length(what, facts, l)?;
            width(what, facts, w)?;
        }
        if !(b.ratio.is_finite() && b.ratio > 1.0) {
            bail!("bias.ratio = {} must be above 1", b.ratio);
        }
        if !(b.rppd_w_um.is_finite() && b.rppd_w_um >= kit::rppd::MIN_W_UM - 1e-9 && on_grid(b.rppd_w_um)) {
            bail!("bias.rppd_w_um = {} um must be on the grid and at least the kit's {} um", b.rppd_w_um, kit::rppd::MIN_W_UM);
        }
        range("bias.rppd_l_um", b.rppd_l_um)?;
        positive("bias.rppd_step_um", b.rppd_step_um)?;
        positive("bias.unit_ua", b.unit_ua)?;
        positive("bias.passive_v", b.passive_v)?;

        let c = &self.cmp;
        length("cmp.pair", pmos, c.pair_l_um)?;
        width("cmp.finger", pmos, c.finger_w_um)?;
        width("cmp.inverter_nmos", nmos, c.inverter_nmos_w_um)?;
        width("cmp.inverter_pmos", pmos, c.inverter_pmos_w_um)?;
        if c.reference_fingers == 0 || c.ratio == 0 {
            bail!("cmp.reference_fingers and cmp.ratio must be 1 or more");
        }
        positive("cmp.reference_units", c.reference_units)?;
        if c.signal_units.is_empty() || c.signal_units.iter().any(|u| !(u.is_finite() && *u > 0.0)) {
            bail!("cmp.signal_units must list sinks above zero");
        }
        positive("cmp.gate_cap_um", c.gate_cap_um)?;
        positive("cmp.overdrive_mv", c.overdrive_mv)?;
        for (what, share) in [("cmp.window_share", c.window_share), ("cmp.release_share", c.release_share)] {
            if !(share > 0.0 && share <= 1.0) {
                bail!("{what} = {share} must lie above 0 and at most 1");
            }
        }

        let d = &self.dly;
        if !(1..=8).contains(&d.bits) {
            bail!("dly.bits = {} must lie from 1 to 8", d.bits);
        }
        for (what, value) in [("dly.td_units", d.td_units), ("dly.td_fall_units", d.td_fall_units), ("dly.pw_units", d.pw_units)] {
            positive(what, value)?;
        }
        width("dly.td_cap", pmos, d.td_cap_w_um)?;
        width("dly.pw_cap", pmos, d.pw_cap_w_um)?;
        length("dly.td_cap", pmos, d.td_cap_l_um)?;
        length("dly.pw_cap", pmos, d.pw_cap_l_um)?;
        for (what, r) in [("dly.td_fixed_w_um", d.td_fixed_w_um), ("dly.pw_fixed_w_um", d.pw_fixed_w_um)] {
            range(what, r)?;
            if r[0] < 0.0 {
                bail!("{what} starts below zero");
            }
        }
        positive("dly.fixed_step_um", d.fixed_step_um)?;
        for (what, [n, p]) in [("dly.latch_w_um", d.latch_w_um), ("dly.gate_w_um", d.gate_w_um), ("dly.inverter_w_um", d.inverter_w_um)] {
            width(what, nmos, n)?;
            width(what, pmos, p)?;
        }
        positive("dly.step_max_ns", d.step_max_ns)?;
        if 2 * d.spare_codes + 1 > (1 << d.bits) {
            bail!("dly.spare_codes = {} leaves no code of {} bits", d.spare_codes, d.bits);
        }

        let f = &self.flag;
        for (what, facts, w) in [
            ("flag.clock_first nmos", nmos, f.clock_first_w_um[0]),
            ("flag.clock_first pmos", pmos, f.clock_first_w_um[1]),
            ("flag.clock_second nmos", nmos, f.clock_second_w_um[0]),
            ("flag.clock_second pmos", pmos, f.clock_second_w_um[1]),
            ("flag.stage nmos", nmos, f.stage_w_um[0]),
            ("flag.stage pmos", pmos, f.stage_w_um[1]),
            ("flag.tail", nmos, f.tail_w_um),
            ("flag.pair", nmos, f.pair_w_um),
            ("flag.latch nmos", nmos, f.latch_w_um[0]),
            ("flag.latch pmos", pmos, f.latch_w_um[1]),
            ("flag.reset", pmos, f.reset_w_um),
            ("flag.equalise", pmos, f.equalise_w_um),
        ] {
            width(what, facts, w)?;
        }
        positive("flag.enable_above_pts", f.enable_above_pts)?;

        let b = &self.budget;
        for (what, value) in [
            ("budget.switch_and_drive_pct", b.switch_and_drive_pct),
            ("budget.timing_pct", b.timing_pct),
            ("budget.vdda_ua", b.vdda_ua),
            ("budget.logic_ua", b.logic_ua),
        ] {
            if !(value.is_finite() && value >= 0.0) {
                bail!("{what} = {value} must be zero or more");
            }
        }
        Ok(())
    }
}

fn positive(what: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{what} = {value} must be above zero");
    }
    Ok(())
}

/// A device width at or above the kit's minimum and on its grid.
fn width(what: &str, facts: &kit::DeviceFacts, w_um: f64) -> Result<()> {
    if !w_um.is_finite() || w_um < facts.min_w_um - 1e-9 {
        bail!("{}: {what} width {w_um} um is below the kit's minimum of {} um", facts.model, facts.min_w_um);
    }
    if !on_grid(w_um) {
        bail!("{}: {what} width {w_um} um is off the kit's {} um grid", facts.model, kit::rules::GRID_UM);
    }
    Ok(())
}

fn range(what: &str, [low, high]: [f64; 2]) -> Result<()> {
    if !(low.is_finite() && high.is_finite() && low <= high) {
        bail!("{what} = [{low}, {high}] is not a range from low to high");
    }
    Ok(())
}

/// A channel length at or above the kit's minimum and on its grid.
fn length(what: &str, facts: &kit::DeviceFacts, l_um: f64) -> Result<()> {
    if !l_um.is_finite() || l_um < facts.min_l_um - 1e-9 {
        bail!("{}: {what}_l_um = {l_um} um is below the kit's minimum of {} um", facts.model, facts.min_l_um);
    }
    // The PCell draws broken devices off the grid
    if !on_grid(l_um) {
        bail!("{}: {what}_l_um = {l_um} um is off the kit's {} um grid", facts.model, kit::rules::GRID_UM);
    }
    Ok(())
}

/// True when a length in um is a whole number of grid steps.
pub fn on_grid(um: f64) -> bool {
    let steps = um / kit::rules::GRID_UM;
    (steps - steps.round()).abs() < 1e-6
}
