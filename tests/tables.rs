use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

use indicatif::ProgressBar;
use powrix::bench::figure;
use powrix::kit::{self, DeviceFacts, Kit};
use powrix::spice;
use powrix::tables::{
    self, check_finger, check_temp, lookup, min_finger_um, table_path, Row, Sweep, COLUMNS, FINGERS, FINGER_UM,
    MAX_TEMP_C, MIN_TEMP_C, MODEL_W_UM, RON_VDS_V, TEMP_C, W_UM,
};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn case(name: &str) -> PathBuf {
    Path::new(ROOT).join("tests/cases/tables").join(name)
}

fn kit() -> Kit {
    Kit::open("ihp-sg13g2").expect("PDK_ROOT must name the folder that holds ihp-sg13g2")
}

fn nmos() -> &'static DeviceFacts {
    kit::device("sg13_hv_nmos").unwrap()
}

fn pmos() -> &'static DeviceFacts {
    kit::device("sg13_hv_pmos").unwrap()
}

fn sign(device: &DeviceFacts) -> f64 {
    if device == nmos() {
        1.0
    } else {
        -1.0
    }
}

/// The rows of one sweep at minimum L, through the same code path as the command.
fn sweep(device: &'static DeviceFacts, corner: &'static str, vds_v: f64) -> Vec<Row> {
    Sweep { device, corner, temp_c: TEMP_C, l_um: device.min_l_um, vds_v, finger_um: FINGER_UM }.run(&kit()).unwrap()
}

fn row_at(rows: &[Row], vgs_v: f64) -> (usize, &Row) {
    rows.iter()
        .enumerate()
        .find(|(_, r)| (r.vgs_v - vgs_v).abs() < 1e-9)
        .unwrap_or_else(|| panic!("no row at VGS = {vgs_v} V"))
}

fn error(table: f64, reference: f64) -> f64 {
    table / reference - 1.0
}

fn agrees(table: f64, reference: f64, tolerance: f64) -> bool {
    error(table, reference).abs() <= tolerance
}

// GM/ID AGAINST THE FINITE DIFFERENCE

/// gm/ID from the central difference of ID over VGS at point k, both as magnitudes.
fn gm_id_difference(rows: &[Row], k: usize) -> f64 {
    let (below, above) = (&rows[k - 1], &rows[k + 1]);
    let did = above.id_per_w_a_um - below.id_per_w_a_um;
    let dvgs = above.vgs_v.abs() - below.vgs_v.abs();
    did / dvgs / rows[k].id_per_w_a_um
}

#[test]
fn gm_id_agrees_with_difference_of_id() {
    for device in [nmos(), pmos()] {
        for corner in kit::MOS_CORNERS {
            let rows = sweep(device, corner, 1.0);

            // strong inversion at |VGS| = 2 V, moderate inversion where gm/ID is nearest 10 /V
            let (strong, _) = row_at(&rows, sign(device) * 2.0);
            let moderate = (1..rows.len() - 1)
                .min_by(|&a, &b| {
                    let da = (rows[a].gm_id_per_v - 10.0).abs();
                    let db = (rows[b].gm_id_per_v - 10.0).abs();
                    da.total_cmp(&db)
                })
                .unwrap();
            for k in [moderate, strong] {
                let model = rows[k].gm_id_per_v;
                let difference = gm_id_difference(&rows, k);
                eprintln!(
                    "{} {corner} VGS {:.3} V: gm/ID model {model:.4} /V, difference {difference:.4} /V, error {:+.3} %",
                    device.model,
                    rows[k].vgs_v,
                    100.0 * error(model, difference)
                );
                assert!(agrees(model, difference, 0.02), "{} {corner} at VGS {}", device.model, rows[k].vgs_v);
            }
        }
    }
}

// FT AND CGG AGAINST AC RUNS

/// What two AC runs of one device give at a bias point (signed voltages): the gate capacitance
/// from the imaginary part of the gate admittance at 1 MHz, and ft from the short-circuit current
/// gain, extrapolated from 10 MHz at -20 dB/decade and read where |h21| crosses 1.
struct Ac {
    cgate_f: f64,
    ft_extrapolated_hz: f64,
    ft_crossing_hz: f64,
}

fn ac(device: &DeviceFacts, w_um: f64, fingers: u32, vgs_v: f64, vds_v: f64) -> Ac {
    let kit = kit();
    let deck = format!(
        "gate admittance and current gain of {model}\n\
         .lib {lib} mos_tt\n\
         .temp 27\n\
         X1 d1 g1 0 0 {model} w={w_um}u l={l}u ng={fingers}\n\
         vd1 d1 0 {vds_v}\n\
         vg1 g1 0 dc {vgs_v} ac 1\n\
         X2 d2 g2 0 0 {model} w={w_um}u l={l}u ng={fingers}\n\
         vd2 d2 0 {vds_v}\n\
         vb2 b2 0 {vgs_v}\n\
         lb2 b2 g2 1e6\n\
         ig2 0 g2 dc 0 ac 1\n\
         .control\n\
         set num_threads=1\n\
         ac dec 20 1meg 1t\n\
         let cgate = -imag(i(vg1)) / (2 * pi * frequency)\n\
         let h21 = mag(i(vd2))\n\
         let fh21 = h21 * frequency\n\
         meas ac cgate_f find cgate at=1meg\n\
         meas ac ft_extrapolated_hz find fh21 at=10meg\n\
         meas ac ft_crossing_hz when h21=1\n\
         .endc\n\
         .end\n",
        model = device.model,
        lib = kit.corner_lib().display(),
        l = device.min_l_um,
    );
    let log = spice::run(&kit, &deck, &[]).unwrap().log;
    Ac {
        cgate_f: figure(&log, "cgate_f").unwrap(),
        ft_extrapolated_hz: figure(&log, "ft_extrapolated_hz").unwrap(),
        ft_crossing_hz: figure(&log, "ft_crossing_hz").unwrap(),
    }
}

