use anyhow::{Result, bail};
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

// a measured residual of the fitted form, kept in the model file
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub struct Node {
    pub slew_ps: f64,
    pub load_ff: f64,
    pub delay_ps: f64,
    pub transition_ps: f64,
}

// how slew and load are mapped onto [0, 1] before the spline
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq)]
pub enum Scale {
    #[serde(rename = "log")]
    Log,
    #[serde(rename = "root")]
    Root,
}

impl Scale {
    pub const ALL: [Scale; 2] = [Scale::Log, Scale::Root];

    fn unit(self, v: f64, axis: (f64, f64)) -> f64 {
        match self {
            Scale::Log => (v.ln() - axis.0.ln()) / (axis.1.ln() - axis.0.ln()),
            Scale::Root => (v.sqrt() - axis.0.sqrt()) / (axis.1.sqrt() - axis.0.sqrt()),
        }
    }
}

// thin-plate spline in scaled slew and load, exact at every node
#[derive(Debug, Clone)]
pub struct Surface {
    nodes: Vec<(f64, f64)>,
    weights: Vec<f64>,
    plane: [f64; 3],
    slew_axis: (f64, f64),
    load_axis: (f64, f64),
    scale: Scale,
}

fn kernel(r2: f64) -> f64 {
    if r2 <= 0.0 { 0.0 } else { 0.5 * r2 * r2.ln() }
}

// lu with partial pivoting; a pivot under 1e-12 of the largest entry means collinear points, so
// refuse it rather than let a near-zero pivot blow up the weights
fn solve(a: DMatrix<f64>, b: &DVector<f64>) -> Option<DVector<f64>> {
    let floor = 1e-12 * a.amax();
    let lu = a.lu();
    if lu.u().diagonal().iter().any(|pivot| !(pivot.abs() >= floor)) {
        return None;
    }
    lu.solve(b)
}

impl Surface {
    // axes are (least, greatest) of the kit grid, so both coordinates run over [0, 1]
    pub fn fit(
        points: &[(f64, f64, f64)],
        slew_axis: (f64, f64),
        load_axis: (f64, f64),
        scale: Scale,
    ) -> Result<Surface> {
        if points.len() < 3 {
            bail!("a residual surface needs three points, got {}", points.len());
        }
        if points.iter().any(|p| !(p.0 > 0.0 && p.1 > 0.0 && p.2.is_finite())) {
            bail!("a residual point is not a positive slew and load with a finite value");
        }
        let to_unit = |v: f64, axis: (f64, f64)| scale.unit(v, axis);
        let nodes: Vec<(f64, f64)> = points
            .iter()
            .map(|p| (to_unit(p.0, slew_axis), to_unit(p.1, load_axis)))
            .collect();
        for i in 0..nodes.len() {
            for j in 0..i {
                if (nodes[i].0 - nodes[j].0).hypot(nodes[i].1 - nodes[j].1) < 1e-9 {
                    bail!(
                        "two residual points coincide at {:.4e} s, {:.4e} F",
                        points[i].0,
                        points[i].1
                    );
                }
            }
        }
        let n = nodes.len();
        let size = n + 3;
        let mut a = DMatrix::zeros(size, size);
        let mut b = DVector::zeros(size);
        for i in 0..n {
            for j in 0..n {
                let (du, dv) = (nodes[i].0 - nodes[j].0, nodes[i].1 - nodes[j].1);
                a[(i, j)] = kernel(du * du + dv * dv);
            }
            let row = [1.0, nodes[i].0, nodes[i].1];
            for k in 0..3 {
                a[(i, n + k)] = row[k];
                a[(n + k, i)] = row[k];
            }
            b[i] = points[i].2;
        }
        let Some(x) = solve(a, &b) else {
            bail!("the residual points are collinear, so no surface passes through them");
        };
        Ok(Surface {
            nodes,
            weights: x.as_slice()[..n].to_vec(),
            plane: [x[n], x[n + 1], x[n + 2]],
            slew_axis,
            load_axis,
            scale,
        })
    }

