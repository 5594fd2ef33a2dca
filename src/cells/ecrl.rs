//! Draws a two-strip ECRL cell from its schematic and a checked placement:
//! pull-down strip (nfet_01v8) at the bottom, cross-coupled pull-ups
//! (pfet_01v8) on the power-clock at the top, data band between.

use super::template as tp;
use crate::geom::{Cell, Label, Nm, Pin, PinUse, Rect};
use crate::place::check::Routed;
use crate::place::{Problem, Side, Solution, Strip, TermKind, Wire};
use crate::spice::Subckt;
use crate::tech::{rule, Layer};
use anyhow::{bail, Context, Result};

/// Licon centres for a strip of width w starting at y0 (licon.5c: 60 nm of
/// diffusion beyond the outer licons; licon.2: 170 nm between them).
fn licon_rows(y0: Nm, w: Nm) -> Vec<Nm> {
    let n = ((w - 120 - 170) / 340 + 1).max(1);
    let span = (n - 1) * 340;
    let first = y0 + w / 2 - span / 2;
    (0..n).map(|i| snap(first + 340 * i)).collect()
}

fn snap(v: Nm) -> Nm {
    (v / 5) * 5
}

fn um_to_nm(v: f64) -> Nm {
    (v * 1000.0).round() as Nm
}

/// The drawn cell and where its named nets can be reached (for tilers).
pub struct Drawn {
    pub cell: Cell,
    /// x of the PC bar (met1), where a tiler drops the via onto its phase track.
    pub pc_bar_x: Vec<Nm>,
}

