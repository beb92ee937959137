// -----------------------------------------------------------------------------
// main.rs : abric command line
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use abric::bench::{self, Figure};
use abric::error::Result;
use abric::paths;
use abric::report;
use abric::section::{case, mesh};

#[derive(Parser)]
#[command(name = "abric", version, about = "Loop models of shielded clock wires")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Solve and fit a case, or the built-in default case, and write its ladders and SPEF
    Run {
        case: Option<PathBuf>,
        /// output folder (default build/CASE)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Print the resolved cross-section of a case and the source of every value
    Section { case: PathBuf },
    /// Solve one case into zloop.csv and report.md
    Solve {
        case: PathBuf,
        #[arg(long)]
        out: Option<PathBuf>,
        /// no progress lines
        #[arg(long)]
        quiet: bool,
    },
    /// Fit build/CASE/zloop.csv to a Foster network: foster.json and fit.md
    Fit {
        case: PathBuf,
        /// folder of zloop.csv and the outputs (default build/CASE)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Write the ladders of a fitted case, spine_rlc.sp and spine_rc.sp, and their delays in report.md
    Ladders {
        case: PathBuf,
        /// folder of zloop.csv, foster.json, report.md and the ladders (default build/CASE)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Write the SPEF of each length of a case with ladders, read each in OpenSTA, and run the moments deck
    Spef {
        case: PathBuf,
        /// folder of the ladders, report.md and the outputs (default build/CASE)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Write the playback decks of a case with ladders: ac_playback.sp, step_playback.sp and, with a clock driver, path_playback.sp
    Playback {
        case: PathBuf,
        /// folder of zloop.csv, foster.json, spine_rlc.sp and the decks (default build/CASE)
        #[arg(long)]
        out: Option<PathBuf>,
        /// AC deck's segment length (default: the case's longest length over 16 segments)
        #[arg(long)]
        segment_um: Option<f64>,
        /// step deck's spine length
        #[arg(long, default_value_t = abric::STEP_LENGTH * 1e6)]
        step_um: f64,
        /// path deck's spine length
        #[arg(long, default_value_t = abric::PATH_LENGTH * 1e6)]
        path_um: f64,
    },
    /// Run the path bench of a case with ladders at every corner, length and wire model, time it in OpenSTA, write build/CASE/paths.md and print its figures, and for a case with no gated list the [paths] table that lists the gated paths
    Paths {
        /// case file (default: the built-in default case's file)
        case: Option<PathBuf>,
        /// leave out lengths above this one
        #[arg(long)]
        max_length_um: Option<f64>,
        /// one ngspice process a corner, length and wire model instead of one session
        #[arg(long)]
        process_per_point: bool,
        #[command(flatten)]
        own: OwnArguments,
    },
    /// Characterise the clock cells in ngspice into one Liberty a corner in lib/, or write the CI sample into build/lib/
    Liberty {
        /// write the CI sample into build/lib/, taking every group it does not characterise from lib/
        #[arg(long)]
        sample: bool,
        /// characterise only this cell (repeatable); lib/ keeps the others as they are, and with
        /// --sample only the cell's sampled groups are written afresh
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// write the prepared netlists of the cells into build/liberty/cells/ and stop
        #[arg(long)]
        prepare: bool,
        /// characterise only at this corner (repeatable); the other corners' files stay as they are,
        /// and with --sample their groups are taken from lib/
        #[arg(long = "corner")]
        corners: Vec<String>,
    },
    /// Map two small designs onto each Liberty alone in Yosys and time them in OpenSTA, a line for each file and design
    Readers {
        #[arg(required = true)]
        libraries: Vec<PathBuf>,
    },
    /// Print a bench's figures as name = value
    Bench {
        #[command(subcommand)]
        bench: BenchCommand,
    },
}

#[derive(Subcommand)]
enum BenchCommand {
    /// Loop L of two round wires against the long-wire formula, worst of the cases
    TwoWire {
        #[arg(required = true)]
        cases: Vec<PathBuf>,
    },
    /// Loop R at 1 kHz against the filaments' parallel resistance
    DcLimit { case: PathBuf },
    /// Path bench of cases with ladders and gated lists, the cases side by side: corner figures and OpenSTA against ngspice
    Paths {
        #[arg(required = true)]
        cases: Vec<PathBuf>,
        /// leave out lengths above this one
        #[arg(long)]
        max_length_um: Option<f64>,
        #[command(flatten)]
        own: OwnArguments,
    },
    /// Monotonic R and L over the sweep of a shielded case
    Shielded {
        case: PathBuf,
        /// folder for zloop.csv (default $SIGNOFF_DIR, else build/CASE)
        #[arg(long)]
        out: Option<PathBuf>,
    },
}

/// Where the path bench reads Abric's Liberty and its left-out list.
#[derive(clap::Args)]
struct OwnArguments {
    /// folder of Abric's Liberty, one abric_asap7_CORNER.lib a corner
    #[arg(long, default_value = abric::liberty::files::LIB)]
    own_liberty: PathBuf,
    /// cells and corners held out of Abric's Liberty
    #[arg(long, default_value = abric::liberty::left_out::FILE)]
    left_out: PathBuf,
}

impl OwnArguments {
    fn sources(self) -> paths::own::Sources {
        paths::own::Sources { folder: self.own_liberty, left_out: self.left_out }
    }
}

fn print(figures: &[Figure]) {
    for figure in figures {
        if figure.value.fract() == 0.0 && figure.value.abs() < 1e15 {
            println!("{} = {}", figure.name, figure.value as i64);
        } else {
            println!("{} = {:.6e}", figure.name, figure.value);
        }
    }
}

/// The path bench on every case, the cases side by side, each paths.md beside its session.
fn bench_paths(cases: &[PathBuf], max_length_um: Option<f64>, sources: &paths::own::Sources) -> Result<Vec<Figure>> {
    use rayon::prelude::*;
    let drivers = cases.iter().map(|path| paths::driver_of(path)).collect::<Result<Vec<_>>>()?;
    for path in cases {
        paths::require_list(path)?;
    }
    let cells = paths::prepare_cells(&drivers)?;
    let runs = paths::runs_folder();
    let results: Vec<Result<paths::outcome::CaseResult>> = cases
        .par_iter()
        .map(|path| paths::run_case(path, max_length_um.map(|um| um * 1e-6), &cells, &runs, sources, paths::Mode::Session, true))
        .collect();
    let results = results.into_iter().collect::<Result<Vec<_>>>()?;
    for result in &results {
        let command = format!("abric bench paths, case {}", result.case_path.display());
        paths::markdown::write_file(result, &command, &runs.join(&result.case))?;
        paths::markdown::write_case(result)?;
    }
    path_figures(&results)
}

/// The path bench's figures, with the reason of each that has no value on stderr.
fn path_figures(results: &[paths::outcome::CaseResult]) -> Result<Vec<Figure>> {
    let (figures, notes) = paths::figures(results)?;
    for note in notes {
        eprintln!("paths: {note}");
    }
    bench::checked(figures)
}

/// abric liberty: the whole library, some cells of it, or the CI sample.
fn liberty(sample: bool, cells: &[String], prepare: bool, corners: &[String]) -> Result<()> {
    use abric::liberty;
    if prepare {
        if sample {
            return Err(abric::error::Error::Bench("--prepare writes netlists and runs nothing, so --sample cannot go with it".into()));
        }
        let definitions = if cells.is_empty() {
            liberty::cells::CELLS.iter().collect()
        } else {
            cells.iter().map(|cell| liberty::cells::definition(cell)).collect::<Result<Vec<_>>>()?
        };
        let folder = liberty::prepare_cells(&definitions)?;
        for definition in definitions {
            eprintln!("wrote {}", folder.join(format!("{}.sp", definition.name)).display());
        }
        return Ok(());
    }
    let mut options = liberty::Options::default();
    let mut command = String::from("abric liberty");
    if sample {
        command.push_str(" --sample");
    }
    for cell in cells {
        command.push_str(&format!(" --cell {cell}"));
    }
    for corner in corners {
        command.push_str(&format!(" --corner {corner}"));
    }
    options.command = command;
    options.corners = corners.to_vec();
    let names: Vec<&str> = cells.iter().map(String::as_str).collect();
    let summary = if sample {
        liberty::sample(&options, (!names.is_empty()).then_some(names.as_slice()))?
    } else if cells.is_empty() {
        liberty::characterise_all(&options, None)?
    } else {
        liberty::characterise_all(&options, Some(&names))?
    };
    for path in &summary.written {
        eprintln!("wrote {}", path.display());
    }
    let runs: usize = summary.outcomes.iter().flat_map(|ran| ran.tallies.iter().map(|tally| tally.runs)).sum();
    eprintln!("liberty: {runs} ngspice runs in {:.0} s", summary.seconds);
    for (cell, corner, why) in &summary.failed {
        eprintln!("liberty: {cell} at {corner} is left out: {why}");
    }
    for ran in &summary.outcomes {
        for note in &ran.notes {
            eprintln!("liberty {}/{}: {note}", ran.cell, ran.corner);
        }
    }
    Ok(())
}

/// abric readers: a line for each Liberty and design that maps and times, and one on stderr for each that fails.
fn readers(libraries: &[PathBuf]) -> Result<()> {
    use abric::sta::readers;
    let folders = readers::run_folders(libraries, &readers::runs_folder())?;
    let mut failed = 0;
    for (library, folder) in libraries.iter().zip(&folders) {
        let mut fails = false;
        for design in &readers::DESIGNS {
            match readers::check(library, design, &folder.join(design.top)) {
                Ok(reading) => {
                    let cells: Vec<String> = reading.cells.iter().map(|(cell, count)| format!("{count} {cell}")).collect();
                    let path = match reading.slack {
                        None => "worst path",
                        Some(_) => "worst register path",
                    };
                    let slack = reading.slack.map(|slack| format!(", slack {:.3} ps", slack * 1e12)).unwrap_or_default();
                    println!(
                        "{} {}: {}, {path} {} to {} {:.3} ps{slack}",
                        library.display(),
                        design.top,
                        cells.join(", "),
                        reading.startpoint,
                        reading.endpoint,
                        reading.delay * 1e12
                    );
                }
                Err(error) => {
                    fails = true;
                    eprintln!("readers: {} fails {}, {error}", library.display(), design.top);
                }
            }
        }
        if fails {
            failed += 1;
        }
    }
    if failed > 0 {
        return Err(abric::error::Error::Bench(format!(
            "{failed} of {} Liberty files fail the reader check, see {}",
            libraries.len(),
            readers::runs_folder().display()
        )));
    }
    Ok(())
}

fn execute(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Run { case: path, out } => {
            eprintln!("section: reading {}", path.as_deref().unwrap_or(Path::new("the built-in default case")).display());
            let section = match &path {
                Some(path) => case::read(path)?,
                None => case::parse(abric::DEFAULT_CASE, Path::new(abric::DEFAULT_CASE_PATH))?,
            };
            let out = out.unwrap_or_else(|| case::build_folder(&section.name));
            let name = section.name.clone();
            let (problem, _) = abric::solve(section, &out, true)?;
            abric::fit(&name, &out, true)?;
            if problem.section.technology.is_some() {
                abric::ladders(&problem, &out, true)?;
                abric::delays(&problem, &out, true)?;
            } else {
                eprintln!("ladders {name}: the case is not on a kit, so it has no C' and no ladder is written");
            }
        }
        Command::Section { case: path } => {
            let section = case::read(&path)?;
            let counts = mesh::mesh(&section)?.counts;
            println!("# Cross-section of case {}\n", section.name);
            print!("{}", report::cross_section(&section, &counts, 1).0);
        }
        Command::Solve { case: path, out, quiet } => {
            let section = case::read(&path)?;
            let out = out.unwrap_or_else(|| case::build_folder(&section.name));
            abric::solve(section, &out, !quiet)?;
        }
        Command::Fit { case: path, out } => {
            let section = case::read(&path)?;
            let out = out.unwrap_or_else(|| case::build_folder(&section.name));
            abric::fit(&section.name, &out, true)?;
        }
        Command::Ladders { case: path, out } => {
            let section = case::read(&path)?;
            let out = out.unwrap_or_else(|| case::build_folder(&section.name));
            abric::ladders(&abric::field::sweep::Problem::new(section)?, &out, true)?;
        }
        Command::Spef { case: path, out } => {
            let section = case::read(&path)?;
            let out = out.unwrap_or_else(|| case::build_folder(&section.name));
            abric::delays(&abric::field::sweep::Problem::new(section)?, &out, true)?;
        }
        Command::Playback { case: path, out, segment_um, step_um, path_um } => {
            let section = case::read(&path)?;
            let out = out.unwrap_or_else(|| case::build_folder(&section.name));
            let lengths = abric::Playback { segment: segment_um.map(|um| um * 1e-6), step: step_um * 1e-6, path: path_um * 1e-6 };
            abric::playback(section, &out, lengths)?;
        }
        Command::Paths { case: path, max_length_um, process_per_point, own } => {
            let path = path.unwrap_or_else(|| PathBuf::from(abric::DEFAULT_CASE_PATH));
            let driver = paths::driver_of(&path)?;
            let cells = paths::prepare_cells(&[driver])?;
            let mode = if process_per_point { paths::Mode::ProcessPerPoint } else { paths::Mode::Session };
            let sources = own.sources();
            let result =
                paths::run_case(&path, max_length_um.map(|um| um * 1e-6), &cells, &paths::runs_folder(), &sources, mode, true)?;
            if mode == paths::Mode::ProcessPerPoint {
                // a timing run: the report stays the session's
                eprintln!(
                    "paths {}: {} points in {:.0} s, one process each; no report written",
                    result.case,
                    result.points.len(),
                    result.seconds
                );
                return Ok(());
            }
            let command = format!("abric paths {}", path.display());
            paths::markdown::write_file(&result, &command, &case::build_folder(&result.case))?;
            paths::markdown::write_case(&result)?;
            print(&path_figures(std::slice::from_ref(&result))?);

            // the list a case without one needs for the bench
            if result.listed.is_none() {
                eprintln!(
                    "paths {}: the case lists no gated paths, and abric bench paths refuses it until it does. \
                     The [paths] table printed below lists the paths that the gate took, to put in place of the one in {}.",
                    result.case,
                    path.display()
                );
                println!();
                print!("{}", paths::compare::gated_table(&result.driver, &result.gating));
            }
        }
        Command::Liberty { sample, cells, prepare, corners } => liberty(sample, &cells, prepare, &corners)?,
        Command::Readers { libraries } => readers(&libraries)?,
        Command::Bench { bench: which } => match which {
            BenchCommand::Paths { cases, max_length_um, own } => print(&bench_paths(&cases, max_length_um, &own.sources())?),
            BenchCommand::TwoWire { cases } => {
                let paths: Vec<&Path> = cases.iter().map(PathBuf::as_path).collect();
                print(&bench::two_wire(&paths)?);
            }
            BenchCommand::DcLimit { case: path } => print(&bench::dc_limit(&path)?),
            BenchCommand::Shielded { case: path, out } => {
                let out = match (out, std::env::var_os("SIGNOFF_DIR")) {
                    (Some(out), _) => out,
                    (None, Some(folder)) => PathBuf::from(folder),
                    (None, None) => case::build_folder(&case::read(&path)?.name),
                };
                print(&bench::shielded(&path, &out, true)?);
            }
        },
    }
    Ok(())
}

fn main() -> ExitCode {
    match execute(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("abric: error: {error}");
            ExitCode::FAILURE
        }
    }
}
