pub mod deck;
pub mod run;
pub mod replay;
pub mod report;
pub mod select;
pub mod table;
pub mod zero;

use crate::kit::cells::{self, Cell, Edge, Pair, Relation, SideState};
use crate::kit::Corner;
use crate::kit::config::Config;
use crate::model::CellModel;
use crate::model::flow;
use crate::runs::decks::{self, Deck, DriveLines, Measures, Window};
use crate::runs::session::{self, Session};
use anyhow::{Context, Result, anyhow, bail};
use deck::{Run, Switching};
use select::{AtSkew, Half, Pick};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// the cells whose pairs are swept; every pair of theirs is a plain series or parallel pair
pub const MIS_CELLS: &[&str] = &["nand3_2", "nor2_4"];
// skews of each ordered pair, in units of its own d_single + s, on its own half of the axis
pub const SKEW_UNITS: [f64; 5] = [0.0, 0.25, 0.5, 1.0, 2.0];
// a skew is added halfway between neighbours whose shifts differ by more than the bound, in
// up to EXTRA_ROUNDS rounds and up to MOST_SKEWS skews an ordered pair and line
pub const EXTRA_ROUNDS: usize = 3;
pub const MOST_SKEWS: usize = 17;
pub const BOUND_SHARE: f64 = 0.05;
pub const BOUND_FLOOR_PS: f64 = 2.0;
// on its own half of the axis the related pin switches the output, so two units from zero the
// aggressor moves its delay by far less than a unit; an aggressor that leads moves it by about
// two units
pub const LEAD_SHARE: f64 = 0.5;
// the largest move of k when the largest step is halved
pub const K_STEP_LIMIT: f64 = 0.01;
// the plan's first figure for the floor of d_single: a 2 ps error in d_MIS, the floor of the
// delay bound, moves k by 0.05 there
pub const PLAN_FLOOR_PS: f64 = 40.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Class {
    pub relation: Relation,
    pub output_edge: Edge,
}

impl Class {
    pub fn name(self) -> String {
        let relation = match self.relation {
            Relation::Parallel => "parallel",
            Relation::Series => "series",
        };
        format!("{relation} {}", crate::kit::config::edge_name(self.output_edge))
    }
}

// the floor of each class, measured: the least positive zero-skew d_single from which up every
// zero-skew run of the class moved k by less than K_STEP_LIMIT at half its largest step; a
// class whose largest d_single already moved has no k
pub fn floors(halvings: &[Halving]) -> Result<BTreeMap<Class, f64>> {
    let mut by_class: BTreeMap<Class, Vec<(f64, f64)>> = BTreeMap::new();
    for h in halvings {
        let entry = by_class.entry(h.class).or_default();
        if !(h.single_delay_ps > 0.0) {
            continue;
        }
        let moved = h.k_move(0.0).filter(|m| m.is_finite()).with_context(|| format!("{} at {} ps, {} fF: k did not halve", h.pins, h.slew_ps, h.load_ff))?;
        entry.push((h.single_delay_ps, moved));
    }
    let mut out = BTreeMap::new();
    for (class, mut runs) in by_class {
        runs.sort_by(|a, b| b.0.total_cmp(&a.0));
        let mut floor = f64::INFINITY;
        for (single, moved) in runs {
            if !(moved < K_STEP_LIMIT) {
                break;
            }
            floor = single;
        }
        out.insert(class, floor);
    }
    Ok(out)
}

// k where d_single is positive and at or above its class's floor. The floor is one run's
// d_single, and the other runs of its line measure it again at other steps, up to 1.5 fs apart
// on nor2_4 at 27.3 ps, so the comparison allows FLOOR_TOLERANCE of the floor
pub const FLOOR_TOLERANCE: f64 = 1e-4;

pub fn k_factor(single_ps: f64, mis_ps: f64, floor_ps: f64) -> Option<f64> {
    (single_ps.is_finite() && mis_ps.is_finite() && single_ps > 0.0 && single_ps >= floor_ps * (1.0 - FLOOR_TOLERANCE)).then(|| mis_ps / single_ps)
}

// from the truth table: either input alone switches the output, or both are needed
pub fn half_window(cell: &Cell, pair: &Pair) -> Result<Half> {
    let bit = |pin: &str| -> Result<usize> {
        cell.inputs.iter().position(|p| p == pin).map(|i| 1 << i).ok_or_else(|| anyhow!("{} has no input {pin}", cell.name))
    };
    if cell.truth.len() != 1 << cell.inputs.len() {
        bail!("{}: the truth table has {} rows for {} inputs", cell.name, cell.truth.len(), cell.inputs.len());
    }
    let (related, aggressor) = (bit(&pair.related)?, bit(&pair.aggressor)?);
    let mut from = 0;
    for (pin, high) in &pair.side_state {
        if *high {
            from |= bit(pin)?;
        }
    }
    if pair.related_edge == Edge::Fall {
        from |= related;
    }
    if pair.aggressor_edge == Edge::Fall {
        from |= aggressor;
    }
    let to = from ^ related ^ aggressor;
    let truth = &cell.truth;
    if truth[from] == truth[to] {
        bail!("{} {}+{}: the output does not switch when both inputs do", cell.name, pair.related, pair.aggressor);
    }
    match (truth[from ^ related] == truth[to], truth[from ^ aggressor] == truth[to]) {
        (true, true) => Ok(Half::WithOrAfter),
        (false, false) => Ok(Half::WithOrBefore),
        _ => bail!("{} {}+{}: one input alone switches the output and the other does not", cell.name, pair.related, pair.aggressor),
    }
}

