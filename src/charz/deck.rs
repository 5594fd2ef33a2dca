//! The ngspice decks of one characterization point (corner, temperature).
//!
//! Two runs a cell and point (loading the models costs about 1 s a run):
//!
//! * `render_delays`: the delay tables, the pin capacitances and the search
//!   for each output's max_capacitance. The inputs carry a de Bruijn
//!   sequence of order 3 over the cell's input vectors (`de_bruijn_cycles`),
//!   so that every (previous, present, next) vector is a window of the
//!   pattern: each output's rise follows every present vector after every
//!   previous one, and its recovery (which overlaps the next datum's rise)
//!   meets every next one. One transient per table load; every crossing is a
//!   `meas` whose result is printed, and the Rust fold keeps the worst.
//! * `render_constraints`: setup and hold of every input rail, each an
//!   `Experiment` per history (the other inputs' vectors in the cycle before
//!   and in the judged cycle), at each constraint load; each a bisection on
//!   the rail's timing, warm-started from the previous experiment of the same
//!   figure (`SearchLimits`).
//!
//! Every result is printed as `r_<key> = <value>` (SI units) and read back by
//! `charz::run`.
//!
//! Stimulus (see docs/liberty.md): the cell sits on power-clock phase 0,
//! V(t) = A/2 (1 - cos 2 pi f t). Each input rail is driven by an ideal copy of
//! a previous stage's output: one pulse of the phase-3 sine per datum, rising
//! through 50 % at nT (a quarter period before PC's edge) and falling through
//! it at nT + T/2. In the delay run a rail is that sine times a 0/1 step that
//! changes at the sine's troughs (where the product is 0 and flat); in the
//! constraint runs each pulse is a stack of sine pieces whose start times
//! `alter` moves between transients (no model reload).

use std::collections::BTreeMap;
use std::fmt::Write;

/// Pulse slots per input rail in the constraint runs: the hold of a rising
/// rail puts two on one rail, and so do nominal data of one value in cycles
/// 0 and 1. Every slot is four sine sources whether it holds a pulse or not,
/// and 40 idle sources cost 0.09 s of CPU a transient (buffer, 2026-12-20):
/// no more slots than the experiments use.
pub const SLOTS: usize = 2;

/// A time (s) that depends linearly on the swept variable v: c + k v.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Lin {
    pub c: f64,
    pub k: f64,
}

impl Lin {
    pub fn at(c: f64) -> Lin {
        Lin { c, k: 0.0 }
    }
    pub fn plus_v(c: f64) -> Lin {
        Lin { c, k: 1.0 }
    }
    pub fn minus_v(c: f64) -> Lin {
        Lin { c, k: -1.0 }
    }
    pub fn eval(&self, v: f64) -> f64 {
        self.c + self.k * v
    }
}

/// One input pulse: 50 % rising crossing at r, 50 % falling crossing at f.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    pub r: Lin,
    pub f: Lin,
}

/// The pulses of each input rail, by deck node (every rail of the cell,
/// at most SLOTS pulses each).
pub type Stimulus = BTreeMap<String, Vec<Pulse>>;

/// The four kinds of constraint experiment on one rail (docs/liberty.md,
/// "Setup and hold").
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// setup of the rail rising: its datum arrives late (the whole pulse shifts)
    SetupRise,
    /// setup of the rail falling: the previous datum's pulse falls late
    SetupFall,
    /// hold of the rail falling: its datum leaves early
    HoldFall,
    /// hold of the rail rising: the next datum rises early and stays
    HoldRise,
}

impl Kind {
    pub const ALL: [Kind; 4] = [Kind::SetupRise, Kind::SetupFall, Kind::HoldFall, Kind::HoldRise];
    /// "su_<rail>_rise", ... : the figure of the Liberty file.
    pub fn figure(&self, rail: &str) -> String {
        match self {
            Kind::SetupRise => format!("su_{rail}_rise"),
            Kind::SetupFall => format!("su_{rail}_fall"),
            Kind::HoldFall => format!("ho_{rail}_fall"),
            Kind::HoldRise => format!("ho_{rail}_rise"),
        }
    }
    /// Whether the judged cycle's datum rides on the rail itself (else on
    /// the other rail of the pair).
    pub fn datum_on_rail(&self) -> bool {
        matches!(self, Kind::SetupRise | Kind::HoldFall)
    }
}

/// One constraint experiment: find the smallest v (setup or hold time, s) for
/// which every output of cycle 1 is still correct, between a passing and a
/// failing end. Several experiments (histories) make one figure; the figure
/// keeps the largest (the most pessimistic) result.
#[derive(Debug, Clone, PartialEq)]
pub struct Experiment {
    /// result key: the figure and the history, e.g. "su_i0_rise_h1"
    pub key: String,
    /// the Liberty figure, e.g. "su_i0_rise"
    pub figure: String,
    /// cycle 1's value of each output (by output index): the correct outputs
    pub expect: Vec<bool>,
    pub v_pass: f64,
    pub v_fail: f64,
    pub stim: Stimulus,
    /// the input vectors of cycles 0 and 1 (bit k = input k), for messages
    pub vectors: (usize, usize),
}

/// How the constraint searches close. Each is a bisection (the correct/
/// wrong verdict flips where the latch decides the other way, so a
/// continuous margin is not there to interpolate: docs/liberty.md); the
/// first experiment of a figure starts from the whole range, each next one
/// from `warm_half_width` either side of the previous result, falling back
/// to the whole range at an end that does not hold. It stops once the
/// bracket is within `rel_width` of its middle or `abs_width`, whichever is
/// larger, or after `max_runs` transients (then the fold refuses the open
/// bracket).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SearchLimits {
    pub warm_half_width: f64,
    pub rel_width: f64,
    pub abs_width: f64,
    pub max_runs: u32,
}

