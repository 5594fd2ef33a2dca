//! The placement problem and its solution, as plain data.
//!
//! Columns: in each strip the devices sit side by side, every neighbour pair
//! sharing one diffusion node. Node columns are even (0, 2, .., 2n), gate
//! columns odd (2*slot + 1). Column -1 is the left cell edge, 2n + 1 the right.
//!
//! Routing in the data band (tracks band_lo ..= band_hi):
//! - a signal node is a vertical li1 strap through the whole band at its column;
//! - each gate has a poly pad with a licon at one track of its column; an
//!   nfet pad lies at least two tracks below the pfet pad of the same column
//!   (poly.2 between the two pads);
//! - each signal net may use one horizontal li1 wire (track L) and one met1
//!   wire (track M); each terminal attaches to one of them (a strap may attach
//!   to both, which bridges the two through an mcon);
//! - pins are met1: inputs reach the left edge, outputs the right edge, on a
//!   track of the pin's window in the slice template.

use crate::spice::Subckt;
use anyhow::{bail, Result};
use std::collections::BTreeMap;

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

/// One transistor as the model sees it: terminal nets by id.
#[derive(Clone, Debug)]
pub struct PDevice {
    pub name: String,
    pub strip: Strip,
    pub d: usize,
    pub g: usize,
    pub s: usize,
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

#[derive(Clone, Debug)]
pub struct Problem {
    pub cell: String,
    pub template: Template,
    /// Net names by id; ids below `n_signal` are signal nets, the rest power.
    pub nets: Vec<String>,
    pub n_signal: usize,
    pub devices: Vec<PDevice>,
    pub pins: Vec<PPin>,
}

impl Problem {
    pub fn net_id(&self, name: &str) -> Option<usize> {
        self.nets.iter().position(|n| n == name)
    }
    pub fn strip_devices(&self, s: Strip) -> Vec<usize> {
        (0..self.devices.len()).filter(|&i| self.devices[i].strip == s).collect()
    }
    /// Devices per strip (both strips hold the same number).
    pub fn width(&self) -> usize {
        self.strip_devices(Strip::N).len()
    }
    pub fn is_signal(&self, net: usize) -> bool {
        net < self.n_signal
    }

    /// Poses the problem for a cell from its hand schematic. `inputs` and
    /// `outputs` are (net, window) pairs of the slice template.
    pub fn from_schematic(
        sub: &Subckt,
        template: Template,
        power: &[&str],
        pins: &[(&str, Side, (i64, i64))],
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
            devices.push(PDevice { name: d.name.clone(), strip, d: dd, g, s });
        }
        let mut ppins = Vec::new();
        for (n, side, (lo, hi)) in pins {
            let Some(net) = id(n) else { bail!("{}: pin {n} is not a net of the schematic", sub.name) };
            ppins.push(PPin { net, side: *side, lo: *lo, hi: *hi });
        }
        let p = Problem { cell: sub.name.clone(), template, nets, n_signal, devices, pins: ppins };
        if p.strip_devices(Strip::N).len() != p.strip_devices(Strip::P).len() {
            bail!("{}: the two strips must hold the same number of devices", sub.name);
        }
        Ok(p)
    }
}

/// Where one device sits.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slot {
    pub slot: i64,
    /// false: source on the left, drain on the right.
    pub flip: bool,
    /// Track of the gate's poly pad.
    pub pad: i64,
    /// The pad attaches to the net's met1 wire (else to its li1 wire).
    pub pad_met1: bool,
}

/// The wires of one signal net.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct NetWires {
    pub li1: Option<i64>,
    pub met1: Option<i64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Solution {
    pub slots: Vec<Slot>,
    pub wires: Vec<NetWires>,
    /// For each (strip, node index) whose node is a signal net: does its strap
    /// attach to the li1 wire, and to the met1 wire (through an mcon)?
    pub straps: BTreeMap<(Strip, i64), (bool, bool)>,
}

/// Derived facts of a solution that drawing and checking both need.
#[derive(Clone, Debug)]
pub struct Layout {
    /// Net of each node column, per strip: index i is column 2i.
    pub nodes: BTreeMap<Strip, Vec<usize>>,
    /// Gate column of each device.
    pub gate_col: Vec<i64>,
}

impl Solution {
    pub fn layout(&self, p: &Problem) -> Result<Layout> {
        let n = p.width() as i64;
        let mut nodes = BTreeMap::new();
        for strip in [Strip::N, Strip::P] {
            let mut col: Vec<Option<usize>> = vec![None; (n + 1) as usize];
            for &i in &p.strip_devices(strip) {
                let d = &p.devices[i];
                let s = self.slots[i];
                let (left, right) = if s.flip { (d.d, d.s) } else { (d.s, d.d) };
                for (k, net) in [(s.slot, left), (s.slot + 1, right)] {
                    if k < 0 || k > n {
                        bail!("device {} slot {} outside the strip", d.name, s.slot);
                    }
                    match col[k as usize] {
                        None => col[k as usize] = Some(net),
                        Some(o) if o == net => {}
                        Some(o) => bail!(
                            "diffusion sharing: node {k} of strip {} is both {} and {}",
                            strip.tag(),
                            p.nets[o],
                            p.nets[net]
                        ),
                    }
                }
            }
            let col: Option<Vec<usize>> = col.into_iter().collect();
            let Some(col) = col else { bail!("strip {} has an empty slot", strip.tag()) };
            nodes.insert(strip, col);
        }
        let gate_col = self.slots.iter().map(|s| 2 * s.slot + 1).collect();
        Ok(Layout { nodes, gate_col })
    }
}
