// -----------------------------------------------------------------------------
// paths : path bench over corners, lengths and wire models
// -----------------------------------------------------------------------------

pub mod arcs;
pub mod compare;
pub mod deck;
pub mod driver;
pub mod findings;
pub mod histogram;
pub mod log;
pub mod markdown;
pub mod opensta;
pub mod outcome;
pub mod own;
pub mod playback;
pub mod window;

use std::collections::HashMap;
use std::fs::File;
use std::io::{Read, Seek, SeekFrom};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use rayon::prelude::*;

use crate::bench::Figure;
use crate::error::{Error, Result};
use crate::field::sweep::Problem;
use crate::net::fitted::{LADDER_RC, LADDER_RLC, ladder_texts, written_as};
use crate::section::{Section, case};
use crate::spice::run::{LIMITS, kit_library_path, spiceinit};
use crate::spice::{card, prepare, record};
use crate::sta::edge::Edge;
use crate::sta::read_spef::CALCULATORS;
use crate::sta::remove;
use crate::tech::liberty::{self, Library, Units};
use arcs::Arc;
use compare::{Compared, Delays, Index, PathName, Worst};
use deck::{Card, Corner, METHOD, Measure, Point, Quantity, STEP, Setup, Subject, Wire};
use markdown::REPORT;
use opensta::{WireValues, job, run_jobs, write_inputs};
use outcome::{CaseResult, InverterRow, Row, driver_triples};
use window::{Drive, Line};

pub const DECK: &str = "paths.sp";

/// build/cells, the prepared netlists and the merged card
pub fn cells_folder() -> PathBuf {
    Path::new("build").join("cells")
}

/// build/runs/paths
pub fn runs_folder() -> PathBuf {
    Path::new("build").join("runs").join("paths")
}

/// The clock driver that a case file names; a case without one has no path bench.
pub fn driver_of(case_path: &Path) -> Result<String> {
    driver_in(&case::read(case_path)?)
}

/// Fails before any run when the case file lists no gated paths, which `abric bench paths` holds the gate to.
pub fn require_list(case_path: &Path) -> Result<()> {
    match case::read(case_path)?.gated {
        Some(_) => Ok(()),
        None => Err(Error::case(
            case_path,
            format!(
                "the case lists no gated paths ([paths] gated), which the path bench holds the gate to; \
                 `abric paths {}` runs the case and prints the [paths] table that lists them",
                case_path.display()
            ),
        )),
    }
}

fn driver_in(section: &Section) -> Result<String> {
    section
        .driver
        .clone()
        .ok_or_else(|| Error::case(&section.path, "the case names no clock driver ([paths] driver), so it has no path bench"))
}

/// Prepares the cells and the merged card that every session of the bench loads, in build/cells.
pub fn prepare_cells(drivers: &[String]) -> Result<PathBuf> {
    let folder = cells_folder();
    let mut cells: Vec<&str> = drivers.iter().map(String::as_str).collect();
    cells.extend(arcs::SINKS.iter().map(|sink| sink.cell));
    cells.extend(arcs::INVERTERS);
    cells.sort();
    cells.dedup();
    prepare::write(&folder, &cells, prepare::Models::Merged)?;
    card::write(&folder)?;
    Ok(folder)
}

/// The corners of the limits file, with the merged card's index of each.
pub fn corners(limits: &Path) -> Result<Vec<Corner>> {
    let mut found = Vec::new();
    for corner in card::corners(limits)? {
        let index = corner.number()?;
        found.push(Corner { name: corner.name, process: corner.process, index, vdd: corner.vdd, temp: corner.temp });
    }
    Ok(found)
}

/// The kit's NLDM folder.
fn nldm() -> Result<PathBuf> {
    liberty::nldm_folder("asap7")
}

/// The kit Liberty that holds `cell` at kit corner `process` (tt, ss, ff).
fn kit_library(cell: &str, process: &str) -> Result<Library> {
    let file = kit_library_path(cell, process)?;
    liberty::read(&file)
}

/// What sets the windows of `driver` at the kit corner `process` (tt, ss, ff) on a wire of `resistance` (Ohm/m) and
/// `capacitance` (F/m): the driver's delay and transition lines and the largest sink pin.
pub fn drive(driver: &str, process: &str, resistance: f64, capacitance: f64) -> Result<Drive> {
    let library = kit_library(driver, process)?;
    let line = |kind: &str| -> Result<Line> {
        Line::through_last_loads(&library.table(driver, arcs::DRIVER_OUTPUT, arcs::DRIVER_INPUT, kind)?)
    };
    Ok(Drive {
        delay: [line("cell_rise")?, line("cell_fall")?],
        transition: [line("rise_transition")?, line("fall_transition")?],
        resistance,
        capacitance,
        pin: largest_pin(process)?,
    })
}

/// The largest clock pin of the sinks at kit corner `process`, in F.
fn largest_pin(process: &str) -> Result<f64> {
    let pins = driver::sink_pins(&nldm()?, &process.to_uppercase())?;
    driver::largest(&pins).map(|(_, pin)| pin).ok_or_else(|| Error::Spice("the path bench has no sinks".into()))
}

/// How the points of a case are run.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mode {
    /// one ngspice session loops over every point, so the models load once
    Session,
    /// one ngspice process a point, for timing the session against
    ProcessPerPoint,
}