/// Everything the decks need; all times in seconds, capacitances in farads.
#[derive(Debug, Clone)]
pub struct DeckPlan {
    pub title: String,
    pub model_lib: String,
    pub corner: String,
    pub temp_c: i32,
    /// file name of the netlist inside the run folder
    pub netlist: String,
    pub cell: String,
    /// the nodes of the instance, in the netlist's .subckt pin order
    pub inst_nodes: Vec<String>,
    /// input pairs: deck nodes i<k> (true rail) and i<k>n (complement)
    pub inputs: usize,
    /// output pairs: deck nodes o<j> (true rail) and o<j>n (complement)
    pub outputs: usize,
    /// truth[vector][j]: output j's value for the input vector (bit k = input k)
    pub truth: Vec<Vec<bool>>,
    pub amp: f64,
    pub freq: f64,
    pub loads_f: Vec<f64>,
    pub constraint_loads_f: Vec<f64>,
    /// Setup/hold "correct output": the high output >= track_frac x V(PC) at
    /// every instant from PC's crest to the end of hold (spec [swing]
    /// ecrl_track_frac), the low one <= low_frac x A (ecrl_low_max_frac).
    pub track_frac: f64,
    pub low_frac: f64,
    /// The library's max_transition (s): max_capacitance is the largest load
    /// at which every transition of the pin stays within it.
    pub max_transition: f64,
    /// Steps of the search for max_capacitance between two table loads.
    pub cap_iterations: u32,
    /// The smallest step of that search inside its bracket, relative to the
    /// bracket's upper end.
    pub cap_min_step: f64,
    /// delay threshold and upper slew threshold, fractions of the amplitude
    pub delay_frac: f64,
    pub slew_upper_frac: f64,
    /// The input vector of each cycle of the delay run (cycle 0 settles).
    pub pattern: Vec<usize>,
    /// Largest time step of the delay transients and of the constraint ones (s).
    pub delay_step: f64,
    pub constraint_step: f64,
    pub search: SearchLimits,
    pub experiments: Vec<Experiment>,
}

impl DeckPlan {
    pub fn period(&self) -> f64 {
        1.0 / self.freq
    }
    /// The deck nodes of the input rails, true rail first, input by input.
    pub fn input_nodes(&self) -> Vec<String> {
        (0..self.inputs).flat_map(|k| [format!("i{k}"), format!("i{k}n")]).collect()
    }
    /// The deck nodes of the output rails.
    pub fn output_nodes(&self) -> Vec<String> {
        (0..self.outputs).flat_map(|j| [format!("o{j}"), format!("o{j}n")]).collect()
    }
    /// The cycles of the delay run that are measured: each has a cycle
    /// before it and one after it.
    pub fn measured_cycles(&self) -> std::ops::RangeInclusive<usize> {
        1..=self.pattern.len().saturating_sub(2)
    }
    /// The output rail node that is high in cycle n, for output j.
    pub fn high_node(&self, j: usize, vector: usize) -> String {
        if self.truth[vector][j] {
            format!("o{j}")
        } else {
            format!("o{j}n")
        }
    }
    /// The measured cycles in which output rail `node` is high.
    pub fn cycles_high(&self, node: &str) -> Vec<usize> {
        self.measured_cycles().filter(|&n| (0..self.outputs).any(|j| self.high_node(j, self.pattern[n]) == node)).collect()
    }
    /// The end of the delay transients: the last measured cycle's recovery
    /// (up to T/2 after PC's falling edge) lies inside.
    pub fn delay_end(&self) -> f64 {
        let t = self.period();
        (self.pattern.len() - 1) as f64 * t + t / 2.0
    }
}

/// The de Bruijn sequence B(k, n) (cyclic): every word of n symbols from
/// 0..k is a window of it exactly once (the Fredricksen-Kessler-Maiorana
/// construction: the Lyndon words whose length divides n, in order).
pub fn de_bruijn(k: usize, n: usize) -> Vec<usize> {
    let mut seq = Vec::new();
    if k == 1 {
        return vec![0; 1];
    }
    let mut a = vec![0usize; n + 1];
    fn db(t: usize, p: usize, k: usize, n: usize, a: &mut Vec<usize>, seq: &mut Vec<usize>) {
        if t > n {
            if n % p == 0 {
                seq.extend_from_slice(&a[1..=p]);
            }
        } else {
            a[t] = a[t - p];
            db(t + 1, p, k, n, a, seq);
            for j in a[t - p] + 1..k {
                a[t] = j;
                db(t + 1, t, k, n, a, seq);
            }
        }
    }
    db(1, 1, k, n, &mut a, &mut seq);
    seq
}

/// The input vectors of the delay run for `vectors` input vectors: the de
/// Bruijn sequence of order 3 made linear (its first two symbols again at
/// the end), so that each of the vectors^3 windows (previous, present, next)
/// centres on one measured cycle (1 ..= len - 2; cycle 0 follows the
/// settled start).
pub fn de_bruijn_cycles(vectors: usize) -> Vec<usize> {
    let mut s = de_bruijn(vectors, 3);
    let head: Vec<usize> = s.iter().take(2).copied().collect();
    s.extend(head);
    s
}

/// Nominal pulse of a rail carrying data in cycle n: the phase-3 sine, whose
/// 50 % rising crossing is a quarter period before phase 0's (nT + T/4).
pub fn nominal(n: usize, t: f64) -> Pulse {
    let n = n as f64;
    Pulse { r: Lin::at(n * t), f: Lin::at(n * t + t / 2.0) }
}

