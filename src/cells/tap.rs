//! The library's tap (spec [[cell]] of kind "tap"): our own well and substrate tap for the slice. An n+ tap in the
//! n-well climbs (li1, mcon, met1, via) to the met2 VPB track; a p+ tap under
//! the rail ties the substrate to the met1 VGND rail. Taps sit at both ends of
//! a bit's row of stages (latch-up rules LU.2/LU.3, nwell.4).

use super::template as tp;
use crate::geom::{Cell, Label, Pin, PinUse, Rect};
use crate::tech::Layer;

/// Three tracks wide.
pub const WIDTH: i64 = 3 * tp::TRACK;
/// Width of the n+ and p+ taps, centred in the cell.
const TAP_W: i64 = 410;

/// How far the taps' diffusions lie inside the cell's left and right edges
/// (what the latch-up reach of LU.2/LU.3 is measured from).
pub fn diff_inset() -> i64 {
    (WIDTH - TAP_W) / 2
}

/// The tap named `name` (the spec's), at a cell pitch of `pitch` tracks.
pub fn draw(name: &str, pitch: i64) -> Cell {
    let w = WIDTH;
    let h = tp::height(pitch);
    let cx = w / 2;
    let mut c = Cell::new(name);
    c.boundary = Some(Rect::new(0, 0, w, h));
    c.pins = vec![
        Pin { name: "VPB".into(), usage: PinUse::WellBias },
        Pin { name: "VGND".into(), usage: PinUse::Ground },
    ];
    let (nw0, nw1) = tp::nwell_y(pitch);
    c.add(Layer::Nwell, Rect::new(0, nw0, w, nw1), Some("VPB"));

    // p+ tap on track 1, li1 down to an mcon in the rail.
    let py = tp::track_y(1);
    let ptap = Rect::centered(cx, py, TAP_W, 290);
    c.add(Layer::Tap, ptap, Some("VGND"));
    c.add(Layer::Psdm, Rect::new(0, ptap.y0 - 125, w, ptap.y1 + 125), None);
    c.add(Layer::Licon, Rect::centered(cx, py, 170, 170), Some("VGND"));
    let (r0, r1) = tp::VGND_RAIL;
    c.add(Layer::Li1, Rect::new(cx - 85, r0, cx + 85, py + 85 + 80), Some("VGND"));
    c.add(Layer::Mcon, Rect::centered(cx, tp::track_y(0), 170, 170), Some("VGND"));
    let rail = Rect::new(0, r0, w, r1);
    c.add(Layer::Met1, rail, Some("VGND"));

    // n+ tap under the VPB track, stacked up to met2.
    let vt = tp::vpb_track(pitch);
    let ny = tp::track_y(vt);
    let ntap = Rect::centered(cx, ny, TAP_W, 290);
    c.add(Layer::Tap, ntap, Some("VPB"));
    c.add(Layer::Nsdm, Rect::new(0, ntap.y0 - 125, w, ntap.y1 + 125), None);
    c.add(Layer::Licon, Rect::centered(cx, ny, 170, 170), Some("VPB"));
    c.add(Layer::Li1, Rect::centered(cx, ny, 170, 330), Some("VPB"));
    c.add(Layer::Mcon, Rect::centered(cx, ny, 170, 170), Some("VPB"));
    c.add(Layer::Met1, Rect::centered(cx, ny, 320, 260), Some("VPB"));
    c.add(Layer::Via1, Rect::centered(cx, ny, 150, 150), Some("VPB"));
    c.add(Layer::Met2, Rect::centered(cx, ny, 320, 260), Some("VPB"));
    let track = Rect::new(0, ny - tp::MET2_W / 2, w, ny + tp::MET2_W / 2);
    c.add(Layer::Met2, track, Some("VPB"));
    c.labels.push(Label { layer: Layer::Met2, text: "VPB".into(), x: cx, y: ny, pin_rect: track });
    c.labels.push(Label { layer: Layer::Met1, text: "VGND".into(), x: cx, y: tp::track_y(0), pin_rect: rail });
    c
}
