use crate::kit::cells::{self, Cell, Edge, Sense, SideState};
use crate::runs::decks::{self, Deck, DriveLines, EdgeLine, Measures, Window};
use crate::model::fit;
use crate::kit::{self, Corner, Grid};
use crate::model::{self, ArcModel, CellModel, PinCap, Process};
use crate::kit::config::{Config, arc_label, edge_name};
use crate::model::points;
use crate::model::refine::{self, Judged, Refined};
use crate::model::residual::Scale;
use crate::model::stop;
use crate::runs::session::{Point, Session, check_cells, derated, open, point};
use anyhow::{Context, Result, anyhow, bail};

pub const DEFAULT_CELLS: &[&str] = &["inv_8", "nand3_2", "nor2_4", "a21oi_1", "o22ai_2", "mux2i_1"];
pub const UNIT_INVERTER: &str = "inv_1";
// transients a table at most: the count of a full 7 by 7 table
pub const MAX_RUNS_PER_TABLE: usize = 49;

// the base form, probe order and stop rule of every arc, as the study chose them
pub const FORM: model::Form = model::Form::Alpha;
pub const ORDER: points::ProbeOrder = points::ProbeOrder::ColumnFarthest;
pub const STOP_RULE: stop::StopRule =
    stop::StopRule { least: 34, round: 3, margin: 1.0, cap: MAX_RUNS_PER_TABLE, test: stop::Test::Predicted };
pub const AFTER_MISS: refine::AfterMiss = refine::AfterMiss { round: STOP_RULE.round, cap: MAX_RUNS_PER_TABLE };

fn nearest_index(values: &[f64], target: f64) -> usize {
    let mut best = 0;
    for (i, v) in values.iter().enumerate() {
        if (v / target).ln().abs() < (values[best] / target).ln().abs() {
            best = i;
        }
    }
    best
}

fn pincap_of(corner: &Corner, m: &Measures) -> (f64, f64) {
    (m["charge_rise"].abs() / corner.voltage, m["charge_fall"].abs() / corner.voltage)
}

// s0: the kit slew nearest the output transition of inv_1 driving four copies of itself
pub fn process(cfg: &Config, ctx: &Session) -> Result<Process> {
    let inv = cells::load_cell(&cfg.pdk_root, UNIT_INVERTER)?;
    let grid = kit::cell_grid(&cfg.pdk_root, &ctx.corner, UNIT_INVERTER)?;
    let arc = inv.arcs.first().ok_or_else(|| anyhow!("{UNIT_INVERTER} has no arc"))?;
    let side = arc.side_states.first().cloned().unwrap_or_default();
    let mid_slew = grid.slews[grid.slews.len() / 2];
    let mid_load = grid.loads[grid.loads.len() / 2];
    let cap_deck = decks::pincap_deck(&ctx.templates, &inv, &ctx.corner, &arc.pin, arc.sense, &side, mid_slew, mid_load)?;
    let caps = ctx.run(&[cap_deck], "inv_1 pincap")?;
    let (rise_cap, fall_cap) = pincap_of(&ctx.corner, &caps[0]);
    let cin = 0.5 * (rise_cap + fall_cap);

    let mut s0_index = grid.slews.len() / 2;
    let mut fo4 = 0.0;
    let mut settled = false;
    // the nearest index moves at most a few steps; a count bounds the search
    for _ in 0..grid.slews.len() {
        let deck = decks::arc_deck(&ctx.templates, &inv, &ctx.corner, &arc.pin, arc.sense, &side, grid.slews[s0_index], 4.0 * cin, &Window::WeakDrive)?;
        let m = ctx.run(&[deck], "inv_1 fo4")?;
        let p = derated(&ctx.corner, point(grid.slews[s0_index], 4.0 * cin, &m[0]));
        fo4 = 0.5 * (p.rise_transition + p.fall_transition);
        let next = nearest_index(&grid.slews, fo4);
        if next == s0_index {
            settled = true;
            break;
        }
        s0_index = next;
    }
    if !settled {
        bail!("the reference slew of inv_1 did not settle on one kit index");
    }
    let s0 = grid.slews[s0_index];
    let training = model::training_indices(&grid.slews, &grid.loads, s0_index);
    let loads: Vec<f64> = training.iter().filter(|t| t.0 == s0_index).map(|t| grid.loads[t.1]).collect();
    let decks: Vec<Deck> = loads
        .iter()
        .map(|&c| decks::arc_deck(&ctx.templates, &inv, &ctx.corner, &arc.pin, arc.sense, &side, s0, c, &Window::WeakDrive))
        .collect::<Result<_>>()?;
    let runs = ctx.run(&decks, "inv_1 loads")?;
    let points: Vec<Point> = loads.iter().zip(&runs).map(|(&c, m)| derated(&ctx.corner, point(s0, c, m))).collect();
    let process = model::process_constants(cin, s0, &points, fo4)?;
    let path = cfg.model_dir().join("process.toml");
    std::fs::create_dir_all(cfg.model_dir())?;
    std::fs::write(&path, toml::to_string(&process)?)?;
    eprintln!(
        "process: tau {:.3} ps, p_inv {:.3}, s0 {:.2} ps (inv_1 fo4 transition {:.2} ps)",
        process.tau_ps, process.p_inv, process.s0_ps, process.fo4_transition_ps
    );
    Ok(process)
}

