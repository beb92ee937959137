// -----------------------------------------------------------------------------
// card.rs : kit model cards merged into one corner card
// -----------------------------------------------------------------------------

use std::collections::HashMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::prepare::{KIT, MODEL_PREFIX, pdk_root};
use crate::error::{Error, Result};

/// Kit processes and their value of the deck parameter `corner`.
pub const CORNERS: [(&str, u32); 3] = [("tt", 0), ("ss", 1), ("ff", 2)];

/// File name of the merged card.
pub const MERGED: &str = "corners.pm";

/// BSIM-CMG parameter declarations with their defaults, under $PDK_ROOT.
pub const DEFAULTS: &str = "asap7/bsimcmg/bsimcmg_parameters.include";

/// One .model of a card; `type` is a parameter.
#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub name: String,
    /// bsimcmg_va
    pub kind: String,
    /// names lower-cased, in the card's order
    pub parameters: Vec<(String, f64)>,
}

impl Model {
    pub fn parameter(&self, name: &str) -> Option<f64> {
        self.parameters.iter().find(|(known, _)| known == name).map(|(_, value)| *value)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Card {
    pub path: PathBuf,
    pub models: Vec<Model>,
}

impl Card {
    pub fn model(&self, name: &str) -> Option<&Model> {
        self.models.iter().find(|model| model.name == name)
    }
}

/// One corner of the signoff limits.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    /// tt, ss or ff
    pub process: String,
    /// V
    pub vdd: f64,
    /// C
    pub temp: f64,
}

impl Corner {
    /// The deck parameter `corner` of its process.
    pub fn number(&self) -> Result<u32> {
        let found = CORNERS.iter().find(|(process, _)| *process == self.process);
        found.map(|(_, number)| *number).ok_or_else(|| {
            Error::Spice(format!("corner {} has process {}, not tt, ss or ff", self.name, self.process))
        })
    }
}

/// The kit card $PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm of `process`.
pub fn kit_card(process: &str) -> Result<PathBuf> {
    if !CORNERS.iter().any(|(known, _)| *known == process) {
        return Err(Error::Spice(format!("process {process} is not tt, ss or ff, so it has no kit card")));
    }
    let path = pdk_root()?.join(KIT).join("models/ngspice").join(format!("7nm_{}.pm", process.to_uppercase()));
    if !path.is_file() {
        return Err(Error::Spice(format!("the kit card {} of process {process} is missing", path.display())));
    }
    Ok(path)
}

/// Parameters of `name = value` pairs, names lower-cased.
fn pairs(text: &str) -> std::result::Result<Vec<(String, f64)>, String> {
    let spaced = text.replace('=', " = ");
    let words: Vec<&str> = spaced.split_whitespace().collect();
    let mut found = Vec::new();
    for chunk in words.chunks(3) {
        let [name, "=", value] = chunk else {
            return Err(format!("cannot read \"{}\" as name = value", chunk.join(" ")));
        };
        if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("cannot read \"{}\" as name = value", chunk.join(" ")));
        }
        let number = value.parse::<f64>().ok().filter(|number| number.is_finite());
        let Some(number) = number else {
            return Err(format!("parameter {name} has value {value}, which is not a number"));
        };
        found.push((name.to_ascii_lowercase(), number));
    }
    Ok(found)
}

pub fn read(path: &Path) -> Result<Card> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path)
}

