use anyhow::{bail, Result};

use crate::kit::{layers, rules};

use super::geom::{nm, rule, Cut, Drawing, Metal, Rect, CONT, VIA1, VIA2};
use super::place::Placed;

/// Side of a device row, above or below the Activ.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

impl Side {
    /// The edge of R that faces this side.
    pub fn edge(self, r: &Rect) -> i32 {
        match self {
            Side::Top => r.y1,
            Side::Bottom => r.y0,
        }
    }

    /// The edge of R that faces the Activ.
    pub fn inner_edge(self, r: &Rect) -> i32 {
        match self {
            Side::Top => r.y0,
            Side::Bottom => r.y1,
        }
    }

    /// Y moved outward by D.
    pub fn outward(self, y: i32, d: i32) -> i32 {
        match self {
            Side::Top => y + d,
            Side::Bottom => y - d,
        }
    }

    /// The one of A and B further out.
    pub fn further(self, a: i32, b: i32) -> i32 {
        match self {
            Side::Top => a.max(b),
            Side::Bottom => a.min(b),
        }
    }

    /// A band from EDGE outward by OFFSET, HEIGHT tall, across X0..X1.
    pub fn band(self, x0: i32, x1: i32, edge: i32, offset: i32, height: i32) -> Rect {
        match self {
            Side::Top => Rect::new(x0, edge + offset, x1, edge + offset + height),
            Side::Bottom => Rect::new(x0, edge - offset - height, x1, edge - offset),
        }
    }
}

// VIAS

/// Cuts of CUT in AREA, the overlap of the metals below and above, with their enclosure on every side.
pub fn cuts(drawing: &mut Drawing, cut: &Cut, area: Rect, net: &str) -> usize {
    let inner = area.expand(-cut.metal_enclosure());
    if inner.width() <= 0 || inner.height() <= 0 {
        return 0;
    }
    let placed = cut.array(inner);
    let count = placed.len();
    drawing.add_all(cut.layer, placed, Some(net));
    count
}

/// Via1 and Via2 between two metals in AREA, with the metal between them drawn.
pub fn via_stack(drawing: &mut Drawing, from: Metal, to: Metal, area: Rect, net: &str) -> Result<()> {
    let steps: &[(Metal, &Cut)] = match (from, to) {
        (Metal::M1, Metal::M2) => &[(Metal::M1, &VIA1)],
        (Metal::M2, Metal::M3) => &[(Metal::M2, &VIA2)],
        (Metal::M1, Metal::M3) => &[(Metal::M1, &VIA1), (Metal::M2, &VIA2)],
        _ => bail!("no via stack from {from:?} up to {to:?}"),
    };
    for (below, cut) in steps {
        if *below != from {
            drawing.add(below.drawing(), area, Some(net));
        }
        if cuts(drawing, cut, area, net) == 0 {
            bail!("no {:?} cut fits in {:?} on net {net}", cut.layer, area);
        }
    }
    Ok(())
}

// DEVICE TERMINALS

/// Width of a source or drain column once it can take Via1.
pub fn column_width() -> i32 {
    VIA1.landing()
}

/// Metal1 over every source and drain column, wide enough for Via1, over the column's full length.
pub fn widen_columns(drawing: &mut Drawing, device: &Placed) -> Result<Vec<(Rect, String)>> {
    let width = column_width();
    let columns = device.columns();
    let mut wide = Vec::with_capacity(columns.len());
    for (column, net) in &columns {
        let (cx, _) = column.center();
        let activ = device.activ();
        let rect = Rect::new(cx - width / 2, activ.y0, cx - width / 2 + width, activ.y1);
        drawing.add(layers::METAL1, rect, Some(net));
        wide.push((rect, net.to_string()));
    }
    for pair in wide.windows(2) {
        let space = pair[1].0.x0 - pair[0].0.x1;
        if space < rule(rules::M1_B) {
            bail!(
                "columns of {} are {space} nm apart once widened for Via1; {} needs {} um",
                device.device.name,
                rules::M1_B.name,
                rules::M1_B.um
            );
        }
    }
    Ok(wide)
}

