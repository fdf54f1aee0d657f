pub mod bench;
pub mod insertion;
pub mod judge;
pub mod share;
pub mod steps;

use crate::checks::lattice::{STUDY_CELLS, StudyArc, StudyCell, study_dir};
use crate::kit::cells::Edge;
use crate::kit::config::{Config, TABLE_RULE, arc_label};
use crate::runs::decks;
use crate::model::fit::error_ratio;
use crate::model::flow;
use crate::kit::Corner;
use crate::model::{self, EdgeEval, Form};
use crate::model::points::{self, ProbeOrder};
use crate::model::residual::Scale;
use crate::model::stop::{Predictor, StopRule, Test, worse};
use crate::runs::session::{self, Point};
use crate::study::judge::{EdgeFigures, gather, judge_parts};
use crate::tables::late;
use crate::tables::{self, Table};
use anyhow::{Context, Result, anyhow, bail};

// cells of the inverter, NAND and NOR kinds in neither set; their lattice is run with the study's,
// and they judge the chosen rule without taking part in any choice
pub const CHECK_CELLS: &[&str] = &["inv_6", "nand2_4", "nor2_8", "nand4_1"];

// the lattice runs of the study cells; every run is cached like any other
pub fn measure(cfg: &Config) -> Result<Vec<StudyCell>> {
    let cells = flow::load_cells(cfg)?;
    let ctx = session::open(cfg)?;
    let process = flow::process(cfg, &ctx)?;
    let dir = study_dir(cfg);
    std::fs::create_dir_all(&dir)?;
    let mut out = Vec::new();
    for (cell, grid) in &cells {
        let jobs = flow::arc_jobs(cell);
        let (pins, vms) = flow::basics(&ctx, cell, grid, &jobs)?;
        // the product's initial set first, for the s0 lines that size the lattice's windows
        let s0 = process.s0_ps * 1e-12;
        let s0_index = flow::s0_index(&cell.name, grid, s0)?;
        let training = model::training_indices(&grid.slews, &grid.loads, s0_index);
        let initial = flow::training_runs(&ctx, cell, grid, &jobs, &training, s0_index)?;
        let lattice = points::lattice(&grid.slews, &grid.loads);
        let mut all = Vec::new();
        for (job, (_, drive)) in jobs.iter().zip(&initial) {
            let window = decks::Window::Lines(*drive);
            for &(s, c) in &lattice {
                all.push(decks::arc_deck(&ctx.templates, cell, &ctx.corner, &job.pin, job.sense, &job.side, s, c, &window)?);
            }
        }
        let results = ctx.run(&all, &format!("{} study lattice", cell.name))?;
        if results.len() != all.len() {
            bail!("{}: {} results for {} study decks", cell.name, results.len(), all.len());
        }
        let mut next = results.iter();
        let mut arcs = Vec::new();
        for ((job, &vm), (first, drive)) in jobs.iter().zip(&vms).zip(&initial) {
            // the s0 loads keep their weak-window runs, as the product's fit takes them
            let points = lattice
                .iter()
                .zip(next.by_ref())
                .map(|(&(s, c), m)| {
                    let at_s0 = first.iter().find(|p| (p.slew - s0).abs() <= 1e-6 * s0 && points::same((p.slew, p.load), (s, c)));
                    at_s0.copied().unwrap_or_else(|| session::derated(&ctx.corner, session::point(s, c, m)))
                })
                .collect();
            arcs.push(StudyArc {
                pin: job.pin.clone(),
                sense: job.sense,
                side_state: job.side.clone(),
                cin_ff: flow::arc_cin(&pins, &job.pin)? * 1e15,
                vm_v: vm,
                drive: *drive,
                points,
            });
        }
        let study = StudyCell {
            cell: cell.name.clone(),
            corner: cfg.corner.clone(),
            tau_ps: process.tau_ps,
            p_inv: process.p_inv,
            s0_ps: process.s0_ps,
            slews_ps: grid.slews.iter().map(|s| s * 1e12).collect(),
            loads_ff: grid.loads.iter().map(|c| c * 1e15).collect(),
            pins,
            arcs,
        };
        study.check()?;
        let path = dir.join(format!("{}.toml", cell.name));
        std::fs::write(&path, toml::to_string(&study)?).with_context(|| format!("writing {}", path.display()))?;
        eprintln!(
            "{}: {} arc states on the {}-point lattice, {}",
            cell.name,
            study.arcs.len(),
            lattice.len(),
            path.display()
        );
        out.push(study);
    }
    eprintln!("study ngspice: {}", ctx.tally());
    Ok(out)
}

// transients a table at which the curve is read
pub const COUNTS: [usize; 8] = [7, 10, 13, 16, 20, 25, 36, 49];

// the fit of one arc state on the first points of its probe order
pub struct Setting<'a> {
    pub study: &'a StudyCell,
    pub arc: &'a StudyArc,
    pub corner: &'a Corner,
    pub training: Vec<(usize, usize)>,
}

impl Setting<'_> {
    fn axes(&self) -> ((f64, f64), (f64, f64)) {
        let (slews, loads) = (self.study.slews(), self.study.loads());
        ((slews[0], slews[slews.len() - 1]), (loads[0], loads[loads.len() - 1]))
    }

    pub fn s0(&self) -> f64 {
        self.study.s0_ps * 1e-12
    }

    // the measured point of the lattice at a place
    pub fn lookup(&self, at: (f64, f64)) -> Result<Point> {
        self.arc.points.iter().find(|p| points::same((p.slew, p.load), at)).copied().ok_or_else(|| {
            anyhow!(
                "{} {}: {:.3} ps, {:.4} fF is not a study point",
                self.study.cell,
                self.arc.pin,
                at.0 * 1e12,
                at.1 * 1e15
            )
        })
    }

    // training, then probes in the order, up to the count of a full table
    pub fn sequence(&self, order: ProbeOrder) -> Vec<(f64, f64)> {
        let (slews, loads) = (self.study.slews(), self.study.loads());
        let mut taken: Vec<(f64, f64)> = self.training.iter().map(|&(i, j)| (slews[i], loads[j])).collect();
        let reserved = points::reserved(&slews, &loads, &self.training, &[]);
        while taken.len() < flow::MAX_RUNS_PER_TABLE {
            let Some(p) = points::next_probe_in(order, &slews, &loads, &taken, &reserved) else { break };
            taken.push(p);
        }
        taken
    }

    pub fn fit(&self, taken: &[(f64, f64)], form: Form) -> Result<[EdgeEval; 2]> {
        self.fit_scales(taken, form, &Scale::ALL)
    }

    pub fn fit_scales(&self, taken: &[(f64, f64)], form: Form, scales: &[Scale]) -> Result<[EdgeEval; 2]> {
        let pts: Vec<Point> = taken.iter().map(|&p| self.lookup(p)).collect::<Result<_>>()?;
        let tau = self.study.tau_ps * 1e-12;
        let cin = self.arc.cin_ff * 1e-15;
        let axes = self.axes();
        let one = |edge: Edge| -> Result<EdgeEval> {
            let m = model::fit_edge(
                edge,
                self.arc.sense,
                tau,
                cin,
                self.s0(),
                self.arc.vm_v,
                self.corner,
                &pts,
                self.training.len(),
                axes,
                form,
                scales,
            )?;
            EdgeEval::new(tau, cin, m, axes.0, axes.1)
        };
        Ok([one(Edge::Rise)?, one(Edge::Fall)?])
    }

    // the product's tables of both edges, delay and transition, on the kit grid with its index insertion
    pub fn tabulated(&self, evals: &[EdgeEval; 2]) -> Result<[(Table, Table); 2]> {
        let (slews, loads) = (self.study.slews(), self.study.loads());
        let tolerance = |value: f64| TABLE_RULE.share * crate::model::fit::bound(value);
        let one = |e: &EdgeEval| -> Result<(Table, Table)> {
            let delay = tables::tabulate(&|s, c| e.delay(s, c), &slews, &loads, &tolerance, late::MAX_INDEX_POINTS)?;
            let transition =
                tables::tabulate(&|s, c| e.transition(s, c), &slews, &loads, &tolerance, late::MAX_INDEX_POINTS)?;
            Ok((delay, transition))
        };
        Ok([one(&evals[0])?, one(&evals[1])?])
    }

    // worst delay and transition error of the tabulated tables, as multiples of the bound, over
    // the lattice points off the fit
    pub fn unseen_error(&self, evals: &[EdgeEval; 2], taken: &[(f64, f64)]) -> [(f64, f64); 2] {
        self.unseen_worst(evals, taken).map(|w| (w.0.0, w.1.0))
    }

    // the same, with the place of each worst; tables that cannot be built are an infinite error
    #[allow(clippy::type_complexity)]
    pub fn unseen_worst(
        &self,
        evals: &[EdgeEval; 2],
        taken: &[(f64, f64)],
    ) -> [((f64, (f64, f64)), (f64, (f64, f64))); 2] {
        let Ok(tabulated) = self.tabulated(evals) else {
            return [((f64::INFINITY, (f64::NAN, f64::NAN)), (f64::INFINITY, (f64::NAN, f64::NAN))); 2];
        };
        let [(rise_delay, rise_transition), (fall_delay, fall_transition)] = &tabulated;
        let (rd, rt) = (|s, c| tables::bilinear(rise_delay, s, c), |s, c| tables::bilinear(rise_transition, s, c));
        let (fd, ft) = (|s, c| tables::bilinear(fall_delay, s, c), |s, c| tables::bilinear(fall_transition, s, c));
        self.worst_of([(&rd, &rt), (&fd, &ft)], taken)
    }

    // the fitted model's own worst error at the same points
    #[allow(clippy::type_complexity)]
    pub fn unseen_model_worst(
        &self,
        evals: &[EdgeEval; 2],
        taken: &[(f64, f64)],
    ) -> [((f64, (f64, f64)), (f64, (f64, f64))); 2] {
        let delay = |k: usize| move |s: f64, c: f64| evals[k].delay(s, c);
        let transition = |k: usize| move |s: f64, c: f64| evals[k].transition(s, c);
        self.worst_of([(&delay(0), &transition(0)), (&delay(1), &transition(1))], taken)
    }

    #[allow(clippy::type_complexity)]
    fn worst_of(
        &self,
        edges: [(&dyn Fn(f64, f64) -> f64, &dyn Fn(f64, f64) -> f64); 2],
        taken: &[(f64, f64)],
    ) -> [((f64, (f64, f64)), (f64, (f64, f64))); 2] {
        let unseen: Vec<&Point> =
            self.arc.points.iter().filter(|p| !taken.iter().any(|&t| points::same(t, (p.slew, p.load)))).collect();
        let mut out = [((0.0, (0.0, 0.0)), (0.0, (0.0, 0.0))); 2];
        for (k, edge) in [(0, Edge::Rise), (1, Edge::Fall)] {
            let (delay, transition) = edges[k];
            let delays = unseen.iter().map(|p| (error_ratio(delay(p.slew, p.load), p.delay(edge)), (p.slew, p.load)));
            let transitions =
                unseen.iter().map(|p| (error_ratio(transition(p.slew, p.load), p.transition(edge)), (p.slew, p.load)));
            out[k] = (worst_place(delays), worst_place(transitions));
        }
        out
    }
}

// the greatest error and its place, the first on a tie; an error that is not a number counts as
// infinite, and so does an empty set, which judges nothing
pub fn worst_place(errors: impl IntoIterator<Item = (f64, (f64, f64))>) -> (f64, (f64, f64)) {
    let mut worst: Option<(f64, (f64, f64))> = None;
    for (error, at) in errors {
        let error = if error.is_nan() { f64::INFINITY } else { error };
        if worst.is_none_or(|w| error > w.0) {
            worst = Some((error, at));
        }
    }
    worst.unwrap_or((f64::INFINITY, (f64::NAN, f64::NAN)))
}

