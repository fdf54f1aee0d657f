use crate::kit::cells::{Cell, Edge};
use crate::kit::config::{Config, edge_name};
use crate::kit::pending::Pending;
use crate::mis::deck::{self, Run};
use crate::mis::select;
use crate::mis::table::{Factor, FactorTable, TABLE_SKEWS, bilinear};
use crate::mis::zero::{CellZero, K_BOUND};
use crate::mis::{CellSweep, Class, K_STEP_LIMIT, k_factor, lines_window};
use crate::model::fit::error_ratio;
use crate::model::points;
use crate::runs::decks::{self, Deck};
use crate::runs::session::Session;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// skews of the replay in units of d_single + s on the arc's half: the table's and two between
pub const REPLAY_SKEWS: [f64; 5] = [0.0, 0.375, 0.5, 0.75, 1.0];
// the light load of the slowest slew's replay point, since the lightest grid load at the slowest
// slew is a training point of every zero-skew arc, and the light load of the replay point
// between grid slews
pub const LIGHT_REPLAY_FF: f64 = 0.707;
pub const OFF_GRID_REPLAY_FF: f64 = 0.6;
const TABLE_LAST_SKEW: f64 = TABLE_SKEWS[TABLE_SKEWS.len() - 1];

// the replay points of a grid: the third-slowest grid slew and the third-heaviest grid load,
// the slowest slew at LIGHT_REPLAY_FF, the third grid slew at the third-heaviest load, and the
// first log third of the slowest slew interval at OFF_GRID_REPLAY_FF; grid points outside the
// training set are never fit or probe points, the sweep takes the first, middle and last slew
// and load only, and a log third is no lattice point
pub fn replay_points(slews: &[f64], loads: &[f64]) -> Result<Vec<(f64, f64)>> {
    let (ns, nc) = (slews.len(), loads.len());
    if ns < 7 || nc < 7 {
        bail!("the replay points need a grid of 7 by 7 or more, got {ns} by {nc}");
    }
    for light in [LIGHT_REPLAY_FF, OFF_GRID_REPLAY_FF] {
        if !(light * 1e-15 > loads[0] && light * 1e-15 < loads[1]) {
            bail!("the light replay load {light} fF is not between the first two grid loads");
        }
    }
    let third = slews[ns - 2] * (slews[ns - 1] / slews[ns - 2]).cbrt();
    Ok(vec![
        (slews[ns - 3], loads[nc - 3]),
        (slews[ns - 1], LIGHT_REPLAY_FF * 1e-15),
        (slews[2], loads[nc - 3]),
        (third, OFF_GRID_REPLAY_FF * 1e-15),
    ])
}

// the replay's skews of one input in units on its half: 0.375, 0.5, 0.75 and 1, and where 0.375
// or 0.75 is a skew of the table, the midpoint between it and the table's next skew below
pub fn replay_skews(table_skews: &[f64]) -> Vec<f64> {
    let mut knots: Vec<f64> = table_skews.iter().map(|u| u.abs()).collect();
    knots.sort_by(f64::total_cmp);
    let mut out = REPLAY_SKEWS[1..].to_vec();
    for u in [0.375, 0.75] {
        if let Some(p) = knots.iter().position(|&k| (k - u).abs() < 1e-9)
            && p > 0
        {
            out.push(0.5 * (knots[p - 1] + knots[p]));
        }
    }
    out.sort_by(f64::total_cmp);
    out.dedup();
    out
}

pub const CASES: &str = "tests/cases/mis/replay.toml";

// a replay run kept for good: one input of a pair at a slew, load and skew in units (signed,
// negative where the aggressor crosses first), beside the replay points of its cell
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ReplayCase {
    pub cell: String,
    pub related: String,
    pub aggressor: String,
    pub output: Edge,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub skew_units: f64,
    pub note: String,
}

impl ReplayCase {
    pub fn point(&self) -> (f64, f64) {
        (self.slew_ps * 1e-12, self.load_ff * 1e-15)
    }

    pub fn label(&self) -> String {
        format!("{} {} with {}, output {}, at {} ps, {} fF, skew {} units", self.cell, self.related, self.aggressor, edge_name(self.output), self.slew_ps, self.load_ff, self.skew_units)
    }

