use crate::kit::config::Config;
use crate::mis::{CellSweep, Class, Halving, K_STEP_LIMIT, MOST_SKEWS, Order, PLAN_FLOOR_PS, SKEW_UNITS, k_factor, sweep_path};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use crate::mis::replay::CellReplay;
use crate::mis::table::FactorTable;
use crate::mis::zero::CellZero;
use std::path::PathBuf;

// the notes' NAND2 with both inputs falling together, against one input: (3 + 2h) RC over (6 + 4h) RC
pub fn notes_nand2_ratio(h: f64) -> f64 {
    (3.0 + 2.0 * h) / (6.0 + 4.0 * h)
}

fn range(values: impl Iterator<Item = f64>) -> Option<(f64, f64)> {
    values.fold(None, |r, v| Some(r.map_or((v, v), |(lo, hi): (f64, f64)| (lo.min(v), hi.max(v)))))
}

fn show_range(r: Option<(f64, f64)>, digits: usize) -> String {
    r.map(|(lo, hi)| format!("{lo:.digits$} to {hi:.digits$}")).unwrap_or_else(|| "-".into())
}

type Floors = BTreeMap<Class, f64>;

fn floor_of(floors: &Floors, class: Class) -> Result<f64> {
    floors.get(&class).copied().with_context(|| format!("class {} has no zero-skew run at half its step", class.name()))
}

// k of an ordered pair's line at one of the regular skews, where it is defined
fn k_at(floors: &Floors, order: &Order, line: usize, units: f64) -> Result<Option<f64>> {
    let floor = floor_of(floors, order.class())?;
    let l = &order.lines[line];
    let s = l
        .samples
        .iter()
        .find(|s| (s.skew_units - order.half.sign() * units).abs() < 1e-9)
        .with_context(|| format!("{}+{} at {} ps, {} fF has no sample at {units} units", order.related, order.aggressor, l.slew_ps, l.load_ff))?;
    Ok(k_factor(s.single_delay_ps, s.delay_ps, floor))
}

