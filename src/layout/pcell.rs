use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::design::{Design, Device};
use crate::kit::{self, Kit};
use crate::netlist::um;

use super::geom::Rect;

/// The KLayout script that draws the devices; written beside the job for each run.
const SCRIPT: &str = include_str!("../../scripts/pcells.py");

// JOB

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Job {
    pub devices: Vec<JobDevice>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct JobDevice {
    pub name: String,
    /// Name of the static cell in the GDS
    pub cell: String,
    pub pcell: String,
    /// PCell parameters as the kit's library takes them ("10u", "20")
    pub params: BTreeMap<String, String>,
}

/// Name of the device cell of DEVICE in CELL.
pub fn device_cell(cell: &str, device: &str) -> String {
    format!("{cell}_{device}")
}

impl JobDevice {
    pub fn of(cell: &str, device: &Device) -> Result<JobDevice> {
        let facts = kit::device(device.kind.model())?;
        let params = BTreeMap::from([
            ("w".to_string(), um(device.w_um)),
            ("l".to_string(), um(device.l_um)),
            ("ng".to_string(), device.ng.to_string()),
        ]);
        Ok(JobDevice {
            name: device.name.clone(),
            cell: device_cell(cell, &device.name),
            pcell: facts.pcell.to_string(),
            params,
        })
    }
}

/// One job for every device of every cell.
pub fn job(design: &Design) -> Result<Job> {
    let mut devices = Vec::new();
    for cell in design.cells.iter().filter(|c| c.drawn) {
        for device in &cell.devices {
            devices.push(JobDevice::of(&cell.name, device)?);
        }
    }
    Ok(Job { devices })
}

// TERMINALS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
pub enum Role {
    S,
    D,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SdColumn {
    #[serde(rename = "box")]
    pub rect: [i32; 4],
    pub role: Role,
    pub contacts: u32,
}

/// The shapes of one device cell, in database units of its own origin.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceTerminals {
    pub name: String,
    pub cell: String,
    pub pcell: String,
    pub params: BTreeMap<String, String>,
    pub bbox: [i32; 4],
    pub activ: [i32; 4],
    /// GatPoly stripes, left to right
    pub gates: Vec<[i32; 4]>,
    /// Source and drain Metal1 columns, left to right
    pub sd: Vec<SdColumn>,
    /// Layers drawn, as "layer/datatype"
    pub layers: Vec<String>,
    pub nwell: Option<[i32; 4]>,
    pub psd: Option<[i32; 4]>,
    pub nsd: Option<[i32; 4]>,
    pub thickgateox: Option<[i32; 4]>,
}

impl DeviceTerminals {
    pub fn activ(&self) -> Rect {
        Rect::from_array(self.activ)
    }

    pub fn bbox(&self) -> Rect {
        Rect::from_array(self.bbox)
    }
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Terminals {
    pub units: String,
    pub dbu_um: f64,
    pub library: String,
    pub devices: Vec<DeviceTerminals>,
}

impl Terminals {
    pub fn device(&self, cell: &str) -> Result<&DeviceTerminals> {
        self.devices.iter().find(|d| d.cell == cell).with_context(|| format!("the PCell run drew no cell {cell}"))
    }

    /// Every requested device is there, drawn as asked, with contacts in every column.
    fn check(&self, job: &Job) -> Result<()> {
        if self.units != "dbu" || (self.dbu_um - 0.001).abs() > 1e-12 {
            bail!("terminal shapes come in {} of {} um; powrix draws in 0.001 um", self.units, self.dbu_um);
        }
        for request in &job.devices {
            let drawn = self.device(&request.cell)?;
            if drawn.pcell != request.pcell || drawn.params != request.params {
                bail!(
                    "cell {} was drawn as {} {:?}, not {} {:?}",
                    drawn.cell,
                    drawn.pcell,
                    drawn.params,
                    request.pcell,
                    request.params
                );
            }
            let ng: usize = request.params.get("ng").map_or(Ok(1), |n| n.parse())?;
            if drawn.gates.len() != ng || drawn.sd.len() != ng + 1 {
                bail!(
                    "cell {} has {} gates and {} source or drain columns for ng = {ng}",
                    drawn.cell,
                    drawn.gates.len(),
                    drawn.sd.len()
                );
            }
            if let Some(column) = drawn.sd.iter().position(|c| c.contacts == 0) {
                bail!("cell {} has no contact in column {column}", drawn.cell);
            }
        }
        if self.devices.len() != job.devices.len() {
            bail!("the PCell run drew {} cells for {} devices", self.devices.len(), job.devices.len());
        }
        Ok(())
    }
}

// RUN

/// The KLayout program and the kit folder it loads SG13_dev from.
#[derive(Clone, Debug)]
pub struct Klayout {
    pub program: PathBuf,
    pub klayout_path: PathBuf,
}

impl Klayout {
    /// KLayout as found on PATH.
    pub fn find(kit: &Kit) -> Result<Klayout> {
        Klayout::find_in(std::env::var_os("PATH").as_deref(), kit)
    }

    pub fn find_in(path: Option<&OsStr>, kit: &Kit) -> Result<Klayout> {
        let program = path
            .into_iter()
            .flat_map(std::env::split_paths)
            .filter(|dir| !dir.as_os_str().is_empty())
            .map(|dir| dir.join("klayout"))
            .find(|p| p.is_file())
            .context("klayout is not on PATH; powrix runs `klayout -zz` to draw the kit's PCells")?;
        Ok(Klayout { program, klayout_path: kit.klayout_path() })
    }

    /// Draws the devices of JOB into GDS and their terminal shapes into JSON.
    /// Both are written under temporary names and renamed once the run and its output are good.
    pub fn run(&self, job: &Job, gds: &Path, json: &Path) -> Result<Terminals> {
        for path in [gds, json] {
            crate::files::remove_stale(path)?;
        }
        let dir = gds.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        let work = tempfile::Builder::new().prefix(".pcells").tempdir_in(dir)?;
        let (script, job_path) = (work.path().join("pcells.py"), work.path().join("job.json"));
        let (tmp_gds, tmp_json) = (work.path().join("pcells.gds"), work.path().join("terminals.json"));
        std::fs::write(&script, SCRIPT)?;
        std::fs::write(&job_path, serde_json::to_string_pretty(job)?)?;

        let output = Command::new(&self.program)
            .arg("-zz")
            .arg("-r")
            .arg(&script)
            .arg("-rd")
            .arg(format!("job={}", job_path.display()))
            .arg("-rd")
            .arg(format!("gds={}", tmp_gds.display()))
            .arg("-rd")
            .arg(format!("terminals={}", tmp_json.display()))
            .env("KLAYOUT_PATH", &self.klayout_path)
            // The kit's PCell library preprocesses its modules into fixed names under the temporary
            // folder and deletes them, so two runs sharing one folder break each other
            .env("TMPDIR", work.path())
            .output()
            .with_context(|| format!("running {}", self.program.display()))?;
        if !output.status.success() {
            bail!(
                "klayout failed ({}) drawing the PCells:\n{}",
                output.status,
                String::from_utf8_lossy(&output.stderr).trim_end()
            );
        }

        let text = std::fs::read_to_string(&tmp_json).context("klayout wrote no terminal shapes")?;
        let terminals: Terminals = serde_json::from_str(&text).context("reading the terminal shapes klayout wrote")?;
        terminals.check(job)?;
        gds21::GdsLibrary::load(&tmp_gds).map_err(|e| anyhow::anyhow!("reading the PCell GDS klayout wrote: {e:?}"))?;

        std::fs::rename(&tmp_json, json).with_context(|| format!("writing {}", json.display()))?;
        std::fs::rename(&tmp_gds, gds).with_context(|| format!("writing {}", gds.display()))?;
        Ok(terminals)
    }
}
