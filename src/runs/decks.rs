use crate::kit::cells::{Cell, Edge, Sense, SideState};
use serde::{Deserialize, Serialize};
use crate::kit::{Corner, Thresholds};
use anyhow::{Context, Result, anyhow, bail};
use minijinja::{Environment, Value};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

pub const SUBCKT_FILE: &str = "cell.sp";

pub type Measures = BTreeMap<String, f64>;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Kind {
    Arc,
    PinCap,
    Vm,
    Mis,
}

impl Kind {
    pub fn template(self) -> &'static str {
        match self {
            Kind::Arc => "arc.sp",
            Kind::PinCap => "pincap.sp",
            Kind::Vm => "vm.sp",
            Kind::Mis => "mis.sp",
        }
    }

    pub fn measures(self, sense: Sense) -> Vec<&'static str> {
        match self {
            Kind::Arc => match sense {
                Sense::Negative => vec!["cell_fall", "fall_transition", "cell_rise", "rise_transition", "settled_fall", "settled_rise", "time_points"],
                Sense::Positive => vec!["cell_rise", "rise_transition", "cell_fall", "fall_transition", "settled_rise", "settled_fall", "time_points"],
            },
            Kind::PinCap => vec!["charge_rise", "charge_fall"],
            Kind::Vm => vec!["vm"],
            // the mis stage names its measures by the inputs that switch
            Kind::Mis => Vec::new(),
        }
    }
}

// one rendered deck with what it needs beside it
#[derive(Debug, Clone)]
pub struct Deck {
    pub title: String,
    pub kind: Kind,
    pub text: String,
    pub subckt: String,
    pub includes: Vec<PathBuf>,
    pub measures: Vec<&'static str>,
    pub rails: Vec<Rail>,
    pub batch: Option<BatchPart>,
}

// an output that must have settled on a rail by the end of its window
#[derive(Debug, Clone, PartialEq)]
pub struct Rail {
    pub measure: &'static str,
    pub volts: f64,
    pub tolerance: f64,
}

// what a batch needs of one point: its arc and side state, and its own stimulus;
// text must stay the one-point rendering of this part, so an edited text needs batch = None
#[derive(Debug, Clone)]
pub struct BatchPart {
    pub group: String,
    pub common: Arc<BTreeMap<&'static str, Value>>,
    pub point: Value,
    pub timing: Timing,
    pub load: f64,
    pub label: String,
    // stimulus of the point beyond its timing and load, kept when the point is run at another step
    pub extra: Vec<(&'static str, Value)>,
}

pub struct Templates {
    env: Environment<'static>,
}

impl Templates {
    pub fn load(dir: &Path) -> Result<Self> {
        let mut env = Environment::new();
        env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
        for kind in [Kind::Arc, Kind::PinCap, Kind::Vm, Kind::Mis] {
            let path = dir.join(kind.template());
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("reading template {}", path.display()))?;
            env.add_template_owned(kind.template().to_string(), text)
                .map_err(|e| anyhow!("template {}: {e}", path.display()))?;
        }
        Ok(Templates { env })
    }

