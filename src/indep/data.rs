//! Plain data of the independent bench: the clock every instant is derived
//! from, the input pulses, the experiments, and what was measured.
//!
//! Nothing here comes from the characterizer (src/charz) or from the chain
//! bench (src/bench): the formulas are written again from docs/liberty.md,
//! reports/<cell>.md and the spec.

use std::f64::consts::PI;

/// The power-clock as the spec gives it ([power_clock]): phase k is
/// V_k(t) = A/2 (1 - cos(2 pi t / T - k pi / 2)), 0 .. A.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Clock {
    pub period_s: f64,
    pub amp_v: f64,
}

impl Clock {
    pub fn of_spec(spec: &crate::spec::Spec) -> Clock {
        Clock { period_s: 1.0 / spec.power_clock.frequency_hz, amp_v: spec.power_clock.amplitude_v }
    }
    /// Angular frequency (rad/s).
    pub fn omega(&self) -> f64 {
        2.0 * PI / self.period_s
    }
    /// Phase k's trough that opens its cycle n: (n + k/4) T.
    pub fn trough(&self, k: usize, n: usize) -> f64 {
        (n as f64 + k as f64 / 4.0) * self.period_s
    }
    /// Phase k's 50 % rising crossing in cycle n (start of evaluate, the SDC rise).
    pub fn up(&self, k: usize, n: usize) -> f64 {
        self.trough(k, n) + self.period_s / 4.0
    }
    /// Phase k's crest in cycle n (middle of hold, where levels are read).
    pub fn crest(&self, k: usize, n: usize) -> f64 {
        self.trough(k, n) + self.period_s / 2.0
    }
    /// Phase k's 50 % falling crossing in cycle n (end of hold, the SDC fall).
    pub fn down(&self, k: usize, n: usize) -> f64 {
        self.trough(k, n) + 0.75 * self.period_s
    }
    /// ngspice `SIN(A/2 A/2 f 0 0 phase)` is A/2 + A/2 sin(w t + phase):
    /// -cos(x) = sin(x - 90 deg), so phase k takes -90 - 90 k degrees.
    pub fn sin_phase_deg(k: usize) -> f64 {
        -90.0 - 90.0 * k as f64
    }
    /// V_k(t) from the spec's formula (for the unit tests of the instants above).
    pub fn volts(&self, k: usize, t: f64) -> f64 {
        self.amp_v / 2.0 * (1.0 - (self.omega() * t - k as f64 * PI / 2.0).cos())
    }
}

/// An instant that may move with the swept variable v of a bisection: at + per_v * v (s).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Instant {
    pub at: f64,
    pub per_v: f64,
}

impl Instant {
    pub fn fixed(at: f64) -> Instant {
        Instant { at, per_v: 0.0 }
    }
    pub fn late_by_v(at: f64) -> Instant {
        Instant { at, per_v: 1.0 }
    }
    pub fn early_by_v(at: f64) -> Instant {
        Instant { at, per_v: -1.0 }
    }
    pub fn value(&self, v: f64) -> f64 {
        self.at + self.per_v * v
    }
}

/// One pulse on an input rail, as an ideal previous stage drives it: a
/// raised-cosine edge half a period long through its 50 % point `up`, and a
/// mirrored edge through its 50 % point `down`. With E(tau) = A/2 (1 + sin(w tau))
/// for |tau| <= T/4, 0 before and A after, the pulse is E(t - up) - E(t - down):
/// the phase-3 sine from trough to trough when down - up = T/2.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    pub up: Instant,
    pub down: Instant,
}

impl Pulse {
    /// The pulse of a datum in cycle n: 50 % rising at nT, falling at nT + T/2.
    pub fn nominal(c: &Clock, n: usize) -> Pulse {
        let t = n as f64 * c.period_s;
        Pulse { up: Instant::fixed(t), down: Instant::fixed(t + c.period_s / 2.0) }
    }
    /// Its voltage at time t, for the swept value v.
    pub fn volts(&self, c: &Clock, t: f64, v: f64) -> f64 {
        edge(c, t - self.up.value(v)) - edge(c, t - self.down.value(v))
    }
}