struct Refining {
    label: String,
    drive: DriveLines,
    vm: f64,
    cin: f64,
    points: Vec<Point>,
    reserved: Vec<(f64, f64)>,
}

pub struct Job<'a> {
    pub cell: &'a Cell,
    pub pin: String,
    pub sense: Sense,
    pub side: SideState,
}

pub fn load_cells(cfg: &Config) -> Result<Vec<(Cell, Grid)>> {
    check_cells(cfg)?;
    let dir = cfg.build.join("cells");
    std::fs::create_dir_all(&dir)?;
    let corner = kit::load_corner(&cfg.pdk_root, &cfg.corner)?;
    cfg.cells
        .iter()
        .map(|name| {
            let cell = cells::load_cell(&cfg.pdk_root, name)?;
            std::fs::write(dir.join(format!("{name}.toml")), toml::to_string(&cell)?)?;
            let grid = kit::cell_grid(&cfg.pdk_root, &corner, name)?;
            Ok((cell, grid))
        })
        .collect()
}

pub fn arc_jobs(cell: &Cell) -> Vec<Job<'_>> {
    cell.arcs
        .iter()
        .flat_map(|a| a.side_states.iter().map(move |s| Job { cell, pin: a.pin.clone(), sense: a.sense, side: s.clone() }))
        .collect()
}

// pin capacitance of each input, at its first arc's first side state, and V_M of every arc state
pub fn basics(ctx: &Session, cell: &Cell, grid: &Grid, jobs: &[Job]) -> Result<(Vec<PinCap>, Vec<f64>)> {
    let mid_slew = grid.slews[grid.slews.len() / 2];
    let mid_load = grid.loads[grid.loads.len() / 2];
    let mut all = Vec::new();
    for input in &cell.inputs {
        let arc = cell
            .arcs
            .iter()
            .find(|a| &a.pin == input)
            .ok_or_else(|| anyhow!("{}: input {input} has no arc", cell.name))?;
        all.push(decks::pincap_deck(&ctx.templates, cell, &ctx.corner, input, arc.sense, &arc.side_states[0], mid_slew, mid_load)?);
    }
    for job in jobs {
        all.push(decks::vm_deck(&ctx.templates, cell, &ctx.corner, &job.pin, job.sense, &job.side)?);
    }
    let results = ctx.run(&all, &format!("{} pin capacitance and V_M", cell.name))?;
    let (caps, vms) = results.split_at(cell.inputs.len());
    let pins = cell
        .inputs
        .iter()
        .zip(caps)
        .map(|(input, m)| {
            let (rise, fall) = pincap_of(&ctx.corner, m);
            PinCap { pin: input.clone(), rise_capacitance_ff: rise * 1e15, fall_capacitance_ff: fall * 1e15 }
        })
        .collect();
    Ok((pins, vms.iter().map(|m| m["vm"]).collect()))
}

// mean of the rising and falling pin capacitance, in farads
pub fn arc_cin(pins: &[PinCap], pin: &str) -> Result<f64> {
    let cap = pins.iter().find(|p| p.pin == pin).ok_or_else(|| anyhow!("no pin capacitance for {pin}"))?;
    Ok(0.5 * (cap.rise_capacitance_ff + cap.fall_capacitance_ff) * 1e-15)
}