// the report, and the zero-skew runs whose k moved by the limit or more at half the step
pub fn text(sweeps: &[CellSweep], cin_ff: &BTreeMap<(String, String), f64>) -> Result<(String, Vec<String>)> {
    let mut out = String::new();
    let halvings: Vec<Halving> = sweeps.iter().flat_map(|s| s.halvings.iter().cloned()).collect();
    let floors = crate::mis::floors(&halvings)?;
    let corner = sweeps.first().map(|s| s.corner.as_str()).unwrap_or("-");
    writeln!(out, "MIS sweep at {corner}: the skew between two inputs of a pair, three slews and three loads of the grid")?;
    writeln!(out)?;
    writeln!(out, "Runs of this invocation (a run is one point of mis.sp, three copies of the cell in one transient)")?;
    writeln!(out, "| cell | runs | from cache | processes | core-s | core-s a run |")?;
    writeln!(out, "|---|---|---|---|---|---|")?;
    for s in sweeps {
        let each = if s.cost.runs > 0 { format!("{:.3}", s.cost.core_seconds / s.cost.runs as f64) } else { "-".into() };
        writeln!(out, "| {} | {} | {} | {} | {:.1} | {each} |", s.cell, s.cost.runs, s.cost.cached, s.cost.processes, s.cost.core_seconds)?;
    }

    // per class
    let mut classes: BTreeMap<Class, Vec<(&CellSweep, &Order)>> = BTreeMap::new();
    for s in sweeps {
        for o in &s.orders {
            classes.entry(o.class()).or_default().push((s, o));
        }
    }
    writeln!(out)?;
    writeln!(out, "Classes: k = d_MIS / d_single where d_single is at or above the floor, shifts d_MIS - d_single in ps over every measured skew of the half where the arc applies")?;
    writeln!(out, "| class | cells | ordered pairs | samples | k defined | k | delay shift ps | transition shift ps | floor ps | least d_single ps | lines with open intervals | worst added skew off its line | lines whose farthest skew is past the bound |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for (class, orders) in &classes {
        let floor = floor_of(&floors, *class)?;
        let samples: Vec<_> = orders.iter().flat_map(|(_, o)| o.lines.iter().flat_map(|l| l.samples.iter())).collect();
        let ks: Vec<f64> = samples.iter().filter_map(|s| k_factor(s.single_delay_ps, s.delay_ps, floor)).collect();
        let mut cells: Vec<&str> = orders.iter().map(|(s, _)| s.cell.as_str()).collect();
        cells.dedup();
        let open = orders.iter().flat_map(|(_, o)| &o.lines).filter(|l| l.open_intervals > 0).count();
        let lines = orders.iter().map(|(_, o)| o.lines.len()).sum::<usize>();
        let split = range(orders.iter().flat_map(|(_, o)| o.lines.iter().filter_map(|l| l.split_error))).map(|r| format!("{:.2}", r.1)).unwrap_or_else(|| "-".into());
        let tails: Vec<f64> = orders.iter().flat_map(|(_, o)| o.lines.iter().filter_map(|l| crate::mis::tail(&l.samples))).filter(|t| *t > 1.0).collect();
        let tail = match range(tails.iter().copied()) {
            Some((_, worst)) => format!("{} (worst {worst:.2})", tails.len()),
            None => "0".into(),
        };
        writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {floor:.1} | {} | {open} of {lines} | {split} | {tail} |",
            class.name(),
            cells.join(", "),
            orders.len(),
            samples.len(),
            ks.len(),
            show_range(range(ks.iter().copied()), 3),
            show_range(range(samples.iter().map(|s| s.delay_shift_ps)), 1),
            show_range(range(samples.iter().map(|s| s.transition_shift_ps)), 1),
            range(samples.iter().map(|s| s.single_delay_ps)).map(|r| format!("{:.1}", r.0)).unwrap_or_else(|| "-".into()),
        )?;
    }
    writeln!(out)?;
    writeln!(out, "Floor of k per class, measured: the least positive zero-skew d_single from which up every zero-skew run of the class moved k by less than {K_STEP_LIMIT} at half its largest step. Below it k is not reported and the shift alone stands. The plan's first figure was {PLAN_FLOOR_PS} ps, where an error of 2 ps in d_MIS, the floor of the delay bound, moves k by 0.05")?;
    writeln!(out, "| class | floor ps | k there | move of k at half the step there | largest move of k above it | move of k for 2 ps in d_MIS there | zero-skew runs with d_single at or below 0 | at |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|")?;
    for class in classes.keys() {
        let floor = floor_of(&floors, *class)?;
        let own: Vec<&Halving> = halvings.iter().filter(|h| h.class == *class).collect();
        let not_positive = own.iter().filter(|h| !(h.single_delay_ps > 0.0)).count();
        let largest = own.iter().filter_map(|h| h.k_move(floor)).fold(None, |m: Option<f64>, v| Some(m.map_or(v, |m| m.max(v))));
        let Some(at) = own.iter().find(|h| h.single_delay_ps == floor) else {
            writeln!(out, "| {} | none | - | - | - | - | {not_positive} | no zero-skew run holds k at half its step |", class.name())?;
            continue;
        };
        writeln!(
            out,
            "| {} | {floor:.1} | {:.3} | {} | {} | {:.3} | {not_positive} | {} at {:.1} ps, {:.2} fF |",
            class.name(),
            at.delay_ps / at.single_delay_ps,
            at.k_move(floor).map(|m| format!("{m:.4}")).unwrap_or_else(|| "-".into()),
            largest.map(|m| format!("{m:.4}")).unwrap_or_else(|| "-".into()),
            2.0 / floor,
            at.pins,
            at.slew_ps,
            at.load_ff
        )?;
    }
    writeln!(out)?;
    writeln!(out, "An open interval is a pair of neighbouring skews whose shifts still differ by more than the bound when the line holds {MOST_SKEWS} skews or three rounds of added skews have run.")?;
    writeln!(out, "An added skew off its line is the measured shift against the straight line between its two neighbours, over the bound, worst of each line's last round. An interval whose added skew lies within the bound of that line is not split again.")?;
    writeln!(out, "The farthest skew is 2 units from zero, or the last added skew beyond it; past the bound there, the effect of the aggressor has not died away where the table ends.")?;

    // k against skew and load
    let header: Vec<String> = SKEW_UNITS.iter().map(|u| format!("k at {u}")).collect();
    for (class, orders) in &classes {
        writeln!(out)?;
        writeln!(out, "k against skew and load, {} (skew in units of d_single + s, aggressor {} the related pin)", class.name(), if orders[0].1.half.sign() > 0.0 { "after" } else { "before" })?;
        writeln!(out, "| cell | related | aggressor | slew ps | load fF | d_single ps | {} |", header.join(" | "))?;
        writeln!(out, "|---|---|---|---|---|---|{}", "---|".repeat(SKEW_UNITS.len()))?;
        for (s, o) in orders {
            for (l, line) in o.lines.iter().enumerate() {
                let zero = line.samples.iter().find(|x| x.skew_units == 0.0).map(|x| x.single_delay_ps).unwrap_or(f64::NAN);
                let mut row = format!("| {} | {} | {} | {:.1} | {:.2} | {zero:.1} |", s.cell, o.related, o.aggressor, line.slew_ps, line.load_ff);
                for u in SKEW_UNITS {
                    match k_at(&floors, o, l, u)? {
                        Some(k) => write!(row, " {k:.3} |")?,
                        None => row.push_str(" - |"),
                    }
                }
                writeln!(out, "{row}")?;
            }
        }
    }

    // groups
    for s in sweeps {
        for g in &s.groups {
            writeln!(out)?;
            writeln!(out, "{} {} switching together at zero skew, k from each input and the transition against the first input alone", s.cell, g.pins.join("+"))?;
            writeln!(out, "| slew ps | load fF | {} | transition ratio |", g.pins.iter().map(|p| format!("k from {p}")).collect::<Vec<_>>().join(" | "))?;
            writeln!(out, "|---|---|{}---|", "---|".repeat(g.pins.len()))?;
            let floor = floor_of(&floors, Class { relation: crate::kit::cells::Relation::Parallel, output_edge: g.output_edge })?;
            for l in &g.lines {
                let ks: Vec<String> = l
                    .delays_ps
                    .iter()
                    .zip(&l.single_delays_ps)
                    .map(|(d, single)| k_factor(*single, *d, floor).map(|k| format!("{k:.3}")).unwrap_or_else(|| "-".into()))
                    .collect();
                writeln!(out, "| {:.1} | {:.2} | {} | {:.3} |", l.slew_ps, l.load_ff, ks.join(" | "), l.transition_ps / l.single_transitions_ps[0])?;
            }
        }
    }

    // the notes' best case
    writeln!(out)?;
    writeln!(out, "Best-case NAND2 of the notes (Logical Effort Module, \"Logical Effort Technique Provides a Delay Upper Bound\") beside the measured zero-skew k of each parallel pair at its heaviest load, with h the load over the related pin's capacitance; a figure, not a pass mark")?;
    writeln!(out, "| cell | related | aggressor | slew ps | load fF | h | measured k | (3 + 2h) / (6 + 4h) |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|")?;
    let mut compared = 0;
    for s in sweeps.iter().filter(|s| s.cell.starts_with("nand")) {
        for o in s.orders.iter().filter(|o| o.relation == crate::kit::cells::Relation::Parallel) {
            let heaviest = o.lines.iter().map(|l| l.load_ff).fold(f64::NEG_INFINITY, f64::max);
            let cin = *cin_ff.get(&(s.cell.clone(), o.related.clone())).with_context(|| format!("{} {}: no pin capacitance", s.cell, o.related))?;
            for (l, line) in o.lines.iter().enumerate().filter(|(_, l)| l.load_ff == heaviest) {
                let h = line.load_ff / cin;
                let k = k_at(&floors, o, l, 0.0)?.map(|k| format!("{k:.3}")).unwrap_or_else(|| "-".into());
                writeln!(out, "| {} | {} | {} | {:.1} | {:.2} | {h:.1} | {k} | {:.3} |", s.cell, o.related, o.aggressor, line.slew_ps, line.load_ff, notes_nand2_ratio(h))?;
                compared += 1;
            }
        }
    }
    if compared == 0 {
        writeln!(out, "| no NAND cell was swept | | | | | | | |")?;
    }

    // step halving
    writeln!(out)?;
    writeln!(out, "Every zero-skew run again at half its largest step: the largest move of k where it is defined at both steps, limit {K_STEP_LIMIT}, and of any delay")?;
    writeln!(out, "| class | runs | largest move of k | at | largest delay move ps | at |")?;
    writeln!(out, "|---|---|---|---|---|---|")?;
    let mut by_class: BTreeMap<Class, Vec<(&CellSweep, &Halving)>> = BTreeMap::new();
    for s in sweeps {
        for h in &s.halvings {
            by_class.entry(h.class).or_default().push((s, h));
        }
    }
    let mut step_misses = Vec::new();
    for (class, hs) in &by_class {
        let floor = floor_of(&floors, *class)?;
        let place = |(s, h): &(&CellSweep, &Halving)| format!("{} {} at {:.1} ps, {:.2} fF", s.cell, h.pins, h.slew_ps, h.load_ff);
        let k_worst = hs.iter().filter_map(|x| x.1.k_move(floor).map(|m| (m, x))).max_by(|a, b| a.0.total_cmp(&b.0));
        let d_worst = hs.iter().map(|x| (x.1.delay_move_ps(), x)).max_by(|a, b| a.0.total_cmp(&b.0));
        let (km, kat) = k_worst.map(|(m, x)| (format!("{m:.4}"), place(x))).unwrap_or(("-".into(), "-".into()));
        let (dm, dat) = d_worst.map(|(m, x)| (format!("{m:.3}"), place(x))).unwrap_or(("-".into(), "-".into()));
        // the floor is set from these runs, so only a class left without k is a miss here
        if floor.is_infinite() {
            step_misses.push(format!("{}: k moved at the largest d_single, {}", class.name(), k_worst.map(|(m, x)| format!("{} {m:.4}", place(x))).unwrap_or_default()));
        }
        writeln!(out, "| {} | {} | {km} | {kat} | {dm} | {dat} |", class.name(), hs.len())?;
    }
    Ok((out, step_misses))
}

