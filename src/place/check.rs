//! Checks a solution against the problem, constraint by constraint, without
//! trusting the solver: the drawing starts only from a solution that passes.
//! Each failure names the constraint in the words of the SMT model.

use super::data::*;
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// A terminal of a signal net: where it sits and which wires it attaches to.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub col: i64,
    pub li1: bool,
    pub met1: bool,
}

/// The exact extent of each wire, recomputed from the attached terminals.
#[derive(Clone, Debug, Default)]
pub struct Spans {
    pub li1: BTreeMap<usize, (i64, i64)>,
    pub met1: BTreeMap<usize, (i64, i64)>,
}

/// Terminals of every signal net under a solution.
pub fn terminals(p: &Problem, s: &Solution, lay: &Layout) -> BTreeMap<usize, Vec<Terminal>> {
    let n = p.width() as i64;
    let mut t: BTreeMap<usize, Vec<Terminal>> = BTreeMap::new();
    for (a, d) in p.devices.iter().enumerate() {
        if p.is_signal(d.g) {
            let sl = s.slots[a];
            t.entry(d.g).or_default().push(Terminal { col: lay.gate_col[a], li1: !sl.pad_met1, met1: sl.pad_met1 });
        }
    }
    for (&(strip, x), &(l, m)) in &s.straps {
        let net = lay.nodes[&strip][x as usize];
        t.entry(net).or_default().push(Terminal { col: 2 * x, li1: l, met1: m });
    }
    for pin in &p.pins {
        let col = match pin.side {
            Side::Left => -1,
            Side::Right => 2 * n + 1,
        };
        t.entry(pin.net).or_default().push(Terminal { col, li1: false, met1: true });
    }
    t
}

fn span(cols: impl Iterator<Item = i64>) -> Option<(i64, i64)> {
    let v: Vec<i64> = cols.collect();
    Some((*v.iter().min()?, *v.iter().max()?))
}

