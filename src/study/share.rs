use crate::model::alpha::{AlphaPower, BETA_RANGE, Line, N_RANGE, squash, unsquash};
use crate::kit::cells::Edge;
use crate::kit::config::{Config, arc_label, edge_name};
use crate::model::fit::{Sample, bound};
use crate::model::flow;
use crate::kit::Corner;
use crate::model::{self, Base, Carried, EdgeEval, EdgeModel};
use crate::model::points;
use crate::model::residual::Scale;
use crate::model::stop::{StopRule, Test, predicted_error, worse};
use crate::runs::session::Point;
use crate::study::{self, Score, Setting};
use crate::checks::lattice::{self, StudyCell};
use anyhow::{Context, Result, anyhow, bail};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{DMatrix, DVector, Dyn, Owned};
use std::path::PathBuf;

// the parameters of the first state's base that a later state fits again, each from the first
// state's value: a, b, e and c0 as log ratios, m as a difference, β and n in the solver's own
// squashed form; the rest are held
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Free {
    // one ratio for a, b and e together
    Common,
    // the fast line a + b·C
    Line,
    // the fast line and the slow term's factor e
    LineScale,
    // those and the slope m
    LineScaleSlope,
    // the fast line, e and the load offset c0
    LineScaleLoad,
    // every parameter but β and n
    Scales,
    // every parameter
    Whole,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Parameter {
    A,
    B,
    E,
    M,
    Load,
    Beta,
    N,
}

impl Free {
    pub const ALL: [Free; 7] =
        [Free::Common, Free::Line, Free::LineScale, Free::LineScaleSlope, Free::LineScaleLoad, Free::Scales, Free::Whole];

    pub fn name(self) -> &'static str {
        match self {
            Free::Common => "one ratio",
            Free::Line => "a, b",
            Free::LineScale => "a, b, e",
            Free::LineScaleSlope => "a, b, e, m",
            Free::LineScaleLoad => "a, b, e, c0",
            Free::Scales => "a, b, e, m, c0",
            Free::Whole => "all seven",
        }
    }

    fn parameters(self) -> &'static [Parameter] {
        use Parameter::*;
        match self {
            Free::Common => &[A],
            Free::Line => &[A, B],
            Free::LineScale => &[A, B, E],
            Free::LineScaleSlope => &[A, B, E, M],
            Free::LineScaleLoad => &[A, B, E, Load],
            Free::Scales => &[A, B, E, M, Load],
            Free::Whole => &[A, B, E, M, Load, Beta, N],
        }
    }

    pub fn count(self) -> usize {
        self.parameters().len()
    }
}

// how a later state is fitted from the first state's edge: the free parameters, whether the first
// state's residual is carried as part of the form, and the weight that holds each free parameter
// to the first state's value, in bounds a unit of log ratio
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Method {
    pub free: Free,
    pub carry: bool,
    pub prior: f64,
}

impl Method {
    pub fn name(&self) -> String {
        let carry = if self.carry { ", first residual carried" } else { "" };
        let prior = if self.prior > 0.0 { format!(", prior {}", self.prior) } else { String::new() };
        format!("{} free{carry}{prior}", self.free.name())
    }
}

// a shared start needs the three s0 loads and two points off them: with fewer, leaving a point
// out of the residual leaves it on one slew line, where no surface passes
pub const LEAST_POINTS: usize = 5;
// a shared start qualifies when it leaves every later state within the bound
pub const SHARE_MARGIN: f64 = 1.0;
const PATIENCE: usize = 400;
// least intercept a ratio is taken from, in ps; a fitted intercept can come out at zero or below
const INTERCEPT_FLOOR_PS: f64 = 0.1;

// the first state's base that the ratios apply to
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reference {
    pub line: Line,
    pub alpha: AlphaPower,
}

impl Reference {
    pub fn new(line: Line, alpha: AlphaPower) -> Result<Self> {
        alpha.check().context("the first state's base")?;
        if !(line.b_ps_per_ff.is_finite() && line.b_ps_per_ff > 0.0 && line.a_ps.is_finite() && alpha.e > 0.0 && alpha.c0_ff > 0.0) {
            bail!("the first state's line {line:?} and factor {} give no ratio", alpha.e);
        }
        Ok(Reference { line: Line { a_ps: line.a_ps.max(INTERCEPT_FLOOR_PS), ..line }, alpha })
    }

    fn unpack(&self, free: Free, x: &DVector<f64>) -> (Line, AlphaPower) {
        let mut line = self.line;
        let mut alpha = self.alpha;
        for (&parameter, &v) in free.parameters().iter().zip(x.iter()) {
            match parameter {
                Parameter::A if free == Free::Common => {
                    line.a_ps *= v.exp();
                    line.b_ps_per_ff *= v.exp();
                    alpha.e *= v.exp();
                }
                Parameter::A => line.a_ps *= v.exp(),
                Parameter::B => line.b_ps_per_ff *= v.exp(),
                Parameter::E => alpha.e *= v.exp(),
                Parameter::M => alpha.m += v,
                Parameter::Load => alpha.c0_ff *= v.exp(),
                Parameter::Beta => alpha.beta = squash(unsquash(self.alpha.beta, BETA_RANGE) + v, BETA_RANGE),
                Parameter::N => alpha.n = squash(unsquash(self.alpha.n, N_RANGE) + v, N_RANGE),
            }
        }
        (line, alpha)
    }

    // the parameters that start from a line; a line that gives no positive ratio starts from the
    // first state's own
    fn pack(&self, free: Free, line: Line) -> DVector<f64> {
        let ratio = |v: f64, reference: f64| if v > 0.0 && v.is_finite() { (v / reference).ln() } else { 0.0 };
        let start = |parameter: &Parameter| match parameter {
            Parameter::A if free == Free::Common => ratio(line.b_ps_per_ff, self.line.b_ps_per_ff),
            Parameter::A => ratio(line.a_ps, self.line.a_ps),
            Parameter::B => ratio(line.b_ps_per_ff, self.line.b_ps_per_ff),
            _ => 0.0,
        };
        DVector::from_iterator(free.count(), free.parameters().iter().map(start))
    }
}

struct Problem<'a> {
    samples: &'a [Sample],
    reference: Reference,
    free: Free,
    prior: f64,
    x: DVector<f64>,
}

impl Problem<'_> {
    fn residual_at(&self, x: &DVector<f64>) -> DVector<f64> {
        let (line, alpha) = self.reference.unpack(self.free, x);
        let fit = self.samples.iter().map(|p| {
            let model = alpha.value_ps(line, p.slew * 1e12, p.load * 1e15);
            (model - p.value * 1e12) / (bound(p.value) * 1e12)
        });
        let held = x.iter().map(|v| self.prior * v).filter(|_| self.prior > 0.0);
        let rows: Vec<f64> = fit.chain(held).collect();
        DVector::from_vec(rows)
    }
}

impl LeastSquaresProblem<f64, Dyn, Dyn> for Problem<'_> {
    type ResidualStorage = Owned<f64, Dyn>;
    type JacobianStorage = Owned<f64, Dyn, Dyn>;
    type ParameterStorage = Owned<f64, Dyn>;

    fn set_params(&mut self, x: &DVector<f64>) {
        self.x.copy_from(x);
    }

    fn params(&self) -> DVector<f64> {
        self.x.clone()
    }

    fn residuals(&self) -> Option<DVector<f64>> {
        let r = self.residual_at(&self.x);
        r.iter().all(|v| v.is_finite()).then_some(r)
    }

    // central differences
    fn jacobian(&self) -> Option<DMatrix<f64>> {
        let rows = self.samples.len() + if self.prior > 0.0 { self.x.len() } else { 0 };
        crate::model::alpha::central_jacobian(&self.x, rows, &|x| self.residual_at(x))
    }
}

