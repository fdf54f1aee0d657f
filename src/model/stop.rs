use crate::model::fit::error_ratio;
use crate::model::EdgeEval;
use crate::runs::session::Point;
use crate::model::points::{self, ProbeOrder};
use anyhow::{Result, bail};

// what a round is judged on: the error of its probes as predicted by the fit before their runs,
// the leave-one-out error over every probe measured so far after the round, or both
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Test {
    Predicted,
    LeaveOneOut,
    Both,
}

impl Test {
    pub const ALL: [Test; 3] = [Test::Predicted, Test::LeaveOneOut, Test::Both];

    pub fn name(self) -> &'static str {
        match self {
            Test::Predicted => "predicted",
            Test::LeaveOneOut => "leave-one-out",
            Test::Both => "both",
        }
    }
}

// probes run in rounds; from the least count on, an arc state stops after a round whose test is
// within margin times the bound, on both edges' delay and transition
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StopRule {
    pub least: usize,
    pub round: usize,
    pub margin: f64,
    pub cap: usize,
    pub test: Test,
}

// leave-one-out error over the probes of an arc state: the worst error at each probe of a fit on
// every other point; the training points are never left out, since g and p need all of them
pub type LeaveOut<'a> = dyn Fn(usize, &[Point]) -> Result<f64> + Sync + 'a;

// a prediction of the four values at a point, from the fit before the point was run
pub type Predictor = Box<dyn Fn(f64, f64) -> [f64; 4] + Send + Sync>;

// the four values of a rise and a fall model, in the order of values()
pub fn both_edges(rise: EdgeEval, fall: EdgeEval) -> Predictor {
    Box::new(move |s, c| [rise.delay(s, c), fall.delay(s, c), rise.transition(s, c), fall.transition(s, c)])
}

pub fn values(p: &Point) -> [f64; 4] {
    [p.cell_rise, p.cell_fall, p.rise_transition, p.fall_transition]
}

// the greater of two errors; one that is not a number counts as infinite, because f64::max
// would drop it
pub fn worse(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() { f64::INFINITY } else { a.max(b) }
}

// worst error of a prediction against the run, as a multiple of the bound
pub fn predicted_error(predicted: [f64; 4], measured: &Point) -> f64 {
    predicted.iter().zip(values(measured)).map(|(&p, m)| error_ratio(p, m)).fold(0.0, worse)
}

// worst error at each probe of a fit on every other point; the initial points are never left out
pub fn leave_one_out(points: &[Point], initial: usize, fit: &dyn Fn(&[Point]) -> Result<Predictor>) -> Result<f64> {
    if points.len() <= initial {
        bail!("no probe to leave out");
    }
    let mut worst: f64 = 0.0;
    for i in initial..points.len() {
        let rest: Vec<Point> = points.iter().enumerate().filter(|(k, _)| *k != i).map(|(_, p)| *p).collect();
        let predictor = fit(&rest)?;
        worst = worst.max(predicted_error(predictor(points[i].slew, points[i].load), &points[i]));
    }
    Ok(worst)
}

// the error of a prediction for a state against its run, as a multiple of the bound
pub type Error<'a> = dyn Fn(usize, [f64; 4], &Point) -> f64 + Sync + 'a;

// runs a round's probes, given as (arc state, slew, load), and returns their points in order
pub type Measure<'a> = dyn FnMut(&[(usize, f64, f64)]) -> Result<Vec<Point>> + 'a;

pub struct State {
    pub points: Vec<Point>,
    pub reserved: Vec<(f64, f64)>,
    pub stopped: bool,
    // worst predicted error of each round
    pub rounds: Vec<f64>,
}

impl State {
    pub fn new(points: Vec<Point>, reserved: Vec<(f64, f64)>) -> Self {
        State { points, reserved, stopped: false, rounds: Vec::new() }
    }
}

impl StopRule {
    pub fn check(&self) -> Result<()> {
        if self.round == 0 || !(self.margin > 0.0 && self.margin <= 1.0) || self.least > self.cap {
            bail!(
                "stop rule {self:?}: a round needs a probe, the margin must be in (0, 1] and the least count within the cap"
            );
        }
        Ok(())
    }

    // whether a round's figures let the state stop at this count; a missing figure never does
    pub fn stops(&self, predicted: f64, left_out: Option<f64>, count: usize) -> bool {
        let within = |v: f64| v.is_finite() && v <= self.margin;
        let pass = match self.test {
            Test::Predicted => within(predicted),
            Test::LeaveOneOut => left_out.is_some_and(within),
            Test::Both => within(predicted) && left_out.is_some_and(within),
        };
        count >= self.least && pass
    }

