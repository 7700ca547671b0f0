use std::f64::consts::PI;

use anyhow::{bail, Result};

/// Angle steps of one half cycle in the waveform model (4.8 ps at 144 MHz).
pub const STEPS: usize = 720;

/// Forward drop from a leg to VOUT through an off swp, at 2 mA into 200 um with the gate at VOUT:
/// the drain-to-well diode and the channel, which turns on as the leg becomes its source. Taken
/// from a one-device run at tt (0.725, 0.707 and 0.680 V at -20, 27 and 85 degC).
pub fn off_drop_v(temp_c: f64) -> f64 {
    0.707 - 0.00042 * (temp_c - 27.0)
}

/// What one corner and one set of sizes give the waveform model.
pub struct Path<'a> {
    pub fc_hz: f64,
    /// Open-circuit differential peak
    pub vamp_v: f64,
    /// Series resistance of both legs together
    pub rsrc_ohm: f64,
    pub rload_ohm: f64,
    pub decap_f: f64,
    /// Current drawn from VOUT by the control beside the gate drive (VDDA and the logic)
    pub control_a: f64,
    pub edges: Edges,
    pub off_drop_v: f64,
    /// Resistance of one swn device at a gate drive, and of swp at |VGS|
    pub ron_n: &'a dyn Fn(f64) -> Result<f64>,
    pub ron_p: &'a dyn Fn(f64) -> Result<f64>,
    /// Charge that one leg's gate drive draws from VOUT in a cycle, at an output voltage
    pub drive_charge: &'a dyn Fn(f64) -> Result<DriveCharge>,
    /// 10 to 90 % times of the swp gate, falling (switch on) and rising (switch off), in s, with
    /// the driver supplied at an output voltage
    pub gate_edges: &'a dyn Fn(f64) -> Result<(f64, f64)>,
}

/// Where the swp gate edges sit, each against the leg's crossing of VOUT, positive when late, s.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edges {
    pub on_late_s: f64,
    pub off_late_s: f64,
}

impl Edges {
    /// Both edges on the crossings.
    pub const IDEAL: Edges = Edges { on_late_s: 0.0, off_late_s: 0.0 };
}

/// Charge drawn from VDDD by one leg's driver in one cycle.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct DriveCharge {
    /// The swp gate, drawn as it rises at turn-off
    pub gate_c: f64,
    /// The driver's own nodes (gates and drain junctions), half at each edge
    pub chain_c: f64,
}

impl DriveCharge {
    pub fn total(&self) -> f64 {
        self.gate_c + self.chain_c
    }
}

/// One half cycle of the settled rectifier at one output voltage.
#[derive(Clone, Debug, Default)]
pub struct HalfCycle {
    pub vout_v: f64,
    /// Net charge into VOUT through the conducting leg (switch and off path)
    pub q_net_c: f64,
    pub q_forward_c: f64,
    pub q_reverse_c: f64,
    /// Energy in at the pins, and lost in swp's channel, the off path and swn
    pub e_in_j: f64,
    pub e_swp_j: f64,
    pub e_off_path_j: f64,
    pub e_swn_j: f64,
    pub v_pin_peak_v: f64,
    pub ripple_v: f64,
    pub drive: DriveCharge,
    /// At each step of the half cycle, the share of the source's voltage above VOUT that stands
    /// across the conducting swp, and so between the leg and VOUT
    pub leg_share: Vec<f64>,
    pub gate_fall_s: f64,
    pub gate_rise_s: f64,
    /// The most that the conducting leg stands above VOUT (the drop across swp and its off path)
    pub leg_over_vout_v: f64,
}

