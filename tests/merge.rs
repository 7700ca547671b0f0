use std::path::{Path, PathBuf};
use std::process::Command;

use powrix::extract::merge::{self, Summary};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn merged(name: &str) -> (String, Summary) {
    let text = std::fs::read_to_string(case(name)).unwrap();
    merge::merge_text(&text).unwrap()
}

fn devices(text: &str) -> Vec<&str> {
    text.lines().filter(|l| l.starts_with('X')).collect()
}

fn merge_error(name: &str) -> String {
    let out = tempfile::tempdir().unwrap();
    let target = out.path().join("merged.spice");
    let err = merge::merge_file(&case(name), &target).expect_err("a bad netlist was merged");
    assert!(!target.exists(), "{} was written", target.display());
    assert_eq!(std::fs::read_dir(out.path()).unwrap().count(), 0, "files left behind");
    format!("{err:#}")
}

// MERGES

#[test]
fn two_fingers_merge() {
    let (text, summary) = merged("merge/two_fingers.spice");
    assert_eq!(summary, Summary { mos_in: 2, mos_out: 1 });
    assert_eq!(
        devices(&text),
        ["X0 A G B VSS sg13_hv_nmos ad=5.3p pd=31.06u as=3.8p ps=20.76u w=20u l=0.45u pre_layout=1 ng=2"]
    );
}

#[test]
fn swapped_fingers_merge_with_areas_on_their_own_nets() {
    let (text, summary) = merged("merge/swapped.spice");
    assert_eq!(summary, Summary { mos_in: 2, mos_out: 1 });
    // X1's source area and perimeter lie on A, the drain of X0
    assert_eq!(devices(&text), ["X0 A G B VSS sg13_hv_pmos ad=8p pd=10u as=8p ps=10u w=20u l=0.4u ng=2"]);
}

#[test]
fn fingers_of_other_length_or_gate_stay_apart() {
    let (text, summary) = merged("merge/apart.spice");
    assert_eq!(summary, Summary { mos_in: 6, mos_out: 4 });
    assert_eq!(
        devices(&text),
        [
            "X0 A G B VSS sg13_hv_nmos w=30u l=0.45u ng=3",
            "X1 A G B VSS sg13_hv_nmos w=10u l=0.9u ng=1",
            "X2 A H B VSS sg13_hv_nmos w=10u l=0.45u ng=1",
            "X4 A G B VSS sg13_hv_nmos w=10u l=0.455u ng=1",
        ]
    );
}

#[test]
fn ng_already_given_is_added() {
    let (text, _) = merged("merge/ng_given.spice");
    assert_eq!(devices(&text), ["X0 A G B VSS sg13_hv_nmos w=30u l=0.45u ng=3"]);
}

#[test]
fn capacitors_and_resistors_pass_through() {
    let source = std::fs::read_to_string(case("merge/capacitors.spice")).unwrap();
    let (text, summary) = merge::merge_text(&source).unwrap();
    assert_eq!(summary, Summary { mos_in: 2, mos_out: 1 });
    let kept: Vec<&str> = source.lines().filter(|l| !l.starts_with('X')).collect();
    let out: Vec<&str> = text.lines().filter(|l| !l.starts_with('X')).collect();
    assert_eq!(kept, out);
    assert_eq!(text.lines().nth(2).unwrap(), "X0 A G B VSS sg13_hv_nmos w=20u l=0.45u ng=2");
}

#[test]
fn magic_netlist_of_swp_becomes_one_device_with_ports_and_wiring_kept() {
    let source = std::fs::read_to_string(case("runcost/swp.extracted.spice")).unwrap();
    let (text, summary) = merge::merge_text(&source).unwrap();
    assert_eq!(summary, Summary { mos_in: 15, mos_out: 1 });
    let subckt = |t: &str| t.lines().find(|l| l.starts_with(".subckt")).unwrap().to_string();
    assert_eq!(subckt(&text), subckt(&source));
    assert_eq!(subckt(&text), ".subckt swp LEG G VOUT VSS");
    assert_eq!(
        devices(&text),
        ["X0 LEG G VOUT VOUT sg13_hv_pmos ad=30p pd=166u as=30p ps=166u w=150u l=0.4u pre_layout=1 ng=15"]
    );
    let caps = |t: &str| t.lines().filter(|l| l.starts_with('C')).map(str::to_string).collect::<Vec<_>>();
    assert_eq!(caps(&text).len(), 6);
    assert_eq!(caps(&text), caps(&source));
}

