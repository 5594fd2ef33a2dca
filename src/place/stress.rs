//! A generated stress case the size of the merged full adder: 24 devices,
//! two cross-coupled pull-up pairs (S/S_N and CO/CO_N on PC), a shared
//! dual-rail XOR3 sum tree of series stacks three high (levels A, B, CI) and
//! a dual-rail majority carry tree. It measures the model's scale before the
//! adder itself is drawn (docs/slice.md gives the solve times).

use super::data::*;

/// The stress problem at `template`, with the library's pin windows:
/// A, B, CI on input pairs 0, 1, 2; S on output pair 0, CO on pair 2.
pub fn full_adder_sized(template: Template, window: impl Fn(usize, bool) -> (i64, i64)) -> Problem {
    let signal = [
        "A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N", // pins
        "s1", "s2", "s3", "s4", "c1", "c2", "c3", "c4", // tree nodes
    ];
    let mut nets: Vec<String> = signal.iter().map(|s| s.to_string()).collect();
    let n_signal = nets.len();
    nets.extend(["PC", "VGND", "VPB"].iter().map(|s| s.to_string()));
    let id = |n: &str| nets.iter().position(|x| x == n).unwrap();
    let mut devices = Vec::new();
    let mut dev = |name: &str, strip: Strip, d: &str, g: &str, s: &str| {
        devices.push(PDevice { name: name.into(), strip, d: id(d), g: id(g), s: id(s), w: 420 });
    };
    // Pull-ups: two cross-coupled pairs.
    dev("MP1", Strip::P, "S", "S_N", "PC");
    dev("MP2", Strip::P, "S_N", "S", "PC");
    dev("MP3", Strip::P, "CO", "CO_N", "PC");
    dev("MP4", Strip::P, "CO_N", "CO", "PC");
    // Sum tree: S_N low when A^B^CI, S low otherwise; levels A, B, CI.
    dev("MN1", Strip::N, "S_N", "A", "s1");
    dev("MN2", Strip::N, "S_N", "A_N", "s2");
    dev("MN3", Strip::N, "S", "A", "s2");
    dev("MN4", Strip::N, "S", "A_N", "s1");
    dev("MN5", Strip::N, "s1", "B_N", "s3");
    dev("MN6", Strip::N, "s1", "B", "s4");
    dev("MN7", Strip::N, "s2", "B", "s3");
    dev("MN8", Strip::N, "s2", "B_N", "s4");
    dev("MN9", Strip::N, "s3", "CI", "VGND");
    dev("MN10", Strip::N, "s4", "CI_N", "VGND");
    // Carry tree: CO_N low when A.B + CI.(A+B), CO low when its complement.
    dev("MN11", Strip::N, "CO_N", "A", "c1");
    dev("MN12", Strip::N, "c1", "B", "VGND");
    dev("MN13", Strip::N, "CO_N", "CI", "c2");
    dev("MN14", Strip::N, "c2", "A", "VGND");
    dev("MN15", Strip::N, "c2", "B", "VGND");
    dev("MN16", Strip::N, "CO", "A_N", "c3");
    dev("MN17", Strip::N, "c3", "B_N", "VGND");
    dev("MN18", Strip::N, "CO", "CI_N", "c4");
    dev("MN19", Strip::N, "c4", "A_N", "VGND");
    dev("MN20", Strip::N, "c4", "B_N", "VGND");
    let mut pins = Vec::new();
    for (k, base) in ["A", "B", "CI"].iter().enumerate() {
        for comp in [false, true] {
            let (lo, hi) = window(k, comp);
            let net = id(&if comp { format!("{base}_N") } else { base.to_string() });
            pins.push(PPin { net, side: Side::Left, lo, hi });
        }
    }
    for (k, base) in [(0, "S"), (2, "CO")] {
        for comp in [false, true] {
            let (lo, hi) = window(k, comp);
            let net = id(&if comp { format!("{base}_N") } else { base.to_string() });
            pins.push(PPin { net, side: Side::Right, lo, hi });
        }
    }
    let pairs = ["A", "B", "CI", "S", "CO"].iter().map(|b| (id(b), id(&format!("{b}_N")))).collect();
    Problem {
        cell: "stress_fa".into(),
        template,
        nets,
        n_signal,
        devices,
        pins,
        max_slots: 20 + 20 / 2,
        max_segments: 2,
        pairs,
        optimize: false,
        fixed: None,
    }
}
