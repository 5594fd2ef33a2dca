//! Wrapper of netgen (see flow/mod.rs).