// weighted fit of the free ratios with the rest of the base held, from the first state's base
// and from each seed line in turn; the least cost is kept
pub fn refit(samples: &[Sample], reference: &Reference, seeds: &[Line], free: Free, prior: f64) -> Result<(Line, AlphaPower, f64)> {
    if samples.len() < free.count() {
        bail!("a shared base with {} free parameters needs as many points, got {}", free.count(), samples.len());
    }
    if samples.iter().any(|p| !(p.slew > 0.0 && p.load > 0.0 && p.value.is_finite())) {
        bail!("a shared-base sample is not a positive slew and load with a finite value");
    }
    let mut best: Option<(DVector<f64>, f64)> = None;
    for &seed in std::iter::once(&reference.line).chain(seeds) {
        let problem = Problem { samples, reference: *reference, free, prior, x: reference.pack(free, seed) };
        let (solved, _) = LevenbergMarquardt::new().with_patience(PATIENCE).minimize(problem);
        let Some(r) = solved.residuals() else { continue };
        let cost = r.norm_squared();
        if cost.is_finite() && best.as_ref().is_none_or(|b| cost < b.1) {
            best = Some((solved.x.clone(), cost));
        }
    }
    let Some((x, cost)) = best else {
        bail!("the shared base did not fit from any seed");
    };
    let (line, alpha) = reference.unpack(free, &x);
    alpha.check()?;
    Ok((line, alpha, cost))
}

// one edge of a later side state from the first state's fitted edge: the method's parameters
// fitted on the later state's points with the rest of the base held, then its own residual
// through them; the s0 loads must stand in the first `initial` points
#[allow(clippy::too_many_arguments)]
pub fn fit_edge(
    first: &EdgeEval,
    tau: f64,
    cin: f64,
    s0: f64,
    points: &[Point],
    initial: usize,
    axes: ((f64, f64), (f64, f64)),
    method: Method,
    scales: &[Scale],
) -> Result<EdgeModel> {
    let edge = first.model.edge;
    let free = method.free;
    if points.len() < LEAST_POINTS {
        bail!("a shared start needs at least {LEAST_POINTS} points, got {}", points.len());
    }
    if let Some(p) = points.iter().find(|p| {
        !(p.slew > 0.0 && p.load > 0.0 && [p.delay(edge), p.transition(edge)].iter().all(|v| v.is_finite()))
    }) {
        bail!("a shared-start point at {:.3} ps, {:.4} fF is not a positive place with finite values", p.slew * 1e12, p.load * 1e15);
    }
    let Base::Alpha { delay: first_delay, transition: first_transition } = first.model.base else {
        bail!("a shared start needs a first state on the alpha-power base");
    };
    if first.model.carried.is_some() {
        bail!("a shared state cannot be the first state of another");
    }

    // the later state's own s0 lines
    let [slope, intercept, t_slope, t_intercept] =
        model::s0_lines(edge, cin, s0, points, initial).map_err(|e| anyhow!("a shared start: {e}"))?;

    // the first state's fast lines, and the later state's s0 lines as a second seed
    let cin_ff = cin * 1e15;
    let tau_ps = tau * 1e12;
    let first_line = Line { a_ps: first.tau * first.model.p * 1e12, b_ps_per_ff: first.tau * first.model.g / first.cin * 1e-3 };
    let own_line = Line { a_ps: intercept * 1e12, b_ps_per_ff: slope / cin_ff * 1e12 };
    let first_t_line =
        Line { a_ps: first.model.transition_intercept_ps, b_ps_per_ff: first.model.transition_slope_ps_per_ff };
    let own_t_line = Line { a_ps: t_intercept * 1e12, b_ps_per_ff: t_slope * 1e-3 };

    // a carried residual is taken off the points before the base is fitted to them
    let carried = |value: f64, residual: f64| if method.carry { value - residual } else { value };
    let delay_samples: Vec<Sample> = points
        .iter()
        .map(|pt| Sample { slew: pt.slew, load: pt.load, value: carried(pt.delay(edge), first.delay(pt.slew, pt.load) - first.delay_form(pt.slew, pt.load)) })
        .collect();
    let transition_samples: Vec<Sample> = points
        .iter()
        .map(|pt| Sample {
            slew: pt.slew,
            load: pt.load,
            value: carried(pt.transition(edge), first.transition(pt.slew, pt.load) - first.transition_form(pt.slew, pt.load)),
        })
        .collect();
    let delay_reference = Reference::new(first_line, first_delay)?;
    let transition_reference = Reference::new(first_t_line, first_transition)?;
    let (fast, delay, _) = refit(&delay_samples, &delay_reference, &[own_line], free, method.prior)
        .with_context(|| format!("{} delay", edge_name(edge)))?;
    let (t_fast, transition, _) = refit(&transition_samples, &transition_reference, &[own_t_line], free, method.prior)
        .with_context(|| format!("{} transition", edge_name(edge)))?;
    let mut model = EdgeModel {
        edge,
        g: fast.b_ps_per_ff * cin_ff / tau_ps,
        p: fast.a_ps / tau_ps,
        g_s0: slope / tau,
        p_s0: intercept / tau,
        transition_intercept_ps: t_fast.a_ps,
        transition_slope_ps_per_ff: t_fast.b_ps_per_ff,
        base: Base::Alpha { delay, transition },
        residual: Vec::new(),
        delay_residual_scale: Scale::Log,
        transition_residual_scale: Scale::Log,
        carried: method.carry.then(|| Carried {
            residual: first.model.residual.clone(),
            delay_residual_scale: first.model.delay_residual_scale,
            transition_residual_scale: first.model.transition_residual_scale,
        }),
    };
    model::residual_through(&mut model, tau, cin, points, axes, scales)?;
    Ok(model)
}

// the initial set of a shared start, always holding the three s0 loads
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Opening {
    AtS0,
    FastLight,
    SlowLight,
    LightCorners,
    SlowCorners,
}

impl Opening {
    pub const ALL: [Opening; 5] = [Opening::AtS0, Opening::FastLight, Opening::SlowLight, Opening::LightCorners, Opening::SlowCorners];

    pub fn name(self) -> &'static str {
        match self {
            Opening::AtS0 => "s0 loads",
            Opening::FastLight => "s0 loads and fast light",
            Opening::SlowLight => "s0 loads and slow light",
            Opening::LightCorners => "s0 loads and both light corners",
            Opening::SlowCorners => "s0 loads and both slow corners",
        }
    }

    // (slew index, load index) of the kit grid
    pub fn indices(self, slews: usize, loads: usize, s0_index: usize) -> Vec<(usize, usize)> {
        let (last_slew, last_load) = (slews - 1, loads - 1);
        let mut set = vec![(s0_index, 0), (s0_index, loads / 2), (s0_index, last_load)];
        match self {
            Opening::AtS0 => {}
            Opening::FastLight => set.push((0, 0)),
            Opening::SlowLight => set.push((last_slew, 0)),
            Opening::LightCorners => set.extend([(0, 0), (last_slew, 0)]),
            Opening::SlowCorners => set.extend([(last_slew, 0), (last_slew, last_load)]),
        }
        let mut unique = Vec::new();
        for p in set {
            if !unique.contains(&p) {
                unique.push(p);
            }
        }
        unique
    }
}

// the judge of a fit: worst error per output edge, as a multiple of the bound, at the lattice
// points that the fit did not take
pub type Judge = dyn Fn(&Setting, &[EdgeEval; 2], &[(f64, f64)]) -> [f64; 2] + Sync;

// each edge's model against the lattice runs, the worse of delay and transition
pub fn model_judge(setting: &Setting, evals: &[EdgeEval; 2], taken: &[(f64, f64)]) -> [f64; 2] {
    setting.unseen_model_worst(evals, taken).map(|w| worse(w.0.0, w.1.0))
}

// the tables tabulated from the fit with the product's index insertion, as the study judges
pub fn table_judge(setting: &Setting, evals: &[EdgeEval; 2], taken: &[(f64, f64)]) -> [f64; 2] {
    setting.unseen_error(evals, taken).map(|(d, t)| worse(d, t))
}

// where a rule stops on a sequence of `length` points from `initial`: predicted(count, next) is
// the worst error of the fit at count over the points from count to next; the flag is false
// where the rule ran to its cap or the sequence's end without stopping
pub fn walk(rule: &StopRule, initial: usize, length: usize, predicted: &mut dyn FnMut(usize, usize) -> f64) -> (usize, bool) {
    let end = rule.cap.min(length);
    let mut count = initial;
    while count < end {
        let next = (count + rule.round).min(end);
        if rule.stops(predicted(count, next), None, next) {
            return (next, true);
        }
        count = next;
    }
    (count, false)
}

fn axes(study: &StudyCell) -> ((f64, f64), (f64, f64)) {
    let (slews, loads) = (study.slews(), study.loads());
    ((slews[0], slews[slews.len() - 1]), (loads[0], loads[loads.len() - 1]))
}

