use anyhow::Result;

use super::control::{ControlChoice, LOGIC_NMOS_L_UM, LOGIC_PMOS_L_UM, SWITCH_NMOS_W_UM, SWITCH_PMOS_W_UM};
use crate::design::{Capacitor, CapacitorNets, Cell, Device, DeviceKind, Direction, Instance, MosNets, Port, Resistor, ResistorNets};
use crate::kit;
use crate::spec::Spec;

const N: DeviceKind = DeviceKind::HvNmos;
const P: DeviceKind = DeviceKind::HvPmos;

/// Start-up of the reference: a long PMOS holds NST high until VBN rises, and NST pulls VBP low.
const STARTUP_PULL_W_UM: f64 = 0.3;
const STARTUP_PULL_L_UM: f64 = 1.0;
const STARTUP_LEAK_W_UM: f64 = 0.3;
const STARTUP_LEAK_L_UM: f64 = 20.0;
const STARTUP_SENSE_W_UM: f64 = 2.0;
const STARTUP_SENSE_L_UM: f64 = 1.0;

fn port(name: &str, direction: Direction) -> Port {
    Port { name: name.into(), direction }
}

fn mos(name: &str, kind: DeviceKind, w_um: f64, l_um: f64, ng: u32, [d, g, s, b]: [&str; 4]) -> Device {
    Device { name: name.into(), kind, w_um, l_um, ng, nets: MosNets { d: d.into(), g: g.into(), s: s.into(), b: b.into() } }
}

/// A cell that has a netlist only.
fn cell(name: &str, ports: Vec<Port>, devices: Vec<Device>, resistors: Vec<Resistor>, capacitors: Vec<Capacitor>) -> Cell {
    Cell { name: name.into(), ports, devices, rings: Vec::new(), drawn: false, resistors, capacitors, instances: Vec::new() }
}

/// The self-biased reference with its rppd and start-up path.
pub fn bias(spec: &Spec, choice: &ControlChoice) -> Cell {
    let b = &spec.bias;
    let ports = vec![port("VBN", Direction::Output), port("VBP", Direction::Output), port("VDDA", Direction::Inout), port("VSS", Direction::Inout)];
    let devices = vec![
        mos("MN1", N, b.nmos_w_um, b.nmos_l_um, 1, ["VBN", "VBN", "VSS", "VSS"]),
        mos("MN2", N, b.ratio * b.nmos_w_um, b.nmos_l_um, 1, ["VBP", "VBN", "NR", "VSS"]),
        mos("MP1", P, b.pmos_w_um, b.pmos_l_um, 1, ["VBP", "VBP", "VDDA", "VDDA"]),
        mos("MP2", P, b.pmos_w_um, b.pmos_l_um, 1, ["VBN", "VBP", "VDDA", "VDDA"]),
        mos("MS1", N, STARTUP_PULL_W_UM, STARTUP_PULL_L_UM, 1, ["VBP", "NST", "VSS", "VSS"]),
        mos("MS2", P, STARTUP_LEAK_W_UM, STARTUP_LEAK_L_UM, 1, ["NST", "VSS", "VDDA", "VDDA"]),
        mos("MS3", N, STARTUP_SENSE_W_UM, STARTUP_SENSE_L_UM, 1, ["NST", "VBN", "VSS", "VSS"]),
    ];
    let r = Resistor {
        name: "R1".into(),
        w_um: b.rppd_w_um,
        l_um: choice.rppd_l_um,
        bends: 0,
        nets: ResistorNets { plus: "NR".into(), minus: "VSS".into(), bulk: "VSS".into() },
    };
    cell("bias", ports, devices, vec![r], Vec::new())
}