#[test]
fn merge_file_writes_the_output() {
    let out = tempfile::tempdir().unwrap();
    let target = out.path().join("deep/swn.merged.spice");
    let summary = merge::merge_file(&case("runcost/swn.extracted.spice"), &target).unwrap();
    assert_eq!(summary, Summary { mos_in: 40, mos_out: 2 });
    let text = std::fs::read_to_string(&target).unwrap();
    assert_eq!(devices(&text).len(), 2);
    assert!(devices(&text).iter().all(|l| l.contains(" w=200u l=0.45u ") && l.ends_with(" ng=20")), "{text}");
}

// FAILURES

#[test]
fn garbled_device_line_fails_with_its_line_number() {
    let err = merge_error("merge/garbled.spice");
    assert!(err.contains("line 4"), "{err}");
}

#[test]
fn capacitor_without_value_fails() {
    let err = merge_error("merge/garbled_capacitor.spice");
    assert!(err.contains("line 4") && err.contains("NAME NET NET VALUE"), "{err}");
}

#[test]
fn unknown_element_fails() {
    let err = merge_error("merge/unknown_element.spice");
    assert!(err.contains("line 4") && err.contains("unknown element"), "{err}");
}

#[test]
fn missing_file_fails() {
    let err = merge_error("merge/no_such_file.spice");
    assert!(err.contains("no_such_file.spice"), "{err}");
}

#[test]
fn netlist_without_devices_fails() {
    let out = tempfile::tempdir().unwrap();
    let input = out.path().join("empty.spice");
    std::fs::write(&input, "* nothing\n.subckt e A B\nC0 A B 1f\n.ends e\n").unwrap();
    let err = merge::merge_file(&input, &out.path().join("merged.spice")).unwrap_err();
    assert!(format!("{err:#}").contains("holds no"), "{err:#}");
    assert!(!out.path().join("merged.spice").exists());
}

#[test]
fn uneven_geometry_fails() {
    let text = ".subckt p A G B VSS\nX0 A G B VSS sg13_hv_nmos w=1u l=0.45u as=1p\nX1 A G B VSS sg13_hv_nmos w=1u l=0.45u\n.ends p\n";
    let err = merge::merge_text(text).unwrap_err();
    assert!(format!("{err:#}").contains("as is given on some fingers"), "{err:#}");
}

#[test]
fn numbers_with_scale_suffixes() {
    let close = |text: &str, want: f64| {
        let got = merge::parse_number(text).unwrap_or_else(|| panic!("{text} not read"));
        assert!((got - want).abs() <= 1e-12 * want.abs(), "{text}: {got} against {want}");
    };
    close("10u", 10e-6);
    close("2meg", 2e6);
    close("1.68143e-14", 1.68143e-14);
    close("1.9P", 1.9e-12);
    for bad in ["10x", "", "u", "1.2.3u"] {
        assert_eq!(merge::parse_number(bad), None, "{bad}");
    }
}

// CLI

#[test]
fn cli_merges_and_reports_counts() {
    let out = tempfile::tempdir().unwrap();
    let target = out.path().join("swp.merged.spice");
    let run = Command::new(env!("CARGO_BIN_EXE_powrix"))
        .args(["merge", case("runcost/swp.extracted.spice").to_str().unwrap(), "-o", target.to_str().unwrap()])
        .output()
        .unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(String::from_utf8_lossy(&run.stdout).contains("15 MOS instances merged into 1"));
    assert!(target.exists());
}

#[test]
fn cli_fails_on_missing_input() {
    let out = tempfile::tempdir().unwrap();
    let target = out.path().join("x.spice");
    let run = Command::new(env!("CARGO_BIN_EXE_powrix"))
        .args(["merge", "tests/cases/merge/no_such_file.spice", "-o", target.to_str().unwrap()])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("no_such_file.spice"));
    assert!(!target.exists());
}

#[test]
fn merged_devices_keep_the_models_estimate_of_the_gate_parasitics() {
    // Magic writes pre_layout=0 on every finger; a lone finger is rewritten the same way
    let (text, _) = merge::merge_text("X0 A G B VSS sg13_hv_nmos w=20u l=0.45u pre_layout=0\n").unwrap();
    assert_eq!(devices(&text), ["X0 A G B VSS sg13_hv_nmos w=20u l=0.45u pre_layout=1 ng=1"]);
    let source = std::fs::read_to_string(case("runcost/swn.extracted20.spice")).unwrap();
    assert!(source.contains("pre_layout=0"));
    let (text, _) = merge::merge_text(&source).unwrap();
    assert!(!text.contains("pre_layout=0"), "{text}");
}
