use crate::kit::cells::Relation;
use crate::kit::config::Config;
use crate::mis::select::{self, Half};
use crate::mis::zero::{Case, CellZero, ZeroArc};
use crate::mis::{CellSweep, Class, Line, k_factor};
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

// skews of the factor table in units of d_single + s, on the arc's own half
pub const TABLE_SKEWS: [f64; 4] = [0.0, 0.25, 0.5, 1.0];

// the table of one input of a pair or group: d_single and the transition of that input alone,
// and at each skew the delay and transition shifts and k (NaN where k is not defined), each
// indexed [slew][load] on the grid, and [skew][slew][load] where a skew is named
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Factor {
    pub case: usize,
    pub index: usize,
    pub related: String,
    pub class: Class,
    pub half: Half,
    pub floor_ps: f64,
    pub skews_units: Vec<f64>,
    // the factor's own grid: the kit grid with the points that interpolation needs
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    // an axis reached MOST_INDEX_POINTS before interpolation held every figure
    pub capped: bool,
    pub single_delay_ps: Vec<Vec<f64>>,
    pub single_transition_ps: Vec<Vec<f64>>,
    pub delay_shift_ps: Vec<Vec<Vec<f64>>>,
    pub transition_shift_ps: Vec<Vec<Vec<f64>>>,
    pub k: Vec<Vec<Vec<f64>>>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FactorTable {
    pub generator: String,
    pub cell: String,
    pub corner: String,
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    pub cases: Vec<Case>,
    pub factors: Vec<Factor>,
}

impl FactorTable {
    pub fn write(&self, path: &Path) -> Result<()> {
        crate::kit::write_toml(path, self)
    }

    pub fn read(path: &Path) -> Result<Self> {
        let table: FactorTable = crate::kit::read_toml(path)?;
        table.check().with_context(|| path.display().to_string())?;
        Ok(table)
    }

    // every table on the grid, every skew with its tables, every case named
    pub fn check(&self) -> Result<()> {
        for f in &self.factors {
            let (ns, nc) = (f.slews_ps.len(), f.loads_ff.len());
            let grid = |t: &[Vec<f64>]| t.len() == ns && t.iter().all(|r| r.len() == nc);
            let n = f.skews_units.len();
            if f.case >= self.cases.len() || f.index >= self.cases[f.case].switching.pins.len() {
                bail!("{}: factor of {} names no case", self.cell, f.related);
            }
            if !grid(&f.single_delay_ps) || !grid(&f.single_transition_ps) {
                bail!("{}: {} d_single is not a {ns} by {nc} table", self.cell, f.related);
            }
            for t in [&f.delay_shift_ps, &f.transition_shift_ps, &f.k] {
                if t.len() != n || !t.iter().all(|x| grid(x)) {
                    bail!("{}: {} needs a {ns} by {nc} table at each of {n} skews", self.cell, f.related);
                }
            }
        }
        Ok(())
    }

    pub fn label(&self, f: &Factor) -> String {
        let sw = &self.cases[f.case].switching;
        let others: Vec<&str> = sw.pins.iter().filter(|p| **p != f.related).map(String::as_str).collect();
        format!("{} {} with {}, output {}", self.cell, f.related, others.join(" and "), crate::kit::config::edge_name(sw.output_edge))
    }
}

pub fn table_path(cfg: &Config, cell: &str) -> PathBuf {
    cfg.build.join("lib").join("factors").join(&cfg.corner).join(format!("{cell}.toml"))
}

// straight-line interpolation in both axes, as OpenSTA reads a table; nothing outside the grid
pub fn bilinear(xs: &[f64], ys: &[f64], z: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    let interval = |axis: &[f64], v: f64| -> Result<(usize, f64)> {
        if axis.len() < 2 || axis.windows(2).any(|w| !(w[1] > w[0])) {
            bail!("an axis needs two or more rising values");
        }
        let (first, last) = (axis[0], axis[axis.len() - 1]);
        let slack = 1e-9 * (last - first);
        if !(v >= first - slack && v <= last + slack) {
            bail!("{v} is outside the axis from {first} to {last}");
        }
        let k = axis.windows(2).position(|w| v <= w[1]).unwrap_or(axis.len() - 2);
        Ok((k, (v - axis[k]) / (axis[k + 1] - axis[k])))
    };
    let (i, a) = interval(xs, x)?;
    let (j, b) = interval(ys, y)?;
    if z.len() != xs.len() || z.iter().any(|r| r.len() != ys.len()) {
        bail!("a {} by {} table needs as many rows and columns", xs.len(), ys.len());
    }
    let v = (1.0 - a) * (1.0 - b) * z[i][j] + a * (1.0 - b) * z[i + 1][j] + (1.0 - a) * b * z[i][j + 1] + a * b * z[i + 1][j + 1];
    if !v.is_finite() {
        bail!("the table is not a number around {x}, {y}");
    }
    Ok(v)
}

// the time scale of a parallel pair's shape: the geometric mean of d_single + s and the single
// output transition, over which the speed-up fades in both the delay and the transition
pub fn parallel_scale(unit_ps: f64, single_transition_ps: f64) -> Result<f64> {
    if !(unit_ps > 0.0 && single_transition_ps > 0.0) {
        bail!("d_single + s of {unit_ps:.2} ps and a single transition of {single_transition_ps:.2} ps give no time scale");
    }
    Ok((unit_ps * single_transition_ps).sqrt())
}

// the shape of a sweep line at a table skew u, in units of the grid point's d_single + s: for a
// parallel pair the shift over its zero-skew shift at the same skew over parallel_scale, for a
// series pair the shift at u in units of d_single + s; a parallel skew past the line's last
// measured one takes that last shift
fn shape(line: &Line, units: f64, relation: Relation, grid_unit_ps: f64, grid_scale_ps: f64) -> Result<(f64, f64)> {
    let mut samples = line.samples.clone();
    samples.sort_by(|a, b| a.skew_units.total_cmp(&b.skew_units));
    let skews: Vec<f64> = samples.iter().map(|s| s.skew_units).collect();
    let (first, last) = (skews[0], skews[skews.len() - 1]);
    match relation {
        Relation::Parallel => {
            let zero = samples.iter().find(|s| s.skew_units == 0.0).ok_or_else(|| anyhow!("a sweep line at {} ps, {} fF has no zero skew", line.slew_ps, line.load_ff))?;
            if zero.delay_shift_ps == 0.0 || zero.transition_shift_ps == 0.0 {
                bail!("the sweep line at {} ps, {} fF has no shift at zero skew to scale", line.slew_ps, line.load_ff);
            }
            let scale = parallel_scale(line.unit_ps, zero.single_transition_ps)?;
            let u = (units * grid_unit_ps / grid_scale_ps * scale / line.unit_ps).clamp(first, last);
            let at = |values: Vec<f64>| select::interpolate(&skews, &values, u);
            let delay = at(samples.iter().map(|s| s.delay_shift_ps).collect())?;
            let transition = at(samples.iter().map(|s| s.transition_shift_ps).collect())?;
            Ok((delay / zero.delay_shift_ps, transition / zero.transition_shift_ps))
        }
        Relation::Series => {
            let at = |values: Vec<f64>| select::interpolate(&skews, &values, units);
            let delay = at(samples.iter().map(|s| s.delay_shift_ps).collect())?;
            let transition = at(samples.iter().map(|s| s.transition_shift_ps).collect())?;
            Ok((delay / line.unit_ps, transition / line.unit_ps))
        }
    }
}

// the factor table of a cell from its zero-skew arcs and its sweep: zero skew from the arcs'
// paired fits; at the other skews the sweep's shape, interpolated on straight lines in log slew
// and log load between the sweep's lines, scales the zero-skew shift of a parallel pair and
// d_single + s of a series pair. A series pair also keeps the bend of its fitted zero-skew shift
// between the lines, in the share that the lines keep of their own (carried), since the fits
// follow bends in load and slew that three lines cannot. The shapes were chosen on the sweep's
// data and direct runs (see the manual)
pub fn build(zero: &CellZero, sweep: &CellSweep) -> Result<FactorTable> {
    let slews = &zero.slews_ps;
    let loads = &zero.loads_ff;
    let mut factors = Vec::new();
    for arc in &zero.arcs {
        factors.push(factor(zero, sweep, arc).with_context(|| zero.label(arc))?);
    }
    let table = FactorTable {
        generator: format!("evenswitch {} mis, from build/model/{}/mis/{}.zero.toml and {}.toml", env!("CARGO_PKG_VERSION"), zero.corner, zero.cell, zero.cell),
        cell: zero.cell.clone(),
        corner: zero.corner.clone(),
        slews_ps: slews.clone(),
        loads_ff: loads.clone(),
        cases: zero.cases.clone(),
        factors,
    };
    table.check()?;
    Ok(table)
}

fn factor(zero: &CellZero, sweep: &CellSweep, arc: &ZeroArc) -> Result<Factor> {
    let case = &zero.cases[arc.case];
    let sw = &case.switching;
    let eval = zero.eval(arc)?;
    let order = if case.group {
        None
    } else {
        Some(
            sweep
                .orders
                .iter()
                .find(|o| o.related == arc.related && sw.pins.contains(&o.aggressor) && o.output_edge == sw.output_edge && o.side_state == sw.side)
                .ok_or_else(|| anyhow!("the sweep has no order of {}", arc.related))?,
        )
    };
    let half = order.map_or(Half::WithOrAfter, |o| o.half);
    let skews: Vec<f64> = match order {
        None => vec![0.0],
        Some(o) => table_skews(&o.lines, half, arc.floor_ps)?,
    };
    let n = skews.len();

    // d_single, the single transition, then each skew's delay and transition shifts, in ps
    let figures = |s: f64, c: f64| -> Result<Vec<f64>> {
        let [dm, ds, tm, ts] = eval(s * 1e-12, c * 1e-15).map(|v| v * 1e12);
        let unit = ds + s;
        if !(unit > 0.0) {
            bail!("d_single + s is {unit:.2} ps at {s:.1} ps, {c:.3} fF");
        }
        let mut out = vec![ds, ts];
        let mut transitions = Vec::with_capacity(n);
        for &u in &skews {
            let (delay, transition) = match order {
                Some(o) if u != 0.0 => {
                    let grid = (unit, parallel_scale(unit, ts)?);
                    match o.relation {
                        Relation::Parallel => {
                            let (d, t) = shape_at(&o.lines, u, o.relation, grid, s, c)?;
                            ((dm - ds) * d, (tm - ts) * t)
                        }
                        Relation::Series => {
                            let fitted_on_line = |l: &Line| -> Result<(f64, f64)> {
                                let [dm, ds, tm, ts] = eval(l.slew_ps * 1e-12, l.load_ff * 1e-15).map(|v| v * 1e12);
                                Ok(((dm - ds) / (ds + l.slew_ps), (tm - ts) / (ds + l.slew_ps)))
                            };
                            series_shifts(&o.lines, u, s, c, unit, (dm - ds, tm - ts), &fitted_on_line)?
                        }
                    }
                }
                _ => (dm - ds, tm - ts),
            };
            out.push(delay);
            transitions.push(transition);
        }
        out.extend(transitions);
        Ok(out)
    };
    let grid = insert(&figures, &zero.slews_ps, &zero.loads_ff, n, arc.floor_ps)?;

    // a hundredth of a femtosecond is far below any bound, and keeps the file short
    let round = |v: f64| (v * 1e4).round() / 1e4;
    let table = |k: usize| -> Vec<Vec<f64>> { grid.values.iter().map(|row| row.iter().map(|v| round(v[k])).collect()).collect() };
    let delay_shift: Vec<Vec<Vec<f64>>> = (0..n).map(|j| table(2 + j)).collect();
    let transition_shift: Vec<Vec<Vec<f64>>> = (0..n).map(|j| table(2 + n + j)).collect();
    let single_delay = table(0);
    let k = delay_shift
        .iter()
        .map(|shift| {
            shift
                .iter()
                .zip(&single_delay)
                .map(|(row, singles)| row.iter().zip(singles).map(|(d, ds)| k_factor(*ds, ds + d, arc.floor_ps).map_or(f64::NAN, |k| (k * 1e6).round() / 1e6)).collect())
                .collect()
        })
        .collect();
    Ok(Factor {
        case: arc.case,
        index: arc.index,
        related: arc.related.clone(),
        class: case.class(),
        half,
        floor_ps: arc.floor_ps,
        skews_units: skews,
        slews_ps: grid.slews,
        loads_ff: grid.loads,
        capped: grid.capped,
        single_delay_ps: single_delay,
        single_transition_ps: table(1),
        delay_shift_ps: delay_shift,
        transition_shift_ps: transition_shift,
        k,
    })
}

// a factor's grid: the kit grid, with a point inserted at the log midpoint of every interval
// where straight-line interpolation leaves the figures by more than INSERTION_SHARE of a bound
pub struct Inserted {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    // values[slew][load][figure]
    pub values: Vec<Vec<Vec<f64>>>,
    pub capped: bool,
}

// the share of each bound that the table may leave between its points; half of each bound is
// left to the zero-skew fits and the sweep's shapes
pub const INSERTION_SHARE: f64 = 0.5;
// points of an axis at most, past which no point is inserted and the table is marked capped
pub const MOST_INDEX_POINTS: usize = 48;

// whether figures interpolated between two points leave the exact ones by more than the share
// of a bound: d_MIS and the MIS transition at each of n skews against 5% or 2 ps, and k against
// K_BOUND where the exact d_single defines it, both as the ratio of the interpolated delays and
// as the interpolated k of the two points where both define it
pub fn departs(low: &[f64], high: &[f64], fraction: f64, exact: &[f64], n: usize, floor_ps: f64) -> bool {
    let at = |k: usize| low[k] + fraction * (high[k] - low[k]);
    let limit = |v: f64| INSERTION_SHARE * crate::mis::bound(v, v);
    for j in 0..n {
        let (delay, delay_exact) = (at(0) + at(2 + j), exact[0] + exact[2 + j]);
        let (transition, transition_exact) = (at(1) + at(2 + n + j), exact[1] + exact[2 + n + j]);
        if !((delay - delay_exact).abs() <= limit(delay_exact)) || !((transition - transition_exact).abs() <= limit(transition_exact)) {
            return true;
        }
        if let Some(k) = k_factor(exact[0], delay_exact, floor_ps) {
            let ratio = if at(0) > 0.0 { delay / at(0) } else { f64::INFINITY };
            if !((ratio - k).abs() <= INSERTION_SHARE * crate::mis::zero::K_BOUND) {
                return true;
            }
            let ends = (k_factor(low[0], low[0] + low[2 + j], floor_ps), k_factor(high[0], high[0] + high[2 + j], floor_ps));
            if let (Some(a), Some(b)) = ends
                && !((a + fraction * (b - a) - k).abs() <= INSERTION_SHARE * crate::mis::zero::K_BOUND)
            {
                return true;
            }
        }
    }
    false
}

pub fn insert(figures: &dyn Fn(f64, f64) -> Result<Vec<f64>>, slews: &[f64], loads: &[f64], n: usize, floor_ps: f64) -> Result<Inserted> {
    let mut grid = Inserted { slews: slews.to_vec(), loads: loads.to_vec(), values: Vec::new(), capped: false };
    for &s in slews {
        grid.values.push(loads.iter().map(|&c| figures(s, c)).collect::<Result<_>>()?);
    }
    loop {
        let mut grown = false;
        for along_slew in [true, false] {
            let axis = if along_slew { grid.slews.clone() } else { grid.loads.clone() };
            let across = if along_slew { grid.loads.clone() } else { grid.slews.clone() };
            let mut inserts: Vec<(usize, f64, Vec<Vec<f64>>)> = Vec::new();
            for i in 0..axis.len() - 1 {
                let middle = (axis[i] * axis[i + 1]).sqrt();
                let fraction = (middle - axis[i]) / (axis[i + 1] - axis[i]);
                let mut line = Vec::with_capacity(across.len());
                let mut needed = false;
                for (j, &other) in across.iter().enumerate() {
                    let exact = if along_slew { figures(middle, other)? } else { figures(other, middle)? };
                    let (low, high) = if along_slew { (&grid.values[i][j], &grid.values[i + 1][j]) } else { (&grid.values[j][i], &grid.values[j][i + 1]) };
                    needed |= departs(low, high, fraction, &exact, n, floor_ps);
                    line.push(exact);
                }
                if needed {
                    inserts.push((i + 1, middle, line));
                }
            }
            if axis.len() + inserts.len() > MOST_INDEX_POINTS {
                grid.capped = true;
                continue;
            }
            grown |= !inserts.is_empty();
            for (position, point, line) in inserts.into_iter().rev() {
                if along_slew {
                    grid.slews.insert(position, point);
                    grid.values.insert(position, line);
                } else {
                    grid.loads.insert(position, point);
                    for (row, value) in grid.values.iter_mut().zip(line) {
                        row.insert(position, value);
                    }
                }
            }
        }
        if !grown {
            return Ok(grid);
        }
    }
}

// the skews of an ordered pair's table: TABLE_SKEWS on its half, and then, one at a time, the
// measured skew of the sweep where a line's straight lines through the table's skews leave that
// line's own shift by the most, until every line is within the bound up to the last table skew,
// k included where the line's d_single defines it
pub fn table_skews(lines: &[Line], half: Half, floor_ps: f64) -> Result<Vec<f64>> {
    let last = TABLE_SKEWS[TABLE_SKEWS.len() - 1];
    let mut skews: Vec<f64> = TABLE_SKEWS.to_vec();
    loop {
        let mut worst: Option<(f64, f64)> = None;
        for line in lines {
            let measured: Vec<f64> = line.samples.iter().map(|x| x.skew_units * half.sign() + 0.0).collect();
            let at = |values: &[f64], u: f64| select::interpolate(&measured_order(&measured), &reorder(&measured, values), u);
            let delays: Vec<f64> = line.samples.iter().map(|x| x.delay_shift_ps).collect();
            let transitions: Vec<f64> = line.samples.iter().map(|x| x.transition_shift_ps).collect();
            let table_delay: Vec<f64> = skews.iter().map(|&u| at(&delays, u)).collect::<Result<_>>()?;
            let table_transition: Vec<f64> = skews.iter().map(|&u| at(&transitions, u)).collect::<Result<_>>()?;
            let mut sorted = skews.clone();
            sorted.sort_by(f64::total_cmp);
            let pick = |table: &[f64]| -> Vec<f64> { sorted.iter().map(|u| table[skews.iter().position(|v| v == u).unwrap()]).collect() };
            let (td, tt) = (pick(&table_delay), pick(&table_transition));
            for (x, &u) in line.samples.iter().zip(&measured) {
                if !(u >= 0.0 && u <= last) || skews.contains(&u) {
                    continue;
                }
                let e_delay = (select::interpolate(&sorted, &td, u)? - x.delay_shift_ps).abs() / crate::mis::bound(x.delay_ps, x.delay_ps);
                let e_transition = (select::interpolate(&sorted, &tt, u)? - x.transition_shift_ps).abs() / crate::mis::bound(x.transition_ps, x.transition_ps);
                // k where the line's own d_single defines it, read as the table would give it
                let e_k = match k_factor(x.single_delay_ps, x.delay_ps, floor_ps) {
                    Some(k) => ((x.single_delay_ps + select::interpolate(&sorted, &td, u)?) / x.single_delay_ps - k).abs() / crate::mis::zero::K_BOUND,
                    None => 0.0,
                };
                let e = e_delay.max(e_transition).max(e_k);
                if e > 1.0 && worst.is_none_or(|w| e > w.1) {
                    worst = Some((u, e));
                }
            }
        }
        match worst {
            Some((u, _)) => skews.push(u),
            None => break,
        }
    }
    skews.sort_by(f64::total_cmp);
    Ok(skews.into_iter().map(|u| u * half.sign() + 0.0).collect())
}

// a line's skews in rising order, and its values in the same order
fn measured_order(skews: &[f64]) -> Vec<f64> {
    let mut s = skews.to_vec();
    s.sort_by(f64::total_cmp);
    s
}

fn reorder(skews: &[f64], values: &[f64]) -> Vec<f64> {
    let mut index: Vec<usize> = (0..skews.len()).collect();
    index.sort_by(|&a, &b| skews[a].total_cmp(&skews[b]));
    index.into_iter().map(|k| values[k]).collect()
}

// the sweep's shape at a skew, at a slew and load, from its lines
pub fn shape_at(lines: &[Line], units: f64, relation: Relation, grid: (f64, f64), slew_ps: f64, load_ff: f64) -> Result<(f64, f64)> {
    between_lines(lines, slew_ps, load_ff, &|l| shape(l, units, relation, grid.0, grid.1))
}

// the share of a series pair's zero-skew shift that a sweep line keeps at a skew: its delay and
// transition shifts there over the same shifts at zero skew, each held to 0 to 1. A line with
// no shift at zero skew keeps none of it; at heavy loads the two transitions can agree to the
// sweep file's last digit
pub fn carried(line: &Line, units: f64) -> Result<(f64, f64)> {
    let mut samples = line.samples.clone();
    samples.sort_by(|a, b| a.skew_units.total_cmp(&b.skew_units));
    let skews: Vec<f64> = samples.iter().map(|s| s.skew_units).collect();
    let zero = samples.iter().find(|s| s.skew_units == 0.0).ok_or_else(|| anyhow!("a sweep line at {} ps, {} fF has no zero skew", line.slew_ps, line.load_ff))?;
    let share = |values: Vec<f64>, at_zero: f64| -> Result<f64> {
        let at = select::interpolate(&skews, &values, units)?;
        Ok(if at_zero == 0.0 { 0.0 } else { (at / at_zero).clamp(0.0, 1.0) })
    };
    Ok((
        share(samples.iter().map(|s| s.delay_shift_ps).collect(), zero.delay_shift_ps)?,
        share(samples.iter().map(|s| s.transition_shift_ps).collect(), zero.transition_shift_ps)?,
    ))
}

// a series pair's shift at a skew in ps: the lines' shape there in units of d_single + s, and
// the bend of the fitted zero-skew shift away from the fit's own values on the lines, in the
// share that the lines keep; on a line the bend is 0
pub fn series_shift(units_at_skew: f64, fitted_units_on_lines: f64, fitted_zero_ps: f64, unit_ps: f64, kept: f64) -> f64 {
    units_at_skew * unit_ps + (fitted_zero_ps - fitted_units_on_lines * unit_ps) * kept
}

// the delay and transition shifts of a series pair at a skew, a slew and a load, in ps, from the
// lines, the fitted zero-skew shifts there and the fitted zero-skew shifts on each line in units
pub fn series_shifts(
    lines: &[Line],
    units: f64,
    slew_ps: f64,
    load_ff: f64,
    unit_ps: f64,
    fitted_ps: (f64, f64),
    fitted_on_line: &dyn Fn(&Line) -> Result<(f64, f64)>,
) -> Result<(f64, f64)> {
    let (delay, transition) = shape_at(lines, units, Relation::Series, (unit_ps, unit_ps), slew_ps, load_ff)?;
    let (delay_on_lines, transition_on_lines) = between_lines(lines, slew_ps, load_ff, fitted_on_line)?;
    let (kept_delay, kept_transition) = carried_at(lines, units, slew_ps, load_ff)?;
    Ok((series_shift(delay, delay_on_lines, fitted_ps.0, unit_ps, kept_delay), series_shift(transition, transition_on_lines, fitted_ps.1, unit_ps, kept_transition)))
}

pub fn carried_at(lines: &[Line], units: f64, slew_ps: f64, load_ff: f64) -> Result<(f64, f64)> {
    between_lines(lines, slew_ps, load_ff, &|l| carried(l, units))
}

// a figure pair of every sweep line, on straight lines in log slew and log load between them
fn between_lines(lines: &[Line], slew_ps: f64, load_ff: f64, figure: &dyn Fn(&Line) -> Result<(f64, f64)>) -> Result<(f64, f64)> {
    let mut xs: Vec<f64> = lines.iter().map(|l| l.slew_ps).collect();
    let mut ys: Vec<f64> = lines.iter().map(|l| l.load_ff).collect();
    xs.sort_by(f64::total_cmp);
    xs.dedup();
    ys.sort_by(f64::total_cmp);
    ys.dedup();
    if xs.len() * ys.len() != lines.len() {
        bail!("{} sweep lines are not a grid of {} slews by {} loads", lines.len(), xs.len(), ys.len());
    }
    let mut first = vec![vec![f64::NAN; ys.len()]; xs.len()];
    let mut second = first.clone();
    for l in lines {
        let i = xs.iter().position(|&x| x == l.slew_ps).unwrap();
        let j = ys.iter().position(|&y| y == l.load_ff).unwrap();
        (first[i][j], second[i][j]) = figure(l)?;
    }
    let ln = |v: &[f64]| -> Vec<f64> { v.iter().map(|x| x.ln()).collect() };
    let (lx, ly) = (ln(&xs), ln(&ys));
    Ok((bilinear(&lx, &ly, &first, slew_ps.ln(), load_ff.ln())?, bilinear(&lx, &ly, &second, slew_ps.ln(), load_ff.ln())?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mis::Sample;
    use crate::mis::select::Pick;

    fn line(shape: &dyn Fn(f64) -> f64) -> Line {
        let skews = [0.0, 0.125, 0.25, 0.375, 0.5, 0.75, 1.0, 2.0];
        let samples = skews.iter().map(|&u| Sample::new(u, 100.0 * u, 20.0, 20.0 + shape(u), 150.0, 150.0 + 0.5 * shape(u))).collect();
        let pick = Pick { delay_ps: 0.0, delay_skew_units: 0.0, transition_ps: 0.0, transition_skew_units: 0.0 };
        Line { slew_ps: 10.0, load_ff: 1.0, unit_ps: 100.0, samples, least: pick, greatest: pick, open_intervals: 0, split_error: None }
    }

    #[test]
    fn a_table_gains_the_sweep_skew_where_the_bound_needs_it() {
        // straight between the table's skews: nothing added
        let straight = line(&|u| -40.0 * (1.0 - u.min(1.0)));
        assert_eq!(table_skews(&[straight], Half::WithOrAfter, 1e9).unwrap(), TABLE_SKEWS.to_vec());
        // a kink of 30 ps at 0.375 units, far past 2 ps: 0.375 is added, and only on the half
        let kink = line(&|u| if (u - 0.375).abs() < 1e-9 { -30.0 } else { 0.0 });
        assert_eq!(table_skews(&[kink.clone()], Half::WithOrAfter, 1e9).unwrap(), vec![0.0, 0.25, 0.375, 0.5, 1.0]);
        let mut before = kink;
        for s in &mut before.samples {
            s.skew_units = -s.skew_units + 0.0;
        }
        before.samples.reverse();
        assert_eq!(table_skews(&[before], Half::WithOrBefore, 1e9).unwrap(), vec![0.0, -0.25, -0.375, -0.5, -1.0]);
        // 1.9 ps off the straight line is within the bound of 2 ps, 2.1 ps is not
        let within = line(&|u| if (u - 0.75).abs() < 1e-9 { 1.9 } else { 0.0 });
        assert_eq!(table_skews(&[within], Half::WithOrAfter, 1e9).unwrap().len(), 4);
        let past = line(&|u| if (u - 0.75).abs() < 1e-9 { 2.1 } else { 0.0 });
        assert_eq!(table_skews(&[past], Half::WithOrAfter, 1e9).unwrap().len(), 5);
        // 1.5 ps off holds the 2 ps delay bound but moves k by 1.5 / 20 = 0.075 where a floor of
        // 20 ps defines k, and 0.9 ps moves it by 0.045
        let k_off = line(&|u| if (u - 0.75).abs() < 1e-9 { 1.5 } else { 0.0 });
        assert_eq!(table_skews(&[k_off.clone()], Half::WithOrAfter, 1e9).unwrap().len(), 4);
        assert_eq!(table_skews(&[k_off], Half::WithOrAfter, 20.0).unwrap(), vec![0.0, 0.25, 0.5, 0.75, 1.0]);
        let k_within = line(&|u| if (u - 0.75).abs() < 1e-9 { 0.9 } else { 0.0 });
        assert_eq!(table_skews(&[k_within], Half::WithOrAfter, 20.0).unwrap().len(), 4);
    }

    #[test]
    fn a_parallel_shape_scales_the_skew_by_its_time_scale() {
        // shift -40 ps at zero falling straight to 0 at 1 unit of 100 ps; transition 150 ps, so
        // the line's scale is sqrt(100 * 150)
        let l = line(&|u| -40.0 * (1.0 - u.min(1.0)));
        let scale = parallel_scale(100.0, 150.0).unwrap();
        assert!((scale - 122.474_487).abs() < 1e-5);
        // a grid point of the same unit and scale reads the line at the same skew
        let (d, _) = shape(&l, 0.5, Relation::Parallel, 100.0, scale).unwrap();
        assert!((d - 0.5).abs() < 1e-12);
        // twice the scale at the grid point halves the line's skew: 0.25 units, ratio 0.75
        let (d, _) = shape(&l, 0.5, Relation::Parallel, 100.0, 2.0 * scale).unwrap();
        assert!((d - 0.75).abs() < 1e-12);
        // past the line's last skew the last shift holds
        let (d, _) = shape(&l, 0.5, Relation::Parallel, 100.0, 0.1 * scale).unwrap();
        assert_eq!(d, 0.0);
        // a series shape is the shift in units, whatever the scale
        let (d, _) = shape(&l, 0.5, Relation::Series, 100.0, 2.0 * scale).unwrap();
        assert!((d + 0.2).abs() < 1e-12);
        assert!(parallel_scale(0.0, 150.0).is_err() && parallel_scale(100.0, -1.0).is_err());
    }

    #[test]
    fn a_line_keeps_its_share_of_the_zero_skew_shift_held_to_0_to_1() {
        // delay shift -40 (1 - u), transition shift half of it: 0.75 kept at 0.25 units
        let l = line(&|u| -40.0 * (1.0 - u.min(1.0)));
        let (d, t) = carried(&l, 0.25).unwrap();
        assert!((d - 0.75).abs() < 1e-12 && (t - 0.75).abs() < 1e-12);
        // between the line's skews 0.5 and 0.75: 0.375 kept at 0.625
        assert!((carried(&l, 0.625).unwrap().0 - 0.375).abs() < 1e-12);
        // a shift that grows past its zero-skew value keeps 1, just past and just within
        let grows = line(&|u| if (u - 0.25).abs() < 1e-9 { -40.4 } else if (u - 0.5).abs() < 1e-9 { -39.6 } else { -40.0 });
        assert_eq!(carried(&grows, 0.25).unwrap().0, 1.0);
        assert!((carried(&grows, 0.5).unwrap().0 - 0.99).abs() < 1e-12);
        // a shift of the other sign keeps none, and one just short of zero keeps a little
        let turns = line(&|u| if (u - 0.25).abs() < 1e-9 { 0.4 } else if (u - 0.5).abs() < 1e-9 { -0.4 } else { -40.0 });
        assert_eq!(carried(&turns, 0.25).unwrap().0, 0.0);
        assert!((carried(&turns, 0.5).unwrap().0 - 0.01).abs() < 1e-12);
        // no shift at zero skew keeps none, where the other figure still keeps its share
        let mut flat = l.clone();
        flat.samples[0].transition_shift_ps = 0.0;
        let (d, t) = carried(&flat, 0.25).unwrap();
        assert!((d - 0.75).abs() < 1e-12 && t == 0.0);
        // on the half before, with delay and transition keeping shares of their own, and in the
        // last interval of the table's skews, between the line's -0.75 and -1 units
        let before = series_line(10.0, 1.0, 10.0, 6.0);
        let (d, t) = carried(&before, -0.25).unwrap();
        assert!((d - 0.75).abs() < 1e-12 && (t - 0.5625).abs() < 1e-12, "{d} {t}");
        let (d, t) = carried(&before, -0.875).unwrap();
        assert!((d - 0.125).abs() < 1e-12 && (t - 0.03125).abs() < 1e-12, "{d} {t}");
        assert!(carried(&before, 0.125).is_err());
        // a skew off the line, or a line without zero skew, fails
        assert!(carried(&l, 2.5).is_err());
        let mut no_zero = l.clone();
        no_zero.samples.remove(0);
        assert!(carried(&no_zero, 0.25).is_err());
    }

    #[test]
    fn a_series_shift_carries_the_bend_of_the_zero_skew_fit_by_hand() {
        // unit 100 ps; the lines give -0.03 units at the skew, the fit 0.04 units on the lines and
        // -7 ps at the point: a bend of 11 ps, three quarters kept, so -3 - 8.25 ps
        assert!((series_shift(-0.03, 0.04, -7.0, 100.0, 0.75) + 11.25).abs() < 1e-12);
        // no bend, or none kept, leaves the shape in units alone
        assert!((series_shift(-0.03, 0.04, 4.0, 100.0, 0.75) + 3.0).abs() < 1e-12);
        assert!((series_shift(-0.03, 0.04, -7.0, 100.0, 0.0) + 3.0).abs() < 1e-12);
    }

    // a series line at a slew and load whose delay shift is -a (1 - |u|) and transition shift
    // b (1 - |u|)^2 on the half before, in ps, at skews 0 to -2 units of 100 ps
    fn series_line(slew: f64, load: f64, a: f64, b: f64) -> Line {
        let skews = [-2.0, -1.0, -0.75, -0.5, -0.25, -0.125, 0.0];
        let fade = |u: f64| (1.0 - u.abs()).max(0.0);
        let samples = skews.iter().map(|&u| Sample::new(u, 100.0 * u, 20.0, 20.0 - a * fade(u), 150.0, 150.0 + b * fade(u) * fade(u))).collect();
        let pick = Pick { delay_ps: 0.0, delay_skew_units: 0.0, transition_ps: 0.0, transition_skew_units: 0.0 };
        Line { slew_ps: slew, load_ff: load, unit_ps: 100.0, samples, least: pick, greatest: pick, open_intervals: 0, split_error: None }
    }

    #[test]
    fn series_shifts_between_lines_and_on_a_line_by_hand() {
        let slews = [10.0, 100.0, 1000.0];
        let loads = [1.0, 10.0, 100.0];
        let mut lines = Vec::new();
        for (i, &s) in slews.iter().enumerate() {
            for (j, &c) in loads.iter().enumerate() {
                lines.push(series_line(s, c, 10.0 + 4.0 * i as f64 + j as f64, 6.0 + i as f64 + 3.0 * j as f64));
            }
        }
        // the fit on each line in units: 0.1 + 0.01 i + 0.02 j (delay), -0.05 - 0.01 i j (transition)
        let on_line = |l: &Line| -> Result<(f64, f64)> {
            let i = slews.iter().position(|&s| s == l.slew_ps).unwrap() as f64;
            let j = loads.iter().position(|&c| c == l.load_ff).unwrap() as f64;
            Ok((0.1 + 0.01 * i + 0.02 * j, -0.05 - 0.01 * i * j))
        };
        // halfway in log between the first two slews and loads, at -0.25 units, unit 200 ps,
        // fitted zero-skew shifts -30 and 12 ps
        let (x, y) = (10f64.powf(1.5), 10f64.powf(0.5));
        let (delay, transition) = series_shifts(&lines, -0.25, x, y, 200.0, (-30.0, 12.0), &on_line).unwrap();
        // the four corner lines: a = 10, 11, 14, 15 and b = 6, 9, 7, 10, so a = 12.5 and b = 8
        // between them; at -0.25 units the delay shift is -0.75 a, the transition 0.5625 b
        let shape = (-0.75 * 12.5 / 100.0, 0.5625 * 8.0 / 100.0);
        // the fit on the lines between them: 0.115 and -0.0525 units, the lines keep 0.75 and 0.5625
        let expected_delay = shape.0 * 200.0 + (-30.0 - 0.115 * 200.0) * 0.75;
        let expected_transition = shape.1 * 200.0 + (12.0 + 0.0525 * 200.0) * 0.5625;
        assert!((delay - expected_delay).abs() < 1e-9, "{delay} against {expected_delay}");
        assert!((transition - expected_transition).abs() < 1e-9, "{transition} against {expected_transition}");
        // on the heaviest, slowest line in the last intervals, where the fit's own values give no
        // bend, the lines' shape stands: -0.75 a and 0.5625 b of a = 20, b = 14
        let (delay, transition) = series_shifts(&lines, -0.25, 1000.0, 100.0, 100.0, (0.16 * 100.0, -0.09 * 100.0), &on_line).unwrap();
        assert!((delay + 0.75 * 20.0).abs() < 1e-9 && (transition - 0.5625 * 14.0).abs() < 1e-9, "{delay} {transition}");
        // a point off the lines fails
        assert!(series_shifts(&lines, -0.25, 5.0, 10.0, 100.0, (0.0, 0.0), &on_line).is_err());
    }

    #[test]
    fn the_kept_share_between_lines_off_the_grid_in_both_axes_and_in_the_last_interval() {
        // nine lines at 10, 100 and 1000 ps and 1, 10 and 100 fF, each keeping a share of its own
        // at 0.5 units: shift -40 at zero and -40 share at 0.5
        let slews = [10.0, 100.0, 1000.0];
        let loads = [1.0, 10.0, 100.0];
        let share = |i: usize, j: usize| 0.1 + 0.2 * i as f64 + 0.05 * j as f64 + 0.01 * (i * j) as f64;
        // the transition keeps a share of its own, rising in load faster than in slew
        let transition_share = |i: usize, j: usize| 0.9 - 0.1 * i as f64 - 0.25 * j as f64 + 0.02 * (i * j) as f64;
        let mut lines = Vec::new();
        for (i, &s) in slews.iter().enumerate() {
            for (j, &c) in loads.iter().enumerate() {
                let kept = share(i, j);
                let mut l = line(&move |u| if u == 0.0 { -40.0 } else if (u - 0.5).abs() < 1e-9 { -40.0 * kept } else { 0.0 });
                (l.slew_ps, l.load_ff) = (s, c);
                for x in l.samples.iter_mut().filter(|x| x.skew_units == 0.5) {
                    x.transition_shift_ps = -20.0 * transition_share(i, j);
                }
                lines.push(l);
            }
        }
        // a log quarter into the first slew interval and three quarters into the last load one
        let (x, y) = (10.0 * 10f64.powf(0.25), 10.0 * 10f64.powf(0.75));
        let corners = |f: &dyn Fn(usize, usize) -> f64| 0.75 * 0.25 * f(0, 1) + 0.25 * 0.25 * f(1, 1) + 0.75 * 0.75 * f(0, 2) + 0.25 * 0.75 * f(1, 2);
        let (expected, expected_transition) = (corners(&share), corners(&transition_share));
        let (d, t) = carried_at(&lines, 0.5, x, y).unwrap();
        assert!((d - expected).abs() < 1e-12, "{d} against {expected}");
        assert!((t - expected_transition).abs() < 1e-12, "{t} against {expected_transition}");
        // the last interval of both axes, at its far corner and inside it
        assert!((carried_at(&lines, 0.5, 1000.0, 100.0).unwrap().0 - share(2, 2)).abs() < 1e-12);
        let inside = 0.5 * 0.5 * (share(1, 1) + share(2, 1) + share(1, 2) + share(2, 2));
        assert!((carried_at(&lines, 0.5, 100.0 * 10f64.sqrt(), 10.0 * 10f64.sqrt()).unwrap().0 - inside).abs() < 1e-12);
        // outside the lines, or lines that are not a grid, fail
        assert!(carried_at(&lines, 0.5, 1100.0, 10.0).is_err());
        assert!(carried_at(&lines[..8], 0.5, 100.0, 10.0).is_err());
    }

    // d_single, the single transition, one delay shift and one transition shift
    fn figures(ds: f64, ts: f64, dd: f64, dt: f64) -> Vec<f64> {
        vec![ds, ts, dd, dt]
    }

    #[test]
    fn interpolation_departs_just_past_each_share_of_a_bound() {
        // d_MIS 100 ps: half of its 5 ps bound is 2.5 ps
        let exact = figures(60.0, 80.0, 40.0, 0.0);
        let within = figures(60.0, 80.0, 42.49, 0.0);
        let past = figures(60.0, 80.0, 42.51, 0.0);
        assert!(!departs(&within, &within, 0.5, &exact, 1, 1e9));
        assert!(departs(&past, &past, 0.5, &exact, 1, 1e9));
        // the transition, 80 ps, bound 4 ps: half is 2 ps
        assert!(!departs(&figures(60.0, 81.99, 40.0, 0.0), &figures(60.0, 81.99, 40.0, 0.0), 0.5, &exact, 1, 1e9));
        assert!(departs(&figures(60.0, 82.01, 40.0, 0.0), &figures(60.0, 82.01, 40.0, 0.0), 0.5, &exact, 1, 1e9));
        // k = 100 / 60 above a 20 ps floor: half of 0.05 is 0.025, so d_MIS within 1.5 ps holds
        // the delay bound but 1.6 ps moves k by 0.0267
        let k_past = figures(60.0, 80.0, 41.6, 0.0);
        assert!(!departs(&k_past, &k_past, 0.5, &exact, 1, 1e9));
        assert!(departs(&k_past, &k_past, 0.5, &exact, 1, 20.0));
        let k_within = figures(60.0, 80.0, 41.4, 0.0);
        assert!(!departs(&k_within, &k_within, 0.5, &exact, 1, 20.0));
        // the two ends in either order, one at each side of the exact value
        let (low, high) = (figures(60.0, 80.0, 36.0, 0.0), figures(60.0, 80.0, 50.0, 0.0));
        assert!(departs(&low, &high, 0.5, &exact, 1, 1e9) && departs(&high, &low, 0.5, &exact, 1, 1e9));
        assert!(!departs(&low, &high, 4.0 / 14.0, &exact, 1, 1e9) && !departs(&high, &low, 10.0 / 14.0, &exact, 1, 1e9));
    }

    #[test]
    fn insertion_splits_where_the_figures_bend_and_stops_at_its_cap() {
        let slews = [10.0, 100.0, 1000.0];
        let loads = [1.0, 10.0, 100.0];
        let straight = |s: f64, c: f64| -> Result<Vec<f64>> { Ok(figures(10.0 + 0.1 * s + 2.0 * c, 30.0 + 0.2 * s + 3.0 * c, -5.0, 0.0)) };
        let grid = insert(&straight, &slews, &loads, 1, 1e9).unwrap();
        assert_eq!((grid.slews.len(), grid.loads.len(), grid.capped), (3, 3, false));
        // a bend in load only: points go into the load axis, none into the slew axis
        let bent = |s: f64, c: f64| -> Result<Vec<f64>> { Ok(figures(10.0 + 0.1 * s + 0.05 * c * c, 30.0, -5.0, 0.0)) };
        let grid = insert(&bent, &slews, &loads, 1, 1e9).unwrap();
        assert_eq!(grid.slews.len(), 3);
        assert!(grid.loads.len() > 3 && !grid.capped);
        // a step that no straight line follows fills the axis to the cap
        let step = |_: f64, c: f64| -> Result<Vec<f64>> { Ok(figures(if c < 5.0 { 10.0 } else { 500.0 }, 30.0, 0.0, 0.0)) };
        let grid = insert(&step, &slews, &loads, 1, 1e9).unwrap();
        assert!(grid.capped);
        assert!(grid.loads.len() <= MOST_INDEX_POINTS);
        // a figure that cannot be evaluated fails
        let failing = |_: f64, _: f64| -> Result<Vec<f64>> { bail!("no model") };
        assert!(insert(&failing, &slews, &loads, 1, 1e9).is_err());
    }

    #[test]
    fn bilinear_off_the_grid_in_both_axes_and_in_the_last_interval() {
        let xs = [1.0, 2.0, 4.0];
        let ys = [10.0, 20.0, 40.0];
        // corners all differ: z = 3x + 0.5y + 0.1xy
        let f = |x: f64, y: f64| 3.0 * x + 0.5 * y + 0.1 * x * y;
        let z: Vec<Vec<f64>> = xs.iter().map(|&x| ys.iter().map(|&y| f(x, y)).collect()).collect();
        // bilinear in each cell is exact for this form
        for (x, y) in [(1.5, 15.0), (3.0, 30.0), (4.0, 40.0), (1.0, 10.0), (3.9, 12.0)] {
            assert!((bilinear(&xs, &ys, &z, x, y).unwrap() - f(x, y)).abs() < 1e-12, "{x} {y}");
        }
        assert!(bilinear(&xs, &ys, &z, 4.1, 20.0).is_err());
        assert!(bilinear(&xs, &ys, &z, 2.0, 9.9).is_err());
        let mut bad = z.clone();
        bad[2][2] = f64::NAN;
        assert!(bilinear(&xs, &ys, &bad, 3.0, 30.0).is_err());
        assert!(bilinear(&xs, &ys, &z, 3.0, 30.0).is_ok());
    }
}
