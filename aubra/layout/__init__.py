"""Layout primitives drawn on Magic's sky130 layers, and the Magic writer."""
