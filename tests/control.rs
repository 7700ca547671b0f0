use std::path::Path;

use powrix::design::Design;
use powrix::size::control::{self, Comparator, ControlDevices, Line};
use powrix::size::{self, report, Sizing};
use powrix::spec::Spec;

mod common;
use common::ROOT;

fn spec_with(changes: &[(&str, &str)]) -> Spec {
    let root = Path::new(ROOT);
    let mut text = std::fs::read_to_string(root.join("specs/rect144.toml")).unwrap();
    for (key, line) in changes {
        let start = text.lines().position(|l| l.starts_with(&format!("{key} ="))).unwrap_or_else(|| panic!("no {key} in the spec"));
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[start] = line.to_string();
        text = lines.join("\n");
    }
    let mut spec = Spec::parse(&text).unwrap();
    spec.limits = root.join(&spec.limits);
    spec
}

fn run(spec: &Spec) -> anyhow::Result<(Sizing, Design)> {
    run_result(spec)
}

/// The error of a run that must fail.
fn refused(spec: &Spec) -> String {
    match run_result(spec) {
        Ok(_) => panic!("size passed"),
        Err(e) => format!("{e:#}"),
    }
}

fn run_result(spec: &Spec) -> anyhow::Result<(Sizing, Design)> {
    let root = Path::new(ROOT);
    let (committed, built) = (root.join("tables"), root.join("build/tables"));
    size::run(spec, &size::TableDirs { committed: &committed, built: &built })
}

fn typical() -> (Spec, ControlDevices) {
    let spec = spec_with(&[]);
    let root = Path::new(ROOT);
    let corners = size::read_corners(&spec.limits).unwrap();
    let dirs = size::TableDirs { committed: &root.join("tables"), built: &root.join("build/tables") };
    let tt = corners.iter().find(|c| c.name == "tt_27").unwrap();
    let tables = size::read_tables(&spec, &dirs, tt).unwrap();
    let devices = ControlDevices::new(&spec, tt, &tables).unwrap();
    (spec, devices)
}

// HAND CALCULATIONS

#[test]
fn line_step_is_the_mean_over_the_range() {
    let line = Line { first_s: 1.0e-9, last_s: 2.05e-9, top_code: 15.0, c0_f: 10e-15, c_lsb_f: 0.35e-15, v_th_v: 1.0, reservoir_f: 0.0, lead_s: 0.0 };
    assert!((line.step() - 70e-12).abs() < 1e-15, "{}", line.step());
    assert!((line.delay(7.0) - 1.49e-9).abs() < 1e-15);
}

#[test]
fn ramp_without_reservoir_is_c_dv_over_the_starving_current() {
    // An empty reservoir and a switch that closes at once: the node charges at the starving
    // current, 10 fF to 1 V at about 5 uA in 2 ns, and one LSB of 0.35 fF adds 70 ps
    let (_, d) = typical();
    let vsg = 1.0;
    let mut ramp = control::Ramp::new(&d, 5.0, vsg, 2.0, 1e-12).unwrap();
    ramp.reservoir_f = 0.0;
    ramp.fixed_f = 1e-18;
    let i = d.bias_p.id(5.0, vsg, 1.0).unwrap();
    let (t0, _) = ramp.time_to(10e-15, 1.0).unwrap();
    let (t1, _) = ramp.time_to(10.35e-15, 1.0).unwrap();
    let hand = 10e-15 * 1.0 / i;
    // The switch's drop and the starving device's own VDS move the current by up to a fifth
    assert!((t0 / hand - 1.0).abs() < 0.25, "{t0:e} against {hand:e} at {i:e} A");
    assert!(((t1 - t0) / (0.35e-15 / i) - 1.0).abs() < 0.25, "{:e} against {:e}", t1 - t0, 0.35e-15 / i);
}

