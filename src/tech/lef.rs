// -----------------------------------------------------------------------------
// lef.rs : LAYER blocks of a technology LEF
// -----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::{take_until, take_while1};
use nom::character::complete::{char, multispace1, not_line_ending};
use nom::combinator::{all_consuming, map, recognize, value};
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::{delimited, pair};
use nom::{IResult, Parser};

use super::units::{format_microns, picometres};
use crate::error::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Direction {
    Horizontal,
    Vertical,
}

/// SPACINGTABLE PARALLELRUNLENGTH, lengths in picometres.
#[derive(Debug, Clone, PartialEq)]
pub struct SpacingTable {
    pub lengths: Vec<i64>,
    /// (width, spacing at each length)
    pub rows: Vec<(i64, Vec<i64>)>,
}

/// The rule that set a spacing, for reports.
#[derive(Debug, Clone, PartialEq)]
pub struct Spacing {
    pub spacing: i64,
    pub rule: String,
    pub line: usize,
}

impl SpacingTable {
    /// A row or column applies when the width or run length is greater than its
    /// edge; the first row and column apply always. Returns (row, column).
    pub fn cell(&self, width: i64, run_length: i64) -> (usize, usize) {
        let row = self.rows.iter().rposition(|(edge, _)| width > *edge).unwrap_or(0);
        let column = self.lengths.iter().rposition(|edge| run_length > *edge).unwrap_or(0);
        (row, column)
    }

    pub fn lookup(&self, width: i64, run_length: i64) -> i64 {
        let (row, column) = self.cell(width, run_length);
        self.rows[row].1[column]
    }
}

/// One LAYER block; lengths in picometres.
#[derive(Debug, Clone, Default)]
pub struct Layer {
    pub name: String,
    pub line: usize,
    pub kind: String,
    pub direction: Option<Direction>,
    /// (x, y)
    pub pitch: Option<(i64, i64)>,
    pub width: Option<i64>,
    /// (spacing, line), the largest plain SPACING
    pub spacing: Option<(i64, usize)>,
    /// (spacing, least width, greatest width, line)
    pub range_spacing: Vec<(i64, i64, i64, usize)>,
    pub spacing_table: Option<SpacingTable>,
    pub max_width: Option<i64>,
    /// LEF58_WIDTHTABLE: the only legal widths, where given
    pub width_table: Vec<i64>,
    /// line of each statement read, by keyword
    pub lines: BTreeMap<String, usize>,
}

impl Layer {
    pub fn is_routing(&self) -> bool {
        self.kind == "ROUTING"
    }

    /// Track pitch across the routing direction.
    pub fn track_pitch(&self) -> Option<i64> {
        let (x, y) = self.pitch?;
        match self.direction? {
            Direction::Vertical => Some(x),
            Direction::Horizontal => Some(y),
        }
    }

    /// Spacing that the rules require between two parallel wires of these widths.
    pub fn required_spacing(&self, first: i64, second: i64, run_length: i64) -> Option<Spacing> {
        let wider = first.max(second);
        let mut rules: Vec<Spacing> = Vec::new();
        if let Some((spacing, line)) = self.spacing {
            rules.push(Spacing { spacing, rule: format!("SPACING {}", format_microns(spacing)), line });
        }
        for &(spacing, least, greatest, line) in &self.range_spacing {
            if [first, second].iter().any(|width| (least..=greatest).contains(width)) {
                rules.push(Spacing {
                    spacing,
                    rule: format!(
                        "SPACING {} RANGE {} {}",
                        format_microns(spacing),
                        format_microns(least),
                        format_microns(greatest)
                    ),
                    line,
                });
            }
        }
        if let Some(table) = &self.spacing_table {
            let (row, column) = table.cell(wider, run_length);
            rules.push(Spacing {
                spacing: table.rows[row].1[column],
                rule: format!(
                    "SPACINGTABLE row WIDTH {}, column PARALLELRUNLENGTH {}",
                    format_microns(table.rows[row].0),
                    format_microns(table.lengths[column])
                ),
                line: self.line_of("SPACINGTABLE"),
            });
        }
        rules.into_iter().fold(None, |kept: Option<Spacing>, rule| match kept {
            Some(kept) if kept.spacing >= rule.spacing => Some(kept),
            _ => Some(rule),
        })
    }

    pub fn line_of(&self, keyword: &str) -> usize {
        self.lines.get(keyword).copied().unwrap_or(self.line)
    }
}

#[derive(Debug, Clone)]
pub struct Lef {
    pub path: PathBuf,
    pub layers: Vec<Layer>,
}

impl Lef {
    pub fn layer(&self, name: &str) -> Option<&Layer> {
        self.layers.iter().find(|layer| layer.name == name)
    }

    /// 1 for the lowest routing layer, as OpenRCX numbers its metals.
    pub fn routing_number(&self, name: &str) -> Option<usize> {
        self.layers.iter().filter(|layer| layer.is_routing()).position(|layer| layer.name == name).map(|index| index + 1)
    }

