use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use powrix::design::{ControlPrediction, Design, Prediction};
use powrix::kit::{self, DeviceFacts};
use powrix::size::drive::{self, DriveDevices, Stage};
use powrix::size::switch::Mos;
use powrix::size::{self, Candidate, Sizes};
use powrix::spec::Spec;
use powrix::tables::lookup::Table;

mod common;
use common::ROOT;

fn root(path: &str) -> PathBuf {
    Path::new(ROOT).join(path)
}

fn nmos() -> &'static DeviceFacts {
    kit::device("sg13_hv_nmos").unwrap()
}

fn pmos() -> &'static DeviceFacts {
    kit::device("sg13_hv_pmos").unwrap()
}

fn committed(device: &DeviceFacts) -> Table {
    Table::read(&root(&format!("tables/ihp-sg13g2/{}.csv", device.model)), device, 27.0, 1.0).unwrap()
}

fn within(a: f64, b: f64, tolerance: f64) -> bool {
    (a / b - 1.0).abs() <= tolerance
}

// TABLES

fn table_error(text: &str, device: &DeviceFacts, temp_c: f64) -> String {
    format!("{:#}", Table::parse(text, device, temp_c, 1.0).expect_err("the table was read"))
}

fn committed_text(device: &DeviceFacts) -> String {
    fs::read_to_string(root(&format!("tables/ihp-sg13g2/{}.csv", device.model))).unwrap()
}

#[test]
fn missing_table_names_its_path_and_the_make_target() {
    let err = format!("{:#}", Table::read(Path::new("no/such/sg13_hv_nmos.csv"), nmos(), 85.0, 1.0).unwrap_err());
    assert!(err.contains("no/such/sg13_hv_nmos.csv") && err.contains("make tables") && err.contains("85 degC"), "{err}");
}

#[test]
fn garbled_value_names_its_line() {
    let text = committed_text(nmos());
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let k = lines.iter().position(|l| l.starts_with("tt,0.45,0.05,1.000")).unwrap();
    lines[k] = lines[k].replacen("tt,0.45,0.05,1.000,", "tt,0.45,0.05,1.0O0,", 1);
    let err = table_error(&lines.join("\n"), nmos(), 27.0);
    assert!(err.contains(&format!("line {}", k + 1)) && err.contains("1.0O0"), "{err}");
}

#[test]
fn short_line_and_missing_column_fail() {
    let text = committed_text(nmos());
    let short = text.replacen("tt,0.45,0.05,0.500,", "tt,0.45,0.05,", 1);
    assert!(table_error(&short, nmos(), 27.0).contains("fields"));
    let no_cjd = text.replace("cjd_per_w_f_um", "cjd_f");
    assert!(table_error(&no_cjd, nmos(), 27.0).contains("no cjd_per_w_f_um"));
}

#[test]
fn table_of_another_temperature_or_device_fails() {
    let text = committed_text(nmos());
    assert!(table_error(&text, nmos(), 85.0).contains("85 degC"));
    assert!(table_error(&text, pmos(), 27.0).contains("sg13_hv_pmos"));
    assert!(table_error("", nmos(), 27.0).contains("first line"));
}

#[test]
fn table_of_another_finger_width_fails() {
    let text = committed_text(nmos());
    let err = format!("{:#}", Table::parse(&text, nmos(), 27.0, 20.0).unwrap_err());
    assert!(err.contains("fingers of 20 um"), "{err}");
}

#[test]
fn a_corner_the_table_lacks_is_named() {
    let table = committed(nmos());
    let err = table.curve("sf", 0.45, 0.05).unwrap_err().to_string();
    assert!(err.contains("corner sf") && err.contains("tt"), "{err}");
    let err = table.curve("tt", 0.5, 0.05).unwrap_err().to_string();
    assert!(err.contains("L = 0.5"), "{err}");
}

#[test]
fn vgs_outside_the_sweep_fails() {
    let mos = Mos::new(&committed(nmos()), "tt", 0.45).unwrap();
    assert!(mos.ron_ohm(10.0, 3.3).is_ok());
    assert!(mos.ron_ohm(10.0, 3.31).is_err());
    assert!(mos.ron_ohm(10.0, -0.01).is_err());
}

// DEVICE TERMS AGAINST HAND CALCULATIONS