// one point of the curve: an arc edge, a form, an order and a count
#[derive(Debug, Clone)]
pub struct CurvePoint {
    pub arc: String,
    pub edge: Edge,
    pub form: Form,
    pub order: ProbeOrder,
    pub count: usize,
    // worst delay and transition error off the fit; None where the fit failed
    pub worst: Option<(f64, f64)>,
}

pub fn read_study(cfg: &Config) -> Result<Vec<StudyCell>> {
    read_cells(cfg, STUDY_CELLS)
}

pub fn read_check(cfg: &Config) -> Result<Vec<StudyCell>> {
    read_cells(cfg, CHECK_CELLS)
}

fn read_cells(cfg: &Config, cells: &[&str]) -> Result<Vec<StudyCell>> {
    cells
        .iter()
        .map(|c| StudyCell::read(&study_dir(cfg).join(format!("{c}.toml"))))
        .collect::<Result<_>>()
        .context("the study data is read from the study lattice runs; run `evenswitch study` first")
}

pub fn settings<'a>(studies: &'a [StudyCell], corner: &'a Corner) -> Result<Vec<Setting<'a>>> {
    let mut out = Vec::new();
    for study in studies {
        let (slews, loads) = (study.slews(), study.loads());
        let s0 = study.s0_ps * 1e-12;
        let s0_index = slews
            .iter()
            .position(|s| (s - s0).abs() <= 1e-6 * s0)
            .ok_or_else(|| anyhow!("{}: s0 {} ps is not on its slew index", study.cell, study.s0_ps))?;
        for arc in &study.arcs {
            out.push(Setting { study, arc, corner, training: model::training_indices(&slews, &loads, s0_index) });
        }
    }
    Ok(out)
}

pub fn setting_label(s: &Setting) -> String {
    format!("{}/{}", arc_label(&s.study.cell, &s.arc.pin, s.arc.sense), decks::side_label(&s.arc.side_state))
}

pub fn curve(settings: &[Setting], forms: &[Form], orders: &[ProbeOrder], jobs: usize) -> Vec<CurvePoint> {
    let mut work = Vec::new();
    for s in settings {
        for &form in forms {
            for &order in orders {
                work.push((s, form, order));
            }
        }
    }
    let results = parallel_map(&work, jobs, &|&(s, form, order): &(&Setting, Form, ProbeOrder)| {
        let sequence = s.sequence(order);
        let mut out = Vec::new();
        for &count in COUNTS.iter().filter(|&&c| c <= sequence.len()) {
            let taken = &sequence[..count];
            let worst = s.fit(taken, form).ok().map(|evals| s.unseen_error(&evals, taken));
            for (k, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
                out.push(CurvePoint { arc: setting_label(s), edge, form, order, count, worst: worst.map(|w| w[k]) });
            }
        }
        out
    });
    results.into_iter().flatten().collect()
}

fn cell_text(worst: Option<(f64, f64)>) -> String {
    match worst {
        Some((d, t)) => format!("{:.2}", worse(d, t)),
        None => "fail".into(),
    }
}

// per form and order: each arc edge's worst error off the fit at each count, and the least count within the bound
pub fn curve_text(points: &[CurvePoint], forms: &[Form], orders: &[ProbeOrder]) -> String {
    let mut out = String::new();
    for &form in forms {
        for &order in orders {
            out.push_str(&format!(
                "\n{} base, {} order: worst error off the fit / bound\n\n",
                form.name(),
                order.name()
            ));
            out.push_str(&format!("| arc edge | {} |\n", COUNTS.map(|c| c.to_string()).join(" | ")));
            out.push_str(&format!("|---|{}\n", "---|".repeat(COUNTS.len())));
            let mut arcs: Vec<(String, Edge)> = Vec::new();
            for p in points.iter().filter(|p| p.form == form && p.order == order) {
                if !arcs.contains(&(p.arc.clone(), p.edge)) {
                    arcs.push((p.arc.clone(), p.edge));
                }
            }
            for (arc, edge) in &arcs {
                let cells: Vec<String> = COUNTS
                    .iter()
                    .map(|&c| {
                        points
                            .iter()
                            .find(|p| {
                                p.form == form && p.order == order && &p.arc == arc && p.edge == *edge && p.count == c
                            })
                            .map_or("-".into(), |p| cell_text(p.worst))
                    })
                    .collect();
                out.push_str(&format!("| {arc} {} | {} |\n", crate::kit::config::edge_name(*edge), cells.join(" | ")));
            }
        }
    }
    out
}

// items mapped on at most `jobs` threads, in order
pub fn parallel_map<T: Sync, R: Send>(items: &[T], jobs: usize, f: &(dyn Fn(&T) -> R + Sync)) -> Vec<R> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let slots: Vec<std::sync::Mutex<Option<R>>> = items.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(items.len()) {
            scope.spawn(|| {
                loop {
                    let k = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                    let Some(item) = items.get(k) else { break };
                    *slots[k].lock().unwrap() = Some(f(item));
                }
            });
        }
    });
    slots.into_iter().map(|s| s.into_inner().unwrap().expect("every item is mapped")).collect()
}

// one arc state fitted at every count of its probe order, with the figures every stop rule reads
#[derive(Debug, Clone)]
pub struct Trace {
    pub cell: String,
    pub arc: String,
    pub initial: usize,
    pub length: usize,
    // by count: the fit's error at each later point of the order, None where the fit failed
    pub ahead: Vec<Option<Vec<f64>>>,
    // by count: worst error of the tabulated tables per output edge over the lattice points off
    // the fit, and of the model itself
    pub unseen: Vec<Option<[f64; 2]>>,
    pub model_unseen: Vec<Option<[f64; 2]>>,
    // by count: leave-one-out error over the probes
    pub left_out: Vec<Option<f64>>,
}

impl Trace {
    fn index(&self, count: usize) -> usize {
        count - self.initial
    }

    // the count at which the rule stops, as the product's refinement would
    pub fn stop(&self, rule: &StopRule) -> usize {
        let end = rule.cap.min(self.length);
        let mut count = self.initial;
        while count < end {
            let next = (count + rule.round).min(end);
            let predicted = self.ahead[self.index(count)]
                .as_ref()
                .map_or(f64::INFINITY, |a| a[..next - count].iter().copied().fold(0.0, worse));
            if rule.stops(predicted, self.left_out[self.index(next)], next) {
                return next;
            }
            count = next;
        }
        end
    }

    pub fn worst_at(&self, count: usize) -> Option<f64> {
        self.unseen[self.index(count)].map(|w| worse(w[0], w[1]))
    }
}

fn point_error(evals: &[EdgeEval; 2], p: &Point) -> f64 {
    let predicted = [
        evals[0].delay(p.slew, p.load),
        evals[1].delay(p.slew, p.load),
        evals[0].transition(p.slew, p.load),
        evals[1].transition(p.slew, p.load),
    ];
    crate::model::stop::predicted_error(predicted, p)
}

pub fn trace(s: &Setting, form: Form, order: ProbeOrder) -> Result<Trace> {
    trace_with(s, form, order, true)
}

// the trace that one rule reads: leave-one-out refits every probe at every count, so it is left
// out when the rule's test does not read it
pub fn trace_for(s: &Setting, form: Form, order: ProbeOrder, rule: &StopRule) -> Result<Trace> {
    trace_with(s, form, order, reads_left_out(rule))
}

fn reads_left_out(rule: &StopRule) -> bool {
    match rule.test {
        Test::Predicted => false,
        Test::LeaveOneOut | Test::Both => true,
    }
}

fn trace_with(s: &Setting, form: Form, order: ProbeOrder, with_left_out: bool) -> Result<Trace> {
    let sequence = s.sequence(order);
    let points: Vec<Point> = sequence.iter().map(|&p| s.lookup(p)).collect::<Result<_>>()?;
    let initial = s.training.len();
    let mut ahead = Vec::new();
    let mut unseen = Vec::new();
    let mut model_unseen = Vec::new();
    let mut left_out = Vec::new();
    for count in initial..=sequence.len() {
        let taken = &sequence[..count];
        match s.fit(taken, form) {
            Ok(evals) => {
                ahead.push(Some(points[count..].iter().map(|p| point_error(&evals, p)).collect()));
                unseen.push(Some(s.unseen_error(&evals, taken).map(|(d, t)| worse(d, t))));
                model_unseen.push(Some(s.unseen_model_worst(&evals, taken).map(|w| worse(w.0.0, w.1.0))));
            }
            Err(_) => {
                ahead.push(None);
                unseen.push(None);
                model_unseen.push(None);
            }
        }
        if !with_left_out {
            left_out.push(None);
            continue;
        }
        let fit = |rest: &[Point]| -> Result<Predictor> {
            let at: Vec<(f64, f64)> = rest.iter().map(|p| (p.slew, p.load)).collect();
            let [rise, fall] = s.fit(&at, form)?;
            Ok(crate::model::stop::both_edges(rise, fall))
        };
        left_out.push(crate::model::stop::leave_one_out(&points[..count], initial, &fit).ok());
    }
    Ok(Trace {
        cell: s.study.cell.clone(),
        arc: setting_label(s),
        initial,
        length: sequence.len(),
        ahead,
        unseen,
        model_unseen,
        left_out,
    })
}

pub fn median(values: &[usize]) -> Option<f64> {
    let mut v = values.to_vec();
    v.sort();
    let n = v.len();
    match n {
        0 => None,
        _ if n % 2 == 1 => Some(v[n / 2] as f64),
        _ => Some(0.5 * (v[n / 2 - 1] + v[n / 2]) as f64),
    }
}

// the least count at which every arc edge of a form and order is within the bound, with the worst there
pub fn least_full_count(points: &[CurvePoint], form: Form, order: ProbeOrder) -> Option<(usize, f64)> {
    COUNTS.iter().find_map(|&count| {
        let here: Vec<&CurvePoint> =
            points.iter().filter(|p| p.form == form && p.order == order && p.count == count).collect();
        if here.is_empty() {
            return None;
        }
        let worst = here.iter().map(|p| p.worst.map_or(f64::INFINITY, |(d, t)| worse(d, t))).fold(0.0, worse);
        (worst <= 1.0).then_some((count, worst))
    })
}

// a candidate's figures: lesser is better, in this order
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Score {
    pub count: f64,
    pub worst_count: f64,
    pub worst_error: f64,
}

// the candidate with the lesser score; a tie keeps the first, and no candidate or a score that
// is not a number fails
pub fn lesser<T: Copy>(candidates: &[(T, Score)]) -> Result<T> {
    let key = |s: Score| (s.count, s.worst_count, s.worst_error);
    if candidates.iter().any(|(_, s)| [s.count, s.worst_count, s.worst_error].iter().any(|v| v.is_nan())) {
        bail!("a candidate's score is not a number");
    }
    let mut best =
        *candidates.first().ok_or_else(|| anyhow!("no candidate meets the bound on every arc edge of the study"))?;
    for &(item, score) in &candidates[1..] {
        if key(score).partial_cmp(&key(best.1)) == Some(std::cmp::Ordering::Less) {
            best = (item, score);
        }
    }
    Ok(best.0)
}

// a stop rule qualifies at a study margin when it leaves every arc edge of the study within that
// share of the bound; the margin in force is the first of these at which every study cell, judged
// by the rule chosen on the other cells, stays within the bound
pub const STUDY_MARGINS: [f64; 4] = [1.0, 0.9, 0.8, 0.7];
pub const RULE_LEAST: [usize; 10] = [10, 13, 16, 19, 22, 25, 28, 31, 34, 37];
pub const RULE_ROUND: [usize; 3] = [2, 3, 4];
pub const RULE_MARGIN: [f64; 4] = [0.35, 0.5, 0.7, 1.0];

// the base, order and rule chosen before the AOI, OAI and mux kinds joined the study
pub const LANDED: Chosen = Chosen {
    form: Form::Alpha,
    order: ProbeOrder::LightColumn,
    full_count: 25,
    rule: StopRule { least: 22, round: 3, margin: 0.7, cap: flow::MAX_RUNS_PER_TABLE, test: Test::Predicted },
};

