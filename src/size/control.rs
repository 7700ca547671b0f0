use anyhow::{bail, Context, Result};

use super::drive::Chain;
use super::switch::Mos;
use super::{Corner, CornerTables};
use crate::kit;
use crate::spec::{BiasSpec, DlySpec, Spec};

/// Lengths in the tables of the logic devices: the kit's shortest.
pub const LOGIC_NMOS_L_UM: f64 = 0.45;
pub const LOGIC_PMOS_L_UM: f64 = 0.40;
/// The switches between each line's starving devices and its node
pub const SWITCH_PMOS_W_UM: f64 = 0.6;
pub const SWITCH_NMOS_W_UM: f64 = 0.3;

/// The control's devices at one corner, from the tables in 1 um fingers.
pub struct ControlDevices {
    pub bias_n: Mos,
    pub bias_p: Mos,
    pub pair: Mos,
    pub logic_n: Mos,
    pub logic_p: Mos,
    pub td_cap: Mos,
    pub pw_cap: Mos,
}

impl ControlDevices {
    pub fn new(spec: &Spec, corner: &Corner, tables: &CornerTables) -> Result<ControlDevices> {
        let at = |table: &crate::tables::lookup::Table, l_um: f64| Mos::new(table, &corner.process, l_um).with_context(|| format!("corner {}", corner.name));
        Ok(ControlDevices {
            bias_n: at(&tables.nmos, spec.bias.nmos_l_um)?,
            bias_p: at(&tables.pmos, spec.bias.pmos_l_um)?,
            pair: at(&tables.pmos, spec.cmp.pair_l_um)?,
            logic_n: at(&tables.nmos, LOGIC_NMOS_L_UM)?,
            logic_p: at(&tables.pmos, LOGIC_PMOS_L_UM)?,
            td_cap: at(&tables.pmos, spec.dly.td_cap_l_um)?,
            pw_cap: at(&tables.pmos, spec.dly.pw_cap_l_um)?,
        })
    }

    /// The input of an inverter of NMOS wn and PMOS wp at which both carry the same current,
    /// each with half the supply across it.
    pub fn threshold(&self, wn_um: f64, wp_um: f64, v: f64) -> Result<f64> {
        let (mut low, mut high) = (0.0, v);
        for _ in 0..50 {
            let mid = 0.5 * (low + high);
            if self.logic_n.id(wn_um, mid, v / 2.0)? > self.logic_p.id(wp_um, v - mid, v / 2.0)? {
                high = mid;
            } else {
                low = mid;
            }
        }
        Ok(0.5 * (low + high))
    }

    /// Input capacitance of an inverter or gate input of NMOS wn and PMOS wp.
    pub fn input_c(&self, wn_um: f64, wp_um: f64, v: f64) -> Result<f64> {
        Ok(self.logic_n.cgg(wn_um, v / 2.0)? + self.logic_p.cgg(wp_um, v / 2.0)?)
    }

    /// Drain junctions of an output node with NMOS wn and PMOS wp on it, over a swing of v.
    pub fn output_c(&self, wn_um: f64, wp_um: f64, v: f64) -> Result<f64> {
        Ok(self.logic_n.cjd(wn_um, v)? + self.logic_p.cjd(wp_um, v)?)
    }
}

/// Time for a device that carries i_sat at full drive to move a node of c by half of v: half
/// the swing at the mean of the saturation current and the current at half the swing.
pub fn gate_delay(mos: &Mos, w_um: f64, c_f: f64, v: f64) -> Result<f64> {
    let i_full = mos.id(w_um, v, v)?;
    let i_half = mos.id(w_um, v, v / 2.0)?;
    Ok(c_f * (v / 2.0) / (0.5 * (i_full + i_half)))
}

/// Delay to the half swing of a gate output of c whose input ramps through the gate's threshold
/// at slope: the net current grows as gm times slope times t, so t = sqrt(c v / (gm slope)), with
/// gm the sum of both devices' at the threshold and half the supply across them.
pub fn ramp_delay(n: (&Mos, f64), p: (&Mos, f64), v_th: f64, c_f: f64, v: f64, slope_v_s: f64) -> Result<f64> {
    let h = 0.01;
    let gm = |mos: &Mos, w: f64, vgs: f64| -> Result<f64> { Ok((mos.id(w, vgs + h, v / 2.0)? - mos.id(w, vgs - h, v / 2.0)?) / (2.0 * h)) };
    let total = gm(n.0, n.1, v_th)? + gm(p.0, p.1, v - v_th)?;
    Ok((c_f * v / (total * slope_v_s)).sqrt())
}