    #[allow(clippy::too_many_arguments)]
    // rounds of probes on every state together: fit each, predict its next probes, run them all,
    // and stop the states whose round was predicted within the margin
    pub fn refine(
        &self,
        order: ProbeOrder,
        slews: &[f64],
        loads: &[f64],
        states: &mut [State],
        fit: &(dyn Fn(usize, &[Point]) -> Result<Predictor> + Sync),
        left_out: &LeaveOut<'_>,
        measure: &mut Measure<'_>,
    ) -> Result<()> {
        self.refine_by(order, slews, loads, states, fit, left_out, measure, &|_, p, m| predicted_error(p, m))
    }

    #[allow(clippy::too_many_arguments)]
    // the same rounds, with the error of a prediction given
    pub fn refine_by(
        &self,
        order: ProbeOrder,
        slews: &[f64],
        loads: &[f64],
        states: &mut [State],
        fit: &(dyn Fn(usize, &[Point]) -> Result<Predictor> + Sync),
        left_out: &LeaveOut<'_>,
        measure: &mut Measure<'_>,
        error: &Error<'_>,
    ) -> Result<()> {
        self.check()?;
        loop {
            let predictors: Vec<Option<Result<Predictor>>> = std::thread::scope(|scope| {
                let handles: Vec<_> = states
                    .iter()
                    .enumerate()
                    .map(|(k, st)| {
                        let live = !st.stopped && st.points.len() < self.cap;
                        scope.spawn(move || live.then(|| fit(k, &st.points)))
                    })
                    .collect();
                handles.into_iter().map(|h| h.join().expect("a fit thread panicked")).collect()
            });
            let mut probes = Vec::new();
            let mut predicted = Vec::new();
            for (k, (st, predictor)) in states.iter_mut().zip(&predictors).enumerate() {
                let Some(predictor) = predictor else {
                    st.stopped = true;
                    continue;
                };
                let mut taken: Vec<(f64, f64)> = st.points.iter().map(|p| (p.slew, p.load)).collect();
                let room = self.cap - taken.len();
                for _ in 0..self.round.min(room) {
                    let Some((s, c)) = points::next_probe_in(order, slews, loads, &taken, &st.reserved) else { break };
                    taken.push((s, c));
                    probes.push((k, s, c));
                    // a fit that failed predicts nothing, so its round can never stop the state
                    predicted.push(predictor.as_ref().ok().map(|f| f(s, c)));
                }
                if taken.len() == st.points.len() {
                    st.stopped = true;
                }
            }
            if probes.is_empty() {
                return Ok(());
            }
            let measured = measure(&probes)?;
            if measured.len() != probes.len() {
                bail!("{} results for {} probes", measured.len(), probes.len());
            }
            let mut worst = vec![0.0f64; states.len()];
            for ((&(k, s, c), point), prediction) in probes.iter().zip(&measured).zip(&predicted) {
                if !points::same((point.slew, point.load), (s, c)) {
                    bail!("a probe result at {:.3} ps is not the probe at {:.3} ps", point.slew * 1e12, s * 1e12);
                }
                let e = prediction.map_or(f64::INFINITY, |p| error(k, p, point));
                worst[k] = worst[k].max(e);
                states[k].points.push(*point);
            }
            let probed: Vec<usize> = {
                let mut v: Vec<usize> = probes.iter().map(|p| p.0).collect();
                v.dedup();
                v
            };
            let needs_left_out = self.test != Test::Predicted;
            let left: Vec<Option<f64>> = std::thread::scope(|scope| {
                let handles: Vec<_> = probed
                    .iter()
                    .map(|&k| {
                        let points = &states[k].points;
                        scope.spawn(move || if needs_left_out { left_out(k, points).ok() } else { None })
                    })
                    .collect();
                handles.into_iter().map(|h| h.join().expect("a leave-one-out thread panicked")).collect()
            });
            for (k, left) in probed.into_iter().zip(left) {
                states[k].rounds.push(worst[k]);
                if self.stops(worst[k], left, states[k].points.len()) {
                    states[k].stopped = true;
                }
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 3] = [1e-11, 1e-10, 1e-9];
    const LOADS: [f64; 3] = [1e-15, 1e-14, 1e-13];

    fn truth(s: f64, c: f64) -> Point {
        let d = 1e-11 + 0.1 * s + 1e3 * c;
        Point { slew: s, load: c, cell_rise: d, cell_fall: d, rise_transition: 2.0 * d, fall_transition: 2.0 * d }
    }

    fn start() -> Vec<Point> {
        vec![truth(SLEWS[0], LOADS[0])]
    }

    fn run(
        rule: StopRule,
        fit: &(dyn Fn(usize, &[Point]) -> Result<Predictor> + Sync),
        reserved: Vec<(f64, f64)>,
    ) -> (State, usize) {
        let mut states = vec![State::new(start(), reserved)];
        let mut runs = 0;
        let mut measure = |probes: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
            runs += probes.len();
            Ok(probes.iter().map(|&(_, s, c)| truth(s, c)).collect())
        };
        rule.refine(ProbeOrder::Farthest, &SLEWS, &LOADS, &mut states, fit, &no_left_out, &mut measure).unwrap();
        (states.pop().unwrap(), runs)
    }

    fn no_left_out(_: usize, _: &[Point]) -> Result<f64> {
        bail!("no leave-one-out in this test")
    }

    fn exact(_: usize, _: &[Point]) -> Result<Predictor> {
        Ok(Box::new(|s, c| values(&truth(s, c))))
    }

    fn off(_: usize, _: &[Point]) -> Result<Predictor> {
        Ok(Box::new(|s, c| values(&truth(s, c)).map(|v| v * 1.2)))
    }

    #[test]
    fn an_exact_fit_stops_after_one_round() {
        let (st, runs) =
            run(StopRule { least: 0, round: 3, margin: 0.5, cap: 25, test: Test::Predicted }, &exact, Vec::new());
        assert!(st.stopped);
        assert_eq!((runs, st.points.len(), st.rounds.len()), (3, 4, 1));
    }

    #[test]
    fn a_poor_fit_runs_to_the_cap_by_count() {
        let (st, runs) =
            run(StopRule { least: 0, round: 3, margin: 0.5, cap: 11, test: Test::Predicted }, &off, Vec::new());
        assert_eq!((st.points.len(), runs), (11, 10));
        let (st, _) =
            run(StopRule { least: 0, round: 4, margin: 0.5, cap: 49, test: Test::Predicted }, &off, Vec::new());
        assert_eq!(st.points.len(), 25, "the 5 by 5 lattice runs out first");
    }

    #[test]
    fn a_poor_fit_stops_by_count_at_49() {
        let slews = [1e-11, 2e-11, 5e-11, 1e-10, 3e-10, 6e-10, 1.5e-9];
        let loads = [5e-16, 1.4e-15, 4e-15, 1.1e-14, 3.2e-14, 9e-14, 2.6e-13];
        let mut states = vec![State::new(start(), Vec::new())];
        let mut measure = |probes: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
            Ok(probes.iter().map(|&(_, s, c)| truth(s, c)).collect())
        };
        let rule = StopRule { least: 16, round: 2, margin: 0.5, cap: 49, test: Test::Predicted };
        rule.refine(ProbeOrder::LightColumn, &slews, &loads, &mut states, &off, &no_left_out, &mut measure).unwrap();
        assert_eq!(states[0].points.len(), 49);
        assert_eq!(states[0].rounds.len(), 24);
    }