    pub fn value(&self, slew: f64, load: f64) -> f64 {
        let u = self.scale.unit(slew, self.slew_axis);
        let v = self.scale.unit(load, self.load_axis);
        let bend: f64 = self
            .nodes
            .iter()
            .zip(&self.weights)
            .map(|(node, w)| w * kernel((u - node.0).powi(2) + (v - node.1).powi(2)))
            .sum();
        bend + self.plane[0] + self.plane[1] * u + self.plane[2] * v
    }
}

// worst leave-one-out error of a scale, as a multiple of the bound; points are (slew, load, residual, form value)
pub fn leave_one_out(
    points: &[(f64, f64, f64, f64)],
    slew_axis: (f64, f64),
    load_axis: (f64, f64),
    scale: Scale,
) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for i in 0..points.len() {
        let rest: Vec<(f64, f64, f64)> = points
            .iter()
            .enumerate()
            .filter(|(k, _)| *k != i)
            .map(|(_, p)| (p.0, p.1, p.2))
            .collect();
        let surface = Surface::fit(&rest, slew_axis, load_axis, scale)?;
        let (slew, load, residual, form) = points[i];
        let predicted = form + surface.value(slew, load) * 1e-12;
        let measured = form + residual * 1e-12;
        let error = crate::model::fit::error_ratio(predicted, measured);
        if !error.is_finite() {
            bail!("leave-one-out error at {:.2} ps, {:.3} fF is not a number", slew * 1e12, load * 1e15);
        }
        worst = worst.max(error);
    }
    Ok(worst)
}

