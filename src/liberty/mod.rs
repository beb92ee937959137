// -----------------------------------------------------------------------------
// liberty : clock-cell Liberty characterised in ngspice
// -----------------------------------------------------------------------------

pub mod arcs;
pub mod cells;
pub mod constraint;
pub mod files;
pub mod function;
pub mod grid;
pub mod held;
pub mod left_out;
pub mod model;
pub mod read;
pub mod runs;
pub mod write;

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use rayon::prelude::*;

use crate::error::{Error, Result};
use crate::spice::card::{self, Corner};
use crate::spice::prepare;
use crate::spice::run::{LIMITS, kit_library_path};
use crate::tech::liberty::{self as kit, Library as KitLibrary};
use arcs::Setup;
use cells::Definition;
use files::{HELD, KIT, LIB, SAMPLE, file_name, library_name};
use model::{Cell, Conditions, Direction, Ff, Library, Pin, Sense, Table, Timing, TimingType};

/// Integration method and maximum step of every characterisation run, with the chgtol and
/// trtol of decks/liberty_arc.sp. The path bench's 3 ps trapezoidal step stopped with
/// "Timestep too small" on NAND2xp5 at FF (5.6 ps, 0.405 fF), and so did gear at 1 ps and the
/// default chgtol on ICGx2's enable setup searches near the boundary.
pub const METHOD: &str = "gear";
pub const STEP: f64 = 5e-12;

/// Which groups of a cell one characterisation writes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    Whole,
    /// the four tables of the arc from `related` to `output`
    Arc { related: &'static str, output: &'static str },
    /// one table of a setup or hold check: rise_constraint for the data rising
    Check { pin: &'static str, timing_type: TimingType, rising: bool },
}

impl Part {
    pub fn describe(&self) -> String {
        match self {
            Part::Whole => "every group".into(),
            Part::Arc { related, output } => format!("the {related} to {output} tables"),
            Part::Check { pin, timing_type, rising } => {
                format!("{pin}'s {} {}", timing_type.word(), if *rising { "rise_constraint" } else { "fall_constraint" })
            }
        }
    }
}

/// One group of the CI sample.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sampled {
    pub cell: &'static str,
    pub part: Part,
    /// corner names, empty for every corner
    pub corners: &'static [&'static str],
}

/// The fixed CI sample, written afresh by `abric liberty --sample`.
pub const CI_SAMPLE: [Sampled; 4] = [
    Sampled { cell: "BUFx24_ASAP7_75t_R", part: Part::Whole, corners: &[] },
    Sampled { cell: "ICGx2_ASAP7_75t_R", part: Part::Arc { related: "CLK", output: "GCLK" }, corners: &[] },
    Sampled { cell: "DFFHQNx2_ASAP7_75t_R", part: Part::Arc { related: "CLK", output: "QN" }, corners: &[] },
    Sampled { cell: "ICGx2_ASAP7_75t_R", part: Part::Check { pin: "ENA", timing_type: TimingType::SetupRising, rising: true }, corners: &["tt"] },
];

// kit files

/// The cell's area in um2, from the SIZE of its MACRO in the kit's cell LEF.
pub fn area(cell: &str) -> Result<f64> {
    let suffix = cell.rsplit_once('_').map(|(_, suffix)| suffix).unwrap_or_default();
    let folder = crate::tech::flow_home()?.join("platforms").join(KIT).join("lef");
    let stem = format!("asap7sc7p5t_28_{suffix}_1x_");
    let entries = std::fs::read_dir(&folder).map_err(|cause| Error::io(&folder, cause))?;
    let mut files: Vec<PathBuf> = entries
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.file_name().is_some_and(|name| name.to_string_lossy().starts_with(&stem) && name.to_string_lossy().ends_with(".lef")))
        .collect();
    files.sort();
    let [file] = files.as_slice() else {
        return Err(Error::Tech(format!("{} files {stem}*.lef in {}, not one", files.len(), folder.display())));
    };
    let text = std::fs::read_to_string(file).map_err(|cause| Error::io(file, cause))?;
    lef_area(&text, cell).ok_or_else(|| Error::Tech(format!("{} has no MACRO {cell} with a SIZE", file.display())))
}

/// The SIZE of MACRO `cell` in LEF text, as an area.
pub fn lef_area(text: &str, cell: &str) -> Option<f64> {
    let start = text.lines().position(|line| line.split_whitespace().collect::<Vec<_>>() == ["MACRO", cell])?;
    for line in text.lines().skip(start + 1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["SIZE", width, "BY", height, ..] => return Some(width.parse::<f64>().ok()? * height.trim_end_matches(';').parse::<f64>().ok()?),
            ["END", name] if *name == cell => return None,
            _ => {}
        }
    }
    None
}

// one cell at one corner

/// Counts of one characterised table, for the progress lines and the datasheet.
#[derive(Debug, Clone, PartialEq)]
pub struct Tally {
    pub table: String,
    pub points: usize,
    pub runs: usize,
    pub seconds: f64,
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub cell: Cell,
    pub tallies: Vec<Tally>,
    pub notes: Vec<String>,
    pub seconds: f64,
}

/// The setup of `cell` at `corner`, its prepared netlist in `netlists`, its runs under `runs`.
pub fn setup_for(cell: &'static Definition, corner: &Corner, netlists: &Path, runs: &Path) -> Result<Setup> {
    let netlist = netlists.join(format!("{}.sp", cell.name));
    let text = std::fs::read_to_string(&netlist).map_err(|cause| Error::io(&netlist, cause))?;
    let ports = text
        .lines()
        .find_map(|line| line.strip_prefix(&format!(".subckt {} ", cell.name)))
        .map(|rest| rest.split_whitespace().map(str::to_string).collect::<Vec<_>>())
        .ok_or_else(|| Error::Spice(format!("{} has no .subckt {}", netlist.display(), cell.name)))?;
    let absolute = |path: &Path| std::fs::canonicalize(path).map_err(|cause| Error::io(path, cause));
    Ok(Setup {
        cell,
        corner: corner.clone(),
        card: card::kit_card(&corner.process)?,
        netlist: absolute(&netlist)?,
        ports,
        generator: format!("abric {} liberty", env!("CARGO_PKG_VERSION")),
        method: METHOD.into(),
        step: STEP,
        runs: runs.to_path_buf(),
    })
}