#[test]
fn a_full_reservoir_shortens_the_ramp_by_about_its_charge() {
    let (_, d) = typical();
    let plain = {
        let mut r = control::Ramp::new(&d, 5.0, 1.0, 2.0, 1e-12).unwrap();
        r.reservoir_f = 0.0;
        r.time_to(20e-15, 1.0).unwrap().0
    };
    let shared = control::Ramp::new(&d, 5.0, 1.0, 2.0, 1e-12).unwrap().time_to(20e-15, 1.0).unwrap().0;
    assert!(shared < plain, "{shared:e} against {plain:e}");
}

#[test]
fn comparator_delay_is_the_integral_of_c_dv_over_i() {
    let (spec, d) = typical();
    let b = control::bias(&spec.bias, &size::read_corners(&spec.limits).unwrap()[0], &d, 61.0, 2.0).unwrap();
    let cmp = Comparator::new(&spec, &d, &b, 1.0, 2.0).unwrap();
    let od = 0.1;

    // Simpson's rule over the output's swing from the net currents at its ends and middle
    let v = cmp.v_switch_v;
    let i = |x: f64| cmp.net_a(&d, od, x).unwrap();
    let hand = cmp.c_out_f * v / 6.0 * (1.0 / i(0.0) + 4.0 / i(v / 2.0) + 1.0 / i(v));
    let model = cmp.charge_time(&d, od).unwrap();
    assert!((model / hand - 1.0).abs() < 0.05, "model {model:e} s, hand {hand:e} s");

    // More overdrive decides sooner
    assert!(cmp.delay_step(&d, 0.3).unwrap() < cmp.delay_step(&d, 0.1).unwrap());
}

#[test]
fn reference_meets_its_own_equation() {
    let (spec, d) = typical();
    let corner = &size::read_corners(&spec.limits).unwrap()[0];
    let b = control::bias(&spec.bias, corner, &d, 61.0, 2.0).unwrap();
    let narrow = d.bias_n.vgs_at(spec.bias.nmos_w_um, b.unit_a, 1.0).unwrap();
    let wide = d.bias_n.vgs_at(spec.bias.ratio * spec.bias.nmos_w_um, b.unit_a, 1.0).unwrap();
    let drop = (1.0 + powrix::kit::NMOS_HV_BODY_SLOPE) * b.unit_a * b.rppd_ohm;
    assert!((narrow - wide - drop).abs() < 1e-6, "{narrow} - {wide} against {drop}");
    // rppd of 61 um at 260 Ohm a square
    assert!((b.rppd_ohm - 260.0 * 61.0 / 0.506).abs() < 1e-6, "{}", b.rppd_ohm);
}

// PICKS

#[test]
fn margin_names_the_tighter_end_in_either_order() {
    assert_eq!(control::margin(&[3.2, 12.6], 4), (2.0, 1, true));
    assert_eq!(control::margin(&[12.6, 3.2], 4), (2.0, 0, true));
    assert_eq!(control::margin(&[1.9, 11.0], 4), (2.0, 0, false));
    assert_eq!(control::margin(&[11.0, 1.9], 4), (2.0, 1, false));
    assert_eq!(control::margin(&[-1.2, 7.0], 4), (-1.0, 0, false));
}

#[test]
fn comparator_sink_is_the_least_that_decides_in_either_order() {
    // Three units release too slowly, four is the least that does everything in time
    let (a, _) = run(&spec_with(&[("signal_units", "signal_units = [8.0, 4.0, 3.0]")])).unwrap();
    let (b, _) = run(&spec_with(&[("signal_units", "signal_units = [3.0, 4.0, 8.0]")])).unwrap();
    assert_eq!(a.control.as_ref().unwrap().choice.signal_units, 4.0);
    assert_eq!(b.control.as_ref().unwrap().choice.signal_units, 4.0);
    let err = refused(&spec_with(&[("signal_units", "signal_units = [3.0, 2.0]")]));
    assert!(err.contains("no comparator sink"), "{err}");
}

