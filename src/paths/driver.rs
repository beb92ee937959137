// -----------------------------------------------------------------------------
// driver.rs : clock driver against its load index
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use super::arcs::{SINKS, Sink};
use crate::error::{Error, Result};
use crate::section::Section;
use crate::tech::liberty::{self, Library};

/// Kit corner of the load index and the sink pins.
pub const CORNER: &str = "TT";

/// Output pin of the driver cell.
pub const DRIVER_PIN: &str = "Y";

/// What the load index check found for a case.
#[derive(Debug, Clone, PartialEq)]
pub struct LoadIndex {
    pub driver: String,
    /// F, least load point of the driver's timing tables
    pub least: f64,
    /// F, greatest load point of the driver's timing tables
    pub greatest: f64,
    /// the sink of largest clock pin
    pub sink: &'static str,
    /// F, that sink's clock pin
    pub pin: f64,
    /// each length of the case (m) and its load, C' times the length plus the pin (F)
    pub loads: Vec<(f64, f64)>,
}

/// The largest of named capacitances; the first of equal ones.
pub fn largest<'a>(pins: &[(&'a str, f64)]) -> Option<(&'a str, f64)> {
    pins.iter().copied().reduce(|kept, next| if next.1 > kept.1 { next } else { kept })
}

/// Clock pin capacitance (F) of each sink, from the NLDM files of `folder` at `corner`.
pub fn sink_pins(folder: &Path, corner: &str) -> Result<Vec<(&'static str, f64)>> {
    let mut libraries: Vec<(PathBuf, Library)> = Vec::new();
    let mut pins = Vec::with_capacity(SINKS.len());
    for Sink { cell, clock_pin: pin, .. } in SINKS {
        let path = liberty::kit_file(folder, liberty::family(cell)?, liberty::flavour(cell)?, corner)?;
        let at = match libraries.iter().position(|(kept, _)| *kept == path) {
            Some(at) => at,
            None => {
                let library = liberty::read(&path)?;
                libraries.push((path, library));
                libraries.len() - 1
            }
        };
        pins.push((cell, libraries[at].1.pin_capacitance(cell, pin)?));
    }
    Ok(pins)
}

/// Design review R3-1: at every length of the case, the ladder's C' times the length plus
/// the largest sink clock pin must lie inside the load index of the case's driver.
pub fn ladder_in_load_index(section: &Section) -> Result<LoadIndex> {
    let Some(technology) = &section.technology else {
        return Err(Error::case(&section.path, "the case has no [section] on a kit, so it has no C' and no driver"));
    };
    ladder_in_load_index_from(section, &liberty::nldm_folder(&technology.kit)?)
}

/// The same, with the kit's NLDM files read from `folder`.
pub fn ladder_in_load_index_from(section: &Section, folder: &Path) -> Result<LoadIndex> {
    let fail = |message: String| Error::case(&section.path, message);
    let Some(technology) = &section.technology else {
        return Err(fail("the case has no [section] on a kit, so it has no C' and no driver".into()));
    };
    let Some(driver) = &section.driver else {
        return Err(fail("the case names no clock driver in [paths]".into()));
    };

    // driver and sinks
    let path = liberty::kit_file(folder, liberty::family(driver)?, liberty::flavour(driver)?, CORNER)?;
    let (least, greatest) = liberty::read(&path)?.load_index(driver, DRIVER_PIN)?;
    let (sink, pin) = largest(&sink_pins(folder, CORNER)?).expect("SINKS is not empty");

    // every length
    let mut loads = Vec::with_capacity(technology.lengths.len());
    for &length in &technology.lengths {
        let load = technology.capacitance * length + pin;
        if !(least <= load && load <= greatest) {
            return Err(fail(format!(
                "{} at {:.3} um loads {driver} with {:.4} fF (the ladder and the clock pin of {sink}), \
                 outside its load index of {:.4} to {:.4} fF at {CORNER}",
                section.name,
                length * 1e6,
                load * 1e15,
                least * 1e15,
                greatest * 1e15
            )));
        }
        loads.push((length, load));
    }
    Ok(LoadIndex { driver: driver.clone(), least, greatest, sink, pin, loads })
}
