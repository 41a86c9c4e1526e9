# CPU time of the offset bench

The offset bench took 14.3 CPU minutes at tt and 17.2 at ss_105c, so its four corners alone used about a third of the 200 CPU minutes that CI may spend on every bench at four corners. At tt a seed needed about 27 ngspice runs: 6 or 7 held runs for the trip code, 9 to 11 words of 8 clock edges for the trim loop, and 10 or 11 held runs of 2 edges for the two input bisections. Words were two thirds of the simulated clock periods. ngspice start-up and netlist parsing cost 0.04 s a run and were not the cause. Every operating point cost about 260 Newton iterations (100 of plain Newton that never converged, then gmin stepping), a third of a held run, and each 250 ps clock period cost about 0.18 s at the 4 ps step.

The method was kept: the same 32 seeds, every run from its own operating point at a held code and level, the logic's loop rule, and a resolution of one code and 0.1 mV. The work a seed was cut as follows.

| change | effect |
|---|---|
| a word is run only until its vote of 8 is settled: 4 samples above the trip code, 5 or 6 below, and all 8 when those leave the vote open | about 48 edges of words a seed instead of 80 |
| the first run at a code goes straight to gmin stepping, and later runs at that code start Newton from the stored solution at the nearest level | about 160 and 10 iterations instead of 260 |
| the trip code's first bracket is ±4 codes around the code expected from the four threshold offsets, with the StrongARM's pair referred through a preamp gain of 1.7 | 3 runs instead of 6 or 7 |
| the residual window is centred half a DAC step from vfix, on the side where the held code sits against the trip code | 5 runs instead of 6 |
| the code-64 window is moved 0.5 mV down and widened to 3.2 mV, and DAC(64) is read from its first run | 5 runs on most seeds at ss_105c instead of 13 |
| a window that misses the flip has its far end run before anything inside it | 15 runs instead of 21 on the worst seed at ss_105c |
| a 5 ps time step, which a seed's chain at ff_m20c gives up for 4 ps after its first run (see the time-step note) | about 15 % less CPU time a run |

Newton from a stored solution at another code did not converge in any run tried, with the whole node set or only part of it, and fell back to gmin stepping after 100 wasted iterations, so that is never done. Gmin stepping does not always land on the same state of the output latch. At tt about one run in twenty of the old bench ended with q at a rail instead of the balanced point near 0.34 V, and at ss_105c every run did. A held decision is read after the lead-in edge, but the lead-in's own outcome still moves it (see below). A warm start whose q, qb or qr ends more than 50 mV from the solution it started from is therefore run again from scratch.

| corner | CPU minutes | residual_mv | before_mv |
|---|---|---|---|
| tt, before | 14.3 | 1.844 | 63.79 |
| tt, after | 6.0 | 1.905 | 63.80 |
| ss_105c, before | 17.2 | 2.281 | 65.98 |
| ss_105c, after | 6.7 | 2.352 | 66.02 |
| ss_m20c_rlo, after | 6.7 | 1.887 | 64.29 |
| ff_m20c, before | 12.7 | 1.906 | 63.00 |
| ff_m20c, after | 8.8 | 2.238 | 62.95 |

The figures come from one signoff run of the bench at each corner before and after the change, timed with /usr/bin/time, and the bench prints the CPU time of its workers as a note. The runs after the change at ss_m20c_rlo and ff_m20c ran alone. With another corner and other work on the machine the CPU time rose by about 10 % (ss_m20c_rlo: 7.4 minutes against 6.7). At tt every seed kept its trip code and held code, and its residual and offset before trim moved by 0.13 mV at most, from the 5 ps step and from windows that now end at other levels. At ss_105c every seed kept its held code, the trip code of seed 20 moved from 69 to 70, and five residuals moved by 0.3 to 0.4 mV. At ff_m20c every seed kept its trip code and held code, and three residuals and seven offsets before trim moved by 0.25 to 0.33 mV. The worst residual rose from 1.91 mV to 2.24 mV, both on seed 30. At ff_m20c a seed's chain runs at 4 ps after its first run, as in the old bench, so the CPU time there fell less.

Those seeds show that the decision after the lead-in is not monotone in the input level. The lead-in decision itself flips inside the window, and the sampler's memory of it moves the next decision by 0.3 to 0.4 mV. On seed 18 at ss_105c and code 51 the held decision was 1 at 118.27 mV (lead-in 0) and 0 at 118.59 mV (lead-in 1), and a cold and a warm operating point gave the same decisions at 118.27 mV. On seed 30 at ff_m20c and code 62 the old bench found a 1 at 133.67 mV (lead-in 0), and the new one found a 0 from 133.79 to 133.95 mV (lead-in 1) and a 1 at 134.00 mV. Seed 20 at ss_105c sits on the same edge in code: its words at code 69 alternate (01010101), and the held decision at that code follows its lead-in, which came out 1 in the old bench and 0 in the new one. A bisection settles on whichever flip its probes meet first, so two windows that start at other levels can give residuals 0.4 mV apart. This is a limit of the held decision itself and is left open here. A lead-in that always ends the same way, for example a first edge with the input held well away from the trip, would remove it, but it changes the method.
