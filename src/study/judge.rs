use crate::checks::lattice::StudyCell;
use crate::checks::validate;
use crate::kit::cells::{Edge, Sense};
use crate::kit::config::{arc_label, edge_name};
use crate::model::{ArcModel, CellModel};
use crate::runs::session::Point;
use crate::tables::Table;
use crate::tables::late::ArcTables;
use anyhow::{Context, Result, anyhow, bail};

// the next fits, one for each arc state of a study cell, as its cell model and the points each took
pub fn gather(
    study: &StudyCell,
    fits: &mut impl Iterator<Item = Result<(ArcModel, Vec<(f64, f64)>)>>,
) -> Result<(CellModel, Vec<Vec<(f64, f64)>>)> {
    let mut arcs = Vec::new();
    let mut taken = Vec::new();
    for _ in &study.arcs {
        let (arc, points) = fits.next().ok_or_else(|| anyhow!("{}: a fit is missing", study.cell))??;
        arcs.push(arc);
        taken.push(points);
    }
    Ok((cell_model(study, arcs)?, taken))
}

// a study cell's fitted arc states as a cell model; the study data holds no p_inv, and
// tabulation does not read it
pub fn cell_model(study: &StudyCell, arcs: Vec<ArcModel>) -> Result<CellModel> {
    let model = CellModel {
        cell: study.cell.clone(),
        corner: study.corner.clone(),
        tau_ps: study.tau_ps,
        p_inv: f64::NAN,
        s0_ps: study.s0_ps,
        slews_ps: study.slews_ps.clone(),
        loads_ff: study.loads_ff.clone(),
        pins: study.pins.clone(),
        arcs,
    };
    model.check().with_context(|| format!("model of {}", study.cell))?;
    Ok(model)
}

// figures of one arc edge under one table rule, errors as multiples of the bound
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeFigures {
    pub label: String,
    pub written: f64,
    pub model: f64,
    pub departure: f64,
    // judged points of the edge's two tables, and how many of them are nodes of their table
    pub judged: usize,
    pub nodes: usize,
}

fn is_node(table: &Table, slew: f64, load: f64) -> bool {
    let on = |axis: &[f64], v: f64| axis.iter().any(|&a| (a / v).ln().abs() < 1e-6);
    on(&table.index_1, slew) && on(&table.index_2, load)
}

// the written tables against the late runs and each state's model against its own runs, at the
// lattice points that no side state's fit took
pub fn judge_parts(study: &StudyCell, m: &CellModel, taken: &[Vec<(f64, f64)>], tables: &[ArcTables]) -> Result<Vec<EdgeFigures>> {
    if taken.len() != m.arcs.len() || study.arcs.len() != m.arcs.len() {
        bail!("{}: {} arc states fitted against {} in the study", m.cell, m.arcs.len(), study.arcs.len());
    }
    let mut groups: Vec<(String, Sense, Vec<usize>)> = Vec::new();
    for (k, arc) in m.arcs.iter().enumerate() {
        match groups.iter_mut().find(|g| g.0 == arc.pin && g.1 == arc.sense) {
            Some(group) => group.2.push(k),
            None => groups.push((arc.pin.clone(), arc.sense, vec![k])),
        }
    }

    let mut out = Vec::new();
    for (pin, sense, states) in &groups {
        let taken = |p: &Point| {
            states.iter().any(|&k| taken[k].iter().any(|&t| crate::model::points::same(t, (p.slew, p.load))))
        };
        let by_state: Vec<Vec<Point>> = states
            .iter()
            .map(|&k| study.arcs[k].points.iter().filter(|p| !taken(p)).copied().collect())
            .collect();
        // every state holds the whole lattice in one order, so the rows line up
        let late: Vec<Point> = (0..by_state[0].len())
            .map(|i| validate::late_point(&by_state.iter().map(|v| v[i]).collect::<Vec<_>>()))
            .collect::<Result<_>>()
            .with_context(|| format!("late runs of {}", arc_label(&m.cell, pin, *sense)))?;
        for edge in [Edge::Rise, Edge::Fall] {
            let label = format!("{}/{}", arc_label(&m.cell, pin, *sense), edge_name(edge));
            let found = tables
                .iter()
                .find(|t| &t.pin == pin && t.sense == *sense && t.edge == edge)
                .ok_or_else(|| anyhow!("no late table for {label}"))?;
            let written = validate::worst_of(validate::written_errors(found, &late)?).with_context(|| format!("judging {label}"))?;
            let mut model = Vec::new();
            for (&k, points) in states.iter().zip(&by_state) {
                model.extend(validate::model_errors(&m.edge(&m.arcs[k], edge)?, points, edge));
            }
            let model = validate::worst_of(model).with_context(|| format!("judging the model of {label}"))?;
            let nodes = late
                .iter()
                .map(|p| [&found.delay, &found.transition].into_iter().filter(|t| is_node(t, p.slew, p.load)).count())
                .sum();
            out.push(EdgeFigures {
                label,
                written: written.ratio,
                model: model.ratio,
                departure: found.departure.ratio,
                judged: 2 * late.len(),
                nodes,
            });
        }
    }
    Ok(out)
}