#[test]
fn ron_is_the_table_value_over_the_width() {
    // tt, L 0.45 um, VDS 0.05 V: Ron*W 2232.46 Ohm um at 2.000 V; PMOS L 0.4 um: 6541.94 Ohm um
    let n = Mos::new(&committed(nmos()), "tt", 0.45).unwrap();
    assert!(within(n.ron_ohm(200.0, 2.0).unwrap(), 2232.46 / 200.0, 1e-5));
    let p = Mos::new(&committed(pmos()), "tt", 0.40).unwrap();
    assert!(within(p.ron_ohm(150.0, 2.0).unwrap(), 6541.94 / 150.0, 1e-5));
    // Halfway between two points of the sweep, the mean of the two
    let (a, b) = (n.ron_ohm(1.0, 2.0).unwrap(), n.ron_ohm(1.0, 2.025).unwrap());
    assert!(within(n.ron_ohm(1.0, 2.0125).unwrap(), (a + b) / 2.0, 1e-9));
}

#[test]
fn gate_charge_is_the_trapezoid_of_cgg() {
    // cgg/W at VDS 0.05 V: 1.16364, 1.15175 and 1.14095 fF/um at 0, 25 and 50 mV
    let n = Mos::new(&committed(nmos()), "tt", 0.45).unwrap();
    let hand = ((1.16364 + 1.15175) / 2.0 * 0.025 + (1.15175 + 1.14095) / 2.0 * 0.025) * 1e-15 * 10.0;
    assert!(within(n.gate_charge(10.0, 0.05).unwrap(), hand, 1e-5));
    // Over the whole swing, about the mean capacitance times the swing, and twice the width is twice the charge
    let q = n.gate_charge(200.0, 2.0).unwrap();
    assert!(within(n.gate_charge(400.0, 2.0).unwrap(), 2.0 * q, 1e-9));
    assert!(q > 200.0 * 1.0e-15 * 2.0 && q < 200.0 * 2.5e-15 * 2.0, "{q}");
}

#[test]
fn junction_charge_follows_cjd_over_vds() {
    // cjd/W at VGS 0: 0.186434, 0.151200 and 0.134472 fF/um at 0.05, 1 and 2 V
    let n = Mos::new(&committed(nmos()), "tt", 0.45).unwrap();
    let hand = (0.186434 * 0.05 + (0.186434 + 0.1512) / 2.0 * 0.95 + (0.1512 + 0.134472) / 2.0 * 1.0) * 1e-15;
    assert!(within(n.junction_charge(1.0, 2.0).unwrap(), hand, 1e-5));
    // Beyond the last VDS the capacitance stays at its last value
    let more = n.junction_charge(1.0, 2.5).unwrap() - n.junction_charge(1.0, 2.0).unwrap();
    assert!(within(more, 0.134472e-15 * 0.5, 1e-5));
}

#[test]
fn saturation_current_is_read_at_vgs_equal_vds() {
    // id/W at VGS = VDS = 2 V: 2.17332e-4 A/um; at VGS 1 V: 2.47325e-5 (VDS 1 V) and 2.81381e-5 (VDS 2 V)
    let n = Mos::new(&committed(nmos()), "tt", 0.45).unwrap();
    assert!(within(n.isat(10.0, 2.0).unwrap(), 2.17332e-3, 1e-5));
    assert!(within(n.isat(1.0, 1.0).unwrap(), 2.47325e-5, 1e-5));
}

// DRIVER

fn spec() -> Spec {
    Spec::read(&root("specs/rect144.toml")).unwrap()
}

#[test]
fn chain_steps_evenly_from_the_first_stage_to_the_gate() {
    // 300 fF from 0.5 um at 7 fF/um is a fan-out of 85.7, so three stages of 4.409
    let chain = drive::chain(&spec().drv, 3, 300e-15, 7e-15);
    assert!(within(chain.taper, (300.0f64 / 3.5).powf(1.0 / 3.0), 1e-9));
    let widths: Vec<f64> = chain.stages.iter().map(|s| s.nmos_w_um).collect();
    assert_eq!(widths, [0.5, 2.2, 9.72]);
    assert_eq!(chain.stages[2].pmos_w_um, 24.3);
    // One stage more or less moves the taper past 4 either way
    assert!(drive::taper(&spec().drv, 5, 300e-15, 7e-15) < 4.0);
    assert!(drive::taper(&spec().drv, 1, 300e-15, 7e-15) > 4.0);
}

