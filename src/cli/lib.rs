//! `rotary lib ...`
use anyhow::{bail, Result};

pub fn run(args: &[String]) -> Result<()> {
    bail!("rotary lib: no sub-command yet ({args:?})")
}
