//! The energy bench: the figures of docs/energy.md ("Definitions"), which is
//! the contract; this file implements it.
//!
//! Our cell under the comparison load (FO4): a driver copy on phase 1 fed by
//! ideal dual-rail signals with stage 1's data of the chain's stimulus file,
//! the DUT on phase 2 (its first input pair the driver's first output pair,
//! its other inputs ideal signals with stage 2's data) on a power-clock
//! source and a VPB source of its own, each of its output pairs driving the
//! first input pair of FANOUT held copies on phase 3; the driver's other
//! outputs drive a held copy each on phase 2. Every copy but the DUT is on
//! sources that are not counted. The energy is that of the DUT's two sources
//! over the stimulus file's window, per cycle; the DUT's outputs are read at
//! every crest of phase 2 against the spec's function. The clock is the sine
//! (at every CI point) or a trapezoid of ramp time r (at the comparison
//! point, each r of spec [energy].rise_time_sweep_ns).
//!
//! The kit cell of the same function (spec [energy].kit_same_function): its
//! extraction in our style on a DC supply of its own, each input through the
//! kit inverter on a supply of its own, each output driving input I0 of
//! FANOUT held copies of itself; the energy of its supply over the same
//! window, its outputs read 1 ns before each cycle's end.
//!
//! Each run's figures are read from its waveforms (wrdata) in Rust, as the
//! chain's are; the circuits are built from the chain's parts
//! (chain::Circuit), so that node names and sources read the same.

use super::chain::{self, ChainParams, Circuit, Rails};
use super::check::{self, Logic};
use super::stimulus::{Plan, Timing, Vector, MIDDLE};
use crate::flow::ngspice::{self, Deck, Models, Wave};
use crate::kit::cell::{KitCell, PinMap, GROUND_PINS, SUPPLY_PINS};
use crate::spec::Point;
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// Copies in the comparison load, per output pair (spec [energy]
/// comparison_load: "fanout of 4 copies of the same cell"; a test reads the
/// number from the spec's text).
pub const FANOUT: usize = 4;
/// The phases of the driver, the DUT (the chain's middle stage's, so that the
/// stimulus file's window is the DUT's) and the load.
pub const DRIVER_PHASE: usize = 1;
pub const DUT_PHASE: usize = MIDDLE;
pub const LOAD_PHASE: usize = 3;
/// The kit inverters' ideal inputs change linearly in this time.
pub const KIT_EDGE_S: f64 = 100e-12;
/// The kit cell's outputs are read this long before each cycle's end.
pub const KIT_READ_BEFORE_S: f64 = 1e-9;
/// A kit output reads 1 above this fraction of its supply, 0 below the other.
pub const KIT_HIGH_FRAC: f64 = 0.9;
pub const KIT_LOW_FRAC: f64 = 0.1;
/// In each cycle where a kit input changes, a time point at least every
/// KIT_POINT_STEP_S from KIT_POINTS_BEFORE_S before the change to
/// KIT_POINTS_AFTER_S after it (the breakpoints of a source of their own):
/// the kit cell switches within a few 100 ps, faster than ngspice's error
/// control follows, and at a largest step of 20 to 300 ps the buffer's
/// energy came out 0.9 % under to 0.4 % over a run at 2 ps; with these
/// points it is the 2 ps run's at every step (docs/energy.md, "The energy
/// bench"). The points sit half a step off the input's corners: a time
/// point within a rounding error of another source's corner stops ngspice
/// ("Timestep too small").
pub const KIT_POINT_STEP_S: f64 = 10e-12;
pub const KIT_POINTS_BEFORE_S: f64 = 0.1e-9;
pub const KIT_POINTS_AFTER_S: f64 = 1.5e-9;
/// The largest transient step; on a trapezoid no longer than its ramp time
/// (`max_step`). Against runs at 10 ps (the buffer) and 20 ps (the adder) at
/// tt 27 C, the sine's energies came out 0.31 % and 0.13 % low, the kit
/// cells' within 0.01 %, the buffer's on every trapezoid within 0.3 % (with
/// the time points of RAMP_POINT_STEP_S); on the 0.1 ns trapezoid 300 ps put
/// the adder 0.65 % high, 100 ps within 0.05 % (docs/energy.md, "The energy
/// bench").
pub const MAX_STEP_S: f64 = 300e-12;
/// On a trapezoid, time points through each ramp of the DUT's phase: m =
/// min(ceil(r / RAMP_POINT_STEP_S), RAMP_POINTS_MAX) steps of r / m over the
/// ramp, the same steps from RAMP_POINTS_BEFORE_S before it to
/// RAMP_POINTS_AFTER_S after it, each half a step off the ramp's corners (a
/// time point within a rounding error of a corner stops ngspice). The DUT
/// charges its outputs through its pFETs within the ramp, faster than
/// ngspice's error control follows: at a largest step of 300 ps the
/// buffer's 1 ns trapezoid came out 16 % under a run at 10 ps, with these
/// points within 0.1 % (docs/energy.md, "The energy bench").
pub const RAMP_POINT_STEP_S: f64 = 10e-12;
pub const RAMP_POINTS_MAX: usize = 100;
pub const RAMP_POINTS_BEFORE_S: f64 = 0.1e-9;
pub const RAMP_POINTS_AFTER_S: f64 = 2e-9;
/// The run goes this far past the window's end, so that the end is inside
/// the run as wrdata writes the times (9 digits).
pub const STOP_AFTER_S: f64 = 10e-12;

/// The shape of the power-clock.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Clock {
    /// Phase k = A/2 (1 - cos(2 pi t / T - k pi/2)), the library's clock.
    Sine,
    /// Phase k rises linearly from 0 to A in `rise_s` centred on its 50 %
    /// rising crossing, falls in `rise_s` centred on its 50 % falling one.
    Trapezoid { rise_s: f64 },
}

impl Clock {
    /// A trapezoid's ramps must fit its half period: the data change at the
    /// troughs, where every phase must be at 0.
    pub fn check(&self, t: &Timing) -> Result<()> {
        if let Clock::Trapezoid { rise_s } = *self {
            if !(rise_s > 0.0 && rise_s < t.period_s / 2.0) {
                bail!(
                    "{}: [energy].rise_time_sweep_ns holds {} ns, but a ramp must be longer than 0 and shorter than half the period ({:.3} ns)",
                    crate::paths::spec().display(),
                    rise_s * 1e9,
                    t.period_s * 1e9 / 2.0
                );
            }
        }
        Ok(())
    }
    /// The ngspice source `V<name>` of phase k between `node` and ground.
    pub fn source(&self, name: &str, node: &str, k: usize, t: &Timing) -> String {
        let a = t.amplitude_v;
        match *self {
            Clock::Sine => format!("V{name} {node} 0 SIN({} {} {} 0 0 {})", a / 2.0, a / 2.0, 1.0 / t.period_s, Timing::sin_phase_deg(k)),
            Clock::Trapezoid { rise_s: r } => {
                let p = t.period_s;
                let td = p / 4.0 + k as f64 * p / 4.0 - r / 2.0;
                // every number to its last digit: rounded to 10 digits, the
                // corners ngspice derives from the period and from the ramps
                // differed in the last places, and the 18.4 ns trapezoid
                // stopped with "Timestep too small" at one of them
                format!("V{name} {node} 0 PULSE(0 {a} {td:e} {r:e} {r:e} {:e} {p:e})", p / 2.0 - r)
            }
        }
    }
    /// e.g. "sine", "trapezoid 0.1 ns".
    pub fn describe(&self) -> String {
        match self {
            Clock::Sine => "sine".into(),
            Clock::Trapezoid { rise_s } => format!("trapezoid {} ns", ramp_ns(*rise_s)),
        }
    }
    fn tag(&self) -> String {
        match self {
            Clock::Sine => "sine".into(),
            Clock::Trapezoid { rise_s } => format!("ramp{}ns", ramp_ns(*rise_s)),
        }
    }
}

/// A ramp time in ns to the ps, as a name shows it (0.1, not 0.10000000000000002).
fn ramp_ns(rise_s: f64) -> f64 {
    (rise_s * 1e12).round() / 1e3
}

/// Our cell under the comparison load at one point.
#[derive(Debug, Clone)]
pub struct OursParams {
    /// The cell, netlist, stimulus, models, temperature, timing and the
    /// largest step (the chain's parameters; its tracking fraction is unused).
    pub base: ChainParams,
    pub clock: Clock,
}

/// The kit cell of the same function at one point.
#[derive(Debug, Clone)]
pub struct KitParams {
    /// Our cell, whose stimulus file and function the kit cell gets.
    pub cell: String,
    pub kit: KitCell,
    pub netlist: PathBuf,
    pub inverter: KitCell,
    pub inverter_netlist: PathBuf,
    pub pins: PinMap,
    pub plan: Plan,
    /// Our truth table, [our output][vector] (stimulus::truth_table).
    pub table: Vec<Vec<bool>>,
    pub models: Models,
    pub temp_c: i32,
    pub timing: Timing,
    pub supply_v: f64,
    pub max_step_s: f64,
}

