pub mod late;
pub mod liberty;
pub mod liberty_read;

use anyhow::{Result, anyhow, bail};
use serde::{Deserialize, Serialize};

// values[i][j] at index_1[i] (input slew, s) and index_2[j] (load, F)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> Result<()> {
        check_axis(&self.index_1, "index_1")?;
        check_axis(&self.index_2, "index_2")?;
        if self.values.len() != self.index_1.len() {
            bail!(
                "table has {} rows of values but index_1 has {} points",
                self.values.len(),
                self.index_1.len()
            );
        }
        for (row, line) in self.values.iter().enumerate() {
            if line.len() != self.index_2.len() {
                bail!(
                    "table row {row} has {} values but index_2 has {} points",
                    line.len(),
                    self.index_2.len()
                );
            }
            if let Some(column) = line.iter().position(|v| !v.is_finite()) {
                bail!("table value [{row}][{column}] is {}", line[column]);
            }
        }
        Ok(())
    }

    pub fn lookup(&self, slew: f64, load: f64) -> Result<f64> {
        self.check()?;
        if !slew.is_finite() || !load.is_finite() {
            bail!("table lookup at slew {slew}, load {load}");
        }
        Ok(interpolate(self, slew, load))
    }
}

fn check_axis(axis: &[f64], name: &str) -> Result<()> {
    if axis.len() < 2 {
        bail!("{name} has {} points, at least 2 are needed", axis.len());
    }
    if let Some(position) = axis.iter().position(|v| !v.is_finite()) {
        bail!("{name}[{position}] is {}", axis[position]);
    }
    if let Some(position) = axis.windows(2).position(|pair| pair[0] >= pair[1]) {
        bail!(
            "{name} is not strictly increasing at points {position} and {} ({} then {})",
            position + 1,
            axis[position],
            axis[position + 1]
        );
    }
    Ok(())
}

// lower point of the interval used for `value`, where the end intervals also
// serve values beyond the axis, so they extrapolate linearly as OpenSTA does
fn bracket(axis: &[f64], value: f64) -> usize {
    let upper = axis.partition_point(|point| *point <= value);
    upper.saturating_sub(1).min(axis.len() - 2)
}

fn interpolate(table: &Table, slew: f64, load: f64) -> f64 {
    let row = bracket(&table.index_1, slew);
    let column = bracket(&table.index_2, load);
    let x = (slew - table.index_1[row]) / (table.index_1[row + 1] - table.index_1[row]);
    let y = (load - table.index_2[column]) / (table.index_2[column + 1] - table.index_2[column]);
    let values = &table.values;
    (1.0 - x) * (1.0 - y) * values[row][column]
        + x * (1.0 - y) * values[row + 1][column]
        + x * y * values[row + 1][column + 1]
        + (1.0 - x) * y * values[row][column + 1]
}

// panics on a table that fails Table::check (Table::lookup returns the error instead)
pub fn bilinear(t: &Table, slew: f64, load: f64) -> f64 {
    match t.lookup(slew, load) {
        Ok(value) => value,
        Err(error) => panic!("bilinear lookup: {error}"),
    }
}

#[derive(Clone, Copy, PartialEq)]
enum Axis {
    Slew,
    Load,
}

impl Axis {
    fn name(self) -> &'static str {
        match self {
            Axis::Slew => "slew (index_1)",
            Axis::Load => "load (index_2)",
        }
    }
}

struct Grid<'a> {
    models: &'a [&'a dyn Fn(f64, f64) -> f64],
    tolerance: &'a dyn Fn(f64) -> f64,
    slews: Vec<f64>,
    loads: Vec<f64>,
    // values[model][row][column]
    values: Vec<Vec<Vec<f64>>>,
}

