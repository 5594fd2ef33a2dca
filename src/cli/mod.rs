//! The command groups of `rotary`. Each group lives in a module of its own.
use anyhow::{bail, Result};

pub mod build;
pub mod signoff;
pub mod sim;
pub mod lib;

pub fn main(args: &[String]) -> Result<()> {
    let Some(group) = args.first() else {
        bail!("usage: rotary <build|signoff|sim|lib> ...");
    };
    let rest = &args[1..];
    match group.as_str() {
        "build" => build::run(rest),
        "signoff" => signoff::run(rest),
        "sim" => sim::run(rest),
        "lib" => lib::run(rest),
        other => bail!("unknown command group '{other}' (build, signoff, sim, lib)"),
    }
}

/// `--key value` options after the sub-command, with `--kit` checked first:
/// a kit other than sky130A stops with `nokit`.
pub fn options(args: &[String]) -> Result<std::collections::BTreeMap<String, String>> {
    let mut m = std::collections::BTreeMap::new();
    let mut i = 0;
    while i < args.len() {
        let k = &args[i];
        let Some(key) = k.strip_prefix("--") else {
            bail!("expected --option, found '{k}'");
        };
        let Some(v) = args.get(i + 1) else {
            bail!("option --{key} needs a value");
        };
        m.insert(key.to_string(), v.clone());
        i += 2;
    }
    if let Some(k) = m.get("kit") {
        crate::kit::Kit::find(k)?;
    }
    Ok(m)
}
