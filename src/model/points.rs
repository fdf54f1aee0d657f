use crate::kit::cells::{Edge, Sense};
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::Path;

pub const SEED: u64 = 0x5eed_2026;
pub const OFF_GRID_POINTS: usize = 3;

// splitmix64: a fixed, portable sequence
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64, label: &str) -> Self {
        let mut h: u64 = 0xcbf2_9ce4_8422_2325;
        for b in label.bytes() {
            h ^= u64::from(b);
            h = h.wrapping_mul(0x100_0000_01b3);
        }
        Draw(seed ^ h)
    }

    pub fn next_unit(&mut self) -> f64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        (z >> 11) as f64 / (1u64 << 53) as f64
    }

    // log-uniform inside the grid, away from its index lines
    pub fn off_grid(&mut self, axis: &[f64]) -> f64 {
        loop {
            let lo = axis[0].ln();
            let hi = axis[axis.len() - 1].ln();
            let v = (lo + (hi - lo) * self.next_unit()).exp();
            if axis.iter().all(|a| (v / a).ln().abs() > 0.05) {
                return v;
            }
        }
    }
}

// the kit's index points and the log midpoints between them
pub fn lattice_axis(axis: &[f64]) -> Vec<f64> {
    let mut out = Vec::new();
    for (i, v) in axis.iter().enumerate() {
        out.push(*v);
        if let Some(next) = axis.get(i + 1) {
            out.push((v * next).sqrt());
        }
    }
    out
}

pub fn lattice(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let loads = lattice_axis(loads);
    lattice_axis(slews).into_iter().flat_map(|s| loads.iter().map(move |&c| (s, c))).collect()
}

// the two log third points of every interval, where halving an interval never lands
pub fn third_axis(axis: &[f64]) -> Result<Vec<f64>> {
    if axis.len() < 2 {
        bail!("an axis of {} points has no interval", axis.len());
    }
    if let Some(k) = axis.iter().position(|v| !(v.is_finite() && *v > 0.0)) {
        bail!("axis point {k} is {}, a positive number is needed", axis[k]);
    }
    if let Some(k) = axis.windows(2).position(|pair| pair[0] >= pair[1]) {
        bail!("axis is not increasing at points {k} and {} ({} then {})", k + 1, axis[k], axis[k + 1]);
    }
    let mut out = Vec::new();
    for pair in axis.windows(2) {
        let step = (pair[1] / pair[0]).cbrt();
        out.push(pair[0] * step);
        out.push(pair[0] * step * step);
    }
    Ok(out)
}

pub fn thirds(slews: &[f64], loads: &[f64]) -> Result<Vec<(f64, f64)>> {
    let loads = third_axis(loads).context("load axis")?;
    let slews = third_axis(slews).context("slew axis")?;
    Ok(slews.into_iter().flat_map(|s| loads.iter().map(move |&c| (s, c))).collect())
}

// the third points along the grid's four outer lines, where a slow input into a light load sits
pub fn outer_thirds(slews: &[f64], loads: &[f64]) -> Result<Vec<(f64, f64)>> {
    let load_thirds = third_axis(loads).context("load axis")?;
    let slew_thirds = third_axis(slews).context("slew axis")?;
    let (first_slew, last_slew) = (slews[0], slews[slews.len() - 1]);
    let (first_load, last_load) = (loads[0], loads[loads.len() - 1]);
    let mut out = Vec::new();
    for s in [first_slew, last_slew] {
        out.extend(load_thirds.iter().map(|&c| (s, c)));
    }
    for c in [first_load, last_load] {
        out.extend(slew_thirds.iter().map(|&s| (s, c)));
    }
    Ok(out)
}

// one value, whatever the unit round trip of a model file did to it
pub fn same_value(a: f64, b: f64) -> bool {
    (a / b).ln().abs() < 1e-6
}

pub fn same(a: (f64, f64), b: (f64, f64)) -> bool {
    same_value(a.0, b.0) && same_value(a.1, b.1)
}

// a point as a model file keeps it, in ps to 1e-4 and fF to 1e-6, and back; a point taken
// through both reads back from the file exactly
pub fn stored(p: (f64, f64)) -> [f64; 2] {
    [(p.0 * 1e16).round() / 1e4, (p.1 * 1e21).round() / 1e6]
}

pub fn from_stored(q: [f64; 2]) -> (f64, f64) {
    (q[0] * 1e-12, q[1] * 1e-15)
}

