# Fan-out load with latches at every input

When the deskew's input became a split with a weak cross-coupled pair, the fan-out load copied it whole, eight times over with the bit's own input. The delay bench's operating point then failed at ss_m20c_rlo at every time step ("Timestep too small; initial timepoint"), and a run that did start gave rising and falling delays 20 ps apart at code 255. The old load of one-fin inverters gave 377.3 and 376.2 ps in the same deck. The pair is now taken in the load model as its gate capacitance (0.12 fF a leg), and the same deck gives 384.2 and 380.7 ps at ss_m20c_rlo and runs at ff_m20c and ss_105c. The lane's own deskew keeps the whole cell, and the lane runs from zero (uic), with no operating point to solve.

The figures here are from ngspice runs of the delay bench's stepped-code deck at the corners named, in design folders that the project does not keep.
