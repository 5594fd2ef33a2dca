//! The 4-cell chain on a cell netlist (extracted with parasitics, or a stand-in):
//! stage k on power-clock phase k with a source of its own, a 5th copy as the
//! load of stage 3 (so every cell drives one copy of itself), VPB DC at the clock
//! peak, the input an ideal phase-3 dual-rail signal (stimulus.rs).
//!
//! One ngspice run holds everything the CI needs at a corner/temperature: the
//! samples at each stage's crest and end of hold, each stage's lowest tracking
//! margin from its crest to its end of hold (spec [swing]), the energy of the
//! middle stage over the de Bruijn window, and its PC-to-X timing.

use super::check::{self, Logic};
use super::stimulus::{energy_cycles, Timing};
use crate::flow::ngspice::{self, Deck, Edge, Meas, Models};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The stage whose energy and timing are reported (a middle stage: driven by a
/// real cell, driving a real cell).
pub const MIDDLE: usize = 2;
/// Cells on the VPB source: the 4 stages and the load copy.
pub const CELLS_ON_VPB: usize = 5;
pub const STAGES: usize = 4;
/// The cell's pins, in the schematic's order.
pub const PINS: [&str; 7] = ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"];

#[derive(Debug, Clone)]
pub struct ChainParams {
    pub cell: String,
    /// A file holding `.subckt <cell> A A_N X X_N PC VPB VGND`.
    pub netlist: PathBuf,
    pub models: Models,
    pub temp_c: i32,
    pub bits: Vec<u8>,
    pub timing: Timing,
    pub vpb_v: f64,
    /// Spec [swing].ecrl_track_frac: from the crest to the end of hold the high
    /// rail must stay at or above this fraction of V(PC).
    pub track_frac: f64,
    /// Largest transient step. 20 ps resolves the 74 ns sine to well under 1 mV
    /// at the samples and the energy integral to well under 1 %.
    pub max_step_s: f64,
}

/// One sample of the two rails.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rails {
    pub x: f64,
    pub x_n: f64,
}

impl Rails {
    pub fn high(&self) -> f64 {
        self.x.max(self.x_n)
    }
    pub fn low(&self) -> f64 {
        self.x.min(self.x_n)
    }
}

/// Timing of the middle stage in one cycle where its X goes high.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeTiming {
    pub cycle: usize,
    /// X was low in the cycle before (its data changes 0 -> 1): X rises from
    /// its low level. Otherwise X starts from the level it kept after the last
    /// recovery (about one pFET threshold), which the rising input can couple
    /// above 50 % before PC gets there.
    /// PC 50 % rising to X 50 % rising.
    pub pc_to_x_rise_s: f64,
    /// PC 50 % falling to X 50 % falling.
    pub pc_to_x_fall_s: f64,
    /// X 20 % to 80 % rising, and 80 % to 20 % falling.
    pub x_rise_tran_s: f64,
    pub x_fall_tran_s: f64,
    pub from_low: bool,
}

#[derive(Debug, Clone)]
pub struct ChainResult {
    pub params: ChainParams,
    /// [stage][cycle] at the crest.
    pub crest: Vec<Vec<Rails>>,
    /// [stage][cycle] at the end of hold (SDC falling edge); informative.
    pub hold: Vec<Vec<Rails>>,
    /// [stage][cycle] the lowest tracking margin from the crest to the end of
    /// hold: min of max(V(X), V(X_N)) - track_frac x V(PC_k) (check::track_margin)
    /// over the transient's time points in between and at the two ends.
    pub track: Vec<Vec<f64>>,
    /// Energy delivered by the middle stage's PC source over the window (J).
    pub e_pc_j: f64,
    /// Energy delivered by the VPB source over the same window (J), all cells.
    pub e_vpb_j: f64,
    /// Power-clock cycles in the window.
    pub window_cycles: usize,
    /// The middle stage's PC source energy in each cycle of the window (J).
    pub e_pc_cycle_j: Vec<f64>,
    /// The middle stage's edges, or why they could not be measured.
    pub edges: std::result::Result<Vec<EdgeTiming>, String>,
    pub dir: PathBuf,
}