// points the fit never takes: the kit grid outside the initial set, and the fixed cases
pub fn reserved(slews: &[f64], loads: &[f64], training: &[(usize, usize)], fixed: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut out = Vec::new();
    for (i, &s) in slews.iter().enumerate() {
        for (j, &c) in loads.iter().enumerate() {
            if !training.contains(&(i, j)) {
                out.push((s, c));
            }
        }
    }
    out.extend_from_slice(fixed);
    out
}

pub const FIXED_CASES: &str = "tests/cases/validation/fixed.toml";

// a validation point kept for good, with the value this project's own run gave there
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FixedCase {
    pub cell: String,
    pub pin: String,
    pub sense: Sense,
    pub table: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub ngspice_ps: f64,
    pub source: String,
}

impl FixedCase {
    pub fn point(&self) -> (f64, f64) {
        (self.slew_ps * 1e-12, self.load_ff * 1e-15)
    }

    pub fn edge(&self) -> Edge {
        if self.table.contains("rise") { Edge::Rise } else { Edge::Fall }
    }

    pub fn is_delay(&self) -> bool {
        self.table.starts_with("cell_")
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    case: Vec<FixedCase>,
}

pub fn read_fixed(path: &Path) -> Result<Vec<FixedCase>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_fixed(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_fixed(text: &str) -> Result<Vec<FixedCase>> {
    let file: CaseFile = toml::from_str(text).map_err(|e| anyhow!("{e}"))?;
    for (k, case) in file.case.iter().enumerate() {
        if !["cell_rise", "cell_fall", "rise_transition", "fall_transition"].contains(&case.table.as_str()) {
            bail!("case {}: table '{}' is not a delay or transition table", k + 1, case.table);
        }
        if !(case.slew_ps > 0.0 && case.load_ff > 0.0 && case.slew_ps.is_finite() && case.load_ff.is_finite()) {
            bail!("case {}: slew {} ps and load {} fF must be positive", k + 1, case.slew_ps, case.load_ff);
        }
        if !case.ngspice_ps.is_finite() {
            bail!("case {}: ngspice_ps is not a number", k + 1);
        }
        if case.cell.starts_with(crate::kit::CELL_PREFIX) || case.cell.is_empty() {
            bail!("case {}: cell '{}' must be named without the {} prefix", k + 1, case.cell, crate::kit::CELL_PREFIX);
        }
    }
    Ok(file.case)
}

// every case of the cell must name one of its arcs
pub fn check_cases(cases: &[FixedCase], cell: &str, arcs: &[(String, Sense)]) -> Result<()> {
    for case in cases.iter().filter(|c| c.cell == cell) {
        if !arcs.iter().any(|(pin, sense)| *pin == case.pin && *sense == case.sense) {
            bail!("{FIXED_CASES}: a case of {cell} names {} {:?}, which the cell has no arc for", case.pin, case.sense);
        }
    }
    Ok(())
}

pub fn fixed_points(cases: &[FixedCase], cell: &str, pin: &str, sense: Sense) -> Vec<(f64, f64)> {
    cases.iter().filter(|c| c.cell == cell && c.pin == pin && c.sense == sense).map(FixedCase::point).collect()
}

// validation points of one arc: the third points of the kit grid, the off-grid draws of the arc
// and the fixed cases, none of them a point that a side state's fit took
pub fn validation_points(label: &str, slews: &[f64], loads: &[f64], fit: &[(f64, f64)], fixed: &[(f64, f64)]) -> Result<Vec<(f64, f64)>> {
    let mut points = thirds(slews, loads).with_context(|| format!("{label}: validation points"))?;
    points.extend(outer_thirds(slews, loads).with_context(|| format!("{label}: validation points"))?);
    let mut draw = Draw::new(SEED, label);
    for _ in 0..OFF_GRID_POINTS {
        let s = draw.off_grid(slews);
        let c = draw.off_grid(loads);
        points.push((s, c));
    }
    for &p in fixed {
        if !points.iter().any(|&q| same(p, q)) {
            points.push(p);
        }
    }
    check_unseen(label, &points, fit)?;
    Ok(points)
}

pub fn check_unseen(label: &str, points: &[(f64, f64)], fit: &[(f64, f64)]) -> Result<()> {
    for &p in points {
        if fit.iter().any(|&f| same(f, p)) {
            bail!("{label}: validation point {:.2} ps, {:.3} fF is also a point of the fit", p.0 * 1e12, p.1 * 1e15);
        }
    }
    Ok(())
}

// which lattice points a probe takes before the farthest-point rule
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ProbeOrder {
    // the slowest row between its loads first
    SlowestRow,
    // the lightest column between its slews, slow half first, then the slowest row
    LightColumn,
    // the farthest lattice point from every measured one, from the start
    Farthest,
    // the lightest column's slow half, then the farthest point
    ColumnFarthest,
}

impl ProbeOrder {
    pub const ALL: [ProbeOrder; 4] = [ProbeOrder::SlowestRow, ProbeOrder::LightColumn, ProbeOrder::Farthest, ProbeOrder::ColumnFarthest];

    pub fn name(self) -> &'static str {
        match self {
            ProbeOrder::SlowestRow => "slowest row",
            ProbeOrder::LightColumn => "light column",
            ProbeOrder::Farthest => "farthest",
            ProbeOrder::ColumnFarthest => "column, farthest",
        }
    }
}

// probe candidates are the lattice points; the least certain is taken as the one farthest from every measured point
pub fn next_probe(slews: &[f64], loads: &[f64], measured: &[(f64, f64)], reserved: &[(f64, f64)]) -> Option<(f64, f64)> {
    next_probe_in(ProbeOrder::SlowestRow, slews, loads, measured, reserved)
}

pub fn next_probe_in(order: ProbeOrder, slews: &[f64], loads: &[f64], measured: &[(f64, f64)], reserved: &[(f64, f64)]) -> Option<(f64, f64)> {
    let (ls, lc) = ((slews[slews.len() - 1] / slews[0]).ln(), (loads[loads.len() - 1] / loads[0]).ln());
    let unit = |s: f64, c: f64| ((s / slews[0]).ln() / ls, (c / loads[0]).ln() / lc);
    let near = |a: (f64, f64), b: (f64, f64)| (a.0 - b.0).hypot(a.1 - b.1) < 1e-6;
    let taken: Vec<(f64, f64)> = measured.iter().map(|&(s, c)| unit(s, c)).collect();
    let excluded: Vec<(f64, f64)> = reserved.iter().map(|&(s, c)| unit(s, c)).collect();
    let farthest = |candidates: &[(f64, f64)]| -> Option<(f64, f64)> {
        let mut best: Option<((f64, f64), f64)> = None;
        for &(s, c) in candidates {
            let u = unit(s, c);
            if taken.iter().chain(&excluded).any(|&t| near(t, u)) {
                continue;
            }
            let gap = taken.iter().map(|t| (t.0 - u.0).hypot(t.1 - u.1)).fold(f64::INFINITY, f64::min);
            if best.is_none_or(|b| gap > b.1) {
                best = Some(((s, c), gap));
            }
        }
        best.map(|b| b.0)
    };
    // a slow input into a light load is where the forms are weakest
    let slowest = slews[slews.len() - 1];
    let row: Vec<(f64, f64)> = loads.windows(2).map(|w| (slowest, (w[0] * w[1]).sqrt())).collect();
    let half = slews.len() / 2;
    let column: Vec<(f64, f64)> = slews[half..].windows(2).map(|w| ((w[0] * w[1]).sqrt(), loads[0])).collect();
    let all: Vec<(f64, f64)> = lattice(slews, loads);
    match order {
        ProbeOrder::SlowestRow => farthest(&row).or_else(|| farthest(&all)),
        ProbeOrder::LightColumn => farthest(&column).or_else(|| farthest(&row)).or_else(|| farthest(&all)),
        ProbeOrder::Farthest => farthest(&all),
        ProbeOrder::ColumnFarthest => farthest(&column).or_else(|| farthest(&all)),
    }
}

#[cfg(test)]
mod probe_tests {
    use super::*;

