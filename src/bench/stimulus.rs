//! The chain bench's stimulus and clock timing.
//!
//! Phase k of the power-clock is V_k(t) = A/2 * (1 - cos(2*pi*f*t - k*pi/2)):
//! trough at k*T/4, crest at T/2 + k*T/4, 50 % rising (SDC rise, start of
//! evaluate) at T/4 + k*T/4, 50 % falling (SDC fall, end of hold) at 3T/4 + k*T/4.
//! Stage k of the chain runs on phase k and holds bit n at its crest
//! T/2 + k*T/4 + n*T. The input is an ideal phase-3 signal: bit n rides on the
//! V_3 pulse from trough to trough, [n*T - T/4, n*T + 3T/4].
//!
//! The bit sequence: 2 settling bits and two periods of the one-input de Bruijn
//! pattern 0011 (the energy window), then bits from a fixed-seed generator. It is
//! committed in tests/cases/sim/chain_bits.txt; a test regenerates it.

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The de Bruijn pattern over the vectors of one input: every ordered pair of
/// {0, 1} once, cyclically (00, 01, 11, 10).
pub const DE_BRUIJN_1: [u8; 4] = [0, 0, 1, 1];
/// Settling cycles before the energy window (spec [energy].settle_cycles).
pub const SETTLE_CYCLES: usize = 2;
/// Periods of the pattern in the energy window.
pub const ENERGY_PERIODS: usize = 2;
/// Seed and length of the random part.
pub const SEED: u64 = 20261216;
pub const RANDOM_BITS: usize = 22;

/// The committed sequence.
pub fn bits_file() -> PathBuf {
    crate::paths::root().join("tests").join("cases").join("sim").join("chain_bits.txt")
}

/// The sequence as generated from the seed (what chain_bits.txt must hold).
pub fn generate() -> Vec<u8> {
    let mut b = Vec::new();
    // The pattern starts at cycle 0; the settling cycles are its first bits, so
    // the window (cycles 2..10) is two whole periods of the cyclic pattern.
    for i in 0..SETTLE_CYCLES + ENERGY_PERIODS * DE_BRUIJN_1.len() {
        b.push(DE_BRUIJN_1[i % DE_BRUIJN_1.len()]);
    }
    // 64-bit LCG (Knuth's MMIX constants); the high bits are the good ones.
    let mut x = SEED;
    for _ in 0..RANDOM_BITS {
        x = x.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        b.push(((x >> 60) & 1) as u8);
    }
    b
}

/// The cycles of the energy window, [first, end).
pub fn energy_cycles() -> (usize, usize) {
    (SETTLE_CYCLES, SETTLE_CYCLES + ENERGY_PERIODS * DE_BRUIJN_1.len())
}

/// Reads a bit file: `#` comments, then one line of 0/1 characters (spaces allowed).
pub fn read_bits(path: &Path) -> Result<Vec<u8>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the bit sequence", path.display()))?;
    let mut bits = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let l = line.trim();
        if l.is_empty() || l.starts_with('#') {
            continue;
        }
        for c in l.chars().filter(|c| !c.is_whitespace()) {
            match c {
                '0' => bits.push(0),
                '1' => bits.push(1),
                _ => bail!("{}: line {}: '{c}' is not a bit", path.display(), i + 1),
            }
        }
    }
    if bits.is_empty() {
        bail!("{}: no bits", path.display());
    }
    Ok(bits)
}

/// The committed file's text for a sequence.
pub fn render_bits(bits: &[u8]) -> String {
    let (a, b) = energy_cycles();
    let s: String = bits.iter().map(|b| if *b == 1 { '1' } else { '0' }).collect();
    format!(
        "# Input bits of the 4-cell chain bench (src/bench/stimulus.rs), one per power-clock cycle, cycle 0 first.\n\
         # Cycles 0..{a}: settling; cycles {a}..{b}: {} periods of the de Bruijn pattern 0011 (the energy window);\n\
         # then {} bits of a 64-bit LCG with seed {}. Every transition (00 01 11 10) occurs.\n{s}\n",
        ENERGY_PERIODS, RANDOM_BITS, SEED
    )
}

/// Which of the transitions 00, 01, 10, 11 a sequence holds.
pub fn transitions(bits: &[u8]) -> [bool; 4] {
    let mut t = [false; 4];
    for w in bits.windows(2) {
        t[(w[0] * 2 + w[1]) as usize] = true;
    }
    t
}

