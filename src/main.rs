use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Result};
use clap::{Parser, Subcommand};

use powrix::design::Design;
use powrix::{extract::merge, files, kit, layout, netlist, pending, size, spec::Spec, tables};

#[derive(Parser)]
#[command(name = "powrix", version, about = "Sizes, draws and signs off the rect144 active rectifier")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Device tables (gm/ID, ft, Cgg/W, Cjd/W) from ngspice sweeps
    Tables {
        #[arg(long, default_value = "ihp-sg13g2")]
        kit: String,
        #[arg(long, value_delimiter = ',', required = true)]
        dev: Vec<String>,
        /// Sections of cornerMOShv.lib, by short or full name
        #[arg(long, value_delimiter = ',', default_value = "tt,ss,ff")]
        corners: Vec<String>,
        /// Temperatures in degC, -40 to 125, the range of the kit's models
        #[arg(long, value_delimiter = ',', default_value = "27", allow_hyphen_values = true)]
        temps: Vec<String>,
        /// Width of each of the 10 fingers of the swept device, in um, on the kit's 5 nm grid and at
        /// least 0.3 um
        #[arg(long, default_value = "1", allow_hyphen_values = true)]
        finger_um: String,
        /// Tables land in OUT/KIT/DEVICE.csv at 27 degC and in OUT/KIT/temp_T/DEVICE.csv at another
        /// temperature T, a minus written m (temp_85, temp_m20). Tables in fingers of F um other than
        /// 1 um land in a folder finger_F inside that one (finger_20, temp_85/finger_20)
        #[arg(long, default_value = "tables")]
        out: PathBuf,
        /// Parallel ngspice runs (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Sizes the block from its specification and the device tables
    Size {
        block: String,
        /// Default: specs/BLOCK.toml
        #[arg(long)]
        spec: Option<PathBuf>,
        /// Folder of the committed tables at 27 degC
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// Folder of the tables at other temperatures (make tables)
        #[arg(long, default_value = "build/tables")]
        built_tables: PathBuf,
        /// sized.json and the predictions land in OUT/BLOCK/
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Writes netlists, layouts and abstracts of every cell from OUT/BLOCK/sized.json
    Emit {
        block: String,
        /// Output folder; views land in OUT/BLOCK/ beside sized.json
        out: PathBuf,
        #[arg(long)]
        spice: bool,
        #[arg(long)]
        gds: bool,
        #[arg(long)]
        lef: bool,
    },
    /// Merges the parallel fingers of each device in Magic's extracted netlist
    Merge {
        input: PathBuf,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Runs signoff on a set of corners
    Verify {
        block: String,
        #[arg(long)]
        set: Option<String>,
    },
}

const PENDING: &str = "signoff/pending";

fn not_built(key: &str) -> Result<()> {
    match pending::row(Path::new(PENDING), key) {
        Ok(row) => bail!("not built yet; open in {PENDING}:\n  {row}"),
        Err(e) => bail!("not built yet (row {key}); {e}"),
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Tables { kit, dev, corners, temps, finger_um, out, jobs } => {
            // before anything else, so that a refused temperature or width runs no sweep
            let temps = tables::parse_temps(&temps)?;
            let finger_um = tables::parse_finger(&finger_um)?;
            let kit = kit::Kit::open(&kit)?;
            let mut devices = Vec::new();
            for name in &dev {
                let device = kit::device(name)?;
                if !devices.contains(&device) {
                    devices.push(device);
                }
            }
            let mut sections = Vec::new();
            for name in &corners {
                sections.push(kit::corner_section(name)?);
            }
            let sections: Vec<&str> = kit::MOS_CORNERS.into_iter().filter(|c| sections.contains(c)).collect();
            let jobs = match jobs {
                Some(count) => count,
                None => std::thread::available_parallelism().map_or(1, |n| n.get()),
            };
            for path in tables::build(&kit, &devices, &sections, &temps, finger_um, jobs, &out)? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Size { block, spec, tables, built_tables, out } => {
            let spec_path = spec.unwrap_or_else(|| PathBuf::from(format!("specs/{block}.toml")));
            let dir = out.join(&block);
            for name in [size::SIZED_JSON, size::PREDICTED, size::POINTS] {
                files::remove_stale(&dir.join(name))?;
            }
            let spec = Spec::read(&spec_path)?;
            if spec.block != block {
                bail!("{} describes block {}, not {block}", spec_path.display(), spec.block);
            }
            let dirs = size::TableDirs { committed: &tables, built: &built_tables };
            let (sizing, design) = size::run(&spec, &dirs)?;
            let params = size::report::param_file(&design)?;
            print!("{}", size::report::text(&spec, &sizing));
            print!("{}", size::report::psp_text(&design)?);
            files::write_atomic(&dir.join(size::POINTS), size::report::points_csv(&sizing).as_bytes())?;
            files::write_atomic(&dir.join(size::PREDICTED), params.as_bytes())?;
            design.write_json(&dir.join(size::SIZED_JSON))?;
            println!(
                "\nwrote {}, {} and {}",
                dir.join(size::SIZED_JSON).display(),
                dir.join(size::PREDICTED).display(),
                dir.join(size::POINTS).display()
            );
            Ok(())
        }
        Command::Verify { .. } => not_built("powrix:verify"),
        Command::Merge { input, output } => {
            let summary = merge::merge_file(&input, &output)?;
            println!(
                "{}: {} MOS instances merged into {}",
                output.display(),
                summary.mos_in,
                summary.mos_out
            );
            Ok(())
        }
        Command::Emit { block, out, spice, gds, lef } => {
            let dir = out.join(&block);
            let sized = dir.join(size::SIZED_JSON);
            if !sized.exists() {
                bail!("{} is missing; powrix size {block} writes it", sized.display());
            }
            let design = Design::read_json(&sized)?;
            if design.block != block {
                bail!("{} holds block {}, not {block}", sized.display(), design.block);
            }
            let kit = kit::Kit::open(&design.kit)?;
            let all = !(spice || gds || lef);
            if spice || all {
                netlist::emit(&design, &dir)?;
            }
            if gds || lef || all {
                layout::emit(&design, &kit, &dir, gds || all, lef || all)?;
            }
            Ok(())
        }
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("powrix: {e:#}");
            ExitCode::FAILURE
        }
    }
}
