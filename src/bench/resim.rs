//! Independent re-simulation of the Liberty figures and of the reported ones.
//!
//! Decks of the bench's own (not the characterizer's): one cell on power-clock
//! phase 0, its inputs the ideal phase-3 dual-rail signal of the chain bench
//! (A = bit * V_3, A_N = (1 - bit) * V_3), in one run:
//! - one copy per Liberty load, each with its own power-clock source and 0 V
//!   meters on its inputs, loaded by capacitors: delays, transitions and pin
//!   charges by `.meas`;
//! - one copy loaded by a copy of itself, with its own PC and VPB sources, whose
//!   waveforms come back by wrdata and are integrated and interpolated in Rust:
//!   energy, swing at the end of hold, PC-to-X (a different path from the chain's
//!   `.meas` figures in the report).
//! The setup constraint has a deck of its own (a bisection in ngspice's control
//! language, `setup`).

use super::stimulus::{Timing, DE_BRUIJN_1, ENERGY_PERIODS, SETTLE_CYCLES};
use crate::flow::ngspice::{self, Deck, Edge, Meas, Models};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct DutParams {
    pub cell: String,
    pub netlist: PathBuf,
    pub models: Models,
    pub temp_c: i32,
    pub timing: Timing,
    pub vpb_v: f64,
    /// Capacitive loads (F) on X and X_N each, one cell copy per load.
    pub loads_f: Vec<f64>,
    pub max_step_s: f64,
}

/// The bits of the single-cell deck: the settling cycles and the de Bruijn
/// window of the chain (0011 twice), so each output rises after a low and after
/// a high cycle.
pub fn dut_bits() -> Vec<u8> {
    (0..SETTLE_CYCLES + ENERGY_PERIODS * 4).map(|i| DE_BRUIJN_1[i % 4]).collect()
}

/// Figures of the cell at one capacitive load, the worst (largest) over the
/// cycles 1.. of the pattern, seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct LoadFigures {
    pub load_f: f64,
    /// [X, X_N]
    pub cell_rise_s: [f64; 2],
    pub cell_fall_s: [f64; 2],
    /// Twice the 50 % to 80 % time: the Liberty's 20-80 % transition on an
    /// edge symmetric about 50 %. The 20 % crossing itself is not usable: after
    /// a high cycle an output starts its rise from the residual left at the
    /// pFET threshold, above 20 %, and on its fall it stops there.
    pub rise_2x50_80_s: [f64; 2],
    pub fall_2x80_50_s: [f64; 2],
    /// charge into the input over its rising half / amplitude: [A, A_N]
    pub cap_in_f: [f64; 2],
    /// charge from PC over evaluate (trough to crest) / amplitude
    pub cap_pc_f: f64,
}

/// Figures of the copy loaded by a copy of itself.
#[derive(Debug, Clone, PartialEq)]
pub struct CopyFigures {
    /// Its PC source plus its own VPB source per cycle over the window.
    pub energy_j_per_cycle: f64,
    /// Lowest high rail minus highest low rail at the end of hold over cycles 1..
    pub swing_v: f64,
    /// Mean PC 50 % rising to X 50 % rising over the window's cycles where X
    /// rises from low (data 0 -> 1).
    pub pc_to_x_s: f64,
}

const OUTS: [&str; 2] = ["x", "xn"];

/// The bit sequence as a 0/1 PWL that switches at the troughs of `phase`,
/// where that phase's pulse carrying the bit is at 0 V.
fn bit_pwl(t: &Timing, phase: usize, bits: &[u8]) -> String {
    let mut pwl = vec![format!("0 {}", bits[0])];
    for i in 1..bits.len() {
        if bits[i] != bits[i - 1] {
            let ts = t.trough(phase, i - 1);
            pwl.push(format!("{:.6e} {}", ts - 1e-12, bits[i - 1]));
            pwl.push(format!("{:.6e} {}", ts + 1e-12, bits[i]));
        }
    }
    pwl.join(" ")
}