/// Every line is a comment, blank, a `.model NAME KIND` line or a `+` line of `name = value` pairs.
pub fn parse(text: &str, path: &Path) -> Result<Card> {
    let mut models: Vec<Model> = Vec::new();
    let mut given: HashMap<String, usize> = HashMap::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }

        // model or continuation
        let rest = if let Some(rest) = line.strip_prefix('+') {
            if models.is_empty() {
                return Err(Error::parse(path, number, "+ line before the first .model"));
            }
            rest
        } else if line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".model")) {
            let after = line[".model".len()..].trim_start();
            let (name, after) = after.split_once(char::is_whitespace).unwrap_or((after, ""));
            let after = after.trim_start();
            let (kind, rest) = after.split_once(char::is_whitespace).unwrap_or((after, ""));
            let word = |text: &str| !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
            if !(word(name) && word(kind)) || rest.trim_start().starts_with('=') {
                return Err(Error::parse(path, number, format!("cannot read \"{line}\" as .model NAME KIND")));
            }
            if models.iter().any(|model| model.name == name) {
                return Err(Error::parse(path, number, format!("model {name} is defined again")));
            }
            models.push(Model { name: name.to_string(), kind: kind.to_string(), parameters: Vec::new() });
            given.clear();
            rest
        } else {
            return Err(Error::parse(path, number, format!("cannot read \"{line}\"; expected .model, a + line or a comment")));
        };

        // parameters
        let model = models.last_mut().expect("a model is open");
        for (name, value) in pairs(rest).map_err(|message| Error::parse(path, number, format!("model {}: {message}", model.name)))? {
            if let Some(first) = given.insert(name.clone(), number) {
                return Err(Error::parse(
                    path,
                    number,
                    format!("model {}: parameter {name} is given again (first at line {first})", model.name),
                ));
            }
            model.parameters.push((name, value));
        }
    }
    if models.is_empty() {
        return Err(Error::parse(path, 1, "no .model"));
    }
    Ok(Card { path: path.to_path_buf(), models })
}

/// Numeric defaults of the BSIM-CMG parameter declarations, names lower-cased.
///
/// A default that names another parameter, such as CGDO's CGSO, is left out.
pub fn defaults(text: &str, path: &Path) -> Result<HashMap<String, f64>> {
    let mut found: HashMap<String, f64> = HashMap::new();
    let mut declared: HashMap<String, usize> = HashMap::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let Some(rest) = raw.trim_start().strip_prefix('`') else { continue };
        if !rest.starts_with(|c: char| c.is_ascii_uppercase()) {
            continue;
        }

        // `MACRO(NAME, DEFAULT, ...)
        let fields = rest.split_once('(').map(|(_, arguments)| arguments.split(',').map(str::trim).collect::<Vec<_>>());
        let Some([name, default, ..]) = fields.as_deref() else {
            return Err(Error::parse(path, number, format!("cannot read \"{}\" as a parameter declaration", raw.trim())));
        };
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(Error::parse(path, number, format!("parameter name \"{name}\" cannot be read")));
        }
        let name = name.to_ascii_lowercase();
        if let Some(first) = declared.insert(name.clone(), number) {
            return Err(Error::parse(path, number, format!("parameter {name} is declared again (first at line {first})")));
        }
        let default = default.trim_end_matches(')').trim_end();
        if let Some(value) = default.parse::<f64>().ok().filter(|value| value.is_finite()) {
            found.insert(name, value);
        }
    }
    if found.is_empty() {
        return Err(Error::parse(path, 1, "no parameter declaration with a numeric default"));
    }
    Ok(found)
}

/// The shorter of plain and scientific notation; both give the value back exactly.
fn spelled(value: f64) -> String {
    let plain = format!("{value}");
    let scientific = format!("{value:e}");
    if plain.len() <= scientific.len() { plain } else { scientific }
}

/// A value of the three corners: the value alone if they agree, else a ternary of `corner`.
fn expression([tt, ss, ff]: [f64; 3]) -> String {
    if tt == ss && tt == ff {
        return spelled(tt);
    }
    format!("{{corner==1 ? {} : corner==2 ? {} : {}}}", spelled(ss), spelled(ff), spelled(tt))
}

