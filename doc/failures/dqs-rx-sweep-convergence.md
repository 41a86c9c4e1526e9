# dqs_rx trip sweep stops in the gate latch

The trip voltage sweep at code 63 stopped at ss_m20c_rlo with "timestep too small" at the input where the receiver's output crosses mid-supply. The sweep deck loaded the output with dqs_gate, whose latch is transparent while its clock is low and holds while it is high. With the clock held near mid-supply both paths conduct, the latch has more than one operating point, and gmin and source stepping both failed. A static trip point does not depend on a capacitive load, so the held-code decks now leave dqs_gate out and load only the trim monitor, and the sweep runs through at every corner.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
