use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use powrix::bench::figure;
use powrix::design::Design;
use powrix::kit::Kit;
use powrix::spice;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const CORNER: &str = "tt_27";

fn root(path: &str) -> PathBuf {
    Path::new(ROOT).join(path)
}

fn case(name: &str) -> PathBuf {
    root("tests/cases/sw").join(name)
}

fn toml_file(path: &str) -> toml::Value {
    toml::from_str(&fs::read_to_string(root(path)).unwrap()).unwrap()
}

/// Lines that set up a deck as signoff does at the corner, with the switch sizes of the spec.
struct Setup {
    lines: String,
    vdd: f64,
}

fn setup() -> Setup {
    let limits = toml_file("signoff/rect144.limits.toml");
    let corner = limits["corner"]
        .as_array()
        .unwrap()
        .iter()
        .find(|c| c["name"].as_str() == Some(CORNER))
        .unwrap_or_else(|| panic!("no corner {CORNER} in signoff/rect144.limits.toml"));
    let options = toml_file("signoff/rect144.toml")["spice"]["options"]
        .as_str()
        .unwrap()
        .to_string();
    let vdd = corner["vdd"].as_float().unwrap();

    let design = sized();
    let nmos = design.cell("swn").unwrap().device("MNP").unwrap().clone();
    let pmos = design.cell("swp").unwrap().device("MP").unwrap().clone();

    let mut params = vec![format!("vdd={vdd}")];
    for (name, value) in corner["params"].as_table().unwrap() {
        params.push(format!("{name}={value}"));
    }
    params.push(format!(
        "nmos_w={}u nmos_l={}u nmos_ng={}",
        nmos.w_um, nmos.l_um, nmos.ng
    ));
    params.push(format!(
        "pmos_w={}u pmos_l={}u pmos_ng={}",
        pmos.w_um, pmos.l_um, pmos.ng
    ));

    let lines = format!(
        ".lib cornerMOShv.lib mos_{}\n.option {options}\n.temp {}\n.param {}\n",
        corner["process"].as_str().unwrap(),
        corner["temp"],
        params.join(" ")
    );
    Setup { lines, vdd }
}

fn powrix(args: &[&str], dir: &Path) {
    let out = Command::new(env!("CARGO_BIN_EXE_powrix"))
        .args(args)
        .arg(dir)
        .current_dir(ROOT)
        .output()
        .unwrap();
    assert!(out.status.success(), "powrix {args:?}: {}", String::from_utf8_lossy(&out.stderr));
}

/// One run of powrix size and emit into a folder of the test's own, kept for all the tests.
fn sized_dir() -> &'static Path {
    static DIR: OnceLock<tempfile::TempDir> = OnceLock::new();
    DIR.get_or_init(|| {
        let dir = tempfile::tempdir().unwrap();
        powrix(&["size", "rect144", "--out"], dir.path());
        powrix(&["emit", "rect144", "--spice"], dir.path());
        dir
    })
    .path()
}

fn sized() -> Design {
    Design::read_json(&sized_dir().join("rect144/sized.json")).unwrap()
}

/// The schematic netlists of the cells and the predictions, as powrix emit and size wrote them.
fn emitted() -> Vec<PathBuf> {
    ["swn.spice", "swp.spice", "drv.spice", "predicted.spice"]
        .iter()
        .map(|name| sized_dir().join("rect144").join(name))
        .collect()
}

/// Runs a deck with the corner's set-up and the cells' netlists through powrix's ngspice runner.
fn ngspice(deck: &Path, cells: &[PathBuf], setup: &Setup) -> String {
    let kit = Kit::open("ihp-sg13g2").expect("PDK_ROOT must name the kit's install");
    let text = fs::read_to_string(deck).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let mut run = format!("{title}\n{}", setup.lines);
    for cell in cells {
        run += &format!(".include {}\n", cell.display());
    }
    run += body;
    match spice::run(&kit, &run, &[]) {
        Ok(out) => out.log,
        Err(e) => panic!("ngspice on {}: {e:#}", deck.display()),
    }
}

fn bench_log(setup: &Setup) -> String {
    ngspice(&root("benches/sw.sp"), &emitted(), setup)
}

/// A factor of 2 either way falls outside.
fn agrees(measured: f64, estimate: f64) -> bool {
    (0.8..=1.25).contains(&(measured / estimate))
}

// SECOND COMPUTATIONS

#[test]
fn ron_agrees_with_one_device() {
    let setup = setup();
    let bench = bench_log(&setup);
    let device = ngspice(&case("device_ron.sp"), &[], &setup);
    for (name, alone) in [("ron_n_ohm", "device_ron_n_ohm"), ("ron_p_ohm", "device_ron_p_ohm")] {
        let measured = figure(&bench, name).unwrap();
        let estimate = figure(&device, alone).unwrap();
        eprintln!(
            "{name}: bench {measured:.4}, one device {estimate:.4}, ratio {:.4}",
            measured / estimate
        );
        assert!(
            agrees(measured, estimate),
            "{name}: bench {measured}, one device {estimate}"
        );
    }
}

