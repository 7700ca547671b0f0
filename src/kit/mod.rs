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

/// Threshold shift of sg13_hv_nmos per volt of source above bulk, between 0 and 0.3 V: 0.285,
/// 0.305 and 0.27 at tt 27, ss 85 and ff -20 degC in an ngspice operating point of a 2 um by 2 um
/// device (tests/cases/control/body_effect.sp). The tables hold VSB = 0 only.
pub const NMOS_HV_BODY_SLOPE: f64 = 0.28;

/// The same for sg13_hv_pmos with its well above its source, between 0 and 0.2 V: 0.43, 0.46
/// and 0.41 at tt 27, ss 85 and ff -20 degC for an 8 um by 0.6 um device in 16 fingers
/// (tests/cases/control/pmos_body_effect.sp).
pub const PMOS_HV_BODY_SLOPE: f64 = 0.43;

/// The same for the logic devices, between 0 and 0.8 V of source above bulk: 0.37 for
/// sg13_hv_pmos of L = 0.4 um and 0.19 for sg13_hv_nmos of L = 0.45 um, at 2 uA per um and 1 V
/// across, tt 27 degC (tests/cases/control/logic_body.sp). The line switches and the middle
/// nodes of the latch's and the pulse gate's stacks sit this far from their bulk.
pub const PMOS_HV_LOGIC_BODY_SLOPE: f64 = 0.37;
pub const NMOS_HV_LOGIC_BODY_SLOPE: f64 = 0.19;

/// A PMOS capacitor whose source and drain sit at 0 V below a gate at 0.1 to 0.9 V, its well at
/// 2 V, holds 0.78 of the tables' cgg at VGS = 0 (0.77 against 0.96 fF/um at L = 0.4 um and 1.03
/// against 1.35 fF/um at L = 0.6 um, tt 27 degC, ngspice AC at 1 MHz,
/// tests/cases/control/pmos_cap.sp): its surface is depleted, not at flat band.
pub const PMOS_CAP_OFF_SHARE: f64 = 0.78;

/// With the well at 2.1 V the same capacitor holds 0.76 of that cgg with its gate at 0 V, and
/// 0.073 more per volt on its gate up to 1.4 V, as the well's depletion under it shrinks (0.756
/// to 0.837 fF/um at L = 0.4 um and 1.02 to 1.16 fF/um at L = 0.6 um from 0.2 to 1.4 V, tt 27
/// degC, tests/cases/control/pmos_cap_off.sp). The lines' nodes swing that far.
pub const PMOS_CAP_OFF_SHARE_AT_0V: f64 = 0.76;
pub const PMOS_CAP_OFF_SHARE_PER_V: f64 = 0.073;

/// Drain capacitance of a one-finger sg13_hv_pmos of L = 2 um in saturation, junction and gate
/// overlap together: 0.52 fF per um of width (ngspice AC at 1 MHz, tt 27 degC, drain at 1.6 V,
/// gate at 1 V, source and well at 2 V, tests/cases/control/starve_drain.sp). The tables' cjd is
/// that of a drain shared by two fingers and holds no overlap.
pub const PMOS_HV_STARVE_DRAIN_F_PER_UM: f64 = 0.52e-15;

/// Gate-drain overlap of the logic devices, with the gate at the source and 1 V across the
/// device: 0.25 fF per um for sg13_hv_nmos of L = 0.45 um and 0.17 fF per um for sg13_hv_pmos of
/// L = 0.4 um (ngspice AC at 1 MHz, tt 27 degC, 10 fingers of 1 um,
/// tests/cases/control/logic_drain.sp). The tables' cgg is taken with the drain at the source, so
/// a gate whose output swings the other way draws this much more per volt of its input.
pub const NMOS_HV_LOGIC_OVERLAP_F_PER_UM: f64 = 0.25e-15;
pub const PMOS_HV_LOGIC_OVERLAP_F_PER_UM: f64 = 0.17e-15;

/// Drain junction of a one-finger logic device, its whole drain capacitance with the gate at the
/// source less the gate-drain overlap, at 1 V across: 0.40 fF per um for sg13_hv_nmos (0.6 um)
/// and 0.27 fF per um for sg13_hv_pmos (2.4 um), in the same run. The tables' cjd, of a drain
/// shared by two fingers, is about 0.15 fF per um.
pub const NMOS_HV_LOGIC_JUNCTION_F_PER_UM: f64 = 0.40e-15;
pub const PMOS_HV_LOGIC_JUNCTION_F_PER_UM: f64 = 0.27e-15;

/// cap_cmim per um2 of its area: two 20 um by 20 um units gave 1.21 pF in an ngspice AC run
/// at 1 MHz, tt 27 degC.
pub const CMIM_F_PER_UM2: f64 = 1.51e-15;

/// The same for a one-finger sg13_hv_nmos of L = 2 um in saturation: 0.71 fF per um (drain at
/// 0.5 V, gate at 0.875 V, tests/cases/control/sink_drain.sp).
pub const NMOS_HV_SINK_DRAIN_F_PER_UM: f64 = 0.71e-15;

// RESISTOR

/// The rppd poly resistor: sheet resistance of each section of cornerRES.lib (rsh_rppd), and the
/// temperature coefficients and width bias of its r3_cmc model in resistors_mod.lib.
pub mod rppd {
    use super::KitError;

    pub const MODEL: &str = "rppd";
    pub const TC1_PER_K: f64 = 170e-6;
    pub const TC2_PER_K2: f64 = 0.4e-6;
    /// weff = w + 0.006 um
    pub const W_BIAS_UM: f64 = 0.006;
    pub const MIN_W_UM: f64 = 0.5;
    const SHEET_OHM: [(&str, f64); 3] = [("typ", 260.0), ("bcs", 234.0), ("wcs", 286.0)];

    /// Sheet resistance of a cornerRES.lib section, named typ, bcs or wcs (res_ may lead).
    pub fn sheet_ohm(section: &str) -> Result<f64, KitError> {
        let name = section.strip_prefix("res_").unwrap_or(section);
        SHEET_OHM.iter().find(|(s, _)| *s == name).map(|(_, r)| *r).ok_or_else(|| {
            let known: Vec<&str> = SHEET_OHM.iter().map(|(s, _)| *s).collect();
            KitError::UnknownCorner(format!("res_{name}"), known.iter().map(|s| format!("res_{s}")).collect::<Vec<_>>().join(", "))
        })
    }

    /// Body resistance of a straight rppd of w by l at a temperature, the heads left out.
    pub fn ohm(section: &str, w_um: f64, l_um: f64, temp_c: f64) -> Result<f64, KitError> {
        let dt = temp_c - 27.0;
        Ok(sheet_ohm(section)? * l_um / (w_um + W_BIAS_UM) * (1.0 + TC1_PER_K * dt + TC2_PER_K2 * dt * dt))
    }
}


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

/// How long after the midpoints of the swp gate's fall and rise the FON and FOFF latches sample
/// LEG against VOUT. The flag cell clocks both latches from the input of the driver's last stage
/// through inverters sized for the midpoints, and the flag bench at tt_27 (benches/flag.sp,
/// fon_lag_ps and foff_lag_ps) gave these.
pub const FLAG_ON_LAG_S: f64 = 15e-12;
pub const FLAG_OFF_LAG_S: f64 = 20e-12;