#[test]
fn driver_charge_and_edges_against_hand_calculation() {
    let devices = DriveDevices {
        nmos: Mos::new(&committed(nmos()), "tt", 0.45).unwrap(),
        pmos: Mos::new(&committed(pmos()), "tt", 0.40).unwrap(),
    };
    let one = drive::Chain { taper: 4.0, stages: vec![Stage { nmos_w_um: 10.0, pmos_w_um: 25.0 }] };
    let gate = 0.6e-12;
    let v = 2.0;

    // One stage: its own drain junctions only, NMOS and PMOS each over the full swing
    let junction = devices.nmos.junction_charge(10.0, v).unwrap() + devices.pmos.junction_charge(25.0, v).unwrap();
    let q = devices.charge(&one, gate, v).unwrap();
    assert_eq!(q.gate_c, gate);
    assert!(within(q.chain_c, junction, 1e-12));

    // Fall through the NMOS: 2.2 x 3/4 x V / Isat x C, with Isat 2.17332 mA for 10 um at 2 V
    let (fall, rise) = devices.gate_edges(&one, gate, v).unwrap();
    let hand = 2.2 * 0.75 * v / 2.17332e-3 * (gate + junction) / v;
    assert!(within(fall, hand, 1e-4), "{fall} against {hand}");
    assert!(rise > fall, "the PMOS of 25 um is weaker than the NMOS of 10 um");

    // A second stage adds its input and its junctions
    let two = drive::Chain { taper: 4.0, stages: vec![Stage { nmos_w_um: 2.5, pmos_w_um: 6.25 }, one.stages[0]] };
    let more = devices.charge(&two, gate, v).unwrap().chain_c - q.chain_c;
    let hand = devices.nmos.gate_charge(10.0, v).unwrap()
        + devices.pmos.gate_charge(25.0, v).unwrap()
        + devices.nmos.junction_charge(2.5, v).unwrap()
        + devices.pmos.junction_charge(6.25, v).unwrap();
    assert!(within(more, hand, 1e-9));
}

// CHOICE

fn candidate(nmos_w_um: f64, pmos_w_um: f64, pce: f64, vce: f64) -> Candidate {
    Candidate::new(Sizes { nmos_w_um, pmos_w_um, stages: 3 }, vec![pce + 1.0, pce], vec![vce, vce + 0.01])
}

#[test]
fn the_best_worst_corner_is_picked_in_either_order() {
    let a = candidate(300.0, 200.0, 63.0, 0.88);
    let b = candidate(300.0, 200.0, 64.0, 0.88);
    assert_eq!(size::pick(&[a.clone(), b.clone()], 0.87, 0.0), Some(1));
    assert_eq!(size::pick(&[b, a], 0.87, 0.0), Some(0));
}

#[test]
fn vce_below_the_bound_is_never_picked() {
    let low = candidate(300.0, 150.0, 66.0, 0.869);
    let ok = candidate(300.0, 200.0, 62.0, 0.871);
    assert_eq!(size::pick(&[low.clone(), ok.clone()], 0.87, 0.0), Some(1));
    assert_eq!(size::pick(&[ok, low.clone()], 0.87, 0.0), Some(0));
    assert_eq!(size::pick(&[low], 0.87, 0.0), None);
}

#[test]
fn the_narrowest_within_the_tolerance_is_picked() {
    let wide = candidate(400.0, 200.0, 64.0, 0.88);
    let narrow = candidate(300.0, 200.0, 63.95, 0.88);
    let narrower_but_worse = candidate(250.0, 200.0, 63.8, 0.88);
    let all = [wide.clone(), narrow.clone(), narrower_but_worse.clone()];
    assert_eq!(size::pick(&all, 0.87, 0.1), Some(1));
    assert_eq!(size::pick(&[narrower_but_worse, narrow, wide], 0.87, 0.1), Some(1));
}

