//! `rotary build ...`
use anyhow::{bail, Result};

pub fn run(args: &[String]) -> Result<()> {
    bail!("rotary build: no sub-command yet ({args:?})")
}