/// The constraint experiments of every input rail. Setup v = t1 - t(input
/// 50 %), hold v = t(input 50 %) - t1, with t1 = 1.25 T the PC edge of the
/// judged cycle 1. For input k, its four experiments per rail are the
/// buffer's (docs/liberty.md); the other inputs carry nominal data: every
/// vector in cycle 0, and in cycle 1 every vector under which some output
/// depends on input k (under the others the rail's timing cannot change an
/// output: no tree conducts differently).
pub fn experiments(t: f64, inputs: usize, truth: &[Vec<bool>]) -> Vec<Experiment> {
    let t1 = 1.25 * t;
    let q = t / 4.0;
    let h = t / 2.0;
    let others = |k: usize| -> Vec<usize> { (0..inputs).filter(|&i| i != k).collect() };
    // the vector with input k at `bit` and the other inputs from `w`'s bits in order
    let compose = |k: usize, bit: bool, w: usize| -> usize {
        let mut v = if bit { 1 << k } else { 0 };
        for (i, q) in others(k).into_iter().enumerate() {
            if w >> i & 1 == 1 {
                v |= 1 << q;
            }
        }
        v
    };
    let mut out = Vec::new();
    for k in 0..inputs {
        let n_others = inputs - 1;
        let sensitizing: Vec<usize> = (0..1usize << n_others).filter(|&w| truth[compose(k, false, w)] != truth[compose(k, true, w)]).collect();
        for rail_true in [true, false] {
            let (rail, other) = if rail_true { (format!("i{k}"), format!("i{k}n")) } else { (format!("i{k}n"), format!("i{k}")) };
            for kind in Kind::ALL {
                let figure = kind.figure(&rail);
                // the datum of input k in cycle 1, and in cycle 0 the other one
                let v1k = if kind.datum_on_rail() { rail_true } else { !rail_true };
                let mut hist = 0;
                for &w in &sensitizing {
                    for u in 0..1usize << n_others {
                        let mut s: Stimulus = (0..inputs).flat_map(|i| [format!("i{i}"), format!("i{i}n")]).map(|n| (n, Vec::new())).collect();
                        let mut put = |node: &str, p: Pulse| s.get_mut(node).expect("a rail of the cell").push(p);
                        let (v_pass, v_fail) = match kind {
                            Kind::SetupRise => {
                                // old datum on `other` in cycle 0, new on `rail` in cycle 1 arriving v before PC's edge
                                put(&other, nominal(0, t));
                                put(&rail, Pulse { r: Lin::minus_v(t1), f: Lin::minus_v(t1 + h) });
                                (q, -h)
                            }
                            Kind::SetupFall => {
                                // old datum on `rail` in cycle 0 falls v before PC's edge; new on `other`, nominal
                                put(&rail, Pulse { r: Lin::at(0.0), f: Lin::minus_v(t1) });
                                put(&other, nominal(1, t));
                                (3.0 * q, -h)
                            }
                            Kind::HoldFall => {
                                // old datum on `other` in cycle 0; the datum on `rail` in cycle 1 falls v after PC's edge
                                put(&other, nominal(0, t));
                                put(&rail, Pulse { r: Lin::at(t), f: Lin::plus_v(t1) });
                                (q, -q)
                            }
                            Kind::HoldRise => {
                                // old datum on `rail` in cycle 0, datum on `other` in cycle 1; the next datum on
                                // `rail` rises v after PC's edge and stays until its own nominal fall (cycle 2),
                                // so that at the failing end both rails are high through the hold interval
                                put(&rail, nominal(0, t));
                                put(&other, nominal(1, t));
                                put(&rail, Pulse { r: Lin::plus_v(t1), f: Lin::at(2.0 * t + h) });
                                (3.0 * q, -q)
                            }
                        };
                        let v0k = !v1k;
                        for (i, q) in others(k).into_iter().enumerate() {
                            let node = |b: bool| if b { format!("i{q}") } else { format!("i{q}n") };
                            put(&node(u >> i & 1 == 1), nominal(0, t));
                            put(&node(w >> i & 1 == 1), nominal(1, t));
                        }
                        let vec0 = compose(k, v0k, u);
                        let vec1 = compose(k, v1k, w);
                        out.push(Experiment {
                            key: format!("{figure}_h{hist}"),
                            figure: figure.clone(),
                            expect: truth[vec1].clone(),
                            v_pass,
                            v_fail,
                            stim: s,
                            vectors: (vec0, vec1),
                        });
                        hist += 1;
                    }
                }
            }
        }
    }
    out
}

fn e(x: f64) -> String {
    format!("{x:.9e}")
}

/// Unused slots sit far beyond the end of every transient (no pulse).
const FAR: f64 = 1.0;

/// The four sine sources of one pulse slot, stacked in series on a rail:
/// a raised-cosine rise centred on r is S(r - T/4) + S(r + T/4), where S(td)
/// is a phase-0 sine that starts at td (0 before it): the second sine cancels
/// the first one's fall, so the sum stays at the amplitude. The fall at f is
/// the same pair, negated. Sources are cheap to evaluate and their start
/// times can be changed with `alter`.
fn slot_sources(node: &str, k: usize) -> [(String, bool, f64); 4] {
    let n = |i: usize| format!("Vs_{node}_{k}{i}");
    // (name, positive?, offset from r or f in quarter periods)
    [(n(1), true, -1.0), (n(2), true, 1.0), (n(3), false, -1.0), (n(4), false, 1.0)]
}