// both edges of a later state, shared from the first state's fit, on the first points of its sequence
pub fn fit_state(setting: &Setting, first: &[EdgeEval; 2], taken: &[(f64, f64)], method: Method) -> Result<[EdgeEval; 2]> {
    let points: Vec<Point> = taken.iter().map(|&p| setting.lookup(p)).collect::<Result<_>>()?;
    let tau = setting.study.tau_ps * 1e-12;
    let cin = setting.arc.cin_ff * 1e-15;
    let axes = axes(setting.study);
    let one = |k: usize| -> Result<EdgeEval> {
        let m = fit_edge(&first[k], tau, cin, setting.s0(), &points, setting.training.len(), axes, method, &Scale::ALL)?;
        EdgeEval::new(tau, cin, m, axes.0, axes.1)
    };
    Ok([one(0)?, one(1)?])
}

fn ahead_error(evals: &[EdgeEval; 2], points: &[Point]) -> f64 {
    let predictor = |p: &Point| {
        [evals[0].delay(p.slew, p.load), evals[1].delay(p.slew, p.load), evals[0].transition(p.slew, p.load), evals[1].transition(p.slew, p.load)]
    };
    points.iter().map(|p| predicted_error(predictor(p), p)).fold(0.0, worse)
}

// an arc state as the product fits it today: its own training set, probe order and stop rule
pub struct OwnFit {
    pub count: usize,
    pub taken: Vec<(f64, f64)>,
    pub evals: [EdgeEval; 2],
    pub worst: [f64; 2],
}

pub fn own_fit(setting: &Setting, judge: &Judge) -> Result<OwnFit> {
    let rule = flow::STOP_RULE;
    if rule.test != Test::Predicted {
        bail!("the product's stop rule reads leave-one-out, which the sharing study does not simulate");
    }
    let sequence = setting.sequence(flow::ORDER);
    let points: Vec<Point> = sequence.iter().map(|&p| setting.lookup(p)).collect::<Result<_>>()?;
    let mut predicted = |count: usize, next: usize| -> f64 {
        setting
            .fit(&sequence[..count], flow::FORM)
            .map_or(f64::INFINITY, |evals| ahead_error(&evals, &points[count..next]))
    };
    let (count, _) = walk(&rule, setting.training.len(), sequence.len(), &mut predicted);
    let taken = sequence[..count].to_vec();
    let evals = setting.fit(&taken, flow::FORM).with_context(|| format!("{}: own fit", study::setting_label(setting)))?;
    let worst = judge(setting, &evals, &taken);
    Ok(OwnFit { count, taken, evals, worst })
}

// transients a shared start is followed to: past the greatest cap of the candidates and the curve
pub const LONGEST: usize = 25;
pub const COUNTS: [usize; 9] = [4, 5, 6, 7, 10, 13, 16, 20, 25];

// a later state fitted from its shared start at every count up to LONGEST
pub struct Trace {
    pub cell: String,
    pub table: String,
    pub state: String,
    pub start: Start,
    pub initial: usize,
    pub sequence: Vec<(f64, f64)>,
    // by count from initial: the fit's error at each later point of the sequence, and its judged
    // worst per output edge; None where the fit failed
    pub ahead: Vec<Option<Vec<f64>>>,
    pub unseen: Vec<Option<[f64; 2]>>,
    // the state's own full fit, which a shared start that misses falls back to
    pub own_count: usize,
    pub own_taken: Vec<(f64, f64)>,
    pub own_worst: [f64; 2],
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Outcome {
    pub transients: usize,
    pub worst: [f64; 2],
    pub fallback: bool,
}

impl Trace {
    pub fn unseen_at(&self, count: usize) -> Option<Option<[f64; 2]>> {
        (count >= self.initial && count < self.initial + self.unseen.len()).then(|| self.unseen[count - self.initial])
    }

