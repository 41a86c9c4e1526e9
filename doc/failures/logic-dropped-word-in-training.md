# Strobe sweep moved by a dropped training word

With 6 toggling preamble cycles, a bit's read burst starts 12 to 14 samples before its data, and 10 to
18 at the other div4 start states, which a 4-bit slip can't reach. rx_fifo was first changed to drop
the first 8 samples of every stream, held-open training streams included, so that the slips 0 to 15
cover data 8 to 23 samples in. The logic bench then failed `strobe_edges_near_both_ends_of_the_line`:
the sweep found E1 at code 15, where the case allows 12 at most. The unchanged logic finds E1 at code 12
in the same case. In a held-open stream every 16-bit word then closed one 8-bit word later, so each code
of the sweep was voted about 1 ns later and on other samples of the stand-in's noise and jitter. The
case's line moves only 0.18 ps a code near code 0, so the stand-in's 2 ps rms of jitter spans some 10
codes of E1, and the case has no margin left at its bound.

Fix: only a read burst's first word is dropped, and a held-open stream keeps its framing, so every
training step up to align votes on exactly the words that it used before. Training of eight bits then
took 3819 cycles, with every slip at 5 (data 13 samples in), and E1 came at code 12 again.
The figures come from cocotb runs of `test_bogrel_rx_ctrl` on Icarus, on the changed logic and on a copy
of the unchanged one.