/// Runs the bench on one case at its lengths up to `longest` (m), in `runs`/CASE, with Abric's
/// Liberty and left-out list from `sources`.
#[allow(clippy::too_many_arguments)]
pub fn run_case(
    case_path: &Path,
    longest: Option<f64>,
    cells: &Path,
    runs: &Path,
    sources: &own::Sources,
    mode: Mode,
    progress: bool,
) -> Result<CaseResult> {
    let started = Instant::now();
    let section = case::read(case_path)?;
    let name = section.name.clone();
    let driver = driver_in(&section)?;

    // the gated list where the case has one, read before any run
    let corners = corners(Path::new(LIMITS))?;
    let corner_names: Vec<String> = corners.iter().map(|corner| corner.name.clone()).collect();
    let case_lengths = section.technology.as_ref().map(|technology| technology.lengths.clone()).unwrap_or_default();
    let listed = section
        .gated
        .as_ref()
        .map(|texts| {
            texts
                .iter()
                .map(|text| PathName::parse(text, &corner_names, &case_lengths))
                .collect::<std::result::Result<Vec<_>, String>>()
        })
        .transpose()
        .map_err(|message| Error::case(case_path, message))?;
    let out = case::build_folder(&name);
    let folder = runs.join(&name);

    // a report must not outlive a failed run
    remove(&out, &[REPORT])?;
    remove(&out, &markdown::HISTOGRAM_FILES)?;
    remove(&folder, &[REPORT])?;
    let report = out.join("report.md");
    if report.exists() {
        let text = std::fs::read_to_string(&report).map_err(|cause| Error::io(&report, cause))?;
        std::fs::write(&report, crate::report::without_paths(&text)).map_err(|cause| Error::io(&report, cause))?;
    }

    // ladders as abric run wrote them
    let problem = Problem::new(section)?;
    let ladders = ladder_texts(&problem, &out)?;
    written_as(&out, LADDER_RC, &ladders.rc)?;
    written_as(&out, LADDER_RLC, &ladders.rlc)?;
    let technology = problem.section.technology.as_ref().expect("ladder_texts needs a technology");
    let wire = WireValues {
        signal_resistance: technology.signal_resistance,
        loop_resistance: ladders.loop_resistance,
        capacitance: technology.capacitance,
        inductance: ladders.segments.inductance,
        segments: ladders.segments.count,
    };
    let lengths: Vec<f64> =
        ladders.lengths.iter().copied().filter(|length| longest.is_none_or(|limit| *length <= limit * (1.0 + 1e-9))).collect();
    if lengths.is_empty() {
        return Err(Error::case(case_path, "no length of the case is at or below the longest asked for"));
    }

    // Abric's Liberty and its left-out list, read before any run
    let own_case = own::plan(&driver, &corners, sources)?;

    // points, each with its window
    let mut points = Vec::new();
    let mut typical_pin = None;
    for corner in &corners {
        let rc = drive(&driver, &corner.process, wire.signal_resistance, wire.capacitance)?;
        let rlc = Drive { resistance: wire.loop_resistance, ..rc };
        if corner.process == "tt" {
            typical_pin = Some(rc.pin);
        }
        for &length in &lengths {
            for wire_model in Wire::BOTH {
                let drive = match wire_model {
                    Wire::Rc => &rc,
                    Wire::Rlc => &rlc,
                };
                let window = window::window(drive, length)?;
                points.push(Point { corner: corner.clone(), length, wire: wire_model, window });
            }
        }
    }

    // the session
    std::fs::create_dir_all(&folder).map_err(|cause| Error::io(&folder, cause))?;
    let absolute = |path: &Path| std::fs::canonicalize(path).map_err(|cause| Error::io(path, cause));
    let setup = Setup {
        case: name.clone(),
        generator: format!("abric {} paths", env!("CARGO_PKG_VERSION")),
        card: Card::Merged(absolute(&cells.join(card::MERGED))?),
        cells: absolute(cells)?,
        driver: Some(driver.clone()),
        ladders: Some((absolute(&out.join(LADDER_RC))?, absolute(&out.join(LADDER_RLC))?)),
        sinks: arcs::SINKS.iter().collect(),
        arcs: arcs::ARCS.to_vec(),
        inverters: arcs::INVERTERS.to_vec(),
        transition: deck::TRANSITION,
        load: deck::LOAD,
        method: METHOD.into(),
        step: STEP,
    };
    let mut read_again = Vec::new();
    let (rows, session_inverters) = match mode {
        Mode::Session => {
            if progress {
                eprintln!(
                    "paths {name}: one ngspice session of {} points ({} corners, {} lengths, RC and RLC), {}",
                    points.len(),
                    corners.len(),
                    lengths.len(),
                    folder.join(DECK).display()
                );
            }
            let ran = session(&setup, &points, &folder.join(DECK), progress.then_some(name.as_str()))?;
            read_again.extend(ran.read_again);
            collect(&setup, &points, &ran.readings)?
        }
        Mode::ProcessPerPoint => {
            let mut rows = Vec::new();
            let mut inverters = Vec::new();
            for (index, point) in points.iter().enumerate() {
                if progress {
                    eprintln!("paths {name}: process {} of {}, {}", index + 1, points.len(), point.tag());
                }
                let alone = folder.join(point.tag());
                std::fs::create_dir_all(&alone).map_err(|cause| Error::io(&alone, cause))?;
                let single = std::slice::from_ref(point);
                let ran = session(&setup, single, &alone.join(DECK), None)?;
                read_again.extend(ran.read_again);
                let (found, found_inverters) = collect(&setup, single, &ran.readings)?;
                rows.extend(found.into_iter().map(|row| Row { point: index, ..row }));
                inverters.extend(found_inverters.into_iter().map(|(_, cell, edge, value)| (index, cell, edge, value)));
            }
            (rows, inverters)
        }
    };

    // checks on the clock edges
    let least = |length: f64| findings::least_transition(length, wire.inductance, wire.capacitance, wire.segments);
    for row in &rows {
        let point = &points[row.point];
        let what = format!("case {name}, {}, {}", point.label(), row.arc.sink);
        window::check(&point.window, row.sink_slew, row.spine_transition, row.arrival, &what)?;
        findings::check_transition(row.spine_transition, least(point.length), &what)?;
    }

    // fresh kit-card inverters, one process a corner
    let fresh: Vec<Result<Vec<(String, &'static str, Edge, f64)>>> = corners
        .par_iter()
        .map(|corner| {
            let first = points.iter().find(|point| point.corner.name == corner.name).expect("every corner has points");
            kit_inverters(corner, first, &folder.join(format!("kit_{}", corner.name)))
        })
        .collect();
    let mut inverters = Vec::new();
    for corner_result in fresh {
        for (corner, cell, edge, kit) in corner_result? {
            let session = session_inverters
                .iter()
                .filter(|(point, found_cell, found_edge, _)| {
                    points[*point].corner.name == corner && *found_cell == cell && *found_edge == edge
                })
                .map(|(_, _, _, value)| *value)
                .collect();
            inverters.push(InverterRow { corner, cell, input_edge: edge, session, kit });
        }
    }

    let pin = typical_pin.ok_or_else(|| Error::Spice(format!("case {name}: the limits name no tt corner")))?;

    // OpenSTA on the same paths, and the gate
    let sta_folder = folder.join(opensta::FOLDER);
    let timed = opensta_runs(&sta_folder, &setup.arcs, &driver, &wire, &corners, &lengths, &points, progress.then_some(&name))?;
    let (mut compared, gating) = compare_rows(&driver, &wire, &points, &rows, &timed)?;

    // again with Abric's Liberty alone, on the paths it holds
    let own_timed = own::runs(
        &own_case,
        &sta_folder,
        &setup.arcs,
        &driver,
        &wire,
        &corners,
        &lengths,
        &points,
        progress.then_some(&name),
    )?;
    own::attach(&mut compared, &own_case, &own_timed)?;
    let seconds = started.elapsed().as_secs_f64();
    if progress {
        eprintln!("paths {name}: done in {seconds:.0} s");
    }
    Ok(CaseResult {
        case: name,
        case_path: case_path.to_path_buf(),
        driver,
        deck: folder.join(DECK),
        points,
        rows,
        inverters,
        wire,
        pin,
        compared,
        gating,
        listed,
        own: own_case,
        read_again,
        seconds,
    })
}

/// One OpenSTA run a corner and length on the rows `arcs`, each in `folder` beside the netlist and that length's SPEF.
#[allow(clippy::too_many_arguments)]
pub fn opensta_runs(
    folder: &Path,
    arcs: &[Arc],
    driver: &str,
    wire: &WireValues,
    corners: &[Corner],
    lengths: &[f64],
    points: &[Point],
    progress: Option<&str>,
) -> Result<Vec<opensta::Timed>> {
    let sinks: Vec<&arcs::Sink> = arcs::SINKS.iter().collect();
    let design = opensta::design(driver, &sinks)?;

    // kit Liberty of each corner, all in one set of units
    let net = opensta::spine(sinks[0]);
    let mut kits = Vec::new();
    for corner in corners {
        kits.push(crate::delays::kit(&design, &net, &corner.process.to_uppercase())?);
    }
    let units: Units = kits.first().map(|kit| kit.units).ok_or_else(|| Error::Sta("the limits name no corner".into()))?;
    if let Some(kit) = kits.iter().find(|kit| kit.units != units) {
        return Err(Error::Sta(format!("{} is not in the units of the other corners' Liberty", kit.libraries[0].display())));
    }
    write_inputs(folder, &design, &sinks, wire, lengths, &units)?;

    // one run a corner and length
    let mut jobs = Vec::new();
    for (corner, kit) in corners.iter().zip(&kits) {
        for &length in lengths {
            jobs.push((folder, job(arcs, corner, length, &kit.libraries, &kit.units, points)?));
        }
    }
    if let Some(case) = progress {
        eprintln!("paths {case}: {} OpenSTA runs (corners and lengths) in {}", jobs.len(), folder.display());
    }
    run_jobs(&jobs)
}

/// The kit's index that gates the paths at one corner: the sink's clock slews and the driver's loads.
struct Gate {
    slews: Vec<(&'static str, Index, f64)>,
    loads: Index,
}

/// The kit Liberty that holds `cell` at kit corner `process`, read once into `libraries`.
fn cached<'a>(libraries: &'a mut HashMap<PathBuf, Library>, cell: &str, process: &str) -> Result<&'a Library> {
    let file = kit_library_path(cell, process)?;
    if !libraries.contains_key(&file) {
        let library = liberty::read(&file)?;
        libraries.insert(file.clone(), library);
    }
    Ok(&libraries[&file])
}

