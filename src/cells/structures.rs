//! The test structures that sign-off runs on: a cell between two taps, and an
//! abutted array of 2 stages by 2 bits with the power column that joins the
//! bits. Their top-level labels carry shapes of their own (Magic extracts a
//! label that sits only on child geometry as a floating port).

use super::tiling::{place_row, power_column, Stage};
use super::{tap, template as tp};
use crate::geom::{Cell, Label, Nm, Pin, PinUse, Rect};
use crate::tech::{rule, Layer};

/// Stage 0 of every array: the buffer, whose X/X_N meet the cell's A/A_N.
pub const STAGE0: &str = "rs_ecrl_buf_1";

/// The met1 pin bar of `pin` and the y of its label.
fn pin_rect(cell: &Cell, pin: &str) -> (Rect, Nm) {
    let l = cell
        .labels
        .iter()
        .find(|l| l.text == pin && l.layer == Layer::Met1)
        .unwrap_or_else(|| panic!("{}: no met1 pin label {pin}", cell.name));
    (l.pin_rect, l.y)
}

/// The cell's signal pins (inputs and outputs), in its pin order.
fn signal_pins(cell: &Cell) -> impl Iterator<Item = &Pin> {
    cell.pins.iter().filter(|p| matches!(p.usage, PinUse::Input | PinUse::Output))
}

/// A top-level label with its own shape on `layer`.
fn top_label(top: &mut Cell, layer: Layer, text: &str, r: Rect, x: Nm, y: Nm) {
    top.add(layer, r, Some(text));
    top.labels.push(Label { layer, text: text.into(), x, y, pin_rect: r });
}

/// A top-level met1 label over a child's pin bar (already translated).
fn bar_label(top: &mut Cell, text: &str, r: Rect, y: Nm) {
    top_label(top, Layer::Met1, text, r, (r.x0 + r.x1) / 2 / 5 * 5, y);
}

/// The array's name of a cell pin in bit `bit`: A -> A0, A_N -> A0_N.
fn bit_name(pin: &str, bit: usize) -> String {
    match pin.strip_suffix("_N") {
        Some(base) => format!("{base}{bit}_N"),
        None => format!("{pin}{bit}"),
    }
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
    for pin in signal_pins(cell) {
        let (r, y) = pin_rect(cell, &pin.name);
        bar_label(&mut top, &pin.name, r.translate(xs[1], 0), y);
    }
    // PC and VPB: the row's met2 tracks (drawn by place_row in this cell)
    // are their pin shapes.
    for (text, t) in [("PC", tp::pc_track(pitch, 0)), ("VPB", tp::vpb_track(pitch))] {
        let y = tp::track_y(t);
        let r = Rect::new(0, y - tp::MET2_W / 2, w, y + tp::MET2_W / 2);
        top.labels.push(Label { layer: Layer::Met2, text: text.into(), x: w / 2 / 5 * 5, y, pin_rect: r });
    }
    let (r0, r1) = tp::VGND_RAIL;
    bar_label(&mut top, "VGND", Rect::new(0, r0, w, r1), tp::track_y(0));
    top
}

/// The track of an input fed from the array's left edge: the highest track
/// whose centre line lies on the pin's bar (B: 9, B_N: 11). The via's met1
/// landing (260 nm tall) there keeps m1.2 from the next window's bar above
/// (its bar starts 70 nm under that window's low track) and, with the other
/// rail's landing two tracks away, from each other; the buffer's X_N bar
/// (tracks 6-7) lies further below.
fn feed_track(bar: Rect) -> i64 {
    let t = (bar.y1 - tp::track_y(0)).div_euclid(tp::TRACK);
    assert!(tp::track_y(t) >= bar.y0, "pin bar {bar:?} holds no track centre");
    t
}

/// Feeds one input of the cell at `x1` (its left edge) from the array's left
/// edge: a met2 wire over the data band on the pin's track (cells use li1 and
/// met1 there, met2 is free) to a via centred on the boundary between stage 0
/// and the cell, whose met1 landing lies on the cell's pin bar. The landing
/// reaches 160 nm into each cell, where neither has met1 but its edge pin
/// bars (a cell's other met1 keeps a column and a half, 365 nm, from its
/// edges). The wire is the label's pin shape, the label at the left edge.
fn edge_feed(top: &mut Cell, text: &str, x1: Nm, y: Nm) {
    let via = rule("via.1a");
    top.add(Layer::Via1, Rect::centered(x1, y, via, via), Some(text));
    // via.5a on the two sides along x, via.4a across; m2.5 and m2.4 alike.
    top.add(Layer::Met1, Rect::centered(x1, y, via + 2 * rule("via.5a"), via + 2 * rule("via.4a")), Some(text));
    top.add(Layer::Met2, Rect::centered(x1, y, via + 2 * rule("m2.5"), via + 2 * rule("m2.4")), Some(text));
    let wire = Rect::new(0, y - tp::MET2_W / 2, x1, y + tp::MET2_W / 2);
    top_label(top, Layer::Met2, text, wire, tp::TRACK / 2, y);
}

