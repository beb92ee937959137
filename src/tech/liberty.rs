// -----------------------------------------------------------------------------
// liberty.rs : kit Liberty reader
// -----------------------------------------------------------------------------

use std::borrow::Cow;
use std::io::Read;
use std::path::{Path, PathBuf};

use flate2::read::MultiGzDecoder;
use nom::branch::alt;
use nom::bytes::complete::{is_not, tag, take_until, take_while1};
use nom::character::complete::{char, line_ending, multispace1, none_of, one_of, space0};
use nom::combinator::{all_consuming, map, recognize};
use nom::multi::many0_count;
use nom::number::complete::double;
use nom::sequence::delimited;
use nom::{IResult, Parser};

use crate::error::{Error, Result};

/// One unit of a library in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    /// s
    pub time: f64,
    /// F
    pub capacitance: f64,
    /// Ohm
    pub resistance: f64,
    /// V
    pub voltage: f64,
}

/// A group `kind (arguments) { ... }`, arguments unquoted.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

/// A simple attribute holds one value; a complex one its arguments, unquoted.
#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<String>,
    pub line: usize,
}

/// An NLDM timing table in SI units: a row per input transition (s) of index_1, a column
/// per output load (F) of index_2, and values in s.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// The tables of a timing arc that `Library::table` reads, all of them times.
pub const TABLE_KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

#[derive(Debug, Clone)]
pub struct Library {
    pub path: PathBuf,
    pub name: String,
    pub units: Units,
    /// the library group
    pub root: Group,
}

impl Group {
    /// The first attribute of that name.
    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    fn label(&self) -> String {
        format!("{} ({})", self.kind, self.arguments.join(", "))
    }
}

impl Library {
    pub fn cell(&self, name: &str) -> Result<&Group> {
        let mut found = self.root.groups_of("cell").filter(|cell| cell.arguments.first().is_some_and(|first| first == name));
        match (found.next(), found.next()) {
            (Some(cell), None) => Ok(cell),
            (Some(first), Some(second)) => Err(Error::parse(
                &self.path,
                second.line,
                format!("cell {name} is defined again (first at line {})", first.line),
            )),
            (None, _) => Err(Error::Tech(format!("cell {name} is not in {}", self.path.display()))),
        }
    }

    /// A pin of a cell, also one inside a bus or bundle.
    pub(crate) fn pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        let group = self.cell(cell)?;
        let buses = group.groups_of("bus").chain(group.groups_of("bundle"));
        let mut pins = group.groups_of("pin").chain(buses.flat_map(|bus| bus.groups_of("pin")));
        pins.find(|found| found.arguments.iter().any(|name| name == pin))
            .ok_or_else(|| Error::Tech(format!("cell {cell} in {} has no pin {pin}", self.path.display())))
    }

    /// The pin's `capacitance` attribute, in F.
    pub fn pin_capacitance(&self, cell: &str, pin: &str) -> Result<f64> {
        let found = self.pin(cell, pin)?;
        let Some(attribute) = found.attribute("capacitance") else {
            return Err(Error::parse(&self.path, found.line, format!("pin {pin} of cell {cell} has no capacitance")));
        };
        let value = match attribute.values.as_slice() {
            [text] => number(text).filter(|value| *value >= 0.0),
            _ => None,
        };
        let Some(value) = value else {
            return Err(Error::parse(
                &self.path,
                attribute.line,
                format!("capacitance of pin {pin} of cell {cell} is not one number of at least 0: {:?}", attribute.values),
            ));
        };
        Ok(value * self.units.capacitance)
    }

    /// The `kind` table of the arc from `related_pin` to `pin` of `cell`, in s and F.
    pub fn table(&self, cell: &str, pin: &str, related_pin: &str, kind: &str) -> Result<Table> {
        if !TABLE_KINDS.contains(&kind) {
            return Err(Error::Tech(format!("table {kind} is not one of {}", TABLE_KINDS.join(", "))));
        }
        let found = self.pin(cell, pin)?;
        let arcs: Vec<&Group> = found.groups_of("timing").filter(|timing| relates(timing, related_pin)).collect();
        let mut tables = arcs.iter().flat_map(|timing| timing.groups_of(kind));
        match (tables.next(), tables.next()) {
            (Some(table), None) => self.read_table(table, cell, pin),
            (Some(first), Some(second)) => Err(Error::parse(
                &self.path,
                second.line,
                format!("pin {pin} of cell {cell} has a second {kind} from {related_pin} (first at line {})", first.line),
            )),
            (None, _) => match arcs.first() {
                Some(arc) => Err(Error::parse(
                    &self.path,
                    arc.line,
                    format!("the arc from {related_pin} to pin {pin} of cell {cell} has no {kind}"),
                )),
                None => Err(Error::Tech(format!(
                    "cell {cell} in {} has no timing arc from {related_pin} to {pin}",
                    self.path.display()
                ))),
            },
        }
    }

    /// The least and greatest load (F) of the timing tables of an output pin, whose
    /// load points must all be the same.
    pub fn load_index(&self, cell: &str, pin: &str) -> Result<(f64, f64)> {
        let found = self.pin(cell, pin)?;
        let mut first: Option<(Vec<f64>, usize)> = None;
        for timing in found.groups_of("timing") {
            for group in timing.groups.iter().filter(|group| TABLE_KINDS.contains(&group.kind.as_str())) {
                let table = self.read_table(group, cell, pin)?;
                match &first {
                    None => first = Some((table.index_2, group.line)),
                    Some((loads, line)) if *loads != table.index_2 => {
                        return Err(Error::parse(
                            &self.path,
                            group.line,
                            format!("{} of pin {pin} of cell {cell} has other load points than the table of line {line}", group.label()),
                        ));
                    }
                    Some(_) => {}
                }
            }
        }
        match first {
            Some((loads, _)) => Ok((loads[0], loads[loads.len() - 1])),
            None => Err(Error::Tech(format!("pin {pin} of cell {cell} in {} has no timing table", self.path.display()))),
        }
    }

    pub(crate) fn read_table(&self, group: &Group, cell: &str, pin: &str) -> Result<Table> {
        let fail = |line: usize, message: String| {
            Error::parse(&self.path, line, format!("{} of pin {pin} of cell {cell}: {message}", group.label()))
        };

        // The template says which index is the load, so a table laid out the other
        // way round is refused rather than read transposed.
        let template = group.arguments.first().and_then(|name| {
            self.root.groups_of("lu_table_template").find(|template| template.arguments.first() == Some(name))
        });
        let Some(template) = template else {
            return Err(fail(group.line, "its template is no lu_table_template of the library".into()));
        };
        let variables = ["variable_1", "variable_2"]
            .map(|name| template.attribute(name).and_then(|attribute| attribute.values.first()).map(String::as_str));
        if variables != [Some("input_net_transition"), Some("total_output_net_capacitance")] {
            return Err(fail(
                group.line,
                format!("{} does not take input_net_transition and then total_output_net_capacitance", template.label()),
            ));
        }

        // indices
        let index = |name: &str, unit: f64| -> Result<Vec<f64>> {
            let Some(attribute) = group.attribute(name) else {
                return Err(fail(group.line, format!("no {name}")));
            };
            let Some(points) = numbers(&attribute.values).filter(|points| !points.is_empty()) else {
                return Err(fail(attribute.line, format!("{name} is not a list of numbers: {:?}", attribute.values)));
            };
            if points.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(fail(attribute.line, format!("{name} does not rise from point to point: {:?}", attribute.values)));
            }
            Ok(points.iter().map(|point| point * unit).collect())
        };
        let index_1 = index("index_1", self.units.time)?;
        let index_2 = index("index_2", self.units.capacitance)?;

        // values, a row per point of index_1
        let Some(attribute) = group.attribute("values") else {
            return Err(fail(group.line, "no values".into()));
        };
        if attribute.values.len() != index_1.len() {
            return Err(fail(
                attribute.line,
                format!("{} rows of values for {} points of index_1", attribute.values.len(), index_1.len()),
            ));
        }
        let mut values = Vec::with_capacity(index_1.len());
        for (row, text) in attribute.values.iter().enumerate() {
            let Some(found) = numbers(std::slice::from_ref(text)) else {
                return Err(fail(attribute.line, format!("row {} of values is not a list of numbers: {text:?}", row + 1)));
            };
            if found.len() != index_2.len() {
                return Err(fail(
                    attribute.line,
                    format!("row {} of values holds {} numbers for {} points of index_2", row + 1, found.len(), index_2.len()),
                ));
            }
            values.push(found.iter().map(|value| value * self.units.time).collect());
        }
        Ok(Table { index_1, index_2, values })
    }
}

