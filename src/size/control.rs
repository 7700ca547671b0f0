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

/// The least VDDA at which both branches of the reference keep their devices in saturation: the
/// PMOS diode's VSG, the wide NMOS's saturation voltage and the drop across the rppd.
pub fn bias_headroom(spec: &BiasSpec, d: &ControlDevices, b: &Bias) -> Result<f64> {
    let vsg = d.bias_p.vgs_at(spec.pmos_w_um, b.unit_a, 1.0)?;
    let vgs_wide = d.bias_n.vgs_at(spec.ratio * spec.nmos_w_um, b.unit_a, 1.0)?;
    let vdsat = (vgs_wide - d.bias_n.vth(vgs_wide)?).max(0.1);
    Ok(vsg + vdsat + b.unit_a * b.rppd_ohm)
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

/// The comparator's output node held 19.6 fF around the inverter's threshold against 8.4 fF at
/// 0.5 V in an ngspice AC run (tests/cases/control/cmp_output.sp), as the inverter's gain
/// multiplies its gate-drain capacitance there; the inverter's input is counted twice for it.
pub const MILLER: f64 = 2.0;

/// Where the leg's ramp in the block starts below the trip point: the leg rises from 0 V, and the
/// signal device carries a current that charges the output from about here on.
pub const RAMP_START_V: f64 = 0.3;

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
    pub signal_w_um: f64,
    pub sink_w_um: f64,
    pub vbn_v: f64,
    pub inverter_delay_s: f64,
    inverter_gm_s: f64,
    inverter_load_f: f64,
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
            + MILLER * d.input_c(c.inverter_nmos_w_um, c.inverter_pmos_w_um, vdda_v)?;

        // The output inverter drives one NAND input of the latch
        let load = d.input_c(spec.dly.latch_w_um[0], spec.dly.latch_w_um[1], vdda_v)? + d.output_c(c.inverter_nmos_w_um, c.inverter_pmos_w_um, vdda_v)?;
        let inverter_delay = gate_delay(&d.logic_n, c.inverter_nmos_w_um, load, vdda_v)?;
        let inverter_gm = gate_gm(d, c.inverter_nmos_w_um, c.inverter_pmos_w_um, v_switch, vdda_v)?;
        let c_gs = d.pair.cgg(signal_w, vsg_trip)?;
        let c_gate = kit::CMIM_F_PER_UM2 * c.gate_cap_um * c.gate_cap_um + d.pair.cgg(reference_w, vsg_ref)?;
        let coupling = c_gs / (c_gs + c_gate);
        Ok(Comparator {
            signal_units,
            i_ref_a: i_ref,
            i_sig_a: i_sig,
            vsg_ref_v: vsg_ref,
            // The signal device's source (the leg) sits below its well (VDDA) at the trip point
            trip_v: (vsg_trip - vsg_ref) / (1.0 + kit::PMOS_HV_BODY_SLOPE),
            c_out_f: c_out,
            v_switch_v: v_switch,
            vdda_v,
            signal_w_um: signal_w,
            sink_w_um: sink_w,
            vbn_v: b.vbn_v,
            inverter_delay_s: inverter_delay,
            inverter_gm_s: inverter_gm,
            inverter_load_f: load,
            coupling,
        })
    }

    /// Current into the output node with the leg od above the trip point and the node at v. The
    /// common gate has followed the leg's rise from where the signal device begins to conduct,
    /// taken as CONDUCTION_V below the trip point.
    pub fn net_a(&self, d: &ControlDevices, od_v: f64, v_out: f64) -> Result<f64> {
        let leg = self.vdda_v + self.trip_v + od_v;
        let gate = self.vdda_v - self.vsg_ref_v + self.coupling * (od_v + CONDUCTION_V);
        let vsg = leg - gate - kit::PMOS_HV_BODY_SLOPE * (self.vdda_v - leg);
        let i_signal = d.pair.id(self.signal_w_um, vsg, leg - v_out)?;
        let i_sink = d.bias_n.id(self.sink_w_um, self.vbn_v, v_out)?;
        Ok(i_signal - i_sink)
    }

    /// Time for the output node to charge from 0 V to the inverter's threshold with the leg held
    /// od above the trip point (C dV / I in 100 slices).
    pub fn charge_time(&self, d: &ControlDevices, od_v: f64) -> Result<f64> {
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
        Ok(t)
    }

    /// Delay from the leg's step to od above the trip point to the output's half swing: the
    /// output node's charge, then the inverter on that node's slope at its threshold.
    pub fn delay_step(&self, d: &ControlDevices, od_v: f64) -> Result<f64> {
        let slope = self.net_a(d, od_v, self.v_switch_v)? / self.c_out_f;
        Ok(self.charge_time(d, od_v)? + ramp_gate(self.inverter_gm_s, self.inverter_load_f, self.vdda_v, slope.max(1e3)))
    }

    /// Delay from the leg's crossing of the trip point to the output's half swing, the leg rising
    /// at slope from RAMP_START_V below the trip point (the signal device already conducts there)
    /// and held od_max above it once it gets there (the switch clamps it), in 1 ps steps; the
    /// output inverter is on the slow ramp of its input. Also gives the output's 10 to 90 % edge,
    /// which the latch sees.
    pub fn delay_ramp(&self, d: &ControlDevices, slope_v_s: f64, od_max_v: f64) -> Result<(f64, f64)> {
        let dt = 1e-12;
        let start = RAMP_START_V / slope_v_s;
        let mut v = 0.0_f64;
        for k in 0..20_000 {
            let t = k as f64 * dt;
            let od = (slope_v_s * t - RAMP_START_V).min(od_max_v);
            let i = self.net_a(d, od, v.max(0.0))?;
            v = (v + i * dt / self.c_out_f).max(0.0);
            if v >= self.v_switch_v {
                let inverter = ramp_gate(self.inverter_gm_s, self.inverter_load_f, self.vdda_v, (i / self.c_out_f).max(1e3));
                return Ok((t - start + inverter, EDGE_PER_DELAY * inverter));
            }
        }
        bail!("the comparator does not decide within 20 ns of the leg's crossing of its trip point")
    }

    /// Delay from the leg's drop far below the trip point to the output's rise: the sink
    /// discharges the output node from VDDA to the inverter's threshold (C dV / I in 100 slices).
    pub fn release_delay(&self, d: &ControlDevices) -> Result<f64> {
        let slices = 100;
        let dv = (self.vdda_v - self.v_switch_v) / slices as f64;
        let mut t = 0.0;
        for k in 0..slices {
            let v = self.v_switch_v + (k as f64 + 0.5) * dv;
            t += self.c_out_f * dv / d.bias_n.id(self.sink_w_um, self.vbn_v, v)?;
        }
        Ok(t + self.inverter_delay_s)
    }

    /// Current into VDDA with the leg below the trip point: the reference branch alone.
    pub fn vdda_a(&self) -> f64 {
        self.i_ref_a
    }
}

