use crate::kit;
use crate::kit::cells::{Cell, Edge, Sense};
use crate::kit::config::{Config, TableRule, arc_key, arc_label, edge_name};
use crate::kit::pending::Pending;
use crate::model::fit;
use crate::model::flow::read_cell;
use crate::model::{self, CellModel};
use crate::tables::liberty::{InputPin, LibertyCell, TimingGroup};
use crate::tables::{self, Table};
use anyhow::{Context, Result, anyhow, bail};
use std::path::PathBuf;

// table insertion: a count per axis, far above the kit's seven
pub const MAX_INDEX_POINTS: usize = 256;

pub struct ArcTables {
    pub pin: String,
    pub sense: Sense,
    pub edge: Edge,
    pub delay: Table,
    pub transition: Table,
    pub departure: Departure,
}

// the greatest distance of the written tables from the late model, off the table's own points too
#[derive(Debug, Clone, PartialEq)]
pub struct Departure {
    pub ratio: f64,
    pub table: String,
    pub slew: f64,
    pub load: f64,
}

// log steps an interval at which a written table is compared with its model
pub const DEPARTURE_STEPS: usize = 4;

fn departure(delay: (&Table, &dyn Fn(f64, f64) -> f64), transition: (&Table, &dyn Fn(f64, f64) -> f64), edge: Edge) -> Result<Departure> {
    let bound = |value: f64| fit::bound(value);
    let d = tables::departure(delay.0, delay.1, &bound, DEPARTURE_STEPS)?;
    let t = tables::departure(transition.0, transition.1, &bound, DEPARTURE_STEPS)?;
    let (worst, table) = if t.0 > d.0 { (t, format!("{}_transition", edge_name(edge))) } else { (d, format!("cell_{}", edge_name(edge))) };
    Ok(Departure { ratio: worst.0, table, slew: worst.1, load: worst.2 })
}

// late tables of every arc and edge of a cell: the pointwise greatest over side states
pub fn cell_tables(m: &CellModel, rule: TableRule) -> Result<Vec<ArcTables>> {
    let slews: Vec<f64> = m.slews_ps.iter().map(|s| s * 1e-12).collect();
    let loads: Vec<f64> = m.loads_ff.iter().map(|c| c * 1e-15).collect();
    if !(rule.share.is_finite() && rule.share > 0.0) {
        bail!("index insertion share {} of the bound is not a positive number", rule.share);
    }
    let tolerance = move |value: f64| rule.share * fit::bound(value);
    let mut arcs: Vec<(String, Sense)> = m.arcs.iter().map(|a| (a.pin.clone(), a.sense)).collect();
    arcs.dedup();

    let mut evals = Vec::new();
    for (pin, sense) in &arcs {
        for edge in [Edge::Rise, Edge::Fall] {
            let states: Vec<model::EdgeEval> = m
                .arcs
                .iter()
                .filter(|a| &a.pin == pin && a.sense == *sense)
                .map(|a| m.edge(a, edge))
                .collect::<Result<_>>()?;
            evals.push((pin.clone(), *sense, edge, states));
        }
    }

    // late models: the pointwise greatest over side states
    let mut lates = Vec::new();
    for (_, _, _, states) in &evals {
        let delays: Vec<Box<dyn Fn(f64, f64) -> f64 + '_>> =
            states.iter().map(|e| Box::new(move |s, c| e.delay(s, c)) as Box<dyn Fn(f64, f64) -> f64>).collect();
        let transitions: Vec<Box<dyn Fn(f64, f64) -> f64 + '_>> =
            states.iter().map(|e| Box::new(move |s, c| e.transition(s, c)) as Box<dyn Fn(f64, f64) -> f64>).collect();
        lates.push((delays, transitions));
    }
    let mut late_models = Vec::new();
    for (delays, transitions) in &lates {
        late_models.push((tables::pointwise_greatest(delays)?, tables::pointwise_greatest(transitions)?));
    }

    let mut out = Vec::new();
    if rule.shared_index {
        let mut all: Vec<&dyn Fn(f64, f64) -> f64> = Vec::new();
        for (delay, transition) in &late_models {
            all.push(delay);
            all.push(transition);
        }
        let mut shared = tables::tabulate_shared(&all, &slews, &loads, &tolerance, MAX_INDEX_POINTS)
            .with_context(|| format!("tabulating {} on one index pair", m.cell))?
            .into_iter();
        for ((pin, sense, edge, _), (late_delay, late_transition)) in evals.iter().zip(&late_models) {
            let (Some(delay), Some(transition)) = (shared.next(), shared.next()) else {
                bail!("{}: shared tabulation returned too few tables", m.cell);
            };
            let departure = departure((&delay, late_delay), (&transition, late_transition), *edge)?;
            out.push(ArcTables { pin: pin.clone(), sense: *sense, edge: *edge, delay, transition, departure });
        }
        return Ok(out);
    }
    for ((pin, sense, edge, _), (late_delay, late_transition)) in evals.iter().zip(&late_models) {
        let label = arc_label(&m.cell, pin, *sense);
        let delay = tables::tabulate(late_delay, &slews, &loads, &tolerance, MAX_INDEX_POINTS)
            .with_context(|| format!("tabulating {label} cell_{}", edge_name(*edge)))?;
        let transition = tables::tabulate(late_transition, &slews, &loads, &tolerance, MAX_INDEX_POINTS)
            .with_context(|| format!("tabulating {label} {}_transition", edge_name(*edge)))?;
        let departure = departure((&delay, late_delay), (&transition, late_transition), *edge)?;
        out.push(ArcTables { pin: pin.clone(), sense: *sense, edge: *edge, delay, transition, departure });
    }
    Ok(out)
}

