// -----------------------------------------------------------------------------
// histogram.rs : error histograms as text and SVG
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use plotters::drawing::DrawingAreaErrorKind;
use plotters::prelude::{
    BLACK, ChartBuilder, Color, IntoDrawingArea, RGBColor, Rectangle, SVGBackend, SeriesLabelPosition, WHITE,
};

use crate::error::{Error, Result};

/// The most bins that the values of one histogram span.
pub const MOST_BINS: usize = 12;

/// Pixels, width and height of the SVG.
pub const SIZE: (u32, u32) = (640, 400);

/// Okabe-Ito colours, which readers with a colour-blind eye still tell apart.
const COLOURS: [RGBColor; 4] = [RGBColor(0, 114, 178), RGBColor(213, 94, 0), RGBColor(0, 158, 115), RGBColor(204, 121, 167)];

/// One named list of errors.
#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    pub name: String,
    /// %
    pub values: Vec<f64>,
}

/// Series that share one set of bins.
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub title: String,
    /// axis label, e.g. "error (%)"
    pub quantity: String,
    pub series: Vec<Series>,
}

/// Bins of a histogram, each [low, high).
#[derive(Debug, Clone, PartialEq)]
pub struct Bins {
    /// %
    pub width: f64,
    /// %, one more than the bins
    pub edges: Vec<f64>,
    /// per series, per bin
    pub counts: Vec<Vec<usize>>,
}

/// A nice bin width, mantissa x 10^exponent with a mantissa of 1, 2 or 5.
#[derive(Debug, Clone, Copy)]
struct Step {
    mantissa: u8,
    exponent: i32,
}

impl Step {
    /// The step of mantissa 1 at or below `width`.
    fn below(width: f64) -> Step {
        Step { mantissa: 1, exponent: width.log10().floor() as i32 }
    }

    fn next(self) -> Step {
        match self.mantissa {
            1 => Step { mantissa: 2, ..self },
            2 => Step { mantissa: 5, ..self },
            _ => Step { mantissa: 1, exponent: self.exponent + 1 },
        }
    }

    /// Edge `k`, a whole number of steps.
    fn edge(self, k: f64) -> f64 {
        // Divide by the power of ten, not multiply by its inverse, so that an edge equals its
        // decimal literal (3 x 0.005 is 0.015) and a value on it falls above. Adding 0 turns -0 into 0.
        let whole = k * f64::from(self.mantissa);
        let edge = if self.exponent < 0 { whole / 10f64.powi(-self.exponent) } else { whole * 10f64.powi(self.exponent) };
        edge + 0.0
    }

    fn width(self) -> f64 {
        self.edge(1.0)
    }

    /// Indices of the last edge at or below `least` and the first above `greatest`, when the
    /// step is coarse enough for both to exist.
    fn span(self, least: f64, greatest: f64) -> Option<(f64, f64)> {
        let width = self.width();

        // the division can round across an edge
        let mut low = (least / width).floor();
        if self.edge(low) > least {
            low -= 1.0;
        } else if self.edge(low + 1.0) <= least {
            low += 1.0;
        }
        let mut high = (greatest / width).floor() + 1.0;
        if self.edge(high - 1.0) > greatest {
            high -= 1.0;
        } else if self.edge(high) <= greatest {
            high += 1.0;
        }

        (self.edge(low) <= least && self.edge(high) > greatest).then_some((low, high))
    }
}

/// Decimals that print every edge of `width` exactly.
fn decimals(width: f64) -> usize {
    (-(width.log10() + 1e-9).floor()).max(0.0) as usize
}

/// The narrowest nice bins that hold every value in at most MOST_BINS; equal values get one bin 1 % wide.
pub fn bins(histogram: &Histogram) -> Result<Bins> {
    // finite values, at least one
    for series in &histogram.series {
        if let Some(value) = series.values.iter().find(|value| !value.is_finite()) {
            return Err(Error::Spice(format!("histogram {}: series {} holds {value}", histogram.title, series.name)));
        }
    }
    let values = || histogram.series.iter().flat_map(|series| series.values.iter().copied());
    let least = values().fold(f64::INFINITY, f64::min);
    let greatest = values().fold(f64::NEG_INFINITY, f64::max);
    if least > greatest {
        return Err(Error::Spice(format!("histogram {}: no value in any series", histogram.title)));
    }

    // width
    let spread = if greatest > least { (greatest - least) / MOST_BINS as f64 } else { 1.0 };
    let mut step = Step::below(spread);
    let (low, high) = loop {
        if let Some((low, high)) = step.span(least, greatest)
            && high - low <= MOST_BINS as f64
        {
            break (low, high);
        }
        step = step.next();
    };
    let edges: Vec<f64> = (0..=(high - low) as usize).map(|i| step.edge(low + i as f64)).collect();

    // counts, a value on an edge in the bin above
    let counts = histogram
        .series
        .iter()
        .map(|series| {
            let mut counts = vec![0; edges.len() - 1];
            for value in &series.values {
                counts[edges.partition_point(|edge| edge <= value) - 1] += 1;
            }
            counts
        })
        .collect();

    Ok(Bins { width: step.width(), edges, counts })
}

