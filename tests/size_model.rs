use std::f64::consts::PI;

use anyhow::Result;
use powrix::size::rect::{DriveCharge, Edges, Path};

const FC: f64 = 144e6;
const VS: f64 = 2.5;
const RS: f64 = 20.0;
const RN: f64 = 10.0;
const RP: f64 = 50.0;
const DECAP: f64 = 100e-12;

fn fixed(r: f64) -> impl Fn(f64) -> Result<f64> {
    move |_| Ok(r)
}

/// A switch of fixed resistance while its gate is driven at all, open otherwise.
fn switch(r: f64) -> impl Fn(f64) -> Result<f64> {
    move |vgs| Ok(if vgs > 1e-9 { r } else { 1e15 })
}

fn sharp_edges(_: f64) -> Result<(f64, f64)> {
    Ok((0.0, 0.0))
}

fn no_drive(_: f64) -> Result<DriveCharge> {
    Ok(DriveCharge::default())
}

/// Ideal switches of fixed resistance, sharp edges at the crossings, no control and no drive.
fn ideal<'a>(ron_n: &'a dyn Fn(f64) -> Result<f64>, ron_p: &'a dyn Fn(f64) -> Result<f64>) -> Path<'a> {
    Path {
        fc_hz: FC,
        vamp_v: VS,
        rsrc_ohm: RS,
        rload_ohm: 2000.0,
        decap_f: DECAP,
        control_a: 0.0,
        edges: Edges::IDEAL,
        off_drop_v: 100.0,
        ron_n,
        ron_p,
        drive_charge: &no_drive,
        gate_edges: &sharp_edges,
    }
}

fn within(a: f64, b: f64, tolerance: f64) -> bool {
    (a / b - 1.0).abs() <= tolerance
}

// HAND CALCULATIONS OF ONE HALF CYCLE

/// Charge of one conduction pulse: the integral of (Vs sin t - V) / R from asin(V/Vs) to its mirror.
fn pulse_charge(v: f64, r: f64) -> f64 {
    let t1 = (v / VS).asin();
    (2.0 * VS * t1.cos() - v * (PI - 2.0 * t1)) / (2.0 * PI * FC * r)
}

/// Integral of the squared current of that pulse over time.
fn pulse_i2(v: f64, r: f64) -> f64 {
    let t1 = (v / VS).asin();
    let t2 = PI - t1;
    let f = |t: f64| VS * VS * (t / 2.0 - (2.0 * t).sin() / 4.0) + 2.0 * VS * v * t.cos() + v * v * t;
    (f(t2) - f(t1)) / (r * r) / (2.0 * PI * FC)
}

#[test]
fn pulse_charge_and_losses_agree_with_the_closed_form() {
    let (n, p) = (fixed(RN), switch(RP));
    let path = ideal(&n, &p);
    let v = 2.1;
    let h = path.half_cycle(v).unwrap();
    let r = RS + RN + RP;
    assert!(within(h.q_net_c, pulse_charge(v, r), 1e-3), "{} against {}", h.q_net_c, pulse_charge(v, r));
    assert!(within(h.e_swp_j, RP * pulse_i2(v, r), 2e-3), "{} against {}", h.e_swp_j, RP * pulse_i2(v, r));
    assert!(within(h.e_swn_j, RN * pulse_i2(v, r), 2e-3));
    assert!(h.q_reverse_c < 1e-9 * h.q_forward_c);

    // The pins see VOUT plus both switch drops at the peak of the current
    let peak = v + (VS - v) * (RN + RP) / r;
    assert!(within(h.v_pin_peak_v, peak, 1e-4), "{} against {peak}", h.v_pin_peak_v);

    // A factor of 2 in either resistance would show
    assert!(!within(h.e_swp_j, 2.0 * RP * pulse_i2(v, r), 0.2));
}