pub fn rules() -> Vec<StopRule> {
    let mut out = Vec::new();
    for test in Test::ALL {
        for least in RULE_LEAST {
            for round in RULE_ROUND {
                for margin in RULE_MARGIN {
                    out.push(StopRule { least, round, margin, cap: flow::MAX_RUNS_PER_TABLE, test });
                }
            }
        }
    }
    out
}

// a rule on a set of arc states: the count at which each stops and the worst error there; no
// arc state is an infinite error
pub fn apply(rule: &StopRule, traces: &[&Trace]) -> (Vec<usize>, f64) {
    let counts: Vec<usize> = traces.iter().map(|t| t.stop(rule)).collect();
    let worst = traces.iter().zip(&counts).map(|(t, &c)| t.worst_at(c).unwrap_or(f64::INFINITY)).fold(0.0, worse);
    (counts, if traces.is_empty() { f64::INFINITY } else { worst })
}

pub fn score(rule: &StopRule, traces: &[&Trace]) -> Option<Score> {
    let (counts, worst) = apply(rule, traces);
    Some(Score { count: median(&counts)?, worst_count: *counts.iter().max()? as f64, worst_error: worst })
}

// the rule with the lesser score among those that leave these arc states within the margin
pub fn choose_rule(rules: &[StopRule], traces: &[&Trace], margin: f64) -> Result<StopRule> {
    let passing: Vec<(StopRule, Score)> = rules
        .iter()
        .filter_map(|r| score(r, traces).map(|s| (*r, s)))
        .filter(|(_, s)| s.worst_error <= margin)
        .collect();
    lesser(&passing)
}

#[derive(Debug, Clone)]
pub struct HeldOut {
    pub cell: String,
    pub rule: Option<StopRule>,
    pub counts: Vec<usize>,
    pub worst: f64,
}

// each cell judged by the rule chosen without it
pub fn hold_out(candidates: &[StopRule], traces: &[Trace], cells: &[&str], margin: f64) -> Vec<HeldOut> {
    let mut held_out = Vec::new();
    for &cell in cells {
        let rest: Vec<&Trace> = traces.iter().filter(|t| t.cell != cell).collect();
        let own: Vec<&Trace> = traces.iter().filter(|t| t.cell == cell).collect();
        let chosen = choose_rule(candidates, &rest, margin).ok();
        let (counts, worst) = chosen.map_or((Vec::new(), f64::INFINITY), |r| apply(&r, &own));
        held_out.push(HeldOut { cell: cell.to_string(), rule: chosen, counts, worst });
    }
    held_out
}

// one study margin: the rule it gives on every study cell and the held-out table under it
#[derive(Debug, Clone)]
pub struct MarginRow {
    pub margin: f64,
    pub rule: Option<(StopRule, Score)>,
    pub held_out: Vec<HeldOut>,
}

impl MarginRow {
    pub fn held_out_worst(&self) -> f64 {
        if self.held_out.is_empty() {
            return f64::INFINITY;
        }
        self.held_out.iter().map(|h| h.worst).fold(0.0, worse)
    }

    fn holds(&self) -> bool {
        self.rule.is_some() && self.held_out_worst() <= 1.0
    }
}

pub fn margin_rows(candidates: &[StopRule], traces: &[Trace], cells: &[&str], margins: &[f64]) -> Vec<MarginRow> {
    let all: Vec<&Trace> = traces.iter().collect();
    margins
        .iter()
        .map(|&margin| {
            let rule = choose_rule(candidates, &all, margin).ok().and_then(|r| score(&r, &all).map(|s| (r, s)));
            MarginRow { margin, rule, held_out: hold_out(candidates, traces, cells, margin) }
        })
        .collect()
}

// the first margin whose held-out table stays within the bound; where none does, the one whose
// worst held-out cell is least, and false
pub fn pick_margin(rows: &[MarginRow]) -> Result<(usize, bool)> {
    if let Some(k) = rows.iter().position(|r| r.holds()) {
        return Ok((k, true));
    }
    let mut best: Option<usize> = None;
    for (k, r) in rows.iter().enumerate().filter(|(_, r)| r.rule.is_some()) {
        if best.is_none_or(|b| r.held_out_worst() < rows[b].held_out_worst()) {
            best = Some(k);
        }
    }
    best.map(|k| (k, false)).ok_or_else(|| anyhow!("no stop rule qualifies at any study margin"))
}

// each cell judged by the margin and rule that the same procedure picks on the other cells, the
// margin by their own held-out table
#[derive(Debug, Clone)]
pub struct NestedHeldOut {
    pub cell: String,
    pub margin: Option<(f64, bool)>,
    pub held_out: HeldOut,
}

pub fn nested_hold_out(candidates: &[StopRule], traces: &[Trace], cells: &[&str], margins: &[f64]) -> Vec<NestedHeldOut> {
    let mut out = Vec::new();
    for &cell in cells {
        let rest: Vec<Trace> = traces.iter().filter(|t| t.cell != cell).cloned().collect();
        let others: Vec<&str> = cells.iter().copied().filter(|&c| c != cell).collect();
        let own: Vec<&Trace> = traces.iter().filter(|t| t.cell == cell).collect();
        let rows = margin_rows(candidates, &rest, &others, margins);
        let picked = pick_margin(&rows).ok();
        let rule = picked.and_then(|(k, _)| rows[k].rule.map(|r| r.0));
        let (counts, worst) = rule.map_or((Vec::new(), f64::INFINITY), |r| apply(&r, &own));
        out.push(NestedHeldOut {
            cell: cell.to_string(),
            margin: picked.map(|(k, holds)| (rows[k].margin, holds)),
            held_out: HeldOut { cell: cell.to_string(), rule, counts, worst },
        });
    }
    out
}

// the worst of each side over every pair; no pair is an infinite error
pub fn worst_pair(pairs: &[(f64, f64)]) -> (f64, f64) {
    if pairs.is_empty() {
        return (f64::INFINITY, f64::INFINITY);
    }
    pairs.iter().fold((0.0, 0.0), |a, b| (worse(a.0, b.0), worse(a.1, b.1)))
}

// one arc state under a rule: its transients and the worst error of its own tables and model
#[derive(Debug, Clone)]
pub struct StateRow {
    pub arc: String,
    pub cell: String,
    pub count: usize,
    pub table: Option<[f64; 2]>,
    pub model: Option<[f64; 2]>,
}

// a written late table: the greatest over its side states, judged where no state's fit took a point
#[derive(Debug, Clone)]
pub struct WrittenRow {
    pub figures: EdgeFigures,
    pub states: usize,
    pub transients: usize,
}

pub struct Judged {
    pub states: Vec<StateRow>,
    pub written: Vec<WrittenRow>,
}

// every arc state and written table of these cells under one base, order and rule; the traces
// are the settings' own, in their order
pub fn judge_rule(settings: &[Setting], traces: &[Trace], chosen: &Chosen, jobs: usize) -> Result<Judged> {
    if settings.len() != traces.len() {
        bail!("{} traces for {} arc states", traces.len(), settings.len());
    }
    let mut states = Vec::new();
    for (s, t) in settings.iter().zip(traces) {
        if t.arc != setting_label(s) {
            bail!("trace of {} where the arc state is {}", t.arc, setting_label(s));
        }
        let count = t.stop(&chosen.rule);
        let index = t.index(count);
        states.push(StateRow { arc: t.arc.clone(), cell: t.cell.clone(), count, table: t.unseen[index], model: t.model_unseen[index] });
    }

    let fits = parallel_map(&settings.iter().zip(&states).collect::<Vec<_>>(), jobs, &|&(s, row): &(&Setting, &StateRow)| {
        state_model(s, chosen.form, chosen.order, row.count)
    });
    let mut fits = fits.into_iter();
    let mut cells: Vec<&StudyCell> = Vec::new();
    for s in settings {
        if !cells.iter().any(|c| c.cell == s.study.cell) {
            cells.push(s.study);
        }
    }
    let mut written = Vec::new();
    for study in cells {
        let (m, taken) = gather(study, &mut fits)?;
        let tables = late::cell_tables(&m, TABLE_RULE)?;
        for figures in judge_parts(study, &m, &taken, &tables)? {
            let group: Vec<&model::ArcModel> =
                m.arcs.iter().filter(|a| figures.label.starts_with(&format!("{}/", arc_label(&m.cell, &a.pin, a.sense)))).collect();
            let transients = group.iter().map(|a| a.training_runs).sum();
            written.push(WrittenRow { figures, states: group.len(), transients });
        }
    }
    Ok(Judged { states, written })
}

pub struct Choice {
    // worst error over every arc edge at each count with the residual scale chosen by leave-one-out,
    // and with the log scale alone
    pub scale_check: Vec<(usize, f64, f64)>,
    pub form: Form,
    pub order: ProbeOrder,
    pub full_count: usize,
    pub rule: StopRule,
    pub margins: Vec<MarginRow>,
    pub margin: usize,
    pub margin_holds: bool,
    pub nested: Vec<NestedHeldOut>,
    pub traces: Vec<Trace>,
    pub curve: Vec<CurvePoint>,
    pub chosen: Judged,
    pub chosen_check: Judged,
    pub landed: Judged,
    pub landed_check: Judged,
    pub effort: String,
}

fn traces_of(settings: &[Setting], form: Form, order: ProbeOrder, jobs: usize) -> Result<Vec<Trace>> {
    parallel_map(settings, jobs, &|s: &Setting| trace(s, form, order)).into_iter().collect()
}

// the traces that one rule reads, without leave-one-out where its test does not read it
fn traces_for(settings: &[Setting], chosen: &Chosen, jobs: usize) -> Result<Vec<Trace>> {
    parallel_map(settings, jobs, &|s: &Setting| trace_for(s, chosen.form, chosen.order, &chosen.rule)).into_iter().collect()
}

// forms and orders by the curve, then the stop rule on the chosen pair, each by the lesser score;
// the check cells are judged by the choice and take no part in it
pub fn choose(settings: &[Setting], check: &[Setting], jobs: usize) -> Result<Choice> {
    eprintln!("study: curves of {} arc states, {} forms and {} orders", settings.len(), Form::ALL.len(), ProbeOrder::ALL.len());
    let curve = curve(settings, &Form::ALL, &ProbeOrder::ALL, jobs);
    let mut pairs = Vec::new();
    for form in Form::ALL {
        for order in ProbeOrder::ALL {
            if let Some((count, worst)) = least_full_count(&curve, form, order) {
                pairs.push((
                    (form, order, count),
                    Score { count: count as f64, worst_count: count as f64, worst_error: worst },
                ));
            }
        }
    }
    let (form, order, full_count) = lesser(&pairs).context("choosing the base form and probe order")?;
    eprintln!("study: traces of every count on the {} base, {} order", form.name(), order.name());
    let traces = traces_of(settings, form, order, jobs)?;
    let candidates = rules();
    let margins = margin_rows(&candidates, &traces, STUDY_CELLS, &STUDY_MARGINS);
    let (margin, margin_holds) = pick_margin(&margins).context("choosing the study margin")?;
    let rule = margins[margin].rule.ok_or_else(|| anyhow!("no stop rule at the chosen margin"))?.0;
    let chosen_rule = Chosen { form, order, full_count, rule };
    let nested = nested_hold_out(&candidates, &traces, STUDY_CELLS, &STUDY_MARGINS);

    eprintln!("study: the check cells, and the written tables of the chosen and the landed rule");
    let check_traces = traces_for(check, &chosen_rule, jobs)?;
    let chosen = judge_rule(settings, &traces, &chosen_rule, jobs)?;
    let chosen_check = judge_rule(check, &check_traces, &chosen_rule, jobs)?;
    let landed = judge_rule(settings, &traces_for(settings, &LANDED, jobs)?, &LANDED, jobs)?;
    let landed_check = judge_rule(check, &traces_for(check, &LANDED, jobs)?, &LANDED, jobs)?;

    let fits = parallel_map(&settings.iter().zip(&chosen.states).collect::<Vec<_>>(), jobs, &|&(s, row): &(&Setting, &StateRow)| {
        effort_fit(s, form, order, row.count).map(|e| (s, e))
    })
    .into_iter()
    .collect::<Result<Vec<_>>>()?;
    let effort = study_effort_text(&fits)?;

    let mut scale_check = Vec::new();
    for count in COUNTS {
        let worst = parallel_map(settings, jobs, &|s: &Setting| {
            let sequence = s.sequence(order);
            let taken = &sequence[..count.min(sequence.len())];
            let error = |scales: &[Scale]| {
                s.fit_scales(taken, form, scales).map_or(f64::INFINITY, |e| {
                    s.unseen_error(&e, taken).iter().map(|w| worse(w.0, w.1)).fold(0.0, worse)
                })
            };
            (error(&Scale::ALL), error(&[Scale::Log]))
        });
        let worst = worst_pair(&worst);
        scale_check.push((count, worst.0, worst.1));
    }
    Ok(Choice {
        scale_check,
        form,
        order,
        full_count,
        rule,
        margins,
        margin,
        margin_holds,
        nested,
        traces,
        curve,
        chosen,
        chosen_check,
        landed,
        landed_check,
        effort,
    })
}

