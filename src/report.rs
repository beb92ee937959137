// -----------------------------------------------------------------------------
// report.rs : report.md of one solved case
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use crate::bench::{MONOTONIC_TOLERANCE, falls, rises};
use crate::delays::{Delays, NETLIST, STA_CORNER};
use crate::error::{Error, Result};
use crate::field::sweep::{Point, Problem};
use crate::net::MAX_SEGMENTS;
use crate::net::ladder::{MIN_SEGMENTS, Segments};
use crate::net::netlist::{DRIVER_CELL, SINK_CELL, SPINE_NET};
use crate::section::conductor::{Role, Shape};
use crate::section::{Section, skin_depth};
use crate::spice::delay::Delay;
use crate::spice::{DRIVER_OHM, LOAD, RAMP};
use crate::sta::read_spef::CALCULATORS;

/// The built-in default case, whose report carries the DR-1 verdict.
pub const DEFAULT_CASE_NAME: &str = "shielded";

/// Caveat that every report gives beside the return share.
pub const RETURN_CAVEAT: &str = "The return resistance in the loop depends on the width of the cross-section that is modelled \
     (A Comprehensive 2-D Inductance Modeling Approach for VLSI Interconnects: Frequency-Dependent Extraction and Compact Circuit Model Synthesis, section V), \
     so the RLC minus RC of this report holds for shields that carry the whole return current. \
     The distant-returns study that follows release 3 measures it with the platform's own power stripes.";

/// Loop figures of one solved case.
pub struct Summary {
    pub signal_dc: f64,
    pub loop_dc: f64,
    pub infinite_inductance: f64,
}

impl Summary {
    pub fn new(problem: &Problem) -> Result<Self> {
        Ok(Summary {
            signal_dc: problem.signal_dc_resistance(),
            loop_dc: problem.dc_resistance()?,
            infinite_inductance: problem.infinite_frequency_inductance()?,
        })
    }
}

fn marked(value: String, source: Option<&String>) -> (String, String) {
    match source {
        Some(text) if text.trim_start().to_lowercase().starts_with("assumed") => {
            (format!("{value} (assumed)"), text.clone())
        }
        Some(text) => (value, text.clone()),
        None => (value, "case file".into()),
    }
}

/// Cross-section, technology values and value sources, numbered from `first`.
pub fn cross_section(section: &Section, counts: &[usize], first: usize) -> (String, usize) {
    let mut out = String::new();
    let mut number = first;

    // conductors
    let _ = writeln!(out, "## {number} Cross-section\n");
    number += 1;
    let _ = writeln!(
        out,
        "The conductors are listed below, rectangles by their lower-left corner and round conductors by their centre.\n"
    );
    let _ = writeln!(
        out,
        "| conductor | role | x (um) | y (um) | width (um) | thickness (um) | conductivity (S/m) | R' DC (Ohm/mm) | filaments |"
    );
    let _ = writeln!(out, "|---|---|---:|---:|---:|---:|---:|---:|---:|");
    for (index, conductor) in section.conductors.iter().enumerate() {
        let role = if conductor.role == Role::Signal { "signal" } else { "return" };
        let (x, y, width, thickness) = match conductor.shape {
            Shape::Rectangle { x, y, width, thickness } => (x, y, width, format!("{:.4}", thickness * 1e6)),
            Shape::Round { x, y, radius } => (x, y, 2.0 * radius, "round".to_string()),
        };
        let _ = writeln!(
            out,
            "| {} | {} | {:.4} | {:.4} | {:.4} | {} | {:.5e} | {:.4} | {} |",
            conductor.name,
            role,
            x * 1e6,
            y * 1e6,
            width * 1e6,
            thickness,
            conductor.conductivity,
            conductor.dc_resistance() * 1e-3,
            counts[index]
        );
    }

    // platform values
    if let Some(technology) = &section.technology {
        let _ = writeln!(out, "\n## {number} Technology values\n");
        number += 1;
        let _ = writeln!(
            out,
            "Each value below was read from the {} platform, derived from what was read, or assumed, as its source says.\n",
            technology.kit
        );
        let _ = writeln!(out, "| quantity | value | source |");
        let _ = writeln!(out, "|---|---|---|");
        for value in &technology.values {
            let shown = if value.assumed { format!("{} (assumed)", value.value) } else { value.value.clone() };
            let _ = writeln!(out, "| {} | {} | {} |", value.quantity, shown, value.source);
        }
    }

    // sources
    let _ = writeln!(out, "\n## {number} Value sources\n");
    number += 1;
    let _ = writeln!(out, "Each value of the cross-section is listed below with its source.\n");
    let _ = writeln!(out, "| conductor | value | source |");
    let _ = writeln!(out, "|---|---|---|");
    for (key, text) in &section.sources {
        let (value, source) = marked(key.clone(), Some(text));
        let _ = writeln!(out, "| (case) | {value} | {source} |");
    }
    for conductor in &section.conductors {
        let mut entries: Vec<(String, String)> = match conductor.shape {
            Shape::Rectangle { x, y, width, thickness } => vec![
                ("x_um".into(), format!("{:.4}", x * 1e6)),
                ("y_um".into(), format!("{:.4}", y * 1e6)),
                ("width_um".into(), format!("{:.4}", width * 1e6)),
                ("thickness_um".into(), format!("{:.4}", thickness * 1e6)),
            ],
            Shape::Round { x, y, radius } => vec![
                ("centre_um".into(), format!("[{:.4}, {:.4}]", x * 1e6, y * 1e6)),
                ("radius_um".into(), format!("{:.4}", radius * 1e6)),
            ],
        };
        entries.push(("conductivity_s_per_m".into(), format!("{:.5e}", conductor.conductivity)));
        for (key, value) in entries {
            let source = conductor
                .sources
                .get(&key)
                .or_else(|| if key == "conductivity_s_per_m" { conductor.sources.get("sheet_resistance_ohm") } else { None });
            let (shown, origin) = marked(format!("{key} = {value}"), source);
            let _ = writeln!(out, "| {} | {} | {} |", conductor.name, shown, origin);
        }
    }
    (out, number)
}

