// -----------------------------------------------------------------------------
// own.rs : clock paths timed with Abric's own Liberty
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use super::arcs::{self, Arc, Sink};
use super::compare::{Compared, Delays};
use super::deck::{Corner, Point};
use super::opensta::{self, Timed, WireValues};
use crate::error::{Error, Result};
use crate::liberty::files::{LIB, file_name};
use crate::liberty::left_out::{self, Entry};
use crate::liberty::read;
use crate::sta::read_spef::CALCULATORS;
use crate::tech::liberty::{self as kit, Units};

/// build/runs/paths/CASE/sta/own_CORNER
pub fn folder_name(corner: &str) -> String {
    format!("own_{corner}")
}

/// Where Abric's Liberty and its left-out list are read.
#[derive(Debug, Clone, PartialEq)]
pub struct Sources {
    /// folder of abric_asap7_CORNER.lib
    pub folder: PathBuf,
    pub left_out: PathBuf,
}

impl Default for Sources {
    fn default() -> Self {
        Sources { folder: PathBuf::from(LIB), left_out: PathBuf::from(left_out::FILE) }
    }
}

/// Why a cell keeps a path out of the runs with Abric's Liberty.
#[derive(Debug, Clone, PartialEq)]
pub enum Why {
    /// listed at the corner in the left-out list
    Listed { error_pct: Option<f64>, item: String },
    /// neither in the corner's library nor listed
    NotCharacterised,
}

/// One cell that keeps one sink's path out at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Left {
    pub corner: String,
    pub sink: &'static str,
    pub cell: String,
    pub why: Why,
}

impl Left {
    /// Why, in words, naming the left-out list `list`.
    pub fn reason(&self, list: &Path) -> String {
        match &self.why {
            Why::Listed { error_pct: Some(error), item } => {
                format!("listed in {} with an error of {error} % ({item})", list.display())
            }
            Why::Listed { error_pct: None, item } => format!("listed in {}, {item}", list.display()),
            Why::NotCharacterised => "not in Abric's Liberty of the corner, not characterised yet".into(),
        }
    }
}

/// The sinks whose paths Abric's Liberty of `corner` can time: the driver and the sink are both
/// in `cells`, and neither is listed at the corner in `entries`. Every cell that keeps a path
/// out is returned with its reason, and a listed cell counts as listed even where the library
/// holds it.
pub fn subset(driver: &str, corner: &str, cells: &[String], entries: &[Entry]) -> (Vec<&'static Sink>, Vec<Left>) {
    let mut kept = Vec::new();
    let mut left = Vec::new();
    for sink in &arcs::SINKS {
        let mut reasons = Vec::new();
        for cell in [driver, sink.cell] {
            let listed = entries.iter().find(|entry| entry.cell == cell && entry.corner == corner);
            let why = match listed {
                Some(entry) => Why::Listed { error_pct: entry.error_pct, item: entry.item.clone() },
                None if !cells.iter().any(|known| known == cell) => Why::NotCharacterised,
                None => continue,
            };
            reasons.push(Left { corner: corner.to_string(), sink: sink.cell, cell: cell.to_string(), why });
        }
        if reasons.is_empty() {
            kept.push(sink);
        } else {
            left.extend(reasons);
        }
    }
    (kept, left)
}

/// The library of one corner and the paths that its runs hold, which may be none.
#[derive(Debug, Clone, PartialEq)]
pub struct Included {
    pub corner: String,
    pub library: PathBuf,
    pub units: Units,
    pub sinks: Vec<&'static str>,
}

/// What the runs with Abric's Liberty hold and leave out on one case.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct OwnCase {
    /// the left-out list that was read
    pub list: PathBuf,
    pub corners: Vec<Included>,
    pub left: Vec<Left>,
}

impl OwnCase {
    pub fn holds(&self, corner: &str, sink: &str) -> bool {
        self.corners.iter().any(|included| included.corner == corner && included.sinks.contains(&sink))
    }

    /// The left-out cells by sink, cell and reason, with the corners of each.
    pub fn listing(&self) -> Vec<Listed> {
        let mut lines: Vec<Listed> = Vec::new();
        for left in &self.left {
            let reason = left.reason(&self.list);
            match lines.iter_mut().find(|line| line.sink == left.sink && line.cell == left.cell && line.reason == reason) {
                Some(line) => line.corners.push(left.corner.clone()),
                None => lines.push(Listed {
                    sink: left.sink,
                    corners: vec![left.corner.clone()],
                    cell: left.cell.clone(),
                    reason,
                }),
            }
        }
        lines
    }
}

/// One line of the left-out listing.
#[derive(Debug, Clone, PartialEq)]
pub struct Listed {
    pub sink: &'static str,
    pub corners: Vec<String>,
    pub cell: String,
    pub reason: String,
}

impl Listed {
    pub fn sentence(&self) -> String {
        format!(
            "the {} paths at {} are left out of the own figures, {} is {}",
            self.sink,
            self.corners.join(", "),
            self.cell,
            self.reason
        )
    }
}