pub fn dut_deck(p: &DutParams, netlist_copy: &Path) -> Result<Deck> {
    let t = &p.timing;
    let bits = dut_bits();
    let n = bits.len();
    let a = t.amplitude_v;
    let f = 1.0 / t.period_s;
    let sin = |k: usize| format!("SIN({} {} {f} 0 0 {})", a / 2.0, a / 2.0, Timing::sin_phase_deg(k));
    let mut c = Vec::new();
    c.push(format!("Vp3 p3 0 {}", sin(3)));
    c.push(format!("Vbit bit 0 PWL({})", bit_pwl(t, 3, &bits)));
    c.push("Ba as 0 V=v(bit)*v(p3)".into());
    c.push("Ban ans 0 V=(1-v(bit))*v(p3)".into());
    c.push(format!("Vpb vpb 0 DC {}", p.vpb_v));
    let cell = &p.cell;
    for (i, l) in p.loads_f.iter().enumerate() {
        c.push(format!("Vpc{i} pc{i} 0 {}", sin(0)));
        c.push(format!("Vma{i} as a{i} 0"));
        c.push(format!("Vman{i} ans an{i} 0"));
        c.push(format!("Xd{i} a{i} an{i} x{i} xn{i} pc{i} vpb 0 {cell}"));
        c.push(format!("Cx{i} x{i} 0 {l:e}"));
        c.push(format!("Cxn{i} xn{i} 0 {l:e}"));
    }
    // the copy that is driven by and drives a copy of itself, two real stages
    // after an ideal input, like the chain's middle stage (stage 2); its PC and
    // VPB sources are its own. Its drivers, on phases 2 and 3, get the same bits
    // on ideal phase-1 pulses (two phases earlier).
    c.push(format!("Vp1 p1 0 {}", sin(1)));
    c.push(format!("Vbit1 bit1 0 PWL({})", bit_pwl(t, 1, &bits)));
    c.push("Bd1 ad 0 V=v(bit1)*v(p1)".into());
    c.push("Bd1n adn 0 V=(1-v(bit1))*v(p1)".into());
    c.push(format!("Vpcd2 pcd2 0 {}", sin(2)));
    c.push(format!("Xdrv1 ad adn xd1 xd1n pcd2 vpb 0 {cell}"));
    c.push(format!("Vpcd3 pcd3 0 {}", sin(3)));
    c.push(format!("Xdrv2 xd1 xd1n xd xdn pcd3 vpb 0 {cell}"));
    c.push(format!("Vpce pce 0 {}", sin(0)));
    c.push(format!("Vpbe vpbe 0 DC {}", p.vpb_v));
    c.push(format!("Xe xd xdn xe xen pce vpbe 0 {cell}"));
    c.push(format!("Vpcl pcl 0 {}", sin(1)));
    c.push(format!("Xel xe xen xel xeln pcl vpb 0 {cell}"));

    let mut m = Vec::new();
    let opt = Vec::new();
    let (half, hi) = (a / 2.0, 0.8 * a);
    for i in 0..p.loads_f.len() {
        for cy in 1..n {
            let o = if bits[cy] == 1 { 0 } else { 1 };
            let out = format!("v({}{i})", OUTS[o]);
            let pc = format!("v(pc{i})");
            let (t0, crest) = (t.trough(0, cy), t.crest(0, cy));
            let d = |name: String, trig: &str, tv: f64, targ: &str, gv: f64, e: Edge, after: f64| Meas::Delay {
                name,
                trig: trig.to_string(),
                trig_v: tv,
                trig_edge: e,
                targ: targ.to_string(),
                targ_v: gv,
                targ_edge: e,
                after_s: after,
            };
            let k = format!("l{i}_c{cy}");
            m.push(d(format!("cr_{k}"), &pc, half, &out, half, Edge::Rise, t0));
            m.push(d(format!("cf_{k}"), &pc, half, &out, half, Edge::Fall, crest));
            m.push(d(format!("r58_{k}"), &out, half, &out, hi, Edge::Rise, t0));
            m.push(d(format!("f85_{k}"), &out, hi, &out, half, Edge::Fall, crest));
            let meter = if o == 0 { format!("i(Vma{i})") } else { format!("i(Vman{i})") };
            m.push(Meas::Integ { name: format!("qi_{k}"), expr: meter, from_s: t.trough(3, cy - 1), to_s: t.trough(3, cy - 1) + t.period_s / 2.0 });
            m.push(Meas::Integ { name: format!("qp_{k}"), expr: format!("i(Vpc{i})"), from_s: t0, to_s: crest });
        }
    }
    Ok(Deck {
        title: format!("independent single-cell bench of {cell} at {} {} C", p.models.corner, p.temp_c),
        models: p.models.clone(),
        temp_c: p.temp_c as f64,
        includes: vec![netlist_copy.to_path_buf()],
        circuit: c,
        tran_step_s: p.max_step_s / 2.0,
        tran_stop_s: t.trough(0, n) + t.period_s / 16.0,
        tran_max_step_s: p.max_step_s,
        meas: m,
        meas_optional: opt,
        wrdata: ["v(pce)", "i(Vpce)", "v(vpbe)", "i(Vpbe)", "v(xe)", "v(xen)"].iter().map(|s| s.to_string()).collect(),
        control: vec![],
        expect: vec![],
    })
}

