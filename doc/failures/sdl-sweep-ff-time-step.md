# The 4 ps step of the stepped-code sdl runs at ff_m20c

The stepped-code runs of the delay curve take a 4 ps maximum step, and a run that fails is repeated at 2 ps together with the corner's later runs. At ff_m20c the first of them, the end-code run at code 255 (2.46 ns), stopped every time with "Timestep too small" on the driver's input node, so both long runs of the curve and the lane's own sdl runs took 2 ps at that corner. This cost about 2.5 CPU minutes of the delay bench there.

The stop always came 14 ps into a rising ramp of the bench driver. After the ramp's first corner ngspice restarts the step at 0.4 ps and doubles it through 0.8, 1.6 and 3.2 ps to the 4 ps cap, which puts a point at 14 ps, where the driver's first inverter is halfway through its switching. The next 4 ps step failed to converge, and so did every shorter step down to 5e-24 s. The run therefore cannot leave that point at all. Falling ramps never stopped a run, and no other corner stopped. Each of these options left the stop at 14 ps into a rising ramp (at 34, 284 or 1534 ps, depending on the option):

- `rshunt=1e9`, `itl4=50`, `gmin=1e-15`, `chgtol=1e-16`, `bypass=0`
- `trtol=5` or `trtol=1`, `xmu=0.4`, `method=gear`, `klu`
- a 0.5 ps print step

The ramps are now split at half swing. The driver is a pwl source with the same corners as the pulse and a corner in the middle of each ramp, so the wave is unchanged. That corner is a breakpoint, which restarts the step at 0.4 ps halfway up the ramp, so the point 14 ps into the ramp is never reached on a 4 ps step. With split ramps, every stepped run at ff_m20c runs through at 4 ps.

A run whose ramps are split has 5 % more time points (779 against 739 for an end-code run at tt), and its rising and falling delays move in opposite directions by about half a picosecond. So the split is used only where whole ramps fail. A failing run is repeated on split ramps at 4 ps and then at 2 ps, the corner's later runs start at the layout that worked, and ff_m20c starts on split ramps. The other corners' decks are unchanged.

The delays at the end codes against a 1 ps step, pulse driver unless stated, mean of rising and falling:

| corner, code | 1 ps | 2 ps | 4 ps, whole ramps | 4 ps, split ramps |
|---|---|---|---|---|
| tt, 0 | 198.88 ps | 199.08 ps | 200.09 ps | 200.14 ps |
| tt, 255 | 395.16 ps | 395.23 ps | 395.73 ps | 395.64 ps |
| ff_m20c, 0 | 160.75 ps | 161.10 ps | stops | 162.54 ps |
| ff_m20c, 255 | 340.55 ps | 340.68 ps | stops | 341.14 ps |

At tt the rising less the falling delay is -0.57 ps (code 0) and -0.51 ps (code 255) at 1 ps, -1.25 and -0.74 ps at 4 ps on whole ramps, and +0.15 and -0.08 ps on split ramps. At 4 ps, every corner's curve now carries the same kind of step error, and ff_m20c's is somewhat larger. Its code 0 reads 1.8 ps long where 2 ps read it 0.35 ps long, and its range 1.2 ps short where 2 ps read it 0.2 ps short.

| ff_m20c figure | 2 ps, whole ramps | 4 ps, split ramps |
|---|---|---|
| range_ps | 179.9 | 178.9 |
| step_max_ps | 2.406 | 2.373 |
| rise_fall_max_ps | 0.7768 | 1.355 |
| delay_code0_ps | 161.1 | 162.5 |
| delay_code255_ps | 340.9 | 341.4 |
| duty_error_sdl_max_ps | 0.3884 | 0.6776 |
| ring_span_error_pct | 0.4391 | 0.1011 |
| time points of the two long runs | 50254 and 61950 | 29153 and 35861 |
| first long run: Newton iterations, analysis CPU | 181312, 261.7 s | 115738, 155.2 s |
| end-code run at code 255: time points, Newton iterations | 1348, 4228 | 779, 3005 |
| CPU of the delay bench | 15.33 min | 12.09 min |

The 2 ps figures are from the CI run on f6a7b07. The rest are from ngspice runs of the end-code decks at tt and ff_m20c, and of the first long run at ff_m20c side by side with `rusage all`, in design folders that the project does not keep, and from `signoff sim` of the delay bench at ff_m20c with this change, with other simulations on the machine.
