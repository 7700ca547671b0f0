use std::collections::BTreeSet;

use anyhow::{bail, Context, Result};

use crate::design::{Cell, TieKind};
use crate::kit::{self, layers, rules, Polarity};

use super::geom::{bbox, nm, rule, Drawing, Metal, Rect, Shape, VIA1, VIA2};
use super::pcell::{device_cell, Terminals};
use super::place::{self, Placed};
use super::ring::{self, Inside, TieRing};
use super::route::{self, GateStrap, Side, Strap};

/// Pitch of the Metal2 straps across the fingers.
pub const STRAP_PITCH_UM: f64 = 1.7;
/// Metal3 lines over the devices: width and pitch.
pub const BUS_WIDTH_UM: f64 = 1.0;
pub const BUS_PITCH_UM: f64 = 2.0;
/// Narrowest Metal3 bar of a port.
pub const BAR_MIN_UM: f64 = 2.0;

/// Nets of a switch cell by the way they leave it.
struct Plan {
    /// Strap nets that carry the switch current out on a Metal3 bar, with the bar's side
    buses: Vec<(String, Side)>,
    /// Strap nets of the outermost ring, brought out on Metal2 at both sides of the cell
    edge_nets: BTreeSet<String>,
    /// Side of the gate strap of each device
    gate_sides: Vec<Side>,
}

fn plan(cell: &Cell, rings: &[(TieKind, String)]) -> Result<Plan> {
    let outer_net = rings.last().map(|(_, net)| net.clone());
    let mut strap_nets: Vec<String> = Vec::new();
    for d in &cell.devices {
        for net in [&d.nets.d, &d.nets.s] {
            if !strap_nets.contains(net) {
                strap_nets.push(net.clone());
            }
        }
    }
    let edge_nets: BTreeSet<String> = strap_nets.iter().filter(|n| Some(*n) == outer_net.as_ref()).cloned().collect();
    let mut bus_nets: Vec<String> = strap_nets.into_iter().filter(|n| !edge_nets.contains(n)).collect();
    if bus_nets.len() > 2 {
        bail!(
            "cell {} has {} nets that need a Metal3 bar ({}); a switch cell has room for two",
            cell.name,
            bus_nets.len(),
            bus_nets.join(", ")
        );
    }

    // Nets that drive a gate come first, so each gate strap faces its own bar
    let gate_nets: Vec<&str> = cell.devices.iter().map(|d| d.nets.g.as_str()).collect();
    bus_nets.sort_by_key(|n| !gate_nets.contains(&n.as_str()));
    let buses: Vec<(String, Side)> = bus_nets.into_iter().zip([Side::Bottom, Side::Top]).collect();
    let gate_sides = cell
        .devices
        .iter()
        .map(|d| buses.iter().find(|(net, _)| *net == d.nets.g).map_or(Side::Top, |(_, side)| *side))
        .collect();
    Ok(Plan { buses, edge_nets, gate_sides })
}

/// Rings from the inside out: the tie of the devices' own well first.
fn ring_order(cell: &Cell, polarity: Polarity) -> Result<Vec<(TieKind, String)>> {
    let own = match polarity {
        Polarity::N => TieKind::Ptap,
        Polarity::P => TieKind::Ntap,
    };
    let mut rings: Vec<(TieKind, String)> = Vec::new();
    for kind in [own, if own == TieKind::Ptap { TieKind::Ntap } else { TieKind::Ptap }] {
        let of_kind: Vec<_> = cell.rings.iter().filter(|r| r.kind == kind).collect();
        if of_kind.len() > 1 {
            bail!("cell {} has {} {kind:?} rings; a switch cell takes one of each kind", cell.name, of_kind.len());
        }
        for r in of_kind {
            let all: BTreeSet<&str> = cell.devices.iter().map(|d| d.name.as_str()).collect();
            let enclosed: BTreeSet<&str> = r.encloses.iter().map(String::as_str).collect();
            if enclosed != all {
                bail!("the {kind:?} ring of cell {} encloses {:?}, not every device", cell.name, r.encloses);
            }
            rings.push((kind, r.net.clone()));
        }
    }
    if rings.first().map(|r| r.0) != Some(own) {
        bail!("cell {} has no {own:?} ring around its devices", cell.name);
    }
    if own == TieKind::Ntap && rings.len() == 1 {
        bail!("cell {} has its n-well tie but no substrate tie around it", cell.name);
    }
    Ok(rings)
}

