# Model: a comparator that trips before the ramp reaches it

The model bench measures each comparator's trip time against the moment the ramp crosses its held level, and fits the delay against the level. At fs_hot and ff_hot the fit gives -55 and -15 ns at 0.2 V, because the comparator's systematic offset at the bottom of the window makes it trip a few millivolts early. The first model clamped every delay at zero, which cannot represent that, and would have misplaced pixels near 0.2 V by up to 2.7 mV in the image decisions.

A negative delay now lowers the model comparator's trip level by the ramp's travel in that time (RAMP_SLOPE_MV_PER_US, the ramp the delays were measured on), and a positive one still delays the output.
