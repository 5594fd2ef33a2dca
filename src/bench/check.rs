//! The benches' pure checking functions, each with its limit cases below:
//! reading a dual-rail sample as a bit, comparing two output sequences cycle by
//! cycle, the swing limits of spec [swing] (high and low rail at the crest,
//! tracking from the crest to the end of hold), and the tolerance compares.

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

/// The high rail at the crest against its limit (spec [swing].ecrl_high_min_frac
/// of the amplitude): `crest_high_v - high_min_frac x A`, in V; >= 0 is met.
pub fn crest_high_margin(crest_high_v: f64, amplitude: f64, high_min_frac: f64) -> f64 {
    crest_high_v - high_min_frac * amplitude
}

/// The low rail at the crest against its limit (spec [swing].ecrl_low_max_frac
/// of the amplitude): `low_max_frac x A - crest_low_v`, in V; >= 0 is met.
pub fn crest_low_margin(crest_low_v: f64, amplitude: f64, low_max_frac: f64) -> f64 {
    low_max_frac * amplitude - crest_low_v
}

/// The tracking margin at one instant between the crest and the end of hold:
/// the high rail (the higher of X and X_N) minus `track_frac x V(PC)` of the
/// stage's own phase, in V; >= 0 is met. The chain measures its lowest value
/// with a B-source of this expression and `.meas ... min` (chain::deck).
pub fn track_margin(x: f64, x_n: f64, pc: f64, track_frac: f64) -> f64 {
    x.max(x_n) - track_frac * pc
}

/// A point's swing against spec [swing]: the three margins (V; each >= 0 is met).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Swing {
    /// crest_high_margin of the lowest high rail at the crest
    pub high_v: f64,
    /// crest_low_margin of the highest low rail at the crest
    pub low_v: f64,
    /// the lowest track_margin from the crest to the end of hold
    pub track_v: f64,
}

impl Swing {
    /// The margins of a point from its worst levels: the lowest high rail and
    /// the highest low rail at the crest, and the lowest tracking margin.
    pub fn of(crest_high_v: f64, crest_low_v: f64, lowest_track_margin_v: f64, amplitude: f64, s: &crate::spec::SwingSpec) -> Swing {
        Swing {
            high_v: crest_high_margin(crest_high_v, amplitude, s.ecrl_high_min_frac),
            low_v: crest_low_margin(crest_low_v, amplitude, s.ecrl_low_max_frac),
            track_v: lowest_track_margin_v,
        }
    }
    /// (name, margin, met) of each limit, in the order high, low, track.
    pub fn limits(&self) -> [(&'static str, f64, bool); 3] {
        [("high", self.high_v, self.high_v >= 0.0), ("low", self.low_v, self.low_v >= 0.0), ("track", self.track_v, self.track_v >= 0.0)]
    }
    pub fn met(&self) -> bool {
        self.limits().iter().all(|l| l.2)
    }
    /// One line: each margin with its verdict.
    pub fn detail(&self) -> String {
        self.limits()
            .iter()
            .map(|(n, m, ok)| format!("{n} margin {m:+.4} V ({})", if *ok { "met" } else { "MISSED" }))
            .collect::<Vec<_>>()
            .join(", ")
    }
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
    fn crest_high_limit_each_side() {
        let a = 1.8;
        // 0.9 x 1.8 = 1.62 V: on the limit is met, 0.1 mV below is missed
        assert!(crest_high_margin(1.62, a, 0.9).abs() < 1e-12);
        assert!(crest_high_margin(1.62 + 1e-4, a, 0.9) > 0.0);
        assert!(crest_high_margin(1.62 - 1e-4, a, 0.9) < 0.0);
        assert!((crest_high_margin(1.8, a, 0.9) - 0.18).abs() < 1e-12);
    }

    #[test]
    fn crest_low_limit_each_side() {
        let a = 1.8;
        // 0.1 x 1.8 = 0.18 V
        assert!(crest_low_margin(0.18, a, 0.1).abs() < 1e-12);
        assert!(crest_low_margin(0.18 - 1e-4, a, 0.1) > 0.0);
        assert!(crest_low_margin(0.18 + 1e-4, a, 0.1) < 0.0);
        // a low rail below ground is inside its limit
        assert!(crest_low_margin(-0.1, a, 0.1) > 0.0);
    }

    #[test]
    fn track_limit_each_side() {
        // at the end of hold V(PC) = 0.9 V: the high rail must be >= 0.81 V
        assert!(track_margin(0.81, 0.0, 0.9, 0.9).abs() < 1e-12);
        assert!(track_margin(0.81 + 1e-4, 0.0, 0.9, 0.9) > 0.0);
        assert!(track_margin(0.81 - 1e-4, 0.0, 0.9, 0.9) < 0.0);
        // the higher rail is the one held high, whichever it is
        assert!(track_margin(0.0, 0.81 + 1e-4, 0.9, 0.9) > 0.0);
        assert!(track_margin(0.0, 0.81 - 1e-4, 0.9, 0.9) < 0.0);
        // the limit follows the clock: at the crest (1.8 V) it is 1.62 V
        assert!(track_margin(1.62 + 1e-4, 0.1, 1.8, 0.9) > 0.0);
        assert!(track_margin(1.62 - 1e-4, 0.1, 1.8, 0.9) < 0.0);
    }

    #[test]
    fn swing_is_met_only_when_every_margin_is() {
        let s = crate::spec::SwingSpec { measured_at: "crest".into(), ecrl_high_min_frac: 0.9, ecrl_low_max_frac: 0.1, ecrl_track_frac: 0.9 };
        let a = 1.8;
        let ok = Swing::of(1.62, 0.18, 0.0, a, &s);
        assert!(ok.met(), "on every limit: {}", ok.detail());
        assert!(Swing::of(1.62 + 1e-4, 0.18 - 1e-4, 1e-4, a, &s).met());
        // each limit just past, the others met
        for (sw, which) in [
            (Swing::of(1.62 - 1e-4, 0.0, 0.1, a, &s), "high"),
            (Swing::of(1.8, 0.18 + 1e-4, 0.1, a, &s), "low"),
            (Swing::of(1.8, 0.0, -1e-4, a, &s), "track"),
        ] {
            assert!(!sw.met(), "{which}: {}", sw.detail());
            let missed: Vec<_> = sw.limits().iter().filter(|l| !l.2).map(|l| l.0).collect();
            assert_eq!(missed, vec![which]);
            assert_eq!(sw.detail().matches("MISSED").count(), 1, "{}", sw.detail());
        }
        let d = Swing::of(1.0, 0.5, -0.2, a, &s).detail();
        assert!(d.contains("high margin -0.6200 V (MISSED)") && d.contains("low margin -0.3200 V (MISSED)") && d.contains("track margin -0.2000 V (MISSED)"), "{d}");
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
