# First strobe pulses of a burst lost at the end codes

`make bursts CORNER=ss_105c` runs the lane's three BL16 read bursts at the delay line's and the deskew's end codes, with the DQ lines moved against the strobe by the path's change in delay so that every strobe edge samples the bit that it samples at the trained codes. At the trained codes (line 183, deskew 33) and at codes 0 and 0 every one of the 35 strobe edges reached clk and all 48 bits arrived. At line code 255 (its longest delay) only 29 of 35 edges reached clk: the first two pulses of every burst were lost in the line, each burst gave 2 words instead of 3, and 3 bits were wrong. With the line at code 255 and the deskew at 63, 23 of 35 edges arrived and each burst gave one word. With the line at code 0 and the deskew at 63 every edge reached clk, but ck1 rose twice a burst instead of three times and the compare found no lock.

The lost pulses are the first ones after the static preamble. A starved stage at rest holds its internal source nodes at the rails, so its first transition after a long rest is faster than a settled one, and the first pulse is narrowed stage by stage until it vanishes in a line that runs near its slowest. The missing first ck1 rise at deskew code 63 was not traced. Neither is fixed. At the trained codes of every corner all bursts arrive whole (the lane bench's burst rows), and the end-code run is listed as open.

The figures are from `make bursts CORNER=ss_105c` run on commit 0929625, whose cells are those of this release.