/// One card of the kit's tt, ss and ff cards, with models named abric_NAME.
///
/// A value that differs is a ternary of the deck parameter `corner` (tt 0, ss 1, ff 2), which the
/// deck sets with .param; a parameter missing from a card takes its default in `defaults` there.
pub fn merged(tt: &Card, ss: &Card, ff: &Card, defaults: &HashMap<String, f64>) -> Result<String> {
    let cards = [tt, ss, ff];

    // one set of models
    for (card, (process, _)) in cards.iter().zip(CORNERS) {
        for other in cards {
            if let Some(model) = other.models.iter().find(|model| card.model(&model.name).is_none()) {
                return Err(Error::Spice(format!(
                    "model {} of {} is missing from the {process} card {}",
                    model.name,
                    other.path.display(),
                    card.path.display()
                )));
            }
        }
    }

    let mut text = String::new();
    let _ = writeln!(text, "* {MERGED} : the kit's corner cards in one, written by abric {}", env!("CARGO_PKG_VERSION"));
    for (card, (process, number)) in cards.iter().zip(CORNERS) {
        let _ = writeln!(text, "* {process}, corner = {number}: {}", card.path.display());
    }
    let _ = writeln!(text, "* A value that differs between corners depends on the parameter corner, which the deck sets.");
    let _ = writeln!(text, "* A parameter missing from one card takes its BSIM-CMG default there.");
    let _ = writeln!(text, "* Models are named {MODEL_PREFIX}NAME, since ngspice keeps the first .model of a name.");

    for model in &tt.models {
        let versions = cards.map(|card| card.model(&model.name).expect("the same models in every card"));
        for (k, version) in versions.iter().enumerate() {
            if version.kind != model.kind {
                return Err(Error::Spice(format!(
                    "model {} is {} in the tt card {} but {} in the {} card {}",
                    model.name,
                    model.kind,
                    tt.path.display(),
                    version.kind,
                    CORNERS[k].0,
                    cards[k].path.display()
                )));
            }
        }

        // every parameter of any corner, in the order first met
        let mut names: Vec<&str> = Vec::new();
        for version in &versions {
            for (name, _) in &version.parameters {
                if !names.contains(&name.as_str()) {
                    names.push(name);
                }
            }
        }

        let mut lines = Vec::new();
        let mut kind_line = format!("\n.model {MODEL_PREFIX}{} {}", model.name, model.kind);
        for name in names {
            let mut values = [0.0; 3];
            for (k, version) in versions.iter().enumerate() {
                values[k] = match (version.parameter(name), defaults.get(name)) {
                    (Some(value), _) | (None, Some(&value)) => value,
                    (None, None) => {
                        return Err(Error::Spice(format!(
                            "model {}: parameter {name} is missing from the {} card {} and BSIM-CMG gives it no numeric default",
                            model.name,
                            CORNERS[k].0,
                            cards[k].path.display()
                        )));
                    }
                };
            }
            if name == "type" {
                let _ = write!(kind_line, " type = {}", expression(values));
            } else {
                lines.push(format!("+ {name} = {}", expression(values)));
            }
        }
        let _ = writeln!(text, "{kind_line}");
        for line in lines {
            let _ = writeln!(text, "{line}");
        }
    }
    Ok(text)
}

/// The alternative of a ternary written by `merged` at `corner`; the others must be numbers too.
fn choose(expression: &str, corner: u32) -> Option<&str> {
    let inner = expression.strip_prefix("{corner==1 ? ")?.strip_suffix('}')?;
    let (ss, rest) = inner.split_once(" : corner==2 ? ")?;
    let (ff, tt) = rest.split_once(" : ")?;
    let alternatives = [tt, ss, ff];
    if !alternatives.iter().all(|text| text.parse::<f64>().is_ok_and(f64::is_finite)) {
        return None;
    }
    alternatives.get(corner as usize).copied()
}

/// The merged card read back at `corner`, model names without the prefix.
pub fn evaluate(merged_text: &str, corner: u32) -> Result<Card> {
    let path = Path::new(MERGED);
    if !CORNERS.iter().any(|(_, number)| *number == corner) {
        return Err(Error::Spice(format!("corner {corner} is not one of tt 0, ss 1 or ff 2")));
    }

    let mut plain = String::new();
    for (index, raw) in merged_text.lines().enumerate() {
        let number = index + 1;
        let mut line = raw.trim().to_string();

        // model name
        if let Some(rest) = line.strip_prefix(".model ") {
            let Some(bare) = rest.strip_prefix(MODEL_PREFIX) else {
                return Err(Error::parse(path, number, format!("model name in \"{line}\" does not begin with {MODEL_PREFIX}")));
            };
            line = format!(".model {bare}");
        }

        // ternaries
        let mut rest = line.as_str();
        while let Some(start) = rest.find('{') {
            let Some(length) = rest[start..].find('}') else {
                return Err(Error::parse(path, number, format!("\"{line}\" has a {{ with no }}")));
            };
            let expression = &rest[start..=start + length];
            let Some(chosen) = choose(expression, corner) else {
                return Err(Error::parse(path, number, format!("cannot read {expression} as a ternary of corner")));
            };
            plain.push_str(&rest[..start]);
            plain.push_str(chosen);
            rest = &rest[start + length + 1..];
        }
        plain.push_str(rest);
        plain.push('\n');
    }
    parse(&plain, path)
}

