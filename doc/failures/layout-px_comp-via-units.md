# px_comp layout: kit vias refused under units microns

With `units microns` active, every call to `sky130::via1_draw` printed "Via1 width must be at least 0.26um" and drew nothing, although the box was 0.27 um square.

The procedure reads the box size through `magic::i2u`, which assumes the box is reported in internal units. Under `units microns` the size is already in um and is scaled down a second time.

The script now sets the box in um, switches to `units internal` for the call and back to `units microns` after it. The same is done around `sky130::guard_ring`.