// DELAY LINES

/// The charging of one line's node. The starving PMOS sits at VDDD and feeds the node through
/// a PMOS switch whose gate falls in edge_s. While the switch is open the starving device sits in
/// triode at VDDD, and half its channel is a reservoir that the switch first shares with the
/// node; it empties as the device leaves triode (an ngspice AC run of the 5 um device gave 21,
/// 10 and 2.7 fF at 0, 0.2 and 0.4 V across it, tests/cases/control/starve_reservoir.sp), and
/// the starving current then takes over. Integrated in 1 ps steps from the tables.
pub struct Ramp<'a> {
    pub starve: &'a Mos,
    pub starve_w_um: f64,
    /// |VGS| of the starving device, set by the reference
    pub starve_vsg_v: f64,
    pub switch: &'a Mos,
    pub switch_w_um: f64,
    /// Half the starving device's channel, which empties over knee_v across it, and what stays
    /// at every voltage (its drain and the switch's source)
    pub reservoir_f: f64,
    pub knee_v: f64,
    pub fixed_f: f64,
    pub vddd_v: f64,
    pub edge_s: f64,
}

impl Ramp<'_> {
    pub fn new<'a>(d: &'a ControlDevices, starve_w_um: f64, starve_vsg_v: f64, vddd_v: f64, edge_s: f64) -> Result<Ramp<'a>> {
        let reservoir = 0.5 * d.bias_p.cgg(starve_w_um, starve_vsg_v)?;
        let knee = (starve_vsg_v - d.bias_p.vth(starve_vsg_v)?.abs()).max(0.1);
        let fixed = kit::PMOS_HV_STARVE_DRAIN_F_PER_UM * starve_w_um + d.logic_p.cjd(SWITCH_PMOS_W_UM, vddd_v)?;
        Ok(Ramp {
            starve: &d.bias_p,
            starve_w_um,
            starve_vsg_v,
            switch: &d.logic_p,
            switch_w_um: SWITCH_PMOS_W_UM,
            reservoir_f: reservoir,
            knee_v: knee,
            fixed_f: fixed,
            vddd_v,
            edge_s,
        })
    }

    /// Time from the start of the switch's gate edge until a node of c_node_f reaches v_th, and
    /// the node's slope there.
    pub fn time_to(&self, c_node_f: f64, v_th: f64) -> Result<(f64, f64)> {
        let dt = 1e-12;
        let (mut v_res, mut v) = (self.vddd_v, 0.0_f64);
        for k in 0..20_000 {
            let t = k as f64 * dt;
            let gate = (self.vddd_v * (1.0 - t / self.edge_s)).max(0.0);
            let i_switch = if v_res > v { self.switch.id(self.switch_w_um, (v_res - gate).max(0.0), v_res - v)? } else { 0.0 };
            let i_starve = self.starve.id(self.starve_w_um, self.starve_vsg_v, self.vddd_v - v_res)?;
            let c_res = self.fixed_f + self.reservoir_f * (1.0 - (self.vddd_v - v_res) / self.knee_v).max(0.0);
            v_res += (i_starve - i_switch) * dt / c_res;
            v += i_switch * dt / c_node_f;
            if v >= v_th {
                return Ok((t, i_switch / c_node_f));
            }
        }
        bail!("a line's node does not reach {v_th:.2} V within 20 ns")
    }
}

