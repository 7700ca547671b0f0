use std::path::PathBuf;

use powrix::pending;

fn signoff_pending() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")
}

#[test]
fn present_row_is_returned_whole() {
    let row = pending::row(&signoff_pending(), "powrix:verify").unwrap();
    assert!(row.starts_with("powrix:verify "), "{row}");
    assert!(row.contains("not built yet"), "{row}");
}

#[test]
fn key_that_prefixes_another_matches_only_its_own_row() {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending_prefix");
    let row = pending::row(&path, "rect144:faults:halve_nmos_switch").unwrap();
    assert!(row.contains("spec:pce") && !row.contains("spec:vce"), "{row}");
    let row = pending::row(&path, "rect144:faults:halve_nmos_switch_vce").unwrap();
    assert!(row.contains("spec:vce") && !row.contains("spec:pce"), "{row}");
}

#[test]
fn missing_row_fails() {
    let text = pending::row(&signoff_pending(), "powrix:nosuch").unwrap_err().to_string();
    assert!(text.contains("powrix:nosuch") && text.contains("pending"), "{text}");
    assert!(pending::row(&signoff_pending(), "powrix").is_err());
}

#[test]
fn missing_file_fails() {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/no_such_pending");
    let text = pending::row(&path, "powrix:size").unwrap_err().to_string();
    assert!(text.contains("no_such_pending"), "{text}");
}
