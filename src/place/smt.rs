//! Writes a placement `Problem` as SMT-LIB2 (QF_LIA). Every constraint is a
//! named assertion, so that an unsat answer names the constraints that bind.
//! Names: slot_/flip_/pad_/padm_<device>, node_<strip>_<i>,
//! L_/M_/useL_/useM_/loL_/hiL_/loM_/hiM_<net>, sL_/sM_<strip>_<i>.

use super::data::*;
use std::fmt::Write;

/// SMT names must be simple symbols; net and device names are [A-Za-z0-9_].
fn sym(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

struct W {
    out: String,
}

impl W {
    fn int(&mut self, n: &str) {
        writeln!(self.out, "(declare-const {n} Int)").unwrap();
    }
    fn bool(&mut self, n: &str) {
        writeln!(self.out, "(declare-const {n} Bool)").unwrap();
    }
    fn assert(&mut self, name: &str, e: &str) {
        writeln!(self.out, "(assert (! {e} :named {name}))").unwrap();
    }
}

fn i(v: i64) -> String {
    if v < 0 {
        format!("(- {})", -v)
    } else {
        v.to_string()
    }
}

/// The SMT-LIB2 text of the problem.
pub fn write(p: &Problem) -> String {
    let mut w = W { out: String::new() };
    let t = p.template;
    let (blo, bhi) = (t.band_lo, t.band_hi());
    let n = p.width() as i64;
    let k = p.n_signal;
    writeln!(w.out, "; placement of {} at a pitch of {} tracks (data band {}..={})", p.cell, t.pitch, blo, bhi).unwrap();
    writeln!(w.out, "(set-option :produce-unsat-cores true)\n(set-logic QF_LIA)").unwrap();

    let dn: Vec<String> = p.devices.iter().map(|d| sym(&d.name)).collect();
    let nn: Vec<String> = p.nets.iter().map(|s| sym(s)).collect();
    for d in &dn {
        w.int(&format!("slot_{d}"));
        w.bool(&format!("flip_{d}"));
        w.int(&format!("pad_{d}"));
        w.bool(&format!("padm_{d}"));
    }
    for s in [Strip::N, Strip::P] {
        for x in 0..=n {
            w.int(&format!("node_{}_{x}", s.tag()));
            w.bool(&format!("sL_{}_{x}", s.tag()));
            w.bool(&format!("sM_{}_{x}", s.tag()));
        }
    }
    for net in &nn[..k] {
        for v in ["L", "M", "loL", "hiL", "loM", "hiM"] {
            w.int(&format!("{v}_{net}"));
        }
        w.bool(&format!("useL_{net}"));
        w.bool(&format!("useM_{net}"));
    }

    // Device order and diffusion sharing.
    for s in [Strip::N, Strip::P] {
        let ds = p.strip_devices(s);
        let slots: Vec<String> = ds.iter().map(|&a| format!("slot_{}", dn[a])).collect();
        if slots.len() > 1 {
            w.assert(&format!("order_{}", s.tag()), &format!("(distinct {})", slots.join(" ")));
        }
        for &a in &ds {
            let d = &p.devices[a];
            let dname = &dn[a];
            w.assert(&format!("slot_range_{dname}"), &format!("(and (>= slot_{dname} 0) (< slot_{dname} {n}))"));
            let left = format!("(ite flip_{dname} {} {})", d.d, d.s);
            let right = format!("(ite flip_{dname} {} {})", d.s, d.d);
            let mut parts = Vec::new();
            for x in 0..n {
                parts.push(format!("(=> (= slot_{dname} {x}) (and (= node_{}_{x} {left}) (= node_{}_{} {right})))", s.tag(), s.tag(), x + 1));
            }
            w.assert(&format!("share_{dname}"), &format!("(and {})", parts.join(" ")));
        }
    }
    // A node column holds one signal net: a strap runs through the whole band.
    for x in 0..=n {
        w.assert(
            &format!("strap_one_net_{x}"),
            &format!("(=> (and (< node_n_{x} {k}) (< node_p_{x} {k})) (= node_n_{x} node_p_{x}))"),
        );
    }

    // Gate pads.
    let col = |a: usize| format!("(+ (* 2 slot_{}) 1)", dn[a]);
    for (a, d) in p.devices.iter().enumerate() {
        let dname = &dn[a];
        w.assert(&format!("band_lo_pad_{dname}"), &format!("(>= pad_{dname} {blo})"));
        w.assert(&format!("pitch_pad_{dname}"), &format!("(<= pad_{dname} {bhi})"));
        let g = &nn[d.g];
        let c = col(a);
        w.assert(
            &format!("pad_attach_{dname}"),
            &format!(
                "(ite padm_{dname} (and useM_{g} (= pad_{dname} M_{g}) (<= loM_{g} {c}) (<= {c} hiM_{g})) (and useL_{g} (= pad_{dname} L_{g}) (<= loL_{g} {c}) (<= {c} hiL_{g})))"
            ),
        );
    }
    for a in p.strip_devices(Strip::N) {
        for b in p.strip_devices(Strip::P) {
            let (an, bn) = (&dn[a], &dn[b]);
            w.assert(
                &format!("poly2_{an}_{bn}"),
                &format!("(=> (= slot_{an} slot_{bn}) (>= pad_{bn} (+ pad_{an} 2)))"),
            );
        }
    }

    // Straps attach to the wires of their net.
    for s in [Strip::N, Strip::P] {
        let st = s.tag();
        for x in 0..=n {
            let c = 2 * x;
            let mut parts = Vec::new();
            for (ni, net) in nn[..k].iter().enumerate() {
                parts.push(format!(
                    "(=> (= node_{st}_{x} {ni}) (and (or sL_{st}_{x} sM_{st}_{x}) (=> sL_{st}_{x} (and useL_{net} (<= loL_{net} {c}) (<= {c} hiL_{net}))) (=> sM_{st}_{x} (and useM_{net} (<= loM_{net} {c}) (<= {c} hiM_{net})))))"
                ));
            }
            w.assert(&format!("strap_attach_{st}_{x}"), &format!("(and {})", parts.join(" ")));
        }
    }

    // Wires: ranges, bridges, pins.
    for (ni, net) in nn[..k].iter().enumerate() {
        w.assert(&format!("band_lo_wire_{net}"), &format!("(and (>= L_{net} {blo}) (>= M_{net} {blo}))"));
        w.assert(&format!("pitch_wire_{net}"), &format!("(and (<= L_{net} {bhi}) (<= M_{net} {bhi}))"));
        w.assert(
            &format!("span_{net}"),
            &format!("(and (<= loL_{net} hiL_{net}) (<= loM_{net} hiM_{net}) (>= loL_{net} (- 1)) (<= hiL_{net} {}) (>= loM_{net} (- 1)) (<= hiM_{net} {}))", 2 * n + 1, 2 * n + 1),
        );
        let mut bridges = Vec::new();
        for s in [Strip::N, Strip::P] {
            for x in 0..=n {
                bridges.push(format!("(and (= node_{}_{x} {ni}) sL_{}_{x} sM_{}_{x})", s.tag(), s.tag(), s.tag()));
            }
        }
        w.assert(&format!("bridge_{net}"), &format!("(=> (and useL_{net} useM_{net}) (or {}))", bridges.join(" ")));
    }
    for pin in &p.pins {
        let net = &nn[pin.net];
        let edge = match pin.side {
            Side::Left => format!("(<= loM_{net} (- 1))"),
            Side::Right => format!("(>= hiM_{net} {})", 2 * n + 1),
        };
        w.assert(
            &format!("pin_{net}"),
            &format!("(and useM_{net} {edge} (>= M_{net} {}) (<= M_{net} {}))", i(pin.lo), i(pin.hi)),
        );
    }
    // Only pins reach the cell edges.
    for (ni, net) in nn[..k].iter().enumerate() {
        let left = p.pins.iter().any(|q| q.net == ni && q.side == Side::Left);
        let right = p.pins.iter().any(|q| q.net == ni && q.side == Side::Right);
        let mut parts = vec![format!("(>= loL_{net} 0)"), format!("(<= hiL_{net} {})", 2 * n)];
        if !left {
            parts.push(format!("(>= loM_{net} 0)"));
        }
        if !right {
            parts.push(format!("(<= hiM_{net} {})", 2 * n));
        }
        w.assert(&format!("edge_{net}"), &format!("(and {})", parts.join(" ")));
    }

    // Conflicts.
    for (ni, net) in nn[..k].iter().enumerate() {
        // li1 wire across another net's strap.
        for s in [Strip::N, Strip::P] {
            for x in 0..=n {
                let st = s.tag();
                w.assert(
                    &format!("li1_strap_{net}_{st}_{x}"),
                    &format!(
                        "(not (and useL_{net} (<= loL_{net} {c}) (<= {c} hiL_{net}) (< node_{st}_{x} {k}) (distinct node_{st}_{x} {ni})))",
                        c = 2 * x
                    ),
                );
            }
        }
        // li1 wire beside another net's pad (the pad's li1 is 330 nm tall).
        for (a, d) in p.devices.iter().enumerate() {
            if d.g == ni {
                continue;
            }
            let dname = &dn[a];
            let c = col(a);
            w.assert(
                &format!("li1_pad_{net}_{dname}"),
                &format!("(=> (and useL_{net} (<= loL_{net} {c}) (<= {c} hiL_{net})) (or (>= (- L_{net} pad_{dname}) 2) (>= (- pad_{dname} L_{net}) 2)))"),
            );
        }
        for (mi, other) in nn[..k].iter().enumerate().skip(ni + 1) {
            let _ = mi;
            w.assert(
                &format!("li1_li1_{net}_{other}"),
                &format!("(=> (and useL_{net} useL_{other} (<= loL_{net} hiL_{other}) (<= loL_{other} hiL_{net})) (distinct L_{net} L_{other}))"),
            );
            // met1: mcon pads one column apart are 50 nm apart, so spans one
            // column apart conflict too (m1.2).
            w.assert(
                &format!("m1_m1_{net}_{other}"),
                &format!("(=> (and useM_{net} useM_{other} (<= loM_{net} (+ hiM_{other} 1)) (<= loM_{other} (+ hiM_{net} 1))) (distinct M_{net} M_{other}))"),
            );
        }
    }
    // mcons one column apart on neighbouring tracks: their met1 pads
    // (290 x 230) come 121 nm apart corner to corner (m1.2 wants 140).
    for (a, d) in p.devices.iter().enumerate() {
        let dname = &dn[a];
        for s in [Strip::N, Strip::P] {
            let st = s.tag();
            for x in 0..=n {
                let mut parts = Vec::new();
                for (mi, m) in nn[..k].iter().enumerate() {
                    if mi == d.g {
                        continue;
                    }
                    parts.push(format!("(=> (= node_{st}_{x} {mi}) (or (>= (- pad_{dname} M_{m}) 2) (>= (- M_{m} pad_{dname}) 2)))"));
                }
                if parts.is_empty() {
                    continue;
                }
                w.assert(
                    &format!("ct_diag_{dname}_{st}_{x}"),
                    &format!(
                        "(=> (and padm_{dname} sM_{st}_{x} (or (= (+ (* 2 slot_{dname}) 1) (+ {c} 1)) (= (+ (* 2 slot_{dname}) 1) (- {c} 1)))) (and {}))",
                        parts.join(" "),
                        c = 2 * x
                    ),
                );
            }
        }
    }
    w.out.push_str("(check-sat)\n");
    w.out
}