/// True when a timing group's related_pin names `pin`.
fn relates(timing: &Group, pin: &str) -> bool {
    timing
        .attribute("related_pin")
        .is_some_and(|attribute| attribute.values.iter().any(|names| names.split_whitespace().any(|name| name == pin)))
}

// tokens

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Word,
    Quoted,
    Mark,
}

#[derive(Debug, Clone, Copy)]
struct Token<'a> {
    kind: Kind,
    text: &'a str,
    line: usize,
}

impl Token<'_> {
    fn is(&self, mark: &str) -> bool {
        self.kind == Kind::Mark && self.text == mark
    }

    fn is_value(&self) -> bool {
        self.kind != Kind::Mark
    }

    fn value(&self) -> String {
        match self.kind {
            Kind::Quoted => unquote(self.text).into_owned(),
            _ => self.text.to_string(),
        }
    }

    fn shown(&self) -> String {
        match self.kind {
            Kind::Quoted if self.text.chars().count() > 40 => format!("\"{}...\"", self.text.chars().take(40).collect::<String>()),
            Kind::Quoted => format!("\"{}\"", self.text),
            _ => format!("'{}'", self.text),
        }
    }
}

fn continuation(input: &str) -> IResult<&str, &str> {
    recognize((char('\\'), space0, line_ending)).parse(input)
}

fn comment(input: &str) -> IResult<&str, &str> {
    recognize((tag("/*"), take_until("*/"), tag("*/"))).parse(input)
}

fn blank(input: &str) -> IResult<&str, usize> {
    many0_count(alt((multispace1, comment, continuation))).parse(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    let escaped = recognize((char('\\'), none_of("\r\n")));
    let inside = recognize(many0_count(alt((is_not("\"\\\n"), continuation, escaped))));
    delimited(char('"'), inside, char('"')).parse(input)
}

fn word(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && !"(){}:;,\"\\".contains(c)).parse(input)
}

fn token(input: &str) -> IResult<&str, (Kind, &str)> {
    alt((
        map(quoted, |text| (Kind::Quoted, text)),
        map(recognize(one_of("(){}:;,")), |text| (Kind::Mark, text)),
        map(word, |text| (Kind::Word, text)),
    ))
    .parse(input)
}

/// A quoted string less its backslash-newline continuations.
fn unquote(text: &str) -> Cow<'_, str> {
    if !text.contains('\\') {
        return Cow::Borrowed(text);
    }
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(at) = rest.find('\\') {
        out.push_str(&rest[..at]);
        let after = &rest[at + 1..];
        match after.trim_start_matches([' ', '\t', '\r']).strip_prefix('\n') {
            Some(next) => rest = next,
            None => {
                out.push('\\');
                rest = after;
            }
        }
    }
    out.push_str(rest);
    Cow::Owned(out)
}

pub(crate) fn number(text: &str) -> Option<f64> {
    let parsed: IResult<&str, f64> = all_consuming(double).parse(text.trim());
    parsed.ok().map(|(_, value)| value).filter(|value| value.is_finite())
}

/// Comma-separated numbers of one or more strings, such as `index_1 ("5, 10, 20")`.
pub(crate) fn numbers(texts: &[String]) -> Option<Vec<f64>> {
    texts.iter().flat_map(|text| text.split(',')).map(number).collect()
}

// groups and attributes

const DEEPEST: usize = 64;

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

struct Reader<'a, 'p> {
    rest: &'a str,
    line: usize,
    path: &'p Path,
    ahead: Option<Token<'a>>,
}

