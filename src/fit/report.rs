// -----------------------------------------------------------------------------
// report.rs : fit report of a Foster synthesis
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::foster::Section;
use super::model::{Fit, ORDER_THRESHOLD, fall};

const TWO_PI: f64 = 2.0 * std::f64::consts::PI;

fn section_row(section: &Section) -> (String, String, String) {
    match *section {
        Section::Rl { resistance_ohm_per_m: r, inductance_h_per_m: l } => {
            ("RL".into(), format!("{:.6}", r * 1e-3), format!("L {:.6} pH/mm", l * 1e9))
        }
        Section::Rc { resistance_ohm_per_m: r, capacitance_f_m: c } => {
            ("RC".into(), format!("{:.6}", r * 1e-3), format!("C x length {:.6e} F m", c))
        }
    }
}

/// fit.md of one case
pub fn write(case: &str, source: &str, fit: &Fit) -> String {
    let mut out = String::new();
    let chosen = fit.chosen();
    let first = fit.fit_points.first().map_or(0.0, |p| p.frequency);
    let last = fit.fit_points.last().map_or(0.0, |p| p.frequency);

    let _ = writeln!(out, "# Foster fit of case {case}\n");
    let _ = writeln!(
        out,
        "The loop impedance in {source} was fitted as R_dc + s L_inf plus parallel RL sections, by the synthesis of the 2-D loop inductance paper (section VI-B) with its denominator fit repeated in {} passes, each reweighted by the denominator before it, and with negative sections replaced by parallel RC sections (section VI-C). \
         Even-indexed points ({} from {first:.4e} to {last:.4e} Hz) were fit points, and the {} odd-indexed points were not read. \
         The order kept is the first whose worst fit-point error is under {:.0} % of the in-band rise of R and of the in-band fall of L.\n",
        super::rational::DENOMINATOR_PASSES,
        fit.fit_points.len(),
        fit.unseen_count,
        100.0 * ORDER_THRESHOLD
    );

    // summary
    let _ = writeln!(out, "## 1 Result\n");
    let _ = writeln!(out, "The table gives the network per unit length and its worst errors on the fit points.\n");
    let _ = writeln!(out, "| quantity | value | unit |");
    let _ = writeln!(out, "|---|---:|---|");
    let folded = fit.r_dc - fit.network.r_dc_ohm_per_m;
    let rows = [
        ("order tried", format!("{}", chosen.order), ""),
        ("sections kept", format!("{}", fit.network.sections.len()), ""),
        ("R_dc, exact", format!("{:.6}", fit.r_dc * 1e-3), "Ohm/mm"),
        ("R_dc after folding", format!("{:.6}", fit.network.r_dc_ohm_per_m * 1e-3), "Ohm/mm"),
        ("resistance folded from RC sections", format!("{:.6}", folded * 1e-3), "Ohm/mm"),
        ("L_inf", format!("{:.6}", fit.l_inf * 1e12 * 1e-3), "pH/mm"),
        ("in-band rise of R, fit points", format!("{:.6}", fit.r_span * 1e-3), "Ohm/mm"),
        ("in-band fall of L, fit points", format!("{:.6}", fit.l_span * 1e12 * 1e-3), "pH/mm"),
        ("worst R error, fit points", format!("{:.6}", chosen.r_error * 1e-3), "Ohm/mm"),
        ("worst L error, fit points", format!("{:.6}", chosen.l_error * 1e12 * 1e-3), "pH/mm"),
        ("worst R error, share of the rise", format!("{:.3}", 100.0 * chosen.r_error / fit.r_span), "%"),
        ("worst L error, share of the fall", format!("{:.3}", 100.0 * chosen.l_error / fit.l_span), "%"),
    ];
    for (name, value, unit) in rows {
        let _ = writeln!(out, "| {name} | {value} | {unit} |");
    }

    // sections
    let _ = writeln!(out, "\n## 2 Poles and sections\n");
    let _ = writeln!(
        out,
        "Each pole p gives the section c s / (s + p). The share is the section's part of the in-band fall of L on the fit points.\n"
    );
    let _ = writeln!(out, "| pole | p / 2 pi (Hz) | residue c (Ohm/mm) | section | R (Ohm/mm) | reactive element | share of L fall (%) |");
    let _ = writeln!(out, "|---:|---:|---:|---|---:|---|---:|");
    for (k, (&pole, &residue)) in fit.poles.iter().zip(&fit.residues).enumerate() {
        let fall = fall(pole, residue, first, last);
        let (kind, r, element) = match Section::from_pole(pole, residue) {
            Some(section) => section_row(&section),
            None => ("none".into(), "0".into(), "zero residue".into()),
        };
        let _ = writeln!(
            out,
            "| {} | {:.6e} | {:.6} | {kind} | {r} | {element} | {:.2} |",
            k + 1,
            pole / TWO_PI,
            residue * 1e-3,
            100.0 * fall / fit.l_span
        );
    }
    let _ = writeln!(out, "\nThe section of pole {} gives most of the in-band fall of L.", fit.dominant + 1);

    // removed roots
    let _ = writeln!(out, "\n## 3 Removed roots\n");
    if chosen.removed.is_empty() {
        let _ = writeln!(out, "No root of the kept order's denominator was removed.");
    } else {
        let _ = writeln!(out, "These roots of the kept order's denominator are not Foster poles and were removed before the residue fit.\n");
        let _ = writeln!(out, "| root, real (rad/s) | root, imaginary (rad/s) | reason |");
        let _ = writeln!(out, "|---:|---:|---|");
        for removed in &chosen.removed {
            let _ = writeln!(out, "| {:.6e} | {:.6e} | {} |", removed.root.re, removed.root.im, removed.reason.text());
        }
    }

    // transforms
    let _ = writeln!(out, "\n## 4 Transforms\n");
    let transformed: Vec<_> = fit.network.sections.iter().filter(|s| matches!(s, Section::Rc { .. })).collect();
    if transformed.is_empty() {
        let _ = writeln!(out, "Every residue is positive, so no section was transformed.");
    } else {
        let _ = writeln!(
            out,
            "Each negative section was replaced by a parallel RC, and its negative resistance was folded into R_dc (section VI-C).\n"
        );
        let _ = writeln!(out, "| R (Ohm/mm) | C x length (F m) | folded into R_dc (Ohm/mm) |");
        let _ = writeln!(out, "|---:|---:|---:|");
        for section in transformed {
            if let Section::Rc { resistance_ohm_per_m: r, capacitance_f_m: c } = *section {
                let _ = writeln!(out, "| {:.6} | {c:.6e} | {:.6} |", r * 1e-3, -r * 1e-3);
            }
        }
    }

    // orders tried
    let _ = writeln!(out, "\n## 5 Orders tried\n");
    let _ = writeln!(out, "Each order tried is listed with its worst fit-point errors as shares of the in-band change.\n");
    let _ = writeln!(out, "| order | poles kept | roots removed | R error (%) | L error (%) | note |");
    let _ = writeln!(out, "|---:|---:|---:|---:|---:|---|");
    for attempt in &fit.attempts {
        let _ = writeln!(
            out,
            "| {} | {} | {} | {:.3} | {:.3} | {} |",
            attempt.order,
            attempt.poles.len(),
            attempt.removed.len(),
            100.0 * attempt.r_error / fit.r_span,
            100.0 * attempt.l_error / fit.l_span,
            attempt.note.as_deref().unwrap_or("")
        );
    }
    out
}