/// The paths that Abric's Liberty of each corner holds, read before any run so that a missing
/// or garbled library or list stops the bench at once.
pub fn plan(driver: &str, corners: &[Corner], sources: &Sources) -> Result<OwnCase> {
    let entries = left_out::read(&sources.left_out)?;
    let mut case = OwnCase { list: sources.left_out.clone(), ..OwnCase::default() };
    for corner in corners {
        let path = sources.folder.join(file_name(&corner.name));
        let text = std::fs::read_to_string(&path).map_err(|cause| Error::io(&path, cause))?;
        let library = read::parse(&text, &path, &corner.name, &corner.process)?;
        let units = kit::parse(&text, &path)?.units;
        let cells: Vec<String> = library.cells.iter().map(|cell| cell.name.clone()).collect();
        let (sinks, left) = subset(driver, &corner.name, &cells, &entries);
        case.left.extend(left);
        case.corners.push(Included {
            corner: corner.name.clone(),
            library: path,
            units,
            sinks: sinks.iter().map(|sink| sink.cell).collect(),
        });
    }
    Ok(case)
}

/// One OpenSTA run a corner and length with Abric's Liberty of that corner alone, on a netlist
/// and SPEF of the paths it holds, in `folder`/own_CORNER. The kit's Liberty is not read beside
/// it, because the kit's SEQ file also defines ICGx2 and the linked cell would be ambiguous.
/// OpenSTA runs in the corner's folder, so the library is named by its absolute path.
#[allow(clippy::too_many_arguments)]
pub fn runs(
    case: &OwnCase,
    folder: &Path,
    arcs: &[Arc],
    driver: &str,
    wire: &WireValues,
    corners: &[Corner],
    lengths: &[f64],
    points: &[Point],
    progress: Option<&str>,
) -> Result<Vec<Timed>> {
    // each corner's netlist and SPEF
    let mut inputs = Vec::new();
    for included in &case.corners {
        let place = folder.join(folder_name(&included.corner));
        if place.exists() {
            std::fs::remove_dir_all(&place).map_err(|cause| Error::io(&place, cause))?;
        }
        // a corner whose kept paths none of the asked arcs reach runs nothing
        let kept: Vec<Arc> = arcs.iter().filter(|arc| included.sinks.contains(&arc.sink)).copied().collect();
        if kept.is_empty() {
            continue;
        }
        let corner = corners
            .iter()
            .find(|corner| corner.name == included.corner)
            .ok_or_else(|| Error::Sta(format!("no corner {} to time with Abric's Liberty", included.corner)))?;
        let sinks = included.sinks.iter().map(|cell| arcs::sink(cell)).collect::<Result<Vec<_>>>()?;
        let design = opensta::design(driver, &sinks)?;
        opensta::write_inputs(&place, &design, &sinks, wire, lengths, &included.units)?;
        let library = std::fs::canonicalize(&included.library).map_err(|cause| Error::io(&included.library, cause))?;
        inputs.push((corner, place, vec![library], &included.units, kept));
    }

    // one run a corner and length
    let mut jobs = Vec::new();
    for (corner, place, libraries, units, kept) in &inputs {
        for &length in lengths {
            jobs.push((place.as_path(), opensta::job(kept, corner, length, libraries, units, points)?));
        }
    }
    if let Some(name) = progress {
        eprintln!("paths {name}: {} OpenSTA runs with Abric's Liberty in {}", jobs.len(), folder.display());
    }
    opensta::run_jobs(&jobs)
}