/// `alter` lines that place the stimulus; times linear in v use the control vector `v`.
fn place(o: &mut String, s: &Stimulus, q: f64) -> Result<(), String> {
    for (node, ps) in s {
        if ps.len() > SLOTS {
            return Err(format!("stimulus needs more than {SLOTS} pulses on rail {node}"));
        }
        for k in 0..SLOTS {
            let (r, f) = ps.get(k).map(|p| (p.r, p.f)).unwrap_or((Lin::at(FAR), Lin::at(FAR)));
            for (i, (name, pos, off)) in slot_sources(node, k + 1).into_iter().enumerate() {
                let l = if i < 2 { r } else { f };
                let c = l.c + off * q;
                let vec = if pos { "vp" } else { "vn" };
                if l.k == 0.0 {
                    writeln!(o, "let {vec}[3] = {}", e(c)).unwrap();
                } else {
                    // full precision: a vector, never a $& substitution (6 digits)
                    writeln!(o, "let {vec}[3] = {} + ({}) * v", e(c), e(l.k)).unwrap();
                }
                writeln!(o, "alter @{name}[sin] = {vec}").unwrap();
            }
        }
    }
    Ok(())
}

/// The `meas` lines of the two transitions of `out` in cycle n (rt: 50 %
/// to 80 % rising after PC's rising edge; ft: 80 % to 50 % falling after
/// PC's crest). The tables hold twice these times (docs/liberty.md).
fn transition_meas(o: &mut String, tag: &str, n: usize, out: &str, t: f64, half: f64, hi80: f64) {
    let t0 = n as f64 * t;
    let crest = t0 + t / 2.0;
    let cross = |sig: &str, val: f64, dir: &str, td: f64| format!("v({sig}) val={} {dir}=1 td={}", e(val), e(td));
    writeln!(o, "meas tran rt{tag} trig {} targ {}", cross(out, half, "rise", t0), cross(out, hi80, "rise", t0)).unwrap();
    writeln!(o, "meas tran ft{tag} trig {} targ {}", cross(out, hi80, "fall", crest), cross(out, half, "fall", crest)).unwrap();
}

/// Control lines that set `w` to the largest of `exprs` (each a transition, s).
fn worst_of(o: &mut String, exprs: &[String]) {
    writeln!(o, "let w = 0").unwrap();
    for x in exprs {
        writeln!(o, "if {x} > w\nlet w = {x}\nend").unwrap();
    }
}

fn header(o: &mut String, p: &DeckPlan, what: &str) {
    writeln!(o, "* {} ({what})", p.title).unwrap();
    writeln!(o, ".lib {} {}", p.model_lib, p.corner).unwrap();
    writeln!(o, ".include {}", p.netlist).unwrap();
    writeln!(o, ".temp {}", p.temp_c).unwrap();
    writeln!(o, ".options temp={} reltol=1e-5", p.temp_c).unwrap();
    let h = p.amp / 2.0;
    writeln!(o, "* power-clock phase 0 and the well bias; a 0 V meter for PC's charge").unwrap();
    writeln!(o, "VPC pcs 0 SIN({} {} {} 0 0 -90)", e(h), e(h), e(p.freq)).unwrap();
    writeln!(o, "VMPC pcs pc 0").unwrap();
    writeln!(o, "VPB vpb 0 DC {}", e(p.amp)).unwrap();
}

fn instance(o: &mut String, p: &DeckPlan) {
    writeln!(o, "XDUT {} {}", p.inst_nodes.join(" "), p.cell).unwrap();
    for n in p.output_nodes() {
        writeln!(o, "C_{n} {n} 0 {}", e(p.loads_f[0])).unwrap();
    }
}

fn alter_loads(o: &mut String, p: &DeckPlan, c: &str) {
    for n in p.output_nodes() {
        writeln!(o, "alter c_{n} = {c}").unwrap();
    }
}

