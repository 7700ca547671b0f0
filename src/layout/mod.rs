use std::path::Path;

use anyhow::Result;

use crate::design::Design;
use crate::kit::Kit;

/// Writes DIR/<cell>.gds and DIR/<cell>.lef for every cell.
pub fn emit(_design: &Design, _kit: &Kit, _dir: &Path, _gds: bool, _lef: bool) -> Result<()> {
    anyhow::bail!("the layout generator is not built yet")
}