// one measured skew of an ordered pair
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Sample {
    pub skew_units: f64,
    pub skew_ps: f64,
    pub single_delay_ps: f64,
    pub delay_ps: f64,
    pub delay_shift_ps: f64,
    pub single_transition_ps: f64,
    pub transition_ps: f64,
    pub transition_shift_ps: f64,
}

impl Sample {
    pub fn new(skew_units: f64, skew_ps: f64, single_delay_ps: f64, delay_ps: f64, single_transition_ps: f64, transition_ps: f64) -> Self {
        Sample {
            skew_units,
            skew_ps,
            single_delay_ps,
            delay_ps,
            delay_shift_ps: delay_ps - single_delay_ps,
            single_transition_ps,
            transition_ps,
            transition_shift_ps: transition_ps - single_transition_ps,
        }
    }
}

pub fn bound(a: f64, b: f64) -> f64 {
    (BOUND_SHARE * a.abs().min(b.abs())).max(BOUND_FLOOR_PS)
}

// the related pin must lead on its own half: the delay shift at the skew farthest from zero
// stays within LEAD_SHARE of the unit
pub fn check_lead(samples: &[Sample], unit_ps: f64) -> Result<()> {
    let last = samples
        .iter()
        .max_by(|a, b| a.skew_ps.abs().total_cmp(&b.skew_ps.abs()))
        .ok_or_else(|| anyhow!("no sample on the half of the skew axis where the arc applies"))?;
    let share = last.delay_shift_ps.abs() / unit_ps;
    if !(share <= LEAD_SHARE) {
        bail!(
            "at {:.2} units the delay shift is {:.1} ps, {share:.2} of the unit d_single + s ({unit_ps:.1} ps), so the related pin does not switch the output and the skew has the wrong sign",
            last.skew_units,
            last.delay_shift_ps
        );
    }
    Ok(())
}

// the shifts at the skew farthest from zero, over the bound: above 1 the table ends before the
// effect of the aggressor has died away
pub fn tail(samples: &[Sample]) -> Option<f64> {
    let last = samples.iter().max_by(|a, b| a.skew_ps.abs().total_cmp(&b.skew_ps.abs()))?;
    Some((last.delay_shift_ps.abs() / bound(last.delay_ps, last.delay_ps)).max(last.transition_shift_ps.abs() / bound(last.transition_ps, last.transition_ps)))
}

// an added skew halfway between two neighbours, with the shifts that straight lines between
// them give there
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Split {
    pub ends: (f64, f64),
    pub skew_ps: f64,
    pub delay_shift: f64,
    pub transition_shift: f64,
}

// skews halfway between neighbours whose delay or transition shifts differ by more than the
// bound, largest differences first, as many as `room` allows; samples in skew order. An
// interval listed as straight (its ends in ps) is not split again
pub fn split_skews(samples: &[Sample], room: usize, straight: &[(f64, f64)]) -> (Vec<Split>, usize) {
    let mut wide: Vec<(f64, Split)> = Vec::new();
    for w in samples.windows(2) {
        let (a, b) = (&w[0], &w[1]);
        if straight.contains(&(a.skew_ps, b.skew_ps)) {
            continue;
        }
        let over_delay = (a.delay_shift_ps - b.delay_shift_ps).abs() / bound(a.delay_ps, b.delay_ps);
        let over_transition = (a.transition_shift_ps - b.transition_shift_ps).abs() / bound(a.transition_ps, b.transition_ps);
        let over = over_delay.max(over_transition);
        if over > 1.0 || over.is_nan() {
            let skews = [a.skew_ps, b.skew_ps];
            let skew_ps = 0.5 * (a.skew_ps + b.skew_ps);
            let line = |values: [f64; 2]| select::interpolate(&skews, &values, skew_ps).unwrap_or(f64::NAN);
            let split = Split {
                ends: (a.skew_ps, b.skew_ps),
                skew_ps,
                delay_shift: line([a.delay_shift_ps, b.delay_shift_ps]),
                transition_shift: line([a.transition_shift_ps, b.transition_shift_ps]),
            };
            wide.push((over, split));
        }
    }
    let open = wide.len();
    wide.sort_by(|a, b| b.0.total_cmp(&a.0));
    (wide.into_iter().take(room).map(|w| w.1).collect(), open)
}

// an added skew within the bound of the line between its neighbours closes its interval
pub fn closes(split_error: f64) -> bool {
    split_error <= 1.0
}

// how far a measured added skew lies from the straight line between its neighbours, over the bound
pub fn split_error(split: &Split, measured: &Sample) -> f64 {
    let delay = (measured.delay_shift_ps - split.delay_shift).abs() / bound(measured.delay_ps, measured.delay_ps);
    let transition = (measured.transition_shift_ps - split.transition_shift).abs() / bound(measured.transition_ps, measured.transition_ps);
    delay.max(transition)
}