/// The delay run: tables, charges, max_capacitance.
pub fn render_delays(p: &DeckPlan) -> Result<String, String> {
    let t = p.period();
    let h = p.amp / 2.0;
    let half = p.delay_frac * p.amp;
    let hi80 = p.slew_upper_frac * p.amp;
    if p.pattern.len() < 3 || p.pattern.iter().any(|&v| v >= p.truth.len()) {
        return Err(format!("the delay pattern {:?} is not a pattern of {} input vectors with a cycle before and after one", p.pattern, p.truth.len()));
    }
    let mut o = String::new();
    header(&mut o, p, "delays, charges, max_capacitance");
    writeln!(o, "* input rails: the phase-3 sine times each rail's data bits (0 or 1, changing at the sine's troughs)").unwrap();
    writeln!(o, "VPH3 ph3 0 SIN({} {} {} 0 0 0)", e(h), e(h), e(p.freq)).unwrap();
    for (idx, node) in p.input_nodes().iter().enumerate() {
        let (k, comp) = (idx / 2, idx % 2 == 1);
        let bit = |n: usize| -> f64 {
            let b = p.pattern[n] >> k & 1 == 1;
            if b != comp {
                1.0
            } else {
                0.0
            }
        };
        let mut pwl = format!("0 {}", bit(0));
        for n in 1..p.pattern.len() {
            if bit(n) != bit(n - 1) {
                let tn = n as f64 * t - t / 4.0;
                write!(pwl, " {} {} {} {}", e(tn - 1e-12), bit(n - 1), e(tn), bit(n)).unwrap();
            }
        }
        writeln!(o, "VB_{node} b_{node} 0 PWL({pwl})").unwrap();
        writeln!(o, "BS_{node} s_{node} 0 V = v(ph3) * v(b_{node})").unwrap();
        writeln!(o, "VM_{node} s_{node} {node} 0").unwrap();
    }
    instance(&mut o, p);
    writeln!(o, ".control").unwrap();
    writeln!(o, "set numdgt=12").unwrap();
    writeln!(o, "let w = 0\nlet mcv = 0\nlet d = 0\nlet lo = 0\nlet hi = 0\nlet flo = 0\nlet fhi = 0\nlet side = 0\nlet i = 0").unwrap();
    let outs = p.output_nodes();
    for n in &outs {
        let key = format!("mc_{n}");
        writeln!(o, "let {key}_lo = 0\nlet {key}_hi = 0\nlet {key}_flo = 0\nlet {key}_fhi = 0\nlet {key}_found = 0").unwrap();
    }
    let lim = e(p.max_transition);
    let tend = p.delay_end();
    let step = e(p.delay_step);
    for (li, cl) in p.loads_f.iter().enumerate() {
        writeln!(o, "* -- load {li}: {} F", e(*cl)).unwrap();
        alter_loads(&mut o, p, &e(*cl));
        writeln!(o, "tran {step} {} 0 {step}", e(tend)).unwrap();
        let mut printed = Vec::new();
        for n in p.measured_cycles() {
            let t0 = n as f64 * t;
            let crest = t0 + t / 2.0;
            let cross = |sig: &str, val: f64, dir: &str, td: f64| format!("v({sig}) val={} {dir}=1 td={}", e(val), e(td));
            for j in 0..p.outputs {
                let out = p.high_node(j, p.pattern[n]);
                let tag = format!("{n}_{out}");
                let k = format!("l{li}_c{n}_{out}");
                // trig/targ: ngspice keeps measured times to 6 digits, so a difference
                // of two absolute times would lose up to 1 ps; a trig/targ result is
                // the difference itself.
                writeln!(o, "meas tran cr{tag} trig {} targ {}", cross("pc", half, "rise", t0), cross(&out, half, "rise", t0)).unwrap();
                writeln!(o, "meas tran cf{tag} trig {} targ {}", cross("pc", half, "fall", crest), cross(&out, half, "fall", crest)).unwrap();
                transition_meas(&mut o, &tag, n, &out, t, half, hi80);
                writeln!(o, "let r_{k}_cr = cr{tag}\nlet r_{k}_rt = 2*rt{tag}\nlet r_{k}_cf = cf{tag}\nlet r_{k}_ft = 2*ft{tag}").unwrap();
                printed.extend(["cr", "rt", "cf", "ft"].map(|m| format!("r_{k}_{m}")));
            }
            // each input's charge over its rail's rise (trough to crest of its pulse)
            for kk in 0..p.inputs {
                let node = if p.pattern[n] >> kk & 1 == 1 { format!("i{kk}") } else { format!("i{kk}n") };
                let k = format!("l{li}_c{n}_{node}_qi");
                writeln!(o, "meas tran q{k} integ i(vm_{node}) from={} to={}", e(t0 - t / 4.0), e(t0 + t / 4.0)).unwrap();
                writeln!(o, "let r_{k} = q{k}").unwrap();
                printed.push(format!("r_{k}"));
            }
            if li == 0 {
                // the power-clock's charge over evaluate (trough to crest), at the lightest load
                let k = format!("l{li}_c{n}_qp");
                writeln!(o, "meas tran q{k} integ i(vmpc) from={} to={}", e(t0), e(crest)).unwrap();
                writeln!(o, "let r_{k} = q{k}").unwrap();
                printed.push(format!("r_{k}"));
            }
        }
        for r in &printed {
            writeln!(o, "print {r}").unwrap();
        }
        // the first table load at which a transition of the output exceeds
        // max_transition closes its bracket; the load before it opens it
        for n in &outs {
            let key = format!("mc_{n}");
            let tr: Vec<String> = p.cycles_high(n).iter().flat_map(|c| ["rt", "ft"].map(|m| format!("r_l{li}_c{c}_{n}_{m}"))).collect();
            worst_of(&mut o, &tr);
            writeln!(
                o,
                "if {key}_found eq 0\nif w > {lim}\nlet {key}_hi = {}\nlet {key}_fhi = w - {lim}\nlet {key}_found = 1\nelse\nlet {key}_lo = {}\nlet {key}_flo = w - {lim}\nend\nend",
                e(*cl),
                e(*cl)
            )
            .unwrap();
        }
        writeln!(o, "destroy all").unwrap();
    }

    // ---- max_capacitance of each output rail, where a transition exceeds
    // max_transition within the table: regula falsi (Illinois) on
    // f(C) = worst transition - max_transition between the bracketing table
    // loads, the load equal on every output as in the tables. The bracket
    // keeps f(lo) <= 0 < f(hi); the passing side lo is reported, and the fold
    // checks that the bracket has closed to CAP_REL_WIDTH of it.
    for n in &outs {
        let key = format!("mc_{n}");
        let cycles = p.cycles_high(n);
        writeln!(o, "* -- max_capacitance {key}: output {n}").unwrap();
        writeln!(o, "let lo = {key}_lo\nlet hi = {key}_hi\nlet flo = {key}_flo\nlet fhi = {key}_fhi\nlet side = 0\nlet i = 0").unwrap();
        // below the first table load nothing was simulated: the first step is then a bisection
        writeln!(o, "if lo eq 0\nlet flo = -fhi\nend").unwrap();
        writeln!(o, "if {key}_found > 0").unwrap();
        writeln!(o, "while i < {}", p.cap_iterations).unwrap();
        // the false-position point, kept a step d inside the bracket: once a
        // point's transition measures exactly the limit, f(lo) = 0 and regula
        // falsi would pick lo again and again
        writeln!(o, "let d = {} * hi\nlet mcv = (lo * fhi - hi * flo) / (fhi - flo)", e(p.cap_min_step)).unwrap();
        writeln!(o, "if mcv < lo + d\nlet mcv = lo + d\nend\nif mcv > hi - d\nlet mcv = hi - d\nend").unwrap();
        writeln!(o, "if hi - lo < 2 * d\nlet mcv = (lo + hi) / 2\nend").unwrap();
        alter_loads(&mut o, p, "mcv");
        writeln!(o, "tran {step} {} 0 {step}", e(tend)).unwrap();
        for &c in &cycles {
            transition_meas(&mut o, &format!("{c}"), c, n, t, half, hi80);
        }
        let tr: Vec<String> = cycles.iter().flat_map(|c| [format!("2*rt{c}"), format!("2*ft{c}")]).collect();
        worst_of(&mut o, &tr);
        writeln!(o, "print mcv\nprint w").unwrap();
        // Illinois: an end kept twice in a row has its value halved, so that both ends close in
        writeln!(o, "if w > {lim}\nlet hi = mcv\nlet fhi = w - {lim}\nif side eq 1\nlet flo = flo / 2\nend\nlet side = 1").unwrap();
        writeln!(o, "else\nlet lo = mcv\nlet flo = w - {lim}\nif side eq -1\nlet fhi = fhi / 2\nend\nlet side = -1\nend").unwrap();
        writeln!(o, "destroy all\nlet i = i + 1\nend\nend").unwrap();
        writeln!(o, "let r_{key} = lo\nlet r_{key}_hi = hi\nlet r_{key}_lo0 = {key}_lo\nlet r_{key}_hi0 = {key}_hi\nlet r_{key}_found = {key}_found").unwrap();
        for m in ["", "_hi", "_lo0", "_hi0", "_found"] {
            writeln!(o, "print r_{key}{m}").unwrap();
        }
    }
    writeln!(o, "let r_done = 1\nprint r_done").unwrap();
    writeln!(o, ".endc\n.end").unwrap();
    Ok(o)
}

