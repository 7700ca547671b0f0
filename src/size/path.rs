use anyhow::{bail, Context, Result};

use super::control::{bias, flags, Bias, Comparator, ControlChoice, ControlDevices, ControlInputs, Segments, CONDUCTION_V, MILLER, RAMP_START_V, SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM};
use super::drive::{Chain, DriveDevices};
use super::switch::Mos;
use super::wave::{Device, Gate, Network, Wave, DT_S, MAX_STEPS, START_SHARE};
use crate::kit;
use crate::spec::Spec;

// COMPARATOR IN THE BLOCK

/// The comparator's net current into its output node, as Comparator::net_a gives it, with the
/// path's currents below 1 V across.
fn net_a(cmp: &Comparator, d: &ControlDevices, od_v: f64, v_out: f64) -> Result<f64> {
    let leg = cmp.vdda_v + cmp.trip_v + od_v;
    let gate = cmp.vdda_v - cmp.vsg_ref_v + cmp.coupling * (od_v + CONDUCTION_V);
    let vsg = leg - gate - kit::PMOS_HV_BODY_SLOPE * (cmp.vdda_v - leg);
    Ok(d.pair.current(cmp.signal_w_um, vsg, leg - v_out)? - d.bias_n.current(cmp.sink_w_um, cmp.vbn_v, v_out)?)
}

/// The output in the block, with the leg above VOUT as leg_over gives it at a time after its
/// crossing of VOUT. The node charges from where the leg stands RAMP_START_V below the trip
/// point (the signal device already conducts there), the sink's channel adding to it in
/// triode (an ngspice AC run gave 12.7 fF for the 8 um sink at 0.2 V against 5.7 fF at 0.5 V,
/// tests/cases/control/cmp_node.sp). The inverter is integrated with it, the
/// two nodes joined by the inverter's overlap, so that its gain acts on that overlap only
/// while it switches. The wave starts there; also gives the crossing's step on it.
fn decide(cmp: &Comparator, spec: &Spec, d: &ControlDevices, leg_over: &dyn Fn(f64) -> f64) -> Result<(Wave, usize)> {
    let lead = (0..MAX_STEPS)
        .find(|k| leg_over(-(*k as f64) * DT_S) - cmp.trip_v <= -RAMP_START_V)
        .context("the leg does not stand below the comparator's trip point within 20 ns of its crossing")?;
    let v = cmp.vdda_v;
    let (wn, wp) = (spec.cmp.inverter_nmos_w_um, spec.cmp.inverter_pmos_w_um);
    let c_m = coupling(wn, wp);
    // OUTN drives a NAND input of the latch, whose output swings the other way
    let c_out = input(&d.logic_n, &d.logic_p, spec.dly.latch_w_um[0], spec.dly.latch_w_um[1], v)? + junction(wn, wp);
    // The inverter's input by its gate charge over the swing, not by MILLER
    let c_fixed = cmp.c_out_f - MILLER * d.input_c(wn, wp, v)? + (d.logic_n.gate_charge(wn, v)? + d.logic_p.gate_charge(wp, v)?) / v;
    // Below the sink's saturation voltage half its channel hangs on the node, as on the
    // starving devices of the lines
    let reservoir = 0.5 * d.bias_n.cgg(cmp.sink_w_um, cmp.vbn_v)?;
    let knee = (cmp.vbn_v - d.bias_n.vth(cmp.vbn_v)?).max(0.05);
    let (mut node, mut out) = (0.0_f64, v);
    let mut wave = vec![out];
    let mut crossed = false;
    for k in 0..MAX_STEPS {
        let od = leg_over((k as f64 - lead as f64) * DT_S) - cmp.trip_v;
        let q_node = net_a(cmp, d, od, node.max(0.0))? * DT_S;
        let q_out = (d.logic_p.current(wp, v - node, v - out)? - d.logic_n.current(wn, node, out)?) * DT_S;
        // Both nodes' steps from their charges through the overlap between them
        let c_node = c_fixed + reservoir * (1.0 - node / knee).max(0.0);
        let det = (c_node + c_m) * (c_out + c_m) - c_m * c_m;
        node += ((c_out + c_m) * q_node + c_m * q_out) / det;
        out += ((c_node + c_m) * q_out + c_m * q_node) / det;
        wave.push(out);
        crossed |= out <= v / 2.0;
        if crossed && out < 0.002 * v {
            return Ok((Wave(wave), lead));
        }
    }
    bail!("the comparator does not decide: its output node stops at {node:.2} V within 20 ns of the leg's crossing")
}