    // a shared start that stops within its cap keeps its fit; one that does not falls back to its
    // own full fit, and the transients are those of both, each point counted once
    pub fn outcome(&self, rule: &StopRule) -> Outcome {
        let mut predicted = |count: usize, next: usize| -> f64 {
            self.ahead[count - self.initial].as_ref().map_or(f64::INFINITY, |a| a[..next - count].iter().copied().fold(0.0, worse))
        };
        let (count, stopped) = walk(rule, self.initial, self.sequence.len(), &mut predicted);
        if stopped {
            let worst = self.unseen_at(count).flatten().unwrap_or([f64::INFINITY; 2]);
            return Outcome { transients: count, worst, fallback: false };
        }
        Outcome { transients: union_count(&self.sequence[..count], &self.own_taken), worst: self.own_worst, fallback: true }
    }
}

pub fn union_count(a: &[(f64, f64)], b: &[(f64, f64)]) -> usize {
    let mut all: Vec<(f64, f64)> = Vec::new();
    for &p in a.iter().chain(b) {
        if !all.iter().any(|&q| points::same(p, q)) {
            all.push(p);
        }
    }
    all.len()
}

#[allow(clippy::too_many_arguments)]
pub fn trace(
    cell: &str,
    table: &str,
    setting: &Setting,
    first: &[EdgeEval; 2],
    own: &OwnFit,
    start: Start,
    judge: &Judge,
) -> Result<Trace> {
    let mut sequence = setting.sequence(flow::ORDER);
    sequence.truncate(LONGEST);
    let points: Vec<Point> = sequence.iter().map(|&p| setting.lookup(p)).collect::<Result<_>>()?;
    let initial = setting.training.len();
    let mut ahead = Vec::new();
    let mut unseen = Vec::new();
    for count in initial..=sequence.len() {
        let taken = &sequence[..count];
        match fit_state(setting, first, taken, start.method) {
            Ok(evals) => {
                ahead.push(Some(points[count..].iter().map(|p| ahead_error(&evals, std::slice::from_ref(p))).collect()));
                unseen.push(Some(judge(setting, &evals, taken)));
            }
            Err(_) => {
                ahead.push(None);
                unseen.push(None);
            }
        }
    }
    Ok(Trace {
        cell: cell.to_string(),
        table: table.to_string(),
        state: study::setting_label(setting),
        start,
        initial,
        sequence,
        ahead,
        unseen,
        own_count: own.count,
        own_taken: own.taken.clone(),
        own_worst: own.worst,
    })
}

// the new kinds of the study, whose arcs have several side states
pub const SHARE_CELLS: [&str; 3] = ["a21oi_2", "o22ai_1", "mux2i_2"];

// arc states of one written table: the first state, then the later ones, in the cell's order
pub fn written_tables(study: &StudyCell) -> Vec<(String, Vec<usize>)> {
    let mut out: Vec<(String, Vec<usize>)> = Vec::new();
    for (k, arc) in study.arcs.iter().enumerate() {
        let label = arc_label(&study.cell, &arc.pin, arc.sense);
        match out.iter_mut().find(|t| t.0 == label) {
            Some(t) => t.1.push(k),
            None => out.push((label, vec![k])),
        }
    }
    out
}

// a shared start: its initial set and method
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Start {
    pub opening: Opening,
    pub method: Method,
}

impl Start {
    pub fn name(&self) -> String {
        format!("{} first, {}", self.opening.name(), self.method.name())
    }
}

// a candidate: a shared start and a stop rule of the predicted test
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Candidate {
    pub start: Start,
    pub rule: StopRule,
}

pub const RULE_LEAST: [usize; 6] = [5, 6, 7, 8, 10, 13];
pub const RULE_ROUND: [usize; 3] = [1, 2, 3];
pub const RULE_MARGIN: [f64; 4] = [0.35, 0.5, 0.7, 1.0];
pub const RULE_CAP: [usize; 4] = [10, 13, 16, 22];

pub fn rules() -> Vec<StopRule> {
    let mut out = Vec::new();
    for cap in RULE_CAP {
        for least in RULE_LEAST.into_iter().filter(|&l| l <= cap) {
            for round in RULE_ROUND {
                for margin in RULE_MARGIN {
                    out.push(StopRule { least, round, margin, cap, test: Test::Predicted });
                }
            }
        }
    }
    out
}

pub fn candidates(starts: &[Start]) -> Vec<Candidate> {
    starts.iter().flat_map(|&start| rules().into_iter().map(move |rule| Candidate { start, rule })).collect()
}

// a candidate on the later states of some cells: each state's outcome, and no state is an infinite error
pub fn apply(candidate: &Candidate, traces: &[&Trace]) -> (Vec<Outcome>, f64) {
    let outcomes: Vec<Outcome> = traces
        .iter()
        .filter(|t| t.start == candidate.start)
        .map(|t| t.outcome(&candidate.rule))
        .collect();
    let worst = outcomes.iter().flat_map(|o| o.worst).fold(0.0, worse);
    (outcomes.clone(), if outcomes.is_empty() { f64::INFINITY } else { worst })
}

pub fn score(candidate: &Candidate, traces: &[&Trace]) -> Option<Score> {
    let (outcomes, worst) = apply(candidate, traces);
    let counts: Vec<usize> = outcomes.iter().map(|o| o.transients).collect();
    Some(Score { count: study::median(&counts)?, worst_count: *counts.iter().max()? as f64, worst_error: worst })
}

// the qualifying candidate with the lesser score, as the study chooses its stop rule
pub fn choose(candidates: &[Candidate], traces: &[&Trace]) -> Result<Candidate> {
    let passing: Vec<(Candidate, Score)> = candidates
        .iter()
        .filter_map(|c| score(c, traces).map(|s| (*c, s)))
        .filter(|(_, s)| s.worst_error <= SHARE_MARGIN)
        .collect();
    study::lesser(&passing)
}

pub struct HeldOut {
    pub cell: String,
    pub candidate: Option<Candidate>,
    pub outcomes: Vec<Outcome>,
    pub worst: f64,
}

// each cell judged by the candidate chosen on the others
pub fn hold_out(candidates: &[Candidate], traces: &[Trace], cells: &[&str]) -> Vec<HeldOut> {
    cells
        .iter()
        .map(|&cell| {
            let rest: Vec<&Trace> = traces.iter().filter(|t| t.cell != cell).collect();
            let own: Vec<&Trace> = traces.iter().filter(|t| t.cell == cell).collect();
            let chosen = choose(candidates, &rest).ok();
            let (outcomes, worst) = chosen.map_or((Vec::new(), f64::INFINITY), |c| apply(&c, &own));
            HeldOut { cell: cell.to_string(), candidate: chosen, outcomes, worst }
        })
        .collect()
}

// one written table: its states' own counts, the first state's figures and its later states
pub struct Table {
    pub cell: String,
    pub label: String,
    pub first: String,
    pub first_count: usize,
    pub first_worst: [f64; 2],
    pub own_counts: Vec<usize>,
}

pub struct Sharing {
    pub starts: Vec<Start>,
    pub tables: Vec<Table>,
    pub traces: Vec<Trace>,
    // None where no candidate keeps every later state within the bound
    pub candidate: Option<Candidate>,
    pub held_out: Vec<HeldOut>,
}

pub fn read_cells(cfg: &Config) -> Result<Vec<StudyCell>> {
    SHARE_CELLS
        .iter()
        .map(|c| StudyCell::read(&lattice::study_dir(cfg).join(format!("{c}.toml"))))
        .collect::<Result<_>>()
        .context("the sharing study reads the lattice runs of the new study cells; run `evenswitch study` first")
}

// the shared starts that the study follows
pub fn starts() -> Vec<Start> {
    let mut out = Vec::new();
    for opening in Opening::ALL {
        for free in Free::ALL {
            for carry in [false, true] {
                for prior in PRIORS {
                    out.push(Start { opening, method: Method { free, carry, prior } });
                }
            }
        }
    }
    out
}

pub const PRIORS: [f64; 2] = [0.0, 1.0];

// every later state of the cells fitted from each shared start, then the candidates chosen on all
// cells and on each cell held out
pub fn study(studies: &[StudyCell], corner: &Corner, starts: &[Start], jobs: usize, judge: &Judge) -> Result<Sharing> {
    let settings = study::settings(studies, corner)?;
    eprintln!("own fits of {} arc states on {jobs} threads", settings.len());
    let own: Vec<OwnFit> =
        study::parallel_map(&settings, jobs, &|s: &Setting| own_fit(s, judge)).into_iter().collect::<Result<_>>()?;

    // settings are in the cells' order, so an arc's index in its cell is found by offset
    let mut tables = Vec::new();
    let mut work = Vec::new();
    let mut offset = 0;
    for study in studies {
        let s0_index = study
            .slews()
            .iter()
            .position(|s| (s - study.s0_ps * 1e-12).abs() <= 1e-6 * study.s0_ps * 1e-12)
            .ok_or_else(|| anyhow!("{}: s0 {} ps is not on its slew index", study.cell, study.s0_ps))?;
        for (label, states) in written_tables(study) {
            let first = offset + states[0];
            tables.push(Table {
                cell: study.cell.clone(),
                label: label.clone(),
                first: study::setting_label(&settings[first]),
                first_count: own[first].count,
                first_worst: own[first].worst,
                own_counts: states.iter().map(|&k| own[offset + k].count).collect(),
            });
            for &k in &states[1..] {
                for &start in starts {
                    work.push((study, label.clone(), first, offset + k, start, s0_index));
                }
            }
        }
        offset += study.arcs.len();
    }
    eprintln!("{} shared-start traces", work.len());
    let traces: Vec<Trace> = study::parallel_map(&work, jobs, &|(study, label, first, k, start, s0_index)| {
        let (slews, loads) = (study.slews_ps.len(), study.loads_ff.len());
        let training = start.opening.indices(slews, loads, *s0_index);
        let setting = Setting { study, arc: settings[*k].arc, corner, training };
        trace(&study.cell, label, &setting, &own[*first].evals, &own[*k], *start, judge)
    })
    .into_iter()
    .collect::<Result<_>>()?;

    let all: Vec<&Trace> = traces.iter().collect();
    let candidates = candidates(starts);
    let candidate = choose(&candidates, &all).ok();
    let cells: Vec<&str> = studies.iter().map(|s| s.cell.as_str()).collect();
    let held_out = hold_out(&candidates, &traces, &cells);
    Ok(Sharing { starts: starts.to_vec(), tables, traces, candidate, held_out })
}

fn candidate_name(c: &Candidate) -> String {
    format!(
        "{}, least {}, rounds of {}, margin {}, cap {}",
        c.start.name(),
        c.rule.least,
        c.rule.round,
        c.rule.margin,
        c.rule.cap
    )
}

fn ratio(v: f64) -> String {
    format!("{v:.2}")
}

// one written table under a candidate: its states, transients with own fits and shared, the
// fallbacks among its later states and the worst over every state
pub struct TableRow {
    pub label: String,
    pub states: usize,
    pub own: usize,
    pub shared: usize,
    pub fallbacks: usize,
    pub worst: f64,
}

pub fn table_rows(sharing: &Sharing, candidate: &Candidate, cells: &[&str]) -> Vec<TableRow> {
    let mut rows = Vec::new();
    for t in sharing.tables.iter().filter(|t| cells.contains(&t.cell.as_str())) {
        let later: Vec<Outcome> = sharing
            .traces
            .iter()
            .filter(|tr| tr.table == t.label && tr.start == candidate.start)
            .map(|tr| tr.outcome(&candidate.rule))
            .collect();
        rows.push(TableRow {
            label: t.label.clone(),
            states: t.own_counts.len(),
            own: t.own_counts.iter().sum(),
            shared: t.first_count + later.iter().map(|o| o.transients).sum::<usize>(),
            fallbacks: later.iter().filter(|o| o.fallback).count(),
            worst: later.iter().flat_map(|o| o.worst).chain(t.first_worst).fold(0.0, worse),
        });
    }
    rows
}

// the worst error over every later state at a count of the curve, and the median
fn count_figures(traces: &[&Trace], count: usize) -> Option<(f64, f64)> {
    let at: Vec<f64> =
        traces.iter().filter_map(|t| t.unseen_at(count)).map(|w| w.map_or(f64::INFINITY, |w| worse(w[0], w[1]))).collect();
    if at.is_empty() {
        return None;
    }
    let mut sorted = at.clone();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    let median = if n % 2 == 1 { sorted[n / 2] } else { 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]) };
    Some((median, at.into_iter().fold(0.0, worse)))
}

// sharing stands only where a candidate qualifies and every cell judged by the candidate chosen
// on the other cells stays within the bound
pub fn verdict(sharing: &Sharing) -> String {
    let misses: Vec<String> = sharing
        .held_out
        .iter()
        .filter(|h| !(h.worst <= 1.0))
        .map(|h| format!("{} {:.2}", h.cell, h.worst))
        .collect();
    match (&sharing.candidate, misses.is_empty()) {
        (None, _) => "not adopted, no candidate qualifies".into(),
        (Some(_), false) => format!("not adopted, held-out cells beyond the bound: {}", misses.join(", ")),
        (Some(_), true) => "every held-out cell within the bound".into(),
    }
}

