// -----------------------------------------------------------------------------
// markdown.rs : paths.md, per path and corner
// -----------------------------------------------------------------------------

use std::fmt::Write;

use std::path::{Path, PathBuf};

use super::arcs::{self, Arc};
use super::compare::{self, Compared, Errors, Worst};
use super::deck::{self, METHOD, STEP, Wire};
use super::findings::{self, Bakoglu};
use super::histogram::{self, Histogram, Series};
use super::outcome::{CaseResult, Row, driver_triples};
use super::{opensta, own};
use crate::error::{Error, Result};
use crate::net::length_tag;
use crate::report::RETURN_CAVEAT;
use crate::section::case;
use crate::sta::read_spef::CALCULATORS;
use crate::sta::remove;

pub const REPORT: &str = "paths.md";

fn ps(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

/// The RC and RLC rows of one arc at one corner and length.
fn pair<'a>(result: &'a CaseResult, arc: &Arc, corner: &str, length: f64) -> Option<(&'a Row, &'a Row)> {
    let find = |wire: Wire| {
        result.rows.iter().find(|row| {
            let point = &result.points[row.point];
            row.arc == *arc && point.corner.name == corner && point.length == length && point.wire == wire
        })
    };
    Some((find(Wire::Rc)?, find(Wire::Rlc)?))
}

fn corner_names(result: &CaseResult) -> Vec<String> {
    let mut names: Vec<String> = Vec::new();
    for point in &result.points {
        if !names.contains(&point.corner.name) {
            names.push(point.corner.name.clone());
        }
    }
    names
}

fn lengths(result: &CaseResult) -> Vec<f64> {
    let mut found: Vec<f64> = Vec::new();
    for point in &result.points {
        if !found.contains(&point.length) {
            found.push(point.length);
        }
    }
    found
}

/// The Bakoglu verdict of a path from its RC run's t_r at the spine's input.
pub fn bakoglu(result: &CaseResult, row: &Row, length: f64) -> Bakoglu {
    let wire = &result.wire;
    Bakoglu::new(length, wire.inductance, wire.capacitance, wire.loop_resistance, row.spine_transition)
}

/// Writes `folder`/paths.md of one case, dated now.
pub fn write_file(result: &CaseResult, command: &str, folder: &std::path::Path) -> Result<()> {
    let text = write(result, command, &crate::net::spef::now())?;
    let report = folder.join(REPORT);
    std::fs::write(&report, text).map_err(|cause| crate::error::Error::io(&report, cause))?;
    eprintln!("wrote {}", report.display());
    Ok(())
}