fn check_window(plan: &Plan, what: &str) -> Result<(usize, usize)> {
    let (w0, w1) = plan.window;
    if w0 < 1 || w1 > plan.cycles() || w1 <= w0 {
        bail!("{what}: the energy window {w0}..{w1} does not fit {} cycles", plan.cycles());
    }
    Ok((w0, w1))
}

/// The deck of our cell under the comparison load (netlist already copied
/// into the run folder).
pub fn ours_deck(o: &OursParams, netlist_copy: &Path) -> Result<Deck> {
    let p = &o.base;
    let t = &p.timing;
    o.clock.check(t)?;
    let plan = &p.plan;
    let n = plan.cycles();
    let (_, w1) = check_window(plan, &p.cell)?;
    let sfx = p.suffix.as_str();
    let mut c = Circuit { p, lines: vec![".option klu".to_string()], cells: 0 };
    for k in 0..4 {
        // the phase itself, which ideal signals and held 1s follow (no cell
        // on it), and the one of the copies on phase k but the DUT
        c.lines.push(o.clock.source(&format!("pc{k}"), &format!("pc{k}"), k, t));
        c.lines.push(o.clock.source(&format!("pcl{k}"), &format!("pcl{k}"), k, t));
        c.lines.push(format!("Bhq{k} hq{k} 0 V=v(pc{k})"));
    }
    // the DUT's own sources, the two that are counted
    c.lines.push(o.clock.source("pcdut", "pcdut", DUT_PHASE, t));
    c.lines.push(format!("Vpbdut vpbdut 0 DC {}", p.vpb_v));
    c.lines.push(format!("Vpb vpb 0 DC {}", p.vpb_v));
    let bits = |k: usize, j: usize| -> Vec<u8> { (0..n).map(|i| plan.bit(k, j, i)).collect() };
    let name = |k: usize, input: &str| format!("i{k}_{}", input.to_lowercase());
    // the driver: stage 1's data on phase 0, every input; the DUT: stage 2's
    // on phase 1, every input but the first
    let mut drv_src = Vec::new();
    for (j, input) in plan.inputs.iter().enumerate() {
        drv_src.push(c.source(&name(DRIVER_PHASE, input), DRIVER_PHASE - 1, false, &bits(DRIVER_PHASE, j)));
    }
    let mut dut_src = vec![String::new()];
    for (j, input) in plan.inputs.iter().enumerate().skip(1) {
        dut_src.push(c.source(&name(DUT_PHASE, input), DUT_PHASE - 1, false, &bits(DUT_PHASE, j)));
    }
    let split = |pin: &str| -> (String, &'static str) {
        let base = pin.strip_suffix(sfx).unwrap_or(pin);
        (base.to_string(), if base.len() != pin.len() { "_n" } else { "" })
    };
    let input_index = |base: &str| plan.inputs.iter().position(|i| i == base);
    c.instance("drv", &format!("pcl{DRIVER_PHASE}"), &|pin| {
        let (base, comp) = split(pin);
        match input_index(&base) {
            Some(j) => format!("{}{comp}", drv_src[j]),
            None => Circuit::node("drv", pin),
        }
    });
    for out in plan.outputs.iter().skip(1) {
        let (x, xn) = (Circuit::node("drv", out), Circuit::node("drv", &format!("{out}{sfx}")));
        c.held_copy(&format!("ldrv_{}", out.to_lowercase()), DUT_PHASE, &x, &xn);
    }
    let out0 = &plan.outputs[0];
    c.instance_on("dut", "pcdut", "vpbdut", &|pin| {
        let (base, comp) = split(pin);
        match input_index(&base) {
            Some(0) => Circuit::node("drv", &if comp.is_empty() { out0.clone() } else { format!("{out0}{sfx}") }),
            Some(j) => format!("{}{comp}", dut_src[j]),
            None => Circuit::node("dut", pin),
        }
    });
    for out in &plan.outputs {
        let (x, xn) = (Circuit::node("dut", out), Circuit::node("dut", &format!("{out}{sfx}")));
        for i in 0..FANOUT {
            c.held_copy(&format!("l_{}_{i}", out.to_lowercase()), LOAD_PHASE, &x, &xn);
        }
    }
    let mut lines = c.lines;
    if let Clock::Trapezoid { rise_s } = o.clock {
        let pts = ramp_points(t, rise_s, w1);
        let pwl: Vec<String> = pts.iter().enumerate().map(|(i, x)| format!("{x:e} {}", (i + 1) % 2)).collect();
        lines.push(format!("Vbrk brk 0 PWL(0 0 {})", pwl.join(" ")));
    }
    Ok(Deck {
        title: format!("energy bench: {} under the comparison load at {} {} C, {} clock", p.cell, p.models.corner, p.temp_c, o.clock.describe()),
        models: p.models.clone(),
        temp_c: p.temp_c as f64,
        includes: vec![netlist_copy.to_path_buf()],
        circuit: lines,
        tran_step_s: p.max_step_s / 2.0,
        // the run ends with the window
        tran_stop_s: t.trough(DUT_PHASE, w1) + STOP_AFTER_S,
        tran_max_step_s: p.max_step_s,
        meas: vec![],
        meas_optional: vec![],
        wrdata: ours_columns(p),
        control: vec![],
        expect: vec![],
        more_temps_c: vec![],
    })
}

/// The time points through each ramp of the DUT's phase in cycles 0..`cycles`
/// of a trapezoid of ramp time `r` (RAMP_POINT_STEP_S), in time order.
pub fn ramp_points(t: &Timing, r: f64, cycles: usize) -> Vec<f64> {
    // whole steps, a rounding error over one not counted as another
    let steps = |x: f64, step: f64| (x / step - 1e-6).ceil();
    let m = (steps(r, RAMP_POINT_STEP_S) as usize).clamp(1, RAMP_POINTS_MAX);
    let step = r / m as f64;
    let (before, after) = (steps(RAMP_POINTS_BEFORE_S, step) as i64, steps(RAMP_POINTS_AFTER_S, step) as i64);
    let mut v = Vec::new();
    for n in 0..cycles {
        for centre in [t.rise(DUT_PHASE, n), t.end_of_hold(DUT_PHASE, n)] {
            let start = centre - r / 2.0;
            v.extend((-before..m as i64 + after).map(|j| start + (j as f64 + 0.5) * step));
        }
    }
    v
}

/// The vectors our run writes: each DUT output's true rail and complement,
/// then the voltage and current of the DUT's PC source and of its VPB source.
fn ours_columns(p: &ChainParams) -> Vec<String> {
    let mut v = Vec::new();
    for out in &p.plan.outputs {
        v.push(format!("v({})", Circuit::node("dut", out)));
        v.push(format!("v({})", Circuit::node("dut", &format!("{out}{}", p.suffix))));
    }
    v.extend(["v(pcdut)", "i(Vpcdut)", "v(vpbdut)", "i(Vpbdut)"].map(String::from));
    v
}

/// The energy a source delivered over [a, b] (J): the integral of -v x i
/// (ngspice's current flows into the + terminal), each step between time
/// points taken as its mean voltage times the charge that ngspice's
/// trapezoidal integration moved in it (the mean of its two currents). The
/// trapezoidal rule's currents at the time points swing about their true
/// value after a corner of a source (a trapezoid's ramp), the charge of a
/// step does not: on the 0.1 ns trapezoid the mean of the products of the
/// time points' v and i came out 2.7 % over a run at 2 ps, this 0.13 %
/// (docs/energy.md, "The energy bench"). The ends are interpolated.
pub fn source_energy(w: &Wave, cv: usize, ci: usize, a: f64, b: f64) -> Result<f64> {
    let ts = &w.columns[0];
    if ts.is_empty() || a < ts[0] || b > ts[ts.len() - 1] || a >= b {
        bail!("the energy over [{a:e}, {b:e}] is outside the run");
    }
    let mut pts = vec![(a, w.at(cv, a)?, w.at(ci, a)?)];
    for i in ts.partition_point(|&t| t <= a)..ts.partition_point(|&t| t < b) {
        pts.push((ts[i], w.columns[cv][i], w.columns[ci][i]));
    }
    pts.push((b, w.at(cv, b)?, w.at(ci, b)?));
    Ok(-pts.windows(2).map(|s| (s[1].0 - s[0].0) * (s[0].1 + s[1].1) / 2.0 * (s[0].2 + s[1].2) / 2.0).sum::<f64>())
}

/// A vector as its inputs' values, e.g. "A=1 B=0".
fn vector_text(inputs: &[String], v: Vector) -> String {
    inputs.iter().enumerate().map(|(j, x)| format!("{x}={}", v >> j & 1)).collect::<Vec<_>>().join(" ")
}