    pub fn routing_names(&self) -> Vec<&str> {
        self.layers.iter().filter(|layer| layer.is_routing()).map(|layer| layer.name.as_str()).collect()
    }
}

// -----------------------------------------------------------------------------
// tokens
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Word,
    Quoted,
    Semicolon,
}

#[derive(Debug, Clone, Copy)]
struct Token<'a> {
    kind: Kind,
    text: &'a str,
    line: usize,
}

fn blank(input: &str) -> IResult<&str, ()> {
    value((), many0(alt((multispace1, recognize(pair(char('#'), not_line_ending)))))).parse(input)
}

fn token(input: &str) -> IResult<&str, (Kind, &str)> {
    alt((
        map(recognize(char(';')), |text| (Kind::Semicolon, text)),
        map(delimited(char('"'), take_until("\""), char('"')), |text| (Kind::Quoted, text)),
        map(take_while1(|c: char| !c.is_whitespace() && c != ';' && c != '"'), |text| (Kind::Word, text)),
    ))
    .parse(input)
}

fn tokens<'a>(text: &'a str, path: &Path) -> Result<Vec<Token<'a>>> {
    let line_at = |rest: &str| 1 + text[..text.len() - rest.len()].matches('\n').count();
    let mut found = Vec::new();
    let mut rest = text;
    loop {
        rest = blank(rest).map(|(after, _)| after).unwrap_or(rest);
        if rest.is_empty() {
            return Ok(found);
        }
        let line = line_at(rest);
        match token(rest) {
            Ok((after, (kind, word))) => {
                found.push(Token { kind, text: word, line });
                rest = after;
            }
            Err(_) => return Err(Error::parse(path, line, "quoted string is not closed")),
        }
    }
}

// -----------------------------------------------------------------------------
// statements and blocks
// -----------------------------------------------------------------------------

const TOP_STATEMENTS: &[&str] = &[
    "VERSION",
    "BUSBITCHARS",
    "DIVIDERCHAR",
    "NAMESCASESENSITIVE",
    "CLEARANCEMEASURE",
    "USEMINSPACING",
    "MANUFACTURINGGRID",
    "FIXEDMASK",
    "NOWIREEXTENSIONATPIN",
];

const NAMED_BLOCKS: &[&str] = &["LAYER", "VIA", "VIARULE", "SITE", "NONDEFAULTRULE"];

const FIXED_BLOCKS: &[&str] = &["UNITS", "PROPERTYDEFINITIONS"];

// layer statements that are read as well-formed but hold nothing the cross-section uses
const LAYER_OTHER: &[&str] = &[
    "AREA",
    "MINSIZE",
    "OFFSET",
    "MINIMUMCUT",
    "MINSTEP",
    "MINIMUMDENSITY",
    "MAXIMUMDENSITY",
    "DENSITYCHECKWINDOW",
    "DENSITYCHECKSTEP",
    "FILLACTIVESPACING",
    "ENCLOSURE",
    "PREFERENCLOSURE",
    "RESISTANCE",
    "CAPACITANCE",
    "EDGECAPACITANCE",
    "HEIGHT",
    "THICKNESS",
    "SHRINKAGE",
    "CAPMULTIPLIER",
    "WIREEXTENSION",
    "MINWIDTH",
    "MINENCLOSEDAREA",
    "PROTRUSIONWIDTH",
    "ACCURRENTDENSITY",
    "DCCURRENTDENSITY",
    "MASK",
    "DIAGPITCH",
    "DIAGWIDTH",
    "DIAGSPACING",
    "DIAGMINEDGELENGTH",
    "ARRAYSPACING",
    "ANTENNAMODEL",
    "ANTENNAAREARATIO",
    "ANTENNADIFFAREARATIO",
    "ANTENNACUMAREARATIO",
    "ANTENNACUMDIFFAREARATIO",
    "ANTENNAAREAFACTOR",
    "ANTENNASIDEAREARATIO",
    "ANTENNADIFFSIDEAREARATIO",
    "ANTENNACUMSIDEAREARATIO",
    "ANTENNACUMDIFFSIDEAREARATIO",
    "ANTENNASIDEAREAFACTOR",
    "ANTENNACUMROUTINGPLUSCUT",
    "ANTENNAGATEPLUSDIFF",
    "ANTENNAAREAMINUSDIFF",
    "ANTENNAAREADIFFREDUCEPWL",
];

// SPACING conditions that govern line ends, notches, cuts or same-net shapes,
// never two parallel wires of different nets, so they are read and not applied
const SPACING_NOT_PARALLEL: &[&str] = &[
    "ENDOFLINE",
    "NOTCHLENGTH",
    "ENDOFNOTCHWIDTH",
    "SAMENET",
    "LENGTHTHRESHOLD",
    "AREA",
    "ADJACENTCUTS",
    "CENTERTOCENTER",
    "PARALLELOVERLAP",
    "LAYER",
];

