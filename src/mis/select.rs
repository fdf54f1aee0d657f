use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

// the half of the skew axis where an ordered pair's arc applies
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Half {
    // either input alone switches the output: the aggressor switches with or after the related pin
    #[serde(rename = "aggressor_with_or_after")]
    WithOrAfter,
    // both are needed: the aggressor switched with or before the related pin
    #[serde(rename = "aggressor_with_or_before")]
    WithOrBefore,
}

impl Half {
    pub fn holds(self, skew: f64) -> bool {
        match self {
            Half::WithOrAfter => skew >= 0.0,
            Half::WithOrBefore => skew <= 0.0,
        }
    }

    pub fn sign(self) -> f64 {
        match self {
            Half::WithOrAfter => 1.0,
            Half::WithOrBefore => -1.0,
        }
    }
}

// delay and transition at one measured skew
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AtSkew {
    pub skew: f64,
    pub delay: f64,
    pub transition: f64,
}

// the delay and the transition chosen over skew, each with the skew it came from
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Pick {
    pub delay_ps: f64,
    pub delay_skew_units: f64,
    pub transition_ps: f64,
    pub transition_skew_units: f64,
}

fn select(samples: &[AtSkew], half: Half, better: fn(f64, f64) -> bool) -> Result<Pick> {
    let mut delay: Option<(f64, f64)> = None;
    let mut transition: Option<(f64, f64)> = None;
    for s in samples {
        if !(s.skew.is_finite() && s.delay.is_finite() && s.transition.is_finite()) {
            bail!("a sample at skew {} has delay {} and transition {}", s.skew, s.delay, s.transition);
        }
        if !half.holds(s.skew) {
            continue;
        }
        if delay.is_none_or(|(d, _)| better(s.delay, d)) {
            delay = Some((s.delay, s.skew));
        }
        if transition.is_none_or(|(t, _)| better(s.transition, t)) {
            transition = Some((s.transition, s.skew));
        }
    }
    match (delay, transition) {
        (Some((d, ds)), Some((t, ts))) => Ok(Pick { delay_ps: d, delay_skew_units: ds, transition_ps: t, transition_skew_units: ts }),
        _ => bail!("no sample lies on the half of the skew axis where the arc applies"),
    }
}

// min over skew, for hold: delay and transition apart, never a ratio
pub fn least(samples: &[AtSkew], half: Half) -> Result<Pick> {
    select(samples, half, |a, b| a < b)
}

// max over skew, for setup what-if
pub fn greatest(samples: &[AtSkew], half: Half) -> Result<Pick> {
    select(samples, half, |a, b| a > b)
}