fn gate_of(driver: &str, process: &str, libraries: &mut HashMap<PathBuf, Library>) -> Result<Gate> {
    let mut slews = Vec::new();
    for sink in &arcs::SINKS {
        let kit = cached(libraries, sink.cell, process)?;
        let table = kit.table(sink.cell, sink.output_pin, sink.clock_pin, "cell_rise")?;
        let index = Index::of(&table.index_1)
            .ok_or_else(|| Error::Tech(format!("{} {} has an empty slew index", sink.cell, sink.output_pin)))?;
        slews.push((sink.cell, index, kit.pin_capacitance(sink.cell, sink.clock_pin)?));
    }
    let (least, greatest) = cached(libraries, driver, process)?.load_index(driver, arcs::DRIVER_OUTPUT)?;
    Ok(Gate { slews, loads: Index { least, greatest } })
}

/// OpenSTA beside RC and RLC ngspice on every arc, and each path's gate.
#[allow(clippy::type_complexity)]
fn compare_rows(
    driver: &str,
    wire: &WireValues,
    points: &[Point],
    rows: &[Row],
    timed: &[opensta::Timed],
) -> Result<(Vec<Compared>, Vec<(PathName, Option<String>)>)> {
    let mut libraries = HashMap::new();
    let mut gates: HashMap<String, Gate> = HashMap::new();
    let mut compared = Vec::new();
    let mut gating = Vec::new();
    for (index, point) in points.iter().enumerate().filter(|(_, point)| point.wire == Wire::Rc) {
        let corner = &point.corner;
        if !gates.contains_key(&corner.process) {
            gates.insert(corner.process.clone(), gate_of(driver, &corner.process, &mut libraries)?);
        }
        let gate = &gates[&corner.process];
        let rlc_index = points
            .iter()
            .position(|other| other.corner.name == corner.name && other.length == point.length && other.wire == Wire::Rlc)
            .ok_or_else(|| Error::Spice(format!("no RLC point beside {}", point.label())))?;

        for (cell, slew_index, pin) in &gate.slews {
            let path = PathName::new(&corner.name, point.length, cell);
            let arc_rows: Vec<&Row> = rows.iter().filter(|row| row.point == index && row.arc.sink == *cell).collect();
            let slews: Vec<f64> = arc_rows.iter().map(|row| row.sink_slew).collect();
            let load = wire.capacitance * point.length + pin;
            let reason = compare::gate(&slews, load, *slew_index, gate.loads);
            let gated = reason.is_none();
            gating.push((path.clone(), reason));

            for rc in arc_rows {
                let rlc = rows
                    .iter()
                    .find(|row| row.point == rlc_index && row.arc == rc.arc)
                    .ok_or_else(|| Error::Spice(format!("no RLC run of {} beside {}", rc.arc.sink, point.label())))?;
                let find = |calculator: &str| -> Result<Delays> {
                    timed
                        .iter()
                        .find(|found| {
                            found.corner == corner.name
                                && found.length == point.length
                                && found.arc == rc.arc
                                && found.calculator == calculator
                        })
                        .map(|found| Delays { arrival: found.timing.arrival, launch: found.timing.launch })
                        .ok_or_else(|| Error::Sta(format!("no OpenSTA {calculator} timing of {path}")))
                };
                let ngspice = |row: &Row| Delays { arrival: row.arrival, launch: row.arrival + row.clock_to_q };
                compared.push(Compared {
                    path: path.clone(),
                    arc: rc.arc,
                    length: point.length,
                    rc: ngspice(rc),
                    rlc: ngspice(rlc),
                    opensta: find(CALCULATORS[0])?,
                    beside: find(CALCULATORS[1])?,
                    own: None,
                    gated,
                });
            }
        }
    }
    Ok((compared, gating))
}