/// paths.md of one case.
pub fn write(result: &CaseResult, command: &str, date: &str) -> Result<String> {
    let mut text = String::new();
    let wire = &result.wire;
    let share = findings::return_share(wire.loop_resistance, wire.signal_resistance)?;
    let _ = writeln!(text, "# Path bench, case {}\n", result.case);
    let source = match result.read_again.as_slice() {
        [] => format!("from one ngspice session, {}, in {:.0} s", result.deck.display(), result.seconds),
        read => format!("from {}, measured again with OpenSTA's runs in {:.0} s", read.join(", and "), result.seconds),
    };
    let _ = writeln!(
        text,
        "Written by abric {} (`{command}`) on {date}, {source}. \
         Each path is an ideal clock ramp of {:.0} ps (10-90 %), the clock buffer {}, the spine as abric run wrote it and one sink, \
         with {:.2} fF on every output. The session runs the merged corner card at every corner, with {METHOD} integration and a {:.0} ps maximum step. \
         Times are in ps, from 50 % to 50 % for delays and from 10 % to 90 % for transitions.\n",
        env!("CARGO_PKG_VERSION"),
        deck::TRANSITION * 1e12,
        result.driver,
        deck::LOAD * 1e15,
        STEP * 1e12
    );

    // wire
    let _ = writeln!(text, "## 1 Wire\n");
    let _ = writeln!(text, "The spine's values per metre are listed below.\n");
    let _ = writeln!(text, "| quantity | value |\n|---|---|");
    let _ = writeln!(text, "| signal R' | {:.4e} Ohm/m |", wire.signal_resistance);
    let _ = writeln!(text, "| loop R' (DC) | {:.4e} Ohm/m |", wire.loop_resistance);
    let _ = writeln!(text, "| return R share of loop R_dc | {:.4} |", share);
    let _ = writeln!(text, "| L_dc | {:.4e} H/m |", wire.inductance);
    let _ = writeln!(text, "| C' | {:.4e} F/m |", wire.capacitance);
    let _ = writeln!(text, "| ladder segments | {} |", wire.segments);
    let _ = writeln!(text, "| largest sink clock pin, TT | {:.4} fF |\n", result.pin * 1e15);
    let _ = writeln!(text, "{RETURN_CAVEAT}\n");

    // corner checks
    let corners = corner_names(result);
    let lengths = lengths(result);
    let _ = writeln!(text, "## 2 Corner checks\n");
    let _ = writeln!(
        text,
        "The clock buffer's delay (source to spine input, RC spine, rising edge of the ICG path) is listed per corner and length.\n"
    );
    let _ = write!(text, "| length |");
    for corner in &corners {
        let _ = write!(text, " {corner} |");
    }
    let _ = writeln!(text, "\n|---|{}", "---|".repeat(corners.len()));
    let first_arc = arcs::ARCS[0];
    for &length in &lengths {
        let _ = write!(text, "| {} |", length_tag(length));
        for corner in &corners {
            match pair(result, &first_arc, corner, length) {
                Some((rc, _)) => {
                    let _ = write!(text, " {} |", ps(rc.driver_delay));
                }
                None => text.push_str(" - |"),
            }
        }
        text.push('\n');
    }
    let order = findings::corner_order(&driver_triples(result)?)?;
    let _ = writeln!(text, "\npaths.corner_order over every length, wire model and arc of this case: {order}.\n");

    let _ = writeln!(
        text,
        "The three INVx1 flavours run in the session with the merged card and in a fresh ngspice process with the kit's own card of the corner, at the same supply and temperature.\n"
    );
    let _ = writeln!(
        text,
        "| corner | cell | input edge | merged card, worst of the session | kit card | error |\n|---|---|---|---|---|---|"
    );
    let mut worst = 0.0f64;
    for row in &result.inverters {
        let farthest = row
            .session
            .iter()
            .copied()
            .fold(row.kit, |kept, value| if (value - row.kit).abs() > (kept - row.kit).abs() { value } else { kept });
        let error = 100.0 * (farthest - row.kit).abs() / row.kit;
        worst = worst.max(error);
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.4} % |",
            row.corner,
            row.cell,
            row.input_edge,
            ps(farthest),
            ps(row.kit),
            error
        );
    }
    let _ = writeln!(text, "\nThe worst error is {worst:.4} %.\n");

    // paths
    let _ = writeln!(text, "## 3 Paths\n");
    let _ = writeln!(
        text,
        "Each table below holds one arc at every corner and length. RLC - RC is the finding. The Bakoglu verdict takes t_r at the spine's input from the RC run \
         against 2.5 times the time of flight l sqrt(L_dc C'), and the loop's R l against 2 Z0.\n"
    );
    for (number, arc) in arcs::ARCS.iter().enumerate() {
        let sink = arcs::sink(arc.sink)?;
        let _ = writeln!(
            text,
            "### 3.{} {} {} {}, {} {}\n",
            number + 1,
            arc.sink,
            sink.clock_pin,
            arc.clock_edge,
            sink.output_pin,
            arc.output_edge
        );
        let _ = writeln!(
            text,
            "| corner | length | arrival RC | arrival RLC | RLC - RC | clock-to-Q RC | clock-to-Q RLC | RLC - RC | output transition RC | sink slew RC | sink slew RLC | t_r RC | Bakoglu |"
        );
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|");
        for corner in &corners {
            for &length in &lengths {
                let Some((rc, rlc)) = pair(result, arc, corner, length) else {
                    continue;
                };
                let verdict = bakoglu(result, rc, length);
                let _ = writeln!(
                    text,
                    "| {corner} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                    length_tag(length),
                    ps(rc.arrival),
                    ps(rlc.arrival),
                    ps(rlc.arrival - rc.arrival),
                    ps(rc.clock_to_q),
                    ps(rlc.clock_to_q),
                    ps(rlc.clock_to_q - rc.clock_to_q),
                    ps(rc.transition),
                    ps(rc.sink_slew),
                    ps(rlc.sink_slew),
                    ps(rc.spine_transition),
                    verdict.verdict()
                );
            }
        }
        text.push('\n');
    }

    // OpenSTA
    let _ = writeln!(text, "## 4 OpenSTA against ngspice\n");
    text.push_str(&opensta_section(result, "4")?);

    // Bakoglu's numbers
    let _ = writeln!(text, "## 5 Bakoglu's criterion\n");
    let _ = writeln!(
        text,
        "The line's own numbers at each length are given below, with the smallest t_r measured at the spine's input over every path and corner of the RC runs.\n"
    );
    let _ = writeln!(text, "| length | t_f | 2.5 t_f | least t_r | R l | 2 Z0 | verdict |\n|---|---|---|---|---|---|---|");
    for &length in &lengths {
        let least = result
            .rows
            .iter()
            .filter(|row| result.points[row.point].length == length && result.points[row.point].wire == Wire::Rc)
            .map(|row| row.spine_transition)
            .fold(f64::INFINITY, f64::min);
        let line = Bakoglu::new(length, wire.inductance, wire.capacitance, wire.loop_resistance, least);
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.2} Ohm | {:.2} Ohm | {} |",
            length_tag(length),
            ps(line.flight),
            ps(2.5 * line.flight),
            ps(least),
            line.resistance,
            2.0 * line.impedance,
            line.verdict()
        );
    }
    Ok(text)
}

