use std::cell::Cell;

use anyhow::{bail, Result};

use super::switch::Mos;
use crate::kit;

/// Time step of every waveform
pub const DT_S: f64 = 1e-12;

/// The most steps a waveform takes: 20 ns
pub const MAX_STEPS: usize = 20_000;

/// A gate or a line's node is left at rest until an input has moved by this share of the supply
pub const START_SHARE: f64 = 0.02;

/// A node's voltage every DT_S from a common start; past its last sample it holds that value.
#[derive(Clone, Debug, PartialEq)]
pub struct Wave(pub Vec<f64>);

impl Wave {
    pub fn at(&self, k: usize) -> f64 {
        self.0[k.min(self.0.len() - 1)]
    }

    /// A straight edge from v0 to v1 whose 10 to 90 % time is edge_s, centred at centre_s.
    pub fn edge_at(v0: f64, v1: f64, centre_s: f64, edge_s: f64) -> Wave {
        let full = edge_s / 0.8;
        let end = ((centre_s + full / 2.0) / DT_S).ceil().max(1.0) as usize + 1;
        Wave(
            (0..=end)
                .map(|k| {
                    let x = if full > 0.0 { ((k as f64 * DT_S - centre_s) / full + 0.5).clamp(0.0, 1.0) } else { f64::from(u8::from(k as f64 * DT_S >= centre_s)) };
                    v0 + (v1 - v0) * x
                })
                .collect(),
        )
    }

    /// Time of the first crossing of level in the given direction at or after after_s, between
    /// samples by a straight line.
    pub fn cross(&self, level: f64, rising: bool, after_s: f64) -> Option<f64> {
        let skip = (after_s / DT_S).floor().max(0.0) as usize;
        self.0.windows(2).enumerate().skip(skip).find_map(|(k, p)| {
            let (a, b) = (p[0] - level, p[1] - level);
            let crossed = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
            crossed.then(|| (k as f64 + a / (a - b)) * DT_S)
        })
    }

    /// 10 to 90 % time of the first edge between 0 V and v in the given direction.
    pub fn edge(&self, v: f64, rising: bool) -> Option<f64> {
        let (first, last) = if rising { (0.1 * v, 0.9 * v) } else { (0.9 * v, 0.1 * v) };
        let start = self.cross(first, rising, 0.0)?;
        Some(self.cross(last, rising, start)? - start)
    }
}

/// One device of a gate on one of its inputs.
#[derive(Clone, Copy)]
pub struct Device<'a> {
    pub mos: &'a Mos,
    pub w_um: f64,
    pub input: usize,
    /// Its gate-drain overlap
    pub overlap_f: f64,
}

/// The devices between a rail and a gate's output.
#[derive(Clone)]
pub enum Network<'a> {
    One(Device<'a>),
    /// The first at the rail, the second at the output, and the node between them: its
    /// capacitance and its voltage from the rail as the last step left it
    Series(Device<'a>, Device<'a>, f64, Cell<f64>),
    Parallel(Vec<Device<'a>>),
}

impl<'a> Network<'a> {
    pub fn series(rail: Device<'a>, top: Device<'a>, middle_f: f64) -> Network<'a> {
        Network::Series(rail, top, middle_f, Cell::new(f64::NAN))
    }

    /// Current from the output to the rail over one step, the voltages taken from the rail as
    /// magnitudes: gate drives of each input and the output's distance from the rail. The
    /// middle node of a series pair charges with the difference of the two devices' currents;
    /// the device at the output has its source above its bulk by that node, which raises its
    /// threshold by the kit's body slope. A pair starts from the node where both currents meet.
    fn current(&self, drive: &[f64], v: f64, out_v: f64, body_slope: f64) -> Result<f64> {
        match self {
            Network::One(d) => d.mos.current(d.w_um, drive[d.input], out_v),
            Network::Parallel(list) => list.iter().map(|d| d.mos.current(d.w_um, drive[d.input], out_v)).sum(),
            Network::Series(rail, top, middle_f, middle) => {
                let i_top = |m: f64| top.mos.current(top.w_um, drive[top.input] - m - body_slope * m, out_v - m);
                let i_rail = |m: f64| rail.mos.current(rail.w_um, drive[rail.input], m);
                let mut m = middle.get();
                if m.is_nan() {
                    let (mut low, mut high) = (0.0, out_v.max(0.0));
                    for _ in 0..40 {
                        m = 0.5 * (low + high);
                        if i_rail(m)? > i_top(m)? {
                            high = m;
                        } else {
                            low = m;
                        }
                    }
                }
                let i = i_top(m)?;
                let c = middle_f + channel(rail, drive, v)? + channel(top, drive, v)?;
                middle.set((m + (i - i_rail(m)?) * DT_S / c).max(0.0));
                Ok(i)
            }
        }
    }

    /// The channel that devices on steady inputs hold on the output.
    fn output_channel(&self, drive: &[f64], v: f64) -> Result<f64> {
        match self {
            Network::One(d) => channel(d, drive, v),
            Network::Parallel(list) => list.iter().map(|d| channel(d, drive, v)).sum(),
            Network::Series(_, top, _, _) => channel(top, drive, v),
        }
    }

    fn reset(&self) {
        if let Network::Series(_, _, _, middle) = self {
            middle.set(f64::NAN);
        }
    }
}

