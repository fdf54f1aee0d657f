use crate::kit::cells::{Edge, Sense};
use crate::kit::config::{Config, arc_key, arc_label, edge_name};
use crate::runs::decks;
use crate::model::fit;
use crate::model::flow;
use crate::kit;
use crate::model::EdgeEval;
use crate::runs::session::{self, Point};
use crate::kit::pending::Pending;
use crate::model::points::{self, FixedCase};
use crate::checks::lattice;
use crate::tables::Table;
use crate::tables::late::{self, ArcTables};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeSet;
use std::fmt::Write as _;

// a fixed case must give the value on record to this share or 0.001 ps, so a changed deck is noticed
pub const FIXED_AGREEMENT: f64 = 1e-5;

#[derive(Debug, Clone)]
pub struct Worst {
    pub ratio: f64,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub value: f64,
    pub measured: f64,
}

impl Worst {
    pub fn describe(&self) -> String {
        let pct = 100.0 * (self.value - self.measured) / self.measured.abs();
        format!(
            "{} at {:.1} ps, {:.2} fF: {:.2} ps against ngspice {:.2} ps ({:+.1}%)",
            self.table,
            self.slew * 1e12,
            self.load * 1e15,
            self.value * 1e12,
            self.measured * 1e12,
            pct
        )
    }
}

// the written table is judged, and the model must pass as well, because a coarse table
// can pass by chance where the model misses
#[derive(Debug, Clone)]
pub struct ArcEdge {
    pub cell: String,
    pub pin: String,
    pub sense: Sense,
    pub edge: Edge,
    pub points: usize,
    pub placement: Placement,
    pub written: Worst,
    pub model: Worst,
    // each side state's model against its own runs, in the order of the model's states
    pub states: Vec<StateVerdict>,
    pub delay_table: Table,
    pub transition_table: Table,
    pub departure: late::Departure,
}

impl ArcEdge {
    pub fn passes(&self) -> bool {
        self.written.ratio <= 1.0 && self.model.ratio <= 1.0
    }

    pub fn ratio(&self) -> f64 {
        self.written.ratio.max(self.model.ratio)
    }

    // the side state whose model is worst; ties keep the first
    pub fn worst_state(&self) -> Option<&StateVerdict> {
        let mut worst: Option<&StateVerdict> = None;
        for state in &self.states {
            if worst.is_none_or(|w| state.worst.ratio > w.worst.ratio) {
                worst = Some(state);
            }
        }
        worst
    }

    pub fn describe(&self) -> String {
        let state = match self.worst_state() {
            Some(s) if self.states.len() > 1 => format!(" (side state {}, {:.2})", s.side, s.worst.ratio),
            _ => String::new(),
        };
        format!(
            "written table {:.2} times the bound in {}; model {:.2}{state} in {}; over {} unseen points",
            self.written.ratio,
            self.written.describe(),
            self.model.ratio,
            self.model.describe(),
            self.points
        )
    }
}

// one side state's model against its own runs, with the refinement it took after a miss
#[derive(Debug, Clone)]
pub struct StateVerdict {
    pub side: String,
    pub worst: Worst,
    pub rounds: usize,
    pub probes: usize,
    pub transients: usize,
}

// judged points at an index point of a written table, and those on an index line of one axis only;
// the table equals its model at a node, so nodes are counted for the report and fail nothing
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Placement {
    pub nodes: usize,
    pub on_line: usize,
}

pub fn placement(points: &[(f64, f64)], tables: &[&Table]) -> Result<Placement> {
    if points.is_empty() || tables.is_empty() {
        bail!("{} judged points on {} written tables, nothing to place", points.len(), tables.len());
    }
    for table in tables {
        table.check()?;
    }
    let on = |axis: &[f64], value: f64| axis.iter().any(|&x| points::same_value(x, value));
    let mut count = Placement::default();
    for &(s, c) in points {
        if !(s.is_finite() && c.is_finite() && s > 0.0 && c > 0.0) {
            bail!("judged point at slew {s:e}, load {c:e}");
        }
        if tables.iter().any(|t| on(&t.index_1, s) && on(&t.index_2, c)) {
            count.nodes += 1;
        } else if tables.iter().any(|t| on(&t.index_1, s) || on(&t.index_2, c)) {
            count.on_line += 1;
        }
    }
    Ok(count)
}

#[derive(Debug, Clone)]
pub struct FixedRow {
    pub case: FixedCase,
    pub written: f64,
    pub measured: f64,
    pub ratio: f64,
}

impl FixedRow {
    pub fn agrees(&self) -> bool {
        let stored = self.case.ngspice_ps * 1e-12;
        (self.measured - stored).abs() <= (FIXED_AGREEMENT * stored.abs()).max(1e-15)
    }
}

// one table at one validation point, for the per-point report
#[derive(Debug, Clone)]
pub struct PointRow {
    pub arc: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub measured: f64,
    pub written: f64,
    pub written_ratio: f64,
    pub model_ratio: f64,
}

pub struct Report {
    pub edges: Vec<ArcEdge>,
    pub fixed: Vec<FixedRow>,
    pub rows: Vec<PointRow>,
    pub fixed_elsewhere: Vec<String>,
}

// the worst of several errors; ties keep the first
pub fn worst_of(candidates: Vec<Worst>) -> Result<Worst> {
    let mut iter = candidates.into_iter();
    let mut best = iter.next().ok_or_else(|| anyhow!("no validation point to judge"))?;
    for w in iter {
        if !w.ratio.is_finite() {
            bail!("validation error at {:.1} ps, {:.2} fF is not finite", w.slew * 1e12, w.load * 1e15);
        }
        if w.ratio > best.ratio {
            best = w;
        }
    }
    if !best.ratio.is_finite() {
        bail!("validation error is not finite");
    }
    Ok(best)
}

fn delay_name(edge: Edge) -> String {
    format!("cell_{}", edge_name(edge))
}

fn transition_name(edge: Edge) -> String {
    format!("{}_transition", edge_name(edge))
}