/// The table row and the AC runs at VGS = 2 V, VDS = 1 V (PMOS negative), minimum L, tt.
fn bias_point(device: &'static DeviceFacts) -> (Row, Ac) {
    let s = sign(device);
    let rows = sweep(device, "mos_tt", 1.0);
    let (_, row) = row_at(&rows, s * 2.0);
    (row.clone(), ac(device, W_UM, 10, s * 2.0, s * 1.0))
}

fn ft_agrees(row: &Row, ac: &Ac) -> bool {
    agrees(row.ft_hz, ac.ft_extrapolated_hz, 0.10)
}

fn cgg_agrees(row: &Row, ac: &Ac, w_um: f64) -> bool {
    agrees(row.cgg_per_w_f_um, ac.cgate_f / w_um, 0.05)
}

#[test]
fn ft_and_cgg_agree_with_ac_runs() {
    for device in [nmos(), pmos()] {
        let (row, ac) = bias_point(device);
        eprintln!(
            "{}: ft table {:.4e} Hz, AC extrapolated {:.4e} Hz (error {:+.2} %), |h21| = 1 at {:.4e} Hz ({:+.2} %)",
            device.model,
            row.ft_hz,
            ac.ft_extrapolated_hz,
            100.0 * error(row.ft_hz, ac.ft_extrapolated_hz),
            ac.ft_crossing_hz,
            100.0 * error(row.ft_hz, ac.ft_crossing_hz)
        );
        eprintln!(
            "{}: Cgg/W table {:.4e} F/um, AC {:.4e} F/um (error {:+.2} %)",
            device.model,
            row.cgg_per_w_f_um,
            ac.cgate_f / W_UM,
            100.0 * error(row.cgg_per_w_f_um, ac.cgate_f / W_UM)
        );
        assert!(ft_agrees(&row, &ac), "{} ft", device.model);
        assert!(cgg_agrees(&row, &ac, W_UM), "{} Cgg/W", device.model);
    }
}

#[test]
fn swapped_device_fails_the_ft_check() {
    let (nmos_row, nmos_ac) = bias_point(nmos());
    let (pmos_row, pmos_ac) = bias_point(pmos());
    assert!(ft_agrees(&nmos_row, &nmos_ac) && ft_agrees(&pmos_row, &pmos_ac));
    assert!(!ft_agrees(&nmos_row, &pmos_ac), "NMOS table against the PMOS AC run");
    assert!(!ft_agrees(&pmos_row, &nmos_ac), "PMOS table against the NMOS AC run");
}

#[test]
fn doubled_width_fails_the_cgg_check() {
    for device in [nmos(), pmos()] {
        let (row, _) = bias_point(device);
        let s = sign(device);
        let doubled = ac(device, 2.0 * W_UM, 20, s * 2.0, s * 1.0);
        assert!(!cgg_agrees(&row, &doubled, W_UM), "{}: W of 20 um read as 10 um", device.model);
        assert!(cgg_agrees(&row, &doubled, 2.0 * W_UM), "{}: W of 20 um", device.model);
    }
}

// CJD AGAINST AN AC RUN

/// What an AC run of one device gives at a bias point (signed voltages): C_dd from the imaginary part
/// of the drain admittance at 1 MHz, with gate, source and bulk AC-grounded, and PSP's gate-drain
/// overlap cgdol at the same operating point.
struct DrainAc {
    cdd_f: f64,
    cgdol_f: f64,
}

impl DrainAc {
    /// C_dd less the overlap: the junction, and the channel's own drain capacitance, which at VGS = 0
    /// (PSP's cdd, about 1e-23 F against 1.5e-15 F of cjd) leaves the junction alone.
    fn junction_f(&self) -> f64 {
        self.cdd_f - self.cgdol_f
    }
}

fn drain_ac(device: &DeviceFacts, w_um: f64, fingers: u32, vgs_v: f64, vds_v: f64) -> DrainAc {
    let kit = kit();
    let deck = format!(
        "drain admittance of {model}\n\
         .lib {lib} mos_tt\n\
         .temp 27\n\
         X1 d g 0 0 {model} w={w_um}u l={l}u ng={fingers}\n\
         vd d 0 dc {vds_v} ac 1\n\
         vg g 0 {vgs_v}\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let cgdol_f = @n.x1.n{model}[cgdol]\n\
         print cgdol_f\n\
         ac dec 10 100k 10meg\n\
         let cdd = -imag(i(vd)) / (2 * pi * frequency)\n\
         meas ac cdd_f find cdd at=1meg\n\
         .endc\n\
         .end\n",
        model = device.model,
        lib = kit.corner_lib().display(),
        l = device.min_l_um,
    );
    let log = spice::run(&kit, &deck, &[]).unwrap().log;
    DrainAc { cdd_f: figure(&log, "cdd_f").unwrap(), cgdol_f: figure(&log, "cgdol_f").unwrap() }
}

/// The table row at VGS = 0, |VDS| = 1 V, minimum L, tt, and the AC run of the 10 um device there.
fn junction_point(device: &'static DeviceFacts) -> (Row, DrainAc) {
    let s = sign(device);
    let rows = sweep(device, "mos_tt", 1.0);
    let (_, row) = row_at(&rows, 0.0);
    (row.clone(), drain_ac(device, W_UM, 10, 0.0, s * 1.0))
}

fn cjd_agrees(row: &Row, ac: &DrainAc, w_um: f64) -> bool {
    agrees(row.cjd_per_w_f_um, ac.junction_f() / w_um, 0.10)
}

#[test]
fn cjd_agrees_with_the_drain_admittance_of_an_ac_run() {
    for device in [nmos(), pmos()] {
        let (row, ac) = junction_point(device);
        eprintln!(
            "{}: Cjd/W table {:.5e} F/um, AC (C_dd {:.5e} F less cgdol {:.5e} F) / W {:.5e} F/um, ratio {:.5}",
            device.model,
            row.cjd_per_w_f_um,
            ac.cdd_f,
            ac.cgdol_f,
            ac.junction_f() / W_UM,
            row.cjd_per_w_f_um / (ac.junction_f() / W_UM)
        );
        assert!(cjd_agrees(&row, &ac, W_UM), "{} Cjd/W", device.model);
    }
}

