//! Wrapper of openroad (see flow/mod.rs).
