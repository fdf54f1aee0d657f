use crate::cells::{Edge, Sense};
use anyhow::{Result, anyhow};
use liberty_db::{DefaultCtx, Library};
use std::collections::BTreeSet;
use std::path::Path;

// which (related pin, sense, output edge) a written library holds for a cell
pub fn arc_edges(path: &Path, cell: &str) -> Result<BTreeSet<(String, Sense, Edge)>> {
    let lib = Library::<DefaultCtx>::parse_lib_file(path).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    let found = lib
        .cell
        .iter()
        .find(|c| c.name == cell)
        .ok_or_else(|| anyhow!("{}: no cell {cell}", path.display()))?;
    let mut set = BTreeSet::new();
    for pin in found.pin.iter() {
        for timing in pin.timing.iter() {
            let sense = match timing.timing_sense {
                Some(liberty_db::timing::TimingSenseType::PositiveUnate) => Sense::Positive,
                Some(liberty_db::timing::TimingSenseType::NegativeUnate) => Sense::Negative,
                other => return Err(anyhow!("{}: {cell} has a timing group with sense {other:?}", path.display())),
            };
            for related in timing.related_pin.inner.iter() {
                if timing.cell_rise.is_some() && timing.rise_transition.is_some() {
                    set.insert((related.to_string(), sense, Edge::Rise));
                }
                if timing.cell_fall.is_some() && timing.fall_transition.is_some() {
                    set.insert((related.to_string(), sense, Edge::Fall));
                }
            }
        }
    }
    Ok(set)
}
