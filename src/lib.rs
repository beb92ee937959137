// -----------------------------------------------------------------------------
// lib.rs : Abric, loop models of shielded clock wires
// -----------------------------------------------------------------------------

pub mod bench;
pub mod delays;
pub mod error;
pub mod field;
pub mod fit;
pub mod liberty;
pub mod net;
pub mod paths;
pub mod report;
pub mod section;
pub mod spice;
pub mod sta;
pub mod tech;

use std::path::{Path, PathBuf};

use error::{Error, Result};
use field::sweep::{self, Point, Problem};
use net::fitted::{LADDER_RC, LADDER_RLC, fitted, ladder_texts, written_as};
use sta::remove;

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
    // models of an earlier solve must not outlive it
    remove(out, &["foster.json", "fit.md", AC_DECK, STEP_DECK, PATH_DECK, LADDER_RLC, LADDER_RC, spice::delay::DECK, spice::delay::LOG, paths::markdown::REPORT])?;
    delays::remove_outputs(out)?;

    let problem = Problem::new(section)?;
    if progress {
        eprintln!("mesh {}: {} filaments", problem.section.name, problem.mesh.filaments.len());
    }
    let points = sweep::sweep(&problem, progress)?;
    let summary = report::Summary::new(&problem)?;

    std::fs::create_dir_all(out).map_err(|cause| Error::io(out, cause))?;
    let zloop = field::zloop::Zloop { r_dc: summary.loop_dc, l_inf: summary.infinite_inductance, points: points.clone() };
    field::zloop::write(&out.join("zloop.csv"), &zloop)?;
    report::write(&out.join("report.md"), &problem, &points, &summary)?;
    if progress {
        eprintln!("wrote {} and {}", out.join("zloop.csv").display(), out.join("report.md").display());
    }
    Ok((problem, points))
}

/// Release 2 fit of `out`/zloop.csv: foster.json and fit.md; nothing is written when the fit fails.
pub fn fit(case: &str, out: &Path, progress: bool) -> Result<fit::model::Fit> {
    let foster = out.join("foster.json");
    let report = out.join("fit.md");

    // an older model must not outlive a failed fit
    remove(out, &["foster.json", "fit.md", AC_DECK, STEP_DECK, PATH_DECK, LADDER_RLC, LADDER_RC, spice::delay::DECK, spice::delay::LOG, paths::markdown::REPORT])?;
    delays::remove_outputs(out)?;
    strip_ladder_section(out)?;

    let source = out.join("zloop.csv");
    let zloop = field::zloop::read(&source)?;
    let fitted = fit::fit(&zloop)?;
    let file = fit::foster::FosterFile {
        generator: format!("abric {} fit", env!("CARGO_PKG_VERSION")),
        case: case.to_string(),
        source: source.display().to_string(),
        zloop: fit::foster::Stamp::of(&zloop),
        network: fitted.network.clone(),
        poles_rad_per_s: fitted.poles.clone(),
        residues_ohm_per_m: fitted.residues.clone(),
    };
    fit::foster::write(&foster, &file)?;
    let text = fit::report::write(case, &source.display().to_string(), &fitted);
    std::fs::write(&report, text).map_err(|cause| Error::io(&report, cause))?;
    if progress {
        let chosen = fitted.chosen();
        eprintln!(
            "fit {case}: order {} kept, {} sections, worst fit-point error {:.2} % of the rise of R and {:.2} % of the fall of L",
            chosen.order,
            fitted.network.sections.len(),
            100.0 * chosen.r_error / fitted.r_span,
            100.0 * chosen.l_error / fitted.l_span
        );
        eprintln!("wrote {} and {}", foster.display(), report.display());
    }
    Ok(fitted)
}