// BIAS

/// The reference at one corner.
#[derive(Clone, Debug)]
pub struct Bias {
    /// Current of one unit, and of each branch of the reference
    pub unit_a: f64,
    pub rppd_ohm: f64,
    pub vbn_v: f64,
    pub vbp_v: f64,
}

impl Bias {
    /// Current into VDDA: both branches of the reference (the start-up leak is left out).
    pub fn vdda_a(&self) -> f64 {
        2.0 * self.unit_a
    }
}

/// Solves the reference: VGS of the narrow NMOS less VGS of the wide one equals I R, the wide
/// one's threshold raised by its source's I R above the bulk. Both branches carry the unit current through the 1:1 mirror.
pub fn bias(spec: &BiasSpec, corner: &Corner, d: &ControlDevices, rppd_l_um: f64, vdda_v: f64) -> Result<Bias> {
    let r = kit::rppd::ohm(&corner.res, spec.rppd_w_um, rppd_l_um, corner.temp_c)?;
    let f = |i: f64| -> Result<f64> {
        let narrow = d.bias_n.vgs_at(spec.nmos_w_um, i, 1.0)?;
        let wide = d.bias_n.vgs_at(spec.ratio * spec.nmos_w_um, i, 1.0)?;
        Ok(narrow - wide - (1.0 + kit::NMOS_HV_BODY_SLOPE) * i * r)
    };
    // Up to what the narrow device carries at 3 V
    let (mut low, mut high) = (1e-9_f64, d.bias_n.id(spec.nmos_w_um, 3.0, 1.0)?);
    if f(low)? <= 0.0 || f(high)? >= 0.0 {
        bail!("corner {}: the reference has no operating point between 1 nA and {high:e} A with rppd of {rppd_l_um} um", corner.name);
    }
    for _ in 0..80 {
        let mid = (low * high).sqrt();
        if f(mid)? > 0.0 {
            low = mid;
        } else {
            high = mid;
        }
    }
    let unit_a = (low * high).sqrt();
    let vbn_v = d.bias_n.vgs_at(spec.nmos_w_um, unit_a, 1.0)?;
    let vbp_v = vdda_v - d.bias_p.vgs_at(spec.pmos_w_um, unit_a, 1.0)?;
    Ok(Bias { unit_a, rppd_ohm: r, vbn_v, vbp_v })
}

/// The rppd length of the range whose unit current at the corner lies nearest to the spec's.
pub fn pick_rppd(spec: &BiasSpec, corner: &Corner, d: &ControlDevices, vdda_v: f64) -> Result<f64> {
    let mut best: Option<(f64, f64)> = None;
    for l in crate::spec::steps(spec.rppd_l_um, spec.rppd_step_um) {
        let miss = (bias(spec, corner, d, l, vdda_v)?.unit_a * 1e6 - spec.unit_ua).abs();
        if best.is_none_or(|(_, m)| miss < m) {
            best = Some((l, miss));
        }
    }
    best.map(|(l, _)| l).context("bias.rppd_l_um holds no length")
}

// COMPARATOR

/// How far below its trip point the signal device's gate capacitance begins to follow the leg.
pub const CONDUCTION_V: f64 = 0.2;

/// The comparator of one leg at one corner and sink.
#[derive(Clone, Debug)]
pub struct Comparator {
    pub signal_units: f64,
    pub i_ref_a: f64,
    pub i_sig_a: f64,
    /// Common-gate voltage below VDDA
    pub vsg_ref_v: f64,
    /// Leg voltage less VDDA where the signal device carries the sink's current (below zero)
    pub trip_v: f64,
    pub c_out_f: f64,
    pub v_switch_v: f64,
    pub vdda_v: f64,
    signal_w_um: f64,
    sink_w_um: f64,
    vbn_v: f64,
    pub inverter_delay_s: f64,
    /// Share of a rise of the leg that the signal device's gate capacitance couples onto the
    /// common gate, which its cap_cmim holds against VDDA
    pub coupling: f64,
}

