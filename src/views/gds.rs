//! gds view.
