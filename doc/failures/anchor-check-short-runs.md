# The anchor check read its decisions before the sampler's input had settled

The first `make anchor_check` ran the lane's 0101 deck with the anchor run's 16 bits and read slice R's
decisions on the last 8 of them, two codes either side of each strobe edge that the logic found on the
model. On 6608aeb at tt the model's E2 at line code 234 gave 0 on every cycle at codes 232 and 236, and
E1 at 87 gave 0 0 0 1 at code 85: the check said that the model's E2 was off by more than two codes and
that E1's decisions had not settled. At ss_105c E1 at 121 gave 0 at 119 and 123, and E2's decisions at 239
changed within the run.

Cause: after the idle-low preamble the sampler's input wanders for about 10 strobe cycles. On a 64-bit
0101 burst at tt, line code 232, slice R decided 0 on the first 10 cycles and 1 on the other 22, and a
48-bit burst started 6 ns after every node at zero (3 ns more for the bias) changed on the same cycle, so
the wander follows the burst's start, not the simulation's. A 16-bit burst is read within it. The clk
edges of those runs lay within 0.4 ps of the model's instants, and the line's differences between the
runs' codes within 1 ps of the model's curve, so the strobe side was not the cause.

Fix: the check runs 48 bits and reads the last 8 strobe cycles of 24. Where the decisions two codes either
side do not differ, it steps on outward two codes a run, on the side where the transistors' edge lies, up
to 12 codes from the model's edge, and records between which codes slice R flips.

The anchor run itself keeps its 16 bits: its strobe phase is read from settled clk edges, but its sampled
pre-amp outputs, which give the StrongARM's kickback share, fall within the wander (slice R's sample moves
from -73.9 to -68.4 mV over its 5 settled samples at tt). How much of the wander the model's own 0101 burst
reproduces, and so how much the kickback share takes in, was not measured.

The runs: `make anchor_check` and 0101 decks of 48 and 64 bits at tt (codes 222 to 236) and ss_105c (codes
113 to 123), 2026-12-21 on 6608aeb, in folders that the project does not keep.

With the fix the check ran at every corner on 6608aeb (the README gives the table): slice R flips within
2 codes of the model's E2 at tt and E1 at ff_m20c, and 2.3 to 5.4 ps of line delay earlier than the
model's edge at the other four. That miss stands open in signoff/pending; the short runs were not its
cause.

Two more 48-bit runs at tt (codes 81 and 87, slice R's outp - outn recorded) split E1's 2.3 ps: at code 81,
where slice R flips, its input at clk's crossing plus the aperture is 3.5 mV below its threshold, 1.1 ps
before the wave crosses it; at code 87 that instant lies 1.5 ps after the crossing.