impl Comparator {
    pub fn new(spec: &Spec, d: &ControlDevices, b: &Bias, signal_units: f64, vdda_v: f64) -> Result<Comparator> {
        let c = &spec.cmp;
        let reference_w = c.finger_w_um * f64::from(c.reference_fingers);
        let signal_w = reference_w * f64::from(c.ratio);
        let sink_w = signal_units * spec.bias.nmos_w_um;
        let i_ref = c.reference_units * b.unit_a;
        let i_sig = signal_units * b.unit_a;
        let vsg_ref = d.pair.vgs_at(reference_w, i_ref, 1.0)?;
        let vsg_trip = d.pair.vgs_at(signal_w, i_sig, 1.0)?;
        let v_switch = d.threshold(c.inverter_nmos_w_um, c.inverter_pmos_w_um, vdda_v)?;
        // The signal device's drain overlap is taken as large as its junction; the one-finger
        // sink's drain from its measured capacitance per um (the tables' drains are shared)
        let c_out = 2.0 * d.pair.cjd(signal_w, 1.0)?
            + kit::NMOS_HV_SINK_DRAIN_F_PER_UM * sink_w
            + d.input_c(c.inverter_nmos_w_um, c.inverter_pmos_w_um, vdda_v)?;

        // The output inverter drives one NAND input of the latch
        let load = d.input_c(spec.dly.latch_w_um[0], spec.dly.latch_w_um[1], vdda_v)? + d.output_c(c.inverter_nmos_w_um, c.inverter_pmos_w_um, vdda_v)?;
        let inverter_delay = gate_delay(&d.logic_n, c.inverter_nmos_w_um, load, vdda_v)?;
        let c_gs = d.pair.cgg(signal_w, vsg_trip)?;
        let c_gate = kit::CMIM_F_PER_UM2 * c.gate_cap_um * c.gate_cap_um + d.pair.cgg(reference_w, vsg_ref)?;
        let coupling = c_gs / (c_gs + c_gate);
        Ok(Comparator {
            signal_units,
            i_ref_a: i_ref,
            i_sig_a: i_sig,
            vsg_ref_v: vsg_ref,
            trip_v: vsg_trip - vsg_ref,
            c_out_f: c_out,
            v_switch_v: v_switch,
            vdda_v,
            signal_w_um: signal_w,
            sink_w_um: sink_w,
            vbn_v: b.vbn_v,
            inverter_delay_s: inverter_delay,
            coupling,
        })
    }

    /// Current into the output node with the leg od above the trip point and the node at v. The
    /// common gate has followed the leg's rise from where the signal device begins to conduct,
    /// taken as CONDUCTION_V below the trip point.
    pub fn net_a(&self, d: &ControlDevices, od_v: f64, v_out: f64) -> Result<f64> {
        let leg = self.vdda_v + self.trip_v + od_v;
        let gate = self.vdda_v - self.vsg_ref_v + self.coupling * (od_v + CONDUCTION_V);
        let i_signal = d.pair.id(self.signal_w_um, leg - gate, leg - v_out)?;
        let i_sink = d.bias_n.id(self.sink_w_um, self.vbn_v, v_out)?;
        Ok(i_signal - i_sink)
    }

    /// Delay from the leg steps to od above the trip point to the output's fall, the output node
    /// charged from 0 V to the inverter's threshold (C dV / I in 100 slices).
    pub fn delay_step(&self, d: &ControlDevices, od_v: f64) -> Result<f64> {
        let slices = 100;
        let dv = self.v_switch_v / slices as f64;
        let mut t = 0.0;
        for k in 0..slices {
            let i = self.net_a(d, od_v, (k as f64 + 0.5) * dv)?;
            if i <= 0.0 {
                bail!("the comparator does not decide {} mV above its trip point: its output stops at {:.2} V", 1e3 * od_v, k as f64 * dv);
            }
            t += self.c_out_f * dv / i;
        }
        Ok(t + self.inverter_delay_s)
    }

    /// Delay from the leg's crossing of the trip point, the leg rising at slope and held od_max
    /// above the trip point once it gets there (the switch clamps it), in 1 ps steps.
    pub fn delay_ramp(&self, d: &ControlDevices, slope_v_s: f64, od_max_v: f64) -> Result<f64> {
        let dt = 1e-12;
        let mut v = 0.0_f64;
        for k in 0..20_000 {
            let t = k as f64 * dt;
            let od = (slope_v_s * t).min(od_max_v);
            v = (v + self.net_a(d, od, v.max(0.0))? * dt / self.c_out_f).max(0.0);
            if v >= self.v_switch_v {
                return Ok(t + self.inverter_delay_s);
            }
        }
        bail!("the comparator does not decide within 20 ns of the leg's crossing of its trip point")
    }

    /// Current into VDDA with the leg below the trip point: the reference branch alone.
    pub fn vdda_a(&self) -> f64 {
        self.i_ref_a
    }
}

// DELAY LINES