#[test]
fn an_optimum_past_either_end_of_a_range_is_named() {
    let spec = spec();
    let [low, high] = spec.switch.pmos_w_um;
    let at = |pmos_w_um| Sizes { nmos_w_um: 300.0, pmos_w_um, stages: 3 };
    // A worst-corner PCE that peaks just past the upper end, and one just past the lower end
    for (peak, end, word) in [(high + 5.0, high, "upper"), (low - 5.0, low, "lower")] {
        let points: Vec<Candidate> = spec
            .switch
            .widths(spec.switch.pmos_w_um)
            .into_iter()
            .map(|w| Candidate::new(at(w), vec![70.0 - (w - peak).powi(2) / 1e3], vec![0.9]))
            .collect();
        let chosen = &points[size::pick(&points, 0.87, 0.0).unwrap()];
        assert_eq!(chosen.sizes.pmos_w_um, end);
        let notes = size::range_ends(&spec, &chosen.sizes);
        assert!(notes.iter().any(|n| n.contains(word) && n.contains("switch.pmos_w_um")), "{notes:?}");
    }
    assert!(size::range_ends(&spec, &at(200.0)).iter().all(|n| !n.contains("pmos")));
}

// THE COMMAND

fn powrix(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_powrix")).args(args).current_dir(ROOT).output().unwrap()
}

/// Runs size into a fresh folder and returns its output and the folder.
fn size_into(extra: &[&str]) -> (Output, tempfile::TempDir) {
    let out = tempfile::tempdir().unwrap();
    let mut args = vec!["size", "rect144", "--out", out.path().to_str().unwrap()];
    args.extend_from_slice(extra);
    (powrix(&args), out)
}

fn stderr(out: &Output) -> String {
    assert!(!out.status.success(), "size passed: {}", String::from_utf8_lossy(&out.stdout));
    String::from_utf8_lossy(&out.stderr).into_owned()
}

#[test]
fn size_prints_every_corner_and_term_and_writes_its_files() {
    let (out, dir) = size_into(&[]);
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    for word in [
        "tt_27", "ss_85", "ff_m20", "PCE %", "VCE", "ripple mV", "ibias uA", "swp channels", "swn", "swp gates", "drv chains", "VDDA", "logic", "timing", "swn halved", "swp halved",
        "control: rppd", "bias unit uA", "cmp delay ps", "TD settles at", "PW settles at", "VDDD uA", "PSP instances",
    ] {
        assert!(text.contains(word), "no {word} in:\n{text}");
    }
    let design = Design::read_json(&dir.path().join("rect144/sized.json")).unwrap();
    assert_eq!(design.cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["swn", "swp", "drv", "bias", "cmp", "dly", "flag", "decap", "rect144"]);
    assert_eq!(design.predictions.len(), 3);
    assert!(!design.cell("drv").unwrap().drawn);
    let params = fs::read_to_string(dir.path().join("rect144/predicted.spice")).unwrap();
    assert!(params.contains(".param pred_ron_n_ohm = {mos < 0 ?"), "{params}");
    assert!(params.contains(".param pred_tp_ps = {mos < 0 ?") && params.contains(".param pred_td_code = {mos == -1 ?"), "{params}");
}

// PREDICTED CODES BY MOS

fn coded(corner: &str, mos: i32, td_code: u32, pw_code: u32) -> Prediction {
    Prediction {
        corner: corner.into(),
        mos,
        vout_v: 2.1,
        pce_pct: 70.0,
        vce: 0.9,
        ripple_mv: 30.0,
        ibias_ua: 20.0,
        qrev_pct: 1.0,
        idrv_ua: 200.0,
        switch_path_pct: 20.0,
        ron_n_ohm: 2.0,
        ron_p_ohm: 3.0,
        qg_p_pc: 1.0,
        control: Some(ControlPrediction {
            td_code,
            pw_code,
            cmp_od_mv: 100.0,
            cmp_delay_ps: 700.0,
            cmp_trip_mv: 10.0,
            td_ps: 2000.0,
            tp_ps: 800.0,
            bias_ua: 4.0,
            vdda_ua: 20.0,
            vddd_ua: 30.0,
        }),
    }
}

fn coded_design(predictions: Vec<Prediction>) -> Design {
    Design { block: "rect144".into(), kit: "ihp-sg13g2".into(), cells: Vec::new(), predictions }
}

/// Three corners with codes of their own, listed ff, ss, tt, so that neither the order of the
/// list nor a sort by code picks a corner's codes
fn three_corners() -> Vec<Prediction> {
    vec![coded("ff_m20", 1, 12, 2), coded("ss_85", -1, 3, 9), coded("tt_27", 0, 8, 5)]
}