#[test]
fn doubled_width_fails_the_cjd_check() {
    for device in [nmos(), pmos()] {
        let (row, _) = junction_point(device);
        let doubled = drain_ac(device, 2.0 * W_UM, 20, 0.0, sign(device) * 1.0);
        assert!(!cjd_agrees(&row, &doubled, W_UM), "{}: W of 20 um read as 10 um", device.model);
        assert!(cjd_agrees(&row, &doubled, 2.0 * W_UM), "{}: W of 20 um", device.model);
    }
}

// RON*W OF A WIDE FINGER AGAINST AN OPERATING POINT

/// The finger width of the switches (switch.finger_w_max_um of specs/rect144.toml).
const SWITCH_FINGER_UM: f64 = 20.0;

/// Ron*W from an ngspice operating point of one device at a bias (signed voltages): VDS over the
/// current that the drain source carries, times W.
fn ron_w_operating_point(device: &DeviceFacts, w_um: f64, fingers: u32, vgs_v: f64, vds_v: f64) -> f64 {
    let kit = kit();
    let deck = format!(
        "on-resistance of {model}\n\
         .lib {lib} mos_tt\n\
         .temp 27\n\
         X1 d g 0 0 {model} w={w_um}u l={l}u ng={fingers}\n\
         vd d 0 {vds_v}\n\
         vg g 0 {vgs_v}\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let ron_w_ohm_um = abs(v(d) / i(vd)) * {w_um}\n\
         print ron_w_ohm_um\n\
         .endc\n\
         .end\n",
        model = device.model,
        lib = kit.corner_lib().display(),
        l = device.min_l_um,
    );
    let log = spice::run(&kit, &deck, &[]).unwrap().log;
    figure(&log, "ron_w_ohm_um").unwrap()
}

/// The table's Ron*W at |VGS| = 2 V, |VDS| = 50 mV, minimum L, tt, in fingers of finger_um.
fn ron_w_table(device: &'static DeviceFacts, finger_um: f64) -> f64 {
    let sweep = Sweep { device, corner: "mos_tt", temp_c: TEMP_C, l_um: device.min_l_um, vds_v: RON_VDS_V, finger_um };
    let rows = sweep.run(&kit()).unwrap();
    row_at(&rows, sign(device) * 2.0).1.ron_w_ohm_um.unwrap()
}

/// Ron*W of the 200 um switch device in fingers of 20 um at the bias of ron_w_table.
fn ron_w_switch(device: &DeviceFacts) -> f64 {
    let s = sign(device);
    ron_w_operating_point(device, f64::from(FINGERS) * SWITCH_FINGER_UM, FINGERS, s * 2.0, s * RON_VDS_V)
}

fn ron_agrees(table: f64, reference: f64) -> bool {
    agrees(table, reference, 0.01)
}

#[test]
fn ron_w_of_a_wide_finger_agrees_with_an_operating_point() {
    for device in [nmos(), pmos()] {
        let table = ron_w_table(device, SWITCH_FINGER_UM);
        let reference = ron_w_switch(device);
        eprintln!(
            "{}: Ron*W table in 20 um fingers {table:.2} ohm um, operating point of 200 um in 10 fingers {reference:.2} ohm um, error {:+.3} %",
            device.model,
            100.0 * error(table, reference)
        );
        assert!(ron_agrees(table, reference), "{} Ron*W in 20 um fingers", device.model);
    }
}

#[test]
fn table_in_1_um_fingers_fails_the_wide_finger_ron_check() {
    for device in [nmos(), pmos()] {
        let narrow = ron_w_table(device, FINGER_UM);
        let reference = ron_w_switch(device);
        let e = error(narrow, reference);
        eprintln!(
            "{}: Ron*W table in 1 um fingers {narrow:.2} ohm um against 20 um fingers {reference:.2} ohm um, {:+.2} %",
            device.model,
            100.0 * e
        );
        assert!(!ron_agrees(narrow, reference), "{}: 1 um fingers read as 20 um", device.model);
        assert!(e.abs() > 0.05, "{}: 1 um and 20 um fingers differ by {:+.2} % only", device.model, 100.0 * e);
    }
}

#[test]
fn nmos_sweep_read_as_pmos_fails() {
    let data = fs::read_to_string(case("clean.dat")).unwrap();
    let as_nmos = Sweep { device: nmos(), corner: "mos_tt", temp_c: TEMP_C, l_um: 0.45, vds_v: 0.05, finger_um: FINGER_UM };
    assert_eq!(as_nmos.read(&data).unwrap().len(), 133);
    let as_pmos = Sweep { device: pmos(), corner: "mos_tt", temp_c: TEMP_C, l_um: 0.40, vds_v: 0.05, finger_um: FINGER_UM };
    let err = as_pmos.read(&data).unwrap_err().to_string();
    assert!(err.contains("no vector @n.x1.nsg13_hv_pmos[ids]"), "{err}");
}

#[test]
fn agreement_edges() {
    assert!(agrees(1.019, 1.0, 0.02) && agrees(0.981, 1.0, 0.02));
    assert!(!agrees(1.021, 1.0, 0.02) && !agrees(0.979, 1.0, 0.02));
    assert!(agrees(1.049, 1.0, 0.05) && !agrees(1.051, 1.0, 0.05));
    assert!(agrees(0.901, 1.0, 0.10) && !agrees(0.899, 1.0, 0.10));
    assert!(ron_agrees(1.0099, 1.0) && ron_agrees(0.9901, 1.0));
    assert!(!ron_agrees(1.0101, 1.0) && !ron_agrees(0.9899, 1.0));
}

// DATA FILES