/// The charging of one line's node. The starving PMOS sits at VDDD and feeds the node through
/// a PMOS switch whose gate is another node of the path. While the switch is open the starving
/// device sits in triode at VDDD, and half its channel is a reservoir that the switch first
/// shares with the node; it empties as the device leaves triode (an ngspice AC run of the 5 um
/// device gave 21, 10 and 2.7 fF at 0, 0.2 and 0.4 V across it,
/// tests/cases/control/starve_reservoir.sp), and the starving current then takes over.
/// As the gate falls, the PMOS switch forms its channel and the NMOS switch on the same gate
/// loses its own; each takes half that charge from the line's node, which holds the node back
/// by about 0.1 V in a run of the block. Integrated in the waveforms' steps from the tables.
pub struct Ramp<'a> {
    pub starve: &'a Mos,
    pub starve_w_um: f64,
    /// |VGS| of the starving device, set by the reference
    pub starve_vsg_v: f64,
    pub switch: &'a Mos,
    pub switch_w_um: f64,
    pub switch_n: &'a Mos,
    pub switch_n_w_um: f64,
    /// Half the starving device's channel, which empties over knee_v across it, and what stays
    /// at every voltage (its drain and the switch's source)
    pub reservoir_f: f64,
    pub knee_v: f64,
    pub fixed_f: f64,
    pub vddd_v: f64,
}

impl Ramp<'_> {
    pub fn new<'a>(d: &'a ControlDevices, starve_w_um: f64, starve_vsg_v: f64, vddd_v: f64) -> Result<Ramp<'a>> {
        let reservoir = 0.5 * d.bias_p.cgg(starve_w_um, starve_vsg_v)?;
        let knee = (starve_vsg_v - d.bias_p.vth(starve_vsg_v)?.abs()).max(0.1);
        let fixed = kit::PMOS_HV_STARVE_DRAIN_F_PER_UM * starve_w_um + d.logic_p.cjd(SWITCH_PMOS_W_UM, vddd_v)?;
        Ok(Ramp {
            starve: &d.bias_p,
            starve_w_um,
            starve_vsg_v,
            switch: &d.logic_p,
            switch_w_um: SWITCH_PMOS_W_UM,
            switch_n: &d.logic_n,
            switch_n_w_um: SWITCH_NMOS_W_UM,
            reservoir_f: reservoir,
            knee_v: knee,
            fixed_f: fixed,
            vddd_v,
        })
    }

    /// The node from 0 V with the switch's gate given, until it reaches stop_v, after which it
    /// holds; node_f gives the node's capacitance at its voltage.
    pub fn run(&self, gate: &Wave, node_f: &dyn Fn(f64) -> Result<f64>, stop_v: f64) -> Result<Wave> {
        match self.integrate(gate, node_f, Some(stop_v), MAX_STEPS)? {
            (wave, true) => Ok(wave),
            _ => bail!("a line's node does not reach {stop_v:.2} V within {} ns", MAX_STEPS as f64 * DT_S * 1e9),
        }
    }

    /// The node over a number of steps from the gate's first move, wherever it gets.
    pub fn run_for(&self, gate: &Wave, node_f: &dyn Fn(f64) -> Result<f64>, steps: usize) -> Result<Wave> {
        Ok(self.integrate(gate, node_f, None, steps)?.0)
    }

    fn integrate(&self, gate: &Wave, node_f: &dyn Fn(f64) -> Result<f64>, stop_v: Option<f64>, steps: usize) -> Result<(Wave, bool)> {
        let v = self.vddd_v;
        let first = gate.0.iter().position(|x| (x - gate.0[0]).abs() > START_SHARE * v).unwrap_or(0);
        let mut out = vec![0.0; first.max(1)];
        let (mut v_res, mut x) = (v, 0.0_f64);
        let channels = |v_res: f64, g: f64| -> Result<(f64, f64)> {
            Ok((self.switch.gate_charge_on_grid(self.switch_w_um, v_res - g)?, self.switch_n.gate_charge_on_grid(self.switch_n_w_um, g)?))
        };
        let (mut q_p, mut q_n) = channels(v_res, gate.at(0))?;
        for k in first.max(1) - 1..first.max(1) - 1 + steps {
            let g = gate.at(k);
            // The switch's source sits below its well at VDDD
            let vsg = (v_res - g - kit::PMOS_HV_LOGIC_BODY_SLOPE * (v - v_res)).max(0.0);
            let i_switch = if v_res > x { self.switch.current(self.switch_w_um, vsg, v_res - x)? } else { 0.0 };
            let i_starve = self.starve.current(self.starve_w_um, self.starve_vsg_v, v - v_res)?;
            let c_res = self.fixed_f + self.reservoir_f * (1.0 - (v - v_res) / self.knee_v).max(0.0);
            // Charge the switches' channels take from both sides
            let (p_now, n_now) = channels(v_res, g)?;
            let (dq_p, dq_n) = (p_now - q_p, q_n - n_now);
            (q_p, q_n) = (p_now, n_now);
            v_res += ((i_starve - i_switch) * DT_S - 0.5 * dq_p) / c_res;
            x += (i_switch * DT_S - 0.5 * (dq_p + dq_n)) / node_f(x)?;
            out.push(x);
            if stop_v.is_some_and(|stop| x >= stop) {
                return Ok((Wave(out), true));
            }
        }
        Ok((Wave(out), false))
    }
}

