//! The independent bench's decks: plain SPICE text with a .control section
//! that runs the transients, measures with `meas`, and prints each result as
//! a vector `o_<key>` (read back by run.rs). Three decks per point of a cell
//! the Liberty files hold (the chain replica's deck is chain.rs):
//!
//! - `tables`: copies of the cell side by side, one per output load, driven by
//!   the delay pattern: delays, transitions and pin charges;
//! - `search`: max_capacitance, by a bracketing (Illinois) search on the load;
//! - `constraints`: setup and hold, one bisection per experiment and load.
//!
//! Input rails are B-sources: each pulse is E(t - up) - E(t - down) with
//! E(tau) = A/2 (1 + sin(w clamp(tau, -T/4, T/4))) (data.rs). Instants that a
//! bisection moves are node voltages of DC sources in ns, which `alter` sets.

use super::data::{Clock, Experiment, Rails};
use std::fmt::Write;
use std::path::PathBuf;

/// Where an unused pulse slot sits (ns): beyond every transient, so its two
/// edges cancel.
const FAR_NS: f64 = 1.0e4;

/// The cell's pin roles, by the names its netlist uses.
#[derive(Debug, Clone, PartialEq)]
pub struct Roles {
    pub a: String,
    pub a_n: String,
    pub x: String,
    pub x_n: String,
    pub pc: String,
    pub vpb: String,
    pub gnd: String,
}

/// What every deck of a point shares.
#[derive(Debug, Clone)]
pub struct Common {
    pub title: String,
    /// the kit's model library and its section (the process corner)
    pub models: PathBuf,
    pub corner: String,
    pub temp_c: i32,
    pub cell: String,
    /// the netlist's file name inside the run folder
    pub netlist_file: String,
    /// the .subckt's pins in their order
    pub pins: Vec<String>,
    pub roles: Roles,
    pub clock: Clock,
    pub vpb_v: f64,
    /// ngspice's relative tolerance
    pub reltol: f64,
}

/// A time or value with every digit ngspice can use.
fn e(x: f64) -> String {
    format!("{x:.12e}")
}

impl Common {
    fn head(&self, s: &mut String, what: &str) {
        writeln!(s, "* {} ({what})", self.title).unwrap();
        writeln!(s, ".lib {} {}", self.models.display(), self.corner).unwrap();
        writeln!(s, ".include {}", self.netlist_file).unwrap();
        writeln!(s, ".temp {}", self.temp_c).unwrap();
        writeln!(s, ".options temp={} reltol={}", self.temp_c, self.reltol).unwrap();
    }

    /// An instance line; `node` maps each signal role (a, an, x, xn, pc) to
    /// this instance's node.
    fn instance(&self, name: &str, node: &dyn Fn(&str) -> String) -> String {
        let r = &self.roles;
        let nodes: Vec<String> = self
            .pins
            .iter()
            .map(|p| {
                // prepare_netlist checked that the pins are exactly the roles
                let role = if p == &r.a {
                    "a"
                } else if p == &r.a_n {
                    "an"
                } else if p == &r.x {
                    "x"
                } else if p == &r.x_n {
                    "xn"
                } else if p == &r.pc {
                    "pc"
                } else if p == &r.vpb {
                    "vpb"
                } else {
                    debug_assert!(p == &r.gnd, "pin {p} has no role");
                    "0"
                };
                // the bias and the ground are the same node for every instance
                match role {
                    "0" => "0".to_string(),
                    "vpb" => "vpb".to_string(),
                    r => node(r),
                }
            })
            .collect();
        format!("X{name} {} {}", nodes.join(" "), self.cell)
    }

    /// One E(t - t0) term; t0 is an expression in seconds.
    fn edge_term(&self, t0: &str) -> String {
        let q = self.clock.period_s / 4.0;
        format!("sin({}*min(max(time-({t0}),{}),{}))", e(self.clock.omega()), e(-q), e(q))
    }

    /// A rail of fixed pulses as a B-source expression.
    fn rail_fixed(&self, rails: &Rails, a: bool) -> String {
        let pulses = if a { &rails.a } else { &rails.a_n };
        if pulses.is_empty() {
            return "0".into();
        }
        let terms: Vec<String> = pulses
            .iter()
            .map(|p| format!("{}-{}", self.edge_term(&e(p.up.value(0.0))), self.edge_term(&e(p.down.value(0.0)))))
            .collect();
        format!("{}*({})", e(self.clock.amp_v / 2.0), terms.join("+"))
    }
}

