use std::path::PathBuf;

use powrix::spec::{self, Spec};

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

// LIMITS

#[test]
fn default_spec_reads() {
    let spec = Spec::read(&default_spec()).unwrap();
    assert_eq!(spec.block, "rect144");
    assert_eq!(spec.kit, "ihp-sg13g2");
    assert_eq!(spec.switch.widths(spec.switch.nmos_w_um).len(), 21);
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
    let text = refused("drv_pmos_l_below.toml");
    assert!(text.contains("drv.pmos_l_um") && text.contains("0.399"), "{text}");
}

#[test]
fn w_range_starting_just_below_minimum_fails() {
    let text = refused("nmos_w_below.toml");
    assert!(text.contains("sg13_hv_nmos") && text.contains("0.299"), "{text}");
    let text = refused("pmos_w_below.toml");
    assert!(text.contains("sg13_hv_pmos") && text.contains("0.299"), "{text}");
}

#[test]
fn zero_negative_nan_and_reversed_ranges_fail() {
    for name in ["nmos_w_zero.toml", "pmos_w_negative.toml", "nmos_l_negative.toml", "nmos_w_nan.toml", "finger_max_zero.toml"] {
        refused(name);
    }
    let text = refused("nmos_w_reversed.toml");
    assert!(text.contains("[400, 200]") && text.contains("low to high"), "{text}");
}

#[test]
fn widths_and_steps_off_the_grid_fail() {
    let text = refused("nmos_w_off_grid.toml");
    assert!(text.contains("200.002") && text.contains("grid"), "{text}");
    let text = refused("w_step_off_grid.toml");
    assert!(text.contains("10.002") && text.contains("grid"), "{text}");
    let text = refused("w_step_zero.toml");
    assert!(text.contains("w_step_um"), "{text}");
    let text = refused("nmos_l_off_grid.toml");
    assert!(text.contains("0.452") && text.contains("grid"), "{text}");
}

#[test]
fn driver_first_stage_below_the_kit_fails() {
    let text = refused("first_stage_below.toml");
    assert!(text.contains("first_nmos_w_um") && text.contains("0.299"), "{text}");
    // 0.3 um of NMOS at 0.99 gives a PMOS of 0.297 um
    let text = refused("first_stage_pmos_below.toml");
    assert!(text.contains("PMOS below"), "{text}");
}

#[test]
fn driver_stage_counts_must_be_odd_and_few() {
    let text = refused("stages_even.toml");
    assert!(text.contains("holds 4") && text.contains("odd"), "{text}");
    let text = refused("stages_eleven.toml");
    assert!(text.contains("holds 11"), "{text}");
    let text = refused("stages_none.toml");
    assert!(text.contains("no stage count"), "{text}");
    let text = refused("stages_one.toml");
    assert!(text.contains("holds 1") && text.contains("last stage"), "{text}");
}

#[test]
fn model_and_budget_values_out_of_range_fail() {
    for (name, key) in [
        ("vce_min_one.toml", "vce_min"),
        ("turn_on_late_past.toml", "turn_on_late_ns"),
        ("decap_zero.toml", "decap_pf"),
        ("vdda_negative.toml", "vdda_ua"),
        ("tolerance_negative.toml", "pce_tolerance_pts"),
    ] {
        let text = refused(name);
        assert!(text.contains(key), "{name}: {text}");
    }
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
fn finger_counts_stay_on_the_grid() {
    // 150 um at 20 um splits into 8 fingers of 18.75 um; 210 um needs 12 of 17.5 um, as 11 are off the grid
    assert_eq!(spec::fingers(150.0, 20.0, 0.3), Some(8));
    assert_eq!(spec::fingers(210.0, 20.0, 0.3), Some(12));
    assert_eq!(spec::fingers(200.0, 20.0, 0.3), Some(10));
}

#[test]
fn finger_count_just_either_side_of_the_limit() {
    assert_eq!(spec::fingers(200.0, 10.001, 0.3), Some(20));
    // 200 um in fingers of at most 9.999 um needs 21, off the grid, so 25 of 8 um
    assert_eq!(spec::fingers(200.0, 9.999, 0.3), Some(25));
}

#[test]
fn no_finger_count_below_the_minimum_width() {
    // 0.5 um in fingers of at most 0.4 um would need fingers of 0.25 um
    assert_eq!(spec::fingers(0.5, 0.4, 0.3), None);
}

#[test]
fn range_steps_include_both_ends() {
    let spec = Spec::read(&default_spec()).unwrap();
    let widths = spec.switch.widths([100.0, 130.0]);
    assert_eq!(widths, [100.0, 110.0, 120.0, 130.0]);
    assert_eq!(spec.switch.widths([100.0, 100.0]), [100.0]);
}

#[test]
fn range_steps_are_written_as_their_decimals() {
    // Three steps of 0.1 from 0 add up to 0.30000000000000004 in binary; the step is taken on the
    // 1e-6 grid, so that the width lands in sized.json and the report as 0.3
    let widths = spec::steps([0.0, 0.6], 0.1);
    assert_eq!(widths, [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]);
    assert_eq!(format!("{}", widths[3]), "0.3");
    assert_eq!(spec::steps([1.3, 1.3], 0.1), [1.3]);
}
