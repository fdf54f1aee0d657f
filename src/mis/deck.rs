use crate::kit::Corner;
use crate::kit::config::edge_name;
use crate::kit::cells::{Cell, Edge, Pair, Relation, SideState};
use crate::runs::decks::{self, BatchPart, Deck, Kind, Measures, Rail, SETTLE_SHARE, Templates, Window};
use anyhow::{Result, anyhow, bail};
use minijinja::Value;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::sync::Arc;

// a parallel group of nand3_2 switches three inputs at once
pub const MAX_SWITCHING: usize = 3;
const MIS_DELAYS: [&str; MAX_SWITCHING] = ["mis_delay_0", "mis_delay_1", "mis_delay_2"];
const MIS_TRANSITION: &str = "mis_transition";
const MIS_SETTLED: &str = "mis_settled";
const SINGLE_DELAYS: [&str; MAX_SWITCHING] = ["single_delay_0", "single_delay_1", "single_delay_2"];
const SINGLE_TRANSITIONS: [&str; MAX_SWITCHING] = ["single_transition_0", "single_transition_1", "single_transition_2"];
const SINGLE_SETTLED: [&str; MAX_SWITCHING] = ["single_settled_0", "single_settled_1", "single_settled_2"];

// the inputs that switch together in one run, the inputs held, and the output edge they cause
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Switching {
    pub pins: Vec<String>,
    pub edges: Vec<Edge>,
    pub side: SideState,
    pub output_edge: Edge,
    pub relation: Relation,
}

impl Switching {
    pub fn pair(pair: &Pair) -> Self {
        Switching {
            pins: vec![pair.related.clone(), pair.aggressor.clone()],
            edges: vec![pair.related_edge, pair.aggressor_edge],
            side: pair.side_state.clone(),
            output_edge: pair.output_edge,
            relation: pair.relation,
        }
    }

    pub fn check(&self) -> Result<()> {
        let n = self.pins.len();
        if !(2..=MAX_SWITCHING).contains(&n) || self.edges.len() != n {
            bail!("a run switches 2 to {MAX_SWITCHING} inputs with one edge each, not {n} inputs and {} edges", self.edges.len());
        }
        for (k, pin) in self.pins.iter().enumerate() {
            if self.pins[..k].contains(pin) || self.side.contains_key(pin) {
                bail!("input {pin} is named twice");
            }
        }
        Ok(())
    }

    // where another input switches alone, a parallel input stays at its start and a series
    // input is already at its end, so that input alone switches the output
    pub fn hold(&self, k: usize) -> bool {
        let start = self.edges[k] == Edge::Fall;
        match self.relation {
            Relation::Parallel => start,
            Relation::Series => !start,
        }
    }

    // the side state of the single-input arc of input k
    pub fn alone_state(&self, k: usize) -> SideState {
        let mut state = self.side.clone();
        for (j, pin) in self.pins.iter().enumerate() {
            if j != k {
                state.insert(pin.clone(), self.hold(j));
            }
        }
        state
    }

    pub fn label(&self) -> String {
        self.pins.join("+")
    }
}

// the 50% crossing of input k is offsets[k] after that of input 0; starts are the ramps' starts
// after the first one, and lead the last of them
fn starts(corner: &Corner, sw: &Switching, slew: f64, offsets: &[f64]) -> Result<(Vec<f64>, f64)> {
    if offsets.len() != sw.pins.len() || offsets.first() != Some(&0.0) || offsets.iter().any(|o| !o.is_finite()) {
        bail!("{} inputs need offsets from the first, which is 0, got {offsets:?}", sw.pins.len());
    }
    let th = &corner.thresholds;
    let before: Vec<f64> = sw
        .edges
        .iter()
        .map(|e| match e {
            Edge::Rise => th.ramp_time(slew, true) * th.input_rise_pct / 100.0,
            Edge::Fall => th.ramp_time(slew, false) * (1.0 - th.input_fall_pct / 100.0),
        })
        .collect();
    let raw: Vec<f64> = offsets.iter().zip(&before).map(|(o, b)| o - b).collect();
    let first = raw.iter().cloned().fold(f64::INFINITY, f64::min);
    let starts: Vec<f64> = raw.iter().map(|r| r - first).collect();
    let lead = starts.iter().cloned().fold(0.0, f64::max);
    Ok((starts, lead))
}

