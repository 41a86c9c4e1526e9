# Offset bench: latch start and far-code sweep

The offset bench took 6.6 to 8.5 CPU minutes a corner in the CI run on 60ab4c9, and it had to come down to about 4 at tt. A seed at tt cost about 14400 Newton iterations (even seeds, 68 clock edges) to 16100 (odd seeds, 78 edges). Nine tenths of them were transient iterations at about 185 an edge, and the loop's words from 8 codes away were half of all edges.

These did not help, on one 4-edge word deck of seed 0 at tt.

| change | transient iterations | effect |
|---|---|---|
| none (5 ps, trap) | 742 | |
| abstol 0.1 nA, vntol 10 uV, reltol 3e-3, method gear or klu | 719 to 742 | under 3 % fewer |
| maximum step 7 ps | 485 | every decision 0, so the latch decided wrongly |
| maximum step 8, 10 or 15 ps (trap or gear, trtol 0.3 to 7) | | "Timestep too small" at a DAC bit node |
| .nodeset on q, qb and qr at the rails | 559 | the operating point still came back balanced on six of seven runs |

About 2 iterations a point are the floor of Newton in ngspice, and a clock-free run of the same deck still took 2.06 a point, so the 5 ps cap and the edges set the cost.

What was kept has two parts.

The output latches start from a 0 decision, through `.ic` on q, qb and qr, and a held decision is read on the first edge, with no lead-in. At tt on seed 0, code 61, the first decision from that state flipped between 125.5 and 125.6 mV, where the old bench's decision after its lead-in flipped between 125.4 and 125.5 mV. From q high it flipped between 125.8 and 126.2 mV, which is the sampler's memory of its previous decision, described in the note on the bench's CPU time.

The loop's words at codes at least 2 above or 3 below the trip code come from one run that steps the code every clock cycle, 60 ps after each sampling edge, starting at the loop's start code. At ss_m20c_rlo q crosses mid-rail 56 ps after the clock source's edge, so a change at 100 ps was tried for more room. It gave the same figures at ss_m20c_rlo, but in the CI run on 6f0c298 the reference after the 64 to 63 carry was still 1.1 mV (tt) and 1.9 mV (ss_105c) off its step at the next sampling edge, 150 ps later, and the guard below stopped the bench, so the change stays at 60 ps, where the far decisions came out on their side at every corner. Each such decision stands for its whole word, and it must lie on its side of the trip code, else the bench stops. The reference's step just before each sampling edge must match its step in codes within half a DAC step. A first guard read the reference after the sampling edge instead, and found 0.3 mV (tt) and 0.75 mV (ss_105c) of movement even on the first cycle, which was the sampler's kickback and not settling. Measured before the edge, the steps matched within 0.06 mV (tt) and 0.16 mV (ss_105c) except at the 64 to 63 carry, 0.37 and 0.59 mV. The codes near the trip keep their own held-code word runs.

| corner | CPU minutes, 60ab4c9 | CPU minutes, now | ngspice runs | residual_mv | before_mv |
|---|---|---|---|---|---|
| tt | 7.1 | 4.0 | 714 → 533 | 1.905 → 2.002 | 63.80 → 64.00 |
| ss_105c | 7.8 | 4.3 | 790 → 593 | 2.352 → 1.891 | 66.02 → 65.65 |
| ss_m20c_rlo | 6.6 | 3.9 | 707 → 530 | 1.887 → 1.887 | 64.29 → 64.29 |
| ff_m20c | 8.5 | 4.7 | 765 → 590 | 2.238 → 2.136 | 62.95 → 63.21 |

The old figures are those of the CI run on 60ab4c9. The new ones come from one `signoff sim` of the bench at each corner, two corners at a time with a load average near 5 on the machine, so their CPU minutes read high. Counted in Newton iterations, seeds 0 to 3 at tt fell from 14200 to 16100 a seed to 5550 to 5780 (the same seeds run with both versions of the bench, `.option acct`).

On all 32 seeds at every corner the held code is unchanged. At tt, ss_m20c_rlo and ff_m20c each residual and each offset before trim moved by 0.3 mV at most, and the trip code of 4 seeds moved by one. At ss_105c the trip code of 8 seeds moved by one, and the residuals fell by 0.28 to 0.46 mV on most seeds. There the old operating point already held q low, and its lead-in decision was the one that the new bench reads. Near the trip that lead-in came out 1 (seed 0, runs 14 and 18), so the old bench read the decision after a 1 and the new one reads it after a 0, which differ by the sampler's memory. The figures are now taken after a 0 at every corner, where before they were taken after a 0 at tt and mostly after a 1 at ss_105c. Neither covers both previous decisions.