/// Release 2 ladders of a fitted case: spine_rlc.sp, spine_rc.sp, their delays in ngspice and report.md's section.
pub fn ladders(problem: &Problem, out: &Path, progress: bool) -> Result<Vec<spice::delay::Delay>> {
    let name = &problem.section.name;
    remove(out, &[LADDER_RLC, LADDER_RC, spice::delay::DECK, spice::delay::LOG, STEP_DECK, PATH_DECK, paths::markdown::REPORT])?;
    delays::remove_outputs(out)?;
    let report = out.join("report.md");
    if !report.exists() {
        return Err(Error::Ladder(format!("{} is missing; run abric run first", report.display())));
    }
    let text = strip_ladder_section(out)?;

    let ladders = ladder_texts(problem, out)?;
    for (file, text) in [(LADDER_RLC, &ladders.rlc), (LADDER_RC, &ladders.rc)] {
        let path = out.join(file);
        std::fs::write(&path, text).map_err(|cause| Error::io(&path, cause))?;
    }
    if progress {
        eprintln!(
            "ladders {name}: {} segments (raw {:.3}), wrote {} and {}",
            ladders.segments.count,
            ladders.segments.raw,
            out.join(LADDER_RLC).display(),
            out.join(LADDER_RC).display()
        );
    }

    let capacitance = ladders.segments.capacitance;
    let delays = spice::delay::measure(out, name, &ladders.lengths, ladders.loop_resistance, capacitance)?;
    let text = report::with_ladders(&text, &ladders.segments, &delays);
    std::fs::write(&report, text).map_err(|cause| Error::io(&report, cause))?;
    if progress {
        for delay in &delays {
            eprintln!(
                "ladders {name}: {:.1} um, far-end delay {:.3} ps RLC and {:.3} ps RC",
                delay.length * 1e6,
                delay.rlc * 1e12,
                delay.rc * 1e12
            );
        }
        eprintln!("wrote {} and the ladder section of {}", out.join(spice::delay::DECK).display(), report.display());
    }
    Ok(delays)
}

/// Release 2 SPEF stage of a laddered case and its section of report.md.
///
/// A failed stage leaves no SPEF, so that no file outlives the check it failed.
pub fn delays(problem: &Problem, out: &Path, progress: bool) -> Result<delays::Delays> {
    delays::remove_outputs(out)?;
    let result = delays_section(problem, out, progress);
    // the scripts and logs stay, because they tell why
    if result.is_err() {
        delays::remove_spef(out)?;
    }
    result
}

/// report.md stripped of its SPEF section, the SPEF stage, then report.md with a fresh one.
fn delays_section(problem: &Problem, out: &Path, progress: bool) -> Result<delays::Delays> {
    let report = out.join("report.md");
    if !report.exists() {
        return Err(Error::Spef(format!("{} is missing; run abric run first", report.display())));
    }
    let text = std::fs::read_to_string(&report).map_err(|cause| Error::io(&report, cause))?;
    let text = report::without_delays(&text);
    std::fs::write(&report, &text).map_err(|cause| Error::io(&report, cause))?;

    let found = delays::run(problem, out, progress)?;
    let text = report::with_delays(&text, &found);
    std::fs::write(&report, text).map_err(|cause| Error::io(&report, cause))?;
    if progress {
        eprintln!(
            "wrote {}, {} and the SPEF section of {}",
            out.join(delays::NETLIST).display(),
            out.join(spice::moments::DECK).display(),
            report.display()
        );
    }
    Ok(found)
}

pub const AC_DECK: &str = "ac_playback.sp";
pub const STEP_DECK: &str = "step_playback.sp";
pub const PATH_DECK: &str = "path_playback.sp";

/// Length of the step playback (m).
pub const STEP_LENGTH: f64 = 1e-3;
/// Length of the path playback (m), the longest that the path bench runs in CI.
pub const PATH_LENGTH: f64 = 500e-6;

/// Lengths of the playback decks (m).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Playback {
    /// AC deck's segment; None takes the case's longest length over the largest segment count
    pub segment: Option<f64>,
    pub step: f64,
    pub path: f64,
}

impl Default for Playback {
    fn default() -> Self {
        Playback { segment: None, step: STEP_LENGTH, path: PATH_LENGTH }
    }
}