/// One delay line at one corner: its delay at code 0 and at the top code, the steps between taken
/// as equal.
#[derive(Clone, Debug)]
pub struct Line {
    pub first_s: f64,
    pub last_s: f64,
    pub top_code: f64,
    /// The node at code 0 and what each LSB adds, the threshold it must reach, the reservoir
    pub c0_f: f64,
    pub c_lsb_f: f64,
    pub v_th_v: f64,
    pub reservoir_f: f64,
    /// The part of every delay before the line's input (Q) crosses its half swing
    pub lead_s: f64,
}

impl Line {
    pub fn delay(&self, code: f64) -> f64 {
        self.first_s + code * self.step()
    }

    /// The mean step over the range.
    pub fn step(&self) -> f64 {
        (self.last_s - self.first_s) / self.top_code
    }
}

/// Capacitance of a PMOS capacitor of width w on a node ramping from 0 to v_th, engaged or not.
fn cap(mos: &Mos, w_um: f64, vddd: f64, v_th: f64, engaged: bool) -> Result<f64> {
    if engaged {
        mos.cgg(w_um, vddd - v_th / 2.0)
    } else {
        Ok(kit::PMOS_CAP_OFF_SHARE * mos.cgg(w_um, 0.0)?)
    }
}

/// A line node's capacitance at code 0 and what each LSB adds: the always-on capacitor engaged,
/// every code capacitor off, the gate the node drives (NMOS and PMOS width) and the switches' drains.
#[allow(clippy::too_many_arguments)]
fn node_caps(d: &ControlDevices, caps: &Mos, lsb_w_um: f64, top: f64, fixed_w_um: f64, (gate_n, gate_p): (f64, f64), vddd: f64, v_th: f64) -> Result<(f64, f64)> {
    let c0 = cap(caps, fixed_w_um, vddd, v_th, true)?
        + cap(caps, lsb_w_um * top, vddd, v_th, false)?
        + d.input_c(gate_n, gate_p, vddd)?
        + d.output_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)?;
    let c_lsb = cap(caps, lsb_w_um, vddd, v_th, true)? - cap(caps, lsb_w_um, vddd, v_th, false)?;
    Ok((c0, c_lsb))
}

/// Sum of both devices' transconductance of a gate input at its threshold, half the supply across them.
fn gate_gm(d: &ControlDevices, wn_um: f64, wp_um: f64, v_th: f64, v: f64) -> Result<f64> {
    let h = 0.01;
    let gm_n = (d.logic_n.id(wn_um, v_th + h, v / 2.0)? - d.logic_n.id(wn_um, v_th - h, v / 2.0)?) / (2.0 * h);
    let gm_p = (d.logic_p.id(wp_um, v - v_th + h, v / 2.0)? - d.logic_p.id(wp_um, v - v_th - h, v / 2.0)?) / (2.0 * h);
    Ok(gm_n + gm_p)
}

/// A gate's delay to its output's half swing with its input ramping through its threshold at
/// slope: the net current grows as gm times slope times t, so t = sqrt(c v / (gm slope)).
fn ramp_gate(gm_s: f64, c_f: f64, v: f64, slope_v_s: f64) -> f64 {
    (c_f * v / (gm_s * slope_v_s)).sqrt()
}

