// -----------------------------------------------------------------------------
// markdown.rs : paths.md, per path and corner
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::arcs::{self, Arc};
use super::deck::{self, Wire};
use super::findings::{self, Bakoglu};
use super::{CaseResult, METHOD, Row, STEP};
use crate::error::Result;
use crate::net::length_tag;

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
    let report = folder.join(super::REPORT);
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
    let _ = writeln!(
        text,
        "Written by abric {} (`{command}`) on {date}, from one ngspice session, {}, in {:.0} s. \
         Each path is an ideal clock ramp of {:.0} ps (10-90 %), the clock buffer {}, the spine as abric run wrote it and one sink, \
         with {:.2} fF on every output. The session runs the merged corner card at every corner, with {METHOD} integration and a {:.0} ps maximum step. \
         Times are in ps, from 50 % to 50 % for delays and from 10 % to 90 % for transitions.\n",
        env!("CARGO_PKG_VERSION"),
        result.deck.display(),
        result.seconds,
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
    let order = findings::corner_order(&super::driver_triples(result)?)?;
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

    // Bakoglu's numbers
    let _ = writeln!(text, "## 4 Bakoglu's criterion\n");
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
