//! Checks a solution against the problem, constraint by constraint, without
//! trusting the solver: the drawing starts only from a solution that passes.
//! Each failure names the constraint in the words of the SMT model (smt.rs).
//! The checker recomputes the geometry (straps, mcons, segment ends) from the
//! places and attachments alone and returns it for the drawing.

use super::data::*;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

/// A li1 strap from a strip into the data band, ending on track `end`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Strap {
    pub net: usize,
    pub strip: Strip,
    pub col: i64,
    pub end: i64,
}

/// An mcon (li1 to met1) with its met1 pad.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Mcon {
    pub net: usize,
    pub col: i64,
    pub track: i64,
}

/// The checked geometry the drawing uses.
#[derive(Clone, Debug, Default)]
pub struct Routed {
    /// The net of each occupied node column (strip, column / 2).
    pub nodes: BTreeMap<(Strip, i64), usize>,
    /// One strap per (strip, node column) that has one.
    pub straps: Vec<Strap>,
    pub mcons: Vec<Mcon>,
}

struct Dsu(Vec<usize>);
impl Dsu {
    fn find(&mut self, x: usize) -> usize {
        if self.0[x] != x {
            let r = self.find(self.0[x]);
            self.0[x] = r;
        }
        self.0[x]
    }
    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        self.0[a] = b;
    }
}

fn overlap(a: &Seg, b: &Seg, slack: i64) -> bool {
    a.lo <= b.hi + slack && b.lo <= a.hi + slack
}