/// Runs the single-cell deck in `dir` (emptied by the caller).
pub fn run_dut(p: &DutParams, dir: &Path) -> Result<(Vec<LoadFigures>, CopyFigures)> {
    let net = super::chain::prepare_netlist(&p.netlist, &p.cell, dir)?;
    let d = dut_deck(p, &net)?;
    let o = ngspice::run(dir, &d)?;
    let bits = dut_bits();
    let n = bits.len();
    let a = p.timing.amplitude_v;
    let mut loads = Vec::new();
    for (i, l) in p.loads_f.iter().enumerate() {
        let mut f = LoadFigures {
            load_f: *l,
            cell_rise_s: [f64::NEG_INFINITY; 2],
            cell_fall_s: [f64::NEG_INFINITY; 2],
            rise_2x50_80_s: [f64::NEG_INFINITY; 2],
            fall_2x80_50_s: [f64::NEG_INFINITY; 2],
            cap_in_f: [f64::NEG_INFINITY; 2],
            cap_pc_f: f64::NEG_INFINITY,
        };
        for cy in 1..n {
            let oi = if bits[cy] == 1 { 0 } else { 1 };
            let k = format!("l{i}_c{cy}");
            f.cell_rise_s[oi] = f.cell_rise_s[oi].max(o.get(&format!("cr_{k}"))?);
            f.cell_fall_s[oi] = f.cell_fall_s[oi].max(o.get(&format!("cf_{k}"))?);
            f.rise_2x50_80_s[oi] = f.rise_2x50_80_s[oi].max(2.0 * o.get(&format!("r58_{k}"))?);
            f.fall_2x80_50_s[oi] = f.fall_2x80_50_s[oi].max(2.0 * o.get(&format!("f85_{k}"))?);
            f.cap_in_f[oi] = f.cap_in_f[oi].max(o.get(&format!("qi_{k}"))? / a);
            // ngspice's source current flows into its + node: the charge it gives is -integral
            f.cap_pc_f = f.cap_pc_f.max(-o.get(&format!("qp_{k}"))? / a);
        }
        loads.push(f);
    }
    let w = o.wave.as_ref().expect("the deck asked for wrdata");
    let t = &p.timing;
    // columns: 0 time, 1 v(pce), 2 i(vpce), 3 v(vpbe), 4 i(vpbe), 5 v(xe), 6 v(xen)
    let (w0, w1) = super::stimulus::energy_cycles();
    let e = w.integrate(t.trough(0, w0), t.trough(0, w1), |r| -(r[1] * r[2] + r[3] * r[4]))?;
    let (mut high, mut low) = (f64::INFINITY, f64::NEG_INFINITY);
    for cy in 1..n {
        let at = t.end_of_hold(0, cy);
        let (x, xn) = (w.at(5, at)?, w.at(6, at)?);
        high = high.min(x.max(xn));
        low = low.max(x.min(xn));
    }
    let swing = high - low;
    let mut d = Vec::new();
    for cy in (w0..w1).filter(|&c| bits[c] == 1 && bits[c - 1] == 0) {
        let pc = w.cross(1, a / 2.0, Edge::Rise, t.trough(0, cy))?;
        let x = w.cross(5, a / 2.0, Edge::Rise, t.trough(0, cy))?;
        d.push(x - pc);
    }
    if d.is_empty() {
        bail!("no rising X in the window");
    }
    let copy = CopyFigures {
        energy_j_per_cycle: e / (w1 - w0) as f64,
        swing_v: swing,
        pc_to_x_s: d.iter().sum::<f64>() / d.len() as f64,
    };
    Ok((loads, copy))
}