    const SLEWS: [f64; 3] = [1e-11, 1e-10, 1e-9];
    const LOADS: [f64; 3] = [1e-15, 1e-14, 1e-13];

    fn root(a: f64, b: f64) -> f64 {
        (a * b).sqrt()
    }

    #[test]
    fn slowest_row_between_loads_comes_first() {
        let first = next_probe(&SLEWS, &LOADS, &[(1e-11, 1e-15)], &[]).unwrap();
        assert_eq!(first, (1e-9, root(1e-14, 1e-13)));
        let second = next_probe(&SLEWS, &LOADS, &[(1e-11, 1e-15), first], &[]).unwrap();
        assert_eq!(second, (1e-9, root(1e-15, 1e-14)));
    }

    #[test]
    fn farthest_candidate_in_both_orders() {
        let (slews, loads) = ([1e-11, 1e-9], [1e-15, 1e-13]);
        let row = (1e-9, root(1e-15, 1e-13));
        assert_eq!(next_probe(&slews, &loads, &[row, (1e-11, 1e-15)], &[]), Some((1e-11, 1e-13)));
        assert_eq!(next_probe(&slews, &loads, &[row, (1e-11, 1e-13)], &[]), Some((1e-11, 1e-15)));
    }

    #[test]
    fn a_validation_point_is_never_offered() {
        let row = [(1e-9, root(1e-15, 1e-14)), (1e-9, root(1e-14, 1e-13))];
        assert_eq!(next_probe(&SLEWS, &LOADS, &[(1e-11, 1e-15)], &row), Some((1e-9, 1e-13)));
        let probe = next_probe(&SLEWS, &LOADS, &[row[0], row[1], (1e-11, 1e-15)], &[(1e-9, 1e-13)]).unwrap();
        assert_ne!(probe, (1e-9, 1e-13));
    }