/// pred_td_code and pred_pw_code as ngspice reads them from the file at one value of mos
fn codes_at(params: &str, mos: &str) -> (f64, f64) {
    let deck = format!(
        "predicted codes at mos {mos}\n.param mos = {mos}\n{params}.csparam td = {{pred_td_code}}\n.csparam pw = {{pred_pw_code}}\n\
         v1 a 0 1\nr1 a 0 1\n.control\nset num_threads=1\nop\nprint td pw\n.endc\n.end\n"
    );
    let kit = powrix::kit::Kit::open("ihp-sg13g2").expect("PDK_ROOT must name the kit's install");
    let log = powrix::spice::run(&kit, &deck, &[]).unwrap().log;
    (powrix::bench::figure(&log, "td").unwrap(), powrix::bench::figure(&log, "pw").unwrap())
}

#[test]
fn the_codes_are_given_at_mos_minus_1_0_and_plus_1_only() {
    let params = size::report::param_file(&coded_design(three_corners())).unwrap();
    for (mos, want) in [("-1", (3.0, 9.0)), ("0", (8.0, 5.0)), ("1", (12.0, 2.0)), ("2", (-1.0, -1.0)), ("-2", (-1.0, -1.0)), ("0.5", (-1.0, -1.0))] {
        assert_eq!(codes_at(&params, mos), want, "mos = {mos}:\n{params}");
    }
}

#[test]
fn the_codes_are_picked_by_mos_and_the_figures_by_its_sign() {
    let params = size::report::param_file(&coded_design(three_corners())).unwrap();
    assert!(params.contains(".param pred_tp_ps = {mos < 0 ? 800.000000 : (mos > 0 ? 800.000000 : 800.000000)}"), "{params}");
    assert!(params.contains(".param pred_td_code = {mos == -1 ? 3 : (mos == 0 ? 8 : (mos == 1 ? 12 : -1))}"), "{params}");
    assert!(params.contains(".param pred_pw_code = {mos == -1 ? 9 : (mos == 0 ? 5 : (mos == 1 ? 2 : -1))}"), "{params}");
}

#[test]
fn a_missing_or_doubled_corner_writes_no_codes() {
    let mut two = three_corners();
    two.remove(0);
    let err = format!("{:#}", size::report::param_file(&coded_design(two)).unwrap_err());
    assert!(err.contains("no corner with mos = 1"), "{err}");

    let mut four = three_corners();
    four.push(coded("tt_85", 0, 7, 5));
    let err = format!("{:#}", size::report::param_file(&coded_design(four)).unwrap_err());
    assert!(err.contains("2 corners have mos = 0"), "{err}");
}

#[test]
fn a_missing_temperature_table_fails_and_writes_nothing() {
    let empty = tempfile::tempdir().unwrap();
    let (out, dir) = size_into(&["--built-tables", empty.path().to_str().unwrap()]);
    let err = stderr(&out);
    assert!(err.contains("finger_20") && err.contains("make tables"), "{err}");
    assert!(!dir.path().join("rect144/sized.json").exists());
}

#[test]
fn a_garbled_table_fails_and_writes_nothing() {
    let built = tempfile::tempdir().unwrap();
    for folder in ["temp_85", "temp_m20", "finger_20", "temp_85/finger_20", "temp_m20/finger_20"] {
        let to = built.path().join("ihp-sg13g2").join(folder);
        fs::create_dir_all(&to).unwrap();
        for model in ["sg13_hv_nmos", "sg13_hv_pmos"] {
            let from = root(&format!("build/tables/ihp-sg13g2/{folder}/{model}.csv"));
            let text = fs::read_to_string(&from).unwrap_or_else(|_| panic!("{} is missing; make size-tables builds it", from.display()));
            let text = if folder == "temp_85" && model == "sg13_hv_pmos" { text.replacen(",2.00,", ",2.0x,", 1) } else { text };
            fs::write(to.join(format!("{model}.csv")), text).unwrap();
        }
    }
    let (out, dir) = size_into(&["--built-tables", built.path().to_str().unwrap()]);
    let err = stderr(&out);
    assert!(err.contains("2.0x") && err.contains("line"), "{err}");
    assert!(!dir.path().join("rect144/sized.json").exists());
}

#[test]
fn a_spec_of_another_kit_fails_and_writes_nothing() {
    let (out, dir) = size_into(&["--spec", "tests/cases/spec/nokit.toml"]);
    assert!(stderr(&out).contains("unknown kit nokit"));
    assert!(!dir.path().join("rect144").join("sized.json").exists());
}