/// The constraint run: one bisection per experiment and constraint load.
pub fn render_constraints(p: &DeckPlan) -> Result<String, String> {
    let t = p.period();
    let h = p.amp / 2.0;
    let mut o = String::new();
    header(&mut o, p, "setup and hold");
    writeln!(o, "* input rails: stacked sine pieces (see slot_sources)").unwrap();
    for node in p.input_nodes() {
        let pieces: Vec<(String, bool)> = (1..=SLOTS).flat_map(|k| slot_sources(&node, k)).map(|(n, pos, _)| (n, pos)).collect();
        let mut prev = "0".to_string();
        for (i, (name, pos)) in pieces.iter().enumerate() {
            // the last piece drives the rail itself
            let next = if i + 1 == pieces.len() { node.clone() } else { format!("{node}_{}", &name[name.len() - 2..]) };
            let a = if *pos { h } else { -h };
            writeln!(o, "{name} {next} {prev} SIN({} {} {} {} 0 -90)", e(a), e(a), e(p.freq), e(FAR)).unwrap();
            prev = next;
        }
    }
    instance(&mut o, p);
    writeln!(o, "* margins of each output rail against {} of the power-clock (a high output tracks the clock)", p.track_frac).unwrap();
    for n in p.output_nodes() {
        writeln!(o, "BM_{n} m_{n} 0 V = v({n}) - {}*v(pc)", p.track_frac).unwrap();
    }
    writeln!(o, ".control").unwrap();
    writeln!(o, "set numdgt=12").unwrap();
    // control vectors made before any transient live in the const plot and
    // survive `destroy all`
    writeln!(o, "let vp = vector(6)\nlet vn = vector(6)").unwrap();
    for (vec, a) in [("vp", h), ("vn", -h)] {
        for (i, x) in [a, a, p.freq, FAR, 0.0, -90.0].iter().enumerate() {
            writeln!(o, "let {vec}[{i}] = {}", e(*x)).unwrap();
        }
    }
    writeln!(o, "let v = 0\nlet lo = 0\nlet hi = 0\nlet n = 0\nlet pass = 0\nlet lok = 0\nlet hik = 0\nlet st = 0\nlet cur = 0\nlet go = 0\nlet tol = 0\nlet m = 0\nlet prev = 0").unwrap();
    let crest1 = 1.5 * t;
    let eoh1 = 1.75 * t;
    let low = p.low_frac * p.amp;
    let s = &p.search;
    let step = e(p.constraint_step);
    let mut last_figure = String::new();
    for x in &p.experiments {
        for (li, cl) in p.constraint_loads_f.iter().enumerate() {
            let k = format!("{}_l{li}", x.key);
            let (pe, fe) = (e(x.v_pass), e(x.v_fail));
            writeln!(o, "* -- search {k}: load {} F, vectors {} -> {}", e(*cl), x.vectors.0, x.vectors.1).unwrap();
            alter_loads(&mut o, p, &e(*cl));
            let warm = last_figure == x.figure;
            last_figure = x.figure.clone();
            if warm {
                let w = e(s.warm_half_width);
                writeln!(o, "let lo = prev + {w}\nlet hi = prev - {w}\nif lo > {pe}\nlet lo = {pe}\nend\nif hi < {fe}\nlet hi = {fe}\nend").unwrap();
            } else {
                writeln!(o, "let lo = {pe}\nlet hi = {fe}").unwrap();
            }
            // st 0: check that lo passes (else it is a failing end, and lo
            // falls back to the whole range's passing end); st 1: check that
            // hi fails (else the same towards the failing end); st 2: bisect
            writeln!(o, "let n = 0\nlet lok = 0\nlet hik = 0\nlet st = 0\nlet go = 1").unwrap();
            writeln!(o, "while go > 0").unwrap();
            writeln!(o, "let cur = st").unwrap();
            writeln!(o, "if cur eq 0\nlet v = lo\nend\nif cur eq 1\nlet v = hi\nend\nif cur eq 2\nlet v = (lo + hi) / 2\nend").unwrap();
            place(&mut o, &x.stim, t / 4.0)?;
            writeln!(o, "tran {step} {} 0 {step}", e(eoh1 + 1e-9)).unwrap();
            writeln!(o, "let pass = 1").unwrap();
            for (j, want) in x.expect.iter().enumerate() {
                let (hi_n, lo_n) = if *want { (format!("o{j}"), format!("o{j}n")) } else { (format!("o{j}n"), format!("o{j}")) };
                writeln!(o, "meas tran mh{j} min v(m_{hi_n}) from={} to={}", e(crest1), e(eoh1)).unwrap();
                writeln!(o, "meas tran ml{j} max v({lo_n}) from={} to={}", e(crest1), e(eoh1)).unwrap();
                writeln!(o, "if ((mh{j} < 0) | (ml{j} > {}))\nlet pass = 0\nend", e(low)).unwrap();
            }
            writeln!(o, "destroy all\nlet n = n + 1").unwrap();
            // the passing end
            writeln!(o, "if cur eq 0\nif pass > 0\nlet lok = 1\nlet st = 1\nif hik > 0\nlet st = 2\nend\nelse\nif lo < {pe}\nlet hi = lo\nlet hik = 1\nlet lo = {pe}\nelse\nlet go = 0\nend\nend\nend").unwrap();
            // the failing end
            writeln!(o, "if cur eq 1\nif pass eq 0\nlet hik = 1\nlet st = 2\nelse\nif hi > {fe}\nlet lo = hi\nlet hi = {fe}\nelse\nlet go = 0\nend\nend\nend").unwrap();
            writeln!(o, "if cur eq 2\nif pass > 0\nlet lo = v\nelse\nlet hi = v\nend\nend").unwrap();
            writeln!(o, "let tol = {}\nlet m = {} * abs((lo + hi) / 2)\nif m > tol\nlet tol = m\nend", e(s.abs_width), e(s.rel_width)).unwrap();
            writeln!(o, "if st eq 2\nif lo - hi <= tol\nlet go = 0\nend\nend\nif n >= {}\nlet go = 0\nend", s.max_runs).unwrap();
            writeln!(o, "end").unwrap();
            writeln!(o, "let prev = lo").unwrap();
            writeln!(o, "let r_{k} = lo\nlet r_{k}_hi = hi\nlet r_{k}_pe = lok\nlet r_{k}_fe = hik\nlet r_{k}_n = n").unwrap();
            for m in ["", "_hi", "_pe", "_fe", "_n"] {
                writeln!(o, "print r_{k}{m}").unwrap();
            }
        }
    }
    writeln!(o, "let r_done = 1\nprint r_done").unwrap();
    writeln!(o, ".endc\n.end").unwrap();
    Ok(o)
}