/// Offset of a gate strap from the Activ edge: clear of the ends of the source and drain Metal1 and Metal2.
pub fn gate_strap_offset() -> i32 {
    rule(rules::M1_E).max(rule(rules::MN_E))
}

/// Height of the Metal1 and Metal2 bars of a gate strap.
pub fn gate_strap_height() -> i32 {
    CONT.landing().max(VIA1.landing()).max(VIA2.landing())
}

/// The drawn gate strap of one device.
#[derive(Clone, Debug)]
pub struct GateStrap {
    pub net: String,
    pub side: Side,
    pub poly: Rect,
    pub metal1: Rect,
    pub metal2: Rect,
}

/// A GatPoly bar joining the gate fingers beyond the Activ on SIDE, contacted to a Metal1 bar and
/// brought up to a Metal2 bar of the same size.
pub fn gate_strap(drawing: &mut Drawing, device: &Placed, side: Side) -> Result<GateStrap> {
    let net = device.device.nets.g.as_str();
    let activ = device.activ();
    let gates = device.gates();
    let x0 = gates.iter().map(|g| g.x0).min().unwrap_or(activ.x0);
    let x1 = gates.iter().map(|g| g.x1).max().unwrap_or(activ.x1);
    let edge = side.edge(&activ);
    let finger_end = gates.iter().map(|g| (side.edge(g) - edge).abs()).min().unwrap_or(0);

    let offset = gate_strap_offset();
    let metal = side.band(x0, x1, edge, offset, gate_strap_height());
    let contact_row =
        side.band(x0, x1, edge, offset + (gate_strap_height() - rule(rules::CNT_A)) / 2, rule(rules::CNT_A));
    let poly_start = rule(rules::GAT_D).max(finger_end - nm(0.05));
    let contact_far = (contact_row.y1 - edge).abs().max((contact_row.y0 - edge).abs());
    let poly = side.band(x0, x1, edge, poly_start, contact_far + rule(rules::CNT_D) - poly_start);

    let contact_near = (contact_row.y0 - edge).abs().min((contact_row.y1 - edge).abs());
    if contact_near < rule(rules::CNT_E) {
        bail!(
            "gate contacts of {} sit {contact_near} nm from the Activ; {} needs {} um",
            device.device.name,
            rules::CNT_E.name,
            rules::CNT_E.um
        );
    }

    drawing.add(layers::GATPOLY, poly, Some(net));
    let inset = rule(rules::CNT_D).max(rule(rules::M1_C1));
    let contacts = CONT.array(Rect::new(x0 + inset, contact_row.y0, x1 - inset, contact_row.y1));
    if contacts.is_empty() {
        bail!("no gate contact fits on the strap of {}", device.device.name);
    }
    drawing.add_all(layers::CONT, contacts, Some(net));
    drawing.add(layers::METAL1, metal, Some(net));
    via_stack(drawing, Metal::M1, Metal::M2, metal, net)?;
    drawing.add(layers::METAL2, metal, Some(net));
    Ok(GateStrap { net: net.to_string(), side, poly, metal1: metal, metal2: metal })
}

// STRAPS AND BUSES

/// A Metal2 strap across the source and drain columns of a row.
#[derive(Clone, Debug, PartialEq)]
pub struct Strap {
    pub net: String,
    pub rect: Rect,
}

/// Heights of COUNT straps that share the Activ height Y0..Y1 with the wide-line space between them.
pub fn strap_slots(y0: i32, y1: i32, count: usize) -> Result<Vec<(i32, i32)>> {
    let space = Metal::M2.wide_space();
    let count_i = count as i32;
    let height = (y1 - y0 - (count_i - 1) * space) / count_i;
    let grid = nm(rules::GRID_UM);
    let height = height.div_euclid(grid) * grid;
    if height < VIA1.landing().max(VIA2.landing()) {
        bail!("{count} straps do not fit in {} nm", y1 - y0);
    }
    Ok((0..count_i).map(|k| (y0 + k * (height + space), y0 + k * (height + space) + height)).collect())
}

