//! mag view.
