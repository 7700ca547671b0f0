use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Condvar, Mutex, OnceLock};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct};

use powrix::design::Cell;
use powrix::kit::{layers, Kit, Layer};
use powrix::layout::{self, geom::Rect};

mod common;

const SCRIPT: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/scripts/check_rings.py");
/// The script's largest space between ring contacts, in nm
const CONTACT_GAP: i32 = 1000;
const GRID: i32 = 5;

fn cell(name: &str) -> Cell {
    common::rect144().cells.into_iter().find(|c| c.name == name).unwrap()
}

/// One emit of every cell into BUILD/rect144, as make leaves it.
fn build() -> &'static Path {
    static BUILD: OnceLock<tempfile::TempDir> = OnceLock::new();
    BUILD
        .get_or_init(|| {
            let dir = tempfile::tempdir().unwrap();
            let kit = Kit::open("ihp-sg13g2").expect("the ring tests need PDK_ROOT with ihp-sg13g2");
            layout::emit(&common::rect144(), &kit, &dir.path().join("rect144"), true, false).unwrap();
            dir
        })
        .path()
}

fn emitted(name: &str) -> PathBuf {
    build().join("rect144").join(format!("{name}.gds"))
}

// RUNS

struct Outcome {
    passed: bool,
    text: String,
}

impl Outcome {
    fn fails_with(&self, words: &[&str]) {
        assert!(!self.passed, "the check passed:\n{}", self.text);
        for w in words {
            assert!(self.text.contains(w), "no '{w}' in:\n{}", self.text);
        }
    }
}

/// At most three KLayout runs at a time, to share the machine's cores.
fn slot() -> impl Drop {
    static RUNS: (Mutex<u32>, Condvar) = (Mutex::new(0), Condvar::new());
    struct Slot;
    impl Drop for Slot {
        fn drop(&mut self) {
            *RUNS.0.lock().unwrap() -= 1;
            RUNS.1.notify_one();
        }
    }
    let mut running = RUNS.0.lock().unwrap();
    while *running >= 3 {
        running = RUNS.1.wait(running).unwrap();
    }
    *running += 1;
    Slot
}

fn outcome(mut command: Command) -> Outcome {
    let _slot = slot();
    let output = command.output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    Outcome { passed: output.status.success(), text }
}

fn check(paths: &[&Path]) -> Outcome {
    let list: Vec<String> = paths.iter().map(|p| p.display().to_string()).collect();
    let mut command = Command::new("klayout");
    command.args(["-zz", "-r", SCRIPT, "-rd"]).arg(format!("gds={}", list.join(" ")));
    outcome(command)
}

fn make_check_rings(build: &Path, path: &std::ffi::OsStr) -> Outcome {
    let make = std::env::split_paths(&std::env::var_os("PATH").unwrap())
        .map(|dir| dir.join("make"))
        .find(|p| p.is_file())
        .expect("the ring tests need make on PATH");
    let mut command = Command::new(make);
    command
        .args(["-s", "check-rings"])
        .arg(format!("BUILD={}", build.display()))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PATH", path)
        .env_remove("MAKEFLAGS")
        .env_remove("MFLAGS")
        .env_remove("MAKELEVEL");
    outcome(command)
}

// EDITS OF AN EMITTED CELL

fn rect_of(b: &GdsBoundary) -> Rect {
    let xs = b.xy.iter().map(|p| p.x);
    let ys = b.xy.iter().map(|p| p.y);
    Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

fn boundary(layer: Layer, r: Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
        ..Default::default()
    })
}

fn on(layer: Layer, b: &GdsBoundary) -> bool {
    b.layer == layer.layer && b.datatype == layer.datatype
}

/// An emitted cell, read with gds21, to be broken and written into a fresh folder.
struct Edit {
    lib: GdsLibrary,
    name: String,
    dir: tempfile::TempDir,
}

impl Edit {
    fn of(name: &str) -> Edit {
        let lib = GdsLibrary::load(emitted(name)).unwrap();
        Edit { lib, name: name.to_string(), dir: tempfile::tempdir().unwrap() }
    }

    fn top(&mut self) -> &mut GdsStruct {
        let name = self.name.clone();
        self.lib.structs.iter_mut().find(|s| s.name == name).unwrap()
    }