impl ChainResult {
    /// The read-out of each stage at its crest, [stage][cycle].
    pub fn logic(&self) -> Vec<Vec<Logic>> {
        let a = self.params.timing.amplitude_v;
        self.crest.iter().map(|s| s.iter().map(|r| check::classify(r.x, r.x_n, a)).collect()).collect()
    }
    /// Energy of one cell per cycle: its own PC source plus its share of VPB.
    pub fn energy_per_cycle_j(&self) -> f64 {
        (self.e_pc_j + self.e_vpb_j / CELLS_ON_VPB as f64) / self.window_cycles as f64
    }
    /// The middle stage's edges; an error when some could not be measured.
    pub fn edges(&self) -> Result<&[EdgeTiming]> {
        match &self.edges {
            Ok(e) if !e.is_empty() => Ok(e),
            Ok(_) => bail!("{}: no rising X in the energy window", self.dir.display()),
            Err(s) => bail!("{s}"),
        }
    }
    /// Mean PC-to-X rising delay of the middle stage over the window's cycles
    /// where X rises from low (data 0 -> 1).
    pub fn pc_to_x_s(&self) -> Result<f64> {
        self.mean_rise(true)
    }
    /// The same over the cycles where X was already high (data 1 -> 1), informative.
    pub fn pc_to_x_after_high_s(&self) -> Result<f64> {
        self.mean_rise(false)
    }
    fn mean_rise(&self, from_low: bool) -> Result<f64> {
        let e: Vec<f64> = self.edges()?.iter().filter(|e| e.from_low == from_low).map(|e| e.pc_to_x_rise_s).collect();
        if e.is_empty() {
            bail!("{}: no such rising X in the energy window", self.dir.display());
        }
        Ok(e.iter().sum::<f64>() / e.len() as f64)
    }
    /// Worst rails at the end of hold over every stage and cycle: (lowest high,
    /// highest low); informative.
    pub fn hold_worst(&self) -> (f64, f64) {
        worst(&self.hold)
    }
    /// Worst rails at the crest over every stage and cycle: (lowest high, highest low).
    pub fn crest_worst(&self) -> (f64, f64) {
        worst(&self.crest)
    }
    /// The swing at the crest: the lowest high rail minus the highest low rail
    /// over every stage and cycle.
    pub fn crest_swing_v(&self) -> f64 {
        let (h, l) = self.crest_worst();
        h - l
    }
    /// The lowest tracking margin over every stage and cycle (V).
    pub fn track_worst(&self) -> f64 {
        self.track.iter().flatten().copied().fold(f64::INFINITY, f64::min)
    }
    /// The point's margins against spec [swing].
    pub fn swing(&self, s: &crate::spec::SwingSpec) -> check::Swing {
        let (h, l) = self.crest_worst();
        check::Swing::of(h, l, self.track_worst(), self.params.timing.amplitude_v, s)
    }
}

fn worst(s: &[Vec<Rails>]) -> (f64, f64) {
    let hi = s.iter().flatten().map(|r| r.high()).fold(f64::INFINITY, f64::min);
    let lo = s.iter().flatten().map(|r| r.low()).fold(f64::NEG_INFINITY, f64::max);
    (hi, lo)
}

/// Checks that `netlist` holds `.subckt <cell>` with the seven pins in order and
/// writes a copy without any `.end` card (an extracted top-level netlist may end
/// with one, which would end our deck) into `dir`.
pub fn prepare_netlist(netlist: &Path, cell: &str, dir: &Path) -> Result<PathBuf> {
    let text = std::fs::read_to_string(netlist)
        .with_context(|| format!("{}: cannot read the cell netlist", netlist.display()))?;
    let pins = subckt_pins(&text, cell)
        .with_context(|| format!("{}: no .subckt {cell}", netlist.display()))?;
    if pins.iter().map(|p| p.as_str()).ne(PINS.iter().copied()) {
        bail!("{}: .subckt {cell} has pins {:?}, expected {:?}", netlist.display(), pins, PINS);
    }
    let kept: Vec<&str> = text.lines().filter(|l| !l.trim().eq_ignore_ascii_case(".end")).collect();
    let to = dir.join(format!("{cell}.spice"));
    std::fs::write(&to, kept.join("\n") + "\n")?;
    Ok(to)
}

/// The pins of `.subckt <cell>` (continuation lines joined), or None.
pub fn subckt_pins(text: &str, cell: &str) -> Option<Vec<String>> {
    let mut lines = text.lines().peekable();
    while let Some(l) = lines.next() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell {
            let mut pins: Vec<String> = w[2..].iter().map(|s| s.to_string()).collect();
            while let Some(n) = lines.peek() {
                match n.trim_start().strip_prefix('+') {
                    Some(rest) => {
                        pins.extend(rest.split_whitespace().map(|s| s.to_string()));
                        lines.next();
                    }
                    None => break,
                }
            }
            pins.retain(|p| !p.contains('='));
            return Some(pins);
        }
    }
    None
}