#[test]
fn rppd_length_gives_the_unit_current_nearest_the_spec() {
    let (spec, d) = typical();
    let corner = size::read_corners(&spec.limits).unwrap().into_iter().find(|c| c.name == "tt_27").unwrap();
    let chosen = control::pick_rppd(&spec.bias, &corner, &d, 2.1).unwrap();
    let miss = |l: f64| (control::bias(&spec.bias, &corner, &d, l, 2.1).unwrap().unit_a * 1e6 - spec.bias.unit_ua).abs();
    assert!(miss(chosen) <= miss(chosen - 1.0) && miss(chosen) <= miss(chosen + 1.0), "{chosen} um");
}

// RANGE AND STEP

/// check_codes on two corners' codes with 3 spare codes of 4 bits: the error, or None.
fn spare_check(td: [f64; 2], pw: [f64; 2]) -> Option<String> {
    let codes = [("tt_27", td[0], pw[0]), ("ss_85", td[1], pw[1])];
    control::check_codes(&codes, 4, 3).err().map(|e| format!("{e:#}"))
}

#[test]
fn a_code_just_inside_three_spare_codes_passes_in_either_order() {
    // 2.6 rounds to code 3 and 12.4 to code 12, three codes from each end of 0 to 15
    for (td, pw) in [([3.0, 12.0], [12.0, 3.0]), ([12.0, 3.0], [3.0, 12.0]), ([2.6, 12.4], [12.4, 2.6])] {
        assert_eq!(spare_check(td, pw), None, "td {td:?}, pw {pw:?}");
    }
}

#[test]
fn a_code_just_past_three_spare_codes_fails_at_either_end_in_either_order() {
    for (td, pw, line, corner, end) in [
        ([2.0, 12.0], [8.0, 8.0], "t_d", "tt_27", "bottom"),
        ([12.0, 2.0], [8.0, 8.0], "t_d", "ss_85", "bottom"),
        ([3.0, 13.0], [8.0, 8.0], "t_d", "ss_85", "top"),
        ([13.0, 3.0], [8.0, 8.0], "t_d", "tt_27", "top"),
        ([8.0, 8.0], [2.4, 12.0], "t_pw", "tt_27", "bottom"),
        ([8.0, 8.0], [12.0, 2.4], "t_pw", "ss_85", "bottom"),
        ([8.0, 8.0], [3.0, 12.6], "t_pw", "ss_85", "top"),
        ([8.0, 8.0], [12.6, 3.0], "t_pw", "tt_27", "top"),
    ] {
        let err = spare_check(td, pw).unwrap_or_else(|| panic!("td {td:?}, pw {pw:?} passed"));
        assert!(
            err.contains(&format!("the {line} line cannot hold the settled code of {corner} with 3 codes to spare")) && err.contains(&format!("the {end} of its range")),
            "td {td:?}, pw {pw:?}: {err}"
        );
    }
}

#[test]
fn the_spare_codes_of_the_spec_reach_the_check() {
    // The chosen design keeps its codes; one more spare code than the least it keeps fails size
    let (sizing, _) = run(&spec_with(&[])).unwrap();
    let corners = sizing.control.unwrap().corners;
    let least = ["td", "pw"]
        .iter()
        .map(|line| {
            let codes: Vec<f64> = corners.iter().map(|c| if *line == "td" { c.td_code } else { c.pw_code }).collect();
            control::margin(&codes, 4).0
        })
        .fold(f64::INFINITY, f64::min);
    let short = format!("spare_codes = {}", least + 1.0);
    let err = refused(&spec_with(&[("spare_codes", &short)]));
    assert!(err.contains("cannot hold the settled code"), "{err}");
}

#[test]
fn a_step_above_the_limit_fails_size() {
    let (sizing, _) = run(&spec_with(&[])).unwrap();
    let worst = sizing.control.unwrap().corners.iter().map(|c| c.td.step().max(c.pw.step())).fold(0.0, f64::max);
    let just_below = format!("step_max_ns = {:.4}", worst * 1e9 - 0.0001);
    let err = refused(&spec_with(&[("step_max_ns", &just_below)]));
    assert!(err.contains("steps by") && err.contains("above"), "{err}");
    let just_above = format!("step_max_ns = {:.4}", worst * 1e9 + 0.0001);
    run(&spec_with(&[("step_max_ns", &just_above)])).unwrap();
}