pub fn write_late(cfg: &Config, models: &[CellModel], pending: &Pending) -> Result<Vec<PathBuf>> {
    let corner = kit::load_corner(&cfg.pdk_root, &cfg.corner)?;
    let mut written = Vec::new();
    for m in models {
        let cell = read_cell(cfg, &m.cell)?;
        let tables = cell_tables(m, cfg.tables)?;
        let path = cfg.late_lib(&m.cell);
        if path.exists() {
            std::fs::remove_file(&path)?;
        }
        let Some(lib_cell) = liberty_cell(&cfg.corner, &cell, m, &tables, pending)? else {
            eprintln!("{}: every arc is listed in signoff/pending, so no library is written", cell.full_name);
            continue;
        };
        let text = crate::tables::liberty::write_library(&corner, &[lib_cell])?;
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, text)?;
        eprintln!("wrote {}", path.display());
        written.push(path);
    }
    Ok(written)
}

// the cell as its late library holds it, without the arc edges listed in signoff/pending; None
// when every arc edge is listed
pub fn liberty_cell(corner: &str, cell: &Cell, m: &CellModel, tables: &[ArcTables], pending: &Pending) -> Result<Option<LibertyCell>> {
    let mut timing = Vec::new();
    for arc in &cell.arcs {
        let mut group = TimingGroup {
            related_pin: arc.pin.clone(),
            timing_sense: arc.sense,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
        };
        for edge in [Edge::Rise, Edge::Fall] {
            if pending.lists_arc(corner, &m.cell, &arc.pin, arc.sense, edge) {
                eprintln!("{}: left out, listed in signoff/pending", arc_key(corner, &m.cell, &arc.pin, arc.sense, edge));
                continue;
            }
            let found = tables
                .iter()
                .find(|t| t.pin == arc.pin && t.sense == arc.sense && t.edge == edge)
                .ok_or_else(|| anyhow!("{}: no late table for {}", m.cell, arc_key(corner, &m.cell, &arc.pin, arc.sense, edge)))?;
            let (delay, transition) = (found.delay.clone(), found.transition.clone());
            match edge {
                Edge::Rise => {
                    group.cell_rise = Some(delay);
                    group.rise_transition = Some(transition);
                }
                Edge::Fall => {
                    group.cell_fall = Some(delay);
                    group.fall_transition = Some(transition);
                }
            }
        }
        if group.cell_rise.is_some() || group.cell_fall.is_some() {
            timing.push(group);
        }
    }
    if timing.is_empty() {
        return Ok(None);
    }
    let inputs = m
        .pins
        .iter()
        .map(|p| InputPin {
            name: p.pin.clone(),
            rise_capacitance: p.rise_capacitance_ff * 1e-15,
            fall_capacitance: p.fall_capacitance_ff * 1e-15,
        })
        .collect();
    Ok(Some(LibertyCell {
        name: cell.full_name.clone(),
        area_um2: cell.area_um2,
        pg_pins: cell.pg_pins.clone(),
        inputs,
        output: cell.output.clone(),
        function: cell.function.clone(),
        timing,
    }))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::{self, SideState};
    use crate::model::flow::arc_jobs;
    use crate::model::{ArcModel, PinCap};
    use std::collections::BTreeSet;

    #[test]
    fn a_listed_arc_edge_is_left_out_of_the_cell() {
        let edge = |edge: Edge| model::sample_edge(edge, 1.0, 1.0, 1.0, 1.0);
        let arc = ArcModel {
            pin: "A".into(),
            sense: Sense::Negative,
            side_state: SideState::new(),
            cin_ff: 2.0,
            vm_v: 0.8,
            drive: model::sample_drive(),
            training_runs: 7,
            edges: vec![edge(Edge::Rise), edge(Edge::Fall)],
            refinement: Default::default(),
        };
        let m = model::sample_cell("inv_2", vec![arc]);
        let cell = cells::sample_inverter("inv_2");
        let tables = cell_tables(&m, crate::kit::config::TABLE_RULE).unwrap();
        let listed = |rows: &str| Pending::parse(rows).unwrap();

        let all = liberty_cell("tt", &cell, &m, &tables, &Pending::default()).unwrap().unwrap();
        let group = &all.timing[0];
        assert_eq!((all.timing.len(), group.related_pin.as_str()), (1, "A"));
        assert!(group.cell_rise.is_some() && group.rise_transition.is_some());
        assert!(group.cell_fall.is_some() && group.fall_transition.is_some());

        let rise = listed("arc:tt/inv_2/A/negative_unate/rise left out for a test\n");
        let group = &liberty_cell("tt", &cell, &m, &tables, &rise).unwrap().unwrap().timing[0];
        assert!(group.cell_rise.is_none() && group.rise_transition.is_none());
        assert!(group.cell_fall.is_some() && group.fall_transition.is_some());
        // a row of another corner leaves nothing out
        assert!(liberty_cell("ss", &cell, &m, &tables, &rise).unwrap().unwrap().timing[0].cell_rise.is_some());

        let both = listed("arc:tt/inv_2/A/negative_unate/rise left out for a test\narc:tt/inv_2/A/negative_unate/fall left out for a test\n");
        assert!(liberty_cell("tt", &cell, &m, &tables, &both).unwrap().is_none());
        let e = liberty_cell("tt", &cell, &m, &tables[1..], &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("no late table"), "{e}");
    }

    // fast line p + g h and slow-input term e of both the delay and the transition
    fn crossing_edge(edge: Edge, p: f64, g: f64, e: f64) -> model::EdgeModel {
        let mut m = model::sample_edge(edge, g, p, g, p);
        m.transition_intercept_ps = 8.0 * p;
        m.transition_slope_ps_per_ff = 6.0 * g;
        let slow = crate::model::alpha::AlphaPower { e, c0_ff: 1.0, beta: 0.4, n: 2.0, m: 0.0 };
        m.base = model::Base::Alpha { delay: slow, transition: slow };
        m
    }

    fn crossing_state(side: &[(&str, bool)], p: f64, g: f64, e: f64) -> ArcModel {
        ArcModel {
            pin: "B1".into(),
            sense: Sense::Negative,
            side_state: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
            cin_ff: 2.0,
            vm_v: 0.8,
            drive: model::sample_drive(),
            training_runs: 7,
            edges: vec![crossing_edge(Edge::Rise, p, g, e), crossing_edge(Edge::Fall, p, g, e)],
            refinement: Default::default(),
        }
    }

    #[test]
    fn late_tables_take_the_slowest_state_at_every_entry() {
        // the first state has the largest intercept, the second the steepest load slope and the
        // third the strongest slow-input term, so each is the slowest at its own corners
        let states = [
            crossing_state(&[("A1", false), ("A2", false)], 5.0, 0.2, 1.0),
            crossing_state(&[("A1", true), ("A2", false)], 0.5, 0.6, 1.0),
            crossing_state(&[("A1", false), ("A2", true)], 0.2, 0.1, 3.0),
        ];
        // fast and light, fast and heavy, slow and light, slow and heavy
        let corners = [((10e-12, 0.5e-15), 0), ((10e-12, 260e-15), 1), ((1500e-12, 0.5e-15), 2), ((1500e-12, 260e-15), 2)];
        let orders = [[0, 1, 2], [0, 2, 1], [1, 0, 2], [1, 2, 0], [2, 0, 1], [2, 1, 0]];
        let shared = TableRule { shared_index: true, ..crate::kit::config::TABLE_RULE };
        for rule in [crate::kit::config::TABLE_RULE, shared] {
            let mut first: Option<Vec<(Table, Table)>> = None;
            for order in orders {
                let m = model::sample_cell("a21oi_1", order.iter().map(|&k| states[k].clone()).collect());
                let tables = cell_tables(&m, rule).unwrap();
                assert_eq!(tables.len(), 2, "{order:?}");
                for t in &tables {
                    let evals: Vec<model::EdgeEval> = m.arcs.iter().map(|a| m.edge(a, t.edge).unwrap()).collect();
                    let slowest = |value: &dyn Fn(&model::EdgeEval) -> f64| -> (f64, usize) {
                        let values: Vec<f64> = evals.iter().map(value).collect();
                        let top = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
                        (top, order[values.iter().position(|&v| v == top).unwrap()])
                    };
                    for (table, kind) in [(&t.delay, "delay"), (&t.transition, "transition")] {
                        let value = |e: &model::EdgeEval, s: f64, c: f64| if kind == "delay" { e.delay(s, c) } else { e.transition(s, c) };
                        let mut winners = BTreeSet::new();
                        for (i, &slew) in table.index_1.iter().enumerate() {
                            for (j, &load) in table.index_2.iter().enumerate() {
                                let (top, state) = slowest(&|e| value(e, slew, load));
                                assert_eq!(table.values[i][j], top, "{order:?} {:?} {kind} at {slew:e}, {load:e}", t.edge);
                                winners.insert(state);
                            }
                        }
                        assert_eq!(winners.len(), 3, "{order:?} {:?} {kind}: {winners:?}", t.edge);
                        for &((slew, load), state) in &corners {
                            assert_eq!(slowest(&|e| value(e, slew, load)).1, state, "{order:?} {:?} {kind} at {slew:e}, {load:e}", t.edge);
                        }
                    }
                }
                let written: Vec<(Table, Table)> = tables.iter().map(|t| (t.delay.clone(), t.transition.clone())).collect();
                match &first {
                    None => first = Some(written),
                    Some(seen) => assert_eq!(&written, seen, "{order:?}"),
                }
            }
        }
    }

    // every arc state of a kit cell on the sample edges, and pin capacitances that differ by pin
    fn kit_model(cell: &Cell) -> CellModel {
        let edge = |edge: Edge| model::sample_edge(edge, 1.0, 1.0, 1.0, 1.0);
        let arcs = arc_jobs(cell)
            .into_iter()
            .map(|job| ArcModel {
                pin: job.pin,
                sense: job.sense,
                side_state: job.side,
                cin_ff: 2.0,
                vm_v: 0.8,
                drive: model::sample_drive(),
                training_runs: 7,
                edges: vec![edge(Edge::Rise), edge(Edge::Fall)],
                refinement: Default::default(),
            })
            .collect();
        let caps = [(2.1, 1.9), (3.3, 3.5), (4.6, 4.2), (5.2, 5.6)];
        let mut m = model::sample_cell(&cell.name, arcs);
        m.pins = cell
            .inputs
            .iter()
            .zip(caps)
            .map(|(pin, (rise, fall))| PinCap { pin: pin.clone(), rise_capacitance_ff: rise, fall_capacitance_ff: fall })
            .collect();
        assert_eq!(m.pins.len(), cell.inputs.len());
        m
    }

    fn kit_library(name: &str) -> (Cell, String) {
        let root = kit::pdk_root().expect("PDK_ROOT must point at the kit");
        let cell = cells::load_cell(&root, name).unwrap();
        let m = kit_model(&cell);
        let tables = cell_tables(&m, crate::kit::config::TABLE_RULE).unwrap();
        let lib_cell = liberty_cell("tt", &cell, &m, &tables, &Pending::default()).unwrap().unwrap();
        let corner = kit::load_corner(&root, "tt").unwrap();
        (cell, crate::tables::liberty::write_library(&corner, &[lib_cell]).unwrap())
    }

    // related pin, sense and table kinds of every timing group, in written order
    fn written_groups(text: &str) -> Vec<(String, String, Vec<&'static str>)> {
        let quoted = |chunk: &str, key: &str| -> String {
            let line = chunk.lines().find(|l| l.trim_start().starts_with(key)).unwrap_or_else(|| panic!("no {key}"));
            line.split('"').nth(1).unwrap().to_string()
        };
        text.split("timing () {")
            .skip(1)
            .map(|chunk| {
                let group = &chunk[..chunk.find("\n            }").unwrap()];
                let kinds = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
                    .into_iter()
                    .filter(|kind| group.contains(&format!("{kind} (\"")))
                    .collect();
                (quoted(group, "related_pin"), quoted(group, "timing_sense"), kinds)
            })
            .collect()
    }

    #[test]
    fn mux2i_select_is_written_as_two_timing_groups() {
        let (cell, text) = kit_library("mux2i_1");
        let all = vec!["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
        let group = |pin: &str, sense: &str| (pin.to_string(), sense.to_string(), all.clone());
        assert_eq!(
            written_groups(&text),
            [
                group("A0", "negative_unate"),
                group("A1", "negative_unate"),
                group("S", "positive_unate"),
                group("S", "negative_unate"),
            ]
        );
        assert!(text.contains("function : \"(!A0&!S) | (!A1&S)\";"), "{text}");
        assert!(text.contains("\n        area : 10.0096;\n"), "{text}");

        // the reader of the validation gate keeps both groups of S
        let path = std::env::temp_dir().join(format!("evenswitch-flow-{}-mux2i_1.lib", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let edges = crate::tables::liberty_read::arc_edges(&path, &cell.full_name).unwrap();
        std::fs::remove_file(&path).unwrap();
        for sense in [Sense::Positive, Sense::Negative] {
            for edge in [Edge::Rise, Edge::Fall] {
                assert!(edges.contains(&("S".to_string(), sense, edge)), "{sense:?} {edge:?}: {edges:?}");
            }
        }
        assert_eq!(edges.len(), 8);

        // a missing table of one group of S fails the cell
        let m = kit_model(&cell);
        let mut tables = cell_tables(&m, crate::kit::config::TABLE_RULE).unwrap();
        tables.retain(|t| !(t.pin == "S" && t.sense == Sense::Positive && t.edge == Edge::Fall));
        let e = liberty_cell("tt", &cell, &m, &tables, &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("no late table for arc:tt/mux2i_1/S/positive_unate/fall"), "{e}");
    }

    #[test]
    fn input_capacitance_is_written_per_pin() {
        // in pF: the mean, then rise and fall
        let expected = [
            ("0.002", "0.0021", "0.0019"),
            ("0.0034", "0.0033", "0.0035"),
            ("0.0044", "0.0046", "0.0042"),
            ("0.0054", "0.0052", "0.0056"),
        ];
        for name in ["o22ai_2", "mux2i_1", "nor2_4", "a21oi_1"] {
            let (cell, text) = kit_library(name);
            for (pin, (mean, rise, fall)) in cell.inputs.iter().zip(expected) {
                let start = text.find(&format!("pin (\"{pin}\") {{")).unwrap_or_else(|| panic!("{name}: no pin {pin}"));
                let block = &text[start..start + text[start..].find("\n        }").unwrap()];
                let lines: Vec<&str> = block.lines().map(str::trim).collect();
                for line in [
                    "direction : \"input\";".to_string(),
                    format!("capacitance : {mean};"),
                    format!("rise_capacitance : {rise};"),
                    format!("fall_capacitance : {fall};"),
                ] {
                    assert_eq!(lines.iter().filter(|l| **l == line).count(), 1, "{name} {pin}: {line}\n{block}");
                }
            }
            assert_eq!(text.matches("direction : \"input\";").count(), cell.inputs.len(), "{name}");
        }
    }
}