pub fn s0_index(cell: &str, grid: &Grid, s0: f64) -> Result<usize> {
    grid.slews
        .iter()
        .position(|s| (s - s0).abs() <= 1e-6 * s0)
        .ok_or_else(|| anyhow!("{cell}: s0 {:.4} ps is not on its slew index", s0 * 1e12))
}

// the s0 lines of both output edges through an arc state's points at s0
pub fn drive_lines(at_s0: &[Point]) -> Result<DriveLines> {
    let loads: Vec<f64> = at_s0.iter().map(|p| p.load * 1e15).collect();
    let line = |edge: Edge| -> Result<EdgeLine> {
        let delays: Vec<f64> = at_s0.iter().map(|p| p.delay(edge) * 1e12).collect();
        let transitions: Vec<f64> = at_s0.iter().map(|p| p.transition(edge) * 1e12).collect();
        let (delay_slope_ps_per_ff, delay_intercept_ps) = fit::line_fit(&loads, &delays)?;
        let (transition_slope_ps_per_ff, transition_intercept_ps) = fit::line_fit(&loads, &transitions)?;
        Ok(EdgeLine { delay_intercept_ps, delay_slope_ps_per_ff, transition_intercept_ps, transition_slope_ps_per_ff })
    };
    Ok(DriveLines { rise: line(Edge::Rise)?, fall: line(Edge::Fall)? })
}

// the initial set of every arc state: its s0 loads under the weak-drive window first, then the
// other points under the window of the s0 lines they give; points come back in training order
pub fn training_runs(
    ctx: &Session,
    cell: &Cell,
    grid: &Grid,
    jobs: &[Job],
    training: &[(usize, usize)],
    s0_index: usize,
) -> Result<Vec<(Vec<Point>, DriveLines)>> {
    let (at_s0, rest): (Vec<(usize, usize)>, Vec<(usize, usize)>) = training.iter().partition(|t| t.0 == s0_index);
    let run = |set: &[(usize, usize)], windows: &[Window], what: &str| -> Result<Vec<Vec<Point>>> {
        let mut all = Vec::new();
        for (job, window) in jobs.iter().zip(windows) {
            for &(i, j) in set {
                all.push(decks::arc_deck(&ctx.templates, cell, &ctx.corner, &job.pin, job.sense, &job.side, grid.slews[i], grid.loads[j], window)?);
            }
        }
        let results = ctx.run(&all, &format!("{} {what}", cell.name))?;
        let mut next = results.iter();
        Ok(jobs
            .iter()
            .map(|_| set.iter().map(|&(i, j)| derated(&ctx.corner, point(grid.slews[i], grid.loads[j], next.next().unwrap()))).collect())
            .collect())
    };
    let weak = vec![Window::WeakDrive; jobs.len()];
    let first = run(&at_s0, &weak, "training at s0")?;
    let lines: Vec<DriveLines> = jobs
        .iter()
        .zip(&first)
        .map(|(job, pts)| {
            drive_lines(pts).with_context(|| format!("{} {} {}: s0 lines", cell.name, job.pin, decks::side_label(&job.side)))
        })
        .collect::<Result<_>>()?;
    let windows: Vec<Window> = lines.iter().map(|l| Window::Lines(*l)).collect();
    let second = run(&rest, &windows, "training")?;
    Ok(first
        .into_iter()
        .zip(second)
        .zip(lines)
        .map(|((a, b), lines)| {
            let mut pts: Vec<Point> = Vec::with_capacity(training.len());
            let (mut a, mut b) = (a.into_iter(), b.into_iter());
            for t in training {
                pts.push(if t.0 == s0_index { a.next().unwrap() } else { b.next().unwrap() });
            }
            (pts, lines)
        })
        .collect())
}