    #[test]
    fn light_column_then_slowest_row() {
        let slews = [1e-11, 2e-11, 5e-11, 1e-10, 3e-10, 6e-10, 1.5e-9];
        let loads = [5e-16, 1.4e-15, 4e-15, 1.1e-14, 3.2e-14, 9e-14, 2.6e-13];
        let column: Vec<(f64, f64)> = slews[3..].windows(2).map(|w| (root(w[0], w[1]), loads[0])).collect();
        let mut taken = vec![(slews[0], loads[0]), (slews[6], loads[0])];
        for _ in 0..column.len() {
            let p = next_probe_in(ProbeOrder::LightColumn, &slews, &loads, &taken, &[]).unwrap();
            assert!(column.iter().any(|&q| same(p, q)), "{p:?} is not on the light column's slow half");
            taken.push(p);
        }
        let row: Vec<(f64, f64)> = loads.windows(2).map(|w| (slews[6], root(w[0], w[1]))).collect();
        let p = next_probe_in(ProbeOrder::LightColumn, &slews, &loads, &taken, &[]).unwrap();
        assert!(row.iter().any(|&q| same(p, q)), "{p:?} is not on the slowest row");
        // the farthest order ignores the column, and column-then-farthest goes to the farthest point after it
        let first = next_probe_in(ProbeOrder::Farthest, &slews, &loads, &taken[..2], &[]).unwrap();
        assert!(!column.iter().any(|&q| same(first, q)));
        let after = next_probe_in(ProbeOrder::ColumnFarthest, &slews, &loads, &taken, &[]);
        assert_eq!(after, next_probe_in(ProbeOrder::Farthest, &slews, &loads, &taken, &[]));
        // a reserved column point is passed over
        let next = next_probe_in(ProbeOrder::LightColumn, &slews, &loads, &taken[..2], &column[..2]).unwrap();
        assert!(same(next, column[2]), "{next:?}");
    }

    #[test]
    fn a_stored_point_reads_back_exactly() {
        let mut draw = Draw::new(SEED, "nokit");
        for _ in 0..10_000 {
            let p = from_stored(stored((draw.off_grid(&SLEWS), draw.off_grid(&LOADS))));
            assert_eq!(from_stored(stored(p)), p);
            assert_eq!(stored(from_stored(stored(p))), stored(p));
        }
        let p = from_stored(stored((9.27e-11, 5e-16)));
        assert!((p.0 - 9.27e-11).abs() < 1e-16 && (p.1 - 5e-16).abs() < 1e-21, "{p:?}");
    }

    #[test]
    fn candidates_run_out_by_count() {
        let mut taken = vec![(1e-11, 1e-15)];
        while let Some(p) = next_probe(&SLEWS, &LOADS, &taken, &[]) {
            assert!(!taken.contains(&p));
            taken.push(p);
        }
        assert_eq!(taken.len(), 25);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 7] = [1e-11, 2e-11, 5e-11, 1e-10, 3e-10, 6e-10, 1.5e-9];
    const LOADS: [f64; 7] = [5e-16, 1.4e-15, 4e-15, 1.1e-14, 3.2e-14, 9e-14, 2.6e-13];

    const CASE: &str = r#"
[[case]]
cell = "nand3_2"
pin = "A"
sense = "negative_unate"
table = "rise_transition"
slew_ps = 528.1279
load_ff = 32.3341
ngspice_ps = 233.9527
source = "review lattice"
"#;