/// E(tau): 0 before -T/4, A/2 (1 + sin(w tau)) up to T/4, A after.
pub fn edge(c: &Clock, tau: f64) -> f64 {
    let q = c.period_s / 4.0;
    c.amp_v / 2.0 * (1.0 + (c.omega() * tau.clamp(-q, q)).sin())
}

/// The two input rails of the cell, each a list of pulses.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Rails {
    pub a: Vec<Pulse>,
    pub a_n: Vec<Pulse>,
}

impl Rails {
    /// A datum per cycle: a nominal pulse on A for 1, on A_N for 0.
    pub fn of_data(c: &Clock, data: &[bool]) -> Rails {
        let mut r = Rails::default();
        for (n, &d) in data.iter().enumerate() {
            if d {
                r.a.push(Pulse::nominal(c, n))
            } else {
                r.a_n.push(Pulse::nominal(c, n))
            }
        }
        r
    }
    pub fn rail_mut(&mut self, a: bool) -> &mut Vec<Pulse> {
        if a {
            &mut self.a
        } else {
            &mut self.a_n
        }
    }
}

/// Which timing check: setup_rising or hold_rising.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Check {
    Setup,
    Hold,
}

/// Which edge of the constrained rail: rise_constraint or fall_constraint.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    Rise,
    Fall,
}

impl Check {
    pub fn timing_type(self) -> &'static str {
        match self {
            Check::Setup => "setup_rising",
            Check::Hold => "hold_rising",
        }
    }
}

impl Sense {
    pub fn constraint(self) -> &'static str {
        match self {
            Sense::Rise => "rise_constraint",
            Sense::Fall => "fall_constraint",
        }
    }
}

/// One setup or hold experiment (docs/liberty.md "Setup and hold"): the
/// datum of cycle 1 is judged over its hold interval; `v` is the constraint
/// (setup: t(PC rise) - t(rail 50 %); hold: t(rail 50 %) - t(PC rise)),
/// searched between an end that passes and one that fails.
#[derive(Debug, Clone, PartialEq)]
pub struct Experiment {
    /// the constrained pin: true A, false A_N
    pub pin_a: bool,
    pub check: Check,
    pub sense: Sense,
    /// the output that must be high in cycle 1: true X, false X_N
    pub x_high: bool,
    pub v_pass: f64,
    pub v_fail: f64,
    pub rails: Rails,
}

impl Experiment {
    pub fn pin(&self) -> &'static str {
        if self.pin_a {
            "A"
        } else {
            "A_N"
        }
    }
    /// A short key for deck vectors and result names: su_a_r, ho_an_f, ...
    pub fn key(&self) -> String {
        format!(
            "{}_{}_{}",
            match self.check {
                Check::Setup => "su",
                Check::Hold => "ho",
            },
            if self.pin_a { "a" } else { "an" },
            match self.sense {
                Sense::Rise => "r",
                Sense::Fall => "f",
            }
        )
    }
}

