//! The ngspice deck of one characterization point (corner, temperature).
//!
//! One run measures everything (model loading costs ~5 s a run): a block of
//! delay transients, one per output load, then for each output the search
//! for its max_capacitance between the two table loads where its transitions
//! reach max_transition (only where they do), then the setup and hold
//! bisections; each search is a loop in ngspice's control language with a
//! fixed iteration count.
//! Every result is printed as `r_<key> = <value>` (SI units) and read back by
//! `charz::run`.
//!
//! Stimulus (see docs/liberty.md): the cell sits on power-clock phase 0,
//! V(t) = A/2 (1 - cos 2 pi f t). Each input rail is driven by an ideal copy of
//! a previous stage's output: pulses of the phase-3 sine, one per data cycle,
//! each a raised-cosine rise (half a period long) centred on `r`, its 50 %
//! crossing, minus the same rise centred on `f`. The pieces are sine sources
//! whose start times `alter` moves between transients (no model reload).

use std::fmt::Write;

/// Pulse slots per input rail (the delay pattern needs three on A_N).
pub const SLOTS: usize = 3;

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
}

/// One input pulse: 50 % rising crossing at r, 50 % falling crossing at f.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    pub r: Lin,
    pub f: Lin,
}

/// Pulses on each rail (at most SLOTS each).
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Stimulus {
    pub a: Vec<Pulse>,
    pub a_n: Vec<Pulse>,
}

/// A bisection: find the smallest v (setup or hold time, s) for which the
/// outputs of cycle 1 are still correct, between a passing and a failing end.
#[derive(Debug, Clone, PartialEq)]
pub struct Bisection {
    /// result key, e.g. "su_a_rise"
    pub key: String,
    /// true: X must be the high output in cycle 1; false: X_N.
    pub x_high: bool,
    pub v_pass: f64,
    pub v_fail: f64,
    pub stim: Stimulus,
}

/// Everything the deck needs; all times in seconds, capacitances in farads.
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
    /// the cell's output pins on nodes x and xn (for messages)
    pub output_pins: [String; 2],
    pub amp: f64,
    pub freq: f64,
    pub loads_f: Vec<f64>,
    pub constraint_loads_f: Vec<f64>,
    pub iterations: u32,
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
    /// Data of the delay pattern, one bit per cycle (cycle 0 settles).
    pub pattern: Vec<bool>,
    pub bisections: Vec<Bisection>,
}

impl DeckPlan {
    pub fn period(&self) -> f64 {
        1.0 / self.freq
    }
}

/// Nominal pulse of a rail carrying data in cycle n: the phase-3 sine, whose
/// 50 % rising crossing is a quarter period before phase 0's (nT + T/4).
pub fn nominal(n: usize, t: f64) -> Pulse {
    let n = n as f64;
    Pulse { r: Lin::at(n * t), f: Lin::at(n * t + t / 2.0) }
}

/// The pulses of the delay pattern: data bit per cycle -> a pulse on A (1) or A_N (0).
pub fn pattern_stimulus(pattern: &[bool], t: f64) -> Stimulus {
    let mut s = Stimulus::default();
    for (n, &b) in pattern.iter().enumerate() {
        if b {
            s.a.push(nominal(n, t));
        } else {
            s.a_n.push(nominal(n, t));
        }
    }
    s
}