/// Lines that set `dst` to the largest of `srcs` (control language has no max of scalars).
fn largest(o: &mut String, dst: &str, srcs: &[String]) {
    writeln!(o, "let {dst} = {}", srcs[0]).unwrap();
    for s in &srcs[1..] {
        writeln!(o, "if {s} > {dst}\nlet {dst} = {s}\nend").unwrap();
    }
}

/// The delay pattern's figures: which output is high in cycle n, and the
/// measurements of it (trig/targ keeps the difference at full precision).
fn delay_meas(o: &mut String, c: &Clock, pc: &str, out: &str, n: usize, half: f64, upper: f64, tag: &str) {
    let t0 = c.trough(0, n);
    let crest = c.crest(0, n);
    let x = |sig: &str, v: f64, dir: &str, td: f64| format!("v({sig}) val={} {dir}=1 td={}", e(v), e(td));
    writeln!(o, "meas tran m_{tag}_cr trig {} targ {}", x(pc, half, "rise", t0), x(out, half, "rise", t0)).unwrap();
    writeln!(o, "meas tran m_{tag}_cf trig {} targ {}", x(pc, half, "fall", crest), x(out, half, "fall", crest)).unwrap();
    writeln!(o, "meas tran m_{tag}_r58 trig {} targ {}", x(out, half, "rise", t0), x(out, upper, "rise", t0)).unwrap();
    writeln!(o, "meas tran m_{tag}_f85 trig {} targ {}", x(out, upper, "fall", crest), x(out, half, "fall", crest)).unwrap();
}

/// The single-cell delay deck: one copy per load, all on one power-clock
/// source (each behind its own 0 V meter) and one pair of rails.
#[derive(Debug, Clone)]
pub struct TablePlan {
    pub common: Common,
    /// one datum per cycle; cycle 0 settles
    pub data: Vec<bool>,
    pub loads_ff: Vec<f64>,
    pub max_step_s: f64,
    /// delay threshold and upper slew threshold, fractions of the amplitude
    pub half_frac: f64,
    pub upper_frac: f64,
}

impl TablePlan {
    /// The transient's end: half a period after the pattern, so that the last
    /// recovery ends inside it.
    pub fn stop(&self) -> f64 {
        (self.data.len() as f64 + 0.5) * self.common.clock.period_s
    }
}

/// Results: l<i>_c<n>_{cr,cf,r58,f85} for the output high in cycle n (s),
/// l<i>_c<n>_qi the charge into the rail carrying cycle n's datum over its
/// rise, l<i>_c<n>_qp the charge from PC over evaluate (C).
pub fn tables(p: &TablePlan) -> String {
    let c = &p.common;
    let k = &c.clock;
    let mut o = String::new();
    c.head(&mut o, "delay tables and pin charges");
    let rails = Rails::of_data(k, &p.data);
    writeln!(o, "Vclk clk 0 SIN({} {} {} 0 0 {})", e(k.amp_v / 2.0), e(k.amp_v / 2.0), e(1.0 / k.period_s), Clock::sin_phase_deg(0)).unwrap();
    writeln!(o, "Vbias vpb 0 DC {}", e(c.vpb_v)).unwrap();
    writeln!(o, "Bra ra 0 V = {}", c.rail_fixed(&rails, true)).unwrap();
    writeln!(o, "Brn rn 0 V = {}", c.rail_fixed(&rails, false)).unwrap();
    for (i, l) in p.loads_ff.iter().enumerate() {
        writeln!(o, "* copy {i}: {l} fF on each output").unwrap();
        writeln!(o, "Vqc{i} clk pc{i} 0\nVqa{i} ra a{i} 0\nVqn{i} rn an{i} 0").unwrap();
        writeln!(o, "{}", c.instance(&format!("c{i}"), &|r| format!("{r}{i}"))).unwrap();
        writeln!(o, "Clx{i} x{i} 0 {}\nCln{i} xn{i} 0 {}", e(l * 1e-15), e(l * 1e-15)).unwrap();
    }
    writeln!(o, ".control\nset numdgt=12").unwrap();
    writeln!(o, "tran 10p {} 0 {}", e(p.stop()), e(p.max_step_s)).unwrap();
    let (half, upper) = (p.half_frac * k.amp_v, p.upper_frac * k.amp_v);
    for i in 0..p.loads_ff.len() {
        for n in 1..p.data.len() {
            let tag = format!("l{i}_c{n}");
            let out = if p.data[n] { format!("x{i}") } else { format!("xn{i}") };
            delay_meas(&mut o, k, &format!("pc{i}"), &out, n, half, upper, &tag);
            let meter = if p.data[n] { format!("vqa{i}") } else { format!("vqn{i}") };
            // the rail's rise: trough to crest of its pulse, nT - T/4 .. nT + T/4
            let t = n as f64 * k.period_s;
            writeln!(o, "meas tran m_{tag}_qi integ i({meter}) from={} to={}", e(t - k.period_s / 4.0), e(t + k.period_s / 4.0)).unwrap();
            // evaluate: PC's trough to its crest
            writeln!(o, "meas tran m_{tag}_qp integ i(vqc{i}) from={} to={}", e(k.trough(0, n)), e(k.crest(0, n))).unwrap();
            for m in ["cr", "cf", "r58", "f85", "qi", "qp"] {
                writeln!(o, "let o_{tag}_{m} = m_{tag}_{m}\nprint o_{tag}_{m}").unwrap();
            }
        }
    }
    writeln!(o, "rusage\nlet o_end = 1\nprint o_end\n.endc\n.end").unwrap();
    o
}