/// The eight experiments of a one-input cell, written from the table in
/// docs/liberty.md. PC's rising 50 % crossing of cycle 1 is at t1 = 5T/4.
pub fn experiments(c: &Clock) -> Vec<Experiment> {
    let t = c.period_s;
    let t1 = 1.25 * t;
    let mut v = Vec::new();
    for pin_a in [true, false] {
        // the constrained rail carries a 1 when it is A, a 0 when it is A_N;
        // either way its own output (X for A, X_N for A_N) is high when it
        // carries the datum of cycle 1
        let own_high = pin_a;
        let rails = |f: &dyn Fn(&mut Rails)| {
            let mut r = Rails::default();
            f(&mut r);
            r
        };
        // setup, rise: old datum on the other rail in cycle 0; the rail's
        // whole pulse of cycle 1 arrives v before PC's edge
        let r = rails(&|r: &mut Rails| {
            r.rail_mut(!pin_a).push(Pulse::nominal(c, 0));
            r.rail_mut(pin_a).push(Pulse { up: Instant::early_by_v(t1), down: Instant::early_by_v(t1 + t / 2.0) });
        });
        v.push(Experiment { pin_a, check: Check::Setup, sense: Sense::Rise, x_high: own_high, v_pass: t / 4.0, v_fail: -t / 2.0, rails: r });
        // setup, fall: the rail's datum of cycle 0 falls v before PC's edge;
        // the other rail carries cycle 1's datum at its nominal time
        let r = rails(&|r: &mut Rails| {
            r.rail_mut(pin_a).push(Pulse { up: Instant::fixed(0.0), down: Instant::early_by_v(t1) });
            r.rail_mut(!pin_a).push(Pulse::nominal(c, 1));
        });
        v.push(Experiment { pin_a, check: Check::Setup, sense: Sense::Fall, x_high: !own_high, v_pass: 0.75 * t, v_fail: -t / 2.0, rails: r });
        // hold, fall: the rail's datum of cycle 1 falls v after PC's edge
        let r = rails(&|r: &mut Rails| {
            r.rail_mut(!pin_a).push(Pulse::nominal(c, 0));
            r.rail_mut(pin_a).push(Pulse { up: Instant::fixed(t), down: Instant::late_by_v(t1) });
        });
        v.push(Experiment { pin_a, check: Check::Hold, sense: Sense::Fall, x_high: own_high, v_pass: t / 4.0, v_fail: -t / 4.0, rails: r });
        // hold, rise: cycle 0 on the rail, cycle 1 on the other; the next
        // datum's pulse on the rail rises v after PC's edge and falls at its
        // nominal time in cycle 2
        let r = rails(&|r: &mut Rails| {
            r.rail_mut(pin_a).push(Pulse::nominal(c, 0));
            r.rail_mut(!pin_a).push(Pulse::nominal(c, 1));
            r.rail_mut(pin_a).push(Pulse { up: Instant::late_by_v(t1), down: Instant::fixed(2.5 * t) });
        });
        v.push(Experiment { pin_a, check: Check::Hold, sense: Sense::Rise, x_high: !own_high, v_pass: 0.75 * t, v_fail: -t / 4.0, rails: r });
    }
    v
}

/// The four delay-table figures of one output at one load (ns).
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Arcs {
    pub cell_rise: f64,
    pub rise_transition: f64,
    pub cell_fall: f64,
    pub fall_transition: f64,
}

impl Arcs {
    /// (timing_type, table name, value) of each figure.
    pub fn tables(&self) -> [(&'static str, &'static str, f64); 4] {
        [
            ("rising_edge", "cell_rise", self.cell_rise),
            ("rising_edge", "rise_transition", self.rise_transition),
            ("falling_edge", "cell_fall", self.cell_fall),
            ("falling_edge", "fall_transition", self.fall_transition),
        ]
    }
    /// The larger of the two transitions: what max_transition limits.
    pub fn worst_transition(&self) -> f64 {
        self.rise_transition.max(self.fall_transition)
    }
}

/// The delay figures at one load: X and X_N (ns), worst (largest) over the
/// input histories, as the Liberty keeps them; and the best (smallest), which
/// a file that kept the min for the max would hold.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AtLoad {
    pub load_ff: f64,
    pub x: Arcs,
    pub x_n: Arcs,
    pub x_best: Arcs,
    pub x_n_best: Arcs,
}

/// What the single-cell delay run measured.
#[derive(Debug, Clone, PartialEq)]
pub struct Delays {
    pub loads: Vec<AtLoad>,
    /// pin capacitances (fF): the largest over cycles and loads for A, A_N;
    /// over cycles at the lightest load for PC
    pub cap_a_ff: f64,
    pub cap_a_n_ff: f64,
    pub cap_pc_ff: f64,
    /// the same, the smallest instead of the largest
    pub cap_a_least_ff: f64,
    pub cap_a_n_least_ff: f64,
    pub cap_pc_least_ff: f64,
}