/// The t_d line: from the other half's Q rising, through this half's NAND (Q's fall opens the
/// switch), the ramp of X to the inverter's threshold, the inverter on that ramp and the pulse
/// gate's rise. fixed_w_um is the always-on capacitor.
pub fn td_line(spec: &DlySpec, bias_spec: &crate::spec::BiasSpec, d: &ControlDevices, b: &Bias, fixed_w_um: f64, vddd: f64) -> Result<Line> {
    let [inv_n, inv_p] = spec.inverter_w_um;
    let [gate_n, gate_p] = spec.gate_w_um;
    let [latch_n, latch_p] = spec.latch_w_um;
    let v_th = d.threshold(inv_n, inv_p, vddd)?;
    let top = f64::from((1u32 << spec.bits) - 1);
    let (c0, c_lsb) = node_caps(d, &d.td_cap, spec.td_cap_w_um, top, fixed_w_um, (inv_n, inv_p), vddd, v_th)?;

    // Q falls through the NAND's two NMOS in series, and loads the other NAND and this line's inputs
    let q_load = d.input_c(latch_n, latch_p, vddd)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)? + d.output_c(latch_n, 2.0 * latch_p, vddd)?;
    let nand = gate_delay(&d.logic_n, latch_n / 2.0, q_load, vddd)?;
    let xb_load = d.input_c(gate_n, gate_p, vddd)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)? + d.output_c(inv_n, inv_p, vddd)?;
    let p_load = d.input_c(0.5, 1.25, vddd)? + d.output_c(2.0 * gate_n, gate_p, vddd)?;
    let rise = gate_delay(&d.logic_p, gate_p / 2.0, p_load, vddd)?;
    let gm = gate_gm(d, inv_n, inv_p, v_th, vddd)?;

    let ramp = Ramp::new(d, spec.td_units * bias_spec.pmos_w_um, vddd - b.vbp_v, vddd, EDGE_PER_DELAY * nand)?;
    // The inverter's delay on the ramp is taken at code 0's slope for every code
    let (_, slope0) = ramp.time_to(c0, v_th)?;
    let at = |code: f64| -> Result<f64> {
        let (t, _) = ramp.time_to(c0 + code * c_lsb, v_th)?;
        Ok(nand / 2.0 + t + ramp_gate(gm, xb_load, vddd, slope0) + rise)
    };
    // Q's half swing lies 0.8 of its edge into the ramp
    let lead = nand / 2.0 + 0.5 * EDGE_PER_DELAY * nand;
    Ok(Line { first_s: at(0.0)?, last_s: at(top)?, top_code: top, c0_f: c0, c_lsb_f: c_lsb, v_th_v: v_th, reservoir_f: ramp.reservoir_f, lead_s: lead })
}

/// The t_pw line: P rises when XB falls through the pulse gate's threshold, and falls once Z,
/// charged through a switch that XB's fall closes, reaches it on the other input.
pub fn pw_line(spec: &DlySpec, bias_spec: &crate::spec::BiasSpec, d: &ControlDevices, b: &Bias, fixed_w_um: f64, vddd: f64) -> Result<Line> {
    let [inv_n, inv_p] = spec.inverter_w_um;
    let [gate_n, gate_p] = spec.gate_w_um;
    // Z drives one NMOS and one PMOS of a two-high stack
    let v_th = d.threshold(gate_n, gate_p / 2.0, vddd)?;
    let top = f64::from((1u32 << spec.bits) - 1);
    let (c0, c_lsb) = node_caps(d, &d.pw_cap, spec.pw_cap_w_um, top, fixed_w_um, (gate_n, gate_p), vddd, v_th)?;
    let p_load = d.input_c(0.5, 1.25, vddd)? + d.output_c(2.0 * gate_n, gate_p, vddd)?;
    let rise = gate_delay(&d.logic_p, gate_p / 2.0, p_load, vddd)?;
    let fall = gate_delay(&d.logic_n, gate_n, p_load, vddd)?;
    let gm = gate_gm(d, gate_n, gate_p / 2.0, v_th, vddd)?;

    // XB falls on the slow ramp of X, so its edge is the inverter's delay there, at the t_d line's slope
    let xb_load = d.input_c(gate_n, gate_p, vddd)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, vddd)? + d.output_c(inv_n, inv_p, vddd)?;
    let x_slope = spec.td_units * b.unit_a / (cap(&d.td_cap, spec.td_cap_w_um * 8.0, vddd, v_th, true)? + d.input_c(inv_n, inv_p, vddd)?);
    let edge = 2.0 * ramp_gate(gate_gm(d, inv_n, inv_p, d.threshold(inv_n, inv_p, vddd)?, vddd)?, xb_load, vddd, x_slope);

    let ramp = Ramp::new(d, spec.pw_units * bias_spec.pmos_w_um, vddd - b.vbp_v, vddd, edge)?;
    // The pulse gate's delay on the ramp is taken at code 0's slope for every code
    let (_, slope0) = ramp.time_to(c0, v_th)?;
    let at = |code: f64| -> Result<f64> {
        let (t, _) = ramp.time_to(c0 + code * c_lsb, v_th)?;
        Ok(t + ramp_gate(gm, p_load, vddd, slope0) + fall - edge / 2.0 - rise)
    };
    Ok(Line { first_s: at(0.0)?, last_s: at(top)?, top_code: top, c0_f: c0, c_lsb_f: c_lsb, v_th_v: v_th, reservoir_f: ramp.reservoir_f, lead_s: 0.0 })
}