    // the factor of the table that the case replays, with the case on its half and grid
    pub fn factor(&self, table: &FactorTable) -> Result<usize> {
        let n = table
            .factors
            .iter()
            .position(|f| {
                let sw = &table.cases[f.case].switching;
                !table.cases[f.case].group && f.related == self.related && sw.pins.contains(&self.aggressor) && sw.output_edge == self.output
            })
            .ok_or_else(|| anyhow!("{}: the table has no input {} with {} on an output {}", self.label(), self.related, self.aggressor, edge_name(self.output)))?;
        let f = &table.factors[n];
        if !f.half.holds(self.skew_units) {
            bail!("{}: the skew is not on the input's half, where the aggressor crosses {}", self.label(), if f.half.sign() > 0.0 { "with or after" } else { "with or before" });
        }
        let inside = |axis: &[f64], v: f64| v >= axis[0] * (1.0 - 1e-9) && v <= axis[axis.len() - 1] * (1.0 + 1e-9);
        if !inside(&f.slews_ps, self.slew_ps) || !inside(&f.loads_ff, self.load_ff) {
            bail!("{}: the point is outside the table's grid", self.label());
        }
        Ok(n)
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    case: Vec<ReplayCase>,
}

pub fn read_cases(path: &Path) -> Result<Vec<ReplayCase>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_cases(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_cases(text: &str) -> Result<Vec<ReplayCase>> {
    let file: CaseFile = toml::from_str(text).map_err(|e| anyhow!("{e}"))?;
    for (k, case) in file.case.iter().enumerate() {
        if !crate::mis::MIS_CELLS.contains(&case.cell.as_str()) {
            bail!("case {}: '{}' is not an MIS cell ({})", k + 1, case.cell, crate::mis::MIS_CELLS.join(", "));
        }
        if case.related.is_empty() || case.aggressor.is_empty() || case.related == case.aggressor {
            bail!("case {}: the related pin and the aggressor must be two pins, not '{}' and '{}'", k + 1, case.related, case.aggressor);
        }
        if !(case.slew_ps > 0.0 && case.load_ff > 0.0 && case.slew_ps.is_finite() && case.load_ff.is_finite()) {
            bail!("case {}: slew {} ps and load {} fF must be positive", k + 1, case.slew_ps, case.load_ff);
        }
        if !(case.skew_units.abs() <= TABLE_LAST_SKEW) {
            bail!("case {}: skew {} units is outside the table's {TABLE_LAST_SKEW} units either side", k + 1, case.skew_units);
        }
        let same = |o: &ReplayCase| ReplayCase { note: String::new(), ..o.clone() } == ReplayCase { note: String::new(), ..case.clone() };
        if let Some(j) = file.case[..k].iter().position(same) {
            bail!("case {} repeats case {}", k + 1, j + 1);
        }
    }
    Ok(file.case)
}

// a point within a thousandth in log of another, in slew and in load, is that point, since the
// cases file keeps four or five figures
pub const SAME_POINT_LOG: f64 = 1e-3;

pub fn same_point(a: (f64, f64), b: (f64, f64)) -> bool {
    (a.0 / b.0).ln().abs() < SAME_POINT_LOG && (a.1 / b.1).ln().abs() < SAME_POINT_LOG
}

// the points no zero-skew probe may take for the cases of a cell: each case's point and the
// lattice points near it
pub fn case_exclusions(cell: &str, cases: &[ReplayCase], slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let lattice = points::lattice(slews, loads);
    let mut out = Vec::new();
    for c in cases.iter().filter(|c| c.cell == cell) {
        out.push(c.point());
        out.extend(lattice.iter().filter(|&&q| same_point(c.point(), q)));
    }
    out
}

// no replay point may be a point of a fit, a probe or the sweep
pub fn check_points(cell: &str, replay: &[(f64, f64)], taken: &[(f64, f64)]) -> Result<()> {
    for &p in replay {
        if taken.iter().any(|&q| same_point(p, q)) {
            bail!("{cell}: replay point {:.2} ps, {:.3} fF is a point of a fit, probe or sweep", p.0 * 1e12, p.1 * 1e15);
        }
    }
    Ok(())
}

// no replay deck may be a deck of a fit, a probe or the sweep
pub fn check_keys(cell: &str, replay: &[(String, String)], taken: &std::collections::BTreeSet<String>) -> Result<()> {
    for (title, key) in replay {
        if taken.contains(key) {
            bail!("{cell}: the replay deck '{title}' has the cache key of a fit, probe or sweep deck");
        }
    }
    Ok(())
}

pub fn keys_path(cfg: &Config) -> PathBuf {
    cfg.model_dir().join("mis").join("keys")
}

// the points a cell's fit, probes and sweep took
pub fn taken_points(zero: &CellZero, sweep: &CellSweep) -> Vec<(f64, f64)> {
    let mut out: Vec<(f64, f64)> = zero.arcs.iter().flat_map(|a| a.points_ps_ff.iter().map(|&q| points::from_stored(q))).collect();
    for o in &sweep.orders {
        out.extend(o.lines.iter().map(|l| (l.slew_ps * 1e-12, l.load_ff * 1e-15)));
    }
    for g in &sweep.groups {
        out.extend(g.lines.iter().map(|l| (l.slew_ps * 1e-12, l.load_ff * 1e-15)));
    }
    out
}

// what the table gives for one input at a slew, load and skew in units (signed): d_MIS,
// d_single, the MIS transition, k where the table's d_single defines it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Predicted {
    pub delay_ps: f64,
    pub single_delay_ps: f64,
    pub transition_ps: f64,
    // the table's k interpolated, where it is defined at every point that the reading takes
    pub k: Option<f64>,
}

pub fn predict(table: &FactorTable, f: &Factor, slew_ps: f64, load_ff: f64, units: f64) -> Result<Predicted> {
    let at = |z: &[Vec<f64>]| bilinear(&f.slews_ps, &f.loads_ff, z, slew_ps, load_ff);
    let single = at(&f.single_delay_ps)?;
    let single_transition = at(&f.single_transition_ps)?;
    let (delay_shift, transition_shift) = if f.skews_units.len() == 1 {
        if units != f.skews_units[0] {
            bail!("{}: the table holds skew {} only, not {units}", table.label(f), f.skews_units[0]);
        }
        (at(&f.delay_shift_ps[0])?, at(&f.transition_shift_ps[0])?)
    } else {
        // the table's skews in rising order
        let mut order: Vec<usize> = (0..f.skews_units.len()).collect();
        order.sort_by(|&a, &b| f.skews_units[a].total_cmp(&f.skews_units[b]));
        let skews: Vec<f64> = order.iter().map(|&n| f.skews_units[n]).collect();
        let delays: Vec<f64> = order.iter().map(|&n| at(&f.delay_shift_ps[n])).collect::<Result<_>>()?;
        let transitions: Vec<f64> = order.iter().map(|&n| at(&f.transition_shift_ps[n])).collect::<Result<_>>()?;
        (select::interpolate(&skews, &delays, units)?, select::interpolate(&skews, &transitions, units)?)
    };
    let mut order: Vec<usize> = (0..f.skews_units.len()).collect();
    order.sort_by(|&a, &b| f.skews_units[a].total_cmp(&f.skews_units[b]));
    let skews: Vec<f64> = order.iter().map(|&n| f.skews_units[n]).collect();
    let ks: Option<Vec<f64>> = order.iter().map(|&n| at(&f.k[n]).ok()).collect();
    let k = match ks {
        Some(ks) if skews.len() == 1 => Some(ks[0]),
        // only the two skews around this one are read
        Some(ks) => select::interpolate(&skews, &ks, units).ok(),
        None => {
            let near: Vec<usize> = match skews.iter().position(|&u| u >= units) {
                Some(0) => vec![0],
                Some(p) if skews[p] == units => vec![p],
                Some(p) => vec![p - 1, p],
                None => vec![],
            };
            let values: Option<Vec<f64>> = near.iter().map(|&p| at(&f.k[order[p]]).ok()).collect();
            match (near.as_slice(), values) {
                ([_], Some(v)) => Some(v[0]),
                ([a, b], Some(v)) => Some(v[0] + (units - skews[*a]) / (skews[*b] - skews[*a]) * (v[1] - v[0])),
                _ => None,
            }
        }
    };
    Ok(Predicted { delay_ps: single + delay_shift, single_delay_ps: single, transition_ps: single_transition + transition_shift, k })
}

// one replayed run of one input against the table, errors over their bounds; k from the run's
// own d_single, which the same deck measured
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Compared {
    pub label: String,
    pub class: Class,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub skew_units: f64,
    pub single_delay_ps: f64,
    pub delay_ps: f64,
    pub transition_ps: f64,
    pub predicted_delay_ps: f64,
    pub predicted_single_ps: f64,
    pub predicted_transition_ps: f64,
    pub k: Option<f64>,
    pub predicted_k: Option<f64>,
    pub delay_error: f64,
    pub transition_error: f64,
    // |Δk| over K_BOUND where k is defined
    pub k_error: Option<f64>,
}

pub fn compare(table: &FactorTable, f: &Factor, run: &Run, units: f64) -> Result<Compared> {
    let k = f.index;
    let (slew_ps, load_ff) = (run.slew * 1e12, run.load * 1e15);
    let p = predict(table, f, slew_ps, load_ff, units)?;
    let single = run.single_delays[k] * 1e12;
    let delay = run.delays[k] * 1e12;
    let transition = run.transition * 1e12;
    let measured_k = k_factor(single, delay, f.floor_ps);
    let predicted_k = (p.single_delay_ps > 0.0).then(|| p.delay_ps / p.single_delay_ps);
    // both readings of k: the ratio of the interpolated delays, and the table's own k where its
    // points define it
    let k_error = measured_k.map(|m| {
        let ratio = predicted_k.map_or(f64::INFINITY, |q| (q - m).abs() / K_BOUND);
        let field = p.k.map_or(0.0, |q| (q - m).abs() / K_BOUND);
        crate::model::stop::worse(ratio, field)
    });
    Ok(Compared {
        label: table.label(f),
        class: f.class,
        slew_ps,
        load_ff,
        skew_units: units,
        single_delay_ps: single,
        delay_ps: delay,
        transition_ps: transition,
        predicted_delay_ps: p.delay_ps,
        predicted_single_ps: p.single_delay_ps,
        predicted_transition_ps: p.transition_ps,
        k: measured_k,
        predicted_k,
        delay_error: error_ratio(p.delay_ps * 1e-12, delay * 1e-12),
        transition_error: error_ratio(p.transition_ps * 1e-12, transition * 1e-12),
        k_error,
    })
}

// halving the largest step of a zero-skew replay run, for one input
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Halved {
    pub label: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub step_ps: f64,
    // k at the step of the run and at half of it, where d_single defines it
    pub k: Option<f64>,
    pub halved_k: Option<f64>,
    pub delay_move_ps: f64,
}

impl Halved {
    pub fn k_move(&self) -> Option<f64> {
        self.k.zip(self.halved_k).map(|(a, b)| (a - b).abs())
    }
}

// the step rule at the replay points: k moves by less than K_STEP_LIMIT when the largest step is
// halved, and a k defined at one step and not at the other leaves the rule undecided
pub fn check_halved(halved: &[Halved]) -> Result<()> {
    for h in halved {
        let at = || format!("{} at {:.1} ps, {:.3} fF", h.label, h.slew_ps, h.load_ff);
        match (h.k, h.halved_k) {
            (Some(a), Some(b)) if !((a - b).abs() < K_STEP_LIMIT) => {
                bail!("{}: halving the largest step of {:.3} ps moves k from {a:.4} to {b:.4}, the step rule asks for less than {K_STEP_LIMIT}", at(), h.step_ps)
            }
            (Some(_), None) | (None, Some(_)) => bail!("{}: k is defined at one step and not at half of it, so halving decides nothing", at()),
            _ => {}
        }
    }
    Ok(())
}

// the worst of one figure over a class, and where
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Worst {
    pub error: f64,
    pub at: String,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ClassResult {
    pub cell: String,
    pub class: Class,
    pub runs: usize,
    pub k: Option<Worst>,
    pub delay: Worst,
    pub transition: Worst,
    // zero-skew arcs of the class still beyond their bound at their judged points
    pub zero_misses: Vec<String>,
}

impl ClassResult {
    pub fn passes(&self) -> bool {
        self.zero_misses.is_empty() && self.delay.error <= 1.0 && self.transition.error <= 1.0 && self.k.as_ref().is_none_or(|k| k.error <= 1.0)
    }

    // the worst of the three figures over its bound
    pub fn ratio(&self) -> f64 {
        let k = self.k.as_ref().map_or(0.0, |k| k.error);
        [k, self.delay.error, self.transition.error].into_iter().fold(0.0, crate::model::stop::worse)
    }

    pub fn key(&self, corner: &str) -> String {
        format!("mis:{corner}/{}/{}", self.cell, self.class.name().replace(' ', "_"))
    }

    pub fn describe(&self) -> String {
        let k = match &self.k {
            Some(k) => format!("k {:.3} ({:.2} of 0.05) at {}", k.error * K_BOUND, k.error, k.at),
            None => "k nowhere defined".to_string(),
        };
        let mut text = format!(
            "{}; delay {:.2} of the bound at {}; transition {:.2} of the bound at {}",
            k, self.delay.error, self.delay.at, self.transition.error, self.transition.at
        );
        if !self.zero_misses.is_empty() {
            text.push_str(&format!("; zero-skew arcs beyond their bound at their judged points: {}", self.zero_misses.join(", ")));
        }
        text
    }
}

fn worse_of(slot: &mut Option<Worst>, error: f64, at: String) {
    let e = if error.is_nan() { f64::INFINITY } else { error };
    if slot.as_ref().is_none_or(|w| e > w.error) {
        *slot = Some(Worst { error: e, at });
    }
}

// the worst figures of each class over the compared runs; a class with no run fails
pub fn classes(cell: &str, compared: &[Compared], zero_misses: &[(Class, String)]) -> Result<Vec<ClassResult>> {
    let mut by: BTreeMap<Class, (usize, Option<Worst>, Option<Worst>, Option<Worst>)> = BTreeMap::new();
    for c in compared {
        let at = format!("{} at {:.1} ps, {:.3} fF, skew {} units", c.label, c.slew_ps, c.load_ff, c.skew_units);
        let entry = by.entry(c.class).or_default();
        entry.0 += 1;
        if let Some(e) = c.k_error {
            worse_of(&mut entry.1, e, at.clone());
        }
        worse_of(&mut entry.2, c.delay_error, at.clone());
        worse_of(&mut entry.3, c.transition_error, at);
    }
    for (class, _) in zero_misses {
        if !by.contains_key(class) {
            bail!("{cell}: the {} class has a zero-skew arc but no replayed run", class.name());
        }
    }
    by.into_iter()
        .map(|(class, (runs, k, delay, transition))| {
            Ok(ClassResult {
                cell: cell.to_string(),
                class,
                runs,
                k,
                delay: delay.ok_or_else(|| anyhow!("{cell} {}: no delay replayed", class.name()))?,
                transition: transition.ok_or_else(|| anyhow!("{cell} {}: no transition replayed", class.name()))?,
                zero_misses: zero_misses.iter().filter(|(c, _)| *c == class).map(|(_, l)| l.clone()).collect(),
            })
        })
        .collect()
}

// the worse of two class results by their ratio
pub fn worst_class(results: &[ClassResult]) -> Option<&ClassResult> {
    let mut out: Option<&ClassResult> = None;
    for r in results {
        if out.is_none_or(|w| r.ratio() > w.ratio()) {
            out = Some(r);
        }
    }
    out
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellReplay {
    pub cell: String,
    pub corner: String,
    pub points_ps_ff: Vec<[f64; 2]>,
    pub compared: Vec<Compared>,
    // the replay cases of the cell, at zero skew and at their own skew
    pub cases: Vec<Compared>,
    pub halved: Vec<Halved>,
    pub classes: Vec<ClassResult>,
    pub runs: usize,
    pub core_seconds: f64,
}

// the zero-skew arcs of a cell still beyond their bound at their judged points, by class
pub fn zero_misses(zero: &CellZero) -> Vec<(Class, String)> {
    zero.arcs.iter().filter(|a| a.misses()).map(|a| (zero.cases[a.case].class(), format!("{} ({:.2})", zero.label(a), a.worst_error))).collect()
}

// a zero-skew run of the replay: a case of the table at a point, compared for every input of
// the case at a replay point, or for the inputs of the replay cases that share the point
#[derive(Debug, Clone, PartialEq)]
pub struct ZeroRun {
    pub case: usize,
    pub slew: f64,
    pub load: f64,
    pub replay_cases: Vec<usize>,
    // factors compared at zero skew
    pub inputs: Vec<usize>,
}

// a skewed run: one factor at a skew in units on its half, whose unit comes from a zero-skew run
#[derive(Debug, Clone, PartialEq)]
pub struct SkewRun {
    pub zero: usize,
    pub factor: usize,
    pub units: f64,
}

// the runs of a cell's replay: every case of the table at every replay point, at zero skew and
// at the replay skews of each input of a pair, and each replay case at its point at zero skew
// and at its own skew, one zero-skew run for the cases that share a pair and a point
pub fn plan(table: &FactorTable, at: &[(f64, f64)], cases: &[&ReplayCase], case_factors: &[usize]) -> Result<(Vec<ZeroRun>, Vec<SkewRun>)> {
    let mut zero: Vec<ZeroRun> = Vec::new();
    for &(slew, load) in at {
        for case in 0..table.cases.len() {
            let inputs: Vec<usize> = (0..table.factors.len()).filter(|&n| table.factors[n].case == case).collect();
            if !inputs.is_empty() {
                zero.push(ZeroRun { case, slew, load, replay_cases: Vec::new(), inputs });
            }
        }
    }
    for (i, (rc, &n)) in cases.iter().zip(case_factors).enumerate() {
        let (slew, load) = rc.point();
        if at.iter().any(|&p| same_point(p, (slew, load))) {
            bail!("{}: the case is a replay point", rc.label());
        }
        let case = table.factors[n].case;
        match zero.iter_mut().find(|z| !z.replay_cases.is_empty() && z.case == case && same_point((z.slew, z.load), (slew, load))) {
            Some(z) => {
                z.replay_cases.push(i);
                if !z.inputs.contains(&n) {
                    z.inputs.push(n);
                }
            }
            None => zero.push(ZeroRun { case, slew, load, replay_cases: vec![i], inputs: vec![n] }),
        }
    }
    let mut skews = Vec::new();
    for (w, z) in zero.iter().enumerate() {
        if table.cases[z.case].group {
            continue;
        }
        if z.replay_cases.is_empty() {
            for &n in &z.inputs {
                let f = &table.factors[n];
                skews.extend(replay_skews(&f.skews_units).into_iter().map(|u| SkewRun { zero: w, factor: n, units: f.half.sign() * u }));
            }
        } else {
            for &i in z.replay_cases.iter().filter(|&&i| cases[i].skew_units != 0.0) {
                skews.push(SkewRun { zero: w, factor: case_factors[i], units: cases[i].skew_units });
            }
        }
    }
    Ok((zero, skews))
}

// the replay of one cell's table at its replay points and its replay cases
pub fn replay_cell(
    ctx: &Session,
    cell: &Cell,
    table: &FactorTable,
    cases: &[ReplayCase],
    zero_misses: &[(Class, String)],
    taken: &[(f64, f64)],
    taken_keys: &std::collections::BTreeSet<String>,
) -> Result<CellReplay> {
    let start = (*ctx.runner.simulated.lock().unwrap(), *ctx.runner.core_seconds.lock().unwrap());
    let slews: Vec<f64> = table.slews_ps.iter().map(|s| s * 1e-12).collect();
    let loads: Vec<f64> = table.loads_ff.iter().map(|c| c * 1e-15).collect();
    let at = replay_points(&slews, &loads)?;
    let cases: Vec<&ReplayCase> = cases.iter().filter(|c| c.cell == cell.name).collect();
    let case_factors: Vec<usize> = cases.iter().map(|c| c.factor(table)).collect::<Result<_>>()?;
    let mut all = at.clone();
    all.extend(cases.iter().map(|c| c.point()));
    check_points(&cell.name, &all, taken)?;
    let (zero_wants, skew_wants) = plan(table, &at, &cases, &case_factors)?;
    let render = |case: usize, s: f64, c: f64, offsets: &[f64]| -> Result<Deck> {
        let sw = &table.cases[case].switching;
        let window = lines_window(&ctx.corner, &table.cases[case].lines, c).with_context(|| sw.label())?;
        deck::mis_deck(&ctx.templates, cell, &ctx.corner, sw, s, c, offsets, &window)
    };
    let zeros = |z: &ZeroRun| vec![0.0; table.cases[z.case].switching.pins.len()];

    // zero skew, which gives each input its unit
    let zero_decks: Vec<Deck> = zero_wants.iter().map(|z| render(z.case, z.slew, z.load, &zeros(z))).collect::<Result<_>>()?;
    let keyed = |decks: &[Deck]| -> Result<Vec<(String, String)>> { decks.iter().map(|d| Ok((d.title.clone(), ctx.runner.key(d)?))).collect() };
    check_keys(&cell.name, &keyed(&zero_decks)?, taken_keys)?;
    let zero_measured = ctx.run(&zero_decks, &format!("{} replay at zero skew", cell.name))?;
    let zero_runs: Vec<Run> = zero_wants
        .iter()
        .zip(&zero_measured)
        .zip(&zero_decks)
        .map(|((z, m), d)| deck::read_run(&ctx.corner, &table.cases[z.case].switching, z.slew, z.load, &zeros(z), m).with_context(|| d.title.clone()))
        .collect::<Result<_>>()?;

    // the skewed runs, each in units of its own zero-skew run
    let mut offsets = Vec::with_capacity(skew_wants.len());
    for sw in &skew_wants {
        let (z, f) = (&zero_wants[sw.zero], &table.factors[sw.factor]);
        let unit = zero_runs[sw.zero].single_delays[f.index] + z.slew;
        if !(unit > 0.0) {
            bail!("{}: d_single + s is {:.2} ps at {:.1} ps, {:.3} fF", table.label(f), unit * 1e12, z.slew * 1e12, z.load * 1e15);
        }
        // the offset is the second input's crossing after the first's
        let skew = sw.units * unit;
        offsets.push(vec![0.0, if f.index == 0 { skew } else { -skew }]);
    }
    let skew_decks: Vec<Deck> = skew_wants.iter().zip(&offsets).map(|(sw, o)| render(zero_wants[sw.zero].case, zero_wants[sw.zero].slew, zero_wants[sw.zero].load, o)).collect::<Result<_>>()?;
    check_keys(&cell.name, &keyed(&skew_decks)?, taken_keys)?;
    let skew_measured = ctx.run(&skew_decks, &format!("{} replay at the table's skews and between them, and its cases", cell.name))?;

    let (mut compared, mut case_compared) = (Vec::new(), Vec::new());
    for ((z, run), d) in zero_wants.iter().zip(&zero_runs).zip(&zero_decks) {
        let out = if z.replay_cases.is_empty() { &mut compared } else { &mut case_compared };
        for &n in &z.inputs {
            out.push(compare(table, &table.factors[n], run, 0.0).with_context(|| d.title.clone())?);
        }
    }
    for (((sw, o), m), d) in skew_wants.iter().zip(&offsets).zip(&skew_measured).zip(&skew_decks) {
        let z = &zero_wants[sw.zero];
        let run = deck::read_run(&ctx.corner, &table.cases[z.case].switching, z.slew, z.load, o, m).with_context(|| d.title.clone())?;
        let out = if z.replay_cases.is_empty() { &mut compared } else { &mut case_compared };
        out.push(compare(table, &table.factors[sw.factor], &run, sw.units).with_context(|| d.title.clone())?);
    }

    // every zero-skew replay run again at half its largest step
    let mut again = Vec::new();
    for (d, m) in zero_decks.iter().zip(&zero_measured) {
        let step = match decks::edge_step(d, m)? {
            Some(step) => step,
            None => d.batch.as_ref().map(|b| b.timing.max_step).ok_or_else(|| anyhow!("deck '{}' has no step", d.title))?,
        };
        again.push((ctx.templates.restep(d, 0.5 * step)?, step));
    }
    let halved_decks: Vec<Deck> = again.iter().map(|a| a.0.clone()).collect();
    let halved_measured = ctx.run(&halved_decks, &format!("{} zero-skew replay runs at half their step", cell.name))?;
    let mut halved = Vec::new();
    for (((z, run), (d, step)), m) in zero_wants.iter().zip(&zero_runs).zip(&again).zip(&halved_measured) {
        let (s, c) = (z.slew, z.load);
        let h = deck::read_run(&ctx.corner, &table.cases[z.case].switching, s, c, &zeros(z), m).with_context(|| d.title.clone())?;
        for &n in &z.inputs {
            let f = &table.factors[n];
            let k = f.index;
            let before = k_factor(run.single_delays[k] * 1e12, run.delays[k] * 1e12, f.floor_ps);
            let after = k_factor(h.single_delays[k] * 1e12, h.delays[k] * 1e12, f.floor_ps);
            halved.push(Halved {
                label: table.label(f),
                slew_ps: s * 1e12,
                load_ff: c * 1e15,
                step_ps: step * 1e12,
                k: before,
                halved_k: after,
                delay_move_ps: ((run.delays[k] - h.delays[k]).abs().max((run.single_delays[k] - h.single_delays[k]).abs())) * 1e12,
            });
        }
    }
    check_halved(&halved)?;

    let every: Vec<Compared> = compared.iter().chain(&case_compared).cloned().collect();
    let classes = classes(&cell.name, &every, zero_misses)?;
    let end = (*ctx.runner.simulated.lock().unwrap(), *ctx.runner.core_seconds.lock().unwrap());
    Ok(CellReplay {
        cell: cell.name.clone(),
        corner: ctx.corner.name.clone(),
        points_ps_ff: at.iter().map(|&p| points::stored(p)).collect(),
        compared,
        cases: case_compared,
        halved,
        classes,
        runs: end.0 - start.0,
        core_seconds: end.1 - start.1,
    })
}

// the gate: a class that misses must stand in signoff/pending, a class that passes must not,
// and a row must name a class of a replayed cell
pub fn gate(corner: &str, replays: &[CellReplay], pending: &Pending) -> Result<()> {
    let mut faults = Vec::new();
    let mut known = Vec::new();
    for r in replays {
        for c in &r.classes {
            let key = c.key(corner);
            match (c.passes(), pending.has(&key)) {
                (false, false) => faults.push(format!("{key} misses and is not in signoff/pending: {}", c.describe())),
                (true, true) => faults.push(format!("{key} passes ({:.2} of its bounds at worst) but stands in signoff/pending; remove its row", c.ratio())),
                _ => {}
            }
            known.push(key);
        }
    }
    for row in pending.rows.iter().filter(|r| r.key.starts_with("mis:")) {
        let inside = row.key.strip_prefix("mis:").unwrap_or("");
        let mut parts = inside.split('/');
        let (c, cell) = (parts.next().unwrap_or(""), parts.next().unwrap_or(""));
        if c == corner && replays.iter().any(|r| r.cell == cell) && !known.contains(&row.key) {
            faults.push(format!("{} names no replayed class of {cell}", row.key));
        }
    }
    if !faults.is_empty() {
        bail!("MIS replay gate:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

// the written table: the classes that stand in signoff/pending are left out
pub fn written(table: &FactorTable, pending: &Pending) -> FactorTable {
    let mut out = table.clone();
    out.factors.retain(|f| !pending.has(&format!("mis:{}/{}/{}", table.corner, table.cell, f.class.name().replace(' ', "_"))));
    out
}

pub fn replay_path(cfg: &Config, cell: &str) -> PathBuf {
    cfg.model_dir().join("mis").join(format!("{cell}.replay.toml"))
}

impl CellReplay {
    pub fn write(&self, path: &Path) -> Result<()> {
        crate::kit::write_toml(path, self)
    }
}