pub fn text(sharing: &Sharing, corner: &str) -> String {
    let mut out = String::from("written by `evenswitch share`\n\n");
    let later = sharing.traces.iter().filter(|t| t.start == sharing.starts[0]).count();
    out.push_str(&format!(
        "shared side states: {} written tables and {later} later states of {} at {corner}, judged on the tables tabulated from each state's fit with the product's index insertion, at the lattice points off the fit\n",
        sharing.tables.len(),
        SHARE_CELLS.join(", "),
    ));
    match &sharing.candidate {
        Some(c) => out.push_str(&format!("chosen: {}\n", candidate_name(c))),
        None => out.push_str("chosen: none, no candidate keeps every later state within the bound\n"),
    }
    out.push_str(&format!("verdict: {}\n", verdict(sharing)));

    // every start in brief
    out.push_str(&format!(
        "\nmedian and worst error off the fit / bound over the later states, against transients of the later state\n\n| start | {} |\n|---|{}\n",
        COUNTS.map(|c| c.to_string()).join(" | "),
        "---|".repeat(COUNTS.len())
    ));
    for start in &sharing.starts {
        let traces: Vec<&Trace> = sharing.traces.iter().filter(|t| t.start == *start).collect();
        let cells: Vec<String> = COUNTS
            .iter()
            .map(|&c| count_figures(&traces, c).map_or("-".into(), |(m, w)| format!("{} / {}", ratio(m), ratio(w))))
            .collect();
        out.push_str(&format!("| {} | {} |\n", start.name(), cells.join(" | ")));
    }

    // the curve of the chosen start, or of the first start
    let shown = sharing.candidate.map_or(sharing.starts[0], |c| c.start);
    out.push_str(&format!(
        "\n{}: worst error off the fit / bound against transients of the later state, and the state's own fit\n\n",
        shown.name()
    ));
    out.push_str(&format!(
        "| later state edge | {} | own fit | own worst |\n|---|{}---|---|\n",
        COUNTS.map(|c| c.to_string()).join(" | "),
        "---|".repeat(COUNTS.len())
    ));
    for t in sharing.traces.iter().filter(|t| t.start == shown) {
        for (k, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            let cells: Vec<String> = COUNTS
                .iter()
                .map(|&c| match t.unseen_at(c) {
                    None => "-".into(),
                    Some(None) => "fail".into(),
                    Some(Some(w)) => ratio(w[k]),
                })
                .collect();
            out.push_str(&format!(
                "| {} {} | {} | {} | {} |\n",
                t.state,
                edge_name(edge),
                cells.join(" | "),
                t.own_count,
                ratio(t.own_worst[k])
            ));
        }
    }

    // the best rule of each start
    let all: Vec<&Trace> = sharing.traces.iter().collect();
    out.push_str(&format!(
        "\nbest stop rule of each start, qualifying at a worst of {} of the bound ({} rules a start)\n\n",
        SHARE_MARGIN,
        rules().len()
    ));
    out.push_str("| start | rule | median | worst count | worst error / bound | fallbacks |\n|---|---|---|---|---|---|\n");
    for start in &sharing.starts {
        match choose(&candidates(&[*start]), &all) {
            Ok(c) => {
                let s = score(&c, &all).expect("a chosen candidate has a score");
                let fallbacks = apply(&c, &all).0.iter().filter(|o| o.fallback).count();
                out.push_str(&format!(
                    "| {} | least {}, rounds of {}, margin {}, cap {} | {} | {} | {} | {fallbacks} |\n",
                    start.name(),
                    c.rule.least,
                    c.rule.round,
                    c.rule.margin,
                    c.rule.cap,
                    s.count,
                    s.worst_count,
                    ratio(s.worst_error)
                ));
            }
            Err(_) => out.push_str(&format!("| {} | none qualifies | | | | |\n", start.name())),
        }
    }

    // the chosen candidate per later state
    if let Some(chosen) = &sharing.candidate {
        out.push_str("\nchosen candidate per later state\n\n| later state | transients | fallback | rise worst / bound | fall worst / bound |\n|---|---|---|---|---|\n");
        for t in sharing.traces.iter().filter(|t| t.start == chosen.start) {
            let o = t.outcome(&chosen.rule);
            out.push_str(&format!(
                "| {} | {} | {} | {} | {} |\n",
                t.state,
                o.transients,
                if o.fallback { "yes" } else { "no" },
                ratio(o.worst[0]),
                ratio(o.worst[1])
            ));
        }
    }

    // held out
    out.push_str("\neach cell judged by the candidate chosen on the other cells\n\n| held-out cell | candidate | transients | fallbacks | worst / bound |\n|---|---|---|---|---|\n");
    for h in &sharing.held_out {
        let counts: Vec<String> = h.outcomes.iter().map(|o| o.transients.to_string()).collect();
        out.push_str(&format!(
            "| {} | {} | {} | {} | {} |\n",
            h.cell,
            h.candidate.as_ref().map_or("none qualifies".into(), candidate_name),
            counts.join(", "),
            h.outcomes.iter().filter(|o| o.fallback).count(),
            ratio(h.worst)
        ));
    }

    // written tables
    let mut sums = |title: &str, rows: Vec<TableRow>| {
        out.push_str(&format!(
            "\n{title}\n\n| written table | states | own fits | shared | of | fallbacks | worst / bound |\n|---|---|---|---|---|---|---|\n"
        ));
        for r in &rows {
            out.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {} |\n",
                r.label,
                r.states,
                r.own,
                r.shared,
                49 * r.states,
                r.fallbacks,
                ratio(r.worst)
            ));
        }
        let own: Vec<usize> = rows.iter().map(|r| r.own).collect();
        let shared: Vec<usize> = rows.iter().map(|r| r.shared).collect();
        let figure = |v: &[usize]| {
            format!(
                "median {}, worst {}, total {}",
                study::median(v).map_or("-".into(), |m| m.to_string()),
                v.iter().max().map_or("-".into(), |m| m.to_string()),
                v.iter().sum::<usize>()
            )
        };
        out.push_str(&format!("\nown fits: {}; shared: {}\n", figure(&own), figure(&shared)));
    };
    let cells: Vec<&str> = sharing.tables.iter().map(|t| t.cell.as_str()).collect();
    if let Some(c) = &sharing.candidate {
        sums("transients a written table with the candidate chosen on every cell", table_rows(sharing, c, &cells));
    }
    let mut held_rows = Vec::new();
    for h in &sharing.held_out {
        if let Some(c) = &h.candidate {
            held_rows.extend(table_rows(sharing, c, &[h.cell.as_str()]));
        }
    }
    sums("transients a written table with each cell's held-out candidate", held_rows);
    out
}

