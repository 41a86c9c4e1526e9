# Deskew sweep stopped by a 2 ps time step

To bring the 64-code sweep under two CPU minutes, the transient was run with gear integration and a 2 ps maximum step. At tt 12 of the 64 runs stopped with "Timestep too small" on the node between the two source inverters, while the same runs with a 1 ps step all completed and gave delays within 0.15 ps of trapezoidal integration at 1 ps. The sweep keeps the 1 ps step.

The one-transient sweep was then tried with trapezoidal integration at a 2 ps step, which gave delays within 0.08 ps of gear at 1 ps at tt in half the CPU time. At ff_m20c it stopped with "Timestep too small" on the source inverters' nodes, and it still did so with the PWL corners rounded by a 5 ps RC, with a sine source in place of the PWL, with abstol and vntol ten times looser, and with xmu at 0.4 and 0.45 (two of these passed on one deck and failed on the next). The sweep keeps gear at 1 ps as well.

These figures are from ngspice runs of design decks made for this block, which are not kept in the project.