// statements whose table rows open lines with WIDTH
const CONTINUED_BY_WIDTH: &[&str] = &["SPACINGTABLE", "ACCURRENTDENSITY", "DCCURRENTDENSITY"];

const LAYER_READ: &[&str] = &["TYPE", "DIRECTION", "WIDTH", "MAXWIDTH", "PITCH", "SPACING", "SPACINGTABLE", "PROPERTY"];

const VIA_STATEMENTS: &[&str] = &["LAYER", "RECT", "POLYGON", "ENCLOSURE", "RESISTANCE", "VIARULE", "CUTSIZE", "LAYERS", "CUTSPACING", "ORIGIN", "ROWCOL", "PATTERN", "FOREIGN"];

fn begins_statement(word: &str) -> bool {
    word == "END"
        || LAYER_READ.contains(&word)
        || LAYER_OTHER.contains(&word)
        || VIA_STATEMENTS.contains(&word)
        || TOP_STATEMENTS.contains(&word)
        || NAMED_BLOCKS.contains(&word)
        || FIXED_BLOCKS.contains(&word)
}

struct Reader<'a, 'b> {
    tokens: Vec<Token<'a>>,
    at: usize,
    path: &'b Path,
}

impl<'a> Reader<'a, '_> {
    fn peek(&self) -> Option<Token<'a>> {
        self.tokens.get(self.at).copied()
    }

    fn next(&mut self) -> Option<Token<'a>> {
        let token = self.peek();
        self.at += 1;
        token
    }

    fn fail(&self, line: usize, message: impl Into<String>) -> Error {
        Error::parse(self.path, line, message)
    }

    fn last_line(&self) -> usize {
        self.tokens.last().map(|token| token.line).unwrap_or(1)
    }

    /// Tokens up to the next ';', which is consumed; `block` names the END that must not be crossed.
    /// A word that opens a later line and begins a statement means the ';' was left out.
    fn statement(&mut self, first: Token<'a>, block: Option<&str>) -> Result<Vec<Token<'a>>> {
        let mut words = vec![first];
        loop {
            let Some(token) = self.next() else {
                return Err(self.fail(first.line, format!("{} has no ';' before the end of the file", first.text)));
            };
            if token.kind == Kind::Semicolon {
                return Ok(words);
            }
            let opens_line = words.last().is_some_and(|before| before.line < token.line);
            let continues = token.text == "WIDTH" && CONTINUED_BY_WIDTH.contains(&first.text);
            if opens_line && token.kind == Kind::Word && begins_statement(token.text) && !continues {
                return Err(self.fail(
                    first.line,
                    format!("{} has no ';' before {} on line {}", first.text, token.text, token.line),
                ));
            }
            if let Some(name) = block
                && token.text == "END"
                && self.peek().is_some_and(|after| after.text == name)
            {
                return Err(self.fail(first.line, format!("{} has no ';' before END {name}", first.text)));
            }
            words.push(token);
        }
    }

    /// Statements up to END `name`; each is handed to `take`.
    fn body(&mut self, opener: Token<'a>, name: &str, take: &mut dyn FnMut(&mut Self, Vec<Token<'a>>) -> Result<()>) -> Result<()> {
        loop {
            let Some(token) = self.next() else {
                return Err(self.fail(opener.line, format!("{} {name} has no END {name}", opener.text)));
            };
            if token.kind != Kind::Word {
                return Err(self.fail(token.line, format!("expected a statement in {} {name}, found '{}'", opener.text, token.text)));
            }
            if token.text == "END" {
                match self.next() {
                    Some(closing) if closing.text == name => return Ok(()),
                    Some(closing) => {
                        return Err(self.fail(token.line, format!("END {} does not close {} {name}", closing.text, opener.text)));
                    }
                    None => return Err(self.fail(token.line, "END with no name")),
                }
            }
            let words = self.statement(token, Some(name))?;
            take(self, words)?;
        }
    }

    /// The rest of the line after a block's name (VIA name DEFAULT, VIARULE name GENERATE).
    fn header(&mut self, line: usize) {
        while self.peek().is_some_and(|token| token.line == line && token.kind == Kind::Word) {
            self.at += 1;
        }
    }

    fn read(&mut self) -> Result<Vec<Layer>> {
        let mut layers: Vec<Layer> = Vec::new();
        while let Some(token) = self.next() {
            if token.kind != Kind::Word {
                return Err(self.fail(token.line, format!("expected a LEF statement, found '{}'", token.text)));
            }
            let keyword = token.text;
            if keyword == "END" {
                match self.next() {
                    Some(closing) if closing.text == "LIBRARY" => match self.peek() {
                        None => return Ok(layers),
                        Some(after) => return Err(self.fail(after.line, format!("'{}' follows END LIBRARY", after.text))),
                    },
                    _ => return Err(self.fail(token.line, "END outside a block")),
                }
            } else if FIXED_BLOCKS.contains(&keyword) {
                self.body(token, keyword, &mut |_, _| Ok(()))?;
            } else if NAMED_BLOCKS.contains(&keyword) {
                let name = match self.next() {
                    Some(name) if name.kind == Kind::Word && name.line == token.line => name.text,
                    _ => return Err(self.fail(token.line, format!("{keyword} needs a name on its line"))),
                };
                if keyword == "LAYER" {
                    if let Some(earlier) = layers.iter().find(|layer| layer.name == name) {
                        return Err(self.fail(token.line, format!("LAYER {name} is defined again (first at line {})", earlier.line)));
                    }
                    let mut layer = Layer { name: name.to_string(), line: token.line, ..Layer::default() };
                    self.body(token, name, &mut |reader, words| reader.layer_statement(&mut layer, &words))?;
                    if layer.kind.is_empty() {
                        return Err(self.fail(token.line, format!("LAYER {name} has no TYPE")));
                    }
                    layers.push(layer);
                } else {
                    self.header(token.line);
                    self.body(token, name, &mut |_, _| Ok(()))?;
                }
            } else if TOP_STATEMENTS.contains(&keyword) {
                self.statement(token, None)?;
            } else {
                return Err(self.fail(token.line, format!("unknown LEF statement {keyword}")));
            }
        }
        Err(self.fail(self.last_line(), "no END LIBRARY"))
    }

    fn layer_statement(&mut self, layer: &mut Layer, words: &[Token<'a>]) -> Result<()> {
        let keyword = words[0].text;
        let line = words[0].line;
        let arguments = &words[1..];
        let fail = |message: String| Error::parse(self.path, line, format!("LAYER {}: {message}", layer.name));
        let one_length = || -> Result<i64> {
            match arguments {
                [value] => length(value)
                    .filter(|value| *value >= 0)
                    .ok_or_else(|| fail(format!("{keyword} needs one length of at least 0 in microns, got '{}'", value.text))),
                _ => Err(fail(format!("{keyword} needs one length in microns, got {} values", arguments.len()))),
            }
        };
        match keyword {
            "TYPE" | "DIRECTION" => {
                let [word] = arguments else {
                    return Err(fail(format!("{keyword} needs one word")));
                };
                let text = word.text.to_string();
                if keyword == "DIRECTION" {
                    let direction = match word.text {
                        "HORIZONTAL" => Direction::Horizontal,
                        "VERTICAL" => Direction::Vertical,
                        other => return Err(fail(format!("DIRECTION {other} is not HORIZONTAL or VERTICAL"))),
                    };
                    if layer.direction.is_some_and(|earlier| earlier != direction) {
                        return Err(fail("DIRECTION is given twice with different values".into()));
                    }
                    layer.direction = Some(direction);
                } else {
                    if !layer.kind.is_empty() && layer.kind != text {
                        return Err(fail("TYPE is given twice with different values".into()));
                    }
                    layer.kind = text;
                }
            }
            "WIDTH" => layer.width = Some(one_length()?),
            "MAXWIDTH" => layer.max_width = Some(one_length()?),
            "PITCH" => {
                let values: Option<Vec<i64>> = arguments.iter().map(length).collect();
                layer.pitch = match values.as_deref() {
                    Some([both]) if *both > 0 => Some((*both, *both)),
                    Some([x, y]) if *x > 0 && *y > 0 => Some((*x, *y)),
                    _ => return Err(fail("PITCH needs one or two positive lengths in microns".into())),
                };
            }
            "SPACING" => {
                let Some(spacing) = arguments.first().and_then(length).filter(|spacing| *spacing >= 0) else {
                    return Err(fail("SPACING needs a length of at least 0 in microns first".into()));
                };
                match arguments.get(1).map(|token| token.text) {
                    None => {
                        if layer.spacing.is_none_or(|(earlier, _)| spacing > earlier) {
                            layer.spacing = Some((spacing, line));
                        }
                    }
                    Some("RANGE") => {
                        let bounds: Option<Vec<i64>> = arguments[2..].iter().map(length).collect();
                        let Some([least, greatest]) = bounds.as_deref() else {
                            return Err(fail("SPACING RANGE needs a least and a greatest width".into()));
                        };
                        if !(0 <= *least && least <= greatest) {
                            return Err(fail("SPACING RANGE needs 0 <= least width <= greatest width".into()));
                        }
                        layer.range_spacing.push((spacing, *least, *greatest, line));
                    }
                    Some(condition) if SPACING_NOT_PARALLEL.contains(&condition) => {
                        plain(&arguments[2..]).map_err(fail)?;
                    }
                    Some(other) => return Err(fail(format!("SPACING condition {other} is not read"))),
                }
                return Ok(());
            }
            "SPACINGTABLE" => layer.spacing_table = Some(spacing_table(arguments).map_err(fail)?),
            "PROPERTY" => {
                if arguments.is_empty() || arguments.len() % 2 != 0 {
                    return Err(fail(format!("PROPERTY needs names and values in pairs, got {} words", arguments.len())));
                }
                for pair in arguments.chunks(2) {
                    if pair[0].kind != Kind::Word {
                        return Err(fail(format!("PROPERTY name '{}' is not a word", pair[0].text)));
                    }
                    if pair[0].text == "LEF58_WIDTHTABLE" {
                        layer.width_table = width_table(pair[1].text).map_err(fail)?;
                        layer.lines.insert("LEF58_WIDTHTABLE".into(), line);
                    }
                }
                return Ok(());
            }
            other if LAYER_OTHER.contains(&other) || other.starts_with("ANTENNA") => {
                shape(other, arguments).map_err(fail)?;
                return Ok(());
            }
            other => return Err(fail(format!("unknown LAYER statement {other}"))),
        }
        layer.lines.insert(keyword.to_string(), line);
        Ok(())
    }
}