/// One delay line at one corner: a node precharged to 0 V, which the starving current charges
/// up to the threshold of the gate it drives once its switch closes. The switch first shares the
/// charge of the starving device's drain (at VDDD) with the node, which the current then has no
/// need to supply. The node's capacitors of the code are engaged (S/D at VDDD) or not (S/D at 0 V).
/// The logic delays that the bench's figure holds, and the gate's own delay on the slow ramp,
/// are added.
#[derive(Clone, Debug)]
pub struct Line {
    pub i_a: f64,
    /// Node capacitance at code 0, and what each LSB adds
    pub c0_f: f64,
    pub c_lsb_f: f64,
    /// The starving device's drain, at VDDD until the switch closes, and the switch's drop at the end
    pub c_shared_f: f64,
    pub switch_drop_v: f64,
    /// Charge that the gate on the ramp kicks into the node as its own output swings (the pulse
    /// gate's PMOS on Z, whose channel follows P up)
    pub kick_c: f64,
    pub v_th_v: f64,
    pub vddd_v: f64,
    pub logic_s: f64,
    /// The gate on the ramp: its output capacitance and its transconductance sum at the threshold
    pub gate_c_f: f64,
    pub gate_gm_s: f64,
}

impl Line {
    fn ramp(&self, code: f64) -> f64 {
        let c = self.c0_f + code * self.c_lsb_f;
        let given = self.c_shared_f * (self.vddd_v - self.v_th_v - self.switch_drop_v) + self.kick_c;
        ((c * self.v_th_v - given) / self.i_a).max(0.0)
    }

    /// The gate's delay on the ramp, at the slope of the middle of the range.
    fn gate(&self) -> f64 {
        let slope = self.i_a / (self.c0_f + MID_CODE * self.c_lsb_f + self.c_shared_f);
        (self.gate_c_f * self.vddd_v / (self.gate_gm_s * slope)).sqrt()
    }

    pub fn delay(&self, code: f64) -> f64 {
        self.logic_s + self.ramp(code) + self.gate()
    }

    /// What one LSB adds: its capacitance times the threshold over the current.
    pub fn step(&self) -> f64 {
        self.c_lsb_f * self.v_th_v / self.i_a
    }
}

/// The middle of a 4-bit range, where the gate's delay on the ramp is taken.
const MID_CODE: f64 = 7.5;

/// Capacitance of a PMOS capacitor of width w on a node ramping from 0 to v_th, engaged or not.
fn cap(mos: &Mos, w_um: f64, vddd: f64, v_th: f64, engaged: bool) -> Result<f64> {
    if engaged {
        mos.cgg(w_um, vddd - v_th / 2.0)
    } else {
        Ok(kit::PMOS_CAP_OFF_SHARE * mos.cgg(w_um, 0.0)?)
    }
}

/// Drop across a line's PMOS switch, its gate at 0 V, carrying the starving current with
/// its source near VDDD: the |VDS| it needs, by bisection.
fn switch_drop(d: &ControlDevices, i_a: f64, vddd: f64) -> Result<f64> {
    let (mut low, mut high) = (0.0, vddd / 2.0);
    for _ in 0..40 {
        let mid = 0.5 * (low + high);
        if d.logic_p.id(SWITCH_PMOS_W_UM, vddd - mid, mid)? < i_a {
            low = mid;
        } else {
            high = mid;
        }
    }
    Ok(0.5 * (low + high))
}

/// Sum of both devices' transconductance of a gate input at its threshold, half the supply across them.
fn gate_gm(d: &ControlDevices, wn_um: f64, wp_um: f64, v_th: f64, v: f64) -> Result<f64> {
    let h = 0.01;
    let gm_n = (d.logic_n.id(wn_um, v_th + h, v / 2.0)? - d.logic_n.id(wn_um, v_th - h, v / 2.0)?) / (2.0 * h);
    let gm_p = (d.logic_p.id(wp_um, v - v_th + h, v / 2.0)? - d.logic_p.id(wp_um, v - v_th - h, v / 2.0)?) / (2.0 * h);
    Ok(gm_n + gm_p)
}