#[cfg(test)]
mod tests {
    use super::*;

    const T: f64 = 73.746e-9;

    fn buffer_truth() -> Vec<Vec<bool>> {
        vec![vec![false], vec![true]]
    }

    #[test]
    fn de_bruijn_holds_every_window_once() {
        for (k, n) in [(2, 3), (4, 3), (8, 3), (2, 1), (3, 2)] {
            let s = de_bruijn(k, n);
            assert_eq!(s.len(), k.pow(n as u32), "B({k},{n})");
            let mut seen = std::collections::BTreeSet::new();
            for i in 0..s.len() {
                let w: Vec<usize> = (0..n).map(|d| s[(i + d) % s.len()]).collect();
                assert!(seen.insert(w.clone()), "B({k},{n}): {w:?} twice");
            }
        }
        // linear: every (previous, present, next) window centres on a measured cycle
        for k in [2, 4] {
            let s = de_bruijn_cycles(k);
            assert_eq!(s.len(), k * k * k + 2);
            let w: std::collections::BTreeSet<_> = (1..=s.len() - 2).map(|n| (s[n - 1], s[n], s[n + 1])).collect();
            assert_eq!(w.len(), k * k * k);
        }
    }

    #[test]
    fn the_buffer_has_the_eight_experiments_bracketed_and_named() {
        let x = experiments(T, 1, &buffer_truth());
        assert_eq!(x.len(), 8);
        let keys: Vec<&str> = x.iter().map(|e| e.figure.as_str()).collect();
        assert_eq!(keys, ["su_i0_rise", "su_i0_fall", "ho_i0_fall", "ho_i0_rise", "su_i0n_rise", "su_i0n_fall", "ho_i0n_fall", "ho_i0n_rise"]);
        for e in &x {
            assert!(e.v_pass > e.v_fail, "{}", e.key);
            assert!(e.stim.values().all(|p| p.len() <= SLOTS));
            assert_eq!(e.key, format!("{}_h0", e.figure));
        }
        let su = &x[0];
        // at the passing end the rail rises at its nominal time (T), and X must be high
        assert!((su.stim["i0"][0].r.eval(su.v_pass) - T).abs() < 1e-15);
        assert_eq!(su.expect, [true]);
        assert_eq!(x[4].expect, [false], "A_N rising late: X_N must be high");
        // at every failing end of a rising hold the early next datum still stands
        let ho = &x[3];
        let p = ho.stim["i0"][1];
        assert!(p.r.eval(ho.v_fail) <= T + 1e-15 && p.f.k == 0.0 && p.f.c >= 1.75 * T);
    }