    #[test]
    fn the_given_error_decides_the_stop() {
        // an exact fit judged by an error that always misses runs to the cap, and an off fit
        // judged by one that never misses stops after its first round
        let rule = StopRule { least: 0, round: 3, margin: 0.5, cap: 10, test: Test::Predicted };
        for (fit, error, points) in [(&exact as &(dyn Fn(usize, &[Point]) -> Result<Predictor> + Sync), 2.0, 10), (&off, 0.1, 4)] {
            let mut states = vec![State::new(start(), Vec::new())];
            let mut measure = |probes: &[(usize, f64, f64)]| -> Result<Vec<Point>> { Ok(probes.iter().map(|&(_, s, c)| truth(s, c)).collect()) };
            rule.refine_by(ProbeOrder::Farthest, &SLEWS, &LOADS, &mut states, &fit, &no_left_out, &mut measure, &|_, _, _| error).unwrap();
            assert_eq!(states[0].points.len(), points);
        }
    }

    #[test]
    fn a_failed_fit_never_stops() {
        let failing = |_: usize, _: &[Point]| -> Result<Predictor> { bail!("no fit") };
        let (st, _) =
            run(StopRule { least: 0, round: 2, margin: 1.0, cap: 9, test: Test::Predicted }, &failing, Vec::new());
        assert_eq!(st.points.len(), 9);
        assert!(st.rounds.iter().all(|r| r.is_infinite()));
    }

