use std::path::Path;
use std::process::{Command, Output};
use std::sync::OnceLock;

use powrix::design::Design;
use powrix::pending;

mod common;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn powrix(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_powrix"));
    command.args(args).current_dir(ROOT);
    command
}

/// The error text of a run that must fail.
fn fails(command: &mut Command) -> String {
    let out: Output = command.output().unwrap();
    let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
    assert!(!out.status.success(), "exited 0; stderr: {stderr}");
    stderr
}

fn pending_row(key: &str) -> String {
    pending::row(&Path::new(ROOT).join("signoff/pending"), key).unwrap()
}

// STEPS NOT BUILT

#[test]
fn verify_prints_its_pending_row() {
    let stderr = fails(&mut powrix(&["verify", "rect144"]));
    assert!(stderr.contains(&pending_row("powrix:verify")), "{stderr}");
}

// EMIT

/// A folder of its own for each emit test, holding what one run of powrix size wrote.
fn sized() -> tempfile::TempDir {
    static RUN: OnceLock<tempfile::TempDir> = OnceLock::new();
    let run = RUN.get_or_init(|| {
        let out = tempfile::tempdir().unwrap();
        let status = powrix(&["size", "rect144", "--out", out.path().to_str().unwrap()]).output().unwrap();
        assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stderr));
        out
    });
    let copy = tempfile::tempdir().unwrap();
    std::fs::create_dir(copy.path().join("rect144")).unwrap();
    for entry in std::fs::read_dir(run.path().join("rect144")).unwrap() {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), copy.path().join("rect144").join(entry.file_name())).unwrap();
    }
    copy
}

#[test]
fn emit_without_sized_json_names_it_and_the_step_that_writes_it() {
    let out = tempfile::tempdir().unwrap();
    let stderr = fails(&mut powrix(&["emit", "nosuch", out.path().to_str().unwrap()]));
    assert!(stderr.contains("nosuch/sized.json is missing") && stderr.contains("powrix size nosuch"), "{stderr}");
    assert!(!out.path().join("nosuch").exists());
}

#[test]
fn emit_of_a_design_of_another_kit_names_the_kit() {
    let out = sized();
    let path = out.path().join("rect144/sized.json");
    let text = std::fs::read_to_string(&path).unwrap().replace("\"kit\": \"ihp-sg13g2\"", "\"kit\": \"nokit\"");
    std::fs::write(&path, text).unwrap();
    let stderr = fails(&mut powrix(&["emit", "rect144", out.path().to_str().unwrap(), "--spice"]));
    assert!(stderr.contains("unknown kit nokit"), "{stderr}");
    assert!(!out.path().join("rect144/swn.spice").exists());
}

#[test]
fn emit_of_sized_json_for_another_block_fails() {
    let out = sized();
    std::fs::rename(out.path().join("rect144"), out.path().join("swn")).unwrap();
    let stderr = fails(&mut powrix(&["emit", "swn", out.path().to_str().unwrap(), "--spice"]));
    assert!(stderr.contains("rect144") && stderr.contains("swn"), "{stderr}");
}

#[test]
fn emit_without_pdk_root_fails() {
    let out = sized();
    let args = ["emit", "rect144", out.path().to_str().unwrap(), "--spice"];
    let stderr = fails(powrix(&args).env_remove("PDK_ROOT"));
    assert!(stderr.contains("PDK_ROOT"), "{stderr}");
    let stderr = fails(powrix(&args).env("PDK_ROOT", ""));
    assert!(stderr.contains("PDK_ROOT"), "{stderr}");
    assert!(!out.path().join("rect144/swn.spice").exists());
}

#[test]
fn emit_with_pdk_root_lacking_the_kit_names_the_path() {
    let out = sized();
    let empty = tempfile::tempdir().unwrap();
    let args = ["emit", "rect144", out.path().to_str().unwrap(), "--spice"];
    let stderr = fails(powrix(&args).env("PDK_ROOT", empty.path()));
    assert!(stderr.contains(&empty.path().join("ihp-sg13g2").display().to_string()), "{stderr}");
}

#[test]
fn emit_spice_writes_every_cell_beside_sized_json() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the folder that holds ihp-sg13g2");
    let out = sized();
    let status = powrix(&["emit", "rect144", out.path().to_str().unwrap(), "--spice"]).status().unwrap();
    assert!(status.success());
    let mut files: Vec<String> = std::fs::read_dir(out.path().join("rect144"))
        .unwrap()
        .map(|e| e.unwrap().file_name().into_string().unwrap())
        .collect();
    files.sort();
    assert_eq!(
        files,
        [
            "bias.spice",
            "cmp.spice",
            "decap.spice",
            "dly.spice",
            "drv.spice",
            "flag.spice",
            "predicted.spice",
            "rect144.spice",
            "size_points.csv",
            "sized.json",
            "swn.spice",
            "swp.spice"
        ]
    );
}

#[test]
fn emit_passes_undrawn_cells_of_every_kind_through_to_their_netlists() {
    let out = sized();
    let path = out.path().join("rect144/sized.json");
    let mut design = Design::read_json(&path).unwrap();
    common::add_undrawn_cells(&mut design);
    design.write_json(&path).unwrap();

    let output = powrix(&["emit", "rect144", out.path().to_str().unwrap(), "--spice", "--gds", "--lef"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let dir = out.path().join("rect144");
    for cell in ["swn", "swp"] {
        for view in ["spice", "gds", "lef"] {
            assert!(dir.join(format!("{cell}.{view}")).is_file(), "{cell}.{view} missing");
        }
    }
    for cell in ["drv", "bias", "cmp", "dly", "flag", "reference", "decaps", "top"] {
        assert!(dir.join(format!("{cell}.spice")).is_file(), "{cell}.spice missing");
        assert!(!dir.join(format!("{cell}.gds")).exists() && !dir.join(format!("{cell}.lef")).exists(), "{cell} drawn");
    }
    let bias = std::fs::read_to_string(dir.join("reference.spice")).unwrap();
    assert!(bias.contains("\nXR1 VDD NB VSS rppd w=0.5u l=36u b=2 m=1\n"), "{bias}");
    let decap = std::fs::read_to_string(dir.join("decaps.spice")).unwrap();
    assert!(decap.contains("\nXC2 PLUS MINUS cap_cmim w=20u l=20u m=1\n"), "{decap}");
    let top = std::fs::read_to_string(dir.join("top.spice")).unwrap();
    assert!(top.contains("\nXswn RFP RFN VSS swn\n"), "{top}");
}