/// Via1 wherever a strap crosses a column of its own net.
pub fn strap_vias(drawing: &mut Drawing, strap: &Strap, columns: &[(Rect, String)]) -> usize {
    let mut count = 0;
    for (column, net) in columns {
        if *net == strap.net {
            if let Some(area) = column.intersect(&strap.rect) {
                count += cuts(drawing, &VIA1, area, net);
            }
        }
    }
    count
}

/// X ranges of COUNT Metal3 lines of WIDTH spread evenly over X0..X1.
pub fn spread(x0: i32, x1: i32, count: usize, width: i32) -> Vec<(i32, i32)> {
    let grid = nm(rules::GRID_UM);
    let pitch = (x1 - x0) as f64 / count as f64;
    (0..count)
        .map(|i| {
            let centre = x0 as f64 + pitch * (i as f64 + 0.5);
            let left = ((centre - width as f64 / 2.0) / grid as f64).round() as i32 * grid;
            (left, left + width)
        })
        .collect()
}

/// No two metal or cut shapes of different nets overlap or touch, and none are closer than the
/// minimum space on the same layer; a check of the router's own output.
pub fn check_shorts(drawing: &Drawing) -> Result<()> {
    let minimum = |layer| match layer {
        l if l == layers::METAL1 => rule(rules::M1_B),
        l if l == layers::METAL2 || l == layers::METAL3 => rule(rules::MN_B),
        l if l == layers::VIA1 => rule(rules::V1_B),
        l if l == layers::VIA2 => rule(rules::VN_B),
        l if l == layers::CONT => rule(rules::CNT_B),
        _ => 0,
    };
    let conductors: Vec<_> = drawing
        .shapes
        .iter()
        .chain(drawing.device_metal.iter())
        .filter(|s| s.net.is_some() && minimum(s.layer) > 0)
        .collect();
    for (i, a) in conductors.iter().enumerate() {
        for b in &conductors[i + 1..] {
            if a.layer == b.layer && a.net != b.net && a.rect.gap(&b.rect) < minimum(a.layer) {
                bail!(
                    "{:?} of net {} at {:?} comes within {} nm of net {} at {:?}",
                    a.layer,
                    a.net.as_deref().unwrap_or(""),
                    a.rect,
                    a.rect.gap(&b.rect),
                    b.net.as_deref().unwrap_or(""),
                    b.rect
                );
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn straps_fill_the_fingers_and_refuse_when_too_narrow() {
        let slots = strap_slots(0, 10_000, 6).unwrap();
        assert_eq!(slots.len(), 6);
        for pair in slots.windows(2) {
            assert!(pair[1].0 - pair[0].1 >= rule(rules::MN_E));
        }
        assert!(slots.last().unwrap().1 <= 10_000);
        // Each strap must take a Via1 and a Via2 with their end caps: 0.29 um
        let just_fits = 2 * VIA1.landing() + Metal::M2.wide_space();
        assert!(strap_slots(0, just_fits, 2).is_ok());
        assert!(strap_slots(0, just_fits - 10, 2).is_err());
    }

    #[test]
    fn shorts_and_close_shapes_of_two_nets_are_found() {
        let mut drawing = Drawing::new("t");
        drawing.add(layers::METAL2, Rect::new(0, 0, 1000, 1000), Some("A"));
        drawing.add(layers::METAL2, Rect::new(1000 + rule(rules::MN_B), 0, 3000, 1000), Some("B"));
        assert!(check_shorts(&drawing).is_ok());
        drawing.add(layers::METAL2, Rect::new(1000 + rule(rules::MN_B) - 5, 0, 1500, 1000), Some("B"));
        assert!(check_shorts(&drawing).is_err());
    }

    #[test]
    fn bars_and_bands_face_their_side() {
        assert_eq!(Side::Top.band(0, 10, 100, 20, 5), Rect::new(0, 120, 10, 125));
        assert_eq!(Side::Bottom.band(0, 10, 100, 20, 5), Rect::new(0, 75, 10, 80));
    }
}