/// <cell>_array: 2 stages (phases 0 and 1) by 2 bits, taps at the row ends,
/// the power column on the right. Stage 0 is the buffer `stage0` (STAGE0),
/// stage 1 the cell; for the buffer itself both stages are the buffer. The
/// buffer's outputs meet the cell's inputs of the same windows (A, A_N) by
/// abutment; every other input (B, B_N, ...) comes from the array's left edge
/// on met2 (edge_feed). Pins: per bit the cell's signal pins with the bit in
/// the name (A<b>, A<b>_N into stage 0, B<b>, B<b>_N, X<b>, X<b>_N out of
/// stage 1), then PC0, PC1, VPB, VGND: the order of the hand schematic
/// schematics/<cell>_array.spice.
pub fn array(cell: &Cell, pc_bar_x: &[Nm], stage0: &Cell, stage0_pc_bar_x: &[Nm], pitch: i64) -> Cell {
    let mut top = Cell::new(&format!("{}_array", cell.name));
    let h = tp::height(pitch);
    let mut w = 0;
    // The buffer's bar of the same window as `bar`, among its pins of `usage`.
    let stage0_bar = |bar: Rect, usage: PinUse| {
        signal_pins(stage0)
            .filter(|p| p.usage == usage)
            .map(|p| pin_rect(stage0, &p.name))
            .find(|(r, _)| (r.y0, r.y1) == (bar.y0, bar.y1))
    };
    for bit in 0..2 {
        let row = vec![
            Stage { cell: tap::NAME.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
            Stage { cell: stage0.name.clone(), width: stage0.boundary().width(), pc_bar_x: stage0_pc_bar_x.to_vec(), phase: Some(0) },
            Stage { cell: cell.name.clone(), width: cell.boundary().width(), pc_bar_x: pc_bar_x.to_vec(), phase: Some(1) },
            Stage { cell: tap::NAME.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
        ];
        let y0 = bit as Nm * h;
        let (rw, xs) = place_row(&mut top, &row, y0, pitch, &[0, 1], &format!("b{bit}"));
        w = rw;
        for pin in signal_pins(cell) {
            let text = bit_name(&pin.name, bit);
            let (r, y) = pin_rect(cell, &pin.name);
            if pin.usage == PinUse::Output {
                bar_label(&mut top, &text, r.translate(xs[2], y0), y + y0);
            } else if stage0_bar(r, PinUse::Output).is_some() {
                // Fed by the buffer: the array's input is the buffer's input
                // of the same window.
                let (r0, ly) = stage0_bar(r, PinUse::Input)
                    .unwrap_or_else(|| panic!("{}: no input of {} on the window of {}", stage0.name, cell.name, pin.name));
                bar_label(&mut top, &text, r0.translate(xs[1], y0), ly + y0);
            } else {
                edge_feed(&mut top, &text, xs[2], y0 + tp::track_y(feed_track(r)));
            }
        }
    }
    let pw = power_column(&mut top, w, 2, pitch, &[0, 1]);
    top.boundary = Some(Rect::new(0, 0, w + pw, 2 * h));
    // The pins in the order of its hand schematic (schematics/<cell>_array.spice).
    let mut pins = Vec::new();
    for bit in 0..2 {
        for pin in signal_pins(cell) {
            pins.push(Pin { name: bit_name(&pin.name, bit), usage: pin.usage });
        }
    }
    for (name, usage) in [("PC0", PinUse::PowerClock), ("PC1", PinUse::PowerClock), ("VPB", PinUse::WellBias), ("VGND", PinUse::Ground)] {
        pins.push(Pin { name: name.into(), usage });
    }
    top.pins = pins;
    top
}

#[cfg(test)]
mod tests {
    //! The arrays' wiring on stand-ins (cells/standin.rs) of the buffer and of
    //! a 2-input gate: pins, labels on pin shapes, and the met1/met2/via rules
    //! on the flattened array, with the nearest met1 a placed cell may hold
    //! beside each boundary.
    use super::*;
    use crate::cells::standin::array_library;
    use crate::geom::{Library, Shape};

    const PITCH: i64 = tp::PITCH_TRACKS;

    fn standin_array(cell: &str) -> (Library, String) {
        array_library(cell, PITCH).unwrap()
    }

    /// Groups of touching or overlapping rectangles (one net each).
    fn components(rects: &[Rect]) -> Vec<usize> {
        let mut comp: Vec<usize> = (0..rects.len()).collect();
        fn root(c: &mut Vec<usize>, i: usize) -> usize {
            let mut i = i;
            while c[i] != i {
                c[i] = c[c[i]];
                i = c[i];
            }
            i
        }
        for i in 0..rects.len() {
            for j in i + 1..rects.len() {
                if rects[i].gap(&rects[j]) <= 0 {
                    let (a, b) = (root(&mut comp, i), root(&mut comp, j));
                    comp[a] = b;
                }
            }
        }
        (0..rects.len()).map(|i| root(&mut comp, i)).collect()
    }

    fn on(flat: &[Shape], layer: Layer) -> Vec<Rect> {
        flat.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    /// Width and spacing (between different nets) of a metal: every
    /// rectangle at least `width` across, every two groups at least `space`
    /// apart (the larger of the x and y gaps, which is never more than the
    /// true distance, so a diagonal pair is held to the rule or better).
    fn width_and_space(flat: &[Shape], layer: Layer, width: Nm, space: Nm) -> Vec<String> {
        let rects = on(flat, layer);
        let comp = components(&rects);
        let mut bad = Vec::new();
        for (i, r) in rects.iter().enumerate() {
            if r.width().min(r.height()) < width {
                bad.push(format!("{} {r:?} narrower than {width}", layer.name()));
            }
            for (j, o) in rects.iter().enumerate().skip(i + 1) {
                if comp[i] != comp[j] && r.gap(o) < space {
                    bad.push(format!("{} {r:?} and {o:?} {} apart (< {space})", layer.name(), r.gap(o)));
                }
            }
        }
        bad
    }

    /// Each via lies in a shape of `metal` with `all` on every side and
    /// `two` on two opposite sides.
    fn enclosed(flat: &[Shape], metal: Layer, all: Nm, two: Nm) -> Vec<String> {
        let mut bad = Vec::new();
        for v in on(flat, Layer::Via1) {
            let ok = on(flat, metal).iter().any(|m| {
                let (l, r, b, t) = (v.x0 - m.x0, m.x1 - v.x1, v.y0 - m.y0, m.y1 - v.y1);
                l.min(r).min(b).min(t) >= all && ((l >= two && r >= two) || (b >= two && t >= two))
            });
            if !ok {
                bad.push(format!("via {v:?}: no {} shape encloses it by {all} and {two}", metal.name()));
            }
        }
        bad
    }

    /// The rules the arrays' own wiring touches, on the flattened array.
    fn rule_misses(lib: &Library, top: &str) -> Vec<String> {
        let flat = lib.flatten(top);
        let mut bad = Vec::new();
        bad.extend(width_and_space(&flat, Layer::Met1, rule("m1.1"), rule("m1.2")));
        bad.extend(width_and_space(&flat, Layer::Met2, rule("m2.1"), rule("m2.2")));
        bad.extend(enclosed(&flat, Layer::Met1, rule("via.4a"), rule("via.5a")));
        bad.extend(enclosed(&flat, Layer::Met2, rule("m2.4"), rule("m2.5")));
        let vias = on(&flat, Layer::Via1);
        for (i, v) in vias.iter().enumerate() {
            if v.width() != rule("via.1a") || v.height() != rule("via.1a") {
                bad.push(format!("via {v:?} is not via.1a square"));
            }
            for o in &vias[i + 1..] {
                if v.gap(o) < rule("via.2") {
                    bad.push(format!("vias {v:?} and {o:?} closer than via.2"));
                }
            }
        }
        bad
    }

    #[test]
    fn the_buffer_array_has_its_pins_and_no_edge_feed() {
        let (lib, top) = standin_array(STAGE0);
        let a = lib.get(&top).unwrap();
        let pins: Vec<&str> = a.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(pins, ["A0", "A0_N", "X0", "X0_N", "A1", "A1_N", "X1", "X1_N", "PC0", "PC1", "VPB", "VGND"]);
        let sch = crate::paths::schematic(&top);
        assert_eq!(crate::spice::read_cell(&sch, &top).unwrap().pins, pins, "{}", sch.display());
        // No via in the data band (only the phase drops and the power column's).
        let band = (tp::track_y(tp::BAND_LO) - 85, tp::track_y(tp::band_hi(PITCH)) + 85);
        for v in a.shapes.iter().filter(|s| s.layer == Layer::Via1) {
            let y = v.rect.center().1 % tp::height(PITCH);
            assert!(y < band.0 || y > band.1, "a via in the data band at {:?}", v.rect);
        }
        assert_eq!(rule_misses(&lib, &top), Vec::<String>::new());
        let bytes = crate::views::gds::bytes(&lib).unwrap();
        assert_eq!(crate::views::gds::texts_off_pin_shapes(&bytes).unwrap(), Vec::<String>::new());
    }

    #[test]
    fn a_two_input_array_feeds_b_from_the_left_edge_on_met2() {
        for cell in ["rs_ecrl_and2_1", "rs_ecrl_or2_1"] {
            let (lib, top) = standin_array(cell);
            let a = lib.get(&top).unwrap();
            let pins: Vec<&str> = a.pins.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(
                pins,
                ["A0", "A0_N", "B0", "B0_N", "X0", "X0_N", "A1", "A1_N", "B1", "B1_N", "X1", "X1_N", "PC0", "PC1", "VPB", "VGND"],
                "{top}"
            );
            // The order of its hand schematic.
            let sch = crate::paths::schematic(&top);
            assert_eq!(crate::spice::read_cell(&sch, &top).unwrap().pins, pins, "{}", sch.display());
            let misses = rule_misses(&lib, &top);
            assert!(misses.is_empty(), "{top}:\n{}", misses.join("\n"));
            let bytes = crate::views::gds::bytes(&lib).unwrap();
            assert_eq!(crate::views::gds::texts_off_pin_shapes(&bytes).unwrap(), Vec::<String>::new(), "{top}");

            // Each of B<b>, B<b>_N: a met2 label at the left edge whose met2
            // reaches, through one via, the met1 of stage 1's bar of that pin
            // and of no other pin.
            let cell_c = lib.get(cell).unwrap();
            let flat = lib.flatten(&top);
            let m1 = on(&flat, Layer::Met1);
            let m2 = on(&flat, Layer::Met2);
            let (c1, c2) = (components(&m1), components(&m2));
            let stage1 = |bit: usize| a.insts.iter().find(|i| i.name == format!("b{bit}s2")).unwrap();
            // Every child pin bar in top coordinates, with the array's name of its net.
            let mut bars: Vec<(String, Rect)> = Vec::new();
            for i in &a.insts {
                let c = lib.get(&i.cell).unwrap();
                for l in c.labels.iter().filter(|l| l.layer == Layer::Met1 && l.text != "VGND" && l.text != "PC") {
                    bars.push((format!("{}.{}", i.name, l.text), l.pin_rect.translate(i.x, i.y)));
                }
            }
            for bit in 0..2 {
                for pin in ["B", "B_N"] {
                    let text = bit_name(pin, bit);
                    let l = a.labels.iter().find(|l| l.text == text).unwrap_or_else(|| panic!("{top}: no label {text}"));
                    assert_eq!(l.layer, Layer::Met2);
                    assert_eq!(l.pin_rect.x0, 0, "{text}: not at the left edge");
                    let w2 = m2.iter().position(|r| r.contains(&l.pin_rect)).unwrap();
                    let (s, _) = pin_rect(cell_c, pin);
                    let i1 = stage1(bit);
                    let bar = s.translate(i1.x, i1.y);
                    let b1 = m1.iter().position(|r| *r == bar).unwrap();
                    let vias: Vec<Rect> = on(&flat, Layer::Via1)
                        .into_iter()
                        .filter(|v| m2.iter().enumerate().any(|(k, r)| c2[k] == c2[w2] && r.contains(v)))
                        .collect();
                    assert_eq!(vias.len(), 1, "{text}: {} vias on its met2", vias.len());
                    assert!(
                        m1.iter().enumerate().any(|(k, r)| c1[k] == c1[b1] && r.contains(&vias[0])),
                        "{text}: its via lands on no met1 of stage 1's {pin} bar"
                    );
                    let joined: Vec<&String> =
                        bars.iter().filter(|(_, r)| m1.iter().enumerate().any(|(k, m)| c1[k] == c1[b1] && m.overlaps(r))).map(|(n, _)| n).collect();
                    assert_eq!(joined, [&format!("b{bit}s2.{pin}")], "{text}: its met1 joins other pins");
                }
            }
        }
    }
}