/// The three merged-card inverters run alone with the kit's own card of `corner`.
fn kit_inverters(corner: &Corner, like: &Point, folder: &Path) -> Result<Vec<(String, &'static str, Edge, f64)>> {
    std::fs::create_dir_all(folder).map_err(|cause| Error::io(folder, cause))?;
    prepare::write(folder, &arcs::INVERTERS, prepare::Models::Kit)?;
    let card_file = card::kit_card(&corner.process)?;
    let absolute = std::fs::canonicalize(folder).map_err(|cause| Error::io(folder, cause))?;
    let setup = Setup {
        case: format!("corner check {}", corner.name),
        generator: format!("abric {} paths", env!("CARGO_PKG_VERSION")),
        card: Card::Kit(card_file),
        cells: absolute,
        driver: None,
        ladders: None,
        sinks: Vec::new(),
        arcs: Vec::new(),
        inverters: arcs::INVERTERS.to_vec(),
        transition: deck::TRANSITION,
        load: deck::LOAD,
        method: METHOD.into(),
        step: STEP,
    };
    let points = [like.clone()];
    let ran = session(&setup, &points, &folder.join("inverters.sp"), None)?;
    let (_, found) = collect(&setup, &points, &ran.readings)?;
    Ok(found.into_iter().map(|(_, cell, edge, value)| (corner.name.clone(), cell, edge, value)).collect())
}

/// The measurement deck beside a session deck, such as paths_measure.sp beside paths.sp.
pub fn measure_deck(deck_path: &Path) -> PathBuf {
    let stem = deck_path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    deck_path.with_file_name(format!("{stem}_measure.sp"))
}

/// Writes and runs the decks of one session in their own folder, with one thread, and reads
/// their logs: the transients, which store each point's waveforms, then the measurements, which
/// read them back.
///
/// A session deck whose inputs (its text, every file it includes, the .spiceinit, the OSDI
/// model and the ngspice release) and stored waveforms are those of the run recorded beside it
/// is not run again, and that run's log is read instead. A second bench on unchanged decks then
/// only measures again and times OpenSTA again.
pub fn session(
    setup: &Setup,
    points: &[Point],
    deck_path: &Path,
    progress: Option<&str>,
) -> Result<Session> {
    let decks = deck::deck(setup, points)?;
    let measure_path = measure_deck(deck_path);
    std::fs::write(deck_path, &decks.simulation).map_err(|cause| Error::io(deck_path, cause))?;
    std::fs::write(&measure_path, &decks.measurement).map_err(|cause| Error::io(&measure_path, cause))?;
    let folder = crate::spice::folder_of(deck_path);
    spiceinit(folder)?;
    let waveforms: Vec<PathBuf> = decks.waveforms.iter().map(|file| folder.join(file)).collect();

    // transients
    let log_path = deck_path.with_extension("log");
    let inputs = record::inputs(deck_path)?;
    let ran = match record::reusable(deck_path, &inputs, &waveforms) {
        Some(log_text) => {
            if let Some(case) = progress {
                eprintln!("paths {case}: {} and every file it includes are those of the run that wrote {}, which is read again", deck_path.display(), log_path.display());
            }
            (None, log_text)
        }
        None => {
            // no waveform or measurement of an earlier run may stand in for one this run fails to write
            record::remove(deck_path)?;
            for stale in waveforms.iter().chain([&measure_path.with_extension("log")]) {
                if let Err(cause) = std::fs::remove_file(stale) {
                    if cause.kind() != std::io::ErrorKind::NotFound {
                        return Err(Error::io(stale, cause));
                    }
                }
            }
            let (status, log_text) = run_logged(deck_path, points.len(), progress)?;
            (Some(status), log_text)
        }
    };
    let (status, simulation_log) = ran;

    // the log's own complaint names the point where there is one
    if let Some(status) = status.filter(|status| !status.success()) {
        let reason = log::read(&simulation_log, points, &[]).err().map(error_text).unwrap_or_default();
        return Err(Error::Spice(format!(
            "ngspice failed on {} ({status}) {reason}, see {}",
            deck_path.display(),
            log_path.display()
        )));
    }

    // measurements from the stored waveforms
    let measure_log_path = measure_path.with_extension("log");
    let (measure_status, measure_log) = run_logged(&measure_path, 0, None)?;
    if !measure_status.success() {
        return Err(Error::Spice(format!("ngspice failed on {} ({measure_status}), see {}", measure_path.display(), measure_log_path.display())));
    }
    let readings = log::read(&format!("{simulation_log}\n{measure_log}"), points, &decks.measures)
        .map_err(|error| Error::Spice(format!("{} ({}, {})", error_text(error), log_path.display(), measure_log_path.display())))?;
    let read_again = match status {
        Some(_) => {
            record::write(deck_path, &inputs, &simulation_log, &waveforms)?;
            None
        }
        None => Some(format!(
            "the transients of an earlier run of {}, read again because {} holds the same inputs, waveforms and log (hash {:016x})",
            deck_path.display(),
            record::path_of(deck_path).display(),
            record::hash(simulation_log.as_bytes())
        )),
    };
    Ok(Session { readings: decks.measures.into_iter().zip(readings).collect(), read_again })
}

