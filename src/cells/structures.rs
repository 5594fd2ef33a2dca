//! The test structures that sign-off runs on: a cell between two taps; an
//! abutted array of 2 stages by 2 bits with the power column that joins the
//! bits (for the full adder, with the carry crossing from bit 0's adder to
//! bit 1's); and the one-bit slice, four cells on four phases in one row.
//! Their top-level labels carry shapes of their own (Magic extracts a label
//! that sits only on child geometry as a floating port).

use super::tiling::{place_row, power_column, Stage};
use super::{tap, template as tp};
use crate::geom::{Cell, Label, Nm, Pin, PinUse, Rect};
use crate::tech::{rule, Layer};

/// Stage 0 of every array: the buffer, whose X/X_N meet the cell's A/A_N.
pub const STAGE0: &str = "rs_ecrl_buf_1";
/// The tap at both ends of every row (the spec's one [[cell]] of kind "tap").
pub const TAP: &str = "rs_tap_1";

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
        Stage { cell: TAP.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
        Stage { cell: cell.name.clone(), width: cell.boundary().width(), pc_bar_x: pc_bar_x.to_vec(), phase: Some(0) },
        Stage { cell: TAP.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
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
            Stage { cell: TAP.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
            Stage { cell: stage0.name.clone(), width: stage0.boundary().width(), pc_bar_x: stage0_pc_bar_x.to_vec(), phase: Some(0) },
            Stage { cell: cell.name.clone(), width: cell.boundary().width(), pc_bar_x: pc_bar_x.to_vec(), phase: Some(1) },
            Stage { cell: TAP.into(), width: tap::WIDTH, pc_bar_x: vec![], phase: None },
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

/// A stage of a structure's row: a cell with the x of its PC bars and its
/// phase (None for a tap).
#[derive(Clone, Copy)]
pub struct Part<'a> {
    pub cell: &'a Cell,
    pub pc_bar_x: &'a [Nm],
    pub phase: Option<usize>,
}

impl<'a> Part<'a> {
    pub fn tap(tap: &'a Cell) -> Part<'a> {
        Part { cell: tap, pc_bar_x: &[], phase: None }
    }
    fn stage(&self) -> Stage {
        Stage { cell: self.cell.name.clone(), width: self.cell.boundary().width(), pc_bar_x: self.pc_bar_x.to_vec(), phase: self.phase }
    }
}

/// The signal pins of `cell` of `usage` with their met1 bars: (pin, bar, label y).
fn bars(cell: &Cell, usage: PinUse) -> Vec<(String, Rect, Nm)> {
    signal_pins(cell)
        .filter(|p| p.usage == usage)
        .map(|p| {
            let (r, y) = pin_rect(cell, &p.name);
            (p.name.clone(), r, y)
        })
        .collect()
}

/// The tracks whose centre line lies on `bar` and inside the data band of
/// `pitch`, highest first (the highest is the one the arrays' edge feeds
/// use, feed_track).
fn bar_tracks(bar: Rect, pitch: i64) -> Vec<i64> {
    (tp::BAND_LO..=tp::band_hi(pitch)).rev().filter(|&t| bar.y0 <= tp::track_y(t) && tp::track_y(t) <= bar.y1).collect()
}

/// The met2 tracks of a row's edge feeds. Every feed runs from the row's left
/// edge, so feeds of different stages cannot share a track; a feed may pass
/// another stage's landing on the next track (landing 260 nm tall, wire
/// 140 nm: 140 nm apart, m2.2), but the landings of one boundary keep two
/// tracks apart (on neighbouring tracks two 260 nm landings are 80 nm apart,
/// m1.2 and m2.2). A landing on either track of its window keeps m1.2 to the
/// bars of the windows beside it. `reserved`: landings that something else
/// (the carry crossing) puts on a part's left boundary, as (index of the part
/// in its row, track).
struct FeedPlan {
    used: Vec<i64>,
    landings: Vec<(usize, i64)>,
}

impl FeedPlan {
    fn new(reserved: &[(usize, i64)]) -> FeedPlan {
        FeedPlan { used: reserved.iter().map(|r| r.1).collect(), landings: reserved.to_vec() }
    }
    /// Tracks for a pair of rails fed into `stage` on bars `bars`, or None
    /// when every choice collides with a track already taken.
    fn take(&mut self, stage: usize, bars: (Rect, Rect), pitch: i64) -> Option<(i64, i64)> {
        let free = |t: i64, plan: &FeedPlan| {
            !plan.used.contains(&t) && plan.landings.iter().all(|&(s, l)| s != stage || (t - l).abs() >= 2)
        };
        for t in bar_tracks(bars.0, pitch) {
            for c in bar_tracks(bars.1, pitch) {
                if free(t, self) && free(c, self) && (t - c).abs() >= 2 {
                    self.used.extend([t, c]);
                    self.landings.extend([(stage, t), (stage, c)]);
                    return Some((t, c));
                }
            }
        }
        None
    }
}

/// What becomes of one port of a row.
enum Port {
    /// A label on the pin bar (translated into the structure).
    Bar(String, Rect, Nm),
    /// A pair of inputs of the part at `usize`, fed from the row's left edge
    /// when the plan finds tracks, else labelled on their bars.
    Pair(usize, [(String, Rect, Nm); 2]),
}

/// Wires one row placed at `xs` (y0 its bottom) of a structure: inputs and
/// outputs of neighbouring logic stages on the same window meet (by
/// abutment, or across a tap between them on met1 bars drawn over the tap,
/// where the tap has no met1); every other pin that `name` names (given the
/// stage's index among the row's logic stages and the cell's pin) is a port:
/// the first stage's inputs and the last stage's outputs are labels on their
/// bars, a later stage's input pair comes from the row's left edge on met2
/// when FeedPlan finds tracks (edge_feed) and is labelled on its bars
/// otherwise. A pin `name` does not name is wired by the caller (the carry
/// crossing, with its landings in `reserved`). Returns the ports in stage
/// order, each stage's in its cell's pin order.
fn wire_row(
    top: &mut Cell,
    parts: &[Part],
    xs: &[Nm],
    y0: Nm,
    pitch: i64,
    reserved: &[(usize, i64)],
    name: impl Fn(usize, &str) -> Option<String>,
) -> Vec<Pin> {
    let logic: Vec<usize> = (0..parts.len()).filter(|&i| parts[i].phase.is_some()).collect();
    let same_window = |a: Rect, b: Rect| (a.y0, a.y1) == (b.y0, b.y1);
    let mut ports: Vec<Port> = Vec::new();
    let mut pins: Vec<Pin> = Vec::new();
    for (k, &i) in logic.iter().enumerate() {
        let cell = parts[i].cell;
        let prev = k.checked_sub(1).map(|j| logic[j]);
        let next = logic.get(k + 1).copied();
        let inputs = bars(cell, PinUse::Input);
        for (pin, bar, y) in &inputs {
            let here = bar.translate(xs[i], y0);
            if let Some(p) = prev {
                if bars(parts[p].cell, PinUse::Output).iter().any(|(_, r, _)| same_window(*r, *bar)) {
                    // Stage to stage: the previous stage's output of this window.
                    let x_end = xs[p] + parts[p].cell.boundary().width();
                    if x_end < xs[i] {
                        top.add(Layer::Met1, Rect::new(x_end, here.y0, xs[i], here.y1), Some(pin));
                    }
                    continue;
                }
            }
            let Some(text) = name(k, pin) else { continue };
            pins.push(Pin { name: text.clone(), usage: PinUse::Input });
            if prev.is_none() {
                ports.push(Port::Bar(text, here, y + y0));
                continue;
            }
            // A later stage's input: its pair is fed (or labelled) with the
            // true rail, which comes first in the cell's pins.
            if pin.ends_with("_N") {
                continue;
            }
            let comp = format!("{pin}_N");
            let (_, cbar, cy) = inputs.iter().find(|(n, _, _)| *n == comp).unwrap_or_else(|| panic!("{}: no {comp}", cell.name));
            let ctext = name(k, &comp).unwrap_or_else(|| panic!("{}: {pin} is a port but {comp} is not", cell.name));
            ports.push(Port::Pair(i, [(text, here, y + y0), (ctext, cbar.translate(xs[i], y0), cy + y0)]));
        }
        for (pin, bar, y) in bars(cell, PinUse::Output) {
            if let Some(n) = next {
                if bars(parts[n].cell, PinUse::Input).iter().any(|(_, r, _)| same_window(*r, bar)) {
                    continue;
                }
            }
            let Some(text) = name(k, &pin) else { continue };
            pins.push(Pin { name: text.clone(), usage: PinUse::Output });
            ports.push(Port::Bar(text, bar.translate(xs[i], y0), y + y0));
        }
    }
    let mut plan = FeedPlan::new(reserved);
    for port in ports {
        match port {
            Port::Bar(text, r, y) => bar_label(top, &text, r, y),
            Port::Pair(i, rails) => {
                let rel = (rails[0].1.translate(0, -y0), rails[1].1.translate(0, -y0));
                match plan.take(i, rel, pitch) {
                    Some((t, c)) => {
                        edge_feed(top, &rails[0].0, xs[i], y0 + tp::track_y(t));
                        edge_feed(top, &rails[1].0, xs[i], y0 + tp::track_y(c));
                    }
                    None => {
                        for (text, r, y) in rails {
                            bar_label(top, &text, r, y);
                        }
                    }
                }
            }
        }
    }
    pins
}

/// The met2 track labels of a one-row structure (taps, the slice): the row's
/// VPB and phase tracks, drawn by place_row, are their pin shapes.
fn track_labels(top: &mut Cell, w: Nm, pitch: i64, phases: &[usize]) -> Vec<Pin> {
    let mut pins = Vec::new();
    for &ph in phases {
        let y = tp::track_y(tp::pc_track(pitch, ph));
        let r = Rect::new(0, y - tp::MET2_W / 2, w, y + tp::MET2_W / 2);
        let text = format!("PC{ph}");
        top.labels.push(Label { layer: Layer::Met2, text: text.clone(), x: w / 2 / 5 * 5, y, pin_rect: r });
        pins.push(Pin { name: text, usage: PinUse::PowerClock });
    }
    let y = tp::track_y(tp::vpb_track(pitch));
    let r = Rect::new(0, y - tp::MET2_W / 2, w, y + tp::MET2_W / 2);
    top.labels.push(Label { layer: Layer::Met2, text: "VPB".into(), x: w / 2 / 5 * 5, y, pin_rect: r });
    pins.push(Pin { name: "VPB".into(), usage: PinUse::WellBias });
    pins
}

/// The name of the merged full adder, whose array is fa_array.
pub const FULL_ADDER: &str = "rs_ecrl_fa_1";

/// rs_ecrl_fa_1_array: 2 bits by 2 stages with the carry going from bit 0
/// to bit 1, the first ripple of an adder. Bit 0: tap | full adder (stage 0,
/// PC0) | buffer (stage 1, PC1, passes the sum on) | tap. Bit 1: tap |
/// buffer (stage 0, PC0, delays A by a phase) | full adder (stage 1, PC1) |
/// tap. Bit 0's CO/CO_N reach bit 1's CI/CI_N through the carry crossing
/// (carry.rs) from bit 0's stage boundary to bit 1's, which lies further left
/// (the buffer is narrower than the adder); bit 1's B/B_N come from the left
/// edge on met2 (edge_feed), on tracks that keep clear of the crossing's
/// landings. The power column joins the bits. Pins, in the order of the hand
/// schematic schematics/rs_ecrl_fa_1_array.spice: A0 A0_N B0 B0_N CI0 CI0_N
/// (bit 0's adder), S0 S0_N (its sum, out of the buffer), A1 A1_N (into bit
/// 1's buffer), B1 B1_N, S1 S1_N CO1 CO1_N (bit 1's adder), PC0 PC1 VPB VGND.
pub fn fa_array(fa: &Cell, fa_pc: &[Nm], buf: &Cell, buf_pc: &[Nm], tap_cell: &Cell, pitch: i64) -> Cell {
    let mut top = Cell::new(&format!("{}_array", fa.name));
    let h = tp::height(pitch);
    let adder = |phase| Part { cell: fa, pc_bar_x: fa_pc, phase: Some(phase) };
    let buffer = |phase| Part { cell: buf, pc_bar_x: buf_pc, phase: Some(phase) };
    let tap = Part::tap(tap_cell);
    let rows = [[tap, adder(0), buffer(1), tap], [tap, buffer(0), adder(1), tap]];
    let mut xs = Vec::new();
    let mut w = 0;
    for (bit, row) in rows.iter().enumerate() {
        let stages: Vec<Stage> = row.iter().map(|p| p.stage()).collect();
        let (rw, x) = place_row(&mut top, &stages, bit as Nm * h, pitch, &[0, 1], &format!("b{bit}"));
        assert!(w == 0 || w == rw, "the two bits' rows differ in width ({w}, {rw})");
        w = rw;
        xs.push(x);
    }
    // The carry: from bit 0's adder (part 1) to bit 1's (part 2).
    let out_x = xs[0][1] + fa.boundary().width();
    let in_x = xs[1][2];
    super::carry::draw(&mut top, out_x, 0, in_x, h, pitch, ("c1", "c1_N"));
    let (tt, tc) = super::carry::tracks(pitch);
    let mut pins = wire_row(&mut top, &rows[0], &xs[0], 0, pitch, &[], |k, pin| match (k, pin) {
        (0, "CO" | "CO_N") => None,
        (1, "X") => Some("S0".into()),
        (1, "X_N") => Some("S0_N".into()),
        _ => Some(bit_name(pin, 0)),
    });
    pins.extend(wire_row(&mut top, &rows[1], &xs[1], h, pitch, &[(2, tt), (2, tc)], |k, pin| match (k, pin) {
        (1, "CI" | "CI_N") => None,
        _ => Some(bit_name(pin, 1)),
    }));
    let pw = power_column(&mut top, w, 2, pitch, &[0, 1]);
    top.boundary = Some(Rect::new(0, 0, w + pw, 2 * h));
    for (name, usage) in [("PC0", PinUse::PowerClock), ("PC1", PinUse::PowerClock), ("VPB", PinUse::WellBias), ("VGND", PinUse::Ground)] {
        pins.push(Pin { name: name.into(), usage });
    }
    top.pins = pins;
    top
}

/// The name of the one-bit slice structure.
pub const SLICE_1BIT: &str = "rs_ecrl_slice_1bit";
/// The cells of the one-bit slice, stage 0 to 3 (phases 0 to 3).
pub const SLICE_1BIT_CELLS: [&str; 4] = ["rs_ecrl_buf_1", "rs_ecrl_and2_1", "rs_ecrl_xor2_1", "rs_ecrl_fa_1"];

/// The widest run of cells between two taps: LU.2 and LU.3 want every n+
/// (p+) diffusion within 15 um of a p+ (n+) tap, and a tap's diffusions lie
/// 305 nm inside its edges (tap.rs), so a run of cells wider than
/// 2 x (15 um - 305 nm) has a middle that neither tap reaches.
pub fn latchup_run() -> Nm {
    2 * (15_000 - super::tap::diff_inset())
}

/// rs_ecrl_slice_1bit: one bit of a pipelined datapath in one row, the
/// buffer, AND2, XOR2 and merged full adder in stages 0 to 3 on phases 0 to
/// 3, with taps at the row's ends and wherever the cells since the last tap
/// would outgrow latchup_run() (before the full adder: the four cells are
/// 30.6 um wide). Each stage's output pair 0 meets the next stage's input pair
/// 0 (by abutment; across the tap on met1 bars over it). The other inputs are
/// ports: B1 (the AND2's B), B2 (the XOR2's), CI3 come from the left edge on
/// met2 on tracks of their own (wire_row, FeedPlan); the full adder's B3 finds
/// no track left in its window (the AND2's and XOR2's feeds take 8 to 11) and
/// is labelled on its bars. Pins, named after the stage they enter or leave
/// (the order of schematics/rs_ecrl_slice_1bit.spice): A0 A0_N B1 B1_N B2 B2_N
/// B3 B3_N CI3 CI3_N S3 S3_N CO3 CO3_N PC0 PC1 PC2 PC3 VPB VGND.
pub fn slice_1bit(stages: &[(&Cell, &[Nm])], tap_cell: &Cell, pitch: i64) -> Cell {
    let mut top = Cell::new(SLICE_1BIT);
    let names: Vec<&str> = stages.iter().map(|s| s.0.name.as_str()).collect();
    assert_eq!(names, SLICE_1BIT_CELLS, "the slice's stages");
    let mut row = vec![Part::tap(tap_cell)];
    let mut run = 0;
    for (ph, (cell, pc)) in stages.iter().enumerate() {
        let cw = cell.boundary().width();
        if run > 0 && run + cw > latchup_run() {
            row.push(Part::tap(tap_cell));
            run = 0;
        }
        run += cw;
        row.push(Part { cell, pc_bar_x: pc, phase: Some(ph) });
    }
    row.push(Part::tap(tap_cell));
    let phases: Vec<usize> = (0..stages.len()).collect();
    let st: Vec<Stage> = row.iter().map(|p| p.stage()).collect();
    let (w, xs) = place_row(&mut top, &st, 0, pitch, &phases, "");
    top.boundary = Some(Rect::new(0, 0, w, tp::height(pitch)));
    let mut pins = wire_row(&mut top, &row, &xs, 0, pitch, &[], |k, pin| Some(bit_name(pin, k)));
    pins.extend(track_labels(&mut top, w, pitch, &phases));
    let (r0, r1) = tp::VGND_RAIL;
    bar_label(&mut top, "VGND", Rect::new(0, r0, w, r1), tp::track_y(0));
    pins.push(Pin { name: "VGND".into(), usage: PinUse::Ground });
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
    use crate::cells::standin::{array_library, fa_array_library, slice_library};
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
    fn enclosed(flat: &[Shape], via: Layer, metal: Layer, all: Nm, two: Nm) -> Vec<String> {
        let mut bad = Vec::new();
        for v in on(flat, via) {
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
        bad.extend(width_and_space(&flat, Layer::Met3, rule("m3.1"), rule("m3.2")));
        bad.extend(enclosed(&flat, Layer::Via1, Layer::Met1, rule("via.4a"), rule("via.5a")));
        bad.extend(enclosed(&flat, Layer::Via1, Layer::Met2, rule("m2.4"), rule("m2.5")));
        bad.extend(enclosed(&flat, Layer::Via2, Layer::Met2, rule("via2.4"), rule("via2.5")));
        bad.extend(enclosed(&flat, Layer::Via2, Layer::Met3, rule("m3.4"), rule("m3.4")));
        for (via, size, space) in [(Layer::Via1, "via.1a", "via.2"), (Layer::Via2, "via2.1a", "via2.2")] {
            let vias = on(&flat, via);
            for (i, v) in vias.iter().enumerate() {
                if v.width() != rule(size) || v.height() != rule(size) {
                    bad.push(format!("{} {v:?} is not {size} square", via.name()));
                }
                for o in &vias[i + 1..] {
                    if v.gap(o) < rule(space) {
                        bad.push(format!("{} {v:?} and {o:?} closer than {space}", via.name()));
                    }
                }
            }
        }
        bad
    }

    /// The conducting layers from met1 up, and the vias between them.
    const METALS: [Layer; 3] = [Layer::Met1, Layer::Met2, Layer::Met3];
    const VIAS: [(Layer, Layer, Layer); 2] = [(Layer::Via1, Layer::Met1, Layer::Met2), (Layer::Via2, Layer::Met2, Layer::Met3)];

    /// Connectivity of met1 to met3 through the vias: every shape of those
    /// layers with a group id (shapes of one group form one net).
    fn nets(flat: &[Shape]) -> Vec<(Layer, Rect, usize)> {
        let shapes: Vec<(Layer, Rect)> = flat
            .iter()
            .filter(|s| METALS.contains(&s.layer) || VIAS.iter().any(|v| v.0 == s.layer))
            .map(|s| (s.layer, s.rect))
            .collect();
        let mut comp: Vec<usize> = (0..shapes.len()).collect();
        fn root(c: &mut Vec<usize>, i: usize) -> usize {
            let mut i = i;
            while c[i] != i {
                c[i] = c[c[i]];
                i = c[i];
            }
            i
        }
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                let ((la, a), (lb, b)) = (shapes[i], shapes[j]);
                let same = la == lb && METALS.contains(&la) && a.gap(&b) <= 0;
                let via = VIAS.iter().any(|&(v, lo, hi)| (la == v && (lb == lo || lb == hi) || lb == v && (la == lo || la == hi)) && a.overlaps(&b));
                if same || via {
                    let (x, y) = (root(&mut comp, i), root(&mut comp, j));
                    comp[x] = y;
                }
            }
        }
        (0..shapes.len()).map(|i| (shapes[i].0, shapes[i].1, root(&mut comp, i))).collect()
    }

    /// Every signal pin bar of every instance in `top` (met1 labels but VGND
    /// and PC), in top coordinates, named <instance>.<pin>.
    fn child_bars(lib: &Library, top: &str) -> Vec<(String, Rect)> {
        let a = lib.get(top).unwrap();
        let mut bars = Vec::new();
        for i in &a.insts {
            let c = lib.get(&i.cell).unwrap();
            for l in c.labels.iter().filter(|l| l.layer == Layer::Met1 && l.text != "VGND" && l.text != "PC") {
                bars.push((format!("{}.{}", i.name, l.text), l.pin_rect.translate(i.x, i.y)));
            }
        }
        bars
    }

    /// The child pin bars on the net of the met1 shape `at` (a bar of the
    /// structure), sorted.
    fn bars_joined(net: &[(Layer, Rect, usize)], bars: &[(String, Rect)], at: Rect) -> Vec<String> {
        let id = net.iter().find(|(l, r, _)| *l == Layer::Met1 && r.contains(&at)).map(|n| n.2).expect("a met1 shape at the bar");
        let mut out: Vec<String> = bars
            .iter()
            .filter(|(_, b)| net.iter().any(|(l, r, g)| *g == id && *l == Layer::Met1 && r.overlaps(b)))
            .map(|(n, _)| n.clone())
            .collect();
        out.sort();
        out
    }

    /// The child pin bars on the net of the top label `text`.
    fn bars_of_label(lib: &Library, top: &str, text: &str) -> Vec<String> {
        let a = lib.get(top).unwrap();
        let l = a.labels.iter().find(|l| l.text == text).unwrap_or_else(|| panic!("{top}: no label {text}"));
        let flat = lib.flatten(top);
        let net = nets(&flat);
        let id = net.iter().find(|(ly, r, _)| *ly == l.layer && r.contains(&l.pin_rect)).map(|n| n.2).expect("the label's shape");
        let bars = child_bars(lib, top);
        let mut out: Vec<String> = bars
            .iter()
            .filter(|(_, b)| net.iter().any(|(ly, r, g)| *g == id && *ly == Layer::Met1 && r.overlaps(b)))
            .map(|(n, _)| n.clone())
            .collect();
        out.sort();
        out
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

    /// The pins of a stand-in structure, checked against its hand schematic.
    fn pins_of(lib: &Library, top: &str) -> Vec<String> {
        let pins: Vec<String> = lib.get(top).unwrap().pins.iter().map(|p| p.name.clone()).collect();
        let sch = crate::paths::schematic(top);
        assert_eq!(crate::spice::read_cell(&sch, top).unwrap().pins, pins, "{}", sch.display());
        pins
    }

    fn sorted(v: &[&str]) -> Vec<String> {
        let mut v: Vec<String> = v.iter().map(|s| s.to_string()).collect();
        v.sort();
        v
    }

    #[test]
    fn the_fa_array_carries_bit_0s_carry_into_bit_1s_adder() {
        let (lib, top) = fa_array_library(PITCH).unwrap();
        assert_eq!(
            pins_of(&lib, &top),
            [
                "A0", "A0_N", "B0", "B0_N", "CI0", "CI0_N", "S0", "S0_N", "A1", "A1_N", "B1", "B1_N", "S1", "S1_N", "CO1", "CO1_N", "PC0", "PC1",
                "VPB", "VGND"
            ]
        );
        let misses = rule_misses(&lib, &top);
        assert!(misses.is_empty(), "{top}:\n{}", misses.join("\n"));
        let bytes = crate::views::gds::bytes(&lib).unwrap();
        assert_eq!(crate::views::gds::texts_off_pin_shapes(&bytes).unwrap(), Vec::<String>::new());

        // Bit 0's adder is part 1 of row 0, bit 1's part 2 of row 1.
        let a = lib.get(&top).unwrap();
        let cells: Vec<(&str, &str)> = a.insts.iter().map(|i| (i.name.as_str(), i.cell.as_str())).collect();
        assert_eq!(
            cells,
            [
                ("b0s0", TAP),
                ("b0s1", FULL_ADDER),
                ("b0s2", STAGE0),
                ("b0s3", TAP),
                ("b1s0", TAP),
                ("b1s1", STAGE0),
                ("b1s2", FULL_ADDER),
                ("b1s3", TAP)
            ]
        );
        let flat = lib.flatten(&top);
        let net = nets(&flat);
        let bars = child_bars(&lib, &top);
        let bar = |n: &str| bars.iter().find(|(b, _)| b == n).unwrap_or_else(|| panic!("no bar {n}")).1;
        // The crossing: each carry rail joins exactly bit 0's CO bar and bit
        // 1's CI bar of its rail, over met3.
        for (co, ci) in [("b0s1.CO", "b1s2.CI"), ("b0s1.CO_N", "b1s2.CI_N")] {
            assert_eq!(bars_joined(&net, &bars, bar(co)), sorted(&[co, ci]), "{co}");
            let id = net.iter().find(|(l, r, _)| *l == Layer::Met1 && r.contains(&bar(co))).unwrap().2;
            assert!(net.iter().any(|(l, _, g)| *g == id && *l == Layer::Met3), "{co} reaches {ci} without met3");
        }
        // Stage to stage by abutment.
        for (out, inp) in [("b0s1.S", "b0s2.A"), ("b0s1.S_N", "b0s2.A_N"), ("b1s1.X", "b1s2.A"), ("b1s1.X_N", "b1s2.A_N")] {
            assert_eq!(bars_joined(&net, &bars, bar(out)), sorted(&[out, inp]), "{out}");
        }
        // The ports, each on its one bar; B1, B1_N from the left edge on met2.
        for (label, bar) in [
            ("A0", "b0s1.A"),
            ("B0_N", "b0s1.B_N"),
            ("CI0", "b0s1.CI"),
            ("CI0_N", "b0s1.CI_N"),
            ("S0", "b0s2.X"),
            ("S0_N", "b0s2.X_N"),
            ("A1", "b1s1.A"),
            ("B1", "b1s2.B"),
            ("B1_N", "b1s2.B_N"),
            ("S1_N", "b1s2.S_N"),
            ("CO1", "b1s2.CO"),
            ("CO1_N", "b1s2.CO_N"),
        ] {
            assert_eq!(bars_of_label(&lib, &top, label), [bar], "{label}");
        }
        for label in ["B1", "B1_N"] {
            let l = a.labels.iter().find(|l| l.text == label).unwrap();
            assert_eq!((l.layer, l.pin_rect.x0), (Layer::Met2, 0), "{label}: not a met2 feed from the left edge");
        }
    }

    #[test]
    fn the_slice_feeds_its_stages_and_takes_a_tap_before_the_adder() {
        let (lib, top) = slice_library(PITCH).unwrap();
        assert_eq!(
            pins_of(&lib, &top),
            [
                "A0", "A0_N", "B1", "B1_N", "B2", "B2_N", "B3", "B3_N", "CI3", "CI3_N", "S3", "S3_N", "CO3", "CO3_N", "PC0", "PC1", "PC2", "PC3",
                "VPB", "VGND"
            ]
        );
        let misses = rule_misses(&lib, &top);
        assert!(misses.is_empty(), "{top}:\n{}", misses.join("\n"));
        let bytes = crate::views::gds::bytes(&lib).unwrap();
        assert_eq!(crate::views::gds::texts_off_pin_shapes(&bytes).unwrap(), Vec::<String>::new());

        let a = lib.get(&top).unwrap();
        let cells: Vec<&str> = a.insts.iter().map(|i| i.cell.as_str()).collect();
        let [buf, and2, xor2, fa] = SLICE_1BIT_CELLS;
        assert_eq!(cells, [TAP, buf, and2, xor2, TAP, fa, TAP]);
        // No run of cells between two taps outgrows the latch-up reach, and
        // without the middle tap the run would.
        let mut run = 0;
        let mut total = 0;
        for i in &a.insts {
            let w = lib.get(&i.cell).unwrap().boundary().width();
            if i.cell == TAP {
                run = 0;
            } else {
                run += w;
                total += w;
                assert!(run <= latchup_run(), "{} nm of cells without a tap", run);
            }
        }
        assert!(total > latchup_run());
        // Each stage's phase: its PC bar's via on its own phase track.
        for (s, ph) in [("s1", 0), ("s2", 1), ("s3", 2), ("s5", 3)] {
            let i = a.insts.iter().find(|i| i.name == s).unwrap();
            let y = tp::track_y(tp::pc_track(PITCH, ph));
            let vias: Vec<&Shape> = a.shapes.iter().filter(|v| v.layer == Layer::Via1 && v.rect.center().1 == y).collect();
            let c = lib.get(&i.cell).unwrap();
            let pc = c.labels.iter().find(|l| l.text == "PC").unwrap().pin_rect.translate(i.x, i.y);
            assert!(vias.iter().any(|v| pc.contains(&v.rect)), "{s}: no via on PC{ph}");
        }

        let flat = lib.flatten(&top);
        let net = nets(&flat);
        let bars = child_bars(&lib, &top);
        let bar = |n: &str| bars.iter().find(|(b, _)| b == n).unwrap_or_else(|| panic!("no bar {n}")).1;
        // Stage to stage: by abutment, and from the XOR2 (s3) across the tap
        // (s4) to the adder (s5).
        for (out, inp) in [("s1.X", "s2.A"), ("s1.X_N", "s2.A_N"), ("s2.X", "s3.A"), ("s2.X_N", "s3.A_N"), ("s3.X", "s5.A"), ("s3.X_N", "s5.A_N")] {
            assert_eq!(bars_joined(&net, &bars, bar(out)), sorted(&[out, inp]), "{out}");
        }
        // Every port on its one bar: the later stages' inputs from the left
        // edge on met2, on tracks of their own, but the adder's B pair, for
        // which no track is left (labelled on its bars).
        for (label, bar, fed) in [
            ("A0", "s1.A", false),
            ("A0_N", "s1.A_N", false),
            ("B1", "s2.B", true),
            ("B1_N", "s2.B_N", true),
            ("B2", "s3.B", true),
            ("B2_N", "s3.B_N", true),
            ("B3", "s5.B", false),
            ("B3_N", "s5.B_N", false),
            ("CI3", "s5.CI", true),
            ("CI3_N", "s5.CI_N", true),
            ("S3", "s5.S", false),
            ("S3_N", "s5.S_N", false),
            ("CO3", "s5.CO", false),
            ("CO3_N", "s5.CO_N", false),
        ] {
            assert_eq!(bars_of_label(&lib, &top, label), [bar], "{label}");
            let l = a.labels.iter().find(|l| l.text == label).unwrap();
            if fed {
                assert_eq!((l.layer, l.pin_rect.x0), (Layer::Met2, 0), "{label}: not a met2 feed from the left edge");
            } else {
                assert_eq!(l.layer, Layer::Met1, "{label}");
            }
        }
        // The feeds' tracks differ from stage to stage.
        let feeds = a.labels.iter().filter(|l| l.layer == Layer::Met2 && l.pin_rect.x0 == 0 && l.pin_rect.x1 < a.boundary().x1);
        let mut tracks: Vec<Nm> = feeds.map(|l| l.y).collect();
        let n = tracks.len();
        tracks.sort();
        tracks.dedup();
        assert_eq!((n, tracks.len()), (6, 6), "{tracks:?}");
    }
}