/// Our DUT's outputs read at each crest of phase 2, `reads[output][cycle]`,
/// against the spec's function of its vector in that cycle: an error naming
/// the number of wrong reads and the first, never a figure.
pub fn check_ours_function(p: &ChainParams, reads: &[Vec<Rails>], dir: &Path) -> Result<()> {
    let a = p.timing.amplitude_v;
    let mut misses = Vec::new();
    let cycles = reads.first().map_or(0, |r| r.len());
    for n in 0..cycles {
        let v = p.plan.vectors[DUT_PHASE][n];
        for (o, out) in p.plan.outputs.iter().enumerate() {
            let r = reads[o][n];
            let want = p.table[o][v as usize];
            let got = check::classify(r.x, r.x_n, a);
            if got != if want { Logic::One } else { Logic::Zero } {
                misses.push(format!(
                    "cycle {n}: {out} = {} at {}, read {got} ({out} {:.3} V, {out}{} {:.3} V)",
                    u8::from(want),
                    vector_text(&p.plan.inputs, v),
                    r.x,
                    p.suffix,
                    r.x_n
                ));
            }
        }
    }
    if let Some(m) = misses.first() {
        bail!(
            "{}: the DUT's outputs differ from the spec's function of {} in {} of {} reads at the crests of phase {DUT_PHASE}; the first: {m}",
            dir.display(),
            p.cell,
            misses.len(),
            cycles * p.plan.outputs.len()
        );
    }
    Ok(())
}

/// Our figures of one run at one temperature.
fn fold_ours(o: &OursParams, w: &Wave, dir: &Path) -> Result<Measured> {
    let p = &o.base;
    let t = &p.timing;
    let (w0, w1) = check_window(&p.plan, &p.cell)?;
    let cols = ours_columns(p);
    let col = |name: &str| -> Result<usize> { cols.iter().position(|c| c == name).map(|i| i + 1).with_context(|| format!("no column {name}")) };
    let mut reads = Vec::new();
    for out in &p.plan.outputs {
        let (cx, cxn) = (col(&format!("v({})", Circuit::node("dut", out)))?, col(&format!("v({})", Circuit::node("dut", &format!("{out}{}", p.suffix))))?);
        let mut r = Vec::new();
        for n in 0..w1 {
            let tc = t.crest(DUT_PHASE, n);
            let at = |c: usize| w.at(c, tc).with_context(|| format!("{}: {out} at the crest of cycle {n}", dir.display()));
            r.push(Rails { x: at(cx)?, x_n: at(cxn)? });
        }
        reads.push(r);
    }
    check_ours_function(p, &reads, dir)?;
    let (from, to) = (t.trough(DUT_PHASE, w0), t.trough(DUT_PHASE, w1));
    let integ = |v: &str, i: &str| -> Result<f64> { source_energy(w, col(v)?, col(i)?, from, to).with_context(|| format!("{}: {i}", dir.display())) };
    Ok(Measured {
        cell: p.cell.clone(),
        side: Side::Ours(o.clock),
        point: Point { corner: p.models.corner.clone(), temp_c: p.temp_c },
        parts_j: vec![("pc", integ("v(pcdut)", "i(Vpcdut)")?), ("vpb", integ("v(vpbdut)", "i(Vpbdut)")?)],
        cycles: w1 - w0,
        dir: dir.to_path_buf(),
    })
}

/// Node of a kit instance's pin.
fn kit_node(tag: &str, pin: &str) -> String {
    format!("{tag}_{}", pin.to_lowercase())
}

/// An instance line of a kit cell: VPWR and VPB on `supply`, VGND and VNB on
/// ground, every signal pin on `signal(pin)`.
fn kit_instance(tag: &str, cell: &KitCell, supply: &str, signal: &dyn Fn(&str) -> String) -> String {
    let conns: Vec<String> = cell
        .ports
        .iter()
        .map(|port| {
            if SUPPLY_PINS.contains(&port.as_str()) {
                supply.to_string()
            } else if GROUND_PINS.contains(&port.as_str()) {
                "0".to_string()
            } else {
                signal(port)
            }
        })
        .collect();
    format!("X{tag} {} {}", conns.join(" "), cell.name)
}

/// The deck of the kit cell (both netlists already copied into the run folder).
pub fn kit_deck(k: &KitParams, netlist_copy: &Path, inverter_copy: &Path) -> Result<Deck> {
    let t = &k.timing;
    let plan = &k.plan;
    let (_, w1) = check_window(plan, &k.cell)?;
    let v = k.supply_v;
    let inv_in = k.inverter.inputs.first().with_context(|| format!("{}: no input", k.inverter.name))?;
    if k.inverter.inputs.len() != 1 || k.inverter.outputs.len() != 1 {
        bail!("{}: not an inverter (inputs {:?}, outputs {:?})", k.inverter.name, k.inverter.inputs, k.inverter.outputs);
    }
    if k.pins.inputs.len() != plan.inputs.len() || k.pins.outputs.len() != plan.outputs.len() {
        bail!("{}: the pin map {:?} does not cover {}'s pins", k.kit.name, k.pins, k.cell);
    }
    let mut lines = vec![".option klu".to_string()];
    // the DUT's supply, the one that is counted, and the load copies'
    lines.push(format!("Vdd vdd 0 DC {v}"));
    lines.push(format!("Vddl vddl 0 DC {v}"));
    for (j, (_, kpin)) in k.pins.inputs.iter().enumerate() {
        let pin = kpin.to_lowercase();
        // the complement of the bit, changing in KIT_EDGE_S from phase 2's 50 %
        // rising crossing of each cycle; the inverter gives the bit
        let level = |n: usize| v * f64::from(1 - plan.bit(DUT_PHASE, j, n));
        let mut pwl = vec![format!("0 {}", level(0))];
        for n in 1..w1 {
            if plan.bit(DUT_PHASE, j, n) != plan.bit(DUT_PHASE, j, n - 1) {
                let t0 = t.rise(DUT_PHASE, n);
                pwl.push(format!("{t0:.9e} {}", level(n - 1)));
                pwl.push(format!("{:.9e} {}", t0 + KIT_EDGE_S, level(n)));
            }
        }
        lines.push(format!("Vin_{pin} in_{pin} 0 PWL({})", pwl.join(" ")));
        lines.push(format!("Vddi_{pin} vddi_{pin} 0 DC {v}"));
        let (inp, dut_in) = (format!("in_{pin}"), kit_node("dut", kpin));
        lines.push(kit_instance(&format!("inv_{pin}"), &k.inverter, &format!("vddi_{pin}"), &|p| if p == inv_in { inp.clone() } else { dut_in.clone() }));
    }
    lines.push(kit_instance("dut", &k.kit, "vdd", &|p| kit_node("dut", p)));
    let first = &k.pins.inputs[0].1;
    for (_, kout) in &k.pins.outputs {
        for i in 0..FANOUT {
            let tag = format!("l_{}_{i}", kout.to_lowercase());
            let x = kit_node("dut", kout);
            lines.push(kit_instance(&tag, &k.kit, "vddl", &|p| {
                if p == first {
                    return x.clone();
                }
                match k.pins.inputs.iter().position(|(_, kp)| kp == p) {
                    Some(j) if plan.held >> j & 1 == 1 => "vddl".to_string(),
                    Some(_) => "0".to_string(),
                    None => kit_node(&tag, p),
                }
            }));
        }
    }
    // time points through each cycle's switching (KIT_POINT_STEP_S)
    let mut brk = vec!["0 0".to_string()];
    let changes = (1..w1).filter(|&n| (0..plan.inputs.len()).any(|j| plan.bit(DUT_PHASE, j, n) != plan.bit(DUT_PHASE, j, n - 1)));
    let per = ((KIT_POINTS_BEFORE_S + KIT_POINTS_AFTER_S) / KIT_POINT_STEP_S).round() as usize;
    for n in changes {
        let from = t.rise(DUT_PHASE, n) - KIT_POINTS_BEFORE_S + KIT_POINT_STEP_S / 2.0;
        for j in 0..per {
            brk.push(format!("{:e} {}", from + j as f64 * KIT_POINT_STEP_S, (brk.len() + 1) % 2));
        }
    }
    lines.push(format!("Vbrk brk 0 PWL({})", brk.join(" ")));
    Ok(Deck {
        title: format!("energy bench: the kit's {} beside {} at {} {} C", k.kit.name, k.cell, k.models.corner, k.temp_c),
        models: k.models.clone(),
        temp_c: k.temp_c as f64,
        includes: vec![netlist_copy.to_path_buf(), inverter_copy.to_path_buf()],
        circuit: lines,
        tran_step_s: k.max_step_s / 2.0,
        tran_stop_s: t.trough(DUT_PHASE, w1) + STOP_AFTER_S,
        tran_max_step_s: k.max_step_s,
        meas: vec![],
        meas_optional: vec![],
        wrdata: kit_columns(k),
        control: vec![],
        expect: vec![],
        more_temps_c: vec![],
    })
}