/// What one session measured, and where its transients were read again, from which record.
#[derive(Debug, Clone)]
pub struct Session {
    pub readings: Vec<(Measure, log::Reading)>,
    pub read_again: Option<String>,
}

fn error_text(error: Error) -> String {
    match error {
        Error::Spice(text) => text,
        other => other.to_string(),
    }
}

/// One ngspice process on `deck`, stdout and stderr in order into DECK.log, with a progress
/// line at each point when `progress` names the case.
fn run_logged(deck: &Path, total: usize, progress: Option<&str>) -> Result<(std::process::ExitStatus, String)> {
    let log = deck.with_extension("log");
    let name = deck.file_name().ok_or_else(|| Error::Spice(format!("{} is not a file", deck.display())))?;
    let file = File::create(&log).map_err(|cause| Error::io(&log, cause))?;
    let copy = file.try_clone().map_err(|cause| Error::io(&log, cause))?;
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(name)
        .current_dir(crate::spice::folder_of(deck))
        .stdout(Stdio::from(file))
        .stderr(Stdio::from(copy))
        .spawn()
        .map_err(|cause| Error::Spice(format!("cannot start ngspice: {cause}")))?;

    let mut reader = File::open(&log).map_err(|cause| Error::io(&log, cause))?;
    let mut seen = String::new();
    let mut done = 0;
    let status = loop {
        let finished = child.try_wait().map_err(|cause| Error::Spice(format!("ngspice on {}: {cause}", deck.display())))?;
        if let Some(case) = progress {
            let mut fresh = String::new();
            reader.seek(SeekFrom::Start(seen.len() as u64)).map_err(|cause| Error::io(&log, cause))?;
            reader.read_to_string(&mut fresh).map_err(|cause| Error::io(&log, cause))?;
            seen.push_str(&fresh);
            for line in fresh.lines() {
                if let Some(tag) = line.trim().strip_prefix("abric point ") {
                    done += 1;
                    eprintln!("paths {case}: point {done} of {total}, {tag}");
                }
            }
        }
        match finished {
            Some(status) => break status,
            None => std::thread::sleep(Duration::from_millis(500)),
        }
    };
    let bytes = std::fs::read(&log).map_err(|cause| Error::io(&log, cause))?;
    Ok((status, String::from_utf8_lossy(&bytes).into_owned()))
}

