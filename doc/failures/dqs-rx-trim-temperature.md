# dqs_rx trim span follows temperature

The trim injects binary-weighted copies of the bias current into the mirror stage, so its input-referred size is a fixed fraction of the pair's I/gm, which in moderate inversion goes with absolute temperature. The span measured at zero mismatch was -56 to +55 mV at ff_m20c (1.6 mV a code), where 2 of the 32 offset seeds (55.7 and 59.4 mV) fell outside it, and -137 to +77 mV at ss_105c (2.9 mV a code at the trip code). The first ss_105c bench run also stopped, because the code-63 sweep of plus or minus 100 mV found no trip; the sweep now spans plus or minus 150 mV. The cell is not fixed yet. The trim unit current has to track the pair's gm instead of its current, for instance from a replica pair held at a fixed differential voltage, and the systematic offset of the skewed output buffer at hot corners (about -30 mV at ss_105c) has to be cancelled so that code 32 sits near the middle.