pub fn characterise(cfg: &Config) -> Result<Vec<CellModel>> {
    // every cell is loaded before the first run, so a cell without arcs or kit tables fails early
    let cells = load_cells(cfg)?;
    let ctx = open(cfg)?;
    let process = process(cfg, &ctx)?;
    let s0 = process.s0_ps * 1e-12;
    let tau = process.tau_ps * 1e-12;
    let fixed_cases = points::read_fixed(&cfg.project.join(points::FIXED_CASES))?;
    let mut models = Vec::new();
    for (cell, grid) in &cells {
        let s0_index = s0_index(&cell.name, grid, s0)?;
        let training = model::training_indices(&grid.slews, &grid.loads, s0_index);
        let jobs = arc_jobs(cell);
        let (pins, vms) = basics(&ctx, cell, grid, &jobs)?;
        let points = training_runs(&ctx, cell, grid, &jobs, &training, s0_index)?;
        let mut states = Vec::new();
        for ((job, &vm), (points, drive)) in jobs.iter().zip(&vms).zip(points) {
            let cin = arc_cin(&pins, &job.pin)?;
            let label = format!("{}/{}", arc_label(&cell.name, &job.pin, job.sense), decks::side_label(&job.side));
            let fixed = points::fixed_points(&fixed_cases, &cell.name, &job.pin, job.sense);
            let reserved = points::reserved(&grid.slews, &grid.loads, &training, &fixed);
            states.push(Refining { label, drive, vm, cin, points, reserved });
        }
        let slew_axis = (grid.slews[0], grid.slews[grid.slews.len() - 1]);
        let load_axis = (grid.loads[0], grid.loads[grid.loads.len() - 1]);
        let fit_state = |job: &Job, st: &Refining, pts: &[Point]| -> Result<Vec<model::EdgeModel>> {
            [Edge::Rise, Edge::Fall]
                .into_iter()
                .map(|edge| {
                    model::fit_edge(edge, job.sense, tau, st.cin, s0, st.vm, &ctx.corner, pts, training.len(), (slew_axis, load_axis), FORM, &Scale::ALL)
                        .with_context(|| format!("fitting {} {}", st.label, edge_name(edge)))
                })
                .collect()
        };

        // probes in rounds, each predicted by the fit before its run
        let mut refining: Vec<stop::State> = states.iter().map(|st| stop::State::new(st.points.clone(), st.reserved.clone())).collect();
        let predict = |k: usize, pts: &[Point]| -> Result<stop::Predictor> {
            let edges = fit_state(&jobs[k], &states[k], pts)?;
            let axes = (slew_axis, load_axis);
            let rise = model::EdgeEval::new(tau, states[k].cin, edges[0].clone(), axes.0, axes.1)?;
            let fall = model::EdgeEval::new(tau, states[k].cin, edges[1].clone(), axes.0, axes.1)?;
            Ok(stop::both_edges(rise, fall))
        };
        let left_out = |k: usize, pts: &[Point]| -> Result<f64> { stop::leave_one_out(pts, training.len(), &|rest| predict(k, rest)) };
        let run_states = |requests: &[(usize, f64, f64)], what: &str| -> Result<Vec<Point>> {
            let decks: Vec<Deck> = requests
                .iter()
                .map(|&(k, slew, load)| {
                    let job = &jobs[k];
                    let window = Window::Lines(states[k].drive);
                    decks::arc_deck(&ctx.templates, cell, &ctx.corner, &job.pin, job.sense, &job.side, slew, load, &window)
                })
                .collect::<Result<_>>()?;
            let measured = ctx.run(&decks, &format!("{} {what}", cell.name))?;
            Ok(requests.iter().zip(&measured).map(|(&(_, slew, load), m)| derated(&ctx.corner, point(slew, load, m))).collect())
        };
        let mut round = 0;
        let mut measure = |probes: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
            round += 1;
            run_states(probes, &format!("probes, round {round}"))
        };
        STOP_RULE.refine(ORDER, &grid.slews, &grid.loads, &mut refining, &predict, &left_out, &mut measure)?;

        // every state at its arc's validation points, and a state whose model misses there refined again;
        // the grid is taken as the model file gives it back, so validation later runs the same decks
        let slews: Vec<f64> = grid.slews.iter().map(|s| s * 1e12 * 1e-12).collect();
        let loads: Vec<f64> = grid.loads.iter().map(|c| c * 1e15 * 1e-15).collect();
        let mut judged: Vec<Judged> = Vec::new();
        for (k, job) in jobs.iter().enumerate() {
            if let Some(arc) = judged.iter_mut().find(|a| jobs[a.states[0]].pin == job.pin && jobs[a.states[0]].sense == job.sense) {
                arc.states.push(k);
                continue;
            }
            judged.push(Judged { label: arc_label(&cell.name, &job.pin, job.sense), states: vec![k], points: Vec::new(), runs: Vec::new(), seeded: 0 });
        }
        let mut requests = Vec::new();
        for arc in &mut judged {
            let first = &jobs[arc.states[0]];
            let mut fit_points: Vec<(f64, f64)> = Vec::new();
            for &k in &arc.states {
                for p in &refining[k].points {
                    if !fit_points.iter().any(|&q| points::same((p.slew, p.load), q)) {
                        fit_points.push((p.slew, p.load));
                    }
                }
            }
            let fixed = points::fixed_points(&fixed_cases, &cell.name, &first.pin, first.sense);
            arc.points = points::validation_points(&arc.label, &slews, &loads, &fit_points, &fixed)?;
            for &k in &arc.states {
                requests.extend(arc.points.iter().map(|&(s, c)| (k, s, c)));
            }
        }
        let mut measured = run_states(&requests, "validation")?.into_iter();
        for arc in &mut judged {
            arc.runs = arc.states.iter().map(|_| measured.by_ref().take(arc.points.len()).collect()).collect();
        }
        let mut after: Vec<Refined> = jobs
            .iter()
            .zip(&refining)
            .map(|(job, st)| Refined::new(st.points.clone(), points::fixed_points(&fixed_cases, &cell.name, &job.pin, job.sense)))
            .collect();
        let mut judges: Vec<stop::Predictor> = after.iter().enumerate().map(|(k, st)| predict(k, &st.points)).collect::<Result<_>>()?;
        let mut again = 0;
        let mut measure_again = |requests: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
            again += 1;
            run_states(requests, &format!("refinement after a validation miss, round {again}"))
        };
        refine::refine(AFTER_MISS, &slews, &loads, &mut judged, &mut after, &mut judges, &predict, &mut measure_again)?;
        for (state, st) in states.iter().zip(&after) {
            if st.rounds > 0 || st.misses() {
                eprintln!(
                    "{}: model {:.2} of the bound at {:.1} ps, {:.2} fF, refined after that validation miss in {} rounds, {} probes, {} transients, model {:.2} of the bound at {:.1} ps, {:.2} fF{}",
                    state.label,
                    st.first,
                    st.first_at.0 * 1e12,
                    st.first_at.1 * 1e15,
                    st.rounds,
                    st.probes,
                    st.points.len(),
                    st.worst,
                    st.at.0 * 1e12,
                    st.at.1 * 1e15,
                    if st.misses() { ", still beyond it at the cap" } else { "" }
                );
            }
        }

        let mut arcs = Vec::new();
        for (k, ((job, st), refined)) in jobs.iter().zip(&states).zip(&after).enumerate() {
            let arc = judged.iter().find(|a| a.states.contains(&k)).ok_or_else(|| anyhow!("{}: state {k} has no arc", cell.name))?;
            let seeded_ps_ff = arc.points[arc.points.len() - arc.seeded..].iter().map(|&p| points::stored(p)).collect();
            arcs.push(ArcModel {
                pin: job.pin.clone(),
                sense: job.sense,
                side_state: job.side.clone(),
                cin_ff: st.cin * 1e15,
                vm_v: st.vm,
                drive: st.drive,
                training_runs: refined.points.len(),
                edges: fit_state(job, st, &refined.points)?,
                refinement: model::Refinement { rounds: refined.rounds, probes: refined.probes, seeded_ps_ff },
            });
        }
        let model = CellModel {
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
        model.write(&cfg.model_dir().join(format!("{}.toml", cell.name)))?;
        models.push(model);
    }
    print_counts(&models);
    eprintln!("ngspice: {}", ctx.tally());
    Ok(models)
}

