# CPU time of the lane and of CI

The whole CI on 21eae13 took about 250 CPU minutes against 200, and the lane bench printed 29.9 to 31.1 CPU minutes a corner in it. Run alone at tt with a few other jobs on the machine, the same lane bench took 21.7 CPU minutes: 2.5 for the block curves, 2.4 for the 0101 timing run, 14.7 for the read run (59.5 ns) and 2.2 for the two strobe-only runs. In the timing run (9.73 ns, 5202 time points, 14834 Newton iterations) the device loads took 122 of the 144 seconds, so the time goes into evaluating about 840 BSIM-CMG devices at every point, and every point sits on the 2 ps cap.

These did not help.

| change, timing run at tt | time points | CPU | effect on the waves against the 2 ps run |
|---|---|---|---|
| maximum step 3 ps | 3648 | -26 % | clk edges 0.6 to 0.9 ps late (rising) and 1.1 to 1.6 ps late (falling) |
| maximum step 4 ps | 2916 | -38 % | one of 16 clk edges lost |
| maximum step 4 ps, trtol 1 | 4182 | -28 % | clk edges up to 1.9 and 3.4 ps late |
| maximum step 10 ps, trtol 1 or 0.3 | 683 to 782 | -77 % | 1 clk edge of 16, the pad wave 196 mV off |
| vntol 10 uV or 100 uV | 5202 | none | iterations 2 to 5 % fewer |

The truncation-error control does not hold the starved stages' slow ramps, so the cap stays at 2 ps. An `.ic` on the bias DAC's loop nodes from its settled values, to shorten the 5 ns start, drove pg 0.62 V above its operating point at 0.1 ns, and the loop then drifted away from it (vbn 156 mV low at 5 ns), as the earlier note on the lane's operating point found. The seven fan-out inputs written as one instance of seven in parallel gave the same clk edges within 2 fs and saved their 24 device evaluations, but with some sizings of the delay line's buffer the delay bench's operating points then failed where the seven instances converged, so the seven stay.

What was kept is that every bench runs its ngspice runs one at a time. signoff gives a command bench one core, and the delay and offset benches had run two at once, so that eight benches side by side kept twelve to sixteen simulations on eight cores. The same timing run took 144 CPU seconds with about five jobs on the machine and 197 to 208 with about ten, so the CPU time that CI counts grows with the load beyond the cores.

The figures here are from ngspice runs of the lane's timing deck and strobe-only deck at tt, with `rusage all`, in design folders that the project does not keep.

## The 2 ps cap against a 1 ps reference

The CI run on 60ab4c9 still took 254.6 CPU minutes, and the read run alone was 22 minutes of the lane's 29 at tt. The first 8 ns of that run's deck at tt (the bias start and the BL16 burst) were then run at several caps and compared with a 1 ps run, on 23 clk and clkb edges and 5 ck1 edges.

| cap | time points | Newton iterations | clk edges against 1 ps | ck1 edges against 1 ps |
|---|---|---|---|---|
| 1 ps | 8292 | 21658 | | |
| 2 ps | 4277 | 12429 | +0.64 ps mean, 1.00 ps worst | +1.05 ps |
| 2.5 ps | 3497 | 10462 | +1.07 ps mean, 1.65 ps worst | +1.80 ps |
| 3 ps | 3005 | 9230 | +1.49 ps mean, 2.46 ps worst | +2.65 ps |

The error grows about linearly with the cap, so the 2 ps runs were never within a few tenths of a picosecond of the converged waves, and what the cap buys is a strobe path that is late by the same amount in every lane run, which the lane's own timing run trains out. The lane's runs now take a 2.5 ps cap: 16 % fewer iterations, with the strobe path 0.4 ps later than at 2 ps. At ff_m20c the timing run stopped with "Timestep too small" on a channel node at 6.1 ns with the 2.5 ps cap (and at 5.9 ns with 3 ps), with or without KLU, where the same deck at 2 ps ran through. So a run that stops on the 2.5 ps cap is run again at 2 ps, with the corner's later runs, and ff_m20c starts at 2 ps. `.options klu` gave waves within 0.01 ps of the default solver and about 4 % less CPU, and the lane's decks use it. Gear integration at 2 ps was 1.2 ps later than trapezoidal and was not taken.

The whole lane bench at tt with the 2.5 ps cap gave the same codes as at 2 ps but for the line (181 against 182), the same PRBS7 and burst counts, eye and first-bit figures within 0.7 ps and 0.5 mV, and took 22.8 CPU minutes against 29.6 in CI, its read run 878 s against 1337 s, with about five other runs on the machine.

These figures are from ngspice runs of the lane's read deck at tt cut to 8 ns, with `rusage all`, and from `signoff sim` of the lane at tt, in folders that the project does not keep.
