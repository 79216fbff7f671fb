"""tub size: the ring stack sized from the fitted device models."""