// transients behind one late table: the training and probe runs of each side state it covers
#[derive(Debug, Clone, PartialEq)]
pub struct TableCount {
    pub table: String,
    pub states: Vec<(String, usize)>,
    pub forms: String,
}

impl TableCount {
    pub fn runs(&self) -> usize {
        self.states.iter().map(|s| s.1).sum()
    }

    // each state's count, then their sum against 49 a state
    pub fn text(&self) -> String {
        let full = MAX_RUNS_PER_TABLE * self.states.len();
        if let [(_, runs)] = self.states.as_slice() {
            return format!("{runs} of {full}");
        }
        let each: Vec<String> = self.states.iter().map(|(side, runs)| format!("{runs} ({side})")).collect();
        format!("{} = {} of {full}", each.join(", "), self.runs())
    }
}

pub fn table_counts(models: &[CellModel]) -> Vec<TableCount> {
    let mut counts = Vec::new();
    for m in models {
        let mut arcs: Vec<(String, Sense)> = m.arcs.iter().map(|a| (a.pin.clone(), a.sense)).collect();
        arcs.dedup();
        for (pin, sense) in arcs {
            let states: Vec<&ArcModel> = m.arcs.iter().filter(|a| a.pin == pin && a.sense == sense).collect();
            let runs: Vec<(String, usize)> = states.iter().map(|a| (decks::side_label(&a.side_state), a.training_runs)).collect();
            for edge in [Edge::Rise, Edge::Fall] {
                let mut forms: Vec<&str> =
                    states.iter().flat_map(|a| a.edges.iter().filter(|e| e.edge == edge).map(|e| e.base.form().name())).collect();
                forms.dedup();
                let forms = forms.join(", ");
                let label = arc_label(&m.cell, &pin, sense);
                for table in [format!("cell_{}", edge_name(edge)), format!("{}_transition", edge_name(edge))] {
                    counts.push(TableCount { table: format!("{label}/{table}"), states: runs.clone(), forms: forms.clone() });
                }
            }
        }
    }
    counts
}