fn say(progress: bool, setup: &Setup, line: String) {
    if progress {
        eprintln!("liberty {}/{}: {line}", setup.cell.name, setup.corner.name);
    }
}

fn arc_timing(arc: &cells::Arc, tables: &arcs::ArcTables) -> Timing {
    let [cell_rise, cell_fall, rise_transition, fall_transition] = tables.tables.clone();
    let (timing_type, sense) = match arc.edge {
        None => (TimingType::Combinational, arc.sense),
        Some(edge) => (if edge.rising { TimingType::RisingEdge } else { TimingType::FallingEdge }, Sense::NonUnate),
    };
    Timing {
        related_pin: arc.related.into(),
        timing_type,
        sense: Some(sense),
        when: arc.when.map(str::to_string),
        tables: vec![
            ("cell_rise".into(), cell_rise),
            ("rise_transition".into(), rise_transition),
            ("cell_fall".into(), cell_fall),
            ("fall_transition".into(), fall_transition),
        ],
    }
}

/// Grid points of the probe that picks a check's slowest side state: the first, middle and
/// last points of the diagonal.
pub fn probe_points(count_1: usize, count_2: usize) -> Vec<(usize, usize)> {
    let mut points: Vec<(usize, usize)> = [0, 1, 2].iter().map(|k| (k * count_1.saturating_sub(1) / 2, k * count_2.saturating_sub(1) / 2)).collect();
    points.dedup();
    points
}

/// The side states a check's whole table runs at: the state that is slowest at every probe
/// point, or every state where none is. `probes` holds each state's values at the probe
/// points, and a state within `resolution` of the slowest value counts as slowest, since the
/// search does not tell such values apart.
pub fn chosen_states(probes: &[Vec<f64>], resolution: f64) -> Vec<usize> {
    let points = probes.first().map_or(0, Vec::len);
    let slowest = |point: usize| probes.iter().map(|values| values[point]).fold(f64::NEG_INFINITY, f64::max);
    let candidates: Vec<usize> = (0..probes.len()).filter(|s| (0..points).all(|point| probes[*s][point] >= slowest(point) - resolution)).collect();
    let total = |s: &usize| probes[*s].iter().sum::<f64>();
    match candidates.iter().max_by(|a, b| total(a).total_cmp(&total(b))) {
        Some(chosen) => vec![*chosen],
        None => (0..probes.len()).collect(),
    }
}

/// The searched table of one check and data edge, every grid point of the kit's axes, each
/// value the largest over the side states run there.
fn check_table(setup: &Setup, check: &cells::Check, rising: bool, kit_library: &KitLibrary, arc_kit: &grid::KitArc, progress: bool) -> Result<(Table, Tally)> {
    let started = Instant::now();
    let kind = if rising { "rise_constraint" } else { "fall_constraint" };
    let guide = grid::kit_constraint(kit_library, setup.cell.name, check.pin, check.related, check.timing_type.word(), kind)?;
    if guide.index_2.is_empty() {
        return Err(Error::Tech(format!("the kit's {} {} {kind} of {} has no index_2 of the related pin", check.pin, check.timing_type.word(), setup.cell.name)));
    }
    let search = |s: usize, (i, j): (usize, usize)| {
        let label = format!("{}_{}_{}_s{s}_{i}_{j}", check.pin, check.timing_type.word(), kind);
        constraint::search_check(setup, check, check.sides[s], rising, guide.index_1[i], guide.index_2[j], guide.values[i][j], arc_kit, &label)
    };
    let mut found: HashMap<(usize, (usize, usize)), constraint::Found> = HashMap::new();

    // slowest side state by probe
    let mut states: Vec<usize> = vec![0];
    let mut probed = String::new();
    if check.sides.len() > 1 {
        let probes = probe_points(guide.index_1.len(), guide.index_2.len());
        let jobs: Vec<(usize, (usize, usize))> = (0..check.sides.len()).flat_map(|s| probes.iter().map(move |point| (s, *point))).collect();
        let results: Vec<Result<constraint::Found>> = jobs.par_iter().map(|&(s, point)| search(s, point)).collect();
        for (job, result) in jobs.iter().zip(results) {
            found.insert(*job, result?);
        }
        let values: Vec<Vec<f64>> = (0..check.sides.len()).map(|s| probes.iter().map(|point| found[&(s, *point)].value).collect()).collect();
        states = chosen_states(&values, constraint::RESOLUTION);
        let names: Vec<String> = states.iter().map(|s| cells::spelled(check.sides[*s])).collect();
        probed = format!(", at {} by a probe of {} points", names.join(" and "), probes.len());
    }

    // whole table
    let points: Vec<(usize, usize)> = (0..guide.index_1.len()).flat_map(|i| (0..guide.index_2.len()).map(move |j| (i, j))).collect();
    let jobs: Vec<(usize, (usize, usize))> = states.iter().flat_map(|s| points.iter().map(move |point| (*s, *point))).filter(|job| !found.contains_key(job)).collect();
    let results: Vec<Result<constraint::Found>> = jobs.par_iter().map(|&(s, point)| search(s, point)).collect();
    for (job, result) in jobs.iter().zip(results) {
        found.insert(*job, result?);
    }
    let mut table = Table::empty(&guide.index_1, &guide.index_2);
    for &(i, j) in &points {
        table.values[i][j] = states.iter().map(|s| found[&(*s, (i, j))].value).fold(f64::NEG_INFINITY, f64::max);
    }
    let runs: usize = found.values().map(|one| one.runs).sum();
    let name = format!("{} {} {kind}", check.pin, check.timing_type.word());
    let tally = Tally { table: name.clone(), points: points.len(), runs, seconds: started.elapsed().as_secs_f64() };
    say(progress, setup, format!("{name}{probed}, {} points in {runs} ngspice runs ({:.2} a point), {:.0} s", tally.points, runs as f64 / tally.points as f64, tally.seconds));
    Ok((table, tally))
}

