use std::path::Path;

use anyhow::Result;

use crate::design::Design;

/// Writes DIR/<cell>.spice for every cell.
pub fn emit(_design: &Design, _dir: &Path) -> Result<()> {
    anyhow::bail!("the SPICE writer is not built yet")
}