fn number(text: &str) -> Option<f64> {
    let parsed: IResult<&str, f64> = all_consuming(double).parse(text);
    parsed.ok().map(|(_, value)| value).filter(|value| value.is_finite())
}

fn length(token: &Token) -> Option<i64> {
    if token.kind != Kind::Word {
        return None;
    }
    number(token.text).and_then(picometres)
}

/// Arguments that are numbers or upper-case keywords, as LEF writes them.
fn plain(arguments: &[Token]) -> std::result::Result<(), String> {
    for token in arguments {
        let keyword = token.kind == Kind::Word
            && token.text.chars().all(|c| c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_');
        if !(keyword || (token.kind == Kind::Word && number(token.text).is_some())) {
            return Err(format!("'{}' is neither a number nor a LEF keyword", token.text));
        }
    }
    Ok(())
}

/// Statements that are read for form only.
fn shape(keyword: &str, arguments: &[Token]) -> std::result::Result<(), String> {
    let numbers = arguments.iter().filter(|token| token.kind == Kind::Word && number(token.text).is_some()).count();
    let all_numbers = numbers == arguments.len();
    let fits = match keyword {
        "AREA" | "MINIMUMDENSITY" | "MAXIMUMDENSITY" | "DENSITYCHECKSTEP" | "THICKNESS" | "HEIGHT" | "SHRINKAGE"
        | "CAPMULTIPLIER" | "EDGECAPACITANCE" | "WIREEXTENSION" | "MINWIDTH" | "DIAGWIDTH" | "DIAGSPACING"
        | "DIAGMINEDGELENGTH" | "FILLACTIVESPACING" => all_numbers && arguments.len() == 1,
        "DENSITYCHECKWINDOW" => all_numbers && arguments.len() == 2,
        "OFFSET" | "DIAGPITCH" => all_numbers && (1..=2).contains(&arguments.len()),
        "MINSIZE" => all_numbers && !arguments.is_empty() && arguments.len() % 2 == 0,
        "MINSTEP" | "MINIMUMCUT" => arguments.first().is_some_and(|first| number(first.text).is_some()),
        _ => !arguments.is_empty(),
    };
    if !fits {
        return Err(format!("{keyword} does not have the form LEF gives it ({} values)", arguments.len()));
    }
    plain(arguments)
}

fn spacing_table(arguments: &[Token]) -> std::result::Result<SpacingTable, String> {
    let words: Vec<&str> = arguments.iter().map(|token| token.text).collect();
    if words.first() != Some(&"PARALLELRUNLENGTH") {
        return Err(format!(
            "SPACINGTABLE {} is not read; only PARALLELRUNLENGTH tables are",
            words.first().unwrap_or(&"(empty)")
        ));
    }
    let read = |text: &str| number(text).and_then(picometres).ok_or_else(|| format!("SPACINGTABLE: '{text}' is not a length"));
    let mut at = 1;
    let mut lengths = Vec::new();
    while at < words.len() && words[at] != "WIDTH" {
        lengths.push(read(words[at])?);
        at += 1;
    }
    if lengths.is_empty() {
        return Err("SPACINGTABLE PARALLELRUNLENGTH has no run length".into());
    }
    let mut rows = Vec::new();
    while at < words.len() {
        if words[at] != "WIDTH" {
            return Err(format!("SPACINGTABLE: expected WIDTH, found '{}'", words[at]));
        }
        let row: std::result::Result<Vec<i64>, String> =
            words[at + 1..].iter().take_while(|word| **word != "WIDTH").map(|word| read(word)).collect();
        let row = row?;
        if row.len() != lengths.len() + 1 {
            return Err(format!(
                "SPACINGTABLE: a WIDTH row holds {} values, expected a width and {} spacings",
                row.len(),
                lengths.len()
            ));
        }
        at += 1 + row.len();
        rows.push((row[0], row[1..].to_vec()));
    }
    if rows.is_empty() {
        return Err("SPACINGTABLE has no WIDTH row".into());
    }
    let rising = |values: &[i64]| values.windows(2).all(|pair| pair[1] > pair[0]);
    if !rising(&lengths) || !rising(&rows.iter().map(|(width, _)| *width).collect::<Vec<_>>()) {
        return Err("SPACINGTABLE run lengths and widths must rise".into());
    }
    if lengths[0] < 0 || rows[0].0 < 0 || rows.iter().any(|(_, spacings)| spacings.iter().any(|spacing| *spacing < 0)) {
        return Err("SPACINGTABLE holds a negative value".into());
    }
    let along = rows.iter().all(|(_, spacings)| spacings.windows(2).all(|pair| pair[1] >= pair[0]));
    let down = rows.windows(2).all(|pair| pair[0].1.iter().zip(&pair[1].1).all(|(narrower, wider)| wider >= narrower));
    if !(along && down) {
        return Err("SPACINGTABLE spacings must not fall as the run length or the width rises".into());
    }
    Ok(SpacingTable { lengths, rows })
}

/// Widths of every WIDTHTABLE statement in the property, less the wrong-direction ones.
fn width_table(text: &str) -> std::result::Result<Vec<i64>, String> {
    let mut widths = Vec::new();
    let statements: Vec<&str> = text.split(';').filter(|statement| !statement.trim().is_empty()).collect();
    if statements.is_empty() {
        return Err("LEF58_WIDTHTABLE is empty".into());
    }
    for statement in statements {
        let words: Vec<&str> = statement.split_whitespace().collect();
        if words.first() != Some(&"WIDTHTABLE") {
            return Err(format!("LEF58_WIDTHTABLE statement \"{}\" does not start with WIDTHTABLE", statement.trim()));
        }
        if words.contains(&"WRONGDIRECTION") {
            continue;
        }
        for word in &words[1..] {
            match *word {
                "ORTHOGONAL" => {}
                other => widths.push(
                    number(other)
                        .and_then(picometres)
                        .filter(|width| *width > 0)
                        .ok_or_else(|| format!("LEF58_WIDTHTABLE: '{other}' is not a width"))?,
                ),
            }
        }
    }
    Ok(widths)
}

// -----------------------------------------------------------------------------
// entry points
// -----------------------------------------------------------------------------

pub fn read(path: &Path) -> Result<Lef> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path)
}