/// Design review finding DR-1 expects wL/R above 1 at 200 GHz on the default case.
pub fn wide_band_verdict(quality: f64) -> String {
    if quality > 1.0 {
        format!("wL/R at 200 GHz is {quality:.4}, above 1 as design review finding DR-1 expects of the default case.")
    } else {
        format!(
            "wL/R at 200 GHz is {quality:.4}, not above 1 as design review finding DR-1 expects of the default case. \
             This is a miss, and signoff/pending must list it."
        )
    }
}

pub fn render(problem: &Problem, points: &[Point], summary: &Summary) -> String {
    let section = &problem.section;
    let mut out = String::new();
    let first = points.first().expect("a sweep has points");
    let last = points.last().expect("a sweep has points");
    let signal = &section.conductors[problem.signals[0]];
    let omega = 2.0 * std::f64::consts::PI * last.frequency;
    let quality = omega * last.inductance / last.resistance;

    let _ = writeln!(out, "# Loop impedance of case {}\n", section.name);
    if !section.description.is_empty() {
        let _ = writeln!(out, "{}\n", section.description.trim());
    }
    let _ = writeln!(
        out,
        "Written by abric {} from the case file {}. Values marked assumed were not read from a technology file.\n",
        env!("CARGO_PKG_VERSION"),
        section.path.display()
    );
    let (text, number) = cross_section(section, &problem.mesh.counts, 1);
    out.push_str(&text);

    // settings
    let mesh = &section.mesh;
    let target = problem.mesh.targets[problem.signals[0]];
    let _ = writeln!(out, "\n## {number} Solver settings\n");
    let _ = writeln!(out, "The sweep and mesh were set as follows.\n");
    let _ = writeln!(out, "| setting | value |");
    let _ = writeln!(out, "|---|---|");
    let _ = writeln!(
        out,
        "| frequencies | {} points, {:.4e} Hz to {:.4e} Hz, at least {} a decade |",
        points.len(),
        first.frequency,
        last.frequency,
        section.sweep.points_per_decade
    );
    let _ = writeln!(out, "| filaments | {} (limit {}) |", problem.mesh.filaments.len(), mesh.max_filaments);
    let _ = writeln!(out, "| grading toward the edges | {} |", mesh.grading);
    let _ = writeln!(out, "| squares across a round conductor | at least {} |", mesh.round_cells);
    let _ = writeln!(out, "| edge filament wanted, signal | {:.2} nm (half the skin depth at the top frequency) |", target * 1e9);
    let _ = writeln!(
        out,
        "| reference length D0 | {:.0} um (10 times the extent of the filaments and at least 1 mm, cancels in every loop quantity) |",
        problem.reference * 1e6
    );

    // results
    let _ = writeln!(out, "\n## {} Results\n", number + 1);
    let _ = writeln!(out, "The loop figures below are per unit length, with every return conductor commoned.\n");
    let _ = writeln!(out, "| figure | value | unit |");
    let _ = writeln!(out, "|---|---:|---|");
    let rows: Vec<(String, String, &str)> = vec![
        ("R_dc, signal conductor alone".into(), format!("{:.4}", summary.signal_dc * 1e-3), "Ohm/mm"),
        ("R_dc, loop".into(), format!("{:.4}", summary.loop_dc * 1e-3), "Ohm/mm"),
        ("return share of loop R_dc".into(), format!("{:.4}", 1.0 - summary.signal_dc / summary.loop_dc), ""),
        (format!("R at {:.4e} Hz", last.frequency), format!("{:.4}", last.resistance * 1e-3), "Ohm/mm"),
        (format!("L at {:.4e} Hz", first.frequency), format!("{:.5}", first.inductance * 1e6), "nH/mm"),
        (format!("L at {:.4e} Hz", last.frequency), format!("{:.5}", last.inductance * 1e6), "nH/mm"),
        ("L_inf".into(), format!("{:.5}", summary.infinite_inductance * 1e6), "nH/mm"),
        (format!("wL/R at {:.4e} Hz", last.frequency), format!("{quality:.4}"), ""),
        (
            format!("skin depth of {} at {:.4e} Hz", signal.name, last.frequency),
            format!("{:.2}", skin_depth(last.frequency, signal.conductivity) * 1e9),
            "nm",
        ),
        (
            format!("pairs where R falls by more than {MONOTONIC_TOLERANCE:e} relative"),
            falls(&points.iter().map(|p| p.resistance).collect::<Vec<_>>()).to_string(),
            "",
        ),
        (
            format!("pairs where L rises by more than {MONOTONIC_TOLERANCE:e} relative"),
            rises(&points.iter().map(|p| p.inductance).collect::<Vec<_>>()).to_string(),
            "",
        ),
    ];
    for (name, value, unit) in rows {
        let _ = writeln!(out, "| {name} | {value} | {unit} |");
    }
    if let Some(technology) = &section.technology {
        let _ = writeln!(out, "| C', signal conductor | {:.6} | fF/um |", technology.capacitance * 1e9);
        let _ = writeln!(out, "\n{RETURN_CAVEAT}");
    }

    // design review DR-1
    if section.name == DEFAULT_CASE_NAME && (last.frequency / 200.0e9 - 1.0).abs() < 1e-9 {
        let _ = writeln!(out, "\n{}", wide_band_verdict(quality));
    }

    // per length
    if let Some(technology) = &section.technology {
        let _ = writeln!(out, "\n## {} Lengths\n", number + 2);
        let _ = writeln!(out, "The case's lengths give the totals below, from the per-unit-length figures above.\n");
        let _ = writeln!(out, "| length (um) | R_dc, signal alone (Ohm) | R_dc, loop (Ohm) | L at {:.4e} Hz (pH) | C (fF) |", first.frequency);
        let _ = writeln!(out, "|---:|---:|---:|---:|---:|");
        for &length in &technology.lengths {
            let _ = writeln!(
                out,
                "| {:.1} | {:.3} | {:.3} | {:.3} | {:.3} |",
                length * 1e6,
                summary.signal_dc * length,
                summary.loop_dc * length,
                first.inductance * length * 1e12,
                technology.capacitance * length * 1e15
            );
        }
    }
    out
}

