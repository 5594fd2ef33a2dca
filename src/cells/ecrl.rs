//! Draws a two-strip ECRL cell from its schematic and a checked placement:
//! pull-down strip (nfet_01v8) at the bottom, cross-coupled pull-ups
//! (pfet_01v8) on the power-clock at the top, data band between.

use super::template as tp;
use crate::geom::{Cell, Label, Nm, Pin, PinUse, Rect};
use crate::place::check::Spans;
use crate::place::{Problem, Side, Solution, Strip};
use crate::spice::Subckt;
use crate::tech::Layer;
use anyhow::{bail, Result};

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

pub fn draw(sub: &Subckt, p: &Problem, s: &Solution, spans: &Spans, pins: &[(String, PinUse)]) -> Result<Drawn> {
    let pitch = p.template.pitch;
    let n = p.width() as i64;
    let lay = s.layout(p)?;
    let w_cell = tp::cell_width(n);
    let h = tp::height(pitch);
    let mut c = Cell::new(&sub.name);
    c.boundary = Some(Rect::new(0, 0, w_cell, h));
    c.pins = pins.iter().map(|(n, u)| Pin { name: n.clone(), usage: *u }).collect();

    // Device widths: one per strip (the strip is one diffusion).
    let mut strip_w = std::collections::BTreeMap::new();
    for (i, d) in p.devices.iter().enumerate() {
        let sd = &sub.devices[i];
        let (w, l) = (um_to_nm(sd.w_um), um_to_nm(sd.l_um));
        if l != 150 {
            bail!("{}: device {} has l={} um; the generator draws l=0.15 um only", sub.name, d.name, sd.l_um);
        }
        if let Some(&o) = strip_w.get(&d.strip) {
            if o != w {
                bail!("{}: devices of one strip must share a width ({} um and {} um)", sub.name, o as f64 / 1e3, sd.w_um);
            }
        }
        strip_w.insert(d.strip, w);
    }
    let wn = strip_w[&Strip::N];
    let wp = strip_w[&Strip::P];
    if wn < 420 || wp < 420 {
        bail!("{}: width below difftap.2 (0.42 um)", sub.name);
    }
    let ny0 = tp::NDIFF_Y0;
    let py0 = tp::pdiff_y0(pitch);
    if ny0 + wn + 190 + 85 > tp::track_y(tp::BAND_LO) {
        bail!("{}: nfet width {} um leaves no room under the data band (licon.14)", sub.name, wn as f64 / 1e3);
    }
    let strip_y = |st: Strip| if st == Strip::N { (ny0, ny0 + wn) } else { (py0, py0 + wp) };
    let x_lo = tp::col_x(0) - 145;
    let x_hi = tp::col_x(2 * n) + 145;

    // Wells and implants span the cell so that neighbours merge on abutment.
    let (nw0, nw1) = tp::nwell_y(pitch);
    c.add(Layer::Nwell, Rect::new(0, nw0, w_cell, nw1), Some("VPB"));
    c.add(Layer::Nsdm, Rect::new(0, ny0 - 125, w_cell, ny0 + wn + 125), None);
    c.add(Layer::Psdm, Rect::new(0, py0 - 125, w_cell, py0 + wp + 125), None);
    for st in [Strip::N, Strip::P] {
        let (y0, y1) = strip_y(st);
        c.add(Layer::Diff, Rect::new(x_lo, y0, x_hi, y1), None);
    }

    // Diffusion contacts and their li1.
    let contact_span = |st: Strip| -> (Nm, Nm) {
        let (y0, y1) = strip_y(st);
        let rows = licon_rows(y0, y1 - y0);
        (rows[0] - 85 - 80, rows[rows.len() - 1] + 85 + 80)
    };
    for st in [Strip::N, Strip::P] {
        let (y0, y1) = strip_y(st);
        for x in 0..=n {
            let net = lay.nodes[&st][x as usize];
            let cx = tp::col_x(2 * x);
            for ry in licon_rows(y0, y1 - y0) {
                c.add(Layer::Licon, Rect::centered(cx, ry, 170, 170), Some(&p.nets[net]));
            }
            let (ly0, ly1) = contact_span(st);
            c.add(Layer::Li1, Rect::new(cx - 85, ly0, cx + 85, ly1), Some(&p.nets[net]));
        }
    }

    // Power nodes: VGND down to the rail, PC up to its met1 bar.
    let mut pc_bar_x = Vec::new();
    let (r0, r1) = tp::VGND_RAIL;
    c.add(Layer::Met1, Rect::new(0, r0, w_cell, r1), Some("VGND"));
    for st in [Strip::N, Strip::P] {
        for x in 0..=n {
            let net = &p.nets[lay.nodes[&st][x as usize]];
            let cx = tp::col_x(2 * x);
            let (ly0, ly1) = contact_span(st);
            match (st, net.as_str()) {
                (Strip::N, "VGND") => {
                    c.add(Layer::Li1, Rect::new(cx - 85, r0, cx + 85, ly1), Some("VGND"));
                    c.add(Layer::Mcon, Rect::centered(cx, tp::track_y(0), 170, 170), Some("VGND"));
                }
                (Strip::P, "PC") => {
                    let t0 = tp::pc_track(pitch, 0);
                    let t3 = tp::pc_track(pitch, 3);
                    c.add(Layer::Li1, Rect::new(cx - 85, ly0, cx + 85, tp::track_y(t0) + 85), Some("PC"));
                    c.add(Layer::Mcon, Rect::centered(cx, tp::track_y(t0), 170, 170), Some("PC"));
                    // The bar covers all four phase tracks: a tiler chooses the phase
                    // by where it drops the via (via.4a/via.5a: 320 x 260 landing).
                    let bar = Rect::new(cx - 160, tp::track_y(t0) - 130, cx + 160, tp::track_y(t3) + 130);
                    c.add(Layer::Met1, bar, Some("PC"));
                    c.labels.push(Label { layer: Layer::Met1, text: "PC".into(), x: cx, y: tp::track_y(t0), pin_rect: bar });
                    pc_bar_x.push(cx);
                }
                (_, "VGND") | (_, "PC") | (_, "VPB") => bail!("{}: {net} on the wrong strip", sub.name),
                _ => {}
            }
        }
    }

    // Signal straps through the data band.
    let band_lo_y = tp::track_y(tp::BAND_LO) - 85;
    let band_hi_y = tp::track_y(tp::band_hi(pitch)) + 85;
    for x in 0..=n {
        let cx = tp::col_x(2 * x);
        let nn = lay.nodes[&Strip::N][x as usize];
        let pn = lay.nodes[&Strip::P][x as usize];
        let (_, n_top) = contact_span(Strip::N);
        let (p_bot, _) = contact_span(Strip::P);
        if p.is_signal(nn) && nn == pn {
            c.add(Layer::Li1, Rect::new(cx - 85, n_top - 10, cx + 85, p_bot + 10), Some(&p.nets[nn]));
        } else {
            if p.is_signal(nn) {
                c.add(Layer::Li1, Rect::new(cx - 85, n_top - 10, cx + 85, band_hi_y), Some(&p.nets[nn]));
            }
            if p.is_signal(pn) {
                c.add(Layer::Li1, Rect::new(cx - 85, band_lo_y, cx + 85, p_bot + 10), Some(&p.nets[pn]));
            }
        }
    }

    // Gates: poly line from the strip to its pad, pad with licon and npc.
    for (a, d) in p.devices.iter().enumerate() {
        let sl = s.slots[a];
        let gx = tp::col_x(lay.gate_col[a]);
        let py = tp::track_y(sl.pad);
        let (y0, y1) = strip_y(d.strip);
        let net = p.nets[d.g].clone();
        let line = if d.strip == Strip::N { Rect::new(gx - 75, y0 - 130, gx + 75, py) } else { Rect::new(gx - 75, py, gx + 75, y1 + 130) };
        c.add(Layer::Poly, line, Some(&net));
        c.add(Layer::Poly, Rect::centered(gx, py, 270, 330), Some(&net));
        c.add(Layer::Licon, Rect::centered(gx, py, 170, 170), Some(&net));
        c.add(Layer::Npc, Rect::centered(gx, py, 370, 370), None);
        c.add(Layer::Li1, Rect::centered(gx, py, 170, 330), Some(&net));
        if sl.pad_met1 {
            c.add(Layer::Mcon, Rect::centered(gx, py, 170, 170), Some(&net));
            c.add(Layer::Met1, Rect::centered(gx, py, 290, 230), Some(&net));
        }
    }

    // Wires of the signal nets.
    for (&net, &(lo, hi)) in &spans.li1 {
        let t = s.wires[net].li1.unwrap();
        let y = tp::track_y(t);
        c.add(Layer::Li1, Rect::new(tp::col_x(lo) - 85, y - 85, tp::col_x(hi) + 85, y + 85), Some(&p.nets[net]));
    }
    for (&net, &(lo, hi)) in &spans.met1 {
        let t = s.wires[net].met1.unwrap();
        let y = tp::track_y(t);
        let xa = if lo < 0 { 0 } else { tp::col_x(lo) - 145 };
        let xb = if hi > 2 * n { w_cell } else { tp::col_x(hi) + 145 };
        c.add(Layer::Met1, Rect::new(xa, y - 70, xb, y + 70), Some(&p.nets[net]));
    }
    for (&(st, x), &(_, m)) in &s.straps {
        if m {
            let net = lay.nodes[&st][x as usize];
            let y = tp::track_y(s.wires[net].met1.unwrap());
            let cx = tp::col_x(2 * x);
            // Both strips' straps of one column are one net: one mcon.
            let r = Rect::centered(cx, y, 170, 170);
            if !c.shapes.iter().any(|sh| sh.layer == Layer::Mcon && sh.rect == r) {
                c.add(Layer::Mcon, r, Some(&p.nets[net]));
                c.add(Layer::Met1, Rect::centered(cx, y, 290, 230), Some(&p.nets[net]));
            }
        }
    }

    // Pin bars at the edges, on the pin windows.
    for pin in &p.pins {
        let name = &p.nets[pin.net];
        let y0 = tp::track_y(pin.lo) - 70;
        let y1 = tp::track_y(pin.hi) + 70;
        let bar = match pin.side {
            Side::Left => Rect::new(0, y0, tp::PIN_BAR_W, y1),
            Side::Right => Rect::new(w_cell - tp::PIN_BAR_W, y0, w_cell, y1),
        };
        c.add(Layer::Met1, bar, Some(name));
        let ly = tp::track_y(s.wires[pin.net].met1.unwrap());
        c.labels.push(Label { layer: Layer::Met1, text: name.clone(), x: (bar.x0 + bar.x1) / 2 / 5 * 5, y: ly, pin_rect: bar });
    }
    // Rail, well and substrate labels.
    let rail = Rect::new(0, r0, w_cell, r1);
    c.labels.push(Label { layer: Layer::Met1, text: "VGND".into(), x: w_cell / 2 / 5 * 5, y: tp::track_y(0), pin_rect: rail });
    let well = Rect::new(0, nw0, w_cell, nw1);
    c.labels.push(Label { layer: Layer::Nwell, text: "VPB".into(), x: 85, y: nw1 - 85, pin_rect: well });
    // The substrate label sits on the pull-down diffusion, where Magic forms its
    // pwell; its pin shape (pwell pin 122/16) is that diffusion, which Magic's
    // pwell already covers (diff grown by 130 nm), so it adds no pwell of its own.
    let vg_col = (0..=n).find(|&x| p.nets[lay.nodes[&Strip::N][x as usize]] == "VGND").unwrap_or(0);
    let ndiff = Rect::new(x_lo, ny0, x_hi, ny0 + wn);
    c.labels.push(Label { layer: Layer::Pwell, text: "VGND".into(), x: tp::col_x(2 * vg_col), y: ny0 + wn / 2, pin_rect: ndiff });
    Ok(Drawn { cell: c, pc_bar_x })
}
