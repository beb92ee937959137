// -----------------------------------------------------------------------------
// section : cross-section of conductors, read from a case file
// -----------------------------------------------------------------------------

pub mod build;
pub mod case;
pub mod conductor;
pub mod mesh;

use std::collections::BTreeMap;
use std::path::PathBuf;

use conductor::{Conductor, Role};

pub const MU0: f64 = 4.0e-7 * std::f64::consts::PI;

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
