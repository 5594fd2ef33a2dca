//! The benches' pure checking functions, each with its limit cases below:
//! reading a dual-rail sample as a bit, comparing two output sequences cycle by
//! cycle, the swing limit, and the tolerance compares.

use std::fmt;

/// One dual-rail sample read as a logic value.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Logic {
    Zero,
    One,
    /// Neither rail ahead by half the amplitude (or the model gave x/z).
    Invalid,
}

impl fmt::Display for Logic {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Logic::Zero => "0",
            Logic::One => "1",
            Logic::Invalid => "invalid",
        })
    }
}

/// X - X_N > A/2 -> 1, X - X_N < -A/2 -> 0, otherwise invalid.
pub fn classify(x: f64, x_n: f64, amplitude: f64) -> Logic {
    let d = x - x_n;
    if d > amplitude / 2.0 {
        Logic::One
    } else if d < -amplitude / 2.0 {
        Logic::Zero
    } else {
        Logic::Invalid
    }
}

/// The first place where two sequences (indexed [stage][cycle]) differ.
#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub stage: usize,
    pub cycle: usize,
    pub spice: Logic,
    pub verilog: Logic,
}

impl fmt::Display for Difference {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "first difference at stage {} cycle {}: ngspice {} but Verilog {}",
            self.stage, self.cycle, self.spice, self.verilog
        )
    }
}

/// Compares stage by stage, cycle by cycle (cycle order first, so that the
/// earliest difference in time is the one reported). Sequences of unequal shape
/// are a difference at the first missing place. An invalid sample on either side
/// is a difference even if both are invalid: the model never gives an invalid
/// output for a valid input, and neither may the circuit.
pub fn compare(spice: &[Vec<Logic>], verilog: &[Vec<Logic>]) -> Result<(), Difference> {
    let stages = spice.len().max(verilog.len());
    let cycles = spice.iter().chain(verilog.iter()).map(|s| s.len()).max().unwrap_or(0);
    for n in 0..cycles {
        for k in 0..stages {
            let a = spice.get(k).and_then(|s| s.get(n)).copied().unwrap_or(Logic::Invalid);
            let b = verilog.get(k).and_then(|s| s.get(n)).copied().unwrap_or(Logic::Invalid);
            if a != b || a == Logic::Invalid {
                return Err(Difference { stage: k, cycle: n, spice: a, verilog: b });
            }
        }
    }
    Ok(())
}

/// The swing limit: the high rail at least `high_min_frac` of the amplitude and
/// the low rail at most `low_max_frac` of it. Returns (met, a line saying why).
pub fn swing(high_v: f64, low_v: f64, amplitude: f64, high_min_frac: f64, low_max_frac: f64) -> (bool, String) {
    let hi_lim = high_min_frac * amplitude;
    let lo_lim = low_max_frac * amplitude;
    let hi_ok = high_v >= hi_lim;
    let lo_ok = low_v <= lo_lim;
    let verdict = |ok: bool| if ok { "met" } else { "MISSED" };
    let detail = format!(
        "high rail {high_v:.4} V (limit >= {hi_lim:.4} V: {}), low rail {low_v:.4} V (limit <= {lo_lim:.4} V: {})",
        verdict(hi_ok),
        verdict(lo_ok)
    );
    (hi_ok && lo_ok, detail)
}

/// Within tolerance when within `rel` of the reference OR within `abs` of it
/// (e.g. "1 % or 0.5 ps, whichever is larger").
pub fn within_either(measured: f64, reference: f64, rel: f64, abs: f64) -> bool {
    let d = (measured - reference).abs();
    d <= abs || d <= rel * reference.abs()
}

#[cfg(test)]
mod tests {
    use super::*;
    use Logic::*;

    #[test]
    fn classify_at_its_thresholds() {
        let a = 1.8;
        assert_eq!(classify(1.8, 0.0, a), One);
        assert_eq!(classify(0.0, 1.8, a), Zero);
        // just past A/2 each way
        assert_eq!(classify(0.9 + 1e-6, 0.0, a), One);
        assert_eq!(classify(0.0, 0.9 + 1e-6, a), Zero);
        // just inside: invalid
        assert_eq!(classify(0.9 - 1e-6, 0.0, a), Invalid);
        assert_eq!(classify(0.0, 0.9 - 1e-6, a), Invalid);
        assert_eq!(classify(0.9, 0.9, a), Invalid);
        assert_eq!(classify(1.8, 1.8, a), Invalid);
    }

    #[test]
    fn compare_reports_the_first_difference() {
        let v = vec![vec![One, Zero, One], vec![Zero, One, Zero]];
        assert_eq!(compare(&v, &v), Ok(()));
        let mut s = v.clone();
        s[1][2] = One;
        s[0][2] = Zero;
        let d = compare(&s, &v).unwrap_err();
        assert_eq!((d.stage, d.cycle), (0, 2));
        assert!(d.to_string().contains("stage 0 cycle 2"));
        // an invalid sample fails even where both sides are invalid
        let mut s = v.clone();
        s[1][0] = Invalid;
        assert_eq!(compare(&s, &v).unwrap_err().stage, 1);
        let both: Vec<Vec<Logic>> = vec![vec![Invalid]];
        assert!(compare(&both, &both).is_err());
        // a missing cycle or stage is a difference
        let mut s = v.clone();
        s[1].pop();
        assert_eq!(compare(&s, &v).unwrap_err().cycle, 2);
        assert!(compare(&v[..1], &v).is_err());
    }

    #[test]
    fn swing_limits_each_side() {
        let a = 1.8;
        // inside on both rails
        assert!(swing(1.62 + 1e-4, 0.18 - 1e-4, a, 0.9, 0.1).0);
        // exactly on the limits passes
        assert!(swing(0.9 * a, 0.1 * a, a, 0.9, 0.1).0);
        // high rail just below its limit
        assert!(!swing(1.62 - 1e-4, 0.0, a, 0.9, 0.1).0);
        // low rail just above its limit
        assert!(!swing(1.8, 0.18 + 1e-4, a, 0.9, 0.1).0);
        let (_, d) = swing(1.0, 0.5, a, 0.9, 0.1);
        assert!(d.contains("1.0000") && d.contains("0.5000") && d.matches("MISSED").count() == 2, "{d}");
    }

    #[test]
    fn within_either_relative_and_absolute() {
        // relative kind: a 100 ns figure, 5 % = 5 ns, 2 ps absolute is far smaller
        assert!(within_either(104.9, 100.0, 0.05, 0.002));
        assert!(within_either(95.1, 100.0, 0.05, 0.002));
        assert!(!within_either(105.1, 100.0, 0.05, 0.002));
        assert!(!within_either(94.9, 100.0, 0.05, 0.002));
        // absolute kind: a 10 ps figure (in ns), 5 % = 0.5 ps, 2 ps wins
        assert!(within_either(0.0119, 0.010, 0.05, 0.002));
        assert!(within_either(0.0081, 0.010, 0.05, 0.002));
        assert!(!within_either(0.0121, 0.010, 0.05, 0.002));
        assert!(!within_either(0.0079, 0.010, 0.05, 0.002));
    }
}
