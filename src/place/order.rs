//! Device orders tried before the whole model: the model is exact but slow on
//! large cells, so the placer first routes a few orders fixed in advance (each
//! a restriction of the model: a solution of one is a solution of the model)
//! and poses the whole model, order choice included, only when none of them
//! routes. Only the whole model's unsat is reported as unsat.
//!
//! An order chains each strip's devices along trails of its diffusion graph
//! (nets are vertices, devices edges): the fewest trails that cover every
//! device give the fewest diffusion breaks (Euler: one trail per pair of
//! odd-degree nets of a connected piece). Pull-up chains sit over the
//! pull-down devices that share their nets.

use super::data::*;
use std::collections::BTreeMap;

/// Pull-down devices above which the pull-ups are tried after the strip
/// before over it (the merged full adder's 20; AND2's 4).
pub const RIGHT_FIRST_ABOVE: usize = 8;

/// One device of a chain: (device, flipped).
type Link = (usize, bool);

/// Trails covering the devices of one strip, deterministic (devices in
/// schematic order, nets by id). Each trail is a list of (device, flip) from
/// left to right, neighbours sharing a node.
pub fn trails(p: &Problem, strip: Strip) -> Vec<Vec<Link>> {
    trails_of(p, &p.strip_devices(strip))
}

/// `trails` over the devices `devs` of one strip only.
pub fn trails_of(p: &Problem, devs: &[usize]) -> Vec<Vec<Link>> {
    // Edges: real devices, then virtual edges pairing odd-degree nets.
    let mut edges: Vec<(usize, usize, Option<usize>)> = devs.iter().map(|&a| (p.devices[a].s, p.devices[a].d, Some(a))).collect();
    let mut degree: BTreeMap<usize, usize> = BTreeMap::new();
    for &(u, v, _) in &edges {
        *degree.entry(u).or_default() += 1;
        *degree.entry(v).or_default() += 1;
    }
    let odd: Vec<usize> = degree.iter().filter(|(_, &d)| d % 2 == 1).map(|(&n, _)| n).collect();
    for pair in odd.chunks(2) {
        if let [u, v] = pair {
            edges.push((*u, *v, None));
        }
    }
    let mut adj: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (e, &(u, v, _)) in edges.iter().enumerate() {
        adj.entry(u).or_default().push(e);
        adj.entry(v).or_default().push(e);
    }
    let mut used = vec![false; edges.len()];
    let mut out = Vec::new();
    // Hierholzer on each connected piece; start at an odd net if there is one.
    let starts: Vec<usize> = odd.iter().copied().chain(degree.keys().copied()).collect();
    for start in starts {
        if adj[&start].iter().all(|&e| used[e]) {
            continue;
        }
        // circuit as a list of (edge, from-net)
        let mut stack: Vec<(usize, Option<(usize, usize)>)> = vec![(start, None)];
        let mut circuit: Vec<(usize, usize)> = Vec::new();
        while let Some(&(v, via)) = stack.last() {
            if let Some(&e) = adj[&v].iter().find(|&&e| !used[e]) {
                used[e] = true;
                let (a, b, _) = edges[e];
                let w = if a == v { b } else { a };
                stack.push((w, Some((e, v))));
            } else {
                stack.pop();
                if let Some(x) = via {
                    circuit.push(x);
                }
            }
        }
        circuit.reverse();
        // Start right after a virtual edge, so that no trail wraps around.
        if let Some(k) = circuit.iter().position(|&(e, _)| edges[e].2.is_none()) {
            circuit.rotate_left(k + 1);
        }
        // Split at virtual edges into trails of devices.
        let mut cur: Vec<Link> = Vec::new();
        for (e, from) in circuit {
            match edges[e].2 {
                None => {
                    if !cur.is_empty() {
                        out.push(std::mem::take(&mut cur));
                    }
                }
                Some(a) => {
                    // unflipped: source on the left
                    let flip = p.devices[a].s != from;
                    cur.push((a, flip));
                }
            }
        }
        if !cur.is_empty() {
            out.push(cur);
        }
    }
    out
}

