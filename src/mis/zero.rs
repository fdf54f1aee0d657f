use crate::kit::cells::{self, Cell, Edge, Relation, Sense};
use crate::kit::config::{Config, edge_name};
use crate::mis::deck::{self, Run, Switching};
use crate::mis::{Class, Cost, k_factor, lines_window};
use crate::model::flow::{AFTER_MISS, FORM, ORDER, STOP_RULE};
use crate::model::points::{self, Draw};
use crate::model::refine::{self, Judged, Refined};
use crate::model::residual::Scale;
use crate::model::stop::{self, Predictor, predicted_error};
use crate::model::{self, CellModel, EdgeEval, EdgeModel};
use crate::runs::decks::{Deck, DriveLines};
use crate::runs::session::{Point, Session};
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// the bound on k, absolute, for every class
pub const K_BOUND: f64 = 0.05;

// the inputs that switch at zero skew in one run: a pair of the cell stage or a parallel group
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Case {
    pub switching: Switching,
    pub group: bool,
    // s0 lines of each input's single-input state, in the order of the inputs, for the window
    pub lines: Vec<DriveLines>,
}

impl Case {
    pub fn class(&self) -> Class {
        Class { relation: self.switching.relation, output_edge: self.switching.output_edge }
    }
}

// one zero-skew arc: the delay from input `index` of its case with every input of the case
// crossing 50% at once, fitted with the single-input form, and d_single of the same input
// alone, from the same runs
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ZeroArc {
    pub case: usize,
    pub index: usize,
    pub related: String,
    pub sense: Sense,
    pub cin_ff: f64,
    pub vm_v: f64,
    pub floor_ps: f64,
    pub training_runs: usize,
    pub points_ps_ff: Vec<[f64; 2]>,
    pub mis: EdgeModel,
    pub single: EdgeModel,
    pub rounds: usize,
    pub probes: usize,
    // judged after the probes: points, worst error over the bound (delay and transition of both
    // copies, and k over K_BOUND) and where
    pub judged_points: usize,
    pub first_error: f64,
    pub worst_error: f64,
    pub worst_at_ps_ff: [f64; 2],
}