/// A Markdown table of the counts, one row a bin, after a sentence naming the histogram.
pub fn text(histogram: &Histogram) -> Result<String> {
    let bins = bins(histogram)?;
    let decimals = decimals(bins.width);
    let mut text = String::new();

    // sentence
    let tallies: Vec<String> = histogram.series.iter().map(|series| format!("{} {}", series.values.len(), series.name)).collect();
    let tallies = match tallies.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
        _ => tallies.concat(),
    };
    let _ = writeln!(text, "{}: {tallies} values, in bins {:.*} % wide.\n", histogram.title, decimals, bins.width);

    // table
    let _ = write!(text, "| from (%) | to (%) |");
    for series in &histogram.series {
        let _ = write!(text, " {} |", series.name);
    }
    let _ = writeln!(text, "\n|---|---|{}", "---|".repeat(histogram.series.len()));
    for (bin, pair) in bins.edges.windows(2).enumerate() {
        let _ = write!(text, "| {:.*} | {:.*} |", decimals, pair[0], decimals, pair[1]);
        for counts in &bins.counts {
            let _ = write!(text, " {} |", counts[bin]);
        }
        text.push('\n');
    }
    Ok(text)
}

/// Writes an SVG bar chart of the histogram to `path`, whole or not at all.
pub fn svg(histogram: &Histogram, path: &Path) -> Result<()> {
    let bins = bins(histogram)?;
    let mut image = String::new();
    draw(histogram, &bins, &mut image)
        .map_err(|cause| Error::Spice(format!("{}: cannot draw histogram {}: {cause}", path.display(), histogram.title)))?;
    std::fs::write(path, image).map_err(|cause| Error::io(path, cause))
}

fn draw(histogram: &Histogram, bins: &Bins, image: &mut String) -> std::result::Result<(), DrawingAreaErrorKind<std::io::Error>> {
    let root = SVGBackend::with_string(image, SIZE).into_drawing_area();
    root.fill(&WHITE)?;

    // axes, a third of headroom above the highest bar for the legend
    let first = bins.edges[0];
    let last = bins.edges[bins.edges.len() - 1];
    let highest = bins.counts.iter().flatten().copied().max().unwrap_or(0) as u32;
    let mut chart = ChartBuilder::on(&root)
        .caption(&histogram.title, ("sans-serif", 20))
        .margin(20)
        .x_label_area_size(40)
        .y_label_area_size(50)
        .build_cartesian_2d(first..last, 0..highest + highest / 3 + 1)?;
    let decimals = decimals(bins.width);

    // Ask for as many x labels as there are edges: plotters then steps them by the finest
    // 1, 2 or 5 x 10^n that fits, which is the bin width, so each label sits on an edge.
    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_labels(bins.edges.len())
        .label_style(("sans-serif", 13))
        .axis_desc_style(("sans-serif", 15))
        .x_desc(&histogram.quantity)
        .y_desc("count")
        .x_label_formatter(&|edge| format!("{edge:.decimals$}"))
        .draw()?;

    // bars side by side, a tenth of the bin free on either side
    let share = 0.8 * bins.width / histogram.series.len() as f64;
    for (index, (series, counts)) in histogram.series.iter().zip(&bins.counts).enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let bars = counts.iter().enumerate().filter(|(_, count)| **count > 0).map(|(bin, count)| {
            let left = bins.edges[bin] + 0.1 * bins.width + index as f64 * share;
            Rectangle::new([(left, 0), (left + share, *count as u32)], colour.filled())
        });
        chart
            .draw_series(bars)?
            .label(series.name.as_str())
            .legend(move |(x, y)| Rectangle::new([(x, y - 5), (x + 10, y + 5)], colour.filled()));
    }

    // legend
    chart
        .configure_series_labels()
        .position(SeriesLabelPosition::UpperRight)
        .label_font(("sans-serif", 14))
        .background_style(WHITE)
        .border_style(BLACK)
        .draw()?;
    root.present()
}

