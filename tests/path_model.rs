use std::path::Path;

use powrix::kit::{self, DeviceFacts};
use powrix::size::control::{ControlDevices, PowerPoint};
use powrix::size::path::{Line, Ramp};
use powrix::size::switch::Mos;
use powrix::size::wave::{Device, Gate, Network, Wave, DT_S};
use powrix::size::{self, Corner};
use powrix::spec::Spec;
use powrix::tables::lookup::Table;

mod common;
use common::ROOT;

fn table(model: &str) -> Table {
    let device: &DeviceFacts = kit::device(model).unwrap();
    Table::read(&Path::new(ROOT).join(format!("tables/ihp-sg13g2/{model}.csv")), device, 27.0, 1.0).unwrap()
}

fn typical() -> (Spec, Corner, ControlDevices) {
    let root = Path::new(ROOT);
    let mut spec = Spec::read(&root.join("specs/rect144.toml")).unwrap();
    spec.limits = root.join(&spec.limits);
    let corners = size::read_corners(&spec.limits).unwrap();
    let tt = corners.into_iter().find(|c| c.name == "tt_27").unwrap();
    let dirs = size::TableDirs { committed: &root.join("tables"), built: &root.join("build/tables") };
    let tables = size::read_tables(&spec, &dirs, &tt).unwrap();
    let devices = ControlDevices::new(&spec, &tt, &tables).unwrap();
    (spec, tt, devices)
}

fn close(a: f64, b: f64, share: f64) -> bool {
    (a - b).abs() <= share * b.abs()
}

// CURRENT BELOW 1 V ACROSS

#[test]
fn current_meets_the_sweeps_and_follows_the_parabola_between() {
    let mos = Mos::new(&table("sg13_hv_nmos"), "tt", 0.45).unwrap();
    let (w, vgs) = (0.6, 2.0);
    let (i0, i1, i2) = (mos.id(w, vgs, 0.05).unwrap(), mos.id(w, vgs, 1.0).unwrap(), mos.id(w, vgs, 2.0).unwrap());
    assert!(close(mos.current(w, vgs, 0.05).unwrap(), i0, 1e-9));
    assert!(close(mos.current(w, vgs, 1.0).unwrap(), i1, 1e-9));
    assert!(close(mos.current(w, vgs, 1.5).unwrap(), mos.id(w, vgs, 1.5).unwrap(), 1e-9));

    // Hand figures: the saturation line through the upper sweeps, and the saturation voltage at which
    // isat (2x - x^2) meets the lowest sweep
    let clm = i2 - i1;
    let isat = |v: f64| i1 + clm * (v - 1.0);
    let r = i0 / isat(0.05);
    let vdsat = (0.05 * (1.0 + (1.0 - r).sqrt()) / r).min(1.0);
    let x = 0.3 / vdsat;
    assert!(x < 1.0, "vdsat {vdsat}");
    assert!(close(mos.current(w, vgs, 0.3).unwrap(), isat(0.3) * (2.0 * x - x * x), 1e-9));
    // Past the saturation voltage it lies on the line
    let past = (vdsat + 1.0) / 2.0;
    assert!(close(mos.current(w, vgs, past).unwrap(), isat(past), 1e-9));
    // Above the straight line of id from the lowest sweep to the next, which it replaces
    assert!(mos.current(w, vgs, 0.5).unwrap() > mos.id(w, vgs, 0.5).unwrap());
}

#[test]
fn current_is_zero_with_nothing_across() {
    let mos = Mos::new(&table("sg13_hv_pmos"), "tt", 0.4).unwrap();
    assert_eq!(mos.current(1.0, 1.5, 0.0).unwrap(), 0.0);
    assert_eq!(mos.current(1.0, 1.5, -0.3).unwrap(), 0.0);
}

// LINES AT EVERY CODE

#[test]
fn line_from_four_codes_holds_a_cubic_exactly_and_inverts() {
    let f = |c: f64| 1e-9 + 70e-12 * c - 0.4e-12 * c * c + 0.01e-12 * c * c * c;
    let codes = [0, 5, 10, 15];
    let line = Line::from_samples(&codes, &codes.map(|c| f(f64::from(c))), 15);
    for k in 0..=15 {
        assert!((line.delay(f64::from(k)) - f(f64::from(k))).abs() < 1e-16, "code {k}");
    }
    assert!((line.step() - (f(15.0) - f(0.0)) / 15.0).abs() < 1e-18);
    let t = line.delay(7.25);
    assert!((line.code_at(t).unwrap() - 7.25).abs() < 1e-9);
    // Beyond the range on the end steps
    assert!((line.code_at(f(0.0) - 0.5 * (f(1.0) - f(0.0))).unwrap() + 0.5).abs() < 1e-9);
    assert!((line.code_at(f(15.0) + 2.0 * (f(15.0) - f(14.0))).unwrap() - 17.0).abs() < 1e-9);
}

