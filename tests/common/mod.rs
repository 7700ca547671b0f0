#![allow(dead_code)]

use std::path::Path;

use powrix::design::Design;
use powrix::size::{self, Sizes};
use powrix::spec::Spec;

pub const ROOT: &str = env!("CARGO_MANIFEST_DIR");

/// The sizes the switch cells were first drawn at, which the layout tests keep.
pub const DRAWN: Sizes = Sizes { nmos_w_um: 200.0, pmos_w_um: 150.0, stages: 3 };

/// rect144 at given sizes, from the default spec, the committed tables and those of make size-tables.
pub fn design_at(sizes: &Sizes) -> Design {
    let root = Path::new(ROOT);
    let mut spec = Spec::read(&root.join("specs/rect144.toml")).unwrap();
    spec.limits = root.join(&spec.limits);
    let (committed, built) = (root.join("tables"), root.join("build/tables"));
    size::fixed(&spec, sizes, &size::TableDirs { committed: &committed, built: &built })
        .expect("the switch tables in build/tables are missing; make size-tables builds them")
}

pub fn rect144() -> Design {
    design_at(&DRAWN)
}
