//! The placement problem and its solution, as plain data.
//!
//! Columns: gate slot g of a strip has its gate column at 2g + 1 and its two
//! diffusion node columns at 2g and 2g + 2. Column -1 is the left cell edge,
//! 2W + 1 the right one, for a cell W slots wide. A strip need not fill every
//! slot: an empty slot is a diffusion break (its two neighbours keep 0.39 um
//! of diffusion spacing, difftap.3 wants 0.27), and the two strips may hold
//! different numbers of devices.
//!
//! Routing in the data band (tracks band_lo ..= band_hi), by terminal:
//! - a gate has a poly pad with a licon on one track of its gate column;
//!   an nfet pad lies at least two tracks under the pfet pad of its column;
//! - a diffusion terminal of a signal net may have a li1 strap from its strip
//!   into the band, as far as the farthest track it attaches to; terminals that
//!   share a node (neighbouring devices) are one node and need one strap; a
//!   series-stack node whose only terminals share it needs no strap at all;
//! - a pin is a met1 bar at the cell edge over its window of tracks.
//! Each signal net has up to two horizontal segments on li1 and two on met1.
//! A terminal attaches to segments of its net (a pad on its track; a strap on
//! any track it reaches, through an mcon for met1); segments join only through
//! terminals, and every net must come out connected.

use crate::geom::Nm;
use crate::spice::Subckt;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Strip {
    N,
    P,
}

impl Strip {
    pub fn tag(self) -> &'static str {
        match self {
            Strip::N => "n",
            Strip::P => "p",
        }
    }
}

/// One transistor as the model sees it: terminal nets by id, width in nm.
#[derive(Clone, Debug)]
pub struct PDevice {
    pub name: String,
    pub strip: Strip,
    pub d: usize,
    pub g: usize,
    pub s: usize,
    pub w: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// A pin of a signal net at a cell edge, on a window of tracks.
#[derive(Clone, Debug)]
pub struct PPin {
    pub net: usize,
    pub side: Side,
    pub lo: i64,
    pub hi: i64,
}

/// The slice template numbers the model needs (see docs/slice.md).
#[derive(Clone, Copy, Debug)]
pub struct Template {
    /// The pitch, in tracks.
    pub pitch: i64,
    /// Lowest track of the data band (above the pull-down strip).
    pub band_lo: i64,
    /// Tracks the slice keeps above the data band: pull-up strip and the
    /// met2 power band (pitch - band_hi - 1).
    pub above_band: i64,
}

impl Template {
    pub fn band_hi(&self) -> i64 {
        self.pitch - 1 - self.above_band
    }
}

/// The two routing layers of the data band.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Wire {
    Li1,
    Met1,
}

impl Wire {
    pub fn tag(self) -> &'static str {
        match self {
            Wire::Li1 => "L",
            Wire::Met1 => "M",
        }
    }
}

/// A horizontal segment: (net, layer, index within the net's segments).
pub type SegId = (usize, Wire, usize);

/// What a terminal of a signal net is.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TermKind {
    /// The gate pad of a device.
    Gate(usize),
    /// A diffusion terminal of a device (drain if true, else source).
    Diff(usize, bool),
    /// A pin.
    Pin(usize),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: usize,
    pub kind: TermKind,
}

#[derive(Clone, Debug)]
pub struct Problem {
    pub cell: String,
    pub template: Template,
    /// Net names by id; ids below `n_signal` are signal nets, the rest power.
    pub nets: Vec<String>,
    pub n_signal: usize,
    pub devices: Vec<PDevice>,
    pub pins: Vec<PPin>,
    /// The most gate slots the cell may use (its width bound): by default
    /// the larger strip's n devices and n / 2 breaks.
    pub max_slots: i64,
    /// Segments per layer of a net with more than two terminals (a net of two
    /// terminals gets one per layer).
    pub max_segments: usize,
    /// Dual-rail pairs (true, complement) whose wires keep a track between
    /// them on each layer (coupling between the rails is energy).
    pub pairs: Vec<(usize, usize)>,
    /// Minimise width, then wire length, after feasibility.
    pub optimize: bool,
    /// A device order fixed in advance (a heuristic's): the model then only
    /// routes it. None: the model chooses the order too.
    pub fixed: Option<Fixed>,
}

/// Slots and flips decided before solving (None: the model chooses that
/// device's), and the width (None: the model chooses it).
#[derive(Clone, Debug, PartialEq)]
pub struct Fixed {
    /// (slot, flip) per device.
    pub places: Vec<Option<(i64, bool)>>,
    pub width: Option<i64>,
}

