use anyhow::{Result, bail};
use argmin::core::{CostFunction, Executor};
use argmin::solver::neldermead::NelderMead;
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

// accuracy bound at a point: the larger of 5% and 2 ps
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_S: f64 = 2e-12;

pub fn bound(value: f64) -> f64 {
    (BOUND_PCT / 100.0 * value.abs()).max(BOUND_S)
}

// error as a multiple of the bound at the reference value
pub fn error_ratio(model: f64, reference: f64) -> f64 {
    (model - reference).abs() / bound(reference)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub slew: f64,
    pub load: f64,
    pub value: f64,
}

pub fn line_fit(xs: &[f64], ys: &[f64]) -> Result<(f64, f64)> {
    if xs.len() != ys.len() || xs.len() < 2 {
        bail!("a line needs at least two points, got {}", xs.len());
    }
    if xs.iter().chain(ys).any(|v| !v.is_finite()) {
        bail!("a line fit was given a value that is not finite");
    }
    let n = xs.len() as f64;
    let mx = xs.iter().sum::<f64>() / n;
    let my = ys.iter().sum::<f64>() / n;
    let sxx: f64 = xs.iter().map(|x| (x - mx).powi(2)).sum();
    if sxx <= 0.0 {
        bail!("a line fit needs two distinct abscissae");
    }
    let sxy: f64 = xs.iter().zip(ys).map(|(x, y)| (x - mx) * (y - my)).sum();
    let slope = sxy / sxx;
    Ok((slope, my - slope * mx))
}

// least squares for a few unknowns by householder qr
pub fn linear_least_squares(rows: &DMatrix<f64>, rhs: &DVector<f64>) -> Option<DVector<f64>> {
    let (count, unknowns) = rows.shape();
    if unknowns == 0 || count < unknowns || rhs.len() != count {
        return None;
    }
    if rows.iter().chain(rhs.iter()).any(|v| !v.is_finite()) {
        return None;
    }
    let qr = rows.clone().qr();
    let r = qr.r();

    // a diagonal of r under the usual rank floor means dependent columns; refuse the system
    // rather than return whatever the back substitution makes of it
    let diagonal = r.diagonal().abs();
    if !(diagonal.min() > f64::EPSILON * count as f64 * diagonal.max()) {
        return None;
    }
    let mut projected = rhs.clone();
    qr.q_tr_mul(&mut projected);
    r.solve_upper_triangular(&projected.rows(0, unknowns))
}

struct Cost<'a>(&'a dyn Fn(&[f64]) -> f64);

impl CostFunction for Cost<'_> {
    type Param = Vec<f64>;
    type Output = f64;

    fn cost(&self, point: &Vec<f64>) -> Result<f64, argmin::core::Error> {
        Ok((self.0)(point))
    }
}

// simplex of the start and one step along each axis
fn nelder_mead(cost: &dyn Fn(&[f64]) -> f64, start: &[f64], step: f64, iterations: u64) -> Option<(Vec<f64>, f64)> {
    let mut simplex = vec![start.to_vec()];
    for i in 0..start.len() {
        let mut vertex = start.to_vec();
        vertex[i] += step;
        simplex.push(vertex);
    }

    // argmin also stops a start once the costs over the simplex agree to within f64::EPSILON, so
    // the iteration count is a ceiling
    let mut result = Executor::new(Cost(cost), NelderMead::new(simplex))
        .configure(|state| state.max_iters(iterations))
        .timer(false)
        .run()
        .ok()?;
    let value = result.state.get_best_cost();
    Some((result.state.take_best_param()?, value))
}

// input-slew term: zero at s0 by construction, so the s0 line stays as measured
pub trait SlewTerm {
    fn name(&self) -> &'static str;
    // S(s, C) − S(s0, C)
    fn offset(&self, slew: f64, load: f64) -> f64;
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub struct ClosedForm {
    pub s0_ps: f64,
    pub m_inf: f64,
    pub m0: f64,
    pub ta_ps: f64,
    pub tb_ps_per_ff: f64,
    pub q: f64,
}

impl ClosedForm {
    fn raw(&self, slew: f64, load: f64) -> f64 {
        let s = slew * 1e12;
        let scale = self.ta_ps + self.tb_ps_per_ff * load * 1e15;
        let s_ps = s * (self.m_inf + (self.m0 - self.m_inf) / (1.0 + (s / scale).powf(self.q)));
        s_ps * 1e-12
    }

