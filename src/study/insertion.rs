use crate::kit::cells::Cell;
use crate::kit::config::{Config, TableRule};
use crate::model::flow;
use crate::kit::Corner;
use crate::tables::liberty;
use crate::model::{ArcModel, CellModel, Form};
use crate::model::points::ProbeOrder;
use crate::model::stop::StopRule;
use crate::kit::pending::Pending;
use crate::checks::lattice::{self, StudyCell};
use crate::study::{self, Setting};
use crate::study::judge::{EdgeFigures, gather, judge_parts};
use crate::tables::Table;
use crate::tables::late::{self, ArcTables};
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::path::PathBuf;

// the shares of the manual's table, an index pair for each table and then one for the cell
pub const RULES: [TableRule; 10] = [
    TableRule { share: 0.01, shared_index: false },
    TableRule { share: 0.05, shared_index: false },
    TableRule { share: 0.1, shared_index: false },
    TableRule { share: 0.15, shared_index: false },
    TableRule { share: 0.2, shared_index: false },
    TableRule { share: 0.3, shared_index: false },
    TableRule { share: 0.1, shared_index: true },
    TableRule { share: 0.2, shared_index: true },
    TableRule { share: 0.3, shared_index: true },
    TableRule { share: 0.5, shared_index: true },
];

const STUDY_FIRST: &str = "run `evenswitch study` first";

// one study cell fitted as the product fits it, with the points that each arc state's fit took
pub struct Fitted {
    pub study: StudyCell,
    pub cell: Cell,
    pub model: CellModel,
    pub taken: Vec<Vec<(f64, f64)>>,
}

pub fn check_share(share: f64) -> Result<()> {
    if !(share > 0.0 && share < 1.0) {
        bail!("index insertion share {share} is not between 0 and 1");
    }
    Ok(())
}

// study data, cell records and corner record, all written by the study
pub fn read_inputs(cfg: &Config) -> Result<(Vec<StudyCell>, Vec<Cell>, Corner)> {
    let studies = study::read_study(cfg)?;
    for (study, &name) in studies.iter().zip(lattice::STUDY_CELLS) {
        if study.cell != name || study.corner != cfg.corner {
            bail!(
                "study data of {name} at {} holds {} at {}; {STUDY_FIRST}",
                cfg.corner,
                study.cell,
                study.corner
            );
        }
    }
    let cells = studies
        .iter()
        .map(|s| flow::read_cell(cfg, &s.cell))
        .collect::<Result<Vec<_>>>()
        .with_context(|| format!("the cell records under build/cells are written by the study; {STUDY_FIRST}"))?;
    let path = cfg.build.join("kit").join(format!("{}.toml", cfg.corner));
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading the corner record {}; {STUDY_FIRST}", path.display()))?;
    let corner: Corner = toml::from_str(&text).map_err(|e| anyhow!("corner record {}: {e}", path.display()))?;
    if corner.name != cfg.corner {
        bail!("corner record {} is of {}", path.display(), corner.name);
    }
    Ok((studies, cells, corner))
}

// the stop count that the product's rule gives on the state's trace, then the fit on that many
// points of the product's probe order
pub fn fit_state(s: &Setting) -> Result<(ArcModel, Vec<(f64, f64)>)> {
    fit_state_with(s, flow::FORM, flow::ORDER, &flow::STOP_RULE)
}

pub fn fit_state_with(s: &Setting, form: Form, order: ProbeOrder, rule: &StopRule) -> Result<(ArcModel, Vec<(f64, f64)>)> {
    let label = study::setting_label(s);
    let trace = study::trace_for(s, form, order, rule).with_context(|| format!("tracing {label}"))?;
    study::state_model(s, form, order, trace.stop(rule))
}

