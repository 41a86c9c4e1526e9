# CPU time of the delay bench

The delay bench took 12.8 to 16.5 CPU minutes a corner in the CI run on 60ab4c9, against a share of about 7 minutes at tt that would bring CI under 150 minutes. Run at tt on b178b6a, with other simulations on the machine, it took 12.1 minutes. By the run logs' times about half of it went to the two stepped-code runs of the delay curve, a quarter to the ring run, a tenth to the 32 offset seeds and the rest to the supply runs, the duty run, the end codes and the trim. Three changes were kept, and each leaves the runs' figures where they were.

| change | count | figures |
|---|---|---|
| `.options abstol=1e-10` in the stepped-code decks | Newton iterations about 9 % fewer at the same time points | every code's delay within 0.03 ps |
| ring windows sized from the corner's own ring periods with a tenth added, ss_105c's for a corner not listed | runs of 23.7, 24.5 and 21.7 ns at tt, ss_m20c_rlo and ff_m20c instead of 26.6 ns (11880 time points instead of 13320 at tt) | divided periods within 0.7 ps, span within 0.04 ps at tt |
| trip voltages from a 2 mV sweep and a second sweep fine only across the flip | about 250 dc points and two operating points instead of 1201 points | every trip within 0.1 uV |

The stepped-code runs are bound by the bias DAC's settling. Every code needs its settle and one whole rising and one whole falling flight, and a code's delay moves by up to 0.5 ps near code 255 when its flights leave at another time after its change (see the note on shorter slots in the stepped-code sdl runs). The ring run is bound by its 4 ns start from zero and the 3 ns after each step, which the ring's own periods need at tt as well: 0.4 ps from settled 3.1 ns after the step from code 0 to 255, within 0.1 ps after about 4 ns. `klu` in the ring deck gave the same 5062 Newton iterations and time points over 3 ns and no less CPU time, and it is not used.

| corner | CPU minutes, CI on 60ab4c9 | before, b178b6a | after |
|---|---|---|---|
| tt | 12.8 | 12.1 | 10.6 |
| ss_105c | 12.8 | | 11.7 |
| ss_m20c_rlo | 13.5 | | 12.2 |
| ff_m20c | 16.5 | | 15.1 |

The bench still takes 3 to 4 CPU minutes more at tt than the share that CI's budget leaves it, and every row and figure is where it was. A shorter stepped run needs either a bias DAC that settles faster after a carry or an agreement that the curve's codes may be read at other times after their change, and a shorter ring run needs a start that is not from zero.

The counts are from ngspice's own figures (`rusage all`) and the written waves of the bench's decks, and the CPU minutes are those that the bench printed in `signoff sim` runs on the tree of b178b6a with these changes, two corners side by side with other simulations on the machine (ff_m20c, whose stepped runs fall back to a 2 ps step as before, beside tt), in folders that the project does not keep.