fn rule_name(r: &StopRule) -> String {
    format!("{}, least {}, rounds of {}, margin {}", r.test.name(), r.least, r.round, r.margin)
}

// the choice as the study report states it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Chosen {
    pub form: Form,
    pub order: ProbeOrder,
    pub full_count: usize,
    pub rule: StopRule,
}

pub fn chosen_line(chosen: &Chosen) -> String {
    format!(
        "chosen: {} base, {} order (every arc edge within the bound from {} transients a table), stop rule: {}, cap {}",
        chosen.form.name(),
        chosen.order.name(),
        chosen.full_count,
        rule_name(&chosen.rule),
        chosen.rule.cap
    )
}

// the one chosen line of a study report; a line that does not read back exactly as chosen_line
// writes it fails, so a stray space or digit is never taken
pub fn read_chosen(report: &str) -> Result<Chosen> {
    let lines: Vec<&str> = report.lines().filter(|l| l.starts_with("chosen:")).collect();
    let line = match lines[..] {
        [line] => line,
        [] => bail!("the study report has no chosen line"),
        _ => bail!("the study report has {} chosen lines", lines.len()),
    };
    let garbled = || anyhow!("the study report's chosen line cannot be read: {line}");
    let rest = line.strip_prefix("chosen: ").ok_or_else(garbled)?;
    let (form, rest) = rest.split_once(" base, ").ok_or_else(garbled)?;
    let form = Form::ALL.into_iter().find(|f| f.name() == form).ok_or_else(garbled)?;
    let (order, rest) = rest.split_once(" order (every arc edge within the bound from ").ok_or_else(garbled)?;
    let order = ProbeOrder::ALL.into_iter().find(|o| o.name() == order).ok_or_else(garbled)?;
    let (full_count, rest) = rest.split_once(" transients a table), stop rule: ").ok_or_else(garbled)?;
    let full_count: usize = full_count.parse().map_err(|_| garbled())?;
    let fields: Vec<&str> = rest.split(", ").collect();
    let [test, least, round, margin, cap] = fields[..] else { return Err(garbled()) };
    let test = Test::ALL.into_iter().find(|t| t.name() == test).ok_or_else(garbled)?;
    let count = |field: &str, label: &str| -> Result<usize> {
        field.strip_prefix(label).and_then(|v| v.parse().ok()).ok_or_else(garbled)
    };
    let margin: f64 = margin.strip_prefix("margin ").and_then(|v| v.parse().ok()).ok_or_else(garbled)?;
    let (least, round, cap) = (count(least, "least ")?, count(round, "rounds of ")?, count(cap, "cap ")?);
    let rule = StopRule { least, round, margin, cap, test };
    rule.check().with_context(garbled)?;
    let chosen = Chosen { form, order, full_count, rule };
    if chosen_line(&chosen) != line {
        return Err(garbled());
    }
    Ok(chosen)
}

// the product's base form, probe order and stop rule against the study report's choice
pub fn check_product(report: &str, form: Form, order: ProbeOrder, rule: &StopRule) -> Result<()> {
    let chosen = read_chosen(report)?;
    let mut differences = Vec::new();
    for (label, tail, cells) in [("study", " on the 13 by 13 lattice", STUDY_CELLS), ("check", " on the same lattice", CHECK_CELLS)] {
        let line = report.lines().find(|l| l.starts_with(&format!("{label}: "))).ok_or_else(|| anyhow!("the study report has no {label} line"))?;
        let listed = line.split_once(" arc states of ").and_then(|(_, rest)| rest.split_once(tail)).map(|(list, _)| list);
        if listed != Some(cells.join(", ").as_str()) {
            differences.push(format!("{label} cells {} where the report's {label} line reads '{line}'", cells.join(", ")));
        }
    }
    if chosen.form != form {
        differences.push(format!("base form {} where the study chose {}", form.name(), chosen.form.name()));
    }
    if chosen.order != order {
        differences.push(format!("probe order {} where the study chose {}", order.name(), chosen.order.name()));
    }
    if chosen.rule != *rule {
        differences.push(format!(
            "stop rule {}, cap {} where the study chose {}, cap {}",
            rule_name(rule),
            rule.cap,
            rule_name(&chosen.rule),
            chosen.rule.cap
        ));
    }
    if !differences.is_empty() {
        bail!("the product differs from the study report: {}", differences.join(" and "));
    }
    Ok(())
}

impl Judged {
    // the worst arc state and written table, as multiples of the bound; a failed fit is infinite
    pub fn worst(&self) -> f64 {
        let states = self.states.iter().map(|r| r.table.map_or(f64::INFINITY, |e| worse(e[0], e[1])));
        let written = self.written.iter().map(|w| w.figures.written);
        let all: Vec<f64> = states.chain(written).collect();
        if all.is_empty() {
            return f64::INFINITY;
        }
        all.into_iter().fold(0.0, worse)
    }
}

impl Choice {
    // what keeps the choice from the product: a margin whose held-out table misses, or a check
    // cell beyond the bound under the chosen rule
    pub fn faults(&self) -> Vec<String> {
        let mut faults = Vec::new();
        if !self.margin_holds {
            faults.push(format!(
                "no study margin keeps every held-out cell within the bound (least worst {:.2} at {})",
                self.margins[self.margin].held_out_worst(),
                self.margins[self.margin].margin
            ));
        }
        let check = self.chosen_check.worst();
        if !(check <= 1.0) {
            faults.push(format!("the check cells stand at {check:.2} of the bound under the chosen rule"));
        }
        faults
    }
}

fn edges_text(edges: Option<[f64; 2]>, k: usize) -> String {
    edges.map_or("fail".into(), |e| format!("{:.2}", e[k]))
}

fn judged_text(title: &str, judged: &Judged) -> String {
    let mut out = format!("\n{title}, each arc state\n\n| arc state | transients | table rise / bound | table fall / bound | model rise / bound | model fall / bound |\n|---|---|---|---|---|---|\n");
    for r in &judged.states {
        out.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} |\n",
            r.arc,
            r.count,
            edges_text(r.table, 0),
            edges_text(r.table, 1),
            edges_text(r.model, 0),
            edges_text(r.model, 1)
        ));
    }
    let counts: Vec<usize> = judged.states.iter().map(|r| r.count).collect();
    let worst = |pick: fn(&StateRow) -> Option<[f64; 2]>| {
        judged.states.iter().map(|r| pick(r).map_or(f64::INFINITY, |e| worse(e[0], e[1]))).fold(0.0, worse)
    };
    out.push_str(&format!(
        "\nmedian {} transients a state, worst {}; worst table {:.2}, worst model {:.2} of the bound\n",
        median(&counts).map_or("-".into(), |m| m.to_string()),
        counts.iter().max().map_or("-".into(), |m| m.to_string()),
        worst(|r| r.table),
        worst(|r| r.model)
    ));
    out.push_str(&format!("\n{title}, each written table (the greatest over its side states)\n\n| arc edge | states | transients | written / bound | model / bound | judged points | nodes |\n|---|---|---|---|---|---|---|\n"));
    for w in &judged.written {
        out.push_str(&format!(
            "| {} | {} | {} | {:.2} | {:.2} | {} | {} |\n",
            w.figures.label, w.states, w.transients, w.figures.written, w.figures.model, w.figures.judged, w.figures.nodes
        ));
    }
    let totals: Vec<usize> = judged.written.iter().map(|w| w.transients).collect();
    let worst_written = judged.written.iter().map(|w| w.figures.written).fold(0.0, worse);
    out.push_str(&format!(
        "\nmedian {} transients a written table, worst {}; worst written table {:.2} of the bound\n",
        median(&totals).map_or("-".into(), |m| m.to_string()),
        totals.iter().max().map_or("-".into(), |m| m.to_string()),
        worst_written
    ));
    out
}

pub fn choice_text(choice: &Choice, settings: &[Setting], check: &[Setting]) -> String {
    let mut out = String::from("written by `evenswitch study`\n\n");
    out.push_str(&format!(
        "study: {} arc states of {} on the 13 by 13 lattice\n",
        settings.len(),
        STUDY_CELLS.join(", ")
    ));
    out.push_str(&format!(
        "check: {} arc states of {} on the same lattice, judged by the choice and taking no part in it\n",
        check.len(),
        CHECK_CELLS.join(", ")
    ));
    out.push_str("every error is the worst at the lattice points off the fit, of the tables tabulated from the fit with the product's index insertion unless it is marked model\n");
    let chosen = Chosen { form: choice.form, order: choice.order, full_count: choice.full_count, rule: choice.rule };
    let faults = choice.faults();
    if faults.is_empty() {
        out.push_str(&chosen_line(&chosen));
    } else {
        // the product check reads only a line that starts with the word chosen
        out.push_str(&format!("not {}", chosen_line(&chosen)));
    }
    out.push('\n');
    out.push_str(&format!(
        "verdict: {}\n",
        if faults.is_empty() {
            format!("every arc state and written table of the check cells within the bound under the chosen rule (worst {:.2})", choice.chosen_check.worst())
        } else {
            faults.join("; ")
        }
    ));
    let row = &choice.margins[choice.margin];
    out.push_str(&format!(
        "study margin: {} of the bound, {}\n",
        row.margin,
        if choice.margin_holds {
            "the first at which every held-out cell stays within the bound"
        } else {
            "no margin keeps every held-out cell within the bound; this one keeps the worst least"
        }
    ));
    out.push_str(&curve_text(&choice.curve, &Form::ALL, &ProbeOrder::ALL));

    out.push_str("\nstudy margins: the rule chosen on every study cell, and each cell judged by the rule chosen on the other cells\n\n| study margin | rule | median | worst count | worst / bound | worst held-out cell / bound |\n|---|---|---|---|---|---|\n");
    for m in &choice.margins {
        let (rule, median, count, worst) = match &m.rule {
            Some((r, s)) => (rule_name(r), s.count.to_string(), s.worst_count.to_string(), format!("{:.2}", s.worst_error)),
            None => ("none qualifies".into(), "-".into(), "-".into(), "-".into()),
        };
        out.push_str(&format!("| {} | {rule} | {median} | {count} | {worst} | {:.2} |\n", m.margin, m.held_out_worst()));
    }

    out.push_str(&format!(
        "\nstop rules on the {} base, {} order; a rule qualifies at the study margin of {}\n\n",
        choice.form.name(),
        choice.order.name(),
        row.margin
    ));
    out.push_str("| test | least | round | margin | median | worst count | worst error / bound |\n|---|---|---|---|---|---|---|\n");
    let all: Vec<&Trace> = choice.traces.iter().collect();
    for r in rules() {
        if let Some(s) = score(&r, &all) {
            out.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {:.2} |\n",
                r.test.name(),
                r.least,
                r.round,
                r.margin,
                s.count,
                s.worst_count,
                s.worst_error
            ));
        }
    }

    out.push_str(&format!("\neach cell judged by the rule chosen on the other cells at the study margin of {}\n\n| held-out cell | rule | transients | worst / bound |\n|---|---|---|---|\n", row.margin));
    for h in &row.held_out {
        let counts: Vec<String> = h.counts.iter().map(|c| c.to_string()).collect();
        out.push_str(&format!(
            "| {} | {} | {} | {:.2} |\n",
            h.cell,
            h.rule.as_ref().map_or("none qualifies".into(), rule_name),
            counts.join(", "),
            h.worst
        ));
    }

    out.push_str("\neach cell judged by the study margin and rule that the same procedure picks on the other cells\n\n| held-out cell | study margin | rule | transients | worst / bound |\n|---|---|---|---|---|\n");
    for n in &choice.nested {
        let counts: Vec<String> = n.held_out.counts.iter().map(|c| c.to_string()).collect();
        let margin = match n.margin {
            Some((m, true)) => m.to_string(),
            Some((m, false)) => format!("{m}, no margin holds"),
            None => "none".into(),
        };
        out.push_str(&format!(
            "| {} | {margin} | {} | {} | {:.2} |\n",
            n.cell,
            n.held_out.rule.as_ref().map_or("none qualifies".into(), rule_name),
            counts.join(", "),
            n.held_out.worst
        ));
    }

    out.push_str(&judged_text("the chosen rule on the study cells", &choice.chosen));
    out.push_str(&judged_text("the chosen rule on the check cells", &choice.chosen_check));
    let landed = format!(
        "the {} base, {} order and stop rule {} chosen before the AOI, OAI and mux kinds joined",
        LANDED.form.name(),
        LANDED.order.name(),
        rule_name(&LANDED.rule)
    );
    out.push_str(&judged_text(&format!("{landed}, on the study cells"), &choice.landed));
    out.push_str(&judged_text(&format!("{landed}, on the check cells"), &choice.landed_check));

    out.push_str("\nresidual scale on the chosen base and order: worst error over every arc edge\n\n| transients | log or root by leave-one-out | log alone |\n|---|---|---|\n");
    for (count, chosen, log) in &choice.scale_check {
        out.push_str(&format!("| {count} | {chosen:.2} | {log:.2} |\n"));
    }
    out.push('\n');
    out.push_str(&choice.effort);
    out
}

