pub mod alpha;
pub mod fit;
pub mod flow;
pub mod points;
pub mod refine;
pub mod residual;
pub mod stop;

use crate::kit::cells::{Edge, Sense, SideState};
use crate::model::alpha::{AlphaPower, Line};
use crate::model::fit::{ClosedForm, Sample, SlewTerm, line_fit};
use crate::model::residual::{Node, Scale, Surface};
use crate::runs::session::Point;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Process {
    pub tau_ps: f64,
    pub p_inv: f64,
    pub s0_ps: f64,
    pub inv_cin_ff: f64,
    pub fo4_transition_ps: f64,
}

// τ from the slope of inv_1's mean delay against h, p_inv from its intercept
pub fn process_constants(cin: f64, s0: f64, points: &[Point], fo4_transition: f64) -> Result<Process> {
    if points.len() < 3 {
        bail!("inv_1 needs three loads at s0, got {}", points.len());
    }
    if cin <= 0.0 || !cin.is_finite() {
        bail!("inv_1 input capacitance {cin} is not positive");
    }
    let hs: Vec<f64> = points.iter().map(|p| p.load / cin).collect();
    let ds: Vec<f64> = points.iter().map(|p| 0.5 * (p.cell_rise + p.cell_fall)).collect();
    let (tau, intercept) = line_fit(&hs, &ds)?;
    if tau <= 0.0 {
        bail!("inv_1 delay does not grow with load (slope {tau})");
    }
    Ok(Process {
        tau_ps: tau * 1e12,
        p_inv: intercept / tau,
        s0_ps: s0 * 1e12,
        inv_cin_ff: cin * 1e15,
        fo4_transition_ps: fo4_transition * 1e12,
    })
}

// the candidate base forms under the exact residual
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq)]
pub enum Form {
    #[serde(rename = "closed form")]
    Closed,
    #[serde(rename = "alpha power")]
    Alpha,
}

impl Form {
    pub const ALL: [Form; 2] = [Form::Closed, Form::Alpha];

    pub fn name(self) -> &'static str {
        match self {
            Form::Closed => "closed form",
            Form::Alpha => "alpha power",
        }
    }
}

// the base a residual is measured from: the s0 line with a closed-form slew term, or the
// alpha-power blend of the fast line and the slow-input term
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(tag = "form")]
pub enum Base {
    #[serde(rename = "closed form")]
    Closed { delay_term: ClosedForm, transition_term: ClosedForm },
    #[serde(rename = "alpha power")]
    Alpha { delay: AlphaPower, transition: AlphaPower },
}

impl Base {
    pub fn form(&self) -> Form {
        match self {
            Base::Closed { .. } => Form::Closed,
            Base::Alpha { .. } => Form::Alpha,
        }
    }
}

