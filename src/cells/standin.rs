//! Stand-ins for logic cells that cannot be drawn yet: a cell of the spec's
//! pins on the slice template, without devices. It has what the test
//! structures wire to (the VGND rail, the n-well, a PC bar, each signal pin's
//! met1 bar on its window with a stub into the cell, as the placement model
//! draws them) and, next to each pin window's upper track, the nearest met1
//! of another net that a placed cell may hold there (a wire starting a column
//! and a half in from each edge), so that the structures' wiring is checked
//! against the worst neighbour. Used by the tests of the structures only; the
//! library never writes a stand-in.

use super::template as tp;
use super::{cell_spec, structures, tap, CellSpec};
use crate::geom::{Cell, Label, Library, Nm, Pin, Rect};
use crate::place::Side;
use crate::tech::Layer;
use anyhow::Result;

/// A stand-in of `spec` at `pitch`, with the x of its PC bar. It is as wide
/// as a cell of two devices per strip for each input pair.
pub fn standin(spec: &CellSpec, pitch: i64) -> (Cell, Vec<Nm>) {
    let pairs = spec.windows.iter().map(|w| w.2).max().unwrap_or(0) as i64 + 1;
    standin_of_width(spec, pitch, tp::cell_width(2 * pairs))
}

/// A stand-in `w` wide (a whole number of tracks).
pub fn standin_of_width(spec: &CellSpec, pitch: i64, w: Nm) -> (Cell, Vec<Nm>) {
    assert_eq!(w % tp::SITE_W, 0, "a stand-in {w} nm wide is not a whole number of tracks");
    let h = tp::height(pitch);
    let mut c = Cell::new(&spec.name);
    c.boundary = Some(Rect::new(0, 0, w, h));
    c.pins = spec.pins.iter().map(|(n, u)| Pin { name: n.clone(), usage: *u }).collect();
    let (nw0, nw1) = tp::nwell_y(pitch);
    c.add(Layer::Nwell, Rect::new(0, nw0, w, nw1), Some("VPB"));
    let (r0, r1) = tp::VGND_RAIL;
    let rail = Rect::new(0, r0, w, r1);
    c.add(Layer::Met1, rail, Some("VGND"));
    c.labels.push(Label { layer: Layer::Met1, text: "VGND".into(), x: w / 2 / 5 * 5, y: tp::track_y(0), pin_rect: rail });
    // The PC bar over the four phase tracks, on the first node column.
    let px = tp::col_x(0);
    let (t0, t3) = (tp::pc_track(pitch, 0), tp::pc_track(pitch, 3));
    let bar = Rect::new(px - 160, tp::track_y(t0) - 130, px + 160, tp::track_y(t3) + 130);
    c.add(Layer::Met1, bar, Some("PC"));
    c.labels.push(Label { layer: Layer::Met1, text: "PC".into(), x: px, y: tp::track_y(t0), pin_rect: bar });
    // The nearest met1 of another net: from a column and a half in from
    // either edge (a wire's end or a strap's mcon pad, col_x(0) - 145).
    let inner = (tp::col_x(0) - 145, w - (tp::col_x(0) - 145));
    for pair in 0..3 {
        for comp in [false, true] {
            let (_, hi) = tp::window(pair, comp);
            if hi > tp::band_hi(pitch) {
                continue;
            }
            let y = tp::track_y(hi);
            c.add(Layer::Met1, Rect::new(inner.0, y - 70, inner.1, y + 70), Some("inner"));
        }
    }
    // Pin bars, each with a stub on its window's lower track into the cell
    // (a real pin's wire; also gives the bar its met1 area, m1.6).
    for (name, side, pair, comp) in &spec.windows {
        let (lo, hi) = tp::window(*pair, *comp);
        let (y0, y1) = (tp::track_y(lo) - 70, tp::track_y(hi) + 70);
        let stub = tp::col_x(0) + 145;
        let (bar, wire) = match side {
            Side::Left => (Rect::new(0, y0, tp::PIN_BAR_W, y1), Rect::new(0, tp::track_y(lo) - 70, stub, tp::track_y(lo) + 70)),
            Side::Right => (Rect::new(w - tp::PIN_BAR_W, y0, w, y1), Rect::new(w - stub, tp::track_y(lo) - 70, w, tp::track_y(lo) + 70)),
        };
        c.add(Layer::Met1, bar, Some(name));
        c.add(Layer::Met1, wire, Some(name));
        c.labels.push(Label { layer: Layer::Met1, text: name.clone(), x: (bar.x0 + bar.x1) / 2 / 5 * 5, y: tp::track_y(lo), pin_rect: bar });
    }
    (c, vec![px])
}

/// The stand-in array of the spec's cell `cell` (structures::array, stage 0
/// a stand-in of the buffer; for the buffer, both stages) with everything
/// under it, children first, and the array's name.
pub fn array_library(cell: &str, pitch: i64) -> Result<(Library, String)> {
    let (buf, buf_pc) = standin(&cell_spec(structures::STAGE0)?, pitch);
    let mut cells = vec![tap::draw(structures::TAP, pitch), buf.clone()];
    let a = if cell == structures::STAGE0 {
        structures::array(&buf, &buf_pc, &buf, &buf_pc, pitch)
    } else {
        let (c, pc) = standin(&cell_spec(cell)?, pitch);
        let a = structures::array(&c, &pc, &buf, &buf_pc, pitch);
        cells.push(c);
        a
    };
    let name = a.name.clone();
    cells.push(a);
    Ok((Library { name: "standin".into(), cells }, name))
}

/// The stand-in of structures::fa_array (the full adder and the buffer as
/// stand-ins) with everything under it, children first, and its name.
pub fn fa_array_library(pitch: i64) -> Result<(Library, String)> {
    let (buf, buf_pc) = standin(&cell_spec(structures::STAGE0)?, pitch);
    let (fa, fa_pc) = standin(&cell_spec(structures::FULL_ADDER)?, pitch);
    let tap = tap::draw(structures::TAP, pitch);
    let a = structures::fa_array(&fa, &fa_pc, &buf, &buf_pc, &tap, pitch);
    let name = a.name.clone();
    Ok((Library { name: "standin".into(), cells: vec![tap, buf, fa, a] }, name))
}

/// Widths of the slice's stand-ins in tracks: the drawn cells' at the
/// library pitch (buffer 7, AND2 11, XOR2 17, adder 55), so that the four
/// outgrow structures::latchup_run() and the slice takes its tap before the
/// adder, as the drawn one does.
pub const SLICE_TRACKS: [i64; 4] = [7, 11, 17, 55];

/// The stand-in of structures::slice_1bit (every stage a stand-in as wide as
/// the drawn cell) with everything under it, and its name.
pub fn slice_library(pitch: i64) -> Result<(Library, String)> {
    let tap = tap::draw(structures::TAP, pitch);
    let mut cells = vec![tap.clone()];
    let mut pcs = Vec::new();
    for (name, tracks) in structures::SLICE_1BIT_CELLS.iter().zip(SLICE_TRACKS) {
        let (c, pc) = standin_of_width(&cell_spec(name)?, pitch, tracks * tp::TRACK);
        cells.push(c);
        pcs.push(pc);
    }
    let stages: Vec<(&Cell, &[Nm])> = cells[1..].iter().zip(&pcs).map(|(c, pc)| (c, pc.as_slice())).collect();
    let s = structures::slice_1bit(&stages, &tap, pitch);
    let name = s.name.clone();
    cells.push(s);
    Ok((Library { name: "standin".into(), cells }, name))
}