    #[test]
    fn the_margin_is_a_limit() {
        let rule = StopRule { least: 0, round: 1, margin: 0.5, cap: 49, test: Test::Predicted };
        assert!(rule.stops(0.5, None, 7) && rule.stops(0.499_999, None, 7));
        assert!(!rule.stops(0.500_001, None, 7) && !rule.stops(f64::NAN, None, 7));
        let rule = StopRule { least: 16, ..rule };
        assert!(rule.stops(0.1, None, 16) && !rule.stops(0.1, None, 15));
        // leave-one-out alone, and both, in either order of the two figures
        let loo = StopRule { test: Test::LeaveOneOut, ..rule };
        assert!(loo.stops(9.0, Some(0.5), 16) && !loo.stops(0.1, Some(0.51), 16) && !loo.stops(0.1, None, 16));
        let both = StopRule { test: Test::Both, ..rule };
        assert!(both.stops(0.5, Some(0.5), 16));
        assert!(!both.stops(0.51, Some(0.2), 16) && !both.stops(0.2, Some(0.51), 16));
        // 10% off at 210 ps is two bounds; both orders of the worst pick the greater
        let p = truth(1e-9, 1e-13);
        let mut pred = values(&p);
        pred[0] *= 1.1;
        let e = predicted_error(pred, &p);
        assert!((e - 2.0).abs() < 1e-9, "{e}");
        pred[3] *= 1.2;
        assert!((predicted_error(pred, &p) - 4.0).abs() < 1e-9);
        pred[1] = f64::NAN;
        assert_eq!(predicted_error(pred, &p), f64::INFINITY);
        pred = values(&p);
        pred[3] = f64::NAN;
        assert_eq!(predicted_error(pred, &p), f64::INFINITY);
    }

    #[test]
    fn worse_of_two_in_both_orders() {
        assert_eq!((worse(0.3, 0.7), worse(0.7, 0.3)), (0.7, 0.7));
        assert_eq!((worse(f64::NAN, 0.7), worse(0.7, f64::NAN)), (f64::INFINITY, f64::INFINITY));
        assert_eq!(worse(f64::NAN, f64::NAN), f64::INFINITY);
        assert_eq!([0.2, f64::NAN, 0.1].into_iter().fold(0.0, worse), f64::INFINITY);
        assert_eq!([f64::NAN, 0.2].into_iter().fold(0.0, worse), f64::INFINITY);
    }

    #[test]
    fn a_reserved_point_is_never_probed() {
        let reserved: Vec<(f64, f64)> =
            points::lattice(&SLEWS, &LOADS).into_iter().filter(|p| p.0 == SLEWS[2]).collect();
        let (st, _) =
            run(StopRule { least: 0, round: 2, margin: 0.5, cap: 49, test: Test::Predicted }, &off, reserved.clone());
        assert_eq!(st.points.len(), 25 - reserved.len());
        for p in &st.points {
            assert!(!reserved.iter().any(|&r| points::same(r, (p.slew, p.load))));
        }
    }

    #[test]
    fn leave_one_out_by_hand() {
        let points: Vec<Point> =
            [(1e-9, 1e-13), (1e-10, 1e-14), (1e-11, 1e-15)].iter().map(|&(s, c)| truth(s, c)).collect();
        let exact_fit = |_: &[Point]| exact(0, &[]);
        assert_eq!(leave_one_out(&points, 1, &exact_fit).unwrap(), 0.0);
        // 20% high: 60 ps of transition is four bounds, 24 ps is 2.4
        let off_fit = |_: &[Point]| off(0, &[]);
        assert!((leave_one_out(&points, 1, &off_fit).unwrap() - 4.0).abs() < 1e-9);
        assert!((leave_one_out(&points, 2, &off_fit).unwrap() - 2.4).abs() < 1e-9);
        assert!(leave_one_out(&points, 3, &exact_fit).is_err());
        let failing = |_: &[Point]| -> Result<Predictor> { bail!("no fit") };
        assert!(leave_one_out(&points, 1, &failing).is_err());
    }

    #[test]
    fn a_bad_rule_or_result_fails() {
        assert!(StopRule { least: 0, round: 0, margin: 0.5, cap: 49, test: Test::Predicted }.check().is_err());
        assert!(StopRule { least: 0, round: 2, margin: 0.0, cap: 49, test: Test::Predicted }.check().is_err());
        assert!(StopRule { least: 0, round: 2, margin: 1.5, cap: 49, test: Test::Predicted }.check().is_err());
        let mut states = vec![State::new(start(), Vec::new())];
        let mut short = |_: &[(usize, f64, f64)]| -> Result<Vec<Point>> { Ok(Vec::new()) };
        let rule = StopRule { least: 0, round: 2, margin: 0.5, cap: 49, test: Test::Predicted };
        assert!(
            rule.refine(ProbeOrder::Farthest, &SLEWS, &LOADS, &mut states, &exact, &no_left_out, &mut short).is_err()
        );
    }
}
