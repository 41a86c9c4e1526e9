# CPU time of the deskew sweep

The deskew bench spends nearly all its CPU time in the one transient that steps through the 64 codes. At tt, a run of eight of its codes (28 to 35, 6.24 ns) took 6588 time points at the 1 ps cap and 3.3 Newton iterations a point, and 90 % of its CPU time went into loading the devices. The cost therefore follows the number of time points, and only a longer step or fewer simulated periods can cut it.

## Longer steps

A longer step ran through at tt on the eight codes and moved their delays by little, but every one tried stopped with "Timestep too small" at some corner.

| method and cap | iterations against gear at 1 ps | delays against gear at 1 ps (tt, codes 28 to 35) | where it stopped |
|---|---|---|---|
| gear, 1.5 ps | -24 % | +0.04 to +0.12 ps | ff_m20c, 64 codes, at 8.62 ns |
| gear, 2 ps | -38 % | +0.06 to +0.24 ps | ff_m20c, 64 codes, at 1.86 ns |
| trap, 2 ps | -39 % | 0.00 to +0.10 ps | ff_m20c, 64 codes, at 4.74 ns |
| gear, 3 ps, and trap, 3 ps | | | tt, codes 28 to 35 |
| backward Euler (gear, maxord 1), 2 ps | | | tt, codes 28 to 35, and ff_m20c at 0.36 ns |

Runs of the first three or the first eight codes at ff_m20c with gear at 2 ps stopped at 1.862 ns, and these options were tried on them.

| options | result |
|---|---|
| chgtol 1e-13 or 1e-12, trtol 14 or 1, itl4 50, itl4 100 with itl3 20, gmin 1e-10, rshunt 1e7, reltol 5e-4 or 1e-4, vntol 1e-7 or 100 uV, klu | stopped at 1.862 ns |
| abstol 1e-13, gmin 1e-15, a 2 ps print step | stopped at 2.362 ns |
| a 10 mV threshold offset on both load samplers | stopped at 2.112 ns |
| vntol 10 uV | ran through (three codes) |
| no rshunt | no operating point |

Every stop at ff_m20c fell 62 to 68 ps after a rising strobe edge, or as long after a falling one, shortly after clk or clkb rises at those codes and while its samplers and div4 switch. The message always names node sb between the source inverters, which sat still within 9 uV of vss at the last point accepted. Neither itl4 nor trtol changed the count of iterations before the stop. Which step runs through is a matter of chance on a given deck, as "Deskew sweep stopped by a 2 ps time step" found, so the sweep keeps gear at 1 ps.

At 1 ps on the eight codes at tt, klu, abstol 1e-10, vntol 100 uV and reltol 2e-3 changed the iterations by less than 4 % and the delays by 0.001 ps at most, and none is kept.

## Fewer periods

Each code was held for three periods, and the last two were read and compared. Periods 2 and 3 agreed within 0.001 ps at tt and ff_m20c, 0.009 ps at ss_105c and 0.004 ps at ss_m20c_rlo. clkb's flight in the first period starts just after the code change. Wherever only c0, c1 or c2 changed, it agreed with the third period within 0.07 ps at tt, 0.04 ps at ff_m20c and 0.18 ps at the slow corners. After a change of c3 or a higher bit it moved by up to 1.7 ps at tt and 5.6 ps at ss_105c (code 32). clk's first flight is under way at the change and is 0.2 to 6 ps off at every code.

The sweep now holds a code for two periods and reads the second, and checks clkb's first flight against it. The first code, and every code whose change switches c3 or a higher bit (8, 16, 24, 32, 40, 48 and 56), is held for three periods as before. That is 136 periods against 192, and 36268 time points against 50940 at every corner. Run on the same cells as the old layout, the bench printed the same figures to their last digit, except clkb's skew spread at ss_105c (4.091 ps against 4.09 ps), its spread at ff_m20c (0.543 ps against 0.5429 ps) and the backward step at ss_m20c_rlo (0.3125 ps against 0.3124 ps).

| corner | largest change of a code's clk delay | of its clkb delay | CPU minutes printed, old and new |
|---|---|---|---|
| tt | 0.0002 ps | 0.0004 ps | 6.95, 3.99 |
| ss_105c | 0.0009 ps | 0.0030 ps | 6.76, 4.96 |
| ss_m20c_rlo | 0.0003 ps | 0.0004 ps | 6.29, 5.23 |
| ff_m20c | 0.0001 ps | 0.0003 ps | 6.83, 4.97 |

The CPU minutes moved with the other work on the machine (load 3 to 4.5 on 8 cores), so the time points give the saving (29 %). With the planted fault (the largest capacitor on c4) the new layout gave a largest step of 61.57 ps at tt.

The lane bench reads the deskew at every 8th code and at 63, in one sweep of the same kind. There the step from 56 to 63 switches c0, c1 and c2 together, and at ss_105c clkb's first flight after it came 0.51 ps off the second (171.23 against 171.74 ps), so the check stopped the lane. A code more than one step from the one before is now held for three periods as well, which leaves the bench's own sweep, whose codes step by one, as it was.

These figures are from ngspice runs of the bench's sweep deck, whole and cut to the codes named, with `rusage all` at the corners named, on the cells of commit b178b6a, in design folders that the project does not keep, and from signoff runs of the bench before and after the change.