/// Playback decks of a fitted case with its ladders: the AC deck, one segment long, the step
/// deck of the written RLC ladder, and, for a case that names a clock driver, the path deck of
/// the same ladder between the kit's driver and sink netlists.
pub fn playback(section: section::Section, out: &Path, lengths: Playback) -> Result<Vec<PathBuf>> {
    let name = section.name.clone();
    let (segment, step_length, path_length) = (lengths.segment, lengths.step, lengths.path);
    remove(out, &[AC_DECK, STEP_DECK, PATH_DECK])?;

    let longest = section.technology.as_ref().and_then(|t| t.lengths.iter().copied().reduce(f64::max));
    let length = match (segment, longest) {
        (Some(length), _) => length,
        (None, Some(longest)) => longest / net::MAX_SEGMENTS as f64,
        (None, None) => {
            return Err(Error::Case {
                path: section.path.clone(),
                message: "the case names no lengths, so the playback segment must be given".into(),
            });
        }
    };
    for (what, value) in [("segment length", length), ("step playback length", step_length), ("path playback length", path_length)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(Error::Case { path: section.path.clone(), message: format!("{what} {value} m is not positive") });
        }
    }

    let problem = Problem::new(section)?;
    let (zloop, foster) = fitted(&problem, out)?;
    let ladders = match problem.section.technology {
        Some(_) => Some(ladder_texts(&problem, out)?),
        None => None,
    };
    let ac = spice::playback::ac_deck(&name, &problem, &foster.network, &zloop.points, length)?;

    // the step deck plays back the ladder that abric run wrote, so it must be this fit's
    let step = match &ladders {
        Some(ladders) => {
            written_as(out, LADDER_RLC, &ladders.rlc)?;
            let segments = &ladders.segments;
            Some(spice::playback::step_deck(
                &name,
                &problem,
                &ladders.rlc,
                segments.count,
                segments.capacitance,
                ladders.loop_resistance,
                step_length,
            )?)
        }
        None => None,
    };
    let path = match (&ladders, &problem.section.driver) {
        (Some(ladders), Some(driver)) => {
            let sink = paths::arcs::sink(paths::playback::PATH_SINK)?;
            let (driver_ports, sink_ports) = (spice::prepare::kit_ports(driver)?, spice::prepare::kit_ports(sink.cell)?);
            let playback = paths::playback::PathPlayback {
                case: &name,
                ladder: &ladders.rlc,
                segments: ladders.segments.count,
                capacitance: ladders.segments.capacitance,
                loop_resistance: ladders.loop_resistance,
                length: path_length,
                driver,
                driver_ports: &driver_ports,
                sink,
                sink_ports: &sink_ports,
            };
            Some(paths::playback::path_deck(&problem, &playback)?)
        }
        _ => None,
    };

    let mut paths = Vec::new();
    for (file, deck) in [(AC_DECK, Some(ac)), (STEP_DECK, step), (PATH_DECK, path.clone())] {
        let Some(deck) = deck else { continue };
        let path = out.join(file);
        std::fs::write(&path, deck).map_err(|cause| Error::io(&path, cause))?;
        paths.push(path);
    }
    eprintln!("playback {name}: {} filaments, AC segment {:.3} um, wrote {}", problem.mesh.filaments.len(), length * 1e6, paths[0].display());
    match &ladders {
        Some(ladders) => eprintln!(
            "playback {name}: step of {:.3} um in {} segments, wrote {}",
            step_length * 1e6,
            ladders.segments.count,
            out.join(STEP_DECK).display()
        ),
        None => eprintln!("playback {name}: the case is not on a kit, so it has no ladder and no step deck is written"),
    }
    match (&path, &problem.section.driver) {
        (Some(_), Some(driver)) => eprintln!(
            "playback {name}: {driver} into {} over {:.3} um, wrote {}",
            paths::playback::PATH_SINK,
            path_length * 1e6,
            out.join(PATH_DECK).display()
        ),
        _ => eprintln!("playback {name}: the case names no clock driver ([paths] driver), so no path deck is written"),
    }
    Ok(paths)
}

/// Drops the ladder section of `out`/report.md, if the report exists, and gives what is left.
fn strip_ladder_section(out: &Path) -> Result<String> {
    let report = out.join("report.md");
    if !report.exists() {
        return Ok(String::new());
    }
    let text = std::fs::read_to_string(&report).map_err(|cause| Error::io(&report, cause))?;
    let text = report::without_ladders(&text);
    std::fs::write(&report, &text).map_err(|cause| Error::io(&report, cause))?;
    Ok(text)
}
