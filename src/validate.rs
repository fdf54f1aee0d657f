use crate::cells::{Edge, Sense, SideState};
use crate::decks;
use crate::fit;
use crate::flow::{self, Config, arc_key, arc_label, edge_name};
use crate::kit;
use crate::model::{EdgeEval, Point};
use crate::pending::Pending;
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeSet;
use std::fmt::Write as _;

pub const SEED: u64 = 0x5eed_2026;
pub const OFF_GRID_POINTS: usize = 3;

// splitmix64: a fixed, portable sequence
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64, label: &str) -> Self {
        let mut h: u64 = 0xcbf2_9ce4_8422_2325;
        for b in label.bytes() {
            h ^= u64::from(b);
            h = h.wrapping_mul(0x100_0000_01b3);
        }
        Draw(seed ^ h)
    }

    pub fn next_unit(&mut self) -> f64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        (z >> 11) as f64 / (1u64 << 53) as f64
    }

    // log-uniform inside the grid, away from its index lines
    pub fn off_grid(&mut self, axis: &[f64]) -> f64 {
        loop {
            let lo = axis[0].ln();
            let hi = axis[axis.len() - 1].ln();
            let v = (lo + (hi - lo) * self.next_unit()).exp();
            if axis.iter().all(|a| (v / a).ln().abs() > 0.05) {
                return v;
            }
        }
    }
}

// validation points of one arc and side state, drawn before any training run is read
pub fn validation_points(
    label: &str,
    slews: &[f64],
    loads: &[f64],
    training: &[(usize, usize)],
    whole_grid: bool,
) -> Vec<(f64, f64)> {
    let last = slews.len() - 1;
    let mut points = Vec::new();
    for i in 0..slews.len() {
        for j in 0..loads.len() {
            let chosen = whole_grid || i == last || j == 0;
            if chosen && !training.contains(&(i, j)) {
                points.push((slews[i], loads[j]));
            }
        }
    }
    let mut draw = Draw::new(SEED, label);
    for _ in 0..OFF_GRID_POINTS {
        let s = draw.off_grid(slews);
        let c = draw.off_grid(loads);
        points.push((s, c));
    }
    points
}

#[derive(Debug, Clone)]
pub struct Worst {
    pub ratio: f64,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub model: f64,
    pub measured: f64,
}

#[derive(Debug, Clone)]
pub struct ArcEdge {
    pub cell: String,
    pub pin: String,
    pub sense: Sense,
    pub edge: Edge,
    pub points: usize,
    pub worst: Worst,
}

impl ArcEdge {
    pub fn passes(&self) -> bool {
        self.worst.ratio <= 1.0
    }

