use crate::kit::config::{Config, arc_label};
use crate::runs::decks::{self, Timing, Window};
use crate::model::flow;
use crate::model::CellModel;
use crate::model::points;
use crate::runs::decks::Measures;
use crate::runs::session;
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;

pub const REFERENCE_STEP: f64 = 0.2e-12;
// a measure may move by this share of its value, and by the same share of 40 ps below 40 ps,
// which is 1/25 of the bound at every value
pub const STEP_SHARE: f64 = 0.002;
pub const STEP_FLOOR: f64 = 40e-12;

pub const MEASURES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

pub fn allowed(reference: f64) -> f64 {
    STEP_SHARE * reference.abs().max(STEP_FLOOR)
}

// one measure of one point, the product's deck against the same deck at the reference step
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub point: String,
    pub window: &'static str,
    pub measure: &'static str,
    pub product: f64,
    pub reference: f64,
    pub ratio: f64,
}

pub fn row(point: &str, window: &'static str, measure: &'static str, product: &Measures, reference: &Measures) -> Result<Row> {
    let value = |m: &Measures, which: &str| -> Result<f64> {
        match m.get(measure) {
            Some(v) if v.is_finite() => Ok(*v),
            _ => bail!("{point}: {which} deck has no {measure}"),
        }
    };
    let (p, r) = (value(product, "the product's")?, value(reference, "the reference")?);
    Ok(Row { point: point.to_string(), window, measure, product: p, reference: r, ratio: (p - r).abs() / allowed(r) })
}

// the row that moved most against what is allowed; ties keep the first
pub fn worst(rows: &[Row]) -> Result<&Row> {
    let mut best = rows.first().ok_or_else(|| anyhow!("no step comparison to judge"))?;
    for r in rows {
        if !r.ratio.is_finite() {
            bail!("{} {}: the change is not a number", r.point, r.measure);
        }
        if r.ratio > best.ratio {
            best = r;
        }
    }
    if !best.ratio.is_finite() {
        bail!("{} {}: the change is not a number", best.point, best.measure);
    }
    Ok(best)
}

pub struct Report {
    pub rows: Vec<Row>,
    // the sharper output edge of each product deck over its first largest step
    pub edge_steps: Vec<(String, f64)>,
    // time points and simulated seconds a transient: product decks, then reference decks
    pub time_points: [f64; 2],
    pub transients: usize,
}

struct Planned {
    label: String,
    window: &'static str,
    max_step: f64,
}

