// -----------------------------------------------------------------------------
// lib.rs : Abric, loop models of shielded clock wires
// -----------------------------------------------------------------------------

pub mod bench;
pub mod error;
pub mod field;
pub mod report;
pub mod section;
pub mod tech;

use std::path::{Path, PathBuf};

use error::{Error, Result};
use field::sweep::{self, Point, Problem};

/// The built-in default case, run by `abric run` with no argument.
pub const DEFAULT_CASE: &str = include_str!("../tests/cases/shielded.toml");
pub const DEFAULT_CASE_PATH: &str = "tests/cases/shielded.toml";

/// Release 1 stages on one case: solve, zloop.csv, report.md.
pub fn solve(section: section::Section, out: &Path, progress: bool) -> Result<(Problem, Vec<Point>)> {
    if progress {
        eprintln!("section {}: {} conductors", section.name, section.conductors.len());
        if let Some(technology) = &section.technology {
            for gap in &technology.gaps {
                eprintln!(
                    "section {}: {} to {} at {:.3} um on {} of {} (rule {:.3} um)",
                    section.name,
                    gap.inner,
                    gap.outer,
                    gap.spacing * 1e6,
                    technology.layer,
                    technology.kit,
                    gap.rule * 1e6
                );
            }
        }
    }
    let problem = Problem::new(section)?;
    if progress {
        eprintln!("mesh {}: {} filaments", problem.section.name, problem.mesh.filaments.len());
    }
    let points = sweep::sweep(&problem, progress)?;
    let summary = report::Summary::new(&problem)?;

    std::fs::create_dir_all(out).map_err(|cause| Error::io(out, cause))?;
    field::zloop::write(&out.join("zloop.csv"), &points)?;
    report::write(&out.join("report.md"), &problem, &points, &summary)?;
    if progress {
        eprintln!("wrote {} and {}", out.join("zloop.csv").display(), out.join("report.md").display());
    }
    Ok((problem, points))
}

/// build/CASE
pub fn build_folder(name: &str) -> PathBuf {
    Path::new("build").join(name)
}