    /// Top-level boxes on LAYER.
    fn boxes(&mut self, layer: Layer) -> Vec<Rect> {
        self.top()
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) if on(layer, b) => Some(rect_of(b)),
                _ => None,
            })
            .collect()
    }

    /// Removes the top-level boxes on LAYER that lie within AREA; returns how many.
    fn remove(&mut self, layer: Layer, area: Rect) -> usize {
        let before = self.top().elems.len();
        self.top()
            .elems
            .retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if on(layer, b) && area.contains(&rect_of(b))));
        before - self.top().elems.len()
    }

    fn add(&mut self, layer: Layer, r: Rect) {
        self.top().elems.push(boundary(layer, r));
    }

    /// Cuts a slot from Y0 to Y1 across every top-level box on LAYER within AREA; returns how many.
    fn cut(&mut self, layer: Layer, area: Rect, y0: i32, y1: i32) -> usize {
        let crossing: Vec<Rect> =
            self.boxes(layer).into_iter().filter(|r| area.contains(r) && r.y0 < y0 && y1 < r.y1).collect();
        for r in &crossing {
            self.remove(layer, *r);
            self.add(layer, Rect::new(r.x0, r.y0, r.x1, y0));
            self.add(layer, Rect::new(r.x0, y1, r.x1, r.y1));
        }
        crossing.len()
    }

    fn save(&self) -> PathBuf {
        let path = self.dir.path().join(format!("{}.gds", self.name));
        self.lib.save(&path).unwrap();
        path
    }
}

/// Sides of the outermost ring: the top-level Activ of largest extent, as (bottom, left).
fn outer_sides(edit: &mut Edit) -> (Rect, Rect) {
    let activ = edit.boxes(layers::ACTIV);
    let bottom = *activ.iter().filter(|r| r.width() > r.height()).min_by_key(|r| r.y0).unwrap();
    let left = *activ.iter().filter(|r| r.height() > r.width()).min_by_key(|r| r.x0).unwrap();
    (bottom, left)
}

/// The strip of a left side with its implant, clear of what the ring encloses.
fn strip(left: Rect) -> Rect {
    Rect::new(left.x0 - 200, left.y0, left.x1 + 200, left.y1)
}

/// A slot of one grid step between two contacts half way up the left side.
fn slot_on(edit: &mut Edit, left: Rect) -> (i32, i32) {
    let mut contacts: Vec<Rect> = edit.boxes(layers::CONT).into_iter().filter(|c| left.contains(c)).collect();
    contacts.sort_by_key(|c| c.y0);
    let below = contacts[contacts.len() / 2];
    let y0 = below.y1 + 50;
    (y0, y0 + GRID)
}

fn gate_count(cell: &Cell) -> u32 {
    cell.devices.iter().map(|d| d.ng).sum()
}

fn device_names(cell: &Cell) -> Vec<&str> {
    cell.devices.iter().map(|d| d.name.as_str()).collect()
}

// CLEAN CELLS

#[test]
fn emitted_cells_pass_with_their_rings_closed() {
    let out = check(&[&emitted("swn"), &emitted("swp")]);
    assert!(out.passed, "{}", out.text);
    let (n, p) = (gate_count(&cell("swn")), gate_count(&cell("swp")));
    for line in [
        format!("swn: ptap ring VSS closed, encloses {n} gates"),
        format!("swp: ntap ring VOUT closed, encloses {p} gates"),
        format!("swp: ptap ring VSS closed, encloses {p} gates"),
    ] {
        assert!(out.text.contains(&line), "no '{line}' in:\n{}", out.text);
    }
    assert!(!out.text.contains("no guard ring"), "{}", out.text);
}

#[test]
fn make_check_rings_reads_the_emitted_cells() {
    let out = make_check_rings(build(), &std::env::var_os("PATH").unwrap());
    assert!(out.passed, "{}", out.text);
    assert!(out.text.contains("swn: ptap ring VSS closed"), "{}", out.text);
}

#[test]
fn make_check_rings_without_klayout_fails() {
    let empty = tempfile::tempdir().unwrap();
    let out = make_check_rings(build(), empty.path().as_os_str());
    out.fails_with(&["klayout is not on PATH"]);
}

// BROKEN RINGS