// FLAGS

/// One leg's flag cell at one corner.
#[derive(Clone, Debug)]
pub struct Flags {
    /// Charge that both latches, their output stages and the two clock inverters draw from VDDA in a cycle
    pub charge_c: f64,
    /// How long after the midpoint of the gate's fall FON's latch samples
    pub on_lag_s: f64,
    /// How long after the midpoint of the gate's rise FOFF's latch samples
    pub off_lag_s: f64,
}

/// The flag cell's charge a cycle and the sampling lags of its latches. Both latches are clocked
/// from GB, the input of the driver's last stage, through two inverters sized so that each
/// samples near the midpoint of its gate edge; the lags are the flag bench's at tt_27. Every
/// latch resets once a cycle: the output that fell and its inner node are recharged, one of its
/// two output stages toggles, and both clock nodes are charged once.
pub fn flags(spec: &Spec, d: &ControlDevices, v: f64) -> Result<Flags> {
    let f = &spec.flag;
    let [latch_n, latch_p] = f.latch_w_um;
    let [first_n, first_p] = f.clock_first_w_um;
    let [second_n, second_p] = f.clock_second_w_um;
    let [stage_n, stage_p] = f.stage_w_um;

    // NODES
    let output = d.input_c(latch_n, latch_p, v)? + d.input_c(stage_n, stage_p, v)? + d.output_c(latch_n, latch_p + f.reset_w_um, v)?;
    let inner = d.logic_n.cjd(latch_n + f.pair_w_um, v)? + d.logic_p.cjd(f.equalise_w_um.max(f.reset_w_um), v)?;
    let stage_out = d.output_c(stage_n, stage_p, v)?;
    // FON's clock drives its tail, two reset devices and the equaliser, FOFF's its tail and four reset devices
    let clock_on = d.logic_n.cgg(f.tail_w_um, v / 2.0)? + d.logic_p.cgg(2.0 * f.reset_w_um + f.equalise_w_um, v / 2.0)?;
    let clock_off = d.logic_n.cgg(f.tail_w_um, v / 2.0)? + d.logic_p.cgg(4.0 * f.reset_w_um, v / 2.0)?;
    let cb = clock_off + d.input_c(second_n, second_p, v)? + d.output_c(first_n, first_p, v)?;
    let clk_on = clock_on + d.output_c(second_n, second_p, v)?;

    let vt = d.logic_n.vth(v)?;
    let latch = output * v + inner * (v - vt) + stage_out * v;
    Ok(Flags { charge_c: 2.0 * latch + (cb + clk_on) * v, on_lag_s: kit::FLAG_ON_LAG_S, off_lag_s: kit::FLAG_OFF_LAG_S })
}

// DRIVER DELAYS

/// Delay through the driver chain from its input to the swp gate's half swing, at turn-on and at
/// turn-off, stage by stage. Each stage's input ramps, so half the previous edge's 10 to 90 %
/// time (1.6 times its delay at a constant current) is added; the first stage's input is the
/// pulse gate's edge, given as in_rise_s and in_fall_s. GB, the last stage's input, also drives
/// the flag cell's first clock inverter, flag_c_f.
pub fn drive_delays(chain: &Chain, d: &super::drive::DriveDevices, swp_gate_c: f64, flag_c_f: f64, v: f64, in_rise_s: f64, in_fall_s: f64) -> Result<(f64, f64)> {
    let (mut on, mut off) = (0.0, 0.0);
    let (mut edge_on, mut edge_off) = (in_rise_s, in_fall_s);
    let count = chain.stages.len();
    for (k, stage) in chain.stages.iter().enumerate() {
        let load = match chain.stages.get(k + 1) {
            Some(next) => d.nmos.cgg(next.nmos_w_um, v / 2.0)? + d.pmos.cgg(next.pmos_w_um, v / 2.0)? + if k + 2 == count { flag_c_f } else { 0.0 },
            None => swp_gate_c,
        } + d.nmos.cjd(stage.nmos_w_um, v)?
            + d.pmos.cjd(stage.pmos_w_um, v)?;
        let fall = gate_delay(&d.nmos, stage.nmos_w_um, load, v)?;
        let rise = gate_delay(&d.pmos, stage.pmos_w_um, load, v)?;
        // The input rises at turn-on, so the first stage's output falls
        let (this_on, this_off) = if k % 2 == 0 { (fall, rise) } else { (rise, fall) };
        on += this_on + 0.5 * edge_on;
        off += this_off + 0.5 * edge_off;
        edge_on = EDGE_PER_DELAY * this_on;
        edge_off = EDGE_PER_DELAY * this_off;
    }
    Ok((on, off))
}