impl Problem {
    pub fn net_id(&self, name: &str) -> Option<usize> {
        self.nets.iter().position(|n| n == name)
    }
    pub fn strip_devices(&self, s: Strip) -> Vec<usize> {
        (0..self.devices.len()).filter(|&i| self.devices[i].strip == s).collect()
    }
    pub fn is_signal(&self, net: usize) -> bool {
        net < self.n_signal
    }

    /// Does some pin's window of tracks miss the data band? (Then no
    /// placement exists: the model's band_lo_window_/pitch_window_ names.)
    pub fn window_misses_band(&self) -> bool {
        self.pins.iter().any(|q| q.hi < self.template.band_lo || q.lo > self.template.band_hi())
    }

    /// Every terminal of a signal net, in a fixed order: gates, diffusion
    /// terminals (source, drain of each device), pins.
    pub fn terminals(&self) -> Vec<Terminal> {
        let mut t = Vec::new();
        for (a, d) in self.devices.iter().enumerate() {
            if self.is_signal(d.g) {
                t.push(Terminal { net: d.g, kind: TermKind::Gate(a) });
            }
        }
        for (a, d) in self.devices.iter().enumerate() {
            for (net, drain) in [(d.s, false), (d.d, true)] {
                if self.is_signal(net) {
                    t.push(Terminal { net, kind: TermKind::Diff(a, drain) });
                }
            }
        }
        for (i, p) in self.pins.iter().enumerate() {
            t.push(Terminal { net: p.net, kind: TermKind::Pin(i) });
        }
        t
    }

    /// A short name of terminal `i` for the SMT model and messages.
    pub fn term_name(&self, t: &Terminal) -> String {
        match t.kind {
            TermKind::Gate(a) => format!("g_{}", self.devices[a].name),
            TermKind::Diff(a, true) => format!("d_{}", self.devices[a].name),
            TermKind::Diff(a, false) => format!("s_{}", self.devices[a].name),
            TermKind::Pin(i) => format!("pin_{}_{}", self.nets[self.pins[i].net], if self.pins[i].side == Side::Left { "l" } else { "r" }),
        }
    }

    /// How many segments net `net` may use on each layer.
    pub fn segments(&self, net: usize) -> usize {
        let n = self.terminals().iter().filter(|t| t.net == net).count();
        if n <= 2 {
            1
        } else {
            self.max_segments
        }
    }

    /// Every segment the model may use, in a fixed order.
    pub fn seg_ids(&self) -> Vec<SegId> {
        let mut v = Vec::new();
        for net in 0..self.n_signal {
            for w in [Wire::Li1, Wire::Met1] {
                for j in 0..self.segments(net) {
                    v.push((net, w, j));
                }
            }
        }
        v
    }

    pub fn seg_name(&self, s: SegId) -> String {
        format!("{}_{}{}", self.nets[s.0], s.1.tag(), s.2)
    }

    /// The root of a net's connectivity: its first pin, else its first terminal.
    pub fn root(&self, net: usize) -> Option<usize> {
        let ts = self.terminals();
        ts.iter()
            .position(|t| t.net == net && matches!(t.kind, TermKind::Pin(_)))
            .or_else(|| ts.iter().position(|t| t.net == net))
    }

    /// The side of a pin of `net`, if it has one there.
    pub fn has_pin(&self, net: usize, side: Side) -> bool {
        self.pins.iter().any(|p| p.net == net && p.side == side)
    }

