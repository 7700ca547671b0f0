use std::path::{Path, PathBuf};

use thiserror::Error;

pub mod rules;

pub use rules::Rule;

#[derive(Debug, Error)]
pub enum KitError {
    #[error("unknown kit {0}; powrix knows ihp-sg13g2")]
    UnknownKit(String),
    #[error("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")]
    NoPdkRoot,
    #[error("kit ihp-sg13g2 not found: {0} is missing")]
    Missing(PathBuf),
    #[error("unknown device {0}; ihp-sg13g2 devices in powrix are {1}")]
    UnknownDevice(String, String),
    #[error("unknown corner section {0}; powrix uses the cornerMOShv.lib sections {1}")]
    UnknownCorner(String, String),
}

// LAYERS

/// A GDS layer and datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

/// GDS numbers of ihp-sg13g2 (sg13g2.lyp and sg13g2.map of the kit's KLayout folder).
pub mod layers {
    use super::{layer, Layer};

    pub const ACTIV: Layer = layer(1, 0);
    pub const ACTIV_PIN: Layer = layer(1, 2);
    pub const GATPOLY: Layer = layer(5, 0);
    pub const GATPOLY_PIN: Layer = layer(5, 2);
    pub const CONT: Layer = layer(6, 0);
    pub const NSD: Layer = layer(7, 0);
    pub const METAL1: Layer = layer(8, 0);
    pub const METAL1_PIN: Layer = layer(8, 2);
    pub const METAL1_TEXT: Layer = layer(8, 25);
    pub const METAL2: Layer = layer(10, 0);
    pub const METAL2_PIN: Layer = layer(10, 2);
    pub const METAL2_TEXT: Layer = layer(10, 25);
    pub const PSD: Layer = layer(14, 0);
    pub const VIA1: Layer = layer(19, 0);
    pub const THICKGATEOX: Layer = layer(44, 0);
    pub const VIA2: Layer = layer(29, 0);
    pub const METAL3: Layer = layer(30, 0);
    pub const METAL3_PIN: Layer = layer(30, 2);
    pub const METAL3_TEXT: Layer = layer(30, 25);
    pub const NWELL: Layer = layer(31, 0);
    pub const TEXT: Layer = layer(63, 0);
    pub const PR_BOUNDARY: Layer = layer(189, 4);
}

// DEVICES

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DeviceFacts {
    /// Model name in the SPICE library
    pub model: &'static str,
    /// PCell in the SG13_dev KLayout library
    pub pcell: &'static str,
    pub polarity: Polarity,
    pub min_l_um: f64,
    pub min_w_um: f64,
}

/// The HV devices powrix draws; minimum L from Gat.a3 and Gat.a4, minimum W from the PCells' Wmin.
pub const DEVICES: [DeviceFacts; 2] = [
    DeviceFacts { model: "sg13_hv_nmos", pcell: "nmosHV", polarity: Polarity::N, min_l_um: 0.45, min_w_um: 0.30 },
    DeviceFacts { model: "sg13_hv_pmos", pcell: "pmosHV", polarity: Polarity::P, min_l_um: 0.40, min_w_um: 0.30 },
];

/// Sections of cornerMOShv.lib that powrix selects.
pub const MOS_CORNERS: [&str; 3] = ["mos_tt", "mos_ss", "mos_ff"];

pub const KIT_NAME: &str = "ihp-sg13g2";

/// The kit as found under $PDK_ROOT.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// Opens a kit by name, from $PDK_ROOT.
    pub fn open(name: &str) -> Result<Kit, KitError> {
        let pdk_root = std::env::var_os("PDK_ROOT").filter(|v| !v.is_empty()).map(PathBuf::from);
        Kit::open_in(name, pdk_root.as_deref())
    }

    pub fn open_in(name: &str, pdk_root: Option<&Path>) -> Result<Kit, KitError> {
        if name != KIT_NAME {
            return Err(KitError::UnknownKit(name.to_string()));
        }
        let pdk_root = pdk_root.ok_or(KitError::NoPdkRoot)?;
        let kit = Kit { root: pdk_root.join(KIT_NAME) };
        for path in [kit.klayout_path(), kit.corner_lib(), kit.spiceinit()] {
            if !path.exists() {
                return Err(KitError::Missing(path));
            }
        }
        Ok(kit)
    }

    /// Folder for KLAYOUT_PATH (tech and python of SG13_dev).
    pub fn klayout_path(&self) -> PathBuf {
        self.root.join("libs.tech/klayout")
    }

    pub fn models_dir(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    pub fn corner_lib(&self) -> PathBuf {
        self.models_dir().join("cornerMOShv.lib")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    /// The PCell library's technology parameters (rule values by name).
    pub fn tech_json(&self) -> PathBuf {
        self.klayout_path().join("python/sg13g2_pycell_lib/sg13g2_tech.json")
    }
}

pub fn device(model: &str) -> Result<&'static DeviceFacts, KitError> {
    DEVICES.iter().find(|d| d.model == model).ok_or_else(|| {
        let known: Vec<&str> = DEVICES.iter().map(|d| d.model).collect();
        KitError::UnknownDevice(model.to_string(), known.join(", "))
    })
}

pub fn corner_section(name: &str) -> Result<&'static str, KitError> {
    MOS_CORNERS
        .iter()
        .copied()
        .find(|c| *c == name || c.strip_prefix("mos_") == Some(name))
        .ok_or_else(|| KitError::UnknownCorner(name.to_string(), MOS_CORNERS.join(", ")))
}