// g and p drive the delay's base: the s0 line for the closed form, the fast-input line for the
// alpha-power form; g_s0 and p_s0 are the s0 line's in both
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct EdgeModel {
    pub edge: Edge,
    pub g: f64,
    pub p: f64,
    pub g_s0: f64,
    pub p_s0: f64,
    pub transition_intercept_ps: f64,
    pub transition_slope_ps_per_ff: f64,
    pub base: Base,
    pub residual: Vec<Node>,
    pub delay_residual_scale: Scale,
    pub transition_residual_scale: Scale,
    // a shared side state's copy of its first state's residual, which counts as part of its form
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub carried: Option<Carried>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Carried {
    pub residual: Vec<Node>,
    pub delay_residual_scale: Scale,
    pub transition_residual_scale: Scale,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ArcModel {
    pub pin: String,
    pub sense: Sense,
    pub side_state: SideState,
    pub cin_ff: f64,
    pub vm_v: f64,
    pub drive: crate::runs::decks::DriveLines,
    pub training_runs: usize,
    pub edges: Vec<EdgeModel>,
    pub refinement: Refinement,
}

// refinement after a validation miss: rounds and probes of this state, and the seeded points
// that its arc's judgement gained, which validation judges again
#[derive(Debug, Clone, Default, Serialize, Deserialize, PartialEq)]
pub struct Refinement {
    pub rounds: usize,
    pub probes: usize,
    pub seeded_ps_ff: Vec<[f64; 2]>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinCap {
    pub pin: String,
    pub rise_capacitance_ff: f64,
    pub fall_capacitance_ff: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellModel {
    pub cell: String,
    pub corner: String,
    pub tau_ps: f64,
    pub p_inv: f64,
    pub s0_ps: f64,
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    pub pins: Vec<PinCap>,
    pub arcs: Vec<ArcModel>,
}

impl CellModel {
    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(dir) = path.parent() {
            std::fs::create_dir_all(dir)?;
        }
        std::fs::write(path, toml::to_string(self)?).with_context(|| format!("writing {}", path.display()))
    }

    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading model {}", path.display()))?;
        let model: CellModel = toml::from_str(&text).map_err(|e| anyhow!("model {}: {e}", path.display()))?;
        model.check().with_context(|| format!("model {}", path.display()))?;
        Ok(model)
    }

    pub fn check(&self) -> Result<()> {
        if !(self.tau_ps.is_finite() && self.tau_ps > 0.0) {
            bail!("tau_ps {} is not a positive time", self.tau_ps);
        }
        for arc in &self.arcs {
            if !(arc.cin_ff.is_finite() && arc.cin_ff > 0.0) {
                bail!("arc {} has input capacitance {} fF", arc.pin, arc.cin_ff);
            }
            if arc.refinement.probes > arc.training_runs {
                bail!("arc {} has {} refinement probes among {} runs", arc.pin, arc.refinement.probes, arc.training_runs);
            }
            let (slews, loads) = (&self.slews_ps, &self.loads_ff);
            let inside = |v: f64, axis: &[f64]| match (axis.first(), axis.last()) {
                (Some(&lo), Some(&hi)) => v.is_finite() && v > lo && v < hi,
                _ => false,
            };
            for &[s, c] in &arc.refinement.seeded_ps_ff {
                if !(inside(s, slews) && inside(c, loads)) {
                    bail!("arc {} has a seeded point at {s} ps, {c} fF outside the grid", arc.pin);
                }
            }
        }
        Ok(())
    }

    pub fn edge(&self, arc: &ArcModel, edge: Edge) -> Result<EdgeEval> {
        let model = arc
            .edges
            .iter()
            .find(|e| e.edge == edge)
            .ok_or_else(|| anyhow!("{} arc {} has no {edge:?} model", self.cell, arc.pin))?;
        let slew_axis = (self.slews_ps[0] * 1e-12, self.slews_ps[self.slews_ps.len() - 1] * 1e-12);
        let load_axis = (self.loads_ff[0] * 1e-15, self.loads_ff[self.loads_ff.len() - 1] * 1e-15);
        EdgeEval::new(self.tau_ps * 1e-12, arc.cin_ff * 1e-15, model.clone(), slew_axis, load_axis)
    }
}

pub struct EdgeEval {
    pub tau: f64,
    pub cin: f64,
    pub model: EdgeModel,
    delay_residual: Option<Surface>,
    transition_residual: Option<Surface>,
    carried_delay: Option<Surface>,
    carried_transition: Option<Surface>,
}

fn surface(nodes: &[Node], pick: fn(&Node) -> f64, scale: Scale, axes: ((f64, f64), (f64, f64))) -> Result<Option<Surface>> {
    if nodes.is_empty() {
        return Ok(None);
    }
    let pts: Vec<(f64, f64, f64)> = nodes.iter().map(|n| (n.slew_ps * 1e-12, n.load_ff * 1e-15, pick(n))).collect();
    Ok(Some(Surface::fit(&pts, axes.0, axes.1, scale)?))
}

fn at(surface: &Option<Surface>, slew: f64, load: f64) -> f64 {
    surface.as_ref().map_or(0.0, |r| r.value(slew, load) * 1e-12)
}

impl EdgeEval {
    pub fn new(tau: f64, cin: f64, model: EdgeModel, slew_axis: (f64, f64), load_axis: (f64, f64)) -> Result<Self> {
        let axes = (slew_axis, load_axis);
        let delay_residual = surface(&model.residual, |n| n.delay_ps, model.delay_residual_scale, axes)?;
        let transition_residual = surface(&model.residual, |n| n.transition_ps, model.transition_residual_scale, axes)?;
        let (carried_delay, carried_transition) = match &model.carried {
            Some(c) => (
                surface(&c.residual, |n| n.delay_ps, c.delay_residual_scale, axes)?,
                surface(&c.residual, |n| n.transition_ps, c.transition_residual_scale, axes)?,
            ),
            None => (None, None),
        };
        Ok(EdgeEval { tau, cin, model, delay_residual, transition_residual, carried_delay, carried_transition })
    }

    // the logical-effort line and the slew term, and a carried residual, before the residual
    pub fn delay_form(&self, slew: f64, load: f64) -> f64 {
        self.delay_base(slew, load) + at(&self.carried_delay, slew, load)
    }

    pub fn transition_form(&self, slew: f64, load: f64) -> f64 {
        self.transition_base(slew, load) + at(&self.carried_transition, slew, load)
    }

    fn delay_base(&self, slew: f64, load: f64) -> f64 {
        let h = load / self.cin;
        let line = self.tau * (self.model.g * h + self.model.p);
        match &self.model.base {
            Base::Closed { delay_term, .. } => line + delay_term.offset(slew, load),
            Base::Alpha { delay, .. } => {
                let fast = Line { a_ps: self.tau * self.model.p * 1e12, b_ps_per_ff: self.tau * self.model.g / self.cin * 1e-3 };
                delay.value(fast, slew, load)
            }
        }
    }

    fn transition_base(&self, slew: f64, load: f64) -> f64 {
        let line = self.model.transition_intercept_ps * 1e-12 + self.model.transition_slope_ps_per_ff * 1e-12 * load * 1e15;
        match &self.model.base {
            Base::Closed { transition_term, .. } => line + transition_term.offset(slew, load),
            Base::Alpha { transition, .. } => {
                let fast = Line { a_ps: self.model.transition_intercept_ps, b_ps_per_ff: self.model.transition_slope_ps_per_ff };
                transition.value(fast, slew, load)
            }
        }
    }

    pub fn delay(&self, slew: f64, load: f64) -> f64 {
        self.delay_form(slew, load) + at(&self.delay_residual, slew, load)
    }

    pub fn transition(&self, slew: f64, load: f64) -> f64 {
        self.transition_form(slew, load) + at(&self.transition_residual, slew, load)
    }
}

// the plan's initial training set, as (slew index, load index)
pub fn training_indices(slews: &[f64], loads: &[f64], s0_index: usize) -> Vec<(usize, usize)> {
    let last_slew = slews.len() - 1;
    let last_load = loads.len() - 1;
    let mid = loads.len() / 2;
    let set = vec![
        (s0_index, 0),
        (s0_index, mid),
        (s0_index, last_load),
        (last_slew, 0),
        (last_slew, mid),
        (last_slew, last_load),
        (0, 0),
    ];
    // a duplicate would count one run twice, so it is dropped wherever it stands
    let mut unique = Vec::new();
    for p in set {
        if !unique.contains(&p) {
            unique.push(p);
        }
    }
    unique
}

// the delay line against h and the transition line against load through the three s0 loads of
// the initial set: slope, intercept, then transition slope and intercept
pub fn s0_lines(edge: Edge, cin: f64, s0: f64, points: &[Point], initial: usize) -> Result<[f64; 4]> {
    let initial = initial.min(points.len());
    let at_s0: Vec<&Point> = points[..initial].iter().filter(|p| (p.slew - s0).abs() <= 1e-6 * s0).collect();
    if at_s0.len() != 3 {
        bail!("three loads at s0 are needed in the initial set, got {}", at_s0.len());
    }
    let hs: Vec<f64> = at_s0.iter().map(|p| p.load / cin).collect();
    let ds: Vec<f64> = at_s0.iter().map(|p| p.delay(edge)).collect();
    let (slope, intercept) = line_fit(&hs, &ds)?;
    let loads: Vec<f64> = at_s0.iter().map(|p| p.load).collect();
    let ts: Vec<f64> = at_s0.iter().map(|p| p.transition(edge)).collect();
    let (t_slope, t_intercept) = line_fit(&loads, &ts)?;
    Ok([slope, intercept, t_slope, t_intercept])
}

#[allow(clippy::too_many_arguments)]
pub fn fit_edge(
    edge: Edge,
    sense: Sense,
    tau: f64,
    cin: f64,
    s0: f64,
    vm: f64,
    corner: &crate::kit::Corner,
    training: &[Point],
    initial: usize,
    axes: ((f64, f64), (f64, f64)),
    form: Form,
    scales: &[Scale],
) -> Result<EdgeModel> {
    // g and p come from the three s0 loads of the initial set alone; probes feed the slew term and residual
    let [slope, intercept, t_slope, t_intercept] = s0_lines(edge, cin, s0, training, initial)
        .map_err(|e| anyhow::anyhow!("{edge:?} fit: {e}"))?;
    let g = slope / tau;
    let p = intercept / tau;

    // input edge that gives this output edge
    let input_rising = match (sense, edge) {
        (Sense::Negative, Edge::Fall) | (Sense::Positive, Edge::Rise) => true,
        _ => false,
    };
    let th = &corner.thresholds;
    let (input_pct, span) = if input_rising {
        (th.input_rise_pct, th.slew_span_rise())
    } else {
        (th.input_fall_pct, th.slew_span_fall())
    };
    let m_inf = crate::model::fit::slope_at_large_slew(vm, corner.voltage, input_pct, span, th.slew_derate, input_rising);
    let mut model = match form {
        Form::Closed => {
            let off: Vec<&Point> = training.iter().filter(|p| (p.slew - s0).abs() > 1e-6 * s0).collect();
            let delay_shifts: Vec<Sample> = off
                .iter()
                .map(|pt| Sample { slew: pt.slew, load: pt.load, value: pt.delay(edge) - (intercept + slope * pt.load / cin) })
                .collect();
            let transition_shifts: Vec<Sample> = off
                .iter()
                .map(|pt| Sample { slew: pt.slew, load: pt.load, value: pt.transition(edge) - (t_intercept + t_slope * pt.load) })
                .collect();
            let delay_term = ClosedForm::fit(s0, &delay_shifts, Some(m_inf), None)?;
            let transition_term = ClosedForm::fit_held(s0, &transition_shifts, None, Some(0.0), None)?;
            EdgeModel {
                edge,
                g,
                p,
                g_s0: g,
                p_s0: p,
                transition_intercept_ps: t_intercept * 1e12,
                transition_slope_ps_per_ff: t_slope * 1e12 / 1e15,
                base: Base::Closed { delay_term, transition_term },
                residual: Vec::new(),
                delay_residual_scale: Scale::Log,
                transition_residual_scale: Scale::Log,
                carried: None,
            }
        }
        Form::Alpha => {
            let samples = |pick: &dyn Fn(&Point) -> f64| -> Vec<Sample> {
                training.iter().map(|pt| Sample { slew: pt.slew, load: pt.load, value: pick(pt) }).collect()
            };
            let cin_ff = cin * 1e15;
            let delay_line = Line { a_ps: intercept * 1e12, b_ps_per_ff: slope / cin_ff * 1e12 };
            let (fast, delay, _) = alpha::fit(&samples(&|pt| pt.delay(edge)), delay_line, m_inf)?;
            let transition_line = Line { a_ps: t_intercept * 1e12, b_ps_per_ff: t_slope * 1e-3 };
            let (t_fast, transition, _) = alpha::fit(&samples(&|pt| pt.transition(edge)), transition_line, 0.0)?;
            let tau_ps = tau * 1e12;
            EdgeModel {
                edge,
                g: fast.b_ps_per_ff * cin_ff / tau_ps,
                p: fast.a_ps / tau_ps,
                g_s0: g,
                p_s0: p,
                transition_intercept_ps: t_fast.a_ps,
                transition_slope_ps_per_ff: t_fast.b_ps_per_ff,
                base: Base::Alpha { delay, transition },
                residual: Vec::new(),
                delay_residual_scale: Scale::Log,
                transition_residual_scale: Scale::Log,
                carried: None,
            }
        }
    };

    residual_through(&mut model, tau, cin, training, axes, scales)?;
    Ok(model)
}

// the residual of a fitted base through every measured point, each surface on the axis scale
// with the lesser leave-one-out error
pub fn residual_through(
    model: &mut EdgeModel,
    tau: f64,
    cin: f64,
    training: &[Point],
    axes: ((f64, f64), (f64, f64)),
    scales: &[Scale],
) -> Result<()> {
    let edge = model.edge;

    // what the form leaves at every measured point, interpolated exactly
    let base = EdgeEval::new(tau, cin, model.clone(), axes.0, axes.1)?;
    model.residual = training
        .iter()
        .map(|pt| Node {
            slew_ps: pt.slew * 1e12,
            load_ff: pt.load * 1e15,
            delay_ps: (pt.delay(edge) - base.delay_form(pt.slew, pt.load)) * 1e12,
            transition_ps: (pt.transition(edge) - base.transition_form(pt.slew, pt.load)) * 1e12,
        })
        .collect();

    // axis scale of each residual surface, by leave-one-out error on these points alone
    let choose = |residual: fn(&Node) -> f64, value: &dyn Fn(&Point) -> f64| -> Result<Scale> {
        let pts: Vec<(f64, f64, f64, f64)> = training
            .iter()
            .zip(&model.residual)
            .map(|(pt, n)| (pt.slew, pt.load, residual(n), value(pt) - residual(n) * 1e-12))
            .collect();
        let scored = scales
            .iter()
            .map(|&scale| Ok((scale, crate::model::residual::leave_one_out(&pts, axes.0, axes.1, scale)?)))
            .collect::<Result<Vec<_>>>()?;
        crate::model::residual::lesser(&scored)
    };
    model.delay_residual_scale = choose(|n| n.delay_ps, &|pt| pt.delay(edge))?;
    model.transition_residual_scale = choose(|n| n.transition_ps, &|pt| pt.transition(edge))?;
    Ok(())
}

// an alpha-power edge with no residual, for tests of what reads model files
#[cfg(test)]
pub fn sample_edge(edge: Edge, g: f64, p: f64, g_s0: f64, p_s0: f64) -> EdgeModel {
    let slow = AlphaPower { e: 1.0, c0_ff: 1.0, beta: 0.4, n: 2.0, m: 0.0 };
    EdgeModel {
        edge,
        g,
        p,
        g_s0,
        p_s0,
        transition_intercept_ps: 10.0,
        transition_slope_ps_per_ff: 1.0,
        base: Base::Alpha { delay: slow, transition: slow },
        residual: Vec::new(),
        delay_residual_scale: Scale::Log,
        transition_residual_scale: Scale::Log,
        carried: None,
    }
}

// s0 lines of a middling drive, for the same tests
#[cfg(test)]
pub fn sample_drive() -> crate::runs::decks::DriveLines {
    let line = crate::runs::decks::EdgeLine {
        delay_intercept_ps: 20.0,
        delay_slope_ps_per_ff: 2.0,
        transition_intercept_ps: 15.0,
        transition_slope_ps_per_ff: 4.0,
    };
    crate::runs::decks::DriveLines { rise: line, fall: line }
}

// a cell model on a two-point grid holding the given arcs, for the same tests
#[cfg(test)]
pub fn sample_cell(cell: &str, arcs: Vec<ArcModel>) -> CellModel {
    CellModel {
        cell: cell.into(),
        corner: "tt".into(),
        tau_ps: 10.0,
        p_inv: 2.5,
        s0_ps: 53.0,
        slews_ps: vec![10.0, 1500.0],
        loads_ff: vec![0.5, 260.0],
        pins: Vec::new(),
        arcs,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_garbled_refinement_record_fails_the_check() {
        let arc = ArcModel {
            pin: "A".into(),
            sense: Sense::Negative,
            side_state: Default::default(),
            cin_ff: 2.0,
            vm_v: 0.8,
            drive: sample_drive(),
            training_runs: 37,
            edges: vec![sample_edge(Edge::Rise, 1.0, 1.0, 1.0, 1.0), sample_edge(Edge::Fall, 1.0, 1.0, 1.0, 1.0)],
            refinement: Refinement { rounds: 1, probes: 3, seeded_ps_ff: vec![[63.633, 0.740923]] },
        };
        sample_cell("nokit_cell", vec![arc.clone()]).check().unwrap();
        for seeded in [[f64::NAN, 0.74], [63.6, f64::INFINITY], [1500.0, 0.74], [9.99, 0.74], [63.6, 260.01]] {
            let mut bad = arc.clone();
            bad.refinement.seeded_ps_ff = vec![seeded];
            assert!(sample_cell("nokit_cell", vec![bad]).check().is_err(), "{seeded:?}");
        }
        let mut bad = arc.clone();
        bad.refinement.probes = 38;
        assert!(sample_cell("nokit_cell", vec![bad]).check().unwrap_err().to_string().contains("38 refinement probes"));
    }

    #[test]
    fn training_set_of_the_plan() {
        let axis = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0];
        let set = training_indices(&axis, &axis, 2);
        assert_eq!(set, vec![(2, 0), (2, 3), (2, 6), (6, 0), (6, 3), (6, 6), (0, 0)]);
        // s0 on the fastest slew: (0, 0) stands once
        assert_eq!(training_indices(&axis, &axis, 0).len(), 6);
    }

    #[test]
    fn a_carried_residual_is_part_of_the_form() {
        let axes = ((10e-12, 1.5e-9), (0.5e-15, 128e-15));
        let plain = sample_edge(Edge::Rise, 1.0, 1.0, 1.0, 1.0);
        let nodes: Vec<Node> = [(10.0, 0.5), (1500.0, 0.5), (10.0, 128.0), (1500.0, 128.0)]
            .iter()
            .map(|&(s, c)| Node { slew_ps: s, load_ff: c, delay_ps: 3.0, transition_ps: -2.0 })
            .collect();
        let carried = Carried { residual: nodes.clone(), delay_residual_scale: Scale::Log, transition_residual_scale: Scale::Root };
        let shared = EdgeModel { carried: Some(carried), ..plain.clone() };
        let (base, with) = (
            EdgeEval::new(1e-11, 2e-15, plain.clone(), axes.0, axes.1).unwrap(),
            EdgeEval::new(1e-11, 2e-15, shared.clone(), axes.0, axes.1).unwrap(),
        );
        // a plane through the nodes: 3 ps on the delay and −2 ps on the transition everywhere
        for (s, c) in [(50e-12, 4e-15), (1e-9, 100e-15)] {
            assert!((with.delay_form(s, c) - base.delay_form(s, c) - 3e-12).abs() < 1e-18);
            assert!((with.transition(s, c) - base.transition(s, c) + 2e-12).abs() < 1e-18);
        }

        // a model without one is written as before, and an older file reads back
        let text = toml::to_string(&plain).unwrap();
        assert!(!text.contains("carried"));
        assert_eq!(toml::from_str::<EdgeModel>(&text).unwrap(), plain);
        let back: EdgeModel = toml::from_str(&toml::to_string(&shared).unwrap()).unwrap();
        assert_eq!(back, shared);

        // carried nodes that give no surface fail
        let mut bad = shared.clone();
        bad.carried.as_mut().unwrap().residual.truncate(2);
        assert!(EdgeEval::new(1e-11, 2e-15, bad, axes.0, axes.1).is_err());
    }

    #[test]
    fn process_constants_need_three_points() {
        let p = Point { slew: 5e-11, load: 1e-15, cell_rise: 1e-11, cell_fall: 1e-11, rise_transition: 1e-11, fall_transition: 1e-11 };
        assert!(process_constants(3e-15, 5e-11, &[p, p], 6e-11).is_err());
        assert!(process_constants(0.0, 5e-11, &[p, p, p], 6e-11).is_err());
    }

    // delay 10 ps + 2 ps per unit of h (cin 2 fF), transition 5 ps + 3 ps/fF, at s0 = 50 ps
    #[test]
    fn s0_lines_by_hand_and_with_too_few_or_too_many_loads() {
        let at = |slew: f64, load_ff: f64| Point {
            slew,
            load: load_ff * 1e-15,
            cell_rise: (10.0 + 2.0 * load_ff / 2.0) * 1e-12,
            cell_fall: 0.0,
            rise_transition: (5.0 + 3.0 * load_ff) * 1e-12,
            fall_transition: 0.0,
        };
        let s0 = 50e-12;
        let points = [at(s0, 1.0), at(s0, 4.0), at(1e-9, 4.0), at(s0, 16.0), at(s0, 32.0)];
        let [slope, intercept, t_slope, t_intercept] = s0_lines(Edge::Rise, 2e-15, s0, &points, 4).unwrap();
        assert!((slope - 2e-12).abs() < 1e-24 && (intercept - 10e-12).abs() < 1e-24, "{slope} {intercept}");
        assert!((t_slope - 3e-12 / 1e-15).abs() < 1e-9 && (t_intercept - 5e-12).abs() < 1e-24, "{t_slope} {t_intercept}");
        // one s0 load short, or one past the three when the initial set holds the fifth point
        assert!(s0_lines(Edge::Rise, 2e-15, s0, &points, 3).unwrap_err().to_string().contains("got 2"));
        assert!(s0_lines(Edge::Rise, 2e-15, s0, &points, 5).unwrap_err().to_string().contains("got 4"));
        assert!(s0_lines(Edge::Rise, 2e-15, s0, &[], 7).is_err());
    }
}