    #[test]
    fn lattice_holds_grid_and_midpoints() {
        let axis = lattice_axis(&[1.0, 4.0, 16.0]);
        assert_eq!(axis, vec![1.0, 2.0, 4.0, 8.0, 16.0]);
        assert_eq!(lattice(&SLEWS, &LOADS).len(), 13 * 13);
    }

    #[test]
    fn validation_takes_the_third_points() {
        let training = crate::model::training_indices(&SLEWS, &LOADS, 2);
        let fit: Vec<(f64, f64)> = training.iter().map(|&(i, j)| (SLEWS[i], LOADS[j])).collect();
        let points = validation_points("nand3_2/A", &SLEWS, &LOADS, &fit, &[]).unwrap();
        assert_eq!(points.len(), 12 * 12 + 4 * 12 + OFF_GRID_POINTS);
        let lattice = lattice(&SLEWS, &LOADS);
        for p in &points {
            assert!(!lattice.iter().any(|&q| same(*p, q)), "{p:?} is a lattice point");
        }
        assert_eq!(points, validation_points("nand3_2/A", &SLEWS, &LOADS, &fit, &[]).unwrap());
    }

    #[test]
    fn third_points_of_unequal_intervals_in_both_orders() {
        let close = |got: Vec<f64>, want: [f64; 4]| got.len() == 4 && got.iter().zip(want).all(|(a, b)| (a - b).abs() < 1e-12 * b);
        assert!(close(third_axis(&[1.0, 8.0, 27.0]).unwrap(), [2.0, 4.0, 12.0, 18.0]));
        assert!(close(third_axis(&[1.0, 3.375, 27.0]).unwrap(), [1.5, 2.25, 6.75, 13.5]));
        let both = thirds(&[1.0, 8.0], &[1.0, 3.375, 27.0]).unwrap();
        assert_eq!(both.len(), 2 * 4);
        assert!(same(both[0], (2.0, 1.5)) && same(both[7], (4.0, 13.5)));
    }

    #[test]
    fn outer_thirds_lie_on_the_four_outer_lines() {
        let outer = outer_thirds(&[1.0, 8.0, 27.0], &[1.0, 3.375, 27.0]).unwrap();
        assert_eq!(outer.len(), 16);
        assert!(same(outer[0], (1.0, 1.5)) && same(outer[7], (27.0, 13.5)));
        assert!(same(outer[8], (2.0, 1.0)) && same(outer[15], (18.0, 27.0)));
        assert!(outer_thirds(&[1.0], &[1.0, 2.0]).is_err());
        assert!(outer_thirds(&[1.0, 2.0], &[2.0, 1.0]).is_err());
    }

    #[test]
    fn a_garbled_axis_has_no_third_points() {
        for axis in [&[][..], &[1.0], &[1.0, 4.0, 2.0], &[1.0, 1.0, 4.0], &[1.0, f64::NAN, 4.0], &[0.0, 1.0], &[-1.0, 1.0], &[1.0, f64::INFINITY]] {
            assert!(third_axis(axis).is_err(), "{axis:?}");
        }
        let unsorted = [SLEWS[1], SLEWS[0], SLEWS[2]];
        let e = validation_points("inv_8/A", &unsorted, &LOADS, &[], &[]).unwrap_err();
        assert!(format!("{e:#}").contains("slew axis"), "{e:#}");
        assert!(validation_points("inv_8/A", &SLEWS, &LOADS[..1], &[], &[]).is_err());
        assert!(validation_points("inv_8/A", &SLEWS, &[LOADS[0], f64::NAN], &[], &[]).is_err());
    }

    #[test]
    fn a_fixed_case_joins_once() {
        let on_third = thirds(&SLEWS, &LOADS).unwrap()[17];
        let off = (4.3e-10, 4.6e-14);
        let points = validation_points("inv_8/A", &SLEWS, &LOADS, &[], &[on_third, off]).unwrap();
        assert_eq!(points.len(), 144 + 48 + OFF_GRID_POINTS + 1);
        assert_eq!(points.iter().filter(|&&p| same(p, on_third)).count(), 1);
        assert!(points.contains(&off));
    }