/// Which setup constraint: the rail (A or A_N) whose new datum rises late.
#[derive(Debug, Clone)]
pub struct SetupParams {
    pub cell: String,
    pub netlist: PathBuf,
    pub models: Models,
    pub temp_c: i32,
    pub timing: Timing,
    pub vpb_v: f64,
    pub loads_f: Vec<f64>,
    /// true: A carries the late datum (X must be high); false: A_N.
    pub rail_a: bool,
    pub high_frac: f64,
    pub low_frac: f64,
    pub iterations: u32,
}

impl DutParams {
    /// The single-cell bench at the chain's cell, netlist, models, temperature,
    /// clock and bias.
    pub fn from_chain(cp: &super::chain::ChainParams, loads_f: Vec<f64>, max_step_s: f64) -> DutParams {
        DutParams {
            cell: cp.cell.clone(),
            netlist: cp.netlist.clone(),
            models: cp.models.clone(),
            temp_c: cp.temp_c,
            timing: cp.timing,
            vpb_v: cp.vpb_v,
            loads_f,
            max_step_s,
        }
    }
}

impl SetupParams {
    /// The setup bisection at the chain's cell, netlist, models, temperature,
    /// clock and bias, judged by the spec's swing fractions.
    pub fn from_chain(cp: &super::chain::ChainParams, loads_f: Vec<f64>, rail_a: bool, swing: &crate::spec::SwingSpec, iterations: u32) -> SetupParams {
        SetupParams {
            cell: cp.cell.clone(),
            netlist: cp.netlist.clone(),
            models: cp.models.clone(),
            temp_c: cp.temp_c,
            timing: cp.timing,
            vpb_v: cp.vpb_v,
            loads_f,
            rail_a,
            high_frac: swing.ecrl_high_min_frac,
            low_frac: swing.ecrl_low_max_frac,
            iterations,
        }
    }
}

