// -----------------------------------------------------------------------------
// mesh.rs : filaments of each conductor, graded toward the edges
// -----------------------------------------------------------------------------

use super::conductor::Shape;
use super::{Section, skin_depth};
use crate::error::{Error, Result};

/// One rectangular filament, by centre and size (m).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Filament {
    pub x: f64,
    pub y: f64,
    pub width: f64,
    pub height: f64,
    pub conductor: usize,
    /// S/m
    pub conductivity: f64,
}

impl Filament {
    pub fn area(&self) -> f64 {
        self.width * self.height
    }

    /// Ohm/m
    pub fn resistance(&self) -> f64 {
        1.0 / (self.conductivity * self.area())
    }
}

#[derive(Debug, Clone)]
pub struct Mesh {
    pub filaments: Vec<Filament>,
    /// filament count of each conductor
    pub counts: Vec<usize>,
    /// edge filament wanted at the top frequency, per conductor (m)
    pub targets: Vec<f64>,
}

/// Splits every conductor; more filaments than the case's limit is an error.
pub fn mesh(section: &Section) -> Result<Mesh> {
    let limit = section.mesh.max_filaments;
    let mut filaments = Vec::new();
    let mut counts = Vec::new();
    let mut targets = Vec::new();

    for (index, conductor) in section.conductors.iter().enumerate() {
        let depth = skin_depth(section.sweep.f_max, conductor.conductivity);
        let target = section.mesh.edge_cell * depth;
        let spread = section.mesh.largest_cell / section.mesh.edge_cell;
        let before = filaments.len();
        match conductor.shape {
            Shape::Rectangle { x, y, width, thickness } => {
                let (across, up) = match conductor.cells.as_deref() {
                    Some([across, up]) => (*across, *up),
                    _ => (
                        cells_for(width, section.mesh.grading, spread, target, limit),
                        cells_for(thickness, section.mesh.grading, spread, target, limit),
                    ),
                };
                if across.saturating_mul(up).saturating_add(before) > limit {
                    return Err(over_limit(section, across.saturating_mul(up).saturating_add(before), limit));
                }
                let xs = graded(width, across, section.mesh.grading, spread);
                let ys = graded(thickness, up, section.mesh.grading, spread);
                let edge = xs[0].max(ys[0]);
                if edge > target * (1.0 + 1e-9) {
                    return Err(coarse(section, &conductor.name, edge, target));
                }
                let mut left = x;
                for &dx in &xs {
                    let mut bottom = y;
                    for &dy in &ys {
                        filaments.push(Filament {
                            x: left + dx / 2.0,
                            y: bottom + dy / 2.0,
                            width: dx,
                            height: dy,
                            conductor: index,
                            conductivity: conductor.conductivity,
                        });
                        bottom += dy;
                    }
                    left += dx;
                }
            }
            Shape::Round { x, y, radius } => {
                let across = match conductor.cells.as_deref() {
                    Some([across]) => *across,
                    _ => section.mesh.round_cells.max((2.0 * radius / target).ceil() as usize),
                };
                // a circle holds about pi / 4 of the squares across it
                let estimate = (std::f64::consts::FRAC_PI_4 * (across as f64).powi(2)) as usize;
                if estimate > limit.saturating_mul(2) {
                    return Err(over_limit(section, estimate + before, limit));
                }
                let pitch = 2.0 * radius / across as f64;
                if pitch > target * (1.0 + 1e-9) {
                    return Err(coarse(section, &conductor.name, pitch, target));
                }
                filaments.extend(round(x, y, radius, across, index, conductor.conductivity)?);
            }
        }
        if filaments.len() > limit {
            return Err(over_limit(section, filaments.len(), limit));
        }
        counts.push(filaments.len() - before);
        targets.push(target);
    }

    Ok(Mesh { filaments, counts, targets })
}

fn coarse(section: &Section, name: &str, edge: f64, target: f64) -> Error {
    Error::Mesh(format!(
        "case {}, conductor {}: cells give an edge filament of {:.3} nm, above the {:.3} nm \
         that mesh.edge_cell_skin_depths asks at the top frequency",
        section.name,
        name,
        edge * 1e9,
        target * 1e9
    ))
}

fn over_limit(section: &Section, needed: usize, limit: usize) -> Error {
    Error::Mesh(format!(
        "case {} needs about {} filaments, over the limit of {} (mesh.max_filaments); \
         raise the limit or set coarser cells, nothing is coarsened silently",
        section.name, needed, limit
    ))
}

/// Smallest count whose edge cell is at most `target`; stops past `limit`.
pub fn cells_for(length: f64, grading: f64, spread: f64, target: f64, limit: usize) -> usize {
    let mut count = 1;
    while count <= limit && graded(length, count, grading, spread)[0] > target {
        count += 1;
    }
    count
}

