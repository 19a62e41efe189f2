"""Layout primitives and blocks for an inductor-assisted clock driver."""
