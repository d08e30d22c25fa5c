# px_comp layout: second-stage source well next to the tail well

The W 1 L 1 second-stage source pair was first placed under the tail source with its own guard ring and n-well. Magic reported nwell.2a and hvi.5 and KLayout nwell.2a at the gap, which was 0.31 um between the two n-wells.

Both wells are at VDD, so we merge them with an n-well patch of the small cell's width from its centre up to the tail cell's centre. The small ring is also strapped on metal1 to the tail ring, since a source fed only through a well counts as open in LVS.
