# Ring span against the delay curve at ss_105c

In ring mode the replica line and its deskew carry one edge around a loop of 0.41 to 0.61 ns each way, so every starved stage settles at the rail between edges. The delay curve is taken with the line driven at 4 GHz, where at code 255 and ss_105c a stage does not reach the rail within a half period (see the note on the sdl stages that do not settle at code 255). The line then delays a 4 GHz strobe less than it delays a lone edge, and the ring reads a span that is too long wherever this happens.

The ring run stepped strobe_path's bias code in the logic's order (128, 0, 255, 128) and took one divided period at each code after the wait. The curve span is the line's mean delay at code 255 less code 0 under the lane's fan-out (`delay.sweep_codes`, one run a code). The same runs with the input slowed to a 2 ns period give the span of a line whose stages settle.

| corner | T0 | T255 | ring span | curve span, 4 GHz | error | span at a 2 ns period |
|---|---|---|---|---|---|---|
| tt | 9.747 ns | 16.131 ns | 199.5 ps | 195.7 ps | +2.0 % | 199.5 ps |
| ss_105c | 12.960 ns | 19.625 ns | 208.3 ps | 195.0 ps | +6.8 % | 208.4 ps |
| ss_m20c_rlo | 11.372 ns | 16.436 ns | 158.2 ps | 155.9 ps | +1.5 % | 158.7 ps |
| ff_m20c | 7.635 ns | 13.372 ns | 179.3 ps | 178.5 ps | +0.4 % | 179.0 ps |

The ring agrees with the settled line within 0.3 % at every corner, and the gap to the curve is the line's own. At ss_105c the mean delay at code 255 is 449.7 ps at 4 GHz and 463.5 ps at a 2 ns period, while the two differ by 0.3 ps at code 0, 1.0 ps at code 160, 2.0 ps at code 192 and 4.9 ps at code 224. The error at ss_105c is above the 3 % that the span is held to, and it is not fixed.

The ring can not move its stages at the strobe's rate, because the loop holds the whole line, whose delay exceeds a strobe half period at every code. Two ways out were found and not built. A count at code 192 in place of 255, scaled through the normalised curve, would read (353.5 - 255.0) ps against (351.5 - 254.7) ps at ss_105c, 1.7 % long, which the logic would have to take up. A line whose stages settle within a half period at code 255 would remove the gap at its source, at the cost that the note on the sdl stages gives.

The ring figures are from ngspice runs of strobe_path in ring mode (gear, 2 ps maximum step) and the curve figures from `delay.sweep_codes` at the corner named, in design folders that the project does not keep.
