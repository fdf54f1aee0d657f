use crate::cells::{self, Cell, Edge, Sense, SideState};
use crate::decks::{self, Deck, DriveLines, EdgeLine, Templates, Window};
use crate::fit;
use crate::kit::{self, Corner, Grid};
use crate::liberty::{InputPin, LibertyCell, TimingGroup};
use crate::model::{self, ArcModel, CellModel, PinCap, Point, Process};
use crate::config::{Config, TableRule, arc_key, arc_label, edge_name};
use crate::pending::Pending;
use crate::points;
use crate::residual::Scale;
use crate::stop;
use crate::runs::{Measures, Runner};
use crate::tables::{self, Table};
use anyhow::{Context, Result, anyhow, bail};
use std::path::PathBuf;

pub const DEFAULT_CELLS: &[&str] = &["inv_8", "nand3_2", "nor2_4", "a21oi_1", "o22ai_2", "mux2i_1"];
pub const UNIT_INVERTER: &str = "inv_1";
// table insertion: a count per axis, far above the kit's seven
pub const MAX_INDEX_POINTS: usize = 256;
// transients a table at most: the count of a full 7 by 7 table
pub const MAX_RUNS_PER_TABLE: usize = 49;

// the base form, probe order and stop rule of every arc, as the study chose them
pub const FORM: model::Form = model::Form::Alpha;
pub const ORDER: points::ProbeOrder = points::ProbeOrder::ColumnFarthest;
pub const STOP_RULE: stop::StopRule =
    stop::StopRule { least: 34, round: 3, margin: 1.0, cap: MAX_RUNS_PER_TABLE, test: stop::Test::Predicted };

pub struct Session {
    pub corner: Corner,
    pub templates: Templates,
    pub runner: Runner,
}

impl Session {
    pub fn tally(&self) -> String {
        let simulated = *self.runner.simulated.lock().unwrap();
        let points = *self.runner.time_points.lock().unwrap();
        let transients = *self.runner.transients.lock().unwrap();
        format!(
            "{simulated} runs in {} processes, {} from cache, {} points at the step of their own edge, {:.1} core seconds, {:.0} time points a transient",
            self.runner.processes.lock().unwrap(),
            self.runner.cached.lock().unwrap(),
            self.runner.restepped.lock().unwrap(),
            self.runner.core_seconds.lock().unwrap(),
            points / transients.max(1) as f64
        )
    }

    // a point whose output edge is too sharp for its deck's step is run again at a step of its
    // own edge, and that run must then hold the rule as well
    pub fn run(&self, decks: &[Deck], label: &str) -> Result<Vec<Measures>> {
        let mut measured = self.runner.run_all(&self.templates, decks, label)?;
        let mut again = Vec::new();
        let mut which = Vec::new();
        for (k, (deck, m)) in decks.iter().zip(&measured).enumerate() {
            if let Some(step) = decks::edge_step(deck, m)? {
                again.push(self.templates.restep(deck, step)?);
                which.push(k);
            }
        }
        if again.is_empty() {
            return Ok(measured);
        }
        let finer = self.runner.run_all(&self.templates, &again, &format!("{label} at the step of their own edge"))?;
        for ((k, deck), m) in which.into_iter().zip(&again).zip(finer) {
            if decks::edge_step(deck, &m)?.is_some() {
                bail!("deck '{}': its output edge still spans fewer than {} steps", deck.title, decks::EDGE_STEPS);
            }
            measured[k] = m;
        }
        *self.runner.restepped.lock().unwrap() += again.len();
        Ok(measured)
    }
}

// the cells of a run, before any ngspice process starts: short names, each once, each a
// subcircuit of the kit netlist
pub fn check_cells(cfg: &Config) -> Result<()> {
    if cfg.cells.is_empty() {
        bail!("no cell is named");
    }
    for (k, name) in cfg.cells.iter().enumerate() {
        if kit::short_cell_name(name)? != *name {
            bail!("cell {name} must be given without the prefix {}", kit::CELL_PREFIX);
        }
        if cfg.cells[..k].contains(name) {
            bail!("cell {name} is named twice");
        }
    }
    cells::check_known(&cfg.pdk_root, &cfg.cells)
}

pub fn open(cfg: &Config) -> Result<Session> {
    check_cells(cfg)?;
    let corner = kit::load_corner(&cfg.pdk_root, &cfg.corner)?;
    let templates = Templates::load(&cfg.project.join("templates"))?;
    let runner = Runner::new(&cfg.build, cfg.jobs, cfg.batch_points)?;
    let dir = cfg.build.join("kit");
    std::fs::create_dir_all(&dir)?;
    std::fs::write(dir.join(format!("{}.toml", cfg.corner)), toml::to_string(&corner)?)?;
    Ok(Session { corner, templates, runner })
}

