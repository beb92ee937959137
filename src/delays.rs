// -----------------------------------------------------------------------------
// delays.rs : SPEF, moments and OpenSTA of a laddered case
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::field::sweep::Problem;
use crate::net::fitted::{LADDER_RC, ladder_texts, written_as};
use crate::net::ladder::RcLadder;
use crate::net::moments::{self, Moments};
use crate::net::netlist::{self, Design};
use crate::net::{length_tag, spef};
use crate::spice::{self, DRIVER_OHM, LOAD, RAMP};
use crate::sta::read_spef::{self, Reading};
use crate::sta::remove;
use crate::tech::liberty::{self, Units};

pub const NETLIST: &str = "clock_path.v";

/// Kit corner whose Liberty OpenSTA reads with the SPEF.
pub const STA_CORNER: &str = "TT";

/// Everything that the SPEF stage found at one length.
#[derive(Debug, Clone, PartialEq)]
pub struct Length {
    pub spef: PathBuf,
    /// Elmore, D2M and ngspice with the delay deck's driver and load
    pub row: spice::moments::Row,
    /// the wire alone, from the driver pin into the load pin's capacitance
    pub pin_to_pin: Moments,
    pub reading: Reading,
}

/// What the SPEF stage found.
#[derive(Debug, Clone, PartialEq)]
pub struct Delays {
    pub kit: Kit,
    /// pi segments of the RC ladder in each SPEF
    pub segments: usize,
    pub driver_pin: String,
    pub load_pin: String,
    pub lengths: Vec<Length>,
}

/// spine_LEN.spef
pub fn spef_name(length: f64) -> String {
    format!("spine_{}.spef", length_tag(length))
}

/// read_spef_LEN.tcl
pub fn script_name(length: f64) -> String {
    format!("read_spef_{}.tcl", length_tag(length))
}

/// Removes every output of this stage from `out`.
pub fn remove_outputs(out: &Path) -> Result<()> {
    remove(out, &[NETLIST, spice::moments::DECK, spice::moments::LOG])?;
    remove_where(out, |name| {
        is_spef(name) || (name.starts_with("read_spef_") && (name.ends_with(".tcl") || name.ends_with(".log")))
    })
}

/// What OpenSTA and the moments take from the kit's Liberty.
#[derive(Debug, Clone, PartialEq)]
pub struct Kit {
    /// one file a family and flavour of the design's cells
    pub libraries: Vec<PathBuf>,
    /// the same in every file
    pub units: Units,
    /// F, the capacitance of the net's load pin
    pub pin_capacitance: f64,
}

/// The kit's NLDM Liberty of the design's cells at `corner`, and the load pin of `net`.
pub fn kit(design: &Design, net: &str, corner: &str) -> Result<Kit> {
    let folder = liberty::nldm_folder("asap7")?;
    let mut libraries: Vec<PathBuf> = Vec::new();
    for instance in &design.instances {
        let file = liberty::kit_file(&folder, liberty::family(&instance.cell)?, liberty::flavour(&instance.cell)?, corner)?;
        if !libraries.contains(&file) {
            libraries.push(file);
        }
    }

    let (_, load) = design.ends(net)?;
    let mut units: Option<Units> = None;
    let mut pin_capacitance = None;
    for path in &libraries {
        let library = liberty::read(path)?;
        match units {
            None => units = Some(library.units),
            Some(first) if first != library.units => {
                return Err(Error::Spef(format!("{} is not in the units of {}", path.display(), libraries[0].display())));
            }
            Some(_) => {}
        }
        if library.cell(&load.instance.cell).is_ok() {
            pin_capacitance = Some(library.pin_capacitance(&load.instance.cell, &load.connection.pin)?);
        }
    }
    let units = units.ok_or_else(|| Error::Spef(format!("design {} has no cell", design.name)))?;
    let pin_capacitance = pin_capacitance.ok_or_else(|| Error::Spef(format!("no kit Liberty holds {}", load.instance.cell)))?;
    Ok(Kit { libraries, units, pin_capacitance })
}

/// Removes the files of `out` whose names are `stale`.
fn remove_where(out: &Path, stale: impl Fn(&str) -> bool) -> Result<()> {
    let Ok(entries) = std::fs::read_dir(out) else { return Ok(()) };
    for entry in entries.flatten() {
        if stale(&entry.file_name().to_string_lossy()) {
            std::fs::remove_file(entry.path()).map_err(|cause| Error::io(&entry.path(), cause))?;
        }
    }
    Ok(())
}

