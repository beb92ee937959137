// -----------------------------------------------------------------------------
// grid.rs : index grids, interpolation and added points
// -----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::liberty::model::Table;
use crate::tech::liberty::{self as kit, Group, Library};

/// A mid-point run that bilinear interpolation misses by more than this share adds points.
pub const ADD_LIMIT: f64 = 0.02;

/// A miss under this time adds nothing: it is 2/5 of signoff's 2 ps, as 2 % is of its 5 %.
pub const ADD_FLOOR: f64 = 0.8e-12;

/// Rounds of added points on one table; a miss left after the last is reported.
pub const ROUNDS: usize = 3;

/// Interval of a rising index that holds `x`, the first or last one outside it.
fn interval(index: &[f64], x: f64) -> usize {
    let last = index.len().saturating_sub(2);
    (0..=last).find(|&k| x <= index[k + 1]).unwrap_or(last)
}

/// Linear in `x` between two points, extended past them.
fn line(x0: f64, y0: f64, x1: f64, y1: f64, x: f64) -> f64 {
    if x1 == x0 {
        return y0;
    }
    y0 + (y1 - y0) * (x - x0) / (x1 - x0)
}

/// Bilinear interpolation of `table` at (x1, x2), extended linearly past the edges.
///
/// A one-column table interpolates in index_1 alone.
pub fn bilinear(table: &Table, x1: f64, x2: f64) -> f64 {
    let index_1 = &table.index_1;
    if index_1.len() == 1 {
        return along(&table.index_2, &table.values[0], x2);
    }
    let i = interval(index_1, x1);
    let at_row = |row: &Vec<f64>| if table.index_2.len() < 2 { row[0] } else { along(&table.index_2, row, x2) };
    line(index_1[i], at_row(&table.values[i]), index_1[i + 1], at_row(&table.values[i + 1]), x1)
}

fn along(index: &[f64], values: &[f64], x: f64) -> f64 {
    if index.len() < 2 {
        return values[0];
    }
    let j = interval(index, x);
    line(index[j], values[j], index[j + 1], values[j + 1], x)
}