/// One leg's comparator: the reference and signal PMOS in fingers of one width for a common
/// centroid, a dummy finger at each end, the sinks, the common gate's capacitor and the inverter.
pub fn cmp(spec: &Spec, choice: &ControlChoice) -> Cell {
    let c = &spec.cmp;
    let b = &spec.bias;
    let ports = vec![
        port("LEG", Direction::Input),
        port("OUTN", Direction::Output),
        port("VBN", Direction::Input),
        port("VDDA", Direction::Inout),
        port("VSS", Direction::Inout),
    ];
    let f = c.finger_w_um;
    let reference = c.reference_fingers;
    let signal = reference * c.ratio;
    let devices = vec![
        mos("M1", P, f * f64::from(reference), c.pair_l_um, reference, ["CG", "CG", "VDDA", "VDDA"]),
        mos("M2", P, f * f64::from(signal), c.pair_l_um, signal, ["CO", "CG", "LEG", "VDDA"]),
        mos("MD1", P, f, c.pair_l_um, 1, ["VDDA", "VDDA", "VDDA", "VDDA"]),
        mos("MD2", P, f, c.pair_l_um, 1, ["VDDA", "VDDA", "VDDA", "VDDA"]),
        mos("MS1", N, c.reference_units * b.nmos_w_um, b.nmos_l_um, 1, ["CG", "VBN", "VSS", "VSS"]),
        mos("MS2", N, choice.signal_units * b.nmos_w_um, b.nmos_l_um, 1, ["CO", "VBN", "VSS", "VSS"]),
        mos("MP", P, c.inverter_pmos_w_um, LOGIC_PMOS_L_UM, 1, ["OUTN", "CO", "VDDA", "VDDA"]),
        mos("MN", N, c.inverter_nmos_w_um, LOGIC_NMOS_L_UM, 1, ["OUTN", "CO", "VSS", "VSS"]),
    ];
    let cap = Capacitor { name: "CG1".into(), w_um: c.gate_cap_um, l_um: c.gate_cap_um, nets: CapacitorNets { plus: "CG".into(), minus: "VDDA".into() } };
    cell("cmp", ports, devices, Vec::new(), vec![cap])
}

/// A line's PMOS capacitors on its node: the always-on one (source and drain at VDDD, left out at
/// zero width) and one a bit, binary weighted, whose source and drain are the bit.
fn capacitors(prefix: &str, bit: &str, node: &str, bits: u32, lsb_w_um: f64, l_um: f64, fixed_w_um: f64) -> Vec<Device> {
    let mut devices = Vec::new();
    if fixed_w_um > 0.0 {
        devices.push(mos(&format!("{prefix}F"), P, fixed_w_um, l_um, 1, ["VDDD", node, "VDDD", "VDDD"]));
    }
    for k in 0..bits {
        let b = format!("{bit}{k}");
        devices.push(mos(&format!("{prefix}{k}"), P, lsb_w_um * f64::from(1u32 << k), l_um, 1, [&b, node, &b, "VDDD"]));
    }
    devices
}

