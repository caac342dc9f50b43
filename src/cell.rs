// -----------------------------------------------------------------------------
// cell.rs   Shapes, labelled pins and circuit of one cell
// -----------------------------------------------------------------------------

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

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name:    String,
    pub shapes:  Vec<Shape>,
    pub pins:    Vec<Pin>,
    pub circuit: Circuit,
    pub figures: Vec<(String, f64)>,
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

    /// Moves every shape and pin.
    pub fn shift(&mut self, dx: i64, dy: i64) {
        for s in &mut self.shapes {
            s.rect = s.rect.shift(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.shift(dx, dy);
        }
    }

    /// Adds every shape of another cell, flattened.
    pub fn absorb(&mut self, other: &Cell) {
        self.shapes.extend(other.shapes.iter().cloned());
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Bounding box of every drawn shape.
    pub fn boundary(&self) -> Rect {
        bounding_box(self.shapes.iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }
}