// one side state's model against its own runs, the delay then the transition of each point
pub fn model_errors(eval: &EdgeEval, points: &[Point], edge: Edge) -> Vec<Worst> {
    let mut all = Vec::new();
    for p in points {
        let delay = (delay_name(edge), eval.delay(p.slew, p.load), p.delay(edge));
        let transition = (transition_name(edge), eval.transition(p.slew, p.load), p.transition(edge));
        for (table, value, measured) in [delay, transition] {
            all.push(Worst { ratio: fit::error_ratio(value, measured), table, slew: p.slew, load: p.load, value, measured });
        }
    }
    all
}

// the greatest over side states of one point's runs, as a late table must cover
pub fn late_point(states: &[Point]) -> Result<Point> {
    let first = *states.first().ok_or_else(|| anyhow!("a point with no side state"))?;
    let mut late = first;
    for p in &states[1..] {
        if p.slew != first.slew || p.load != first.load {
            bail!("side states measured at different points");
        }
        late.cell_rise = late.cell_rise.max(p.cell_rise);
        late.cell_fall = late.cell_fall.max(p.cell_fall);
        late.rise_transition = late.rise_transition.max(p.rise_transition);
        late.fall_transition = late.fall_transition.max(p.fall_transition);
    }
    Ok(late)
}

// the written tables, read by bilinear interpolation as OpenSTA reads them, against the late runs,
// in the order of model_errors
pub fn written_errors(tables: &ArcTables, late: &[Point]) -> Result<Vec<Worst>> {
    let mut all = Vec::new();
    for p in late {
        let delay = (delay_name(tables.edge), tables.delay.lookup(p.slew, p.load)?, p.delay(tables.edge));
        let transition = (transition_name(tables.edge), tables.transition.lookup(p.slew, p.load)?, p.transition(tables.edge));
        for (table, value, measured) in [delay, transition] {
            all.push(Worst { ratio: fit::error_ratio(value, measured), table, slew: p.slew, load: p.load, value, measured });
        }
    }
    Ok(all)
}


pub fn fixed_row(case: &FixedCase, tables: &ArcTables, late: &Point) -> Result<FixedRow> {
    let edge = case.edge();
    let (table, measured) = if case.is_delay() { (&tables.delay, late.delay(edge)) } else { (&tables.transition, late.transition(edge)) };
    let written = table.lookup(late.slew, late.load)?;
    Ok(FixedRow { case: case.clone(), written, measured, ratio: fit::error_ratio(written, measured) })
}

struct Plan {
    pin: String,
    sense: Sense,
    states: Vec<usize>,
    points: Vec<(f64, f64)>,
}