    pub fn describe(&self) -> String {
        let pct = 100.0 * (self.worst.model - self.worst.measured) / self.worst.measured.abs();
        format!(
            "{:.2} times the bound in {} at {:.1} ps, {:.2} fF: model {:.2} ps, ngspice {:.2} ps ({:+.1}%), over {} unseen points",
            self.worst.ratio,
            self.worst.table,
            self.worst.slew * 1e12,
            self.worst.load * 1e15,
            self.worst.model * 1e12,
            self.worst.measured * 1e12,
            pct,
            self.points
        )
    }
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

// the model itself is judged; the written tables follow it to 1% of the bound by construction
pub fn judge(eval: &EdgeEval, points: &[Point], edge: Edge) -> Result<Worst> {
    let mut all = Vec::new();
    for p in points {
        let delay = (format!("cell_{}", edge_name(edge)), eval.delay(p.slew, p.load), p.delay(edge));
        let transition = (format!("{}_transition", edge_name(edge)), eval.transition(p.slew, p.load), p.transition(edge));
        for (table, model, measured) in [delay, transition] {
            all.push(Worst { ratio: fit::error_ratio(model, measured), table, slew: p.slew, load: p.load, model, measured });
        }
    }
    worst_of(all)
}

pub fn run(cfg: &Config, sample: &[&str]) -> Result<Vec<ArcEdge>> {
    let ctx = flow::open(cfg)?;
    let models = flow::read_models(cfg)?;
    let mut results = Vec::new();
    let mut counts = 0usize;
    for m in &models {
        let cell = flow::read_cell(cfg, &m.cell)?;
        let slews: Vec<f64> = m.slews_ps.iter().map(|s| s * 1e-12).collect();
        let loads: Vec<f64> = m.loads_ff.iter().map(|c| c * 1e-15).collect();
        let s0_index = slews
            .iter()
            .position(|s| (s * 1e12 - m.s0_ps).abs() <= 1e-6 * m.s0_ps)
            .ok_or_else(|| anyhow!("{}: s0 is not on its slew index", m.cell))?;
        let training = crate::model::training_indices(&slews, &loads, s0_index);
        let whole = sample.contains(&m.cell.as_str());
        let mut decks_all = Vec::new();
        let mut plan: Vec<(String, Sense, SideState, Vec<(f64, f64)>)> = Vec::new();
        for arc in &m.arcs {
            let label = format!("{}/{}", arc_label(&m.cell, &arc.pin, arc.sense), decks::side_label(&arc.side_state));
            let points = validation_points(&label, &slews, &loads, &training, whole);
            for &(s, c) in &points {
                decks_all.push(decks::arc_deck(&ctx.templates, &cell, &ctx.corner, &arc.pin, arc.sense, &arc.side_state, s, c)?);
            }
            plan.push((arc.pin.clone(), arc.sense, arc.side_state.clone(), points));
        }
        counts += decks_all.len();
        let measured = ctx.run(&decks_all, &format!("{} validation", m.cell))?;
        let mut next = measured.iter();
        let mut by_arc: Vec<(String, Sense, SideState, Vec<Point>)> = Vec::new();
        for (pin, sense, side, points) in plan {
            let pts: Vec<Point> = points
                .iter()
                .map(|&(s, c)| {
                    let r = next.next().unwrap();
                    let mut p = Point {
                        slew: s,
                        load: c,
                        cell_rise: r["cell_rise"],
                        cell_fall: r["cell_fall"],
                        rise_transition: r["rise_transition"],
                        fall_transition: r["fall_transition"],
                    };
                    p.rise_transition /= ctx.corner.thresholds.slew_derate;
                    p.fall_transition /= ctx.corner.thresholds.slew_derate;
                    p
                })
                .collect();
            by_arc.push((pin, sense, side, pts));
        }
        let mut arcs: Vec<(String, Sense)> = m.arcs.iter().map(|a| (a.pin.clone(), a.sense)).collect();
        arcs.dedup();
        for (pin, sense) in arcs {
            for edge in [Edge::Rise, Edge::Fall] {
                let mut worst = Vec::new();
                let mut n = 0;
                for (p, s, side, pts) in &by_arc {
                    if *p != pin || *s != sense {
                        continue;
                    }
                    // each side state against its own model
                    let arc = m
                        .arcs
                        .iter()
                        .find(|a| a.pin == *p && a.sense == *s && &a.side_state == side)
                        .ok_or_else(|| anyhow!("{}: no model for side state {}", m.cell, decks::side_label(side)))?;
                    worst.push(judge(&m.edge(arc, edge)?, pts, edge)?);
                    n += pts.len();
                }
                results.push(ArcEdge { cell: m.cell.clone(), pin: pin.clone(), sense, edge, points: n, worst: worst_of(worst)? });
            }
        }
    }
    eprintln!(
        "validation: {counts} direct runs at unseen points, {} from cache, {:.1} ngspice core seconds",
        ctx.runner.cached.lock().unwrap(),
        ctx.runner.core_seconds.lock().unwrap()
    );
    write_report(cfg, &results)?;
    Ok(results)
}

pub fn write_report(cfg: &Config, results: &[ArcEdge]) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "arc and edge                              points  worst/bound  where")?;
    for r in results {
        writeln!(
            text,
            "{:<42} {:>6}  {:>11.2}  {}",
            format!("{}/{}", arc_label(&r.cell, &r.pin, r.sense), edge_name(r.edge)),
            r.points,
            r.worst.ratio,
            r.describe()
        )?;
    }
    let dir = cfg.report_dir();
    std::fs::create_dir_all(&dir)?;
    std::fs::write(dir.join("validation.txt"), &text)?;
    print!("{text}");
    Ok(())
}

