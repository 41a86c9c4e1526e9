# Strobe fan-out load

The seven other bits' deskew buffers were first one deskew instance with `m=7`. ngspice ignored the multiplier on the subcircuit instance (the supply charge a cycle was the same as for one buffer), and seven whole buffers would have added about 400 devices to the deck. Each load is now the deskew's input stage (the same one-fin slvt and lvt pair) with 1 fF standing for its bank at mid code, on the uncounted supply.