#[cfg(test)]
mod tests {
    use crate::paths::histogram::*;

    fn one(values: &[f64]) -> Histogram {
        Histogram {
            title: "Arrival error".into(),
            quantity: "error (%)".into(),
            series: vec![Series { name: "arrival".into(), values: values.to_vec() }],
        }
    }

    fn two() -> Histogram {
        Histogram {
            title: "Path error, case default".into(),
            quantity: "error (%)".into(),
            series: vec![
                Series { name: "arrival".into(), values: vec![-3.2, -0.5, 0.0, 1.9, 2.0, 7.4] },
                Series { name: "launch".into(), values: vec![-1.5, 0.25, 0.5, 4.0, 5.5] },
            ],
        }
    }

    #[test]
    fn bins_by_hand() {
        let bins = bins(&one(&[-3.2, -0.5, 0.0, 1.9, 2.0, 7.4])).unwrap();
        assert_eq!(bins.width, 1.0);
        assert_eq!(bins.edges, (-4..=8).map(f64::from).collect::<Vec<_>>());

        // bins from [-4, -3) to [7, 8); 0.0 in [0, 1), 1.9 in [1, 2), 2.0 in [2, 3)
        assert_eq!(bins.counts, vec![vec![1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1]]);
    }

    #[test]
    fn wide_and_narrow_spreads() {
        let wide = bins(&one(&[-150.0, 20.0, 900.0])).unwrap();
        assert_eq!(wide.width, 100.0);
        assert_eq!((wide.edges[0], wide.edges[wide.edges.len() - 1]), (-200.0, 1000.0));
        assert!(wide.edges.len() - 1 <= MOST_BINS);

        let narrow = bins(&one(&[0.011, 0.015, 0.049])).unwrap();
        assert_eq!(narrow.width, 0.005);
        assert_eq!((narrow.edges[0], narrow.edges[narrow.edges.len() - 1]), (0.010, 0.050));
        assert!(narrow.edges.len() - 1 <= MOST_BINS);

        // 0.015 on an edge falls above it
        assert_eq!(narrow.counts[0], vec![1, 1, 0, 0, 0, 0, 0, 1]);
    }

    #[test]
    fn equal_values_in_one_bin_1_percent_wide() {
        let equal = bins(&one(&[2.5, 2.5])).unwrap();
        assert_eq!((equal.width, equal.edges, equal.counts), (1.0, vec![2.0, 3.0], vec![vec![2]]));
        let zero = bins(&one(&[0.0])).unwrap();
        assert_eq!(zero.edges, vec![0.0, 1.0]);
    }

    #[test]
    fn two_series_share_the_edges() {
        let histogram = two();
        let bins = bins(&histogram).unwrap();
        assert_eq!(bins.width, 1.0);
        assert_eq!(bins.edges.len(), 13);
        assert_eq!(bins.counts.len(), 2);
        for (series, counts) in histogram.series.iter().zip(&bins.counts) {
            assert_eq!(counts.len(), 12);
            assert_eq!(counts.iter().sum::<usize>(), series.values.len());
        }

        let text = text(&histogram).unwrap();
        assert!(text.starts_with("Path error, case default: 6 arrival and 5 launch values, in bins 1 % wide.\n"), "{text}");
        assert!(text.contains("| from (%) | to (%) | arrival | launch |\n|---|---|---|---|\n"), "{text}");
        assert!(text.contains("| 2 | 3 | 1 | 0 |\n"), "{text}");
    }

    #[test]
    fn bad_values_fail() {
        let error = bins(&one(&[1.0, f64::NAN])).unwrap_err().to_string();
        assert!(error.contains("arrival"), "{error}");
        assert!(bins(&one(&[f64::INFINITY])).is_err());
        assert!(bins(&one(&[])).is_err());
        assert!(bins(&Histogram { series: Vec::new(), ..one(&[]) }).is_err());
    }

    #[test]
    fn svg_file() {
        let folder = std::env::temp_dir().join(format!("abric_histogram_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("errors.svg");
        let histogram = two();
        svg(&histogram, &path).unwrap();
        let image = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(image.contains("<svg"));
        for name in ["Path error, case default", "arrival", "launch", "error (%)"] {
            assert!(image.contains(name), "{name}");
        }

        // a missing folder
        assert!(svg(&histogram, &folder.join("missing").join("errors.svg")).is_err());
    }
}