/// The deck of one chain run (netlist already prepared into the run folder).
pub fn deck(p: &ChainParams, netlist_copy: &Path) -> Result<Deck> {
    let t = &p.timing;
    let n = p.bits.len();
    let (w0, w1) = energy_cycles();
    if n < w1 + 1 {
        bail!("the chain needs at least {} bits, got {n}", w1 + 1);
    }
    let a = t.amplitude_v;
    let f = 1.0 / t.period_s;
    let mut c = Vec::new();
    for k in 0..STAGES {
        c.push(format!("Vpc{k} pc{k} 0 SIN({} {} {f} 0 0 {})", a / 2.0, a / 2.0, Timing::sin_phase_deg(k)));
    }
    c.push(format!("Vpb vpb 0 DC {}", p.vpb_v));
    // bit n holds over [nT - T/4, nT + 3T/4]: it switches at V_3's troughs, where
    // the product with V_3 is zero, so A and A_N stay continuous.
    let mut pwl = vec![format!("0 {}", p.bits[0])];
    for i in 1..n {
        if p.bits[i] != p.bits[i - 1] {
            let ts = t.trough(3, i - 1);
            pwl.push(format!("{:.6e} {}", ts - 1e-12, p.bits[i - 1]));
            pwl.push(format!("{:.6e} {}", ts + 1e-12, p.bits[i]));
        }
    }
    c.push(format!("Vbit bit 0 PWL({})", pwl.join(" ")));
    c.push("Ba a 0 V=v(bit)*v(pc3)".into());
    c.push("Ban a_n 0 V=(1-v(bit))*v(pc3)".into());
    let cell = &p.cell;
    let mut ins = ("a".to_string(), "a_n".to_string());
    for k in 0..STAGES {
        c.push(format!("Xs{k} {} {} x{k} xn{k} pc{k} vpb 0 {cell}", ins.0, ins.1));
        ins = (format!("x{k}"), format!("xn{k}"));
    }
    c.push(format!("Xload x3 xn3 xl xln pc0 vpb 0 {cell}"));
    // Power delivered by a source = -v * i (ngspice's current flows into +).
    c.push(format!("Bepc epc 0 V=-v(pc{MIDDLE})*i(Vpc{MIDDLE})"));
    c.push("Bevpb evpb 0 V=-v(vpb)*i(Vpb)".into());
    // The tracking margin of each stage (check::track_margin): its high rail,
    // whichever of X and X_N it is, minus track_frac x its own phase.
    for k in 0..STAGES {
        c.push(format!("Btrk{k} trk{k} 0 V=max(v(x{k}),v(xn{k}))-{}*v(pc{k})", p.track_frac));
    }

    let mut m = Vec::new();
    let mut opt = Vec::new();
    for k in 0..STAGES {
        for i in 0..n {
            for (tag, at) in [("c", t.crest(k, i)), ("h", t.end_of_hold(k, i))] {
                m.push(Meas::FindAt { name: format!("{tag}{k}_{i}_x"), expr: format!("v(x{k})"), at_s: at });
                m.push(Meas::FindAt { name: format!("{tag}{k}_{i}_xn"), expr: format!("v(xn{k})"), at_s: at });
            }
            // its lowest over the whole of [crest, end of hold], at every time
            // point of the transient (at most max_step_s apart), not only at the ends
            m.push(Meas::Min { name: format!("t{k}_{i}"), expr: format!("v(trk{k})"), from_s: t.crest(k, i), to_s: t.end_of_hold(k, i) });
        }
    }
    // the window of the middle stage: its cycles w0..w1, trough to trough
    let (from, to) = (t.trough(MIDDLE, w0), t.trough(MIDDLE, w1));
    m.push(Meas::Integ { name: "e_pc".into(), expr: "v(epc)".into(), from_s: from, to_s: to });
    m.push(Meas::Integ { name: "e_vpb".into(), expr: "v(evpb)".into(), from_s: from, to_s: to });
    // each cycle of the window alone (informative: where the energy goes)
    for i in w0..w1 {
        m.push(Meas::Integ { name: format!("e_pc_{i}"), expr: "v(epc)".into(), from_s: t.trough(MIDDLE, i), to_s: t.trough(MIDDLE, i + 1) });
    }
    // The middle stage holds bit i in its cycle i (a chain of buffers).
    let (lo, hi) = (0.2 * a, 0.8 * a);
    let x = format!("v(x{MIDDLE})");
    let pc = format!("v(pc{MIDDLE})");
    for i in (w0..w1).filter(|&i| p.bits[i] == 1) {
        let start = t.trough(MIDDLE, i);
        let mid = t.crest(MIDDLE, i);
        let delay = |name: String, edge: Edge, after: f64| Meas::Delay {
            name,
            trig: pc.clone(),
            trig_v: a / 2.0,
            trig_edge: edge,
            targ: x.clone(),
            targ_v: a / 2.0,
            targ_edge: edge,
            after_s: after,
        };
        let tran = |name: String, edge: Edge, v0: f64, v1: f64, after: f64| Meas::Delay {
            name,
            trig: x.clone(),
            trig_v: v0,
            trig_edge: edge,
            targ: x.clone(),
            targ_v: v1,
            targ_edge: edge,
            after_s: after,
        };
        opt.push(delay(format!("dr_{i}"), Edge::Rise, start));
        opt.push(delay(format!("df_{i}"), Edge::Fall, mid));
        opt.push(tran(format!("tr_{i}"), Edge::Rise, lo, hi, start));
        opt.push(tran(format!("tf_{i}"), Edge::Fall, hi, lo, mid));
    }
    Ok(Deck {
        title: format!("chain of 4 {cell} at {} {} C", p.models.corner, p.temp_c),
        models: p.models.clone(),
        temp_c: p.temp_c as f64,
        includes: vec![netlist_copy.to_path_buf()],
        circuit: c,
        tran_step_s: p.max_step_s / 2.0,
        // past the last end of hold of the last stage
        tran_stop_s: t.end_of_hold(STAGES - 1, n - 1) + t.period_s / 16.0,
        tran_max_step_s: p.max_step_s,
        meas: m,
        // a broken cell may never switch; its samples still say so
        meas_optional: opt,
        wrdata: vec![],
        control: vec![],
        expect: vec![],
    })
}