/// Writes `folder`/corners.pm from the kit's three cards and BSIM-CMG defaults under $PDK_ROOT.
pub fn write(folder: &Path) -> Result<PathBuf> {
    let tt = read(&kit_card("tt")?)?;
    let ss = read(&kit_card("ss")?)?;
    let ff = read(&kit_card("ff")?)?;
    let source = pdk_root()?.join(DEFAULTS);
    let text = std::fs::read_to_string(&source).map_err(|cause| Error::io(&source, cause))?;
    let text = merged(&tt, &ss, &ff, &defaults(&text, &source)?)?;

    std::fs::create_dir_all(folder).map_err(|cause| Error::io(folder, cause))?;
    let path = folder.join(MERGED);
    super::whole::write_whole(&path, &text)?;
    Ok(path)
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<CornerFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
}

/// The `[[corner]]` tables of the signoff limits file; its other keys are left alone.
pub fn corners(limits: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(limits).map_err(|cause| Error::io(limits, cause))?;
    parse_corners(&text, limits)
}

pub fn parse_corners(text: &str, path: &Path) -> Result<Vec<Corner>> {
    let fail = |message: String| Error::Spice(format!("{}: {message}", path.display()));
    let file: LimitsFile = toml::from_str(text).map_err(|cause| fail(cause.to_string()))?;
    if file.corner.is_empty() {
        return Err(fail("no [[corner]] table".into()));
    }

    let mut corners: Vec<Corner> = Vec::new();
    for entry in file.corner {
        let name = &entry.name;
        if !CORNERS.iter().any(|(process, _)| *process == entry.process) {
            return Err(fail(format!("corner {name} has process {}, not tt, ss or ff", entry.process)));
        }
        if !(entry.vdd.is_finite() && entry.vdd > 0.0) {
            return Err(fail(format!("corner {name} has vdd {} V, which is not positive", entry.vdd)));
        }
        if !(entry.temp.is_finite() && entry.temp > -273.15) {
            return Err(fail(format!("corner {name} has temp {} C, below absolute zero", entry.temp)));
        }
        if corners.iter().any(|corner| corner.name == *name) {
            return Err(fail(format!("corner {name} is given twice")));
        }
        corners.push(Corner { name: entry.name, process: entry.process, vdd: entry.vdd, temp: entry.temp });
    }
    Ok(corners)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TT: &str = "\
* tt
.model nmos_rvt bsimcmg_va type = 1
*  general
+version = 107             eot     = 1e-009
+tfin    = 6.5e-009        cgso    = 1.90e-010
.model pmos_rvt bsimcmg_va type = -1
+eot     = 1e-009          ute     = -0.7
";

    const SS: &str = "\
.model nmos_rvt bsimcmg_va type = 1
+version = 107             eot     = 1.25e-009
+tfin    = 6.5e-009        cgso    = 1.9e-010
.model pmos_rvt bsimcmg_va type = -1
+eot     = 1.25e-009          ute     = -0.7
";

    const FF: &str = "\
.model nmos_rvt bsimcmg_va type = 1
+version = 107             eot     = 7.5e-010
+tfin    = 6.5e-009        cgso    = 1.9e-010
+qmtcencv= 0.5
.model pmos_rvt bsimcmg_va type = -1
+eot     = 7.5e-010          ute     = -1.2
";

    fn cards(tt: &str, ss: &str, ff: &str) -> [Card; 3] {
        [
            parse(tt, Path::new("7nm_TT.pm")).unwrap(),
            parse(ss, Path::new("7nm_SS.pm")).unwrap(),
            parse(ff, Path::new("7nm_FF.pm")).unwrap(),
        ]
    }

    fn known() -> HashMap<String, f64> {
        HashMap::from([("qmtcencv".to_string(), 0.0), ("eot".to_string(), 1e-9)])
    }

    #[test]
    fn card_read() {
        let card = parse(TT, Path::new("7nm_TT.pm")).unwrap();
        assert_eq!(card.models.len(), 2);
        let model = card.model("nmos_rvt").unwrap();
        assert_eq!(model.kind, "bsimcmg_va");
        let names: Vec<&str> = model.parameters.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["type", "version", "eot", "tfin", "cgso"]);
        assert_eq!(model.parameter("cgso"), Some(1.9e-10));
        assert_eq!(card.model("pmos_rvt").unwrap().parameter("type"), Some(-1.0));
    }

    #[test]
    fn garbled_cards_refused() {
        let cases = [
            ("+tfin    = 6.5e-009", "+tfin    = 6.5e-009  eot = 2e-9", "parameter eot is given again (first at line 4)"),
            ("+tfin    = 6.5e-009", "+TFIN    = 6.5e-009  tfin = 2e-9", "parameter tfin is given again"),
            ("cgso    = 1.90e-010", "cgso    = 1.90e-0x10", "parameter cgso has value 1.90e-0x10, which is not a number"),
            ("cgso    = 1.90e-010", "cgso    = inf", "parameter cgso has value inf"),
            ("cgso    = 1.90e-010", "cgso      1.90e-010", "cannot read"),
            ("cgso    = 1.90e-010", "cgso    = 1.90e-010 =", "cannot read"),
            ("* tt\n", "+eot = 1e-9\n", "+ line before the first .model"),
            (".model pmos_rvt bsimcmg_va", ".model pmos_rvt", "as .model NAME KIND"),
            (".model pmos_rvt bsimcmg_va", ".model pmos_rvt bsimcmg_va=", "as .model NAME KIND"),
            (".model pmos_rvt bsimcmg_va", ".model", "as .model NAME KIND"),
            (".model pmos_rvt", ".model nmos_rvt", "model nmos_rvt is defined again"),
            ("*  general", ".param corner = 0", "expected .model"),
        ];
        for (from, to, expected) in cases {
            assert!(TT.contains(from), "{from}");
            let error = parse(&TT.replacen(from, to, 1), Path::new("7nm_TT.pm")).unwrap_err().to_string();
            assert!(error.contains(expected) && error.starts_with("7nm_TT.pm:"), "{to}: {error}");
        }
        assert!(parse("* nothing\n", Path::new("empty.pm")).is_err());
    }

    #[test]
    fn differing_values_become_ternaries() {
        let [tt, ss, ff] = cards(TT, SS, FF);
        let text = merged(&tt, &ss, &ff, &known()).unwrap();
        assert!(text.contains("\n.model abric_nmos_rvt bsimcmg_va type = 1\n"), "{text}");
        assert!(text.contains("\n.model abric_pmos_rvt bsimcmg_va type = -1\n"), "{text}");
        assert!(text.contains("+ version = 107\n"), "{text}");
        assert!(text.contains("+ cgso = 1.9e-10\n"), "{text}");
        assert!(text.contains("+ eot = {corner==1 ? 1.25e-9 : corner==2 ? 7.5e-10 : 1e-9}\n"), "{text}");
        assert!(text.contains("+ qmtcencv = {corner==1 ? 0 : corner==2 ? 0.5 : 0}\n"), "{text}");
        assert!(text.contains("+ ute = {corner==1 ? -0.7 : corner==2 ? -1.2 : -0.7}\n"), "{text}");
        assert!(text.contains("7nm_TT.pm") && text.contains("7nm_SS.pm") && text.contains("7nm_FF.pm"));
        assert!(text.lines().filter(|line| !line.is_empty()).all(|line| line.starts_with(['*', '.', '+'])));

        // read back at each corner
        for (card, (_, corner)) in [&tt, &ss, &ff].into_iter().zip(CORNERS) {
            let back = evaluate(&text, corner).unwrap();
            for model in &card.models {
                let read = back.model(&model.name).unwrap();
                for (name, value) in &model.parameters {
                    assert_eq!(read.parameter(name).map(f64::to_bits), Some(value.to_bits()), "{} {name}", model.name);
                }
            }
            let missing = card.model("nmos_rvt").unwrap().parameter("qmtcencv").unwrap_or(0.0);
            assert_eq!(back.model("nmos_rvt").unwrap().parameter("qmtcencv"), Some(missing));
        }
    }

    #[test]
    fn only_one_corner_differs() {
        let ff = FF.replace("ute     = -1.2", "ute     = -0.7").replace("7.5e-010", "1e-9");
        let [tt, ss, ff] = cards(TT, &SS.replace("1.25e-009", "1.0e-9"), &ff);
        let text = merged(&tt, &ss, &ff, &known()).unwrap();
        assert!(text.contains("+ eot = 1e-9\n"), "{text}");
        assert!(text.contains("+ ute = -0.7\n"), "{text}");
        assert!(text.contains("+ qmtcencv = {corner==1 ? 0 : corner==2 ? 0.5 : 0}\n"), "{text}");
        assert_eq!(text.matches("corner==").count(), 2);
    }

    #[test]
    fn missing_models_and_defaults_refused() {
        let without = SS.split(".model pmos_rvt").next().unwrap();
        let [tt, ss, ff] = cards(TT, without, FF);
        let error = merged(&tt, &ss, &ff, &known()).unwrap_err().to_string();
        assert!(error.contains("model pmos_rvt of 7nm_TT.pm is missing from the ss card 7nm_SS.pm"), "{error}");

        let extra = format!("{FF}.model nmos_sram bsimcmg_va type = 1\n+eot = 1e-9\n");
        let [tt, ss, ff] = cards(TT, SS, &extra);
        let error = merged(&tt, &ss, &ff, &known()).unwrap_err().to_string();
        assert!(error.contains("model nmos_sram of 7nm_FF.pm is missing from the tt card"), "{error}");

        let [tt, ss, ff] = cards(TT, SS, FF);
        let error = merged(&tt, &ss, &ff, &HashMap::new()).unwrap_err().to_string();
        assert!(error.contains("model nmos_rvt: parameter qmtcencv is missing from the tt card 7nm_TT.pm"), "{error}");

        let [tt, ss, ff] = cards(TT, &SS.replace("bsimcmg_va type = -1", "bsim4 type = -1"), FF);
        let error = merged(&tt, &ss, &ff, &known()).unwrap_err().to_string();
        assert!(error.contains("model pmos_rvt is bsimcmg_va in the tt card") && error.contains("bsim4 in the ss card 7nm_SS.pm"), "{error}");
    }

    #[test]
    fn only_the_written_ternary_read_back() {
        let [tt, ss, ff] = cards(TT, SS, FF);
        let text = merged(&tt, &ss, &ff, &known()).unwrap();
        assert!(evaluate(&text, 2).is_ok());
        assert!(evaluate(&text, 3).unwrap_err().to_string().contains("corner 3 is not one of"));

        let ternary = "{corner==1 ? 1.25e-9 : corner==2 ? 7.5e-10 : 1e-9}";
        for other in [
            "{corner == 1 ? 1.25e-9 : corner==2 ? 7.5e-10 : 1e-9}",
            "{corner==2 ? 1.25e-9 : corner==1 ? 7.5e-10 : 1e-9}",
            "{corner==1 ? 1.25e-9 : 1e-9}",
            "{corner==1 ? 1.25e-9 : corner==2 ? 7.5e-10 : 1e-9 * 2}",
            "{corner==1 ? 1.25e-9 : corner==2 ? x : 1e-9}",
            "{corner==1 ? 1.25e-9 : corner==2 ? 7.5e-10 : 1e-9",
        ] {
            let error = evaluate(&text.replacen(ternary, other, 1), 0).unwrap_err().to_string();
            assert!(error.starts_with("corners.pm:"), "{other}: {error}");
        }
        let error = evaluate(&text.replacen(".model abric_", ".model ", 1), 0).unwrap_err().to_string();
        assert!(error.contains("does not begin with abric_"), "{error}");
    }

    #[test]
    fn defaults_read() {
        let text = "// parameters\n\
            `BPRco(TFIN, 1.5e-8, \"m\", 1.0e-9, inf, \"Fin thickness\")\n\
            `MPRnb(QMTCENCV, 0.0, \"\", \"Prefactor + switch for QM Width and Toxeff correction for CV\")\n\
            `MPRcz(CGDO, CGSO, \"F/m\", \"Gate-drain overlap\")\n\
            `MPIcc(TYPE, `ntype, \"\", `ptype, `ntype, \"1: NMOS; -1: PMOS\")\n\
            `OPP(WEFF, \"m\", \"Effective width for I-V\")\n\
            `define ntype 1\n";
        let found = defaults(text, Path::new("bsimcmg_parameters.include")).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found["tfin"], 1.5e-8);
        assert_eq!(found["qmtcencv"], 0.0);

        let short = defaults(&format!("{text}`MPRnb(LQMTCENCV, 2.0)\n"), Path::new("bsimcmg_parameters.include")).unwrap();
        assert_eq!(short["lqmtcencv"], 2.0);
        for garbled in ["`MPRnb(QMTCENCV)\n", "`MPRnb QMTCENCV, 0.0\n", "`MPRnb(QMT CENCV, 0.0, \"\")\n", "`MPRnb(TFIN, 0.0, \"\")\n"] {
            let error = defaults(&format!("{text}{garbled}"), Path::new("bsimcmg_parameters.include")).unwrap_err().to_string();
            assert!(error.starts_with("bsimcmg_parameters.include:8:"), "{garbled}: {error}");
        }
        assert!(defaults("// none\n", Path::new("empty.include")).is_err());
    }

    #[test]
    fn corners_of_the_limits_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/abric.limits.toml");
        let found = corners(&path).unwrap();
        let expected = [("tt", 0.7, 25.0, 0), ("ss", 0.63, 100.0, 1), ("ff", 0.77, 0.0, 2)];
        assert_eq!(found.len(), expected.len());
        for (corner, (name, vdd, temp, number)) in found.iter().zip(expected) {
            assert_eq!((corner.name.as_str(), corner.process.as_str(), corner.vdd, corner.temp), (name, name, vdd, temp));
            assert_eq!(corner.number().unwrap(), number);
        }
        assert!(corners(Path::new("signoff/no.limits.toml")).is_err());

        let wrong = Corner { name: "slow".into(), process: "xx".into(), vdd: 0.7, temp: 25.0 };
        assert!(wrong.number().is_err());
    }

    #[test]
    fn garbled_corners_refused() {
        let good = "kind = \"models\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.7\ntemp = 25\n";
        let path = Path::new("abric.limits.toml");
        assert_eq!(parse_corners(good, path).unwrap().len(), 1);
        assert_eq!(parse_corners(&good.replace("vdd = 0.7", "vdd = 1e-3"), path).unwrap()[0].vdd, 1e-3);
        let cases = [
            ("vdd = 0.7\n", "", "missing field `vdd`"),
            ("process = \"tt\"", "process = \"xx\"", "corner tt has process xx, not tt, ss or ff"),
            ("vdd = 0.7", "vdd = 0", "corner tt has vdd 0 V, which is not positive"),
            ("vdd = 0.7", "vdd = \"high\"", "vdd"),
            ("temp = 25", "temp = -274", "below absolute zero"),
            ("temp = 25", "temp = 25\ncorner = \"x\"", "unknown field `corner`"),
            ("[[corner]]", "[corner", "abric.limits.toml"),
            ("[[corner]]", "[[corners]]", "no [[corner]] table"),
        ];
        for (from, to, expected) in cases {
            let error = parse_corners(&good.replace(from, to), path).unwrap_err().to_string();
            assert!(error.contains(expected) && error.contains("abric.limits.toml"), "{to}: {error}");
        }
        let twice = format!("{good}[[corner]]\nname = \"tt\"\nprocess = \"ss\"\nvdd = 0.63\ntemp = 100\n");
        assert!(parse_corners(&twice, path).unwrap_err().to_string().contains("corner tt is given twice"));
    }
}
