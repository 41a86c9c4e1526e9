# CPU time of the lane's block runs

Before its read run, the lane bench measures its blocks and runs the 0101 timing run. At tt this took 455 CPU seconds of ngspice, with most of it in four runs: the timing run (182 s), the deskew sweep (81 s), the ring at codes 0 and 255 (69 s) and the refdac curve (31 s). The timing run was made shorter, and the sdl runs at ff_m20c now keep their 4 ps step (see the note on the stepped-code sdl runs at ff_m20c). Every figure that the lane prints at tt is unchanged, apart from its CPU time.

## Timing run

The timing run ended 6 UI after its 24 bits. The fold of the pre-amp output ends one strobe period after the last clk edge it reads, which is at most 2 UI after the 24th bit. The run now ends 3 UI after it, and the extra UI covers the 0.1 % by which a run may end short. The waves up to the new end are those of the longer run. On the CI run's waves at tt, cut at the new end, the folded wave, its clk edge, the gain and the strobe delay came out identical. The fold now fails if the run ends inside it.

## Tried and not kept

- A shorter averaging run. The run reads vavg over the last four words of a 0101 pattern 50 ns long, with DQ low until the first bit at 5.98 ns, so it lasts 61.9 ns. From zero the tap settles with a time constant of about 6 ns at tt and 8.4 ns at ss_105c, and at ss_105c the level read was still rising by 0.12 mV from one window of four words to the next, about 0.2 mV below the settled level. A DQ source held at half swing until a first bit at 0.1 ns, with the aggressors quiet, put vavg within 1 mV of its level at once, and a run of 32.1 ns read 120.240, 123.201, 106.020 and 115.301 mV at tt, ss_105c, ss_m20c_rlo and ff_m20c (120.229, 123.034, 106.012 and 115.303 mV before), with the last window within 0.017 mV of the one before. It saved about 18 CPU seconds a corner, but its start is not what the bench DRAM drives and its aggressors were no longer those of the training pattern, so the run stays as it was.
- The refdac curve from one dc sweep, in place of 256 operating points from zero. The code source drove the bits through behavioural sources, and each leg was checked against its rail. The curve agreed with the operating points within 0.7 uV. However, each code still took about 277 Newton iterations from the last code's solution, as many as an operating point from zero with gmin stepping. One bit swept alone in 0.02 V steps took about 6 iterations a step, so Newton moves the bit inverters' gates only a few tens of millivolts an iteration, whatever the path. Bits that ramp between codes in eighths of a code took 52 iterations a point, which is no less in all.
- The ring enabled at 3 ns in place of 0.1 ns, so that the bias starts with the ring at rest. At tt this gave 16 % fewer Newton iterations over the first 6.7 ns (9559 against 11409, at the same 3358 time points). The held code's period moved by 0.13 ps (701.44 against 701.57 ps), because the ring's switching loads the bias lines, which then have to settle again.
- Shorter waits after the ring's code steps. The period that is read is the last whole one in its window, 4.5 to 6.2 ns after its step. On the CI run's ring waves a 2 ns wait in place of 3 ns moved the read periods by at most 0.13 ps at any corner. From the settling of the step to code 255 at ss_105c (0.38 ps off at 3.8 ns, with a time constant of 0.67 ns), the period read after a 2 ns wait would be about 0.14 ps from settled, against 0.02 ps after 3 ns. It would save 3 ns of the delay bench's 23.7 ns ring run at tt and 1 ns of the lane's 12.3 ns.
- Split driver ramps in every stepped-code sdl run, which moved the rising and falling delays at tt by half a picosecond for 5 % more time points.

## Counts

| run at tt | time points | Newton iterations | analysis CPU |
|---|---|---|---|
| timing, before | 4297 | 13555 | 192.0 s |
| timing, after | 4147 | 12937 | 179.1 s |
| averaging, 61.9 ns (kept) | 17259 | 34517 | 35.1 s |
| averaging, 32.1 ns (not kept) | 9236 | 18470 | 17.1 s |

The counts and CPU times in the table are from ngspice's own figures (`rusage all`) for scratch copies of the bench's decks, before and after, run side by side. The per-run CPU times at the top are from `signoff sim` of the lane at tt with these changes, with other simulations on the machine. The vavg levels before are from the CI run on f6a7b07, and the others from runs of the shorter averaging deck at each corner. The ring figures come from the CI run's ring waves and from scratch runs of its tt deck cut to 6.7 ns. All of these are in design folders that the project does not keep.