pub fn run(cfg: &Config) -> Result<(PathBuf, String)> {
    let studies = read_cells(cfg)?;
    let corner = crate::kit::load_corner(&cfg.pdk_root, &cfg.corner)?;
    let sharing = study(&studies, &corner, &starts(), cfg.jobs, &table_judge)?;
    let text = text(&sharing, &cfg.corner);
    std::fs::create_dir_all(cfg.report_dir())?;
    let path = cfg.report_dir().join("share.txt");
    std::fs::write(&path, &text).with_context(|| format!("writing {}", path.display()))?;
    Ok((path, text))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::{Sense, SideState};
    use crate::checks::lattice::StudyArc;

    const SLEWS_PS: [f64; 7] = [10.0, 23.0, 53.0, 122.0, 282.0, 650.0, 1500.0];
    const LOADS_FF: [f64; 7] = [0.5, 1.26, 3.18, 8.0, 20.2, 50.9, 128.2];
    const TAU: f64 = 10e-12;
    const CIN: f64 = 2e-15;

    // cell_rise, cell_fall, rise_transition and fall_transition of one state
    type Truth = [(Line, AlphaPower); 4];

    fn shape(a_ps: f64, b_ps_per_ff: f64, e: f64, c0_ff: f64, beta: f64, n: f64, m: f64) -> (Line, AlphaPower) {
        (Line { a_ps, b_ps_per_ff }, AlphaPower { e, c0_ff, beta, n, m })
    }

    fn first_truth() -> Truth {
        [
            shape(15.0, 3.0, 0.8, 2.0, 0.45, 2.0, 0.05),
            shape(10.0, 2.0, 0.6, 1.0, 0.4, 2.5, 0.08),
            shape(12.0, 5.0, 1.0, 3.0, 0.5, 3.0, 0.0),
            shape(8.0, 3.5, 0.8, 2.0, 0.5, 3.0, 0.0),
        ]
    }

    // the first state with its lines and slow terms scaled, the shape held
    fn scaled_truth(a: f64, b: f64, e: f64, c0: f64) -> Truth {
        first_truth().map(|(line, alpha)| {
            (
                Line { a_ps: line.a_ps * a, b_ps_per_ff: line.b_ps_per_ff * b },
                AlphaPower { e: alpha.e * e, c0_ff: alpha.c0_ff * c0, ..alpha },
            )
        })
    }

    // a slow term that bends another way and a steeper slope in the input slew
    fn other_shape() -> Truth {
        first_truth().map(|(line, alpha)| {
            let line = Line { a_ps: line.a_ps * 0.5, b_ps_per_ff: line.b_ps_per_ff * 2.0 };
            (line, AlphaPower { e: alpha.e * 3.0, beta: 0.85, n: 12.0, m: alpha.m + 0.25, ..alpha })
        })
    }

    fn point(truth: &Truth, slew: f64, load: f64) -> Point {
        let v = |k: usize| truth[k].1.value(truth[k].0, slew, load);
        Point { slew, load, cell_rise: v(0), cell_fall: v(1), rise_transition: v(2), fall_transition: v(3) }
    }

    fn axes() -> ((f64, f64), (f64, f64)) {
        ((SLEWS_PS[0] * 1e-12, SLEWS_PS[6] * 1e-12), (LOADS_FF[0] * 1e-15, LOADS_FF[6] * 1e-15))
    }

    // the first state's fitted edges as the truth, with no residual
    fn first_edges(truth: &Truth) -> [EdgeEval; 2] {
        let edge = |k: usize, edge: Edge| {
            let (line, delay) = truth[k];
            let (t_line, transition) = truth[k + 2];
            let model = EdgeModel {
                edge,
                g: line.b_ps_per_ff * CIN * 1e15 / (TAU * 1e12),
                p: line.a_ps / (TAU * 1e12),
                g_s0: 1.0,
                p_s0: 1.0,
                transition_intercept_ps: t_line.a_ps,
                transition_slope_ps_per_ff: t_line.b_ps_per_ff,
                base: Base::Alpha { delay, transition },
                residual: Vec::new(),
                delay_residual_scale: Scale::Log,
                transition_residual_scale: Scale::Log,
                carried: None,
            };
            EdgeEval::new(TAU, CIN, model, axes().0, axes().1).unwrap()
        };
        [edge(0, Edge::Rise), edge(1, Edge::Fall)]
    }

    // the s0 loads first, then points over the grid
    fn later_points(truth: &Truth) -> Vec<Point> {
        let places = [
            (53.0, 0.5),
            (53.0, 8.0),
            (53.0, 128.2),
            (10.0, 0.5),
            (1500.0, 0.5),
            (1500.0, 128.2),
            (282.0, 8.0),
            (650.0, 1.26),
            (23.0, 50.9),
            (122.0, 20.2),
        ];
        places.iter().map(|&(s, c)| point(truth, s * 1e-12, c * 1e-15)).collect()
    }

    fn fit(first: &EdgeEval, points: &[Point], method: Method) -> Result<EdgeEval> {
        let m = fit_edge(first, TAU, CIN, 53e-12, points, 3, axes(), method, &Scale::ALL)?;
        EdgeEval::new(TAU, CIN, m, axes().0, axes().1)
    }

    // worst error at places off the fit's points in both axes and in the last interval of each
    fn off_points_error(eval: &EdgeEval, truth: &Truth) -> f64 {
        let places = [(35.0, 5.0), (1000.0, 100.0), (1400.0, 1.0), (15.0, 110.0), (200.0, 0.7)];
        places
            .iter()
            .map(|&(s, c)| {
                let p = point(truth, s * 1e-12, c * 1e-15);
                let edge = eval.model.edge;
                worse(crate::model::fit::error_ratio(eval.delay(p.slew, p.load), p.delay(edge)), crate::model::fit::error_ratio(eval.transition(p.slew, p.load), p.transition(edge)))
            })
            .fold(0.0, worse)
    }

    #[test]
    fn a_later_state_of_another_scale_is_recovered() {
        let first = first_edges(&first_truth());
        let truth = scaled_truth(1.3, 1.4, 1.2, 1.0);
        let points = later_points(&truth);
        let method = Method { free: Free::LineScale, carry: false, prior: 0.0 };
        for k in 0..2 {
            let eval = fit(&first[k], &points, method).unwrap();
            let e = off_points_error(&eval, &truth);
            assert!(e < 0.01, "edge {k}: {e}");
            // the drive of the later state, 1.4 times the first's
            assert!((eval.model.g / first[k].model.g - 1.4).abs() < 1e-3, "{} {}", eval.model.g, first[k].model.g);
        }

        // the first state's own fit is off by more than the bound there
        assert!(off_points_error(&first[0], &truth) > 1.0);

        // a load offset is recovered when c0 is free, and missed when it is held
        let truth = scaled_truth(1.3, 1.4, 1.2, 2.5);
        let points = later_points(&truth);
        let free = fit(&first[0], &points, Method { free: Free::Scales, carry: false, prior: 0.0 }).unwrap();
        assert!(off_points_error(&free, &truth) < 0.01);
        let Base::Alpha { delay, .. } = free.model.base else { panic!("not alpha power") };
        assert!((delay.c0_ff - 5.0).abs() < 0.01, "{delay:?}");
    }

    #[test]
    fn a_carried_residual_is_kept_in_the_form() {
        // the first state's fit holds a residual, which the later state shares
        let truth = first_truth();
        let mut first = first_edges(&truth);
        let bump = |s_ps: f64, c_ff: f64| 4.0 * (-((s_ps / 200.0).ln().powi(2) + (c_ff / 5.0).ln().powi(2)) / 2.0).exp();
        let mut model = first[0].model.clone();
        model.residual = points::lattice(&SLEWS_PS.map(|s| s * 1e-12), &LOADS_FF.map(|c| c * 1e-15))
            .into_iter()
            .map(|(s, c)| crate::model::residual::Node { slew_ps: s * 1e12, load_ff: c * 1e15, delay_ps: bump(s * 1e12, c * 1e15), transition_ps: 0.0 })
            .collect();
        first[0] = EdgeEval::new(TAU, CIN, model, axes().0, axes().1).unwrap();

        // the later state: a scaled base under the same residual
        let later = scaled_truth(1.3, 1.4, 1.2, 1.0);
        let residual = |s: f64, c: f64| first[0].delay(s, c) - first[0].delay_form(s, c);
        let shifted = |p: Point| Point { cell_rise: p.cell_rise + residual(p.slew, p.load), ..p };
        let points: Vec<Point> = later_points(&later).into_iter().map(shifted).collect();
        let error = |eval: &EdgeEval| {
            [(35.0, 5.0), (1000.0, 100.0), (1400.0, 1.0), (150.0, 3.0)]
                .iter()
                .map(|&(s, c)| {
                    let p = shifted(point(&later, s * 1e-12, c * 1e-15));
                    crate::model::fit::error_ratio(eval.delay(p.slew, p.load), p.cell_rise)
                })
                .fold(0.0, worse)
        };
        let carried = fit(&first[0], &points, Method { free: Free::LineScale, carry: true, prior: 0.0 }).unwrap();
        assert!(error(&carried) < 0.01, "{}", error(&carried));
        assert!(carried.model.carried.is_some());
        let own = fit(&first[0], &points, Method { free: Free::LineScale, carry: false, prior: 0.0 }).unwrap();
        assert!(error(&own) > 0.1, "{}", error(&own));
    }

    #[test]
    fn too_few_or_garbled_points_fail() {
        let first = first_edges(&first_truth());
        let points = later_points(&scaled_truth(1.3, 1.4, 1.2, 1.0));
        let method = Method { free: Free::LineScale, carry: false, prior: 0.0 };
        fit(&first[0], &points[..LEAST_POINTS], method).unwrap();
        let e = fit(&first[0], &points[..LEAST_POINTS - 1], method).err().unwrap().to_string();
        assert!(e.contains("at least 5 points, got 4"), "{e}");
        for k in [0, points.len() - 1] {
            let mut garbled = points.clone();
            garbled[k].rise_transition = f64::NAN;
            assert!(fit(&first[0], &garbled, method).err().unwrap().to_string().contains("finite values"));
        }
        let mut moved = points.clone();
        moved[1].slew = 60e-12;
        assert!(fit(&first[0], &moved, method).err().unwrap().to_string().contains("three loads at s0"));

        // a first state on the closed form, or one that is itself shared, gives no start
        let mut closed = first[0].model.clone();
        let term = crate::model::fit::ClosedForm { s0_ps: 53.0, m_inf: 0.1, m0: 0.4, ta_ps: 300.0, tb_ps_per_ff: 50.0, q: 1.3 };
        closed.base = Base::Closed { delay_term: term, transition_term: term };
        let closed = EdgeEval::new(TAU, CIN, closed, axes().0, axes().1).unwrap();
        assert!(fit(&closed, &points, method).err().unwrap().to_string().contains("alpha-power"));
        let shared = fit(&first[0], &points, Method { carry: true, ..method }).unwrap();
        assert!(fit(&shared, &points, method).err().unwrap().to_string().contains("cannot be the first state"));

        // more free parameters than points, a line that gives no ratio, a sample off the grid
        let reference = Reference::new(first_truth()[0].0, first_truth()[0].1).unwrap();
        let sample = Sample { slew: 1e-10, load: 1e-14, value: 1e-10 };
        assert!(refit(&[sample; 6], &reference, &[], Free::Whole, 0.0).unwrap_err().to_string().contains("7 free"));
        assert!(refit(&[Sample { load: 0.0, ..sample }; 8], &reference, &[], Free::Line, 0.0).is_err());
        assert!(Reference::new(Line { a_ps: 10.0, b_ps_per_ff: 0.0 }, first_truth()[0].1).is_err());
        assert!(Reference::new(Line { a_ps: 10.0, b_ps_per_ff: f64::NAN }, first_truth()[0].1).is_err());
        let below = Reference::new(Line { a_ps: -3.0, b_ps_per_ff: 2.0 }, first_truth()[0].1).unwrap();
        assert_eq!(below.line.a_ps, INTERCEPT_FLOOR_PS);
    }

    #[test]
    fn every_free_set_starts_from_the_first_state() {
        let reference = Reference::new(first_truth()[1].0, first_truth()[1].1).unwrap();
        for free in Free::ALL {
            let x = reference.pack(free, reference.line);
            assert_eq!(x.len(), free.count());
            let (line, alpha) = reference.unpack(free, &x);
            assert_eq!((line, alpha.e, alpha.c0_ff, alpha.m), (reference.line, 0.6, 1.0, 0.08), "{}", free.name());
            // β and n go through the solver's squashed form and back
            assert!((alpha.beta - 0.4).abs() < 1e-12 && (alpha.n - 2.5).abs() < 1e-12, "{}", free.name());
        }
        // one ratio moves a, b and e together
        let (line, alpha) = reference.unpack(Free::Common, &DVector::from_element(1, 2f64.ln()));
        assert!((line.a_ps - 20.0).abs() < 1e-9 && (line.b_ps_per_ff - 4.0).abs() < 1e-9 && (alpha.e - 1.2).abs() < 1e-9);
        assert_eq!((alpha.c0_ff, alpha.beta, alpha.n, alpha.m), (1.0, 0.4, 2.5, 0.08));
    }

    #[test]
    fn a_prior_holds_the_ratios_to_the_first_state() {
        // two points cannot place three free ratios, so the prior decides where they go
        let reference = Reference::new(first_truth()[0].0, first_truth()[0].1).unwrap();
        let truth = scaled_truth(1.3, 1.4, 1.2, 1.0)[0];
        let samples: Vec<Sample> = [(53e-12, 0.5e-15), (1.5e-9, 128e-15), (10e-12, 8e-15)]
            .iter()
            .map(|&(s, c)| Sample { slew: s, load: c, value: truth.1.value(truth.0, s, c) })
            .collect();
        let (_, free, _) = refit(&samples, &reference, &[], Free::LineScale, 0.0).unwrap();
        let (_, held, held_cost) = refit(&samples, &reference, &[], Free::LineScale, 10.0).unwrap();
        assert!((free.e / reference.alpha.e - 1.2).abs() < 1e-3, "{free:?}");
        assert!((held.e / reference.alpha.e - 1.0).abs() < (free.e / reference.alpha.e - 1.0).abs());
        assert!(held_cost > 0.0);
    }

    #[test]
    fn openings_by_hand() {
        assert_eq!(Opening::AtS0.indices(7, 7, 2), vec![(2, 0), (2, 3), (2, 6)]);
        assert_eq!(Opening::FastLight.indices(7, 7, 2), vec![(2, 0), (2, 3), (2, 6), (0, 0)]);
        assert_eq!(Opening::SlowCorners.indices(7, 7, 2), vec![(2, 0), (2, 3), (2, 6), (6, 0), (6, 6)]);
        assert_eq!(Opening::LightCorners.indices(7, 7, 2), vec![(2, 0), (2, 3), (2, 6), (0, 0), (6, 0)]);
        // s0 on the fastest slew: (0, 0) stands once
        assert_eq!(Opening::FastLight.indices(7, 7, 0), vec![(0, 0), (0, 3), (0, 6)]);
    }

    #[test]
    fn a_walk_stops_as_the_rounds_would() {
        let rule = StopRule { least: 8, round: 2, margin: 0.5, cap: 13, test: Test::Predicted };
        // the round from 7 to 9 is predicted at the margin, and 9 is past the least count
        let mut at = |count: usize, _next: usize| if count == 7 { 0.5 } else { 2.0 };
        assert_eq!(walk(&rule, 5, 25, &mut at), (9, true));
        let mut past = |count: usize, _next: usize| if count == 7 { 0.500_001 } else { 2.0 };
        assert_eq!(walk(&rule, 5, 25, &mut past), (13, false));
        // under the least count a round never stops
        let mut early = |count: usize, _next: usize| if count == 5 { 0.1 } else { 2.0 };
        assert_eq!(walk(&rule, 5, 25, &mut early), (13, false));
        // the last round is cut at the cap, or at the end of the sequence
        let mut rounds = Vec::new();
        let mut record = |count: usize, next: usize| {
            rounds.push((count, next));
            f64::NAN
        };
        assert_eq!(walk(&rule, 5, 12, &mut record), (12, false));
        assert_eq!(rounds, vec![(5, 7), (7, 9), (9, 11), (11, 12)]);
        let mut none = |_: usize, _: usize| 0.0;
        assert_eq!(walk(&StopRule { cap: 4, least: 4, ..rule }, 5, 25, &mut none), (5, false));
    }

    #[test]
    fn a_union_counts_each_point_once() {
        let a = [(1e-11, 1e-15), (2e-11, 1e-15), (3e-11, 2e-15)];
        let b = [(3e-11, 2e-15), (4e-11, 1e-15), (1e-11, 1e-15 * (1.0 + 1e-9))];
        assert_eq!((union_count(&a, &b), union_count(&b, &a)), (4, 4));
        assert_eq!(union_count(&a, &[]), 3);
        assert_eq!(union_count(&[], &[]), 0);
    }

    fn state(side: bool, truth: &Truth) -> StudyArc {
        let slews: Vec<f64> = SLEWS_PS.iter().map(|s| s * 1e-12).collect();
        let loads: Vec<f64> = LOADS_FF.iter().map(|c| c * 1e-15).collect();
        StudyArc {
            pin: "A".into(),
            sense: Sense::Negative,
            side_state: SideState::from([("B".to_string(), side)]),
            cin_ff: CIN * 1e15,
            vm_v: 0.85,
            drive: crate::model::sample_drive(),
            points: points::lattice(&slews, &loads).into_iter().map(|(s, c)| point(truth, s, c)).collect(),
        }
    }

    fn two_states(later: &Truth) -> StudyCell {
        StudyCell {
            cell: "nand2_9".into(),
            corner: "tt".into(),
            tau_ps: TAU * 1e12,
            p_inv: 2.5,
            s0_ps: 53.0,
            slews_ps: SLEWS_PS.to_vec(),
            loads_ff: LOADS_FF.to_vec(),
            pins: Vec::new(),
            arcs: vec![state(false, &first_truth()), state(true, later)],
        }
    }

    #[test]
    fn a_later_state_of_another_shape_falls_back_to_its_own_fit() {
        let corner: Corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let start = Start { opening: Opening::FastLight, method: Method { free: Free::LineScale, carry: false, prior: 0.0 } };
        let rule = StopRule { least: 7, round: 3, margin: 0.5, cap: 13, test: Test::Predicted };

        // the same shape at another scale stops on its shared start, within the bound
        let scaled = [two_states(&scaled_truth(1.3, 1.4, 1.2, 1.0))];
        let sharing = study(&scaled, &corner, &[start], 2, &model_judge).unwrap();
        assert_eq!((sharing.tables.len(), sharing.traces.len()), (1, 1));
        let outcome = sharing.traces[0].outcome(&rule);
        assert!(!outcome.fallback && outcome.transients <= rule.cap, "{outcome:?}");
        assert!(outcome.worst.iter().all(|&w| w < 0.1), "{outcome:?}");
        assert!(sharing.tables[0].own_counts[1] >= flow::STOP_RULE.least);

        // another shape runs to the cap of its shared start and takes its own fit
        let other = [two_states(&other_shape())];
        let sharing = study(&other, &corner, &[start], 2, &model_judge).unwrap();
        let trace = &sharing.traces[0];
        let outcome = trace.outcome(&rule);
        assert!(outcome.fallback, "{outcome:?}");
        assert_eq!(outcome.worst, trace.own_worst);
        assert_eq!(outcome.transients, union_count(&trace.sequence[..rule.cap], &trace.own_taken));
        assert!(outcome.transients >= trace.own_count);
    }

    fn trace(cell: &str, start: Start, ahead: f64, unseen: f64, own: (usize, f64)) -> Trace {
        let sequence: Vec<(f64, f64)> = (0..LONGEST).map(|k| (1e-11 * (k + 1) as f64, 1e-15)).collect();
        let counts = 4..=LONGEST;
        Trace {
            cell: cell.into(),
            table: format!("{cell}/A/negative_unate"),
            state: format!("{cell}/A/negative_unate/B=1"),
            start,
            initial: 4,
            sequence: sequence.clone(),
            ahead: counts.clone().map(|c| Some(vec![ahead; LONGEST - c])).collect(),
            unseen: counts.map(|_| Some([unseen, 0.5 * unseen])).collect(),
            own_count: own.0,
            own_taken: (0..own.0).map(|k| (1e-11 * (k + 1) as f64, 1e-15)).collect(),
            own_worst: [own.1, 0.0],
        }
    }

    fn start(free: Free) -> Start {
        Start { opening: Opening::FastLight, method: Method { free, carry: false, prior: 0.0 } }
    }

    #[test]
    fn the_lesser_candidate_in_both_orders_and_a_missing_fallback_refused() {
        let rule = StopRule { least: 7, round: 3, margin: 0.5, cap: 13, test: Test::Predicted };
        // one start stops at 7 within the bound, the other falls back to own fits of 22
        let (good, poor) = (start(Free::Line), start(Free::LineScale));
        let traces = [trace("x", good, 0.3, 0.8, (22, 0.6)), trace("x", poor, 0.9, 0.2, (22, 0.6))];
        let all: Vec<&Trace> = traces.iter().collect();
        let (a, b) = (Candidate { start: good, rule }, Candidate { start: poor, rule });
        assert_eq!(apply(&a, &all).0, vec![Outcome { transients: 7, worst: [0.8, 0.4], fallback: false }]);
        assert_eq!(apply(&b, &all).0, vec![Outcome { transients: 22, worst: [0.6, 0.0], fallback: true }]);
        assert_eq!(choose(&[a, b], &all).unwrap(), a);
        assert_eq!(choose(&[b, a], &all).unwrap(), a);

        // just past the bound on the start's own fit, or on the fallback's, refuses a candidate
        let traces = [trace("x", good, 0.3, 1.000_001, (22, 0.6)), trace("x", poor, 0.9, 0.2, (22, 0.6))];
        let all: Vec<&Trace> = traces.iter().collect();
        assert_eq!(choose(&[a, b], &all).unwrap(), b);
        let traces = [trace("x", good, 0.3, 1.000_001, (22, 0.6)), trace("x", poor, 0.9, 0.2, (22, 1.000_001))];
        let all: Vec<&Trace> = traces.iter().collect();
        assert!(choose(&[a, b], &all).is_err());

        // a start with no trace judges nothing
        assert_eq!(apply(&Candidate { start: start(Free::Whole), rule }, &all).1, f64::INFINITY);
        assert!(choose(&[a, b], &[]).is_err());
    }

    #[test]
    fn each_cell_is_judged_by_the_choice_on_the_others() {
        let rule = StopRule { least: 7, round: 3, margin: 0.5, cap: 13, test: Test::Predicted };
        let (good, poor) = (start(Free::Line), start(Free::LineScale));
        // the good start misses on y alone, so y held out gets it and misses, while x held out
        // gets the poor start, which falls back to its own fit on x
        let traces = vec![
            trace("x", good, 0.3, 0.8, (22, 0.6)),
            trace("x", poor, 0.9, 0.2, (25, 0.6)),
            trace("y", good, 0.3, 1.4, (22, 0.6)),
            trace("y", poor, 0.9, 0.2, (25, 0.6)),
        ];
        let candidates = [Candidate { start: good, rule }, Candidate { start: poor, rule }];
        let held = hold_out(&candidates, &traces, &["x", "y"]);
        assert_eq!((held[0].candidate.unwrap().start, held[1].candidate.unwrap().start), (poor, good));
        assert_eq!(held[0].outcomes, vec![Outcome { transients: 25, worst: [0.6, 0.0], fallback: true }]);
        assert_eq!(held[1].worst, 1.4);
        let all: Vec<&Trace> = traces.iter().collect();
        assert_eq!(choose(&candidates, &all).unwrap().start, poor);
    }

    #[test]
    fn written_tables_group_states_in_order() {
        let mut cell = two_states(&first_truth());
        let mut other = cell.arcs[0].clone();
        other.pin = "B".into();
        cell.arcs.insert(1, other);
        let mut positive = cell.arcs[0].clone();
        positive.sense = Sense::Positive;
        cell.arcs.push(positive);
        let tables = written_tables(&cell);
        let labels: Vec<&str> = tables.iter().map(|t| t.0.as_str()).collect();
        assert_eq!(labels, ["nand2_9/A/negative_unate", "nand2_9/B/negative_unate", "nand2_9/A/positive_unate"]);
        assert_eq!(tables.iter().map(|t| t.1.clone()).collect::<Vec<_>>(), vec![vec![0, 2], vec![1], vec![3]]);
    }

    #[test]
    fn missing_study_data_fails() {
        let dir = std::env::temp_dir().join(format!("evenswitch-share-{}", std::process::id()));
        let cfg = Config {
            pdk_root: dir.clone(),
            project: dir.clone(),
            build: dir.clone(),
            corner: "tt".into(),
            cells: Vec::new(),
            jobs: 1,
            batch_points: 1,
            tables: crate::kit::config::TABLE_RULE,
        };
        let e = read_cells(&cfg).err().expect("no study data").to_string();
        assert!(e.contains("evenswitch study"), "{e}");
    }

    #[test]
    fn sharing_stands_only_when_every_held_out_cell_holds() {
        let start = Start { opening: Opening::FastLight, method: Method { free: Free::LineScale, carry: false, prior: 0.0 } };
        let rule = StopRule { least: 7, round: 3, margin: 0.5, cap: 13, test: Test::Predicted };
        let held = |cell: &str, worst: f64| HeldOut { cell: cell.into(), candidate: None, outcomes: Vec::new(), worst };
        let sharing = |worsts: [f64; 2], candidate: bool| Sharing {
            starts: vec![start],
            tables: Vec::new(),
            traces: Vec::new(),
            candidate: candidate.then_some(Candidate { start, rule }),
            held_out: vec![held("a21oi_2", worsts[0]), held("o22ai_1", worsts[1])],
        };
        assert_eq!(verdict(&sharing([1.0, 0.4], true)), "every held-out cell within the bound");
        for worsts in [[1.000_001, 0.4], [0.4, 1.000_001]] {
            assert!(verdict(&sharing(worsts, true)).starts_with("not adopted, held-out cells beyond the bound"), "{worsts:?}");
        }
        assert!(verdict(&sharing([f64::NAN, 0.4], true)).contains("a21oi_2 NaN"));
        assert_eq!(verdict(&sharing([0.4, 0.4], false)), "not adopted, no candidate qualifies");
    }
}