fn ends(p: &Problem, t: &[Link]) -> (usize, usize) {
    let net_left = |&(a, f): &Link| if f { p.devices[a].d } else { p.devices[a].s };
    let net_right = |&(a, f): &Link| if f { p.devices[a].s } else { p.devices[a].d };
    (net_left(&t[0]), net_right(&t[t.len() - 1]))
}

/// Lays trails out left to right from `start`, one empty slot between two
/// trails that do not share the net where they meet.
fn lay(p: &Problem, trails: &[Vec<Link>], places: &mut [(i64, bool)], start: i64) -> i64 {
    let mut slot = start;
    let mut last: Option<usize> = None;
    for t in trails {
        let (l, r) = ends(p, t);
        if let Some(prev) = last {
            if prev != l {
                slot += 1;
            }
        }
        for &(a, f) in t {
            places[a] = (slot, f);
            slot += 1;
        }
        last = Some(r);
    }
    slot
}

/// The trail `t` starting at `net` where it can: a closed trail rotated to
/// its first node of `net`, an open one reversed when it ends there.
fn start_at(p: &Problem, t: &[Link], net: usize) -> Vec<Link> {
    let (l, r) = ends(p, t);
    if l == net {
        return t.to_vec();
    }
    if l == r {
        let left = |&(a, f): &Link| if f { p.devices[a].d } else { p.devices[a].s };
        if let Some(k) = t.iter().position(|x| left(x) == net) {
            let mut u = t.to_vec();
            u.rotate_left(k);
            return u;
        }
    } else if r == net {
        return reversed(t);
    }
    t.to_vec()
}

fn reversed(t: &[Link]) -> Vec<Link> {
    t.iter().rev().map(|&(a, f)| (a, !f)).collect()
}

/// Pull-up chains: each cross-coupled pair as one chain rail - PC - rail
/// (the two share their PC node), the other pull-ups one by one.
fn pull_up_chains(p: &Problem) -> Vec<Vec<Link>> {
    let devs = p.strip_devices(Strip::P);
    let mut used = vec![false; p.devices.len()];
    let mut out = Vec::new();
    for &(k, kc) in &p.pairs {
        let on = |net: usize| devs.iter().copied().find(|&a| !used[a] && (p.devices[a].d == net || p.devices[a].s == net));
        let (Some(a), Some(b)) = (on(k), on(kc)) else { continue };
        let other = |a: usize, net: usize| if p.devices[a].d == net { p.devices[a].s } else { p.devices[a].d };
        if a == b || other(a, k) != other(b, kc) {
            continue;
        }
        used[a] = true;
        used[b] = true;
        // a: k on the left (flip when its drain is not k... unflipped left = source)
        out.push(vec![(a, p.devices[a].s != k), (b, p.devices[b].s == kc)]);
    }
    for a in devs {
        if !used[a] {
            out.push(vec![(a, false)]);
        }
    }
    out
}

/// The pull-down devices grouped into trees: devices whose diffusions share
/// a signal net are one tree (power nets join nothing), each in schematic
/// order. Trees come in the order of the lowest output pin window they
/// drive (the full adder: the sum tree on pair 0, then the two halves of
/// the carry tree on pair 2), then of their first device.
pub fn trees(p: &Problem) -> Vec<Vec<usize>> {
    let devs = p.strip_devices(Strip::N);
    let mut group: Vec<usize> = (0..devs.len()).collect();
    fn root(g: &mut [usize], mut i: usize) -> usize {
        while g[i] != i {
            g[i] = g[g[i]];
            i = g[i];
        }
        i
    }
    for i in 0..devs.len() {
        for j in i + 1..devs.len() {
            let (a, b) = (&p.devices[devs[i]], &p.devices[devs[j]]);
            if [a.d, a.s].iter().any(|&n| p.is_signal(n) && (n == b.d || n == b.s)) {
                let (ri, rj) = (root(&mut group, i), root(&mut group, j));
                group[ri] = rj;
            }
        }
    }
    let mut trees: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..devs.len() {
        let r = root(&mut group, i);
        trees.entry(r).or_default().push(devs[i]);
    }
    let window = |t: &Vec<usize>| {
        p.pins
            .iter()
            .filter(|q| q.side == Side::Right && t.iter().any(|&a| p.devices[a].d == q.net || p.devices[a].s == q.net))
            .map(|q| q.lo)
            .min()
            .unwrap_or(i64::MAX)
    };
    let mut out: Vec<Vec<usize>> = trees.into_values().collect();
    out.sort_by_key(|t| (window(t), t[0]));
    out
}

