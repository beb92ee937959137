// -----------------------------------------------------------------------------
// setrc.rs : set_layer_rc and set_wire_rc lines of setRC.tcl
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use nom::Parser;
use nom::bytes::complete::take_while1;
use nom::character::complete::{space0, space1};
use nom::combinator::all_consuming;
use nom::multi::separated_list1;
use nom::number::complete::double;
use nom::sequence::delimited;

use crate::error::{Error, Result};

/// One set_layer_rc or set_wire_rc line, values as written (platform units).
#[derive(Debug, Clone, PartialEq)]
pub struct Setting {
    /// layer or via name, or the wire class (signal, clock)
    pub name: String,
    pub via: bool,
    pub wire: bool,
    pub resistance: Option<f64>,
    pub capacitance: Option<f64>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct SetRc {
    pub path: PathBuf,
    pub settings: Vec<Setting>,
}

impl SetRc {
    /// set_layer_rc -layer NAME
    pub fn layer(&self, name: &str) -> Option<&Setting> {
        self.settings.iter().find(|setting| !setting.via && !setting.wire && setting.name == name)
    }
}

fn words(line: &str) -> nom::IResult<&str, Vec<&str>> {
    all_consuming(delimited(space0, separated_list1(space1, take_while1(|c: char| !c.is_whitespace())), space0)).parse(line)
}

fn value(text: &str) -> Option<f64> {
    let parsed: nom::IResult<&str, f64> = all_consuming(double).parse(text);
    parsed.ok().map(|(_, value)| value).filter(|value| value.is_finite() && *value >= 0.0)
}

fn setting(words: &[&str], line: usize) -> std::result::Result<Setting, String> {
    let command = words[0];
    let mut found = Setting { name: String::new(), via: false, wire: false, resistance: None, capacitance: None, line };
    let mut at = 1;
    while at < words.len() {
        let option = words[at];
        let argument = words.get(at + 1).copied();
        match (command, option) {
            ("set_layer_rc", "-layer" | "-via") => {
                let Some(name) = argument else {
                    return Err(format!("{option} needs a name"));
                };
                if !found.name.is_empty() {
                    return Err("a line names one layer or via".into());
                }
                found.name = name.to_string();
                found.via = option == "-via";
                at += 2;
            }
            ("set_wire_rc", "-signal" | "-clock") => {
                if !found.name.is_empty() {
                    return Err("set_wire_rc takes -signal or -clock, not both".into());
                }
                found.name = option[1..].to_string();
                found.wire = true;
                at += 1;
            }
            (_, "-resistance" | "-capacitance") => {
                let number = argument
                    .and_then(value)
                    .ok_or_else(|| format!("{option} needs a number of at least 0, got {}", argument.unwrap_or("nothing")))?;
                let slot = if option == "-resistance" { &mut found.resistance } else { &mut found.capacitance };
                if slot.is_some() {
                    return Err(format!("{option} is given twice"));
                }
                *slot = Some(number);
                at += 2;
            }
            _ => return Err(format!("{command} option {option} is not read")),
        }
    }
    if found.name.is_empty() {
        return Err(format!(
            "{command} names no {}",
            if command == "set_wire_rc" { "wire class (-signal or -clock)" } else { "layer or via" }
        ));
    }
    if found.resistance.is_none() && found.capacitance.is_none() {
        return Err(format!("{command} {} sets neither -resistance nor -capacitance", found.name));
    }
    if found.via && found.capacitance.is_some() {
        return Err(format!("via {} takes no -capacitance", found.name));
    }
    Ok(found)
}

pub fn read(path: &Path) -> Result<SetRc> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path)
}

/// Every line is a comment, blank, or a set_layer_rc or set_wire_rc command.
pub fn parse(text: &str, path: &Path) -> Result<SetRc> {
    let mut settings: Vec<Setting> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (_, found) = words(trimmed).map_err(|_| Error::parse(path, number, format!("cannot read \"{line}\"")))?;
        let entry = match found[0] {
            "set_layer_rc" | "set_wire_rc" => setting(&found, number).map_err(|message| Error::parse(path, number, message))?,
            other => return Err(Error::parse(path, number, format!("command {other} is not read; expected set_layer_rc or set_wire_rc"))),
        };
        if let Some(earlier) = settings.iter().find(|kept| kept.name == entry.name && kept.via == entry.via && kept.wire == entry.wire) {
            return Err(Error::parse(path, number, format!("{} is set again (first at line {})", entry.name, earlier.line)));
        }
        settings.push(entry);
    }
    if settings.is_empty() {
        return Err(Error::parse(path, 1, "no set_layer_rc line"));
    }
    Ok(SetRc { path: path.to_path_buf(), settings })
}

#[cfg(test)]
mod tests {
    use crate::tech::setrc::*;

    const SAMPLE: &str = "# correlation result\n\
        set_layer_rc -layer M6 -resistance 1.18619E-02 -capacitance 1.76146E-01\n\
        set_layer_rc -layer M7 -resistance 1.25311E-02 -capacitance 1.47030E-01\n\
        set_wire_rc -clock -resistance 5.13971E-02 -capacitance 1.44549E-01\n\
        \n\
        set_layer_rc -via V7 -resistance 8.20E-03\n";

    #[test]
    fn layers_vias_and_wire_classes() {
        let settings = parse(SAMPLE, Path::new("setRC.tcl")).unwrap();
        let m7 = settings.layer("M7").unwrap();
        assert_eq!((m7.resistance, m7.capacitance, m7.line), (Some(1.25311e-2), Some(1.47030e-1), 3));
        assert!(settings.layer("V7").is_none());
        assert!(settings.layer("clock").is_none());
        assert_eq!(settings.settings.len(), 4);
        assert!(settings.layer("M8").is_none());
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        let cases = [
            ("set_layer_rc -layer M7 -resistance 1.2x5E-02\n", 1, "-resistance needs a number"),
            ("set_layer_rc -layer M7 -resistance -1.0\n", 1, "-resistance needs a number"),
            ("# c\nset_layer_rc -layer M7 -resistanse 1.0\n", 2, "option -resistanse is not read"),
            ("set_layer_rc -layer M7\n", 1, "neither -resistance nor -capacitance"),
            ("set_layer_rc -resistance 1.0\n", 1, "names no layer or via"),
            ("set_layer_rc -layer M7 -resistance 1.0 -resistance 2.0\n", 1, "given twice"),
            ("set_layer_rc -layer M7 -resistance 1.0\nset_layer_rc -layer M7 -resistance 2.0\n", 2, "set again"),
            ("set_layer_rc -via V1 -resistance 1.0 -capacitance 1.0\n", 1, "takes no -capacitance"),
            ("puts hello\n", 1, "command puts is not read"),
            ("set_layer_rc -layer M7 -capacitance\n", 1, "-capacitance needs a number"),
            ("", 1, "no set_layer_rc line"),
        ];
        for (text, line, words) in cases {
            match parse(text, Path::new("setRC.tcl")) {
                Err(Error::Parse { line: found, message, .. }) => {
                    assert_eq!(found, line, "{text:?}");
                    assert!(message.contains(words), "{text:?}: {message}");
                }
                other => panic!("{text:?} gave {other:?}"),
            }
        }
    }

    #[test]
    fn missing_file_fails() {
        assert!(matches!(read(Path::new("no/such/setRC.tcl")), Err(Error::Io { .. })));
    }
}