fn wave(edge: Edge, start: f64, ramp: f64, vdd: f64) -> String {
    match edge {
        Edge::Rise => format!("0 0 {start:e} 0 {:e} {vdd}", start + ramp),
        Edge::Fall => format!("0 {vdd} {start:e} {vdd} {:e} 0", start + ramp),
    }
}

// one run of mis.sp: the inputs of `sw` cross 50% at the given offsets in the first copy, and
// each of them alone in a copy of its own, at the same times and step
#[allow(clippy::too_many_arguments)]
pub fn mis_deck(
    templates: &Templates,
    cell: &Cell,
    corner: &Corner,
    sw: &Switching,
    slew: f64,
    load: f64,
    offsets: &[f64],
    window: &Window,
) -> Result<Deck> {
    sw.check()?;
    let (starts, lead) = starts(corner, sw, slew, offsets)?;
    let t = decks::skewed_timing(corner, slew, load, window, lead)?;
    let th = &corner.thresholds;
    let vdd = corner.voltage;
    let lower = |pin: &str| pin.to_lowercase();
    let out = lower(&cell.output);
    for pin in &sw.pins {
        if !cell.inputs.contains(pin) {
            bail!("{} has no input {pin}", cell.name);
        }
    }

    // copies and their nodes
    let nodes = decks::port_nodes(cell);
    let ports = |copy: &str, alone: Option<usize>| -> Vec<String> {
        cell.ports
            .iter()
            .zip(&nodes)
            .map(|(port, node)| match sw.pins.iter().position(|p| p == port) {
                Some(k) if alone.is_none_or(|a| a == k) => format!("{}_{copy}", lower(port)),
                Some(_) => format!("{}_hold", lower(port)),
                None if *port == cell.output => format!("{out}_{copy}"),
                None => node.clone(),
            })
            .collect()
    };
    let delay = |name: &str, pin: &str, copy: &str, k: usize| {
        let mut d: BTreeMap<&str, Value> = BTreeMap::new();
        d.insert("name", name.into());
        d.insert("node", format!("{}_{copy}", lower(pin)).into());
        d.insert("threshold", decks::input_level(th, vdd, sw.edges[k]).into());
        d.insert("dir", edge_name(sw.edges[k]).into());
        Value::from(d)
    };
    let copy = |name: String, ports: Vec<String>, delays: Vec<Value>, transition: &str, settled: &str| {
        let mut c: BTreeMap<&str, Value> = BTreeMap::new();
        c.insert("output", format!("{out}_{name}").into());
        c.insert("name", name.into());
        c.insert("ports", Value::from(ports));
        c.insert("delays", Value::from(delays));
        c.insert("transition", transition.into());
        c.insert("settled", settled.into());
        Value::from(c)
    };
    let n = sw.pins.len();
    let mut copies = vec![copy(
        "mis".into(),
        ports("mis", None),
        sw.pins.iter().enumerate().map(|(k, p)| delay(MIS_DELAYS[k], p, "mis", k)).collect(),
        MIS_TRANSITION,
        MIS_SETTLED,
    )];
    let mut sources: Vec<String> = sw.pins.iter().map(|p| format!("{}_mis", lower(p))).collect();
    let mut waves: Vec<String> = Vec::new();
    let ramp = |e: Edge| th.ramp_time(slew, e == Edge::Rise);
    for k in 0..sw.pins.len() {
        waves.push(wave(sw.edges[k], t.t1 + starts[k], ramp(sw.edges[k]), vdd));
    }
    for (k, pin) in sw.pins.iter().enumerate() {
        let name = format!("alone{k}");
        sources.push(format!("{}_{name}", lower(pin)));
        waves.push(wave(sw.edges[k], t.t1 + starts[k], ramp(sw.edges[k]), vdd));
        copies.push(copy(name.clone(), ports(&name, Some(k)), vec![delay(SINGLE_DELAYS[k], pin, &name, k)], SINGLE_TRANSITIONS[k], SINGLE_SETTLED[k]));
    }
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut levels: Vec<Value> = sw.side.iter().map(|(p, v)| Value::from(vec![Value::from(lower(p)), Value::from(level(*v))])).collect();
    for (k, pin) in sw.pins.iter().enumerate() {
        levels.push(Value::from(vec![Value::from(format!("{}_hold", lower(pin))), Value::from(level(sw.hold(k)))]));
    }
    let (vout, slew_from, slew_to) = decks::output_levels(th, vdd, sw.output_edge);

    let mut values: BTreeMap<&'static str, Value> = decks::common(cell, corner, &sw.pins[0], &sw.side).into_iter().collect();
    values.extend([
        ("pins", Value::from(sw.pins.clone())),
        ("levels", Value::from(levels)),
        ("sources", Value::from(sources)),
        ("copies", Value::from(copies)),
        ("out_dir", edge_name(sw.output_edge).into()),
        ("vout", vout.into()),
        ("slew_from", slew_from.into()),
        ("slew_to", slew_to.into()),
    ]);
    let skews: Vec<String> = offsets[1..].iter().map(|o| format!("{:.4}", o * 1e12 + 0.0)).collect();
    let label = format!("slew={:.4}ps load={:.5}fF skew={}ps", slew * 1e12, load * 1e15, skews.join(","));
    let extra = vec![("waves", Value::from(waves))];
    let point = t.point_with(label.clone(), load, &extra);
    let text = templates.render_points(Kind::Mis, &values, vec![point.clone()])?;
    let title = format!("mis {} {} {} {label}", cell.name, sw.label(), decks::side_label(&sw.side));
    let group = format!("{values:?}");
    let mut d = decks::deck(Kind::Mis, title, text, cell, corner, crate::kit::cells::Sense::Negative);
    d.measures = measure_names(n);
    let rail = level(sw.output_edge == Edge::Rise);
    let tolerance = SETTLE_SHARE * vdd;
    d.rails = std::iter::once(MIS_SETTLED)
        .chain(SINGLE_SETTLED[..n].iter().copied())
        .map(|measure| Rail { measure, volts: rail, tolerance })
        .collect();
    d.batch = Some(BatchPart { group, common: Arc::new(values), point, timing: t, load, label, extra });
    Ok(d)
}