fn is_spef(name: &str) -> bool {
    name.starts_with("spine_") && name.ends_with(".spef")
}

/// Removes the SPEF files of `out`, which a failed stage must not leave.
pub fn remove_spef(out: &Path) -> Result<()> {
    remove_where(out, is_spef)
}

/// Release 2 SPEF stage of a laddered case: per length a SPEF read by OpenSTA, and Elmore and D2M
/// against ngspice.
///
/// The caller clears the outputs first and removes the SPEF files when this fails.
pub(crate) fn run(problem: &Problem, out: &Path, progress: bool) -> Result<Delays> {
    let name = &problem.section.name;

    // the RC ladder as abric ladders wrote it
    let ladders = ladder_texts(problem, out)?;
    written_as(out, LADDER_RC, &ladders.rc)?;
    let technology = problem.section.technology.as_ref().expect("ladder_texts needs a kit");
    let count = ladders.segments.count;

    // kit Liberty: units and the load pin
    let design = netlist::clock_path();
    let (driver, load) = design.ends(netlist::SPINE_NET)?;
    let kit = kit(&design, netlist::SPINE_NET, STA_CORNER)?;

    // netlist of the clock path
    let generator = format!("abric {}", env!("CARGO_PKG_VERSION"));
    let verilog = out.join(NETLIST);
    std::fs::write(&verilog, design.verilog(&generator)?).map_err(|cause| Error::io(&verilog, cause))?;

    // one SPEF a length, each read by OpenSTA
    let date = spef::now();
    let mut found = Vec::new();
    for &length in &technology.lengths {
        let ladder = RcLadder::new(technology.signal_resistance, technology.capacitance, count, length)?;
        let net = spef::Net {
            name: netlist::SPINE_NET,
            ladder: &ladder,
            resistance: technology.signal_resistance,
            capacitance: technology.capacitance,
        };
        let file = spef_name(length);
        let path = out.join(&file);
        let text = spef::write(&design, &[net], &kit.units, &format!("{generator} spef"), &date)?;
        std::fs::write(&path, text).map_err(|cause| Error::io(&path, cause))?;

        let job = read_spef::Job {
            design: &design,
            net: netlist::SPINE_NET,
            libraries: &kit.libraries,
            units: &kit.units,
            netlist: NETLIST,
            spef: &file,
            transition: RAMP,
            clock_port: netlist::CLOCK_PORT,
        };
        let reading = read_spef::check(out, &script_name(length), &job, ladder.total_capacitance())?;
        if progress {
            let arnoldi = reading.delays[0];
            eprintln!(
                "spef {name}: {:.1} um, wrote {}, read by OpenSTA with no warning, wire delay {:.3} ps rise and {:.3} ps fall under {}",
                length * 1e6,
                path.display(),
                arnoldi.rise * 1e12,
                arnoldi.fall * 1e12,
                read_spef::CALCULATORS[0]
            );
        }
        let deck = moments::far_end(&ladder, DRIVER_OHM, LOAD)?;
        let pin_to_pin = moments::far_end(&ladder, 0.0, kit.pin_capacitance)?;
        found.push((length, path, deck, pin_to_pin, reading));
    }

    // Elmore and D2M against ngspice
    let deck_moments: Vec<(f64, Moments)> = found.iter().map(|(length, _, deck, _, _)| (*length, *deck)).collect();
    let rows = spice::moments::measure(out, name, &ladders.rc, &deck_moments, ladders.loop_resistance, technology.capacitance)?;
    let lengths: Vec<Length> = found
        .into_iter()
        .zip(rows)
        .map(|((_, spef, _, pin_to_pin, reading), row)| Length { spef, row, pin_to_pin, reading })
        .collect();
    if progress {
        for length in &lengths {
            let row = &length.row;
            eprintln!(
                "moments {name}: {:.1} um, Elmore {:.3} ps, D2M {:.3} ps, ngspice {:.3} ps",
                row.length * 1e6,
                row.elmore * 1e12,
                row.d2m * 1e12,
                row.ngspice * 1e12
            );
        }
    }

    Ok(Delays { kit, segments: count, driver_pin: driver.path(), load_pin: load.path(), lengths })
}
