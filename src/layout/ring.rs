use anyhow::{bail, Result};

use crate::design::TieKind;
use crate::kit::{layers, rules};

use super::geom::{bbox, nm, rule, snap_up, Drawing, Rect, CONT};

/// Width of the Activ and Metal1 of a tie ring.
pub const TIE_WIDTH_UM: f64 = 0.5;

/// What lies inside a ring, as bounding boxes by layer.
#[derive(Clone, Debug, Default)]
pub struct Inside {
    pub activ: Option<Rect>,
    /// N+ Activ: NFET sources and drains, n-well ties
    pub n_activ: Option<Rect>,
    /// NFET channels inside ThickGateOx
    pub nfet_gates: Option<Rect>,
    pub poly: Option<Rect>,
    pub thickgateox: Option<Rect>,
    pub metal1: Option<Rect>,
    pub psd: Option<Rect>,
    pub nwell: Option<Rect>,
}

fn grow(acc: &mut Option<Rect>, r: Option<Rect>) {
    if let Some(r) = r {
        *acc = Some(acc.map_or(r, |a| a.union(&r)));
    }
}

impl Inside {
    pub fn add(&mut self, other: &Inside) {
        grow(&mut self.activ, other.activ);
        grow(&mut self.n_activ, other.n_activ);
        grow(&mut self.nfet_gates, other.nfet_gates);
        grow(&mut self.poly, other.poly);
        grow(&mut self.thickgateox, other.thickgateox);
        grow(&mut self.metal1, other.metal1);
        grow(&mut self.psd, other.psd);
        grow(&mut self.nwell, other.nwell);
    }

    /// The keep-out of each layer from the inner edge of a ring of KIND, as (box, space).
    fn keepouts(&self, kind: TieKind) -> Vec<(Rect, i32)> {
        let psd_enclosure = rule(rules::PSD_C1);
        let mut list = vec![
            (self.activ, rule(rules::ACT_B)),
            (self.poly, rule(rules::GAT_D)),
            (self.thickgateox, rule(rules::TGO_B)),
            (self.metal1, rule(rules::M1_E)),
        ];
        match kind {
            TieKind::Ptap => {
                list.push((self.n_activ, rule(rules::PSD_D) + psd_enclosure));
                list.push((self.nfet_gates, rule(rules::PSD_J1) + psd_enclosure));
                list.push((self.nwell, rule(rules::NW_F)));
            }
            TieKind::Ntap => list.push((self.psd, rule(rules::PSD_D1))),
        }
        list.into_iter().filter_map(|(r, space)| r.map(|r| (r, space))).collect()
    }
}

/// A drawn ring: its Activ outline and the Metal1 of its four sides.
#[derive(Clone, Debug)]
pub struct TieRing {
    pub kind: TieKind,
    pub net: String,
    /// Inner edge of the Activ
    pub inner: Rect,
    /// Outer edge of the Activ and Metal1
    pub outer: Rect,
    /// Bottom, top, left, right
    pub sides: [Rect; 4],
    /// Outer edge of everything drawn for the ring (implant, well)
    pub extent: Rect,
}

impl TieRing {
    pub fn inside(&self) -> Inside {
        let n_activ = (self.kind == TieKind::Ntap).then_some(self.outer);
        Inside {
            activ: Some(self.outer),
            n_activ,
            metal1: Some(self.outer),
            nwell: (self.kind == TieKind::Ntap).then_some(self.extent),
            psd: (self.kind == TieKind::Ptap).then_some(self.extent),
            ..Default::default()
        }
    }
}

/// The Activ of four sides, as rectangles: bottom and top run the full width, left and right between.
fn loop_sides(inner: Rect, width: i32) -> [Rect; 4] {
    let outer = inner.expand(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// One closed tie ring of KIND around INSIDE: Activ, its implant or well, a row of contacts along
/// every side and Metal1 over the whole loop.
pub fn draw(drawing: &mut Drawing, kind: TieKind, net: &str, inside: &Inside) -> Result<TieRing> {
    let keepouts = inside.keepouts(kind);
    let Some(core) = bbox(keepouts.iter().map(|(r, _)| *r)) else {
        bail!("a {kind:?} ring of net {net} has nothing inside");
    };
    let mut inner = core;
    for (r, space) in &keepouts {
        inner = inner.union(&r.expand(*space));
    }
    let inner = Rect::new(-snap_up(-inner.x0), -snap_up(-inner.y0), snap_up(inner.x1), snap_up(inner.y1));
    let width = nm(TIE_WIDTH_UM).max(CONT.landing()).max(rule(rules::CNT_A) + 2 * rule(rules::CNT_C));
    let outer = inner.expand(width);
    let sides = loop_sides(inner, width);

    for side in &sides {
        drawing.add(layers::ACTIV, *side, Some(net));
        drawing.add(layers::METAL1, *side, Some(net));
    }

    // Contact rows: bottom and top along their full length, left and right clear of the corners
    let enclosure = rule(rules::CNT_C).max(rule(rules::M1_C1));
    let clear = rule(rules::CNT_B);
    let rows = [
        sides[0].expand(-enclosure),
        sides[1].expand(-enclosure),
        Rect::new(sides[2].x0 + enclosure, inner.y0 + clear, sides[2].x1 - enclosure, inner.y1 - clear),
        Rect::new(sides[3].x0 + enclosure, inner.y0 + clear, sides[3].x1 - enclosure, inner.y1 - clear),
    ];
    for row in rows {
        let contacts = CONT.array(row);
        if contacts.is_empty() {
            bail!("no contact fits along a side of the {kind:?} ring of {net}");
        }
        drawing.add_all(layers::CONT, contacts, Some(net));
    }

    let extent = match kind {
        TieKind::Ptap => {
            let enclosure = rule(rules::PSD_C1);
            for side in loop_sides(inner.expand(-enclosure), width + 2 * enclosure) {
                drawing.add(layers::PSD, side, None);
            }
            outer.expand(enclosure)
        }
        TieKind::Ntap => {
            let well = outer.expand(rule(rules::NW_E));
            drawing.add(layers::NWELL, well, None);
            well
        }
    };
    Ok(TieRing { kind, net: net.to_string(), inner, outer, sides, extent })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_ring_is_one_closed_loop_clear_of_what_it_encloses() {
        let mut drawing = Drawing::new("t");
        let core = Rect::new(0, 0, 10_000, 5_000);
        let inside = Inside { activ: Some(core), n_activ: Some(core), metal1: Some(core), ..Default::default() };
        let ring = draw(&mut drawing, TieKind::Ptap, "VSS", &inside).unwrap();
        assert!(ring.inner.contains(&core.expand(rule(rules::PSD_D) + rule(rules::PSD_C1))));
        // The four sides cover the loop with no gap
        let [bottom, top, left, right] = ring.sides;
        assert_eq!((bottom.y1, top.y0), (left.y0, left.y1));
        assert_eq!((left.x1, right.x0), (ring.inner.x0, ring.inner.x1));
        assert_eq!(bottom.union(&top).union(&left).union(&right), ring.outer);
        // Contacts on every side
        for side in ring.sides {
            assert!(drawing.shapes.iter().any(|s| s.layer == layers::CONT && side.contains(&s.rect)));
        }
    }
}