/// Half the channel of a device whose gate stands at the rail that turns it fully on, which
/// sits on each of its source and drain: its gate capacitance less both overlaps, which the gate
/// couples apart. A device whose gate is still moving is left to its gate's charge.
fn channel(d: &Device, drive: &[f64], v: f64) -> Result<f64> {
    if drive[d.input] < (1.0 - START_SHARE) * v {
        return Ok(0.0);
    }
    Ok(0.5 * (d.mos.cgg(d.w_um, drive[d.input])? - 2.0 * d.overlap_f).max(0.0))
}

/// A static CMOS gate at a supply of v: its output node's capacitance to ground, and the
/// capacitance from each input to the output, which couples the input's edge onto it.
#[derive(Clone)]
pub struct Gate<'a> {
    pub pull_down: Network<'a>,
    pub pull_up: Network<'a>,
    pub load_f: f64,
    pub coupling_f: Vec<f64>,
    pub v: f64,
}

impl Gate<'_> {
    /// The output from start_v with the inputs given on one time base. It holds start_v until
    /// an input first moves, and runs until it has crossed half the supply `crossings` times
    /// and come within 0.2 % of the rail it heads for.
    pub fn run(&self, inputs: &[&Wave], start_v: f64, crossings: usize) -> Result<Wave> {
        let v = self.v;
        let coupled_f = self.load_f + self.coupling_f.iter().sum::<f64>();
        let first = inputs.iter().filter_map(|w| w.0.iter().position(|x| (x - w.0[0]).abs() > START_SHARE * v)).min().unwrap_or(0);
        let mut out = vec![start_v; first.max(1)];
        let mut o = start_v;
        let mut seen = 0;
        self.pull_down.reset();
        self.pull_up.reset();
        for k in first.max(1) - 1..MAX_STEPS {
            let down: Vec<f64> = inputs.iter().map(|w| w.at(k)).collect();
            let up: Vec<f64> = down.iter().map(|x| v - x).collect();
            let i_down = self.pull_down.current(&down, v, o, kit::NMOS_HV_LOGIC_BODY_SLOPE)?;
            let i_up = self.pull_up.current(&up, v, v - o, kit::PMOS_HV_LOGIC_BODY_SLOPE)?;
            let c_total = coupled_f + self.pull_down.output_channel(&down, v)? + self.pull_up.output_channel(&up, v)?;
            let coupled: f64 = inputs.iter().zip(&self.coupling_f).map(|(w, c)| c * (w.at(k + 1) - w.at(k))).sum();
            let next = (o + ((i_up - i_down) * DT_S + coupled) / c_total).clamp(-0.2 * v, 1.2 * v);
            if (o - v / 2.0) * (next - v / 2.0) <= 0.0 && o != next {
                seen += 1;
            }
            o = next;
            out.push(o);
            let rail = if o > v / 2.0 { v } else { 0.0 };
            if seen >= crossings && (o - rail).abs() < 0.002 * v {
                return Ok(Wave(out));
            }
        }
        bail!("a gate's output does not cross half of {v:.2} V {crossings} times within {} ns of its inputs' start", MAX_STEPS as f64 * DT_S * 1e9)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::lookup::Table;

    fn nmos() -> Mos {
        let device = kit::device("sg13_hv_nmos").unwrap();
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tables/ihp-sg13g2/sg13_hv_nmos.csv");
        Mos::new(&Table::read(&path, device, 27.0, 1.0).unwrap(), "tt", 0.45).unwrap()
    }

    #[test]
    fn a_device_at_its_rail_holds_half_its_channel_and_one_short_of_it_none() {
        let n = nmos();
        let d = Device { mos: &n, w_um: 1.2, input: 0, overlap_f: 0.25e-15 * 1.2 };
        let v = 2.0;
        let hand = 0.5 * (n.cgg(1.2, v).unwrap() - 2.0 * 0.25e-15 * 1.2);
        assert!((channel(&d, &[v], v).unwrap() - hand).abs() < 1e-21);
        assert!((channel(&d, &[0.981 * v], v).unwrap() - 0.5 * (n.cgg(1.2, 0.981 * v).unwrap() - 0.6e-15)).abs() < 1e-21);
        assert_eq!(channel(&d, &[0.979 * v], v).unwrap(), 0.0);
    }

    #[test]
    fn a_series_pair_starts_where_both_carry_the_same_current() {
        let n = nmos();
        let rail = Device { mos: &n, w_um: 1.2, input: 0, overlap_f: 0.0 };
        let top = Device { mos: &n, w_um: 1.2, input: 1, overlap_f: 0.0 };
        let pair = Network::series(rail, top, 1e-15);
        let (drive, out) = ([2.0, 2.0], 1.0);
        let i = pair.current(&drive, 2.0, out, 0.19).unwrap();
        let Network::Series(_, _, _, middle) = &pair else { unreachable!() };
        // The step moves the middle node by the two currents' difference, which starts near zero
        let m = middle.get();
        assert!(m > 0.0 && m < out, "{m}");
        let i_rail = n.current(1.2, 2.0, m).unwrap();
        assert!((i - i_rail).abs() < 0.01 * i, "{i:e} against {i_rail:e}");
        // Two devices in series carry less than one alone
        assert!(i < n.current(1.2, 2.0, out).unwrap());
    }
}
