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