fn percent(value: Option<f64>) -> String {
    value.map_or_else(|| "none".to_string(), |value| format!("{value:+.2} %"))
}

/// The two error histograms of a case: OpenSTA against RC ngspice over the gated paths, and RLC
/// against RC ngspice over every path.
pub fn histograms(result: &CaseResult) -> [Histogram; 2] {
    let series = |rows: &[&Compared], pick: fn(&Compared) -> Errors| {
        let values = |of: fn(&Errors) -> Option<f64>| rows.iter().filter_map(|row| of(&pick(row))).collect();
        vec![
            Series { name: "arrival".into(), values: values(|errors| errors.arrival) },
            Series { name: "launch".into(), values: values(|errors| errors.launch) },
        ]
    };
    let gated: Vec<&Compared> = result.compared.iter().filter(|row| row.gated).collect();
    let every: Vec<&Compared> = result.compared.iter().collect();
    [
        Histogram {
            title: format!("{}: OpenSTA ({}) against RC ngspice, gated paths", result.case, CALCULATORS[0]),
            quantity: "error (%)".into(),
            series: series(&gated, Compared::errors),
        },
        Histogram {
            title: format!("{}: RLC against RC ngspice, every path", result.case),
            quantity: "RLC - RC (%)".into(),
            series: series(&every, Compared::rlc_errors),
        },
    ]
}

/// SVG files of the two histograms, in a case's build folder.
pub const HISTOGRAM_FILES: [&str; 2] = ["paths_opensta_error.svg", "paths_rlc_error.svg"];

fn histogram_files(folder: &Path) -> [PathBuf; 2] {
    HISTOGRAM_FILES.map(|name| folder.join(name))
}