/// The vectors the kit's run writes: each DUT output (in our outputs'
/// order), then the voltage and current of its supply.
fn kit_columns(k: &KitParams) -> Vec<String> {
    let mut v: Vec<String> = k.pins.outputs.iter().map(|(_, kout)| format!("v({})", kit_node("dut", kout))).collect();
    v.extend(["v(vdd)", "i(Vdd)"].map(String::from));
    v
}

/// The kit cell's outputs read 1 ns before each cycle's end,
/// `reads[our output][cycle]` (V), against the function: an error naming the
/// number of wrong reads and the first, never a figure.
pub fn check_kit_levels(k: &KitParams, reads: &[Vec<f64>], dir: &Path) -> Result<()> {
    let (hi, lo) = (KIT_HIGH_FRAC * k.supply_v, KIT_LOW_FRAC * k.supply_v);
    let mut misses = Vec::new();
    let cycles = reads.first().map_or(0, |r| r.len());
    for n in 0..cycles {
        let v = k.plan.vectors[DUT_PHASE][n];
        for (o, (ours, kout)) in k.pins.outputs.iter().enumerate() {
            let want = k.table[o][v as usize];
            let got = reads[o][n];
            if (want && got <= hi) || (!want && got >= lo) {
                misses.push(format!(
                    "cycle {n}: {kout} (our {ours}) = {} at {}, read {got:.3} V (a 1 above {hi:.3} V, a 0 below {lo:.3} V)",
                    u8::from(want),
                    vector_text(&k.plan.inputs, v)
                ));
            }
        }
    }
    if let Some(m) = misses.first() {
        bail!(
            "{}: the kit's {} differs from the function of {} in {} of {} reads; the first: {m}",
            dir.display(),
            k.kit.name,
            k.cell,
            misses.len(),
            cycles * k.pins.outputs.len()
        );
    }
    Ok(())
}

/// The kit's figures of one run at one temperature.
fn fold_kit(k: &KitParams, w: &Wave, dir: &Path) -> Result<Measured> {
    let t = &k.timing;
    let (w0, w1) = check_window(&k.plan, &k.cell)?;
    let cols = kit_columns(k);
    let mut reads = Vec::new();
    for o in 0..k.pins.outputs.len() {
        let mut r = Vec::new();
        for n in 0..w1 {
            let at = t.trough(DUT_PHASE, n + 1) - KIT_READ_BEFORE_S;
            r.push(w.at(o + 1, at).with_context(|| format!("{}: {} in cycle {n}", dir.display(), cols[o]))?);
        }
        reads.push(r);
    }
    check_kit_levels(k, &reads, dir)?;
    let c = cols.len();
    let e = source_energy(w, c - 1, c, t.trough(DUT_PHASE, w0), t.trough(DUT_PHASE, w1)).with_context(|| format!("{}: i(Vdd)", dir.display()))?;
    Ok(Measured {
        cell: k.cell.clone(),
        side: Side::Kit(k.kit.name.clone()),
        point: Point { corner: k.models.corner.clone(), temp_c: k.temp_c },
        parts_j: vec![("supply", e)],
        cycles: w1 - w0,
        dir: dir.to_path_buf(),
    })
}

/// Whose energy a figure is.
#[derive(Debug, Clone, PartialEq)]
pub enum Side {
    /// Our cell under the comparison load, on this clock.
    Ours(Clock),
    /// The kit cell of this name.
    Kit(String),
}