pub fn run(cfg: &Config) -> Result<Report> {
    session::check_cells(cfg)?;
    let models = flow::read_models(cfg)?;
    let ctx = session::open(cfg)?;
    let fixed_cases = points::read_fixed(&cfg.project.join(points::FIXED_CASES))?;
    let study_points = lattice::study_points(cfg)?;
    let mut edges = Vec::new();
    let mut fixed = Vec::new();
    let mut rows = Vec::new();
    let mut counts = 0usize;
    for m in &models {
        let cell = flow::read_cell(cfg, &m.cell)?;
        let slews: Vec<f64> = m.slews_ps.iter().map(|s| s * 1e-12).collect();
        let loads: Vec<f64> = m.loads_ff.iter().map(|c| c * 1e-15).collect();
        let tables = late::cell_tables(m, cfg.tables)?;
        let arcs: Vec<(String, Sense)> = m.arcs.iter().map(|a| (a.pin.clone(), a.sense)).collect();
        points::check_cases(&fixed_cases, &m.cell, &arcs)?;

        // every side state of an arc is run at the arc's points
        let mut plans: Vec<Plan> = Vec::new();
        for (k, arc) in m.arcs.iter().enumerate() {
            match plans.iter_mut().find(|p| p.pin == arc.pin && p.sense == arc.sense) {
                Some(plan) => plan.states.push(k),
                None => plans.push(Plan { pin: arc.pin.clone(), sense: arc.sense, states: vec![k], points: Vec::new() }),
            }
        }
        let mut decks_all = Vec::new();
        for plan in &mut plans {
            let label = arc_label(&m.cell, &plan.pin, plan.sense);
            let mut fit_points: Vec<(f64, f64)> = Vec::new();
            for &k in &plan.states {
                for edge in &m.arcs[k].edges {
                    for node in &edge.residual {
                        let p = (node.slew_ps * 1e-12, node.load_ff * 1e-15);
                        if !fit_points.iter().any(|&q| points::same(p, q)) {
                            fit_points.push(p);
                        }
                    }
                }
            }
            let fixed_here = points::fixed_points(&fixed_cases, &m.cell, &plan.pin, plan.sense);
            plan.points = points::validation_points(&label, &slews, &loads, &fit_points, &fixed_here)?;
            // points seeded by refinement after a miss stay in the judgement
            for &k in &plan.states {
                for &q in &m.arcs[k].refinement.seeded_ps_ff {
                    let p = points::from_stored(q);
                    if !plan.points.iter().any(|&q| points::same(p, q)) {
                        plan.points.push(p);
                    }
                }
            }
            points::check_unseen(&label, &plan.points, &fit_points)?;
            lattice::check_off_study(&m.cell, &plan.pin, plan.sense, &plan.points, &study_points)?;
            for &k in &plan.states {
                let arc = &m.arcs[k];
                for &(s, c) in &plan.points {
                    let window = decks::Window::Lines(arc.drive);
                    decks_all.push(decks::arc_deck(&ctx.templates, &cell, &ctx.corner, &arc.pin, arc.sense, &arc.side_state, s, c, &window)?);
                }
            }
        }
        counts += decks_all.len();
        let measured = ctx.run(&decks_all, &format!("{} validation", m.cell))?;
        let mut next = measured.iter();

        for plan in &plans {
            let mut by_state: Vec<Vec<Point>> = Vec::new();
            for _ in &plan.states {
                let pts: Vec<Point> = plan
                    .points
                    .iter()
                    .map(|&(s, c)| {
                        let r = next.next().ok_or_else(|| anyhow!("{}: fewer results than validation decks", m.cell))?;
                        Ok(session::derated(&ctx.corner, session::point(s, c, r)))
                    })
                    .collect::<Result<_>>()?;
                by_state.push(pts);
            }
            let late: Vec<Point> = (0..plan.points.len())
                .map(|i| late_point(&by_state.iter().map(|v| v[i]).collect::<Vec<_>>()))
                .collect::<Result<_>>()?;
            for edge in [Edge::Rise, Edge::Fall] {
                let found = tables
                    .iter()
                    .find(|t| t.pin == plan.pin && t.sense == plan.sense && t.edge == edge)
                    .ok_or_else(|| anyhow!("{}: no late table for {}", m.cell, arc_label(&m.cell, &plan.pin, plan.sense)))?;
                let label = format!("{}/{}", arc_label(&m.cell, &plan.pin, plan.sense), edge_name(edge));
                let mut model: Vec<Vec<Worst>> = Vec::new();
                for (&k, pts) in plan.states.iter().zip(&by_state) {
                    model.push(model_errors(&m.edge(&m.arcs[k], edge)?, pts, edge));
                }
                let written_all = written_errors(found, &late).with_context(|| format!("judging {label}"))?;
                for (row, w) in written_all.iter().enumerate() {
                    rows.push(PointRow {
                        arc: label.clone(),
                        table: w.table.clone(),
                        slew: w.slew,
                        load: w.load,
                        measured: w.measured,
                        written: w.value,
                        written_ratio: w.ratio,
                        model_ratio: model.iter().map(|state| state[row].ratio).fold(0.0, f64::max),
                    });
                }
                let written = worst_of(written_all)?;
                let states = plan
                    .states
                    .iter()
                    .zip(&model)
                    .map(|(&k, errors)| {
                        let arc = &m.arcs[k];
                        Ok(StateVerdict {
                            side: decks::side_label(&arc.side_state),
                            worst: worst_of(errors.clone())?,
                            rounds: arc.refinement.rounds,
                            probes: arc.refinement.probes,
                            transients: arc.training_runs,
                        })
                    })
                    .collect::<Result<Vec<_>>>()?;
                edges.push(ArcEdge {
                    cell: m.cell.clone(),
                    pin: plan.pin.clone(),
                    sense: plan.sense,
                    edge,
                    points: plan.points.len(),
                    placement: placement(&plan.points, &[&found.delay, &found.transition]).with_context(|| format!("placing {label}"))?,
                    written,
                    model: worst_of(model.into_iter().flatten().collect())?,
                    states,
                    delay_table: found.delay.clone(),
                    transition_table: found.transition.clone(),
                    departure: found.departure.clone(),
                });
                for case in fixed_cases.iter().filter(|c| c.cell == m.cell && c.pin == plan.pin && c.sense == plan.sense && c.edge() == edge) {
                    let at = late
                        .iter()
                        .find(|p| points::same((p.slew, p.load), case.point()))
                        .ok_or_else(|| anyhow!("{}: fixed case at {} ps, {} fF was not run", m.cell, case.slew_ps, case.load_ff))?;
                    fixed.push(fixed_row(case, found, at)?);
                }
            }
        }
        if next.next().is_some() {
            bail!("{}: more results than validation decks", m.cell);
        }
    }
    eprintln!("validation: {counts} direct runs at unseen points; ngspice: {}", ctx.tally());
    let built: Vec<&str> = models.iter().map(|m| m.cell.as_str()).collect();
    let fixed_elsewhere = fixed_cases
        .iter()
        .filter(|c| !built.contains(&c.cell.as_str()))
        .map(|c| format!("{} {}", arc_label(&c.cell, &c.pin, c.sense), c.table))
        .collect();
    let report = Report { edges, fixed, rows, fixed_elsewhere };
    write_report(cfg, &report)?;
    Ok(report)
}

pub fn report_text(report: &Report) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "arc and edge                               points  nodes  on a line  written/bound  model/bound  table-model/bound  worst written point")?;
    for r in &report.edges {
        writeln!(
            text,
            "{:<42} {:>6}  {:>5}  {:>9}  {:>13.2}  {:>11.2}  {:>17.2}  {}",
            format!("{}/{}", arc_label(&r.cell, &r.pin, r.sense), edge_name(r.edge)),
            r.points,
            r.placement.nodes,
            r.placement.on_line,
            r.written.ratio,
            r.model.ratio,
            r.departure.ratio,
            r.written.describe()
        )?;
    }
    writeln!(text, "nodes: judged points at an index point of the written delay or transition table, where the table is the model")?;
    writeln!(text, "on a line: judged points on an index line of one axis only")?;
    writeln!(
        text,
        "table-model: the written tables' greatest distance from the late model over {} log steps of every interval",
        late::DEPARTURE_STEPS
    )?;
    writeln!(text)?;
    writeln!(text, "arc and edge                               side state            model/bound  rounds  probes  transients  worst model point")?;
    for r in &report.edges {
        for state in &r.states {
            writeln!(
                text,
                "{:<42} {:<20} {:>12.2}  {:>6}  {:>6}  {:>10}  {}",
                format!("{}/{}", arc_label(&r.cell, &r.pin, r.sense), edge_name(r.edge)),
                state.side,
                state.worst.ratio,
                state.rounds,
                state.probes,
                state.transients,
                state.worst.describe()
            )?;
        }
    }
    writeln!(text, "each side state's model against that state's own runs at the same points")?;
    writeln!(text, "rounds and probes: refinement after a validation miss; transients: every fit run of the state, those probes included")?;
    writeln!(text)?;
    writeln!(text, "fixed case                                table             slew ps    load fF   written ps   ngspice ps   on record ps  written/bound")?;
    for f in &report.fixed {
        writeln!(
            text,
            "{:<42} {:<16} {:>8.1} {:>10.2} {:>12.4} {:>12.4} {:>14.4} {:>14.2}{}",
            arc_label(&f.case.cell, &f.case.pin, f.case.sense),
            f.case.table,
            f.case.slew_ps,
            f.case.load_ff,
            f.written * 1e12,
            f.measured * 1e12,
            f.case.ngspice_ps,
            f.ratio,
            if f.agrees() { "" } else { "  differs from the value on record" }
        )?;
    }
    if !report.fixed_elsewhere.is_empty() {
        writeln!(text, "fixed cases of cells outside this run, not run: {}", report.fixed_elsewhere.join(", "))?;
    }
    Ok(text)
}