fn spread(mut values: Vec<usize>) -> Option<(usize, usize, usize)> {
    values.sort();
    let (least, worst) = (*values.first()?, *values.last()?);
    Some((values[values.len() / 2], least, worst))
}

pub fn counts_text(models: &[CellModel]) -> String {
    let counts = table_counts(models);
    let mut text = String::from(
        "simulations per table (training and probe transients of each side state, against 49 a state; one pincap and one DC sweep per arc and side state besides), and the base form\n",
    );
    for c in &counts {
        text.push_str(&format!("  {:<48} {:<12} {}\n", c.table, c.forms, c.text()));
    }
    let states: Vec<usize> = models.iter().flat_map(|m| m.arcs.iter().map(|a| a.training_runs)).collect();
    if let Some((median, least, worst)) = spread(states) {
        text.push_str(&format!("  a side state: median {median}, least {least}, worst {worst}, against 49\n"));
    }
    if let Some((median, least, worst)) = spread(counts.iter().map(TableCount::runs).collect()) {
        text.push_str(&format!("  a table: median {median}, least {least}, worst {worst}, against 49 a side state\n"));
    }
    text
}

pub fn print_counts(models: &[CellModel]) {
    print!("{}", counts_text(models));
}

pub fn read_models(cfg: &Config) -> Result<Vec<CellModel>> {
    cfg.cells
        .iter()
        .map(|c| CellModel::read(&cfg.model_dir().join(format!("{c}.toml"))))
        .collect()
}