/// The setup of a rising input against PC's rising 50 % crossing of cycle 1
/// (t1 = 5T/4): s = t1 - (the input's 50 % rising crossing). The old datum is on
/// the other rail in cycle 0; the new one is the phase-3 pulse of cycle 1 moved
/// late. The cell passes when, from its crest to its end of hold in cycle 1, the
/// high output stays at or above high_frac of PC and the low output at or below
/// low_frac of the amplitude. The result is the smallest passing s, found by
/// bisection between T/4 (nominal, passes) and -T/2 (fails), at each load; the
/// largest over the loads is kept.
pub fn setup_deck(p: &SetupParams, netlist_copy: &Path) -> Result<Deck> {
    let t = &p.timing;
    let per = t.period_s;
    let a = t.amplitude_v;
    let q = per / 4.0;
    let w = 2.0 * std::f64::consts::PI / per;
    let f = 1.0 / per;
    let t1 = t.rise(0, 1);
    let (crest1, eoh1) = (t.crest(0, 1), t.end_of_hold(0, 1));
    let (late, old) = if p.rail_a { ("a", "an") } else { ("an", "a") };
    let (hi_out, lo_out) = if p.rail_a { ("x", "xn") } else { ("xn", "x") };
    let mut c = Vec::new();
    c.push(format!("Vpc pc 0 SIN({} {} {f} 0 0 -90)", a / 2.0, a / 2.0));
    c.push(format!("Vpb vpb 0 DC {}", p.vpb_v));
    // the late pulse's 50 % rising time comes from a DC source that the loop alters
    c.push(format!("Vr r 0 DC {t1:e}"));
    let pulse = |r: &str| {
        format!("((time > {r} - {q:e}) && (time < {r} + {:e})) ? {}*(1 - cos({w:e}*(time - ({r}) + {q:e}))) : 0", 3.0 * q, a / 2.0)
    };
    c.push(format!("B{late} {late} 0 V={}", pulse("v(r)")));
    c.push(format!("B{old} {old} 0 V={}", pulse("0")));
    c.push(format!("Xd a an x xn pc vpb 0 {}", p.cell));
    c.push("Cx x 0 1f".into());
    c.push("Cxn xn 0 1f".into());
    c.push(format!("Bm m 0 V=v({hi_out}) - {}*v(pc)", p.high_frac));
    let mut k = Vec::new();
    // every vector made before the first transient lives in the const plot and
    // survives `destroy all`; made later, it would go with the transient's plot
    let mut vars: Vec<String> = ["good", "bad", "s", "rt", "ok", "i"].iter().map(|v| v.to_string()).collect();
    for li in 0..p.loads_f.len() {
        vars.extend([format!("okgood_{li}"), format!("okbad_{li}"), format!("setup_{li}")]);
    }
    for v in &vars {
        k.push(format!("let {v} = 0"));
    }
    for (li, l) in p.loads_f.iter().enumerate() {
        k.push(format!("alter cx = {l:e}"));
        k.push(format!("alter cxn = {l:e}"));
        k.push(format!("let good = {q:e}"));
        k.push(format!("let bad = {:e}", -2.0 * q));
        // both ends first: the bracket must hold, or the result is void
        for (end, var) in [("good", "okgood"), ("bad", "okbad")] {
            k.push(format!("let s = {end}"));
            k.extend(trial(t1, crest1, eoh1, lo_out, p.low_frac * a));
            k.push(format!("let {var}_{li} = ok"));
            k.push(format!("print {var}_{li}"));
        }
        k.push("let i = 0".into());
        k.push(format!("while i < {}", p.iterations));
        k.push("let s = (good + bad) / 2".into());
        k.extend(trial(t1, crest1, eoh1, lo_out, p.low_frac * a));
        k.push("if ok > 0\nlet good = s\nelse\nlet bad = s\nend".into());
        k.push("let i = i + 1\nend".into());
        k.push(format!("let setup_{li} = good"));
        k.push(format!("print setup_{li}"));
    }
    let mut expect = Vec::new();
    for li in 0..p.loads_f.len() {
        expect.extend([format!("okgood_{li}"), format!("okbad_{li}"), format!("setup_{li}")]);
    }
    Ok(Deck {
        title: format!("independent setup bisection of {} at {} {} C", p.cell, p.models.corner, p.temp_c),
        models: p.models.clone(),
        temp_c: p.temp_c as f64,
        includes: vec![netlist_copy.to_path_buf()],
        circuit: c,
        tran_step_s: 0.0,
        tran_stop_s: 0.0,
        tran_max_step_s: 0.0,
        meas: vec![],
        meas_optional: vec![],
        wrdata: vec![],
        control: k,
        expect,
    })
}

/// One trial at setup `s`: sets `ok` to 1 when the cell passes.
fn trial(t1: f64, crest1: f64, eoh1: f64, lo_out: &str, lo_lim: f64) -> Vec<String> {
    vec![
        format!("let rt = {t1:e} - s"),
        "alter vr dc = rt".into(),
        format!("tran 10p {:e} 0 20p", eoh1 + 1e-9),
        format!("meas tran mh min v(m) from={crest1:e} to={eoh1:e}"),
        format!("meas tran ml max v({lo_out}) from={crest1:e} to={eoh1:e}"),
        format!("let ok = 0\nif ((mh >= 0) & (ml <= {lo_lim:e}))\nlet ok = 1\nend"),
        "destroy all".into(),
    ]
}

