# dqs_rx trim span short on its positive side

## Failure

With no mismatch, the trim span (the offsets that codes 63 and 0 cancel) was -82.4 to +60.4 mV at ss_m20c_rlo. The input pair's offset has a sigma of about 17 mV, so +60.4 mV is 3.5 sigma and about 2e-4 of receivers could not be trimmed. The span reached further towards code 63 at every corner, because a step grows at the high codes (2.0 to 3.0 mV a code over codes 0 to 8, 2.9 to 3.9 mV over codes 55 to 63). Its centre lay at -5.1 mV at tt, -16.9 mV at ss_105c, -11.0 mV at ss_m20c_rlo and +1.5 mV at ff_m20c.

## Shift alone

More fixed units on the mirror diode (`Nuh`) move the span towards positive offsets. One fixed unit adds current to one side only, while a code moves a unit from one side to the other, so each fixed unit shifts the span by about half a code (1.2 mV at ss_m20c_rlo, 1.7 mV at ff_m20c). With 10 fixed units the shorter side was 65.6 mV at ss_m20c_rlo. The span there was only 141 mV wide, so even centred it reaches 70.7 mV, and the shift that centres it moves the ff_m20c span further, because the unit is larger there. With 14 fixed units and the old divider the shorter side is 69.7 mV at ss_m20c_rlo and 71.1 mV at ff_m20c, so a shift alone leaves under 2 mV over 4 sigma.

## Why the cold corner is narrow

An operating point at code 32 shows where the corners part. The trim diode carries the replica's current difference through a return mirror whose output sits 21 mV above its diode at ss_105c, because the difference falls against the b current as the temperature rises and the two diodes' current densities no longer match. The diode then carries 24 % more than the replica's difference at ss_105c, against 3 % at ss_m20c_rlo. The unit copies, whose drains sit lower than the diode's, carry a further 10 % at ss_105c and 8 % at tt and ff_m20c, against 1 % at ss_m20c_rlo. The divider's voltage also follows VDD, which is 0.665 V at ss_m20c_rlo and 0.735 V at ff_m20c. The span is therefore 141 mV wide at ss_m20c_rlo against 166 to 179 mV at the other three corners.

Two devices in series for the return mirror's diode and output, to reduce the output's drain sensitivity, widened the span at every corner, most at ss_105c (203 mV against 179 mV, with a step of 2.89 mV at the lane seed's trip code), and were not kept.

## Fix

The divider's middle resistor is 5.9 kohm instead of 5.6 kohm (20 mV between the replica's gates at VDD 0.70 V, a 5 % larger unit), and `Nuh` has 14 units instead of 5. The trim step limit of 3 mV bounds the widening. With 6.0 kohm the ff_m20c span is 190 mV, a mean step over the span of 3.01 mV. With 13 fixed units the shorter side falls to 71.9 mV at ss_m20c_rlo, and with 15 to 72.9 mV there and 73.5 mV at ff_m20c.

| corner | span, code 63 to code 0, before | after | shorter side after | mean step over the span | step at the lane seed's trip code | lane seed's trim code |
|---|---|---|---|---|---|---|
| tt | -88.1 to +78.0 mV | -78.1 to +93.6 mV | 78.1 mV | 2.72 mV | 2.06 mV | 40 |
| ss_105c | -106.4 to +72.6 mV | -95.7 to +85.3 mV | 85.3 mV | 2.87 mV | 2.70 mV | 37 |
| ss_m20c_rlo | -82.4 to +60.4 mV | -74.4 to +73.0 mV | 73.0 mV | 2.34 mV | 2.09 mV | 38 |
| ff_m20c | -86.4 to +89.5 mV | -75.2 to +111.1 mV | 75.2 mV | 2.96 mV | 2.78 mV | 41 |

The largest single step between codes 16 and 48 is 3.21 mV at ss_105c (code 46 to 47), as it was before the change (3.22 mV). The steps between codes 55 and 63 are still larger than the others.

## Duty cycle at ss_m20c_rlo

The lane seed's trim now holds code 38 at ss_m20c_rlo, where the input-referred residual is -1.9 mV, against code 33 and -0.1 mV before. At that corner the receiver's duty-cycle error moves by 0.3 to 0.4 ps for each millivolt of residual, so the error at the receiver's output rose from 0.29 to 1.40 ps and at the line's output (code 128) from 0.94 to 2.10 ps, under the 3 ps limit. Interpolated to zero residual, the receiver's error is about 0.8 ps, against about 0.3 ps before. With 10 mV added to or taken from the true-side threshold, the line's output error at the held code was 2.21 and 0.94 ps, against 2.09 and 0.35 ps before. At the other corners the receiver's error at the lane seed is 0.13 to 0.99 ps.

The figures here are from ngspice runs of the transistor schematic at the four corners, in the receiver's held-code and trip-sweep decks and in the strobe duty deck, run outside signoff with local corner headers and not kept in the project.
