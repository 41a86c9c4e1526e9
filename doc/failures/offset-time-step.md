# Time step of the held-code runs

With a 10 ps maximum time step the StrongARM never regenerated in a chain run and q stayed at its initial value, with no error from ngspice. Trip levels found with maximum steps of 2, 3, 4 and 5 ps agreed within 0.07 mV on two seeds at tt and one at ss_105c. A 6 ps step failed the same way as 10 ps on a word run at tt. The held runs use 5 ps, which costs about 15 % less CPU time than 4 ps. On seeds 0, 1, 4, 6, 13 and 21 at ss_105c the two steps gave the same trip codes and held codes, and residuals and offsets before trim within 0.09 mV (one bench run at each step). The figures are read at the rails only, and a q between them stops the bench.

At ff_m20c ngspice stops a run at the first clock edge with "Timestep too small", naming one of the DAC bit nodes (b0 in most runs). With the 4 ps step this happened on one held run of seed 13, and the same deck ran at 2 and 3 ps. With the 5 ps step it happened on 101 of the first 103 runs at ff_m20c, and on none at tt, ss_105c and ss_m20c_rlo. A run that stops this way is repeated at the next step of 5, 4 and 2 ps, and the seed's chain keeps that step for its later runs, so a seed at ff_m20c loses one short run to the 5 ps step. Any other failure, or this one at 2 ps, still stops the bench.