#[test]
fn a_failed_run_removes_an_earlier_sized_json() {
    let (out, dir) = size_into(&[]);
    assert!(out.status.success());
    let again = powrix(&["size", "rect144", "--out", dir.path().to_str().unwrap(), "--spec", "tests/cases/spec/nokit.toml"]);
    stderr(&again);
    assert!(!dir.path().join("rect144/sized.json").exists());
    assert!(!dir.path().join("rect144/predicted.spice").exists());
}

#[test]
fn ranges_that_cannot_keep_vce_fail_with_the_best_found() {
    let spec = tempfile::NamedTempFile::new_in(ROOT).unwrap();
    let text = fs::read_to_string(root("specs/rect144.toml")).unwrap().replace("pmos_w_um = [100.0, 300.0]", "pmos_w_um = [140.0, 160.0]");
    fs::write(spec.path(), text).unwrap();
    let (out, dir) = size_into(&["--spec", spec.path().to_str().unwrap()]);
    let err = stderr(&out);
    assert!(err.contains("keeps VCE at 0.87") && err.contains("the best is"), "{err}");
    assert!(!dir.path().join("rect144/sized.json").exists());
}

// DRIVE CHARGE AGAINST A RUN OF THE CHAIN

/// Charge that one drv draws from its supply in one cycle while it turns a swp on and off, from
/// ngspice at tt and 27 degC with a 150 ps input edge, and the model's charge at the same supply.
fn drive_charge_run(v: f64) -> (f64, f64) {
    let sizes = Sizes { nmos_w_um: 380.0, pmos_w_um: 190.0, stages: 3 };
    let design = common::design_at(&sizes);
    let mut deck = String::from("drive charge of one drv into one swp\n.lib cornerMOShv.lib mos_tt\n.temp 27\n");
    for cell in ["drv", "swp"] {
        deck += &powrix::netlist::subckt(design.cell(cell).unwrap());
    }
    deck += &format!(
        "xq vout g vout 0 swp\nvout vout 0 {v}\nvd vddd vout 0\nxd in g gb vddd 0 drv\n\
         vin in 0 pulse(0 {v} 1.39n 150p 150p 2.43n 6.944n)\n\
         .control\nset num_threads=1\ntran 1p 13.888n 0 5p\nlet q = integ(i(vd))\n\
         meas tran q1 find q at=6.944n\nmeas tran q2 find q at=13.888n\nlet qc_pc = (q1 - q2) * 1e12\nprint qc_pc\n.endc\n.end\n"
    );
    let kit = powrix::kit::Kit::open("ihp-sg13g2").expect("PDK_ROOT must name the kit's install");
    let log = powrix::spice::run(&kit, &deck, &[]).unwrap().log;
    let measured = powrix::bench::figure(&log, "qc_pc").unwrap() * 1e-12;

    let spec = spec();
    let dirs = size::TableDirs { committed: &root("tables"), built: &root("build/tables") };
    let corners = size::read_corners(&root(spec.limits.to_str().unwrap())).unwrap();
    let typical = corners.iter().find(|c| c.name == "tt_27").unwrap();
    let devices = size::CornerDevices::new(&spec, typical, &size::read_tables(&spec, &dirs, typical).unwrap()).unwrap();
    let chain = size::design_chain(&spec, typical, &devices, sizes.pmos_w_um, sizes.stages).unwrap();
    let gate = devices.switch_p.gate_charge(sizes.pmos_w_um, v).unwrap();
    let model = devices.drive.charge(&chain, gate, v).unwrap().total();
    eprintln!("drive charge at {v} V: run {:.4} pC, model {:.4} pC, ratio {:.3}", measured * 1e12, model * 1e12, measured / model);
    (measured, model)
}

#[test]
fn drive_charge_within_a_third_of_a_run_of_the_chain() {
    let (measured, model) = drive_charge_run(2.1);
    assert!((0.75..=4.0 / 3.0).contains(&(measured / model)), "run {measured}, model {model}");
}

/// The model leaves out the chain's crowbar current and the Miller charge of its gate-drain
/// overlaps, so it reads the drive charge low; listed in doc/misses.md.
#[cfg(feature = "misses")]
mod misses {
    use super::*;

    #[test]
    fn drive_charge_within_5_percent_of_a_run_of_the_chain() {
        let (measured, model) = drive_charge_run(2.1);
        assert!(within(measured, model, 0.05), "run {measured}, model {model}");
    }
}