// a shift between measured skews, on straight lines; no value is given outside them
pub fn interpolate(skews: &[f64], values: &[f64], at: f64) -> Result<f64> {
    if skews.len() != values.len() || skews.len() < 2 {
        bail!("a shift table needs two or more skews with one value each, got {} and {}", skews.len(), values.len());
    }
    if skews.windows(2).any(|w| !(w[1] > w[0])) || values.iter().any(|v| !v.is_finite()) {
        bail!("a shift table needs rising skews and finite values");
    }
    let (first, last) = (skews[0], skews[skews.len() - 1]);
    if !(at >= first && at <= last) {
        bail!("skew {at} is outside the measured {first} to {last}");
    }
    let k = skews.windows(2).position(|w| at <= w[1]).unwrap_or(skews.len() - 2);
    let share = (at - skews[k]) / (skews[k + 1] - skews[k]);
    Ok(values[k] + share * (values[k + 1] - values[k]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn at(skew: f64, delay: f64, transition: f64) -> AtSkew {
        AtSkew { skew, delay, transition }
    }

    #[test]
    fn least_and_greatest_delay_in_both_orders() {
        let a = at(0.0, 30.0, 50.0);
        let b = at(0.5, 40.0, 50.0);
        for samples in [[a, b], [b, a]] {
            let low = least(&samples, Half::WithOrAfter).unwrap();
            assert_eq!((low.delay_ps, low.delay_skew_units), (30.0, 0.0));
            let high = greatest(&samples, Half::WithOrAfter).unwrap();
            assert_eq!((high.delay_ps, high.delay_skew_units), (40.0, 0.5));
        }
    }

    #[test]
    fn least_and_greatest_transition_in_both_orders() {
        let a = at(-1.0, 30.0, 45.0);
        let b = at(-0.25, 30.0, 61.0);
        for samples in [[a, b], [b, a]] {
            let low = least(&samples, Half::WithOrBefore).unwrap();
            assert_eq!((low.transition_ps, low.transition_skew_units), (45.0, -1.0));
            let high = greatest(&samples, Half::WithOrBefore).unwrap();
            assert_eq!((high.transition_ps, high.transition_skew_units), (61.0, -0.25));
        }
    }

    #[test]
    fn delay_and_transition_are_picked_apart() {
        // the least delay at zero skew, the least transition at half a unit
        let samples = [at(0.0, 20.0, 48.0), at(0.5, 26.0, 41.0), at(1.0, 28.0, 44.0)];
        let low = least(&samples, Half::WithOrAfter).unwrap();
        assert_eq!((low.delay_ps, low.delay_skew_units, low.transition_ps, low.transition_skew_units), (20.0, 0.0, 41.0, 0.5));
        let high = greatest(&samples, Half::WithOrAfter).unwrap();
        assert_eq!((high.delay_ps, high.delay_skew_units, high.transition_ps, high.transition_skew_units), (28.0, 1.0, 48.0, 0.0));
    }

    #[test]
    fn only_the_applying_half_is_read() {
        // a faster delay on the other half is the other order's, not this arc's
        let samples = [at(-0.5, 5.0, 5.0), at(0.0, 30.0, 50.0), at(1.0, 35.0, 55.0)];
        assert_eq!(least(&samples, Half::WithOrAfter).unwrap().delay_ps, 30.0);
        assert_eq!(greatest(&samples, Half::WithOrBefore).unwrap().delay_ps, 30.0);
        assert!(least(&[at(-0.5, 5.0, 5.0)], Half::WithOrAfter).is_err());
        assert!(greatest(&[], Half::WithOrAfter).is_err());
    }

    #[test]
    fn a_nan_in_either_position_fails() {
        for bad in [at(0.0, f64::NAN, 50.0), at(0.0, 30.0, f64::NAN), at(f64::NAN, 30.0, 50.0)] {
            let good = at(0.5, 40.0, 50.0);
            for samples in [[bad, good], [good, bad]] {
                assert!(least(&samples, Half::WithOrAfter).is_err());
                assert!(greatest(&samples, Half::WithOrAfter).is_err());
            }
        }
    }

    #[test]
    fn a_negative_delay_is_the_least() {
        // nor2_4 at 1.5 ns and 0.5 fF: a ratio would pick the later delay
        let samples = [at(0.0, -149.0, 300.0), at(2.0, -8.0, 310.0)];
        assert_eq!(least(&samples, Half::WithOrAfter).unwrap().delay_ps, -149.0);
    }

    #[test]
    fn interpolation_between_skews_and_in_the_last_interval() {
        let skews = [0.0, 0.25, 0.5, 1.0, 2.0];
        let values = [-12.0, -7.0, -3.0, -1.0, 0.5];
        assert_eq!(interpolate(&skews, &values, 0.25).unwrap(), -7.0);
        assert!((interpolate(&skews, &values, 0.1).unwrap() - (-10.0)).abs() < 1e-12);
        assert!((interpolate(&skews, &values, 1.5).unwrap() - (-0.25)).abs() < 1e-12);
        assert_eq!(interpolate(&skews, &values, 2.0).unwrap(), 0.5);
        assert_eq!(interpolate(&skews, &values, 0.0).unwrap(), -12.0);
        for outside in [-0.01, 2.01, f64::NAN] {
            assert!(interpolate(&skews, &values, outside).is_err());
        }
        assert!(interpolate(&[0.0, 0.0], &[1.0, 2.0], 0.0).is_err());
        assert!(interpolate(&[0.0, 1.0], &[1.0, f64::NAN], 0.5).is_err());
        assert!(interpolate(&[0.0], &[1.0], 0.0).is_err());
    }
}
