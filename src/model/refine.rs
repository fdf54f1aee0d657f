use crate::runs::session::Point;
use crate::model::points::{self, Draw};
use crate::model::stop::{Error, Measure, Predictor, predicted_error, values};
use anyhow::{Result, anyhow, bail};

// probes a round for a state that misses at validation, and the transients it may reach
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AfterMiss {
    pub round: usize,
    pub cap: usize,
}

// the judged points of one arc, its states' runs there, and how many of the points refinement seeded
#[derive(Debug, Clone)]
pub struct Judged {
    pub label: String,
    pub states: Vec<usize>,
    pub points: Vec<(f64, f64)>,
    // runs[i][j]: state states[i] at points[j]
    pub runs: Vec<Vec<Point>>,
    pub seeded: usize,
}

// one state under refinement: its fit points, the points it may never take, and the verdict
#[derive(Debug, Clone)]
pub struct Refined {
    pub points: Vec<Point>,
    pub excluded: Vec<(f64, f64)>,
    pub rounds: usize,
    pub probes: usize,
    pub worst: f64,
    pub at: (f64, f64),
    // the worst error and its point at the first judgement, before any refinement
    pub first: f64,
    pub first_at: (f64, f64),
}

impl Refined {
    pub fn new(points: Vec<Point>, excluded: Vec<(f64, f64)>) -> Self {
        Refined { points, excluded, rounds: 0, probes: 0, worst: f64::NAN, at: (f64::NAN, f64::NAN), first: f64::NAN, first_at: (f64::NAN, f64::NAN) }
    }

    // a figure that is not a number counts as a miss
    pub fn misses(&self) -> bool {
        self.worst.is_nan() || self.worst > 1.0
    }
}

fn unit(slews: &[f64], loads: &[f64], p: (f64, f64)) -> (f64, f64) {
    let span_s = (slews[slews.len() - 1] / slews[0]).ln();
    let span_c = (loads[loads.len() - 1] / loads[0]).ln();
    ((p.0 / slews[0]).ln() / span_s, (p.1 / loads[0]).ln() / span_c)
}

// the kit grid and midpoint candidates nearest a miss, in normalised log measure, none of them
// taken or excluded
pub fn beside(miss: (f64, f64), slews: &[f64], loads: &[f64], taken: &[(f64, f64)], excluded: &[(f64, f64)], count: usize) -> Vec<(f64, f64)> {
    let at = unit(slews, loads, miss);
    let mut candidates: Vec<((f64, f64), f64)> = points::lattice(slews, loads)
        .into_iter()
        .filter(|&p| !taken.iter().chain(excluded).any(|&q| points::same(p, q)))
        .map(|p| {
            let u = unit(slews, loads, p);
            (p, (u.0 - at.0).hypot(u.1 - at.1))
        })
        .collect();
    candidates.sort_by(|a, b| a.1.total_cmp(&b.1));
    candidates.into_iter().take(count).map(|c| c.0).collect()
}

// the kit interval that holds a value; the last index line belongs to the last interval
pub fn interval(axis: &[f64], value: f64) -> Result<usize> {
    if axis.len() < 2 {
        bail!("an axis of {} points has no interval", axis.len());
    }
    let inside = value.is_finite() && value >= axis[0] * (1.0 - 1e-9) && value <= axis[axis.len() - 1] * (1.0 + 1e-9);
    if !inside {
        bail!("{value:e} lies outside the grid from {:e} to {:e}", axis[0], axis[axis.len() - 1]);
    }
    Ok(axis.windows(2).position(|w| value < w[1] && !points::same_value(value, w[1])).unwrap_or(axis.len() - 2))
}

// a seeded point inside one kit interval, log-uniform and more than 5% in log from its lines
pub fn seeded_in(draw: &mut Draw, slews: &[f64], loads: &[f64], cell: (usize, usize)) -> Result<(f64, f64)> {
    let mut one = |axis: &[f64], k: usize| -> Result<f64> {
        let (lo, hi) = (axis[k].ln(), axis[k + 1].ln());
        let margin = 0.051;
        if hi - lo <= 2.0 * margin {
            bail!("the interval from {:e} to {:e} is too narrow for a seeded point", axis[k], axis[k + 1]);
        }
        Ok((lo + margin + (hi - lo - 2.0 * margin) * draw.next_unit()).exp())
    };
    let s = one(slews, cell.0)?;
    let c = one(loads, cell.1)?;
    Ok(points::from_stored(points::stored((s, c))))
}