    #[test]
    fn a_two_input_cell_is_judged_only_under_vectors_that_sensitize_the_input() {
        // AND2: X = A & B; vector bit 0 = A, bit 1 = B
        let truth: Vec<Vec<bool>> = (0..4).map(|v| vec![v == 3]).collect();
        let x = experiments(T, 2, &truth);
        // per input: 2 rails x 4 kinds x (1 sensitizing B or A) x (2 previous) = 16
        assert_eq!(x.len(), 32);
        for e in &x {
            let (k, q) = if e.figure.contains("_i0") { (0, 1) } else { (1, 0) };
            assert_eq!(e.vectors.1 >> q & 1, 1, "{}: the other input is 1 in the judged cycle", e.key);
            // the other input's datum of cycle 1 rides on its true rail, nominal
            assert!(e.stim[&format!("i{q}")].iter().any(|p| p.r.c == T), "{}", e.key);
            assert_eq!(e.expect, [e.vectors.1 == 3], "{}", e.key);
            let _ = k;
        }
        let h: Vec<(usize, usize)> = x.iter().filter(|e| e.figure == "su_i0_rise").map(|e| e.vectors).collect();
        assert_eq!(h, [(0, 3), (2, 3)], "B in cycle 0 both ways, B = 1 in cycle 1");
    }

    fn plan(inputs: usize, truth: Vec<Vec<bool>>) -> DeckPlan {
        let t = T;
        DeckPlan {
            title: "t".into(),
            model_lib: "/k/m.lib".into(),
            corner: "tt".into(),
            temp_c: 27,
            netlist: "cell.spice".into(),
            cell: "c".into(),
            inst_nodes: vec!["i0".into()],
            inputs,
            outputs: truth[0].len(),
            experiments: experiments(t, inputs, &truth),
            pattern: de_bruijn_cycles(truth.len()),
            truth,
            amp: 1.8,
            freq: 1.0 / t,
            loads_f: vec![0.5e-15, 20e-15],
            constraint_loads_f: vec![0.5e-15, 20e-15],
            track_frac: 0.9,
            low_frac: 0.1,
            max_transition: 20e-9,
            cap_iterations: 7,
            cap_min_step: 2.5e-4,
            delay_frac: 0.5,
            slew_upper_frac: 0.8,
            delay_step: 50e-12,
            constraint_step: 50e-12,
            search: SearchLimits { warm_half_width: 1e-9, rel_width: 1e-3, abs_width: 0.25e-12, max_runs: 40 },
        }
    }

    #[test]
    fn the_delay_deck_drives_the_de_bruijn_pattern_and_measures_every_cycle() {
        let p = plan(1, buffer_truth());
        assert_eq!(p.pattern, [0, 0, 0, 1, 0, 1, 1, 1, 0, 0]);
        let d = render_delays(&p).unwrap();
        // A's bits: 0 0 0 1 0 1 1 1 0 0 -> steps at cycles 3, 4, 5, 8
        let pwl = d.lines().find(|l| l.starts_with("VB_i0 ")).unwrap();
        let toks: Vec<&str> = pwl[pwl.find("PWL(").unwrap() + 4..pwl.len() - 1].split_whitespace().collect();
        let values: Vec<&str> = toks.iter().skip(1).step_by(2).copied().collect();
        assert_eq!(values, ["0", "0", "1", "1", "0", "0", "1", "1", "0"], "{pwl}");
        let t3: f64 = toks[4].parse().unwrap();
        assert!((t3 - (3.0 * T - T / 4.0)).abs() < 1e-15, "the step at the phase-3 trough before cycle 3: {pwl}");
        assert!(d.contains("BS_i0n s_i0n 0 V = v(ph3) * v(b_i0n)\n"));
        // X is high in cycles 3, 5, 6, 7; X_N in 1, 2, 4, 8
        assert_eq!(p.cycles_high("o0"), [3, 5, 6, 7]);
        assert_eq!(p.cycles_high("o0n"), [1, 2, 4, 8]);
        for li in 0..2 {
            for n in 1..=8 {
                let out = if [3, 5, 6, 7].contains(&n) { "o0" } else { "o0n" };
                for m in ["cr", "rt", "cf", "ft"] {
                    assert!(d.contains(&format!("print r_l{li}_c{n}_{out}_{m}\n")), "l{li} c{n} {m}");
                }
            }
        }
        assert!(d.contains("print r_l0_c3_i0_qi\n") && d.contains("print r_l1_c4_i0n_qi\n") && d.contains("print r_l0_c1_qp\n"));
        assert!(!d.contains("r_l1_c1_qp"), "PC's charge at the lightest load only");
        assert_eq!(d.matches("while i < 7").count(), 2, "one max_capacitance search per output rail");
        assert!(d.trim_end().ends_with(".endc\n.end"));
    }

    #[test]
    fn the_constraint_deck_warm_starts_each_figure_after_its_first_search() {
        let p = plan(1, buffer_truth());
        let d = render_constraints(&p).unwrap();
        assert_eq!(d.matches("* -- search ").count(), 16);
        // the first load of each figure starts cold, the second warm
        assert_eq!(d.matches("let lo = prev + 1.000000000e-9\n").count(), 8);
        for m in ["", "_hi", "_pe", "_fe", "_n"] {
            assert!(d.contains(&format!("print r_su_i0_rise_h0_l1{m}\n")));
        }
        // X must be high: its margin against 0.9 x PC, X_N's level against 0.1 x A
        let su = &d[d.find("* -- search su_i0_rise_h0_l0").unwrap()..d.find("* -- search su_i0_rise_h0_l1").unwrap()];
        assert!(su.contains("min v(m_o0) ") && su.contains("max v(o0n) "), "{su}");
    }
}
