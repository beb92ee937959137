// -----------------------------------------------------------------------------
// foster.rs : Foster network per unit length and foster.json
// -----------------------------------------------------------------------------

use std::path::Path;

use num_complex::Complex64;
use serde::{Deserialize, Serialize};

use crate::error::{Error, Result};
use crate::field::zloop::Zloop;

/// One parallel section of the series branch, per unit length.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "lowercase", deny_unknown_fields)]
pub enum Section {
    /// parallel R and L: R' (Ohm/m), L' (H/m)
    Rl { resistance_ohm_per_m: f64, inductance_h_per_m: f64 },
    /// parallel R and C: R' (Ohm/m) and C x length (F m), so R C is the same for any length
    Rc { resistance_ohm_per_m: f64, capacitance_f_m: f64 },
}

impl Section {
    /// Section of pole p (rad/s) and residue c (Ohm/m), c s / (s + p); None for c = 0.
    ///
    /// A negative residue gives c - c p / (s + p): a positive parallel RC of R = -c and
    /// R C = 1 / p, in series with the negative resistance c that is folded into R_dc.
    pub fn from_pole(pole: f64, residue: f64) -> Option<Section> {
        if residue > 0.0 {
            Some(Section::Rl { resistance_ohm_per_m: residue, inductance_h_per_m: residue / pole })
        } else if residue < 0.0 {
            Some(Section::Rc { resistance_ohm_per_m: -residue, capacitance_f_m: 1.0 / (-residue * pole) })
        } else {
            None
        }
    }

    /// Ohm/m at omega (rad/s)
    pub fn impedance(&self, omega: f64) -> Complex64 {
        let s = Complex64::new(0.0, omega);
        match *self {
            Section::Rl { resistance_ohm_per_m: r, inductance_h_per_m: l } => r * s * l / (r + s * l),
            Section::Rc { resistance_ohm_per_m: r, capacitance_f_m: c } => r / (1.0 + s * r * c),
        }
    }

    /// The part of R_dc that this section moves into itself (Ohm/m).
    pub fn folded_resistance(&self) -> f64 {
        match *self {
            Section::Rl { .. } => 0.0,
            Section::Rc { resistance_ohm_per_m: r, .. } => r,
        }
    }

    fn check(&self) -> std::result::Result<(), String> {
        let (a, b) = match *self {
            Section::Rl { resistance_ohm_per_m: r, inductance_h_per_m: l } => (r, l),
            Section::Rc { resistance_ohm_per_m: r, capacitance_f_m: c } => (r, c),
        };
        if a.is_finite() && b.is_finite() && a > 0.0 && b > 0.0 {
            Ok(())
        } else {
            Err(format!("section {self:?} needs positive finite values"))
        }
    }
}

/// Series branch per unit length: R_dc + s L_inf + sections.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Network {
    /// after the negative resistances of RC sections are folded in (Ohm/m)
    pub r_dc_ohm_per_m: f64,
    pub l_inf_h_per_m: f64,
    pub sections: Vec<Section>,
}

impl Network {
    /// Step 5 on fitted poles and residues; an R_dc that turns negative is an error.
    pub fn from_poles(r_dc: f64, l_inf: f64, poles: &[f64], residues: &[f64]) -> Result<Network> {
        let sections: Vec<Section> =
            poles.iter().zip(residues).filter_map(|(&pole, &residue)| Section::from_pole(pole, residue)).collect();
        let folded: f64 = sections.iter().map(Section::folded_resistance).sum();
        let network = Network { r_dc_ohm_per_m: r_dc - folded, l_inf_h_per_m: l_inf, sections };
        if !(network.r_dc_ohm_per_m > 0.0) {
            return Err(Error::Fit(format!(
                "R_dc after folding is {:.6e} Ohm/m: the RC sections take {:.6e} of the {:.6e} Ohm/m at DC, so no positive network exists and no model is written",
                network.r_dc_ohm_per_m, folded, r_dc
            )));
        }
        Ok(network)
    }

    /// Ohm/m at omega (rad/s)
    pub fn impedance(&self, omega: f64) -> Complex64 {
        let mut z = Complex64::new(self.r_dc_ohm_per_m, omega * self.l_inf_h_per_m);
        for section in &self.sections {
            z += section.impedance(omega);
        }
        z
    }