/// A bracket of a load search: a load that passes, one that fails, and the
/// worst transition minus the limit at each (ns; <= 0 passes).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bracket {
    pub pass_ff: f64,
    pub f_pass: f64,
    pub fail_ff: f64,
    pub f_fail: f64,
}

/// The max_capacitance search: one copy per searched output (both of its
/// outputs loaded alike, as in the tables), moved to a new load each step by
/// the Illinois rule (regula falsi that halves a stale end's value, so both
/// ends close in). A fixed number of steps.
#[derive(Debug, Clone)]
pub struct SearchPlan {
    pub table: TablePlan,
    pub limit_ns: f64,
    /// (true: X, false: X_N, its starting bracket)
    pub searches: Vec<(bool, Bracket)>,
    pub steps: u32,
}

/// Results: mc_<x|xn>_pass, mc_<x|xn>_fail (fF).
pub fn search(p: &SearchPlan) -> String {
    let t = &p.table;
    let c = &t.common;
    let k = &c.clock;
    let mut o = String::new();
    c.head(&mut o, "max_capacitance search");
    let rails = Rails::of_data(k, &t.data);
    writeln!(o, "Vclk clk 0 SIN({} {} {} 0 0 {})", e(k.amp_v / 2.0), e(k.amp_v / 2.0), e(1.0 / k.period_s), Clock::sin_phase_deg(0)).unwrap();
    writeln!(o, "Vbias vpb 0 DC {}", e(c.vpb_v)).unwrap();
    writeln!(o, "Bra a 0 V = {}", c.rail_fixed(&rails, true)).unwrap();
    writeln!(o, "Brn an 0 V = {}", c.rail_fixed(&rails, false)).unwrap();
    let name = |x: bool| if x { "x" } else { "xn" };
    for (x, b) in &p.searches {
        let s = name(*x);
        writeln!(o, "{}", c.instance(&format!("s{s}"), &|r| if r == "x" || r == "xn" { format!("{r}_{s}") } else { r.to_string() })).unwrap();
        writeln!(o, "Clx_{s} x_{s} 0 {}\nCln_{s} xn_{s} 0 {}", e(b.pass_ff * 1e-15), e(b.pass_ff * 1e-15)).unwrap();
    }
    // every copy's PC pin is on node `pc`
    writeln!(o, "Vq clk pc 0").unwrap();
    writeln!(o, ".control\nset numdgt=12").unwrap();
    // scalars made before the first transient survive `destroy all`
    for (x, b) in &p.searches {
        let s = name(*x);
        writeln!(o, "let {s}_lo = {}\nlet {s}_flo = {}\nlet {s}_hi = {}\nlet {s}_fhi = {}", e(b.pass_ff), e(b.f_pass), e(b.fail_ff), e(b.f_fail)).unwrap();
        writeln!(o, "let {s}_side = 0\nlet {s}_c = 0\nlet {s}_cf = 0\nlet {s}_f = 0").unwrap();
    }
    writeln!(o, "let i = 0").unwrap();
    writeln!(o, "while i < {}", p.steps).unwrap();
    for (x, _) in &p.searches {
        let s = name(*x);
        writeln!(o, "let {s}_c = ({s}_lo*{s}_fhi - {s}_hi*{s}_flo)/({s}_fhi - {s}_flo)").unwrap();
        writeln!(o, "let {s}_cf = {s}_c*1e-15\nalter clx_{s} = {s}_cf\nalter cln_{s} = {s}_cf").unwrap();
    }
    writeln!(o, "tran 10p {} 0 {}", e(t.stop()), e(t.max_step_s)).unwrap();
    let (half, upper) = (t.half_frac * k.amp_v, t.upper_frac * k.amp_v);
    for (x, _) in &p.searches {
        let s = name(*x);
        let mut cands = Vec::new();
        for n in (1..t.data.len()).filter(|&n| t.data[n] == *x) {
            let tag = format!("{s}{n}");
            delay_meas(&mut o, k, "pc", &format!("{}_{s}", name(*x)), n, half, upper, &tag);
            cands.push(format!("m_{tag}_r58"));
            cands.push(format!("m_{tag}_f85"));
        }
        largest(&mut o, &format!("{s}_f"), &cands);
        // twice the 50-80 % time is the transition; ns over the limit
        writeln!(o, "let {s}_f = 2e9*{s}_f - {}", e(p.limit_ns)).unwrap();
        writeln!(o, "if {s}_f > 0\nlet {s}_hi = {s}_c\nlet {s}_fhi = {s}_f\nif {s}_side eq 2\nlet {s}_flo = {s}_flo/2\nend\nlet {s}_side = 2").unwrap();
        writeln!(o, "else\nlet {s}_lo = {s}_c\nlet {s}_flo = {s}_f\nif {s}_side eq 1\nlet {s}_fhi = {s}_fhi/2\nend\nlet {s}_side = 1\nend").unwrap();
    }
    writeln!(o, "destroy all\nlet i = i + 1\nend").unwrap();
    for (x, _) in &p.searches {
        let s = name(*x);
        writeln!(o, "let o_mc_{s}_pass = {s}_lo\nprint o_mc_{s}_pass\nlet o_mc_{s}_fail = {s}_hi\nprint o_mc_{s}_fail").unwrap();
    }
    writeln!(o, "rusage\nlet o_end = 1\nprint o_end\n.endc\n.end").unwrap();
    o
}

