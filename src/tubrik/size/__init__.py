"""tub size: the ring stack sized from the fitted device models ("tubrik: architecture", section 4)."""