/// One delay line at one corner: its delay at every code.
#[derive(Clone, Debug)]
pub struct Line {
    pub delays_s: Vec<f64>,
}

impl Line {
    /// A line from its delay at a few codes: through them by the polynomial of their degree at
    /// every code, so that a line of 4 bits is integrated at four codes, not sixteen.
    pub fn from_samples(codes: &[u32], delays_s: &[f64], top: u32) -> Line {
        let at = |c: f64| -> f64 {
            (0..codes.len())
                .map(|i| {
                    let (ci, basis) = (f64::from(codes[i]), (0..codes.len()).filter(|&j| j != i).map(|j| f64::from(codes[j])));
                    delays_s[i] * basis.map(|cj| (c - cj) / (ci - cj)).product::<f64>()
                })
                .sum()
        };
        Line { delays_s: (0..=top).map(|k| at(f64::from(k))).collect() }
    }

    /// The delay at a code, straight between codes and on the end steps beyond the range.
    pub fn delay(&self, code: f64) -> f64 {
        let top = self.delays_s.len() - 1;
        let k = (code.floor().max(0.0) as usize).min(top - 1);
        self.delays_s[k] + (code - k as f64) * (self.delays_s[k + 1] - self.delays_s[k])
    }

    /// The mean step over the range.
    pub fn step(&self) -> f64 {
        let top = self.delays_s.len() - 1;
        (self.delays_s[top] - self.delays_s[0]) / top as f64
    }

    /// The code at which the delay is t, the inverse of delay; the delays must rise with the code.
    pub fn code_at(&self, t_s: f64) -> Result<f64> {
        if self.delays_s.windows(2).any(|p| p[1] <= p[0]) {
            bail!("a line's delay does not rise with every code");
        }
        let top = self.delays_s.len() - 1;
        let k = self.delays_s.windows(2).position(|p| t_s < p[1]).unwrap_or(top - 1);
        Ok(k as f64 + (t_s - self.delays_s[k]) / (self.delays_s[k + 1] - self.delays_s[k]))
    }
}

/// Capacitance of a PMOS capacitor of width w whose gate is a line's node at x: engaged, its
/// source and drain at high (VDDD for the always-on one, the supply of the code bits for the
/// others, with the well at VDDD above them), or not (at 0 V, the channel off).
fn cap(mos: &Mos, w_um: f64, vddd: f64, high: f64, x: f64, engaged: bool) -> Result<f64> {
    if engaged {
        mos.cgg(w_um, (high - x - kit::PMOS_HV_BODY_SLOPE * (vddd - high).max(0.0)).max(0.0))
    } else {
        Ok((kit::PMOS_CAP_OFF_SHARE_AT_0V + kit::PMOS_CAP_OFF_SHARE_PER_V * x.max(0.0)) * mos.cgg(w_um, 0.0)?)
    }
}

/// One line's node: its code capacitors, the always-on one, the gate it drives (NMOS and PMOS
/// width) and the switches' drains.
struct Node<'a> {
    caps: &'a Mos,
    lsb_w_um: f64,
    bits: u32,
    fixed_w_um: f64,
    fixed_f: f64,
    /// The code bits' high level
    bit_v: f64,
}

