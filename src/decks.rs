use crate::cells::{Cell, Sense, SideState};
use crate::kit::Corner;
use anyhow::{Context, Result, anyhow, bail};
use minijinja::{Environment, Value};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

pub const SUBCKT_FILE: &str = "cell.sp";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Kind {
    Arc,
    PinCap,
    Vm,
}

impl Kind {
    pub fn template(self) -> &'static str {
        match self {
            Kind::Arc => "arc.sp",
            Kind::PinCap => "pincap.sp",
            Kind::Vm => "vm.sp",
        }
    }

    pub fn measures(self, sense: Sense) -> Vec<&'static str> {
        match self {
            Kind::Arc => match sense {
                Sense::Negative => vec!["cell_fall", "fall_transition", "cell_rise", "rise_transition"],
                Sense::Positive => vec!["cell_rise", "rise_transition", "cell_fall", "fall_transition"],
            },
            Kind::PinCap => vec!["charge_rise", "charge_fall"],
            Kind::Vm => vec!["vm"],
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
    pub batch: Option<BatchPart>,
}

// what a batch needs of one point: its arc and side state, and its own stimulus;
// text must stay the one-point rendering of this part, so an edited text needs batch = None
#[derive(Debug, Clone)]
pub struct BatchPart {
    pub group: String,
    pub common: Arc<BTreeMap<&'static str, Value>>,
    pub point: Value,
}

pub struct Templates {
    env: Environment<'static>,
}

impl Templates {
    pub fn load(dir: &Path) -> Result<Self> {
        let mut env = Environment::new();
        env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
        for kind in [Kind::Arc, Kind::PinCap, Kind::Vm] {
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

    fn render_points(&self, kind: Kind, common: &BTreeMap<&'static str, Value>, points: Vec<Value>) -> Result<String> {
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

fn side_levels(side: &SideState, vdd: f64) -> Vec<(String, f64)> {
    side.iter().map(|(p, v)| (p.clone(), if *v { vdd } else { 0.0 })).collect()
}

// input edge timing: a settled start, one edge, a window long enough for the slowest output, the other edge
pub struct Timing {
    pub t0: f64,
    pub t1: f64,
    pub t2: f64,
    pub ramp_rise: f64,
    pub ramp_fall: f64,
    pub window: f64,
    pub stop: f64,
    pub max_step: f64,
}

impl Timing {
    fn point(&self, label: String, load: f64) -> Value {
        let mut values: BTreeMap<&'static str, Value> = self.values(load).into_iter().collect();
        values.insert("label", label.into());
        Value::from(values)
    }

    fn values(&self, load: f64) -> Vec<(&'static str, minijinja::Value)> {
        vec![
            ("load", load.into()),
            ("t0", self.t0.into()),
            ("t1", self.t1.into()),
            ("t2", self.t2.into()),
            ("t2_window", (self.t2 - 10e-12).into()),
            ("ramp_rise", self.ramp_rise.into()),
            ("ramp_fall", self.ramp_fall.into()),
            ("stop", self.stop.into()),
            ("step", (self.max_step / 10.0).into()),
            ("max_step", self.max_step.into()),
        ]
    }
}

pub fn timing(corner: &Corner, slew: f64, load: f64) -> Timing {
    let ramp_rise = corner.thresholds.ramp_time(slew, true);
    let ramp_fall = corner.thresholds.ramp_time(slew, false);
    let ramp = ramp_rise.max(ramp_fall);
    // the output must settle well inside each window: 50 ps/fF covers the weakest hd drive
    let window = ramp + 200e-12 + load * 50e-12 / 1e-15;
    let t0 = 20e-12;
    let t1 = 50e-12;
    let t2 = t1 + ramp_rise + window;
    let stop = t2 + ramp_fall + window;
    // ngspice holds the step at this cap through the output edge, so it sets the error: window/400
    // left heavy-load transitions up to 2.3% long against a 2 ps cap, window/2000 within 0.16%
    let max_step = window / 2000.0;
    Timing { t0, t1, t2, ramp_rise, ramp_fall, window, stop, max_step }
}

fn common(cell: &Cell, corner: &Corner, pin: &str, side: &SideState) -> Vec<(&'static str, minijinja::Value)> {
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

fn deck(kind: Kind, title: String, text: String, cell: &Cell, corner: &Corner, sense: Sense) -> Deck {
    Deck {
        title,
        kind,
        text,
        subckt: cell.subckt.clone(),
        includes: crate::kit::included_files(&corner.model_lines),
        measures: kind.measures(sense),
        batch: None,
    }
}

pub fn arc_deck(
    templates: &Templates,
    cell: &Cell,
    corner: &Corner,
    pin: &str,
    sense: Sense,
    side: &SideState,
    slew: f64,
    load: f64,
) -> Result<Deck> {
    let vdd = corner.voltage;
    let th = &corner.thresholds;
    let t = timing(corner, slew, load);
    // measure names follow the output edge
    let (first_dir, second_dir) = match sense {
        Sense::Negative => ("fall", "rise"),
        Sense::Positive => ("rise", "fall"),
    };
    let out_threshold = |dir: &str| if dir == "rise" { th.output_rise_pct } else { th.output_fall_pct } / 100.0 * vdd;
    let slew_points = |dir: &str| {
        if dir == "rise" {
            (th.slew_lower_rise_pct / 100.0 * vdd, th.slew_upper_rise_pct / 100.0 * vdd)
        } else {
            (th.slew_upper_fall_pct / 100.0 * vdd, th.slew_lower_fall_pct / 100.0 * vdd)
        }
    };
    let (first_from, first_to) = slew_points(first_dir);
    let (second_from, second_to) = slew_points(second_dir);
    let mut values: BTreeMap<&'static str, Value> = common(cell, corner, pin, side).into_iter().collect();
    values.extend([
        ("sense", format!("{sense:?}").to_lowercase().into()),
        ("vin_rise", (th.input_rise_pct / 100.0 * vdd).into()),
        ("vin_fall", (th.input_fall_pct / 100.0 * vdd).into()),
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
    d.batch = Some(BatchPart { group, common: Arc::new(values), point });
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
    let t = timing(corner, slew, load);
    let mut values = common(cell, corner, pin, side);
    values.extend(t.values(load));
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