/// The setup and hold bisections on one copy of the cell: a slot (two DC
/// sources holding its up and down instants in ns) per pulse of each rail.
#[derive(Debug, Clone)]
pub struct ConstraintPlan {
    pub common: Common,
    pub experiments: Vec<Experiment>,
    pub loads_ff: Vec<f64>,
    pub max_step_s: f64,
    /// correct output: high >= high_frac x V(PC), low <= low_frac x A, over the hold interval
    pub high_frac: f64,
    pub low_frac: f64,
    /// most bisection steps after the two ends
    pub max_steps: u32,
    /// a bisection stops early when its interval is within rel_width x |value|
    /// or abs_width_s, whichever is larger
    pub rel_width: f64,
    pub abs_width_s: f64,
}

impl ConstraintPlan {
    fn slots(&self) -> usize {
        self.experiments.iter().map(|x| x.rails.a.len().max(x.rails.a_n.len())).max().unwrap_or(0)
    }
}

/// Results per experiment key and load index l: <key>_l<l> (the passing side,
/// s), <key>_l<l>_w (interval width, s), <key>_l<l>_p and _f (1 when the
/// passing end passed, 0 when the failing end failed), <key>_l<l>_n (trials).
pub fn constraints(p: &ConstraintPlan) -> String {
    let c = &p.common;
    let k = &c.clock;
    let t = k.period_s;
    let mut o = String::new();
    c.head(&mut o, "setup and hold bisections");
    writeln!(o, "Vclk pc 0 SIN({} {} {} 0 0 {})", e(k.amp_v / 2.0), e(k.amp_v / 2.0), e(1.0 / t), Clock::sin_phase_deg(0)).unwrap();
    writeln!(o, "Vbias vpb 0 DC {}", e(c.vpb_v)).unwrap();
    let slots = p.slots();
    for rail in ["a", "an"] {
        let mut terms = Vec::new();
        for s in 0..slots {
            for end in ["u", "d"] {
                writeln!(o, "Vt{rail}{end}{s} t{rail}{end}{s} 0 DC {}", e(FAR_NS)).unwrap();
            }
            terms.push(format!("{}-{}", c.edge_term(&format!("1e-9*v(t{rail}u{s})")), c.edge_term(&format!("1e-9*v(t{rail}d{s})"))));
        }
        writeln!(o, "Br{rail} {rail} 0 V = {}*({})", e(k.amp_v / 2.0), terms.join("+")).unwrap();
    }
    writeln!(o, "{}", c.instance("d", &|r| r.to_string())).unwrap();
    writeln!(o, "Clx x 0 1f\nCln xn 0 1f").unwrap();
    writeln!(o, ".control\nset numdgt=12").unwrap();
    for v in ["v", "lo", "hi", "ok", "okp", "okf", "i", "go", "wd", "tol", "tq"] {
        writeln!(o, "let {v} = 0").unwrap();
    }
    let (crest1, end1) = (k.crest(0, 1), k.down(0, 1));
    let low_v = p.low_frac * k.amp_v;
    for x in &p.experiments {
        for (li, l) in p.loads_ff.iter().enumerate() {
            let key = format!("{}_l{li}", x.key());
            writeln!(o, "* -- {key}: {l} fF").unwrap();
            writeln!(o, "alter clx = {}\nalter cln = {}", e(l * 1e-15), e(l * 1e-15)).unwrap();
            // fixed instants once; the moving ones in every trial
            let mut moving = Vec::new();
            for (rail, pulses) in [("a", &x.rails.a), ("an", &x.rails.a_n)] {
                for s in 0..slots {
                    for (end, inst) in [("u", pulses.get(s).map(|p| p.up)), ("d", pulses.get(s).map(|p| p.down))] {
                        match inst {
                            Some(i) if i.per_v != 0.0 => moving.push((format!("vt{rail}{end}{s}"), i)),
                            Some(i) => writeln!(o, "alter vt{rail}{end}{s} dc = {}", e(i.at * 1e9)).unwrap(),
                            None => writeln!(o, "alter vt{rail}{end}{s} dc = {}", e(FAR_NS)).unwrap(),
                        }
                    }
                }
            }
            writeln!(o, "let lo = {}\nlet hi = {}\nlet i = 0\nlet go = 1\nlet okp = 0\nlet okf = 0", e(x.v_pass), e(x.v_fail)).unwrap();
            writeln!(o, "while go > 0").unwrap();
            writeln!(o, "if i eq 0\nlet v = lo\nend\nif i eq 1\nlet v = hi\nend\nif i > 1\nlet v = (lo + hi)/2\nend").unwrap();
            for (src, i) in &moving {
                writeln!(o, "let tq = ({} + ({})*v)*1e9\nalter {src} dc = tq", e(i.at), e(i.per_v)).unwrap();
            }
            writeln!(o, "tran 10p {} 0 {}", e(end1 + 1e-9), e(p.max_step_s)).unwrap();
            let (hi_node, lo_node) = if x.x_high { ("x", "xn") } else { ("xn", "x") };
            writeln!(o, "let mg = v({hi_node}) - {}*v(pc)", p.high_frac).unwrap();
            writeln!(o, "meas tran mh min mg from={} to={}", e(crest1), e(end1)).unwrap();
            writeln!(o, "meas tran ml max v({lo_node}) from={} to={}", e(crest1), e(end1)).unwrap();
            writeln!(o, "let ok = 0\nif mh >= 0\nif ml <= {}\nlet ok = 1\nend\nend", e(low_v)).unwrap();
            writeln!(o, "if i eq 0\nlet okp = ok\nend\nif i eq 1\nlet okf = ok\nend").unwrap();
            writeln!(o, "if i > 1\nif ok > 0\nlet lo = v\nelse\nlet hi = v\nend\nend").unwrap();
            writeln!(o, "destroy all\nlet i = i + 1").unwrap();
            // stop: a broken bracket, the interval narrow enough, or the step budget spent
            writeln!(o, "if i eq 2\nif okp < 1\nlet go = 0\nend\nif okf > 0\nlet go = 0\nend\nend").unwrap();
            writeln!(o, "let wd = abs(lo - hi)\nlet tol = {}*abs(lo)\nif tol < {}\nlet tol = {}\nend", p.rel_width, e(p.abs_width_s), e(p.abs_width_s)).unwrap();
            writeln!(o, "if i > 2\nif wd <= tol\nlet go = 0\nend\nend").unwrap();
            writeln!(o, "if i >= {}\nlet go = 0\nend\nend", p.max_steps + 2).unwrap();
            writeln!(o, "let o_{key} = lo\nlet o_{key}_w = wd\nlet o_{key}_p = okp\nlet o_{key}_f = okf\nlet o_{key}_n = i").unwrap();
            for m in ["", "_w", "_p", "_f", "_n"] {
                writeln!(o, "print o_{key}{m}").unwrap();
            }
        }
    }
    writeln!(o, "rusage\nlet o_end = 1\nprint o_end\n.endc\n.end").unwrap();
    o
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::indep::data::experiments;

    fn common() -> Common {
        Common {
            title: "t".into(),
            models: "/k/sky130.lib.spice".into(),
            corner: "ss".into(),
            temp_c: -40,
            cell: "c".into(),
            netlist_file: "cell.spice".into(),
            // a netlist with its pins in another order than the roles
            pins: ["A_N", "A", "X", "X_N", "PC", "VPB", "VGND"].iter().map(|s| s.to_string()).collect(),
            roles: Roles {
                a: "A".into(),
                a_n: "A_N".into(),
                x: "X".into(),
                x_n: "X_N".into(),
                pc: "PC".into(),
                vpb: "VPB".into(),
                gnd: "VGND".into(),
            },
            clock: Clock { period_s: 1.0 / 13.56e6, amp_v: 1.8 },
            vpb_v: 1.8,
            reltol: 1e-5,
        }
    }

    #[test]
    fn tables_deck_has_a_copy_per_load_and_every_measurement() {
        let p = TablePlan {
            common: common(),
            data: vec![false, true, true, false, false],
            loads_ff: vec![0.5, 20.0],
            max_step_s: 10e-12,
            half_frac: 0.5,
            upper_frac: 0.8,
        };
        let d = tables(&p);
        assert!(d.contains(".lib /k/sky130.lib.spice ss\n") && d.contains(".temp -40\n"));
        // pins by name, not position
        assert!(d.contains("Xc1 an1 a1 x1 xn1 pc1 vpb 0 c\n"), "{d}");
        assert!(d.contains("Clx1 x1 0 2.000000000000e-14"));
        for n in 1..5 {
            for m in ["cr", "cf", "r58", "f85", "qi", "qp"] {
                assert!(d.contains(&format!("print o_l1_c{n}_{m}\n")));
            }
        }
        // cycle 1 carries a 1: X is measured, and A's meter
        assert!(d.contains("targ v(x0) val=9.000000000000e-1 rise=1"));
        assert!(d.contains("meas tran m_l0_c1_qi integ i(vqa0)"));
        assert!(d.contains("meas tran m_l0_c3_qi integ i(vqn0)"));
        assert!(d.trim_end().ends_with("print o_end\n.endc\n.end"));
    }

    #[test]
    fn constraint_deck_moves_only_the_swept_instants() {
        let c = common();
        let p = ConstraintPlan {
            experiments: experiments(&c.clock),
            common: c,
            loads_ff: vec![0.5, 20.0],
            max_step_s: 50e-12,
            high_frac: 0.9,
            low_frac: 0.1,
            max_steps: 18,
            rel_width: 1e-3,
            abs_width_s: 1e-12,
        };
        let d = constraints(&p);
        assert_eq!(d.matches("while go > 0").count(), 16);
        assert_eq!(d.matches("if i >= 20\n").count(), 16);
        // the hold of A falling moves A's first down instant only
        let block = d.split("* -- ho_a_f_l0").nth(1).unwrap().split("* --").next().unwrap();
        assert_eq!(block.matches("alter vtad0 dc = tq").count(), 1);
        assert_eq!(block.matches("dc = tq").count(), 1);
        assert!(block.contains("let mg = v(x) - 0.9*v(pc)"));
        assert!(block.contains("meas tran ml max v(xn)"));
        for m in ["", "_w", "_p", "_f", "_n"] {
            assert!(d.contains(&format!("print o_su_an_r_l1{m}\n")));
        }
    }
}
