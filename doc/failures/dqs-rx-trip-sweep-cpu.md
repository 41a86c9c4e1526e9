# CPU time of the dqs_rx trip sweeps

Each trip voltage came from one dc sweep of dqs_t over 300 mV in 0.25 mV steps, 1201 points, which took about 2.2 CPU seconds at tt. The 32 offset seeds run one such sweep each, and the trim on the lane's seed and the trim span four more, so the sweeps were about nine tenths of the receiver's part of the delay bench.

The first cut ran a sweep in 2 mV steps to find the flip and then a fine sweep over the 19 levels of the whole sweep's grid around it. The fine sweep read the same trip as the whole sweep to 0.1 uV, but it cost more than the whole sweep on some seeds. Its first point needs an operating point of its own, and next to the flip, where the receiver's gain is highest, gmin stepping took 0.4 to 3.1 CPU seconds depending on the level it started from (seed 12 at tt, starts 2 to 62 mV below the flip), against about 0.3 s far from it.

The second sweep now starts at the whole sweep's first level, as the whole sweep does, and reaches the window in 2 mV steps before it takes every 0.25 mV level across it. The levels come from an index source through a piecewise-linear behavioural source, so one dc sweep holds both step sizes. With dqs_t driven by the behavioural source alone, the first operating point of seed 31 at ss_105c failed through gmin stepping, source stepping and the transient operating point, where the same level from a voltage source converged. The behavioural source now sits in series with dqs_t's voltage source, which holds the first level, and adds only each level's offset from it, and the coarse sweep and the fallback are plain sweeps of that voltage source. The two sweeps take about 250 points and two easy operating points, and on seeds 0, 5, 12, 20 and 30 at tt they gave the whole sweep's trip to 0.1 uV. A flip outside the window falls back to the whole sweep.

The figures are from ngspice runs of the receiver's sweep deck at tt and ss_105c on the cells of commit b178b6a, in design folders that the project does not keep.
