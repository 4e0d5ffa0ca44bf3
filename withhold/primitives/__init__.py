"""Layout primitives."""
