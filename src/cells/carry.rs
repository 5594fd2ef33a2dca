//! The carry crossing: how the carry pair of the full adder of bit i reaches
//! the full adder of bit i+1, one row up and one stage later.
//!
//! The adder's CO/CO_N leave on window pair 2 at its right edge (stage s,
//! bit i); the next adder's CI/CI_N enter on window pair 2 at its left edge
//! (stage s+1, bit i+1). Between the two lie bit i's p+ strip and power band
//! (met2: VPB and the phase tracks) and bit i+1's VGND rail (met1), so
//! neither met1 nor met2 can climb from one row to the other; met3 is free
//! everywhere but in the power column at the row end. Each rail therefore
//! goes up a via stack at bit i's boundary (via1 on the CO bar, met2, via2),
//! up and across on met3 in an L, and down a via stack onto bit i+1's CI
//! bar. The two rails' Ls are nested, the complement outside: its vertical
//! leg on the boundary itself and its horizontal leg higher, the true rail's
//! vertical leg one met3 pitch to the left (reached on met2 inside the
//! adder, whose data band holds no met2) and its horizontal leg lower, so the
//! two never cross and keep m3.2 everywhere.
//!
//! Both rails land on the lower track of their window (true 12, complement
//! 14): 14 is the complement's only track inside the data band at the
//! library pitch, and two tracks between the rails keep the 260 nm via
//! landings of met1 and met2 apart (m1.2, m2.2; on neighbouring tracks they
//! would be 80 nm apart). The shapes are top-level shapes of the structure,
//! named after the carry nets of its hand schematic.

use super::template as tp;
use crate::geom::{Cell, Nm, Rect};
use crate::tech::{rule, Layer};

/// The window pair that carries the carry (docs/slice.md, cells::window_pair).
pub const CARRY_PAIR: usize = 2;

/// The tracks the crossing lands on at either end: the lower track of the
/// true and of the complement window of pair 2. Panics when the complement's
/// lower track lies outside the data band of `pitch` (no room for its via).
pub fn tracks(pitch: i64) -> (i64, i64) {
    let t = tp::window(CARRY_PAIR, false).0;
    let c = tp::window(CARRY_PAIR, true).0;
    assert!(c <= tp::band_hi(pitch), "pitch {pitch}: the carry's complement track {c} lies above the data band");
    (t, c)
}

/// A met3 pad on a via2 (m3.4 on every side): 330 nm square.
pub fn met3_pad() -> Nm {
    rule("via2.1a") + 2 * rule("m3.4")
}

/// The centre-to-centre step between the two rails' met3 legs: a pad's
/// width and m3.2.
pub fn met3_step() -> Nm {
    met3_pad() + rule("m3.2")
}

/// A via1 centred on (x, y) with its met1 landing on a pin bar (via.5a along
/// x, via.4a across: 320 x 260, reaching 160 nm into each cell, where a cell
/// has no met1 but its pin bars) and its met2 landing (m2.5, m2.4).
fn via1(top: &mut Cell, x: Nm, y: Nm, net: &str) {
    let v = rule("via.1a");
    top.add(Layer::Via1, Rect::centered(x, y, v, v), Some(net));
    top.add(Layer::Met1, Rect::centered(x, y, v + 2 * rule("via.5a"), v + 2 * rule("via.4a")), Some(net));
    top.add(Layer::Met2, Rect::centered(x, y, v + 2 * rule("m2.5"), v + 2 * rule("m2.4")), Some(net));
}

/// A via2 centred on (x, y) with its met2 landing (via2.5 along x, via2.4
/// across: 370 x 280, which also encloses a via1 stacked under it by m2.5
/// and m2.4) and its met3 pad (m3.4).
fn via2(top: &mut Cell, x: Nm, y: Nm, net: &str) {
    let v = rule("via2.1a");
    top.add(Layer::Via2, Rect::centered(x, y, v, v), Some(net));
    top.add(Layer::Met2, Rect::centered(x, y, v + 2 * rule("via2.5"), v + 2 * rule("via2.4")), Some(net));
    top.add(Layer::Met3, Rect::centered(x, y, met3_pad(), met3_pad()), Some(net));
}

/// One rail's met3 L: up from (x_up, y_from) to y_to, then across to x_to.
fn met3_l(top: &mut Cell, x_up: Nm, y_from: Nm, y_to: Nm, x_to: Nm, net: &str) {
    let half = met3_pad() / 2;
    top.add(Layer::Met3, Rect::new(x_up - half, y_from - half, x_up + half, y_to + half), Some(net));
    top.add(Layer::Met3, Rect::new(x_to - half, y_to - half, x_up + half, y_to + half), Some(net));
}

/// Draws the crossing into `top`: from the boundary at `out_x` right of the
/// adder of the row at `y_out` (its CO, CO_N bars) to the boundary at `in_x`
/// left of the adder of the row at `y_in` (its CI, CI_N bars), on the nets
/// `nets` (true, complement). The receiving adder starts at least one met3
/// step left of the sending one's end (`in_x + met3_step() <= out_x`, as when
/// a buffer narrower than the adder precedes it); the true rail's L then runs
/// left or ends straight above its leg.
pub fn draw(top: &mut Cell, out_x: Nm, y_out: Nm, in_x: Nm, y_in: Nm, pitch: i64, nets: (&str, &str)) {
    let (tt, tc) = tracks(pitch);
    let step = met3_step();
    assert!(
        in_x + step <= out_x,
        "carry crossing: the receiving adder's edge ({in_x}) must lie a met3 step ({step}) left of the sending adder's ({out_x})"
    );
    assert!(y_in > y_out, "carry crossing: the receiving row lies above the sending one");
    // Complement rail, the outer L: via stacks on the boundaries themselves.
    let (yc0, yc1) = (y_out + tp::track_y(tc), y_in + tp::track_y(tc));
    via1(top, out_x, yc0, nets.1);
    via2(top, out_x, yc0, nets.1);
    met3_l(top, out_x, yc0, yc1, in_x, nets.1);
    via2(top, in_x, yc1, nets.1);
    via1(top, in_x, yc1, nets.1);
    // True rail, the inner L: its via2 one met3 step left of the boundary,
    // reached on met2 along its track inside the sending adder.
    let (yt0, yt1) = (y_out + tp::track_y(tt), y_in + tp::track_y(tt));
    let leg = out_x - step;
    via1(top, out_x, yt0, nets.0);
    top.add(Layer::Met2, Rect::new(leg, yt0 - tp::MET2_W / 2, out_x, yt0 + tp::MET2_W / 2), Some(nets.0));
    via2(top, leg, yt0, nets.0);
    met3_l(top, leg, yt0, yt1, in_x, nets.0);
    via2(top, in_x, yt1, nets.0);
    via1(top, in_x, yt1, nets.0);
}