impl ZeroArc {
    pub fn misses(&self) -> bool {
        !(self.worst_error <= 1.0)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellZero {
    pub cell: String,
    pub corner: String,
    pub tau_ps: f64,
    pub s0_ps: f64,
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    pub cost: Cost,
    pub cases: Vec<Case>,
    pub arcs: Vec<ZeroArc>,
}

impl CellZero {
    pub fn write(&self, path: &Path) -> Result<()> {
        crate::kit::write_toml(path, self)
    }

    pub fn read(path: &Path) -> Result<Self> {
        crate::kit::read_toml(path)
    }

    pub fn label(&self, arc: &ZeroArc) -> String {
        let sw = &self.cases[arc.case].switching;
        let others: Vec<&str> = sw.pins.iter().filter(|p| **p != arc.related).map(String::as_str).collect();
        format!("{} {} with {} at zero skew, output {}", self.cell, arc.related, others.join(" and "), edge_name(sw.output_edge))
    }

    fn axes(&self) -> ((f64, f64), (f64, f64)) {
        let (s, c) = (&self.slews_ps, &self.loads_ff);
        ((s[0] * 1e-12, s[s.len() - 1] * 1e-12), (c[0] * 1e-15, c[c.len() - 1] * 1e-15))
    }

    // d_MIS, d_single, the MIS transition and the single transition of an arc, in seconds
    pub fn eval(&self, arc: &ZeroArc) -> Result<impl Fn(f64, f64) -> [f64; 4] + use<>> {
        let (slew_axis, load_axis) = self.axes();
        let tau = self.tau_ps * 1e-12;
        let cin = arc.cin_ff * 1e-15;
        let mis = EdgeEval::new(tau, cin, arc.mis.clone(), slew_axis, load_axis)?;
        let single = EdgeEval::new(tau, cin, arc.single.clone(), slew_axis, load_axis)?;
        Ok(move |s: f64, c: f64| [mis.delay(s, c), single.delay(s, c), mis.transition(s, c), single.transition(s, c)])
    }
}

pub fn zero_path(cfg: &Config, cell: &str) -> PathBuf {
    cfg.model_dir().join("mis").join(format!("{cell}.zero.toml"))
}

// a run of a case read for input k: d_MIS in the rise slots, d_single in the fall slots
pub fn paired_point(run: &Run, k: usize) -> Point {
    Point {
        slew: run.slew,
        load: run.load,
        cell_rise: run.delays[k],
        cell_fall: run.single_delays[k],
        rise_transition: run.transition,
        fall_transition: run.single_transitions[k],
    }
}

// the MIS copy's values, or the single copy's, in both edges' slots of a point, so that either
// fits as an edge of its own
pub fn mis_values(p: &Point) -> Point {
    Point { cell_fall: p.cell_rise, fall_transition: p.rise_transition, ..*p }
}

pub fn single_values(p: &Point) -> Point {
    Point { cell_rise: p.cell_fall, rise_transition: p.fall_transition, ..*p }
}

// the error in k of a prediction against a paired run, where the run's d_single defines k;
// a predicted d_single that is not positive there predicts no k
pub fn k_error(predicted: [f64; 4], run: &Point, floor_ps: f64) -> Option<f64> {
    let measured = k_factor(run.cell_fall * 1e12, run.cell_rise * 1e12, floor_ps)?;
    if !(predicted[1] > 0.0) {
        return Some(f64::INFINITY);
    }
    Some((predicted[0] / predicted[1] - measured).abs())
}

// the error of a zero-skew prediction over its bounds: delay and transition of both copies
// against 5% or 2 ps, and k against K_BOUND where it is defined
pub fn zero_error(predicted: [f64; 4], run: &Point, floor_ps: f64) -> f64 {
    let values = predicted_error(predicted, run);
    match k_error(predicted, run, floor_ps) {
        Some(e) => stop::worse(values, e / K_BOUND),
        None => values,
    }
}

// points a zero-skew arc is judged at after its probes: the third points along the grid's outer
// lines and three off-grid draws, none of them a point of the fit
pub fn judged_points(label: &str, slews: &[f64], loads: &[f64], fit: &[(f64, f64)]) -> Result<Vec<(f64, f64)>> {
    let mut out = points::outer_thirds(slews, loads).with_context(|| format!("{label}: judged points"))?;
    let mut draw = Draw::new(points::SEED, label);
    for _ in 0..points::OFF_GRID_POINTS {
        let s = draw.off_grid(slews);
        let c = draw.off_grid(loads);
        out.push((s, c));
    }
    points::check_unseen(label, &out, fit)?;
    Ok(out)
}

// the cases of a cell: every pair of the cell stage, then every parallel group of three or more
pub fn cases(cell: &Cell, model: &CellModel) -> Result<Vec<Case>> {
    let mut out = Vec::new();
    for pair in &cell.pairs {
        let sw = Switching::pair(pair);
        out.push(Case { lines: crate::mis::alone_lines(cell, model, &sw)?, switching: sw, group: false });
    }
    for group in cells::parallel_groups(&cell.inputs, &cell.truth)? {
        let sw = Switching { pins: group.pins, edges: group.edges, side: group.side_state, output_edge: group.output_edge, relation: Relation::Parallel };
        out.push(Case { lines: crate::mis::alone_lines(cell, model, &sw)?, switching: sw, group: true });
    }
    Ok(out)
}

// runs of cases at points, each distinct deck once
pub fn run_cases(ctx: &Session, cell: &Cell, cases: &[Case], wants: &[(usize, f64, f64)], what: &str) -> Result<Vec<Run>> {
    let mut index: BTreeMap<(usize, [u64; 2]), usize> = BTreeMap::new();
    let mut unique: Vec<(usize, f64, f64)> = Vec::new();
    let mut which = Vec::with_capacity(wants.len());
    for &(case, s, c) in wants {
        let key = (case, [s.to_bits(), c.to_bits()]);
        let k = *index.entry(key).or_insert_with(|| {
            unique.push((case, s, c));
            unique.len() - 1
        });
        which.push(k);
    }
    let decks: Vec<Deck> = unique
        .iter()
        .map(|&(case, s, c)| {
            let sw = &cases[case].switching;
            let window = lines_window(&ctx.corner, &cases[case].lines, c).with_context(|| sw.label())?;
            deck::mis_deck(&ctx.templates, cell, &ctx.corner, sw, s, c, &vec![0.0; sw.pins.len()], &window)
        })
        .collect::<Result<_>>()?;
    let measured = ctx.run(&decks, &format!("{} {what}", cell.name))?;
    let runs: Vec<Run> = unique
        .iter()
        .zip(&measured)
        .zip(&decks)
        .map(|((&(case, s, c), m), d)| {
            let sw = &cases[case].switching;
            deck::read_run(&ctx.corner, sw, s, c, &vec![0.0; sw.pins.len()], m).with_context(|| d.title.clone())
        })
        .collect::<Result<_>>()?;
    Ok(which.into_iter().map(|k| runs[k].clone()).collect())
}

// one state of the fit: case and input
struct State {
    case: usize,
    index: usize,
    cin: f64,
    vm: f64,
    sense: Sense,
    floor_ps: f64,
    label: String,
}

// the zero-skew arcs of a cell, with the training, probes, stop rule and refinement after a miss
// of a single-input arc; `excluded` are points no probe may take (the replay points)
pub fn fit_cell(ctx: &Session, cell: &Cell, model: &CellModel, floors: &BTreeMap<Class, f64>, excluded: &[(f64, f64)]) -> Result<CellZero> {
    let start = (*ctx.runner.simulated.lock().unwrap(), *ctx.runner.cached.lock().unwrap(), *ctx.runner.processes.lock().unwrap(), *ctx.runner.core_seconds.lock().unwrap());
    let slews: Vec<f64> = model.slews_ps.iter().map(|s| s * 1e-12).collect();
    let loads: Vec<f64> = model.loads_ff.iter().map(|c| c * 1e-15).collect();
    let (tau, s0) = (model.tau_ps * 1e-12, model.s0_ps * 1e-12);
    let s0_index = slews.iter().position(|&s| points::same_value(s, s0)).ok_or_else(|| anyhow!("{}: s0 {:.2} ps is not a grid slew", cell.name, model.s0_ps))?;
    let training = model::training_indices(&slews, &loads, s0_index);
    let axes = ((slews[0], slews[slews.len() - 1]), (loads[0], loads[loads.len() - 1]));
    let cases = cases(cell, model)?;
    let mut states = Vec::new();
    for (c, case) in cases.iter().enumerate() {
        let sw = &case.switching;
        let class = case.class();
        let floor_ps = *floors.get(&class).ok_or_else(|| anyhow!("{}: no floor of the {} class", cell.name, class.name()))?;
        for (k, pin) in sw.pins.iter().enumerate() {
            let state = sw.alone_state(k);
            let arc = model
                .arcs
                .iter()
                .find(|a| &a.pin == pin && a.side_state == state)
                .ok_or_else(|| anyhow!("{}: the model has no state of {pin} alone", cell.name))?;
            let others: Vec<&str> = sw.pins.iter().filter(|p| *p != pin).map(String::as_str).collect();
            states.push(State {
                case: c,
                index: k,
                cin: arc.cin_ff * 1e-15,
                vm: arc.vm_v,
                sense: arc.sense,
                floor_ps,
                label: format!("{} {pin} with {} at zero skew, output {}", cell.name, others.join(" and "), edge_name(sw.output_edge)),
            });
        }
    }
    let edge_of = |st: &State| -> Edge { cases[st.case].switching.output_edge };
    let measure_states = |requests: &[(usize, f64, f64)], what: &str| -> Result<Vec<Point>> {
        let wants: Vec<(usize, f64, f64)> = requests.iter().map(|&(k, s, c)| (states[k].case, s, c)).collect();
        let runs = run_cases(ctx, cell, &cases, &wants, what)?;
        Ok(requests.iter().zip(&runs).map(|(&(k, _, _), r)| paired_point(r, states[k].index)).collect())
    };

    // training
    let train: Vec<(usize, f64, f64)> =
        (0..states.len()).flat_map(|k| training.iter().map(move |&(i, j)| (k, i, j))).map(|(k, i, j)| (k, slews[i], loads[j])).collect();
    let first = measure_states(&train, "zero-skew training")?;
    let mut refining: Vec<stop::State> = Vec::new();
    let reserved = points::reserved(&slews, &loads, &training, excluded);
    for k in 0..states.len() {
        let pts = first[k * training.len()..(k + 1) * training.len()].to_vec();
        refining.push(stop::State::new(pts, reserved.clone()));
    }
    let fit_state = |k: usize, pts: &[Point]| -> Result<(EdgeModel, EdgeModel)> {
        let st = &states[k];
        let edge = edge_of(st);
        let fit = |pts: Vec<Point>| {
            model::fit_edge(edge, st.sense, tau, st.cin, s0, st.vm, &ctx.corner, &pts, training.len(), axes, FORM, &Scale::ALL)
        };
        let mis = fit(pts.iter().map(mis_values).collect()).with_context(|| format!("fitting {} d_MIS", st.label))?;
        let single = fit(pts.iter().map(single_values).collect()).with_context(|| format!("fitting {} d_single", st.label))?;
        Ok((mis, single))
    };
    let predict = |k: usize, pts: &[Point]| -> Result<Predictor> {
        let (mis, single) = fit_state(k, pts)?;
        let cin = states[k].cin;
        let mis = EdgeEval::new(tau, cin, mis, axes.0, axes.1)?;
        let single = EdgeEval::new(tau, cin, single, axes.0, axes.1)?;
        Ok(Box::new(move |s, c| [mis.delay(s, c), single.delay(s, c), mis.transition(s, c), single.transition(s, c)]))
    };
    let no_left_out = |_: usize, _: &[Point]| -> Result<f64> { bail!("the zero-skew arcs stop on the predicted error") };
    let error = |k: usize, p: [f64; 4], m: &Point| zero_error(p, m, states[k].floor_ps);
    let mut round = 0;
    let mut measure = |probes: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
        round += 1;
        measure_states(probes, &format!("zero-skew probes, round {round}"))
    };
    STOP_RULE.refine_by(ORDER, &slews, &loads, &mut refining, &predict, &no_left_out, &mut measure, &error)?;

    // judged after the probes, one judged set a case, and refined again where a state misses
    let mut judged: Vec<Judged> = Vec::new();
    for (c, case) in cases.iter().enumerate() {
        let members: Vec<usize> = (0..states.len()).filter(|&k| states[k].case == c).collect();
        let mut fit_points: Vec<(f64, f64)> = Vec::new();
        for &k in &members {
            for p in &refining[k].points {
                if !fit_points.iter().any(|&q| points::same((p.slew, p.load), q)) {
                    fit_points.push((p.slew, p.load));
                }
            }
        }
        let label = format!("{} {} at zero skew, output {}", cell.name, case.switching.label(), edge_name(case.switching.output_edge));
        let pts = judged_points(&label, &slews, &loads, &fit_points)?;
        for &e in excluded {
            if pts.iter().any(|&q| points::same(q, e)) {
                bail!("{label}: a judged point is a replay point");
            }
        }
        judged.push(Judged { label, states: members, points: pts, runs: Vec::new(), seeded: 0 });
    }
    let requests: Vec<(usize, f64, f64)> = judged.iter().flat_map(|a| a.states.iter().flat_map(move |&k| a.points.iter().map(move |&(s, c)| (k, s, c)))).collect();
    let mut measured = measure_states(&requests, "zero-skew judged points")?.into_iter();
    for arc in &mut judged {
        arc.runs = arc.states.iter().map(|_| measured.by_ref().take(arc.points.len()).collect()).collect();
    }
    let mut after: Vec<Refined> = refining.iter().map(|st| Refined::new(st.points.clone(), excluded.to_vec())).collect();
    let mut judges: Vec<Predictor> = after.iter().enumerate().map(|(k, st)| predict(k, &st.points)).collect::<Result<_>>()?;
    let mut again = 0;
    let mut measure_again = |requests: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
        again += 1;
        measure_states(requests, &format!("zero-skew refinement after a miss, round {again}"))
    };
    refine::refine_by(AFTER_MISS, &slews, &loads, &mut judged, &mut after, &mut judges, &predict, &mut measure_again, &error)?;

