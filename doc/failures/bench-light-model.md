# Benches: pixels landed 43 mV below their levels

The first light model sampled each pixel's level 70 ns after PIX_RST fell and stopped the light once the pixel had dropped by its set amount below that sample. In the first column run every lit pixel ended 43 mV low (0.157 V for 0.2 V), and the pair (0.57, 0.6) gave 66 mV and a wrong flag.

The light was on during reset and during those 70 ns. The lit node had already fallen about 28 mV before the sample, and the photocurrent of 24 pixels dropped about 14 mV across the reset switches and the 1 kohm VRST source, which also vanished at reset release.

The light is now masked until the sample is taken, and is on again from then on, so it still shines through the ramp. Lit pixels now land about 4 mV below their levels at tt, the same for every lit pixel, and the flags bench prints the levels reached.
