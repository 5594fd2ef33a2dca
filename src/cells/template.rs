//! The slice template: the fixed vertical plan that every cell of the library
//! shares, so that cells abut stage to stage and bit to bit (docs/slice.md).
//!
//! All numbers are nanometres from the cell's bottom edge. A track is 340 nm;
//! track t has its centre line at 170 + 340 t. The pitch is 22 tracks (7.48 um),
//! the smallest at which the merged full adder places (docs/slice.md).

use crate::geom::Nm;
use crate::tech::rule;

/// One track (spec [slice].track_um).
pub const TRACK: Nm = 340;
/// The library's pitch in tracks.
pub const PITCH_TRACKS: i64 = 22;
/// Cells are a whole number of tracks wide too (the LEF SITE is one track).
pub const SITE_W: Nm = TRACK;

/// The centre line of track t.
pub fn track_y(t: i64) -> Nm {
    170 + TRACK * t
}

/// The cell height of a pitch.
pub fn height(pitch: i64) -> Nm {
    TRACK * pitch
}

/// Track 0: the VGND rail on met1 (280 nm wide), shared by every stage of a bit.
pub const VGND_RAIL: (Nm, Nm) = (30, 310);
/// Pull-down strip: n+ diffusion starts here (tracks 1..3 hold up to W = 0.95 um).
pub const NDIFF_Y0: Nm = 300;
/// Lowest track of the data band.
pub const BAND_LO: i64 = 4;
/// Tracks above the data band: 1 margin (licon.14 to the p+ strip), the
/// pull-up strip, the met2 power band (VPB and PC0..PC3) and one free track
/// under the next bit's rail.
pub const ABOVE_BAND: i64 = 7;

pub fn band_hi(pitch: i64) -> i64 {
    pitch - 1 - ABOVE_BAND
}

/// How far the pull-up strip's p+ diffusion keeps from a poly licon below it:
/// licon.14 (poly licon to diff, 190) and licon.9 (poly licon to psdm, 110)
/// plus nsd.5a (psdm enclosure of the diff, 125), whichever is larger. Magic
/// checks the second as "licon.9 + psdm.5a" (235); the KLayout deck does not.
pub fn pad_to_pdiff() -> Nm {
    rule("licon.14").max(rule("licon.9") + rule("nsd.5a"))
}

/// The pull-up strip starts pad_to_pdiff() above the highest pad's licon, so
/// that a gate pad may sit on any track of the data band, band_hi included.
pub fn pdiff_y0(pitch: i64) -> Nm {
    track_y(band_hi(pitch)) + rule("licon.1") / 2 + pad_to_pdiff()
}

/// met2 power band: the well bias track and the four power-clock phase tracks.
pub fn vpb_track(pitch: i64) -> i64 {
    pitch - 6
}
pub fn pc_track(pitch: i64, phase: usize) -> i64 {
    pitch - 5 + phase as i64
}
/// met2 tracks are 140 nm wide (m2.1); a via landing makes a 320 x 260 pad,
/// which keeps 140 nm (m2.2) to the next track.
pub const MET2_W: Nm = 140;

/// The n-well of the pull-up strip: from difftap.8 below the p+ strip to
/// 170 nm under the cell's top edge (the next bit's n+ strip keeps difftap.9).
pub fn nwell_y(pitch: i64) -> (Nm, Nm) {
    (pdiff_y0(pitch) - 180, height(pitch) - 170)
}

/// Pin windows of the data band: pair k of dual-rail signals uses tracks
/// (true) 4+4k, 5+4k and (complement) 6+4k, 7+4k; inputs on the left edge,
/// outputs on the right, so that stage s's output meets stage s+1's input.
pub fn window(pair: usize, complement: bool) -> (i64, i64) {
    let lo = BAND_LO + 4 * pair as i64 + if complement { 2 } else { 0 };
    (lo, lo + 1)
}

/// Columns: node and gate columns alternate every track (340 nm), the first
/// node column 1.5 tracks in from the left edge.
pub const X0: Nm = 510;
pub fn col_x(col: i64) -> Nm {
    X0 + TRACK * col
}
/// Width of a cell with `n` devices per strip.
pub fn cell_width(n: i64) -> Nm {
    col_x(2 * n) + X0
}
/// Pin bars at the edges: vertical met1, 170 nm wide.
pub const PIN_BAR_W: Nm = 170;

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn template_is_on_tracks() {
        assert_eq!(height(PITCH_TRACKS) % TRACK, 0);
        assert_eq!(cell_width(2) % SITE_W, 0);
        assert_eq!(band_hi(PITCH_TRACKS), 14);
        assert_eq!(window(0, false), (4, 5));
        assert_eq!(window(0, true), (6, 7));
        // The power band sits above the pull-up strip and below the top track.
        assert!(track_y(vpb_track(PITCH_TRACKS)) > pdiff_y0(PITCH_TRACKS));
        assert_eq!(pc_track(PITCH_TRACKS, 3), PITCH_TRACKS - 2);
        // a pad licon on band_hi keeps licon.9 + nsd.5a to the p+ strip's psdm
        let licon_top = track_y(band_hi(PITCH_TRACKS)) + 85;
        assert_eq!(pdiff_y0(PITCH_TRACKS) - 125 - licon_top, 110);
    }
}