impl Grid<'_> {
    fn evaluate(&self, model: usize, slew: f64, load: f64) -> Result<f64> {
        let value = (self.models[model])(slew, load);
        if !value.is_finite() {
            let name = match self.models.len() {
                1 => "model".to_string(),
                _ => format!("models[{model}]"),
            };
            bail!("{name} gives {value} at slew {slew:e} s, load {load:e} F");
        }
        Ok(value)
    }

    fn allowed(&self, value: f64) -> Result<f64> {
        let tolerance = (self.tolerance)(value);
        if !(tolerance.is_finite() && tolerance > 0.0) {
            bail!("tolerance for model value {value:e} is {tolerance}, a positive finite bound is needed");
        }
        Ok(tolerance)
    }

    fn axis(&self, axis: Axis) -> &[f64] {
        match axis {
            Axis::Slew => &self.slews,
            Axis::Load => &self.loads,
        }
    }

    fn value(&self, model: usize, axis: Axis, along: usize, across: usize) -> f64 {
        match axis {
            Axis::Slew => self.values[model][along][across],
            Axis::Load => self.values[model][across][along],
        }
    }

    // one sweep over every interval of `axis`, returning the number of points inserted
    fn refine(&mut self, axis: Axis, max_points: usize) -> Result<usize> {
        let points = self.axis(axis).to_vec();
        let other = match axis {
            Axis::Slew => self.loads.clone(),
            Axis::Load => self.slews.clone(),
        };
        let mut inserts: Vec<(usize, f64, Vec<Vec<f64>>)> = Vec::new();

        // test the geometric mean of each interval on every grid line of every model
        for interval in 0..points.len() - 1 {
            let (low, high) = (points[interval], points[interval + 1]);
            let middle = (low * high).sqrt();
            if !(low < middle && middle < high) {
                bail!("{} interval [{low:e}, {high:e}] is too narrow to split", axis.name());
            }
            let fraction = (middle - low) / (high - low);
            let mut lines = Vec::with_capacity(self.models.len());
            let mut needed = false;
            for model in 0..self.models.len() {
                let mut line = Vec::with_capacity(other.len());
                for (across, &position) in other.iter().enumerate() {
                    let exact = match axis {
                        Axis::Slew => self.evaluate(model, middle, position)?,
                        Axis::Load => self.evaluate(model, position, middle)?,
                    };
                    let start = self.value(model, axis, interval, across);
                    let end = self.value(model, axis, interval + 1, across);
                    let interpolated = start + fraction * (end - start);
                    if (interpolated - exact).abs() > self.allowed(exact)? {
                        needed = true;
                    }
                    line.push(exact);
                }
                lines.push(line);
            }
            if needed {
                inserts.push((interval + 1, middle, lines));
            }
        }

        let count = points.len() + inserts.len();
        if count > max_points {
            bail!(
                "{} axis needs more than {max_points} points to hold the model within tolerance ({} after this pass)",
                axis.name(),
                count
            );
        }
        let inserted = inserts.len();

        // insert from the top so earlier positions stay valid
        for (position, point, lines) in inserts.into_iter().rev() {
            match axis {
                Axis::Slew => {
                    self.slews.insert(position, point);
                    for (values, line) in self.values.iter_mut().zip(lines) {
                        values.insert(position, line);
                    }
                }
                Axis::Load => {
                    self.loads.insert(position, point);
                    for (values, line) in self.values.iter_mut().zip(lines) {
                        for (row, value) in values.iter_mut().zip(line) {
                            row.insert(position, value);
                        }
                    }
                }
            }
        }
        Ok(inserted)
    }

    fn settle(&mut self, axis: Axis, max_points: usize) -> Result<bool> {
        let mut grown = false;
        while self.refine(axis, max_points)? > 0 {
            grown = true;
        }
        Ok(grown)
    }
}

pub fn tabulate(
    model: &dyn Fn(f64, f64) -> f64,
    slews: &[f64],
    loads: &[f64],
    tolerance: &dyn Fn(f64) -> f64,
    max_points: usize,
) -> Result<Table> {
    let mut tables = tabulate_shared(&[model], slews, loads, tolerance, max_points)?;
    Ok(tables.remove(0))
}

// one index pair for all models, split wherever any of them needs it
pub fn tabulate_shared(
    models: &[&dyn Fn(f64, f64) -> f64],
    slews: &[f64],
    loads: &[f64],
    tolerance: &dyn Fn(f64) -> f64,
    max_points: usize,
) -> Result<Vec<Table>> {
    if models.is_empty() {
        bail!("shared tabulation of no models");
    }
    for (axis, points) in [(Axis::Slew, slews), (Axis::Load, loads)] {
        check_axis(points, axis.name())?;
        if points[0] <= 0.0 {
            bail!("{} starts at {:e}, positive points are needed", axis.name(), points[0]);
        }
        if points.len() > max_points {
            bail!(
                "{} axis has {} kit points, more than the limit of {max_points}",
                axis.name(),
                points.len()
            );
        }
    }

    let mut grid = Grid {
        models,
        tolerance,
        slews: slews.to_vec(),
        loads: loads.to_vec(),
        values: Vec::with_capacity(models.len()),
    };
    for model in 0..models.len() {
        let mut values = Vec::with_capacity(slews.len());
        for &slew in slews {
            let row = loads
                .iter()
                .map(|&load| grid.evaluate(model, slew, load))
                .collect::<Result<Vec<_>>>()?;
            values.push(row);
        }
        grid.values.push(values);
    }

    // slew axis first, then load, until neither grows
    loop {
        let slew_grown = grid.settle(Axis::Slew, max_points)?;
        let load_grown = grid.settle(Axis::Load, max_points)?;
        if !slew_grown && !load_grown {
            break;
        }
    }

    let tables: Vec<Table> = grid
        .values
        .into_iter()
        .map(|values| Table {
            index_1: grid.slews.clone(),
            index_2: grid.loads.clone(),
            values,
        })
        .collect();
    for table in &tables {
        table.check()?;
    }
    Ok(tables)
}

