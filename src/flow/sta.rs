//! Wrapper of sta (see flow/mod.rs).