/// Heading words of the sections that `abric ladders` and `abric spef` add, in that order.
const LADDER_HEADING: &str = "Ladders";
const DELAYS_HEADING: &str = "SPEF, moments and OpenSTA";
const PATHS_HEADING: &str = "Clock paths";

fn is_heading(line: &str, heading: &str) -> bool {
    line.strip_prefix("## ")
        .and_then(|rest| rest.split_once(' '))
        .is_some_and(|(number, title)| number.parse::<usize>().is_ok() && title == heading)
}

/// report.md without the section of `heading`, which runs to the end of the file.
fn without(text: &str, heading: &str) -> String {
    let mut kept = String::new();
    for line in text.lines() {
        if is_heading(line, heading) {
            break;
        }
        kept.push_str(line);
        kept.push('\n');
    }
    kept.trim_end().to_string() + "\n"
}

/// report.md without its clock path section.
pub fn without_paths(text: &str) -> String {
    without(text, PATHS_HEADING)
}

/// report.md with a fresh clock path section at its end, whose body `section` makes from the section's number.
pub fn with_paths(text: &str, section: impl Fn(usize) -> Result<String>) -> Result<String> {
    let mut out = without(text, PATHS_HEADING);
    let number = out.lines().filter(|line| line.starts_with("## ")).count() + 1;
    let _ = writeln!(out, "\n## {number} {PATHS_HEADING}\n");
    out.push_str(&section(number)?);
    Ok(out)
}