fn pulse_table(setup: &Setup, pulse: &cells::PulseWidth, high: bool, kit_library: &KitLibrary, arc_kit: &grid::KitArc, progress: bool) -> Result<(Table, Tally)> {
    let started = Instant::now();
    let kind = if high { "rise_constraint" } else { "fall_constraint" };
    let guide = grid::kit_constraint(kit_library, setup.cell.name, pulse.pin, pulse.pin, "min_pulse_width", kind)?;
    let found: Vec<Result<constraint::Found>> = guide
        .index_1
        .par_iter()
        .enumerate()
        .map(|(i, &transition)| constraint::search_pulse(setup, pulse, high, transition, guide.values[i][0], arc_kit, &format!("{}_pulse_{kind}_{i}", pulse.pin)))
        .collect();
    let mut table = Table::empty(&guide.index_1, &[]);
    let mut runs = 0;
    for (i, found) in found.into_iter().enumerate() {
        let found = found?;
        table.values[i][0] = found.value;
        runs += found.runs;
    }
    let name = format!("{} min_pulse_width {kind}", pulse.pin);
    let tally = Tally { table: name.clone(), points: guide.index_1.len(), runs, seconds: started.elapsed().as_secs_f64() };
    say(progress, setup, format!("{name}, {} points in {runs} ngspice runs ({:.2} a point), {:.0} s", tally.points, runs as f64 / tally.points as f64, tally.seconds));
    Ok((table, tally))
}

/// The groups of `part` of one cell at one corner. Groups outside the part are left out of the
/// returned cell, whose pins are all present. With `base`, the committed cell, each arc runs on
/// the grid that the base holds and adds no point.
pub fn characterise(setup: &Setup, part: Part, base: Option<&Cell>, progress: bool) -> Result<Outcome> {
    let started = Instant::now();
    let definition = setup.cell;
    let kit_path = kit_library_path(definition.name, &setup.corner.process)?;
    let kit_library = kit::read(&kit_path)?;
    let mut tallies = Vec::new();
    let mut notes = Vec::new();
    say(progress, setup, format!("{} from {}", part.describe(), setup.netlist.display()));

    // arcs, each on the kit's grid of that arc
    let mut kits: HashMap<(&str, &str), grid::KitArc> = HashMap::new();
    for arc in definition.arcs {
        kits.insert((arc.related, arc.output), grid::kit_arc(&kit_library, definition.name, arc.output, arc.related)?);
    }
    let first_kit = &kits[&(definition.arcs[0].related, definition.arcs[0].output)];
    let mut timings: Vec<(&str, Timing)> = Vec::new();
    for arc in definition.arcs {
        let wanted = match part {
            Part::Whole => true,
            Part::Arc { related, output } => related == arc.related && output == arc.output,
            Part::Check { .. } => false,
        };
        if !wanted {
            continue;
        }
        let arc_started = Instant::now();
        let committed = base
            .and_then(|cell| cell.pin(arc.output))
            .and_then(|pin| pin.timings.iter().find(|timing| timing.related_pin == arc.related && timing.timing_type.is_delay()))
            .and_then(|timing| timing.table("cell_rise"));
        if base.is_some() && committed.is_none() {
            return Err(Error::Bench(format!("the committed {} has no {} to {} arc to take its grid from", definition.name, arc.related, arc.output)));
        }
        let fixed = committed.map(|table| (table.index_1.as_slice(), table.index_2.as_slice()));
        let tables = arcs::characterise(setup, arc, &kits[&(arc.related, arc.output)], fixed)?;
        let seconds = arc_started.elapsed().as_secs_f64();
        say(
            progress,
            setup,
            format!(
                "{} to {}, {} by {} points ({} and {} added) in {} ngspice runs, {:.0} s",
                arc.related,
                arc.output,
                tables.tables[0].index_1.len(),
                tables.tables[0].index_2.len(),
                tables.added.0,
                tables.added.1,
                tables.runs,
                seconds
            ),
        );
        tallies.push(Tally {
            table: format!("{} to {}", arc.related, arc.output),
            points: tables.tables[0].index_1.len() * tables.tables[0].index_2.len(),
            runs: tables.runs,
            seconds,
        });
        notes.extend(tables.notes.iter().cloned());
        timings.push((arc.output, arc_timing(arc, &tables)));
    }

    // checks, the rising data edge then the falling one
    let mut checks: Vec<(&str, Timing)> = Vec::new();
    for check in definition.checks {
        let mut tables = Vec::new();
        for rising in [true, false] {
            let wanted = match part {
                Part::Whole => true,
                Part::Check { pin, timing_type, rising: edge } => pin == check.pin && timing_type == check.timing_type && edge == rising,
                Part::Arc { .. } => false,
            };
            if wanted {
                let (table, tally) = check_table(setup, check, rising, &kit_library, first_kit, progress)?;
                tallies.push(tally);
                tables.push((if rising { "rise_constraint" } else { "fall_constraint" }.to_string(), table));
            }
        }
        if !tables.is_empty() {
            checks.push((check.pin, Timing { related_pin: check.related.into(), timing_type: check.timing_type, sense: None, when: check.when.map(str::to_string), tables }));
        }
    }
    if let (Some(pulse), Part::Whole) = (&definition.pulse_width, part) {
        let mut tables = Vec::new();
        for high in [true, false].into_iter().filter(|high| *high || pulse.low) {
            let (table, tally) = pulse_table(setup, pulse, high, &kit_library, first_kit, progress)?;
            tallies.push(tally);
            tables.push((if high { "rise_constraint" } else { "fall_constraint" }.to_string(), table));
        }
        checks.push((pulse.pin, Timing { related_pin: pulse.pin.into(), timing_type: TimingType::MinPulseWidth, sense: None, when: pulse.when.map(str::to_string), tables }));
    }

    // pins, inputs with their capacitance, then the internal node, then the outputs
    let mut pins = Vec::new();
    for input in definition.inputs {
        let capacitance = if part == Part::Whole {
            let output = definition.outputs[0].name;
            Some(arcs::capacitance(setup, input, output, first_kit.index_2()[0], first_kit)?)
        } else {
            None
        };
        let mut flags = Vec::new();
        if definition.is_gate() {
            let flag = match *input {
                "CLK" => vec![("clock", "true"), ("clock_gate_clock_pin", "true")],
                "ENA" => vec![("clock_gate_enable_pin", "true")],
                _ => vec![("clock_gate_test_pin", "true")],
            };
            flags = flag.into_iter().map(|(name, value)| (name.to_string(), value.to_string())).collect();
        }
        if definition.arcs.iter().any(|arc| arc.edge.is_some() && arc.related == *input) {
            flags.push(("clock".to_string(), "true".to_string()));
        }
        pins.push(Pin {
            name: input.to_string(),
            direction: Direction::Input,
            capacitance,
            function: None,
            flags,
            timings: checks.iter().filter(|(pin, _)| pin == input).map(|(_, timing)| timing.clone()).collect(),
        });
    }
    if let Some((_, _, internal, _)) = definition.gating {
        pins.push(Pin { name: internal.into(), direction: Direction::Internal, capacitance: None, function: None, flags: Vec::new(), timings: Vec::new() });
    }
    for output in definition.outputs {
        let flags = if definition.is_gate() { vec![("clock_gate_out_pin".to_string(), "true".to_string())] } else { Vec::new() };
        pins.push(Pin {
            name: output.name.into(),
            direction: Direction::Output,
            capacitance: None,
            function: Some(output.function.into()),
            flags,
            timings: timings.iter().filter(|(pin, _)| *pin == output.name).map(|(_, timing)| timing.clone()).collect(),
        });
    }
    let cell = Cell {
        name: definition.name.into(),
        area: area(definition.name)?,
        gating: definition.gating.map(|(kind, _, _, _)| kind.to_string()),
        statetable: definition.gating.map(|(_, inputs, internal, rows)| (inputs.to_string(), internal.to_string(), rows.to_string())),
        ff: definition.register.map(|register| Ff {
            storage: register.storage,
            state: register.state.into(),
            inverse: register.inverse.into(),
            clocked_on: register.clocked_on.into(),
            next_state: register.next_state.into(),
        }),
        pins,
    };
    let seconds = started.elapsed().as_secs_f64();
    say(progress, setup, format!("done in {seconds:.0} s"));
    Ok(Outcome { cell, tallies, notes, seconds })
}