/// Each row's delays with Abric's Liberty, under the gate's calculator, where `case` holds its
/// path; a held path with no timing fails.
pub fn attach(compared: &mut [Compared], case: &OwnCase, timed: &[Timed]) -> Result<()> {
    for row in compared.iter_mut() {
        if !case.holds(&row.path.corner, row.arc.sink) {
            row.own = None;
            continue;
        }
        let found = timed
            .iter()
            .find(|found| {
                found.corner == row.path.corner
                    && found.length == row.length
                    && found.arc == row.arc
                    && found.calculator == CALCULATORS[0]
            })
            .ok_or_else(|| Error::Sta(format!("no OpenSTA timing with Abric's Liberty of {}", row.label())))?;
        row.own = Some(Delays { arrival: found.timing.arrival, launch: found.timing.launch });
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use crate::paths::own::*;

    const BUFFER: &str = "BUFx24_ASAP7_75t_R";
    const ICG: &str = "ICGx2_ASAP7_75t_R";

    fn entry(cell: &str, corner: &str, error: Option<f64>) -> Entry {
        Entry { cell: cell.into(), corner: corner.into(), error_pct: error, item: "arcs".into(), run: "test".into() }
    }

    fn names(cells: &[&str]) -> Vec<String> {
        cells.iter().map(|cell| cell.to_string()).collect()
    }

    fn kept(sinks: &[&Sink]) -> Vec<&'static str> {
        sinks.iter().map(|sink| sink.cell).collect()
    }

    #[test]
    fn a_sink_missing_from_the_library_is_not_characterised() {
        let (sinks, left) = subset(BUFFER, "tt", &names(&[BUFFER, ICG]), &[]);
        assert_eq!(kept(&sinks), vec![ICG]);
        assert_eq!(left.len(), 4);
        assert!(left.iter().all(|left| left.why == Why::NotCharacterised && left.cell == left.sink), "{left:?}");
        assert!(left.iter().any(|left| left.sink == "DFFHQNx2_ASAP7_75t_R"));
    }

    #[test]
    fn a_cell_listed_at_one_corner_leaves_only_that_corner() {
        let cells = names(&[BUFFER, ICG]);
        let entries = [entry(ICG, "ss", Some(12.5))];
        let (typical, _) = subset(BUFFER, "tt", &cells, &entries);
        assert_eq!(kept(&typical), vec![ICG]);
        let (slow, left) = subset(BUFFER, "ss", &cells, &entries);
        assert!(slow.is_empty());
        let icg: Vec<&Left> = left.iter().filter(|left| left.sink == ICG).collect();
        assert_eq!(icg.len(), 1);
        assert_eq!(icg[0].why, Why::Listed { error_pct: Some(12.5), item: "arcs".into() });
        assert!(icg[0].reason(Path::new("list.toml")).contains("list.toml with an error of 12.5 %"));
    }

    #[test]
    fn a_listed_cell_is_left_out_even_where_the_library_holds_it() {
        let entries = [entry(ICG, "ff", None)];
        let (sinks, left) = subset(BUFFER, "ff", &names(&[BUFFER, ICG]), &entries);
        assert!(sinks.is_empty());
        let reason = left.iter().find(|left| left.sink == ICG).unwrap().reason(Path::new("list.toml"));
        assert_eq!(reason, "listed in list.toml, arcs");
    }

    #[test]
    fn the_driver_left_out_leaves_every_path_with_its_reason() {
        let cells = names(&[BUFFER, ICG]);
        let (sinks, left) = subset(BUFFER, "ss", &cells, &[entry(BUFFER, "ss", Some(7.0))]);
        assert!(sinks.is_empty());
        let by_driver: Vec<&Left> = left.iter().filter(|left| left.cell == BUFFER).collect();
        assert_eq!(by_driver.len(), arcs::SINKS.len());
        assert!(by_driver.iter().all(|left| left.why == Why::Listed { error_pct: Some(7.0), item: "arcs".into() }));

        // a driver that is not in the library at all
        let (sinks, left) = subset("BUFx4_ASAP7_75t_R", "tt", &cells, &[]);
        assert!(sinks.is_empty());
        assert_eq!(left.iter().filter(|left| left.cell == "BUFx4_ASAP7_75t_R").count(), arcs::SINKS.len());
    }

    fn scratch(label: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("abric-own-{}-{label}", std::process::id()));
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    fn typical() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), index: 0, vdd: 0.7, temp: 25.0 }
    }

    #[test]
    fn a_missing_or_garbled_library_or_list_fails() {
        let folder = scratch("inputs");
        let list = folder.join("left_out.toml");
        let sources = Sources { folder: folder.clone(), left_out: list.clone() };

        // no list
        let error = plan(BUFFER, &[typical()], &sources).unwrap_err().to_string();
        assert!(error.contains("left_out.toml"), "{error}");

        // an empty list and no library
        std::fs::write(&list, left_out::text(&[])).unwrap();
        let error = plan(BUFFER, &[typical()], &sources).unwrap_err().to_string();
        assert!(error.contains("abric_asap7_tt.lib"), "{error}");

        // a garbled library
        std::fs::write(folder.join(file_name("tt")), "library (abric_asap7_tt) {\n  cell (BUFx24_ASAP7_75t_R {\n").unwrap();
        assert!(plan(BUFFER, &[typical()], &sources).is_err());

        // a garbled list
        std::fs::write(&list, "[[left_out]]\ncell = \"ICGx2_ASAP7_75t_R\"\n").unwrap();
        let error = plan(BUFFER, &[typical()], &sources).unwrap_err().to_string();
        assert!(error.contains("left_out.toml"), "{error}");
    }

    #[test]
    fn the_listing_groups_corners_of_one_reason() {
        let cells = names(&[BUFFER, ICG]);
        let entries = [entry(ICG, "ss", Some(12.5)), entry(ICG, "ff", Some(11.0))];
        let mut case = OwnCase { list: PathBuf::from("list.toml"), ..OwnCase::default() };
        for corner in ["tt", "ss", "ff"] {
            case.left.extend(subset(BUFFER, corner, &cells, &entries).1);
        }
        let listing = case.listing();
        let uncharacterised = listing.iter().find(|line| line.sink == "DHLx1_ASAP7_75t_L").unwrap();
        assert_eq!(uncharacterised.corners, vec!["tt", "ss", "ff"]);
        let icg: Vec<&Listed> = listing.iter().filter(|line| line.sink == ICG).collect();
        assert_eq!(icg.len(), 2, "unequal errors stay apart");
        assert_eq!(icg[0].corners, vec!["ss"]);
        assert!(icg[1].sentence().contains("at ff are left out of the own figures"), "{}", icg[1].sentence());
    }
}