// a written table against the judged one, to the writer's seven digits
pub fn differs(written: &Table, judged: &Table) -> Option<String> {
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs()) + 1e-18;
    let axis = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| close(*x, *y));
    if !axis(&written.index_1, &judged.index_1) {
        return Some(format!("index_1 of {} points against {}", written.index_1.len(), judged.index_1.len()));
    }
    if !axis(&written.index_2, &judged.index_2) {
        return Some(format!("index_2 of {} points against {}", written.index_2.len(), judged.index_2.len()));
    }
    for (i, (a, b)) in written.values.iter().zip(&judged.values).enumerate() {
        if !axis(a, b) {
            return Some(format!("values row {i}"));
        }
    }
    None
}

pub fn write_report(cfg: &Config, report: &Report) -> Result<()> {
    let text = report_text(report)?;
    let dir = cfg.report_dir();
    std::fs::create_dir_all(&dir)?;
    std::fs::write(dir.join("validation.txt"), &text)?;
    let mut csv = String::from("arc,table,slew_ps,load_ff,ngspice_ps,written_ps,written_ratio,model_ratio\n");
    for r in &report.rows {
        writeln!(
            csv,
            "{},{},{:.7e},{:.7e},{:.7e},{:.7e},{:.4},{:.4}",
            r.arc,
            r.table,
            r.slew * 1e12,
            r.load * 1e15,
            r.measured * 1e12,
            r.written * 1e12,
            r.written_ratio,
            r.model_ratio
        )?;
    }
    std::fs::write(dir.join("validation_points.csv"), csv)?;
    print!("{text}");
    Ok(())
}

