//! The energy gates of spec [energy] (docs/energy.md, "The ratio and the
//! gates") as UNMET.md figures, from the reported energies:
//! - `energy-vs-kit/<cell>`: kit energy / ours at the comparison point,
//!   against kit_energy_ratio_min (point `gate`) and kit_energy_ratio_target
//!   (point `target`); higher is better;
//! - `energy-vs-ramp/<cell>`: at each step of rise_time_sweep_ns, the energy
//!   at the longer ramp less the one at the shorter (point `<a>-<b>ns`, fJ);
//!   it must be below 0: a rise of any size, or no change, is a miss (at
//!   the reports' resolution, 0.0001 fJ: RAMP_STEP_LIMIT_FJ).

use crate::spec::EnergySpec;
use crate::unmet::{Better, Figure};
use anyhow::{bail, Result};

/// The id of a cell's kit-ratio figure in UNMET.md.
pub fn kit_id(cell: &str) -> String {
    format!("energy-vs-kit/{cell}")
}

/// The id of a cell's ramp figure in UNMET.md.
pub fn ramp_id(cell: &str) -> String {
    format!("energy-vs-ramp/{cell}")
}

/// The limit of a ramp step: the step's change must be below 0. The reports
/// give energies to 0.0001 fJ, so the smallest fall they can show is one
/// last digit; the limit is half of it (unmet::Better::meets counts a value
/// on its limit as met, and a difference of two reported figures carries
/// float error): a fall of 0.0001 fJ is met, no change at all is a miss.
pub const RAMP_STEP_LIMIT_FJ: f64 = -0.5e-4;

/// An energy that can stand in a ratio or a difference: finite and above 0.
fn energy(what: &str, e_fj: f64) -> Result<f64> {
    if !e_fj.is_finite() || e_fj <= 0.0 {
        bail!("{what}: {e_fj} fJ is not an energy per cycle (a finite value above 0)");
    }
    Ok(e_fj)
}

/// The kit-ratio figure of `cell` from its FO4 energy and the kit cell's at
/// the comparison point (fJ per cycle).
pub fn kit_figure(cell: &str, ours_fj: f64, kit_fj: f64, e: &EnergySpec) -> Result<Figure> {
    let ours = energy(&format!("{cell}: our FO4 energy"), ours_fj)?;
    let kit = energy(&format!("{cell}: the kit cell's energy"), kit_fj)?;
    let ratio = kit / ours;
    Ok(Figure::new(kit_id(cell), Better::Higher, "(kit / ours)")
        .point("gate", ratio, e.kit_energy_ratio_min)
        .point("target", ratio, e.kit_energy_ratio_target))
}

/// The key of the sweep step from `a` to `b` ns, e.g. `3-9.2ns`.
pub fn step_key(a: f64, b: f64) -> String {
    format!("{a}-{b}ns")
}