impl<'a> Reader<'a, '_> {
    fn fail(&self, line: usize, message: impl Into<String>) -> Error {
        Error::parse(self.path, line, message)
    }

    fn advance(&mut self, after: &'a str) {
        let consumed = &self.rest[..self.rest.len() - after.len()];
        self.line += consumed.bytes().filter(|byte| *byte == b'\n').count();
        self.rest = after;
    }

    fn next(&mut self) -> Result<Option<Token<'a>>> {
        match self.ahead.take() {
            Some(token) => Ok(Some(token)),
            None => self.scan(),
        }
    }

    fn peek(&mut self) -> Result<Option<Token<'a>>> {
        if self.ahead.is_none() {
            self.ahead = self.scan()?;
        }
        Ok(self.ahead)
    }

    fn scan(&mut self) -> Result<Option<Token<'a>>> {
        if let Ok((after, _)) = blank(self.rest) {
            self.advance(after);
        }
        if self.rest.is_empty() {
            return Ok(None);
        }
        let line = self.line;
        if self.rest.starts_with("/*") {
            return Err(self.fail(line, "comment is not closed"));
        }
        match token(self.rest) {
            Ok((mut after, (kind, mut text))) => {
                // A comment can follow a word with no space between them, so the word ends where it starts.
                if kind == Kind::Word
                    && let Some(at) = text.find("/*")
                {
                    after = &self.rest[at..];
                    text = &text[..at];
                }
                self.advance(after);
                Ok(Some(Token { kind, text, line }))
            }
            Err(_) if self.rest.starts_with('"') => Err(self.fail(
                line,
                "quoted string is not closed on its line; a string that goes on must end the line with '\\'",
            )),
            Err(_) => Err(self.fail(line, "'\\' does not end its line")),
        }
    }

    fn file(&mut self) -> Result<Group> {
        let mut library: Option<Group> = None;
        let mut open = Vec::new();
        while let Some(token) = self.next()? {
            if token.is("}") {
                return Err(self.fail(token.line, "'}' closes no group"));
            }
            if token.kind != Kind::Word {
                return Err(self.fail(token.line, format!("expected the library group, found {}", token.shown())));
            }
            match self.statement(token, &mut open)? {
                Statement::Group(group) if group.kind == "library" => {
                    if let Some(first) = &library {
                        return Err(self.fail(
                            group.line,
                            format!("{} follows {} of line {}; a file holds one library", group.label(), first.label(), first.line),
                        ));
                    }
                    library = Some(group);
                }
                Statement::Group(group) => {
                    return Err(self.fail(group.line, format!("{} lies outside the library group", group.label())));
                }
                Statement::Attribute(attribute) => {
                    return Err(self.fail(attribute.line, format!("attribute {} lies outside the library group", attribute.name)));
                }
            }
        }
        library.ok_or_else(|| self.fail(self.line, "no library group"))
    }

    /// `open` holds the kind, label and line of each group around the statement.
    fn statement(&mut self, name: Token<'a>, open: &mut Vec<(String, String, usize)>) -> Result<Statement> {
        let kind = name.text;
        let line = name.line;
        let Some(after) = self.next()? else {
            return Err(self.fail(line, format!("{kind} is cut off by the end of the file")));
        };

        // simple attribute
        if after.is(":") {
            let value = match self.next()? {
                Some(value) if value.is_value() => value,
                _ => return Err(self.fail(line, format!("attribute {kind} has no value after ':'"))),
            };
            let last = self.line;
            self.end_of_attribute(kind, line, last)?;
            return Ok(Statement::Attribute(Attribute { name: kind.to_string(), values: vec![value.value()], line }));
        }
        if !after.is("(") {
            return Err(self.fail(line, format!("{kind} is followed by {}, not ':' or '('", after.shown())));
        }

        // arguments
        let mut arguments = Vec::new();
        loop {
            let Some(token) = self.next()? else {
                return Err(self.fail(line, format!("{kind} ( is not closed before the end of the file")));
            };
            if token.is(")") && arguments.is_empty() {
                break;
            }
            if !token.is_value() {
                return Err(self.fail(token.line, format!("expected a value in {kind} (...), found {}", token.shown())));
            }
            arguments.push(token.value());
            match self.next()? {
                Some(token) if token.is(")") => break,
                Some(token) if token.is(",") => {}
                Some(token) => {
                    return Err(self.fail(
                        token.line,
                        format!("expected ',' or ')' after a value of {kind} (...), found {}", token.shown()),
                    ));
                }
                None => return Err(self.fail(line, format!("{kind} ( is not closed before the end of the file"))),
            }
        }

        // complex attribute or group
        let last = self.line;
        if self.peek()?.is_some_and(|token| token.is("{")) {
            self.ahead = None;
            let group = Group { kind: kind.to_string(), arguments, line, ..Group::default() };
            return self.body(group, open).map(Statement::Group);
        }
        self.end_of_attribute(kind, line, last)?;
        Ok(Statement::Attribute(Attribute { name: kind.to_string(), values: arguments, line }))
    }

    /// Takes the ';' after an attribute whose last token ends on line `last`. The kit leaves
    /// it out at the end of some lines (area of the ICG and INVBUF cells), so it may be
    /// missing only where a line ends.
    fn end_of_attribute(&mut self, kind: &str, line: usize, last: usize) -> Result<()> {
        match self.peek()? {
            Some(token) if token.is(";") => {
                self.ahead = None;
                Ok(())
            }
            Some(token) if token.line == last => Err(self.fail(
                line,
                format!("attribute {kind} has no ';' before {} on line {last}", token.shown()),
            )),
            _ => Ok(()),
        }
    }

    fn body(&mut self, mut group: Group, open: &mut Vec<(String, String, usize)>) -> Result<Group> {
        if open.len() >= DEEPEST {
            return Err(self.fail(group.line, format!("{} nests deeper than {DEEPEST} groups", group.label())));
        }

        // A cell or library can only open once the one before it is closed, so a
        // lost '}' is blamed on that group rather than on the end of the file.
        if (group.kind == "cell" || group.kind == "library")
            && let Some((_, label, line)) = open.iter().find(|(kind, _, _)| *kind == group.kind)
        {
            return Err(self.fail(*line, format!("{label} is not closed before {} on line {}", group.label(), group.line)));
        }
        open.push((group.kind.clone(), group.label(), group.line));

        loop {
            let Some(token) = self.next()? else {
                return Err(self.fail(group.line, format!("{} is not closed", group.label())));
            };
            if token.is("}") {
                break;
            }
            if token.kind != Kind::Word {
                return Err(self.fail(
                    token.line,
                    format!("expected an attribute or group in {}, found {}", group.label(), token.shown()),
                ));
            }
            match self.statement(token, open)? {
                Statement::Attribute(attribute) => group.attributes.push(attribute),
                Statement::Group(inner) => group.groups.push(inner),
            }
        }
        open.pop();
        Ok(group)
    }
}

// units

fn multiplier(prefix: &str) -> Option<f64> {
    match prefix {
        "" => Some(1.0),
        "f" => Some(1.0e-15),
        "p" => Some(1.0e-12),
        "n" => Some(1.0e-9),
        "u" => Some(1.0e-6),
        "m" => Some(1.0e-3),
        "k" => Some(1.0e3),
        _ => None,
    }
}

/// `number` of `unit`, a prefix and `base`, in SI units.
fn scale(number: f64, unit: &str, base: &str) -> Option<f64> {
    let unit = unit.trim().to_ascii_lowercase();
    let prefix = unit.strip_suffix(base)?;
    let value = number * multiplier(prefix)?;
    (number > 0.0 && value.is_finite()).then_some(value)
}

fn unit_attribute<'g>(library: &'g Group, path: &Path, name: &str) -> Result<&'g Attribute> {
    library
        .attribute(name)
        .ok_or_else(|| Error::parse(path, library.line, format!("{} has no {name}", library.label())))
}

/// A positive quantity such as "1ps" or "1kohm" in SI units, with `base` its unit less any prefix.
pub fn quantity(text: &str, base: &str) -> Option<f64> {
    let parsed: IResult<&str, f64> = double.parse(text.trim());
    parsed.ok().and_then(|(unit, number)| scale(number, unit, base))
}

/// `time_unit : "1ps";` and the like.
fn simple_unit(library: &Group, path: &Path, name: &str, base: &str) -> Result<f64> {
    let attribute = unit_attribute(library, path, name)?;
    let value = match attribute.values.as_slice() {
        [text] => quantity(text, base),
        _ => None,
    };
    value.ok_or_else(|| {
        Error::parse(
            path,
            attribute.line,
            format!(
                "{name} {:?} is not a positive number and a unit of {base} with no prefix or f, p, n, u, m or k",
                attribute.values.join(", ")
            ),
        )
    })
}

/// `capacitive_load_unit (1,ff);`
fn capacitance_unit(library: &Group, path: &Path) -> Result<f64> {
    let name = "capacitive_load_unit";
    let attribute = unit_attribute(library, path, name)?;
    let value = match attribute.values.as_slice() {
        [count, unit] => number(count).and_then(|count| scale(count, unit, "f")),
        _ => None,
    };
    value.ok_or_else(|| {
        Error::parse(
            path,
            attribute.line,
            format!(
                "{name} ({}) is not a positive number and a unit of farad such as (1,ff)",
                attribute.values.join(",")
            ),
        )
    })
}

