// -----------------------------------------------------------------------------
// conductor.rs : conductors of a cross-section, their role and shape
// -----------------------------------------------------------------------------

use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Role {
    Signal,
    Return,
}

/// Geometry in metres; a rectangle by its lower-left corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Shape {
    Rectangle { x: f64, y: f64, width: f64, thickness: f64 },
    Round { x: f64, y: f64, radius: f64 },
}

impl Shape {
    pub fn area(&self) -> f64 {
        match *self {
            Shape::Rectangle { width, thickness, .. } => width * thickness,
            Shape::Round { radius, .. } => std::f64::consts::PI * radius * radius,
        }
    }

    pub fn centre(&self) -> (f64, f64) {
        match *self {
            Shape::Rectangle { x, y, width, thickness } => (x + width / 2.0, y + thickness / 2.0),
            Shape::Round { x, y, .. } => (x, y),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Conductor {
    pub name: String,
    pub role: Role,
    pub shape: Shape,
    /// S/m
    pub conductivity: f64,
    /// explicit mesh: [nx, ny] for a rectangle, [n across] for a round conductor
    pub cells: Option<Vec<usize>>,
    /// where each value of the case file came from, by key
    pub sources: BTreeMap<String, String>,
}

impl Conductor {
    /// Ohm/m, uniform current
    pub fn dc_resistance(&self) -> f64 {
        1.0 / (self.conductivity * self.shape.area())
    }
}