// the accuracy gate and the pending list, in both directions, against the libraries on disk
pub fn gate(cfg: &Config, report: &Report, pending: &Pending) -> Result<()> {
    let results = &report.edges;
    let mut faults = Vec::new();
    for f in &report.fixed {
        if !f.agrees() {
            faults.push(format!(
                "fixed case {} {} at {} ps, {} fF: ngspice gave {:.6} ps, {} holds {:.6} ps",
                arc_label(&f.case.cell, &f.case.pin, f.case.sense),
                f.case.table,
                f.case.slew_ps,
                f.case.load_ff,
                f.measured * 1e12,
                points::FIXED_CASES,
                f.case.ngspice_ps
            ));
        }
    }
    let mut known = BTreeSet::new();
    for r in results {
        let key = arc_key(&cfg.corner, &r.cell, &r.pin, r.sense, r.edge);
        known.insert(key.clone());
        let listed = pending.has(&key);
        match (r.passes(), listed) {
            (false, false) => faults.push(format!("{key} misses and is not in signoff/pending: {}", r.describe())),
            (true, true) => faults.push(format!("{key} passes (written table and model {:.2} times the bound at worst) but stands in signoff/pending; remove its row", r.ratio())),
            _ => {}
        }
    }
    let cells: BTreeSet<&str> = results.iter().map(|r| r.cell.as_str()).collect();
    for row in pending.arc_rows() {
        let inside = row.key.strip_prefix("arc:").unwrap_or("");
        let mut parts = inside.split('/');
        let (corner, cell) = (parts.next().unwrap_or(""), parts.next().unwrap_or(""));
        if corner == cfg.corner && cells.contains(cell) && !known.contains(&row.key) {
            faults.push(format!("{} names no arc of {cell}", row.key));
        }
    }
    for cell in &cells {
        let path = cfg.late_lib(cell);
        let full = format!("{}{cell}", kit::CELL_PREFIX);
        let cell_row = format!("late:liberty:{full}/{}/present", cfg.corner);
        let mine: Vec<&ArcEdge> = results.iter().filter(|r| r.cell == *cell).collect();
        let all_listed = mine.iter().all(|r| pending.has(&arc_key(&cfg.corner, cell, &r.pin, r.sense, r.edge)));
        if !path.exists() {
            if !all_listed {
                faults.push(format!("{} is missing although {cell} has arcs that are not listed", path.display()));
            }
            if !pending.has(&cell_row) {
                faults.push(format!("{full} has no library and no row {cell_row}"));
            }
            continue;
        }
        if pending.has(&cell_row) {
            faults.push(format!("{full} has a library but stands in signoff/pending as {cell_row}"));
        }
        let present = crate::tables::liberty_read::arc_edges(&path, &full)?;
        let written_tables = crate::tables::liberty_read::tables(&path, &full)?;
        for r in &mine {
            for (kind, judged) in [(format!("cell_{}", edge_name(r.edge)), &r.delay_table), (format!("{}_transition", edge_name(r.edge)), &r.transition_table)] {
                let Some(found) = written_tables.iter().find(|t| t.related_pin == r.pin && t.sense == r.sense && t.kind == kind) else { continue };
                if let Some(why) = differs(&found.table, judged) {
                    faults.push(format!("{}: {kind} from {} is not the table validation judged ({why})", path.display(), r.pin));
                }
            }
        }
        for r in &mine {
            let key = arc_key(&cfg.corner, cell, &r.pin, r.sense, r.edge);
            let written = present.contains(&(r.pin.clone(), r.sense, r.edge));
            let listed = pending.has(&key);
            if written == listed {
                faults.push(format!("{key}: {} in {} and {} in signoff/pending", if written { "written" } else { "absent" }, path.display(), if listed { "listed" } else { "not listed" }));
            }
        }
    }
    if faults.is_empty() {
        Ok(())
    } else {
        bail!("validation gate failed:\n  {}", faults.join("\n  "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn worst(ratio: f64) -> Worst {
        Worst { ratio, table: "cell_rise".into(), slew: 1e-11, load: 1e-15, value: 1e-11, measured: 1e-11 }
    }

    fn state(side: &str, ratio: f64) -> StateVerdict {
        StateVerdict { side: side.into(), worst: worst(ratio), rounds: 0, probes: 0, transients: 34 }
    }

    #[test]
    fn worst_of_both_orders() {
        assert_eq!(worst_of(vec![worst(0.3), worst(1.2)]).unwrap().ratio, 1.2);
        assert_eq!(worst_of(vec![worst(1.2), worst(0.3)]).unwrap().ratio, 1.2);
    }

    #[test]
    fn worst_of_nothing_or_nan_fails() {
        assert!(worst_of(vec![]).is_err());
        assert!(worst_of(vec![worst(0.3), worst(f64::NAN)]).is_err());
        assert!(worst_of(vec![worst(f64::NAN), worst(0.3)]).is_err());
    }

    fn config(dir: &str) -> Config {
        let root = std::env::temp_dir().join(format!("evenswitch-test-{}", std::process::id())).join(dir);
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(&root).unwrap();
        Config {
            pdk_root: root.clone(),
            project: root.clone(),
            build: root.join("build"),
            corner: "tt".into(),
            cells: vec!["nand3_2".into()],
            jobs: 1,
            batch_points: 1,
            tables: crate::kit::config::TABLE_RULE,
        }
    }

    fn flat() -> Table {
        Table { index_1: vec![1e-11, 1e-9], index_2: vec![1e-15, 1e-13], values: vec![vec![1e-11, 2e-11], vec![3e-11, 4e-11]] }
    }

    fn result(ratio: f64) -> ArcEdge {
        ArcEdge {
            cell: "nand3_2".into(),
            pin: "A".into(),
            sense: Sense::Negative,
            edge: Edge::Fall,
            points: 9,
            placement: Placement::default(),
            written: worst(ratio),
            model: worst(0.5),
            states: vec![state("B=1,C=1", 0.5)],
            delay_table: flat(),
            transition_table: flat(),
            departure: late::Departure { ratio: 0.1, table: "cell_fall".into(), slew: 1e-10, load: 1e-14 },
        }
    }

    fn report(ratio: f64) -> Report {
        Report { edges: vec![result(ratio)], fixed: Vec::new(), rows: Vec::new(), fixed_elsewhere: Vec::new() }
    }

    const ROW: &str = "arc:tt/nand3_2/A/negative_unate/fall  misses by a measured margin\nlate:liberty:sky130_fd_sc_hd__nand3_2/tt/present  every arc is listed\n";

    #[test]
    fn pending_gate_unlisted_miss_fails() {
        let cfg = config("gate_unlisted");
        let e = gate(&cfg, &report(1.01), &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("misses and is not in signoff/pending"), "{e}");
    }

    #[test]
    fn a_model_miss_fails_under_a_passing_table() {
        let mut hidden = result(0.95);
        hidden.model = worst(1.04);
        assert!(!hidden.passes());
        let cfg = config("gate_model_miss");
        let report = Report { edges: vec![hidden], fixed: Vec::new(), rows: Vec::new(), fixed_elsewhere: Vec::new() };
        let e = gate(&cfg, &report, &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("misses and is not in signoff/pending"), "{e}");
        let mut shown = result(1.04);
        shown.model = worst(0.95);
        assert!(!shown.passes());
        assert!(result(1.0).passes());
    }

    #[test]
    fn pending_gate_listed_pass_fails() {
        let cfg = config("gate_listed_pass");
        let e = gate(&cfg, &report(0.99), &Pending::parse(ROW).unwrap()).unwrap_err().to_string();
        assert!(e.contains("passes (written table and model 0.99 times the bound at worst) but stands in signoff/pending"), "{e}");
    }

    #[test]
    fn pending_gate_listed_miss_without_library_passes() {
        let cfg = config("gate_listed_miss");
        gate(&cfg, &report(1.01), &Pending::parse(ROW).unwrap()).unwrap();
    }

    #[test]
    fn pending_gate_needs_the_cell_row() {
        let cfg = config("gate_cell_row");
        let only_arc = "arc:tt/nand3_2/A/negative_unate/fall  misses by a measured margin\n";
        let e = gate(&cfg, &report(1.01), &Pending::parse(only_arc).unwrap()).unwrap_err().to_string();
        assert!(e.contains("has no library and no row"), "{e}");
    }

    // the writer's made-up inverter, renamed so that the gate finds it as nand3_2 with pin A
    fn write_sample_library(cfg: &Config) -> crate::tables::liberty::LibertyCell {
        #[derive(serde::Deserialize)]
        struct Sample {
            cell: Vec<crate::tables::liberty::LibertyCell>,
        }
        let corner: crate::kit::Corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let mut cell = toml::from_str::<Sample>(include_str!("../../tests/cases/liberty/cells.toml")).unwrap().cell.remove(0);
        cell.name = "sky130_fd_sc_hd__nand3_2".into();
        let path = cfg.late_lib("nand3_2");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, crate::tables::liberty::write_library(&corner, &[cell.clone()]).unwrap()).unwrap();
        cell
    }

    #[test]
    fn pending_gate_written_and_listed_fails() {
        let cfg = config("gate_written_listed");
        write_sample_library(&cfg);
        let only_arc = "arc:tt/nand3_2/A/negative_unate/fall  misses by a measured margin\n";
        let e = gate(&cfg, &report(1.01), &Pending::parse(only_arc).unwrap()).unwrap_err().to_string();
        assert!(e.contains("written in") && e.contains("and listed in signoff/pending"), "{e}");
    }

    // a passing report that judged the sample library's own tables
    fn judged_sample(cfg: &Config) -> Report {
        let cell = write_sample_library(cfg);
        let mut passing = report(0.99);
        passing.edges[0].delay_table = cell.timing[0].cell_fall.clone().unwrap();
        passing.edges[0].transition_table = cell.timing[0].fall_transition.clone().unwrap();
        passing
    }

    #[test]
    fn pending_gate_written_and_passing_passes() {
        let cfg = config("gate_written_passing");
        gate(&cfg, &judged_sample(&cfg), &Pending::default()).unwrap();
    }

    #[test]
    fn pending_gate_written_table_not_judged_fails() {
        let cfg = config("gate_written_other");
        let mut passing = judged_sample(&cfg);
        passing.edges[0].transition_table.values[0][0] *= 1.001;
        let e = gate(&cfg, &passing, &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("fall_transition from A is not the table validation judged (values row 0)"), "{e}");
        assert!(!e.contains("cell_fall from A"), "{e}");
    }

    #[test]
    fn pending_gate_garbled_library_fails() {
        let cfg = config("gate_garbled");
        let path = cfg.late_lib("nand3_2");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "library (x) { cell (sky130_fd_sc_hd__nand3_2) { pin (Y) { timing ( {").unwrap();
        assert!(gate(&cfg, &report(0.99), &Pending::default()).is_err());
    }

    #[test]
    fn pending_gate_row_for_unknown_arc_fails() {
        let cfg = config("gate_unknown");
        let rows = format!("{ROW}arc:tt/nand3_2/Q/negative_unate/fall  names a pin the cell lacks\n");
        let e = gate(&cfg, &report(1.01), &Pending::parse(&rows).unwrap()).unwrap_err().to_string();
        assert!(e.contains("names no arc of nand3_2"), "{e}");
    }

    fn point(slew: f64, load: f64, rise: f64) -> Point {
        Point { slew, load, cell_rise: rise, cell_fall: 2e-11, rise_transition: 3e-11, fall_transition: 4e-11 }
    }

    #[test]
    fn late_point_takes_the_greatest_in_both_orders() {
        let (a, b) = (point(1e-10, 1e-14, 5e-11), point(1e-10, 1e-14, 7e-11));
        assert_eq!(late_point(&[a, b]).unwrap().cell_rise, 7e-11);
        assert_eq!(late_point(&[b, a]).unwrap().cell_rise, 7e-11);
        assert!(late_point(&[]).is_err());
        assert!(late_point(&[a, point(2e-10, 1e-14, 5e-11)]).is_err());
    }

    #[test]
    fn late_point_takes_each_measure_from_its_slowest_state() {
        // no state is the slowest in every measure
        let state = |cell_rise: f64, cell_fall: f64, rise_transition: f64, fall_transition: f64| Point {
            slew: 1e-10,
            load: 1e-14,
            cell_rise: cell_rise * 1e-12,
            cell_fall: cell_fall * 1e-12,
            rise_transition: rise_transition * 1e-12,
            fall_transition: fall_transition * 1e-12,
        };
        let states = [state(50.0, 31.0, 40.0, 22.0), state(47.0, 36.0, 38.0, 27.0), state(44.0, 33.0, 45.0, 29.0)];
        let orders = [[0, 1, 2], [0, 2, 1], [1, 0, 2], [1, 2, 0], [2, 0, 1], [2, 1, 0]];
        for order in orders {
            let late = late_point(&order.map(|k| states[k])).unwrap();
            assert_eq!(late, state(50.0, 36.0, 45.0, 29.0), "{order:?}");
        }
    }

    // corners 10, 20, 30, 60 ps on [10, 100] ps by [1, 10] fF
    fn arc_tables() -> ArcTables {
        let table = Table { index_1: vec![1e-11, 1e-10], index_2: vec![1e-15, 1e-14], values: vec![vec![1e-11, 2e-11], vec![3e-11, 6e-11]] };
        let departure = late::Departure { ratio: 0.0, table: "cell_rise".into(), slew: 1e-11, load: 1e-15 };
        ArcTables { pin: "A".into(), sense: Sense::Negative, edge: Edge::Rise, delay: table.clone(), transition: table, departure }
    }

    #[test]
    fn written_error_by_hand() {
        // x = 0.5, y = 0.25: 0.375·10 + 0.125·20 + 0.375·30 + 0.125·60 = 25 ps
        let tables = arc_tables();
        assert!((tables.delay.lookup(5.5e-11, 3.25e-15).unwrap() - 25e-12).abs() < 1e-20);
        let mut p = point(5.5e-11, 3.25e-15, 22e-12);
        p.rise_transition = 25e-12;
        // bound 2 ps at 22 ps, so 3 ps off is 1.5 times the bound
        let worst = worst_of(written_errors(&tables, &[p]).unwrap()).unwrap();
        assert!((worst.ratio - 1.5).abs() < 1e-9, "{}", worst.ratio);
        assert_eq!(worst.table, "cell_rise");
        let mut q = p;
        q.cell_rise = 25e-12;
        q.rise_transition = 29e-12;
        for order in [[p, q], [q, p]] {
            let worst = worst_of(written_errors(&tables, &order).unwrap()).unwrap();
            assert!((worst.ratio - 2.0).abs() < 1e-9, "{}", worst.ratio);
            assert_eq!(worst.table, "rise_transition");
        }
    }

    #[test]
    fn fixed_case_row_by_hand() {
        let case = crate::model::points::parse_fixed(
            "[[case]]\ncell = \"nand3_2\"\npin = \"A\"\nsense = \"negative_unate\"\ntable = \"rise_transition\"\nslew_ps = 55.0\nload_ff = 3.25\nngspice_ps = 21.0\nsource = \"a hand case\"\n",
        )
        .unwrap()
        .remove(0);
        let mut late = point(5.5e-11, 3.25e-15, 1e-11);
        late.rise_transition = 21e-12;
        let row = fixed_row(&case, &arc_tables(), &late).unwrap();
        assert!((row.written - 25e-12).abs() < 1e-20);
        assert!((row.ratio - 2.0).abs() < 1e-9, "{}", row.ratio);
        assert!(row.agrees());
        let report = Report { edges: vec![result(0.5)], fixed: vec![row.clone()], rows: Vec::new(), fixed_elsewhere: vec!["inv_8/A/negative_unate cell_fall".into()] };
        let text = report_text(&report).unwrap();
        let line = text.lines().find(|l| l.starts_with("nand3_2/A/negative_unate") && l.contains("rise_transition")).unwrap();
        for figure in ["55.0", "3.25", "25.00", "21.00", "2.00"] {
            assert!(line.contains(figure), "{line}");
        }
        assert!(text.contains("outside this run, not run: inv_8/A/negative_unate cell_fall"), "{text}");

        // the relative limit above 100 ps
        let mut large = row.clone();
        large.case.ngspice_ps = 357.6055;
        large.measured = 357.6055e-12 * (1.0 + 0.9e-5);
        assert!(large.agrees());
        large.measured = 357.6055e-12 * (1.0 + 1.1e-5);
        assert!(!large.agrees());
        large.measured = 357.6055e-12 * (1.0 - 1.1e-5);
        assert!(!large.agrees());

        let mut moved = row;
        moved.measured = 21.0009e-12;
        assert!(moved.agrees());
        moved.measured = 21.0011e-12;
        assert!(!moved.agrees());
        let cfg = config("gate_fixed");
        let report = Report { edges: Vec::new(), fixed: vec![moved], rows: Vec::new(), fixed_elsewhere: Vec::new() };
        let e = gate(&cfg, &report, &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("ngspice gave 21.001100 ps"), "{e}");
    }

    // kit grid of three points an axis, 10 to 640 ps and 1 to 64 fF, with third points at
    // 20, 40, 160 and 320 ps and at 2, 4, 16 and 32 fF
    const SLEWS: [f64; 3] = [1e-11, 8e-11, 6.4e-10];
    const LOADS: [f64; 3] = [1e-15, 8e-15, 6.4e-14];

    fn table_on(index_1: &[f64], index_2: &[f64]) -> Table {
        let values = index_1.iter().map(|&s| index_2.iter().map(|&c| 1e-11 * (1.0 + (s / 1e-11).sqrt() + c / 1e-15)).collect()).collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    #[test]
    fn a_narrow_bump_between_nodes_fails_the_gate() {
        // a node inserted at the midpoint of the first slew interval, and a bump of 6 ps at the
        // third point 20 ps, 2 fF between it and the first node
        let index_1 = [SLEWS[0], (SLEWS[0] * SLEWS[1]).sqrt(), SLEWS[1], SLEWS[2]];
        let table = table_on(&index_1, &LOADS);
        let tables = ArcTables { pin: "A".into(), sense: Sense::Negative, edge: Edge::Fall, delay: table.clone(), transition: table.clone(), departure: arc_tables().departure };
        let centre = (2e-11, 2e-15);
        assert!(index_1[0] < centre.0 && centre.0 < index_1[1]);
        let bump = |s: f64, c: f64| 6e-12 * (-((s / centre.0).ln().hypot((c / centre.1).ln()) / 0.1).powi(2)).exp();
        let measure = |at: &[(f64, f64)]| -> Vec<Point> {
            at.iter()
                .map(|&(s, c)| {
                    let value = table.lookup(s, c).unwrap();
                    let state = Point { slew: s, load: c, cell_rise: value, cell_fall: value + bump(s, c), rise_transition: value, fall_transition: value };
                    late_point(&[state]).unwrap()
                })
                .collect()
        };

        let fit = [(SLEWS[0], LOADS[0]), (SLEWS[2], LOADS[0]), (SLEWS[2], LOADS[2]), (index_1[1], LOADS[0])];
        let judged = crate::model::points::validation_points("nand3_2/A", &SLEWS, &LOADS, &fit, &[]).unwrap();
        assert!(judged.iter().any(|&p| crate::model::points::same(p, centre)));
        let written = worst_of(written_errors(&tables, &measure(&judged)).unwrap()).unwrap();
        assert!(written.ratio > 2.0, "{}", written.ratio);
        assert!(crate::model::points::same((written.slew, written.load), centre) && written.table == "cell_fall");
        let mut edge = result(0.0);
        edge.written = written;
        edge.placement = placement(&judged, &[&table]).unwrap();
        // only the third points along the four outer lines lie on an index line
        assert_eq!(edge.placement, Placement { nodes: 0, on_line: 16 });
        assert!(!edge.passes());
        let report = Report { edges: vec![edge], fixed: Vec::new(), rows: Vec::new(), fixed_elsewhere: Vec::new() };
        let e = gate(&config("gate_bump"), &report, &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("misses and is not in signoff/pending"), "{e}");

        // the 5 by 5 lattice less the fit, with the same draws, comes no nearer the bump than 0.35 in log
        let draws = &judged[32..];
        assert_eq!(draws.len(), crate::model::points::OFF_GRID_POINTS);
        let old: Vec<(f64, f64)> = crate::model::points::lattice(&SLEWS, &LOADS)
            .into_iter()
            .filter(|&p| !fit.iter().any(|&f| crate::model::points::same(f, p)))
            .chain(draws.iter().copied())
            .collect();
        assert!(old.iter().all(|&(s, c)| (s / centre.0).ln().hypot((c / centre.1).ln()) > 0.35));
        let missed = worst_of(written_errors(&tables, &measure(&old)).unwrap()).unwrap();
        assert!(missed.ratio < 0.01, "{}", missed.ratio);
    }

    #[test]
    fn judged_points_at_written_nodes_by_hand() {
        // delay: a slew node at the third point 20 ps and a load node at 4 fF; transition: a slew node at 320 ps
        let delay = table_on(&[SLEWS[0], 2e-11, SLEWS[1], SLEWS[2]], &[LOADS[0], 4e-15, LOADS[1], LOADS[2]]);
        let transition = table_on(&[SLEWS[0], SLEWS[1], 3.2e-10, SLEWS[2]], &LOADS);
        let fixed = [(3.2e-10, LOADS[1])];
        let judged = crate::model::points::validation_points("nand3_2/A", &SLEWS, &LOADS, &[], &fixed).unwrap();
        assert_eq!(judged.len(), 16 + 16 + crate::model::points::OFF_GRID_POINTS + 1);
        // inside: nodes at 20 ps, 4 fF of the delay and the fixed case at 320 ps, 8 fF of the
        // transition; on a line 20 ps at 2, 16, 32 fF, 4 fF at 40, 160 ps, 320 ps at 2, 4, 16, 32 fF;
        // between 40 and 160 ps at 2, 16, 32 fF, and the three draws
        // outer lines: nodes at 10 and 640 ps by 4 fF and at 20 and 320 ps by 1 and 64 fF, the other 10 on a line
        let want = Placement { nodes: 8, on_line: 19 };
        assert_eq!(placement(&judged, &[&delay, &transition]).unwrap(), want);
        assert_eq!(placement(&judged, &[&transition, &delay]).unwrap(), want);
        // alone, the delay also holds the fixed case on its 8 fF line, and 20 ps and 4 fF on the outer lines
        assert_eq!(placement(&judged, &[&delay]).unwrap(), Placement { nodes: 5, on_line: 19 });
        assert_eq!(placement(&judged, &[&transition]).unwrap(), Placement { nodes: 3, on_line: 18 });

        // one in a million in log is still a node, two in a million is not
        assert_eq!(placement(&[(2e-11 * (1.0 + 5e-7), 4e-15)], &[&delay]).unwrap().nodes, 1);
        assert_eq!(placement(&[(2e-11 * (1.0 + 2e-6), 4e-15)], &[&delay]).unwrap(), Placement { nodes: 0, on_line: 1 });

        // nothing to place, a garbled table or point
        assert!(placement(&[], &[&delay]).is_err());
        assert!(placement(&judged, &[]).is_err());
        let mut garbled = delay.clone();
        garbled.index_1[1] = f64::NAN;
        assert!(placement(&judged, &[&transition, &garbled]).is_err());
        assert!(placement(&[(f64::NAN, 4e-15)], &[&delay]).is_err());

        let mut shown = result(0.5);
        shown.placement = want;
        let text = report_text(&Report { edges: vec![shown], fixed: Vec::new(), rows: Vec::new(), fixed_elsewhere: Vec::new() }).unwrap();
        let line = text.lines().find(|l| l.starts_with("nand3_2/A/negative_unate/fall")).unwrap();
        let columns: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(columns[1..4], ["9", "8", "19"], "{line}");
    }

    #[test]
    fn every_side_state_gets_its_own_model_line() {
        let mut two = result(0.5);
        two.states = vec![state("A1=0,A2=0", 0.31), state("A1=1,A2=0", 0.77)];
        two.states[1].rounds = 2;
        two.states[1].probes = 6;
        two.states[1].transients = 40;
        let text = report_text(&Report { edges: vec![two], fixed: Vec::new(), rows: Vec::new(), fixed_elsewhere: Vec::new() }).unwrap();
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with("nand3_2/A/negative_unate/fall ")).collect();
        assert_eq!(lines.len(), 3, "{text}");
        assert_eq!(lines[1].split_whitespace().take(3).collect::<Vec<_>>(), ["nand3_2/A/negative_unate/fall", "A1=0,A2=0", "0.31"], "{text}");
        assert_eq!(lines[2].split_whitespace().take(3).collect::<Vec<_>>(), ["nand3_2/A/negative_unate/fall", "A1=1,A2=0", "0.77"], "{text}");
        assert_eq!(lines[2].split_whitespace().skip(3).take(3).collect::<Vec<_>>(), ["2", "6", "40"], "{text}");
        assert_eq!(lines[1].split_whitespace().skip(3).take(3).collect::<Vec<_>>(), ["0", "0", "34"], "{text}");
    }

    #[test]
    fn the_gate_names_the_worse_of_two_missing_states_in_either_order() {
        let cfg = config("gate_two_states");
        for order in [[0, 1], [1, 0]] {
            let pair = [state("A1=0,A2=0", 1.08), state("A1=1,A2=0", 1.20)];
            let mut two = result(0.9);
            two.model = worst(1.20);
            two.states = order.iter().map(|&k| pair[k].clone()).collect();
            assert_eq!(two.worst_state().unwrap().side, "A1=1,A2=0");
            let report = Report { edges: vec![two], fixed: Vec::new(), rows: Vec::new(), fixed_elsewhere: Vec::new() };
            let e = gate(&cfg, &report, &Pending::default()).unwrap_err().to_string();
            assert!(e.contains("model 1.20 (side state A1=1,A2=0, 1.20)"), "{e}");
        }
        // a state just past the bound fails, one at the bound passes
        let mut edge = result(0.9);
        edge.model = worst(1.001);
        edge.states = vec![state("A1=0,A2=0", 1.001), state("A1=1,A2=0", 0.3)];
        assert!(!edge.passes());
        edge.model = worst(1.0);
        assert!(edge.passes());
    }

    #[test]
    fn insertion_puts_no_node_at_a_judged_point() {
        // a share of 0.01 splits every interval several times
        let slews = [1e-11, 2.3e-11, 5.31e-11, 1.233e-10, 2.83e-10, 6.497e-10, 1.5e-9];
        let loads = [5e-16, 1.2e-15, 2.9e-15, 7.1e-15, 1.72e-14, 4.16e-14, 1e-13];
        let model = |s: f64, c: f64| 1e-11 * ((s / 1e-11).powf(0.7) + (c / 5e-16).sqrt() + (s * c / 5e-27).sqrt().ln().powi(2));
        let table = crate::tables::tabulate(&model, &slews, &loads, &|v: f64| crate::model::fit::bound(v) * 0.01, 256).unwrap();
        assert!(table.index_1.len() > 4 * slews.len() && table.index_2.len() > 4 * loads.len());
        let judged = crate::model::points::thirds(&slews, &loads).unwrap();
        assert_eq!(placement(&judged, &[&table]).unwrap(), Placement::default());
        let old = crate::model::points::lattice(&slews, &loads);
        assert_eq!(placement(&old, &[&table]).unwrap().nodes, 169);
    }

    #[test]
    fn written_and_judged_tables_compare_to_seven_digits() {
        let judged = arc_tables().delay;
        let mut written = judged.clone();
        written.values[1][1] *= 1.0 + 4e-7;
        assert_eq!(differs(&written, &judged), None);
        written.values[1][1] = judged.values[1][1] * (1.0 + 1.2e-6);
        assert_eq!(differs(&written, &judged), Some("values row 1".into()));
        assert_eq!(differs(&judged, &written), Some("values row 1".into()));
        let mut longer = judged.clone();
        longer.index_2.push(1e-13);
        assert!(differs(&longer, &judged).unwrap().contains("index_2"));
        assert!(differs(&judged, &longer).unwrap().contains("index_2"));
    }

}
