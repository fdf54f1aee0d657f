use crate::kit::cells::{self, Edge};
use crate::kit::config::Config;
use crate::kit::{self, Corner};
use crate::runs::Runner;
use crate::runs::decks::{self, Deck, Measures, Templates};
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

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

// one measured point of one arc and side state, both output edges
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

impl Point {
    pub fn delay(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.cell_rise,
            Edge::Fall => self.cell_fall,
        }
    }

    pub fn transition(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise_transition,
            Edge::Fall => self.fall_transition,
        }
    }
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::runs::decks::Window;
    use std::path::PathBuf;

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
            tables: crate::kit::config::TABLE_RULE,
        }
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
}