#[test]
fn a_ring_with_one_side_removed_fails() {
    let mut edit = Edit::of("swn");
    let (_, left) = outer_sides(&mut edit);
    let area = strip(left);
    assert_eq!(edit.remove(layers::ACTIV, area), 1);
    assert_eq!(edit.remove(layers::PSD, area), 1);
    assert_eq!(edit.remove(layers::METAL1, area), 1);
    assert!(edit.remove(layers::CONT, area) > 0);
    let mut words = vec!["has no hole, so it is no ring", "swn: no guard ring around"];
    let swn = cell("swn");
    words.extend(device_names(&swn));
    check(&[&edit.save()]).fails_with(&words);
}

#[test]
fn a_gap_of_one_grid_step_through_the_ring_fails() {
    let mut edit = Edit::of("swn");
    let (_, left) = outer_sides(&mut edit);
    let (y0, y1) = slot_on(&mut edit, left);
    for layer in [layers::ACTIV, layers::PSD, layers::METAL1] {
        assert_eq!(edit.cut(layer, strip(left), y0, y1), 1, "{layer:?}");
    }
    check(&[&edit.save()]).fails_with(&["has no hole", "swn: no guard ring"]);
}

#[test]
fn an_activ_gap_of_one_grid_step_under_whole_metal1_fails() {
    let mut edit = Edit::of("swn");
    let (_, left) = outer_sides(&mut edit);
    let (y0, y1) = slot_on(&mut edit, left);
    assert_eq!(edit.cut(layers::ACTIV, strip(left), y0, y1), 1);
    check(&[&edit.save()]).fails_with(&["has no hole", "swn: no guard ring"]);
}

#[test]
fn a_psd_gap_of_one_grid_step_over_whole_activ_fails() {
    let mut edit = Edit::of("swn");
    let (_, left) = outer_sides(&mut edit);
    let (y0, y1) = slot_on(&mut edit, left);
    assert_eq!(edit.cut(layers::PSD, strip(left), y0, y1), 1);
    check(&[&edit.save()]).fails_with(&["has no hole", "swn: no guard ring"]);
}

#[test]
fn a_cut_metal1_loop_over_whole_activ_fails() {
    let mut edit = Edit::of("swn");
    let (_, left) = outer_sides(&mut edit);
    let (y0, y1) = slot_on(&mut edit, left);
    assert_eq!(edit.cut(layers::METAL1, strip(left), y0, y1), 1);
    let out = check(&[&edit.save()]);
    out.fails_with(&["not closed: its Metal1 is no closed loop over the tie", "swn: no guard ring"]);
    assert!(!out.text.contains("contacts leave"), "{}", out.text);
}

#[test]
fn a_side_without_contacts_fails() {
    let mut edit = Edit::of("swn");
    let (_, left) = outer_sides(&mut edit);
    assert!(edit.remove(layers::CONT, left) > 0);
    let out = check(&[&edit.save()]);
    out.fails_with(&["not closed: its contacts leave a gap over 1.000 um", "swn: no guard ring"]);
    assert!(!out.text.contains("Metal1 is no closed loop"), "{}", out.text);
}

/// The bottom row with the contacts after the middle one taken out and one contact set GAP past it.
fn contact_gap(gap: i32) -> Outcome {
    let mut edit = Edit::of("swn");
    let (bottom, _) = outer_sides(&mut edit);
    let mut row: Vec<Rect> = edit.boxes(layers::CONT).into_iter().filter(|c| bottom.contains(c)).collect();
    row.sort_by_key(|c| c.x0);
    let i = row.len() / 2;
    let first = row[i];
    let moved = first.translate(first.width() + gap, 0);
    // Contacts up to one that clears the moved one go, so the gap after it stays below the limit
    let next = row[i + 1..].iter().position(|c| c.x0 >= moved.x1).unwrap() + i + 1;
    assert!(row[next].x0 - moved.x1 < CONTACT_GAP);
    for c in &row[i + 1..next] {
        assert_eq!(edit.remove(layers::CONT, *c), 1);
    }
    edit.add(layers::CONT, moved);
    check(&[&edit.save()])
}