pub fn measure_names(n: usize) -> Vec<&'static str> {
    let mut names: Vec<&'static str> = MIS_DELAYS[..n].to_vec();
    names.push(MIS_TRANSITION);
    names.extend_from_slice(&SINGLE_DELAYS[..n]);
    names.extend_from_slice(&SINGLE_TRANSITIONS[..n]);
    names.push(MIS_SETTLED);
    names.extend_from_slice(&SINGLE_SETTLED[..n]);
    names.push("time_points");
    names
}

// one run read back: delays from each input, the output transition as Liberty gives it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Run {
    pub slew: f64,
    pub load: f64,
    pub offsets: Vec<f64>,
    pub delays: Vec<f64>,
    pub transition: f64,
    pub single_delays: Vec<f64>,
    pub single_transitions: Vec<f64>,
}

pub fn read_run(corner: &Corner, sw: &Switching, slew: f64, load: f64, offsets: &[f64], m: &Measures) -> Result<Run> {
    let n = sw.pins.len();
    let value = |name: &str, pin: &str| -> Result<f64> {
        match m.get(name) {
            Some(v) if v.is_finite() => Ok(*v),
            Some(v) => bail!("{name} of input {pin} is {v}"),
            None => Err(anyhow!("{name} of input {pin} is missing")),
        }
    };
    let derate = corner.thresholds.slew_derate;
    let mut run = Run {
        slew,
        load,
        offsets: offsets.to_vec(),
        delays: Vec::new(),
        transition: value(MIS_TRANSITION, &sw.label())? / derate,
        single_delays: Vec::new(),
        single_transitions: Vec::new(),
    };
    for (k, pin) in sw.pins.iter().enumerate().take(n) {
        run.delays.push(value(MIS_DELAYS[k], pin)?);
        run.single_delays.push(value(SINGLE_DELAYS[k], pin)?);
        run.single_transitions.push(value(SINGLE_TRANSITIONS[k], pin)? / derate);
    }
    Ok(run)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::Sense;
    use crate::runs::parse_batch;

    fn corner() -> Corner {
        crate::kit::load_corner(&crate::kit::pdk_root().unwrap(), "tt").unwrap()
    }

    fn nand3_2() -> Cell {
        crate::kit::cells::load_cell(&crate::kit::pdk_root().unwrap(), "nand3_2").unwrap()
    }

    fn templates() -> Templates {
        Templates::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("templates")).unwrap()
    }

    fn parallel_ab(cell: &Cell) -> Switching {
        let pair = cell.pairs.iter().find(|p| p.related == "A" && p.aggressor == "B" && p.relation == Relation::Parallel).unwrap();
        Switching::pair(pair)
    }

    #[test]
    fn holds_follow_the_relation() {
        let cell = nand3_2();
        let parallel = parallel_ab(&cell);
        // A and B fall for a rising output: the other input stays high, as it started
        assert_eq!(parallel.alone_state(0), [("B".to_string(), true), ("C".to_string(), true)].into_iter().collect());
        let series = Switching::pair(cell.pairs.iter().find(|p| p.related == "A" && p.aggressor == "B" && p.relation == Relation::Series).unwrap());
        // A and B rise for a falling output: the other input is already high, where it ends
        assert_eq!(series.alone_state(1), [("A".to_string(), true), ("C".to_string(), true)].into_iter().collect());
        // every alone state is a side state of that input's single-input arc
        for sw in [&parallel, &series] {
            for k in 0..2 {
                let arc = cell.arcs.iter().find(|a| a.pin == sw.pins[k] && a.sense == Sense::Negative).unwrap();
                assert!(arc.side_states.contains(&sw.alone_state(k)), "{sw:?} {k}");
            }
        }
    }

    // the start and end of a source's ramp, read back from the deck
    fn ramp_of(text: &str, source: &str) -> (f64, f64) {
        let line = text.lines().find(|l| l.starts_with(&format!("{source} "))).unwrap();
        let inner = line.split_once("pwl(").unwrap().1.trim_end_matches(')');
        let v: Vec<f64> = inner.split_whitespace().map(|x| x.parse().unwrap()).collect();
        (v[2], v[4])
    }

    #[test]
    fn the_aggressor_crosses_at_its_offset() {
        let corner = corner();
        let cell = nand3_2();
        let sw = parallel_ab(&cell);
        let slew = 53.1329e-12;
        let ramp = corner.thresholds.ramp_time(slew, false);
        for skew in [30e-12, -30e-12] {
            let d = mis_deck(&templates(), &cell, &corner, &sw, slew, 4e-15, &[0.0, skew], &Window::WeakDrive).unwrap();
            let t = &d.batch.as_ref().unwrap().timing;
            assert!((t.lead - skew.abs()).abs() < 1e-21, "{}", t.lead);
            // the later input starts `skew` after the earlier, which starts at t1
            let (a, b) = (ramp_of(&d.text, "va_mis"), ramp_of(&d.text, "vb_mis"));
            assert!((b.0 - a.0 - skew).abs() < 1e-21, "{a:?} {b:?}");
            assert!((a.0.min(b.0) - t.t1).abs() < 1e-21);
            assert!((a.1 - a.0 - ramp).abs() < 1e-21 && (b.1 - b.0 - ramp).abs() < 1e-21);
            // each input alone switches at its own time in the pair
            assert_eq!(ramp_of(&d.text, "va_alone0"), a);
            assert_eq!(ramp_of(&d.text, "vb_alone1"), b);
            assert!((t.stop - (t.t1 + skew.abs() + ramp + t.window)).abs() < 1e-21);
        }
    }

    // a zero skew reached as -0 must render the same deck, so that it shares its cache key
    #[test]
    fn zero_skew_has_no_sign() {
        let corner = corner();
        let cell = nand3_2();
        let sw = parallel_ab(&cell);
        let plus = mis_deck(&templates(), &cell, &corner, &sw, 10e-12, 1e-15, &[0.0, 0.0], &Window::WeakDrive).unwrap();
        let minus = mis_deck(&templates(), &cell, &corner, &sw, 10e-12, 1e-15, &[0.0, -0.0], &Window::WeakDrive).unwrap();
        assert_eq!(plus.text, minus.text);
        assert!(plus.text.contains("skew=0.0000ps"), "{}", plus.text.lines().next().unwrap());
    }

    #[test]
    fn copies_hold_the_other_input() {
        let corner = corner();
        let cell = nand3_2();
        let sw = parallel_ab(&cell);
        let d = mis_deck(&templates(), &cell, &corner, &sw, 10e-12, 1e-15, &[0.0, 0.0], &Window::WeakDrive).unwrap();
        assert!(d.text.contains("\nxmis a_mis b_mis c 0 0 vpwr vpwr y_mis sky130_fd_sc_hd__nand3_2\n"), "{}", d.text);
        assert!(d.text.contains("\nxalone0 a_alone0 b_hold c 0 0 vpwr vpwr y_alone0 sky130_fd_sc_hd__nand3_2\n"), "{}", d.text);
        assert!(d.text.contains("\nxalone1 a_hold b_alone1 c 0 0 vpwr vpwr y_alone1 sky130_fd_sc_hd__nand3_2\n"), "{}", d.text);
        assert!(d.text.contains("\nvc c 0 1.8\nva_hold a_hold 0 1.8\nvb_hold b_hold 0 1.8\n"), "{}", d.text);
        assert!(d.text.contains("meas tran mis_delay_1_0 trig v(b_mis) val=0.9 fall=1"), "{}", d.text);
        assert!(d.text.contains("targ v(y_mis) val=0.9 rise=1"), "{}", d.text);
        assert!(d.text.contains("meas tran single_delay_0_0 trig v(a_alone0) val=0.9 fall=1"), "{}", d.text);
        assert_eq!(d.rails.len(), 3);
        assert!(d.rails.iter().all(|r| (r.volts - 1.8).abs() < 1e-12));
    }

    #[test]
    fn bad_switching_fails() {
        let corner = corner();
        let cell = nand3_2();
        let mut sw = parallel_ab(&cell);
        for offsets in [&[0.0][..], &[1e-12, 0.0][..], &[0.0, f64::NAN][..]] {
            assert!(mis_deck(&templates(), &cell, &corner, &sw, 10e-12, 1e-15, offsets, &Window::WeakDrive).is_err(), "{offsets:?}");
        }
        sw.pins[1] = "A".into();
        assert!(mis_deck(&templates(), &cell, &corner, &sw, 10e-12, 1e-15, &[0.0, 0.0], &Window::WeakDrive).unwrap_err().to_string().contains("named twice"));
        sw.pins[1] = "D".into();
        assert!(mis_deck(&templates(), &cell, &corner, &sw, 10e-12, 1e-15, &[0.0, 0.0], &Window::WeakDrive).unwrap_err().to_string().contains("no input D"));
    }

    // every output of the three copies counts, and the span holds the lead between the inputs
    #[test]
    fn the_step_follows_the_sharpest_copy() {
        let corner = corner();
        let cell = nand3_2();
        let sw = parallel_ab(&cell);
        let d = mis_deck(&templates(), &cell, &corner, &sw, 1.5e-9, 1e-15, &[0.0, 400e-12], &Window::WeakDrive).unwrap();
        let t = d.batch.as_ref().unwrap().timing.clone();
        assert!((t.lead - 400e-12).abs() < 1e-21);
        let limit = decks::EDGE_STEPS * t.max_step;
        let measures = |sharp: &str| -> Measures {
            ["mis_transition", "single_transition_0", "single_transition_1"]
                .iter()
                .map(|n| (n.to_string(), if *n == sharp { 0.5 * limit } else { 3.0 * limit }))
                .collect()
        };
        let span = t.ramp_rise.max(t.ramp_fall) + t.lead + t.window;
        for sharp in ["mis_transition", "single_transition_0", "single_transition_1"] {
            let step = decks::edge_step(&d, &measures(sharp)).unwrap().unwrap();
            let count = (decks::REFINED_STEPS * span / (0.5 * limit) / decks::REFINED_COUNT_UNIT).ceil() * decks::REFINED_COUNT_UNIT;
            assert_eq!(step, span / count, "{sharp}");
        }
        assert_eq!(decks::edge_step(&d, &measures("none")).unwrap(), None);
        let mut missing = measures("none");
        missing.remove("single_transition_1");
        assert!(decks::edge_step(&d, &missing).is_err());
    }

    fn log(values: &[(&str, &str)]) -> String {
        let mut text = String::from("evenswitch point 0\n");
        for (name, value) in values {
            text.push_str(&format!("{name}_0 = {value}\n"));
        }
        text
    }

    fn full() -> Vec<(&'static str, &'static str)> {
        vec![
            ("mis_delay_0", "3.0e-11"),
            ("mis_delay_1", "1.0e-11"),
            ("mis_transition", "4.0e-11"),
            ("single_delay_0", "4.0e-11"),
            ("single_delay_1", "3.5e-11"),
            ("single_transition_0", "5.0e-11"),
            ("single_transition_1", "5.2e-11"),
            ("mis_settled", "1.8"),
            ("single_settled_0", "1.8"),
            ("single_settled_1", "1.8"),
            ("time_points", "1300"),
        ]
    }

    #[test]
    fn the_reader_takes_each_input_in_its_place() {
        let corner = corner();
        let sw = parallel_ab(&nand3_2());
        let m = parse_batch(&log(&full()), &measure_names(2), 1).unwrap().remove(0);
        let run = read_run(&corner, &sw, 10e-12, 1e-15, &[0.0, 20e-12], &m).unwrap();
        assert_eq!(run.delays, vec![3.0e-11, 1.0e-11]);
        assert_eq!(run.single_delays, vec![4.0e-11, 3.5e-11]);
        let derate = corner.thresholds.slew_derate;
        assert!((run.transition - 4.0e-11 / derate).abs() < 1e-24);
        assert!((run.single_transitions[1] - 5.2e-11 / derate).abs() < 1e-24);
    }

    #[test]
    fn a_missing_or_garbled_measure_of_either_input_fails() {
        let corner = corner();
        let sw = parallel_ab(&nand3_2());
        for name in ["mis_delay_0", "mis_delay_1", "single_delay_0", "single_delay_1", "single_transition_1", "mis_transition"] {
            let missing: Vec<_> = full().into_iter().filter(|(n, _)| *n != name).collect();
            assert!(parse_batch(&log(&missing), &measure_names(2), 1).is_err(), "{name} missing");
            let m: Measures = full().into_iter().filter(|(n, _)| *n != name).map(|(n, v)| (n.to_string(), v.parse().unwrap())).collect();
            let e = read_run(&corner, &sw, 10e-12, 1e-15, &[0.0, 0.0], &m).unwrap_err().to_string();
            assert!(e.contains(name) && e.contains("missing"), "{e}");
            let garbled: Vec<_> = full().into_iter().map(|(n, v)| if n == name { (n, "1.0e-11x") } else { (n, v) }).collect();
            assert!(parse_batch(&log(&garbled), &measure_names(2), 1).is_err(), "{name} garbled");
            let mut nan = m.clone();
            nan.insert(name.to_string(), f64::NAN);
            assert!(read_run(&corner, &sw, 10e-12, 1e-15, &[0.0, 0.0], &nan).is_err());
        }
    }
}
