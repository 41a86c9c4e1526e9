# Lane run stopped at the third gate opening

The first lane deck with three read bursts stopped with "Timestep too small" at the third burst's gate opening (21.625 ns, then 19.625 ns after the idle was shortened), each time on the branch of a static deskew code source, while the first two openings ran through. Neither a 1 Gohm shunt on every node nor gear integration changed it. The gate opened exactly half a strobe period into the static preamble, on the grid of the strobe's own corners, and moving both gate corners to 0.4 of a period plus 1.234 ps let the same deck run through with trapezoidal integration. The shunt stays, for the deskew plates that float through the long idle.

The figures here are from ngspice runs of the lane deck at tt with the cells of that time, in design folders that the project does not keep.
