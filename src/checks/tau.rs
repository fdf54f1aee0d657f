use crate::kit::cells;
use crate::kit::config::Config;
use crate::runs::decks::{self, Window};
use crate::model::flow;
use crate::kit;
use crate::model::Process;
use crate::runs::session;
use crate::runs::decks::Measures;
use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

// the written figure over the hand one may stray by these shares, which hold the gap between the
// two-point line and the least-squares line (reference manual, Process constants) and stay far
// inside a factor of 2
pub const TAU_SHARE: f64 = 0.05;
pub const P_INV_SHARE: f64 = 0.25;
pub const CIN_SHARE: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Hand {
    pub tau_ps: f64,
    pub p_inv: f64,
}

// the line through two points of inv_1 at s0: loads and C_in in fF, mean delays in ps
pub fn by_hand(cin_ff: f64, light: (f64, f64), heavy: (f64, f64)) -> Result<Hand> {
    if [cin_ff, light.0, light.1, heavy.0, heavy.1].iter().any(|v| !v.is_finite()) {
        bail!("a hand value of inv_1 is not a number");
    }
    if cin_ff <= 0.0 {
        bail!("inv_1 input capacitance {cin_ff} fF is not positive");
    }
    let (h_light, h_heavy) = (light.0 / cin_ff, heavy.0 / cin_ff);
    if h_heavy <= h_light {
        bail!("the heavy load {} fF is not above the light load {} fF", heavy.0, light.0);
    }
    let tau_ps = (heavy.1 - light.1) / (h_heavy - h_light);
    if tau_ps <= 0.0 {
        bail!("inv_1 delay does not grow from {} fF to {} fF", light.0, heavy.0);
    }
    Ok(Hand { tau_ps, p_inv: light.1 / tau_ps - h_light })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: &'static str,
    pub written: f64,
    pub hand: f64,
    pub share: f64,
}

impl Row {
    pub fn ratio(&self) -> f64 {
        self.written / self.hand
    }

    pub fn holds(&self) -> bool {
        let ratio = self.ratio();
        ratio.is_finite() && (ratio - 1.0).abs() <= self.share
    }

    pub fn line(&self) -> String {
        format!(
            "{:<10} written {:<12.6} by hand {:<12.6} ratio {:.6} (allowed 1 ± {})",
            self.name,
            self.written,
            self.hand,
            self.ratio(),
            self.share
        )
    }
}

pub fn rows(written: &Process, hand: &Hand, cin_ff: f64) -> Vec<Row> {
    vec![
        Row { name: "tau_ps", written: written.tau_ps, hand: hand.tau_ps, share: TAU_SHARE },
        Row { name: "p_inv", written: written.p_inv, hand: hand.p_inv, share: P_INV_SHARE },
        Row { name: "inv_cin_ff", written: written.inv_cin_ff, hand: cin_ff, share: CIN_SHARE },
    ]
}

pub fn judge(rows: &[Row], path: &Path) -> Result<()> {
    if rows.is_empty() {
        bail!("tau check: nothing to judge");
    }
    let misses: Vec<String> = rows
        .iter()
        .filter(|r| !r.holds())
        .map(|r| {
            format!(
                "{} {} written in {} against {} by hand from the inv_1 runs at s0 (ratio {:.6}, allowed 1 ± {})",
                r.name,
                r.written,
                path.display(),
                r.hand,
                r.ratio(),
                r.share
            )
        })
        .collect();
    if !misses.is_empty() {
        bail!("tau check: {}", misses.join("; "));
    }
    Ok(())
}

pub fn read_process(path: &Path) -> Result<Process> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("reading {}; the tau check needs `evenswitch characterise` first", path.display()))?;
    let process: Process = toml::from_str(&text).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    for (name, value) in [("tau_ps", process.tau_ps), ("s0_ps", process.s0_ps), ("inv_cin_ff", process.inv_cin_ff)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("{}: {name} {value} is not a positive number", path.display());
        }
    }
    if !process.p_inv.is_finite() {
        bail!("{}: p_inv {} is not a number", path.display(), process.p_inv);
    }
    Ok(process)
}

