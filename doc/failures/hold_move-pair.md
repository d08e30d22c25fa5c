# hold_move: a row of the flags bench without the pair index

Once the flags deck simulated one unit at the pair given by `pair`, the project row hold_move, which reads the same bench, still had no `at`. signoff ran the deck for it without `.param pair`, and ngspice stopped with a fatal error at every corner, so the row had no value.

Fix: hold_move runs with `at = {pair = [0, ..., 11]}` as the locked flags rows do, so its worst is taken over the twelve runs at each corner, the two pixels of each run in both conversions.