impl<'a> Node<'a> {
    #[allow(clippy::too_many_arguments)]
    fn new(d: &'a ControlDevices, caps: &'a Mos, lsb_w_um: f64, bits: u32, fixed_w_um: f64, (gate_n, gate_p): (f64, f64), vddd: f64, bit_v: f64) -> Result<Node<'a>> {
        let fixed = d.input_c(gate_n, gate_p, vddd)? + junction(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM);
        Ok(Node { caps, lsb_w_um, bits, fixed_w_um, fixed_f: fixed, bit_v })
    }

    /// The node's capacitance at x for a code.
    fn at(&self, code: u32, vddd: f64, x: f64) -> Result<f64> {
        let on = self.lsb_w_um * f64::from(code);
        let off = self.lsb_w_um * f64::from((1u32 << self.bits) - 1 - code);
        Ok(cap(self.caps, self.fixed_w_um, vddd, vddd, x, true)?
            + cap(self.caps, on, vddd, self.bit_v, x, true)?
            + cap(self.caps, off, vddd, self.bit_v, x, false)?
            + self.fixed_f)
    }
}

/// Leg A's path at one supply: the latch's two NANDs, the t_d line's node and its inverter, the
/// pulse gate, the t_pw line's node and the driver chain, each integrated on the waveforms of the
/// nodes that drive it.
pub struct Path<'a> {
    drive: &'a DriveDevices,
    /// The flag cell's first clock inverter on GB, the input of the driver's last stage
    flag_in_f: f64,
    chain: &'a Chain,
    v: f64,
    swp_gate_c_f: f64,
    nand: Gate<'a>,
    inverter: Gate<'a>,
    pulse_gate: Gate<'a>,
    td_ramp: Ramp<'a>,
    pw_ramp: Ramp<'a>,
    td_node: Node<'a>,
    pw_node: Node<'a>,
}

/// The gate-drain overlap of an NMOS and a PMOS on one input
fn coupling(wn_um: f64, wp_um: f64) -> f64 {
    kit::NMOS_HV_LOGIC_OVERLAP_F_PER_UM * wn_um + kit::PMOS_HV_LOGIC_OVERLAP_F_PER_UM * wp_um
}

/// Drain junctions of one-finger NMOS and PMOS of these total widths
fn junction(wn_um: f64, wp_um: f64) -> f64 {
    kit::NMOS_HV_LOGIC_JUNCTION_F_PER_UM * wn_um + kit::PMOS_HV_LOGIC_JUNCTION_F_PER_UM * wp_um
}

/// What a gate input of NMOS wn and PMOS wp loads its driver with over a swing of v: its gate
/// charge, and its overlap once more, as its own output swings the other way.
fn input(n: &Mos, p: &Mos, wn_um: f64, wp_um: f64, v: f64) -> Result<f64> {
    Ok((n.gate_charge(wn_um, v)? + p.gate_charge(wp_um, v)?) / v + coupling(wn_um, wp_um))
}

/// An inverter of NMOS wn and PMOS wp driving load_f.
fn inverter<'a>(n: &'a Mos, p: &'a Mos, wn_um: f64, wp_um: f64, load_f: f64, v: f64) -> Gate<'a> {
    Gate {
        pull_down: Network::One(Device { mos: n, w_um: wn_um, input: 0, overlap_f: coupling(wn_um, 0.0) }),
        pull_up: Network::One(Device { mos: p, w_um: wp_um, input: 0, overlap_f: coupling(0.0, wp_um) }),
        load_f,
        coupling_f: vec![coupling(wn_um, wp_um)],
        v,
    }
}