/// Runs the setup bisection; the largest setup over the loads (s).
pub fn run_setup(p: &SetupParams, dir: &Path) -> Result<f64> {
    let net = super::chain::prepare_netlist(&p.netlist, &p.cell, dir)?;
    let d = setup_deck(p, &net)?;
    let o = ngspice::run(dir, &d)?;
    let mut worst = f64::NEG_INFINITY;
    for li in 0..p.loads_f.len() {
        if o.get(&format!("okgood_{li}"))? != 1.0 || o.get(&format!("okbad_{li}"))? != 0.0 {
            bail!("{}: the setup bisection at load {li} is not bracketed (T/4 must pass, -T/2 fail)", dir.display());
        }
        worst = worst.max(o.get(&format!("setup_{li}"))?);
    }
    Ok(worst)
}

/// One figure from two sides: the Liberty (or report) and the independent bench.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub what: String,
    /// the figure under test (Liberty or report), in its own units (ns, fF, V, fJ)
    pub claimed: f64,
    /// the independent bench's measurement, same units
    pub measured: f64,
}

/// Every Liberty entry type the independent bench measures: the delay and
/// transition tables of X and X_N at each load, the pin capacitances, and the
/// setup of A rising (when measured). Liberty units: ns and fF.
pub fn liberty_pairs(lib: &super::liberty::Group, cell: &str, loads: &[LoadFigures], setup_a_rise_s: Option<f64>) -> Result<Vec<Pair>> {
    use super::liberty::{pin_cap, table};
    let mut v = Vec::new();
    for l in loads {
        let c = l.load_f * 1e15;
        for (o, pin) in ["X", "X_N"].iter().enumerate() {
            for (tt, kind, m) in [
                ("rising_edge", "cell_rise", l.cell_rise_s[o]),
                ("rising_edge", "rise_transition", l.rise_2x50_80_s[o]),
                ("falling_edge", "cell_fall", l.cell_fall_s[o]),
                ("falling_edge", "fall_transition", l.fall_2x80_50_s[o]),
            ] {
                let t = table(lib, cell, pin, "PC", tt, kind)?;
                v.push(Pair { what: format!("{pin} {kind} at {c} fF"), claimed: t.at(c, 0.0), measured: m * 1e9 });
            }
        }
    }
    // the Liberty holds one capacitance per pin: the largest over its loads
    let cap = |i: usize| loads.iter().map(|l| l.cap_in_f[i]).fold(f64::NEG_INFINITY, f64::max) * 1e15;
    v.push(Pair { what: "A capacitance".into(), claimed: pin_cap(lib, cell, "A")?, measured: cap(0) });
    v.push(Pair { what: "A_N capacitance".into(), claimed: pin_cap(lib, cell, "A_N")?, measured: cap(1) });
    // PC's charge includes the output's: taken at the smallest load
    let smallest = loads.iter().min_by(|a, b| a.load_f.total_cmp(&b.load_f)).context("no loads")?;
    v.push(Pair {
        what: format!("PC capacitance (at {} fF)", smallest.load_f * 1e15),
        claimed: pin_cap(lib, cell, "PC")?,
        measured: smallest.cap_pc_f * 1e15,
    });
    if let Some(s) = setup_a_rise_s {
        let t = table(lib, cell, "A", "PC", "setup_rising", "rise_constraint")?;
        v.push(Pair { what: "A setup_rising rise_constraint".into(), claimed: t.at(0.0, 0.0), measured: s * 1e9 });
    }
    Ok(v)
}

/// The report's figures at a point against the independent bench's.
pub fn report_pairs(r: &super::report::Figures, c: &CopyFigures) -> Vec<Pair> {
    vec![
        Pair { what: "energy_fj_per_cycle".into(), claimed: r.energy_fj_per_cycle, measured: c.energy_j_per_cycle * 1e15 },
        Pair { what: "pc_to_x_ns".into(), claimed: r.pc_to_x_ns, measured: c.pc_to_x_s * 1e9 },
        Pair { what: "swing_v".into(), claimed: r.swing_v, measured: c.swing_v },
    ]
}