// the scale with the lesser leave-one-out error; a tie keeps the first
pub fn lesser(candidates: &[(Scale, f64)]) -> Result<Scale> {
    let mut best = *candidates
        .first()
        .ok_or_else(|| anyhow::anyhow!("no scale to choose from"))?;
    for &(scale, error) in candidates {
        if !error.is_finite() {
            bail!("a leave-one-out error is not finite");
        }
        if error < best.1 {
            best = (scale, error);
        }
    }
    Ok(best.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: (f64, f64) = (10e-12, 1.5e-9);
    const LOADS: (f64, f64) = (0.5e-15, 260e-15);

    #[test]
    fn exact_at_every_node() {
        let pts = [
            (10e-12, 0.5e-15, 3.0),
            (1.5e-9, 0.5e-15, -7.0),
            (10e-12, 260e-15, 1.0),
            (1.5e-9, 260e-15, 11.0),
            (122e-12, 11e-15, 2.5),
        ];
        let s = Surface::fit(&pts, SLEWS, LOADS, Scale::Log).unwrap();
        for p in pts {
            assert!((s.value(p.0, p.1) - p.2).abs() < 1e-9);
        }
    }

    #[test]
    fn a_plane_in_log_axes_is_reproduced_off_the_nodes() {
        let plane = |s: f64, c: f64| 2.0 + 3.0 * (s / 10e-12).ln() - 1.5 * (c / 0.5e-15).ln();
        let nodes = [
            (10e-12, 0.5e-15),
            (1.5e-9, 0.5e-15),
            (10e-12, 260e-15),
            (1.5e-9, 260e-15),
            (122e-12, 11e-15),
        ];
        let pts: Vec<(f64, f64, f64)> = nodes.iter().map(|&(s, c)| (s, c, plane(s, c))).collect();
        let s = Surface::fit(&pts, SLEWS, LOADS, Scale::Log).unwrap();
        // off the nodes in both axes, and in the last interval of each
        for (sl, ld) in [(50e-12, 3e-15), (1.2e-9, 200e-15), (700e-12, 1e-15)] {
            assert!((s.value(sl, ld) - plane(sl, ld)).abs() < 1e-9);
        }
    }

    #[test]
    fn lesser_both_orders() {
        assert_eq!(lesser(&[(Scale::Log, 0.9), (Scale::Root, 0.4)]).unwrap(), Scale::Root);
        assert_eq!(lesser(&[(Scale::Root, 0.4), (Scale::Log, 0.9)]).unwrap(), Scale::Root);
        assert!(lesser(&[]).is_err());
        assert!(lesser(&[(Scale::Log, f64::NAN), (Scale::Root, 0.4)]).is_err());
        assert!(lesser(&[(Scale::Root, 0.4), (Scale::Log, f64::NAN)]).is_err());
        assert!(lesser(&[(Scale::Log, f64::NAN)]).is_err());
        assert_eq!(lesser(&[(Scale::Log, 0.4)]).unwrap(), Scale::Log);
    }

    #[test]
    fn root_scale_is_exact_at_nodes_too() {
        let pts = [
            (10e-12, 0.5e-15, 3.0),
            (1.5e-9, 0.5e-15, -7.0),
            (10e-12, 260e-15, 1.0),
            (1.5e-9, 260e-15, 11.0),
            (122e-12, 11e-15, 2.5),
        ];
        let s = Surface::fit(&pts, SLEWS, LOADS, Scale::Root).unwrap();
        for p in pts {
            assert!((s.value(p.0, p.1) - p.2).abs() < 1e-9);
        }
    }

    #[test]
    fn leave_one_out_of_a_plane_is_exact() {
        let plane = |s: f64, c: f64| 2.0 + 3.0 * (s / 10e-12).ln() - 1.5 * (c / 0.5e-15).ln();
        let nodes = [
            (10e-12, 0.5e-15),
            (1.5e-9, 0.5e-15),
            (10e-12, 260e-15),
            (1.5e-9, 260e-15),
            (122e-12, 11e-15),
            (40e-12, 90e-15),
        ];
        let pts: Vec<(f64, f64, f64, f64)> = nodes.iter().map(|&(s, c)| (s, c, plane(s, c), 100e-12)).collect();
        assert!(leave_one_out(&pts, SLEWS, LOADS, Scale::Log).unwrap() < 1e-6);
        assert!(leave_one_out(&pts, SLEWS, LOADS, Scale::Root).unwrap() > 1e-3);

        // a point whose base value is not a number fails, first or last
        for k in [0, pts.len() - 1] {
            let mut garbled = pts.clone();
            garbled[k].3 = f64::NAN;
            assert!(leave_one_out(&garbled, SLEWS, LOADS, Scale::Log).is_err(), "{k}");
        }
    }

    #[test]
    fn coincident_or_collinear_points_fail() {
        let twice = [(10e-12, 0.5e-15, 1.0), (10e-12, 0.5e-15, 2.0), (1.5e-9, 1e-15, 0.0)];
        assert!(Surface::fit(&twice, SLEWS, LOADS, Scale::Log).is_err());
        let line = [(10e-12, 1e-15, 1.0), (100e-12, 1e-15, 2.0), (1e-9, 1e-15, 0.0)];
        assert!(Surface::fit(&line, SLEWS, LOADS, Scale::Log).is_err());
        let diagonal: Vec<(f64, f64, f64)> = [0.0, 0.25, 0.5, 0.8, 1.0]
            .map(|t: f64| {
                (
                    SLEWS.0 * (SLEWS.1 / SLEWS.0).powf(t),
                    LOADS.0 * (LOADS.1 / LOADS.0).powf(t),
                    t,
                )
            })
            .to_vec();
        assert!(Surface::fit(&diagonal, SLEWS, LOADS, Scale::Log).is_err());
        let garbled = [(10e-12, 1e-15, f64::NAN), (100e-12, 2e-15, 2.0), (1e-9, 5e-15, 0.0)];
        assert!(Surface::fit(&garbled, SLEWS, LOADS, Scale::Log).is_err());
    }
}