// one slew and load of an ordered pair
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Line {
    pub slew_ps: f64,
    pub load_ff: f64,
    // d_single + s of the zero-skew run, the skew unit
    pub unit_ps: f64,
    pub samples: Vec<Sample>,
    pub least: Pick,
    pub greatest: Pick,
    // neighbouring skews whose shifts still differ by more than the bound
    pub open_intervals: usize,
    // the worst of the last round of added skews against straight lines between their
    // neighbours, over the bound; none where no skew was added
    pub split_error: Option<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Order {
    pub related: String,
    pub aggressor: String,
    pub related_edge: Edge,
    pub aggressor_edge: Edge,
    pub output_edge: Edge,
    pub relation: Relation,
    pub side_state: SideState,
    pub half: Half,
    pub lines: Vec<Line>,
}

impl Order {
    pub fn class(&self) -> Class {
        Class { relation: self.relation, output_edge: self.output_edge }
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GroupLine {
    pub slew_ps: f64,
    pub load_ff: f64,
    pub single_delays_ps: Vec<f64>,
    pub delays_ps: Vec<f64>,
    pub single_transitions_ps: Vec<f64>,
    pub transition_ps: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GroupSweep {
    pub pins: Vec<String>,
    pub edges: Vec<Edge>,
    pub output_edge: Edge,
    pub side_state: SideState,
    pub lines: Vec<GroupLine>,
}

// halving the largest step of one zero-skew run
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Halving {
    pub class: Class,
    pub pins: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub step_ps: f64,
    pub single_delay_ps: f64,
    pub delay_ps: f64,
    pub halved_single_delay_ps: f64,
    pub halved_delay_ps: f64,
}

impl Halving {
    // the move of k, where k is defined at both steps
    pub fn k_move(&self, floor_ps: f64) -> Option<f64> {
        let k = k_factor(self.single_delay_ps, self.delay_ps, floor_ps)?;
        let halved = k_factor(self.halved_single_delay_ps, self.halved_delay_ps, floor_ps)?;
        Some((k - halved).abs())
    }

    pub fn delay_move_ps(&self) -> f64 {
        (self.delay_ps - self.halved_delay_ps).abs().max((self.single_delay_ps - self.halved_single_delay_ps).abs())
    }
}

#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Cost {
    pub runs: usize,
    pub cached: usize,
    pub processes: usize,
    pub core_seconds: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellSweep {
    pub cell: String,
    pub corner: String,
    pub cost: Cost,
    pub orders: Vec<Order>,
    pub groups: Vec<GroupSweep>,
    pub halvings: Vec<Halving>,
}

impl CellSweep {
    pub fn write(&self, path: &Path) -> Result<()> {
        crate::kit::write_toml(path, self)
    }

    pub fn read(path: &Path) -> Result<Self> {
        crate::kit::read_toml(path)
    }
}

pub fn sweep_path(cfg: &Config, cell: &str) -> PathBuf {
    cfg.model_dir().join("mis").join(format!("{cell}.toml"))
}

// one case of the sweep: what switches, and the window of its slower single-input state
struct Case {
    sw: Switching,
    lines: Vec<DriveLines>,
}

fn window(corner: &Corner, case: &Case, load: f64) -> Result<Window> {
    lines_window(corner, &case.lines, load).with_context(|| case.sw.label())
}

// the window of a run from the s0 lines of its inputs' single-input states: the lines of the
// state that settles last at this load
pub fn lines_window(corner: &Corner, lines: &[DriveLines], load: f64) -> Result<Window> {
    let mut slowest: Option<(f64, DriveLines)> = None;
    for lines in lines {
        let t = decks::settle_time(corner, lines, load)?;
        if slowest.is_none_or(|s| t > s.0) {
            slowest = Some((t, *lines));
        }
    }
    slowest.map(|s| Window::Lines(s.1)).ok_or_else(|| anyhow!("no drive lines"))
}

// the s0 lines of each input's single-input state, in the order of the switching inputs
pub fn alone_lines(cell: &Cell, model: &CellModel, sw: &Switching) -> Result<Vec<DriveLines>> {
    Ok(case(cell, model, sw.clone())?.lines)
}

fn case(cell: &Cell, model: &CellModel, sw: Switching) -> Result<Case> {
    let mut lines = Vec::new();
    for (k, pin) in sw.pins.iter().enumerate() {
        let state = sw.alone_state(k);
        let arc = model
            .arcs
            .iter()
            .find(|a| &a.pin == pin && a.side_state == state)
            .ok_or_else(|| anyhow!("{}: the model has no state of {pin} at {}", cell.name, decks::side_label(&state)))?;
        lines.push(arc.drive);
    }
    Ok(Case { sw, lines })
}

// the window of a run: the s0 lines of the input whose state alone settles last at this load
pub fn run_window(corner: &Corner, cell: &Cell, model: &CellModel, sw: &Switching, load: f64) -> Result<Window> {
    window(corner, &case(cell, model, sw.clone())?, load)
}

// a run to make: case, slew and load indices, the offset of the second input
#[derive(Debug, Clone, Copy)]
struct Want {
    case: usize,
    slew: usize,
    load: usize,
    skew: f64,
}

// the runs of the wants, each with its deck and its measures
type Made = (Vec<Deck>, Vec<Measures>, Vec<Run>);

fn run_wants(ctx: &Session, cell: &Cell, cases: &[Case], slews: &[f64], loads: &[f64], wants: &[Want], what: &str) -> Result<Made> {
    let offsets = |w: &Want| -> Vec<f64> {
        let mut o = vec![0.0; cases[w.case].sw.pins.len()];
        o[1] = w.skew;
        o
    };
    let decks: Vec<Deck> = wants
        .iter()
        .map(|w| {
            let case = &cases[w.case];
            deck::mis_deck(&ctx.templates, cell, &ctx.corner, &case.sw, slews[w.slew], loads[w.load], &offsets(w), &window(&ctx.corner, case, loads[w.load])?)
        })
        .collect::<Result<_>>()?;
    let measured = ctx.run(&decks, &format!("{} {what}", cell.name))?;
    let runs = wants
        .iter()
        .zip(&measured)
        .zip(&decks)
        .map(|((w, m), d)| {
            deck::read_run(&ctx.corner, &cases[w.case].sw, slews[w.slew], loads[w.load], &offsets(w), m).with_context(|| d.title.clone())
        })
        .collect::<Result<_>>()?;
    Ok((decks, measured, runs))
}

fn sample(run: &Run, order: usize, unit: f64) -> Sample {
    // adding zero turns -0 into 0, so zero skew reads and prints one way in both orders
    let skew = if order == 0 { run.offsets[1] } else { -run.offsets[1] } + 0.0;
    Sample::new(skew / unit, skew * 1e12, run.single_delays[order] * 1e12, run.delays[order] * 1e12, run.single_transitions[order] * 1e12, run.transition * 1e12)
}

// the ordered pair's samples on its half, in skew order
fn samples(runs: &[Run], order: usize, unit: f64, half: Half) -> Vec<Sample> {
    let mut s: Vec<Sample> = runs.iter().map(|r| sample(r, order, unit)).filter(|s| half.holds(s.skew_ps)).collect();
    s.sort_by(|a, b| a.skew_ps.total_cmp(&b.skew_ps));
    s
}

// three slews and three loads of the grid: the first, the middle and the last
pub fn sweep_indices(count: usize) -> Result<[usize; 3]> {
    if count < 3 {
        bail!("a sweep needs three or more index values, the grid has {count}");
    }
    Ok([0, count / 2, count - 1])
}

pub fn sweep_cell(ctx: &Session, cell: &Cell, model: &CellModel) -> Result<CellSweep> {
    let start = (*ctx.runner.simulated.lock().unwrap(), *ctx.runner.cached.lock().unwrap(), *ctx.runner.processes.lock().unwrap(), *ctx.runner.core_seconds.lock().unwrap());
    // the grid as the model file gives it back
    let pick = |axis: &[f64], scale: f64| -> Result<Vec<f64>> { Ok(sweep_indices(axis.len())?.iter().map(|&i| axis[i] * scale).collect()) };
    let slews = pick(&model.slews_ps, 1e-12)?;
    let loads = pick(&model.loads_ff, 1e-15)?;
    let mut cases = Vec::new();
    let mut halves = Vec::new();
    for pair in &cell.pairs {
        halves.push(half_window(cell, pair)?);
        cases.push(case(cell, model, Switching::pair(pair))?);
    }
    let pairs = cases.len();
    for group in cells::parallel_groups(&cell.inputs, &cell.truth)? {
        let sw = Switching { pins: group.pins, edges: group.edges, side: group.side_state, output_edge: group.output_edge, relation: Relation::Parallel };
        cases.push(case(cell, model, sw)?);
    }
    let lines: Vec<(usize, usize, usize)> =
        (0..cases.len()).flat_map(|c| (0..3).flat_map(move |i| (0..3).map(move |j| (c, i, j)))).collect();

    // zero skew, which gives each line its unit
    let zero: Vec<Want> = lines.iter().map(|&(case, slew, load)| Want { case, slew, load, skew: 0.0 }).collect();
    let (zero_decks, zero_measured, first) = run_wants(ctx, cell, &cases, &slews, &loads, &zero, "MIS at zero skew")?;
    let mut runs: Vec<Vec<Run>> = first.into_iter().map(|r| vec![r]).collect();
    let units: Vec<[f64; 2]> = lines
        .iter()
        .zip(&runs)
        .map(|(&(case, slew, _), r)| {
            let unit = |k: usize| -> Result<f64> {
                let u = r[0].single_delays[k] + slews[slew];
                if !(u > 0.0) {
                    bail!("{} {}: d_single + s is {:.2} ps, so it gives no skew unit", cell.name, cases[case].sw.label(), u * 1e12);
                }
                Ok(u)
            };
            Ok([unit(0)?, if cases[case].sw.pins.len() > 1 { unit(1)? } else { f64::NAN }])
        })
        .collect::<Result<_>>()?;

    // the regular skews of both orders of every pair
    let mut wants = Vec::new();
    for (l, &(case, slew, load)) in lines.iter().enumerate() {
        if case >= pairs {
            continue;
        }
        let sign = halves[case].sign();
        for x in &SKEW_UNITS[1..] {
            wants.push((l, Want { case, slew, load, skew: sign * x * units[l][0] }, None));
            wants.push((l, Want { case, slew, load, skew: -sign * x * units[l][1] }, None));
        }
    }
    let mut round = 0;
    let mut split_errors: BTreeMap<(usize, usize), f64> = BTreeMap::new();
    // halves of an interval whose added skew lay on the line between its ends, per line and order
    let mut straight: BTreeMap<(usize, usize), Vec<(f64, f64)>> = BTreeMap::new();
    while !wants.is_empty() {
        let which: Vec<Want> = wants.iter().map(|w| w.1).collect();
        let what = if round == 0 { "MIS skew sweep".to_string() } else { format!("MIS added skews, round {round}") };
        let mut this_round: BTreeMap<(usize, usize), f64> = BTreeMap::new();
        for ((l, _, split), run) in wants.iter().zip(run_wants(ctx, cell, &cases, &slews, &loads, &which, &what)?.2) {
            if let Some((order, split)) = split {
                let e = split_error(split, &sample(&run, *order, units[*l][*order]));
                let worst = this_round.entry((*l, *order)).or_insert(0.0);
                *worst = worst.max(e);
                if closes(e) {
                    let skew = sample(&run, *order, units[*l][*order]).skew_ps;
                    let (a, b) = split.ends;
                    straight.entry((*l, *order)).or_default().extend([(a, skew), (skew, b)]);
                }
            }
            runs[*l].push(run);
        }
        split_errors.extend(this_round);
        if round == 0 {
            for (l, &(case, slew, load)) in lines.iter().enumerate().filter(|(_, c)| c.0 < pairs) {
                for order in 0..2 {
                    let s = samples(&runs[l], order, units[l][order], halves[case]);
                    check_lead(&s, units[l][order] * 1e12).with_context(|| {
                        let sw = &cases[case].sw;
                        let (related, aggressor) = if order == 0 { (&sw.pins[0], &sw.pins[1]) } else { (&sw.pins[1], &sw.pins[0]) };
                        format!("{} {related} with {aggressor} at {:.1} ps, {:.2} fF", cell.name, slews[slew] * 1e12, loads[load] * 1e15)
                    })?;
                }
            }
        }
        round += 1;
        wants.clear();
        if round > EXTRA_ROUNDS {
            break;
        }
        for (l, &(case, slew, load)) in lines.iter().enumerate() {
            if case >= pairs {
                continue;
            }
            for order in 0..2 {
                let s = samples(&runs[l], order, units[l][order], halves[case]);
                let closed = straight.get(&(l, order)).map(Vec::as_slice).unwrap_or(&[]);
                let (split, _) = split_skews(&s, MOST_SKEWS.saturating_sub(s.len()), closed);
                for split in split {
                    let skew = if order == 0 { split.skew_ps * 1e-12 } else { -split.skew_ps * 1e-12 };
                    wants.push((l, Want { case, slew, load, skew }, Some((order, split))));
                }
            }
        }
    }

    // tables of each ordered pair
    let mut orders = Vec::new();
    for (case, pair) in cell.pairs.iter().enumerate() {
        for order in 0..2 {
            let (related, aggressor, related_edge, aggressor_edge) = if order == 0 {
                (&pair.related, &pair.aggressor, pair.related_edge, pair.aggressor_edge)
            } else {
                (&pair.aggressor, &pair.related, pair.aggressor_edge, pair.related_edge)
            };
            let mut out = Vec::new();
            for (l, &(c, slew, load)) in lines.iter().enumerate() {
                if c != case {
                    continue;
                }
                let unit = units[l][order];
                let s = samples(&runs[l], order, unit, halves[case]);
                let (_, open) = split_skews(&s, 0, straight.get(&(l, order)).map(Vec::as_slice).unwrap_or(&[]));
                let at: Vec<AtSkew> = s.iter().map(|x| AtSkew { skew: x.skew_units, delay: x.delay_ps, transition: x.transition_ps }).collect();
                let half = halves[case];
                let least = select::least(&at, half)?;
                let greatest = select::greatest(&at, half)?;
                let split_error = split_errors.get(&(l, order)).copied();
                out.push(Line { slew_ps: slews[slew] * 1e12, load_ff: loads[load] * 1e15, unit_ps: unit * 1e12, samples: s, least, greatest, open_intervals: open, split_error });
            }
            orders.push(Order {
                related: related.clone(),
                aggressor: aggressor.clone(),
                related_edge,
                aggressor_edge,
                output_edge: pair.output_edge,
                relation: pair.relation,
                side_state: pair.side_state.clone(),
                half: halves[case],
                lines: out,
            });
        }
    }
    let groups = cases[pairs..]
        .iter()
        .enumerate()
        .map(|(g, case)| GroupSweep {
            pins: case.sw.pins.clone(),
            edges: case.sw.edges.clone(),
            output_edge: case.sw.output_edge,
            side_state: case.sw.side.clone(),
            lines: lines
                .iter()
                .zip(&runs)
                .filter(|((c, _, _), _)| *c == pairs + g)
                .map(|(_, r)| GroupLine {
                    slew_ps: r[0].slew * 1e12,
                    load_ff: r[0].load * 1e15,
                    single_delays_ps: r[0].single_delays.iter().map(|d| d * 1e12).collect(),
                    delays_ps: r[0].delays.iter().map(|d| d * 1e12).collect(),
                    single_transitions_ps: r[0].single_transitions.iter().map(|t| t * 1e12).collect(),
                    transition_ps: r[0].transition * 1e12,
                })
                .collect(),
        })
        .collect();

    // every zero-skew run again at half its largest step
    let mut halvings = Vec::new();
    let mut again = Vec::new();
    for (l, (d, m)) in zero_decks.iter().zip(&zero_measured).enumerate() {
        let step = match decks::edge_step(d, m)? {
            Some(step) => step,
            None => d.batch.as_ref().map(|b| b.timing.max_step).unwrap_or(f64::NAN),
        };
        again.push((l, ctx.templates.restep(d, 0.5 * step)?, step));
    }
    let halved_decks: Vec<Deck> = again.iter().map(|a| a.1.clone()).collect();
    let halved = ctx.run(&halved_decks, &format!("{} zero-skew runs at half their step", cell.name))?;
    for ((l, d, step), m) in again.iter().zip(&halved) {
        let (case, slew, load) = lines[*l];
        let c = &cases[case];
        let h = deck::read_run(&ctx.corner, &c.sw, slews[slew], loads[load], &vec![0.0; c.sw.pins.len()], m).with_context(|| d.title.clone())?;
        let r = &runs[*l][0];
        for k in 0..c.sw.pins.len() {
            halvings.push(Halving {
                class: Class { relation: c.sw.relation, output_edge: c.sw.output_edge },
                pins: if k == 0 { c.sw.label() } else { format!("{} ({} related)", c.sw.label(), c.sw.pins[k]) },
                slew_ps: slews[slew] * 1e12,
                load_ff: loads[load] * 1e15,
                step_ps: step * 1e12,
                single_delay_ps: r.single_delays[k] * 1e12,
                delay_ps: r.delays[k] * 1e12,
                halved_single_delay_ps: h.single_delays[k] * 1e12,
                halved_delay_ps: h.delays[k] * 1e12,
            });
        }
    }

    let end = (*ctx.runner.simulated.lock().unwrap(), *ctx.runner.cached.lock().unwrap(), *ctx.runner.processes.lock().unwrap(), *ctx.runner.core_seconds.lock().unwrap());
    let cost = Cost { runs: end.0 - start.0, cached: end.1 - start.1, processes: end.2 - start.2, core_seconds: end.3 - start.3 };
    Ok(CellSweep { cell: cell.name.clone(), corner: ctx.corner.name.clone(), cost, orders, groups, halvings })
}

// the sweep of every MIS cell of the run, after characterise has written their models
pub fn sweep(cfg: &Config) -> Result<Vec<CellSweep>> {
    let ctx = session::open(cfg)?;
    sweep_with(&ctx, cfg)
}

pub fn sweep_with(ctx: &Session, cfg: &Config) -> Result<Vec<CellSweep>> {
    let names: Vec<&String> = cfg.cells.iter().filter(|c| MIS_CELLS.contains(&c.as_str())).collect();
    for name in cfg.cells.iter().filter(|c| !MIS_CELLS.contains(&c.as_str())) {
        let cell = flow::read_cell(cfg, name).with_context(|| format!("{name}: characterise writes the cell before its MIS sweep"))?;
        if !cell.pairs.is_empty() {
            eprintln!("{name}: its {} input pairs are not swept in this release (signoff/pending)", cell.pairs.len());
        }
    }
    if names.is_empty() {
        eprintln!("no cell of the run is swept for MIS, whose cells are {}", MIS_CELLS.join(", "));
        return Ok(Vec::new());
    }
    let out = sweep_in(ctx, cfg, &names)?;
    eprintln!("MIS sweep: {}", ctx.tally());
    Ok(out)
}

pub fn sweep_in(ctx: &Session, cfg: &Config, names: &[&String]) -> Result<Vec<CellSweep>> {
    let mut out = Vec::new();
    for &name in names {
        let cell = flow::read_cell(cfg, name).with_context(|| format!("{name}: characterise writes the cell before its MIS sweep"))?;
        let model = CellModel::read(&cfg.model_dir().join(format!("{name}.toml")))?;
        let sweep = sweep_cell(ctx, &cell, &model)?;
        sweep.write(&sweep_path(cfg, name))?;
        eprintln!("{name}: MIS sweep written to {}", sweep_path(cfg, name).display());
        out.push(sweep);
    }
    Ok(out)
}

// the MIS cells of a run, each once
pub fn mis_cells(cfg: &Config) -> Vec<&String> {
    cfg.cells.iter().filter(|c| MIS_CELLS.contains(&c.as_str())).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_cell(name: &str) -> Cell {
        cells::load_cell(&crate::kit::pdk_root().unwrap(), name).unwrap()
    }

    #[test]
    fn the_half_window_comes_from_the_truth_table_in_both_senses() {
        for name in ["nand3_2", "nor2_4"] {
            let cell = kit_cell(name);
            for pair in &cell.pairs {
                let expected = match pair.relation {
                    Relation::Parallel => Half::WithOrAfter,
                    Relation::Series => Half::WithOrBefore,
                };
                assert_eq!(half_window(&cell, pair).unwrap(), expected, "{name} {pair:?}");
            }
        }
        // nand3_2 A and B rising need each other, falling either alone raises Y
        let cell = kit_cell("nand3_2");
        let rising = cell.pairs.iter().find(|p| p.related_edge == Edge::Rise).unwrap();
        assert_eq!(half_window(&cell, rising).unwrap(), Half::WithOrBefore);
        let falling = cell.pairs.iter().find(|p| p.related_edge == Edge::Fall).unwrap();
        assert_eq!(half_window(&cell, falling).unwrap(), Half::WithOrAfter);
    }

    #[test]
    fn a_pair_that_does_not_switch_or_acts_alone_fails() {
        let mut cell = kit_cell("nand3_2");
        let mut pair = cell.pairs[0].clone();
        // with C low the output stays high whatever A and B do
        pair.side_state.insert("C".into(), false);
        assert!(half_window(&cell, &pair).unwrap_err().to_string().contains("does not switch"));
        // Y = A: A alone switches the output, B alone does not
        cell.inputs = vec!["A".into(), "B".into()];
        cell.truth = vec![false, true, false, true];
        let mixed = Pair {
            related: "A".into(),
            aggressor: "B".into(),
            related_edge: Edge::Rise,
            aggressor_edge: Edge::Rise,
            output_edge: Edge::Rise,
            side_state: SideState::new(),
            relation: Relation::Parallel,
        };
        assert!(half_window(&cell, &mixed).unwrap_err().to_string().contains("alone"));
        let unknown = Pair { related: "D".into(), ..mixed };
        assert!(half_window(&cell, &unknown).is_err());
    }

    fn halving(class: Class, single: f64, k: f64, halved_k: f64) -> Halving {
        Halving {
            class,
            pins: "A+B".into(),
            slew_ps: 10.0,
            load_ff: 1.0,
            step_ps: 1.0,
            single_delay_ps: single,
            delay_ps: k * single,
            halved_single_delay_ps: single,
            halved_delay_ps: halved_k * single,
        }
    }

    #[test]
    fn the_floor_is_the_least_d_single_from_which_up_k_held_at_half_the_step() {
        let parallel = Class { relation: Relation::Parallel, output_edge: Edge::Rise };
        let series = Class { relation: Relation::Series, output_edge: Edge::Fall };
        // every run held: the least positive d_single, a negative one left out
        let held = [halving(parallel, 50.0, 0.7, 0.701), halving(parallel, 12.0, 0.8, 0.805), halving(parallel, -8.0, 1.9, 3.0)];
        for runs in [held.to_vec(), held.iter().rev().cloned().collect()] {
            assert_eq!(floors(&runs).unwrap()[&parallel], 12.0);
        }
        // a move of k just past the limit at 15 ps puts the floor at the next d_single up
        let moved = [halving(series, 12.0, 10.0, 10.001), halving(series, 15.0, 5.0, 5.0101), halving(series, 20.0, 2.0, 2.0), halving(series, 60.0, 1.2, 1.2)];
        for runs in [moved.to_vec(), moved.iter().rev().cloned().collect()] {
            assert_eq!(floors(&runs).unwrap()[&series], 20.0);
        }
        let within = [halving(series, 15.0, 5.0, 5.0099), halving(series, 20.0, 2.0, 2.0)];
        assert_eq!(floors(&within).unwrap()[&series], 15.0);
        // the largest moved: no k in the class
        assert_eq!(floors(&[halving(series, 60.0, 1.2, 1.25), halving(series, 20.0, 2.0, 2.0)]).unwrap()[&series], f64::INFINITY);
        let mut garbled = halving(series, 60.0, 1.2, 1.2);
        garbled.halved_delay_ps = f64::NAN;
        assert!(floors(&[garbled]).is_err());
    }

    #[test]
    fn k_is_undefined_just_below_the_floor_and_defined_at_it() {
        let floor = 40.0;
        assert_eq!(k_factor(40.0, 30.0, floor), Some(0.75));
        assert_eq!(k_factor(39.99, 30.0, floor), None);
        // the same d_single measured again at another step, 2 fs under the floor, and 5 fs
        // under it, past the tolerance of 4 fs
        assert_eq!(k_factor(39.998, 30.0, floor), Some(30.0 / 39.998));
        assert_eq!(k_factor(39.995, 30.0, floor), None);
        assert_eq!(k_factor(-76.6, -149.0, floor), None);
        assert_eq!(k_factor(f64::NAN, 30.0, floor), None);
        assert_eq!(k_factor(50.0, f64::NAN, floor), None);
        // a zero floor still needs a positive d_single
        assert_eq!(k_factor(0.0, 1.0, 0.0), None);
    }

    fn at(skew_ps: f64, delay_shift: f64, delay_ps: f64, transition_shift: f64) -> Sample {
        Sample::new(skew_ps / 100.0, skew_ps, delay_ps - delay_shift, delay_ps, 50.0 - transition_shift, 50.0)
    }

    #[test]
    fn a_skew_is_added_where_neighbouring_shifts_differ_past_the_bound() {
        // 2 ps is the bound below 40 ps, 5% above it
        let within = [at(0.0, -10.0, 30.0, 0.0), at(25.0, -8.0, 32.0, 0.0)];
        assert_eq!(skews(split_skews(&within, 5, &[])), (vec![], 0));
        let past = [at(0.0, -10.0, 30.0, 0.0), at(25.0, -7.99, 32.0, 0.0)];
        assert_eq!(skews(split_skews(&past, 5, &[])), (vec![12.5], 1));
        let heavy = [at(0.0, -100.0, 400.0, 0.0), at(50.0, -80.0, 420.0, 0.0)];
        assert_eq!(skews(split_skews(&heavy, 5, &[])), (vec![], 0));
        let heavy_past = [at(0.0, -100.0, 400.0, 0.0), at(50.0, -79.9, 420.0, 0.0)];
        assert_eq!(skews(split_skews(&heavy_past, 5, &[])).0, vec![25.0]);
        // a transition shift alone splits as well
        let transition = [at(-50.0, 0.0, 30.0, -6.0), at(0.0, 0.0, 30.0, -3.0)];
        assert_eq!(skews(split_skews(&transition, 5, &[])).0, vec![-25.0]);
    }

    #[test]
    fn added_skews_take_the_widest_first_and_stop_at_the_room() {
        let s = [at(0.0, -20.0, 30.0, 0.0), at(10.0, -10.0, 30.0, 0.0), at(20.0, -7.0, 30.0, 0.0), at(40.0, 0.0, 30.0, 0.0)];
        assert_eq!(skews(split_skews(&s, 5, &[])), (vec![5.0, 30.0, 15.0], 3));
        assert_eq!(skews(split_skews(&s, 1, &[])), (vec![5.0], 3));
        assert_eq!(skews(split_skews(&s, 0, &[])), (vec![], 3));
        let reversed = [at(0.0, -7.0, 30.0, 0.0), at(10.0, -10.0, 30.0, 0.0), at(20.0, -20.0, 30.0, 0.0)];
        assert_eq!(skews(split_skews(&reversed, 1, &[])), (vec![15.0], 2));
    }

    #[test]
    fn the_related_pin_leads_at_the_farthest_skew() {
        // unit 100 ps: a shift of 50 ps at two units is the limit, just past it fails
        let after = |shift: f64| [at(0.0, -30.0, 30.0, 0.0), at(200.0, shift, 80.0, 0.0)];
        check_lead(&after(-50.0), 100.0).unwrap();
        check_lead(&after(50.0), 100.0).unwrap();
        assert!(check_lead(&after(-50.01), 100.0).unwrap_err().to_string().contains("wrong sign"));
        // an aggressor leading by two units moves the delay by about two units
        assert!(check_lead(&after(-200.0), 100.0).is_err());
        let before = [at(-200.0, 201.0, 280.0, 0.0), at(0.0, 10.0, 90.0, 0.0)];
        assert!(check_lead(&before, 100.0).is_err());
        assert!(check_lead(&[at(0.0, f64::NAN, 30.0, 0.0)], 100.0).is_err());
        assert!(check_lead(&[], 100.0).is_err());
    }

    #[test]
    fn the_tail_is_the_farthest_skew_on_either_side() {
        let before = [at(-200.0, 3.0, 30.0, 0.0), at(-100.0, 8.0, 30.0, 0.0), at(0.0, 12.0, 30.0, 0.0)];
        assert!((tail(&before).unwrap() - 1.5).abs() < 1e-12);
        let after = [at(0.0, -12.0, 30.0, 0.0), at(100.0, -1.0, 30.0, 0.0), at(200.0, 0.0, 30.0, -2.5)];
        assert!((tail(&after).unwrap() - 1.0).abs() < 1e-12);
        assert_eq!(tail(&[]), None);
    }

    #[test]
    fn a_straight_interval_is_not_split_again() {
        // 483 ps down to 0 in a straight line: neighbours differ past the bound, yet the halves
        // of a split whose skew lay on the line are closed
        let s = [at(0.0, -480.0, 500.0, 0.0), at(50.0, -240.0, 740.0, 0.0), at(100.0, 0.0, 980.0, 0.0)];
        assert_eq!(skews(split_skews(&s, 5, &[])), (vec![25.0, 75.0], 2));
        assert_eq!(skews(split_skews(&s, 5, &[(0.0, 50.0)])), (vec![75.0], 1));
        assert_eq!(skews(split_skews(&s, 5, &[(0.0, 50.0), (50.0, 100.0)])), (vec![], 0));
        // an interval is named by its ends in skew order
        assert_eq!(skews(split_skews(&s, 5, &[(50.0, 0.0)])).1, 2);
    }

    fn skews((splits, open): (Vec<Split>, usize)) -> (Vec<f64>, usize) {
        (splits.iter().map(|s| s.skew_ps).collect(), open)
    }

    #[test]
    fn an_added_skew_is_judged_against_the_line_between_its_neighbours() {
        let (splits, _) = split_skews(&[at(0.0, -20.0, 30.0, -4.0), at(10.0, -10.0, 30.0, 0.0)], 1, &[]);
        assert_eq!((splits[0].delay_shift, splits[0].transition_shift), (-15.0, -2.0));
        // 2 ps off the line is the bound below 40 ps; 5% of 200 ps is 10 ps
        assert!((split_error(&splits[0], &at(5.0, -13.0, 30.0, -2.0)) - 1.0).abs() < 1e-12);
        assert!((split_error(&splits[0], &at(5.0, -15.0, 30.0, -5.0)) - 1.2).abs() < 1e-12);
        assert!((split_error(&splits[0], &at(5.0, -20.0, 200.0, -2.0)) - 0.5).abs() < 1e-12);
        // on the bound the interval closes, just past it the halves stay open
        assert!(closes(split_error(&splits[0], &at(5.0, -13.0, 30.0, -2.0))));
        assert!(!closes(split_error(&splits[0], &at(5.0, -12.99, 30.0, -2.0))));
        assert!(!closes(f64::NAN));
    }

    #[test]
    fn sweep_slews_and_loads_are_first_middle_and_last() {
        assert_eq!(sweep_indices(7).unwrap(), [0, 3, 6]);
        assert_eq!(sweep_indices(3).unwrap(), [0, 1, 2]);
        assert!(sweep_indices(2).is_err());
    }
}
