// -----------------------------------------------------------------------------
// tech : platform technology files under $FLOW_HOME
// -----------------------------------------------------------------------------

pub mod lef;
pub mod liberty;
pub mod rcx;
pub mod setrc;
pub mod units;

use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// Technology files of a kit, relative to $FLOW_HOME/platforms/KIT.
pub struct KitFiles {
    pub kit: &'static str,
    pub lef: &'static str,
    pub set_rc: &'static str,
    pub rcx: &'static str,
    /// set_layer_rc resistance to Ohm/m
    pub set_rc_resistance: f64,
    /// set_layer_rc capacitance to F/m
    pub set_rc_capacitance: f64,
    pub set_rc_resistance_unit: &'static str,
    pub set_rc_capacitance_unit: &'static str,
}

// OpenROAD takes set_layer_rc values in the units of the first Liberty read
// per micron. ASAP7's Liberty is in kOhm and fF, so these are kOhm/um and fF/um.
pub const KITS: &[KitFiles] = &[KitFiles {
    kit: "asap7",
    lef: "lef/asap7_tech_1x_201209.lef",
    set_rc: "setRC.tcl",
    rcx: "rcx_patterns.rules",
    set_rc_resistance: 1.0e9,
    set_rc_capacitance: 1.0e-9,
    set_rc_resistance_unit: "kOhm/um",
    set_rc_capacitance_unit: "fF/um",
}];

/// The technology files of one kit, read and checked.
pub struct Platform {
    pub files: &'static KitFiles,
    pub folder: PathBuf,
    pub lef: lef::Lef,
    pub set_rc: setrc::SetRc,
    pub rcx: rcx::Rcx,
}

/// $FLOW_HOME, which must name a folder.
pub fn flow_home() -> Result<PathBuf> {
    let value = std::env::var_os("FLOW_HOME").filter(|value| !value.is_empty()).ok_or_else(|| {
        Error::Tech("FLOW_HOME is not set; it must name the OpenROAD flow folder that holds platforms/".into())
    })?;
    let folder = PathBuf::from(value);
    if !folder.is_dir() {
        return Err(Error::Tech(format!("FLOW_HOME is {}, which is not a folder", folder.display())));
    }
    Ok(folder)
}

/// Reads the kit's LEF, setRC.tcl and RCX rules from $FLOW_HOME/platforms/KIT.
pub fn load(kit: &str) -> Result<Platform> {
    let home = flow_home()?;
    load_from(&home, kit)
}

pub fn load_from(home: &Path, kit: &str) -> Result<Platform> {
    let folder = home.join("platforms").join(kit);
    let known: Vec<&str> = KITS.iter().map(|files| files.kit).collect();
    let Some(files) = KITS.iter().find(|files| files.kit == kit) else {
        let place = if folder.is_dir() { "is on this machine" } else { "is not on this machine" };
        return Err(Error::Tech(format!(
            "kit {kit} {place} ({}); abric reads the technology files of {} only",
            folder.display(),
            known.join(", ")
        )));
    };
    if !folder.is_dir() {
        return Err(Error::Tech(format!("kit {kit} is not on this machine: {} is not a folder", folder.display())));
    }
    Ok(Platform {
        files,
        lef: lef::read(&folder.join(files.lef))?,
        set_rc: setrc::read(&folder.join(files.set_rc))?,
        rcx: rcx::read(&folder.join(files.rcx))?,
        folder,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use super::units::microns;

    #[test]
    fn set_rc_resistance_unit_against_the_rcx_rules() {
        // setRC.tcl and the RCX rules give M6 and M7 within 0.2 % of each other once
        // kOhm/um and Ohm/nm are both taken to Ohm/m, so a unit off by 1000 fails here
        let platform = load("asap7").expect("the asap7 platform under $FLOW_HOME");
        for (layer, metal) in [("M6", 6), ("M7", 7)] {
            let set_rc = platform.set_rc.layer(layer).unwrap().resistance.unwrap() * platform.files.set_rc_resistance;
            let width = microns(platform.lef.layer(layer).unwrap().width.unwrap());
            let rules = platform.rcx.resistance(metal, width).unwrap().0 * 1.0e9;
            assert!((set_rc / rules - 1.0).abs() < 0.01, "{layer}: {set_rc} against {rules} Ohm/m");
        }
    }

    #[test]
    fn a_kit_that_is_not_here() {
        let home = std::env::temp_dir();
        let error = load_from(&home, "nokit").err().expect("nokit must fail").to_string();
        assert!(error.contains("kit nokit is not on this machine"), "{error}");
    }
}