/// The OpenSTA part of a case's report, its subsections numbered under `number`.
pub fn opensta_section(result: &CaseResult, number: &str) -> Result<String> {
    let mut text = String::new();
    let corners = corner_names(result);
    let _ = writeln!(
        text,
        "OpenSTA reads the kit's NLDM Liberty of each corner, the netlist {} of the five paths, with every side pin from an input port, \
         and one SPEF a length that holds the RC ladder on each spine, in {}. The clock ramp's transition and the {:.2} fF loads are those of ngspice. \
         Each path is asked for by its source edge and output port. The gate's calculator is {}, and {} is given beside it. \
         Every error is (tool - RC ngspice) / abs(RC ngspice).\n",
        opensta::NETLIST,
        result.deck.with_file_name(opensta::FOLDER).display(),
        deck::LOAD * 1e15,
        CALCULATORS[0],
        CALCULATORS[1]
    );

    // gate
    let _ = writeln!(text, "### {number}.1 Gated paths\n");
    let _ = writeln!(
        text,
        "A path is gated when the RC ngspice sink slews of its arcs lie inside the sink's clock slew index and the ladder's capacitance plus the sink pin lies inside the driver's load index, both from the kit's Liberty of the corner. \
         {}\n",
        match result.listed {
            Some(_) => "The case file lists the paths that must be gated.",
            None => "The case file lists no gated paths, so abric paths printed the [paths] table that lists the gated ones, and abric bench paths refuses the case until it holds that list.",
        }
    );
    let _ = writeln!(text, "| path | gated | on the list | reason |\n|---|---|---|---|");
    for (path, reason) in &result.gating {
        let listed = match &result.listed {
            Some(listed) if listed.contains(path) => "yes",
            Some(_) => "no",
            None => "no list",
        };
        let gated = if reason.is_none() { "yes" } else { "no" };
        let _ = writeln!(text, "| {path} | {gated} | {listed} | {} |", reason.as_deref().unwrap_or(""));
    }
    let gated: Vec<&Compared> = result.compared.iter().filter(|row| row.gated).collect();
    text.push('\n');
    let _ = writeln!(
        text,
        "The worst errors over the gated arcs of this case are listed below, with their sign. The figures that signoff judges are their absolute values over every case.\n"
    );
    let _ = writeln!(text, "| figure | worst | where |\n|---|---|---|");
    for (_, name, pick) in compare::FIGURES {
        let (value, place) = match compare::worst(gated.iter().map(|row| (row.label(), pick(&row.errors())))) {
            Worst::Value(value, place) => (format!("{value:+.2} %"), place),
            Worst::Undecided(place) => ("none, a delay is not positive".to_string(), place),
            Worst::Empty => ("none, no path is gated".to_string(), String::new()),
        };
        let _ = writeln!(text, "| {name} | {value} | {place} |");
    }
    text.push('\n');

    // per path
    let _ = writeln!(text, "### {number}.2 Paths\n");
    let _ = writeln!(
        text,
        "Each table below holds one sink's arcs at every corner and length, in ps. Error is OpenSTA against RC ngspice, RLC is RLC against RC ngspice, \
         and launch is clock arrival plus clock-to-Q at the output pin.\n"
    );
    for (index, sink) in arcs::SINKS.iter().enumerate() {
        let _ = writeln!(text, "#### {number}.2.{} {}\n", index + 1, sink.cell);
        let _ = writeln!(
            text,
            "| corner | length | edges | gated | arrival OpenSTA | arrival RC | arrival RLC | error | RLC | launch OpenSTA | launch {} | launch RC | launch RLC | error | RLC | RLC - RC | Bakoglu |",
            CALCULATORS[1]
        );
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
        for row in result.compared.iter().filter(|row| row.arc.sink == sink.cell) {
            let errors = row.errors();
            let rlc = row.rlc_errors();
            let verdict = result
                .rows
                .iter()
                .find(|found| {
                    let point = &result.points[found.point];
                    found.arc == row.arc
                        && point.corner.name == row.path.corner
                        && point.length == row.length
                        && point.wire == Wire::Rc
                })
                .map_or_else(|| "none".to_string(), |found| bakoglu(result, found, row.length).verdict());
            let _ = writeln!(
                text,
                "| {} | {} | {} {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {verdict} |",
                row.path.corner,
                row.path.length,
                row.arc.clock_edge,
                row.arc.output_edge,
                if row.gated { "yes" } else { "no" },
                ps(row.opensta.arrival),
                ps(row.rc.arrival),
                ps(row.rlc.arrival),
                percent(errors.arrival),
                percent(rlc.arrival),
                ps(row.opensta.launch),
                ps(row.beside.launch),
                ps(row.rc.launch),
                ps(row.rlc.launch),
                percent(errors.launch),
                percent(rlc.launch),
                ps(row.rlc.launch - row.rc.launch)
            );
        }
        text.push('\n');
    }

    // clock-to-Q of the kit's tables
    let _ = writeln!(text, "### {number}.3 Clock-to-Q of the kit's tables\n");
    let _ = writeln!(
        text,
        "OpenSTA's clock-to-Q with the kit's Liberty against RC ngspice measures the kit's tables. The error of greatest magnitude over the gated arcs and lengths is given per sink and corner, with its sign.\n"
    );
    let _ = write!(text, "| sink |");
    for corner in &corners {
        let _ = write!(text, " {corner} |");
    }
    let _ = writeln!(text, "\n|---|{}", "---|".repeat(corners.len()));
    for sink in &arcs::SINKS {
        let _ = write!(text, "| {} |", sink.cell);
        for corner in &corners {
            let rows = gated.iter().filter(|row| row.arc.sink == sink.cell && &row.path.corner == corner);
            let cell = match compare::worst(rows.map(|row| (row.label(), row.errors().clock_to_q))) {
                Worst::Value(value, _) => format!("{value:+.2} %"),
                Worst::Undecided(_) => "none".to_string(),
                Worst::Empty => "not gated".to_string(),
            };
            let _ = write!(text, " {cell} |");
        }
        text.push('\n');
    }
    text.push('\n');

    // histograms
    let _ = writeln!(text, "### {number}.4 Error histograms\n");
    let files = histogram_files(&case::build_folder(&result.case));
    for (histogram, file) in histograms(result).iter().zip(&files) {
        if histogram.series.iter().all(|series| series.values.is_empty()) {
            let _ = writeln!(text, "{} has no value.\n", histogram.title);
            continue;
        }
        text.push_str(&histogram::text(histogram)?);
        let _ = writeln!(text, "\nThe same histogram is drawn in {}.\n", file.display());
    }

    // Abric's Liberty
    let _ = writeln!(text, "### {number}.5 OpenSTA with Abric's Liberty\n");
    text.push_str(&own_section(result));
    Ok(text)
}

