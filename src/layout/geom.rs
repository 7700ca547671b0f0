use crate::kit::layers;
use crate::kit::rules::{self, Rule};
use crate::kit::Layer;

/// Database units a micrometre; layouts are drawn in nanometres.
pub const DBU_PER_UM: i32 = 1000;

/// A length in um as database units, on the manufacturing grid.
pub fn nm(um: f64) -> i32 {
    let grid = (rules::GRID_UM * DBU_PER_UM as f64).round() as i32;
    let value = (um * DBU_PER_UM as f64).round() as i32;
    (value + grid - 1).div_euclid(grid) * grid
}

/// A rule value in database units.
pub fn rule(r: Rule) -> i32 {
    nm(r.um)
}

/// Rounds up to the manufacturing grid.
pub fn snap_up(value: i32) -> i32 {
    let grid = nm(rules::GRID_UM);
    value.div_euclid(grid) * grid + if value.rem_euclid(grid) == 0 { 0 } else { grid }
}

// RECTANGLES

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn from_array(b: [i32; 4]) -> Rect {
        Rect::new(b[0], b[1], b[2], b[3])
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn center(&self) -> (i32, i32) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn expand(&self, d: i32) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn translate(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// The common part, if the two overlap with a positive area.
    pub fn intersect(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// Distance between the edges of two rectangles that do not overlap (0 where they touch or overlap).
    pub fn gap(&self, other: &Rect) -> i32 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        if dx > 0 && dy > 0 {
            ((dx as f64).hypot(dy as f64)).floor() as i32
        } else {
            dx.max(dy)
        }
    }
}

pub fn bbox(rects: impl IntoIterator<Item = Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(acc.map_or(r, |a| a.union(&r))))
}

// METALS AND VIAS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal {
    M1,
    M2,
    M3,
}

impl Metal {
    pub const ALL: [Metal; 3] = [Metal::M1, Metal::M2, Metal::M3];

    pub fn drawing(self) -> Layer {
        match self {
            Metal::M1 => layers::METAL1,
            Metal::M2 => layers::METAL2,
            Metal::M3 => layers::METAL3,
        }
    }

    pub fn pin(self) -> Layer {
        match self {
            Metal::M1 => layers::METAL1_PIN,
            Metal::M2 => layers::METAL2_PIN,
            Metal::M3 => layers::METAL3_PIN,
        }
    }

    pub fn text(self) -> Layer {
        match self {
            Metal::M1 => layers::METAL1_TEXT,
            Metal::M2 => layers::METAL2_TEXT,
            Metal::M3 => layers::METAL3_TEXT,
        }
    }

    /// Layer name in the kit's technology LEF
    pub fn lef_name(self) -> &'static str {
        match self {
            Metal::M1 => "Metal1",
            Metal::M2 => "Metal2",
            Metal::M3 => "Metal3",
        }
    }

    pub fn from_layer(layer: Layer) -> Option<Metal> {
        Metal::ALL.into_iter().find(|m| m.drawing() == layer)
    }

    /// Space to a neighbour when either line is wide (M1.e, Mn.e).
    pub fn wide_space(self) -> i32 {
        match self {
            Metal::M1 => rule(rules::M1_E),
            _ => rule(rules::MN_E),
        }
    }
}

/// A cut layer between two metals (or Cont below Metal1).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cut {
    pub layer: Layer,
    pub size: Rule,
    pub space: Rule,
    /// Space inside an array of more than 3 x 3 (4 x 4 for Cont)
    pub array_space: Rule,
    pub array_limit: usize,
}

pub const CONT: Cut =
    Cut { layer: layers::CONT, size: rules::CNT_A, space: rules::CNT_B, array_space: rules::CNT_B1, array_limit: 4 };

pub const VIA1: Cut =
    Cut { layer: layers::VIA1, size: rules::V1_A, space: rules::V1_B, array_space: rules::V1_B1, array_limit: 3 };

pub const VIA2: Cut =
    Cut { layer: layers::VIA2, size: rules::VN_A, space: rules::VN_B, array_space: rules::VN_B1, array_limit: 3 };

impl Cut {
    /// Enclosure by metal on every side: the end cap rule, so no side needs to be told from another.
    pub fn metal_enclosure(&self) -> i32 {
        if self.layer == layers::CONT {
            rule(rules::M1_C1)
        } else if self.layer == layers::VIA1 {
            rule(rules::V1_C1).max(rule(rules::MN_C1))
        } else {
            rule(rules::VN_C1).max(rule(rules::MN_C1))
        }
    }

    /// Narrowest metal that holds one cut with its enclosure.
    pub fn landing(&self) -> i32 {
        rule(self.size) + 2 * self.metal_enclosure()
    }