/// The eight bisections: setup and hold of each rail, rising and falling,
/// all judged on cycle 1 (PC's rising 50 % crossing at t1 = 1.25 T).
/// Setup v = t1 - t(input 50 %); hold v = t(input 50 %) - t1.
pub fn bisections(t: f64) -> Vec<Bisection> {
    let t1 = 1.25 * t;
    let q = t / 4.0;
    let h = t / 2.0;
    let mut v = Vec::new();
    for (rail, other) in [("a", "an"), ("an", "a")] {
        // the rail whose rising carries the new datum makes its own output high:
        // A high -> X high; A_N high -> X_N high.
        let rail_makes_x = rail == "a";
        let put = |s: &mut Stimulus, which: &str, p: Pulse| {
            if which == "a" {
                s.a.push(p)
            } else {
                s.a_n.push(p)
            }
        };
        // setup, rail rising late: old datum on `other` in cycle 0, new on `rail`
        // in cycle 1 arriving v before PC's edge (the whole pulse shifts).
        let mut s = Stimulus::default();
        put(&mut s, other, nominal(0, t));
        put(&mut s, rail, Pulse { r: Lin::minus_v(t1), f: Lin::minus_v(t1 + h) });
        v.push(Bisection { key: format!("su_{rail}_rise"), x_high: rail_makes_x, v_pass: q, v_fail: -h, stim: s });
        // setup, rail falling late: old datum on `rail` in cycle 0 falls v before
        // PC's edge; new datum on `other` in cycle 1, nominal.
        let mut s = Stimulus::default();
        put(&mut s, rail, Pulse { r: Lin::at(0.0), f: Lin::minus_v(t1) });
        put(&mut s, other, nominal(1, t));
        v.push(Bisection { key: format!("su_{rail}_fall"), x_high: !rail_makes_x, v_pass: 3.0 * q, v_fail: -h, stim: s });
        // hold, rail falling early: datum on `rail` in cycle 1 (old datum on
        // `other` in cycle 0) falls v after PC's edge.
        let mut s = Stimulus::default();
        put(&mut s, other, nominal(0, t));
        put(&mut s, rail, Pulse { r: Lin::at(t), f: Lin::plus_v(t1) });
        v.push(Bisection { key: format!("ho_{rail}_fall"), x_high: rail_makes_x, v_pass: q, v_fail: -q, stim: s });
        // hold, rail rising early: datum on `other` in cycle 1 (old datum on
        // `rail` in cycle 0); the next datum on `rail` rises v after PC's edge
        // and stays until its own nominal fall (cycle 2), so that at the failing
        // end both rails are high through the hold interval (an early datum
        // that also left early would let the latch resolve by chance).
        let mut s = Stimulus::default();
        put(&mut s, rail, nominal(0, t));
        put(&mut s, other, nominal(1, t));
        put(&mut s, rail, Pulse { r: Lin::plus_v(t1), f: Lin::at(2.0 * t + h) });
        v.push(Bisection { key: format!("ho_{rail}_rise"), x_high: !rail_makes_x, v_pass: 3.0 * q, v_fail: -q, stim: s });
    }
    v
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
/// times can be changed with `alter` (B-sources cost 8x more per step).
fn slot_sources(rail: &str, k: usize) -> [(String, bool, f64); 4] {
    let n = |i: usize| format!("V{rail}{k}{i}");
    // (name, positive?, offset from r or f in quarter periods)
    [(n(1), true, -1.0), (n(2), true, 1.0), (n(3), false, -1.0), (n(4), false, 1.0)]
}

/// `alter` lines that place the stimulus; times linear in v use the control vector `v`.
fn place(o: &mut String, s: &Stimulus, q: f64) -> Result<(), String> {
    if s.a.len() > SLOTS || s.a_n.len() > SLOTS {
        return Err(format!("stimulus needs more than {SLOTS} pulses on a rail"));
    }
    for (rail, ps) in [("a", &s.a), ("n", &s.a_n)] {
        for k in 0..SLOTS {
            let (r, f) = ps.get(k).map(|p| (p.r, p.f)).unwrap_or((Lin::at(FAR), Lin::at(FAR)));
            for (i, (name, pos, off)) in slot_sources(rail, k + 1).into_iter().enumerate() {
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

/// The outputs whose max_capacitance the deck searches: (result key, node,
/// cycles of the delay pattern in which the output is high). X is high in the
/// cycles that carry a 1, X_N in those that carry a 0 (cycle 0 settles).
pub fn cap_outputs(pattern: &[bool]) -> [(&'static str, &'static str, Vec<usize>); 2] {
    let cycles = |b: bool| (1..pattern.len()).filter(|&n| pattern[n] == b).collect::<Vec<_>>();
    [("mc_x", "x", cycles(true)), ("mc_xn", "xn", cycles(false))]
}

/// The `meas` lines of the two transitions of `out` in cycle n (rt<n>: 50 %
/// to 80 % rising after PC's rising edge; ft<n>: 80 % to 50 % falling after
/// PC's crest). The tables hold twice these times (docs/liberty.md).
fn transition_meas(o: &mut String, n: usize, out: &str, t: f64, half: f64, hi80: f64) {
    let t0 = n as f64 * t;
    let crest = t0 + t / 2.0;
    let cross = |sig: &str, val: f64, dir: &str, td: f64| format!("v({sig}) val={} {dir}=1 td={}", e(val), e(td));
    writeln!(o, "meas tran rt{n} trig {} targ {}", cross(out, half, "rise", t0), cross(out, hi80, "rise", t0)).unwrap();
    writeln!(o, "meas tran ft{n} trig {} targ {}", cross(out, hi80, "fall", crest), cross(out, half, "fall", crest)).unwrap();
}

/// Control lines that set `w` to the largest of `exprs` (each a transition, s).
fn worst_of(o: &mut String, exprs: &[String]) {
    writeln!(o, "let w = 0").unwrap();
    for x in exprs {
        writeln!(o, "if {x} > w\nlet w = {x}\nend").unwrap();
    }
}

/// Renders the whole deck.
pub fn render(p: &DeckPlan) -> Result<String, String> {
    let t = p.period();
    let h = p.amp / 2.0;
    let half = p.delay_frac * p.amp;
    let hi80 = p.slew_upper_frac * p.amp;
    let mut o = String::new();
    writeln!(o, "* {}", p.title).unwrap();
    writeln!(o, ".lib {} {}", p.model_lib, p.corner).unwrap();
    writeln!(o, ".include {}", p.netlist).unwrap();
    writeln!(o, ".temp {}", p.temp_c).unwrap();
    // reltol 1e-5: with it a 50 ps step keeps the bisections within ~10 ps
    // of a 5 ps reference at a quarter of the cost of 20 ps steps
    writeln!(o, ".options temp={} reltol=1e-5", p.temp_c).unwrap();
    writeln!(o, "* power-clock phase 0 and the well bias; 0 V meters for charge").unwrap();
    writeln!(o, "VPC pcs 0 SIN({} {} {} 0 0 -90)", e(h), e(h), e(p.freq)).unwrap();
    writeln!(o, "VMPC pcs pc 0").unwrap();
    writeln!(o, "VPB vpb 0 DC {}", e(p.amp)).unwrap();
    writeln!(o, "* input rails: stacked sine pieces (see slot_sources), 0 V meters for charge").unwrap();
    for (rail, node, meter) in [("a", "a", "VMA"), ("n", "an", "VMN")] {
        let mut prev = "0".to_string();
        for k in 1..=SLOTS {
            for (name, pos, _) in slot_sources(rail, k) {
                let next = format!("{node}_{}", &name[1..]);
                let a = if pos { h } else { -h };
                writeln!(o, "{name} {next} {prev} SIN({} {} {} {} 0 -90)", e(a), e(a), e(p.freq), e(FAR)).unwrap();
                prev = next;
            }
        }
        writeln!(o, "{meter} {prev} {node} 0").unwrap();
    }
    writeln!(o, "XDUT {} {}", p.inst_nodes.join(" "), p.cell).unwrap();
    writeln!(o, "CX x 0 {}", e(p.loads_f[0])).unwrap();
    writeln!(o, "CXN xn 0 {}", e(p.loads_f[0])).unwrap();
    writeln!(o, "* margins of the high output against {} of the power-clock (it tracks the clock)", p.track_frac).unwrap();
    writeln!(o, "BMX mx 0 V = v(x) - {}*v(pc)", p.track_frac).unwrap();
    writeln!(o, "BMXN mxn 0 V = v(xn) - {}*v(pc)", p.track_frac).unwrap();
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
    writeln!(o, "let v = 0\nlet lo = 0\nlet hi = 0\nlet i = 0\nlet pass = 0\nlet endpass = 0\nlet endfail = 0").unwrap();
    // max_capacitance: the table loads that bracket the limit (found: 1 once a
    // load's worst transition exceeds it), the load under test, its worst transition
    writeln!(o, "let w = 0\nlet mcv = 0\nlet d = 0\nlet flo = 0\nlet fhi = 0\nlet side = 0").unwrap();
    let outs = cap_outputs(&p.pattern);
    for (key, _, _) in &outs {
        writeln!(o, "let {key}_lo = 0\nlet {key}_hi = 0\nlet {key}_flo = 0\nlet {key}_fhi = 0\nlet {key}_found = 0").unwrap();
    }
    let lim = e(p.max_transition);

    // ---- delays, transitions, charges: one transient per load
    let stim = pattern_stimulus(&p.pattern, t);
    place(&mut o, &stim, t / 4.0)?;
    // half a period more: a slow recovery of the last cycle (cold, slow corner,
    // heavy load) still ends inside the transient
    let tend = p.pattern.len() as f64 * t + t / 2.0;
    for (li, cl) in p.loads_f.iter().enumerate() {
        writeln!(o, "* -- load {li}: {} F", e(*cl)).unwrap();
        writeln!(o, "alter cx = {}\nalter cxn = {}", e(*cl), e(*cl)).unwrap();
        writeln!(o, "tran 10p {} 0 10p", e(tend)).unwrap();
        for n in 1..p.pattern.len() {
            let out = if p.pattern[n] { "x" } else { "xn" };
            let meter = if p.pattern[n] { "vma" } else { "vmn" };
            let t0 = n as f64 * t;
            let crest = t0 + t / 2.0;
            let k = format!("l{li}_c{n}");
            // trig/targ: ngspice keeps measured times to 6 digits, so a difference
            // of two absolute times would lose up to 1 ps; a trig/targ result is
            // the difference itself.
            let cross = |sig: &str, val: f64, dir: &str, td: f64| format!("v({sig}) val={} {dir}=1 td={}", e(val), e(td));
            writeln!(o, "meas tran cr{n} trig {} targ {}", cross("pc", half, "rise", t0), cross(out, half, "rise", t0)).unwrap();
            writeln!(o, "meas tran cf{n} trig {} targ {}", cross("pc", half, "fall", crest), cross(out, half, "fall", crest)).unwrap();
            transition_meas(&mut o, n, out, t, half, hi80);
            // input charge over the rail's rise (trough to crest of its pulse)
            writeln!(o, "meas tran qi{n} integ i({meter}) from={} to={}", e(t0 - t / 4.0), e(t0 + t / 4.0)).unwrap();
            // power-clock charge over evaluate (trough to crest)
            writeln!(o, "meas tran qp{n} integ i(vmpc) from={} to={}", e(t0), e(crest)).unwrap();
            writeln!(o, "let r_{k}_cr = cr{n}").unwrap();
            writeln!(o, "let r_{k}_rt = 2*rt{n}").unwrap();
            writeln!(o, "let r_{k}_cf = cf{n}").unwrap();
            writeln!(o, "let r_{k}_ft = 2*ft{n}").unwrap();
            writeln!(o, "let r_{k}_qi = qi{n}").unwrap();
            writeln!(o, "let r_{k}_qp = qp{n}").unwrap();
            for m in ["cr", "rt", "cf", "ft", "qi", "qp"] {
                writeln!(o, "print r_{k}_{m}").unwrap();
            }
        }
        // the first table load at which a transition of the output exceeds
        // max_transition closes its bracket; the load before it opens it
        for (key, _, cycles) in &outs {
            let tr: Vec<String> = cycles.iter().flat_map(|n| ["rt", "ft"].map(|m| format!("r_l{li}_c{n}_{m}"))).collect();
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

    // ---- max_capacitance of each output, where a transition exceeds
    // max_transition within the table: regula falsi (Illinois) on
    // f(C) = worst transition - max_transition between the bracketing table
    // loads, the load equal on both outputs as in the tables. The bracket
    // keeps f(lo) <= 0 < f(hi); the passing side lo is reported, and the fold
    // checks that the bracket has closed to CAP_REL_WIDTH of it.
    for (key, out, cycles) in &outs {
        writeln!(o, "* -- max_capacitance {key}: output {out}").unwrap();
        writeln!(o, "let lo = {key}_lo\nlet hi = {key}_hi\nlet flo = {key}_flo\nlet fhi = {key}_fhi\nlet side = 0\nlet i = 0").unwrap();
        // below the first table load nothing was simulated: the first step is then a bisection
        writeln!(o, "if lo eq 0\nlet flo = -fhi\nend").unwrap();
        writeln!(o, "if {key}_found > 0").unwrap();
        writeln!(o, "while i < {}", p.cap_iterations).unwrap();
        // the false-position point, kept a step d inside the bracket: once a
        // point's transition measures exactly the limit (it is resolved to
        // about 0.3 ps), f(lo) = 0 and regula falsi would pick lo again and again
        writeln!(o, "let d = {} * hi\nlet mcv = (lo * fhi - hi * flo) / (fhi - flo)", e(p.cap_min_step)).unwrap();
        writeln!(o, "if mcv < lo + d\nlet mcv = lo + d\nend\nif mcv > hi - d\nlet mcv = hi - d\nend").unwrap();
        writeln!(o, "if hi - lo < 2 * d\nlet mcv = (lo + hi) / 2\nend").unwrap();
        writeln!(o, "alter cx = mcv\nalter cxn = mcv").unwrap();
        writeln!(o, "tran 10p {} 0 10p", e(tend)).unwrap();
        for &n in cycles {
            transition_meas(&mut o, n, out, t, half, hi80);
        }
        let tr: Vec<String> = cycles.iter().flat_map(|n| [format!("2*rt{n}"), format!("2*ft{n}")]).collect();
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

    // ---- setup and hold bisections, judged on cycle 1
    let crest1 = 1.5 * t;
    let eoh1 = 1.75 * t;
    let low = p.low_frac * p.amp;
    for b in &p.bisections {
        for (li, cl) in p.constraint_loads_f.iter().enumerate() {
            let k = format!("{}_l{li}", b.key);
            let (mhi, lo_node) = if b.x_high { ("mx", "xn") } else { ("mxn", "x") };
            writeln!(o, "* -- bisection {k}: load {} F", e(*cl)).unwrap();
            writeln!(o, "alter cx = {}\nalter cxn = {}", e(*cl), e(*cl)).unwrap();
            writeln!(o, "let lo = {}\nlet hi = {}\nlet i = 0", e(b.v_pass), e(b.v_fail)).unwrap();
            writeln!(o, "while i < {}", p.iterations + 2).unwrap();
            writeln!(o, "if i eq 0\nlet v = lo\nend\nif i eq 1\nlet v = hi\nend\nif i > 1\nlet v = (lo + hi) / 2\nend").unwrap();
            place(&mut o, &b.stim, t / 4.0)?;
            writeln!(o, "tran 50p {} 0 50p", e(eoh1 + 1e-9)).unwrap();
            writeln!(o, "meas tran mh min v({mhi}) from={} to={}", e(crest1), e(eoh1)).unwrap();
            writeln!(o, "meas tran ml max v({lo_node}) from={} to={}", e(crest1), e(eoh1)).unwrap();
            writeln!(o, "let pass = 0\nif ((mh >= 0) & (ml <= {}))\nlet pass = 1\nend", e(low)).unwrap();
            writeln!(o, "if i eq 0\nlet endpass = pass\nend\nif i eq 1\nlet endfail = pass\nend").unwrap();
            writeln!(o, "if i > 1\nif pass > 0\nlet lo = v\nelse\nlet hi = v\nend\nend").unwrap();
            writeln!(o, "destroy all\nlet i = i + 1\nend").unwrap();
            writeln!(o, "let r_{k} = lo\nlet r_{k}_endpass = endpass\nlet r_{k}_endfail = endfail").unwrap();
            for m in ["", "_endpass", "_endfail"] {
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

    #[test]
    fn bisections_are_bracketed_and_named() {
        let t = 73.746e-9;
        let b = bisections(t);
        assert_eq!(b.len(), 8);
        for x in &b {
            assert!(x.v_pass > x.v_fail, "{}", x.key);
            assert!(x.stim.a.len() <= SLOTS && x.stim.a_n.len() <= SLOTS);
        }
        let su = b.iter().find(|x| x.key == "su_a_rise").unwrap();
        // at the passing end the rail rises at its nominal time (T)
        let r = su.stim.a[0].r;
        assert!((r.c + r.k * su.v_pass - t).abs() < 1e-15);
        assert!(su.x_high);
        assert!(!b.iter().find(|x| x.key == "su_an_rise").unwrap().x_high);
        // at every failing end the cycle-1 inputs are wrong through the hold
        // interval [1.5T, 1.75T]: here, the early next datum still stands
        let ho = b.iter().find(|x| x.key == "ho_a_rise").unwrap();
        let p = ho.stim.a[1];
        assert!(p.r.c + p.r.k * ho.v_fail <= t + 1e-15 && p.f.k == 0.0 && p.f.c >= 1.75 * t);
    }

    #[test]
    fn pattern_maps_bits_to_rails() {
        let s = pattern_stimulus(&[false, true, true, false, false], 1.0);
        assert_eq!(s.a.len(), 2);
        assert_eq!(s.a_n.len(), 3);
        assert_eq!(s.a[0].r.c, 1.0);
    }
}