impl Path<'_> {
    fn omega(&self) -> f64 {
        2.0 * PI * self.fc_hz
    }

    /// Current drawn from VOUT beside the switches' own drive, at an output voltage.
    fn load_a(&self, vout_v: f64) -> f64 {
        vout_v / self.rload_ohm + self.control_a
    }

    /// Gate voltage of swp above 0 V at angle theta, for the turn-on edge centred at theta_on and
    /// the turn-off edge at theta_off. Each edge is a straight ramp whose 10 to 90 % time is given.
    fn gate_v(&self, vout_v: f64, theta: f64, (theta_on, fall_s): (f64, f64), (theta_off, rise_s): (f64, f64)) -> f64 {
        let w = self.omega();
        let ramp = |centre: f64, t1090: f64, rising: bool| -> f64 {
            let half = w * t1090 / 0.8 / 2.0;
            let x = if half <= 0.0 {
                if theta >= centre { 1.0 } else { 0.0 }
            } else {
                ((theta - centre + half) / (2.0 * half)).clamp(0.0, 1.0)
            };
            if rising { x } else { 1.0 - x }
        };
        // off before turn-on, on between, off again after turn-off
        let falling = ramp(theta_on, fall_s, false);
        let rising = ramp(theta_off, rise_s, true);
        vout_v * falling.max(rising)
    }

    /// The waveform of one half cycle at a given output voltage.
    pub fn half_cycle(&self, vout_v: f64) -> Result<HalfCycle> {
        let w = self.omega();
        let vs = self.vamp_v;
        if !(vout_v > 0.0 && vout_v < vs) {
            bail!("VOUT = {vout_v} V lies outside 0 to the source amplitude {vs} V");
        }
        let cross = (vout_v / vs).asin();
        let theta_on = cross + w * self.edges.on_late_s;
        let theta_off = PI - cross + w * self.edges.off_late_s;
        let drive = (self.drive_charge)(vout_v)?;
        let (fall_s, rise_s) = (self.gate_edges)(vout_v)?;

        let dtheta = PI / STEPS as f64;
        let dt = dtheta / w;
        let rs = self.rsrc_ohm;
        let mut out = HalfCycle { vout_v, drive, gate_fall_s: fall_s, gate_rise_s: rise_s, ..HalfCycle::default() };
        let mut v_pin_prev = 0.0_f64;
        let mut charge = 0.0_f64;
        let (mut low, mut high) = (0.0_f64, 0.0_f64);
        let load = self.load_a(vout_v);
        let mut drawn_on = false;
        let mut drawn_off = false;

        // Midpoint rule over the half cycle
        for k in 0..STEPS {
            let theta = (k as f64 + 0.5) * dtheta;
            let v_oc = vs * theta.sin();
            let vgs_p = vout_v - self.gate_v(vout_v, theta, (theta_on, fall_s), (theta_off, rise_s));
            let r_p = (self.ron_p)(vgs_p)?;
            // swn's conducting device has the high leg on its gate, about the pin voltage
            let r_n = (self.ron_n)(v_pin_prev.max(v_oc).max(0.0))?;

            // Loop through swp's channel, with the off path in parallel once the leg is a drop above VOUT
            let mut i_ch = (v_oc - vout_v) / (rs + r_n + r_p);
            let mut i_off = 0.0;
            if i_ch * r_p > self.off_drop_v {
                let i = (v_oc - vout_v - self.off_drop_v) / (rs + r_n);
                i_ch = self.off_drop_v / r_p;
                i_off = i - i_ch;
            }
            let i = i_ch + i_off;
            let v_pin = v_oc - i * rs;
            out.leg_over_vout_v = out.leg_over_vout_v.max(i_ch * r_p);
            out.leg_share.push(if i_off > 0.0 { self.off_drop_v / (v_oc - vout_v) } else { r_p / (rs + r_n + r_p) });
            v_pin_prev = v_pin;

            out.q_net_c += i * dt;
            if i >= 0.0 {
                out.q_forward_c += i * dt;
            } else {
                out.q_reverse_c -= i * dt;
            }
            out.e_in_j += v_pin * i * dt;
            out.e_swp_j += i_ch * i_ch * r_p * dt;
            out.e_off_path_j += i_off * self.off_drop_v * dt;
            out.e_swn_j += i * i * r_n * dt;
            out.v_pin_peak_v = out.v_pin_peak_v.max(v_pin);

            // Output node: the leg's current in, the load and control out, the driver's charge at its edges
            charge += (i - load) * dt;
            if !drawn_on && theta >= theta_on {
                charge -= drive.chain_c / 2.0;
                drawn_on = true;
            }
            if !drawn_off && theta >= theta_off {
                charge -= drive.gate_c + drive.chain_c / 2.0;
                drawn_off = true;
            }
            low = low.min(charge);
            high = high.max(charge);
        }
        out.ripple_v = (high - low) / self.decap_f;
        Ok(out)
    }

    /// Net charge a half cycle delivers beyond what the load, the control and the drive draw.
    fn surplus(&self, vout_v: f64) -> Result<(f64, HalfCycle)> {
        let half = self.half_cycle(vout_v)?;
        let drawn = self.load_a(vout_v) / (2.0 * self.fc_hz) + half.drive.total();
        Ok((half.q_net_c - drawn, half))
    }

    /// The settled output voltage: the highest one where a half cycle's net charge meets the
    /// draw, found by 50 mV steps down from the source amplitude and then bisection to 0.2 mV.
    /// A lower crossing, where the gates see too little drive, is the stalled state of a cold
    /// start, not the operating point.
    pub fn settle(&self) -> Result<Settled> {
        let mut high = self.vamp_v * (1.0 - 1e-6);
        let mut low = high;
        loop {
            low -= 0.05;
            if low <= 1e-3 {
                bail!("the rectifier cannot supply its load and control at any VOUT above 1 mV");
            }
            if self.surplus(low)?.0 > 0.0 {
                break;
            }
            high = low;
        }
        while high - low > 2e-4 {
            let mid = 0.5 * (low + high);
            if self.surplus(mid)?.0 > 0.0 {
                low = mid;
            } else {
                high = mid;
            }
        }
        let (_, half) = self.surplus(0.5 * (low + high))?;
        Ok(Settled::from_half(self, half))
    }
}

