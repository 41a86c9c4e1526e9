# Deskew banks saturating at ss_105c

With the bank split over two stages, and then over three stages that drove each other directly, codes above about 48 at ss_105c gave delays that still moved by 0.5 to 4 ps from one strobe period to the next, and code 63 put the clk edge 180 ps late with its bank nodes swinging only 0.07 to 0.62 V. Each weak driver saw the slow edge of the bank before it, so a stage took 50 ps where it took 31 ps from a sharp edge, and its node no longer settled within half a strobe period. An inverter after each bank now restores the edge for the next weak driver. Because every bank then moves in the same direction for a given strobe edge, a weak PMOS would skew clk against clkb over the codes, so the bank drivers pair an slvt pull-up with an lvt pull-down, which match within 6 % at every corner.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
