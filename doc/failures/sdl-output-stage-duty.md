# sdl duty-cycle error from its output stage under the lane fan-out

With the output buffer at three PMOS and four NMOS fins, then twelve and twelve, the trimmed strobe at the line's output carried 9.4 ps of duty-cycle error at ss_105c (code 128, duty deck), and the line's own error in the stepped-code deck reached 3.6 ps at code 128. Node by node, the receiver and the gate left 1.5 ps of it and the starved stages cancelled in pairs to within 1 ps. The output stage alone narrowed the high time by 20 ps (10 ps of duty-cycle error) at ss_105c, 11 ps at ss_m20c_rlo, 6.4 ps at tt and 2.3 ps at ff_m20c. Its rise under the fan-out took 64 ps (20 to 80 %) against a 48 ps fall at ss_105c, and the output reached only 0.625 V of 0.665 V within a half period. The first inverter's trip point, set low by its 3:4 ratio, cancelled part of this, but only at the slow codes where the ramp from the last stage is slow.

Errors below are half the gap between high and low time, signed, with the high time longer when positive, at ss_105c.

| Buffer (b1, out) | Duty deck, code 128 | Line in stepped deck, codes 128 / 255 | Note |
|---|---|---|---|
| 3:4, 12:12 | -9.4 ps | -7.2 / -4.3 ps | output stage too slow to rise |
| 3:4, 16:12 | +4.7 ps | +6.6 / +9.5 ps | no operating point in the duty deck at ss_m20c_rlo |
| 4:5, 20:16 | +1.4 ps | +3.0 / +5.9 ps | first inverter trips low |
| 5:4, 20:16 | -5.4 ps (with the gate's third fin) | -4.7 / -4.2 ps | first inverter trips high |
| 4:4, 20:16, last stage at three times the current | -1.6 ps | +0.1 / +0.3 ps | no operating point in the duty deck at ss_m20c_rlo |
| 4:4, 20:16 | -2.0 ps | -0.3 / +1.3 ps | |
| 4:4, 21:17, with the gate's third fin | -0.6 ps | -0.5 / +1.1 ps | kept |

The line-only figures are twice the bench's `duty_error_sdl_max_ps` measure. The kept buffer leaves the output stage within 1 ps at every corner, and what remains at the line's output is mostly the gate's own error. The gate's NAND fell more slowly than it rose (8.7 ps against 6.1 ps at ss_105c), which narrowed the high time by about 2 ps at every corner. A third fin on its strobe device brings the strobe at the line's output to 0.6 ps at ss_105c, 0.9 ps at ss_m20c_rlo, 0.7 ps at tt and 0.7 ps at ff_m20c. A third fin on both NAND devices overshot to 2.1 ps at ss_m20c_rlo.

The operating points of these decks are fragile. A failed one ends with NaN on every node after gmin and source stepping, and a sizing a fin away from a failing one converges. Every output stage from 18:14 to 24:19 behind a 4:4 first inverter found its operating point in all nine decks of the delay bench at all four corners, checked with short transients. With the fan-out's seven deskew inputs written as one instance of seven in parallel, which is the same circuit, the earlier buffer failed in four of the stepped-code decks at ss_m20c_rlo, and 13 of the 15 buffer and gate sizings tried failed in at least one deck, most often the duty deck at ff_m20c. The kept buffer and gate passed all 36 in both forms. A change to the fan-out, the line or the gate therefore needs every deck run at every corner.

The figures here are from ngspice runs of the delay bench's duty deck and of its stepped-code deck at single codes, with the line's nodes saved, in design folders that the project does not keep.