fn read_case(name: &str) -> String {
    let data = fs::read_to_string(case(name)).unwrap();
    let sweep = Sweep { device: nmos(), corner: "mos_tt", temp_c: TEMP_C, l_um: 0.45, vds_v: 0.05, finger_um: FINGER_UM };
    format!("{:#}", sweep.read(&data).unwrap_err())
}

#[test]
fn clean_data_gives_the_rows() {
    let data = fs::read_to_string(case("clean.dat")).unwrap();
    let sweep = Sweep { device: nmos(), corner: "mos_tt", temp_c: TEMP_C, l_um: 0.45, vds_v: 0.05, finger_um: FINGER_UM };
    let rows = sweep.read(&data).unwrap();
    let (_, row) = row_at(&rows, 2.0);
    assert_eq!(row.corner, "tt");
    assert!((row.id_per_w_a_um - 2.239685e-5).abs() < 1e-10);
    assert!((row.ron_w_ohm_um.unwrap() - 0.05 / 2.239685e-4 * 10.0).abs() < 0.01);
    assert!((row.cjd_per_w_f_um - 1.864345e-15 / W_UM).abs() < 1e-22);
    let slow = Sweep { vds_v: 1.0, ..sweep };
    assert!(slow.read(&data).unwrap().iter().all(|r| r.ron_w_ohm_um.is_none()));
}

#[test]
fn clean_data_in_wider_fingers_gives_every_per_width_column_over_the_wider_w() {
    let data = fs::read_to_string(case("clean.dat")).unwrap();
    let narrow = Sweep { device: nmos(), corner: "mos_tt", temp_c: TEMP_C, l_um: 0.45, vds_v: 0.05, finger_um: FINGER_UM };
    let wide = Sweep { finger_um: SWITCH_FINGER_UM, ..narrow.clone() };
    assert_eq!((narrow.w_um(), wide.w_um()), (10.0, 200.0));
    assert!(wide.deck(&kit()).contains(" w=200u l=0.45u ng=10\n"));
    let per_w = |a: f64, b: f64| (a / b - 20.0).abs() < 1e-9;
    let wide_rows = wide.read(&data).unwrap();
    for (n, w) in narrow.read(&data).unwrap().iter().zip(&wide_rows) {
        assert!(per_w(n.id_per_w_a_um, w.id_per_w_a_um), "{n:?}");
        assert!(per_w(n.cgg_per_w_f_um, w.cgg_per_w_f_um), "{n:?}");
        assert!(per_w(n.cjd_per_w_f_um, w.cjd_per_w_f_um), "{n:?}");
        assert!(per_w(w.ron_w_ohm_um.unwrap(), n.ron_w_ohm_um.unwrap()), "{n:?}");
        assert_eq!((n.gm_id_per_v, n.gds_id_per_v, n.ft_hz, n.vth_v), (w.gm_id_per_v, w.gds_id_per_v, w.ft_hz, w.vth_v));
    }
    let (_, row) = row_at(&wide_rows, 2.0);
    assert!((row.id_per_w_a_um - 2.239685e-4 / 200.0).abs() < 1e-12);
}

#[test]
fn data_one_point_short_fails() {
    let err = read_case("short.dat");
    assert!(err.contains("132 points, expected 133"), "{err}");
}

#[test]
fn truncated_data_fails() {
    let err = read_case("truncated.dat");
    assert!(err.contains("line 62: 3 fields, expected 10"), "{err}");
}

#[test]
fn garbled_data_fails() {
    let err = read_case("garbled.dat");
    assert!(err.contains("line 82: cannot read '2.239685197906708O-04'"), "{err}");
}

#[test]
fn data_without_a_vector_fails() {
    let err = read_case("missing.dat");
    assert!(err.contains("no vector @n.x1.nsg13_hv_nmos[vth]"), "{err}");
}

#[test]
fn data_off_the_vgs_grid_fails() {
    let err = read_case("offgrid.dat");
    assert!(err.contains("point 41: the sweep reads VGS = 1.0125 V where 1 V was set"), "{err}");
}

#[test]
fn empty_data_fails() {
    let sweep = Sweep { device: nmos(), corner: "mos_tt", temp_c: TEMP_C, l_um: 0.45, vds_v: 0.05, finger_um: FINGER_UM };
    assert!(sweep.read("").is_err());
}

#[test]
fn error_line_fails() {
    let log = fs::read_to_string(case("error.out")).unwrap();
    let err = spice::check_log(&log).unwrap_err().to_string();
    assert!(err.contains("Error: unknown subckt"), "{err}");
    assert!(spice::check_log(&fs::read_to_string(case("clean.out")).unwrap()).is_ok());
}

// WORKER POOL

#[test]
fn pool_keeps_the_order_of_the_items() {
    let items: Vec<u64> = (0..12).collect();
    let done = spice::pool(3, &items, &ProgressBar::hidden(), |&k| {
        std::thread::sleep(Duration::from_millis(5 * (12 - k)));
        Ok(k * k)
    })
    .unwrap();
    assert_eq!(done, items.iter().map(|k| k * k).collect::<Vec<_>>());
}

#[test]
fn pool_returns_the_first_failure() {
    let items: Vec<u64> = (0..40).collect();
    let err = spice::pool(2, &items, &ProgressBar::hidden(), |&k| {
        if k == 3 || k == 4 {
            anyhow::bail!("item {k} failed")
        }
        Ok(k)
    })
    .unwrap_err();
    assert_eq!(err.to_string(), "item 3 failed");
    assert!(spice::pool(0, &items, &ProgressBar::hidden(), |&k| Ok(k)).is_err());
}

// THE COMMAND

fn powrix(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_powrix"));
    command.args(args).current_dir(ROOT);
    command
}