    fn render(&self, kind: Kind, values: Vec<(&'static str, minijinja::Value)>) -> Result<String> {
        let ctx: BTreeMap<&str, minijinja::Value> = values.into_iter().collect();
        let template = self.env.get_template(kind.template()).map_err(|e| anyhow!("{e}"))?;
        template.render(ctx).map_err(|e| anyhow!("rendering {}: {e:#}", kind.template()))
    }

    pub fn render_points(&self, kind: Kind, common: &BTreeMap<&'static str, Value>, points: Vec<Value>) -> Result<String> {
        let mut values: Vec<(&'static str, Value)> = common.iter().map(|(k, v)| (*k, v.clone())).collect();
        values.push(("points", Value::from(points)));
        self.render(kind, values)
    }

    // one ngspice deck for several points of one arc and side state, in the given order
    pub fn batch(&self, decks: &[&Deck]) -> Result<String> {
        let first = decks.first().ok_or_else(|| anyhow!("a batch needs a point"))?;
        let part = first.batch.as_ref().ok_or_else(|| anyhow!("deck '{}' cannot run in a batch", first.title))?;
        let mut points = Vec::with_capacity(decks.len());
        for deck in decks {
            let same = deck.kind == first.kind && deck.subckt == first.subckt && deck.includes == first.includes;
            match &deck.batch {
                Some(p) if same && p.group == part.group => points.push(p.point.clone()),
                _ => bail!("deck '{}' is not of the batch of '{}'", deck.title, first.title),
            }
        }
        self.render_points(first.kind, &part.common, points)
    }

    // the same point at a smaller largest step, batched with the other points of its arc state
    pub fn restep(&self, deck: &Deck, max_step: f64) -> Result<Deck> {
        let part = deck.batch.as_ref().ok_or_else(|| anyhow!("deck '{}' has no point to run at another step", deck.title))?;
        if !(max_step > 0.0 && max_step < part.timing.max_step) {
            bail!("deck '{}': a step of {max_step:e} s is not below its own {:e} s", deck.title, part.timing.max_step);
        }
        let timing = Timing { max_step, ..part.timing.clone() };
        let point = timing.point_with(part.label.clone(), part.load, &part.extra);
        let text = self.render_points(deck.kind, &part.common, vec![point.clone()])?;
        let batch = BatchPart { point, timing, ..part.clone() };
        Ok(Deck { title: format!("{} step={:.4}ps", deck.title, max_step * 1e12), text, batch: Some(batch), ..deck.clone() })
    }

    // a deck whose text was edited after rendering must not be carried by a batch
    pub fn check_part(&self, deck: &Deck) -> Result<()> {
        if let Some(part) = &deck.batch {
            if self.render_points(deck.kind, &part.common, vec![part.point.clone()])? != deck.text {
                bail!("deck '{}' differs from its own point; clear its batch part after editing the text", deck.title);
            }
        }
        Ok(())
    }
}

// subckt ports to deck nodes: rails by name, signals by their own lower-case name
pub fn port_nodes(cell: &Cell) -> Vec<String> {
    cell.ports
        .iter()
        .map(|p| match p.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            other => other.to_lowercase(),
        })
        .collect()
}

// the ports of one copy of an arc deck: the related pin and the output get the copy's suffix
fn copy_nodes(cell: &Cell, pin: &str, suffix: &str) -> Vec<String> {
    cell.ports
        .iter()
        .zip(port_nodes(cell))
        .map(|(port, node)| if port == pin || *port == cell.output { format!("{node}_{suffix}") } else { node })
        .collect()
}

fn side_levels(side: &SideState, vdd: f64) -> Vec<(String, f64)> {
    side.iter().map(|(p, v)| (p.clone(), if *v { vdd } else { 0.0 })).collect()
}

// delay and transition of one output edge against load at s0, the transition as Liberty gives it
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct EdgeLine {
    pub delay_intercept_ps: f64,
    pub delay_slope_ps_per_ff: f64,
    pub transition_intercept_ps: f64,
    pub transition_slope_ps_per_ff: f64,
}

impl EdgeLine {
    pub fn delay(&self, load: f64) -> f64 {
        (self.delay_intercept_ps + self.delay_slope_ps_per_ff * load * 1e15) * 1e-12
    }

