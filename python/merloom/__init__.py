"""merloom's own checks and figure arithmetic (the crate draws; this package measures)."""