/// The t_d line: from the other half's Q rising, through this half's NAND, the ramp of X to the
/// inverter's threshold, the inverter and the pulse gate's rise. fixed_w_um is the always-on capacitor.
pub fn td_line(spec: &DlySpec, bias_spec: &crate::spec::BiasSpec, d: &ControlDevices, b: &Bias, fixed_w_um: f64, vddd: f64) -> Result<Line> {
    let [inv_n, inv_p] = spec.inverter_w_um;
    let [gate_n, gate_p] = spec.gate_w_um;
    let [latch_n, latch_p] = spec.latch_w_um;
    let v_th = d.threshold(inv_n, inv_p, vddd)?;
    let total_w = spec.td_cap_w_um * f64::from((1u32 << spec.bits) - 1);
    let c0 = cap(&d.td_cap, fixed_w_um, vddd, v_th, true)?
        + cap(&d.td_cap, total_w, vddd, v_th, false)?
        + d.input_c(inv_n, inv_p, vddd)?
        + d.output_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)?;
    let c_lsb = cap(&d.td_cap, spec.td_cap_w_um, vddd, v_th, true)? - cap(&d.td_cap, spec.td_cap_w_um, vddd, v_th, false)?;
    let c_shared = kit::PMOS_HV_STARVE_DRAIN_F_PER_UM * spec.td_units * bias_spec.pmos_w_um + d.logic_p.cjd(SWITCH_PMOS_W_UM, vddd)?;
    let switch_drop = switch_drop(d, spec.td_units * b.unit_a, vddd)?;

    // Q falls through the NAND's two NMOS in series, and loads the other NAND and this line's inputs
    let q_load = d.input_c(latch_n, latch_p, vddd)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)? + d.output_c(latch_n, 2.0 * latch_p, vddd)?;
    let nand = gate_delay(&d.logic_n, latch_n / 2.0, q_load, vddd)?;
    let xb_load = d.input_c(gate_n, gate_p, vddd)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)? + d.output_c(inv_n, inv_p, vddd)?;
    let p_load = d.input_c(0.5, 1.25, vddd)? + d.output_c(2.0 * gate_n, gate_p, vddd)?;
    let rise = gate_delay(&d.logic_p, gate_p / 2.0, p_load, vddd)?;
    Ok(Line {
        i_a: spec.td_units * b.unit_a,
        c0_f: c0,
        c_lsb_f: c_lsb,
        c_shared_f: c_shared,
        switch_drop_v: switch_drop,
        kick_c: 0.0,
        v_th_v: v_th,
        vddd_v: vddd,
        logic_s: nand + rise,
        gate_c_f: xb_load,
        gate_gm_s: gate_gm(d, inv_n, inv_p, v_th, vddd)?,
    })
}

/// The t_pw line: the ramp of Z from XB's fall to the pulse gate's threshold, where P falls; the
/// figure is P's high time, so the gate's rise on XB is taken off.
pub fn pw_line(spec: &DlySpec, bias_spec: &crate::spec::BiasSpec, d: &ControlDevices, b: &Bias, fixed_w_um: f64, vddd: f64) -> Result<Line> {
    let [gate_n, gate_p] = spec.gate_w_um;
    // Z drives one NMOS and one PMOS of a two-high stack
    let v_th = d.threshold(gate_n, gate_p / 2.0, vddd)?;
    let total_w = spec.pw_cap_w_um * f64::from((1u32 << spec.bits) - 1);
    let c0 = cap(&d.pw_cap, fixed_w_um, vddd, v_th, true)?
        + cap(&d.pw_cap, total_w, vddd, v_th, false)?
        + d.input_c(gate_n, gate_p, vddd)?
        + d.output_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)?;
    let c_lsb = cap(&d.pw_cap, spec.pw_cap_w_um, vddd, v_th, true)? - cap(&d.pw_cap, spec.pw_cap_w_um, vddd, v_th, false)?;
    let c_shared = kit::PMOS_HV_STARVE_DRAIN_F_PER_UM * spec.pw_units * bias_spec.pmos_w_um + d.logic_p.cjd(SWITCH_PMOS_W_UM, vddd)?;
    let switch_drop = switch_drop(d, spec.pw_units * b.unit_a, vddd)?;
    let p_load = d.input_c(0.5, 1.25, vddd)? + d.output_c(2.0 * gate_n, gate_p, vddd)?;
    let rise = gate_delay(&d.logic_p, gate_p / 2.0, p_load, vddd)?;
    Ok(Line {
        i_a: spec.pw_units * b.unit_a,
        c0_f: c0,
        c_lsb_f: c_lsb,
        c_shared_f: c_shared,
        switch_drop_v: switch_drop,
        // P and the stack's middle rise by VDDD under the PMOS whose gate is Z
        kick_c: d.logic_p.cgg(gate_p, vddd)? * vddd,
        v_th_v: v_th,
        vddd_v: vddd,
        logic_s: -rise,
        gate_c_f: p_load,
        gate_gm_s: gate_gm(d, gate_n, gate_p / 2.0, v_th, vddd)?,
    })
}