/// Checks everything; returns the wire spans the drawing uses.
pub fn check(p: &Problem, s: &Solution) -> Result<Spans> {
    let n = p.width() as i64;
    let (blo, bhi) = (p.template.band_lo, p.template.band_hi());
    if s.slots.len() != p.devices.len() || s.wires.len() != p.n_signal {
        bail!("solution does not match the problem's devices and nets");
    }
    // order: each strip's slots are a permutation.
    for strip in [Strip::N, Strip::P] {
        let mut v: Vec<i64> = p.strip_devices(strip).iter().map(|&a| s.slots[a].slot).collect();
        v.sort();
        if v != (0..n).collect::<Vec<_>>() {
            bail!("order_{}: slots {:?} are not a permutation of 0..{n}", strip.tag(), v);
        }
    }
    // share: neighbours share their node (Layout fails otherwise).
    let lay = s.layout(p)?;
    // strap_one_net
    for x in 0..=n {
        let (a, b) = (lay.nodes[&Strip::N][x as usize], lay.nodes[&Strip::P][x as usize]);
        if p.is_signal(a) && p.is_signal(b) && a != b {
            bail!("strap_one_net_{x}: column {} holds {} and {}", 2 * x, p.nets[a], p.nets[b]);
        }
    }
    // straps listed exactly for the signal nodes, each attached somewhere.
    for strip in [Strip::N, Strip::P] {
        for x in 0..=n {
            let net = lay.nodes[&strip][x as usize];
            match (p.is_signal(net), s.straps.get(&(strip, x))) {
                (true, Some(&(l, m))) => {
                    if !l && !m {
                        bail!("strap_attach_{}_{x}: the strap of {} attaches to no wire", strip.tag(), p.nets[net]);
                    }
                    if l && s.wires[net].li1.is_none() || m && s.wires[net].met1.is_none() {
                        bail!("strap_attach_{}_{x}: the strap of {} attaches to a wire {} does not have", strip.tag(), p.nets[net], p.nets[net]);
                    }
                }
                (true, None) => bail!("strap_attach_{}_{x}: no attachment for the strap of {}", strip.tag(), p.nets[net]),
                (false, Some(_)) => bail!("strap_attach_{}_{x}: a power node has a strap", strip.tag()),
                (false, None) => {}
            }
        }
    }
    // pads
    for (a, d) in p.devices.iter().enumerate() {
        let sl = s.slots[a];
        if sl.pad < blo {
            bail!("band_lo_pad_{}: pad at track {} below the band ({blo})", d.name, sl.pad);
        }
        if sl.pad > bhi {
            bail!("pitch_pad_{}: pad at track {} above the band ({bhi})", d.name, sl.pad);
        }
        let w = s.wires[d.g];
        let ok = if sl.pad_met1 { w.met1 == Some(sl.pad) } else { w.li1 == Some(sl.pad) };
        if !ok {
            bail!("pad_attach_{}: pad at track {} is not on a wire of {}", d.name, sl.pad, p.nets[d.g]);
        }
    }
    for a in p.strip_devices(Strip::N) {
        for b in p.strip_devices(Strip::P) {
            if s.slots[a].slot == s.slots[b].slot && s.slots[b].pad < s.slots[a].pad + 2 {
                bail!(
                    "poly2_{}_{}: pfet pad at track {} is less than two tracks above the nfet pad at {}",
                    p.devices[a].name,
                    p.devices[b].name,
                    s.slots[b].pad,
                    s.slots[a].pad
                );
            }
        }
    }
    // wires: range, bridge, spans.
    let terms = terminals(p, s, &lay);
    let mut spans = Spans::default();
    for net in 0..p.n_signal {
        let name = &p.nets[net];
        let w = s.wires[net];
        for t in [w.li1, w.met1].into_iter().flatten() {
            if t < blo {
                bail!("band_lo_wire_{name}: wire at track {t} below the band");
            }
            if t > bhi {
                bail!("pitch_wire_{name}: wire at track {t} above the band ({bhi})");
            }
        }
        let ts = terms.get(&net).cloned().unwrap_or_default();
        if w.li1.is_some() && w.met1.is_some() {
            let bridged = s.straps.iter().any(|(&(st, x), &(l, m))| lay.nodes[&st][x as usize] == net && l && m);
            if !bridged {
                bail!("bridge_{name}: li1 and met1 wires of {name} are not joined");
            }
        }
        if let Some(sp) = span(ts.iter().filter(|t| t.li1).map(|t| t.col)) {
            if w.li1.is_none() {
                bail!("pad_attach/strap_attach: {name} has li1 terminals but no li1 wire");
            }
            if sp.0 < 0 || sp.1 > 2 * n {
                bail!("edge_{name}: li1 wire reaches the cell edge");
            }
            spans.li1.insert(net, sp);
        }
        if let Some(sp) = span(ts.iter().filter(|t| t.met1).map(|t| t.col)) {
            if w.met1.is_none() {
                bail!("pad_attach/strap_attach: {name} has met1 terminals but no met1 wire");
            }
            let left = p.pins.iter().any(|q| q.net == net && q.side == Side::Left);
            let right = p.pins.iter().any(|q| q.net == net && q.side == Side::Right);
            if sp.0 < 0 && !left || sp.1 > 2 * n && !right {
                bail!("edge_{name}: met1 wire of a non-pin net reaches the cell edge");
            }
            spans.met1.insert(net, sp);
        }
    }
    for pin in &p.pins {
        let name = &p.nets[pin.net];
        match s.wires[pin.net].met1 {
            Some(t) if t >= pin.lo && t <= pin.hi => {}
            other => bail!("pin_{name}: met1 wire at {other:?} is not in the pin window {}..={}", pin.lo, pin.hi),
        }
    }
    // conflicts
    for (&net, &(lo, hi)) in &spans.li1 {
        let name = &p.nets[net];
        let track = s.wires[net].li1.unwrap();
        for strip in [Strip::N, Strip::P] {
            for x in 0..=n {
                let other = lay.nodes[&strip][x as usize];
                if p.is_signal(other) && other != net && lo <= 2 * x && 2 * x <= hi {
                    bail!("li1_strap_{name}_{}_{x}: li1 wire of {name} crosses the strap of {}", strip.tag(), p.nets[other]);
                }
            }
        }
        for (a, d) in p.devices.iter().enumerate() {
            let c = lay.gate_col[a];
            if d.g != net && lo <= c && c <= hi && (track - s.slots[a].pad).abs() < 2 {
                bail!("li1_pad_{name}_{}: li1 wire of {name} at track {track} passes the pad of {} at track {}", d.name, p.nets[d.g], s.slots[a].pad);
            }
        }
    }
    for net in 0..p.n_signal {
        for other in net + 1..p.n_signal {
            let (a, b) = (&p.nets[net], &p.nets[other]);
            if let (Some(&(l0, h0)), Some(&(l1, h1))) = (spans.li1.get(&net), spans.li1.get(&other)) {
                if l0 <= h1 && l1 <= h0 && s.wires[net].li1 == s.wires[other].li1 {
                    bail!("li1_li1_{a}_{b}: li1 wires of {a} and {b} overlap on track {:?}", s.wires[net].li1);
                }
            }
            if let (Some(&(l0, h0)), Some(&(l1, h1))) = (spans.met1.get(&net), spans.met1.get(&other)) {
                if l0 <= h1 + 1 && l1 <= h0 + 1 && s.wires[net].met1 == s.wires[other].met1 {
                    bail!("m1_m1_{a}_{b}: met1 wires of {a} and {b} meet on track {:?}", s.wires[net].met1);
                }
            }
        }
    }
    // ct_diag: mcons one column apart on neighbouring tracks.
    for (a, d) in p.devices.iter().enumerate() {
        if !s.slots[a].pad_met1 {
            continue;
        }
        for (&(st, x), &(_, m)) in &s.straps {
            let net = lay.nodes[&st][x as usize];
            if !m || net == d.g || (lay.gate_col[a] - 2 * x).abs() != 1 {
                continue;
            }
            let t = s.wires[net].met1.unwrap();
            if (t - s.slots[a].pad).abs() < 2 {
                bail!("ct_diag_{}_{}_{x}: mcon of the pad of {} (track {}) beside the mcon of {} (track {t})", d.name, st.tag(), p.nets[d.g], s.slots[a].pad, p.nets[net]);
            }
        }
    }
    Ok(spans)
}