/// Rows of the arcs and the inverter delays (point, cell, input edge, s) from a session's readings.
#[allow(clippy::type_complexity)]
pub fn collect(
    setup: &Setup,
    points: &[Point],
    readings: &[(Measure, log::Reading)],
) -> Result<(Vec<Row>, Vec<(usize, &'static str, Edge, f64)>)> {
    let mut values: HashMap<(usize, String, Edge, Edge, Quantity), f64> = HashMap::new();
    let mut inverters = Vec::new();
    for (measure, reading) in readings {
        match measure.subject {
            Subject::Arc(arc) => {
                values.insert(
                    (measure.point, arc.sink.to_string(), arc.clock_edge, arc.output_edge, measure.quantity),
                    reading.value,
                );
            }
            Subject::Inverter(cell, edge) => inverters.push((measure.point, cell, edge, reading.value)),
        }
    }
    let mut rows = Vec::new();
    for (index, _) in points.iter().enumerate() {
        for sink in &setup.sinks {
            for arc in setup.arcs.iter().filter(|arc| arc.sink == sink.cell) {
                let get = |quantity| {
                    values
                        .get(&(index, arc.sink.to_string(), arc.clock_edge, arc.output_edge, quantity))
                        .copied()
                        .unwrap_or(f64::NAN)
                };
                rows.push(Row {
                    point: index,
                    arc: *arc,
                    arrival: get(Quantity::Arrival),
                    clock_to_q: get(Quantity::ClockToQ),
                    transition: get(Quantity::Transition),
                    sink_slew: get(Quantity::SinkSlew),
                    spine_transition: get(Quantity::SpineTransition),
                    driver_delay: get(Quantity::DriverDelay),
                });
            }
        }
    }
    Ok((rows, inverters))
}

/// The bench's figures over every case, and for a figure that has no value the reason.
pub fn figures(results: &[CaseResult]) -> Result<(Vec<Figure>, Vec<String>)> {
    let mut triples = Vec::new();
    let mut pairs = Vec::new();
    for result in results {
        triples.extend(driver_triples(result)?);
        for row in &result.inverters {
            if row.session.is_empty() {
                return Err(Error::Spice(format!(
                    "case {}: no session delay of {} at corner {}",
                    result.case, row.cell, row.corner
                )));
            }
            pairs.extend(row.session.iter().map(|value| (*value, row.kit)));
        }
    }
    let mut figures = vec![
        Figure { name: "corner_order".into(), value: findings::corner_order(&triples)? },
        Figure { name: "corner_card_error_pct".into(), value: findings::corner_card_error(&pairs)? },
    ];
    let mut notes = Vec::new();

    // OpenSTA against RC ngspice over the gated paths
    let gated = || results.iter().flat_map(|result| result.compared.iter().filter(|row| row.gated).map(move |row| (result, row)));
    let label = |result: &CaseResult, row: &Compared| format!("case {}, {}", result.case, row.label());
    for (name, _, pick) in compare::FIGURES {
        match compare::worst(gated().map(|(result, row)| (label(result, row), pick(&row.errors())))) {
            Worst::Value(value, _) => figures.push(Figure { name: name.into(), value: value.abs() }),
            Worst::Undecided(path) => {
                notes.push(format!("{name} has no value: {path} has a delay that is not a positive number"))
            }
            Worst::Empty => notes.push(format!("{name} has no value: no path is gated")),
        }
    }

    let (own, own_notes) = own_figures(results);
    figures.extend(own);
    notes.extend(own_notes);

    // the gated set against the case files' lists
    let mut mismatch = 0;
    let mut unlisted = Vec::new();
    for result in results {
        let Some(listed) = &result.listed else {
            unlisted.push(result.case.clone());
            continue;
        };
        let gated: Vec<PathName> =
            result.gating.iter().filter(|(_, reason)| reason.is_none()).map(|(path, _)| path.clone()).collect();
        let ran: Vec<PathName> = result.gating.iter().map(|(path, _)| path.clone()).collect();
        let (extra, missing) = compare::mismatch(&gated, listed, &ran);
        for path in &extra {
            notes.push(format!("case {}: {path} is gated and not on the case's list", result.case));
        }
        for path in &missing {
            notes.push(format!("case {}: {path} is on the case's list and not gated", result.case));
        }
        mismatch += extra.len() + missing.len();
    }
    let read_again = results.iter().filter(|result| !result.read_again.is_empty()).count();
    figures.push(Figure { name: "sessions_read_again".into(), value: read_again as f64 });
    for result in results {
        for what in &result.read_again {
            notes.push(format!("case {}: {what}", result.case));
        }
    }
    if unlisted.is_empty() {
        figures.push(Figure { name: "gated_set_mismatch".into(), value: mismatch as f64 });
    } else {
        notes.push(format!("gated_set_mismatch has no value: case {} lists no gated paths ([paths] gated)", unlisted.join(", case ")));
    }
    Ok((figures, notes))
}

/// OpenSTA with Abric's Liberty against RC ngspice over the gated paths it holds, and the
/// paths left out of it named, with the reason of each figure that has no value.
pub fn own_figures(results: &[CaseResult]) -> (Vec<Figure>, Vec<String>) {
    let mut figures = Vec::new();
    let mut notes = Vec::new();
    let gated = || results.iter().flat_map(|result| result.compared.iter().filter(|row| row.gated).map(move |row| (result, row)));
    let label = |result: &CaseResult, row: &Compared| format!("case {}, {}", result.case, row.label());
    let held = results.iter().map(|result| result.compared.iter().filter(|row| row.own.is_some()).count()).sum::<usize>();
    for (name, _, pick) in compare::OWN_FIGURES {
        let values = gated().filter_map(|(result, row)| row.own_errors().map(|errors| (label(result, row), pick(&errors))));
        match compare::worst(values) {
            Worst::Value(value, _) => figures.push(Figure { name: name.into(), value: value.abs() }),
            Worst::Undecided(path) => {
                notes.push(format!("{name} has no value: {path} has a delay that is not a positive number"))
            }
            Worst::Empty if held == 0 => notes.push(format!(
                "{name} has no value: no path was timed with Abric's Liberty, every path has a cell that is left out or not characterised"
            )),
            Worst::Empty => {
                notes.push(format!("{name} has no value: none of the {held} arcs timed with Abric's Liberty is on a gated path"))
            }
        }
    }
    for result in results {
        for line in result.own.listing() {
            notes.push(format!("case {}: {}", result.case, line.sentence()));
        }
    }
    (figures, notes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use deck::Window;

    fn result(delays: [(&str, f64); 3]) -> CaseResult {
        let window = Window { half: 500e-12, arrival: 100e-12 };
        let mut points = Vec::new();
        let mut rows = Vec::new();
        for (index, (process, delay)) in delays.iter().enumerate() {
            let corner =
                Corner { name: format!("corner_{process}"), process: process.to_string(), index: 0, vdd: 0.7, temp: 25.0 };
            points.push(Point { corner, length: 250e-6, wire: Wire::Rc, window });
            rows.push(Row {
                point: index,
                arc: arcs::ARCS[0],
                arrival: 60e-12,
                clock_to_q: 30e-12,
                transition: 20e-12,
                sink_slew: 100e-12,
                spine_transition: 100e-12,
                driver_delay: *delay,
            });
        }
        CaseResult {
            case: "test".into(),
            case_path: PathBuf::from("test.toml"),
            driver: "BUFx24_ASAP7_75t_R".into(),
            deck: PathBuf::from("paths.sp"),
            points,
            rows,
            inverters: Vec::new(),
            wire: WireValues { signal_resistance: 1.0, loop_resistance: 2.0, capacitance: 1e-10, inductance: 5e-7, segments: 16 },
            pin: 1e-15,
            compared: Vec::new(),
            gating: Vec::new(),
            listed: Some(Vec::new()),
            own: own::OwnCase::default(),
            read_again: Vec::new(),
            seconds: 0.0,
        }
    }

    fn compared(sink: &str, opensta: f64, gated: bool) -> Compared {
        let arc = *arcs::ARCS.iter().find(|arc| arc.sink == sink).unwrap();
        let rc = Delays { arrival: 100e-12, launch: 150e-12 };
        Compared {
            path: PathName::new("tt", 250e-6, sink),
            arc,
            length: 250e-6,
            rc,
            rlc: rc,
            opensta: Delays { arrival: opensta, launch: opensta + 50e-12 },
            beside: rc,
            own: None,
            gated,
        }
    }

    /// A row of `sink` at `corner` whose arrival with Abric's Liberty is `own` against 100 ps in RC ngspice.
    fn own_row(sink: &str, corner: &str, own: f64, gated: bool) -> Compared {
        let mut row = compared(sink, 100e-12, gated);
        row.path = PathName::new(corner, 250e-6, sink);
        row.own = Some(Delays { arrival: own, launch: own + 50e-12 });
        row
    }

    /// A case whose corner figures pass, with one inverter of the corner check.
    fn ordered_case() -> CaseResult {
        let mut case = result([("tt", 20e-12), ("ss", 30e-12), ("ff", 10e-12)]);
        let inverter = InverterRow {
            corner: "tt".into(),
            cell: arcs::INVERTERS[0],
            input_edge: Edge::Rise,
            session: vec![10e-12],
            kit: 10e-12,
        };
        case.inverters = vec![inverter];
        case
    }

    fn figure(figures: &[Figure], name: &str) -> Option<f64> {
        figures.iter().find(|figure| figure.name == name).map(|figure| figure.value)
    }

    #[test]
    fn gated_figures_are_absolute_worsts_and_a_bad_row_leaves_no_value() {
        let mut case = ordered_case();
        case.compared = vec![
            compared("ICGx2_ASAP7_75t_R", 92e-12, true),
            compared("DFFHQNx2_ASAP7_75t_R", 105e-12, true),
            compared("DHLx1_ASAP7_75t_L", 300e-12, false),
        ];
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert!((figure(&found, "arrival_error_max_pct").unwrap() - 8.0).abs() < 1e-9, "{found:?}");
        assert!(notes.iter().all(|note| note.starts_with("own_")), "{notes:?}");

        // a gated row with a delay that is not positive
        case.compared.push(compared("SDFHx1_ASAP7_75t_SL", -1e-12, true));
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert_eq!(figure(&found, "arrival_error_max_pct"), None);
        assert!(
            notes.iter().any(|note| note.contains("arrival_error_max_pct has no value") && note.contains("SDFHx1")),
            "{notes:?}"
        );

        // nothing gated
        case.compared.iter_mut().for_each(|row| row.gated = false);
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert_eq!(figure(&found, "launch_error_max_pct"), None);
        assert!(notes.iter().any(|note| note.contains("no path is gated")));
    }

    #[test]
    fn own_figures_take_the_worst_in_either_order() {
        let mut case = ordered_case();
        let rows = [
            own_row("ICGx2_ASAP7_75t_R", "tt", 97e-12, true),
            own_row("ICGx2_ASAP7_75t_R", "ss", 106e-12, true),
            own_row("ICGx2_ASAP7_75t_R", "ff", 95e-12, true),
        ];
        for order in [[0, 1, 2], [2, 1, 0]] {
            case.compared = order.iter().map(|k| rows[*k].clone()).collect();
            let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
            assert!((figure(&found, "own_arrival_error_max_pct").unwrap() - 6.0).abs() < 1e-9, "{order:?} {found:?}");
            assert!((figure(&found, "own_launch_error_max_pct").unwrap() - 4.0).abs() < 1e-9, "{found:?}");
            assert!(notes.is_empty(), "{notes:?}");
        }

        // the worst with a negative sign
        case.compared = vec![rows[0].clone(), own_row("ICGx2_ASAP7_75t_R", "ss", 92e-12, true)];
        let (found, _) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert!((figure(&found, "own_arrival_error_max_pct").unwrap() - 8.0).abs() < 1e-9, "{found:?}");
    }

    #[test]
    fn own_figure_just_past_the_limit_is_its_value() {
        let mut case = ordered_case();
        case.compared = vec![own_row("ICGx2_ASAP7_75t_R", "tt", 110.0001e-12, true)];
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        let value = figure(&found, "own_arrival_error_max_pct").unwrap();
        assert!((value - 10.0001).abs() < 1e-9, "{value}");
        assert!(notes.is_empty(), "{notes:?}");
        assert!(crate::bench::checked(found).is_ok());
    }

    #[test]
    fn own_figures_skip_other_rows_and_say_why_they_are_empty() {
        let mut case = ordered_case();

        // a kit-only row and an ungated own row take no part
        case.compared = vec![
            compared("DFFHQNx2_ASAP7_75t_R", 150e-12, true),
            own_row("ICGx2_ASAP7_75t_R", "tt", 300e-12, false),
            own_row("ICGx2_ASAP7_75t_R", "ss", 103e-12, true),
        ];
        let (found, _) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert!((figure(&found, "own_arrival_error_max_pct").unwrap() - 3.0).abs() < 1e-9, "{found:?}");

        // a gated own row with a delay that is not positive
        case.compared.push(own_row("ICGx2_ASAP7_75t_R", "ff", -1e-12, true));
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert_eq!(figure(&found, "own_arrival_error_max_pct"), None);
        assert!(notes.iter().any(|note| note.contains("own_arrival_error_max_pct has no value") && note.contains("ff 250um")), "{notes:?}");

        // own rows, none gated
        case.compared = vec![own_row("ICGx2_ASAP7_75t_R", "tt", 100e-12, false)];
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert_eq!(figure(&found, "own_cq_error_max_pct"), None);
        assert!(notes.iter().any(|note| note.contains("none of the 1 arcs timed with Abric's Liberty is on a gated path")), "{notes:?}");

        // no own row at all, and the left-out paths named
        case.compared = vec![compared("ICGx2_ASAP7_75t_R", 100e-12, true)];
        case.own.list = PathBuf::from("list.toml");
        case.own.left = own::subset(
            "BUFx24_ASAP7_75t_R",
            "ss",
            &["BUFx24_ASAP7_75t_R".to_string(), "ICGx2_ASAP7_75t_R".to_string()],
            &[crate::liberty::left_out::Entry {
                cell: "ICGx2_ASAP7_75t_R".into(),
                corner: "ss".into(),
                error_pct: Some(12.5),
                item: "arcs".into(),
                run: "test".into(),
            }],
        )
        .1;
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        for (name, _, _) in compare::OWN_FIGURES {
            assert_eq!(figure(&found, name), None);
            assert!(notes.iter().any(|note| note.starts_with(&format!("{name} has no value: no path was timed"))), "{notes:?}");
        }
        assert!(
            notes.iter().any(|note| note.contains("ICGx2_ASAP7_75t_R paths at ss") && note.contains("with an error of 12.5 %")),
            "{notes:?}"
        );
        assert!(notes.iter().any(|note| note.contains("DHLx1_ASAP7_75t_L paths at ss") && note.contains("not characterised yet")));
    }

    #[test]
    fn gated_set_mismatch_counts_both_ways() {
        let mut case = ordered_case();
        let path = |sink: &str| PathName::new("tt", 250e-6, sink);
        case.gating = vec![
            (path("ICGx2_ASAP7_75t_R"), None),
            (path("DFFHQNx2_ASAP7_75t_R"), None),
            (path("DHLx1_ASAP7_75t_L"), Some("slew".into())),
        ];
        case.listed = Some(vec![path("ICGx2_ASAP7_75t_R"), path("DHLx1_ASAP7_75t_L")]);
        let (found, notes) = super::figures(std::slice::from_ref(&case)).unwrap();
        assert_eq!(figure(&found, "gated_set_mismatch"), Some(2.0));
        assert_eq!(notes.iter().filter(|note| note.contains("DFFHQNx2") || note.contains("DHLx1")).count(), 2, "{notes:?}");
        let listed = case.listed.as_mut().unwrap();
        listed.push(path("DFFHQNx2_ASAP7_75t_R"));
        listed.retain(|listed| listed.sink != "DHLx1_ASAP7_75t_L");
        assert_eq!(figure(&super::figures(std::slice::from_ref(&case)).unwrap().0, "gated_set_mismatch"), Some(0.0));
    }

    #[test]
    fn sessions_read_again_are_counted_named_and_said_in_paths_md() {
        let fresh = ordered_case();
        let mut again = ordered_case();
        again.case = "again".into();
        again.read_again = vec!["the transients of an earlier run of paths.sp, read again because paths.inputs holds the same inputs".into()];
        let (found, notes) = super::figures(std::slice::from_ref(&fresh)).unwrap();
        assert_eq!(figure(&found, "sessions_read_again"), Some(0.0));
        assert!(!notes.iter().any(|note| note.contains("read again")));
        for cases in [vec![fresh.clone(), again.clone()], vec![again.clone(), fresh.clone()]] {
            let (found, notes) = super::figures(&cases).unwrap();
            assert_eq!(figure(&found, "sessions_read_again"), Some(1.0));
            assert!(notes.iter().any(|note| note.starts_with("case again: the transients of an earlier run")), "{notes:?}");
        }
        let header = |case: &CaseResult| markdown::write(case, "test", "today").unwrap().lines().nth(2).unwrap().to_string();
        assert!(header(&fresh).contains("from one ngspice session, paths.sp, in 0 s"), "{}", header(&fresh));
        assert!(header(&again).contains("from the transients of an earlier run of paths.sp, read again because paths.inputs"), "{}", header(&again));
    }

    #[test]
    fn a_case_without_a_list_leaves_the_mismatch_with_no_value() {
        let mut listed = ordered_case();
        listed.case = "listed".into();
        listed.gating = vec![(PathName::new("tt", 250e-6, "ICGx2_ASAP7_75t_R"), None)];
        listed.listed = Some(vec![PathName::new("tt", 250e-6, "ICGx2_ASAP7_75t_R")]);
        let mut unlisted = listed.clone();
        unlisted.case = "unlisted".into();
        unlisted.listed = None;

        // alone, and beside a listed case in both orders
        for cases in [vec![unlisted.clone()], vec![listed.clone(), unlisted.clone()], vec![unlisted.clone(), listed.clone()]] {
            let (found, notes) = super::figures(&cases).unwrap();
            assert_eq!(figure(&found, "gated_set_mismatch"), None, "{found:?}");
            assert!(
                notes.iter().any(|note| note == "gated_set_mismatch has no value: case unlisted lists no gated paths ([paths] gated)"),
                "{notes:?}"
            );
        }
        assert_eq!(figure(&super::figures(&[listed]).unwrap().0, "gated_set_mismatch"), Some(0.0));
    }

    #[test]
    fn driver_delays_are_taken_by_process_in_any_order() {
        let ordered = [("tt", 20e-12), ("ss", 30e-12), ("ff", 10e-12)];
        assert_eq!(driver_triples(&result(ordered)).unwrap(), vec![(30e-12, 20e-12, 10e-12)]);
        let shuffled = [("ff", 10e-12), ("tt", 20e-12), ("ss", 30e-12)];
        assert_eq!(driver_triples(&result(shuffled)).unwrap(), vec![(30e-12, 20e-12, 10e-12)]);

        // SS faster than FF gives 0
        let swapped = [("tt", 20e-12), ("ss", 10e-12), ("ff", 30e-12)];
        assert_eq!(findings::corner_order(&driver_triples(&result(swapped)).unwrap()).unwrap(), 0.0);

        // a corner missing fails
        let mut missing = result(ordered);
        missing.rows.truncate(2);
        assert!(driver_triples(&missing).is_err());
    }
}