// DRIVER DELAYS

/// Delay through the driver chain from its input to the swp gate's turn-on threshold (gate at
/// VOUT less |VT| of swp, about half the swing) and to its turn-off threshold, stage by stage.
pub fn drive_delays(chain: &Chain, d: &super::drive::DriveDevices, swp_gate_c: f64, v: f64) -> Result<(f64, f64)> {
    let mut on = 0.0;
    let mut off = 0.0;
    for (k, stage) in chain.stages.iter().enumerate() {
        let load = match chain.stages.get(k + 1) {
            Some(next) => d.nmos.cgg(next.nmos_w_um, v / 2.0)? + d.pmos.cgg(next.pmos_w_um, v / 2.0)?,
            None => swp_gate_c,
        } + d.nmos.cjd(stage.nmos_w_um, v)?
            + d.pmos.cjd(stage.pmos_w_um, v)?;
        let fall = gate_delay(&d.nmos, stage.nmos_w_um, load, v)?;
        let rise = gate_delay(&d.pmos, stage.pmos_w_um, load, v)?;
        // The input rises at turn-on, so the first stage's output falls
        if k % 2 == 0 {
            on += fall;
            off += rise;
        } else {
            on += rise;
            off += fall;
        }
    }
    Ok((on, off))
}

// THE CONTROL IN THE BLOCK

/// What the power path gives the control at one corner.
#[derive(Clone, Debug)]
pub struct PowerPoint {
    pub vout_v: f64,
    /// The swp gate's capacitance over its swing, and its turn-off edge (10 to 90 %)
    pub swp_gate_c_f: f64,
    pub gate_rise_s: f64,
}

/// The control's figures at one corner.
#[derive(Clone, Debug)]
pub struct ControlCorner {
    pub corner: String,
    pub bias: Bias,
    pub cmp: Comparator,
    pub td: Line,
    pub pw: Line,
    /// The leg's time above VOUT and its slope there
    pub window_s: f64,
    pub slope_v_s: f64,
    /// Comparator delay at the spec's overdrive (the bench's step) and in the block (the leg's ramp)
    pub cmp_delay_s: f64,
    pub cmp_decision_s: f64,
    pub cmp_limit_s: f64,
    pub drive_on_s: f64,
    pub drive_off_s: f64,
    /// Where the search will settle each line, before rounding
    pub td_code: f64,
    pub pw_code: f64,
    pub vdda_a: f64,
    pub vddd_a: f64,
}

impl ControlCorner {
    pub fn td_settled(&self) -> u32 {
        self.td_code.round().max(0.0) as u32
    }

    pub fn pw_settled(&self) -> u32 {
        self.pw_code.round().max(0.0) as u32
    }
}

/// Everything the control needs at one corner: its devices, the driver's, the operating point.
pub struct ControlInputs<'a> {
    pub corner: &'a Corner,
    pub devices: &'a ControlDevices,
    pub drive: &'a super::drive::DriveDevices,
    pub power: PowerPoint,
}

/// The choices of size for the control.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ControlChoice {
    pub rppd_l_um: f64,
    pub signal_units: f64,
    pub td_fixed_w_um: f64,
    pub pw_fixed_w_um: f64,
}

