use anyhow::{anyhow, bail, Result};

/// The value that a bench printed as `name = value` in its ngspice log. The line must be there
/// once, with a finite number; what follows the number (a measure's `from=` and `to=`) is ignored.
pub fn figure(log: &str, name: &str) -> Result<f64> {
    let mut found = None;
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else {
            continue;
        };
        if left.trim() != name {
            continue;
        }
        let text = right.split_whitespace().next().unwrap_or("");
        let value: f64 = match text.parse() {
            Ok(v) if f64::is_finite(v) => v,
            _ => bail!("{name}: no number in the line '{}'", line.trim()),
        };
        if found.replace(value).is_some() {
            bail!("{name} is printed more than once");
        }
    }
    found.ok_or_else(|| anyhow!("no line '{name} = number' in the log"))
}
