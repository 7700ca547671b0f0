use std::path::Path;
use powrix::size::{self, control};
use powrix::spec::Spec;

#[test]
fn dbg() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut spec = Spec::read(&root.join("specs/rect144.toml")).unwrap();
    spec.limits = root.join(&spec.limits);
    let corners = size::read_corners(&spec.limits).unwrap();
    let dirs = size::TableDirs { committed: &root.join("tables"), built: &root.join("build/tables") };
    for c in &corners {
        let t = size::read_tables(&spec, &dirs, c).unwrap();
        let d = control::ControlDevices::new(&spec, c, &t).unwrap();
        let b = control::bias(&spec.bias, c, &d, 60.0, 2.0).unwrap();
        let td = control::td_line(&spec.dly, &spec.bias, &d, &b, 1.6, 2.0).unwrap();
        let pw = control::pw_line(&spec.dly, &spec.bias, &d, &b, 0.8, 2.0).unwrap();
        let cmp = control::Comparator::new(&spec, &d, &b, 2.0, 2.0).unwrap();
        println!("{}: shared td {:.1} pw {:.1} | unit {:.2} uA vbn {:.3} | td c0 {:.2} fF lsb {:.3} fF vth {:.3} i {:.2} uA logic {:.0} ps t0 {:.0} step {:.1} | pw c0 {:.2} lsb {:.3} vth {:.3} i {:.2} logic {:.0} t0 {:.0} step {:.1}",
            c.name, td.c_shared_f*1e15, pw.c_shared_f*1e15, b.unit_a*1e6, b.vbn_v, td.c0_f*1e15, td.c_lsb_f*1e15, td.v_th_v, td.i_a*1e6, td.logic_s*1e12, td.delay(0.0)*1e12, td.step()*1e12,
            pw.c0_f*1e15, pw.c_lsb_f*1e15, pw.v_th_v, pw.i_a*1e6, pw.logic_s*1e12, pw.delay(0.0)*1e12, pw.step()*1e12);
        let od: Vec<String> = [0.01, 0.03, 0.1, 0.3].iter().map(|&o| cmp.delay_step(&d, o).map(|t| format!("{:.0}", t*1e12)).unwrap_or_else(|e| format!("{e}"))).collect();
        println!("   cmp trip {:.0} mV c_out {:.1} fF vsw {:.2} i_ref {:.2} i_sig {:.2} delays {:?}", cmp.trip_v*1e3, cmp.c_out_f*1e15, cmp.v_switch_v, cmp.i_ref_a*1e6, cmp.i_sig_a*1e6, od);
    }
}
#[test]
fn dbg_caps() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut spec = Spec::read(&root.join("specs/rect144.toml")).unwrap();
    spec.limits = root.join(&spec.limits);
    let corners = size::read_corners(&spec.limits).unwrap();
    let dirs = size::TableDirs { committed: &root.join("tables"), built: &root.join("build/tables") };
    let c = &corners[0];
    let t = size::read_tables(&spec, &dirs, c).unwrap();
    let d = control::ControlDevices::new(&spec, c, &t).unwrap();
    println!("m2 cjd {:.2} fF, sink cjd {:.2} fF, inv in {:.2} fF", d.pair.cjd(8.0, 1.0).unwrap()*1e15, d.bias_n.cjd(4.0, 1.0).unwrap()*1e15, d.input_c(1.2, 0.6, 2.0).unwrap()*1e15);
}
