//! Wrapper of klayout (see flow/mod.rs).
