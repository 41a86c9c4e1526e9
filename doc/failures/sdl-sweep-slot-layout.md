# Shorter slots in the stepped-code sdl runs

The two stepped-code runs of the delay curve take most of the delay bench's CPU time. Each code is held for whole strobe periods, its code change falls 60 ps ahead of a rising input edge, and its delay is read from the last rising and the last falling flight that leave the input after the settle and reach the output before the next change. Three ways to shorten these runs were tried at tt against the bench's own curve, and none was kept.

| change | simulated | time points | step_max_ps | largest change of a code's delay |
|---|---|---|---|---|
| as built | 219.4 ns | 66496 | 2.692 | |
| slots in half periods, a change ahead of an edge of either kind, carry settles as built | 200.7 ns | 60944 | 2.985 | rising -0.52 ps (code 248) |
| the same with every settle at 60 ps | 146.7 ns | | 23.82 | rising -30.2 ps (code 224) |
| the drive as a behavioural source without breakpoints (16 codes) | | -15 % | | rising +0.69 ps, falling -0.32 ps |

In half-period slots each code was read from the first two flights after its settle. The rising flight of a code held for three periods had been read 327 ps or 577 ps after its change, and it was now read 77 ps or 327 ps after it. After the carries near code 255 the bias is still settling at that point, so those codes' rising delays came out 0.4 to 0.5 ps short and the steps to the next codes grew by as much. At ss_105c, where the largest step already reads 2.89 ps, this would take the step row over its 3 ps limit.

With every settle at 60 ps the codes after carries through five bits or more moved by 1 to 30 ps, carries through two bits below code 128 by 0.1 to 0.2 ps, and the single-bit codes after them by up to 0.6 ps. The wait after a carry is needed at every code, not only near code 255.

A drive without breakpoints lets the time step cross the corners of the input ramps, and the delays moved by more than the time step's own error.

A layout that changes when a code's flights leave after its change moves that code's delay by the bias's remaining settling, which is up to 0.5 ps near code 255 at tt. The stepped runs keep their whole-period slots, and their decks set `.options abstol=1e-10`, which saves about a tenth of the Newton iterations at the same time points. With `klu` as well the curve at tt moved by 0.03 ps at most, but the operating point of the upper stepped run at ss_m20c_rlo failed (every node nan), so klu is not used.

The figures are from ngspice runs of the delay bench's stepped-code deck at tt on the cells of commit b178b6a, compared with the bench's curve on the same tree, and from the bench at ss_m20c_rlo, in design folders that the project does not keep.