// entry points

/// A .lib file, or a gzipped one when the name ends in .gz.
pub fn read(path: &Path) -> Result<Library> {
    let gzipped = path.extension().is_some_and(|extension| extension == "gz");
    let text = if gzipped {
        let file = std::fs::File::open(path).map_err(|cause| Error::io(path, cause))?;
        let mut text = String::new();
        MultiGzDecoder::new(std::io::BufReader::new(file))
            .read_to_string(&mut text)
            .map_err(|cause| Error::io(path, cause))?;
        text
    } else {
        std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?
    };
    parse(&text, path)
}

pub fn parse(text: &str, path: &Path) -> Result<Library> {
    let root = Reader { rest: text, line: 1, path, ahead: None }.file()?;
    let name = match root.arguments.as_slice() {
        [name] if !name.is_empty() => name.clone(),
        _ => return Err(Error::parse(path, root.line, format!("{} needs one name", root.label()))),
    };
    let units = Units {
        time: simple_unit(&root, path, "time_unit", "s")?,
        capacitance: capacitance_unit(&root, path)?,
        resistance: simple_unit(&root, path, "pulling_resistance_unit", "ohm")?,
        voltage: simple_unit(&root, path, "voltage_unit", "v")?,
    };
    Ok(Library { path: path.to_path_buf(), name, units, root })
}

/// $FLOW_HOME/platforms/KIT/lib/NLDM, the kit's NLDM Liberty.
pub fn nldm_folder(kit: &str) -> Result<PathBuf> {
    Ok(crate::tech::flow_home()?.join("platforms").join(kit).join("lib/NLDM"))
}

/// Threshold flavour of an ASAP7 cell from its name suffix: _R is RVT, _L is LVT, _SL is SLVT.
pub fn flavour(cell: &str) -> Result<&'static str> {
    match cell.rsplit_once('_').map(|(_, suffix)| suffix) {
        Some("R") => Ok("RVT"),
        Some("L") => Ok("LVT"),
        Some("SL") => Ok("SLVT"),
        _ => Err(Error::Tech(format!(
            "cell {cell} does not end in _R, _L or _SL, so its threshold flavour is not known"
        ))),
    }
}

/// The kit's NLDM file asap7sc7p5t_{family}_{flavour}_{corner}_nldm_*.lib or .lib.gz in `folder`.
pub fn kit_file(folder: &Path, family: &str, flavour: &str, corner: &str) -> Result<PathBuf> {
    let stem = format!("asap7sc7p5t_{family}_{flavour}_{corner}_nldm_");
    let pattern = format!("{stem}*.lib or .lib.gz");
    let entries = std::fs::read_dir(folder).map_err(|cause| Error::io(folder, cause))?;
    let mut names = Vec::new();
    for entry in entries {
        let entry = entry.map_err(|cause| Error::io(folder, cause))?;
        let name = entry.file_name().to_string_lossy().into_owned();
        if name.starts_with(&stem) && (name.ends_with(".lib") || name.ends_with(".lib.gz")) {
            names.push(name);
        }
    }
    names.sort();

    // The kit keeps an old dated name as a link to a newer file (SIMPLE RVT FF), so
    // names that lead to one file count once, and the name that is not a link is kept.
    let mut files: Vec<(PathBuf, PathBuf)> = Vec::new();
    for name in &names {
        let path = folder.join(name);
        let target = std::fs::canonicalize(&path).unwrap_or_else(|_| path.clone());
        let link = std::fs::symlink_metadata(&path).is_ok_and(|metadata| metadata.file_type().is_symlink());
        match files.iter_mut().find(|(_, kept)| *kept == target) {
            Some(kept) if !link => kept.0 = path,
            Some(_) => {}
            None => files.push((path, target)),
        }
    }

    match files.as_slice() {
        [(path, _)] => Ok(path.clone()),
        [] => Err(Error::Tech(format!("no file {pattern} in {}", folder.display()))),
        _ => Err(Error::Tech(format!(
            "{} files match {pattern} in {}: {}",
            files.len(),
            folder.display(),
            names.join(", ")
        ))),
    }
}

// Cell name prefixes and the kit files that hold them; the longest prefix wins.
const FAMILIES: &[(&str, &str)] = &[
    ("DFF", "SEQ"),
    ("DHL", "SEQ"),
    ("DLL", "SEQ"),
    ("ICG", "SEQ"),
    ("SDF", "SEQ"),
    // DFFHQN variants with files of their own, dated FAKE
    ("DFFHQNV2X", "DFFHQNV2X"),
    ("DFFHQNH2V2X", "DFFHQNH2V2X"),
    ("DFFHQNV4X", "DFFHQNV4X"),
    ("INV", "INVBUF"),
    ("BUF", "INVBUF"),
    ("CKINVDC", "INVBUF"),
    ("HB", "INVBUF"),
    ("AND", "SIMPLE"),
    ("NAND", "SIMPLE"),
    ("OR", "SIMPLE"),
    ("NOR", "SIMPLE"),
    ("XOR", "SIMPLE"),
    ("XNOR", "SIMPLE"),
    ("MAJ", "SIMPLE"),
    ("FA", "SIMPLE"),
    ("HA", "SIMPLE"),
    ("TIEHI", "SIMPLE"),
    ("TIELO", "SIMPLE"),
    ("AO", "AO"),
    ("A2O1A1", "AO"),
    ("OA", "OA"),
    ("O2A1O1I", "OA"),
];

/// The family file that holds a cell (SEQ, INVBUF, SIMPLE, AO, OA, ...), from its name prefix.
pub fn family(cell: &str) -> Result<&'static str> {
    FAMILIES
        .iter()
        .filter(|(prefix, _)| cell.starts_with(prefix))
        .max_by_key(|(prefix, _)| prefix.len())
        .map(|(_, family)| *family)
        .ok_or_else(|| Error::Tech(format!("cell {cell} has a name prefix that is in no ASAP7 family file")))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"/* two cells for the reader */
