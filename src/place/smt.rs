//! Writes a placement `Problem` as SMT-LIB2 (QF_LIA). Every constraint is a
//! named assertion, so that an unsat answer names the constraints that bind;
//! the only unnamed assertions give each Int its domain (looser than every
//! named bound) and define the objective.
//!
//! Constants: slot_/flip_/pad_<device>, width; per segment S = <net>_<L|M><j>:
//! u_S (in use), t_S (track), lo_S/hi_S (end columns), rc<h>_S (reached from
//! the net's root in h hops), jn_S_S' (two segments joined by a terminal);
//! per terminal T: a_T_S (attaches to S), hm_T and mt_T (its
//! one mcon and the track it is on), and for a diffusion terminal st_T (has a
//! strap) and e_T (the track where its strap ends).

use super::data::*;
use std::fmt::Write;

/// SMT names must be simple symbols; net and device names are [A-Za-z0-9_].
pub fn sym(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

struct W {
    out: String,
    /// Write assertions unnamed (a restricted model, whose unsat is never
    /// reported: the solver then skips the core).
    anonymous: bool,
}

impl W {
    fn int(&mut self, n: &str, lo: i64, hi: i64) {
        writeln!(self.out, "(declare-const {n} Int)").unwrap();
        writeln!(self.out, "(assert (and (>= {n} {}) (<= {n} {})))", i(lo), i(hi)).unwrap();
    }
    fn bool(&mut self, n: &str) {
        writeln!(self.out, "(declare-const {n} Bool)").unwrap();
    }
    fn assert(&mut self, name: &str, e: &str) {
        if self.anonymous {
            writeln!(self.out, "(assert {e}) ; {name}").unwrap();
        } else {
            writeln!(self.out, "(assert (! {e} :named {name}))").unwrap();
        }
    }
}

pub fn i(v: i64) -> String {
    if v < 0 {
        format!("(- {})", -v)
    } else {
        v.to_string()
    }
}

fn or(parts: &[String]) -> String {
    match parts.len() {
        0 => "false".into(),
        1 => parts[0].clone(),
        _ => format!("(or {})", parts.join(" ")),
    }
}

fn and(parts: &[String]) -> String {
    match parts.len() {
        0 => "true".into(),
        1 => parts[0].clone(),
        _ => format!("(and {})", parts.join(" ")),
    }
}

/// Names of the model's constants, shared by the writer and the reader.
pub struct Names<'a> {
    pub p: &'a Problem,
    pub terms: Vec<Terminal>,
    pub segs: Vec<SegId>,
}