// greatest distance of a table from its model over `steps` log steps of every interval on both
// axes, as a multiple of the bound at the model's value, with the point where it occurs
pub fn departure(
    table: &Table,
    model: &dyn Fn(f64, f64) -> f64,
    bound: &dyn Fn(f64) -> f64,
    steps: usize,
) -> Result<(f64, f64, f64)> {
    table.check()?;
    if steps == 0 {
        bail!("departure needs at least one step an interval");
    }
    let fine = |axis: &[f64]| -> Vec<f64> {
        let mut out = Vec::new();
        for pair in axis.windows(2) {
            for k in 0..steps {
                out.push(pair[0] * (pair[1] / pair[0]).powf(k as f64 / steps as f64));
            }
        }
        out.push(axis[axis.len() - 1]);
        out
    };
    let mut worst = (0.0, table.index_1[0], table.index_2[0]);
    for &slew in &fine(&table.index_1) {
        for &load in &fine(&table.index_2) {
            let exact = model(slew, load);
            let allowed = bound(exact);
            if !(exact.is_finite() && allowed.is_finite() && allowed > 0.0) {
                bail!("model gives {exact:e} with bound {allowed:e} at slew {slew:e} s, load {load:e} F");
            }
            let ratio = (interpolate(table, slew, load) - exact).abs() / allowed;
            if ratio > worst.0 {
                worst = (ratio, slew, load);
            }
        }
    }
    Ok(worst)
}

fn select(values: &[f64], pick: fn(f64, f64) -> f64, what: &str) -> Result<f64> {
    let first = *values.first().ok_or_else(|| anyhow!("{what} of an empty list"))?;
    if let Some(position) = values.iter().position(|v| v.is_nan()) {
        bail!("{what} of a list with NaN at position {position}");
    }
    Ok(values[1..].iter().fold(first, |best, &value| pick(best, value)))
}

pub fn greatest(values: &[f64]) -> Result<f64> {
    select(values, f64::max, "greatest")
}

pub fn least(values: &[f64]) -> Result<f64> {
    select(values, f64::min, "least")
}