pub fn parse(text: &str, path: &Path) -> Result<Lef> {
    let mut reader = Reader { tokens: tokens(text, path)?, at: 0, path };
    let layers = reader.read()?;
    for layer in layers.iter().filter(|layer| layer.is_routing()) {
        let fail = |message: &str| Error::parse(path, layer.line, format!("routing LAYER {}: {message}", layer.name));
        if layer.width.is_none_or(|width| width <= 0) {
            return Err(fail("has no positive WIDTH"));
        }
        if layer.pitch.is_none_or(|(x, y)| x <= 0 || y <= 0) {
            return Err(fail("has no positive PITCH"));
        }
        if layer.direction.is_none() {
            return Err(fail("has no DIRECTION"));
        }
    }
    Ok(Lef { path: path.to_path_buf(), layers })
}

#[cfg(test)]
mod tests {
    use crate::tech::lef::*;

    const SAMPLE: &str = "VERSION 5.8 ;\nUNITS\n DATABASE MICRONS 1000 ;\nEND UNITS\n\
        PROPERTYDEFINITIONS\n  LAYER LEF58_WIDTHTABLE STRING ;\nEND PROPERTYDEFINITIONS\n\
        LAYER M7\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n PITCH 0.064 ;\n WIDTH 0.032 ;\n SPACING 0.032 ;\n\
         PROPERTY LEF58_WIDTHTABLE\n \" WIDTHTABLE 0.032 0.16 0.288 ; \" ;\n  TYPE ROUTING ; # again\n\
        END M7\n\
        LAYER V7\n  TYPE CUT ;\n SPACING 0.046 ;\n WIDTH 0.032 ;\nEND V7\n\
        LAYER M8\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n PITCH 0.08 0.08 ;\n WIDTH 0.04 ;\n\
          SPACINGTABLE\n PARALLELRUNLENGTH 0.0 0.39975 1.19975 1.79975\n WIDTH 0.0 0.04 0.04 0.04 0.04\n\
         WIDTH 0.49975 0.04 0.04 0.04 0.5\n WIDTH 0.99975 0.04 0.04 0.04 1.0 ;\n MAXWIDTH 2.0 ;\nEND M8\n\
        VIA VIA78 Default\n  LAYER M7 ;\n RECT -0.016 -0.016 0.016 0.016 ;\nEND VIA78\n\
        END LIBRARY\n";