// k against skew, one panel a class, one line an ordered pair, slew and load, coloured by load
pub fn svg(sweeps: &[CellSweep], floors: &Floors) -> Result<String> {
    let mut classes: BTreeMap<Class, Vec<&Order>> = BTreeMap::new();
    for s in sweeps {
        for o in &s.orders {
            classes.entry(o.class()).or_default().push(o);
        }
    }
    let (width, height, margin) = (360.0, 260.0, 40.0);
    let colours = ["#1f77b4", "#ff7f0e", "#2ca02c"];
    let mut body = String::new();
    for (panel, (class, orders)) in classes.iter().enumerate() {
        let floor = floor_of(floors, *class)?;
        let (x0, y0) = ((panel % 2) as f64 * (width + margin) + margin, (panel / 2) as f64 * (height + margin) + margin);
        let curves: Vec<(usize, Vec<(f64, f64)>)> = orders
            .iter()
            .flat_map(|o| {
                let mut loads: Vec<f64> = o.lines.iter().map(|l| l.load_ff).collect();
                loads.sort_by(f64::total_cmp);
                loads.dedup();
                o.lines.iter().map(move |l| {
                    let colour = loads.iter().position(|x| *x == l.load_ff).unwrap_or(0).min(2);
                    let points = l.samples.iter().filter_map(|s| k_factor(s.single_delay_ps, s.delay_ps, floor).map(|k| (s.skew_units.abs(), k))).collect();
                    (colour, points)
                })
            })
            .collect();
        let (lo, hi) = range(curves.iter().flat_map(|c| c.1.iter().map(|p| p.1))).unwrap_or((0.0, 2.0));
        let (lo, hi) = ((lo * 10.0).floor() / 10.0, (hi * 10.0).ceil() / 10.0);
        let span = (hi - lo).max(0.1);
        let x = |u: f64| x0 + u / 2.0 * width;
        let y = |k: f64| y0 + height - (k - lo) / span * height;
        writeln!(body, r##"<rect x="{x0}" y="{y0}" width="{width}" height="{height}" fill="none" stroke="#888"/>"##)?;
        writeln!(body, r#"<text x="{}" y="{}" font-size="13">{}</text>"#, x0 + 4.0, y0 - 6.0, class.name())?;
        for u in [0.0, 0.5, 1.0, 1.5, 2.0] {
            writeln!(body, r#"<text x="{}" y="{}" font-size="10" text-anchor="middle">{u}</text>"#, x(u), y0 + height + 12.0)?;
        }
        for k in [lo, 0.5 * (lo + hi), hi] {
            writeln!(body, r#"<text x="{}" y="{}" font-size="10" text-anchor="end">{k:.2}</text>"#, x0 - 3.0, y(k) + 3.0)?;
        }
        if lo < 1.0 && hi > 1.0 {
            writeln!(body, r##"<line x1="{x0}" y1="{0}" x2="{1}" y2="{0}" stroke="#bbb" stroke-dasharray="3,3"/>"##, y(1.0), x0 + width)?;
        }
        for (colour, points) in &curves {
            if points.len() < 2 {
                continue;
            }
            let path: Vec<String> = points.iter().map(|(u, k)| format!("{:.1},{:.1}", x(*u), y(*k))).collect();
            writeln!(body, r#"<polyline points="{}" fill="none" stroke="{}" stroke-width="1" stroke-opacity="0.7"/>"#, path.join(" "), colours[*colour])?;
        }
    }
    let rows = classes.len().div_ceil(2).max(1) as f64;
    let (w, h) = (2.0 * (width + margin) + margin, rows * (height + margin) + margin + 20.0);
    let mut out = String::new();
    writeln!(out, r#"<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="sans-serif">"#)?;
    writeln!(out, "{body}")?;
    let legend = ["lightest load", "middle load", "heaviest load"];
    for (i, (name, colour)) in legend.iter().zip(colours).enumerate() {
        writeln!(out, r#"<text x="{}" y="{}" font-size="11" fill="{colour}">{name}</text>"#, margin + i as f64 * 110.0, h - 8.0)?;
    }
    writeln!(out, r#"<text x="{}" y="{}" font-size="11">k against |skew| / (d_single + s)</text>"#, margin + 340.0, h - 8.0)?;
    writeln!(out, "</svg>")?;
    Ok(out)
}

// mis.txt and mis.svg of the sweeps just run, or of those written before for the cells named
pub fn write(cfg: &Config, sweeps: &[CellSweep]) -> Result<Vec<PathBuf>> {
    if sweeps.is_empty() {
        return Ok(Vec::new());
    }
    let mut cin_ff = BTreeMap::new();
    for s in sweeps {
        let model = crate::model::CellModel::read(&cfg.model_dir().join(format!("{}.toml", s.cell)))?;
        for p in &model.pins {
            cin_ff.insert((s.cell.clone(), p.pin.clone()), 0.5 * (p.rise_capacitance_ff + p.fall_capacitance_ff));
        }
        if !sweep_path(cfg, &s.cell).is_file() {
            bail!("{}: the sweep file is not written", s.cell);
        }
    }
    let dir = cfg.report_dir();
    std::fs::create_dir_all(&dir)?;
    let text_path = dir.join("mis.txt");
    let svg_path = dir.join("mis.svg");
    let (body, step_misses) = text(sweeps, &cin_ff)?;
    std::fs::write(&text_path, &body)?;
    let halvings: Vec<Halving> = sweeps.iter().flat_map(|s| s.halvings.iter().cloned()).collect();
    std::fs::write(&svg_path, svg(sweeps, &crate::mis::floors(&halvings)?)?)?;
    if !step_misses.is_empty() {
        bail!("halving the largest step moved k by {K_STEP_LIMIT} or more, see {}: {}", text_path.display(), step_misses.join("; "));
    }
    Ok(vec![text_path, svg_path])
}

// the replay report: the zero-skew arcs and their transients, the replay per class, the replay
// cases, and the step halved at the replay points
pub fn replay_text(results: &[(CellZero, FactorTable, CellReplay)]) -> Result<String> {
    let mut out = String::new();
    let corner = results.first().map(|r| r.0.corner.as_str()).unwrap_or("-");
    writeln!(out, "MIS zero-skew arcs and factor table replay at {corner}")?;
    writeln!(out)?;
    writeln!(out, "Zero-skew arcs: transients of the fit (training and probes), refinement after a miss, the worst error at the judged points over the bound (delay and transition of both copies, k over 0.05), and the limit of k at large h, g of d_MIS over g of d_single")?;
    writeln!(out, "| arc | class | transients | rounds | probes | judged points | first | worst | at (ps, fF) | g_MIS / g_single |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|")?;
    for (zero, _, _) in results {
        for a in &zero.arcs {
            writeln!(
                out,
                "| {} | {} | {} | {} | {} | {} | {:.2} | {:.2} | {:.1}, {:.3} | {:.3} |",
                zero.label(a),
                zero.cases[a.case].class().name(),
                a.training_runs,
                a.rounds,
                a.probes,
                a.judged_points,
                a.first_error,
                a.worst_error,
                a.worst_at_ps_ff[0],
                a.worst_at_ps_ff[1],
                a.mis.g / a.single.g
            )?;
        }
    }
    writeln!(out)?;
    writeln!(out, "The notes' best-case NAND2 gives k = (3 + 2h) / (6 + 4h), 0.5 at large h; the parallel arcs' g ratio above is the fitted figure beside it, not a pass mark.")?;
    writeln!(out)?;
    writeln!(out, "Runs (a run is one point of mis.sp)")?;
    writeln!(out, "| cell | zero-skew runs | from cache | core-s | replay runs | replay core-s |")?;
    writeln!(out, "|---|---|---|---|---|---|")?;
    for (zero, _, r) in results {
        writeln!(out, "| {} | {} | {} | {:.1} | {} | {:.1} |", zero.cell, zero.cost.runs, zero.cost.cached, zero.cost.core_seconds, r.runs, r.core_seconds)?;
    }
    writeln!(out)?;
    writeln!(out, "Replay points (ps, fF): never a fit, probe, judged or sweep point; skews 0, 0.375, 0.5, 0.75 and 1 times d_single + s on each input's half")?;
    for (_, _, r) in results {
        let pts: Vec<String> = r.points_ps_ff.iter().map(|p| format!("{:.1}, {:.3}", p[0], p[1])).collect();
        writeln!(out, "- {}: {}", r.cell, pts.join("; "))?;
    }
    writeln!(out)?;
    writeln!(out, "Replay per class: worst |k - k_table| (bound 0.05), worst delay and transition error over 5% or 2 ps")?;
    writeln!(out, "| cell | class | runs | k error | at | delay | at | transition | at | verdict |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|")?;
    for (_, _, r) in results {
        for c in &r.classes {
            let (k, k_at) = match &c.k {
                Some(k) => (format!("{:.3}", k.error * crate::mis::zero::K_BOUND), k.at.clone()),
                None => ("not defined".into(), "-".into()),
            };
            let verdict = if c.passes() { "within".to_string() } else { format!("misses ({:.2} of its bound)", c.ratio()) };
            writeln!(
                out,
                "| {} | {} | {} | {k} | {k_at} | {:.2} | {} | {:.2} | {} | {verdict} |",
                c.cell,
                c.class.name(),
                c.runs,
                c.delay.error,
                c.delay.at,
                c.transition.error,
                c.transition.at
            )?;
            for m in &c.zero_misses {
                writeln!(out, "  zero-skew arc beyond its bound at its judged points: {m}")?;
            }
        }
    }
    writeln!(out)?;
    writeln!(out, "Replay cases ({}): measured and table d_MIS and MIS transition (ps), errors over 5% or 2 ps, |k - k_table| (bound 0.05)", crate::mis::replay::CASES)?;
    writeln!(out, "| input | slew (ps) | load (fF) | skew (units) | d_MIS | table | error | transition | table | error | k error |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for (_, _, r) in results {
        for c in &r.cases {
            let k = c.k_error.map_or("not defined".to_string(), |e| format!("{:.3}", e * crate::mis::zero::K_BOUND));
            writeln!(
                out,
                "| {} | {:.2} | {:.3} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {k} |",
                c.label, c.slew_ps, c.load_ff, c.skew_units, c.delay_ps, c.predicted_delay_ps, c.delay_error, c.transition_ps, c.predicted_transition_ps, c.transition_error
            )?;
        }
    }
    writeln!(out)?;
    writeln!(out, "Largest step halved at the replay points and cases, zero skew (the step rule asks for a k move below {K_STEP_LIMIT})")?;
    writeln!(out, "| cell | runs | largest k move | at | largest delay move (ps) |")?;
    writeln!(out, "|---|---|---|---|---|")?;
    for (_, _, r) in results {
        let mut worst: Option<(f64, String)> = None;
        for h in &r.halved {
            if let Some(m) = h.k_move()
                && worst.as_ref().is_none_or(|w| m > w.0)
            {
                worst = Some((m, format!("{} at {:.1} ps, {:.3} fF", h.label, h.slew_ps, h.load_ff)));
            }
        }
        let delay = r.halved.iter().map(|h| h.delay_move_ps).fold(0.0, f64::max);
        let (m, at) = worst.map(|(m, a)| (format!("{m:.4}"), a)).unwrap_or(("-".into(), "-".into()));
        writeln!(out, "| {} | {} | {m} | {at} | {delay:.3} |", r.cell, r.halved.len())?;
    }
    Ok(out)
}

pub fn write_replay(cfg: &Config, results: &[(CellZero, FactorTable, CellReplay)]) -> Result<PathBuf> {
    let dir = cfg.report_dir();
    std::fs::create_dir_all(&dir)?;
    let path = dir.join("mis_replay.txt");
    std::fs::write(&path, replay_text(results)?)?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_replay_case_row_carries_its_figures_and_k_as_its_class_row_does() {
        use crate::kit::cells::{Edge, Relation};
        use crate::mis::replay::{ClassResult, Compared, Worst};
        use crate::mis::{Class, Cost};
        let class = Class { relation: Relation::Series, output_edge: Edge::Rise };
        let zero = CellZero { cell: "nor2_4".into(), corner: "tt".into(), tau_ps: 10.9, s0_ps: 53.1, slews_ps: vec![], loads_ff: vec![], cost: Cost { runs: 0, cached: 0, processes: 0, core_seconds: 0.0 }, cases: vec![], arcs: vec![] };
        let table = FactorTable { generator: "by hand".into(), cell: "nor2_4".into(), corner: "tt".into(), slews_ps: vec![], loads_ff: vec![], cases: vec![], factors: vec![] };
        // 37.03 ps measured against 38.08 in the table, 1.05 ps over a 2 ps bound; k 0.005 off
        let case = Compared {
            label: "nor2_4 B with A, output rise".into(),
            class,
            slew_ps: 94.8,
            load_ff: 2.3,
            skew_units: -0.125,
            single_delay_ps: 85.0,
            delay_ps: 77.96,
            transition_ps: 37.03,
            predicted_delay_ps: 77.46,
            predicted_single_ps: 85.2,
            predicted_transition_ps: 38.08,
            k: Some(0.9172),
            predicted_k: Some(0.9122),
            delay_error: 0.5 / 2.0,
            transition_error: 1.05 / 2.0,
            k_error: Some(0.005 / 0.05),
        };
        let worst = |error: f64| Worst { error, at: "the case".into() };
        let classes = vec![ClassResult { cell: "nor2_4".into(), class, runs: 1, k: Some(worst(0.1)), delay: worst(0.25), transition: worst(0.525), zero_misses: vec![] }];
        let replay = CellReplay { cell: "nor2_4".into(), corner: "tt".into(), points_ps_ff: vec![], compared: vec![], cases: vec![case], halved: vec![], classes, runs: 1, core_seconds: 1.0 };
        let text = replay_text(&[(zero, table, replay)]).unwrap();
        assert!(text.contains("| nor2_4 B with A, output rise | 94.80 | 2.300 | -0.125 | 77.96 | 77.46 | 0.25 | 37.03 | 38.08 | 0.53 | 0.005 |"), "{text}");
        assert!(text.contains("| nor2_4 | series rise | 1 | 0.005 |"), "{text}");
    }

    #[test]
    fn notes_ratio_by_hand() {
        // h = 1: 5 RC against 10 RC; h = 63.2: 129.4 RC against 258.8 RC
        assert!((notes_nand2_ratio(1.0) - 5.0 / 10.0).abs() < 1e-12);
        assert!((notes_nand2_ratio(63.2) - 129.4 / 258.8).abs() < 1e-12);
    }
}