pub fn read_cell(cfg: &Config, name: &str) -> Result<Cell> {
    let path = cfg.build.join("cells").join(format!("{name}.toml"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).map_err(|e| anyhow!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn counted_cell(runs: [usize; 4], a1_last: bool) -> CellModel {
        let edge = |edge: Edge| model::sample_edge(edge, 1.0, 1.0, 1.0, 1.0);
        let state = |pin: &str, side: &[(&str, bool)], runs: usize| ArcModel {
            pin: pin.into(),
            sense: Sense::Negative,
            side_state: side.iter().map(|(p, v)| (p.to_string(), *v)).collect(),
            cin_ff: 2.0,
            vm_v: 0.8,
            drive: model::sample_drive(),
            training_runs: runs,
            edges: vec![edge(Edge::Rise), edge(Edge::Fall)],
            refinement: Default::default(),
        };
        let mut arcs = vec![
            state("A1", &[("A2", true), ("B1", false)], runs[0]),
            state("B1", &[("A1", false), ("A2", false)], runs[1]),
            state("B1", &[("A1", true), ("A2", false)], runs[2]),
            state("B1", &[("A1", false), ("A2", true)], runs[3]),
        ];
        if a1_last {
            arcs.rotate_left(1);
        }
        model::sample_cell("a21oi_1", arcs)
    }

    #[test]
    fn counts_of_a_three_state_arc() {
        let counts = table_counts(&[counted_cell([24, 22, 25, 28], false)]);
        assert_eq!(counts.len(), 8);
        for c in &counts[..4] {
            assert_eq!((c.runs(), c.text().as_str(), c.forms.as_str()), (24, "24 of 49", "alpha power"), "{}", c.table);
        }
        for c in &counts[4..] {
            assert_eq!(c.runs(), 75, "{}", c.table);
            assert_eq!(c.text(), "22 (A1=0,A2=0), 25 (A1=1,A2=0), 28 (A1=0,A2=1) = 75 of 147", "{}", c.table);
        }
        let tables: Vec<&str> = counts[4..].iter().map(|c| c.table.as_str()).collect();
        assert_eq!(
            tables,
            [
                "a21oi_1/B1/negative_unate/cell_rise",
                "a21oi_1/B1/negative_unate/rise_transition",
                "a21oi_1/B1/negative_unate/cell_fall",
                "a21oi_1/B1/negative_unate/fall_transition",
            ]
        );
    }

    #[test]
    fn count_spreads_in_both_orders() {
        // states of 22, 24, 25 and 28 transients, tables of 24 and 75 four times each
        for (runs, a1_last) in [([24, 22, 25, 28], false), ([24, 28, 25, 22], true)] {
            let text = counts_text(&[counted_cell(runs, a1_last)]);
            let lines: Vec<&str> = text.lines().collect();
            assert_eq!(lines.len(), 11, "{text}");
            assert_eq!(lines[9], "  a side state: median 25, least 22, worst 28, against 49");
            assert_eq!(lines[10], "  a table: median 75, least 24, worst 75, against 49 a side state");
            let b1 = if a1_last { 1 } else { 5 };
            assert!(lines[b1].starts_with("  a21oi_1/B1/negative_unate/cell_rise ") && lines[b1].ends_with(" = 75 of 147"), "{text}");
            assert!(lines[b1].contains(" alpha power "), "{text}");
        }
        assert_eq!(spread(Vec::new()), None);
        let text = counts_text(&[]);
        assert_eq!(text.lines().count(), 1, "{text}");
    }

    #[test]
    fn drive_lines_by_hand() {
        // rise: delay 10 + 2 C, transition 5 + 3 C; fall: delay 20 + 1 C, transition 8 + 0.5 C (ps, fF)
        let at = |c: f64| Point {
            slew: 53e-12,
            load: c * 1e-15,
            cell_rise: (10.0 + 2.0 * c) * 1e-12,
            cell_fall: (20.0 + c) * 1e-12,
            rise_transition: (5.0 + 3.0 * c) * 1e-12,
            fall_transition: (8.0 + 0.5 * c) * 1e-12,
        };
        let lines = drive_lines(&[at(0.5), at(11.4), at(260.0)]).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
        assert!(close(lines.rise.delay_intercept_ps, 10.0) && close(lines.rise.delay_slope_ps_per_ff, 2.0));
        assert!(close(lines.rise.transition_intercept_ps, 5.0) && close(lines.rise.transition_slope_ps_per_ff, 3.0));
        assert!(close(lines.fall.delay_intercept_ps, 20.0) && close(lines.fall.delay_slope_ps_per_ff, 1.0));
        assert!(close(lines.fall.transition_intercept_ps, 8.0) && close(lines.fall.transition_slope_ps_per_ff, 0.5));

        // one load, a value that is not a number, or no point at all
        assert!(drive_lines(&[at(4.0), at(4.0), at(4.0)]).is_err());
        let mut garbled = at(11.4);
        garbled.fall_transition = f64::NAN;
        assert!(drive_lines(&[at(0.5), garbled, at(260.0)]).is_err());
        assert!(drive_lines(&[]).is_err());
    }

    #[test]
    fn s0_must_be_a_slew_of_the_grid() {
        let grid = Grid { slews: vec![10e-12, 53.1329e-12, 122.5e-12], loads: vec![0.5e-15, 1.8e-15] };
        assert_eq!(s0_index("inv_8", &grid, 53.1329e-12).unwrap(), 1);
        assert_eq!(s0_index("inv_8", &grid, 53.1329e-12 * (1.0 + 0.9e-6)).unwrap(), 1);
        let e = s0_index("inv_8", &grid, 53.1329e-12 * (1.0 + 1.1e-6)).unwrap_err().to_string();
        assert!(e.contains("inv_8: s0 53.1330 ps is not on its slew index"), "{e}");
        assert!(s0_index("inv_8", &grid, f64::NAN).is_err());
    }

    #[test]
    fn nearest_index_both_orders() {
        assert_eq!(nearest_index(&[10.0, 50.0], 40.0), 1);
        assert_eq!(nearest_index(&[50.0, 10.0], 40.0), 0);
        assert_eq!(nearest_index(&[10.0, 50.0], 12.0), 0);
        assert_eq!(nearest_index(&[50.0, 10.0], 12.0), 1);
    }
}
