use crate::kit::config::Config;
use crate::kit::pending::Pending;
use crate::mis::{CellSweep, floors, mis_cells, replay, sweep_path, table, zero};
use crate::model::CellModel;
use crate::model::flow;
use crate::runs::session::Session;
use anyhow::{Context, Result, bail};

// the zero-skew arcs of every swept cell after its sweep, with no probe at a replay point or
// case, each written with the cache keys of every fit, probe and sweep deck so far
pub fn fit_zero(ctx: &Session, cfg: &Config, sweeps: &[CellSweep]) -> Result<Vec<zero::CellZero>> {
    let cases = replay::read_cases(&cfg.project.join(replay::CASES))?;
    let mut out = Vec::new();
    for sweep in sweeps {
        let cell = flow::read_cell(cfg, &sweep.cell)?;
        let model = CellModel::read(&cfg.model_dir().join(format!("{}.toml", sweep.cell)))?;
        let floors = floors(&sweep.halvings)?;
        let slews: Vec<f64> = model.slews_ps.iter().map(|s| s * 1e-12).collect();
        let loads: Vec<f64> = model.loads_ff.iter().map(|c| c * 1e-15).collect();
        let mut excluded = replay::replay_points(&slews, &loads)?;
        excluded.extend(replay::case_exclusions(&sweep.cell, &cases, &slews, &loads));
        let fitted = zero::fit_cell(ctx, &cell, &model, &floors, &excluded)?;
        fitted.write(&zero::zero_path(cfg, &sweep.cell))?;
        eprintln!("{}: zero-skew arcs written to {}", sweep.cell, zero::zero_path(cfg, &sweep.cell).display());
        out.push(fitted);
    }
    let keys = ctx.runner.keys.lock().unwrap().join("\n");
    let path = replay::keys_path(cfg);
    std::fs::write(&path, keys + "\n").with_context(|| format!("writing {}", path.display()))?;
    Ok(out)
}

// the factor tables and their replay with the replay cases, from the written sweep and zero-skew
// files
pub fn replay_all(ctx: &Session, cfg: &Config, pending: &Pending) -> Result<Vec<(zero::CellZero, table::FactorTable, replay::CellReplay)>> {
    let path = replay::keys_path(cfg);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}, which evenswitch mis writes before the replay", path.display()))?;
    let keys: std::collections::BTreeSet<String> = text.lines().filter(|l| !l.is_empty()).map(String::from).collect();
    if keys.is_empty() {
        bail!("{} holds no key", path.display());
    }
    let cases = replay::read_cases(&cfg.project.join(replay::CASES))?;
    let mut out = Vec::new();
    for name in mis_cells(cfg) {
        let cell = flow::read_cell(cfg, name)?;
        let sweep = CellSweep::read(&sweep_path(cfg, name))?;
        let zero = zero::CellZero::read(&zero::zero_path(cfg, name))?;
        let table = table::build(&zero, &sweep)?;
        let taken = replay::taken_points(&zero, &sweep);
        let r = replay::replay_cell(ctx, &cell, &table, &cases, &replay::zero_misses(&zero), &taken, &keys)?;
        r.write(&replay::replay_path(cfg, name))?;
        let written = replay::written(&table, pending);
        written.write(&table::table_path(cfg, name))?;
        eprintln!("{name}: factor table of {} of {} inputs written to {}", written.factors.len(), table.factors.len(), table::table_path(cfg, name).display());
        out.push((zero, table, r));
    }
    Ok(out)
}