#[test]
fn a_line_whose_delay_falls_with_a_code_has_no_inverse() {
    let line = Line { delays_s: vec![1e-9, 1.1e-9, 1.1e-9, 1.3e-9] };
    assert!(line.code_at(1.2e-9).is_err());
    let line = Line { delays_s: vec![1e-9, 1.2e-9, 1.1e-9, 1.3e-9] };
    assert!(line.code_at(1.2e-9).is_err());
}

// WAVES AND GATES

#[test]
fn a_crossing_lies_between_its_samples_by_a_straight_line() {
    let wave = Wave(vec![0.0, 0.2, 0.6, 1.0]);
    assert!((wave.cross(0.5, true, 0.0).unwrap() - 1.75 * DT_S).abs() < 1e-18);
    assert!(wave.cross(0.5, false, 0.0).is_none());
    assert!(wave.cross(1.5, true, 0.0).is_none());
    assert!(wave.cross(0.1, true, 2.0 * DT_S).is_none());
    // A 10 to 90 % edge of 80 ps has a whole ramp of 100 ps
    let edge = Wave::edge_at(0.0, 2.0, 200e-12, 80e-12);
    assert!((edge.edge(2.0, true).unwrap() - 80e-12).abs() < 0.5e-12);
    assert!((edge.cross(1.0, true, 0.0).unwrap() - 200e-12).abs() < 0.5e-12);
}

#[test]
fn a_gate_that_never_crosses_half_its_supply_fails() {
    let (_, _, d) = typical();
    let gate = Gate {
        pull_down: Network::One(Device { mos: &d.logic_n, w_um: 1.0, input: 0, overlap_f: 0.0 }),
        pull_up: Network::One(Device { mos: &d.logic_p, w_um: 1.0, input: 0, overlap_f: 0.0 }),
        load_f: 5e-15,
        coupling_f: vec![0.0],
        v: 2.0,
    };
    // The input never leaves 0 V, so the output stays high
    assert!(gate.run(&[&Wave(vec![0.0])], 2.0, 1).is_err());
    // A rising input pulls it low
    let out = gate.run(&[&Wave::edge_at(0.0, 2.0, 50e-12, 20e-12)], 2.0, 1).unwrap();
    assert!(out.cross(1.0, false, 0.0).is_some());
}

// LINE NODES

#[test]
fn the_switches_take_half_their_channels_from_the_node_as_their_gate_falls() {
    // A PMOS switch of no width conducts nothing, so the node only loses half the gate charge
    // of the NMOS switch, whose channel goes as its gate falls from 2 V to 0 V
    let (_, _, d) = typical();
    let v = 2.0;
    let mut ramp = Ramp::new(&d, 5.6, 1.0, v).unwrap();
    ramp.switch_w_um = 0.0;
    let c = 10e-15;
    let gate = Wave::edge_at(v, 0.0, 50e-12, 20e-12);
    let node = ramp.run_for(&gate, &|_| Ok(c), 200).unwrap();
    let hand = -0.5 * d.logic_n.gate_charge_on_grid(0.3, v).unwrap() / c;
    assert!(hand < -0.01, "{hand}");
    assert!((node.at(10_000) - hand).abs() < 1e-3 * hand.abs(), "{} against {hand}", node.at(10_000));

    // It never reaches a level above 0 V
    assert!(ramp.run(&gate, &|_| Ok(c), 0.1).is_err());
}

// THE LEG

#[test]
fn leg_over_vout_is_the_sine_less_vout_times_the_share() {
    let (_, tt, _) = typical();
    let v = 2.0;
    let point = |share: f64| PowerPoint {
        vout_v: v,
        swp_gate_c_f: 0.0,
        gate_rise_s: 0.0,
        gate_fall_s: 0.0,
        leg_over_vout_v: 0.0,
        leg_share: vec![share; 720],
        leg_cross_rad: (v / tt.vamp_v).asin(),
    };
    let omega = 2.0 * std::f64::consts::PI * tt.fc_hz;
    let t = 200e-12;
    let hand = tt.vamp_v * ((v / tt.vamp_v).asin() + omega * t).sin() - v;
    assert!((point(1.0).leg_over_vout(&tt, t) - hand).abs() < 1e-12);
    assert!((point(0.5).leg_over_vout(&tt, t) - 0.5 * hand).abs() < 1e-12);
    assert!(point(1.0).leg_over_vout(&tt, 0.0).abs() < 1e-12);
    // Below VOUT before the crossing
    assert!(point(1.0).leg_over_vout(&tt, -t) < 0.0);
}
