# Deskew sweep stopped by a 2 ps time step

To bring the 64-code sweep under two CPU minutes, the transient was run with gear integration and a 2 ps maximum step. At tt 12 of the 64 runs stopped with "Timestep too small" on the node between the two source inverters, while the same runs with a 1 ps step all completed and gave delays within 0.15 ps of trapezoidal integration at 1 ps. The sweep keeps the 1 ps step.