    #[test]
    fn a_validation_point_that_the_fit_took_fails() {
        let probe = (SLEWS[6], (LOADS[0] * LOADS[1]).sqrt());
        assert!(check_unseen("inv_8/A", &[probe], &[(SLEWS[0], LOADS[0])]).is_ok());
        let e = check_unseen("inv_8/A", &[probe], &[(SLEWS[0], LOADS[0]), probe]).unwrap_err().to_string();
        assert!(e.contains("also a point of the fit"), "{e}");
        // a fit that took a third point
        let third = thirds(&SLEWS, &LOADS).unwrap()[30];
        assert!(validation_points("inv_8/A", &SLEWS, &LOADS, &[(SLEWS[0], LOADS[0]), third], &[]).is_err());
        // a fixed case on a training point
        let e = validation_points("inv_8/A", &SLEWS, &LOADS, &[(SLEWS[2], LOADS[0])], &[(SLEWS[2], LOADS[0])]).unwrap_err();
        assert!(e.to_string().contains("also a point of the fit"), "{e}");
        // a model file keeps picoseconds and femtofarads, so the round trip must still match
        let round = (SLEWS[2] * 1e12 * 1e-12, LOADS[0] * 1e15 * 1e-15);
        assert!(check_unseen("inv_8/A", &[round], &[(SLEWS[2], LOADS[0])]).is_err());
        // one in a million in log is the same point, two in a million is not, on either axis
        for (a, b) in [((1.0 + 5e-7, 1.0), (1.0, 1.0)), ((1.0, 1.0 + 5e-7), (1.0, 1.0))] {
            assert!(same(a, b) && same(b, a));
        }
        for (a, b) in [((1.0 + 2e-6, 1.0), (1.0, 1.0)), ((1.0, 1.0 + 2e-6), (1.0, 1.0))] {
            assert!(!same(a, b) && !same(b, a));
        }
    }

    #[test]
    fn reserved_points_are_never_probed() {
        let training = crate::model::training_indices(&SLEWS, &LOADS, 2);
        let fixed = [(SLEWS[6], (LOADS[0] * LOADS[1]).sqrt())];
        let reserved = reserved(&SLEWS, &LOADS, &training, &fixed);
        assert_eq!(reserved.len(), 49 - training.len() + 1);
        let mut taken: Vec<(f64, f64)> = training.iter().map(|&(i, j)| (SLEWS[i], LOADS[j])).collect();
        while let Some(p) = next_probe(&SLEWS, &LOADS, &taken, &reserved) {
            assert!(!reserved.iter().any(|&r| same(r, p)));
            taken.push(p);
        }
        assert_eq!(taken.len(), 169 - reserved.len());
    }

    #[test]
    fn fixed_cases_parse() {
        let cases = parse_fixed(CASE).unwrap();
        assert_eq!(cases.len(), 1);
        assert_eq!(cases[0].edge(), Edge::Rise);
        assert!(!cases[0].is_delay());
        assert_eq!(fixed_points(&cases, "nand3_2", "A", Sense::Negative).len(), 1);
        assert!(fixed_points(&cases, "nand3_2", "B", Sense::Negative).is_empty());
    }

    #[test]
    fn a_case_must_name_an_arc_of_its_cell() {
        let cases = parse_fixed(CASE).unwrap();
        let arcs = vec![("A".to_string(), Sense::Negative), ("B".to_string(), Sense::Negative)];
        check_cases(&cases, "nand3_2", &arcs).unwrap();
        check_cases(&cases, "inv_8", &[]).unwrap();
        let e = check_cases(&cases, "nand3_2", &arcs[1..]).unwrap_err().to_string();
        assert!(e.contains("names A Negative"), "{e}");
        assert!(check_cases(&cases, "nand3_2", &[("A".to_string(), Sense::Positive)]).is_err());
    }

    #[test]
    fn garbled_fixed_cases_fail() {
        assert!(parse_fixed(&CASE.replace("rise_transition", "rise_slew")).is_err());
        assert!(parse_fixed(&CASE.replace("load_ff = 32.3341", "load_ff = -1.0")).is_err());
        assert!(parse_fixed(&CASE.replace("ngspice_ps = 233.9527\n", "")).is_err());
        assert!(parse_fixed(&CASE.replace("ngspice_ps = 233.9527", "ngspice_ps = nan")).is_err());
        assert!(parse_fixed(&CASE.replace("[[case]]", "[[cases]]")).is_err());
        assert!(parse_fixed(&CASE.replace("cell = \"nand3_2\"", "cell = \"sky130_fd_sc_hd__nand3_2\"")).is_err());
        assert!(read_fixed(Path::new("tests/cases/validation/no_such_file.toml")).is_err());
        assert!(read_fixed(Path::new(FIXED_CASES)).unwrap().len() >= 5);
    }
}
