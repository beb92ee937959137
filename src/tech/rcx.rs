// -----------------------------------------------------------------------------
// rcx.rs : OpenRCX extraction rules, resistance and capacitance tables
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::tag;
use nom::character::complete::{digit1, space0, space1};
use nom::combinator::{all_consuming, map, map_res, opt, value};
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::{preceded, terminated};
use nom::{IResult, Parser};

use crate::error::{Error, Result};

/// The neighbourhood a table was extracted in; numbers are metals, 0 the substrate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Context {
    ResistanceOver(usize),
    Over(usize),
    Under(usize),
    DiagonalUnder(usize),
    OverUnder(usize, usize),
}

/// One DIST block. Capacitance rows are (spacing um, coupling, fringe, resistance),
/// resistance rows (context width, spacing, 0, resistance); values per nm of length.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub metal: usize,
    pub context: Context,
    pub width: f64,
    pub rows: Vec<[f64; 4]>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Rcx {
    pub path: PathBuf,
    pub layer_count: usize,
    pub tables: Vec<Table>,
}

/// Capacitance per nm of a wire between two neighbours, from one table.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitance {
    /// fF/nm
    pub total: f64,
    /// fF/nm, both sides
    pub coupling: f64,
    /// fF/nm
    pub fringe: f64,
    pub line: usize,
}

// -----------------------------------------------------------------------------
// lines
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
enum Line {
    Title,
    Setting,
    LayerCount(usize),
    Section,
    WidthTable(usize, Vec<f64>),
    Context(usize, Context),
    Dist(usize, f64),
    Row([f64; 4]),
    EndDist,
}

fn count(input: &str) -> IResult<&str, usize> {
    map_res(digit1, str::parse::<usize>).parse(input)
}

fn number(input: &str) -> IResult<&str, f64> {
    preceded(space0, double).parse(input)
}

fn metal(input: &str) -> IResult<&str, usize> {
    preceded((tag("Metal"), space1), count).parse(input)
}

fn context(input: &str) -> IResult<&str, Context> {
    alt((
        map((tag("OVER"), space1, count, space1, tag("UNDER"), space1, count), |(_, _, over, _, _, _, under)| {
            Context::OverUnder(over, under)
        }),
        map(preceded((tag("RESOVER"), space1), count), Context::ResistanceOver),
        map(preceded((tag("OVER"), space1), count), Context::Over),
        map(preceded((tag("DIAGUNDER"), space1), count), Context::DiagonalUnder),
        map(preceded((tag("UNDER"), space1), count), Context::Under),
    ))
    .parse(input)
}

fn line(input: &str) -> IResult<&str, Line> {
    all_consuming(terminated(
        alt((
            value(Line::Title, tag("Extraction Rules for OpenRCX")),
            value(Line::Setting, (tag("DIAGMODEL"), space1, alt((tag("ON"), tag("OFF"))))),
            map(preceded((tag("LayerCount"), space1), count), Line::LayerCount),
            value(Line::Setting, (tag("DensityRate"), many0(number))),
            value(Line::Setting, (opt((tag("END"), space1)), tag("DensityModel"), space1, count)),
            map((tag("WIDTH Table"), space1, count, space1, tag("entries:"), many0(number)), |(_, _, size, _, _, widths)| {
                Line::WidthTable(size, widths)
            }),
            map((metal, space1, context), |(metal, _, context)| Line::Context(metal, context)),
            value(Line::Section, (metal, space1, alt((tag("RESOVER"), tag("OVERUNDER"), tag("OVER"), tag("UNDER"), tag("DIAGUNDER"))))),
            map((tag("DIST count"), space1, count, space1, tag("width"), number), |(_, _, rows, _, _, width)| {
                Line::Dist(rows, width)
            }),
            map((number, number, number, number), |(a, b, c, d)| Line::Row([a, b, c, d])),
            value(Line::EndDist, tag("END DIST")),
        )),
        space0,
    ))
    .parse(input)
}

pub fn read(path: &Path) -> Result<Rcx> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path)
}