library (sample) {
  time_unit : "1ps";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, \
              20");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.474859; /* rise and fall differ */
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
  }
  cell (BUFx2_ASAP7_75t_R) {
    pin (A) { direction : input; }
  }
}
"#;

    fn sample() -> Library {
        parse(SAMPLE, Path::new("sample.lib")).unwrap()
    }

    fn close(found: f64, expected: f64) -> bool {
        (found / expected - 1.0).abs() < 1.0e-12
    }

    #[test]
    fn units_and_a_pin_of_the_sample() {
        let library = sample();
        assert_eq!(library.name, "sample");
        assert_eq!(library.units, Units { time: 1.0e-12, capacitance: 1.0e-15, resistance: 1.0e3, voltage: 1.0 });
        let capacitance = library.pin_capacitance("INVx1_ASAP7_75t_R", "A").unwrap();
        assert!(close(capacitance, 4.74859e-16), "{capacitance}");
        assert_eq!(library.root.groups_of("cell").count(), 2);
    }

    #[test]
    fn tree_lines_and_quoted_tables() {
        let library = sample();
        assert_eq!(library.root.line, 2);
        let cell = library.cell("INVx1_ASAP7_75t_R").unwrap();
        assert_eq!((cell.line, cell.attribute("area").unwrap().line), (12, 13));
        let output = cell.groups_of("pin").nth(1).unwrap();
        assert_eq!(output.attribute("function").unwrap().values, vec!["(!A)"]);
        let rise = output.groups_of("timing").next().unwrap().groups_of("cell_rise").next().unwrap();
        assert_eq!((rise.arguments.as_slice(), rise.line), (&["delay_2x2".to_string()][..], 23));
        let values = rise.attribute("values").unwrap();
        assert_eq!((values.values.as_slice(), values.line), (&["1, 2".to_string(), "3, 4".to_string()][..], 24));
        let index = library.root.groups_of("lu_table_template").next().unwrap().attribute("index_1").unwrap();
        let steps: Vec<&str> = index.values[0].split(',').map(str::trim).collect();
        assert_eq!((steps, index.line), (vec!["5", "10", "20"], 9));
        assert!(library.root.attribute("no_such_attribute").is_none());
    }

    #[test]
    fn other_units_scale_the_capacitance() {
        let text = SAMPLE
            .replace("(1,ff)", "(10, PF)")
            .replace("\"1ps\"", "\"10ps\"")
            .replace("\"1kohm\"", "\"1Ohm\"")
            .replace("\"1V\"", "\"100mV\"");
        let library = parse(&text, Path::new("other.lib")).unwrap();
        let units = library.units;
        assert!(close(units.time, 1.0e-11) && close(units.capacitance, 1.0e-11), "{units:?}");
        assert!(close(units.resistance, 1.0) && close(units.voltage, 0.1), "{units:?}");
        let capacitance = library.pin_capacitance("INVx1_ASAP7_75t_R", "A").unwrap();
        assert!(close(capacitance, 4.74859e-12), "{capacitance}");
        let text = SAMPLE.replace("\"1ps\"", "\"1NS\"").replace("\"1kohm\"", "\"0.5 kohm\"");
        let units = parse(&text, Path::new("upper.lib")).unwrap().units;
        assert!(close(units.time, 1.0e-9) && close(units.resistance, 500.0), "{units:?}");
    }

    fn fails_at(text: &str, line: usize, words: &str) {
        match parse(text, Path::new("bad.lib")) {
            Err(Error::Parse { path, line: found, message }) => {
                assert_eq!((path.as_path(), found), (Path::new("bad.lib"), line), "{message}");
                assert!(message.contains(words), "expected \"{words}\" in: {message}");
            }
            other => panic!("expected a parse error, got {other:?}"),
        }
    }

    #[test]
    fn garbled_groups_fail_with_their_line() {
        fails_at(&SAMPLE.replace("}\n  cell (BUFx2", "\n  cell (BUFx2"), 12, "cell (INVx1_ASAP7_75t_R) is not closed before cell (BUFx2_ASAP7_75t_R) on line 30");
        fails_at(SAMPLE.trim_end().strip_suffix('}').unwrap(), 2, "library (sample) is not closed");
        fails_at(&format!("{SAMPLE}}}\n"), 34, "'}' closes no group");
        fails_at(&format!("{SAMPLE}library (again) {{\n}}\n"), 34, "a file holds one library");
        fails_at(&format!("area : 1;\n{SAMPLE}"), 1, "attribute area lies outside the library group");
        fails_at("/* nothing */\n", 2, "no library group");
        fails_at(&SAMPLE.replace("library (sample)", "library (sample, other)"), 2, "needs one name");
        fails_at(&SAMPLE.replace("timing ()", "timing (, A)"), 21, "expected a value in timing");
        fails_at(&SAMPLE.replace("cell_rise (delay_2x2)", "cell_rise (delay_2x2 A)"), 23, "expected ',' or ')'");
    }

    #[test]
    fn a_missing_semicolon_fails_at_its_attribute() {
        fails_at(&SAMPLE.replace("area : 0.04374;", "area : 0.04374 leakage : 1;"), 13, "attribute area has no ';' before 'leakage' on line 13");
        fails_at(&SAMPLE.replace("\"3, 4\");", "\"3, 4\") \"5\";"), 24, "attribute values has no ';' before \"5\" on line 25");
        fails_at(&SAMPLE.replace("direction : input; }", "direction : input }"), 31, "attribute direction has no ';' before '}' on line 31");
        fails_at(&SAMPLE.replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,ff) time_unit : \"1ps\";"), 6, "no ';' before 'time_unit'");
        fails_at(&SAMPLE.replace("area : 0.04374;", "area : ;"), 13, "attribute area has no value");
        fails_at(&SAMPLE.replace("area : 0.04374;", "area 0.04374;"), 13, "area is followed by '0.04374', not ':' or '('");
    }

    #[test]
    fn a_semicolon_may_be_left_out_where_a_line_ends() {
        let text = SAMPLE.replace("area : 0.04374;", "area : 0.04374").replace("(1,ff);", "(1,ff)").replace("\"3, 4\");", "\"3, 4\")");
        let library = parse(&text, Path::new("loose.lib")).unwrap();
        let cell = library.cell("INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(cell.attribute("area").unwrap().values, vec!["0.04374"]);
        assert_eq!(cell.groups.len(), 2);
        assert_eq!(library.units, sample().units);
    }

    #[test]
    fn garbled_strings_and_comments_fail() {
        fails_at(&SAMPLE.replace("\"(!A)\"", "\"(!A)"), 20, "quoted string is not closed on its line");
        fails_at(&SAMPLE.replace("\"5, 10, \\\n", "\"5, 10, \n"), 9, "quoted string is not closed on its line");
        fails_at(&SAMPLE.replace("rise and fall differ */", "rise and fall differ"), 16, "comment is not closed");
        fails_at(&SAMPLE.replace("\"1, 2\", \\", "\"1, 2\", \\ x"), 24, "'\\' does not end its line");
    }

    #[test]
    fn units_that_cannot_be_read() {
        fails_at(&SAMPLE.replace("\"1ps\"", "\"1xs\""), 3, "time_unit \"1xs\" is not a positive number");
        fails_at(&SAMPLE.replace("\"1ps\"", "\"0ps\""), 3, "time_unit \"0ps\"");
        fails_at(&SAMPLE.replace("\"1ps\"", "\"-1ps\""), 3, "time_unit \"-1ps\"");
        fails_at(&SAMPLE.replace("\"1ps\"", "\"ps\""), 3, "time_unit \"ps\"");
        fails_at(&SAMPLE.replace("\"1V\"", "\"1ps\""), 4, "voltage_unit \"1ps\"");
        fails_at(&SAMPLE.replace("  time_unit : \"1ps\";\n", ""), 2, "library (sample) has no time_unit");
        fails_at(&SAMPLE.replace("  voltage_unit : \"1V\";\n", ""), 2, "has no voltage_unit");
        fails_at(&SAMPLE.replace("  pulling_resistance_unit : \"1kohm\";\n", ""), 2, "has no pulling_resistance_unit");
        fails_at(&SAMPLE.replace("(1,ff)", "(1)"), 6, "capacitive_load_unit (1) is not");
        fails_at(&SAMPLE.replace("(1,ff)", "(1,fh)"), 6, "capacitive_load_unit (1,fh)");
        fails_at(&SAMPLE.replace("(1,ff)", "(0,ff)"), 6, "capacitive_load_unit (0,ff)");
        fails_at(&SAMPLE.replace("  capacitive_load_unit (1,ff);\n", ""), 2, "has no capacitive_load_unit");
    }

    #[test]
    fn nesting_up_to_the_limit() {
        let nested = |depth: usize| {
            let inner = format!("{}{}", "g () {\n".repeat(depth - 1), "}\n".repeat(depth - 1));
            SAMPLE.replace("  cell (BUFx2", &format!("{inner}  cell (BUFx2"))
        };
        assert!(parse(&nested(DEEPEST), Path::new("deep.lib")).is_ok());
        fails_at(&nested(DEEPEST + 1), 29 + DEEPEST, "g () nests deeper than 64 groups");
    }

    #[test]
    fn missing_cell_and_pin_are_named() {
        let library = sample();
        let error = library.cell("DFFHQNx2_ASAP7_75t_R").unwrap_err().to_string();
        assert!(error.contains("cell DFFHQNx2_ASAP7_75t_R is not in sample.lib"), "{error}");
        let error = library.pin_capacitance("INVx1_ASAP7_75t_R", "CLK").unwrap_err().to_string();
        assert!(error.contains("cell INVx1_ASAP7_75t_R in sample.lib has no pin CLK"), "{error}");
        let error = library.pin_capacitance("INVx1_ASAP7_75t_R", "Y").unwrap_err().to_string();
        assert!(error.contains("sample.lib:18: pin Y of cell INVx1_ASAP7_75t_R has no capacitance"), "{error}");
        let text = SAMPLE.replace("capacitance : 0.474859;", "capacitance : 0.47x;");
        let error = parse(&text, Path::new("sample.lib")).unwrap().pin_capacitance("INVx1_ASAP7_75t_R", "A").unwrap_err();
        assert!(error.to_string().contains("sample.lib:16: capacitance of pin A"), "{error}");
        let text = SAMPLE.replace("capacitance : 0.474859;", "capacitance : -0.000001;");
        let error = parse(&text, Path::new("sample.lib")).unwrap().pin_capacitance("INVx1_ASAP7_75t_R", "A").unwrap_err();
        assert!(error.to_string().contains("is not one number of at least 0"), "{error}");
        let text = SAMPLE.replace("capacitance : 0.474859;", "capacitance : 0;");
        assert_eq!(parse(&text, Path::new("sample.lib")).unwrap().pin_capacitance("INVx1_ASAP7_75t_R", "A").unwrap(), 0.0);
        let twice = SAMPLE.replace("BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
        let error = parse(&twice, Path::new("sample.lib")).unwrap().cell("INVx1_ASAP7_75t_R").unwrap_err();
        assert!(error.to_string().contains("sample.lib:30: cell INVx1_ASAP7_75t_R is defined again (first at line 12)"), "{error}");
    }

    #[test]
    fn flavour_from_the_suffix() {
        assert_eq!(flavour("INVx1_ASAP7_75t_R").unwrap(), "RVT");
        assert_eq!(flavour("DHLx1_ASAP7_75t_L").unwrap(), "LVT");
        assert_eq!(flavour("SDFHx1_ASAP7_75t_SL").unwrap(), "SLVT");
        for cell in ["INVx1_ASAP7_75t_X", "INVx1_ASAP7_75t_SRAM", "INVx1"] {
            let error = flavour(cell).unwrap_err().to_string();
            assert!(error.contains(&format!("cell {cell} ")), "{error}");
        }
    }

    const ABRIC_CELLS: [(&str, &str); 9] = [
        ("BUFx24_ASAP7_75t_R", "INVBUF"),
        ("BUFx4_ASAP7_75t_R", "INVBUF"),
        ("INVx1_ASAP7_75t_R", "INVBUF"),
        ("NAND2xp5_ASAP7_75t_R", "SIMPLE"),
        ("ICGx2_ASAP7_75t_R", "SEQ"),
        ("DFFHQNx2_ASAP7_75t_R", "SEQ"),
        ("DHLx1_ASAP7_75t_L", "SEQ"),
        ("SDFHx1_ASAP7_75t_SL", "SEQ"),
        ("DFFLQNx3_ASAP7_75t_R", "SEQ"),
    ];

    #[test]
    fn family_from_the_prefix() {
        for (cell, expected) in ABRIC_CELLS {
            assert_eq!(family(cell).unwrap(), expected, "{cell}");
        }
        assert_eq!(family("DFFHQNV2Xx1_ASAP7_75t_R").unwrap(), "DFFHQNV2X");
        assert_eq!(family("NOR2xp33_ASAP7_75t_R").unwrap(), "SIMPLE");
        assert_eq!(family("OAI21xp5_ASAP7_75t_R").unwrap(), "OA");
        let error = family("FOOx1_ASAP7_75t_R").unwrap_err().to_string();
        assert!(error.contains("cell FOOx1_ASAP7_75t_R"), "{error}");
    }

    const TABLES: &str = r#"library (tables) {
  time_unit : "1ps";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (BUFx2_ASAP7_75t_R) {
    pin (A) { direction : input; capacitance : 0.5; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("5, 10");
          index_2 ("1, 2, 4");
          values ("10, 12, 16", \
                  "11, 13, 17");
        }
        fall_transition (delay_2x3) {
          index_1 ("5, 10");
          index_2 ("1, 2, 4");
          values ("4, 6, 10", \
                  "5, 7, 11");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 99");
          values ("1, 1", "1, 1");
        }
      }
    }
  }
}
"#;

    fn tables(text: &str) -> Library {
        parse(text, Path::new("tables.lib")).unwrap()
    }

    fn all_close(found: &[f64], expected: &[f64]) -> bool {
        found.len() == expected.len() && found.iter().zip(expected).all(|(found, expected)| close(*found, *expected))
    }

    #[test]
    fn a_table_in_seconds_and_farads() {
        let table = tables(TABLES).table("BUFx2_ASAP7_75t_R", "Y", "A", "cell_rise").unwrap();
        assert!(all_close(&table.index_1, &[5.0e-12, 10.0e-12]), "{table:?}");
        assert!(all_close(&table.index_2, &[1.0e-15, 2.0e-15, 4.0e-15]), "{table:?}");
        assert_eq!(table.values.len(), 2);
        assert!(all_close(&table.values[0], &[10.0e-12, 12.0e-12, 16.0e-12]), "{table:?}");
        assert!(all_close(&table.values[1], &[11.0e-12, 13.0e-12, 17.0e-12]), "{table:?}");
        let table = tables(TABLES).table("BUFx2_ASAP7_75t_R", "Y", "A", "fall_transition").unwrap();
        assert!(all_close(&table.values[1], &[5.0e-12, 7.0e-12, 11.0e-12]), "{table:?}");

        // other units scale each part by its own unit
        let text = TABLES.replace("(1,ff)", "(10,ff)").replace("\"1ps\"", "\"1ns\"");
        let table = tables(&text).table("BUFx2_ASAP7_75t_R", "Y", "A", "cell_rise").unwrap();
        assert!(close(table.index_1[1], 10.0e-9) && close(table.index_2[2], 40.0e-15) && close(table.values[0][0], 10.0e-9), "{table:?}");
    }

    #[test]
    fn load_index_of_the_timing_tables() {
        let (least, greatest) = tables(TABLES).load_index("BUFx2_ASAP7_75t_R", "Y").unwrap();
        assert!(close(least, 1.0e-15) && close(greatest, 4.0e-15), "{least} {greatest}");
    }

    fn table_fails(text: &str, line: usize, words: &str) {
        match tables(text).table("BUFx2_ASAP7_75t_R", "Y", "A", "cell_rise") {
            Err(Error::Parse { line: found, message, .. }) => {
                assert_eq!(found, line, "{message}");
                assert!(message.contains(words), "expected \"{words}\" in: {message}");
            }
            other => panic!("expected a parse error, got {other:?}"),
        }
    }

    #[test]
    fn garbled_tables_fail_with_their_line() {
        let rows = "values (\"10, 12, 16\", \\\n                  \"11, 13, 17\");";
        table_fails(&TABLES.replace(rows, "values (\"10, 12, 16\");"), 19, "1 rows of values for 2 points of index_1");
        table_fails(&TABLES.replace(rows, "values (\"10, 12, 16\", \"1, 2, 3\", \"4, 5, 6\");"), 19, "3 rows of values for 2");
        table_fails(&TABLES.replace("\"11, 13, 17\"", "\"11, 13\""), 19, "row 2 of values holds 2 numbers for 3 points of index_2");
        table_fails(&TABLES.replace("\"11, 13, 17\"", "\"11, 13, 17, 19\""), 19, "row 2 of values holds 4 numbers");
        table_fails(&TABLES.replace("\"10, 12, 16\"", "\"10, 1x, 16\""), 19, "row 1 of values is not a list of numbers");
        table_fails(&TABLES.replace("\"10, 12, 16\"", "\"10, 12, 16,\""), 19, "row 1 of values is not a list of numbers");
        table_fails(&TABLES.replacen(rows, "", 1), 16, "cell_rise (delay_2x3) of pin Y of cell BUFx2_ASAP7_75t_R: no values");
        table_fails(&TABLES.replacen("index_1 (\"5, 10\");", "", 1), 16, "no index_1");
        table_fails(&TABLES.replacen("index_2 (\"1, 2, 4\");", "", 1), 16, "no index_2");
        table_fails(&TABLES.replacen("\"1, 2, 4\"", "\"1, 2, four\"", 1), 18, "index_2 is not a list of numbers");
        table_fails(&TABLES.replacen("index_1 (\"5, 10\")", "index_1 ()", 1), 17, "index_1 is not a list of numbers");
    }

    #[test]
    fn an_index_must_rise() {
        table_fails(&TABLES.replacen("\"1, 2, 4\"", "\"1, 4, 2\"", 1), 18, "index_2 does not rise");
        table_fails(&TABLES.replacen("\"1, 2, 4\"", "\"4, 2, 1\"", 1), 18, "index_2 does not rise");
        table_fails(&TABLES.replacen("\"1, 2, 4\"", "\"1, 2, 2\"", 1), 18, "index_2 does not rise");
        table_fails(&TABLES.replacen("\"5, 10\"", "\"10, 5\"", 1), 17, "index_1 does not rise");
        let just_rising = TABLES.replacen("\"1, 2, 4\"", "\"1, 2, 2.000001\"", 1);
        assert!(tables(&just_rising).table("BUFx2_ASAP7_75t_R", "Y", "A", "cell_rise").is_ok());
    }

    #[test]
    fn a_template_with_other_variables_fails() {
        let swapped = TABLES
            .replace("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance")
            .replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition");
        table_fails(&swapped, 16, "lu_table_template (delay_2x3) does not take input_net_transition and then");
        table_fails(&TABLES.replace("    variable_2 : total_output_net_capacitance;\n", ""), 15, "does not take");
        table_fails(&TABLES.replace("lu_table_template (delay_2x3)", "lu_table_template (delay_3x3)"), 16, "its template is no lu_table_template");
        table_fails(&TABLES.replace("cell_rise (delay_2x3)", "cell_rise ()"), 16, "its template is no lu_table_template");
    }

    #[test]
    fn missing_pins_arcs_and_tables_are_named() {
        let library = tables(TABLES);
        let error = library.table("BUFx2_ASAP7_75t_R", "Z", "A", "cell_rise").unwrap_err().to_string();
        assert!(error.contains("cell BUFx2_ASAP7_75t_R in tables.lib has no pin Z"), "{error}");
        let error = library.table("BUFx2_ASAP7_75t_R", "Y", "B", "cell_rise").unwrap_err().to_string();
        assert!(error.contains("cell BUFx2_ASAP7_75t_R in tables.lib has no timing arc from B to Y"), "{error}");
        let error = library.table("BUFx2_ASAP7_75t_R", "Y", "A", "cell_fall").unwrap_err().to_string();
        assert!(error.contains("tables.lib:14: the arc from A to pin Y of cell BUFx2_ASAP7_75t_R has no cell_fall"), "{error}");
        let error = library.table("BUFx2_ASAP7_75t_R", "Y", "A", "rise_power").unwrap_err().to_string();
        assert!(error.contains("table rise_power is not one of cell_rise, cell_fall, rise_transition, fall_transition"), "{error}");
        let error = library.table("BUFx4_ASAP7_75t_R", "Y", "A", "cell_rise").unwrap_err().to_string();
        assert!(error.contains("cell BUFx4_ASAP7_75t_R is not in tables.lib"), "{error}");
        let error = library.load_index("BUFx2_ASAP7_75t_R", "A").unwrap_err().to_string();
        assert!(error.contains("pin A of cell BUFx2_ASAP7_75t_R in tables.lib has no timing table"), "{error}");

        // a second arc from the same pin with the same table
        let timing = "      timing () {\n        related_pin : \"A\";\n        cell_rise (delay_2x3) {";
        let twice = TABLES.replacen(timing, &format!("      timing () {{\n        related_pin : \"A B\";\n      }}\n{timing}"), 1);
        assert!(tables(&twice).table("BUFx2_ASAP7_75t_R", "Y", "A", "cell_rise").is_ok());
        let twice = TABLES.replacen("      internal_power () {", &format!("{timing}\n          index_1 (\"5\");\n        }}\n      }}\n      internal_power () {{"), 1);
        table_fails(&twice, 31, "pin Y of cell BUFx2_ASAP7_75t_R has a second cell_rise from A (first at line 16)");
    }

    #[test]
    fn tables_with_other_load_points_fail() {
        let index = "index_2 (\"1, 2, 4\");";
        let at = TABLES.rfind(index).unwrap();
        let first_wider = TABLES.replacen(index, "index_2 (\"1, 2, 8\");", 1);
        let second_wider = format!("{}index_2 (\"1, 2, 8\");{}", &TABLES[..at], &TABLES[at + index.len()..]);
        for text in [first_wider, second_wider] {
            match tables(&text).load_index("BUFx2_ASAP7_75t_R", "Y") {
                Err(Error::Parse { line, message, .. }) => {
                    assert_eq!(line, 22, "{message}");
                    assert!(message.contains("fall_transition (delay_2x3) of pin Y of cell BUFx2_ASAP7_75t_R has other load points than the table of line 16"), "{message}");
                }
                other => panic!("expected other load points to fail, got {other:?}"),
            }
        }
    }

    fn scratch(label: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("abric-liberty-{}-{label}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn kit_file_needs_exactly_one_match() {
        let folder = scratch("match");
        for name in ["asap7sc7p5t_SEQ_RVT_TT_nldm_1.lib", "asap7sc7p5t_SEQ_RVT_TT_nldm_2.lib.gz", "asap7sc7p5t_SEQ_RVT_TT_nldm_3.txt"] {
            std::fs::write(folder.join(name), "").unwrap();
        }
        let error = kit_file(&folder, "SEQ", "RVT", "TT").unwrap_err().to_string();
        assert!(error.contains("2 files match asap7sc7p5t_SEQ_RVT_TT_nldm_*.lib or .lib.gz in"), "{error}");
        std::fs::remove_file(folder.join("asap7sc7p5t_SEQ_RVT_TT_nldm_1.lib")).unwrap();
        let found = kit_file(&folder, "SEQ", "RVT", "TT").unwrap();
        assert_eq!(found, folder.join("asap7sc7p5t_SEQ_RVT_TT_nldm_2.lib.gz"));
        let error = kit_file(&folder, "SEQ", "LVT", "TT").unwrap_err().to_string();
        assert!(error.contains(&format!("no file asap7sc7p5t_SEQ_LVT_TT_nldm_*.lib or .lib.gz in {}", folder.display())), "{error}");

        // an old name linked to the file counts once, in either sort order
        for old in ["asap7sc7p5t_SEQ_RVT_TT_nldm_1.lib.gz", "asap7sc7p5t_SEQ_RVT_TT_nldm_3.lib.gz"] {
            std::os::unix::fs::symlink("asap7sc7p5t_SEQ_RVT_TT_nldm_2.lib.gz", folder.join(old)).unwrap();
            let found = kit_file(&folder, "SEQ", "RVT", "TT").unwrap();
            assert_eq!(found, folder.join("asap7sc7p5t_SEQ_RVT_TT_nldm_2.lib.gz"));
            std::fs::remove_file(folder.join(old)).unwrap();
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_and_garbled_files_fail() {
        assert!(matches!(read(Path::new("no/such/cells.lib")), Err(Error::Io { .. })));
        let folder = scratch("garbled");
        let garbled = folder.join("garbled.lib.gz");
        std::fs::write(&garbled, "library (plain) { }\n").unwrap();
        assert!(matches!(read(&garbled), Err(Error::Io { .. })));

        // a gzip stream cut short
        let mut encoder = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::default());
        std::io::Write::write_all(&mut encoder, SAMPLE.as_bytes()).unwrap();
        let bytes = encoder.finish().unwrap();
        let whole = folder.join("whole.lib.gz");
        std::fs::write(&whole, &bytes).unwrap();
        assert_eq!(read(&whole).unwrap().units, sample().units);
        let cut = folder.join("cut.lib.gz");
        std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
        assert!(matches!(read(&cut), Err(Error::Io { .. })));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn nldm() -> PathBuf {
        let home = std::env::var_os("FLOW_HOME").expect("FLOW_HOME must name the OpenROAD flow folder for the kit Liberty tests");
        PathBuf::from(home).join("platforms/asap7/lib/NLDM")
    }

    #[test]
    fn kit_units_and_clock_pin() {
        let folder = nldm();
        let kit_units = Units { time: 1.0e-12, capacitance: 1.0e-15, resistance: 1.0e3, voltage: 1.0 };
        let seq = kit_file(&folder, "SEQ", "RVT", "TT").unwrap();
        assert_eq!(seq, folder.join("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"));
        let library = read(&seq).unwrap();
        assert_eq!(library.units, kit_units);
        assert_eq!(library.name, "asap7sc7p5t_SEQ_RVT_TT_nldm_220123");
        let clock = library.pin_capacitance("DFFHQNx2_ASAP7_75t_R", "CLK").unwrap();
        assert!(close(clock, 0.474859e-15), "{clock}");

        let invbuf = kit_file(&folder, "INVBUF", "RVT", "TT").unwrap();
        assert_eq!(invbuf, folder.join("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"));
        let library = read(&invbuf).unwrap();
        assert_eq!(library.units, kit_units);
        assert!(library.cell("BUFx24_ASAP7_75t_R").is_ok());

        let error = kit_file(&folder, "SEQ", "RVT", "XX").unwrap_err().to_string();
        assert!(error.contains(&format!("no file asap7sc7p5t_SEQ_RVT_XX_nldm_*.lib or .lib.gz in {}", folder.display())), "{error}");
    }

    #[test]
    fn kit_buffer_tables_and_load_index() {
        let library = read(&kit_file(&nldm(), "INVBUF", "RVT", "TT").unwrap()).unwrap();
        let mut indices = Vec::new();
        for cell in ["BUFx4_ASAP7_75t_R", "BUFx24_ASAP7_75t_R"] {
            let (least, greatest) = library.load_index(cell, "Y").unwrap();
            assert!(0.0 < least && least < greatest && greatest < 1.0e-11, "{cell}: {least} {greatest}");
            for kind in TABLE_KINDS {
                let table = library.table(cell, "Y", "A", kind).unwrap();
                assert_eq!((table.index_2[0], table.index_2[table.index_2.len() - 1]), (least, greatest), "{cell} {kind}");
                assert!(table.index_1.iter().all(|transition| *transition > 0.0 && *transition < 1.0e-9), "{cell} {kind}");
                assert!(table.values.iter().flatten().all(|value| *value > 0.0 && *value < 1.0e-9), "{cell} {kind}");
            }
            indices.push((least, greatest));
        }
        assert!(indices[0].0 < indices[1].0 && indices[0].1 < indices[1].1, "{indices:?}");
    }

    #[test]
    fn kit_link_to_a_newer_file_counts_once() {
        let folder = nldm();
        let found = kit_file(&folder, "SIMPLE", "RVT", "FF").unwrap();
        assert_eq!(found, folder.join("asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"));
    }

    #[test]
    fn abric_cells_are_in_their_family_files() {
        let folder = nldm();
        let mut read_files: Vec<(PathBuf, Library)> = Vec::new();
        for (cell, _) in ABRIC_CELLS {
            let path = kit_file(&folder, family(cell).unwrap(), flavour(cell).unwrap(), "TT").unwrap();
            if !read_files.iter().any(|(kept, _)| *kept == path) {
                let library = read(&path).unwrap();
                read_files.push((path.clone(), library));
            }
            let (_, library) = read_files.iter().find(|(kept, _)| *kept == path).unwrap();
            assert!(library.cell(cell).is_ok(), "{cell} in {}", path.display());
        }
    }
}