/// report.md without its ladder section and the SPEF section after it.
pub fn without_ladders(text: &str) -> String {
    without(text, LADDER_HEADING)
}

/// report.md without its SPEF section.
pub fn without_delays(text: &str) -> String {
    without(text, DELAYS_HEADING)
}

/// report.md with a fresh ladder section at its end: N and the far-end delays at each length.
pub fn with_ladders(text: &str, segments: &Segments, delays: &[Delay]) -> String {
    let mut out = without_ladders(text);
    let number = out.lines().filter(|line| line.starts_with("## ")).count() + 1;
    let _ = writeln!(out, "\n## {number} {LADDER_HEADING}\n");
    let _ = writeln!(
        out,
        "The ladders spine_rlc.sp and spine_rc.sp hold {} pi segments each, from ceil(10 x l x sqrt(L_dc C') / t_r) = ceil({:.4}) \
         bounded to {MIN_SEGMENTS} to {MAX_SEGMENTS}, with l = {:.1} um, L_dc = {:.5} nH/mm, C' = {:.6} fF/um and t_r = {:.3} ps. \
         Both were run in ngspice by ladder_delay.sp at each length of the case, through alterparam len on the one netlist, \
         driven by a {:.0} ps ramp through {:.0} Ohm with {:.0} fF at the far end. \
         Delay is from the source's 50 % point to the far end's.\n",
        segments.count,
        segments.raw,
        segments.length * 1e6,
        segments.inductance * 1e6,
        segments.capacitance * 1e9,
        segments.transition * 1e12,
        RAMP * 1e12,
        DRIVER_OHM,
        LOAD * 1e15
    );
    let _ = writeln!(out, "| length (um) | segments | RLC delay (ps) | RC delay (ps) | RLC minus RC (ps) |");
    let _ = writeln!(out, "|---:|---:|---:|---:|---:|");
    for delay in delays {
        let _ = writeln!(
            out,
            "| {:.1} | {} | {:.3} | {:.3} | {:.3} |",
            delay.length * 1e6,
            segments.count,
            delay.rlc * 1e12,
            delay.rc * 1e12,
            (delay.rlc - delay.rc) * 1e12
        );
    }
    out
}