// the fixed cases, and every kit slew at the lightest and heaviest load with the windows of the
// s0 lines; the s0 loads of the initial set with the weak-drive window, as the product runs them
pub fn run(cfg: &Config) -> Result<Report> {
    let ctx = session::open(cfg)?;
    let fixed_cases = points::read_fixed(&cfg.project.join(points::FIXED_CASES))?;
    let mut decks_all = Vec::new();
    let mut plans = Vec::new();
    for name in &cfg.cells {
        let path = cfg.model_dir().join(format!("{name}.toml"));
        let m = CellModel::read(&path).with_context(|| format!("the step comparison needs `evenswitch characterise --cells {name}` first"))?;
        let cell = flow::read_cell(cfg, name)?;
        let slews: Vec<f64> = m.slews_ps.iter().map(|s| s * 1e-12).collect();
        let loads: Vec<f64> = m.loads_ff.iter().map(|c| c * 1e-15).collect();
        let (lightest, heaviest) = (loads[0], loads[loads.len() - 1]);
        let s0 = m.s0_ps * 1e-12;
        for arc in &m.arcs {
            let mut set: Vec<(f64, f64, Window, &'static str)> = Vec::new();
            for &s in &slews {
                for c in [lightest, heaviest] {
                    set.push((s, c, Window::Lines(arc.drive), "s0 lines"));
                }
            }
            for (s, c) in points::fixed_points(&fixed_cases, &m.cell, &arc.pin, arc.sense) {
                set.push((s, c, Window::Lines(arc.drive), "s0 lines"));
            }
            for c in [lightest, heaviest] {
                set.push((s0, c, Window::WeakDrive, "weak drive"));
            }
            for (s, c, window, kind) in set {
                let t = decks::timing(&ctx.corner, s, c, &window)?;
                let fine = Timing { max_step: REFERENCE_STEP, ..t.clone() };
                for timing in [&t, &fine] {
                    decks_all.push(decks::arc_deck_timed(&ctx.templates, &cell, &ctx.corner, &arc.pin, arc.sense, &arc.side_state, s, c, timing)?);
                }
                let label = format!(
                    "{}/{} at {:.1} ps, {:.2} fF",
                    arc_label(&m.cell, &arc.pin, arc.sense),
                    decks::side_label(&arc.side_state),
                    s * 1e12,
                    c * 1e15
                );
                plans.push(Planned { label, window: kind, max_step: t.max_step });
            }
        }
    }
    let measured = ctx.run(&decks_all, "step comparison")?;
    let mut rows = Vec::new();
    let mut edge_steps = Vec::new();
    let mut time_points = [0.0, 0.0];
    for (plan, pair) in plans.iter().zip(measured.chunks(2)) {
        let [product, reference] = pair else { bail!("{}: a deck of the pair has no result", plan.label) };
        let sharpest = ["rise_transition", "fall_transition"].iter().filter_map(|m| product.get(*m)).fold(f64::INFINITY, |a, &b| a.min(b));
        edge_steps.push((plan.label.clone(), sharpest / plan.max_step));
        for measure in MEASURES {
            rows.push(row(&plan.label, plan.window, measure, product, reference)?);
        }
        for (k, m) in [product, reference].into_iter().enumerate() {
            time_points[k] += m.get("time_points").copied().ok_or_else(|| anyhow!("{}: no time point count", plan.label))?;
        }
    }
    let transients = plans.len();
    eprintln!("step comparison: {transients} points at two steps; ngspice: {}", ctx.tally());
    Ok(Report { rows, edge_steps, time_points: time_points.map(|t| t / transients.max(1) as f64), transients })
}

pub fn report_text(report: &Report) -> Result<String> {
    let mut out = String::from("written by `evenswitch steps`\n\n");
    writeln!(
        out,
        "each point's deck against the same deck at a {} ps largest step; allowed: {}% of the value, or of {} ps below it",
        REFERENCE_STEP * 1e12,
        STEP_SHARE * 100.0,
        STEP_FLOOR * 1e12
    )?;
    writeln!(out, "{} points, time points a transient: {:.0} against {:.0} at the reference step\n", report.transients, report.time_points[0], report.time_points[1])?;
    writeln!(out, "{:<12} {:<16} {:>10} {:>13} {:>13} {:>9}  point", "window", "measure", "points", "deck ps", "reference ps", "/allowed")?;
    for window in ["s0 lines", "weak drive"] {
        for measure in MEASURES {
            let rows: Vec<Row> = report.rows.iter().filter(|r| r.window == window && r.measure == measure).cloned().collect();
            if rows.is_empty() {
                continue;
            }
            let w = worst(&rows)?;
            writeln!(
                out,
                "{window:<12} {measure:<16} {:>10} {:>13.4} {:>13.4} {:>9.3}  {}",
                rows.len(),
                w.product * 1e12,
                w.reference * 1e12,
                w.ratio,
                w.point
            )?;
        }
    }
    let w = worst(&report.rows)?;
    writeln!(out, "\nworst: {} {} at {:.3} of what is allowed ({:+.3}%)", w.point, w.measure, w.ratio, 100.0 * (w.product - w.reference) / w.reference.abs())?;
    Ok(out)
}

// the report first, so a miss is on record, then the verdict
pub fn check(cfg: &Config, report: &Report) -> Result<()> {
    let text = report_text(report)?;
    std::fs::create_dir_all(cfg.report_dir())?;
    let path = cfg.report_dir().join("steps.txt");
    std::fs::write(&path, &text)?;
    let mut table = String::from("point,edge_steps,measure,ratio\n");
    for (point, steps) in &report.edge_steps {
        for r in report.rows.iter().filter(|r| &r.point == point) {
            writeln!(table, "\"{point}\",{steps:.2},{},{:.4}", r.measure, r.ratio)?;
        }
    }
    std::fs::write(cfg.report_dir().join("steps.csv"), table)?;
    print!("{text}");
    eprintln!("wrote {}", path.display());
    let w = worst(&report.rows)?;
    if w.ratio > 1.0 {
        bail!("{} {} moved by {:.3} times what is allowed against the {} ps step", w.point, w.measure, w.ratio, REFERENCE_STEP * 1e12);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(value: f64) -> Measures {
        MEASURES.iter().map(|m| (m.to_string(), value)).collect()
    }

    #[test]
    fn allowed_is_a_share_with_a_floor() {
        assert!((allowed(100e-12) - 0.2e-12).abs() < 1e-24);
        assert!((allowed(-100e-12) - 0.2e-12).abs() < 1e-24);
        assert!((allowed(10e-12) - 0.08e-12).abs() < 1e-24);
        assert!((allowed(0.0) - 0.08e-12).abs() < 1e-24);
    }

    #[test]
    fn a_change_just_past_the_share_fails_and_just_inside_passes() {
        let inside = row("p", "s0 lines", "cell_rise", &measures(100.19e-12), &measures(100e-12)).unwrap();
        let past = row("p", "s0 lines", "cell_rise", &measures(100.21e-12), &measures(100e-12)).unwrap();
        assert!(inside.ratio < 1.0 && past.ratio > 1.0, "{} {}", inside.ratio, past.ratio);
        // below the floor the limit is 0.08 ps, for a value of either sign
        let small = row("p", "s0 lines", "cell_fall", &measures(-10.09e-12), &measures(-10e-12)).unwrap();
        assert!(small.ratio > 1.0 && small.ratio < 1.2, "{}", small.ratio);
    }

    #[test]
    fn worst_in_both_orders_and_nan_fails() {
        let a = row("a", "s0 lines", "cell_rise", &measures(100.1e-12), &measures(100e-12)).unwrap();
        let b = row("b", "s0 lines", "cell_rise", &measures(100.3e-12), &measures(100e-12)).unwrap();
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().point, "b");
        assert_eq!(worst(&[b.clone(), a.clone()]).unwrap().point, "b");
        let mut nan = a.clone();
        nan.ratio = f64::NAN;
        assert!(worst(&[nan.clone(), b.clone()]).is_err());
        assert!(worst(&[b, nan]).is_err());
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn a_missing_or_garbled_measure_fails() {
        let mut garbled = measures(1e-12);
        garbled.insert("cell_rise".into(), f64::NAN);
        assert!(row("p", "s0 lines", "cell_rise", &garbled, &measures(1e-12)).is_err());
        let mut missing = measures(1e-12);
        missing.remove("cell_fall");
        assert!(row("p", "s0 lines", "cell_fall", &measures(1e-12), &missing).is_err());
    }

    #[test]
    fn report_names_the_worst_of_each_window() {
        let rows = vec![
            row("a", "s0 lines", "cell_rise", &measures(100.1e-12), &measures(100e-12)).unwrap(),
            row("b", "weak drive", "cell_rise", &measures(50.0e-12), &measures(50.03e-12)).unwrap(),
        ];
        let text = report_text(&Report { rows, edge_steps: Vec::new(), time_points: [850.0, 40000.0], transients: 2 }).unwrap();
        assert!(text.contains("s0 lines     cell_rise"), "{text}");
        assert!(text.contains("worst: a cell_rise at 0.500"), "{text}");
        assert!(!text.contains("cell_fall"), "{text}");
    }
}