    pub fn transition(&self, load: f64) -> f64 {
        (self.transition_intercept_ps + self.transition_slope_ps_per_ff * load * 1e15) * 1e-12
    }
}

// the s0 lines of an arc state's rising and falling output
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct DriveLines {
    pub rise: EdgeLine,
    pub fall: EdgeLine,
}

// how long each output edge is given to settle after its input ramp
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Window {
    // before any line of the arc is known
    WeakDrive,
    Lines(DriveLines),
}

// weak drive: ramp + 200 ps + 55 ps/fF settles mux2i_1 S, the weakest hd drive of the cell list,
// which needs 188 ps past a 10 ps ramp at 0.5 fF and 54 ps/fF at 68.7 fF
pub const WEAK_WINDOW_PS: f64 = 200.0;
pub const WEAK_WINDOW_PS_PER_FF: f64 = 55.0;
// a window from lines is this many times the time the slower edge needs to come within
// SETTLE_SHARE of its rail, because real tails are slower than one pole
pub const WINDOW_MARGIN: f64 = 2.0;
pub const SETTLE_SHARE: f64 = 0.01;
// largest step: the weak window, or the ramp and the window from lines, over these counts, each
// the fewest that kept every measure within 0.2% of a deck at a 0.2 ps step (evenswitch steps)
pub const WEAK_STEPS: f64 = 2000.0;
pub const LINE_STEPS: f64 = 1200.0;
// the sharper output edge of a run must span EDGE_STEPS largest steps between its slew
// thresholds; a run whose edge spans fewer is run again with at least REFINED_STEPS steps across
// the edge it measured. Edges that follow the input ramp span many more, but an output driven
// through an internal inverter (mux2i_1 S) stays sharp under a slow input.
pub const EDGE_STEPS: f64 = 30.0;
pub const REFINED_STEPS: f64 = 36.0;
// the finer step is ramp, lead and window over whole hundreds, as the first is over LINE_STEPS. A finer
// step of 1.04 ps, not of that form, stopped one mux2i_1 S deck with "Timestep too small" at its
// stop, and counts of whole hundreds ran that deck to the end; the cause was not found
pub const REFINED_COUNT_UNIT: f64 = 100.0;

// the largest step a run needs for its own output edges, when its deck's step is too coarse
pub fn edge_step(deck: &Deck, m: &Measures) -> Result<Option<f64>> {
    let Some(part) = deck.batch.as_ref().filter(|_| matches!(deck.kind, Kind::Arc | Kind::Mis)) else { return Ok(None) };
    let mut sharpest = f64::INFINITY;
    for name in deck.measures.iter().filter(|m| m.contains("transition")) {
        match m.get(*name) {
            Some(&t) if t.is_finite() && t > 0.0 => sharpest = sharpest.min(t),
            Some(t) => bail!("deck '{}': {name} is {t}, so its edge gives no step", deck.title),
            None => bail!("deck '{}': {name} is missing, so its edge gives no step", deck.title),
        }
    }
    if sharpest >= EDGE_STEPS * part.timing.max_step {
        return Ok(None);
    }
    let t = &part.timing;
    let span = t.ramp_rise.max(t.ramp_fall) + t.lead + t.window;
    let count = (REFINED_STEPS * span / sharpest / REFINED_COUNT_UNIT).ceil() * REFINED_COUNT_UNIT;
    Ok(Some(span / count))
}

// time from the output threshold to within SETTLE_SHARE of the rail, per unit of the measured
// transition, for a one-pole edge
pub fn settle_factor(th: &crate::kit::Thresholds, edge: Edge) -> f64 {
    let (lower, upper, threshold) = match edge {
        Edge::Rise => (th.slew_lower_rise_pct, th.slew_upper_rise_pct, th.output_rise_pct),
        Edge::Fall => (100.0 - th.slew_upper_fall_pct, 100.0 - th.slew_lower_fall_pct, 100.0 - th.output_fall_pct),
    };
    // distances from the final rail, as fractions of the swing
    let span = ((100.0 - lower) / (100.0 - upper)).ln();
    ((100.0 - threshold) / 100.0 / SETTLE_SHARE).ln() / span
}

// the time after its ramp that the slower output edge needs at this load, from its s0 lines
pub fn settle_time(corner: &Corner, lines: &DriveLines, load: f64) -> Result<f64> {
    let mut slowest: f64 = 0.0;
    for (edge, line) in [(Edge::Rise, &lines.rise), (Edge::Fall, &lines.fall)] {
        let measured_transition = line.transition(load) * corner.thresholds.slew_derate;
        let t = line.delay(load) + settle_factor(&corner.thresholds, edge) * measured_transition;
        if !t.is_finite() {
            bail!("the s0 lines give no settling time at {:.3} fF", load * 1e15);
        }
        slowest = slowest.max(t);
    }
    Ok(slowest)
}

// input edge timing: a settled start, both edges at t1 on their own copies, and a window for
// the outputs after the longer ramp
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub t0: f64,
    pub t1: f64,
    pub ramp_rise: f64,
    pub ramp_fall: f64,
    pub window: f64,
    pub stop: f64,
    pub max_step: f64,
    // time from the first input edge's start to the last one's, zero where one input switches
    pub lead: f64,
}

impl Timing {
    fn point(&self, label: String, load: f64) -> Value {
        self.point_with(label, load, &[])
    }

