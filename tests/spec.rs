use std::path::PathBuf;

use powrix::spec::Spec;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spec").join(name)
}

fn default_spec() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/rect144.toml")
}

/// The full error text of a case that must be refused.
fn refused(name: &str) -> String {
    match Spec::read(&case(name)) {
        Ok(spec) => panic!("{name} was accepted: {spec:?}"),
        Err(e) => format!("{e:#}"),
    }
}

fn fingers(path: PathBuf) -> Vec<(String, u32)> {
    let spec = Spec::read(&path).unwrap();
    let design = spec.design();
    design.cells.iter().flat_map(|c| c.devices.iter().map(|d| (d.name.clone(), d.ng))).collect()
}

// LIMITS

#[test]
fn default_spec_reads() {
    let spec = Spec::read(&default_spec()).unwrap();
    assert_eq!(spec.block, "rect144");
    assert_eq!(spec.kit, "ihp-sg13g2");
}

#[test]
fn sizes_at_the_minimum_are_accepted() {
    Spec::read(&case("at_minimum.toml")).unwrap();
}

#[test]
fn l_just_below_minimum_fails() {
    let text = refused("nmos_l_below.toml");
    assert!(text.contains("sg13_hv_nmos") && text.contains("0.449") && text.contains("0.45"), "{text}");
    let text = refused("pmos_l_below.toml");
    assert!(text.contains("sg13_hv_pmos") && text.contains("0.399") && text.contains("0.4"), "{text}");
}

#[test]
fn w_just_below_minimum_fails() {
    let text = refused("nmos_w_below.toml");
    assert!(text.contains("sg13_hv_nmos") && text.contains("0.299"), "{text}");
    let text = refused("pmos_w_below.toml");
    assert!(text.contains("sg13_hv_pmos") && text.contains("0.299"), "{text}");
}

#[test]
fn zero_negative_and_nan_sizes_fail() {
    for name in ["nmos_w_zero.toml", "pmos_w_negative.toml", "nmos_l_negative.toml", "nmos_w_nan.toml", "finger_max_zero.toml"] {
        refused(name);
    }
}

#[test]
fn finger_narrower_than_minimum_w_fails() {
    // 0.5 um at 0.4 um fingers needs two fingers of 0.25 um
    let text = refused("finger_below_min_w.toml");
    assert!(text.contains("sg13_hv_nmos"), "{text}");
}

// FORMAT

#[test]
fn unknown_keys_fail() {
    let text = refused("unknown_key_top.toml");
    assert!(text.contains("corner"), "{text}");
    let text = refused("unknown_key_switch.toml");
    assert!(text.contains("finger_width_um"), "{text}");
}

#[test]
fn missing_key_fails() {
    let text = refused("missing_key.toml");
    assert!(text.contains("pmos_l_um"), "{text}");
}

#[test]
fn wrong_kit_is_named() {
    let text = refused("nokit.toml");
    assert!(text.contains("nokit"), "{text}");
}

#[test]
fn missing_file_is_named() {
    let text = refused("no_such_spec.toml");
    assert!(text.contains("no_such_spec.toml"), "{text}");
}

#[test]
fn garbled_file_fails() {
    let text = refused("garbled.toml");
    assert!(text.contains("garbled.toml"), "{text}");
}

// FINGERS

#[test]
fn finger_count_at_20_um() {
    // 150 um splits into 8 fingers of 18.75 um, on the 5 nm grid
    let ng = fingers(default_spec());
    assert_eq!(ng, [("MNP".into(), 10), ("MNN".into(), 10), ("MP".into(), 8)]);
}

#[test]
fn finger_count_just_above_10_um_is_exact() {
    let ng = fingers(case("finger_max_10001.toml"));
    assert_eq!(ng, [("MNP".into(), 20), ("MNN".into(), 20), ("MP".into(), 15)]);
}

#[test]
fn finger_count_just_below_10_um_adds_one() {
    // 190 um and 150 um split into 20 and 16 fingers that stay on the 5 nm grid
    let ng = fingers(case("finger_max_9999.toml"));
    assert_eq!(ng, [("MNP".into(), 20), ("MNN".into(), 20), ("MP".into(), 16)]);
}

#[test]
fn fingers_off_the_grid_fail() {
    // 200 um in 21 fingers is 9.5238 um a finger
    let text = refused("finger_off_grid.toml");
    assert!(text.contains("finger width") && text.contains("grid"), "{text}");
}

#[test]
fn length_off_the_grid_fails() {
    let text = refused("nmos_l_off_grid.toml");
    assert!(text.contains("l = 0.452") && text.contains("grid"), "{text}");
}

#[test]
fn design_keeps_the_total_width() {
    let design = Spec::read(&case("finger_max_9999.toml")).unwrap().design();
    let swn = design.cell("swn").unwrap();
    let mnp = swn.device("MNP").unwrap();
    assert_eq!(mnp.w_um, 190.0);
    assert!(mnp.finger_w_um() <= 9.999);
}
