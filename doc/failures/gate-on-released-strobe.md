# The gate could not shut on a released strobe

With the bench DRAM releasing DQS right after the postamble cycle, as a DRAM may, both lines fell to
VSSQ through the ODT and settled at a differential of -10 to -14 mV about 0.4 to 0.5 ns after the release.
dqs_rx, trimmed at vfix's common mode, read that as high at every corner (0.41 ns after the release at
ss_m20c_rlo, 0.46 ns at ff_m20c and ss_105c), so one extra clk edge came 0.73 to 0.97 ns after each
burst's release. Worse, dqs_gate shuts only while its strobe is low, and the controller shut the gate
0.5 ns after the last edge, after the release had reached the receiver. The gate then stayed open until
the next burst, div4 was never cleared between bursts, and the trained reads framed correctly only
because 15 burst edges and the extra one make a multiple of 4. At line code 255 at ss_105c the framing
broke. These figures come from lane bench runs at ss_m20c_rlo and ff_m20c and a run of
`make bursts CORNER=ss_105c` on a working tree just before the static postamble was added.

Fix: the bench DRAM drives a static postamble of 4 strobe cycles (DQS_t low, DQS_c high, a mode-register
setting like the toggling preamble) before it releases the pair, and the controller shuts the gate inside
it. The lane at tt and `make bursts CORNER=ss_105c`, run on the tree of cffa745, then gave no clk edge outside
the bursts.
The controller must place the gate's close between the last strobe edge and the release, a window of
about 1 ns at the receiver. The logic's gate register steps on the 500 MHz clock, so it can't place the
close within that window across the strobe's delay spread by itself: a gate delay trained against the
strobe is an open item.