pub fn point(slew: f64, load: f64, m: &Measures) -> Point {
    Point {
        slew,
        load,
        cell_rise: m["cell_rise"],
        cell_fall: m["cell_fall"],
        rise_transition: m["rise_transition"],
        fall_transition: m["fall_transition"],
    }
}

// Liberty's transition is the threshold time over slew_derate_from_library
pub fn derated(corner: &Corner, mut p: Point) -> Point {
    p.rise_transition /= corner.thresholds.slew_derate;
    p.fall_transition /= corner.thresholds.slew_derate;
    p
}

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
        let mut round = 0;
        let mut measure = |probes: &[(usize, f64, f64)]| -> Result<Vec<Point>> {
            round += 1;
            let decks: Vec<Deck> = probes
                .iter()
                .map(|&(k, slew, load)| {
                    let job = &jobs[k];
                    let window = Window::Lines(states[k].drive);
                    decks::arc_deck(&ctx.templates, cell, &ctx.corner, &job.pin, job.sense, &job.side, slew, load, &window)
                })
                .collect::<Result<_>>()?;
            let measured = ctx.run(&decks, &format!("{} probes, round {round}", cell.name))?;
            Ok(probes.iter().zip(&measured).map(|(&(_, slew, load), m)| derated(&ctx.corner, point(slew, load, m))).collect())
        };
        STOP_RULE.refine(ORDER, &grid.slews, &grid.loads, &mut refining, &predict, &left_out, &mut measure)?;

        let mut arcs = Vec::new();
        for ((job, st), refined) in jobs.iter().zip(&states).zip(&refining) {
            arcs.push(ArcModel {
                pin: job.pin.clone(),
                sense: job.sense,
                side_state: job.side.clone(),
                cin_ff: st.cin * 1e15,
                vm_v: st.vm,
                drive: st.drive,
                training_runs: refined.points.len(),
                edges: fit_state(job, st, &refined.points)?,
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
        let text = crate::liberty::write_library(&corner, &[lib_cell])?;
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
    use std::collections::BTreeSet;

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

    fn config(folder: &str, cells: &[&str]) -> Config {
        let build = std::env::temp_dir().join(format!("evenswitch-cells-{}-{folder}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        Config {
            pdk_root: kit::pdk_root().expect("PDK_ROOT must point at the kit"),
            project: PathBuf::from(env!("CARGO_MANIFEST_DIR")),
            build,
            corner: "tt".into(),
            cells: cells.iter().map(|c| c.to_string()).collect(),
            jobs: 1,
            batch_points: 1,
            tables: crate::config::TABLE_RULE,
        }
    }

    #[test]
    fn an_unknown_cell_fails_before_any_run() {
        // a runner makes its cache and run folders before it asks ngspice for its version, so
        // neither folder means that no ngspice process was started
        type Stage = fn(&Config) -> Result<()>;
        let stages: [(&str, Stage); 3] = [
            ("characterise", |cfg| characterise(cfg).map(|_| ())),
            ("validate", |cfg| crate::validate::run(cfg).map(|_| ())),
            ("study", |cfg| crate::study::measure(cfg).map(|_| ())),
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
            ("characterise", |cfg| characterise(cfg).map(|_| ())),
            ("study", |cfg| crate::study::measure(cfg).map(|_| ())),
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
        let e = format!("{:#}", crate::validate::run(&cfg).map(|_| ()).unwrap_err());
        assert!(e.contains("inv_8.toml"), "{e}");
        assert!(!cfg.build.join("runs").exists() && !cfg.build.join("cache").exists());
    }

    #[test]
    fn the_cells_of_a_run_are_checked() {
        check_cells(&config("known", &["inv_8", "nand3_2"])).unwrap();
        for (cells, message) in [
            (&[][..], "no cell"),
            (&["inv_8", "inv_8"][..], "named twice"),
            (&["sky130_fd_sc_hd__inv_8"][..], "without the prefix"),
            (&["inv_8", ""][..], "empty"),
            (&["inv_99"][..], "unknown cell inv_99"),
        ] {
            let e = check_cells(&config("checked", cells)).unwrap_err().to_string();
            assert!(e.contains(message), "{cells:?}: {e}");
        }
    }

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
        };
        let m = model::sample_cell("inv_2", vec![arc]);
        let cell = cells::sample_inverter("inv_2");
        let tables = cell_tables(&m, crate::config::TABLE_RULE).unwrap();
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

    // measures of an inverter deck with the given sharper edge, settled on both rails
    fn inverter_measures(edge: f64) -> Measures {
        [("cell_fall", 20e-12), ("fall_transition", edge), ("cell_rise", 30e-12), ("rise_transition", 3.0 * edge), ("settled_fall", 0.0), ("settled_rise", 1.8), ("time_points", 900.0)]
            .into_iter()
            .map(|(k, v)| (k.to_string(), v))
            .collect()
    }

    // the cache answers both runs, so no transient is simulated
    fn rerun(folder: &str, refined_edge_share: f64) -> (Session, Deck, Result<Vec<Measures>>) {
        let cfg = config(folder, &["inv_8"]);
        let session = open(&cfg).unwrap();
        let cell = cells::load_cell(&cfg.pdk_root, "inv_8").unwrap();
        let arc = &cell.arcs[0];
        let deck = decks::arc_deck(&session.templates, &cell, &session.corner, &arc.pin, arc.sense, &arc.side_states[0], 1.5e-9, 1e-15, &Window::WeakDrive).unwrap();
        let cap = deck.batch.as_ref().unwrap().timing.max_step;
        let sharp = 0.5 * decks::EDGE_STEPS * cap;
        let store = |d: &Deck, m: &Measures| {
            let path = cfg.build.join("cache").join(format!("{}.toml", session.runner.key(d).unwrap()));
            std::fs::write(path, toml::to_string(m).unwrap()).unwrap();
        };
        store(&deck, &inverter_measures(sharp));
        let step = decks::edge_step(&deck, &inverter_measures(sharp)).unwrap().unwrap();
        let finer = session.templates.restep(&deck, step).unwrap();
        store(&finer, &inverter_measures(refined_edge_share * decks::EDGE_STEPS * step));
        let result = session.run(std::slice::from_ref(&deck), "edge rule");
        (session, finer, result)
    }

    #[test]
    fn a_sharp_edge_is_run_again_and_the_second_run_kept() {
        let (session, finer, result) = rerun("edge_rule_kept", 1.0);
        let measured = result.unwrap();
        let step = finer.batch.as_ref().unwrap().timing.max_step;
        assert_eq!(measured[0]["fall_transition"], decks::EDGE_STEPS * step);
        assert_eq!(*session.runner.restepped.lock().unwrap(), 1);
        assert_eq!(*session.runner.simulated.lock().unwrap(), 0);
    }

    #[test]
    fn a_second_run_still_too_sharp_fails() {
        let (_, _, result) = rerun("edge_rule_fails", 0.999);
        let e = result.unwrap_err().to_string();
        assert!(e.contains("still spans fewer than 30 steps"), "{e}");
    }

    // fast line p + g h and slow-input term e of both the delay and the transition
    fn crossing_edge(edge: Edge, p: f64, g: f64, e: f64) -> model::EdgeModel {
        let mut m = model::sample_edge(edge, g, p, g, p);
        m.transition_intercept_ps = 8.0 * p;
        m.transition_slope_ps_per_ff = 6.0 * g;
        let slow = crate::alpha::AlphaPower { e, c0_ff: 1.0, beta: 0.4, n: 2.0, m: 0.0 };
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
        let shared = TableRule { shared_index: true, ..crate::config::TABLE_RULE };
        for rule in [crate::config::TABLE_RULE, shared] {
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
        let tables = cell_tables(&m, crate::config::TABLE_RULE).unwrap();
        let lib_cell = liberty_cell("tt", &cell, &m, &tables, &Pending::default()).unwrap().unwrap();
        let corner = kit::load_corner(&root, "tt").unwrap();
        (cell, crate::liberty::write_library(&corner, &[lib_cell]).unwrap())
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
        let edges = crate::liberty_read::arc_edges(&path, &cell.full_name).unwrap();
        std::fs::remove_file(&path).unwrap();
        for sense in [Sense::Positive, Sense::Negative] {
            for edge in [Edge::Rise, Edge::Fall] {
                assert!(edges.contains(&("S".to_string(), sense, edge)), "{sense:?} {edge:?}: {edges:?}");
            }
        }
        assert_eq!(edges.len(), 8);

        // a missing table of one group of S fails the cell
        let m = kit_model(&cell);
        let mut tables = cell_tables(&m, crate::config::TABLE_RULE).unwrap();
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