// PSP CEILING

#[test]
fn block_count_through_the_top_equals_the_cells_times_their_copies() {
    let (_, design) = run(&spec_with(&[])).unwrap();
    let mut by_cells = 0;
    for (name, copies) in report::BLOCK_CELLS {
        by_cells += copies * design.psp_count(name).unwrap() as u32;
    }
    assert_eq!(design.psp_count("rect144").unwrap() as u32, by_cells);
    assert_eq!(report::block_psp_count(&design).unwrap().0, by_cells);
}

#[test]
fn decap_holds_the_spec_capacitance_in_units_within_mim_g() {
    let spec = spec_with(&[]);
    let decap = powrix::size::cells::decap(&spec).unwrap();
    let area: f64 = decap.capacitors.iter().map(|c| c.w_um * c.l_um).sum();
    let pf = area * powrix::kit::CMIM_F_PER_UM2 * 1e12;
    assert!((pf / spec.model.decap_pf - 1.0).abs() < 0.01, "{pf} pF");
    assert!(decap.capacitors.iter().all(|c| c.w_um * c.l_um <= powrix::kit::rules::MIM_G.um2), "{:?}", decap.capacitors[0]);
    assert_eq!(decap.capacitors.len(), 12);
}

#[test]
fn psp_ceiling_holds_at_160_and_fails_at_161() {
    let (_, mut design) = run(&spec_with(&[])).unwrap();
    let (count, missing) = report::block_psp_count(&design).unwrap();
    assert!(missing.is_empty(), "{missing:?}");

    // dly is in the block twice, so each device added there counts two
    let dly = design.cells.iter().position(|c| c.name == "dly").unwrap();
    let spare = design.cells[dly].devices[0].clone();
    let add = |design: &mut Design, n: u32| {
        for k in 0..n {
            let mut d = spare.clone();
            d.name = format!("MEXTRA{k}");
            design.cells[dly].devices.push(d);
        }
    };
    let free = report::PSP_CEILING - count;
    add(&mut design, free / 2);
    if free % 2 == 1 {
        // One more instance in bias, which the block holds once
        let bias = design.cells.iter().position(|c| c.name == "bias").unwrap();
        let mut d = design.cells[bias].devices[0].clone();
        d.name = "MEXTRA".into();
        design.cells[bias].devices.push(d);
    }
    assert_eq!(report::block_psp_count(&design).unwrap().0, 160);
    report::check_psp(&design).unwrap();
    let swn = design.cells.iter().position(|c| c.name == "swn").unwrap();
    let mut d = design.cells[swn].devices[0].clone();
    d.name = "MEXTRA".into();
    design.cells[swn].devices.push(d);
    let err = format!("{:#}", report::check_psp(&design).unwrap_err());
    assert!(err.contains("161") && err.contains("160"), "{err}");
}

// BAD INPUT

#[test]
fn a_pair_length_without_tables_fails_size_naming_it() {
    let err = refused(&spec_with(&[("pair_l_um", "pair_l_um = 0.5")]));
    assert!(err.contains("L = 0.5 um"), "{err}");
}