    // basis of the two linear unknowns (m_inf, m0) at fixed scale and exponent
    fn basis(s0: f64, slew: f64, load: f64, ta_ps: f64, tb: f64, q: f64) -> (f64, f64) {
        let scale = ta_ps + tb * load * 1e15;
        let shape = |s: f64| {
            let s_ps = s * 1e12;
            s_ps / (1.0 + (s_ps / scale).powf(q))
        };
        let ds = (slew - s0) * 1e12;
        let dshape = shape(slew) - shape(s0);
        ((ds - dshape) * 1e-12, dshape * 1e-12)
    }

    // fit to shifts y = d(s, C) − line(C); m_inf is held where given, else fitted
    pub fn fit(s0: f64, shifts: &[Sample], m_inf: Option<f64>, q_fixed: Option<f64>) -> Result<ClosedForm> {
        Self::fit_held(s0, shifts, m_inf, None, q_fixed)
    }

    // m0 held: a step input gives the intrinsic output edge, so the transition's small-slew slope is zero
    pub fn fit_held(
        s0: f64,
        shifts: &[Sample],
        m_inf: Option<f64>,
        m0_held: Option<f64>,
        q_fixed: Option<f64>,
    ) -> Result<ClosedForm> {
        let free_linear = 2 - usize::from(m_inf.is_some()) - usize::from(m0_held.is_some());
        let free_shape = if q_fixed.is_some() { 2 } else { 3 };
        if shifts.len() < free_linear + free_shape {
            bail!(
                "closed-form slew term needs {} points off s0, got {}",
                free_linear + free_shape,
                shifts.len()
            );
        }
        let solve = |ta: f64, tb: f64, q: f64| -> Option<(f64, f64, f64)> {
            let mut rows = DMatrix::zeros(shifts.len(), free_linear);
            let mut rhs = DVector::zeros(shifts.len());
            for (i, p) in shifts.iter().enumerate() {
                let w = 1.0 / bound(p.value + 0.0);
                let (b_inf, b0) = Self::basis(s0, p.slew, p.load, ta, tb, q);
                match (m_inf, m0_held) {
                    (Some(m), None) => {
                        rows[(i, 0)] = b0 * w;
                        rhs[i] = (p.value - m * b_inf) * w;
                    }
                    (None, Some(m)) => {
                        rows[(i, 0)] = b_inf * w;
                        rhs[i] = (p.value - m * b0) * w;
                    }
                    (None, None) => {
                        rows[(i, 0)] = b_inf * w;
                        rows[(i, 1)] = b0 * w;
                        rhs[i] = p.value * w;
                    }
                    (Some(_), Some(_)) => return None,
                }
            }
            let x = linear_least_squares(&rows, &rhs)?;
            let (mi, m0) = match (m_inf, m0_held) {
                (Some(m), _) => (m, x[0]),
                (None, Some(m)) => (x[0], m),
                (None, None) => (x[0], x[1]),
            };
            Some((mi, m0, (&rows * &x - &rhs).norm_squared()))
        };
        let unpack = |u: &[f64]| -> (f64, f64, f64) {
            let ta = u[0].exp();
            let tb = u[1].exp();
            let q = q_fixed.unwrap_or_else(|| u[2].exp().clamp(0.3, 4.0));
            (ta, tb, q)
        };
        let cost = |u: &[f64]| -> f64 {
            let (ta, tb, q) = unpack(u);
            if !(1e-3..=1e5).contains(&ta) || !(1e-4..=1e3).contains(&tb) {
                return f64::INFINITY;
            }

            // argmin orders the simplex by partial_cmp, which takes NaN as equal to anything
            solve(ta, tb, q)
                .map(|r| r.2)
                .filter(|v| v.is_finite())
                .unwrap_or(f64::INFINITY)
        };
        let mut best: Option<(Vec<f64>, f64)> = None;
        for ta in [1.0f64, 10.0, 100.0, 1000.0] {
            for tb in [0.1f64, 1.0, 10.0] {
                for q in [0.7f64, 1.5, 3.0] {
                    let mut start = vec![ta.ln(), tb.ln()];
                    if q_fixed.is_none() {
                        start.push(q.ln());
                    } else if q != 1.5 {
                        continue;
                    }
                    let Some((u, v)) = nelder_mead(&cost, &start, 0.7, 400) else {
                        continue;
                    };
                    if best.as_ref().is_none_or(|b| v < b.1) {
                        best = Some((u, v));
                    }
                }
            }
        }
        let Some((u, _)) = best.filter(|b| b.1.is_finite()) else {
            bail!("closed-form slew term did not fit");
        };
        let (ta, tb, q) = unpack(&u);
        let Some((mi, m0, _)) = solve(ta, tb, q) else {
            bail!("closed-form slew term did not fit");
        };
        Ok(ClosedForm {
            s0_ps: s0 * 1e12,
            m_inf: mi,
            m0,
            ta_ps: ta,
            tb_ps_per_ff: tb,
            q,
        })
    }
}

impl SlewTerm for ClosedForm {
    fn name(&self) -> &'static str {
        "closed form"
    }