/// One measured figure.
#[derive(Debug, Clone)]
pub struct Measured {
    pub cell: String,
    pub side: Side,
    pub point: Point,
    /// What each counted source delivered over the window (J): ours the
    /// DUT's PC source ("pc") and VPB source ("vpb"), the kit's its supply.
    pub parts_j: Vec<(&'static str, f64)>,
    /// Cycles in the window.
    pub cycles: usize,
    pub dir: PathBuf,
}

impl Measured {
    /// The energy per cycle (J).
    pub fn per_cycle_j(&self) -> f64 {
        self.parts_j.iter().map(|p| p.1).sum::<f64>() / self.cycles as f64
    }
    /// One line for the command's output.
    pub fn describe(&self) -> String {
        let parts: Vec<String> = self.parts_j.iter().map(|(n, e)| format!("{n} {:.4}", e * 1e15 / self.cycles as f64)).collect();
        let who = match &self.side {
            Side::Ours(c) => format!("{} FO4, {} clock", self.cell, c.describe()),
            Side::Kit(k) => format!("the kit's {k} beside {}", self.cell),
        };
        format!("{who} at {} {} C: {:.4} fJ/cycle ({} fJ/cycle; {} cycles)", self.point.corner, self.point.temp_c, self.per_cycle_j() * 1e15, parts.join(", "), self.cycles)
    }
}

/// One ngspice run: a circuit at one corner, at one or more temperatures
/// (the transient repeated at each, the models loaded once).
#[derive(Debug, Clone)]
pub enum Run {
    Ours(Vec<OursParams>),
    Kit(Vec<KitParams>),
}

impl Run {
    fn temps(&self) -> Vec<i32> {
        match self {
            Run::Ours(v) => v.iter().map(|o| o.base.temp_c).collect(),
            Run::Kit(v) => v.iter().map(|k| k.temp_c).collect(),
        }
    }
    fn corner(&self) -> &str {
        match self {
            Run::Ours(v) => &v[0].base.models.corner,
            Run::Kit(v) => &v[0].models.corner,
        }
    }
    /// e.g. "<cell> FO4, sine clock at tt -40, 27, 125 C".
    pub fn describe(&self) -> String {
        let who = match self {
            Run::Ours(v) => format!("{} FO4, {} clock", v[0].base.cell, v[0].clock.describe()),
            Run::Kit(v) => format!("the kit's {} beside {}", v[0].kit.name, v[0].cell),
        };
        let temps: Vec<String> = self.temps().iter().map(|t| t.to_string()).collect();
        format!("{who} at {} {} C", self.corner(), temps.join(", "))
    }
    /// Its run folder's name under build/runs/energy.
    fn folder(&self) -> String {
        let who = match self {
            Run::Ours(v) => format!("{}_fo4-{}", v[0].base.cell, v[0].clock.tag()),
            Run::Kit(v) => format!("{}_kit-{}", v[0].cell, v[0].kit.name),
        };
        let temps: Vec<String> = self.temps().iter().map(|&t| crate::paths::temp_tag(t)).collect();
        format!("{who}_{}_{}", self.corner(), temps.join("-"))
    }
    /// Runs it in `dir`: one figure per temperature, in order.
    fn run(&self, dir: &Path) -> Result<Vec<Measured>> {
        let temps = self.temps();
        if temps.is_empty() {
            bail!("a run without a temperature");
        }
        let mut d = match self {
            Run::Ours(v) => {
                let net = chain::prepare_netlist(&v[0].base.netlist, &v[0].base.cell, &v[0].base.ports, dir)?;
                ours_deck(&v[0], &net)?
            }
            Run::Kit(v) => {
                let k = &v[0];
                let net = chain::prepare_netlist(&k.netlist, &k.kit.name, &k.kit.ports, dir)?;
                let inv = chain::prepare_netlist(&k.inverter_netlist, &k.inverter.name, &k.inverter.ports, dir)?;
                kit_deck(k, &net, &inv)?
            }
        };
        d.more_temps_c = temps[1..].iter().map(|&t| t as f64).collect();
        let o = ngspice::run(dir, &d)?;
        let w0 = o.wave.as_ref().with_context(|| format!("{}: the run wrote no waveforms", dir.display()))?;
        let waves: Vec<&Wave> = std::iter::once(w0).chain(o.more_waves.iter()).collect();
        if waves.len() != temps.len() {
            bail!("{}: {} waveform files for {} temperatures", dir.display(), waves.len(), temps.len());
        }
        for (w, t) in waves.iter().zip(&temps) {
            let end = w.columns[0].last().copied().unwrap_or(0.0);
            if end < d.tran_stop_s * (1.0 - 1e-9) {
                let log = std::fs::read_to_string(dir.join("ngspice.out")).unwrap_or_default();
                let why: Vec<&str> = log.lines().filter(|l| l.contains("rror") || l.contains("too small")).take(3).collect();
                bail!(
                    "{}: the run at {t} C stopped at {end:.6e} s of {:.6e} s ({})",
                    dir.display(),
                    d.tran_stop_s,
                    if why.is_empty() { "ngspice printed no error".to_string() } else { why.join(" | ") }
                );
            }
        }
        match self {
            Run::Ours(v) => v.iter().zip(waves).map(|(p, w)| fold_ours(p, w, dir)).collect(),
            Run::Kit(v) => v.iter().zip(waves).map(|(k, w)| fold_kit(k, w, dir)).collect(),
        }
    }
}

/// Runs each in a folder of its own, build/runs/energy/<name>, two at a
/// time, with a progress line per run. One result per run, in order, each
/// error naming its run.
pub fn run_all(runs: &[Run]) -> Vec<Result<Vec<Measured>>> {
    super::two_at_a_time(runs.len(), |i| {
        let r = &runs[i];
        println!("sim: energy {} ({} of {} runs)", r.describe(), i + 1, runs.len());
        crate::paths::run_dir("energy", &r.folder())
            .map_err(anyhow::Error::from)
            .and_then(|dir| r.run(&dir))
            .map_err(|e| anyhow::anyhow!("{}: {e:#}", r.describe()))
    })
}

/// Every energy figure of one cell.
#[derive(Debug, Clone)]
pub struct CellEnergy {
    pub cell: String,
    /// Ours under the comparison load on the sine, at each point asked for, in its order.
    pub fo4: Vec<Measured>,
    /// The kit cell of the same function (spec [energy].kit_same_function),
    /// none when the spec names none for the cell.
    pub kit_cell: Option<String>,
    /// Its figures at the same points.
    pub kit: Vec<Measured>,
    /// The comparison point, where the ramp sweep runs.
    pub comparison_point: Point,
    /// Ours on the trapezoid at the comparison point: (ramp time in ns as the
    /// spec writes it, figure), in the sweep's order.
    pub ramp: Vec<(f64, Measured)>,
    /// The CPU seconds (user + system) of the ngspice runs, and how many
    /// there were; None where /proc cannot tell.
    pub cpu_s: Option<f64>,
    pub runs: usize,
}

impl CellEnergy {
    /// Our sine FO4 figure at a point.
    pub fn fo4_at(&self, p: &Point) -> Option<&Measured> {
        self.fo4.iter().find(|m| m.point == *p)
    }
    /// The kit cell's figure at a point.
    pub fn kit_at(&self, p: &Point) -> Option<&Measured> {
        self.kit.iter().find(|m| m.point == *p)
    }
}

/// The largest step on `clock`: `max_step_s`, on a trapezoid no longer than
/// its ramp time.
pub fn max_step(clock: Clock, max_step_s: f64) -> f64 {
    match clock {
        Clock::Sine => max_step_s,
        Clock::Trapezoid { rise_s } => max_step_s.min(rise_s),
    }
}

/// Our cell under the comparison load at `p` on `clock`, with the largest
/// step `max_step(clock, max_step_s)`.
pub fn ours_params(dut: &super::Dut, p: &Point, clock: Clock, max_step_s: f64) -> Result<OursParams> {
    let mut base = super::chain_params(dut, p)?;
    base.max_step_s = max_step(clock, max_step_s);
    clock.check(&base.timing)?;
    Ok(OursParams { base, clock })
}

/// The kit cell `kit_cell` beside our `cell` at `p` (its extraction and the
/// inverter's made when missing).
pub fn kit_params(cell: &crate::spec::CellEntry, kit_cell: &str, p: &Point, max_step_s: f64) -> Result<KitParams> {
    let spec = crate::spec::Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let kc = KitCell::read(&kit, kit_cell)?;
    let inv = KitCell::read(&kit, crate::kit::cell::KIT_INVERTER)?;
    let pins = crate::kit::cell::pin_map(cell, &kc)?;
    let style = spec.rc_style(&p.corner)?;
    let mut nets = Vec::new();
    for name in [kit_cell, crate::kit::cell::KIT_INVERTER] {
        let net = super::ensure_kit_pex(name, &p.corner)?;
        let text = std::fs::read_to_string(&net).with_context(|| format!("{}: cannot read the kit cell's extraction", net.display()))?;
        crate::flow::magic::check_netlist_style(&net, &text, name, &p.corner, style)?;
        nets.push(net);
    }
    let settle = spec.energy.settle_cycles as usize;
    Ok(KitParams {
        cell: cell.name.clone(),
        kit: kc,
        netlist: nets[0].clone(),
        inverter: inv,
        inverter_netlist: nets[1].clone(),
        pins,
        plan: super::stimulus::read_plan(&super::stimulus::plan_file(&cell.name), cell, settle)?,
        table: super::stimulus::truth_table(cell)?,
        models: Models::of_kit(&kit, &p.corner)?,
        temp_c: p.temp_c,
        timing: Timing::of_spec(&spec),
        supply_v: spec.energy.kit_supply_v,
        max_step_s,
    })
}

/// CPU seconds (user + system) of this process's children that have ended
/// (the ngspice runs), from /proc/self/stat in Linux's clock ticks of 1/100 s.
fn children_cpu_s() -> Option<f64> {
    let s = std::fs::read_to_string("/proc/self/stat").ok()?;
    let f: Vec<&str> = s.rsplit_once(')')?.1.split_whitespace().collect();
    // after the command: state is field 3; cutime and cstime are fields 16 and 17
    Some((f.get(13)?.parse::<f64>().ok()? + f.get(14)?.parse::<f64>().ok()?) / 100.0)
}

/// The points grouped by corner (each group one ngspice run), in the
/// points' order.
fn by_corner(points: &[Point]) -> Vec<Vec<Point>> {
    let mut groups: Vec<Vec<Point>> = Vec::new();
    for p in points {
        match groups.iter_mut().find(|g| g[0].corner == p.corner) {
            Some(g) => g.push(p.clone()),
            None => groups.push(vec![p.clone()]),
        }
    }
    groups
}

/// Every energy figure of `cell`: ours on the sine and the kit cell's at
/// each of `points` (a corner's temperatures in one run), and ours on the
/// trapezoid of each ramp time of `ramps_ns` (spec
/// [energy].rise_time_sweep_ns) at the comparison point; largest step
/// `max_step_s` (MAX_STEP_S but for a study of the step). The extractions
/// are made when missing or stale. Any run that fails is an error naming
/// it, after the others have run.
pub fn measure_cell(cell: &crate::spec::CellEntry, points: &[Point], ramps_ns: &[f64], max_step_s: f64) -> Result<CellEnergy> {
    let spec = crate::spec::Spec::load()?;
    let name = &cell.name;
    let cp = spec.comparison_point();
    for c in points.iter().chain([&cp]).map(|p| p.corner.as_str()).collect::<std::collections::BTreeSet<_>>() {
        super::ensure_pex(name, c)?;
    }
    let dut = super::Dut::cell(&spec, name)?;
    let kit_cell = spec.energy.kit_same_function.get(name).cloned();
    let mut runs = Vec::new();
    for g in by_corner(points) {
        runs.push(Run::Ours(g.iter().map(|p| ours_params(&dut, p, Clock::Sine, max_step_s)).collect::<Result<_>>()?));
    }
    for r in ramps_ns {
        runs.push(Run::Ours(vec![ours_params(&dut, &cp, Clock::Trapezoid { rise_s: r * 1e-9 }, max_step_s)?]));
    }
    if let Some(k) = &kit_cell {
        for g in by_corner(points) {
            runs.push(Run::Kit(g.iter().map(|p| kit_params(cell, k, p, max_step_s)).collect::<Result<_>>()?));
        }
    }
    let cpu0 = children_cpu_s();
    let results = run_all(&runs);
    let cpu_s = children_cpu_s().zip(cpu0).map(|(b, a)| b - a);
    let errs: Vec<String> = results.iter().filter_map(|r| r.as_ref().err()).map(|e| format!("{e:#}")).collect();
    if !errs.is_empty() {
        bail!("the energy bench of {name}: {} of {} runs failed:\n{}", errs.len(), runs.len(), errs.join("\n"));
    }
    let all: Vec<Measured> = results.into_iter().flat_map(|r| r.expect("no error")).collect();
    let mut e = CellEnergy { cell: name.clone(), fo4: vec![], kit_cell, kit: vec![], comparison_point: cp, ramp: vec![], cpu_s, runs: runs.len() };
    for m in all {
        match m.side.clone() {
            Side::Ours(Clock::Sine) => e.fo4.push(m),
            Side::Ours(Clock::Trapezoid { rise_s }) => {
                let r = ramps_ns.iter().copied().find(|r| (r * 1e-9 - rise_s).abs() < 1e-15).context("a ramp not asked for")?;
                e.ramp.push((r, m));
            }
            Side::Kit(_) => e.kit.push(m),
        }
    }
    // in the points' order
    e.fo4.sort_by_key(|m| points.iter().position(|p| *p == m.point));
    e.kit.sort_by_key(|m| points.iter().position(|p| *p == m.point));
    Ok(e)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::stimulus;

    fn ours(cell: &str, clock: Clock) -> OursParams {
        let mut base = chain::tests::params(cell);
        base.max_step_s = MAX_STEP_S;
        OursParams { base, clock }
    }

    #[test]
    fn the_fanout_is_the_spec_s_and_the_dut_is_the_middle_stage() {
        let spec = crate::spec::Spec::load().unwrap();
        assert!(spec.energy.comparison_load.contains(&format!("fanout of {FANOUT} copies")), "{}", spec.energy.comparison_load);
        assert_eq!((DRIVER_PHASE + 1, DUT_PHASE + 1), (DUT_PHASE, LOAD_PHASE));
    }

    /// The numbers inside `NAME(...)` of the line that starts with `start`.
    fn args(text: &str, start: &str, name: &str) -> Vec<f64> {
        let l = text.lines().find(|l| l.starts_with(start)).unwrap_or_else(|| panic!("no line {start}"));
        let inner = l.split_once(&format!("{name}(")).unwrap_or_else(|| panic!("{l}")).1.trim_end_matches(')');
        inner.split_whitespace().map(|x| x.parse().unwrap()).collect()
    }

    #[test]
    fn buffer_deck_has_the_driver_the_dut_on_its_own_sources_and_four_copies() {
        let p = ours("rs_ecrl_buf_1", Clock::Sine);
        let d = ours_deck(&p, Path::new("/run/c.spice")).unwrap();
        let text = d.render().unwrap();
        // the driver on an uncounted phase-1 source, fed by stage 1's data on phase 0
        assert!(text.contains("Xdrv i1_a i1_a_n drv_x drv_x_n pcl1 vpb 0 rs_ecrl_buf_1"), "{text}");
        assert!(text.contains("B_i1_a i1_a 0 V=v(b_i1_a)*v(pc0)"));
        // the DUT: the driver's pair in, its own PC and VPB sources
        assert!(text.contains("Xdut drv_x drv_x_n dut_x dut_x_n pcdut vpbdut 0 rs_ecrl_buf_1"));
        assert!(text.contains("Vpcdut pcdut 0 SIN(0.9 0.9 13560000 0 0 -270)"));
        assert!(text.contains("Vpbdut vpbdut 0 DC 1.8") && text.contains("Vpb vpb 0 DC 1.8"));
        for i in 0..FANOUT {
            assert!(text.contains(&format!("Xl_x_{i} dut_x dut_x_n l_x_{i}_x l_x_{i}_x_n pcl3 vpb 0 rs_ecrl_buf_1")), "{i}");
        }
        // one driver, one DUT, four copies: nothing else
        assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), 2 + FANOUT);
        // only the DUT's sources are counted: the rails and their v and i written
        assert_eq!(d.wrdata, ["v(dut_x)", "v(dut_x_n)", "v(pcdut)", "i(Vpcdut)", "v(vpbdut)", "i(Vpbdut)"]);
        // the run ends with the window (cycles 2..10: phase 2's trough after cycle 9)
        let t = p.base.timing;
        assert!((d.tran_stop_s - (10.0 * t.period_s + t.period_s / 2.0) - STOP_AFTER_S).abs() < 1e-15);
        assert!(text.contains(".lib /k/sky130.lib.spice ss") && text.contains(".temp -40"));
        // the driver's data switch at phase 0's troughs, with stage 1's bits
        let pwl = args(&text, "Vb_i1_a ", "PWL");
        assert_eq!(pwl[1], f64::from(p.base.plan.bit(1, 0, 0)));
        for pair in pwl.chunks(2).skip(1) {
            assert!((0..p.base.plan.cycles()).any(|n| (pair[0] - t.trough(0, n)).abs() < 2e-12), "switch at {:e}", pair[0]);
        }
    }

    #[test]
    fn trapezoid_phases_have_the_ramp_centred_on_each_50_percent_crossing() {
        let r = 0.3e-9;
        let p = ours("rs_ecrl_buf_1", Clock::Trapezoid { rise_s: r });
        let text = ours_deck(&p, Path::new("/run/c.spice")).unwrap().render().unwrap();
        let t = p.base.timing;
        let per = t.period_s;
        for (start, k) in [("Vpc0 ", 0), ("Vpc1 ", 1), ("Vpcl2 ", 2), ("Vpc3 ", 3), ("Vpcdut ", 2)] {
            let a = args(&text, start, "PULSE");
            assert_eq!(a.len(), 7, "{start}");
            let (v1, v2, td, tr, tf, pw, period) = (a[0], a[1], a[2], a[3], a[4], a[5], a[6]);
            assert_eq!((v1, v2), (0.0, 1.8), "{start}");
            let close = |x: f64, y: f64| (x - y).abs() < 1e-15;
            // PULSE(0 A T/4 + kT/4 - r/2, r, r, T/2 - r, T)
            assert!(close(td, per / 4.0 + k as f64 * per / 4.0 - r / 2.0), "{start}: td {td:e}");
            assert!(close(tr, r) && close(tf, r) && close(pw, per / 2.0 - r) && close(period, per), "{start}: {a:?}");
            // its 50 % crossings, troughs and crests are the sine's
            assert!(close(td + tr / 2.0, t.rise(k, 0)) && close(td + tr + pw + tf / 2.0, t.end_of_hold(k, 0)), "{start}");
            assert!(td + tr <= t.crest(k, 0) && t.crest(k, 0) <= td + tr + pw, "{start}");
        }
        // the ideal signals follow their phase (the trapezoid)
        assert!(text.contains("B_i1_a_n i1_a_n 0 V=(1-v(b_i1_a))*v(pc0)"));
        // time points through phase 2's ramps: every r / 30 = 10 ps, half a
        // step off each corner, from 0.1 ns before each ramp to 2 ns after it
        let brk = args(&text, "Vbrk ", "PWL");
        let pts: Vec<f64> = brk.chunks(2).skip(1).map(|p| p[0]).collect();
        assert_eq!(pts, ramp_points(&t, r, p.base.plan.window.1));
        assert_eq!(pts.len(), 2 * p.base.plan.window.1 * (10 + 30 + 200));
        assert!(pts.windows(2).all(|w| w[1] > w[0]));
        for n in 0..p.base.plan.window.1 {
            for c in [t.rise(2, n), t.end_of_hold(2, n)] {
                let near: Vec<f64> = pts.iter().copied().filter(|x| (x - c).abs() < 3e-9).collect();
                assert_eq!(near.len(), 240, "cycle {n}");
                assert!((near[0] - (c - r / 2.0 - 0.1e-9 + 5e-12)).abs() < 1e-15 && (near[239] - (c + r / 2.0 + 2e-9 - 5e-12)).abs() < 1e-15);
                for x in &near {
                    assert!((x - (c - r / 2.0)).abs() > 4.9e-12 && (x - (c + r / 2.0)).abs() > 4.9e-12, "{x:e}");
                }
            }
        }
        // a long ramp takes 100 steps over it
        let long = ramp_points(&t, 18.4e-9, 1);
        assert!((long[1] - long[0] - 0.184e-9).abs() < 1e-15 && long.len() == 2 * (1 + 100 + 11));
        // the sine has none
        assert!(!ours_deck(&ours("rs_ecrl_buf_1", Clock::Sine), Path::new("/x")).unwrap().render().unwrap().contains("Vbrk"));
        // a ramp that does not fit half the period is refused by name
        for bad in [0.0, -1e-9, t.period_s / 2.0] {
            let e = format!("{:#}", ours_deck(&ours("rs_ecrl_buf_1", Clock::Trapezoid { rise_s: bad }), Path::new("/x")).unwrap_err());
            assert!(e.contains("rise_time_sweep_ns"), "{e}");
        }
    }

    #[test]
    fn adder_deck_loads_the_driver_s_carry_and_every_dut_output() {
        let p = ours("rs_ecrl_fa_1", Clock::Trapezoid { rise_s: 1e-9 });
        let text = ours_deck(&p, Path::new("/run/c.spice")).unwrap().render().unwrap();
        // every input of the driver from stage 1's data on phase 0
        assert!(text.contains("Xdrv i1_a i1_a_n i1_b i1_b_n i1_ci i1_ci_n drv_s drv_s_n drv_co drv_co_n pcl1 vpb 0 rs_ecrl_fa_1"), "{text}");
        // its CO drives a held copy (B=0, CI=1: CI's true rail follows phase 1) on phase 2
        assert!(text.contains("Xldrv_co drv_co drv_co_n 0 hq1 hq1 0 ldrv_co_s ldrv_co_s_n ldrv_co_co ldrv_co_co_n pcl2 vpb 0 rs_ecrl_fa_1"), "{text}");
        // the DUT: A from the driver's S, B and CI stage 2's data on phase 1
        assert!(text.contains("Xdut drv_s drv_s_n i2_b i2_b_n i2_ci i2_ci_n dut_s dut_s_n dut_co dut_co_n pcdut vpbdut 0 rs_ecrl_fa_1"));
        assert!(text.contains("B_i2_ci i2_ci 0 V=v(b_i2_ci)*v(pc1)") && !text.contains("i2_a "));
        for o in ["s", "co"] {
            for i in 0..FANOUT {
                assert!(text.contains(&format!("Xl_{o}_{i} dut_{o} dut_{o}_n 0 hq2 hq2 0 l_{o}_{i}_s l_{o}_{i}_s_n l_{o}_{i}_co l_{o}_{i}_co_n pcl3 vpb 0 rs_ecrl_fa_1")), "{o} {i}");
            }
        }
        // driver, its carry's copy, the DUT, 8 copies
        assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), 3 + 2 * FANOUT);
        // one power-clock source per phase for the references, one per phase for the copies, the DUT's
        assert_eq!(text.lines().filter(|l| l.starts_with("Vpc")).count(), 9);
        assert_eq!(text.lines().filter(|l| l.starts_with("Vpcdut pcdut 0 PULSE(")).count(), 1);
    }

    #[test]
    fn the_window_integral_takes_the_dut_s_two_sources_over_whole_cycles() {
        let p = ours("rs_ecrl_buf_1", Clock::Sine);
        let t = p.base.timing;
        let per = t.period_s;
        // waveforms on a grid of T/8 to past the window: the DUT's X a 1 at
        // every crest where the function says so; PC at 1 V delivering 1 uA
        // before the window and 2 uA inside it, VPB at 1.8 V taking 1/18 uA
        let (w0, w1) = p.base.plan.window;
        let end = t.trough(DUT_PHASE, w1) + STOP_AFTER_S;
        let times: Vec<f64> = (0..).map(|i| i as f64 * per / 8.0).take_while(|&x| x < end).chain([end]).collect();
        let bit = |x: f64| -> f64 {
            let n = ((x - per / 2.0) / per).floor().max(0.0) as usize;
            f64::from(u8::from(p.base.table[0][p.base.plan.vectors[DUT_PHASE][n.min(w1 - 1)] as usize]))
        };
        let x: Vec<f64> = times.iter().map(|&s| 1.8 * bit(s)).collect();
        let xn: Vec<f64> = times.iter().map(|&s| 1.8 * (1.0 - bit(s))).collect();
        // (ngspice's current flows into +: a source that delivers has i < 0)
        let ipc: Vec<f64> = times.iter().map(|&s| if s < t.trough(DUT_PHASE, w0) { -1e-6 } else { -2e-6 }).collect();
        let (vpc, vpb, ipb) = (vec![1.0; times.len()], vec![1.8; times.len()], vec![1e-6 / 18.0; times.len()]);
        let names = ["time", "v(dut_x)", "v(dut_x_n)", "v(pcdut)", "i(Vpcdut)", "v(vpbdut)", "i(Vpbdut)"].map(String::from).to_vec();
        let w = Wave { names, columns: vec![times, x, xn, vpc, ipc, vpb, ipb] };
        let m = fold_ours(&p, &w, Path::new("/run")).unwrap();
        let span = (w1 - w0) as f64 * per;
        assert_eq!(m.cycles, w1 - w0);
        assert!((m.parts_j[0].1 - 2e-6 * span).abs() < 1e-21, "{:?}", m.parts_j);
        assert!((m.parts_j[1].1 + 0.1e-6 * span).abs() < 1e-21);
        assert!((m.per_cycle_j() - 1.9e-6 * per).abs() < 1e-21);
        assert_eq!(m.side, Side::Ours(Clock::Sine));
        // a run that ends before the window does is an error
        let mut short = w.clone();
        for c in &mut short.columns {
            c.truncate(c.len() - 8);
        }
        assert!(fold_ours(&p, &short, Path::new("/run")).is_err());
    }

    #[test]
    fn a_wrong_or_invalid_read_is_an_error_never_a_figure() {
        let p = ours("rs_ecrl_and2_1", Clock::Sine).base;
        let (_, w1) = p.plan.window;
        let good: Vec<Vec<Rails>> = (0..p.plan.outputs.len())
            .map(|o| (0..w1).map(|n| if p.table[o][p.plan.vectors[DUT_PHASE][n] as usize] { Rails { x: 1.8, x_n: 0.0 } } else { Rails { x: 0.0, x_n: 1.8 } }).collect())
            .collect();
        check_ours_function(&p, &good, Path::new("/run/a")).unwrap();
        let mut bad = good.clone();
        let r = bad[0][7];
        bad[0][7] = Rails { x: r.x_n, x_n: r.x };
        bad[0][9] = Rails { x: 0.9, x_n: 0.8 };
        let e = format!("{:#}", check_ours_function(&p, &bad, Path::new("/run/a")).unwrap_err());
        assert!(e.contains("/run/a") && e.contains("in 2 of") && e.contains("the first: cycle 7: X = ") && e.contains("A="), "{e}");
    }

    /// The kit's AND2 as the kit's files describe it (ports in its SPICE
    /// order), and its inverter.
    fn kit_and2() -> KitParams {
        let spec = crate::spec::Spec::load().unwrap();
        let e = spec.cell("rs_ecrl_and2_1").unwrap();
        let sup = ["VGND", "VNB", "VPB", "VPWR"].map(String::from).to_vec();
        let kit = KitCell {
            name: "sky130_fd_sc_hd__and2_1".into(),
            ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"].map(String::from).to_vec(),
            inputs: vec!["A".into(), "B".into()],
            outputs: vec![("X".into(), "(A&B)".into())],
            supplies: sup.clone(),
        };
        let inverter = KitCell {
            name: "sky130_fd_sc_hd__inv_1".into(),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            inputs: vec!["A".into()],
            outputs: vec![("Y".into(), "(!A)".into())],
            supplies: sup,
        };
        KitParams {
            cell: e.name.clone(),
            pins: crate::kit::cell::pin_map(e, &kit).unwrap(),
            kit,
            netlist: "/k/and2.spice".into(),
            inverter,
            inverter_netlist: "/k/inv.spice".into(),
            plan: stimulus::design(e, 2).unwrap(),
            table: stimulus::truth_table(e).unwrap(),
            models: Models { lib: "/k/sky130.lib.spice".into(), corner: "tt".into() },
            temp_c: 27,
            timing: Timing { period_s: 1.0 / 13.56e6, amplitude_v: 1.8 },
            supply_v: 1.8,
            max_step_s: MAX_STEP_S,
        }
    }

    #[test]
    fn kit_deck_drives_each_input_through_an_inverter_and_loads_each_output_with_four_held_copies() {
        let k = kit_and2();
        let d = kit_deck(&k, Path::new("/run/and2.spice"), Path::new("/run/inv.spice")).unwrap();
        let text = d.render().unwrap();
        assert!(text.contains(".include and2.spice\n.include inv.spice\n"), "{text}");
        // the DUT on its own supply (VPWR and VPB), VGND and VNB on ground
        assert!(text.contains("Vdd vdd 0 DC 1.8\n") && text.contains("Xdut dut_a dut_b 0 0 vdd vdd dut_x sky130_fd_sc_hd__and2_1"), "{text}");
        // each input through an inverter on a supply of its own
        for pin in ["a", "b"] {
            assert!(text.contains(&format!("Vddi_{pin} vddi_{pin} 0 DC 1.8")));
            assert!(text.contains(&format!("Xinv_{pin} in_{pin} 0 0 vddi_{pin} vddi_{pin} dut_{pin} sky130_fd_sc_hd__inv_1")), "{pin}");
        }
        // 4 copies on their own supply, A from the DUT's X, B held at 1 (the file's held B=1), outputs open
        for i in 0..FANOUT {
            assert!(text.contains(&format!("Xl_x_{i} dut_x vddl 0 0 vddl vddl l_x_{i}_x sky130_fd_sc_hd__and2_1")), "{i}");
        }
        assert!(text.contains("Vddl vddl 0 DC 1.8"));
        assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), 2 + 1 + FANOUT);
        // the DUT's supply alone is counted
        assert_eq!(d.wrdata, ["v(dut_x)", "v(vdd)", "i(Vdd)"]);
        // each input's ideal signal: the complement of stage 2's bit, changing
        // in 100 ps from 3T/4 + nT
        let t = k.timing;
        for (j, pin) in ["a", "b"].iter().enumerate() {
            let pwl = args(&text, &format!("Vin_{pin} "), "PWL");
            assert_eq!(pwl[..2], [0.0, 1.8 * f64::from(1 - k.plan.bit(DUT_PHASE, j, 0))]);
            let mut changes = 0;
            for pair in pwl[2..].chunks(4) {
                let n = ((pair[0] - 0.75 * t.period_s) / t.period_s).round() as usize;
                assert!((pair[0] - (0.75 * t.period_s + n as f64 * t.period_s)).abs() < 1e-15 && (pair[2] - pair[0] - KIT_EDGE_S).abs() < 1e-15, "{pair:?}");
                assert_eq!([pair[1], pair[3]], [1.8 * f64::from(1 - k.plan.bit(DUT_PHASE, j, n - 1)), 1.8 * f64::from(1 - k.plan.bit(DUT_PHASE, j, n))]);
                changes += 1;
            }
            let want = (1..k.plan.window.1).filter(|&n| k.plan.bit(DUT_PHASE, j, n) != k.plan.bit(DUT_PHASE, j, n - 1)).count();
            assert_eq!(changes, want, "{pin}");
        }
        assert!((d.tran_stop_s - t.trough(DUT_PHASE, k.plan.window.1) - STOP_AFTER_S).abs() < 1e-15);
        // time points every 10 ps through each cycle where an input changes,
        // none within 5 ps of an input's corner
        let brk = args(&text, "Vbrk ", "PWL");
        let times: Vec<f64> = brk.chunks(2).skip(1).map(|p| p[0]).collect();
        let per = ((KIT_POINTS_BEFORE_S + KIT_POINTS_AFTER_S) / KIT_POINT_STEP_S).round() as usize;
        let changing = (1..k.plan.window.1).filter(|&n| (0..2).any(|j| k.plan.bit(DUT_PHASE, j, n) != k.plan.bit(DUT_PHASE, j, n - 1))).count();
        assert_eq!(times.len(), changing * per);
        assert!(times.windows(2).all(|w| w[1] > w[0] && (w[1] - w[0] - KIT_POINT_STEP_S).abs() < 1e-15 || w[1] - w[0] > 10e-9));
        for x in &times {
            let n = ((x - 0.75 * t.period_s) / t.period_s).round();
            let c = 0.75 * t.period_s + n * t.period_s;
            assert!((x - c).abs() > 4.9e-12 && (x - c - KIT_EDGE_S).abs() > 4.9e-12, "{x:e}");
            assert!(*x > c - KIT_POINTS_BEFORE_S && *x < c + KIT_POINTS_AFTER_S, "{x:e}");
        }
    }

    #[test]
    fn a_step_s_energy_is_its_mean_voltage_times_its_charge() {
        // v = t, the currents of the trapezoidal rule ringing about -1 uA
        // after a corner at 0 (1 uA delivered): the energy is the integral
        // of t x 1 uA, 4.5 uJ over [0, 3]; the mean of the time points'
        // products says 5
        let w = Wave {
            names: ["time", "v", "i"].map(String::from).to_vec(),
            columns: vec![vec![0.0, 1.0, 2.0, 3.0], vec![0.0, 1.0, 2.0, 3.0], vec![0.0, -2e-6, 0.0, -2e-6]],
        };
        assert!((source_energy(&w, 1, 2, 0.0, 3.0).unwrap() - 4.5e-6).abs() < 1e-18);
        assert!((w.integrate(0.0, 3.0, |r| -r[1] * r[2]).unwrap() - 5e-6).abs() < 1e-18);
        // the ends interpolated (at 0.5: 0.5 V, -1 uA), a span outside the run refused
        assert!((source_energy(&w, 1, 2, 0.5, 1.0).unwrap() - 0.5 * 0.75 * 1.5e-6).abs() < 1e-18);
        assert!(source_energy(&w, 1, 2, 0.0, 3.5).is_err() && source_energy(&w, 1, 2, 2.0, 1.0).is_err());
    }

    #[test]
    fn kit_adder_copies_hold_b_at_ground_and_cin_at_their_supply() {
        let spec = crate::spec::Spec::load().unwrap();
        let e = spec.cell("rs_ecrl_fa_1").unwrap();
        let mut k = kit_and2();
        k.kit = KitCell {
            name: "sky130_fd_sc_hd__fa_1".into(),
            ports: ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"].map(String::from).to_vec(),
            inputs: vec!["A".into(), "B".into(), "CIN".into()],
            outputs: vec![("COUT".into(), "(A&B) | (A&CIN) | (B&CIN)".into()), ("SUM".into(), "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)".into())],
            supplies: k.kit.supplies.clone(),
        };
        k.pins = crate::kit::cell::pin_map(e, &k.kit).unwrap();
        k.plan = stimulus::design(e, 2).unwrap();
        k.table = stimulus::truth_table(e).unwrap();
        k.cell = e.name.clone();
        let text = kit_deck(&k, Path::new("/run/fa.spice"), Path::new("/run/inv.spice")).unwrap().render().unwrap();
        // our S is the kit's SUM, our CO its COUT
        for (o, i) in [("sum", 0), ("cout", 3)] {
            assert!(text.contains(&format!("Xl_{o}_{i} dut_{o} 0 vddl 0 0 vddl vddl l_{o}_{i}_cout l_{o}_{i}_sum sky130_fd_sc_hd__fa_1")), "{o}: {text}");
        }
        assert!(text.contains("Xinv_cin in_cin 0 0 vddi_cin vddi_cin dut_cin sky130_fd_sc_hd__inv_1"));
        assert_eq!(text.lines().filter(|l| l.starts_with("Xinv_")).count(), 3);
    }

    #[test]
    fn kit_levels_are_read_before_each_cycle_s_end_and_a_wrong_one_is_an_error() {
        let k = kit_and2();
        let t = k.timing;
        let (w0, w1) = k.plan.window;
        let end = t.trough(DUT_PHASE, w1) + STOP_AFTER_S;
        let times: Vec<f64> = (0..).map(|i| i as f64 * 1e-9).take_while(|&x| x < end).chain([end]).collect();
        // X follows the function from 3T/4 + nT + 2 ns on
        let level = |s: f64| -> f64 {
            let n = ((s - 0.75 * t.period_s - 2e-9) / t.period_s).floor().max(0.0) as usize;
            if k.table[0][k.plan.vectors[DUT_PHASE][n.min(w1 - 1)] as usize] { 1.75 } else { 0.05 }
        };
        let x: Vec<f64> = times.iter().map(|&s| level(s)).collect();
        let (v, i) = (vec![1.8; times.len()], vec![-3e-6 / 1.8; times.len()]);
        let w = Wave { names: ["time", "v(dut_x)", "v(vdd)", "i(Vdd)"].map(String::from).to_vec(), columns: vec![times.clone(), x.clone(), v, i] };
        let m = fold_kit(&k, &w, Path::new("/run/k")).unwrap();
        assert!((m.per_cycle_j() - 3e-6 * t.period_s).abs() < 1e-20, "{}", m.per_cycle_j());
        assert_eq!((m.cycles, m.side.clone()), (w1 - w0, Side::Kit("sky130_fd_sc_hd__and2_1".into())));
        // a level between the limits in one cycle: an error naming it
        let mut reads: Vec<Vec<f64>> = vec![(0..w1).map(|n| level(t.trough(DUT_PHASE, n + 1) - KIT_READ_BEFORE_S)).collect()];
        check_kit_levels(&k, &reads, Path::new("/run/k")).unwrap();
        reads[0][5] = if reads[0][5] > 0.9 { 1.6 } else { 0.2 };
        let e = format!("{:#}", check_kit_levels(&k, &reads, Path::new("/run/k")).unwrap_err());
        assert!(e.contains("/run/k") && e.contains("1 of") && e.contains("cycle 5: X (our X)"), "{e}");
    }

    #[test]
    fn a_trapezoid_s_step_is_no_longer_than_its_ramp() {
        assert_eq!(max_step(Clock::Sine, MAX_STEP_S), MAX_STEP_S);
        assert_eq!(max_step(Clock::Trapezoid { rise_s: 0.1e-9 }, MAX_STEP_S), 0.1e-9);
        assert_eq!(max_step(Clock::Trapezoid { rise_s: 18.4e-9 }, MAX_STEP_S), MAX_STEP_S);
        assert_eq!(max_step(Clock::Trapezoid { rise_s: 0.1e-9 }, 20e-12), 20e-12);
    }

    #[test]
    fn runs_are_named_and_grouped_by_corner() {
        let pts = [("tt", -40), ("tt", 27), ("ss", -40), ("tt", 125)].map(|(c, t)| Point { corner: c.into(), temp_c: t });
        let g = by_corner(&pts);
        assert_eq!(g.len(), 2);
        assert_eq!(g[0].iter().map(|p| p.temp_c).collect::<Vec<_>>(), [-40, 27, 125]);
        let mut a = ours("rs_ecrl_buf_1", Clock::Trapezoid { rise_s: 0.1e-9 });
        a.base.models.corner = "tt".into();
        a.base.temp_c = 27;
        let r = Run::Ours(vec![a]);
        assert_eq!(r.folder(), "rs_ecrl_buf_1_fo4-ramp0.1ns_tt_027C");
        assert_eq!(r.describe(), "rs_ecrl_buf_1 FO4, trapezoid 0.1 ns clock at tt 27 C");
        let mut k1 = kit_and2();
        let mut k2 = kit_and2();
        k1.temp_c = -40;
        k2.temp_c = 125;
        assert_eq!(Run::Kit(vec![k1, k2]).folder(), "rs_ecrl_and2_1_kit-sky130_fd_sc_hd__and2_1_tt_n40C-125C");
    }
}