/// The figures of a settled operating point, powers in W.
#[derive(Clone, Debug)]
pub struct Settled {
    pub vout_v: f64,
    pub vce: f64,
    pub ripple_v: f64,
    pub p_in_w: f64,
    pub p_load_w: f64,
    pub p_swp_w: f64,
    pub p_swn_w: f64,
    pub p_off_path_w: f64,
    /// Gate drive of both swp (their gates) and both drivers' own nodes, from VOUT
    pub p_gate_w: f64,
    pub p_chain_w: f64,
    pub p_control_w: f64,
    pub pce_pct: f64,
    pub qrev_pct: f64,
    pub q_forward_c: f64,
    pub i_drive_a: f64,
    pub gate_fall_s: f64,
    pub gate_rise_s: f64,
    pub leg_over_vout_v: f64,
    pub leg_share: Vec<f64>,
}

impl Settled {
    fn from_half(path: &Path, h: HalfCycle) -> Settled {
        let f2 = 2.0 * path.fc_hz;
        let v = h.vout_v;
        let p_load = v * v / path.rload_ohm;
        let p_gate = v * h.drive.gate_c * f2;
        let p_chain = v * h.drive.chain_c * f2;
        let p_control = v * path.control_a;
        let p_swp = h.e_swp_j * f2;
        let p_swn = h.e_swn_j * f2;
        let p_off = h.e_off_path_j * f2;
        let p_in = h.e_in_j * f2;
        Settled {
            vout_v: v,
            vce: v / h.v_pin_peak_v,
            ripple_v: h.ripple_v,
            p_in_w: p_in,
            p_load_w: p_load,
            p_swp_w: p_swp,
            p_swn_w: p_swn,
            p_off_path_w: p_off,
            p_gate_w: p_gate,
            p_chain_w: p_chain,
            p_control_w: p_control,
            pce_pct: 100.0 * p_load / p_in,
            qrev_pct: 100.0 * h.q_reverse_c / h.q_forward_c,
            q_forward_c: h.q_forward_c,
            i_drive_a: h.drive.total() * f2,
            gate_fall_s: h.gate_fall_s,
            gate_rise_s: h.gate_rise_s,
            leg_over_vout_v: h.leg_over_vout_v,
            leg_share: h.leg_share,
        }
    }

    /// Switch path (both swp, swn and the off path) as a share of the input power.
    pub fn switch_path_pct(&self) -> f64 {
        100.0 * (self.p_swp_w + self.p_swn_w + self.p_off_path_w) / self.p_in_w
    }

    pub fn share_pct(&self, p_w: f64) -> f64 {
        100.0 * p_w / self.p_in_w
    }
}