/// A switch cell: its devices in one row, gate straps, Metal2 straps across the fingers, Metal3 buses
/// to a bar on each side, and closed tie rings.
pub fn draw(cell: &Cell, terminals: &Terminals) -> Result<Drawing> {
    if cell.devices.is_empty() {
        bail!("cell {} has no device", cell.name);
    }
    let mut drawing = Drawing::new(&cell.name);
    let polarities: BTreeSet<_> = cell
        .devices
        .iter()
        .map(|d| kit::device(d.kind.model()).map(|f| f.polarity == Polarity::N))
        .collect::<Result<_, _>>()?;
    if polarities.len() != 1 {
        bail!("cell {} mixes NMOS and PMOS; a switch cell holds one kind", cell.name);
    }
    let polarity = if polarities.contains(&true) { Polarity::N } else { Polarity::P };
    let rings = ring_order(cell, polarity)?;
    let plan = plan(cell, &rings)?;

    // PLACEMENT
    let mut pairs = Vec::new();
    for d in &cell.devices {
        pairs.push((d, terminals.device(&device_cell(&cell.name, &d.name))?));
    }
    let row = place::row(&pairs, place::device_gap())?;
    for p in &row {
        drawing.instances.push(p.instance());
        for (rect, net) in p.columns() {
            drawing.device_metal.push(Shape { layer: layers::METAL1, rect, net: Some(net.to_string()) });
        }
    }
    let activ = bbox(row.iter().map(|p| p.activ())).context("empty row")?;
    let heights: BTreeSet<i32> = row.iter().map(|p| p.activ().height()).collect();
    if heights.len() != 1 {
        bail!("devices of cell {} have fingers of different widths; straps span one finger width", cell.name);
    }

    // GATE STRAPS
    let mut columns = Vec::new();
    let mut gates: Vec<GateStrap> = Vec::new();
    for (p, side) in row.iter().zip(&plan.gate_sides) {
        columns.extend(route::widen_columns(&mut drawing, p)?);
        gates.push(route::gate_strap(&mut drawing, p, *side)?);
    }

    // STRAPS
    let count = ((activ.height() as f64 / nm(STRAP_PITCH_UM) as f64).round() as usize).max(2) & !1;
    let slots = route::strap_slots(activ.y0, activ.y1, count)?;
    let slot_net =
        |p: &Placed, k: usize| if k.is_multiple_of(2) { p.device.nets.s.clone() } else { p.device.nets.d.clone() };
    let mut straps: Vec<Strap> = Vec::new();
    for p in &row {
        let a = p.activ();
        for (k, (y0, y1)) in slots.iter().enumerate() {
            straps.push(Strap { net: slot_net(p, k), rect: Rect::new(a.x0, *y0, a.x1, *y1) });
        }
    }
    for strap in &straps {
        if route::strap_vias(&mut drawing, strap, &columns) == 0 {
            bail!("a strap of net {} in cell {} meets no column of its net", strap.net, cell.name);
        }
        drawing.add(layers::METAL2, strap.rect, Some(&strap.net));
    }
    // A slot with one net all along the row is bridged between the devices
    for (k, (y0, y1)) in slots.iter().enumerate() {
        let nets: BTreeSet<String> = row.iter().map(|p| slot_net(p, k)).collect();
        if nets.len() == 1 {
            let net = nets.into_iter().next().unwrap_or_default();
            for pair in row.windows(2) {
                drawing.add(layers::METAL2, Rect::new(pair[0].activ().x1, *y0, pair[1].activ().x0, *y1), Some(&net));
            }
        }
    }

    // Thick oxide over the whole row and its gate straps, so no GatPoly crosses its edge
    let mut thick = bbox(row.iter().filter_map(|p| p.thickgateox())).context("devices without ThickGateOx")?;
    for g in &gates {
        thick = thick.union(&g.poly.expand(rule(rules::TGO_C)));
    }
    drawing.add(layers::THICKGATEOX, thick, None);

    // RINGS
    let mut inside = Inside {
        activ: Some(activ),
        poly: bbox(row.iter().flat_map(|p| p.gates()).chain(gates.iter().map(|g| g.poly))),
        thickgateox: Some(thick),
        metal1: drawing.layer_bbox(layers::METAL1),
        psd: bbox(row.iter().filter_map(|p| p.psd())),
        nwell: bbox(row.iter().filter_map(|p| p.nwell())),
        ..Default::default()
    };
    if polarity == Polarity::N {
        inside.n_activ = Some(activ);
        inside.nfet_gates = Some(activ);
    }
    let mut drawn: Vec<TieRing> = Vec::new();
    for (kind, net) in &rings {
        let ring = ring::draw(&mut drawing, *kind, net, &inside)?;
        inside.add(&ring.inside());
        drawn.push(ring);
    }
    let outermost = drawn.last().context("no ring")?.clone();

    // CELL OUTLINE: the outermost ring, grown where a bar needs room
    let mut outline = outermost.extent;
    let bar_min = nm(BAR_MIN_UM);
    // A bar begins at its own gate strap, past any other gate strap on its side, and clear of the straps
    let bar_start = |side: Side, net: &str| -> i32 {
        let clear = side.outward(side.edge(&activ), Metal::M3.wide_space());
        gates
            .iter()
            .filter(|g| g.side == side)
            .map(|g| if g.net == net { side.inner_edge(&g.metal2) } else { side.edge(&g.metal2) })
            .fold(clear, |a, b| side.further(a, b))
    };
    for (net, side) in &plan.buses {
        let reach = side.outward(bar_start(*side, net), bar_min);
        match side {
            Side::Top => outline.y1 = side.further(outline.y1, reach),
            Side::Bottom => outline.y0 = side.further(outline.y0, reach),
        }
    }

    // STRAP ENDS: ties into their own ring, and out to both sides for the outer ring's net
    for (k, (y0, y1)) in slots.iter().enumerate() {
        for (p, towards_left) in [(&row[0], true), (&row[row.len() - 1], false)] {
            let net = slot_net(p, k);
            let Some(ring) = drawn.iter().find(|r| r.net == net) else { continue };
            let a = p.activ();
            let to_edge = plan.edge_nets.contains(&net);
            let (ring_side, far) = if towards_left {
                (ring.sides[2], if to_edge { outline.x0 } else { ring.outer.x0 })
            } else {
                (ring.sides[3], if to_edge { outline.x1 } else { ring.outer.x1 })
            };
            let run = if towards_left { Rect::new(far, *y0, a.x0, *y1) } else { Rect::new(a.x1, *y0, far, *y1) };
            let over_ring = Rect::new(ring_side.x0, *y0, ring_side.x1, *y1);
            if to_edge {
                let inner_end = if towards_left { ring_side.x1 } else { ring_side.x0 };
                let (inner, pin) = if towards_left {
                    (Rect::new(inner_end, *y0, a.x0, *y1), Rect::new(far, *y0, inner_end, *y1))
                } else {
                    (Rect::new(a.x1, *y0, inner_end, *y1), Rect::new(inner_end, *y0, far, *y1))
                };
                drawing.add(layers::METAL2, inner, Some(&net));
                drawing.add_pin(&net, Metal::M2, pin);
            } else {
                drawing.add(layers::METAL2, run, Some(&net));
            }
            if route::cuts(&mut drawing, &VIA1, over_ring, &net) == 0 {
                bail!("no Via1 fits where a strap of {net} meets its ring");
            }
        }
    }

    // BUSES: Metal3 lines from the straps of their net to the net's bar
    let bus_width = nm(BUS_WIDTH_UM);
    for p in &row {
        let a = p.activ();
        let nets: Vec<&(String, Side)> =
            plan.buses.iter().filter(|(net, _)| *net == p.device.nets.d || *net == p.device.nets.s).collect();
        if nets.is_empty() {
            continue;
        }
        let mut count = ((a.width() as f64 / nm(BUS_PITCH_UM) as f64).floor() as usize).max(nets.len());
        count -= count % nets.len();
        for (i, (x0, x1)) in route::spread(a.x0, a.x1, count, bus_width).into_iter().enumerate() {
            let (net, side) = nets[i % nets.len()];
            let own: Vec<&Strap> = straps
                .iter()
                .filter(|s| s.net == *net && a.contains(&Rect::new(s.rect.x0, a.y0, s.rect.x1, a.y1)))
                .collect();
            let far = match side {
                Side::Top => own.iter().map(|s| s.rect.y0).min(),
                Side::Bottom => own.iter().map(|s| s.rect.y1).max(),
            }
            .with_context(|| format!("no strap of {net} over {}", p.device.name))?;
            let near = bar_start(*side, net);
            let line = Rect::new(x0, far, x1, near);
            drawing.add(layers::METAL3, line, Some(net));
            for s in &own {
                if let Some(area) = s.rect.intersect(&line) {
                    route::cuts(&mut drawing, &VIA2, area, net);
                }
            }
        }
    }

    // BARS AND GATE PINS
    for (net, side) in &plan.buses {
        let start = bar_start(*side, net);
        let bar = match side {
            Side::Top => Rect::new(outline.x0, start, outline.x1, outline.y1),
            Side::Bottom => Rect::new(outline.x0, outline.y0, outline.x1, start),
        };
        drawing.add_pin(net, Metal::M3, bar);
        for g in gates.iter().filter(|g| g.net == *net) {
            let area = g.metal2.intersect(&bar).with_context(|| format!("the {net} bar misses its gate strap"))?;
            if route::cuts(&mut drawing, &VIA2, area, net) == 0 {
                bail!("no Via2 fits between the {net} bar and its gate strap");
            }
        }
    }
    for g in &gates {
        if plan.buses.iter().all(|(net, _)| *net != g.net) {
            let r = g.metal2;
            drawing.add_pin(&g.net, Metal::M2, Rect::new(outline.x0, r.y0, outline.x1, r.y1));
        }
    }

    // Ports that only a ring carries are pinned on its Metal1
    for port in &cell.ports {
        if drawing.pins.iter().any(|p| p.net == port.name) {
            continue;
        }
        let ring = drawn.iter().rev().find(|r| r.net == port.name).with_context(|| {
            format!("port {} of cell {} reaches no metal the generator can pin", port.name, cell.name)
        })?;
        for side in ring.sides {
            drawing.add_pin(&port.name, Metal::M1, side);
        }
    }
    for pin in &drawing.pins {
        if !cell.ports.iter().any(|p| p.name == pin.net) {
            bail!("net {} of cell {} has a pin but is no port", pin.net, cell.name);
        }
    }

    route::check_shorts(&drawing)?;

    // Origin at the lower left corner of the outline
    let all = drawing.shapes.iter().map(|s| s.rect).chain(row.iter().map(|p| p.bbox()));
    drawing.boundary = bbox(all).context("empty cell")?.union(&outline);
    let (dx, dy) = (-drawing.boundary.x0, -drawing.boundary.y0);
    drawing.translate(dx, dy);
    Ok(drawing)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::{Device, DeviceKind, MosNets, Ring};
    use crate::size::{self, Sizes};
    use crate::spec::Spec;

    fn cells() -> Vec<Cell> {
        let spec = Spec::read(std::path::Path::new("specs/rect144.toml")).unwrap();
        let sizes = Sizes { nmos_w_um: 200.0, pmos_w_um: 150.0, stages: 3 };
        let dirs = size::TableDirs { committed: std::path::Path::new("tables"), built: std::path::Path::new("build/tables") };
        size::fixed(&spec, &sizes, &dirs).unwrap().cells
    }

    #[test]
    fn the_pair_gates_face_the_bars_of_their_nets() {
        let swn = &cells()[0];
        let rings = ring_order(swn, Polarity::N).unwrap();
        let plan = plan(swn, &rings).unwrap();
        assert_eq!(plan.buses, vec![("RFP".to_string(), Side::Bottom), ("RFN".to_string(), Side::Top)]);
        assert_eq!(plan.gate_sides, vec![Side::Top, Side::Bottom]);
        assert_eq!(plan.edge_nets.iter().collect::<Vec<_>>(), ["VSS"]);
    }

    #[test]
    fn the_high_side_switch_ties_its_well_inside_the_substrate_ring() {
        let swp = &cells()[1];
        let rings = ring_order(swp, Polarity::P).unwrap();
        assert_eq!(rings, vec![(TieKind::Ntap, "VOUT".to_string()), (TieKind::Ptap, "VSS".to_string())]);
        let plan = plan(swp, &rings).unwrap();
        assert_eq!(plan.buses, vec![("LEG".to_string(), Side::Bottom), ("VOUT".to_string(), Side::Top)]);
        assert!(plan.edge_nets.is_empty());
    }

    #[test]
    fn a_third_current_net_is_refused() {
        let mut swn = cells()[0].clone();
        swn.devices.push(Device {
            name: "MX".into(),
            kind: DeviceKind::HvNmos,
            w_um: 10.0,
            l_um: 0.45,
            ng: 1,
            nets: MosNets { d: "X".into(), g: "RFP".into(), s: "VSS".into(), b: "VSS".into() },
        });
        swn.rings[0].encloses.push("MX".into());
        let rings = ring_order(&swn, Polarity::N).unwrap();
        let err = plan(&swn, &rings).err().unwrap().to_string();
        assert!(err.contains("3 nets that need a Metal3 bar"), "{err}");
    }

    #[test]
    fn rings_must_enclose_every_device_and_an_nwell_needs_a_substrate_ring() {
        let mut swp = cells()[1].clone();
        swp.rings.retain(|r| r.kind == TieKind::Ntap);
        let err = ring_order(&swp, Polarity::P).unwrap_err().to_string();
        assert!(err.contains("no substrate tie"), "{err}");

        let mut swn = cells()[0].clone();
        swn.rings = vec![Ring { kind: TieKind::Ptap, net: "VSS".into(), encloses: vec!["MNP".into()] }];
        let err = ring_order(&swn, Polarity::N).unwrap_err().to_string();
        assert!(err.contains("not every device"), "{err}");

        swn.rings.clear();
        let err = ring_order(&swn, Polarity::N).unwrap_err().to_string();
        assert!(err.contains("no Ptap ring"), "{err}");
    }
}