/// max_capacitance of each output (fF), with the interval it was found in.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MaxCap {
    /// the largest load found to pass (the reported value)
    pub pass_ff: f64,
    /// the smallest load found to fail (None: the table's largest load passes)
    pub fail_ff: Option<f64>,
}

/// One measured setup or hold constraint (ns).
#[derive(Debug, Clone, PartialEq)]
pub struct Constraint {
    pub pin: &'static str,
    pub check: Check,
    pub sense: Sense,
    /// the larger over the constraint loads
    pub ns: f64,
    /// at each constraint load
    pub per_load_ns: Vec<f64>,
    /// the bisection's final interval width, largest over the loads (ns)
    pub resolution_ns: f64,
}

/// The report's figures of one cell at one point, measured again on the
/// bench's own replica of the chain (chain.rs).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ChainFigures {
    /// the lowest rail that should hold a 1 at its crest (V)
    pub crest_high_v: f64,
    /// low_frac x A minus the highest rail that should hold a 0 at its crest (V)
    pub low_margin_v: f64,
    /// crest_high_v minus that highest low rail (V)
    pub swing_v: f64,
    /// the least of (rail holding the 1) - track_frac x V(PC) from crest to end of hold (V)
    pub track_margin_v: f64,
    /// the middle stage's energy per cycle, driving one held copy (fJ)
    pub energy_fo1_fj_per_cycle: f64,
    /// PC 50 % rising to the middle stage's first output 50 % rising, mean over
    /// the window's cycles where that output rises from low (ns)
    pub pc_to_x_ns: f64,
}

/// The report's figure names (reports/<cell>.json), in its order.
/// The FO4 energy, which the report gives at every point too, is the energy
/// bench's (energy.rs, tests/sim_energy.rs).
pub const REPORT_FIGURES: [&str; 6] = ["crest_high_v", "low_margin_v", "swing_v", "track_margin_v", "energy_fo1_fj_per_cycle", "pc_to_x_ns"];

impl ChainFigures {
    /// (JSON name, value) of each figure.
    pub fn named(&self) -> [(&'static str, f64); 6] {
        [
            (REPORT_FIGURES[0], self.crest_high_v),
            (REPORT_FIGURES[1], self.low_margin_v),
            (REPORT_FIGURES[2], self.swing_v),
            (REPORT_FIGURES[3], self.track_margin_v),
            (REPORT_FIGURES[4], self.energy_fo1_fj_per_cycle),
            (REPORT_FIGURES[5], self.pc_to_x_ns),
        ]
    }
}

/// One cell's report figures at one point, with what the run cost.
#[derive(Debug, Clone, PartialEq)]
pub struct ChainMeasured {
    pub cell: String,
    pub corner: String,
    pub temp_c: i32,
    pub figures: ChainFigures,
    /// ngspice's own CPU time for the run (s), from its `rusage`
    pub cpu_s: f64,
    /// transient time points of the run
    pub time_points: f64,
}

impl ChainMeasured {
    /// The point as UNMET.md keys it: tt_027C, ss_n40C, ...
    pub fn tag(&self) -> String {
        format!("{}_{}", self.corner, crate::paths::temp_tag(self.temp_c))
    }
}

/// Everything the bench measured of a Liberty cell at one corner and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub cell: String,
    pub corner: String,
    pub temp_c: i32,
    pub delays: Delays,
    pub max_cap_x: MaxCap,
    pub max_cap_x_n: MaxCap,
    pub constraints: Vec<Constraint>,
    /// width x height of the cell's MACRO in the committed LEF (um^2)
    pub area_um2: f64,
}

