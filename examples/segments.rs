use std::io::Read;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use powrix::size::control::ControlChoice;
use powrix::size::{self, TableDirs};
use powrix::spec::Spec;

/// Prints leg A's segments for each line CORNER TD PW [VOUT] of standard input, at size's own
/// VOUT where a line gives none, in the path model (--model path, the default) or in size's
/// (--model size), for size's control or for one given with --choice. With --predict it reads
/// nothing and prints the path model's codes for size's control instead.
fn main() -> Result<()> {
    let mut args = std::env::args().skip(1);
    let mut spec_path = PathBuf::from("specs/rect144.toml");
    let (mut path_model, mut predict) = (true, false);
    let mut given = None;
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--spec" => spec_path = args.next().context("--spec needs a file")?.into(),
            "--model" => match args.next().as_deref() {
                Some("path") => path_model = true,
                Some("size") => path_model = false,
                other => bail!("--model is path or size, not {other:?}"),
            },
            "--predict" => predict = true,
            "--choice" => {
                let text = args.next().context("--choice needs RPPD_L,UNITS,TD_FIXED,PW_FIXED")?;
                let v = text.split(',').map(|w| w.parse::<f64>().with_context(|| format!("--choice: {w} is no number"))).collect::<Result<Vec<f64>>>()?;
                let [rppd_l_um, signal_units, td_fixed_w_um, pw_fixed_w_um] = v[..] else { bail!("--choice is RPPD_L,UNITS,TD_FIXED,PW_FIXED, not {text}") };
                given = Some(ControlChoice { rppd_l_um, signal_units, td_fixed_w_um, pw_fixed_w_um });
            }
            other => bail!("segments: unknown argument {other}; usage: segments [--spec FILE] [--model path|size] [--choice R,U,TD,PW] [--predict] < points"),
        }
    }
    let spec = Spec::read(&spec_path).with_context(|| format!("reading {}", spec_path.display()))?;
    let (committed, built) = (Path::new("tables"), Path::new("build/tables"));
    let dirs = TableDirs { committed, built };

    if predict {
        for p in size::path_predictions(&spec, &dirs)? {
            let s = &p.segments;
            println!(
                "{}: td_code = {:.2} pw_code = {:.2} decide_ps = {:.1} latch_ps = {:.1} line_ps = {:.1} pulse_ps = {:.1} drive_on_ps = {:.1} drive_off_ps = {:.1} td_step_ps = {:.1} pw_step_ps = {:.1}",
                p.corner,
                p.td_code,
                p.pw_code,
                1e12 * s.decide_s,
                1e12 * s.latch_s,
                1e12 * s.line_s,
                1e12 * s.pulse_s,
                1e12 * s.drive_on_s,
                1e12 * s.drive_off_s,
                1e12 * p.td.step(),
                1e12 * p.pw.step()
            );
        }
        return Ok(());
    }

    let mut text = String::new();
    std::io::stdin().read_to_string(&mut text)?;
    let mut points = Vec::new();
    for (n, line) in text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !(3..=4).contains(&words.len()) {
            bail!("line {}: {line:?} is not CORNER TD PW [VOUT]", n + 1);
        }
        let code = |k: usize| -> Result<u32> { words[k].parse::<u32>().with_context(|| format!("line {}: {} is no code", n + 1, words[k])) };
        let vout = match words.get(3) {
            Some(w) => Some(w.parse::<f64>().with_context(|| format!("line {}: {w} is no number", n + 1))?),
            None => None,
        };
        points.push((words[0].to_string(), code(1)?, code(2)?, vout));
    }
    if points.is_empty() {
        bail!("segments: no point on standard input");
    }

    for ((corner, td, pw, _), (v, size_model, path)) in points.iter().zip(size::control_segments(&spec, &dirs, &points, given)?) {
        let s = if path_model { path } else { size_model };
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