/// One leg's half latch, t_d and t_pw lines and pulse gate. The code ports run MSB first.
pub fn dly(spec: &Spec, choice: &ControlChoice) -> Cell {
    let d = &spec.dly;
    let b = &spec.bias;
    let bits = d.bits;
    let mut ports = vec![port("OWNN", Direction::Input), port("QI", Direction::Input), port("Q", Direction::Output), port("P", Direction::Output)];
    for k in (0..bits).rev() {
        ports.push(port(&format!("TD{k}"), Direction::Input));
    }
    for k in (0..bits).rev() {
        ports.push(port(&format!("PW{k}"), Direction::Input));
    }
    for (name, direction) in [("VBN", Direction::Input), ("VBP", Direction::Input), ("VDDD", Direction::Inout), ("VSS", Direction::Inout)] {
        ports.push(port(name, direction));
    }

    let [latch_n, latch_p] = d.latch_w_um;
    let [inv_n, inv_p] = d.inverter_w_um;
    let [gate_n, gate_p] = d.gate_w_um;
    let (ln, lp) = (LOGIC_NMOS_L_UM, LOGIC_PMOS_L_UM);
    let mut devices = vec![
        // HALF LATCH
        mos("MLP1", P, latch_p, lp, 1, ["Q", "OWNN", "VDDD", "VDDD"]),
        mos("MLP2", P, latch_p, lp, 1, ["Q", "QI", "VDDD", "VDDD"]),
        mos("MLN1", N, latch_n, ln, 1, ["Q", "OWNN", "NL", "VSS"]),
        mos("MLN2", N, latch_n, ln, 1, ["NL", "QI", "VSS", "VSS"]),
        // T_D LINE
        mos("MTS", P, d.td_units * b.pmos_w_um, b.pmos_l_um, 1, ["SP1", "VBP", "VDDD", "VDDD"]),
        mos("MTP", P, SWITCH_PMOS_W_UM, lp, 1, ["X", "Q", "SP1", "VDDD"]),
        mos("MTN", N, SWITCH_NMOS_W_UM, ln, 1, ["X", "Q", "SN1", "VSS"]),
        mos("MTT", N, d.td_fall_units * b.nmos_w_um, b.nmos_l_um, 1, ["SN1", "VBN", "VSS", "VSS"]),
    ];
    devices.extend(capacitors("MC", "TD", "X", bits, d.td_cap_w_um, d.td_cap_l_um, choice.td_fixed_w_um));
    devices.push(mos("MXP", P, inv_p, lp, 1, ["XB", "X", "VDDD", "VDDD"]));
    devices.push(mos("MXN", N, inv_n, ln, 1, ["XB", "X", "VSS", "VSS"]));

    // T_PW LINE
    devices.push(mos("MWS", P, d.pw_units * b.pmos_w_um, b.pmos_l_um, 1, ["SP2", "VBP", "VDDD", "VDDD"]));
    devices.push(mos("MWP", P, SWITCH_PMOS_W_UM, lp, 1, ["Z", "XB", "SP2", "VDDD"]));
    devices.push(mos("MWN", N, SWITCH_NMOS_W_UM, ln, 1, ["Z", "XB", "VSS", "VSS"]));
    devices.extend(capacitors("MW", "PW", "Z", bits, d.pw_cap_w_um, d.pw_cap_l_um, choice.pw_fixed_w_um));

    // PULSE GATE: P is high from XB's fall to Z's rise. Z drives the PMOS at the supply, whose
    // drain stays at VDDD until Z rises, so P's own rise does not kick charge into Z.
    devices.push(mos("MGP1", P, gate_p, lp, 1, ["NG", "Z", "VDDD", "VDDD"]));
    devices.push(mos("MGP2", P, gate_p, lp, 1, ["P", "XB", "NG", "VDDD"]));
    devices.push(mos("MGN1", N, gate_n, ln, 1, ["P", "XB", "VSS", "VSS"]));
    devices.push(mos("MGN2", N, gate_n, ln, 1, ["P", "Z", "VSS", "VSS"]));
    cell("dly", ports, devices, Vec::new(), Vec::new())
}