/// `base` with the groups of `part` taken from `fresh`.
pub fn merge(base: &mut Cell, fresh: &Cell, part: Part) -> Result<()> {
    let name = base.name.clone();
    let missing = |what: String| Error::Bench(format!("cell {name}: {what} to take the fresh groups into"));
    match part {
        Part::Whole => *base = fresh.clone(),
        Part::Arc { related, output } => {
            let source = fresh
                .pin(output)
                .and_then(|pin| pin.timings.iter().find(|timing| timing.related_pin == related && timing.timing_type.is_delay()))
                .ok_or_else(|| missing(format!("no fresh {related} to {output} arc")))?;
            let pin = base.pin_mut(output).ok_or_else(|| missing(format!("no pin {output}")))?;
            let target = pin
                .timings
                .iter_mut()
                .find(|timing| timing.related_pin == related && timing.timing_type.is_delay())
                .ok_or_else(|| missing(format!("no {related} to {output} arc")))?;
            target.tables = source.tables.clone();
        }
        Part::Check { pin, timing_type, rising } => {
            let kind = if rising { "rise_constraint" } else { "fall_constraint" };
            let source = fresh
                .pin(pin)
                .and_then(|found| found.timings.iter().find(|timing| timing.timing_type == timing_type))
                .and_then(|timing| timing.table(kind))
                .ok_or_else(|| missing(format!("no fresh {pin} {} {kind}", timing_type.word())))?
                .clone();
            let target = base
                .pin_mut(pin)
                .and_then(|found| found.timings.iter_mut().find(|timing| timing.timing_type == timing_type))
                .and_then(|timing| timing.table_mut(kind))
                .ok_or_else(|| missing(format!("no {pin} {} {kind}", timing_type.word())))?;
            *target = source;
        }
    }
    Ok(())
}

// libraries

/// The commit of the working tree, and whether it has changes that are not committed.
pub fn commit() -> String {
    let run = |arguments: &[&str]| std::process::Command::new("git").args(arguments).output().ok().filter(|output| output.status.success());
    let hash = run(&["rev-parse", "HEAD"]).map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string());
    let dirty = run(&["status", "--porcelain", "--untracked-files=no"]).is_some_and(|output| !output.stdout.is_empty());
    match hash {
        Some(hash) if dirty => format!("{hash}, with changes not committed"),
        Some(hash) => hash,
        None => "unknown (no git work tree)".into(),
    }
}

pub fn conditions(corner: &Corner) -> Conditions {
    Conditions { corner: corner.name.clone(), process: corner.process.clone(), voltage: corner.vdd, temperature: corner.temp }
}

fn header(corner: &Corner, command: &str, commit: &str, extra: &[String]) -> Vec<String> {
    let mut lines = vec![
        format!("Generated by abric {} liberty; not to be edited by hand.", env!("CARGO_PKG_VERSION")),
        format!("Command: {command}"),
        format!("Commit: {commit}, when the run started"),
        format!(
            "Characterised in ngspice from the kit's cell netlists with 7nm_{}.pm at {} V and {} C,",
            corner.process.to_uppercase(),
            corner.vdd,
            corner.temp
        ),
        "straight input ramps, delays at 50 % and transitions from 10 to 90 % of the supply.".into(),
        "Index points are the kit's, plus the mid-points that a 2 % miss of bilinear interpolation asked for.".into(),
    ];
    lines.extend(extra.iter().cloned());
    lines
}