/// Ron*W of the committed table at tt, minimum L, |VDS| = 0.05 V and |VGS| = vdd, over the width.
fn ron_from_table(model: &str, w_um: f64, l_um: f64, vdd: f64) -> f64 {
    let text = fs::read_to_string(root(&format!("tables/ihp-sg13g2/{model}.csv"))).unwrap();
    let mut lines = text.lines().filter(|l| !l.starts_with('#'));
    let header: Vec<&str> = lines.next().unwrap().split(',').collect();
    let col = |name: &str| header.iter().position(|h| *h == name).unwrap();
    let rows: Vec<Vec<&str>> = lines.map(|l| l.split(',').collect()).collect();
    let number = |row: &Vec<&str>, name: &str| -> f64 { row[col(name)].parse().unwrap() };
    let found: Vec<&Vec<&str>> = rows
        .iter()
        .filter(|r| {
            r[col("corner")] == "tt"
                && (number(r, "l_um") - l_um).abs() < 1e-6
                && (number(r, "vds_v").abs() - 0.05).abs() < 1e-6
                && (number(r, "vgs_v").abs() - vdd).abs() < 1e-6
        })
        .collect();
    assert_eq!(found.len(), 1, "{model}: one table row at L {l_um} um, VGS {vdd} V");
    number(found[0], "ron_w_ohm_um") / w_um
}

#[test]
fn ron_agrees_with_the_device_tables() {
    // The tables hold 10 um devices of 1 um fingers, so this also spans the finger geometry
    let setup = setup();
    let bench = bench_log(&setup);
    let design = sized();
    let nmos = design.cell("swn").unwrap().device("MNP").unwrap().clone();
    let pmos = design.cell("swp").unwrap().device("MP").unwrap().clone();
    for (name, model, d) in [("ron_n_ohm", "sg13_hv_nmos", nmos), ("ron_p_ohm", "sg13_hv_pmos", pmos)] {
        let measured = figure(&bench, name).unwrap();
        let estimate = ron_from_table(model, d.w_um, d.l_um, setup.vdd);
        eprintln!("{name}: bench {measured:.4}, table {estimate:.4}, ratio {:.4}", measured / estimate);
        assert!(agrees(measured, estimate), "{name}: bench {measured}, table {estimate}");
        assert!(!agrees(measured, 2.0 * estimate) && !agrees(2.0 * measured, estimate));
    }
}

#[test]
fn gate_charge_agrees_with_cgate_times_vdd() {
    let setup = setup();
    let bench = bench_log(&setup);
    let device = ngspice(&case("device_cgate.sp"), &[], &setup);

    // mean gate capacitance over the swing, trapezoid rule on five points
    let c: Vec<f64> = (0..5)
        .map(|k| figure(&device, &format!("cgate_ff_{k}")).unwrap())
        .collect();
    let mean_ff = (c[0] / 2.0 + c[1] + c[2] + c[3] + c[4] / 2.0) / 4.0;
    let estimate_pc = mean_ff * 1e-3 * setup.vdd;

    let measured = figure(&bench, "qg_p_pc").unwrap();
    eprintln!(
        "qg_p_pc: bench {measured:.4}, Cgg off {:.1} fF, on {:.1} fF, mean {mean_ff:.1} fF, x vdd {estimate_pc:.4}, ratio {:.4}",
        c[0],
        c[4],
        measured / estimate_pc
    );
    assert!(
        agrees(measured, estimate_pc),
        "qg_p_pc: bench {measured}, mean Cgg x vdd {estimate_pc}"
    );
}

#[test]
fn agreement_band_edges() {
    assert!(agrees(0.8, 1.0) && agrees(1.25, 1.0));
    assert!(!agrees(0.79, 1.0) && !agrees(1.26, 1.0));
    assert!(!agrees(0.5, 1.0) && !agrees(2.0, 1.0));
}

// FIGURE LINES

#[test]
fn garbled_figure_fails() {
    let log = fs::read_to_string(case("garbled.out")).unwrap();
    let err = figure(&log, "ron_n_ohm").unwrap_err().to_string();
    assert!(err.contains("1.04537O+01"), "{err}");
    assert_eq!(figure(&log, "qg_p_pc").unwrap(), 0.48115);
}

#[test]
fn missing_figure_fails() {
    let log = fs::read_to_string(case("missing.out")).unwrap();
    let err = figure(&log, "qg_p_pc").unwrap_err().to_string();
    assert!(err.contains("no line 'qg_p_pc = number'"), "{err}");
    assert!(figure(&log, "ron_n_ohm").is_ok());
}

#[test]
fn repeated_figure_fails() {
    let log = "ron_n_ohm = 10.4\nron_n_ohm = 10.5\n";
    assert!(figure(log, "ron_n_ohm").is_err());
}

// RATIOS TO THE PREDICTIONS

#[test]
fn ratios_are_measured_over_the_predictions_of_sized_json() {
    let setup = setup();
    let bench = bench_log(&setup);
    let design = sized();
    let tt = design.predictions.iter().find(|p| p.corner == CORNER).unwrap();
    for (name, predicted) in [("ron_n", tt.ron_n_ohm), ("ron_p", tt.ron_p_ohm), ("qg_p", tt.qg_p_pc)] {
        let unit = if name == "qg_p" { "pc" } else { "ohm" };
        let measured = figure(&bench, &format!("{name}_{unit}")).unwrap();
        let ratio = figure(&bench, &format!("{name}_ratio")).unwrap();
        eprintln!("{name}: measured {measured:.4}, predicted {predicted:.4}, ratio {ratio:.4}");
        assert!((ratio * predicted / measured - 1.0).abs() < 1e-4, "{name}: ratio {ratio} is not {measured} over {predicted}");
    }
}
