// -----------------------------------------------------------------------------
// case.rs : TOML case file reader and input checks
// -----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::build::{self, SectionFile};
use super::conductor::{Conductor, Role, Shape};
use super::{MeshSettings, Section, Sweep};
use crate::error::{Error, Result};
use crate::tech;
use crate::tech::liberty;

pub const DEFAULT_MAX_FILAMENTS: usize = 1500;
pub const DEFAULT_GRADING: f64 = 1.3;
pub const MAX_GRADING: f64 = 2.0;
pub const DEFAULT_ROUND_CELLS: usize = 20;
pub const DEFAULT_EDGE_CELL: f64 = 0.5;
pub const DEFAULT_LARGEST_CELL: f64 = 2.0;
pub const MIN_POINTS_PER_DECADE: usize = 8;

const MICRON: f64 = 1.0e-6;
/// overlap below this is taken as touching (m)
const TOUCH_TOLERANCE: f64 = 1.0e-15;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    name: String,
    #[serde(default)]
    description: String,
    #[serde(default)]
    sweep: Option<SweepFile>,
    #[serde(default)]
    mesh: Option<MeshFile>,
    #[serde(default)]
    source: BTreeMap<String, String>,
    #[serde(default)]
    section: Option<SectionFile>,
    #[serde(default)]
    conductor: Vec<ConductorFile>,
    #[serde(default)]
    paths: Option<PathsFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PathsFile {
    driver: String,
    #[serde(default)]
    gated: Option<Vec<String>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SweepFile {
    f_min_hz: Option<f64>,
    f_max_hz: Option<f64>,
    points_per_decade: Option<usize>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct MeshFile {
    max_filaments: Option<usize>,
    grading: Option<f64>,
    edge_cell_skin_depths: Option<f64>,
    largest_cell_skin_depths: Option<f64>,
    round_cells: Option<usize>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ConductorFile {
    name: String,
    role: String,
    x_um: Option<f64>,
    y_um: Option<f64>,
    width_um: Option<f64>,
    thickness_um: Option<f64>,
    centre_um: Option<[f64; 2]>,
    radius_um: Option<f64>,
    conductivity_s_per_m: Option<f64>,
    sheet_resistance_ohm: Option<f64>,
    cells: Option<Vec<usize>>,
    #[serde(default)]
    source: BTreeMap<String, String>,
}

/// Reads and checks a case file.
pub fn read(path: &Path) -> Result<Section> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path)
}

/// build/CASE
pub fn build_folder(name: &str) -> PathBuf {
    Path::new("build").join(name)
}

/// Parses case text; `path` names it in errors.
pub fn parse(text: &str, path: &Path) -> Result<Section> {
    let file: CaseFile = toml::from_str(text).map_err(|cause| Error::case(path, cause.to_string()))?;
    let fail = |message: String| Error::case(path, message);

    // sweep
    let sweep_file = file.sweep.unwrap_or(SweepFile { f_min_hz: None, f_max_hz: None, points_per_decade: None });
    let sweep = Sweep {
        f_min: sweep_file.f_min_hz.unwrap_or(1.0e6),
        f_max: sweep_file.f_max_hz.unwrap_or(200.0e9),
        points_per_decade: sweep_file.points_per_decade.unwrap_or(16),
    };
    if !(sweep.f_min > 0.0 && sweep.f_max > sweep.f_min && sweep.f_max.is_finite()) {
        return Err(fail(format!(
            "sweep needs 0 < f_min_hz < f_max_hz, got {} and {}",
            sweep.f_min, sweep.f_max
        )));
    }
    if sweep.points_per_decade < MIN_POINTS_PER_DECADE {
        return Err(fail(format!(
            "sweep.points_per_decade is {}, at least {} are needed",
            sweep.points_per_decade, MIN_POINTS_PER_DECADE
        )));
    }

    // mesh settings
    let mesh_file = file.mesh.unwrap_or(MeshFile {
        max_filaments: None,
        grading: None,
        edge_cell_skin_depths: None,
        largest_cell_skin_depths: None,
        round_cells: None,
    });
    let mesh = MeshSettings {
        max_filaments: mesh_file.max_filaments.unwrap_or(DEFAULT_MAX_FILAMENTS),
        grading: mesh_file.grading.unwrap_or(DEFAULT_GRADING),
        edge_cell: mesh_file.edge_cell_skin_depths.unwrap_or(DEFAULT_EDGE_CELL),
        largest_cell: mesh_file.largest_cell_skin_depths.unwrap_or(DEFAULT_LARGEST_CELL),
        round_cells: mesh_file.round_cells.unwrap_or(DEFAULT_ROUND_CELLS),
    };
    if mesh.max_filaments == 0 {
        return Err(fail("mesh.max_filaments must be at least 1".into()));
    }
    if !(mesh.grading >= 1.0 && mesh.grading <= MAX_GRADING) {
        return Err(fail(format!("mesh.grading is {}, it must lie from 1 to {}", mesh.grading, MAX_GRADING)));
    }
    if !(mesh.edge_cell > 0.0 && mesh.edge_cell <= DEFAULT_EDGE_CELL) {
        return Err(fail(format!(
            "mesh.edge_cell_skin_depths is {}, it must lie above 0 and at most {}",
            mesh.edge_cell, DEFAULT_EDGE_CELL
        )));
    }
    if !(mesh.largest_cell.is_finite() && mesh.largest_cell >= mesh.edge_cell) {
        return Err(fail(format!(
            "mesh.largest_cell_skin_depths is {}, it must be at least the edge cell ({})",
            mesh.largest_cell, mesh.edge_cell
        )));
    }
    if mesh.round_cells == 0 {
        return Err(fail("mesh.round_cells must be at least 1".into()));
    }

    // conductors, from the platform or listed
    let mut technology = None;
    let mut conductors = Vec::with_capacity(file.conductor.len());
    match (file.section, file.conductor.is_empty()) {
        (Some(_), false) => return Err(fail("give a [section] or [[conductor]] entries, not both".into())),
        (Some(plan), true) => {
            let platform = tech::load(&plan.kit).map_err(|error| match error {
                Error::Tech(message) => fail(message),
                other => other,
            })?;
            let built = build::build(&plan, &platform, path)?;
            conductors = built.conductors;
            technology = Some(built.technology);
        }
        (None, _) => {
            for entry in file.conductor {
                conductors.push(conductor(entry).map_err(|message| fail(message))?);
            }
        }
    }
    if conductors.iter().filter(|c| c.role == Role::Signal).count() == 0 {
        return Err(fail("no signal conductor".into()));
    }
    if conductors.iter().filter(|c| c.role == Role::Return).count() == 0 {
        return Err(fail("no return conductor: a loop needs at least one conductor with role = \"return\"".into()));
    }
    for i in 0..conductors.len() {
        for j in 0..i {
            if conductors[i].name == conductors[j].name {
                return Err(fail(format!("conductor name {} is used twice", conductors[i].name)));
            }
            if overlap(&conductors[i].shape, &conductors[j].shape) {
                return Err(fail(format!(
                    "conductors {} and {} overlap",
                    conductors[j].name, conductors[i].name
                )));
            }
        }
    }

    // clock driver and gated paths
    let (driver, gated) = match (file.paths, &technology) {
        (Some(_), None) => return Err(fail("a [paths] driver needs a [section] on a kit".into())),
        (Some(paths), Some(_)) => {
            liberty::flavour(&paths.driver).map_err(|error| match error {
                Error::Tech(message) => fail(format!("paths.driver: {message}")),
                other => other,
            })?;
            (Some(paths.driver), paths.gated)
        }
        (None, _) => (None, None),
    };

    Ok(Section {
        name: file.name,
        description: file.description,
        path: path.to_path_buf(),
        conductors,
        sweep,
        mesh,
        sources: file.source,
        technology,
        driver,
        gated,
    })
}

fn conductor(entry: ConductorFile) -> std::result::Result<Conductor, String> {
    let name = entry.name;
    let role = match entry.role.as_str() {
        "signal" => Role::Signal,
        "return" => Role::Return,
        other => return Err(format!("conductor {name}: role is \"{other}\", expected \"signal\" or \"return\"")),
    };

    let rectangle = [entry.x_um, entry.y_um, entry.width_um, entry.thickness_um];
    let is_rectangle = rectangle.iter().any(Option::is_some);
    let is_round = entry.centre_um.is_some() || entry.radius_um.is_some();
    let shape = match (is_rectangle, is_round) {
        (true, false) => {
            let [Some(x), Some(y), Some(width), Some(thickness)] = rectangle else {
                return Err(format!("conductor {name}: a rectangle needs x_um, y_um, width_um and thickness_um"));
            };
            positive(&name, "width_um", width)?;
            positive(&name, "thickness_um", thickness)?;
            finite(&name, "x_um", x)?;
            finite(&name, "y_um", y)?;
            Shape::Rectangle { x: x * MICRON, y: y * MICRON, width: width * MICRON, thickness: thickness * MICRON }
        }
        (false, true) => {
            let (Some([x, y]), Some(radius)) = (entry.centre_um, entry.radius_um) else {
                return Err(format!("conductor {name}: a round conductor needs centre_um and radius_um"));
            };
            positive(&name, "radius_um", radius)?;
            finite(&name, "centre_um", x)?;
            finite(&name, "centre_um", y)?;
            Shape::Round { x: x * MICRON, y: y * MICRON, radius: radius * MICRON }
        }
        (true, true) => return Err(format!("conductor {name}: give either a rectangle or a round conductor, not both")),
        (false, false) => return Err(format!("conductor {name}: no geometry (x_um, y_um, width_um, thickness_um or centre_um, radius_um)")),
    };

    let conductivity = match (entry.conductivity_s_per_m, entry.sheet_resistance_ohm, shape) {
        (Some(sigma), None, _) => {
            positive(&name, "conductivity_s_per_m", sigma)?;
            sigma
        }
        (None, Some(sheet), Shape::Rectangle { thickness, .. }) => {
            positive(&name, "sheet_resistance_ohm", sheet)?;
            1.0 / (sheet * thickness)
        }
        (None, Some(_), Shape::Round { .. }) => {
            return Err(format!("conductor {name}: a round conductor takes conductivity_s_per_m, not sheet_resistance_ohm"));
        }
        (Some(_), Some(_), _) => {
            return Err(format!("conductor {name}: give conductivity_s_per_m or sheet_resistance_ohm, not both"));
        }
        (None, None, _) => return Err(format!("conductor {name}: needs conductivity_s_per_m or sheet_resistance_ohm")),
    };

    if let Some(cells) = &entry.cells {
        let expected = if matches!(shape, Shape::Rectangle { .. }) { 2 } else { 1 };
        if cells.len() != expected || cells.contains(&0) {
            return Err(format!(
                "conductor {name}: cells must hold {expected} counts of at least 1 ({}), got {:?}",
                if expected == 2 { "[across width, across thickness]" } else { "[across diameter]" },
                cells
            ));
        }
    }

    Ok(Conductor { name, role, shape, conductivity, cells: entry.cells, sources: entry.source })
}

fn positive(name: &str, key: &str, value: f64) -> std::result::Result<(), String> {
    if value > 0.0 && value.is_finite() {
        Ok(())
    } else {
        Err(format!("conductor {name}: {key} must be positive, got {value}"))
    }
}

fn finite(name: &str, key: &str, value: f64) -> std::result::Result<(), String> {
    if value.is_finite() { Ok(()) } else { Err(format!("conductor {name}: {key} is not a number")) }
}

/// True when the interiors of two shapes intersect; touching is allowed.
pub fn overlap(first: &Shape, second: &Shape) -> bool {
    match (*first, *second) {
        (
            Shape::Rectangle { x: x1, y: y1, width: w1, thickness: t1 },
            Shape::Rectangle { x: x2, y: y2, width: w2, thickness: t2 },
        ) => {
            let across = (x1 + w1).min(x2 + w2) - x1.max(x2);
            let up = (y1 + t1).min(y2 + t2) - y1.max(y2);
            across > TOUCH_TOLERANCE && up > TOUCH_TOLERANCE
        }
        (Shape::Round { x: x1, y: y1, radius: r1 }, Shape::Round { x: x2, y: y2, radius: r2 }) => {
            (x1 - x2).hypot(y1 - y2) < r1 + r2 - TOUCH_TOLERANCE
        }
        (Shape::Rectangle { x, y, width, thickness }, Shape::Round { x: cx, y: cy, radius })
        | (Shape::Round { x: cx, y: cy, radius }, Shape::Rectangle { x, y, width, thickness }) => {
            let nearest_x = cx.clamp(x, x + width);
            let nearest_y = cy.clamp(y, y + thickness);
            (cx - nearest_x).hypot(cy - nearest_y) < radius - TOUCH_TOLERANCE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CONDUCTORS: &str = "[[conductor]]\nname = \"a\"\nrole = \"signal\"\ncentre_um = [0.0, 0.0]\nradius_um = 1.0\n\
        conductivity_s_per_m = 5.8e7\n[[conductor]]\nname = \"b\"\nrole = \"return\"\ncentre_um = [4.0, 0.0]\n\
        radius_um = 1.0\nconductivity_s_per_m = 5.8e7\n";

    fn with(table: &str, line: &str) -> Result<Section> {
        parse(&format!("name = \"limits\"\n[{table}]\n{line}\n{CONDUCTORS}"), Path::new("limits.toml"))
    }

    #[test]
    fn settings_at_and_just_past_their_limits() {
        assert!(with("mesh", "grading = 2.0").is_ok());
        assert!(with("mesh", "grading = 2.001").is_err());
        assert!(with("mesh", "grading = 0.999").is_err());
        assert!(with("mesh", "edge_cell_skin_depths = 0.5").is_ok());
        assert!(with("mesh", "edge_cell_skin_depths = 0.501").is_err());
        assert!(with("mesh", "max_filaments = 0").is_err());
        assert!(with("sweep", "points_per_decade = 8").is_ok());
        assert!(with("sweep", "points_per_decade = 7").is_err());
        assert!(with("sweep", "f_min_hz = 1e6\nf_max_hz = 1e6").is_err());
    }

    #[test]
    fn a_section_and_conductors_together_fail() {
        let text = format!("name = \"both\"\n{CONDUCTORS}[section]\nkit = \"asap7\"\nlayer = \"M9\"\nlengths_um = [1.0]\ntransition_ps = 10.0\n[section.signal]\ntracks = 1\n");
        let error = parse(&text, Path::new("both.toml")).expect_err("both forms must fail").to_string();
        assert!(error.contains("not both"), "{error}");
    }

    #[test]
    fn round_conductors_that_touch_are_accepted() {
        assert!(with("mesh", "").is_ok());
        let touching = CONDUCTORS.replace("centre_um = [4.0, 0.0]", "centre_um = [2.0, 0.0]");
        assert!(parse(&format!("name = \"t\"\n{touching}"), Path::new("touch.toml")).is_ok());
        let overlapping = CONDUCTORS.replace("centre_um = [4.0, 0.0]", "centre_um = [1.999, 0.0]");
        assert!(parse(&format!("name = \"o\"\n{overlapping}"), Path::new("overlap.toml")).is_err());
    }

    const ON_KIT: &str = "name = \"driven\"\n[section]\nkit = \"asap7\"\nlayer = \"M9\"\nlengths_um = [250.0]\n\
        transition_ps = 10.0\n[section.signal]\ntracks = 1\n[[section.shield]]\nname = \"vss\"\nside = \"left\"\ntracks = 1\n";

    fn driven(paths: &str) -> Result<Section> {
        parse(&format!("{ON_KIT}[paths]\n{paths}\n"), Path::new("driven.toml"))
    }

    #[test]
    fn a_driver_is_read_with_its_flavour() {
        assert_eq!(parse(ON_KIT, Path::new("driven.toml")).unwrap().driver, None);
        for driver in ["BUFx24_ASAP7_75t_R", "BUFx4_ASAP7_75t_L", "BUFx4_ASAP7_75t_SL"] {
            let section = driven(&format!("driver = \"{driver}\"")).unwrap();
            assert_eq!(section.driver.as_deref(), Some(driver));
        }
    }

    #[test]
    fn a_driver_with_no_flavour_fails() {
        for driver in ["BUFx24_ASAP7_75t", "BUFx24_ASAP7_75t_SRAM", "BUFx24_ASAP7_75t_r", ""] {
            let error = driven(&format!("driver = \"{driver}\"")).expect_err(driver).to_string();
            assert!(error.contains(&format!("paths.driver: cell {driver} does not end in _R, _L or _SL")), "{error}");
        }
    }

    #[test]
    fn a_gated_list_is_read_as_written() {
        let driver = "driver = \"BUFx24_ASAP7_75t_R\"";
        assert_eq!(driven(driver).unwrap().gated, None);
        let section = driven(&format!("{driver}\ngated = [\"tt 250um ICGx2_ASAP7_75t_R\", \"ss 500um DHLx1_ASAP7_75t_L\"]")).unwrap();
        assert_eq!(section.gated.unwrap(), ["tt 250um ICGx2_ASAP7_75t_R", "ss 500um DHLx1_ASAP7_75t_L"]);
        assert_eq!(driven(&format!("{driver}\ngated = []")).unwrap().gated, Some(Vec::new()));
        assert!(driven(&format!("{driver}\ngated = \"tt 250um ICGx2_ASAP7_75t_R\"")).is_err());
        assert!(driven(&format!("{driver}\ngated = [250]")).is_err());
    }

    #[test]
    fn garbled_paths_fail() {
        assert!(driven("").is_err());
        assert!(driven("driver = 24").is_err());
        assert!(driven("driver = \"BUFx24_ASAP7_75t_R\"\nsink = \"DFFHQNx2_ASAP7_75t_R\"").is_err());
        let typed = format!("name = \"typed\"\n{CONDUCTORS}[paths]\ndriver = \"BUFx24_ASAP7_75t_R\"\n");
        let error = parse(&typed, Path::new("typed.toml")).expect_err("a driver with no kit").to_string();
        assert!(error.contains("a [paths] driver needs a [section] on a kit"), "{error}");
    }

    fn rectangle(x: f64, width: f64) -> Shape {
        Shape::Rectangle { x, y: 0.0, width, thickness: 1.0 }
    }

    #[test]
    fn touching_rectangles_do_not_overlap() {
        assert!(!overlap(&rectangle(0.0, 1.0), &rectangle(1.0, 1.0)));
        assert!(overlap(&rectangle(0.0, 1.0), &rectangle(0.999, 1.0)));
        assert!(overlap(&rectangle(0.999, 1.0), &rectangle(0.0, 1.0)));
    }

    #[test]
    fn round_against_rectangle() {
        let round = Shape::Round { x: 2.0, y: 0.5, radius: 1.0 };
        assert!(!overlap(&round, &rectangle(-1.0, 2.0)));
        assert!(overlap(&round, &rectangle(-1.0, 2.01)));
        assert!(overlap(&rectangle(-1.0, 2.01), &round));
    }
}
