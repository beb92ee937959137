// -----------------------------------------------------------------------------
// fitted.rs : ladders of a fitted case, checked against its files
// -----------------------------------------------------------------------------

use std::path::Path;

use super::ladder::{self, Segments};
use crate::error::{Error, Result};
use crate::field::sweep::Problem;
use crate::{field, fit};

pub const LADDER_RLC: &str = "spine_rlc.sp";
pub const LADDER_RC: &str = "spine_rc.sp";

/// Relative agreement of zloop.csv's R_dc and L_inf with the case file solved again.
pub const SAME_SECTION: f64 = 1e-9;

/// zloop.csv and foster.json of `out`, checked to belong to the case of `problem` and to each other.
pub fn fitted(problem: &Problem, out: &Path) -> Result<(field::zloop::Zloop, fit::foster::FosterFile)> {
    let name = &problem.section.name;
    let zloop = field::zloop::read(&out.join("zloop.csv"))?;
    let foster = fit::foster::read(&out.join("foster.json"))?;
    if foster.case != *name {
        return Err(Error::Fit(format!("{} holds case {}, not {name}", out.join("foster.json").display(), foster.case)));
    }
    if foster.zloop != fit::foster::Stamp::of(&zloop) {
        return Err(Error::Fit(format!(
            "{} was fitted to another zloop.csv than the one in {}; run abric fit again",
            out.join("foster.json").display(),
            out.display()
        )));
    }

    // a case file edited since the solve must not lend its C' and R' to an older fit
    for (what, written, solved) in [
        ("R_dc", zloop.r_dc, problem.dc_resistance()?),
        ("L_inf", zloop.l_inf, problem.infinite_frequency_inductance()?),
    ] {
        if !((written - solved).abs() <= SAME_SECTION * solved.abs()) {
            return Err(Error::Fit(format!(
                "{} gives {what} = {written:.9e}, but case {name} as its file now stands gives {solved:.9e}; run abric run again",
                out.join("zloop.csv").display()
            )));
        }
    }
    Ok((zloop, foster))
}

/// Both ladders of a fitted case as text, with what set them.
pub struct Ladders {
    pub segments: Segments,
    pub rlc: String,
    pub rc: String,
    /// Ohm/m, exact DC loop resistance
    pub loop_resistance: f64,
    pub lengths: Vec<f64>,
}

/// The ladders of `out`/foster.json and `out`/zloop.csv, at the case's longest length and t_r.
pub fn ladder_texts(problem: &Problem, out: &Path) -> Result<Ladders> {
    let section = &problem.section;
    let Some(technology) = &section.technology else {
        return Err(Error::Case {
            path: section.path.clone(),
            message: "the case has no [section] on a kit, so it has no C', lengths or t_r, and no ladder can be written".into(),
        });
    };
    let (zloop, foster) = fitted(problem, out)?;
    let longest = technology.lengths.iter().copied().fold(f64::NAN, f64::max);
    let first = zloop.points.first().ok_or_else(|| Error::Fit("zloop.csv has no points".into()))?;
    let segments = Segments::new(longest, first.inductance, technology.capacitance, technology.transition)?;
    let sources = format!("{} and {}", out.join("foster.json").display(), out.join("zloop.csv").display());
    let rlc = ladder::rlc(&section.name, &sources, &foster.network, &segments, longest)?;
    let rc = ladder::rc(
        &section.name,
        &format!("the signal's R' and C' of case file {}", section.path.display()),
        technology.signal_resistance,
        &segments,
        longest,
    )?;
    Ok(Ladders { segments, rlc, rc, loop_resistance: zloop.r_dc, lengths: technology.lengths.clone() })
}

/// `out`/`file` must exist and hold `expected` from its .subckt line on.
///
/// The header names the folder as it was spelled, so only the netlist is compared.
pub(crate) fn written_as(out: &Path, file: &str, expected: &str) -> Result<()> {
    let written = out.join(file);
    if !written.exists() {
        return Err(Error::Ladder(format!("{} is missing; run abric ladders first", written.display())));
    }
    let text = std::fs::read_to_string(&written).map_err(|cause| Error::io(&written, cause))?;
    if netlist(&text) != netlist(expected) {
        return Err(Error::Ladder(format!(
            "{} was not written from this case's foster.json and zloop.csv; run abric ladders again",
            written.display()
        )));
    }
    Ok(())
}

/// A subcircuit's text from its .subckt line on.
fn netlist(text: &str) -> &str {
    text.find(".subckt").map_or(text, |start| &text[start..])
}