/// Runs powrix tables into a fresh folder that must stay without a table; returns the error text.
fn fails(args: &[&str], setup: impl FnOnce(&mut Command)) -> String {
    let out = tempfile::tempdir().unwrap();
    let mut command = powrix(&["tables", "--out", out.path().to_str().unwrap()]);
    command.args(args);
    setup(&mut command);
    let result = command.output().unwrap();
    let stderr = String::from_utf8_lossy(&result.stderr).into_owned();
    assert!(!result.status.success(), "exited 0; stderr: {stderr}");
    let left: Vec<_> = fs::read_dir(out.path()).unwrap().collect();
    assert!(left.is_empty(), "{} holds {left:?}", out.path().display());
    stderr
}

const ONE_RUN: [&str; 8] = ["--kit", "ihp-sg13g2", "--dev", "sg13_hv_nmos", "--corners", "tt", "--jobs", "1"];

fn fake_ngspice(name: &str) -> impl FnOnce(&mut Command) + '_ {
    move |command| {
        let path = std::env::var_os("PATH").unwrap_or_default();
        let mut dirs = vec![case("bin")];
        dirs.extend(std::env::split_paths(&path));
        command.env("PATH", std::env::join_paths(dirs).unwrap()).env("POWRIX_FAKE_CASE", name);
    }
}

#[test]
fn unknown_kit_fails() {
    let stderr = fails(&["--kit", "nokit", "--dev", "sg13_hv_nmos"], |_| {});
    assert!(stderr.contains("unknown kit nokit"), "{stderr}");
}

#[test]
fn unknown_device_fails() {
    let stderr = fails(&["--dev", "sg13_hv_nmos,sg13_hv_nmoz"], |_| {});
    assert!(stderr.contains("unknown device sg13_hv_nmoz"), "{stderr}");
    assert!(stderr.contains("sg13_hv_pmos"), "{stderr}");
}

#[test]
fn unknown_corner_fails() {
    let stderr = fails(&["--dev", "sg13_hv_nmos", "--corners", "tt,tf"], |_| {});
    assert!(stderr.contains("unknown corner section tf"), "{stderr}");
    assert!(stderr.contains("mos_tt, mos_ss, mos_ff"), "{stderr}");
}

#[test]
fn missing_pdk_root_fails() {
    let stderr = fails(&["--dev", "sg13_hv_nmos"], |c| {
        c.env_remove("PDK_ROOT");
    });
    assert!(stderr.contains("PDK_ROOT is not set"), "{stderr}");
}

#[test]
fn zero_jobs_fails() {
    let stderr = fails(&["--dev", "sg13_hv_nmos", "--corners", "tt", "--jobs", "0"], |_| {});
    assert!(stderr.contains("jobs must be at least 1"), "{stderr}");
}

#[test]
fn missing_ngspice_fails() {
    let stderr = fails(&ONE_RUN, |c| {
        c.env("PATH", "");
    });
    assert!(stderr.contains("sg13_hv_nmos mos_tt L = 0.45 um VDS = 0.05 V"), "{stderr}");
    assert!(stderr.contains("ngspice is not on PATH"), "{stderr}");
}

#[test]
fn run_printing_an_error_fails() {
    let stderr = fails(&ONE_RUN, fake_ngspice("error"));
    assert!(stderr.contains("sg13_hv_nmos mos_tt L = 0.45 um VDS = 0.05 V"), "{stderr}");
    assert!(stderr.contains("ngspice printed 'Error: unknown subckt"), "{stderr}");
}

#[test]
fn run_without_data_fails() {
    let stderr = fails(&ONE_RUN, fake_ngspice("silent"));
    assert!(stderr.contains("ngspice did not write sweep.dat"), "{stderr}");
}

#[test]
fn truncated_output_fails() {
    let stderr = fails(&ONE_RUN, fake_ngspice("truncated"));
    assert!(stderr.contains("sg13_hv_nmos mos_tt L = 0.45 um VDS = 0.05 V, 27 degC: sweep.dat"), "{stderr}");
    assert!(stderr.contains("line 62: 3 fields, expected 10"), "{stderr}");
}

#[test]
fn garbled_output_fails() {
    let stderr = fails(&ONE_RUN, fake_ngspice("garbled"));
    assert!(stderr.contains("cannot read '2.239685197906708O-04'"), "{stderr}");
}

#[test]
fn failing_device_leaves_no_table_of_the_other() {
    // The clean NMOS data passes for every NMOS run and fails every PMOS run
    let args = ["--dev", "sg13_hv_nmos,sg13_hv_pmos", "--corners", "tt", "--jobs", "1"];
    let stderr = fails(&args, fake_ngspice("clean"));
    assert!(stderr.contains("sg13_hv_pmos mos_tt L = 0.4 um VDS = -0.05 V"), "{stderr}");
    assert!(stderr.contains("no vector @n.x1.nsg13_hv_pmos[ids]"), "{stderr}");
}

