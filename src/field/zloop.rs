// -----------------------------------------------------------------------------
// zloop.rs : zloop.csv writer and reader
// -----------------------------------------------------------------------------

use std::path::Path;

use nom::Parser;
use nom::character::complete::{char, space0};
use nom::combinator::all_consuming;
use nom::number::complete::double;
use nom::sequence::delimited;

use super::sweep::Point;
use crate::error::{Error, Result};

pub const HEADER: &str = "f_hz,r_ohm_per_m,l_h_per_m";

pub fn write(path: &Path, points: &[Point]) -> Result<()> {
    let mut text = String::from(HEADER);
    text.push('\n');
    for point in points {
        text.push_str(&format!("{:.12e},{:.12e},{:.12e}\n", point.frequency, point.resistance, point.inductance));
    }
    std::fs::write(path, text).map_err(|cause| Error::io(path, cause))
}

pub fn read(path: &Path) -> Result<Vec<Point>> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path)
}

fn field(input: &str) -> nom::IResult<&str, f64> {
    delimited(space0, double, space0).parse(input)
}

/// Every line must parse; frequencies rise and every value is finite and positive.
pub fn parse(text: &str, path: &Path) -> Result<Vec<Point>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == HEADER => {}
        Some((_, header)) => return Err(Error::parse(path, 1, format!("header is \"{header}\", expected \"{HEADER}\""))),
        None => return Err(Error::parse(path, 1, "file is empty")),
    }

    let mut points: Vec<Point> = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        let (_, (frequency, _, resistance, _, inductance)) =
            all_consuming((field, char(','), field, char(','), field))
                .parse(line)
                .map_err(|_| Error::parse(path, number, format!("cannot read \"{line}\" as f_hz,r_ohm_per_m,l_h_per_m")))?;
        for (name, value) in [("f_hz", frequency), ("r_ohm_per_m", resistance), ("l_h_per_m", inductance)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(Error::parse(path, number, format!("{name} is {value}, a positive number is needed")));
            }
        }
        if let Some(last) = points.last() {
            if frequency <= last.frequency {
                return Err(Error::parse(path, number, format!("frequency {frequency} does not rise")));
            }
        }
        points.push(Point { frequency, resistance, inductance });
    }
    if points.is_empty() {
        return Err(Error::parse(path, 1, "no data rows"));
    }
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn written_file_reads_back_exactly() {
        let folder = std::env::temp_dir().join(format!("abric-zloop-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("zloop.csv");
        let points = vec![
            Point { frequency: 1e6, resistance: 412.5, inductance: 3.1e-7 },
            Point { frequency: 2e6, resistance: 412.500001, inductance: 3.0999e-7 },
        ];
        write(&path, &points).unwrap();
        let back = read(&path).unwrap();
        for (a, b) in points.iter().zip(&back) {
            assert!((a.resistance / b.resistance - 1.0).abs() < 1e-12);
            assert!((a.inductance / b.inductance - 1.0).abs() < 1e-12);
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn garbled_rows_fail_with_line_number() {
        let path = Path::new("zloop.csv");
        let cases = [
            ("f_hz,r,l\n1,2,3\n", 1),
            ("f_hz,r_ohm_per_m,l_h_per_m\n1e6,400,3e-7\n2e6,4x0,3e-7\n", 3),
            ("f_hz,r_ohm_per_m,l_h_per_m\n1e6,400\n", 2),
            ("f_hz,r_ohm_per_m,l_h_per_m\n1e6,400,3e-7\n1e6,400,3e-7\n", 3),
            ("f_hz,r_ohm_per_m,l_h_per_m\n1e6,-400,3e-7\n", 2),
            ("f_hz,r_ohm_per_m,l_h_per_m\n", 1),
            ("", 1),
        ];
        for (text, line) in cases {
            match parse(text, path) {
                Err(Error::Parse { line: found, .. }) => assert_eq!(found, line, "{text:?}"),
                other => panic!("{text:?} gave {other:?}"),
            }
        }
    }

    #[test]
    fn missing_file_fails() {
        assert!(matches!(read(Path::new("no/such/zloop.csv")), Err(Error::Io { .. })));
    }
}
