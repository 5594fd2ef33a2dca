//! `rotary signoff ...`
use anyhow::{bail, Result};

pub fn run(args: &[String]) -> Result<()> {
    bail!("rotary signoff: no sub-command yet ({args:?})")
}
