# First strobe pulses of a burst lost at the end codes

`make bursts CORNER=ss_105c` runs the lane's three BL16 read bursts at the delay line's and the deskew's end codes, with the DQ lines moved against the strobe by the path's change in delay so that every strobe edge samples the bit that it samples at the trained codes. At the trained codes (line 183, deskew 33) and at codes 0 and 0 every one of the 35 strobe edges reached clk and all 48 bits arrived. At line code 255 (its longest delay) only 29 of 35 edges reached clk: the first two pulses of every burst were lost in the line, each burst gave 2 words instead of 3, and 3 bits were wrong. With the line at code 255 and the deskew at 63, 23 of 35 edges arrived and each burst gave one word. With the line at code 0 and the deskew at 63 every edge reached clk, but ck1 rose twice a burst instead of three times and the compare found no lock.

The lost pulses are the first ones after the static preamble. At code 255 at ss_105c a starved stage does not reach the rail within a half period, so the start of each edge depends on how long the pulse before it lasted, and a pulse that enters narrower than the others leaves each stage narrower still. In the strobe-only deck (`lane.strobe_deck`, line at code 255, deskew at 33, one 16-bit burst) the gate passes the first preamble pulse 100 ps wide, against 117 ps for the later ones, because the receiver's first pulse after the static preamble is short. When each stage's input ends a high pulse, the stage's output has reached only 0.58 to 0.60 V of 0.665 V on the rising side and 30 to 57 mV on the falling side, even for the settled pulses. The first pulse is 91, 81, 66 and 36 ps wide at s2, s4, s6 and s8, its high level falls from 0.58 V at s2 to 0.43 V at s8, and it does not cross s9. The second pulse is lost in the output buffer in the same way. The first edge after the rest is not faster than later ones: each stage's first rising delay is within 2 ps of its settled one, while the falling edge that ends the narrowed pulse comes 2 to 17 ps early. The missing ck1 rise at deskew code 63 came from the deskew, which cut the burst's first clk pulse to 14 ps, and it is fixed there (see the note on the first clk pulse lost in div4 at deskew code 63). The loss in the line is not fixed. At the trained codes of every corner all bursts arrive whole (the lane bench's burst rows), and the end-code run is listed as open.

With the delay line's new output buffer and the deskew's longer clk stretch, the same run on 7a36e1c gave the table below. Line code 255 now loses one pulse a burst instead of two, and the deskew's end codes are whole at line code 0.

| line code | deskew code | clk edges of 35 | words a burst | errors / bits |
|---|---|---|---|---|
| 200 (trained) | 32 (trained) | 35 | 3 | 0 / 48 |
| 0 | 0 | 35 | 3 | 0 / 48 |
| 0 | 63 | 35 | 3 | 0 / 48 |
| 255 | 0 | 32 | no lock | 21 / 48 at the best slip |
| 255 | 63 | 31 | 2 | 3 / 48 |

The first burst figures are from `make bursts CORNER=ss_105c` run on commit 0929625, and the table from the same target on commit 7a36e1c. The stage figures are from the strobe-only deck with the delay line and gate of 7a36e1c and the deskew before its change, in a design folder that the project does not keep.