    let mut arcs = Vec::new();
    for (k, (st, refined)) in states.iter().zip(&after).enumerate() {
        let judged_points = judged.iter().find(|a| a.states.contains(&k)).map_or(0, |a| a.points.len());
        let (mis, single) = fit_state(k, &refined.points)?;
        if refined.rounds > 0 || refined.misses() {
            eprintln!(
                "{}: {:.2} of the bound at first, refined in {} rounds to {:.2} at {:.1} ps, {:.3} fF{}",
                st.label,
                refined.first,
                refined.rounds,
                refined.worst,
                refined.at.0 * 1e12,
                refined.at.1 * 1e15,
                if refined.misses() { ", still beyond it at the cap" } else { "" }
            );
        }
        arcs.push(ZeroArc {
            case: st.case,
            index: st.index,
            related: cases[st.case].switching.pins[st.index].clone(),
            sense: st.sense,
            cin_ff: st.cin * 1e15,
            vm_v: st.vm,
            floor_ps: st.floor_ps,
            training_runs: refined.points.len(),
            points_ps_ff: refined.points.iter().map(|p| points::stored((p.slew, p.load))).collect(),
            mis,
            single,
            rounds: refined.rounds,
            probes: refined.probes,
            judged_points,
            first_error: refined.first,
            worst_error: refined.worst,
            worst_at_ps_ff: points::stored(refined.at),
        });
    }
    let end = (*ctx.runner.simulated.lock().unwrap(), *ctx.runner.cached.lock().unwrap(), *ctx.runner.processes.lock().unwrap(), *ctx.runner.core_seconds.lock().unwrap());
    let cost = Cost { runs: end.0 - start.0, cached: end.1 - start.1, processes: end.2 - start.2, core_seconds: end.3 - start.3 };
    Ok(CellZero {
        cell: cell.name.clone(),
        corner: ctx.corner.name.clone(),
        tau_ps: model.tau_ps,
        s0_ps: model.s0_ps,
        slews_ps: model.slews_ps.clone(),
        loads_ff: model.loads_ff.clone(),
        cost,
        cases,
        arcs,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(mis: f64, single: f64) -> Point {
        Point { slew: 1e-10, load: 1e-14, cell_rise: mis * 1e-12, cell_fall: single * 1e-12, rise_transition: 50e-12, fall_transition: 60e-12 }
    }

    fn predicted(mis: f64, single: f64) -> [f64; 4] {
        [mis * 1e-12, single * 1e-12, 50e-12, 60e-12]
    }

    #[test]
    fn k_error_is_held_to_its_bound_where_k_is_defined() {
        // k 2.0 measured; 2.049 and 2.051 predicted, with every value within its own bound
        let m = run(100.0, 50.0);
        assert!(zero_error(predicted(102.45, 50.0), &m, 20.0) < 1.0);
        assert!(zero_error(predicted(102.55, 50.0), &m, 20.0) > 1.0);
        // below the floor only the values' bounds hold
        assert!(zero_error(predicted(102.55, 50.0), &m, 60.0) < 1.0);
        // a predicted d_single that is not positive where k is defined is a miss
        assert_eq!(zero_error(predicted(100.0, 0.0), &m, 20.0), f64::INFINITY);
    }

    #[test]
    fn the_paired_slots_hold_one_copy_each() {
        let r = Run { slew: 1e-10, load: 2e-15, offsets: vec![0.0, 0.0], delays: vec![30e-12, 31e-12], transition: 40e-12, single_delays: vec![50e-12, 52e-12], single_transitions: vec![70e-12, 71e-12] };
        let p = paired_point(&r, 1);
        assert_eq!((p.cell_rise, p.cell_fall, p.rise_transition, p.fall_transition), (31e-12, 52e-12, 40e-12, 71e-12));
        let m = mis_values(&p);
        assert_eq!((m.cell_rise, m.cell_fall, m.rise_transition, m.fall_transition), (31e-12, 31e-12, 40e-12, 40e-12));
        let s = single_values(&p);
        assert_eq!((s.cell_rise, s.cell_fall, s.rise_transition, s.fall_transition), (52e-12, 52e-12, 71e-12, 71e-12));
    }

    #[test]
    fn an_arc_misses_just_past_its_bound_and_on_a_figure_that_is_not_a_number() {
        let edge = crate::model::sample_edge(Edge::Rise, 1.0, 2.0, 1.0, 2.0);
        let mut arc = ZeroArc {
            case: 0,
            index: 0,
            related: "A".into(),
            sense: Sense::Negative,
            cin_ff: 2.0,
            vm_v: 0.9,
            floor_ps: 10.0,
            training_runs: 34,
            points_ps_ff: Vec::new(),
            mis: edge.clone(),
            single: edge,
            rounds: 0,
            probes: 0,
            judged_points: 51,
            first_error: 0.5,
            worst_error: 0.5,
            worst_at_ps_ff: [10.0, 0.5],
        };
        for (worst, misses) in [(1.0, false), (0.999, false), (1.001, true), (f64::NAN, true), (f64::INFINITY, true)] {
            arc.worst_error = worst;
            assert_eq!(arc.misses(), misses, "{worst}");
        }
    }

    #[test]
    fn judged_points_refuse_a_fit_point() {
        let slews = [1e-11, 1e-10, 1e-9];
        let loads = [1e-15, 1e-14, 1e-13];
        let pts = judged_points("t", &slews, &loads, &[]).unwrap();
        assert!(judged_points("t", &slews, &loads, &[pts[0]]).is_err());
    }
}