/// A node moved by a constant current crosses 10 to 90 % in 1.6 times the time to its half swing.
pub const EDGE_PER_DELAY: f64 = 1.6;

// THE CONTROL IN THE BLOCK

/// What the power path gives the control at one corner.
#[derive(Clone, Debug)]
pub struct PowerPoint {
    pub vout_v: f64,
    /// The swp gate's capacitance over its swing, and its turn-off edge (10 to 90 %)
    pub swp_gate_c_f: f64,
    pub gate_rise_s: f64,
    pub gate_fall_s: f64,
    /// The most that a conducting leg stands above VOUT
    pub leg_over_vout_v: f64,
    /// The share of the source's voltage above VOUT that stands across swp, at even steps of
    /// angle over the half cycle whose crossing of VOUT lies at leg_cross_rad
    pub leg_share: Vec<f64>,
    pub leg_cross_rad: f64,
}

impl PowerPoint {
    /// The leg above VOUT at t after its crossing of VOUT: the source's sine less VOUT, times the
    /// share across swp that the power path gives at that time from its crossing.
    pub fn leg_over_vout(&self, corner: &Corner, t_s: f64) -> f64 {
        let omega = 2.0 * std::f64::consts::PI * corner.fc_hz;
        let theta = (self.vout_v / corner.vamp_v).asin() + omega * t_s;
        let n = self.leg_share.len();
        let share = if n < 2 {
            1.0
        } else {
            let x = ((self.leg_cross_rad + omega * t_s) / (std::f64::consts::PI / n as f64) - 0.5).clamp(0.0, (n - 1) as f64);
            let k = (x.floor() as usize).min(n - 2);
            self.leg_share[k] + (x - k as f64) * (self.leg_share[k + 1] - self.leg_share[k])
        };
        (corner.vamp_v * theta.sin() - self.vout_v) * share
    }
}

/// The control's figures at one corner.
#[derive(Clone, Debug)]
pub struct ControlCorner {
    pub corner: String,
    /// VOUT, at which VDDA and VDDD sit
    pub vout_v: f64,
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
    /// From the decision to the other half's Q at its half swing
    pub nand_rise_s: f64,
    pub cmp_limit_s: f64,
    /// The release after the leg falls, and the time it has before the other leg's decision
    pub cmp_release_s: f64,
    pub cmp_release_limit_s: f64,
    pub drive_on_s: f64,
    pub drive_off_s: f64,
    /// Where the search will settle each line, before rounding
    pub td_code: f64,
    pub pw_code: f64,
    pub vdda_a: f64,
    pub vddd_a: f64,
    pub flags: Flags,
    /// Both legs' flags, from VDDA
    pub flags_a: f64,
    /// The least VDDA at which the reference runs
    pub bias_headroom_v: f64,
}

impl ControlCorner {
    /// Leg A's timing at given codes, cut where a run of the block (tests/cases/control/loop.sh)
    /// cuts it.
    pub fn segments(&self, td_code: f64, pw_code: f64) -> Segments {
        Segments {
            decide_s: self.cmp_decision_s,
            latch_s: self.nand_rise_s + self.td.lead_s,
            line_s: self.td.delay(td_code) - self.td.lead_s,
            pulse_s: self.pw.delay(pw_code),
            drive_on_s: self.drive_on_s,
            drive_off_s: self.drive_off_s,
        }
    }

    pub fn td_settled(&self) -> u32 {
        self.td_code.round().max(0.0) as u32
    }

    pub fn pw_settled(&self) -> u32 {
        self.pw_code.round().max(0.0) as u32
    }
}

/// Leg A's path from leg B's crossing of VOUT to its own swp gate, segment by segment.
#[derive(Clone, Debug, PartialEq)]
pub struct Segments {
    /// Leg B's comparator, from the crossing to its output's half swing
    pub decide_s: f64,
    /// Both NANDs of the latch, to this leg's Q at its half swing
    pub latch_s: f64,
    /// Q's fall to P's rise
    pub line_s: f64,
    /// P's width
    pub pulse_s: f64,
    /// P's edges to the swp gate's half swing
    pub drive_on_s: f64,
    pub drive_off_s: f64,
}

/// Everything the control needs at one corner: its devices, the driver's, the operating point.
#[derive(Clone)]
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