    fn sample() -> Lef {
        parse(SAMPLE, Path::new("sample.lef")).unwrap()
    }

    #[test]
    fn layers_of_the_sample() {
        let lef = sample();
        assert_eq!(lef.routing_names(), vec!["M7", "M8"]);
        assert_eq!(lef.routing_number("M8"), Some(2));
        let m7 = lef.layer("M7").unwrap();
        assert_eq!((m7.width, m7.spacing, m7.track_pitch()), (Some(32_000), Some((32_000, 13)), Some(64_000)));
        assert_eq!(m7.width_table, vec![32_000, 160_000, 288_000]);
        let m8 = lef.layer("M8").unwrap();
        assert_eq!(m8.direction, Some(Direction::Horizontal));
        assert_eq!(m8.max_width, Some(2_000_000));
        assert_eq!(m8.line_of("SPACINGTABLE"), 28);
        assert_eq!(m8.spacing_table.as_ref().unwrap().rows[2], (999_750, vec![40_000, 40_000, 40_000, 1_000_000]));
    }

    #[test]
    fn spacing_table_just_under_and_over_each_edge() {
        let lef = sample();
        let table = lef.layer("M8").unwrap().spacing_table.clone().unwrap();
        let long = 2_000_000_000;
        // rows: a width just over an edge takes that row, just under it the row before
        assert_eq!(table.lookup(499_749, long), 40_000);
        assert_eq!(table.lookup(499_751, long), 500_000);
        assert_eq!(table.lookup(999_749, long), 500_000);
        assert_eq!(table.lookup(999_751, long), 1_000_000);
        assert_eq!(table.lookup(1_960_000, long), 1_000_000);
        // on the nanometre grid
        assert_eq!(table.lookup(499_000, long), 40_000);
        assert_eq!(table.lookup(500_000, long), 500_000);
        assert_eq!(table.lookup(999_000, long), 500_000);
        assert_eq!(table.lookup(1_000_000, long), 1_000_000);
        // columns, on the widest row
        assert_eq!(table.lookup(1_960_000, 1_799_749), 40_000);
        assert_eq!(table.lookup(1_960_000, 1_799_751), 1_000_000);
        assert_eq!(table.cell(1_960_000, 399_749), (2, 0));
        assert_eq!(table.cell(1_960_000, 399_751), (2, 1));
        assert_eq!(table.cell(1_960_000, 1_199_749), (2, 1));
        assert_eq!(table.cell(1_960_000, 1_199_751), (2, 2));
        assert_eq!(table.cell(1, 0), (0, 0));
    }