/// Checks everything; returns the geometry to draw.
pub fn check(p: &Problem, s: &Solution) -> Result<Routed> {
    let (blo, bhi) = (p.template.band_lo, p.template.band_hi());
    let terms = p.terminals();
    let seg_ids: BTreeSet<SegId> = p.seg_ids().into_iter().collect();
    if s.places.len() != p.devices.len() {
        bail!("solution does not match the problem's devices");
    }
    if s.width < 1 || s.width > p.max_slots {
        bail!("width_max: width {} outside 1..={}", s.width, p.max_slots);
    }
    for (a, d) in p.devices.iter().enumerate() {
        let sl = s.places[a].slot;
        if sl < 0 || sl >= s.width {
            bail!("slot_range_{}: slot {sl} outside 0..{}", d.name, s.width);
        }
    }
    for strip in [Strip::N, Strip::P] {
        let mut seen = BTreeMap::new();
        for a in p.strip_devices(strip) {
            if let Some(b) = seen.insert(s.places[a].slot, a) {
                bail!("order_{}: {} and {} both in slot {}", strip.tag(), p.devices[b].name, p.devices[a].name, s.places[a].slot);
            }
        }
    }
    for (k, pin) in p.pins.iter().enumerate() {
        let n = p.term_name(&Terminal { net: pin.net, kind: TermKind::Pin(k) });
        if pin.hi < blo {
            bail!("band_lo_window_{n}: window {}..={} below the band ({blo})", pin.lo, pin.hi);
        }
        if pin.lo > bhi {
            bail!("pitch_window_{n}: window {}..={} above the band ({bhi})", pin.lo, pin.hi);
        }
    }
    // share: neighbours meet on one node of one net.
    let nodes = s.nodes(p)?;

    // Pads.
    for (a, d) in p.devices.iter().enumerate() {
        let pad = s.places[a].pad;
        if pad < blo {
            bail!("band_lo_pad_{}: pad at track {pad} below the band ({blo})", d.name);
        }
        if pad > bhi {
            bail!("pitch_pad_{}: pad at track {pad} above the band ({bhi})", d.name);
        }
    }
    for a in p.strip_devices(Strip::N) {
        for b in p.strip_devices(Strip::P) {
            let (pa, pb) = (s.places[a], s.places[b]);
            if pa.slot == pb.slot && pb.pad < pa.pad + 2 {
                bail!(
                    "poly2_{}_{}: pfet pad at track {} is less than two tracks above the nfet pad at {}",
                    p.devices[a].name,
                    p.devices[b].name,
                    pb.pad,
                    pa.pad
                );
            }
        }
    }

    // Segments and attachments.
    for (&id, sg) in &s.segs {
        let n = p.seg_name(id);
        if !seg_ids.contains(&id) {
            bail!("seg_{n}: the model has no such segment");
        }
        if sg.track < blo {
            bail!("band_lo_wire_{n}: segment on track {} below the band", sg.track);
        }
        if sg.track > bhi {
            bail!("pitch_wire_{n}: segment on track {} above the band ({bhi})", sg.track);
        }
        let left = id.1 == Wire::Met1 && p.has_pin(id.0, Side::Left);
        let right = id.1 == Wire::Met1 && p.has_pin(id.0, Side::Right);
        if sg.lo < if left { -1 } else { 0 } || sg.hi > 2 * s.width + if right { 1 } else { 0 } {
            bail!("edge_{n}: segment {}..={} reaches a cell edge without a pin there", sg.lo, sg.hi);
        }
        if sg.hi < sg.lo + 1 {
            bail!("span_{n}: segment {}..={} is shorter than two columns", sg.lo, sg.hi);
        }
        if id.2 > 0 {
            match s.segs.get(&(id.0, id.1, id.2 - 1)) {
                Some(prev) if prev.lo <= sg.lo => {}
                _ => bail!("seg_order_{n}: segment {} in use before segment {}", id.2, id.2 - 1),
            }
        }
    }
    let mut ends: BTreeMap<SegId, (i64, i64)> = BTreeMap::new();
    let mut strap_end: BTreeMap<usize, i64> = BTreeMap::new();
    for &(ti, id) in &s.attach {
        let Some(tm) = terms.get(ti) else { bail!("attach: no terminal {ti}") };
        let tn = p.term_name(tm);
        let n = p.seg_name(id);
        if tm.net != id.0 || matches!(tm.kind, TermKind::Pin(_)) && id.1 == Wire::Li1 {
            bail!("attach_{tn}_{n}: {tn} cannot attach to {n}");
        }
        let Some(sg) = s.segs.get(&id) else { bail!("attach_{tn}_{n}: segment {n} is not in use") };
        let c = s.term_col(p, tm);
        if c < sg.lo || c > sg.hi {
            bail!("attach_{tn}_{n}: column {c} is outside the segment {}..={}", sg.lo, sg.hi);
        }
        match tm.kind {
            TermKind::Gate(a) => {
                if sg.track != s.places[a].pad {
                    bail!("attach_{tn}_{n}: pad on track {} is not on the segment's track {}", s.places[a].pad, sg.track);
                }
            }
            TermKind::Diff(a, _) => {
                let e = strap_end.entry(ti).or_insert(sg.track);
                *e = if p.devices[a].strip == Strip::N { (*e).max(sg.track) } else { (*e).min(sg.track) };
            }
            TermKind::Pin(k) => {
                let pin = &p.pins[k];
                if sg.track < pin.lo || sg.track > pin.hi {
                    bail!("attach_{tn}_{n}: track {} is not in the pin window {}..={}", sg.track, pin.lo, pin.hi);
                }
            }
        }
        let e = ends.entry(id).or_insert((c, c));
        *e = (e.0.min(c), e.1.max(c));
    }
    for (&id, sg) in &s.segs {
        let n = p.seg_name(id);
        match ends.get(&id) {
            Some(&(lo, hi)) if (lo, hi) == (sg.lo, sg.hi) => {}
            Some(&(lo, hi)) => bail!("ends_{n}: segment {}..={} but its terminals span {lo}..={hi}", sg.lo, sg.hi),
            None => bail!("ends_{n}: segment in use with no terminal on it"),
        }
    }

    // Connectivity: terminals and segments of each net form one piece.
    let segs: Vec<SegId> = s.segs.keys().copied().collect();
    let seg_ix = |id: SegId| terms.len() + segs.iter().position(|&x| x == id).unwrap();
    let mut dsu = Dsu((0..terms.len() + segs.len()).collect());
    for &(ti, id) in &s.attach {
        dsu.join(ti, seg_ix(id));
    }
    for (ti, t) in terms.iter().enumerate() {
        for (ui, u) in terms.iter().enumerate().skip(ti + 1) {
            if let (TermKind::Diff(a, _), TermKind::Diff(b, _)) = (t.kind, u.kind) {
                if t.net == u.net && p.devices[a].strip == p.devices[b].strip && s.term_col(p, t) == s.term_col(p, u) {
                    dsu.join(ti, ui);
                }
            }
        }
    }
    for net in 0..p.n_signal {
        let members: Vec<usize> = (0..terms.len())
            .filter(|&t| terms[t].net == net)
            .chain(segs.iter().filter(|id| id.0 == net).map(|&id| seg_ix(id)))
            .collect();
        let roots: BTreeSet<usize> = members.iter().map(|&m| dsu.find(m)).collect();
        if roots.len() > 1 {
            bail!("connect_{}: {} comes in {} separate pieces", p.nets[net], p.nets[net], roots.len());
        }
    }

    // Straps, merged per node, and mcons.
    let mut strap_map: BTreeMap<(Strip, i64), Strap> = BTreeMap::new();
    for (&ti, &end) in &strap_end {
        let TermKind::Diff(a, _) = terms[ti].kind else { unreachable!() };
        let strip = p.devices[a].strip;
        let col = s.term_col(p, &terms[ti]);
        let st = strap_map.entry((strip, col)).or_insert(Strap { net: terms[ti].net, strip, col, end });
        st.end = if strip == Strip::N { st.end.max(end) } else { st.end.min(end) };
    }
    let straps: Vec<Strap> = strap_map.values().copied().collect();
    let mut mcon_track: BTreeMap<usize, i64> = BTreeMap::new();
    for &(ti, id) in &s.attach {
        if id.1 == Wire::Met1 && !matches!(terms[ti].kind, TermKind::Pin(_)) {
            let t = s.segs[&id].track;
            if *mcon_track.entry(ti).or_insert(t) != t {
                bail!("attach_{}: one terminal touches met1 on two tracks (it has one mcon)", p.term_name(&terms[ti]));
            }
        }
    }
    let mut mcons = BTreeSet::new();
    for &(ti, id) in &s.attach {
        if id.1 == Wire::Met1 && !matches!(terms[ti].kind, TermKind::Pin(_)) {
            mcons.insert(Mcon { net: id.0, col: s.term_col(p, &terms[ti]), track: s.segs[&id].track });
        }
    }
    let mcons: Vec<Mcon> = mcons.into_iter().collect();

    // Conflicts.
    let is_pair = |a: usize, b: usize| p.pairs.iter().any(|&(x, y)| (x, y) == (a, b) || (y, x) == (a, b));
    for (x, (&i1, s1)) in s.segs.iter().enumerate() {
        for (&i2, s2) in s.segs.iter().skip(x + 1) {
            if i1.1 != i2.1 {
                continue;
            }
            let (a, b) = (p.seg_name(i1), p.seg_name(i2));
            let (kind, slack) = if i1.1 == Wire::Li1 { ("li1_li1", 0) } else { ("m1_m1", 1) };
            if s1.track == s2.track && overlap(s1, s2, slack) {
                bail!("{kind}_{a}_{b}: {a} and {b} meet on track {}", s1.track);
            }
            if is_pair(i1.0, i2.0) && overlap(s1, s2, 0) && (s1.track - s2.track).abs() < 2 {
                bail!("pair_apart_{a}_{b}: the rails {a} and {b} run side by side on tracks {} and {}", s1.track, s2.track);
            }
        }
    }
    for (&id, sg) in s.segs.iter().filter(|(id, _)| id.1 == Wire::Li1) {
        let n = p.seg_name(id);
        for (a, d) in p.devices.iter().enumerate() {
            let c = s.gate_col(a);
            if d.g != id.0 && sg.lo <= c && c <= sg.hi && (sg.track - s.places[a].pad).abs() < 2 {
                bail!("li1_pad_{n}_{}: {n} on track {} passes the pad of {} on track {}", d.name, sg.track, p.nets[d.g], s.places[a].pad);
            }
        }
        for st in &straps {
            let hit = if st.strip == Strip::N { sg.track <= st.end } else { sg.track >= st.end };
            if st.net != id.0 && sg.lo <= st.col && st.col <= sg.hi && hit {
                bail!("li1_strap_{n}: {n} on track {} crosses the strap of {} at column {}", sg.track, p.nets[st.net], st.col);
            }
        }
    }
    for a in straps.iter().filter(|x| x.strip == Strip::N) {
        for b in straps.iter().filter(|x| x.strip == Strip::P) {
            if a.col == b.col && a.net != b.net && a.end >= b.end {
                bail!("strap_strap: at column {} the strap of {} (up to track {}) meets the strap of {} (down to {})", a.col, p.nets[a.net], a.end, p.nets[b.net], b.end);
            }
        }
    }
    for (x, m1) in mcons.iter().enumerate() {
        for m2 in &mcons[x + 1..] {
            if (m1.col - m2.col).abs() <= 1 && (m1.track - m2.track).abs() < 2 {
                bail!(
                    "mcon: the mcon of {} at ({}, {}) is beside the mcon of {} at ({}, {})",
                    p.nets[m1.net],
                    m1.col,
                    m1.track,
                    p.nets[m2.net],
                    m2.col,
                    m2.track
                );
            }
        }
    }
    Ok(Routed { nodes, straps, mcons })
}
