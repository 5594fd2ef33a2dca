//! `rotary sim ...`
use anyhow::{bail, Result};

pub fn run(args: &[String]) -> Result<()> {
    bail!("rotary sim: no sub-command yet ({args:?})")
}
