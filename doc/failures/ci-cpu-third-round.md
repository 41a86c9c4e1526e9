# CI's CPU time, third round of cuts

After the second round, the CI run on f6a7b07 still took 201.7 CPU minutes against 150, and over the 200 that CI may never exceed. The lane took 22.5 to 27.3 CPU minutes a corner, most of it in the read run, whose cost grows with the number of devices evaluated at every time point. The delay bench took 12.3 at ff_m20c, where its stepped runs fell back to a 2 ps step.

Kept, with the notes that give their figures:

| part | change | note |
|---|---|---|
| strobe_path | the divider clear and the ring pass through deskew_replica, a deskew's clkb path held at code 63 (40 devices), in place of a whole deskew (128) | the README's blocks table |
| scale_ring | its divide-by-16 on four true single-phase toggle stages (54 devices in the cell, against 106) | scale-ring-divider-clear.md |
| delay bench | the stepped sdl runs at ff_m20c keep the 4 ps step on driver ramps split at half swing | sdl-sweep-ff-time-step.md |
| lane | the 0101 timing run ends 3 UI after its last bit, not 6 | lane-block-runs-cpu.md |

With the two cells, the lane's read deck has 851 devices in place of 991. Its first 8 ns at ff_m20c took 161 CPU seconds against 190 before, run side by side. In the CI run below, the lane's figures at tt, ss_m20c_rlo and ff_m20c came out as in the run on f6a7b07. At ss_105c the deskew loop settled at code 32 in place of 30, and with it the eye at the samplers read 119.0 mV against 117.2 mV and the first bit -5.8 ps against -6.0 ps. The delay bench's figures at ff_m20c carry the 4 ps step's error: the range reads 178.9 ps against 179.9 ps on 2 ps, and the line's own duty-cycle error 0.68 ps against 0.39 ps.

Tried and not kept, in lane-block-runs-cpu.md: a shorter averaging run, the refdac curve from one dc sweep, the ring enabled later, shorter waits after the ring's code steps, and split ramps in every sdl run. A bias start-up circuit, which would shorten the 4 ns start of every lane and ring run, was not built in this round either. The start from initial conditions had failed in the second round (see the note on CI's second round of cuts).

## The run

The CI run on 13721f4 (2026-12-21, 09:22 to 09:54, a clean clone, nothing beside it, 8 cores) ended in SIGNOFF OPEN with both faults caught. It took 1904 s of wall time and 169.8 CPU minutes, down from 201.7, within the 200 but still over 150.

| bench, CPU minutes | tt | ss_105c | ss_m20c_rlo | ff_m20c | sum |
|---|---|---|---|---|---|
| lane | 19.22 | 18.22 | 18.59 | 22.13 | 78.2 |
| delay | 8.16 | 8.52 | 8.68 | 8.96 | 34.3 |
| deskew | 5.23 | 5.04 | 4.90 | 5.34 | 20.5 |
| offset | 3.77 | 4.32 | 3.74 | 4.73 | 16.6 |

The deskew fault took 5.82 CPU minutes (at tt), the logic bench 4.16 and its fault 4.45, the demux bench 3.9 (234.3 s). The unit tests, the venv and signoff's own work make up the remaining 1.9 minutes or so.

The offset, deskew, logic and demux benches were not changed in this round. They still read about 10 % less than in the run on f6a7b07 (the deskew bench 4.9 to 5.3 against 5.1 to 7.0 a corner), so part of the drop is in the machine's own count from one day to the next, not in the work. The lane and the delay bench dropped by 20 to 30 %.

## What is left

Three rounds are now recorded (254.6, 201.7 and 169.8 CPU minutes), and the budget of 150 is still missed by 20 minutes, so it stays in `signoff/pending` with this run's figure. The lane is 46 % of CI, and its read run about two thirds of the lane. Beside the model's 6 CPU minutes a corner and the flow, what is left would not fit in the 200. The levers still open are a bias start-up circuit for the lane's and the ring's runs, fewer devices in the read deck where they only load the strobe (the other seven bits' deskew inputs in the fan-out model), and the next round of the logic, which is to shrink to 15 000 cells.

The figures are from the CI run named, from ngspice runs of the lane's read deck cut to 8 ns at ff_m20c with `rusage all`, and from the notes named, in design folders that the project does not keep.