    /// Every value positive and finite.
    pub fn check(&self) -> std::result::Result<(), String> {
        for (name, value) in [("r_dc_ohm_per_m", self.r_dc_ohm_per_m), ("l_inf_h_per_m", self.l_inf_h_per_m)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("{name} is {value}, a positive number is needed"));
            }
        }
        self.sections.iter().try_for_each(Section::check)
    }
}

/// What the fit read of zloop.csv, so that a later stage can tell a model of another sweep or mesh.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stamp {
    pub r_dc_ohm_per_m: f64,
    pub l_inf_h_per_m: f64,
    pub first_hz: f64,
    pub last_hz: f64,
    pub points: usize,
}

impl Stamp {
    pub fn of(zloop: &Zloop) -> Stamp {
        Stamp {
            r_dc_ohm_per_m: zloop.r_dc,
            l_inf_h_per_m: zloop.l_inf,
            first_hz: zloop.points.first().map_or(0.0, |p| p.frequency),
            last_hz: zloop.points.last().map_or(0.0, |p| p.frequency),
            points: zloop.points.len(),
        }
    }
}

/// foster.json: the network, the poles and residues it came from, and its origin.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FosterFile {
    pub generator: String,
    pub case: String,
    pub source: String,
    pub zloop: Stamp,
    pub network: Network,
    pub poles_rad_per_s: Vec<f64>,
    pub residues_ohm_per_m: Vec<f64>,
}

pub fn write(path: &Path, file: &FosterFile) -> Result<()> {
    let text = serde_json::to_string_pretty(file).map_err(|cause| Error::Fit(format!("{}: {cause}", path.display())))?;
    std::fs::write(path, text + "\n").map_err(|cause| Error::io(path, cause))
}

pub fn read(path: &Path) -> Result<FosterFile> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    let file: FosterFile = serde_json::from_str(&text)
        .map_err(|cause| Error::parse(path, cause.line(), format!("cannot read foster.json: {cause}")))?;
    file.network.check().map_err(|message| Error::parse(path, 1, message))?;
    Ok(file)
}

#[cfg(test)]
mod tests {
    use crate::fit::foster::*;

    #[test]
    fn negative_residue_becomes_rc_with_equal_impedance() {
        // c s / (s + p) with c = -2, p = 1e10 against RC (R = 2, RC = 1e-10) less 2
        let (pole, residue) = (1.0e10, -2.0);
        let section = Section::from_pole(pole, residue).unwrap();
        assert_eq!(section, Section::Rc { resistance_ohm_per_m: 2.0, capacitance_f_m: 5.0e-11 });
        for omega in [1.0e8, 1.0e10, 1.0e12] {
            let s = Complex64::new(0.0, omega);
            let original = residue * s / (s + pole);
            let transformed = section.impedance(omega) - 2.0;
            assert!((original - transformed).norm() < 1e-12 * original.norm().max(1.0));
        }
    }

    #[test]
    fn folding_past_dc_resistance_fails() {
        assert!(Network::from_poles(1.0, 1e-7, &[1e10], &[-0.99]).is_ok());
        match Network::from_poles(1.0, 1e-7, &[1e10], &[-1.01]) {
            Err(Error::Fit(message)) => assert!(message.contains("R_dc after folding"), "{message}"),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn file_reads_back_and_garbled_file_fails() {
        let folder = std::env::temp_dir().join(format!("abric-foster-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("foster.json");
        let network = Network::from_poles(300.0, 4e-7, &[1e11, 5e11], &[20.0, -3.0]).unwrap();
        let file = FosterFile {
            generator: "test".into(),
            case: "c".into(),
            source: "zloop.csv".into(),
            zloop: Stamp { r_dc_ohm_per_m: 297.0, l_inf_h_per_m: 4e-7, first_hz: 1e6, last_hz: 2e11, points: 86 },
            network,
            poles_rad_per_s: vec![1e11, 5e11],
            residues_ohm_per_m: vec![20.0, -3.0],
        };
        write(&path, &file).unwrap();
        assert_eq!(read(&path).unwrap(), file);

        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replace("\"rl\"", "\"lr\"")).unwrap();
        assert!(matches!(read(&path), Err(Error::Parse { .. })));
        std::fs::write(&path, text.replace("\"r_dc_ohm_per_m\": 297", "\"r_dc_ohm_per_m\": -297")).unwrap();
        assert!(matches!(read(&path), Err(Error::Parse { .. })));
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert!(matches!(read(&path), Err(Error::Parse { .. })));
        assert!(matches!(read(&folder.join("none.json")), Err(Error::Io { .. })));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