// the accuracy gate and the pending list, in both directions, against the libraries on disk
pub fn gate(cfg: &Config, results: &[ArcEdge], pending: &Pending) -> Result<()> {
    let mut faults = Vec::new();
    let mut known = BTreeSet::new();
    for r in results {
        let key = arc_key(&cfg.corner, &r.cell, &r.pin, r.sense, r.edge);
        known.insert(key.clone());
        let listed = pending.has(&key);
        match (r.passes(), listed) {
            (false, false) => faults.push(format!("{key} misses and is not in signoff/pending: {}", r.describe())),
            (true, true) => faults.push(format!("{key} passes ({:.2} times the bound) but stands in signoff/pending; remove its row", r.worst.ratio)),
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
        let present = crate::liberty_read::arc_edges(&path, &full)?;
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
        Worst { ratio, table: "cell_rise".into(), slew: 1e-11, load: 1e-15, model: 1e-11, measured: 1e-11 }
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

    #[test]
    fn validation_points_avoid_training() {
        let slews = [1e-11, 2e-11, 5e-11, 1e-10, 3e-10, 6e-10, 1.5e-9];
        let loads = [5e-16, 1.4e-15, 4e-15, 1.1e-14, 3.2e-14, 9e-14, 2.6e-13];
        let training = crate::model::training_indices(&slews, &loads, 2);
        for whole in [false, true] {
            let points = validation_points("nand3_2/A", &slews, &loads, &training, whole);
            for &(i, j) in &training {
                assert!(!points.contains(&(slews[i], loads[j])));
            }
            let on_grid = points.len() - OFF_GRID_POINTS;
            // the slowest row and lightest column hold five training points: three on the row, (s0, lightest) and (fastest, lightest)
            assert_eq!(on_grid, if whole { 49 - training.len() } else { 13 - 5 });
        }
        let again = validation_points("nand3_2/A", &slews, &loads, &training, false);
        assert_eq!(again, validation_points("nand3_2/A", &slews, &loads, &training, false));
    }

    fn config(dir: &str) -> Config {
        let root = std::env::temp_dir().join(format!("evenswitch-test-{}", std::process::id())).join(dir);
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(&root).unwrap();
        Config { pdk_root: root.clone(), project: root.clone(), build: root.join("build"), corner: "tt".into(), cells: vec!["nand3_2".into()], jobs: 1, batch_points: 1 }
    }

    fn result(ratio: f64) -> ArcEdge {
        ArcEdge { cell: "nand3_2".into(), pin: "A".into(), sense: Sense::Negative, edge: Edge::Fall, points: 9, worst: worst(ratio) }
    }

    const ROW: &str = "arc:tt/nand3_2/A/negative_unate/fall  misses by a measured margin\nlate:liberty:sky130_fd_sc_hd__nand3_2/tt/present  every arc is listed\n";

    #[test]
    fn pending_gate_unlisted_miss_fails() {
        let cfg = config("gate_unlisted");
        let e = gate(&cfg, &[result(1.01)], &Pending::default()).unwrap_err().to_string();
        assert!(e.contains("misses and is not in signoff/pending"), "{e}");
    }

    #[test]
    fn pending_gate_listed_pass_fails() {
        let cfg = config("gate_listed_pass");
        let e = gate(&cfg, &[result(0.99)], &Pending::parse(ROW).unwrap()).unwrap_err().to_string();
        assert!(e.contains("passes (0.99 times the bound) but stands in signoff/pending"), "{e}");
    }

    #[test]
    fn pending_gate_listed_miss_without_library_passes() {
        let cfg = config("gate_listed_miss");
        gate(&cfg, &[result(1.01)], &Pending::parse(ROW).unwrap()).unwrap();
    }

    #[test]
    fn pending_gate_needs_the_cell_row() {
        let cfg = config("gate_cell_row");
        let only_arc = "arc:tt/nand3_2/A/negative_unate/fall  misses by a measured margin\n";
        let e = gate(&cfg, &[result(1.01)], &Pending::parse(only_arc).unwrap()).unwrap_err().to_string();
        assert!(e.contains("has no library and no row"), "{e}");
    }

    // the writer's made-up inverter, renamed so that the gate finds it as nand3_2 with pin A
    fn write_sample_library(cfg: &Config) {
        #[derive(serde::Deserialize)]
        struct Sample {
            cell: Vec<crate::liberty::LibertyCell>,
        }
        let corner: crate::kit::Corner = toml::from_str(include_str!("../tests/cases/liberty/corner.toml")).unwrap();
        let mut cell = toml::from_str::<Sample>(include_str!("../tests/cases/liberty/cells.toml")).unwrap().cell.remove(0);
        cell.name = "sky130_fd_sc_hd__nand3_2".into();
        let path = cfg.late_lib("nand3_2");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, crate::liberty::write_library(&corner, &[cell]).unwrap()).unwrap();
    }

    #[test]
    fn pending_gate_written_and_listed_fails() {
        let cfg = config("gate_written_listed");
        write_sample_library(&cfg);
        let only_arc = "arc:tt/nand3_2/A/negative_unate/fall  misses by a measured margin\n";
        let e = gate(&cfg, &[result(1.01)], &Pending::parse(only_arc).unwrap()).unwrap_err().to_string();
        assert!(e.contains("written in") && e.contains("and listed in signoff/pending"), "{e}");
    }

    #[test]
    fn pending_gate_written_and_passing_passes() {
        let cfg = config("gate_written_passing");
        write_sample_library(&cfg);
        gate(&cfg, &[result(0.99)], &Pending::default()).unwrap();
    }

    #[test]
    fn pending_gate_garbled_library_fails() {
        let cfg = config("gate_garbled");
        let path = cfg.late_lib("nand3_2");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "library (x) { cell (sky130_fd_sc_hd__nand3_2) { pin (Y) { timing ( {").unwrap();
        assert!(gate(&cfg, &[result(0.99)], &Pending::default()).is_err());
    }

    #[test]
    fn pending_gate_row_for_unknown_arc_fails() {
        let cfg = config("gate_unknown");
        let rows = format!("{ROW}arc:tt/nand3_2/Q/negative_unate/fall  names a pin the cell lacks\n");
        let e = gate(&cfg, &[result(1.01)], &Pending::parse(&rows).unwrap()).unwrap_err().to_string();
        assert!(e.contains("names no arc of nand3_2"), "{e}");
    }
}