/// The driver in the block at one corner: its delays from P to the swp gate's half swing at
/// turn-on and turn-off. P comes from the pulse gate, and GB, the input of the last stage, also
/// drives the flag cell's first clock inverter.
pub fn block_drive(spec: &Spec, x: &ControlInputs, chain: &Chain) -> Result<(f64, f64)> {
    let d = x.devices;
    let v = x.power.vout_v;
    let [gate_n, gate_p] = spec.dly.gate_w_um;
    let p_load = d.input_c(chain.stages[0].nmos_w_um, chain.stages[0].pmos_w_um, v)? + d.output_c(2.0 * gate_n, gate_p, v)?;
    let p_rise = EDGE_PER_DELAY * gate_delay(&d.logic_p, gate_p / 2.0, p_load, v)?;
    let p_fall = EDGE_PER_DELAY * gate_delay(&d.logic_n, gate_n, p_load, v)?;
    let [first_n, first_p] = spec.flag.clock_first_w_um;
    let flag_c = d.input_c(first_n, first_p, v)?;
    drive_delays(chain, x.drive, x.power.swp_gate_c_f, flag_c, v, p_rise, p_fall)
}

/// The control at one corner for a choice.
pub fn evaluate(spec: &Spec, x: &ControlInputs, chain: &Chain, choice: &ControlChoice) -> Result<ControlCorner> {
    let c = x.corner;
    let d = x.devices;
    let v = x.power.vout_v;
    let b = bias(&spec.bias, c, d, choice.rppd_l_um, v)?;
    let headroom = bias_headroom(&spec.bias, d, &b)?;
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

    // The other leg's comparator sees its leg ramp through the trip point up to the drop across
    // its conducting switch
    let od_max = -cmp.trip_v + x.power.leg_over_vout_v.max(slope * on_late);
    let cmp_delay = cmp.delay_step(d, spec.cmp.overdrive_mv * 1e-3)?;
    let (decision, decision_edge) = cmp.delay_ramp(d, slope, od_max)?;
    let decision = decision + cmp.trip_v / slope;
    let limit = spec.cmp.window_share * (window - x.power.gate_rise_s);
    let release = cmp.release_delay(d)?;
    let release_limit = spec.cmp.release_share * (0.5 / c.fc_hz - window);
    let [gate_n, gate_p] = spec.dly.gate_w_um;
    let (drive_on, drive_off) = block_drive(spec, x, chain)?;

    // The other half's NAND rises on its comparator's decision, then the bench's t_d runs
    let [latch_n, latch_p] = spec.dly.latch_w_um;
    let q_load = d.input_c(latch_n, latch_p, v)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, v)? + d.output_c(latch_n, 2.0 * latch_p, v)?;
    // The other half's NAND rises on the comparator's slow edge, and this half's NAND falls on
    // that NAND's edge, which the bench's t_d starts from a fast step
    let nand_own = gate_delay(&d.logic_p, latch_p, q_load, v)?;
    let nand_rise = nand_own + 0.5 * decision_edge + 0.5 * EDGE_PER_DELAY * nand_own;
    // The codes where the search will hold each line come from the path model, which integrates
    // leg A's path node by node; FON and FOFF sample on_lag and off_lag after the gate's
    // midpoints, so the search holds each edge that much before the spec's target
    let flags = flags(spec, d, v)?;
    let path = super::path::predict(spec, x, chain, choice)?;
    let (td_code, pw_code) = (path.td_code, path.pw_code);

    // Every node of a leg's lines and gates swings once a cycle; the code at mid-range
    let mid = 0.5 * f64::from((1u32 << spec.dly.bits) - 1);
    let [inv_n, inv_p] = spec.dly.inverter_w_um;
    let nodes = (td.c0_f + mid * td.c_lsb_f)
        + (pw.c0_f + mid * pw.c_lsb_f)
        + q_load
        + d.input_c(gate_n, gate_p, v)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, v)? + d.output_c(inv_n, inv_p, v)?
        + d.input_c(0.5, 1.25, v)? + d.output_c(2.0 * gate_n, gate_p, v)?;
    let vddd = 2.0 * nodes * v * c.fc_hz;
    let flags_a = 2.0 * flags.charge_c * c.fc_hz;
    let vdda = b.vdda_a() + 2.0 * cmp.vdda_a() + flags_a;

    Ok(ControlCorner {
        corner: c.name.clone(),
        vout_v: v,
        bias: b,
        cmp,
        td,
        pw,
        window_s: window,
        slope_v_s: slope,
        cmp_delay_s: cmp_delay,
        cmp_decision_s: decision,
        nand_rise_s: nand_rise,
        cmp_limit_s: limit,
        cmp_release_s: release,
        cmp_release_limit_s: release_limit,
        drive_on_s: drive_on,
        drive_off_s: drive_off,
        td_code,
        pw_code,
        vdda_a: vdda,
        vddd_a: vddd,
        flags,
        flags_a,
        bias_headroom_v: headroom,
    })
}