pub fn fit_cells(studies: &[StudyCell], cells: Vec<Cell>, corner: &Corner, jobs: usize) -> Result<Vec<Fitted>> {
    if studies.len() != cells.len() {
        bail!("{} study cells against {} cell records", studies.len(), cells.len());
    }
    let settings = study::settings(studies, corner)?;
    let mut fits = study::parallel_map(&settings, jobs, &fit_state).into_iter();
    let mut out = Vec::new();
    for (study, cell) in studies.iter().zip(cells) {
        if cell.name != study.cell {
            bail!("cell record {} where the study holds {}", cell.name, study.cell);
        }
        let (model, taken) = gather(study, &mut fits)?;
        out.push(Fitted { study: study.clone(), cell, model, taken });
    }
    Ok(out)
}

pub fn judge(fitted: &Fitted, tables: &[ArcTables]) -> Result<Vec<EdgeFigures>> {
    judge_parts(&fitted.study, &fitted.model, &fitted.taken, tables)
}

// the arc edge with the greatest figure; a tie keeps the first, and a figure that is not a number fails
pub fn greatest(edges: &[EdgeFigures], figure: fn(&EdgeFigures) -> f64) -> Result<&EdgeFigures> {
    let mut best = edges.first().ok_or_else(|| anyhow!("no arc edge to judge"))?;
    for e in edges {
        if figure(e).is_nan() {
            bail!("{}: a figure is not a number", e.label);
        }
        if figure(e) > figure(best) {
            best = e;
        }
    }
    Ok(best)
}

// least and greatest count of index points on the slew axis, then on the load axis
pub fn axis_spans(tables: &[&Table]) -> Result<((usize, usize), (usize, usize))> {
    if tables.is_empty() {
        bail!("no table to count");
    }
    let span = |count: fn(&Table) -> usize| {
        let counts = tables.iter().map(|t| count(t));
        (counts.clone().min().unwrap_or(0), counts.max().unwrap_or(0))
    };
    Ok((span(|t| t.index_1.len()), span(|t| t.index_2.len())))
}

pub struct ShareRow {
    pub rule: TableRule,
    pub slew_points: (usize, usize),
    pub load_points: (usize, usize),
    pub bytes: usize,
    pub departure: EdgeFigures,
    // the arc edge whose written error is worst
    pub written: EdgeFigures,
    pub model: EdgeFigures,
    pub edges: usize,
    pub judged: usize,
    pub nodes: usize,
}

impl ShareRow {
    // error added by tabulation where the written error is worst
    pub fn added(&self) -> f64 {
        self.written.written - self.written.model
    }
}

pub fn share_row(fitted: &[Fitted], corner: &Corner, rule: TableRule) -> Result<ShareRow> {
    check_share(rule.share)?;
    let mut all = Vec::new();
    let mut edges = Vec::new();
    let mut bytes = 0;
    for f in fitted {
        let tables = late::cell_tables(&f.model, rule)?;
        let cell = late::liberty_cell(&corner.name, &f.cell, &f.model, &tables, &Pending::default())?
            .ok_or_else(|| anyhow!("{}: no arc to write", f.cell.name))?;
        bytes += liberty::write_library(corner, &[cell])?.len();
        edges.extend(judge(f, &tables)?);
        all.extend(tables);
    }
    let written: Vec<&Table> = all.iter().flat_map(|t| [&t.delay, &t.transition]).collect();
    let (slew_points, load_points) = axis_spans(&written)?;
    Ok(ShareRow {
        rule,
        slew_points,
        load_points,
        bytes,
        departure: greatest(&edges, |e| e.departure)?.clone(),
        written: greatest(&edges, |e| e.written)?.clone(),
        model: greatest(&edges, |e| e.model)?.clone(),
        edges: edges.len(),
        judged: edges.iter().map(|e| e.judged).sum(),
        nodes: edges.iter().map(|e| e.nodes).sum(),
    })
}