// an inverter's lattice runs drawn from alpha-power shapes, with s0 on the second slew, for the
// tests that fit
#[cfg(test)]
pub fn sample_study(cell: &str, slews_ps: &[f64], loads_ff: &[f64]) -> StudyCell {
    use crate::kit::cells::{Sense, SideState};
    use crate::model::PinCap;
    use crate::model::alpha::{AlphaPower, Line};
    let shape = |e: f64, c0_ff: f64, beta: f64, n: f64, m: f64, line: (f64, f64)| {
        move |s: f64, c: f64| AlphaPower { e, c0_ff, beta, n, m }.value(Line { a_ps: line.0, b_ps_per_ff: line.1 }, s, c)
    };
    let cell_rise = shape(0.8, 2.0, 0.45, 2.0, 0.05, (15.0, 3.0));
    let cell_fall = shape(0.6, 1.0, 0.4, 2.5, 0.08, (10.0, 2.0));
    let rise_transition = shape(1.0, 3.0, 0.5, 3.0, 0.0, (12.0, 5.0));
    let fall_transition = shape(0.8, 2.0, 0.5, 3.0, 0.0, (8.0, 3.5));
    let slews: Vec<f64> = slews_ps.iter().map(|s| s * 1e-12).collect();
    let loads: Vec<f64> = loads_ff.iter().map(|c| c * 1e-15).collect();
    let points = points::lattice(&slews, &loads)
        .into_iter()
        .map(|(s, c)| Point {
            slew: s,
            load: c,
            cell_rise: cell_rise(s, c),
            cell_fall: cell_fall(s, c),
            rise_transition: rise_transition(s, c),
            fall_transition: fall_transition(s, c),
        })
        .collect();
    StudyCell {
        cell: cell.into(),
        corner: "tt".into(),
        tau_ps: 10.0,
        p_inv: 2.5,
        s0_ps: slews_ps[1],
        slews_ps: slews_ps.to_vec(),
        loads_ff: loads_ff.to_vec(),
        pins: vec![PinCap { pin: "A".into(), rise_capacitance_ff: 2.1, fall_capacitance_ff: 1.9 }],
        arcs: vec![StudyArc {
            pin: "A".into(),
            sense: Sense::Negative,
            side_state: SideState::new(),
            cin_ff: 2.0,
            vm_v: 0.85,
            drive: crate::model::sample_drive(),
            points,
        }],
    }
}

// an arc state's edges fitted on the first points of its probe order, as the product would
// write them at that count
pub fn effort_fit(s: &Setting, form: Form, order: ProbeOrder, count: usize) -> Result<[model::EdgeModel; 2]> {
    let sequence = s.sequence(order);
    let taken = sequence
        .get(..count)
        .ok_or_else(|| anyhow!("{}: {count} transients, more than the {} of its order", setting_label(s), sequence.len()))?;
    let evals = s.fit(taken, form).with_context(|| format!("fitting {} on {count} transients", setting_label(s)))?;
    Ok(evals.map(|e| e.model))
}

// an arc state fitted on the first count points of its order, as characterise would write it,
// with the points it took
pub fn state_model(s: &Setting, form: Form, order: ProbeOrder, count: usize) -> Result<(model::ArcModel, Vec<(f64, f64)>)> {
    let edges = effort_fit(s, form, order, count)?;
    let taken = s.sequence(order)[..count].to_vec();
    let arc = model::ArcModel {
        pin: s.arc.pin.clone(),
        sense: s.arc.sense,
        side_state: s.arc.side_state.clone(),
        cin_ff: s.arc.cin_ff,
        vm_v: s.arc.vm_v,
        drive: s.arc.drive,
        training_runs: count,
        edges: edges.to_vec(),
        refinement: Default::default(),
    };
    Ok((arc, taken))
}