impl<'a> Path<'a> {
    /// The path at a VDDD of v, its code bits driven to bit_v.
    #[allow(clippy::too_many_arguments)]
    pub fn new(spec: &Spec, d: &'a ControlDevices, drive: &'a DriveDevices, chain: &'a Chain, b: &Bias, choice: &ControlChoice, v: f64, bit_v: f64, swp_gate_c_f: f64) -> Result<Path<'a>> {
        let s = &spec.dly;
        let [latch_n, latch_p] = s.latch_w_um;
        let [inv_n, inv_p] = s.inverter_w_um;
        let [gate_n, gate_p] = s.gate_w_um;
        let first = chain.stages[0];

        // Q drives the other NAND's QI input, whose output holds, and the t_d line's switches
        let q_load = d.input_c(latch_n, latch_p, v)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, v)? + junction(latch_n, 2.0 * latch_p);
        let n = |w: f64, input: usize| Device { mos: &d.logic_n, w_um: w, input, overlap_f: coupling(w, 0.0) };
        let p = |w: f64, input: usize| Device { mos: &d.logic_p, w_um: w, input, overlap_f: coupling(0.0, w) };
        // Inputs OWNN and QI; QI's NMOS sits at VSS
        let nand = Gate {
            pull_down: Network::series(n(latch_n, 1), n(latch_n, 0), junction(2.0 * latch_n, 0.0) + coupling(2.0 * latch_n, 0.0)),
            pull_up: Network::Parallel(vec![p(latch_p, 0), p(latch_p, 1)]),
            load_f: q_load,
            coupling_f: vec![coupling(latch_n, latch_p), coupling(0.0, latch_p)],
            v,
        };
        // XB drives the pulse gate and the t_pw line's switches
        let xb_load = input(&d.logic_n, &d.logic_p, gate_n, gate_p, v)? + d.input_c(SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM, v)? + junction(inv_n, inv_p);
        // Inputs XB and Z; Z's PMOS sits at VDDD
        let p_load = input(&drive.nmos, &drive.pmos, first.nmos_w_um, first.pmos_w_um, v)? + junction(2.0 * gate_n, gate_p);
        let pulse_gate = Gate {
            pull_down: Network::Parallel(vec![n(gate_n, 0), n(gate_n, 1)]),
            pull_up: Network::series(p(gate_p, 1), p(gate_p, 0), junction(0.0, 2.0 * gate_p) + coupling(0.0, 2.0 * gate_p)),
            load_f: p_load,
            coupling_f: vec![coupling(gate_n, gate_p), coupling(gate_n, 0.0)],
            v,
        };
        // GB also drives the flag cell's first clock inverter
        let [first_n, first_p] = spec.flag.clock_first_w_um;

        let vsg = v - b.vbp_v;
        Ok(Path {
            drive,
            flag_in_f: input(&d.logic_n, &d.logic_p, first_n, first_p, v)?,
            chain,
            v,
            swp_gate_c_f,
            nand,
            inverter: inverter(&d.logic_n, &d.logic_p, inv_n, inv_p, xb_load, v),
            pulse_gate,
            td_ramp: Ramp::new(d, s.td_units * spec.bias.pmos_w_um, vsg, v)?,
            pw_ramp: Ramp::new(d, s.pw_units * spec.bias.pmos_w_um, vsg, v)?,
            td_node: Node::new(d, &d.td_cap, s.td_cap_w_um, s.bits, choice.td_fixed_w_um, (inv_n, inv_p), v, bit_v)?,
            pw_node: Node::new(d, &d.pw_cap, s.pw_cap_w_um, s.bits, choice.pw_fixed_w_um, (gate_n, gate_p), v, bit_v)?,
        })
    }

    fn steady(&self) -> Wave {
        Wave(vec![self.v])
    }

    /// The other half's Q rising on OWNN's fall, then this half's Q falling: (QI, Q).
    pub fn latch(&self, other_ownn: &Wave) -> Result<(Wave, Wave)> {
        let qi = self.nand.run(&[other_ownn, &self.steady()], 0.0, 1)?;
        let q = self.q_fall(&qi)?;
        Ok((qi, q))
    }

    /// This half's Q falling on QI's rise, OWNN high.
    pub fn q_fall(&self, qi: &Wave) -> Result<Wave> {
        self.nand.run(&[&self.steady(), qi], self.v, 1)
    }

    /// The t_d line's node from Q's fall at a code, and XB.
    pub fn td_line(&self, q: &Wave, code: u32) -> Result<(Wave, Wave)> {
        let x = self.td_ramp.run(q, &|x| self.td_node.at(code, self.v, x), 0.85 * self.v)?;
        let xb = self.inverter.run(&[&x], self.v, 1)?;
        Ok((x, xb))
    }

    /// P's rise on XB's fall, with the t_pw line's node still at 0 V.
    pub fn pulse_rise(&self, xb: &Wave) -> Result<Wave> {
        self.pulse_gate.run(&[xb, &Wave(vec![0.0])], 0.0, 1)
    }