/// The ramp figure of `cell` from its energies at the sweep's ramp times,
/// (rise ns, fJ per cycle) in the order measured: they must be the spec's
/// rise_time_sweep_ns, in its order, each once.
pub fn ramp_figure(cell: &str, points: &[(f64, f64)], e: &EnergySpec) -> Result<Figure> {
    let got: Vec<f64> = points.iter().map(|p| p.0).collect();
    if got.len() != e.rise_time_sweep_ns.len() || got.iter().zip(&e.rise_time_sweep_ns).any(|(a, b)| (a - b).abs() > 1e-9) {
        bail!("{cell}: energies at ramp times {got:?} ns; spec [energy].rise_time_sweep_ns is {:?}, in that order", e.rise_time_sweep_ns);
    }
    let mut f = Figure::new(ramp_id(cell), Better::Lower, "fJ");
    for w in points.windows(2) {
        let (a, ea) = w[0];
        let (b, eb) = w[1];
        let ea = energy(&format!("{cell} at a {a} ns ramp"), ea)?;
        let eb = energy(&format!("{cell} at a {b} ns ramp"), eb)?;
        f.push(step_key(a, b), eb - ea, RAMP_STEP_LIMIT_FJ);
    }
    Ok(f)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::unmet::{verdict, Row};

    fn spec() -> EnergySpec {
        crate::spec::Spec::load().unwrap().energy
    }

    fn row(id: &str, kv: &[(&str, f64)]) -> Row {
        Row { id: id.into(), listed: kv.iter().map(|(k, v)| (k.to_string(), *v)).collect(), not_yet: None }
    }

    fn missed(f: &Figure) -> Vec<String> {
        f.missed().iter().map(|p| p.key.clone()).collect()
    }

    /// Just inside and just past each limit, from either side: 1.0 and 1.5 of
    /// the spec, relative (the ratio) by construction.
    #[test]
    fn the_kit_ratio_at_and_just_past_the_gate_and_the_target() {
        let e = spec();
        assert_eq!((e.kit_energy_ratio_min, e.kit_energy_ratio_target), (1.0, 1.5));
        let f = |kit: f64| kit_figure("c", 10.0, kit, &e).unwrap();
        assert_eq!(f(15.0).id, "energy-vs-kit/c");
        // on each limit: met
        assert_eq!(missed(&f(10.0)), ["target"]);
        assert!(missed(&f(15.0)).is_empty());
        // just past the gate: both missed; just inside: the target only
        assert_eq!(missed(&f(9.999)), ["gate", "target"]);
        assert_eq!(missed(&f(10.001)), ["target"]);
        // just past and just inside the target
        assert_eq!(missed(&f(14.999)), ["target"]);
        assert!(missed(&f(15.001)).is_empty());
        assert!(verdict(&f(15.001), None).is_ok());
        assert!(verdict(&f(14.999), None).is_err(), "under the target and not listed");
        // the ratio is kit / ours: ours and the kit's exchanged turns 1.5 into 0.67
        let swapped = kit_figure("c", 15.0, 10.0, &e).unwrap();
        assert_eq!(missed(&swapped), ["gate", "target"]);
        assert!((swapped.points[0].value - 10.0 / 15.0).abs() < 1e-12);
    }

    /// A row carries the cell's ratio at each missed limit: a worse ratio
    /// fails, the same or a better one passes, a met limit must leave the row.
    #[test]
    fn the_kit_ratio_is_a_ratchet() {
        let e = spec();
        let f = |kit: f64| kit_figure("c", 10.0, kit, &e).unwrap();
        let listed = row("energy-vs-kit/c", &[("gate", 0.89), ("target", 0.89)]);
        assert!(verdict(&f(8.9), Some(&listed)).is_ok());
        assert!(verdict(&f(9.2), Some(&listed)).is_ok());
        assert!(verdict(&f(8.899), Some(&listed)).is_err());
        // above the gate now: `gate` must leave the row
        assert!(verdict(&f(10.5), Some(&listed)).is_err());
        assert!(verdict(&f(10.5), Some(&row("energy-vs-kit/c", &[("target", 1.05)]))).is_ok());
    }

    #[test]
    fn a_kit_ratio_of_no_energy_is_refused() {
        let e = spec();
        for (o, k) in [(0.0, 10.0), (10.0, 0.0), (-1.0, 10.0), (f64::NAN, 10.0), (10.0, f64::INFINITY)] {
            assert!(kit_figure("c", o, k, &e).is_err(), "{o} {k}");
        }
    }

    fn sweep(es: &[f64]) -> Vec<(f64, f64)> {
        spec().rise_time_sweep_ns.iter().copied().zip(es.iter().copied()).collect()
    }

    /// Falls at every step: met. A rise of 0.0001 fJ at any one step, or no
    /// change, is a miss at that step alone; a fall of 0.0001 fJ is met.
    #[test]
    fn the_ramp_falls_at_every_step_or_misses_that_step() {
        let e = spec();
        assert_eq!(e.rise_time_sweep_ns, [0.1, 0.3, 1.0, 3.0, 9.2, 18.4]);
        let falling = [10.0, 8.0, 6.0, 5.0, 4.0, 3.0];
        let f = ramp_figure("c", &sweep(&falling), &e).unwrap();
        assert_eq!(f.id, "energy-vs-ramp/c");
        assert_eq!(f.points.iter().map(|p| p.key.as_str()).collect::<Vec<_>>(), ["0.1-0.3ns", "0.3-1ns", "1-3ns", "3-9.2ns", "9.2-18.4ns"]);
        assert!(f.missed().is_empty());
        assert!((f.points[3].value - (4.0 - 5.0)).abs() < 1e-12);
        for i in 1..falling.len() {
            for (delta, miss) in [(1e-4, true), (0.0, true), (-1e-4, false)] {
                let mut es = falling;
                es[i] = es[i - 1] + delta;
                // the next step still falls (its energy is below this one's)
                let f = ramp_figure("c", &sweep(&es), &e).unwrap();
                let key = step_key(e.rise_time_sweep_ns[i - 1], e.rise_time_sweep_ns[i]);
                assert_eq!(missed(&f), if miss { vec![key] } else { vec![] }, "step {i}, change {delta}");
            }
        }
        // on either side of the limit (half the reports' last digit)
        for (delta, miss) in [(-0.6e-4, false), (-0.4e-4, true)] {
            let mut es = falling;
            es[4] = es[3] + delta;
            assert_eq!(missed(&ramp_figure("c", &sweep(&es), &e).unwrap()), if miss { vec!["3-9.2ns".to_string()] } else { vec![] }, "{delta}");
        }
        // the buffer of issue 15 (FO1 there): rises past 3 ns
        let f = ramp_figure("c", &sweep(&[10.76, 8.45, 6.12, 5.46, 6.05, 6.94]), &e).unwrap();
        assert_eq!(missed(&f), ["3-9.2ns", "9.2-18.4ns"]);
        // rounded towards worse: 6.94 - 6.05 is 0.89000000000000057 in f64
        assert_eq!(f.row_measured(), "`3-9.2ns=0.59` `9.2-18.4ns=0.8901` fJ");
        // in the reverse order the points are not the sweep
        let mut rev = sweep(&falling);
        rev.reverse();
        assert!(ramp_figure("c", &rev, &e).is_err());
    }

    #[test]
    fn a_ramp_of_other_times_or_no_energy_is_refused() {
        let e = spec();
        let s = sweep(&[10.0, 8.0, 6.0, 5.0, 4.0, 3.0]);
        assert!(ramp_figure("c", &s[..5], &e).unwrap_err().to_string().contains("rise_time_sweep_ns"));
        let mut other = s.clone();
        other[2].0 = 1.1;
        assert!(ramp_figure("c", &other, &e).is_err());
        let mut zero = s.clone();
        zero[4].1 = 0.0;
        assert!(ramp_figure("c", &zero, &e).unwrap_err().to_string().contains("9.2 ns"));
        assert!(ramp_figure("c", &[], &e).is_err());
    }
}
