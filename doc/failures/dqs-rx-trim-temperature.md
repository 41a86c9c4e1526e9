# dqs_rx trim span follows temperature

## Failure

The first trim injected binary-weighted copies of the bias current into the mirror stage, so its input-referred size was a fixed fraction of the pair's I/gm, which in moderate inversion goes with absolute temperature. The span measured at zero mismatch was -56 to +55 mV at ff_m20c (1.6 mV a code), where 2 of the 32 offset seeds (55.7 and 59.4 mV) fell outside it, and -137 to +77 mV at ss_105c (2.9 mV a code at the trip code). The first ss_105c bench run also stopped, because the code-63 sweep of plus or minus 100 mV found no trip, and the sweep was widened to plus or minus 150 mV.

## Fix

The trim unit now comes from a replica of one fin of the input pair, biased at the pair's current density, whose gates are held 19 mV apart by a resistor divider from VDD. The replica's current difference is taken through matched NMOS and PMOS copies into the trim diode, so a trim step follows that voltage instead of the pair's I/gm. Over the corners the step at the trip code now ranges from 2.2 to 2.7 mV, against 1.6 to 2.9 mV before. The first version of the difference circuit returned the b current through a one-fin diode that sat 130 mV below the trim diode at ss_105c. The copies then saw unequal drain voltages, and the step still rose from 2.7 mV at tt to 3.4 mV at ss_105c. With the b diode sized to the trim diode's current density, the two nodes sit level.

The output buffer trips below the mirror level at the slow corners, which puts the trip at code 32 a few millivolts negative there. Four trim units fixed on the mirror diode shift every code by about 4 mV to centre that offset over the corners.

| corner | span, code 63 to code 0 | trip at code 32 | step at the lane's trip code | seeds outside |
|---|---|---|---|---|
| tt | -88.1 to +78.0 mV | +1.6 mV | 2.29 mV | 0 |
| ss_105c | -106.4 to +72.6 mV | -5.0 mV | 2.62 mV | 0 |
| ss_m20c_rlo | -82.4 to +60.4 mV | -4.8 mV | 2.23 mV | 0 |
| ff_m20c | -86.4 to +89.5 mV | +4.6 mV | 2.66 mV | 0 |

The span reaches further on the negative side, towards code 63. The two large seeds lie on that side, and the smallest margin to a seed is about 20 mV (at ss_m20c_rlo). The receiver draws about 25 uA more than before at tt (the replica, its copies, the divider and the larger units).

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