    /// The t_pw line's node from XB's fall at a code, and the whole pulse P.
    pub fn pulse(&self, xb: &Wave, code: u32) -> Result<(Wave, Wave)> {
        let z = self.pw_ramp.run(xb, &|z| self.pw_node.at(code, self.v, z), 0.85 * self.v)?;
        let p = self.pulse_gate.run(&[xb, &z], 0.0, 2)?;
        Ok((z, p))
    }

    /// The swp gate through the driver chain, until it has crossed half the supply as many times
    /// as P.
    pub fn gate(&self, p: &Wave, crossings: usize) -> Result<Wave> {
        let d = self.drive;
        let v = self.v;
        let count = self.chain.stages.len();
        let mut wave = p.clone();
        for (k, stage) in self.chain.stages.iter().enumerate() {
            let load = match self.chain.stages.get(k + 1) {
                Some(next) => input(&d.nmos, &d.pmos, next.nmos_w_um, next.pmos_w_um, v)? + if k + 2 == count { self.flag_in_f } else { 0.0 },
                None => self.swp_gate_c_f,
            } + junction(stage.nmos_w_um, stage.pmos_w_um);
            let start = if wave.0[0] > v / 2.0 { 0.0 } else { v };
            wave = inverter(&d.nmos, &d.pmos, stage.nmos_w_um, stage.pmos_w_um, load, v).run(&[&wave], start, crossings)?;
        }
        Ok(wave)
    }

}

/// A time on a wave that must be there.
fn crossing(wave: &Wave, v: f64, rising: bool, after_s: f64, what: &str) -> Result<f64> {
    wave.cross(v / 2.0, rising, after_s).with_context(|| format!("{what} does not cross half of {v:.2} V"))
}

/// Leg A's path up to Q's fall, which every code shares: the waves start where leg B's
/// comparator starts to charge its output.
struct Start {
    q: Wave,
    t_cross_s: f64,
    t_decide_s: f64,
    t_q_s: f64,
}

fn start(spec: &Spec, x: &ControlInputs, cmp: &Comparator, path: &Path) -> Result<Start> {
    let v = x.power.vout_v;
    let (ownn, lead) = decide(cmp, spec, x.devices, &|t| x.power.leg_over_vout(x.corner, t))?;
    let t_cross = lead as f64 * DT_S;
    let t_decide = crossing(&ownn, v, false, 0.0, "the comparator's output")?;
    let (_, q) = path.latch(&ownn)?;
    let t_q = crossing(&q, v, false, t_decide, "Q")?;
    Ok(Start { q, t_cross_s: t_cross, t_decide_s: t_decide, t_q_s: t_q })
}

/// Q's fall to P's rise at a TD code.
fn line_delay(path: &Path, s: &Start, code: u32, v: f64) -> Result<f64> {
    let (_, xb) = path.td_line(&s.q, code)?;
    Ok(crossing(&path.pulse_rise(&xb)?, v, true, s.t_q_s, "P")? - s.t_q_s)
}

/// P's rise to the swp gate's half swing at a TD code.
fn on_edge(path: &Path, s: &Start, code: u32, v: f64) -> Result<f64> {
    let (_, xb) = path.td_line(&s.q, code)?;
    let p = path.pulse_rise(&xb)?;
    let t_p = crossing(&p, v, true, s.t_q_s, "P")?;
    Ok(crossing(&path.gate(&p, 1)?, v, false, t_p, "the swp gate")? - t_p)
}

/// P from XB at a PW code, its rise and its width.
fn pulse_edges(path: &Path, xb: &Wave, code: u32, after_s: f64, v: f64) -> Result<(Wave, f64, f64)> {
    let (_, p) = path.pulse(xb, code)?;
    let t_rise = crossing(&p, v, true, after_s, "P")?;
    let width = crossing(&p, v, false, t_rise, "P")? - t_rise;
    Ok((p, t_rise, width))
}

/// Leg A's segments at given codes.
fn path_segments(path: &Path, s: &Start, td: u32, pw: u32, v: f64) -> Result<Segments> {
    let (_, xb) = path.td_line(&s.q, td)?;
    let (p, t_rise, width) = pulse_edges(path, &xb, pw, s.t_q_s, v)?;
    let g = path.gate(&p, 2)?;
    let t_on = crossing(&g, v, false, t_rise, "the swp gate")?;
    let t_off = crossing(&g, v, true, t_on, "the swp gate")?;
    Ok(Segments {
        decide_s: s.t_decide_s - s.t_cross_s,
        latch_s: s.t_q_s - s.t_decide_s,
        line_s: t_rise - s.t_q_s,
        pulse_s: width,
        drive_on_s: t_on - t_rise,
        drive_off_s: t_off - t_rise - width,
    })
}