    pub fn point_with(&self, label: String, load: f64, extra: &[(&'static str, Value)]) -> Value {
        let mut values: BTreeMap<&'static str, Value> = self.values(load).into_iter().collect();
        values.insert("label", label.into());
        values.extend(extra.iter().cloned());
        Value::from(values)
    }

    fn values(&self, load: f64) -> Vec<(&'static str, minijinja::Value)> {
        vec![
            ("load", load.into()),
            ("t0", self.t0.into()),
            ("t1", self.t1.into()),
            ("ramp_rise", self.ramp_rise.into()),
            ("ramp_fall", self.ramp_fall.into()),
            ("stop", self.stop.into()),
            // ngspice may end a transient a few ulps short of its stop, where a measure at the
            // stop fails as out of interval
            ("measure_end", (self.stop - self.max_step / 10.0).into()),
            ("step", (self.max_step / 10.0).into()),
            ("max_step", self.max_step.into()),
        ]
    }
}

// an input's delay threshold, in volts
pub fn input_level(th: &Thresholds, vdd: f64, edge: Edge) -> f64 {
    let pct = match edge {
        Edge::Rise => th.input_rise_pct,
        Edge::Fall => th.input_fall_pct,
    };
    pct / 100.0 * vdd
}

// an output edge's delay threshold and its slew thresholds in the order it crosses them, in volts
pub fn output_levels(th: &Thresholds, vdd: f64, edge: Edge) -> (f64, f64, f64) {
    match edge {
        Edge::Rise => (th.output_rise_pct / 100.0 * vdd, th.slew_lower_rise_pct / 100.0 * vdd, th.slew_upper_rise_pct / 100.0 * vdd),
        Edge::Fall => (th.output_fall_pct / 100.0 * vdd, th.slew_upper_fall_pct / 100.0 * vdd, th.slew_lower_fall_pct / 100.0 * vdd),
    }
}

pub fn timing(corner: &Corner, slew: f64, load: f64, window: &Window) -> Result<Timing> {
    skewed_timing(corner, slew, load, window, 0.0)
}

// input edges that start up to `lead` apart: the window and the step cover the lead as well
pub fn skewed_timing(corner: &Corner, slew: f64, load: f64, window: &Window, lead: f64) -> Result<Timing> {
    if !(lead.is_finite() && lead >= 0.0) {
        bail!("a lead of {lead:e} s between input edges is not a time");
    }
    let ramp_rise = corner.thresholds.ramp_time(slew, true);
    let ramp_fall = corner.thresholds.ramp_time(slew, false);
    let ramp = ramp_rise.max(ramp_fall);
    // whole picoseconds, so that a line's last digits never change a deck
    let (window, max_step) = match window {
        Window::WeakDrive => {
            let window = (ramp + (WEAK_WINDOW_PS + WEAK_WINDOW_PS_PER_FF * load * 1e15) * 1e-12) * 1e12;
            let window = window.ceil() * 1e-12;
            (window, (lead + window) / WEAK_STEPS)
        }
        Window::Lines(lines) => {
            let settle = settle_time(corner, lines, load)?;
            let window = (WINDOW_MARGIN * settle * 1e12).ceil().max(1.0) * 1e-12;
            // ngspice holds the step at this cap through a slow input's ramp as well as the edge
            (window, (ramp + lead + window) / LINE_STEPS)
        }
    };
    let t0 = 20e-12;
    let t1 = 50e-12;
    let stop = t1 + lead + ramp + window;
    Ok(Timing { t0, t1, ramp_rise, ramp_fall, window, stop, max_step, lead })
}

pub fn common(cell: &Cell, corner: &Corner, pin: &str, side: &SideState) -> Vec<(&'static str, minijinja::Value)> {
    vec![
        ("cell", cell.name.clone().into()),
        ("full_name", cell.full_name.clone().into()),
        ("pin", pin.to_string().into()),
        ("output", cell.output.clone().into()),
        ("ports", minijinja::Value::from(port_nodes(cell))),
        ("models", minijinja::Value::from(corner.model_lines.clone())),
        ("subckt_file", SUBCKT_FILE.into()),
        ("temperature", corner.temperature.into()),
        ("vdd", corner.voltage.into()),
        ("side", minijinja::Value::from(side_levels(side, corner.voltage).into_iter().map(minijinja::Value::from).collect::<Vec<_>>())),
    ]
}

pub fn deck(kind: Kind, title: String, text: String, cell: &Cell, corner: &Corner, sense: Sense) -> Deck {
    Deck {
        title,
        kind,
        text,
        subckt: cell.subckt.clone(),
        includes: crate::kit::included_files(&corner.model_lines),
        measures: kind.measures(sense),
        rails: Vec::new(),
        batch: None,
    }
}

#[allow(clippy::too_many_arguments)]
pub fn arc_deck(
    templates: &Templates,
    cell: &Cell,
    corner: &Corner,
    pin: &str,
    sense: Sense,
    side: &SideState,
    slew: f64,
    load: f64,
    window: &Window,
) -> Result<Deck> {
    let t = timing(corner, slew, load, window)?;
    arc_deck_timed(templates, cell, corner, pin, sense, side, slew, load, &t)
}

// the same deck with its stimulus and step given, for step comparisons
#[allow(clippy::too_many_arguments)]
pub fn arc_deck_timed(
    templates: &Templates,
    cell: &Cell,
    corner: &Corner,
    pin: &str,
    sense: Sense,
    side: &SideState,
    slew: f64,
    load: f64,
    t: &Timing,
) -> Result<Deck> {
    let vdd = corner.voltage;
    let th = &corner.thresholds;
    // measure names follow the output edge
    let (first_dir, second_dir) = match sense {
        Sense::Negative => ("fall", "rise"),
        Sense::Positive => ("rise", "fall"),
    };
    let edge = |dir: &str| if dir == "rise" { Edge::Rise } else { Edge::Fall };
    let out_threshold = |dir: &str| output_levels(th, vdd, edge(dir)).0;
    let slew_points = |dir: &str| {
        let (_, from, to) = output_levels(th, vdd, edge(dir));
        (from, to)
    };
    let (first_from, first_to) = slew_points(first_dir);
    let (second_from, second_to) = slew_points(second_dir);
    let mut values: BTreeMap<&'static str, Value> = common(cell, corner, pin, side).into_iter().collect();
    values.extend([
        ("ports_rise", Value::from(copy_nodes(cell, pin, "rise"))),
        ("ports_fall", Value::from(copy_nodes(cell, pin, "fall"))),
        ("sense", format!("{sense:?}").to_lowercase().into()),
        ("vin_rise", input_level(th, vdd, Edge::Rise).into()),
        ("vin_fall", input_level(th, vdd, Edge::Fall).into()),
        ("first_dir", first_dir.into()),
        ("second_dir", second_dir.into()),
        ("vout_first", out_threshold(first_dir).into()),
        ("vout_second", out_threshold(second_dir).into()),
        ("first_delay", format!("cell_{first_dir}").into()),
        ("second_delay", format!("cell_{second_dir}").into()),
        ("first_transition", format!("{first_dir}_transition").into()),
        ("second_transition", format!("{second_dir}_transition").into()),
        ("first_slew_from", first_from.into()),
        ("first_slew_to", first_to.into()),
        ("second_slew_from", second_from.into()),
        ("second_slew_to", second_to.into()),
    ]);
    let label = format!("slew={:.4}ps load={:.5}fF", slew * 1e12, load * 1e15);
    let point = t.point(label.clone(), load);
    let text = templates.render_points(Kind::Arc, &values, vec![point.clone()])?;
    let title = format!("arc {} {} {} {} {label}", cell.name, pin, format!("{sense:?}").to_lowercase(), side_label(side));
    let group = format!("{:?}", values);
    let mut d = deck(Kind::Arc, title, text, cell, corner, sense);
    let rail = |dir: &str| if dir == "rise" { vdd } else { 0.0 };
    let tolerance = SETTLE_SHARE * vdd;
    let (first, second) = match sense {
        Sense::Negative => ("settled_fall", "settled_rise"),
        Sense::Positive => ("settled_rise", "settled_fall"),
    };
    d.rails = vec![
        Rail { measure: first, volts: rail(first_dir), tolerance },
        Rail { measure: second, volts: rail(second_dir), tolerance },
    ];
    d.batch = Some(BatchPart { group, common: Arc::new(values), point, timing: t.clone(), load, label, extra: Vec::new() });
    Ok(d)
}

pub fn pincap_deck(
    templates: &Templates,
    cell: &Cell,
    corner: &Corner,
    pin: &str,
    sense: Sense,
    side: &SideState,
    slew: f64,
    load: f64,
) -> Result<Deck> {
    let t = timing(corner, slew, load, &Window::WeakDrive)?;
    let mut values = common(cell, corner, pin, side);
    values.extend(t.values(load));
    values.extend([
        ("ports_rise", Value::from(copy_nodes(cell, pin, "rise"))),
        ("ports_fall", Value::from(copy_nodes(cell, pin, "fall"))),
    ]);
    let text = templates.render(Kind::PinCap, values)?;
    let title = format!("pincap {} {} {}", cell.name, pin, side_label(side));
    Ok(deck(Kind::PinCap, title, text, cell, corner, sense))
}

pub fn vm_deck(
    templates: &Templates,
    cell: &Cell,
    corner: &Corner,
    pin: &str,
    sense: Sense,
    side: &SideState,
) -> Result<Deck> {
    let mut values = common(cell, corner, pin, side);
    let th = &corner.thresholds;
    if th.output_rise_pct != th.output_fall_pct {
        anyhow::bail!("vm.sp needs equal output thresholds, the corner has {} and {}", th.output_rise_pct, th.output_fall_pct);
    }
    let threshold = th.output_rise_pct / 100.0 * corner.voltage;
    values.extend([("vout_threshold", threshold.into()), ("dc_step", (corner.voltage / 1800.0).into())]);
    let text = templates.render(Kind::Vm, values)?;
    let title = format!("vm {} {} {}", cell.name, pin, side_label(side));
    Ok(deck(Kind::Vm, title, text, cell, corner, sense))
}

pub fn side_label(side: &SideState) -> String {
    if side.is_empty() {
        return "-".into();
    }
    side.iter()
        .map(|(p, v)| format!("{p}={}", u8::from(*v)))
        .collect::<Vec<_>>()
        .join(",")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner() -> Corner {
        crate::kit::load_corner(&crate::kit::pdk_root().unwrap(), "tt").unwrap()
    }

    fn line(delay: (f64, f64), transition: (f64, f64)) -> EdgeLine {
        EdgeLine {
            delay_intercept_ps: delay.0,
            delay_slope_ps_per_ff: delay.1,
            transition_intercept_ps: transition.0,
            transition_slope_ps_per_ff: transition.1,
        }
    }

    #[test]
    fn settle_factor_by_hand() {
        // one pole: 80% to 20% takes ln 4 time constants and 50% to 1% ln 50
        let th = corner().thresholds;
        let expected = 50f64.ln() / 4f64.ln();
        assert!((settle_factor(&th, Edge::Rise) - expected).abs() < 1e-12);
        assert!((settle_factor(&th, Edge::Fall) - expected).abs() < 1e-12);
        assert!((expected - 2.822).abs() < 1e-3);
    }

    #[test]
    fn window_follows_the_slower_edge_in_both_orders() {
        let corner = corner();
        let slow = line((20.0, 2.0), (15.0, 4.0));
        let fast = line((30.0, 1.0), (10.0, 1.0));
        // at 10 fF the slow edge needs 40 + 2.822 * 55 = 195.2 ps, the fast one 96.4 ps
        for lines in [DriveLines { rise: slow, fall: fast }, DriveLines { rise: fast, fall: slow }] {
            let t = timing(&corner, 10e-12, 10e-15, &Window::Lines(lines)).unwrap();
            assert!((t.window - 391e-12).abs() < 1e-18, "{}", t.window);
            let ramp = 10e-12 / 0.6;
            assert!((t.max_step - (ramp + 391e-12) / LINE_STEPS).abs() < 1e-20, "{}", t.max_step);
            assert!((t.stop - (50e-12 + ramp + 391e-12)).abs() < 1e-18);
        }
    }

    #[test]
    fn weak_drive_window_before_any_line() {
        // 16.67 ps ramp + 200 ps + 55 ps/fF * 2 fF, up to a whole picosecond
        let t = timing(&corner(), 10e-12, 2e-15, &Window::WeakDrive).unwrap();
        assert!((t.window - 327e-12).abs() < 1e-18, "{}", t.window);
        assert!((t.max_step - 327e-12 / WEAK_STEPS).abs() < 1e-21);
        // mux2i_1 S at 68.7 fF needs 54 ps/fF
        let heavy = timing(&corner(), 10e-12, 68.7e-15, &Window::WeakDrive).unwrap();
        assert!(heavy.window > 54e-12 * 68.7);
    }

    #[test]
    fn a_line_that_is_not_a_number_fails() {
        let good = line((20.0, 2.0), (15.0, 4.0));
        let bad = line((f64::NAN, 2.0), (15.0, 4.0));
        for lines in [DriveLines { rise: good, fall: bad }, DriveLines { rise: bad, fall: good }] {
            assert!(timing(&corner(), 10e-12, 1e-15, &Window::Lines(lines)).is_err());
        }
    }

    #[test]
    fn arc_deck_names_its_rails() {
        let corner = corner();
        let cell = crate::kit::cells::load_cell(&crate::kit::pdk_root().unwrap(), "inv_8").unwrap();
        let templates = Templates::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("templates")).unwrap();
        let arc = &cell.arcs[0];
        let d = arc_deck(&templates, &cell, &corner, &arc.pin, arc.sense, &arc.side_states[0], 10e-12, 1e-15, &Window::WeakDrive).unwrap();
        // an inverter's first output edge falls to ground, the second rises to the supply
        assert_eq!((d.rails[0].measure, d.rails[0].volts), ("settled_fall", 0.0));
        assert!((d.rails[0].tolerance - 0.018).abs() < 1e-12);
        assert_eq!(d.rails[1].measure, "settled_rise");
        assert!((d.rails[1].volts - 1.8).abs() < 1e-12);
        assert!(d.text.contains("settled_fall_0 find v(y_rise) at="), "{}", d.text);
        assert!(d.text.contains("settled_rise_0 find v(y_fall) at="), "{}", d.text);
    }

    // the side inputs are shared, the related pin and the output are each copy's own
    #[test]
    fn each_input_edge_drives_its_own_copy() {
        let corner = corner();
        let cell = crate::kit::cells::load_cell(&crate::kit::pdk_root().unwrap(), "nand3_2").unwrap();
        let templates = Templates::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("templates")).unwrap();
        let arc = cell.arcs.iter().find(|a| a.pin == "B").unwrap();
        let d = arc_deck(&templates, &cell, &corner, "B", arc.sense, &arc.side_states[0], 10e-12, 1e-15, &Window::WeakDrive).unwrap();
        let t = timing(&corner, 10e-12, 1e-15, &Window::WeakDrive).unwrap();
        assert!(d.text.contains("\nxrise a b_rise c 0 0 vpwr vpwr y_rise sky130_fd_sc_hd__nand3_2\n"), "{}", d.text);
        assert!(d.text.contains("\nxfall a b_fall c 0 0 vpwr vpwr y_fall sky130_fd_sc_hd__nand3_2\n"), "{}", d.text);
        assert!(d.text.contains("\nva a 0 1.8\nvc c 0 1.8\n"), "{}", d.text);
        // one window for both edges
        assert!(d.text.contains(&format!("tran {} {} 0 {}", t.max_step / 10.0, t.stop, t.max_step)), "{}", d.text);
        assert!(d.text.contains("trig v(b_rise) val=0.9 rise=1") && d.text.contains("targ v(y_rise) val=0.9 fall=1"), "{}", d.text);
        assert!(d.text.contains("trig v(b_fall) val=0.9 fall=1") && d.text.contains("targ v(y_fall) val=0.9 rise=1"), "{}", d.text);
        // the falling copy starts high, so its DC state is the one before its edge
        assert!(d.text.contains(&format!("vfall b_fall 0 pwl(0 1.8 {} 1.8 ", t.t1)), "{}", d.text);
    }

