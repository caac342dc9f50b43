// -----------------------------------------------------------------------------
// cell.rs   Shapes, labelled pins, instances and circuit of one cell
// -----------------------------------------------------------------------------

use std::rc::Rc;

use crate::geom::{bounding_box, Rect};
use crate::netlist::Circuit;
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect:  Rect,
}

/// A port label with the pin shape under it.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net:   String,
    pub layer: Layer,
    pub rect:  Rect,
}

/// A placed copy of another cell: mirrored in x and in y as set, then moved
/// by `origin`. Both mirrors together turn the cell by 180 degrees.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name:   String,
    pub cell:   Rc<Cell>,
    pub origin: (i64, i64),
    pub flip_x: bool,
    pub flip_y: bool,
}

impl Instance {
    /// A rectangle of the child in the parent's coordinates.
    pub fn place(&self, rect: &Rect) -> Rect {
        let (dx, dy) = self.origin;
        let (x0, x1) = if self.flip_x { (-rect.x1, -rect.x0) } else { (rect.x0, rect.x1) };
        let (y0, y1) = if self.flip_y { (-rect.y1, -rect.y0) } else { (rect.y0, rect.y1) };
        Rect::new(x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    }

    /// Placed pin shapes of one net of the child.
    pub fn pins(&self, net: &str) -> Vec<Pin> {
        self.cell
            .pins
            .iter()
            .filter(|p| p.net == net)
            .map(|p| Pin { net: p.net.clone(), layer: p.layer, rect: self.place(&p.rect) })
            .collect()
    }

    /// Placed bounding box of the child.
    pub fn boundary(&self) -> Rect {
        self.place(&self.cell.boundary())
    }
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name:      String,
    pub shapes:    Vec<Shape>,
    pub pins:      Vec<Pin>,
    pub instances: Vec<Instance>,
    pub circuit:   Circuit,
    pub figures:   Vec<(String, f64)>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        if !rect.is_empty() {
            self.shapes.push(Shape { layer, rect });
        }
    }

    pub fn add_pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    /// Moves every shape, pin and instance.
    pub fn shift(&mut self, dx: i64, dy: i64) {
        for s in &mut self.shapes {
            s.rect = s.rect.shift(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.shift(dx, dy);
        }
        for i in &mut self.instances {
            i.origin = (i.origin.0 + dx, i.origin.1 + dy);
        }
    }

    /// Adds every shape of another cell, flattened.
    pub fn absorb(&mut self, other: &Cell) {
        self.shapes.extend(other.shapes.iter().cloned());
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Every shape of the cell and of its instances, in its own coordinates.
    pub fn flattened(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            for shape in instance.cell.flattened() {
                shapes.push(Shape { layer: shape.layer, rect: instance.place(&shape.rect) });
            }
        }
        shapes
    }

    /// Every cell placed under this one, each once, children before parents.
    pub fn descendants(&self) -> Vec<Rc<Cell>> {
        let mut found: Vec<Rc<Cell>> = Vec::new();
        for instance in &self.instances {
            for cell in instance.cell.descendants().into_iter().chain([instance.cell.clone()]) {
                if !found.iter().any(|c| c.name == cell.name) {
                    found.push(cell);
                }
            }
        }
        found
    }

    /// Bounding box of every drawn shape and placed instance.
    pub fn boundary(&self) -> Rect {
        let placed: Vec<Rect> = self.instances.iter().map(|i| i.boundary()).collect();
        bounding_box(self.shapes.iter().map(|s| &s.rect).chain(placed.iter())).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    /// The cell's subcircuit after those of every cell placed in it.
    pub fn spice(&self) -> String {
        let mut text = String::new();
        for cell in self.descendants() {
            text.push_str(&cell.circuit.to_spice());
        }
        text.push_str(&self.circuit.to_spice());
        text
    }
}