/// Every line must be one of the rule file's forms, and each DIST block must hold its count of rows.
pub fn parse(text: &str, path: &Path) -> Result<Rcx> {
    let mut layer_count = None;
    let mut current: Option<(usize, Context)> = None;
    let mut open: Option<(Table, usize)> = None;
    let mut tables = Vec::new();
    let mut titled = false;

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let fail = |message: String| Error::parse(path, number, message);
        let trimmed = raw.trim();
        if trimmed.is_empty() {
            continue;
        }
        let (_, found) = line(trimmed).map_err(|_| fail(format!("cannot read \"{trimmed}\"")))?;
        if !titled && found != Line::Title {
            return Err(fail("the file does not start with \"Extraction Rules for OpenRCX\"".into()));
        }
        if let Some((table, expected)) = open.as_mut() {
            match found {
                Line::Row(_) if table.rows.len() == *expected => {
                    return Err(fail(format!("more than the {expected} rows that DIST count gives")));
                }
                Line::Row(row) if row.iter().all(|value| value.is_finite()) => {
                    table.rows.push(row);
                    continue;
                }
                Line::EndDist if table.rows.len() == *expected => {
                    tables.push(open.take().expect("an open table").0);
                    continue;
                }
                Line::EndDist => {
                    return Err(fail(format!("DIST count {} but {} rows", expected, table.rows.len())));
                }
                _ => return Err(fail(format!("\"{trimmed}\" inside a DIST block (opened at line {})", table.line))),
            }
        }
        match found {
            Line::Title if titled => return Err(fail("the title is repeated".into())),
            Line::Title => titled = true,
            Line::Setting | Line::Section => {}
            Line::LayerCount(layers) => layer_count = Some(layers),
            Line::WidthTable(size, widths) if size != widths.len() => {
                return Err(fail(format!("WIDTH Table says {size} entries and lists {}", widths.len())));
            }
            Line::WidthTable(..) => {}
            Line::Context(metal, context) => {
                let layers = layer_count.ok_or_else(|| fail("Metal before LayerCount".into()))?;
                if metal == 0 || metal > layers {
                    return Err(fail(format!("Metal {metal} is outside LayerCount {layers}")));
                }
                current = Some((metal, context));
            }
            Line::Dist(rows, width) => {
                let (metal, context) = current.ok_or_else(|| fail("DIST before any Metal table header".into()))?;
                if !(width > 0.0) {
                    return Err(fail(format!("DIST width {width} is not positive")));
                }
                open = Some((Table { metal, context, width, rows: Vec::with_capacity(rows), line: number }, rows));
            }
            Line::Row(_) => return Err(fail("a table row outside a DIST block".into())),
            Line::EndDist => return Err(fail("END DIST with no DIST open".into())),
        }
    }
    if let Some((table, _)) = open {
        return Err(Error::parse(path, table.line, "DIST block has no END DIST"));
    }
    let Some(layer_count) = layer_count else {
        return Err(Error::parse(path, 1, "no LayerCount line"));
    };
    Ok(Rcx { path: path.to_path_buf(), layer_count, tables })
}

// -----------------------------------------------------------------------------
// lookups
// -----------------------------------------------------------------------------

impl Rcx {
    pub fn table(&self, metal: usize, context: Context, width: f64) -> Option<&Table> {
        self.tables
            .iter()
            .find(|table| table.metal == metal && table.context == context && (table.width / width - 1.0).abs() < 1e-9)
    }

    fn missing(&self, metal: usize, context: Context, width: f64) -> Error {
        Error::Tech(format!("{}: no Metal {metal} {context:?} table at width {width} um", self.path.display()))
    }

    /// Resistance per nm of an isolated wire of this width over the substrate, and its line.
    pub fn resistance(&self, metal: usize, width: f64) -> Result<(f64, usize)> {
        let context = Context::ResistanceOver(0);
        let table = self.table(metal, context, width).ok_or_else(|| self.missing(metal, context, width))?;
        let isolated = table.rows.iter().position(|row| row[0] == 0.0 && row[1] == 0.0).ok_or_else(|| {
            Error::Tech(format!("{}: Metal {metal} RESOVER 0 has no row for an isolated wire (0 0)", self.path.display()))
        })?;
        let resistance = table.rows[isolated][3];
        if !(resistance > 0.0) {
            return Err(Error::Tech(format!("{}: Metal {metal} RESOVER 0 gives resistance {resistance}", self.path.display())));
        }
        Ok((resistance, table.line + 1 + isolated))
    }

