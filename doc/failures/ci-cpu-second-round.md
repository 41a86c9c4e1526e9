# CI's CPU time, second round of cuts

The CI run on 60ab4c9 took 254.6 CPU minutes against 150, with the lane at 27.3 to 30.2 a corner. Run alone at tt on the same machine a day later, the unchanged offset bench took 6.9 CPU minutes against 4.2 to 5.2 in the CI run on 8626212, so the machine itself now counts about 1.4 times the CPU time of that run for the same work, and the cuts had to come from the work.

Kept, with the notes that give their figures:

| bench | change | note |
|---|---|---|
| lane | a 2.5 ps cap in place of 2 ps (16 % fewer iterations), 2 ps at ff_m20c and after a stop on the longer cap, KLU in the lane decks | lane-cpu-time.md |
| offset | output latches start from a 0 decision and are read on the first edge, and the loop's far codes share one stepped run | offset-held-start-and-sweep.md |
| deskew | codes that step by one below c3 are held two periods, checked on clkb's first flight | deskew-sweep-cpu-time.md |
| delay | abstol on the stepped runs, ring windows from each corner's own periods, dqs_rx trips from a coarse and a fine sweep | delay-bench-cpu-time.md |

Tried and not kept:

- A 3 ps cap on the lane (26 % fewer iterations at tt, the strobe path 0.85 ps later than at 2 ps) stopped with "Timestep too small" at ff_m20c in the timing run, as the 2.5 ps cap did (at 6.1 and 5.9 ns). A 2.25 ps cap ran that timing deck through at ff_m20c, but in the deskew and delay sweeps a cap that ran through on one deck stopped on another at the same corner, so ff_m20c keeps 2 ps.
- A 3 ps cap on the delay bench's stepped runs at ff_m20c, which fall back from 4 ps to 2 ps there: the second run stopped at 22.9 ns on the driver's node.
- The bias start from initial conditions, to shorten the 4 ns start of every lane and ring run (about 14 CPU minutes of CI at 3.5 minutes a corner). With biasdac8's nodes and both bias lines set by `.ic` to biasdac8's own operating point at the timing run's code, pg was driven to 1.14 V within 0.2 ns, because under `uic` vdd starts at zero and steps up through the 20 fF from pg to vdd. With the supplies and every static control set by `.ic` as well, vbn fell to 57 mV within 0.05 ns and kept falling, as the bias lines charged the delay lines' starve gates from their nodes at zero. The note on the lane's operating point found the same. A start that is not from zero needs a start-up circuit in biasdac8, and none was built in this round.
- A code change 100 ps after each sampling edge in the offset sweep, for more room after the sampler's regeneration: the reference after the 64 to 63 carry was 1.1 mV (tt) and 1.9 mV (ss_105c) off its step at the next edge, and the bench stopped.

The lane's four corners still take about half of CI, most of it in the read run (46 ns of the whole lane, about 1000 BSIM-CMG devices evaluated at every time point, 12 ms a Newton iteration). A third of those devices (the replica line, the replica deskew and scale_ring) only move when the gate opens or shuts. The levers left are a bias start-up circuit, a lighter replica of the deskew in the clear path, and, for the logic bench, the next round of the logic.

The figures are from ngspice runs of the lane's decks at tt and ff_m20c, cut to a few nanoseconds, with `rusage all`, of the delay bench's stepped decks at ff_m20c, and from the CI runs named, in folders that the project does not keep.