/// One leg's two latched comparators of LEG against VOUT. Both are clocked from GB, the input of
/// the driver's last stage, which moves one stage ahead of the swp gate: CB (an inverter of GB)
/// clocks FOFF as the gate rises, and CLK_ON (an inverter of CB) clocks FON as it falls. The two
/// inverters are sized so that each latch samples near the midpoint of its gate edge. Each is a
/// StrongARM latch whose outputs are precharged high while it waits; the output that falls when
/// LEG lies below VOUT drives the pin through an inverter, so a pin rises on its event, and the
/// other output drives an equal inverter, so that both outputs carry the same load.
pub fn flag(spec: &Spec) -> Cell {
    let f = &spec.flag;
    let ports = vec![
        port("LEG", Direction::Input),
        port("VOUT", Direction::Input),
        port("GB", Direction::Input),
        port("FON", Direction::Output),
        port("FOFF", Direction::Output),
        port("VDDA", Direction::Inout),
        port("VSS", Direction::Inout),
    ];
    let (ln, lp) = (LOGIC_NMOS_L_UM, LOGIC_PMOS_L_UM);
    let [first_n, first_p] = f.clock_first_w_um;
    let [second_n, second_p] = f.clock_second_w_um;
    let [stage_n, stage_p] = f.stage_w_um;
    let mut devices = vec![
        mos("MCK1P", P, first_p, lp, 1, ["CB", "GB", "VDDA", "VDDA"]),
        mos("MCK1N", N, first_n, ln, 1, ["CB", "GB", "VSS", "VSS"]),
        mos("MCK2P", P, second_p, lp, 1, ["CLK_ON", "CB", "VDDA", "VDDA"]),
        mos("MCK2N", N, second_n, ln, 1, ["CLK_ON", "CB", "VSS", "VSS"]),
    ];
    for (name, clock, pin) in [("ON", "CLK_ON", "FON"), ("OFF", "CB", "FOFF")] {
        let (tail, leg, vout) = (format!("TAIL_{name}"), format!("INNER_LEG_{name}"), format!("INNER_VOUT_{name}"));
        let (out, other, dummy) = (format!("OUT_VOUT_{name}"), format!("OUT_LEG_{name}"), format!("DUMMY_{name}"));
        devices.extend([
            mos(&format!("M{name}TAIL"), N, f.tail_w_um, ln, 1, [&tail, clock, "VSS", "VSS"]),
            mos(&format!("M{name}INL"), N, f.pair_w_um, ln, 1, [&leg, "LEG", &tail, "VSS"]),
            mos(&format!("M{name}INV"), N, f.pair_w_um, ln, 1, [&vout, "VOUT", &tail, "VSS"]),
            mos(&format!("M{name}NL"), N, f.latch_w_um[0], ln, 1, [&other, &out, &leg, "VSS"]),
            mos(&format!("M{name}NV"), N, f.latch_w_um[0], ln, 1, [&out, &other, &vout, "VSS"]),
            mos(&format!("M{name}PL"), P, f.latch_w_um[1], lp, 1, [&other, &out, "VDDA", "VDDA"]),
            mos(&format!("M{name}PV"), P, f.latch_w_um[1], lp, 1, [&out, &other, "VDDA", "VDDA"]),
            mos(&format!("M{name}RL"), P, f.reset_w_um, lp, 1, [&other, clock, "VDDA", "VDDA"]),
            mos(&format!("M{name}RV"), P, f.reset_w_um, lp, 1, [&out, clock, "VDDA", "VDDA"]),
            // OUTPUT STAGES
            mos(&format!("M{name}SN"), N, stage_n, ln, 1, [pin, &out, "VSS", "VSS"]),
            mos(&format!("M{name}SP"), P, stage_p, lp, 1, [pin, &out, "VDDA", "VDDA"]),
            mos(&format!("M{name}DN"), N, stage_n, ln, 1, [&dummy, &other, "VSS", "VSS"]),
            mos(&format!("M{name}DP"), P, stage_p, lp, 1, [&dummy, &other, "VDDA", "VDDA"]),
        ]);
        if name == "ON" {
            // The leg's swing from 0 V couples into its inner node alone, so the inner nodes are
            // joined while the latch waits
            devices.push(mos("MONEQ", P, f.equalise_w_um, lp, 1, [&leg, clock, &vout, "VDDA"]));
        } else {
            // FOFF waits only while the switch is on, so its inner nodes are precharged directly:
            // charged through the latch's own NMOS they did not recover within a short pulse under
            // mismatch, and the latch then read late at every code
            devices.push(mos("MOFFCL", P, f.reset_w_um, lp, 1, [&leg, clock, "VDDA", "VDDA"]));
            devices.push(mos("MOFFCV", P, f.reset_w_um, lp, 1, [&vout, clock, "VDDA", "VDDA"]));
        }
    }
    cell("flag", ports, devices, Vec::new(), Vec::new())
}

