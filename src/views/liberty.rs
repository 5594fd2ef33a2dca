//! liberty view.