#[test]
fn control_spec_values_out_of_range_fail() {
    let root = Path::new(ROOT);
    let text = std::fs::read_to_string(root.join("specs/rect144.toml")).unwrap();
    for (from, to, says) in [
        ("window_share = 1.0", "window_share = 0.0", "window_share"),
        ("release_share = 0.65", "release_share = 1.5", "release_share"),
        ("tail_w_um = 0.6", "tail_w_um = 0.25", "flag.tail"),
        ("spare_codes = 3", "spare_codes = 8", "spare_codes"),
        ("stage_w_um = [0.6, 0.6]", "stage_w_um = [0.6, 0.25]", "flag.stage pmos"),
        ("clock_first_w_um = [1.0, 0.6]", "clock_first_w_um = [0.25, 0.6]", "flag.clock_first nmos"),
        ("equalise_w_um = 0.3", "equalise_w_um = 0.2", "flag.equalise"),
        ("bits = 4", "bits = 0", "dly.bits"),
        ("rppd_w_um = 0.5", "rppd_w_um = 0.45", "rppd_w_um"),
        ("signal_units = [1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]", "signal_units = []", "signal_units"),
        ("ratio = 4.0", "ratio = 1.0", "bias.ratio"),
        ("td_cap_w_um = 0.3", "td_cap_w_um = 0.25", "td_cap"),
    ] {
        assert!(text.contains(from), "{from}");
        let err = format!("{:#}", Spec::parse(&text.replacen(from, to, 1)).unwrap_err());
        assert!(err.contains(says), "{to}: {err}");
    }
}

#[test]
fn a_spec_without_the_control_fails_naming_the_section() {
    let root = Path::new(ROOT);
    let text = std::fs::read_to_string(root.join("specs/rect144.toml")).unwrap();
    let cut = &text[..text.find("\n[dly]").unwrap()];
    let err = format!("{:#}", Spec::parse(cut).unwrap_err());
    assert!(err.contains("dly"), "{err}");
}

// FLAG CURRENT

/// Charge a cycle into VDDA of one flag cell in ngspice at tt 27 degC and 2 V, GB (the input of
/// the driver's last stage, high while the gate is low) high for a fifth of the cycle around the
/// leg's peak, against the model of powrix size.
fn flag_charge_run() -> (f64, f64) {
    let spec = spec_with(&[]);
    let (_, design) = run(&spec).unwrap();
    let mut deck = String::from("charge of one flag cell a cycle\n.lib cornerMOShv.lib mos_tt\n.temp 27\n");
    deck += &powrix::netlist::subckt(design.cell("flag").unwrap());
    deck += "xf leg vout gb fon foff vdda 0 flag\nvdda vdda 0 2.0\nvout vout 0 2.0\n\
             bleg leg 0 v = max(0, 2.35*sin(2*pi*144e6*time))\n\
             vgb gb 0 pulse(0 2.0 1.04n 100p 100p 1.29n 6.944n)\n\
             .control\nset num_threads=1\ntran 1p 13.888n 0 5p\nlet q = integ(i(vdda))\n\
             meas tran q1 find q at=6.944n\nmeas tran q2 find q at=13.888n\nlet qf_fc = (q1 - q2) * 1e15\nprint qf_fc\n.endc\n.end\n";
    let kit = powrix::kit::Kit::open("ihp-sg13g2").expect("PDK_ROOT must name the kit's install");
    let log = powrix::spice::run(&kit, &deck, &[]).unwrap().log;
    let measured = powrix::bench::figure(&log, "qf_fc").unwrap() * 1e-15;
    let (spec, d) = typical();
    let model = control::flags(&spec, &d, 2.0).unwrap().charge_c;
    eprintln!("flag charge: run {:.2} fC, model {:.2} fC, ratio {:.2}", measured * 1e15, model * 1e15, measured / model);
    (measured, model)
}

#[test]
fn flag_charge_run_is_positive_and_within_the_sign_of_the_model() {
    // A swapped sign or a run that draws nothing fails here
    let (measured, model) = flag_charge_run();
    assert!(measured > 0.0 && model > 0.0, "run {measured:e}, model {model:e}");
}

/// The model charges each latch's falling output and inner node, one output stage and the two
/// clock inverters' outputs once a cycle; it leaves out the crowbar currents of the clock
/// inverters and of the latches during regeneration; listed in doc/misses.md.
#[cfg(feature = "misses")]
mod misses {
    use super::*;

    #[test]
    fn flag_charge_within_a_third_of_a_run_of_the_cell() {
        let (measured, model) = flag_charge_run();
        assert!((0.75..=4.0 / 3.0).contains(&(measured / model)), "run {measured:e}, model {model:e}");
    }
}