    /// Poses the problem for a cell from its hand schematic. `pins` are
    /// (net, side, window) of the slice template; `power` the power nets.
    pub fn from_schematic(
        sub: &Subckt,
        template: Template,
        power: &[&str],
        pins: &[(&str, Side, (i64, i64))],
        complement_suffix: &str,
    ) -> Result<Problem> {
        let mut signal: Vec<String> = sub.nets().into_iter().filter(|n| !power.contains(&n.as_str())).collect();
        signal.sort();
        let n_signal = signal.len();
        let mut nets = signal;
        nets.extend(power.iter().map(|s| s.to_string()));
        let id = |n: &str| nets.iter().position(|x| x == n);
        let mut devices = Vec::new();
        for d in &sub.devices {
            let strip = if d.is_pfet() { Strip::P } else { Strip::N };
            let (Some(dd), Some(g), Some(s)) = (id(&d.d), id(&d.g), id(&d.s)) else {
                bail!("{}: device {} has an unknown net", sub.name, d.name);
            };
            if g >= n_signal {
                bail!("{}: device {} has its gate on the power net {}; the generator draws signal gates only", sub.name, d.name, nets[g]);
            }
            let w = (d.w_um * 1000.0).round() as Nm;
            devices.push(PDevice { name: d.name.clone(), strip, d: dd, g, s, w });
        }
        let mut ppins = Vec::new();
        for (n, side, (lo, hi)) in pins {
            let Some(net) = id(n) else { bail!("{}: pin {n} is not a net of the schematic", sub.name) };
            ppins.push(PPin { net, side: *side, lo: *lo, hi: *hi });
        }
        let mut pairs = Vec::new();
        for (k, name) in nets[..n_signal].iter().enumerate() {
            if let Some(c) = id(&format!("{name}{complement_suffix}")) {
                if c < n_signal {
                    pairs.push((k, c));
                }
            }
        }
        let largest = [Strip::N, Strip::P].iter().map(|&s| devices.iter().filter(|d| d.strip == s).count()).max().unwrap_or(0) as i64;
        if largest == 0 {
            bail!("{}: no device to place", sub.name);
        }
        Ok(Problem {
            cell: sub.name.clone(),
            template,
            nets,
            n_signal,
            devices,
            pins: ppins,
            max_slots: largest + largest / 2,
            max_segments: 2,
            pairs,
            optimize: true,
            fixed: None,
        })
    }
}

/// Where one device sits.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Place {
    pub slot: i64,
    /// false: source on the left, drain on the right.
    pub flip: bool,
    /// Track of the gate's poly pad.
    pub pad: i64,
}

/// A horizontal segment: its track and its span of columns (the columns of
/// the terminals at its two ends).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Seg {
    pub track: i64,
    pub lo: i64,
    pub hi: i64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Solution {
    pub places: Vec<Place>,
    /// Gate slots the cell uses.
    pub width: i64,
    /// The segments in use.
    pub segs: BTreeMap<SegId, Seg>,
    /// (terminal index, segment) pairs that touch: pad or strap on the segment.
    pub attach: BTreeSet<(usize, SegId)>,
}

impl Solution {
    /// The gate column of device `a`.
    pub fn gate_col(&self, a: usize) -> i64 {
        2 * self.places[a].slot + 1
    }

    /// The column of a diffusion terminal.
    pub fn diff_col(&self, a: usize, drain: bool) -> i64 {
        let p = self.places[a];
        // unflipped: source left (2 slot), drain right (2 slot + 2)
        2 * p.slot + if drain != p.flip { 2 } else { 0 }
    }

    /// The column of any terminal (pins: -1 or 2W + 1).
    pub fn term_col(&self, p: &Problem, t: &Terminal) -> i64 {
        match t.kind {
            TermKind::Gate(a) => self.gate_col(a),
            TermKind::Diff(a, drain) => self.diff_col(a, drain),
            TermKind::Pin(i) => match p.pins[i].side {
                Side::Left => -1,
                Side::Right => 2 * self.width + 1,
            },
        }
    }

    /// Sets each segment's ends to the columns of its outermost attached
    /// terminals (the model's `ends` constraint), after terminals moved or
    /// changed segments.
    pub fn fit_ends(&mut self, p: &Problem) {
        let terms = p.terminals();
        let mut span: BTreeMap<SegId, (i64, i64)> = BTreeMap::new();
        for &(t, id) in &self.attach {
            let c = self.term_col(p, &terms[t]);
            let e = span.entry(id).or_insert((c, c));
            *e = (e.0.min(c), e.1.max(c));
        }
        for (id, sg) in self.segs.iter_mut() {
            if let Some(&(lo, hi)) = span.get(id) {
                (sg.lo, sg.hi) = (lo, hi);
            }
        }
    }

    /// The net of each occupied node column, per strip (x = column / 2).
    pub fn nodes(&self, p: &Problem) -> Result<BTreeMap<(Strip, i64), usize>> {
        let mut nodes = BTreeMap::new();
        for (a, d) in p.devices.iter().enumerate() {
            for (net, drain) in [(d.s, false), (d.d, true)] {
                let x = self.diff_col(a, drain) / 2;
                match nodes.insert((d.strip, x), net) {
                    Some(o) if o != net => bail!(
                        "share: node column {} of strip {} is both {} and {}",
                        2 * x,
                        d.strip.tag(),
                        p.nets[o],
                        p.nets[net]
                    ),
                    _ => {}
                }
            }
        }
        Ok(nodes)
    }
}
