use crate::model::fit::{Sample, bound};
use anyhow::{Result, bail};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{DMatrix, DVector, Dyn, Owned};
use serde::{Deserialize, Serialize};

// slow-input part of the alpha-power base: a current growing as (V_in − V_M)^α delivers the
// charge of C + c0, so the delay grows as (C + c0)^β · s^(1−β) with β = 1/(α + 1)
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub struct AlphaPower {
    pub e: f64,
    pub c0_ff: f64,
    pub beta: f64,
    pub n: f64,
    pub m: f64,
}

// the fast-input line a + b·C, in ps and fF
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub a_ps: f64,
    pub b_ps_per_ff: f64,
}

// least value the fast line is given, so that the blend stays real
const LINE_FLOOR_PS: f64 = 1e-3;
pub const BETA_RANGE: (f64, f64) = (0.05, 0.95);
pub const N_RANGE: (f64, f64) = (0.5, 20.0);
// multi-start: every pair of these seeds an LM run, and the least weighted cost is kept
const BETA_STARTS: [f64; 3] = [0.3, 0.45, 0.6];
const N_STARTS: [f64; 2] = [1.5, 3.0];
const PATIENCE: usize = 400;

pub fn blend(u: f64, v: f64, n: f64) -> f64 {
    let top = u.max(v);
    if top <= 0.0 {
        return 0.0;
    }
    top * ((u / top).powf(n) + (v / top).powf(n)).powf(1.0 / n)
}

impl AlphaPower {
    // slow-input term alone, in ps
    pub fn slow_ps(&self, slew_ps: f64, load_ff: f64) -> f64 {
        self.e * (load_ff + self.c0_ff).max(0.0).powf(self.beta) * slew_ps.max(0.0).powf(1.0 - self.beta)
    }

    // m·s plus the blend of the fast line and the slow term, in ps
    pub fn value_ps(&self, line: Line, slew_ps: f64, load_ff: f64) -> f64 {
        let fast = (line.a_ps + line.b_ps_per_ff * load_ff).max(LINE_FLOOR_PS);
        self.m * slew_ps + blend(fast, self.slow_ps(slew_ps, load_ff), self.n)
    }

    pub fn value(&self, line: Line, slew: f64, load: f64) -> f64 {
        self.value_ps(line, slew * 1e12, load * 1e15) * 1e-12
    }

    pub fn check(&self) -> Result<()> {
        let ok = [self.e, self.c0_ff, self.beta, self.n, self.m].iter().all(|v| v.is_finite())
            && self.e >= 0.0
            && self.c0_ff >= 0.0
            && (BETA_RANGE.0..=BETA_RANGE.1).contains(&self.beta)
            && (N_RANGE.0..=N_RANGE.1).contains(&self.n);
        if !ok {
            bail!("alpha-power parameters out of range: {self:?}");
        }
        Ok(())
    }
}

pub fn squash(x: f64, range: (f64, f64)) -> f64 {
    range.0 + (range.1 - range.0) / (1.0 + (-x).exp())
}

pub fn unsquash(v: f64, range: (f64, f64)) -> f64 {
    let t = ((v - range.0) / (range.1 - range.0)).clamp(1e-9, 1.0 - 1e-9);
    (t / (1.0 - t)).ln()
}

// parameters in the solver: a, b, ln e, ln c0, β and n squashed into their ranges, m
fn unpack(x: &DVector<f64>) -> (Line, AlphaPower) {
    let line = Line { a_ps: x[0], b_ps_per_ff: x[1] };
    let alpha = AlphaPower {
        e: x[2].exp(),
        c0_ff: x[3].exp(),
        beta: squash(x[4], BETA_RANGE),
        n: squash(x[5], N_RANGE),
        m: x[6],
    };
    (line, alpha)
}

