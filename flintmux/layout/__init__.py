"""Layout layer: design rules and layers (tech), the row/slice template, klayout.db drawing
primitives (draw), one generator per cell family (generators/), the cell list (library)
and the GDS build step. Imports nothing from the layers above it."""