fn write_library(folder: &Path, library: &Library) -> Result<PathBuf> {
    std::fs::create_dir_all(folder).map_err(|cause| Error::io(folder, cause))?;
    let path = folder.join(format!("{}.lib", library.name));
    std::fs::write(&path, write::text(library)?).map_err(|cause| Error::io(&path, cause))?;
    Ok(path)
}

/// The tallies and notes of one cell at one corner.
#[derive(Debug, Clone)]
pub struct Ran {
    pub cell: String,
    pub corner: String,
    pub tallies: Vec<Tally>,
    pub notes: Vec<String>,
    pub seconds: f64,
}

/// What a command run of `abric liberty` wrote and measured.
#[derive(Debug, Default)]
pub struct Summary {
    pub written: Vec<PathBuf>,
    /// (cell, corner, why) of each cell and corner that could not be characterised
    pub failed: Vec<(String, String, String)>,
    pub outcomes: Vec<Ran>,
    pub seconds: f64,
}

/// Prepared netlists of `cells`, devices naming the kit card's models.
pub fn prepare_cells(cells: &[&Definition]) -> Result<PathBuf> {
    let folder = arcs::cells_folder();
    let names: Vec<&str> = cells.iter().map(|cell| cell.name).collect();
    prepare::write(&folder, &names, prepare::Models::Kit)?;
    Ok(folder)
}

/// Options of one `abric liberty` run.
#[derive(Debug, Clone)]
pub struct Options {
    /// the signoff limits file that holds the corners
    pub limits: PathBuf,
    pub left_out: PathBuf,
    /// folder of the written libraries (lib), of the held ones, and of the sample (build/lib)
    pub lib: PathBuf,
    pub held: PathBuf,
    pub sample: PathBuf,
    pub runs: PathBuf,
    /// corners to characterise, every corner of the limits when empty
    pub corners: Vec<String>,
    pub command: String,
    /// the commit of the tree when the run started
    pub commit: String,
    pub progress: bool,
}

/// The corners of the limits that `options` asks for; a name the limits do not hold is an error.
pub fn chosen_corners(options: &Options) -> Result<Vec<Corner>> {
    let corners = card::corners(&options.limits)?;
    for name in &options.corners {
        if !corners.iter().any(|corner| &corner.name == name) {
            let known: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            return Err(Error::Bench(format!("corner {name} is not one of {} ({})", options.limits.display(), known.join(", "))));
        }
    }
    Ok(corners.into_iter().filter(|corner| options.corners.is_empty() || options.corners.contains(&corner.name)).collect())
}

impl Default for Options {
    fn default() -> Self {
        Options {
            limits: PathBuf::from(LIMITS),
            left_out: PathBuf::from(left_out::FILE),
            lib: PathBuf::from(LIB),
            held: PathBuf::from(HELD),
            sample: PathBuf::from(SAMPLE),
            runs: runs::runs_folder(),
            corners: Vec::new(),
            command: "abric liberty".into(),
            commit: commit(),
            progress: true,
        }
    }
}