    #[test]
    fn required_spacing_takes_the_wider_width_in_either_order() {
        let lef = sample();
        let m8 = lef.layer("M8").unwrap();
        let run = 2_000_000_000;
        assert_eq!(m8.required_spacing(1_960_000, 40_000, run).unwrap().spacing, 1_000_000);
        assert_eq!(m8.required_spacing(40_000, 1_960_000, run).unwrap().spacing, 1_000_000);
        assert_eq!(m8.required_spacing(40_000, 40_000, run).unwrap().spacing, 40_000);
        let m7 = lef.layer("M7").unwrap();
        assert_eq!(m7.required_spacing(32_000, 32_000, run).unwrap().rule, "SPACING 0.032");
    }

    #[test]
    fn range_spacing_wins_only_inside_its_range() {
        let text = SAMPLE.replace(" SPACING 0.032 ;\n", " SPACING 0.032 ;\n SPACING 0.05 RANGE 0.1 0.2 ;\n");
        let lef = parse(&text, Path::new("range.lef")).unwrap();
        let m7 = lef.layer("M7").unwrap();
        assert_eq!(m7.required_spacing(32_000, 160_000, 1).unwrap().spacing, 50_000);
        assert_eq!(m7.required_spacing(160_000, 32_000, 1).unwrap().spacing, 50_000);
        assert_eq!(m7.required_spacing(32_000, 32_000, 1).unwrap().spacing, 32_000);
    }

    fn fails_at(text: &str, line: usize, words: &str) {
        match parse(text, Path::new("bad.lef")) {
            Err(Error::Parse { line: found, message, .. }) => {
                assert_eq!(found, line, "{message}");
                assert!(message.contains(words), "expected \"{words}\" in: {message}");
            }
            other => panic!("expected a parse error, got {other:?}"),
        }
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        fails_at(&SAMPLE.replace("WIDTH 0.04 ;", "WIDTH 0.0x4 ;"), 27, "WIDTH needs one length");
        fails_at(&SAMPLE.replace("MAXWIDTH 2.0 ;", "MAXWIDTH 2.0"), 33, "MAXWIDTH has no ';' before END on line 34");
        fails_at(&SAMPLE.replace("MAXWIDTH 2.0 ;", "MAXWIDHT 2.0 ;"), 33, "unknown LAYER statement MAXWIDHT");
        fails_at(&SAMPLE.replace("LAYER M8\n", "LAYR M8\n"), 23, "unknown LEF statement LAYR");
        fails_at(&SAMPLE.replace("END M7", "END M6"), 17, "END M6 does not close LAYER M7");
        fails_at(&SAMPLE.replace("WIDTH 0.49975 0.04 0.04 0.04 0.5\n", "WIDTH 0.49975 0.04 0.04 0.5\n"), 28, "a WIDTH row holds 4 values");
        fails_at(&SAMPLE.replace("DIRECTION HORIZONTAL", "DIRECTION SIDEWAYS"), 25, "DIRECTION SIDEWAYS");
        fails_at(&SAMPLE.replace("; \" ;", "; ;"), 15, "quoted string is not closed");
        fails_at(&SAMPLE.replace("END LIBRARY\n", ""), 38, "no END LIBRARY");
        fails_at(&SAMPLE.replace("  TYPE ROUTING ; # again", "  TYPE CUT ;"), 16, "TYPE is given twice");
        fails_at(&SAMPLE.replace(" SPACING 0.046 ;", " SPACING 0.046 FOO ;"), 20, "SPACING condition FOO");
        fails_at(&SAMPLE.replace("PARALLELRUNLENGTH", "TWOWIDTHS"), 28, "SPACINGTABLE TWOWIDTHS is not read");
    }

