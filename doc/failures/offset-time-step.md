# Time step of the held-code runs

With a 10 ps maximum time step the StrongARM never regenerated in a chain run and q stayed at its initial value, with no error from ngspice. Trip levels found with maximum steps of 2, 3, 4 and 5 ps agreed within 0.07 mV on two seeds at tt and one at ss_105c, and the 4 ps runs cost about 40 % less CPU time than the 2 ps runs, so the held runs use 4 ps. The figures are read at the rails only, and a q between them stops the bench.

At ff_m20c one held run of seed 13 stopped at the first clock edge with "Timestep too small" at the 4 ps step, while the same deck ran at 2 and 3 ps. A run that stops this way is repeated once at half the step, and any other failure still stops the bench.