/// The output's decoupling: equal cap_cmim units of the largest area that the kit's rule MIM.g
/// allows, as many as the spec's capacitance needs.
pub fn decap(spec: &Spec) -> Result<Cell> {
    let total_f = spec.model.decap_pf * 1e-12;
    let unit_max_f = kit::CMIM_F_PER_UM2 * kit::rules::MIM_G.um2;
    let count = (total_f / unit_max_f).ceil().max(1.0) as u32;
    let side = ((total_f / f64::from(count) / kit::CMIM_F_PER_UM2).sqrt() / kit::rules::GRID_UM).floor() * kit::rules::GRID_UM;
    let capacitors = (1..=count)
        .map(|k| Capacitor { name: format!("C{k}"), w_um: side, l_um: side, nets: CapacitorNets { plus: "VCAP".into(), minus: "VSS".into() } })
        .collect();
    Ok(cell("decap", vec![port("VCAP", Direction::Inout), port("VSS", Direction::Inout)], Vec::new(), Vec::new(), capacitors))
}

/// The block: swn, both legs' swp, drv, cmp, dly and flag, the reference and the decap. A leg's
/// dly takes its own comparator's output and the other leg's Q, so the two halves form the latch.
pub fn top(spec: &Spec) -> Cell {
    let bits = spec.dly.bits;
    let mut ports: Vec<Port> = ["RFP", "RFN"].iter().map(|p| port(p, Direction::Inout)).collect();
    ports.push(port("VOUT", Direction::Output));
    for (name, direction) in [("VCAP", Direction::Inout), ("VDDA", Direction::Input), ("VDDD", Direction::Input), ("VSS", Direction::Inout)] {
        ports.push(port(name, direction));
    }
    for bus in ["TD_A", "TD_B", "PW_A", "PW_B"] {
        for k in (0..bits).rev() {
            ports.push(port(&format!("{bus}{k}"), Direction::Input));
        }
    }
    for name in ["FON_A", "FON_B", "FOFF_A", "FOFF_B"] {
        ports.push(port(name, Direction::Output));
    }

    let x = |name: &str, cell: &str, nets: Vec<String>| Instance { name: name.into(), cell: cell.into(), nets };
    let nets = |list: &[&str]| list.iter().map(|n| n.to_string()).collect::<Vec<String>>();
    let mut instances = vec![
        x("swn", "swn", nets(&["RFP", "RFN", "VSS"])),
        x("bias", "bias", nets(&["VBN", "VBP", "VDDA", "VSS"])),
        x("decap", "decap", nets(&["VCAP", "VSS"])),
    ];
    for (leg, other, pin) in [("A", "B", "RFP"), ("B", "A", "RFN")] {
        let (g, gb, p, on, q) = (format!("G{leg}"), format!("GB{leg}"), format!("P{leg}"), format!("ON{leg}"), format!("Q{leg}"));
        instances.push(x(&format!("swp{leg}"), "swp", vec![pin.into(), g.clone(), "VOUT".into(), "VSS".into()]));
        instances.push(x(&format!("drv{leg}"), "drv", vec![p.clone(), g, gb.clone(), "VDDD".into(), "VSS".into()]));
        instances.push(x(&format!("cmp{leg}"), "cmp", vec![pin.into(), on.clone(), "VBN".into(), "VDDA".into(), "VSS".into()]));
        let mut dly = vec![on, format!("Q{other}"), q, p];
        for bus in ["TD", "PW"] {
            for k in (0..bits).rev() {
                dly.push(format!("{bus}_{leg}{k}"));
            }
        }
        dly.extend(nets(&["VBN", "VBP", "VDDD", "VSS"]));
        instances.push(x(&format!("dly{leg}"), "dly", dly));
        instances.push(x(&format!("flag{leg}"), "flag", vec![pin.into(), "VOUT".into(), gb, format!("FON_{leg}"), format!("FOFF_{leg}"), "VDDA".into(), "VSS".into()]));
    }
    let mut top = cell(&spec.block, ports, Vec::new(), Vec::new(), Vec::new());
    top.instances = instances;
    top
}

/// The control cells at a choice, then the decap and the block.
pub fn control_cells(spec: &Spec, choice: &ControlChoice) -> Result<Vec<Cell>> {
    Ok(vec![bias(spec, choice), cmp(spec, choice), dly(spec, choice), flag(spec), decap(spec)?, top(spec)])
}