/// The candidate orders, best guess first, each within the problem's width
/// bound: four pull-down orders (Euler trails longest first, as found, and
/// both reversed), each with the pull-ups over the pull-down devices of their
/// nets (compact) and then after the pull-down strip (right); last each
/// pull-down order alone (the model places the pull-ups).
pub fn candidates(p: &Problem) -> Vec<Fixed> {
    let n_tr = trails(p, Strip::N);
    let p_tr = pull_up_chains(p);
    let mut by_len = n_tr.clone();
    by_len.sort_by_key(|t| std::cmp::Reverse(t.len()));
    // A large pull-down strip holds several trees (the full adder's sum and
    // carry): Euler trails over the whole strip join them through VGND and
    // interleave their outputs, which then cross each other to the right
    // edge. Tree by tree keeps each output's wiring within its own stretch.
    let large = p.strip_devices(Strip::N).len() > RIGHT_FIRST_ABOVE;
    let by_tree: Vec<Vec<Vec<Link>>> = trees(p).iter().map(|t| trails_of(p, t)).collect();
    let mut variants: Vec<Vec<Vec<Link>>> = Vec::new();
    if large && by_tree.len() > 1 {
        let found: Vec<Vec<Link>> = by_tree.iter().flatten().cloned().collect();
        let each_reversed: Vec<Vec<Link>> = by_tree.iter().flat_map(|ts| ts.iter().rev().map(|t| reversed(t))).collect();
        let first_reversed: Vec<Vec<Link>> = by_tree
            .iter()
            .enumerate()
            .flat_map(|(k, ts)| if k == 0 { ts.iter().rev().map(|t| reversed(t)).collect::<Vec<_>>() } else { ts.clone() })
            .collect();
        variants.extend([found, each_reversed, first_reversed]);
    }
    variants.extend([
        by_len.clone(),
        n_tr.clone(),
        by_len.iter().map(|t| reversed(t)).collect(),
        n_tr.iter().rev().map(|t| reversed(t)).collect(),
    ]);
    let mut compact = Vec::new();
    let mut right = Vec::new();
    let mut n_only = Vec::new();
    for nv in variants {
        let mut places = vec![(0, false); p.devices.len()];
        let n_width = lay(p, &nv, &mut places, 0);
        // Compact: pull-up chains over the pull-down devices that share
        // their nets, left to right, never overlapping.
        let mut wants: Vec<(i64, usize)> = p_tr
            .iter()
            .enumerate()
            .map(|(k, t)| {
                let nets: Vec<usize> = t.iter().flat_map(|&(a, _)| [p.devices[a].d, p.devices[a].s]).filter(|&n| p.is_signal(n)).collect();
                let cols: Vec<i64> = p
                    .strip_devices(Strip::N)
                    .into_iter()
                    .filter(|&a| nets.contains(&p.devices[a].d) || nets.contains(&p.devices[a].s))
                    .map(|a| places[a].0)
                    .collect();
                let c = if cols.is_empty() { 0 } else { cols.iter().sum::<i64>() / cols.len() as i64 };
                ((c - t.len() as i64 / 2).max(0), k)
            })
            .collect();
        wants.sort();
        let put = |places: &mut Vec<(i64, bool)>, order: &[(i64, usize)]| -> i64 {
            let mut next = 0;
            let mut width = n_width;
            for &(want, k) in order {
                let s0 = want.max(next);
                for (i, &(a, f)) in p_tr[k].iter().enumerate() {
                    places[a] = (s0 + i as i64, f);
                }
                next = s0 + p_tr[k].len() as i64 + 1;
                width = width.max(s0 + p_tr[k].len() as i64);
            }
            width
        };
        let w = put(&mut places, &wants);
        compact.push(Fixed { places: places.iter().map(|&x| Some(x)).collect(), width: Some(w) });
        // Right: the pull-ups after the pull-down strip's end, where the
        // outputs leave the cell; their straps then block no pull-down wire.
        let after: Vec<(i64, usize)> = wants.iter().map(|&(_, k)| (n_width, k)).collect();
        let w = put(&mut places, &after);
        right.push(Fixed { places: places.iter().map(|&x| Some(x)).collect(), width: Some(w) });
        // The pull-down order alone: the model places the pull-ups and
        // chooses the width.
        n_only.push(Fixed {
            places: p.devices.iter().enumerate().map(|(a, d)| (d.strip == Strip::N).then_some(places[a])).collect(),
            width: None,
        });
    }
    let mut out: Vec<Fixed> = Vec::new();
    // A large pull-down tree needs its li1 between its own straps: pull-up
    // straps over it block that, so there the pull-ups go right first.
    let right_first = p.strip_devices(Strip::N).len() > RIGHT_FIRST_ABOVE;
    let pairs: Vec<Fixed> =
        compact.into_iter().zip(right).flat_map(|(c, r)| if right_first { [r, c] } else { [c, r] }).collect();
    for f in pairs.into_iter().chain(n_only).chain(level_orders(p)) {
        if f.width.map_or(true, |w| w <= p.max_slots) && !out.contains(&f) && valid(p, &f) {
            out.push(f);
        }
    }
    out
}