    fn inv_8_deck(load: f64) -> (Templates, Deck) {
        let cell = crate::kit::cells::load_cell(&crate::kit::pdk_root().unwrap(), "inv_8").unwrap();
        let templates = Templates::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("templates")).unwrap();
        let arc = &cell.arcs[0];
        let d = arc_deck(&templates, &cell, &corner(), &arc.pin, arc.sense, &arc.side_states[0], 1.5e-9, load, &Window::WeakDrive).unwrap();
        (templates, d)
    }

    fn edges(rise: f64, fall: f64) -> Measures {
        [("rise_transition", rise), ("fall_transition", fall)].into_iter().map(|(k, v)| (k.to_string(), v)).collect()
    }

    #[test]
    fn edge_step_takes_the_sharper_edge_in_both_orders() {
        let (_, d) = inv_8_deck(1e-15);
        let cap = d.batch.as_ref().unwrap().timing.max_step;
        let limit = EDGE_STEPS * cap;
        // exactly at the limit no run is repeated; just past it the sharper edge sets the step
        assert_eq!(edge_step(&d, &edges(limit, 3.0 * limit)).unwrap(), None);
        assert_eq!(edge_step(&d, &edges(3.0 * limit, limit)).unwrap(), None);
        let sharp = 0.999 * limit;
        for m in [edges(sharp, 3.0 * limit), edges(3.0 * limit, sharp)] {
            let step = edge_step(&d, &m).unwrap().unwrap();
            assert!(step <= sharp / REFINED_STEPS && step > 0.9 * sharp / REFINED_STEPS, "{step:e}");
        }
    }

    #[test]
    fn edge_step_is_ramp_and_window_over_whole_hundreds() {
        let (_, d) = inv_8_deck(1e-15);
        let t = d.batch.as_ref().unwrap().timing.clone();
        let span = t.ramp_rise.max(t.ramp_fall) + t.window;
        // 36 steps across a 37.45 ps edge need span / 1.0403 ps steps, rounded up to hundreds
        let count = (span / (37.45e-12 / 36.0) / 100.0).ceil() * 100.0;
        let step = edge_step(&d, &edges(37.45e-12, 100e-12)).unwrap().unwrap();
        assert_eq!(step, span / count);
        assert!(37.45e-12 / step >= 36.0 && 37.45e-12 / step < 36.0 * (1.0 + 100.0 / count), "{step:e}");
    }

    #[test]
    fn edge_step_needs_both_edges() {
        let (_, d) = inv_8_deck(1e-15);
        let mut missing = edges(30e-12, 30e-12);
        missing.remove("fall_transition");
        assert!(edge_step(&d, &missing).unwrap_err().to_string().contains("fall_transition is missing"));
        for bad in [f64::NAN, -1e-12, 0.0] {
            assert!(edge_step(&d, &edges(bad, 30e-12)).is_err());
            assert!(edge_step(&d, &edges(30e-12, bad)).is_err());
        }
    }

    #[test]
    fn restep_keeps_the_point_and_its_batch() {
        let (templates, d) = inv_8_deck(2e-15);
        let cap = d.batch.as_ref().unwrap().timing.max_step;
        let finer = templates.restep(&d, 0.5e-12).unwrap();
        let t = &finer.batch.as_ref().unwrap().timing;
        assert!(finer.text.contains(&format!("tran {} {} 0 {}", 0.5e-12 / 10.0, t.stop, 0.5e-12)), "{}", finer.text);
        assert_eq!(finer.batch.as_ref().unwrap().group, d.batch.as_ref().unwrap().group);
        templates.check_part(&finer).unwrap();
        // the stimulus, load and window are those of the point; the measures end a tenth of a step before the stop
        let same = |l: &&str| !l.starts_with("tran ") && !l.starts_with("* evenswitch") && !l.contains(" find v(");
        let before: Vec<&str> = d.text.lines().filter(same).collect();
        let after: Vec<&str> = finer.text.lines().filter(same).collect();
        assert!(finer.text.contains(&format!("at={}\n", t.stop - 0.5e-13)), "{}", finer.text);
        assert_eq!(before, after);
        assert!(templates.restep(&d, cap).is_err());
        assert!(templates.restep(&d, 2.0 * cap).is_err());
        assert!(templates.restep(&d, 0.0).is_err());
    }

    #[test]
    fn pincap_decks_keep_their_step() {
        let cell = crate::kit::cells::load_cell(&crate::kit::pdk_root().unwrap(), "inv_8").unwrap();
        let templates = Templates::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("templates")).unwrap();
        let arc = &cell.arcs[0];
        let d = pincap_deck(&templates, &cell, &corner(), &arc.pin, arc.sense, &arc.side_states[0], 50e-12, 1e-15).unwrap();
        assert_eq!(edge_step(&d, &edges(1e-15, 1e-15)).unwrap(), None);
    }
}