/// report.md with a fresh SPEF section at its end: the SPEF files, moments, ngspice and OpenSTA at each length.
pub fn with_delays(text: &str, delays: &Delays) -> String {
    let mut out = without_delays(text);
    let number = out.lines().filter(|line| line.starts_with("## ")).count() + 1;
    let files: Vec<String> = delays
        .kit
        .libraries
        .iter()
        .map(|path| path.file_name().map_or_else(|| path.display().to_string(), |name| name.to_string_lossy().to_string()))
        .collect();
    let _ = writeln!(out, "\n## {number} {DELAYS_HEADING}\n");
    let _ = writeln!(
        out,
        "Each length has its RC ladder in spine_LEN.spef (IEEE 1481) on net {SPINE_NET} of {NETLIST}, in which {DRIVER_CELL} \
         drives the net into the CLK pin of {SINK_CELL}. The SPEF holds the {} segments of spine_rc.sp, the signal \
         conductor's own R and its C to ground, in the units of the kit's Liberty ({} ps, {} fF, {} kOhm), and its totals \
         equal R' x l and C' x l. OpenSTA read each file with the kit's {STA_CORNER} Liberty ({}), gave no warning or error, \
         and reported the SPEF's capacitance of the net back.\n",
        delays.segments,
        delays.kit.units.time / 1e-12,
        delays.kit.units.capacitance / 1e-15,
        delays.kit.units.resistance / 1e3,
        files.join(" and ")
    );
    let _ = writeln!(
        out,
        "Elmore and D2M delays of the RC ladder, with the {DRIVER_OHM:.0} Ohm driver and {:.0} fF load of the delay deck, \
         are compared below with ngspice's 50 % delay of the same ladder under the same {:.0} ps ramp, from moments.sp. \
         An error is (model - ngspice) / ngspice. The last column is OpenSTA's wire delay of the rising edge under {}, \
         from {} to {}.\n",
        LOAD * 1e15,
        RAMP * 1e12,
        CALCULATORS[0],
        delays.driver_pin,
        delays.load_pin
    );
    let _ = writeln!(out, "| length (um) | Elmore (ps) | D2M (ps) | ngspice (ps) | Elmore error (%) | D2M error (%) | OpenSTA (ps) |");
    let _ = writeln!(out, "|---:|---:|---:|---:|---:|---:|---:|");
    for length in &delays.lengths {
        let row = &length.row;
        let _ = writeln!(
            out,
            "| {:.1} | {:.3} | {:.3} | {:.3} | {:+.2} | {:+.2} | {:.3} |",
            row.length * 1e6,
            row.elmore * 1e12,
            row.d2m * 1e12,
            row.ngspice * 1e12,
            row.elmore_error(),
            row.d2m_error(),
            length.reading.delays[0].rise * 1e12
        );
    }
    let _ = writeln!(
        out,
        "\nOpenSTA's wire delays of the net under both calculators, with a {:.0} ps transition at the clock port, are given \
         below beside the Elmore and D2M delays of the ladder alone into the CLK pin's {:.4} fF from the kit's Liberty. \
         OpenSTA's figures include the shaping of the buffer's output ramp, so they are not equal to the moments.\n",
        RAMP * 1e12,
        delays.kit.pin_capacitance * 1e15
    );
    let mut heading = String::from("| length (um) | Elmore, pin to pin (ps) | D2M, pin to pin (ps) |");
    for calculator in CALCULATORS {
        let _ = write!(heading, " {calculator} rise (ps) | {calculator} fall (ps) |");
    }
    let _ = writeln!(out, "{heading} wire C read by OpenSTA (fF) |");
    let _ = writeln!(out, "|---:|---:|---:|{}---:|", "---:|".repeat(2 * CALCULATORS.len()));
    for length in &delays.lengths {
        let _ = write!(
            out,
            "| {:.1} | {:.3} | {:.3} |",
            length.row.length * 1e6,
            length.pin_to_pin.elmore * 1e12,
            length.pin_to_pin.d2m() * 1e12
        );
        for delay in &length.reading.delays {
            let _ = write!(out, " {:.3} | {:.3} |", delay.rise * 1e12, delay.fall * 1e12);
        }
        let _ = writeln!(out, " {:.3} |", length.reading.wire_capacitance * 1e15);
    }
    out
}

pub fn write(path: &Path, problem: &Problem, points: &[Point], summary: &Summary) -> Result<()> {
    std::fs::write(path, render(problem, points, summary)).map_err(|cause| Error::io(path, cause))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ladder_section_is_replaced_not_repeated() {
        let segments = Segments::new(2e-3, 4.9e-7, 7e-10, 10e-12).unwrap();
        let delays = [Delay { length: 1e-3, rlc: 90e-12, rc: 80e-12 }];
        let report = "# Loop impedance\n\n## 1 Cross-section\n\ntext\n\n## 2 Lengths\n\n| a |\n";
        let once = with_ladders(report, &segments, &delays);
        assert!(once.contains("\n## 3 Ladders\n"), "{once}");
        assert!(once.contains("| 1000.0 | 16 | 90.000 | 80.000 | 10.000 |"), "{once}");
        let twice = with_ladders(&once, &segments, &delays);
        assert_eq!(once, twice);
        assert_eq!(without_ladders(&once), report);
        assert!(!is_heading("## 3 Ladders of another case", LADDER_HEADING));
        assert!(!is_heading("### 3 Ladders", LADDER_HEADING));
    }

    #[test]
    fn wide_band_verdict_either_side_of_one() {
        assert!(wide_band_verdict(1.0001).contains("above 1 as"));
        assert!(wide_band_verdict(1.0).contains("not above 1"));
        assert!(wide_band_verdict(0.9999).contains("This is a miss"));
        assert!(wide_band_verdict(f64::NAN).contains("not above 1"));
    }
}