/// Leg A's segments in the block at given codes, for a choice at one corner.
pub fn segments(spec: &Spec, x: &ControlInputs, chain: &Chain, choice: &ControlChoice, td: u32, pw: u32) -> Result<Segments> {
    let v = x.power.vout_v;
    let b = bias(&spec.bias, x.corner, x.devices, choice.rppd_l_um, v)?;
    let cmp = Comparator::new(spec, x.devices, &b, choice.signal_units, v)?;
    let path = Path::new(spec, x.devices, x.drive, chain, &b, choice, v, x.corner.vdd_v, x.power.swp_gate_c_f)?;
    path_segments(&path, &start(spec, x, &cmp, &path)?, td, pw, v)
}

/// The codes at which a line is integrated: both ends and two between, or every code of a
/// shorter line.
fn sample_codes(bits: u32) -> Vec<u32> {
    let top = (1u32 << bits) - 1;
    if top < 4 {
        return (0..=top).collect();
    }
    vec![0, (top + 1) / 3, (2 * top + 1) / 3, top]
}

/// The code nearest to a fractional one within the range.
fn nearest(code: f64, bits: u32) -> u32 {
    code.round().clamp(0.0, f64::from((1u32 << bits) - 1)) as u32
}

/// What the path model predicts at one corner: the codes where the search will hold each line
/// (before rounding), both lines at every code, and the segments at the held codes.
#[derive(Clone, Debug)]
pub struct Prediction {
    pub corner: String,
    pub td_code: f64,
    pub pw_code: f64,
    /// From Q's fall to P's rise at each TD code, and P's width at each PW code with the TD code held
    pub td: Line,
    pub pw: Line,
    pub segments: Segments,
}

