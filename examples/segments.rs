use std::io::Read;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use powrix::size::{self, TableDirs};
use powrix::spec::Spec;

/// Prints size's segments of leg A's timing for each line CORNER TD PW [VOUT] of standard input,
/// at size's own VOUT where a line gives none.
fn main() -> Result<()> {
    let mut args = std::env::args().skip(1);
    let mut spec_path = PathBuf::from("specs/rect144.toml");
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--spec" => spec_path = args.next().context("--spec needs a file")?.into(),
            other => bail!("segments: unknown argument {other}; usage: segments [--spec FILE] < points"),
        }
    }
    let mut spec = Spec::read(&spec_path).with_context(|| format!("reading {}", spec_path.display()))?;
    let root = spec_path.parent().and_then(Path::parent).filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    if spec.limits.is_relative() {
        spec.limits = root.join(&spec.limits);
    }

    let mut text = String::new();
    std::io::stdin().read_to_string(&mut text)?;
    let mut points = Vec::new();
    for (n, line) in text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let number = |k: usize| -> Result<f64> { words[k].parse::<f64>().with_context(|| format!("line {}: {} is no number", n + 1, words[k])) };
        if !(3..=4).contains(&words.len()) {
            bail!("line {}: {line:?} is not CORNER TD PW [VOUT]", n + 1);
        }
        let vout = if words.len() == 4 { Some(number(3)?) } else { None };
        points.push((words[0].to_string(), number(1)?, number(2)?, vout));
    }
    if points.is_empty() {
        bail!("segments: no point on standard input");
    }

    let (committed, built) = (Path::new("tables"), Path::new("build/tables"));
    let asked: Vec<(String, Option<f64>)> = points.iter().map(|p| (p.0.clone(), p.3)).collect();
    let corners = size::control_at(&spec, &TableDirs { committed, built }, &asked)?;
    for ((corner, td, pw, _), e) in points.iter().zip(&corners) {
        let s = e.segments(*td, *pw);
        let v = e.vout_v;
        println!(
            "{corner} td {td} pw {pw}: vout_v = {v:.5} decide_ps = {:.1} latch_ps = {:.1} line_ps = {:.1} pulse_ps = {:.1} drive_on_ps = {:.1} drive_off_ps = {:.1}",
            1e12 * s.decide_s,
            1e12 * s.latch_s,
            1e12 * s.line_s,
            1e12 * s.pulse_s,
            1e12 * s.drive_on_s,
            1e12 * s.drive_off_s
        );
    }
    Ok(())
}
