//! lef view.
