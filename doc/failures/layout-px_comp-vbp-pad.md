# px_comp layout: VBP port label off its wire

After the tail source was redrawn, LVS reported "port VBP lacks 2 pfet_01v8 gate" and an unmatched layout net holding the gates of the tail and of the second-stage source. In the extraction the VBP label sat on a metal2 node of its own at the right edge.

The `pin` procedure only labels and makes the port, it paints nothing. In the first cut the VBP line was 0.6 um wide and formed the pad itself. The new line is 0.3 um wide, so the 0.7 x 0.6 um label box was not covered by metal2 and the port did not land on the line.

The pad is now painted as its own 0.7 x 0.6 um metal2 rectangle over the end of the line, and LVS matches.