#[test]
fn whole_command_rebuilds_the_committed_tables() {
    let out = tempfile::tempdir().unwrap();
    let args = [
        "tables",
        "--kit",
        "ihp-sg13g2",
        "--dev",
        "sg13_hv_nmos,sg13_hv_pmos",
        "--out",
        out.path().to_str().unwrap(),
        "--jobs",
        "2",
    ];
    let result = powrix(&args).output().unwrap();
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));

    for device in [nmos(), pmos()] {
        let name = format!("ihp-sg13g2/{}.csv", device.model);
        let built = fs::read_to_string(out.path().join(&name)).unwrap();
        let mut lines = built.lines().skip_while(|line| line.starts_with('#'));
        assert!(built.starts_with(&format!("# {} table written by powrix", device.model)));
        assert!(built.contains("with: powrix tables --kit ihp-sg13g2"));
        assert!(!built.lines().next().unwrap().contains("--temps"), "27 degC is the default");
        assert!(!built.lines().next().unwrap().contains("--finger-um"), "1 um is the default");
        assert!(built.lines().nth(2).unwrap().starts_with("# W = 10 um in 10 fingers of 1 um,"));
        assert!(!built.contains("# Note that fingers"), "1 um fingers lie inside the models' range");
        assert!(built.lines().nth(1).unwrap().contains(", 27 degC,"));
        assert_eq!(lines.next().unwrap().split(',').collect::<Vec<_>>(), COLUMNS);
        let column = |name: &str| COLUMNS.iter().position(|c| *c == name).unwrap();
        assert_eq!(column("cjd_per_w_f_um"), column("cgg_per_w_f_um") + 1);

        // 3 corners x 4 L x 3 VDS x 133 VGS
        let rows: Vec<Vec<&str>> = lines.map(|line| line.split(',').collect()).collect();
        assert_eq!(rows.len(), 3 * 4 * 3 * 133, "{name}");
        for row in &rows {
            assert_eq!(row.len(), COLUMNS.len(), "{row:?}");
            let low_vds = row[2].trim_start_matches('-') == "0.05";
            assert_eq!(row[column("ron_w_ohm_um")].is_empty(), !low_vds, "{row:?}");
            assert!(row[column("cjd_per_w_f_um")].parse::<f64>().unwrap() > 0.0, "{row:?}");
        }

        let committed = fs::read_to_string(Path::new(ROOT).join("tables").join(&name)).unwrap();
        assert!(committed == built, "tables/{name} differs from a rebuild");
    }
    assert_eq!(files_under(out.path()).len(), 2, "only the two tables at 27 degC");
}

// TEMPERATURES

/// Every file under a folder, as paths relative to it, sorted.
fn files_under(root: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut dirs = vec![root.to_path_buf()];
    while let Some(dir) = dirs.pop() {
        for entry in fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                dirs.push(path);
            } else {
                found.push(path.strip_prefix(root).unwrap().to_path_buf());
            }
        }
    }
    found.sort();
    found
}

/// Runs powrix tables on the fake ngspice's clean NMOS data into a fresh folder and returns it.
fn builds(args: &[&str]) -> tempfile::TempDir {
    let out = tempfile::tempdir().unwrap();
    let mut command = powrix(&["tables", "--out", out.path().to_str().unwrap()]);
    command.args(args);
    fake_ngspice("clean")(&mut command);
    let result = command.output().unwrap();
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    out
}

#[test]
fn temperature_range_edges() {
    assert_eq!((MIN_TEMP_C, MAX_TEMP_C), (-40.0, 125.0));
    for temp_c in [MIN_TEMP_C, MIN_TEMP_C + 0.5, MAX_TEMP_C - 0.5, MAX_TEMP_C] {
        assert_eq!(check_temp(temp_c).unwrap(), temp_c, "{temp_c} degC");
    }
    for temp_c in [MIN_TEMP_C - 0.5, MAX_TEMP_C + 0.5, f64::NAN, f64::INFINITY] {
        assert!(check_temp(temp_c).is_err(), "{temp_c} degC");
    }
}

#[test]
fn temperatures_outside_the_range_fail_before_any_sweep() {
    // Without ngspice on PATH a sweep would fail on that; the refusal must come first
    for temp in ["-40.5", "125.5", "-41", "126", "27,130"] {
        let args = ["--dev", "sg13_hv_nmos", "--corners", "tt", "--temps", temp];
        let stderr = fails(&args, |c| {
            c.env("PATH", "");
        });
        let refused = temp.trim_start_matches("27,");
        assert!(stderr.contains(&format!("--temps: {refused} degC is outside -40 to 125 degC")), "{stderr}");
        assert!(!stderr.contains("ngspice"), "{stderr}");
    }
}

#[test]
fn garbled_or_empty_temperatures_fail() {
    for (temp, says) in [
        ("abc", "--temps: 'abc' is not a temperature in degC"),
        ("85,abc", "--temps: 'abc' is not a temperature in degC"),
        ("nan", "--temps: 'nan' is not a temperature in degC"),
        ("", "--temps names no temperature"),
        (",", "--temps names no temperature"),
        ("85,,-20", "--temps holds an empty entry"),
    ] {
        let stderr = fails(&["--dev", "sg13_hv_nmos", "--corners", "tt", "--temps", temp], |c| {
            c.env("PATH", "");
        });
        assert!(stderr.contains(says), "--temps '{temp}': {stderr}");
    }
}

#[test]
fn temperatures_at_the_ends_of_the_range_are_swept_into_folders_of_their_own() {
    let out = builds(&["--dev", "sg13_hv_nmos", "--corners", "tt", "--temps", "-40,125", "--jobs", "2"]);
    let expected = ["ihp-sg13g2/temp_125/sg13_hv_nmos.csv", "ihp-sg13g2/temp_m40/sg13_hv_nmos.csv"];
    assert_eq!(files_under(out.path()), expected.map(PathBuf::from), "no table at 27 degC was asked for");
    for (path, temp) in expected.iter().zip(["125", "-40"]) {
        let text = fs::read_to_string(out.path().join(path)).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let command = format!("with: powrix tables --kit ihp-sg13g2 --dev sg13_hv_nmos --corners tt --temps {temp}");
        assert!(lines[0].ends_with(&command), "{}", lines[0]);
        assert!(lines[1].contains(&format!("sections mos_tt of cornerMOShv.lib, {temp} degC, ")), "{}", lines[1]);
        assert_eq!(lines.iter().filter(|l| !l.starts_with('#')).count(), 1 + 4 * 3 * 133, "{path}");
    }
}

/// Builds the tables of a command, checks their paths, and rebuilds each from its header's command.
fn each_header_rebuilds_its_table(args: &[&str], expected: &[&str]) {
    let out = builds(args);
    let tables = files_under(out.path());
    let names: Vec<String> = tables.iter().map(|p| p.display().to_string()).collect();
    assert_eq!(names, expected);
    for table in &tables {
        let text = fs::read_to_string(out.path().join(table)).unwrap();
        let first = text.lines().next().unwrap();
        let (_, command) = first.split_once(" with: ").unwrap();
        let words: Vec<&str> = command.split_whitespace().collect();
        assert_eq!(words[..2], ["powrix", "tables"], "{first}");
        let mut args = words[2..].to_vec();
        args.extend(["--jobs", "1"]);
        let again = builds(&args);
        assert_eq!(files_under(again.path()), [table.clone()], "{command}");
        assert!(fs::read_to_string(again.path().join(table)).unwrap() == text, "{command}");
    }
}