    /// Capacitance per nm with a neighbour on each side at the spacing given in um,
    /// or none. Each side takes its coupling and half the fringe at its own spacing,
    /// interpolated linearly; past the last row the last row holds.
    pub fn capacitance(&self, metal: usize, context: Context, width: f64, spacings: [Option<f64>; 2]) -> Result<Capacitance> {
        let table = self.table(metal, context, width).ok_or_else(|| self.missing(metal, context, width))?;
        let fail = |message: String| Error::Tech(format!("{}:{}: {message}", self.path.display(), table.line));
        if table.rows.is_empty() {
            return Err(fail("the table has no rows".into()));
        }
        if table.rows.windows(2).any(|pair| pair[1][0] <= pair[0][0]) {
            return Err(fail("spacings do not rise".into()));
        }
        let last = table.rows[table.rows.len() - 1];
        let mut coupling = 0.0;
        let mut fringe = 0.0;
        for spacing in spacings {
            let (side_coupling, side_fringe) = match spacing {
                None => (last[1], last[2]),
                Some(spacing) if !(spacing >= table.rows[0][0]) => {
                    return Err(fail(format!("spacing {spacing} um lies below the table's first row, {} um", table.rows[0][0])));
                }
                Some(spacing) if spacing >= last[0] => (last[1], last[2]),
                Some(spacing) => {
                    let upper = table.rows.iter().position(|row| row[0] > spacing).expect("a row above a spacing inside the table");
                    let (below, above) = (table.rows[upper - 1], table.rows[upper]);
                    let share = (spacing - below[0]) / (above[0] - below[0]);
                    (below[1] + share * (above[1] - below[1]), below[2] + share * (above[2] - below[2]))
                }
            };
            coupling += side_coupling;
            fringe += side_fringe / 2.0;
        }
        Ok(Capacitance { total: coupling + fringe, coupling, fringe, line: table.line })
    }
}

#[cfg(test)]
mod tests {
    use crate::tech::rcx::*;

    const SAMPLE: &str = "Extraction Rules for OpenRCX\n\nDIAGMODEL ON\n\nLayerCount 10\nDensityRate 1  0\n\nDensityModel 0\n\n\
        Metal 9 RESOVER\nWIDTH Table 1 entries:  0.04\n\nMetal 9 RESOVER 0\nDIST count 3 width 0.04\n\
        0 0 0 0.00889465\n0 0.04 0 0.00889465\n0.32 0 0.32 0.00889465\nEND DIST\n\n\
        Metal 9 OVER\nWIDTH Table 1 entries:  0.04\n\nMetal 9 OVER 8\nDIST count 4 width 0.04\n\
        0.04 0.000100 2.0e-05 0.00444732\n0.08 5.0e-05 3.0e-05 0.00444732\n0.2 2.0e-05 4.6e-05 0.00444732\n\
        0.32 0 6.0e-05 0.00444732\nEND DIST\n\n\
        Metal 9 UNDER\nWIDTH Table 0 entries: \n\nMetal 9 UNDER 10\n\n\
        Metal 8 OVER 7 UNDER 9\nDIST count 1 width 0.04\n0.04 9.1e-05 4.0e-05 0.00422328\nEND DIST\n\
        END DensityModel 0\n";

    fn sample() -> Rcx {
        parse(SAMPLE, Path::new("rules")).unwrap()
    }

    #[test]
    fn tables_of_the_sample() {
        let rules = sample();
        assert_eq!(rules.layer_count, 10);
        assert_eq!(rules.tables.len(), 3);
        assert_eq!(rules.resistance(9, 0.04).unwrap(), (0.00889465, 15));
        assert!(rules.table(8, Context::OverUnder(7, 9), 0.04).is_some());
        assert!(rules.resistance(8, 0.04).is_err());
        assert!(rules.resistance(9, 0.05).is_err());
    }