fn measure(m: &Measures, name: &str, what: &str) -> Result<f64> {
    match m.get(name) {
        Some(v) if v.is_finite() => Ok(*v),
        _ => bail!("{what} has no {name}"),
    }
}

// the pin capacitance and the lightest and heaviest s0 loads are the decks of the process
// stage, so a characterised build answers them from its cache
pub fn run(cfg: &Config) -> Result<Vec<Row>> {
    let path = cfg.model_dir().join("process.toml");
    let written = read_process(&path)?;
    let session = session::open(&Config { cells: vec![flow::UNIT_INVERTER.into()], ..cfg.clone() })?;
    let inv = cells::load_cell(&cfg.pdk_root, flow::UNIT_INVERTER)?;
    let grid = kit::cell_grid(&cfg.pdk_root, &session.corner, flow::UNIT_INVERTER)?;
    let arc = inv.arcs.first().ok_or_else(|| anyhow!("{} has no arc", flow::UNIT_INVERTER))?;
    let side = arc.side_states.first().cloned().unwrap_or_default();
    let s0 = written.s0_ps * 1e-12;
    flow::s0_index(flow::UNIT_INVERTER, &grid, s0)?;

    let (mid_slew, mid_load) = (grid.slews[grid.slews.len() / 2], grid.loads[grid.loads.len() / 2]);
    let (light, heavy) = (grid.loads[0], grid.loads[grid.loads.len() - 1]);
    let all = vec![
        decks::pincap_deck(&session.templates, &inv, &session.corner, &arc.pin, arc.sense, &side, mid_slew, mid_load)?,
        decks::arc_deck(&session.templates, &inv, &session.corner, &arc.pin, arc.sense, &side, s0, light, &Window::WeakDrive)?,
        decks::arc_deck(&session.templates, &inv, &session.corner, &arc.pin, arc.sense, &side, s0, heavy, &Window::WeakDrive)?,
    ];
    let runs = session.run(&all, "tau check")?;
    let [cap, at_light, at_heavy] = runs.as_slice() else { bail!("tau check: {} results for three decks", runs.len()) };

    let charge = measure(cap, "charge_rise", "inv_1 pincap")?.abs() + measure(cap, "charge_fall", "inv_1 pincap")?.abs();
    let cin_ff = charge / (2.0 * session.corner.voltage) * 1e15;
    let mean_ps = |m: &Measures, what: &str| -> Result<f64> {
        Ok((measure(m, "cell_rise", what)? + measure(m, "cell_fall", what)?) / 2.0 * 1e12)
    };
    let hand = by_hand(
        cin_ff,
        (light * 1e15, mean_ps(at_light, "inv_1 at the light load")?),
        (heavy * 1e15, mean_ps(at_heavy, "inv_1 at the heavy load")?),
    )?;
    eprintln!("tau check: inv_1 at s0 {:.4} ps, {:.4} and {:.4} fF; ngspice: {}", written.s0_ps, light * 1e15, heavy * 1e15, session.tally());
    let rows = rows(&written, &hand, cin_ff);
    for r in &rows {
        println!("{}", r.line());
    }
    judge(&rows, &path)?;
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn process(tau_ps: f64, p_inv: f64, inv_cin_ff: f64) -> Process {
        Process { tau_ps, p_inv, s0_ps: 53.1329, inv_cin_ff, fo4_transition_ps: 65.6 }
    }

    // C_in 2 fF, 20 ps at 0.5 fF and 1020 ps at 200.5 fF: h from 0.25 to 100.25, so τ = 1000 ps
    // over 100 = 10 ps and p_inv = 20 / 10 − 0.25 = 1.75
    #[test]
    fn tau_and_p_inv_worked_by_hand() {
        let hand = by_hand(2.0, (0.5, 20.0), (200.5, 1020.0)).unwrap();
        assert!((hand.tau_ps - 10.0).abs() < 1e-12, "{hand:?}");
        assert!((hand.p_inv - 1.75).abs() < 1e-12, "{hand:?}");
        let rows = rows(&process(10.0, 1.75, 2.0), &hand, 2.0);
        assert!(rows.iter().all(Row::holds));
        judge(&rows, Path::new("process.toml")).unwrap();
    }

    #[test]
    fn just_past_the_share_on_both_sides() {
        let hand = Hand { tau_ps: 10.0, p_inv: 2.0 };
        let tau = |written: f64| judge(&rows(&process(written, 2.0, 2.0), &hand, 2.0), Path::new("p.toml"));
        let p_inv = |written: f64| judge(&rows(&process(10.0, written, 2.0), &hand, 2.0), Path::new("p.toml"));
        let cin = |written: f64| judge(&rows(&process(10.0, 2.0, written), &hand, 2.0), Path::new("p.toml"));
        for (check, value, share) in [(&tau as &dyn Fn(f64) -> Result<()>, 10.0, TAU_SHARE), (&p_inv, 2.0, P_INV_SHARE), (&cin, 2.0, CIN_SHARE)] {
            assert!(check(value * (1.0 + 0.99 * share)).is_ok());
            assert!(check(value * (1.0 - 0.99 * share)).is_ok());
            assert!(check(value * (1.0 + 1.01 * share)).is_err());
            assert!(check(value * (1.0 - 1.01 * share)).is_err());
        }
    }

    #[test]
    fn tau_in_ns_or_twice_or_half_fails_by_name() {
        let hand = Hand { tau_ps: 10.92, p_inv: 2.47 };
        for written in [0.01092, 10920.0, 21.84, 5.46] {
            let e = judge(&rows(&process(written, 2.47, 2.06), &hand, 2.06), Path::new("build/model/tt/process.toml")).unwrap_err().to_string();
            assert!(e.starts_with("tau check: tau_ps ") && e.contains(&written.to_string()) && e.contains("10.92 by hand"), "{e}");
            assert!(e.contains("build/model/tt/process.toml") && !e.contains("p_inv"), "{e}");
        }
    }

    #[test]
    fn a_hand_value_that_is_not_a_line_fails() {
        assert!(by_hand(2.0, (0.5, 20.0), (0.5, 30.0)).is_err());
        assert!(by_hand(2.0, (200.0, 20.0), (0.5, 30.0)).is_err());
        assert!(by_hand(2.0, (0.5, 30.0), (200.0, 20.0)).is_err());
        assert!(by_hand(0.0, (0.5, 20.0), (200.0, 30.0)).is_err());
        assert!(by_hand(2.0, (0.5, f64::NAN), (200.0, 30.0)).is_err());
        let nan = Row { name: "tau_ps", written: 10.0, hand: f64::NAN, share: TAU_SHARE };
        assert!(judge(&[nan], Path::new("p.toml")).is_err());
        assert!(judge(&[], Path::new("p.toml")).is_err());
    }

    #[test]
    fn a_missing_or_garbled_process_file_fails() {
        let dir = std::env::temp_dir().join(format!("evenswitch-tau-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("process.toml");
        let _ = std::fs::remove_file(&path);
        let e = format!("{:#}", read_process(&path).unwrap_err());
        assert!(e.contains("evenswitch characterise"), "{e}");

        let good = toml::to_string(&process(10.92, 2.47, 2.06)).unwrap();
        std::fs::write(&path, &good).unwrap();
        assert_eq!(read_process(&path).unwrap(), process(10.92, 2.47, 2.06));
        for bad in [
            good.replace("tau_ps = 10.92", "tau_ps = \"10.92 ps\""),
            good.replace("tau_ps = 10.92\n", ""),
            good.replace("tau_ps = 10.92", "tau_ps = -10.92"),
            good.replace("tau_ps = 10.92", "tau_ps = nan"),
            good.replace("p_inv = 2.47", "p_inv = inf"),
            good.replace("inv_cin_ff = 2.06", "inv_cin_ff = 0.0"),
            good[..good.len() / 2].to_string(),
            String::new(),
        ] {
            assert_ne!(bad, good);
            std::fs::write(&path, &bad).unwrap();
            assert!(read_process(&path).is_err(), "{bad}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
