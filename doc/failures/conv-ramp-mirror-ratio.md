# ramp_gen: unit current off by a factor of 1.8

The first reference diode was a single W 13, L 10 device feeding unit stacks of L 20, sized for a ratio of 26. The unit current came out at 130 nA instead of 77 nA and U at 1.9 mV per clock. The sky130 pfet threshold depends on both length and width here, so a W/L ratio across geometries does not set the current ratio. The reference is now 13 copies of the unit half device (W 1, L 10), and each unit is two such halves in series, which gives 77 nA and U of 1.11 mV at all three corners.
