// -----------------------------------------------------------------------------
// section : cross-section of conductors, read from a case file
// -----------------------------------------------------------------------------

pub mod build;
pub mod case;
pub mod mesh;

use std::collections::BTreeMap;
use std::path::PathBuf;

pub const MU0: f64 = 4.0e-7 * std::f64::consts::PI;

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

#[derive(Debug, Clone)]
pub struct Sweep {
    pub f_min: f64,
    pub f_max: f64,
    pub points_per_decade: usize,
}

#[derive(Debug, Clone)]
pub struct MeshSettings {
    pub max_filaments: usize,
    pub grading: f64,
    /// edge filament, in skin depths at the top frequency
    pub edge_cell: f64,
    /// largest filament, in skin depths at the top frequency
    pub largest_cell: f64,
    pub round_cells: usize,
}

#[derive(Debug, Clone)]
pub struct Section {
    pub name: String,
    pub description: String,
    pub path: PathBuf,
    pub conductors: Vec<Conductor>,
    pub sweep: Sweep,
    pub mesh: MeshSettings,
    /// where case-wide values came from, by key
    pub sources: BTreeMap<String, String>,
    /// platform values of a case built on a LEF track grid
    pub technology: Option<build::Technology>,
    /// clock driver cell of the path bench, from [paths]; only a case on a kit has one
    pub driver: Option<String>,
    /// paths of the path bench that the gate must hold, as "CORNER LENGTH SINK", from [paths]
    pub gated: Option<Vec<String>>,
}

impl Section {
    pub fn signals(&self) -> Vec<usize> {
        self.indices(Role::Signal)
    }

    pub fn returns(&self) -> Vec<usize> {
        self.indices(Role::Return)
    }

    fn indices(&self, role: Role) -> Vec<usize> {
        (0..self.conductors.len()).filter(|&i| self.conductors[i].role == role).collect()
    }
}

/// Skin depth in metres.
pub fn skin_depth(frequency: f64, conductivity: f64) -> f64 {
    (1.0 / (std::f64::consts::PI * frequency * MU0 * conductivity)).sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn skin_depth_of_copper_at_one_gigahertz() {
        // sqrt(1 / (pi 1e9 4e-7 pi 5.8e7)) = 2.0898 um
        assert!((skin_depth(1.0e9, 5.8e7) * 1e6 - 2.0898).abs() < 1e-4);
    }
}
