# sdl insertion delay against its range

The 32-stage line with a base of 192 units took 623 ps at its fastest code at ss_105c, and its range at ff_m20c was 265 ps. Its stages were only lightly starved, so most of each stage's delay came from the switches and did not scale with the bias current, and the fastest code was still 1.5 times the range.

Fewer stages starved harder make the delay follow the current, but a stage can not be made slower than about 30 ps at its slowest code. At 12 stages with a 75 kohm reference and a 128-unit base, each stage took about 50 ps at code 255 at tt, the output no longer reached the rails within a half period, and the delay at code 255 came out at 380 ps after the codes had stepped up to it and at 626 ps after a step from code 0. Near that limit the slow end of the curve also steepens, so at ss_105c a 14-stage line with a 72 kohm reference had steps of 3.5 to 5 ps between codes 240 and 255.

Three changes shorten the fastest code. The switches are slvt, so that they turn on early in a slow input ramp and leave the delay to the starve devices. The base is 128 units instead of 192, so code 0 carries three times the current of code 255 instead of 2.3 times. The line has 14 stages on a 70 kohm reference. Even so, the delay at code 0 that the switches and the output buffer add does not scale with the bias current and is about 110 ps at ss_105c against 30 ps at ff_m20c, and the range of every corner is set by the same stages. At 68 kohm the line gave 252 ps at code 0 and 188 ps of range at ss_105c, but only 150 ps of range at ss_m20c_rlo, and at 64 kohm 142 ps. A range of 250 ps at ff_m20c would need about 20 stages, which would put code 0 near 330 ps at ss_105c. The line as built, with the lane's fan-out load and measured in stepped-code runs, gives:

| Corner | Code 0 (ps) | Code 255 (ps) | Range (ps) | Largest step (ps) |
|---|---|---|---|---|
| tt | 199.4 | 393.6 | 194.2 | 2.60 |
| ss_105c | 255.5 | 449.2 | 193.7 | 2.88 |
| ss_m20c_rlo | 222.3 | 376.9 | 154.5 | 1.94 |
| ff_m20c | 159.5 | 337.5 | 177.9 | 2.38 |

Code 0 at ss_105c is above 250 ps and the range at ff_m20c is short of 2 UI, because no stage count and reference meets both.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