#[test]
fn a_contact_gap_at_the_limit_passes_and_one_grid_step_more_fails() {
    let at = contact_gap(CONTACT_GAP);
    assert!(at.passed, "{}", at.text);
    contact_gap(CONTACT_GAP + GRID).fails_with(&["contacts leave a gap over 1.000 um", "swn: no guard ring"]);
}

#[test]
fn a_pmos_without_its_ntap_ring_fails_inside_a_closed_ptap_ring() {
    let mut edit = Edit::of("swp");
    let well = edit.boxes(layers::NWELL);
    assert_eq!(well.len(), 1);
    assert_eq!(edit.remove(layers::ACTIV, well[0]), 4);
    let swp = cell("swp");
    let mut words =
        vec!["swp: ptap ring VSS closed", "swp: no guard ring around", "a closed ntap ring in its own NWell"];
    words.extend(device_names(&swp));
    check(&[&edit.save()]).fails_with(&words);
}

#[test]
fn a_pmos_without_its_outer_ptap_ring_fails() {
    let mut edit = Edit::of("swp");
    let well = edit.boxes(layers::NWELL)[0];
    let outside: Vec<Rect> = edit.boxes(layers::ACTIV).into_iter().filter(|r| !well.contains(r)).collect();
    assert_eq!(outside.len(), 4);
    for side in outside {
        assert_eq!(edit.remove(layers::ACTIV, side), 1);
    }
    let swp = cell("swp");
    let missed = format!("swp: no guard ring around {} ({} PMOS gates)", swp.devices[0].name, gate_count(&swp));
    check(&[&edit.save()]).fails_with(&[
        "swp: ntap ring VOUT closed",
        &missed,
        "a PMOS needs a closed ptap ring around its NWell",
    ]);
}

#[test]
fn an_ntap_ring_in_an_nwell_of_its_own_does_not_count_for_the_pmos() {
    let mut edit = Edit::of("swp");
    let well = edit.boxes(layers::NWELL)[0];
    let sides: Vec<Rect> = edit.boxes(layers::ACTIV).into_iter().filter(|r| well.contains(r)).collect();
    assert_eq!(sides.len(), 4);
    // The ring's NWell shrinks to its Activ, apart from the PMOS's own NWell
    assert_eq!(edit.remove(layers::NWELL, well), 1);
    for side in sides {
        edit.add(layers::NWELL, side);
    }
    let swp = cell("swp");
    let missed = format!("swp: no guard ring around {} ({} PMOS gates)", swp.devices[0].name, gate_count(&swp));
    check(&[&edit.save()]).fails_with(&[
        "swp: ntap ring VOUT closed, encloses 0 gates",
        &missed,
        "a PMOS needs a closed ntap ring in its own NWell",
    ]);
}

// FILES THAT CANNOT BE CHECKED

#[test]
fn a_missing_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    check(&[&dir.path().join("swn.gds")]).fails_with(&["swn:", "is missing"]);
}

#[test]
fn an_empty_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("swn.gds");
    std::fs::write(&path, b"").unwrap();
    check(&[&path]).fails_with(&["swn:", "is empty"]);
}

#[test]
fn a_garbled_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("swn.gds");
    std::fs::write(&path, b"HEADER 600\nswn\n").unwrap();
    check(&[&path]).fails_with(&["swn:", "is not a GDS file"]);
}

#[test]
fn a_truncated_gds_fails() {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("swn.gds");
    let bytes = std::fs::read(emitted("swn")).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    check(&[&path]).fails_with(&["swn: cannot read"]);
}

#[test]
fn a_gds_without_its_cell_fails() {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("swx.gds");
    std::fs::copy(emitted("swn"), &path).unwrap();
    check(&[&path]).fails_with(&["has no cell swx", "top cells: swn"]);
}

#[test]
fn a_cell_without_transistors_fails() {
    let mut edit = Edit::of("swn");
    edit.top().elems.retain(|e| !matches!(e, GdsElement::GdsStructRef(_)));
    check(&[&edit.save()]).fails_with(&["swn:", "holds no MOS transistor"]);
}

#[test]
fn a_bad_cell_fails_the_run_and_the_good_one_is_still_reported() {
    let dir = tempfile::tempdir().unwrap();
    let out = check(&[&dir.path().join("swn.gds"), &emitted("swp")]);
    out.fails_with(&["swn:", "is missing", "swp: ptap ring VSS closed"]);
}
