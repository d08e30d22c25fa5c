# Flow: the timing script stopped at its corner lookup

The first run of the timing script stopped with `invalid command name "sta::find_corner"` once the routed design was loaded. The OpenSTA inside OpenROAD 26Q2 keeps its corners as scenes, and the per-corner helpers of earlier releases (`sta::find_corner`, `sta::worst_slack_corner`) are gone.

The script now asks `sta::worst_slack -max -corner NAME` and `-min -corner NAME`, which still take a corner name and return the slack in ns. A slack beyond 1e6 ns means no path was found at that corner, and the script stops there rather than print it.