#[test]
fn the_command_in_each_header_rebuilds_exactly_that_table() {
    each_header_rebuilds_its_table(
        &["--dev", "sg13_hv_nmos", "--corners", "ff,tt", "--temps", "-20,27,12.5", "--jobs", "3"],
        &["ihp-sg13g2/sg13_hv_nmos.csv", "ihp-sg13g2/temp_12.5/sg13_hv_nmos.csv", "ihp-sg13g2/temp_m20/sg13_hv_nmos.csv"],
    );
}

#[test]
fn the_command_in_each_header_rebuilds_exactly_that_table_in_other_fingers() {
    each_header_rebuilds_its_table(
        &["--dev", "sg13_hv_nmos", "--corners", "tt", "--temps", "-20,27", "--finger-um", "2.5", "--jobs", "2"],
        &["ihp-sg13g2/finger_2.5/sg13_hv_nmos.csv", "ihp-sg13g2/temp_m20/finger_2.5/sg13_hv_nmos.csv"],
    );
}

#[test]
fn deck_and_models_take_the_sweep_temperature() {
    let kit = kit();
    for device in [nmos(), pmos()] {
        let at = |temp_c| Sweep { device, corner: "mos_tt", temp_c, l_um: device.min_l_um, vds_v: 1.0, finger_um: FINGER_UM };
        assert!(at(-20.0).deck(&kit).contains("\n.temp -20\n"));
        assert!(at(85.0).deck(&kit).contains("\n.temp 85\n"));

        // |Vth| falls as the temperature rises
        let vth: Vec<f64> = [-20.0, 27.0, 85.0]
            .into_iter()
            .map(|temp_c| row_at(&at(temp_c).run(&kit).unwrap(), sign(device) * 1.0).1.vth_v.abs())
            .collect();
        eprintln!("{}: |Vth| {:.4} V at -20 degC, {:.4} V at 27 degC, {:.4} V at 85 degC", device.model, vth[0], vth[1], vth[2]);
        assert!(vth[0] > vth[1] + 0.01 && vth[1] > vth[2] + 0.01, "{}: {vth:?}", device.model);
    }
}

// FINGER WIDTHS

#[test]
fn the_least_finger_is_the_greater_minimum_width_in_either_order() {
    let narrow = DeviceFacts { min_w_um: 0.30, ..*nmos() };
    let wide = DeviceFacts { min_w_um: 0.35, ..*pmos() };
    assert_eq!(min_finger_um(&[narrow, wide]), 0.35);
    assert_eq!(min_finger_um(&[wide, narrow]), 0.35);
    assert_eq!(min_finger_um(&kit::DEVICES), 0.3);
}

#[test]
fn finger_width_edges() {
    for finger_um in [0.3, 0.305, 1.0, 10.0, 10.005, 18.75, 20.0] {
        assert_eq!(check_finger(finger_um).unwrap(), finger_um, "{finger_um} um");
    }
    for (finger_um, says) in [
        (0.295, "0.295 um is below 0.3 um, the narrowest finger that sg13_hv_nmos and sg13_hv_pmos may have"),
        (0.2999, "0.2999 um is below 0.3 um"),
        (0.0, "0 um is below 0.3 um"),
        (-1.0, "-1 um is below 0.3 um"),
        (0.3025, "0.3025 um is off the kit's 0.005 um grid"),
        (20.001, "20.001 um is off the kit's 0.005 um grid"),
        (f64::NAN, "NaN um is not a finger width"),
        (f64::INFINITY, "inf um is not a finger width"),
    ] {
        let err = check_finger(finger_um).unwrap_err().to_string();
        assert!(err.contains(says), "{finger_um} um: {err}");
    }
}

#[test]
fn finger_widths_below_the_minimum_or_off_the_grid_fail_before_any_sweep() {
    // Without ngspice on PATH a sweep would fail on that; the refusal must come first
    let below = ["0.295", "0.29", "0", "-0.3", "-1"].map(|f| (f, format!("--finger-um: {f} um is below 0.3 um")));
    let off_grid = ["0.3025", "2.502", "20.001", "1.0001"].map(|f| (f, format!("--finger-um: {f} um is off the kit's 0.005 um grid")));
    for (finger, says) in below.iter().chain(&off_grid) {
        let args = ["--dev", "sg13_hv_nmos", "--corners", "tt", "--finger-um", finger];
        let stderr = fails(&args, |c| {
            c.env("PATH", "");
        });
        assert!(stderr.contains(says.as_str()), "{stderr}");
        assert!(!stderr.contains("ngspice"), "{stderr}");
    }
}

#[test]
fn garbled_finger_widths_fail() {
    for (finger, says) in [
        ("abc", "'abc'"),
        ("20um", "'20um'"),
        ("2,5", "'2,5'"),
        ("nan", "'nan'"),
        ("inf", "'inf'"),
        ("1e400", "'1e400'"),
        ("", "''"),
    ] {
        let stderr = fails(&["--dev", "sg13_hv_nmos", "--corners", "tt", "--finger-um", finger], |c| {
            c.env("PATH", "");
        });
        assert!(stderr.contains(&format!("--finger-um: {says} is not a finger width in um")), "--finger-um '{finger}': {stderr}");
    }
}

