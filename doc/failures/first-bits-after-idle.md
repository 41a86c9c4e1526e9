# First bits of a burst after the longer preamble

With 2 toggling preamble cycles a burst's first data bits were sampled by the first strobe cycle, whose pulse leaves the channel and the slow starved stages narrow, so bit 1 was sampled 15 to 21 ps early at the slow corners. With 6 cycles the edges that sample the first bits come from the fourth cycle on, which has settled. The lane bench measures each burst's first two bits against their own eye centres, the middle of the two threshold crossings that bound each bit at its slice's pre-amp output, less the settled bits' mean offset from theirs. Every burst opens 1 0 1 after the idle low, so that both bits have crossings on both sides.

| corner | bit 0 | bit 1 | first bits' distance to their bits' nominal boundaries |
|---|---|---|---|
| tt | -9.8 ps | -0.6 ps | 56.6 ps |
| ss_105c | -5.9 ps | -4.9 ps | 55.1 ps |
| ss_m20c_rlo | -5.7 ps | -5.9 ps | 58.0 ps |
| ff_m20c | -9.8 ps | -0.3 ps | 61.2 ps |

The two bursts of each run agree within 0.5 ps, so the offset is deterministic. The strobe's instants for these bits lie on the settled grid now, and the offset comes from the data. After the idle the DQ line and the pre-amp rest at the low level, the first 1 rises from there and crosses the threshold later than a 1 inside the PRBS7 stream does, so its own centre moves later and the strobe, at the settled bits' instant, samples it early against that centre. The first bits' instants lie 55 to 61 ps from the nearer nominal boundary of their bits. The row holds the difference within 3 ps, and it stays open: no strobe-side cure moves the data's own edge, and a cure on the data side (a DQ idle level at the threshold, or a first bit held for a known value) is the DRAM's, not the receiver's.

The figures are from the lane bench's read run (`signoff sim` on the tree of commit c299cf7) at each corner.

The pre-amp was then ruled out as a share of the offset. The same measure was taken on the receiver pad against each slice's reference, with the same clock instants, in the waves of the CI run on 60ab4c9 at every corner, and again at the pre-amp output with the sampler threshold left at zero.

| corner | bit 0 at the pad | bit 0 at the pre-amp | bit 1 at the pad | bit 1 at the pre-amp |
|---|---|---|---|---|
| tt | -9.4 ps | -9.8 ps | -0.3 ps | -0.4 ps |
| ss_105c | -5.8 ps | -5.9 ps | -4.2 ps | -4.8 ps |
| ss_m20c_rlo | -5.6 ps | -5.6 ps | -5.3 ps | -5.9 ps |
| ff_m20c | -9.4 ps | -9.8 ps | -0.2 ps | -0.3 ps |

The receiver adds at most 0.6 ps, so the offset is already on the pad, from the channel's long tail after the idle low. Only equalisation of that tail in the data path, which this receiver does not have, or a data-side change at the DRAM would move it.

Two statements above were later found wrong (see the note on the equaliser in the pre-amp). The strobe's first edges of a burst are not on the settled grid: the first clk edges arrive 1.8 to 3.8 ps late and the first clkb edges 1.7 to 4.6 ps early. The pad's share is mostly not the victim's own tail either. In both bursts the two aggressors also open with a 1, so all three lines rise together from the idle low, and this even-mode step reaches the receiver about 5 ps later than a lone edge on the inhomogeneous coupled line. Against a grid at the settled strobe phase, the victim's own tail is about -1.7 ps for bit 0 and 2 ps for bit 1, and the crosstalk about -7 and -5 ps (tt and ss_105c, from channel runs with the aggressors driven and held low).