/// Characterises every cell at every corner: lib/ for the cells that are not left out,
/// lib/held/ for those that are. A cell and corner that cannot be characterised is written
/// nowhere and is added to lib/left_out.toml with its reason.
pub fn characterise_all(options: &Options, only: Option<&[&str]>) -> Result<Summary> {
    let started = Instant::now();
    let corners = chosen_corners(options)?;
    let mut entries = left_out::read(&options.left_out)?;
    let definitions: Vec<&'static Definition> = match only {
        None => cells::CELLS.iter().collect(),
        Some(names) => names.iter().map(|name| cells::definition(name)).collect::<Result<Vec<_>>>()?,
    };
    for definition in &definitions {
        for corner in &corners {
            kit_library_path(definition.name, &corner.process)?;
        }
    }
    let netlists = prepare_cells(&definitions)?;
    let jobs: Vec<(&'static Definition, &Corner)> = corners.iter().flat_map(|corner| definitions.iter().map(move |cell| (*cell, corner))).collect();
    if options.progress {
        eprintln!("liberty: {} cells at {} corners, {} cells and corners side by side", definitions.len(), corners.len(), jobs.len());
    }
    let finished = std::sync::atomic::AtomicUsize::new(0);
    let results: Vec<(&Definition, &Corner, Result<Outcome>)> = jobs
        .par_iter()
        .map(|&(cell, corner)| {
            let outcome = setup_for(cell, corner, &netlists, &options.runs).and_then(|setup| characterise(&setup, Part::Whole, None, options.progress));
            let count = finished.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
            if options.progress {
                let state = if outcome.is_ok() { "done" } else { "failed" };
                eprintln!("liberty: {count} of {} cells and corners finished, {}/{} {state} after {:.0} s", jobs.len(), cell.name, corner.name, started.elapsed().as_secs_f64());
            }
            (cell, corner, outcome)
        })
        .collect();

    let mut summary = Summary::default();
    let run = format!("{} at commit {}", options.command, options.commit);
    let mut fresh: HashMap<(String, String), Cell> = HashMap::new();
    for (cell, corner, outcome) in results {
        match outcome {
            Ok(outcome) => {
                summary.outcomes.push(Ran { cell: cell.name.into(), corner: corner.name.clone(), tallies: outcome.tallies, notes: outcome.notes, seconds: outcome.seconds });
                fresh.insert((cell.name.into(), corner.name.clone()), outcome.cell);
            }
            Err(error) => {
                eprintln!("liberty {}/{}: left out, {error}", cell.name, corner.name);
                summary.failed.push((cell.name.into(), corner.name.clone(), error.to_string()));
                entries.retain(|entry| !(entry.cell == cell.name && entry.corner == corner.name));
                entries.push(left_out::Entry { cell: cell.name.into(), corner: corner.name.clone(), error_pct: None, item: format!("no Liberty: {error}"), run: run.clone() });
            }
        }
    }

    // a run of some cells keeps the others as lib/ holds them
    let mut cells_at: Vec<Vec<Cell>> = Vec::new();
    for corner in &corners {
        let committed = options.lib.join(file_name(&corner.name));
        let held_file = options.held.join(file_name(&corner.name));
        let mut old: Vec<Cell> = Vec::new();
        for file in [&committed, &held_file] {
            if only.is_some() && file.exists() {
                old.extend(read::read(file, &corner.name, &corner.process)?.cells);
            }
        }
        let mut found = Vec::new();
        for definition in cells::CELLS.iter() {
            let key = (definition.name.to_string(), corner.name.clone());
            let cell = fresh.remove(&key).or_else(|| old.iter().find(|cell| cell.name == definition.name).cloned());
            found.extend(cell);
        }
        cells_at.push(found);
    }
    write_all(options, &corners, &cells_at, &entries, only, &mut summary)?;

    // left-out cells judged again; one that passes returns to lib/
    let listed = entries.iter().any(|entry| entry.error_pct.is_some() || cells_at.iter().flatten().any(|cell| cell.name == entry.cell));
    if listed {
        let held_cells = held_names(&entries);
        let configuration = PathBuf::from(held::CONFIGURATION);
        std::fs::write(&configuration, held::configuration(&corners, &options.held, &held_cells)).map_err(|cause| Error::io(&configuration, cause))?;
        let judged: Vec<&left_out::Entry> = entries
            .iter()
            .filter(|entry| {
                let k = corners.iter().position(|corner| corner.name == entry.corner);
                k.is_some_and(|k| cells_at[k].iter().any(|cell| cell.name == entry.cell))
            })
            .collect();
        let owned: Vec<left_out::Entry> = judged.iter().map(|entry| (*entry).clone()).collect();
        let verdicts = held::judge(&configuration, &owned)?;
        let run = format!("signoff run {} after {}", held::CONFIGURATION, run);
        let mut report = Vec::new();
        for verdict in verdicts {
            let Some(entry) = entries.iter_mut().find(|entry| entry.cell == verdict.held.cell && entry.corner == verdict.held.corner) else { continue };
            entry.error_pct = Some(verdict.held.error_pct);
            entry.item = verdict.held.item.clone();
            entry.run = run.clone();
            if options.progress {
                let state = if verdict.passed { "passes and returns to lib/" } else { "still misses" };
                eprintln!("liberty {}/{}: {state}, worst error {} % ({})", entry.cell, entry.corner, entry.error_pct.unwrap_or(f64::NAN), entry.item);
            }
            if !verdict.passed {
                report.push(verdict.held);
            } else {
                entry.run = String::new();
            }
        }
        entries.retain(|entry| !entry.run.is_empty());
        let report_path = options.held.join("report.toml");
        std::fs::create_dir_all(&options.held).map_err(|cause| Error::io(&options.held, cause))?;
        std::fs::write(&report_path, held::report_text(&report, &run)).map_err(|cause| Error::io(&report_path, cause))?;
        summary.written.clear();
        write_all(options, &corners, &cells_at, &entries, only, &mut summary)?;
        if held_names(&entries).is_empty() {
            remove_held(options)?;
        }
    } else {
        remove_held(options)?;
    }
    std::fs::write(&options.left_out, left_out::text(&entries)).map_err(|cause| Error::io(&options.left_out, cause))?;
    summary.seconds = started.elapsed().as_secs_f64();
    Ok(summary)
}

/// Cells listed at any corner, in the order of the library.
fn held_names(entries: &[left_out::Entry]) -> Vec<String> {
    cells::CELLS.iter().filter(|cell| entries.iter().any(|entry| entry.cell == cell.name)).map(|cell| cell.name.to_string()).collect()
}

/// The held configuration, report and libraries, once nothing is left out.
fn remove_held(options: &Options) -> Result<()> {
    let configuration = PathBuf::from(held::CONFIGURATION);
    if configuration.exists() {
        std::fs::remove_file(&configuration).map_err(|cause| Error::io(&configuration, cause))?;
    }
    if options.held.exists() {
        std::fs::remove_dir_all(&options.held).map_err(|cause| Error::io(&options.held, cause))?;
    }
    Ok(())
}

/// lib/ without the left-out cells of each corner, and lib/held/ with every cell listed at any
/// corner, so that the held configuration judges each listed cell at every corner.
fn write_all(options: &Options, corners: &[Corner], cells_at: &[Vec<Cell>], entries: &[left_out::Entry], only: Option<&[&str]>, summary: &mut Summary) -> Result<()> {
    let listed = held_names(entries);
    let kept = match only {
        Some(names) => vec![format!("Only {} characterised by this run; every other cell is taken unchanged from the file it replaced.", names.join(", "))],
        None => Vec::new(),
    };
    for (corner, found) in corners.iter().zip(cells_at) {
        let written = Library {
            name: library_name(&corner.name),
            conditions: conditions(corner),
            header: header(corner, &options.command, &options.commit, &kept),
            cells: found.iter().filter(|cell| !left_out::is_left_out(entries, &cell.name, &corner.name)).cloned().collect(),
        };
        summary.written.push(write_library(&options.lib, &written)?);
        if !listed.is_empty() {
            let mut notes = kept.clone();
            notes.push("Cells listed in lib/left_out.toml, held out of lib/ and judged by signoff/held.toml.".into());
            let held = Library {
                header: header(corner, &options.command, &options.commit, &notes),
                cells: found.iter().filter(|cell| listed.contains(&cell.name)).cloned().collect(),
                ..written.clone()
            };
            summary.written.push(write_library(&options.held, &held)?);
        }
    }
    Ok(())
}

/// The groups of CI_SAMPLE of the cells `only` names, or every group; a named cell with no
/// group in the sample is an error.
pub fn sampled_groups(only: Option<&[&str]>) -> Result<Vec<Sampled>> {
    let Some(names) = only else { return Ok(CI_SAMPLE.to_vec()) };
    for name in names {
        cells::definition(name)?;
        if !CI_SAMPLE.iter().any(|sampled| sampled.cell == *name) {
            let sampled: Vec<&str> = CI_SAMPLE.iter().map(|sampled| sampled.cell).collect();
            return Err(Error::Bench(format!("cell {name} has no group in the CI sample ({})", sampled.join(", "))));
        }
    }
    Ok(CI_SAMPLE.iter().filter(|sampled| names.contains(&sampled.cell)).copied().collect())
}