#[test]
fn the_narrowest_finger_is_swept_into_a_folder_of_its_own() {
    let out = builds(&["--dev", "sg13_hv_nmos", "--corners", "tt", "--temps", "85,27", "--finger-um", "0.3", "--jobs", "2"]);
    let expected = ["ihp-sg13g2/finger_0.3/sg13_hv_nmos.csv", "ihp-sg13g2/temp_85/finger_0.3/sg13_hv_nmos.csv"];
    assert_eq!(files_under(out.path()), expected.map(PathBuf::from), "no table in 1 um fingers was asked for");
    for (path, temps) in expected.iter().zip(["", " --temps 85"]) {
        let text = fs::read_to_string(out.path().join(path)).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let command = format!("with: powrix tables --kit ihp-sg13g2 --dev sg13_hv_nmos --corners tt{temps} --finger-um 0.3");
        assert!(lines[0].ends_with(&command), "{}", lines[0]);
        assert!(lines[2].starts_with("# W = 3 um in 10 fingers of 0.3 um,"), "{}", lines[2]);
        assert!(!text.contains("# Note that fingers"), "{path}");
        assert_eq!(lines.iter().filter(|l| !l.starts_with('#')).count(), 1 + 4 * 3 * 133, "{path}");
    }
}

#[test]
fn a_finger_of_1_um_written_otherwise_lands_with_the_default_tables() {
    let default = builds(&["--dev", "sg13_hv_nmos", "--corners", "tt", "--jobs", "2"]);
    let table = PathBuf::from("ihp-sg13g2/sg13_hv_nmos.csv");
    let text = fs::read_to_string(default.path().join(&table)).unwrap();
    for finger in ["1", "1.000", "0.001e3"] {
        let out = builds(&["--dev", "sg13_hv_nmos", "--corners", "tt", "--finger-um", finger, "--jobs", "2"]);
        assert_eq!(files_under(out.path()), [table.clone()], "--finger-um {finger}");
        assert!(fs::read_to_string(out.path().join(&table)).unwrap() == text, "--finger-um {finger}");
    }
}

#[test]
fn table_paths_nest_the_finger_folder_in_the_temperature_folder() {
    let out = Path::new("out");
    for (temp_c, finger_um, path) in [
        (TEMP_C, FINGER_UM, "out/ihp-sg13g2/sg13_hv_nmos.csv"),
        (TEMP_C, 20.0, "out/ihp-sg13g2/finger_20/sg13_hv_nmos.csv"),
        (85.0, FINGER_UM, "out/ihp-sg13g2/temp_85/sg13_hv_nmos.csv"),
        (85.0, 20.0, "out/ihp-sg13g2/temp_85/finger_20/sg13_hv_nmos.csv"),
        (-20.0, 2.5, "out/ihp-sg13g2/temp_m20/finger_2.5/sg13_hv_nmos.csv"),
    ] {
        assert_eq!(table_path(out, nmos(), temp_c, finger_um), PathBuf::from(path));
    }
    let (committed, built) = (Path::new("tables"), Path::new("build/tables"));
    assert_eq!(lookup::table_path(committed, built, pmos(), TEMP_C, FINGER_UM), PathBuf::from("tables/ihp-sg13g2/sg13_hv_pmos.csv"));
    assert_eq!(
        lookup::table_path(committed, built, pmos(), -20.0, FINGER_UM),
        PathBuf::from("build/tables/ihp-sg13g2/temp_m20/sg13_hv_pmos.csv")
    );
    assert_eq!(
        lookup::table_path(committed, built, pmos(), TEMP_C, 20.0),
        PathBuf::from("build/tables/ihp-sg13g2/finger_20/sg13_hv_pmos.csv")
    );
}

#[test]
fn the_header_notes_fingers_wider_than_the_models_range() {
    let note = |finger_um| {
        let text = tables::csv(nmos(), &["mos_tt"], TEMP_C, finger_um, &[]);
        text.lines().find(|l| l.starts_with("# Note that fingers")).map(str::to_string)
    };
    assert_eq!(MODEL_W_UM, [0.3, 10.0]);
    for finger_um in [0.3, 1.0, 10.0] {
        assert_eq!(note(finger_um), None, "{finger_um} um");
    }
    for finger_um in [10.005, 20.0] {
        assert!(note(finger_um).is_some(), "{finger_um} um");
    }
    assert_eq!(
        note(20.0).unwrap(),
        "# Note that fingers of 20 um lie outside W = 0.3 to 10 um, the range over which cornerMOShv.lib states that its models are valid."
    );
    let text = tables::csv(pmos(), &["mos_tt", "mos_ss"], 85.0, 10.005, &[]);
    assert!(text.lines().next().unwrap().ends_with("--corners tt,ss --temps 85 --finger-um 10.005"), "{text}");
    assert!(text.contains("\n# W = 100.05 um in 10 fingers of 10.005 um, "), "{text}");
    assert!(text.contains("the drain of this 100.05 um device in 10 fingers of 10.005 um "), "{text}");
    assert!(text.contains("the gate-bulk overlap (10 x lp_cgbov)"), "{text}");
}

#[test]
fn the_models_range_is_the_one_the_kit_states() {
    let lib = fs::read_to_string(kit().corner_lib()).unwrap();
    let stated: Vec<&str> = lib.lines().filter(|l| l.contains("W = (")).map(str::trim).collect();
    assert_eq!(stated, ["*                                       W = (0.30 - 10)um"], "MODEL_W_UM must follow the kit");
}

// LISTED MISSES

/// The quasi-static ft of the table against the frequency where |h21| really crosses 1. The crossing
/// reads 15 to 19 % higher, since the drain transcapacitance adds to gm there, so this case fails its
/// 10 % bound and is listed in doc/misses.md.
#[cfg(feature = "misses")]
mod misses {
    use super::*;

    #[test]
    fn ft_within_10_percent_of_the_unity_current_gain_crossing() {
        for device in [nmos(), pmos()] {
            let (row, ac) = bias_point(device);
            let e = 100.0 * error(row.ft_hz, ac.ft_crossing_hz);
            assert!(agrees(row.ft_hz, ac.ft_crossing_hz, 0.10), "{}: ft table against |h21| = 1, {e:+.2} %", device.model);
        }
    }
}
