//! Tiling cells into bit-slices: a row is one bit, left to right one cell
//! per pipeline stage between two taps; rows stack bit over bit. The tiler
//! draws what belongs to the row rather than to a cell: the met2 power-clock
//! and well-bias tracks, the via that gives each stage its phase, and (for
//! more than one bit) the power column at the row ends that joins the bits'
//! tracks on met3.

use super::template as tp;
use crate::geom::{Cell, Inst, Label, Nm, Rect};
use crate::tech::Layer;

/// A cell placed in a row, and the phase of its power-clock.
pub struct Stage {
    pub cell: String,
    pub width: Nm,
    /// x of the cell's PC bars (cell coordinates); empty for taps.
    pub pc_bar_x: Vec<Nm>,
    pub phase: Option<usize>,
}

/// Places one row at height `y0` into `top`; returns the row's width and the
/// x origin of every stage.
pub fn place_row(top: &mut Cell, row: &[Stage], y0: Nm, pitch: i64, tracks: &[usize], tag: &str) -> (Nm, Vec<Nm>) {
    let mut x = 0;
    let mut xs = Vec::new();
    for (i, st) in row.iter().enumerate() {
        top.insts.push(Inst { name: format!("{tag}s{i}"), cell: st.cell.clone(), x, y: y0 });
        xs.push(x);
        if let Some(ph) = st.phase {
            for bx in &st.pc_bar_x {
                let y = y0 + tp::track_y(tp::pc_track(pitch, ph));
                top.add(Layer::Via1, Rect::centered(x + bx, y, 150, 150), Some("PC"));
                top.add(Layer::Met2, Rect::centered(x + bx, y, 320, 260), Some("PC"));
            }
        }
        x += st.width;
    }
    // The row's met2 tracks: VPB and the phases in use.
    let vy = y0 + tp::track_y(tp::vpb_track(pitch));
    top.add(Layer::Met2, Rect::new(0, vy - tp::MET2_W / 2, x, vy + tp::MET2_W / 2), Some("VPB"));
    for &ph in tracks {
        let y = y0 + tp::track_y(tp::pc_track(pitch, ph));
        top.add(Layer::Met2, Rect::new(0, y - tp::MET2_W / 2, x, y + tp::MET2_W / 2), Some(&format!("PC{ph}")));
    }
    (x, xs)
}

/// The power column at the right end of stacked rows: each row's VGND rail,
/// VPB track and phase tracks run on into it and land on one vertical met3
/// strap per net. Neighbouring met2 tracks are 340 nm apart, too close for a
/// via2 landing (280 nm tall), so each track lands where its neighbours have
/// already ended or turned away: VPB turns down, the highest phase turns up,
/// and so on. Returns the column's width.
pub fn power_column(top: &mut Cell, x0: Nm, rows: usize, pitch: i64, phases: &[usize]) -> Nm {
    let h = tp::height(pitch);
    // Nets in landing order, with the strap x and the track each lands on.
    // VGND: via1 + via2 stacked on the rail.
    let mut straps: Vec<(String, Nm, Vec<Nm>)> = Vec::new();
    let step = 2 * tp::TRACK;
    let mut sx = x0 + tp::TRACK;
    let rail_y = tp::track_y(0);
    let land = |top: &mut Cell, net: &str, x: Nm, y: Nm| {
        top.add(Layer::Via2, Rect::centered(x, y, 200, 200), Some(net));
        top.add(Layer::Met2, Rect::centered(x, y, 370, 280), Some(net));
        top.add(Layer::Met3, Rect::centered(x, y, 330, 330), Some(net));
    };
    // VGND
    let mut ys = Vec::new();
    for r in 0..rows {
        let y = r as Nm * h + rail_y;
        let (r0, r1) = tp::VGND_RAIL;
        top.add(Layer::Met1, Rect::new(x0, r as Nm * h + r0, sx + 160, r as Nm * h + r1), Some("VGND"));
        top.add(Layer::Via1, Rect::centered(sx, y, 150, 150), Some("VGND"));
        land(top, "VGND", sx, y);
        ys.push(y);
    }
    straps.push(("VGND".into(), sx, ys));
    sx += step;
    // VPB: runs on, turns down two tracks, lands.
    let vt = tp::vpb_track(pitch);
    let mut ys = Vec::new();
    for r in 0..rows {
        let base = r as Nm * h;
        let y = base + tp::track_y(vt);
        let yl = base + tp::track_y(vt - 2);
        top.add(Layer::Met2, Rect::new(x0, y - 70, sx + 70, y + 70), Some("VPB"));
        top.add(Layer::Met2, Rect::new(sx - 70, yl, sx + 70, y + 70), Some("VPB"));
        land(top, "VPB", sx, yl);
        ys.push(yl);
    }
    straps.push(("VPB".into(), sx, ys));
    sx += step;
    // Phases, highest first: each turns up to the top of the power band
    // except the last, which lands on its own track after the others ended.
    let mut order: Vec<usize> = phases.to_vec();
    order.sort();
    order.reverse();
    for (k, &ph) in order.iter().enumerate() {
        let t = tp::pc_track(pitch, ph);
        let last = k + 1 == order.len();
        let net = format!("PC{ph}");
        let mut ys = Vec::new();
        for r in 0..rows {
            let base = r as Nm * h;
            let y = base + tp::track_y(t);
            top.add(Layer::Met2, Rect::new(x0, y - 70, sx + 70, y + 70), Some(&net));
            let yl = if last { y } else { base + tp::track_y(tp::pc_track(pitch, 3)) };
            if !last {
                // Turn up beside the tracks above, which have already ended.
                top.add(Layer::Met2, Rect::new(sx - 70, y - 70, sx + 70, yl + 70), Some(&net));
            }
            land(top, &net, sx, yl);
            ys.push(yl);
        }
        straps.push((net, sx, ys));
        sx += step;
    }
    // Straps from the lowest landing to the highest.
    for (net, x, ys) in &straps {
        let lo = ys.iter().min().unwrap() - 165;
        let hi = ys.iter().max().unwrap() + 165;
        let r = Rect::new(x - 165, lo, x + 165, hi);
        top.add(Layer::Met3, r, Some(net));
        top.labels.push(Label { layer: Layer::Met3, text: net.clone(), x: *x, y: ys[0], pin_rect: r });
    }
    sx - x0
}
