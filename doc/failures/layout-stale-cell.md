# Layout: a second run placed every device twice

A second run of a block script, with its .mag left in build/layout from the first, printed "Can't place a cell on an exact copy of itself" for every device and drew all wiring again on top of the old cell. `load` had read the saved cell instead of starting an empty one.

Every layout script deletes its own .mag in build/layout before `load`. The generated device cells are read back unchanged, since the kit names a generated cell by a hash of its parameters.
