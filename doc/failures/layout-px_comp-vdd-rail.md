# px_comp layout: well net open from VDD

A first LVS run reported "port VDD lacks 3 pfet_01v8 body, 3 pfet_01v8 source/drain, 2 pfet_01v8_lvt body" and an unmatched layout net `well@(1.5,13.8)`.

The via1 rows that join the ring sides to the VDD rail had been lost from the script, so the merged n-well of the pair and the bias sources, with its ring and the source straps, formed its own net.

The via rows are back, three via1 on each ring side under the rail, and LVS matches.