    /// As many cuts as fit in AREA (already shrunk by the enclosure), centred.
    pub fn array(&self, area: Rect) -> Vec<Rect> {
        let size = rule(self.size);
        let fit = |length: i32, space: i32| -> usize {
            if length < size {
                0
            } else {
                ((length - size) / (size + space)) as usize + 1
            }
        };
        let (mut space_x, mut space_y) = (rule(self.space), rule(self.space));
        let (nx, ny) = (fit(area.width(), space_x), fit(area.height(), space_y));
        if nx > self.array_limit && ny > self.array_limit {
            // The wider space holds in one direction only; take the one that loses fewer cuts
            let wide = rule(self.array_space);
            if fit(area.width(), wide) * ny >= nx * fit(area.height(), wide) {
                space_x = wide;
            } else {
                space_y = wide;
            }
        }
        let (nx, ny) = (fit(area.width(), space_x), fit(area.height(), space_y));
        let span = |n: usize, space: i32| n as i32 * size + (n as i32 - 1).max(0) * space;
        let grid = nm(rules::GRID_UM);
        let x_start = area.x0 + ((area.width() - span(nx, space_x)) / 2).div_euclid(grid) * grid;
        let y_start = area.y0 + ((area.height() - span(ny, space_y)) / 2).div_euclid(grid) * grid;
        let mut cuts = Vec::with_capacity(nx * ny);
        for i in 0..nx {
            for j in 0..ny {
                let x = x_start + i as i32 * (size + space_x);
                let y = y_start + j as i32 * (size + space_y);
                cuts.push(Rect::new(x, y, x + size, y + size));
            }
        }
        cuts
    }
}

// DRAWINGS

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// The net of a conductor; None for wells, implants and markers
    pub net: Option<String>,
}

/// A rectangle of a port on a metal, with its pin shape and label in the top cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub metal: Metal,
    pub rect: Rect,
}

/// A device cell of the PCell library placed in the top cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub x: i32,
    pub y: i32,
}

/// The drawn top cell: its own shapes, the device cells it places, its pins.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Drawing {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    /// Metal drawn inside the device cells, with its nets, for the abstract
    pub device_metal: Vec<Shape>,
    /// Outline of the cell, origin at its lower left corner
    pub boundary: Rect,
}

impl Drawing {
    pub fn new(name: &str) -> Drawing {
        Drawing { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>, net: Option<&str>) {
        for rect in rects {
            self.add(layer, rect, net);
        }
    }

    /// A pin: the metal itself, its pin shape, and the port's name on it.
    pub fn add_pin(&mut self, net: &str, metal: Metal, rect: Rect) {
        self.add(metal.drawing(), rect, Some(net));
        self.pins.push(Pin { net: net.to_string(), metal, rect });
    }

    pub fn layer_bbox(&self, layer: Layer) -> Option<Rect> {
        bbox(self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect))
    }

    /// Moves everything by (dx, dy).
    pub fn translate(&mut self, dx: i32, dy: i32) {
        for s in self.shapes.iter_mut().chain(self.device_metal.iter_mut()) {
            s.rect = s.rect.translate(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.translate(dx, dy);
        }
        for i in &mut self.instances {
            i.x += dx;
            i.y += dy;
        }
        self.boundary = self.boundary.translate(dx, dy);
    }

    /// Every metal rectangle of the cell, its own and its devices', with nets.
    pub fn metal(&self) -> impl Iterator<Item = (Metal, &Shape)> {
        self.shapes.iter().chain(self.device_metal.iter()).filter_map(|s| Metal::from_layer(s.layer).map(|m| (m, s)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_round_up_to_the_grid() {
        assert_eq!(nm(0.18), 180);
        assert_eq!(nm(0.1811), 185);
        assert_eq!(snap_up(181), 185);
        assert_eq!(snap_up(-181), -180);
    }

    #[test]
    fn cut_arrays_keep_their_spaces_and_fit() {
        let area = Rect::new(0, 0, 900, 1300);
        let cuts = VIA2.array(area);
        assert_eq!(cuts.len(), 2 * 3);
        for c in &cuts {
            assert!(area.contains(c));
        }
        // A 5 x 5 array takes the wider space in one direction
        let cuts = VIA1.array(Rect::new(0, 0, 2000, 2000));
        let mut xs: Vec<i32> = cuts.iter().map(|c| c.x0).collect();
        let mut ys: Vec<i32> = cuts.iter().map(|c| c.y0).collect();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let pitch = |v: &[i32]| v.windows(2).map(|w| w[1] - w[0]).min().unwrap();
        let spaces = [pitch(&xs) - 190, pitch(&ys) - 190];
        assert!(spaces.contains(&290) && spaces.iter().all(|s| *s >= 220), "{spaces:?}");
    }

    #[test]
    fn no_cut_fits_below_its_size() {
        assert!(VIA1.array(Rect::new(0, 0, 185, 1000)).is_empty());
    }

    #[test]
    fn gaps_between_rectangles() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.gap(&Rect::new(150, 0, 200, 100)), 50);
        assert_eq!(a.gap(&Rect::new(50, 50, 200, 200)), 0);
        assert_eq!(a.gap(&Rect::new(130, 140, 200, 200)), 50);
    }
}