pub fn report_text(corner: &str, fitted: &[Fitted], rows: &[ShareRow]) -> Result<String> {
    let counts: Vec<usize> = fitted.iter().flat_map(|f| f.model.arcs.iter().map(|a| a.training_runs)).collect();
    let median = study::median(&counts).ok_or_else(|| anyhow!("no arc state was fitted"))?;
    let names: Vec<&str> = fitted.iter().map(|f| f.model.cell.as_str()).collect();
    let rule = flow::STOP_RULE;
    let (edges, judged) = rows.first().map_or((0, 0), |r| (r.edges, r.judged / 2));

    let mut out = String::from("written by `evenswitch insertion`\n\n");
    writeln!(out, "study cells at {corner}: {}, {} arc states", names.join(", "), counts.len())?;
    writeln!(
        out,
        "fitted on the study's lattice runs as the product fits: {} base, {} order, stop rule {} with least {}, rounds of {}, margin {} and cap {}",
        flow::FORM.name(),
        flow::ORDER.name(),
        rule.test.name(),
        rule.least,
        rule.round,
        rule.margin,
        rule.cap
    )?;
    writeln!(
        out,
        "transients an arc state: median {median}, least {}, greatest {}",
        counts.iter().min().unwrap_or(&0),
        counts.iter().max().unwrap_or(&0)
    )?;
    writeln!(
        out,
        "judged: {judged} points over {edges} arc edges, the study lattice points that no side state's fit took, in the delay and the transition table"
    )?;
    writeln!(out, "written error: the late table against the greatest run over side states; model error: each side state against its own runs")?;
    writeln!(out, "size: the Liberty text of every cell with every arc edge written, in KB of 1000 bytes")?;
    writeln!(out)?;
    out.push_str(
        "The study lattice is the kit grid and its log midpoints, and insertion splits an interval at its\n\
         log midpoint, so most judged points are nodes of the written tables or points at which insertion\n\
         compared a table with its model. The written error there is close to the model's. The table-model\n\
         figure is taken at four log steps of every interval, cell interiors included, and is the main figure.\n\n",
    );

    out.push_str(
        "| share | index pair | slew points | load points | size KB | table-model / bound | written / bound | model / bound | added at the worst written edge | judged points on nodes |\n",
    );
    out.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for r in rows {
        writeln!(
            out,
            "| {} | {} | {} to {} | {} to {} | {:.0} | {:.2} | {:.2} | {:.2} | {:.2} | {} of {} |",
            r.rule.share,
            if r.rule.shared_index { "one for the cell" } else { "each table" },
            r.slew_points.0,
            r.slew_points.1,
            r.load_points.0,
            r.load_points.1,
            r.bytes as f64 / 1000.0,
            r.departure.departure,
            r.written.written,
            r.model.model,
            r.added(),
            r.nodes,
            r.judged
        )?;
    }

    out.push_str("\nworst arc edges\n\n| share | index pair | table-model | written | model |\n|---|---|---|---|---|\n");
    for r in rows {
        writeln!(
            out,
            "| {} | {} | {} | {} | {} |",
            r.rule.share,
            if r.rule.shared_index { "one for the cell" } else { "each table" },
            r.departure.label,
            r.written.label,
            r.model.label
        )?;
    }
    Ok(out)
}