// a NaN from any model is passed on, so tabulate reports it instead of f64::max hiding it
pub fn pointwise_greatest<'a>(
    models: &'a [Box<dyn Fn(f64, f64) -> f64 + 'a>],
) -> Result<impl Fn(f64, f64) -> f64 + 'a> {
    if models.is_empty() {
        bail!("pointwise greatest of no models");
    }
    Ok(move |slew: f64, load: f64| {
        let mut best = f64::NEG_INFINITY;
        for model in models {
            let value = model(slew, load);
            if value.is_nan() {
                return f64::NAN;
            }
            best = best.max(value);
        }
        best
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners_differ() -> Table {
        Table {
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0, 50.0],
            values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 9.0], vec![6.0, 11.0, 20.0]],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
    }

    #[test]
    fn bilinear_on_grid_points() {
        let table = corners_differ();
        for (i, &slew) in table.index_1.iter().enumerate() {
            for (j, &load) in table.index_2.iter().enumerate() {
                assert_eq!(bilinear(&table, slew, load), table.values[i][j]);
            }
        }
    }

    #[test]
    fn bilinear_off_grid_first_interval() {
        // x = 0.25 between 1 and 2, y = 0.5 between 10 and 20, corners 1 2 3 5
        let expected = 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.25 * 0.5 * 5.0 + 0.75 * 0.5 * 2.0;
        assert!(close(expected, 2.125));
        assert!(close(bilinear(&corners_differ(), 1.25, 15.0), 2.125));
    }

    #[test]
    fn bilinear_off_grid_last_interval() {
        // x = 0.5 between 2 and 4, y = 0.2 between 20 and 50, corners 5 9 11 20
        let expected = 0.5 * 0.8 * 5.0 + 0.5 * 0.8 * 11.0 + 0.5 * 0.2 * 20.0 + 0.5 * 0.2 * 9.0;
        assert!(close(expected, 9.3));
        assert!(close(bilinear(&corners_differ(), 3.0, 26.0), 9.3));
    }

    #[test]
    fn bilinear_mixed_intervals() {
        // first slew interval x = 0.5, last load interval y = 0.5, corners 2 4 5 9
        assert!(close(bilinear(&corners_differ(), 1.5, 35.0), 5.0));
    }

    #[test]
    fn bilinear_extrapolates_beyond_both_ends() {
        let table = corners_differ();
        // x = 1.5 past 4 on [2, 4], y = 0.5 on [20, 50], corners 5 9 11 20
        let above = -0.5 * 0.5 * 5.0 + 1.5 * 0.5 * 11.0 + 1.5 * 0.5 * 20.0 + -0.5 * 0.5 * 9.0;
        assert!(close(above, 19.75));
        assert!(close(bilinear(&table, 5.0, 35.0), 19.75));
        // x = -0.5 below 1 on [1, 2], y = -0.5 below 10 on [10, 20], corners 1 2 3 5
        let below = 1.5 * 1.5 * 1.0 + -0.5 * 1.5 * 3.0 + 0.25 * 5.0 + 1.5 * -0.5 * 2.0;
        assert!(close(below, -0.25));
        assert!(close(bilinear(&table, 0.5, 5.0), -0.25));
    }

    #[test]
    fn check_rejects_unsorted_index() {
        let mut table = corners_differ();
        table.index_1 = vec![1.0, 4.0, 2.0];
        let message = table.check().unwrap_err().to_string();
        assert!(message.contains("index_1 is not strictly increasing"), "{message}");

        let mut table = corners_differ();
        table.index_2 = vec![10.0, 10.0, 50.0];
        let message = table.check().unwrap_err().to_string();
        assert!(message.contains("index_2 is not strictly increasing"), "{message}");
    }

    #[test]
    fn check_rejects_shape_mismatch() {
        let mut table = corners_differ();
        table.values.pop();
        let message = table.check().unwrap_err().to_string();
        assert!(message.contains("2 rows of values but index_1 has 3"), "{message}");

        let mut table = corners_differ();
        table.values[1].push(1.0);
        let message = table.check().unwrap_err().to_string();
        assert!(message.contains("row 1 has 4 values"), "{message}");
    }

    #[test]
    fn check_rejects_degenerate_and_non_finite() {
        let mut table = corners_differ();
        table.index_2 = vec![10.0];
        table.values = vec![vec![1.0], vec![2.0], vec![3.0]];
        assert!(table.check().unwrap_err().to_string().contains("index_2 has 1 points"));

        let mut table = corners_differ();
        table.values[2][1] = f64::NAN;
        assert!(table.check().unwrap_err().to_string().contains("value [2][1] is NaN"));

        let mut table = corners_differ();
        table.index_1[0] = f64::NEG_INFINITY;
        assert!(table.check().unwrap_err().to_string().contains("index_1[0] is -inf"));
    }

    #[test]
    fn lookup_reports_garbled_table() {
        let mut table = corners_differ();
        table.values[0].pop();
        assert!(table.lookup(1.5, 15.0).is_err());
        assert!(corners_differ().lookup(f64::NAN, 15.0).is_err());
    }

    #[test]
    #[should_panic(expected = "bilinear lookup")]
    fn bilinear_panics_on_garbled_table() {
        let mut table = corners_differ();
        table.index_1.reverse();
        bilinear(&table, 1.5, 15.0);
    }

    const SLEWS: [f64; 4] = [1e-11, 5e-11, 2.5e-10, 1.25e-9];
    const LOADS: [f64; 3] = [1e-15, 1e-14, 1e-13];

    fn one_percent_of_bound(value: f64) -> f64 {
        0.01 * (0.05 * value.abs()).max(2e-12)
    }

    #[test]
    fn tabulate_bilinear_model_keeps_kit_grid() {
        let model = |slew: f64, load: f64| 2e-11 + 0.3 * slew + 4e3 * load + 1e13 * slew * load;
        let table = tabulate(&model, &SLEWS, &LOADS, &one_percent_of_bound, 20).unwrap();
        assert_eq!(table.index_1, SLEWS);
        assert_eq!(table.index_2, LOADS);
        assert_eq!(table.values[3][2], model(SLEWS[3], LOADS[2]));
    }

    fn slew_curved(slew: f64, load: f64) -> f64 {
        (2e-11 + 1e-3 * slew.powf(0.8)) * (1.0 + 1e13 * load)
    }

    #[test]
    fn tabulate_slew_curvature_adds_slew_points_only() {
        let table = tabulate(&slew_curved, &SLEWS, &LOADS, &one_percent_of_bound, 50).unwrap();
        assert!(table.index_1.len() > SLEWS.len());
        assert_eq!(table.index_2, LOADS);
        for slew in SLEWS {
            assert!(table.index_1.contains(&slew));
        }

        // every interval now passes at its geometric mean on each load line
        for pair in table.index_1.windows(2) {
            let middle = (pair[0] * pair[1]).sqrt();
            for load in LOADS {
                let exact = slew_curved(middle, load);
                assert!((bilinear(&table, middle, load) - exact).abs() <= one_percent_of_bound(exact));
            }
        }
    }

    #[test]
    fn tabulate_load_curvature_adds_load_points_only() {
        let model = |slew: f64, load: f64| (2e-11 + 1.6e6 * load.powf(1.2)) * (1.0 + 1e9 * slew);
        let table = tabulate(&model, &SLEWS, &LOADS, &one_percent_of_bound, 50).unwrap();
        assert_eq!(table.index_1, SLEWS);
        assert!(table.index_2.len() > LOADS.len());
        for load in LOADS {
            assert!(table.index_2.contains(&load));
        }
    }

    #[test]
    fn tabulate_tolerance_edge() {
        // s^2 on [1, 4]: the geometric mean 2 gives 4 against 6 interpolated
        let model = |slew: f64, _load: f64| slew * slew;
        let loose = tabulate(&model, &[1.0, 4.0], &[1.0, 2.0], &|_| 2.01, 10).unwrap();
        assert_eq!(loose.index_1, vec![1.0, 4.0]);
        let tight = tabulate(&model, &[1.0, 4.0], &[1.0, 2.0], &|_| 1.99, 10).unwrap();
        assert_eq!(tight.index_1, vec![1.0, 2.0, 4.0]);
        assert_eq!(tight.values[1], vec![4.0, 4.0]);
    }

    fn share_of_bound(value: f64) -> f64 {
        0.3 * (0.05 * value.abs()).max(2e-12)
    }

    #[test]
    fn tabulate_share_of_bound_edge() {
        // c + k s^2 on [1, 4] misses by 2k at the geometric mean 2, where it is c + 4k;
        // c = 97 ps puts the edge at k = 0.75 ps on the 5% branch (2k = 0.3 * 5% of 100 ps)
        // and c = 0 puts it at k = 0.3 ps on the 2 ps floor (2k = 0.3 * 2 ps)
        for (offset, edge) in [(97e-12, 0.75e-12), (0.0, 0.3e-12)] {
            for (curvature, expected) in [(1.01 * edge, vec![1.0, 2.0, 4.0]), (0.99 * edge, vec![1.0, 4.0])] {
                let model = |slew: f64, _load: f64| offset + curvature * slew * slew;
                let table = tabulate(&model, &[1.0, 4.0], &[1.0, 2.0], &share_of_bound, 10).unwrap();
                assert_eq!(table.index_1, expected, "offset {offset:e}, curvature {curvature:e}");
                assert_eq!(table.index_2, vec![1.0, 2.0]);
            }
        }
    }

    fn load_curved(slew: f64, load: f64) -> f64 {
        (2e-11 + 1.6e6 * load.powf(1.2)) * (1.0 + 1e9 * slew)
    }

    fn union(first: &[f64], second: &[f64]) -> Vec<f64> {
        let mut points = [first, second].concat();
        points.sort_by(f64::total_cmp);
        points.dedup();
        points
    }

    #[test]
    fn tabulate_shared_takes_the_union_of_points() {
        let alone_slew = tabulate(&slew_curved, &SLEWS, &LOADS, &one_percent_of_bound, 50).unwrap();
        let alone_load = tabulate(&load_curved, &SLEWS, &LOADS, &one_percent_of_bound, 50).unwrap();
        let index_1 = union(&alone_slew.index_1, &alone_load.index_1);
        let index_2 = union(&alone_slew.index_2, &alone_load.index_2);
        assert!(index_1.len() > SLEWS.len() && index_2.len() > LOADS.len());

        let models: [&dyn Fn(f64, f64) -> f64; 2] = [&slew_curved, &load_curved];
        let tables = tabulate_shared(&models, &SLEWS, &LOADS, &one_percent_of_bound, 50).unwrap();
        assert_eq!(tables.len(), 2);
        for (table, model) in tables.iter().zip(models) {
            assert_eq!(table.index_1, index_1);
            assert_eq!(table.index_2, index_2);
            for (i, &slew) in table.index_1.iter().enumerate() {
                for (j, &load) in table.index_2.iter().enumerate() {
                    assert_eq!(table.values[i][j], model(slew, load));
                }
            }
        }
    }

    #[test]
    fn tabulate_shared_rejects_no_models_and_nan() {
        let message = tabulate_shared(&[], &SLEWS, &LOADS, &one_percent_of_bound, 10)
            .unwrap_err()
            .to_string();
        assert!(message.contains("no models"), "{message}");

        let flat = |_: f64, _: f64| 1e-10;
        let holed = |slew: f64, load: f64| {
            if slew > 1e-10 && load > 1e-14 { f64::NAN } else { 1e-10 }
        };
        let forward: [&dyn Fn(f64, f64) -> f64; 2] = [&flat, &holed];
        let backward: [&dyn Fn(f64, f64) -> f64; 2] = [&holed, &flat];
        for (models, position) in [(forward, 1), (backward, 0)] {
            let message = tabulate_shared(&models, &SLEWS, &LOADS, &one_percent_of_bound, 10)
                .unwrap_err()
                .to_string();
            let expected = format!("models[{position}] gives NaN at slew 2.5e-10 s, load 1e-13 F");
            assert!(message.contains(&expected), "{message}");
        }
    }

    #[test]
    fn tabulate_point_cap_is_an_error() {
        let needed = tabulate(&slew_curved, &SLEWS, &LOADS, &one_percent_of_bound, 100)
            .unwrap()
            .index_1
            .len();
        assert!(tabulate(&slew_curved, &SLEWS, &LOADS, &one_percent_of_bound, needed).is_ok());
        let message = tabulate(&slew_curved, &SLEWS, &LOADS, &one_percent_of_bound, needed - 1)
            .unwrap_err()
            .to_string();
        assert!(message.contains("slew (index_1) axis needs more than"), "{message}");

        let message = tabulate(&slew_curved, &SLEWS, &LOADS, &one_percent_of_bound, 3)
            .unwrap_err()
            .to_string();
        assert!(message.contains("slew (index_1) axis has 4 kit points"), "{message}");
    }

    #[test]
    fn tabulate_rejects_bad_inputs() {
        let flat = |_: f64, _: f64| 1e-10;
        let message = tabulate(&flat, &[1e-11, 1e-11, 1e-9], &LOADS, &one_percent_of_bound, 10)
            .unwrap_err()
            .to_string();
        assert!(message.contains("not strictly increasing"), "{message}");
        let message = tabulate(&flat, &SLEWS, &[0.0, 1e-14], &one_percent_of_bound, 10)
            .unwrap_err()
            .to_string();
        assert!(message.contains("load (index_2) starts at 0"), "{message}");
        let message = tabulate(&flat, &SLEWS, &[1e-14], &one_percent_of_bound, 10)
            .unwrap_err()
            .to_string();
        assert!(message.contains("1 points"), "{message}");

        let holed = |slew: f64, load: f64| {
            if slew > 1e-10 && load > 1e-14 { f64::NAN } else { 1e-10 }
        };
        let message = tabulate(&holed, &SLEWS, &LOADS, &one_percent_of_bound, 10)
            .unwrap_err()
            .to_string();
        assert!(message.contains("model gives NaN"), "{message}");

        let message = tabulate(&flat, &SLEWS, &LOADS, &|_| f64::NAN, 10)
            .unwrap_err()
            .to_string();
        assert!(message.contains("tolerance"), "{message}");
        assert!(tabulate(&flat, &SLEWS, &LOADS, &|_| 0.0, 10).is_err());
    }

    #[test]
    fn greatest_and_least_both_orders() {
        assert_eq!(greatest(&[1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(greatest(&[2.0, 1.0]).unwrap(), 2.0);
        assert_eq!(least(&[1.0, 2.0]).unwrap(), 1.0);
        assert_eq!(least(&[2.0, 1.0]).unwrap(), 1.0);
        assert_eq!(greatest(&[-3.0, -5.0, -4.0]).unwrap(), -3.0);
        assert_eq!(least(&[-4.0, -3.0, -5.0]).unwrap(), -5.0);
        assert_eq!(greatest(&[7.0]).unwrap(), 7.0);
    }

    #[test]
    fn greatest_and_least_reject_empty_and_nan() {
        assert!(greatest(&[]).unwrap_err().to_string().contains("empty"));
        assert!(least(&[]).unwrap_err().to_string().contains("empty"));
        assert!(
            greatest(&[1.0, f64::NAN])
                .unwrap_err()
                .to_string()
                .contains("NaN at position 1")
        );
        assert!(
            least(&[f64::NAN, 1.0])
                .unwrap_err()
                .to_string()
                .contains("NaN at position 0")
        );
    }

    fn crossing() -> Vec<Box<dyn Fn(f64, f64) -> f64>> {
        // one model grows with slew and the other with load, so the greater one changes across the grid
        vec![
            Box::new(|slew: f64, _load: f64| 0.5 * slew),
            Box::new(|_slew: f64, load: f64| 5e3 * load),
        ]
    }

    #[test]
    fn pointwise_greatest_switches_model_across_grid() {
        let forward = crossing();
        let mut backward = crossing();
        backward.reverse();
        for models in [&forward, &backward] {
            let late = pointwise_greatest(models).unwrap();
            assert!(close(late(1e-9, 1e-15) / 5e-10, 1.0));
            assert!(close(late(1e-11, 1e-13) / 5e-10, 1.0));
            assert!(close(late(2e-10, 1e-14) / 1e-10, 1.0));
            assert!(close(late(2e-10, 4e-14) / 2e-10, 1.0));
        }
    }

    #[test]
    fn pointwise_greatest_tabulates_the_kink() {
        // two arcs that swap at 0.4 ns input slew whatever the load
        let first = |slew: f64, load: f64| 1e-10 + 0.2 * slew + 4e3 * load;
        let second = |slew: f64, load: f64| 1.2e-10 + 0.15 * slew + 4e3 * load;
        let models: Vec<Box<dyn Fn(f64, f64) -> f64>> = vec![Box::new(first), Box::new(second)];
        let late = pointwise_greatest(&models).unwrap();
        let table = tabulate(&late, &SLEWS, &LOADS, &one_percent_of_bound, 40).unwrap();
        assert!(table.index_1.len() > SLEWS.len());
        assert_eq!(table.index_2, LOADS);
        for (i, &slew) in table.index_1.iter().enumerate() {
            for (j, &load) in table.index_2.iter().enumerate() {
                assert_eq!(table.values[i][j], first(slew, load).max(second(slew, load)));
            }
        }
    }

    // three side states on one grid: the first is slowest at the fast, light corner, the second
    // at heavy loads and the third at the slow, light corner
    fn three_states() -> Vec<Table> {
        let table = |values: [[f64; 3]; 3]| Table {
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0, 50.0],
            values: values.iter().map(|row| row.to_vec()).collect(),
        };
        vec![
            table([[8.0, 9.0, 12.0], [9.0, 11.0, 15.0], [10.0, 14.0, 20.0]]),
            table([[5.0, 10.0, 16.0], [7.0, 12.0, 18.0], [9.0, 15.0, 21.0]]),
            table([[4.0, 8.0, 11.0], [10.0, 10.0, 14.0], [13.0, 17.0, 19.0]]),
        ]
    }

    #[test]
    fn late_table_of_three_states_takes_the_greatest_at_every_entry() {
        let at_nodes = [[8.0, 10.0, 16.0], [10.0, 12.0, 18.0], [13.0, 17.0, 21.0]];
        let orders = [[0, 1, 2], [0, 2, 1], [1, 0, 2], [1, 2, 0], [2, 0, 1], [2, 1, 0]];
        let mut written: Vec<Table> = Vec::new();
        for order in orders {
            let states = three_states();
            let models: Vec<Box<dyn Fn(f64, f64) -> f64>> = order
                .iter()
                .map(|&k| {
                    let table = states[k].clone();
                    Box::new(move |slew: f64, load: f64| bilinear(&table, slew, load)) as Box<dyn Fn(f64, f64) -> f64>
                })
                .collect();
            let late = pointwise_greatest(&models).unwrap();
            let table = tabulate(&late, &states[0].index_1, &states[0].index_2, &|_| 0.05, 64).unwrap();

            for (i, &slew) in table.index_1.iter().enumerate() {
                for (j, &load) in table.index_2.iter().enumerate() {
                    let slowest = states.iter().map(|t| bilinear(t, slew, load)).fold(f64::NEG_INFINITY, f64::max);
                    assert_eq!(table.values[i][j], slowest, "{order:?} at {slew}, {load}");
                }
            }
            for (row, &slew) in [1.0, 2.0, 4.0].iter().enumerate() {
                let i = table.index_1.iter().position(|&s| s == slew).unwrap();
                for (column, &load) in [10.0, 20.0, 50.0].iter().enumerate() {
                    let j = table.index_2.iter().position(|&c| c == load).unwrap();
                    assert_eq!(table.values[i][j], at_nodes[row][column], "{order:?} at {slew}, {load}");
                }
            }
            written.push(table);
        }
        assert!(written[0].index_1.len() > 3 || written[0].index_2.len() > 3, "the kinks between states add no point");
        assert!(written.iter().all(|t| *t == written[0]));
    }

    #[test]
    fn pointwise_greatest_rejects_empty_and_passes_nan() {
        let none: Vec<Box<dyn Fn(f64, f64) -> f64>> = Vec::new();
        assert!(pointwise_greatest(&none).is_err());
        let models: Vec<Box<dyn Fn(f64, f64) -> f64>> = vec![Box::new(|_, _| 1.0), Box::new(|_, _| f64::NAN)];
        assert!(pointwise_greatest(&models).unwrap()(1.0, 1.0).is_nan());
    }

    #[test]
    fn departure_by_hand() {
        let table = corners_differ();
        let exact = |s: f64, c: f64| bilinear(&table, s, c);
        let two = |_: f64| 2.0;
        assert_eq!(departure(&table, &exact, &two, 4).unwrap().0, 0.0);

        // 3 above everywhere against a bound of 2
        let above = |s: f64, c: f64| bilinear(&table, s, c) + 3.0;
        assert!((departure(&table, &above, &two, 4).unwrap().0 - 1.5).abs() < 1e-12);

        // s^2 on [1, 4] by [1, 2]: at the log midpoint 2, 6 interpolated against 4, so 2 over a bound of 2
        let square = Table { index_1: vec![1.0, 4.0], index_2: vec![1.0, 2.0], values: vec![vec![1.0, 1.0], vec![16.0, 16.0]] };
        let (ratio, slew, load) = departure(&square, &|s: f64, _: f64| s * s, &two, 2).unwrap();
        assert!((ratio - 1.0).abs() < 1e-12, "{ratio}");
        let (ratio, _, _) = departure(&square, &|s: f64, _: f64| s * s, &|_| 0.5, 2).unwrap();
        assert!((ratio - 4.0).abs() < 1e-12, "{ratio}");
        assert!((slew - 2.0).abs() < 1e-12 && load == 1.0);
    }

    #[test]
    fn departure_reaches_the_last_interval_off_both_axes() {
        // a bump inside the last cell only: corners 1 2 3 5 6 11 9 20 all differ
        let table = corners_differ();
        let bump = |s: f64, c: f64| {
            let inside = s > 2.0 && s < 4.0 && c > 20.0 && c < 50.0;
            bilinear(&table, s, c) + if inside { 0.5 } else { 0.0 }
        };
        let (ratio, slew, load) = departure(&table, &bump, &|_| 1.0, 4).unwrap();
        assert_eq!(ratio, 0.5);
        assert!(slew > 2.0 && slew < 4.0 && load > 20.0 && load < 50.0);
        assert!(departure(&table, &|_, _| f64::NAN, &|_| 1.0, 4).is_err());

        // two bumps of unequal size, in both orders: the larger is found
        for (first, last) in [(0.3, 0.7), (0.7, 0.3)] {
            let two = |s: f64, c: f64| {
                let lower = s > 1.0 && s < 2.0 && c > 10.0 && c < 20.0;
                let upper = s > 2.0 && s < 4.0 && c > 20.0 && c < 50.0;
                bilinear(&table, s, c) + if lower { first } else if upper { last } else { 0.0 }
            };
            let (ratio, slew, _) = departure(&table, &two, &|_| 1.0, 4).unwrap();
            assert!((ratio - 0.7_f64).abs() < 1e-12);
            assert_eq!(slew > 2.0, last > first);
        }
        assert!(departure(&table, &bump, &|_| 1.0, 0).is_err());
    }

}