    #[test]
    fn a_missing_semicolon_never_swallows_the_next_statement() {
        // a property string, a spacing and an area each left open before the next statement
        fails_at(&SAMPLE.replace("0.288 ; \" ;", "0.288 ; \""), 14, "PROPERTY has no ';' before TYPE on line 16");
        fails_at(&SAMPLE.replace(" SPACING 0.032 ;", " SPACING 0.032"), 13, "SPACING has no ';' before PROPERTY on line 14");
        let area = SAMPLE.replace(" WIDTH 0.04 ;\n", " WIDTH 0.04 ;\n AREA 0.00752\n");
        fails_at(&area, 28, "AREA has no ';' before SPACINGTABLE on line 29");
        // a SPACINGTABLE left open runs into the next statement's words
        fails_at(&SAMPLE.replace("0.04 0.04 1.0 ;", "0.04 0.04 1.0"), 28, "SPACINGTABLE has no ';' before MAXWIDTH on line 33");
    }

    #[test]
    fn values_that_lef_does_not_allow() {
        fails_at(&SAMPLE.replace(" SPACING 0.032 ;", " SPACING -0.032 ;"), 13, "at least 0");
        fails_at(&SAMPLE.replace("MAXWIDTH 2.0 ;", "AREA banana split ;"), 33, "AREA does not have the form");
        fails_at(&SAMPLE.replace(" SPACING 0.046 ;", " SPACING 0.1 SAMENET banana ;"), 20, "'banana' is neither");
        fails_at(&SAMPLE.replace("WIDTH 0.49975 0.04 0.04 0.04 0.5", "WIDTH 0.49975 0.1 0.05 0.05 0.5"), 28, "must not fall");
        fails_at(&SAMPLE.replace("WIDTH 0.99975 0.04 0.04 0.04 1.0", "WIDTH 0.99975 0.04 0.04 0.04 0.4"), 28, "must not fall");
        fails_at(&SAMPLE.replace(" PITCH 0.064 ;", " PITCH 0.0 ;"), 11, "positive lengths");
        fails_at(&SAMPLE.replace("PROPERTY LEF58_WIDTHTABLE", "PROPERTY LEF58_WIDTHTABLE LEF58_OTHER"), 14, "in pairs");
    }

    #[test]
    fn width_table_skips_only_wrong_direction_statements() {
        let text = SAMPLE.replace(
            "\" WIDTHTABLE 0.032 0.16 0.288 ; \"",
            "\"WIDTHTABLE 0.04 WRONGDIRECTION ; WIDTHTABLE 0.032 0.16 ;\"",
        );
        let lef = parse(&text, Path::new("table.lef")).unwrap();
        assert_eq!(lef.layer("M7").unwrap().width_table, vec![32_000, 160_000]);
    }

    #[test]
    fn each_rule_cites_its_own_line() {
        let text = SAMPLE.replace(" SPACING 0.032 ;\n", " SPACING 0.05 ;\n SPACING 0.032 ;\n SPACING 0.06 RANGE 0.1 0.2 ;\n SPACING 0.09 RANGE 0.15 0.2 ;\n");
        let lef = parse(&text, Path::new("lines.lef")).unwrap();
        let m7 = lef.layer("M7").unwrap();
        let plain = m7.required_spacing(32_000, 32_000, 1).unwrap();
        assert_eq!((plain.spacing, plain.line), (50_000, 13));
        let range = m7.required_spacing(32_000, 160_000, 1).unwrap();
        assert_eq!((range.spacing, range.line), (90_000, 16));
        let first_range = m7.required_spacing(120_000, 32_000, 1).unwrap();
        assert_eq!((first_range.spacing, first_range.line), (60_000, 15));
    }

    #[test]
    fn a_routing_layer_needs_width_pitch_and_direction() {
        fails_at(&SAMPLE.replace(" PITCH 0.064 ;\n", ""), 8, "no positive PITCH");
        fails_at(&SAMPLE.replace("  DIRECTION VERTICAL ;\n", ""), 8, "no DIRECTION");
    }

    #[test]
    fn missing_file_fails() {
        assert!(matches!(read(Path::new("no/such/tech.lef")), Err(Error::Io { .. })));
    }
}