// the logical-effort table of the study cells, in the columns of the product's report
pub fn study_effort_text(fits: &[(&Setting, [model::EdgeModel; 2])]) -> Result<String> {
    let corner = &fits.first().ok_or_else(|| anyhow!("no study arc state to report"))?.0.corner.name;
    let mut cells: Vec<crate::checks::report::EffortCell> = Vec::new();
    for (s, edges) in fits {
        if &s.study.corner != corner {
            bail!("{}: study data of corner {} beside {corner}", setting_label(s), s.study.corner);
        }
        let state = crate::checks::report::EffortState { pin: &s.arc.pin, sense: s.arc.sense, side: &s.arc.side_state, edges };
        match cells.iter_mut().find(|c| c.cell == s.study.cell) {
            Some(cell) => cell.states.push(state),
            None => cells.push(crate::checks::report::EffortCell {
                cell: &s.study.cell,
                tau_ps: s.study.tau_ps,
                p_inv: s.study.p_inv,
                states: vec![state],
            }),
        }
    }
    crate::checks::report::effort_table(
        &format!(
            "logical effort of the study cells at {corner}, each arc state fitted at its stop count under the chosen rule, against the notes' tables; '-' where the notes give none"
        ),
        &cells,
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::{Sense, SideState};
    use std::path::{Path, PathBuf};

    fn score(count: f64, worst_count: f64, worst_error: f64) -> Score {
        Score { count, worst_count, worst_error }
    }

    #[test]
    fn lesser_in_both_orders() {
        let a = ("a", score(20.0, 25.0, 0.9));
        let b = ("b", score(22.0, 25.0, 0.5));
        assert_eq!(lesser(&[a, b]).unwrap(), "a");
        assert_eq!(lesser(&[b, a]).unwrap(), "a");
        // equal medians fall to the worst count, then to the worst error
        let c = ("c", score(20.0, 24.0, 0.95));
        assert_eq!(lesser(&[a, c]).unwrap(), "c");
        assert_eq!(lesser(&[c, a]).unwrap(), "c");
        let d = ("d", score(20.0, 25.0, 0.8));
        assert_eq!(lesser(&[a, d]).unwrap(), "d");
        assert_eq!(lesser(&[d, a]).unwrap(), "d");
        assert!(lesser::<&str>(&[]).is_err());
    }

    #[test]
    fn lesser_fails_on_a_score_that_is_not_a_number_in_either_place() {
        let good = ("good", score(20.0, 25.0, 0.9));
        for field in 0..3 {
            let mut figures = [19.0, 24.0, 0.8];
            figures[field] = f64::NAN;
            let nan = ("nan", score(figures[0], figures[1], figures[2]));
            assert!(lesser(&[nan, good]).is_err(), "field {field} first");
            assert!(lesser(&[good, nan]).is_err(), "field {field} second");
            assert!(lesser(&[nan]).is_err(), "field {field} alone");
        }
    }

    // a trace of 49 points whose fit predicts the next points at 1.0 of the bound, except the
    // three after count 19 at 0.5, with leave-one-out 0.6 from count 25 on
    fn trace() -> Trace {
        let counts = 7..=49usize;
        Trace {
            cell: "inv_2".into(),
            arc: "inv_2/A".into(),
            initial: 7,
            length: 49,
            ahead: counts.clone().map(|c| Some(vec![if c == 19 { 0.5 } else { 1.0 }; 49 - c])).collect(),
            unseen: counts.clone().map(|c| Some([1.0 / c as f64, 0.5 / c as f64])).collect(),
            model_unseen: counts.clone().map(|c| Some([0.9 / c as f64, 0.4 / c as f64])).collect(),
            left_out: counts.map(|c| (c >= 25).then_some(0.6)).collect(),
        }
    }

    #[test]
    fn a_trace_stops_where_the_rounds_would() {
        let t = trace();
        let rule = StopRule { least: 22, round: 3, margin: 0.7, cap: 49, test: Test::Predicted };
        assert_eq!(t.stop(&rule), 22);
        assert!((t.worst_at(22).unwrap() - 1.0 / 22.0).abs() < 1e-12);
        // one past the least count, or a margin just under the prediction, runs to the cap
        assert_eq!(t.stop(&StopRule { least: 23, ..rule }), 49);
        assert_eq!(t.stop(&StopRule { margin: 0.499, ..rule }), 49);
        assert_eq!(t.stop(&StopRule { cap: 40, least: 23, ..rule }), 40);
        // rounds of two start at 19 too, rounds of five never do
        assert_eq!(t.stop(&StopRule { round: 2, least: 7, ..rule }), 21);
        assert_eq!(t.stop(&StopRule { round: 5, least: 7, ..rule }), 49);
        let loo = StopRule { test: Test::LeaveOneOut, ..rule };
        assert_eq!(t.stop(&loo), 25);
        assert_eq!(t.stop(&StopRule { test: Test::Both, ..rule }), 49);
        // a failed fit never stops a round
        let mut failed = trace();
        failed.ahead[12] = None;
        assert_eq!(failed.stop(&rule), 49);
    }

    fn trace_of(cell: &str, scale: f64) -> Trace {
        let mut t = trace();
        t.cell = cell.into();
        t.arc = format!("{cell}/A");
        for w in t.unseen.iter_mut().flatten() {
            *w = w.map(|e| e * scale);
        }
        t
    }

    #[test]
    fn a_nan_in_a_round_never_stops_it() {
        let rule = StopRule { least: 22, round: 3, margin: 0.7, cap: 49, test: Test::Predicted };
        for k in 0..3 {
            let mut t = trace();
            t.ahead[12].as_mut().unwrap()[k] = f64::NAN;
            assert_eq!(t.stop(&rule), 49, "not a number at probe {k} of the round");
        }
        // a value after the round is not read
        let mut t = trace();
        t.ahead[12].as_mut().unwrap()[3] = f64::NAN;
        assert_eq!(t.stop(&rule), 22);
    }

    #[test]
    fn worst_at_a_count_in_both_orders() {
        let mut t = trace();
        let (nan, infinite) = (f64::NAN, f64::INFINITY);
        for (pair, worst) in [([0.1, 0.3], 0.3), ([0.3, 0.1], 0.3), ([nan, 0.1], infinite), ([0.1, nan], infinite)] {
            t.unseen[0] = Some(pair);
            assert_eq!(t.worst_at(7), Some(worst), "{pair:?}");
        }
        t.unseen[0] = None;
        assert_eq!(t.worst_at(7), None);
    }

    #[test]
    fn apply_and_score_keep_the_worst_and_a_nan() {
        let rule = StopRule { least: 22, round: 3, margin: 0.7, cap: 49, test: Test::Predicted };
        let (light, heavy) = (trace_of("inv_2", 1.0), trace_of("nor2_1", 11.0));
        assert_eq!(apply(&rule, &[&light, &heavy]), (vec![22, 22], 0.5));
        assert_eq!(apply(&rule, &[&heavy, &light]), (vec![22, 22], 0.5));
        let mut nan = trace_of("nor2_1", 1.0);
        nan.unseen[15] = Some([f64::NAN, 0.01]);
        assert_eq!(apply(&rule, &[&light, &nan]).1, f64::INFINITY);
        assert_eq!(apply(&rule, &[&nan, &light]).1, f64::INFINITY);
        assert_eq!(super::score(&rule, &[&nan, &light]).unwrap().worst_error, f64::INFINITY);
        assert_eq!(apply(&rule, &[]), (vec![], f64::INFINITY));
        // a rule that leaves a value that is not a number never qualifies
        assert!(choose_rule(&[rule], &[&light, &nan], 1.0).is_err());
        assert!(choose_rule(&[rule], &[&nan, &light], 1.0).is_err());
        assert_eq!(choose_rule(&[rule], &[&light, &heavy], 1.0).unwrap(), rule);
        // the study margin is a limit: 0.5 qualifies at 0.5 and not just under it
        assert_eq!(choose_rule(&[rule], &[&light, &heavy], 0.5).unwrap(), rule);
        assert!(choose_rule(&[rule], &[&light, &heavy], 0.499_999).is_err());
    }

    fn margin_row(margin: f64, rule: bool, worsts: &[f64]) -> MarginRow {
        let r = StopRule { least: 22, round: 3, margin: 0.7, cap: 49, test: Test::Predicted };
        let s = Score { count: 22.0, worst_count: 22.0, worst_error: 0.5 };
        let held_out =
            worsts.iter().map(|&worst| HeldOut { cell: "inv_2".into(), rule: Some(r), counts: vec![22], worst }).collect();
        MarginRow { margin, rule: rule.then_some((r, s)), held_out }
    }

    #[test]
    fn nested_held_out_cells_keep_their_own_worst() {
        let rules = [StopRule { least: 22, round: 3, margin: 0.7, cap: 49, test: Test::Predicted }];
        let cells = ["inv_2", "nor2_1", "nand3_1"];
        let traces = [trace_of("inv_2", 1.0), trace_of("nor2_1", 11.0), trace_of("nand3_1", 22.0)];
        let nested = nested_hold_out(&rules, &traces, &cells, &[1.0, 0.9]);
        let worsts: Vec<f64> = nested.iter().map(|n| n.held_out.worst).collect();
        assert_eq!(worsts, [1.0 / 22.0, 0.5, 1.0]);
        // without nand3_1 the first margin holds; without inv_2 the rest stand at 1.0, so 0.9 gives no rule
        assert_eq!(nested[2].margin, Some((1.0, true)));
        assert_eq!(nested[0].margin, Some((1.0, true)));
        // a cell whose own trace is not a number is an infinite error
        let mut nan = trace_of("nand3_1", 1.0);
        nan.unseen[15] = Some([f64::NAN, 0.1]);
        let nested = nested_hold_out(&rules, &[trace_of("inv_2", 1.0), trace_of("nor2_1", 11.0), nan], &cells, &[1.0]);
        assert_eq!(nested[2].held_out.worst, f64::INFINITY);
    }

    #[test]
    fn the_first_margin_that_holds_out_is_taken() {
        // the greater held-out cell decides, in either order, and 1.0 itself holds
        let rows = [margin_row(1.0, true, &[0.4, 1.000_001]), margin_row(0.9, true, &[1.0, 0.3]), margin_row(0.8, true, &[0.2])];
        assert_eq!(pick_margin(&rows).unwrap(), (1, true));
        let rows = [margin_row(1.0, true, &[1.000_001, 0.4]), margin_row(0.9, true, &[0.3, 1.0])];
        assert_eq!(pick_margin(&rows).unwrap(), (1, true));
        // a margin with no rule never holds, even with no cell over
        let rows = [margin_row(1.0, false, &[0.1]), margin_row(0.9, true, &[0.2])];
        assert_eq!(pick_margin(&rows).unwrap(), (1, true));
        // where none holds, the least worst held-out cell, in both orders
        let rows = [margin_row(1.0, true, &[1.3]), margin_row(0.9, true, &[1.1]), margin_row(0.8, false, &[0.1])];
        assert_eq!(pick_margin(&rows).unwrap(), (1, false));
        let rows = [margin_row(1.0, true, &[1.1]), margin_row(0.9, true, &[1.3])];
        assert_eq!(pick_margin(&rows).unwrap(), (0, false));
        // a held-out figure that is not a number counts as infinite, in both orders
        let rows = [margin_row(1.0, true, &[f64::NAN, 0.2]), margin_row(0.9, true, &[1.2])];
        assert_eq!(pick_margin(&rows).unwrap(), (1, false));
        let rows = [margin_row(1.0, true, &[1.2]), margin_row(0.9, true, &[0.2, f64::NAN])];
        assert_eq!(pick_margin(&rows).unwrap(), (0, false));
        // no rule anywhere fails
        assert!(pick_margin(&[margin_row(1.0, false, &[0.1])]).is_err());
        assert!(pick_margin(&[]).is_err());
        assert_eq!(margin_row(1.0, true, &[]).held_out_worst(), f64::INFINITY);
    }

    #[test]
    fn held_out_cells_keep_their_own_worst_and_a_nan() {
        let rules = [StopRule { least: 22, round: 3, margin: 0.7, cap: 49, test: Test::Predicted }];
        let cells = ["inv_2", "nor2_1"];
        let worsts =
            |traces: &[Trace]| -> Vec<f64> { hold_out(&rules, traces, &cells, 1.0).iter().map(|h| h.worst).collect() };
        let (light, heavy) = (trace_of("inv_2", 1.0), trace_of("nor2_1", 11.0));
        assert_eq!(worsts(&[trace_of("inv_2", 1.0), trace_of("nor2_1", 11.0)]), [1.0 / 22.0, 0.5]);
        assert_eq!(worsts(&[heavy, light]), [1.0 / 22.0, 0.5]);
        let mut nan = trace_of("nor2_1", 1.0);
        nan.unseen[15] = Some([0.01, f64::NAN]);
        // without nor2_1 the rule holds and nor2_1 is infinite; without inv_2 no rule qualifies
        let held = hold_out(&rules, &[trace_of("inv_2", 1.0), nan], &cells, 1.0);
        assert_eq!((held[0].rule, held[0].worst), (None, f64::INFINITY));
        assert_eq!((held[1].rule, held[1].worst), (Some(rules[0]), f64::INFINITY));
        let mut nan = trace_of("nor2_1", 1.0);
        nan.unseen[15] = Some([f64::NAN, 0.01]);
        assert_eq!(worsts(&[nan, trace_of("inv_2", 1.0)]), [f64::INFINITY, f64::INFINITY]);
    }

    #[test]
    fn worst_place_in_both_orders() {
        let (a, b) = ((1e-11, 1e-15), (1e-9, 1e-13));
        assert_eq!(worst_place([(0.4, a), (0.9, b)]), (0.9, b));
        assert_eq!(worst_place([(0.9, b), (0.4, a)]), (0.9, b));
        assert_eq!(worst_place([(0.4, a), (0.4, b)]), (0.4, a));
        assert_eq!(worst_place([(f64::NAN, a), (0.9, b)]), (f64::INFINITY, a));
        assert_eq!(worst_place([(0.9, b), (f64::NAN, a)]), (f64::INFINITY, a));
        assert_eq!(worst_place([(0.0, a)]), (0.0, a));
        assert_eq!(worst_place([]).0, f64::INFINITY);
    }

    #[test]
    fn worst_pair_and_cell_text_in_both_orders() {
        assert_eq!(worst_pair(&[(0.2, 0.9), (0.8, 0.1)]), (0.8, 0.9));
        assert_eq!(worst_pair(&[(0.8, 0.1), (0.2, 0.9)]), (0.8, 0.9));
        assert_eq!(worst_pair(&[(f64::NAN, 0.1), (0.2, 0.9)]), (f64::INFINITY, 0.9));
        assert_eq!(worst_pair(&[(0.2, 0.9), (0.8, f64::NAN)]), (0.8, f64::INFINITY));
        assert_eq!(worst_pair(&[]), (f64::INFINITY, f64::INFINITY));
        assert_eq!((cell_text(Some((0.3, 0.7))), cell_text(Some((0.7, 0.3)))), ("0.70".into(), "0.70".into()));
        assert_eq!((cell_text(Some((f64::NAN, 0.3))), cell_text(Some((0.3, f64::NAN)))), ("inf".into(), "inf".into()));
        assert_eq!(cell_text(None), "fail");
    }

    #[test]
    fn a_trace_for_the_predicted_test_stops_where_the_whole_trace_does() {
        let corner: Corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let study = sample_study("inv_2", &[10.0, 40.0, 640.0], &[1.0, 8.0, 64.0]);
        let studies = [study];
        let setting = &settings(&studies, &corner).unwrap()[0];
        let whole = super::trace(setting, Form::Alpha, ProbeOrder::LightColumn).unwrap();
        let rule = flow::STOP_RULE;
        assert_eq!(rule.test, Test::Predicted);
        let light = trace_for(setting, Form::Alpha, ProbeOrder::LightColumn, &rule).unwrap();
        assert_eq!((light.ahead.clone(), light.unseen.clone()), (whole.ahead.clone(), whole.unseen.clone()));
        assert_eq!(light.stop(&rule), whole.stop(&rule));
        assert!(light.left_out.iter().all(Option::is_none));
        assert!(whole.left_out.iter().any(Option::is_some));
        let reads = |test: Test| reads_left_out(&StopRule { test, ..rule });
        assert_eq!((reads(Test::Predicted), reads(Test::LeaveOneOut), reads(Test::Both)), (false, true, true));
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[25, 17, 19]), Some(19.0));
        assert_eq!(median(&[19, 17, 25]), Some(19.0));
        assert_eq!(median(&[17, 25, 19, 21]), Some(20.0));
        assert_eq!(median(&[25, 17]), median(&[17, 25]));
        assert_eq!(median(&[25, 17]), Some(21.0));
        assert_eq!(median(&[]), None);
    }

    fn point(count: usize, order: ProbeOrder, worst: Option<(f64, f64)>) -> CurvePoint {
        CurvePoint { arc: "inv_2/A".into(), edge: Edge::Rise, form: Form::Alpha, order, count, worst }
    }

    #[test]
    fn least_full_count_at_the_bound() {
        let order = ProbeOrder::LightColumn;
        let curve = vec![
            point(16, order, Some((1.000_001, 0.2))),
            point(20, order, Some((0.4, 1.0))),
            point(25, order, Some((0.3, 0.3))),
        ];
        assert_eq!(least_full_count(&curve, Form::Alpha, order), Some((20, 1.0)));
        let failed = vec![point(16, order, None), point(20, order, Some((1.2, 0.2)))];
        assert_eq!(least_full_count(&failed, Form::Alpha, order), None);
        assert_eq!(least_full_count(&curve, Form::Closed, order), None);
    }

    #[test]
    fn least_full_count_skips_a_nan_in_either_place() {
        let order = ProbeOrder::LightColumn;
        let later = point(20, order, Some((0.6, 0.5)));
        for nan in [Some((f64::NAN, 0.2)), Some((0.2, f64::NAN))] {
            let first = vec![point(16, order, nan), point(16, order, Some((0.3, 0.3))), later.clone()];
            assert_eq!(least_full_count(&first, Form::Alpha, order), Some((20, 0.6)));
            let second = vec![point(16, order, Some((0.3, 0.3))), point(16, order, nan), later.clone()];
            assert_eq!(least_full_count(&second, Form::Alpha, order), Some((20, 0.6)));
        }
        let unequal = vec![point(16, order, Some((0.3, 0.7))), point(16, order, Some((0.9, 0.2)))];
        assert_eq!(least_full_count(&unequal, Form::Alpha, order), Some((16, 0.9)));
        let unequal = vec![point(16, order, Some((0.9, 0.2))), point(16, order, Some((0.3, 0.7)))];
        assert_eq!(least_full_count(&unequal, Form::Alpha, order), Some((16, 0.9)));
    }

    fn committed_study() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/study_tt.txt");
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    #[test]
    fn the_report_must_list_the_study_and_check_cells_of_the_code() {
        let report = committed_study();
        let check = |text: &str| check_product(text, flow::FORM, flow::ORDER, &flow::STOP_RULE);
        check(&report).unwrap();
        let study_line = report.lines().find(|l| l.starts_with("study: ")).unwrap();
        let fewer = report.replacen(study_line, &study_line.replacen(", mux2i_2", "", 1), 1);
        assert!(check(&fewer).unwrap_err().to_string().contains("study cells"));
        let check_line = report.lines().find(|l| l.starts_with("check: ")).unwrap();
        let other = report.replacen(check_line, &check_line.replacen("inv_6", "inv_16", 1), 1);
        assert!(check(&other).unwrap_err().to_string().contains("check cells"));
        let none = report.replacen(check_line, "", 1);
        assert!(check(&none).unwrap_err().to_string().contains("no check line"));
    }

    #[test]
    fn the_product_follows_the_committed_study() {
        check_product(&committed_study(), flow::FORM, flow::ORDER, &flow::STOP_RULE).unwrap();
    }

    #[test]
    fn a_changed_field_of_the_chosen_line_fails() {
        let report = committed_study();
        let check = |text: &str| check_product(text, flow::FORM, flow::ORDER, &flow::STOP_RULE);
        // a change on the chosen line alone
        let change = |from: &str, to: &str| -> String {
            let line = report.lines().find(|l| l.starts_with("chosen:")).expect("a chosen line");
            assert_eq!(line.matches(from).count(), 1, "{from}");
            report.replacen(line, &line.replacen(from, to, 1), 1)
        };
        for (from, to, message) in [
            ("alpha power base", "closed form base", "base form alpha power where the study chose closed form"),
            ("column, farthest order", "slowest row order", "probe order column, farthest where the study chose slowest row"),
            ("stop rule: predicted,", "stop rule: both,", "where the study chose both, least 34"),
            ("least 34", "least 31", "where the study chose predicted, least 31"),
            ("rounds of 3", "rounds of 2", "rounds of 2, margin 1, cap 49"),
            ("margin 1,", "margin 0.5,", "rounds of 3, margin 0.5, cap 49"),
            ("cap 49", "cap 48", "margin 1, cap 48"),
        ] {
            let e = check(&change(from, to)).unwrap_err().to_string();
            assert!(e.contains(message), "{to}: {e}");
        }
        // the count of the curve is read but the product holds no copy of it
        check(&change("from 36 transients", "from 25 transients")).unwrap();
        // the product against the line, the other way round
        let rule = StopRule { margin: 0.5, ..flow::STOP_RULE };
        let e = check_product(&report, flow::FORM, ProbeOrder::SlowestRow, &rule).unwrap_err().to_string();
        assert!(e.contains("probe order slowest row where the study chose column, farthest"), "{e}");
        let wanted = "margin 0.5, cap 49 where the study chose predicted, least 34, rounds of 3, margin 1,";
        assert!(e.contains(wanted), "{e}");
    }

    #[test]
    fn a_missing_or_garbled_chosen_line_fails() {
        let line = "chosen: alpha power base, light column order (every arc edge within the bound from 25 transients a \
                    table), stop rule: predicted, least 22, rounds of 3, margin 0.7, cap 49";
        let report = |l: &str| format!("written by `evenswitch study`\n\nstudy: 13 arc states\n{l}\n\nthe curve\n");
        read_chosen(&report(line)).unwrap();
        assert!(read_chosen(&report("")).unwrap_err().to_string().contains("no chosen line"));
        assert!(read_chosen("").is_err());
        let twice = format!("{line}\n{}", report(line));
        assert!(read_chosen(&twice).unwrap_err().to_string().contains("2 chosen lines"));
        for (from, to) in [
            ("alpha power base,", "alpha power base"),
            ("alpha power", "alpha-power"),
            ("light column", "light columns"),
            ("chosen: ", "chosen:"),
            ("25 transients", "twenty-five transients"),
            ("predicted", "predict"),
            ("least 22", "least +22"),
            ("least 22", "least 022"),
            ("least 22", "least"),
            ("rounds of 3", "rounds of 0"),
            ("margin 0.7", "margin 0.70"),
            ("margin 0.7", "margin NaN"),
            ("margin 0.7", "margin 1.5"),
            ("margin 0.7, ", ""),
            (", cap 49", ""),
            ("cap 49", "cap 49, cap 49"),
            ("cap 49", "cap 49 "),
            ("cap 49", "cap 4.9e1"),
        ] {
            let garbled = line.replacen(from, to, 1);
            assert_ne!(garbled, line);
            let e = read_chosen(&report(&garbled)).unwrap_err().to_string();
            assert!(e.contains("cannot be read"), "{garbled}: {e}");
        }
    }

    #[test]
    fn the_chosen_line_reads_back_as_written() {
        for form in Form::ALL {
            for order in ProbeOrder::ALL {
                for test in Test::ALL {
                    for margin in RULE_MARGIN {
                        let rule = StopRule { least: 19, round: 4, margin, cap: 49, test };
                        let chosen = Chosen { form, order, full_count: 36, rule };
                        let text = format!("study: 13 arc states\n{}\n| test | least |\n", chosen_line(&chosen));
                        assert_eq!(read_chosen(&text).unwrap(), chosen);
                    }
                }
            }
        }
        // the whole report as the study writes it
        let rule = StopRule { least: 16, round: 2, margin: 0.35, cap: 40, test: Test::LeaveOneOut };
        let judged = || Judged { states: Vec::new(), written: Vec::new() };
        let check_at = |worst: f64| Judged {
            states: vec![StateRow { arc: "inv_6/A".into(), cell: "inv_6".into(), count: 34, table: Some([0.2, worst]), model: Some([0.2, worst]) }],
            written: Vec::new(),
        };
        let mut choice = Choice {
            scale_check: vec![(25, 0.9, 1.1)],
            form: Form::Closed,
            order: ProbeOrder::ColumnFarthest,
            full_count: 49,
            rule,
            margins: vec![margin_row(1.0, true, &[0.4])],
            margin: 0,
            margin_holds: true,
            nested: Vec::new(),
            traces: vec![trace()],
            curve: vec![point(16, ProbeOrder::ColumnFarthest, Some((0.5, 0.4)))],
            chosen: judged(),
            chosen_check: check_at(1.0),
            landed: judged(),
            landed_check: judged(),
            effort: String::new(),
        };
        let chosen = read_chosen(&choice_text(&choice, &[], &[])).unwrap();
        assert_eq!(chosen, Chosen { form: Form::Closed, order: ProbeOrder::ColumnFarthest, full_count: 49, rule });
        assert!(choice.faults().is_empty());

        // a check cell just past the bound, or a margin whose held-out table misses, leaves no
        // chosen line for the product to read
        choice.chosen_check = check_at(1.000_001);
        assert!(choice_text(&choice, &[], &[]).contains("\nnot chosen: "));
        assert!(read_chosen(&choice_text(&choice, &[], &[])).unwrap_err().to_string().contains("no chosen line"));
        assert_eq!(choice.faults().len(), 1);
        choice.chosen_check = judged();
        assert!(choice.faults()[0].contains("check cells stand at inf"), "{:?}", choice.faults());
        choice.chosen_check = check_at(0.9);
        choice.margin_holds = false;
        assert!(read_chosen(&choice_text(&choice, &[], &[])).is_err());
        assert!(choice.faults()[0].contains("no study margin keeps every held-out cell"), "{:?}", choice.faults());
    }

    const SLEWS: [f64; 2] = [1e-11, 1e-9];
    const LOADS: [f64; 2] = [1e-15, 1e-13];

    #[test]
    fn a_validation_point_that_a_probe_took_fails() {
        let fit = [(SLEWS[0], LOADS[0]), (SLEWS[1], (LOADS[0] * LOADS[1]).sqrt())];
        let e = points::validation_points("inv_8/A", &SLEWS, &LOADS, &fit, &[fit[1]]).unwrap_err().to_string();
        assert!(e.contains("also a point of the fit"), "{e}");
    }

    fn study_cell() -> StudyCell {
        study_on(&SLEWS, &LOADS)
    }

    fn study_on(slews: &[f64], loads: &[f64]) -> StudyCell {
        let lattice = points::lattice(slews, loads);
        let points = lattice
            .iter()
            .map(|&(s, c)| Point {
                slew: s,
                load: c,
                cell_rise: 1e-11,
                cell_fall: 1e-11,
                rise_transition: 2e-11,
                fall_transition: 2e-11,
            })
            .collect();
        StudyCell {
            cell: "inv_2".into(),
            corner: "tt".into(),
            tau_ps: 10.0,
            p_inv: 2.5,
            s0_ps: 10.0,
            slews_ps: slews.iter().map(|s| s * 1e12).collect(),
            loads_ff: loads.iter().map(|c| c * 1e15).collect(),
            pins: Vec::new(),
            arcs: vec![StudyArc {
                pin: "A".into(),
                sense: Sense::Negative,
                side_state: SideState::new(),
                cin_ff: 2.0,
                vm_v: 0.8,
                drive: crate::model::sample_drive(),
                points,
            }],
        }
    }

    // the study cell's lattice measured as the sample model predicts it
    fn exact_study(evals: &[EdgeEval; 2]) -> StudyCell {
        exact_on(evals, &SLEWS, &LOADS)
    }

    fn exact_on(evals: &[EdgeEval; 2], slews: &[f64], loads: &[f64]) -> StudyCell {
        let mut study = study_on(slews, loads);
        for p in &mut study.arcs[0].points {
            (p.cell_rise, p.cell_fall) = (evals[0].delay(p.slew, p.load), evals[1].delay(p.slew, p.load));
            p.rise_transition = evals[0].transition(p.slew, p.load);
            p.fall_transition = evals[1].transition(p.slew, p.load);
        }
        study
    }

    #[test]
    fn unseen_worst_in_both_orders() {
        let axes = ((SLEWS[0], SLEWS[1]), (LOADS[0], LOADS[1]));
        let eval =
            |edge| EdgeEval::new(1e-11, 2e-15, model::sample_edge(edge, 1.0, 1.0, 1.0, 1.0), axes.0, axes.1).unwrap();
        let evals = [eval(Edge::Rise), eval(Edge::Fall)];
        let corner: Corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let judge = |study: &StudyCell, taken: &[(f64, f64)]| {
            let setting = Setting { study, arc: &study.arcs[0], corner: &corner, training: Vec::new() };
            setting.unseen_worst(&evals, taken)
        };
        let exact = exact_study(&evals);
        let at = |k: usize| (exact.arcs[0].points[k].slew, exact.arcs[0].points[k].load);
        assert_eq!(judge(&exact, &[]).map(|w| (w.0.0, w.1.0)), [(0.0, 0.0); 2]);

        // the greater of two misses, whichever point comes first
        for (small, large) in [(2, 6), (6, 2)] {
            let mut study = exact_study(&evals);
            study.arcs[0].points[small].cell_fall *= 1.1;
            study.arcs[0].points[large].cell_fall *= 1.3;
            let worst = judge(&study, &[]);
            assert_eq!(worst[1].0.1, at(large), "{small} {large}");
            assert!(worst[1].0.0 > 1.0 && worst[0].0.0 == 0.0 && worst[1].1.0 == 0.0);
        }

        // a measure that is not a number is an infinite error, first or last, unless the fit took it
        for k in [0, 8] {
            let mut study = exact_study(&evals);
            study.arcs[0].points[k].rise_transition = f64::NAN;
            study.arcs[0].points[4].rise_transition *= 1.5;
            assert_eq!(judge(&study, &[]).map(|w| w.1), [(f64::INFINITY, at(k)), (0.0, at(0))]);
            assert!(judge(&study, &[at(k)])[0].1.0.is_finite());
        }

        // every point taken leaves nothing to judge
        let all: Vec<(f64, f64)> = (0..9).map(at).collect();
        assert_eq!(judge(&exact, &all)[0].0.0, f64::INFINITY);
    }

    // runs that equal the model leave the model no error, and the judge reads the tables as
    // the product writes them, which depart from the model between their nodes
    #[test]
    fn the_judge_reads_the_tabulated_tables() {
        // narrow intervals that the product's share leaves unsplit, so the lattice's midpoints are
        // no nodes of the tables
        let (slews, loads) = ([2e-11, 3e-11], [2e-15, 3e-15]);
        let eval = |edge| {
            EdgeEval::new(1e-11, 2e-15, model::sample_edge(edge, 1.0, 1.0, 1.0, 1.0), (slews[0], slews[1]), (loads[0], loads[1]))
                .unwrap()
        };
        let evals = [eval(Edge::Rise), eval(Edge::Fall)];
        let corner: Corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let study = exact_on(&evals, &slews, &loads);
        let setting = Setting { study: &study, arc: &study.arcs[0], corner: &corner, training: Vec::new() };
        let taken = [(slews[0], loads[0])];
        assert_eq!(setting.unseen_model_worst(&evals, &taken).map(|w| (w.0.0, w.1.0)), [(0.0, 0.0); 2]);

        // by hand: each unseen point read off tables built here with the product's share
        let tolerance = |v: f64| TABLE_RULE.share * crate::model::fit::bound(v);
        for (k, edge) in [(0, Edge::Rise), (1, Edge::Fall)] {
            let table = tables::tabulate(&|s, c| evals[k].transition(s, c), &slews, &loads, &tolerance, 256).unwrap();
            assert_eq!((table.index_1.len(), table.index_2.len()), (2, 2));
            let mut worst: f64 = 0.0;
            for p in study.arcs[0].points.iter().filter(|p| !points::same((p.slew, p.load), taken[0])) {
                worst = worst.max(error_ratio(tables::bilinear(&table, p.slew, p.load), p.transition(edge)));
            }
            let judged = setting.unseen_worst(&evals, &taken)[k].1.0;
            assert!((judged - worst).abs() < 1e-12, "{edge:?}: {judged} against {worst} by hand");
            assert!(judged > 1e-6 && judged <= TABLE_RULE.share, "{edge:?}: {judged}");
        }
    }

    #[test]
    fn study_data_must_hold_the_whole_lattice() {
        let good = study_cell();
        good.check().unwrap();
        let mut short = good.clone();
        short.arcs[0].points.pop();
        assert!(short.check().is_err());
        let mut moved = good.clone();
        moved.arcs[0].points[4].slew *= 1.01;
        assert!(moved.check().is_err());
        let mut garbled = good.clone();
        garbled.arcs[0].points[2].fall_transition = f64::NAN;
        assert!(garbled.check().is_err());
        let dir = std::env::temp_dir().join(format!("evenswitch-study-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("inv_2.toml");
        std::fs::write(&path, toml::to_string(&good).unwrap()).unwrap();
        assert_eq!(StudyCell::read(&path).unwrap(), good);
        std::fs::write(&path, "cell = 3").unwrap();
        assert!(StudyCell::read(&path).is_err());
        assert!(StudyCell::read(&dir.join("none.toml")).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn study_effort_rows_by_hand() {
        let corner: Corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let side = |pairs: &[(&str, bool)]| -> SideState { pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect() };
        let (slews, loads) = ([10.0, 40.0, 640.0], [1.0, 8.0, 64.0]);
        let mut a21oi = sample_study("a21oi_2", &slews, &loads);
        (a21oi.arcs[0].pin, a21oi.arcs[0].side_state) = ("B1".into(), side(&[("A1", false), ("A2", false)]));
        let mut mux = sample_study("mux2i_2", &slews, &loads);
        mux.p_inv = 2.0;
        let mut select = mux.arcs[0].clone();
        (mux.arcs[0].pin, mux.arcs[0].side_state) = ("A0".into(), side(&[("A1", false), ("S", false)]));
        (select.pin, select.sense, select.side_state) = ("S".into(), Sense::Positive, side(&[("A0", true), ("A1", false)]));
        mux.arcs.push(select);
        let mut studies = vec![a21oi, mux];
        let edges = |g: f64, p_s0: f64| [Edge::Rise, Edge::Fall].map(|e| model::sample_edge(e, g, 1.0, g + 0.25, p_s0));

        let text = {
            let all = settings(&studies, &corner).unwrap();
            let fits = [(&all[0], edges(1.75, 6.0)), (&all[1], edges(2.25, 9.0)), (&all[2], edges(2.5, 7.0))];
            study_effort_text(&fits).unwrap()
        };
        assert!(text.starts_with(&format!("logical effort of the study cells at {}, ", corner.name)), "{text}");
        let rows = |start: &str| -> Vec<Vec<String>> {
            text.lines().filter(|l| l.starts_with(start)).map(|l| l.split_whitespace().map(str::to_string).collect()).collect()
        };
        let process = |cell: &str| -> Vec<Vec<String>> { rows(cell).into_iter().filter(|r| r.len() == 3).collect() };
        assert_eq!(process("a21oi_2"), [["a21oi_2", "10.000", "2.500"]]);
        assert_eq!(process("mux2i_2"), [["mux2i_2", "10.000", "2.000"]]);
        assert_eq!(rows("mux2i_2").len(), 1 + 2 * 2);
        // p_s0 of 6 tau over 2.5, no AOI in the notes; 9 and 7 tau over 2.0 beside the mux's g of 2 on A0 only
        assert_eq!(
            rows("a21oi_2    B1"),
            [
                ["a21oi_2", "B1", "negative_unate", "A1=0,A2=0", "rise", "1.750", "2.000", "-", "1.000", "6.000", "2.400", "-"],
                ["a21oi_2", "B1", "negative_unate", "A1=0,A2=0", "fall", "1.750", "2.000", "-", "1.000", "6.000", "2.400", "-"],
            ]
        );
        assert_eq!(
            rows("mux2i_2    A0")[1],
            ["mux2i_2", "A0", "negative_unate", "A1=0,S=0", "fall", "2.250", "2.500", "2.000", "1.000", "9.000", "4.500", "4.000"]
        );
        assert_eq!(
            rows("mux2i_2    S")[0],
            ["mux2i_2", "S", "positive_unate", "A0=1,A1=0", "rise", "2.500", "2.750", "-", "1.000", "7.000", "3.500", "-"]
        );

        // study data of another corner, no arc state, or a p_inv that is not a number fails
        studies[1].corner = "ss".into();
        let all = settings(&studies, &corner).unwrap();
        let e = study_effort_text(&[(&all[0], edges(1.75, 6.0)), (&all[1], edges(2.25, 9.0))]).unwrap_err().to_string();
        assert!(e.contains("mux2i_2/A0/negative_unate/A1=0,S=0: study data of corner ss"), "{e}");
        assert!(study_effort_text(&[]).is_err());
        studies[1].corner = studies[0].corner.clone();
        studies[1].p_inv = f64::NAN;
        let all = settings(&studies, &corner).unwrap();
        assert!(study_effort_text(&[(&all[0], edges(1.75, 6.0)), (&all[1], edges(2.25, 9.0))]).is_err());
    }

    #[test]
    fn an_effort_fit_is_the_fit_at_its_count() {
        let corner: Corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let studies = [sample_study("inv_2", &[10.0, 40.0, 640.0], &[1.0, 8.0, 64.0])];
        let setting = &settings(&studies, &corner).unwrap()[0];
        let (form, order) = (Form::Alpha, ProbeOrder::LightColumn);
        let sequence = setting.sequence(order);
        let length = sequence.len();
        let fitted = effort_fit(setting, form, order, length - 1).unwrap();
        let direct = setting.fit(&sequence[..length - 1], form).unwrap();
        assert_eq!(fitted, [direct[0].model.clone(), direct[1].model.clone()]);
        assert_ne!(fitted, effort_fit(setting, form, order, length).unwrap());
        let e = effort_fit(setting, form, order, length + 1).unwrap_err().to_string();
        let said = format!("inv_2/A/negative_unate/-: {} transients, more than the {length} of its order", length + 1);
        assert!(e.contains(&said), "{e}");
    }

    fn config(folder: &str, cells: &[&str]) -> Config {
        let build = std::env::temp_dir().join(format!("evenswitch-cells-{}-{folder}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        Config {
            pdk_root: crate::kit::pdk_root().expect("PDK_ROOT must point at the kit"),
            project: PathBuf::from(env!("CARGO_MANIFEST_DIR")),
            build,
            corner: "tt".into(),
            cells: cells.iter().map(|c| c.to_string()).collect(),
            jobs: 1,
            batch_points: 1,
            tables: TABLE_RULE,
        }
    }

    #[test]
    fn an_unknown_cell_fails_before_any_run() {
        // a runner makes its cache and run folders before it asks ngspice for its version, so
        // neither folder means that no ngspice process was started
        type Stage = fn(&Config) -> Result<()>;
        let stages: [(&str, Stage); 3] = [
            ("characterise", |cfg| flow::characterise(cfg).map(|_| ())),
            ("validate", |cfg| crate::checks::validate::run(cfg).map(|_| ())),
            ("study", |cfg| measure(cfg).map(|_| ())),
        ];
        for (name, stage) in stages {
            let cfg = config(name, &["inv_8", "inv_99"]);
            let e = format!("{:#}", stage(&cfg).unwrap_err());
            assert!(e.contains("unknown cell inv_99") && e.contains("sky130_fd_sc_hd__inv_99"), "{name}: {e}");
            assert!(!cfg.build.join("runs").exists() && !cfg.build.join("cache").exists(), "{name}");
        }
    }

    #[test]
    fn a_cell_without_timing_fails_before_any_run() {
        // fill_1 and tapvpwrvgnd_1 are subcircuits of the netlist without an output or kit tables
        type Stage = fn(&Config) -> Result<()>;
        let stages: [(&str, Stage); 2] = [
            ("characterise", |cfg| flow::characterise(cfg).map(|_| ())),
            ("study", |cfg| measure(cfg).map(|_| ())),
        ];
        for cell in ["fill_1", "tapvpwrvgnd_1"] {
            for (name, stage) in stages {
                let cfg = config(&format!("{name}-{cell}"), &["inv_8", cell]);
                let e = format!("{:#}", stage(&cfg).unwrap_err());
                assert!(e.contains(cell), "{name}: {e}");
                assert!(!cfg.build.join("runs").exists() && !cfg.build.join("cache").exists(), "{name}");
                std::fs::remove_dir_all(&cfg.build).unwrap();
            }
        }
    }

    #[test]
    fn validation_without_model_files_fails_before_any_run() {
        let cfg = config("validate-unmodelled", &["inv_8"]);
        let e = format!("{:#}", crate::checks::validate::run(&cfg).map(|_| ()).unwrap_err());
        assert!(e.contains("inv_8.toml"), "{e}");
        assert!(!cfg.build.join("runs").exists() && !cfg.build.join("cache").exists());
    }
}