/// Clock timing of one bench (seconds).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub period_s: f64,
    pub amplitude_v: f64,
}

impl Timing {
    pub fn of_spec(spec: &crate::spec::Spec) -> Timing {
        Timing { period_s: 1.0 / spec.power_clock.frequency_hz, amplitude_v: spec.power_clock.amplitude_v }
    }
    /// Trough of phase k before cycle n (start of stage k's cycle n).
    pub fn trough(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + k as f64 / 4.0)
    }
    /// 50 % rising crossing of phase k in cycle n (SDC rise edge).
    pub fn rise(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + 0.25 + k as f64 / 4.0)
    }
    /// Crest of phase k in cycle n: where stage k's outputs are sampled.
    pub fn crest(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + 0.5 + k as f64 / 4.0)
    }
    /// 50 % falling crossing of phase k in cycle n (SDC fall edge = end of hold).
    pub fn end_of_hold(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + 0.75 + k as f64 / 4.0)
    }
    /// ngspice SIN phase (degrees) of phase k: SIN(A/2 A/2 f 0 0 -90-90k).
    pub fn sin_phase_deg(k: usize) -> f64 {
        -90.0 - 90.0 * k as f64
    }
    /// V_k(t): what the bench's SIN source of phase k gives (a test below checks it).
    pub fn v(&self, k: usize, t: f64) -> f64 {
        let w = 2.0 * std::f64::consts::PI / self.period_s;
        self.amplitude_v / 2.0 * (1.0 - (w * t - k as f64 * std::f64::consts::FRAC_PI_2).cos())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn committed_sequence_is_the_generated_one_and_has_every_transition() {
        let committed = read_bits(&bits_file()).unwrap();
        assert_eq!(committed, generate(), "tests/cases/sim/chain_bits.txt differs from stimulus::generate()");
        assert_eq!(transitions(&committed), [true; 4]);
        // The random part alone has every transition too.
        assert_eq!(transitions(&committed[energy_cycles().1..]), [true; 4]);
        assert_eq!(std::fs::read_to_string(bits_file()).unwrap(), render_bits(&committed));
    }

    #[test]
    fn timing_matches_the_phase_formula() {
        let t = Timing { period_s: 1.0 / 13.56e6, amplitude_v: 1.8 };
        for k in 0..4 {
            assert!(t.v(k, t.trough(k, 3)).abs() < 1e-9);
            assert!((t.v(k, t.crest(k, 3)) - 1.8).abs() < 1e-9);
            assert!((t.v(k, t.rise(k, 3)) - 0.9).abs() < 1e-9);
            assert!((t.v(k, t.end_of_hold(k, 3)) - 0.9).abs() < 1e-9);
            // rising before the crest, falling after it
            assert!(t.v(k, t.rise(k, 3) + 1e-10) > 0.9);
            assert!(t.v(k, t.end_of_hold(k, 3) + 1e-10) < 0.9);
        }
        // ngspice SIN(vo va f td theta phase) = vo + va*sin(2 pi f t + phase): check that our phase matches V_k.
        for k in 0..4 {
            for i in 0..16 {
                let x = i as f64 * t.period_s / 16.0;
                let sin = 0.9 + 0.9 * (2.0 * std::f64::consts::PI * x / t.period_s + Timing::sin_phase_deg(k).to_radians()).sin();
                assert!((sin - t.v(k, x)).abs() < 1e-9, "phase {k}");
            }
        }
    }

    #[test]
    fn sdc_edges_agree_with_the_spec() {
        let spec = crate::spec::Spec::load().unwrap();
        let t = Timing::of_spec(&spec);
        for (k, c) in spec.sdc.ecrl_clocks.iter().enumerate() {
            // The SDC lists each clock's first rise and its fall after it.
            let rise = t.rise(k, 0) * 1e9;
            let fall = t.end_of_hold(k, 0) * 1e9;
            assert!((rise - c.rise_ns).abs() < 0.002, "{}: rise {rise} vs {}", c.name, c.rise_ns);
            assert!((fall - c.fall_ns).abs() < 0.002, "{}: fall {fall} vs {}", c.name, c.fall_ns);
        }
    }
}