    fn offset(&self, slew: f64, load: f64) -> f64 {
        self.raw(slew, load) - self.raw(self.s0_ps * 1e-12, load)
    }
}

// large-slew slope of the delay: the output switches as the input passes V_M
pub fn slope_at_large_slew(
    vm: f64,
    vdd: f64,
    input_threshold_pct: f64,
    span: f64,
    derate: f64,
    input_rising: bool,
) -> f64 {
    let from_threshold = vm / vdd - input_threshold_pct / 100.0;
    let sign = if input_rising { 1.0 } else { -1.0 };
    sign * from_threshold * derate / span
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        assert!((bound(100e-12) - 5e-12).abs() < 1e-24);
        assert!((bound(10e-12) - 2e-12).abs() < 1e-24);
        assert!((bound(-100e-12) - 5e-12).abs() < 1e-24);
    }

    #[test]
    fn just_past_the_bound() {
        assert!(error_ratio(105.01e-12, 100e-12) > 1.0);
        assert!(error_ratio(104.99e-12, 100e-12) < 1.0);
        assert!(error_ratio(12.01e-12, 10e-12) > 1.0);
        assert!(error_ratio(11.99e-12, 10e-12) < 1.0);
    }

    #[test]
    fn line_by_hand() {
        let (slope, intercept) = line_fit(&[1.0, 2.0, 4.0], &[3.0, 5.0, 9.0]).unwrap();
        assert!((slope - 2.0).abs() < 1e-12 && (intercept - 1.0).abs() < 1e-12);
    }

    #[test]
    fn line_rejects_bad_input() {
        assert!(line_fit(&[1.0], &[1.0]).is_err());
        assert!(line_fit(&[1.0, 1.0], &[1.0, 2.0]).is_err());
        assert!(line_fit(&[1.0, f64::NAN], &[1.0, 2.0]).is_err());
    }

    #[test]
    fn large_slew_slope_sign_follows_input_edge() {
        // V_M above mid-rail: a rising input crosses it late, a falling one early
        let rising = slope_at_large_slew(1.0, 1.8, 50.0, 0.6, 1.0, true);
        let falling = slope_at_large_slew(1.0, 1.8, 50.0, 0.6, 1.0, false);
        assert!((rising - (1.0 / 1.8 - 0.5) / 0.6).abs() < 1e-12);
        assert!((falling + rising).abs() < 1e-12);
    }

    #[test]
    fn closed_form_is_zero_at_s0() {
        let c = ClosedForm {
            s0_ps: 53.0,
            m_inf: 0.1,
            m0: 0.4,
            ta_ps: 300.0,
            tb_ps_per_ff: 50.0,
            q: 1.3,
        };
        assert_eq!(c.offset(53e-12, 10e-15), 0.0);
        assert!(c.offset(1.5e-9, 0.5e-15) > 0.0);
    }

    const SHAPE: ClosedForm = ClosedForm { s0_ps: 53.0, m_inf: 0.09, m0: 0.45, ta_ps: 400.0, tb_ps_per_ff: 80.0, q: 1.4 };

    #[test]
    fn closed_form_recovers_its_own_shape() {
        let truth = SHAPE;
        let points = [
            (1.5e-9, 0.5e-15),
            (1.5e-9, 11.4e-15),
            (1.5e-9, 260e-15),
            (10e-12, 0.5e-15),
            (650e-12, 4e-15),
        ];
        let shifts: Vec<Sample> = points
            .iter()
            .map(|&(s, c)| Sample {
                slew: s,
                load: c,
                value: truth.offset(s, c),
            })
            .collect();
        let fitted = ClosedForm::fit(53e-12, &shifts, Some(0.09), None).unwrap();
        for &(s, c) in &[(282e-12, 32e-15), (1e-9, 2e-15)] {
            assert!((fitted.offset(s, c) - truth.offset(s, c)).abs() < 0.5e-12, "{fitted:?}");
        }
    }

    #[test]
    fn least_squares_by_hand() {
        let rows = DMatrix::from_row_slice(4, 2, &[1.0, 0.0, 1.0, 1.0, 1.0, 2.0, 1.0, 3.0]);
        let x = linear_least_squares(&rows, &DVector::from_column_slice(&[1.0, 3.0, 5.0, 7.0])).unwrap();
        assert!((x[0] - 1.0).abs() < 1e-12 && (x[1] - 2.0).abs() < 1e-12);

        // off the line, the answer is the mean's
        let column = DMatrix::from_element(3, 1, 1.0);
        let mean = linear_least_squares(&column, &DVector::from_column_slice(&[1.0, 2.0, 6.0])).unwrap();
        assert!((mean[0] - 3.0).abs() < 1e-12);
    }

    #[test]
    fn rank_deficient_least_squares_has_no_answer() {
        let rhs = DVector::from_column_slice(&[1.0, 2.0, 3.0]);
        let twice = DMatrix::from_row_slice(3, 2, &[1.0, 2.0, 2.0, 4.0, 3.0, 6.0]);
        assert!(linear_least_squares(&twice, &rhs).is_none());
        let first_zero = DMatrix::from_row_slice(3, 2, &[0.0, 1.0, 0.0, 2.0, 0.0, 5.0]);
        assert!(linear_least_squares(&first_zero, &rhs).is_none());
        let second_zero = DMatrix::from_row_slice(3, 2, &[1.0, 0.0, 2.0, 0.0, 5.0, 0.0]);
        assert!(linear_least_squares(&second_zero, &rhs).is_none());
        assert!(linear_least_squares(&DMatrix::zeros(3, 1), &rhs).is_none());
        let short = DMatrix::from_row_slice(1, 2, &[1.0, 2.0]);
        assert!(linear_least_squares(&short, &DVector::from_column_slice(&[1.0])).is_none());
        let garbled = DMatrix::from_row_slice(3, 1, &[1.0, f64::NAN, 2.0]);
        assert!(linear_least_squares(&garbled, &rhs).is_none());
    }

    #[test]
    fn simplex_search_finds_a_valley_floor() {
        let valley = |u: &[f64]| (u[0] - 1.0).powi(2) + 10.0 * (u[1] + 2.0).powi(2);
        let (u, v) = nelder_mead(&valley, &[0.0, 0.0], 0.7, 400).unwrap();
        assert!(
            (u[0] - 1.0).abs() < 1e-6 && (u[1] + 2.0).abs() < 1e-6 && v < 1e-12,
            "{u:?} {v}"
        );
    }

    #[test]
    fn closed_form_fit_repeats_exactly() {
        let truth = SHAPE;
        let points = [
            (1.5e-9, 0.5e-15),
            (1.5e-9, 11.4e-15),
            (1.5e-9, 260e-15),
            (10e-12, 0.5e-15),
            (650e-12, 4e-15),
            (122e-12, 32e-15),
        ];
        let shifts: Vec<Sample> = points
            .iter()
            .map(|&(s, c)| Sample {
                slew: s,
                load: c,
                value: truth.offset(s, c) * 1.03 + 0.4e-12,
            })
            .collect();
        let first = ClosedForm::fit(53e-12, &shifts, None, None).unwrap();
        let second = ClosedForm::fit(53e-12, &shifts, None, None).unwrap();
        assert_eq!(format!("{first:?}"), format!("{second:?}"));
    }

    #[test]
    fn closed_form_needs_enough_points() {
        let one = [Sample {
            slew: 1.5e-9,
            load: 0.5e-15,
            value: 1e-10,
        }];
        assert!(ClosedForm::fit(53e-12, &one, Some(0.1), None).is_err());
    }
}