/// The worst error with its sign of `rows`, or why there is none.
fn worst_cell(rows: Vec<(String, Option<f64>)>, empty: &str) -> String {
    match compare::worst(rows) {
        Worst::Value(value, _) => format!("{value:+.2} %"),
        Worst::Undecided(_) => "none".to_string(),
        Worst::Empty => empty.to_string(),
    }
}

/// OpenSTA with Abric's Liberty beside the kit's, and the paths left out of it.
fn own_section(result: &CaseResult) -> String {
    let mut text = String::new();
    let own = &result.own;
    let corners = corner_names(result);
    let libraries: Vec<String> = own.corners.iter().map(|included| included.library.display().to_string()).collect();
    let _ = writeln!(
        text,
        "OpenSTA runs again at each corner and length with Abric's Liberty of that corner alone ({}), on a netlist and SPEF that hold only the paths \
         whose driver and sink are both in the corner's library and not listed at the corner in {}. They run in {}. \
         The kit's SEQ Liberty is not read beside it, because it also defines ICGx2 and the linked cell would be ambiguous. \
         The calculator is {}, and the gate is the kit's, as above.\n",
        libraries.join(", "),
        own.list.display(),
        result.deck.with_file_name(opensta::FOLDER).join(own::folder_name("CORNER")).display(),
        CALCULATORS[0]
    );

    // left out
    let listing = own.listing();
    if listing.is_empty() {
        let _ = writeln!(text, "No path is left out.\n");
    } else {
        let _ = writeln!(text, "The paths below are left out at the corners named, each with the cell that keeps it out.\n");
        let _ = writeln!(text, "| sink | corners | cell | reason |\n|---|---|---|---|");
        for line in &listing {
            let _ = writeln!(text, "| {} | {} | {} | {} |", line.sink, line.corners.join(", "), line.cell, line.reason);
        }
        text.push('\n');
    }

    // worst
    let gated: Vec<&Compared> = result.compared.iter().filter(|row| row.gated && row.own.is_some()).collect();
    let _ = writeln!(
        text,
        "The worst errors over the gated arcs that Abric's Liberty times in this case are listed below, with their sign.\n"
    );
    let _ = writeln!(text, "| figure | worst | where |\n|---|---|---|");
    for (name, _, pick) in compare::OWN_FIGURES {
        let values = gated.iter().filter_map(|row| row.own_errors().map(|errors| (row.label(), pick(&errors))));
        let (value, place) = match compare::worst(values) {
            Worst::Value(value, place) => (format!("{value:+.2} %"), place),
            Worst::Undecided(place) => ("none, a delay is not positive".to_string(), place),
            Worst::Empty => ("none, no gated path is timed".to_string(), String::new()),
        };
        let _ = writeln!(text, "| {name} | {value} | {place} |");
    }
    text.push('\n');

    // side by side
    let _ = writeln!(
        text,
        "The error of greatest magnitude over the gated arcs and lengths is given below per sink and corner, with the kit's Liberty and with Abric's side by side.\n"
    );
    let _ = writeln!(
        text,
        "| sink | corner | arrival, kit | arrival, Abric | launch, kit | launch, Abric | clock-to-Q, kit | clock-to-Q, Abric |\n|---|---|---|---|---|---|---|---|"
    );
    let picks: [compare::Pick; 3] = [|errors| errors.arrival, |errors| errors.launch, |errors| errors.clock_to_q];
    for sink in &arcs::SINKS {
        for corner in &corners {
            let rows: Vec<&Compared> = result
                .compared
                .iter()
                .filter(|row| row.gated && row.arc.sink == sink.cell && &row.path.corner == corner)
                .collect();
            let _ = write!(text, "| {} | {corner} |", sink.cell);
            for pick in picks {
                let kit = worst_cell(rows.iter().map(|row| (row.label(), pick(&row.errors()))).collect(), "not gated");
                let abric = if own.holds(corner, sink.cell) {
                    let values = rows.iter().filter_map(|row| row.own_errors().map(|errors| (row.label(), pick(&errors))));
                    worst_cell(values.collect(), "not gated")
                } else {
                    "left out".to_string()
                };
                let _ = write!(text, " {kit} | {abric} |");
            }
            text.push('\n');
        }
    }
    text.push('\n');

    // each arc
    let timed: Vec<&Compared> = result.compared.iter().filter(|row| row.own.is_some()).collect();
    if timed.is_empty() {
        let _ = writeln!(text, "No arc is timed with Abric's Liberty in this case.\n");
        return text;
    }
    let _ = writeln!(text, "Each arc timed with Abric's Liberty is given below, in ps, with the error against RC ngspice.\n");
    let _ = writeln!(
        text,
        "| corner | length | sink | edges | gated | arrival Abric | arrival kit | arrival RC | error | launch Abric | launch kit | launch RC | error | clock-to-Q error |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for row in timed {
        let Some((abric, errors)) = row.own.zip(row.own_errors()) else { continue };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            row.path.corner,
            row.path.length,
            row.arc.sink,
            row.arc.clock_edge,
            row.arc.output_edge,
            if row.gated { "yes" } else { "no" },
            ps(abric.arrival),
            ps(row.opensta.arrival),
            ps(row.rc.arrival),
            percent(errors.arrival),
            ps(abric.launch),
            ps(row.opensta.launch),
            ps(row.rc.launch),
            percent(errors.launch),
            percent(errors.clock_to_q)
        );
    }
    text.push('\n');
    text
}

/// The clock path section of build/CASE/report.md and the two histograms beside it.
pub fn write_case(result: &CaseResult) -> Result<()> {
    let folder = case::build_folder(&result.case);
    let report = folder.join("report.md");
    if !report.exists() {
        return Err(Error::Spice(format!("{} is missing; run abric run first", report.display())));
    }
    let files = histogram_files(&folder);
    remove(&folder, &HISTOGRAM_FILES)?;
    for (histogram, file) in histograms(result).iter().zip(&files) {
        if histogram.series.iter().any(|series| !series.values.is_empty()) {
            histogram::svg(histogram, file)?;
        }
    }
    let text = std::fs::read_to_string(&report).map_err(|cause| Error::io(&report, cause))?;
    let text = crate::report::with_paths(&text, |number| opensta_section(result, &number.to_string()))?;
    std::fs::write(&report, text).map_err(|cause| Error::io(&report, cause))?;
    eprintln!(
        "wrote the clock path section of {} and {}",
        report.display(),
        files.iter().map(|file| file.display().to_string()).collect::<Vec<_>>().join(", ")
    );
    Ok(())
}