fn pack(line: Line, alpha: &AlphaPower) -> DVector<f64> {
    DVector::from_vec(vec![
        line.a_ps,
        line.b_ps_per_ff,
        alpha.e.max(1e-12).ln(),
        alpha.c0_ff.max(1e-6).ln(),
        unsquash(alpha.beta, BETA_RANGE),
        unsquash(alpha.n, N_RANGE),
        alpha.m,
    ])
}

struct Problem<'a> {
    samples: &'a [Sample],
    x: DVector<f64>,
}

impl Problem<'_> {
    fn residual_at(&self, x: &DVector<f64>) -> DVector<f64> {
        let (line, alpha) = unpack(x);
        DVector::from_iterator(
            self.samples.len(),
            self.samples.iter().map(|p| {
                let model = alpha.value_ps(line, p.slew * 1e12, p.load * 1e15);
                let value = p.value * 1e12;
                (model - value) / (bound(p.value) * 1e12)
            }),
        )
    }
}

impl LeastSquaresProblem<f64, Dyn, Dyn> for Problem<'_> {
    type ResidualStorage = Owned<f64, Dyn>;
    type JacobianStorage = Owned<f64, Dyn, Dyn>;
    type ParameterStorage = Owned<f64, Dyn>;

    fn set_params(&mut self, x: &DVector<f64>) {
        self.x.copy_from(x);
    }

    fn params(&self) -> DVector<f64> {
        self.x.clone()
    }

    fn residuals(&self) -> Option<DVector<f64>> {
        let r = self.residual_at(&self.x);
        r.iter().all(|v| v.is_finite()).then_some(r)
    }

    fn jacobian(&self) -> Option<DMatrix<f64>> {
        central_jacobian(&self.x, self.samples.len(), &|x| self.residual_at(x))
    }
}

// central differences; a column that is not finite leaves no Jacobian
pub fn central_jacobian(x: &DVector<f64>, rows: usize, residual_at: &dyn Fn(&DVector<f64>) -> DVector<f64>) -> Option<DMatrix<f64>> {
    let mut j = DMatrix::zeros(rows, x.len());
    for k in 0..x.len() {
        let h = 1e-6 * x[k].abs().max(1e-3);
        let mut up = x.clone();
        let mut down = x.clone();
        up[k] += h;
        down[k] -= h;
        let column = (residual_at(&up) - residual_at(&down)) / (2.0 * h);
        if column.iter().any(|v| !v.is_finite()) {
            return None;
        }
        j.set_column(k, &column);
    }
    Some(j)
}

pub const PARAMETERS: usize = 7;