    fn close(value: f64, expected: f64) -> bool {
        (value / expected - 1.0).abs() < 1e-12
    }

    #[test]
    fn capacitance_on_off_and_past_the_rows() {
        let rules = sample();
        let at = |left: Option<f64>, right: Option<f64>| rules.capacitance(9, Context::Over(8), 0.04, [left, right]).unwrap().total;
        // on a row: 2 x 5e-5 + 3e-5
        assert!(close(at(Some(0.08), Some(0.08)), 1.3e-4));
        // off the rows, in the first interval: a quarter of the way from 0.04 to 0.08
        let coupling = 1.0e-4 + 0.25 * (5.0e-5 - 1.0e-4);
        let fringe = 2.0e-5 + 0.25 * (3.0e-5 - 2.0e-5);
        assert!(close(at(Some(0.05), Some(0.05)), 2.0 * coupling + fringe));
        // last interval, 0.2 to 0.32, at 0.29
        let share = 0.75;
        let coupling = 2.0e-5 * (1.0 - share);
        let fringe = 4.6e-5 + share * (6.0e-5 - 4.6e-5);
        assert!(close(at(Some(0.29), Some(0.29)), 2.0 * coupling + fringe));
        // past the last row, and with no neighbour
        assert!(close(at(Some(1.0), Some(1.0)), 6.0e-5));
        assert!(close(at(None, None), 6.0e-5));
        // one side each: unequal spacings in both orders
        let mixed = 5.0e-5 + 3.0e-5 / 2.0 + 0.0 + 6.0e-5 / 2.0;
        assert!(close(at(Some(0.08), Some(1.0)), mixed));
        assert!(close(at(Some(1.0), Some(0.08)), mixed));
        // below the first row
        assert!(rules.capacitance(9, Context::Over(8), 0.04, [Some(0.03), None]).is_err());
        assert!(rules.capacitance(9, Context::Over(7), 0.04, [None, None]).is_err());
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        let cases = [
            (SAMPLE.replace("0 0.04 0 0.00889465", "0 0.04 0 0.0088x9465"), 16, "cannot read"),
            (SAMPLE.replace("DIST count 3 width 0.04", "DIST count 4 width 0.04"), 18, "DIST count 4 but 3 rows"),
            (SAMPLE.replace("0.32 0 0.32 0.00889465\nEND DIST", "0.32 0 0.32 0.00889465\n0 0 0 1"), 18, "more than the 3 rows"),
            (SAMPLE.replace("WIDTH Table 1 entries:  0.04\n\nMetal 9 OVER 8", "WIDTH Table 2 entries:  0.04\n\nMetal 9 OVER 8"), 21, "says 2 entries"),
            (SAMPLE.replace("Metal 9 OVER 8", "Metal 11 OVER 8"), 23, "outside LayerCount 10"),
            (SAMPLE.replace("Metal 9 OVER 8", "Metall 9 OVER 8"), 23, "cannot read"),
            (SAMPLE.replace("Extraction Rules for OpenRCX", "Extraction rules"), 1, "cannot read"),
            (SAMPLE.replace("DIAGMODEL ON", "Metal 9 OVER 8\nDIAGMODEL ON"), 3, "before LayerCount"),
            (SAMPLE.replace("0.04 9.1e-05 4.0e-05 0.00422328\nEND DIST\n", "0.04 9.1e-05 4.0e-05 0.00422328\n"), 39, "inside a DIST block"),
            (SAMPLE.replace("LayerCount 10\n", ""), 12, "before LayerCount"),
            ("Extraction Rules for OpenRCX\n".to_string(), 1, "no LayerCount"),
        ];
        for (text, line, words) in cases {
            match parse(&text, Path::new("rules")) {
                Err(Error::Parse { line: found, message, .. }) => {
                    assert_eq!(found, line, "{message}");
                    assert!(message.contains(words), "expected \"{words}\" in: {message}");
                }
                other => panic!("expected a parse error, got {other:?}"),
            }
        }
    }

    #[test]
    fn missing_file_fails() {
        assert!(matches!(read(Path::new("no/such/rules")), Err(Error::Io { .. })));
    }
}
