//! Wrapper of magic (see flow/mod.rs).