/// Cell sizes across `length`, growing by `grading` from both edges toward the middle
/// until a cell is `spread` times the edge cell.
pub fn graded(length: f64, count: usize, grading: f64, spread: f64) -> Vec<f64> {
    let half = count / 2;
    let odd = count % 2;
    let powers: Vec<f64> = (0..=half).map(|k| grading.powi(k as i32).min(spread.max(1.0))).collect();
    let span: f64 = 2.0 * powers[..half].iter().sum::<f64>() + odd as f64 * powers[half];
    let edge = length / span;

    let mut sizes: Vec<f64> = powers[..half].iter().map(|p| edge * p).collect();
    if odd == 1 {
        sizes.push(edge * powers[half]);
    }
    sizes.extend(powers[..half].iter().rev().map(|p| edge * p));
    sizes
}

/// Square filaments whose centres lie inside the circle, resized so their area equals the circle's.
fn round(x: f64, y: f64, radius: f64, across: usize, conductor: usize, conductivity: f64) -> Result<Vec<Filament>> {
    let pitch = 2.0 * radius / across as f64;
    let mut centres = Vec::new();
    for column in 0..across {
        for row in 0..across {
            let dx = -radius + (column as f64 + 0.5) * pitch;
            let dy = -radius + (row as f64 + 0.5) * pitch;
            if dx.hypot(dy) <= radius {
                centres.push((x + dx, y + dy));
            }
        }
    }
    if centres.is_empty() {
        return Err(Error::Mesh(format!("round conductor {conductor} holds no filament centre")));
    }

    let side = (std::f64::consts::PI * radius * radius / centres.len() as f64).sqrt();
    Ok(centres
        .into_iter()
        .map(|(cx, cy)| Filament { x: cx, y: cy, width: side, height: side, conductor, conductivity })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn graded_cells_sum_and_ratio() {
        for count in 1..12 {
            let sizes = graded(2.0, count, 1.5, 100.0);
            assert_eq!(sizes.len(), count);
            assert!((sizes.iter().sum::<f64>() - 2.0).abs() < 1e-12);
            for pair in sizes.windows(2) {
                let ratio = pair[0].max(pair[1]) / pair[0].min(pair[1]);
                assert!(ratio <= 1.5 + 1e-12);
            }
            assert!((sizes[0] - sizes[count - 1]).abs() < 1e-15);
        }
    }

    #[test]
    fn uniform_when_grading_is_one() {
        let sizes = graded(1.0, 4, 1.0, 1.0);
        assert!(sizes.iter().all(|s| (s - 0.25).abs() < 1e-15));
    }

    #[test]
    fn edge_cell_meets_target() {
        let count = cells_for(1.96e-6, 1.3, 4.0, 95.0e-9, 1500);
        assert!(graded(1.96e-6, count, 1.3, 4.0)[0] <= 95.0e-9);
        assert!(graded(1.96e-6, count - 1, 1.3, 4.0)[0] > 95.0e-9);
    }

    #[test]
    fn largest_cell_is_capped() {
        let sizes = graded(1.0, 40, 1.3, 3.0);
        let largest = sizes.iter().cloned().fold(0.0, f64::max);
        assert!((largest / sizes[0] - 3.0).abs() < 1e-12);
    }

    #[test]
    fn round_conductors_past_the_limit() {
        let text = |cells: usize, limit: usize| {
            format!(
                "name = \"round\"\n[mesh]\nround_cells = {cells}\nmax_filaments = {limit}\n\
                 [[conductor]]\nname = \"a\"\nrole = \"signal\"\ncentre_um = [0.0, 0.0]\nradius_um = 1.0\nconductivity_s_per_m = 5.8e7\n\
                 [[conductor]]\nname = \"b\"\nrole = \"return\"\ncentre_um = [4.0, 0.0]\nradius_um = 1.0\nconductivity_s_per_m = 5.8e7\n"
            )
        };
        let path = std::path::Path::new("round.toml");
        let section = crate::section::case::parse(&text(20, 1500), path).unwrap();
        let count = mesh(&section).unwrap().filaments.len();
        let at_limit = crate::section::case::parse(&text(20, count), path).unwrap();
        assert_eq!(mesh(&at_limit).unwrap().filaments.len(), count);
        let past = crate::section::case::parse(&text(20, count - 1), path).unwrap();
        assert!(matches!(mesh(&past), Err(Error::Mesh(_))));
        let far_past = crate::section::case::parse(&text(400, 1500), path).unwrap();
        assert!(matches!(mesh(&far_past), Err(Error::Mesh(_))));
    }

    #[test]
    fn round_area_is_kept() {
        let filaments = round(0.0, 0.0, 1.0, 20, 0, 1.0).unwrap();
        let area: f64 = filaments.iter().map(Filament::area).sum();
        assert!((area - std::f64::consts::PI).abs() < 1e-12);
    }
}