/// The CI sample: the groups of CI_SAMPLE characterised afresh, every other group taken from
/// lib/ unchanged, one library a corner in build/lib/. Cells left out at a corner are skipped,
/// and with `only` or the options' corners the sample is narrowed to those cells and corners.
pub fn sample(options: &Options, only: Option<&[&str]>) -> Result<Summary> {
    let started = Instant::now();
    let corners = card::corners(&options.limits)?;
    let entries = left_out::read(&options.left_out)?;
    let chosen = sampled_groups(only)?;
    let asked: Vec<String> = chosen_corners(options)?.into_iter().map(|corner| corner.name).collect();
    let definitions: Vec<&'static Definition> = {
        let mut found: Vec<&'static Definition> = Vec::new();
        for sampled in &chosen {
            let definition = cells::definition(sampled.cell)?;
            if !found.iter().any(|known| known.name == definition.name) {
                found.push(definition);
            }
        }
        found
    };
    let netlists = prepare_cells(&definitions)?;
    let mut bases = Vec::new();
    for corner in &corners {
        let path = options.lib.join(file_name(&corner.name));
        if !path.exists() {
            return Err(Error::Bench(format!("{} is missing; the sample takes every group it does not write from it, so run abric liberty first", path.display())));
        }
        bases.push(read::read(&path, &corner.name, &corner.process)?);
    }

    let jobs: Vec<(Sampled, &Corner)> = corners
        .iter()
        .flat_map(|corner| chosen.iter().filter(|sampled| sampled.corners.is_empty() || sampled.corners.contains(&corner.name.as_str())).map(move |sampled| (*sampled, corner)))
        .filter(|(sampled, corner)| asked.contains(&corner.name) && !left_out::is_left_out(&entries, sampled.cell, &corner.name))
        .collect();
    let outcomes: Vec<Result<Outcome>> = jobs
        .par_iter()
        .map(|(sampled, corner)| {
            let definition = cells::definition(sampled.cell)?;
            let setup = setup_for(definition, corner, &netlists, &options.runs)?;
            let k = corners.iter().position(|known| known.name == corner.name).expect("a corner of the list");
            characterise(&setup, sampled.part, bases[k].cell(sampled.cell), options.progress)
        })
        .collect();

    let mut summary = Summary::default();
    let mut done: Vec<Vec<String>> = vec![Vec::new(); corners.len()];
    for ((sampled, corner), outcome) in jobs.iter().zip(outcomes) {
        let k = corners.iter().position(|known| known.name == corner.name).expect("a corner of the list");
        match outcome {
            Ok(outcome) => {
                let base = &mut bases[k];
                match base.cell_mut(sampled.cell) {
                    Some(cell) => merge(cell, &outcome.cell, sampled.part)?,
                    None if sampled.part == Part::Whole => base.cells.push(outcome.cell.clone()),
                    None => return Err(Error::Bench(format!("{} has no cell {} to take {} into", options.lib.join(file_name(&corner.name)).display(), sampled.cell, sampled.part.describe()))),
                }
                done[k].push(format!("{}: {}", sampled.cell, sampled.part.describe()));
                summary.outcomes.push(Ran { cell: sampled.cell.into(), corner: corner.name.clone(), tallies: outcome.tallies, notes: outcome.notes, seconds: outcome.seconds });
            }
            Err(error) => {
                // the group is dropped, so that the rebuilt check fails on it
                eprintln!("liberty {}/{}: sample failed, {error}", sampled.cell, corner.name);
                summary.failed.push((sampled.cell.into(), corner.name.clone(), error.to_string()));
                let base = &mut bases[k];
                base.cells.retain(|cell| cell.name != sampled.cell);
            }
        }
    }
    for (k, corner) in corners.iter().enumerate() {
        let mut library = bases[k].clone();
        let source = options.lib.join(file_name(&corner.name));
        let mut extra = Vec::new();
        if done[k].is_empty() {
            extra.push(format!("CI sample: no group is written afresh at this corner; every group is taken unchanged from {}.", source.display()));
        } else {
            extra.push("CI sample: written afresh here are".into());
            extra.extend(done[k].iter().map(|line| format!("  {line};")));
            extra.push(format!("every other group is taken unchanged from {}.", source.display()));
        }
        library.header = header(corner, &options.command, &options.commit, &extra);
        summary.written.push(write_library(&options.sample, &library)?);
    }
    summary.seconds = started.elapsed().as_secs_f64();
    Ok(summary)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn area_from_a_macro_size() {
        let lef = "MACRO INVx1_ASAP7_75t_R\n  CLASS CORE ;\n  SIZE 0.162 BY 0.27 ;\nEND INVx1_ASAP7_75t_R\nMACRO INVx2_ASAP7_75t_R\n  SIZE 0.216 BY 0.27 ;\nEND INVx2_ASAP7_75t_R\n";
        assert!((lef_area(lef, "INVx1_ASAP7_75t_R").unwrap() - 0.04374).abs() < 1e-12);
        assert!((lef_area(lef, "INVx2_ASAP7_75t_R").unwrap() - 0.05832).abs() < 1e-12);
        assert!(lef_area(lef, "INVx3_ASAP7_75t_R").is_none());
        assert!(lef_area("MACRO INVx1_ASAP7_75t_R\nEND INVx1_ASAP7_75t_R\n", "INVx1_ASAP7_75t_R").is_none());
    }

    #[test]
    fn the_sample_names_cells_that_abric_characterises() {
        for sampled in CI_SAMPLE {
            let definition = cells::definition(sampled.cell).unwrap();
            match sampled.part {
                Part::Whole => {}
                Part::Arc { related, output } => assert!(definition.arcs.iter().any(|arc| arc.related == related && arc.output == output)),
                Part::Check { pin, timing_type, .. } => assert!(definition.checks.iter().any(|check| check.pin == pin && check.timing_type == timing_type)),
            }
        }
    }

    fn table(first: f64) -> Table {
        Table { index_1: vec![5e-12, 10e-12], index_2: vec![1e-15, 2e-15], values: vec![vec![first, first + 1e-12], vec![first + 2e-12, first + 3e-12]] }
    }

    fn gate(first: f64) -> Cell {
        let timing = |related: &str, timing_type, kinds: &[&str]| Timing {
            related_pin: related.into(),
            timing_type,
            sense: None,
            when: None,
            tables: kinds.iter().map(|kind| (kind.to_string(), table(first))).collect(),
        };
        let pin = |name: &str, timings| Pin { name: name.into(), direction: Direction::Input, capacitance: Some((first, first)), function: None, flags: Vec::new(), timings };
        Cell {
            name: "ICGx2_ASAP7_75t_R".into(),
            area: 0.27702,
            gating: None,
            statetable: None,
            ff: None,
            pins: vec![
                pin("CLK", Vec::new()),
                pin("ENA", vec![timing("CLK", TimingType::SetupRising, &["rise_constraint", "fall_constraint"])]),
                pin("GCLK", vec![timing("CLK", TimingType::Combinational, &["cell_rise", "cell_fall"])]),
            ],
        }
    }

    #[test]
    fn a_sampled_part_replaces_its_own_groups_and_nothing_else() {
        let fresh = gate(50e-12);

        let mut base = gate(10e-12);
        merge(&mut base, &fresh, Part::Arc { related: "CLK", output: "GCLK" }).unwrap();
        assert_eq!(base.pin("GCLK").unwrap().timings[0].tables, fresh.pin("GCLK").unwrap().timings[0].tables);
        assert_eq!(base.pin("ENA").unwrap().timings, gate(10e-12).pin("ENA").unwrap().timings);
        assert_eq!(base.pin("CLK").unwrap().capacitance, Some((10e-12, 10e-12)));

        let mut base = gate(10e-12);
        merge(&mut base, &fresh, Part::Check { pin: "ENA", timing_type: TimingType::SetupRising, rising: true }).unwrap();
        let setup = &base.pin("ENA").unwrap().timings[0];
        assert_eq!(setup.table("rise_constraint"), Some(&table(50e-12)));
        assert_eq!(setup.table("fall_constraint"), Some(&table(10e-12)));
        assert_eq!(base.pin("GCLK").unwrap().timings, gate(10e-12).pin("GCLK").unwrap().timings);

        let mut base = gate(10e-12);
        merge(&mut base, &fresh, Part::Whole).unwrap();
        assert_eq!(base, fresh);
    }

    #[test]
    fn a_sampled_part_with_nothing_to_take_it_fails() {
        let fresh = gate(50e-12);
        let mut base = gate(10e-12);
        base.pins.retain(|pin| pin.name != "GCLK");
        assert!(merge(&mut base, &fresh, Part::Arc { related: "CLK", output: "GCLK" }).is_err());
        let mut base = gate(10e-12);
        assert!(merge(&mut base, &fresh, Part::Check { pin: "ENA", timing_type: TimingType::HoldRising, rising: true }).is_err());
    }

    #[test]
    fn the_probe_takes_the_diagonal_ends_and_middle() {
        assert_eq!(probe_points(7, 7), vec![(0, 0), (3, 3), (6, 6)]);
        assert_eq!(probe_points(7, 1), vec![(0, 0), (3, 0), (6, 0)]);
        assert_eq!(probe_points(1, 1), vec![(0, 0)]);
        // a table with no second axis gives the first axis's points, and no panic
        assert_eq!(probe_points(7, 0), vec![(0, 0), (3, 0), (6, 0)]);
    }

    #[test]
    fn one_state_slowest_at_every_probe_is_run_alone_in_either_order() {
        let slow = vec![13e-12, 21e-12, 42e-12];
        let fast = vec![11e-12, 19e-12, 40e-12];
        assert_eq!(chosen_states(&[slow.clone(), fast.clone()], 1e-12), vec![0]);
        assert_eq!(chosen_states(&[fast.clone(), slow.clone()], 1e-12), vec![1]);
        // negative values: the larger is still the slower
        assert_eq!(chosen_states(&[vec![-5e-12, -3e-12, -1e-12], vec![-7e-12, -5e-12, -3e-12]], 1e-12), vec![0]);
        // slower at one point by just over the resolution, faster at another: every state runs
        let crossing = vec![12.01e-12, 17.99e-12, 40e-12];
        assert_eq!(chosen_states(&[crossing.clone(), fast.clone()], 1e-12), vec![0, 1]);
        assert_eq!(chosen_states(&[fast.clone(), crossing], 1e-12), vec![0, 1]);
        // within the resolution everywhere: the larger total, in either order
        let close = vec![11.5e-12, 18.6e-12, 40.2e-12];
        assert_eq!(chosen_states(&[close.clone(), fast.clone()], 1e-12), vec![0]);
        assert_eq!(chosen_states(&[fast.clone(), close], 1e-12), vec![1]);
        assert_eq!(chosen_states(&[slow], 1e-12), vec![0]);
    }

    #[test]
    fn a_sample_of_one_cell_takes_its_groups_alone_and_a_cell_outside_it_fails() {
        assert_eq!(sampled_groups(None).unwrap(), CI_SAMPLE.to_vec());
        let flop = sampled_groups(Some(&["DFFHQNx2_ASAP7_75t_R"])).unwrap();
        assert_eq!(flop.len(), 1);
        assert_eq!(flop[0].part, Part::Arc { related: "CLK", output: "QN" });
        assert_eq!(sampled_groups(Some(&["ICGx2_ASAP7_75t_R"])).unwrap().len(), 2);
        let error = sampled_groups(Some(&["DHLx1_ASAP7_75t_L"])).unwrap_err().to_string();
        assert!(error.contains("no group in the CI sample"), "{error}");
        assert!(sampled_groups(Some(&["NOCELLx1_ASAP7_75t_R"])).is_err());
    }
}