pub fn draw(sub: &Subckt, p: &Problem, s: &Solution, r: &Routed, pins: &[(String, PinUse)]) -> Result<Drawn> {
    let pitch = p.template.pitch;
    let n = s.width;
    let w_cell = tp::cell_width(n);
    let h = tp::height(pitch);
    let mut c = Cell::new(&sub.name);
    c.boundary = Some(Rect::new(0, 0, w_cell, h));
    c.pins = pins.iter().map(|(n, u)| Pin { name: n.clone(), usage: *u }).collect();

    // Device sizes: each device its own width (the strips are bottom- and
    // top-aligned at the template's y), one length.
    for (i, d) in p.devices.iter().enumerate() {
        let sd = &sub.devices[i];
        if um_to_nm(sd.l_um) != 150 {
            bail!("{}: device {} has l={} um; the generator draws l=0.15 um only", sub.name, d.name, sd.l_um);
        }
        if d.w < rule("difftap.2") {
            bail!("{}: device {} is {} um wide, under difftap.2 ({} um)", sub.name, d.name, d.w as f64 / 1e3, rule("difftap.2") as f64 / 1e3);
        }
        if d.strip == Strip::N && tp::NDIFF_Y0 + d.w + rule("licon.14") + 85 > tp::track_y(tp::BAND_LO) {
            bail!("{}: nfet {} at {} um leaves no room under the data band (licon.14)", sub.name, d.name, d.w as f64 / 1e3);
        }
        if d.strip == Strip::P && tp::pdiff_y0(pitch) + d.w + rule("difftap.8") > tp::nwell_y(pitch).1 {
            bail!("{}: pfet {} at {} um does not fit in the n-well under the next bit", sub.name, d.name, d.w as f64 / 1e3);
        }
    }
    let ny0 = tp::NDIFF_Y0;
    let py0 = tp::pdiff_y0(pitch);
    let y_of = |st: Strip, w: Nm| if st == Strip::N { (ny0, ny0 + w) } else { (py0, py0 + w) };
    let max_w = |st: Strip| p.devices.iter().filter(|d| d.strip == st).map(|d| d.w).max().unwrap_or(420);

    // Wells and implants span the cell so that neighbours merge on abutment.
    let (nw0, nw1) = tp::nwell_y(pitch);
    c.add(Layer::Nwell, Rect::new(0, nw0, w_cell, nw1), Some("VPB"));
    c.add(Layer::Nsdm, Rect::new(0, ny0 - 125, w_cell, ny0 + max_w(Strip::N) + 125), None);
    c.add(Layer::Psdm, Rect::new(0, py0 - 125, w_cell, py0 + max_w(Strip::P) + 125), None);
    // Each device's diffusion from its left node column to its right one;
    // neighbours overlap on the node they share, a break leaves a gap.
    for (a, d) in p.devices.iter().enumerate() {
        let sl = s.places[a].slot;
        let (y0, y1) = y_of(d.strip, d.w);
        c.add(Layer::Diff, Rect::new(tp::col_x(2 * sl) - 145, y0, tp::col_x(2 * sl + 2) + 145, y1), None);
    }

    // Node contacts: the narrowest device at a node sets its licon rows.
    let node_w = |st: Strip, x: i64| -> Nm {
        p.devices
            .iter()
            .enumerate()
            .filter(|(a, d)| d.strip == st && (s.places[*a].slot == x || s.places[*a].slot + 1 == x))
            .map(|(_, d)| d.w)
            .min()
            .unwrap_or(420)
    };
    let contact_span = |st: Strip, x: i64| -> (Nm, Nm) {
        let (y0, y1) = y_of(st, node_w(st, x));
        let rows = licon_rows(y0, y1 - y0);
        (rows[0] - 85 - 80, rows[rows.len() - 1] + 85 + 80)
    };
    let strap_at = |st: Strip, x: i64| r.straps.iter().find(|q| q.strip == st && q.col == 2 * x);
    let mut pc_bar_x = Vec::new();
    let mut pc_cols = Vec::new();
    let (r0, r1) = tp::VGND_RAIL;
    c.add(Layer::Met1, Rect::new(0, r0, w_cell, r1), Some("VGND"));
    for (&(st, x), &net) in &r.nodes {
        let name = p.nets[net].clone();
        let cx = tp::col_x(2 * x);
        let (ly0, ly1) = contact_span(st, x);
        let signal = p.is_signal(net);
        // A signal node without a strap is a series-stack node: its diffusion
        // is the connection, it needs no contact.
        if signal && strap_at(st, x).is_none() {
            continue;
        }
        let (y0, y1) = y_of(st, node_w(st, x));
        for ry in licon_rows(y0, y1 - y0) {
            c.add(Layer::Licon, Rect::centered(cx, ry, 170, 170), Some(&name));
        }
        c.add(Layer::Li1, Rect::new(cx - 85, ly0, cx + 85, ly1), Some(&name));
        match (st, name.as_str()) {
            (Strip::N, "VGND") => {
                c.add(Layer::Li1, Rect::new(cx - 85, r0, cx + 85, ly1), Some("VGND"));
                c.add(Layer::Mcon, Rect::centered(cx, tp::track_y(0), 170, 170), Some("VGND"));
            }
            (Strip::P, "PC") => {
                let t0 = tp::pc_track(pitch, 0);
                c.add(Layer::Li1, Rect::new(cx - 85, ly0, cx + 85, tp::track_y(t0) + 85), Some("PC"));
                c.add(Layer::Mcon, Rect::centered(cx, tp::track_y(t0), 170, 170), Some("PC"));
                pc_cols.push(cx);
            }
            (_, _) if signal => {}
            _ => bail!("{}: {name} on the wrong strip", sub.name),
        }
    }

    // One PC bar over every PC node, covering all four phase tracks: a tiler
    // chooses the phase by where it drops the via (via.4a/via.5a: 320 x 260
    // landing). One bar, so that the cell's PC is one net before tiling.
    let (Some(&first), Some(&last)) = (pc_cols.first(), pc_cols.last()) else { bail!("{}: no PC node in the pull-up strip", sub.name) };
    let (t0, t3) = (tp::pc_track(pitch, 0), tp::pc_track(pitch, 3));
    let bar = Rect::new(first - 160, tp::track_y(t0) - 130, last + 160, tp::track_y(t3) + 130);
    c.add(Layer::Met1, bar, Some("PC"));
    c.labels.push(Label { layer: Layer::Met1, text: "PC".into(), x: first, y: tp::track_y(t0), pin_rect: bar });
    pc_bar_x.push(first);

    // Straps: li1 from the node's contacts to the farthest track they serve.
    for st in &r.straps {
        let x = st.col / 2;
        let cx = tp::col_x(st.col);
        let (ly0, ly1) = contact_span(st.strip, x);
        let y = tp::track_y(st.end);
        let rect = if st.strip == Strip::N { Rect::new(cx - 85, ly0, cx + 85, y + 85) } else { Rect::new(cx - 85, y - 85, cx + 85, ly1) };
        c.add(Layer::Li1, rect, Some(&p.nets[st.net]));
    }

    // Gates: poly line from the strip to its pad, pad with licon and npc.
    for (a, d) in p.devices.iter().enumerate() {
        let sl = s.places[a];
        let gx = tp::col_x(s.gate_col(a));
        let py = tp::track_y(sl.pad);
        let (y0, y1) = y_of(d.strip, d.w);
        let net = p.nets[d.g].clone();
        let line = if d.strip == Strip::N { Rect::new(gx - 75, y0 - 130, gx + 75, py) } else { Rect::new(gx - 75, py, gx + 75, y1 + 130) };
        c.add(Layer::Poly, line, Some(&net));
        c.add(Layer::Poly, Rect::centered(gx, py, 270, 330), Some(&net));
        c.add(Layer::Licon, Rect::centered(gx, py, 170, 170), Some(&net));
        c.add(Layer::Npc, Rect::centered(gx, py, 370, 370), None);
        c.add(Layer::Li1, Rect::centered(gx, py, 170, 330), Some(&net));
    }

    // Segments of the signal nets.
    for (&(net, wire, _), sg) in &s.segs {
        let y = tp::track_y(sg.track);
        match wire {
            Wire::Li1 => c.add(Layer::Li1, Rect::new(tp::col_x(sg.lo) - 85, y - 85, tp::col_x(sg.hi) + 85, y + 85), Some(&p.nets[net])),
            Wire::Met1 => {
                let xa = if sg.lo < 0 { 0 } else { tp::col_x(sg.lo) - 145 };
                let xb = if sg.hi > 2 * n { w_cell } else { tp::col_x(sg.hi) + 145 };
                c.add(Layer::Met1, Rect::new(xa, y - 70, xb, y + 70), Some(&p.nets[net]));
            }
        }
    }
    for m in &r.mcons {
        let (x, y) = (tp::col_x(m.col), tp::track_y(m.track));
        c.add(Layer::Mcon, Rect::centered(x, y, 170, 170), Some(&p.nets[m.net]));
        c.add(Layer::Met1, Rect::centered(x, y, 290, 230), Some(&p.nets[m.net]));
    }

    // Pin bars at the edges, on the pin windows; the label on the track the
    // pin's segment takes.
    let terms = p.terminals();
    for (k, pin) in p.pins.iter().enumerate() {
        let name = &p.nets[pin.net];
        let y0 = tp::track_y(pin.lo) - 70;
        let y1 = tp::track_y(pin.hi) + 70;
        let bar = match pin.side {
            Side::Left => Rect::new(0, y0, tp::PIN_BAR_W, y1),
            Side::Right => Rect::new(w_cell - tp::PIN_BAR_W, y0, w_cell, y1),
        };
        c.add(Layer::Met1, bar, Some(name));
        let ti = terms.iter().position(|t| t.kind == TermKind::Pin(k)).expect("pin terminal");
        let track = s.attach.iter().find(|(t, _)| *t == ti).map(|(_, id)| s.segs[id].track).unwrap_or(pin.lo);
        c.labels.push(Label { layer: Layer::Met1, text: name.clone(), x: (bar.x0 + bar.x1) / 2 / 5 * 5, y: tp::track_y(track), pin_rect: bar });
    }
    // Rail, well and substrate labels.
    let rail = Rect::new(0, r0, w_cell, r1);
    c.labels.push(Label { layer: Layer::Met1, text: "VGND".into(), x: w_cell / 2 / 5 * 5, y: tp::track_y(0), pin_rect: rail });
    let well = Rect::new(0, nw0, w_cell, nw1);
    c.labels.push(Label { layer: Layer::Nwell, text: "VPB".into(), x: 85, y: nw1 - 85, pin_rect: well });
    // The substrate label sits on a pull-down diffusion at a VGND node, where
    // Magic forms its pwell; its pin shape (pwell pin 122/16) is that
    // device's diffusion, which Magic's pwell already covers (diff grown by
    // 130 nm), so it adds no pwell of its own.
    let (vx, _) = r
        .nodes
        .iter()
        .find(|((st, _), &net)| *st == Strip::N && p.nets[net] == "VGND")
        .map(|((_, x), _)| (*x, ()))
        .context("no VGND node in the pull-down strip")?;
    let a = p
        .devices
        .iter()
        .enumerate()
        .position(|(a, d)| d.strip == Strip::N && (s.places[a].slot == vx || s.places[a].slot + 1 == vx))
        .expect("a device at the node");
    let sl = s.places[a].slot;
    let w = p.devices[a].w;
    let ndiff = Rect::new(tp::col_x(2 * sl) - 145, ny0, tp::col_x(2 * sl + 2) + 145, ny0 + w);
    c.labels.push(Label { layer: Layer::Pwell, text: "VGND".into(), x: tp::col_x(2 * vx), y: ny0 + w / 2, pin_rect: ndiff });
    Ok(Drawn { cell: c, pc_bar_x })
}