// a fit of one state on its points, as the stop rule's rounds fit it
pub type Fit<'a> = dyn Fn(usize, &[Point]) -> Result<Predictor> + Sync + 'a;

// judge every state's model on its arc's points, and refine the states that miss: each round
// takes probes beside a state's worst miss and seeds a judged point inside every kit interval
// that missed, until no state misses or the misses are at the cap
#[allow(clippy::too_many_arguments)]
pub fn refine(
    rule: AfterMiss,
    slews: &[f64],
    loads: &[f64],
    arcs: &mut [Judged],
    states: &mut [Refined],
    models: &mut [Predictor],
    fit: &Fit<'_>,
    measure: &mut Measure<'_>,
) -> Result<()> {
    refine_by(rule, slews, loads, arcs, states, models, fit, measure, &|_, p, m| predicted_error(p, m))
}

// the same refinement, with the error of a prediction given
#[allow(clippy::too_many_arguments)]
pub fn refine_by(
    rule: AfterMiss,
    slews: &[f64],
    loads: &[f64],
    arcs: &mut [Judged],
    states: &mut [Refined],
    models: &mut [Predictor],
    fit: &Fit<'_>,
    measure: &mut Measure<'_>,
    error: &Error<'_>,
) -> Result<()> {
    if rule.round == 0 {
        bail!("a refinement round needs a probe");
    }
    let mut round = 0;
    loop {
        // judge
        let mut missed: Vec<Vec<(f64, f64)>> = vec![Vec::new(); arcs.len()];
        for (a, arc) in arcs.iter().enumerate() {
            for (i, &k) in arc.states.iter().enumerate() {
                let runs = &arc.runs[i];
                if runs.len() != arc.points.len() {
                    bail!("{}: {} runs of a state at {} judged points", arc.label, runs.len(), arc.points.len());
                }
                let model = models.get(k).ok_or_else(|| anyhow!("{}: no model of state {k}", arc.label))?;
                let state = &mut states[k];
                state.worst = 0.0;
                for (&p, run) in arc.points.iter().zip(runs) {
                    if !points::same(p, (run.slew, run.load)) {
                        bail!("{}: a run at {:.3} ps stands for the judged point at {:.3} ps", arc.label, run.slew * 1e12, p.0 * 1e12);
                    }
                    let predicted = model(p.0, p.1);
                    if !values(run).iter().chain(&predicted).all(|v| v.is_finite()) {
                        bail!("{}: a run or model value at {:.1} ps, {:.2} fF is not a number", arc.label, p.0 * 1e12, p.1 * 1e15);
                    }
                    let ratio = error(k, predicted, run);
                    if ratio > state.worst {
                        state.worst = ratio;
                        state.at = p;
                    }
                    if ratio > 1.0 && !missed[a].iter().any(|&q| points::same(p, q)) {
                        missed[a].push(p);
                    }
                }
                if round == 0 {
                    state.first = state.worst;
                    state.first_at = state.at;
                }
            }
        }

        // probes beside the worst miss of each state below the cap
        let mut requests: Vec<(usize, f64, f64)> = Vec::new();
        let mut refining = Vec::new();
        for (a, arc) in arcs.iter().enumerate() {
            for &k in &arc.states {
                let state = &states[k];
                if !state.misses() || state.points.len() >= rule.cap {
                    continue;
                }
                let taken: Vec<(f64, f64)> = state.points.iter().map(|p| (p.slew, p.load)).collect();
                let mut excluded = state.excluded.clone();
                excluded.extend(&arc.points);
                let count = rule.round.min(rule.cap - taken.len());
                let probes = beside(state.at, slews, loads, &taken, &excluded, count);
                if probes.is_empty() {
                    continue;
                }
                refining.push((a, k, probes.len()));
                requests.extend(probes.into_iter().map(|(s, c)| (k, s, c)));
            }
        }
        if requests.is_empty() {
            return Ok(());
        }
        round += 1;

        // a seeded point inside every kit interval that missed, run on every state of its arc
        let mut seeded: Vec<(usize, (f64, f64))> = Vec::new();
        for (a, arc) in arcs.iter().enumerate() {
            let mut cells: Vec<(usize, usize)> = Vec::new();
            for &(s, c) in &missed[a] {
                let cell = (interval(slews, s)?, interval(loads, c)?);
                if !cells.contains(&cell) {
                    cells.push(cell);
                }
            }
            let mut draw = Draw::new(points::SEED, &format!("{} refinement round {round}", arc.label));
            for cell in cells {
                seeded.push((a, seeded_in(&mut draw, slews, loads, cell)?));
            }
        }
        let probe_count = requests.len();
        for &(a, p) in &seeded {
            requests.extend(arcs[a].states.iter().map(|&k| (k, p.0, p.1)));
        }

        let measured = measure(&requests)?;
        if measured.len() != requests.len() {
            bail!("{} results for {} refinement runs", measured.len(), requests.len());
        }
        for (&(_, s, c), m) in requests.iter().zip(&measured) {
            if !points::same((m.slew, m.load), (s, c)) {
                bail!("a refinement result at {:.3} ps is not the run at {:.3} ps", m.slew * 1e12, s * 1e12);
            }
        }
        let (probes, rest) = measured.split_at(probe_count);
        for (&(k, _, _), p) in requests.iter().zip(probes) {
            states[k].points.push(*p);
            states[k].probes += 1;
        }
        let mut rest = rest.iter();
        for &(a, p) in &seeded {
            let arc = &mut arcs[a];
            arc.points.push(p);
            arc.seeded += 1;
            for runs in arc.runs.iter_mut() {
                runs.push(*rest.next().ok_or_else(|| anyhow!("fewer seeded results than runs"))?);
            }
        }

        // refit the refined states
        let fitted: Vec<Result<Predictor>> = std::thread::scope(|scope| {
            let handles: Vec<_> = refining
                .iter()
                .map(|&(_, k, _)| {
                    let points = &states[k].points;
                    scope.spawn(move || fit(k, points))
                })
                .collect();
            handles.into_iter().map(|h| h.join().expect("a refit thread panicked")).collect()
        });
        for (&(_, k, _), model) in refining.iter().zip(fitted) {
            models[k] = model?;
            states[k].rounds += 1;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 4] = [1e-11, 5e-11, 2e-10, 1e-9];
    const LOADS: [f64; 4] = [5e-16, 4e-15, 3e-14, 2e-13];
    const RULE: AfterMiss = AfterMiss { round: 3, cap: 12 };

    // a made-up cell: every value is 100 ps, but a model misses near the bend unless a fit point
    // lies within reach of it
    const BEND: (f64, f64) = (8e-11, 5e-16);

    fn truth(s: f64, c: f64) -> Point {
        Point { slew: s, load: c, cell_rise: 1e-10, cell_fall: 1e-10, rise_transition: 1e-10, fall_transition: 1e-10 }
    }

    fn distance(a: (f64, f64), b: (f64, f64)) -> f64 {
        let (u, v) = (unit(&SLEWS, &LOADS, a), unit(&SLEWS, &LOADS, b));
        (u.0 - v.0).hypot(u.1 - v.1)
    }

    // the model is 10% low within 0.2 of the bend until a fit point comes within `reach` of it
    fn model_for(points: &[Point], reach: f64) -> Predictor {
        let near = points.iter().any(|p| distance((p.slew, p.load), BEND) < reach);
        Box::new(move |s, c| {
            let v = if !near && distance((s, c), BEND) < 0.2 { 0.9e-10 } else { 1e-10 };
            [v; 4]
        })
    }

    fn training() -> Vec<Point> {
        [(1e-11, 5e-16), (5e-11, 5e-16), (1e-9, 5e-16), (5e-11, 2e-13)].iter().map(|&(s, c)| truth(s, c)).collect()
    }

    // the judged points: one beside the bend and one far from it, and a fixed case
    fn arc(states: Vec<usize>) -> Judged {
        let points = vec![(9e-11, 5e-16), (5e-10, 1e-13), (3e-10, 1e-14)];
        let runs = states.iter().map(|_| points.iter().map(|&(s, c)| truth(s, c)).collect()).collect();
        Judged { label: "nokit_cell/A/negative_unate".into(), states, points, runs, seeded: 0 }
    }

    fn state() -> Refined {
        Refined::new(training(), vec![(3e-10, 1e-14)])
    }

    #[derive(Debug)]
    struct Log(Vec<(usize, f64, f64)>);

    fn run(reach: f64, states: &mut [Refined], arcs: &mut [Judged]) -> Result<Log> {
        let mut models: Vec<Predictor> = states.iter().map(|s| model_for(&s.points, reach)).collect();
        let mut log = Log(Vec::new());
        let fit = move |_: usize, points: &[Point]| -> Result<Predictor> { Ok(model_for(points, reach)) };
        let mut measure = |requests: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
            log.0.extend_from_slice(requests);
            Ok(requests.iter().map(|&(_, s, c)| truth(s, c)).collect())
        };
        refine(RULE, &SLEWS, &LOADS, arcs, states, &mut models, &fit, &mut measure)?;
        Ok(log)
    }

    #[test]
    fn a_miss_gets_probes_beside_it_and_a_fresh_judgement() {
        let mut states = vec![state()];
        let mut arcs = vec![arc(vec![0])];
        let log = run(0.05, &mut states, &mut arcs).unwrap();
        let s = &states[0];
        assert_eq!((s.rounds, s.probes), (1, 3));
        assert!(s.worst <= 1.0, "{}", s.worst);
        assert!((s.first - 2.0).abs() < 1e-9 && points::same(s.first_at, (9e-11, 5e-16)), "{} at {:?}", s.first, s.first_at);

        // the probes are lattice points beside the miss, never a judged point
        let probes: Vec<(f64, f64)> = s.points[4..].iter().map(|p| (p.slew, p.load)).collect();
        let lattice = points::lattice(&SLEWS, &LOADS);
        for &p in &probes {
            assert!(lattice.iter().any(|&q| points::same(p, q)), "{p:?} is not a lattice point");
            assert!(!arcs[0].points.iter().any(|&q| points::same(p, q)), "{p:?} is a judged point");
            assert!(distance(p, (9e-11, 5e-16)) < 0.3, "{p:?} is not beside the miss");
        }

        // the missed point is still judged, and the seeded point lies in its kit interval and stays
        assert!(arcs[0].points.iter().any(|&q| points::same(q, (9e-11, 5e-16))));
        assert_eq!(arcs[0].seeded, 1);
        let seeded = arcs[0].points[3];
        assert!(seeded.0 > 5e-11 && seeded.0 < 2e-10 && seeded.1 > 5e-16 && seeded.1 < 4e-15, "{seeded:?}");
        assert_eq!(arcs[0].runs[0].len(), 4);
        assert_eq!(log.0.len(), 4);
    }

    #[test]
    fn a_fixed_case_that_misses_stays_judged_and_is_never_a_probe() {
        // the fixed case sits beside the bend here, and misses
        let mut st = state();
        st.excluded = vec![(7e-11, 5e-16)];
        let mut judged = arc(vec![0]);
        judged.points[2] = (7e-11, 5e-16);
        judged.runs[0][2] = truth(7e-11, 5e-16);
        let mut states = vec![st];
        let mut arcs = vec![judged];
        run(0.05, &mut states, &mut arcs).unwrap();
        assert!(states[0].rounds >= 1);
        assert!(arcs[0].points.iter().any(|&q| points::same(q, (7e-11, 5e-16))), "the fixed case left the judgement");
        assert!(!states[0].points.iter().any(|p| points::same((p.slew, p.load), (7e-11, 5e-16))), "the fixed case became a probe");
        assert!(states[0].worst <= 1.0);
    }

    #[test]
    fn seeded_points_stay_for_the_later_rounds() {
        // no probe ever reaches the bend, so every round misses and seeds again, up to the cap
        let mut states = vec![state()];
        let mut arcs = vec![arc(vec![0])];
        let log = run(0.0, &mut states, &mut arcs).unwrap();
        let s = &states[0];
        assert_eq!(s.points.len(), RULE.cap);
        assert_eq!((s.rounds, s.probes), (3, 8));
        assert_eq!(arcs[0].seeded, 3);
        assert_eq!(arcs[0].points.len(), 6);
        // every seeded point was run once and judged in every later round
        let seeded: Vec<(f64, f64)> = arcs[0].points[3..].to_vec();
        for p in &seeded {
            assert_eq!(log.0.iter().filter(|r| points::same((r.1, r.2), *p)).count(), 1);
        }
        assert!(s.misses(), "a state at the cap that still misses must say so");
        assert!(s.worst > 1.0);
    }

    #[test]
    fn a_state_at_the_cap_that_misses_is_left_as_it_is() {
        let mut st = state();
        for k in 0..RULE.cap - 4 {
            st.points.push(truth(1e-9, 4e-15 * (1.0 + k as f64)));
        }
        let mut states = vec![st];
        let mut arcs = vec![arc(vec![0])];
        let log = run(0.05, &mut states, &mut arcs).unwrap();
        assert!(log.0.is_empty());
        assert_eq!(states[0].rounds, 0);
        assert!(states[0].misses());
    }

    #[test]
    fn two_states_refine_alone_and_a_passing_state_takes_no_probe() {
        // state 1 passes everywhere: its model is always right
        let mut states = vec![state(), state()];
        let mut arcs = vec![arc(vec![0, 1])];
        let mut models: Vec<Predictor> = vec![model_for(&states[0].points, 0.05), Box::new(|_, _| [1e-10; 4])];
        let fit = |k: usize, points: &[Point]| -> Result<Predictor> {
            Ok(if k == 0 { model_for(points, 0.05) } else { Box::new(|_, _| [1e-10; 4]) })
        };
        let mut requests = Vec::new();
        let mut measure = |r: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
            requests.extend_from_slice(r);
            Ok(r.iter().map(|&(_, s, c)| truth(s, c)).collect())
        };
        refine(RULE, &SLEWS, &LOADS, &mut arcs, &mut states, &mut models, &fit, &mut measure).unwrap();
        assert_eq!(states[1].probes, 0);
        assert_eq!(states[0].probes, 3);
        // the seeded point is run on both states
        let seeded = arcs[0].points[3];
        assert_eq!(requests.iter().filter(|r| points::same((r.1, r.2), seeded)).count(), 2);
        assert_eq!(arcs[0].runs[1].len(), 4);
    }

    #[test]
    fn a_garbled_run_fails() {
        let mut states = vec![state()];
        let mut arcs = vec![arc(vec![0])];
        arcs[0].runs[0][1].cell_rise = f64::NAN;
        let e = run(0.05, &mut states, &mut arcs).unwrap_err().to_string();
        assert!(e.contains("not a number"), "{e}");

        let mut arcs = vec![arc(vec![0])];
        arcs[0].runs[0].pop();
        assert!(run(0.05, &mut states, &mut arcs).unwrap_err().to_string().contains("runs of a state"));

        let mut arcs = vec![arc(vec![0])];
        arcs[0].runs[0][0] = truth(1e-9, 2e-13);
        assert!(run(0.05, &mut states, &mut arcs).is_err());
    }

    #[test]
    fn a_state_misses_just_past_the_bound() {
        let mut st = state();
        for (worst, misses) in [(1.0, false), (1.0001, true), (f64::NAN, true), (0.2, false)] {
            st.worst = worst;
            assert_eq!(st.misses(), misses, "{worst}");
        }
    }

    #[test]
    fn intervals_and_seeded_points() {
        assert_eq!(interval(&SLEWS, 1e-11).unwrap(), 0);
        assert_eq!(interval(&SLEWS, 5e-11).unwrap(), 1);
        assert_eq!(interval(&SLEWS, 4.9e-11).unwrap(), 0);
        assert_eq!(interval(&SLEWS, 1e-9).unwrap(), 2);
        assert!(interval(&SLEWS, 1.01e-9).is_err());
        assert!(interval(&SLEWS, 0.99e-11).is_err());
        assert!(interval(&SLEWS, f64::NAN).is_err());
        let mut draw = Draw::new(points::SEED, "nokit");
        for _ in 0..50 {
            let (s, c) = seeded_in(&mut draw, &SLEWS, &LOADS, (1, 2)).unwrap();
            assert!((s / 5e-11).ln() > 0.05 && (2e-10 / s).ln() > 0.05, "{s:e}");
            assert!((c / 3e-14).ln() > 0.05 && (2e-13 / c).ln() > 0.05, "{c:e}");
        }
        assert!(seeded_in(&mut draw, &[1e-11, 1.1e-11], &LOADS, (0, 0)).is_err());
    }

    #[test]
    fn the_nearest_candidates_come_first() {
        let near = beside((9e-11, 5e-16), &SLEWS, &LOADS, &[], &[], 2);
        assert_eq!(near.len(), 2);
        assert!(distance(near[0], (9e-11, 5e-16)) <= distance(near[1], (9e-11, 5e-16)));
        let far = beside((9e-11, 5e-16), &SLEWS, &LOADS, &near, &[], 1);
        assert!(distance(far[0], (9e-11, 5e-16)) >= distance(near[1], (9e-11, 5e-16)));
        assert!(!near.contains(&far[0]));
    }
}
