# Start, time step and CPU time of the ring run

The first ring run held the whole of strobe_path with its strobe idle and the gate shut, raised ring_en and stepped biasdac8's code in the logic's order (a held code, 0, 255, the held code again), taking one divided period at each code after the bias had settled.

## Operating point

At ff_m20c the operating point of this deck failed through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, for strobe_path with the scale ring and for strobe_path as it was before the ring existed alike. With the replica deskew left out it converged, as the delay bench found for a whole deskew under the fan-out. Going straight to source stepping (noopiter, gminsteps=0), as the deskew bench does, did not help. Whether it converged also depended on the order of the deck's lines, so the run started with every node at zero, as the lane does.

The replica comes to rest within a few hundred ps of the zero start, and the ring was started at 2 ns. From zero the bias DAC settles to 0.1 mV in 3.8 to 4.9 ns at the four corners (biasdac8 alone at code 128), and the first count's period begins half a divided period (3 ns or more) after the ring starts, so it falls after that. The two counts at the held code agreed within 0.01 ps at every corner. An `.ic` or `.nodeset` on the bias loop with the zero start drove vbn away from its operating point (0.18 V at 6 ns at ff_m20c against 0.37 V), as the note on the lane's CPU time found. The zero start also lifts ring_div to 0.73 V for the first 0.1 ns, before the clear has taken hold, so the check that the divided output rests while the ring is off started at 1 ns.

## Time step

With the trapezoidal rule every static node rang by a few mV from one time point to the next once the ring ran, and the run stopped with a time step too small at 1.03 ns (ss_105c, 10 ps maximum step). With gear at a maximum step of 4 to 10 ps the runs stopped the same way within 0.4 to 2.2 ns at ss_105c and ff_m20c, each time as a fast edge of the replica deskew or of the ring's nand passed, and each time naming a static node of dqs_rx. A charge tolerance of 1e-16 cured it but held the step near 2.3 ps. Gear at a 2 ps maximum step ran at every corner. Against a 1 ps step (901.7 ps) the ring period at code 128 and ss_105c read 903.8 ps at 2 ps and 912.2 ps at 5 ps, so the 2 ps step reads the span about 0.2 % long.

## CPU time

| corner | simulated | CPU |
|---|---|---|
| tt | 119 ns | 21.1 min |
| ss_105c | 119 ns | 20.3 min |
| ss_m20c_rlo | 119 ns | 17.8 min |

The device loads take nearly all of it: about 490 BSIM-CMG devices at 4.3 ms a Newton iteration, about four iterations a time point and a time point every 2 ps or less while the ring runs. The run's length is set by the divided period, which must be at least 6 ns at ff_m20c and code 0 and is then 19.6 ns at ss_105c and code 255, and by the count windows, which are fixed for every corner and must hold a whole period after the wait wherever the divider's phase falls (1.5 periods). The target of about one CPU minute a corner is out of reach with this deck by a factor of about 20.

The figures are from ngspice runs of the ring deck and of biasdac8 alone at the corners named, with other simulations on the machine, in design folders that the project does not keep.

## The run as built

The ring run now holds only the ring's blocks, biasdac8, the replica line, its deskew and scale_ring, wired as strobe_path wires them with the gate shut. The receiver, the gate and the mission line sit still in ring mode and had doubled the cost of every time point. In each window it takes the ring's own period from its last three rising edges at `shut`, and a divided period is 16 of them, since the run also counts 8 ring periods in every whole level of the divided output. A window then needs 3 ring periods in place of 1.5 divided periods, and the run is 26.6 ns long (4 ns for the bias to start from zero, 3 ns after each code step). Windows of 2.3 ring periods held only two rising edges at code 0 at ss_m20c_rlo when the ring's phase fell badly. Its divided periods agree with those of the whole strobe_path above within 0.1 %: 12.96 and 19.62 ns at codes 0 and 255 at ss_105c, 9.75 and 16.13 ns at tt. It took 164 to 185 CPU seconds a corner with five to eight other runs on the machine, with windows of 2.3 ring periods, and the lane counts codes 0 and 255 alone.