impl Measured {
    /// The point as UNMET.md keys it: tt_027C, ss_n40C, ...
    pub fn tag(&self) -> String {
        format!("{}_{}", self.corner, crate::paths::temp_tag(self.temp_c))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn clock() -> Clock {
        Clock { period_s: 1.0 / 13.56e6, amp_v: 1.8 }
    }

    #[test]
    fn instants_follow_the_spec_formula() {
        let c = clock();
        for k in 0..4 {
            assert!(c.volts(k, c.trough(k, 2)).abs() < 1e-9);
            assert!((c.volts(k, c.up(k, 2)) - 0.9).abs() < 1e-9);
            assert!((c.volts(k, c.crest(k, 2)) - 1.8).abs() < 1e-9);
            assert!((c.volts(k, c.down(k, 2)) - 0.9).abs() < 1e-9);
            assert!(c.volts(k, c.up(k, 2) + 1e-10) > 0.9 && c.volts(k, c.down(k, 2) + 1e-10) < 0.9);
            // the SIN source's phase gives the same wave
            for i in 0..32 {
                let t = i as f64 * c.period_s / 32.0;
                let sin = 0.9 + 0.9 * (c.omega() * t + Clock::sin_phase_deg(k).to_radians()).sin();
                assert!((sin - c.volts(k, t)).abs() < 1e-9, "phase {k}");
            }
        }
    }

    #[test]
    fn a_nominal_pulse_is_the_phase_3_sine_from_trough_to_trough() {
        let c = clock();
        let p = Pulse::nominal(&c, 2);
        for i in 0..64 {
            let t = c.trough(3, 1) + i as f64 * c.period_s / 64.0;
            assert!((p.volts(&c, t, 0.0) - c.volts(3, t)).abs() < 1e-9, "at {t:e}");
        }
        // zero outside its period, 50 % at its two crossings
        assert!(p.volts(&c, c.trough(3, 1) - 1e-9, 0.0).abs() < 1e-12);
        assert!(p.volts(&c, c.trough(3, 2) + 1e-9, 0.0).abs() < 1e-12);
        assert!((p.volts(&c, 2.0 * c.period_s, 0.0) - 0.9).abs() < 1e-9);
        assert!((p.volts(&c, 2.5 * c.period_s, 0.0) - 0.9).abs() < 1e-9);
    }

    #[test]
    fn experiments_pass_at_the_nominal_end_and_are_plainly_wrong_at_the_failing_end() {
        let c = clock();
        let t = c.period_s;
        let e = experiments(&c);
        assert_eq!(e.len(), 8);
        let keys: std::collections::BTreeSet<String> = e.iter().map(|x| x.key()).collect();
        assert_eq!(keys.len(), 8);
        for x in &e {
            assert!(x.v_pass > x.v_fail, "{}", x.key());
            // the rails at the middle of cycle 1's hold interval
            let at = 1.625 * t;
            let sum = |p: &[Pulse], v: f64| p.iter().map(|p| p.volts(&c, at, v)).sum::<f64>();
            let (a, an) = (sum(&x.rails.a, x.v_fail), sum(&x.rails.a_n, x.v_fail));
            let wrong = (a < 0.9 && an < 0.9) || (a > 0.9 && an > 0.9) || ((a > an) != x.x_high);
            assert!(wrong, "{}: failing end looks right: a {a} an {an}", x.key());
            // and right at the passing end
            let (a, an) = (sum(&x.rails.a, x.v_pass), sum(&x.rails.a_n, x.v_pass));
            assert!((a > an) == x.x_high, "{}: passing end looks wrong: a {a} an {an}", x.key());
        }
        // setup of A rising at its passing end: A rises at its nominal time T
        let su = e.iter().find(|x| x.key() == "su_a_r").unwrap();
        assert!((su.rails.a[0].up.value(su.v_pass) - t).abs() < 1e-15 && su.x_high);
        // hold of A_N rising: at the failing end A_N rises at T, before the
        // hold interval, while A still carries cycle 1's datum
        let ho = e.iter().find(|x| x.key() == "ho_an_r").unwrap();
        assert!((ho.rails.a_n[1].up.value(ho.v_fail) - t).abs() < 1e-15 && ho.x_high);
    }
}
