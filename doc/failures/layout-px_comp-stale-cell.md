# px_comp layout: second run placed every device twice

A second run of the script, with build/layout/px_comp.mag left from the first, printed "Can't place a cell on an exact copy of itself" for each device and added all wiring on top of the old cell.

`load px_comp` reads an existing px_comp.mag from the working folder, so the script did not start from an empty cell.

The script deletes build/layout/px_comp.mag before the load. The generated device cells are read back unchanged, which is harmless.
