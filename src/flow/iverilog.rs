//! Wrapper of iverilog (see flow/mod.rs).