pub fn run(cfg: &Config) -> Result<(PathBuf, String)> {
    let (studies, cells, corner) = read_inputs(cfg)?;
    eprintln!("fitting the arc states of {} study cells on {} threads", studies.len(), cfg.jobs);
    let fitted = fit_cells(&studies, cells, &corner, cfg.jobs)?;
    let rows: Vec<ShareRow> = study::parallel_map(&RULES, cfg.jobs, &|rule: &TableRule| share_row(&fitted, &corner, *rule))
        .into_iter()
        .collect::<Result<_>>()?;
    let text = report_text(&cfg.corner, &fitted, &rows)?;
    std::fs::create_dir_all(cfg.report_dir())?;
    let path = cfg.report_dir().join("insertion.txt");
    std::fs::write(&path, &text).with_context(|| format!("writing {}", path.display()))?;
    Ok((path, text))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::{self, Edge, Sense};
    use crate::kit::config::TABLE_RULE;
    use crate::model;
    use crate::runs::session::Point;
    use crate::checks::lattice::StudyArc;

    const SLEWS_PS: [f64; 4] = [10.0, 40.0, 160.0, 640.0];
    const LOADS_FF: [f64; 4] = [1.0, 4.0, 16.0, 64.0];

    fn corner() -> Corner {
        toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap()
    }

    fn fitted() -> Vec<Fitted> {
        let study = study::sample_study("inv_2", &SLEWS_PS, &LOADS_FF);
        fit_cells(&[study], vec![cells::sample_inverter("inv_2")], &corner(), 2).unwrap()
    }

    #[test]
    fn a_smaller_share_gives_more_points_and_a_lesser_departure() {
        let fitted = fitted();
        let runs = fitted[0].model.arcs[0].training_runs;
        assert!((flow::STOP_RULE.least..=40).contains(&runs), "{runs}");
        assert_eq!(fitted[0].taken[0].len(), runs);

        let corner = corner();
        let fine = share_row(&fitted, &corner, TableRule { share: 0.05, shared_index: false }).unwrap();
        let coarse = share_row(&fitted, &corner, TableRule { share: 0.3, shared_index: false }).unwrap();
        assert!(fine.slew_points.0 >= coarse.slew_points.0 && fine.slew_points.1 >= coarse.slew_points.1);
        assert!(fine.load_points.0 >= coarse.load_points.0 && fine.load_points.1 >= coarse.load_points.1);
        assert!(fine.slew_points.1 + fine.load_points.1 > coarse.slew_points.1 + coarse.load_points.1);
        assert!(fine.bytes > coarse.bytes);
        assert!(fine.departure.departure <= coarse.departure.departure);
        assert!(coarse.departure.departure > 0.0);

        // the model and the judged points do not follow the share
        assert_eq!((fine.model.model, &fine.model.label), (coarse.model.model, &coarse.model.label));
        assert_eq!((fine.judged, coarse.judged), (4 * (49 - runs), 4 * (49 - runs)));
        assert!(fine.nodes >= coarse.nodes && fine.nodes <= fine.judged);

        let text = report_text("tt", &fitted, &[fine, coarse]).unwrap();
        assert!(text.starts_with("written by `evenswitch insertion`\n"), "{text}");
        assert!(text.contains("kit grid and its log midpoints"), "{text}");
        assert!(text.contains("| 0.05 | each table |") && text.contains("| 0.3 | each table |"), "{text}");
    }

    fn config(build: &std::path::Path) -> Config {
        Config {
            pdk_root: PathBuf::from("/nonexistent"),
            project: build.to_path_buf(),
            build: build.to_path_buf(),
            corner: "tt".into(),
            cells: lattice::STUDY_CELLS.iter().map(|c| c.to_string()).collect(),
            jobs: 2,
            batch_points: 1,
            tables: TABLE_RULE,
        }
    }

    fn error_of<T>(result: Result<T>) -> String {
        match result {
            Ok(_) => panic!("an error was expected"),
            Err(e) => format!("{e:#}"),
        }
    }

    #[test]
    fn missing_or_garbled_study_data_fails() {
        let dir = std::env::temp_dir().join(format!("evenswitch-insertion-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        let cfg = config(&dir);
        let e = error_of(read_inputs(&cfg));
        assert!(e.contains("`evenswitch study`"), "{e}");

        let study_dir = lattice::study_dir(&cfg);
        std::fs::create_dir_all(&study_dir).unwrap();
        let write_study = |name: &str, holds: &str| {
            let text = toml::to_string(&study::sample_study(holds, &[10.0, 40.0, 640.0], &[1.0, 8.0, 64.0])).unwrap();
            std::fs::write(study_dir.join(format!("{name}.toml")), text).unwrap();
        };
        for name in lattice::STUDY_CELLS {
            write_study(name, name);
        }
        let (last, rest) = lattice::STUDY_CELLS.split_last().unwrap();
        std::fs::remove_file(study_dir.join(format!("{last}.toml"))).unwrap();
        let e = error_of(read_inputs(&cfg));
        assert!(e.contains("`evenswitch study`") && e.contains(last), "{e}");
        write_study(last, rest[0]);
        let e = error_of(read_inputs(&cfg));
        assert!(e.contains("`evenswitch study`") && e.contains(&format!("holds {}", rest[0])), "{e}");
        write_study(last, last);

        // cell records, then the corner record
        let e = error_of(read_inputs(&cfg));
        assert!(e.contains("`evenswitch study`") && e.contains("cell records"), "{e}");
        std::fs::create_dir_all(dir.join("cells")).unwrap();
        for name in lattice::STUDY_CELLS {
            std::fs::write(dir.join("cells").join(format!("{name}.toml")), toml::to_string(&cells::sample_inverter(name)).unwrap()).unwrap();
        }
        let e = error_of(read_inputs(&cfg));
        assert!(e.contains("`evenswitch study`") && e.contains("corner record"), "{e}");
        std::fs::create_dir_all(dir.join("kit")).unwrap();
        std::fs::write(dir.join("kit/tt.toml"), "name = 3").unwrap();
        assert!(error_of(read_inputs(&cfg)).contains("corner record"));
        std::fs::write(dir.join("kit/tt.toml"), toml::to_string(&corner()).unwrap()).unwrap();
        let (studies, cells, _) = read_inputs(&cfg).unwrap();
        assert_eq!((studies.len(), cells.len()), (lattice::STUDY_CELLS.len(), lattice::STUDY_CELLS.len()));
        let (path, text) = run(&cfg).unwrap();
        assert_eq!(path, dir.join("report/tt/insertion.txt"));
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text);
        assert!(text.starts_with("written by `evenswitch insertion`\n"), "{text}");
        assert_eq!(text.matches("| one for the cell |").count(), 8, "{text}");
        assert!(text.contains(&format!("judged: {} points over {} arc edges", 4 * lattice::STUDY_CELLS.len(), 2 * lattice::STUDY_CELLS.len())), "{text}");

        std::fs::write(study_dir.join("nor2_1.toml"), "cell = [").unwrap();
        let e = error_of(read_inputs(&cfg));
        assert!(e.contains("`evenswitch study`") && e.contains("nor2_1"), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_share_outside_zero_and_one_fails() {
        for share in [0.0, 1.0, -0.1, 1.000_001, f64::NAN, f64::INFINITY] {
            let e = error_of(check_share(share));
            assert!(e.contains("not between 0 and 1"), "{share}: {e}");
            let e = error_of(share_row(&[], &corner(), TableRule { share, shared_index: false }));
            assert!(e.contains("not between 0 and 1"), "{share}: {e}");
        }
        check_share(1e-9).unwrap();
        check_share(0.999_999).unwrap();
        // a share within the limits on no cell has nothing to count
        assert!(error_of(share_row(&[], &corner(), TableRule { share: 0.5, shared_index: true })).contains("no table"));
    }

    fn figures(label: &str, written: f64, model: f64, departure: f64) -> EdgeFigures {
        EdgeFigures { label: label.into(), written, model, departure, judged: 2, nodes: 1 }
    }

    #[test]
    fn greatest_in_both_orders() {
        let a = figures("a", 0.9, 0.5, 0.2);
        let b = figures("b", 0.7, 0.6, 0.3);
        for edges in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            assert_eq!(greatest(&edges, |e| e.written).unwrap().label, "a");
            assert_eq!(greatest(&edges, |e| e.model).unwrap().label, "b");
            assert_eq!(greatest(&edges, |e| e.departure).unwrap().label, "b");
        }
        // a tie keeps the first
        let c = figures("c", 0.9, 0.1, 0.1);
        assert_eq!(greatest(&[a.clone(), c.clone()], |e| e.written).unwrap().label, "a");
        assert_eq!(greatest(&[c, a.clone()], |e| e.written).unwrap().label, "c");
        let nan = figures("nan", f64::NAN, 0.1, 0.1);
        assert!(greatest(&[a.clone(), nan.clone()], |e| e.written).is_err());
        assert!(greatest(&[nan, a], |e| e.written).is_err());
        assert!(greatest(&[], |e| e.written).is_err());
    }

    #[test]
    fn axis_spans_in_both_orders() {
        let table = |slews: usize, loads: usize| Table {
            index_1: (1..=slews).map(|k| k as f64).collect(),
            index_2: (1..=loads).map(|k| k as f64).collect(),
            values: vec![vec![0.0; loads]; slews],
        };
        let (a, b) = (table(7, 12), table(9, 8));
        assert_eq!(axis_spans(&[&a, &b]).unwrap(), ((7, 9), (8, 12)));
        assert_eq!(axis_spans(&[&b, &a]).unwrap(), ((7, 9), (8, 12)));
        assert!(axis_spans(&[]).is_err());
    }

    // two side states of one arc on the sample model, the second above the model by half at one
    // point, in either order
    fn two_states(bumped_first: bool) -> Fitted {
        let edge = |e: Edge| model::sample_edge(e, 1.0, 1.0, 1.0, 1.0);
        let state = |side: bool| ArcModel {
            pin: "A".into(),
            sense: Sense::Negative,
            side_state: [("B".to_string(), side)].into_iter().collect(),
            cin_ff: 2.0,
            vm_v: 0.8,
            drive: model::sample_drive(),
            training_runs: 7,
            edges: vec![edge(Edge::Rise), edge(Edge::Fall)],
            refinement: Default::default(),
        };
        let m = model::sample_cell("nand2_1", vec![state(true), state(false)]);
        let slews: Vec<f64> = m.slews_ps.iter().map(|s| s * 1e-12).collect();
        let loads: Vec<f64> = m.loads_ff.iter().map(|c| c * 1e-15).collect();
        let (rise, fall) = (m.edge(&m.arcs[0], Edge::Rise).unwrap(), m.edge(&m.arcs[0], Edge::Fall).unwrap());
        let exact: Vec<Point> = crate::model::points::lattice(&slews, &loads)
            .into_iter()
            .map(|(s, c)| Point {
                slew: s,
                load: c,
                cell_rise: rise.delay(s, c),
                cell_fall: fall.delay(s, c),
                rise_transition: rise.transition(s, c),
                fall_transition: fall.transition(s, c),
            })
            .collect();
        let mut bumped = exact.clone();
        bumped[4].cell_rise *= 1.5;
        let arc = |side: bool, points: Vec<Point>| StudyArc {
            pin: "A".into(),
            sense: Sense::Negative,
            side_state: [("B".to_string(), side)].into_iter().collect(),
            cin_ff: 2.0,
            vm_v: 0.8,
            drive: model::sample_drive(),
            points,
        };
        let arcs = if bumped_first { vec![arc(true, bumped), arc(false, exact)] } else { vec![arc(true, exact), arc(false, bumped)] };
        let study = StudyCell {
            cell: m.cell.clone(),
            corner: "tt".into(),
            tau_ps: m.tau_ps,
            p_inv: m.p_inv,
            s0_ps: m.s0_ps,
            slews_ps: m.slews_ps.clone(),
            loads_ff: m.loads_ff.clone(),
            pins: Vec::new(),
            arcs,
        };
        // the fit took the grid corners, so the lattice's midpoints are judged
        let corners: Vec<(f64, f64)> = slews.iter().flat_map(|&s| loads.iter().map(move |&c| (s, c))).collect();
        Fitted { study, cell: cells::sample_inverter("nand2_1"), taken: vec![corners.clone(), corners], model: m }
    }

    #[test]
    fn the_late_run_is_the_greatest_over_side_states() {
        for bumped_first in [true, false] {
            let f = two_states(bumped_first);
            let tables = late::cell_tables(&f.model, TABLE_RULE).unwrap();
            let edges = judge(&f, &tables).unwrap();
            assert_eq!(edges.len(), 2);
            let rise = edges.iter().find(|e| e.label.ends_with("/rise")).unwrap();
            let fall = edges.iter().find(|e| e.label.ends_with("/fall")).unwrap();
            // the bumped state is judged late, and the model of that state misses it too
            assert!(rise.written > 3.0 && rise.model > 3.0, "{rise:?}");
            assert!(fall.written < 0.3 && fall.model < 1e-9, "{fall:?}");
            assert_eq!((rise.judged, fall.judged), (10, 10));
        }
    }
}