// weighted LM fit of the whole base: each residual is divided by the bound at its measured value
pub fn fit(samples: &[Sample], line: Line, m_start: f64) -> Result<(Line, AlphaPower, f64)> {
    if samples.len() < PARAMETERS {
        bail!("the alpha-power base has {PARAMETERS} parameters and needs as many points, got {}", samples.len());
    }
    if samples.iter().any(|p| !(p.slew > 0.0 && p.load > 0.0 && p.value.is_finite())) {
        bail!("an alpha-power sample is not a positive slew and load with a finite value");
    }
    // slow term seeded at the slowest, heaviest point
    let seed = samples.iter().max_by(|x, y| (x.slew * x.load).total_cmp(&(y.slew * y.load))).copied().unwrap();
    let c0 = (line.a_ps / line.b_ps_per_ff).clamp(0.1, 100.0);
    let mut best: Option<(DVector<f64>, f64)> = None;
    for &beta in &BETA_STARTS {
        for &n in &N_STARTS {
            let (s, c) = (seed.slew * 1e12, seed.load * 1e15);
            let left = (seed.value * 1e12 - m_start * s).max(1.0);
            let e = left / ((c + c0).powf(beta) * s.powf(1.0 - beta));
            let start = AlphaPower { e, c0_ff: c0, beta, n, m: m_start };
            let problem = Problem { samples, x: pack(line, &start) };
            let (solved, _) = LevenbergMarquardt::new().with_patience(PATIENCE).minimize(problem);
            let Some(r) = solved.residuals() else { continue };
            let cost = r.norm_squared();
            if cost.is_finite() && best.as_ref().is_none_or(|b| cost < b.1) {
                best = Some((solved.x.clone(), cost));
            }
        }
    }
    let Some((x, cost)) = best else {
        bail!("the alpha-power base did not fit from any start");
    };
    let (line, alpha) = unpack(&x);
    alpha.check()?;
    Ok((line, alpha, cost))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LINE: Line = Line { a_ps: 20.0, b_ps_per_ff: 2.5 };
    const TRUTH: AlphaPower = AlphaPower { e: 0.8, c0_ff: 6.0, beta: 0.4, n: 2.0, m: 0.05 };

    #[test]
    fn fast_and_slow_regimes_by_hand() {
        // fast: 1 ps into 100 fF, the slow term is (106^0.4)(1^0.6)(0.8) = 5.13 ps against 270 ps
        let fast = TRUTH.value_ps(LINE, 1.0, 100.0);
        let slow_term = 0.8 * 106f64.powf(0.4);
        let by_hand = 0.05 + (270f64.powi(2) + slow_term.powi(2)).sqrt();
        assert!((fast - by_hand).abs() < 1e-9, "{fast} {by_hand}");
        assert!((fast - 270.05).abs() < 0.1);
        // slow: 1.5 ns into 0.5 fF, the line gives 21.25 ps and the slow term 136.1 ps
        let slow = TRUTH.value_ps(LINE, 1500.0, 0.5);
        let term = 0.8 * 6.5f64.powf(0.4) * 1500f64.powf(0.6);
        assert!((term - 136.1).abs() < 0.1, "{term}");
        let by_hand = 0.05 * 1500.0 + (21.25f64.powi(2) + term.powi(2)).sqrt();
        assert!((slow - by_hand).abs() < 1e-9);
    }

    #[test]
    fn blend_limits() {
        assert!((blend(3.0, 4.0, 2.0) - 5.0).abs() < 1e-12);
        assert!((blend(3.0, 4.0, 1.0) - 7.0).abs() < 1e-12);
        assert!((blend(3.0, 4.0, 20.0) - 4.0).abs() < 0.01);
        assert_eq!(blend(0.0, 0.0, 2.0), 0.0);
    }

    #[test]
    fn recovers_known_parameters() {
        let slews = [10.0, 53.0, 122.0, 282.0, 650.0, 1500.0];
        let loads = [0.5, 2.0, 11.0, 32.0, 90.0, 260.0];
        let mut samples = Vec::new();
        for &s in &slews {
            for &c in &loads {
                samples.push(Sample { slew: s * 1e-12, load: c * 1e-15, value: TRUTH.value_ps(LINE, s, c) * 1e-12 });
            }
        }
        let (line, alpha, cost) = fit(&samples, Line { a_ps: 25.0, b_ps_per_ff: 2.2 }, 0.0).unwrap();
        assert!(cost < 1e-10, "{cost}");
        // off the samples in both axes and in the last interval
        for (s, c) in [(30.0, 5.0), (1000.0, 200.0), (400.0, 1.0)] {
            let err = (alpha.value_ps(line, s, c) - TRUTH.value_ps(LINE, s, c)).abs();
            assert!(err < 1e-3, "{s} {c} {err}");
        }
        assert!((line.b_ps_per_ff - 2.5).abs() < 1e-3 && (alpha.beta - 0.4).abs() < 1e-3, "{line:?} {alpha:?}");
    }

    #[test]
    fn too_few_or_garbled_points_fail() {
        let p = Sample { slew: 1e-10, load: 1e-14, value: 1e-10 };
        assert!(fit(&[p; 6], LINE, 0.0).is_err());
        let mut bad = vec![p; 8];
        bad[3].value = f64::NAN;
        assert!(fit(&bad, LINE, 0.0).is_err());
    }
}
