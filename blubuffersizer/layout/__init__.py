"""gdstk primitives and cells on the sky130 GDS layers."""