/// Runs the chain in `dir` (emptied by the caller) and reads every figure back.
pub fn run(p: &ChainParams, dir: &Path) -> Result<ChainResult> {
    let net = prepare_netlist(&p.netlist, &p.cell, dir)?;
    let d = deck(p, &net)?;
    let o = ngspice::run(dir, &d)?;
    let n = p.bits.len();
    let mut crest = Vec::new();
    let mut hold = Vec::new();
    let mut track = Vec::new();
    for k in 0..STAGES {
        let mut cs = Vec::new();
        let mut hs = Vec::new();
        let mut ts = Vec::new();
        for i in 0..n {
            let c = Rails { x: o.get(&format!("c{k}_{i}_x"))?, x_n: o.get(&format!("c{k}_{i}_xn"))? };
            let h = Rails { x: o.get(&format!("h{k}_{i}_x"))?, x_n: o.get(&format!("h{k}_{i}_xn"))? };
            // `.meas min` sees the transient's time points inside the interval
            // only (the last may be up to one step before its end, where the
            // margin is smallest): the two ends come from the samples there.
            let (tc, th) = (p.timing.crest(k, i), p.timing.end_of_hold(k, i));
            let ends = check::track_margin(c.x, c.x_n, p.timing.v(k, tc), p.track_frac)
                .min(check::track_margin(h.x, h.x_n, p.timing.v(k, th), p.track_frac));
            ts.push(o.get(&format!("t{k}_{i}"))?.min(ends));
            cs.push(c);
            hs.push(h);
        }
        crest.push(cs);
        hold.push(hs);
        track.push(ts);
    }
    let (w0, w1) = energy_cycles();
    let edges = (|| -> Result<Vec<EdgeTiming>> {
        let mut edges = Vec::new();
        for i in (w0..w1).filter(|&i| p.bits[i] == 1) {
            edges.push(EdgeTiming {
                cycle: i,
                pc_to_x_rise_s: o.get(&format!("dr_{i}"))?,
                pc_to_x_fall_s: o.get(&format!("df_{i}"))?,
                x_rise_tran_s: o.get(&format!("tr_{i}"))?,
                x_fall_tran_s: o.get(&format!("tf_{i}"))?,
                from_low: p.bits[i - 1] == 0,
            });
        }
        Ok(edges)
    })()
    .map_err(|e| format!("{e:#}"));
    Ok(ChainResult {
        params: p.clone(),
        crest,
        hold,
        track,
        e_pc_j: o.get("e_pc")?,
        e_vpb_j: o.get("e_vpb")?,
        window_cycles: w1 - w0,
        e_pc_cycle_j: (w0..w1).map(|i| o.get(&format!("e_pc_{i}"))).collect::<Result<_>>()?,
        edges,
        dir: dir.to_path_buf(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_pins_across_continuations() {
        let t = "* x\n.subckt rs_ecrl_buf_1 A A_N X\n+ X_N PC VPB VGND\nX0 X X_N PC VPB p w=1\n.ends\n.end\n";
        assert_eq!(subckt_pins(t, "rs_ecrl_buf_1").unwrap(), PINS);
        assert!(subckt_pins(t, "other").is_none());
    }

    fn params(bits: Vec<u8>) -> ChainParams {
        ChainParams {
            cell: "c".into(),
            netlist: "/nowhere/c.spice".into(),
            models: Models { lib: "/k/sky130.lib.spice".into(), corner: "ss".into() },
            temp_c: -40,
            bits,
            timing: Timing { period_s: 1.0 / 13.56e6, amplitude_v: 1.8 },
            vpb_v: 1.8,
            track_frac: 0.9,
            max_step_s: 20e-12,
        }
    }

    #[test]
    fn deck_has_four_phases_the_load_copy_and_the_window() {
        let bits = crate::bench::stimulus::generate();
        let p = params(bits.clone());
        let d = deck(&p, Path::new("/run/c.spice")).unwrap();
        let text = d.render().unwrap();
        for k in 0..4 {
            assert!(text.contains(&format!("Vpc{k} pc{k} 0 SIN(0.9 0.9 13560000 0 0 {})", -90 - 90 * k as i32)), "phase {k}");
        }
        assert!(text.contains("Xs0 a a_n x0 xn0 pc0 vpb 0 c"));
        assert!(text.contains("Xs3 x2 xn2 x3 xn3 pc3 vpb 0 c"));
        assert!(text.contains("Xload x3 xn3 xl xln pc0 vpb 0 c"));
        assert!(text.contains(".lib /k/sky130.lib.spice ss") && text.contains(".temp -40"));
        // the energy window: the middle stage's troughs of cycles 2 and 10
        let t = p.timing;
        let e = d.meas.iter().find(|m| m.name() == "e_pc").unwrap();
        match e {
            Meas::Integ { from_s, to_s, .. } => {
                assert!((from_s - t.trough(MIDDLE, 2)).abs() < 1e-15);
                assert!((to_s - t.trough(MIDDLE, 10)).abs() < 1e-15);
            }
            _ => panic!("e_pc is not an integral"),
        }
        // samples of every stage and cycle at crest and end of hold, and its
        // lowest tracking margin between the two
        assert_eq!(d.meas.len(), 4 * bits.len() * 4 + 4 * bits.len() + 2 + 8);
        for k in 0..4 {
            assert!(text.contains(&format!("Btrk{k} trk{k} 0 V=max(v(x{k}),v(xn{k}))-0.9*v(pc{k})")), "tracking source of stage {k}");
        }
        let tr = d.meas.iter().find(|m| m.name() == "t2_5").unwrap();
        match tr {
            Meas::Min { expr, from_s, to_s, .. } => {
                assert_eq!(expr, "v(trk2)");
                assert!((from_s - t.crest(2, 5)).abs() < 1e-15);
                assert!((to_s - t.end_of_hold(2, 5)).abs() < 1e-15);
            }
            _ => panic!("t2_5 is not a min"),
        }
        // a timing figure for each rising X of the middle stage in the window
        assert_eq!(d.meas_optional.len(), 4 * bits[2..10].iter().filter(|b| **b == 1).count());
        // the bit source switches only at V_3's troughs
        let pwl = d.circuit.iter().find(|l| l.starts_with("Vbit")).unwrap();
        let nums: Vec<f64> = pwl.trim_start_matches("Vbit bit 0 PWL(").trim_end_matches(')').split_whitespace().map(|x| x.parse().unwrap()).collect();
        for pair in nums.chunks(2).skip(1) {
            let tv = pair[0];
            let near = (0..bits.len()).any(|n| (tv - t.trough(3, n)).abs() < 2e-12);
            assert!(near, "switch at {tv:e} is not at a V_3 trough");
        }
        // too short a sequence is refused
        assert!(deck(&params(vec![0, 1, 1]), Path::new("/run/c.spice")).is_err());
    }

    #[test]
    fn refuses_a_netlist_with_pins_out_of_order() {
        let dir = std::env::temp_dir().join(format!("rotary-bench-pins-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("in.spice");
        std::fs::write(&f, ".subckt c A_N A X X_N PC VPB VGND\n.ends\n").unwrap();
        let e = prepare_netlist(&f, "c", &dir.join("out")).unwrap_err();
        assert!(format!("{e:#}").contains("expected"), "{e:#}");
        std::fs::write(&f, ".subckt d A A_N X X_N PC VPB VGND\n.ends\n").unwrap();
        let e = prepare_netlist(&f, "c", &dir).unwrap_err();
        assert!(format!("{e:#}").contains("no .subckt c"), "{e:#}");
        std::fs::remove_dir_all(&dir).ok();
    }
}
