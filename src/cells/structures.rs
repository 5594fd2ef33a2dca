//! The test structures that sign-off runs on: a cell between two taps, and an
//! abutted array of 2 stages by 2 bits with the power column that joins the
//! bits. Their top-level labels carry shapes of their own (Magic extracts a
//! label that sits only on child geometry as a floating port).

use super::tiling::{place_row, power_column, Stage};
use super::{tap, template as tp};
use crate::geom::{Cell, Label, Nm, Pin, PinUse, Rect};
use crate::tech::Layer;

fn pin_rect(cell: &Cell, pin: &str) -> (Rect, Nm) {
    let l = cell.labels.iter().find(|l| l.text == pin && l.layer == Layer::Met1).expect("pin label");
    (l.pin_rect, l.y)
}

/// A top-level label with its own met1 shape over a child's pin.
fn top_label(top: &mut Cell, text: &str, r: Rect, y: Nm) {
    top.add(Layer::Met1, r, Some(text));
    top.labels.push(Label { layer: Layer::Met1, text: text.into(), x: (r.x0 + r.x1) / 2 / 5 * 5, y, pin_rect: r });
}

/// <cell>_taps: tap | cell | tap, on phase 0, with the cell's own pin names.
pub fn taps(cell: &Cell, pc_bar_x: &[Nm], pitch: i64) -> Cell {
    let mut top = Cell::new(&format!("{}_taps", cell.name));
    let row = vec![
        Stage { cell: tap::NAME.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
        Stage { cell: cell.name.clone(), width: cell.boundary().width(), pc_bar_x: pc_bar_x.to_vec(), phase: Some(0) },
        Stage { cell: tap::NAME.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
    ];
    let (w, xs) = place_row(&mut top, &row, 0, pitch, &[0], "");
    top.boundary = Some(Rect::new(0, 0, w, tp::height(pitch)));
    top.pins = cell.pins.clone();
    for pin in ["A", "A_N", "X", "X_N"] {
        let (r, y) = pin_rect(cell, pin);
        top_label(&mut top, pin, r.translate(xs[1], 0), y);
    }
    // PC and VPB: the row's met2 tracks (drawn by place_row in this cell)
    // are their pin shapes.
    for (text, t) in [("PC", tp::pc_track(pitch, 0)), ("VPB", tp::vpb_track(pitch))] {
        let y = tp::track_y(t);
        let r = Rect::new(0, y - tp::MET2_W / 2, w, y + tp::MET2_W / 2);
        top.labels.push(Label { layer: Layer::Met2, text: text.into(), x: w / 2 / 5 * 5, y, pin_rect: r });
    }
    let (r0, r1) = tp::VGND_RAIL;
    top_label(&mut top, "VGND", Rect::new(0, r0, w, r1), tp::track_y(0));
    top
}

/// <cell>_array: 2 stages (phases 0 and 1) by 2 bits, taps at the row ends,
/// the power column on the right. Pins: A<b>, A<b>_N into stage 0 of bit b,
/// X<b>, X<b>_N out of stage 1, PC0, PC1, VPB, VGND.
pub fn array(cell: &Cell, pc_bar_x: &[Nm], pitch: i64) -> Cell {
    let mut top = Cell::new(&format!("{}_array", cell.name));
    let h = tp::height(pitch);
    let mut w = 0;
    for bit in 0..2 {
        let row = vec![
            Stage { cell: tap::NAME.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
            Stage { cell: cell.name.clone(), width: cell.boundary().width(), pc_bar_x: pc_bar_x.to_vec(), phase: Some(0) },
            Stage { cell: cell.name.clone(), width: cell.boundary().width(), pc_bar_x: pc_bar_x.to_vec(), phase: Some(1) },
            Stage { cell: tap::NAME.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
        ];
        let y0 = bit as Nm * h;
        let (rw, xs) = place_row(&mut top, &row, y0, pitch, &[0, 1], &format!("b{bit}"));
        w = rw;
        for (pin, stage, name) in [("A", 1, "A"), ("A_N", 1, "A_N"), ("X", 2, "X"), ("X_N", 2, "X_N")] {
            let (r, y) = pin_rect(cell, pin);
            let text = match name.strip_suffix("_N") {
                Some(base) => format!("{base}{bit}_N"),
                None => format!("{name}{bit}"),
            };
            top_label(&mut top, &text, r.translate(xs[stage], y0), y + y0);
        }
    }
    let pw = power_column(&mut top, w, 2, pitch, &[0, 1]);
    top.boundary = Some(Rect::new(0, 0, w + pw, 2 * h));
    // The pins in the order of its hand schematic (schematics/<cell>_array.spice).
    let mut pins = Vec::new();
    for bit in 0..2 {
        for (name, usage) in [("A", PinUse::Input), ("A_N", PinUse::Input), ("X", PinUse::Output), ("X_N", PinUse::Output)] {
            let text = match name.strip_suffix("_N") {
                Some(base) => format!("{base}{bit}_N"),
                None => format!("{name}{bit}"),
            };
            pins.push(Pin { name: text, usage });
        }
    }
    for (name, usage) in [("PC0", PinUse::PowerClock), ("PC1", PinUse::PowerClock), ("VPB", PinUse::WellBias), ("VGND", PinUse::Ground)] {
        pins.push(Pin { name: name.into(), usage });
    }
    top.pins = pins;
    top
}
