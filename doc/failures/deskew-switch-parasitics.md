# Deskew bank swamped by its own switches

The first deskew bank hung binary capacitors of 0.065 fF (LSB) to 2.1 fF on each of its two nodes through pass gates. At tt the LSB alone added 6.9 ps, code 32 was 22 ps earlier than code 31, and code 63 was 350 ps late and never settled. Each switched plate carried about 0.23 fF of its own (the 0.15 fF wire and the diffusion of the gate), which no bit had been sized for, and the small capacitors were a fraction of it. The small bits now switch the bottom plate of a capacitor whose top plate sits on the bank node, so a bit adds C·C/(C + Cp) when it turns on, and only the large bits, whose capacitors exceed the plate's own capacitance, keep pass gates with that capacitance counted in their weight.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