/// The control at one corner for a choice.
pub fn evaluate(spec: &Spec, x: &ControlInputs, chain: &Chain, choice: &ControlChoice) -> Result<ControlCorner> {
    let c = x.corner;
    let d = x.devices;
    let v = x.power.vout_v;
    let b = bias(&spec.bias, c, d, choice.rppd_l_um, v)?;
    let cmp = Comparator::new(spec, d, &b, choice.signal_units, v)?;
    let td = td_line(&spec.dly, &spec.bias, d, &b, choice.td_fixed_w_um, v)?;
    let pw = pw_line(&spec.dly, &spec.bias, d, &b, choice.pw_fixed_w_um, v)?;

    let omega = 2.0 * std::f64::consts::PI * c.fc_hz;
    if !(v > 0.0 && v < c.vamp_v) {
        bail!("corner {}: VOUT = {v} V lies outside 0 to the source amplitude", c.name);
    }
    let cross = (v / c.vamp_v).asin();
    let window = (std::f64::consts::PI - 2.0 * cross) / omega;
    let slope = c.vamp_v * omega * cross.cos();
    let on_late = spec.model.turn_on_late_ns * 1e-9;
    let off_late = spec.model.turn_off_late_ns * 1e-9;

    // The other leg's comparator sees its leg ramp through the trip point until its switch clamps it
    let od_max = -cmp.trip_v + slope * on_late;
    let cmp_delay = cmp.delay_step(d, spec.cmp.overdrive_mv * 1e-3)?;
    let decision = cmp.delay_ramp(d, slope, od_max)? + cmp.trip_v / slope;
    let limit = spec.cmp.window_share * (window - x.power.gate_rise_s);
    let (drive_on, drive_off) = drive_delays(chain, x.drive, x.power.swp_gate_c_f, v)?;

    // The other half's NAND rises on its comparator's decision, then the bench's t_d runs
    let [latch_n, latch_p] = spec.dly.latch_w_um;
    let q_load = d.input_c(latch_n, latch_p, v)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, v)? + d.output_c(latch_n, 2.0 * latch_p, v)?;
    let nand_rise = gate_delay(&d.logic_p, latch_p, q_load, v)?;
    let half = 0.5 / c.fc_hz;
    let td_code = (half + on_late - drive_on - decision - nand_rise - td.delay(0.0)) / td.step();
    let on_time = window + off_late - on_late;
    let pw_code = (on_time - (drive_off - drive_on) - pw.delay(0.0)) / pw.step();

    // Every node of a leg's lines and gates swings once a cycle; the code at mid-range
    let mid = 0.5 * f64::from((1u32 << spec.dly.bits) - 1);
    let [inv_n, inv_p] = spec.dly.inverter_w_um;
    let [gate_n, gate_p] = spec.dly.gate_w_um;
    let nodes = (td.c0_f + mid * td.c_lsb_f)
        + (pw.c0_f + mid * pw.c_lsb_f)
        + q_load
        + d.input_c(gate_n, gate_p, v)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, v)? + d.output_c(inv_n, inv_p, v)?
        + d.input_c(0.5, 1.25, v)? + d.output_c(2.0 * gate_n, gate_p, v)?;
    let vddd = 2.0 * nodes * v * c.fc_hz;
    let vdda = b.vdda_a() + 2.0 * cmp.vdda_a();
    Ok(ControlCorner {
        corner: c.name.clone(),
        bias: b,
        cmp,
        td,
        pw,
        window_s: window,
        slope_v_s: slope,
        cmp_delay_s: cmp_delay,
        cmp_decision_s: decision,
        cmp_limit_s: limit,
        drive_on_s: drive_on,
        drive_off_s: drive_off,
        td_code,
        pw_code,
        vdda_a: vdda,
        vddd_a: vddd,
    })
}

/// The result of sizing the control.
pub struct ControlSizing {
    pub choice: ControlChoice,
    pub corners: Vec<ControlCorner>,
    /// What the cmp, dly and bias benches will measure, at each corner's vdd
    pub bench: Vec<BenchFigures>,
}

/// The figures of the cell benches at a corner's vdd: the comparator at the spec's overdrive,
/// both lines at the codes predicted for the block, the reference's current.
#[derive(Clone, Debug)]
pub struct BenchFigures {
    pub cmp_delay_s: f64,
    pub cmp_trip_v: f64,
    pub td_s: f64,
    pub tp_s: f64,
    pub bias_vdda_a: f64,
}

/// The cell benches' figures for a choice and the codes settled at each corner.
pub fn bench_figures(spec: &Spec, inputs: &[ControlInputs], choice: &ControlChoice, settled: &[ControlCorner]) -> Result<Vec<BenchFigures>> {
    let mut out = Vec::new();
    for (x, e) in inputs.iter().zip(settled) {
        let v = x.corner.vdd_v;
        let d = x.devices;
        let b = bias(&spec.bias, x.corner, d, choice.rppd_l_um, v)?;
        let cmp = Comparator::new(spec, d, &b, choice.signal_units, v)?;
        let td = td_line(&spec.dly, &spec.bias, d, &b, choice.td_fixed_w_um, v)?;
        let pw = pw_line(&spec.dly, &spec.bias, d, &b, choice.pw_fixed_w_um, v)?;
        out.push(BenchFigures {
            cmp_delay_s: cmp.delay_step(d, spec.cmp.overdrive_mv * 1e-3)?,
            cmp_trip_v: cmp.trip_v,
            td_s: td.delay(f64::from(e.td_settled())),
            tp_s: pw.delay(f64::from(e.pw_settled())),
            bias_vdda_a: b.vdda_a(),
        });
    }
    Ok(out)
}