/// The path model's codes at one corner for a choice: the same targets as control::evaluate (the
/// crossing less FON's lag, and the leg's window), reached through the path.
pub fn predict(spec: &Spec, x: &ControlInputs, chain: &Chain, choice: &ControlChoice) -> Result<Prediction> {
    let c = x.corner;
    let d = x.devices;
    let v = x.power.vout_v;
    let bits = spec.dly.bits;
    if !(v > 0.0 && v < c.vamp_v) {
        bail!("corner {}: VOUT = {v} V lies outside 0 to the source amplitude", c.name);
    }
    let b = bias(&spec.bias, c, d, choice.rppd_l_um, v)?;
    let cmp = Comparator::new(spec, d, &b, choice.signal_units, v)?;
    let path = Path::new(spec, d, x.drive, chain, &b, choice, v, c.vdd_v, x.power.swp_gate_c_f)?;
    let s = start(spec, x, &cmp, &path)?;

    let omega = 2.0 * std::f64::consts::PI * c.fc_hz;
    let window = (std::f64::consts::PI - 2.0 * (v / c.vamp_v).asin()) / omega;
    let flags = flags(spec, d, v)?;
    let on_target = spec.model.turn_on_late_ns * 1e-9 - flags.on_lag_s;
    let off_target = spec.model.turn_off_late_ns * 1e-9 - flags.off_lag_s;
    let half = 0.5 / c.fc_hz;

    // TD: the line, then the driver's turn-on at the code that the line gives with the driver at
    // mid-range, and again at the code that this gives
    let top = (1u32 << bits) - 1;
    let samples = sample_codes(bits);
    let lines = samples.iter().map(|&k| line_delay(&path, &s, k, v)).collect::<Result<Vec<f64>>>()?;
    let td = Line::from_samples(&samples, &lines, top);
    let line_target = |drive_on: f64| half + on_target - drive_on - (s.t_q_s - s.t_cross_s);
    let mut drive_on = on_edge(&path, &s, nearest(0.5 * f64::from(top), bits), v)?;
    let mut td_code = td.code_at(line_target(drive_on))?;
    drive_on = on_edge(&path, &s, nearest(td_code, bits), v)?;
    td_code = td.code_at(line_target(drive_on))?;

    // PW: the pulse with XB at the held TD code, then the driver's turn-off likewise
    let td_held = nearest(td_code, bits);
    let (_, xb) = path.td_line(&s.q, td_held)?;
    let widths = samples.iter().map(|&k| Ok(pulse_edges(&path, &xb, k, s.t_q_s, v)?.2)).collect::<Result<Vec<f64>>>()?;
    let pw = Line::from_samples(&samples, &widths, top);
    let on_time = window + off_target - on_target;
    let drive_off_at = |code: u32| -> Result<f64> { Ok(path_segments(&path, &s, td_held, code, v)?.drive_off_s) };
    let mut drive_off = drive_off_at(nearest(pw.code_at(on_time)?, bits))?;
    let mut pw_code = pw.code_at(on_time - drive_off + drive_on)?;
    drive_off = drive_off_at(nearest(pw_code, bits))?;
    pw_code = pw.code_at(on_time - drive_off + drive_on)?;

    let segments = path_segments(&path, &s, td_held, nearest(pw_code, bits), v)?;
    Ok(Prediction { corner: c.name.clone(), td_code, pw_code, td, pw, segments })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::lookup::Table;

    fn pmos(l_um: f64) -> Mos {
        let device = kit::device("sg13_hv_pmos").unwrap();
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tables/ihp-sg13g2/sg13_hv_pmos.csv");
        Mos::new(&Table::read(&path, device, 27.0, 1.0).unwrap(), "tt", l_um).unwrap()
    }

    fn nmos() -> Mos {
        let device = kit::device("sg13_hv_nmos").unwrap();
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tables/ihp-sg13g2/sg13_hv_nmos.csv");
        Mos::new(&Table::read(&path, device, 27.0, 1.0).unwrap(), "tt", 0.45).unwrap()
    }

    #[test]
    fn an_engaged_capacitor_sees_the_bits_less_its_node_and_its_well_above_them() {
        let caps = pmos(0.6);
        // Bits at 2.0 V, well at 2.1 V, node at 0.9 V: VSG of 1.1 V less 0.43 of the 0.1 V
        let hand = caps.cgg(0.4, 2.0 - 0.9 - 0.43 * 0.1).unwrap();
        assert!((cap(&caps, 0.4, 2.1, 2.0, 0.9, true).unwrap() - hand).abs() < 1e-21);
        // The always-on one, at VDDD with its well, has no such shift
        assert!((cap(&caps, 0.4, 2.1, 2.1, 0.9, true).unwrap() - caps.cgg(0.4, 1.2).unwrap()).abs() < 1e-21);
    }

    #[test]
    fn an_off_capacitor_grows_with_its_gate_by_the_measured_slope() {
        let caps = pmos(0.4);
        let c0 = caps.cgg(1.0, 0.0).unwrap();
        assert!((cap(&caps, 1.0, 2.1, 2.0, 0.0, false).unwrap() - 0.76 * c0).abs() < 1e-21);
        assert!((cap(&caps, 1.0, 2.1, 2.0, 1.2, false).unwrap() - (0.76 + 0.073 * 1.2) * c0).abs() < 1e-21);
        // A node below 0 V holds no less than at 0 V
        assert!((cap(&caps, 1.0, 2.1, 2.0, -0.05, false).unwrap() - 0.76 * c0).abs() < 1e-21);
    }

    #[test]
    fn an_input_loads_its_driver_with_its_gate_charge_and_its_overlap_once_more() {
        let (n, p) = (nmos(), pmos(0.4));
        let v = 2.0;
        let hand = (n.gate_charge(0.5, v).unwrap() + p.gate_charge(1.25, v).unwrap()) / v + 0.25e-15 * 0.5 + 0.17e-15 * 1.25;
        assert!((input(&n, &p, 0.5, 1.25, v).unwrap() - hand).abs() < 1e-21);
        assert!((junction(0.6, 2.4) - (0.40e-15 * 0.6 + 0.27e-15 * 2.4)).abs() < 1e-24);
        assert!((coupling(0.6, 2.4) - (0.25e-15 * 0.6 + 0.17e-15 * 2.4)).abs() < 1e-24);
    }

    #[test]
    fn the_sampled_codes_are_both_ends_and_two_between_or_every_code() {
        assert_eq!(sample_codes(4), vec![0, 5, 10, 15]);
        assert_eq!(sample_codes(5), vec![0, 10, 21, 31]);
        assert_eq!(sample_codes(2), vec![0, 1, 2, 3]);
        assert_eq!(nearest(-0.6, 4), 0);
        assert_eq!(nearest(15.6, 4), 15);
        assert_eq!(nearest(7.5, 4), 8);
    }
}
