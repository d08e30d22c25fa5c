# edge_unit layout: first routing pass

The first assembly of the unit failed LVS and DRC in several places, each from the unit script's own wiring.

- Every sense route, supply drop and port lane from a sense node ended 0.4 um short of its pad, and 528 metal3 spacing errors sat at those ends. The path procedure widened each segment by half a wire in the direction of travel only, so a segment drawn downwards lost its extension at both ends. It now takes the segment's bounding box and widens that.
- The sense nodes and the sense nodes' supplies were open. For a path of one segment the procedure put both end vias at the start point. It now picks the first and last point of the path.
- pwm_a and pwm_b were one net. The via at the top of comparator B's output lane overlapped the metal3 drop from comparator A's output pad, 0.3 um away. The XOR's right-hand lanes moved 1.1 um right, with the integrator and everything right of it.
- Metal3 lanes beside the integrator broke capm.11 and capm.2b_a (1.34 um from the MIM), the top channel's metal4 broke cap2m.11 beside the sense nodes' MIM, and the latch pins' metal1 broke met1.2 and met1.5 against the cell's own straps. The lanes and the top channel moved away, and the latch's D and GATE are now reached from below the pin, where the cell has no metal1.
