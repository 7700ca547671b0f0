use std::path::Path;

use anyhow::{anyhow, Result};

/// The row of signoff/pending that keeps a step open, or an error if the list does not hold it.
pub fn row(pending: &Path, key: &str) -> Result<String> {
    let text = std::fs::read_to_string(pending).map_err(|e| anyhow!("reading {}: {e}", pending.display()))?;
    text.lines()
        .map(str::trim)
        .find(|line| line.split_whitespace().next() == Some(key))
        .map(str::to_string)
        .ok_or_else(|| anyhow!("{} holds no row {key}", pending.display()))
}
