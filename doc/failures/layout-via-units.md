# Layout: kit procedures refused boxes under units microns

With `units microns` active, `sky130::via1_draw`, `sky130::mcon_draw` and `sky130::guard_ring` refused every box and printed "Via1 width must be at least 0.26um", even for boxes of 0.27 um. The procedures read the box size through `magic::i2u`, which assumes internal units, so a size already in microns is scaled down a second time. `magic::gencell_makecell` misreads its parameters the same way and draws devices at the wrong scale.

Every layout script makes its devices while units are internal, sets boxes in microns, and switches to `units internal` only around each call of a kit procedure.