/// Pull-down orders by stack level, tried last: the devices whose gates are
/// one input pair (A and A_N: a level of the stacks) chained together, one
/// diffusion break between levels, the level of the highest input window
/// first (the bottom of the stacks, next to VGND) and then reversed; the
/// model places the pull-ups and chooses the width. A break where the trails
/// could have shared a node leaves the node's strap a column of its own: the
/// XOR2 routes at 18 tracks only so (its Euler trail is unsat there).
fn level_orders(p: &Problem) -> Vec<Fixed> {
    // A gate net's level: the true rail of its pair (a net of no pair is a level of its own).
    let level_of = |g: usize| p.pairs.iter().find(|&&(t, c)| g == t || g == c).map_or(g, |&(t, _)| t);
    let window = |level: usize| p.pins.iter().filter(|q| level_of(q.net) == level).map(|q| q.lo).min().unwrap_or(0);
    let mut levels: BTreeMap<(i64, usize), Vec<usize>> = BTreeMap::new();
    for a in p.strip_devices(Strip::N) {
        let level = level_of(p.devices[a].g);
        levels.entry((-window(level), level)).or_default().push(a);
    }
    if levels.len() < 2 {
        return Vec::new();
    }
    let trails: Vec<Vec<Vec<Link>>> = levels.values().map(|devs| trails_of(p, devs)).collect();
    let mut out = Vec::new();
    for order in [trails.clone(), trails.iter().rev().cloned().collect::<Vec<_>>()] {
        let mut places = vec![(0, false); p.devices.len()];
        let mut next = 0;
        let mut last_net: Option<usize> = None;
        for level in &order {
            // Each level starts at the net where the one before it ended, so
            // that the two nodes of that net face each other across the break.
            let level: Vec<Vec<Link>> = match last_net {
                Some(net) => level.iter().map(|t| start_at(p, t, net)).collect(),
                None => level.clone(),
            };
            next = lay(p, &level, &mut places, next) + 1;
            last_net = level.last().map(|t| ends(p, t).1);
        }
        out.push(Fixed { places: p.devices.iter().enumerate().map(|(a, d)| (d.strip == Strip::N).then_some(places[a])).collect(), width: None });
    }
    out
}

/// The fixed devices of an order are legal: slots inside the width, one
/// device per slot of a strip, neighbours sharing their node.
pub fn valid(p: &Problem, f: &Fixed) -> bool {
    let mut node: BTreeMap<(Strip, i64), usize> = BTreeMap::new();
    let mut slot: BTreeMap<(Strip, i64), usize> = BTreeMap::new();
    for (a, d) in p.devices.iter().enumerate() {
        let Some((s, flip)) = f.places[a] else { continue };
        if s < 0 || f.width.map_or(s >= p.max_slots, |w| s >= w) || slot.insert((d.strip, s), a).is_some() {
            return false;
        }
        let (l, r) = if flip { (d.d, d.s) } else { (d.s, d.d) };
        for (x, net) in [(s, l), (s + 1, r)] {
            if let Some(o) = node.insert((d.strip, x), net) {
                if o != net {
                    return false;
                }
            }
        }
    }
    true
}