/// The result of sizing the control.
pub struct ControlSizing {
    pub choice: ControlChoice,
    pub corners: Vec<ControlCorner>,
    /// The same control with the comparator's tail starved (fault starve_comparator_tail)
    pub starved: Vec<ControlCorner>,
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

/// Fails when a line's settled code at some corner keeps fewer than the spare codes from an end
/// of its range, or when a line steps by more than the limit.
pub fn check(spec: &Spec, corners: &[ControlCorner]) -> Result<()> {
    let d = &spec.dly;
    let codes: Vec<(&str, f64, f64)> = corners.iter().map(|e| (e.corner.as_str(), e.td_code, e.pw_code)).collect();
    check_codes(&codes, d.bits, d.spare_codes)?;
    for e in corners {
        for (name, step) in [("t_d", e.td.step()), ("t_pw", e.pw.step())] {
            if step > d.step_max_ns * 1e-9 {
                bail!("the {name} line steps by {:.1} ps at {}, above the {} ns the search needs", step * 1e12, e.corner, d.step_max_ns);
            }
        }
    }
    Ok(())
}

/// Fails when a predicted code (corner, TD, PW) keeps fewer than spare codes from an end of its
/// range of the given bits, naming the line, the corner and the end.
pub fn check_codes(codes: &[(&str, f64, f64)], bits: u32, spare: u32) -> Result<()> {
    let top = (1u32 << bits) - 1;
    for (name, pick) in [("t_d", (|c: &(&str, f64, f64)| c.1) as fn(&(&str, f64, f64)) -> f64), ("t_pw", |c| c.2)] {
        let line: Vec<f64> = codes.iter().map(pick).collect();
        let (m, at, high) = margin(&line, bits);
        if m < f64::from(spare) {
            let (end, settled) = if high { ("top", f64::from(top) - m) } else { ("bottom", m) };
            bail!(
                "the {name} line cannot hold the settled code of {} with {spare} codes to spare: it settles at code {settled}, {m} codes from the {end} of its range (0 to {top})",
                codes[at].0,
            );
        }
    }
    Ok(())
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
/// corner, the least comparator sink that decides in time and releases in time everywhere (the
/// half latch waits for this leg's comparator to release before the other leg can start it), and each line's always-on
/// capacitor that keeps the settled codes farthest from the ends of the range.
pub fn size(spec: &Spec, inputs: &[ControlInputs], chain: &Chain) -> Result<ControlSizing> {
    let typical = inputs.iter().find(|x| x.corner.process == "tt").context("the limits file has no tt corner, where the reference is set")?;
    let rppd_l_um = pick_rppd(&spec.bias, typical.corner, typical.devices, typical.power.vout_v)?;
    let d = &spec.dly;

    let mut candidates = spec.cmp.signal_units.clone();
    candidates.sort_by(f64::total_cmp);
    let mut signal_units = None;
    let mut misses = Vec::new();
    for units in candidates {
        let choice = ControlChoice { rppd_l_um, signal_units: units, td_fixed_w_um: d.td_fixed_w_um[0], pw_fixed_w_um: d.pw_fixed_w_um[0] };
        let mut miss = None;
        for x in inputs {
            let e = evaluate(spec, x, chain, &choice)?;
            if e.cmp_decision_s > e.cmp_limit_s {
                miss = Some(format!("{units} units decide in {:.0} ps at {}, limit {:.0} ps", 1e12 * e.cmp_decision_s, e.corner, 1e12 * e.cmp_limit_s));
            } else if e.cmp_release_s > e.cmp_release_limit_s {
                miss = Some(format!("{units} units release in {:.0} ps at {}, limit {:.0} ps", 1e12 * e.cmp_release_s, e.corner, 1e12 * e.cmp_release_limit_s));
            }
            if miss.is_some() {
                break;
            }
        }
        match miss {
            None => {
                signal_units = Some(units);
                break;
            }
            Some(m) => misses.push(m),
        }
    }
    let Some(signal_units) = signal_units else {
        bail!(
            "no comparator sink of cmp.signal_units decides within {} of its leg's conduction before the turn-off edge and releases within {} of the time to the other leg's crossing at every corner: {}",
            spec.cmp.window_share,
            spec.cmp.release_share,
            misses.join("; ")
        );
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
    let starved = starved(spec, inputs, chain, &choice)?;

    check(spec, &corners)?;
    Ok(ControlSizing { choice, corners, starved, bench })
}

/// The share of the comparator's sink current left by the fault starve_comparator_tail
pub const STARVED_TAIL_SHARE: f64 = 0.2;

/// The control at each corner with the comparator's sink cut to STARVED_TAIL_SHARE: its decision
/// comes later, and the search moves TD down by as many codes.
pub fn starved(spec: &Spec, inputs: &[ControlInputs], chain: &Chain, choice: &ControlChoice) -> Result<Vec<ControlCorner>> {
    let starved = ControlChoice { signal_units: choice.signal_units * STARVED_TAIL_SHARE, ..*choice };
    inputs.iter().map(|x| evaluate(spec, x, chain, &starved)).collect()
}