/// Mid-points of every interval of an index.
pub fn middles(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// abs(run - interpolated) at (x1, x2) as a share of the larger of ADD_LIMIT x abs(run) and
/// ADD_FLOOR, so that past 1 the cell needs points.
pub fn miss(table: &Table, x1: f64, x2: f64, run: f64) -> f64 {
    (run - bilinear(table, x1, x2)).abs() / (ADD_LIMIT * run.abs()).max(ADD_FLOOR)
}

/// Points to add to index_1 and index_2: the mid-points of both intervals of every cell whose
/// centre run is missed past its bound (a miss over 1), `misses[i][j]` being the worst over the tables
/// of the cell between index_1 points i, i + 1 and index_2 points j, j + 1. A miss that is not a
/// number (a centre that was not run) adds nothing.
pub fn added_points(index_1: &[f64], index_2: &[f64], misses: &[Vec<f64>]) -> (Vec<f64>, Vec<f64>) {
    let mut first = Vec::new();
    let mut second = Vec::new();
    for (i, row) in misses.iter().enumerate() {
        for (j, &miss) in row.iter().enumerate() {
            if miss > 1.0 {
                let middle_1 = 0.5 * (index_1[i] + index_1[i + 1]);
                let middle_2 = 0.5 * (index_2[j] + index_2[j + 1]);
                if !first.contains(&middle_1) {
                    first.push(middle_1);
                }
                if !second.contains(&middle_2) {
                    second.push(middle_2);
                }
            }
        }
    }
    first.sort_by(f64::total_cmp);
    second.sort_by(f64::total_cmp);
    (first, second)
}

/// `index` with `points` put in order.
pub fn merged(index: &[f64], points: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = index.iter().chain(points).copied().collect();
    all.sort_by(f64::total_cmp);
    all.dedup_by(|a, b| (*a - *b).abs() <= 1e-6 * b.abs());
    all
}

// kit tables

/// The kit's delay and transition tables of one arc: cell_rise, cell_fall, rise_transition, fall_transition.
#[derive(Debug, Clone)]
pub struct KitArc {
    pub tables: [Table; 4],
}

impl KitArc {
    pub fn index_1(&self) -> &[f64] {
        &self.tables[0].index_1
    }

    pub fn index_2(&self) -> &[f64] {
        &self.tables[0].index_2
    }

    /// s, the slower delay plus the slower transition of both output edges at (transition, load).
    pub fn settle(&self, transition: f64, load: f64) -> f64 {
        let delay = bilinear(&self.tables[0], transition, load).max(bilinear(&self.tables[1], transition, load));
        let slew = bilinear(&self.tables[2], transition, load).max(bilinear(&self.tables[3], transition, load));
        delay.max(0.0) + slew.max(0.0)
    }
}

fn related(timing: &Group, pin: &str) -> bool {
    timing.attribute("related_pin").is_some_and(|attribute| attribute.values.iter().any(|names| names.split_whitespace().any(|name| name == pin)))
}

fn kind_of(timing: &Group) -> &str {
    timing.attribute("timing_type").and_then(|attribute| attribute.values.first()).map_or("combinational", String::as_str)
}

/// The kit's tables of the arc from `related_pin` to `output`, from its timing group without a
/// `when` where there is one; index_1 and index_2 must agree over the four tables.
pub fn kit_arc(library: &Library, cell: &str, output: &str, related_pin: &str) -> Result<KitArc> {
    library.cell(cell)?;
    let pin = library.pin(cell, output)?;
    let timings: Vec<&Group> = pin.groups_of("timing").filter(|timing| related(timing, related_pin)).collect();
    let mut tables = Vec::new();
    for kind in kit::TABLE_KINDS {
        let mut having: Vec<&&Group> = timings.iter().filter(|timing| timing.groups_of(kind).next().is_some()).collect();
        having.sort_by_key(|timing| timing.attribute("when").is_some());
        let Some(timing) = having.first() else {
            return Err(Error::Tech(format!(
                "the kit's {} has no {kind} from {related_pin} to {output} of cell {cell}",
                library.path.display()
            )));
        };
        let group = timing.groups_of(kind).next().expect("filtered on the kind");
        tables.push(library.read_table(group, cell, output)?);
    }
    let tables: [Table; 4] = tables
        .into_iter()
        .map(|table| Table { index_1: table.index_1, index_2: table.index_2, values: table.values })
        .collect::<Vec<_>>()
        .try_into()
        .expect("four kinds");
    if tables.iter().any(|table| table.index_1 != tables[0].index_1 || table.index_2 != tables[0].index_2) {
        return Err(Error::Tech(format!(
            "the kit's tables from {related_pin} to {output} of cell {cell} in {} do not share one index",
            library.path.display()
        )));
    }
    Ok(KitArc { tables })
}

/// The kit's constraint table `kind` (rise_constraint or fall_constraint) of `timing_type` on `pin`
/// to `related_pin`, from its group without a `when` where there is one, in s. A pulse-width
/// table has one column and no index_2.
pub fn kit_constraint(library: &Library, cell: &str, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> Result<Table> {
    library.cell(cell)?;
    let found = library.pin(cell, pin)?;
    let mut timings: Vec<&Group> = found
        .groups_of("timing")
        .filter(|timing| related(timing, related_pin) && kind_of(timing) == timing_type && timing.groups_of(kind).next().is_some())
        .collect();
    timings.sort_by_key(|timing| timing.attribute("when").is_some());
    let Some(timing) = timings.first() else {
        return Err(Error::Tech(format!(
            "the kit's {} has no {timing_type} {kind} of pin {pin} to {related_pin} of cell {cell}",
            library.path.display()
        )));
    };
    let group = timing.groups_of(kind).next().expect("filtered on the kind");
    let fail = |message: String| Error::parse(&library.path, group.line, format!("{kind} of pin {pin} of cell {cell}: {message}"));
    let time = library.units.time;
    let index = |name: &str| -> Result<Vec<f64>> {
        match group.attribute(name) {
            None => Ok(Vec::new()),
            Some(attribute) => {
                let points = kit::numbers(&attribute.values).filter(|points| !points.is_empty());
                let points = points.ok_or_else(|| fail(format!("{name} is not a list of numbers")))?;
                if points.windows(2).any(|pair| pair[1] <= pair[0]) {
                    return Err(fail(format!("{name} does not rise from point to point")));
                }
                Ok(points.iter().map(|point| point * time).collect())
            }
        }
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    if index_1.is_empty() {
        return Err(fail("no index_1".into()));
    }
    let rows = group.attribute("values").ok_or_else(|| fail("no values".into()))?;
    let mut values = Vec::new();
    for text in &rows.values {
        let row = kit::numbers(std::slice::from_ref(text)).ok_or_else(|| fail(format!("values row {text:?} is not numbers")))?;
        values.push(row.iter().map(|value| value * time).collect::<Vec<f64>>());
    }
    // a one-dimensional table is a single row of index_1's length
    if index_2.is_empty() && values.len() == 1 && values[0].len() == index_1.len() {
        values = values[0].iter().map(|value| vec![*value]).collect();
    }
    let table = Table { index_1, index_2, values };
    table.check(&format!("the kit's {timing_type} {kind} of {cell} pin {pin}")).map_err(|error| fail(error.to_string()))?;
    Ok(table)
}

#[cfg(test)]
mod tests {
    use crate::liberty::grid::*;

    const PS: f64 = 1e-12;

    // corners 100, 200, 400 and 800 ps differ, and so does every inner value
    fn table() -> Table {
        let scaled = |row: [f64; 3]| row.iter().map(|value| value * 10.0 * PS).collect();
        Table {
            index_1: vec![5.0, 10.0, 20.0],
            index_2: vec![1.0, 2.0, 4.0],
            values: vec![scaled([10.0, 13.0, 20.0]), scaled([12.0, 16.0, 25.0]), scaled([40.0, 47.0, 80.0])],
        }
    }

    #[test]
    fn bilinear_is_exact_on_the_grid() {
        let table = table();
        for (i, x1) in table.index_1.iter().enumerate() {
            for (j, x2) in table.index_2.iter().enumerate() {
                assert!((bilinear(&table, *x1, *x2) - table.values[i][j]).abs() < 1e-20);
            }
        }
    }

    #[test]
    fn bilinear_off_the_grid_in_both_axes_and_in_the_last_interval() {
        let table = table();
        // first interval of both: (7.5, 1.5) is the mean of 10, 13, 12 and 16
        assert!((bilinear(&table, 7.5, 1.5) - 127.5 * PS).abs() < 1e-20);
        // last interval of both: (15, 3) is the mean of 16, 25, 47 and 80
        assert!((bilinear(&table, 15.0, 3.0) - 420.0 * PS).abs() < 1e-20);
        // off centre in the last interval: a quarter along index_1, three quarters along index_2
        let expected = (0.75 * (160.0 + 0.75 * 90.0) + 0.25 * (470.0 + 0.75 * 330.0)) * PS;
        assert!((bilinear(&table, 12.5, 3.5) - expected).abs() < 1e-20);
        // axes not swapped: a point near index_1's end and index_2's start
        assert!((bilinear(&table, 20.0, 1.0) - 400.0 * PS).abs() < 1e-20);
        assert!((bilinear(&table, 5.0, 4.0) - 200.0 * PS).abs() < 1e-20);
    }

    #[test]
    fn bilinear_extends_past_the_edges() {
        let table = table();
        assert!((bilinear(&table, 25.0, 1.0) - 540.0 * PS).abs() < 1e-20);
        assert!((bilinear(&table, 5.0, 0.0) - 70.0 * PS).abs() < 1e-20);
    }

    #[test]
    fn a_one_column_table_interpolates_in_index_1() {
        let table = Table { index_1: vec![5.0, 10.0, 20.0], index_2: Vec::new(), values: vec![vec![30.0], vec![40.0], vec![70.0]] };
        assert!((bilinear(&table, 15.0, 0.0) - 55.0).abs() < 1e-12);
        assert!((bilinear(&table, 7.5, 99.0) - 35.0).abs() < 1e-12);
    }

    fn misses_with(last: f64) -> Vec<Vec<f64>> {
        vec![vec![0.0, 0.0], vec![0.0, last]]
    }

    #[test]
    fn a_mid_point_just_under_the_limit_adds_nothing() {
        let table = table();
        let centre = bilinear(&table, 15.0, 3.0);
        let run = centre / (1.0 - 0.0199);
        let found = miss(&table, 15.0, 3.0, run);
        assert!(found < 1.0 && found > 0.995, "{found}");
        let (first, second) = added_points(&table.index_1, &table.index_2, &misses_with(found));
        assert!(first.is_empty() && second.is_empty());
    }

    #[test]
    fn a_mid_point_just_over_the_limit_adds_both_middles_of_the_last_interval() {
        let table = table();
        let centre = bilinear(&table, 15.0, 3.0);
        let run = centre / (1.0 - 0.0201);
        let found = miss(&table, 15.0, 3.0, run);
        assert!(found > 1.0 && found < 1.01, "{found}");
        let (first, second) = added_points(&table.index_1, &table.index_2, &misses_with(found));
        assert_eq!(first, vec![15.0]);
        assert_eq!(second, vec![3.0]);
        assert_eq!(merged(&table.index_1, &first), vec![5.0, 10.0, 15.0, 20.0]);
        assert_eq!(merged(&table.index_2, &second), vec![1.0, 2.0, 3.0, 4.0]);
    }

    #[test]
    fn a_miss_off_the_grid_in_one_cell_adds_only_that_cells_middles() {
        let table = table();
        let misses = vec![vec![0.0, 1.5], vec![f64::NAN, 0.5]];
        let (first, second) = added_points(&table.index_1, &table.index_2, &misses);
        assert_eq!(first, vec![7.5]);
        assert_eq!(second, vec![3.0]);
    }

    #[test]
    fn a_miss_below_the_run_counts_as_much_as_one_above() {
        let table = table();
        let centre = bilinear(&table, 7.5, 1.5);
        assert!(miss(&table, 7.5, 1.5, centre * 1.03) > 1.0);
        assert!(miss(&table, 7.5, 1.5, centre * 0.97) > 1.0);
    }

    #[test]
    fn a_small_value_is_held_to_the_floor_and_not_to_two_percent() {
        let small = Table { index_1: vec![5.0, 10.0], index_2: vec![1.0, 2.0], values: vec![vec![4.0 * PS, 5.0 * PS], vec![6.0 * PS, 9.0 * PS]] };
        let centre = bilinear(&small, 7.5, 1.5);
        // 0.79 ps off a 6 ps value is 13 %, but under the floor
        assert!(miss(&small, 7.5, 1.5, centre + 0.79 * PS) < 1.0);
        assert!(miss(&small, 7.5, 1.5, centre + 0.81 * PS) > 1.0);
    }
}