/// Codes a line keeps from its two ends at every corner: the least of them, and where.
pub fn margin(codes: &[f64], bits: u32) -> (f64, usize, bool) {
    let top = f64::from((1u32 << bits) - 1);
    let mut worst = (f64::INFINITY, 0, false);
    for (k, code) in codes.iter().enumerate() {
        let (low, high) = (code.round(), top - code.round());
        if low < worst.0 {
            worst = (low, k, false);
        }
        if high < worst.0 {
            worst = (high, k, true);
        }
    }
    worst
}

/// Sizes the control at every corner: the rppd length for the unit current at the typical
/// corner, the least comparator sink that decides in time everywhere, and each line's always-on
/// capacitor that keeps the settled codes farthest from the ends of the range.
pub fn size(spec: &Spec, inputs: &[ControlInputs], chain: &Chain) -> Result<ControlSizing> {
    let typical = inputs.iter().find(|x| x.corner.process == "tt").context("the limits file has no tt corner, where the reference is set")?;
    let rppd_l_um = pick_rppd(&spec.bias, typical.corner, typical.devices, typical.power.vout_v)?;
    let d = &spec.dly;

    let mut candidates = spec.cmp.signal_units.clone();
    candidates.sort_by(f64::total_cmp);
    let mut signal_units = None;
    for units in candidates {
        let choice = ControlChoice { rppd_l_um, signal_units: units, td_fixed_w_um: d.td_fixed_w_um[0], pw_fixed_w_um: d.pw_fixed_w_um[0] };
        let mut fits = true;
        for x in inputs {
            let e = evaluate(spec, x, chain, &choice)?;
            fits &= e.cmp_decision_s <= e.cmp_limit_s;
        }
        if fits {
            signal_units = Some(units);
            break;
        }
    }
    let Some(signal_units) = signal_units else {
        bail!("no comparator sink of cmp.signal_units decides within {} of its leg's conduction before the turn-off edge at every corner", spec.cmp.window_share);
    };

    // Each line apart: the other line's capacitor does not move this one's code
    let pick = |widths: Vec<f64>, code: &dyn Fn(&ControlCorner) -> f64, set: &dyn Fn(&mut ControlChoice, f64)| -> Result<(f64, f64, usize, bool)> {
        let mut best: Option<(f64, f64, usize, bool)> = None;
        for w in widths {
            let mut choice = ControlChoice { rppd_l_um, signal_units, td_fixed_w_um: d.td_fixed_w_um[0], pw_fixed_w_um: d.pw_fixed_w_um[0] };
            set(&mut choice, w);
            let codes = inputs.iter().map(|x| Ok(code(&evaluate(spec, x, chain, &choice)?))).collect::<Result<Vec<f64>>>()?;
            let (m, at, high) = margin(&codes, d.bits);
            if best.is_none_or(|b| m > b.1) {
                best = Some((w, m, at, high));
            }
        }
        best.context("a fixed capacitor range holds no width")
    };
    let td = pick(crate::spec::steps(d.td_fixed_w_um, d.fixed_step_um), &|e| e.td_code, &|c, w| c.td_fixed_w_um = w)?;
    let pw = pick(crate::spec::steps(d.pw_fixed_w_um, d.fixed_step_um), &|e| e.pw_code, &|c, w| c.pw_fixed_w_um = w)?;
    let choice = ControlChoice { rppd_l_um, signal_units, td_fixed_w_um: td.0, pw_fixed_w_um: pw.0 };
    let corners = inputs.iter().map(|x| evaluate(spec, x, chain, &choice)).collect::<Result<Vec<_>>>()?;
    let bench = bench_figures(spec, inputs, &choice, &corners)?;

    // The range and the step, checked at every corner
    for (name, (_, m, at, high)) in [("t_d", td), ("t_pw", pw)] {
        if m < f64::from(d.spare_codes) {
            let top = (1u32 << d.bits) - 1;
            let (end, code) = if high { ("top", f64::from(top) - m) } else { ("bottom", m) };
            bail!(
                "the {name} line cannot hold the settled code of {} with {} codes to spare: it settles at code {code}, {m} codes from the {end} of its range (0 to {top})",
                inputs[at].corner.name,
                d.spare_codes,
            );
        }
    }
    for e in &corners {
        for (name, step) in [("t_d", e.td.step()), ("t_pw", e.pw.step())] {
            if step > d.step_max_ns * 1e-9 {
                bail!("the {name} line steps by {:.1} ps at {}, above the {} ns the search needs", step * 1e12, e.corner, d.step_max_ns);
            }
        }
    }
    Ok(ControlSizing { choice, corners, bench })
}