#[test]
fn settled_output_meets_the_load_and_the_power_adds_up() {
    let (n, p) = (fixed(RN), switch(RP));
    let path = ideal(&n, &p);
    let s = path.settle().unwrap();

    // Bisection of the closed-form balance, done apart
    let r = RS + RN + RP;
    let (mut lo, mut hi) = (0.1, VS - 1e-6);
    for _ in 0..60 {
        let mid = 0.5 * (lo + hi);
        if 2.0 * FC * pulse_charge(mid, r) > mid / 2000.0 {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    assert!((s.vout_v - lo).abs() < 1e-3, "{} against {lo}", s.vout_v);

    let losses = s.p_swp_w + s.p_swn_w + s.p_off_path_w;
    assert!(within(s.p_in_w, s.p_load_w + losses, 2e-3), "{} against {}", s.p_in_w, s.p_load_w + losses);
    assert!(within(s.pce_pct, 100.0 * s.p_load_w / (s.p_load_w + losses), 2e-3));
    assert!(s.vce > 0.85 && s.vce < 1.0);
}

#[test]
fn control_and_drive_are_drawn_from_the_output() {
    let (n, p) = (fixed(RN), switch(RP));
    let drive = |_: f64| Ok(DriveCharge { gate_c: 0.6e-12, chain_c: 0.2e-12 });
    let mut path = ideal(&n, &p);
    path.control_a = 70e-6;
    path.drive_charge = &drive;
    let s = path.settle().unwrap();
    assert!(within(s.i_drive_a, 2.0 * FC * 0.8e-12, 1e-9));
    assert!(within(s.p_gate_w, s.vout_v * 2.0 * FC * 0.6e-12, 1e-9));
    assert!(within(s.p_control_w, s.vout_v * 70e-6, 1e-9));
    let drawn = s.p_gate_w + s.p_chain_w + s.p_control_w;
    let losses = s.p_swp_w + s.p_swn_w + s.p_off_path_w;
    assert!(within(s.p_in_w, s.p_load_w + drawn + losses, 2e-3));

    // More draw lowers the output
    let plain = ideal(&n, &p).settle().unwrap();
    assert!(s.vout_v < plain.vout_v);
}

#[test]
fn late_turn_off_returns_charge_as_the_slope_says() {
    let (n, p) = (fixed(RN), switch(RP));
    let r = RS + RN + RP;
    let v = 2.1;
    let late = 0.1e-9;
    let mut path = ideal(&n, &p);
    path.edges = Edges { on_late_s: 0.0, off_late_s: late };
    let h = path.half_cycle(v).unwrap();

    // The leg falls below VOUT at slope s = w Vs cos(t1); the current grows as s t / R
    let w = 2.0 * PI * FC;
    let slope = w * VS * (v / VS).asin().cos();
    let hand = slope * late * late / (2.0 * r);
    assert!(within(h.q_reverse_c, hand, 0.05), "{} against {hand}", h.q_reverse_c);

    // An early turn-off returns nothing
    path.edges = Edges { on_late_s: 0.0, off_late_s: -late };
    let early = path.half_cycle(v).unwrap();
    assert!(early.q_reverse_c < 1e-9 * early.q_forward_c);

    // An early turn-on returns charge as well
    path.edges = Edges { on_late_s: -late, off_late_s: 0.0 };
    let early_on = path.half_cycle(v).unwrap().q_reverse_c;
    assert!(within(early_on, hand, 0.05), "{early_on} against {hand}");
}

#[test]
fn off_path_carries_the_pulse_above_its_drop() {
    let n = fixed(RN);
    let off = fixed(1e12);
    let mut path = ideal(&n, &off);
    path.off_drop_v = 0.7;
    let v = 1.6;
    let h = path.half_cycle(v).unwrap();
    let q = pulse_charge(v + 0.7, RS + RN);
    assert!(within(h.q_net_c, q, 1e-3), "{} against {q}", h.q_net_c);
    assert!(within(h.e_off_path_j, 0.7 * q, 1e-3));
    assert!(h.e_swp_j < 1e-6 * h.e_off_path_j);
}

#[test]
fn ripple_is_the_charge_above_the_load_over_the_decap() {
    let (n, p) = (fixed(RN), switch(RP));
    let path = ideal(&n, &p);
    let v = 2.1;
    let h = path.half_cycle(v).unwrap();
    let load = v / 2000.0;

    // The output rises while the pulse exceeds the load current: from t_a to t_b, where
    // (Vs sin t - V) / R = I. Over that span it gains the pulse's charge less the load's.
    let r = RS + RN + RP;
    let w = 2.0 * PI * FC;
    let ta = ((v + load * r) / VS).asin();
    let tb = PI - ta;
    let f = |t: f64| -VS * t.cos() - v * t;
    let gain = (f(tb) - f(ta)) / (w * r) - load * (tb - ta) / w;
    let hand = gain / DECAP;
    assert!(within(h.ripple_v, hand, 2e-3), "{} against {hand}", h.ripple_v);
}

#[test]
fn slow_gate_edges_centred_on_the_crossings_return_charge() {
    // The switch conducts from 0.6 V of gate drive, so a ramp centred on a crossing starts to
    // conduct before the leg rises above VOUT and goes on after it falls below
    let n = fixed(RN);
    let ramp = |vgs: f64| Ok(if vgs < 0.6 { 1e12 } else { RP * 1.4 / (vgs - 0.6) });
    let qrev = |edge_s: f64| {
        let mut path = ideal(&n, &ramp);
        path.off_drop_v = 0.7;
        let edges = move |_: f64| Ok((edge_s, edge_s));
        path.gate_edges = &edges;
        path.settle().unwrap().qrev_pct
    };
    let (sharp, slow, slower) = (qrev(0.0), qrev(0.15e-9), qrev(0.3e-9));
    assert!(sharp < 1e-6 && sharp < slow && slow < slower, "{sharp} {slow} {slower}");
}

#[test]
fn a_voltage_outside_the_source_fails() {
    let (n, p) = (fixed(RN), switch(RP));
    let path = ideal(&n, &p);
    assert!(path.half_cycle(VS + 0.1).is_err());
    assert!(path.half_cycle(0.0).is_err());
}

#[test]
fn a_load_the_source_cannot_carry_fails() {
    let (n, p) = (fixed(RN), switch(RP));
    let mut path = ideal(&n, &p);
    path.control_a = 1.0;
    let err = path.settle().unwrap_err().to_string();
    assert!(err.contains("cannot supply"), "{err}");
}