impl<'a> Names<'a> {
    pub fn new(p: &'a Problem) -> Names<'a> {
        Names { p, terms: p.terminals(), segs: p.seg_ids() }
    }
    pub fn dev(&self, a: usize) -> String {
        sym(&self.p.devices[a].name)
    }
    pub fn seg(&self, s: SegId) -> String {
        sym(&self.p.seg_name(s))
    }
    pub fn term(&self, t: usize) -> String {
        sym(&self.p.term_name(&self.terms[t]))
    }
    pub fn attach(&self, t: usize, s: SegId) -> String {
        format!("a_{}_{}", self.term(t), self.seg(s))
    }
    /// May terminal t attach to segment s? (same net; pins on met1 only)
    pub fn can_attach(&self, t: usize, s: SegId) -> bool {
        let tm = &self.terms[t];
        tm.net == s.0 && !(matches!(tm.kind, TermKind::Pin(_)) && s.1 == Wire::Li1)
    }
    /// A device's fixed (slot, flip), if the order fixes it.
    pub fn fixed(&self, a: usize) -> Option<(i64, bool)> {
        self.p.fixed.as_ref()?.places[a]
    }
    /// The slot of device a: a number when fixed, else its constant.
    pub fn slot(&self, a: usize) -> String {
        match self.fixed(a) {
            Some((sl, _)) => sl.to_string(),
            None => format!("slot_{}", self.dev(a)),
        }
    }
    /// The column of terminal t as an SMT term (a number when fixed).
    pub fn col(&self, t: usize) -> String {
        if let Some(c) = self.fixed_col(t) {
            return i(c);
        }
        match self.terms[t].kind {
            TermKind::Gate(a) => self.gate_col(a),
            TermKind::Diff(a, drain) => {
                let (flipped, plain) = if drain { (0, 2) } else { (2, 0) };
                format!("(+ (* 2 slot_{d}) (ite flip_{d} {flipped} {plain}))", d = self.dev(a))
            }
            TermKind::Pin(k) => match self.p.pins[k].side {
                Side::Left => "(- 1)".into(),
                Side::Right => format!("(+ (* 2 {}) 1)", self.width()),
            },
        }
    }
    /// The column of terminal t when its device is fixed (pins: when the width is).
    pub fn fixed_col(&self, t: usize) -> Option<i64> {
        match self.terms[t].kind {
            TermKind::Gate(a) => self.fixed(a).map(|(sl, _)| 2 * sl + 1),
            TermKind::Diff(a, drain) => self.fixed(a).map(|(sl, fl)| 2 * sl + if drain != fl { 2 } else { 0 }),
            TermKind::Pin(k) => match self.p.pins[k].side {
                Side::Left => Some(-1),
                Side::Right => self.p.fixed.as_ref().and_then(|f| f.width).map(|w| 2 * w + 1),
            },
        }
    }
    pub fn gate_col(&self, a: usize) -> String {
        match self.fixed(a) {
            Some((sl, _)) => (2 * sl + 1).to_string(),
            None => format!("(+ (* 2 slot_{}) 1)", self.dev(a)),
        }
    }
    /// The width in slots: a number when fixed, else its constant.
    pub fn width(&self) -> String {
        match self.p.fixed.as_ref().and_then(|f| f.width) {
            Some(w) => w.to_string(),
            None => "width".into(),
        }
    }
    /// Is the width a constant of the model?
    pub fn free_width(&self) -> bool {
        self.p.fixed.as_ref().and_then(|f| f.width).is_none()
    }
    /// Diffusion terminals t, u of one net that can share a node.
    pub fn may_share(&self, t: usize, u: usize) -> Option<String> {
        let (TermKind::Diff(a, _), TermKind::Diff(b, _)) = (self.terms[t].kind, self.terms[u].kind) else { return None };
        if a == b || self.terms[t].net != self.terms[u].net || self.p.devices[a].strip != self.p.devices[b].strip {
            return None;
        }
        if let (Some(x), Some(y)) = (self.fixed_col(t), self.fixed_col(u)) {
            return (x == y).then(|| "true".to_string());
        }
        Some(format!("(= {} {})", self.col(t), self.col(u)))
    }
}

/// The SMT-LIB2 text of the problem.
pub fn write(p: &Problem) -> String {
    let mut w = W { out: String::new(), anonymous: p.fixed.is_some() };
    let nm = Names::new(p);
    let t = p.template;
    let (blo, bhi) = (t.band_lo, t.band_hi());
    let g = p.max_slots;
    // The whole model's domains are one step looser than every named bound
    // (slot_range 0..g-1, width_max 1..g, edge -1..2g+1), so that a named
    // bound never holds merely by its domain and shows in a core when it
    // binds (columns of slots -1..g, pins at width g+1: -3..2g+3). A fixed
    // order reports no core and keeps the tight domains its work limit was
    // measured with.
    let loose = if w.anonymous { 0 } else { 1 };
    let (cmin, cmax) = (-1 - 2 * loose, 2 * g + 1 + 2 * loose);
    writeln!(w.out, "; placement of {} at a pitch of {} tracks (data band {}..={}), at most {} slots", p.cell, t.pitch, blo, bhi, g).unwrap();
    writeln!(w.out, "(set-option :produce-unsat-cores true)\n(set-logic QF_LIA)").unwrap();
    if w.anonymous {
        writeln!(w.out, "; a fixed order: constraints unnamed, one name for the whole restriction").unwrap();
        writeln!(w.out, "(assert (! true :named restricted_order))").unwrap();
    }

    // Declarations with their domains.
    if nm.free_width() {
        w.int("width", 0, g + loose);
    }
    for a in 0..p.devices.len() {
        let d = nm.dev(a);
        if nm.fixed(a).is_none() {
            w.int(&format!("slot_{d}"), -loose, g);
            w.bool(&format!("flip_{d}"));
        }
        w.int(&format!("pad_{d}"), 0, t.pitch);
    }
    for &s in &nm.segs {
        let n = nm.seg(s);
        w.bool(&format!("u_{n}"));
        w.int(&format!("t_{n}"), 0, t.pitch);
        w.int(&format!("lo_{n}"), cmin, cmax);
        w.int(&format!("hi_{n}"), cmin, cmax);
    }
    for (ti, tm) in nm.terms.iter().enumerate() {
        let n = nm.term(ti);
        if matches!(tm.kind, TermKind::Diff(..)) {
            w.bool(&format!("st_{n}"));
            w.int(&format!("e_{n}"), 0, t.pitch);
        }
        if !matches!(tm.kind, TermKind::Pin(_)) {
            w.bool(&format!("hm_{n}"));
            w.int(&format!("mt_{n}"), 0, t.pitch);
        }
        for &s in &nm.segs {
            if nm.can_attach(ti, s) {
                w.bool(&nm.attach(ti, s));
            }
        }
    }

    // Width and device order (for fixed devices checked in Rust: order::valid).
    if nm.free_width() {
        w.assert("width_max", &format!("(and (>= width 1) (<= width {g}))"));
    }
    let wd = nm.width();
    for a in (0..p.devices.len()).filter(|&a| nm.fixed(a).is_none()) {
        let d = nm.dev(a);
        w.assert(&format!("slot_range_{d}"), &format!("(and (>= slot_{d} 0) (< slot_{d} {wd}))"));
    }
    for s in [Strip::N, Strip::P] {
        let ds = p.strip_devices(s);
        if ds.len() > 1 && ds.iter().any(|&a| nm.fixed(a).is_none()) {
            let slots: Vec<String> = ds.iter().map(|&a| nm.slot(a)).collect();
            w.assert(&format!("order_{}", s.tag()), &format!("(distinct {})", slots.join(" ")));
        }
        // Neighbours share the node between them: the right terminal of the
        // left device is the left terminal of the right one.
        for (x, &a) in ds.iter().enumerate() {
            for &b in &ds[x + 1..] {
                if nm.fixed(a).is_some() && nm.fixed(b).is_some() {
                    continue;
                }
                let (da, db) = (nm.dev(a), nm.dev(b));
                let lit = |dev: usize, f: bool| -> String {
                    match nm.fixed(dev) {
                        Some((_, fl)) => if fl == f { "true".into() } else { "false".into() },
                        None => if f { format!("flip_{}", nm.dev(dev)) } else { format!("(not flip_{})", nm.dev(dev)) },
                    }
                };
                let fits = |l: usize, r: usize| -> String {
                    let (dl, dr) = (&p.devices[l], &p.devices[r]);
                    let mut ok = Vec::new();
                    for fl in [false, true] {
                        for fr in [false, true] {
                            let right_of_l = if fl { dl.s } else { dl.d };
                            let left_of_r = if fr { dr.d } else { dr.s };
                            if right_of_l == left_of_r {
                                ok.push(format!("(and {} {})", lit(l, fl), lit(r, fr)));
                            }
                        }
                    }
                    or(&ok)
                };
                let (sa, sb) = (nm.slot(a), nm.slot(b));
                w.assert(
                    &format!("share_{da}_{db}"),
                    &format!("(and (=> (= {sb} (+ {sa} 1)) {}) (=> (= {sa} (+ {sb} 1)) {}))", fits(a, b), fits(b, a)),
                );
            }
        }
    }

    // Pin windows: each reaches into the band. Implied by the segments' band
    // and attachment constraints, but stated on its own so that a pitch whose
    // band misses a pin's window is unsat with that one name as its core,
    // without a search over the rest (the full adder's whole model at 21).
    for (k, pin) in p.pins.iter().enumerate() {
        let n = sym(&p.term_name(&Terminal { net: pin.net, kind: TermKind::Pin(k) }));
        w.assert(&format!("band_lo_window_{n}"), &format!("(>= {} {blo})", i(pin.hi)));
        w.assert(&format!("pitch_window_{n}"), &format!("(<= {} {bhi})", i(pin.lo)));
    }

    // Gate pads.
    for a in 0..p.devices.len() {
        let d = nm.dev(a);
        w.assert(&format!("band_lo_pad_{d}"), &format!("(>= pad_{d} {blo})"));
        w.assert(&format!("pitch_pad_{d}"), &format!("(<= pad_{d} {bhi})"));
    }
    for a in p.strip_devices(Strip::N) {
        for b in p.strip_devices(Strip::P) {
            let (an, bn) = (nm.dev(a), nm.dev(b));
            match (nm.fixed(a), nm.fixed(b)) {
                (Some(x), Some(y)) if x.0 != y.0 => {}
                (Some(_), Some(_)) => w.assert(&format!("poly2_{an}_{bn}"), &format!("(>= pad_{bn} (+ pad_{an} 2))")),
                _ => w.assert(&format!("poly2_{an}_{bn}"), &format!("(=> (= {} {}) (>= pad_{bn} (+ pad_{an} 2)))", nm.slot(a), nm.slot(b))),
            }
        }
    }

    // Segments: in the band, inside the cell, at least two columns long, ends
    // on attached terminals, used in order.
    for &s in &nm.segs {
        let n = nm.seg(s);
        let (net, wire, j) = s;
        w.assert(&format!("band_lo_wire_{n}"), &format!("(=> u_{n} (>= t_{n} {blo}))"));
        w.assert(&format!("pitch_wire_{n}"), &format!("(=> u_{n} (<= t_{n} {bhi}))"));
        let lo_min = if wire == Wire::Met1 && p.has_pin(net, Side::Left) { "(- 1)" } else { "0" };
        let hi_max = if wire == Wire::Met1 && p.has_pin(net, Side::Right) { format!("(+ (* 2 {}) 1)", nm.width()) } else { format!("(* 2 {})", nm.width()) };
        w.assert(&format!("edge_{n}"), &format!("(=> u_{n} (and (>= lo_{n} {lo_min}) (<= hi_{n} {hi_max})))"));
        w.assert(&format!("span_{n}"), &format!("(=> u_{n} (>= hi_{n} (+ lo_{n} 1)))"));
        let mut at_lo = Vec::new();
        let mut at_hi = Vec::new();
        for ti in 0..nm.terms.len() {
            if nm.can_attach(ti, s) {
                let a = nm.attach(ti, s);
                at_lo.push(format!("(and {a} (= lo_{n} {}))", nm.col(ti)));
                at_hi.push(format!("(and {a} (= hi_{n} {}))", nm.col(ti)));
            }
        }
        w.assert(&format!("ends_{n}"), &format!("(=> u_{n} (and {} {}))", or(&at_lo), or(&at_hi)));
        if j > 0 {
            let prev = nm.seg((net, wire, j - 1));
            w.assert(&format!("seg_order_{n}"), &format!("(=> u_{n} (and u_{prev} (<= lo_{prev} lo_{n})))"));
        }
    }

    // Attachments.
    for (ti, tm) in nm.terms.iter().enumerate() {
        for &s in &nm.segs {
            if !nm.can_attach(ti, s) {
                continue;
            }
            let n = nm.seg(s);
            let c = nm.col(ti);
            let mut parts = vec![format!("u_{n}"), format!("(<= lo_{n} {c})"), format!("(<= {c} hi_{n})")];
            if s.1 == Wire::Met1 && !matches!(tm.kind, TermKind::Pin(_)) {
                // one mcon per terminal: every met1 segment it touches is on that mcon's track
                let tn = nm.term(ti);
                parts.push(format!("hm_{tn}"));
                parts.push(format!("(= t_{n} mt_{tn})"));
            }
            match tm.kind {
                TermKind::Gate(a) => parts.push(format!("(= t_{n} pad_{})", nm.dev(a))),
                TermKind::Diff(a, _) => {
                    let tn = nm.term(ti);
                    parts.push(format!("st_{tn}"));
                    parts.push(if p.devices[a].strip == Strip::N { format!("(<= t_{n} e_{tn})") } else { format!("(>= t_{n} e_{tn})") });
                }
                TermKind::Pin(k) => {
                    let pin = &p.pins[k];
                    parts.push(format!("(>= t_{n} {})", i(pin.lo)));
                    parts.push(format!("(<= t_{n} {})", i(pin.hi)));
                }
            }
            w.assert(&format!("attach_{}_{n}", nm.term(ti)), &format!("(=> {} {})", nm.attach(ti, s), and(&parts)));
        }
    }

    // Straps: present when attached, inside the band, ending at the farthest
    // attached track.
    for (ti, tm) in nm.terms.iter().enumerate() {
        if !matches!(tm.kind, TermKind::Diff(..)) {
            continue;
        }
        let tn = nm.term(ti);
        let atts: Vec<(String, String)> =
            nm.segs.iter().filter(|&&s| nm.can_attach(ti, s)).map(|&s| (nm.attach(ti, s), nm.seg(s))).collect();
        w.assert(&format!("strap_{tn}"), &format!("(= st_{tn} {})", or(&atts.iter().map(|x| x.0.clone()).collect::<Vec<_>>())));
        w.assert(&format!("band_lo_strap_{tn}"), &format!("(=> st_{tn} (>= e_{tn} {blo}))"));
        w.assert(&format!("pitch_strap_{tn}"), &format!("(=> st_{tn} (<= e_{tn} {bhi}))"));
        let ends: Vec<String> = atts.iter().map(|(a, s)| format!("(and {a} (= e_{tn} t_{s}))")).collect();
        w.assert(&format!("strap_end_{tn}"), &format!("(=> st_{tn} {})", or(&ends)));
    }

    // A terminal has an mcon when it touches a met1 segment.
    for (ti, tm) in nm.terms.iter().enumerate() {
        if matches!(tm.kind, TermKind::Pin(_)) {
            continue;
        }
        let tn = nm.term(ti);
        let atts: Vec<String> = nm.segs.iter().filter(|&&s| s.1 == Wire::Met1 && nm.can_attach(ti, s)).map(|&s| nm.attach(ti, s)).collect();
        w.assert(&format!("mcon_at_{tn}"), &format!("(= hm_{tn} {})", or(&atts)));
    }

    // Connectivity, without integer levels: from the root terminal (and the
    // terminal that shares its node, if any) segments are reached hop by hop
    // through terminals on two of them; a net has at most 2 x max_segments
    // segments, so that many hops reach all. Every segment in use must be
    // reached, and every terminal must touch a reached segment, itself or
    // through the terminal it shares a node with, or share the root's node.
    for net in 0..p.n_signal {
        let Some(root) = p.root(net) else { continue };
        let segs: Vec<SegId> = nm.segs.iter().copied().filter(|s| s.0 == net).collect();
        let mates = |ti: usize| -> Vec<(usize, String)> {
            (0..nm.terms.len()).filter_map(|ui| nm.may_share(ti, ui).map(|c| (ui, c))).collect()
        };
        // terminal ti, or its node-mate, touches segment s
        let touches = |ti: usize, s: SegId| -> String {
            let mut v = Vec::new();
            if nm.can_attach(ti, s) {
                v.push(nm.attach(ti, s));
            }
            for (ui, same) in mates(ti) {
                if nm.can_attach(ui, s) {
                    v.push(format!("(and {same} {})", nm.attach(ui, s)));
                }
            }
            or(&v)
        };
        let hops = segs.len().saturating_sub(1);
        for (x, &s1) in segs.iter().enumerate() {
            for &s2 in &segs[x + 1..] {
                let mut v = Vec::new();
                for ti in 0..nm.terms.len() {
                    if nm.terms[ti].net != net {
                        continue;
                    }
                    if nm.can_attach(ti, s1) {
                        let other = touches(ti, s2);
                        if other != "false" {
                            v.push(format!("(and {} {other})", nm.attach(ti, s1)));
                        }
                    }
                }
                let (a, b) = (nm.seg(s1), nm.seg(s2));
                w.bool(&format!("jn_{a}_{b}"));
                w.assert(&format!("join_{a}_{b}"), &format!("(= jn_{a}_{b} {})", or(&v)));
            }
        }
        let jn = |s1: SegId, s2: SegId| {
            let (x, y) = (segs.iter().position(|&q| q == s1).unwrap(), segs.iter().position(|&q| q == s2).unwrap());
            let (a, b) = if x < y { (s1, s2) } else { (s2, s1) };
            format!("jn_{}_{}", nm.seg(a), nm.seg(b))
        };
        for h in 0..=hops {
            for &s in &segs {
                let n = nm.seg(s);
                w.bool(&format!("rc{h}_{n}"));
                let e = if h == 0 {
                    touches(root, s)
                } else {
                    let mut v = vec![format!("rc{}_{n}", h - 1)];
                    for &o in segs.iter().filter(|&&o| o != s) {
                        v.push(format!("(and rc{}_{} {})", h - 1, nm.seg(o), jn(s, o)));
                    }
                    or(&v)
                };
                w.assert(&format!("reach{h}_{n}"), &format!("(= rc{h}_{n} {e})"));
            }
        }
        for &s in &segs {
            let n = nm.seg(s);
            w.assert(&format!("connect_{n}"), &format!("(=> u_{n} rc{hops}_{n})"));
        }
        for ti in 0..nm.terms.len() {
            if nm.terms[ti].net != net || ti == root {
                continue;
            }
            let mut v: Vec<String> = nm.may_share(ti, root).into_iter().collect();
            for &s in &segs {
                let t = touches(ti, s);
                if t != "false" {
                    v.push(format!("(and {t} rc{hops}_{})", nm.seg(s)));
                }
            }
            w.assert(&format!("connect_{}", nm.term(ti)), &or(&v));
        }
    }

    // Conflicts between segments.
    let overlap = |a: &str, b: &str, slack: i64| format!("(<= lo_{a} (+ hi_{b} {slack})) (<= lo_{b} (+ hi_{a} {slack}))");
    let apart2 = |x: &str, y: &str| format!("(or (>= (- {x} {y}) 2) (>= (- {y} {x}) 2))");
    let is_pair = |a: usize, b: usize| p.pairs.iter().any(|&(x, y)| (x, y) == (a, b) || (y, x) == (a, b));
    for (x, &s1) in nm.segs.iter().enumerate() {
        for &s2 in &nm.segs[x + 1..] {
            if s1.1 != s2.1 {
                continue;
            }
            let (a, b) = (nm.seg(s1), nm.seg(s2));
            // Two segments on one track, of any nets, neither overlap nor
            // touch: met1 ends carry 0.29 um mcon pads, one column apart they
            // are 0.05 um apart (m1.2 wants 0.14, within one net too).
            let (kind, slack) = if s1.1 == Wire::Li1 { ("li1_li1", 0) } else { ("m1_m1", 1) };
            w.assert(&format!("{kind}_{a}_{b}"), &format!("(=> (and u_{a} u_{b} {}) (distinct t_{a} t_{b}))", overlap(&a, &b, slack)));
            if is_pair(s1.0, s2.0) {
                w.assert(
                    &format!("pair_apart_{a}_{b}"),
                    &format!("(=> (and u_{a} u_{b} {}) {})", overlap(&a, &b, 0), apart2(&format!("t_{a}"), &format!("t_{b}"))),
                );
            }
        }
    }
    // li1 segments against other nets' pads and straps.
    for &s in nm.segs.iter().filter(|s| s.1 == Wire::Li1) {
        let n = nm.seg(s);
        for (a, d) in p.devices.iter().enumerate() {
            if d.g == s.0 {
                continue;
            }
            let dn = nm.dev(a);
            let c = nm.gate_col(a);
            // the pad's li1 is 0.33 um tall: a wire one track away is 0.09 um
            // from it (li.3 wants 0.17)
            w.assert(
                &format!("li1_pad_{n}_{dn}"),
                &format!("(=> (and u_{n} (<= lo_{n} {c}) (<= {c} hi_{n})) {})", apart2(&format!("t_{n}"), &format!("pad_{dn}"))),
            );
        }
        for (ti, tm) in nm.terms.iter().enumerate() {
            let TermKind::Diff(a, _) = tm.kind else { continue };
            if tm.net == s.0 {
                continue;
            }
            let tn = nm.term(ti);
            let c = nm.col(ti);
            let clear = if p.devices[a].strip == Strip::N { format!("(> t_{n} e_{tn})") } else { format!("(< t_{n} e_{tn})") };
            w.assert(&format!("li1_strap_{n}_{tn}"), &format!("(=> (and u_{n} st_{tn} (<= lo_{n} {c}) (<= {c} hi_{n})) {clear})"));
        }
    }
    // Straps of one column from the two strips, of different nets.
    for (ti, tm) in nm.terms.iter().enumerate() {
        let TermKind::Diff(a, _) = tm.kind else { continue };
        if p.devices[a].strip != Strip::N {
            continue;
        }
        for (ui, um) in nm.terms.iter().enumerate() {
            let TermKind::Diff(b, _) = um.kind else { continue };
            if p.devices[b].strip != Strip::P || um.net == tm.net {
                continue;
            }
            let (tn, un) = (nm.term(ti), nm.term(ui));
            w.assert(
                &format!("strap_strap_{tn}_{un}"),
                &format!("(=> (and st_{tn} st_{un} (= {} {})) (< e_{tn} e_{un}))", nm.col(ti), nm.col(ui)),
            );
        }
    }
    // Two mcons within one column of each other, of any nets: on one track
    // they are 0.17 um apart (mcon.2 wants 0.19), one track apart their met1
    // pads (0.29 x 0.23 um) come 0.11 or 0.12 um apart (m1.2 wants 0.14).
    // One net's mcons at one place are one mcon.
    let sites: Vec<usize> = (0..nm.terms.len()).filter(|&ti| !matches!(nm.terms[ti].kind, TermKind::Pin(_))).collect();
    for (x, &t1) in sites.iter().enumerate() {
        for &t2 in &sites[x + 1..] {
            if let (Some(x), Some(y)) = (nm.fixed_col(t1), nm.fixed_col(t2)) {
                if (x - y).abs() > 1 {
                    continue;
                }
            }
            let (c1, c2) = (nm.col(t1), nm.col(t2));
            let (a, b) = (nm.term(t1), nm.term(t2));
            let same_place =
                if nm.terms[t1].net == nm.terms[t2].net { format!("(and (= {c1} {c2}) (= mt_{a} mt_{b}))") } else { "false".into() };
            w.assert(
                &format!("mcon_{a}_{b}"),
                &format!(
                    "(=> (and hm_{a} hm_{b} (<= (- {c1} {c2}) 1) (<= (- {c2} {c1}) 1)) (or {same_place} {}))",
                    apart2(&format!("mt_{a}"), &format!("mt_{b}"))
                ),
            );
        }
    }

    // Objective: width first, then the length of every wire in the band, in
    // tracks: segments, straps, and the gates' poly from strip to pad (a pull-
    // up's gate is the other rail: its poly beside this rail's strap is most of
    // the coupling between the two).
    if p.optimize {
        let mut terms = vec![format!("(* 64 {})", nm.width())];
        for &s in &nm.segs {
            let n = nm.seg(s);
            terms.push(format!("(ite u_{n} (+ (- hi_{n} lo_{n}) 2) 0)"));
        }
        for (ti, tm) in nm.terms.iter().enumerate() {
            let TermKind::Diff(a, _) = tm.kind else { continue };
            let tn = nm.term(ti);
            let len = if p.devices[a].strip == Strip::N { format!("(- e_{tn} {})", blo - 1) } else { format!("(- {} e_{tn})", bhi + 1) };
            terms.push(format!("(ite st_{tn} {len} 0)"));
        }
        for (a, d) in p.devices.iter().enumerate() {
            let dn = nm.dev(a);
            terms.push(if d.strip == Strip::N { format!("(- pad_{dn} {blo})") } else { format!("(- {bhi} pad_{dn})") });
        }
        writeln!(w.out, "(declare-const obj Int)").unwrap();
        writeln!(w.out, "(assert (= obj (+ {})))", terms.join(" ")).unwrap();
        writeln!(w.out, "(minimize obj)").unwrap();
    }
    w.out.push_str("(check-sat)\n");
    w.out
}
